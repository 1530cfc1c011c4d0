# Cell functions, side states and timing arcs
import itertools
import re
from dataclasses import dataclass, field


class FunctionError(Exception):
    pass


# Liberty function expressions
_TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([01])|(.))")


def _tokens(text):
    tokens = []
    position = 0
    text = text.strip()
    while position < len(text):
        match = _TOKEN.match(text, position)
        if not match or match.end() == position:
            raise FunctionError(f"cannot read function '{text}' at {position}")
        name, constant, symbol = match.groups()
        if name:
            tokens.append(("name", name))
        elif constant:
            tokens.append(("const", int(constant)))
        elif symbol in "!'*&+|^()":
            tokens.append(("op", symbol))
        elif symbol.strip():
            raise FunctionError(f"unknown symbol '{symbol}' in function '{text}'")
        position = match.end()
    return tokens


class _Parser:
    # precedence: ! and ' bind tightest, then ^, then AND (* & space), then OR (+ |)
    def __init__(self, text):
        self.text = text
        self.tokens = _tokens(text)
        self.position = 0

    def peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else (None, None)

    def take(self):
        token = self.peek()
        self.position += 1
        return token

    def parse(self):
        if not self.tokens:
            raise FunctionError("empty function")
        tree = self.disjunction()
        if self.position != len(self.tokens):
            raise FunctionError(f"unexpected '{self.peek()[1]}' in function '{self.text}'")
        return tree

    def disjunction(self):
        terms = [self.conjunction()]
        while self.peek() in (("op", "+"), ("op", "|")):
            self.take()
            terms.append(self.conjunction())
        return terms[0] if len(terms) == 1 else ("or", terms)

    def conjunction(self):
        terms = [self.exclusive()]
        while True:
            kind, value = self.peek()
            if (kind, value) in (("op", "*"), ("op", "&")):
                self.take()
                terms.append(self.exclusive())
            elif kind in ("name", "const") or (kind, value) in (("op", "!"), ("op", "(")):
                terms.append(self.exclusive())
            else:
                break
        return terms[0] if len(terms) == 1 else ("and", terms)

    def exclusive(self):
        terms = [self.unary()]
        while self.peek() == ("op", "^"):
            self.take()
            terms.append(self.unary())
        return terms[0] if len(terms) == 1 else ("xor", terms)

    def unary(self):
        kind, value = self.take()
        if (kind, value) == ("op", "!"):
            node = ("not", self.unary())
        elif (kind, value) == ("op", "("):
            node = self.disjunction()
            if self.take() != ("op", ")"):
                raise FunctionError(f"missing ')' in function '{self.text}'")
        elif kind == "name":
            node = ("pin", value)
        elif kind == "const":
            node = ("const", value)
        else:
            raise FunctionError(f"unexpected '{value}' in function '{self.text}'")
        while self.peek() == ("op", "'"):
            self.take()
            node = ("not", node)
        return node


def _evaluate(node, values):
    kind, payload = node
    if kind == "pin":
        return values[payload]
    if kind == "const":
        return payload
    if kind == "not":
        return 1 - _evaluate(payload, values)
    results = [_evaluate(term, values) for term in payload]
    if kind == "and":
        return int(all(results))
    if kind == "or":
        return int(any(results))
    return sum(results) % 2


def _pins_of(node, found):
    kind, payload = node
    if kind == "pin":
        if payload not in found:
            found.append(payload)
    elif kind == "not":
        _pins_of(payload, found)
    elif kind != "const":
        for term in payload:
            _pins_of(term, found)
    return found


class Function:
    def __init__(self, text):
        self.text = text
        self.tree = _Parser(text).parse()
        self.pins = _pins_of(self.tree, [])

    def __call__(self, values):
        missing = [pin for pin in self.pins if pin not in values]
        if missing:
            raise FunctionError(f"no value for {missing} in '{self.text}'")
        return _evaluate(self.tree, values)


# Arcs
@dataclass
class Arc:
    pin: str
    sense: str
    side: dict
    conditional: bool
    states: list = field(default_factory=list)

    @property
    def when(self):
        return " * ".join(name if level else f"!{name}" for name, level in self.side.items())

    @property
    def sdf_cond(self):
        # Leave out outer parentheses, because OpenSTA warns on reading back its own SDF where a COND ends in
        # a plain pin inside them.
        return " & ".join(name if level else f"~{name}" for name, level in self.side.items())

    @property
    def label(self):
        if not self.conditional and len(self.states) > 1:
            return f"{self.pin}_slowest"
        return state_label(self.pin, self.side)


def state_label(pin, side):
    state = "_".join(f"{name}{level}" for name, level in side.items())
    return f"{pin}_{state}" if state else pin


def side_states(function, pin):
    others = [name for name in function.pins if name != pin]
    states = []
    for levels in itertools.product((0, 1), repeat=len(others)):
        side = dict(zip(others, levels))
        low = function({**side, pin: 0})
        high = function({**side, pin: 1})
        if low != high:
            states.append((side, "positive_unate" if high > low else "negative_unate"))
    return states


def arcs_of(function, pins=None):
    arcs = []
    for pin in pins or function.pins:
        states = side_states(function, pin)
        if not states:
            raise FunctionError(f"pin {pin} never controls '{function.text}'")
        senses = sorted({sense for _, sense in states})
        for sense in senses:
            group = [side for side, state_sense in states if state_sense == sense]
            if len(group) == 1 and len(senses) == 1:
                arcs.append(Arc(pin, sense, group[0], conditional=False, states=[group[0]]))
                continue
            for side in group:
                arcs.append(Arc(pin, sense, side, conditional=True, states=[side]))
            if len(group) > 1:
                arcs.append(Arc(pin, sense, {}, conditional=False, states=list(group)))
    return arcs


def measured_arcs(arcs):
    # one simulated arc per side state; the slowest-state arcs are assembled from these
    return [arc for arc in arcs if len(arc.states) == 1]


def choose_states(values_by_state):
    """State with the largest value at each point; the first listed wins a tie."""
    states = list(values_by_state)
    if not states:
        raise ValueError("no side state to choose from")
    rows = len(values_by_state[states[0]])
    columns = len(values_by_state[states[0]][0])
    return [[max(states, key=lambda state: values_by_state[state][row][column]) for column in range(columns)]
            for row in range(rows)]
