import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from brosca.bench import common, loop, offset, ota_ol, otanets, powerup, stage
from brosca.measure import MeasureError, Plot, RawError, VectorNotFound

ROOT = Path(__file__).resolve().parent.parent
OTA_NETLIST = ROOT / "cells" / "brosca_ota.spice"
FIGURE = re.compile(r"^([A-Za-z]\w*) = (\S+)$")

# bench timing and scale, written out here so that a wrong constant in the scripts shows
TICK = 312.5e-9
PHASE2 = 9 * TICK
FULL_SCALE = 0.8

# raw file each script reads from its run folder
INPUTS = {
    "ota_ol": "ota_ol.raw",
    "loop": "loop.raw",
    "pz": "pz.raw",
    "step": "step.raw",
    "stage": "stage.raw",
    "offset": "offset.raw",
    "powerup": "powerup.raw",
    "noise": "noise.raw",
}


# synthetic plots and raw files

def make_plot(scale, vectors, ac=False):
    """A Plot as read_raw returns it; scalars in vectors are spread over the scale."""
    scale = np.asarray(scale, dtype=float)
    scale_name = "frequency" if ac else "time"
    kind = complex if ac else float
    arrays = {scale_name: scale}
    types = {scale_name: scale_name}
    for name, value in vectors.items():
        arrays[name.lower()] = np.broadcast_to(np.asarray(value, dtype=kind), scale.shape).copy()
        types[name.lower()] = "current" if name.startswith("i(") else "voltage"
    return Plot(path="synthetic.raw", title="bench test", date="", plotname="AC Analysis" if ac else "Transient Analysis",
                flags=("complex",) if ac else ("real",), names=list(arrays), types=types, vectors=arrays)


def write_raw(path, plots):
    """Write plots as an ngspice binary raw file."""
    blocks = []
    for plot in plots:
        columns = [plot.vectors[name] for name in plot.names]
        header = [f"Title: {plot.title}", "Date: none", f"Plotname: {plot.plotname}", f"Flags: {plot.flags[0]}",
                  f"No. Variables: {len(columns)}", f"No. Points: {len(columns[0])}", "Variables:"]
        header += [f"\t{index}\t{name}\t{plot.types[name]}" for index, name in enumerate(plot.names)]
        header.append("Binary:")
        if plot.is_complex:
            table = np.array(columns, dtype=complex).T
            table = np.stack([table.real, table.imag], axis=-1)
        else:
            table = np.array(columns, dtype=float).T
        blocks.append(("\n".join(header) + "\n").encode() + table.astype("<f8").tobytes())
    Path(path).write_bytes(b"".join(blocks))


def strobe(time, windows, high=1.8):
    """p2 high over each (rise, fall) window, with two-sample ramps centred on the edges."""
    ramp = time[1] - time[0]
    corners, levels = [time[0]], [0.0]
    for rise, fall in windows:
        corners += [rise - ramp, rise + ramp, fall - ramp, fall + ramp]
        levels += [0.0, high, high, 0.0]
    corners.append(time[-1])
    levels.append(0.0)
    return np.interp(time, corners, levels)


def grid(stop, spacing):
    return np.arange(round(stop / spacing) + 1) * spacing


def figures(lines):
    """(notes, {name: value}) of a script's lines, given as figures() returns them or as printed."""
    notes, values = [], {}
    for line in lines:
        if isinstance(line, str):
            found = FIGURE.match(line)
            if found:
                values[found.group(1)] = float(found.group(2))
            else:
                notes.append(line)
        else:
            values[line[0]] = line[1]
    return notes, values


def run_main(module, folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    module.main()
    return capsys.readouterr().out.splitlines()


# ota_ol: one-pole responses at the four levels

AC_FREQUENCY = np.logspace(-2, 9, 11 * 50 + 1)
OL_GAINS_DB = (72.0, 66.0, 70.0, 68.0)
OL_UGFS = (4.8e6, 5.6e6, 4.2e6, 5.1e6)


def one_pole(gain_db, ugf, drive=0.5):
    gain = 10 ** (gain_db / 20)
    pole = ugf / math.sqrt(gain ** 2 - 1)
    response = gain / (1 + 1j * AC_FREQUENCY / pole)
    return make_plot(AC_FREQUENCY, {"v(out)": drive * response, "v(inp)": drive}, ac=True)


@pytest.mark.parametrize("order", [1, -1], ids=["forward", "reversed"])
def test_ota_ol_lowest_gain_and_ugf(order):
    gains, ugfs = OL_GAINS_DB[::order], OL_UGFS[::order]
    notes, values = figures(ota_ol.figures([one_pole(gain, ugf) for gain, ugf in zip(gains, ugfs)]))

    assert notes == [f"* DC gain at out = {level}: {gain:.2f} dB" for level, gain in zip(ota_ol.LEVELS, gains)]
    assert list(values) == ["dc_gain_db", "ugf_mhz"]
    assert values["dc_gain_db"] == pytest.approx(66.0, abs=1e-6)
    assert values["ugf_mhz"] == pytest.approx(4.2, rel=1e-6)


def test_ota_ol_main_reads_four_plots(tmp_path, monkeypatch, capsys):
    write_raw(tmp_path / "ota_ol.raw", [one_pole(gain, ugf) for gain, ugf in zip(OL_GAINS_DB, OL_UGFS)])
    notes, values = figures(run_main(ota_ol, tmp_path, monkeypatch, capsys))
    assert len(notes) == 4
    assert values == pytest.approx({"dc_gain_db": 66.0, "ugf_mhz": 4.2}, rel=1e-6)


def test_ota_ol_needs_four_plots(tmp_path, monkeypatch, capsys):
    runs = [one_pole(gain, ugf) for gain, ugf in zip(OL_GAINS_DB, OL_UGFS)][:3]
    with pytest.raises(MeasureError):
        ota_ol.figures(runs)
    write_raw(tmp_path / "ota_ol.raw", runs)
    with pytest.raises(RawError, match="expected 4 plots, found 3"):
        run_main(ota_ol, tmp_path, monkeypatch, capsys)
    assert capsys.readouterr().out == ""


def test_ota_ol_needs_the_input_vector():
    runs = [one_pole(gain, ugf) for gain, ugf in zip(OL_GAINS_DB, OL_UGFS)]
    del runs[2].vectors["v(inp)"]
    with pytest.raises(VectorNotFound):
        ota_ol.figures(runs)


# loop: two-pole loop gains of known margin, one per state

LOOP_FREQUENCY = np.logspace(2, 9, 7 * 40 + 1)
FIRST_POLE = 1e3
LOOP_STATES = ((78.4, 1.03e6), (51.3, 3.69e6), (86.8, 1.27e6), (47.2, 4.4e6))


def two_pole(margin_deg, crossover):
    """Loop gain with a pole at FIRST_POLE and a second one placed for margin_deg at crossover."""
    second_phase = 180.0 - margin_deg - math.degrees(math.atan(crossover / FIRST_POLE))
    second = crossover / math.tan(math.radians(second_phase))

    def poles(frequency):
        return (1 + 1j * frequency / FIRST_POLE) * (1 + 1j * frequency / second)

    return abs(poles(crossover)) / poles(LOOP_FREQUENCY)


def loop_runs(states):
    """Voltage then current injection for each state; each run also holds wrong values for the other's vectors."""
    runs = []
    for margin, crossover in states:
        gain = two_pole(margin, crossover)
        runs.append(make_plot(LOOP_FREQUENCY, {"v(vm)": -gain, "v(vmota)": 1.0, "i(vinj)": -0.5}, ac=True))
        runs.append(make_plot(LOOP_FREQUENCY, {"v(vm)": gain, "v(vmota)": 1.0, "i(vinj)": -1 / (1 + 1e9)}, ac=True))
    return runs


def check_loop_lines(lines, states):
    notes, values = figures(lines)
    assert list(values) == list(loop.STATES)
    for name, note, value, (margin, crossover) in zip(loop.STATES, notes, values.values(), states):
        assert value == pytest.approx(margin, abs=0.01)
        found = re.fullmatch(rf"\* {name}: crossover (\S+) MHz", note)
        assert found and float(found.group(1)) == pytest.approx(crossover / 1e6, abs=1.5e-3)


@pytest.mark.parametrize("rotation", [0, 1, 2, 3])
def test_loop_margin_per_state(rotation):
    states = LOOP_STATES[rotation:] + LOOP_STATES[:rotation]
    lines = loop.figures(loop_runs(states))
    assert [line[0] for line in lines if not isinstance(line, str)] == list(loop.STATES)
    check_loop_lines(lines, states)


def test_loop_main_reads_eight_plots(tmp_path, monkeypatch, capsys):
    write_raw(tmp_path / "loop.raw", loop_runs(LOOP_STATES))
    check_loop_lines(run_main(loop, tmp_path, monkeypatch, capsys), LOOP_STATES)


def test_loop_needs_eight_plots(tmp_path, monkeypatch, capsys):
    with pytest.raises(MeasureError):
        loop.figures(loop_runs(LOOP_STATES)[:7])
    write_raw(tmp_path / "loop.raw", loop_runs(LOOP_STATES)[:6])
    with pytest.raises(RawError):
        run_main(loop, tmp_path, monkeypatch, capsys)
    assert capsys.readouterr().out == ""


def test_loop_refuses_an_inverted_loop():
    runs = loop_runs(LOOP_STATES)
    runs[2].vectors["v(vm)"] = -runs[2].vectors["v(vm)"]
    with pytest.raises(MeasureError):
        loop.figures(runs)


# step: two stretched phases 2 with first-order settling

STEP_TIME = grid(33e-6, 1e-9)
STEP_WINDOWS = ((2e-6, 12e-6), (20e-6, 30e-6))
STEP_START = 0.8
STEP_TARGETS = (0.4, 1.2)


def settling_run(errors_pct, windows=STEP_WINDOWS, time=STEP_TIME):
    """out steps from STEP_START at each p2 rise, with the time constant that leaves errors_pct after 9 ticks."""
    out = np.full_like(time, STEP_START)
    for (rise, fall), target, error in zip(windows, STEP_TARGETS, errors_pct):
        amplitude = abs(target - STEP_START)
        tau = PHASE2 / math.log(amplitude * 100 / (FULL_SCALE * error))
        inside = (time >= rise) & (time <= fall)
        out[inside] = target + (STEP_START - target) * np.exp(-(time[inside] - rise) / tau)
    return make_plot(time, {"v(out)": out, "v(p2)": strobe(time, windows)})


# stage: five levels from the first frame after reset, with known errors and hold times

STAGE_TIME = grid(36.2e-6, 5e-9)
STAGE_ENDS = tuple((15.7 + 5 * index) * 1e-6 for index in range(5))
STAGE_LEVELS = (0.7, 0.75, 0.8, 0.85, 0.9)
STAGE_VREF = 0.8
IDD_UA = 12.0
REFERENCE_UA = 0.5
# what the next stage's gate adds to its held value, and how long out stays put after the p2 edge
STAGE_KICKS_MV = (0.3, -0.2, 0.5, -0.4, 0.2)
STAGE_DELAYS_NS = (45, 30, 60, 20, 40)
HELD_AFTER = 10e-9
HOLD_BAND = 0.8e-3
SLEW = 1e6
REST = 0.5


def stage_run(errors_pct, ends=STAGE_ENDS, kicks_mv=STAGE_KICKS_MV, delays_ns=STAGE_DELAYS_NS, droop=0.0):
    """Each level is applied part-way through the frame before its own, as in the bench.

    errors_pct sets what the next stage holds; out sits kicks_mv below it in the second half of phase 2,
    then leaves delays_ns after the p2 edge towards REST at SLEW. held follows out in phase 2, takes the
    kick linearly over the HELD_AFTER after the edge, and then falls at droop (V/s).
    """
    time = STAGE_TIME
    starts = [end - 2.8e-6 for end in ends]
    changes = np.array(starts) - 3.5e-6
    levels = np.array((STAGE_VREF,) + STAGE_LEVELS)
    insource = levels[np.searchsorted(changes, time, side="right")]

    out = np.full_like(time, REST)
    held = np.full_like(time, REST)
    for start, end, level, error, kick, delay in zip(starts, ends, STAGE_LEVELS, errors_pct, kicks_mv, delays_ns):
        ideal = STAGE_VREF + 4 * (level - STAGE_VREF)
        value = ideal + error / 100 * FULL_SCALE
        at_edge = value - kick * 1e-3
        leave = end + delay * 1e-9

        out[(time >= start + 1.4e-6) & (time <= leave)] = at_edge
        after = time > leave
        out[after] = at_edge + np.sign(REST - at_edge) * np.minimum(SLEW * (time[after] - leave), abs(REST - at_edge))

        tracking = (time >= start) & (time <= end)
        held[tracking] = out[tracking]
        since = time[time > end] - end
        held[time > end] = (at_edge + kick * 1e-3 * np.minimum(since / HELD_AFTER, 1.0)
                            - droop * np.maximum(since - HELD_AFTER, 0.0))

    # supply current rises from 10 to 14 uA between the first and the last p2 fall, so its mean there is IDD_UA
    ramp = 10e-6 + 4e-6 * (time - ends[0]) / (ends[-1] - ends[0])
    supply = np.where(time < ends[0] - 50e-9, 150e-6, np.where(time <= ends[-1] + 50e-9, ramp, 40e-6))
    return make_plot(time, {
        "v(out)": out,
        "v(held)": held,
        "v(p2)": strobe(time, list(zip(starts, ends))),
        "v(insource)": insource,
        "v(vref)": STAGE_VREF,
        "i(vdda)": -(supply - 2.5e-6 - REFERENCE_UA * 1e-6),
        "i(vddd)": -2.5e-6,
        "i(vrefsupply)": np.full_like(time, -REFERENCE_UA * 1e-6),
    })


def expected_frames(errors, kicks_mv=STAGE_KICKS_MV, delays_ns=STAGE_DELAYS_NS):
    """(note, hold time in ns) of each frame of stage_run."""
    found = []
    for end, level, error, kick, delay in zip(STAGE_ENDS, STAGE_LEVELS, errors, kicks_mv, delays_ns):
        ideal = STAGE_VREF + 4 * (level - STAGE_VREF)
        held = ideal + error / 100 * FULL_SCALE
        out = held - kick * 1e-3
        # out stays at its value at the edge for delay, then moves towards REST at SLEW until it leaves the band
        hold = delay + HOLD_BAND / SLEW * 1e9
        found.append((f"* phase 2 ending at {end * 1e6:.3f} us: vin {level:.4f} V, out {out:.5f} V at the edge, "
                      f"held {held:.5f} V, ideal {ideal:.5f} V, hold {hold:.1f} ns", hold))
    return found


@pytest.mark.parametrize("errors, startup", [
    ((2.5, -0.6, 0.9, -0.15, 0.4), STAGE_ENDS[1]),
    ((0.4, -0.15, 0.9, -0.6, 2.5), STAGE_ENDS[0]),
], ids=["worst-first", "worst-last"])
def test_stage_worst_frame_startup_and_current(errors, startup):
    notes, values = figures(stage.figures(stage_run(errors)))

    assert notes == [note for note, _ in expected_frames(errors)]
    assert list(values) == ["function_err_pct", "startup_us", "hold_ns", "idd_ua", "idd_analog_ua", "idd_digital_ua"]
    assert values["function_err_pct"] == pytest.approx(2.5, rel=1e-6)
    assert values["startup_us"] == pytest.approx(startup * 1e6, abs=1e-6)
    assert values["idd_ua"] == pytest.approx(IDD_UA, rel=1e-9)
    assert values["idd_analog_ua"] == pytest.approx(IDD_UA - 2.5, rel=1e-9)
    assert values["idd_digital_ua"] == pytest.approx(2.5, rel=1e-9)


def test_stage_main_reads_raw_file(tmp_path, monkeypatch, capsys):
    write_raw(tmp_path / "stage.raw", [stage_run((2.5, -0.6, 0.9, -0.15, 0.4))])
    notes, values = figures(run_main(stage, tmp_path, monkeypatch, capsys))
    assert len(notes) == 5
    assert values == pytest.approx({"function_err_pct": 2.5, "startup_us": 20.7, "hold_ns": 20.8, "idd_ua": IDD_UA,
                                    "idd_analog_ua": IDD_UA - 2.5, "idd_digital_ua": 2.5}, rel=1e-6)


def test_stage_judges_the_held_value():
    # out at the edge is 0.7 mV under held, so out alone would read 0.4125 % at worst
    errors, kicks = (0.5, -0.3, 0.2, 0.1, 0.4), (0.7, 0.7, 0.7, 0.7, 0.7)
    notes, values = figures(stage.figures(stage_run(errors, kicks_mv=kicks, droop=20e3)))

    assert notes == [note for note, _ in expected_frames(errors, kicks_mv=kicks)]
    assert values["function_err_pct"] == pytest.approx(0.5, rel=1e-6)
    assert values["startup_us"] == pytest.approx(STAGE_ENDS[0] * 1e6, abs=1e-6)


@pytest.mark.parametrize("rotation", [0, 2, 4])
def test_stage_hold_is_the_shortest_frame(rotation):
    delays = STAGE_DELAYS_NS[rotation:] + STAGE_DELAYS_NS[:rotation]
    errors = (2.5, -0.6, 0.9, -0.15, 0.4)
    notes, values = figures(stage.figures(stage_run(errors, delays_ns=delays)))

    frames = expected_frames(errors, delays_ns=delays)
    assert notes == [note for note, _ in frames]
    assert values["hold_ns"] == pytest.approx(min(hold for _, hold in frames), abs=1e-3)


def test_stage_out_that_leaves_at_the_edge_holds_for_its_slew_alone():
    delays = (45, 30, 0, 20, 40)
    notes, values = figures(stage.figures(stage_run((2.5, -0.6, 0.9, -0.15, 0.4), delays_ns=delays)))
    assert values["hold_ns"] == pytest.approx(0.8, abs=1e-3)
    assert notes[2].endswith("hold 0.8 ns")


def test_stage_out_that_never_leaves_its_edge_value_fails():
    delays = (45, 30, 60, 20, 1000)
    with pytest.raises(MeasureError, match="stays within 0.8 mV"):
        stage.figures(stage_run((2.5, -0.6, 0.9, -0.15, 0.4), delays_ns=delays))


def test_stage_needs_five_frames():
    with pytest.raises(MeasureError, match="expected 5 phases 2"):
        stage.figures(stage_run((2.5, -0.6, 0.9, -0.15), ends=STAGE_ENDS[:4]))


def test_stage_wrong_first_frame_counts():
    # the first strobe after reset is 1.2 % off: the start-up moves to the second and the error counts
    notes, values = figures(stage.figures(stage_run((1.2, -0.6, 0.9, -0.15, 0.4))))
    assert values["function_err_pct"] == pytest.approx(1.2, rel=1e-6)
    assert values["startup_us"] == pytest.approx(STAGE_ENDS[1] * 1e6, abs=1e-6)


def test_stage_needs_a_correct_frame():
    with pytest.raises(MeasureError, match="within 1%"):
        stage.figures(stage_run((2.5, -1.6, 1.9, -1.15, 1.4)))


def test_stage_strobe_high_at_the_start_fails():
    plot = stage_run((2.5, -0.6, 0.9, -0.15, 0.4))
    plot.vectors["v(p2)"][:100] = 1.8
    with pytest.raises(MeasureError, match="starts before the record"):
        stage.figures(plot)


@pytest.mark.parametrize("vector", ["i(vddd)", "i(vrefsupply)", "v(held)"])
def test_stage_missing_vector_prints_nothing(vector, tmp_path, monkeypatch, capsys):
    plot = stage_run((2.5, -0.6, 0.9, -0.15, 0.4))
    del plot.vectors[vector]
    plot.names.remove(vector)
    write_raw(tmp_path / "stage.raw", [plot])
    with pytest.raises(VectorNotFound):
        run_main(stage, tmp_path, monkeypatch, capsys)
    assert capsys.readouterr().out == ""


# offset: bus and summing-node offsets read at their own times

OFFSET_TIME = grid(13e-6, 5e-9)
OFFSET_WINDOW = (10.0e-6, 12.8e-6)


def offset_run(bus_offset, loop_offset, windows=(OFFSET_WINDOW,)):
    """Offsets hold only near the read times; elsewhere bus and vm sit tens of mV away."""
    time = OFFSET_TIME
    vcm = 1.15 + 2e-3 * time / time[-1]
    bus = vcm + np.where((time >= 7.5e-6) & (time <= 7.75e-6), bus_offset, 30e-3)
    vm = vcm + np.where((time >= 12.5e-6) & (time <= 12.8e-6), loop_offset, 20e-3)
    return make_plot(time, {"v(bus)": bus, "v(vcm)": vcm, "v(xstage.vm)": vm, "v(p2)": strobe(time, windows)})


@pytest.mark.parametrize("bus_offset, loop_offset, difference", [(1.5e-3, -0.7e-3, 2.2), (-3.9e-3, -3.65e-3, 0.25)])
def test_offset_known_values(bus_offset, loop_offset, difference):
    notes, values = figures(offset.figures(offset_run(bus_offset, loop_offset)))
    assert notes == [f"* bus reading {bus_offset * 1e3:.4f} mV at 7.625 us, gain-loop offset {loop_offset * 1e3:.4f} mV"]
    assert list(values) == ["offset_mv", "offset_diff_mv"]
    assert values["offset_mv"] == pytest.approx(bus_offset * 1e3, abs=1e-9)
    assert values["offset_diff_mv"] == pytest.approx(difference, abs=1e-9)


def test_offset_main_reads_raw_file(tmp_path, monkeypatch, capsys):
    write_raw(tmp_path / "offset.raw", [offset_run(1.5e-3, -0.7e-3)])
    notes, values = figures(run_main(offset, tmp_path, monkeypatch, capsys))
    assert values == pytest.approx({"offset_mv": 1.5, "offset_diff_mv": 2.2}, abs=1e-9)


def test_offset_needs_one_gain_frame():
    with pytest.raises(MeasureError, match="expected one gain frame"):
        offset.figures(offset_run(1.5e-3, -0.7e-3, windows=((4e-6, 5e-6), OFFSET_WINDOW)))


# powerup: bus settling onto vcm

POWERUP_TIME = grid(25e-6, 5e-9)
POWERUP_BEGIN = 2e-6
POWERUP_TAU = 1.5e-6
POWERUP_BAND = 8e-3


def powerup_run(sign=-1.0, glitch=None):
    time = POWERUP_TIME
    vcm = 1.15 * np.minimum(time / 1e-6, 1.0)
    difference = sign * 1.15 * np.exp(-np.maximum(time - POWERUP_BEGIN, 0.0) / POWERUP_TAU)
    if glitch:
        difference[(time >= glitch[0]) & (time <= glitch[1])] -= 20e-3
    return make_plot(time, {"v(bus)": vcm + difference, "v(vcm)": vcm})


@pytest.mark.parametrize("sign", [-1.0, 1.0], ids=["from-below", "from-above"])
def test_powerup_settling_time(sign):
    expected = (POWERUP_BEGIN + POWERUP_TAU * math.log(1.15 / POWERUP_BAND)) * 1e6
    assert figures(powerup.figures(powerup_run(sign)))[1] == {"startup_test_us": pytest.approx(expected, abs=1e-4)}


def test_powerup_late_excursion_counts():
    values = figures(powerup.figures(powerup_run(glitch=(13.0e-6, 13.1e-6))))[1]
    assert values == {"startup_test_us": pytest.approx(13.1, abs=5e-3)}


def test_powerup_main_reads_raw_file(tmp_path, monkeypatch, capsys):
    write_raw(tmp_path / "powerup.raw", [powerup_run()])
    expected = (POWERUP_BEGIN + POWERUP_TAU * math.log(1.15 / POWERUP_BAND)) * 1e6
    assert figures(run_main(powerup, tmp_path, monkeypatch, capsys)) == ([], {"startup_test_us": pytest.approx(expected, abs=1e-4)})


def test_powerup_bus_that_never_settles_fails():
    plot = powerup_run()
    plot.vectors["v(bus)"] = np.zeros_like(POWERUP_TIME)
    with pytest.raises(MeasureError, match="never settles"):
        powerup.figures(plot)


# otanets: M1 and M2 found by their nets

def ota_text():
    return OTA_NETLIST.read_text()


# the enhanced pair of the cell as it is drawn, two units a device
UNITS = [("inp", ["xm1a1", "xm1a2", "xm1a3", "xm1a4"], ["xm2a1", "xm2a2"]),
         ("inn", ["xm1b1", "xm1b2", "xm1b3", "xm1b4"], ["xm2b1", "xm2b2"])]


def side_names(sides):
    return [(side.label, side.m1.names, side.m2.names) for side in sides]


def test_otanets_finds_the_enhanced_pair():
    sides = otanets.find_sides(ota_text())
    assert side_names(sides) == UNITS
    assert (sides[0].m1.source, sides[0].m2.drain, sides[0].m2.gate) == ("sa", "sa", "sb")

    gms1, gm2 = otanets.side_probes(sides[1])
    assert gms1 == [f"@m.xdut.xm1b{unit}.msky130_fd_pr__nfet_01v8_lvt[{quantity}]"
                    for quantity in ("gm", "gmbs", "gds") for unit in (1, 2, 3, 4)]
    assert gm2 == [f"@m.xdut.xm2b{unit}.msky130_fd_pr__nfet_01v8_lvt[gm]" for unit in (1, 2)]


def test_otanets_groups_parallel_devices():
    text = ota_text()
    line = next(line for line in text.splitlines() if line.startswith("xm1a4 "))
    split = ("xm1a4 da inp sa vss sky130_fd_pr__nfet_01v8_lvt\n+ w=6 l=1 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58\n"
             "xm1a5 da inp sa vss sky130_fd_pr__nfet_01v8_lvt w=6 l=1 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58")
    sides = otanets.find_sides(text.replace(line, split))
    assert side_names(sides) == [("inp", ["xm1a1", "xm1a2", "xm1a3", "xm1a4", "xm1a5"], ["xm2a1", "xm2a2"])] + UNITS[1:]
    assert len(otanets.side_probes(sides[0])[0]) == 15


def test_otanets_groups_units_written_either_way_round():
    # extraction may write a unit's source first
    text = ota_text()
    for name, ends in (("xm1a2", ("da", "sa")), ("xm2b1", ("sb", "tail"))):
        line = next(line for line in text.splitlines() if line.startswith(name + " "))
        words = line.split()
        assert (words[1], words[3]) == ends
        text = text.replace(line, " ".join([words[0], words[3], words[2], words[1]] + words[4:]))
    sides = otanets.find_sides(text)
    assert sorted(map(sorted, [side.m1.names for side in sides])) == [UNITS[0][1], UNITS[1][1]]
    assert [(side.m1.drain, side.m1.source, side.m2.drain, side.m2.source) for side in sides] == [
        ("da", "sa", "sa", "tail"), ("db", "sb", "sb", "tail")]


def test_otanets_ignores_case():
    sides = otanets.find_sides(ota_text().upper())
    assert side_names(sides) == UNITS


def test_otanets_broken_cross_coupling_fails():
    text = ota_text()
    assert text.count(" sb sa tail ") == 2
    with pytest.raises(otanets.NetlistError, match="cross-coupled"):
        otanets.find_sides(text.replace(" sb sa tail ", " sb sb tail "))


def test_otanets_second_cross_coupled_pair_fails():
    text = ota_text()
    extra = ("xm2c sc sd tail vss sky130_fd_pr__nfet_01v8_lvt w=7 l=2 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58\n"
             "xm2d sd sc tail vss sky130_fd_pr__nfet_01v8_lvt w=7 l=2 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58\n")
    with pytest.raises(otanets.NetlistError, match="cross-coupled"):
        otanets.find_sides(text.replace(".ends brosca_ota", extra + ".ends brosca_ota"))


def test_otanets_missing_input_device_fails():
    with pytest.raises(otanets.NetlistError, match="input device"):
        otanets.find_sides(ota_text().replace(" db inn sb ", " db inn db "))


@pytest.mark.parametrize("rename", [("brosca_ota", "brosca_ota_old"), (".subckt", "* .subckt")])
def test_otanets_without_the_subcircuit_fails(rename):
    with pytest.raises(otanets.NetlistError, match="no .subckt brosca_ota"):
        otanets.find_sides(ota_text().replace(*rename))


# common: reading the run folder

def test_plots_counts_the_plots(monkeypatch, raw_cases):
    monkeypatch.setenv("SIGNOFF_DIR", str(raw_cases))
    assert [plot.plotname.split()[0] for plot in common.plots("rc_bin.raw", 2)] == ["Transient", "AC"]
    for count in (1, 3):
        with pytest.raises(RawError, match=f"expected {count} plots, found 2"):
            common.plots("rc_bin.raw", count)


def test_plots_missing_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(RawError, match="cannot read"):
        common.plots("step.raw", 1)


def test_run_folder_defaults_to_current(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert common.run_folder() == Path(".")


def test_report_prints_in_order_or_nothing(capsys):
    common.report(["* note", ("first", 1.5), ("count", 3)])
    assert capsys.readouterr().out == "* note\nfirst = 1.5\ncount = 3\n"
    with pytest.raises(ValueError):
        common.report(["* note", ("first", 1.5), ("broken", math.nan)])
    assert capsys.readouterr().out == ""


# every script from the command line, on a missing or garbled input

@pytest.mark.parametrize("content", [None, "this is not a raw file\n"], ids=["missing", "garbled"])
@pytest.mark.parametrize("name", sorted(INPUTS))
def test_script_fails_on_bad_input(name, content, tmp_path):
    if content is not None:
        (tmp_path / INPUTS[name]).write_text(content)
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    done = subprocess.run([sys.executable, "-m", f"brosca.bench.{name}"], cwd=ROOT, capture_output=True, text=True,
                          env=environment)
    assert done.returncode != 0
    assert not any(FIGURE.match(line) for line in done.stdout.splitlines())
    assert "Error" in done.stderr
