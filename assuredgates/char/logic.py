# ------------------------------------------------------------------------
# logic.py   cell functions, side states and senses
# ------------------------------------------------------------------------

import itertools
import re
from pathlib import Path


class LogicError(Exception):
    pass


# ---- functions -----------------------------------------------------------

def verilog_function(path, output):
    """The Liberty function of `assign OUTPUT = ...;` in a functional model."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise LogicError(f"functional model unreadable: {error}")
    text = re.sub(r"//[^\n]*", "", text)
    match = re.search(rf"\bassign\s+{re.escape(output)}\s*=\s*([^;]+);", text)
    if not match:
        raise LogicError(f"{path}: no 'assign {output} = ...;'")
    expression = " ".join(match.group(1).split())
    if re.search(r"[^\w\s()~&|^]", expression):
        raise LogicError(f"{path}: assign {output} uses more than ~ & | ^: {expression}")
    return expression.replace("~", "!")


class Expression:
    """A Liberty function parsed by precedence: ! then ^ then & then |."""

    def __init__(self, function):
        self.text = function
        self.tokens = re.findall(r"[A-Za-z_]\w*|[!()&|^*+]|\S", function)
        self.position = 0
        self.tree = self.disjunction()
        if self.position != len(self.tokens):
            raise LogicError(f"function not understood: {function}")

    def peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else None

    def take(self):
        token = self.peek()
        if token is None:
            raise LogicError(f"function ends early: {self.text}")
        self.position += 1
        return token

    def binary(self, operators, kind, operand):
        terms = [operand()]
        while self.peek() in operators:
            self.take()
            terms.append(operand())
        return (kind, terms) if len(terms) > 1 else terms[0]

    def disjunction(self):
        return self.binary(("|", "+"), "or", self.conjunction)

    def conjunction(self):
        return self.binary(("&", "*"), "and", self.exclusive)

    def exclusive(self):
        return self.binary(("^",), "xor", self.unary)

    def unary(self):
        token = self.take()
        if token == "!":
            return ("not", [self.unary()])
        if token == "(":
            inner = self.disjunction()
            if self.take() != ")":
                raise LogicError(f"unbalanced parentheses: {self.text}")
            return inner
        if re.fullmatch(r"[A-Za-z_]\w*", token):
            return ("pin", token)
        raise LogicError(f"function not understood at '{token}': {self.text}")

    def value(self, state, node=None):
        kind, body = node or self.tree
        if kind == "pin":
            if body not in state:
                raise LogicError(f"function names {body}, which has no value")
            return state[body] & 1
        values = [self.value(state, child) for child in body]
        if kind == "not":
            return 1 - values[0]
        if kind == "and":
            return int(all(values))
        if kind == "or":
            return int(any(values))
        return sum(values) & 1


def inputs_of(function):
    return sorted(set(re.findall(r"[A-Za-z_]\w*", function)))


# ---- arcs ----------------------------------------------------------------

def side_states(function, pins):
    """For each input, the states of the other inputs in which it switches
    the output, with the sense of each: negative when a rising input makes
    the output fall."""
    expression = Expression(function)
    unknown = sorted(set(inputs_of(function)) - set(pins))
    if unknown:
        raise LogicError(f"function names {unknown[0]}, which is no input pin")
    arcs = {}
    for pin in pins:
        others = [other for other in pins if other != pin]
        states = []
        for values in itertools.product((0, 1), repeat=len(others)):
            state = dict(zip(others, values))
            low = expression.value({**state, pin: 0})
            high = expression.value({**state, pin: 1})
            if low != high:
                states.append((state, "positive_unate" if high else "negative_unate"))
        if not states:
            raise LogicError(f"input {pin} never switches the output")
        arcs[pin] = states
    return arcs


def sense(states):
    """The timing sense of an arc from the senses of its side states."""
    senses = {one for _, one in states}
    return senses.pop() if len(senses) == 1 else "non_unate"


def all_states(pins):
    return [dict(zip(pins, values)) for values in itertools.product((0, 1), repeat=len(pins))]
