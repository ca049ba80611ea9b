import os
import sys

import klayout.db as db

from caps import draw_caps
from layers import MET1, MET2, MET3, MET4, MET5, PIN, VIA1, VIA2, VIA3, VIA4, box, label
from ota import draw_ota

# FLOORPLAN
# Both OTAs sit left of the array, each with a routing channel above it. Channel tracks are met2,
# the OTA ports and the trunks down the gap are met3, and VX and VOUT climb to the array's met5.
STRAP_VSSA = 0.9        # centres of the power straps at the left edge
STRAP_VDDA = 2.3
STRAP = 0.8
OTA_X = 4.0
OTA1_Y = 0.0
OTA2_Y = 26.0
TRACK = 0.5
PITCH = 1.0
TRUNK = 0.5
TRUNK_X = {"PD": 32.0, "PD_B": 33.2, "VX": 34.4, "VOUT": 35.6}
ARRAY_X = 37.5

# CHANNEL TRACKS, bottom up
CHANNELS = (
    ("OTA1", {"INP": "VIN", "INN": "VOUT", "OUT": "VX", "IBIAS": "IB1"},
     ("VIN", "IB1", "VX", "VOUT", "PD", "PD_B")),
    ("OTA2", {"INP": "VX", "INN": "VOUT", "OUT": "VOUT", "IBIAS": "IB2"},
     ("IB2", "VX", "VOUT", "PD", "PD_B")),
)
LEFT_PORTS = ("VIN", "IB1", "IB2", "PD", "PD_B")


def cut(cell, layer, size, x, y):
    box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def pad(cell, layer, half, x, y):
    box(cell, layer, x - half, y - half, x + half, y + half)


def met1_to_met3(cell, x, y):
    cut(cell, VIA1, 0.15, x, y)
    pad(cell, MET2, 0.25, x, y)
    cut(cell, VIA2, 0.2, x, y)


def met3_to_met5(cell, x, y):
    cut(cell, VIA3, 0.2, x, y)
    pad(cell, MET4, 0.6, x, y)
    cut(cell, VIA4, 0.8, x, y)
    pad(cell, MET5, 0.8, x, y)


def draw_core(layout):
    core = layout.create_cell("gurbq_core")
    ota, ota_ports = draw_ota(layout)
    caps, caps_ports = draw_caps(layout)
    ota_width = ota.dbbox().right
    ota_height = ota.dbbox().top

    # PLACEMENT
    origins = {"OTA1": (OTA_X, OTA1_Y), "OTA2": (OTA_X, OTA2_Y)}
    for x, y in origins.values():
        core.insert(db.DCellInstArray(ota.cell_index(), db.DTrans(x, y)))
    core.insert(db.DCellInstArray(caps.cell_index(), db.DTrans(ARRAY_X, 0)))

    # CHANNELS
    tracks = {}
    for name, nets, order in CHANNELS:
        x0, y0 = origins[name]
        base = y0 + ota_height + 0.8
        rows = {net: base + index * PITCH for index, net in enumerate(order)}
        spans = {net: [] for net in order}
        for port, net in list(nets.items()) + [("PD", "PD"), ("PD_B", "PD_B")]:
            _, area = ota_ports[port]
            x = x0 + area.center().x
            top = rows[net] + TRACK / 2
            box(core, MET3, x0 + area.left, y0 + area.top - 0.5, x0 + area.right, top)
            cut(core, VIA2, 0.2, x, rows[net])
            spans[net].append(x)
        for net, y in rows.items():
            if net in TRUNK_X:
                spans[net].append(TRUNK_X[net])
            if net in LEFT_PORTS and name == "OTA1" or net == "IB2":
                spans[net].append(0.0)
            low = min(spans[net]) - (0 if min(spans[net]) == 0.0 else 0.3)
            box(core, MET2, low, y - TRACK / 2, max(spans[net]) + 0.3, y + TRACK / 2)
            if net in TRUNK_X:
                cut(core, VIA2, 0.2, TRUNK_X[net], y)
            tracks.setdefault(net, []).append(y)

    # TRUNKS
    array_port = {net: caps_ports[net][1].center().y for net in ("VX", "VOUT")}
    for net, x in TRUNK_X.items():
        ends = list(tracks[net]) + ([array_port[net]] if net in array_port else [])
        box(core, MET3, x - TRUNK / 2, min(ends) - 0.4, x + TRUNK / 2, max(ends) + 0.4)
        if net in array_port:
            y = array_port[net]
            met3_to_met5(core, x, y)
            _, area = caps_ports[net]
            box(core, MET5, x - 0.8, area.bottom, ARRAY_X + area.right, area.top)

    # POWER
    rails = {"VSSA": [], "VDDA": []}
    for x0, y0 in origins.values():
        for net in rails:
            _, area = ota_ports[net]
            rails[net].append(y0 + area.center().y)
            box(core, MET1, 0.4, y0 + area.bottom, x0 + 0.5, y0 + area.top)
    for net, x in (("VSSA", STRAP_VSSA), ("VDDA", STRAP_VDDA)):
        box(core, MET3, x - STRAP / 2, min(rails[net]) - 0.5, x + STRAP / 2, max(rails[net]) + 0.5)
        for y in rails[net]:
            met1_to_met3(core, x, y)

    # The array's met3 plate is VSSA, reached from OTA1's rail under the array.
    _, area = ota_ports["VSSA"]
    box(core, MET1, OTA_X + ota_width - 0.5, OTA1_Y + area.bottom, ARRAY_X + 20.0, OTA1_Y + area.top)
    for x in (ARRAY_X + 6.0, ARRAY_X + 12.0, ARRAY_X + 18.0):
        met1_to_met3(core, x, OTA1_Y + area.center().y)

    # PORT LABELS
    ports = {net: (MET2, 0.25, tracks[net][0]) for net in LEFT_PORTS}
    ports["VX"] = (MET3, TRUNK_X["VX"], tracks["VX"][0])
    ports["VOUT"] = (MET3, TRUNK_X["VOUT"], tracks["VOUT"][-1])
    ports["VSSA"] = (MET3, STRAP_VSSA, rails["VSSA"][0])
    ports["VDDA"] = (MET3, STRAP_VDDA, rails["VDDA"][0])
    for net, (layer, x, y) in ports.items():
        pad(core, PIN[layer], 0.1, x, y)
        label(core, layer, net, x, y)
    return core


if __name__ == "__main__":
    layout = db.Layout()
    layout.dbu = 0.001
    draw_core(layout)
    os.makedirs(os.path.dirname(sys.argv[1]) or ".", exist_ok=True)
    layout.write(sys.argv[1])
