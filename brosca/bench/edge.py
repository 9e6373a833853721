"""edge figures: the forced current at which the gain-of-4 loop turns unstable, alpha there, and the guard."""

import itertools
import os
import re
from pathlib import Path

from brosca.bench import pz
from brosca.bench.common import BENCHES, bench_deck, report, run_ngspice
from brosca.bench.otanets import find_sides, printed, side_alpha, side_probes
from brosca.measure import MeasureError, read_raw

# The loop is known unstable with 0.8 uA forced into each source node at tt (alpha near 0.7). Ten halvings
# put the edge within 0.8 nA, a few thousandths of alpha.
HIGHEST = 0.8e-6
HALVINGS = 10

# the two sides of a balanced operating point give nearly one alpha
SIDES_AGREE = 0.05


def nodeset_nodes(deck):
    """The nodes of the deck's .nodeset statement, continuation lines joined."""
    found = re.search(r"(?ims)^\.nodeset\b(.*?)(?=^(?!\+))", deck)
    if not found:
        raise MeasureError("the pz deck has no .nodeset statement")
    return re.findall(r"(?i)v\(([^)]+)\)\s*=", found.group(1))


def with_nodeset(deck, values):
    """The deck with its .nodeset statement written from values, a voltage for each node."""
    line = ".nodeset " + " ".join(f"v({node})={value:.6g}" for node, value in values.items())
    return re.sub(r"(?ims)^\.nodeset\b.*?(?=^(?!\+))", line + "\n", deck, count=1)


def point(folder, header, netlist, sides, current, start=None):
    """(pz figures, alpha of each side, operating point of the nodeset's nodes) of the pz deck with current
    forced into sa and sb. start gives the nodeset's values, from the unforced run."""
    probes = " ".join(probe for side in sides for group in side_probes(side, "xota") for probe in group)
    nodes = nodeset_nodes((BENCHES / "pz.sp").read_text())

    def control(lines):
        # alpha and the node voltages from the same operating point as the sweeps
        at = next(index for index, line in enumerate(lines) if line.strip().lower() == "op")
        voltages = " ".join(f"v({node})" for node in nodes)
        return lines[:at + 1] + [f"print {probes}", f"print {voltages}"] + lines[at + 1:]

    deck = bench_deck("pz.sp", header, netlist, params={"iforce": f"{current:.6g}"}, control=control)
    if start:
        # The deck's node sets find the balanced branch without forcing, and with it, from guesses, Newton can
        # land where one side of the cross-coupled pair is off, so the unforced solution seeds the forced one.
        deck = with_nodeset(deck, start)

    folder.mkdir(exist_ok=True)
    (folder / "pz.raw").unlink(missing_ok=True)
    output = run_ngspice(deck, folder)
    alphas = [side_alpha(output, side, "xota") for side in sides]
    if min(alphas) <= 0 or max(alphas) > (1 + SIDES_AGREE) * min(alphas):
        raise MeasureError(f"with {current * 1e6:.5g} uA forced the operating point is off the balanced branch: "
                           f"alpha {', '.join(f'{value:.4g}' for value in alphas)} on the two sides")
    found = dict(line for line in pz.figures(read_raw(folder / "pz.raw"), pz.ngspice_sweep(folder, "deck.sp"))
                 if not isinstance(line, str))
    return found, alphas, {node: printed(output, f"v({node})") for node in nodes}


def search(evaluate, highest=HIGHEST, halvings=HALVINGS):
    """(stable, unstable) forcings that bracket the edge, and the (current, poles, alphas) of every point.

    evaluate(current) gives (right-half-plane poles, alphas). The loop must be stable without forcing and
    unstable at the highest, or the edge is not bracketed and the search fails.
    """
    points = []

    def judged(current):
        poles, alphas = evaluate(current)
        points.append((current, poles, alphas))
        return poles

    if judged(0.0):
        raise MeasureError("the loop counts right-half-plane poles with no current forced")
    if not judged(highest):
        raise MeasureError(f"the loop is still stable with {highest * 1e6:.3g} uA forced, so the edge is not "
                           f"bracketed")
    stable, unstable = 0.0, highest
    for _ in range(halvings):
        middle = (stable + unstable) / 2
        if judged(middle):
            unstable = middle
        else:
            stable = middle
    return stable, unstable, points


def figures(stable, unstable, points, labels):
    """Lines to print. alpha at the edge is the stable end's, the larger, so that the guard errs low."""
    alphas = {current: values for current, _, values in points}
    lines = [f"* {current * 1e6:.5f} uA: {poles} right-half-plane poles, alpha "
             + ", ".join(f"{value:.4f} ({label})" for value, label in zip(values, labels))
             for current, poles, values in sorted(points)]
    lines.append(f"* edge between {stable * 1e6:.5f} and {unstable * 1e6:.5f} uA")
    lines.append(("edge_force_ua", stable * 1e6))
    guards = []
    for unforced, edge, label in zip(alphas[0.0], alphas[stable], labels):
        lines.append(f"* {label} side: alpha {unforced:.4f} unforced, {edge:.4f} at the edge")
        lines.append(("edge_alpha", edge))
        guards.append(unforced / edge)
    lines.append(("stability_guard", min(guards)))
    return lines


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    sides = find_sides(Path(netlist).read_text())
    count = itertools.count()
    start = {}

    def evaluate(current):
        found, alphas, voltages = point(folder / f"force{next(count)}", header, netlist, sides, current, start)
        if current == 0:
            start.update(voltages)
        return found["rhp_poles"], alphas

    stable, unstable, points = search(evaluate)
    report(figures(stable, unstable, points, [side.label for side in sides]))


if __name__ == "__main__":
    main()
