"""Liberty function strings: parse, evaluate and write as Verilog."""

import re

_TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([!&|^*+()'])|(\S))")


class FunctionError(ValueError):
    pass


def _tokens(text):
    out = []
    for name, symbol, junk in _TOKEN.findall(text):
        if junk:
            raise FunctionError(f"unexpected '{junk}' in function '{text}'")
        out.append(name or symbol)
    if not out:
        raise FunctionError("empty function")
    return out


class _Parser:
    # precedence, loosest first: | (+), ^, & (*), then ! and postfix '
    def __init__(self, text):
        self.text = text
        self.tokens = _tokens(text)
        self.at = 0

    def peek(self):
        return self.tokens[self.at] if self.at < len(self.tokens) else None

    def take(self):
        token = self.peek()
        if token is None:
            raise FunctionError(f"function '{self.text}' ends early")
        self.at += 1
        return token

    def parse(self):
        tree = self.either()
        if self.peek() is not None:
            raise FunctionError(f"unexpected '{self.peek()}' in function '{self.text}'")
        return tree

    def either(self):
        tree = self.exclusive()
        while self.peek() in ("|", "+"):
            self.take()
            tree = ("or", tree, self.exclusive())
        return tree

    def exclusive(self):
        tree = self.both()
        while self.peek() == "^":
            self.take()
            tree = ("xor", tree, self.both())
        return tree

    def both(self):
        tree = self.unary()
        while self.peek() in ("&", "*"):
            self.take()
            tree = ("and", tree, self.unary())
        return tree

    def unary(self):
        token = self.take()
        if token == "!":
            tree = ("not", self.unary())
        elif token == "(":
            tree = self.either()
            if self.take() != ")":
                raise FunctionError(f"unbalanced parentheses in '{self.text}'")
        elif token[0].isalpha() or token[0] == "_":
            tree = ("pin", token)
        else:
            raise FunctionError(f"unexpected '{token}' in function '{self.text}'")
        while self.peek() == "'":
            self.take()
            tree = ("not", tree)
        return tree


def parse(text):
    return _Parser(text).parse()


def pins(tree):
    if tree[0] == "pin":
        return {tree[1]}
    return set().union(*(pins(child) for child in tree[1:]))


def evaluate(tree, values):
    kind = tree[0]
    if kind == "pin":
        if tree[1] not in values:
            raise FunctionError(f"no value for pin {tree[1]}")
        return bool(values[tree[1]])
    if kind == "not":
        return not evaluate(tree[1], values)
    left, right = evaluate(tree[1], values), evaluate(tree[2], values)
    return {"and": left and right, "or": left or right, "xor": left != right}[kind]


def to_verilog(tree):
    kind = tree[0]
    if kind == "pin":
        return tree[1]
    if kind == "not":
        return "~" + to_verilog(tree[1])
    symbol = {"and": "&", "or": "|", "xor": "^"}[kind]
    return f"({to_verilog(tree[1])} {symbol} {to_verilog(tree[2])})"


def to_liberty(tree):
    kind = tree[0]
    if kind == "pin":
        return tree[1]
    if kind == "not":
        return "!" + to_liberty(tree[1])
    symbol = {"and": "&", "or": "|", "xor": "^"}[kind]
    return f"({to_liberty(tree[1])}{symbol}{to_liberty(tree[2])})"


def condition(values):
    """A Liberty `when` string for an assignment of pins, in the given order."""
    return "&".join(name if level else "!" + name for name, level in values.items())
