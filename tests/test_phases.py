"""Phase logic: Icarus bench on the RTL and the Yosys netlist, and its SPICE subcircuit."""

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "brosca_phases.sv"
SCRIPT = ROOT / "rtl" / "brosca_phases.ys"
BENCH = ROOT / "benches" / "logic_tb.sv"
TO_SPICE = ROOT / "rtl" / "brosca_phases_spice.tcl"
CELLS = ROOT / "rtl" / "brosca_phases_cells.tcl"
SUMMARY = ("scenario", "checks", "p2_pulses", "sleep_intervals", "unknown_outputs", "failures")
HANG_GUARD = 120

# just above the present netlist: 11 flops, 3 clock gates and the logic between them
FLOPS_MAX = 11
CELLS_MAX = 40


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not installed")
    return path


def kit_dir():
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set")
    path = Path(root) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd"
    if not path.is_dir():
        pytest.fail(f"no sky130_fd_sc_hd under {root}")
    return path


# The RTL's clock gates and the gate netlist both run on the kit's functional cell models
def run_bench(work, sources, plusargs=()):
    models = kit_dir() / "verilog"
    image = work / "bench.vvp"
    compiled = subprocess.run(
        [tool("iverilog"), "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-s", "logic_tb", "-o", str(image),
         str(BENCH), *map(str, sources), str(models / "primitives.v"), str(models / "sky130_fd_sc_hd.v")],
        capture_output=True, text=True, timeout=HANG_GUARD)
    if compiled.returncode != 0:
        pytest.fail(f"iverilog failed:\n{compiled.stderr}")
    run = subprocess.run([tool("vvp"), "-n", str(image), *plusargs],
                         capture_output=True, text=True, timeout=HANG_GUARD)
    if run.returncode != 0:
        pytest.fail(f"vvp exited with {run.returncode}:\n{run.stdout}\n{run.stderr}")

    summary = {}
    for key in SUMMARY:
        found = re.findall(rf"^{key} (\S+)$", run.stdout, re.M)
        if len(found) != 1:
            pytest.fail(f"cannot parse '{key}' from the bench output:\n{run.stdout[-2000:]}")
        summary[key] = found[0] if key == "scenario" else int(found[0])
    summary["fail_lines"] = [line for line in run.stdout.splitlines() if line.startswith("FAIL")]
    if len(summary["fail_lines"]) != summary["failures"]:
        pytest.fail(f"{summary['failures']} failures counted but {len(summary['fail_lines'])} printed")
    return summary


def mutate(work, *changes):
    """The RTL with each (original, replacement) made, every original found exactly once."""
    text = RTL.read_text()
    for original, replacement in changes:
        assert text.count(original) == 1, f"mutation target not found once: {original!r}"
        text = text.replace(original, replacement)
    path = work / "brosca_phases_mutant.sv"
    path.write_text(text)
    return path


# RTL bench

def test_rtl_passes_bench(tmp_path):
    result = run_bench(tmp_path, [RTL])
    assert result["scenario"] == "all"
    assert result["checks"] > 15000
    assert result["sleep_intervals"] >= 23
    assert result["p2_pulses"] > 50
    assert result["unknown_outputs"] == 0
    assert result["failures"] == 0, "\n".join(result["fail_lines"][:20])


def test_midframe_request_waits_for_tick_15(tmp_path):
    result = run_bench(tmp_path, [RTL], plusargs=["+scenario=midframe_request"])
    assert result["scenario"] == "midframe_request"
    assert result["failures"] == 0, "\n".join(result["fail_lines"][:20])

    # Same request against a design whose hold flop takes test_en on every edge
    eager = mutate(tmp_path, ("always_ff @(posedge clk_frame or negedge rst_n) begin\n    if (!rst_n) hold",
                              "always_ff @(posedge clk_run or negedge rst_n) begin\n    if (!rst_n) hold"))
    result = run_bench(tmp_path, [eager], plusargs=["+scenario=midframe_request"])
    assert any("unchanged before tick 15" in line for line in result["fail_lines"])


def test_power_down_scenarios_pass(tmp_path):
    result = run_bench(tmp_path, [RTL], plusargs=["+scenario=power_down"])
    assert result["scenario"] == "power_down"
    assert result["sleep_intervals"] >= 23
    assert result["failures"] == 0, "\n".join(result["fail_lines"][:20])


@pytest.mark.parametrize("changes, expected", [
    ([("&& !en_vbn;", ";")], "break frame"),
    ([("(tick_next <= 4'd3)", "(tick_next <= 4'd4)")], "p1e falls one tick before p1"),
    ([("if (!rst_n) upper <= 3'd0;", "if (!rst_n) upper <= 3'd1;")], "second frame after reset"),
    ([("(test_sel == SEL_OUT)", "test_sel[0]")], "11 releases the bus"),
    ([("(tick_next <= 4'd14)", "(tick_next <= 4'd15)")], "p2 ticks"),
    ([("(tick_next >= 4'd6)", "(tick_next >= 4'd4)")], "p1 and p2 high together"),
    ([("      p2  <= 1'b0;\n    end else", "    end else")], "unknown output"),
    # pd acting on every edge, as a clear
    ([("assign go_sleep = frame_end && pd;", "assign go_sleep = pd;"),
      (".GATE(frame_end), .GCLK(clk_frame)", ".GATE(frame_end || pd), .GCLK(clk_frame)")], "p2 pulse lasts 9 ticks"),
    ([("test_en || pd || (hold && !p1)", "test_en || (hold && !p1)")], "first frame after wake"),
    ([(".GATE(!(sleep && pd))", ".GATE(1'b1)")], "no gate edges while asleep"),
    ([("else        sleep <= pd;", "else        sleep <= 1'b0;")], "sleep high"),
], ids=["break_frame", "p1e_late", "reset_tick", "select_11", "p2_long", "overlap", "p2_no_reset",
        "pd_every_edge", "no_wake_frame", "gate_open_asleep", "sleep_not_set"])
def test_bench_catches_faulty_design(tmp_path, changes, expected):
    result = run_bench(tmp_path, [mutate(tmp_path, *changes)])
    assert result["failures"] > 0
    assert any(expected in line for line in result["fail_lines"]), "\n".join(result["fail_lines"][:20])


# Gate-level netlist

def extract_cells(work):
    magicrc = kit_dir().parents[1] / "libs.tech" / "magic" / "sky130A.magicrc"
    return subprocess.run([tool("magic"), "-dnull", "-noconsole", "-rcfile", str(magicrc), str(CELLS)], cwd=work,
                          capture_output=True, text=True, timeout=HANG_GUARD)


def to_spice(work):
    return subprocess.run([tool("yosys"), "-q", "-c", str(TO_SPICE)], cwd=work, capture_output=True, text=True,
                          timeout=HANG_GUARD, env={**os.environ, "TMPDIR": "/tmp"})


def kit_ports(cell):
    """Pins of a kit cell in the order of its own .subckt."""
    text = (kit_dir() / "spice" / "sky130_fd_sc_hd.spice").read_text().replace("\n+", " ")
    found = re.search(rf"(?im)^\.subckt\s+{cell}\s+(.*)$", text)
    assert found, f"{cell} is not in the kit"
    return [pin for pin in found.group(1).split() if "=" not in pin]


@pytest.fixture(scope="module")
def gate_level(tmp_path_factory):
    work = tmp_path_factory.mktemp("logic")
    (work / "rtl").symlink_to(ROOT / "rtl")
    (work / "build" / "logic").mkdir(parents=True)
    synthesis = subprocess.run([tool("yosys"), "-q", "-l", str(work / "yosys.log"), str(SCRIPT)],
                               cwd=work, capture_output=True, text=True, timeout=HANG_GUARD,
                               env={**os.environ, "TMPDIR": "/tmp"})
    if synthesis.returncode != 0:
        pytest.fail(f"yosys failed:\n{synthesis.stdout}\n{synthesis.stderr}")
    verilog = work / "build" / "logic" / "brosca_phases.v"
    spice = work / "build" / "logic" / "brosca_phases.spice"
    extracted = extract_cells(work)
    if extracted.returncode != 0:
        pytest.fail(f"cell extraction failed:\n{extracted.stdout[-2000:]}\n{extracted.stderr}")
    converted = to_spice(work)
    if converted.returncode != 0:
        pytest.fail(f"write_spice failed:\n{converted.stdout}\n{converted.stderr}")
    return work, verilog, spice


def test_netlist_passes_bench(gate_level):
    work, verilog, _ = gate_level
    result = run_bench(work, [verilog])
    assert result["scenario"] == "all"
    assert result["sleep_intervals"] >= 23
    assert result["unknown_outputs"] == 0
    assert result["failures"] == 0, "\n".join(result["fail_lines"][:20])


def test_netlist_is_small(gate_level):
    _, verilog, _ = gate_level
    cells = re.findall(r"^\s*(sky130_fd_sc_hd__\w+)\s+\S+\s*\(", verilog.read_text(), re.M)
    flops = [cell for cell in cells if re.match(r"sky130_fd_sc_hd__df", cell)]
    gates = [cell for cell in cells if re.search(r"clkp", cell)]
    assert len(flops) <= FLOPS_MAX
    assert len(cells) <= CELLS_MAX
    assert gates == ["sky130_fd_sc_hd__dlclkp_1"] * 3
    assert not [cell for cell in cells if re.search(r"lpflow|sdf", cell)]


def subcircuits(text):
    """{name: (ports, body lines)} of every .subckt in a SPICE text."""
    found = {}
    for match in re.finditer(r"(?ims)^\.subckt\s+(\S+)([^\n]*)\n(.*?)^\.ends\b", text):
        body = [line for line in match.group(3).splitlines() if line.strip() and not line.startswith("*")]
        found[match.group(1).lower()] = (match.group(2).split(), body)
    return found


def test_spice_subcircuit(gate_level):
    _, verilog, spice = gate_level
    circuits = subcircuits(spice.read_text())
    ports, body = circuits["brosca_phases"]
    assert ports == "clk rst_n test_en test_sel0 test_sel1 pd p1 p1e p2 en_out en_vbn sleep vdd vss".split()
    instances = [line for line in body if line.startswith("X")]
    wires = [line.split() for line in body if line.startswith("cw")]
    assert len(instances) + len(wires) == len(body)
    assert len(instances) == len(re.findall(r"^\s*sky130_fd_sc_hd__\w+\s+\S+\s*\(", verilog.read_text(), re.M))

    # flop pins in the kit's order, supplies on the ports
    assert kit_ports("sky130_fd_sc_hd__dfrtp_1") == ["CLK", "D", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Q"]
    p1_flop = [line.split() for line in instances if line.split()[-2] == "p1"]
    assert len(p1_flop) == 1
    assert p1_flop[0][1] == "clk_phase" and p1_flop[0][3] == "rst_n" and p1_flop[0][4:8] == ["vss", "vss", "vdd", "vdd"]

    # only the run gate on the bench clock
    assert kit_ports("sky130_fd_sc_hd__dlclkp_1") == ["CLK", "GATE", "VGND", "VNB", "VPB", "VPWR", "GCLK"]
    on_clock = sorted((fields[-1], fields[-2]) for fields in map(str.split, instances) if fields[1] == "clk")
    assert on_clock == [("sky130_fd_sc_hd__dlclkp_1", "clk_run")]
    for fields in map(str.split, instances):
        assert fields[0].startswith("X")
        assert len(fields) == len(kit_ports(fields[-1])) + 2
        assert not [net for net in fields[1:-1] if "." in net]

    # 1 fF of wire for each cell input: clk_run drives the low counter bit and the phase gate, and clk_phase
    # the three phase flip-flops and the frame gate
    loads = {fields[1]: fields[3] for fields in wires}
    assert all(fields[2] == "vss" for fields in wires)
    assert loads["clk_run"] == "2.0f"
    assert loads["clk_phase"] == "4.0f"

    # every kit cell that the logic and the p2 buffer use, as extracted, with the kit's port order
    used = {fields[-1] for fields in map(str.split, instances)} | {"sky130_fd_sc_hd__buf_2"}
    assert {name for name in circuits if name != "brosca_phases"} == used
    for cell in used:
        cell_ports, cell_body = circuits[cell]
        assert cell_ports == kit_ports(cell)
        devices = [line for line in cell_body if line.startswith("X")]
        assert devices and all(re.search(r"\bad=\S+ pd=\S+ as=\S+ ps=\S+", line) for line in devices)
        assert [line for line in cell_body if line.startswith("C")]


@pytest.mark.parametrize("step, says, output", [
    (extract_cells, "has no layout", "cells.spice"),
    (to_spice, "is not in", "brosca_phases.spice"),
], ids=["extraction", "write_spice"])
def test_unknown_cell_fails(tmp_path, step, says, output):
    kit_dir()
    (tmp_path / "build" / "logic").mkdir(parents=True)
    (tmp_path / "build" / "logic" / "brosca_phases.v").write_text(
        "module brosca_phases(a, y);\n  input a;\n  output y;\n  sky130_fd_sc_hd__nokit_1 u0 (.A(a), .Y(y));\nendmodule\n")
    result = step(tmp_path)
    assert result.returncode != 0
    assert f"sky130_fd_sc_hd__nokit_1 {says}" in result.stdout + result.stderr
    assert not (tmp_path / "build" / "logic" / output).exists()
