import os

import klayout.db as db

LAYERS = {
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "poly_resistor": (66, 13),
    "licon": (66, 44),
    "li": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via1": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "rpm": (86, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "npc": (95, 20),
    "lvtn": (125, 44),
    "boundary": (235, 4),
}
LABELS = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5)}

REGION = 0.29
TRACK = 0.3
RESISTOR_HEAD = 2.08
RESISTOR_SPACE = 0.48

layout = db.Layout()
layout.dbu = 0.001
core = layout.create_cell("hamix_core")


def rect(layer, x1, y1, x2, y2):
    core.shapes(layout.layer(*LAYERS[layer])).insert(
        db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def label(layer, text, x, y):
    core.shapes(layout.layer(*LABELS[layer])).insert(db.DText(text, db.DTrans(db.DVector(x, y))))


def cuts(layer, x, y1, y2, size, pitch, margin):
    count = int((y2 - y1 - 2 * margin - size) / pitch + 1e-6) + 1
    start = round(((y1 + y2) - (count - 1) * pitch - size) / 2 / 0.005) * 0.005
    for k in range(count):
        rect(layer, x - size / 2, start + k * pitch, x + size / 2, start + k * pitch + size)
    return start, start + (count - 1) * pitch + size


def via1(x, y):
    rect("via1", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    rect("met1", x - 0.13, y - 0.16, x + 0.13, y + 0.16)


def via2(x, y):
    rect("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    rect("met2", x - 0.14, y - 0.185, x + 0.14, y + 0.185)
    rect("met3", x - 0.25, y - 0.25, x + 0.25, y + 0.25)


def track(y, x1, x2, name=None):
    rect("met2", min(x1, x2) - 0.175, y - TRACK / 2, max(x1, x2) + 0.175, y + TRACK / 2)
    if name:
        label("met2", name, (x1 + x2) / 2, y)


def finger_row(x_left, y_bottom, width, length, count):
    """Diffusion with count gates, and the centres of its regions and gates."""
    regions = [x_left + REGION / 2 + k * (REGION + length) for k in range(count + 1)]
    gates = [x_left + REGION + length / 2 + k * (REGION + length) for k in range(count)]
    x_right = x_left + count * (REGION + length) + REGION
    rect("diff", x_left, y_bottom, x_right, y_bottom + width)
    for x in gates:
        rect("poly", x - length / 2, y_bottom - 0.15, x + length / 2, y_bottom + width + 0.15)
    return regions, gates, x_right


def region_strap(x, y_bottom, width, to_y=None):
    """Contacts up a source or drain region to a first-metal strap, run on to to_y."""
    low, high = cuts("licon", x, y_bottom, y_bottom + width, 0.17, 0.34, 0.06)
    rect("li", x - 0.085, low - 0.08, x + 0.085, high + 0.08)
    low, high = cuts("mcon", x, low - 0.08, high + 0.08, 0.17, 0.36, 0.0)
    y1, y2 = low - 0.06, high + 0.06
    if to_y is not None:
        y1, y2 = min(y1, to_y), max(y2, to_y)
    rect("met1", x - 0.115, y1, x + 0.115, y2)


def gate_contact(x, length, edge, side, to_y=None):
    """Poly contact past the diffusion edge on side +1 (north) or -1 (south)."""
    def box(layer, half, near, far):
        rect(layer, x - half, edge + side * near, x + half, edge + side * far)
    box("poly", length / 2, 0.0, 0.505)
    box("licon", 0.085, 0.25, 0.42)
    box("li", 0.085, 0.165, 0.505)
    box("mcon", 0.085, 0.25, 0.42)
    box("met1", 0.115, 0.19, 0.48)
    if to_y is not None:
        rect("met1", x - 0.115, edge + side * 0.19, x + 0.115, to_y)


def gate_implant(x1, x2, edge, side):
    rect("npc", x1 - 0.185, edge + side * 0.15, x2 + 0.185, edge + side * 0.52)


def resistor_head(x, y, width, side, vertical):
    """Contact head of a res_high_po body end at (x, y), growing to side."""
    def place(layer, u1, v1, u2, v2):
        if vertical:
            rect(layer, x + u1, y + side * v1, x + u2, y + side * v2)
        else:
            rect(layer, x + side * v1, y + u1, x + side * v2, y + u2)
    strips = int((width - 0.1 - 0.19) / 0.71) + 1
    first = -((strips - 1) * 0.71) / 2
    for k in range(strips):
        u = round((first + k * 0.71) / 0.005) * 0.005
        place("licon", u - 0.095, 0.0, u + 0.095, 2.0)
    place("li", -width / 2, -0.08, width / 2, RESISTOR_HEAD)
    place("met1", -width / 2 + 0.02, -0.025, width / 2 - 0.02, 2.02)
    columns = int((width - 0.25) / 0.36) + 1
    first = -((columns - 1) * 0.36) / 2
    for k in range(columns):
        u = round((first + k * 0.36) / 0.005) * 0.005
        for row in range(6):
            place("mcon", u - 0.085, 0.01 + row * 0.36, u + 0.085, 0.18 + row * 0.36)


def resistor(x, y, width, length, vertical):
    """res_high_po body centred at (x, y); returns the two head centres."""
    half = length / 2
    if vertical:
        rect("poly", x - width / 2, y - half - RESISTOR_HEAD, x + width / 2, y + half + RESISTOR_HEAD)
        rect("poly_resistor", x - width / 2, y - half, x + width / 2, y + half)
        rect("npc", x - width / 2 - 0.095, y - half - RESISTOR_HEAD - 0.095,
             x + width / 2 + 0.095, y + half + RESISTOR_HEAD + 0.095)
        resistor_head(x, y + half, width, 1, True)
        resistor_head(x, y - half, width, -1, True)
        return (x, y - half - 1.0), (x, y + half + 1.0)
    rect("poly", x - half - RESISTOR_HEAD, y - width / 2, x + half + RESISTOR_HEAD, y + width / 2)
    rect("poly_resistor", x - half, y - width / 2, x + half, y + width / 2)
    rect("npc", x - half - RESISTOR_HEAD - 0.095, y - width / 2 - 0.095,
         x + half + RESISTOR_HEAD + 0.095, y + width / 2 + 0.095)
    resistor_head(x + half, y, width, 1, False)
    resistor_head(x - half, y, width, -1, False)
    return (x - half - 1.0, y), (x + half + 1.0, y)


def resistor_implants(x1, y1, x2, y2):
    rect("psdm", x1 - 0.11, y1 - 0.11, x2 + 0.11, y2 + 0.11)
    rect("rpm", x1 - 0.2, y1 - 0.2, x2 + 0.2, y2 + 0.2)


def dummy_island(x_left, y_bottom, width, length, bar_y, to_x):
    """One gate on its own diffusion, every terminal strapped to a first-metal bar run to to_x."""
    regions, gates, _ = finger_row(x_left, y_bottom, width, length, 1)
    for x in regions:
        region_strap(x, y_bottom, width, bar_y)
    gate_contact(gates[0], length, y_bottom, -1)
    gate_implant(gates[0], gates[0], y_bottom, -1)
    rect("met1", min(to_x, regions[0] - 0.115), bar_y - 0.145, max(to_x, regions[1] + 0.115), bar_y + 0.145)


# floorplan, centred on x = 0
RING_X = 25.0
RING_WIDTH = 0.41

TAIL_W, TAIL_L, TAIL_Y = 8.0, 4.0, 2.5
RDEG_W, RDEG_L, RDEG_Y = 1.41, 11.8, 12.305
TAILN_Y, TAILP_Y, RFN_Y, RFP_Y = 14.0, 14.6, 15.2, 15.8
PAIR_W, PAIR_L, PAIR_Y = 10.0, 0.5, 16.6
IFP_Y, QUADN_Y, QUADP_Y, IFN_Y = 27.4, 28.0, 28.6, 29.2
QUAD_W, QUAD_L, QUAD_Y = 5.0, 0.6, 30.0
LOGN_Y, LOGP_Y, SHIELD_Y = 35.8, 36.4, 37.1
LOAD_W, LOAD_L, LOAD_BOTTOM = 2.85, 57.18, 38.6
TAP_X = 6.6
VBN_Y = 1.2

ISLAND_GAP = 0.4
LOAD_PITCH = LOAD_W + RESISTOR_SPACE
LOAD_SEGMENTS = 14

# tail sinks: three islands, dummy A | B B | A dummy, each drain at an island end
tail_island = 2 * (REGION + TAIL_L) + REGION
tail_islands = [
    (-1.5 * tail_island - ISLAND_GAP, ["VSS", "VSS", "tailp"], [None, "VBN"]),
    (-0.5 * tail_island, ["tailn", "VSS", "tailn"], ["VBN", "VBN"]),
    (0.5 * tail_island + ISLAND_GAP, ["tailp", "VSS", "VSS"], ["VBN", None]),
]
tail_drain_x = {"tailp": [], "tailn": []}
vbn_x = []
for x_left, nets, gate_nets in tail_islands:
    regions, gates, _ = finger_row(x_left, TAIL_Y, TAIL_W, TAIL_L, 2)
    for x, net in zip(regions, nets):
        if net == "VSS":
            region_strap(x, TAIL_Y, TAIL_W, RING_WIDTH / 2)
        else:
            y = TAILP_Y if net == "tailp" else TAILN_Y
            region_strap(x, TAIL_Y, TAIL_W, y)
            via1(x, y)
            tail_drain_x[net].append(x)
    for x, net in zip(gates, gate_nets):
        gate_contact(x, TAIL_L, TAIL_Y, -1, VBN_Y if net else RING_WIDTH / 2)
        if net:
            via1(x, VBN_Y)
            vbn_x.append(x)
    gate_implant(gates[0], gates[-1], TAIL_Y, -1)
track(VBN_Y, min(vbn_x), max(vbn_x), "VBN")
tail_left = tail_islands[0][0]
rect("nsdm", tail_left - 0.125, TAIL_Y - 0.125, -tail_left + 0.125, TAIL_Y + TAIL_W + 0.125)

# degeneration, centred under the pair: west head to tailp, east head to tailn
west, east = resistor(0.0, RDEG_Y, RDEG_W, RDEG_L, False)
resistor_implants(west[0] - 1.0, RDEG_Y - RDEG_W / 2, east[0] + 1.0, RDEG_Y + RDEG_W / 2)
rect("met1", west[0] - 0.2, RDEG_Y, west[0] + 0.2, TAILP_Y)
via1(west[0], TAILP_Y)
rect("met1", east[0] - 0.2, RDEG_Y, east[0] + 0.2, TAILN_Y)
via1(east[0], TAILN_Y)

# transconductor pair: dummy A B B A dummy, two gates to an island with the drain between them
island = 2 * (REGION + PAIR_L) + REGION
dummy = REGION + PAIR_L + REGION
pair_x = [-2 * island - 1.5 * ISLAND_GAP, -island - 0.5 * ISLAND_GAP, 0.5 * ISLAND_GAP, island + 1.5 * ISLAND_GAP]
pair_rf_x = {"RFP": [], "RFN": []}
pair_drain_x = {"quadp": [], "quadn": []}
for x_left, side in zip(pair_x, ["p", "n", "n", "p"]):
    regions, gates, _ = finger_row(x_left, PAIR_Y, PAIR_W, PAIR_L, 2)
    region_strap(regions[1], PAIR_Y, PAIR_W, QUADP_Y if side == "p" else QUADN_Y)
    pair_drain_x["quad" + side].append(regions[1])
    for x in (regions[0], regions[2]):
        y = TAILP_Y if side == "p" else TAILN_Y
        region_strap(x, PAIR_Y, PAIR_W, y)
        via1(x, y)
    gate = "RF" + side.upper()
    for x in gates:
        y = RFP_Y if gate == "RFP" else RFN_Y
        gate_contact(x, PAIR_L, PAIR_Y, -1, y)
        via1(x, y)
        pair_rf_x[gate].append(x)
pair_left = pair_x[0] - ISLAND_GAP - dummy
dummy_island(pair_left, PAIR_Y, PAIR_W, PAIR_L, PAIR_Y - 0.335, -RING_X)
dummy_island(-pair_left - dummy, PAIR_Y, PAIR_W, PAIR_L, PAIR_Y - 0.335, RING_X)
gate_implant(pair_x[0], -pair_x[0], PAIR_Y, -1)
rect("nsdm", pair_left - 0.125, PAIR_Y - 0.125, -pair_left + 0.125, PAIR_Y + PAIR_W + 0.125)
track(RFP_Y, min(pair_rf_x["RFP"]), max(pair_rf_x["RFP"]), "RFP")
track(RFN_Y, min(pair_rf_x["RFN"]), max(pair_rf_x["RFN"]), "RFN")
track(TAILP_Y, west[0], max(tail_drain_x["tailp"]), "tailp")
track(TAILN_Y, min(tail_drain_x["tailn"]), east[0], "tailn")

# switching quad: qpp qpn qnp qnn qnn qnp qpn qpp on one diffusion, so that each output's
# two devices and each lo line's four gates are centred on the row. The gates are contacted
# on the north side and every source and drain on the south side, so that the lo lines run
# beside nothing but each other and load the two sides alike.
quad_width = 8 * (REGION + QUAD_L) + REGION
quad_regions, quad_gates, _ = finger_row(-quad_width / 2, QUAD_Y, QUAD_W, QUAD_L, 8)
quad_nets = ["IFN", "quadp", "IFP", "quadn", "IFN", "quadn", "IFP", "quadp", "IFN"]
quad_lo = ["LOGP", "LOGN", "LOGP", "LOGN", "LOGN", "LOGP", "LOGN", "LOGP"]
for x, net in zip(quad_regions, quad_nets):
    if net.startswith("IF"):
        y = IFP_Y if net == "IFP" else IFN_Y
        region_strap(x, QUAD_Y, QUAD_W, y)
        via1(x, y)
    else:
        y = QUADP_Y if net == "quadp" else QUADN_Y
        region_strap(x, QUAD_Y, QUAD_W, y)
        drain = min(pair_drain_x[net], key=lambda pair: abs(pair - x))
        rect("met1", min(x, drain) - 0.13, y - 0.16, max(x, drain) + 0.13, y + 0.16)
        rect("via1", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
for x, net in zip(quad_gates, quad_lo):
    y = LOGP_Y if net == "LOGP" else LOGN_Y
    gate_contact(x, QUAD_L, QUAD_Y + QUAD_W, 1, y)
    via1(x, y)
gate_implant(quad_gates[0], quad_gates[-1], QUAD_Y + QUAD_W, 1)
quad_dummy = REGION + QUAD_L + REGION
quad_left = -quad_width / 2 - ISLAND_GAP - quad_dummy
dummy_island(quad_left, QUAD_Y, QUAD_W, QUAD_L, QUAD_Y - 0.335, -RING_X)
dummy_island(-quad_left - quad_dummy, QUAD_Y, QUAD_W, QUAD_L, QUAD_Y - 0.335, RING_X)
rect("nsdm", quad_left - 0.125, QUAD_Y - 0.125, -quad_left + 0.125, QUAD_Y + QUAD_W + 0.125)
rect("lvtn", quad_left - 0.18, QUAD_Y - 0.18, -quad_left + 0.18, QUAD_Y + QUAD_W + 0.18)
quadp_x = [x for x, net in zip(quad_regions, quad_nets) if net == "quadp"]
track(QUADP_Y, min(quadp_x), max(quadp_x), "quadp")
track(QUADN_Y, min(quadp_x), max(quadp_x), "quadn")
track(LOGP_Y, quad_gates[0], quad_gates[-1], "LOGP")
track(LOGN_Y, quad_gates[0], quad_gates[-1], "LOGN")

# substrate taps beside the dummies, within reach of every device of the pair and the quad
for x in (-TAP_X - RING_WIDTH, TAP_X):
    y1, y2 = PAIR_Y, QUAD_Y + QUAD_W
    rect("tap", x, y1, x + RING_WIDTH, y2)
    rect("psdm", x - 0.125, y1 - 0.125, x + RING_WIDTH + 0.125, y2 + 0.125)
    for layer in ("licon", "mcon"):
        cuts(layer, x + RING_WIDTH / 2, y1, y2, 0.17, 0.51, 0.12)
    rect("li", x, y1, x + RING_WIDTH, y2)
    rect("met1", x, y1, x + RING_WIDTH, SHIELD_Y)
    via1(x + RING_WIDTH / 2, SHIELD_Y)

# shield between the lo lines and the loads, whose inner nodes carry part of the output
rect("met2", -TAP_X - RING_WIDTH, SHIELD_Y - 0.25, TAP_X + RING_WIDTH, SHIELD_Y + 0.25)

# loads: dummy B A B A B A A B A B A B dummy, six segments each in a serpentine, A to IFP
# and B to IFN, so that both loads share a centroid; VDD and the outputs are at the north heads
load_x = [(k - (LOAD_SEGMENTS - 1) / 2) * LOAD_PITCH for k in range(LOAD_SEGMENTS)]
load_y = LOAD_BOTTOM + RESISTOR_HEAD + LOAD_L / 2
heads = [resistor(x, load_y, LOAD_W, LOAD_L, True) for x in load_x]
resistor_implants(load_x[0] - LOAD_W / 2, LOAD_BOTTOM, load_x[-1] + LOAD_W / 2, LOAD_BOTTOM + 2 * RESISTOR_HEAD + LOAD_L)
south_y, north_y = heads[0][0][1], heads[0][1][1]
jumpers = {
    north_y: [[(4, 6), (7, 9)], [(3, 5), (8, 10)]],
    south_y: [[(2, 4), (6, 7), (9, 11)], [(1, 3), (5, 8), (10, 12)]],
}
for y, tracks in jumpers.items():
    for offset, pairs in zip((-0.45, 0.45), tracks):
        for first, second in pairs:
            for x in (load_x[first], load_x[second]):
                for dx in (-0.5, 0.5):
                    rect("via1", x + dx - 0.075, y + offset - 0.075, x + dx + 0.075, y + offset + 0.075)
            track(y + offset, load_x[first] - 0.5, load_x[second] + 0.5)


def head_stack(x, y):
    for dx in (-0.5, 0.5):
        rect("via1", x + dx - 0.075, y - 0.075, x + dx + 0.075, y + 0.075)
        rect("via2", x + dx - 0.1, y - 0.1, x + dx + 0.1, y + 0.1)
    rect("met2", x - 0.8, y - 0.3, x + 0.8, y + 0.3)
    rect("met3", x - 0.8, y - 0.3, x + 0.8, y + 0.3)


for k in (1, 2, 11, 12):
    head_stack(load_x[k], north_y)
vdd_y = LOAD_BOTTOM + 2 * RESISTOR_HEAD + LOAD_L + 1.2
rect("met3", load_x[2] - 0.8, vdd_y - 0.5, load_x[12] + 0.8, vdd_y + 0.5)
for k in (2, 12):
    rect("met3", load_x[k] - 0.4, north_y, load_x[k] + 0.4, vdd_y)
label("met3", "VDD", 0.0, vdd_y)
for k, y, name in ((1, IFN_Y, "IFN"), (11, IFP_Y, "IFP")):
    rect("met3", load_x[k] - 0.25, y, load_x[k] + 0.25, north_y)
    via2(load_x[k], y)
    drains = [x for x, net in zip(quad_regions, quad_nets) if net.startswith("IF")]
    track(y, min(drains + [load_x[k]]), max(drains + [load_x[k]]), name)
for x in (load_x[0], load_x[-1]):
    toward = -RING_X if x < 0 else RING_X
    for y in (south_y, north_y):
        rect("met1", x, y - 0.5, toward, y + 0.5)

# substrate ring on VSS
top = vdd_y + 1.5
inner = RING_X
for x1, y1, x2, y2 in ((-inner - RING_WIDTH, 0.0, inner + RING_WIDTH, RING_WIDTH),
                       (-inner - RING_WIDTH, top, inner + RING_WIDTH, top + RING_WIDTH),
                       (-inner - RING_WIDTH, 0.0, -inner, top + RING_WIDTH),
                       (inner, 0.0, inner + RING_WIDTH, top + RING_WIDTH)):
    rect("tap", x1, y1, x2, y2)
    rect("li", x1, y1, x2, y2)
    rect("met1", x1, y1, x2, y2)
    rect("psdm", x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
for x in (-inner - RING_WIDTH / 2, inner + RING_WIDTH / 2):
    for layer, size in (("licon", 0.17), ("mcon", 0.17)):
        cuts(layer, x, RING_WIDTH + 0.2, top - 0.2, size, 0.51, 0.0)
for y in (RING_WIDTH / 2, top + RING_WIDTH / 2):
    for k in range(int(2 * inner / 0.51)):
        x = round((-inner + 0.255 + k * 0.51) / 0.005) * 0.005
        rect("licon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
        rect("mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
label("met1", "VSS", 0.0, RING_WIDTH / 2)
rect("boundary", -inner - RING_WIDTH - 0.2, -0.2, inner + RING_WIDTH + 0.2, top + RING_WIDTH + 0.2)

os.makedirs("build/gds", exist_ok=True)
layout.write("build/gds/hamix_core.gds")
