import re

import pytest

from brosca.bench import bias
from brosca.bench.common import SimulationError
from test_bench_scripts import figures, run_main

# as ngspice prints them after op, extracted (_x) and schematic (_s)
VOLTAGES = {"vbn": (0.57317, 0.57317), "vbnc": (0.861587, 0.8631), "vbpc": (1.032732, 1.0320)}


def printout(voltages=VOLTAGES, skip=()):
    lines = ["Circuit: * bias mirror, extracted against schematic", ""]
    for net, (extracted, schematic) in voltages.items():
        for tag, value in (("x", extracted), ("s", schematic)):
            if f"{net}_{tag}" not in skip:
                lines.append(f"v({net}_{tag}) = {value:.6e}")
    return "\n".join(lines) + "\n"


def netlist(tmp_path, cell="brosca_bias"):
    path = tmp_path / "cells.spice"
    path.write_text(f".subckt {cell} iref vbn vbnc vbpc vdd vss\n.ends {cell}\n")
    return path


# figures from the printed voltages

def test_bias_error_is_the_largest_difference_in_mv():
    notes, values = figures(bias.figures(printout()))
    assert values["error_mv"] == pytest.approx(1.513)
    assert notes[1] == "* vbnc: extracted 0.861587 V, schematic 0.863100 V"
    assert len(notes) == 3


def test_bias_equal_outputs_give_zero():
    same = {net: (value, value) for net, (value, _) in VOLTAGES.items()}
    assert figures(bias.figures(printout(same)))[1] == {"error_mv": 0.0}


def test_bias_missing_voltage_fails():
    with pytest.raises(SimulationError, match=re.escape("v(vbpc_s)")):
        bias.figures(printout(skip=("vbpc_s",)))


def test_bias_garbled_voltage_fails():
    with pytest.raises(ValueError):
        bias.figures(printout().replace("v(vbn_x) = 5.731700e-01", "v(vbn_x) = 5.73.17e-01"))


# the schematic copy and the deck

def test_bias_copy_renames_the_schematic():
    text = bias.renamed(bias.SCHEMATIC.read_text())
    assert re.search(r"(?m)^\.subckt brosca_bias_schematic iref vbn vbnc vbpc vdd vss$", text)
    assert re.search(r"(?m)^\.ends brosca_bias_schematic$", text)
    assert not re.search(r"(?m)^\.subckt brosca_bias\s", text)


def test_bias_copy_refuses_two_subcircuits():
    text = bias.SCHEMATIC.read_text()
    with pytest.raises(SimulationError, match="found 2 and 2"):
        bias.renamed(text + text)


def test_bias_deck_holds_both_copies(tmp_path):
    deck = bias.deck("header.spice", netlist(tmp_path), "brosca_bias_schematic.spice")
    assert re.search(r"(?m)^xx iref_x vbn_x vbnc_x vbpc_x vdd 0 brosca_bias$", deck)
    assert re.search(r"(?m)^xs iref_s vbn_s vbnc_s vbpc_s vdd 0 brosca_bias_schematic$", deck)
    assert "set num_threads=1" in deck
    assert re.search(r"(?m)^vdd vdd 0 \{vdd\}$", deck)


def test_bias_deck_refuses_a_netlist_without_the_cell(tmp_path):
    with pytest.raises(SimulationError, match="no subcircuit brosca_bias"):
        bias.deck("header.spice", netlist(tmp_path, "brosca_ota"), "copy.spice")


def test_bias_main_prints_the_figure(tmp_path, monkeypatch, capsys):
    decks = []

    def simulate(deck, folder):
        decks.append(deck)
        return printout()

    monkeypatch.setattr(bias, "run_ngspice", simulate)
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist(tmp_path)))
    lines = run_main(bias, tmp_path, monkeypatch, capsys)
    assert figures(lines)[1] == {"error_mv": pytest.approx(1.513)}
    assert (tmp_path / "brosca_bias_schematic.spice").is_file()
    assert ".include \"brosca_bias_schematic.spice\"" in decks[0]
