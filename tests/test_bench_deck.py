"""Plain decks of benches/ made ready for a command bench's run, and the ngspice runner."""

import re
import shutil
from pathlib import Path

import pytest

from brosca.bench import common
from brosca.bench.common import SimulationError, bench_deck, run_ngspice

ROOT = Path(__file__).resolve().parents[1]


def netlist_file(tmp_path, cells=("brosca_ota", "brosca_bias", "brosca_tg")):
    path = tmp_path / "cells.spice"
    path.write_text("".join((ROOT / "cells" / f"{cell}.spice").read_text() for cell in cells))
    return path


def subcircuits(deck):
    return [name.lower() for name in re.findall(r"(?im)^\.subckt\s+(\S+)", deck)]


# includes

def test_header_and_netlist_come_first(tmp_path):
    lines = bench_deck("model_ratio.sp", "header.spice", netlist_file(tmp_path)).splitlines()
    assert lines[0].startswith("* BROSCA model parameters: capacitor block")
    assert lines[1:3] == ['.include "header.spice"', f'.include "{tmp_path / "cells.spice"}"']
    assert not [line for line in lines[3:] if re.match(r"(?i)\s*\.(include|lib)\b", line)]
    assert lines[-2:] == [".endc", ".end"] and lines.count(".end") == 1


def test_cells_the_netlist_defines_are_left_out(tmp_path):
    deck = bench_deck("model_ratio.sp", "header.spice", netlist_file(tmp_path))
    assert "brosca_tg" not in subcircuits(deck)
    assert "brosca_caps" in subcircuits(deck)


def test_cells_the_netlist_lacks_are_inlined(tmp_path):
    deck = bench_deck("model_ratio.sp", "header.spice", netlist_file(tmp_path, ("brosca_ota", "brosca_bias")))
    assert subcircuits(deck).count("brosca_tg") == 1


def test_nested_includes_reach_the_stage_and_the_kit_cells(tmp_path):
    # model_stage.sp includes the harness, which includes the stage, which includes its blocks
    deck = bench_deck("model_stage.sp", "header.spice", netlist_file(tmp_path))
    found = subcircuits(deck)
    assert {"brosca_stage", "brosca_caps", "brosca_mux"} <= set(found)
    assert "brosca_ota" not in found
    assert "sky130_fd_sc_hd__buf_2" in found
    assert len(found) == len(set(found))


def test_other_includes_and_libraries_are_refused(tmp_path, monkeypatch):
    benches = tmp_path / "benches"
    benches.mkdir()
    monkeypatch.setattr(common, "BENCHES", benches)
    for line, message in ((".include /elsewhere/models.spice", "other than a bench or cell"),
                          (".lib /elsewhere/models.lib tt", "loads a library"),
                          (".include missing.spice", "other than a bench or cell")):
        (benches / "bad.sp").write_text(f"* bad\n{line}\n.control\nop\n.endc\n.end\n")
        with pytest.raises(SimulationError, match=message):
            bench_deck("bad.sp", "header.spice", netlist_file(tmp_path))


def test_a_deck_without_one_control_section_fails(tmp_path, monkeypatch):
    benches = tmp_path / "benches"
    benches.mkdir()
    monkeypatch.setattr(common, "BENCHES", benches)
    (benches / "bare.sp").write_text("* bare\nr1 a 0 1k\n.end\n")
    with pytest.raises(SimulationError, match="one .control section"):
        bench_deck("bare.sp", "header.spice", netlist_file(tmp_path))


# parameters and control

def test_params_are_set_and_the_supply_left_to_the_header(tmp_path):
    deck = bench_deck("model_stage.sp", "header.spice", netlist_file(tmp_path),
                      params={"level1": 0.71, "level6": 0.88})
    params = [line for line in deck.splitlines() if line.lower().startswith(".param")]
    assert ".param vref=0.8 vcm=1.165 ramp=5u" in params
    assert ".param level1=0.71 level2=0.73 level3=0.79 level4=0.81 level5=0.87 level6=0.88" in params
    assert not any(re.search(r"\bvdd\s*=", line) for line in params)


def test_an_unknown_param_fails(tmp_path):
    with pytest.raises(SimulationError, match="no .param level7"):
        bench_deck("model_stage.sp", "header.spice", netlist_file(tmp_path), params={"level7": 0.9})


def test_control_lines_replace_the_decks(tmp_path):
    deck = bench_deck("model_ratio.sp", "header.spice", netlist_file(tmp_path), control=lambda body: ["* first"] + body)
    lines = deck.splitlines()
    start = lines.index(".control")
    assert lines[start + 1:start + 3] == ["set num_threads=1", "* first"]
    assert lines[-3:] == ["write ratio_hold_plate.raw v(vm)", ".endc", ".end"]


# the runner

@pytest.fixture
def ngspice():
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")


def test_run_ngspice_returns_the_output(tmp_path, ngspice):
    deck = "* divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 3k\n.control\nop\nprint v(b)\n.endc\n.end\n"
    output = run_ngspice(deck, tmp_path)
    assert float(re.search(r"v\(b\)\s*=\s*(\S+)", output).group(1)) == pytest.approx(0.75)
    assert (tmp_path / "deck.log").read_text() == output


@pytest.mark.parametrize("deck", [
    "* unknown model\nv1 a 0 1\nm1 a a 0 0 nokit_nmos\n.control\nop\n.endc\n.end\n",
    "* no such vector\nv1 a 0 1\nr1 a 0 1k\n.control\nop\nwrite out.raw v(nowhere)\n.endc\n.end\n",
])
def test_run_ngspice_fails_on_an_error(tmp_path, ngspice, deck):
    with pytest.raises(SimulationError, match="ngspice failed"):
        run_ngspice(deck, tmp_path)
