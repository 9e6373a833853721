import math
import os
import stat

import numpy as np
import pytest

from brosca import gmid

SLOPE = 1.35
BODY_SLOPE = 1.2
TEMP = 27.0
THERMAL = gmid.thermal_voltage(TEMP)
SPECIFIC_CURRENT = 2e-6
CGG_PER_LENGTH = 8e-15


def threshold(length, vsb):
    return 0.45 + 0.05 / length + 0.1 * vsb


def synthetic_rows(lengths=(0.5, 1.0, 2.0), vds_values=(0.5,), vsb_values=(0.0, 0.3), current_scale=1.0):
    """EKV-style device: exponential ID(VGS) with slope factor SLOPE in weak inversion."""
    vgs = np.arange(gmid.VGS_POINTS) * gmid.VGS_STEP
    parts = {name: [] for name in ("l", "vgs", "vds", "vsb") + gmid.PARAMETERS}
    for length in lengths:
        for vds in vds_values:
            for vsb in vsb_values:
                vth = threshold(length, vsb)
                x = (vgs - vth) / (2 * SLOPE * THERMAL)
                soft = np.log1p(np.exp(x))
                current = current_scale * SPECIFIC_CURRENT * soft**2
                gm = current_scale * SPECIFIC_CURRENT * soft / (1 + np.exp(-x)) / (SLOPE * THERMAL)
                cgg = np.full_like(vgs, CGG_PER_LENGTH * length)
                columns = {
                    "l": np.full_like(vgs, length),
                    "vgs": vgs,
                    "vds": np.full_like(vgs, vds),
                    "vsb": np.full_like(vgs, vsb),
                    "id": current,
                    "gm": gm,
                    "gmbs": (BODY_SLOPE - 1) * gm,
                    "gds": gm / 50,
                    "vth": np.full_like(vgs, vth),
                    "vdsat": 2 * SLOPE * THERMAL + 0.5 * np.maximum(vgs - vth, 0),
                    "cgg": cgg,
                    "cgs": 0.6 * cgg,
                    "cgd": 0.1 * cgg,
                    "cdd": 0.05 * cgg,
                }
                for name, values in columns.items():
                    parts[name].append(values)
    return {name: np.concatenate(values) for name, values in parts.items()}


def write_synthetic(directory, device="nfet_01v8_lvt", corner="tt", **options):
    table = gmid.derive(synthetic_rows(**options), TEMP)
    path = directory / f"{device}_{corner}.csv"
    gmid.write_table(table, path)
    return path


# Derived figures

def test_weak_inversion_slope_factor_is_recovered():
    table = gmid.derive(synthetic_rows(), TEMP)
    assert np.allclose(table["n_wi"], SLOPE, rtol=0.01)


def test_body_slope_factor_column():
    table = gmid.derive(synthetic_rows(), TEMP)
    assert np.allclose(table["n"], BODY_SLOPE, rtol=1e-9)


def test_current_density_is_per_micron():
    single = gmid.derive(synthetic_rows(), TEMP)
    double = gmid.derive(synthetic_rows(current_scale=2.0), TEMP)
    assert np.allclose(single["id_w"], single["id"] / gmid.WIDTH)
    assert np.allclose(double["id_w"], 2 * single["id_w"])


def test_nonpositive_current_is_refused():
    rows = synthetic_rows()
    rows["id"][5] = 0.0
    with pytest.raises(gmid.GmidError, match="zero or negative"):
        gmid.derive(rows, TEMP)


# Interpolation

def test_query_reads_slope_factors(tmp_path):
    write_synthetic(tmp_path)
    figures = gmid.query("nfet_01v8_lvt", "tt", 1.0, 1e-10, table_dir=tmp_path)
    assert figures["n_wi"] == pytest.approx(SLOPE, rel=0.01)
    assert figures["n"] == pytest.approx(BODY_SLOPE, rel=0.01)
    assert figures["gm_id"] == pytest.approx(1 / (SLOPE * THERMAL), rel=0.01)


def test_factor_of_two_in_current_shows_in_vgs(tmp_path):
    write_synthetic(tmp_path)
    low = gmid.query("nfet_01v8_lvt", "tt", 1.0, 1e-10, table_dir=tmp_path)
    high = gmid.query("nfet_01v8_lvt", "tt", 1.0, 2e-10, table_dir=tmp_path)
    assert high["vgs"] - low["vgs"] == pytest.approx(SLOPE * THERMAL * math.log(2), rel=0.01)


def test_doubled_current_table_shifts_vgs(tmp_path):
    single = gmid.derive(synthetic_rows(), TEMP)
    double = gmid.derive(synthetic_rows(current_scale=2.0), TEMP)
    shift = (gmid.query_table(single, 1.0, 1e-10)["vgs"]
             - gmid.query_table(double, 1.0, 1e-10)["vgs"])
    assert shift == pytest.approx(SLOPE * THERMAL * math.log(2), rel=0.01)


def test_interpolation_is_logarithmic_in_current(tmp_path):
    table = gmid.derive(synthetic_rows(), TEMP)
    rows = np.flatnonzero((table["l"] == 1.0) & (table["vsb"] == 0.0))
    first, second = rows[10], rows[11]
    middle = math.sqrt(table["id_w"][first] * table["id_w"][second])
    figures = gmid.query_table(table, 1.0, middle)
    assert figures["vgs"] == pytest.approx(0.5 * (table["vgs"][first] + table["vgs"][second]), abs=1e-12)


def test_figures_at_a_table_point(tmp_path):
    table = gmid.derive(synthetic_rows(), TEMP)
    row = np.flatnonzero((table["l"] == 2.0) & (table["vsb"] == 0.3))[120]
    figures = gmid.query_table(table, 2.0, table["id_w"][row], vds=0.5, vsb=0.3)
    assert figures["vgs"] == pytest.approx(table["vgs"][row], abs=1e-9)
    assert figures["cgg_w"] == pytest.approx(CGG_PER_LENGTH * 2.0 / gmid.WIDTH)
    assert figures["cgs_w"] == pytest.approx(0.6 * CGG_PER_LENGTH * 2.0 / gmid.WIDTH)
    assert figures["gds_id"] == pytest.approx(table["gds"][row] / table["id"][row], rel=1e-9)
    assert figures["ft"] == pytest.approx(table["gm"][row] / (2 * math.pi * table["cgg"][row]), rel=1e-9)


def test_interpolation_between_lengths_and_body_bias():
    table = gmid.derive(synthetic_rows(), TEMP)
    density = 1e-10
    at = {(length, vsb): gmid.query_table(table, length, density, vsb=vsb)["vgs"]
          for length in (0.5, 1.0) for vsb in (0.0, 0.3)}
    between_lengths = gmid.query_table(table, 0.75, density)["vgs"]
    assert between_lengths == pytest.approx(0.5 * (at[(0.5, 0.0)] + at[(1.0, 0.0)]), abs=1e-12)
    between_bias = gmid.query_table(table, 0.5, density, vsb=0.1)["vgs"]
    expected = at[(0.5, 0.0)] + (at[(0.5, 0.3)] - at[(0.5, 0.0)]) / 3
    assert between_bias == pytest.approx(expected, abs=1e-12)


@pytest.mark.parametrize("arguments, message", [
    ({"l": 8.0, "id_w": 1e-7}, "L = 8 um is outside"),
    ({"l": 1.0, "id_w": 1e-7, "vds": 0.9}, "VDS = 0.9 V is outside"),
    ({"l": 1.0, "id_w": 1.0}, "outside the sweep"),
    ({"l": 1.0, "id_w": -1e-7}, "must be positive"),
])
def test_query_outside_the_table_fails(arguments, message):
    table = gmid.derive(synthetic_rows(), TEMP)
    with pytest.raises(gmid.GmidError, match=message):
        gmid.query_table(table, **arguments)


# Table files

def test_table_round_trip(tmp_path):
    path = write_synthetic(tmp_path)
    table = gmid.read_table(path)
    original = gmid.derive(synthetic_rows(), TEMP)
    for name in gmid.COLUMNS:
        assert np.allclose(table[name], original[name], rtol=1e-8, atol=0)


def test_missing_table_fails(tmp_path):
    with pytest.raises(gmid.GmidError, match="no gm/ID table at .*nfet_01v8_tt.csv"):
        gmid.query("nfet_01v8", "tt", 1.0, 1e-7, table_dir=tmp_path)


def test_missing_table_fails_on_the_command_line(tmp_path, capsys):
    status = gmid.main(["query", "pfet_01v8", "ss_cold", "--l", "1", "--id-w", "1e-7",
                        "--tables", str(tmp_path)])
    assert status == 1
    assert "no gm/ID table at" in capsys.readouterr().err


def test_table_with_nan_fails(tmp_path):
    path = write_synthetic(tmp_path)
    lines = path.read_text().splitlines()
    fields = lines[7].split(",")
    fields[gmid.COLUMNS.index("gm")] = "nan"
    lines[7] = ",".join(fields)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(gmid.GmidError, match="column gm is nan or infinite in row 7"):
        gmid.query("nfet_01v8_lvt", "tt", 1.0, 1e-7, table_dir=tmp_path)


def test_nan_is_not_written(tmp_path):
    table = gmid.derive(synthetic_rows(), TEMP)
    table["cgd"][3] = np.nan
    with pytest.raises(gmid.GmidError, match="column cgd"):
        gmid.write_table(table, tmp_path / "bad.csv")


def test_empty_table_fails(tmp_path):
    path = tmp_path / "nfet_01v8_lvt_tt.csv"
    path.write_text(",".join(gmid.COLUMNS) + "\n")
    with pytest.raises(gmid.GmidError, match="table is empty"):
        gmid.read_table(path)


def test_unknown_names_fail():
    with pytest.raises(gmid.GmidError, match="unknown device"):
        gmid.device_name("nokit_nfet")
    with pytest.raises(gmid.GmidError, match="unknown corner"):
        gmid.corner_name("sf")


def test_full_device_name_is_accepted():
    assert gmid.device_name("sky130_fd_pr__nfet_01v8_lvt") == "nfet_01v8_lvt"


# Summary

def test_summary_reports_the_slope_factor(tmp_path):
    for device in ("nfet_01v8_lvt", "pfet_01v8", "pfet_01v8_lvt"):
        for corner in gmid.CORNERS:
            write_synthetic(tmp_path, device, corner)
    path, text = gmid.write_summary(tmp_path)
    assert path == tmp_path / "summary.md"
    slope_rows = [line for line in text.splitlines() if line.startswith("| ss_cold | 1 |")]
    slope_factors = [float(cell) for cell in slope_rows[0].strip("| ").split(" | ")[2:]]
    assert slope_factors == pytest.approx([SLOPE, SLOPE], rel=0.01)
    assert text.count("| pfet_01v8_lvt |") == 8


# Decks and ngspice output

def test_deck_for_pmos():
    text = gmid.deck_text("pfet_01v8_lvt", "ss_cold", "/kit/sky130.lib.spice", "out.raw")
    lines = text.splitlines()
    devices = [line for line in lines if line.startswith("x")]
    assert len(devices) == 5 * len(gmid.VDS_VALUES) * len(gmid.VSB_VALUES)
    assert all(all(f" {name}=" in line for name in ("ad", "as", "pd", "ps", "nf")) for line in devices)
    assert not any(" l=0.15 " in line for line in devices)
    assert any(" l=0.35 " in line for line in devices)
    assert ".lib /kit/sky130.lib.spice ss" in lines
    assert ".temp -40" in lines
    assert "vgs 0 g 0" in lines
    assert "vsb1 b1 0 0.3" in lines
    assert "set num_threads=1" in lines
    assert "@m.xl0d0b0.msky130_fd_pr__pfet_01v8_lvt[gm]" in text
    assert "dc vgs 0 1.8 0.01" in lines


def test_deck_for_nmos():
    text = gmid.deck_text("nfet_01v8_lvt", "ff_hot", "/kit/sky130.lib.spice", "out.raw")
    lines = text.splitlines()
    assert ".lib /kit/sky130.lib.spice ff" in lines
    assert ".temp 85" in lines
    assert "vgs g 0 0" in lines
    assert "vsb1 0 b1 0.3" in lines
    assert any(line.startswith("xl0d0b0 d0 g 0 b0 sky130_fd_pr__nfet_01v8_lvt l=0.15 ") for line in lines)


def test_log_errors():
    clean = "Note: Compatibility modes selected: hs a\nNo. of Data Rows : 181\n"
    assert gmid.log_errors(clean) == []
    broken = clean + "Error: unknown subckt: xl0d0b0 d0 g 0 b0 nokit_nfet\n"
    assert gmid.log_errors(broken) == ["Error: unknown subckt: xl0d0b0 d0 g 0 b0 nokit_nfet"]
    assert gmid.log_errors("doAnalyses: TRAN:  Timestep too small\n")


def write_raw(path, names, values, points=None):
    header = [
        "Title: synthetic",
        "Date: none",
        "Plotname: DC transfer characteristic",
        "Flags: real",
        f"No. Variables: {len(names)}",
        f"No. Points: {values.shape[0] if points is None else points}",
        "Variables:",
    ]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + values.astype("<f8").tobytes())


def test_read_raw(tmp_path):
    names = ["v(v-sweep)", "i(@m.xl0d0b0.msky130_fd_pr__nfet_01v8[id])", "@m.xl0d0b0.msky130_fd_pr__nfet_01v8[gm]"]
    values = np.array([[0.0, 1e-12, 3e-11], [0.01, 2e-12, 6e-11]])
    write_raw(tmp_path / "a.raw", names, values)
    vectors = gmid.read_raw(tmp_path / "a.raw")
    assert np.array_equal(vectors["sweep"], values[:, 0])
    assert np.array_equal(vectors["@m.xl0d0b0.msky130_fd_pr__nfet_01v8[id]"], values[:, 1])
    assert np.array_equal(vectors["@m.xl0d0b0.msky130_fd_pr__nfet_01v8[gm]"], values[:, 2])


def test_truncated_raw_fails(tmp_path):
    values = np.zeros((2, 2))
    write_raw(tmp_path / "a.raw", ["v(v-sweep)", "x"], values, points=3)
    with pytest.raises(gmid.GmidError, match="fewer than 3 points"):
        gmid.read_raw(tmp_path / "a.raw")


def fake_tools(tmp_path, monkeypatch, script):
    tools = tmp_path / "bin"
    tools.mkdir()
    ngspice = tools / "ngspice"
    ngspice.write_text("#!/bin/sh\n" + script)
    ngspice.chmod(ngspice.stat().st_mode | stat.S_IXUSR)
    library = tmp_path / "pdk" / "sky130A" / "libs.tech" / "combined"
    library.mkdir(parents=True)
    (library / "sky130.lib.spice").write_text("* empty\n")
    monkeypatch.setenv("PATH", str(tools) + os.pathsep + os.environ["PATH"])
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))


def test_generate_fails_when_ngspice_prints_an_error(tmp_path, monkeypatch):
    fake_tools(tmp_path, monkeypatch, "echo 'Error: could not find a valid modelname'\nexit 0\n")
    with pytest.raises(gmid.GmidError, match="ngspice failed on .*could not find"):
        gmid.generate(tmp_path / "out", jobs=1)
    assert not list((tmp_path / "out").glob("*.csv"))


def test_generate_fails_on_exit_status(tmp_path, monkeypatch):
    fake_tools(tmp_path, monkeypatch, "exit 1\n")
    assert gmid.main(["generate", "--out", str(tmp_path / "out"), "--jobs", "1"]) == 1


def test_generate_fails_without_a_raw_file(tmp_path, monkeypatch):
    fake_tools(tmp_path, monkeypatch, "echo 'No. of Data Rows : 181'\n")
    with pytest.raises(gmid.GmidError, match="no raw file"):
        gmid.generate(tmp_path / "out", jobs=1)


def test_generate_fails_without_the_kit(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(gmid.GmidError, match="model library not found|ngspice is not on the PATH"):
        gmid.generate(tmp_path / "out", jobs=1)


def test_generate_limits_jobs(tmp_path):
    with pytest.raises(gmid.GmidError, match="jobs must be"):
        gmid.generate(tmp_path / "out", jobs=3)
