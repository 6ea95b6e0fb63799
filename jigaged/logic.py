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
def tree(text):
    """A Liberty function as nested tuples: ("pin", name), ("const", 0 or 1), ("not", x), (op, left, right) with op
    one of &, ^ and |."""
    tokens = _tokens(text)
    if not tokens:
        raise FunctionError(f"{text!r}: an empty function")
    position = 0

    def peek():
        return tokens[position] if position < len(tokens) else (None, None)

    def take():
        nonlocal position
        position += 1
        return tokens[position - 1]

    def primary():
        kind, value = peek()
        if (kind, value) == ("op", "!"):
            take()
            return ("not", primary())
        if (kind, value) == ("op", "("):
            take()
            node = disjunction()
            if peek() != ("op", ")"):
                raise FunctionError(f"{text!r}: missing ')'")
            take()
        elif kind == "name":
            take()
            node = ("pin", value)
        elif kind == "const":
            take()
            node = ("const", value)
        else:
            raise FunctionError(f"{text!r}: unexpected {value!r}")
        while peek() == ("op", "'"):
            take()
            node = ("not", node)
        return node

    # a product may be written by juxtaposition, as "A B" or "A(B)"
    def conjunction():
        node = primary()
        while True:
            kind, value = peek()
            if kind == "op" and value in "&*":
                take()
            elif not (kind in ("name", "const") or (kind == "op" and value in "!(")):
                return node
            node = ("&", node, primary())

    def exclusive():
        node = conjunction()
        while peek() == ("op", "^"):
            take()
            node = ("^", node, conjunction())
        return node

    def disjunction():
        node = exclusive()
        while peek()[0] == "op" and peek()[1] in "|+":
            take()
            node = ("|", node, exclusive())
        return node

    found = disjunction()
    if position != len(tokens):
        raise FunctionError(f"{text!r}: unexpected {tokens[position][1]!r}")
    return found


def evaluate(node, pins):
    kind = node[0]
    if kind == "pin":
        return pins[node[1]]
    if kind == "const":
        return node[1]
    if kind == "not":
        return 1 - evaluate(node[1], pins)
    left, right = evaluate(node[1], pins), evaluate(node[2], pins)
    return left & right if kind == "&" else left | right if kind == "|" else left ^ right


@functools.lru_cache(maxsize=None)
def compile_function(text):
    """A Liberty function as a callable of a dict of pin values (0 or 1)."""
    parsed = tree(text)
    return lambda pins: evaluate(parsed, pins)


def names(text):
    return sorted({value for kind, value in _tokens(text) if kind == "name"})


def verilog(node, parent=None):
    """Verilog text of a tree; a binary expression inside another operator is put in parentheses, and an operand
    (parent "operand") always."""
    kind = node[0]
    if kind == "pin":
        return node[1]
    if kind == "const":
        return f"1'b{node[1]}"
    if kind == "not":
        return "~" + verilog(node[1], kind)
    text = f"{verilog(node[1], kind)} {kind} {verilog(node[2], kind)}"
    return text if parent in (None, kind) else f"({text})"


def side_states(function, pin, inputs):
    """Every assignment of the other inputs under which the output follows pin."""
    evaluate_function = compile_function(function)
    others = [name for name in inputs if name != pin]
    states = []
    for values in itertools.product((0, 1), repeat=len(others)):
        state = dict(zip(others, values))
        low = evaluate_function({**state, pin: 0})
        high = evaluate_function({**state, pin: 1})
        if low != high:
            states.append((state, "positive_unate" if high else "negative_unate"))
    return states


def condition(states, names_in_order):
    """A Liberty sum of products over the named pins that is true in exactly the given states.

    Minterms that differ in one pin are merged until none can be, and the fewest of the resulting products that
    cover every state are kept, the first of equals in the pins' order.
    """
    if not states:
        raise FunctionError("no state to write a condition for")
    width = len(names_in_order)
    wanted = {tuple(state[name] for name in names_in_order) for state in states}
    if any(len(state) != width or set(state) != set(names_in_order) for state in states):
        raise FunctionError(f"a state does not assign exactly {', '.join(names_in_order)}")
    if len(wanted) == 2 ** width:
        return "1"

    # prime implicants, None for a pin that a product leaves out
    current, primes = set(wanted), set()
    while current:
        merged, used = set(), set()
        for one, other in itertools.combinations(sorted(current, key=str), 2):
            differing = [index for index in range(width) if one[index] != other[index]]
            if len(differing) == 1 and None not in (one[differing[0]], other[differing[0]]):
                merged.add(one[:differing[0]] + (None,) + one[differing[0] + 1:])
                used |= {one, other}
        primes |= current - used
        current = merged

    def covers(product, state):
        return all(value is None or value == state[index] for index, value in enumerate(product))

    order = sorted(primes, key=lambda product: (sum(value is not None for value in product),
                                                [(-1 if value is None else value) for value in product]))
    chosen, left = [], set(wanted)
    while left:
        best = max(order, key=lambda product: sum(covers(product, state) for state in left))
        chosen.append(best)
        left = {state for state in left if not covers(best, state)}
    chosen.sort(key=lambda product: [(2 if value is None else value) for value in product])

    def product_text(product):
        return "&".join(("" if value else "!") + name for name, value in zip(names_in_order, product)
                        if value is not None)

    return " | ".join(product_text(product) for product in chosen)
