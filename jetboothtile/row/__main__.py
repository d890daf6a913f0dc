"""Row bench and timing commands"""

import argparse
import json
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import BOTH_WAYS_PATTERNS, DIGIT_PATTERNS, LOAD_FF, OUTPUTS, SLEW_NS, RowError, sequence, step_kind
from . import bench, netlist, sta, study
from ..char import corners, kit, subset
from ..char.liberty import LibertyError
from ..char.spice import SimulationError, subckt_ports

COMMAND = "python -m jetboothtile.row"
STYLES = {"rc": "build/extracted", "c": "build/extracted_c"}
KIT_TOP = "booth_row"


def our_row(folder, style):
    """Write our row's subcircuit beside the extracted BENC and BSEL of the style; its netlists."""
    extracted = Path(STYLES[style])
    cells = [extracted / "BENC.spice", extracted / "BSEL.spice"]
    for path in cells:
        if not path.is_file():
            raise RowError(f"{path} is missing: run `make extract`")
    Path(folder).mkdir(parents=True, exist_ok=True)
    row = netlist.spice(Path(folder) / "row.spice")
    return cells + [Path(row)]


def probes(subckt):
    """Select line nodes at the encoder and at the far end of our row, by line; none in the kit row."""
    if subckt != netlist.NAME:
        return {}
    last = len(netlist.columns())
    return {line: (f"xrow.{netlist.line_node(line, 0)}", f"xrow.{netlist.line_node(line, last)}")
            for line in netlist.SELECT_LINES}


def stage_split(measured, worst, lines):
    """For the worst step of our row, each select line that moved: its 50% at the encoder and at the far end."""
    if not worst or not lines:
        return None
    moved = {}
    for line, (near, far) in lines.items():
        if (worst["step"], far) in measured.probes:
            moved[line] = {"encoder_ns": round(measured.probes.get((worst["step"], near), float("nan")), 5),
                           "far_end_ns": round(measured.probes[worst["step"], far], 5)}
    if not moved:
        return None
    latest = max(moved, key=lambda line: moved[line]["far_end_ns"])
    return {"lines": moved, "latest": latest,
            "select_ns": round(worst["delay_ns"] - moved[latest]["far_end_ns"], 5)}


def run_corner(title, corner, netlists, subckt, folder, trtol=bench.TRTOL, states=None):
    """One ngspice session of the whole sequence at one corner; the corner's figures."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    states = states or sequence()
    ports = subckt_ports(netlists[-1], subckt)

    models = subset.write(corner.process, subset.devices(netlists), (folder / "models.spice").resolve())
    deck = folder / "row.sp"
    lines = probes(subckt)
    nodes = [node for pair in lines.values() for node in pair]
    bench.write_deck(deck, title, corner, models, [path.resolve() for path in netlists], subckt, ports, states, trtol,
                     nodes)

    print(f"{corner.name}: running {len(states) - 1} steps of {bench.PERIOD_NS:g} ns in {deck}", flush=True)
    start = time.monotonic()
    data, seconds = bench.run_session(folder, deck.name, len(states) - 1)
    measured = bench.measure(data, states, corner.vdd, nodes)
    faults = bench.check_levels(measured, states, corner.vdd)

    kinds = [step_kind(before, after) for before, after in zip(states, states[1:])]
    figures = {
        "faults": faults,
        "steps": len(states) - 1,
        "b_steps": kinds.count("B"),
        "a_steps": kinds.count("A"),
        "timed_edges": len(measured.timings),
        "glitches": measured.glitches,
        "worst_b_to_pp": bench.describe(bench.worst(measured.timings, states, "B"), states) if "B" in kinds else None,
        "worst_a_to_pp": bench.describe(bench.worst(measured.timings, states, "A"), states) if "A" in kinds else None,
        "stages_b_to_pp": None,
        "energy_per_step_fj": round(sum(measured.energy_fj[1:]) / (len(states) - 1), 3),
        "energy_fj": [round(value, 3) for value in measured.energy_fj],
        "ngspice_cpu_s": round(seconds, 1),
    }
    worst_b, worst_a = figures["worst_b_to_pp"], figures["worst_a_to_pp"]
    figures["stages_b_to_pp"] = stage_split(measured, worst_b, lines)
    print(f"{corner.name}: {len(faults)} wrong or unsettled levels, worst B to PP "
          f"{worst_b['delay_ns'] if worst_b else float('nan'):.4f} ns, worst A to PP "
          f"{worst_a['delay_ns'] if worst_a else float('nan'):.4f} ns, "
          f"{figures['energy_per_step_fj']:.1f} fJ a step, {time.monotonic() - start:.0f} s, "
          f"{seconds:.0f} CPU s", flush=True)
    return figures


def bench_command(args):
    chosen = corners.select(args.corners)
    if args.design == "ours":
        folder = args.work / f"ours_{args.style}"
        netlists, subckt, title = our_row(folder, args.style), netlist.NAME, f"our row ({args.style})"
    else:
        folder = args.work / "kit"
        if args.netlist is None or not args.netlist.is_file():
            raise RowError(f"the kit row's netlist {args.netlist} is missing: run `make kitrow`")
        netlists, subckt, title = [args.netlist], KIT_TOP, "kit row"

    states = sequence(BOTH_WAYS_PATTERNS, both_ways=True) if args.both_ways else sequence(DIGIT_PATTERNS)
    if args.both_ways:
        folder = folder.with_name(folder.name + "_both_ways")

    # one session a corner, side by side
    with ThreadPoolExecutor(max_workers=len(chosen)) as pool:
        futures = {corner.name: pool.submit(run_corner, title, corner, netlists, subckt, folder / corner.name,
                                            args.trtol, states) for corner in chosen}
        results = {name: future.result() for name, future in futures.items()}

    report = {"run": study.run_name(), "design": args.design, "style": args.style if args.design == "ours" else kit.extraction_style(netlists[0]),
              "netlists": [str(path) for path in netlists], "slew_ns": SLEW_NS, "load_ff": LOAD_FF,
              "period_ns": bench.PERIOD_NS, "trtol": args.trtol, "both_ways": args.both_ways, "corners": results}
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(json.dumps(report, indent=2) + "\n")
    for name, figures in results.items():
        for fault in figures["faults"][:20]:
            print(f"row: {name}: {fault}", file=sys.stderr)
    print(f"wrote {args.out}", flush=True)
    return 1 if any(figures["faults"] for figures in results.values()) else 0


def sta_command(args):
    chosen = corners.select(args.corners)
    results = {}
    for corner in chosen:
        folder = args.work / f"sta_{args.design}" / corner.name
        folder.mkdir(parents=True, exist_ok=True)
        if args.design == "ours":
            verilog = netlist.verilog(folder / "row.v")
            spef = netlist.spef(folder / "row.spef")
            libraries, top = [Path("lib") / corner.lib_file], netlist.NAME
        else:
            verilog, spef, top = args.verilog, args.spef, KIT_TOP
            libraries = [kit.kit_library(corner)]
        print(f"{corner.name}: OpenSTA on {verilog}", flush=True)
        paths = sta.run(folder, libraries, verilog, top, spef, SLEW_NS, LOAD_FF, OUTPUTS)
        results[corner.name] = {"libraries": [str(path) for path in libraries], "spef": str(spef),
                                "worst_b_to_pp": sta.describe(paths["B"]), "worst_a_to_pp": sta.describe(paths["A"])}
        print(f"{corner.name}: worst B to PP {paths['B'].arrival_ns:.4f} ns ({paths['B'].start} to {paths['B'].end}), "
              f"worst A to PP {paths['A'].arrival_ns:.4f} ns ({paths['A'].start} to {paths['A'].end})", flush=True)
    report = {"run": study.run_name(), "design": args.design, "slew_ns": SLEW_NS, "load_ff": LOAD_FF, "corners": results}
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(json.dumps(report, indent=2) + "\n")
    print(f"wrote {args.out}", flush=True)
    return 0


def study_command(args):
    text = study.report(study.load(args.ours, "our row's bench report"), study.load(args.ours_sta, "our row's OpenSTA report"),
                        study.load(args.record, "the kit row's record"))
    args.out.write_text(text)
    print(f"wrote {args.out}", flush=True)
    return 0


def record_command(args):
    study.record(args.summary, args.bench, args.sta, args.tight, args.out)
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="Booth row bench and its OpenSTA timing.")
    commands = parser.add_subparsers(dest="command", required=True)

    bench_parser = commands.add_parser("bench", help="run the row bench in ngspice at each corner")
    bench_parser.add_argument("--design", choices=["ours", "kit"], default="ours")
    bench_parser.add_argument("--style", choices=sorted(STYLES), default="c", help="extraction style of our cells")
    bench_parser.add_argument("--netlist", type=Path, help="the kit row's extracted netlist (with --design kit)")
    bench_parser.add_argument("--trtol", type=float, default=bench.TRTOL,
                              help=f"truncation tolerance (default {bench.TRTOL})")
    bench_parser.add_argument("--both-ways", action="store_true",
                              help="move every PP both ways for each pair of digits, in about half as many steps again")
    bench_parser.set_defaults(handler=bench_command)

    sta_parser = commands.add_parser("sta", help="time a row in OpenSTA on its own Liberty")
    sta_parser.add_argument("--design", choices=["ours", "kit"], default="ours")
    sta_parser.add_argument("--verilog", type=Path, help="the kit row's routed netlist (with --design kit)")
    sta_parser.add_argument("--spef", type=Path, help="the kit row's parasitics (with --design kit)")
    sta_parser.set_defaults(handler=sta_command)

    study_parser = commands.add_parser("study", help="write the row slice study")
    study_parser.add_argument("--ours", type=Path, default=Path("build/row/ours.json"))
    study_parser.add_argument("--ours-sta", type=Path, default=Path("build/row/sta_ours.json"))
    study_parser.add_argument("--record", type=Path, default=Path("flow/kitref/row_record.json"))
    study_parser.add_argument("--out", type=Path, default=Path("doc/row_study.md"))
    study_parser.set_defaults(handler=study_command)

    record_parser = commands.add_parser("record", help="keep the kit row's figures in one committed file")
    record_parser.add_argument("--summary", type=Path, default=Path("build/kitrow/summary.json"))
    record_parser.add_argument("--bench", type=Path, default=Path("build/row/kit.json"))
    record_parser.add_argument("--sta", type=Path, default=Path("build/row/sta_kit.json"))
    record_parser.add_argument("--tight", type=Path, default=Path("build/row/ours_tight.json"),
                               help="our row's bench report at trtol 0.1")
    record_parser.add_argument("--out", type=Path, default=Path("flow/kitref/row_record.json"))
    record_parser.set_defaults(handler=record_command)

    for sub in (bench_parser, sta_parser):
        sub.add_argument("--corners", default="tt,ss")
        sub.add_argument("--work", type=Path, default=Path("build/row"))
        sub.add_argument("--out", type=Path, required=True, help="JSON report")
    args = parser.parse_args(argv)

    try:
        return args.handler(args)
    except (RowError, SimulationError, subset.SubsetError, corners.CornerError, kit.KitError, LibertyError) as error:
        print(f"row: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
