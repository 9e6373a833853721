import sys

import pytest

from brosca.bench import common, logic

# end of a clean run of benches/logic_tb.sv with STAGE_MODEL
CLEAN = """scenario all
checks 20573
model_samples 92
worst_error_mv 2.960
follower_checks 441
worst_follower_mv 0.105
p2_pulses 92
sleep_intervals 25
unknown_outputs 0
failures 0
benches/logic_tb.sv:691: $finish called at 842657250 (1ps)
"""

FAILING = """FAIL p1e falls one tick before p1 (t=1718.75 ns, tick 5, p1=0 p1e=0 p2=0 en_out=0 en_vbn=0)
FAIL unknown output at a clock edge (t=1875.00 ns, tick 5, p1=0 p1e=0 p2=x en_out=0 en_vbn=0)
""" + CLEAN.replace("unknown_outputs 0", "unknown_outputs 1").replace("failures 0", "failures 2")


def test_clean_summary_is_read():
    result = logic.summary(CLEAN)
    assert result["checks"] == 20573
    assert result["model_samples"] == 92
    assert result["worst_error_mv"] == pytest.approx(2.96)
    assert result["sleep_intervals"] == 25
    assert result["failures"] == 0
    assert result["unknown_outputs"] == 0


def test_failed_checks_are_counted_not_refused():
    result = logic.summary(FAILING)
    assert result["failures"] == 2
    assert result["unknown_outputs"] == 1
    lines = logic.figure_lines(result)
    assert lines[-2:] == [("failures", 2), ("unknown_outputs", 1)]
    assert "* FAIL p1e falls one tick before p1" in lines[1]


@pytest.mark.parametrize("output", [
    "",
    CLEAN.replace("failures 0\n", ""),
    CLEAN.replace("unknown_outputs 0\n", ""),
    CLEAN.replace("failures 0", "failures 0x"),
    CLEAN.replace("failures 0", "failures -1"),
    CLEAN.replace("worst_error_mv 2.960", "worst_error_mv 2.9.60"),
    CLEAN + "failures 0\n",
    CLEAN.replace("scenario all", "scenario midframe_request"),
    CLEAN.replace("model_samples 92", "model_samples 0"),
    CLEAN.replace("sleep_intervals 25", "sleep_intervals 0"),
    CLEAN.replace("p2_pulses 92\n", ""),
    CLEAN.replace("failures 0", "failures 1"),
    FAILING.replace("unknown_outputs 1", "unknown_outputs 3"),
    CLEAN[:CLEAN.index("unknown_outputs")],
], ids=["empty", "no_failures", "no_unknown_outputs", "garbled_count", "negative", "garbled_error", "twice",
        "one_scenario", "no_model_samples", "no_power_down", "no_p2_count", "fail_lines_missing", "more_unknown_than_failed", "cut_short"])
def test_missing_or_garbled_summary_is_refused(output):
    with pytest.raises(logic.BenchError):
        logic.summary(output)


@pytest.mark.parametrize("script, timeout", [
    ("raise SystemExit(1)", 60),
    ("print('FATAL: model: no +model_params=FILE')", 60),
    ("import time; time.sleep(30)", 0.5),
], ids=["exit_code", "fatal_line", "hung"])
def test_failed_simulator_run_is_refused(tmp_path, script, timeout):
    with pytest.raises(logic.BenchError):
        logic.run([sys.executable, "-c", script], tmp_path / "run.log", timeout, tmp_path)


def test_missing_kit_models_are_refused(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(common.SimulationError, match="cell models are missing"):
        common.kit_models()


def test_kit_models_are_found():
    assert [path.name for path in common.kit_models()] == ["primitives.v", "sky130_fd_sc_hd.v"]
