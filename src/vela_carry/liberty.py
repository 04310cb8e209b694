# ============================================================================
# liberty.py    Reader of Liberty groups, attributes and tables
# ============================================================================

import re
from dataclasses import dataclass, field
from pathlib import Path

COMMENT = re.compile(r"/\*.*?\*/", re.S)
TOKEN   = re.compile(r'\s*(?:("(?:[^"\\]|\\.)*")|([{}();:,])|(\\\n)|([^\s{}();:,"]+))', re.S)


class LibertyError(Exception):
    pass


@dataclass
class Group:
    kind:       str
    names:      tuple
    attributes: dict = field(default_factory=dict)      # simple and complex, name to value or list
    groups:     list = field(default_factory=list)

    @property
    def name(self):
        return self.names[0] if self.names else ""

    def children(self, kind):
        return [group for group in self.groups if group.kind == kind]

    def child(self, kind, name):
        for group in self.groups:
            if group.kind == kind and group.name == name:
                return group
        raise LibertyError(f"{self.kind} ({self.name}) has no {kind} ({name})")

    def text(self, key, default=None):
        if key not in self.attributes:
            if default is not None:
                return default
            raise LibertyError(f"{self.kind} ({self.name}) has no attribute {key}")
        return self.attributes[key]

    def number(self, key):
        value = self.text(key)
        try:
            return float(value)
        except (TypeError, ValueError):
            raise LibertyError(f"{self.kind} ({self.name}): {key} is '{value}', not a number") from None


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def tokens(text):
    # Comments keep their line breaks, so that messages name the right line
    text = text.replace("\r\n", "\n")
    text = COMMENT.sub(lambda comment: " " + "\n" * comment.group().count("\n"), text)
    position = 0
    line = 1
    found = []
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match or match.end() == position:
            if text[position:].strip() == "":
                break
            raise LibertyError(f"line {line}: cannot read '{text[position:position + 20]}'")
        line += text.count("\n", position, match.end())
        position = match.end()
        if match.group(3):
            continue
        quoted, mark, word = match.group(1), match.group(2), match.group(4)
        if quoted is not None:
            found.append(("text", quoted[1:-1], line))
        elif mark is not None:
            found.append((mark, mark, line))
        elif word is not None:
            found.append(("text", word, line))
    return found


def unquote(value):
    return value.replace("\\\n", "").strip()


def parse(text, origin="Liberty text"):
    items = tokens(text)
    position = 0

    def expect(kind):
        nonlocal position
        if position >= len(items):
            raise LibertyError(f"{origin}: ends where '{kind}' is expected")
        if items[position][0] != kind:
            raise LibertyError(f"{origin}: line {items[position][2]}: '{items[position][1]}' "
                               f"where '{kind}' is expected")
        position += 1
        return items[position - 1]

    def statement():
        nonlocal position
        name = expect("text")[1]
        if position < len(items) and items[position][0] == ":":
            position += 1
            value = expect("text")[1]
            if position < len(items) and items[position][0] == ";":
                position += 1
            return "simple", name, unquote(value)
        expect("(")
        values = []
        while position < len(items) and items[position][0] != ")":
            if items[position][0] == ",":
                position += 1
                continue
            values.append(unquote(expect("text")[1]))
        expect(")")
        if position < len(items) and items[position][0] == "{":
            position += 1
            group = Group(name, tuple(values))
            while position < len(items) and items[position][0] != "}":
                kind, key, value = statement()
                if kind == "group":
                    group.groups.append(value)
                else:
                    group.attributes[key] = value
            expect("}")
            return "group", name, group
        if position < len(items) and items[position][0] == ";":
            position += 1
        return "complex", name, values

    kind, _, library = statement()
    if kind != "group" or library.kind != "library":
        raise LibertyError(f"{origin}: does not start with a library group")
    if position != len(items):
        raise LibertyError(f"{origin}: line {items[position][2]}: text after the library group")
    return library


def read(path):
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"Liberty file {path} is missing")
    return parse(path.read_text(errors="replace"), str(path))


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

def numbers(text, origin):
    try:
        return [float(value) for value in text.replace(",", " ").split()]
    except ValueError:
        raise LibertyError(f"{origin}: '{text}' is not a list of numbers") from None


@dataclass(frozen=True)
class Table:
    index_1: tuple
    index_2: tuple
    values:  tuple          # rows by index_1

    def entry(self, first, second):
        """The value at a grid point, which must be on both indices"""
        if first not in self.index_1:
            raise LibertyError(f"{first} is not on index_1 {self.index_1}")
        if second not in self.index_2:
            raise LibertyError(f"{second} is not on index_2 {self.index_2}")
        return self.values[self.index_1.index(first)][self.index_2.index(second)]

    def at(self, first, second):
        """Bilinear value inside the grid; a point past an edge fails"""
        for value, index, name in ((first, self.index_1, "index_1"), (second, self.index_2, "index_2")):
            if not index[0] <= value <= index[-1]:
                raise LibertyError(f"{value} lies outside {name} ({index[0]} to {index[-1]})")
        row = bracket(self.index_1, first)
        column = bracket(self.index_2, second)
        x0, x1 = self.index_1[row], self.index_1[row + 1]
        y0, y1 = self.index_2[column], self.index_2[column + 1]
        u = (first - x0) / (x1 - x0)
        v = (second - y0) / (y1 - y0)
        corner = self.values
        return ((1 - u) * (1 - v) * corner[row][column] + u * (1 - v) * corner[row + 1][column]
                + (1 - u) * v * corner[row][column + 1] + u * v * corner[row + 1][column + 1])

    @property
    def least(self):
        return min(min(row) for row in self.values)

    @property
    def greatest(self):
        return max(max(row) for row in self.values)


def bracket(index, value):
    for position in range(len(index) - 1):
        if value <= index[position + 1]:
            return position
    return len(index) - 2


def table(group, library=None):
    origin = f"{group.kind} ({group.name})"
    template = None
    if library is not None and group.name:
        for kind in ("lu_table_template", "power_lut_template"):
            for candidate in library.children(kind):
                if candidate.name == group.name:
                    template = candidate
    index_1 = group.attributes.get("index_1") or (template.attributes.get("index_1") if template else None)
    index_2 = group.attributes.get("index_2") or (template.attributes.get("index_2") if template else None)
    if index_1 is None or index_2 is None or "values" not in group.attributes:
        raise LibertyError(f"{origin} has no index_1, index_2 or values")
    first = numbers(index_1[0], origin)
    second = numbers(index_2[0], origin)
    rows = [numbers(row, origin) for row in group.attributes["values"]]
    if len(rows) != len(first) or any(len(row) != len(second) for row in rows):
        raise LibertyError(f"{origin}: values are not {len(first)} rows of {len(second)}")
    return Table(tuple(first), tuple(second), tuple(tuple(row) for row in rows))
