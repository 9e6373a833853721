import pytest

from brosca import offset_budget


def test_split_gates_puts_a_source_on_each_gate():
    text = "\n".join([
        ".subckt brosca_ota inp inn out vbn vbnc vbpc vdd vss",
        "xm1a da inp sa vss sky130_fd_pr__nfet_01v8_lvt w=16 l=2 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58",
        "xcc out vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25",
        ".ends brosca_ota",
    ])
    ota, devices = offset_budget.split_gates(text)
    assert devices == [("xm1a", "sky130_fd_pr__nfet_01v8_lvt", 16.0, 2.0)]
    assert ".param d_xm1a=0" in ota
    assert "vxm1a inp g_xm1a dc {d_xm1a}" in ota
    assert "xm1a da g_xm1a sa vss sky130_fd_pr__nfet_01v8_lvt w=16 l=2" in ota
    assert "xcc out vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25" in ota


def test_input_pair_moves_the_follower_one_for_one(tmp_path):
    rows = {name: (sensitivity, sigma) for _, name, sensitivity, sigma in offset_budget.budget(tmp_path)}
    # inp-side M1 counts against the output, inn-side M1 with it, each side by one over its four units
    units = range(1, 5)
    assert sum(rows[f"xm1a{unit}"][0] for unit in units) == pytest.approx(-1.0, abs=0.03)
    assert sum(rows[f"xm1b{unit}"][0] for unit in units) == pytest.approx(1.0, abs=0.03)
    assert rows["xm1a1"][0] == pytest.approx(rows["xm1a4"][0], rel=0.02)
    # 5.456 mV um over the square root of 12 um2
    assert rows["xm1a1"][1] == pytest.approx(1.575, rel=1e-3)


def test_a_missing_output_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(offset_budget, "STEP", "not-a-number")
    with pytest.raises((RuntimeError, TypeError)):
        offset_budget.budget(tmp_path)
