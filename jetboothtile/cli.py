"""jetboothtile command line"""

import argparse
import os
import shutil
import sys
import tempfile
import time

import klayout.db as db

from .char import command as char_command
from .char import kit
from .lef import write_lef
from .tech import DBU


def _cells(args):
    from .cells import CELLS

    names = args.cell or list(CELLS)
    unknown = [name for name in names if name not in CELLS]
    if unknown:
        raise SystemExit(f"jetboothtile: unknown cell {', '.join(unknown)} (cells: {', '.join(CELLS)})")
    out = os.path.abspath(args.out)
    lef = os.path.abspath(args.lef) if args.lef else None
    folders = [out] + ([os.path.dirname(lef)] if lef else [])
    for folder in folders:
        parent = folder
        while not os.path.exists(parent):
            parent = os.path.dirname(parent)
        if not os.path.isdir(parent) or not os.access(parent, os.W_OK):
            raise SystemExit(f"jetboothtile: cannot write to {folder}")
    for folder in folders:
        try:
            os.makedirs(folder, exist_ok=True)
        except OSError as error:
            raise SystemExit(f"jetboothtile: cannot make {folder}: {error.strerror}")

    # draw into a scratch folder, then move the finished files in place
    start = time.monotonic()
    with tempfile.TemporaryDirectory(dir=out, prefix=".drawing-") as scratch:
        entries = []
        written = []
        for index, name in enumerate(names, 1):
            module = CELLS[name]
            layout = db.Layout()
            layout.dbu = DBU
            cell = module.draw(layout)
            path = os.path.join(scratch, f"{name}.gds")
            layout.write(path)
            written.append(path)
            entries.append((layout, cell, module.PORTS, getattr(module, "WELLTAP", False)))
            print(f"[{index}/{len(names)}] {name}: {cell.bbox().width() * DBU:.2f} x "
                  f"{cell.bbox_per_layer(layout.layer(235, 4)).height() * DBU:.2f} um", flush=True)
        if lef:
            lef_scratch = os.path.join(scratch, "library.lef")
            write_lef(lef_scratch, entries)
        for path in written:
            shutil.move(path, os.path.join(out, os.path.basename(path)))
        if lef:
            shutil.move(lef_scratch, lef)
    print(f"wrote {len(names)} cells to {args.out}" + (f" and {args.lef}" if lef else "")
          + f" in {time.monotonic() - start:.1f} s")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="jetboothtile", description="Draw and characterise the jetboothtile cells.")
    commands = parser.add_subparsers(dest="command", required=True)
    cells = commands.add_parser("cells", help="draw the leaf cells and write their GDS and LEF")
    cells.add_argument("--out", default="build/cells", help="folder for CELL.gds (default build/cells)")
    cells.add_argument("--lef", default="build/lef/jetboothtile.lef", help="library LEF to write ('' for none)")
    cells.add_argument("--cell", action="append", help="draw only this cell (repeatable)")
    char_command.add_parser(commands)
    kit.add_parser(commands)
    args = parser.parse_args(argv)
    if args.command == "cells":
        return _cells(args)
    if args.command == "char":
        from .cells import CELLS
        return char_command.run(args, CELLS)
    if args.command == "kit-point":
        return kit.run(args)
    return 2


if __name__ == "__main__":
    sys.exit(main())
