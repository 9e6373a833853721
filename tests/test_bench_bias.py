import re

import pytest

from brosca.bench import bias
from brosca.bench.common import SimulationError
from test_bench_scripts import figures, run_main

# as ngspice prints them after op, extracted (_x) and schematic (_s), and the extraction in power-down
VOLTAGES = {"vbn": (0.57317, 0.57317), "vbnc": (0.861587, 0.8631), "vbpc": (1.032732, 1.0320)}
OFF = {"v(vbn_p)": 4.6e-10, "v(vbnc_p)": 1.3e-08, "v(vbpc_p)": 1.7995, "v(vdd)": 1.8, "i(vsupply_p)": 2.4605e-10}


def printout(voltages=VOLTAGES, skip=(), off=OFF):
    lines = ["Circuit: * bias mirror, extracted against schematic", ""]
    for net, (extracted, schematic) in voltages.items():
        for tag, value in (("x", extracted), ("s", schematic)):
            if f"{net}_{tag}" not in skip:
                lines.append(f"v({net}_{tag}) = {value:.6e}")
    lines += [f"{probe} = {value:.10e}" for probe, value in off.items() if probe not in skip]
    return "\n".join(lines) + "\n"


def netlist(tmp_path, cell="brosca_bias"):
    path = tmp_path / "cells.spice"
    path.write_text(f".subckt {cell} iref vbn vbnc vbpc pd vdd vss\n.ends {cell}\n")
    return path


# figures from the printed voltages

def test_bias_error_is_the_largest_difference_in_mv():
    notes, values = figures(bias.figures(printout()))
    assert values["error_mv"] == pytest.approx(1.513)
    assert notes[1] == "* vbnc: extracted 0.861587 V, schematic 0.863100 V"
    assert len(notes) == 4


def test_bias_powerdown_current_and_rail_distance():
    notes, values = figures(bias.figures(printout()))
    assert values["off_current_na"] == pytest.approx(0.24605)
    # vbpc sits 0.5 mV under vdd, further from its rail than vbn and vbnc
    assert values["off_rail_mv"] == pytest.approx(0.5)
    assert notes[3] == "* power-down: vbn 0.000000 V, vbnc 0.000000 V, vbpc 1.799500 V, vdd 1.800000 V"


def test_bias_powerdown_current_is_a_magnitude():
    off = dict(OFF, **{"i(vsupply_p)": -2.5e-07, "v(vbnc_p)": 0.012})
    values = figures(bias.figures(printout(off=off)))[1]
    assert values["off_current_na"] == pytest.approx(250.0)
    assert values["off_rail_mv"] == pytest.approx(12.0)


def test_bias_missing_supply_current_fails():
    with pytest.raises(SimulationError, match=re.escape("i(vsupply_p)")):
        bias.figures(printout(skip=("i(vsupply_p)",)))


def test_bias_transient_operating_point_fails():
    with pytest.raises(SimulationError, match="transient"):
        bias.converged(printout() + "Note: Transient op started\n")
    assert bias.converged(printout()) == printout()


def test_bias_equal_outputs_give_zero():
    same = {net: (value, value) for net, (value, _) in VOLTAGES.items()}
    assert figures(bias.figures(printout(same)))[1]["error_mv"] == 0.0


def test_bias_missing_voltage_fails():
    with pytest.raises(SimulationError, match=re.escape("v(vbpc_s)")):
        bias.figures(printout(skip=("vbpc_s",)))


def test_bias_garbled_voltage_fails():
    with pytest.raises(ValueError):
        bias.figures(printout().replace("v(vbn_x) = 5.731700e-01", "v(vbn_x) = 5.73.17e-01"))


# the schematic copy and the deck

def test_bias_copy_renames_the_schematic():
    text = bias.renamed(bias.SCHEMATIC.read_text())
    assert re.search(r"(?m)^\.subckt brosca_bias_schematic iref vbn vbnc vbpc pd vdd vss$", text)
    assert re.search(r"(?m)^\.ends brosca_bias_schematic$", text)
    assert not re.search(r"(?m)^\.subckt brosca_bias\s", text)


def test_bias_copy_refuses_two_subcircuits():
    text = bias.SCHEMATIC.read_text()
    with pytest.raises(SimulationError, match="found 2 and 2"):
        bias.renamed(text + text)


def test_bias_deck_holds_both_copies(tmp_path):
    deck = bias.deck("header.spice", netlist(tmp_path), "brosca_bias_schematic.spice")
    assert re.search(r"(?m)^xx iref_x vbn_x vbnc_x vbpc_x 0 vdd 0 brosca_bias$", deck)
    assert re.search(r"(?m)^xs iref_s vbn_s vbnc_s vbpc_s 0 vdd 0 brosca_bias_schematic$", deck)
    assert "set num_threads=1" in deck
    assert re.search(r"(?m)^vdd vdd 0 \{vdd\}$", deck)


def test_bias_deck_powers_down_the_extraction_with_its_reference_apart(tmp_path):
    deck = bias.deck("header.spice", netlist(tmp_path), "brosca_bias_schematic.spice")
    assert re.search(r"(?m)^xp iref_p vbn_p vbnc_p vbpc_p vdd vdd_p 0 brosca_bias$", deck)
    assert re.search(r"(?m)^vsupply_p vdd vdd_p 0$", deck)
    assert re.search(r"(?m)^iref_p vref iref_p 0\.5u$", deck)
    assert re.search(r"(?m)^vref vref 0 \{vdd\}$", deck)
    assert re.search(r"(?m)^print .*v\(vbpc_p\) .*v\(vdd\) i\(vsupply_p\)$", deck)
    # the OTA loads stay on vdd, so that only the block's own current passes vsupply_p
    assert re.search(r"(?m)^xcascp_p vdd vbpc_p vdd vdd ", deck)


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
    assert figures(lines)[1] == {"error_mv": pytest.approx(1.513), "off_current_na": pytest.approx(0.24605),
                                 "off_rail_mv": pytest.approx(0.5)}
    assert (tmp_path / "brosca_bias_schematic.spice").is_file()
    assert ".include \"brosca_bias_schematic.spice\"" in decks[0]
