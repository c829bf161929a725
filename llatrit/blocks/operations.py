"""The operations of the periphery's benches: the decoder's address steps, the literals' trits and the select
driver's phases. The decks are written from them and their readings judged against them, so that the two cannot
drift apart."""

import dataclasses


@dataclasses.dataclass(frozen=True)
class Step:
    """One address of the decoder bench: the time its inputs start to move and the time it is judged."""
    start: float
    judged: float


@dataclasses.dataclass(frozen=True)
class Phase:
    """One operation of the select bench: its strobe's rising edge, the time its levels are judged, and the
    targets of SEL and SELB as shares of the supply."""
    name: str
    start: float
    judged: float
    sel: float
    selb: float


ADDRESSES = [(a0, a1) for a0 in (-1, 0, 1) for a1 in (-1, 0, 1)]
EDGE = 0.2e-9  # every input's rise and fall
DECODER_STEP = 5e-9
# an address is judged this long before the next one starts
JUDGE_BEFORE = 0.1e-9


def both_moves(start):
    """Every change of address that moves both trits, once each, as one walk from start: an Euler circuit of the
    graph whose edges are those changes (each address has four in and four out), found by Hierholzer's method
    with the lowest next address first, so that the walk is fixed."""
    edges = {address: sorted(other for other in ADDRESSES if other[0] != address[0] and other[1] != address[1])
             for address in ADDRESSES}
    stack, walk = [start], []
    while stack:
        here = stack[-1]
        if edges[here]:
            stack.append(edges[here].pop(0))
        else:
            walk.append(stack.pop())
    return walk[::-1][1:]


def decoder_addresses():
    """All nine addresses in turn, then every change of address that moves both trits."""
    return ADDRESSES + both_moves(ADDRESSES[-1])


def decoder_steps():
    return [Step(index * DECODER_STEP, (index + 1) * DECODER_STEP - JUDGE_BEFORE)
            for index in range(len(decoder_addresses()))]


# literals

# T through every change between the three levels: -1, 0, +1, -1, +1, 0, -1
LITERAL_TRITS = (-1, 0, 1, -1, 1, 0, -1)
LITERAL_STEP = 5e-9


def literal_steps():
    return [Step(index * LITERAL_STEP, (index + 1) * LITERAL_STEP - JUDGE_BEFORE)
            for index in range(len(LITERAL_TRITS))]


SELECT_STROBE = 10e-9
# (name, R, RD, WR, strobe start) of each operation; SEL and SELB targets as shares of the supply
SELECT_OPERATIONS = (
    ("read", 1, 1, 0, 3e-9, 0.5, 0.5),
    ("write", 1, 0, 1, 16e-9, 1.0, 0.0),
    ("reread", 1, 1, 0, 29e-9, 0.5, 0.5),
    ("both", 1, 1, 1, 42e-9, 0.0, 1.0),
    ("unselected_read", 0, 1, 0, 55e-9, 0.0, 1.0),
    ("unselected_write", 0, 0, 1, 68e-9, 0.0, 1.0),
)
SELECT_END = 81e-9
ROW_FALLS = 53e-9


def select_phases():
    """The idle start, each operation judged at the end of its strobe, and the idle after each."""
    phases = [Phase("idle", 0.0, 2.9e-9, 0.0, 1.0)]
    for name, _, _, _, start, sel, selb in SELECT_OPERATIONS:
        phases.append(Phase(name, start, start + SELECT_STROBE - JUDGE_BEFORE, sel, selb))
        after = start + SELECT_STROBE
        phases.append(Phase(f"after_{name}", after, after + 2.9e-9, 0.0, 1.0))
    return phases


