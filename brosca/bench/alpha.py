"""alpha figures: gms1/gm2 on each side of the enhanced pair, with the OTA as a follower at vcm."""

import os
from pathlib import Path

from brosca.bench.common import VCM, run_ngspice
from brosca.bench.otanets import find_sides, side_alpha, side_probes
from brosca.measure import emit

DECK = """* alpha: OTA follower at vcm
.include "{header}"
.include "{netlist}"
vdd vdd 0 {{vdd}}
iref vdd iref 0.5u
xbias iref vbn vbnc vbpc vdd 0 brosca_bias
vcm inp 0 {vcm}
xdut inp out out vbn vbnc vbpc vdd 0 brosca_ota
cload out 0 2p
.nodeset v(out)={vcm}
.control
set num_threads=1
op
print {probes}
.endc
.end
"""


def alphas(netlist, header, folder, vcm=VCM):
    sides = find_sides(Path(netlist).read_text())
    probes = [side_probes(side) for side in sides]
    every = [probe for gms1, gm2 in probes for probe in gms1 + gm2]
    output = run_ngspice(DECK.format(header=header, netlist=netlist, vcm=vcm, probes=" ".join(every)), folder)
    return [(side_alpha(output, side), side.label) for side in sides]


def main():
    vcm = float(os.environ.get("SIGNOFF_VCM", VCM))
    for value, label in alphas(os.environ["SIGNOFF_NETLIST"], os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_DIR"], vcm):
        print(f"* alpha on the {label} side")
        emit("alpha", value)


if __name__ == "__main__":
    main()
