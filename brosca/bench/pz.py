"""pz figures: poles of the phase-2 loop in the right half-plane, and the rightmost real part."""

import re
from collections import Counter

from brosca.bench.common import report, run_folder
from brosca.measure import MeasureError, count_rhp

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
POLE = re.compile(rf"(?i)pole\(\s*\d+\)\s*=\s*({NUMBER})\s*,\s*({NUMBER})")


def poles(text):
    """The poles that ngspice printed, in order; a pole line that does not parse raises."""
    found = []
    for line in text.splitlines():
        line = line.strip()
        if not line.lower().startswith("pole("):
            continue
        match = POLE.fullmatch(line)
        if not match:
            raise MeasureError(f"unreadable pole line '{line[:80]}'")
        found.append(complex(float(match.group(1)), float(match.group(2))))
    if not found:
        raise MeasureError("the pole-zero analysis printed no poles")
    return found


# The pole search deflates each root it finds; when it stops converging it returns the same root again.
MOST_REPEATS = 4


def converged(found):
    """Raise where one pole value comes back more often than a real circuit's repeated poles would."""
    counts = Counter(found)
    value, repeats = counts.most_common(1)[0]
    if repeats > MOST_REPEATS:
        raise MeasureError(f"the pole search did not converge: pole {value.real:.6g}{value.imag:+.6g}j came back "
                           f"{repeats} times among {len(found)} poles, so the count of poles means nothing")


def figures(text):
    """Lines to print for the output of the pole-zero run."""
    found = poles(text)
    converged(found)
    return [("rhp_poles", count_rhp(found)), ("max_pole_re", max(pole.real for pole in found))]


def main():
    report(figures((run_folder() / "run.log").read_text()))


if __name__ == "__main__":
    main()
