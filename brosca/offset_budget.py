"""Input offset budget of brosca_ota: each device's threshold mismatch times the follower's sensitivity to it.

The OTA runs as a unity follower at vcm, at typical. A 1 mV source in series with one gate at a time gives the
output shift, and the kit's threshold mismatch coefficient over the square root of the gate area gives each
device's sigma. The sum of squares is the threshold part of the offset sigma; the offset bench's mismatch
samples hold the rest (current factor, capacitors).
"""

import argparse
import math
import os
import re
import tempfile
from pathlib import Path

from brosca.bench.common import VCM
from brosca.bench.common import run_ngspice

ROOT = Path(__file__).resolve().parent.parent
# sw_mm_vth0 of the kit's models, in mV um
THRESHOLD_MISMATCH = {
    "sky130_fd_pr__nfet_01v8_lvt": 5.456,
    "sky130_fd_pr__pfet_01v8_lvt": 10.89,
    "sky130_fd_pr__nfet_01v8": 3.356,
    "sky130_fd_pr__pfet_01v8": 5.856,
}
DEVICE = re.compile(r"^(x\w+) (\S+) (\S+) (\S+) (\S+) (sky130_fd_pr__[np]fet_\w+) (.*)$")
STEP = 1e-3


def split_gates(text):
    """The OTA with a parameter source in series with every MOS gate, and the devices as (name, model, w, l)."""
    devices, lines = [], []
    for line in text.split("\n"):
        found = DEVICE.match(line)
        if not found:
            lines.append(line)
            continue
        name, drain, gate, source, body, model, rest = found.groups()
        width, length = (float(re.search(rf"\b{key}=([\d.]+)", rest).group(1)) for key in ("w", "l"))
        devices.append((name, model, width, length))
        lines += [f"v{name} {gate} g_{name} dc {{d_{name}}}", f"{name} {drain} g_{name} {source} {body} {model} {rest}"]
    parameters = " ".join(f"d_{name}=0" for name, *_ in devices)
    return f".param {parameters}\n" + "\n".join(lines), devices


def deck(ota, devices, kit):
    runs = "\n".join(f"alterparam d_{name}={STEP}\nreset\nop\nprint v(out)\nalterparam d_{name}=0" for name, *_ in devices)
    return f"""* offset budget of brosca_ota at tt
.lib {kit}/libs.tech/combined/sky130.lib.spice tt
.include {ota}
.include {ROOT / 'cells' / 'brosca_bias.spice'}
.temp 27
vdd vdd 0 1.8
iref vdd iref 0.5u
xbias iref vbn vbnc vbpc 0 vdd 0 brosca_bias
vcm inp 0 {VCM}
xdut inp out out vbn vbnc vbpc vdd 0 brosca_ota
cload out 0 2p
.nodeset v(out)={VCM}
.control
set num_threads=1
op
print v(out)
{runs}
.endc
.end
"""


def budget(folder):
    kit = Path(os.environ["PDK_ROOT"]) / "sky130A"
    ota, devices = split_gates((ROOT / "cells" / "brosca_ota.spice").read_text())
    (folder / "ota.spice").write_text(ota)
    output = run_ngspice(deck(folder / "ota.spice", devices, kit), folder)
    outputs = [float(value) for value in re.findall(r"(?m)^v\(out\)\s*=\s*(\S+)", output)]
    if len(outputs) != len(devices) + 1:
        raise RuntimeError(f"ngspice printed {len(outputs)} of {len(devices) + 1} outputs; see {folder}")
    rows = []
    for (name, model, width, length), output in zip(devices, outputs[1:]):
        sensitivity = (output - outputs[0]) / STEP
        sigma = THRESHOLD_MISMATCH[model] / math.sqrt(width * length)
        rows.append((abs(sensitivity * sigma), name, sensitivity, sigma))
    return sorted(rows, reverse=True)


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--keep", help="folder for the deck and its files (default: a temporary one)")
    arguments = parser.parse_args()
    with tempfile.TemporaryDirectory() as scratch:
        folder = Path(arguments.keep or scratch)
        folder.mkdir(parents=True, exist_ok=True)
        rows = budget(folder)
    print("| device | output per gate mV | sigma VT mV | share of offset mV |")
    print("|---|---|---|---|")
    for share, name, sensitivity, sigma in rows:
        print(f"| {name} | {sensitivity:.3f} | {sigma:.2f} | {share:.3f} |")
    print(f"\nthreshold part of the offset sigma: {math.sqrt(sum(share ** 2 for share, *_ in rows)):.2f} mV")


if __name__ == "__main__":
    main()
