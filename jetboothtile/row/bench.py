"""Row bench in ngspice"""

import math
import os
import re
import shutil
import subprocess
import threading
from dataclasses import dataclass, field

from . import INPUTS, LOAD_FF, OUTPUTS, SLEW_NS, RowError, levels, step_kind
from ..char import spice

# Each state is held this long, which is several times the slowest row's B to PP delay at ss.
PERIOD_NS = 3.0

# an output is settled within this share of the supply from its rail at the end of a step
SETTLED = 0.1

# no internal time step longer than this, so that a quiet stretch keeps its points
LARGEST_NS = 0.2

# a session that runs longer than this many seconds for each step has hung
SECONDS_PER_STEP = 20

# ngspice's own truncation tolerance: on our row the worst delays and the energy a step lay within
# 0.7% of the characteriser's trtol of 0.1 at tt and ss, at a fifth of the CPU time
RELTOL = 1e-4
TRTOL = 7

# the kit row's flow names its supplies VDD and VSS
SUPPLY_NODES = {"VPWR": "vpwr", "VPB": "vpwr", "VDD": "vpwr", "VGND": "0", "VNB": "0", "VSS": "0"}
CURRENT = "i(vvpwr)"
DATA = "row.txt"


def ramp_ns():
    """Rail-to-rail time of an input ramp whose 20% to 80% time is the table slew."""
    return SLEW_NS / 0.6


# deck

def check_ports(ports):
    """Stop on a row subcircuit port that is no input, output or supply, or on one that is missing."""
    stray = [port for port in ports if port not in SUPPLY_NODES and port not in INPUTS + OUTPUTS]
    missing = [port for port in INPUTS + OUTPUTS if port not in ports]
    for rail in ("vpwr", "0"):
        if not any(SUPPLY_NODES.get(port) == rail for port in ports):
            missing.append("/".join(port for port, node in SUPPLY_NODES.items() if node == rail))
    if stray or missing:
        raise RowError("row ports " + "; ".join(
            part for part in (stray and f"{', '.join(stray)} unknown", missing and f"{', '.join(missing)} missing") if part))


def source(pin, states, vdd):
    """PWL points of one input over the whole sequence."""
    period, ramp = PERIOD_NS * 1e-9, ramp_ns() * 1e-9
    level = states[0].inputs()[pin]
    points = [(0.0, level * vdd)]
    for index, state in enumerate(states[1:], 1):
        value = state.inputs()[pin]
        if value != level:
            points += [(index * period, level * vdd), (index * period + ramp, value * vdd)]
            level = value
    points.append((stop_time(states), level * vdd))
    return points


def stop_time(states):
    """End of the run, a little after the last state's sampling moment."""
    return (len(states) * PERIOD_NS + 0.01) * 1e-9


def write_deck(path, title, corner, models, netlists, subckt, ports, states, trtol=TRTOL, probes=()):
    check_ports(ports)
    vdd = corner.vdd
    lines = [f"* Row bench, {title} at {corner.name}, {len(states) - 1} steps",
             f".include {models}", ".option seed=1", f".temp {spice.number(corner.temperature)}"]
    lines += [f".include {netlist}" for netlist in netlists]
    nodes = [SUPPLY_NODES.get(port, port.lower()) for port in ports]
    lines.append("xrow " + " ".join(nodes) + f" {subckt}")
    lines.append(f"vvpwr vpwr 0 {spice.number(vdd)}")
    for pin in INPUTS:
        points = [f"{spice.number(time)} {spice.number(level)}" for time, level in source(pin, states, vdd)]
        lines.append(f"v{pin.lower()} {pin.lower()} 0 pwl(")
        lines += ["+ " + " ".join(points[start:start + 6]) for start in range(0, len(points), 6)]
        lines.append("+ )")
    lines += [f"c{output.lower()} {output.lower()} 0 {spice.number(LOAD_FF * 1e-15)}" for output in OUTPUTS]
    lines.append(f".option {spice.options(RELTOL, trtol)}")
    columns = " ".join([f"v({output.lower()})" for output in OUTPUTS] + [CURRENT] + [f"v({probe})" for probe in probes])
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=9",
              f"save {columns}",
              f"tran {spice.number(LARGEST_NS * 1e-9)} {spice.number(stop_time(states))} 0 "
              f"{spice.number(LARGEST_NS * 1e-9)}",
              f"wrdata {DATA} {columns}",
              'echo "row bench done"', "quit", ".endc", ".end", ""]
    with open(path, "w") as handle:
        handle.write("\n".join(lines))


def run_session(folder, deck, steps, program=None):
    """Run one deck in its folder with one thread; the data file and ngspice's CPU seconds."""
    program = program or shutil.which("ngspice")
    if not program:
        raise RowError("ngspice is not on PATH")
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("set num_threads=1\n")
    log_path = os.path.join(folder, "ngspice.log")
    limit = SECONDS_PER_STEP * max(steps, 1)
    with open(log_path, "w") as log:
        process = subprocess.Popen([program, "-b", os.path.basename(deck)], cwd=folder, stdout=log,
                                   stderr=subprocess.STDOUT, env=dict(os.environ, OMP_NUM_THREADS="1"))

        # reap the process here, so that its own CPU time is known even beside other sessions
        timer = threading.Timer(limit, process.kill)
        timer.start()
        try:
            _, status, usage = os.wait4(process.pid, 0)
        finally:
            timed_out = not timer.is_alive()
            timer.cancel()
        process.returncode = os.waitstatus_to_exitcode(status)
    if timed_out:
        raise RowError(f"{deck}: ngspice timed out after {limit:g} s; see {log_path}")
    if process.returncode != 0:
        raise RowError(f"{deck}: ngspice exited with {process.returncode}; see {log_path}")
    with open(log_path) as handle:
        text = handle.read()
    for line in text.splitlines():
        if re.search(r"\berror\b", line, re.IGNORECASE):
            raise RowError(f"{deck}: ngspice reported '{line.strip()}'; see {log_path}")
    if "row bench done" not in text:
        raise RowError(f"{deck}: ngspice stopped before the end of the run; see {log_path}")
    return os.path.join(folder, DATA), usage.ru_utime + usage.ru_stime


# measurement

@dataclass
class Timing:
    """One output's 50% crossing in one step."""

    step: int
    output: str
    rising: bool
    delay_ns: float


@dataclass
class Measured:
    levels: list = field(default_factory=list)
    energy_fj: list = field(default_factory=list)
    timings: list = field(default_factory=list)
    glitches: int = 0
    probes: dict = field(default_factory=dict)


def read_header(line, path):
    header = line.split()
    if not header or header[0] != "time":
        raise RowError(f"{path}: the first line is not a header starting with time")
    if len(set(header)) != len(header):
        raise RowError(f"{path}: repeated column names")
    expected = [f"v({output.lower()})" for output in OUTPUTS] + [CURRENT]
    missing = [name for name in expected if name not in header]
    if missing:
        raise RowError(f"{path}: no column {', '.join(missing)}")
    return header, [header.index(name) for name in expected]


def rows(handle, path, width):
    """Time and values of each data line, checked."""
    previous = None
    for number, line in enumerate(handle, 2):
        words = line.split()
        if not words:
            continue
        if len(words) != width:
            raise RowError(f"{path}:{number}: {len(words)} values where the header names {width}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise RowError(f"{path}:{number}: not a number in '{line.strip()}'") from None
        if not all(math.isfinite(value) for value in values):
            raise RowError(f"{path}:{number}: a value that is not finite")
        if previous is not None and values[0] <= previous:
            raise RowError(f"{path}:{number}: time does not increase")
        previous = values[0]
        yield values


def energy(previous, values, column, left, right, vdd):
    """Supply energy in fJ between two moments of one data interval, from the source current."""
    before, after = previous[0], values[0]
    current = [previous[column] + (values[column] - previous[column]) * (moment - before) / (after - before)
               for moment in (left, right)]
    return 0.5 * (current[0] + current[1]) * (right - left) * vdd * 1e15


def measure(path, states, vdd, probes=()):
    """Levels at the end of every state, energy of every step and every output crossing, from the data file."""
    period = PERIOD_NS * 1e-9
    half = vdd / 2
    count = len(states)
    result = Measured(levels=[None] * count, energy_fj=[0.0] * count)
    try:
        handle = open(path)
    except OSError as error:
        raise RowError(f"{path}: cannot read ({error.strerror})") from None
    with handle:
        first = handle.readline()
        if not first:
            raise RowError(f"{path}: empty")
        header, indices = read_header(first, path)
        current_index = indices[-1]
        output_indices = indices[:-1]
        probe_indices = []
        for probe in probes:
            if f"v({probe})" not in header:
                raise RowError(f"{path}: no column v({probe})")
            probe_indices.append(header.index(f"v({probe})"))
        crossings = {}
        previous = None
        current = 0
        for values in rows(handle, path, len(header)):
            if previous is None:
                if values[0] > 0:
                    raise RowError(f"{path}: the run starts at {values[0]:g} s, not at 0")
                previous = values
                continue
            before, after = previous[0], values[0]

            # crossings of the half supply, kept by step
            for output, column in zip(OUTPUTS + list(probes), output_indices + probe_indices):
                low, high = previous[column], values[column]
                if (low - half) * (high - half) < 0 or high == half != low:
                    moment = before + (half - low) / (high - low) * (after - before)
                    step = min(int(moment // period), count - 1)
                    crossings.setdefault((step, output), []).append((moment, high > low))

            # supply energy by step, and levels at each step's end
            left = before
            while current < count and (current + 1) * period <= after:
                boundary = (current + 1) * period
                result.energy_fj[current] += energy(previous, values, current_index, left, boundary, vdd)
                share = (boundary - before) / (after - before)
                result.levels[current] = {output: previous[column] + share * (values[column] - previous[column])
                                          for output, column in zip(OUTPUTS, output_indices)}
                left = boundary
                current += 1
            if current < count:
                result.energy_fj[current] += energy(previous, values, current_index, left, after, vdd)
            previous = values
        if previous is None:
            raise RowError(f"{path}: fewer than two time points")
    missing = [index for index, level in enumerate(result.levels) if level is None]
    if missing:
        raise RowError(f"{path}: the run ends before state {missing[0]} is sampled")

    # last crossing of each probe in each step, against the inputs' 50%
    middle = ramp_ns() / 2
    for (step, name), found in crossings.items():
        if name in probes:
            result.probes[step, name] = found[-1][0] * 1e9 - step * PERIOD_NS - middle

    # supply current is positive into the source, so the cell draws its negative
    result.energy_fj = [-value for value in result.energy_fj]

    # last crossing of each output that moves, against the inputs' 50%
    for index in range(1, count):
        before, after = levels(states[index - 1].code, states[index - 1].value), levels(states[index].code, states[index].value)
        for output in OUTPUTS:
            found = crossings.get((index, output), [])
            if before[output] == after[output]:
                result.glitches += bool(found)
                continue
            if not found:
                raise RowError(f"step {index}: {output} does not cross half the supply")
            moment, rising = found[-1]
            if rising != bool(after[output]):
                raise RowError(f"step {index}: {output} ends on a {'rising' if rising else 'falling'} crossing")
            result.timings.append(Timing(index, output, rising, moment * 1e9 - index * PERIOD_NS - middle))
    return result


def check_levels(measured, states, vdd):
    """Faults where an output at the end of a state is not within the settled share of its rail."""
    faults = []
    for index, (state, sampled) in enumerate(zip(states, measured.levels)):
        expected = levels(state.code, state.value)
        for output in OUTPUTS:
            rail = vdd * expected[output]
            distance = abs(sampled[output] - rail)
            if distance > SETTLED * vdd:
                kind = "wrong" if abs(sampled[output] - (vdd - rail)) <= SETTLED * vdd else "unsettled"
                faults.append(f"state {index} (B {state.code:03b}, A {state.value:02X}): {output} is {kind} at "
                              f"{sampled[output]:.3f} V, expected {rail:.2f} V")
    return faults


def worst(timings, states, kind):
    """The largest delay among steps of the kind, the first such step on a tie."""
    chosen = None
    for timing in timings:
        if step_kind(states[timing.step - 1], states[timing.step]) != kind:
            continue
        if chosen is None or timing.delay_ns > chosen.delay_ns:
            chosen = timing
    if chosen is None:
        raise RowError(f"no {kind} step moved an output")
    return chosen


def describe(timing, states):
    before, after = states[timing.step - 1], states[timing.step]
    return {"delay_ns": round(timing.delay_ns, 5), "step": timing.step, "output": timing.output,
            "edge": "rise" if timing.rising else "fall",
            "from": {"B": f"{before.code:03b}", "A": f"{before.value:02X}"},
            "to": {"B": f"{after.code:03b}", "A": f"{after.value:02X}"}}
