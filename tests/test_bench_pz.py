"""Known-answer tests of the pole fit and of the pz bench script, on responses built from known poles."""

import subprocess

import numpy as np
import pytest

from brosca.bench import pz
from brosca.measure import MeasureError, Plot, RawError, VectorNotFound, read_raw
from brosca.measure import poles as fitter

# the bench's sweep: 0.1 Hz to 10 GHz, 40 points a decade
FREQUENCY = np.logspace(-1, 10, 441)
S = 2j * np.pi * FREQUENCY

# a stable loop like the phase-2 loop at tt: the DC path across Cf, two real poles, the closed-loop pair and
# three poles of the OTA's inner nodes (rad/s)
STABLE = (-3.9e3, -3.8e6, -6.1e6, complex(-1.08e7, 1.05e7), -7.9e7, -1.5e8, -1.0e9)


# relative rounding of the synthetic responses, near that of ngspice's AC solution of the loop
ROUNDING = 1e-9


def impedance(poles, seed):
    """A driving-point impedance with these poles (a complex pole stands for its pair), as partial fractions
    with residues drawn from a fixed seed, so that each node sees each pole with its own weight, and with
    ROUNDING of random error on each point."""
    generator = np.random.default_rng(seed)
    response = np.zeros_like(S)
    for pole in poles:
        weight = 2e4 * abs(pole) * generator.uniform(0.3, 1.0)
        if isinstance(pole, complex):
            residue = weight * np.exp(1j * generator.uniform(-0.5, 0.5))
            response += residue / (S - pole) + np.conj(residue) / (S - np.conj(pole))
        else:
            response += weight / (S - pole) * np.sign(-pole)
    return response * (1 + ROUNDING * generator.standard_normal(S.size))


def ac_plot(name, response):
    return Plot(path="synthetic.raw", title="pz bench test", date="", plotname="AC Analysis", flags=("complex",),
                names=["frequency", name], types={"frequency": "frequency", name: "voltage"},
                vectors={"frequency": FREQUENCY.copy(), name: np.asarray(response, dtype=complex)})


def runs(extra=((), (), ()), base=STABLE):
    return [ac_plot(node, impedance(base + tuple(more), seed)) for seed, (node, more) in enumerate(zip(pz.NODES, extra))]


def figures(lines):
    return {line[0]: line[1] for line in lines if not isinstance(line, str)}


def notes(lines):
    return [line for line in lines if isinstance(line, str)]


def test_stable_loop_has_no_right_half_plane_pole():
    found = figures(pz.figures(runs()))
    assert found["rhp_poles"] == 0
    assert found["max_pole_re"] == pytest.approx(-3.9e3, rel=1e-3)


def test_fit_places_the_known_poles():
    found = fitter.fit(FREQUENCY, impedance(STABLE, 0), "v(out)")
    for pole in STABLE:
        for value in {pole, np.conj(pole)}:
            nearest = found.poles[np.argmin(abs(found.poles - value))]
            assert abs(nearest - value) <= 0.01 * abs(value), f"{value} fitted as {nearest}"


def test_one_real_pole_in_the_right_half_plane_counts_one():
    lines = pz.figures(runs(extra=((2.3e7,),) * 3))
    assert figures(lines)["rhp_poles"] == 1
    assert figures(lines)["max_pole_re"] == pytest.approx(2.3e7, rel=1e-3)
    assert any("right-half-plane pole 2.3e+07" in line for line in notes(lines))


def test_right_half_plane_pair_counts_two():
    pair = (complex(1e6, 1.2e7),)
    found = figures(pz.figures(runs(extra=(pair,) * 3)))
    assert found["rhp_poles"] == 2
    assert found["max_pole_re"] == pytest.approx(1e6, rel=1e-2)


def test_pole_that_one_node_alone_places_is_listed_not_counted():
    lines = pz.figures(runs(extra=((), (), (2.3e7,))))
    assert figures(lines)["rhp_poles"] == 0
    assert any("alone, not counted" in line and "v(xota.sb)" in line for line in notes(lines))


def with_pair(plots, pole, zero):
    """The plots with a pole pair and a zero pair multiplied into each response."""
    for plot, node in zip(plots, pz.NODES):
        plot.vectors[node] = plot.vectors[node] * ((S - zero) * (S - np.conj(zero))
                                                   / ((S - pole) * (S - np.conj(pole))))
    return plots


def test_weak_right_half_plane_pair_near_its_zeros_counts_two():
    # a pair near the axis 1 ppm from its zeros bends the response by 4e-4, far above the data's rounding
    pole = complex(50, 2e4)
    lines = pz.figures(with_pair(runs(), pole, pole * (1 + 1e-6)))
    assert figures(lines)["rhp_poles"] == 2
    assert figures(lines)["max_pole_re"] == pytest.approx(50, rel=0.05)


def test_pair_that_bends_the_response_less_than_the_fit_error_is_not_seen():
    # the resolution of the method: a pair that moves the response by 1e-8, under the fits' errors, is
    # invisible to them, as it would be to any fit of these data
    pole = complex(50, 2e4)
    lines = pz.figures(with_pair(runs(), pole, pole + 5e-7))
    assert figures(lines)["rhp_poles"] == 0


def test_same_fit_poles_are_never_merged():
    one = fitter.Fit("a", 1e-7, 5, 1e-6, np.array([1e6, 1.001e6]), np.array([]))
    other = fitter.Fit("b", 1e-7, 5, 1e-6, np.array([1.0005e6]), np.array([]))
    agreed, lone = fitter.network_poles([one, other])
    assert [names for _, names in agreed] == [{"a", "b"}]
    assert [names for _, names in lone] == [{"a"}]


def test_response_that_no_fit_meets_fails():
    noisy = impedance(STABLE, 0) * (1 + 1e-3 * np.random.default_rng(7).standard_normal(FREQUENCY.size))
    with pytest.raises(MeasureError, match="no fit meets the error limit"):
        fitter.fit(FREQUENCY, noisy, "v(out)")


@pytest.mark.parametrize("spoil", ["nan", "zero", "short", "falling"])
def test_unusable_response_fails(spoil):
    frequency, response = FREQUENCY.copy(), impedance(STABLE, 0)
    if spoil == "nan":
        response[100] = np.nan
    elif spoil == "zero":
        response[100] = 0
    elif spoil == "short":
        frequency, response = frequency[:10], response[:10]
    else:
        frequency = frequency[::-1]
    with pytest.raises(MeasureError):
        fitter.fit(frequency, response, "v(out)")


def test_wrong_plot_count_fails():
    with pytest.raises(MeasureError, match="expected 3 AC plots"):
        pz.figures(runs()[:2])


def test_missing_node_fails():
    plots = runs()
    plots[1] = ac_plot("v(xota.sb)", plots[1].vectors["v(xota.sa)"])
    with pytest.raises(VectorNotFound):
        pz.figures(plots)


def test_missing_raw_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(RawError):
        pz.main()


def test_fit_of_a_real_ngspice_sweep(tmp_path):
    # two equal RC sections of 1 us driven by a current into the first node: poles at -(3 +- sqrt 5)/2 per us
    (tmp_path / "ladder.sp").write_text(
        "* two-section RC ladder, driving-point impedance\n"
        "iin 0 a dc 0 ac 1\nr1 a 0 1k\nc1 a 0 1n\nr2 a out 1k\nc2 out 0 1n\n"
        ".control\nset filetype=binary\nac dec 40 0.1 10g\nwrite ladder.raw v(a)\n.endc\n.end\n")
    done = subprocess.run(["ngspice", "-b", "ladder.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    plot = read_raw(tmp_path / "ladder.raw")[0]
    found = fitter.fit(plot.scale.real, plot.get("v(a)"), "v(a)")
    expected = [-(3 + np.sqrt(5)) / 2 * 1e6, -(3 - np.sqrt(5)) / 2 * 1e6]
    assert sorted(found.poles.real) == pytest.approx(expected, rel=1e-4)
