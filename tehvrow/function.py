import itertools
import re
from dataclasses import dataclass

TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([01])|(\S))")


class FunctionError(ValueError):
    pass


@dataclass(frozen=True)
class Arc:
    input: str
    sense: str          # positive_unate, negative_unate or non_unate
    side_states: tuple  # each a tuple of (pin, level) for the other inputs


def _tokens(text):
    tokens = []
    for match in TOKEN.finditer(text):
        name, constant, symbol = match.groups()
        if name:
            tokens.append(("name", name))
        elif constant:
            tokens.append(("const", int(constant)))
        elif symbol:
            if symbol not in "!&|^()":
                raise FunctionError(f"unexpected {symbol!r} in function {text!r}")
            tokens.append(("op", symbol))
    return tokens


class _Parser:
    # precedence from low to high: | ^ & !
    def __init__(self, text):
        self.text = text
        self.tokens = _tokens(text)
        self.at = 0

    def peek(self):
        return self.tokens[self.at] if self.at < len(self.tokens) else (None, None)

    def take(self):
        token = self.peek()
        self.at += 1
        return token

    def binary(self, symbol, lower):
        left = lower()
        while self.peek() == ("op", symbol):
            self.take()
            left = (symbol, left, lower())
        return left

    def expression(self):
        return self.binary("|", lambda: self.binary("^", lambda: self.binary("&", self.unary)))

    def unary(self):
        kind, value = self.take()
        if (kind, value) == ("op", "!"):
            return ("!", self.unary())
        if (kind, value) == ("op", "("):
            inner = self.expression()
            if self.take() != ("op", ")"):
                raise FunctionError(f"unbalanced parentheses in function {self.text!r}")
            return inner
        if kind == "name":
            return ("pin", value)
        if kind == "const":
            return ("const", value)
        raise FunctionError(f"function {self.text!r} ends early or has an operator out of place")

    def parse(self):
        if not self.tokens:
            raise FunctionError("empty function")
        tree = self.expression()
        if self.at != len(self.tokens):
            raise FunctionError(f"function {self.text!r} has something left over after position {self.at}")
        return tree


def parse(text):
    return _Parser(text).parse()


def pins(tree):
    if tree[0] == "pin":
        return {tree[1]}
    if tree[0] == "const":
        return set()
    return set().union(*(pins(part) for part in tree[1:]))


def evaluate(tree, levels):
    kind = tree[0]
    if kind == "pin":
        if tree[1] not in levels:
            raise FunctionError(f"no level for pin {tree[1]}")
        return int(levels[tree[1]])
    if kind == "const":
        return tree[1]
    if kind == "!":
        return 1 - evaluate(tree[1], levels)
    left, right = evaluate(tree[1], levels), evaluate(tree[2], levels)
    return {"&": left & right, "|": left | right, "^": left ^ right}[kind]


def verilog(tree):
    kind = tree[0]
    if kind == "pin":
        return tree[1]
    if kind == "const":
        return f"1'b{tree[1]}"
    if kind == "!":
        return f"~{verilog(tree[1])}"
    return f"({verilog(tree[1])} {kind} {verilog(tree[2])})"


def states(inputs):
    """Every input vector, inputs low first, as a list of dicts."""
    return [dict(zip(inputs, levels)) for levels in itertools.product((0, 1), repeat=len(inputs))]


def when(levels):
    """A Liberty 'when' condition of an input vector."""
    return "&".join(name if level else f"!{name}" for name, level in levels.items())


def arcs(tree, inputs):
    """The timing arcs of one output: each input that can switch it, its sense and sensitising side states."""
    unknown = pins(tree) - set(inputs)
    if unknown:
        raise FunctionError(f"the function reads {', '.join(sorted(unknown))}, which is not an input")
    found = []
    for pin in inputs:
        others = [name for name in inputs if name != pin]
        sides, senses = [], set()
        for side in states(others):
            low = evaluate(tree, {**side, pin: 0})
            high = evaluate(tree, {**side, pin: 1})
            if low != high:
                sides.append(tuple(side.items()))
                senses.add("positive_unate" if high else "negative_unate")
        if sides:
            sense = senses.pop() if len(senses) == 1 else "non_unate"
            found.append(Arc(pin, sense, tuple(sides)))
    return found
