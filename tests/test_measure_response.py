import numpy as np
import pytest

from brosca.measure import (
    MeasureError,
    count_rhp,
    current_injection_ratio,
    dc_gain_db,
    double_injection_loop_gain,
    phase_margin,
    unity_gain_frequency,
    voltage_injection_ratio,
)


def sweep(start, stop, per_decade):
    decades = np.log10(stop / start)
    return np.logspace(np.log10(start), np.log10(stop), int(round(decades * per_decade)) + 1)


def one_pole(freq, dc_gain, pole):
    return dc_gain / (1 + 1j * freq / pole)


def two_pole_with_margin(margin_deg, crossover, first_pole):
    """Return (dc_gain, second_pole) so that A0/((1+s/p1)(1+s/p2)) has exactly this margin and crossover."""
    first_lag = np.degrees(np.arctan(crossover / first_pole))
    second_lag = 180.0 - margin_deg - first_lag
    second_pole = crossover / np.tan(np.radians(second_lag))
    dc_gain = np.hypot(1, crossover / first_pole) * np.hypot(1, crossover / second_pole)
    return dc_gain, second_pole


# one pole

def test_one_pole_dc_gain_and_unity_gain_frequency():
    freq = sweep(1.0, 1e9, 20)
    h = one_pole(freq, 1000.0, 1e3)
    assert dc_gain_db(freq, h) == pytest.approx(60.0, abs=1e-4)
    expected = 1e3 * np.sqrt(1000.0**2 - 1)
    assert unity_gain_frequency(freq, h) == pytest.approx(expected, rel=1e-3)


def test_dc_gain_of_a_loss():
    freq = sweep(10.0, 1e6, 10)
    assert dc_gain_db(freq, one_pole(freq, 0.25, 1e4)) == pytest.approx(-12.0412, abs=1e-3)


def test_unity_gain_frequency_needs_gain_above_one_at_start():
    freq = sweep(1.0, 1e9, 20)
    with pytest.raises(MeasureError, match="not above 1"):
        unity_gain_frequency(freq, one_pole(freq, 0.5, 1e3))


def test_unity_gain_frequency_needs_a_crossing():
    freq = sweep(1.0, 1e5, 20)
    with pytest.raises(MeasureError, match="never falls to 1"):
        unity_gain_frequency(freq, one_pole(freq, 1000.0, 1e3))


def test_frequencies_must_increase():
    freq = sweep(1.0, 1e9, 20)[::-1]
    with pytest.raises(MeasureError, match="increasing"):
        unity_gain_frequency(freq, one_pole(freq, 1000.0, 1e3))


# phase margin

@pytest.mark.parametrize("per_decade", [10, 20, 50])
def test_two_pole_margin(per_decade):
    # the crossover falls between sweep points, so the interpolation is exercised
    crossover, first_pole = 13.7e6, 10e3
    dc_gain, second_pole = two_pole_with_margin(52.0, crossover, first_pole)
    freq = sweep(1.0, 1e10, per_decade)
    loop = dc_gain / ((1 + 1j * freq / first_pole) * (1 + 1j * freq / second_pole))
    margin, found = phase_margin(freq, loop)
    assert margin == pytest.approx(52.0, abs=0.2)
    assert found == pytest.approx(crossover, rel=0.01)


def test_margin_past_minus_180_stays_negative():
    # three equal poles, 65 degrees of lag each at the crossover
    pole = 1e5
    ratio = np.tan(np.radians(65.0))
    dc_gain = (1 + ratio**2) ** 1.5
    freq = sweep(1.0, 1e9, 40)
    loop = dc_gain / (1 + 1j * freq / pole) ** 3
    margin, crossover = phase_margin(freq, loop)
    assert margin == pytest.approx(-15.0, abs=0.2)
    assert crossover == pytest.approx(pole * ratio, rel=0.01)


def test_inverted_loop_gain_is_refused():
    crossover, first_pole = 10e6, 10e3
    dc_gain, second_pole = two_pole_with_margin(52.0, crossover, first_pole)
    freq = sweep(1.0, 1e10, 20)
    loop = dc_gain / ((1 + 1j * freq / first_pole) * (1 + 1j * freq / second_pole))
    with pytest.raises(MeasureError, match="positive real"):
        phase_margin(freq, -loop)


def test_margin_needs_a_crossover():
    freq = sweep(1.0, 1e4, 20)
    with pytest.raises(MeasureError, match="never falls to 1"):
        phase_margin(freq, one_pole(freq, 1000.0, 1e3))
    with pytest.raises(MeasureError, match="not above 1"):
        phase_margin(freq, one_pole(freq, 0.9, 1e3))


def test_one_pole_margin():
    freq = sweep(1.0, 1e9, 20)
    margin, crossover = phase_margin(freq, one_pole(freq, 1000.0, 1e3))
    expected_crossover = 1e3 * np.sqrt(1000.0**2 - 1)
    assert crossover == pytest.approx(expected_crossover, rel=1e-3)
    assert margin == pytest.approx(180.0 - np.degrees(np.arctan(expected_crossover / 1e3)), abs=0.05)


# double injection

# two-stage amplifier broken between the feedback network (x) and the input (y)
INPUT_R, INPUT_C = 20e3, 0.5e-12
GM1, STAGE1_R, STAGE1_C = 1e-3, 100e3, 20e-12
GAIN2, OUTPUT_R = 5.0, 4e3
LOAD_R, LOAD_C = 30e3, 1e-12
FEEDBACK_R, FEEDBACK_C = 10e3, 0.2e-12
RETURN_C = 0.3e-12

Y, N1, OUT, X, BRANCH = range(5)


def admittance(resistance, capacitance, s):
    return 1 / resistance + s * capacitance


def solve_loop(s, injected_voltage, injected_current, stage1_control=None):
    """Nodal analysis of the broken loop at complex frequency s.

    vinj has its + terminal on y and - on x, and BRANCH holds the current that enters y's side
    of it (ngspice's i(vinj)). iinj pushes injected_current into x. With stage1_control given,
    the first stage is driven by that fixed value instead of v(y), for the return ratio.
    """
    matrix = np.zeros((5, 5), dtype=complex)
    rhs = np.zeros(5, dtype=complex)

    def conductance(node_a, node_b, value):
        for node in (node_a, node_b):
            if node is not None:
                matrix[node, node] += value
        if node_a is not None and node_b is not None:
            matrix[node_a, node_b] -= value
            matrix[node_b, node_a] -= value

    conductance(Y, None, admittance(INPUT_R, INPUT_C, s))
    conductance(N1, None, admittance(STAGE1_R, STAGE1_C, s))
    conductance(OUT, None, 1 / OUTPUT_R + admittance(LOAD_R, LOAD_C, s))
    conductance(OUT, X, admittance(FEEDBACK_R, FEEDBACK_C, s))
    conductance(X, None, s * RETURN_C)

    # stage 1 sinks GM1 * v(y) from n1; stage 2 is a gain behind OUTPUT_R, as its Norton form
    if stage1_control is None:
        matrix[N1, Y] += GM1
    else:
        rhs[N1] -= GM1 * stage1_control
    matrix[OUT, N1] -= GAIN2 / OUTPUT_R

    matrix[Y, BRANCH] += 1
    matrix[X, BRANCH] -= 1
    matrix[BRANCH, Y] = 1
    matrix[BRANCH, X] = -1
    rhs[BRANCH] = injected_voltage
    rhs[X] += injected_current
    return np.linalg.solve(matrix, rhs)


def true_loop_gain(s):
    """Loop gain of the unbroken loop, written out from the divider chain."""
    stage1 = GM1 / admittance(STAGE1_R, STAGE1_C, s)
    feedback = 1 / admittance(FEEDBACK_R, FEEDBACK_C, s)
    to_ground = 1 / (admittance(INPUT_R, INPUT_C, s) + s * RETURN_C)
    load = 1 / (admittance(LOAD_R, LOAD_C, s) + 1 / (feedback + to_ground))
    return stage1 * GAIN2 * load / (OUTPUT_R + load) * to_ground / (feedback + to_ground)


def test_double_injection_recovers_the_loop_gain():
    freq = sweep(1e3, 1e10, 10)
    expected = np.array([true_loop_gain(2j * np.pi * f) for f in freq])

    # the closed form agrees with a return-ratio solve of the same network
    for f, value in zip(freq[::7], expected[::7]):
        returned = solve_loop(2j * np.pi * f, 0.0, 0.0, stage1_control=1.0)
        assert -returned[Y] == pytest.approx(value, rel=1e-9)

    voltage_runs = [solve_loop(2j * np.pi * f, 1.0, 0.0) for f in freq]
    current_runs = [solve_loop(2j * np.pi * f, 0.0, 1.0) for f in freq]
    tv = voltage_injection_ratio([run[X] for run in voltage_runs], [run[Y] for run in voltage_runs])
    ti = current_injection_ratio([run[BRANCH] for run in current_runs], 1.0)

    # neither ratio alone is the loop gain
    assert expected[0].real > 100
    assert np.max(np.abs(tv / expected - 1)) > 0.3
    assert np.max(np.abs(ti / expected - 1)) > 0.3
    assert abs(tv[0] / expected[0] - 1) > 0.1
    assert abs(ti[0] / expected[0] - 1) > 0.1

    combined = double_injection_loop_gain(tv, ti)
    np.testing.assert_allclose(combined, expected, rtol=1e-9)

    # about 46 degrees, where Tv alone would give 77 and Ti alone 85
    margin, crossover = phase_margin(freq, combined)
    assert (margin, crossover) == pytest.approx(phase_margin(freq, expected), rel=1e-6)
    assert 40 < margin < 52
    assert phase_margin(freq, tv)[0] > margin + 20
    assert phase_margin(freq, ti)[0] > margin + 20


def test_double_injection_with_swapped_current_sign_is_wrong():
    freq = sweep(1e3, 1e9, 10)
    expected = np.array([true_loop_gain(2j * np.pi * f) for f in freq])
    voltage_runs = [solve_loop(2j * np.pi * f, 1.0, 0.0) for f in freq]
    current_runs = [solve_loop(2j * np.pi * f, 0.0, 1.0) for f in freq]
    tv = voltage_injection_ratio([run[X] for run in voltage_runs], [run[Y] for run in voltage_runs])
    ti_swapped = current_injection_ratio([-run[BRANCH] for run in current_runs], 1.0)
    combined = double_injection_loop_gain(tv, ti_swapped)
    assert np.max(np.abs(combined / expected - 1)) > 0.5


def test_ideal_break_voltage_ratio_is_the_loop_gain():
    loop = np.array([100.0, 50 - 20j, 3 - 4j])
    assert double_injection_loop_gain(loop, np.full(3, 1e12)) == pytest.approx(loop, rel=1e-9)


# pole counting

def test_count_rhp():
    poles = [-1e6 + 0j, -2e6 + 3e6j, -2e6 - 3e6j, 4e3 + 1e7j, 4e3 - 1e7j, 5.0]
    assert count_rhp(poles) == 3
    assert count_rhp([-1.0, -2.0]) == 0
    assert count_rhp([]) == 0
    with pytest.raises(MeasureError):
        count_rhp([complex("nan"), -1.0])
