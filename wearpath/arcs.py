"""Timing arcs from cell functions"""

from __future__ import annotations

import functools
import itertools
import re
from dataclasses import dataclass, field

# Hold a parsed function as a tree of tuples, ("var", name), ("const", 0 or 1),
# ("not", node) and ("and" | "or" | "xor", left, right).
Expression = tuple

POSITIVE = "positive_unate"
NEGATIVE = "negative_unate"
NON_UNATE = "non_unate"

_TOKEN = re.compile(
    r"(?P<space>\s+)"
    r"|(?P<name>[A-Za-z_][A-Za-z0-9_]*(?:\[[0-9]+\])?)"
    r"|(?P<const>[01])(?![A-Za-z0-9_\[])"
    r"|(?P<op>[!'&*|+^()])"
)


@dataclass(frozen=True)
class _Token:
    kind: str
    text: str
    position: int
    spaced: bool


def _tokenize(text: str) -> list[_Token]:
    """Split a Liberty function into tokens, or raise ValueError."""

    tokens = []
    position = 0
    spaced = False
    while position < len(text):
        match = _TOKEN.match(text, position)
        if match is None:
            raise ValueError(
                f"cannot parse function {text!r}: unexpected {text[position]!r} at {position}"
            )

        # Note whitespace, which is how Liberty writes an AND
        if match.lastgroup == "space":
            spaced = True
        else:
            tokens.append(_Token(match.lastgroup, match.group(), position, spaced))
            spaced = False
        position = match.end()
    return tokens


class _Parser:
    """Recursive descent over Liberty function syntax.

    Precedence, highest first, follows Liberty: complement (prefix ! and
    postfix '), then ^, then AND (&, * or whitespace), then OR (| or +).
    """

    def __init__(self, text: str):
        self.text = text
        self.tokens = _tokenize(text)
        self.index = 0

    def fail(self, reason: str) -> ValueError:
        return ValueError(f"cannot parse function {self.text!r}: {reason}")

    def peek(self) -> _Token | None:
        return self.tokens[self.index] if self.index < len(self.tokens) else None

    def take(self) -> _Token:
        token = self.peek()
        if token is None:
            raise self.fail("it ends where an operand is needed")
        self.index += 1
        return token

    def parse(self) -> Expression:
        if not self.tokens:
            raise self.fail("it is empty")
        node = self.parse_or()
        token = self.peek()
        if token is not None:
            raise self.fail(f"unexpected {token.text!r} at {token.position}")
        return node

    def parse_or(self) -> Expression:
        node = self.parse_and()
        while (token := self.peek()) is not None and token.text in ("|", "+"):
            self.take()
            node = ("or", node, self.parse_and())
        return node

    def parse_and(self) -> Expression:
        node = self.parse_xor()
        while (token := self.peek()) is not None:
            if token.text in ("&", "*"):
                self.take()
                node = ("and", node, self.parse_xor())
            elif self.implicit_and(token):
                node = ("and", node, self.parse_xor())
            else:
                break
        return node

    def implicit_and(self, token: _Token) -> bool:
        """Tell whether token starts an operand that is ANDed by adjacency."""

        if token.kind not in ("name", "const") and token.text not in ("(", "!"):
            return False

        # Require whitespace or a parenthesis between the two operands, so
        # that text such as 1'b0 fails instead of reading as 0 AND b0
        previous = self.tokens[self.index - 1]
        if token.spaced or previous.text == ")" or token.text == "(":
            return True
        raise self.fail(f"operands run together at {token.position}")

    def parse_xor(self) -> Expression:
        node = self.parse_unary()
        while (token := self.peek()) is not None and token.text == "^":
            self.take()
            node = ("xor", node, self.parse_unary())
        return node

    def parse_unary(self) -> Expression:
        token = self.peek()
        if token is not None and token.text == "!":
            self.take()
            return ("not", self.parse_unary())
        node = self.parse_primary()
        while (token := self.peek()) is not None and token.text == "'":
            self.take()
            node = ("not", node)
        return node

    def parse_primary(self) -> Expression:
        token = self.take()
        if token.kind == "name":
            return ("var", token.text)
        if token.kind == "const":
            return ("const", int(token.text))
        if token.text == "(":
            node = self.parse_or()
            closing = self.peek()
            if closing is None or closing.text != ")":
                raise self.fail(f"missing ')' for '(' at {token.position}")
            self.take()
            return node
        raise self.fail(f"unexpected {token.text!r} at {token.position}")


@functools.lru_cache(maxsize=None)
def parse(function: str) -> Expression:
    """Parse a Liberty function string, or raise ValueError naming it."""

    if not isinstance(function, str):
        raise ValueError(f"function must be a string, got {function!r}")
    return _Parser(function).parse()


def variables(expression: str | Expression) -> set[str]:
    """Return the pin names an expression reads."""

    node = parse(expression) if isinstance(expression, str) else expression
    if node[0] == "var":
        return {node[1]}
    if node[0] == "const":
        return set()
    return set().union(*(variables(operand) for operand in node[1:]))


def evaluate(expression: str | Expression, assignment: dict[str, int]) -> int:
    """Return the value, 0 or 1, of an expression for pin values 0 or 1."""

    node = parse(expression) if isinstance(expression, str) else expression
    return _evaluate(node, assignment)


def _evaluate(node: Expression, assignment: dict[str, int]) -> int:
    kind = node[0]
    if kind == "var":
        name = node[1]
        if name not in assignment:
            raise ValueError(f"no value given for pin {name}")
        value = assignment[name]
        if value not in (0, 1):
            raise ValueError(f"pin {name} has value {value!r}, not 0 or 1")
        return int(value)
    if kind == "const":
        return node[1]
    if kind == "not":
        return 1 - _evaluate(node[1], assignment)
    left = _evaluate(node[1], assignment)
    right = _evaluate(node[2], assignment)
    if kind == "and":
        return left & right
    if kind == "or":
        return left | right
    if kind == "xor":
        return left ^ right
    raise ValueError(f"unknown expression node {node!r}")


@dataclass
class SideState:
    """Values of a cell's other inputs in which an arc is sensitised."""

    values: dict[str, int]
    when: str
    sdf_cond: str
    sense: str


@dataclass
class Arc:
    """A timing arc from one input pin to one output, with its side states."""

    related_pin: str
    output: str
    timing_sense: str
    states: list[SideState] = field(default_factory=list)
    timing_type: str = "combinational"
    # Hold the side inputs of each edge, first then second, where the edges differ in them
    edges: list[dict[str, int]] = field(default_factory=list)

    @property
    def kind(self) -> str:
        """Name the arc's kind, as its label ends: enable, disable or none."""
        return {"three_state_enable": "enable", "three_state_disable": "disable"}.get(self.timing_type, "")

    @property
    def label(self) -> str:
        """Name the arc as PIN-OUTPUT, with its kind after a three-state arc."""
        return f"{self.related_pin}-{self.output}" + (f"-{self.kind}" if self.kind else "")


def when_string(values: dict[str, int]) -> str:
    """Return a Liberty when condition such as B1&!B2."""

    return "&".join(name if value else f"!{name}" for name, value in values.items())


def sdf_cond_string(values: dict[str, int]) -> str:
    """Return an SDF condition such as B1 == 1'b1 && B2 == 1'b0."""

    return " && ".join(f"{name} == 1'b{value}" for name, value in values.items())


def combined_sense(states: list[SideState]) -> str:
    """Return the arc's timing_sense from the senses of its states."""

    senses = {state.sense for state in states}
    if not senses:
        raise ValueError("an arc needs at least one side state")
    return senses.pop() if len(senses) == 1 else NON_UNATE


def _state(values: dict[str, int], sense: str) -> SideState:
    return SideState(dict(values), when_string(values), sdf_cond_string(values), sense)


def _check_pins(text: str, used: set[str], inputs: list[str], output: str) -> None:
    """Refuse a function that reads no input or a pin the cell lacks."""

    if len(set(inputs)) != len(inputs):
        raise ValueError(f"input pins of {output} are repeated: {inputs}")
    if not used:
        raise ValueError(f"function {text!r} of {output} reads no input")
    unknown = sorted(used - set(inputs))
    if unknown:
        raise ValueError(f"function {text!r} of {output} reads {unknown}, not inputs {inputs}")


def _assignments(pins: list[str]):
    """Yield every assignment of pins, the first pin as the most significant bit."""

    for bits in itertools.product((0, 1), repeat=len(pins)):
        yield dict(zip(pins, bits))


def arcs_for(function: str, inputs: list[str], output: str) -> list[Arc]:
    """Return the combinational arcs of one output, in the order of inputs.

    For each input that the function reads, every assignment of the other
    inputs it reads is tried, and those where the output follows the input
    become the arc's side states. A state is positive_unate when the output
    rises with the input and negative_unate when it falls. Inputs the
    function does not read give no arc.
    """

    expression = parse(function)
    used = variables(expression)
    _check_pins(function, used, inputs, output)

    arcs = []
    for pin in inputs:
        if pin not in used:
            continue
        others = [name for name in inputs if name in used and name != pin]

        # Keep the states in which the output follows the pin
        states = []
        for values in _assignments(others):
            low = evaluate(expression, {**values, pin: 0})
            high = evaluate(expression, {**values, pin: 1})
            if low != high:
                states.append(_state(values, POSITIVE if high else NEGATIVE))

        if states:
            arcs.append(Arc(pin, output, combined_sense(states), states))

    # Refuse an output that no input moves
    if not arcs:
        raise ValueError(f"function {function!r} of {output} is constant, it gives no arc")
    return arcs


def three_state_arcs(function: str, three_state: str, inputs: list[str], output: str) -> list[Arc]:
    """Return the arcs of a three-state output, in the order of inputs.

    The output is high impedance where three_state is 1. For each input,
    the states of the other inputs read by either expression fall in two
    groups.

    Where the output stays enabled at both values of the input and the
    function follows it, the state belongs to a combinational data arc.
    Its when condition therefore holds the enable, as in !TE_B for A to Z.

    Where the input switches three_state, the state belongs to a
    three_state_enable and a three_state_disable arc. An arc's sense is
    positive_unate when a rising input causes it and negative_unate when a
    falling one does, so for three_state (TE_B) the enable arc is
    negative_unate and the disable arc positive_unate. The level the
    output takes once enabled is the function at the state's values.
    """

    data = parse(function)
    enable = parse(three_state)
    data_used = variables(data)
    used = data_used | variables(enable)
    _check_pins(function, data_used, inputs, output)
    _check_pins(three_state, used, inputs, output)

    arcs = []
    for pin in inputs:
        if pin not in used:
            continue
        others = [name for name in inputs if name in used and name != pin]

        data_states = []
        enable_states = []
        disable_states = []
        for values in _assignments(others):
            off_low = evaluate(enable, {**values, pin: 0})
            off_high = evaluate(enable, {**values, pin: 1})

            # Keep data states where the output stays enabled
            if not off_low and not off_high:
                low = evaluate(data, {**values, pin: 0})
                high = evaluate(data, {**values, pin: 1})
                if low != high:
                    data_states.append(_state(values, POSITIVE if high else NEGATIVE))

            # Keep enable states where the pin switches the output on and off
            elif off_low != off_high:
                enabled_high = not off_high
                enable_states.append(_state(values, POSITIVE if enabled_high else NEGATIVE))
                disable_states.append(_state(values, NEGATIVE if enabled_high else POSITIVE))

        # Collect the arcs of this pin
        if data_states:
            arcs.append(Arc(pin, output, combined_sense(data_states), data_states))
        if enable_states:
            arcs.append(
                Arc(pin, output, combined_sense(enable_states), enable_states, "three_state_enable")
            )
            arcs.append(
                Arc(pin, output, combined_sense(disable_states), disable_states, "three_state_disable")
            )

    # Refuse an output that no input moves
    if not arcs:
        raise ValueError(
            f"function {function!r} with three_state {three_state!r} of {output} gives no arc"
        )
    return arcs


def paired_edges(arc: Arc, function: str) -> Arc:
    """Give a three-state enable or disable arc one state, whose two edges the output's level tells apart.

    The first edge fills the rise tables and the second the fall tables. An
    enable edge rises where the function is 1 once the output is on. A
    disable edge fills cell_rise (0 to Z) where the function was 0 before it,
    and cell_fall (1 to Z) where it was 1. A cell with more than one side
    state for one level is refused, since one group holds one edge of each.
    """
    if arc.kind not in ("enable", "disable"):
        raise ValueError(f"{arc.label} is not a three-state enable or disable arc")
    expression = parse(function)
    by_level: dict[int, list[SideState]] = {0: [], 1: []}
    for state in arc.states:
        by_level[evaluate(expression, {**state.values, arc.related_pin: 0})].append(state)
    if len(by_level[0]) != 1 or len(by_level[1]) != 1:
        raise ValueError(
            f"{arc.label} has {len(by_level[1])} side states with the output high and {len(by_level[0])} with it low, not one each"
        )
    rising, falling = (1, 0) if arc.kind == "enable" else (0, 1)
    edges = [dict(by_level[rising][0].values), dict(by_level[falling][0].values)]
    state = SideState({}, "", "", arc.timing_sense)
    return Arc(arc.related_pin, arc.output, arc.timing_sense, [state], arc.timing_type, edges)
