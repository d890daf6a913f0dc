"""BSEL select delay with a driven a-line"""

import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

from .cells import bsel
from .char import corners
from .char.spice import SimulationError, subckt_ports

ROOT = Path(__file__).resolve().parents[1]
COMMAND = "python -m jetboothtile.drive"
DECK = ROOT / "benches" / "drive.sp"
CORNERS = ("tt", "ss")

# the point that benches/drive.sp is written for
SOURCE_OHMS = 5000
LOAD_FF = 8.847744
SLEW_NS = 0.0531329

# Each select state is held 2 ns, so a longer delay belongs to the wrong edge.
HOLD_NS = 2.0
SECONDS = 300

# measure names of the deck, by arc and by source
ARCS = {"x_rise": "X rises, PP rises", "x2_rise": "X2 rises, PP falls"}
SOURCES = {"ideal": "ideal", "source": f"{SOURCE_OHMS / 1000:g} kohm"}
MEASURES = [f"{arc}_{source}" for arc in ARCS for source in SOURCES]


class DriveError(RuntimeError):
    """A run of the drive bench that gave no usable delay."""


# deck

def deck_text(template, models, netlist, corner):
    """The template with the models, netlist and corner filled in, in one pass."""
    values = {"MODELS": str(models), "NETLIST": str(netlist), "CORNER": corner.process,
              "TEMPERATURE": f"{corner.temperature:g}", "SUPPLY": f"{corner.vdd:g}"}
    missing = [token for token in values if not re.search(rf"\b{token}\b", template)]
    if missing:
        raise DriveError(f"the deck template holds no {', '.join(missing)}")
    return re.sub(r"\b(" + "|".join(values) + r")\b", lambda match: values[match.group(1)], template)


def check_netlist(netlist):
    """Stop unless the netlist defines BSEL with the ports in the order that the deck wires them."""
    if not Path(netlist).is_file():
        raise DriveError(f"{netlist} is missing: run `make extract`, or name a BSEL netlist with --netlist")
    try:
        ports = subckt_ports(netlist, bsel.NAME)
    except SimulationError as error:
        raise DriveError(str(error)) from None
    expected = [port for port, _ in bsel.PORTS]
    if ports != expected:
        raise DriveError(f"{netlist}: BSEL ports are {' '.join(ports)}, and the deck wires {' '.join(expected)}")


# measures

def check_delay(name, seconds):
    """A delay in ps, or an error for one that is not positive or outlasts the select state."""
    if not math.isfinite(seconds) or seconds <= 0:
        raise DriveError(f"{name} is {seconds:g} s, and a delay must be positive")
    if seconds >= HOLD_NS * 1e-9:
        raise DriveError(f"{name} is {seconds * 1e12:.3f} ps, longer than the {HOLD_NS * 1e3:g} ps "
                         "that a select state is held")
    return seconds * 1e12


def read_measures(text, where, names, error=DriveError):
    """The value of each named measure in an ngspice log, each printed exactly once."""
    found = {}
    for line in text.splitlines():
        words = line.split("=", 1)
        name = words[0].strip()
        if name not in names or len(words) != 2:
            continue
        if name in found:
            raise error(f"{where}: {name} is printed twice")
        try:
            found[name] = float(words[1].split()[0])
        except (IndexError, ValueError):
            raise error(f"{where}: garbled measure line '{line.strip()}'") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise error(f"{where}: ngspice printed no {', '.join(missing)}")
    return found


def parse_delays(text, where):
    """The deck's four delays in ps from an ngspice log."""
    found = read_measures(text, where, MEASURES)
    return {name: check_delay(name, found[name]) for name in MEASURES}


# runs

def batch(folder, deck, where, program=None, timeout=SECONDS, error=DriveError):
    """Run one deck in ngspice's batch mode in its folder with one thread; the text of its whole log."""
    program = program or shutil.which("ngspice")
    if not program:
        raise error("ngspice is not on PATH")
    log_path = Path(folder) / (Path(deck).stem + ".log")
    with open(log_path, "w") as log:
        try:
            result = subprocess.run([program, "-b", Path(deck).name], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                    env=dict(os.environ, OMP_NUM_THREADS="1"), timeout=timeout)
        except subprocess.TimeoutExpired:
            raise error(f"{where}: ngspice timed out after {timeout:g} s; see {log_path}") from None
    if result.returncode != 0:
        raise error(f"{where}: ngspice exited with {result.returncode}; see {log_path}")

    # stop on any error line, a failed measure among them
    text = log_path.read_text()
    for line in text.splitlines():
        if re.search(r"\berror\b|failed", line, re.IGNORECASE):
            raise error(f"{where}: ngspice reported '{line.strip()}'; see {log_path}")
    return text, log_path


def run_corner(corner, netlist, folder, models, program=None, timeout=SECONDS):
    """Run the deck at one corner in its own folder; the four delays in ps."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "drive.sp"
    deck.write_text(deck_text(DECK.read_text(), models, Path(netlist).resolve(), corner))
    (folder / ".spiceinit").write_text("set num_threads=1\n")

    print(f"{corner.name}: running {deck}", flush=True)
    start = time.monotonic()
    text, log_path = batch(folder, deck, corner.name, program, timeout)
    delays = parse_delays(text, log_path)
    print(f"{corner.name}: done in {time.monotonic() - start:.0f} s", flush=True)
    return delays


def table(results):
    """Rows of the delays by corner and arc, with the driven line's change."""
    lines = [f"{'corner':<7} {'arc':<20} {'ideal ps':>9} {SOURCES['source'] + ' ps':>10} {'change':>7}"]
    for name, delays in results.items():
        for arc, label in ARCS.items():
            ideal, driven = delays[f"{arc}_ideal"], delays[f"{arc}_source"]
            change = 100 * (driven - ideal) / ideal
            lines.append(f"{name:<7} {label:<20} {ideal:>9.1f} {driven:>10.1f} {change:>+6.1f}%")
    return "\n".join(lines)


def report(netlist, results):
    return {"netlist": str(netlist), "source_ohms": SOURCE_OHMS, "load_ff": LOAD_FF, "slew_ns": SLEW_NS,
            "corners": {name: {f"{measure}_ps": round(value, 3) for measure, value in delays.items()}
                        for name, delays in results.items()}}


def bench_arguments(command, description, argv):
    """Parsed arguments of a bench on a BSEL netlist."""
    parser = argparse.ArgumentParser(prog=command, description=description)
    parser.add_argument("--netlist", type=Path, required=True, help="BSEL netlist, extracted or schematic")
    parser.add_argument("--out", type=Path, required=True, help="JSON report; the runs go in a folder beside it")
    parser.add_argument("--corners", default=",".join(CORNERS), help=f"corners (default {','.join(CORNERS)})")
    return parser.parse_args(argv)


def bench_setup(args):
    """The chosen corners and the model library, once the netlist is found fit to run."""
    chosen = corners.select(args.corners)
    models = corners.models()
    check_netlist(args.netlist)
    return chosen, models


def main(argv=None):
    description = f"Measure BSEL's select delays with A and AM driven through {SOURCE_OHMS} ohm and directly."
    args = bench_arguments(COMMAND, description, argv)
    try:
        chosen, models = bench_setup(args)
        results = {}
        for corner in chosen:
            folder = args.out.parent / args.out.stem / corner.name
            results[corner.name] = run_corner(corner, args.netlist, folder, models)
    except (DriveError, corners.CornerError) as error:
        print(f"drive: {error}", file=sys.stderr)
        return 1

    print(table(results), flush=True)
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(json.dumps(report(args.netlist, results), indent=2) + "\n")
    print(f"wrote {args.out}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
