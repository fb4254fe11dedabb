# sensor_core layout

import os
import re
import sys

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

GDS_LAYERS = {
    "dnwell": (64, 18), "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44),
    "poly": (66, 20), "licon": (66, 44), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via1": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20),
    "hvi": (75, 20), "lvtn": (125, 44), "hvntm": (125, 20),
    "met1_label": (68, 5), "met2_label": (69, 5),
    "met1_pin": (68, 16), "met2_pin": (69, 16),
}

PITCH = 1.29          # finger pitch of a 1 um gate with contacted source and drain
FINGERS_PER_ROW = 30  # fold of the stack devices and MB2
PAIR_PITCH = 3.45     # two rows sharing one gate contact row
WELL_GAP = 0.45       # diffusion and tap to the pocket edge
DIVIDER_PITCH = 5.3

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("sensor_core")
layers = {name: layout.layer(*pair) for name, pair in GDS_LAYERS.items()}
regions = {name: db.Region() for name in GDS_LAYERS}
pockets = []
met3_verticals = []


def um(value):
    return int(round(value * 1000))


def rect(name, x1, y1, x2, y2):
    regions[name].insert(db.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2))))


def square(name, x, y, size):
    rect(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def label(name, layer, x, y):
    top.shapes(layers[layer + "_label"]).insert(db.Text(name, db.Trans(um(x), um(y))))
    square(layer + "_pin", x, y, 0.14)


def top_stack_fingers():
    text = open(os.path.join(ROOT, "analog", "stv_gen.spice")).read()
    found = re.search(r"^XMS16\b.*\bnf=(\d+)", text, re.M)
    if not found:
        sys.exit("stv_gen.spice: no finger count on XMS16")
    return int(found.group(1))


# contacted column of a source or drain, li from y0 to y0 + 1
def sd_column(cx, y0):
    for offset in (0.16, 0.67):
        rect("licon", cx - 0.085, y0 + offset, cx + 0.085, y0 + offset + 0.17)
    rect("li", cx - 0.085, y0 + 0.08, cx + 0.085, y0 + 0.92)


def stub(cx, y_bottom, y_top, mcon_y, via_y=None):
    rect("met1", cx - 0.13, y_bottom, cx + 0.13, y_top)
    square("mcon", cx, mcon_y, 0.17)
    if via_y is not None:
        square("via1", cx, via_y, 0.15)


def via_stack(x, y, low, high=3):
    names = ["met1", "met2", "met3", "met4"]
    pads = {"met1": 0.4, "met2": 0.4, "met3": 0.5, "met4": 0.5}
    cuts = {1: ("via1", 0.15), 2: ("via2", 0.2), 3: ("via3", 0.2)}
    for level in range(low, high + 1):
        square(names[level - 1], x, y, pads[names[level - 1]])
    for level in range(low, high):
        square(cuts[level][0], x, y, cuts[level][1])


# one net from a to b: met3 up or down to a met4 track, across, and back on met3
def route(a, b, track_y):
    (ax, ay, alow), (bx, by, blow) = a, b
    via_stack(ax, ay, alow)
    via_stack(bx, by, blow)
    for x, y in ((ax, ay), (bx, by)):
        rect("met3", x - 0.2, y, x + 0.2, track_y)
        met3_verticals.append((x, min(y, track_y), max(y, track_y)))
        via_stack(x, track_y, 3, 4)
    rect("met4", ax - 0.25, track_y - 0.2, bx + 0.25, track_y + 0.2)


# row of 1 um x 1 um nfet fingers; gate contacts above or below the diffusion
def finger_row(x0, y0, fingers, contact_above):
    rect("diff", x0, y0, x0 + fingers * PITCH + 0.29, y0 + 1.0)
    for finger in range(fingers):
        px = x0 + 0.29 + finger * PITCH
        if contact_above:
            rect("poly", px, y0 - 0.13, px + 1.0, y0 + 1.44)
        else:
            rect("poly", px, y0 - 0.44, px + 1.0, y0 + 1.13)
    for column in range(fingers + 1):
        sd_column(x0 + 0.145 + column * PITCH, y0)
    return [x0 + 0.145 + column * PITCH for column in range(fingers + 1)]


# gate contacts of one row of fingers, li strip from x_start to the last finger
def gate_contacts(x0, y_strip, fingers, x_start):
    for finger in range(fingers):
        square("licon", x0 + 0.79 + finger * PITCH, y_strip + 0.085, 0.17)
    rect("npc", x0 + 0.19, y_strip - 0.1, x0 + fingers * PITCH + 0.1, y_strip + 0.27)
    rect("li", x_start, y_strip, x0 + fingers * PITCH + 0.1, y_strip + 0.17)


def pocket(x1, y1, x2, y2):
    pockets.append(db.Box(um(x1), um(y1), um(x2), um(y2)))


# a device folded into rows inside its own pocket, body on its source
# A tap strip under each pair of rows keeps every n-diffusion within the latch-up distance of a p-tap.
def pocket_device(x0, y0, fingers):
    count = -(-fingers // FINGERS_PER_ROW)
    rows = [fingers // count + (1 if index < fingers % count else 0) for index in range(count)]
    width = rows[0] * PITCH + 0.29
    top_y = y0
    diff_top = y0
    for index, count in enumerate(rows):
        pair_y = y0 + (index // 2) * PAIR_PITCH
        above = index % 2 == 0
        row_y = pair_y if above else pair_y + 1.55
        columns = finger_row(x0, row_y, count, above)
        if above:
            gate_contacts(x0, pair_y + 1.19, count, x0 - 1.6)
            square("mcon", x0 - 1.45, pair_y + 1.275, 0.17)
            body_tap(x0, pair_y - 0.6, width, columns[::2])
        top_y = max(top_y, row_y + (1.44 if above else 1.13))
        diff_top = max(diff_top, row_y + 1.0)
        last_source = x0
        for column, cx in enumerate(columns):
            if column % 2 == 1:
                stub(cx, row_y + 0.59, row_y + 0.95, row_y + 0.77, row_y + 0.77)
            elif above:
                stub(cx, row_y - 0.35, row_y + 0.41, row_y + 0.23, row_y + 0.23)
                last_source = cx
            else:
                stub(cx, row_y + 0.05, row_y + 0.41, row_y + 0.23, row_y + 0.23)
                last_source = cx
        rect("met2", x0 - 2.4, row_y + 0.1, last_source + 0.2, row_y + 0.36)
        if count > 1:
            rect("met2", columns[1] - 0.2, row_y + 0.64, x0 + width + 1.4, row_y + 0.9)
    rect("nsdm", x0 - 0.125, y0 - 0.125, x0 + width + 0.125, diff_top + 0.125)
    pocket(x0 - WELL_GAP, y0 - 0.6 - WELL_GAP, x0 + width + WELL_GAP, top_y + WELL_GAP)
    return width, top_y, diff_top


def body_tap(x0, y, width, sources):
    rect("tap", x0 - 0.2, y, x0 + width + 0.2, y + 0.3)
    rect("psdm", x0 - 0.325, y - 0.125, x0 + width + 0.325, y + 0.425)
    rect("li", x0 - 0.1, y + 0.065, x0 + width + 0.1, y + 0.235)
    rect("met1", x0 - 0.1, y + 0.02, x0 + width + 0.1, y + 0.28)
    for cx in sources:
        square("licon", cx, y + 0.15, 0.17)
        square("mcon", cx, y + 0.15, 0.17)


def stack_spines(x0, y0, width, diff_top, gate_top):
    rect("met2", x0 - 2.4, y0, x0 - 2.0, diff_top)
    rect("met2", x0 + width + 1.0, y0, x0 + width + 1.4, diff_top)
    rect("met1", x0 - 1.6, y0 + 1.0, x0 - 1.3, gate_top)


# one diode-connected native stage, body on its source
def divider_stage(x0, y0):
    rect("diff", x0, y0, x0 + 2.58, y0 + 1.0)
    rect("poly", x0 + 0.29, y0 - 0.13, x0 + 2.29, y0 + 1.44)
    for cx in (x0 + 0.145, x0 + 2.435):
        sd_column(cx, y0)
    for gx in (x0 + 0.9, x0 + 1.51):
        rect("licon", gx, y0 + 1.19, gx + 0.17, y0 + 1.36)
    rect("npc", x0 + 0.39, y0 + 1.09, x0 + 2.19, y0 + 1.46)
    rect("li", x0 + 0.8, y0 + 1.19, x0 + 2.52, y0 + 1.36)
    rect("li", x0 + 2.35, y0 + 0.08, x0 + 2.52, y0 + 1.36)
    rect("tap", x0 - 0.8, y0, x0 - 0.46, y0 + 1.0)
    rect("psdm", x0 - 0.925, y0 - 0.125, x0 - 0.335, y0 + 1.125)
    for offset in (0.16, 0.67):
        rect("licon", x0 - 0.715, y0 + offset, x0 - 0.545, y0 + offset + 0.17)
    rect("li", x0 - 0.715, y0 + 0.08, x0 + 0.23, y0 + 0.92)
    rect("nsdm", x0 - 0.125, y0 - 0.125, x0 + 2.705, y0 + 1.125)
    rect("lvtn", x0 + 0.11, y0 - 0.18, x0 + 2.47, y0 + 1.18)
    rect("hvntm", x0 - 0.185, y0 - 0.185, x0 + 2.765, y0 + 1.185)
    for cx in (x0 + 0.145, x0 + 2.435):
        square("mcon", cx, y0 + 0.505, 0.17)
        rect("met1", cx - 0.13, y0 + 0.36, cx + 0.13, y0 + 0.65)
    pocket(x0 - 0.8 - WELL_GAP, y0 - WELL_GAP, x0 + 2.58 + WELL_GAP, y0 + 1.9)


def ntap_strip(x1, x2, y):
    rect("tap", x1, y, x2, y + 0.34)
    rect("nsdm", x1 - 0.125, y - 0.125, x2 + 0.125, y + 0.465)
    rect("li", x1, y + 0.085, x2, y + 0.255)
    x = x1 + 0.2
    while x + 0.17 < x2 - 0.2:
        rect("licon", x, y + 0.085, x + 0.17, y + 0.255)
        rect("mcon", x, y + 0.085, x + 0.17, y + 0.255)
        x += 0.5
    rect("met1", x1, y + 0.02, x2, y + 0.32)


def deep_well(x1, y1, x2, y2, holes):
    rect("dnwell", x1, y1, x2, y2)
    well = db.Region(db.Box(um(x1 - 0.4), um(y1 - 0.4), um(x2 + 0.4), um(y2 + 0.4)))
    regions["nwell"].insert(well - db.Region(holes))


# M1 and M2 finger by finger, ABBA, dummies at both ends
pair_x = 8.0
pair_fingers = 420
columns = finger_row(pair_x, 0.0, pair_fingers, True)
gate_contacts(pair_x, 1.19, pair_fingers, pair_x + 0.19)
pair_end = pair_x + pair_fingers * PITCH + 0.29
for column, cx in enumerate(columns):
    if column % 2 == 1:
        stub(cx, -0.7, 0.41, 0.23)
    elif column % 4 == 0:
        stub(cx, 0.45, 0.81, 0.63, 0.63)
    else:
        stub(cx, 0.6, 1.21, 0.77, 1.03)
rect("met2", columns[0] - 0.2, 0.5, pair_end + 3.0, 0.76)
rect("met2", pair_x - 4.0, 0.9, columns[-2] + 0.2, 1.16)
for finger in range(5, pair_fingers, 10):
    gx = pair_x + 0.79 + finger * PITCH
    rect("met1", gx - 0.13, 1.13, gx + 0.13, 1.9)
    square("mcon", gx, 1.275, 0.17)
rect("met1", pair_x, 1.6, pair_end, 1.9)

for dummy_x in (pair_x - 0.27 - 1.58, pair_end + 0.27):
    dummy_columns = finger_row(dummy_x, 0.0, 1, True)
    square("licon", dummy_x + 0.79, 1.275, 0.17)
    rect("npc", dummy_x + 0.19, 1.09, dummy_x + 1.39, 1.46)
    outer = dummy_columns[0] if dummy_x < pair_x else dummy_columns[1]
    rect("li", min(outer, dummy_x + 0.79) - 0.165, 1.19, max(outer, dummy_x + 0.79) + 0.165, 1.36)
    rect("li", outer - 0.085, 0.08, outer + 0.085, 1.36)
    for cx in dummy_columns:
        stub(cx, -0.7, 0.41, 0.23)
row_left = pair_x - 2.5
row_right = pair_end + 2.5
rect("nsdm", row_left + 0.5, -0.125, row_right - 0.5, 1.125)

# substrate tap under the pair, on VSS
rect("tap", row_left, -0.9, row_right, -0.6)
rect("psdm", row_left - 0.125, -1.025, row_right + 0.125, -0.475)
rect("li", row_left, -0.835, row_right, -0.665)
x = row_left + 0.2
while x < row_right - 0.4:
    rect("licon", x, -0.835, x + 0.17, -0.665)
    x += 0.6
for cx in columns[1::2]:
    square("mcon", cx, -0.75, 0.17)
rect("met1", row_left, -0.9, row_right, -0.6)

# stack and MB2, one pocket a device, in one deep n-well
stack_y = 14.0
fingers = [210] * 15 + [top_stack_fingers()]
mb2_x = 4.0
tallest = 0.0
shapes = []
x0 = mb2_x
stack_x = []
for count in [210] + fingers:
    w, top_y, diff_top = pocket_device(x0, stack_y, count)
    shapes.append((x0, w, diff_top))
    tallest = max(tallest, top_y)
    x0 += w + 3.4 + (4.0 if not stack_x and len(shapes) == 1 else 0.0)
    stack_x.append(x0)
stack_x = stack_x[:16]
width = shapes[1][1]
gate_y = tallest + 1.5
for x0, w, top_y in shapes:
    stack_spines(x0, stack_y, w, top_y, gate_y + 0.2)
stack_holes = pockets[:]
stack_left = mb2_x - 2.6 - 4.5
stack_right = stack_x[-1] + shapes[-1][1] + WELL_GAP + 1.1
ntap_strip(stack_left + 0.7, stack_right - 0.7, stack_y - 3.2)
deep_well(stack_left, stack_y - 3.9, stack_right, tallest + WELL_GAP + 1.1, stack_holes)

# divider, one pocket a stage, in one deep n-well
divider_x = 153.6
divider_y = gate_y + 25.0
for stage in range(50):
    divider_stage(divider_x + stage * DIVIDER_PITCH, divider_y)
divider_holes = pockets[len(stack_holes):]
for stage in range(49):
    x_from = divider_x + stage * DIVIDER_PITCH + 2.435
    rect("met1", x_from, divider_y + 0.36, x_from + DIVIDER_PITCH - 2.29, divider_y + 0.65)
rect("met1", divider_x - 2.0, divider_y + 0.36, divider_x + 0.275, divider_y + 0.65)
last_drain = divider_x + 49 * DIVIDER_PITCH + 2.435
rect("met1", last_drain, divider_y + 0.36, last_drain + 2.6, divider_y + 0.65)
divider_left = divider_x - 1.25 - 1.1 - 3.0
divider_right = last_drain + 0.6 + WELL_GAP + 1.1 + 2.0
divider_top = max(hole.top for hole in divider_holes) * layout.dbu
ntap_y = divider_top + 1.5
rect("hvi", divider_left - 1.0, divider_y - 2.6, divider_right + 1.0, ntap_y + 2.1)
ntap_strip(divider_left + 0.7, divider_right - 0.7, ntap_y)
deep_well(divider_left, divider_y - 1.6, divider_right, ntap_y + 1.1, divider_holes)


def tap_point(k):
    if k == 0:
        return divider_x - 1.6, divider_y + 0.505
    if k == 50:
        return last_drain + 2.2, divider_y + 0.505
    return divider_x + (k - 1) * DIVIDER_PITCH + 3.94, divider_y + 0.505


# routes between the groups
track = gate_y + 3.0
for index, x0 in enumerate(stack_x):
    tx, ty = tap_point(31 + index)
    route((x0 - 1.45, gate_y, 1), (tx, ty, 1), track)
    track += 0.8
tx, ty = tap_point(50)
route((mb2_x - 1.45, gate_y, 1), (tx, ty, 1), track)
track += 0.8
tx, ty = tap_point(30)
route((stack_x[1] + 20.0, 1.75, 1), (tx, ty, 1), track)
track += 0.8
tx, ty = tap_point(0)
route((stack_x[3] + 20.0, -0.75, 1), (tx, ty, 1), track)
track += 0.8
route((stack_left + 1.0, stack_y - 3.03, 1), (divider_left + 1.0, ntap_y + 0.17, 1), track)
route((pair_end + 2.7, 0.63, 2), (stack_x[0] - 2.2, stack_y + 0.2, 2), 5.0)
route((pair_x - 3.6, 1.03, 2), (mb2_x - 2.2, stack_y + 0.2, 2), 6.0)

# inner nets that benches probe and that the pocket extraction traces
for k in range(1, 50):
    if k != 47:
        label("T%d" % k, "met1", tap_point(k)[0] - 0.6, divider_y + 0.505)
for index, x0 in enumerate(stack_x):
    label("xstv_S%d" % (index + 1), "met2", x0 - 2.2, stack_y + 0.5)
label("xatv_D2", "met2", mb2_x - 2.2, stack_y + 0.5)

# ports
label("VSS", "met1", row_left + 1.0, -0.75)
label("VDDA", "met1", stack_left + 2.0, stack_y - 3.03)
label("VREF", "met1", last_drain + 1.5, divider_y + 0.505)
label("VREF2", "met1", tap_point(47)[0], divider_y + 0.505)
label("I1", "met2", stack_x[-1] + shapes[-1][1] + 1.2, stack_y + 0.5)
label("I2", "met2", mb2_x + width + 1.2, stack_y + 0.5)

# met3 verticals of different nets must keep apart
for i, (xa, ya1, ya2) in enumerate(met3_verticals):
    for xb, yb1, yb2 in met3_verticals[i + 1:]:
        if abs(xa - xb) < 1.0 and min(ya2, yb2) > max(ya1, yb1) and abs(xa - xb) > 1e-6:
            sys.exit("met3 verticals too close at x = %.2f and %.2f" % (xa, xb))

for name, region in regions.items():
    if name.endswith("_pin") or len(region) == 0:
        top.shapes(layers[name]).insert(region)
    else:
        top.shapes(layers[name]).insert(region.merged())

output = sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, "build", "layout", "sensor_core.gds")
os.makedirs(os.path.dirname(output), exist_ok=True)
layout.write(output)
print("sensor_core: wrote %s, %.1f x %.1f um, %d pockets" % (
    output, top.dbbox().width(), top.dbbox().height(), len(pockets)))
