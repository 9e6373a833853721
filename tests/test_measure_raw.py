import re

import numpy as np
import pytest

from brosca.measure import RawError, VectorNotFound, find_plot, read_raw

RESISTANCE = 1e3
CAPACITANCE = 1e-9
TAU = RESISTANCE * CAPACITANCE
STEP_START = 1e-6
STEP_RISE = 10e-9


def ramp_response(time):
    """Exact RC output for the 0 to 1 V input ramp of rc.sp."""
    time = np.asarray(time, dtype=float)
    out = np.zeros_like(time)
    rising = (time > STEP_START) & (time <= STEP_START + STEP_RISE)
    elapsed = time[rising] - STEP_START
    out[rising] = (elapsed - TAU * (1 - np.exp(-elapsed / TAU))) / STEP_RISE
    after = time > STEP_START + STEP_RISE
    scale = TAU / STEP_RISE * np.expm1(STEP_RISE / TAU)
    out[after] = 1 - scale * np.exp(-(time[after] - STEP_START) / TAU)
    return out


def low_pass(freq):
    return 1 / (1 + 2j * np.pi * freq * TAU)


def write_copy(tmp_path, name, data):
    path = tmp_path / name
    path.write_bytes(data)
    return path


# good files

@pytest.mark.parametrize("name", ["rc_bin.raw", "rc_ascii.raw"])
def test_reads_both_plots(raw_cases, name):
    plots = read_raw(raw_cases / name)
    assert [plot.plotname for plot in plots] == ["Transient Analysis", "AC Analysis"]
    tran, ac = plots
    assert tran.flags == ("real",)
    assert ac.flags == ("complex",)
    assert tran.names == ["time", "v(in)", "v(out)", "i(vin)"]
    assert ac.names == ["frequency", "v(in)", "v(out)", "i(vin)"]
    assert tran.title.lower().startswith("rc low-pass step")
    assert len(tran.scale) > 200
    assert len(ac.scale) == 51
    assert tran.scale is tran.get("TIME")
    assert ac.scale.dtype == float
    assert ac.get("v(out)").dtype == complex
    assert all(len(vector) == len(tran.scale) for vector in tran.vectors.values())
    assert tran.types["i(vin)"] == "current"


def test_binary_and_ascii_agree(raw_cases):
    binary = read_raw(raw_cases / "rc_bin.raw")
    ascii_ = read_raw(raw_cases / "rc_ascii.raw")
    for plot_b, plot_a in zip(binary, ascii_):
        for name in plot_b.names:
            np.testing.assert_allclose(plot_a.get(name), plot_b.get(name), rtol=1e-13, atol=1e-300)


def test_batch_writer_matches_write_command(raw_cases):
    batch = read_raw(raw_cases / "rc_batch.raw")
    assert [plot.plotname for plot in batch] == ["AC Analysis", "Transient Analysis"]
    binary = read_raw(raw_cases / "rc_bin.raw")
    for kind in ("ac", "tran"):
        for name in ("v(out)", "i(vin)"):
            np.testing.assert_allclose(
                find_plot(batch, kind).get(name), find_plot(binary, kind).get(name), rtol=1e-12, atol=1e-18
            )
    assert find_plot(batch, "ac").scale.dtype == float


@pytest.mark.parametrize("name", ["rc_bin.raw", "rc_ascii.raw", "rc_batch.raw"])
def test_values_match_rc_theory(raw_cases, name):
    plots = read_raw(raw_cases / name)
    ac = find_plot(plots, "ac")
    np.testing.assert_allclose(ac.get("v(out)"), low_pass(ac.scale), rtol=1e-9)
    tran = find_plot(plots, "tran")
    assert np.max(np.abs(tran.get("v(out)") - ramp_response(tran.scale))) < 1e-4
    assert tran.scale[-1] == pytest.approx(6e-6)


def test_missing_vector_names_the_ones_present(raw_cases):
    tran = find_plot(read_raw(raw_cases / "rc_bin.raw"), "tran")
    with pytest.raises(VectorNotFound) as error:
        tran.get("v(vout)")
    message = str(error.value)
    assert "v(vout)" in message
    assert "v(out)" in message and "i(vin)" in message and "time" in message


def test_find_plot_needs_exactly_one_match(raw_cases):
    plots = read_raw(raw_cases / "rc_bin.raw")
    with pytest.raises(RawError, match="found 0"):
        find_plot(plots, "noise")
    with pytest.raises(RawError, match="found 2"):
        find_plot(plots + plots, "ac")


# broken files

def test_missing_file(tmp_path):
    with pytest.raises(RawError, match="cannot read"):
        read_raw(tmp_path / "nothing.raw")


@pytest.mark.parametrize("content", [b"", b"\n\n  \n"])
def test_empty_file(tmp_path, content):
    path = write_copy(tmp_path, "empty.raw", content)
    with pytest.raises(RawError, match="empty") as error:
        read_raw(path)
    assert str(path) in str(error.value)


@pytest.mark.parametrize("name", ["rc_bin.raw", "rc_ascii.raw", "rc_batch.raw"])
@pytest.mark.parametrize("keep", [0.1, 0.3, 0.6, 0.95])
def test_truncated_file(raw_cases, tmp_path, name, keep):
    data = (raw_cases / name).read_bytes()
    path = write_copy(tmp_path, "cut.raw", data[: int(len(data) * keep)])
    with pytest.raises(RawError) as error:
        read_raw(path)
    assert str(path) in str(error.value)
    assert "truncated" in str(error.value) or "ends inside" in str(error.value)


def test_truncated_by_one_byte(raw_cases, tmp_path):
    for name in ("rc_bin.raw", "rc_ascii.raw"):
        data = (raw_cases / name).read_bytes().rstrip(b"\n")
        path = write_copy(tmp_path, name, data[:-1])
        with pytest.raises(RawError, match="truncated"):
            read_raw(path)


def test_truncated_at_point_boundary(raw_cases, tmp_path):
    data = (raw_cases / "rc_bin.raw").read_bytes()
    ac_point_bytes = 4 * 2 * 8
    path = write_copy(tmp_path, "cut.raw", data[: len(data) - 3 * ac_point_bytes])
    with pytest.raises(RawError, match="No. Points is 51 but the file holds 48 complete points"):
        read_raw(path)


def test_truncated_after_header(raw_cases, tmp_path):
    data = (raw_cases / "rc_bin.raw").read_bytes()
    end = data.index(b"Binary:\n") + len(b"Binary:\n")
    path = write_copy(tmp_path, "cut.raw", data[:end])
    with pytest.raises(RawError, match="holds 0 complete points"):
        read_raw(path)


GARBLED_HEADERS = [
    (b"No. Points: 51", b"No. Points: 5l", "bad number '5l' in No. Points"),
    (b"Flags: complex", b"Flags: complicated", "unknown flags complicated"),
    (b"No. Variables: 4\n", b"", "header field missing"),
    (b"Plotname: AC Analysis\n", b"", "header field missing: 'Plotname:'"),
    (b"No. Points: 51", b"No. Pts: 51", "unknown header field"),
    (b"\t2\tv(out)\tvoltage", b"\t7\tv(out)\tvoltage", "bad variable line"),
    (b"Plotname: AC Analysis", b"Plot\x00\xff\xfe: AC", "not text"),
]


@pytest.mark.parametrize("name", ["rc_bin.raw", "rc_ascii.raw"])
@pytest.mark.parametrize("good, bad, message", GARBLED_HEADERS)
def test_garbled_header(raw_cases, tmp_path, name, good, bad, message):
    data = (raw_cases / name).read_bytes()
    start = data.index(b"Plotname: AC Analysis")
    assert good in data[start - 200:], "the case file no longer holds the text this test edits"
    data = data.replace(good, bad)
    path = write_copy(tmp_path, "garbled.raw", data)
    with pytest.raises(RawError, match=re.escape(message)):
        read_raw(path)


def test_more_points_claimed_than_written(raw_cases, tmp_path):
    data = (raw_cases / "rc_bin.raw").read_bytes().replace(b"No. Points: 51", b"No. Points: 52")
    path = write_copy(tmp_path, "long.raw", data)
    with pytest.raises(RawError, match="truncated"):
        read_raw(path)


@pytest.mark.parametrize("name", ["rc_bin.raw", "rc_ascii.raw"])
def test_fewer_points_claimed_than_written(raw_cases, tmp_path, name):
    data = (raw_cases / name).read_bytes().replace(b"No. Points: 51", b"No. Points: 50")
    path = write_copy(tmp_path, "short.raw", data)
    with pytest.raises(RawError, match="unexpected data after plot 2|more values than No. Points"):
        read_raw(path)


def test_bad_number_in_ascii_values(raw_cases, tmp_path):
    data = (raw_cases / "rc_ascii.raw").read_bytes()
    start = data.index(b"Values:\n", data.index(b"AC Analysis"))
    line_end = data.index(b"\n", start + 20)
    data = data[:line_end] + b"x" + data[line_end:]
    path = write_copy(tmp_path, "bad.raw", data)
    with pytest.raises(RawError, match="bad number"):
        read_raw(path)


def test_non_finite_value(raw_cases, tmp_path):
    data = (raw_cases / "rc_ascii.raw").read_bytes()
    start = data.index(b"Values:\n")
    second_line = data.index(b"\n", start + 8) + 1
    line_end = data.index(b"\n", second_line)
    data = data[:second_line] + b"\tnan" + data[line_end:]
    path = write_copy(tmp_path, "nan.raw", data)
    with pytest.raises(RawError, match="non-finite value in 'v\\(in\\)' at point 0"):
        read_raw(path)


def test_junk_after_last_plot(raw_cases, tmp_path):
    data = (raw_cases / "rc_bin.raw").read_bytes() + b"\x01\x02garbage"
    path = write_copy(tmp_path, "junk.raw", data)
    with pytest.raises(RawError, match="unexpected data after plot 2"):
        read_raw(path)
