"""error_mv: the extracted bias mirror against its schematic, both fed 0.5 uA and loaded like the OTA's gates."""

import os
import re
from pathlib import Path

from brosca.bench.common import SimulationError, report, run_ngspice

ROOT = Path(__file__).resolve().parents[2]
SCHEMATIC = ROOT / "cells" / "brosca_bias.spice"
CELL = "brosca_bias"
COPY = "brosca_bias_schematic"
OUTPUTS = ("vbn", "vbnc", "vbpc")

DECK = """* bias mirror, extracted against schematic
.include "{header}"
.include "{netlist}"
.include "{copy}"
vdd vdd 0 {{vdd}}
{instances}
.control
set num_threads=1
op
print {probes}
.endc
.end
"""

# OTA gates on each output: ten 4.7/8 tail and sink units, M7 and M7a, M8 and M8a
INSTANCE = """iref_{tag} vdd iref_{tag} 0.5u
x{tag} iref_{tag} vbn_{tag} vbnc_{tag} vbpc_{tag} vdd 0 {cell}
xtail_{tag} 0 vbn_{tag} 0 0 sky130_fd_pr__nfet_01v8 w=47 l=8 nf=1 ad=0 as=0 pd=0 ps=0
xcascn_{tag} 0 vbnc_{tag} 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 ad=0 as=0 pd=0 ps=0
xcascp_{tag} vdd vbpc_{tag} vdd vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=2 nf=1 ad=0 as=0 pd=0 ps=0"""


def renamed(text):
    """The schematic subcircuit under the name COPY, so that it can stand beside the extraction."""
    text, opened = re.subn(rf"(?im)^(\.subckt\s+){CELL}(\s)", rf"\g<1>{COPY}\g<2>", text)
    text, closed = re.subn(rf"(?im)^(\.ends)(\s+{CELL})?\s*$", rf"\g<1> {COPY}", text)
    if opened != 1 or closed != 1:
        raise SimulationError(f"expected one .subckt {CELL} and one .ends in the schematic, found {opened} and {closed}")
    return text


def deck(header, netlist, copy):
    if not re.search(rf"(?im)^\.subckt\s+{CELL}\s", Path(netlist).read_text()):
        raise SimulationError(f"{netlist} holds no subcircuit {CELL}")
    instances = "\n".join(INSTANCE.format(tag=tag, cell=cell) for tag, cell in (("x", CELL), ("s", COPY)))
    probes = " ".join(f"v({net}_{tag})" for net in OUTPUTS for tag in "xs")
    return DECK.format(header=header, netlist=netlist, copy=copy, instances=instances, probes=probes)


def printed(output, probe):
    found = re.findall(rf"(?im)^{re.escape(probe)}\s*=\s*(\S+)", output)
    if not found:
        raise SimulationError(f"ngspice printed no value for {probe}")
    return float(found[-1])


def figures(output):
    """Each output's two voltages as notes, then the largest difference in mV."""
    rows = [(net, printed(output, f"v({net}_x)"), printed(output, f"v({net}_s)")) for net in OUTPUTS]
    lines = [f"* {net}: extracted {extracted:.6f} V, schematic {schematic:.6f} V" for net, extracted, schematic in rows]
    lines.append(("error_mv", max(abs(extracted - schematic) for _, extracted, schematic in rows) * 1e3))
    return lines


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    copy = folder / f"{COPY}.spice"
    copy.write_text(renamed(SCHEMATIC.read_text()))
    header, netlist = (Path(os.environ[name]).resolve() for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
    report(figures(run_ngspice(deck(header, netlist, copy.name), folder)))


if __name__ == "__main__":
    main()
