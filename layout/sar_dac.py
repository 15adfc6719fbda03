#!/usr/bin/env python3
"""Write build/gds/sar_dac.gds, the drawn unit array of the differential DAC."""

import sys
from pathlib import Path

import gdstk

ACTIV = (1, 0)
PSD = (14, 0)
CONT = (6, 0)
METAL1 = (8, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
MIM = (36, 0)
VMIM = (129, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)
TOPVIA2 = (133, 0)
TOPMETAL2 = (134, 0)

# the Metal5 plate is taller than the MIM needs, so that all ten bus tracks run under it
PITCH_X = 3.5
PITCH_Y = 5.2
CX = PITCH_X / 2
CY = PITCH_Y / 2
PLATE_X = 1.6
PLATE_Y = 2.45
EDGE = 0.15
WINDOW_X = 1.4
WINDOW_Y = 2.25
STRIP = 0.82
TM1_SPACE = 1.64
BAR = 1.64

# streets between the two sides and the channels for the row joins hold a grounded
# TopMetal1 line with its spacing on either side
STREET = 3 * TM1_SPACE
STREET_Y = 3 * TM1_SPACE + 2 * STRIP - PITCH_Y
CELLS = 34
CENTRE = 17

# bus tracks on Metal3 in every row, bits 0 to 8 and then vss
TRACK_PITCH = 0.41
TRACK_WIDTH = 0.2
VSS_TRACK = 9

# one quadrant, counted from the array centre outward by row and then column. A digit is
# the bit of that unit's capacitor, and 0 is C0 in the north quadrants and the terminating
# unit in the south ones.
PLACEMENT = [
    "0868486828684868",
    "8787878787878787",
    "6858685868586858",
    "8787878787878787",
    "4868386848683868",
    "8787878787878787",
    "6858685868586858",
    "8787878787878787",
    "2868486818684868",
    "8787878787878787",
    "6858685868586858",
    "8787878787878787",
    "4868386848683868",
    "8787878787878787",
    "6858685868586858",
    "8787878787878787",
]


def column_x(column):
    return column * PITCH_X + STREET * ((column >= 1) + (column >= CENTRE) + (column >= CELLS - 1))


def row_y(row):
    return row * PITCH_Y + STREET_Y * (row >= CENTRE)


WIDTH = column_x(CELLS)
HEIGHT = row_y(CELLS)
WEST_CHANNEL = column_x(1) - STREET / 2
EAST_CHANNEL = column_x(CELLS - 1) - STREET / 2
MIDDLE_X = column_x(CENTRE) - STREET / 2
MIDDLE_Y = row_y(CENTRE) - STREET_Y / 2

# periphery
BUS_FIRST = BAR + 1.5
BUS_PITCH = 0.64
BUS_WIDTH = 0.3
JOIN_FIRST = -2.0
RING_X = 16.0
RING_BOTTOM = -15.0
RING_TOP = HEIGHT + 1.0
RING_WIDTH = 0.6
ROUTE = 1.0
WEST_ROUTE = -24.0
EAST_ROUTE = WIDTH + 24.0
BOTTOM_ROUTE = -22.0


def unit(column, row):
    """Top-plate net, bottom-plate net and track of one cell (no track for a dummy)."""
    if not (1 <= column <= 32 and 1 <= row <= 32):
        return "vss", "vss", None
    east = column >= CENTRE
    north = row >= CENTRE
    side = "p" if east == north else "n"
    across = column - CENTRE if east else CENTRE - 1 - column
    up = row - CENTRE if north else CENTRE - 1 - row
    bit = int(PLACEMENT[up][across])
    if bit == 0 and not north:
        return f"top{side}", "vss", VSS_TRACK
    return f"top{side}", f"b{side}{bit}", bit


def track_y(row, track):
    return row_y(row) + CY + TRACK_PITCH * (track - 4.5)


def bus_x(east, index):
    offset = BUS_FIRST + index * BUS_PITCH
    return WIDTH + offset if east else -offset


def bus_columns(net):
    """Bus columns of a net: (east index, west index)."""
    bit = int(net[2])
    return (bit, 9 + bit) if net[1] == "p" else (9 + bit, bit)


def join_y(net):
    bit = int(net[2])
    return JOIN_FIRST - BUS_PITCH * (bit if net[1] == "p" else 9 + bit)


class Drawing:
    def __init__(self):
        self.shapes = {}

    def rect(self, layer, x0, y0, x1, y1):
        self.shapes.setdefault(layer, []).append(
            gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)), layer=layer[0], datatype=layer[1]))

    def square(self, layer, x, y, size):
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def add(self, layer, polygons):
        self.shapes.setdefault(layer, []).extend(polygons)

    def label(self, layer, text, x, y):
        self.shapes.setdefault("labels", []).append(gdstk.Label(text, (x, y), layer=layer[0], texttype=25))
        self.square((layer[0], 2), x, y, 0.2)


def draw_cells(drawing):
    windows = []
    for column in range(CELLS):
        for row in range(CELLS):
            x0, y0 = column_x(column), row_y(row)
            x, y = x0 + CX, y0 + CY
            top, bottom, track = unit(column, row)

            # capacitor and the row's top-plate strip
            drawing.square(MIM, x, y, 2.0)
            drawing.square(VMIM, x, y, 0.42)
            drawing.rect(TOPMETAL1, x0, y - STRIP, x0 + PITCH_X, y + STRIP)
            if track is None:
                drawing.square(VIA4, x, y, 0.19)
                continue

            # bottom plate and its drop to the bus track
            drawing.rect(METAL5, x - PLATE_X, y - PLATE_Y, x + PLATE_X, y + PLATE_Y)
            windows.append(gdstk.rectangle((x - WINDOW_X, y - WINDOW_Y), (x + WINDOW_X, y + WINDOW_Y)))
            level = track_y(row, track)
            low, high = min(y, level) - 0.145, max(y, level) + 0.145
            drawing.rect(METAL4, x - 0.15, low, x + 0.15, max(high, low + 0.5))
            drawing.square(VIA4, x, y, 0.19)
            drawing.square(VIA3, x, level, 0.19)

    # grounded Metal4 under every slot between plates, open under each plate
    shield = gdstk.rectangle((0, 0), (WIDTH, HEIGHT))
    drawing.add(METAL4, gdstk.boolean(shield, windows, "not", layer=METAL4[0], datatype=METAL4[1]))


def draw_grounds(drawing):
    first, last = column_x(1) - EDGE, column_x(CELLS - 2) + PITCH_X + EDGE
    inner_west = column_x(CENTRE - 1) + PITCH_X + EDGE
    inner_east = column_x(CENTRE) - EDGE
    top_row, bottom_row = row_y(CELLS - 1) + EDGE, row_y(1) - EDGE

    # Metal5 ground around the plates
    drawing.rect(METAL5, -BAR, 0, WIDTH + BAR, bottom_row)
    drawing.rect(METAL5, -BAR, top_row, WIDTH + BAR, HEIGHT)
    drawing.rect(METAL5, -BAR, 0, first, HEIGHT)
    drawing.rect(METAL5, last, 0, WIDTH + BAR, HEIGHT)
    drawing.rect(METAL5, inner_west, 0, inner_east, HEIGHT)
    drawing.rect(METAL5, -BAR, row_y(CENTRE - 1) + PITCH_Y + EDGE, WIDTH + BAR, row_y(CENTRE) - EDGE)
    for row in range(1, CELLS - 1):
        for x in (WEST_CHANNEL, MIDDLE_X, EAST_CHANNEL):
            drawing.square(VIA4, x, row_y(row) + CY, 0.19)
            drawing.square(VIA3, x, track_y(row, VSS_TRACK), 0.19)

    # TopMetal1 ground around the strips
    drawing.rect(TOPMETAL1, -BAR, 0, 0, HEIGHT)
    drawing.rect(TOPMETAL1, WIDTH, 0, WIDTH + BAR, HEIGHT)
    drawing.rect(TOPMETAL1, -BAR, MIDDLE_Y - STRIP, WIDTH + BAR, MIDDLE_Y + STRIP)
    drawing.rect(TOPMETAL1, MIDDLE_X - STRIP, row_y(0) + CY, MIDDLE_X + STRIP, row_y(CELLS - 1) + CY)
    for row in (0, CELLS - 1):
        y = row_y(row) + CY
        drawing.rect(TOPMETAL1, column_x(CENTRE) - STREET, y - STRIP, column_x(CENTRE), y + STRIP)
        for column in list(range(2, CENTRE)) + list(range(CENTRE + 1, CELLS - 1)):
            drawing.square(TOPVIA1, column_x(column), y, 0.42)
    for row in range(CELLS):
        for x in (-BAR / 2, WIDTH + BAR / 2):
            drawing.square(TOPVIA1, x, row_y(row) + CY, 0.42)
    for row in range(1, CELLS - 1, 4):
        drawing.square(TOPVIA1, MIDDLE_X, row_y(row) + PITCH_Y, 0.42)
    for column in range(1, CELLS - 1, 4):
        drawing.square(TOPVIA1, column_x(column), MIDDLE_Y, 0.42)


def straps():
    """Vertical TopMetal1 runs in the channels that join a quadrant's rows and leave the array."""
    low = BOTTOM_ROUTE - ROUTE
    north = row_y(CENTRE) + CY - STRIP
    south = row_y(CENTRE - 1) + CY + STRIP
    return [
        (EAST_CHANNEL, north, HEIGHT + 6.14),
        (EAST_CHANNEL, low, south),
        (WEST_CHANNEL, north, HEIGHT + 2.5),
        (WEST_CHANNEL, low, south),
    ]


def draw_top_plates(drawing):
    for x, y0, y1 in straps():
        drawing.rect(TOPMETAL1, x - STRIP, y0, x + STRIP, y1)

    # each real row's strip reaches its strap across the channel
    for row in range(1, CELLS - 1):
        y = row_y(row) + CY
        drawing.rect(TOPMETAL1, WEST_CHANNEL, y - STRIP, column_x(1), y + STRIP)
        drawing.rect(TOPMETAL1, column_x(CELLS - 1) - STREET, y - STRIP, EAST_CHANNEL, y + STRIP)


def draw_top_routes(drawing):
    # grounded Metal5 under the south exits. The runs above the array are drawn without it,
    # because Metal5 there would load the lower run, topp, more than topn.
    for x in (WEST_CHANNEL, EAST_CHANNEL):
        drawing.rect(METAL5, x - 2.0, RING_BOTTOM - 1.0, x + 2.0, 0)

    # topp from the north-east exit over the top to the south-west exit
    drawing.rect(TOPMETAL1, WEST_ROUTE - ROUTE, HEIGHT + 4.14, EAST_CHANNEL + STRIP, HEIGHT + 6.14)
    drawing.rect(TOPMETAL1, WEST_ROUTE - ROUTE, BOTTOM_ROUTE - ROUTE, WEST_ROUTE + ROUTE, HEIGHT + 6.14)
    drawing.rect(TOPMETAL1, WEST_ROUTE - ROUTE, BOTTOM_ROUTE - ROUTE, WEST_CHANNEL + STRIP, BOTTOM_ROUTE + ROUTE)
    drawing.label(TOPMETAL1, "topp", WEST_ROUTE, BOTTOM_ROUTE)

    # grounded line between the two runs above the array, tied to the east bar
    drawing.rect(TOPMETAL1, -BAR, HEIGHT + 7.78, WIDTH + BAR, HEIGHT + 9.42)
    drawing.rect(TOPMETAL1, WIDTH, HEIGHT, WIDTH + BAR, HEIGHT + 9.42)

    # west bar raised beside the topn exit as the east bar is beside topp's
    drawing.rect(TOPMETAL1, -BAR, HEIGHT, 0, HEIGHT + 2.5)

    # topn from the north-west exit, across topp on TopMetal2, to the south-east exit
    for y in (HEIGHT + 0.5, HEIGHT + 11.06):
        drawing.rect(TOPMETAL1, WEST_CHANNEL - 1.0, y, WEST_CHANNEL + 1.0, y + 2.0)
        drawing.square(TOPVIA2, WEST_CHANNEL, y + 1.0, 0.9)
    drawing.rect(TOPMETAL2, WEST_CHANNEL - 1.0, HEIGHT + 0.5, WEST_CHANNEL + 1.0, HEIGHT + 13.06)
    drawing.rect(TOPMETAL1, WEST_CHANNEL - 1.0, HEIGHT + 11.06, EAST_ROUTE + ROUTE, HEIGHT + 13.06)
    drawing.rect(TOPMETAL1, EAST_ROUTE - ROUTE, BOTTOM_ROUTE - ROUTE, EAST_ROUTE + ROUTE, HEIGHT + 13.06)
    drawing.rect(TOPMETAL1, EAST_CHANNEL - STRIP, BOTTOM_ROUTE - ROUTE, EAST_ROUTE + ROUTE, BOTTOM_ROUTE + ROUTE)
    drawing.label(TOPMETAL1, "topn", EAST_ROUTE, BOTTOM_ROUTE)


def draw_buses(drawing):
    ring = RING_X + RING_WIDTH / 2

    # row tracks out to the bus columns, vss on to the substrate ring
    for row in range(1, CELLS - 1):
        north = row >= CENTRE
        for bit in range(9):
            level = track_y(row, bit)
            for east in (True, False):
                net = f"b{'p' if east == north else 'n'}{bit}"
                x = bus_x(east, bus_columns(net)[0 if east else 1])
                start = MIDDLE_X + (0.3 if east else -0.3)
                end = x + (0.15 if east else -0.15)
                drawing.rect(METAL3, start, level - TRACK_WIDTH / 2, end, level + TRACK_WIDTH / 2)
                drawing.square(VIA3, x, level, 0.19)
        level = track_y(row, VSS_TRACK)
        drawing.rect(METAL3, -ring - 0.15, level - TRACK_WIDTH / 2, WIDTH + ring + 0.15, level + TRACK_WIDTH / 2)
        for x in (-ring, WIDTH + ring):
            drawing.square(VIA2, x, level, 0.19)
            drawing.square(METAL2, x, level, 0.5)
            drawing.square(VIA1, x, level, 0.19)

    # bus columns down to the joins under the array, where the ports are
    for net in [f"b{side}{bit}" for side in "pn" for bit in range(9)]:
        level = join_y(net)
        for east, index in zip((True, False), bus_columns(net)):
            x = bus_x(east, index)
            north = (net[1] == "p") == east
            top = track_y(CELLS - 2 if north else CENTRE - 1, int(net[2]))
            drawing.rect(METAL4, x - BUS_WIDTH / 2, level - 0.15, x + BUS_WIDTH / 2, top + 0.15)
            drawing.square(VIA3, x, level, 0.19)
        west, east = bus_x(False, bus_columns(net)[1]), bus_x(True, bus_columns(net)[0])
        drawing.rect(METAL3, west - 0.15, level - TRACK_WIDTH / 2, east + 0.15, level + TRACK_WIDTH / 2)
        drawing.label(METAL3, net, WIDTH / 2, level)


def draw_ring(drawing):
    x0, x1 = -RING_X - RING_WIDTH, WIDTH + RING_X + RING_WIDTH
    y0, y1 = RING_BOTTOM - RING_WIDTH, RING_TOP + RING_WIDTH
    sides = [
        (x0, y0, x1, y0 + RING_WIDTH),
        (x0, y1 - RING_WIDTH, x1, y1),
        (x0, y0, x0 + RING_WIDTH, y1),
        (x1 - RING_WIDTH, y0, x1, y1),
    ]
    for left, bottom, right, top in sides:
        drawing.rect(ACTIV, left, bottom, right, top)
        drawing.rect(PSD, left - 0.1, bottom - 0.1, right + 0.1, top + 0.1)
        drawing.rect(METAL1, left, bottom, right, top)
        length = max(right - left, top - bottom)
        count = int(length // 1.0)
        for index in range(count):
            along = (length - (count - 1) * 1.0) / 2 + index * 1.0
            if right - left > top - bottom:
                drawing.square(CONT, left + along, (bottom + top) / 2, 0.16)
            else:
                drawing.square(CONT, (left + right) / 2, bottom + along, 0.16)


def build():
    drawing = Drawing()
    draw_cells(drawing)
    draw_grounds(drawing)
    draw_top_plates(drawing)
    draw_top_routes(drawing)
    draw_buses(drawing)
    draw_ring(drawing)
    drawing.label(METAL5, "vss", WIDTH / 2, HEIGHT - 1.0)

    cell = gdstk.Cell("sar_dac")
    for shapes in drawing.shapes.values():
        cell.add(*shapes)
    library = gdstk.Library("sapmon", unit=1e-6, precision=1e-9)
    library.add(cell)
    return library


def main():
    target = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/sar_dac.gds")
    target.parent.mkdir(parents=True, exist_ok=True)
    build().write_gds(target)


if __name__ == "__main__":
    main()
