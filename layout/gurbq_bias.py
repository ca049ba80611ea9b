import os
import sys

import klayout.db as db

from layers import (LI, LICON, LVTN, MCON, MET1, MET2, MET3, NPC, NSDM, NWELL, PIN, POLY, PSDM, TAP, VIA1, VIA2,
                    box, label)
from ota import HEAD, HEAD_GAP, IMPLANT, LICON_SPACE, MCON_SPACE, SD, bar, closing, cuts, snap, strip, tap

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "scripts"))
from gen_trim_legs import LENGTHS_UM, SERIES, WIDTHS_UM  # noqa: E402

RPM = (86, 20)
POLY_RESISTOR = (66, 13)

# DEVICES, (l, w) in um
MIRROR = (4.0, 1.0)             # MP1 and MP2 sixteen fingers each, MB1 and MB2 eight, two dummies a row
PAIR = (7.0, 2.25)              # MN1, MN2A-D and two dummies
COPY = (7.0, 1.0)               # MC1
CASCODE = (1.0, 4.0)            # MK2, two fingers
CASCODE_FINGERS = 2
RESISTOR_SWITCH = (1.0, 2.5)    # MR, four fingers
RESISTOR_SWITCH_FINGERS = 4
INJECTOR = (4.0, 0.42)          # MS1
INJECTOR_SWITCH = (1.0, 0.42)   # MS2
POWER_DOWN = (1.0, 0.42)        # MD1, MD2
HOLD = (1.0, 0.42)              # MH1
HOLD_TAIL = (4.0, 0.42)         # MH2
PULL_UP = (20.0, 0.42)          # MC2A-C
OUTPUT_N = (0.5, 0.42)          # MO1
OUTPUT_P = (0.5, 0.84)          # MO2
LEG_SWITCH = (0.5, 0.42)        # MI and MT of every leg
LEG_PULL_UP = (1.0, 0.42)       # MU
RESISTOR_LENGTH = 48.0          # XR1
RESISTOR_WIDTH = 0.5
# Even, so that both ends of XR1 come out on one side. Each segment past the first adds a pair of contact
# heads, about 0.7 kohm, that the schematic's single XR1 does not have.
SEGMENTS = 4

# PRECISION RESISTOR
RESISTOR_HEAD = 2.08            # poly beyond the body: a 2.0 um contact slot and its 0.08 end
SLOT = 0.19
RESISTOR_PITCH = 1.2
RESISTOR_ARMS = 2.6             # room left of the heads for the three terminal drops

# ROUTING
# Every row has a channel of met2 lanes on its source and drain side and one on its gate side;
# met1 drops reach the lanes, and met3 columns join the lanes of one net.
LANE = 0.3
LANE_PITCH = 0.55
CLEAR = 0.5                     # from a row's edge to its first lane
STUB = 0.26
COLUMN = 0.4
COLUMN_PITCH = 0.8
TAP_SIZE = 0.42
TAP_GAP = 0.7
GAP = 0.4
WIDE_GAP = 1.0

# LEGS
# Two stacks of nine legs, the second one mirrored, with the column bank of the shared nets between them.
LEGS = len(LENGTHS_UM)
STACK = (LEGS + 1) // 2
LEG_PTAP = 1.0
LEG_INVERTER_N = 2.12
LEG_GATE_N = 3.6
LEG_SWITCHES_P = 6.1
LEG_NTAP = 10.5
LEG_WELL = 5.6
JUMPER_INVERTED = 5.38          # thb from the source and drain lanes to the gate lanes
JUMPER_GATE = 9.87              # gl likewise
LEG_ROW = max(WIDTHS_UM + [LEG_SWITCH[1]]) + HEAD_GAP + HEAD
GLOBALS = ("VSSA", "pg", "VDDA", "IB1", "IB2")

# MAIN ROWS, above both stacks
# Each row has a tap rail along its source and drain side, outside the drops' met1.
MAIN_X = 1.0
RAIL_GAP = 0.7
ROW_CLEAR = CLEAR + RAIL_GAP + TAP_SIZE
LOCALS = ("ng", "n2", "src", "okn", "BIAS_OK", "PD", "PD_B")
PORTS = ("VDDA", "VSSA", "IB1", "IB2", "PD", "PD_B", "BIAS_OK")


class Column:
    def __init__(self, x):
        self.x = x
        self.ys = []

    def draw(self, cell, top=None):
        high = max(self.ys) + 0.2 if top is None else top
        box(cell, MET3, self.x - COLUMN / 2, min(self.ys) - 0.2, self.x + COLUMN / 2, high)


class Reach:
    """A lane end with no column, where a lane of the same net meets it."""

    def __init__(self, x):
        self.x = x


class Channel:
    def __init__(self, nets, start):
        self.lanes = {net: snap(start + index * LANE_PITCH) for index, net in enumerate(nets)}
        self.points = {net: [] for net in nets}
        self.top = start + (len(nets) - 1) * LANE_PITCH

    def connect(self, cell, terminals, side):
        for kind, net, area in terminals:
            if kind != side:
                continue
            y = self.lanes[net]
            x = snap(area.center().x)
            # Two legs can meet one lane from either side a few tenths apart; one via and a met1 bridge
            # serve both.
            near = [other for other in self.points[net] if abs(other - x) < 0.5]
            drop(cell, area, y, not near)
            if near:
                box(cell, MET1, min(x, near[0]) - STUB / 2, y - 0.16, max(x, near[0]) + STUB / 2, y + 0.16)
            self.points[net].append(x)

    def finish(self, cell, columns):
        for net, y in self.lanes.items():
            xs = list(self.points[net])
            for column in columns.get(net, []):
                xs.append(column.x)
                if isinstance(column, Column):
                    column.ys.append(y)
                    box(cell, VIA2, column.x - 0.1, y - 0.1, column.x + 0.1, y + 0.1)
            box(cell, MET2, min(xs) - 0.3, y - LANE / 2, max(xs) + 0.3, y + LANE / 2)


def drop(cell, area, y, via=True):
    """Met1 from a strap, bar or tap to the lane at y, and its via."""
    x = snap(area.center().x)
    middle = snap(area.center().y)
    if y > middle:
        box(cell, MET1, x - STUB / 2, middle, x + STUB / 2, y + 0.16)
    else:
        box(cell, MET1, x - STUB / 2, y - 0.16, x + STUB / 2, middle)
    if via:
        box(cell, VIA1, x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    return x


# DEVICES
def gate_bar(cell, spans, edge, up):
    y0 = edge + HEAD_GAP if up else edge - HEAD_GAP - HEAD
    metal = bar(cell, spans[0][0], spans[-1][1], y0)
    # A bar over one short gate holds a single contact, whose li alone is under the minimum area.
    box(cell, LI, metal.left, y0 + 0.04, metal.right, y0 + HEAD - 0.04)
    return metal


def mos(cell, x, base, up, gates, nets, gate_nets, doping, lvt=False):
    """One diffusion from base, upward or downward; a net of None is an inner node."""
    width = gates[0][1]
    y = base if up else base - width
    straps, spans, extent = strip(cell, x, y, gates, "top" if up else "bottom")
    box(cell, doping, extent.left - IMPLANT, extent.bottom - IMPLANT, extent.right + IMPLANT, extent.top + IMPLANT)
    if lvt:
        box(cell, LVTN, extent.left - 0.3, extent.bottom - 0.3, extent.right + 0.3, extent.top + 0.3)
    terminals = [("sd", net, strap) for net, strap in zip(nets, straps) if net]
    edge = extent.top if up else extent.bottom
    start = 0
    for index in range(1, len(gates) + 1):
        if index == len(gates) or gate_nets[index] != gate_nets[start]:
            terminals.append(("gate", gate_nets[start], gate_bar(cell, spans[start:index], edge, up)))
            start = index
    reach = base + (width + HEAD_GAP + HEAD) * (1 if up else -1)
    return terminals, db.DBox(extent.left, min(base, reach), extent.right, max(base, reach))


def well_tap(cell, x, base, up, net, doping):
    y = base if up else base - TAP_SIZE
    tap(cell, x, y, x + TAP_SIZE, y + TAP_SIZE, doping)
    area = db.DBox(x, y, x + TAP_SIZE, y + TAP_SIZE)
    return [("sd", net, area)], area


def resistor(cell, x, base, up):
    """XR1 as equal segments across the row, a dummy below and above; its ends and the dummies' VSSA drop
    from the left."""
    segment = snap(RESISTOR_LENGTH / SEGMENTS)
    left = snap(x + RESISTOR_ARMS)
    right = snap(left + 2 * RESISTOR_HEAD + segment)
    half = RESISTOR_WIDTH / 2
    rows = [snap(base + 0.5 + index * RESISTOR_PITCH) for index in range(SEGMENTS + 2)]
    for y in rows:
        box(cell, POLY, left, y - half, right, y + half)
        box(cell, POLY_RESISTOR, left + RESISTOR_HEAD, y - half, right - RESISTOR_HEAD, y + half)
        for start in (left, right - RESISTOR_HEAD - 0.08):
            box(cell, LICON, start + 0.08, y - SLOT / 2, start + RESISTOR_HEAD, y + SLOT / 2)
            box(cell, LI, start, y - 0.175, start + RESISTOR_HEAD + 0.08, y + 0.175)
            cuts(cell, MCON, start + 0.1, y - 0.085, start + RESISTOR_HEAD - 0.02, y + 0.085, MCON_SPACE)
            box(cell, MET1, start, y - 0.175, start + RESISTOR_HEAD + 0.08, y + 0.175)
    low, high = rows[0] - half, rows[-1] + half
    box(cell, NPC, left - 0.095, low - 0.095, right + 0.095, high + 0.095)
    box(cell, PSDM, left - 0.11, low - 0.11, right + 0.11, high + 0.11)
    box(cell, RPM, left - 0.2, low - 0.2, right + 0.2, high + 0.2)

    # SERIES LINKS, right and left in turn
    for index in range(1, SEGMENTS):
        centre = right - 1.08 if index % 2 else left + 1.08
        box(cell, MET1, centre - 0.22, rows[index], centre + 0.22, rows[index + 1])

    # DUMMIES
    for y in (rows[0], rows[-1]):
        box(cell, MET1, left, y - 0.175, right + 0.8, y + 0.175)
    box(cell, MET1, right + 0.5, rows[0] - 0.175, right + 0.8, rows[-1] + 0.175)

    # ENDS
    terminals = []
    for net, y, offset in (("rbot", rows[SEGMENTS], 0.3), ("src", rows[1], 1.1), ("VSSA", rows[0], 1.9)):
        drop_x = snap(x + offset)
        box(cell, MET1, drop_x - 0.13, y - 0.13, left, y + 0.13)
        terminals.append(("sd", net, db.DBox(drop_x - 0.13, y - 0.13, drop_x + 0.13, y + 0.13)))
    return terminals, db.DBox(x, base, right + 0.8, high + 0.2)


def place(cell, x, base, up, items, rail=None):
    """Items left to right, each (gap before it, drawer), and a tap rail (net, implant) under the devices;
    returns the terminals and the row's extent."""
    terminals, extent, devices = [], db.DBox(), db.DBox()
    start = x
    for gap, draw in items:
        x = snap(x + gap)
        found, area = draw(cell, x, base, up)
        terminals += found
        extent += area
        if draw is not resistor:
            devices += area
        x = area.right
    if rail:
        net, doping = rail
        y = base - RAIL_GAP - TAP_SIZE if up else base + RAIL_GAP
        area = db.DBox(start, y, devices.right, y + TAP_SIZE)
        box(cell, TAP, area.left, area.bottom, area.right, area.top)
        box(cell, doping, area.left - IMPLANT, area.bottom - IMPLANT, area.right + IMPLANT, area.top + IMPLANT)
        cuts(cell, LICON, area.left + 0.12, area.bottom + 0.12, area.right - 0.12, area.top - 0.12, LICON_SPACE)
        box(cell, LI, area.left, area.bottom, area.right, area.top)
        pad = db.DBox(start, y, start + TAP_SIZE, y + TAP_SIZE)
        cuts(cell, MCON, pad.left + 0.12, pad.bottom + 0.12, pad.right - 0.12, pad.top - 0.12, MCON_SPACE)
        box(cell, MET1, pad.left, pad.bottom, pad.right, pad.top)
        terminals.append(("sd", net, pad))
        extent += area
    return terminals, extent


def device(gates, nets, gate_nets, doping, lvt=False):
    return lambda cell, x, base, up: mos(cell, x, base, up, gates, nets, gate_nets, doping, lvt)


def side_nets(terminals, side):
    nets = []
    for kind, net, _ in terminals:
        if kind == side and net not in nets:
            nets.append(net)
    return nets


# TRIM LEGS
class Stack:
    """x of the parts that follow the longest leg of a stack."""

    def __init__(self, first):
        self.indices = range(first, min(first + STACK, LEGS))
        span = max(leg_span(index) for index in self.indices)
        self.centre = snap(LEG_NTAP + TAP_SIZE + TAP_GAP + span / 2)
        self.far_ntap = snap(self.centre + span / 2 + TAP_GAP)
        self.well = self.far_ntap + TAP_SIZE + 0.5
        self.bank = self.well + 1.2


def leg_span(index):
    """Length of a leg's diffusion, its two outputs and, for a long leg, their inner nodes."""
    gates = 2 * SERIES[index]
    return gates * LENGTHS_UM[index] + (gates + 1) * SD


def draw_leg(cell, stack, index, base, up):
    length, series = LENGTHS_UM[index], SERIES[index]
    line, inverted, gate = f"TH{index}", f"thb{index}", f"gl{index}"
    fingers = [(length, WIDTHS_UM[index])] * (2 * series)
    outputs = ["IB1", "VDDA", "IB2"] if series == 1 else ["IB1", None, "VDDA", None, "IB2"]
    parts = [
        well_tap(cell, LEG_PTAP, base, up, "VSSA", PSDM),
        mos(cell, LEG_INVERTER_N, base, up, [LEG_SWITCH], [inverted, "VSSA"], [line], NSDM),
        mos(cell, LEG_GATE_N, base, up, [LEG_SWITCH], ["pg", gate], [line], NSDM),
        mos(cell, LEG_SWITCHES_P, base, up, [LEG_SWITCH, LEG_PULL_UP, LEG_SWITCH], [inverted, "VDDA", gate, "pg"],
            [line, line, inverted], PSDM),
        well_tap(cell, LEG_NTAP, base, up, "VDDA", NSDM),
        mos(cell, snap(stack.centre - leg_span(index) / 2), base, up, fingers, outputs, [gate] * len(fingers), PSDM),
        well_tap(cell, stack.far_ntap, base, up, "VDDA", NSDM),
    ]
    return [terminal for found, _ in parts for terminal in found]


def near_gate(index):
    return [f"thb{index}", f"gl{index}", f"TH{index}"]


def draw_stack(layout, name, stack, shared):
    """Legs in pairs: the lower one faces its pair's source and drain channel from below, the upper
    one from above, and each keeps its own lanes on its own side of a shared channel. The lanes of the
    shared nets reach the columns in shared; returns the cell and its top."""
    cell = layout.create_cell(name)
    first, last = stack.indices[0], stack.indices[-1]
    columns = dict(shared)
    for index in range(first, last + 1):
        columns[f"thb{index}"] = [Column(JUMPER_INVERTED)]
        columns[f"gl{index}"] = [Column(JUMPER_GATE)]
    ports = []
    waiting_nets, waiting = [], []
    y = CLEAR
    for lower in range(first, last + 1, 2):
        upper = lower + 1 if lower < last else None
        gates = Channel(waiting_nets + near_gate(lower)[::-1], y)
        base = snap(gates.top + CLEAR + LEG_ROW)
        found_lower = draw_leg(cell, stack, lower, base, False)
        gates.connect(cell, waiting + found_lower, "gate")
        ports.append(gates)

        nets = near_gate(lower)[:2] + list(GLOBALS) + (near_gate(upper)[1::-1] if upper else [])
        sources = Channel(nets, base + CLEAR)
        if upper is None:
            sources.connect(cell, found_lower, "sd")
            sources.finish(cell, columns)
            waiting = None
            top = sources.top + CLEAR
            break
        base = snap(sources.top + CLEAR)
        found_upper = draw_leg(cell, stack, upper, base, True)
        sources.connect(cell, found_lower + found_upper, "sd")
        sources.finish(cell, columns)
        waiting_nets, waiting = near_gate(upper), found_upper
        y = base + LEG_ROW + CLEAR
    if waiting:
        gates = Channel(waiting_nets, y)
        gates.connect(cell, waiting, "gate")
        ports.append(gates)
        top = gates.top + CLEAR

    # TH PORTS AT THE OUTER EDGE
    for channel in ports:
        for net in channel.lanes:
            if net.startswith("TH"):
                channel.points[net].append(0.3)
        channel.finish(cell, columns)
        for net, y in channel.lanes.items():
            if net.startswith("TH"):
                box(cell, PIN[MET2], 0.05, y - 0.1, 0.45, y + 0.1)
                label(cell, MET2, net, 0.25, y)

    for net, found in columns.items():
        if net not in GLOBALS:
            found[0].draw(cell)
    box(cell, NWELL, LEG_WELL, 0, stack.well, top)
    return cell, top


# MULTIPLIER, START-UP AND BIAS GOOD
def mirror_row(drains):
    nets = ["VDDA", "VDDA"]
    for drain in drains:
        nets += [drain, "VDDA"]
    nets.append("VDDA")
    return device([MIRROR] * (2 * len(drains) + 2), nets, ["VDDA"] + ["pg"] * 2 * len(drains) + ["VDDA"], PSDM)


def alternate(outer, inner, fingers):
    """Sources and drains of fingers that share them, outer nets at both ends."""
    return [inner if index % 2 else outer for index in range(fingers + 1)]


def pair_dummy():
    return device([PAIR], ["VSSA", "VSSA"], ["VSSA"], NSDM)


def pair_wide():
    return device([PAIR, PAIR], ["n2", "src", "n2"], ["ng", "ng"], NSDM)


# MN1 in the middle, two MN2 fingers each side and a dummy at each end.
REFERENCE_ROW = [
    (WIDE_GAP, pair_dummy()),
    (GAP, pair_wide()),
    (GAP, device([PAIR], ["ng", "VSSA"], ["ng"], NSDM)),
    (GAP, pair_wide()),
    (GAP, pair_dummy()),
    (WIDE_GAP, device([COPY], ["okn", "VSSA"], ["ng"], NSDM)),
]

SWITCH_ROW = [
    (WIDE_GAP, device([CASCODE] * CASCODE_FINGERS, alternate("n2", "pg", CASCODE_FINGERS), ["ng"] * CASCODE_FINGERS,
                      NSDM, lvt=True)),
    (TAP_GAP, device([RESISTOR_SWITCH] * RESISTOR_SWITCH_FINGERS, alternate("rbot", "VSSA", RESISTOR_SWITCH_FINGERS),
                     ["PD_B"] * RESISTOR_SWITCH_FINGERS, NSDM)),
    (WIDE_GAP, device([INJECTOR, INJECTOR_SWITCH], ["pg", None, "VSSA"], ["okn", "PD_B"], NSDM)),
    (WIDE_GAP, device([HOLD, HOLD_TAIL], ["okn", None, "VSSA"], ["BIAS_OK", "ng"], NSDM)),
    (WIDE_GAP, device([POWER_DOWN, OUTPUT_N], ["ng", "VSSA", "BIAS_OK"], ["PD", "okn"], NSDM)),
    (2.0, resistor),
]

# Common centroid: each row holds two finger pairs of MP1 and MP2 and one of MB1 and MB2, in one order
# or its mirror, and each pair of rows faces one gate channel, the upper row reversed.
ORDER = ["ng", "IB2", "pg", "pg", "IB1", "ng"]
MIRROR_ROWS = [ORDER[::-1] if pair % 2 else ORDER for pair in range(2)]

PULL_UP_ROW = [
    (WIDE_GAP, device([PULL_UP] * 3, ["okn", None, None, "VDDA"], ["VSSA"] * 3, PSDM, lvt=True)),
    (WIDE_GAP, device([POWER_DOWN], ["pg", "VDDA"], ["PD_B"], PSDM)),
    (WIDE_GAP, device([OUTPUT_P], ["BIAS_OK", "VDDA"], ["okn"], PSDM)),
]

SUBSTRATE = ("VSSA", PSDM)
WELL = ("VDDA", NSDM)


def nets_of(items, up, rail, side):
    probe = db.Layout()
    terminals, _ = place(probe.create_cell("probe"), MAIN_X, 0.0, up, items, rail)
    return side_nets(terminals, side)


def single_row(cell, y, items, rail, columns):
    """Source and drain channel, the row facing it from above, and the gate channel; returns the next free y."""
    sources = Channel(nets_of(items, True, rail, "sd"), y + CLEAR)
    base = snap(sources.top + ROW_CLEAR)
    terminals, extent = place(cell, MAIN_X, base, True, items, rail)
    sources.connect(cell, terminals, "sd")
    sources.finish(cell, columns)
    gates = Channel(nets_of(items, True, rail, "gate"), extent.top + CLEAR)
    gates.connect(cell, terminals, "gate")
    gates.finish(cell, columns)
    return gates.top + CLEAR, extent


def mirror_rows(cell, y, columns, drains):
    """Two mirror rows facing one gate channel."""
    low_items = [(WIDE_GAP, mirror_row(drains))]
    high_items = [(WIDE_GAP, mirror_row(drains[::-1]))]
    sources = Channel(nets_of(low_items, True, WELL, "sd"), y + CLEAR)
    base = snap(sources.top + ROW_CLEAR)
    low, low_extent = place(cell, MAIN_X, base, True, low_items, WELL)
    sources.connect(cell, low, "sd")
    sources.finish(cell, columns)
    gates = Channel(nets_of(low_items, True, WELL, "gate"), low_extent.top + CLEAR)
    base = snap(gates.top + CLEAR + MIRROR[1] + HEAD_GAP + HEAD)
    high, high_extent = place(cell, MAIN_X, base, False, high_items, WELL)
    gates.connect(cell, low + high, "gate")
    gates.finish(cell, columns)
    sources = Channel(nets_of(high_items, False, WELL, "sd"), base + ROW_CLEAR)
    sources.connect(cell, high, "sd")
    sources.finish(cell, columns)
    return sources.top + CLEAR, low_extent + high_extent


def draw_bias(layout):
    cell = layout.create_cell("gurbq_bias")

    # LEG STACKS
    # The second stack is mirrored, and its lanes of the shared nets run on into the bank of the first,
    # where the lanes of the same net lie at the same heights.
    low, high = Stack(0), Stack(STACK)
    width = low.bank + high.bank + len(GLOBALS) * COLUMN_PITCH
    shared = {net: [Column(low.bank + index * COLUMN_PITCH)] for index, net in enumerate(GLOBALS)}
    stack, bottom = draw_stack(layout, "legs_low", low, shared)
    cell.insert(db.DCellInstArray(stack.cell_index(), db.DTrans()))
    reach = {net: [Reach(width - column.x)] for net, (column,) in shared.items()}
    stack, _ = draw_stack(layout, "legs_high", high, reach)
    cell.insert(db.DCellInstArray(stack.cell_index(), db.DTrans(db.DTrans.M90, db.DVector(width, 0))))

    # MAIN ROWS
    columns = dict(shared)
    local = low.bank + len(GLOBALS) * COLUMN_PITCH + 1.2
    columns.update({net: [Column(local + index * COLUMN_PITCH)] for index, net in enumerate(LOCALS)})
    y = bottom
    for items, rail in ((REFERENCE_ROW, SUBSTRATE), (SWITCH_ROW, SUBSTRATE)):
        y, _ = single_row(cell, y, items, rail, columns)
    well = db.DBox()
    for drains in MIRROR_ROWS:
        y, extent = mirror_rows(cell, y, columns, drains)
        well += extent
    y, extent = single_row(cell, y, PULL_UP_ROW, WELL, columns)
    well += extent
    box(cell, NWELL, well.left - 1.0, well.bottom - 1.0, well.right + 1.0, well.top + 1.0)
    top = y

    # COLUMNS AND PORTS
    for net, found in columns.items():
        for column in found:
            if net in PORTS and column is found[-1]:
                column.draw(cell, top)
                box(cell, PIN[MET3], column.x - 0.15, top - 0.4, column.x + 0.15, top - 0.1)
                label(cell, MET3, net, column.x, top - 0.25)
            else:
                column.draw(cell)

    # MERGED MASKS
    cell.flatten(-1, True)
    for layer, gap in ((NPC, 0.27), (NSDM, 0.38), (PSDM, 0.38), (LVTN, 0.38)):
        closing(cell, layer, gap)
    return cell


if __name__ == "__main__":
    layout = db.Layout()
    layout.dbu = 0.001
    draw_bias(layout)
    os.makedirs(os.path.dirname(sys.argv[1]) or ".", exist_ok=True)
    layout.write(sys.argv[1])
