"""logic figures: the self-checking testbench of the phase logic, clocking the stage model on typical block runs."""

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

from brosca.bench.common import KIT_DEFINES, kit_models, report
from brosca.bench.model import parameters, write_parameters

ROOT = Path(__file__).resolve().parents[2]
SOURCES = [ROOT / "benches" / "logic_tb.sv", ROOT / "rtl" / "brosca_phases.sv", ROOT / "rtl" / "brosca_stage_model.sv"]

# The testbench stops itself on a cycle count; these only catch a hung simulator.
COMPILE_GUARD_S = 120
RUN_GUARD_S = 900

COUNTS = ("checks", "model_samples", "follower_checks", "p2_pulses", "sleep_intervals", "unknown_outputs", "failures")
ERRORS = ("worst_error_mv", "worst_follower_mv")
SHOWN_FAILURES = 5


class BenchError(RuntimeError):
    """Icarus failed, the run did not finish, or its summary cannot be read."""


def summary(output):
    """The counts and worst errors of the testbench's summary, checked against its FAIL lines."""
    found = {}
    for key in ("scenario", *COUNTS, *ERRORS):
        lines = re.findall(rf"^{key} (.*)$", output, re.MULTILINE)
        if len(lines) != 1:
            raise BenchError(f"the summary has {len(lines)} '{key}' lines, not one")
        found[key] = lines[0].strip()

    if found["scenario"] != "all":
        raise BenchError(f"the run covered scenario {found['scenario']!r}, not all")
    for key in COUNTS:
        if not re.fullmatch(r"\d+", found[key]):
            raise BenchError(f"'{key} {found[key]}' is not a count")
        found[key] = int(found[key])
    for key in ERRORS:
        try:
            found[key] = float(found[key])
        except ValueError:
            raise BenchError(f"'{key} {found[key]}' is not a number") from None

    # a run that checked nothing of the model is not a pass
    for key in ("checks", "model_samples", "follower_checks", "sleep_intervals"):
        if found[key] == 0:
            raise BenchError(f"the run made no {key.replace('_', ' ')}")

    found["fail_lines"] = [line for line in output.splitlines() if line.startswith("FAIL")]
    if len(found["fail_lines"]) != found["failures"]:
        raise BenchError(f"{found['failures']} failures counted but {len(found['fail_lines'])} FAIL lines printed")
    if found["unknown_outputs"] > found["failures"]:
        raise BenchError("more unknown outputs than failed checks")
    return found


def figure_lines(result):
    """Comment lines and the two figures, for report."""
    def millivolts(value):
        return f"{value:.2f} mV" if math.isfinite(value) else str(value)

    lines = [f"* {result['checks']} checks, {result['model_samples']} model samples within "
             f"{millivolts(result['worst_error_mv'])} of vref + 4 (vin - vref), "
             f"{result['follower_checks']} test-mode ticks within {millivolts(result['worst_follower_mv'])} of vcm, "
             f"{result['p2_pulses']} p2 pulses, {result['sleep_intervals']} power-downs"]
    lines += [f"* {line}" for line in result["fail_lines"][:SHOWN_FAILURES]]
    if result["failures"] > SHOWN_FAILURES:
        lines.append(f"* {result['failures'] - SHOWN_FAILURES} more FAIL lines in logic.log")
    lines += [("failures", result["failures"]), ("unknown_outputs", result["unknown_outputs"])]
    return lines


def run(command, log, timeout, folder):
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{Path(command[0]).name} did not finish in {timeout} s") from None
    output = done.stdout + done.stderr
    log.write_text(output)
    if done.returncode != 0 or re.search(r"^(FATAL|ERROR|Error)\b", output, re.MULTILINE):
        tail = "".join(output.splitlines(True)[-20:])
        raise BenchError(f"{Path(command[0]).name} failed with exit code {done.returncode}, see {log}\n{tail}")
    return done.stdout


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        raise BenchError(f"{missing} is not set; the bench runs under signoff") from None
    tools = {name: shutil.which(name) for name in ("ngspice", "iverilog", "vvp")}
    for name, path in tools.items():
        if path is None:
            raise BenchError(f"{name} is not installed")

    # Model parameters from the block runs
    values, table = parameters(folder, header, netlist)
    params = folder / "model.params"
    write_parameters(params, values, table)

    # Testbench
    image = folder / "logic.vvp"
    run([tools["iverilog"], "-g2012", "-DSTAGE_MODEL", *KIT_DEFINES, "-s", "logic_tb", "-o", str(image),
         *map(str, SOURCES + kit_models())],
        folder / "compile.log", COMPILE_GUARD_S, folder)
    output = run([tools["vvp"], "-n", str(image), f"+model_params={params}"],
                 folder / "logic.log", RUN_GUARD_S, folder)
    report(figure_lines(summary(output)))


if __name__ == "__main__":
    main()
