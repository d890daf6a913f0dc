"""Specify blocks from a Liberty library"""

import re

from . import liberty
from .liberty import LibertyError

# table point of the written delays: the third slew and the third load of the index
POINT = (2, 2)

BLOCK = re.compile(r"\n(?:[ \t]*// delays in ns[^\n]*\n)?[ \t]*specify\b.*?\bendspecify[ \t]*\n", re.S)
TIMESCALE = "`timescale 1ns / 1ps"


def delays(cell):
    """(pin, output, sense) to (rise, fall) delays in ns at POINT, from one Liberty cell group."""
    found = {}
    for pin_group in cell.find("pin"):
        if pin_group.attributes.get("direction") != "output":
            continue
        output = pin_group.arguments[0]
        for timing in pin_group.find("timing"):
            pin = timing.attributes.get("related_pin")
            sense = timing.attributes.get("timing_sense")
            if not pin or sense not in ("positive_unate", "negative_unate"):
                raise LibertyError(f"{cell.arguments[0]}/{output}: a timing group without a related pin and a unate sense")
            values = []
            for edge in ("cell_rise", "cell_fall"):
                _, _, rows = liberty.lookup(timing.one(edge))
                values.append(rows[POINT[0]][POINT[1]])
            found[(pin, output, sense)] = tuple(values)
    return found


def specify(cell, slews, loads):
    lines = ["  // delays in ns at the typical corner, "
             f"{slews[POINT[0]]:g} ns input slew and {loads[POINT[1]] * 1000:g} fF load",
             "  specify"]
    for (pin, output, sense), (rise, fall) in delays(cell).items():
        polarity = "+" if sense == "positive_unate" else "-"
        lines.append(f"    ({pin} {polarity}=> {output}) = ({rise:.4f}, {fall:.4f});")
    lines.append("  endspecify")
    return "\n".join(lines) + "\n"


def with_specify(text, block):
    """A model's text with its specify block replaced, or added before endmodule, and a timescale."""
    text = BLOCK.sub("\n", text)
    if text.count("endmodule") != 1:
        raise LibertyError("the model must hold exactly one module")
    body, tail = text.rsplit("endmodule", 1)
    text = body.rstrip("\n") + "\n\n" + block + "endmodule" + tail
    if TIMESCALE not in text:
        lines = text.split("\n")
        title = 1 if lines and lines[0].startswith("//") else 0
        lines.insert(title, TIMESCALE)
        text = "\n".join(lines)
    return text
