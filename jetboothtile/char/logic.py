"""Liberty functions and timing arcs"""

import itertools
import re
from dataclasses import dataclass

TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([01])|(.))")


class LogicError(ValueError):
    """An expression or a cell description that cannot be used."""


def parse(text):
    """Parse a Liberty function into a nested tuple tree.

    Accepts names, 0 and 1, parentheses, ! and a trailing ' for negation, & * or a space for and,
    | or + for or, and ^ for exclusive or, with Liberty's precedence (negation, exclusive or, and, or).
    """
    tokens = []
    for match in TOKEN.finditer(text):
        name, constant, symbol = match.groups()
        if name:
            tokens.append(("name", name))
        elif constant:
            tokens.append(("const", int(constant)))
        elif symbol and not symbol.isspace():
            tokens.append(("op", symbol))
    if not tokens:
        raise LogicError(f"empty expression '{text}'")
    position = 0

    def peek():
        return tokens[position] if position < len(tokens) else (None, None)

    def take(kind=None, value=None):
        nonlocal position
        token = peek()
        if token[0] is None or (kind and token[0] != kind) or (value and token[1] != value):
            raise LogicError(f"cannot parse '{text}' at token {position + 1}")
        position += 1
        return token

    def primary():
        kind, value = peek()
        if kind == "op" and value == "!":
            take()
            return ("not", primary())
        if kind == "op" and value == "(":
            take()
            inner = either()
            take("op", ")")
            node = inner
        elif kind == "name":
            take()
            node = ("var", value)
        elif kind == "const":
            take()
            node = ("const", value)
        else:
            raise LogicError(f"cannot parse '{text}' at token {position + 1}")
        while peek() == ("op", "'"):
            take()
            node = ("not", node)
        return node

    def starts_operand(token):
        return token[0] in ("name", "const") or token in (("op", "("), ("op", "!"))

    def exclusive():
        node = primary()
        while peek() == ("op", "^"):
            take()
            node = ("xor", node, primary())
        return node

    # a space between two operands is an and, as in Liberty
    def conjunction():
        node = exclusive()
        while (peek()[0] == "op" and peek()[1] in "&*") or starts_operand(peek()):
            if peek()[0] == "op" and peek()[1] in "&*":
                take()
            node = ("and", node, exclusive())
        return node

    def either():
        node = conjunction()
        while peek()[0] == "op" and peek()[1] in "|+":
            take()
            node = ("or", node, conjunction())
        return node

    tree = either()
    if position != len(tokens):
        raise LogicError(f"cannot parse '{text}' at token {position + 1}")
    return tree


def names(tree):
    if tree[0] == "var":
        return {tree[1]}
    if tree[0] == "const":
        return set()
    return set().union(*(names(branch) for branch in tree[1:]))


def evaluate(tree, values):
    kind = tree[0]
    if kind == "var":
        if tree[1] not in values:
            raise LogicError(f"no value for {tree[1]}")
        return int(bool(values[tree[1]]))
    if kind == "const":
        return tree[1]
    if kind == "not":
        return 1 - evaluate(tree[1], values)
    left, right = evaluate(tree[1], values), evaluate(tree[2], values)
    return {"and": left & right, "or": left | right, "xor": left ^ right}[kind]


def when(values, order):
    """A Liberty condition naming every pin of order, such as A&!B."""
    return "&".join(name if values[name] else f"!{name}" for name in order)


@dataclass(frozen=True)
class Arc:
    """One timing arc: an input, an output, a sense and the side states that give it.

    partners holds, for each side state in order, the pins that step with the pin from it. It is empty
    when the pin steps alone from every state.
    """

    pin: str
    output: str
    sense: str
    states: tuple
    partners: tuple = ()

    def __post_init__(self):
        if self.partners and len(self.partners) != len(self.states):
            raise LogicError(f"{self.key}: {len(self.partners)} partner sets for {len(self.states)} side states")

    @property
    def key(self):
        return f"{self.pin}->{self.output} {self.sense}"

    def partners_of(self, state):
        """Pins that step with the pin from one of the arc's side states."""
        if not self.partners:
            return ()
        return self.partners[self.states.index(state)]


class CellLogic:
    """The functions of one cell over its input pins, limited to the legal states."""

    def __init__(self, name, inputs, functions, legal=None):
        self.name = name
        self.inputs = list(inputs)
        if not self.inputs:
            raise LogicError(f"{name}: no input pins")
        if not functions:
            raise LogicError(f"{name}: no output functions")
        self.functions = dict(functions)
        self.trees = {output: parse(text) for output, text in self.functions.items()}
        for output, tree in self.trees.items():
            stray = names(tree) - set(self.inputs)
            if stray:
                raise LogicError(f"{name}: function of {output} names {', '.join(sorted(stray))}, which are not inputs")
        self.legal_text = legal
        self.legal_tree = parse(legal) if legal else None
        if self.legal_tree is not None:
            stray = names(self.legal_tree) - set(self.inputs)
            if stray:
                raise LogicError(f"{name}: legal expression names {', '.join(sorted(stray))}, which are not inputs")
        if not self.states():
            raise LogicError(f"{name}: no input state is legal")

    def states(self):
        """Every legal input state, as dictionaries, in binary order of the inputs."""
        found = []
        for bits in itertools.product((0, 1), repeat=len(self.inputs)):
            values = dict(zip(self.inputs, bits))
            if self.legal_tree is None or evaluate(self.legal_tree, values):
                found.append(values)
        return found

    def output(self, name, values):
        return evaluate(self.trees[name], values)

    def is_legal(self, values):
        return self.legal_tree is None or bool(evaluate(self.legal_tree, values))

    def step(self, pin, side):
        """The step of pin from a side state: its two legal end states and the pins that move with it.

        The pin steps alone where both ends are legal. Otherwise one partner steps with it, from its
        side value to the complement as the pin rises, where neither may move alone at either end.
        None where neither step joins two legal states.
        """
        side = dict(side)
        low, high = dict(side, **{pin: 0}), dict(side, **{pin: 1})
        if not self.is_legal(low):
            return None
        if self.is_legal(high):
            return low, high, ()
        # find the one input that may move only together with the pin
        partners = [name for name in self.inputs if name != pin and name in side
                    and self.is_legal(flipped(high, name)) and not self.is_legal(flipped(low, name))]
        if len(partners) > 1:
            raise LogicError(f"{self.name}: a step of {pin} from {side} can take {' or '.join(partners)} with it")
        if not partners:
            return None
        return low, flipped(high, partners[0]), tuple(partners)

    def arcs(self):
        """Timing arcs with the side states that sensitise them, both ends legal.

        A side state gives an arc when the pin's step from it, alone or with a partner, moves the
        output. The sense is positive where the output follows the pin and negative where it opposes it.
        """
        found = []
        for output in self.functions:
            for pin in self.inputs:
                by_sense = {"positive_unate": [], "negative_unate": []}
                others = [name for name in self.inputs if name != pin]
                for bits in itertools.product((0, 1), repeat=len(others)):
                    side = dict(zip(others, bits))
                    step = self.step(pin, side)
                    if step is None:
                        continue
                    low, high, partners = step
                    before, after = self.output(output, low), self.output(output, high)
                    if before == after:
                        continue
                    by_sense["positive_unate" if after else "negative_unate"].append(
                        (tuple(sorted(side.items())), partners))
                for sense, found_states in by_sense.items():
                    if not found_states:
                        continue
                    states = tuple(state for state, _ in found_states)
                    partners = tuple(moving for _, moving in found_states)
                    found.append(Arc(pin, output, sense, states, partners if any(partners) else ()))
        return found

    def check_every_pin_has_an_arc(self):
        arcs = self.arcs()
        for pin in self.inputs:
            if not any(arc.pin == pin for arc in arcs):
                raise LogicError(f"{self.name}: input {pin} has no arc to any output in a legal step of it alone "
                                 "or with one partner")
        return arcs


def flipped(values, name):
    return dict(values, **{name: 1 - values[name]})
