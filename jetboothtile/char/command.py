"""The char command"""

import os
import re
import shutil
import time

from . import characterise, corners, liberty, verilog
from .corners import CornerError
from .logic import LogicError
from .liberty import LibertyError
from .measure import MeasurementError
from .spice import SimulationError
from .subset import SubsetError

GENERATOR = "jetboothtile char"


def areas(lef_path):
    """Cell areas in um2 from the SIZE of each MACRO of a LEF file."""
    text = liberty.text_of(lef_path)
    found = {}
    for name, body in re.findall(r"^MACRO\s+(\S+)\s*\n(.*?)^END\s+\1\b", text, re.S | re.M):
        size = re.search(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", body, re.M)
        if not size:
            raise LibertyError(f"{lef_path}: MACRO {name} has no SIZE")
        found[name] = round(float(size.group(1)) * float(size.group(2)), 6)
    if not found:
        raise LibertyError(f"{lef_path}: no MACRO")
    return found


def workers():
    return len(os.sched_getaffinity(0)) if hasattr(os, "sched_getaffinity") else os.cpu_count() or 1


def run(args, cells):
    """Characterise the cells at the corners and write one library for each corner."""
    try:
        selected = corners.select(args.corners)
    except CornerError as error:
        raise SystemExit(f"jetboothtile char: {error}")
    names = args.cell or list(cells)
    unknown = [name for name in names if name not in cells]
    if unknown:
        raise SystemExit(f"jetboothtile char: unknown cell {', '.join(unknown)} (cells: {', '.join(cells)})")
    if not shutil.which("ngspice"):
        raise SystemExit("jetboothtile char: ngspice is not on PATH")
    jobs = args.jobs or workers()
    if jobs < 1:
        raise SystemExit("jetboothtile char: --jobs must be at least 1")

    start = time.monotonic()
    try:
        area = areas(args.lef)
        missing = [name for name in names if name not in area]
        if missing:
            raise LibertyError(f"{args.lef} has no MACRO {', '.join(missing)}")
        logic = [cells[name] for name in names if getattr(cells[name], "FUNCTIONS", None)]
        print(f"characterising {', '.join(module.NAME for module in logic)} at {', '.join(c.name for c in selected)} "
              f"on {args.extracted} with {jobs} ngspice runs at a time", flush=True)
        results = characterise.characterise(logic, selected, args.extracted, args.work, jobs)

        # write one library a corner
        os.makedirs(args.out, exist_ok=True)
        written = {}
        for corner in selected:
            by_cell = {name: results.get((name, corner.name)) for name in names}
            path = os.path.join(args.out, corner.lib_file)
            liberty.write(path, corner, by_cell, area, characterise.SLEWS,
                          f"{GENERATOR} from the extracted netlists at {corner.name}")
            written[corner.name] = path
            print(f"wrote {path}", flush=True)

        # write the models' specify blocks from the tt library
        if args.models:
            if "tt" not in written:
                print("models not written: their specify blocks come from the tt library, which was not made")
            else:
                library = liberty.read(written["tt"])
                os.makedirs(args.models, exist_ok=True)
                for name in names:
                    module = cells[name]
                    source = os.path.join(args.verilog, f"{name}.v")
                    with open(source) as handle:
                        text = handle.read()

                    # a cell with no logic keeps its model as it is
                    if module in logic:
                        block = verilog.specify(library.one("cell", name), characterise.SLEWS, module.LOADS)
                        text = verilog.with_specify(text, block)
                    path = os.path.join(args.models, f"{name}.v")
                    with open(path, "w") as handle:
                        handle.write(text)
                    print(f"wrote {path}", flush=True)
    except (CornerError, LogicError, LibertyError, MeasurementError, SimulationError, SubsetError, OSError) as error:
        raise SystemExit(f"jetboothtile char: {error}")
    print(f"characterised {len(logic)} cells at {len(selected)} corners in {time.monotonic() - start:.0f} s")
    return 0


def add_parser(commands):
    parser = commands.add_parser("char", help="characterise the extracted cells in ngspice and write Liberty")
    parser.add_argument("--corners", default="tt,ss", help="comma-separated corners (default tt,ss)")
    parser.add_argument("--cell", action="append", help="characterise only this cell (repeatable)")
    parser.add_argument("--extracted", default="build/extracted", help="folder of CELL.spice from signoff extract")
    parser.add_argument("--lef", default="build/lef/jetboothtile.lef", help="library LEF that gives the areas")
    parser.add_argument("--out", default="build/lib", help="folder for the Liberty files (default build/lib)")
    parser.add_argument("--verilog", default="cells", help="folder of the Verilog models to add specify blocks to")
    parser.add_argument("--models", default="build/verilog",
                        help="folder for the models with specify blocks ('' for none)")
    parser.add_argument("--work", default="build/char", help="folder for the ngspice sessions")
    parser.add_argument("--jobs", type=int, default=0, help="ngspice runs at a time (default: the usable cores)")
    return parser
