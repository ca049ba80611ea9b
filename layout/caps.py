import sys

import klayout.db as db

from layers import CAPM, MET3, MET4, MET5, VIA3, VIA4, box, label

UNIT = 10.0            # capm side, w = l = 10
PITCH_X = 11.5         # room for a VSSA shield between columns
PITCH_Y = 11.0
MARGIN = 1.5           # met3 plate beyond the outer capm, past Magic's 1.34 um to unrelated met3
SHIELD = 0.6
STRIP = 1.6            # met5 strips and buses, also the width of the top-plate pads
BUS_Y = 2.0            # bus centre from the outer edge of the ring unit
PORT_LENGTH = 4.0

# Magic takes met4 over capm as met4 over the met3 plate (84 aF/um2 and 70 aF/um of edge),
# so the top plate is contacted through one small pad at its centre and not a full sheet.
PAD_BOTTOM = 3.0
PAD_TOP = 7.0
VIA3_SIZE = 0.2
VIA3_PITCH = 0.4
VIA3_ROWS = ((3.2, 4.2), (5.8, 6.8))
VIA4_SIZE = 0.8

# Inner array, top row first: 1 is C1 (VX), 2 is C2 (VOUT), . is a dummy.
# Eleven C2 units can only share the centre of an array with odd rows and columns,
# so the inner array is 7 by 7 and holds ten dummies besides the ring.
PATTERN = [
    "1.121.1",
    "121.121",
    "1.121.1",
    "1212121",
    "1.121.1",
    "121.121",
    "1.121.1",
]
NETS = {"1": "VX", "2": "VOUT", ".": "VSSA"}


def grid():
    """Net of every unit, ring included, indexed [column][row] from the lower left."""
    inner = len(PATTERN)
    size = inner + 2
    nets = [["VSSA"] * size for _ in range(size)]
    for row, text in enumerate(reversed(PATTERN)):
        for column, char in enumerate(text):
            nets[column + 1][row + 1] = NETS[char]
    return nets


def via_array(cell, layer, left, bottom, right, top, size, pitch):
    count_x = int((right - left - size) / pitch + 1e-6) + 1
    count_y = int((top - bottom - size) / pitch + 1e-6) + 1
    x0 = round((left + right - (count_x - 1) * pitch - size) / 2, 3)
    y0 = round((bottom + top - (count_y - 1) * pitch - size) / 2, 3)
    for i in range(count_x):
        for j in range(count_y):
            x = round(x0 + i * pitch, 3)
            y = round(y0 + j * pitch, 3)
            box(cell, layer, x, y, x + size, y + size)


def draw_caps(layout, name="gurbq_caps"):
    cell = layout.create_cell(name)
    nets = grid()
    size = len(nets)
    width = 2 * MARGIN + (size - 1) * PITCH_X + UNIT
    height = 2 * MARGIN + (size - 1) * PITCH_Y + UNIT
    gap_x = PITCH_X - UNIT

    def left(column):
        return MARGIN + column * PITCH_X

    def bottom(row):
        return MARGIN + row * PITCH_Y

    def shield_x(channel):
        return left(channel) + UNIT + gap_x / 2

    # BOTTOM PLATE
    # One met3 sheet under every unit, since all bottom plates are VSSA.
    box(cell, MET3, 0, 0, width, height)

    # UNITS
    for column in range(size):
        for row in range(size):
            x, y = left(column), bottom(row)
            centre = x + UNIT / 2
            box(cell, CAPM, x, y, x + UNIT, y + UNIT)
            box(cell, MET4, centre - STRIP / 2, y + PAD_BOTTOM, centre + STRIP / 2, y + PAD_TOP)
            for via_bottom, via_top in VIA3_ROWS:
                via_array(cell, VIA3, centre - 0.5, y + via_bottom, centre + 0.5, y + via_top,
                          VIA3_SIZE, VIA3_PITCH)
            if nets[column][row] == "VSSA":
                # dummy top plates tie to the shields beside them
                bar_left = shield_x(column - 1) if column > 0 else centre
                bar_right = shield_x(column) if column < size - 1 else centre
                box(cell, MET4, bar_left, y + UNIT / 2 - SHIELD / 2, bar_right, y + UNIT / 2 + SHIELD / 2)
            else:
                box(cell, VIA4, centre - VIA4_SIZE / 2, y + UNIT / 2 - VIA4_SIZE / 2,
                    centre + VIA4_SIZE / 2, y + UNIT / 2 + VIA4_SIZE / 2)

    # VSSA SHIELDS
    # A grounded met4 line runs in every channel between a C1 and a C2 column, so that
    # their wiring couples to VSSA and not to each other. It also ties the dummy top plates.
    for channel in range(size - 1):
        centre = shield_x(channel)
        box(cell, MET4, centre - SHIELD / 2, 0, centre + SHIELD / 2, height)
        for row in range(size):
            via_array(cell, VIA3, centre - VIA3_SIZE / 2, bottom(row) + 1.0,
                      centre + VIA3_SIZE / 2, bottom(row) + UNIT - 1.0, VIA3_SIZE, 1.0)

    # MET5 ROUTING
    # VX runs down its columns to a bus over the bottom ring and VOUT up to one over the
    # top ring, so the two nets never cross and only ever lie over their own units or dummies.
    ports = {}
    for net, bus_row, upward in (("VX", 0, True), ("VOUT", size - 1, False)):
        bus_y = bottom(bus_row) + (BUS_Y if upward else UNIT - BUS_Y)
        columns = [column for column in range(size) if net in nets[column]]
        for column in columns:
            rows = [row for row in range(size) if nets[column][row] == net]
            end = bottom(max(rows)) + PAD_TOP if upward else bottom(min(rows)) + PAD_BOTTOM
            centre = left(column) + UNIT / 2
            box(cell, MET5, centre - STRIP / 2, min(bus_y, end), centre + STRIP / 2, max(bus_y, end))
        bus_right = left(max(columns)) + UNIT / 2 + STRIP / 2
        box(cell, MET5, 0, bus_y - STRIP / 2, bus_right, bus_y + STRIP / 2)
        ports[net] = (MET5, db.DBox(0, bus_y - STRIP / 2, PORT_LENGTH, bus_y + STRIP / 2))

        column = columns[len(columns) // 2]
        row = next(row for row in range(size) if nets[column][row] == net)
        label(cell, MET4, net, left(column) + UNIT / 2, bottom(row) + PAD_BOTTOM + 0.2)

    ports["VSSA"] = (MET3, db.DBox(0, 0, width, MARGIN))
    label(cell, MET3, "VSSA", MARGIN / 2, MARGIN / 2)

    return cell, ports


if __name__ == "__main__":
    layout = db.Layout()
    layout.dbu = 0.001
    draw_caps(layout)
    layout.write(sys.argv[1])
