"""Reduced-swing rule for cell schematics

The reader accepts the SPICE subset of the hand-written schematics in cells/: .subckt and .ends,
X-instances of sky130_fd_pr__nfet_01v8_lvt and sky130_fd_pr__pfet_01v8 with drain, gate, source and
body in that order and w= and l= in um, '+' continuation lines and '*' comment lines. Any other line,
device, parameter or terminal count is an error.

The rule is structural. VPWR and VGND are the supplies, and an input port is driven from outside at
full swing. A chain never passes through a supply.

- A net can rise (fall) when a chain of channels of either kind joins it to VPWR (VGND) or an input.
- A net is full-swing high when a chain of pfet channels joins it to VPWR or an input, and full-swing
  low when a chain of nfet channels joins it to VGND or an input.
- An internal node of a pull-down stack touches nfet channels only, drives no gate and is not a port.
  Internal nodes joined by nfets form a group, and the group is a stack only when its channels reach
  VGND and exactly one other net, the stack's top. An nfet is in the pull-down stack of top T when it
  joins VGND to T or touches an internal node of T's stack. Pull-up stacks mirror this with pfets and
  VPWR.
- A restored net is the top of both a pull-up stack and a pull-down stack.
- A net that can rise but is not full-swing high is reduced-swing high, unless it is an internal node
  of a pull-down stack. The mirror defines reduced-swing low.

A reduced-swing high net must have a name that starts with a letter and must not be a port. It may
drive only the gates of nfets in a pull-down stack. It may be the source or drain only of an nfet in
its own pull-down stack, or of an nfet whose other side is VPWR, an input or a restored net, which
is how it is pulled up. Every other channel connection passes the node on and is a violation. A
reduced-swing low net mirrors this with pfets, pull-up stacks and VGND. A signal net that is not an
input and can neither rise nor fall is reported as undriven.

The swing bench measures the nets that swing_nets returns from the same classification: every
reduced-swing net with its sense, and every net that drives a gate and is not a port.
"""

import math
import re
from collections import defaultdict
from dataclasses import dataclass, field
from pathlib import Path

from .tech import GATE_LENGTH, MIN_WIDTH, NFET, PFET

DEVICES = {NFET.lower(): "n", PFET.lower(): "p"}
SUPPLIES = ("VPWR", "VGND")
BODIES = {"n": "VNB", "p": "VPB"}
RAILS = {"n": "VGND", "p": "VPWR"}
FAR_RAILS = {"n": "VPWR", "p": "VGND"}
SENSES = {"n": "high", "p": "low"}
STACKS = {"n": "pull-down", "p": "pull-up"}


class SchematicError(ValueError):
    """A schematic outside the accepted subset."""


@dataclass(frozen=True)
class Device:
    name: str
    kind: str
    drain: str
    gate: str
    source: str
    body: str
    width: float
    length: float
    line: int

    @property
    def channel(self):
        return (self.drain, self.source)

    def other(self, net):
        return self.source if net == self.drain else self.drain


@dataclass
class Subckt:
    name: str
    ports: tuple
    line: int
    devices: list = field(default_factory=list)

    def nets(self):
        found = set(self.ports)
        for device in self.devices:
            found.update((device.drain, device.gate, device.source, device.body))
        return found


@dataclass(frozen=True, order=True)
class Violation:
    subckt: str
    net: str
    device: str
    text: str

    def __str__(self):
        return f"{self.subckt}: {self.text}"


def read(path):
    """Read every subcircuit of one schematic file."""
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise SchematicError(f"{path}: cannot read: {error}") from error
    return parse(text, str(path))


def parse(text, source="<text>"):
    """Parse schematic text into {name: Subckt}."""
    subckts = {}
    current = None
    for line, words in _statements(text, source):
        keyword = words[0].lower()
        where = f"{source}:{line}"
        if keyword == ".subckt":
            if current is not None:
                raise SchematicError(f"{where}: .subckt inside {current.name}, which has no .ends")
            if len(words) < 2:
                raise SchematicError(f"{where}: .subckt without a name")
            name, ports = words[1], words[2:]
            if name.lower() in {key.lower() for key in subckts}:
                raise SchematicError(f"{where}: second .subckt {name}")
            if any("=" in port for port in ports):
                raise SchematicError(f"{where}: .subckt {name} has parameters, which are not accepted")
            repeated = sorted({port for port in ports if ports.count(port) > 1})
            if repeated:
                raise SchematicError(f"{where}: port {', '.join(repeated)} listed twice")
            current = Subckt(name, tuple(ports), line)
        elif keyword == ".ends":
            if current is None:
                raise SchematicError(f"{where}: .ends without .subckt")
            if len(words) > 2 or (len(words) == 2 and words[1] != current.name):
                raise SchematicError(f"{where}: .ends {' '.join(words[1:])} does not close {current.name}")
            _validate(current, source)
            subckts[current.name] = current
            current = None
        elif keyword.startswith("x"):
            if current is None:
                raise SchematicError(f"{where}: instance {words[0]} outside a .subckt")
            current.devices.append(_device(words, line, where))
        else:
            raise SchematicError(f"{where}: unsupported statement {words[0]}")
    if current is not None:
        raise SchematicError(f"{source}: .subckt {current.name} from line {current.line} has no .ends")
    if not subckts:
        raise SchematicError(f"{source}: no .subckt")
    return subckts


def _statements(text, source):
    """Yield (line number, words) for each statement, with continuations joined."""
    statements = []
    for number, raw in enumerate(text.splitlines(), 1):
        stripped = raw.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not statements:
                raise SchematicError(f"{source}:{number}: continuation line with nothing to continue")
            statements[-1][1].append(stripped[1:])
            continue
        statements.append((number, [stripped]))
    for number, parts in statements:
        words = re.sub(r"\s*=\s*", "=", " ".join(parts)).split()
        if not words:
            raise SchematicError(f"{source}:{number}: empty statement")
        yield number, words


def _number(text, where, name):
    try:
        value = float(text)
    except ValueError:
        raise SchematicError(f"{where}: {name}={text} is not a plain number in um") from None
    if not math.isfinite(value) or value <= 0:
        raise SchematicError(f"{where}: {name}={text} is not a positive size")
    return value


def _device(words, line, where):
    name = words[0]
    models = [index for index, word in enumerate(words[1:], 1) if "=" not in word]
    if not models:
        raise SchematicError(f"{where}: {name} has no device name")
    index = models[-1]
    model = words[index]
    if model.lower() not in DEVICES:
        raise SchematicError(f"{where}: {name} uses unknown device {model}")
    kind = DEVICES[model.lower()]
    terminals = words[1:index]
    if len(terminals) != 4:
        raise SchematicError(f"{where}: {name} has {len(terminals)} terminals, not drain gate source body")
    if any("=" in word for word in terminals):
        raise SchematicError(f"{where}: {name} has a parameter among its terminals")

    # read the parameters
    values = {}
    for word in words[index + 1:]:
        key, _, text = word.partition("=")
        key = key.lower()
        if key not in ("w", "l"):
            raise SchematicError(f"{where}: {name} has unsupported parameter {word}")
        if key in values:
            raise SchematicError(f"{where}: {name} gives {key}= twice")
        values[key] = _number(text, where, key)
    for key in ("w", "l"):
        if key not in values:
            raise SchematicError(f"{where}: {name} has no {key}=")
    if round(values["l"], 3) != GATE_LENGTH:
        raise SchematicError(f"{where}: {name} has l={values['l']}, not {GATE_LENGTH}")
    if round(values["w"], 3) < MIN_WIDTH:
        raise SchematicError(f"{where}: {name} has w={values['w']}, under the {MIN_WIDTH} um that the models cover")

    # check the terminals
    drain, gate, source, body = terminals
    if body != BODIES[kind]:
        raise SchematicError(f"{where}: {name} has body {body}, not {BODIES[kind]}")
    for net in (drain, gate, source):
        if net in BODIES.values():
            raise SchematicError(f"{where}: {name} connects body net {net} to a drain, gate or source")
    if drain == source:
        raise SchematicError(f"{where}: {name} has drain and source both on {drain}")
    return Device(name, kind, drain, gate, source, body, values["w"], values["l"], line)


def _validate(subckt, source):
    where = f"{source}:{subckt.line}"

    # check instance names
    seen = {}
    for device in subckt.devices:
        key = device.name.lower()
        if key in seen:
            raise SchematicError(f"{source}:{device.line}: instance {device.name} repeats line {seen[key]}")
        seen[key] = device.line

    # refuse nets that only case tells apart
    folded = defaultdict(set)
    for net in subckt.nets():
        folded[net.lower()].add(net)
    clashes = sorted(" and ".join(sorted(names)) for names in folded.values() if len(names) > 1)
    if clashes:
        raise SchematicError(f"{where}: {subckt.name} has nets that differ only in case: {'; '.join(clashes)}")

    # require supplies and bodies to be ports
    used = set()
    for device in subckt.devices:
        used.update(net for net in (device.drain, device.gate, device.source, device.body)
                    if net in SUPPLIES or net in BODIES.values())
    missing = sorted(used - set(subckt.ports))
    if missing:
        raise SchematicError(f"{where}: {subckt.name} uses {', '.join(missing)} without a port")


@dataclass
class _Stacks:
    internal: dict
    members: dict

    @property
    def tops(self):
        return set(self.members.values())


def _stacks(subckt, kind, touching, gated):
    """Internal nodes and member devices of the stacks of one kind, each mapped to its top."""
    rail = RAILS[kind]
    ports = set(subckt.ports)
    fets = [device for device in subckt.devices if device.kind == kind]

    def inner(net):
        return (net not in SUPPLIES and net not in ports and not gated[net]
                and all(device.kind == kind for device in touching[net]))

    # group internal nodes joined by a fet
    parent = {net: net for device in fets for net in device.channel if inner(net)}

    def root(net):
        while parent[net] != net:
            parent[net] = parent[parent[net]]
            net = parent[net]
        return net

    for device in fets:
        if device.drain in parent and device.source in parent:
            parent[root(device.drain)] = root(device.source)
    groups = defaultdict(set)
    for net in parent:
        groups[root(net)].add(net)

    # keep groups with one top besides the rail
    internal = {}
    for group in groups.values():
        neighbours = {device.other(net) for net in group for device in touching[net]} - group
        tops = neighbours - {rail}
        if rail in neighbours and len(tops) == 1:
            top = tops.pop()
            if top not in SUPPLIES:
                internal.update((net, top) for net in group)

    members = {}
    for device in fets:
        drain, source = device.channel
        if rail in (drain, source):
            other = device.other(rail)
            if other in internal:
                members[device.name] = internal[other]
            elif other not in SUPPLIES:
                members[device.name] = other
        elif drain in internal or source in internal:
            members[device.name] = internal.get(drain) or internal.get(source)
    return _Stacks(internal, members)


def _reach(seeds, kinds, touching):
    """Nets joined to the seeds by chains of channels of the given kinds, never through a supply."""
    reached = set(seeds)
    frontier = list(seeds)
    while frontier:
        net = frontier.pop()
        for device in touching[net]:
            if device.kind not in kinds:
                continue
            other = device.other(net)
            if other not in reached and other not in SUPPLIES:
                reached.add(other)
                frontier.append(other)
    return reached


@dataclass
class _Classes:
    touching: dict
    gated: dict
    stacks: dict
    restored: set
    signals: list
    undriven: list
    reduced: list


def _classify(subckt, inputs):
    """Sort the signal nets of one subcircuit into undriven and reduced-swing (net, kind) pairs."""
    inputs = set(inputs)
    stray = sorted(inputs - set(subckt.ports))
    if stray:
        raise ValueError(f"{subckt.name}: inputs {', '.join(stray)} are not ports")
    special = sorted(inputs & (set(SUPPLIES) | set(BODIES.values())))
    if special:
        raise ValueError(f"{subckt.name}: {', '.join(special)} cannot be inputs")

    touching = defaultdict(list)
    gated = defaultdict(list)
    for device in subckt.devices:
        gated[device.gate].append(device)
        for net in device.channel:
            touching[net].append(device)
    stacks = {kind: _stacks(subckt, kind, touching, gated) for kind in ("n", "p")}
    restored = stacks["n"].tops & stacks["p"].tops
    rises = _reach({"VPWR"} | inputs, {"n", "p"}, touching)
    falls = _reach({"VGND"} | inputs, {"n", "p"}, touching)
    full = {"n": _reach({"VPWR"} | inputs, {"p"}, touching),
            "p": _reach({"VGND"} | inputs, {"n"}, touching)}

    # classify every signal net that is not an input
    signals = sorted(subckt.nets() - set(SUPPLIES) - set(BODIES.values()) - inputs)
    undriven = []
    reduced = []
    for net in signals:
        if net not in rises and net not in falls:
            undriven.append(net)
            continue
        for kind, moves in (("n", rises), ("p", falls)):
            # kind is the device that sets the reduced level: nfets pull up to high, pfets down to low
            if net in moves and net not in full[kind] and net not in stacks[kind].internal:
                reduced.append((net, kind))
    return _Classes(touching, gated, stacks, restored, signals, undriven, reduced)


@dataclass(frozen=True)
class SwingNets:
    """Nets whose levels the swing bench measures inside one subcircuit."""
    reduced: tuple
    gates: tuple

    @property
    def inner(self):
        return tuple(sorted({net for net, _ in self.reduced} | set(self.gates)))


def swing_nets(subckt, inputs):
    """Reduced-swing (net, sense) pairs, sense "high" or "low", and the internal nets that drive a gate."""
    classes = _classify(subckt, inputs)
    reduced = tuple((net, SENSES[kind]) for net, kind in classes.reduced)
    ports = set(subckt.ports)
    gates = tuple(net for net in classes.signals if classes.gated[net] and net not in ports)
    return SwingNets(reduced, gates)


def violations(subckt, inputs):
    """Reduced-swing rule violations of one subcircuit; inputs are its input port names."""
    inputs = set(inputs)
    classes = _classify(subckt, inputs)
    touching, gated, stacks, restored = classes.touching, classes.gated, classes.stacks, classes.restored

    found = set()

    def report(net, device, text):
        found.add(Violation(subckt.name, net, device, text))

    # report undriven nets
    for net in classes.undriven:
        report(net, "", f"{net} is undriven: no channel joins it to a supply or an input")

    # check each reduced-swing net
    for net, kind in classes.reduced:
        stack = stacks[kind]
        label = f"{net} is reduced-swing {SENSES[kind]}"
        if not re.match(r"[A-Za-z]", net):
            report(net, "", f"{label} and needs a real name")
        if net in subckt.ports:
            report(net, "", f"{label} and is a port")
        for device in gated[net]:
            if device.kind != kind or device.name not in stack.members:
                report(net, device.name,
                       f"{label} and drives the gate of {device.name}, which is not in a {STACKS[kind]} stack")
        for device in touching[net]:
            other = device.other(net)
            if stack.members.get(device.name) == net:
                continue
            if device.kind == kind and (other == FAR_RAILS[kind] or other in inputs or other in restored):
                continue
            report(net, device.name,
                   f"{label} and is a source or drain of pass device {device.name} (other side {other})")
    return sorted(found)
