"""SKY130 layers and the rectangle-level drawing helpers that the layout scripts share."""

import argparse
import pathlib

import gdstk

# GDS layers
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
NPC = (95, 20)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
CAPM = (89, 44)
NSDM = (93, 44)
PSDM = (94, 20)
LVTN = (125, 44)
TEXT = {MET1: (68, 5), MET2: (69, 5), MET3: (70, 5), MET4: (71, 5)}

# drawing grid and contact cuts (um)
GRID = 0.005
CUT = 0.17           # licon and mcon
CUT_PITCH = 0.34
MCON_PITCH = 0.36


def snap(value):
    return round(value / GRID) * GRID


class Drawing:
    def __init__(self, cell):
        self.cell = cell

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def box(self, layer, xc, yc, width, height=None):
        height = width if height is None else height
        self.rect(layer, xc - width / 2, yc - height / 2, xc + width / 2, yc + height / 2)

    def label(self, layer, text, x, y):
        number, kind = TEXT[layer]
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=number, texttype=kind))

    def cuts(self, layer, size, pitch, x0, y0, x1, y1, margin):
        """Array of square cuts inside the box, each kept margin from its edges."""
        def positions(lo, hi):
            room = hi - lo - 2 * margin - size
            if room < -1e-9:
                return []
            count = int(room / pitch + 1e-9) + 1
            start = (lo + hi) / 2 - (count - 1) * pitch / 2
            return [start + k * pitch for k in range(count)]
        for x in positions(x0, x1):
            for y in positions(y0, y1):
                self.box(layer, x, y, size)

    def via1(self, x, y):
        self.box(VIA1, x, y, 0.15)

    def via2(self, x, y):
        self.box(VIA2, x, y, 0.20)

    def strip_contacts(self, xc, y0, width):
        """licon column in li over a source/drain strip of a diffusion width wide from y0; returns the column's
        start and span."""
        count = int((width - 0.24 - CUT) / CUT_PITCH + 1e-9) + 1
        span = (count - 1) * CUT_PITCH + CUT
        start = y0 + (width - span) / 2
        for k in range(count):
            self.box(LICON, xc, start + CUT / 2 + k * CUT_PITCH, CUT)
        self.rect(LI, xc - 0.085, start - 0.08, xc + 0.085, start + span + 0.08)
        return start, span

    def contact_stack(self, x, y):
        """li pad up to a metal-2 pad, for a gate bar end or a tie."""
        self.box(MCON, x, y, CUT)
        self.box(MET1, x, y, 0.33)
        self.via1(x, y)
        self.box(MET2, x, y, 0.33)

    def tap_ring(self, x0, y0, x1, y1, implant, width):
        """Tap ring of the given width on the outer box, with li and metal 1 over it."""
        sides = [(x0, y0, x1, y0 + width), (x0, y1 - width, x1, y1),
                 (x0, y0, x0 + width, y1), (x1 - width, y0, x1, y1)]
        for sx0, sy0, sx1, sy1 in sides:
            for layer in (TAP, LI, MET1):
                self.rect(layer, sx0, sy0, sx1, sy1)
            self.rect(implant, sx0 - 0.125, sy0 - 0.125, sx1 + 0.125, sy1 + 0.125)
        for sx0, sy0, sx1, sy1 in sides[:2]:
            for layer, pitch in ((LICON, CUT_PITCH), (MCON, MCON_PITCH)):
                self.cuts(layer, CUT, pitch, sx0 + width, sy0, sx1 - width, sy1, 0.12)
        for sx0, sy0, sx1, sy1 in sides[2:]:
            for layer, pitch in ((LICON, CUT_PITCH), (MCON, MCON_PITCH)):
                self.cuts(layer, CUT, pitch, sx0, sy0 + width, sx1, sy1 - width, 0.12)


def write_cell(build, default, description):
    """Command line of a layout script: the library that build() draws, written to -o."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("-o", "--output", default=default)
    args = parser.parse_args()
    path = pathlib.Path(args.output)
    path.parent.mkdir(parents=True, exist_ok=True)
    build().write_gds(path)
    print(f"wrote {path}")
