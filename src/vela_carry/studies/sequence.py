# ============================================================================
# sequence.py    Input walks over every ordered change
# ============================================================================

import itertools


class SequenceError(Exception):
    pass


# ----------------------------------------------------------------------------
# Vectors
# ----------------------------------------------------------------------------

def vectors(width):
    """Every input vector of a cell with width inputs, first pin leftmost"""
    if width < 1:
        raise SequenceError(f"a cell needs at least one input, not {width}")
    return ["".join(bits) for bits in itertools.product("01", repeat=width)]


def levels(vector, inputs):
    """Pin-to-bit mapping of one vector, refusing one that the cell cannot take"""
    if len(vector) != len(inputs) or set(vector) - set("01"):
        raise SequenceError(f"vector '{vector}' is not a value of the {len(inputs)} inputs "
                            f"{', '.join(inputs)}")
    return {pin: int(bit) for pin, bit in zip(inputs, vector)}


# ----------------------------------------------------------------------------
# Walk
# ----------------------------------------------------------------------------

def walk(width):
    """Euler circuit from the all-zero vector through every ordered change once

    Hierholzer's method on the complete directed graph. Each vertex keeps its
    unused successors in ascending order, so the walk is the same on every run.
    """
    nodes = vectors(width)
    unused = {node: [other for other in nodes if other != node] for node in nodes}
    stack = [nodes[0]]
    circuit = []
    while stack:
        node = stack[-1]
        if unused[node]:
            stack.append(unused[node].pop(0))
        else:
            circuit.append(stack.pop())
    circuit.reverse()
    check(circuit, width)
    return circuit


def check(walked, width):
    """Refuse a walk that misses an ordered change or makes one twice"""
    nodes = vectors(width)
    for vector in walked:
        if vector not in nodes:
            raise SequenceError(f"vector '{vector}' is not one of the {len(nodes)} vectors "
                                f"of {width} inputs")
    if not walked or walked[0] != nodes[0]:
        raise SequenceError(f"the walk must start at {nodes[0]}")

    wanted = {(first, second) for first in nodes for second in nodes if first != second}
    made = list(zip(walked, walked[1:]))
    held = [change for change in made if change[0] == change[1]]
    if held:
        raise SequenceError(f"the walk holds {held[0][0]} for two steps")
    repeated = sorted({change for change in made if made.count(change) > 1})
    if repeated:
        raise SequenceError(f"the walk makes {repeated[0][0]} to {repeated[0][1]} more than once")
    missing = sorted(wanted - set(made))
    if missing:
        raise SequenceError(f"the walk never makes {len(missing)} of the {len(wanted)} ordered "
                            f"changes, {missing[0][0]} to {missing[0][1]} first")
