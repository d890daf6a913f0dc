"""FA_X1 cell"""

from ..template import ROWS, Cell, track

NAME = "FA_X1"
PORTS = [
    ("A", "INPUT"),
    ("B", "INPUT"),
    ("CIN", "INPUT"),
    ("SUM", "OUTPUT"),
    ("COUT", "OUTPUT"),
    ("VGND", "INOUT"),
    ("VNB", "INOUT"),
    ("VPB", "INOUT"),
    ("VPWR", "INOUT"),
]
SITES = 10
DESCRIPTION = ("Full adder: a static mirror adder whose carry and sum nodes are restored by an output inverter "
               "each. Every node is full swing.")
# the datasheets fill {energy} with the measured ratio of the kit comparison
DATASHEET_NOTE = """
FA_X1 is 10 sites on the dense template, 1.25 times fa_1's area in a double-height cell. Both
halves share six gate columns through joins across the VPWR rail, so every gate pitch is the
contacted 0.48 um, and the outputs sit 0.34 um from their inverter's gate pad so that they cross
the pad rows on li1. Its pfets are 0.72 um wide against fa_1's 0.42 um, which makes it faster, and
its extracted netlist holds 6.10 um2 of source and drain against fa_1's 4.66 um2. {energy} Every
nfet is the low-threshold nfet_01v8_lvt, which the library uses in every cell so that a node pulled
up through an nfet keeps half the supply at the slow corners, and its off current sets the leakage.
"""

# Liberty functions and the output load index in pF (the kit's fa_1 grid)
FUNCTIONS = {"SUM": "(A^B)^CIN", "COUT": "(A&B) | (A&CIN) | (B&CIN)"}
LOADS = (0.0005, 0.001302939, 0.003395301, 0.008847744, 0.02305614, 0.06008151, 0.1565651)
NFET_WIDTH = 0.42
PFET_WIDTH = 0.72

CARRY_GATES = ["A", "B", "A", "CIN", "B", "cout_n"]
SUM_GATES = ["A", "B", "A", "CIN", "B", "cout_n", "CIN", "sum_n"]

# Both halves share the first six gate columns through joins, so every pitch is the contacted one.
FIRST_GATE = 0.55
PITCHES = [0.48] * 7
GATES = [round(FIRST_GATE + 0.48 * index, 3) for index in range(8)]
# met1 tracks over the diffusion, as near the rails as their spacing allows
N_TRACK = 0.5
P_TRACK = 2.22
# The outputs sit one pad's clearance past their gates, so their strips can cross the pad rows.
OUTPUT_END = 0.34


def tie_shared(cell, half, islands, prefix):
    """Tie the two columns of each island's shared node with met1 over its diffusion."""
    for island, y in zip(islands, (N_TRACK, P_TRACK)):
        first, second = [x for x, net in zip(island.columns, island.nets) if net.startswith(prefix)]
        cell.mcon(half, first, y)
        cell.mcon(half, second, y)
        cell.met1(half, (first, y), (second, y))


def restore(cell, half, nfets, pfets, node, gate, output, pin_x):
    """Take node across the pad rows to the output inverter's gate, and bring out its output."""
    for net in (node, output):
        x = nfets.column(net)
        cell.li(half, (x, nfets.rows[0]), (x, pfets.rows[-1]))
    cell.contact(half, gate, "low")
    cell.li(half, (nfets.column(node), ROWS["low"]), (gate, ROWS["low"]))
    cell.pin(output, half, pin_x, track(1))


def draw(layout):
    cell = Cell(layout, NAME, SITES, [name for name, _ in PORTS])
    ends = (0.215, OUTPUT_END)

    # place the carry gate and COUT inverter in the lower half
    carry_n = cell.island(0, "n", FIRST_GATE, ["carry_shared_n", "VGND", "~carry_series_n", "cout_n", "carry_shared_n",
                                               "VGND", "COUT"], CARRY_GATES, NFET_WIDTH, PITCHES[:5], ends)
    carry_p = cell.island(0, "p", FIRST_GATE, ["carry_shared_p", "VPWR", "~carry_series_p", "cout_n", "carry_shared_p",
                                               "VPWR", "COUT"], CARRY_GATES, PFET_WIDTH, PITCHES[:5], ends)

    # place the sum gate and SUM inverter in the upper half
    sum_n = cell.island(1, "n", FIRST_GATE, ["VGND", "sum_shared_n", "VGND", "~sum_series_n2", "~sum_series_n1",
                                             "sum_n", "sum_shared_n", "VGND", "SUM"], SUM_GATES, NFET_WIDTH,
                        PITCHES, ends)
    sum_p = cell.island(1, "p", FIRST_GATE, ["VPWR", "sum_shared_p", "VPWR", "~sum_series_p2", "~sum_series_p1",
                                             "sum_n", "sum_shared_p", "VPWR", "SUM"], SUM_GATES, PFET_WIDTH,
                        PITCHES, ends)

    # join the six columns whose gates match in both halves
    for x in GATES[:6]:
        cell.join(x)

    # build the carry half: shared nodes, cout_n to the COUT inverter, COUT out
    tie_shared(cell, 0, (carry_n, carry_p), "carry_shared")
    restore(cell, 0, carry_n, carry_p, "cout_n", GATES[5], "COUT", track(9))

    # tie B in the carry half
    for x in (GATES[1], GATES[4]):
        cell.contact(0, x, "high")
        cell.mcon(0, x, ROWS["high"])
    cell.met1(0, (GATES[1], ROWS["high"]), (GATES[4], ROWS["high"]))
    cell.li(0, (GATES[1], ROWS["high"]), (GATES[1], track(3)), (track(3), track(3)))
    cell.pin("B", 0, track(3), track(3))

    # tie A in the sum half
    for x in (GATES[0], GATES[2]):
        cell.contact(1, x, "low")
    cell.li(1, (GATES[0], ROWS["low"]), (GATES[2], ROWS["low"]))
    cell.li(1, (GATES[0], ROWS["low"]), (GATES[0], track(3)), (track(1), track(3)))
    cell.pin("A", 1, track(1), track(3))

    # tie CIN in the sum half
    for x in (GATES[3], GATES[6]):
        cell.contact(1, x, "high")
        cell.mcon(1, x, ROWS["high"])
    cell.met1(1, (GATES[3], ROWS["high"]), (GATES[6], ROWS["high"]))
    cell.li(1, (GATES[3], ROWS["high"]), (GATES[3], track(4)), (track(5), track(4)))
    cell.pin("CIN", 1, track(5), track(4))

    # build the sum half: shared nodes, sum_n to the SUM inverter, SUM out
    tie_shared(cell, 1, (sum_n, sum_p), "sum_shared")
    restore(cell, 1, sum_n, sum_p, "sum_n", GATES[7], "SUM", sum_n.column("SUM"))

    return cell.finish()
