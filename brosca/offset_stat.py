"""Offset sigma of a long mismatch run of the offset bench, with its 95 % confidence interval.

The sigma of n normal samples has (n - 1) s^2 / sigma^2 distributed as chi-square with n - 1 degrees of
freedom, which gives the interval. The result replaces the marked block of the design notes.
"""

import argparse
import math
import re
from pathlib import Path

from scipy.stats import chi2

from brosca.measure import MeasureError

FIGURE = re.compile(r"(?m)^offset_mv = (\S+)$")
BEGIN = "<!-- offset-stat: begin (written by make offset-stat) -->"
END = "<!-- offset-stat: end -->"


def sample_offsets(folder):
    """offset_mv of every sample run under folder (tt_sample_N/post.log), in sample order."""
    runs = sorted(Path(folder).glob("tt_sample_*"), key=lambda path: int(path.name.rsplit("_", 1)[1]))
    if not runs:
        raise MeasureError(f"{folder}: no sample runs")
    values = []
    for run in runs:
        log = run / "post.log"
        if not log.is_file():
            raise MeasureError(f"{log}: missing")
        found = FIGURE.findall(log.read_text())
        if len(found) != 1:
            raise MeasureError(f"{log}: expected one offset_mv line, found {len(found)}")
        try:
            value = float(found[0])
        except ValueError:
            raise MeasureError(f"{log}: unreadable offset_mv '{found[0]}'") from None
        if not math.isfinite(value):
            raise MeasureError(f"{log}: offset_mv is {value}")
        values.append(value)
    return values


def sigma_interval(values, confidence=0.95):
    """(mean, sample sigma, low, high) with the chi-square interval of the sigma."""
    count = len(values)
    if count < 3:
        raise MeasureError(f"{count} samples are too few for an interval")
    mean = sum(values) / count
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (count - 1))
    tail = (1 - confidence) / 2
    low = sigma * math.sqrt((count - 1) / chi2.ppf(1 - tail, count - 1))
    high = sigma * math.sqrt((count - 1) / chi2.ppf(tail, count - 1))
    return mean, sigma, low, high


def block(values, source):
    mean, sigma, low, high = sigma_interval(values)
    return (f"{BEGIN}\n"
            f"Offset bench at tt, {len(values)} mismatch samples ({source}): sigma {sigma:.2f} mV, 95 % interval "
            f"{low:.2f} mV to {high:.2f} mV, mean {mean:+.2f} mV, largest {max(values, key=abs):+.2f} mV.\n"
            f"{END}")


def replace_block(text, new):
    if text.count(BEGIN) != 1 or text.count(END) != 1 or text.index(BEGIN) > text.index(END):
        raise MeasureError("the notes must hold the offset-stat block markers once each, in order")
    return text[:text.index(BEGIN)] + new + text[text.index(END) + len(END):]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", help="the bench's run folder, holding tt_sample_N/post.log")
    parser.add_argument("--count", type=int, required=True, help="samples the run must hold")
    parser.add_argument("--source", required=True, help="what the OTA was in the run, for the notes")
    parser.add_argument("--notes", help="design notes whose marked block is replaced")
    args = parser.parse_args()
    values = sample_offsets(args.runs)
    if len(values) != args.count:
        raise MeasureError(f"{args.runs}: {len(values)} samples where {args.count} were run")
    text = block(values, args.source)
    print(text)
    if args.notes:
        notes = Path(args.notes)
        notes.write_text(replace_block(notes.read_text(), text))


if __name__ == "__main__":
    main()
