import os
import sys

import pya

CORE = "build/gds/pohsib_core.gds"
OUTPUT = "build/gds/pohsib.gds"
PIN_TABLE = "build/layout/pohsib_pins.tsv"

# pins in ip/pohsib.sp's order; ENB stays inside, between bias_enable and the core
PINS = ["VDD", "VSS", "EN", "RANGE", "OESNK0", "OESNK1", "OESNK2", "OESNK3", "OESRC0", "OESRC1",
        "TRIM0", "TRIM1", "TRIM2", "TRIM3", "TRIM4", "TRIM5", "TRIM6",
        "SNK0", "SNK1", "SNK2", "SNK3", "SRC0", "SRC1"]
OUTPUTS = ["SNK0", "SNK1", "SNK2", "SNK3", "SRC0", "SRC1"]

LAYER = {"poly": (5, 0), "cont": (6, 0), 1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0),
         "v1": (19, 0), "v2": (29, 0), "v3": (49, 0), "v4": (66, 0)}
PIN_DEPTH = 0.5
SPACE = 0.21

# the free corner right of the core's trim block, in the core's own um
INVERTER_X = 243.0
NMOS_Y = 2.0
PMOS_Y = 4.4
SPINE_X = 240.94


def fail(message):
    print(f"ERROR: {message}")
    sys.exit(1)


layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.read(CORE)
core = layout.cell("pohsib_core")
if core is None:
    fail(f"{CORE} holds no pohsib_core")
top = layout.create_cell("pohsib")

# the macro's lower left corner at the origin
outline = core.dbbox()
shift = pya.DVector(-outline.left, -outline.bottom)
top.insert(pya.DCellInstArray(core.cell_index(), pya.DTrans(shift)))
width, height = outline.width(), outline.height()


def layer(name, datatype=None):
    number, kind = LAYER[name]
    return layout.layer(number, kind if datatype is None else datatype)


def rect(name, x1, y1, x2, y2):
    """a box in the core's coordinates"""
    box = pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)).moved(shift)
    top.shapes(layer(name)).insert(box)
    return box


def square(name, x, y, size):
    return rect(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def stack(x, y, low, high):
    for metal in range(low, high + 1):
        square(metal, x, y, 0.4)
    for metal in range(low, high):
        square(f"v{metal}", x, y, 0.19)


def place(name, params, x, y):
    cell = layout.create_cell(name, "SG13_dev", params)
    if cell is None:
        fail(f"the kit's library has no {name}")
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(pya.DVector(x, y) + shift)))


def database(box):
    return pya.Region(box.to_itype(layout.dbu))


def flat(name):
    """the core's drawn shapes on one layer, in the macro's coordinates"""
    region = pya.Region(core.begin_shapes_rec(layer(name)))
    return region.moved(round(shift.x / layout.dbu), round(shift.y / layout.dbu))


def free(x, y, low, high):
    """no shape of the core on the metals from low to high within the spacing of a stacked
    via at (x, y), core coordinates"""
    keep = pya.DBox(x - 0.2 - SPACE, y - 0.2 - SPACE, x + 0.2 + SPACE, y + 0.2 + SPACE).moved(shift)
    return all((metals[metal] & database(keep)).is_empty() for metal in range(low, high + 1))


metals = {metal: flat(metal) for metal in (1, 2, 3, 4, 5)}

# the core's port texts, which sit on its rails and tracks
texts = {}
for metal in (1, 2, 3):
    for shape in core.shapes(layer(metal, 25)).each():
        if shape.is_text():
            texts[shape.text.string] = (metal, shape.text.trans.disp.to_dtype(layout.dbu))
for name in ("VDD", "VSS", "EN", "ENB"):
    if name not in texts:
        fail(f"the core has no port {name}")
RAIL_Y, TIE_Y, EN_Y, ENB_Y = (texts[name][1].y for name in ("VSS", "VDD", "EN", "ENB"))

# bias_enable in the corner right of the trim block, the NMOS on the substrate below the
# core's n-well and the PMOS inside it, their gates joined by one poly strip
x = INVERTER_X
place("nmosHV", {"w": "1u", "l": "0.45u", "ng": 1}, x, NMOS_Y)
place("pmosHV", {"w": "2u", "l": "0.4u", "ng": 1}, x, PMOS_Y)
rect("poly", x + 0.34, NMOS_Y + 0.9, x + 0.74, PMOS_Y + 0.1)
rect("poly", x - 0.45, 3.45, x + 0.74, 3.85)
square("poly", x - 0.25, 3.65, 0.36)
square("cont", x - 0.25, 3.65, 0.16)
square(1, x - 0.25, 3.65, 0.32)
stack(x - 0.25, 3.65, 1, 3)
rect(3, x - 0.35, 3.65, x - 0.15, EN_Y)
stack(x - 0.25, EN_Y, 2, 3)

# sources to the rails, drains joined and up to ENB
rect(1, x + 0.07, RAIL_Y, x + 0.23, NMOS_Y + 0.5)
rect(1, SPINE_X - 0.15, PMOS_Y + 1.35, x + 0.23, PMOS_Y + 1.65)
rect(1, x + 0.85, NMOS_Y + 0.5, x + 1.06, PMOS_Y + 0.5)
stack(x + 1.35, PMOS_Y + 0.3, 1, 3)
rect(1, x + 0.85, PMOS_Y + 0.1, x + 1.35, PMOS_Y + 0.5)
rect(3, x + 1.25, PMOS_Y + 0.3, x + 1.45, ENB_Y)
stack(x + 1.35, ENB_Y, 2, 3)

# VDD and VSS straps on Metal5 along the long sides, stitched down to the core's rails
# wherever its own metal leaves room for a stacked via
straps = {"VSS": (0.0, 1.5), "VDD": (63.0, height)}
stitches = {"VSS": [], "VDD": []}
for net, y in (("VSS", RAIL_Y), ("VDD", TIE_Y)):
    candidate = outline.left + 1.0
    while candidate < outline.right - 1.0:
        if free(candidate, y, 2, 5):
            stack(candidate, y, 1, 5)
            stitches[net].append(candidate)
            candidate += 10.0
        else:
            candidate += 0.1
    if len(stitches[net]) < 4:
        fail(f"only {len(stitches[net])} stitches reach {net}")
for net, (low, high) in straps.items():
    top.shapes(layer(5)).insert(pya.DBox(0, low, width, high))

# pins where the core's port labels meet its edge, as pin shapes and texts on datatype 2,
# which Magic reads as ports; VDD and VSS get a short pin at the left end of their straps
sides, boxes = {}, {}
for name in PINS:
    if name in ("VDD", "VSS"):
        low, high = straps[name]
        box = pya.DBox(0, low, 2.0, high)
        metal = 5
    else:
        if name not in texts:
            fail(f"the core has no port {name}")
        metal, point = texts[name]
        point += shift
        edge = 0.0 if point.x < width / 2 else width
        sides[name] = "left" if edge == 0.0 else "right"
        wire = metals[metal].interacting(database(pya.DBox(point, point).enlarged(0.005, 0.005)))
        inner = PIN_DEPTH if edge == 0.0 else width - PIN_DEPTH
        piece = (wire & database(pya.DBox(edge, 0, inner, height))).merged()
        if piece.count() != 1:
            fail(f"pin {name} meets the edge in {piece.count()} pieces")
        box = piece.bbox().to_dtype(layout.dbu)
    boxes[name] = (metal, box)


def text_point(name):
    """a point of the pin's shape that no other pin's shape comes near, since Magic takes the
    port of any pin shape under its cursor box and the Metal2 and Metal3 pins interleave"""
    metal, box = boxes[name]
    x = box.left + 0.05 if box.left == 0.0 else box.right - 0.05
    y = box.bottom + 0.02
    while y < box.top - 0.02:
        probe = pya.DBox(x - 0.02, y - 0.02, x + 0.02, y + 0.02)
        if not any(other.overlaps(probe) for key, (_, other) in boxes.items() if key != name):
            return pya.DVector(x, y)
        y += 0.005
    fail(f"no free point for the text of {name}")


table = []
for name, (metal, box) in boxes.items():
    at = text_point(name)
    top.shapes(layer(metal, 2)).insert(box)
    top.shapes(layer(metal, 2)).insert(pya.DText(name, pya.DTrans(at)))
    side = sides.get(name, "bottom" if name == "VSS" else "top")
    kind = "output" if name in OUTPUTS else "inout" if name in ("VDD", "VSS") else "input"
    table.append(f"{name}\t{kind}\t{side}\tMetal{metal}\t{at.x:.3f}\t{at.y:.3f}\t"
                 f"{box.left:.3f}\t{box.bottom:.3f}\t{box.right:.3f}\t{box.top:.3f}")

# inputs on one side and outputs on the other
wrong = [name for name, side in sides.items() if (side == "left") != (name in OUTPUTS)]
if wrong:
    fail(f"pins on the wrong side: {wrong}")

if len(layout.top_cells()) != 1:
    fail(f"top cells: {[cell.name for cell in layout.top_cells()]}")
os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
os.makedirs(os.path.dirname(PIN_TABLE), exist_ok=True)
with open(PIN_TABLE, "w") as stream:
    stream.write("pin\tdirection\tside\tlayer\tx\ty\tleft\tbottom\tright\ttop\n")
    stream.write("\n".join(table) + "\n")
box = top.dbbox()
print(f"pohsib {box.width():.1f} x {box.height():.1f} um, {box.area() / 1e6:.4f} mm2, "
      f"{len(stitches['VDD'])} VDD and {len(stitches['VSS'])} VSS stitches")
