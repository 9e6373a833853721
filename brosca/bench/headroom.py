"""headroom figures: the window of the vcm pin where the OTA meets every one of its rows, and vcm's margin inside it.

Each point of the window runs the open-loop OTA at the four output levels (DC gain, unity-gain frequency, alpha)
and the loop bench's three loops (phase margins). The edges are found by a coarse grid out from vcm and then a
bisection of each bracket down to 1 mV, so the run time is fixed where ngspice solves every point: one grid batch
and FINE_STEPS batches of two. A side whose grid meets the rows to the end of the span leaves its edge unknown; the margin is still known when
the other edge is nearer than that end, and only then. A point where ngspice fails is run again alone, and if it
fails alone it misses every row (code NO_RESULT).
"""

import math
import os
import re
from dataclasses import dataclass
from pathlib import Path

from brosca.bench import loop, ota_ol
from brosca.bench.common import VCM, VREF, report
from brosca.bench.otanets import (NetlistError, find_sides, run_ngspice, side_alpha, side_probes, subcircuit_lines,
                                  servo_circuit, subcircuit_ports)
from brosca.measure import MeasureError, dc_gain_db, read_raw

ROOT = Path(__file__).resolve().parents[2]
LOOP_DECK = ROOT / "benches" / "loop.sp"
CELLS = ROOT / "cells"

VCM_MV = round(VCM * 1e3)
# output levels of the open-loop bench, in the order of ota_ol.LEVELS; None is the swept vcm itself
LEVELS = (0.4, VREF, 1.2, None)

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


# decks

OPEN_LOOP = """* headroom: OTA open loop into 2 pF at four output levels, against its input common mode
.include "{header}"
.include "{netlist}"
.param vcm={vcm} level={vref}
{servo}
.control
set num_threads=1
set appendwrite
{runs}
.endc
.end
"""

OPEN_LOOP_RUN = """alterparam vcm = {vcm}
alterparam level = {level}
reset
op
echo point {mv} {index}
print {probes}
ac dec 50 0.01 1g
write open_loop.raw v(out) v(inp)"""


def mirror_nodes(text, sides):
    """(NMOS mirror gate, PMOS cascode sources, NMOS cascode sources) of the mirrors from the M1 drains to the
    output, found by their nets: the PMOS mirrors from the M1 drains drive the PMOS cascode sources, and the NMOS
    mirror on the ground port, its gate an inner net, drives the NMOS cascode sources."""
    ports = subcircuit_ports(text, "brosca_ota")
    devices = []
    for line in subcircuit_lines(text, "brosca_ota"):
        words = [word.lower() for word in line.split() if "=" not in word]
        if len(words) >= 6 and words[0][0] == "x":
            devices.append(({words[1], words[3]}, words[2], words[4], words[5]))
    drains = {side.m1.drain for side in sides}
    pmos = set()
    for ends, gate, bulk, model in devices:
        if "pfet" in model and gate in drains and gate not in ends and len(ends - {bulk}) == 1:
            pmos |= ends - {bulk}
    if len(pmos) != 2:
        raise NetlistError(f"expected two PMOS mirror outputs from the M1 drains, found {sorted(pmos)}")
    ground = ports[-1] if ports else "vss"
    nmos = [((ends - {ground}).pop(), gate) for ends, gate, bulk, model in devices
            if "nfet" in model and ground in ends and len(ends) == 2 and gate not in ports]
    gates = {gate for drain, gate in nmos}
    if len(gates) != 1 or len({drain for drain, gate in nmos}) != 2:
        raise NetlistError(f"expected one NMOS mirror with two outputs, found gates {sorted(gates)} "
                           f"and outputs {sorted({drain for drain, gate in nmos})}")
    return gates.pop(), tuple(sorted(pmos)), tuple(sorted(drain for drain, gate in nmos))


def branch_nodesets(text, sides, path):
    """Node sets that start the cross-coupled pair on the branch where both sides conduct: source nodes half a
    volt under the gates, the tail one more gate drop down, the M1 drains a PMOS diode drop under the supply,
    and the output mirrors near their own levels. Without the mirrors, ngspice's HSPICE mode finds a latched
    pair at some points of the search."""
    gate, pmos_cascodes, nmos_cascodes = mirror_nodes(text, sides)
    return " ".join([f"v({path}.{side.m2.drain})={{vcm - 0.5}}" for side in sides]
                    + [f"v({path}.{side.m1.drain})={{vdd - 0.6}}" for side in sides]
                    + [f"v({path}.{sides[0].m2.source})={{max(vcm - 1.05, 0.02)}}", f"v({path}.{gate})=0.7"]
                    + [f"v({path}.{node})={{vdd - 0.2}}" for node in pmos_cascodes]
                    + [f"v({path}.{node})=0.2" for node in nmos_cascodes])


def open_loop_deck(values, header, netlist, sides):
    text = Path(netlist).read_text()
    probes = " ".join(probe for side in sides for pair in side_probes(side) for probe in pair)
    runs = [OPEN_LOOP_RUN.format(vcm=mv / 1e3, level=mv / 1e3 if level is None else level, mv=mv, index=index,
                                 probes=probes)
            for mv in values for index, level in enumerate(LEVELS)]
    return OPEN_LOOP.format(header=header, netlist=netlist, vcm=VCM_MV / 1e3, vref=VREF,
                            servo=servo_circuit(branch_nodesets(text, sides, "xdut")), runs="\n".join(runs))


def loop_deck(values, header, netlist, sides):
    """The loop bench's own circuit and runs, repeated at each vcm, with the cells from the bench's netlist."""
    lines = LOOP_DECK.read_text().splitlines()
    marks = [index for index, line in enumerate(lines) if line.strip().lower() in (".control", ".endc")]
    if len(marks) != 2:
        raise NetlistError(f"{LOOP_DECK.name} needs one .control section")
    text = Path(netlist).read_text()
    defined = {name.lower() for name in re.findall(r"(?im)^\.subckt\s+(\S+)", text)}

    circuit = []
    for line in lines[1:marks[0]]:
        include = re.match(r"(?i)\s*\.include\s+\"?\.\./cells/(\w+)\.spice\"?\s*$", line)
        if include:
            if include.group(1).lower() not in defined:
                circuit.append(f'.include "{CELLS / include.group(1)}.spice"')
        elif re.match(r"(?i)\s*\.(include|lib)\b", line):
            raise NetlistError(f"{LOOP_DECK.name} includes something other than a cell: {line.strip()}")
        elif re.match(r"(?i)\s*\.param\b", line):
            # the header sets the corner's supply
            circuit.append(re.sub(r"(?i)\s+vdd\s*=\s*\S+", "", line))
        else:
            circuit.append(line)

    runs = []
    for mv in values:
        runs.append(f"alterparam vcm = {mv / 1e3}")
        runs += lines[marks[0] + 1:marks[1]]
    return "\n".join([f"* headroom: {lines[0].lstrip('* ')}", f'.include "{header}"', f'.include "{netlist}"',
                      *circuit, f".nodeset {branch_nodesets(text, sides, 'xota')}", ".control", "set num_threads=1", *runs,
                      ".endc", ".end", ""])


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
        except NetlistError as error:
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
        run_ngspice(loop_deck(values, self.header, self.netlist, self.sides), folder / "loop")
        open_loop_plots = read_raw(folder / "open_loop" / "open_loop.raw")
        loop_plots = read_raw(folder / "loop" / "loop.raw")
        blocks = output.split("\npoint ")[1:]

        levels, states = len(LEVELS), 2 * len(loop.STATES)
        if len(open_loop_plots) != levels * len(values) or len(loop_plots) != states * len(values):
            raise MeasureError(f"expected {levels} open-loop and {states} loop plots for each of {len(values)} points, "
                               f"found {len(open_loop_plots)} and {len(loop_plots)}")
        marks = [f"{mv} {index}" for mv in values for index in range(levels)]
        if [" ".join(block.split()[:2]) for block in blocks] != marks:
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
