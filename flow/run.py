#!/usr/bin/env python3
"""Phase logic through the stock OpenROAD flow on sky130hd, judged by its routed DRC count and slack."""

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
WORK = ROOT / "build" / "flow"

# The flow is stopped only if it hangs; detailed routing has its own iteration limit in config.mk.
FLOW_TIMEOUT_S = 900
STA_TIMEOUT_S = 300

SLACK_LINE = re.compile(r"^slack (setup|hold) (\S+)\s*$", re.MULTILINE)
VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
ROUTE_DONE = "[INFO DRT-0198] Complete detail routing."

# slack beyond this is OpenSTA's stand-in for no path at all
NO_PATH_NS = 1e6


class FlowError(RuntimeError):
    """The flow or its timing run failed, or a report cannot be read."""


def route_violations(log):
    """DRC violations left by the last detailed routing run in a 5_2_route.log."""
    done = log.rfind(ROUTE_DONE)
    counts = list(VIOLATIONS.finditer(log))
    if done < 0 or not counts:
        raise FlowError("the route log has no completed detailed routing run")
    if counts[-1].start() > done:
        raise FlowError("the last detailed routing run in the route log did not complete")
    return int(counts[-1].group(1))


def corner_slacks(output):
    """Setup and hold slack in ns from the output of a sta_script run."""
    found = {}
    for kind, text in SLACK_LINE.findall(output):
        if kind in found:
            raise FlowError(f"{kind} slack is given twice")
        try:
            value = float(text)
        except ValueError:
            raise FlowError(f"{kind} slack {text!r} is not a number") from None
        if not math.isfinite(value) or abs(value) >= NO_PATH_NS:
            raise FlowError(f"{kind} slack {text} means no constrained path")
        found[kind] = value
    missing = {"setup", "hold"} - found.keys()
    if missing:
        raise FlowError(f"no {' or '.join(sorted(missing))} slack in the timing output")
    return found


def worst_slacks(corners):
    """The least setup and hold slack over {corner: {setup, hold}}."""
    if not corners:
        raise FlowError("no corner was timed")
    return {kind: min(slacks[kind] for slacks in corners.values()) for kind in ("setup", "hold")}


# The SDC is read after the SPEF so that its port budgets use the routed tree. Its set_load is
# timed wrongly until the SPEF is read again.
def sta_script(odb, libraries, spef, sdc):
    reads = "".join(f"read_liberty {{{library}}}\n" for library in libraries)
    return (f"read_db {{{odb}}}\n{reads}read_spef {{{spef}}}\n"
            f"set ::clock_tree_built 1\nread_sdc {{{sdc}}}\nread_spef {{{spef}}}\n"
            'puts "slack setup [sta::worst_slack -max]"\n'
            'puts "slack hold [sta::worst_slack -min]"\n')


def run(command, log, timeout, env):
    try:
        with open(log, "w") as stream:
            result = subprocess.run(command, cwd=ROOT, env=env, stdout=stream, stderr=subprocess.STDOUT, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise FlowError(f"{command[0]} did not finish in {timeout} s, see {log}") from None
    except OSError as error:
        raise FlowError(f"{command[0]} cannot be started: {error}") from None
    if result.returncode != 0:
        tail = "".join(Path(log).read_text(errors="replace").splitlines(True)[-30:])
        raise FlowError(f"{command[0]} exited with {result.returncode}, see {log}\n{tail}")


def make_command(env, *targets):
    return ["make", "--no-print-directory", "-C", env["FLOW_HOME"], f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={WORK}", *targets]


def flow_variables(env, names):
    command = make_command(env, *(f"print-{name}" for name in names)) + ["-s"]
    try:
        result = subprocess.run(command, cwd=ROOT, env=env, capture_output=True, text=True, timeout=120)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise FlowError(f"the flow's settings cannot be read: {error}") from None
    found = dict(re.findall(r"^(\w+): (.*)$", result.stdout, re.MULTILINE))
    missing = [name for name in names if not found.get(name, "").strip()]
    if result.returncode != 0 or missing:
        raise FlowError(f"the flow's settings cannot be read ({', '.join(missing) or result.stderr.strip()})")
    return {name: found[name].strip() for name in names}


def main():
    env = dict(os.environ, TMPDIR="/tmp", NUM_CORES="1")
    env.setdefault("FLOW_HOME", "/opt/orfs/flow")
    env.setdefault("PDK_ROOT", "/opt/pdk")

    # Fresh run
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)
    names = ["RESULTS_DIR", "LOG_DIR", "SDC_FILE", "CORNERS"]
    settings = flow_variables(env, names)
    corners = settings["CORNERS"].split()
    settings.update(flow_variables(env, [f"{corner.upper()}_LIB_FILES" for corner in corners]))

    # Flow to the routed, filled and reported layout
    run(make_command(env, "finish"), WORK / "flow.log", FLOW_TIMEOUT_S, env)
    results = Path(settings["RESULTS_DIR"])
    odb, spef, route_log = results / "6_final.odb", results / "6_final.spef", Path(settings["LOG_DIR"]) / "5_2_route.log"
    for path in (odb, spef, route_log):
        if not path.is_file():
            raise FlowError(f"the flow left no {path}")
    violations = route_violations(route_log.read_text(errors="replace"))

    # Routed timing, one corner at a time
    slacks = {}
    for corner in corners:
        libraries = settings[f"{corner.upper()}_LIB_FILES"].split()
        script = WORK / f"sta_{corner}.tcl"
        script.write_text(sta_script(odb, libraries, spef, settings["SDC_FILE"]))
        log = WORK / f"sta_{corner}.log"
        run(["openroad", "-no_init", "-no_splash", "-exit", "-threads", "1", str(script)], log, STA_TIMEOUT_S, env)
        slacks[corner] = corner_slacks(log.read_text(errors="replace"))
        print(f"* {corner}: setup {slacks[corner]['setup']:.3f} ns, hold {slacks[corner]['hold']:.3f} ns")
    worst = worst_slacks(slacks)

    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {worst['setup']:.4f}")
    print(f"hold_slack_ns = {worst['hold']:.4f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
