"""gm/ID tables of the SKY130 core devices, from ngspice DC sweeps."""

import argparse
import concurrent.futures
import csv
import itertools
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19

WIDTH = 2.0
DIFFUSION = 0.29
DRAIN_AREA = WIDTH * DIFFUSION
DRAIN_PERIMETER = 2 * (WIDTH + DIFFUSION)

VGS_STOP = 1.8
VGS_STEP = 0.01
VGS_POINTS = 181
VDS_VALUES = (0.2, 0.5, 0.9)
VSB_VALUES = (0.0, 0.3)

DEVICES = {
    "nfet_01v8_lvt": ("n", (0.15, 0.5, 1.0, 2.0, 4.0)),
    "nfet_01v8": ("n", (0.15, 0.5, 1.0, 2.0, 4.0)),
    "pfet_01v8": ("p", (0.15, 0.5, 1.0, 2.0, 4.0)),
    "pfet_01v8_lvt": ("p", (0.35, 0.5, 1.0, 2.0, 4.0)),
}

CORNERS = {
    "tt": ("tt", 27.0),
    "ss_cold": ("ss", -40.0),
    "ss_hot": ("ss", 85.0),
    "ff_hot": ("ff", 85.0),
}

PARAMETERS = ("id", "gm", "gmbs", "gds", "vth", "vdsat", "cgg", "cgs", "cgd", "cdd")
COLUMNS = ("l", "vgs", "vds", "vsb") + PARAMETERS + ("gm_id", "id_w", "n", "n_wi")
FIGURES = (
    ("vgs", "V"),
    ("gm_id", "1/V"),
    ("n", ""),
    ("n_wi", ""),
    ("gds_id", "1/V"),
    ("vth", "V"),
    ("vdsat", "V"),
    ("cgg_w", "F/um"),
    ("cgs_w", "F/um"),
    ("cgd_w", "F/um"),
    ("ft", "Hz"),
)

MAX_JOBS = 2
PREFIX = "sky130_fd_pr__"
ERROR_PATTERN = re.compile(
    r"\berror\b|\bfatal\b|could not|can't|cannot|not found|unknown|singular"
    r"|too small|aborted|failed|no such",
    re.IGNORECASE,
)


class GmidError(Exception):
    pass


def thermal_voltage(temp_c):
    return BOLTZMANN * (temp_c + 273.15) / CHARGE


def device_name(device):
    name = device[len(PREFIX):] if device.startswith(PREFIX) else device
    if name not in DEVICES:
        raise GmidError(f"unknown device {device!r}, expected one of {', '.join(DEVICES)}")
    return name


def corner_name(corner):
    if corner not in CORNERS:
        raise GmidError(f"unknown corner {corner!r}, expected one of {', '.join(CORNERS)}")
    return corner


def model_library():
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    return root / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"


def instance_name(l_index, vds_index, vsb_index):
    return f"xl{l_index}d{vds_index}b{vsb_index}"


def vector_name(device, instance, parameter):
    return f"@m.{instance}.m{PREFIX}{device}[{parameter}]"


# Deck

def deck_text(device, corner, library, raw_name):
    polarity, lengths = DEVICES[device]
    process, temp = CORNERS[corner]
    lines = [
        f"* gm/ID sweep of {PREFIX}{device}, corner {corner}",
        f".lib {library} {process}",
        f".temp {temp:g}",
        "",
    ]

    # Bias sources
    # The PMOS deck is the NMOS deck turned upside down: the sources of every
    # device sit at ground, gate and drains go negative and the bulk positive.
    # The swept source then reads VSG, and the table stays in positive numbers.
    if polarity == "n":
        lines.append("vgs g 0 0")
        lines += [f"vds{j} d{j} 0 {vds:g}" for j, vds in enumerate(VDS_VALUES)]
        lines += [f"vsb{k} 0 b{k} {vsb:g}" for k, vsb in enumerate(VSB_VALUES)]
    else:
        lines.append("vgs 0 g 0")
        lines += [f"vds{j} 0 d{j} {vds:g}" for j, vds in enumerate(VDS_VALUES)]
        lines += [f"vsb{k} b{k} 0 {vsb:g}" for k, vsb in enumerate(VSB_VALUES)]
    lines.append("")

    # One device per length and bias
    # They share only ideal sources, so they don't load each other, and one
    # DC sweep covers the whole grid after a single model load.
    geometry = (f"w={WIDTH:g} ad={DRAIN_AREA:g} as={DRAIN_AREA:g} "
                f"pd={DRAIN_PERIMETER:g} ps={DRAIN_PERIMETER:g} nf=1")
    saves = []
    for i, length in enumerate(lengths):
        for j in range(len(VDS_VALUES)):
            for k in range(len(VSB_VALUES)):
                instance = instance_name(i, j, k)
                lines.append(f"{instance} d{j} g 0 b{k} {PREFIX}{device} l={length:g} {geometry}")
                saves.append(".save " + " ".join(
                    vector_name(device, instance, parameter) for parameter in PARAMETERS))
    lines.append("")
    lines += saves
    lines += [
        "",
        ".control",
        "set num_threads=1",
        "set filetype=binary",
        f"dc vgs 0 {VGS_STOP:g} {VGS_STEP:g}",
        f"write {raw_name}",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"


# Raw file

def read_raw(path):
    data = Path(path).read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise GmidError(f"{path}: no binary section, ngspice must write binary raw files")
    header = data[:marker].decode("ascii", errors="replace").splitlines()
    variables, points, names, flags = None, None, [], ""
    in_variables = False
    for line in header:
        if line.startswith("Flags:"):
            flags = line.split(":", 1)[1].strip()
        elif line.startswith("No. Variables:"):
            variables = int(line.split(":", 1)[1])
        elif line.startswith("No. Points:"):
            points = int(line.split(":", 1)[1])
        elif line.startswith("Variables:"):
            in_variables = True
        elif in_variables and line.strip():
            names.append(line.split()[1])
    if variables is None or points is None or len(names) != variables:
        raise GmidError(f"{path}: raw file header is incomplete")
    if "complex" in flags:
        raise GmidError(f"{path}: expected a real (DC) raw file, flags are {flags!r}")
    body = data[marker + len(b"Binary:\n"):]
    if len(body) < variables * points * 8:
        raise GmidError(f"{path}: raw file holds fewer than {points} points")
    values = np.frombuffer(body, dtype="<f8", count=variables * points).reshape(points, variables)
    vectors = {}
    for index, name in enumerate(names):
        match = re.search(r"@m\.[^\[\]]+\[\w+\]", name)
        vectors[match.group(0) if match else name] = values[:, index]
    vectors["sweep"] = values[:, 0]
    return vectors


def log_errors(text):
    return [line.strip() for line in text.splitlines() if ERROR_PATTERN.search(line)]


# Tables

def derive(rows, temp_c):
    """Add gm_id, id_w, n and n_wi to a dict of raw columns."""
    table = {name: np.asarray(rows[name], dtype=float) for name in ("l", "vgs", "vds", "vsb") + PARAMETERS}
    current = table["id"]
    if np.any(current <= 0):
        raise GmidError("drain current is zero or negative at some bias point")
    table["gm_id"] = table["gm"] / current
    table["id_w"] = current / WIDTH
    table["n"] = (table["gm"] + table["gmbs"]) / table["gm"]
    table["n_wi"] = np.empty_like(current)
    thermal = thermal_voltage(temp_c)
    for group in group_indices(table):
        table["n_wi"][group] = 1.0 / (thermal * table["gm_id"][group].max())
    return table


def group_indices(table):
    keys = np.stack([table["l"], table["vds"], table["vsb"]], axis=1)
    _, inverse = np.unique(keys, axis=0, return_inverse=True)
    return [np.flatnonzero(inverse.ravel() == index) for index in range(inverse.max() + 1)]


def check_table(table, source):
    length = len(table["id"])
    if length == 0:
        raise GmidError(f"{source}: table is empty")
    for name in COLUMNS:
        bad = np.flatnonzero(~np.isfinite(table[name]))
        if bad.size:
            raise GmidError(f"{source}: column {name} is nan or infinite in row {bad[0] + 1} "
                            f"({bad.size} rows in all)")


def write_table(table, path):
    check_table(table, path)
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        for row in zip(*(table[name] for name in COLUMNS)):
            writer.writerow(f"{value:.9g}" for value in row)


def read_table(path):
    path = Path(path)
    if not path.is_file():
        raise GmidError(f"no gm/ID table at {path}, run `python3 -m brosca.gmid generate` first")
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header is None:
            raise GmidError(f"{path}: table is empty")
        missing = [name for name in COLUMNS if name not in header]
        if missing:
            raise GmidError(f"{path}: missing columns {', '.join(missing)}")
        rows = []
        for number, row in enumerate(reader, start=2):
            if len(row) != len(header):
                raise GmidError(f"{path}:{number}: expected {len(header)} fields, found {len(row)}")
            try:
                rows.append([float(value) for value in row])
            except ValueError as error:
                raise GmidError(f"{path}:{number}: {error}") from None
    values = np.array(rows, dtype=float).reshape(-1, len(header))
    table = {name: values[:, header.index(name)] for name in COLUMNS}
    check_table(table, path)
    return table


_tables = {}


def load_table(device, corner, table_dir="build/gmid"):
    path = Path(table_dir) / f"{device_name(device)}_{corner_name(corner)}.csv"
    stamp = path.stat().st_mtime_ns if path.is_file() else None
    cached = _tables.get(path)
    if cached is None or cached[0] != stamp:
        cached = (stamp, read_table(path))
        _tables[path] = cached
    return cached[1]


# Query

def bracket(grid, value, name, unit):
    grid = np.unique(grid)
    close = np.flatnonzero(np.isclose(grid, value, rtol=0, atol=1e-9))
    if close.size:
        return [(grid[close[0]], 1.0)]
    if value < grid[0] or value > grid[-1]:
        raise GmidError(f"{name} = {value:g} {unit} is outside the table "
                        f"({grid[0]:g} to {grid[-1]:g} {unit})")
    upper = int(np.searchsorted(grid, value))
    low, high = grid[upper - 1], grid[upper]
    fraction = (value - low) / (high - low)
    return [(low, 1.0 - fraction), (high, fraction)]


def curve_figures(table, rows, id_w):
    order = rows[np.argsort(table["vgs"][rows])]
    density = table["id_w"][order]

    # Keep the current strictly rising with VGS, so that log(ID/W) is a usable
    # abscissa even where the bottom of the sweep sits on the numerical floor.
    keep = np.concatenate([[True], density[1:] > np.maximum.accumulate(density)[:-1]])
    order, density = order[keep], density[keep]
    if not density[0] <= id_w <= density[-1]:
        raise GmidError(f"ID/W = {id_w:g} A/um is outside the sweep "
                        f"({density[0]:.3g} to {density[-1]:.3g} A/um)")

    current = table["id"][order]
    columns = {
        "vgs": table["vgs"][order],
        "gm_id": table["gm_id"][order],
        "n": table["n"][order],
        "gds_id": table["gds"][order] / current,
        "vth": table["vth"][order],
        "vdsat": table["vdsat"][order],
        "cgg_w": table["cgg"][order] / WIDTH,
        "cgs_w": table["cgs"][order] / WIDTH,
        "cgd_w": table["cgd"][order] / WIDTH,
        "n_wi": table["n_wi"][order],
    }
    abscissa = np.log(density)
    return {name: float(np.interp(math.log(id_w), abscissa, values)) for name, values in columns.items()}


def query_table(table, l, id_w, vds=0.5, vsb=0.0):
    if id_w <= 0:
        raise GmidError(f"ID/W must be positive, got {id_w:g}")
    axes = [
        bracket(table["l"], l, "L", "um"),
        bracket(table["vds"], vds, "VDS", "V"),
        bracket(table["vsb"], vsb, "VSB", "V"),
    ]
    result = {}
    for (length, w_l), (drain, w_d), (body, w_b) in itertools.product(*axes):
        rows = np.flatnonzero((table["l"] == length) & (table["vds"] == drain) & (table["vsb"] == body))
        if rows.size == 0:
            raise GmidError(f"no sweep at L = {length:g} um, VDS = {drain:g} V, VSB = {body:g} V")
        weight = w_l * w_d * w_b
        for name, value in curve_figures(table, rows, id_w).items():
            result[name] = result.get(name, 0.0) + weight * value
    result["ft"] = result["gm_id"] * id_w / (2 * math.pi * result["cgg_w"])
    return result


def query(device, corner, l, id_w, vds=0.5, vsb=0.0, table_dir="build/gmid"):
    """Figures at current density id_w (A/um); for PMOS vgs, vds and vsb read VSG, VSD and VBS."""
    return query_table(load_table(device, corner, table_dir), l, id_w, vds, vsb)


# Generate

def run_deck(device, corner, work, library):
    stem = f"{device}_{corner}"
    deck = work / f"{stem}.cir"
    raw = work / f"{stem}.raw"
    log = work / f"{stem}.log"
    raw.unlink(missing_ok=True)
    deck.write_text(deck_text(device, corner, library, raw.name))

    start = time.monotonic()
    with open(log, "w") as handle:
        process = subprocess.run(["ngspice", "-b", deck.name], cwd=work, stdin=subprocess.DEVNULL,
                                 stdout=handle, stderr=subprocess.STDOUT)
    elapsed = time.monotonic() - start

    errors = log_errors(log.read_text(errors="replace"))
    if process.returncode != 0 or errors:
        detail = errors[0] if errors else f"exit status {process.returncode}"
        raise GmidError(f"ngspice failed on {deck} ({detail}), see {log}")
    if not raw.is_file():
        raise GmidError(f"ngspice wrote no raw file for {deck}, see {log}")
    vectors = read_raw(raw)
    raw.unlink()
    return vectors, elapsed


def sweep_table(device, corner, vectors):
    _, lengths = DEVICES[device]
    sweep = vectors["sweep"]
    expected = np.arange(VGS_POINTS) * VGS_STEP
    if sweep.size != VGS_POINTS or not np.allclose(np.abs(sweep), expected, atol=1e-6):
        raise GmidError(f"{device} {corner}: sweep has {sweep.size} points, expected {VGS_POINTS} "
                        f"from 0 to {VGS_STOP} V")

    columns = {name: [] for name in ("l", "vgs", "vds", "vsb") + PARAMETERS}
    for i, length in enumerate(lengths):
        for j, vds in enumerate(VDS_VALUES):
            for k, vsb in enumerate(VSB_VALUES):
                instance = instance_name(i, j, k)
                columns["l"].append(np.full(VGS_POINTS, length))
                columns["vgs"].append(expected)
                columns["vds"].append(np.full(VGS_POINTS, vds))
                columns["vsb"].append(np.full(VGS_POINTS, vsb))
                for parameter in PARAMETERS:
                    name = vector_name(device, instance, parameter)
                    if name not in vectors:
                        raise GmidError(f"{device} {corner}: ngspice did not save {name}")
                    columns[parameter].append(vectors[name])
    rows = {name: np.concatenate(parts) for name, parts in columns.items()}

    # Sign conventions
    # ngspice reports cgs and cgd as dQg/dVs and dQg/dVd, which are negative,
    # so they are flipped to the usual positive Cgs and Cgd. The PMOS current,
    # threshold and saturation voltage are kept as magnitudes.
    rows["cgs"] = -rows["cgs"]
    rows["cgd"] = -rows["cgd"]
    for name in ("id", "vth", "vdsat"):
        rows[name] = np.abs(rows[name])
    return rows


def generate(out, jobs=MAX_JOBS):
    if not 1 <= jobs <= MAX_JOBS:
        raise GmidError(f"jobs must be 1 or {MAX_JOBS}, got {jobs}")
    if shutil.which("ngspice") is None:
        raise GmidError("ngspice is not on the PATH")
    library = model_library()
    if not library.is_file():
        raise GmidError(f"SKY130 model library not found at {library}")

    out = Path(out)
    work = out / "work"
    work.mkdir(parents=True, exist_ok=True)
    (work / ".spiceinit").write_text(SPICEINIT)

    runs = [(device, corner) for device in DEVICES for corner in CORNERS]
    start = time.monotonic()
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(run_deck, device, corner, work, library): (device, corner)
                   for device, corner in runs}
        try:
            for future in concurrent.futures.as_completed(futures):
                device, corner = futures[future]
                vectors, elapsed = future.result()
                rows = sweep_table(device, corner, vectors)
                table = derive(rows, CORNERS[corner][1])
                path = out / f"{device}_{corner}.csv"
                try:
                    write_table(table, path)
                except GmidError:
                    path.unlink(missing_ok=True)
                    raise
                print(f"{path}: {len(table['id'])} rows, ngspice {elapsed:.1f} s", flush=True)
        except BaseException:
            for pending in futures:
                pending.cancel()
            raise
    print(f"{len(runs)} tables in {time.monotonic() - start:.1f} s")


# Summary

SUMMARY_VDS = 0.5
SLOPE_LENGTHS = (0.5, 1.0, 2.0)
NMOS_DENSITIES = (0.1e-6, 0.5e-6)
PMOS_LENGTHS = (0.5, 1.0)
PMOS_DENSITIES = (0.1e-6, 1e-6)


def markdown_table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return lines


def summary_text(table_dir):
    slope_rows, nmos_rows, pmos_rows = [], [], []
    for corner in CORNERS:
        for length in SLOPE_LENGTHS:
            figures = {(vsb, density): query("nfet_01v8_lvt", corner, length, density, SUMMARY_VDS, vsb, table_dir)
                       for vsb in VSB_VALUES for density in NMOS_DENSITIES}
            slope_rows.append([corner, f"{length:g}"]
                              + [f"{figures[(vsb, NMOS_DENSITIES[0])]['n_wi']:.3f}" for vsb in VSB_VALUES])
            nmos_rows.append([corner, f"{length:g}"]
                             + [f"{figures[(vsb, density)]['vgs']:.3f}"
                                for vsb in VSB_VALUES for density in NMOS_DENSITIES])
    for device in ("pfet_01v8", "pfet_01v8_lvt"):
        for corner in CORNERS:
            for length in PMOS_LENGTHS:
                pmos_rows.append([device, corner, f"{length:g}"]
                                 + [f"{query(device, corner, length, density, SUMMARY_VDS, 0.0, table_dir)['vgs']:.3f}"
                                    for density in PMOS_DENSITIES])

    lines = [
        "# gm/ID summary",
        "",
        "These figures come from the tables that `python3 -m brosca.gmid generate` writes next to this file.",
        f"Every device in the sweeps is {WIDTH:g} um wide with one finger, and every figure here is read "
        f"at VDS = {SUMMARY_VDS:g} V (VSD for the PMOS).",
        "The corners are tt (27 C), ss_cold (ss, -40 C), ss_hot (ss, 85 C) and ff_hot (ff, 85 C).",
        "",
        "## Weak-inversion slope factor of nfet_01v8_lvt",
        "",
        "The slope factor is 1/(UT max(gm/ID)) over the VGS sweep at each length and bias.",
        "",
    ]
    lines += markdown_table(["corner", "L (um)"] + [f"n, VSB = {vsb:g} V" for vsb in VSB_VALUES], slope_rows)
    lines += [
        "",
        "## VGS of nfet_01v8_lvt",
        "",
    ]
    lines += markdown_table(["corner", "L (um)"]
                            + [f"VGS (V), VSB = {vsb:g} V, {density * 1e6:g} uA/um"
                               for vsb in VSB_VALUES for density in NMOS_DENSITIES], nmos_rows)
    lines += [
        "",
        "## VSG of pfet_01v8 and pfet_01v8_lvt",
        "",
        "These are read at VBS = 0. The ss_cold rows set the input common-mode headroom of the OTA "
        "at 1.62 V and -40 C.",
        "",
    ]
    lines += markdown_table(["device", "corner", "L (um)"]
                            + [f"VSG (V), {density * 1e6:g} uA/um" for density in PMOS_DENSITIES], pmos_rows)
    lines += [
        "",
        "Note that ngspice's cgg, cgs and cgd for BSIM4 are the intrinsic capacitances without the "
        "overlap terms, so the tables' ft is higher than a layout will give.",
        "",
    ]
    return "\n".join(lines)


def write_summary(table_dir, out=None):
    out = Path(out) if out else Path(table_dir) / "summary.md"
    text = summary_text(table_dir)
    out.write_text(text)
    return out, text


# Command line

def format_figures(figures):
    lines = []
    for name, unit in FIGURES:
        lines.append(f"{name:8s} {figures[name]:12.4g} {unit}".rstrip())
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m brosca.gmid", description="SKY130 gm/ID tables")
    commands = parser.add_subparsers(dest="command", required=True)

    generate_parser = commands.add_parser("generate", help="run the ngspice sweeps and write the tables")
    generate_parser.add_argument("--out", default="build/gmid")
    generate_parser.add_argument("--jobs", type=int, default=MAX_JOBS, help="ngspice runs at once (1 or 2)")

    query_parser = commands.add_parser("query", help="figures of one device at a current density")
    query_parser.add_argument("device")
    query_parser.add_argument("corner")
    query_parser.add_argument("--l", type=float, required=True, help="length (um)")
    query_parser.add_argument("--id-w", type=float, required=True, help="drain current per width (A/um)")
    query_parser.add_argument("--vds", type=float, default=0.5, help="VDS, or VSD for PMOS (V)")
    query_parser.add_argument("--vsb", type=float, default=0.0, help="VSB, or VBS for PMOS (V)")
    query_parser.add_argument("--tables", default="build/gmid")

    summary_parser = commands.add_parser("summary", help="write summary.md next to the tables")
    summary_parser.add_argument("--tables", default="build/gmid")
    summary_parser.add_argument("--out", default=None)

    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "generate":
            generate(arguments.out, arguments.jobs)
        elif arguments.command == "query":
            device = device_name(arguments.device)
            figures = query(device, arguments.corner, arguments.l, arguments.id_w,
                            arguments.vds, arguments.vsb, arguments.tables)
            mirrored = " (PMOS: vgs is VSG, VDS is VSD, VSB is VBS)" if DEVICES[device][0] == "p" else ""
            print(f"{device} {arguments.corner}, L = {arguments.l:g} um, ID/W = {arguments.id_w:g} A/um, "
                  f"VDS = {arguments.vds:g} V, VSB = {arguments.vsb:g} V{mirrored}")
            print(format_figures(figures))
        else:
            path, text = write_summary(arguments.tables, arguments.out)
            print(text)
            print(f"wrote {path}")
    except GmidError as error:
        print(f"gmid: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
