"""Liberty figures at a table point"""

from . import liberty
from .liberty import LibertyError


class FigureError(LibertyError):
    """A Liberty cell or table point that a figure cannot be read from."""


def tables(cell_group):
    """Delay tables of a Liberty cell by (pin, output, sense, edge)."""
    found = {}
    for pin_group in cell_group.find("pin"):
        if pin_group.attributes.get("direction") != "output":
            continue
        for timing in pin_group.find("timing"):
            for edge in ("rise", "fall"):
                found[(timing.attributes["related_pin"], pin_group.arguments[0], timing.attributes["timing_sense"],
                       edge)] = liberty.lookup(timing.one(f"cell_{edge}"))
    if not found:
        raise FigureError(f"{cell_group.arguments[0]} has no timing table")
    return found


def energies(cell_group):
    """Rise and fall internal power tables of a Liberty cell by (related pin, pin)."""
    found = {}
    for pin_group in cell_group.find("pin"):
        for power in pin_group.find("internal_power"):
            rise = liberty.lookup(power.one("rise_power"))
            fall = liberty.lookup(power.one("fall_power"))
            found[(power.attributes["related_pin"], pin_group.arguments[0])] = (rise, fall)
    return found


def interpolate(index_1, index_2, rows, slew, load):
    """Bilinear value of a table at a point inside its index."""
    def bracket(index, value):
        if not index[0] <= value <= index[-1]:
            raise FigureError(f"{value} lies outside the index {index[0]} to {index[-1]}")
        for position in range(len(index) - 1):
            if index[position] <= value <= index[position + 1]:
                share = (value - index[position]) / (index[position + 1] - index[position])
                return position, share
        return len(index) - 2, 1.0

    row, row_share = bracket(index_1, slew)
    column, column_share = bracket(index_2, load)
    top = rows[row][column] * (1 - column_share) + rows[row][column + 1] * column_share
    bottom = rows[row + 1][column] * (1 - column_share) + rows[row + 1][column + 1] * column_share
    return top * (1 - row_share) + bottom * row_share


def worst_delay(cell_group, output, slew, load):
    """Slowest delay to one output at a point, over every arc and both edges, with its arc."""
    best = None
    for (pin, out, sense, edge), (index_1, index_2, rows) in tables(cell_group).items():
        if out != output:
            continue
        value = interpolate(index_1, index_2, rows, slew, load)
        if best is None or value > best[0]:
            best = (value, f"{pin} {edge} ({sense.split('_')[0]})")
    if best is None:
        raise FigureError(f"no arc to {output}")
    return best


def delays_by_pin(cell_group, slew, load):
    """Worst delay in ns from each related pin to any output at one point, with its output and edge."""
    found = {}
    for (pin, output, _, edge), (index_1, index_2, rows) in tables(cell_group).items():
        value = interpolate(index_1, index_2, rows, slew, load)
        if pin not in found or value > found[pin][0]:
            found[pin] = (value, f"{pin} to {output}, {edge}")
    return found


def largest_energy(cell_group, slew, load):
    """Largest rise plus fall internal energy of any related pin and output at a point, in fJ."""
    found = []
    for (index_1, index_2, rise), (_, _, fall) in energies(cell_group).values():
        found.append(interpolate(index_1, index_2, rise, slew, load) + interpolate(index_1, index_2, fall, slew, load))
    if not found:
        raise FigureError(f"{cell_group.arguments[0]} has no internal power table")
    return 1000 * max(found)
