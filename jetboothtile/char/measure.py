"""Waveform measurements"""

import math
from dataclasses import dataclass

# thresholds in share of the supply, as in the kit's Liberty
DELAY_THRESHOLD = 0.5
SLEW_LOW = 0.2
SLEW_HIGH = 0.8

# share of the supply that an output may lie from its rail when it counts as settled
SETTLED = 0.02


class MeasurementError(ValueError):
    """A waveform that gives no figure."""


@dataclass
class Waveform:
    """Columns of one transient, each a list of floats over the shared time column."""

    path: str
    columns: dict

    @property
    def time(self):
        return self.columns["time"]

    def column(self, name):
        if name not in self.columns:
            raise MeasurementError(f"{self.path}: no column {name} (have {', '.join(self.columns)})")
        return self.columns[name]


def read_wrdata(path, expected):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    expected lists the vector names that must be present besides time.
    """
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasurementError(f"{path}: cannot read ({error.strerror})")
    if not lines:
        raise MeasurementError(f"{path}: empty")
    header = lines[0].split()
    if not header or header[0] != "time":
        raise MeasurementError(f"{path}: the first line is not a header starting with time")
    if len(set(header)) != len(header):
        raise MeasurementError(f"{path}: repeated column names")
    missing = [name for name in expected if name not in header]
    if missing:
        raise MeasurementError(f"{path}: no column {', '.join(missing)}")
    columns = {name: [] for name in header}
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if not words and number == len(lines):
            continue
        if len(words) != len(header):
            raise MeasurementError(f"{path}:{number}: {len(words)} values where the header names {len(header)}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise MeasurementError(f"{path}:{number}: not a number in '{line.strip()}'")
        if not all(math.isfinite(value) for value in values):
            raise MeasurementError(f"{path}:{number}: a value that is not finite")
        for name, value in zip(header, values):
            columns[name].append(value)
    time = columns["time"]
    if len(time) < 2:
        raise MeasurementError(f"{path}: fewer than two time points")
    if any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise MeasurementError(f"{path}: time does not increase")
    return Waveform(path, columns)


def value_at(time, values, moment):
    """Linear interpolation of values at a moment inside the time column."""
    if moment < time[0] or moment > time[-1]:
        raise MeasurementError(f"time {moment:.4g} s lies outside the run ({time[0]:.4g} to {time[-1]:.4g} s)")
    low, high = 0, len(time) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= moment:
            low = middle
        else:
            high = middle
    span = time[high] - time[low]
    share = (moment - time[low]) / span if span else 0.0
    return values[low] + share * (values[high] - values[low])


def crossing(time, values, level, rising, start, stop):
    """The last time within start to stop at which values cross level in the given direction."""
    found = None
    for index in range(1, len(time)):
        if time[index] < start or time[index - 1] > stop:
            continue
        before, after = values[index - 1], values[index]
        if rising and before < level <= after or not rising and before > level >= after:
            moment = time[index - 1] + (level - before) / (after - before) * (time[index] - time[index - 1])
            if start <= moment <= stop:
                found = moment
    if found is None:
        direction = "rising" if rising else "falling"
        raise MeasurementError(f"no {direction} crossing of {level:.4g} between {start:.4g} and {stop:.4g} s")
    return found


def integral(time, values, start, stop):
    """Trapezoidal integral of values from start to stop."""
    if stop < start:
        raise MeasurementError(f"integral from {start:.4g} to an earlier {stop:.4g} s")
    total = 0.0
    for index in range(1, len(time)):
        left, right = max(time[index - 1], start), min(time[index], stop)
        if right <= left:
            continue
        if left == time[index - 1] and right == time[index]:
            total += 0.5 * (values[index - 1] + values[index]) * (right - left)
        else:
            total += 0.5 * (value_at(time, values, left) + value_at(time, values, right)) * (right - left)
    return total


@dataclass
class Edge:
    """Delay and slew of one output edge, in seconds."""

    rising: bool
    delay: float
    slew: float
    settle: float


def edge(time, pin, output, vdd, input_rising, output_rising, start, stop):
    """Delay from the pin's 50% to the output's 50%, and the output's 20% to 80% time.

    start and stop bound the window of this edge, from the start of the input ramp to the next one.
    The output must have settled within SETTLED of its new rail at stop.
    """
    if vdd <= 0:
        raise MeasurementError(f"supply {vdd} V is not positive")
    input_middle = crossing(time, pin, DELAY_THRESHOLD * vdd, input_rising, start, stop)
    output_middle = crossing(time, output, DELAY_THRESHOLD * vdd, output_rising, start, stop)
    low = crossing(time, output, SLEW_LOW * vdd, output_rising, start, stop)
    high = crossing(time, output, SLEW_HIGH * vdd, output_rising, start, stop)
    final = value_at(time, output, stop)
    rail = vdd if output_rising else 0.0
    if abs(final - rail) > SETTLED * vdd:
        raise MeasurementError(f"output at {final:.4g} V has not settled to {rail:.4g} V by {stop:.4g} s")
    slew = high - low if output_rising else low - high
    if slew <= 0:
        raise MeasurementError(f"output crosses 20% and 80% out of order (slew {slew:.4g} s)")

    # last moment outside the settled band, from the input's 50%
    band = (1 - SETTLED) * vdd if output_rising else SETTLED * vdd
    entered = crossing(time, output, band, output_rising, start, stop)
    return Edge(output_rising, output_middle - input_middle, slew, entered - input_middle)


def supply_current(waveform, sources):
    """Current drawn from the supplies at each time point, positive out of the supply."""
    columns = [waveform.column(f"i({source})") for source in sources]
    return [-sum(values) for values in zip(*columns)]


def internal_energy(time, current, vdd, start, stop, leak_before, leak_after, switch, load_energy):
    """Energy from the supplies within start to stop, less leakage and the load's charge.

    leak_before applies until the input's switching moment, leak_after from then on; load_energy
    is the load's C V squared where the output rises in this window, else zero.
    """
    drawn = vdd * integral(time, current, start, stop)
    leakage = vdd * (leak_before * (switch - start) + leak_after * (stop - switch))
    return drawn - leakage - load_energy


def pin_charge(time, current, start, stop):
    """Charge that a pin's source delivers within start to stop, positive into the cell."""
    return -integral(time, current, start, stop)


def slowest(values, tolerance):
    """Indices of values within tolerance (a share) of the largest, the largest first.

    values are delays, which may be negative for slow input ramps, so the margin is taken of the
    largest magnitude.
    """
    if not values:
        raise MeasurementError("no value to pick the slowest from")
    if any(not math.isfinite(value) for value in values):
        raise MeasurementError("a value that is not finite")
    worst = max(values)
    margin = tolerance * abs(worst)
    order = sorted(range(len(values)), key=lambda index: -values[index])
    return [index for index in order if values[index] >= worst - margin]
