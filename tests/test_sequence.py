# ============================================================================
# test_sequence.py    Tests of the ordered-change walk
# ============================================================================

import itertools

import pytest

from vela_carry.studies import sequence
from vela_carry.studies.sequence import SequenceError


def changes(walk):
    return list(zip(walk, walk[1:]))


# ----------------------------------------------------------------------------
# Walks of the cells
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("width, count", [(3, 56), (2, 12)])
def test_walk_makes_every_ordered_change_once(width, count):
    walk = sequence.walk(width)
    made = changes(walk)
    wanted = list(itertools.permutations(sequence.vectors(width), 2))
    assert len(walk) == count + 1
    assert len(made) == count
    assert sorted(made) == sorted(wanted)
    assert walk[0] == "0" * width


def test_walk_reaches_110_from_010():
    assert ("010", "110") in changes(sequence.walk(3))


def test_walk_repeats():
    assert sequence.walk(3) == sequence.walk(3)


def test_vectors_put_the_first_pin_left():
    assert sequence.vectors(2) == ["00", "01", "10", "11"]
    assert sequence.levels("100", ("A", "B", "CI")) == {"A": 1, "B": 0, "CI": 0}


# ----------------------------------------------------------------------------
# Refused walks
# ----------------------------------------------------------------------------

def test_counting_order_is_refused():
    counting = sequence.vectors(3) + ["000"]
    with pytest.raises(SequenceError, match="never makes 48 of the 56 ordered changes, 000 to 010 first"):
        sequence.check(counting, 3)


def test_one_change_short_is_refused():
    walk = sequence.walk(3)
    with pytest.raises(SequenceError, match="never makes 1 of the 56"):
        sequence.check(walk[:-1], 3)


def test_repeated_change_is_refused():
    walk = sequence.walk(2)
    with pytest.raises(SequenceError, match="more than once"):
        sequence.check(walk + ["01", "00", "01"], 2)


def test_held_vector_is_refused():
    walk = sequence.walk(2)
    with pytest.raises(SequenceError, match="holds 00 for two steps"):
        sequence.check(["00"] + walk, 2)


def test_walk_from_another_vector_is_refused():
    walk = sequence.walk(2)
    with pytest.raises(SequenceError, match="must start at 00"):
        sequence.check(walk[1:] + walk[1:2], 2)


@pytest.mark.parametrize("vector", ["1000", "01", "012", ""])
def test_vector_outside_the_inputs_fails(vector):
    walk = sequence.walk(3)
    with pytest.raises(SequenceError, match=f"vector '{vector}' is not one of the 8 vectors of 3 inputs"):
        sequence.check(walk[:5] + [vector] + walk[5:], 3)


def test_level_of_a_vector_outside_the_inputs_fails():
    with pytest.raises(SequenceError, match=r"vector '0110' is not a value of the 3 inputs A, B, CI"):
        sequence.levels("0110", ("A", "B", "CI"))
    with pytest.raises(SequenceError, match=r"vector '0x1' is not a value"):
        sequence.levels("0x1", ("A", "B", "CI"))


def test_empty_walk_and_no_inputs_fail():
    with pytest.raises(SequenceError, match="must start at 000"):
        sequence.check([], 3)
    with pytest.raises(SequenceError, match="at least one input"):
        sequence.walk(0)
