import math
import re
import tomllib

import pytest

from brosca.bench import headroom, otanets
from brosca.bench.common import SimulationError
from brosca.measure import MeasureError, RawError
from test_bench_scripts import ROOT, figures, loop_runs, one_pole, write_raw

CODES = {row.name: row.code for row in headroom.ROWS}

# the synthetic windows below are drawn around this pin voltage, not the bench's own
VCM = 1150


def search(evaluate):
    return headroom.search(evaluate, vcm=VCM)


# search: windows made of one range for each row

def evaluator(ranges, calls=None):
    """evaluate() for search: ranges maps row names to the (low, high) mV where each row is met."""
    def evaluate(values):
        if calls is not None:
            calls.append(list(values))
        return {mv: sorted(CODES[name] for name, (low, high) in ranges.items() if not low <= mv <= high) for mv in values}
    return evaluate


@pytest.mark.parametrize("ranges, window, margin, rows", [
    ({"alpha": (1083, 1700), "ugf": (800, 1391)}, (1083, 1391), 67, (2, 3)),
    ({"ugf": (1083, 1700), "alpha": (800, 1391)}, (1083, 1391), 67, (3, 2)),
    ({"dc_gain": (900, 1180), "phase_margin_follower": (1050, 1400)}, (1050, 1180), 30, (5, 1)),
    ({"dc_gain": (1120, 1600), "phase_margin_test": (1000, 1244)}, (1120, 1244), 30, (1, 6)),
    ({"phase_margin": (1100, 1200)}, (1100, 1200), 50, (4, 4)),
    ({"ugf": (1149, 1151)}, (1149, 1151), 1, (3, 3)),
])
def test_headroom_search_finds_known_windows(ranges, window, margin, rows):
    found = search(evaluator(ranges))
    assert (found.low, found.high) == window
    assert found.margin(VCM) == margin
    assert (min(found.low_codes), min(found.high_codes)) == rows
    assert figures(headroom.figures(found, VCM))[1] == {"cm_headroom_mv": margin, "cm_low_mv": window[0],
                                                   "cm_high_mv": window[1], "cm_low_row": rows[0],
                                                   "cm_high_row": rows[1]}


def test_headroom_search_runs_a_fixed_count_of_batches():
    calls = []
    search(evaluator({"alpha": (1083, 1391)}, calls))
    assert len(calls[0]) == 21 and calls[0][0] == 1150 and min(calls[0]) == 650 and max(calls[0]) == 1650
    assert len(calls) <= 1 + headroom.FINE_STEPS
    assert all(len(batch) <= 2 for batch in calls[1:])
    assert 2 ** headroom.FINE_STEPS >= headroom.COARSE_MV


def test_headroom_search_stops_at_the_first_miss_from_vcm():
    # a second good stretch beyond the first miss does not widen the window
    ranges = {"ugf": (1000, 1700)}
    evaluate = evaluator(ranges)

    def with_island(values):
        verdicts = evaluate(values)
        for mv in values:
            if 1240 <= mv <= 1260:
                verdicts[mv] = [CODES["phase_margin"]]
        return verdicts

    found = search(with_island)
    assert (found.low, found.high, found.high_codes) == (1000, 1239, [CODES["phase_margin"]])


def test_headroom_edges_on_the_coarse_grid():
    found = search(evaluator({"alpha": (1100, 1200)}))
    assert (found.low, found.high) == (1100, 1200)
    found = search(evaluator({"alpha": (1101, 1199)}))
    assert (found.low, found.high) == (1101, 1199)


def test_headroom_codes_of_every_row_missed_at_an_edge():
    found = search(evaluator({"ugf": (1100, 1300), "dc_gain": (1000, 1300), "alpha": (1000, 1400)}))
    assert found.high_codes == [1, 3] and found.low_codes == [3]
    notes, values = figures(headroom.figures(found, VCM))
    assert values["cm_high_row"] == 1
    assert notes == ["* window 1100 mV to 1300 mV; below it misses ugf; above it misses dc_gain, ugf"]


def test_headroom_window_past_both_span_ends_fails():
    with pytest.raises(MeasureError, match="end of the search span on both sides"):
        search(evaluator({"alpha": (600, 1900)}))


def test_headroom_edge_past_the_span_end_that_may_be_nearer_fails():
    # vcm 1100 mV: the low side meets the rows to 650 mV, 450 mV away, and the high edge is 520 mV away
    with pytest.raises(MeasureError, match="may be the nearer one"):
        headroom.search(evaluator({"alpha": (600, 1620)}), vcm=1100)


@pytest.mark.parametrize("ranges, low, high, margin", [
    ({"alpha": (650, 1300)}, None, 1300, 150),
    ({"alpha": (1000, 1650)}, 1000, None, 150),
    ({"ugf": (651, 1651)}, 651, None, 499),
])
def test_headroom_edge_past_the_span_end_leaves_the_margin_known(ranges, low, high, margin):
    # the side that meets the rows to its end reaches further than the other edge, so that edge sets the margin
    found = search(evaluator(ranges))
    assert (found.low, found.high, found.margin(VCM)) == (low, high, margin)
    notes, values = figures(headroom.figures(found, VCM))
    known = "low" if low is not None else "high"
    assert values == {"cm_headroom_mv": margin, f"cm_{known}_mv": low if low is not None else high,
                      f"cm_{known}_row": CODES[next(iter(ranges))]}
    assert any("the end of the search span" in note for note in notes)


def test_headroom_point_where_ngspice_fails_alone_misses_every_row(tmp_path):
    # a batch that ngspice fails is split; the point that fails alone gets NO_RESULT, the others run
    bench = headroom.Bench.__new__(headroom.Bench)
    bench.notes, bench.batches = {}, 0
    good = {1150: [], 1200: []}

    def batch(values):
        if 1615 in values:
            raise SimulationError("ngspice failed in batch: see deck.log")
        return {mv: good[mv] for mv in values}

    bench.batch = batch
    assert bench([1150, 1200, 1615]) == {1150: [], 1200: [], 1615: [headroom.NO_RESULT]}
    assert "no result from ngspice" in bench.notes[1615]


@pytest.mark.parametrize("ranges", [{"alpha": (1160, 1400)}, {"ugf": (900, 1149)}, {"dc_gain": (0, 0)}])
def test_headroom_vcm_outside_every_window_fails(ranges):
    with pytest.raises(MeasureError, match="at vcm = 1150 mV itself"):
        search(evaluator(ranges))


def test_headroom_search_around_another_vcm():
    found = headroom.search(evaluator({"alpha": (1020, 1130)}), vcm=1100)
    assert (found.low, found.high, found.margin(1100)) == (1020, 1130, 30)


# misses: the limits of the rows

GOOD = {"dc_gain_db": [66.0], "alpha": [1.6, 1.5, 1.7, 1.55], "ugf_mhz": [4.5], "pm_deg": [70.0],
        "pm_follower_deg": [50.0], "pm_test_deg": [80.0]}


def test_headroom_misses_each_row():
    assert headroom.misses(GOOD) == []
    for row in headroom.ROWS:
        below = dict(GOOD, **{row.figure: [row.low - 0.01] + GOOD[row.figure][1:]})
        assert headroom.misses(below) == [row.code]
        at_limits = dict(GOOD, **{row.figure: [row.low, min(row.high, 1e3)]})
        assert headroom.misses(at_limits) == []
    assert headroom.misses(dict(GOOD, alpha=[1.6, 2.01])) == [2]


def test_headroom_unmeasured_figure_is_a_miss():
    assert headroom.misses(dict(GOOD, ugf_mhz=None, pm_test_deg=None)) == [3, 6]
    assert headroom.misses(dict(GOOD, alpha=[])) == [2]
    assert headroom.misses({}) == [row.code for row in headroom.ROWS]


def test_headroom_limits_are_the_locked_rows():
    locked = {row["name"]: row for row in tomllib.loads((ROOT / "signoff" / "brosca.limits.toml").read_text())["spec"]}
    for row in headroom.ROWS:
        assert locked[row.name]["figure"].split(".")[1] == row.figure
        assert locked[row.name]["min"] == row.low
        assert locked[row.name].get("max", math.inf) == row.high


# decks

def sides():
    return otanets.find_sides((ROOT / "cells" / "brosca_ota.spice").read_text())


def netlist_file(tmp_path, cells=("brosca_ota", "brosca_bias", "brosca_tg")):
    path = tmp_path / "cells.spice"
    path.write_text("".join((ROOT / "cells" / f"{cell}.spice").read_text() for cell in cells))
    return path


def test_headroom_loop_deck_is_the_loop_bench(tmp_path):
    deck = headroom.loop_deck([1100, 1187], "header.spice", netlist_file(tmp_path))
    lines = deck.splitlines()
    assert lines[:3] == ["* BROSCA loop gain at the summing node, phase 2, phase 1 and test mode",
                         '.include "header.spice"', f'.include "{tmp_path / "cells.spice"}"']
    assert not [line for line in lines if line.startswith(".include")][2:]
    assert ".subckt brosca_caps " in deck and ".subckt brosca_mux " in deck
    assert not any(re.search(r"\bvdd\s*=", line) for line in lines if line.startswith(".param"))
    assert [line for line in lines if line.startswith("alterparam vcm")] == ["alterparam vcm = 1.1",
                                                                            "alterparam vcm = 1.187"]
    assert deck.count("write loop.raw") == 4 and deck.count("foreach state") == 2
    assert "v(xota.sa)={vcm - 0.5}" in deck and "v(xota.tail)={max(vcm - 1.05, 0.02)}" in deck


def test_each_loop_state_sets_every_parameter_that_a_state_alters():
    # the headroom bench repeats the states at each vcm, so no state may lean on the one before it
    deck = (ROOT / "benches" / "loop.sp").read_text()
    states = re.findall(r"(?ms)^\s*if \$state = \d+\n(.*?)^\s*end\n", deck)
    altered = [set(re.findall(r"alterparam (\w+) =", state)) for state in states]
    assert len(altered) == 4 and all(names == altered[0] for names in altered)


def test_headroom_open_loop_deck_prints_the_pair_at_each_level(tmp_path):
    deck = headroom.open_loop_deck([1100, 1200], "header.spice", netlist_file(tmp_path), sides())
    lines = deck.splitlines()
    assert [line for line in lines if line.startswith("alterparam vcm")] == ["alterparam vcm = 1.1",
                                                                            "alterparam vcm = 1.2"]
    assert deck.count("alterparam atvcm = 0") == 2 and deck.count("alterparam atvcm = 1") == 2
    # three levels in a foreach and one at vcm, each point
    assert re.findall(r"echo point (\d+)", deck) == ["1100", "1100", "1200", "1200"]
    assert deck.count("write ota_ol.raw") == 4
    resets = [index for index, line in enumerate(lines) if line.strip() == "reset"]
    assert len(resets) == 4
    for index in resets:
        assert lines[index + 1] == "op" and lines[index + 2].startswith("echo point ")
        assert lines[index + 3].startswith("print @m.xdut.")


# a whole run, with ngspice replaced by responses of known figures

LEVEL_GAINS_DB = (66.0, 65.0, 63.0, 67.0)


def ugf_at(mv):
    return 4.0 + (mv - 1100.5) * 0.01


def follower_margin_at(mv):
    return 45.0 + (1300.5 - mv) * 0.1


def alpha_probes(deck, alpha):
    """Printed operating-point lines that give alpha on both sides."""
    lines = []
    for side in sides():
        gms1, gm2 = otanets.side_probes(side)
        units = len(gms1) // 3
        values = [alpha * 2e-6 / units] * units + [0.0] * (2 * units)
        lines += [f"{probe} = {value:e}" for probe, value in zip(gms1, values)]
        lines += [f"{probe} = {2e-6 / len(gm2):e}" for probe in gm2]
    return "\n".join(lines)


class FakeNgspice:
    """Writes what the decks would: the open-loop responses and the four loops for each vcm."""

    def __init__(self, broken=None):
        self.broken = broken
        self.runs = 0

    def __call__(self, deck, folder):
        self.runs += 1
        if folder.name == "open_loop":
            values = [round(float(mv) * 1e3) for mv in re.findall(r"alterparam vcm = (\S+)", deck)]
            points = [(mv, index) for mv in values for index in range(len(LEVEL_GAINS_DB))]
            plots = [one_pole(LEVEL_GAINS_DB[index], ugf_at(mv) * 1e6) for mv, index in points]
            write_raw(folder / "ota_ol.raw", plots[:-1] if self.broken == "plots" else plots)
            blocks = [f"\npoint {mv}\n{alpha_probes(deck, 1.6)}" for mv, index in points]
            return "ngspice banner" + "".join(blocks[:-1] if self.broken == "blocks" else blocks)
        values = [round(float(mv) * 1e3) for mv in re.findall(r"alterparam vcm = (\S+)", deck)]
        runs = [plot for mv in values for plot in loop_runs(((78.4, 1.03e6), (follower_margin_at(mv), 3.69e6),
                                                              (86.8, 1.27e6), (50.2, 4.4e6)))]
        if self.broken == "garbled":
            (folder / "loop.raw").write_text("not a raw file\n")
        else:
            write_raw(folder / "loop.raw", runs)
        return ""


def run_bench(tmp_path, monkeypatch, capsys, broken=None):
    fake = FakeNgspice(broken)
    monkeypatch.setattr(headroom, "run_ngspice", fake)
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist_file(tmp_path)))
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VCM", "1.15")
    try:
        headroom.main()
    finally:
        printed = capsys.readouterr().out.splitlines()
    return fake, printed


def test_headroom_main_known_window(tmp_path, monkeypatch, capsys):
    fake, printed = run_bench(tmp_path, monkeypatch, capsys)
    notes, values = figures(printed)
    assert values == {"cm_headroom_mv": 49, "cm_low_mv": 1101, "cm_high_mv": 1300, "cm_low_row": 3, "cm_high_row": 5}
    assert fake.runs <= 2 * (1 + headroom.FINE_STEPS)
    assert notes[-1] == "* window 1101 mV to 1300 mV; below it misses ugf; above it misses phase_margin_follower"
    assert ("* vcm 1150 mV: dc_gain_db 63, alpha 1.6, ugf_mhz 4.495, pm_deg 78.4, pm_follower_deg 60.05, "
            "pm_test_deg 86.8: meets every row (lowest gain at out = 1.2 V)") in notes
    assert any(note.startswith("* vcm 1100 mV:") and "misses ugf (" in note for note in notes)


def test_headroom_main_reads_the_vcm_pin(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(headroom, "run_ngspice", FakeNgspice())
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist_file(tmp_path)))
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VCM", "1.25")
    headroom.main()
    values = figures(capsys.readouterr().out.splitlines())[1]
    assert (values["cm_headroom_mv"], values["cm_low_mv"], values["cm_high_mv"]) == (50, 1101, 1300)


@pytest.mark.parametrize("broken, error", [("plots", MeasureError), ("blocks", MeasureError), ("garbled", RawError)])
def test_headroom_main_broken_output_fails(broken, error, tmp_path, monkeypatch, capsys):
    with pytest.raises(error):
        run_bench(tmp_path, monkeypatch, capsys, broken)
    assert not any(re.match(r"^\w+ = ", line) for line in capsys.readouterr().out.splitlines())


def test_headroom_main_without_netlist_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "missing.spice"))
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(FileNotFoundError):
        headroom.main()
