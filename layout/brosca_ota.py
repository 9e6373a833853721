"""Layout of brosca_ota in SKY130, drawn with gdstk."""

import itertools

import gdstk

from sky130 import (CAPM, CUT, CUT_PITCH, DIFF, LI, LICON, LVTN, MCON, MCON_PITCH, MET1, MET2, MET3, MET4, NPC,
                    NSDM, NWELL, POLY, PSDM, TAP, VIA3, Drawing, snap, write_cell)

# Sizes. W is the total of one schematic device, or of a group of repeated units such as m5, and is
# drawn as that many units of W/units each.
#         W      L    units
SIZES = {
    "m1a": (48.0, 1.0, 4),
    "m1b": (48.0, 1.0, 4),
    "m2a": (14.0, 2.0, 2),
    "m2b": (14.0, 2.0, 2),
    "m5": (37.6, 8.0, 8),
    "m6a": (4.7, 8.0, 1),
    "m6b": (4.7, 8.0, 1),
    "m3a": (10.0, 2.27, 1),
    "m3c": (30.0, 2.27, 3),
    "m3b": (10.0, 2.27, 1),
    "m3d": (30.0, 2.27, 3),
    "m4a": (6.0, 2.0, 1),
    "m4b": (6.0, 2.0, 1),
    "m7": (32.0, 2.0, 4),
    "m7a": (32.0, 2.0, 4),
    "m8": (4.0, 1.0, 1),
    "m8a": (4.0, 1.0, 1),
    "m9": (2.0, 0.5, 1),
    "cc": (25.0, 25.0, 1),      # one MIM
}

# Connections
#          model            drain   gate    source
DEVICES = {
    "m1a": ("nfet_01v8_lvt", "da", "inp", "sa"),
    "m1b": ("nfet_01v8_lvt", "db", "inn", "sb"),
    "m2a": ("nfet_01v8_lvt", "sa", "sb", "tail"),
    "m2b": ("nfet_01v8_lvt", "sb", "sa", "tail"),
    "m5": ("nfet_01v8", "tail", "vbn", "vss"),
    "m6a": ("nfet_01v8", "sa", "vbn", "vss"),
    "m6b": ("nfet_01v8", "sb", "vbn", "vss"),
    "m3a": ("pfet_01v8_lvt", "da", "da", "vdd"),
    "m3c": ("pfet_01v8_lvt", "dcp", "da", "vdd"),
    "m3b": ("pfet_01v8_lvt", "db", "db", "vdd"),
    "m3d": ("pfet_01v8_lvt", "dd", "db", "vdd"),
    "m4a": ("nfet_01v8", "dm", "dc", "vss"),
    "m4b": ("nfet_01v8", "dn", "dc", "vss"),
    "m7": ("pfet_01v8_lvt", "out", "vbpc", "dd"),
    "m7a": ("pfet_01v8_lvt", "dc", "vbpc", "dcp"),
    "m8": ("nfet_01v8", "out", "vbnc", "dn"),
    "m8a": ("nfet_01v8", "dc", "vbnc", "dm"),
    "m9": ("nfet_01v8_lvt", "vdd", "inp", "inn"),
}
TAIL_ARRAY_ROWS = 4
PORTS = ["inp", "inn", "out", "vbn", "vbnc", "vbpc", "vdd", "vss"]

# rule-derived dimensions of the rows (um)
SD = 0.46            # contacted source/drain strip between gates
DIFF_GAP = 0.40      # between two diffusions of one row
PAIR_GAP = 2.00      # between diffusions of different nets in the pair rows, against coupling
MODEL_GAP = 1.20     # between diffusions of different models (lvtn edge rules)
STRIP_M1 = 0.26
BUS_W = 0.30
BUS_PITCH = 0.60
RISER_W = 0.40
BAR_LO, BAR_HI = 0.22, 0.55          # li gate bar, measured from the diffusion edge
TIE_LO, TIE_HI = 0.85, 1.26          # substrate or well tie under a row, below the diffusion
TAP_W = TIE_HI - TIE_LO
CHANNEL0 = 1.00                      # first bus centre above the diffusion top


# devices and units

def device_table():
    table = {}
    for name, (model, drain, gate, source) in DEVICES.items():
        width, length, units = SIZES[name]
        unit_w = snap(width / units)
        assert unit_w >= 0.42, f"{name}: unit width {unit_w} under 0.42 um"
        table[name] = {"model": model, "w": unit_w, "l": length, "units": units,
                       "d": drain, "g": gate, "s": source}
    return table


def rail_of(model):
    return "vdd" if model.startswith("pfet") else "vss"


def unit(device, name):
    return {"name": name, "model": device["model"], "w": device["w"], "l": device["l"],
            "d": device["d"], "g": device["g"], "s": device["s"], "dummy": False}


def dummy(like):
    rail = rail_of(like["model"])
    return {"name": "dummy", "model": like["model"], "w": like["w"], "l": like["l"],
            "d": rail, "g": rail, "s": rail, "dummy": True}


def units_of(devices, name):
    return [unit(devices[name], name) for _ in range(devices[name]["units"])]


def common_centroid(devices, name_a, name_b):
    """ABBA repeated: both devices share one centroid in the row."""
    units = devices[name_a]["units"]
    assert units == devices[name_b]["units"] and units % 2 == 0, f"{name_a}/{name_b}: even equal unit counts"
    a, b = unit(devices[name_a], name_a), unit(devices[name_b], name_b)
    return [dict(u) for _ in range(units // 2) for u in (a, b, b, a)]


def mirror_interleave(devices, diode_a, out_a, diode_b, out_b):
    """Both mirrors in one row, side b the mirror image of side a. Each side's output units are centred on
    its diode units, so neither a linear nor a symmetric gradient sets the two mirror ratios apart; where
    that needs an odd number of slots, the middle one is a dummy. Among the exact arrangements we take the
    one that alternates the sides most often."""
    diodes, outputs = devices[diode_a]["units"], devices[out_a]["units"]
    assert (diodes, outputs) == (devices[diode_b]["units"], devices[out_b]["units"])
    best = None
    for slots in (2 * (diodes + outputs), 2 * (diodes + outputs) + 1):
        for diode_slots in itertools.combinations(range(slots), diodes):
            free = [k for k in range(slots) if k not in diode_slots]
            for output_slots in itertools.combinations(free, outputs):
                side = {**dict.fromkeys(diode_slots, "diode"), **dict.fromkeys(output_slots, "out")}
                if any(slots - 1 - k in side for k in side):
                    continue
                error = abs(sum(output_slots) / outputs - sum(diode_slots) / diodes)
                owner = [0 if k in side else 1 if slots - 1 - k in side else None for k in range(slots)]
                alternations = sum(x != y for x, y in zip(owner, owner[1:]))
                key = (round(error, 6), slots, -alternations)
                if best is None or key < best[0]:
                    best = key, slots, side
    _, slots, side = best
    names = {("a", "diode"): diode_a, ("a", "out"): out_a, ("b", "diode"): diode_b, ("b", "out"): out_b}
    row = []
    for k in range(slots):
        if k in side:
            row.append(unit(devices[names["a", side[k]]], names["a", side[k]]))
        elif slots - 1 - k in side:
            name = names["b", side[slots - 1 - k]]
            row.append(unit(devices[name], name))
        else:
            row.append(dummy(devices[diode_a]))
    return row


def tail_array(devices):
    """Tail and sink units on a grid, nearest the centre first. Each m6a unit takes a slot and its m6b twin
    the slot point-symmetric to it, tail units fill the next slots in point-symmetric pairs, and spare
    slots at the edge become dummies."""
    tail = units_of(devices, "m5")
    sinks = list(zip(units_of(devices, "m6a"), units_of(devices, "m6b")))
    rows = TAIL_ARRAY_ROWS
    columns = -(-(len(tail) + 2 * len(sinks)) // rows)
    grid = [[None] * columns for _ in range(rows)]

    def twin(slot):
        return rows - 1 - slot[0], columns - 1 - slot[1]

    def order(slot):
        r, c = slot
        return (r - (rows - 1) / 2) ** 2 + (c - (columns - 1) / 2) ** 2, min(slot, twin(slot))

    slots = sorted(((r, c) for r in range(rows) for c in range(columns)), key=order)
    for sink_a, sink_b in sinks:
        r, c = next(slot for slot in slots if slot != twin(slot) and grid[slot[0]][slot[1]] is None)
        grid[r][c] = sink_a
        r, c = twin((r, c))
        grid[r][c] = sink_b
    for r, c in slots:
        if grid[r][c] is None:
            grid[r][c] = tail.pop() if tail else dummy(devices["m5"])
    return grid


# one row of units

def orient(units):
    """Pick which terminal of each unit faces left so that neighbours share diffusion where their nets
    agree. Sharing a source costs a little less than sharing a drain, and an unshared end prefers its
    source outwards, mirrored about the row centre."""
    n = len(units)
    options = [("s", "d"), ("d", "s")]
    cost = [[0.0, 0.0] for _ in range(n)]
    back = [[0, 0] for _ in range(n)]
    for i, u in enumerate(units):
        for k, (left, right) in enumerate(options):
            prefer = 0.0 if (left == "s") == (i < n / 2) else 0.01
            if u.get("drain_left") is not None and u["drain_left"] != (left == "d"):
                prefer += 100.0
            if i == 0:
                cost[i][k] = prefer
                continue
            best = None
            for j, (pleft, pright) in enumerate(options):
                p = units[i - 1]
                shared = sharable(p, u) and p[pright] == u[left]
                step = (-1.0 - (0.1 if pright == "s" else 0.0)) if shared else 0.0
                total = cost[i - 1][j] + step + prefer
                if best is None or total < best[0]:
                    best = (total, j)
            cost[i][k], back[i][k] = best
    k = 0 if cost[-1][0] <= cost[-1][1] else 1
    picks = [0] * n
    for i in range(n - 1, -1, -1):
        picks[i] = k
        k = back[i][k]
    for u, k in zip(units, picks):
        u["left"], u["right"] = (u[t] for t in options[k])
    return units


def sharable(a, b):
    return a["model"] == b["model"] and a["w"] == b["w"]


class Row:
    """Units left to right at y = 0 (bottom of the diffusion), channel above, tie below."""

    def __init__(self, units, top_gates, bottom_gates, buses, share=True, gap=DIFF_GAP, down=(), li_strips=False):
        self.units = orient(units)
        self.li_strips = li_strips
        self.share = share
        self.down = set(down)
        self.top_gates = set(top_gates)
        self.bottom_gates = set(bottom_gates)
        self.buses = buses
        self.height = max(u["w"] for u in units)
        self.regions = []         # [x0, x1, net, chain]
        self.chains = []          # [x0, x1, width, model]
        x = 0.0
        previous = None
        for u in self.units:
            shared = (self.share and previous is not None and sharable(previous, u)
                      and previous["right"] == u["left"])
            if not shared:
                if previous is not None:
                    if previous["model"] != u["model"]:
                        x += MODEL_GAP
                    else:
                        x += DIFF_GAP if previous["right"] == u["left"] else gap
                self.chains.append([x, x, u["w"], u["model"]])
                self.regions.append([x, x + SD, u["left"], self.chains[-1]])
                x += SD
            u["x"] = x
            x += u["l"]
            self.regions.append([x, x + SD, u["right"], self.chains[-1]])
            x += SD
            self.chains[-1][1] = x
            previous = u
        self.width = x
        for net in {u["left"] for u in self.units} | {u["right"] for u in self.units}:
            assert net in buses or net in self.down or net in self.top_gates | self.bottom_gates, \
                f"net {net} has no bus in its row"

    def shift(self, dx):
        for u in self.units:
            u["x"] += dx
        for item in self.regions + self.chains:
            item[0] += dx
            item[1] += dx

    def x_range(self, names=None):
        chosen = [u for u in self.units if names is None or u["name"] in names]
        return chosen[0]["x"] - SD, chosen[-1]["x"] + chosen[-1]["l"] + SD

    def bus_y(self, net, index=None):
        """A rail listed twice gets a second line, tied to the ring at both ends, as a shield."""
        index = self.buses.index(net) if index is None else index
        return self.height + CHANNEL0 + BUS_PITCH * index

    def top(self):
        if not self.buses:
            return self.gate_y("top") + BUS_W / 2 + 0.02
        return self.bus_y(None, len(self.buses) - 1) + BUS_W / 2 + 0.02

    def strip_x(self, net, side):
        """Centre of the leftmost or rightmost source/drain strip of a net."""
        xs = [(x0 + x1) / 2 for x0, x1, name, _ in self.regions if name == net]
        return min(xs) if side == "left" else max(xs)

    def gate_y(self, side):
        return self.height + (BAR_LO + BAR_HI) / 2 if side == "top" else -(BAR_LO + BAR_HI) / 2

    def gate_side(self, u):
        if u["dummy"]:
            return "bottom"
        if u["g"] in self.top_gates:
            return "top"
        assert u["g"] in self.bottom_gates, f"gate {u['g']} has no side"
        return "bottom"


class Layout:
    def __init__(self):
        self.library = gdstk.Library("brosca_ota", unit=1e-6, precision=1e-9)
        self.cell = self.library.new_cell("brosca_ota")
        self.draw = Drawing(self.cell)
        self.lines = {}           # net -> [(y, x0, x1)] metal-2 lines that risers may join

    # devices

    def place_row(self, row, y0, ring_x, tie=True, below=None, tie_drop=0.0, split=(), untied=False):
        """below gives, for each net in row.down, the y of the metal-2 line that its strips drop to, or
        None to drop onto the metal-1 tie under the row. untied: neither a tie nor the ring lies under it."""
        below = below or {}
        d = self.draw
        n_implant = NSDM if row.units[0]["model"].startswith("nfet") else PSDM
        tie_implant = PSDM if n_implant == NSDM else NSDM
        rail = rail_of(row.units[0]["model"])
        row.y0 = y0

        # diffusion, then one implant and one threshold layer over the row
        for x0, x1, width, model in row.chains:
            d.rect(DIFF, x0, y0, x1, y0 + width)
        x0, x1 = row.chains[0][0], row.chains[-1][1]
        d.rect(n_implant, x0 - 0.125, y0 - 0.125, x1 + 0.125, y0 + row.height + 0.125)
        lvt = [c for c in row.chains if c[3].endswith("_lvt")]
        assert not lvt or len(lvt) == len(row.chains), "a row is all lvt or none"
        if lvt:
            d.rect(LVTN, x0 - 0.18, y0 - 0.18, x1 + 0.18, y0 + row.height + 0.18)

        # gates with their contact pads
        for u in row.units:
            side = row.gate_side(u)
            top = row.height + BAR_HI if side == "top" else u["w"] + 0.15
            bottom = -BAR_HI if side == "bottom" else -0.15
            d.rect(POLY, u["x"], y0 + bottom, u["x"] + u["l"], y0 + top)
            yc = y0 + row.gate_y(side)
            d.cuts(LICON, CUT, CUT_PITCH, u["x"] + 0.08, yc - 0.085, u["x"] + u["l"] - 0.08, yc + 0.085, 0)
            if u["dummy"] and not untied:
                d.rect(LI, u["x"], y0 - TIE_LO - tie_drop - 0.05, u["x"] + u["l"], yc + 0.165)
            elif u["dummy"]:
                # no tie or ring under the row: the gate pad joins the dummy's own left strip in li
                strip = u["x"] - SD / 2
                d.rect(LI, strip - 0.085, yc - 0.165, u["x"] + u["l"] - 0.08, yc + 0.165)
                d.rect(LI, strip - 0.085, yc - 0.165, strip + 0.085, y0 + 0.4)

        for side in ("top", "bottom"):
            pads = [u for u in row.units if row.gate_side(u) == side]
            if pads:
                yc = y0 + row.gate_y(side)
                d.rect(NPC, pads[0]["x"] - 0.1, yc - 0.185, pads[-1]["x"] + pads[-1]["l"] + 0.1, yc + 0.185)

        # gate bars and their lines
        for side, nets in (("top", row.top_gates), ("bottom", row.bottom_gates)):
            yc = y0 + row.gate_y(side)
            for net in sorted(nets):
                gated = [u for u in row.units if not u["dummy"] and u["g"] == net]
                if not gated:
                    continue

                # The li bar breaks at a pad of another net on its side, such as a dummy's tie, and the
                # metal-2 line joins the pieces.
                runs = [[]]
                for u in row.units:
                    if any(u is other for other in gated):
                        runs[-1].append(u)
                    elif row.gate_side(u) == side and runs[-1]:
                        runs.append([])
                for run in filter(None, runs):
                    d.rect(LI, run[0]["x"], yc - 0.165, run[-1]["x"] + run[-1]["l"], yc + 0.165)
                for u in gated:
                    d.contact_stack(u["x"] + u["l"] / 2, yc)
                self.add_line(net, yc, gated[0]["x"] + gated[0]["l"] / 2, gated[-1]["x"] + gated[-1]["l"] / 2)

        # source/drain strips up to their buses
        for x0, x1, net, chain in row.regions:
            xc = (x0 + x1) / 2
            start, span = d.strip_contacts(xc, y0, chain[2])
            mcons = int((span - CUT) / MCON_PITCH + 1e-9) + 1
            first = start + span / 2 - (mcons - 1) * MCON_PITCH / 2
            if row.li_strips:
                # li alone along the diffusion, metal 1 from the end that leaves the row: keeps metal off
                # the gate edges, at a few hundred ohms of li in a microamp branch
                up = net not in row.down and (net in row.buses or net in row.top_gates)
                first = first + (mcons - 1) * MCON_PITCH if up else first
                mcons = 1
            for k in range(mcons):
                d.box(MCON, xc, first + k * MCON_PITCH, CUT)
            low, high = first - CUT / 2 - 0.06, first + (mcons - 1) * MCON_PITCH + CUT / 2 + 0.06
            if net in row.down:
                target = below[net]
                if target is None:
                    d.rect(MET1, xc - STRIP_M1 / 2, y0 - TIE_LO - tie_drop - 0.05, xc + STRIP_M1 / 2, high)
                    continue
                d.rect(MET1, xc - STRIP_M1 / 2, target - 0.17, xc + STRIP_M1 / 2, high)
                bus = target
            else:
                if net in row.buses:
                    bus = y0 + row.bus_y(net)
                else:
                    side = "top" if net in row.top_gates else "bottom"
                    bus = y0 + row.gate_y(side)
                if bus > y0:
                    d.rect(MET1, xc - STRIP_M1 / 2, low, xc + STRIP_M1 / 2, bus + 0.17)
                else:
                    d.rect(MET1, xc - STRIP_M1 / 2, bus - 0.17, xc + STRIP_M1 / 2, high)
            d.via1(xc, bus)
            self.add_line(net, bus, xc, xc, ("left" if xc < 0 else "right") if net in split else None)

        # tie under the row, unless the ring runs there
        tie_y0, tie_y1 = y0 - TIE_HI - tie_drop, y0 - TIE_LO - tie_drop
        x0, x1 = ring_x
        if tie:
            d.rect(TAP, x0, tie_y0, x1, tie_y1)
            d.rect(tie_implant, x0, tie_y0 - 0.125, x1, tie_y1 + 0.125)
            d.rect(LI, x0, tie_y0, x1, tie_y1)
            d.rect(MET1, x0, tie_y0, x1, tie_y1)
            for layer, pitch in ((LICON, CUT_PITCH), (MCON, MCON_PITCH)):
                d.cuts(layer, CUT, pitch, x0 + TAP_W, tie_y0, x1 - TAP_W, tie_y1, 0.12)

        # rail buses run out to the ring
        for index, net in enumerate(row.buses):
            if net == rail:
                y = y0 + row.bus_y(net, index)
                self.add_line(rail, y, x0 + TAP_W / 2, x1 - TAP_W / 2)
                d.via1(x0 + TAP_W / 2, y)
                d.via1(x1 - TAP_W / 2, y)
        return tie_y0

    def add_line(self, net, y, x0, x1, tag=None):
        y = snap(y)
        for line in self.lines.setdefault(net, []):
            if abs(line[0] - y) < 1e-6 and line[3] == tag:
                line[1], line[2] = min(line[1], x0), max(line[2], x1)
                return
        self.lines[net].append([y, x0, x1, tag])

    def column(self, net, x, ys):
        """Metal-3 vertical at x through the given lines of its net, each extended to it."""
        ys = [snap(y) for y in ys]
        for line in self.lines[net]:
            if any(abs(line[0] - y) < 1e-6 for y in ys) and (line[3] is None or (line[3] == "left") == (x < 0)):
                line[1], line[2] = min(line[1], x), max(line[2], x)
                self.draw.via2(x, line[0])
        low, high = min(ys) - 0.3, max(ys) + 0.3
        self.draw.rect(MET3, x - RISER_W / 2, low, x + RISER_W / 2, high)
        return x, low, high

    def ring(self, x0, y0, x1, y1, implant, labels=()):
        """Tap ring on the outer box, labelled on its metal 1."""
        self.draw.tap_ring(x0, y0, x1, y1, implant, TAP_W)
        for text in labels:
            self.draw.label(MET1, text, x0 + TAP_W / 2, (y0 + y1) / 2)

    def span(self, net):
        ys = [line[0] for line in self.lines[net]]
        low, high = min(ys) - 0.3, max(ys) + 0.3
        return low, max(high, low + 1.2)

    def risers(self, plan, fixed=()):
        """Metal-3 verticals, each joining every metal-2 line of its net by a via2. A plan entry gives the
        nets, a first column and the direction to move when it is taken. Two nets in one entry stand
        mirrored about x = 0 and run the same length, so both sides of a pair carry the same riser."""
        d = self.draw
        placed = {}

        def joint(nets):
            spans = [self.span(net) for net in nets]
            return min(low for low, _ in spans), max(high for _, high in spans)

        def free(nets, x):
            low, high = joint(nets)
            return all(abs(ox - x) >= RISER_W + 0.3 or high + 0.3 < olow or ohigh + 0.3 < low
                       for ox, olow, ohigh in list(placed.values()) + list(fixed))

        step = RISER_W + 0.4
        for nets, x, direction in plan:
            while not all(free(nets, x * (1 if k == 0 else -1)) for k in range(len(nets))):
                x += direction * step
            for k, net in enumerate(nets):
                placed[net] = (x if k == 0 else -x,) + joint(nets)
        for net, (x, low, high) in placed.items():
            for line in self.lines[net]:
                line[1], line[2] = min(line[1], x), max(line[2], x)
                d.via2(x, line[0])
            d.rect(MET3, x - RISER_W / 2, low, x + RISER_W / 2, high)
        return placed

    def draw_lines(self):
        for net, lines in self.lines.items():
            for y, x0, x1, _ in lines:
                self.draw.rect(MET2, x0 - 0.2, y - BUS_W / 2, x1 + 0.2, y + BUS_W / 2)

    def mim(self, x0, y0):
        """Cc: capm on a metal-3 bottom plate, metal 4 over it as the top plate."""
        d = self.draw
        w, l, _ = SIZES["cc"]
        d.rect(CAPM, x0, y0, x0 + w, y0 + l)
        d.rect(MET3, x0 - 0.5, y0 - 0.5, x0 + w + 0.5, y0 + l + 0.5)
        d.rect(MET4, x0, y0, x0 + w, y0 + l)
        margin = 0.5
        d.cuts(VIA3, 0.2, 1.0, x0 + margin, y0 + margin, x0 + w - margin, y0 + l - margin, 0)
        return x0, y0, x0 + w, y0 + l


def build():
    devices = device_table()
    lay = Layout()
    d = lay.draw

    # rows, bottom to top
    grid = tail_array(devices)
    for line in grid:
        for u in line:
            if u["name"] in ("m6a", "m6b"):
                u["drain_left"] = u["name"] == "m6a"
    tail_rows = [Row([dummy(devices["m5"])] + line + [dummy(devices["m5"])], [], ["vbn"],
                     [net for net in ("tail", "sa", "sb", "vss") if net == "vss" or any(u["d"] == net for u in line)])
                 for line in grid]
    cross = Row([dummy(devices["m2a"])] + common_centroid(devices, "m2a", "m2b") + [dummy(devices["m2a"])],
                ["sb"], ["sa"], ["sa"], share=False, gap=PAIR_GAP, down=["tail", "vss"], li_strips=True)
    pair_units = [dummy(devices["m1a"])] + common_centroid(devices, "m1a", "m1b") + [dummy(devices["m1a"])]
    pair = Row(pair_units + [unit(devices["m9"], "m9")], ["inn"], ["inp"], ["db", "vss", "da", "vdd"],
               share=False, gap=PAIR_GAP, down=["sa", "sb"], li_strips=True)
    output = Row([unit(devices[name], name) for name in ("m8a", "m4a", "m4b", "m8")],
                 ["dc"], ["vbnc"], ["dc", "dm", "vss", "dn", "out"])
    mirror = Row([dummy(devices["m3a"])] + mirror_interleave(devices, "m3a", "m3c", "m3b", "m3d")
                 + [dummy(devices["m3a"])], ["da"], ["db"], ["dd", "vdd", "dcp", "vdd"], gap=PAIR_GAP)
    cascode = Row(common_centroid(devices, "m7a", "m7"), [], ["vbpc"], ["dc", "dcp", "dd", "out"])

    # centre every row on x = 0; the pair row so that its rightmost sb strip sits over the cross pair's, for a
    # straight sb riser, which leaves m9 hanging to the right
    for row in tail_rows + [cross, output, mirror, cascode]:
        row.shift(-row.width / 2)
    matched = [u["name"] for u in pair.units if u["name"] != "m9"]
    pair.shift(cross.strip_x("sb", "right") - pair.strip_x("sb", "right"))

    nmos = tail_rows + [cross, pair, output]
    pmos = [mirror, cascode]
    half_n = max(max(abs(r.x_range()[0]), r.x_range()[1]) for r in nmos) + 1.0
    half_p = max(max(abs(r.x_range()[0]), r.x_range()[1]) for r in pmos) + 1.0
    ring_n = (-half_n - TAP_W, half_n + TAP_W)
    ring_p = (-half_p - TAP_W, half_p + TAP_W)

    # stack the NMOS rows inside the p+ ring
    y = 0.0
    bottom_n = y
    for row in tail_rows:
        y += TIE_HI
        lay.place_row(row, y, ring_n, tie=row is not nmos[0])
        y = y + row.top() + 0.45

    # The cross pair drops its sources to a tail line under it, and shares the channel above it with the
    # input pair: sa on two short segments, sb straight through on metal 1 to the cross pair's gate line.
    tie_drop = 0.7
    y += TIE_HI + tie_drop
    y_cross = y
    tail_y = y_cross - 1.05
    lay.place_row(cross, y_cross, ring_n, below={"tail": tail_y, "vss": None}, tie_drop=tie_drop, split=["sa"])
    sa_top = y_cross + cross.bus_y("sa")
    sb_gate = y_cross + cross.gate_y("top")
    sa_gate = y_cross + cross.gate_y("bottom")
    y_pair = sa_top + BUS_W / 2 + 0.3 + BAR_HI
    lay.place_row(pair, y_pair, ring_n, tie=False, below={"sa": sa_top, "sb": sb_gate}, split=["sa"],
                  untied=True)
    y = y_pair + pair.top() + 0.45
    y += TIE_HI
    lay.place_row(output, y, ring_n)
    y = y + output.top() + 0.45
    top_n = y + 0.4
    lay.ring(ring_n[0], bottom_n, ring_n[1], top_n + TAP_W, PSDM, ["vss"])

    # PMOS rows in their well, inside the n+ ring
    y = top_n + TAP_W + 0.13 + 0.5 + 0.18
    bottom_p = y
    for row in pmos:
        y += TIE_HI
        lay.place_row(row, y, ring_p, tie=row is not pmos[0])
        y = y + row.top() + 0.45
    top_p = y + 0.4
    lay.ring(ring_p[0], bottom_p, ring_p[1], top_p + TAP_W, NSDM, ["vdd"])
    d.rect(NWELL, ring_p[0] - 0.18, bottom_p - 0.18, ring_p[1] + 0.18, top_p + TAP_W + 0.18)

    # metal-3 columns of the pair nets; sa climbs over the outer strips of the cross pair
    sink_row = {net: row for row in tail_rows for net in ("sa", "sb") if net in row.buses}
    sa_left, sa_right = cross.strip_x("sa", "left"), cross.strip_x("sa", "right")
    # sb rises between the two tail strips right of centre, where a source of m2a meets one of m2b
    tails = sorted((x0 + x1) / 2 for x0, x1, net, _ in cross.regions if net == "tail")
    sb_x = snap((tails[-1] + tails[-2]) / 2)
    # da and db climb beside the output row, each over an outer mirror gate of its own net, so that
    # neither crosses a gate of the other side
    gated = {net: [u["x"] + u["l"] / 2 for u in mirror.units if not u["dummy"] and u["g"] == net]
             for net in ("da", "db")}
    da_x, db_x = snap(min(gated["da"])), snap(max(gated["db"]))
    columns = {
        "sa": [lay.column("sa", sa_left, [sink_row["sa"].y0 + sink_row["sa"].bus_y("sa"), sa_gate, sa_top]),
               lay.column("sa", sa_right, [sa_gate, sa_top])],
        "sb": [lay.column("sb", sb_x, [sink_row["sb"].y0 + sink_row["sb"].bus_y("sb"), sb_gate])],
        "da": [lay.column("da", da_x, [y_pair + pair.bus_y("da"), mirror.y0 + mirror.gate_y("top")])],
        "db": [lay.column("db", db_x, [y_pair + pair.bus_y("db"), mirror.y0 + mirror.gate_y("bottom")])],
    }
    fixed = [c for net in columns for c in columns[net]]

    # other risers: the b side mirrors the a side about x = 0; those that reach the PMOS rows stay near its ring
    hp = pair.x_range(matched)[1]
    step = RISER_W + 0.4
    inner = half_p - 0.8
    plan = [
        (("tail",), 0.0, 1), (("dc",), 0.0, 1), (("dd",), step, 1), (("dcp",), -step, -1),
        (("out",), inner - step, -1), (("vdd",), inner - 2 * step, -1),
        (("vbpc",), -inner + step, 1),
        (("vbn",), -hp - step, -1),
        (("inp",), pair.x_range()[1] + step, 1), (("inn",), pair.x_range()[1] + step, 1),
        (("vbnc",), hp + step, 1),
    ]
    risers = lay.risers(plan, fixed)

    # Cc beside the PMOS rows, clear of every riser by the MIM spacing to unrelated metal 3
    right = max(x for x, low, high in risers.values() if high > top_n) + RISER_W / 2
    mx0 = max(right, ring_p[1]) + 2.0
    my0 = top_n + TAP_W + 1.0
    cx0, cy0, cx1, cy1 = lay.mim(mx0, my0)
    out_x, out_low, out_high = risers["out"]
    via_y = min(max(cy0 + 2.0, out_low + 0.5), out_high - 0.5)
    d.box(VIA3, out_x, via_y, 0.2)
    d.rect(MET4, out_x - 0.3, via_y - 0.3, cx0 + 1.0, via_y + 0.3)

    # bottom plate down to the p+ ring
    plate_y = top_n + TAP_W / 2
    tab_x = (cx0 + cx1) / 2
    d.rect(MET3, tab_x - 0.5, plate_y - 0.3, tab_x + 0.5, cy0)
    if tab_x > ring_n[1] - TAP_W:
        d.rect(MET1, ring_n[1] - TAP_W, top_n, tab_x + 0.5, top_n + TAP_W)
    d.via2(tab_x, plate_y)
    d.box(MET2, tab_x, plate_y, 0.5)
    d.via1(tab_x, plate_y)

    lay.draw_lines()

    # port labels
    for net in PORTS:
        if net in risers:
            x, low, high = risers[net]
            d.label(MET3, net, x, (low + high) / 2)
    return lay.library


if __name__ == "__main__":
    write_cell(build, "build/layout/brosca_ota.gds", __doc__)
