"""A reader for the Liberty files that limber.liberty writes: groups, simple and complex attributes."""

import re
from dataclasses import dataclass, field
from pathlib import Path

_TOKEN = re.compile(r'\s+|/\*.*?\*/|\\\n|"(?:[^"\\]|\\.)*"|[{}();:,]|[^\s{}();:,"]+', re.S)


class ParseError(ValueError):
    pass


@dataclass
class Group:
    kind: str
    args: list
    attributes: dict = field(default_factory=dict)     # name: value, or a list of arguments
    groups: list = field(default_factory=list)

    def all(self, kind):
        return [group for group in self.groups if group.kind == kind]

    def one(self, kind, name=None):
        found = [group for group in self.all(kind) if name is None or group.args[:1] == [name]]
        if len(found) != 1:
            label = f"{kind} ({name})" if name else kind
            raise ParseError(f"{self.kind} ({', '.join(self.args)}) has {len(found)} {label} groups")
        return found[0]

    def get(self, name):
        if name not in self.attributes:
            raise ParseError(f"{self.kind} ({', '.join(self.args)}) has no attribute {name}")
        return self.attributes[name]


def _tokens(text):
    out = []
    for match in _TOKEN.finditer(text):
        token = match.group(0)
        if token.isspace() or token.startswith("/*") or token == "\\\n":
            continue
        out.append(token)
    if "".join(m.group(0) for m in _TOKEN.finditer(text)) != text:
        raise ParseError("text that is no Liberty token")
    return out


def _unquote(token):
    return token[1:-1] if token.startswith('"') else token


def parse(text):
    tokens = _tokens(text)
    at = 0

    def expect(value):
        nonlocal at
        if at >= len(tokens) or tokens[at] != value:
            got = tokens[at] if at < len(tokens) else "the end"
            raise ParseError(f"expected '{value}', found '{got}'")
        at += 1

    def args():
        nonlocal at
        expect("(")
        values = []
        while at < len(tokens) and tokens[at] != ")":
            if tokens[at] != ",":
                values.append(_unquote(tokens[at]))
            at += 1
        expect(")")
        return values

    def group(kind, arguments):
        nonlocal at
        node = Group(kind, arguments)
        while True:
            if at >= len(tokens):
                raise ParseError(f"group {kind} ({', '.join(arguments)}) is not closed")
            token = tokens[at]
            if token == "}":
                at += 1
                return node
            name = token
            at += 1
            if at < len(tokens) and tokens[at] == ":":
                at += 1
                if at >= len(tokens):
                    raise ParseError(f"attribute {name} has no value")
                value = _unquote(tokens[at])
                at += 1
                expect(";")
                node.attributes[name] = value
            elif at < len(tokens) and tokens[at] == "(":
                values = args()
                if at < len(tokens) and tokens[at] == "{":
                    at += 1
                    node.groups.append(group(name, values))
                else:
                    if at < len(tokens) and tokens[at] == ";":
                        at += 1
                    node.attributes.setdefault(name, []).append(values)
            else:
                raise ParseError(f"'{name}' is neither an attribute nor a group")

    if not tokens or tokens[0] != "library":
        raise ParseError("the file does not start with a library group")
    at = 1
    arguments = args()
    expect("{")
    library = group("library", arguments)
    if at != len(tokens):
        raise ParseError(f"text after the library group: '{tokens[at]}'")
    return library


def read(path):
    path = Path(path)
    if not path.is_file():
        raise ParseError(f"no Liberty file {path}")
    try:
        return parse(path.read_text())
    except ParseError as error:
        raise ParseError(f"{path}: {error}") from None


def numbers(values):
    """The numbers of a values or index attribute, row by row."""
    try:
        return [[float(x) for x in row.split(",")] for row in values]
    except ValueError:
        raise ParseError(f"not a number in {values}") from None
