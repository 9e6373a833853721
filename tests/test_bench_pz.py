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


def impedance(poles, seed, frequency=FREQUENCY):
    """A driving-point impedance with these poles (a complex pole stands for its pair), as partial fractions
    with residues drawn from a fixed seed, so that each node sees each pole with its own weight, and with
    ROUNDING of random error on each point."""
    s = 2j * np.pi * frequency
    generator = np.random.default_rng(seed)
    response = np.zeros_like(s)
    for pole in poles:
        weight = 2e4 * abs(pole) * generator.uniform(0.3, 1.0)
        if isinstance(pole, complex):
            residue = weight * np.exp(1j * generator.uniform(-0.5, 0.5))
            response += residue / (s - pole) + np.conj(residue) / (s - np.conj(pole))
        else:
            response += weight / (s - pole) * np.sign(-pole)
    return response * (1 + ROUNDING * generator.standard_normal(s.size))


def ac_plot(name, response, frequency=FREQUENCY):
    return Plot(path="synthetic.raw", title="pz bench test", date="", plotname="AC Analysis", flags=("complex",),
                names=["frequency", name], types={"frequency": "frequency", name: "voltage"},
                vectors={"frequency": np.array(frequency, dtype=float), name: np.asarray(response, dtype=complex)})


def network(extra=((), (), ()), base=STABLE, pair=None):
    """plots(frequency): the three nodes' responses. extra adds poles node by node; pair = (pole, zero)
    multiplies a pole pair and a zero pair into every node."""
    def plots(frequency):
        s = 2j * np.pi * frequency
        found = []
        for seed, (node, more) in enumerate(zip(pz.NODES, extra)):
            response = impedance(base + tuple(more), seed, frequency)
            if pair:
                pole, zero = pair
                response = response * (s - zero) * (s - np.conj(zero)) / ((s - pole) * (s - np.conj(pole)))
            found.append(ac_plot(node, response, frequency))
        return found
    return plots


def runs(extra=((), (), ()), base=STABLE):
    return network(extra, base)(FREQUENCY)


def run(model, fine=None):
    """(lines, finer sweeps asked for) of pz.figures on the model, its finer sweeps from fine or the model."""
    calls = []

    def sweep(first, last):
        calls.append((first, last))
        return (fine or model)(np.linspace(first, last, pz.FINE_POINTS))
    return pz.figures(model(FREQUENCY), sweep), calls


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
    lines, calls = run(network(extra=((2.3e7,),) * 3))
    assert figures(lines)["rhp_poles"] == 1
    assert figures(lines)["max_pole_re"] == pytest.approx(2.3e7, rel=1e-3)
    assert any("candidate 2.3e+07" in line and "confirmed by the finer sweep" in line for line in notes(lines))
    assert len(calls) == 1


def test_right_half_plane_pair_counts_two():
    pair = (complex(1e6, 1.2e7),)
    lines, calls = run(network(extra=(pair,) * 3))
    assert figures(lines)["rhp_poles"] == 2
    assert figures(lines)["max_pole_re"] == pytest.approx(1e6, rel=1e-2)
    # both poles of the pair share one finer sweep, across the resonance
    assert len(calls) == 1
    first, last = calls[0]
    assert 2 * np.pi * first < 1.2e7 < 2 * np.pi * last


def test_pole_that_one_node_alone_places_is_listed_not_counted():
    lines, calls = run(network(extra=((), (), (2.3e7,))))
    assert not calls
    assert figures(lines)["rhp_poles"] == 0
    assert any("alone, not counted" in line and "v(xota.sb)" in line for line in notes(lines))


def test_weak_right_half_plane_pair_near_its_zeros_counts_two():
    # a pair near the axis 1 ppm from its zeros bends the response by 4e-4, far above the data's rounding
    pole = complex(50, 2e4)
    lines, _ = run(network(pair=(pole, pole * (1 + 1e-6))))
    assert figures(lines)["rhp_poles"] == 2
    assert figures(lines)["max_pole_re"] == pytest.approx(50, rel=0.05)


def test_candidate_that_the_finer_sweep_does_not_show_is_rejected():
    # a candidate where the stable network has none, as a doublet of the coarse grid would be: the fits of the
    # coarse and finer points together agree on no right-half-plane pole near it
    model = network()
    coarse = pz.responses(model(FREQUENCY))
    found, reason = pz.confirm(complex(50, 2e4), coarse, lambda first, last: model(np.linspace(first, last, 201)))
    assert found is None
    assert reason.startswith("rejected") and "no right-half-plane pole within 10% of it" in reason


def test_candidate_is_confirmed_near_where_the_finer_sweep_places_it():
    model = network(extra=((2.3e7,),) * 3)
    coarse = pz.responses(model(FREQUENCY))
    found, reason = pz.confirm(2.25e7, coarse, lambda first, last: model(np.linspace(first, last, 201)))
    assert found == pytest.approx(2.3e7, rel=1e-3)
    assert reason.startswith("confirmed by the finer sweep")


def test_candidate_without_a_finer_sweep_fails():
    with pytest.raises(MeasureError, match="needs a finer sweep"):
        pz.figures(runs(extra=((2.3e7,),) * 3))


def test_pair_that_bends_the_response_less_than_the_fit_error_is_not_seen():
    # the resolution of the method: a pair that moves the response by 1e-8, under the fits' errors, is
    # invisible to them, as it would be to any fit of these data
    pole = complex(50, 2e4)
    lines, calls = run(network(pair=(pole, pole + 5e-7)))
    assert figures(lines)["rhp_poles"] == 0
    assert not calls


def test_finer_sweep_windows():
    first, last = pz.fine_window(complex(1e6, 1.2e7))
    assert (2 * np.pi * first, 2 * np.pi * last) == pytest.approx((1.2e7 - 6e6, 1.2e7 + 6e6))
    first, last = pz.fine_window(complex(50, 2e4))
    assert (2 * np.pi * first, 2 * np.pi * last) == pytest.approx((2e4 - 1e3, 2e4 + 1e3))
    assert pz.pair_window(complex(5e4, 1.2e7)) == pytest.approx((1.2e7, 4e5))
    assert pz.pair_window(complex(50, 2e4)) == pytest.approx((2e4, 400))
    first, last = pz.fine_window(2.3e7)
    assert (2 * np.pi * first, 2 * np.pi * last) == pytest.approx((2.3e7 / 3, 6.9e7))


# the loop's pair near the stability edge, Q = 65
EDGE_PAIR = complex(1.385e7 / 130, 1.385e7)


def test_lightly_damped_right_half_plane_pair_counts_two():
    lines, calls = run(network(extra=((EDGE_PAIR,),) * 3))
    assert figures(lines)["rhp_poles"] == 2
    assert figures(lines)["max_pole_re"] == pytest.approx(EDGE_PAIR.real, rel=0.01)
    assert any("confirmed: the finer sweep" in line and "counterclockwise" in line for line in notes(lines))
    assert len(calls) == 1


def test_its_left_half_plane_mirror_counts_none():
    mirror = complex(-EDGE_PAIR.real, EDGE_PAIR.imag)
    lines, calls = run(network(extra=((mirror,),) * 3))
    assert figures(lines)["rhp_poles"] == 0
    assert figures(lines)["max_pole_re"] == pytest.approx(-3.9e3, rel=1e-3)
    # judged on the finer sweep all the same, because its Q is high
    assert any("lightly damped pair" in line and "clockwise" in line for line in notes(lines))
    assert len(calls) == 1


def test_candidate_on_the_wrong_side_is_judged_by_the_finer_sweep():
    # the coarse grid places the pair just right of the axis where it lies just left; the first sweep cannot
    # resolve a width of 2e-4 of its frequency, and the narrower one places it
    model = network(extra=((complex(-2.5e3, 1.385e7),),) * 3)
    calls = []

    def sweep(first, last):
        calls.append((first, last))
        return model(np.linspace(first, last, pz.FINE_POINTS))
    found, reason, lines = pz.confirm_pair(complex(800, 1.385e7), sweep)
    assert found.real == pytest.approx(-2.5e3, rel=0.01)
    assert reason.startswith("in the left half-plane")
    assert len(calls) == 2


def test_pair_on_the_axis_is_undecided():
    model = network(extra=((complex(0, 1.38512345e7),),) * 3)
    with pytest.raises(MeasureError, match="decide no side of the axis"):
        pz.confirm_pair(complex(1e3, 1.385e7), lambda first, last: model(np.linspace(first, last, pz.FINE_POINTS)))


def test_turning_of_a_pole_term():
    omega = np.linspace(0.9e7, 1.1e7, 201)
    right = 3e4 / (1j * omega - complex(2e4, 1e7))
    left = 3e4 / (1j * omega - complex(-2e4, 1e7))
    assert fitter.turning(right) > 0.9
    assert fitter.turning(left) < -0.9


def test_resonance_places_a_pole_over_a_background():
    frequency = np.linspace(1.9e6, 2.3e6, 201)
    s = 2j * np.pi * frequency
    pole = complex(-3e4, 1.3e7)
    response = (1 + 2j) * 1e4 / (s - pole) + 0.5 + 1e-8 * s
    found = fitter.resonance(frequency, response, "v(out)")
    assert found.pole == pytest.approx(pole, rel=1e-6)
    assert found.shows == -1


def test_finer_sweep_deck_from_run_sp(tmp_path, monkeypatch):
    (tmp_path / "run.sp").write_text("* pz\n.include cells.spice\n.include /abs/models.spice\n.control\n"
                                     + "ac dec 40 0.1 10g\nwrite pz.raw v(out)\n" * 3 + ".endc\n.end\n")
    decks = []

    def fake_ngspice(deck, folder):
        decks.append((deck, folder))
        raise RuntimeError("stop here")

    monkeypatch.setattr(pz, "run_ngspice", fake_ngspice)
    with pytest.raises(RuntimeError, match="stop here"):
        pz.ngspice_sweep(tmp_path)(1e5, 2e6)
    deck, folder = decks[0]
    assert deck.count("ac lin 201 100000 2000000\n") == 3 and "ac dec" not in deck
    assert deck.count("write fine.raw v(out)") == 3 and "pz.raw" not in deck
    assert f".include {tmp_path.resolve() / 'cells.spice'}" in deck and ".include /abs/models.spice" in deck
    assert folder == tmp_path / "fine1"


def test_finer_sweep_refuses_a_deck_without_three_sweeps(tmp_path):
    (tmp_path / "run.sp").write_text("* pz\n.control\nac dec 40 0.1 10g\nwrite pz.raw v(out)\n.endc\n.end\n")
    with pytest.raises(MeasureError, match="1 'ac dec' lines"):
        pz.ngspice_sweep(tmp_path)(1e5, 2e6)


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
