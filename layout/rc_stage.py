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
THICKNESS = {"Metal3": 0.45, "Metal5": 0.45, "TopMetal1": 2.0, "TopMetal2": 3.0}

# Wires are sized by the average DC current densities of the kit's technology LEF for its standard
# cells: Metal1 1 mA/um, Metal2-5 2 mA/um, TopMetal1 15 mA/um, TopMetal2 16 mA/um, Via1-4 0.4 mA a
# cut, TopVia1 1.4 mA and TopVia2 10 mA a cut. A device's 0.44 mA takes 2 x 2 cuts or one top via, a
# side's 7 mA (about 9 mA at compression) runs on top-metal straps of 5 um or more, and the replica's
# 3.5 mA a half on 2.4 um of Metal2.

# FLOORPLAN
# u is the distance from the vertical centre line; half a is drawn at x = -u, half b at x = +u.
PITCH = 6.7                       # the kit's npn13G2 cell, pSD edge to edge
COLUMN0 = 33.35                   # inner dummy, beside the 60 um centre channel
COLUMNS = 26
U_END = COLUMN0 + (COLUMNS - 1) * PITCH + PITCH / 2
Y_VBCE = (0.0, 2.5)
Y_BALLAST = 4.0
BALLAST_LENGTH = 50.0
Y_CAP_STACK = 55.6
Y_INPUT_CAP = 57.0
Y_PTAP = (65.6, 66.2)
Y_CE = 70.5
Y_GND = (67.5, 72.0)
Y_GND_TOP = (65.4, 70.4)
Y_X1_STACK = 76.0
Y_X1 = (74.5, 80.4)
Y_REP = (77.0, 79.4)
Y_REP_VIA = 78.2
Y_B2 = (81.0, 82.5)
Y_CB = 86.0
Y_X2 = (74.0, 83.6)
Y_X2_VIA = 83.1
Y_OUT_STACK = 92.3
Y_OUT = (91.3, 99.3)
Y_DECAP = 104.5
Y_B2_STACK = 101.6
DECAP = 16.0
DECAP_PITCH = 16.6

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("rc_stage")
index = {name: layout.layer(*number) for name, number in LAYERS.items()}
buses = []


def rect(name, x1, y1, x2, y2):
    x1, y1, x2, y2 = (round(value * 200) / 200 for value in (x1, y1, x2, y2))
    top.shapes(index[name]).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def label(text, metal, x, y):
    number, _ = LAYERS[metal]
    top.shapes(layout.layer(number, 25)).insert(pya.DText(text, pya.DTrans(x, y)))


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


def inductance_ph(length, width, thickness):
    """Partial self-inductance of a straight strap, 0.2 l [ln(2l/(w+t)) + 0.5] nH with l in mm."""
    millimetres = length / 1000
    return 200 * millimetres * (math.log(2 * length / (width + thickness)) + 0.5)


def bus(name, metal, u1, u2, y1, y2):
    buses.append((name, metal, abs(u2 - u1), y2 - y1))


# KIT TRANSISTOR
kit = pya.Layout()
kit.read(os.path.join(KIT, "libs.ref/sg13g2_pr/gds/sg13g2_pr.gds"))
npn = layout.create_cell("npn13G2")
npn.copy_tree(kit.cell("npn13G2"))


def transistor(x, y):
    top.insert(pya.DCellInstArray(npn.cell_index(), pya.DTrans(x, y)))


# ROW ORDER
# Each half's row: a dummy, then 16 stage and 8 replica devices as (stage, replica, stage) x 8, then a dummy.
def role(column):
    if column in (0, COLUMNS - 1):
        return "dummy"
    return "replica" if (column - 1) % 3 == 1 else "stage"


def column_u(column):
    return COLUMN0 + column * PITCH


def input_cap_u(column):
    """Caps of neighbouring stage devices sit side by side over the pair, 0.4 um apart."""
    active = column - 1
    if active in (0, 23):
        return column_u(column)
    if active % 3 == 2:
        return column_u(column) + PITCH / 2 - 4.3
    return column_u(column) - PITCH / 2 + 4.3


def half(s, nets):
    def x(u):
        return s * u

    def box(name, u1, y1, u2, y2):
        rect(name, x(u1), y1, x(u2), y2)

    stage = [c for c in range(COLUMNS) if role(c) == "stage"]
    replica = [c for c in range(COLUMNS) if role(c) == "replica"]
    last = column_u(stage[-1]) + 1.0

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
    for c in stage:
        centre = input_cap_u(c)
        capacitor(x(centre) - 3.5, Y_INPUT_CAP, 7.0)
        box("Metal5", centre - 4.1, Y_CAP_STACK - 0.6, centre + 4.1, Y_INPUT_CAP - 0.5)
        stack(x(column_u(c)), Y_CAP_STACK, 1, 4, nx=2, ny=1)
    box("TopMetal1", 0.95, Y_INPUT_CAP + 0.35, input_cap_u(stage[-1]) + 3.15, Y_INPUT_CAP + 6.65)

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
            box("Metal1", u - 0.45, Y_CE + 1.02, u + 0.45, Y_X1_STACK + 0.45)
            stack(x(u), Y_X1_STACK, 0, 5)
        else:
            box("Metal1", u - 0.45, Y_CE + 1.02, u + 0.45, Y_REP_VIA + 0.4)
            vias(x(u), Y_REP_VIA, 0, 2, 2)

    # emitter strap, Metal3 to TopMetal1
    for metal in ("Metal3", "Metal4", "Metal5"):
        box(metal, 0.0, Y_GND[0], U_END - 0.3, Y_GND[1])
    box("TopMetal1", 0.0, Y_GND_TOP[0], U_END - 0.3, Y_GND_TOP[1])
    bus(f"emitter strap {nets['side']}", "TopMetal1", 0.0, U_END - 0.3, *Y_GND_TOP)

    # x1 and the replica collectors
    box("TopMetal1", 30.0, Y_X1[0], last, Y_X1[1])
    bus(nets["x1"], "TopMetal1", 30.0, last, *Y_X1)
    label(nets["x1"], "TopMetal1", x(31.0), (Y_X1[0] + Y_X1[1]) / 2)
    box("Metal2", 0.0, Y_REP[0], column_u(replica[-1]) + 1.5, Y_REP[1])

    # COMMON-BASE ROW
    # Each CB device sits over its CE device; the replica columns stay open for the base risers.
    box("Metal2", 24.5, Y_B2[0], last, Y_B2[1])
    for c in stage:
        u = column_u(c)
        transistor(x(u), Y_CB)
        box("Metal2", u - 0.4, Y_B2[0], u + 0.4, Y_CB - 1.03)
        vias(x(u), Y_CB - 1.13, 0, 2, 1, pads=False)
        vias(x(u), Y_CB, 1, 3, 3)
        stack(x(u), Y_CB, 2, 5)
        box("TopMetal1", u - 0.95, Y_X2_VIA - 0.95, u + 0.95, Y_CB + 0.82)
        vias(x(u), Y_X2_VIA, 5)
        box("Metal1", u - 0.45, Y_CB + 1.02, u + 0.45, Y_OUT_STACK + 0.45)
        stack(x(u), Y_OUT_STACK, 0, 6)
    box("TopMetal2", 30.0, Y_X2[0], last, Y_X2[1])
    bus(nets["x2"], "TopMetal2", 30.0, last, *Y_X2)
    label(nets["x2"], "TopMetal2", x(31.0), Y_X2[1] - 3.0)

    box("TopMetal2", 2.0, Y_OUT[0], last, Y_OUT[1])
    bus(nets["out"], "TopMetal2", 2.0, last, *Y_OUT)
    label(nets["out"], "TopMetal2", x(20.0), (Y_OUT[0] + Y_OUT[1]) / 2)

    # CB BASE DECOUPLING
    # Eight caps under the output strap: top plates on the base, bottom plates on the return strap.
    first = COLUMN0 + (COLUMNS - 1) * PITCH / 2 - (8 * DECAP + 7 * (DECAP_PITCH - DECAP)) / 2
    for k in range(8):
        u = first + k * DECAP_PITCH
        capacitor(min(x(u), x(u + DECAP)), Y_DECAP, DECAP)
    plates_end = first + 7 * DECAP_PITCH + DECAP
    box("TopMetal1", first + 0.35, Y_DECAP + 0.35, plates_end - 0.35, Y_DECAP + DECAP - 0.35)
    box("Metal5", first - 0.6, Y_DECAP - 0.6, U_END - 0.3, Y_DECAP + DECAP + 0.6)
    bus(nets["gcb"], "Metal5", first - 0.6, U_END - 0.3, Y_DECAP - 0.6, Y_DECAP + DECAP + 0.6)
    label(nets["gcb"], "Metal5", x(U_END - 2.0), Y_DECAP + DECAP / 2)
    for c in replica:
        u = column_u(c)
        if first + 1.0 < u < plates_end - 1.0:
            box("Metal2", u - 0.4, Y_B2[0], u + 0.4, Y_B2_STACK + 0.4)
            stack(x(u), Y_B2_STACK, 1, 5)
            box("TopMetal1", u - 0.95, Y_B2_STACK - 0.82, u + 0.95, Y_DECAP + 0.6)


half(-1, {"side": "a", "x1": "x1a", "x2": "x2a", "out": "outp", "gcb": "gcba"})
half(+1, {"side": "b", "x1": "x1b", "x2": "x2b", "out": "outn", "gcb": "gcbb"})

# SHARED RAILS
edge = column_u(COLUMNS - 2) + 1.0
rect("Metal2", -edge, Y_VBCE[0], edge, Y_VBCE[1])
label("vbce", "Metal2", 0.0, sum(Y_VBCE) / 2)
label("gnd", "TopMetal1", 0.0, sum(Y_GND_TOP) / 2)
label("rep", "Metal2", 0.0, sum(Y_REP) / 2)

# CENTRE CHANNEL
# input common-mode damping, one bottom plate (mi) for both caps
for sign, net in ((-1, "inp"), (1, "inn")):
    capacitor(-12.4 if sign < 0 else 0.9, 44.0, 11.5)
    rect("TopMetal1", sign * 0.98, 44.08, sign * 11.32, Y_INPUT_CAP + 6.65)
    rect("TopMetal1", sign * 17.1, 33.0, sign * 19.0, Y_INPUT_CAP + 6.65)
    label(net, "TopMetal1", sign * 6.0, Y_INPUT_CAP + 3.5)
    resistor(-15.5 if sign < 0 else 15.0, 34.0, 0.5, 7.6)
    stack(sign * 18.05, 33.6, 0, 5)
    rect("Metal1", sign * 18.5, 33.3, sign * 15.02, 33.87)
    stack(sign * 15.25, 41.88, 0, 4, nx=1, ny=1)
resistor(-11.5, 38.0, 23.0, 0.5)
for u in (-9.0, -5.0, 5.0, 9.0):
    stack(u, 38.78, 0, 4, nx=1, ny=1)
rect("Metal5", -15.7, 38.4, 15.7, 44.0)
rect("Metal5", -0.3, 43.4, 0.3, 56.1)
stack(0.0, 37.72, 0, 2, nx=2, ny=1)
rect("Metal3", -2.0, 37.3, 2.0, Y_GND[1])

# CB base feed from vcb
for sign in (-1, 1):
    resistor(-27.0 if sign < 0 else 25.0, 83.0, 2.0, 1.5)
    rect("Metal2", sign * 27.0, Y_B2[0], sign * 24.5, 82.92)
    for u in (25.5, 26.5):
        vias(sign * u, 82.72, 0)
rect("Metal1", -26.98, 84.63, 26.98, 84.93)
label("vcb", "Metal1", 0.0, 84.78)

# output common-mode damping and its 4 pF block to gnd
for sign in (-1, 1):
    capacitor(-8.7 if sign < 0 else 0.6, 92.0, 8.1)
    rect("TopMetal1", sign * 0.95, 92.35, sign * 14.0, 99.75)
    rect("TopMetal1", sign * 11.05, 99.75, sign * 14.0, 106.93)
    for y in (94.0, 95.96):
        vias(sign * 12.5, y, 5)
    resistor(-12.25 if sign < 0 else 11.75, 103.0, 0.5, 2.7)
    stack(sign * 12.0, 102.72, 0, 4, nx=1, ny=1)
    rect("Metal5", sign * 12.45, 100.5, sign * 8.5, 102.95)
    stack(sign * 12.0, 105.98, 0, 5, nx=1, ny=1)
resistor(-7.25, 103.0, 14.5, 0.5)
for u in (-4.5, 4.5):
    stack(u, 102.72, 0, 4, nx=1, ny=1)
for u in (-5.5, 5.5):
    stack(u, 103.78, 0, 5, nx=1, ny=1)
rect("Metal5", -7.0, 100.5, 7.0, 102.95)
rect("TopMetal1", -7.0, 102.96, 7.0, 109.6)
capacitor(-26.0, 109.0, 52.0)
rect("Metal4", -2.0, Y_GND[0], 2.0, 108.95)
vias(0.0, 108.65, 3, 3, 1)

# BUS REPORT
print("RF buses, partial self-inductance 0.2 l [ln(2l/(w+t)) + 0.5] nH with l in mm and t the metal's thickness")
print(f"{'bus':24} {'metal':10} {'length um':>10} {'width um':>9} {'L pH':>7}")
for name, metal, length, width in buses:
    print(f"{name:24} {metal:10} {length:10.1f} {width:9.1f} {inductance_ph(length, width, THICKNESS[metal]):7.1f}")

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
