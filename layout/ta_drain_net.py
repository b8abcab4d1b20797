# ==============================================================================
# ta_drain_net.py  Drain network layout from kit PCells
# ==============================================================================
#
# Run as: klayout -zz -r layout/ta_drain_net.py, with KLAYOUT_PATH set to the
# kit's klayout folder. Writes build/gds/ta_drain_net.gds and the current
# table doc/ta_drain_net_current.md, and fails when a resistor, wire or via
# that carries bias current is drawn short of its current at the kit's
# limits. Lengths are in um, currents in mA.
#
# The p half lies north of the axis y = 0 and the n half is its mirror, so
# that both sides see the same wiring. The line pins, vdd and vss face west
# (the core and the drain lines), and each output leaves its half's outer
# edge straight from the coupling plates.

import os
import sys

import pya

sys.path.insert(0, os.path.join(os.getcwd(), "layout"))
from current_check import Segment, check, table   # noqa: E402

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

# Sizes as the schematic writes them
# name           pcell   w        l        count
DEVICES = {
    "termination": ("rppd", "10u",   "1.85u", 2),
    "pad1":        ("cmim", "7u",    "7u",    2),
    "pad2":        ("cmim", "5u",    "5u",    2),
    "pad3":        ("cmim", "3.5u",  "3.5u",  2),
    "coupling":    ("cmim", "57.7u", "57.7u", 4),
    "decouple":    ("cmim", "57.7u", "57.7u", 8),
    "damper1":     ("rppd", "6u",    "0.50u", 1),
    "damper2":     ("rppd", "4u",    "2.2u",  1),
    "damper3":     ("rppd", "4u",    "4.5u",  1),
    "damp":        ("rppd", "80u",   "1u",    1),
}

# ------------------------------------------------------------------------------
# Currents at ff_hot, the largest corner
# ------------------------------------------------------------------------------

# Operating point of the schematic amplifier at ff_hot (signoff sim
# signoff/taper_amp_bias.toml bias --corner ff_hot --schematic --samples 0,
# its deck with the branch currents of xldp0 and xchokep printed): 7.966 mA
# through each reverse termination, against 4.97 mA at tt and 6.27 mA at
# ff_cold, while the chokes carry 24.3 mA a side outside the block. No other
# part of the block carries DC.
TERMINATION_MA = 7.966
VDD_MA         = 2 * TERMINATION_MA

# contacts that the kit counts across an rppd head
CONTACT_SIZE, CONTACT_SPACE = 0.16, 0.18

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

# north half; the south half mirrors it about y = 0
BIG         = 57.7                     # coupling and decoupling MIM side
RIM         = 0.6                      # bottom plate beyond the MIM
PLATE_IN    = 0.5                      # top plate inside the MIM
PITCH       = BIG + 2 * RIM            # bottom plates abut
COLUMN_X    = {0: 17.6, 1: 78.5}       # MIM west edges; column 2 abuts column 1
ROW_Y       = {0: 12.5}                # row 1 abuts row 0
TERMINATION = (1.0, 3.0)               # rppd origin, vdd head to the south
HEAD_PAD    = 1.77                     # head stack pad beyond the head's edge
VDD_LINE    = 1.2                      # half width east of the terminations
VDD_BRIDGE  = (8.0, 53.0)              # vdd line on TopMetal2 over the pads
VSS_RUN     = 0.3                      # Metal2 half width along the axis
PAD_GAP     = 2.9                      # pad MIMs from the axis
MIDDLE_LINE = 2.2                      # midpoint to damper, TopMetal1 half width
PAD_RIM     = 1.6                      # pads' bottom plates beyond the MIM
PAD_X       = {1: 13.0, 2: 26.0, 3: 39.5}   # pad MIM west edges
DAMPER_X    = {1: 22.6, 2: 34.0, 3: 46.0}   # dampers, 0.92 um west of the middle head
STRAP_Y     = {1: (7.0, 9.0)}          # stage 1 pin strap, Metal5
STRAP_WIDTH = 0.6                      # stage 2 and 3 pin straps, Metal4
STRAP_SPACE = 0.3                      # kit rule M4.e: 0.24 beside a line over 0.39 wide
TIE_X       = 54.0
DAMP_X      = 96.8
OUTPUT_X    = (40.0, 53.0)             # output pin on the coupling plates

# ------------------------------------------------------------------------------
# Layout and layers
# ------------------------------------------------------------------------------

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("ta_drain_net")

METAL = {1: layout.layer(8, 0), 2: layout.layer(10, 0), 3: layout.layer(30, 0),
         4: layout.layer(50, 0), 5: layout.layer(67, 0)}
VIA   = {1: layout.layer(19, 0), 2: layout.layer(29, 0), 3: layout.layer(49, 0),
         4: layout.layer(66, 0)}
TOP_VIA, TOP_METAL = layout.layer(125, 0), layout.layer(126, 0)
TOP_VIA2, TOP_METAL2 = layout.layer(133, 0), layout.layer(134, 0)
TEXT  = {1: (8, 25), 2: (10, 25), 3: (30, 25), 4: (50, 25), 5: (67, 25), 6: (126, 25), 7: (134, 25)}

TM1_SPACE = 1.64
TM2_WIDTH = 2.0
TV1_ABOVE = 0.42                       # TopMetal1 around a TopVia1
TV2_AROUND = 0.50                      # TopMetal1 and TopMetal2 around a TopVia2

segments = []


def record(name, net, layers, width=0.0, cuts=0, current=0.0):
    segments.append(Segment(name, net, tuple(layers), round(width, 4), cuts, current))


def um(value):
    return int(round(value * 1000))


def rect(layer, x1, y1, x2, y2, side=1):
    # side -1 draws the mirror image in the south half
    y1, y2 = side * y1, side * y2
    top.shapes(layer).insert(pya.Box(um(min(x1, x2)), um(min(y1, y2)),
                                     um(max(x1, x2)), um(max(y1, y2))))


def fill(layer, x1, y1, x2, y2, side=1, size=0.19, pitch=0.48):
    # cuts centred in the box, 0.29 um apart; returns the count
    x1, x2 = min(x1, x2), max(x1, x2)
    y1, y2 = sorted((side * y1, side * y2))
    nx = max(1, int((x2 - x1 - size) / pitch + 1e-6) + 1)
    ny = max(1, int((y2 - y1 - size) / pitch + 1e-6) + 1)
    x0 = (x1 + x2) / 2 - (nx - 1) * pitch / 2 - size / 2
    y0 = (y1 + y2) / 2 - (ny - 1) * pitch / 2 - size / 2
    for i in range(nx):
        for j in range(ny):
            rect(layer, x0 + i * pitch, y0 + j * pitch, x0 + i * pitch + size, y0 + j * pitch + size)
    return nx * ny


def stack(x1, y1, x2, y2, low, high, side=1):
    # pads on every metal from low to high over the box, cuts between;
    # returns the fewest cuts of a level
    for level in range(low, high + 1):
        rect(METAL[level], x1, y1, x2, y2, side)
    return min(fill(VIA[level], x1 + 0.06, y1 + 0.06, x2 - 0.06, y2 - 0.06, side) for level in range(low, high))


def label(text, level, x, y):
    top.shapes(layout.layer(*TEXT[level])).insert(pya.Text(text, pya.Trans(um(x), um(y))))


cells = {}
drawn = {name: 0 for name in DEVICES}


def place(name, x, y, side=1, rotation=0):
    pcell, w, l = DEVICES[name][:3] if name in DEVICES else name
    key = (pcell, w, l)
    if key not in cells:
        cells[key] = layout.create_cell(pcell, "SG13_dev", {"w": w, "l": l})
    top.insert(pya.CellInstArray(cells[key].cell_index(), pya.Trans(rotation, side < 0, um(x), um(side * y))))
    if name in drawn:
        drawn[name] += 1
    return cells[key]


def value(text):
    return float(text.rstrip("u"))


def head_contacts(cell):
    # contacts that the kit counts in the drawn contact bar of a head
    bars = [shape.dbbox() for shape in cell.shapes(layout.layer(6, 0)).each()]
    length = min(max(box.width(), box.height()) for box in bars)
    return int((length + CONTACT_SPACE) / (CONTACT_SIZE + CONTACT_SPACE) + 1e-6)


def head_metal(cell):
    # length of the PCell's Metal1 head
    return min(max(shape.dbbox().width(), shape.dbbox().height()) for shape in cell.shapes(METAL[1]).each())


# ------------------------------------------------------------------------------
# Reverse terminations, one a side
# ------------------------------------------------------------------------------

# Each rppd has its vdd head towards the axis, where the vdd line runs, and
# its line head away from it. Both heads are stacked up to TopMetal1 over
# their whole width.
width, length = value(DEVICES["termination"][1]), value(DEVICES["termination"][2])
x0, y0 = TERMINATION
head = (x0 + 0.02, x0 + width - 0.02)
vdd_head = (y0 - 0.13 - HEAD_PAD, y0 - 0.13)
line_head = (y0 + length + 0.13, y0 + length + 0.13 + HEAD_PAD)

for side, net in ((1, "dinp"), (-1, "dinn")):
    cell = place("termination", x0, y0, side)
    contacts = head_contacts(cell)
    record("Reverse termination body", net, ["rppd"], width=width, current=TERMINATION_MA)
    for name, (low, high), pin in (("vdd", vdd_head, "vdd"), ("line", line_head, net)):
        cuts = stack(head[0], low, head[1], high, 1, 5, side)
        top_cuts = fill(TOP_VIA, head[0] + TV1_ABOVE, low + TV1_ABOVE, head[1] - TV1_ABOVE, high - TV1_ABOVE,
                        side, size=0.42, pitch=0.84)
        rect(TOP_METAL, 0.0, low, head[1], high, side)
        record(f"Reverse termination {name} head contacts", pin, ["Cont"], cuts=contacts, current=TERMINATION_MA)
        record(f"Reverse termination {name} head", pin, ["Metal1"], width=head_metal(cell), current=TERMINATION_MA)
        record(f"Reverse termination {name} head, Via1 to Via4", pin, ["Via1"], cuts=cuts, current=TERMINATION_MA)
        record(f"Reverse termination {name} head, TopVia1", pin, ["TopVia1"], cuts=top_cuts, current=TERMINATION_MA)
    record("Reverse termination line pad", net, ["TopMetal1"], width=HEAD_PAD, current=TERMINATION_MA)
    label(net, 6, 0.2, side * sum(line_head) / 2)

# vdd line along the axis, out to the decoupling
# It carries DC only as far as the terminations. Beyond them it crosses the
# pads' midpoints on TopMetal2, at its narrow width.
vdd_line = vdd_head[1]
rect(TOP_METAL, 0.0, -vdd_line, head[1], vdd_line)
rect(TOP_METAL, VDD_BRIDGE[1] - 3.0, -VDD_LINE, COLUMN_X[1] + PLATE_IN + 0.5, VDD_LINE)
rect(TOP_METAL2, VDD_BRIDGE[0], -VDD_LINE, VDD_BRIDGE[1], VDD_LINE)
for x in (VDD_BRIDGE[0], VDD_BRIDGE[1] - 3.0):
    fill(TOP_VIA2, x + TV2_AROUND, -VDD_LINE + TV2_AROUND, x + 3.0 - TV2_AROUND, VDD_LINE - TV2_AROUND,
         size=0.9, pitch=1.96)
record("vdd line", "vdd", ["TopMetal1"], width=2 * vdd_line, current=VDD_MA)
label("vdd", 6, 0.2, 0.0)

# ------------------------------------------------------------------------------
# Drain padding and its common-mode dampers
# ------------------------------------------------------------------------------

# Each pair of pads straddles the axis with its top plates on the midpoint,
# joined across the axis on TopMetal1, and its damper lies on the axis just
# east of it. The bottom plates, with the larger share of the wiring, are on
# the line taps. Long midpoint wires first coupled the midpoints to each
# other and to vss, which took common-mode mu below 1 at ff_cold. The bottom
# plates reach well beyond the MIMs, so that they, not the substrate, take
# the top plates' fringe.
plates = {}
for stage in (1, 2, 3):
    side_length = value(DEVICES[f"pad{stage}"][1])
    x = PAD_X[stage]
    for side in (1, -1):
        cell = place(f"pad{stage}", x, PAD_GAP, side)
        rect(METAL[5], x - PAD_RIM, PAD_GAP - PAD_RIM, x + side_length + PAD_RIM, PAD_GAP + side_length + PAD_RIM, side)
    box = cell.dbbox_per_layer(TOP_METAL)
    plates[stage] = (x + box.left, PAD_GAP + box.bottom, x + box.right, PAD_GAP + box.top)
    x1, y1, x2, y2 = plates[stage]
    rect(TOP_METAL, x1, -y2, x2, y2)
    head = DAMPER_X[stage] + 0.92
    rect(TOP_METAL, x2 - 0.5, -MIDDLE_LINE, head + 0.7, MIDDLE_LINE)

# dampers across the axis, middle head west, vss head east
# Turned a quarter, each rppd's body runs west from body_end. The middle
# head rises to the midpoint line through one small stack on each side of
# the vss run, since every pad of a stack adds its fringe to the midpoint.
for stage in (1, 2, 3):
    length = value(DEVICES[f"damper{stage}"][2])
    half = value(DEVICES[f"damper{stage}"][1]) / 2
    body_end = DAMPER_X[stage] + 1.2 + length
    place(f"damper{stage}", body_end, -half, 1, 1)
    head = body_end - length - 0.28
    for side in (1, -1):
        stack(head - 0.35, 1.2, head + 0.35, 1.9, 1, 5, side)
        fill(TOP_VIA, head - 0.25, 1.3, head + 0.25, 1.8, side, size=0.42, pitch=0.84)
    stack(body_end + 0.13, -half + 0.02, body_end + 0.9, half - 0.02, 1, 2)

# pin straps from the bottom plates: stage 1 on Metal5 above the line pad,
# stages 2 and 3 on Metal4 under the pads west of them, between the
# terminations' vdd and line heads
low = vdd_head[1] + STRAP_SPACE
for stage in (2, 3):
    STRAP_Y[stage] = (low, low + STRAP_WIDTH)
    low += STRAP_WIDTH + STRAP_SPACE
assert line_head[0] - STRAP_Y[3][1] >= STRAP_SPACE, "pin straps crowd the line head"
for side in (1, -1):
    suffix = "p" if side > 0 else "n"
    low, high = STRAP_Y[1]
    rect(METAL[5], 0.0, low, PAD_X[1], high, side)
    label(f"d1{suffix}", 5, 0.2, side * (low + high) / 2)
    for stage in (2, 3):
        side_length = value(DEVICES[f"pad{stage}"][1])
        low, high = STRAP_Y[stage]
        rect(METAL[4], 0.0, low, PAD_X[stage] + side_length, high, side)
        fill(VIA[4], PAD_X[stage] + 0.3, low + 0.06, PAD_X[stage] + side_length - 0.3, high - 0.06, side)
        label(f"d{stage}{suffix}", 4, 0.2, side * (low + high) / 2)

# substrate tie on the vss run
place(("ptap1", "1u", "4u"), TIE_X, -2.0)
stack(TIE_X + 0.08, -1.83, TIE_X + 0.92, 1.83, 1, 2)

# ------------------------------------------------------------------------------
# Output couplings and vdd decoupling
# ------------------------------------------------------------------------------

column_x = [COLUMN_X[0], COLUMN_X[1], COLUMN_X[1] + PITCH]
row_y = [ROW_Y[0], ROW_Y[0] + PITCH]
for side in (1, -1):
    for y in row_y:
        place("coupling", column_x[0], y, side)
        for x in column_x[1:]:
            place("decouple", x, y, side)

    # plates of a group merged over the gaps
    low, high = row_y[0], row_y[1] + BIG
    rect(METAL[5], column_x[0] - RIM, low - RIM, column_x[0] + BIG + RIM, high + RIM, side)
    rect(TOP_METAL, column_x[0] + PLATE_IN, low + PLATE_IN, column_x[0] + BIG - PLATE_IN, high - PLATE_IN, side)
    rect(METAL[5], column_x[1] - RIM, low - RIM, column_x[2] + BIG + RIM, high + RIM, side)
    rect(TOP_METAL, column_x[1] + PLATE_IN, low + PLATE_IN, column_x[2] + BIG - PLATE_IN, high - PLATE_IN, side)

    # line end to the coupling top plates
    middle = row_y[1] - RIM
    net = "doutp" if side > 0 else "doutn"
    rect(TOP_METAL, 0.0, middle - 3.0, column_x[0] + PLATE_IN + 0.5, middle + 3.0, side)
    label(net, 6, 0.2, side * middle)

    # output pin on the bottom plates, at the block's edge above them
    base = high + RIM
    rect(METAL[5], OUTPUT_X[0], base - 1.0, OUTPUT_X[1], base + 2.0, side)
    label("outp" if side > 0 else "outn", 5, sum(OUTPUT_X) / 2, side * (base + 1.8))

# decoupling halves joined across the axis: top plates on TopMetal1, bottom
# plates (damp) on Metal5
channel = row_y[0] - RIM + 0.1
rect(TOP_METAL, column_x[1] + PLATE_IN, -row_y[0] - PLATE_IN - 0.1, column_x[2] + BIG - PLATE_IN,
     row_y[0] + PLATE_IN + 0.1)
rect(METAL[5], column_x[1] - RIM, -channel, column_x[2] + BIG + RIM, channel)

# ------------------------------------------------------------------------------
# Decoupling damper and the vss run
# ------------------------------------------------------------------------------

# The 80 um rppd lies along the axis under the joined plates: its north head
# goes up to the damp plates, its south head down to the vss run.
width, length = value(DEVICES["damp"][1]), value(DEVICES["damp"][2])
place("damp", DAMP_X, -length / 2)
head = (DAMP_X + 0.02, DAMP_X + width - 0.02)
stack(head[0], length / 2 + 0.13, head[1], length / 2 + 0.13 + HEAD_PAD, 1, 5)
vss_leg = (-length / 2 - 0.13 - HEAD_PAD, -length / 2 - 0.13)
stack(head[0], vss_leg[0], head[1], vss_leg[1], 1, 2)

# vss run on Metal2 along the axis, under the pads' bridges and through the
# dampers' heads, then down to the damper's vss head
rect(METAL[2], 0.0, -VSS_RUN, DAMP_X + 1.0, VSS_RUN)
rect(METAL[2], DAMP_X - 1.0, vss_leg[0], DAMP_X + 1.0, VSS_RUN)
label("vss", 2, 0.2, 0.0)

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

for name, (pcell, w, l, count) in DEVICES.items():
    assert drawn[name] == count, f"{name}: table count {count}, drawn {drawn[name]}"

os.makedirs("build/gds", exist_ok=True)
layout.write("build/gds/ta_drain_net.gds")
box = top.dbbox()
print(f"ta_drain_net: {box.width():.1f} x {box.height():.1f} um")

# current table for the datasheet, then the check against the kit's limits
with open("doc/ta_drain_net_current.md", "w") as handle:
    handle.write(table(segments, "layout/ta_drain_net.py (make layout) from the drawn drain network",
                       "Current density of the drawn drain network"))
failures = check(segments)
for failure in failures:
    print(f"ta_drain_net: current density: {failure}")
# KLayout ends with status 0 on sys.exit, so the failure is an exception
if failures:
    raise RuntimeError(f"ta_drain_net: {len(failures)} segments drawn short of their current at ff_hot")
print(f"ta_drain_net: {len(segments)} current segments within the kit's DC limits")
