"""model figures: the real-number stage with parameters from block runs at the corner, on a full-scale ramp,
and against the transistor stage at typical."""

import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np

from brosca.bench import stage
from brosca.bench.common import FULL_SCALE, GAIN, VCM, VREF, report, unit_capacitance
from brosca.bench.headroom import branch_nodesets
from brosca.bench.otanets import NetlistError, find_sides, run_ngspice, servo_circuit
from brosca.measure import MeasureError, edges, read_raw, value_at
from brosca.measure.linearity import agreement_pct, best_line, nonlinearity_pct
from brosca.measure.response import unity_gain_frequency

ROOT = Path(__file__).resolve().parents[2]
CELLS = ROOT / "cells"
MODEL_SOURCES = [ROOT / "benches" / "model_tb.sv", ROOT / "rtl" / "brosca_stage_model.sv",
                 ROOT / "rtl" / "brosca_phases.sv"]
HARNESS = ROOT / "benches" / "harness.spice"
KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

TRANSFER_LOW, TRANSFER_HIGH, TRANSFER_STEP = 0.3, 1.35, 0.025
CAP_PROBE_HZ = 1e5
RAMP_FRAMES = 101
SLEW_DRIVE = 0.15
SLEW_RISE = (0.1e-6, 5.1e-6)
SLEW_FALL = (5.1e-6, 10.1e-6)
MIN_SLEW_MOVE = 0.3
BEFORE_EDGE = 5e-9
RUN_GUARD_S = 900

# The transistor stage at six levels from -FS to +FS, none of them a level that a block run fits
LEVELS = (0.7, 0.73, 0.79, 0.81, 0.87, 0.9)
FRAME = 5e-6


# OTA alone: DC transfer, small-signal response and slew

# The sweep of vshift sets the output level.
OTA_DECK = """* model: OTA and bias, output held by a DC servo, for the transfer, the response and the slew
.include "{header}"
.include "{netlist}"
.param vcm={vcm} level={level}
{servo}
.control
set num_threads=1
option reltol=1e-6
dc vshift {sweep_start} {sweep_stop} {sweep_step}
write transfer.raw v(out) v(inp) v(inn)
alterparam level = {vref}
reset
ac dec 50 1e3 1g
write response.raw v(out) v(inp) i(vin)
alterparam level = {slew_start}
reset
* Gear integration: with the trapezoidal rule the 1 ns input edge stopped the transient on 'timestep too small'
* with the OTA starved (fault bias_diode_width, ss_hot), at reltol 1e-6 and at 1e-4 alike
option method=gear
tran 2n 10.1u
write slew.raw v(out)
.endc
.end
"""


def ota_deck(header, netlist):
    text = Path(netlist).read_text()
    sides = find_sides(text)
    # the sweep runs from the lowest output level up; vshift = vcm - level
    drive = f"pwl(0 0 100n 0 101n {SLEW_DRIVE} 5.1u {SLEW_DRIVE} 5.101u {-SLEW_DRIVE})"
    return OTA_DECK.format(header=header, netlist=netlist, vcm=VCM, vref=VREF, level=TRANSFER_LOW, slew_start=0.4,
                           servo=servo_circuit(branch_nodesets(text, sides, "xdut"), drive),
                           sweep_start=round(VCM - TRANSFER_LOW, 6), sweep_stop=round(VCM - TRANSFER_HIGH, 6),
                           sweep_step=-TRANSFER_STEP)


def transfer(folder):
    """(levels, input voltages) of the OTA's DC transfer, levels rising."""
    (plot,) = read_raw(Path(folder) / "transfer.raw")
    out = plot.get("v(out)")
    needed = plot.get("v(inp)") - plot.get("v(inn)")
    order = np.argsort(out)
    out, needed = out[order], needed[order]
    if out.size < 10 or np.any(np.diff(out) <= 0):
        raise MeasureError(f"the DC transfer has {out.size} points or levels that do not rise")
    if out[0] > 0.4 or out[-1] < 1.2:
        raise MeasureError(f"the DC transfer spans {out[0]:.3f} V to {out[-1]:.3f} V, short of 0.4 V to 1.2 V")
    return out, needed


def response(folder):
    """(unity-gain frequency in Hz, input capacitance in F) from the AC run at out = vref."""
    (plot,) = read_raw(Path(folder) / "response.raw")
    freq = plot.scale.real
    ugf = unity_gain_frequency(freq, plot.get("v(out)") / plot.get("v(inp)"))
    current = np.interp(CAP_PROBE_HZ, freq, plot.get("i(vin)").imag)
    capacitance = abs(current) / (2 * np.pi * CAP_PROBE_HZ)
    if not 1e-16 < capacitance < 1e-12:
        raise MeasureError(f"OTA input capacitance {capacitance:.3g} F is not plausible")
    return ugf, capacitance


def slew(folder):
    """(rising, falling) slew rate in V/s: the rate between 20% and 80% of the output's move in each half
    of the run, whatever the move, so a slow OTA still gets a figure rather than a failed search."""
    (plot,) = read_raw(Path(folder) / "slew.raw")
    time, out = plot.scale.real, plot.get("v(out)")
    rates = []
    for rising, (start, stop) in ((True, SLEW_RISE), (False, SLEW_FALL)):
        inside = (time >= start) & (time <= stop)
        first, last = value_at(time, out, start), value_at(time, out, stop)
        move = last - first
        if (move > 0) != rising or abs(move) < MIN_SLEW_MOVE:
            raise MeasureError(f"the output moved {move:.3g} V in the {'rising' if rising else 'falling'} half")
        low, high = first + 0.2 * move, first + 0.8 * move
        begin = edges(time[inside], out[inside], low, rising=rising)
        end = edges(time[inside], out[inside], high, rising=rising)
        if begin.size == 0 or end.size == 0 or not end[0] > begin[0]:
            raise MeasureError("slew crossings out of order")
        rates.append(abs(high - low) / (end[0] - begin[0]))
    return tuple(rates)


# Capacitors: ratios from small signals with phase 2's switches held closed

RATIO_DECK = """* model: capacitor block in phase 2, enables static, small signals on out and on Cs's plate
.include "{header}"
.include "{netlist}"
{caps}
vdd vdd 0 {{vdd}}
vp1 p1 0 0
vp1e p1e 0 0
vp2 p2 0 {{vdd}}
vin vin 0 {vref}
vref vref 0 dc {vref} ac 0
vout out 0 dc {vcm} ac 1
xcaps vin vref vm out p1 p1e p2 vdd 0 brosca_caps
* vm floats with every switch on it open: a leak far below the band gives it a DC level
rleak vm cm 1e15
vcm cm 0 {vcm}
xunit unit 0 sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
vunit unit 0 dc 0 ac 1
.control
set num_threads=1
ac lin 1 {frequency} {frequency}
write ratio_out.raw v(vm) i(vunit)
alter vout ac = 0
alter vref ac = 1
ac lin 1 {frequency} {frequency}
write ratio_plate.raw v(vm)
.endc
.end
"""


def ratio_deck(header, netlist):
    return RATIO_DECK.format(header=header, netlist=netlist, caps=f'.include "{CELLS / "brosca_caps.spice"}"',
                             vref=VREF, vcm=VCM, frequency=CAP_PROBE_HZ)


def ratios(folder):
    """(C_vm over Cf, Cs over Cf, the unit capacitance in F) of the capacitor block alone.

    With out driven, vm moves by Cf / C_vm; with Cs's plate driven (vref, through S2), by Cs / C_vm."""
    (out_run,) = read_raw(Path(folder) / "ratio_out.raw")
    (plate_run,) = read_raw(Path(folder) / "ratio_plate.raw")
    feedback = abs(out_run.get("v(vm)")[0])
    sample = abs(plate_run.get("v(vm)")[0])
    unit = unit_capacitance(out_run)
    if not (0.05 < feedback < 0.5 and 0.3 < sample < 1.0):
        raise MeasureError(f"vm moves {feedback:.4g} with out and {sample:.4g} with Cs's plate: not a gain-of-4 array")
    if not 50e-15 < unit < 1e-12:
        raise MeasureError(f"unit capacitance {unit:.3g} F is not plausible")
    return 1 / feedback, sample / feedback, unit


# Switches: the charge left on vm when S3 opens, with the OTA on out as in the stage

INJECTION_DECK = """* model: capacitor block and its OTA, clocked by the phase logic, vin at vref
.include "{header}"
.include "{netlist}"
{caps}
.param vcm={vcm}
vdd vdd 0 {{vdd}}
iref vdd iref 0.5u
xbias iref vbn vbnc vbpc vdd 0 brosca_bias
vcm cm 0 {{vcm}}
xdut cm vm out vbn vbnc vbpc vdd 0 brosca_ota
cload out 0 2p
vclockpulse clockpulse 0 pulse(0 1 100n 1n 1n 155.25n 312.5n)
bclock clocksource 0 v = {{vdd}} * v(clockpulse)
rclk clocksource clk 1k
vrst rstsource 0 pwl(0 0 400n 0 401n {{vdd}})
rrst rstsource rst_n 1k
xphases clk rst_n 0 0 0 p1 p1e p2 en_out en_vbn vdd 0 brosca_phases
cwp1 p1 0 5f
cwp1e p1e 0 5f
cwp2 p2 0 5f
vinsource insource 0 {vref}
rin insource vin 10k
vref vref 0 {vref}
xcaps vin vref vm out p1 p1e p2 vdd 0 brosca_caps
.nodeset v(out)={{vcm}} v(vm)={{vcm}} {nodesets}
.control
set num_threads=1
option reltol=1e-5
tran 10n 2.1u
write injection.raw v(vm) v(p1) v(p1e)
.endc
.end
"""


def injection_deck(header, netlist):
    text = Path(netlist).read_text()
    return INJECTION_DECK.format(header=header, netlist=netlist, caps=f'.include "{CELLS / "brosca_caps.spice"}"',
                                 vref=VREF, vcm=VCM, nodesets=branch_nodesets(text, find_sides(text), "xdut"))


def injection_jump(folder):
    """Step of vm from just before p1e falls to just before p1 falls, the first frame after reset."""
    (plot,) = read_raw(Path(folder) / "injection.raw")
    time, vm = plot.scale.real, plot.get("v(vm)")
    threshold = plot.get("v(p1)").max() / 2
    p1e_falls = edges(time, plot.get("v(p1e)"), threshold, rising=False)
    p1_falls = edges(time, plot.get("v(p1)"), threshold, rising=False)
    if p1e_falls.size != 1 or p1_falls.size != 1 or not p1e_falls[0] < p1_falls[0]:
        raise MeasureError("the injection run does not hold one p1e fall ahead of one p1 fall")
    return value_at(time, vm, p1_falls[0] - BEFORE_EDGE) - value_at(time, vm, p1e_falls[0] - BEFORE_EDGE)


# Parameters and the model run

def parameters(folder, header, netlist):
    """The model's parameters as (name, value) pairs and the transfer as (level, input) pairs."""
    folder = Path(folder)
    runs = {name: folder / name for name in ("ota", "ratio", "injection")}
    for path in runs.values():
        path.mkdir(exist_ok=True)

    run_ngspice(ota_deck(header, netlist), runs["ota"])
    levels, needed = transfer(runs["ota"])
    ugf, input_capacitance = response(runs["ota"])
    slew_rise, slew_fall = slew(runs["ota"])

    run_ngspice(ratio_deck(header, netlist), runs["ratio"])
    total_over_f, sample_over_f, unit = ratios(runs["ratio"])
    total_over_f += input_capacitance / unit

    # the jump is the injected charge over the whole of vm's capacitance, OTA input included
    run_ngspice(injection_deck(header, netlist), runs["injection"])
    injection = injection_jump(runs["injection"]) * total_over_f

    offset = float(np.interp(VCM, levels, needed))
    values = [("ratio_s", sample_over_f), ("ratio_t", total_over_f),
              ("injection", injection), ("offset", offset), ("ugf", ugf),
              ("slew_rise", slew_rise), ("slew_fall", slew_fall)]
    return values, list(zip(levels, needed - offset))


def write_parameters(path, values, table):
    lines = [f"{name} {value:.9e}" for name, value in values]
    lines += [f"transfer {level:.9e} {needed:.9e}" for level, needed in table]
    Path(path).write_text("\n".join(lines) + "\n")


def run_model(folder, params, name, plusargs):
    """(vin, out) samples of one model run."""
    folder = Path(folder).resolve()
    image = folder / "model.vvp"
    if not image.exists():
        compiled = subprocess.run(["iverilog", "-g2012", "-o", str(image), *map(str, MODEL_SOURCES)],
                                  capture_output=True, text=True, timeout=RUN_GUARD_S)
        if compiled.returncode != 0:
            raise RuntimeError(f"iverilog failed:\n{compiled.stderr}")
    samples = folder / f"{name}.samples"
    done = subprocess.run(["vvp", "-n", str(image), f"+model_params={params}", f"+samples={samples}",
                           f"+vref={VREF}", f"+vcm={VCM}", *plusargs],
                          capture_output=True, text=True, timeout=RUN_GUARD_S, cwd=folder)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or "FATAL" in done.stdout + done.stderr:
        raise RuntimeError(f"the model run {name} failed: see {name}.log")
    data = np.loadtxt(samples, ndmin=2)
    if data.shape[1] != 2:
        raise MeasureError(f"{samples} does not hold two columns")
    return data[:, 0], data[:, 1]


# Transistor stage at typical

STAGE_RUN = """.param vref={vref} vcm={vcm} ramp=5u
vinsource insource 0 pwl({points})
vclockgate clockgate 0 1
vtensource tensource 0 0
vts0source ts0source 0 0
vts1source ts1source 0 0
.control
set num_threads=1
tran 10n {stop} uic
write stage.raw v(out) v(p2) v(insource) v(vref)
.endc
.end
"""


def cell_text(name, defined):
    """A cell file with its includes of other cells resolved: listed cells come from the netlist."""
    lines = []
    for line in (CELLS / f"{name}.spice").read_text().splitlines():
        include = re.match(r"(?i)\s*\.include\s+\"?(?:\.\./cells/)?(\w+)\.spice\"?\s*$", line)
        if include:
            if include.group(1).lower() not in defined:
                lines.append(cell_text(include.group(1), defined))
                defined.add(include.group(1).lower())
        elif re.match(r"(?i)\s*\.(include|lib)\b", line):
            raise NetlistError(f"{name}.spice includes something other than a cell: {line.strip()}")
        else:
            lines.append(line)
    return "\n".join(lines)


def kit_cells(text, defined):
    """Subcircuits of the standard cells that text instantiates and the netlist does not define."""
    wanted = sorted({name.lower() for name in re.findall(r"(?i)\b(sky130_fd_sc_hd__\w+)\s*$", text, re.M)} - defined)
    if not wanted:
        return ""
    library = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT_CELLS
    found = {}
    text_of_library = library.read_text()
    for name in wanted:
        match = re.search(rf"(?ims)^\.subckt\s+{name}\s.*?^\.ends\b[^\n]*", text_of_library)
        if not match:
            raise NetlistError(f"{name} is not in {library}")
        found[name] = match.group(0)
    return "\n".join(found[name] for name in wanted)


def stage_deck(header, netlist):
    defined = {name.lower() for name in re.findall(r"(?im)^\.subckt\s+(\S+)", Path(netlist).read_text())}
    harness = []
    for line in HARNESS.read_text().splitlines()[1:]:
        if re.match(r"(?i)\s*\.include\s+\"?\.\./cells/brosca_stage\.spice", line):
            harness.append(cell_text("brosca_stage", defined))
        elif re.match(r"(?i)\s*\.(include|lib)\b", line):
            raise NetlistError(f"the harness includes something other than the stage: {line.strip()}")
        else:
            harness.append(line)

    # each level enters in the phase 2 before its frame, as in the stage bench
    points = ["0 0", "5u 0.8"]
    for index, level in enumerate(LEVELS):
        change = 9.5e-6 + index * FRAME
        points += [f"{change:.4g} {VREF if index == 0 else LEVELS[index - 1]}", f"{change + 1e-9:.7g} {level}"]
    stop = 6.0375e-6 + (len(LEVELS) + 1) * FRAME + 0.2e-6
    circuit = "\n".join(harness)
    return "\n".join(["* model: whole stage at six levels, transistors", f'.include "{header}"',
                      f'.include "{netlist}"', kit_cells(circuit, defined), circuit,
                      STAGE_RUN.format(vref=VREF, vcm=VCM, points=" ".join(points), stop=f"{stop:.6g}")])


def transistor_levels(folder):
    """Settled outputs of the transistor stage at LEVELS, in order."""
    (plot,) = read_raw(Path(folder) / "stage.raw")
    frames = stage.frame_errors(plot)
    if len(frames) != len(LEVELS) + 1:
        raise MeasureError(f"expected {len(LEVELS) + 1} phases 2, found {len(frames)}")
    time, out = plot.scale.real, plot.get("v(out)")
    return np.array([value_at(time, out, end - BEFORE_EDGE) for _, end, _ in frames[1:]])


# Figures

def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    corner = os.environ.get("SIGNOFF_CORNER", "")
    for tool in ("ngspice", "iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise RuntimeError(f"{tool} is not installed")

    values, table = parameters(folder, header, netlist)
    params = folder / "model.params"
    write_parameters(params, values, table)

    lines = [f"* {name} = {value:.6g}" for name, value in values]
    low, high = VREF - FULL_SCALE / 2 / GAIN, VREF + FULL_SCALE / 2 / GAIN
    vin, out = run_model(folder, params, "ramp", [f"+ramp={RAMP_FRAMES}", f"+low={low}", f"+high={high}"])
    if vin.size != RAMP_FRAMES:
        raise MeasureError(f"the ramp gave {vin.size} samples, not {RAMP_FRAMES}")
    gain, offset = best_line(vin, out)
    lines += [f"* ramp of {vin.size} frames: gain {gain:.5f}, output at vref {gain * VREF + offset:.5f} V",
              ("nonlinearity_pct", nonlinearity_pct(vin, out, FULL_SCALE)),
              ("ramp_gain", gain)]

    if corner == "tt":
        stage_folder = folder / "stage"
        stage_folder.mkdir(exist_ok=True)
        run_ngspice(stage_deck(header, netlist), stage_folder)
        transistors = transistor_levels(stage_folder)
        level_file = folder / "levels.txt"
        level_file.write_text("\n".join(f"{level}" for level in LEVELS) + "\n")
        model_vin, model_out = run_model(folder, params, "levels", [f"+levels={level_file}"])
        if model_vin.size != len(LEVELS):
            raise MeasureError(f"the model gave {model_vin.size} levels, not {len(LEVELS)}")
        rows = ["vin,out_model,out_transistors"]
        for level, model_value, transistor_value in zip(LEVELS, model_out, transistors):
            lines.append(f"* vin {level:.3f} V: model {model_value:.5f} V, transistors {transistor_value:.5f} V")
            rows.append(f"{level},{model_value:.7f},{transistor_value:.7f}")
        (folder / "levels.csv").write_text("\n".join(rows) + "\n")
        lines.append(("agreement_pct", agreement_pct(model_out, transistors, FULL_SCALE)))

    report(lines)


if __name__ == "__main__":
    main()
