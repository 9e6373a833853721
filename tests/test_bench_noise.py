import math
import os
import subprocess
import sys

import numpy as np
import pytest

from brosca.bench import noise
from brosca.measure import MeasureError, Plot, RawError, VectorNotFound
from test_bench_scripts import FIGURE, ROOT, figures, run_main, write_raw

BOLTZMANN = 1.380649e-23
LOOP_FREQUENCY = np.logspace(3, 9, 6 * 20 + 1)
# as ngspice sweeps it: 20 points a decade from 200 kHz, stopping below 1 GHz
SAMPLE_FREQUENCY = 2e5 * 10 ** (np.arange(74) / 20)
UNIT = 0.25e-12
NODE = 1.3e-12
AC_FREQUENCY = 1e5

LOOP_WHITE, LOOP_POLE = 340e-9, 1.1e6
SAMPLE_WHITE, SAMPLE_POLE = 70e-9, 4.5e6


def spectrum_plot(amplitude, frequency, name):
    frequency = np.asarray(frequency, dtype=float)
    amplitude = np.broadcast_to(np.asarray(amplitude, dtype=float), frequency.shape).copy()
    return Plot(path="synthetic.raw", title="bench test", date="", plotname="Noise Spectral Density Curves",
                flags=("real",), names=["frequency", name],
                types={"frequency": "frequency", name: "voltage-density"},
                vectors={"frequency": frequency, name: amplitude})


def one_pole_amplitude(white, pole, frequency):
    return white / np.sqrt(1 + (frequency / pole) ** 2)


def one_pole_rms(white, pole, frequency):
    return math.sqrt(white ** 2 * pole * (math.atan(frequency[-1] / pole) - math.atan(frequency[0] / pole)))


def loop_plot(amplitude=None, frequency=LOOP_FREQUENCY):
    if amplitude is None:
        amplitude = one_pole_amplitude(LOOP_WHITE, LOOP_POLE, frequency)
    return spectrum_plot(amplitude, frequency, "out_noise")


def sample_plot(amplitude=None, frequency=SAMPLE_FREQUENCY):
    if amplitude is None:
        amplitude = one_pole_amplitude(SAMPLE_WHITE, SAMPLE_POLE, frequency)
    return spectrum_plot(amplitude, frequency, "vm_noise")


def ac_plot(unit=UNIT, node=NODE, frequency=AC_FREQUENCY, conductance=2e-8, dc_path=1e-9 * (1 - 50j)):
    """v(vm) for 1 A into vm shared by the array (conductance + j w node) and rdc (dc_path), as with S3 open."""
    omega = 2 * math.pi * frequency
    voltage = 1 / (conductance + 1j * omega * node + dc_path)
    vectors = {"frequency": np.array([frequency]), "v(vm)": np.array([voltage]),
               "i(vdcpath)": np.array([dc_path * voltage]), "i(vunit)": np.array([-1j * omega * unit])}
    return Plot(path="synthetic.raw", title="bench test", date="", plotname="AC Analysis", flags=("complex",),
                names=list(vectors), types={"frequency": "frequency", "v(vm)": "voltage", "i(vdcpath)": "current",
                                            "i(vunit)": "current"},
                vectors=vectors)


def runs():
    return [loop_plot(), sample_plot(), ac_plot()]


# integration

def test_flat_spectrum_integrates_to_density_times_band():
    frequency = np.logspace(1, 5, 4 * 50 + 1)
    power = noise.integrated_power(frequency, np.full_like(frequency, 4e-14))
    assert power == pytest.approx(4e-14 * (1e5 - 10), rel=2e-3)


def test_one_pole_spectrum_integrates_to_its_arctangent():
    density = one_pole_amplitude(LOOP_WHITE, LOOP_POLE, LOOP_FREQUENCY) ** 2
    expected = one_pole_rms(LOOP_WHITE, LOOP_POLE, LOOP_FREQUENCY) ** 2
    assert noise.integrated_power(LOOP_FREQUENCY, density) == pytest.approx(expected, rel=2e-3)
    # and the sweep holds all but 0.1% of the pole's noise bandwidth, pi/2 times the pole
    assert expected == pytest.approx(LOOP_WHITE ** 2 * LOOP_POLE * math.pi / 2, rel=2e-3)


@pytest.mark.parametrize("density, message", [
    ([1.0, -1.0, 1.0], "negative"),
    ([1.0, math.nan, 1.0], "non-finite"),
    ([1.0, 1.0], "one length"),
])
def test_integration_refuses_bad_spectra(density, message):
    with pytest.raises(MeasureError, match=message):
        noise.integrated_power([1.0, 2.0, 3.0], density)


def test_integration_refuses_unordered_frequencies():
    with pytest.raises(MeasureError, match="increasing"):
        noise.integrated_power([1.0, 3.0, 2.0], [1.0, 1.0, 1.0])


# sampled charge

def test_sample_is_referred_by_ct_over_cs():
    # 200 uV across the array with 1.25 pF on vm and 1 pF of Cs is 250 uV at the input
    assert noise.sampled_noise(200e-6, 1.25e-12, 1e-12) == pytest.approx(250e-6, rel=1e-12)


@pytest.mark.parametrize("voltage, node, message", [
    (math.nan, NODE, "not a non-negative number"),
    (-1e-6, NODE, "not a non-negative number"),
    (200e-6, 0.9e-12, "at least Cs"),
])
def test_sample_refuses_bad_values(voltage, node, message):
    with pytest.raises(MeasureError, match=message):
        noise.sampled_noise(voltage, node, 4 * UNIT)


def test_ktc_of_a_known_capacitor():
    # 4 pF on the node at 27 C holds 128.7 aC rms, which is 128.7 uV on a 1 pF Cs
    assert noise.ktc_noise(4e-12, 1e-12, 27.0) == pytest.approx(128.75e-6, rel=1e-4)


def test_ktc_refuses_a_node_below_cs():
    with pytest.raises(MeasureError, match="at least Cs"):
        noise.ktc_noise(0.5e-12, 1e-12, 27.0)


# capacitances

def test_unit_capacitance_from_the_source_current():
    assert noise.unit_capacitance(ac_plot(unit=0.2576e-12)) == pytest.approx(0.2576e-12, rel=1e-12)


def test_node_capacitance_leaves_out_the_dc_path():
    # the dc_path term alone would move the reading by 6% at 100 kHz
    assert noise.node_capacitance(ac_plot(node=1.2743e-12)) == pytest.approx(1.2743e-12, rel=1e-9)


def test_node_capacitance_needs_the_dc_path_current():
    plot = ac_plot()
    del plot.vectors["i(vdcpath)"]
    with pytest.raises(VectorNotFound):
        noise.node_capacitance(plot)


def test_node_capacitance_refuses_a_dead_node():
    plot = ac_plot()
    plot.vectors["v(vm)"] = np.array([0j])
    with pytest.raises(MeasureError, match="not usable"):
        noise.node_capacitance(plot)


def test_ac_plot_needs_one_frequency():
    plot = ac_plot()
    for name in plot.names:
        plot.vectors[name] = np.repeat(plot.vectors[name], 2)
    with pytest.raises(MeasureError, match="one frequency"):
        noise.unit_capacitance(plot)


# spectra

def test_spectra_are_told_apart_by_their_vector():
    plots = runs()
    assert noise.noise_spectrum(plots, "vm_noise") is plots[1]
    assert noise.noise_spectrum(plots, "out_noise") is plots[0]


@pytest.mark.parametrize("plots", [
    [loop_plot(), ac_plot()],
    [loop_plot(), sample_plot(), sample_plot(), ac_plot()],
], ids=["missing", "twice"])
def test_phase1_spectrum_must_be_there_once(plots):
    with pytest.raises(RawError, match="exactly one noise spectrum holding 'vm_noise'"):
        noise.figures(plots, 27.0)


# figures

def test_figures_of_one_pole_spectra():
    notes, values = figures(noise.figures(runs(), 27.0))
    assert len(notes) == 3
    loop_rms = one_pole_rms(LOOP_WHITE, LOOP_POLE, LOOP_FREQUENCY)
    sample_rms = one_pole_rms(SAMPLE_WHITE, SAMPLE_POLE, SAMPLE_FREQUENCY)
    sampled = NODE / (4 * UNIT) * sample_rms
    ktc = math.sqrt(BOLTZMANN * 300.15 * NODE) / (4 * UNIT)
    assert values["ota_noise_uv"] == pytest.approx(loop_rms / 4 * 1e6, rel=2e-3)
    assert values["sampled_noise_uv"] == pytest.approx(sampled * 1e6, rel=2e-3)
    assert values["ktc_formula_uv"] == pytest.approx(ktc * 1e6, rel=1e-9)
    assert values["input_noise_uv"] == pytest.approx(math.hypot(loop_rms / 4, sampled) * 1e6, rel=2e-3)
    assert values["output_noise_uv"] == pytest.approx(4 * values["input_noise_uv"], rel=1e-12)


def test_ktc_formula_stays_out_of_the_total():
    _, values = figures(noise.figures(runs(), 27.0))
    assert values["input_noise_uv"] == pytest.approx(math.hypot(values["ota_noise_uv"],
                                                                values["sampled_noise_uv"]), rel=1e-12)


@pytest.mark.parametrize("which", [0, 1], ids=["phase2", "phase1"])
def test_sweep_that_stops_inside_the_band_fails(which):
    plots = runs()
    if which == 0:
        plots[0] = loop_plot(frequency=LOOP_FREQUENCY[:61])
    else:
        plots[1] = sample_plot(frequency=SAMPLE_FREQUENCY[:30])
    with pytest.raises(MeasureError, match="lies above it"):
        noise.figures(plots, 27.0)


@pytest.mark.parametrize("which, name", [(0, "out_noise"), (1, "vm_noise")])
def test_nan_in_a_spectrum_fails(which, name):
    plots = runs()
    plots[which].vectors[name][20] = math.nan
    with pytest.raises(MeasureError, match="nan or negative"):
        noise.figures(plots, 27.0)


def test_missing_ac_plot_fails():
    with pytest.raises(RawError, match="exactly one plot named 'ac"):
        noise.figures(runs()[:2], 27.0)


def test_node_below_cs_fails():
    plots = runs()
    plots[2] = ac_plot(node=0.8e-12)
    with pytest.raises(MeasureError, match="at least Cs"):
        noise.figures(plots, 27.0)


# the script on raw files

def test_main_reads_the_raw_file(tmp_path, monkeypatch, capsys):
    write_raw(tmp_path / "noise.raw", runs())
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    notes, values = figures(run_main(noise, tmp_path, monkeypatch, capsys))
    assert list(values) == ["ota_noise_uv", "sampled_noise_uv", "ktc_formula_uv", "input_noise_uv",
                            "output_noise_uv"]
    assert values["ktc_formula_uv"] == pytest.approx(math.sqrt(BOLTZMANN * 300.15 * NODE) / (4 * UNIT) * 1e6,
                                                     rel=1e-6)


def test_main_without_the_phase1_spectrum_fails(tmp_path, monkeypatch, capsys):
    write_raw(tmp_path / "noise.raw", [loop_plot(), ac_plot()])
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    with pytest.raises(RawError, match="expected 3 plots"):
        run_main(noise, tmp_path, monkeypatch, capsys)
    assert capsys.readouterr().out == ""


def test_main_without_raw_file_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    with pytest.raises(RawError):
        run_main(noise, tmp_path, monkeypatch, capsys)
    assert capsys.readouterr().out == ""


def test_main_with_garbled_raw_file_fails(tmp_path, monkeypatch, capsys):
    write_raw(tmp_path / "noise.raw", runs())
    data = (tmp_path / "noise.raw").read_bytes()
    (tmp_path / "noise.raw").write_bytes(data[:len(data) // 2])
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    with pytest.raises(RawError, match="truncated"):
        run_main(noise, tmp_path, monkeypatch, capsys)
    assert capsys.readouterr().out == ""


def test_main_without_temperature_fails(tmp_path, monkeypatch, capsys):
    write_raw(tmp_path / "noise.raw", runs())
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    with pytest.raises(MeasureError, match="SIGNOFF_TEMP"):
        run_main(noise, tmp_path, monkeypatch, capsys)
    assert capsys.readouterr().out == ""


@pytest.mark.parametrize("content", [None, "this is not a raw file\n"], ids=["missing", "garbled"])
def test_script_fails_on_bad_input(content, tmp_path):
    if content is not None:
        (tmp_path / "noise.raw").write_text(content)
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_TEMP="27")
    done = subprocess.run([sys.executable, "-m", "brosca.bench.noise"], cwd=ROOT, capture_output=True, text=True,
                          env=environment)
    assert done.returncode != 0
    assert not any(FIGURE.match(line) for line in done.stdout.splitlines())
    assert "Error" in done.stderr
