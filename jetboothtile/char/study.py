"""Tolerance and side-state study"""

import argparse
import datetime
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
SETTINGS = ((1e-4, 0.1), (1e-3, 0.1), (1e-3, 0.3), (1e-3, 1.0))

# side-state rules tried, the first being the reference: None fills every state
RULES = (None, 0.05, 0.02, 0.01, 0.0)

# largest move of a table entry that the study accepts, the rebuilt check's tolerance
LIMIT = 0.01

KINDS = ("delay", "slew", "energy")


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


def moves(reference, other):
    """Largest relative move of any entry of each kind, with where it lies."""
    if set(reference) != set(other):
        raise ValueError("the two sets of tables hold different arcs")
    worst = {kind: (0.0, None) for kind in KINDS}
    for key, rows in reference.items():
        for row_index, (row, other_row) in enumerate(zip(rows, other[key])):
            for column, (value, moved) in enumerate(zip(row, other_row)):
                if value == 0:
                    raise ValueError(f"{key}: a reference entry of zero at ({row_index}, {column})")
                share = abs(moved - value) / abs(value)
                if share > worst[key[-1]][0]:
                    worst[key[-1]] = (share, (key, row_index, column, value, moved))
    return worst


def steps(result, near):
    """Transients and time steps that a rule fills, from the steps counted in its runs."""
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


def run(cells, corners, extracted, work, workers, settings, rules):
    """Characterise every state at each setting; return the tables and costs of every rule and run."""
    found = {}
    for reltol, trtol in settings:
        print(f"study: every side state at reltol {reltol:g} and trtol {trtol:g}", flush=True)
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        started = time.monotonic()
        results = characterise.characterise(cells, corners, extracted,
                                            os.path.join(work, f"reltol{reltol:g}_trtol{trtol:g}"), workers,
                                            settings=spice.options(reltol, trtol), near=None)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
        found[(reltol, trtol)] = dict(cpu=cpu, wall=time.monotonic() - started, rules={})
        for near in rules:
            held, points, counted = {}, 0, 0
            for key, result in sorted(results.items()):
                found_tables = tables(result, near)
                held.update({(key,) + table: rows for table, rows in found_tables.items()})
                more_points, more_steps = steps(result, near)
                points += more_points
                counted += more_steps
            found[(reltol, trtol)]["rules"][near] = dict(tables=held, points=points, steps=counted)
    return found


def rule_name(near):
    return "every state" if near is None else f"within {100 * near:g}%"


def describe(worst):
    """A move and its place in words."""
    share, place = worst
    if place is None:
        return "0.00%"
    key, row, column, value, moved = place
    (cell, corner), arc, edge = key[0], key[1], key[2]
    return f"{100 * share:.2f}% ({cell} {corner} {arc} {edge}, slew {row + 1}, load {column + 1}: {value:.5g} to {moved:.5g})"


def report(found, settings, rules, header):
    """The study's report as Markdown lines, and the chosen setting and rule."""
    reference = found[settings[0]]["rules"][rules[0]]["tables"]
    lines = header + ["## Simulator tolerance", "",
                      "Every legal side state of every arc is filled at each setting, and each setting's tables are "
                      f"set beside those of reltol {settings[0][0]:g} and trtol {settings[0][1]:g}.", "",
                      "| reltol | trtol | CPU minutes | time steps filled | delay move | slew move | energy move | "
                      "within 1% |", "|---|---|---|---|---|---|---|---|"]
    chosen_setting = settings[0]
    for setting in settings:
        run_found = found[setting]
        filled = run_found["rules"][rules[0]]
        worst = moves(reference, filled["tables"])
        within = all(worst[kind][0] <= LIMIT for kind in KINDS)
        if within and run_found["cpu"] < found[chosen_setting]["cpu"]:
            chosen_setting = setting
        lines.append(f"| {setting[0]:g} | {setting[1]:g} | {run_found['cpu'] / 60:.1f} | {filled['steps']} | "
                     + " | ".join(f"{100 * worst[kind][0]:.2f}%" for kind in KINDS) + f" | {'yes' if within else 'no'} |")
    lines += ["", "The largest move of each kind, and where it lies:", "", "| reltol | trtol | kind | move |",
              "|---|---|---|---|"]
    for setting in settings[1:]:
        worst = moves(reference, found[setting]["rules"][rules[0]]["tables"])
        for kind in KINDS:
            lines.append(f"| {setting[0]:g} | {setting[1]:g} | {kind} | {describe(worst[kind])} |")

    # side-state rules at the chosen setting
    at_setting = found[chosen_setting]["rules"]
    every = at_setting[rules[0]]
    lines += ["", "## Side states", "",
              f"At reltol {chosen_setting[0]:g} and trtol {chosen_setting[1]:g}, the tables that each rule fills are "
              "set beside those of every state at the same setting. A rule fills, for each arc and output edge, "
              "the states whose delay lies within the share of the slowest, or whose energy share lies within it "
              "of the largest, at either screen point.", "",
              "| rule | transients filled | time steps filled | delay move | slew move | energy move | within 1% |",
              "|---|---|---|---|---|---|---|"]
    chosen_rule = rules[0]
    for near in rules:
        worst = moves(every["tables"], at_setting[near]["tables"])
        within = all(worst[kind][0] <= LIMIT for kind in KINDS)
        if within and at_setting[near]["steps"] < at_setting[chosen_rule]["steps"]:
            chosen_rule = near
        lines.append(f"| {rule_name(near)} | {at_setting[near]['points']} | {at_setting[near]['steps']} | "
                     + " | ".join(f"{100 * worst[kind][0]:.2f}%" for kind in KINDS) + f" | {'yes' if within else 'no'} |")
    lines += ["", "The largest move of each kind, and where it lies:", "", "| rule | kind | move |", "|---|---|---|"]
    for near in rules[1:]:
        worst = moves(every["tables"], at_setting[near]["tables"])
        for kind in KINDS:
            lines.append(f"| {rule_name(near)} | {kind} | {describe(worst[kind])} |")
    return lines, chosen_setting, chosen_rule


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR, description=__doc__)
    parser.add_argument("--cell", action="append", default=None, help="cells (default FA_X1 and BENC)")
    parser.add_argument("--corners", default="tt,ss")
    parser.add_argument("--extracted", default="build/extracted")
    parser.add_argument("--work", default="build/study")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    parser.add_argument("--out", default="doc/characterisation_study.md")
    args = parser.parse_args(argv)
    names = args.cell or ["FA_X1", "BENC"]
    cells = [CELLS[name] for name in names]
    corners = select(args.corners)
    revision = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "jetboothtile"], capture_output=True,
                           text=True).stdout.strip()
    started = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    found = run(cells, corners, args.extracted, args.work, args.jobs, SETTINGS, RULES)
    header = [f"<!-- Generated by `{GENERATOR}`; do not edit. -->", "", "# Characterisation study", "",
              f"This study characterised {' and '.join(names)} at {', '.join(corner.name for corner in corners)} "
              f"on the extracted netlists of {args.extracted}, with {args.jobs} ngspice runs at a time, on commit "
              f"{revision}{' with uncommitted changes to the package' if dirty else ''}, started {started} "
              f"(`{GENERATOR} --jobs {args.jobs}`). Its CPU minutes are those of the ngspice runs. A move is the "
              "change of a table entry as a share of the reference entry, and the limit is 1%, the rebuilt "
              "check's tolerance.", ""]
    lines, setting, near = report(found, SETTINGS, RULES, header)
    lines += ["", "## Chosen", "",
              f"The characteriser runs at reltol {setting[0]:g} and trtol {setting[1]:g}, the cheapest setting "
              f"whose tables lie within 1% of the reference, and fills {rule_name(near)}, the cheapest rule within "
              "1% of every state at that setting.", ""]
    os.makedirs(os.path.dirname(os.path.abspath(args.out)), exist_ok=True)
    with open(args.out, "w") as handle:
        handle.write("\n".join(lines))
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
