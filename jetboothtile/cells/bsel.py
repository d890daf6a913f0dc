"""BSEL cell"""

from ..template import Cell

NAME = "BSEL"
PORTS = [("A", "INPUT"), ("AM", "INPUT"), ("X", "INPUT"), ("X2", "INPUT"), ("Z", "INPUT"), ("ZN", "INPUT"),
         ("NEG", "INPUT"), ("PP", "OUTPUT"), ("VGND", "INOUT"), ("VNB", "INOUT"), ("VPB", "INOUT"),
         ("VPWR", "INOUT")]
SITES = 12
DESCRIPTION = ("Partial-product select: a static AOI22 forms the select node from A and AM under X and X2, a "
               "pass exclusive-or with NEG, whose two polarities come from two local inverters, steers it, a "
               "transmission gate controlled by Z and ZN follows, a pfet gated by Z holds the node behind it high, "
               "and one inverter drives PP. Every node is full swing, and NEG drives only gates.")
DATASHEET_NOTE = """
The kit has no partial-product select, so BSEL is set beside xor2_1, the gate at the heart of its
path from NEG. BSEL does more: seven inputs, an AOI22, a pass exclusive-or with its two NEG
inverters, a transmission gate and an output inverter, so it is larger and slower than one
exclusive or. It is 12 sites, the macro's column pitch. The upper half holds the output inverter,
the Z gate and its hold pfet, the pi pair and both NEG inverters on one run of p diffusion; the
lower half holds the AOI22 and the transmission gate of the exclusive-or, whose gates come down
from the NEG inverters' columns. The select node crosses the VPWR rail on the pi pair's gate, and
pick on a poly jumper. A, AM and NEG drive only gates, so a select change draws no charge from the
a-lines or the row's NEG line; the drive bench above shows how little a 5 kohm a-line driver moves
the select delays. Sign-off ramps X (or X2) and Z together out of the all-low state. With NEG high
the Z gate then passes pick before the select node has settled, and the design review's schematic
probe (finding W5) saw PP bump by up to 34% of VDD with X and 13.5% with X2 before settling low. In
the row Z lags X and X2, which keeps that bump small. The leakage is that of the low-threshold
nfet_01v8_lvt used in every cell.
"""
# the drive bench of doc/cells/BSEL.md measures this cell
DRIVE_BENCH = True

# Liberty function, the legal select states and the output load index in pF (the kit's fa_1 grid)
FUNCTIONS = {"PP": "Z & (((X & A) | (X2 & AM)) ^ NEG)"}
LEGAL = "(Z ^ ZN) & !(X & X2) & (!Z | X | X2)"
LOADS = (0.0005, 0.001302939, 0.003395301, 0.008847744, 0.02305614, 0.06008151, 0.1565651)

# widths in um
NFET_WIDTH = 0.62
PFET_WIDTH = 0.96

# upper half: output inverter, Z gate and hold, pi pair, the NEG inverters
OUTPUT = 0.80
Z_GATE = 1.79
ZN_GATE = 2.27
SELECT = 2.75
LOCAL = 3.74
NEG_GATE = 4.25
# lower half: AOI22, then the NEG steering pair under the local inverter and NEG's inverter
SELECT_GATES = [0.70, 1.18, 1.66, 2.14]
STEER_N = LOCAL
STEER_P = NEG_GATE
# pick crosses the rail on its own poly line
PICK_JUMPER = 4.95


def place(cell):
    """Devices, the rail crossings and the gate pads."""
    n, p = NFET_WIDTH, PFET_WIDTH

    # upper half: the output inverter, the Z gate and pi nfet, the NEG inverters, and one pfet run
    cell.island(1, "n", OUTPUT, ["PP", "VGND"], ["gated"], n, ends=(0.34, 0.215))
    cell.island(1, "n", Z_GATE, ["gated", "pick", "neg_n"], ["Z", "sel_n"], n, [SELECT - Z_GATE])
    cell.island(1, "n", LOCAL, ["neg_local", "VGND", "neg_n"], ["neg_n", "NEG"], n, [NEG_GATE - LOCAL],
                ends=(0.215, 0.34))
    cell.island(1, "p", OUTPUT, ["PP", "VPWR", "gated", "pick", "neg_local", "VPWR", "neg_n"],
                ["gated", "Z", "ZN", "sel_n", "neg_n", "NEG"], p,
                [Z_GATE - OUTPUT, ZN_GATE - Z_GATE, SELECT - ZN_GATE, LOCAL - SELECT, NEG_GATE - LOCAL],
                ends=(0.34, 0.34), at={4: 3.31})

    # lower half: AOI22 with X and X2 next to the select node, then the NEG steering pair
    cell.island(0, "n", SELECT_GATES[0], ["sel_n", "~select_x", "VGND", "~select_x2", "sel_n"],
                ["X", "A", "AM", "X2"], n, [0.48, 0.48, 0.48])
    cell.island(0, "p", SELECT_GATES[0], ["select_up", "VPWR", "select_up", "sel_n", "select_up"],
                ["X", "A", "AM", "X2"], p, [0.48, 0.48, 0.48])
    cell.island(0, "n", STEER_N, ["sel_n", "pick"], ["neg_n"], n)
    cell.island(0, "p", STEER_P, ["sel_n", "pick"], ["NEG"], p)

    # carry sel_n up, neg_n and NEG down, and pick across
    cell.join(SELECT)
    cell.join(LOCAL)
    cell.join(NEG_GATE)
    cell.jumper(PICK_JUMPER)

    # pads
    for x in (OUTPUT, Z_GATE, ZN_GATE, LOCAL, NEG_GATE, PICK_JUMPER):
        cell.contact(1, x)
    for x in SELECT_GATES + [SELECT, PICK_JUMPER]:
        cell.contact(0, x)


def wire(cell):
    """li1 and met1 of both halves, and the pin points."""
    n_lane, p_lane = 0.76, 2.1

    # upper half: PP from both drains
    cell.li(1, (0.46, 0.5), (0.46, 2.2))
    cell.li(1, (0.46, 0.51), (0.51, 0.51))

    # take gated to the output gate
    cell.li(1, (1.575, 0.5), (1.575, n_lane))
    cell.mcon(1, 1.575, n_lane, horizontal=True)
    cell.mcon(1, OUTPUT, 1.19, horizontal=False)
    cell.met1(1, (OUTPUT, 1.19), (OUTPUT, n_lane), (1.575, n_lane), (1.575, p_lane), (2.03, p_lane))
    cell.mcon(1, 2.03, p_lane, horizontal=True)

    # carry pick to the jumper
    pick_lane = 1.55
    cell.mcon(1, 2.27, 0.53, horizontal=False)
    cell.met1(1, (2.27, 0.53), (2.27, pick_lane), (PICK_JUMPER, pick_lane), (PICK_JUMPER, 1.19))
    cell.mcon(1, PICK_JUMPER, 1.19, horizontal=False)
    cell.mcon(1, 2.51, p_lane, horizontal=False)
    cell.met1(1, (2.51, p_lane), (2.51, pick_lane))

    # tie neg_local from the pfet run to its nfet
    cell.li(1, (3.31, 2.2), (3.31, 0.6), (3.525, 0.6))

    # tie neg_n to its drains, the pi source and the local inverter's gate
    cell.li(1, (4.59, 0.5), (4.59, 2.2))
    neg_lane = 0.53
    cell.mcon(1, 4.59, neg_lane, horizontal=True)
    cell.mcon(1, 2.965, neg_lane, horizontal=True)
    cell.met1(1, (2.965, neg_lane), (4.59, neg_lane))
    cell.mcon(1, LOCAL, 1.19, horizontal=False)
    cell.met1(1, (LOCAL, neg_lane), (LOCAL, 1.19))

    # place the pins of the upper half
    cell.pin("PP", 1, 0.51, 0.51)
    cell.pin("Z", 1, 1.87, 1.19)
    cell.pin("ZN", 1, 2.21, 1.19)
    cell.pin("NEG", 1, 4.25, 1.19)

    # lower half: join the select node's contacts and carry it to the crossing
    for x in (0.485, 2.355, 3.525):
        cell.li(0, (x, 0.5), (x, n_lane))
        cell.mcon(0, x, n_lane, horizontal=True)
    cell.met1(0, (0.485, n_lane), (3.525, n_lane))
    cell.mcon(0, SELECT, 1.19, horizontal=False)
    cell.met1(0, (SELECT, n_lane), (SELECT, 1.19))
    cell.mcon(0, 1.90, 1.74, horizontal=True)
    cell.met1(0, (1.90, 1.74), (SELECT, 1.74), (SELECT, 1.19))
    cell.mcon(0, 4.035, 1.74, horizontal=True)
    cell.met1(0, (4.035, 1.74), (3.525, 1.74), (3.525, n_lane))

    # tie the AOI22's pull-up node
    up_lane = 2.15
    for x in (0.485, 1.42, 2.355):
        cell.mcon(0, x, up_lane, horizontal=True)
    cell.met1(0, (0.485, up_lane), (2.355, up_lane))

    # bring pick from the steering pair to the jumper
    cell.li(0, (3.955, 0.5), (3.955, n_lane), (PICK_JUMPER, n_lane), (PICK_JUMPER, 1.19))
    cell.li(0, (4.465, n_lane), (4.465, 2.2))

    # reach the pin points of the lower half
    cell.li(0, (SELECT_GATES[0], 1.19), (0.51, 1.19))
    cell.li(0, (SELECT_GATES[2], 1.19), (1.53, 1.19))
    cell.pin("X", 0, 0.51, 1.19)
    cell.pin("A", 0, 1.19, 1.19)
    cell.pin("AM", 0, 1.53, 1.19)
    cell.pin("X2", 0, 2.21, 1.19)


def draw(layout):
    cell = Cell(layout, NAME, SITES, [name for name, _ in PORTS])
    place(cell)
    wire(cell)
    return cell.finish()
