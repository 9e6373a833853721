"""noise figures: input-referred noise estimate from the phase-2 loop and the charge that phase 1 leaves on vm."""

import math
import os

import numpy as np

from brosca.bench.common import GAIN, plots, report, single_point, unit_capacitance
from brosca.measure import MeasureError, RawError, find_plot

BOLTZMANN = 1.380649e-23
CS_UNITS = 4
CF_UNITS = 1

# AC value of iprobe, the current driven into vm
PROBE_CURRENT = 1.0

# The sweep must reach far enough past the loop's bandwidth that the noise above it does not count.
MAX_TAIL_SHARE = 0.01


def integrated_power(frequency, density):
    """Integral of a power density (V^2/Hz) over its sweep, by trapezoids in log frequency."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.ndim != 1 or density.shape != frequency.shape:
        raise MeasureError(f"frequency and density must be 1-D arrays of one length, got {frequency.shape} "
                           f"and {density.shape}")
    if frequency.size < 2:
        raise MeasureError("a noise spectrum needs at least two frequency points")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise MeasureError("the noise spectrum holds non-finite values")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequencies must be positive and strictly increasing")
    if np.any(density < 0):
        raise MeasureError("the noise spectrum holds negative densities")
    area = density * frequency
    return float(np.sum(np.diff(np.log(frequency)) * (area[1:] + area[:-1]) / 2))


def tail_share(frequency, density, total):
    """Power above the sweep, as a share of total, taking the density to fall at least as 1/f^2 from its last
    point (the loop's output pole)."""
    if not total > 0:
        raise MeasureError(f"integrated noise power is {total}, not positive")
    return float(density[-1] * frequency[-1] / total)


def noise_spectrum(runs, name):
    """The one noise spectrum plot that holds the vector name.

    Both noise analyses write plots named 'Noise Spectral Density Curves', so the deck renames each spectrum
    and the vector tells them apart.
    """
    spectra = [plot for plot in runs if plot.plotname.lower().startswith("noise spectral")]
    found = [plot for plot in spectra if name in plot]
    if len(found) != 1:
        source = f"{runs[0].path}: " if runs else ""
        raise RawError(f"{source}expected exactly one noise spectrum holding '{name}', found {len(found)} of "
                       f"{len(spectra)} spectra")
    return found[0]


def band_noise(plot, name):
    """(rms voltage, amplitude spectrum) of a noise spectrum over its sweep, refused if too much lies above."""
    frequency = plot.scale.real
    amplitude = plot.get(name).real
    if not np.all(np.isfinite(amplitude)) or np.any(amplitude < 0):
        raise MeasureError(f"{plot.path}: {name} holds nan or negative values")
    density = amplitude ** 2
    power = integrated_power(frequency, density)
    tail = tail_share(frequency, density, power)
    if tail > MAX_TAIL_SHARE:
        raise MeasureError(f"{plot.path}: {name} stops at {frequency[-1]:.3g} Hz where {tail:.1%} of the noise "
                           f"power lies above it, more than {MAX_TAIL_SHARE:.0%}")
    return math.sqrt(power), amplitude


def sampled_noise(voltage, node, sampling):
    """Input-referred rms of the charge that phase 1 leaves on vm.

    The rms voltage across the array when S3 opens is a charge of Ct times that voltage, with Ct the whole
    capacitance on vm. Phase 2 moves the charge onto Cf, so it reaches the input as (Ct / Cs) times the voltage.
    """
    if not (voltage >= 0 and math.isfinite(voltage)):
        raise MeasureError(f"sampled rms voltage {voltage} V is not a non-negative number")
    if not (sampling > 0 and node >= sampling):
        raise MeasureError(f"capacitance on vm {node} F must be at least Cs {sampling} F")
    return node / sampling * voltage


def ktc_noise(node, sampling, temperature):
    """Input-referred kT/C of the charge on vm, kT Ct / Cs^2, for comparison with the simulated sample."""
    if not (sampling > 0 and node >= sampling):
        raise MeasureError(f"capacitance on vm {node} F must be at least Cs {sampling} F")
    kelvin = temperature + 273.15
    if not kelvin > 0:
        raise MeasureError(f"temperature {temperature} C is below absolute zero")
    return math.sqrt(BOLTZMANN * kelvin * node) / sampling


def node_capacitance(plot):
    """Ct from the AC current into vm with S3 open.

    Ct is the imaginary part of the admittance over w, once the current that rdc takes to out is removed. It
    can come out a little below Cs + Cf, because the OTA's inn, with inp held, draws about -37 fF at tt.
    """
    omega = single_point(plot)
    voltage = plot.get("v(vm)")[0]
    current = PROBE_CURRENT - plot.get("i(vdcpath)")[0]
    if not (np.isfinite(voltage) and np.isfinite(current) and voltage != 0):
        raise MeasureError(f"{plot.path}: v(vm) {voltage} or the current into vm {current} is not usable")
    value = (current / voltage).imag / omega
    if not (math.isfinite(value) and value > 0):
        raise MeasureError(f"capacitance on vm {value} F is not a positive number")
    return float(value)


def figures(runs, temperature):
    """Lines to print for both noise spectra and the AC plot of vm and the unit capacitor."""
    loop = noise_spectrum(runs, "out_noise")
    loop_rms, loop_amplitude = band_noise(loop, "out_noise")
    sample = noise_spectrum(runs, "vm_noise")
    sample_rms, _ = band_noise(sample, "vm_noise")

    capacitance = find_plot(runs, "ac")
    unit = unit_capacitance(capacitance)
    node = node_capacitance(capacitance)
    sampling, feedback = CS_UNITS * unit, CF_UNITS * unit

    # Estimate only: ngspice has no periodic noise analysis. Each phase is a static .noise, and the sample
    # and the phase-2 noise are taken as uncorrelated and added in power. The kT/C figure is a cross-check,
    # because S3's own noise is already in the phase-1 spectrum.
    ota = loop_rms / GAIN
    sampled = sampled_noise(sample_rms, node, sampling)
    ktc = ktc_noise(node, sampling, temperature)
    total = math.hypot(ota, sampled)
    loop_frequency, sample_frequency = loop.scale.real, sample.scale.real
    return [
        f"* phase 2: {loop_rms * 1e6:.1f} uV rms at out from {loop_frequency[0]:.3g} Hz to "
        f"{loop_frequency[-1]:.3g} Hz, {loop_amplitude[0] * 1e9:.0f} nV/rtHz at the low end",
        f"* phase 1: {sample_rms * 1e6:.1f} uV rms across the array from {sample_frequency[0]:.3g} Hz to "
        f"{sample_frequency[-1]:.3g} Hz",
        f"* Cu {unit * 1e12:.4f} pF, Ct {node * 1e12:.4f} pF on vm, {(node - sampling - feedback) * 1e15:.0f} fF "
        f"beside Cs and Cf, {temperature:g} C",
        ("ota_noise_uv", ota * 1e6),
        ("sampled_noise_uv", sampled * 1e6),
        ("ktc_formula_uv", ktc * 1e6),
        ("input_noise_uv", total * 1e6),
        ("output_noise_uv", total * GAIN * 1e6),
    ]


def main():
    runs = plots("noise.raw", 3)
    temperature = os.environ.get("SIGNOFF_TEMP")
    if temperature is None:
        raise MeasureError("SIGNOFF_TEMP is not set, so the temperature of the run is not known")
    report(figures(runs, float(temperature)))


if __name__ == "__main__":
    main()
