"""Layout of brosca_inv in SKY130, drawn with gdstk. brosca_tg draws its enable inverter from here too."""

import gdstk

from sky130 import (CUT, CUT_PITCH, DIFF, LI, LICON, MCON, MCON_PITCH, MET1, MET2, NPC, NSDM, NWELL, POLY, PSDM,
                    TAP, Drawing, write_cell)

# inverter devices (um)
N_W = 0.42
P_W = 0.84
GATE_L = 0.15

# rule-derived dimensions (um)
SD = 0.31            # contacted source/drain strip
TAP_W = 0.41
TAP_Y0 = 0.125       # substrate tap above the cell's bottom edge, inside its implant
TAP_GAP = 0.27       # tap to diffusion
EDGE = 0.20          # cell side to the first diffusion
WELL_MARGIN = 0.18   # n-well past p diffusion and n tap
PAD_GAP = 0.20       # poly contact to n diffusion
PAD_GAP_P = 0.24     # and to p diffusion (licon.9 with psdm.5a)
PAD_H = 0.33         # poly bar under a poly contact
ENDCAP = 0.13
STRIP_M1 = 0.26
PIN_W = 0.28         # metal-2 pin stubs


def licon_strip(d, xc, y0, width):
    """Contact column in li over a source/drain strip; returns the li's bottom and top."""
    start, span = d.strip_contacts(xc, y0, width)
    return start - 0.08, start + span + 0.08


def strap(d, xc, li_y0, li_y1):
    """mcons along a strip's li, metal 1 over it, and via1s up to the pin stub above."""
    span = li_y1 - li_y0 - 0.16
    count = int((span - CUT) / MCON_PITCH + 1e-9) + 1
    first = (li_y0 + li_y1) / 2 - (count - 1) * MCON_PITCH / 2
    for k in range(count):
        d.box(MCON, xc, first + k * MCON_PITCH, CUT)
    d.rect(MET1, xc - STRIP_M1 / 2, li_y0, xc + STRIP_M1 / 2, li_y1)
    low, high = li_y0 + 0.16, li_y1 - 0.16
    count = int((high - low) / 0.5 + 1e-9) + 1
    first = (low + high) / 2 - (count - 1) * 0.25
    for k in range(count):
        d.via1(xc, first + 0.5 * k)


def poly_contact(d, xc, yc):
    """licon on poly with its npc and a li pad; the poly under it is the caller's."""
    d.box(LICON, xc, yc, CUT)
    d.box(NPC, xc, yc, CUT + 0.2)
    d.box(LI, xc, yc, 0.37, CUT)


def pin_contact(d, xc, yc):
    """li pad up to metal 1 and a via1 under a pin stub."""
    d.box(MCON, xc, yc, CUT)
    d.box(MET1, xc, yc, 0.33)
    d.via1(xc, yc)


def tap(d, x0, x1, y0, implant, width):
    """Tap strip with li, licons and mcons, its implant across the cell; the metal-1 rail is the caller's."""
    y1 = y0 + TAP_W
    d.rect(TAP, x0, y0, x1, y1)
    d.rect(implant, 0, y0 - 0.125, width, y1 + 0.125)
    d.rect(LI, x0, y0, x1, y1)
    d.cuts(LICON, CUT, CUT_PITCH, x0, y0, x1, y1, 0.12)
    d.cuts(MCON, CUT, MCON_PITCH, x0, y0, x1, y1, 0.12)
    return y1


def supplies(d, width, n_y0, n_y1, p_y0, p_y1):
    """Substrate tap and vss rail under the NMOS, n tap and vdd rail over the PMOS, the n-well and the
    device implants. Implants run the cell's width and butt against the taps' own, so cells abut cleanly."""
    x0, x1 = WELL_MARGIN, width - WELL_MARGIN
    vss_y0 = n_y0 - TAP_GAP - TAP_W
    vdd_y0 = p_y1 + TAP_GAP
    vss_y1 = tap(d, x0, x1, vss_y0, PSDM, width)
    vdd_y1 = tap(d, x0, x1, vdd_y0, NSDM, width)
    d.rect(NSDM, 0, vss_y1 + 0.125, width, n_y1 + 0.125)
    d.rect(PSDM, 0, p_y0 - 0.125, width, vdd_y0 - 0.125)
    d.rect(MET1, 0, vss_y0, width, vss_y1)
    d.rect(MET1, 0, vdd_y0, width, vdd_y1)
    d.label(MET1, "vss", width / 2, (vss_y0 + vss_y1) / 2)
    d.label(MET1, "vdd", width / 2, (vdd_y0 + vdd_y1) / 2)
    height = vdd_y1 + WELL_MARGIN
    d.rect(NWELL, 0, p_y0 - 0.2, width, height)
    return height


def pin(d, net, x, y0, y1, height):
    """Metal-2 stub from a via to the cell's top or bottom edge, labelled near that edge."""
    d.rect(MET2, x - PIN_W / 2, y0, x + PIN_W / 2, y1)
    d.label(MET2, net, x, 0.3 if y0 <= 0 else height - 0.3)


def inverter(d, x0, n_y0, p_y0, pad_y, vdd_y0):
    """NMOS from n_y0 and PMOS from p_y0 on one poly gate, sources on the left, drains on the right. The
    gate is contacted on a poly bar left of it at pad_y. The sources run in li to the substrate tap, which
    lies TAP_GAP under the NMOS, and to the n tap from vdd_y0 up; the drains join in a li column. Returns
    the x of the source strip, the gate's right edge and the drain strip, and both drain strips' li."""
    source_x = x0 + SD / 2
    gate_x0 = x0 + SD
    gate_x1 = gate_x0 + GATE_L
    drain_x = gate_x1 + SD / 2
    x1 = gate_x1 + SD

    d.rect(DIFF, x0, n_y0, x1, n_y0 + N_W)
    d.rect(DIFF, x0, p_y0, x1, p_y0 + P_W)
    d.rect(POLY, gate_x0, n_y0 - ENDCAP, gate_x1, p_y0 + P_W + ENDCAP)
    d.rect(POLY, source_x - 0.165, pad_y - PAD_H / 2, gate_x1, pad_y + PAD_H / 2)
    poly_contact(d, source_x, pad_y)

    n_source = licon_strip(d, source_x, n_y0, N_W)
    n_drain = licon_strip(d, drain_x, n_y0, N_W)
    p_source = licon_strip(d, source_x, p_y0, P_W)
    p_drain = licon_strip(d, drain_x, p_y0, P_W)
    d.rect(LI, source_x - 0.085, n_y0 - TAP_GAP - 0.1, source_x + 0.085, n_source[1])
    d.rect(LI, source_x - 0.085, p_source[0], source_x + 0.085, vdd_y0 + 0.1)
    d.rect(LI, drain_x - 0.085, n_drain[0], drain_x + 0.085, p_drain[1])
    return source_x, gate_x1, drain_x, n_drain, p_drain


def build():
    library = gdstk.Library("brosca_inv", unit=1e-6, precision=1e-9)
    cell = library.new_cell("brosca_inv")
    d = Drawing(cell)

    # bottom to top: substrate tap, NMOS, gate contact, PMOS, n tap
    n_y0 = TAP_Y0 + TAP_W + TAP_GAP
    pad_y = n_y0 + N_W + PAD_GAP + CUT / 2 + 0.01
    p_y0 = pad_y + CUT / 2 + PAD_GAP_P
    width = EDGE + 2 * SD + GATE_L + EDGE

    source_x, _, drain_x, n_drain, _ = inverter(d, EDGE, n_y0, p_y0, pad_y, p_y0 + P_W + TAP_GAP)
    pin_contact(d, source_x, pad_y)
    strap(d, drain_x, *n_drain)
    height = supplies(d, width, n_y0, n_y0 + N_W, p_y0, p_y0 + P_W)

    # input out at the top, output at the bottom, so the two stubs never run side by side
    pin(d, "a", source_x, pad_y - 0.2, height, height)
    pin(d, "y", drain_x, 0, (n_drain[0] + n_drain[1]) / 2 + 0.2, height)
    return library


if __name__ == "__main__":
    write_cell(build, "build/layout/brosca_inv.gds", __doc__)
