import math
import os

import pya

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2")
GDS = globals().get("gds", "build/rc_stage.gds")
PNG = globals().get("png", "")

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "Metal1": (8, 0), "Via1": (19, 0),
    "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
    "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0), "TopVia2": (133, 0), "TopMetal2": (134, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
MIN_PAD = [0.4, 0.4, 0.4, 0.4, 0.4, 1.64, 2.0]
# cut above each metal: layer, size, space, enclosure below, enclosure above
CUTS = [
    ("Via1", 0.19, 0.29, 0.05, 0.05), ("Via2", 0.19, 0.29, 0.05, 0.05), ("Via3", 0.19, 0.29, 0.05, 0.05),
    ("Via4", 0.19, 0.29, 0.05, 0.05), ("TopVia1", 0.42, 0.42, 0.1, 0.42), ("TopVia2", 0.9, 1.06, 0.5, 0.5),
]
THICKNESS = {"Metal5": 0.49, "TopMetal1": 2.0, "TopMetal2": 3.0}
STACKED = {("TopMetal1", "TopMetal2"): 5.3}   # centre to centre in the kit's typical stack

# Wires are sized by the average DC current densities of the kit's technology LEF for its standard
# cells: Metal1 1 mA/um, Metal2-5 2 mA/um, TopMetal1 15 mA/um, TopMetal2 16 mA/um, Via1-4 0.4 mA a
# cut, TopVia1 1.4 mA and TopVia2 10 mA a cut. A device's 0.44 mA takes 0.5 um of Metal1 and 2 x 2
# cuts or one top via, a side's 7 mA (about 9 mA at compression) 4.3 um of Metal5 where x1 passes
# under the output strap, and the replica's 5.3 mA a half 2.7 um of Metal3.

# FLOORPLAN
# u is the distance from the vertical centre line; half a is drawn at x = -u, half b at x = +u.
PITCH = 6.7                       # the kit's npn13G2 cell, pSD edge to edge
COLUMN0 = 33.35                   # inner dummy, beside the 60 um centre channel
COLUMNS = 30
U_END = COLUMN0 + (COLUMNS - 1) * PITCH + PITCH / 2
U_MID = COLUMN0 + (COLUMNS - 1) * PITCH / 2
FEED = 6.0                        # x2 feed to the coil, over x1
OUT_FEED = (-15.5, -9.5)          # output feed to the top edge, from the middle toward the centre line
INPUT_FEED = 30.0                 # input feed from the lower edge to the input strap
Y_VBCE = (0.0, 2.5)
Y_BALLAST = 4.0
BALLAST_LENGTH = 35.0
Y_CAP_STACK = 55.6
Y_INPUT_CAP = 57.0
Y_PTAP = (65.6, 66.2)
Y_CE = 70.5
Y_GND = (67.5, 72.0)              # Metal4 and Metal5; Metal3 stops at the emitter pads, below rep
Y_GND_TOP = (65.4, 70.4)
Y_X1_STACK = 77.3
Y_X1 = (76.4, 80.4)
Y_REP = (71.5, 74.2)
Y_REP_VIA = 72.85
Y_B2 = (83.0, 84.5)
Y_CB = 86.0
Y_X2 = (76.0, 83.6)
Y_X2_VIA = 83.1
Y_OUT_STACK = 92.3
Y_OUT = (91.3, 96.3)
Y_B2_STACK = Y_OUT[1] + 2.3
Y_DECAP = Y_OUT[1] + 6.7
DECAP = 16.0
DECAP_PITCH = 16.6
# From the coil feed's centre line to the nearest MIM edge, toward the centre line and away from it.
# The inner caps stand clear of the output feed, and the risers under it are left out.
DECAP_GAP = (19.25, 5.85)
GCB_PIN = 3.0
Y_TOP = Y_DECAP + DECAP + 0.6

# Where the feed passes under the output strap, x2 drops to TopMetal1 and x1 to Metal5. x2's
# TopMetal2 stops 2 um from the strap (TM2.b). The two run side by side there, because stacked with
# 0.85 um of oxide between them they extracted 3 fF more from x1 to x2.
Y_X1_DOWN = 82.65
Y_X2_DOWN = 87.3
Y_X2_UP = Y_OUT[1] + 3.95
Y_X1_UP = Y_X2_UP + 4.65

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("rc_stage")
index = {name: layout.layer(*number) for name, number in LAYERS.items()}
buses = []
pairs = []


def grid(*values):
    return [round(value * 200) / 200 for value in values]


def rect(name, x1, y1, x2, y2, purpose=0):
    x1, y1, x2, y2 = grid(x1, y1, x2, y2)
    layer = index[name] if purpose == 0 else layout.layer(LAYERS[name][0], purpose)
    top.shapes(layer).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def label(text, metal, x, y):
    number, _ = LAYERS[metal]
    top.shapes(layout.layer(number, 25)).insert(pya.DText(text, pya.DTrans(x, y)))


def pin(text, metal, x1, y1, x2, y2):
    """A port as the kit's cells draw it: a pin-purpose shape over drawn metal and a label at its centre."""
    rect(metal, x1, y1, x2, y2, purpose=2)
    label(text, metal, (x1 + x2) / 2, (y1 + y2) / 2)


def vias(x, y, level, nx=1, ny=1, pads=True):
    """Cuts from metal level to level + 1 (0 is Metal1), centred on x, y, with a pad on both metals."""
    name, size, space, below, above = CUTS[level]
    pitch = size + space
    for i in range(nx):
        for j in range(ny):
            cx = x + (i - (nx - 1) / 2) * pitch
            cy = y + (j - (ny - 1) / 2) * pitch
            rect(name, cx - size / 2, cy - size / 2, cx + size / 2, cy + size / 2)
    for metal, margin in ((level, below), (level + 1, above)) if pads else ():
        width = max((nx - 1) * pitch + size + 2 * margin, MIN_PAD[metal])
        height = max((ny - 1) * pitch + size + 2 * margin, MIN_PAD[metal])
        rect(METALS[metal], x - width / 2, y - height / 2, x + width / 2, y + height / 2)


def stack(x, y, low, high, nx=2, ny=2):
    for level in range(low, high):
        if level < 4:
            vias(x, y, level, nx, ny)
        else:
            vias(x, y, level)


def pcell(name, x, y, **params):
    cell = layout.create_cell(name, "SG13_dev", params)
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))


def resistor(x, y, width, length):
    """An rppd with its body's lower left corner at x, y; its contact heads lie 0.13-0.43 um beyond each end."""
    pcell("rppd", x, y, w=f"{width:g}u", l=f"{length:g}u", b="0")


def capacitor(x, y, width, length=None):
    """A cap_cmim with its MIM's lower left corner at x, y."""
    length = length or width
    pcell("cmim", x, y, w=f"{width:g}u", l=f"{length:g}u")


# INDUCTANCE ESTIMATES
def inductance_ph(length, width, thickness):
    """Partial self-inductance of a straight strap, 0.2 l [ln(2l/(w+t)) + 0.5] nH with l in mm."""
    millimetres = length / 1000
    return 200 * millimetres * (math.log(2 * length / (width + thickness)) + 0.5)


def mutual_ph(length, distance):
    """Two parallel straps of one length as filaments at their centre distance, 0.2 l [ln(2l/d) - 1 + d/l] nH."""
    millimetres = length / 1000
    return 200 * millimetres * (math.log(2 * length / distance) - 1 + distance / length)


# Taps spread evenly along a bus fed from one end see a third of its self-inductance, and fed from
# the middle (or from both ends) a twelfth. A feed without taps carries it all. A feed that lands
# a distance a from the middle adds (a / l)^2.
SHARE = {"port end": 1 / 3, "middle": 1 / 12, "both ends": 1 / 12, "no taps": 1.0}


def bus(name, metal, length, width, fed, offset=0.0):
    share = SHARE.get(fed)
    if fed == "middle" and abs(offset) > 0.05:
        share += (offset / length) ** 2
        fed = f"{abs(offset):.1f} um off middle"
    buses.append((name, metal, length, width, fed, share))


def pair(name, length, lower, upper, fed, offset=0.0):
    """x1 under x2 over one length: lower and upper are (metal, width)."""
    distance = math.hypot(STACKED[lower[0], upper[0]], offset)
    pairs.append((name, length, lower, upper, distance, fed))


# KIT TRANSISTOR
kit = pya.Layout()
kit.read(os.path.join(KIT, "libs.ref/sg13g2_pr/gds/sg13g2_pr.gds"))
npn = layout.create_cell("npn13G2")
npn.copy_tree(kit.cell("npn13G2"))


def transistor(x, y):
    top.insert(pya.DCellInstArray(npn.cell_index(), pya.DTrans(x, y)))


# ROW ORDER
# Each half's row: a dummy, four groups of stage and replica devices (SRSRSRS), then a dummy. Each
# group is symmetric about its own centre, so the replica's centroid sits on the stage's.
GROUP = "SRSRSRS"


def role(column):
    if column in (0, COLUMNS - 1):
        return "dummy"
    return "replica" if GROUP[(column - 1) % len(GROUP)] == "R" else "stage"


def column_u(column):
    return COLUMN0 + column * PITCH


def input_cap_u(column):
    """Caps of neighbouring stage devices move 0.95 um away from each other, leaving 0.4 um between their Metal5."""
    if role(column - 1) == "stage":
        return column_u(column) + 0.95
    if role(column + 1) == "stage":
        return column_u(column) - 0.95
    return column_u(column)


STAGE = [c for c in range(COLUMNS) if role(c) == "stage"]
REPLICA = [c for c in range(COLUMNS) if role(c) == "replica"]
assert len(STAGE) == 16 and len(REPLICA) == 12
assert abs(sum(map(column_u, STAGE)) / 16 - sum(map(column_u, REPLICA)) / 12) < 1e-9

# The CB devices sit over the CE row's middle, five each side of the coil feed.
CB_COLUMNS = sorted(c for k in range(5) for c in (COLUMNS // 2 - 2 - k, COLUMNS // 2 + 1 + k))
CB_U = [column_u(c) for c in CB_COLUMNS]
RISER_U = sorted({round(u + side * PITCH / 2, 3) for u in CB_U for side in (-1, 1)})
RISER_U = [u for u in RISER_U if not U_MID - DECAP_GAP[0] < u < U_MID]


def decap_gap(side):
    return DECAP_GAP[(side + 1) // 2]


DECAP_U = [U_MID + side * (decap_gap(side) + k * DECAP_PITCH) - (DECAP if side < 0 else 0)
           for side in (-1, 1) for k in range(4)]
GCB_U = (U_MID - decap_gap(-1) - 3 * DECAP_PITCH - DECAP - 0.6 - GCB_PIN,
         U_MID + decap_gap(1) + 3 * DECAP_PITCH + DECAP + 0.6 + GCB_PIN)


def half(s, nets):
    def x(u):
        return s * u

    def box(name, u1, y1, u2, y2, purpose=0):
        rect(name, x(u1), y1, x(u2), y2, purpose)

    def port(text, metal, u1, y1, u2, y2):
        pin(text, metal, x(u1), y1, x(u2), y2)

    # BALLAST ARRAY
    # Every ballast runs upward from vbce to its base, dummies included, so all share one direction.
    for c in range(COLUMNS):
        u = column_u(c)
        resistor(x(u) - 0.25, Y_BALLAST, 0.5, BALLAST_LENGTH)
        if role(c) == "dummy":
            box("Metal1", u - 0.23, Y_BALLAST - 0.43, u + 0.85, Y_BALLAST - 0.13)
            box("Metal1", u + 0.45, Y_BALLAST - 0.43, u + 0.85, Y_BALLAST + BALLAST_LENGTH + 0.43)
            box("Metal1", u - 0.23, Y_BALLAST + BALLAST_LENGTH + 0.13, u + 0.85, Y_BALLAST + BALLAST_LENGTH + 0.43)
            box("Metal1", u - 0.23, Y_BALLAST + BALLAST_LENGTH + 0.13, u + 0.23, Y_PTAP[1] + 0.05)
            continue
        box("Metal1", u - 0.23, 0.9, u + 0.23, Y_BALLAST - 0.13)
        for y in (1.25, 1.73):
            vias(x(u), y, 0)

        # base wire from the ballast to the device, under the input cap
        box("Metal2", u - 0.4, Y_BALLAST + BALLAST_LENGTH + 0.1, u + 0.4, Y_CE - 1.03)
        vias(x(u), Y_BALLAST + BALLAST_LENGTH + 0.28, 0)
        # The base strip and the wire enclose these cuts, and a pad would crowd the emitter.
        vias(x(u), Y_CE - 1.13, 0, 2, 1, pads=False)

    # INPUT CAPS
    for c in STAGE:
        centre = input_cap_u(c)
        capacitor(x(centre) - 3.5, Y_INPUT_CAP, 7.0)
        box("Metal5", centre - 4.1, Y_CAP_STACK - 0.6, centre + 4.1, Y_INPUT_CAP - 0.5)
        stack(x(column_u(c)), Y_CAP_STACK, 1, 4, nx=2, ny=1)

    # input strap on the caps' plates, fed at its middle from the lower edge
    strap = (Y_INPUT_CAP + 0.35, Y_INPUT_CAP + 6.65)
    taps = (input_cap_u(STAGE[0]) - 3.5, input_cap_u(STAGE[-1]) + 3.5)
    feed = (U_MID - INPUT_FEED / 2, U_MID + INPUT_FEED / 2)
    box("TopMetal1", taps[0] + 0.35, strap[0], taps[1] - 0.35, strap[1])
    box("TopMetal2", feed[0], 0.0, feed[1], strap[1])
    vias(x(U_MID), sum(strap) / 2, 5, 14, 3)
    port(nets["in"], "TopMetal2", feed[0], 0.0, feed[1], 3.0)
    bus(f"{nets['in']} taps", "TopMetal1", taps[1] - taps[0], strap[1] - strap[0], "middle",
        offset=U_MID - sum(taps) / 2)
    bus(f"{nets['in']} feed", "TopMetal2", strap[0], INPUT_FEED, "no taps")

    # SUBSTRATE TIE
    box("Activ", COLUMN0 - 3.0, Y_PTAP[0], U_END - 0.3, Y_PTAP[1])
    box("pSD", COLUMN0 - 3.2, Y_PTAP[0] - 0.2, U_END - 0.1, Y_PTAP[1] + 0.2)
    box("Metal1", COLUMN0 - 3.0, Y_PTAP[0] - 0.05, U_END - 0.3, Y_PTAP[1] + 0.05)
    for c in range(COLUMNS):
        for u in (column_u(c) - PITCH / 4, column_u(c) + PITCH / 4):
            box("Cont", u - 0.08, Y_PTAP[0] + 0.22, u + 0.08, Y_PTAP[0] + 0.38)
        middle = column_u(c) + PITCH / 2
        if c < COLUMNS - 1:
            box("Metal2", middle - 0.3, Y_PTAP[0], middle + 0.3, Y_GND[0] + 0.9)
            vias(x(middle), Y_PTAP[0] + 0.3, 0)
            vias(x(middle), Y_GND[0] + 0.5, 1)

    # COMMON-EMITTER ROW
    for c in range(COLUMNS):
        u = column_u(c)
        transistor(x(u), Y_CE)
        for level in (1, 2, 3):
            vias(x(u), Y_CE, level, 3, 3)
        for y in (Y_CE - 1.68, Y_CE - 0.84, Y_CE):
            vias(x(u), y, 4)
        if role(c) == "dummy":
            box("Metal1", u - 0.975, Y_CE - 1.25, u + 0.975, Y_CE + 1.26)
            box("Metal1", u - 0.3, Y_PTAP[1], u + 0.3, Y_CE - 1.2)
        elif role(c) == "stage":
            # narrow where it passes under rep
            box("Metal1", u - 0.25, Y_CE + 1.02, u + 0.25, Y_REP[1] + 0.3)
            box("Metal1", u - 0.45, Y_REP[1] + 0.3, u + 0.45, Y_X1_STACK + 0.45)
            stack(x(u), Y_X1_STACK, 0, 5)
        else:
            box("Metal1", u - 0.45, Y_CE + 1.02, u + 0.45, Y_REP_VIA + 0.4)
            vias(x(u), Y_REP_VIA, 0, 2, 2)
            vias(x(u), Y_REP_VIA, 1, 2, 2)

    # emitter strap, Metal3 to TopMetal1, with its pin along the whole strap
    box("Metal3", 0.0, Y_GND[0], U_END - 0.3, Y_CE + 0.7)
    for metal in ("Metal4", "Metal5"):
        box(metal, 0.0, Y_GND[0], U_END - 0.3, Y_GND[1])
    box("TopMetal1", 0.0, Y_GND_TOP[0], U_END - 0.3, Y_GND_TOP[1])
    box("TopMetal1", 0.0, Y_GND_TOP[0], U_END - 0.3, Y_GND_TOP[1], purpose=2)

    # x1 and the replica collectors
    # rep runs on Metal3, so that the x1 risers cross it 1.5 um below rather than 0.5 um.
    x1_ends = (column_u(STAGE[0]) - 1.0, column_u(STAGE[-1]) + 1.0)
    box("TopMetal1", x1_ends[0], Y_X1[0], x1_ends[1], Y_X1[1])
    bus(nets["x1"], "TopMetal1", x1_ends[1] - x1_ends[0], Y_X1[1] - Y_X1[0], "middle")
    box("Metal3", 0.0, Y_REP[0], column_u(REPLICA[-1]) + 1.5, Y_REP[1])

    # COMMON-BASE ROW
    x2_ends = (CB_U[0] - 1.0, CB_U[-1] + 1.0)
    box("Metal2", 27.6, Y_B2[0], RISER_U[-1] + 0.4, Y_B2[1])
    for u in CB_U:
        transistor(x(u), Y_CB)
        box("Metal2", u - 0.4, Y_B2[0], u + 0.4, Y_CB - 1.03)
        vias(x(u), Y_CB - 1.13, 0, 2, 1, pads=False)
        vias(x(u), Y_CB, 1, 3, 3)
        stack(x(u), Y_CB, 2, 5)
        box("TopMetal1", u - 0.95, Y_X2_VIA - 0.95, u + 0.95, Y_CB + 0.82)
        vias(x(u), Y_X2_VIA, 5)
        box("Metal1", u - 0.45, Y_CB + 1.02, u + 0.45, Y_OUT_STACK + 0.45)
        stack(x(u), Y_OUT_STACK, 0, 6)
    box("TopMetal2", x2_ends[0], Y_X2[0], x2_ends[1], Y_X2[1])
    bus(nets["x2"], "TopMetal2", x2_ends[1] - x2_ends[0], Y_X2[1] - Y_X2[0], "middle")
    pair(f"{nets['x1']}/{nets['x2']} over the CB row", x2_ends[1] - x2_ends[0],
         ("TopMetal1", Y_X1[1] - Y_X1[0]), ("TopMetal2", Y_X2[1] - Y_X2[0]), "middle",
         offset=(Y_X2[0] + Y_X2[1] - Y_X1[0] - Y_X1[1]) / 2)

    # output strap over the CB row, its feed rising beside the coil feed to the top edge
    feed = (U_MID + OUT_FEED[0], U_MID + OUT_FEED[1])
    box("TopMetal2", x2_ends[0], Y_OUT[0], x2_ends[1], Y_OUT[1])
    box("TopMetal2", feed[0], Y_OUT[1], feed[1], Y_TOP)
    port(nets["out"], "TopMetal2", feed[0], Y_TOP - 3.0, feed[1], Y_TOP)
    bus(f"{nets['out']} taps", "TopMetal2", x2_ends[1] - x2_ends[0], Y_OUT[1] - Y_OUT[0], "middle",
        offset=sum(feed) / 2 - sum(x2_ends) / 2)
    bus(f"{nets['out']} feed", "TopMetal2", Y_TOP - Y_OUT[1], feed[1] - feed[0], "no taps")

    # COIL FEED
    # x1 on TopMetal1 under x2 on TopMetal2, from the middle of the row up between the CB devices
    # and the decoupling caps to the top edge. x1's TopMetal1 is 0.7 um wider on the inner side, over
    # its TopVia1 arrays.
    x1_edges = (U_MID - FEED / 2 - 0.7, U_MID + FEED / 2)
    x2_edges = (U_MID - FEED / 2, U_MID + FEED / 2)
    box("TopMetal1", x1_edges[0], Y_X1[0], x1_edges[1], Y_X1_DOWN + 1.05)
    vias(x(U_MID - 1.75), Y_X1_DOWN, 4, 4, 2)
    box("Metal5", U_MID - 4.4, Y_X1_DOWN - 0.73, U_MID - 0.1, Y_X1_UP + 0.73)
    vias(x(U_MID - 1.75), Y_X1_UP, 4, 4, 2)
    box("TopMetal1", x1_edges[0], Y_X1_UP - 1.05, x1_edges[1], Y_TOP)
    box("TopMetal2", x2_edges[0], Y_X2[0], x2_edges[1], Y_X2_DOWN + 1.93)
    vias(x(U_MID + 2.0), Y_X2_DOWN, 5, 1, 2)
    box("TopMetal1", U_MID + 0.5, Y_X2_DOWN - 1.93, U_MID + 3.5, Y_X2_UP + 1.93)
    vias(x(U_MID + 2.0), Y_X2_UP, 5, 1, 2)
    box("TopMetal2", x2_edges[0], Y_X2_UP - 1.93, x2_edges[1], Y_TOP)
    port(nets["x1"], "TopMetal1", x1_edges[0], Y_TOP - 3.0, x1_edges[1], Y_TOP)
    port(nets["x2"], "TopMetal2", x2_edges[0], Y_TOP - 3.0, x2_edges[1], Y_TOP)
    x1_width, x2_width = x1_edges[1] - x1_edges[0], x2_edges[1] - x2_edges[0]
    bus(f"{nets['x1']} feed", "TopMetal1", Y_TOP - Y_X1[1], x1_width, "no taps")
    bus(f"{nets['x2']} feed", "TopMetal2", Y_TOP - Y_X2[1], x2_width, "no taps")
    pair(f"{nets['x1']}/{nets['x2']} feed", Y_TOP - Y_X2[1], ("TopMetal1", x1_width), ("TopMetal2", x2_width),
         "no taps", offset=0.35)

    # CB BASE DECOUPLING
    # Four caps each side of the feed, above the output strap and clear of it. The base risers climb
    # on Metal2 between the CB devices and reach TopMetal1 only above the strap.
    for u in DECAP_U:
        capacitor(min(x(u), x(u + DECAP)), Y_DECAP, DECAP)
    for side in (-1, 1):
        near = U_MID + side * (decap_gap(side) + 0.35)
        far = U_MID + side * (decap_gap(side) + 3 * DECAP_PITCH + DECAP - 0.35)
        box("TopMetal1", near, Y_DECAP + 0.35, far, Y_DECAP + DECAP - 0.35)
    for u in RISER_U:
        box("Metal2", u - 0.4, Y_B2[0], u + 0.4, Y_B2_STACK + 0.4)
        stack(x(u), Y_B2_STACK, 1, 5)
        box("TopMetal1", u - 0.82, Y_B2_STACK - 0.82, u + 0.82, Y_DECAP + 2.0)
    # The gcb strap passes under the feeds on Metal2, to keep its Metal5 away from x1. It is fed from
    # both ends, so little current crosses at the middle and the crossing can be narrow.
    middle = (Y_DECAP - 0.6 + Y_TOP) / 2
    for side in (-1, 1):
        edge = U_MID + side * (decap_gap(side) - 0.6)
        box("Metal5", GCB_U[(side + 1) // 2], Y_DECAP - 0.6, edge, Y_TOP)
        for level in (1, 2, 3):
            vias(x(edge + side * 0.3), middle, level, 1, 12)
    box("Metal2", U_MID - decap_gap(-1) + 0.1, middle - 3.0, U_MID + decap_gap(1) - 0.1, middle + 3.0)
    for end in GCB_U:
        inner = end + (GCB_PIN if end < U_MID else -GCB_PIN)
        port(nets["gcb"], "Metal5", end, Y_DECAP - 0.6, inner, Y_TOP)
    bus(f"{nets['gcb']} strap", "Metal5", GCB_U[1] - GCB_U[0], Y_TOP - Y_DECAP + 0.6, "both ends")


half(-1, {"in": "inp", "x1": "x1a", "x2": "x2a", "out": "outp", "gcb": "gcba"})
half(+1, {"in": "inn", "x1": "x1b", "x2": "x2b", "out": "outn", "gcb": "gcbb"})
bus("emitter strap", "TopMetal1", 2 * (U_END - 0.3), Y_GND_TOP[1] - Y_GND_TOP[0], "along")

# SHARED RAILS
edge = column_u(COLUMNS - 2) + 1.0
rect("Metal2", -edge, Y_VBCE[0], edge, Y_VBCE[1])
pin("vbce", "Metal2", -5.0, Y_VBCE[0], 5.0, Y_VBCE[1])
label("gnd", "TopMetal1", 0.0, sum(Y_GND_TOP) / 2)
pin("rep", "Metal3", -5.0, Y_REP[0], 5.0, Y_REP[1])

# CENTRE CHANNEL
# CB base feed from vcb
for sign in (-1, 1):
    resistor(-27.0 if sign < 0 else 25.0, 83.0, 2.0, 1.5)
    rect("Metal2", sign * 24.5, 82.4, sign * 28.1, 82.92)
    rect("Metal2", sign * 27.6, 82.4, sign * 28.1, Y_B2[1])
    for u in (25.5, 26.5):
        vias(sign * u, 82.72, 0)
rect("Metal1", -26.98, 84.63, 26.98, 84.93)
pin("vcb", "Metal1", -5.0, 84.63, 5.0, 84.93)

# BUS REPORT
print("RF buses: partial self-inductance 0.2 l [ln(2l/(w+t)) + 0.5] nH (l in mm, t the metal's thickness),")
print("and the share that taps spread evenly along the bus see: a third fed from one end, a twelfth from")
print("the middle or both ends, all of it on a feed without taps. A feed that lands a from the middle adds")
print("(a/l)^2. The emitter strap is tied down along its pin.")
print(f"{'bus':22} {'metal':10} {'length um':>9} {'width um':>8} {'fed':>18} {'L pH':>7} {'eff pH':>7}")
for name, metal, length, width, fed, share in buses:
    self = inductance_ph(length, width, THICKNESS[metal])
    effective = f"{self * share:7.1f}" if share else f"{'-':>7}"
    print(f"{name:22} {metal:10} {length:9.1f} {width:8.1f} {fed:>18} {self:7.1f} {effective}")
print()
print("Stacked x1/x2 sections: mutual inductance as filaments at the centre distance d, loop L1 + L2 - 2M for")
print("equal and opposite currents, and its share as above.")
print(f"{'section':26} {'length um':>9} {'d um':>5} {'L1 pH':>6} {'L2 pH':>6} {'M pH':>6} {'loop pH':>7} {'eff pH':>6}")
for name, length, lower, upper, distance, fed in pairs:
    self1 = inductance_ph(length, lower[1], THICKNESS[lower[0]])
    self2 = inductance_ph(length, upper[1], THICKNESS[upper[0]])
    mutual = mutual_ph(length, distance)
    loop = self1 + self2 - 2 * mutual
    print(f"{name:26} {length:9.1f} {distance:5.2f} {self1:6.1f} {self2:6.1f} {mutual:6.1f} {loop:7.1f} {loop * SHARE[fed]:6.1f}")

os.makedirs(os.path.dirname(GDS) or ".", exist_ok=True)
layout.write(GDS)
print(f"wrote {GDS}")

# PICTURE
# The kit cells' own texts are hidden, so that only the port labels remain.
if PNG:
    view = pya.LayoutView()
    view.load_layout(GDS, True)
    view.load_layer_props(os.path.join(KIT, "libs.tech/klayout/tech/sg13g2.lyp"))
    view.set_config("background-color", "#ffffff")
    for layer in view.each_layer():
        if layer.source_layer in (51, 52, 63):
            layer.visible = False
    view.max_hier()
    view.zoom_fit()
    view.save_image(PNG, 1200, 520)
    print(f"wrote {PNG}")
