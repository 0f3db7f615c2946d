"""Cell functions"""

import itertools
import re
from dataclasses import dataclass

TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([01])|(\S))")
BINARY = {"|": 1, "^": 2, "&": 3}


class FunctionError(ValueError):
    """A function that cannot be read, named in the message."""


def parse(text):
    """Parse a Liberty function of !, &, |, ^ and parentheses into nested tuples."""
    tokens = []
    for match in TOKEN.finditer(text):
        name, constant, other = match.groups()
        if name:
            tokens.append(("name", name))
        elif constant:
            tokens.append(("const", int(constant)))
        elif other:
            if other not in "!&|^()":
                raise FunctionError(f"function {text!r}: unexpected {other!r}")
            tokens.append(("op", other))
    if not tokens:
        raise FunctionError("function is empty")
    tree, rest = _expression(tokens, 0, text)
    if rest != len(tokens):
        raise FunctionError(f"function {text!r}: unexpected {tokens[rest][1]!r}")
    return tree


def _expression(tokens, at, text, least=1):
    left, at = _operand(tokens, at, text)
    while at < len(tokens) and tokens[at][0] == "op" and BINARY.get(tokens[at][1], 0) >= least:
        operator = tokens[at][1]
        right, at = _expression(tokens, at + 1, text, BINARY[operator] + 1)
        left = (operator, left, right)
    return left, at


def _operand(tokens, at, text):
    if at >= len(tokens):
        raise FunctionError(f"function {text!r} ends early")
    kind, value = tokens[at]
    if kind == "name":
        return ("name", value), at + 1
    if kind == "const":
        return ("const", value), at + 1
    if value == "!":
        inner, at = _operand(tokens, at + 1, text)
        return ("!", inner), at
    if value == "(":
        inner, at = _expression(tokens, at + 1, text)
        if at >= len(tokens) or tokens[at] != ("op", ")"):
            raise FunctionError(f"function {text!r} has an unclosed parenthesis")
        return inner, at + 1
    raise FunctionError(f"function {text!r}: unexpected {value!r}")


def names(tree):
    if tree[0] == "name":
        return {tree[1]}
    if tree[0] == "const":
        return set()
    return set().union(*(names(part) for part in tree[1:]))


def evaluate(tree, levels):
    kind = tree[0]
    if kind == "name":
        return levels[tree[1]]
    if kind == "const":
        return tree[1]
    if kind == "!":
        return 1 - evaluate(tree[1], levels)
    left, right = evaluate(tree[1], levels), evaluate(tree[2], levels)
    return {"&": left & right, "|": left | right, "^": left ^ right}[kind]


def verilog(tree):
    """The same function as a Verilog expression."""
    kind = tree[0]
    if kind == "name":
        return tree[1]
    if kind == "const":
        return f"1'b{tree[1]}"
    if kind == "!":
        return f"~{verilog(tree[1])}"
    return f"({verilog(tree[1])} {kind} {verilog(tree[2])})"


def condition(levels):
    """A Liberty when string for these input levels, such as "A&!B"."""
    return "&".join(pin if level else f"!{pin}" for pin, level in levels.items())


@dataclass(frozen=True)
class Arc:
    """One input to one output, with the side states in which the input moves the output."""

    pin: str
    output: str
    sense: str
    sides: tuple  # of ((pin, level), ...) tuples, one per side state


def arcs(inputs, functions):
    """Every arc of a combinational cell: {(pin, output): Arc}."""
    found = {}
    for output, text in functions.items():
        tree = parse(text)
        unknown = names(tree) - set(inputs)
        if unknown:
            raise FunctionError(f"function of {output} names {sorted(unknown)}, which are not inputs")
        for pin in inputs:
            others = [name for name in inputs if name != pin]
            sides, senses = [], set()
            for values in itertools.product((0, 1), repeat=len(others)):
                side = dict(zip(others, values))
                low, high = evaluate(tree, side | {pin: 0}), evaluate(tree, side | {pin: 1})
                if low != high:
                    sides.append(tuple(side.items()))
                    senses.add("positive_unate" if high else "negative_unate")
            if sides:
                sense = senses.pop() if len(senses) == 1 else "non_unate"
                found[pin, output] = Arc(pin, output, sense, tuple(sides))
    return found


def cover(states, pins):
    """A Liberty when string that is true in exactly the given states of pins, as a short sum of products.

    states is a list of {pin: level}. Minterms are merged into prime implicants, and primes are taken greedily, the
    one that covers most of what is left first. An empty string stands for every state.
    """
    pins = list(pins)
    terms = {tuple(int(state[pin]) for pin in pins) for state in states}
    if not terms:
        raise FunctionError("a when condition needs at least one state")
    if len(terms) == 2 ** len(pins):
        return ""

    # merge terms that differ in one level into primes
    primes, current = set(), terms
    while current:
        merged, used = set(), set()
        for first, second in itertools.combinations(sorted(current, key=str), 2):
            apart = [index for index in range(len(pins)) if first[index] != second[index]]
            if len(apart) == 1 and None not in (first[apart[0]], second[apart[0]]):
                merged.add(first[:apart[0]] + (None,) + first[apart[0] + 1:])
                used |= {first, second}
        primes |= current - used
        current = merged

    # take primes until every state is covered
    def covered(prime):
        return {term for term in terms if all(want is None or want == level for want, level in zip(prime, term))}

    chosen, left = [], set(terms)
    while left:
        best = max(sorted(primes, key=str), key=lambda prime: (len(covered(prime) & left), prime.count(None)))
        chosen.append(best)
        left -= covered(best)
    products = ["&".join(pin if level else f"!{pin}" for pin, level in zip(pins, prime) if level is not None)
                for prime in sorted(chosen, key=str)]
    if len(products) == 1:
        return products[0]
    return " | ".join(f"({product})" if "&" in product else product for product in products)
