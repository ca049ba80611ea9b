import sys

import klayout.db as db

from layers import (DIFF, LI, LICON, LVTN, MCON, MET1, MET2, MET3, NPC, NSDM, NWELL, PIN, POLY, PSDM, TAP,
                    VIA1, VIA2, box, index, label)

# RULES
GRID = 0.005
CUT = 0.17             # licon and mcon
LICON_SPACE = 0.17
MCON_SPACE = 0.19
SD = 0.29              # source or drain, one contact column 0.06 from the gates
SD_STEP = 0.36         # between gates of two widths
TAB = 0.25             # the wider gate's diffusion into a stepped source, 0.11 short of the other gate
ENDCAP = 0.13
HEAD_GAP = 0.22        # diffusion to gate contact bar
HEAD = 0.33
STRAP = 0.26           # met1 on a source or drain, wide enough for via1
GAP = 0.4              # between diffusions of one row
TAP_WIDTH = 0.41
IMPLANT = 0.125
WIRE = 0.3             # met2 bus
COLUMN = 0.34          # met3
RAIL = 1.0

# ROWS (bottom of each diffusion, top of the cell)
BOTTOM_ROW = 1.3
TAP_LOW = 2.95
TAIL_ROW = 4.1
TAP_HIGH = 8.95
PAIR_TOP = 14.36
RING_TOP = 15.1
WELL = 15.7
LOAD_ROW = 16.3
HEIGHT = 18.7
WIDTH = 27.0
CENTRE = WIDTH / 2


def snap(value):
    return round(value / GRID) * GRID


def cuts(cell, layer, x0, y0, x1, y1, space):
    """Centred array of square cuts inside a box; returns the array's extent."""
    across = max(1, int((x1 - x0 + space + 1e-9) // (CUT + space)))
    up = max(1, int((y1 - y0 + space + 1e-9) // (CUT + space)))
    left = snap((x0 + x1 - across * CUT - (across - 1) * space) / 2)
    bottom = snap((y0 + y1 - up * CUT - (up - 1) * space) / 2)
    for i in range(across):
        for j in range(up):
            x = left + i * (CUT + space)
            y = bottom + j * (CUT + space)
            box(cell, layer, x, y, x + CUT, y + CUT)
    return left, bottom, left + across * CUT + (across - 1) * space, bottom + up * CUT + (up - 1) * space


def stretch(low, high, length):
    """Widens a span about its centre to at least length."""
    extra = max(0.0, length - (high - low)) / 2
    return snap(low - extra), snap(high + extra)


def contacts(cell, x, y0, y1):
    """Contact column and met1 strap down a source or drain; returns the strap's box."""
    _, bottom, _, top = cuts(cell, LICON, x - CUT / 2, y0 + 0.06, x + CUT / 2, y1 - 0.06, LICON_SPACE)
    low, high = stretch(bottom - 0.08, top + 0.08, 0.36)
    box(cell, LI, x - CUT / 2, low, x + CUT / 2, high)
    _, bottom, _, top = cuts(cell, MCON, x - CUT / 2, low, x + CUT / 2, high, MCON_SPACE)
    low, high = stretch(bottom - 0.06, top + 0.06, 0.4)
    box(cell, MET1, x - STRAP / 2, low, x + STRAP / 2, high)
    return db.DBox(x - STRAP / 2, low, x + STRAP / 2, high)


def length(gates):
    widths = [width for _, width in gates]
    steps = sum(1 for left, right in zip(widths, widths[1:]) if left != right)
    return sum(gate for gate, _ in gates) + (len(gates) + 1 - steps) * SD + steps * SD_STEP


def strip(cell, x, y, gates, head):
    """One diffusion, gates (length, width) left to right, contact bars on the head side ("top" or "bottom").
    Returns the straps of the sources and drains, the gates' spans and the diffusion's extent."""
    widths = [width for _, width in gates]
    top = y + max(widths)
    start = x
    straps, spans = [], []
    for i in range(len(gates) + 1):
        left = widths[i - 1] if i > 0 else None
        right = widths[i] if i < len(gates) else None
        sides = [width for width in (left, right) if width is not None]
        size = SD if len(set(sides)) == 1 else SD_STEP
        low = min(sides)
        box(cell, DIFF, x, y, x + size, y + low)
        if len(set(sides)) == 2:
            # The wider gate keeps its full width, and the step stays clear of the other gate's poly.
            if left > right:
                box(cell, DIFF, x, y, x + TAB, y + left)
            else:
                box(cell, DIFF, x + size - TAB, y, x + size, y + right)
        straps.append(contacts(cell, snap(x + size / 2), y, y + low))
        x = snap(x + size)
        if i < len(gates):
            gate, width = gates[i]
            box(cell, DIFF, x, y, x + gate, y + width)
            if head == "top":
                box(cell, POLY, x, y - ENDCAP, x + gate, top + HEAD_GAP + HEAD)
            else:
                box(cell, POLY, x, y - HEAD_GAP - HEAD, x + gate, y + width + ENDCAP)
            spans.append((x, snap(x + gate)))
            x = snap(x + gate)
    return straps, spans, db.DBox(start, y, x, top)


def bar(cell, x0, x1, y0):
    """Gate contact bar with its bottom at y0; returns its met1, kept 0.22 inside the bar's ends."""
    box(cell, POLY, x0, y0, x1, y0 + HEAD)
    left, bottom, right, top = cuts(cell, LICON, x0 + 0.3, y0 + 0.08, x1 - 0.3, y0 + 0.08 + CUT, LICON_SPACE)
    box(cell, NPC, left - 0.1, bottom - 0.1, right + 0.1, top + 0.1)
    left, right = left - 0.08, right + 0.08
    box(cell, LI, left, bottom, right, top)
    cuts(cell, MCON, left + 0.03, bottom, right - 0.03, top, MCON_SPACE)
    metal = db.DBox(left, bottom - 0.06, right, top + 0.06)
    box(cell, MET1, metal.left, metal.bottom, metal.right, metal.top)
    return metal


def head(cell, spans, edge, side):
    """Bar over the gates' spans, beside a diffusion edge."""
    y0 = edge + HEAD_GAP if side == "top" else edge - HEAD_GAP - HEAD
    return bar(cell, spans[0][0], spans[-1][1], y0)


def tap(cell, x0, y0, x1, y1, doping):
    box(cell, TAP, x0, y0, x1, y1)
    box(cell, doping, x0 - IMPLANT, y0 - IMPLANT, x1 + IMPLANT, y1 + IMPLANT)
    cuts(cell, LICON, x0 + 0.12, y0 + 0.12, x1 - 0.12, y1 - 0.12, LICON_SPACE)
    box(cell, LI, x0, y0, x1, y1)
    cuts(cell, MCON, x0 + 0.12, y0 + 0.12, x1 - 0.12, y1 - 0.12, MCON_SPACE)
    box(cell, MET1, x0, y0, x1, y1)


def extend(cell, strap, y):
    """Met1 strap stretched to reach y."""
    box(cell, MET1, strap.left, min(strap.bottom, y), strap.right, max(strap.top, y))


def join(cell, first, second):
    """Met1 over the bounding box of two shapes."""
    box(cell, MET1, min(first.left, second.left), min(first.bottom, second.bottom),
        max(first.right, second.right), max(first.top, second.top))


def stack(cell, x, y):
    """Met1 to met3."""
    box(cell, VIA1, x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    box(cell, MET2, x - 0.14, y - 0.185, x + 0.14, y + 0.185)
    box(cell, VIA2, x - 0.1, y - 0.1, x + 0.1, y + 0.1)


def via1(cell, x, y):
    box(cell, VIA1, x - 0.075, y - 0.075, x + 0.075, y + 0.075)


def via2(cell, x, y):
    box(cell, VIA2, x - 0.1, y - 0.1, x + 0.1, y + 0.1)


def bus(cell, x0, x1, y):
    box(cell, MET2, min(x0, x1) - 0.2, y - WIRE / 2, max(x0, x1) + 0.2, y + WIRE / 2)


def column(cell, x, y0, y1):
    box(cell, MET3, x - COLUMN / 2, min(y0, y1) - 0.17, x + COLUMN / 2, max(y0, y1) + 0.17)


def row(groups, centre):
    """Left ends of strips placed GAP apart and centred."""
    total = sum(length(group) for group in groups) + GAP * (len(groups) - 1)
    x = snap(centre - total / 2)
    starts = []
    for gates in groups:
        starts.append(x)
        x = snap(x + length(gates) + GAP)
    return starts


def implant(cell, layer, strips):
    """One implant over the bounding box of a row's diffusions."""
    area = db.DBox()
    for _, _, diffusion in strips:
        area += diffusion
    box(cell, layer, area.left - IMPLANT, area.bottom - IMPLANT, area.right + IMPLANT, area.top + IMPLANT)
    return area


def bridge(cell, metal, strap):
    """Gate bar's met1 to a source or drain strap, level with the bar."""
    extend(cell, strap, metal.bottom)
    extend(cell, strap, metal.top)
    box(cell, MET1, min(metal.right, strap.right), metal.bottom, max(metal.left, strap.left), metal.top)


def dummy(cell, straps, spans, edge, reach):
    """Gate, source and drain of a dummy joined and taken to the rail at y reach."""
    metal = head(cell, spans, edge, "bottom")
    for strap in straps:
        bridge(cell, metal, strap)
        extend(cell, strap, reach)


def closing(cell, layer, gap):
    """Merges shapes of a layer closer than gap."""
    layout = cell.layout()
    shapes = cell.shapes(index(layout, layer))
    grow = int(round(gap / 2 / layout.dbu))
    region = db.Region(shapes).merged().sized(grow).sized(-grow)
    shapes.clear()
    shapes.insert(region)


def draw_ota(layout, name="gurbq_ota"):
    cell = layout.create_cell(name)

    # RAILS AND WELL TAPS
    box(cell, MET1, 0, 0, WIDTH, RAIL)
    box(cell, MET1, 0, HEIGHT - RAIL, WIDTH, HEIGHT)
    box(cell, NWELL, 0, WELL, WIDTH, HEIGHT)
    tap(cell, 0.4, RAIL / 2 - TAP_WIDTH / 2, WIDTH - 0.4, RAIL / 2 + TAP_WIDTH / 2, PSDM)
    tap(cell, 0.4, HEIGHT - RAIL / 2 - TAP_WIDTH / 2, WIDTH - 0.4, HEIGHT - RAIL / 2 + TAP_WIDTH / 2, NSDM)
    vdda = HEIGHT - RAIL / 2
    vssa = RAIL / 2

    # SUBSTRATE RING AND STRAPS
    low = RAIL / 2 + TAP_WIDTH / 2
    tap(cell, 0.4, RING_TOP, WIDTH - 0.4, RING_TOP + TAP_WIDTH, PSDM)
    tap(cell, 0.4, low, 0.4 + TAP_WIDTH, RING_TOP, PSDM)
    tap(cell, WIDTH - 0.4 - TAP_WIDTH, low, WIDTH - 0.4, RING_TOP, PSDM)
    inner = (0.4 + TAP_WIDTH, WIDTH - 0.4 - TAP_WIDTH)
    tap(cell, inner[0], TAP_LOW, inner[1], TAP_LOW + TAP_WIDTH, PSDM)
    tap(cell, inner[0], TAP_HIGH, inner[1], TAP_HIGH + TAP_WIDTH, PSDM)

    # PMOS LOADS AND MIRRORS
    # Each mirror pair shares a source; the power-down switches sit between the pairs, drain beside drain.
    load = (2.8, 1.3)
    switch = (2.0, 0.42)
    groups = [[load], [load, load], [switch, switch], [load, load], [load]]
    placed = [strip(cell, x, LOAD_ROW, group, "bottom") for x, group in zip(row(groups, CENTRE), groups)]
    (mirror_p, gates_p, _), (switches, gates_s, _), (mirror_n, gates_n, _) = placed[1:4]
    area = implant(cell, PSDM, placed)
    split = snap((placed[1][2].right + placed[2][2].left) / 2)
    box(cell, LVTN, area.left - 0.2, area.bottom - 0.3, split, area.top + 0.3)
    split = snap((placed[2][2].right + placed[3][2].left) / 2)
    box(cell, LVTN, split, area.bottom - 0.3, area.right + 0.2, area.top + 0.3)
    for straps, spans, _ in placed[::4]:
        dummy(cell, straps, spans, LOAD_ROW, vdda)
    for straps in (mirror_p, switches, mirror_n):
        extend(cell, straps[1], vdda)
    drain_p = head(cell, gates_p, LOAD_ROW, "bottom")
    drain_n = head(cell, gates_n, LOAD_ROW, "bottom")
    pd_b = head(cell, gates_s, LOAD_ROW, "bottom")
    join(cell, mirror_p[2], switches[0])
    join(cell, switches[2], mirror_n[0])
    bridge(cell, drain_p, mirror_p[2])
    bridge(cell, drain_n, mirror_n[0])
    out_x = mirror_p[0].center().x
    turn_x = mirror_n[2].center().x
    pd_b_x = snap(pd_b.center().x)
    load_y = mirror_p[0].center().y
    head_y = drain_p.center().y

    # INPUT PAIR AND REPLICAS
    # Each replica sits outside the pair, beside the input device whose gate it shares.
    pair = (4.4, 4.7)
    replica = (2.2, 2.35)
    groups = [[replica], [replica], [pair, pair], [replica], [replica]]
    sides = ["bottom", "top", "top", "top", "bottom"]
    placed = [strip(cell, x, PAIR_TOP - group[0][1], group, side)
              for x, group, side in zip(row(groups, CENTRE), groups, sides)]
    (replica_p, gate_p, _), (pair_straps, gates, _), (replica_n, gate_n, _) = placed[1:4]
    area = implant(cell, NSDM, placed)
    box(cell, LVTN, area.left - 0.3, area.bottom - 0.3, area.right + 0.3, area.top + 0.3)
    for straps, spans, _ in placed[::4]:
        dummy(cell, straps, spans, PAIR_TOP - replica[1], TAP_HIGH + TAP_WIDTH / 2)
    inp = head(cell, gate_p + gates[:1], PAIR_TOP, "top")
    inn = head(cell, gates[1:] + gate_n, PAIR_TOP, "top")
    drain_p_x = pair_straps[0].center().x
    drain_n_x = pair_straps[2].center().x
    tail_x = pair_straps[1].center().x
    replica_left = replica_p[1].center().x
    replica_right = replica_n[0].center().x
    bias_left = replica_p[0].center().x
    bias_right = replica_n[1].center().x
    # The inputs rise over the switches, clear of the mirrors' drains.
    inp_x = snap(gates[0][1] - 0.85)
    inn_x = snap(gates[1][0] + 0.85)
    input_y = inp.center().y
    drain_y = PAIR_TOP - 0.45
    tail_high = PAIR_TOP - pair[1] + 0.5
    replica_high = PAIR_TOP - 1.8
    bias_high = PAIR_TOP - 1.0
    for x, y in ((drain_p_x, drain_y), (drain_n_x, drain_y), (tail_x, tail_high), (replica_left, replica_high),
                 (replica_right, replica_high), (bias_left, bias_high), (bias_right, bias_high), (inp_x, input_y),
                 (inn_x, input_y)):
        stack(cell, x, y)

    # TAIL MIRROR
    # Replica-side fingers (R) at the ends, tail fingers (T) in the middle: R R T T T T R R.
    replica_finger = (2.0, 4.125)
    tail_finger = (2.0, 4.0)
    groups = [[replica_finger], [replica_finger] * 2 + [tail_finger] * 4 + [replica_finger] * 2, [replica_finger]]
    sides = ["bottom", "top", "bottom"]
    placed = [strip(cell, x, TAIL_ROW, group, side) for x, group, side in zip(row(groups, CENTRE), groups, sides)]
    fingers, gates, _ = placed[1]
    implant(cell, NSDM, placed)
    for straps, spans, _ in placed[::2]:
        dummy(cell, straps, spans, TAIL_ROW, TAP_LOW + TAP_WIDTH / 2)
    for strap in fingers[::2]:
        extend(cell, strap, TAP_LOW + TAP_WIDTH / 2)
    ibias = head(cell, gates, TAIL_ROW + replica_finger[1], "top")
    tail_y = TAIL_ROW + 1.0
    replica_y = TAIL_ROW + 2.5
    bias_y = ibias.center().y
    bus(cell, fingers[3].center().x, fingers[5].center().x, tail_y)
    bus(cell, fingers[1].center().x, fingers[7].center().x, replica_y)
    for strap in (fingers[3], fingers[5]):
        via1(cell, strap.center().x, tail_y)
    for strap in (fingers[1], fingers[7]):
        via1(cell, strap.center().x, replica_y)
    via2(cell, tail_x, tail_y)
    via2(cell, replica_left, replica_y)
    via2(cell, replica_right, replica_y)
    stack(cell, bias_left, bias_y)
    stack(cell, bias_right, bias_y)

    # OUTPUT MIRROR AND POWER-DOWN SWITCHES
    mirror = (3.0, 0.8)
    switch = (2.0, 0.42)
    groups = [[mirror, mirror], [switch, switch]]
    first = snap(out_x - SD / 2)
    second = snap(first + length(groups[0]) + GAP)
    placed = [strip(cell, x, BOTTOM_ROW, group, "top") for x, group in zip((first, second), groups)]
    (outputs, gates_o, _), (switches, gates_s, _) = placed
    implant(cell, NSDM, placed)
    extend(cell, outputs[1], vssa)
    extend(cell, switches[1], vssa)
    turn = head(cell, gates_o, BOTTOM_ROW + mirror[1], "top")
    pd = head(cell, gates_s, BOTTOM_ROW + mirror[1], "top")
    for left, right in gates_s:
        box(cell, POLY, left, BOTTOM_ROW, right, pd.bottom)
    join(cell, outputs[2], switches[0])
    bridge(cell, turn, outputs[2])
    turn_y = BOTTOM_ROW + switch[1] / 2
    bias_low = turn_y + 0.5
    extend(cell, switches[2], bias_low + 0.2)
    bus(cell, switches[0].center().x, turn_x, turn_y)
    via1(cell, switches[0].center().x, turn_y)
    via2(cell, turn_x, turn_y)
    bus(cell, switches[2].center().x, bias_right, bias_low)
    via1(cell, switches[2].center().x, bias_low)
    via2(cell, bias_right, bias_low)
    out_low = outputs[0].center().y
    # PD rises beyond the turn column, clear of the inputs.
    pd_x = snap(turn_x + 1.3)
    pd_y = pd.center().y
    stack(cell, out_x, out_low)
    bus(cell, pd.right - 0.2, pd_x, pd_y)
    via1(cell, pd.right - 0.2, pd_y)
    via2(cell, pd_x, pd_y)

    # LANDINGS IN THE LOAD ROW
    for x, y in ((out_x, load_y), (turn_x, load_y), (drain_p_x, head_y), (drain_n_x, head_y), (pd_b_x, head_y)):
        stack(cell, x, y)

    # COLUMNS
    top = HEIGHT - 0.17
    column(cell, out_x, out_low, top)
    column(cell, turn_x, turn_y, load_y)
    column(cell, bias_left, bias_y, top)
    column(cell, bias_right, bias_low, bias_high)
    column(cell, replica_left, replica_y, replica_high)
    column(cell, replica_right, replica_y, replica_high)
    column(cell, drain_p_x, drain_y, head_y)
    column(cell, drain_n_x, drain_y, head_y)
    column(cell, tail_x, tail_y, tail_high)
    column(cell, pd_b_x, head_y, top)
    column(cell, inp_x, input_y, top)
    column(cell, inn_x, input_y, top)
    column(cell, pd_x, pd_y, top)

    # MERGED MASKS
    for layer, gap in ((NPC, 0.27), (NSDM, 0.38), (PSDM, 0.38), (LVTN, 0.38)):
        closing(cell, layer, gap)

    # PORTS
    ports = {}
    for text, x in (("OUT", out_x), ("IBIAS", bias_left), ("INP", inp_x), ("INN", inn_x), ("PD", pd_x),
                    ("PD_B", pd_b_x)):
        ports[text] = (MET3, db.DBox(x - COLUMN / 2, HEIGHT - RAIL, x + COLUMN / 2, HEIGHT))
    ports["VDDA"] = (MET1, db.DBox(0, HEIGHT - RAIL, WIDTH, HEIGHT))
    ports["VSSA"] = (MET1, db.DBox(0, 0, WIDTH, RAIL))
    for text, (layer, area) in ports.items():
        box(cell, PIN[layer], area.left, area.bottom, area.right, area.top)
        label(cell, layer, text, area.center().x, area.center().y)
    return cell, ports


if __name__ == "__main__":
    layout = db.Layout()
    layout.dbu = 0.001
    draw_ota(layout)
    layout.write(sys.argv[1])
