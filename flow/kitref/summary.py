# Kit reference summary

import argparse
import json
import re
import sys
from collections import Counter
from pathlib import Path

PHYSICAL = {
    "fill": re.compile(r"__fill_\d+$"),
    "decap": re.compile(r"__decap_\d+$"),
    "tap": re.compile(r"__tap\w*$"),
}
ELAPSED = re.compile(
    r"Elapsed time: (?:(\d+):)?(\d+):(\d+(?:\.\d+)?)\[h:\]min:sec\. "
    r"CPU time: user (\d+(?:\.\d+)?) sys (\d+(?:\.\d+)?)"
)
DEVICE = re.compile(r"\bsky130_fd_pr__[np]fet\w*")


class InputError(Exception):
    pass


def read_text(path, what):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise InputError(f"cannot read the {what} {path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise InputError(f"the {what} {path} is not text") from None


def physical_kind(master):
    for kind, pattern in PHYSICAL.items():
        if pattern.search(master):
            return kind
    return None


def lef_sizes(path):
    text = read_text(path, "LEF")
    sizes = {}
    for match in re.finditer(r"^\s*MACRO\s+(\S+)(.*?)^\s*END\s+\1\b", text, re.M | re.S):
        size = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", match.group(2), re.M)
        if size:
            sizes[match.group(1)] = float(size.group(1)) * float(size.group(2))
    if not sizes:
        raise InputError(f"the LEF {path} defines no macro with a SIZE")
    return sizes


def def_placement(path):
    text = read_text(path, "DEF")
    units = re.search(r"^UNITS DISTANCE MICRONS (\d+)\s*;", text, re.M)
    die = re.search(r"^DIEAREA \( (-?\d+) (-?\d+) \) \( (-?\d+) (-?\d+) \)\s*;", text, re.M)
    section = re.search(r"^COMPONENTS (\d+)\s*;(.*?)^END COMPONENTS", text, re.M | re.S)
    if not (units and die and section):
        raise InputError(f"the DEF {path} lacks its units, die area or components")
    scale = int(units.group(1))
    components = re.findall(r"^\s*-\s+(\S+)\s+(\S+)", section.group(2), re.M)
    if len(components) != int(section.group(1)):
        raise InputError(
            f"the DEF {path} declares {section.group(1)} components and lists {len(components)}"
        )
    x0, y0, x1, y1 = (int(value) / scale for value in die.groups())
    return {
        "masters": Counter(master for _, master in components),
        "die_um2": (x1 - x0) * (y1 - y0),
    }


def run_time(folder):
    logs = sorted(Path(folder).glob("*.log"))
    if not logs:
        raise InputError(f"no ORFS log in {folder}")
    steps = {}
    for log in logs:
        match = ELAPSED.search(read_text(log, "log"))
        if not match:
            raise InputError(f"the log {log} holds no elapsed time")
        hours, minutes, seconds, user, system = match.groups()
        wall = int(hours or 0) * 3600 + int(minutes) * 60 + float(seconds)
        steps[log.stem] = {"wall_s": round(wall, 2), "cpu_s": round(float(user) + float(system), 2)}
    return {
        "source": f"the Elapsed time line of each log in {shown(folder)}",
        "wall_s": round(sum(step["wall_s"] for step in steps.values()), 1),
        "cpu_s": round(sum(step["cpu_s"] for step in steps.values()), 1),
        "steps": steps,
    }


def shown(path):
    path = Path(path).resolve()
    return str(path.relative_to(Path.cwd())) if path.is_relative_to(Path.cwd()) else str(path)


def netlist(path, design):
    text = read_text(path, "extracted netlist")
    cards = re.sub(r"\n\+", " ", text).splitlines()
    header = [line.split() for line in cards if line.lower().startswith(".subckt")]
    if len(header) != 1 or len(header[0]) < 3 or header[0][1] != design:
        raise InputError(f"the netlist {path} must hold exactly one .subckt {design} with ports")
    if not any(line.lower().startswith(".ends") for line in cards):
        raise InputError(f"the netlist {path} has no .ends")
    transistors = sum(1 for line in cards if line[:1] in "Xx" and DEVICE.search(line))
    capacitors = sum(1 for line in cards if line[:1] in "Cc")
    resistors = sum(1 for line in cards if line[:1] in "Rr")
    if transistors == 0:
        raise InputError(f"the netlist {path} holds no transistor")
    return {
        "path": shown(path),
        "subckt": " ".join(header[0]),
        "ports": header[0][2:],
        "transistors": transistors,
        "capacitors": capacitors,
        "resistors": resistors,
        "style": "rc" if resistors else "c",
    }


def summarise(design, out, lef):
    results = out / "results" / "sky130hd" / design / "base"
    placement = def_placement(results / "6_final.def")
    sizes = lef_sizes(lef)
    unknown = sorted(set(placement["masters"]) - set(sizes))
    if unknown:
        raise InputError(f"the LEF {lef} has no size for {', '.join(unknown)}")

    # logic cells apart from fill, decap and tap cells
    logic = {}
    physical = {kind: {} for kind in PHYSICAL}
    for master, count in sorted(placement["masters"].items()):
        kind = physical_kind(master)
        (physical[kind] if kind else logic)[master] = count
    logic_area = sum(sizes[master] * count for master, count in logic.items())
    all_area = sum(sizes[master] * count for master, count in placement["masters"].items())

    return {
        "design": design,
        "cells": {
            "logic": logic,
            "logic_count": sum(logic.values()),
            **physical,
        },
        "area": {
            "source": f"SIZE of each macro in {shown(lef)}, times the instances in the DEF",
            "logic_um2": round(logic_area, 3),
            "with_tap_fill_decap_um2": round(all_area, 3),
            "logic_share_of_filled_core": round(logic_area / all_area, 3),
            "die_um2": round(placement["die_um2"], 3),
        },
        "orfs_run_time": run_time(out / "logs" / "sky130hd" / design / "base"),
        "extracted": netlist(out / f"{design}.spice", design),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="Summarise a kit reference run of flow/kitref")
    parser.add_argument("--design", default="booth_row")
    parser.add_argument("--out", type=Path, default=Path("build/kitrow"))
    parser.add_argument("--lef", type=Path, required=True, help="the kit's cell LEF that the flow read")
    args = parser.parse_args(argv)

    print(f"summarising {args.design} in {shown(args.out)}")
    try:
        summary = summarise(args.design, args.out, args.lef)
    except InputError as error:
        print(f"summary: {error}", file=sys.stderr)
        return 1
    target = args.out / "summary.json"
    target.write_text(json.dumps(summary, indent=2) + "\n")
    cells, area, extracted = summary["cells"], summary["area"], summary["extracted"]
    print(
        f"{cells['logic_count']} logic cells of {len(cells['logic'])} types, {area['logic_um2']} um2; "
        f"netlist with {extracted['transistors']} transistors, {extracted['capacitors']} capacitors, "
        f"{extracted['resistors']} resistors"
    )
    print(f"wrote {shown(target)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
