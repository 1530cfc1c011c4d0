# Liberty reader
import math
import re
from dataclasses import dataclass, field
from pathlib import Path


class LibertyReadError(Exception):
    pass


@dataclass
class Group:
    kind: str
    args: list
    line: int
    attributes: dict = field(default_factory=dict)
    complex: dict = field(default_factory=dict)
    groups: list = field(default_factory=list)

    def children(self, kind):
        return [group for group in self.groups if group.kind == kind]


_TOKEN = re.compile(r'''
    (?P<space>[ \t\r]+|\\\n)
  | (?P<newline>\n)
  | (?P<comment>/\*.*?\*/)
  | (?P<string>"[^"\n]*")
  | (?P<punct>[(){}:;,])
  | (?P<word>[A-Za-z0-9_.+\-!&|^~'\[\]]+)
''', re.X | re.S)


def tokens(text, source):
    """(kind, text, line) of every token; a character that no token takes fails."""
    line, position, found = 1, 0, []
    while position < len(text):
        match = _TOKEN.match(text, position)
        if not match:
            raise LibertyReadError(f"{source}:{line}: cannot read {text[position:position + 20]!r}")
        kind = match.lastgroup
        if kind in ("word", "string", "punct"):
            found.append((kind, match.group(), line))
        line += match.group().count("\n")
        position = match.end()
    return found


class _Parser:
    def __init__(self, items, source):
        self.items, self.source, self.at = items, source, 0

    def fail(self, message):
        line = self.items[min(self.at, len(self.items) - 1)][2] if self.items else 1
        raise LibertyReadError(f"{self.source}:{line}: {message}")

    def peek(self):
        return self.items[self.at] if self.at < len(self.items) else (None, None, None)

    def take(self, kind=None, text=None):
        item = self.peek()
        if item[0] is None:
            self.fail("the file ends inside a statement")
        if (kind and item[0] != kind) or (text and item[1] != text):
            self.fail(f"{text or kind} expected, found {item[1]!r}")
        self.at += 1
        return item

    def value(self):
        kind, text, _ = self.take()
        if kind == "string":
            return text[1:-1]
        if kind != "word":
            self.fail(f"a value expected, found {text!r}")
        return text

    def arguments(self):
        self.take("punct", "(")
        values = []
        if self.peek()[1] == ")":
            self.take()
            return values
        while True:
            values.append(self.value())
            kind, text, _ = self.take()
            if kind == "punct" and text == ")":
                return values
            if kind != "punct" or text != ",":
                self.fail(f"',' or ')' expected, found {text!r}")

    def group_body(self, group):
        self.take("punct", "{")
        while self.peek()[1] != "}":
            if self.peek()[0] is None:
                self.fail(f"group {group.kind} ({', '.join(group.args)}) is not closed")
            self.statement(group)
        self.take("punct", "}")

    def statement(self, parent):
        _, name, line = self.take("word")
        if self.peek()[1] == ":":
            self.take()
            value = self.value()
            self.take("punct", ";")
            if name in parent.attributes:
                self.fail(f"{name} is set twice in {parent.kind}")
            parent.attributes[name] = value
            return
        args = self.arguments()
        if self.peek()[1] == "{":
            child = Group(name, args, line)
            self.group_body(child)
            parent.groups.append(child)
            return
        self.take("punct", ";")
        parent.complex.setdefault(name, []).append(args)


def parse(text, source="<text>"):
    """The one top-level library group of a Liberty text."""
    parser = _Parser(tokens(text, source), source)
    top = Group("<file>", [], 1)
    while parser.peek()[0] is not None:
        parser.statement(top)
    libraries = top.children("library")
    if len(libraries) != 1 or top.attributes or top.complex or len(top.groups) != 1:
        raise LibertyReadError(f"{source}: one library group expected at the top, found "
                               f"{[group.kind for group in top.groups] + list(top.attributes) + list(top.complex)}")
    return libraries[0]


def read(path):
    path = Path(path)
    if not path.is_file():
        raise LibertyReadError(f"{path} does not exist")
    return parse(path.read_text(), str(path))


def numbers(text, where):
    """Finite numbers of a comma-separated Liberty list."""
    values = []
    for piece in text.split(","):
        try:
            value = float(piece)
        except ValueError:
            raise LibertyReadError(f"{where}: {piece.strip()!r} is not a number") from None
        if not math.isfinite(value):
            raise LibertyReadError(f"{where}: {value} is not finite")
        values.append(value)
    return values


@dataclass
class Table:
    index_1: list
    index_2: list
    values: list

    def at(self, slew, load, where):
        """The value at one index point of the table, which must be on its grid."""
        row = _position(self.index_1, slew, f"{where} index_1")
        column = _position(self.index_2, load, f"{where} index_2")
        return self.values[row][column]


def _position(index, value, where):
    for position, entry in enumerate(index):
        if math.isclose(entry, value, rel_tol=1e-5, abs_tol=1e-9):
            return position
    raise LibertyReadError(f"{where} has no point {value:g}")


def table(group, templates, where):
    """index_1, index_2 and values of a two-dimensional table group, checked against each other."""
    template = templates.get(group.args[0]) if group.args else None
    if template is None:
        raise LibertyReadError(f"{where}: template {group.args} is not defined")
    indices = []
    for name in ("index_1", "index_2"):
        found = group.complex.get(name) or template.complex.get(name)
        if not found or len(found) != 1 or len(found[0]) != 1:
            raise LibertyReadError(f"{where}: {name} is missing or not one list")
        indices.append(numbers(found[0][0], f"{where} {name}"))
    rows = group.complex.get("values")
    if not rows or len(rows) != 1:
        raise LibertyReadError(f"{where}: values is missing or given twice")
    values = [numbers(row, f"{where} values") for row in rows[0]]
    if len(values) != len(indices[0]) or any(len(row) != len(indices[1]) for row in values):
        raise LibertyReadError(f"{where}: values are not {len(indices[0])} rows of {len(indices[1])}")
    return Table(indices[0], indices[1], values)


def by_name(parent, kind):
    """The child groups of one kind by their name, each name once."""
    found = {}
    for group in parent.children(kind):
        name = group.args[0] if group.args else ""
        if name in found:
            raise LibertyReadError(f"{kind} {name} appears twice")
        found[name] = group
    return found


def templates_of(library):
    return by_name(library, "lu_table_template")
