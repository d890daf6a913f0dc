"""BSEL cell"""

from ..template import Cell

NAME = "BSEL"
PORTS = [("A", "INPUT"), ("AM", "INPUT"), ("X", "INPUT"), ("X2", "INPUT"), ("Z", "INPUT"), ("ZN", "INPUT"),
         ("NEG", "INPUT"), ("PP", "OUTPUT"), ("VGND", "INOUT"), ("VNB", "INOUT"), ("VPB", "INOUT"),
         ("VPWR", "INOUT")]
SITES = 12
DESCRIPTION = ("Partial-product select: a static AOI22 forms the select node from A and AM under X and X2, a "
               "pass XNOR with NEG undoes its inversion, a transmission gate controlled by Z and ZN follows, an "
               "nfet gated by ZN holds the node behind it low, and a buffer drives PP. Every node is full swing.")
DATASHEET_NOTE = """
The kit has no partial-product select, so BSEL is set beside xor2_1, the gate at the heart of its
path from NEG. BSEL does more: seven inputs, an AOI22, a pass XNOR, a transmission gate and a
buffer, so it is larger and slower than one exclusive or. It is 12 sites, the macro's column
pitch. Its lower half holds the AOI22 and the output buffer, its upper half the XNOR and the Z
gate, and two poly lines carry the select node up and the gated node down across the VPWR rail.
The AOI22's pfets are 0.96 um wide because two of them in series charge the select node. A and AM
drive only gates, so the select node draws no charge from the a-line's driver, and the drive bench
above shows how little a 5 kohm driver moves the select delays. NEG, which also drives the pi
nfet's source, has the largest input capacitance. The leakage is that of the low-threshold
nfet_01v8_lvt used in every cell.
"""
# the drive bench of doc/cells/BSEL.md measures this cell
DRIVE_BENCH = True

# Liberty function, the legal select states and the output load index in pF (the kit's fa_1 grid)
FUNCTIONS = {"PP": "Z & (((X & A) | (X2 & AM)) ^ NEG)"}
LEGAL = "(Z ^ ZN) & !(X & X2) & (!Z | X | X2)"
LOADS = (0.0005, 0.001302939, 0.003395301, 0.008847744, 0.02305614, 0.06008151, 0.1565651)

# widths in um
NFET_WIDTH = 0.42
PFET_WIDTH = 0.72
SELECT_PFET_WIDTH = 0.96

# upper half: the XNOR, the Z gate and its hold
XNOR_SELECT = 0.79
XNOR_STEER = 1.36
NEG_INVERTER = 1.87
Z_HOLD = 2.55
Z_GATE = 3.23
NEG_GATE = 3.91
# lower half: the AOI22 and the PP buffer, whose first gate carries the gated node down
SELECT_GATES = [1.33, 2.03, 2.73, 3.43]
BUFFER_GATES = [4.42, 4.90]


def place(cell):
    """Devices, the two rail crossings and the gate pads."""
    n, p = NFET_WIDTH, PFET_WIDTH

    # upper half: pi nfet and steering nfets, then the Z gate, its hold and NEG's inverter
    cell.island(1, "n", XNOR_SELECT, ["pick", "NEG"], ["sel_n"], n)
    cell.island(1, "n", NEG_INVERTER, ["neg_n", "VGND", "gated", "pick", "sel_n"], ["NEG", "ZN", "Z", "NEG"], n,
                [0.68, 0.68, 0.68])
    cell.island(1, "p", XNOR_SELECT, ["neg_n", "pick", "sel_n"], ["sel_n", "neg_n"], p, [0.57])
    cell.island(1, "p", Z_HOLD, ["pick", "gated"], ["ZN"], p, ends=(0.215, 0.34))
    cell.island(1, "p", NEG_GATE, ["neg_n", "VPWR"], ["NEG"], p)

    # lower half: AOI22 with X and X2 next to the select node, then the buffer
    cell.island(0, "n", SELECT_GATES[0], ["sel_n", "~select_x", "VGND", "~select_x2", "sel_n"],
                ["X", "A", "AM", "X2"], n, [0.70, 0.70, 0.70])
    cell.island(0, "p", SELECT_GATES[0], ["select_up", "VPWR", "select_up", "sel_n", "select_up"],
                ["X", "A", "AM", "X2"], SELECT_PFET_WIDTH, [0.70, 0.70, 0.70])
    cell.island(0, "n", BUFFER_GATES[0], ["pp_n", "VGND", "PP"], ["gated", "pp_n"], n, ends=(0.215, 0.34))
    cell.island(0, "p", BUFFER_GATES[0], ["pp_n", "VPWR", "PP"], ["gated", "pp_n"], p, ends=(0.215, 0.34))

    # carry sel_n up and gated down across the VPWR rail
    cell.join(XNOR_SELECT)
    cell.join(BUFFER_GATES[0])

    # pads
    for x, row in ((XNOR_SELECT, "low"), (XNOR_STEER, "high"), (NEG_INVERTER, "mid"), (Z_HOLD, "mid"),
                   (Z_GATE, "mid"), (NEG_GATE, "low"), (BUFFER_GATES[0], "mid")):
        cell.contact(1, x, row)
    for x in SELECT_GATES + BUFFER_GATES[1:]:
        cell.contact(0, x, "mid")
    cell.contact(0, XNOR_SELECT, "low")


def wire(cell):
    """li1 and met1 of both halves, and the pin points."""

    # bring sel_n to the XNOR's pass sources
    cell.li(1, (4.125, 0.5), (4.25, 0.5))
    cell.li(1, (4.25, 0.5), (4.25, 0.76), (4.45, 0.76))
    cell.mcon(1, 4.45, 0.76, horizontal=False)
    cell.met1(1, (4.45, 0.76), (4.79, 0.76), (4.79, 1.56), (4.13, 1.56), (4.13, 1.84), (1.99, 1.84))
    cell.mcon(1, 1.99, 1.84, horizontal=True)
    cell.li(1, (1.99, 1.84), (1.99, 1.88), (1.43, 1.88))
    cell.mcon(1, 1.43, 1.88, horizontal=True)
    cell.met1(1, (1.43, 1.88), (0.65, 1.88), (0.65, 1.2))
    cell.mcon(1, 0.65, 1.2, horizontal=False)
    cell.li(1, (0.65, 1.2), (0.79, 1.2), (0.79, 0.955))

    # carry gated to the buffer's crossing
    cell.li(1, (2.89, 0.42), (2.89, 2.3))
    cell.mcon(1, 2.89, 2.22, horizontal=True)
    cell.met1(1, (2.89, 2.22), (4.47, 2.22))
    cell.mcon(1, 4.47, 2.22, horizontal=True)
    cell.li(1, (4.47, 2.22), (4.99, 2.22), (4.99, 1.19), (4.42, 1.19))

    # tie neg_n to its gate and sources
    cell.li(1, (1.655, 0.5), (1.53, 0.5), (1.53, 1.54), (0.575, 1.54), (0.575, 1.8))
    cell.mcon(1, 1.53, 1.5, horizontal=True)
    cell.met1(1, (1.53, 1.5), (3.695, 1.5))
    cell.mcon(1, 3.695, 1.5, horizontal=True)
    cell.li(1, (3.695, 1.5), (3.695, 1.8))

    # tie the four pick contacts
    cell.li(1, (0.575, 0.5), (0.65, 0.5))
    cell.mcon(1, 0.65, 0.5, horizontal=True)
    cell.met1(1, (0.65, 0.5), (0.65, 0.46), (3.57, 0.46), (3.57, 0.5))
    cell.mcon(1, 3.57, 0.5, horizontal=True)
    cell.li(1, (0.575, 0.5), (0.17, 0.5), (0.17, 2.22), (0.23, 2.22))
    cell.mcon(1, 0.23, 2.22, horizontal=True)
    cell.met1(1, (0.23, 2.22), (1.93, 2.22))
    cell.mcon(1, 0.93, 2.22, horizontal=True)
    cell.li(1, (0.93, 2.22), (1.075, 2.22))
    cell.mcon(1, 1.93, 2.22, horizontal=True)
    cell.li(1, (1.93, 2.22), (2.335, 2.22))

    # tie NEG to its gates and the pi source
    cell.li(1, (1.005, 0.5), (1.13, 0.5), (1.13, 0.8))
    cell.mcon(1, 1.13, 0.8, horizontal=True)
    cell.met1(1, (1.13, 0.8), (2.25, 0.8), (2.25, 1.12), (3.57, 1.12))
    cell.mcon(1, 1.87, 0.85, horizontal=True)
    cell.li(1, (1.87, 0.85), (1.87, 1.19))
    cell.mcon(1, 3.57, 1.12, horizontal=True)
    cell.li(1, (3.57, 1.12), (3.91, 1.12))

    # place the pins of the upper half
    cell.pin('NEG', 1, 1.87, 1.19)
    cell.pin('ZN', 1, 2.55, 1.19)
    cell.pin('Z', 1, 3.23, 1.19)

    # join the select node's contacts
    cell.li(0, (1.115, 0.58), (1.115, 0.76))
    cell.met1(0, (1.115, 0.76), (3.645, 0.76))
    cell.li(0, (3.645, 0.76), (3.645, 0.58))
    cell.li(0, (3.645, 0.76), (3.08, 0.76))
    cell.li(0, (3.08, 0.76), (3.08, 1.8))
    cell.li(0, (1.115, 0.76), (0.79, 0.76))
    cell.mcon(0, 1.115, 0.76, horizontal=True)
    cell.mcon(0, 3.645, 0.76, horizontal=True)

    # tie the AOI22's pull-up node
    cell.met1(0, (1.115, 1.82), (2.38, 1.82))
    cell.met1(0, (2.38, 1.82), (3.645, 1.82))
    cell.mcon(0, 1.115, 1.82, horizontal=True)
    cell.mcon(0, 2.38, 1.82, horizontal=True)
    cell.mcon(0, 3.645, 1.82, horizontal=True)

    # drive pp_n onto the output gate
    cell.li(0, (4.205, 0.58), (4.205, 1.8))
    cell.li(0, (4.205, 1.2), (4.9, 1.2))

    # join PP's drains
    cell.li(0, (5.24, 0.58), (5.24, 1.8))

    # reach AM's pin point
    cell.li(0, (2.73, 1.19), (2.55, 1.19))

    # place the pins of the lower half
    cell.pin('PP', 0, 5.27, 0.51)
    cell.pin('X', 0, 1.19, 1.19)
    cell.pin('A', 0, 1.87, 1.19)
    cell.pin('AM', 0, 2.55, 1.19)
    cell.pin('X2', 0, 3.57, 1.19)


def draw(layout):
    cell = Cell(layout, NAME, SITES, [name for name, _ in PORTS])
    place(cell)
    wire(cell)
    return cell.finish()
