"""Layout of brosca_tg in SKY130, drawn with gdstk."""

import gdstk

from brosca_inv import (EDGE, ENDCAP, GATE_L, PAD_GAP, PAD_GAP_P, PAD_H, SD, STRIP_M1, TAP_GAP, TAP_W, TAP_Y0,
                        inverter, licon_strip, pin, pin_contact, poly_contact, supplies)
from sky130 import CUT, DIFF, LI, LVTN, MCON, MET1, POLY, Drawing, write_cell

# pass devices, W and L (um)
PASS_N = (1.0, 0.15)
PASS_P = (3.0, 0.35)

LVT_GAP = 0.18       # inverter diffusion to the pass devices' lvtn
POLY_SPACE = 0.21


def build():
    library = gdstk.Library("brosca_tg", unit=1e-6, precision=1e-9)
    cell = library.new_cell("brosca_tg")
    d = Drawing(cell)
    n_w, n_l = PASS_N
    p_w, p_l = PASS_P

    # bottom to top: substrate tap, both NMOS, the en bar, the enb contact, both PMOS, n tap
    n_y0 = TAP_Y0 + TAP_W + TAP_GAP
    n_y1 = n_y0 + n_w
    bar_y0 = n_y1 + PAD_GAP
    pad_y = bar_y0 + PAD_H / 2
    enb_pad_y0 = bar_y0 + PAD_H + POLY_SPACE
    enb_y = enb_pad_y0 + 0.08 + CUT / 2
    p_y0 = enb_y + CUT / 2 + PAD_GAP_P
    p_y1 = p_y0 + p_w

    # The pass pair shares one column, a left of the gates and b right of them. The NMOS strips are
    # widened to the PMOS's longer gate, so both devices meet a and b at the same x.
    inv_x0 = EDGE
    pass_x0 = inv_x0 + 2 * SD + GATE_L + LVT_GAP + 0.18
    pass_x1 = pass_x0 + 2 * SD + p_l
    a_x, b_x = pass_x0 + SD / 2, pass_x1 - SD / 2
    gate_x = (pass_x0 + pass_x1) / 2
    width = pass_x1 + EDGE

    source_x, inv_gate_x1, drain_x, _, _ = inverter(d, inv_x0, n_y0, p_y0, pad_y, p_y1 + TAP_GAP)
    pin_contact(d, source_x, pad_y)

    # pass devices; lvtn runs to the cell's right side, so a mirrored neighbour's merges with it
    d.rect(DIFF, pass_x0, n_y0, pass_x1, n_y1)
    d.rect(DIFF, pass_x0, p_y0, pass_x1, p_y1)
    d.rect(POLY, gate_x - n_l / 2, n_y0 - ENDCAP, gate_x + n_l / 2, bar_y0 + PAD_H)
    d.rect(POLY, gate_x - p_l / 2, enb_pad_y0, gate_x + p_l / 2, p_y1 + ENDCAP)
    d.rect(LVTN, pass_x0 - 0.18, n_y0 - 0.18, width, p_y1 + 0.18)

    # en: the inverter's contact bar runs on to the NMOS gate
    d.rect(POLY, inv_gate_x1, bar_y0, gate_x + n_l / 2, bar_y0 + PAD_H)

    # enb: the inverter's drain column to a contact under the PMOS gate
    poly_contact(d, gate_x, enb_y)
    d.rect(LI, drain_x - 0.085, enb_y - 0.165, gate_x + 0.185, enb_y + 0.165)

    # a and b: li alone along the strips, metal 1 only where NMOS meets PMOS. This halves the coupling
    # across the open switch, which in S3 adds to Cf, for about 0.1 kOhm of li.
    ends = {}
    for x in (a_x, b_x):
        n_li = licon_strip(d, x, n_y0, n_w)
        p_li = licon_strip(d, x, p_y0, p_w)
        n_end, p_end = n_li[1] - 0.165, p_li[0] + 0.165
        d.box(MCON, x, n_end, CUT)
        d.box(MCON, x, p_end, CUT)
        d.rect(MET1, x - STRIP_M1 / 2, n_end - 0.16, x + STRIP_M1 / 2, p_end + 0.16)
        ends[x] = n_end, p_end
    height = supplies(d, width, n_y0, n_y1, p_y0, p_y1)

    # a leaves at the top and b at the bottom, each from the end of the strap nearer its edge
    pin(d, "en", source_x, pad_y - 0.2, height, height)
    d.via1(a_x, ends[a_x][1])
    pin(d, "a", a_x, ends[a_x][1] - 0.2, height, height)
    d.via1(b_x, ends[b_x][0])
    pin(d, "b", b_x, 0, ends[b_x][0] + 0.2, height)
    return library


if __name__ == "__main__":
    write_cell(build, "build/layout/brosca_tg.gds", __doc__)
