"""Via stack from li1"""

import math

from ..tech import RULES

STACK = ["li1", "met1", "met2", "met3", "met4"]
CUTS = {"met1": "mcon", "met2": "via", "met3": "via2", "met4": "via3"}

# minimum metal areas in um^2 (the kit's m1.6, m2.6 and m3.6)
MIN_AREA = {name: RULES[name + ".area"] for name in ("met1", "met2", "met3")}


def _pads(top):
    """Cut size and the pad below and above it, each as (side, end) enclosures."""
    return {
        "met1": (RULES["mcon.size"], (0.0, 0.0), (RULES["met1.mcon_enclosure"], RULES["met1.mcon_enclosure_end"])),
        "met2": (RULES["via.size"], (RULES["via.met1_enclosure"], RULES["via.met1_enclosure_end"]),
                 (RULES["via.met2_enclosure"], RULES["via.met2_enclosure_end"])),
        "met3": (RULES["via2.size"], (RULES["via2.met2_enclosure"], RULES["via2.met2_enclosure_end"]),
                 (RULES["via2.met3_enclosure"], RULES["via2.met3_enclosure"])),
        "met4": (RULES["via3.size"], (RULES["via3.met3_enclosure"], RULES["via3.met3_enclosure_end"]),
                 (RULES["via3.met4_enclosure"], RULES["via3.met4_enclosure"])),
    }[top]


def via_stack(canvas, x, y, top="met1", bottom="li1", horizontal=True):
    """Draw cuts and landing pads from bottom to top, centred on (x, y).

    Pads are stretched along x when horizontal is true, else along y.
    """
    if bottom not in STACK or top not in STACK or STACK.index(top) <= STACK.index(bottom):
        raise ValueError(f"no via stack from {bottom!r} to {top!r}")
    low, high = STACK.index(bottom), STACK.index(top)
    pads = {}
    for level in STACK[low + 1:high + 1]:
        size, below, above = _pads(level)
        lower = STACK[STACK.index(level) - 1]
        canvas.centred(CUTS[level], x, y, size, size)
        for name, (side, end) in ((lower, below), (level, above)):
            w = size + 2 * (end if horizontal else side)
            h = size + 2 * (side if horizontal else end)
            old = pads.get(name, (0, 0))
            pads[name] = (max(old[0], w), max(old[1], h))
    for name, (w, h) in pads.items():
        if name == "li1":
            w, h = max(w, RULES["li1.width"]), max(h, RULES["li1.width"])
        if name in ("met3", "met4"):
            w, h = max(w, RULES["met3.width"]), max(h, RULES["met3.width"])

        # No wire lands on a pad inside the stack, so it is lengthened to the minimum area itself.
        if name not in (bottom, top) and w * h < MIN_AREA[name]:
            if horizontal:
                w = math.ceil(round(MIN_AREA[name] / h / 0.01, 6)) * 0.01
            else:
                h = math.ceil(round(MIN_AREA[name] / w / 0.01, 6)) * 0.01
        pads[name] = (w, h)
        canvas.centred(name, x, y, w, h)
    return pads
