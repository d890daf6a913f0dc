"""BENC cell"""

from ..template import GRID, OFFSET, Cell, track

NAME = "BENC"
PORTS = [("B2", "INPUT"), ("B1", "INPUT"), ("B0", "INPUT"), ("NEG", "OUTPUT"), ("X", "OUTPUT"), ("X2", "OUTPUT"),
         ("Z", "OUTPUT"), ("ZN", "OUTPUT"), ("VGND", "INOUT"), ("VNB", "INOUT"), ("VPB", "INOUT"), ("VPWR", "INOUT")]
SITES = 22
DESCRIPTION = ("Radix-4 Booth encoder: two 6-transistor pass XNORs steer B1 by B0 and by B2, static gates "
               "form X2 and Z, and each select output has a buffer to drive a partial-product row, of three "
               "fingers for X and X2 and of two for NEG, Z and ZN.")
DATASHEET_NOTE = """
The kit has no Booth encoder, so BENC is set beside xor2_1, the gate at the heart of its X output.
BENC does more: it makes five outputs, each through a buffer sized for a partial-product row (three
fingers for X and X2, two for NEG, Z and ZN), so it is larger, slower to X and spends more energy
than one exclusive or. The B1 input drives the sources of both pass XNORs as well as gates, and B0
and B2 their sources and a two-finger inverter each, so the B pins draw more charge than a gate
input of the same drive would. The row bench drives them from ideal ramps, which hides that load
(design review W2). The cell is 22 sites (10.12 um), beside the 55.2 um of the BOOTH8X8 row that it
drives (nine BSELs and the correction BSEL, of 12 sites each). The pass devices of the two XNORs keep
a 0.68 um gate pitch so that their four local nets can cross between gate pads on li1, and the rest,
with the two-finger inverters of B0 and B2 and the two-finger nfet stack of x2_n, sits on the
template's dense pitches. Its leakage is that of the low-threshold nfet_01v8_lvt used in every cell.
"""

# Liberty functions and the output load index in pF (the kit's fa_1 grid, up to 157 fF for a row)
FUNCTIONS = {
    "NEG": "B2",
    "X": "B1^B0",
    "X2": "(B2^B1) & !(B1^B0)",
    "Z": "(B1^B0) | (B2^B1)",
    "ZN": "!((B1^B0) | (B2^B1))",
}
LOADS = (0.0005, 0.001302939, 0.003395301, 0.008847744, 0.02305614, 0.06008151, 0.1565651)

# widths in um
NFET, PFET = 0.62, 0.96

# The pass XNORs sit on the old 0.34 um column grid: gates on even columns, contacts on odd ones.
ORIGIN = -0.06


def column(index):
    return round(ORIGIN + 0.34 * index, 3)


# contact rows, half-local um
N_ROW = 0.42
P_ROW = 2.30
PAD = 1.19
# the steered output leaves its XNOR just under the pad row, clear of the met1 pads above and below
OUT_Y = 1.175
SN_Y = 1.88
# its contact sits lower on the pfet drain, a met1 space under the B1 contact beside it
SN_DROP = 1.85
B1_Y = 2.225
LANE_N = 0.845
LANE_P = 1.535
# met1 lanes of X and x2_n, each a met1 space from the rail beside it
X_Y = 2.225
X2N_Y = 0.50

# the inverter of the steer, and the column where its drains cross the pad row
INVERTER = (column(8), 3.14)
SN_X = 3.355

# lower half gates: X buffer, z_p gate (x_n then qn), ZN and Z buffers and the inverter of z_p
X_GATES = (4.255, 4.735, 5.215)
ZP_GATES = (5.695, 6.195)
ZN_GATES = (7.375, 7.935)
Z_GATES = (8.415, 8.975)
ZP_INVERTER = 9.455
# upper half gates: the x2_n stack (x_n, q, q, x_n) over the lower x_n gates, then q, NEG and X2
X2N_GATES = (X_GATES[0], X_GATES[1], X_GATES[2], ZP_GATES[0])
# the q strip left of this gate keeps a li1 space from the qn pad over the z_p gate
Q_GATE = 6.955
NEG_GATES = (7.435, 7.995)
X2_GATES = (8.475, 9.035, 9.515)

# An output strip sits 0.34 um from its buffer's one gate pad, so it can cross the pad row on li1.
CROSS = 0.34


def pitches(gates):
    return [round(right - left, 3) for left, right in zip(gates, gates[1:])]


def xnor(cell, half, steer, steer_n, out):
    """A 6-transistor pass XNOR of B1 and steer into out, with the two-finger inverter of steer."""
    x = column

    # place the pass pair, the transmission gate and the first inverter pfet
    cell.island(half, "n", x(2), ["B1", out, steer], [steer, "B1"], NFET, [0.68], (0.34, 0.34))
    cell.island(half, "p", x(2), ["VPWR", steer_n, out, "B1"], [steer, "B1", steer_n], PFET, [0.68, 0.68],
                (0.34, 0.34))

    # place the rest of the inverter, its gates bridged to the steer pad
    cell.island(half, "n", INVERTER[0], [steer_n, "VGND", steer_n], [steer, steer], NFET, pitches(INVERTER),
                (0.34, 0.215))
    cell.island(half, "p", INVERTER[1], ["VPWR", steer_n], [steer], PFET)
    cell.bridge(half, *INVERTER)
    for index in (2, 4, 6, 8):
        cell.contact(half, x(index))

    # tie the steer gates and the pass source
    cell.li(half, (x(2), track(1)), (x(2), PAD))
    cell.li(half, (x(8), track(2)), (x(8), PAD))
    cell.mcon(half, x(2), track(1))
    cell.mcon(half, x(5), track(1))
    cell.mcon(half, x(8), track(2))
    cell.met1(half, (x(2), track(1)), (x(5), track(1)), (x(5), track(2)), (x(8), track(2)))
    cell.pin(steer, half, track(4), track(1))

    # tie B1 to both transmission gates and the pass gate
    cell.li(half, (x(1), N_ROW), (x(1), PAD))
    cell.li(half, (x(4), PAD), (x(4), B1_Y))
    cell.mcon(half, x(1), PAD, horizontal=False)
    cell.mcon(half, x(4), B1_Y)
    cell.mcon(half, x(7), B1_Y)
    cell.met1(half, (x(1), PAD), (x(1), B1_Y), (x(7), B1_Y))

    # tie the inverted steer to its gate and all four drains
    cell.li(half, (x(6), PAD), (x(7), PAD), (x(7), N_ROW))
    cell.li(half, (x(7), PAD), (x(7), 1.54))
    cell.li(half, (x(3), SN_DROP), (x(3), P_ROW))
    cell.li(half, (SN_X, N_ROW), (SN_X, P_ROW))
    cell.mcon(half, x(3), SN_DROP)
    cell.mcon(half, x(7), 1.54)
    cell.mcon(half, SN_X, SN_Y)
    cell.met1(half, (x(3), SN_DROP), (x(3), SN_Y), (SN_X, SN_Y))
    cell.met1(half, (x(7), SN_Y), (x(7), 1.54))

    # join the two drains of the steered output
    cell.li(half, (x(3), N_ROW), (x(3), PAD))
    cell.li(half, (x(5), OUT_Y), (x(5), P_ROW))
    cell.mcon(half, x(3), OUT_Y, horizontal=False)
    cell.mcon(half, x(5), OUT_Y)
    cell.met1(half, (x(3), OUT_Y), (x(5), OUT_Y))


def crossing(cell, half, x, net):
    """Run an output from its nfet drain to its pfet drain on li1, with its access point over the nfets."""
    cell.li(half, (x, N_ROW), (x, P_ROW))
    cell.pin(net, half, round(track(round((x - OFFSET) / GRID)), 3), track(1))


def draw(layout):
    cell = Cell(layout, NAME, SITES, [name for name, _ in PORTS])

    # place the lower half: X buffer and z_p gate, then the ZN and Z buffers and the z_n inverter
    lower = list(X_GATES + ZP_GATES + ZN_GATES + Z_GATES) + [ZP_INVERTER]
    cell.island(0, "n", X_GATES[0], ["X", "VGND", "X", "VGND", "~zps", "z_p"], ["x_n"] * 4 + ["qn"], NFET,
                pitches(lower[:5]), (CROSS, 0.215))
    cell.island(0, "p", X_GATES[0], ["X", "VPWR", "X", "VPWR", "z_p", "VPWR", "ZN", "VPWR", "Z", "VPWR", "z_n"],
                ["x_n"] * 4 + ["qn", "z_p", "z_p", "z_n", "z_n", "z_p"], PFET, pitches(lower), (CROSS, 0.215),
                at={6: ZN_GATES[0] + CROSS, 8: Z_GATES[1] - CROSS})
    cell.island(0, "n", ZN_GATES[0], ["VGND", "ZN", "VGND", "Z", "VGND", "z_n"], ["z_p", "z_p", "z_n", "z_n", "z_p"],
                NFET, pitches(lower[5:]), at={1: ZN_GATES[0] + CROSS, 3: Z_GATES[1] - CROSS})

    # place the upper half: the x2_n stack, then q, NEG and X2 on one run of diffusion
    cell.island(1, "n", X2N_GATES[0], ["x2_n", "x2s", "VGND", "x2s", "x2_n"], ["x_n", "q", "q", "x_n"], NFET,
                pitches(X2N_GATES))
    cell.island(1, "p", X2N_GATES[0], ["VPWR", "x2_n", "VPWR"], ["x_n", "q"], PFET, pitches(X2N_GATES[:2]))
    upper = (Q_GATE,) + NEG_GATES + X2_GATES
    for kind, supply in (("n", "VGND"), ("p", "VPWR")):
        cell.island(1, kind, Q_GATE, ["q", supply, "NEG", supply, "X2", supply, "X2"],
                    ["qn", "b2_n", "b2_n", "x2_n", "x2_n", "x2_n"], NFET if kind == "n" else PFET, pitches(upper),
                    (CROSS, 0.215), at={2: NEG_GATES[0] + CROSS, 4: X2_GATES[0] + CROSS})

    # steer both halves
    xnor(cell, 0, "B0", "b0_n", "x_n")
    xnor(cell, 1, "B2", "b2_n", "qn")
    cell.join(column(4))
    cell.pin("B1", 0, track(0), track(2))

    # carry x_n up to the x2_n stack and qn down to the z_p gate
    cell.join(X2N_GATES[0])
    cell.join(X2N_GATES[3])
    cell.join(ZP_GATES[1])

    # drive x_n onto the X buffer, whose bridge carries it on to the z_p gate
    cell.contact(0, X_GATES[0])
    cell.bridge(0, X_GATES[0], ZP_GATES[0])
    cell.mcon(0, X_GATES[0], OUT_Y, horizontal=False)
    cell.met1(0, (column(5), OUT_Y), (X_GATES[0], OUT_Y))

    # join the two X strips on met1 by the VPWR rail, clear of the x_n pad
    outer = X_GATES[0] - CROSS
    inner = (X_GATES[1] + X_GATES[2]) / 2
    crossing(cell, 0, outer, "X")
    cell.li(0, (inner, N_ROW), (inner, P_ROW))
    cell.mcon(0, outer, X_Y)
    cell.mcon(0, inner, X_Y)
    cell.met1(0, (outer, X_Y), (inner, X_Y))

    # take z_p from the gate's two drains to the ZN buffer
    drain_p = (ZP_GATES[0] + ZP_GATES[1]) / 2
    drain_n = ZP_GATES[1] + 0.215
    cell.li(0, (drain_p, P_ROW), (drain_p, LANE_N))
    cell.li(0, (drain_n, N_ROW), (drain_n, LANE_N))
    cell.li(0, (drain_p, LANE_N), (ZN_GATES[0], LANE_N), (ZN_GATES[0], PAD))
    cell.contact(0, ZN_GATES[0])
    cell.bridge(0, *ZN_GATES)
    crossing(cell, 0, ZN_GATES[0] + CROSS, "ZN")

    # carry z_p on met1 past both buffers to the z_n inverter
    cell.contact(0, ZP_INVERTER, horizontal=True)
    cell.mcon(0, drain_n, LANE_N)
    cell.mcon(0, ZP_INVERTER, PAD)
    cell.met1(0, (drain_n, LANE_N), (ZP_INVERTER, LANE_N), (ZP_INVERTER, PAD))

    # return z_n to the Z buffer on both lanes
    end = ZP_INVERTER + 0.215
    cell.contact(0, Z_GATES[1])
    cell.bridge(0, *Z_GATES)
    cell.li(0, (end, N_ROW), (end, LANE_N), (Z_GATES[1], LANE_N), (Z_GATES[1], LANE_P), (end, LANE_P),
            (end, P_ROW))
    crossing(cell, 0, Z_GATES[1] - CROSS, "Z")

    # bring qn under the stack to its pad over the z_p gate and to the q inverter
    # The pad over the z_p gate has no gate in this half. Its join carries qn down to the z_p gate.
    turn = INVERTER[1]
    cell.contact(1, ZP_GATES[1], horizontal=True)
    cell.contact(1, Q_GATE)
    cell.mcon(1, ZP_GATES[1], PAD)
    cell.mcon(1, Q_GATE, PAD)
    cell.met1(1, (column(5), OUT_Y), (turn, OUT_Y), (turn, LANE_N), (Q_GATE, LANE_N), (Q_GATE, PAD))
    cell.met1(1, (ZP_GATES[1], LANE_N), (ZP_GATES[1], PAD))

    # join the two mid nodes of the stack under its q pad
    left = (X2N_GATES[0] + X2N_GATES[1]) / 2
    right = (X2N_GATES[2] + X2N_GATES[3]) / 2
    cell.li(1, (left, N_ROW), (left, LANE_N), (right, LANE_N), (right, N_ROW))

    # return q over the stack to the bridge of its two q gates
    q_column = Q_GATE - CROSS
    cell.contact(1, X2N_GATES[2], horizontal=True)
    cell.bridge(1, X2N_GATES[1], X2N_GATES[2])
    cell.li(1, (q_column, N_ROW), (q_column, P_ROW))
    cell.li(1, (q_column, LANE_P), (X2N_GATES[2], LANE_P), (X2N_GATES[2], PAD))

    # tie the three drains of x2_n and carry it on met1 to the X2 buffer
    first = X2N_GATES[0] - 0.215
    last = X2N_GATES[3] + 0.215
    cell.li(1, (first, N_ROW), (first, LANE_P), (left, LANE_P), (left, P_ROW))
    cell.contact(1, X2_GATES[0])
    cell.bridge(1, X2_GATES[0], X2_GATES[2])
    cell.mcon(1, first, X2N_Y)
    cell.mcon(1, last, X2N_Y)
    cell.mcon(1, X2_GATES[0], PAD, horizontal=False)
    cell.met1(1, (first, X2N_Y), (X2_GATES[0], X2N_Y), (X2_GATES[0], PAD))

    # join the two X2 strips under the bridge
    outer = X2_GATES[2] + 0.215
    crossing(cell, 1, X2_GATES[0] + CROSS, "X2")
    cell.li(1, (outer, N_ROW), (outer, P_ROW))
    cell.li(1, (X2_GATES[0] + CROSS, LANE_N), (outer, LANE_N))

    # carry b2_n on met1 to the NEG buffer
    cell.contact(1, NEG_GATES[0])
    cell.bridge(1, *NEG_GATES)
    cell.mcon(1, NEG_GATES[0], PAD, horizontal=False)
    cell.met1(1, (SN_X, SN_Y), (NEG_GATES[0], SN_Y), (NEG_GATES[0], PAD))
    crossing(cell, 1, NEG_GATES[0] + CROSS, "NEG")

    return cell.finish()
