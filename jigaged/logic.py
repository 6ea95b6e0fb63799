import functools
import itertools
import re


class FunctionError(ValueError):
    pass


_TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_\[\]]*)|([01])|(.))")


def _tokens(text):
    tokens = []
    for match in _TOKEN.finditer(text.strip()):
        name, constant, other = match.groups()
        if name:
            tokens.append(("name", name))
        elif constant:
            tokens.append(("const", int(constant)))
        elif other:
            if other not in "!'&*|+^()":
                raise FunctionError(f"{text!r}: cannot read {other!r}")
            tokens.append(("op", other))
    return tokens


@functools.lru_cache(maxsize=None)
def compile_function(text):
    """A Liberty function as a callable of a dict of pin values (0 or 1)."""
    tokens = _tokens(text)
    position = 0

    def peek():
        return tokens[position] if position < len(tokens) else (None, None)

    def take():
        nonlocal position
        position += 1
        return tokens[position - 1]

    def primary():
        kind, value = peek()
        if kind == "op" and value == "!":
            take()
            inner = primary()
            return lambda pins: 1 - inner(pins)
        if kind == "op" and value == "(":
            take()
            inner = disjunction()
            if peek() != ("op", ")"):
                raise FunctionError(f"{text!r}: missing ')'")
            take()
            node = inner
        elif kind == "name":
            take()
            node = (lambda name: lambda pins: pins[name])(value)
        elif kind == "const":
            take()
            node = (lambda constant: lambda pins: constant)(value)
        else:
            raise FunctionError(f"{text!r}: unexpected {value!r}")
        while peek() == ("op", "'"):
            take()
            node = (lambda inner: lambda pins: 1 - inner(pins))(node)
        return node

    def conjunction():
        node = primary()
        while True:
            kind, value = peek()
            if kind == "op" and value in "&*":
                take()
            elif kind in ("name", "const") or (kind == "op" and value in "!("):
                pass
            else:
                return node
            right = primary()
            node = (lambda left, right: lambda pins: left(pins) & right(pins))(node, right)

    def exclusive():
        node = conjunction()
        while peek() == ("op", "^"):
            take()
            right = conjunction()
            node = (lambda left, right: lambda pins: left(pins) ^ right(pins))(node, right)
        return node

    def disjunction():
        node = exclusive()
        while peek()[0] == "op" and peek()[1] in "|+":
            take()
            right = exclusive()
            node = (lambda left, right: lambda pins: left(pins) | right(pins))(node, right)
        return node

    tree = disjunction()
    if position != len(tokens):
        raise FunctionError(f"{text!r}: unexpected {tokens[position][1]!r}")
    return tree


def names(text):
    return sorted({value for kind, value in _tokens(text) if kind == "name"})


def side_states(function, pin, inputs):
    """Every assignment of the other inputs under which the output follows pin."""
    evaluate = compile_function(function)
    others = [name for name in inputs if name != pin]
    states = []
    for values in itertools.product((0, 1), repeat=len(others)):
        state = dict(zip(others, values))
        low = evaluate({**state, pin: 0})
        high = evaluate({**state, pin: 1})
        if low != high:
            states.append((state, "positive_unate" if high else "negative_unate"))
    return states
