"""Characterisation study"""

import argparse
import dataclasses
import datetime
import glob
import hashlib
import json
import math
import os
import resource
import shutil
import subprocess
import sys
import time

from . import characterise, liberty, spice
from .corners import CORNERS, select
from .liberty import LibertyError
from .measure import MeasurementError
from .subset import SubsetError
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

# Table entries of the converged comparison: cell, corner, arc, output edge, slew index and load index.
# The first four are the largest moves of each kind in the tolerance tables.
ENTRIES = (
    ("BENC", "tt", "B0->X negative_unate", "fall", 7, 3),
    ("BENC", "ss", "B0->X negative_unate", "fall", 6, 1),
    ("FA_X1", "ss", "B->COUT positive_unate", "rise", 7, 7),
    ("FA_X1", "ss", "CIN->COUT positive_unate", "rise", 7, 7),
    ("FA_X1", "tt", "A->SUM positive_unate", "rise", 1, 1),
    ("FA_X1", "tt", "CIN->COUT positive_unate", "fall", 3, 5),
    ("FA_X1", "ss", "B->SUM negative_unate", "fall", 6, 2),
    ("FA_X1", "ss", "A->SUM negative_unate", "rise", 2, 6),
    ("BENC", "tt", "B2->NEG positive_unate", "rise", 4, 4),
    ("BENC", "tt", "B1->Z negative_unate", "fall", 5, 2),
    ("BENC", "ss", "B2->X2 positive_unate", "fall", 2, 7),
    ("BENC", "ss", "B0->ZN negative_unate", "rise", 7, 4),
    ("BSEL", "tt", "X->PP positive_unate", "rise", 3, 3),
    ("BSEL", "tt", "Z->PP positive_unate", "fall", 6, 5),
    ("BSEL", "tt", "NEG->PP negative_unate", "fall", 7, 7),
    ("BSEL", "ss", "A->PP positive_unate", "fall", 1, 4),
    ("BSEL", "ss", "ZN->PP negative_unate", "rise", 4, 6),
    ("BSEL", "ss", "X2->PP negative_unate", "rise", 5, 1),
)


@dataclasses.dataclass(frozen=True)
class Setting:
    """Simulator setting of the converged comparison; largest of None takes STEP_SHARE of each hold."""

    name: str
    reltol: float
    trtol: float
    largest: float = None


CONVERGE_SETTINGS = (
    Setting("characteriser", spice.RELTOL, spice.TRTOL),
    Setting("converged", 1e-7, 0.003, 0.5e-12),
    Setting("tighter", 1e-8, 0.001, 0.2e-12),
)

# change from the converged to the tighter setting below which a figure counts as converged
CONVERGED = 0.001

CONVERGE_FOLDER = "converge"

# hang limit of a point at a setting with a fixed largest time step, in seconds
FIXED_STEP_SECONDS = 900

PS = 1e-12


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
    before = children_seconds()
    clock = time.monotonic()
    results = characterise.characterise(cells, corners, extracted, os.path.join(folder, "char"), workers,
                                        settings=spice.options(reltol, trtol), near=None)
    record = dict(reltol=reltol, trtol=trtol, commit=revision(), started=started, jobs=workers,
                  cells=[cell.NAME for cell in cells], corners=[corner.name for corner in corners],
                  cpu_seconds=children_seconds() - before,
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
    for path in sorted(glob.glob(os.path.join(work, "reltol*", "record.json"))):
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


# converged comparison

def resolve(entry):
    """Cell module, corner and arc of one entry, refusing a cell, arc, edge or index that does not exist."""
    try:
        cell, corner, name, edge, slew, load = entry
    except (TypeError, ValueError):
        raise StudyError(f"entry {entry!r} is not a cell, corner, arc, edge, slew index and load index")
    module = CELLS.get(cell)
    if module is None or not getattr(module, "FUNCTIONS", None):
        raise StudyError(f"entry {entry!r}: {cell} is no logic cell")
    if corner not in CORNERS:
        raise StudyError(f"entry {entry!r}: no corner {corner}")
    arcs = {arc.key: arc for arc in characterise.cell_logic(module)[3]}
    if name not in arcs:
        raise StudyError(f"entry {entry!r}: {cell} has no arc {name} (arcs: {', '.join(arcs)})")
    if edge not in ("rise", "fall"):
        raise StudyError(f"entry {entry!r}: edge {edge!r} is neither rise nor fall")
    for kind, index, count in (("slew", slew, len(characterise.SLEWS)), ("load", load, len(module.LOADS))):
        if isinstance(index, bool) or not isinstance(index, int) or not 1 <= index <= count:
            raise StudyError(f"entry {entry!r}: {kind} index {index!r} is not between 1 and {count}")
    return module, CORNERS[corner], arcs[name]


def entry_name(entry):
    cell, corner, arc, edge, slew, load = entry
    return f"{cell} {corner} {arc} {edge}, slew {slew}, load {load}"


def entry_figures(arc, edge, pulses, shares):
    """Delay and slew in ns and energy share in pJ of one table entry, from one pulse of each filled state.

    Each is a largest of its own over the states, as in the characteriser's tables.
    """
    if not pulses:
        raise MeasurementError(f"{arc.key} {edge}: no side state to take the figures from")
    for state, pulse in pulses.items():
        if edge not in pulse.edges:
            raise MeasurementError(f"{arc.key}: no {edge} edge from {dict(state)}")
    delay, slew, energy = characterise.point_figures([(pulse, shares[state]) for state, pulse in pulses.items()],
                                                     edge)
    return dict(delay=delay, slew=slew, energy=energy)


def difference(reference, other):
    """Change from reference to other as a share of the reference; infinite where a zero reference moves."""
    if other == reference:
        return 0.0
    if reference == 0:
        return math.inf
    return (other - reference) / abs(reference)


def is_converged(converged, tighter):
    return abs(difference(converged, tighter)) < CONVERGED


def largest(entries, kind, first, second, absolute=False):
    """The entry whose figure of kind moves most from setting first to second, and its change.

    The change is a share of the first figure, or in the figure's unit when absolute is set. The first of
    equal changes is kept.
    """
    found, worst = None, -1.0
    for entry in entries:
        before, after = entry["figures"][first][kind], entry["figures"][second][kind]
        change = after - before if absolute else difference(before, after)
        if abs(change) > worst:
            found, worst, signed = entry, abs(change), change
    if found is None:
        raise StudyError("no entry to pick the largest change from")
    return found, signed


def library_figures(path, entry, slews, loads):
    """Delay, slew and energy of one entry in a Liberty file, by index position.

    The energy is None where the pin's one internal power group merges two senses to the output.
    """
    cell, _, name, edge, slew, load = entry
    pin, rest = name.split("->")
    output, sense = rest.split()
    try:
        group = liberty.parse(liberty.cell_text(path, cell)).one("pin", output)
        timing = [found for found in group.find("timing") if found.attributes.get("related_pin") == pin]
        chosen = [found for found in timing if found.attributes.get("timing_sense") == sense]
        if len(chosen) != 1:
            raise LibertyError(f"{len(chosen)} timing groups from {pin} with sense {sense}")
        values = {}
        for kind, table in (("delay", f"cell_{edge}"), ("slew", f"{edge}_transition")):
            index_1, index_2, rows = liberty.lookup(chosen[0].one(table))
            if (liberty.figure(index_1[slew - 1]) != liberty.figure(slews[slew - 1])
                    or liberty.figure(index_2[load - 1]) != liberty.figure(loads[load - 1])):
                raise LibertyError(f"{table} is not indexed by the characteriser's slews and loads")
            values[kind] = rows[slew - 1][load - 1]
        values["energy"] = None
        if len(timing) == 1:
            power = [found for found in group.find("internal_power") if found.attributes.get("related_pin") == pin]
            if len(power) != 1:
                raise LibertyError(f"{len(power)} internal power groups from {pin}")
            values["energy"] = liberty.lookup(power[0].one(f"{edge}_power"))[2][slew - 1][load - 1]
    except (LibertyError, IndexError) as error:
        raise StudyError(f"{path}: {entry_name(entry)}: {error}")
    return values


def matches(value, printed):
    """Whether a figure prints as the Liberty's value to its 7 significant digits."""
    return liberty.figure(value) == liberty.figure(printed)


def children_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def digest(path):
    with open(path, "rb") as handle:
        return hashlib.sha256(handle.read()).hexdigest()


def run_converge(entries, extracted, work, workers, settings=CONVERGE_SETTINGS, libraries="lib"):
    """Run every entry at each setting on the characteriser's jobs and write the record; return its path."""
    resolved = [resolve(entry) for entry in entries]
    printed = [library_figures(os.path.join(libraries, corner.lib_file), entry, characterise.SLEWS, module.LOADS)
               for entry, (module, corner, _) in zip(entries, resolved)]
    folder = os.path.join(work, CONVERGE_FOLDER)
    print(f"study: converged comparison of {len(entries)} entries at {len(settings)} settings in {folder}", flush=True)
    shutil.rmtree(folder, ignore_errors=True)
    os.makedirs(os.path.join(folder, "extracted"))
    started = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    record = dict(generator=f"{GENERATOR} converge", commit=revision(), started=started, jobs=workers)

    # Copy the netlists first, so that every setting simulates the same ones even if they are extracted again.
    netlists, corners = {}, {}
    for module, corner, _ in resolved:
        corners[corner.name] = corner
        if module.NAME not in netlists:
            source = os.path.join(extracted, f"{module.NAME}.spice")
            target = os.path.abspath(os.path.join(folder, "extracted", f"{module.NAME}.spice"))
            try:
                shutil.copyfile(source, target)
            except OSError as error:
                raise StudyError(f"cannot copy {source}: {error.strerror}; run `signoff extract` first")
            netlists[module.NAME] = target
    record["netlists"] = {name: digest(path) for name, path in sorted(netlists.items())}
    models = characterise.model_files(list(corners.values()), sorted(netlists.values()), os.path.join(folder, "models"))

    # screen the arcs involved at the characteriser's setting
    groups, cells = {}, {}
    for module, corner, arc in resolved:
        key = (module.NAME, corner.name)
        if key not in cells:
            inputs, outputs, logic, _ = characterise.cell_logic(module)
            cells[key] = dict(module=module, logic=logic, arcs=[])
            netlist = netlists[module.NAME]
            groups[key] = dict(corner=corner, models=models[corner.name], netlist=netlist,
                               ports=spice.subckt_ports(netlist, module.NAME), inputs=inputs, outputs=outputs,
                               settings=spice.OPTIONS, size=characterise.elements(netlist))
        if arc not in cells[key]["arcs"]:
            cells[key]["arcs"].append(arc)
    for key, group in groups.items():
        points = characterise.screen_points(cells[key]["module"].LOADS)
        group["jobs"] = characterise.screen_jobs(cells[key]["arcs"], points)
        group["costs"] = [1.0 * group["size"]] * len(group["jobs"])
    before = children_seconds()
    found = characterise.run_phase("screen", groups, os.path.join(folder, "screen"), workers)
    screened = {key: characterise.by_point(results) for key, results in found.items()}
    record["screen"] = dict(transients=sum(len(group["jobs"]) for group in groups.values()),
                            cpu_seconds=children_seconds() - before)

    # plan each entry's steps with the characteriser's hold and direction
    planned = []
    for entry, (module, corner, arc) in zip(entries, resolved):
        key = (module.NAME, corner.name)
        _, _, _, edge, slew_index, load_index = entry
        data, loads = screened[key], module.LOADS
        shares = {state: characterise.moved(cells[key]["logic"], arc.pin, state) for state in arc.states}
        chosen = characterise.choose(arc, edge, data, loads, shares, characterise.NEAR_SLOWEST)
        slew = characterise.SLEWS[slew_index - 1] * characterise.NS
        load = loads[load_index - 1] * characterise.PF
        on_screen = (slew, load) in characterise.screen_points(loads)
        steps = {}
        for state in chosen:
            rising = characterise.direction(arc, edge, state, data, loads)

            # the characteriser keeps the screen's pulse on the screen grid, held for the screen's time
            hold = (characterise.screen_hold(load) if on_screen
                    else characterise.hold(arc, edge, chosen, data, loads, load))
            steps[state] = (spice.Step(arc.pin, arc.output, state, slew, load, rising, hold, arc.partners_of(state)),
                            characterise.step_cost(arc, state, rising, data, loads) * groups[key]["size"])
        planned.append((entry, key, arc, shares, steps, on_screen))

    # run the same jobs at each setting
    measured, record["settings"] = {}, []
    for setting in settings:
        jobs = {key: {} for key in groups}
        for _, key, _, _, steps, _ in planned:
            for step, cost in steps.values():
                jobs[key][step.key] = (dataclasses.replace(step, largest=setting.largest), cost)
        phase = {key: dict(group, settings=spice.options(setting.reltol, setting.trtol),
                           jobs=[job for job, _ in jobs[key].values()], costs=[cost for _, cost in jobs[key].values()])
                 for key, group in groups.items()}
        print(f"study: {setting.name} setting, reltol {setting.reltol:g}, trtol {setting.trtol:g}, largest step "
              + ("a share of the hold" if setting.largest is None else f"{setting.largest / PS:g} ps"), flush=True)
        before, clock = children_seconds(), time.monotonic()

        # A point at a fixed step of a picosecond or less can run past the characteriser's hang limit on a busy
        # machine, so the limit is raised for those settings and put back afterwards.
        limit = spice.SECONDS_PER_POINT
        if setting.largest is not None:
            spice.SECONDS_PER_POINT = max(limit, FIXED_STEP_SECONDS)
        try:
            measured[setting.name] = characterise.run_phase(setting.name, phase, os.path.join(folder, setting.name),
                                                            workers)
        finally:
            spice.SECONDS_PER_POINT = limit
        cpu = children_seconds() - before
        counted = sum(pulse.steps[pulse.inputs[edge]] for found in measured[setting.name].values()
                      for pulse in found.values() for edge in pulse.edges)
        record["settings"].append(dict(name=setting.name, reltol=setting.reltol, trtol=setting.trtol,
                                       largest=setting.largest, transients=sum(len(values) for values in jobs.values()),
                                       steps=counted, cpu_seconds=cpu, wall_seconds=time.monotonic() - clock))
        print(f"study: {setting.name} setting took {cpu / 60:.1f} CPU minutes", flush=True)

    # assemble every entry's figures at each setting
    record["entries"] = []
    for (entry, key, arc, shares, steps, on_screen), library in zip(planned, printed):
        cell, corner, name, edge, slew_index, load_index = entry
        module = cells[key]["module"]
        held = dict(cell=cell, corner=corner, arc=name, edge=edge, slew=slew_index, load=load_index,
                    slew_ns=characterise.SLEWS[slew_index - 1], load_ff=module.LOADS[load_index - 1] * 1000,
                    on_screen=on_screen, states=len(steps), figures={})
        for setting in settings:
            found = measured[setting.name][key]
            pulses = {state: found[step.key] for state, (step, _) in steps.items()}
            held["figures"][setting.name] = entry_figures(arc, edge, pulses, shares)
        held["liberty"] = library
        record["entries"].append(held)
    record["libraries"] = {name: digest(os.path.join(libraries, corner.lib_file)) for name, corner in corners.items()}

    path = os.path.join(folder, "record.json")
    with open(path, "w") as handle:
        json.dump(record, handle, indent=1)
    total = record["screen"]["cpu_seconds"] + sum(setting["cpu_seconds"] for setting in record["settings"])
    print(f"study: wrote {path}, {total / 60:.1f} CPU minutes", flush=True)
    return path


def require(value, fields, path, where):
    """Refuse a part of a record that is not a table holding every one of fields."""
    if not isinstance(value, dict):
        raise StudyError(f"{path}: {where} is not a table")
    missing = [field for field in fields if field not in value]
    if missing:
        raise StudyError(f"{path}: {where} lacks {', '.join(missing)}")


def read_converge(path):
    """The converged comparison's record, refusing one that is missing, garbled or names no real entry."""
    try:
        with open(path) as handle:
            record = json.load(handle)
    except (OSError, ValueError) as error:
        raise StudyError(f"{path}: cannot be read ({error})")
    require(record, ("commit", "started", "screen", "settings", "entries"), path, "the record")
    require(record["screen"], ("transients", "cpu_seconds"), path, "the screen")
    if not isinstance(record["settings"], list) or not isinstance(record["entries"], list):
        raise StudyError(f"{path}: the settings or the entries are not a list")
    for setting in record["settings"]:
        require(setting, ("name", "reltol", "trtol", "largest", "transients", "steps", "cpu_seconds"), path,
                "a setting")
    names = [setting["name"] for setting in record["settings"]]
    missing = [setting.name for setting in CONVERGE_SETTINGS if setting.name not in names]
    if missing:
        raise StudyError(f"{path}: no {', '.join(missing)} setting")
    if not record["entries"]:
        raise StudyError(f"{path}: no entry")

    # check every entry names a real table point and holds a number of each kind
    for entry in record["entries"]:
        require(entry, ("cell", "corner", "arc", "edge", "slew", "load", "slew_ns", "load_ff", "figures", "liberty"),
                path, "an entry")
        resolve(entry_of(entry))
        where = entry_name(entry_of(entry))
        require(entry["figures"], names, path, where)
        numbers = [entry["slew_ns"], entry["load_ff"]]
        for name in names:
            require(entry["figures"][name], KINDS, path, f"{where} at the {name} setting")
            numbers += [entry["figures"][name][kind] for kind in KINDS]
        require(entry["liberty"], KINDS, path, f"{where} in the Liberty")
        numbers += [entry["liberty"][kind] for kind in KINDS if kind != "energy" or entry["liberty"][kind] is not None]
        if any(isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value)
               for value in numbers):
            raise StudyError(f"{path}: {where} holds a figure that is not a number")
    return record


def entry_of(held):
    return tuple(held[field] for field in ("cell", "corner", "arc", "edge", "slew", "load"))


def percent(share):
    if not math.isfinite(share):
        return "infinite"
    return f"{100 * share:+.3f}%" if round(100 * share, 3) else "0.000%"


def change_text(kind, before, after):
    """A change as a share, and for a delay or slew in ps beside it."""
    text = percent(difference(before, after))
    if kind != "energy":
        text += f" ({(after - before) * 1000:+.4f} ps)"
    return text


UNITS = {"delay": "ns", "slew": "ns", "energy": "pJ"}


def converge_section(record):
    """The converged comparison as Markdown lines."""
    settings = {setting["name"]: setting for setting in record["settings"]}
    entries = record["entries"]
    reference, converged, tighter = (setting.name for setting in CONVERGE_SETTINGS)
    lines = ["## Converged comparison", "",
             f"The run {record['commit']}, {record['started']} (`{GENERATOR} converge`) sets the characteriser's "
             f"setting beside two far tighter ones at {len(entries)} table entries. The first four are the largest "
             "moves of each kind in the tolerance tables above, and the rest are spread over the cells, corners, "
             "edges, slews and loads. Every legal side state of the entry's arc and edge is run at each setting on "
             "the same jobs. A screen at the characteriser's setting gives each state's input direction and hold, "
             "and an entry on the screen grid keeps the screen's hold, as in a library run. Each figure is the "
             "slowest state's delay, the largest slew or the largest energy share over the states.", "",
             "| setting | reltol | trtol | largest time step | transients | time steps | CPU minutes |",
             "|---|---|---|---|---|---|---|"]
    for setting in CONVERGE_SETTINGS:
        held = settings[setting.name]
        step = f"{spice.STEP_SHARE:g} of the hold" if held["largest"] is None else f"{held['largest'] / PS:g} ps"
        lines.append(f"| {setting.name} | {held['reltol']:g} | {held['trtol']:g} | {step} | {held['transients']} | "
                     f"{held['steps']} | {held['cpu_seconds'] / 60:.1f} |")
    lines += ["", f"The screen covers only the arcs of these entries and took {record['screen']['transients']} "
              f"transients and {record['screen']['cpu_seconds'] / 60:.1f} CPU minutes.", ""]

    # compare the characteriser's figures with the Liberty
    missed = []
    for held in entries:
        for kind in ("delay", "slew"):
            if not matches(held["figures"][reference][kind], held["liberty"][kind]):
                missed.append(f"{entry_name(entry_of(held))} {kind}: {held['figures'][reference][kind]:.7g} "
                              f"against {held['liberty'][kind]:.7g}")
    if missed:
        lines += [f"At the characteriser's setting {len(missed)} of the {2 * len(entries)} delay and slew figures "
                  "differ from the committed Liberty's to its 7 printed digits:", ""]
        lines += [f"- {text}" for text in missed]
    else:
        lines.append(f"At the characteriser's setting every delay and slew of the {len(entries)} entries equals the "
                     "committed Liberty's to its 7 printed digits.")
    compared = [held for held in entries if held["liberty"]["energy"] is not None]
    energy_missed = [held for held in compared if not matches(held["figures"][reference]["energy"],
                                                              held["liberty"]["energy"])]
    text = ("The Liberty books both senses of a pin under one internal power group, so the energy is compared only "
            f"where the pin has one sense to the output, at {len(compared)} entries")
    if not compared:
        lines += ["", text + "."]
    elif energy_missed:
        lines += ["", text + f". At {len(energy_missed)} of them it differs: "
                  + ", ".join(entry_name(entry_of(held)) for held in energy_missed) + "."]
    else:
        lines += ["", text + ", where it equals the Liberty's to its 7 printed digits."]

    # tabulate every entry of each kind
    for kind in KINDS:
        unit = UNITS[kind]
        lines += ["", f"### {kind.capitalize()}", "",
                  f"| cell | corner | arc | edge | slew | load | {reference} ({unit}) | {converged} ({unit}) | "
                  f"difference | {tighter} against {converged} |",
                  "|---|---|---|---|---|---|---|---|---|---|"]
        for held in entries:
            values = [held["figures"][name][kind] for name in (reference, converged, tighter)]
            lines.append(f"| {held['cell']} | {held['corner']} | {held['arc']} | {held['edge']} | "
                         f"{held['slew']} ({held['slew_ns']:g} ns) | {held['load']} ({held['load_ff']:.4g} fF) | "
                         f"{values[0]:.7g} | {values[1]:.7g} | {change_text(kind, values[0], values[1])} | "
                         f"{change_text(kind, values[1], values[2])} |")

    # state the largest differences and the convergence
    lines += ["", "### Accuracy", "",
              "The largest difference of each kind between the characteriser's setting and the converged run is "
              "the Liberty's accuracy at these entries:", "",
              "| kind | largest in % | entry | largest in ps | entry |", "|---|---|---|---|---|"]
    lines += accuracy_rows(entries, reference, converged)
    lines += ["", "The largest change of each kind from the converged to the tighter setting:", "",
              "| kind | largest in % | entry | largest in ps | entry |", "|---|---|---|---|---|"]
    lines += accuracy_rows(entries, converged, tighter)
    unsettled = [(held, kind) for held in entries for kind in KINDS
                 if not is_converged(held["figures"][converged][kind], held["figures"][tighter][kind])]
    lines.append("")
    if unsettled:
        count = "1 figure moves" if len(unsettled) == 1 else f"{len(unsettled)} figures move"
        lines += [f"{count} by {100 * CONVERGED:g}% or more from the converged to the tighter setting, so the "
                  "converged run is not settled there:", ""]
        lines += [f"- {entry_name(entry_of(held))} {kind}: "
                  + change_text(kind, held["figures"][converged][kind], held["figures"][tighter][kind])
                  for held, kind in unsettled]
    else:
        lines.append(f"Every figure moves by less than {100 * CONVERGED:g}% from the converged to the tighter setting.")
    return lines


def accuracy_rows(entries, first, second):
    rows = []
    for kind in KINDS:
        held, change = largest(entries, kind, first, second)
        before, after = held["figures"][first][kind], held["figures"][second][kind]
        row = f"| {kind} | {change_text(kind, before, after)} | {entry_name(entry_of(held))} |"
        if kind == "energy":
            rows.append(row + " | |")
            continue
        held, change = largest(entries, kind, first, second, absolute=True)
        before, after = held["figures"][first][kind], held["figures"][second][kind]
        rows.append(row + f" {change * 1000:+.4f} ps ({percent(difference(before, after))}) | "
                    f"{entry_name(entry_of(held))} |")
    return rows


TOLERANCE_SECTIONS = ("Simulator tolerance", "Side states", "Chosen")
CONVERGE_SECTION = "Converged comparison"


def sections(path):
    """Sections of an earlier report by their heading, each as its lines from the heading on."""
    try:
        with open(path) as handle:
            text = handle.read()
    except FileNotFoundError:
        return {}
    except OSError as error:
        raise StudyError(f"cannot read {path}: {error.strerror}")
    found, current = {}, None
    for line in text.splitlines():
        if line.startswith("## "):
            current = line[3:].strip()
            found[current] = []
        if current is not None:
            found[current].append(line)
    for lines in found.values():
        while lines and not lines[-1].strip():
            lines.pop()
    return found


def write_report(work, out):
    """Write the report from the records in work; return the chosen setting and rule, or None where kept."""
    records = read_records(work)
    earlier = sections(out)
    setting = near = None

    # Keep the tolerance sections of the earlier report where their records are absent, because their
    # runs take about two CPU hours and the report must never lose them.
    if records:
        body, setting, near = report(records, SETTINGS[0])
        body += ["", "## Chosen", "",
                 f"The cheapest setting with no entry over the limit is reltol {setting[0]:g} and trtol "
                 f"{setting[1]:g}, and the cheapest rule with no entry over the limit at that setting fills "
                 f"{rule_name(near)}. The characteriser runs with both."]
        kept = False
    else:
        missing = [name for name in TOLERANCE_SECTIONS if name not in earlier]
        if missing:
            raise StudyError(f"no record in {work}, and {out} holds no {', '.join(missing)} section to keep; "
                             "run the study first")
        print(f"study: no tolerance record in {work}; keeping the sections {', '.join(TOLERANCE_SECTIONS)} of {out}",
              flush=True)
        body = []
        for name in TOLERANCE_SECTIONS:
            body += earlier[name] + [""]
        body.pop()
        kept = True

    # add the converged comparison, or keep the earlier one where its record is absent
    converge = os.path.join(work, CONVERGE_FOLDER, "record.json")
    if os.path.exists(converge):
        body += [""] + converge_section(read_converge(converge))
    elif CONVERGE_SECTION in earlier:
        print(f"study: no converged record at {converge}; keeping the section {CONVERGE_SECTION} of {out}", flush=True)
        body += [""] + earlier[CONVERGE_SECTION]
    else:
        print(f"study: no converged record at {converge}; the report has no converged comparison", flush=True)

    source = f"the records in {work}" + (", with sections kept from the earlier report where a record is absent"
                                           if kept or not os.path.exists(converge) and CONVERGE_SECTION in earlier
                                           else "")
    introduction = ("The study fills every table of FA_X1 and BENC at tt and ss at several simulator settings, with "
                    "every legal side state, and compares the tables that each setting and each side-state rule "
                    "would write. Each row names the run that made it (`" + GENERATOR + " run`), and its CPU minutes "
                    "are those of its ngspice runs. A converged comparison then runs a fixed list of table entries "
                    "at the characteriser's setting and at two far tighter ones, which gives the Liberty's accuracy.")
    if kept:
        introduction += (f" The records of the tolerance runs are not in {work}, so their sections below are kept as "
                         "the earlier report wrote them.")
    lines = [f"<!-- Generated by `{GENERATOR} report` from {source}; do not edit. -->", "",
             "# Characterisation study", "", introduction, ""] + body + [""]
    os.makedirs(os.path.dirname(os.path.abspath(out)), exist_ok=True)
    with open(out, "w") as handle:
        handle.write("\n".join(lines))
    print(f"wrote {out}")
    return setting, near


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR, description=__doc__)
    parser.add_argument("action", choices=("run", "report", "converge"))
    parser.add_argument("--setting", action="append", help="RELTOL,TRTOL to run (default: every setting)")
    parser.add_argument("--corners", default="tt,ss")
    parser.add_argument("--extracted", default="build/extracted")
    parser.add_argument("--lib", default="lib", help="folder of the Liberty files that converge compares with")
    parser.add_argument("--work", default="build/study")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    parser.add_argument("--out", default="doc/characterisation_study.md")
    args = parser.parse_args(argv)
    try:
        if args.jobs < 1:
            raise StudyError("--jobs must be at least 1")
        if args.action == "report":
            write_report(args.work, args.out)
            return 0
        if args.action == "converge":
            run_converge(ENTRIES, args.extracted, args.work, args.jobs, libraries=args.lib)
            return 0
        settings = SETTINGS
        if args.setting:
            settings = [tuple(float(value) for value in text.split(",")) for text in args.setting]
            if any(len(setting) != 2 for setting in settings):
                raise StudyError("--setting takes RELTOL,TRTOL")
        cells = [CELLS["FA_X1"], CELLS["BENC"]]
        for reltol, trtol in settings:
            run_setting(cells, select(args.corners), args.extracted, args.work, args.jobs, reltol, trtol)
    except (StudyError, ValueError, OSError, spice.SimulationError, SubsetError) as error:
        raise SystemExit(f"{GENERATOR}: {error}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
