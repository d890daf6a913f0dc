"""Row timing in OpenSTA"""

import os
import re
import shutil
import subprocess
from dataclasses import dataclass, field

from . import BITS, RowError

# bench and OpenSTA agree when they lie within this share of the bench's figure
AGREEMENT_PCT = 15.0

GROUPS = {"B": ["B2", "B1", "B0"], "A": [f"A{bit}" for bit in range(BITS)]}

# a run that takes longer than this many seconds has hung
SECONDS = 300


@dataclass
class Stage:
    point: str
    cell: str
    edge: str
    increment_ns: float
    arrival_ns: float


@dataclass
class Path:
    start: str
    end: str
    arrival_ns: float
    stages: list = field(default_factory=list)


def script(libraries, verilog, top, spef, slew_ns, load_ff, outputs):
    """Tcl that reads one design and reports the worst path of each input group to the outputs."""
    lines = [f"read_liberty {library}" for library in libraries]
    lines += [f"read_verilog {verilog}", f"link_design {top}"]
    if spef:
        lines.append(f"read_spef {spef}")
    lines += [f"set_input_transition {slew_ns:.9g} [all_inputs]",
              f"set_load {load_ff / 1000:.9g} [get_ports {{{' '.join(outputs)}}}]"]
    for name, ports in GROUPS.items():
        lines.append(f'puts "group {name}"')
        lines.append(f"report_checks -unconstrained -path_delay max -from [get_ports {{{' '.join(ports)}}}] "
                     f"-to [get_ports {{{' '.join(outputs)}}}] -format full -digits 4")
    lines += ['puts "report done"', "exit", ""]
    return "\n".join(lines)


STAGE = re.compile(r"^\s*(-?\d+\.\d+)\s+(-?\d+\.\d+)\s+([\^v])\s+(\S+)\s+\((\S+)\)\s*$")


def parse_path(text, where):
    """The one path of a report_checks section."""
    start = re.search(r"^Startpoint: (\S+)", text, re.MULTILINE)
    end = re.search(r"^Endpoint: (\S+)", text, re.MULTILINE)
    arrival = re.search(r"^\s*(-?\d+\.\d+)\s+data arrival time\s*$", text, re.MULTILINE)
    if not (start and end and arrival):
        raise RowError(f"{where}: no path with its start, end and arrival time")
    path = Path(start.group(1), end.group(1), float(arrival.group(1)))
    for line in text.splitlines():
        match = STAGE.match(line)
        if match:
            path.stages.append(Stage(match.group(4), match.group(5), "rise" if match.group(3) == "^" else "fall",
                                     float(match.group(1)), float(match.group(2))))
    if not path.stages:
        raise RowError(f"{where}: the path has no stage")
    reached = 0.0
    for stage in path.stages:
        reached += stage.increment_ns
        if abs(reached - stage.arrival_ns) > 2e-4:
            raise RowError(f"{where}: {stage.point} arrives at {stage.arrival_ns} ns, not at the {reached:.4f} ns "
                           "that the increments give")
    if abs(reached - path.arrival_ns) > 2e-4:
        raise RowError(f"{where}: the path's stages do not end at its arrival time")
    return path


def parse_report(text, where="OpenSTA"):
    """The worst path of each group from the whole log."""
    if "report done" not in text:
        raise RowError(f"{where}: the report stops before its end")
    for line in text.splitlines():
        if re.match(r"^(Error|\[ERROR)", line):
            raise RowError(f"{where}: OpenSTA reported '{line.strip()}'")
    parts = re.split(r"^group (\w+)\s*$", text, flags=re.MULTILINE)
    found = {}
    for name, body in zip(parts[1::2], parts[2::2]):
        if name in found:
            raise RowError(f"{where}: group {name} is reported twice")
        found[name] = parse_path(body.split("report done")[0], f"{where}, group {name}")
        if found[name].start not in GROUPS.get(name, []):
            raise RowError(f"{where}: group {name}'s worst path starts at {found[name].start}")
    missing = [name for name in GROUPS if name not in found]
    if missing:
        raise RowError(f"{where}: no group {', '.join(missing)}")
    return found


def run(folder, libraries, verilog, top, spef, slew_ns, load_ff, outputs, program=None):
    """Run OpenSTA on one design in its folder; the worst path of each group."""
    program = program or shutil.which("sta")
    if not program:
        raise RowError("sta (OpenSTA) is not on PATH")
    for path in list(libraries) + [verilog] + ([spef] if spef else []):
        if not os.path.isfile(path):
            raise RowError(f"{path} is missing")
    os.makedirs(folder, exist_ok=True)
    tcl = os.path.join(folder, "row_sta.tcl")
    with open(tcl, "w") as handle:
        handle.write(script([os.path.abspath(path) for path in libraries], os.path.abspath(verilog), top,
                            os.path.abspath(spef) if spef else None, slew_ns, load_ff, outputs))
    log = os.path.join(folder, "sta.log")
    try:
        result = subprocess.run([program, "-no_init", "-no_splash", "-threads", "1", "-exit", tcl],
                                capture_output=True, text=True, timeout=SECONDS)
    except subprocess.TimeoutExpired:
        raise RowError(f"OpenSTA timed out after {SECONDS} s on {tcl}") from None
    with open(log, "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RowError(f"OpenSTA exited with {result.returncode}; see {log}")
    return parse_report(result.stdout + result.stderr, log)


def difference_pct(bench_ns, sta_ns):
    """OpenSTA's figure against the bench's, in % of the bench's."""
    for name, value in (("bench", bench_ns), ("OpenSTA", sta_ns)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0 or value != value:
            raise RowError(f"the {name} delay {value!r} is not a positive number")
    return 100.0 * (sta_ns - bench_ns) / bench_ns


def agrees(bench_ns, sta_ns):
    return abs(difference_pct(bench_ns, sta_ns)) <= AGREEMENT_PCT


def describe(path):
    return {"delay_ns": path.arrival_ns, "start": path.start, "end": path.end,
            "stages": [{"point": stage.point, "cell": stage.cell, "edge": stage.edge,
                        "increment_ns": stage.increment_ns, "arrival_ns": stage.arrival_ns} for stage in path.stages]}
