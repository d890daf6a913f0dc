"""One arc of a kit cell, characterised like the library"""

import json
import math
import numbers
import os
import time
from types import SimpleNamespace

from . import characterise, corners, liberty, spice
from .command import workers
from .liberty import LibertyError

SUPPLIES = ("VGND", "VNB", "VPB", "VPWR")
FIGURES = (("cell_rise", "delay", "rise"), ("cell_fall", "delay", "fall"),
           ("rise_transition", "slew", "rise"), ("fall_transition", "slew", "fall"))

# largest difference from the kit's table that counts as agreement, in percent
AGREEMENT_PCT = 10.0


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


def compare(name, pin, output, sense, point, extracted, work, workers, corner_name="tt"):
    """Characterise one arc of a kit cell and set it beside the kit's own table at one point."""
    corner = corners.CORNERS[corner_name]
    library_path = kit_library(corner)
    netlist = os.path.join(extracted, f"{name}.spice")
    kit = liberty.parse(liberty.cell_text(library_path, name))
    module = kit_cell(name, kit, netlist)
    start = time.monotonic()
    results = characterise.characterise([module], [corner], extracted, work, workers, corners.models(),
                                        only={(pin, output)})
    result = results[(name, corner.name)]
    arc = [arc for arc in result.arcs if arc.sense == sense]
    if len(arc) != 1:
        raise LibertyError(f"{name}: no {sense} arc from {pin} to {output}")
    rows = []
    for group, figure, edge in FIGURES:
        slew, load, kit_value = table_value(kit, pin, output, sense, group, point)
        ours = result.tables[(arc[0].key, edge)][figure][point[0]][point[1]]
        rows.append(dict(table=group, slew_ns=slew, load_pf=load, kit_ns=kit_value, ours_ns=ours,
                         difference_pct=difference_pct(ours, kit_value), agrees=agrees(ours, kit_value)))
    return dict(cell=name, pin=pin, output=output, sense=sense, corner=corner.name, library=library_path,
                netlist=netlist, point=list(point), limit_pct=AGREEMENT_PCT, rows=rows,
                seconds=round(time.monotonic() - start))


def run(args):
    try:
        pin, output = args.arc.split(",")
    except ValueError:
        raise SystemExit(f"jetboothtile kit-point: --arc takes PIN,OUTPUT, not '{args.arc}'")
    try:
        report = compare(args.cell, pin, output, args.sense, (args.slew_index, args.load_index), args.extracted,
                         args.work, args.jobs or workers(), args.corner)
    except (corners.CornerError, LibertyError, spice.SimulationError, characterise.MeasurementError,
            characterise.LogicError, OSError) as error:
        raise SystemExit(f"jetboothtile kit-point: {error}")
    os.makedirs(os.path.dirname(os.path.abspath(args.out)), exist_ok=True)
    with open(args.out, "w") as handle:
        json.dump(report, handle, indent=1)
    print(f"{report['cell']} {pin} to {output} ({args.sense}) at {report['corner']}:")
    for row in report["rows"]:
        verdict = "within" if row["agrees"] else "outside"
        print(f"  {row['table']:16s} slew {row['slew_ns']:.4g} ns, load {row['load_pf'] * 1000:.4g} fF: "
              f"ours {row['ours_ns']:.4f} ns, kit {row['kit_ns']:.4f} ns, {row['difference_pct']:+.1f}% "
              f"({verdict} {AGREEMENT_PCT:g}%)")
    print(f"wrote {args.out}")

    # the figures are judged by tests/test_kit_point.py, where a difference over the limit is a listed miss
    return 0


def add_parser(commands):
    parser = commands.add_parser("kit-point", help="characterise one arc of a kit cell and compare it with the kit")
    parser.add_argument("--cell", default="sky130_fd_sc_hd__fa_1", help="kit cell, extracted by signoff extract")
    parser.add_argument("--arc", default="CIN,COUT", help="PIN,OUTPUT (default CIN,COUT)")
    parser.add_argument("--sense", default="positive_unate", help="timing sense of the arc")
    parser.add_argument("--slew-index", type=int, default=2, help="row of the table point (default 2)")
    parser.add_argument("--load-index", type=int, default=3, help="column of the table point (default 3)")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--extracted", default="build/extracted")
    parser.add_argument("--work", default="build/kit/work")
    parser.add_argument("--jobs", type=int, default=0)
    parser.add_argument("--out", default="build/kit/kit_point.json")
    return parser
