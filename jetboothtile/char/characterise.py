"""Two-pass characterisation of the leaf cells"""

import os
import shutil
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field

from . import measure, spice, subset
from .logic import CellLogic, LogicError
from .measure import MeasurementError

# the kit's input slew index in ns, its 20% to 80% time
SLEWS = (0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5)

# Share of the largest delay, slew or energy share within which a side state is filled too. None
# fills every state: for FA_X1 and BENC the characterisation study found that every share it tried
# moved some slew entry by more than 1% against filling every state.
NEAR_SLOWEST = None

# sessions of each phase, for any number of workers
SESSIONS = 128

# cost of a leakage operating point against one transient time step
LEAKAGE_COST = 5

# least settling time after a fill point's ramp
SETTLE_MARGIN = 0.2e-9

NS = 1e-9
PF = 1e-12


@dataclass
class PulseResult:
    """Output edges of one or two ramps, their energies, the pin's charges and the simulator's effort.

    inputs maps each output edge to whether the input rose for it, and steps each input direction
    to the time points that its window took.
    """

    edges: dict
    energy: dict
    charge: dict
    inputs: dict = field(default_factory=dict)
    steps: dict = field(default_factory=dict)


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
    data: dict = field(default_factory=dict)


def measure_step(path, job, vdd):
    """Delay, slew, internal energy and pin charge of one ramp."""
    pin, output = f"v({job.pin.lower()})", f"v({job.output.lower()})"
    source = f"i(v{job.pin.lower()})"
    currents = [f"i(v{port.lower()})" for port in spice.POWERED]
    waveform = measure.read_wrdata(path, [pin, output, source] + currents)
    time_points = waveform.time
    if time_points[-1] < job.stop * (1 - 1e-6):
        raise MeasurementError(f"{path}: ends at {time_points[-1]:.4g} s, before {job.stop:.4g} s")
    output_values = waveform.column(output)
    current = measure.supply_current(waveform, [f"v{port.lower()}" for port in spice.POWERED])
    end = time_points[-1]

    # leakage before the ramp and after the output settles
    before, after = current[0], current[-1]
    output_rising = measure.value_at(time_points, output_values, 0.0) < 0.5 * vdd
    result = measure.edge(time_points, waveform.column(pin), output_values, vdd, job.rising, output_rising,
                          spice.START, end)
    name = "rise" if output_rising else "fall"
    load_energy = job.load * vdd * vdd if output_rising else 0.0
    energy = measure.internal_energy(time_points, current, vdd, spice.START, end, before, after,
                                     spice.START + job.ramp / 2, load_energy)

    # a rising ramp charges the pin and a falling one discharges it
    delivered = measure.pin_charge(time_points, waveform.column(source), 0.0 if job.rising else spice.START, end)
    drawn = delivered if job.rising else -delivered
    ramp = "rise" if job.rising else "fall"
    if not drawn > 0:
        raise MeasurementError(f"{path}: the {ramp} ramp of {job.pin} draws {drawn:.4g} C, where a pin must "
                               "draw a positive charge")
    return PulseResult({name: result}, {name: energy}, {ramp: drawn}, {name: job.rising},
                       {job.rising: len(time_points)})


def merge(data, found):
    """Add step results to pulse results by table point, refusing an edge measured twice."""
    for key, result in found.items():
        point = key[:5]
        if point not in data:
            data[point] = PulseResult({}, {}, {}, {}, {})
        held = data[point]
        for edge in result.edges:
            if edge in held.edges:
                raise MeasurementError(f"{point}: the {edge} edge is measured twice")
        held.edges.update(result.edges)
        held.energy.update(result.energy)
        held.charge.update(result.charge)
        held.inputs.update(result.inputs)
        held.steps.update(result.steps)
    return data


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


def sessions(costs, target):
    """Cut a list of job costs into runs of consecutive jobs, each of at most target cost or one job."""
    if target <= 0:
        raise ValueError(f"session cost {target} is not positive")
    runs, current, total = [], [], 0.0
    for index, cost in enumerate(costs):
        if cost < 0:
            raise ValueError(f"job {index} has a negative cost {cost}")
        if current and total + cost > target:
            runs.append(current)
            current, total = [], 0.0
        current.append(index)
        total += cost
    if current:
        runs.append(current)
    return runs


def run_phase(label, groups, work, workers):
    """Run every group's jobs in sessions spread over the workers; return results by group and job.

    groups maps (cell, corner name) to a dictionary with the netlist, ports, inputs, outputs, corner,
    models and jobs.
    """
    total = sum(len(group["jobs"]) for group in groups.values())
    progress = Progress(label, total)

    # sessions of about equal estimated cost, the same for any number of workers
    costs = {key: group.get("costs") or [1.0] * len(group["jobs"]) for key, group in groups.items()}
    for key, group in groups.items():
        if len(costs[key]) != len(group["jobs"]):
            raise ValueError(f"{key[0]} at {key[1]}: {len(costs[key])} costs for {len(group['jobs'])} jobs")
    target = sum(sum(values) for values in costs.values()) / SESSIONS
    planned = []
    for key, group in groups.items():
        for number, run in enumerate(sessions(costs[key], target) if group["jobs"] else [], 1):
            folder = os.path.join(work, group["corner"].name, key[0], f"{label}{number}")
            chunk = [group["jobs"][index] for index in run]
            planned.append((sum(costs[key][index] for index in run), len(planned), key, group, chunk, folder))

    # start the costliest sessions first, so that the last ones to finish are short
    planned.sort(key=lambda session: (-session[0], session[1]))
    sessions_planned = [session[2:] for session in planned]

    def run(session):
        key, group, chunk, folder = session
        os.makedirs(folder, exist_ok=True)
        deck = os.path.join(folder, "session.sp")
        spice.write_deck(deck, key[0], group["corner"], group["models"], group["netlist"], group["ports"],
                         group["inputs"], group["outputs"], chunk, group.get("settings", spice.OPTIONS))
        leakage = spice.run_session(folder, deck, len(chunk))
        results = {}
        for index, job in enumerate(chunk):
            if isinstance(job, spice.Step):
                path = spice.data_path(folder, index)
                try:
                    results[job.key] = measure_step(path, job, group["corner"].vdd)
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
        for key, results in pool.map(run, sessions_planned):
            found[key].update(results)
    return found


def screen_points(loads):
    """The smallest slew and load, the table's centre and the largest, in s and F."""
    middle = len(SLEWS) // 2
    return ((SLEWS[0] * NS, loads[0] * PF), (SLEWS[middle] * NS, loads[middle] * PF),
            (SLEWS[-1] * NS, loads[-1] * PF))


def ramps(arc, state, slew, load, hold):
    """A rising and a falling ramp of the arc's pin from one side state, with its partners there."""
    return [spice.Step(arc.pin, arc.output, state, slew, load, rising, hold, arc.partners_of(state))
            for rising in (True, False)]


def cell_logic(module):
    """Inputs, outputs, logic and timing arcs of a cell module."""
    inputs = [name for name, direction in module.PORTS if direction == "INPUT"]
    outputs = [name for name, direction in module.PORTS if direction == "OUTPUT"]
    logic = CellLogic(module.NAME, inputs, module.FUNCTIONS, getattr(module, "LEGAL", None))
    return inputs, outputs, logic, logic.check_every_pin_has_an_arc()


def screen_jobs(arcs, points):
    """A rising and a falling ramp of every side state of every arc at each point, each once."""
    jobs = []
    for arc in arcs:
        for state in arc.states:
            for slew, load in points:
                for job in ramps(arc, state, slew, load, screen_hold(load)):
                    if job not in jobs:
                        jobs.append(job)
    return jobs


def leakage_jobs(logic):
    """One operating point for every legal input state."""
    return [spice.Leakage(tuple(sorted(state.items()))) for state in logic.states()]


def screen_hold(load):
    """A generous time for the output to settle after a screen ramp, from the load alone."""
    return 2e-9 + 40e-9 * load / PF


def by_point(found):
    """Results of a phase with both ramps of each table point joined, and leakage kept apart."""
    leakage = {key: value for key, value in found.items() if key[0] == "leakage"}
    joined = merge({}, {key: value for key, value in found.items() if key[0] != "leakage"})
    joined.update(leakage)
    return joined


def choose(arc, edge, screened, loads, shares, near=NEAR_SLOWEST):
    """Side states to fill for one arc and output edge.

    At any screen point, a state is filled when its delay or its energy share lies within near of the
    largest, and at the smallest and centre points also when its slew does. At the largest load the
    output stage sets the slew, so every state ties there and the slew test would keep them all. A
    state that the screen shows apart on every test is dropped. near of None fills every state.
    """
    if near is None:
        return list(arc.states)
    chosen = []
    points = screen_points(loads)
    for slew, load in points:
        pulses = [screened[(arc.pin, arc.output, state, slew, load)] for state in arc.states]
        delays = [pulse.edges[edge].delay for pulse in pulses]
        slews = [pulse.edges[edge].slew for pulse in pulses]
        energies = [pulse.energy[edge] / shares[state] for pulse, state in zip(pulses, arc.states)]
        found = measure.slowest(delays, near) + measure.slowest(energies, near)
        if (slew, load) != points[-1]:
            found += measure.slowest(slews, near)
        for index in found:
            if arc.states[index] not in chosen:
                chosen.append(arc.states[index])
    return chosen


def direction(arc, edge, state, screened, loads):
    """Whether the input rises for this output edge, as both screen pulses of the state show."""
    found = {screened[(arc.pin, arc.output, state, slew, load)].inputs[edge] for slew, load in screen_points(loads)}
    if len(found) != 1:
        raise MeasurementError(f"{arc.key} {edge} from {dict(state)}: the input rises at one screen point and "
                               "falls at the other")
    return found.pop()


def hold(arc, edge, states, screened, loads, load):
    """Time after a fill ramp for the output to settle, the same for every filled state of the arc and
    edge so that their energies share one window: twice the screen's longest, scaled by the load.
    """
    points = screen_points(loads)
    (small_slew, small_load), (large_slew, large_load) = points[0], points[-1]
    small = max(screened[(arc.pin, arc.output, state, small_slew, small_load)].edges[edge].settle for state in states)
    large = max(screened[(arc.pin, arc.output, state, large_slew, large_load)].edges[edge].settle for state in states)
    return SETTLE_MARGIN + 2 * max(small, large * load / large_load)


def step_cost(arc, state, rising, screened, loads):
    """Time steps that a fill step is expected to take: the mean of its screen windows."""
    counts = [screened[(arc.pin, arc.output, state, slew, load)].steps[rising] for slew, load in screen_points(loads)]
    return sum(counts) / len(counts)


def elements(netlist):
    """Devices and parasitic elements of a netlist, a measure of the cost of one time step."""
    try:
        with open(netlist) as handle:
            count = sum(1 for line in handle if line[:1].lower() in ("x", "r", "c", "m"))
    except OSError as error:
        raise spice.SimulationError(f"cannot read {netlist}: {error.strerror}")
    if count == 0:
        raise spice.SimulationError(f"{netlist} holds no element")
    return count


def model_files(corners, netlists, folder):
    """A model subset for each corner's process, holding the devices of the netlists; paths by corner name."""
    used = subset.devices(netlists)
    os.makedirs(folder, exist_ok=True)
    written, found = {}, {}
    for corner in corners:
        if corner.process not in written:
            path = os.path.abspath(os.path.join(folder, f"models_{corner.process}.spice"))
            written[corner.process] = subset.write(corner.process, used, path)
        found[corner.name] = written[corner.process]
    return found


def moved(logic, pin, state):
    """Number of outputs that a step of pin moves from the side state, which share its energy.

    The step is the one that the arcs take, so a partner that must move with the pin moves here too.
    """
    step = logic.step(pin, state)
    if step is None:
        raise LogicError(f"{logic.name}: no legal step of {pin} from {dict(state)}")
    low, high, _ = step
    count = sum(1 for output in logic.functions if logic.output(output, low) != logic.output(output, high))
    if count == 0:
        raise LogicError(f"{logic.name}: a step of {pin} from {dict(state)} moves no output")
    return count


def point_figures(candidates, edge):
    """Delay and slew in ns and energy share in pJ at one table point, from (pulse, share) of each state.

    Each is a largest of its own over the states.
    """
    return (max(pulse.edges[edge].delay for pulse, _ in candidates) / NS,
            max(pulse.edges[edge].slew for pulse, _ in candidates) / NS,
            max(pulse.energy[edge] / share for pulse, share in candidates) / PF)


def assemble(arc, edge, states, data, loads, shares):
    """Delay, slew and energy tables of one arc and output edge, in ns and pJ, from its filled states.

    At every point the delay is the slowest state's, the slew the largest over the states, and the
    energy the largest share over the states: each state's internal energy divided by the number of
    outputs that its step moves (shares), so that a step is booked once over the outputs. Each is a
    largest of its own, so that a near tie between two states cannot make a table jump.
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
            for name, value in zip(("delay", "slew", "energy"), point_figures(candidates, edge)):
                rows[name].append(value)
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


def characterise(modules, corners, extracted, work, workers, only=None, settings=spice.OPTIONS, near=NEAR_SLOWEST):
    """Characterise each cell module at each corner; return CellResults by (cell, corner name).

    only, a set of (pin, output) pairs, limits the work to those arcs. settings are the simulator's
    options, and near the share within which side states are filled (None for every state).
    """
    shutil.rmtree(work, ignore_errors=True)
    os.makedirs(work)
    netlists = {module.NAME: os.path.abspath(os.path.join(extracted, f"{module.NAME}.spice")) for module in modules}
    ports = {name: spice.subckt_ports(netlist, name) for name, netlist in netlists.items()}
    models = model_files(corners, sorted(set(netlists.values())), os.path.join(work, "models"))

    # plan the screen: every side state at two table points, and every legal state's leakage
    groups, results = {}, {}
    for corner in corners:
        for module in modules:
            inputs, outputs, logic, arcs = cell_logic(module)
            if only is not None:
                arcs = [arc for arc in arcs if (arc.pin, arc.output) in only]
                if not arcs:
                    raise LogicError(f"{module.NAME} has no arc {', '.join(sorted(' to '.join(pair) for pair in only))}")
            netlist = netlists[module.NAME]
            size = elements(netlist)
            jobs = screen_jobs(arcs, screen_points(module.LOADS))
            costs = [1.0 * size] * len(jobs)
            jobs += leakage_jobs(logic)
            costs += [LEAKAGE_COST * size] * (len(jobs) - len(costs))
            key = (module.NAME, corner.name)
            groups[key] = dict(corner=corner, models=models[corner.name], netlist=netlist, ports=ports[module.NAME],
                               inputs=inputs, outputs=outputs, jobs=jobs, costs=costs, settings=settings, size=size)
            results[key] = CellResult(module.NAME, corner, inputs, outputs, dict(module.FUNCTIONS), module.LOADS, arcs)

            # outputs that share each step's energy, known before anything runs
            for arc in arcs:
                for state in arc.states:
                    results[key].shares[(arc.pin, state)] = moved(logic, arc.pin, state)
    screened = {key: by_point(found) for key, found in run_phase("screen", groups, work, workers).items()}

    # plan the fill: one ramp a table point for the states that each arc and edge needs
    fill = {}
    for key, result in results.items():
        data = screened[key]
        jobs, costs = [], []
        for arc in result.arcs:
            shares = {state: result.shares[(arc.pin, state)] for state in arc.states}
            for edge in ("rise", "fall"):
                chosen = choose(arc, edge, data, result.loads, shares, near)
                result.chosen[(arc.key, edge)] = chosen
                for state in chosen:
                    rising = direction(arc, edge, state, data, result.loads)
                    cost = step_cost(arc, state, rising, data, result.loads) * groups[key]["size"]
                    for slew in SLEWS:
                        for load in result.loads:
                            if (arc.pin, arc.output, state, slew * NS, load * PF) in data:
                                continue
                            jobs.append(spice.Step(arc.pin, arc.output, state, slew * NS, load * PF, rising,
                                                   hold(arc, edge, chosen, data, result.loads, load * PF),
                                                   arc.partners_of(state)))
                            costs.append(cost)
        fill[key] = dict(groups[key], jobs=jobs, costs=costs)
    filled = run_phase("fill", fill, work, workers)

    # tables from the chosen states at every point
    for key, result in results.items():
        data = merge(dict(screened[key]), filled[key])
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
        result.data = data
    return results
