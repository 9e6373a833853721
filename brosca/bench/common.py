"""Shared plumbing of the bench scripts."""

import io
import math
import os
import re
import subprocess
import sys
from pathlib import Path

from brosca.measure import MeasureError, RawError, edges, emit, read_raw


ROOT = Path(__file__).resolve().parents[2]
BENCHES = ROOT / "benches"
KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

# The phase logic instantiates the kit's clock gate, which Icarus runs as the kit's own functional model
KIT_MODELS = ("primitives.v", "sky130_fd_sc_hd.v")
KIT_DEFINES = ("-DFUNCTIONAL", "-DUNIT_DELAY=#1")
# a hung simulation, not a slow one: the longest deck here takes about four minutes
RUN_GUARD_S = 1800


class SimulationError(RuntimeError):
    pass


def kit_models():
    """The kit's Verilog cell models, from PDK_ROOT."""
    folder = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "verilog"
    paths = [folder / name for name in KIT_MODELS]
    missing = [str(path) for path in paths if not path.is_file()]
    if missing:
        raise SimulationError(f"the kit's cell models are missing: {', '.join(missing)}")
    return paths


def run_folder():
    """The bench's run folder, from signoff's SIGNOFF_DIR, or the current folder by hand."""
    return Path(os.environ.get("SIGNOFF_DIR", "."))


def plots(name, count):
    """The plots of one raw file of the run, which must hold exactly count of them."""
    path = run_folder() / name
    found = read_raw(path)
    if len(found) != count:
        raise RawError(f"{path}: expected {count} plots, found {len(found)}")
    return found


def report(lines):
    """Print a script's lines in order: text as it is, (name, value) pairs as figures.

    Every line is formatted before the first is printed, so a figure that emit refuses
    leaves stdout empty rather than holding part of the figures.
    """
    buffer = io.StringIO()
    for line in lines:
        if isinstance(line, str):
            print(line, file=buffer)
        else:
            emit(*line, stream=buffer)
    sys.stdout.write(buffer.getvalue())
    sys.stdout.flush()


# bench pins: output and input common mode
VREF = 0.8
VCM = 1.165

FULL_SCALE = 0.8
GAIN = 4
TICK = 312.5e-9
PHASE2 = 9 * TICK
BEFORE_EDGE = 5e-9


def pin_edges(plot, name):
    """(rising, falling) edge times of a digital node of the run, at half its highest value."""
    time, value = plot.scale.real, plot.get(name)
    threshold = value.max() / 2
    if threshold <= 0:
        raise RawError(f"{plot.path}: {name} never rises")
    return edges(time, value, threshold, rising=True), edges(time, value, threshold, rising=False)


def strobes(plot):
    """(rising, falling) edge times of the p2 port, the phase-2 strobe."""
    return pin_edges(plot, "v(p2)")


def single_point(plot):
    """Angular frequency of a one-point AC plot."""
    frequency = plot.scale.real
    if frequency.size != 1:
        raise MeasureError(f"expected one frequency in the AC plot, found {frequency.size}")
    if not (math.isfinite(frequency[0]) and frequency[0] > 0):
        raise MeasureError(f"AC frequency {frequency[0]} Hz is not a positive number")
    return 2 * math.pi * frequency[0]


def unit_capacitance(plot):
    """Cu from the current of vunit, which drives one unit with 1 V of AC."""
    omega = single_point(plot)
    current = plot.get("i(vunit)")
    # the current into the source's + terminal is -j w C
    value = -current[0].imag / omega
    if not (math.isfinite(value) and value > 0):
        raise MeasureError(f"unit capacitance {value} F is not a positive number")
    return float(value)


# ngspice runs of the command benches

def run_ngspice(deck, folder):
    """Run a deck in the folder and return its output; any failure raises."""
    folder = Path(folder)
    (folder / "deck.sp").write_text(deck)
    try:
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                              timeout=RUN_GUARD_S)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"ngspice ran past {RUN_GUARD_S} s in {folder}") from None
    output = done.stdout + done.stderr
    (folder / "deck.log").write_text(output)
    if done.returncode != 0 or re.search(r"(?im)^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small", output):
        raise SimulationError(f"ngspice failed in {folder}: see deck.log")
    return output


def _inlined(path, defined, seen):
    """Lines of a deck or include file with its includes of project files inlined; a subcircuit that the
    netlist defines is left out, so the netlist's (extracted) copy serves."""
    lines = []
    for line in Path(path).read_text().splitlines():
        include = re.match(r"(?i)\s*\.include\s+\"?([^\"\s]+)\"?\s*$", line)
        if include:
            target = (Path(path).parent / include.group(1)).resolve()
            if target.parent not in (BENCHES, ROOT / "cells") or not target.is_file():
                raise SimulationError(f"{Path(path).name} includes something other than a bench or cell file: "
                                      f"{line.strip()}")
            if target.parent == ROOT / "cells" and target.stem.lower() in defined:
                continue
            if target not in seen:
                seen.add(target)
                lines += _inlined(target, defined, seen)
        elif re.match(r"(?i)\s*\.lib\b", line):
            raise SimulationError(f"{Path(path).name} loads a library: {line.strip()}")
        else:
            lines.append(line)
    return lines


def _kit_cells(text, defined):
    """Subcircuits of the standard cells that text instantiates and the netlist does not define."""
    wanted = sorted({name.lower() for name in re.findall(r"(?im)\b(sky130_fd_sc_hd__\w+)\s*$", text)} - defined)
    if not wanted:
        return []
    library = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT_CELLS
    text_of_library = library.read_text()
    found = []
    for name in wanted:
        match = re.search(rf"(?ims)^\.subckt\s+{name}\s.*?^\.ends\b[^\n]*", text_of_library)
        if not match:
            raise SimulationError(f"{name} is not in {library}")
        found.append(match.group(0))
    return found


def bench_deck(name, header, netlist, params=None, control=None):
    """A plain deck of benches/ made ready to run on the sign-off netlist, as signoff itself does for a deck bench.

    The header and the netlist come first, the deck's includes are inlined but for the cells that the netlist
    defines, and the supply's .param is dropped because the header sets it. params gives other .param values,
    and control, a function of the deck's control lines, returns the lines to run in their place."""
    path = BENCHES / name
    text = Path(netlist).read_text()
    defined = {cell.lower() for cell in re.findall(r"(?im)^\.subckt\s+(\S+)", text)}
    lines = _inlined(path, defined, {path.resolve()})
    marks = [index for index, line in enumerate(lines) if line.strip().lower() in (".control", ".endc")]
    if len(marks) != 2:
        raise SimulationError(f"{name} needs one .control section")
    params = dict(params or {})

    circuit = []
    for line in lines[1:marks[0]]:
        if re.match(r"(?i)\s*\.param\b", line):
            line = re.sub(r"(?i)\s+vdd\s*=\s*\S+", "", line)
            for key in list(params):
                line, count = re.subn(rf"(?i)(\s{key}\s*=\s*)[^\s{{}}]+", rf"\g<1>{params[key]}", line)
                if count:
                    del params[key]
            if line.strip().lower() == ".param":
                continue
        elif re.match(r"(?i)\s*\.end\s*$", line):
            continue
        circuit.append(line)
    if params:
        raise SimulationError(f"{name} has no .param {', '.join(sorted(params))}")
    body = lines[marks[0] + 1:marks[1]]
    body = control(body) if control else body
    kit = _kit_cells("\n".join(circuit), defined)
    return "\n".join([lines[0], f'.include "{header}"', f'.include "{netlist}"', *kit, *circuit,
                      ".control", "set num_threads=1", *body, ".endc", ".end", ""])
