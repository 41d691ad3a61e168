# ----------------------------------------------------------------------------
#  vco_core.py    drawn VCO core for sky130, with klayout.db
# ----------------------------------------------------------------------------

import argparse
import pathlib

import klayout.db as db

# ----------------------------------------------------------------------------
#  Layers
# ----------------------------------------------------------------------------

NWELL, DIFF, TAP, POLY, LICON, NPC = (64, 20), (65, 20), (65, 44), (66, 20), (66, 44), (95, 20)
NSDM, PSDM, RPM, URPM, POLYRES = (93, 44), (94, 20), (86, 20), (79, 20), (66, 13)
LI, MCON, MET1, VIA1, MET2, VIA2 = (67, 20), (67, 44), (68, 20), (68, 44), (69, 20), (69, 44)
MET3, VIA3, MET4, VIA4, MET5, CAPM = (70, 20), (70, 44), (71, 20), (71, 44), (72, 20), (89, 44)
METALS = [LI, MET1, MET2, MET3, MET4, MET5]

# cut above each metal: layer, size, space, margin inside both metals (nm)
CUTS = {
    LI:   (MCON, 170, 190, 60),
    MET1: (VIA1, 150, 170, 85),
    MET2: (VIA2, 200, 200, 85),
    MET3: (VIA3, 200, 200, 90),
    MET4: (VIA4, 800, 800, 310),
}

# ----------------------------------------------------------------------------
#  Drawing
# ----------------------------------------------------------------------------


class Canvas:
    """Boxes in nm on one cell, mirrored in x where sign is -1."""

    def __init__(self, layout, cell, sign=1):
        self.layout, self.cell, self.sign = layout, cell, sign

    def side(self, sign):
        return Canvas(self.layout, self.cell, sign)

    def rect(self, layer, x1, y1, x2, y2):
        x1, x2 = self.sign * x1, self.sign * x2
        box = db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.cell.shapes(self.layout.layer(*layer)).insert(box)

    def label(self, layer, text, x, y):
        self.cell.shapes(self.layout.layer(layer[0], 5)).insert(db.Text(text, self.sign * x, y))

    def cuts(self, layer, x1, y1, x2, y2, size, space):
        pitch = size + space
        nx, ny = max(1, (x2 - x1 + space) // pitch), max(1, (y2 - y1 + space) // pitch)
        sx = x1 + (x2 - x1 - nx * pitch + space) // 10 * 5
        sy = y1 + (y2 - y1 - ny * pitch + space) // 10 * 5
        for i in range(nx):
            for j in range(ny):
                self.rect(layer, sx + i * pitch, sy + j * pitch, sx + i * pitch + size, sy + j * pitch + size)

    def via(self, lower, upper, x1, y1, x2, y2):
        """Via stack, every metal covering the box."""
        start, stop = METALS.index(lower), METALS.index(upper)
        for metal in METALS[start:stop]:
            cut, size, space, margin = CUTS[metal]
            self.cuts(cut, x1 + margin, y1 + margin, x2 - margin, y2 - margin, size, space)
        for metal in METALS[start:stop + 1]:
            self.rect(metal, x1, y1, x2, y2)


# ----------------------------------------------------------------------------
#  Devices
# ----------------------------------------------------------------------------


def mos(c, x, y, w, l, n, kind, bars=()):
    """n gates over one diffusion, every source and drain contacted up to met1.

    A bar (first, last, side, lift) joins gates with a contacted poly strip,
    lift further out than the closest legal place. Returns the columns' x.
    """
    pitch = l + 330
    right = x + n * pitch + 290
    c.rect(DIFF, x, y, right, y + w)
    c.rect(NSDM if kind == "n" else PSDM, x - 125, y - 125, right + 125, y + w + 125)
    columns = []
    for i in range(n + 1):
        left = x + 60 + i * pitch
        c.cuts(LICON, left, y + 70, left + 170, y + w - 70, 170, 170)
        c.rect(LI, left, y - 10, left + 170, y + w + 10)
        c.cuts(MCON, left, y + 70, left + 170, y + w - 70, 170, 190)
        c.rect(MET1, left - 45, y + 10, left + 215, y + w - 10)
        columns.append(left + 85)
    gates = [x + 310 + i * pitch for i in range(n)]
    ends = [[y - 130, y + w + 130] for _ in gates]
    for first, last, side, *lift in bars:
        x1, x2 = gates[first], gates[last] + l
        if x2 - x1 < 330:
            x1, x2 = (x1 + x2) // 2 - 165, (x1 + x2) // 2 + 165
        lift = lift[0] if lift else 0
        y1, y2 = (y + w + 160 + lift, y + w + 490 + lift) if side == "top" else (y - 490 - lift, y - 160 - lift)
        c.rect(POLY, x1, y1, x2, y2)
        c.cuts(LICON, x1 + 50, y1 + 80, x2 - 50, y2 - 80, 170, 170)
        c.rect(NPC, x1 - 50, y1 - 20, x2 + 50, y2 + 20)
        c.rect(LI, x1 - 30, y1 + 80, x2 + 30, y2 - 80)
        c.cuts(MCON, x1 - 30, y1 + 80, x2 + 30, y2 - 80, 170, 190)
        c.rect(MET1, x1 - 60, y1 + 20, x2 + 60, y2 - 20)
        for i in range(first, last + 1):
            ends[i][side == "top"] = y1 if side == "top" else y2
    for gate, (low, high) in zip(gates, ends):
        c.rect(POLY, gate, low, gate + l, high)
    return columns


def tap(c, kind, x1, y1, x2, y2, pieces=None):
    """Substrate (p) or well (n) tap, contacted over each piece (y1, y2) given."""
    c.rect(TAP, x1, y1, x2, y2)
    c.rect(PSDM if kind == "p" else NSDM, x1 - 125, y1 - 125, x2 + 125, y2 + 125)
    for low, high in pieces or [(y1, y2)]:
        contacts(c, x1, low, x2, high)


def contacts(c, x1, y1, x2, y2):
    c.cuts(LICON, x1 + 120, y1 + 120, x2 - 120, y2 - 120, 170, 170)
    c.rect(LI, x1 + 40, y1 + 40, x2 - 40, y2 - 40)
    c.cuts(MCON, x1 + 100, y1 + 100, x2 - 100, y2 - 100, 170, 190)
    c.rect(MET1, x1 + 40, y1 + 40, x2 - 40, y2 - 40)


def resistor(c, x, y, w, l, kind, across=False, marker=True):
    """Poly resistor up from (x, y) at its body's end, or along x if across.

    Returns the met1 of its heads, the lower first. Resistors side by side
    share one marker, drawn by the caller, because overlapping markers leave
    slivers that fail urpm.1a.
    """
    def box(layer, a1, b1, a2, b2):
        if across:
            c.rect(layer, b1, a1, b2, a2)
        else:
            c.rect(layer, a1, b1, a2, b2)

    centre, start = (y, x) if across else (x, y)
    half = w // 2
    box(POLY, centre - half, start - 2080, centre + half, start + l + 2080)
    box(POLYRES, centre - half, start, centre + half, start + l)
    if marker:
        mark = max(w + 400, 1270) // 2
        box(URPM if kind == "xhigh" else RPM, centre - mark, start - 2280, centre + mark, start + l + 2280)
    box(PSDM, centre - half - 110, start - 2190, centre + half + 110, start + l + 2190)
    box(NPC, centre - half - 95, start - 2175, centre + half + 95, start + l + 2175)
    heads = []
    for low, high in ((start - 2000, start), (start + l, start + l + 2000)):
        for slot in ([0] if w < 1000 else [-355, 355]):
            box(LICON, centre + slot - 95, low, centre + slot + 95, high)
        box(LI, centre - half, low - 80, centre + half, high + 80)
        if across:
            c.cuts(MCON, low + 10, centre - half, high - 10, centre + half, 170, 190)
        else:
            c.cuts(MCON, centre - half, low + 10, centre + half, high - 10, 170, 190)
        box(MET1, centre - half + 50, low - 50, centre + half - 50, high + 50)
        head = (centre - half + 50, low - 50, centre + half - 50, high + 50)
        heads.append((head[1], head[0], head[3], head[2]) if across else head)
    return heads


def mim(c, x, y, size):
    """MIM top plate, over a met3 plate drawn apart."""
    c.rect(CAPM, x, y, x + size, y + size)
    c.cuts(VIA3, x + 400, y + 400, x + size - 400, y + size - 400, 200, 200)
    c.rect(MET4, x + 200, y + 200, x + size - 200, y + size - 200)


# ----------------------------------------------------------------------------
#  Varactor rows
# ----------------------------------------------------------------------------
# Each group has its l plate below the row's pfets and its h plate above. The
# bias resistors lie under the MIMs, which is allowed because via2 stays out
# from under capm. Coordinate u runs outward from the array's inner edge.

UNIT = 6600          # unit pitch
VCAP = 5000          # varactor MIM side
CTRL = (5850, 6550)  # the group's own control line, over the pfets
TRACK = 400          # a control line passing on to an inner group
LANE = 1200          # bias resistor pitch under a MIM row
ROW_GAP = 1800       # between rows, holding the bias lines clear of the plates


def varactor_top(tracks):
    return 7300 + 600 * max(tracks - 1, 0)


def varactor_height(tracks):
    return varactor_top(tracks) + 5640 + ROW_GAP


def track_y(index):
    low = CTRL[1] + 200 + index * (TRACK + 200)
    return low, low + TRACK


def varactor_row(c, u0, base, slots, unbiased=()):
    """slots are (group, units) from the inner edge, a group of None for dummies.

    Returns each group's control line (y), the bias lines as vbl and vbh, and
    the MIM rows under the tank straps.
    """
    groups = [(name, units, sum(count for _, count in slots[:index])) for index, (name, units) in enumerate(slots)]
    active = [group for group in groups if group[0]]
    top = base + varactor_top(len(active) - 1)
    lines, marks = {}, []
    for name, units, first in groups:
        start, stop = u0 + first * UNIT, u0 + (first + units) * UNIT
        if not name:
            for plate, capm in ((base, base + 140), (top, top + 500)):
                dummies(c, start + 800, units, capm, VCAP, UNIT, (plate, plate + 5640), first == 0)
            continue
        index = active.index((name, units, first))
        for unit in range(units):
            u = start + unit * UNIT
            mim(c, u + 800, base + 140, VCAP)
            mim(c, u + 800, top + 500, VCAP)
            c.via(MET1, MET3, u + 900, base + 5240, u + 1300, base + 5640)
            c.via(MET1, MET3, u + 900, top, u + 1300, top + 400)
            tap(c, "n", u + 1425, base + 5800, u + 1925, base + 6600)
            c.via(MET1, MET2, u + 1465, base + CTRL[0], u + 1885, base + CTRL[1])
            columns = mos(c, u + 2225, base + 5800, 800, 1000, 2, "p",
                          bars=[(0, 0, "top", top + 50 - (base + 6760)), (1, 1, "bottom")])
            for column in columns:
                c.via(MET1, MET2, column - 130, base + CTRL[0], column + 130, base + CTRL[1])
        c.rect(MET3, start + 660, base, stop - 660, base + 5640)
        c.rect(MET3, start + 660, top, stop - 660, top + 5640)
        c.rect(MET1, start + 800, base + 5240, stop - 1600, base + 5640)
        c.rect(MET1, start + 800, top, stop - 1600, top + 400)
        c.rect(NWELL, start + 1245, base + 5620, stop - 1245, base + 6780)
        c.rect(MET2, start + 1425, base + CTRL[0], stop - 1425, base + CTRL[1])
        if index == 0:
            c.rect(MET2, 0, base + CTRL[0], start + 1425, base + CTRL[1])
            lines[name] = base + CTRL[0]
        else:
            low, high = track_y(index - 1)
            c.rect(MET2, start + 600, base + CTRL[0], start + 1425, base + high)
            c.rect(MET2, 0, base + low, start + 1200, base + high)
            lines[name] = base + low

        # bias resistors
        for lane, bus, line in [] if name in unbiased else ((base + 1600 + index * LANE, base + 5240, (base - 700, base - 300)),
                                (top + 3900 - index * LANE, top + 400, (top + 5940, top + 6340))):
            if units * UNIT >= 26000:
                head = start + 4000
            elif index == len(active) - 1:
                head = stop - 22550
            else:
                head = start + 3000
            inner, outer = resistor(c, head, lane, 350, 20000, "xhigh", across=True, marker=False)
            if head == stop - 22550:
                inner, outer = outer, inner
            marks.append((head - 2280, lane - 635, head + 22280, lane + 635))
            c.rect(MET1, inner[0], min(lane, bus), inner[0] + 400, max(lane, bus))
            c.via(MET1, MET2, outer[0], lane - 200, outer[0] + 400, lane + 200)
            c.rect(MET2, outer[0], min(lane, line[0]), outer[0] + 400, max(lane, line[1]))
    for part in (base, top) if marks else ():
        boxes = [box for box in marks if part <= box[1] < part + 5640]
        c.rect(URPM, min(box[0] for box in boxes), min(box[1] for box in boxes),
               max(box[2] for box in boxes), max(box[3] for box in boxes))
    end = u0 + sum(units for _, units in slots) * UNIT
    for low, high in ((base - 700, base - 300), (top + 5940, top + 6340)):
        c.rect(MET2, 0, low, end, high)
    c.rect(MET4, u0 + 1000, base + 340, end - 1000, base + 4940)
    c.rect(MET4, u0 + 1000, top + 700, end - 1000, top + 5300)
    lines["vbl"], lines["vbh"] = base - 700, top + 5940
    gaps = [u0 + unit * UNIT for unit in range(1, (end - u0) // UNIT)]
    lines["tank"] = [(base + 340, base + 4940, gaps), (top + 700, top + 5300, gaps)]
    return lines


# ----------------------------------------------------------------------------
#  Bank rows
# ----------------------------------------------------------------------------
# A bit's gate line passes under the bits inside it. Each resistor's tank end
# lies under the next unit in, so its line runs on met2 to the inner dummy.

BANK = 7200               # unit pitch
BCAP = 5600               # bank MIM side
BANK_HEIGHT = 11900
BANK_GATES = [(1780, 2180), (1240, 1640), (700, 1100)]   # own bit, then passing lines
BANK_VSS = (2400, 3500)


def dummies(c, u, count, y, size, pitch, plate, inner):
    """Run of MIMs with both plates on the tank, tied outside the array."""
    for index in range(count):
        mim(c, u + index * pitch, y, size)
    left, right = u - 140, u + (count - 1) * pitch + size + 140
    edge = (left - 860, left) if inner else (right, right + 860)
    c.rect(MET3, min(edge[0], left), plate[0], max(edge[1], right), plate[1])
    c.cuts(VIA3, edge[0] + 200, plate[0] + 300, edge[1] - 200, plate[1] - 300, 200, 200)
    c.rect(MET4, min(edge[0], u + 200), plate[0] + 200, max(edge[1], right - 340), plate[1] - 200)


def bank_row(c, u0, base, slots):
    """slots hold a bit, or None for a dummy, from the inner edge outward."""
    bits = [bit for bit in dict.fromkeys(slots) if bit is not None]
    end = u0 + len(slots) * BANK
    lines, marks = {}, []
    for slot, bit in enumerate(slots):
        u = u0 + slot * BANK
        if bit is None:
            if slot == 0 or slots[slot - 1] is not None:
                count = next((n for n in range(1, len(slots) - slot) if slots[slot + n] is not None), len(slots) - slot)
                dummies(c, u + 800, count, base + 5850, BCAP, BANK, (base + 5350, base + 11590), slot == 0)
            continue
        mim(c, u + 800, base + 5850, BCAP)
        columns = mos(c, u + 1535, base + 2330, 3000, 150, 8, "n", bars=[(0, 7, "bottom")])
        for index, column in enumerate(columns):
            low, high = BANK_VSS if index % 2 == 0 else (3700, 5200)
            c.via(MET1, MET2, column - 130, base + low, column + 130, base + high)
        c.rect(MET2, u + 1535, base + 3700, u + 5665, base + 5750)
        c.via(MET2, MET3, u + 1535, base + 5350, u + 5665, base + 5750)
    for index, bit in enumerate(bits):
        first = slots.index(bit)
        last = len(slots) - slots[::-1].index(bit)
        start, stop = u0 + first * BANK, u0 + last * BANK
        c.rect(MET3, start + 660, base + 5350, stop - 660, base + 11590)
        c.rect(MET1, start + 1000, base + BANK_GATES[0][0], stop - 1000, base + BANK_GATES[0][1])
        low, high = BANK_GATES[index]
        c.rect(MET1, 0, base + low, start + 1000, base + high)
        c.rect(MET1, start + 600, base + low, start + 1000, base + BANK_GATES[0][1])
        lines[bit] = base + low

        # resistor to the tank
        lane = base + 7000 + index * LANE
        inner, outer = resistor(c, start - 5100, lane, 350, 10000, "xhigh", across=True, marker=False)
        marks.append((start - 7380, lane - 635, start + 7180, lane + 635))
        c.via(MET1, MET2, inner[0], lane - 200, inner[0] + 400, lane + 200)
        c.rect(MET2, u0 - 100, lane - 200, inner[0] + 400, lane + 200)
        c.via(MET1, MET2, outer[0], lane - 200, outer[0] + 400, lane + 200)
        c.rect(MET2, outer[0], base + 5750, outer[0] + 400, lane + 200)
    c.via(MET2, MET3, u0 - 100, base + 6800, u0 + 500, base + 7200 + (len(bits) - 1) * LANE)
    c.rect(URPM, min(box[0] for box in marks), min(box[1] for box in marks),
           max(box[2] for box in marks), max(box[3] for box in marks))

    # substrate strip and source line
    tap(c, "p", 0, base, end, base + 600)
    c.rect(LI, -100, base + 40, 100, base + 560)
    c.rect(MET1, -100, base + 40, 100, base + 560)
    c.rect(MET2, 0, base + BANK_VSS[0], end, base + BANK_VSS[1])
    for slot in range(len(slots) + 1):
        u = u0 + slot * BANK
        c.via(MET1, MET2, u - 200, base + 40, u + 200, base + 560)
        c.rect(MET2, u - 200, base + 40, u + 200, base + BANK_VSS[1])
    c.rect(MET4, u0 - 100, base + 6050, end - 1000, base + 11250)
    lines["tank"] = [(base + 6050, base + 11250, [u0 + slot * BANK for slot in range(1, len(slots))])]
    return lines


# ----------------------------------------------------------------------------
#  Group switches
# ----------------------------------------------------------------------------
# The cell's taps lie under the vss and vdd columns, at x0 + 250 and x0 + 8430.


def switch(c, x0, y0, taps):
    """taps give the column (x) for vctrl, vpark, c, b and bb, or a label for b."""
    d = y0 + 560
    tap(c, "p", x0, d, x0 + 500, d + 2000)
    tap(c, "n", x0 + 8180, d, x0 + 8680, d + 2000)
    c.rect(NWELL, x0 + 4420, d - 180, x0 + 8860, d + 2180)
    mos(c, x0 + 800, d, 420, 150, 1, "n", bars=[(0, 0, "bottom")])
    nfet = mos(c, x0 + 1870, d, 2000, 150, 4, "n", bars=[(0, 0, "bottom"), (3, 3, "bottom"), (1, 2, "top")])
    pfet = mos(c, x0 + 4600, d, 2000, 150, 4, "p", bars=[(0, 0, "top"), (3, 3, "top"), (1, 2, "bottom")])
    mos(c, x0 + 7110, d, 840, 150, 1, "p", bars=[(0, 0, "bottom")])
    c.rect(NSDM, x0 + 675, d - 125, x0 + 4205, d + 2125)
    c.rect(PSDM, x0 + 4475, d - 125, x0 + 8005, d + 2125)
    bands = {"vctrl": (d + 40, d + 600), "c": (d + 760, d + 1240), "vpark": (d + 1400, d + 1960)}
    for columns in (nfet, pfet):
        for column, net in zip(columns, ("vctrl", "c", "vpark", "c", "vctrl")):
            c.via(MET1, MET2, column - 130, bands[net][0], column + 130, bands[net][1])
    for net, (low, high) in bands.items():
        c.rect(MET2, x0 + 1885, low, x0 + 6795, high)
        c.via(MET2, MET3, taps[net] - 250, low, taps[net] + 250, high)

    # inverter
    c.rect(MET1, x0 + 400, d + 40, x0 + 900, d + 380)
    c.rect(MET1, x0 + 7800, d + 40, x0 + 8300, d + 780)
    c.rect(MET1, x0 + 1295, d + 10, x0 + 1555, d + 2130)
    c.rect(MET1, x0 + 7125, d + 10, x0 + 7385, d + 2130)
    c.via(MET1, MET3, x0 + 40, d + 40, x0 + 460, d + 1960)
    c.via(MET1, MET3, x0 + 8220, d + 40, x0 + 8640, d + 1960)

    # gate lines
    for net, (x1, x2), (low, high) in (("b", (x0 + 900, x0 + 7780), (y0, y0 + 400)),
                                       ("bb", (x0 + 1295, x0 + 7385), (d + 2130, d + 2530))):
        where = taps.get(net)
        if isinstance(where, str):
            c.rect(MET1, x1, low, x2, high)
            c.label(MET1, where, (x1 + x2) // 2, (low + high) // 2)
            continue
        if where is not None:
            x1, x2 = min(x1, where - 250), max(x2, where + 250)
            c.via(MET1, MET3, where - 250, low, where + 250, high)
        c.rect(MET1, x1, low, x2, high)


# ----------------------------------------------------------------------------
#  Cross-coupled pair
# ----------------------------------------------------------------------------
# Two rows of 20 two-finger units alternate between the devices, the upper
# row starting with the other one, so both share one centroid.

PAIR_HALF = 9745     # half the diffusion's width
COLLECTOR = 16500    # inner edge of the tank collectors, from the centre line


def pair(c, y):
    rows = [y + 530, y + 6890]
    for row, d in enumerate(rows):
        bars = [(2 * unit, 2 * unit + 1, "top" if (unit + row) % 2 == 0 else "bottom") for unit in range(20)]
        columns = mos(c, -PAIR_HALF, d, 5000, 150, 40, "n", bars=bars)
        bands = {"p": (d + 50, d + 1350), "tail": (d + 1550, d + 3450), "n": (d + 3650, d + 4950)}
        for index, x in enumerate(columns):
            net = "tail" if index % 2 == 0 else ("p" if ((index - 1) // 2 + row) % 2 == 0 else "n")
            c.via(MET1, MET2, x - 130, bands[net][0], x + 130, bands[net][1])
        first, last = columns[0] - 130, columns[-1] + 130
        c.rect(MET2, -COLLECTOR - 1000, bands["p"][0], last, bands["p"][1])
        c.rect(MET2, first, bands["n"][0], COLLECTOR + 1000, bands["n"][1])
        c.rect(MET2, first, bands["tail"][0], last, bands["tail"][1])
        c.via(MET2, MET3, -600, bands["tail"][0], 600, bands["tail"][1])
        c.rect(MET1, -COLLECTOR - 1000, d - 530, PAIR_HALF - 300, d - 130)
        c.rect(MET1, -PAIR_HALF + 300, d + 5130, COLLECTOR + 1000, d + 5530)
        for sign, (low, high), (band_low, band_high) in ((-1, (d - 530, d - 130), bands["p"]),
                                                        (1, (d + 5130, d + 5530), bands["n"])):
            side = c.side(sign)
            side.via(MET1, MET3, COLLECTOR, low, COLLECTOR + 1000, high)
            side.via(MET2, MET3, COLLECTOR, band_low, COLLECTOR + 1000, band_high)

    # substrate ring, contacted clear of the gate lines
    tap(c, "p", -PAIR_HALF - 855, y + 12620, PAIR_HALF + 855, y + 13220)
    tap(c, "p", -PAIR_HALF - 855, y - 500, -PAIR_HALF - 355, y + 12620, [(y + 540, y + 6220), (y + 6900, y + 12400)])
    tap(c, "p", PAIR_HALF + 355, y - 500, PAIR_HALF + 855, y + 12620, [(y - 300, y + 5520), (y + 6200, y + 11880)])
    c.rect(MET3, -600, y - 2000, 600, rows[1] + 3450)
    c.label(MET3, "tail", 0, y - 1800)


# ----------------------------------------------------------------------------
#  Amplitude damping
# ----------------------------------------------------------------------------


def damping(c, y, length, lane, gates):
    """gates give the nfet's and the pfet's gate columns; lane is the resistors' x."""
    d = y + 530
    tap(c, "p", -4430, d, -3930, d + 5000)
    tap(c, "n", 3750, d, 4250, d + 5000)
    c.rect(NWELL, 100, d - 180, 7900, d + 5180)
    nfet = mos(c, -3630, d, 5000, 150, 4, "n", bars=[(0, 3, "bottom")])
    halves = [mos(c, x, d, 5000, 150, 6, "p", bars=[(0, 5, "top")]) for x in (280, 4550)]
    bands = {"dp": (d + 200, d + 2000), "dn": (d + 3000, d + 4800)}
    for columns in [nfet] + halves:
        for index, x in enumerate(columns):
            band = bands["dp" if index % 2 == 0 else "dn"]
            c.via(MET1, MET2, x - 130, band[0], x + 130, band[1])
    for x in (-4180, 4000):
        c.via(MET1, MET3, x - 210, d + 2200, x + 210, d + 2800)

    # gate lines
    c.rect(MET1, gates[0] - 250, y, -1500, y + 400)
    c.via(MET1, MET3, gates[0] - 250, y, gates[0] + 250, y + 400)
    c.rect(MET1, 340, y + 5660, gates[1] + 250, y + 6060)
    c.via(MET1, MET3, gates[1] - 250, y + 5660, gates[1] + 250, y + 6060)

    # resistors
    for sign, band, start in ((-1, bands["dp"], d + 1800), (1, bands["dn"], d + 3050 - length)):
        side = c.side(sign)
        low, high = resistor(side, lane, start, 1410, length, "high")
        near, far = (low, high) if sign < 0 else (high, low)
        side.rect(MET2, -7720 if sign < 0 else -3630, band[0], lane + 700, band[1])
        side.via(MET1, MET2, near[0], max(near[1], band[0]), near[2], min(near[3], band[1]))
        side.rect(MET1, far[0], far[1], COLLECTOR + 1000, far[1] + 600)
        side.via(MET1, MET3, COLLECTOR, far[1], COLLECTOR + 1000, far[1] + 600)


# ----------------------------------------------------------------------------
#  Fixed capacitors and tank bus
# ----------------------------------------------------------------------------

FIXED = 18000


def tank_bus(c, y_pair, y_bus):
    """Collector, fixed MIM and bus bar of one side."""
    c.rect(MET3, COLLECTOR, y_pair, COLLECTOR + 1000, y_bus + 2000)
    c.rect(MET4, COLLECTOR, y_pair, COLLECTOR + 1000, y_bus + 2000)
    c.cuts(VIA3, COLLECTOR + 90, y_pair + 90, COLLECTOR + 910, y_bus + 1910, 200, 200)
    c.rect(MET4, COLLECTOR, y_bus, INNER + 67000, y_bus + 2000)
    u, low = 19500, y_pair + 500
    c.rect(MET3, u - 140, low - 1640, u + FIXED + 140, low + FIXED + 140)
    mim(c, u, low, FIXED)
    c.rect(MET4, u + 200, low + 200, u + FIXED - 200, y_bus + 2000)
    c.via(MET1, MET3, u + 500, low - 1560, u + FIXED - 500, low - 1040)


# ----------------------------------------------------------------------------
#  Varactor bias
# ----------------------------------------------------------------------------

BIAS_CAP  = 50000
REPLICA_W = 8000
# left net, right net, length, start
STRING = [("vbh",  "vbl",  66030, -33015),
          ("vbh",  "vdd",   4250,  -6000),
          ("vrep", "vbl",  29720,  10000),
          ("vss",  "vrep", 45000, -37000)]


def bias(c, y):
    """Returns (column, y) wherever it meets a centre column."""
    reached = []
    for index, (left, right, length, start) in enumerate(STRING):
        lane = y + 2000 + index * 2500
        heads = resistor(c, start, lane, 500, length, "high", across=True)
        for net, head in zip((left, right), heads):
            x = COLUMNS[net]
            c.via(MET1, MET2, head[0], lane - 200, head[2], lane + 200)
            c.rect(MET2, min(x - 250, head[0]), lane - 200, max(x + 250, head[2]), lane + 200)
            c.via(MET2, MET3, x - 250, lane - 200, x + 250, lane + 200)
            reached.append((net, lane))

    # MIMs
    for sign, net in ((-1, "vbh"), (1, "vbl")):
        side = c.side(sign)
        inner = BIAS_CAP // 2 - 11000
        side.rect(MET3, inner + 14000 - 860, y - 140, inner + 14000 + BIAS_CAP + 140, y + BIAS_CAP + 140)
        mim(side, inner + 14000, y, BIAS_CAP)
        side.via(MET1, MET3, inner + 13200, y + 12000, inner + 13600, y + 12400)
        side.rect(MET4, abs(COLUMNS[net]) - 250, y + 200, inner + 14000 + BIAS_CAP - 200, y + BIAS_CAP - 200)
        side.via(MET3, MET4, abs(COLUMNS[net]) - 250, y + 20000, abs(COLUMNS[net]) + 250, y + 30000)
    c.rect(MET2, -BIAS_CAP // 2 - 3600, y + 12000, BIAS_CAP // 2 + 3600, y + 12400)
    c.via(MET2, MET3, COLUMNS["vss"] - 250, y + 12000, COLUMNS["vss"] + 250, y + 12400)
    reached += [("vbh", y + 30000), ("vbl", y + 30000), ("vss", y + 12000)]

    # replica pfet
    d = y + 14000
    w, half = REPLICA_W, REPLICA_W // 2
    columns = mos(c, 0, d, w, 1000, 6, "p", bars=[(0, 5, "top")])
    tap(c, "n", 8570, d, 9070, d + w)
    c.rect(NWELL, -180, d - 180, 9250, d + w + 180)
    bands = {"vdd": (d + 200, d + half - 200), "vrep": (d + half + 200, d + w - 200)}
    for index, x in enumerate(columns):
        band = bands["vdd" if index % 2 == 0 else "vrep"]
        c.via(MET1, MET2, x - 130, band[0], x + 130, band[1])
    for net, (low, high) in bands.items():
        c.rect(MET2, 15, low, 8255, high)
        c.via(MET2, MET3, COLUMNS[net] - 250, low, COLUMNS[net] + 250, high)
    c.rect(MET1, 8200, d + 40, 8700, d + half - 200)
    c.rect(MET1, COLUMNS["vrep"] - 250, d + w + 170, COLUMNS["vrep"] + 250, d + w + 570)
    c.via(MET1, MET3, COLUMNS["vrep"] - 250, d + w + 170, COLUMNS["vrep"] + 250, d + w + 570)
    reached += [("vdd", d + 200), ("vrep", d + w + 170)]
    return reached


# ----------------------------------------------------------------------------
#  Assembly
# ----------------------------------------------------------------------------
# The p side is the n side mirrored about x = 0. The centre holds the group
# switches and the met3 columns that feed the rows.

INNER = 13000        # inner edge of the arrays
COLUMNS = {"vbh": -12000, "b0": -11000, "b1": -10000, "b2b": -9000, "b3b": -8000, "vss": -4180, "vctrl": -2200,
           "vpark": -1400, "c": -600, "far": 200, "vdd": 4000, "vrep": 8000, "b2": 10000, "b3": 11000, "vbl": 12000}
WIDE = {"vss", "vdd"}
PORTS = {"vctrl", "vpark", "vdd", "vss", "b0", "b1", "b2", "b3"}

# Tank straps (u, width) on met5 are placed where the varactor and bank rows
# both have a gap between MIMs, because Magic refuses via4 over via3 on capm.
STRAPS = [(INNER + 5300, 3200), (INNER + 12200, 3200), (INNER + 35000, 5500), (INNER + 63000, 3800)]

# varactor rows from the bottom: groups from the inner edge outward
ROWS = [[(None, 1), ("cb", 9), (None, 1)],
        [(None, 1), ("cb", 8), ("c0", 1), (None, 1)],
        [(None, 1), ("c1", 1), ("d3", 8), (None, 1)],
        [(None, 1), ("d1", 2), ("c3", 7), (None, 1)],
        [(None, 1), ("d0", 1), ("c2", 3), ("d2", 4), (None, 2)]]
BANK_ROWS = [[None, 3, 3, 3, 3, 3, 3, 3, 3, None],
             [None, 0, 1, 1, 2, 2, 2, 2, None, None]]
# group: row, band beside the row's lines, input, complement out, own column
SWITCHES = {"c0": (1, "above", "b0", None, "c"), "c1": (2, "below", "b1", None, "c"),
            "d3": (2, "above", "t3", None, "c"), "d1": (3, "below", "t1", None, "c"),
            "c3": (3, "above", "b3", "b3b", "c"), "d0": (4, "below", "t0", None, "c"),
            "c2": (4, "above", "b2", "b2b", "c"), "d2": (1, "below", "t2", None, "far")}


def column(c, net, y1, y2):
    x = COLUMNS[net]
    half = 500 if net in WIDE else 250
    c.rect(MET3, x - half, min(y1, y2), x + half, max(y1, y2))


def tie(c, net, lower, y1, y2):
    x = COLUMNS[net]
    c.via(lower, MET3, x - 250, y1, x + 250, y2)


def draw(layout, cell):
    c = Canvas(layout, cell)
    sides = [c.side(-1), c.side(1)]
    spans, strips = {}, []

    def reach(net, y):
        low, high = spans.get(net, (y, y))
        spans[net] = (min(low, y), max(high, y))

    # pair, damping and tank bus
    bottom = -34500
    pair(c, bottom)
    tap(c, "p", -FIXED - 19700, bottom - 1100, FIXED + 19700, bottom - 500)
    for side in sides:
        tank_bus(side, bottom, -3000)
    strips.append((-3000, -1000, [u + width // 2 for u, width in STRAPS]))
    c.via(MET1, MET3, -4390, bottom + 12660, -3970, bottom + 13180)
    reach("vss", bottom + 12660)
    for y, length, lane, bit in ((-20500, 1400, 12200, 3), (-14000, 5500, 15000, 2)):
        damping(c, y, length, lane, (COLUMNS[f"b{bit}b"], COLUMNS[f"b{bit}"]))
        for net in ("vss", "vdd", f"b{bit}b", f"b{bit}"):
            reach(net, y)
    c.rect(NWELL, 100, -20150, 7900, -8290)

    # bank
    base = 0
    for slots in BANK_ROWS:
        for side in sides:
            lines = bank_row(side, INNER, base, slots)
        strips += lines.pop("tank")
        for bit, y in lines.items():
            tie(c, f"b{bit}", MET1, y, y + 400)
            reach(f"b{bit}", y)
        tie(c, "vss", MET2, base + BANK_VSS[0], base + BANK_VSS[1])
        reach("vss", base)
        base += BANK_HEIGHT
    base += 11590 - BANK_HEIGHT + ROW_GAP

    # varactor rows
    rows = []
    for index, slots in enumerate(ROWS):
        for side in sides:
            lines = varactor_row(side, INNER, base, slots, unbiased={"cb"} if index == 1 else ())
        strips += lines.pop("tank")
        rows.append((base, lines))
        for net in ("vbh", "vbl"):
            tie(c, net, MET2, lines[net], lines[net] + 400)
            reach(net, lines[net])
        if "cb" in lines:
            tie(c, "vctrl", MET2, lines["cb"], lines["cb"] + 400)
            reach("vctrl", lines["cb"])
        base += varactor_height(len([1 for name, _ in slots if name]) - 1)
    # The always-on group spans two rows, whose plates join in the inner dummy
    # column. Its l line hops over the h line on met2 in the upper row.
    (low, _), (high, _) = rows[0], rows[1]
    low_top, high_top = low + varactor_top(0), high + varactor_top(1)
    start = INNER + UNIT + 800
    for side in sides:
        side.rect(MET1, INNER + 2000, low + 5240, start, low + 5640)
        side.rect(MET1, INNER + 3000, low_top, start, low_top + 400)
        side.rect(MET1, INNER + 2000, low + 5240, INNER + 2400, high + 5640)
        side.rect(MET1, INNER + 3000, low_top, INNER + 3400, high_top + 400)
        side.via(MET1, MET2, INNER + 2000, high + 5240, INNER + 2400, high + 5640)
        side.via(MET1, MET2, INNER + 3600, high + 5240, INNER + 4000, high + 5640)
        side.rect(MET2, INNER + 2000, high + 5240, INNER + 4000, high + 5640)
        side.rect(MET1, INNER + 3600, high + 5240, start, high + 5640)
        side.rect(MET1, INNER + 3000, high_top, start, high_top + 400)

    # group switches
    summit = base - ROW_GAP
    found = {group: y for _, lines in rows for group, y in lines.items()}
    for group, (row, band, given, complement, line) in SWITCHES.items():
        base = rows[row][0]
        tracks = len([1 for name, _ in ROWS[row] if name]) - 1
        y0 = base + 1500 if band == "below" else base + CTRL[1] + 200 + max(tracks, 1) * 600 + 400
        taps = {"vctrl": COLUMNS["vctrl"], "vpark": COLUMNS["vpark"], "c": COLUMNS[line],
                "b": COLUMNS.get(given, given), "bb": COLUMNS.get(complement)}
        switch(c, -4430, y0, taps)
        c.rect(MET3, COLUMNS[line] - 250, min(y0 + 1320, found[group]), COLUMNS[line] + 250, max(y0 + 1800, found[group] + 400))
        tie(c, line, MET2, found[group], found[group] + 400)
        for net in ("vctrl", "vpark", "vss", "vdd", given, complement):
            if net in COLUMNS:
                reach(net, y0)
                reach(net, y0 + 2700)

    for net, y in bias(c, summit + 1710):
        reach(net, y)
    for net, (y1, y2) in spans.items():
        column(c, net, y1, y2 + 400)
        if net in PORTS:
            c.label(MET3, net, COLUMNS[net], y2 + 200)

    # tank straps
    bottom, top = min(low for low, _, _ in strips), max(high for _, high, _ in strips)
    for side, name in zip(sides, ("p", "n")):
        for u, width in STRAPS:
            side.rect(MET5, u, bottom, u + width, top)
            for low, high, gaps in strips:
                for gap in gaps:
                    if u + 710 <= gap <= u + width - 710:
                        side.cuts(VIA4, gap - 400, low + 310, gap + 400, high - 310, 800, 800)
        side.label(MET5, name, STRAPS[0][0] + 1600, top - 1000)
    return rows


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/gds/vco_core.gds")
    args = parser.parse_args()
    layout = db.Layout()
    layout.dbu = 0.001
    draw(layout, layout.create_cell("vco_core"))
    pathlib.Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    layout.write(args.out)


if __name__ == "__main__":
    main()
