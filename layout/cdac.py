"""One side's capacitor array, drawn for IHP SG13G2.

The MSB core is an 8 x 8 common-centroid block under one TopMetal1 sheet (top), the LSB
array is 8 x 2 under its own sheet (mid), and the attenuation capacitor sits in the column
between them. A ring of dummy units on vss surrounds all three. Bottom plates reach Metal4
buses under their own column and Metal3 trunks below the array, which carry the ports.
"""

import argparse
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parents[1]

# layers
MIM = (36, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)
VMIM = (129, 0)
PIN = 2

UNIT = 5.0
CA_SIDE = 5.45

# plate and pitch: Metal5 0.6 around the MIM (MIM.c) and 1.1 below it, so that each
# bottom-plate Via4 stays 0.81 from the MIM
PLATE_SIDE = 0.6
PLATE_BELOW = 1.1
PITCH_X = 6.8
PITCH_Y = 7.3
# room left of the attenuation capacitor for its bottom plate's TopVia1 tab
CA_COLUMN_SHIFT = 3.0
# and right of it, for a vss strip that keeps Ca's bottom plate (top) off the LSB plates
CA_CLEARANCE = 1.5
SHIELD_WIDTH = 0.5

# MSB groups: digit k is group m_k (units 2^k), s the sampling unit. Every group of two
# or more is point-symmetric about the core's centre; m0 and s take two of the central four.
MSB_MAP = [
    "25354545",
    "54535154",
    "35454525",
    "53505454",
    "4545s535",
    "52545453",
    "45153545",
    "54545352",
]
MSB_NETS = {"5": "m5", "4": "m4", "3": "m3", "2": "m2", "1": "m1", "0": "m0", "s": "s"}
MSB_SLOTS = ["m5", "m4", "m3", "m2", "m1", "m0", "s"]

# LSB groups, point-symmetric about the centre of the two columns; t is the termination
LSB_MAP = ["23", "31", "23", "30", "t3", "32", "13", "32"]
LSB_NETS = {"3": "l3", "2": "l2", "1": "l1", "0": "l0", "t": "term"}
LSB_SLOTS = ["l3", "l2", "l1", "l0", "term"]

ROWS = 8
MSB_COLUMNS = 8
LSB_COLUMNS = 2

# buses and trunks
BUS_WIDTH = 0.2
BUS_PITCH = 0.8
BUS_OFFSET = -0.2
VIA = 0.19
TRUNK_WIDTH = 0.5
TRUNK_PITCH = 1.0
TRUNK_TOP = -3.0
PIN_REACH = 3.0

# TopMetal1 enclosure of the MIM contacts, as the kit's cmim cell draws it
VMIM_SIDE = 0.42
VMIM_PITCH = 1.26
TOP_ENCLOSURE = 0.42
TOPVIA_SIDE = 0.42


def snap(value):
    return round(value / 0.005) * 0.005


def rect(cell, layer, x1, y1, x2, y2):
    cell.add(gdstk.rectangle((snap(x1), snap(y1)), (snap(x2), snap(y2)),
                             layer=layer[0], datatype=layer[1]))


class Array:
    def __init__(self, ca_side):
        self.ca_side = ca_side
        self.cell = gdstk.Cell("cdac")
        self.columns = {}
        for column in range(-1, MSB_COLUMNS):
            self.columns[column] = PITCH_X * (column + 1)
        self.ca_column = MSB_COLUMNS
        self.columns[self.ca_column] = PITCH_X * (MSB_COLUMNS + 1) + CA_COLUMN_SHIFT
        for index in range(LSB_COLUMNS + 1):
            self.columns[self.ca_column + 1 + index] = self.columns[self.ca_column] + PITCH_X * (index + 1) + CA_CLEARANCE
        self.right_ring = self.ca_column + LSB_COLUMNS + 1
        self.rows = {row: PITCH_Y * (row + 1) for row in range(-1, ROWS + 1)}
        self.buses = {}

    def capacitor(self, x, y, side):
        """MIM, its Metal5 plate and its contacts; the TopMetal1 is drawn by the caller."""
        rect(self.cell, MIM, x, y, x + side, y + side)
        rect(self.cell, METAL5, x - PLATE_SIDE, y - PLATE_BELOW, x + side + PLATE_SIDE, y + side + PLATE_SIDE)
        count = int((side - 2 * 0.36 + 0.84) / (VMIM_SIDE + 0.84) + 1e-6)
        span = count * VMIM_PITCH - 0.84 + 2 * 0.36
        offset = snap((side - span) / 2) + 0.36
        for i in range(count):
            for j in range(count):
                vx = x + offset + i * VMIM_PITCH
                vy = y + offset + j * VMIM_PITCH
                rect(self.cell, VMIM, vx, vy, vx + VMIM_SIDE, vy + VMIM_SIDE)
        low = offset - TOP_ENCLOSURE
        high = offset + (count - 1) * VMIM_PITCH + VMIM_SIDE + TOP_ENCLOSURE
        return (x + low, y + low, x + high, y + high)

    def unit(self, column, row, net, slots):
        x, y = self.columns[column], self.rows[row]
        top = self.capacitor(x, y, UNIT)
        if net is not None:
            bus_x = x + BUS_OFFSET + slots.index(net) * BUS_PITCH
            centre = bus_x + BUS_WIDTH / 2
            for via in (VIA4, VIA3, VIA2):
                rect(self.cell, via, centre - VIA / 2, y - 1.0, centre + VIA / 2, y - 1.0 + VIA)
            for pad in (METAL4, METAL3):
                rect(self.cell, pad, centre - 0.15, y - 1.15, centre + 0.15, y - 0.66)
            key = (column, net)
            self.buses[key] = max(self.buses.get(key, -1e9), y - 0.76)
        return top

    def core(self, first_column, rows, nets, slots, name):
        boxes = []
        for row, line in enumerate(reversed(rows)):
            for index, symbol in enumerate(line):
                boxes.append(self.unit(first_column + index, row, nets[symbol], slots))
        x1 = min(b[0] for b in boxes)
        y1 = min(b[1] for b in boxes)
        x2 = max(b[2] for b in boxes)
        y2 = max(b[3] for b in boxes)
        rect(self.cell, TOPMETAL1, x1, y1, x2, y2)
        self.label(TOPMETAL1, name, (x1 + x2) / 2, (y1 + y2) / 2, (x1, y1, x2, y2))
        return (x1, y1, x2, y2)

    def attenuation(self, top_sheet, mid_sheet):
        """Ca: MIM on mid, Metal5 plate on top, reached by TopVia1 on a tab towards the MSB core."""
        side = self.ca_side
        x = self.columns[self.ca_column]
        centre = (self.rows[3] + self.rows[4] + UNIT) / 2
        y = centre - side / 2
        mid_box = self.capacitor(x, y, side)

        # bottom-plate tab with a column of four TopVia1
        tab_left = x - PLATE_SIDE - CA_COLUMN_SHIFT - 0.3
        rect(self.cell, METAL5, tab_left, centre - 2.0, x, centre + 2.0)
        via_x = tab_left + 0.5
        for k in range(4):
            via_y = centre - 1.68 + k * 0.84
            rect(self.cell, TOPVIA1, via_x, via_y, via_x + TOPVIA_SIDE, via_y + TOPVIA_SIDE)
        rect(self.cell, TOPMETAL1, top_sheet[2] - 1.0, centre - 1.68 - TOP_ENCLOSURE,
             via_x + TOPVIA_SIDE + TOP_ENCLOSURE, centre + 1.68 + TOPVIA_SIDE + TOP_ENCLOSURE)

        # vss strip between Ca's plate and the LSB column, hung from the dummies above and below
        shield_left = self.columns[self.ca_column + 1] - PLATE_SIDE - 0.3 - SHIELD_WIDTH
        below = self.rows[2] + UNIT + PLATE_SIDE
        above = self.rows[5] - PLATE_BELOW
        rect(self.cell, METAL5, shield_left, below - 1.0, shield_left + SHIELD_WIDTH, above + 1.0)
        rect(self.cell, METAL5, x + UNIT, below - 1.0, shield_left + SHIELD_WIDTH, below)
        rect(self.cell, METAL5, x + UNIT, above, shield_left + SHIELD_WIDTH, above + 1.0)

        # top plate joins the LSB sheet
        rect(self.cell, TOPMETAL1, mid_box[0], mid_box[1], mid_sheet[0] + 1.0, mid_box[3])

    def dummies(self):
        places = []
        for column in range(-1, self.right_ring + 1):
            places += [(column, -1), (column, ROWS)]
        for row in range(ROWS):
            places += [(-1, row), (self.right_ring, row)]
        places += [(self.ca_column, row) for row in (0, 1, 2, 5, 6, 7)]
        boxes = {}
        for column, row in places:
            boxes[(column, row)] = self.unit(column, row, None, None)
            rect(self.cell, TOPMETAL1, *boxes[(column, row)])

        # neighbours joined on Metal5 and TopMetal1
        for (column, row), box in boxes.items():
            x, y = self.columns[column], self.rows[row]
            right = (column + 1, row)
            if right in boxes:
                x_next = self.columns[column + 1]
                rect(self.cell, METAL5, x + UNIT, y - PLATE_BELOW, x_next, y + UNIT + PLATE_SIDE)
                rect(self.cell, TOPMETAL1, box[2] - 0.5, box[1], boxes[right][0] + 0.5, box[3])
            above = (column, row + 1)
            if above in boxes:
                y_next = self.rows[row + 1]
                rect(self.cell, METAL5, x - PLATE_SIDE, y + UNIT, x + UNIT + PLATE_SIDE, y_next)
                rect(self.cell, TOPMETAL1, box[0], box[3] - 0.5, box[2], boxes[above][1] + 0.5)

        # one TopVia1 pad ties the two vss rings, left of the ring's middle
        x, y = self.columns[-1], self.rows[3]
        rect(self.cell, METAL5, x - PLATE_SIDE - 3.0, y + 1.0, x, y + 4.0)
        rect(self.cell, TOPMETAL1, x - PLATE_SIDE - 2.92, y + 1.08, boxes[(-1, 3)][0] + 0.5, y + 3.92)
        for i in range(2):
            for j in range(2):
                vx = x - PLATE_SIDE - 2.5 + i * 0.84
                vy = y + 1.5 + j * 0.84
                rect(self.cell, TOPVIA1, vx, vy, vx + TOPVIA_SIDE, vy + TOPVIA_SIDE)
        self.label(METAL5, "vss", x + UNIT / 2, y + UNIT / 2,
                   (x - PLATE_SIDE, y - PLATE_BELOW, x + UNIT + PLATE_SIDE, y + UNIT + PLATE_SIDE))

    def wiring(self):
        """Metal4 buses down each column, Metal3 trunks below the array, ports at their ends."""
        nets = MSB_SLOTS + LSB_SLOTS
        trunk_y = {net: TRUNK_TOP - index * TRUNK_PITCH for index, net in enumerate(nets)}
        left = self.columns[-1] - PLATE_SIDE - PIN_REACH
        right = self.columns[self.right_ring] + UNIT + PLATE_SIDE + PIN_REACH
        spans = {net: [] for net in nets}
        for (column, net), bus_top in self.buses.items():
            slots = MSB_SLOTS if net in MSB_SLOTS else LSB_SLOTS
            bus_x = self.columns[column] + BUS_OFFSET + slots.index(net) * BUS_PITCH
            y = trunk_y[net]
            rect(self.cell, METAL2, bus_x, y - TRUNK_WIDTH / 2, bus_x + BUS_WIDTH, bus_top)
            centre = bus_x + BUS_WIDTH / 2
            rect(self.cell, VIA2, centre - VIA / 2, y - VIA / 2, centre + VIA / 2, y + VIA / 2)
            spans[net].append(bus_x)
        for net in nets:
            y = trunk_y[net]
            if net in MSB_SLOTS:
                x1, x2 = left, max(spans[net]) + BUS_WIDTH
                pin = (x1, x1 + 1.0)
            else:
                x1, x2 = min(spans[net]), right
                pin = (x2 - 1.0, x2)
            rect(self.cell, METAL3, x1, y - TRUNK_WIDTH / 2, x2, y + TRUNK_WIDTH / 2)
            self.label(METAL3, net, sum(pin) / 2, y, (pin[0], y - TRUNK_WIDTH / 2, pin[1], y + TRUNK_WIDTH / 2))

    def label(self, layer, text, x, y, box):
        rect(self.cell, (layer[0], PIN), *box)
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=layer[0], texttype=PIN))

    def draw(self):
        top_sheet = self.core(0, MSB_MAP, MSB_NETS, MSB_SLOTS, "top")
        mid_sheet = self.core(self.ca_column + 1, LSB_MAP, LSB_NETS, LSB_SLOTS, "mid")
        self.attenuation(top_sheet, mid_sheet)
        self.dummies()
        self.wiring()
        return self.cell


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", default=str(ROOT / "build" / "gds" / "cdac.gds"))
    args = parser.parse_args()
    library = gdstk.Library("hibsar", unit=1e-6, precision=1e-9)
    library.add(Array(CA_SIDE).draw())
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(args.out)


if __name__ == "__main__":
    main()
