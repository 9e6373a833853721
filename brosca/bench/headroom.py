"""headroom figures: the window of the vcm pin where the OTA meets every one of its rows, and vcm's margin inside it.

Each point of the window runs the open-loop OTA at the four output levels (DC gain, unity-gain frequency, alpha)
and the loop bench's loops (phase margins). The edges are found by a coarse grid out from vcm and then a
bisection of each bracket down to 1 mV, so the run time is fixed where ngspice solves every point: one grid batch
and FINE_STEPS batches of two. A side whose grid meets the rows to the end of the span leaves its edge unknown; the margin is still known when
the other edge is nearer than that end, and only then. A point where ngspice fails is run again alone, and if it
fails alone it misses every row (code NO_RESULT).
"""

import math
import os
from dataclasses import dataclass
from pathlib import Path

from brosca.bench import loop, ota_ol
from brosca.bench.common import VCM, SimulationError, bench_deck, report, run_ngspice
from brosca.bench.otanets import find_sides, side_alpha, side_probes
from brosca.measure import MeasureError, dc_gain_db, read_raw

VCM_MV = round(VCM * 1e3)

SPAN_MV = (650, 1650)
COARSE_MV = 50
FINE_STEPS = math.ceil(math.log2(COARSE_MV))


@dataclass(frozen=True)
class Row:
    code: int
    name: str
    figure: str
    low: float
    high: float = math.inf


# the locked rows the window is judged on; code is what the edge figures print
ROWS = (
    Row(1, "dc_gain", "dc_gain_db", 60.0),
    Row(2, "alpha", "alpha", 1.2, 2.0),
    Row(3, "ugf", "ugf_mhz", 4.0),
    Row(4, "phase_margin", "pm_deg", 55.0),
    Row(5, "phase_margin_follower", "pm_follower_deg", 45.0),
    Row(6, "phase_margin_test", "pm_test_deg", 45.0),
)


# the code of a point where ngspice gave no result
NO_RESULT = 0
NO_RESULT_NAME = "no result from ngspice"


def misses(values):
    """Codes of the rows that one point misses. values maps each row's figure to a list of numbers, or to None
    where the figure could not be measured there, which counts as a miss."""
    codes = []
    for row in ROWS:
        found = values.get(row.figure)
        if not found or not all(row.low <= value <= row.high for value in found):
            codes.append(row.code)
    return codes


@dataclass
class Window:
    """Edges in mV and the codes missed just past each. An edge that the search did not reach is None, and
    clear_to is then the last grid point on that side, every one of which meets the rows."""
    low: int
    high: int
    low_codes: list
    high_codes: list
    clear_to: int = None

    def margin(self, vcm=VCM_MV):
        return min(abs(vcm - edge) for edge in (self.low, self.high) if edge is not None)


def search(evaluate, vcm=VCM_MV, span=SPAN_MV, coarse=COARSE_MV, steps=FINE_STEPS):
    """The window around vcm, from evaluate(list of mV), which returns {mV: codes of the rows missed}."""
    below = list(range(vcm - coarse, span[0] - 1, -coarse))
    above = list(range(vcm + coarse, span[1] + 1, coarse))
    verdicts = evaluate([vcm] + below + above)
    if verdicts[vcm]:
        raise MeasureError(f"the OTA misses rows {verdicts[vcm]} at vcm = {vcm} mV itself, so there is no window around it")

    # last good and first bad point of each side's grid; None for a side that meets the rows to its end
    brackets = []
    clear = None
    for side in (below, above):
        good = vcm
        for value in side:
            if verdicts[value]:
                brackets.append([good, value])
                break
            good = value
        else:
            brackets.append(None)
            clear = good
    if brackets.count(None) == 2:
        raise MeasureError(f"every point from {below[-1]} mV to {above[-1]} mV meets the rows, so the window reaches "
                           "the end of the search span on both sides and neither edge is known")

    for _ in range(steps):
        open_brackets = [bracket for bracket in brackets if bracket and abs(bracket[1] - bracket[0]) > 1]
        if not open_brackets:
            break
        found = evaluate([(good + bad) // 2 for good, bad in open_brackets])
        verdicts.update(found)
        for bracket in open_brackets:
            middle = (bracket[0] + bracket[1]) // 2
            bracket[1 if found[middle] else 0] = middle
    if any(bracket and abs(bracket[1] - bracket[0]) != 1 for bracket in brackets):
        raise MeasureError(f"the bisection left brackets {brackets} wider than 1 mV after {steps} steps")

    edges = [(bracket[0], verdicts[bracket[1]]) if bracket else (None, []) for bracket in brackets]
    window = Window(edges[0][0], edges[1][0], edges[0][1], edges[1][1], clear)
    if clear is not None and abs(clear - vcm) < window.margin(vcm):
        raise MeasureError(f"every point from {vcm} mV to {clear} mV meets the rows, so the window reaches the end "
                           "of the search span there, and that edge, not known, may be the nearer one")
    return window


# decks: the ota_ol and loop benches' own, their runs repeated at each vcm

def open_loop_deck(values, header, netlist, sides):
    """ota_ol.sp at each vcm, with the pair's operating point printed after each reset."""
    probes = " ".join(probe for side in sides for pair in side_probes(side) for probe in pair)

    def control(body):
        runs = []
        for mv in values:
            runs += [f"alterparam vcm = {mv / 1e3}", "alterparam atvcm = 0"]
            for line in body:
                runs.append(line)
                if line.strip() == "reset":
                    runs += ["op", f"echo point {mv}", f"print {probes}"]
        return runs

    return bench_deck("ota_ol.sp", header, netlist, control=control)


def loop_deck(values, header, netlist):
    """loop.sp at each vcm."""
    return bench_deck("loop.sp", header, netlist,
                      control=lambda body: [line for mv in values for line in [f"alterparam vcm = {mv / 1e3}", *body]])


# one batch of points

def measured(function, *arguments):
    """(figures as a dict, "") from a bench script's figures(), or (None, the reason) where it cannot measure."""
    try:
        return {name: value for name, value in (line for line in function(*arguments) if not isinstance(line, str))}, ""
    except MeasureError as error:
        return None, str(error)


def point_values(open_loop_plots, loop_plots, blocks, sides):
    """(values by figure, note) of one vcm point."""
    notes = []
    open_loop, reason = measured(ota_ol.figures, open_loop_plots)
    if open_loop is None:
        notes.append(f"open loop not measured ({reason})")
    else:
        gains = [dc_gain_db(plot.scale.real, plot.get("v(out)") / plot.get("v(inp)")) for plot in open_loop_plots]
        notes.append(f"lowest gain at out = {ota_ol.LEVELS[gains.index(min(gains))]}")
    loops, reason = measured(loop.figures, loop_plots)
    if loops is None:
        notes.append(f"loops not measured ({reason})")

    alphas = [side_alpha(block, side) for block in blocks for side in sides]

    values = {"alpha": alphas}
    for row in ROWS:
        if row.figure != "alpha":
            source = open_loop if row.figure in ("dc_gain_db", "ugf_mhz") else loops
            values[row.figure] = None if source is None else [source[row.figure]]
    return values, "; ".join(notes)


def describe(mv, values, codes, note):
    shown = []
    for row in ROWS:
        found = values[row.figure]
        if found:
            lowest, highest = f"{min(found):.4g}", f"{max(found):.4g}"
            shown.append(f"{row.figure} {lowest}" + (f" to {highest}" if highest != lowest else ""))
    verdict = "meets every row" if not codes else "misses " + ", ".join(row.name for row in ROWS if row.code in codes)
    return f"* vcm {mv} mV: " + ", ".join(shown) + f": {verdict}" + (f" ({note})" if note else "")


class Bench:
    """Runs batches of vcm points in numbered folders under the run folder and keeps the notes."""

    def __init__(self, netlist, header, folder):
        self.netlist, self.header, self.folder = netlist, header, Path(folder)
        self.sides = find_sides(Path(netlist).read_text())
        self.batches = 0
        self.notes = {}

    def __call__(self, values):
        """{mV: codes missed} for the points; a batch where ngspice fails is split into single points, and a
        point that fails alone misses every row under NO_RESULT."""
        try:
            return self.batch(values)
        except SimulationError as error:
            if len(values) > 1:
                verdicts = {}
                for mv in values:
                    verdicts.update(self([mv]))
                return verdicts
            self.notes[values[0]] = f"* vcm {values[0]} mV: {NO_RESULT_NAME}, so it misses every row ({error})"
            return {values[0]: [NO_RESULT]}

    def batch(self, values):
        self.batches += 1
        folder = self.folder / f"batch{self.batches}"
        (folder / "open_loop").mkdir(parents=True, exist_ok=True)
        (folder / "loop").mkdir(parents=True, exist_ok=True)
        output = run_ngspice(open_loop_deck(values, self.header, self.netlist, self.sides), folder / "open_loop")
        run_ngspice(loop_deck(values, self.header, self.netlist), folder / "loop")
        open_loop_plots = read_raw(folder / "open_loop" / "ota_ol.raw")
        loop_plots = read_raw(folder / "loop" / "loop.raw")
        blocks = output.split("\npoint ")[1:]

        levels, states = len(ota_ol.LEVELS), 2 * len(loop.STATES)
        if len(open_loop_plots) != levels * len(values) or len(loop_plots) != states * len(values):
            raise MeasureError(f"expected {levels} open-loop and {states} loop plots for each of {len(values)} points, "
                               f"found {len(open_loop_plots)} and {len(loop_plots)}")
        marks = [f"{mv}" for mv in values for _ in range(levels)]
        if [block.split()[0] if block.split() else "" for block in blocks] != marks:
            raise MeasureError(f"expected operating points {marks} in the output, found {len(blocks)} others")

        verdicts = {}
        for index, mv in enumerate(values):
            values_here, note = point_values(open_loop_plots[levels * index:levels * (index + 1)],
                                             loop_plots[states * index:states * (index + 1)],
                                             blocks[levels * index:levels * (index + 1)], self.sides)
            verdicts[mv] = misses(values_here)
            self.notes[mv] = describe(mv, values_here, verdicts[mv], note)
        return verdicts


def figures(window, vcm=VCM_MV):
    """Lines to print for a window: the margin, each edge that the search reached, and the code of the row that
    sets it (NO_RESULT where ngspice gave none)."""
    names = {row.code: row.name for row in ROWS}
    names[NO_RESULT] = NO_RESULT_NAME
    notes, values = [], [("cm_headroom_mv", window.margin(vcm))]
    if window.low is not None and window.high is not None:
        notes.append(f"* window {window.low} mV to {window.high} mV; below it misses "
                     + ", ".join(names[code] for code in window.low_codes) + "; above it misses "
                     + ", ".join(names[code] for code in window.high_codes))
    for side, edge, codes in (("low", window.low, window.low_codes), ("high", window.high, window.high_codes)):
        if edge is None:
            notes.append(f"* {side} edge beyond {window.clear_to} mV, the end of the search span: every point from "
                         f"{vcm} mV to there meets the rows, and the margin is set by the other edge, "
                         + ", ".join(names[code] for code in (window.high_codes or window.low_codes)) + " missed past it")
            continue
        values += [(f"cm_{side}_mv", edge), (f"cm_{side}_row", min(codes))]
    return notes + values


def main():
    vcm = round(float(os.environ.get("SIGNOFF_VCM", VCM_MV / 1e3)) * 1e3)
    bench = Bench(os.environ["SIGNOFF_NETLIST"], os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_DIR"])
    try:
        window = search(bench, vcm)
    finally:
        for mv in sorted(bench.notes):
            print(bench.notes[mv])
    report(figures(window, vcm))


if __name__ == "__main__":
    main()
