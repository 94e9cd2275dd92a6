import math
import os
import sys

import pya

OUTPUT = "build/gds/pohsib_core.gds"

# unit order along the arrays, left to right

PMOS_DRAIN = {"MP1": "PG", "MP2": "X", "MP3": "NC", "SRC0s": "QS0", "SRC0f": "QF0",
              "SRC1s": "QS1", "SRC1f": "QF1", "T6": "T6", "T5": "T5", "T4": "T4", "DP": "VDD"}
PMOS_ROW = """
DP
SRC1f SRC0f MP3   MP2   SRC0f MP1   MP3   SRC1f MP2   T6    SRC1f MP3   MP2
SRC0f MP1   MP3   SRC1f MP2   T6    SRC1f MP3   MP2   SRC0f MP1   T5    SRC0s
T4
SRC1s T5    MP1   SRC0f MP2   MP3   SRC1f T6    MP2   SRC0f MP3   MP1   SRC0f
MP2   MP3   SRC0f T6    MP2   SRC1f MP3   MP1   SRC0f MP2   MP3   SRC1f SRC1f
DP
""".split()

NMOS_DRAIN = {"MND": "NGD", "DN": "VSS"}
NMOS_DRAIN.update({f"SNK{k}s": f"DS{k}" for k in range(4)})
NMOS_DRAIN.update({f"SNK{k}f": f"DF{k}" for k in range(4)})
NMOS_ROW = """
DN
MND   SNK3f SNK1f SNK2f SNK0f MND   SNK3f SNK1f SNK2f SNK0f MND   SNK3f SNK1f
SNK2f SNK0f MND   SNK2f SNK0f SNK3f SNK1f MND   SNK0f SNK2f SNK2s SNK0s
SNK1s SNK3s SNK3f SNK1f MND   SNK0f SNK2f SNK1f SNK3f MND   SNK1f SNK3f SNK0f
SNK2f MND   SNK1f SNK3f SNK0f SNK2f MND   SNK1f SNK3f SNK0f SNK2f MND
DN
""".split()

# units in each group
UNITS = {"MP1": 6, "MP2": 10, "MP3": 10, "SRC0": 10, "SRC1": 10, "T6": 4, "T5": 2, "T4": 1,
         "MND": 10, "SNK0": 10, "SNK1": 10, "SNK2": 10, "SNK3": 10}

# Metal2 tracks, counted upwards from the one next to the NMOS array; two nets may share
# a track where their extents stay apart, and the T tracks above PG pack closer than the
# pitch, the highest landing on the drain contacts of the PMOS row
TRACK = {
    "NGD": -1, "VSS": 0, "DF3": 2, "DS3": 3, "DF2": 5, "DS2": 6, "DF1": 8, "DS1": 9,
    "DF0": 11, "DS0": 12, "QF1": 14, "QS1": 15, "QF0": 17, "QS0": 18, "X": 20, "VDD": 21, "PG": 22,
    "NG": 2, "S": 3, "ENB": 4, "EN": 5, "S3": 6, "VB": 7, "NC": 19,
    "QR0": 19, "SRC0": 20, "OESRCB0": 21, "OESRC0": 22,
    "OESRC1": 24, "OESRCB1": 25, "SRC1": 26, "QR1": 27, "RANGEB": 28, "RANGE": 29,
    "DR0": 1, "DR1": 0, "DR2": -1, "DR3": -2, "SNK0": -4, "OESNK0": -5, "SNK1": -7, "OESNK1": -8,
    "SNK2": -10, "OESNK2": -11, "SNK3": -13, "OESNK3": -14,
    "RANGED": -16, "CNQ0": -17, "CNQ1": -18,
    "DRR_1": 30, "XINR_1": -35, "XINQ0_1": -36, "XINQ1_1": -37, "CNQ0_1": 30, "CNQ1_1": 31, "CNQ0_2": -35,
    "CNQ1_2": -36,
    "T0": 8, "T1": 9, "T2": 10, "T3": 11, "T6": 23, "T5": 23.75, "T4": 24.5, "TRIM6": 35,
}
TRACK.update({f"TB{k}": 12 + k for k in range(6)})
for k in range(4):
    TRACK.update({f"OESNKB{k}": -19 - 4 * k, f"OESNKD{k}": -20 - 4 * k, f"CNS{k}": -21 - 4 * k,
                  f"DRS{k}_1": 31 + k % 2, f"CNS{k}_2": 33 + k % 2, f"CNS{k}_1": -37 - k % 2})

# the tracks from NC up stand 0.22 um higher, which makes room for a narrow VSS shield between
# QS0 and NC, because NC follows VDD and coupled 6.7 fF of supply ripple into source 0
NC_GAP = 0.22 / 0.7
TRACK.update({net: track + NC_GAP for net, track in TRACK.items() if track >= 19})

# shield tracks between the nets of different outputs, each as long as the nets it
# separates, with the place of its tie: the right end of the array, the gap between the
# two rows of switches (from there on alone, where its track serves other nets further
# left), or the gap on the left of a bottom switch; each shield sits on the
# rail that its outputs' pins follow (VDD beside the sinks, VSS beside the sources), so
# supply ripple draws no current through it, and the sinks meet the sources across a pair
# of narrow shields, one on each rail
SHIELD = {
    1: ("VDD", "gap", ["VSS", "DF3"]),
    4: ("VDD", "switches", ["DS3", "DF2"]), 7: ("VDD", "switches", ["DS2", "DF1"]),
    10: ("VDD", "switches", ["DS1", "DF0"]),
    12.657: ("VDD", "switches", ["DS0", "QF1"], 0.2), 13.343: ("VSS", "array", ["DS0", "QF1"], 0.2),
    16: ("VSS", "array", ["QS1", "QF0"]), 18 + 0.657: ("VSS", "array", ["QS0", "NC"], 0.2),
    23 + NC_GAP: ("VDD", "switches", ["QR0", "SRC0", "OESRCB0", "OESRC0", "OESRC1", "OESRCB1", "SRC1", "QR1"]),
    -3: ("VDD", "switches", ["DR1", "DR2", "DR3", "SNK0", "OESNK0"]),
    -6: ("VDD", "XSWF0", ["SNK0", "OESNK0", "SNK1", "OESNK1"]),
    -9: ("VDD", "XSWF1", ["SNK1", "OESNK1", "SNK2", "OESNK2"]),
    -12: ("VDD", "XSWF2", ["SNK2", "OESNK2", "SNK3", "OESNK3"]),
}
# between the drivers of different sinks, since a driver's falling edge coupled into the
# next driver's gate through their parallel tracks
for k in range(3):
    SHIELD[-22 - 4 * k] = ("VSS", "switches", [f"CNS{k}", f"OESNKB{k + 1}"])

# outputs leave on the left beside their switches and every input enters on the right; the
# output enables and RANGE cross the core on Metal4 over the n-well tie, where the macro's
# VDD stitches leave a gap, and end on Metal3 at the right edge, as does TRIM6, whose track
# meets the loop's gate contacts on its way right
PORTS_LEFT = ["SNK0", "SNK1", "SNK2", "SNK3", "SRC0", "SRC1"]
PORTS_RIGHT = ["EN", "ENB"] + [f"TRIM{k}" for k in range(6)]
CROSSING = ["TRIM6", "OESNK0", "OESNK1", "OESNK2", "OESNK3", "OESRC0", "OESRC1", "RANGE"]
CROSSING_Y = [-2.69, -2.18, -1.67, -1.16, -0.65, -0.14, 1.14, 1.65]

# devices beside the arrays: name, PCell, w, l, fingers, devices in series, column nets
# from the left, gate; the top rows hang from the n-well tie, the bottom rows stand on a
# substrate tie
LOOP_TOP = [
    ("XMPU4", "pmosHV", 0.3, 10, 1, 1, ["S3", "S"], "ENB"),
    ("XMPU", "pmosHV", 0.3, 10, 1, 3, ["VDD", "S1", "S2", "S3"], "VSS"),
    ("XCLPG", "pmosHV", 0.3, 4, 1, 1, ["VDD", "PG"], "EN"),
    ("XMS", "pmosHV", 0.3, 1.05, 1, 1, ["VDD", "NG"], "PG"),
    ("XMC", "pmosHV", 10, 1, 4, 1, ["NGD", "NC", "NGD", "NC", "NGD"], "VB"),
    ("XMBP", "pmosHV", 1, 0.4, 1, 1, ["VDD", "VB"], "EN"),
    ("XMB", "pmosHV", 0.3, 10, 1, 3, ["VDD", "VB1", "VB2", "VB"], "VB"),
]
LOOP_BOTTOM = [
    ("XCLNGD", "nmosHV", 0.3, 2, 1, 1, ["VSS", "NGD"], "ENB"),
    ("XMN1", "nmosHV", 20, 1, 4, 1, ["VSS", "X", "VSS", "X", "VSS"], "NG"),
    ("XMN2", "nmosHV", 20, 1, 4, 1, ["NG", "PG", "NG", "PG", "NG"], "X"),
    ("XCLX", "nmosHV", 1, 0.45, 1, 1, ["VSS", "X"], "ENB"),
    ("XCLNG", "nmosHV", 1, 0.45, 1, 1, ["VSS", "NG"], "ENB"),
    ("XMOFF", "nmosHV", 10, 2, 2, 1, ["VSS", "S", "VSS"], "NG"),
    ("XMCL", "nmosHV", 1, 0.45, 1, 1, ["VSS", "S"], "ENB"),
    ("XMINJ", "nmosHV", 0.5, 2, 1, 1, ["NG", "PG"], "S"),
    ("XMBN", "nmosHV", 2, 4, 1, 1, ["VSS", "VB"], "NG"),
    ("XMCC", "nmosHV", 1, 0.45, 1, 1, ["VSS", "NC"], "ENB"),
    ("XMBK", "nmosHV", 1, 0.45, 1, 1, ["VSS", "VB"], "S"),
]
RESISTOR_STRIPS = 8
RESISTOR = {"w": "1u", "l": "44u", "b": 0}
CAPACITOR = {"w": "10u", "l": "10u"}

SWITCH_TOP = [
    ("XSWQS0", "pmosHV", 1, 0.4, 1, 1, ["QS0", "SRC0"], "OESRCB0"),
    ("XSWQR0", "pmosHV", 2, 0.4, 1, 1, ["QF0", "QR0"], "RANGEB"),
    ("XSWQF0", "pmosHV", 2, 0.4, 1, 1, ["QR0", "SRC0"], "OESRCB0"),
    ("XSWQS1", "pmosHV", 1, 0.4, 1, 1, ["QS1", "SRC1"], "OESRCB1"),
    ("XSWQR1", "pmosHV", 2, 0.4, 1, 1, ["QF1", "QR1"], "RANGEB"),
    ("XSWQF1", "pmosHV", 2, 0.4, 1, 1, ["QR1", "SRC1"], "OESRCB1"),

    ("XINR_P", "pmosHV", 2, 0.4, 1, 1, ["VDD", "RANGEB"], "RANGE"),
    ("XINQ0_P", "pmosHV", 2, 0.4, 1, 1, ["VDD", "OESRCB0"], "OESRC0"),
    ("XINQ1_P", "pmosHV", 2, 0.4, 1, 1, ["VDD", "OESRCB1"], "OESRC1"),
]

# switch drivers and charge cancellation, PMOS above and NMOS below, one output after the
# other from the array; their bias gates (PG, NGD) reach Metal5 straps, not tracks
CANCEL_TOP = [
    ("XDRR_B", "pmosHV", 1, 1, 1, 1, ["VDD", "DRR_1"], "PG"),
    ("XDRR_E", "pmosHV", 1, 0.4, 1, 1, ["VDD", "DRR_1"], "EN"),
    ("XDRR_P", "pmosHV", 2, 0.4, 1, 1, ["DRR_1", "RANGED"], "RANGEB"),
]
CANCEL_BOTTOM = [("XDRR_N", "nmosHV", 0.3, 4, 1, 1, ["VSS", "RANGED"], "RANGEB")]
CANCEL_TOP_FAR = []
for k in range(4):
    (CANCEL_TOP if k < 2 else CANCEL_TOP_FAR).extend([
        (f"XINS{k}_P", "pmosHV", 2, 0.4, 1, 1, ["VDD", f"OESNKB{k}"], f"OESNK{k}"),
        (f"XDRS{k}_B", "pmosHV", 1, 1, 1, 1, ["VDD", f"DRS{k}_1"], "PG"),
        (f"XDRS{k}_E", "pmosHV", 1, 0.4, 1, 1, ["VDD", f"DRS{k}_1"], "EN"),
        (f"XDRS{k}_P", "pmosHV", 2, 0.4, 1, 1, [f"DRS{k}_1", f"OESNKD{k}"], f"OESNKB{k}"),
        (f"XCNS{k}_B", "pmosHV", 0.3, 1, 1, 1, ["VDD", f"CNS{k}_2"], "PG"),
        (f"XCNS{k}_E", "pmosHV", 1, 0.4, 1, 1, ["VDD", f"CNS{k}_2"], "EN"),
        (f"XCNS{k}_PR", "pmosHV", 2, 0.4, 1, 1, [f"CNS{k}_2", f"CNS{k}"], "RANGED"),
        (f"XCNS{k}_PO", "pmosHV", 2, 0.4, 1, 1, [f"CNS{k}_2", f"CNS{k}"], f"OESNKD{k}"),
    ])
    CANCEL_BOTTOM += [
        (f"XINS{k}_N", "nmosHV", 1, 0.45, 1, 1, ["VSS", f"OESNKB{k}"], f"OESNK{k}"),
        (f"XDRS{k}_N", "nmosHV", 0.3, 4, 1, 1, ["VSS", f"OESNKD{k}"], f"OESNKB{k}"),
        (f"XCNS{k}_NR", "nmosHV", 1, 0.45, 1, 1, ["VSS", f"CNS{k}_1"], "RANGED"),
        (f"XCNS{k}_NO", "nmosHV", 1, 0.45, 1, 1, [f"CNS{k}_1", f"CNS{k}"], f"OESNKD{k}"),
    ]
for k in range(2):
    CANCEL_TOP += [
        (f"XCNQ{k}_PR", "pmosHV", 1, 0.4, 1, 1, ["VDD", f"CNQ{k}_1"], "RANGEB"),
        (f"XCNQ{k}_PO", "pmosHV", 1, 0.4, 1, 1, [f"CNQ{k}_1", f"CNQ{k}"], f"OESRCB{k}"),
    ]
    CANCEL_BOTTOM += [
        (f"XCNQ{k}_B", "nmosHV", 0.3, 2.5, 1, 1, ["VSS", f"CNQ{k}_2"], "NGD"),
        (f"XCNQ{k}_E", "nmosHV", 1, 0.45, 1, 1, ["VSS", f"CNQ{k}_2"], "ENB"),
        (f"XCNQ{k}_NR", "nmosHV", 1, 0.45, 1, 1, [f"CNQ{k}_2", f"CNQ{k}"], "RANGEB"),
        (f"XCNQ{k}_NO", "nmosHV", 1, 0.45, 1, 1, [f"CNQ{k}_2", f"CNQ{k}"], f"OESRCB{k}"),
    ]

# cancellation capacitors over the drivers: name, side, line, driven net
CANCEL_CAPS = [(f"XCCS{k}", 6.0, "NGD", f"CNS{k}") for k in range(4)]
CANCEL_CAPS += [(f"XCCQ{k}", 3.4, "PG", f"CNQ{k}") for k in range(2)]
SWITCH_BOTTOM = []
for k in range(4):
    SWITCH_BOTTOM += [
        (f"XSWS{k}", "nmosHV", 1, 0.45, 1, 1, [f"DS{k}", f"SNK{k}"], f"OESNKD{k}"),
        (f"XSWR{k}", "nmosHV", 2, 0.45, 1, 1, [f"DF{k}", f"DR{k}"], "RANGED"),
        (f"XSWF{k}", "nmosHV", 2, 0.45, 1, 1, [f"DR{k}", f"SNK{k}"], f"OESNKD{k}"),
    ]
for name, out, inp in (("XINR", "RANGEB", "RANGE"), ("XINQ0", "OESRCB0", "OESRC0"), ("XINQ1", "OESRCB1", "OESRC1")):
    SWITCH_BOTTOM += [
        (f"{name}_B", "nmosHV", 0.3, 2.5, 1, 1, ["VSS", f"{name}_1"], "NGD"),
        (f"{name}_E", "nmosHV", 1, 0.45, 1, 1, ["VSS", f"{name}_1"], "ENB"),
        (f"{name}_N", "nmosHV", 1, 0.45, 1, 1, [f"{name}_1", out], inp),
    ]

# trim segments of 0.47/10 in series, in two pairs of rows around their n-well ties: the
# lower row of a pair hangs from its tie, the upper one stands on it
TRIM_SEGMENTS = [
    [("XMT1", "pmosHV", 0.47, 10, 1, 4, ["VDD", "MT1_3", "MT1_2", "MT1_1", "T1"], "PG")],
    [("XMT0_h", "pmosHV", 0.47, 10, 1, 4, ["VDD", "MT0_7", "MT0_6", "MT0_5", "MT0_4"], "PG")],
    [("XMT0_a", "pmosHV", 0.47, 10, 1, 4, ["T0", "MT0_1", "MT0_2", "MT0_3", "MT0_4"], "PG")],
    [("XMT2", "pmosHV", 0.47, 10, 1, 2, ["VDD", "MT2_1", "T2"], "PG"),
     ("XMT3", "pmosHV", 0.47, 10, 1, 1, ["T3", "VDD"], "PG")],
]
TRIM_SWITCHES = [(f"XST{k}", "pmosHV", 1, 1, 1, 1, ["PG", f"T{k}"], f"TB{k}") for k in range(6)]
TRIM_SWITCHES.append(("XST6", "pmosHV", 1, 1, 1, 1, ["PG", "T6"], "TRIM6"))
TRIM_INVERTERS = [((f"XIT{k}_N", "nmosHV", 1, 0.45, 1, 1, ["VSS", f"TB{k}"], f"TRIM{k}"),
                   (f"XIT{k}_P", "pmosHV", 1, 0.4, 1, 1, ["VDD", f"TB{k}"], f"TRIM{k}")) for k in range(6)]

# floor plan, um
PITCH = 2.6
RAIL_Y = 0.0
NMOS_Y = 2.0
NMOS_STACK = 3
NMOS_L = 9.0
PMOS_L = 10.0
TRACK_PITCH = 0.7
DEVICE_GAP = 1.2
LOCAL_TAP_Y = 18.2
RESISTOR_Y = 2.0
RESISTOR_PITCH = 2.0

LAYER = {"poly": (5, 0), "cont": (6, 0), "nwell": (31, 0), "tgo": (44, 0),
         1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), "tm1": (126, 0),
         "v1": (19, 0), "v2": (29, 0), "v3": (49, 0), "v4": (66, 0), "tv1": (125, 0)}
SPACE = {1: 0.18, 2: 0.21, 3: 0.21, 4: 0.21}
STRAP_METAL = {"PG": 5, "NGD": 5, "EN": 4, "ENB": 4}


class Watch:
    """passes a stream on and counts what went through it"""

    def __init__(self, stream):
        self.stream = stream
        self.written = 0

    def write(self, text):
        self.written += len(text)
        return self.stream.write(text)

    def flush(self):
        self.stream.flush()


def fail(message):
    print(f"ERROR: {message}")
    sys.exit(1)


# a failing PCell prints its traceback and KLayout keeps the half-drawn cell, so the
# script watches its own output after every PCell
sys.stdout = Watch(sys.stdout)
sys.stderr = Watch(sys.stderr)

layout = pya.Layout()
layout.technology_name = "sg13g2"
top = layout.create_cell("pohsib_core")
wires = {1: [], 2: [], 3: [], 4: []}
landings = {}
straps = {}


def place(name, params, x, y, rotation=0):
    before = sys.stdout.written + sys.stderr.written
    cell = layout.create_cell(name, "SG13_dev", params)
    if sys.stdout.written + sys.stderr.written != before:
        fail(f"{name} {params} printed while drawn")
    known = {p.name for p in cell.pcell_declaration().get_parameters()}
    if not set(params) <= known:
        fail(f"{name}: unknown {set(params) - known}")
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(rotation, False, pya.DVector(x, y))))


def rect(layer, x1, y1, x2, y2, net=None):
    box = pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
    top.shapes(layout.layer(*LAYER[layer])).insert(box)
    if layer in wires:
        wires[layer].append((box, net))


def square(layer, x, y, size, net=None):
    rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2, net)


def stack(x, y, low, high, net):
    for metal in range(low, high + 1):
        square(metal, x, y, 0.4, net)
    for metal in range(low, high):
        square(f"v{metal}", x, y, 0.19)


def poly_contact(x, y, net):
    square("poly", x, y, 0.36)
    square("cont", x, y, 0.16)
    square(1, x, y, 0.32, net)


def port(metal, name, x, y):
    top.shapes(layout.layer(LAYER[metal][0], 25)).insert(pya.DText(name, pya.DTrans(pya.DVector(x, y))))


def track_y(net):
    return track_base + TRACK_PITCH * TRACK[net]


def drop(net, x, y, metal):
    """runs a wire from (x, y) straight to the net's track and lands it there"""
    yt = track_y(net)
    end = yt - 0.16 if y > yt else yt + 0.16
    width = 0.2 if metal == 1 else 0.3
    rect(metal, x - width / 2, y, x + width / 2, end, net)
    square(metal, x, yt, 0.32 if metal == 1 else 0.4, net)
    square("v1" if metal == 1 else "v2", x, yt, 0.19)
    landings.setdefault(net, []).append(x)


def unit_x(index, row=NMOS_ROW):
    """left edge of a unit; the longer PMOS row keeps its centre over the NMOS row's"""
    return (index - (len(row) - len(NMOS_ROW)) / 2) * PITCH


def gap_x(index, row=NMOS_ROW):
    return unit_x(index, row) + 1.0 + (PITCH - 1.0) / 2


def tap_gaps(row):
    return range(3, len(row) - 3, 6)


# vertical plan
NMOS_TOP = NMOS_Y + NMOS_STACK * (NMOS_L + 0.38) + 0.3
TOP_TAP_Y = NMOS_TOP + 1.0
track_base = TOP_TAP_Y + 1.9
PMOS_Y = track_y("PG") + 1.5
NTAP_Y = PMOS_Y + PMOS_L + 0.68 + 0.92

# the pins of the trim inverters run over the top rows, clear of the gate contacts of the
# narrowest ones, at the least Metal2 pitch since they land only at their far ends
TRIM_PITCH = 0.51
TRACK.update({f"TRIM{k}": (NTAP_Y - 1.04 + TRIM_PITCH * k - track_base) / TRACK_PITCH for k in range(6)})

# every group whole and centred on its row, sleep units in the middle
for row, name in ((PMOS_ROW, "PMOS"), (NMOS_ROW, "NMOS")):
    if row[0][0] != "D" or row[-1][0] != "D" or "D" in "".join(unit[0] for unit in row[1:-1]):
        fail(f"{name} row needs one dummy at each end")
    centre = (len(row) - 3) / 2
    groups = {}
    for index, unit in enumerate(row[1:-1]):
        groups.setdefault(unit.rstrip("sf"), []).append(index - centre)
        if unit.endswith("s") and abs(index - centre) > 1.5:
            fail(f"{name} sleep unit {unit} is off the centre")
    for group, positions in groups.items():
        if len(positions) != UNITS[group] or abs(sum(positions)) > 1e-9:
            fail(f"{name} group {group} is off the centre: {positions}")

# PMOS array
pmos_unit = {"w": "1u", "l": f"{PMOS_L:g}u", "ng": 1}
gate_mid = PMOS_Y + 0.34 + PMOS_L / 2
for index, unit in enumerate(PMOS_ROW):
    x = unit_x(index, PMOS_ROW)
    net = PMOS_DRAIN[unit]
    place("pmosHV", pmos_unit, x + 1.0, PMOS_Y, 1)
    rect(1, x, PMOS_Y + 0.07, x + 1.0, PMOS_Y + 0.23, net)
    rect(1, x, PMOS_Y + PMOS_L + 0.45, x + 1.0, PMOS_Y + PMOS_L + 0.61, "VDD")
    rect(1, x + 0.3, PMOS_Y + PMOS_L + 0.45, x + 0.7, NTAP_Y + 0.5, "VDD")
    if unit != "DP":
        drop(net, x + 0.5, PMOS_Y + 0.07, 1)
        if index < len(PMOS_ROW) - 2:
            rect("poly", x + 1.18, gate_mid - 0.25, x + PITCH - 0.18, gate_mid + 0.25)
        continue
    side = -1 if index == 0 else 1
    spine = x + 0.5 + side * (0.5 + (PITCH - 1.0) / 2)
    rect("poly", x + 0.5 + side * 0.68, gate_mid - 0.5, spine + side * 0.18, gate_mid + 0.5)
    poly_contact(spine, gate_mid, "VDD")
    rect(1, x + 0.5 - side * 0.5, PMOS_Y + 0.07, spine + side * 0.15, PMOS_Y + 0.23, "VDD")
    rect(1, spine - 0.15, PMOS_Y + 0.07, spine + 0.15, NTAP_Y + 0.5, "VDD")
    drop("VDD", spine, PMOS_Y + 0.07, 1)
for gap in tap_gaps(PMOS_ROW):
    poly_contact(gap_x(gap, PMOS_ROW), gate_mid, "PG")
    drop("PG", gap_x(gap, PMOS_ROW), gate_mid, 1)

# NMOS array, drains and gates rise on Metal3 over the substrate tie
nmos_unit = {"w": "1u", "l": f"{NMOS_L:g}u", "ng": 1}
step = NMOS_L + 0.38
gate_mids = [NMOS_Y + step * level + 0.34 + NMOS_L / 2 for level in range(NMOS_STACK)]
drain_y = NMOS_Y + step * NMOS_STACK + 0.15
for index, unit in enumerate(NMOS_ROW):
    x = unit_x(index)
    net = NMOS_DRAIN[unit]
    for level in range(NMOS_STACK):
        place("nmosHV", nmos_unit, x + 1.0, NMOS_Y + step * level, 1)
    inner = [f"{unit}_{index}_{level}" for level in range(1, NMOS_STACK)]
    for level, node in enumerate(["VSS"] + inner + [net]):
        y = NMOS_Y + step * level + 0.15
        rect(1, x, y - 0.08, x + 1.0, y + 0.08, node)
    rect(1, x + 0.3, RAIL_Y + 0.5, x + 0.7, NMOS_Y + 0.23, "VSS")
    if unit != "DN":
        stack(x + 0.5, drain_y + 0.15, 1, 3, net)
        rect(1, x + 0.3, drain_y - 0.08, x + 0.7, drain_y + 0.15, net)
        drop(net, x + 0.5, drain_y + 0.15, 3)
        if index < len(NMOS_ROW) - 2:
            for y in gate_mids:
                rect("poly", x + 1.18, y - 0.25, x + PITCH - 0.18, y + 0.25)
        continue
    side = -1 if index == 0 else 1
    spine = x + 0.5 + side * (0.5 + (PITCH - 1.0) / 2)
    for y in gate_mids:
        rect("poly", x + 0.5 + side * 0.68, y - 0.5, spine + side * 0.18, y + 0.5)
    rect("poly", spine - 0.15, gate_mids[0], spine + 0.15, gate_mids[-1])
    poly_contact(spine, gate_mids[0], "VSS")
    rect(1, spine - 0.15, RAIL_Y + 0.5, spine + 0.15, gate_mids[0], "VSS")
    rect(1, x + 0.3, drain_y - 0.08, x + 0.7, TOP_TAP_Y + 0.5, "VSS")
for gap in tap_gaps(NMOS_ROW):
    for y in gate_mids:
        poly_contact(gap_x(gap), y, "NGD")
        stack(gap_x(gap), y, 1, 3, "NGD")
    drop("NGD", gap_x(gap), gate_mids[0], 3)

# substrate ring of the NMOS array, and the grounded track beside NGD
array_left = unit_x(0) - 2.6
array_right = unit_x(len(NMOS_ROW) - 1) + 3.6
place("ptap1", {"w": f"{array_right - array_left:.2f}u", "l": "1u"}, array_left, TOP_TAP_Y)
for x in (array_left, array_right - 1.0):
    place("ptap1", {"w": "1u", "l": f"{TOP_TAP_Y - RAIL_Y - 2.2:.2f}u"}, x, RAIL_Y + 1.6)
    rect(1, x + 0.2, RAIL_Y + 0.5, x + 0.8, TOP_TAP_Y + 0.5, "VSS")
drop("VSS", array_right - 0.5, TOP_TAP_Y + 0.5, 1)
landings["VSS"].append(array_left + 2.0)


def side_width(entry):
    l, columns = entry[3], entry[6]
    return 0.8 + 0.3 + (len(columns) - 1) * (l + 0.38)


def side_device(entry, x, row, metal, y=None, rail=None, passing=()):
    """draws one device with its Activ from x, a top row with its gate bar below (by default
    hanging from the n-well tie) and a bottom row with the bar above; columns that are not
    the supply go to their tracks on the given metal, gates always on Metal3, except nets
    in passing, which stop at the bar under a drop of the same net from below"""
    name, kind, w, l, fingers, series, columns, gate = entry
    if len(columns) != fingers * series + 1:
        fail(f"{name} needs {fingers * series + 1} column nets")
    finger = math.floor(w / fingers / 0.005 + 1e-6) * 0.005
    pitch = l + 0.38
    if y is None:
        y, rail = NTAP_Y - 0.92 - finger, NTAP_Y + 0.5
    for index in range(series):
        place(kind, {"w": f"{w:g}u", "l": f"{l:g}u", "ng": fingers}, x + index * pitch, y)
    supply = "VDD" if kind == "pmosHV" else "VSS"
    edge, bar = (y, y - 0.38) if row == "top" else (y + finger, y + finger + 0.38)
    for index, net in enumerate(columns):
        xc = x + 0.15 + index * pitch
        rect(1, xc - 0.08, y, xc + 0.08, y + finger, net)
        if net == supply:
            rect(1, xc - 0.08, y + finger / 2, xc + 0.08, rail, net)
        elif net not in TRACK:
            rect(1, xc - 0.08, y - 0.3, xc + 0.08, y + finger + 0.3, net)
        elif metal == 1:
            drop(net, xc, edge, 1)
        else:
            rect(1, xc - 0.08, edge, xc + 0.08, bar, net)
            stack(xc, bar, 1, 3, net)
            if net not in passing:
                drop(net, xc, bar, 3)
    rect("poly", x - 0.8, bar - 0.2, x + 0.34 + (len(columns) - 2) * pitch + l, bar + 0.2)
    poly_contact(x - 0.55, bar, gate)
    stack(x - 0.55, bar, 1, 3, gate)
    if gate in straps:
        rect(3, x - 0.65, bar, x - 0.45, straps[gate], gate)
        stack(x - 0.55, straps[gate], 3, STRAP_METAL[gate], gate)
    else:
        drop(gate, x - 0.55, bar, 3)


def clear_of_metal3(xc, y1, y2, margin=0.5):
    """no Metal3 of another wire within margin of a vertical at xc between y1 and y2"""
    return all(abs(box.center().x - xc) > margin + box.width() / 2 or box.top < y1 or box.bottom > y2
               for box, net in wires[3])


def top_row_clear(entry, x):
    """the gate and column drops of a top-row device at x miss the Metal3 drawn so far"""
    name, kind, w, l, fingers, series, columns, gate = entry
    drops = [(x + 0.25, gate)] + [(x + 0.95 + index * (l + 0.38), net) for index, net in enumerate(columns)]
    return all(net not in TRACK or clear_of_metal3(xc, track_y(net) - 0.5, NTAP_Y) for xc, net in drops)


def drops_clear(entry, x, bar):
    """the gate and column drops of a device at x, from its gate bar at bar to their tracks
    either way, miss the Metal3 drawn so far"""
    name, kind, w, l, fingers, series, columns, gate = entry
    drops = [(x + 0.25, gate)] + [(x + 0.95 + index * (l + 0.38), net) for index, net in enumerate(columns)]
    return all(net not in TRACK or clear_of_metal3(xc, min(bar, track_y(net)) - 0.5, max(bar, track_y(net)) + 0.5)
               for xc, net in drops)


def pull_ups(nodes, y, tie, contact_x):
    """0.3/1 PMOS from the tie at tie to each (x, node, reach), the drain column at x running
    to reach, or rising to its track where reach is None; the gates share one EN bar on the
    tie side, contacted at contact_x"""
    bar = y + 0.68 if tie > y else y - 0.38
    for xc, node, reach in nodes:
        place("pmosHV", {"w": "0.3u", "l": "1u", "ng": 1}, xc - 0.15, y)
        if reach is None:
            rect(1, xc - 0.08, y, xc + 0.08, y + 0.3, node)
            stack(xc, y + 0.15, 1, 3, node)
            drop(node, xc, y + 0.15, 3)
        else:
            rect(1, xc - 0.08, min(y, reach), xc + 0.08, max(y + 0.3, reach), node)
        rect(1, xc + 1.3, y + 0.15, xc + 1.46, tie + 0.5, "VDD")
    rect("poly", min(xc for xc, node, reach in nodes) + 0.19, bar - 0.2, contact_x + 0.18, bar + 0.2)
    poly_contact(contact_x, bar, "EN")
    stack(contact_x, bar, 1, 3, "EN")
    drop("EN", contact_x, bar, 3)


# loop region
loop_left = array_right + 3.0
x = loop_left + 1.5
for entry in LOOP_BOTTOM:
    side_device(entry, x + 0.8, "bottom", 1, LOCAL_TAP_Y + 1.8, LOCAL_TAP_Y + 0.5)
    x += side_width(entry) + DEVICE_GAP
loop_right = x
place("ptap1", {"w": f"{loop_right - loop_left:.2f}u", "l": "1u"}, loop_left, LOCAL_TAP_Y)
local_tap_right = loop_right
rect(1, loop_left + 0.2, RAIL_Y + 0.5, loop_left + 0.8, LOCAL_TAP_Y + 0.5, "VSS")

# the top row drops on Metal3 to pass over the columns of the bottom row
x = loop_left + 1.5
for entry in LOOP_TOP:
    while not top_row_clear(entry, x):
        x += 0.1
    side_device(entry, x + 0.8, "top", 3)
    x += side_width(entry) + DEVICE_GAP
loop_right = max(loop_right, x)
landings["VDD"].append(loop_right)

# R, strips joined at alternate ends, NG at the top one
resistor_x = loop_left + 3.0
length = float(RESISTOR["l"].rstrip("u"))
ends = []
for strip in range(RESISTOR_STRIPS):
    y = RESISTOR_Y + (RESISTOR_STRIPS - 1 - strip) * RESISTOR_PITCH + 0.5
    place("rppd", RESISTOR, resistor_x + length, y - 0.5, 1)
    ends.append({"left": (resistor_x - 0.28, y), "right": (resistor_x + length + 0.28, y)})
for strip in range(RESISTOR_STRIPS - 1):
    (x, y), (_, y_next) = (end["left" if strip % 2 == 0 else "right"] for end in ends[strip:strip + 2])
    rect(1, x - 0.15, y_next - 0.48, x + 0.15, y + 0.48, f"R{strip + 1}")
x, y = ends[0]["right"]
stack(x, y, 1, 3, "NG")
drop("NG", x, y, 3)
x, y = ends[-1]["right"]
rect(1, x - 0.15, RAIL_Y + 0.5, x + 0.15, y, "VSS")

# MIM at X over R, lower plate down to the rail, upper plate to the X track on TopMetal1
cap_x = resistor_x + 4.0
cap_y = RESISTOR_Y + 3.0
place("cmim", CAPACITOR, cap_x, cap_y)
rect(5, cap_x + 1.5, RAIL_Y + 0.5, cap_x + 2.5, cap_y - 0.6)
stack(cap_x + 2.0, RAIL_Y + 0.5, 1, 5, "VSS")
rect(1, cap_x + 1.8, RAIL_Y + 0.3, cap_x + 2.2, RAIL_Y + 0.7, "VSS")
via_y = track_y("X")
near = [box.center().x for box, net in wires[3] if box.bottom < via_y + 1.0 and box.top > via_y - 1.0]
via_x = max((cap_x + 1.0 + 0.5 * offset for offset in range(17)),
            key=lambda x: min(abs(x - other) for other in near))
stack(via_x, via_y, 2, 5, "X")
square(5, via_x, via_y, 0.8)
square("tv1", via_x, via_y, 0.42)
rect("tm1", via_x - 0.82, cap_y + 9.0, via_x + 0.82, via_y + 0.82)
landings["X"].append(via_x)

# trim block in the corner right of the loop, under its tracks: inverters on the rail and the
# segment rows in two pairs around their n-well ties with the pull-ups between; the drain
# switches sit under the loop's top row, above the T tracks
trim_x = local_tap_right + 1.3
segment_x = [trim_x + 0.15 + index * (TRIM_SEGMENTS[0][0][3] + 0.38) for index in range(5)]
contact_x = segment_x[-1] + 1.53 + 0.55
spine_x = contact_x + 0.8

# vertical plan from the rail up, each pair being a segment row, pull-ups, tie, pull-ups and
# the facing segment row; the inverters' tie keeps its nBuLay 1 um from their NMOS
inverter_tie = NMOS_Y + 2.3
inverter_y = inverter_tie + 1.92
segment_y, pull_y, trim_ties = [], [], [inverter_tie]
y = inverter_y + 2.34
for pair in range(2):
    pull_y += [y + 1.03, y + 3.83]
    segment_y += [y, y + 4.69]
    trim_ties.append(y + 2.08)
    y += 6.5

# segments and their pull-ups
pulled = set()
for row, entries in enumerate(TRIM_SEGMENTS):
    style, tie = ("top" if row % 2 == 0 else "bottom"), trim_ties[1 + row // 2]
    reach = segment_y[row] + 0.47 if style == "top" else segment_y[row]
    nodes, start = [], 0
    for entry in entries:
        side_device(entry, segment_x[start] - 0.15, style, 3, segment_y[row], tie + 0.5)
        for index, net in enumerate(entry[6]):
            if net != "VDD" and net not in pulled:
                nodes.append((segment_x[start + index], net, reach))
                pulled.add(net)
        start += entry[5] + 1
    # T4 to T6 take the free end of the last pull-up row and rise to their tracks
    if row == len(TRIM_SEGMENTS) - 1:
        nodes += [(segment_x[3] + 3.0 + 2.5 * index, f"T{k}", None) for index, k in enumerate((4, 5, 6))]
    pull_ups(nodes, pull_y[row], tie, contact_x)

# the two halves of XMT0 meet at MT0_4 across the facing gate bars, whose contacts are joined
rect(1, segment_x[4] - 0.08, segment_y[1] + 0.77, segment_x[4] + 0.08, segment_y[2] - 0.3, "MT0_4")
for metal in (1, 2, 3):
    rect(metal, trim_x - 0.75, segment_y[1] + 0.85, trim_x - 0.35, segment_y[2] - 0.38, "PG")

# ties joined by a spine at the right, up to the VDD track
for tie in trim_ties:
    place("ntap1", {"w": f"{spine_x + 0.3 - trim_x:.2f}u", "l": "1u"}, trim_x, tie)
    rect(1, trim_x + 0.16, tie + 0.16, spine_x + 0.14, tie + 0.84, "VDD")
rect(1, spine_x - 0.15, trim_ties[0] + 0.5, spine_x + 0.15, trim_ties[-1] + 0.5, "VDD")
stack(spine_x, trim_ties[-1] + 0.5, 1, 3, "VDD")
drop("VDD", spine_x, trim_ties[-1] + 0.5, 3)

# switches, then inverters, each sliding right until its drops pass the Metal3 drawn before it
switch_bar = max(track_y(f"T{k}") for k in (4, 5, 6)) + 0.61
x = loop_left
for entry in TRIM_SWITCHES:
    while not drops_clear(entry, x, switch_bar):
        x += 0.1
    side_device(entry, x + 0.8, "top", 3, switch_bar + 0.38)
    x += side_width(entry) + DEVICE_GAP
if x > loop_right:
    fail(f"trim switches run to {x:.2f}, past the loop")
x = trim_x
for k, (low, high) in enumerate(TRIM_INVERTERS):
    while not (drops_clear(low, x, NMOS_Y + 1.38) and drops_clear(high, x, inverter_y + 1.38)):
        x += 0.1
    side_device(low, x + 0.8, "bottom", 3, NMOS_Y, RAIL_Y + 0.5)
    side_device(high, x + 0.8, "bottom", 3, inverter_y, inverter_tie + 0.5, [f"TB{k}"])
    x += side_width(low) + DEVICE_GAP
if x > spine_x - 0.5:
    fail(f"trim inverters run to {x:.2f}, into the tie spine")

# straps that bring PG and NGD over the switch region from their first gate taps, on Metal5
# above the risers that cross them; NGD's runs low, under the sink pins' n-well, and PG's
# high, over the top rows, so that the risers of their gates and capacitors stay short,
# because every riser that follows the other rail carries supply ripple into the line
straps = {"PG": track_y("DRR_1"), "NGD": track_y("OESNK3") - 1.2, "EN": track_y("EN"), "ENB": track_y("ENB")}
strap_right = {"PG": gap_x(tap_gaps(PMOS_ROW)[0], PMOS_ROW), "NGD": gap_x(tap_gaps(NMOS_ROW)[0])}
stack(strap_right["PG"], straps["PG"], 1, STRAP_METAL["PG"], "PG")
stack(strap_right["NGD"], straps["NGD"], 3, STRAP_METAL["NGD"], "NGD")

# EN and ENB come over the array from their gate drops in the loop region
for line in ("EN", "ENB"):
    strap_right[line] = min(landings[line])
    stack(strap_right[line], straps[line], 3, 4, line)

# switch drivers and cancellation beside the array, PMOS above NMOS
x = array_left - 3.0
for entry in CANCEL_TOP:
    x -= side_width(entry) + DEVICE_GAP
    side_device(entry, x + 0.8, "top", 3)
cancel_left = x



# the NMOS row slides each device left until its gate riser passes the PMOS row's drops
x = array_left - 3.0
for entry in CANCEL_BOTTOM:
    x -= side_width(entry) + DEVICE_GAP
    reach = straps[entry[7]] if entry[7] in straps else track_y(entry[7])
    while not clear_of_metal3(x + 0.25, NMOS_Y, reach + 0.5):
        x -= 0.1
    side_device(entry, x + 0.8, "bottom", 1, NMOS_Y, RAIL_Y + 0.5)
cancel_left = min(cancel_left, x)

# cancellation capacitors in one row over the drivers, each plate from its driven track and
# its top plate down or up to the strap of its line on a TopVia1
x = array_left - 4.0
for name, side, line, driven in CANCEL_CAPS:
    x -= side + 3.0
    cap_bottom = RAIL_Y + 1.5
    place("cmim", {"w": f"{side:g}u", "l": f"{side:g}u"}, x, cap_bottom)
    plate_x = x + side - 0.5
    while not clear_of_metal3(plate_x, track_y(driven) - 0.5, track_y(driven) + 0.5):
        plate_x -= 0.1
    rect(5, plate_x - 0.5, cap_bottom + side + 0.6, plate_x + 0.5, track_y(driven) + 0.2)
    stack(plate_x, track_y(driven), 2, 5, driven)
    landings[driven].append(plate_x)
    via_x = x + 1.2
    via_y = straps[line]
    stack(via_x, via_y, STRAP_METAL[line], 5, line)
    square(5, via_x, via_y, 0.8)
    square("tv1", via_x, via_y, 0.42)
    rect("tm1", via_x - 1.0, cap_bottom + side - 2.5, via_x + 1.0, via_y + 1.0)
caps_left = x

# switches, the PMOS ones beside the drivers and the NMOS ones beyond them
x = min(cancel_left, caps_left)
for entry in SWITCH_TOP:
    x -= side_width(entry) + DEVICE_GAP
    side_device(entry, x + 0.8, "top", 1)
switch_gap_x = x - 1.5
x -= 3.0
switch_x = {}
for entry in SWITCH_BOTTOM:
    x -= side_width(entry) + DEVICE_GAP
    side_device(entry, x + 0.8, "bottom", 1, NMOS_Y, RAIL_Y + 0.5)
    switch_x[entry[0]] = x
core_left_switches = x

# the far PMOS slide left until their drops pass the gates of the switches below
shield_risers = [switch_x[shield[1]] - 0.55 for shield in SHIELD.values() if shield[1] in switch_x]
x = switch_gap_x - 1.0
for entry in CANCEL_TOP_FAR:
    x -= side_width(entry) + DEVICE_GAP
    while not top_row_clear(entry, x) or min(abs(x + 0.25 + offset - riser) for riser in shield_risers
                                             for offset in [0.0] + [0.7 + i * (entry[3] + 0.38) for i in range(len(entry[6]))]) < 0.6:
        x -= 0.1
    side_device(entry, x + 0.8, "top", 3)
core_left = min(x, core_left_switches) - 2.0

# the straps reach every gate and top plate that uses them
for line in ("PG", "NGD", "EN", "ENB"):
    half = 0.3 if line in ("PG", "NGD") else 0.15
    rect(STRAP_METAL[line], core_left + 1.0, straps[line] - half, strap_right[line] + 0.2, straps[line] + half)
core_right = max(loop_right, resistor_x + length + 2.0, via_x + 2.0) + 1.0
edge_left, edge_right = core_left - 1.0, core_right + 1.0

# tracks and pins; each text stands back from the edge, where the macro puts its own pin
spans = {}
for net, xs in landings.items():
    left = edge_left if net in PORTS_LEFT else min(xs) - 0.3
    right = edge_right if net in PORTS_RIGHT else max(xs) + 0.3
    y = track_y(net)
    rect(2, left, y - 0.15, right, y + 0.15, net)
    spans[net] = (left, right)
    if net in PORTS_LEFT:
        port(2, net, left + 1.0, y)
    if net in PORTS_RIGHT:
        port(2, net, right - 1.0, y)
for net in PORTS_LEFT + PORTS_RIGHT:
    if net not in landings:
        fail(f"port {net} has no track")

# shields and their ties
ties = {}
for track, (supply, place_of_tie, beside, *width) in SHIELD.items():
    y = track_base + TRACK_PITCH * track
    half = width[0] / 2 if width else 0.15
    offsets = [TRACK[net] - track for net in beside]
    if not (any(-1 <= step < 0 for step in offsets) or any(0 < step <= 1 for step in offsets)) \
            or not (any(step < 0 for step in offsets) and any(step > 0 for step in offsets)):
        fail(f"shield on track {track} has none of {beside} on one side")
    if place_of_tie == "array":
        tie = (array_right - 0.5, TOP_TAP_Y + 0.5)
    elif place_of_tie == "gap":
        tie = (switch_gap_x, NTAP_Y + 0.5)
    elif place_of_tie == "switches":
        tie = (switch_gap_x, RAIL_Y + 0.5 if supply == "VSS" else NTAP_Y + 0.5)
    else:
        # this riser also screens the gate riser of one output on Metal3 from the pin
        # riser of the next on Metal1, so it is drawn on both
        riser = switch_x[place_of_tie] - 0.55
        rect(3, riser - 0.1, NMOS_Y, riser + 0.1, y, supply)
        rect(1, riser - 0.1, NMOS_Y, riser + 0.1, y, supply)
        stack(riser, y, 1, 3, supply)
        tie = (switch_gap_x, NTAP_Y + 0.5) if supply == "VDD" else (riser, RAIL_Y + 0.5)
    left = max(min(spans[net][0] for net in beside) - 0.3, edge_left)
    right = max(spans[net][1] for net in beside) + 0.3
    if place_of_tie == "gap":
        left = tie[0]
    rect(2, min(left, tie[0] - 0.2), y - half, max(right, tie[0] + 0.2), y + half, supply)
    square(1, tie[0], y, 0.32, supply)
    square("v1", tie[0], y, 0.19)
    ties.setdefault((tie, supply), []).append(y)
for ((x, rail), supply), ys in ties.items():
    far = max(ys) + 0.16 if max(ys) > rail else min(ys) - 0.16
    rect(1, x - 0.1, rail, x + 0.1, far, supply)

# rails, wells and oxide
place("ptap1", {"w": f"{core_right - core_left:.2f}u", "l": "1u"}, core_left, RAIL_Y)
place("ntap1", {"w": f"{core_right - core_left:.2f}u", "l": "1u"}, core_left, NTAP_Y)
rect(1, edge_left, NTAP_Y + 0.16, edge_right, NTAP_Y + 0.84, "VDD")
rect(1, edge_left, RAIL_Y + 0.16, edge_right, RAIL_Y + 0.84, "VSS")
port(1, "VDD", edge_left + 0.15, NTAP_Y + 0.5)
port(1, "VSS", edge_left + 0.15, RAIL_Y + 0.5)
# n-well under the nets that follow VDD and under the PMOS, substrate under those that
# follow VSS: the source tracks and pins run on the substrate, over the array and in the
# switch region; the sink tracks and pins keep the n-well, whose parts meet at the left edge
source_floor = track_y("QS0") + 0.69
switch_floor = track_y("QR1") + 0.5
switch_right = array_left - 2.0
rect("nwell", switch_right, source_floor, core_right + 0.62, NTAP_Y + 1.62)
rect("nwell", core_left - 0.62, switch_floor, switch_right, NTAP_Y + 1.62)
rect("nwell", array_right, track_y("QF1") - 0.35, core_right + 0.62, source_floor)
rect("nwell", trim_x - 0.62, inverter_tie - 0.62, core_right + 0.62, track_y("QF1") - 0.35)
rect("nwell", core_left - 0.62, track_y("OESNK3") - 0.8, switch_right, track_y("DS0") + 1.0)
rect("nwell", core_left - 0.62, track_y("OESNK3") - 0.8, core_left + 0.5, switch_floor)
rect("tgo", edge_left, RAIL_Y - 1.0, edge_right, NTAP_Y + 2.0)

# inputs that cross the core, each from a riser on its track to the right edge
for net, offset in zip(CROSSING, CROSSING_Y):
    y = NTAP_Y + offset
    x = max(landings[net]) - 0.3
    while not clear_of_metal3(x, track_y(net) - 0.5, y + 0.5):
        x -= 0.1
        if x < min(landings[net]) - 10.0:
            fail(f"no free riser for {net}")
    if x < spans[net][0]:
        rect(2, x - 0.2, track_y(net) - 0.15, spans[net][0], track_y(net) + 0.15, net)
    stack(x, track_y(net), 2, 3, net)
    rect(3, x - 0.1, track_y(net), x + 0.1, y, net)
    stack(x, y, 3, 4, net)
    end = edge_right - 0.8 - 0.8 * (CROSSING.index(net) % 2)
    rect(4, x, y - 0.1, end, y + 0.1, net)
    stack(end, y, 3, 4, net)
    rect(3, end, y - 0.1, edge_right, y + 0.1, net)
    port(3, net, end, y)

# shorts and spacing between nets on the routing metals
errors = []
for metal, shapes in wires.items():
    shapes.sort(key=lambda item: item[0].left)
    for first, (box, net) in enumerate(shapes):
        grown = box.enlarged(SPACE[metal] - 0.001, SPACE[metal] - 0.001)
        for other, other_net in shapes[first + 1:]:
            if other.left > grown.right:
                break
            if net and other_net and net != other_net and grown.overlaps(other):
                errors.append(f"Metal{metal} {net} {box} against {other_net} {other}")
for net, xs in landings.items():
    for other, other_xs in landings.items():
        if net < other and TRACK[net] == TRACK[other]:
            if min(xs) - 1.0 < max(other_xs) and min(other_xs) - 1.0 < max(xs):
                errors.append(f"{net} and {other} meet on track {TRACK[net]}")
for line in errors[:40]:
    print(f"ERROR: {line}")
if errors:
    sys.exit(1)

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
box = top.dbbox()
print(f"pohsib_core {box.width():.1f} x {box.height():.1f} um, {box.area() / 1e6:.4f} mm2")
