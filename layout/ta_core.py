# ==============================================================================
# ta_core.py  Core layout: pairs, tails and reference from kit PCells
# ==============================================================================
#
# Run as: klayout -zz -r layout/ta_core.py, with KLAYOUT_PATH set to the kit's
# klayout folder. Writes build/gds/ta_core.gds. Lengths are in um.

import os

import pya

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

# Sizes as the schematic writes them. A pair unit is one ng = 10 device here;
# LVS merges a schematic that writes it as ten ng = 1 fingers.
# name          pcell     w        l        ng   count
DEVICES = {
    "pair":       ("rfnmos", "20u",   "0.13u", 10,  28),
    "neutral":    ("rfnmos", "20u",   "0.13u", 10,  14),
    "copy":       ("rfnmos", "21.6u", "0.13u", 10,  1),
    "input":      ("nmos",   "25u",   "0.13u", 5,   1),
    "tail1":      ("nmos",   "100u",  "0.13u", 20,  4),
    "tail2":      ("nmos",   "100u",  "0.13u", 20,  2),
    "tail3":      ("nmos",   "100u",  "0.13u", 20,  1),
    "decouple":   ("cmim",   "57.7u", "57.7u", 1,   1),
    "reference1": ("rfnmos", "4u",    "0.13u", 2,   1),
    "reference2": ("rfnmos", "4u",    "0.13u", 2,   8),
    "resistor":   ("rppd",   "1u",    "2.0u",  1,   1),
    "mirror1":    ("pmos",   "48u",   "0.5u",  8,   1),
    "mirror2":    ("pmos",   "48u",   "0.5u",  8,   1),
    "tailfeed":   ("pmos",   "48u",   "0.5u",  8,   5),
    "feed":       ("pmos",   "48u",   "0.5u",  8,   5),
    "pullup":     ("pmos",   "0.3u",  "8u",    1,   1),
    "invp":       ("pmos",   "1u",    "0.13u", 1,   1),
    "offp":       ("pmos",   "2u",    "0.13u", 1,   1),
    "sense":      ("nmos",   "1u",    "0.13u", 1,   1),
    "clear":      ("nmos",   "0.3u",  "0.13u", 1,   1),
    "inject":     ("nmos",   "1u",    "0.13u", 1,   1),
    "invn":       ("nmos",   "0.5u",  "0.13u", 1,   1),
    "offn":       ("nmos",   "2u",    "0.13u", 1,   1),
    "offb":       ("nmos",   "4u",    "0.13u", 1,   1),
}

# row orders, left to right
# A and B are the p and n halves of a pair, P and N the neutralisation units
# on gp and gn, D a dummy. The tails mirror about the input, an odd tail is
# drawn as two halves beside it (3h). Feed tokens: T tailfeed, F feed, P and
# N the mirror units on pb and nb.
PAIR_ORDER = {
    1: "D P N P N A B B A A B B A A B B A A B B A N P N P D",
    2: "D P N A B B A A B B A N P D",
    3: "D P A B B A N D",
}
TAIL_ORDER      = "1 2 1 3h in 3h 1 2 1"
REFERENCE_ORDER = "D 2 2 2 2 1 2 2 2 2 D"
FEED_ORDER      = "T F T F T P N F T F T F"

# small devices: drain, gate (sources on the rail)
SMALL_NMOS = [
    ("sense",  "kick", "nb"),
    ("clear",  "kick", "enb"),
    ("inject", "pb",   "kick"),
    ("invn",   "enb",  "en"),
    ("offn",   "nb",   "enb"),
    ("offb",   "bias", "enb"),
]
SMALL_PMOS = [
    ("pullup", "kick", "enb"),
    ("invp",   "enb",  "en"),
    ("offp",   "pb",   "en"),
]

# bias channel tracks, top to bottom
TRACKS = ["nb", "pb", "source", "enb", "en", "bias", "igcm", "kick"]

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

UNIT_PITCH  = 3.90                     # rfnmos units share their guard rings
ROW_Y       = {1: 48.0, 2: 24.0, 3: 0.0}
TRUNK_X     = {1: (58.0, 64.0), 2: (34.0, 39.0), 3: (10.0, 14.0)}
COLLECTOR_Y = {3: (-11.5, -9.5), 2: (-14.5, -12.0), 1: (-18.5, -15.0)}
DRAIN_EAST  = 103.0                    # drain pins, facing the drain line
GATE_WEST   = -3.0                     # gate pins, facing the gate line
SPINE_X     = (-2.4, -1.2)             # vss spine, Metal2
TAIL_Y      = -28.5                    # tail row, bottom of Activ
TAIL_X      = 1.5
TAIL_GAP    = 1.0
SMALL_X     = 2.5                      # start-up and enable NMOS, west end of the band
TRACK_H     = 0.8
TRACK_PITCH = 1.3
FEED_GAP    = 0.8
MIM_GAP     = 1.5                      # band end to the decoupling MIM

# ------------------------------------------------------------------------------
# Layout and layers
# ------------------------------------------------------------------------------

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("ta_core")

POLY, CONT = layout.layer(5, 0), layout.layer(6, 0)
NWELL = layout.layer(31, 0)
METAL = {1: layout.layer(8, 0), 2: layout.layer(10, 0), 3: layout.layer(30, 0),
         4: layout.layer(50, 0), 5: layout.layer(67, 0)}
VIA   = {1: layout.layer(19, 0), 2: layout.layer(29, 0), 3: layout.layer(49, 0),
         4: layout.layer(66, 0)}
TOP_VIA, TOP_METAL = layout.layer(125, 0), layout.layer(126, 0)
TEXT  = {1: (8, 25), 2: (10, 25), 3: (30, 25), 4: (50, 25), 5: (67, 25)}


def um(value):
    return int(round(value * 1000))


def rect(layer, x1, y1, x2, y2):
    top.shapes(layer).insert(pya.Box(um(min(x1, x2)), um(min(y1, y2)),
                                     um(max(x1, x2)), um(max(y1, y2))))


def fill(layer, x1, y1, x2, y2, size=0.19, pitch=0.48):
    # cuts centred in the box; 0.29 um apart, legal in any array
    x1, x2 = min(x1, x2), max(x1, x2)
    y1, y2 = min(y1, y2), max(y1, y2)
    nx = max(1, int((x2 - x1 - size) / pitch + 1e-6) + 1)
    ny = max(1, int((y2 - y1 - size) / pitch + 1e-6) + 1)
    x0 = (x1 + x2) / 2 - (nx - 1) * pitch / 2 - size / 2
    y0 = (y1 + y2) / 2 - (ny - 1) * pitch / 2 - size / 2
    for i in range(nx):
        for j in range(ny):
            rect(layer, x0 + i * pitch, y0 + j * pitch,
                 x0 + i * pitch + size, y0 + j * pitch + size)


def stack(x, y, low, high, half=(0.2, 0.2)):
    # vias from metal low to metal high at (x, y), pads between
    for level in range(low, high):
        rect(VIA[level], x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    for level in range(low + 1, high):
        rect(METAL[level], x - half[0], y - half[1], x + half[0], y + half[1])


def label(text, level, x, y):
    top.shapes(layout.layer(*TEXT[level])).insert(pya.Text(text, pya.Trans(um(x), um(y))))


cells = {}


def place(name, x, y, rotation=0):
    pcell, w, l, ng, count = DEVICES[name] if name in DEVICES else name
    params = {"w": w, "l": l} if pcell in ("rppd", "cmim", "ptap1", "ntap1") else {"w": w, "l": l, "ng": str(ng)}
    if pcell == "rfnmos":
        params["Met2Cont"] = "No"
    key = (pcell, tuple(sorted(params.items())))
    if key not in cells:
        cells[key] = layout.create_cell(pcell, "SG13_dev", params)
    trans = pya.Trans(rotation, False, um(x), um(y))
    top.insert(pya.CellInstArray(cells[key].cell_index(), trans))


def value(text):
    return float(text.rstrip("u"))


def check_count(order, token, name):
    drawn = order.split().count(token)
    assert drawn == DEVICES[name][4], f"{name}: table count {DEVICES[name][4]}, order draws {drawn}"


# ------------------------------------------------------------------------------
# RF unit (rfnmos): stripes across, Metal3 bars strap source and drain
# ------------------------------------------------------------------------------

def rf_geometry(name):
    pcell, w, l, ng, count = DEVICES[name]
    stripe = value(w) / ng                        # finger width
    return {
        "ng":     ng,
        "width":  2.28 + stripe,
        "height": 2.80 + 0.52 * ng,
        "source": (1.29, 1.69),                   # Metal3 bar, west end, 0.32 um from the gate strap
        "drain":  (0.69 + stripe, 1.09 + stripe), # Metal3 bar, east end; stripes end at 1.09 + stripe
    }


def rf_unit(name, x, y, gate_to, source_to, drain_to):
    # gate_to, source_to, drain_to: (y bottom, y top) where each wire ends;
    # gate_to None leaves the gate to the caller
    geometry = rf_geometry(name)
    place(name, x, y)
    ng, height = geometry["ng"], geometry["height"]
    stripes = [y + 1.40 + 0.52 * k for k in range(ng + 1)]

    # gate strap on the left gate-ring bar
    if gate_to is not None:
        rect(METAL[2], x + 0.71, min(gate_to[0], y + 1.25), x + 0.97, max(gate_to[1], y + height - 1.25))
        for stripe in stripes:
            rect(VIA[1], x + 0.745, stripe - 0.095, x + 0.935, stripe + 0.095)

    # The unit is drawn without its Metal2 stripes: full Metal2 stripes on
    # both nets and wide bars side by side doubled the drain to source
    # capacitance. A short Metal2 pad (0.4 um square, the least area M2.d
    # allows) under its own bar takes each stripe up, source west and drain
    # east.
    for bar, to, parity in (("source", source_to, 0), ("drain", drain_to, 1)):
        x1, x2 = geometry[bar]
        centre = x + (x1 + x2) / 2
        own = stripes[parity::2]
        rect(METAL[3], x + x1, min(to[0], own[0] - 0.2), x + x2, max(to[1], own[-1] + 0.2))
        for stripe in own:
            rect(METAL[2], x + x1, stripe - 0.2, x + x2, stripe + 0.2)
            for level in (1, 2):
                rect(VIA[level], centre - 0.095, stripe - 0.095, centre + 0.095, stripe + 0.095)
    return geometry


def rf_dummy(name, x, y):
    # one Metal1 plate ties gate, stripes and ring to the ring
    geometry = rf_geometry(name)
    place(name, x, y)
    rect(METAL[1], x + 0.03, y + 0.03, x + geometry["width"] - 0.03, y + geometry["height"] - 0.03)


# ------------------------------------------------------------------------------
# Multi-finger MOS (nmos, pmos): gate bar, source bus, drain plate
# ------------------------------------------------------------------------------

def mos_geometry(name, fingers=None):
    pcell, w, l, ng, count = DEVICES[name]
    finger = value(w) / ng
    ng = fingers or ng
    length = value(l)
    pitch = length + 0.38
    return {
        "ng":      ng,
        "finger":  finger,
        "length":  length,
        "pitch":   pitch,
        "width":   ng * pitch + 0.30,
        "stripes": [0.15 + k * pitch for k in range(ng + 1)],   # centres
        "gates":   [0.34 + k * pitch + length / 2 for k in range(ng)],
    }


def mos_multi(name, x, y, gate_side, source_to, fingers=None):
    # gate_side: +1 gate bar above the Activ, -1 below; source stripes run to
    # the rail edge source_to; fingers draws part of the device (a half).
    # Returns the geometry and the drain plate (x1, y1, x2, y2).
    geometry = mos_geometry(name, fingers)
    finger, length = geometry["finger"], geometry["length"]
    pcell, w, l, ng, count = DEVICES[name]
    place((pcell, f"{finger * geometry['ng']:g}u", l, geometry["ng"], 1), x, y)
    top_y = y + finger

    # poly bar and Metal1 gate bar
    edge = top_y if gate_side > 0 else y
    bar = (edge + 0.18 * gate_side, edge + 0.56 * gate_side)
    gates = geometry["gates"]
    rect(POLY, x + gates[0] - length / 2 - 0.1, bar[0], x + gates[-1] + length / 2 + 0.1, bar[1])
    centre = edge + 0.37 * gate_side
    for gate in gates:
        rect(CONT, x + gate - 0.08, centre - 0.08, x + gate + 0.08, centre + 0.08)

    # The kit's 0.16 um stripes stay as drawn over the channel: a drain
    # stripe is widened to 0.26 um for Via1 only in a window at the top end,
    # and the Metal2 plate covers just that window. Full-length wide stripes
    # and a full plate over the source stripes added two fifths to the drain
    # to source capacitance. Sources run to the rail at the kit's width.
    window = (top_y - 1.3, top_y - 0.1)
    drains = []
    for k, stripe in enumerate(geometry["stripes"]):
        if k % 2 == 0:
            rect(METAL[1], x + stripe - 0.08, source_to, x + stripe + 0.08, top_y if source_to > top_y else y)
        else:
            drains.append(x + stripe)
            rect(METAL[1], x + stripe - 0.13, window[0], x + stripe + 0.13, window[1])
            fill(VIA[1], x + stripe - 0.095, window[0] + 0.05, x + stripe + 0.095, window[1] - 0.05)
    plate = (drains[0] - 0.18, window[0], drains[-1] + 0.18, window[1])
    rect(METAL[2], *plate)
    return geometry, plate


def mos_small(name, x, y, side, rail, drain_level):
    # one finger; side +1: gate and drain leave upwards, -1 downwards, and
    # the source stripe runs the other way to the rail edge. Returns the
    # (x, y) where the drain and the gate wires start, on Metal drain_level.
    geometry = mos_geometry(name)
    place(name, x, y)
    finger, length = geometry["finger"], geometry["length"]
    source_x, drain_x = x + geometry["stripes"][0], x + geometry["stripes"][1]
    gate_x = x + 0.34 + min(length, 0.5) / 2
    middle = y + finger / 2
    edge = y + finger if side > 0 else y

    # source to the rail
    rect(METAL[1], source_x - 0.08, rail, source_x + 0.08, y + finger if side < 0 else y)

    # gate: poly neck and pad beyond the Activ
    neck = (edge, edge + 0.88 * side)
    rect(POLY, gate_x - min(length, 0.5) / 2, neck[0], gate_x + min(length, 0.5) / 2, neck[1])
    pad = edge + 0.70 * side
    rect(POLY, gate_x - 0.18, pad - 0.18, gate_x + 0.18, pad + 0.18)
    rect(CONT, gate_x - 0.08, pad - 0.08, gate_x + 0.08, pad + 0.08)
    rect(METAL[1], gate_x - 0.18, pad - 0.18, gate_x + 0.18, pad + 0.18)
    stack(gate_x, pad, 1, drain_level)

    # drain: Via1 on a widened stripe, Metal2 jog clear of the gate
    rect(METAL[1], drain_x - 0.13, middle - 0.18, drain_x + 0.13, middle + 0.18)
    rect(VIA[1], drain_x - 0.095, middle - 0.095, drain_x + 0.095, middle + 0.095)
    rect(METAL[2], drain_x - 0.15, middle - 0.2, drain_x + 0.65, middle + 0.2)
    stack(drain_x + 0.5, middle, 2, drain_level)
    return (drain_x + 0.5, middle), (gate_x, pad), geometry["width"] + 0.6


# ------------------------------------------------------------------------------
# Pairs, in a column
# ------------------------------------------------------------------------------

for name, tokens in (("pair", "AB"), ("neutral", "PN")):
    drawn = sum(order.split().count(token) for order in PAIR_ORDER.values() for token in tokens)
    assert drawn == DEVICES[name][4], f"{name}: table count {DEVICES[name][4]}, PAIR_ORDER draws {drawn}"

def crossings(units):
    # The p and n drain buses share two Metal4 tracks and swap them between
    # the two middle units, and once more east of a short row, so that each
    # side runs half its length on the outer track. With p inner all along,
    # the n side had half as much again capacitance to vss.
    middle = (len(units) // 2 - 1) * UNIT_PITCH + 4.84   # between two drain bars
    second = middle + (DRAIN_EAST - 1.0) / 2
    return [middle - 0.5] + ([second - 0.5] if second + 2.0 < DRAIN_EAST else [])


def drain_track(side, x, swaps, inner, outer):
    swapped = sum(1 for at in swaps if at < x) % 2
    return inner if (side == "p") != bool(swapped) else outer


for stage, order in PAIR_ORDER.items():
    y = ROW_Y[stage]
    units = order.split()
    # gate buses 1.2 um below the guard rings, source bus 1.2 um below them
    gp, gn = (y - 2.2, y - 1.2), (y - 3.5, y - 2.5)          # Metal1
    inner, outer = (y + 8.6, y + 11.1), (y + 12.1, y + 14.6) # Metal4
    source = (y - 8.0, y - 4.7)                              # Metal3
    end = (len(units) - 1) * UNIT_PITCH + rf_geometry("pair")["width"]
    swaps = crossings(units)

    for i, kind in enumerate(units):
        x = i * UNIT_PITCH
        if kind == "D":
            rf_dummy("pair", x, y)
            continue
        gate = gp if kind in ("A", "P") else gn
        side = "p" if kind in ("A", "N") else "n"
        drain = drain_track(side, x + UNIT_PITCH / 2, swaps, inner, outer)
        if kind in ("A", "B"):
            geometry = rf_unit("pair", x, y, gate, source, drain)
            bars = ["drain"]
        else:
            # neutralisation: source and drain both on the opposite drain
            geometry = rf_unit("neutral", x, y, gate, drain, drain)
            bars = ["source", "drain"]
        fill(VIA[1], x + 0.745, gate[0] + 0.06, x + 0.935, gate[1] - 0.06)
        for bar in bars:
            x1, x2 = geometry[bar]
            fill(VIA[3], x + x1 + 0.06, drain[0] + 0.06, x + x2 - 0.06, drain[1] - 0.11)

    # buses
    for bus in (gp, gn):
        rect(METAL[1], GATE_WEST, bus[0], end - 3.0, bus[1])
    # drain tracks; at a swap the inner side bridges out on Metal5 and the
    # outer side steps in on Metal4
    starts = {"inner": 1.0, "outer": 1.0}
    for at in swaps:
        rect(METAL[4], starts["inner"], inner[0], at, inner[1])
        rect(METAL[4], starts["outer"], outer[0], at + 0.85, outer[1])
        rect(METAL[4], at + 0.25, inner[0], at + 0.85, outer[1])
        rect(METAL[5], at - 0.6, inner[0], at - 0.1, outer[1])
        rect(METAL[5], at - 0.6, outer[0], at + 1.6, outer[1])
        fill(VIA[4], at - 0.54, inner[0] + 0.06, at - 0.16, inner[1] - 0.06)
        fill(VIA[4], at + 1.16, outer[0] + 0.06, at + 1.54, outer[1] - 0.06)
        starts = {"inner": at + 0.25, "outer": at + 1.1}
    for track in ("inner", "outer"):
        bus = inner if track == "inner" else outer
        rect(METAL[4], starts[track], bus[0], DRAIN_EAST, bus[1])
    rect(METAL[3], 1.0, source[0], end - 1.0, source[1])

    # guard rings to the vss spine
    rect(METAL[1], SPINE_X[0], y + 1.0, 0.35, y + 7.0)
    fill(VIA[1], SPINE_X[0] + 0.06, y + 1.06, SPINE_X[1] - 0.06, y + 6.94)

    # source bus down to its collector on Metal5
    x1, x2 = TRUNK_X[stage]
    rect(METAL[4], x1, source[0], x2, source[1])
    fill(VIA[3], x1 + 0.06, source[0] + 0.06, x2 - 0.06, source[1] - 0.06)
    fill(VIA[4], x1 + 0.06, source[0] + 0.06, x2 - 0.06, source[1] - 0.06)
    rect(METAL[5], x1, COLLECTOR_Y[stage][0], x2, source[1])
    fill(VIA[4], x1 + 0.06, COLLECTOR_Y[stage][0] + 0.06, x2 - 0.06, COLLECTOR_Y[stage][1] - 0.06)

    # pins
    for side, bus in (("p", gp), ("n", gn)):
        label(f"g{stage}{side}", 1, GATE_WEST + 0.2, (bus[0] + bus[1]) / 2)
    for side in ("p", "n"):
        bus = drain_track(side, DRAIN_EAST, swaps, inner, outer)
        label(f"d{stage}{side}", 4, DRAIN_EAST - 0.3, (bus[0] + bus[1]) / 2)

# ------------------------------------------------------------------------------
# Tails, common centroid about the mirror input
# ------------------------------------------------------------------------------

# The row mirrors about the input, so both row ends are stage 1 units and no
# tail needs a dummy.

for stage in (1, 2, 3):
    tokens = TAIL_ORDER.split()
    drawn = tokens.count(str(stage)) + tokens.count(f"{stage}h") / 2
    assert drawn == DEVICES[f"tail{stage}"][4], f"tail{stage}: table count differs from TAIL_ORDER"
assert TAIL_ORDER.split().count("in") == DEVICES["input"][4]

x = TAIL_X
risers = []                              # (x1, x2) of each riser
collector_span = {stage: list(TRUNK_X[stage]) for stage in COLLECTOR_Y}
tail_finger = max(mos_geometry(name)["finger"] for name in ("tail1", "tail2", "tail3", "input"))
rail = (TAIL_Y + tail_finger + 0.3, TAIL_Y + tail_finger + 2.3)   # vss, Metal1 and Metal2
input_plate = None
for token in TAIL_ORDER.split():
    if token == "in":
        geometry, plate = mos_multi("input", x, TAIL_Y, -1, rail[0] + 0.1)
        input_plate = plate
        input_x = x
    else:
        stage = int(token[0])
        name = f"tail{stage}"
        half = token.endswith("h")
        if half:
            assert DEVICES[name][3] % 2 == 0, f"{name}: an odd tail is split in halves, ng must be even"
        geometry, plate = mos_multi(name, x, TAIL_Y, -1, rail[0] + 0.1,
                                    DEVICES[name][3] // 2 if half else None)
        # riser to the collector
        width = 3.0 if half else 4.0
        middle = (plate[0] + plate[2]) / 2
        collector = COLLECTOR_Y[stage]
        rect(METAL[3], middle - width / 2, plate[1] + 0.2, middle + width / 2, collector[1] - 0.05)
        risers.append((middle - width / 2, middle + width / 2))
        span = collector_span[stage]
        span[0], span[1] = min(span[0], middle - width / 2), max(span[1], middle + width / 2)
        fill(VIA[2], middle - width / 2 + 0.06, plate[1] + 0.26, middle + width / 2 - 0.06, plate[3] - 0.06)
        fill(VIA[3], middle - width / 2 + 0.06, collector[0] + 0.06, middle + width / 2 - 0.06, collector[1] - 0.11)
    x += geometry["width"] + TAIL_GAP
tail_end = x - TAIL_GAP

# gate bar (bias), vss rail with its substrate tie, collectors
rect(METAL[1], 0.1, TAIL_Y - 0.50, tail_end, TAIL_Y - 0.24)
rect(METAL[1], 0.5, rail[0], tail_end, rail[1])
place(("ptap1", "1u", f"{tail_end - 0.7:.2f}u", 1, 1), tail_end, rail[0] + 0.5, 1)
for stage, collector in COLLECTOR_Y.items():
    rect(METAL[4], collector_span[stage][0], collector[0], collector_span[stage][1], collector[1])

# The Metal2 rail stops short of each riser, so that a riser crosses the
# Metal1 rail only, one level further from it.
gaps = [SPINE_X[0]] + [edge for x1, x2 in sorted(risers) for edge in (x1 - 0.4, x2 + 0.4)] + [tail_end]
for x1, x2 in zip(gaps[0::2], gaps[1::2]):
    rect(METAL[2], x1, rail[0] + 0.1, x2, rail[1] - 0.1)
    fill(VIA[1], max(x1, 0.5) + 0.06, rail[0] + 0.16, x2 - 0.06, rail[1] - 0.16)
label("vss", 1, 1.0, (rail[0] + rail[1]) / 2)

# bias: gate bar down to its channel track on Metal5
bias_stub = (0.5, TAIL_Y - 0.5)
rect(METAL[1], 0.1, TAIL_Y - 0.9, 0.9, TAIL_Y - 0.24)
stack(0.5, TAIL_Y - 0.5, 1, 5)

# ------------------------------------------------------------------------------
# Reference NMOS band: start-up and enable NMOS, copy, reference, rppd
# ------------------------------------------------------------------------------

band = TAIL_Y - 1.2                      # top of the band's vss rail
band_rail = (band - 2.0, band)
unit_top = band - 1.7                    # rfnmos rings overlap the rail
small_top = band - 2.4
stubs_m5 = [(bias_stub[0], bias_stub[1], "bias", 0.4)]   # (x, y, net, width)


def rf_band_unit(name, x, gate, source, drain):
    # source None: to the vss rail above; nets leave downwards on Metal5
    geometry = rf_geometry(name)
    y = unit_top - geometry["height"]
    exit_y = y - 1.0
    up = (band_rail[0] + 0.3, band - 0.2)
    low = (exit_y - 0.3, exit_y + 0.3)
    rf_unit(name, x, y, low, up if source in (None, "up") else low, low)
    rect(VIA[2], x + 0.745, exit_y - 0.095, x + 0.935, exit_y + 0.095)
    rect(METAL[3], x + 0.71, exit_y - 0.3, x + 0.97, exit_y + 0.3)
    stack(x + 0.84, exit_y, 3, 5, half=(0.13, 0.3))
    stubs_m5.append((x + 0.84, exit_y, gate, 0.26))
    for bar, net in (("source", source), ("drain", drain)):
        x1, x2 = geometry[bar]
        if net is None:
            fill(VIA[2], x + x1 + 0.06, up[0] + 0.06, x + x2 - 0.06, up[1] - 0.06)
            rect(METAL[2], x + x1, up[0], x + x2, up[1])
            fill(VIA[1], x + x1 + 0.06, up[0] + 0.06, x + x2 - 0.06, up[1] - 0.06)
        elif net != "up":
            middle = x + (x1 + x2) / 2
            stack(middle, exit_y, 3, 5, half=(0.2, 0.3))
            stubs_m5.append((middle, exit_y, net, 0.36))
    return geometry


# start-up and enable NMOS, west of the copy
x = SMALL_X
for name, drain, gate in SMALL_NMOS:
    finger = mos_geometry(name)["finger"]
    drain_at, gate_at, width = mos_small(name, x, small_top - finger, -1, band_rail[0] + 0.1, 5)
    stubs_m5.append((drain_at[0], drain_at[1], drain, 0.3))
    stubs_m5.append((gate_at[0], gate_at[1], gate, 0.3))
    x += max(2.0, width + 0.8)

# copy under the mirror input: source up into the input's drain plate
copy_x = input_x + 0.3
assert x < copy_x, "start-up and enable NMOS run into the copy"
copy = rf_band_unit("copy", copy_x, "igcm", "up", "bias")
x1, x2 = copy["source"]
rect(METAL[3], copy_x + x1, unit_top - 2.0, copy_x + x2, input_plate[3] - 0.1)
fill(VIA[2], copy_x + x1 + 0.06, input_plate[1] + 0.06, copy_x + x2 - 0.06, input_plate[3] - 0.16)

# reference units east of the copy, common centroid, dummies at the ends
check_count(REFERENCE_ORDER, "1", "reference1")
check_count(REFERENCE_ORDER, "2", "reference2")
x = copy_x + copy["width"] + 1.0
for token in REFERENCE_ORDER.split():
    if token == "D":
        rf_dummy("reference1", x, unit_top - rf_geometry("reference1")["height"])
    elif token == "1":
        rf_band_unit("reference1", x, "nb", None, "nb")
    else:
        rf_band_unit("reference2", x, "nb", "source", "pb")
    x += UNIT_PITCH
x += rf_geometry("reference1")["width"] - UNIT_PITCH + 1.0

# rppd east of the reference: top head to the vss rail, bottom to the source track
length = value(DEVICES["resistor"][2])
resistor_x, resistor_y = x + 0.3, small_top - length - 0.61
place("resistor", resistor_x, resistor_y)
rect(METAL[1], resistor_x + 0.02, resistor_y + length + 0.13, resistor_x + 0.98, band_rail[0] + 0.1)
stack(resistor_x + 0.5, resistor_y - 0.28, 1, 5)
stubs_m5.append((resistor_x + 0.5, resistor_y - 0.28, "source", 0.3))

# band rail with its substrate tie, to the spine
band_end = max(resistor_x + 1.5, tail_end)
rect(METAL[1], SPINE_X[0], band_rail[0], band_end, band_rail[1])
place(("ptap1", "1u", f"{band_end - 1.0:.2f}u", 1, 1), band_end, band - 1.2, 1)
rect(METAL[2], SPINE_X[0], band_rail[0], SPINE_X[1], ROW_Y[1] + 7.0)
fill(VIA[1], SPINE_X[0] + 0.06, band_rail[0] + 0.06, SPINE_X[1] - 0.06, band_rail[1] - 0.06)

# ------------------------------------------------------------------------------
# Channel, Metal4 tracks
# ------------------------------------------------------------------------------

channel_top = min(s[1] for s in stubs_m5) - 1.0
track_y = {}
for i, net in enumerate(TRACKS):
    track_y[net] = (channel_top - i * TRACK_PITCH - TRACK_H, channel_top - i * TRACK_PITCH)
channel_bottom = channel_top - (len(TRACKS) - 1) * TRACK_PITCH - TRACK_H

for x, y, net, width in stubs_m5:
    low, high = track_y[net]
    rect(METAL[5], x - width / 2, low + 0.1, x + width / 2, y + 0.3)
    fill(VIA[4], x - width / 2 + 0.06, low + 0.16, x + width / 2 - 0.06, high - 0.06)

# ------------------------------------------------------------------------------
# Tail gate decoupling MIM, east of the tail row
# ------------------------------------------------------------------------------

# The MIM lies over the channel's east end, where only DC nets run, and
# clear of the stage 3 drain buses and their pins.
side = value(DEVICES["decouple"][1])
mim_x, mim_y = band_end + MIM_GAP, channel_bottom + 0.6
assert mim_y + side + 0.6 < ROW_Y[3] + 8.0, "MIM reaches the stage 3 drain buses"
place("decouple", mim_x, mim_y)

# top plate: gate bar to a pad stacked to TopMetal1, strap onto the plate
pad = (tail_end + 0.6, TAIL_Y - 0.5, tail_end + 4.6, TAIL_Y + 3.5)
rect(METAL[1], tail_end - 0.1, TAIL_Y - 0.50, pad[0] + 0.1, TAIL_Y - 0.24)
for level in range(1, 6):
    rect(METAL[level], *pad)
for level in range(1, 5):
    fill(VIA[level], pad[0] + 0.06, pad[1] + 0.06, pad[2] - 0.06, pad[3] - 0.06)
fill(TOP_VIA, pad[0] + 0.42, pad[1] + 0.42, pad[2] - 0.42, pad[3] - 0.42, size=0.42, pitch=0.84)
rect(TOP_METAL, pad[0], pad[1], mim_x + 2.0, pad[3])

# bottom plate: tail vss rail east under the plate, stacked to Metal5
rect(METAL[1], tail_end - 0.1, rail[0], mim_x + 4.0, rail[1])
rect(METAL[2], tail_end - 0.1, rail[0] + 0.1, mim_x + 4.0, rail[1] - 0.1)
fill(VIA[1], tail_end + 0.1, rail[0] + 0.16, mim_x + 3.94, rail[1] - 0.16)
for level in (3, 4):
    rect(METAL[level], mim_x - 0.4, rail[0] + 0.1, mim_x + 4.0, rail[1] - 0.1)
for level in (2, 3, 4):
    fill(VIA[level], mim_x - 0.34, rail[0] + 0.16, mim_x + 3.94, rail[1] - 0.16)

# ------------------------------------------------------------------------------
# PMOS band: mirror and feeds, start-up and enable PMOS
# ------------------------------------------------------------------------------

for token, name in (("T", "tailfeed"), ("F", "feed"), ("P", "mirror1"), ("N", "mirror2")):
    check_count(FEED_ORDER, token, name)
names = {"T": "tailfeed", "F": "feed", "P": "mirror1", "N": "mirror2"}
nets = {"T": "bias", "F": "igcm", "P": "pb", "N": "nb"}
feed_top = channel_bottom - 1.5          # gate bars in line, sources to the rail
feed_y = feed_top - max(mos_geometry(name)["finger"] for name in names.values())
vdd_rail = (feed_y - 2.3, feed_y - 0.3)
stubs_m3 = []

# start-up and enable PMOS at the west end, over their NMOS
x = TAIL_X
for name, drain, gate in SMALL_PMOS:
    drain_at, gate_at, width = mos_small(name, x, feed_y, +1, vdd_rail[1] - 0.1, 3)
    stubs_m3.append((drain_at[0], drain_at[1], drain, 0.3))
    stubs_m3.append((gate_at[0], gate_at[1], gate, 0.3))
    x += max(2.0, width + 0.8)
feed_start = x

for token in FEED_ORDER.split():
    finger = mos_geometry(names[token])["finger"]
    geometry, plate = mos_multi(names[token], x, feed_top - finger, +1, vdd_rail[1] - 0.1)
    middle = (plate[0] + plate[2]) / 2
    fill(VIA[2], middle - 0.44, plate[1] + 0.26, middle + 0.44, plate[3] - 0.06)
    stubs_m3.append((middle, plate[1] + 0.2, nets[token], 1.0))
    x += geometry["width"] + FEED_GAP
feed_end = x - FEED_GAP

# pb gate bar to its track
rect(METAL[1], feed_start, feed_top + 0.24, feed_end + 1.3, feed_top + 0.50)
rect(METAL[1], feed_end + 0.5, feed_top + 0.24, feed_end + 1.3, feed_top + 1.0)
stack(feed_end + 0.9, feed_top + 0.7, 1, 3)
stubs_m3.append((feed_end + 0.9, feed_top + 0.7, "pb", 0.4))
pmos_end = feed_end + 1.3

for x, y, net, width in stubs_m3:
    low, high = track_y[net]
    rect(METAL[3], x - width / 2, y - 0.3, x + width / 2, high - 0.1)
    fill(VIA[3], x - width / 2 + 0.06, low + 0.06, x + width / 2 - 0.06, high - 0.16)

# vdd rail, well tie and well
rect(METAL[1], TAIL_X - 0.5, vdd_rail[0], pmos_end, vdd_rail[1])
place(("ntap1", "1u", f"{pmos_end - TAIL_X:.2f}u", 1, 1), pmos_end, vdd_rail[0] + 0.5, 1)
rect(NWELL, TAIL_X - 1.0, vdd_rail[0] - 0.3, pmos_end + 0.6, feed_top + 1.6)
label("vdd", 1, TAIL_X, (vdd_rail[0] + vdd_rail[1]) / 2)

# tracks, with the en and igcm pins at the west end
# Each track ends 1 um past its outermost stubs. Full-width tracks gave the
# start-up node 35 fF, half of it to enb and the rs source, which the weak
# pull-up took 30 ns to charge after en.
for net, (low, high) in track_y.items():
    ends = [x for x, y, name, width in stubs_m3 + stubs_m5 if name == net]
    west = -1.0 if net in ("en", "igcm") else min(ends) - 1.0
    rect(METAL[4], west, low, max(ends) + 1.0, high)
label("en", 4, -0.8, sum(track_y["en"]) / 2)
label("igcm", 4, -0.8, sum(track_y["igcm"]) / 2)

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

os.makedirs("build/gds", exist_ok=True)
layout.write("build/gds/ta_core.gds")
print(f"ta_core: {top.dbbox().width():.1f} x {top.dbbox().height():.1f} um")
