import importlib.util
from pathlib import Path

import pytest

# flow/ is no package, so the bench script is loaded from its path
SPEC = importlib.util.spec_from_file_location("flow_run", Path(__file__).resolve().parent.parent / "flow" / "run.py")
run = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(run)

# tail of a 5_2_route.log from the sky130hd run, trimmed
ROUTE_LOG = """[INFO DRT-0195] Start 2nd optimization iteration.
    Completing 100% with 1 violations.
[INFO DRT-0199]   Number of violations = 1.
Viol/Layer        met1
Metal Spacing        1
[INFO DRT-0195] Start 3rd guides tiles iteration.
    Completing 100% with 0 violations.
[INFO DRT-0199]   Number of violations = 0.
[INFO DRT-0267] cpu time = 00:00:00, elapsed time = 00:00:00, memory = 576.52 (MB), peak = 576.36 (MB)
Total wire length = 837 um.
[INFO DRT-0198] Complete detail routing.
Total wire length = 837 um.
[INFO DRT-0180] Post processing.
"""

STA_OUTPUT = "[INFO ODB-0227] LEF file: merged, created 437 library cells\nslack setup 250.9554022288172\nslack hold 0.7921693525367876\n"


def test_last_routing_iteration_gives_the_count():
    assert run.route_violations(ROUTE_LOG) == 0


def test_violations_left_at_the_end_are_counted():
    log = ROUTE_LOG.replace("Number of violations = 0.", "Number of violations = 3.")
    assert run.route_violations(log) == 3


@pytest.mark.parametrize("log", ["", "[INFO DRT-0199]   Number of violations = 0.\n", ROUTE_LOG.replace("DRT-0199", "DRT-0999")],
                         ids=["empty", "not_completed", "no_count"])
def test_route_log_without_a_result_is_refused(log):
    with pytest.raises(run.FlowError):
        run.route_violations(log)


def test_routing_run_after_the_last_completion_is_refused():
    log = ROUTE_LOG + "[INFO DRT-0199]   Number of violations = 2.\n"
    with pytest.raises(run.FlowError, match="did not complete"):
        run.route_violations(log)


def test_slack_lines_are_read():
    assert run.corner_slacks(STA_OUTPUT) == {"setup": pytest.approx(250.9554022), "hold": pytest.approx(0.7921694)}


@pytest.mark.parametrize("output", [
    "slack setup 250.9\n",
    "slack setup 250.9\nslack hold nan\n",
    "slack setup 250.9\nslack hold 0.79x\n",
    "slack setup 1e+30\nslack hold 0.79\n",
    "slack setup 250.9\nslack hold 0.79\nslack hold 0.5\n",
    "Error: cannot read file 6_final.spef.\n",
], ids=["missing_hold", "nan", "garbled", "no_path", "twice", "error"])
def test_bad_timing_output_is_refused(output):
    with pytest.raises(run.FlowError):
        run.corner_slacks(output)


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_corner_is_taken_in_either_order(order):
    times = {"slow": {"setup": 250.96, "hold": 0.79}, "fast": {"setup": 251.87, "hold": 0.24}}
    corners = {name: times[name] for name in order}
    assert run.worst_slacks(corners) == {"setup": 250.96, "hold": 0.24}


def test_no_corner_is_refused():
    with pytest.raises(run.FlowError):
        run.worst_slacks({})
