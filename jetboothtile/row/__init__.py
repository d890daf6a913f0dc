"""Booth partial-product row"""

from dataclasses import dataclass

from ..char import characterise
from ..cells import bsel

# a BOOTH8X8 row: BSEL j takes a_j and a_j-1 for j = 0 to 8, with a_-1 = 0 and a_8 = a_7
BITS = 8
SELECTS = BITS + 1
INPUTS = ["B2", "B1", "B0"] + [f"A{bit}" for bit in range(BITS)]
OUTPUTS = [f"PP{column}" for column in range(SELECTS)] + ["CORR"]
SELECT_LINES = ["NEG", "X", "X2", "Z", "ZN"]

# the datasheets' table point
SLEW_NS = characterise.SLEWS[2]
LOAD_FF = bsel.LOADS[3] * 1000

# A patterns under which every ordered pair of digits moves every PP that the pair can move: all low
# and all high give equal neighbours, alternating bits unequal ones. Adding 0xAA moves each such PP
# both ways, in half as many steps again.
DIGIT_PATTERNS = (0x00, 0xFF, 0x55)
BOTH_WAYS_PATTERNS = (0x00, 0xFF, 0x55, 0xAA)

# A at a fixed digit: every bit both ways with its neighbours alike, then once against them
A_WALK = (0x00, 0xFF, 0x00, 0x55, 0xAA)


class RowError(ValueError):
    """A row, sequence or figure that the row bench cannot use."""


def encode(code):
    """NEG, X, X2, Z and ZN of the Booth encoder for B2 B1 B0 given as a 3-bit number."""
    if not isinstance(code, int) or not 0 <= code < 8:
        raise RowError(f"digit code {code!r} is not a 3-bit number")
    b2, b1, b0 = code >> 2 & 1, code >> 1 & 1, code & 1
    z = int(not b2 == b1 == b0)
    return {"NEG": b2, "X": b1 ^ b0, "X2": int((b2, b1, b0) in ((1, 0, 0), (0, 1, 1))), "Z": z, "ZN": 1 - z}


def digit(code):
    """The signed Booth digit -2 b2i+1 + b2i + b2i-1."""
    encode(code)
    return -2 * (code >> 2 & 1) + (code >> 1 & 1) + (code & 1)


def a_bit(value, bit):
    """a_bit of an 8-bit A, with a_-1 = 0 and a_8 = a_7."""
    if bit < 0:
        return 0
    return value >> min(bit, BITS - 1) & 1


def levels(code, value):
    """PP0 to PP8 and CORR of the row, as BSEL's function gives them."""
    if not isinstance(value, int) or not 0 <= value < 2 ** BITS:
        raise RowError(f"A value {value!r} is not an 8-bit number")
    select = encode(code)
    result = {}
    for column in range(SELECTS):
        chosen = select["X"] & a_bit(value, column) | select["X2"] & a_bit(value, column - 1)
        result[f"PP{column}"] = select["Z"] & (chosen ^ select["NEG"])
    result["CORR"] = select["Z"] & select["NEG"]
    return result


def product(code, value):
    """The row's PP as a signed 9-bit number plus CORR, which is digit times signed A."""
    bits = levels(code, value)
    row = sum(bits[f"PP{column}"] << column for column in range(SELECTS))
    if row >> (SELECTS - 1):
        row -= 2 ** SELECTS
    return row + bits["CORR"]


def signed(value):
    return value - 2 ** BITS if value >> (BITS - 1) else value


@dataclass(frozen=True)
class State:
    """Inputs held during one step: the digit code and A."""

    code: int
    value: int

    def inputs(self):
        bits = {"B2": self.code >> 2 & 1, "B1": self.code >> 1 & 1, "B0": self.code & 1}
        bits.update({f"A{bit}": self.value >> bit & 1 for bit in range(BITS)})
        return bits


def moves(first, second, value):
    """(output, rising) of every output that moves when the code steps from first to second under A = value."""
    before, after = levels(first, value), levels(second, value)
    return {(output, bool(after[output])) for output in OUTPUTS if before[output] != after[output]}


def movable(first, second):
    """(output, rising) that the code step moves under some A."""
    found = set()
    for value in range(2 ** BITS):
        found |= moves(first, second, value)
    return found


def edges(found, both_ways):
    """The moves themselves, or only the outputs that move."""
    return set(found) if both_ways else {output for output, _ in found}


def digit_walk(patterns=DIGIT_PATTERNS, start=0, both_ways=False):
    """Digit steps that move every output that each ordered pair of codes can move, both ways if asked.

    The patterns are taken in turn. Under each, the walk takes every step that covers an edge that no
    later pattern covers, first from the current code, and hops straight to a code that has such a
    step when none leaves the current code. A hop is a step like any other. Then every ordered pair
    not yet taken is taken under the last pattern.
    """
    pairs = [(first, second) for first in range(8) for second in range(8) if first != second]
    wanted = {pair: edges(movable(*pair), both_ways) for pair in pairs}
    offered = {(pair, value): edges(moves(*pair, value), both_ways) for pair in pairs for value in patterns}
    for pair in pairs:
        left = wanted[pair] - set().union(*(offered[pair, value] for value in patterns))
        if left:
            raise RowError(f"no pattern moves {sorted(left)[0]} for the codes {pair[0]:03b} to {pair[1]:03b}")
    missing = {pair: set(wanted[pair]) for pair in pairs}
    untaken = set(pairs)
    node = start
    states = []

    def take(pair, value):
        nonlocal node
        missing[pair] -= offered[pair, value]
        untaken.discard(pair)
        node = pair[1]
        states.append(State(node, value))

    for position, value in enumerate(patterns):
        later = patterns[position + 1:]

        def needed(pair):
            return bool(missing[pair] & offered[pair, value]
                        - set().union(set(), *(offered[pair, other] for other in later)))

        def waiting(code):
            return sum(1 for pair in pairs if pair[0] == code and needed(pair))

        while any(needed(pair) for pair in pairs):
            useful = sorted((pair for pair in pairs if pair[0] == node and (needed(pair) or waiting(pair[1]))),
                            key=lambda pair: (not needed(pair), -waiting(pair[1]), pair[1]))
            if useful:
                take(useful[0], value)
            else:
                take((node, min((code for code in range(8) if waiting(code)), key=lambda code: (-waiting(code), code))),
                     value)

    # pairs that move nothing still step once
    while untaken:
        ahead = sorted(pair for pair in untaken if pair[0] == node)
        take(ahead[0] if ahead else (node, min(pair[0] for pair in untaken)), patterns[-1])
    return states


def sequence(patterns=DIGIT_PATTERNS, walk=A_WALK, both_ways=False):
    """States of the bench in order, the first held from the start.

    The digit walks through every ordered pair of codes, A stepping between patterns. Then, for each
    code of a non-zero digit, the digit steps to it and A walks through its own steps.
    """
    states = [State(0, patterns[0])]
    for state in digit_walk(patterns, both_ways=both_ways):
        if state.value != states[-1].value:
            states.append(State(states[-1].code, state.value))
        states.append(state)
    for code in range(8):
        if digit(code) == 0:
            continue
        if states[-1].code != code:
            states.append(State(code, states[-1].value))
        for value in walk:
            if states[-1].value != value:
                states.append(State(code, value))
    return states


def step_kind(before, after):
    """B for a step of the digit alone, A for a step of A alone."""
    if before.code != after.code and before.value == after.value:
        return "B"
    if before.code == after.code and before.value != after.value:
        return "A"
    raise RowError(f"step from {before} to {after} moves {'both' if before != after else 'neither'} B and A")


def uncovered(states, both_ways=False):
    """(from code, to code, move) that some A gives but no digit step of the states does.

    A move is an output, or with both_ways an output and its direction.
    """
    taken = {}
    for before, after in zip(states, states[1:]):
        if before.code != after.code:
            taken.setdefault((before.code, after.code), set()).update(
                edges(moves(before.code, after.code, after.value), both_ways))
    return sorted((first, second, move) for first in range(8) for second in range(8) if first != second
                  for move in edges(movable(first, second), both_ways) - taken.get((first, second), set()))


def untaken(states):
    """Ordered pairs of codes that no digit step of the states takes."""
    taken = {(before.code, after.code) for before, after in zip(states, states[1:])}
    return sorted((first, second) for first in range(8) for second in range(8)
                  if first != second and (first, second) not in taken)
