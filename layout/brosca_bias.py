"""Layout of brosca_bias in SKY130, drawn with gdstk."""

import gdstk

from sky130 import (CUT, CUT_PITCH, DIFF, LI, LICON, LVTN, MCON, MCON_PITCH, MET1, MET2, MET3, NPC, NSDM, NWELL,
                    POLY, PSDM, Drawing, write_cell)

POLY_RESISTOR = (66, 13)
RPM = (86, 20)

# Rows, left to right, as diffusion islands: a string is a source/drain strip and its net, a pair is a
# gate (net, length). Every unit faces the same way, so tilt and shadowing shift them alike.
REFERENCE = [
    ["vss", ("vss", 8.0), "vss"],
    ["vss", ("iref", 8.0), "iref"],      # xmb1
    ["vss", ("vbn", 8.0), "vbpc"],       # xmb2
    ["vss", ("vss", 8.0), "vss"],
]
# The diode stays one 8 um finger, because two 4 um ones would extract as two W 4 devices with another
# threshold. Islands are top-aligned, and xmb2's vbn pads face down into the free corner under it.
REFERENCE_W = [8.0, 8.0, 4.0, 4.0]
# power-down switches in that corner: xmoffr, xmoffn and xmoffc, xmpdn
SWITCHES = [
    ["iref", ("pd", 0.5), "vss"],
    ["vbn", ("pd", 0.5), "vss", ("pd", 0.5), "vbnc"],
    ["vss", ("pd", 0.15), "pdb"],
]
SWITCHES_W = 0.42
# xmpdp and xmoffp, left of the PMOS stacks and out of their lvtn
PSWITCHES = [["vdd", ("pd", 0.15), "pdb"], ["vdd", ("pdb", 0.5), "vbpc"]]
PSWITCHES_W = [0.84, 0.42]
# The NMOS stack is folded into two rows that share one bar of gate pads between them, and their nx2
# strips line up at the right end.
NCASCODE_LOW = [["vss", ("vbnc", 8.0), "nx1", ("vbnc", 8.0), "nx2"]]     # xmn3a, xmn3b
NCASCODE_HIGH = [["vbnc", ("vbnc", 8.0), "nx3", ("vbnc", 8.0), "nx2"]]   # xmn3d, xmn3c
NCASCODE_W = 0.42
# the two stacks either side of their shared vdd strip
PCASCODE = [
    ["vdd", ("vdd", 2.0), "vdd"],
    ["vbpc", ("vbpc", 2.0), "px", ("vbpc", 2.0), "vdd", ("vbpc", 2.0), "py1", ("vbpc", 2.0), "py2",
     ("vbpc", 2.0), "py3", ("vbpc", 1.88), "vbnc"],
    ["vdd", ("vdd", 2.0), "vdd"],
]
PCASCODE_W = 0.42
INNER = {"px", "py1", "py2", "py3", "nx1", "nx3"}
RESISTOR_L = 10.0
RESISTOR_W = 0.35

# rule-derived dimensions (um)
SD = 0.46            # contacted source/drain strip
DIFF_GAP = 0.40
STRIP_M1 = 0.26
LINE_W = 0.30
LINE_PITCH = 0.60
RISER_W = 0.40
PAD = 0.385          # gate pad centre from the diffusion edge
TAP_W = 0.41
TIE_GAP = 0.85       # diffusion edge to the tap of its ring
MARGIN = 1.0         # diffusion to the inner edge of the ring at the sides
WELL_GAP = 0.81      # p+ ring to n+ ring, for the n-well spacing
HEAD = 2.08          # resistor contact head beyond the body
HEAD_W = 0.33        # gate pad along x, so a short gate's pad still holds a licon


class Row:
    """Strips and gates of one row of islands, from x0, with the diffusion bottom at y0. The width is one
    for the row or one per island, and narrower islands are top-aligned with the widest."""

    def __init__(self, islands, x0, y0, width):
        widths = width if isinstance(width, list) else [width] * len(islands)
        self.y0, self.width = y0, max(widths)
        self.strips, self.gates, self.islands = [], [], []
        x = x0
        for island, island_w in zip(islands, widths):
            start = x
            for item in island:
                if isinstance(item, str):
                    self.strips.append((x + SD / 2, item))
                    x += SD
                else:
                    self.gates.append((x, x + item[1], item[0]))
                    x += item[1]
            self.islands.append((start, x, island_w))
            x += DIFF_GAP
        self.x1 = x - DIFF_GAP

    def strip_x(self, net):
        return [x for x, name in self.strips if name == net]

    def gate_x(self, net):
        return [(x0 + x1) / 2 for x0, x1, name in self.gates if name == net]

    def span(self, x):
        """Diffusion bottom and width of the island at x."""
        for x0, x1, width in self.islands:
            if x0 <= x <= x1:
                return self.y0 + self.width - width, width
        raise ValueError(f"no island at x = {x}")

    def pad_y(self, side, x=None):
        """Centre of the gate pads on one side; a bottom pad sits under its own island, the one at x."""
        return self.y0 + self.width + PAD if side == "top" else self.span(x)[0] - PAD


def pad_span(x0, x1):
    """Gate pad along x, widened to HEAD_W for a short gate."""
    middle = (x0 + x1) / 2
    return min(x0, middle - HEAD_W / 2), max(x1, middle + HEAD_W / 2)


def draw_row(d, row, implant, pads, lvt=False):
    """Diffusion, implants and gates with their pads; pads gives the side of each gate net."""
    top = row.y0 + row.width
    for x0, x1, width in row.islands:
        d.rect(DIFF, x0, top - width, x1, top)
    left, right = row.islands[0][0], row.islands[-1][1]
    d.rect(implant, left - 0.125, row.y0 - 0.125, right + 0.125, top + 0.125)
    if lvt:
        d.rect(LVTN, left - 0.18, row.y0 - 0.18, right + 0.18, top + 0.18)
    bands = {}
    for x0, x1, net in row.gates:
        yc = row.pad_y(pads[net], x0)
        head0, head1 = pad_span(x0, x1)
        if pads[net] == "top":
            d.rect(POLY, x0, row.span(x0)[0] - 0.15, x1, yc - 0.165)
        else:
            d.rect(POLY, x0, yc + 0.165, x1, top + 0.15)
        d.rect(POLY, head0, yc - 0.165, head1, yc + 0.165)
        d.cuts(LICON, CUT, CUT_PITCH, head0 + 0.08, yc - 0.085, head1 - 0.08, yc + 0.085, 0)
        bands.setdefault(yc, []).append((head0, head1))

    # one npc band for the pads at each height
    for yc, gated in bands.items():
        d.rect(NPC, gated[0][0] - 0.1, yc - 0.185, gated[-1][1] + 0.1, yc + 0.185)


def gate_bar(d, row, net, side, reach):
    """li bar over the pads of one gate net, stretched to the strips in reach, which get an mcon on it."""
    gated = [g for g in row.gates if g[2] == net]
    yc = row.pad_y(side, gated[0][0])
    gated = [pad_span(x0, x1) for x0, x1, _ in gated]
    x0 = min([gated[0][0]] + [x - 0.17 for x in reach])
    x1 = max([gated[-1][1]] + [x + 0.17 for x in reach])
    d.rect(LI, x0, yc - 0.165, x1, yc + 0.165)
    for x in reach:
        d.box(MCON, x, yc, CUT)
    return yc


def tie_gates(d, row, net, tie_y):
    """li from the pads of the dummies' gates to the tap of their ring."""
    for x0, x1, name in row.gates:
        if name == net:
            if tie_y > row.y0:
                d.rect(LI, x0, row.pad_y("top", x0) - 0.165, x1, tie_y)
            else:
                d.rect(LI, x0, tie_y, x1, row.pad_y("bottom", x0) + 0.165)


def strip(d, row, x, to_y=None):
    """Contacts of one strip, and its metal-1 up or down to to_y (a line or a ring)."""
    start, span = d.strip_contacts(x, *row.span(x))
    mcons = int((span - CUT) / MCON_PITCH + 1e-9) + 1
    first = start + span / 2 - (mcons - 1) * MCON_PITCH / 2
    for k in range(mcons):
        d.box(MCON, x, first + k * MCON_PITCH, CUT)
    low, high = first - CUT / 2 - 0.06, first + (mcons - 1) * MCON_PITCH + CUT / 2 + 0.06
    if to_y is not None:
        low, high = min(low, to_y), max(high, to_y)
    d.rect(MET1, x - STRIP_M1 / 2, low, x + STRIP_M1 / 2, high)


def resistor(d, x0, yc):
    """res_high_po_0p35 along x as the kit draws it: a slotted contact in each head, the body under the
    resistor marker, and p+ implant, rpm and npc around the poly. Returns the centres of the two heads."""
    length = RESISTOR_L + 2 * HEAD
    half = RESISTOR_W / 2
    x1 = x0 + length
    d.rect(POLY, x0, yc - half, x1, yc + half)
    d.rect(POLY_RESISTOR, x0 + HEAD, yc - half, x1 - HEAD, yc + half)
    d.rect(PSDM, x0 - 0.11, yc - half - 0.11, x1 + 0.11, yc + half + 0.11)
    d.rect(NPC, x0 - 0.095, yc - half - 0.095, x1 + 0.095, yc + half + 0.095)
    d.rect(RPM, x0 - 0.2, yc - 0.635, x1 + 0.2, yc + 0.635)
    heads = []
    for start in (x0, x1 - HEAD - 0.08):
        xc = start + (HEAD + 0.08) / 2
        d.rect(LICON, start + 0.08, yc - 0.095, start + HEAD, yc + 0.095)
        d.rect(LI, start, yc - half, start + HEAD + 0.08, yc + half)
        for k in range(6):
            d.box(MCON, xc + (k - 2.5) * MCON_PITCH, yc, CUT)
        d.rect(MET1, start + 0.025, yc - 0.125, start + HEAD + 0.055, yc + 0.125)
        heads.append(xc)
    return heads


def via_stack(d, x, y, on_li=False):
    """Metal 1 (from li when on_li) up to a metal-2 pad that a riser can land on."""
    if on_li:
        d.box(MCON, x, y, CUT)
    d.box(MET1, x, y, 0.33)
    d.via1(x, y)
    d.box(MET2, x, y, 0.40)


def build():
    library = gdstk.Library("brosca_bias", unit=1e-6, precision=1e-9)
    cell = library.new_cell("brosca_bias")
    d = Drawing(cell)

    def line(y, x0, x1):
        d.rect(MET2, x0 - 0.2, y - LINE_W / 2, x1 + 0.2, y + LINE_W / 2)

    def riser(x, y0, y1):
        d.via2(x, y0)
        d.via2(x, y1)
        d.rect(MET3, x - RISER_W / 2, min(y0, y1) - 0.3, x + RISER_W / 2, max(y0, y1) + 0.3)

    # reference row on the bottom side of the p+ ring
    xa = TAP_W + MARGIN
    reference = Row(REFERENCE, xa, TAP_W + TIE_GAP, REFERENCE_W)
    ring_x0 = 0.0
    draw_row(d, reference, NSDM, {"iref": "top", "vbn": "bottom", "vss": "bottom"})
    tie_gates(d, reference, "vss", TAP_W - 0.05)
    iref_y = reference.y0 + reference.width + 1.0
    vbpc_y = iref_y + LINE_PITCH
    diode_drains = reference.strip_x("iref")
    gate_bar(d, reference, "iref", "top", diode_drains)
    for x, net in reference.strips:
        strip(d, reference, x, {"vss": TAP_W / 2, "iref": iref_y + 0.17, "vbpc": vbpc_y + 0.17}[net])
    for x in diode_drains:
        d.via1(x, iref_y)
    (mirror_drain,) = reference.strip_x("vbpc")
    d.via1(mirror_drain, vbpc_y)

    # NMOS cascode stack in two rows just over xmb1's pads, where the iref and vbpc lines have not begun,
    # tied to the left side of the ring
    ncascode = Row(NCASCODE_LOW, xa, reference.pad_y("top") + 0.165 + 0.4, NCASCODE_W)
    stack_pad_y = ncascode.pad_y("top")
    upper = Row(NCASCODE_HIGH, xa, stack_pad_y + PAD, NCASCODE_W)
    draw_row(d, ncascode, NSDM, {"vbnc": "top"})
    draw_row(d, upper, NSDM, {"vbnc": "bottom"})
    resistor_y = vbpc_y + LINE_W / 2 + 0.6
    vbnc_y = resistor_y + LINE_PITCH
    vbn_y = vbnc_y + LINE_PITCH
    (stack_drain,) = upper.strip_x("vbnc")
    gate_bar(d, ncascode, "vbnc", "top", [])
    gate_bar(d, upper, "vbnc", "bottom", [stack_drain])
    strip(d, upper, stack_drain, vbnc_y + 0.17)
    d.rect(MET1, stack_drain - STRIP_M1 / 2, stack_pad_y - 0.17, stack_drain + STRIP_M1 / 2, vbnc_y)
    d.via1(stack_drain, vbnc_y)
    (fold_low,) = ncascode.strip_x("nx2")
    (fold_high,) = upper.strip_x("nx2")
    strip(d, ncascode, fold_low, upper.y0 + NCASCODE_W / 2)
    strip(d, upper, fold_high)
    (stack_source,) = ncascode.strip_x("vss")
    strip(d, ncascode, stack_source)
    tie_y = ncascode.y0 + NCASCODE_W / 2
    d.rect(MET1, TAP_W / 2, tie_y - 0.17, stack_source + STRIP_M1 / 2, tie_y + 0.17)

    # resistor beside it above the vbpc line, clear of the vbpc riser
    vbpc_x = ncascode.x1 + 2.1
    iref_head, vbn_head = resistor(d, vbpc_x + 1.5, resistor_y)
    d.rect(MET1, vbn_head - STRIP_M1 / 2, resistor_y - 0.17, vbn_head + STRIP_M1 / 2, vbn_y + 0.17)
    d.via1(vbn_head, vbn_y)
    d.rect(MET1, iref_head - STRIP_M1 / 2, iref_y - 0.17, iref_head + STRIP_M1 / 2, resistor_y + 0.17)
    d.via1(iref_head, iref_y)

    # Switches under xmb2. They and their risers move with it when the diode is drawn at another length
    # (the planted faults do so), and the offsets keep the risers clear of the vbpc riser for l = 0.8 to 8.
    mirror_x0, mirror_x1, _ = reference.islands[2]
    switches = Row(SWITCHES, mirror_x0 + 0.86, reference.y0, SWITCHES_W)
    draw_row(d, switches, NSDM, {"pd": "top", "pdb": "top"})
    pad_y = switches.pad_y("top")
    pd_y = pad_y + 0.7
    pdb_y = pd_y + LINE_PITCH
    jog_y = pdb_y + LINE_PITCH
    stack_y = jog_y + LINE_PITCH
    (off_drain,) = switches.strip_x("vbn")
    pd_gate = switches.gate_x("pd")[0]
    gate_bar(d, switches, "pd", "top", [])
    d.box(MCON, pd_gate, pad_y, CUT)
    d.rect(MET1, pd_gate - 0.165, pad_y - 0.165, pd_gate + 0.165, pd_y + 0.17)
    d.via1(pd_gate, pd_y)

    # xmb2's own vbn bar under its pads, from xmoffn's drain to the vbn riser
    vbn_x = switches.x1 + 0.73
    vbn_bar_y = reference.pad_y("bottom", mirror_x0)
    d.rect(LI, mirror_x0 + SD, vbn_bar_y - 0.165, mirror_x1 - SD, vbn_bar_y + 0.165)
    d.box(MCON, off_drain, vbn_bar_y, CUT)
    via_stack(d, vbn_x, vbn_bar_y, on_li=True)
    ends = {"vss": TAP_W / 2, "vbn": vbn_bar_y + 0.17, "pdb": pdb_y + 0.17, "iref": jog_y + 0.17,
            "vbnc": stack_y}
    for x, net in switches.strips:
        strip(d, switches, x, ends[net])
    (switch_pdb,) = switches.strip_x("pdb")
    (short_drain,) = switches.strip_x("iref")
    (off_vbnc,) = switches.strip_x("vbnc")
    d.via1(switch_pdb, pdb_y)
    d.via1(short_drain, jog_y)
    d.via1(diode_drains[0], jog_y)
    via_stack(d, off_vbnc, stack_y)

    # Both rings reach past the widest of the reference row, the resistor and the PMOS row. The PMOS row
    # ends with the reference row, and its gate line runs on to the vbpc riser.
    top_n = max(vbn_y + LINE_W / 2 + 0.45, upper.y0 + NCASCODE_W + TIE_GAP)
    unplaced = Row(PCASCODE, 0.0, 0.0, PCASCODE_W)
    pcascode_x0 = reference.x1 - unplaced.x1
    widest = max(reference.x1, vbpc_x + 1.5 + RESISTOR_L + 2 * HEAD, pcascode_x0 + unplaced.x1)
    ring_x1 = widest + MARGIN + TAP_W
    d.tap_ring(ring_x0, 0.0, ring_x1, top_n + TAP_W, PSDM, TAP_W)

    # PMOS stacks in their well
    bottom_p = top_n + TAP_W + WELL_GAP
    pcascode_y = bottom_p + TAP_W + 1.6
    pcascode = Row(PCASCODE, pcascode_x0, pcascode_y, PCASCODE_W)
    draw_row(d, pcascode, PSDM, {"vbpc": "bottom", "vdd": "top"}, lvt=True)
    top_p = pcascode_y + PCASCODE_W + TIE_GAP + TAP_W
    tie_gates(d, pcascode, "vdd", top_p - TAP_W + 0.05)
    (diode_drain,) = pcascode.strip_x("vbpc")
    (copy_drain,) = pcascode.strip_x("vbnc")
    vbpc_gate_y = gate_bar(d, pcascode, "vbpc", "bottom", [diode_drain])
    copy_y = vbpc_gate_y - LINE_PITCH
    for x, net in pcascode.strips:
        if net not in INNER:
            strip(d, pcascode, x, {"vdd": top_p - TAP_W / 2, "vbpc": vbpc_gate_y, "vbnc": copy_y}[net])
    via_stack(d, diode_drain, vbpc_gate_y)

    # PMOS switches at the left of the well, their pdb line low in it
    well_pdb_y = bottom_p + TAP_W + 0.35
    pd_pad_y = well_pdb_y + LINE_PITCH
    pswitches = Row(PSWITCHES, xa, pd_pad_y + PAD, PSWITCHES_W)
    draw_row(d, pswitches, PSDM, {"pd": "bottom", "pdb": "bottom"})
    (inverter_vdd, off_vdd) = pswitches.strip_x("vdd")
    (inverter_pdb,) = pswitches.strip_x("pdb")
    (off_vbpc,) = pswitches.strip_x("vbpc")
    (off_gate,) = pswitches.gate_x("pdb")
    pd_x = inverter_vdd
    gate_bar(d, pswitches, "pd", "bottom", [pd_x])
    via_stack(d, pd_x, pd_pad_y)
    off_pad_y = gate_bar(d, pswitches, "pdb", "bottom", [])
    d.box(MCON, off_gate, off_pad_y, CUT)
    d.rect(MET1, off_gate - 0.165, well_pdb_y - 0.165, off_gate + 0.165, off_pad_y + 0.165)
    d.via1(off_gate, well_pdb_y)
    for x, y in ((inverter_vdd, top_p - TAP_W / 2), (off_vdd, top_p - TAP_W / 2),
                 (inverter_pdb, well_pdb_y - 0.17), (off_vbpc, vbpc_gate_y - 0.17)):
        strip(d, pswitches, x, y)
    d.via1(inverter_pdb, well_pdb_y)
    d.via1(off_vbpc, vbpc_gate_y)
    d.tap_ring(ring_x0, bottom_p, ring_x1, top_p, NSDM, TAP_W)
    d.rect(NWELL, ring_x0 - 0.18, bottom_p - 0.18, ring_x1 + 0.18, top_p + 0.18)

    # metal-2 lines out to the right edge, joined across the rows by metal-3 risers
    edge = ring_x1
    line(iref_y, diode_drains[0], edge - 0.2)
    line(vbpc_y, vbpc_x, edge - 0.2)
    line(vbnc_y, min(stack_drain, off_vbnc), edge - 0.2)
    line(vbn_y, vbn_x, edge - 0.2)
    line(pd_y, pd_x, edge - 0.2)
    line(vbpc_gate_y, off_vbpc, max(diode_drain, vbpc_x))
    riser(vbpc_x, vbpc_y, vbpc_gate_y)
    via_stack(d, copy_drain, copy_y)
    riser(copy_drain, vbnc_y, copy_y)

    # power-down lines under xmb2, up to the resistor, the outputs and the well
    line(pdb_y, off_gate, switch_pdb)
    line(jog_y, diode_drains[0], short_drain)
    line(well_pdb_y, inverter_pdb, off_gate)
    riser(vbn_x, vbn_bar_y, vbn_y)
    riser(off_vbnc, stack_y, vbnc_y)
    riser(pd_x, pd_y, pd_pad_y)
    riser(off_gate, pdb_y, well_pdb_y)

    # port labels
    for net, y in (("iref", iref_y), ("vbpc", vbpc_y), ("vbnc", vbnc_y), ("vbn", vbn_y), ("pd", pd_y)):
        d.label(MET2, net, edge - 0.2, y)
    d.label(MET1, "vss", (ring_x0 + ring_x1) / 2, TAP_W / 2)
    d.label(MET1, "vdd", (ring_x0 + ring_x1) / 2, top_p - TAP_W / 2)
    return library


if __name__ == "__main__":
    write_cell(build, "build/layout/brosca_bias.gds", __doc__)
