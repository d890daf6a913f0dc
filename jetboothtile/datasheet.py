"""Cell datasheets"""

import argparse
import datetime
import hashlib
import json
import math
import numbers
import os
import re
import subprocess
import sys
from pathlib import Path

from .cells import CELLS
from .char import characterise, kit, liberty
from .char.corners import CORNERS
from .char.figures import FigureError, delays_by_pin, energies, interpolate, worst_delay
from .char.kit import kit_library

COMMAND = "jetboothtile datasheets"
SITE_WIDTH = 0.46

# nearest kit cell of each logic cell
KIT_CELLS = kit.PAIRS

# table point of the quoted delays and energies: the third slew and the fourth load of the index
POINT = kit.POINT

SWING_LINE = re.compile(r"^swing: (\S+) (\S+) (.+), lowest high ([-0-9.]+) V, highest low ([-0-9.]+) V, "
                        r"swing ([-0-9.]+) % of VDD$")


class DatasheetError(ValueError):
    """An input that the datasheets cannot be written from."""


def digest(path):
    with open(path, "rb") as handle:
        return hashlib.sha256(handle.read()).hexdigest()[:12]


def commit(path):
    """The commit that a report was written on, read from the checkout that holds it.

    A report newer than HEAD names HEAD. An older one names the last commit before it, because the
    checkout has moved on since.
    """
    folder = Path(path).resolve().parent

    def git(*arguments):
        return subprocess.run(["git", *arguments], cwd=folder, capture_output=True, text=True,
                              check=True).stdout.strip()

    try:
        written = os.path.getmtime(path)
        if written >= int(git("log", "-1", "--format=%ct", "HEAD")):
            dirty = git("status", "--porcelain")
            return "on " + git("rev-parse", "--short", "HEAD") + (" with uncommitted changes" if dirty else "")
        before = git("rev-list", "-1", "--abbrev-commit", f"--before={int(written)}", "HEAD")
    except (OSError, ValueError, subprocess.CalledProcessError):
        raise DatasheetError(f"cannot read the commit of {path} with git")
    if not before:
        raise DatasheetError(f"{path} is older than every commit")
    return f"while {before} was the last commit"


def shown(path):
    """A path as the project names it, from its build or lib folder on."""
    parts = Path(path).parts
    for folder in ("build", "lib"):
        if folder in parts:
            return "/".join(parts[len(parts) - 1 - parts[::-1].index(folder):])
    return str(path)


def modified(path):
    moment = datetime.datetime.fromtimestamp(os.path.getmtime(path), datetime.timezone.utc)
    return moment.strftime("%Y-%m-%d %H:%M UTC")


def read_json(path, hint=""):
    try:
        with open(path) as handle:
            return json.load(handle)
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error.strerror}{hint}")
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path} is not JSON: {error}")


def read_report(path):
    """The sign-off report, refused where a section is missing or is not of its kind."""
    report = read_json(path, "; run `signoff run signoff/corners.toml`")
    if not isinstance(report, dict):
        raise DatasheetError(f"{path} is not a sign-off report")
    for key, kind, called in (("verdict", str, "a string"), ("figures", dict, "an object"),
                              ("checks", dict, "an object")):
        if key not in report:
            raise DatasheetError(f"{path} has no {key}")
        if not isinstance(report[key], kind):
            raise DatasheetError(f"{path}: {key} is not {called}")

    # require a list of named items in every check
    for name, check in report["checks"].items():
        items = check.get("items", []) if isinstance(check, dict) else None
        if not isinstance(items, list) or not all(isinstance(item, dict) and isinstance(item.get("name", ""), str)
                                                  for item in items):
            raise DatasheetError(f"{path}: the {name} check holds no list of named items")
    return report


def read_signoff(path):
    """The sign-off report and the swing bench's levels at every corner of the same run."""
    report = read_report(path)
    folder = Path(path).parent / "spec" / "swing"
    found = [entry.name for entry in folder.iterdir()] if folder.is_dir() else []
    missing = [corner for corner in CORNERS if corner not in found]
    if missing:
        raise DatasheetError(f"{folder} holds no swing bench run at {', '.join(missing)}")
    corners = list(CORNERS) + sorted(set(found) - set(CORNERS))
    return report, {corner: read_swing(folder / corner / "post.log") for corner in corners}


def read_kit_report(path):
    """The report of `jetboothtile kit-point`, refused where a pair's netlists differ in style."""
    report = read_json(path, "; run `make kit-point`")
    try:
        pairs, rows = report["pairs"], report["kit_point"]["rows"]
        if not pairs or not rows:
            raise DatasheetError(f"{path} holds no pair or no kit point")
        for pair in pairs:
            styles = {name: cell["style"] for name, cell in pair["cells"].items()}
            if sorted(styles) != sorted((pair["leaf"], pair["kit"])):
                raise DatasheetError(f"{path}: the {pair['leaf']} pair holds {', '.join(styles)}")
            if set(styles.values()) != {pair["style"]} or pair["style"] not in kit.STYLES:
                found = ", ".join(f"{name} {style}" for name, style in styles.items())
                raise DatasheetError(f"{path}: the netlists of the {pair['leaf']} pair differ in extraction style "
                                     f"({found}, pair {pair['style']})")
            for name, figures in list(pair["cells"].items()) + [(f"{pair['kit']} Liberty", pair["liberty"])]:
                held = figures.get("corners", figures)
                missing = [corner for corner in ("tt", "ss") if corner not in held]
                if missing:
                    raise DatasheetError(f"{path}: {name} has no figures at {', '.join(missing)}")
    except (KeyError, TypeError, AttributeError) as error:
        raise DatasheetError(f"{path} is not a kit report: no {error}")
    return report


def kit_pair(report, name):
    """The pair of a leaf cell in the kit report."""
    found = [pair for pair in report["pairs"] if pair["leaf"] == name]
    if len(found) != 1:
        raise DatasheetError(f"the kit report holds {len(found)} pairs of {name}, expected one")
    return found[0]


def largest_pin(capacitance):
    """The input pin of the largest capacitance, with its value; the first of equal ones."""
    if not capacitance:
        raise DatasheetError("no input capacitance")
    return max(capacitance.items(), key=lambda item: item[1])


def energy_sentence(pair):
    """The note's sentence on energy, from the measured ratio of a pair at tt."""
    ours = pair["cells"][pair["leaf"]]["corners"]["tt"]["largest_energy"]["total_fj"]
    theirs = pair["cells"][pair["kit"]]["corners"]["tt"]["largest_energy"]["total_fj"]
    listed = pair["liberty"]["tt"]["largest_energy_fj"]
    short = pair["kit"].replace("sky130_fd_sc_hd__", "")
    return (f"Characterised by the same code on {kit.STYLES[pair['style']]} netlists of both (run K), its largest "
            f"rise plus fall energy of a pin and output at tt is {ours:.2f} fJ against {theirs:.2f} fJ for {short}, "
            f"a ratio of {ours / theirs:.2f}, while {short}'s own Liberty, which another flow characterised, gives "
            f"{listed:.2f} fJ.")


def read_swing(path):
    """Levels of every node from one post.log of the swing bench."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error.strerror}")
    nodes, sample = {}, None
    for line in lines:
        match = SWING_LINE.match(line)
        if match:
            cell, node, kind, high, low, swing = match.groups()
            nodes[(cell, node)] = dict(kind=kind, high=float(high), low=float(low), swing=float(swing))
        elif line.startswith("swing: levels sampled "):
            sample = line[len("swing: levels sampled "):]
    if not nodes or sample is None:
        raise DatasheetError(f"{path} holds no node levels or no sampling time")
    return nodes, sample


def check_status(report, cell):
    """Sign-off checks that judged this cell, with their status."""
    found = {}
    for name, check in report["checks"].items():
        for item in check.get("items", []):
            if item.get("name", "").split("/")[0] == cell:
                found.setdefault(name, []).append(item.get("status"))
    return {name: ("pass" if all(status == "pass" for status in statuses) else "fail")
            for name, statuses in found.items()}


def read_drive(path):
    """The drive bench's delays by corner, checked for the four measures at tt and ss."""
    report = read_json(path, "; run `make drive`")
    try:
        found = {}
        for corner in ("tt", "ss"):
            values = report["corners"][corner]
            found[corner] = {key: float(values[key]) for key in ("x_rise_ideal_ps", "x_rise_source_ps",
                                                                 "x2_rise_ideal_ps", "x2_rise_source_ps")}
        found["source_ohms"] = float(report["source_ohms"])
    except (KeyError, TypeError, ValueError) as error:
        raise DatasheetError(f"{path}: no usable drive delays ({error})")
    return found


def report_figure(report, name, key):
    """One figure of a cell from the sign-off report."""
    value = report["figures"].get(f"{name}.{key}")
    if value is None:
        raise DatasheetError(f"the sign-off report has no {name}.{key}")
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise DatasheetError(f"the sign-off report gives {value!r} for {name}.{key}, not a number")
    return value


def number(value, digits=4):
    return f"{value:.{digits}g}"


def table_point(module):
    """Input slew in ns and load in pF of the quoted delays and energies."""
    return characterise.SLEWS[POINT[0]], module.LOADS[POINT[1]]


def ports(module, direction):
    return [port for port, kind in module.PORTS if kind == direction]


def header_section(name, module):
    lines = [f"<!-- generated by {COMMAND} from the sign-off report, the Liberty files and the benches; "
             "do not edit -->", f"# {name}", ""]
    lines += [getattr(module, "DESCRIPTION", name), ""]

    # list each output's function
    lines += ["| output | function |", "|---|---|"]
    lines += [f"| {output} | `{module.FUNCTIONS[output]}` |" for output in ports(module, "OUTPUT")]
    lines.append("")
    return lines


def pins_section(name, module, libraries):
    lines = ["## Pins", "", "Input capacitance is the charge drawn through the pin over the swing, the larger of "
             "its side states (run C).", "",
             "| pin | direction | tt (fF) | ss (fF) |", "|---|---|---|---|"]
    for port, direction in module.PORTS:
        if direction == "INPUT":
            values = [float(libraries[corner].one("cell", name).one("pin", port).attributes["capacitance"]) * 1000
                      for corner in ("tt", "ss")]
            lines.append(f"| {port} | input | {number(values[0], 3)} | {number(values[1], 3)} |")
        elif direction == "OUTPUT":
            lines.append(f"| {port} | output | | |")
        else:
            lines.append(f"| {port} | supply | | |")
    lines.append("")
    return lines


def area_section(name, module, report, kit_groups):
    area = report_figure(report, name, "area_um2")
    wiring = report_figure(report, name, "wiring_fF")
    kit_name = KIT_CELLS[name]
    kit_area = float(kit_groups[kit_name]["tt"].attributes["area"])
    return ["## Area", "",
            f"| | {name} | {kit_name} |", "|---|---|---|",
            f"| width | {module.SITES} sites ({module.SITES * SITE_WIDTH:.2f} um) | |",
            f"| area (um2) | {area:.2f} (run A) | {kit_area:.2f} (kit Liberty) |",
            f"| ratio | {area / kit_area:.2f} | 1 |",
            f"| wiring capacitance (fF) | {wiring:.2f} (run A) | |", ""]


def delay_section(name, module, libraries, kit_groups):
    slew, load = table_point(module)
    kit_name = KIT_CELLS[name]

    # take the worst delay to each output
    lines = ["## Delay", "",
             f"Worst delay to each output over every arc and both edges, at {slew:g} ns input slew (20% to 80%) "
             f"and {load * 1000:.2f} fF load (run C). The kit cell's figure is read from its own Liberty at the "
             f"same point. The Liberty tables cover input slews of {characterise.SLEWS[0]:g} to "
             f"{characterise.SLEWS[-1]:g} ns and loads of {module.LOADS[0] * 1000:g} to "
             f"{module.LOADS[-1] * 1000:.1f} fF on every output.", "",
             f"| output | tt (ns) | pin and output edge at tt | ss (ns) | {kit_name} at tt (ns) |",
             "|---|---|---|---|---|"]
    for output in ports(module, "OUTPUT"):
        ours_tt, arc_tt = worst_delay(libraries["tt"].one("cell", name), output, slew, load)
        ours_ss, _ = worst_delay(libraries["ss"].one("cell", name), output, slew, load)
        kit_output = {"X": "X", "X2": "X", "Z": "X", "ZN": "X", "NEG": "X", "PP": "X"}.get(output, output)
        try:
            kit_value = f"{worst_delay(kit_groups[kit_name]['tt'], kit_output, slew, load)[0]:.4f}"
        except FigureError:
            kit_value = "no such output"
        lines.append(f"| {output} | {ours_tt:.4f} | {arc_tt} | {ours_ss:.4f} | {kit_value} |")
    lines.append("")

    # take the worst delay from each input
    by_pin = {corner: delays_by_pin(libraries[corner].one("cell", name), slew, load) for corner in ("tt", "ss")}
    lines += ["Worst delay from each input to any output at the same point (run C).", "",
              "| input | output and edge at tt | tt (ns) | ss (ns) |", "|---|---|---|---|"]
    for pin in ports(module, "INPUT"):
        if pin not in by_pin["tt"] or pin not in by_pin["ss"]:
            raise DatasheetError(f"{name} has no timing arc from {pin}")
        lines.append(f"| {pin} | {by_pin['tt'][pin][1]} | {by_pin['tt'][pin][0]:.4f} | {by_pin['ss'][pin][0]:.4f} |")
    lines.append("")
    return lines


def a_line_section(name, module, drive):
    if drive is None:
        return []
    slew, load = table_point(module)
    ohms = drive["source_ohms"] / 1000
    lines = ["## Select delay with a driven a-line", "",
             f"One a-line feeds the A input of a {name} in each partial-product row, so the drive bench "
             f"(run D) drives the A and AM lines of four extracted cells through {ohms:g} kohm, or directly, "
             f"and swaps X and X2 of all four at once. The delays run from the select pin's 50% point to PP's "
             f"at {slew:g} ns slew and {load * 1000:.2f} fF, in ps. The plan's second review estimated about "
             f"69 ps more for a select stage that passes A itself through its transmission gates, which "
             f"this bench would show as the difference.", "",
             f"| arc | corner | ideal source | {ohms:g} kohm | difference |", "|---|---|---|---|---|"]
    for arc, label in (("x_rise", "X rises, PP rises"), ("x2_rise", "X2 rises, PP falls")):
        for corner in ("tt", "ss"):
            ideal, driven = drive[corner][f"{arc}_ideal_ps"], drive[corner][f"{arc}_source_ps"]
            lines.append(f"| {label} | {corner} | {ideal:.1f} | {driven:.1f} | "
                         f"{100 * (driven - ideal) / ideal:+.1f}% |")
    lines.append("")
    return lines


def energy_section(name, module, libraries):
    slew, load = table_point(module)
    lines = ["## Energy", "",
             "Rise plus fall internal energy of each related pin and output, from the supplies less leakage and "
             "the load's C V squared, at the same point (run C), in fJ. A step that moves several outputs shares "
             "its energy equally among them, so the energy of one input step is the sum over the outputs that it "
             "moves. Each figure is the largest share over the side states that the Liberty table was filled "
             "from.", "",
             "| related pin | output | tt | ss |", "|---|---|---|---|"]
    tt_energy = energies(libraries["tt"].one("cell", name))
    ss_energy = energies(libraries["ss"].one("cell", name))
    for (pin, output) in sorted(tt_energy):
        values = []
        for table in (tt_energy, ss_energy):
            (index_1, index_2, rise), (_, _, fall) = table[(pin, output)]
            values.append(1000 * (interpolate(index_1, index_2, rise, slew, load)
                                  + interpolate(index_1, index_2, fall, slew, load)))
        lines.append(f"| {pin} | {output} | {values[0]:.2f} | {values[1]:.2f} |")
    lines.append("")
    return lines


def leakage_section(name, libraries):
    lines = ["## Leakage", "", "Over every input state, in nW (run C).", "",
             "| corner | least | mean | largest |", "|---|---|---|---|"]
    for corner in ("tt", "ss"):
        cell_group = libraries[corner].one("cell", name)
        values = [float(group.attributes["value"]) for group in cell_group.find("leakage_power")]
        lines.append(f"| {corner} | {min(values):.3g} | {sum(values) / len(values):.3g} | {max(values):.3g} |")
    lines.append("")
    return lines


def swing_section(name, swings):
    first, sample = next(iter(swings.values()))
    lines = ["## Swing", "",
             "High level minus low level of every node that the swing bench probes, in % of VDD. The "
             "specification asks at least 50% at a reduced-swing node and 90% at an output.", "",
             "| node | kind | " + " | ".join(f"{corner} (run A)" for corner in swings) + " |",
             "|---|---|" + "---|" * len(swings)]
    nodes = [key for key in first if key[0] == name]
    if not nodes:
        raise DatasheetError(f"the swing bench printed no node of {name}")
    for key in nodes:
        values = []
        for corner, (levels, _) in swings.items():
            if key not in levels:
                raise DatasheetError(f"the swing bench at {corner} printed no level of {key[1]}")
            values.append(f"{levels[key]['swing']:.2f}")
        lines.append(f"| {key[1]} | {first[key]['kind']} | " + " | ".join(values) + " |")

    # name the reduced-swing nodes and the sampling time
    reduced = [key[1] for key in nodes if first[key]["kind"].startswith("reduced-swing")]
    if reduced:
        lines += ["", f"Reduced-swing nodes: {', '.join(reduced)}."]
    else:
        lines += ["", f"{name} has no reduced-swing node, so its inner nodes are those that drive a gate."]
    lines += [f"The levels are sampled {sample}.", ""]
    return lines


def kit_point_section(name, kit_report):
    pair = kit_pair(kit_report, name)
    point = kit_report["kit_point"]
    if point["cell"] != pair["kit"]:
        return []
    leaf_rows = {row["edge"]: row for row in pair["cells"][name]["corners"][point["corner"]]["timing"]
                 if (row["pin"], row["output"], row["sense"]) == (point["pin"], point["output"], point["sense"])}
    if sorted(leaf_rows) != ["fall", "rise"]:
        raise DatasheetError(f"the kit report has no {name} arc from {point['pin']} to {point['output']}")
    short = point["cell"].replace("sky130_fd_sc_hd__", "")
    lines = [f"## The kit's {short} against its own Liberty", "",
             f"{point['cell']}, extracted by `signoff extract` and characterised by the same code, from "
             f"{point['pin']} to {point['output']} ({point['sense']}) at {point['corner']}, beside the kit's own "
             f"Liberty and {name} at the same point, both on {kit.STYLES[point['style']]} netlists (run K).", "",
             f"| table | slew (ns) | load (fF) | {short} here (ns) | {short} kit Liberty (ns) | difference | "
             f"{name} (ns) |", "|---|---|---|---|---|---|---|"]
    for row in point["rows"]:
        edge = "rise" if "rise" in row["table"] else "fall"
        figure = "delay_ns" if row["table"].startswith("cell_") else "slew_ns"
        verdict = "" if row["agrees"] else f" (over {point['limit_pct']:g}%, a listed miss)"
        lines.append(f"| {row['table']} | {row['slew_ns']:.4g} | {row['load_pf'] * 1000:.2f} | "
                     f"{row['ours_ns']:.4f} | {row['kit_ns']:.4f} | {row['difference_pct']:+.1f}%{verdict} | "
                     f"{leaf_rows[edge][figure]:.4f} |")
    lines.append("")
    return lines


def kit_cell_section(name, module, kit_report):
    pair = kit_pair(kit_report, name)
    kit_name = KIT_CELLS[name]
    if pair["style"] == "c":
        why = (f"`signoff extract` writes the kit's cells without resistance, so {name} is extracted once more in "
               f"that style for this table, and its figures here differ from the RC figures above.")
    else:
        why = "Both netlists hold resistance as well as capacitance."
    lines = ["## Against the kit cell", "",
             f"{name} and {kit_name} are characterised by the same code at the same table point, on "
             f"{kit.STYLES[pair['style']]} netlists from `signoff extract` (run K). {why} Each delay is the slowest "
             f"side state of its arc, each energy the largest share over the side states, and the leakage and input "
             f"capacitance are taken as in the Liberty. The last column is the kit's own Liberty at the same point, "
             f"which another flow characterised, and is context only.", "",
             f"| figure | corner | {name} | {kit_name} | ratio | {kit_name} Liberty |", "|---|---|---|---|---|---|"]
    for corner in ("tt", "ss"):
        ours = pair["cells"][name]["corners"][corner]
        theirs = pair["cells"][kit_name]["corners"][corner]
        listed = pair["liberty"][corner]
        delays = [cell["worst_delay"] for cell in (ours, theirs)]
        spent = [cell["largest_energy"] for cell in (ours, theirs)]
        pins = [largest_pin(cell["capacitance_ff"]) for cell in (ours, theirs, listed)]
        rows = [("worst delay (ns)", [delay["delay_ns"] for delay in delays], listed["worst_delay_ns"],
                 [f"{delay['pin']} to {delay['output']}, {delay['edge']}" for delay in delays]),
                ("largest rise plus fall energy of a pin and output (fJ)",
                 [energy["total_fj"] for energy in spent], listed["largest_energy_fj"],
                 [f"{energy['pin']} to {energy['output']}" for energy in spent]),
                ("mean leakage (nW)", [ours["leakage_nw"], theirs["leakage_nw"]], listed["leakage_nw"], None),
                ("largest input capacitance (fF)", [pin[1] for pin in pins[:2]], pins[2][1],
                 [pin[0] for pin in pins[:2]])]
        for label, values, context, where in rows:
            cells = [number(value) + (f" ({where[index]})" if where else "") for index, value in enumerate(values)]
            lines.append(f"| {label} | {corner} | {cells[0]} | {cells[1]} | {values[0] / values[1]:.2f} | "
                         f"{number(context)} |")
    lines.append("")

    # add the cell's own note with the measured energy ratio
    note = getattr(module, "DATASHEET_NOTE", None)
    if note:
        lines += [" ".join(note.split()).replace("{energy}", energy_sentence(pair)), ""]
    return lines


def signoff_section(name, report, runs):
    statuses = check_status(report, name)
    if not statuses:
        raise DatasheetError(f"the sign-off report judged no check of {name}")
    lines = ["## Sign-off", "", "| check | result (run A) |", "|---|---|"]
    lines += [f"| {check} | {status} |" for check, status in sorted(statuses.items())]
    lines += ["", "## Runs", "", "| run | command | made |", "|---|---|---|"]
    lines += [f"| {run} | {command} | {made} |" for run, command, made in runs]
    lines.append("")
    return lines


def write_cell(name, module, libraries, kit_groups, report, swings, kit_report, runs, drive=None):
    """The Markdown datasheet of one logic cell, joined from its sections in order."""
    sections = [header_section(name, module), pins_section(name, module, libraries),
                area_section(name, module, report, kit_groups), delay_section(name, module, libraries, kit_groups),
                a_line_section(name, module, drive), energy_section(name, module, libraries),
                leakage_section(name, libraries), swing_section(name, swings), kit_point_section(name, kit_report),
                kit_cell_section(name, module, kit_report), signoff_section(name, report, runs)]
    return "\n".join(line for section in sections for line in section)


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="Write doc/cells/CELL.md for every logic cell.")
    parser.add_argument("--corners-report", default="build/signoff/corners/report.json")
    parser.add_argument("--lib", default="lib")
    parser.add_argument("--kit-point", default="build/kit/kit_point.json")
    parser.add_argument("--drive", default="build/bench/drive.json")
    parser.add_argument("--out", default="doc/cells")
    args = parser.parse_args(argv)
    try:
        report, swings = read_signoff(args.corners_report)
        libraries, library_files = {}, {}
        for corner in ("tt", "ss"):
            path = os.path.join(args.lib, CORNERS[corner].lib_file)
            libraries[corner] = liberty.read(path)
            library_files[corner] = path
        kit_groups = {}
        for kit_name in KIT_CELLS.values():
            kit_groups[kit_name] = {"tt": liberty.parse(liberty.cell_text(kit_library(CORNERS["tt"]), kit_name))}
        kit_report = read_kit_report(args.kit_point)

        runs = [
            ("A", "`signoff run signoff/corners.toml`", f"verdict {report['verdict']}, report of "
             f"{modified(args.corners_report)} {commit(args.corners_report)}"),
            ("C", "`jetboothtile char --corners tt,ss`",
             ", ".join(f"{shown(path)} (sha256 {digest(path)})" for path in library_files.values())),
            ("K", "`jetboothtile kit-point`",
             f"{shown(args.kit_point)} of {modified(args.kit_point)} {commit(args.kit_point)}"),
        ]
        drive = None
        if any(getattr(module, "DRIVE_BENCH", False) for module in CELLS.values()):
            drive = read_drive(args.drive)
            runs.append(("D", "`make drive`", f"{shown(args.drive)} of {modified(args.drive)} {commit(args.drive)}"))
        os.makedirs(args.out, exist_ok=True)
        for name, module in CELLS.items():
            if not getattr(module, "FUNCTIONS", None):
                continue
            text = write_cell(name, module, libraries, kit_groups, report, swings, kit_report, runs,
                              drive if getattr(module, "DRIVE_BENCH", False) else None)
            path = os.path.join(args.out, f"{name}.md")
            with open(path, "w") as handle:
                handle.write(text)
            print(f"wrote {path}", flush=True)
    except (DatasheetError, liberty.LibertyError, OSError) as error:
        print(f"datasheets: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
