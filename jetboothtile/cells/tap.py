"""TAP cell"""

from ..template import tap_cell

NAME = "TAP"
PORTS = [("VGND", "INOUT"), ("VPWR", "INOUT")]
WELLTAP = True


def draw(layout):
    return tap_cell(layout, NAME).finish()
