"""Series-parallel N-block expressions: A // B is parallel, A - B is series (A nearest dyn)."""

import re
from dataclasses import dataclass

PIN_NAME = re.compile(r"[A-Z][A-Z0-9]*(_N)?")


class ExpressionError(ValueError):
    pass


@dataclass(frozen=True)
class Leaf:
    pin: str


@dataclass(frozen=True)
class Series:
    parts: tuple


@dataclass(frozen=True)
class Parallel:
    parts: tuple


def parse(text):
    tokens = re.findall(r"//|[-()]|[A-Za-z_][A-Za-z0-9_]*|\S", text)
    position = 0

    def peek():
        return tokens[position] if position < len(tokens) else None

    def take():
        nonlocal position
        token = peek()
        position += 1
        return token

    def parallel():
        parts = [series()]
        while peek() == "//":
            take()
            parts.append(series())
        return parts[0] if len(parts) == 1 else Parallel(tuple(parts))

    def series():
        parts = [factor()]
        while peek() == "-":
            take()
            parts.append(factor())
        return parts[0] if len(parts) == 1 else Series(tuple(parts))

    def factor():
        token = take()
        if token == "(":
            node = parallel()
            if take() != ")":
                raise ExpressionError(f"unbalanced parentheses in {text!r}")
            return node
        if token is None or not PIN_NAME.fullmatch(token) or token in ("CLK", "Y", "VDD", "VSS"):
            raise ExpressionError(f"bad input name {token!r} in {text!r}")
        return Leaf(token)

    if not tokens:
        raise ExpressionError("empty N-block expression")
    tree = parallel()
    if position != len(tokens):
        raise ExpressionError(f"unexpected {tokens[position]!r} in {text!r}")
    pins = leaves(tree)
    if len(set(pins)) != len(pins):
        raise ExpressionError(f"an input appears twice in {text!r}")
    return tree


def leaves(node):
    if isinstance(node, Leaf):
        return [node.pin]
    return [pin for part in node.parts for pin in leaves(part)]


def devices(node, top, bottom, fresh):
    """Devices (pin, drain, source) of the network between nodes top and bottom."""
    if isinstance(node, Leaf):
        return [(node.pin, top, bottom)]
    if isinstance(node, Parallel):
        return [device for part in node.parts for device in devices(part, top, bottom, fresh)]
    nodes = [top] + [fresh() for _ in node.parts[1:]] + [bottom]
    return [device for part, upper, lower in zip(node.parts, nodes, nodes[1:])
            for device in devices(part, upper, lower, fresh)]


def euler_path(node, top, bottom, fresh, from_top=True):
    """A walk through every device once, as [net, pin, net, pin, ..., net], or None.

    Series parts are walked in turn. Parallel branches alternate direction, so an even
    count of branches ends where it started; None means the walk needs a break."""
    start, end = (top, bottom) if from_top else (bottom, top)
    if isinstance(node, Leaf):
        return [start, node.pin, end]
    if isinstance(node, Series):
        nodes = [top] + [fresh() for _ in node.parts[1:]] + [bottom]
        steps = list(zip(node.parts, nodes, nodes[1:]))
        if not from_top:
            steps.reverse()
        path = [start]
        for part, upper, lower in steps:
            piece = euler_path(part, upper, lower, fresh, from_top)
            if piece is None or piece[0] != path[-1]:
                return None
            path += piece[1:]
        return path
    path = [start]
    direction = from_top
    for part in node.parts:
        piece = euler_path(part, top, bottom, fresh, direction)
        if piece is None or piece[0] != path[-1]:
            return None
        path += piece[1:]
        direction = not direction
    return path


def parts(node):
    """The branches between dyn and foot: a parallel network's parts, or the node alone."""
    return node.parts if isinstance(node, Parallel) else (node,)


def chains(node):
    """Pins of every branch that holds more than one device."""
    return [leaves(part) for part in parts(node) if not isinstance(part, Leaf)]


def repeated(branches):
    """A parallel network of the given branches, flattened so that its walk alternates."""
    branches = tuple(branches)
    return branches[0] if len(branches) == 1 else Parallel(branches)
