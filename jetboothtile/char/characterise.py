"""Two-pass characterisation of the leaf cells"""

import math
import os
import shutil
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field

from . import measure, spice
from .logic import CellLogic, LogicError
from .measure import MeasurementError

# the kit's input slew index in ns, its 20% to 80% time
SLEWS = (0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5)

# share of the slowest delay within which a side state is filled too
NEAR_SLOWEST = 0.05

SESSION_LEAST = 100
SESSION_MOST = 300

# least settling time after a fill point's ramp
SETTLE_MARGIN = 0.2e-9

NS = 1e-9
PF = 1e-12


@dataclass
class PulseResult:
    """Both edges of one pulse, its two energies and the pin's two charges."""

    edges: dict
    energy: dict
    charge: dict


@dataclass
class CellResult:
    name: str
    corner: object
    inputs: list
    outputs: list
    functions: dict
    loads: tuple
    arcs: list
    tables: dict = field(default_factory=dict)
    energy: dict = field(default_factory=dict)
    capacitance: dict = field(default_factory=dict)
    leakage: dict = field(default_factory=dict)
    chosen: dict = field(default_factory=dict)
    shares: dict = field(default_factory=dict)


def measure_pulse(path, job, vdd):
    """Delay, slew, internal energy and pin charge of both halves of one pulse."""
    pin, output = f"v({job.pin.lower()})", f"v({job.output.lower()})"
    source = f"i(v{job.pin.lower()})"
    currents = [f"i(v{port.lower()})" for port in spice.POWERED]
    waveform = measure.read_wrdata(path, [pin, output, source] + currents)
    time_points = waveform.time
    if time_points[-1] < job.stop * (1 - 1e-6):
        raise MeasurementError(f"{path}: ends at {time_points[-1]:.4g} s, before {job.stop:.4g} s")
    pin_values, output_values = waveform.column(pin), waveform.column(output)
    current = measure.supply_current(waveform, [f"v{port.lower()}" for port in spice.POWERED])
    pin_current = waveform.column(source)

    # leakage just before each ramp
    leak_low = current[0]
    leak_high = measure.value_at(time_points, current, job.second)
    start_level = measure.value_at(time_points, output_values, 0.0)
    output_first_rising = start_level < 0.5 * vdd

    edges, energy, charge = {}, {}, {}
    # wrdata rounds the last time point, so the run's own end closes the second window
    windows = ((True, spice.START, job.second, leak_low, leak_high),
               (False, job.second, time_points[-1], leak_high, leak_low))
    for input_rising, start, stop, before, after in windows:
        output_rising = output_first_rising if input_rising else not output_first_rising
        result = measure.edge(time_points, pin_values, output_values, vdd, input_rising, output_rising, start, stop)
        name = "rise" if output_rising else "fall"
        edges[name] = result
        switch = start + job.ramp / 2
        load_energy = job.load * vdd * vdd if output_rising else 0.0
        energy[name] = measure.internal_energy(time_points, current, vdd, start, stop, before, after, switch,
                                               load_energy)

        # a rising ramp charges the pin and a falling one discharges it
        delivered = measure.pin_charge(time_points, pin_current, 0.0 if input_rising else start, stop)
        drawn = delivered if input_rising else -delivered
        ramp = "rise" if input_rising else "fall"
        if not drawn > 0:
            raise MeasurementError(f"{path}: the {ramp} ramp of {job.pin} draws {drawn:.4g} C, where a pin must "
                                   "draw a positive charge")
        charge[ramp] = drawn
    return PulseResult(edges, energy, charge)


class Progress:
    """Points done against points planned, printed as sessions finish."""

    def __init__(self, label, planned):
        self.label = label
        self.planned = planned
        self.done = 0
        self.lock = threading.Lock()
        self.started = time.monotonic()

    def session(self, name, points):
        with self.lock:
            self.done += points
            elapsed = time.monotonic() - self.started
            print(f"[{self.label}] {name}: {points} points; {self.done} of {self.planned} done, {elapsed:.0f} s",
                  flush=True)


def split(jobs, share):
    """Sessions of SESSION_LEAST to SESSION_MOST points, at least share of them where sizes allow.

    A group of fewer than SESSION_LEAST points is one session.
    """
    if not jobs:
        return []
    count = max(1, math.ceil(len(jobs) / SESSION_MOST))
    while count < share and len(jobs) // (count + 1) >= SESSION_LEAST:
        count += 1
    size, extra = divmod(len(jobs), count)
    sessions, start = [], 0
    for number in range(count):
        end = start + size + (1 if number < extra else 0)
        sessions.append(jobs[start:end])
        start = end
    return sessions


def run_phase(label, groups, work, workers):
    """Run every group's jobs in sessions spread over the workers; return results by group and job.

    groups maps (cell, corner name) to a dictionary with the netlist, ports, inputs, outputs, corner,
    models and jobs.
    """
    total = sum(len(group["jobs"]) for group in groups.values())
    progress = Progress(label, total)
    sessions = []
    # two sessions a worker where sizes allow, so the last ones to finish are short
    for key, group in groups.items():
        share = max(1, round(2 * workers * len(group["jobs"]) / max(total, 1)))
        for number, chunk in enumerate(split(group["jobs"], share), 1):
            folder = os.path.join(work, group["corner"].name, key[0], f"{label}{number}")
            sessions.append((key, group, chunk, folder))

    # start the largest cells first
    sessions.sort(key=lambda session: -len(session[1]["ports"]) * len(session[2]))

    def run(session):
        key, group, chunk, folder = session
        os.makedirs(folder, exist_ok=True)
        deck = os.path.join(folder, "session.sp")
        spice.write_deck(deck, key[0], group["corner"], group["models"], group["netlist"], group["ports"],
                         group["inputs"], group["outputs"], chunk)
        leakage = spice.run_session(folder, deck, len(chunk))
        results = {}
        for index, job in enumerate(chunk):
            if isinstance(job, spice.Pulse):
                path = spice.data_path(folder, index)
                try:
                    results[job.key] = measure_pulse(path, job, group["corner"].vdd)
                except MeasurementError as error:
                    raise MeasurementError(f"{key[0]} at {key[1]}, {job.pin} to {job.output}: {error}")
            else:
                if index not in leakage:
                    raise spice.SimulationError(f"{folder}: no leakage printed for point {index}")
                results[("leakage", job.state)] = leakage[index] * group["corner"].vdd
        progress.session(f"{key[0]} at {key[1]}, {os.path.basename(folder)}", len(chunk))
        return key, results

    found = {key: {} for key in groups}
    with ThreadPoolExecutor(max_workers=workers) as pool:
        for key, results in pool.map(run, sessions):
            found[key].update(results)
    return found


def screen_points(loads):
    return ((SLEWS[0] * NS, loads[0] * PF), (SLEWS[-1] * NS, loads[-1] * PF))


def choose(arc, edge, screened, loads):
    """Side states whose delay for one output edge lies within NEAR_SLOWEST of the slowest at either screen point."""
    chosen = []
    for slew, load in screen_points(loads):
        delays = [screened[(arc.pin, arc.output, state, slew, load)].edges[edge].delay for state in arc.states]
        for index in measure.slowest(delays, NEAR_SLOWEST):
            if arc.states[index] not in chosen:
                chosen.append(arc.states[index])
    return chosen


def settling(arc, screened, loads, load):
    """Settling time after the ramp of a fill point, twice the screen's, scaled by the load."""
    (small_slew, small_load), (large_slew, large_load) = screen_points(loads)
    small = [screened[(arc.pin, arc.output, state, small_slew, small_load)].edges[edge]
             for state in arc.states for edge in ("rise", "fall")]
    large = [screened[(arc.pin, arc.output, state, large_slew, large_load)].edges[edge]
             for state in arc.states for edge in ("rise", "fall")]
    return SETTLE_MARGIN + 2 * max(max(edge.settle for edge in small),
                                   max(edge.settle for edge in large) * load / large_load)


def moved(logic, pin, state):
    """Number of outputs that a step of pin moves from the side state, which share its energy."""
    low, high = dict(state, **{pin: 0}), dict(state, **{pin: 1})
    count = sum(1 for output in logic.functions if logic.output(output, low) != logic.output(output, high))
    if count == 0:
        raise LogicError(f"{logic.name}: a step of {pin} from {dict(state)} moves no output")
    return count


def assemble(arc, edge, states, data, loads, shares):
    """Delay, slew and energy tables of one arc and output edge, in ns and pJ, from its filled states.

    At every point the delay and slew come from the slowest state, and the energy is the largest
    share over the states: each state's internal energy divided by the number of outputs that its
    step moves (shares), so that a step is booked once over the outputs.
    """
    if not states:
        raise MeasurementError(f"{arc.key} {edge}: no side state to fill the table from")
    tables = {"delay": [], "slew": [], "energy": []}
    for input_slew in SLEWS:
        rows = {name: [] for name in tables}
        for load in loads:
            candidates = []
            for state in states:
                point = (arc.pin, arc.output, state, input_slew * NS, load * PF)
                if point not in data:
                    raise MeasurementError(f"{arc.key} {edge}: no pulse at {input_slew:g} ns and "
                                           f"{load * 1000:g} fF for {dict(state)}")
                candidates.append((data[point], shares[state]))
            slowest = max(candidates, key=lambda candidate: candidate[0].edges[edge].delay)[0]
            rows["delay"].append(slowest.edges[edge].delay / NS)
            rows["slew"].append(slowest.edges[edge].slew / NS)
            rows["energy"].append(max(pulse.energy[edge] / share for pulse, share in candidates) / PF)
        for name in tables:
            tables[name].append(rows[name])
    return tables


def pin_capacitance(screened, pin, point, vdd):
    """Capacitance of a pin in pF for each ramp, the largest charge over the pulses at one point."""
    charges = {"rise": [], "fall": []}
    for key, pulse in screened.items():
        if key[0] == pin and key[3:] == point:
            for ramp in charges:
                charges[ramp].append(pulse.charge[ramp])
    if not charges["rise"]:
        raise MeasurementError(f"no pulse on {pin} to take its capacitance from")
    return {ramp: max(values) / vdd / PF for ramp, values in charges.items()}


def characterise(modules, corners, extracted, work, workers, models, only=None):
    """Characterise each cell module at each corner; return CellResults by (cell, corner name).

    only, a set of (pin, output) pairs, limits the work to those arcs.
    """
    shutil.rmtree(work, ignore_errors=True)
    os.makedirs(work)

    # plan the screen: every side state at two table points, and every legal state's leakage
    groups, results = {}, {}
    for corner in corners:
        for module in modules:
            inputs = [name for name, direction in module.PORTS if direction == "INPUT"]
            outputs = [name for name, direction in module.PORTS if direction == "OUTPUT"]
            logic = CellLogic(module.NAME, inputs, module.FUNCTIONS, getattr(module, "LEGAL", None))
            arcs = logic.check_every_pin_has_an_arc()
            if only is not None:
                arcs = [arc for arc in arcs if (arc.pin, arc.output) in only]
                if not arcs:
                    raise LogicError(f"{module.NAME} has no arc {', '.join(sorted(' to '.join(pair) for pair in only))}")
            netlist = os.path.abspath(os.path.join(extracted, f"{module.NAME}.spice"))
            ports = spice.subckt_ports(netlist, module.NAME)
            jobs = []
            for arc in arcs:
                for state in arc.states:
                    for slew, load in screen_points(module.LOADS):
                        job = spice.Pulse(arc.pin, arc.output, state, slew, load)
                        if job not in jobs:
                            jobs.append(job)
            jobs += [spice.Leakage(tuple(sorted(state.items()))) for state in logic.states()]
            key = (module.NAME, corner.name)
            groups[key] = dict(corner=corner, models=models, netlist=netlist, ports=ports, inputs=inputs,
                               outputs=outputs, jobs=jobs)
            results[key] = CellResult(module.NAME, corner, inputs, outputs, dict(module.FUNCTIONS), module.LOADS, arcs)

            # outputs that share each step's energy, known before anything runs
            for arc in arcs:
                for state in arc.states:
                    results[key].shares[(arc.pin, state)] = moved(logic, arc.pin, state)
    screened = run_phase("screen", groups, work, workers)

    # plan the fill: the whole table for the slowest side states of each arc and edge
    fill = {}
    for key, result in results.items():
        data = screened[key]
        jobs, planned = [], set()
        for arc in result.arcs:
            states = []
            for edge in ("rise", "fall"):
                result.chosen[(arc.key, edge)] = choose(arc, edge, data, result.loads)
                states += [state for state in result.chosen[(arc.key, edge)] if state not in states]
            for state in states:
                for slew in SLEWS:
                    for load in result.loads:
                        job = spice.Pulse(arc.pin, arc.output, state, slew * NS, load * PF,
                                          settling(arc, data, result.loads, load * PF))
                        if job.key not in data and job.key not in planned:
                            planned.add(job.key)
                            jobs.append(job)
        fill[key] = dict(groups[key], jobs=jobs)
    filled = run_phase("fill", fill, work, workers)

    # tables from the chosen states at every point
    for key, result in results.items():
        data = dict(screened[key])
        data.update(filled[key])
        for arc in result.arcs:
            shares = {state: result.shares[(arc.pin, state)] for state in arc.states}
            for edge in ("rise", "fall"):
                tables = assemble(arc, edge, result.chosen[(arc.key, edge)], data, result.loads, shares)
                result.tables[(arc.key, edge)] = {"delay": tables["delay"], "slew": tables["slew"]}
                result.energy[(arc.key, edge)] = tables["energy"]

        # pin capacitance at the smallest screen point
        for pin in [name for name in result.inputs if any(arc.pin == name for arc in result.arcs)]:
            result.capacitance[pin] = pin_capacitance(screened[key], pin, screen_points(result.loads)[0],
                                                      result.corner.vdd)

        # leakage of every legal state, in W
        for point, value in screened[key].items():
            if point[0] == "leakage":
                result.leakage[point[1]] = value
    return results
