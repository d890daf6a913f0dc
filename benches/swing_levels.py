"""Swing levels of the cell nodes"""

import bisect
import math
import os
import sys
from dataclasses import dataclass, field
from pathlib import Path

KINDS = {
    "inner": "inner",
    "output": "output",
    "high": "reduced-swing high",
    "low": "reduced-swing low",
    "high+low": "reduced-swing high and low",
}
SUPPLY_TOLERANCE = 0.01


class LevelError(Exception):
    """Bench data that cannot give a level."""


@dataclass
class Node:
    cell: str
    net: str
    kind: str
    vector: str


@dataclass
class Manifest:
    data: str = ""
    supply: str = ""
    step_ns: float = 0.0
    cells: dict = field(default_factory=dict)
    nodes: list = field(default_factory=list)

    def vectors(self):
        return [self.supply] + [node.vector for node in self.nodes]


@dataclass
class Level:
    node: Node
    lowest_high: float
    highest_low: float
    vdd: float

    @property
    def swing_pct(self):
        return 100 * (self.lowest_high - self.highest_low) / self.vdd


def read_manifest(path):
    """Read the '* swing' comment lines that the generator writes into the deck."""
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise LevelError(f"cannot read deck {path}: {error}") from None
    manifest = Manifest()
    # skip the deck's title line
    for number, line in enumerate(text.splitlines()[1:], 2):
        words = line.split()
        if words[:2] != ["*", "swing"] or len(words) < 3:
            continue
        key, values = words[2], words[3:]
        where = f"{path}:{number}"
        if key in ("data", "supply") and len(values) == 1:
            setattr(manifest, key, values[0])
        elif key == "step_ns" and len(values) == 1:
            manifest.step_ns = _number(values[0], where)
        elif key == "cell" and len(values) == 2 and values[1].isdigit() and int(values[1]) > 1:
            if values[0] in manifest.cells:
                raise LevelError(f"{where}: cell {values[0]} listed twice")
            manifest.cells[values[0]] = int(values[1])
        elif key == "node" and len(values) == 4 and values[2] in KINDS:
            if values[0] not in manifest.cells:
                raise LevelError(f"{where}: node of {values[0]}, which has no cell line before it")
            manifest.nodes.append(Node(*values))
        else:
            raise LevelError(f"{where}: cannot read {line.strip()!r}")

    # check that the deck describes a whole bench
    missing = [key for key in ("data", "supply") if not getattr(manifest, key)]
    if manifest.step_ns <= 0:
        missing.append("step_ns")
    if not manifest.cells:
        missing.append("cell")
    if missing:
        raise LevelError(f"{path}: no '* swing {' '.join(missing)}' line")
    for cell in manifest.cells:
        if not any(node.cell == cell and node.kind == "output" for node in manifest.nodes):
            raise LevelError(f"{path}: cell {cell} has no output node")
    vectors = manifest.vectors()
    repeated = sorted({vector for vector in vectors if vectors.count(vector) > 1})
    if repeated:
        raise LevelError(f"{path}: {', '.join(repeated)} listed twice")
    return manifest


def _number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise LevelError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise LevelError(f"{where}: {text!r} is not a finite number")
    return value


def read_data(path, vectors):
    """Read the wrdata columns of the named vectors, with time as the first column."""
    try:
        lines = Path(path).read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise LevelError(f"cannot read data {path}: {error}") from None
    if not lines:
        raise LevelError(f"{path} is empty")
    header = lines[0].split()
    if not header or header[0] != "time":
        raise LevelError(f"{path}:1: the header does not start with time")
    absent = [vector for vector in vectors if vector not in header]
    if absent:
        raise LevelError(f"{path}: no column for {', '.join(absent)}")

    # read every row, whole
    rows = []
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if len(words) != len(header):
            raise LevelError(f"{path}:{number}: {len(words)} values, not {len(header)}")
        rows.append([_number(word, f"{path}:{number}") for word in words])
    if len(rows) < 2:
        raise LevelError(f"{path} holds {len(rows)} time points")
    times = [row[0] for row in rows]
    for number, (before, after) in enumerate(zip(times, times[1:]), 3):
        if after < before:
            raise LevelError(f"{path}:{number}: time goes back from {before:g} to {after:g}")
    columns = {vector: [row[header.index(vector)] for row in rows] for vector in vectors}
    return times, columns


def sample(times, values, at):
    """Value at time at, interpolated linearly between the time points around it."""
    # allow a last sample a hair past the end, where the simulator stops
    slack = 1e-9 * max(abs(times[-1]), 1e-12)
    if at < times[0] or at > times[-1] + slack:
        raise LevelError(f"no data at {at:g} s (data from {times[0]:g} to {times[-1]:g} s)")
    index = bisect.bisect_left(times, at)
    if index >= len(times):
        return values[-1]
    if times[index] == at or index == 0:
        return values[index]
    start, end = times[index - 1], times[index]
    share = (at - start) / (end - start)
    return values[index - 1] + share * (values[index] - values[index - 1])


def sample_times(manifest, cell):
    """The end of every step of one cell, in seconds."""
    step = manifest.step_ns * 1e-9
    return [(index + 1) * step for index in range(manifest.cells[cell])]


def levels(manifest, times, columns):
    """Supply voltage, the levels of each node that takes both, and the errors."""
    every = sorted({at for cell in manifest.cells for at in sample_times(manifest, cell)})
    supply = [sample(times, columns[manifest.supply], at) for at in every]
    vdd = supply[0]
    if not vdd > 0:
        raise LevelError(f"the supply {manifest.supply} is at {vdd:g} V")
    if max(supply) - min(supply) > SUPPLY_TOLERANCE * vdd:
        raise LevelError(f"the supply {manifest.supply} moves from {min(supply):g} to {max(supply):g} V")

    # classify each sample against half the supply
    found = []
    errors = []
    for node in manifest.nodes:
        values = [sample(times, columns[node.vector], at) for at in sample_times(manifest, node.cell)]
        highs = [value for value in values if value > vdd / 2]
        lows = [value for value in values if value <= vdd / 2]
        if not highs or not lows:
            stuck = "high" if highs else "low"
            errors.append(f"{node.cell} {node.net} stays {stuck} through all {len(values)} steps")
            continue
        found.append(Level(node, min(highs), max(lows), vdd))
    return vdd, found, errors


def worst(found, cell, output):
    """The level with the least swing among the outputs of one cell, or among its inner nodes, or None."""
    chosen = [level for level in found if level.node.cell == cell and (level.node.kind == "output") == output]
    return min(chosen, key=lambda level: level.swing_pct, default=None)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 benches/swing_levels.py DECK (reads the data in $SIGNOFF_DIR)", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("swing: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1

    try:
        manifest = read_manifest(argv[0])
        data = Path(folder) / manifest.data
        print(f"swing: reading {len(manifest.nodes)} nodes of {len(manifest.cells)} cells from {data}", flush=True)
        times, columns = read_data(data, manifest.vectors())
        vdd, found, errors = levels(manifest, times, columns)
    except LevelError as error:
        print(f"swing: {error}", file=sys.stderr)
        return 1

    # report each node, then the figures only when every node took both levels
    print(f"swing: supply {vdd:.4f} V, high above {vdd / 2:.4f} V")
    print(f"swing: levels sampled at the end of each {manifest.step_ns:g} ns step, "
          f"{manifest.step_ns:g} ns after its input edge starts")
    for level in found:
        print(f"swing: {level.node.cell} {level.node.net} {KINDS[level.node.kind]}, "
              f"lowest high {level.lowest_high:.4f} V, highest low {level.highest_low:.4f} V, "
              f"swing {level.swing_pct:.3f} % of VDD")
    if errors:
        for error in errors:
            print(f"swing: {error}", file=sys.stderr)
        return 1
    figures = []
    for cell in manifest.cells:
        inner, output = worst(found, cell, False), worst(found, cell, True)
        if inner is None:
            print(f"swing: {cell} has no inner node, worst output {output.node.net}")
        else:
            print(f"swing: {cell} worst inner node {inner.node.net}, worst output {output.node.net}")
            figures.append(f"{cell}_inner_pct = {inner.swing_pct:.3f}")
        figures.append(f"{cell}_out_pct = {output.swing_pct:.3f}")
    print("\n".join(figures))
    return 0


if __name__ == "__main__":
    sys.exit(main())
