"""Liberty function strings: evaluation, input states, and the arcs that they imply."""

import itertools
import re
from dataclasses import dataclass

TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([01])\b|([!'&|+^()*]))")


class FunctionError(ValueError):
    pass


def _tokens(text):
    tokens = []
    position = 0
    text = text.rstrip()
    while position < len(text):
        found = TOKEN.match(text, position)
        if not found:
            raise FunctionError(f"cannot read function {text!r} at {text[position:]!r}")
        name, constant, operator = found.groups()
        tokens.append(("name", name) if name else ("const", constant == "1") if constant
                      else ("op", operator))
        position = found.end()
    return tokens


def parse(text):
    """Returns (evaluate, names) for a Liberty function such as "!(A & B) | C'"."""
    tokens = _tokens(text)
    names = []
    position = 0

    def peek():
        return tokens[position] if position < len(tokens) else (None, None)

    def take():
        nonlocal position
        found = peek()
        position += 1
        return found

    # Liberty precedence: inversion, then xor, then and, then or
    def either():
        left = both()
        while peek() in (("op", "|"), ("op", "+")):
            take()
            right = both()
            left = (lambda a, b: lambda v: a(v) or b(v))(left, right)
        return left

    def both():
        left = exclusive()
        while True:
            kind, value = peek()
            if (kind, value) in (("op", "&"), ("op", "*")):
                take()
            elif not (kind in ("name", "const") or value in ("!", "(")):
                return left
            right = exclusive()
            left = (lambda a, b: lambda v: a(v) and b(v))(left, right)

    def exclusive():
        left = unary()
        while peek() == ("op", "^"):
            take()
            right = unary()
            left = (lambda a, b: lambda v: a(v) != b(v))(left, right)
        return left

    def unary():
        if peek() == ("op", "!"):
            take()
            inner = unary()
            return lambda v: not inner(v)
        term = primary()
        while peek() == ("op", "'"):
            take()
            term = (lambda t: lambda v: not t(v))(term)
        return term

    def primary():
        kind, value = take()
        if kind == "name":
            if value not in names:
                names.append(value)
            return lambda v: bool(v[value])
        if kind == "const":
            return lambda v: value
        if (kind, value) == ("op", "("):
            inner = either()
            if peek() != ("op", ")"):
                raise FunctionError(f"unbalanced parentheses in {text!r}")
            take()
            return inner
        raise FunctionError(f"cannot read function {text!r}")

    if not tokens:
        raise FunctionError("empty function")
    evaluate = either()
    if position != len(tokens):
        raise FunctionError(f"cannot read function {text!r} past token {position}")
    return evaluate, names


def states(inputs):
    """Every combination of input levels, in binary order (first input most significant)."""
    return [dict(zip(inputs, levels)) for levels in itertools.product((0, 1), repeat=len(inputs))]


def when(state):
    return " & ".join(name if level else f"!{name}" for name, level in state.items())


@dataclass(frozen=True)
class Candidate:
    """One way to make an output edge through an arc: the side inputs and the input edge."""
    side: tuple
    edge: str

    @property
    def side_state(self):
        return dict(self.side)


@dataclass(frozen=True)
class Arc:
    pin: str
    related_pin: str
    sense: str
    rise: tuple
    fall: tuple


def arcs(inputs, outputs):
    """The arcs of a cell, with every side state that lets each input move each output."""
    found = []
    for pin, function in outputs.items():
        evaluate, names = parse(function)
        unknown = [name for name in names if name not in inputs]
        if unknown:
            raise FunctionError(f"{pin} = {function!r} names no input {', '.join(unknown)}")
        for related in inputs:
            others = [name for name in inputs if name != related]
            rise, fall = [], []
            senses = set()
            for side in states(others):
                low = evaluate({**side, related: 0})
                high = evaluate({**side, related: 1})
                if low == high:
                    continue
                key = tuple(side.items())
                positive = high and not low
                senses.add(positive)
                rise.append(Candidate(key, "rise" if positive else "fall"))
                fall.append(Candidate(key, "fall" if positive else "rise"))
            if not senses:
                continue
            sense = ("non_unate" if len(senses) == 2
                     else "positive_unate" if senses == {True} else "negative_unate")
            found.append(Arc(pin, related, sense, tuple(rise), tuple(fall)))
    return found
