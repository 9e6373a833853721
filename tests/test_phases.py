"""Phase logic: Icarus bench on the RTL and the Yosys netlist, and the SPICE conversion."""

import functools
import importlib.util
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
CONVERTER = ROOT / "brosca" / "logic_netlist.py"
SUMMARY = ("scenario", "checks", "unknown_outputs", "failures")
HANG_GUARD = 120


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


@functools.cache
def load_converter():
    spec = importlib.util.spec_from_file_location("logic_netlist", CONVERTER)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def run_bench(work, sources, defines=(), plusargs=()):
    image = work / "bench.vvp"
    compiled = subprocess.run(
        [tool("iverilog"), "-g2012", *[f"-D{define}" for define in defines], "-o", str(image),
         str(BENCH), *map(str, sources)],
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


def mutate(work, original, replacement):
    text = RTL.read_text()
    assert text.count(original) == 1, f"mutation target not found once: {original!r}"
    path = work / "brosca_phases_mutant.sv"
    path.write_text(text.replace(original, replacement))
    return path


# RTL bench

def test_rtl_passes_bench(tmp_path):
    result = run_bench(tmp_path, [RTL])
    assert result["scenario"] == "all"
    assert result["checks"] > 2000
    assert result["unknown_outputs"] == 0
    assert result["failures"] == 0, "\n".join(result["fail_lines"][:20])


def test_midframe_request_waits_for_tick_15(tmp_path):
    result = run_bench(tmp_path, [RTL], plusargs=["+scenario=midframe_request"])
    assert result["scenario"] == "midframe_request"
    assert result["failures"] == 0, "\n".join(result["fail_lines"][:20])

    # Same request against a design that samples test_en on every edge
    eager = mutate(tmp_path, "else if (frame_end) test_mode <= test_en;", "else test_mode <= test_en;")
    result = run_bench(tmp_path, [eager], plusargs=["+scenario=midframe_request"])
    assert any("unchanged before tick 15" in line for line in result["fail_lines"])


@pytest.mark.parametrize("original, replacement, expected", [
    ("&& !en_vbn;", ";", "break frame"),
    ("(tick_next <= 4'd3)", "(tick_next <= 4'd4)", "p1e falls one tick before p1"),
    ("if (!rst_n) tick <= 4'd15;", "if (!rst_n) tick <= 4'd0;", "first frame after reset"),
    ("(test_sel == SEL_OUT)", "test_sel[0]", "11 releases the bus"),
    ("(tick_next <= 4'd14)", "(tick_next <= 4'd15)", "p2 ticks"),
    ("(tick_next >= 4'd6)", "(tick_next >= 4'd4)", "p1 and p2 high together"),
    ("      p2  <= 1'b0;\n    end else", "    end else", "unknown output"),
])
def test_bench_catches_faulty_design(tmp_path, original, replacement, expected):
    result = run_bench(tmp_path, [mutate(tmp_path, original, replacement)])
    assert result["failures"] > 0
    assert any(expected in line for line in result["fail_lines"]), "\n".join(result["fail_lines"][:20])


# Gate-level netlist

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
    converted = subprocess.run(["python3", str(CONVERTER), str(verilog), "-o", str(spice)],
                               capture_output=True, text=True, timeout=HANG_GUARD)
    if converted.returncode != 0:
        pytest.fail(f"logic_netlist failed:\n{converted.stderr}")
    return work, verilog, spice


def test_netlist_passes_bench(gate_level):
    work, verilog, _ = gate_level
    models = kit_dir() / "verilog"
    result = run_bench(work, [verilog, models / "primitives.v", models / "sky130_fd_sc_hd.v"],
                       defines=["FUNCTIONAL", "UNIT_DELAY=#1"])
    assert result["unknown_outputs"] == 0
    assert result["failures"] == 0, "\n".join(result["fail_lines"][:20])


def test_netlist_is_small(gate_level):
    _, verilog, _ = gate_level
    cells = re.findall(r"^\s*(sky130_fd_sc_hd__\w+)\s+\S+\s*\(", verilog.read_text(), re.M)
    flops = [cell for cell in cells if re.match(r"sky130_fd_sc_hd__df", cell)]
    assert len(flops) <= 12
    assert len(cells) <= 45
    assert not [cell for cell in cells if re.search(r"lpflow|clkp|sdf", cell)]


def test_spice_subcircuit(gate_level):
    _, verilog, spice = gate_level
    lines = spice.read_text().splitlines()
    assert lines[0] == "* Generated by brosca/logic_netlist.py from rtl/brosca_phases.sv"
    assert lines[1] == (".subckt brosca_phases clk rst_n test_en test_sel0 test_sel1 "
                        "p1 p1e p2 en_out en_vbn vdd vss")
    assert lines[-1] == ".ends brosca_phases"
    instances = lines[2:-1]
    assert len(instances) == len(re.findall(r"^\s*sky130_fd_sc_hd__\w+\s+\S+\s*\(", verilog.read_text(), re.M))

    # Flop pins in the kit's order
    kit = load_converter().read_cell_ports(kit_dir() / "spice" / "sky130_fd_sc_hd.spice")
    assert kit["sky130_fd_sc_hd__dfrtp_1"] == ["CLK", "D", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Q"]
    p1_flop = [line.split() for line in instances if line.split()[-2] == "p1"]
    assert len(p1_flop) == 1
    assert p1_flop[0][1] == "clk" and p1_flop[0][3] == "rst_n" and p1_flop[0][4:8] == ["vss", "vss", "vdd", "vdd"]
    for fields in map(str.split, instances):
        assert fields[0].startswith("x")
        assert len(fields) == len(kit[fields[-1]]) + 2


# Converter on small netlists

CELLS = {
    "sky130_fd_sc_hd__inv_1": ["A", "VGND", "VNB", "VPB", "VPWR", "Y"],
    "sky130_fd_sc_hd__dfrtp_1": ["CLK", "D", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Q"],
    "sky130_fd_sc_hd__conb_1": ["VGND", "VNB", "VPB", "VPWR", "HI", "LO"],
}
DIRECTIONS = {
    "sky130_fd_sc_hd__inv_1": {"A": "input", "Y": "output"},
    "sky130_fd_sc_hd__dfrtp_1": {"CLK": "input", "D": "input", "RESET_B": "input", "Q": "output"},
    "sky130_fd_sc_hd__conb_1": {"HI": "output", "LO": "output"},
}


def small(body, ports="a, y", declarations="input [1:0] a;\n  wire [1:0] a;\n  output y;\n  wire y;"):
    return f"module small({ports});\n  {declarations}\n{body}\nendmodule\n"


def convert(text):
    converter = load_converter()
    return converter.convert(text, CELLS, DIRECTIONS, "rtl/small.sv")[0]


def test_bus_bits_and_kit_order():
    text = convert(small("  sky130_fd_sc_hd__inv_1 u0 (.Y(y), .A(a[1]));"))
    lines = text.splitlines()
    assert lines[1] == ".subckt small a0 a1 y vdd vss"
    assert lines[2] == "xu0 a1 vss vss vdd vdd y sky130_fd_sc_hd__inv_1"


def test_constants_come_from_tie_cell():
    text = convert(small("  sky130_fd_sc_hd__inv_1 u0 (.A(1'h1), .Y(y));"))
    assert "xu0 tie_hi vss vss vdd vdd y sky130_fd_sc_hd__inv_1" in text
    assert "xtie vss vss vdd vdd tie_hi xtie_LO_open sky130_fd_sc_hd__conb_1" in text


def test_assign_aliases_to_port():
    body = "  wire n;\n  sky130_fd_sc_hd__inv_1 u0 (.A(a[0]), .Y(n));\n  assign y = n;"
    assert "xu0 a0 vss vss vdd vdd y sky130_fd_sc_hd__inv_1" in convert(small(body))


@pytest.mark.parametrize("body, message", [
    ("  sky130_fd_sc_hd__nokit_1 u0 (.A(a[0]), .Y(y));", "not in the kit"),
    ("  sky130_fd_sc_hd__inv_1 u0 (.A(a[0]), .Z(y));", "pin Z"),
    ("  sky130_fd_sc_hd__inv_1 u0 (.A(a[0]), .Y(y), .VPWR(a[1]));", "pin VPWR"),
    ("  sky130_fd_sc_hd__inv_1 u0 (.Y(y));", "input A"),
    ("  sky130_fd_sc_hd__inv_1 u0 (.A(a), .Y(y));", "2 bits"),
    ("  sky130_fd_sc_hd__inv_1 u0 (.A(1'bx), .Y(y));", "x or z"),
    ("  assign y = a[0];", "one net"),
    ("  wire n;\n  sky130_fd_sc_hd__inv_1 u0 (.A(n), .Y(y));", "no driver"),
    ("  sky130_fd_sc_hd__inv_1 u0 (.A(a[0]), .Y(y));\n  sky130_fd_sc_hd__inv_1 u1 (.A(a[1]), .Y(y));",
     "several drivers"),
    ("  always @(a) y = a;", "cannot read"),
])
def test_converter_refuses(body, message):
    converter = load_converter()
    with pytest.raises(converter.NetlistError, match=message):
        convert(small(body))


def test_command_fails_on_unknown_cell(tmp_path):
    kit_dir()
    verilog = tmp_path / "bad.v"
    verilog.write_text(small("  sky130_fd_sc_hd__nokit_1 u0 (.A(a[0]), .Y(y));"))
    output = tmp_path / "bad.spice"
    result = subprocess.run(["python3", str(CONVERTER), str(verilog), "-o", str(output)],
                            capture_output=True, text=True, timeout=HANG_GUARD)
    assert result.returncode != 0
    assert "sky130_fd_sc_hd__nokit_1" in result.stderr
    assert not output.exists()
