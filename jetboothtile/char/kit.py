"""Kit cells characterised beside the leaf cells"""

import json
import math
import numbers
import os
import re
import resource
import shutil
import time
from types import SimpleNamespace

from . import characterise, corners, liberty, spice
from .command import workers
from .figures import largest_energy, worst_delay
from .liberty import LibertyError
from .logic import when
from .measure import MeasurementError
from .subset import SubsetError

SUPPLIES = ("VGND", "VNB", "VPB", "VPWR")
FIGURES = (("cell_rise", "delay", "rise"), ("cell_fall", "delay", "fall"),
           ("rise_transition", "slew", "rise"), ("fall_transition", "slew", "fall"))

# largest difference from the kit's table that counts as agreement, in percent
AGREEMENT_PCT = 10.0

# each leaf cell and the kit cell that it is compared with
PAIRS = {"FA_X1": "sky130_fd_sc_hd__fa_1", "BENC": "sky130_fd_sc_hd__xor2_1", "BSEL": "sky130_fd_sc_hd__xor2_1"}

# the datasheets' table point: the third slew of the index and the fourth load of the leaf cell
POINT = (2, 3)

# the kit arc held to the kit's own Liberty
KIT_ARC = ("sky130_fd_sc_hd__fa_1", "CIN", "COUT", "positive_unate", "tt")

STYLES = {"rc": "RC", "c": "capacitance-only"}


class KitError(ValueError):
    """A netlist or a pair of cells that the comparison cannot use."""


def difference_pct(ours, kit):
    """Difference of our figure from the kit's, in percent of the kit's."""
    for what, value in (("kit", kit), ("our", ours)):
        if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
            raise LibertyError(f"{what} value {value!r} is not a finite number")
    if kit <= 0:
        raise LibertyError(f"kit value {kit!r} is not above zero")
    return 100.0 * (ours - kit) / kit


def agrees(ours, kit):
    """Whether our figure lies within the agreement limit of the kit's."""
    return abs(difference_pct(ours, kit)) <= AGREEMENT_PCT


def kit_library(corner, pdk_root=None):
    name = corner.library.replace("jetboothtile", "sky130_fd_sc_hd")
    path = os.path.join(corners.kit_root(pdk_root), "libs.ref", "sky130_fd_sc_hd", "lib", f"{name}.lib")
    if not os.path.isfile(path):
        raise LibertyError(f"no kit library at {path}")
    return path


def kit_cell(name, cell, netlist):
    """A cell description of a kit cell: ports from its netlist, functions and loads from its Liberty group."""
    ports = spice.subckt_ports(netlist, name)
    directions, functions, loads = {}, {}, None
    for pin in cell.find("pin"):
        pin_name = pin.arguments[0]
        direction = pin.attributes.get("direction")
        if direction == "input":
            directions[pin_name] = "INPUT"
        elif direction == "output":
            directions[pin_name] = "OUTPUT"
            if "function" not in pin.attributes:
                raise LibertyError(f"{name}/{pin_name}: no function")
            functions[pin_name] = pin.attributes["function"]
            for timing in pin.find("timing"):
                _, index_2, _ = liberty.lookup(timing.one("cell_rise"))
                loads = tuple(index_2)
    if loads is None:
        raise LibertyError(f"{name}: no timing table")
    unknown = [port for port in ports if port not in directions and port not in SUPPLIES]
    if unknown:
        raise LibertyError(f"{name}: netlist port {', '.join(unknown)} is not in its Liberty")
    return SimpleNamespace(NAME=name, PORTS=[(port, directions.get(port, "INOUT")) for port in ports],
                           FUNCTIONS=functions, LOADS=loads)


def table_value(cell, pin, output, sense, group, point):
    """One point of a timing table of a parsed Liberty cell."""
    matches = [timing for timing in cell.one("pin", output).find("timing")
               if timing.attributes.get("related_pin") == pin and timing.attributes.get("timing_sense") == sense]
    if len(matches) != 1:
        raise LibertyError(f"{len(matches)} timing groups from {pin} to {output} ({sense}), expected one")
    index_1, index_2, rows = liberty.lookup(matches[0].one(group))
    return index_1[point[0]], index_2[point[1]], rows[point[0]][point[1]]


# extraction style

def extraction_style(path):
    """Extraction style of a netlist: "rc" with resistors, "c" with capacitors and no resistor."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise KitError(f"cannot read {path}: {error.strerror}")
    counts = {"device": 0, "resistor": 0, "capacitor": 0}
    inside, defined = False, 0
    for line in re.sub(r"\n[ \t]*\+", " ", text).splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if inside or len(words) < 2:
                raise KitError(f"{path}: unexpected '{line.strip()}'")
            inside, defined = True, defined + 1
            continue
        if keyword == ".ends":
            if not inside:
                raise KitError(f"{path}: .ends without .subckt")
            inside = False
            continue
        if keyword.startswith("."):
            continue
        if not inside:
            raise KitError(f"{path}: element outside a subcircuit in '{line.strip()}'")
        kind = keyword[0]
        if kind in "xm" and len(words) >= 3:
            counts["device"] += 1
        elif kind in "rc" and len(words) >= 4 and number_or_none(words[3]) is not None:
            counts["resistor" if kind == "r" else "capacitor"] += 1
        else:
            raise KitError(f"{path}: cannot read '{line.strip()}'")
    if inside:
        raise KitError(f"{path}: subcircuit without .ends")
    if not defined or not counts["device"]:
        raise KitError(f"{path}: no device in a subcircuit")
    if counts["resistor"]:
        return "rc"
    if counts["capacitor"]:
        return "c"
    raise KitError(f"{path}: neither a resistor nor a capacitor, so no extraction style")


def number_or_none(text):
    try:
        value = float(text)
    except ValueError:
        return None
    return value if math.isfinite(value) else None


def common_style(netlists):
    """The one extraction style of the netlists of a comparison; netlists of two styles are refused."""
    styles = {netlist: extraction_style(netlist) for netlist in netlists}
    if len(set(styles.values())) != 1:
        found = ", ".join(f"{netlist} is {style}" for netlist, style in styles.items())
        raise KitError(f"the netlists of a comparison differ in extraction style: {found}")
    return styles[netlists[0]]


def pair_netlists(leaf, kit_name, extracted, extracted_c):
    """Netlists of a pair in one style: the leaf's own RC netlist only where the kit cell has resistance too."""
    kit_netlist = os.path.join(extracted, f"{kit_name}.spice")
    folder = extracted if extraction_style(kit_netlist) == "rc" else extracted_c
    leaf_netlist = os.path.join(folder, f"{leaf}.spice")
    return leaf_netlist, kit_netlist, common_style([leaf_netlist, kit_netlist])


# one cell at one table point

def plan(module, netlist, corner, models, point, screen):
    """Logic, arcs and run_phase group of one cell at one corner.

    Every side state of every arc runs at the table point and at the screen point, and every legal
    state's leakage is taken.
    """
    inputs, outputs, logic, arcs = characterise.cell_logic(module)
    jobs = characterise.screen_jobs(arcs, (point, screen)) + characterise.leakage_jobs(logic)
    group = dict(corner=corner, models=models, netlist=os.path.abspath(netlist),
                 ports=spice.subckt_ports(netlist, module.NAME), inputs=inputs, outputs=outputs, jobs=jobs)
    return logic, arcs, group


def figures(logic, arcs, data, vdd, point, screen):
    """Delays, energies, leakage and pin capacitance of one cell at one corner from its run_phase results.

    Each arc and output edge takes the slowest side state's delay and the largest slew over the side
    states at the point, as the library's tables do. The energy of a pin and
    output takes, for each edge, the largest share over its side states, where a step's energy is
    shared among the outputs that it moves. Leakage is the mean over the legal states, and a pin's
    capacitance the mean of its rise and fall figures at the screen point, both as in our Liberty.
    """
    def pulse(arc, state, at):
        key = (arc.pin, arc.output, state) + tuple(at)
        if key not in data:
            raise MeasurementError(f"{logic.name}: no pulse {arc.pin} to {arc.output} from {dict(state)}")
        return data[key]

    order = logic.inputs
    timing = []
    for arc in arcs:
        for edge in ("rise", "fall"):
            slowest = max(arc.states, key=lambda state: pulse(arc, state, point).edges[edge].delay)
            slew = max(pulse(arc, state, point).edges[edge].slew for state in arc.states)
            timing.append(dict(pin=arc.pin, output=arc.output, sense=arc.sense, edge=edge,
                               state=when(dict(slowest), [name for name in order if name != arc.pin]),
                               delay_ns=pulse(arc, slowest, point).edges[edge].delay / characterise.NS,
                               slew_ns=slew / characterise.NS))

    energy = []
    for pin, output in dict.fromkeys((arc.pin, arc.output) for arc in arcs):
        row = dict(pin=pin, output=output)
        for edge in ("rise", "fall"):
            shares = [pulse(arc, state, point).energy[edge] / characterise.moved(logic, pin, state)
                      for arc in arcs if (arc.pin, arc.output) == (pin, output) for state in arc.states]
            row[f"{edge}_fj"] = max(shares) / characterise.PF * 1000
        row["total_fj"] = row["rise_fj"] + row["fall_fj"]
        energy.append(row)

    leakage = [value for key, value in data.items() if key[0] == "leakage"]
    if len(leakage) != len(logic.states()):
        raise MeasurementError(f"{logic.name}: {len(leakage)} leakage points for {len(logic.states())} legal states")

    capacitance = {}
    for pin in order:
        charge = characterise.pin_capacitance(data, pin, tuple(screen), vdd)
        capacitance[pin] = (charge["rise"] + charge["fall"]) / 2 * 1000

    return dict(timing=timing, worst_delay=worst(timing, "delay_ns"), energy=energy,
                largest_energy=worst(energy, "total_fj"), leakage_nw=sum(leakage) / len(leakage) / 1e-9,
                capacitance_ff=capacitance)


def worst(rows, key):
    """The row with the largest value of key; the first of equal ones."""
    if not rows:
        raise MeasurementError(f"no figure to take the largest {key} from")
    return max(rows, key=lambda row: row[key])


def liberty_figures(cell_group, slew, load):
    """The same figures read from a Liberty cell at one point, in ns, fJ, nW and fF."""
    outputs = [pin.arguments[0] for pin in cell_group.find("pin") if pin.attributes.get("direction") == "output"]
    delays = [worst_delay(cell_group, output, slew, load) + (output,) for output in outputs]
    if not delays:
        raise LibertyError(f"{cell_group.arguments[0]} has no output")
    value, arc, output = max(delays, key=lambda delay: delay[0])
    capacitance = {pin.arguments[0]: float(pin.attributes["capacitance"]) * 1000
                   for pin in cell_group.find("pin") if pin.attributes.get("direction") == "input"}
    return dict(worst_delay_ns=value, worst_arc=f"{arc} to {output}",
                largest_energy_fj=largest_energy(cell_group, slew, load),
                leakage_nw=float(cell_group.attributes["cell_leakage_power"]), capacitance_ff=capacitance)


def cpu_seconds():
    """CPU time of this process and of its finished ngspice runs."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return time.process_time() + usage.ru_utime + usage.ru_stime


# pairs of cells

def compare_pairs(leaves, selected, extracted, extracted_c, work, jobs):
    """Characterise every pair at the table point on netlists of one style; return the report."""
    start, cpu_start = time.monotonic(), cpu_seconds()
    shutil.rmtree(work, ignore_errors=True)
    os.makedirs(work)

    # pair the netlists in one style, refusing two
    pairs = []
    for leaf in leaves:
        kit_name = PAIRS[leaf.NAME]
        leaf_netlist, kit_netlist, style = pair_netlists(leaf.NAME, kit_name, extracted, extracted_c)
        kit_groups = {corner.name: liberty.parse(liberty.cell_text(kit_library(corner), kit_name))
                      for corner in selected}
        kit_module = kit_cell(kit_name, kit_groups[selected[0].name], kit_netlist)
        slew = characterise.SLEWS[POINT[0]] * characterise.NS
        load = leaf.LOADS[POINT[1]] * characterise.PF
        screen = characterise.screen_points(leaf.LOADS)[0]
        pairs.append(dict(leaf=leaf, kit=kit_module, netlists={leaf.NAME: leaf_netlist, kit_name: kit_netlist},
                          style=style, kit_groups=kit_groups, point=(slew, load), screen=screen))
        print(f"{leaf.NAME} beside {kit_name} on {STYLES[style]} netlists ({leaf_netlist}, {kit_netlist})", flush=True)

    # plan every cell at every corner
    netlists = sorted({os.path.abspath(path) for pair in pairs for path in pair["netlists"].values()})
    models = characterise.model_files(selected, netlists, os.path.join(work, "models"))
    groups, plans = {}, {}
    for pair in pairs:
        for module in (pair["leaf"], pair["kit"]):
            for corner in selected:
                key = (module.NAME, corner.name)
                logic, arcs, group = plan(module, pair["netlists"][module.NAME], corner, models[corner.name],
                                          pair["point"], pair["screen"])
                groups[key] = group
                plans[key] = (logic, arcs)
    print(f"{sum(len(group['jobs']) for group in groups.values())} points for {len(groups)} cells and corners "
          f"with {jobs} ngspice runs at a time", flush=True)
    results = {key: characterise.by_point(found)
               for key, found in characterise.run_phase("kit", groups, work, jobs).items()}

    # take the figures of both cells and of the kit's own Liberty
    report_pairs = []
    for pair in pairs:
        cells = {}
        for module in (pair["leaf"], pair["kit"]):
            by_corner = {}
            for corner in selected:
                logic, arcs = plans[(module.NAME, corner.name)]
                by_corner[corner.name] = figures(logic, arcs, results[(module.NAME, corner.name)], corner.vdd,
                                                 pair["point"], pair["screen"])
            netlist = pair["netlists"][module.NAME]
            cells[module.NAME] = dict(netlist=netlist, style=extraction_style(netlist), corners=by_corner)
        slew, load = (value / unit for value, unit in zip(pair["point"], (characterise.NS, characterise.PF)))
        context = {name: dict(library=kit_library(corners.CORNERS[name]),
                              **liberty_figures(group, slew, load)) for name, group in pair["kit_groups"].items()}
        report_pairs.append(dict(leaf=pair["leaf"].NAME, kit=pair["kit"].NAME, style=pair["style"],
                                 slew_ns=slew, load_pf=load, screen_slew_ns=pair["screen"][0] / characterise.NS,
                                 screen_load_pf=pair["screen"][1] / characterise.PF, cells=cells, liberty=context))

    report = dict(command="jetboothtile kit-point", corners=[corner.name for corner in selected],
                  point=list(POINT), pairs=report_pairs, kit_point=kit_point(report_pairs, pairs))
    report["seconds"] = round(time.monotonic() - start, 1)
    report["cpu_seconds"] = round(cpu_seconds() - cpu_start, 1)
    return report


def kit_point(report_pairs, pairs):
    """The kit arc of KIT_ARC beside the kit's own Liberty at the table point."""
    name, pin, output, sense, corner = KIT_ARC
    found = [(entry, pair) for entry, pair in zip(report_pairs, pairs) if entry["kit"] == name]
    if len(found) != 1 or corner not in found[0][1]["kit_groups"]:
        raise KitError(f"the run holds no {name} at {corner} for the kit point")
    entry, pair = found[0]
    timing = {row["edge"]: row for row in entry["cells"][name]["corners"][corner]["timing"]
              if (row["pin"], row["output"], row["sense"]) == (pin, output, sense)}
    if sorted(timing) != ["fall", "rise"]:
        raise KitError(f"{name} has no {sense} arc from {pin} to {output}")
    rows = []
    for group, figure, edge in FIGURES:
        slew, load, kit_value = table_value(pair["kit_groups"][corner], pin, output, sense, group, POINT)
        ours = timing[edge][f"{figure}_ns"]
        rows.append(dict(table=group, slew_ns=slew, load_pf=load, kit_ns=kit_value, ours_ns=ours,
                         difference_pct=difference_pct(ours, kit_value), agrees=agrees(ours, kit_value)))
    return dict(cell=name, pin=pin, output=output, sense=sense, corner=corner,
                library=kit_library(corners.CORNERS[corner]), netlist=entry["cells"][name]["netlist"],
                style=entry["cells"][name]["style"], point=list(POINT), limit_pct=AGREEMENT_PCT, rows=rows)


def run(args):
    from ..cells import CELLS

    jobs = args.jobs or workers()
    if jobs < 1:
        raise SystemExit("jetboothtile kit-point: --jobs must be at least 1")
    try:
        selected = corners.select(args.corners)
        leaves = [CELLS[name] for name in PAIRS]
        report = compare_pairs(leaves, selected, args.extracted, args.extracted_c, args.work, jobs)
    except (ValueError, spice.SimulationError, SubsetError, OSError) as error:
        raise SystemExit(f"jetboothtile kit-point: {error}")
    os.makedirs(os.path.dirname(os.path.abspath(args.out)), exist_ok=True)
    with open(args.out, "w") as handle:
        json.dump(report, handle, indent=1)

    # print both cells of every pair
    for pair in report["pairs"]:
        print(f"{pair['leaf']} beside {pair['kit']} at {pair['slew_ns']:g} ns and {pair['load_pf'] * 1000:.2f} fF, "
              f"on {STYLES[pair['style']]} netlists:")
        for corner in report["corners"]:
            for name in (pair["leaf"], pair["kit"]):
                cell = pair["cells"][name]["corners"][corner]
                largest = max(cell["capacitance_ff"].items(), key=lambda item: item[1])
                print(f"  {corner} {name:24s} worst delay {cell['worst_delay']['delay_ns']:.4f} ns, "
                      f"energy {cell['largest_energy']['total_fj']:.2f} fJ, leakage {cell['leakage_nw']:.4g} nW, "
                      f"largest pin {largest[0]} {largest[1]:.3f} fF")
    point = report["kit_point"]
    print(f"{point['cell']} {point['pin']} to {point['output']} ({point['sense']}) at {point['corner']}:")
    for row in point["rows"]:
        verdict = "within" if row["agrees"] else "outside"
        print(f"  {row['table']:16s} ours {row['ours_ns']:.4f} ns, kit {row['kit_ns']:.4f} ns, "
              f"{row['difference_pct']:+.1f}% ({verdict} {AGREEMENT_PCT:g}%)")
    print(f"wrote {args.out} in {report['seconds']:.0f} s, {report['cpu_seconds']:.0f} s of CPU time")

    # the figures are judged by tests/test_kit_point.py, where a difference over the limit is a listed miss
    return 0


def add_parser(commands):
    parser = commands.add_parser("kit-point",
                                 help="characterise the kit's nearest cells and the leaf cells at the table point")
    parser.add_argument("--corners", default="tt,ss")
    parser.add_argument("--extracted", default="build/extracted", help="kit cells and the leaf cells with RC")
    parser.add_argument("--extracted-c", default="build/extracted_c", help="leaf cells with capacitance only")
    parser.add_argument("--work", default="build/kit/work")
    parser.add_argument("--jobs", type=int, default=0, help="ngspice runs at a time (default: the usable cores)")
    parser.add_argument("--out", default="build/kit/kit_point.json")
    return parser
