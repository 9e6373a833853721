"""pz figures: poles of the phase-2 loop in the right half-plane, and the rightmost real part, in rad/s.

The deck writes three AC sweeps to pz.raw, 1 A of AC into out, then into the OTA's source nodes sa and sb, so
each sweep is that node's driving-point impedance. Poles are fitted to each (brosca.measure.poles); a pole
counts when at least two nodes place it, and a right-half-plane pole that only one node places is printed
with its node.
"""

from brosca.bench.common import plots, report
from brosca.measure import MeasureError, find_plot
from brosca.measure.poles import describe, fit, network_poles

NODES = ("v(out)", "v(xota.sa)", "v(xota.sb)")


def _text(pole):
    return f"{pole.real:.4g}{pole.imag:+.4g}j rad/s"


def figures(runs):
    """Lines to print for the three AC plots of pz.raw, in the order of NODES."""
    if len(runs) != len(NODES):
        raise MeasureError(f"expected {len(NODES)} AC plots, found {len(runs)}")
    fits = []
    lines = []
    for run, node in zip(runs, NODES):
        plot = find_plot([run], "ac")
        found = fit(plot.scale.real, plot.get(node), node)
        fits.append(found)
        lines += describe(found)
    agreed, lone = network_poles(fits)
    if not agreed:
        raise MeasureError("no pole is placed by two nodes, so the fits do not describe one network")
    rhp = [(pole, names) for pole, names in agreed if pole.real > 0]
    for pole, names in rhp:
        lines.append(f"* right-half-plane pole {_text(pole)}, placed at {', '.join(sorted(names))}")
    for pole, names in lone:
        if pole.real > 0:
            lines.append(f"* right-half-plane pole {_text(pole)} placed at {', '.join(names)} alone, not counted")
    rightmost = max(float(pole.real) for pole, _ in agreed)
    return lines + [("rhp_poles", len(rhp)), ("max_pole_re", rightmost)]


def main():
    report(figures(plots("pz.raw", len(NODES))))


if __name__ == "__main__":
    main()
