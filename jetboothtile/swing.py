"""Swing bench deck"""

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

from . import schematic
from .char import logic

ROOT = Path(__file__).resolve().parents[1]
COMMAND = "python -m jetboothtile.swing"
DECK = ROOT / "benches" / "swing.sp"
DATA = "swing.dat"

# Hold each state 100 ns: a node pulled up through an nfet keeps rising for up to 100 ns at the cold
# slow corner. The run time goes with the number of edges, hardly with their spacing.
STEP_NS = 100
EDGE_NS = 0.1
LOAD_FF = 5
SUPPLY_NODES = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "0", "VNB": "0"}


class SwingError(ValueError):
    """A cell that the swing bench cannot take."""


# Liberty expressions

def parse_legal(text, inputs):
    """Compile a Liberty-syntax expression over the inputs into a function of {input: bool}."""
    if not isinstance(text, str) or not text.strip():
        raise SwingError(f"LEGAL {text!r} is not an expression")
    try:
        tree = logic.parse(text)
    except logic.LogicError as error:
        raise SwingError(f"LEGAL {text!r}: {error}") from None
    stray = sorted(logic.names(tree) - set(inputs))
    if stray:
        raise SwingError(f"LEGAL {text!r} names {', '.join(stray)}, which are not inputs")
    return lambda state: bool(logic.evaluate(tree, state))


# input sequence

def states(inputs, legal=None):
    """Input states as bit tuples in input order, first input most significant, legal ones only."""
    allowed = parse_legal(legal, inputs) if legal is not None else None
    found = []
    for number in range(2 ** len(inputs)):
        bits = tuple((number >> (len(inputs) - 1 - index)) & 1 for index in range(len(inputs)))
        if allowed is None or allowed(dict(zip(inputs, map(bool, bits)))):
            found.append(bits)
    return found


def walk(nodes):
    """Eulerian circuit of the complete directed graph over nodes, from the first node."""
    if len(nodes) < 2:
        raise SwingError(f"{len(nodes)} input state, so no input can change")
    pending = {node: [other for other in reversed(nodes) if other != node] for node in nodes}
    stack = [nodes[0]]
    path = []
    while stack:
        node = stack[-1]
        if pending[node]:
            stack.append(pending[node].pop())
        else:
            path.append(stack.pop())
    return path[::-1]


# cells

@dataclass
class CellBench:
    name: str
    ports: tuple
    inputs: list
    outputs: list
    inner: list
    sequence: list

    @property
    def instance(self):
        return f"x{self.name.lower()}"

    def node(self, port):
        if port in SUPPLY_NODES:
            return SUPPLY_NODES[port]
        return f"{self.name.lower()}_{port.lower()}"


def cell_bench(name, module, path):
    """The ports, inner nodes and input walk of one cell, or None for a cell with no signal."""
    subckt = schematic.read(path).get(name)
    if subckt is None:
        raise SwingError(f"{path} does not define {name}")
    directions = dict(module.PORTS)
    if set(directions) != set(subckt.ports):
        raise SwingError(f"{name}: ports of {path.name} ({' '.join(subckt.ports)}) differ from the cell module's "
                         f"({' '.join(directions)})")
    inputs = [port for port in subckt.ports if directions[port] == "INPUT"]
    outputs = [port for port in subckt.ports if directions[port] == "OUTPUT"]
    others = [port for port in subckt.ports
              if directions[port] not in ("INPUT", "OUTPUT") and port not in SUPPLY_NODES]
    if others:
        raise SwingError(f"{name}: port {', '.join(others)} is neither an input, an output nor a supply")
    if not inputs and not outputs:
        return None
    if not inputs or not outputs:
        raise SwingError(f"{name} has {'outputs but no input' if outputs else 'inputs but no output'}")

    nets = schematic.swing_nets(subckt, inputs)
    senses = {}
    for net, sense in nets.reduced:
        senses.setdefault(net, []).append(sense)
    # a port is measured as an output, even where a broken schematic makes it reduced-swing
    inner = [(net, "+".join(senses.get(net, ["inner"]))) for net in nets.inner if net not in subckt.ports]
    legal = getattr(module, "LEGAL", None)
    try:
        sequence = walk(states(inputs, legal))
    except SwingError as error:
        raise SwingError(f"{name}: {error}") from None
    return CellBench(name, subckt.ports, inputs, outputs, inner, sequence)


def benches(root=ROOT, cells=None):
    """Every logic cell that has both a schematic and a cell module, in the modules' order."""
    if cells is None:
        from .cells import CELLS as cells
    folder = Path(root) / "cells"
    drawn = {path.stem for path in folder.glob("*.spice")}
    problems = [f"{name} has a schematic but no cell module" for name in sorted(drawn - set(cells))]
    problems += [f"{name} has a cell module but no schematic" for name in sorted(set(cells) - drawn)]
    if problems:
        raise SwingError("; ".join(problems))
    found = []
    for name, module in cells.items():
        bench = cell_bench(name, module, folder / f"{name}.spice")
        if bench is None:
            print(f"{name}: no signal ports, left out", flush=True)
            continue
        print(f"{name}: {len(bench.inputs)} inputs, {len(bench.sequence) - 1} steps, "
              f"{len(bench.inner)} inner nodes, {len(bench.outputs)} outputs", flush=True)
        found.append(bench)
    if not found:
        raise SwingError("no logic cell to measure")
    return found


# deck

def _time(ns):
    return f"{ns:.10g}n"


def _pwl(node, values):
    points = [f"0 {values[0]}"]
    for index in range(1, len(values)):
        if values[index] != values[index - 1]:
            start = index * STEP_NS
            points.append(f"{_time(start)} {values[index - 1]} {_time(start + EDGE_NS)} {values[index]}")
    points.append(f"{_time(len(values) * STEP_NS)} {values[-1]}")
    lines = [f"v{node} {node} 0 pwl("]
    for start in range(0, len(points), 6):
        lines.append("+ " + " ".join(points[start:start + 6]))
    lines[-1] += ")"
    return lines


def deck(cells):
    """The deck text for the given cell benches."""
    steps = max(len(cell.sequence) for cell in cells)
    nodes = [cell.node(port) for cell in cells for port in cell.ports if port not in SUPPLY_NODES]
    shared = sorted({node for node in nodes if nodes.count(node) > 1})
    if shared:
        raise SwingError(f"two cells would share node {', '.join(shared)}")

    # list the nodes for the level script
    probes = ["v(vpwr)"]
    lines = [f"* Swing bench, generated by {COMMAND}",
             "",
             f"* swing data {DATA}",
             "* swing supply v(vpwr)",
             f"* swing step_ns {STEP_NS:g}"]
    for cell in cells:
        lines.append(f"* swing cell {cell.name} {len(cell.sequence)}")
        for net, kind in cell.inner:
            lines.append(f"* swing node {cell.name} {net} {kind} v({cell.instance}.{net.lower()})")
        for port in cell.outputs:
            lines.append(f"* swing node {cell.name} {port} output v({cell.node(port)})")
    lines += ["", "vsupply vpwr 0 {vdd}"]

    # place the cells, their inputs and loads
    for cell in cells:
        lines += ["", f"* {cell.name}: {len(cell.sequence) - 1} steps over {' '.join(cell.inputs)}"]
        lines.append(f"{cell.instance} {' '.join(cell.node(port) for port in cell.ports)} {cell.name}")
        for index, port in enumerate(cell.inputs):
            values = ["{vdd}" if state[index] else "0" for state in cell.sequence]
            lines += _pwl(cell.node(port), values)
        for port in cell.outputs:
            lines.append(f"c{cell.node(port)} {cell.node(port)} 0 {LOAD_FF}f")
        probes += [f"v({cell.instance}.{net.lower()})" for net, _ in cell.inner]
        probes += [f"v({cell.node(port)})" for port in cell.outputs]

    # Integrate with Gear: the trapezoidal rule rings from point to point on the stiff RC nodes and
    # leaves tens of mV on a node that has settled at a rail. KLU halves the run time.
    saved = [" ".join(probes[start:start + 8]) for start in range(0, len(probes), 8)]
    lines += ["", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "option numdgt=8", "option method=gear", "option klu"]
    lines += [f"save {group}" for group in saved]
    lines.append(f"tran {_time(STEP_NS / 10)} {_time(steps * STEP_NS)}")
    lines.append(f"wrdata {DATA} {' '.join(probes)}")
    lines += [".endc", "", ".end", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="Write the swing bench deck.")
    parser.add_argument("--out", type=Path, default=DECK, help=f"deck to write (default {DECK.relative_to(ROOT)})")
    args = parser.parse_args(argv)
    try:
        text = deck(benches())
    except (SwingError, schematic.SchematicError) as error:
        print(f"swing: {error}", file=sys.stderr)
        return 1
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(text)
    print(f"wrote {args.out}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
