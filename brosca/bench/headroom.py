"""headroom figure: margin of vcm inside the range where the OTA keeps 60 dB and alpha within 1.2 to 2."""

import os

from brosca.bench.otanets import find_sides, printed, run_ngspice, side_probes
from brosca.measure import MeasureError, emit

VCM_MV = 1150
VREF = 0.8
# millivolt steps as integers, so that VCM is found exactly in the sweep
SWEEP_MV = range(850, 1651, 10)
MIN_GAIN_DB = 60.0
ALPHA_RANGE = (1.2, 2.0)

DECK = """* headroom: OTA open loop at out = vref against its input common mode
.include "{header}"
.include "{netlist}"
.param vcm={vcm}
vdd vdd 0 {{vdd}}
iref vdd iref 0.5u
xbias iref vbn vbnc vbpc vdd 0 brosca_bias
vcm cm 0 {{vcm}}
vin inp cm dc 0 ac 1
xdut inp inn out vbn vbnc vbpc vdd 0 brosca_ota
lservo out fb 1e12
vshift inn fb {{vcm - {vref}}}
cservo inn 0 1
cload out 0 2p
.nodeset v(out)={vref} v(fb)={vref} v(inn)={{vcm}} {sources}
.control
set num_threads=1
foreach value {values}
  alterparam vcm = $value
  reset
  op
  echo point $value
  print {probes}
  ac lin 1 0.01 0.01
  print vdb(out)
end
.endc
.end
"""


def sweep(netlist, header, folder):
    sides = find_sides(open(netlist).read())
    probes = [side_probes(side) for side in sides]
    every = [probe for gms1, gm2 in probes for probe in gms1 + gm2]
    # Start on the branch where both sides conduct: source nodes half a volt under the gates, the tail one
    # more gate drop down, and the M1 drains a PMOS diode drop under the supply.
    sources = " ".join([f"v(xdut.{side.m2.drain})={{vcm - 0.5}}" for side in sides]
                       + [f"v(xdut.{side.m1.drain})={{vdd - 0.6}}" for side in sides]
                       + [f"v(xdut.{sides[0].m2.source})={{max(vcm - 1.05, 0.02)}}"])
    deck = DECK.format(header=header, netlist=netlist, vcm=VCM_MV / 1e3, vref=VREF, values=" ".join(f"{mv / 1e3:.3f}" for mv in SWEEP_MV),
                       probes=" ".join(every), sources=sources)
    output = run_ngspice(deck, folder)
    blocks = output.split("point ")[1:]
    if len(blocks) != len(SWEEP_MV):
        raise MeasureError(f"expected {len(SWEEP_MV)} sweep points in the output, found {len(blocks)}")
    points = []
    for value, block in zip(SWEEP_MV, blocks):
        alphas = [sum(printed(block, p) for p in gms1) / sum(printed(block, p) for p in gm2) for gms1, gm2 in probes]
        points.append((value, printed(block, "vdb(out)"), alphas))
    return points


def margin(points):
    """Smaller distance from VCM_MV to an edge of the valid range around it, in mV; negative if outside."""
    good = [value for value, gain, alphas in points
            if gain >= MIN_GAIN_DB and all(ALPHA_RANGE[0] <= alpha <= ALPHA_RANGE[1] for alpha in alphas)]
    if not good:
        raise MeasureError("no input common mode of the sweep keeps the gain and alpha in range")
    values = [value for value, _, _ in points]
    if VCM_MV not in good:
        return -min(abs(value - VCM_MV) for value in good)
    low = high = values.index(VCM_MV)
    while low > 0 and values[low - 1] in good:
        low -= 1
    while high < len(values) - 1 and values[high + 1] in good:
        high += 1
    if low == 0 or high == len(values) - 1:
        raise MeasureError("the valid range reaches the end of the sweep, so its edge is not known")
    # the last good point of the sweep, not the edge between points, so the figure errs low
    return min(VCM_MV - values[low], values[high] - VCM_MV)


def main():
    points = sweep(os.environ["SIGNOFF_NETLIST"], os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_DIR"])
    for value, gain, alphas in points:
        print(f"* vcm {value} mV: {gain:.2f} dB, alpha " + ", ".join(f"{alpha:.3f}" for alpha in alphas))
    emit("cm_headroom_mv", margin(points))


if __name__ == "__main__":
    main()
