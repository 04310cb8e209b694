# ============================================================================
# test_logic.py    Tests of the Liberty boolean expression reader
# ============================================================================

import itertools
import subprocess

import pytest

from vela_carry import logic
from vela_carry.functions import OWN as FUNCTIONS
from vela_carry.logic import ExpressionError, evaluate, parse, pins, verilog

# ----------------------------------------------------------------------------
# Truth tables
# ----------------------------------------------------------------------------
# Rows run in binary order of the inputs, the first input being the high bit.

MAJORITY = (
    # A  B  C       X
    ((0, 0, 0),    (0,)),
    ((0, 0, 1),    (0,)),
    ((0, 1, 0),    (0,)),
    ((0, 1, 1),    (1,)),
    ((1, 0, 0),    (0,)),
    ((1, 0, 1),    (1,)),
    ((1, 1, 0),    (1,)),
    ((1, 1, 1),    (1,)),
)

HALF_ADDER = (
    # A  B          S  CO
    ((0, 0),       (0, 0)),
    ((0, 1),       (1, 0)),
    ((1, 0),       (1, 0)),
    ((1, 1),       (0, 1)),
)

FULL_ADDER = (
    # A  B  CI      S  CO
    ((0, 0, 0),    (0, 0)),
    ((0, 0, 1),    (1, 0)),
    ((0, 1, 0),    (1, 0)),
    ((0, 1, 1),    (0, 1)),
    ((1, 0, 0),    (1, 0)),
    ((1, 0, 1),    (0, 1)),
    ((1, 1, 0),    (0, 1)),
    ((1, 1, 1),    (1, 1)),
)

TRUTH = {
    "vc_maj3_x1":      (("A", "B", "C"),  ("X",),      MAJORITY),
    "vc_ha_x1":        (("A", "B"),       ("S", "CO"), HALF_ADDER),
    "vc_fa_mirror_x1": (("A", "B", "CI"), ("S", "CO"), FULL_ADDER),
    "vc_fa_mirror_ts": (("A", "B", "CI"), ("S", "CO"), FULL_ADDER),
}


def states(names):
    for bits in itertools.product((0, 1), repeat=len(names)):
        yield dict(zip(names, bits))


def python_value(verilog_text, values):
    """Verilog ~ & ^ | on 0 and 1, evaluated as Python int operators"""
    # Python ranks the four operators as Verilog does. The final mask keeps
    # bit 0, since ~ on a Python int gives a negative number.
    return eval(verilog_text, {"__builtins__": {}}, dict(values)) & 1


def truth_of(text, names):
    node = parse(text)
    return [int(evaluate(node, values)) for values in states(names)]


# ----------------------------------------------------------------------------
# Precedence
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("text, bracketed", [
    ("A|B&C",     "A|(B&C)"),
    ("A&B^C",     "A&(B^C)"),
    ("A^B&C",     "(A^B)&C"),
    ("A|B&C^D",   "A|(B&(C^D))"),
    ("!A^B",      "(!A)^B"),
    ("!A&B",      "(!A)&B"),
    ("A+B*C",     "A|(B&C)"),
    ("A&B&C",     "(A&B)&C"),
])
def test_liberty_precedence(text, bracketed):
    assert parse(text) == parse(bracketed)


def test_xor_binds_tighter_than_and():
    assert truth_of("A^B&C", "ABC") == truth_of("(A^B)&C", "ABC")
    assert truth_of("A^B&C", "ABC") != truth_of("A^(B&C)", "ABC")


# ----------------------------------------------------------------------------
# Postfix complement
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("text, prefixed", [
    ("A'",        "!A"),
    ("(A&B)'",    "!(A&B)"),
    ("A&B'",      "A&!B"),
    ("A'^B",      "!A^B"),
    ("A''",       "!!A"),
])
def test_postfix_complement(text, prefixed):
    assert parse(text) == parse(prefixed)


def test_postfix_complement_values():
    assert truth_of("A'", "A") == [1, 0]
    assert truth_of("(A|B)'", "AB") == [1, 0, 0, 0]


# ----------------------------------------------------------------------------
# Cell functions
# ----------------------------------------------------------------------------

def test_truth_tables_cover_every_cell():
    assert set(TRUTH) == set(FUNCTIONS)
    for cell, (inputs, outputs, rows) in TRUTH.items():
        assert set(outputs) == set(FUNCTIONS[cell]), cell
        assert [row[0] for row in rows] == list(itertools.product((0, 1), repeat=len(inputs))), cell


@pytest.mark.parametrize("cell", sorted(TRUTH))
def test_function_pins(cell):
    inputs, outputs, _ = TRUTH[cell]
    for output in outputs:
        assert pins(parse(FUNCTIONS[cell][output])) == set(inputs)


@pytest.mark.parametrize("cell", sorted(TRUTH))
def test_function_truth_table(cell):
    inputs, outputs, rows = TRUTH[cell]
    for bits, expected in rows:
        values = dict(zip(inputs, bits))
        found = tuple(int(evaluate(parse(FUNCTIONS[cell][output]), values)) for output in outputs)
        assert found == expected, f"{cell} at {values}"


@pytest.mark.parametrize("cell", sorted(TRUTH))
def test_verilog_rewrite_truth_table(cell):
    inputs, outputs, rows = TRUTH[cell]
    for bits, expected in rows:
        values = dict(zip(inputs, bits))
        found = tuple(python_value(verilog(parse(FUNCTIONS[cell][output])), values) for output in outputs)
        assert found == expected, f"{cell} at {values}"


@pytest.mark.parametrize("text", ["A^B&C", "A&B^C", "!A^B|C&D", "(A|B)'^C", "A^B^C&!D"])
def test_verilog_rewrite_keeps_liberty_order(text):
    node = parse(text)
    for values in states("ABCD"):
        assert python_value(verilog(node), values) == int(evaluate(node, values)), values


def test_unbracketed_text_differs_in_verilog():
    # Without brackets Verilog would read A^B&C as A^(B&C)
    values = {"A": 1, "B": 1, "C": 0}
    assert int(evaluate(parse("A^B&C"), values)) == 0
    assert python_value("A^B&C", values) == 1
    assert python_value(verilog(parse("A^B&C")), values) == 0


def test_double_complement_compiles(tmp_path):
    source = tmp_path / "double.v"
    source.write_text("module double (Y, A);\n"
                      "    input A;\n"
                      "    output Y;\n"
                      f"    assign Y = {verilog(parse('!(!A)'))};\n"
                      "endmodule\n")
    compiled = subprocess.run(["iverilog", "-o", str(tmp_path / "double.vvp"), str(source)],
                              capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stderr


# ----------------------------------------------------------------------------
# Input states
# ----------------------------------------------------------------------------

def test_state_condition():
    values = {"A": 1, "B": 0, "CI": 1}
    text = logic.state_condition(values)
    assert text == "A&!B&CI"
    held = [state for state in states(("A", "B", "CI")) if evaluate(parse(text), state)]
    assert held == [values]


def test_state_sdf():
    assert logic.state_sdf({"A": 1, "B": 0}) == "A == 1'b1 && B == 1'b0"
    assert logic.state_sdf({"CI": True}) == "CI == 1'b1"


# ----------------------------------------------------------------------------
# Garbled expressions
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("text", [
    "",
    "   ",
    "A & $B",
    "A-B",
    "(A&B",
    "((A|B)&C",
    "A&",
    "A|B^",
    "!",
    "A)",
    "A B",
    "&A",
])
def test_garbled_expression_fails(text):
    with pytest.raises(ExpressionError):
        parse(text)


def test_pin_without_value_fails():
    node = parse("A&B")
    assert evaluate(node, {"A": 1, "B": 1}) is True
    with pytest.raises(ExpressionError, match="B"):
        evaluate(node, {"A": 1})
