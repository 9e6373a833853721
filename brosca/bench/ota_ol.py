"""ota_ol figures: lowest DC gain over the four output levels, and the unity-gain frequency."""

from brosca.bench.common import plots, report
from brosca.measure import MeasureError, dc_gain_db, unity_gain_frequency, worst

LEVELS = ("0.4 V", "vref", "1.2 V", "vcm")


def figures(runs):
    """Lines to print for the AC plots of the four levels, given in the order of LEVELS."""
    if len(runs) != len(LEVELS):
        raise MeasureError(f"expected {len(LEVELS)} AC plots, found {len(runs)}")
    gains, crossings = [], []
    for level, plot in zip(LEVELS, runs):
        frequency, response = plot.scale.real, plot.get("v(out)") / plot.get("v(inp)")
        gains.append((dc_gain_db(frequency, response), level))
        crossings.append((unity_gain_frequency(frequency, response), level))

    lines = [f"* DC gain at out = {level}: {value:.2f} dB" for value, level in gains]
    lines.append(("dc_gain_db", worst(gains).value))
    lines.append(("ugf_mhz", worst(crossings).value / 1e6))
    return lines


def main():
    report(figures(plots("ota_ol.raw", len(LEVELS))))


if __name__ == "__main__":
    main()
