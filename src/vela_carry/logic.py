# ============================================================================
# logic.py    Liberty boolean expressions, read and rewritten
# ============================================================================

import re
from dataclasses import dataclass

TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([!&|^()'*+])|(\S))")

# Liberty binds ! tightest, then ^, then &, then |
BINARY = {"|": ("or", 1), "+": ("or", 1), "&": ("and", 2), "*": ("and", 2), "^": ("xor", 3)}


class ExpressionError(Exception):
    pass


@dataclass(frozen=True)
class Node:
    kind:     str           # pin, not, and, or, xor
    name:     str = ""
    operands: tuple = ()


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def tokens(text):
    position = 0
    found = []
    text = text.rstrip()
    while position < len(text):
        match = TOKEN.match(text, position)
        if match.group(3):
            raise ExpressionError(f"'{text}': unexpected character '{match.group(3)}'")
        found.append(match.group(1) or match.group(2))
        position = match.end()
    return found


def parse(text):
    items = tokens(text)
    if not items:
        raise ExpressionError("empty expression")
    node, position = parse_binary(items, 0, 1, text)
    if position != len(items):
        raise ExpressionError(f"'{text}': unexpected '{items[position]}'")
    return node


def parse_binary(items, position, level, text):
    if level > 3:
        return parse_unary(items, position, text)
    left, position = parse_binary(items, position, level + 1, text)
    while position < len(items) and items[position] in BINARY and BINARY[items[position]][1] == level:
        kind = BINARY[items[position]][0]
        right, position = parse_binary(items, position + 1, level + 1, text)
        left = Node(kind, operands=(left, right))
    return left, position


def parse_unary(items, position, text):
    if position >= len(items):
        raise ExpressionError(f"'{text}': ends where an operand is expected")
    item = items[position]
    if item == "!":
        operand, position = parse_unary(items, position + 1, text)
        node = Node("not", operands=(operand,))
    elif item == "(":
        node, position = parse_binary(items, position + 1, 1, text)
        if position >= len(items) or items[position] != ")":
            raise ExpressionError(f"'{text}': a parenthesis is not closed")
        position += 1
    elif item[0].isalpha() or item[0] == "_":
        node = Node("pin", name=item)
        position += 1
    else:
        raise ExpressionError(f"'{text}': unexpected '{item}'")

    # Postfix complement
    while position < len(items) and items[position] == "'":
        node = Node("not", operands=(node,))
        position += 1
    return node, position


# ----------------------------------------------------------------------------
# Use
# ----------------------------------------------------------------------------

def pins(node):
    if node.kind == "pin":
        return {node.name}
    return set().union(*(pins(operand) for operand in node.operands))


def evaluate(node, values):
    if node.kind == "pin":
        if node.name not in values:
            raise ExpressionError(f"pin {node.name} has no value")
        return bool(values[node.name])
    results = [evaluate(operand, values) for operand in node.operands]
    if node.kind == "not":
        return not results[0]
    if node.kind == "and":
        return results[0] and results[1]
    if node.kind == "or":
        return results[0] or results[1]
    return results[0] != results[1]


VERILOG = {"and": "&", "or": "|", "xor": "^"}


def verilog(node):
    """The expression in Verilog, fully bracketed, since Verilog ranks ^ below &"""
    if node.kind == "pin":
        return node.name
    if node.kind == "not":
        operand = node.operands[0]
        inner = verilog(operand)
        return f"~{inner}" if operand.kind != "not" else f"~({inner})"
    left, right = (verilog(operand) for operand in node.operands)
    return f"({left} {VERILOG[node.kind]} {right})"


def state_condition(values):
    """Liberty `when` text of one input state, in the order given"""
    return "&".join(name if value else f"!{name}" for name, value in values.items())


def state_sdf(values):
    return " && ".join(f"{name} == 1'b{int(bool(value))}" for name, value in values.items())
