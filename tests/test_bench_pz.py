import pytest

from brosca.bench import pz
from brosca.measure import MeasureError

# lines as ngspice-45 prints them for the pz bench, the warning from a tt run of the phase-2 loop
LOOP_POLES = """pole(1) = -1.666630019e+12,0.0000000000e+00
pole(2) = -1.182166288e+12,4.8368496951e+09
pole(3) = -1.182166288e+12,-4.836849695e+09
pole(4) = -6.564040349e+06,0.0000000000e+00
pole(5) = -3.878205404e+03,0.0000000000e+00
"""
ITERATION_LIMIT = "Warning: Pole-zero iteration limit reached; giving up after 994 trials\n"
ABERRATIONS = "Warning: Pole-zero converging to numerical aberrations; giving up after 312 trials\n"


BRANCHES = "".join(f"    {name}#branch   : current, real, 1 long\n"
                   for name in ("vcmsource", "vdd", "venout", "venvbn", "vinsource", "vp1", "vp1e", "vp2", "vrefsource"))


def log(poles=LOOP_POLES, equations=419, before="", branches=BRANCHES):
    tail = f"Circuit Equations = {equations}\n" if equations is not None else ""
    vectors = f"    out   : voltage, real, 1 long\n{branches}"
    return f"Using SPARSE 1.3 as Direct Linear Solver\n{vectors}{before}\nNo. of Data Rows : 1\n{poles}{tail}"


def figures(text):
    return dict(pz.figures(text))


def test_complete_list_gives_both_figures():
    assert figures(log()) == {"rhp_poles": 0, "max_pole_re": pytest.approx(-3878.205404)}


def test_right_half_plane_pair_counts_two():
    unstable = LOOP_POLES + "pole(6) = 1.5e+05,2.0e+06\npole(7) = 1.5e+05,-2.0e+06\n"
    assert figures(log(unstable)) == {"rhp_poles": 2, "max_pole_re": pytest.approx(1.5e5)}


def test_pole_on_the_left_near_zero_is_not_counted():
    assert figures(log(LOOP_POLES + "pole(6) = -1.0e-03,0.0e+00\n")) == {"rhp_poles": 0, "max_pole_re": -1e-3}


@pytest.mark.parametrize("warning", [ITERATION_LIMIT, ABERRATIONS], ids=["iteration_limit", "aberrations"])
def test_search_that_gave_up_is_refused(warning):
    with pytest.raises(MeasureError, match="gave up"):
        pz.figures(log(before=warning))


def distinct_poles(count):
    return "".join(f"pole({index + 1}) = {-1e3 * (index + 1):.6e},0.0e+00\n" for index in range(count))


@pytest.mark.parametrize("count", [418, 410])
def test_list_longer_than_the_rows_without_sources_is_refused(count):
    # 419 equations less ground leave 418 rows, and 9 of them are source branches
    message = f"{count} poles where a matrix of 418 rows with 9 source branches allows 409"
    with pytest.raises(MeasureError, match=message):
        pz.figures(log(distinct_poles(count), equations=419))


def test_list_at_the_bound_is_accepted():
    assert figures(log(distinct_poles(409), equations=419)) == {"rhp_poles": 0, "max_pole_re": -1e3}


def test_missing_vector_list_is_refused():
    with pytest.raises(MeasureError, match="no source branch"):
        pz.figures(log(branches=""))


def test_branch_count_is_read():
    assert pz.branches(log()) == 9


def test_many_repeats_of_one_pole_are_refused():
    repeated = "".join(f"pole({index}) = -1.011830e+07,1.000000e+08\n" for index in range(6, 11))
    with pytest.raises(MeasureError, match="came back 5 times"):
        pz.figures(log(LOOP_POLES + repeated))


@pytest.mark.parametrize("tail", [None, "Circuit Equations = many\n", "Circuit Equations = 1\n",
                                  "Circuit Equations = 419\nCircuit Equations = 419\n"],
                         ids=["missing", "garbled", "too_small", "twice"])
def test_equation_count_must_be_there_once(tail):
    text = log(equations=None) + (tail or "")
    with pytest.raises(MeasureError, match="(?i)equation"):
        pz.figures(text)


def test_equation_count_is_read():
    assert pz.equations(log(equations=311)) == 311


def test_missing_run_log_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(FileNotFoundError):
        pz.main()
