"""FA_X1 cell"""

from ..template import Cell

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
SITES = 14
DESCRIPTION = ("Full adder: a static mirror adder whose carry and sum nodes are restored by an output inverter "
               "each. Every node is full swing.")
DATASHEET_NOTE = """
FA_X1 is faster than fa_1 at the same point but larger, and it leaks far more. The area comes from
the first template, which places every gate on a 0.68 um pitch, so the cell is 14 sites where the
rules allow about 9; the denser template is the next issue. The same pitch gives about twice the
kit's drain area on every inner node (0.111 against 0.057 um2 in the extracted netlists), which
adds to the switched charge and so to the energy. Every nfet is the low-threshold nfet_01v8_lvt,
which the library uses in every cell so that a node pulled up through an nfet keeps half the supply
at the slow corners, and its off current sets the leakage.
"""

# Liberty functions and the output load index in pF (the kit's fa_1 grid)
FUNCTIONS = {"SUM": "(A^B)^CIN", "COUT": "(A&B) | (A&CIN) | (B&CIN)"}
LOADS = (0.0005, 0.001302939, 0.003395301, 0.008847744, 0.02305614, 0.06008151, 0.1565651)
NFET_WIDTH = 0.42
PFET_WIDTH = 0.72

CARRY_GATES = ["A", "B", "A", "CIN", "B", "cout_n"]
SUM_GATES = ["A", "B", "A", "CIN", "B", "cout_n", "CIN", "sum_n"]


def draw(layout):
    cell = Cell(layout, NAME, SITES, [name for name, _ in PORTS])

    # place the carry gate and COUT inverter in the lower half
    cell.island(0, "n", 1, ["carry_shared_n", "VGND", "~carry_series_n", "cout_n", "carry_shared_n", "VGND", "COUT"],
                CARRY_GATES, NFET_WIDTH)
    cell.island(0, "p", 1, ["carry_shared_p", "VPWR", "~carry_series_p", "cout_n", "carry_shared_p", "VPWR", "COUT"],
                CARRY_GATES, PFET_WIDTH)

    # place the sum gate and SUM inverter in the upper half
    cell.island(1, "n", 1, ["VGND", "sum_shared_n", "VGND", "~sum_series_n2", "~sum_series_n1", "sum_n",
                            "sum_shared_n", "VGND", "SUM"], SUM_GATES, NFET_WIDTH)
    cell.island(1, "p", 1, ["VPWR", "sum_shared_p", "VPWR", "~sum_series_p2", "~sum_series_p1", "sum_n",
                            "sum_shared_p", "VPWR", "SUM"], SUM_GATES, PFET_WIDTH)

    # join columns 2 to 12, whose gates match in both halves
    for k in range(2, 14, 2):
        cell.join(k)

    # tie A on columns 2 and 6 in the carry half
    cell.contact(0, 2)
    cell.contact(0, 6)
    cell.li(0, (2, 3), (6, 3))
    cell.pin("A", 0, 2, 3)

    # connect the carry shared nodes
    for j in (1, 6):
        cell.mcon(0, 1, j)
        cell.mcon(0, 9, j)
        cell.met1(0, (1, j), (9, j))

    # route cout_n to the COUT inverter gate
    # Columns 8 and 10 get their contacts in the sum half, which leaves track 3 free here for this li1 run.
    cell.li(0, (7, 1), (7, 5))
    cell.li(0, (7, 3), (12, 3))
    cell.contact(0, 12)

    # bring out COUT
    cell.li(0, (13, 1), (13, 5))
    cell.pin("COUT", 0, 13, 3)

    # tie B on columns 4 and 10 in the sum half
    for k in (4, 10):
        cell.contact(1, k)
        cell.li(1, (k, 3), (k, 4))
        cell.mcon(1, k, 4)
    cell.met1(1, (4, 4), (10, 4))
    cell.pin("B", 1, 4, 3)

    # tie CIN on columns 8 and 14 in the sum half
    for k in (8, 14):
        cell.contact(1, k)
        cell.mcon(1, k, 3)
    cell.met1(1, (8, 3), (14, 3))
    cell.pin("CIN", 1, 8, 3)

    # connect the sum shared nodes
    for j in (1, 6):
        cell.mcon(1, 3, j)
        cell.mcon(1, 13, j)
        cell.met1(1, (3, j), (13, j))

    # route sum_n to the SUM inverter gate
    cell.li(1, (11, 1), (11, 5))
    cell.mcon(1, 11, 2)
    cell.contact(1, 16)
    cell.li(1, (16, 3), (16, 2))
    cell.mcon(1, 16, 2)
    cell.met1(1, (11, 2), (16, 2))

    # bring out SUM
    cell.li(1, (17, 1), (17, 5))
    cell.pin("SUM", 1, 17, 5)

    return cell.finish()
