"""Known-answer tests of the stability-edge search and of the OTA's mirror groups."""

from pathlib import Path

import pytest

from brosca.bench import edge, otanets
from brosca.measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]


def loop(edge_current, alpha_unforced=1.66, slope=1.2e6):
    """evaluate(current) of a loop that turns unstable at edge_current, alpha falling linearly with forcing."""
    calls = []

    def evaluate(current):
        calls.append(current)
        alpha = alpha_unforced - slope * current
        return (2 if current >= edge_current else 0), [alpha, alpha * 1.001]
    return evaluate, calls


def test_search_brackets_the_edge():
    evaluate, calls = loop(0.404e-6)
    stable, unstable, points = edge.search(evaluate)
    assert stable < 0.404e-6 <= unstable
    assert unstable - stable == pytest.approx(edge.HIGHEST / 2 ** edge.HALVINGS)
    assert len(calls) == edge.HALVINGS + 2


def test_guard_from_the_stable_end():
    evaluate, _ = loop(0.404e-6)
    lines = edge.figures(*edge.search(evaluate), ["inp", "inn"])
    found = {}
    for line in lines:
        if not isinstance(line, str):
            found.setdefault(line[0], []).append(line[1])
    stable = found["edge_force_ua"][0] * 1e-6
    assert found["edge_alpha"] == pytest.approx([1.66 - 1.2e6 * stable, (1.66 - 1.2e6 * stable) * 1.001])
    assert found["stability_guard"] == [pytest.approx(1.66 / (1.66 - 1.2e6 * stable))]


def test_loop_unstable_without_forcing_fails():
    with pytest.raises(MeasureError, match="no current forced"):
        edge.search(loop(0.0)[0])


def test_edge_past_the_search_fails():
    with pytest.raises(MeasureError, match="not bracketed"):
        edge.search(loop(1e-6)[0])


DECK = """* pz
.nodeset v(out)={vcm} v(vm)={vcm}
+ v(xota.sa)={vcm - 0.5} v(xota.sb)={vcm - 0.5}
.control
op
.endc
"""


def test_nodeset_rewritten_from_an_operating_point():
    assert edge.nodeset_nodes(DECK) == ["out", "vm", "xota.sa", "xota.sb"]
    written = edge.with_nodeset(DECK, {"out": 1.17, "xota.sa": 0.6})
    assert written == "* pz\n.nodeset v(out)=1.17 v(xota.sa)=0.6\n.control\nop\n.endc\n"


def test_deck_without_a_nodeset_fails():
    with pytest.raises(MeasureError, match="no .nodeset"):
        edge.nodeset_nodes("* pz\n.control\nop\n.endc\n")


def test_mirror_groups_of_the_schematic():
    text = (ROOT / "cells" / "brosca_ota.spice").read_text()
    sides = otanets.find_sides(text)
    diode, outputs = otanets.mirror(text, sides[0])
    assert diode.names == ["xm3a"] and outputs.names == ["xm3c1", "xm3c2", "xm3c3"]
    assert outputs.probes("xdut", "id")[0] == "@m.xdut.xm3c1.msky130_fd_pr__pfet_01v8_lvt[id]"
    diode, outputs = otanets.mirror(text, sides[1])
    assert diode.names == ["xm3b"] and outputs.names == ["xm3d1", "xm3d2", "xm3d3"]


def test_mirror_without_its_diode_fails():
    text = (ROOT / "cells" / "brosca_ota.spice").read_text().replace("xm3a da da vdd", "xm3a da vdd vdd")
    with pytest.raises(otanets.NetlistError, match="one diode"):
        otanets.mirror(text, otanets.find_sides(text)[0])
