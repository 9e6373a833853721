"""pz figures: poles of the phase-2 loop in the right half-plane, and the rightmost real part.

ngspice prints each pole as s in rad/s, so max_pole_re is in rad/s too.
"""

import re
from collections import Counter

from brosca.bench.common import report, run_folder
from brosca.measure import MeasureError, count_rhp

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
POLE = re.compile(rf"(?i)pole\(\s*\d+\)\s*=\s*({NUMBER})\s*,\s*({NUMBER})")
EQUATIONS = re.compile(r"(?im)^\s*circuit equations\s*=\s*(\S+)\s*$")
BRANCH = re.compile(r"(?m)^\s*\S+#branch\s*:")

# ngspice's own words when the pole search stops before it has found every root
GAVE_UP = ("pole-zero iteration limit reached", "pole-zero converging to numerical aberrations")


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


def equations(text):
    """The circuit's equation count, from the deck's `rusage equations` line."""
    counts = EQUATIONS.findall(text)
    if len(counts) != 1:
        raise MeasureError(f"expected one 'Circuit Equations' line, found {len(counts)}")
    try:
        count = int(counts[0])
    except ValueError:
        raise MeasureError(f"unreadable equation count '{counts[0]}'") from None
    if count < 2:
        raise MeasureError(f"equation count {count} leaves no matrix")
    return count


def branches(text):
    """How many source branches the operating point's `display` listed; each adds a matrix row without s."""
    count = len(BRANCH.findall(text))
    if not count:
        raise MeasureError("the run listed no source branch, so the vector list of the operating point is missing")
    return count


# The pole search deflates each root it finds; when it stops converging it returns the same root again.
MOST_REPEATS = 4


def converged(found, text):
    """Raise unless the pole list is the whole, converged answer of the search."""
    for warning in GAVE_UP:
        if warning in text.lower():
            raise MeasureError(f"the pole search gave up ('{warning}'), so poles are missing from the "
                               f"{len(found)} it printed")

    # A source branch row holds no capacitance, so the determinant's degree is at most the matrix rows (the
    # equations less ground) less the branches. The search can still count noise up to the full matrix size.
    size = equations(text) - 1
    most = size - branches(text)
    if len(found) > most:
        raise MeasureError(f"the pole search returned {len(found)} poles where a matrix of {size} rows with "
                           f"{size - most} source branches allows {most}, so the list is rounding noise")

    counts = Counter(found)
    value, repeats = counts.most_common(1)[0]
    if repeats > MOST_REPEATS:
        raise MeasureError(f"the pole search did not converge: pole {value.real:.6g}{value.imag:+.6g}j came back "
                           f"{repeats} times among {len(found)} poles, so the count of poles means nothing")


def figures(text):
    """Lines to print for the output of the pole-zero run."""
    found = poles(text)
    converged(found, text)
    return [("rhp_poles", count_rhp(found)), ("max_pole_re", max(pole.real for pole in found))]


def main():
    report(figures((run_folder() / "run.log").read_text()))


if __name__ == "__main__":
    main()
