"""alpha figures: gms1/gm2 on each side of the enhanced pair, and the OTA's transconductance against Enz's."""

import os
from pathlib import Path

from brosca.bench.common import VCM, run_ngspice
from brosca.bench.otanets import find_sides, mirror, printed, side_alpha, side_probes
from brosca.measure import MeasureError, emit

DECK = """* alpha: OTA follower at vcm
.include "{header}"
.include "{netlist}"
vdd vdd 0 {{vdd}}
iref vdd iref 0.5u
xbias iref vbn vbnc vbpc 0 vdd 0 brosca_bias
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


# out held at vcm, so the output current is the transconductance times the input
GM_DECK = """* OTA transconductance with out held at vcm
.include "{header}"
.include "{netlist}"
vdd vdd 0 {{vdd}}
iref vdd iref 0.5u
xbias iref vbn vbnc vbpc 0 vdd 0 brosca_bias
vinp inp 0 dc {vcm} ac 1
vinn inn 0 {vcm}
vout out 0 {vcm}
xdut inp inn out vbn vbnc vbpc vdd 0 brosca_ota
.control
set num_threads=1
op
print {probes}
ac lin 1 1k 1k
let gm = abs(i(vout))
print gm
.endc
.end
"""


def transconductance(netlist, header, folder, vcm=VCM):
    """(measured Gm, B gm1 / (alpha - 1), B) with Gm in S, B the mirror's working current ratio, each side's
    figures averaged (Enz, "Gain and Bandwidth Enhancement", equation 2.8)."""
    text = Path(netlist).read_text()
    sides = find_sides(text)
    mirrors = [mirror(text, side) for side in sides]
    wanted = [probe for side in sides for group in side_probes(side) for probe in group]
    wanted += [probe for side in sides for probe in side.m1.probes("xdut", "gm")]
    wanted += [probe for pair in mirrors for group in pair for probe in group.probes("xdut", "id")]
    folder = Path(folder) / "gm"
    folder.mkdir(exist_ok=True)
    output = run_ngspice(GM_DECK.format(header=header, netlist=netlist, vcm=vcm, probes=" ".join(wanted)), folder)

    def total(group, quantity):
        return sum(printed(output, probe) for probe in group.probes("xdut", quantity))

    predicted, ratios = [], []
    for side, (diode, outputs) in zip(sides, mirrors):
        ratio = total(outputs, "id") / total(diode, "id")
        ratios.append(ratio)
        alpha = side_alpha(output, side)
        if alpha <= 1:
            raise MeasureError(f"alpha is {alpha:.3f} on the {side.label} side, so Enz's transconductance is undefined")
        predicted.append(ratio * total(side.m1, "gm") / (alpha - 1))
    return printed(output, "gm"), sum(predicted) / len(predicted), sum(ratios) / len(ratios)


def alphas(netlist, header, folder, vcm=VCM):
    sides = find_sides(Path(netlist).read_text())
    probes = [side_probes(side) for side in sides]
    every = [probe for gms1, gm2 in probes for probe in gms1 + gm2]
    output = run_ngspice(DECK.format(header=header, netlist=netlist, vcm=vcm, probes=" ".join(every)), folder)
    return [(side_alpha(output, side), side.label) for side in sides]


def main():
    vcm = float(os.environ.get("SIGNOFF_VCM", VCM))
    netlist, header, folder = os.environ["SIGNOFF_NETLIST"], os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_DIR"]
    for value, label in alphas(netlist, header, folder, vcm):
        print(f"* alpha on the {label} side")
        emit("alpha", value)
    measured, predicted, ratio = transconductance(netlist, header, folder, vcm)
    print(f"* transconductance with out held at vcm, against B gm1 / (alpha - 1) with B = {ratio:.4f}")
    emit("gm_ota_us", measured * 1e6)
    emit("gm_enz_us", predicted * 1e6)
    emit("gm_ratio", measured / predicted)


if __name__ == "__main__":
    main()
