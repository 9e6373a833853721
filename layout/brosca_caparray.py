"""Layout of brosca_caparray in SKY130, drawn with gdstk."""

import gdstk

from sky130 import CAPM, MET2, MET3, MET4, VIA3, Drawing, write_cell

# Cs and Cf units in a checkerboard, rows top to bottom: s is a Cs unit, f the Cf unit, d a dummy.
# No two active units are side by side, so the fringe of every top plate reaches a dummy on each
# side, and the ring keeps the outer units off the array edge.
PATTERN = (
    "ddddd",
    "dsdsd",
    "ddfdd",
    "dsdsd",
    "ddddd",
)
UNIT = 11.2          # capm side of one unit
GAP = 2.0            # capm to capm, for 1.34 um from a capm to the next plate's metal 3
PITCH = UNIT + GAP
PLATE = 0.5          # metal-3 bottom plate beyond the capm

# Ccs, 2 x 2 units on one metal-3 plate
CCS = 36.0
CCS_GAP = 2.0

# metal-4 wiring (um)
STRAP_W = 1.0        # vm strap through the centre of every row that holds an active unit
RAIL_LO, RAIL_HI = 0.6, 1.4          # vss line in each channel, above the capm edge below it
SPINE_W = 1.0
LANE_W = 0.4         # metal-2 bottom-plate lead


def unit_origin(row, column):
    """Lower-left capm corner; row 0 is the bottom row of the array."""
    return column * PITCH, row * PITCH


def kind_at(row, column):
    return PATTERN[len(PATTERN) - 1 - row][column]


class Array:
    def __init__(self, draw):
        self.draw = draw
        self.rows = len(PATTERN)
        self.columns = len(PATTERN[0])
        self.width = self.columns * PITCH - GAP
        self.height = self.rows * PITCH - GAP

    def plates(self, x0, y0, size):
        d = self.draw
        d.rect(CAPM, x0, y0, x0 + size, y0 + size)
        d.rect(MET3, x0 - PLATE, y0 - PLATE, x0 + size + PLATE, y0 + size + PLATE)

    def active(self, x0, y0):
        """Top plate on metal 4 over the whole capm, bottom plate down to metal 2 on the south margin."""
        d = self.draw
        self.plates(x0, y0, UNIT)
        d.rect(MET4, x0, y0, x0 + UNIT, y0 + UNIT)
        d.cuts(VIA3, 0.2, 1.0, x0 + 0.5, y0 + 0.5, x0 + UNIT - 0.5, y0 + UNIT - 0.5, 0)

        # via2 kept 0.2 um off the capm (capm.8)
        xc = x0 + UNIT / 2
        for k in range(-2, 3):
            d.via2(xc + 0.4 * k, y0 - 0.3)
        d.rect(MET2, xc - 1.0, y0 - 0.485, xc + 1.0, y0 - 0.115)

    def dummy(self, x0, y0):
        """Both plates tied on metal 4 along the north edge, into the vss line of the channel above."""
        d = self.draw
        self.plates(x0, y0, UNIT)
        top = y0 + UNIT
        d.cuts(VIA3, 0.2, 1.0, x0 + 0.5, top - 0.4, x0 + UNIT - 0.5, top - 0.2, 0)
        d.cuts(VIA3, 0.2, 1.0, x0 + 0.5, top + 0.2, x0 + UNIT - 0.5, top + 0.4, 0)
        d.rect(MET4, x0, top - 0.6, x0 + UNIT, top + RAIL_HI)

    def build(self, vss_x1):
        d = self.draw
        lanes = {"s": set(), "f": set()}
        for row in range(self.rows):
            for column in range(self.columns):
                x0, y0 = unit_origin(row, column)
                kind = kind_at(row, column)
                if kind == "d":
                    self.dummy(x0, y0)
                else:
                    self.active(x0, y0)
                    lanes[kind].add(column)
        assert not lanes["s"] & lanes["f"], "a column holds both Cs and Cf"

        # vss lines in the channels, out to the spine east of the array
        for row in range(self.rows):
            y = row * PITCH + UNIT
            d.rect(MET4, 0, y + RAIL_LO, vss_x1, y + RAIL_HI)

        # vm straps, one through every row with an active unit, to the spine west of the array.
        # Each strap crosses the channels on both sides of every active unit alike.
        strapped = [row for row in range(self.rows) if any(kind_at(row, c) != "d" for c in range(self.columns))]
        centres = [row * PITCH + UNIT / 2 for row in strapped]
        spine_x0 = -PLATE - 1.5 - SPINE_W
        for y in centres:
            d.rect(MET4, spine_x0, y - STRAP_W / 2, self.width, y + STRAP_W / 2)
        d.rect(MET4, spine_x0, min(centres) - STRAP_W / 2, spine_x0 + SPINE_W, max(centres) + STRAP_W / 2)
        self.vm = (spine_x0 + SPINE_W / 2, (min(centres) + max(centres)) / 2)

        # Bottom-plate leads run on metal 2 under the plates, clear of every vm wire: cs down to a bus
        # under the array, cf up and out of the top.
        bus_y0 = -PLATE - 1.5
        cs_columns = sorted(lanes["s"])
        for column in cs_columns:
            xc = column * PITCH + UNIT / 2
            top = max(row for row in range(self.rows) if kind_at(row, column) == "s") * PITCH
            d.rect(MET2, xc - LANE_W / 2, bus_y0, xc + LANE_W / 2, top - 0.115)
        first, last = (c * PITCH + UNIT / 2 for c in (cs_columns[0], cs_columns[-1]))
        d.rect(MET2, first - LANE_W / 2, bus_y0, last + LANE_W / 2, bus_y0 + 0.6)
        self.cs = ((first + last) / 2, bus_y0 + 0.1)
        self.bottom = bus_y0

        (column,) = lanes["f"]
        xc = column * PITCH + UNIT / 2
        bottom = min(row for row in range(self.rows) if kind_at(row, column) == "f") * PITCH
        self.cf_lane = (xc, bottom - 0.485)


def build():
    library = gdstk.Library("brosca_caparray", unit=1e-6, precision=1e-9)
    cell = library.new_cell("brosca_caparray")
    d = Drawing(cell)
    array = Array(d)

    # vss spine between the array and Ccs, on the west margin of the Ccs plate
    spine_x0 = array.width + 1.0
    spine_x1 = spine_x0 + 1.5
    array.build(spine_x1)

    # Ccs: one bottom plate, the capm kept 1.34 um from the array's metal 3
    ccs_x0 = spine_x1 + 1.0
    block = 2 * CCS + CCS_GAP
    plate_x0 = array.width + 1.5
    d.rect(MET3, plate_x0, -PLATE, ccs_x0 + block + PLATE, block + PLATE)
    d.cuts(VIA3, 0.2, 1.0, plate_x0 + 0.2, 0, spine_x1 - 0.2, block, 0)
    for i in range(2):
        for j in range(2):
            x0, y0 = ccs_x0 + i * (CCS + CCS_GAP), j * (CCS + CCS_GAP)
            d.rect(CAPM, x0, y0, x0 + CCS, y0 + CCS)
            d.rect(MET4, x0, y0, x0 + CCS, y0 + CCS)
            d.cuts(VIA3, 0.2, 1.0, x0 + 0.5, y0 + 0.5, x0 + CCS - 0.5, y0 + CCS - 0.5, 0)

    # top plates joined across the gaps, comp out to the east edge
    middle = CCS + CCS_GAP / 2
    d.rect(MET4, ccs_x0, middle - 1.0, ccs_x0 + block, middle + 1.0)
    d.rect(MET4, ccs_x0 + middle - 1.0, 0, ccs_x0 + middle + 1.0, block)
    east = ccs_x0 + block + PLATE + 1.0
    d.rect(MET4, ccs_x0 + block, middle - 1.0, east, middle + 1.0)

    # edges of the cell
    top = max(block + PLATE, array.height + RAIL_HI) + 0.5
    d.rect(MET4, spine_x0, array.bottom, spine_x1, max(block, array.height + RAIL_HI))
    xc, y = array.cf_lane
    d.rect(MET2, xc - LANE_W / 2, y, xc + LANE_W / 2, top)

    # port labels
    d.label(MET4, "vm", *array.vm)
    d.label(MET2, "cs", *array.cs)
    d.label(MET2, "cf", xc, top - 0.1)
    d.label(MET4, "comp", east - 0.2, middle)
    d.label(MET4, "vss", (spine_x0 + spine_x1) / 2, array.bottom + 0.1)
    return library


if __name__ == "__main__":
    write_cell(build, "build/layout/brosca_caparray.gds", __doc__)
