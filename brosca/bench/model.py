"""model figures: the real-number stage with parameters from block runs at the corner, on a full-scale ramp,
and against the transistor stage at typical."""

import os
import shutil
import subprocess
from pathlib import Path

import numpy as np

from brosca.bench.common import (BEFORE_EDGE, FULL_SCALE, GAIN, KIT_DEFINES, VCM, VREF, bench_deck, kit_models,
                                 report, run_ngspice, strobes, unit_capacitance)
from brosca.measure import MeasureError, edges, read_raw, value_at
from brosca.measure.linearity import agreement_pct, best_line, nonlinearity_pct
from brosca.measure.response import unity_gain_frequency

ROOT = Path(__file__).resolve().parents[2]
MODEL_SOURCES = [ROOT / "benches" / "model_tb.sv", ROOT / "rtl" / "brosca_stage_model.sv",
                 ROOT / "rtl" / "brosca_phases.sv"]

CAP_PROBE_HZ = 1e5
RAMP_FRAMES = 101
SLEW_RISE = (0.1e-6, 5.1e-6)
SLEW_FALL = (5.1e-6, 10.1e-6)
MIN_SLEW_MOVE = 0.3
RUN_GUARD_S = 900

# The transistor stage at six levels from -FS to +FS, none of them a level that a block run fits
LEVELS = (0.7, 0.73, 0.79, 0.81, 0.87, 0.9)


# OTA alone: DC transfer, small-signal response and slew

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


# Capacitors: ratios from small signals with the enables static

def ratios(folder):
    """(C_vm, Cs and C_s3 over Cf, and the unit capacitance in F) of the capacitor block alone.

    In phase 2, with out driven, vm moves by (Cf + C_s3) / C_vm, where C_s3 couples out to vm across the open
    S3; with Cs's plate driven (vref, through S2), by Cs / C_vm. Holding phase 1 with S3 open, out moves vm by
    C_s3 and Cf's plate (vref, through S4) by Cf, over the same total."""
    moved = {}
    for name in ("out", "plate", "hold_out", "hold_plate"):
        (plot,) = read_raw(Path(folder) / f"ratio_{name}.raw")
        moved[name] = abs(plot.get("v(vm)")[0])
        if name == "out":
            unit = unit_capacitance(plot)
    feedback, sample = moved["out"], moved["plate"]
    if not (0.05 < feedback < 0.5 and 0.3 < sample < 1.0):
        raise MeasureError(f"vm moves {feedback:.4g} with out and {sample:.4g} with Cs's plate: not a gain-of-4 array")
    if not 0.05 < moved["hold_plate"] < 0.5:
        raise MeasureError(f"vm moves {moved['hold_plate']:.4g} with Cf's plate in phase 1: not a gain-of-4 array")
    coupling = moved["hold_out"] / moved["hold_plate"]
    if not coupling < 0.05:
        raise MeasureError(f"the open S3 couples {coupling:.4g} of Cf from out to vm, far more than a switch can")
    if not 50e-15 < unit < 1e-12:
        raise MeasureError(f"unit capacitance {unit:.3g} F is not plausible")
    return (1 + coupling) / feedback, sample * (1 + coupling) / feedback, coupling, unit


# Switches: the charge left on vm when S3 opens, with the OTA on out as in the stage

def injection_jump(folder):
    """Step of vm from just before p1e falls to just before p1 falls, in the first frame with a phase 2."""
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

    run_ngspice(bench_deck("model_ota.sp", header, netlist), runs["ota"])
    levels, needed = transfer(runs["ota"])
    ugf, input_capacitance = response(runs["ota"])
    slew_rise, slew_fall = slew(runs["ota"])

    run_ngspice(bench_deck("model_ratio.sp", header, netlist), runs["ratio"])
    total_over_f, sample_over_f, coupling, unit = ratios(runs["ratio"])
    total_over_f += input_capacitance / unit

    # the jump is the injected charge over the whole of vm's capacitance, OTA input included
    run_ngspice(bench_deck("model_injection.sp", header, netlist), runs["injection"])
    injection = injection_jump(runs["injection"]) * total_over_f

    offset = float(np.interp(VCM, levels, needed))
    values = [("ratio_s", sample_over_f), ("ratio_t", total_over_f), ("ratio_o", coupling),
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
        compiled = subprocess.run(["iverilog", "-g2012", *KIT_DEFINES, "-s", "model_tb", "-o", str(image),
                                   *map(str, MODEL_SOURCES + kit_models())],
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

def transistor_levels(folder):
    """Settled outputs of the transistor stage at LEVELS, in order, from the first phase 2 after reset."""
    (plot,) = read_raw(Path(folder) / "stage.raw")
    rising, falling = strobes(plot)
    if len(falling) != len(LEVELS) or rising.size != falling.size or np.any(rising >= falling):
        raise MeasureError(f"expected {len(LEVELS)} whole phases 2, found {len(rising)} rising and "
                           f"{len(falling)} falling p2 edges")
    time, out = plot.scale.real, plot.get("v(out)")
    return np.array([value_at(time, out, end - BEFORE_EDGE) for end in falling])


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
        levels = {f"level{index + 1}": level for index, level in enumerate(LEVELS)}
        run_ngspice(bench_deck("model_stage.sp", header, netlist, params=levels), stage_folder)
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
