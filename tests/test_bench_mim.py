"""Plate coupling under each MIM taken out of an extracted netlist."""

import pytest

from brosca.bench.common import SimulationError
from brosca.bench.mim import overlap_af_per_um2, without_plate_coupling

NETLIST = """* two cells, extracted
.subckt arr vm cs comp vss
X0 vm cs sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X1 vm cs sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X2 comp vss sky130_fd_pr__cap_mim_m3_1 l=20 w=30
X3 vss vss sky130_fd_pr__cap_mim_m3_1 l=10 w=10
Cw0 cs vm 20e-15
Cw1 comp vss
+ 60e-15
Cw2 vm vss 5e-15
.ends arr
.subckt ota out vss
X0 out vss sky130_fd_pr__cap_mim_m3_1 l=5 w=4
Cw0 vss out 3e-15
.ends ota
"""


def capacitors(text):
    return {line.split()[0] + "@" + line.split()[1]: float(line.split()[3])
            for line in text.splitlines() if line.startswith("Cw")}


def test_coupling_taken_out_per_cell():
    text, taken = without_plate_coupling(NETLIST, 50.0)
    found = capacitors(text)
    # 2 x 100 um2 and 600 um2 at 50 aF/um2; 20 um2 in the second cell
    assert found["Cw0@cs"] == pytest.approx(10e-15)
    assert found["Cw1@comp"] == pytest.approx(30e-15)
    assert found["Cw2@vm"] == pytest.approx(5e-15)
    assert found["Cw0@vss"] == pytest.approx(2e-15)
    assert sorted((cell, round(femtofarads, 6)) for cell, _, _, femtofarads in taken) == [
        ("arr", 10.0), ("arr", 30.0), ("ota", 1.0)]


def test_more_coupling_than_wiring_fails():
    with pytest.raises(SimulationError, match="under the"):
        without_plate_coupling(NETLIST, 200.0)


def test_missing_wiring_capacitor_fails():
    with pytest.raises(SimulationError, match="one wiring capacitor between cs and vm"):
        without_plate_coupling(NETLIST.replace("Cw0 cs vm 20e-15\n", ""), 50.0)


def test_mim_without_its_size_fails():
    with pytest.raises(SimulationError, match="not w and l"):
        without_plate_coupling(NETLIST.replace("l=5 w=4", "m=2"), 50.0)


def test_overlap_rule_of_the_default_variant():
    tech = """ style ngspice variants (),(orig),(si),(hrhc)
 variants (hrhc)
 defaultoverlap     allm4 metal4 allm3 metal3 191.0
 variants (),(orig),(si)
 defaultoverlap     allm4 metal4 allm3 metal3 84.03
 defaultsideoverlap allm4 metal4 allm3 metal3 70.52
 variants *
"""
    assert overlap_af_per_um2(tech) == 84.03
    with pytest.raises(SimulationError, match="found 0"):
        overlap_af_per_um2(tech.replace("allm3 metal3 84", "allm2 metal2 84"))
    with pytest.raises(SimulationError, match="found 2"):
        overlap_af_per_um2(tech.replace("variants (hrhc)", "variants (),(hrhc)"))
