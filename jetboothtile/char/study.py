"""Tolerance and side-state study"""

import argparse
import datetime
import glob
import json
import os
import resource
import subprocess
import sys
import time

from . import characterise, spice
from .corners import select
from ..cells import CELLS

GENERATOR = "python -m jetboothtile.char.study"

# simulator settings tried, the first being the reference
SETTINGS = ((1e-4, 0.1), (1e-4, 0.3), (1e-3, 0.1))

# side-state rules tried, the first being the reference: None fills every state
RULES = (None, 0.05, 0.02, 0.01, 0.0)

# largest move of a table entry that the study accepts, the rebuilt check's tolerance
LIMIT = 0.01

# Sign-off's arcs check allows 5% or 2 ps; the same floor at 1% is 0.4 ps, below which a delay or
# slew near zero (a fast output inside a slow input ramp) is judged by its move in ps.
FLOOR_NS = 0.0004

KINDS = ("delay", "slew", "energy")


class StudyError(ValueError):
    """A study record that cannot be used."""


def tables(result, near):
    """Every table of a cell result under one side-state rule, as the library holds them.

    Delay and slew tables are kept by arc and edge, and energy tables by pin, output and edge, the
    larger sense at each point, as under one internal power group.
    """
    found = {}
    for arc in result.arcs:
        shares = {state: result.shares[(arc.pin, state)] for state in arc.states}
        for edge in ("rise", "fall"):
            states = characterise.choose(arc, edge, result.data, result.loads, shares, near)
            assembled = characterise.assemble(arc, edge, states, result.data, result.loads, shares)
            found[(arc.key, edge, "delay")] = assembled["delay"]
            found[(arc.key, edge, "slew")] = assembled["slew"]
            key = (f"{arc.pin}->{arc.output}", edge, "energy")
            if key in found:
                assembled["energy"] = [[max(pair) for pair in zip(row, held)]
                                       for row, held in zip(assembled["energy"], found[key])]
            found[key] = assembled["energy"]
    return found


def steps(result, near):
    """Transients and time steps that a rule fills, from the steps counted in its run."""
    points, counted = 0, 0
    for arc in result.arcs:
        shares = {state: result.shares[(arc.pin, state)] for state in arc.states}
        for edge in ("rise", "fall"):
            for state in characterise.choose(arc, edge, result.data, result.loads, shares, near):
                for slew in characterise.SLEWS:
                    for load in result.loads:
                        pulse = result.data[(arc.pin, arc.output, state, slew * characterise.NS,
                                             load * characterise.PF)]
                        points += 1
                        counted += pulse.steps[pulse.inputs[edge]]
    return points, counted


def within(kind, value, moved):
    """Whether an entry's move lies within the limit, or for a delay or slew within the floor."""
    change = abs(moved - value)
    return change <= LIMIT * abs(value) or (kind != "energy" and change <= FLOOR_NS)


def compare(reference, other):
    """Entries over the limit, entries compared, and the largest relative move of each kind with its place."""
    if set(reference) != set(other):
        raise StudyError("the two records hold different tables")
    found = {kind: dict(over=0, entries=0, worst=0.0, place=None) for kind in KINDS}
    for key, rows in sorted(reference.items()):
        kind = key.rsplit("|", 1)[1]
        if kind not in found:
            raise StudyError(f"table {key} is of no known kind")
        for row_index, (row, other_row) in enumerate(zip(rows, other[key])):
            for column, (value, moved) in enumerate(zip(row, other_row)):
                held = found[kind]
                held["entries"] += 1
                if not within(kind, value, moved):
                    held["over"] += 1
                    share = abs(moved - value) / abs(value) if value else float("inf")
                    if share > held["worst"]:
                        held["worst"], held["place"] = share, (key, row_index, column, value, moved)
    return found


def rule_name(near):
    return "every state" if near is None else f"within {100 * near:g}%"


def revision():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
    if not head:
        raise StudyError("cannot read the commit with git")
    dirty = subprocess.run(["git", "status", "--porcelain", "jetboothtile"], capture_output=True,
                           text=True).stdout.strip()
    return head + (" with uncommitted changes to the package" if dirty else "")


def run_setting(cells, corners, extracted, work, workers, reltol, trtol):
    """Characterise every state at one setting and write its record; return the record's path."""
    folder = os.path.join(work, f"reltol{reltol:g}_trtol{trtol:g}")
    print(f"study: every side state at reltol {reltol:g} and trtol {trtol:g} in {folder}", flush=True)
    started = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    clock = time.monotonic()
    results = characterise.characterise(cells, corners, extracted, os.path.join(folder, "char"), workers,
                                        settings=spice.options(reltol, trtol), near=None)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    record = dict(reltol=reltol, trtol=trtol, commit=revision(), started=started, jobs=workers,
                  cells=[cell.NAME for cell in cells], corners=[corner.name for corner in corners],
                  cpu_seconds=after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime,
                  wall_seconds=time.monotonic() - clock, rules={})
    for near in RULES:
        held = dict(points=0, steps=0, tables={})
        for (cell, corner), result in sorted(results.items()):
            for (arc, edge, kind), rows in tables(result, near).items():
                held["tables"][f"{cell}|{corner}|{arc}|{edge}|{kind}"] = rows
            points, counted = steps(result, near)
            held["points"] += points
            held["steps"] += counted
        record["rules"][rule_name(near)] = held
    path = os.path.join(folder, "record.json")
    with open(path, "w") as handle:
        json.dump(record, handle)
    print(f"study: wrote {path}, {record['cpu_seconds'] / 60:.1f} CPU minutes", flush=True)
    return path


def read_records(work):
    """Records of the settings run so far, by (reltol, trtol)."""
    records = {}
    for path in sorted(glob.glob(os.path.join(work, "*", "record.json"))):
        try:
            with open(path) as handle:
                record = json.load(handle)
            records[(record["reltol"], record["trtol"])] = record
        except (OSError, ValueError, KeyError) as error:
            raise StudyError(f"{path}: cannot be read ({error})")
    return records


def describe(result):
    if result["place"] is None:
        return "none"
    key, row, column, value, moved = result["place"]
    cell, corner, arc, edge, kind = key.split("|")
    return (f"{cell} {corner} {arc} {edge} {kind}, slew {row + 1}, load {column + 1}: {value:.5g} to {moved:.5g} "
            f"({100 * result['worst']:.1f}%)")


def counts(result):
    return f"{result['over']} of {result['entries']}"


def report(records, reference_setting):
    """The study's report as Markdown lines, with the chosen setting and rule."""
    if reference_setting not in records:
        raise StudyError(f"no record of the reference setting reltol {reference_setting[0]:g}, "
                         f"trtol {reference_setting[1]:g}")
    reference = records[reference_setting]["rules"][rule_name(RULES[0])]["tables"]
    settings = [reference_setting] + sorted(setting for setting in records if setting != reference_setting)
    lines = ["## Simulator tolerance", "",
             f"Every legal side state of every arc is filled at each setting, and each setting's tables are set "
             f"beside those of reltol {reference_setting[0]:g} and trtol {reference_setting[1]:g}. A table "
             "entry is over the limit when it moves by more than 1%, or a delay or slew by more than 1% and "
             "more than 0.4 ps.", "",
             "| reltol | trtol | run | CPU minutes | time steps | delays over | slews over | energies over |",
             "|---|---|---|---|---|---|---|---|"]
    chosen = reference_setting
    for setting in settings:
        record = records[setting]
        every = record["rules"][rule_name(RULES[0])]
        result = compare(reference, every["tables"])
        if all(result[kind]["over"] == 0 for kind in KINDS) and record["cpu_seconds"] < records[chosen]["cpu_seconds"]:
            chosen = setting
        lines.append(f"| {setting[0]:g} | {setting[1]:g} | {record['commit']}, {record['started']} | "
                     f"{record['cpu_seconds'] / 60:.1f} | {every['steps']} | "
                     + " | ".join(counts(result[kind]) for kind in KINDS) + " |")
    lines += ["", "The largest move over the limit of each kind:", "", "| reltol | trtol | kind | entry |",
              "|---|---|---|---|"]
    for setting in settings[1:]:
        result = compare(reference, records[setting]["rules"][rule_name(RULES[0])]["tables"])
        for kind in KINDS:
            lines.append(f"| {setting[0]:g} | {setting[1]:g} | {kind} | {describe(result[kind])} |")

    # side-state rules at the chosen setting
    rules = records[chosen]["rules"]
    every = rules[rule_name(RULES[0])]
    lines += ["", "## Side states", "",
              f"At reltol {chosen[0]:g} and trtol {chosen[1]:g}, the tables that each rule fills are set beside "
              "those of every state at the same setting. A rule fills, for each arc and output edge, the states "
              "whose delay or energy share lies within its share of the largest at any of the three screen "
              "points, or whose slew does at the smallest or centre point.", "",
              "| rule | transients | time steps | delays over | slews over | energies over |",
              "|---|---|---|---|---|---|"]
    chosen_rule = RULES[0]
    for near in RULES:
        held = rules[rule_name(near)]
        result = compare(every["tables"], held["tables"])
        if all(result[kind]["over"] == 0 for kind in KINDS) and held["steps"] < rules[rule_name(chosen_rule)]["steps"]:
            chosen_rule = near
        lines.append(f"| {rule_name(near)} | {held['points']} | {held['steps']} | "
                     + " | ".join(counts(result[kind]) for kind in KINDS) + " |")
    lines += ["", "The largest move over the limit of each kind:", "", "| rule | kind | entry |", "|---|---|---|"]
    for near in RULES[1:]:
        result = compare(every["tables"], rules[rule_name(near)]["tables"])
        for kind in KINDS:
            lines.append(f"| {rule_name(near)} | {kind} | {describe(result[kind])} |")
    return lines, chosen, chosen_rule


def write_report(work, out):
    records = read_records(work)
    if not records:
        raise StudyError(f"no record in {work}: run the study first")
    body, setting, near = report(records, SETTINGS[0])
    lines = [f"<!-- Generated by `{GENERATOR} report` from the records in {work}; do not edit. -->", "",
             "# Characterisation study", "",
             "The study fills every table of FA_X1 and BENC at tt and ss at several simulator settings, with "
             "every legal side state, and compares the tables that each setting and each side-state rule "
             "would write. Each row names the run that made it (`" + GENERATOR + " run`), and its CPU minutes "
             "are those of its ngspice runs.", ""] + body
    lines += ["", "## Chosen", "",
              f"The cheapest setting with no entry over the limit is reltol {setting[0]:g} and trtol {setting[1]:g}, "
              f"and the cheapest rule with no entry over the limit at that setting fills {rule_name(near)}. "
              "The characteriser runs with both.", ""]
    os.makedirs(os.path.dirname(os.path.abspath(out)), exist_ok=True)
    with open(out, "w") as handle:
        handle.write("\n".join(lines))
    print(f"wrote {out}")
    return setting, near


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR, description=__doc__)
    parser.add_argument("action", choices=("run", "report"))
    parser.add_argument("--setting", action="append", help="RELTOL,TRTOL to run (default: every setting)")
    parser.add_argument("--corners", default="tt,ss")
    parser.add_argument("--extracted", default="build/extracted")
    parser.add_argument("--work", default="build/study")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    parser.add_argument("--out", default="doc/characterisation_study.md")
    args = parser.parse_args(argv)
    try:
        if args.action == "report":
            write_report(args.work, args.out)
            return 0
        settings = SETTINGS
        if args.setting:
            settings = [tuple(float(value) for value in text.split(",")) for text in args.setting]
            if any(len(setting) != 2 for setting in settings):
                raise StudyError("--setting takes RELTOL,TRTOL")
        cells = [CELLS["FA_X1"], CELLS["BENC"]]
        for reltol, trtol in settings:
            run_setting(cells, select(args.corners), args.extracted, args.work, args.jobs, reltol, trtol)
    except (StudyError, ValueError, OSError) as error:
        raise SystemExit(f"{GENERATOR}: {error}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
