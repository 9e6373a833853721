"""error_mv: the extracted bias mirror against its schematic, both fed 0.5 uA and loaded like the OTA's gates;
off_current_na and off_rail_mv: the extraction in power-down with its reference still running."""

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
vref vref 0 {{vdd}}
{instances}
.control
set num_threads=1
op
print {probes}
.endc
.end
"""

# OTA gates on each output: ten 4.7/8 tail and sink units, M7 and M7a, M8 and M8a
INSTANCE = """iref_{tag} {reference} iref_{tag} 0.5u
x{tag} iref_{tag} vbn_{tag} vbnc_{tag} vbpc_{tag} {pd} {supply} 0 {cell}
xtail_{tag} 0 vbn_{tag} 0 0 sky130_fd_pr__nfet_01v8 w=47 l=8 nf=1 ad=0 as=0 pd=0 ps=0
xcascn_{tag} 0 vbnc_{tag} 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 ad=0 as=0 pd=0 ps=0
xcascp_{tag} vdd vbpc_{tag} vdd vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=2 nf=1 ad=0 as=0 pd=0 ps=0"""


# The power-down copy (tag p) is the extraction with pd high. Its reference keeps running from vref, and
# its own supply pin goes through vsupply_p, so i(vsupply_p) is the current that it draws from vdd.
POWERDOWN = """vsupply_p vdd vdd_p 0
""" + INSTANCE.format(tag="p", reference="vref", pd="vdd", supply="vdd_p", cell=CELL)
SUPPLY_PROBE = "i(vsupply_p)"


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
    running = [INSTANCE.format(tag=tag, reference="vdd", pd="0", supply="vdd", cell=cell)
               for tag, cell in (("x", CELL), ("s", COPY))]
    instances = "\n".join(running + [POWERDOWN])
    probes = " ".join([f"v({net}_{tag})" for net in OUTPUTS for tag in "xsp"] + ["v(vdd)", SUPPLY_PROBE])
    return DECK.format(header=header, netlist=netlist, copy=copy, instances=instances, probes=probes)


def printed(output, probe):
    found = re.findall(rf"(?im)^{re.escape(probe)}\s*=\s*(\S+)", output)
    if not found:
        raise SimulationError(f"ngspice printed no value for {probe}")
    return float(found[-1])


def converged(output):
    """The output, unless ngspice fell back to a transient operating point, which can leave a node
    anywhere between its rails."""
    if re.search(r"(?i)transient op", output):
        raise SimulationError("the operating point did not converge; ngspice fell back to a transient one")
    return output


def figures(output):
    """Each output's two voltages as notes, then the largest difference in mV; then the power-down
    outputs, the supply current in nA and the largest distance of an output from its rail in mV."""
    rows = [(net, printed(output, f"v({net}_x)"), printed(output, f"v({net}_s)")) for net in OUTPUTS]
    lines = [f"* {net}: extracted {extracted:.6f} V, schematic {schematic:.6f} V" for net, extracted, schematic in rows]
    lines.append(("error_mv", max(abs(extracted - schematic) for _, extracted, schematic in rows) * 1e3))

    # vbn and vbnc fall to vss, vbpc rises to vdd
    supply = printed(output, "v(vdd)")
    off = {net: printed(output, f"v({net}_p)") for net in OUTPUTS}
    lines.append("* power-down: " + ", ".join(f"{net} {off[net]:.6f} V" for net in OUTPUTS) + f", vdd {supply:.6f} V")
    lines.append(("off_current_na", abs(printed(output, SUPPLY_PROBE)) * 1e9))
    lines.append(("off_rail_mv", max(abs(off["vbn"]), abs(off["vbnc"]), abs(supply - off["vbpc"])) * 1e3))
    return lines


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    copy = folder / f"{COPY}.spice"
    copy.write_text(renamed(SCHEMATIC.read_text()))
    header, netlist = (Path(os.environ[name]).resolve() for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
    report(figures(converged(run_ngspice(deck(header, netlist, copy.name), folder))))


if __name__ == "__main__":
    main()
