import itertools
import re
from dataclasses import dataclass, field

POSITIVE_UNATE = "positive_unate"
NEGATIVE_UNATE = "negative_unate"

_NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")
_NUMBER = re.compile(r"[0-9]+")
_OPERATORS = "!'&*|+^()"
_STARTS_TERM = {"name", "constant", "(", "!"}


class LogicError(ValueError):
    pass


class Expression:
    def evaluate(self, values: dict[str, bool | int]) -> bool:
        missing = sorted(self.pins - values.keys())
        if missing:
            raise LogicError(f"no value given for pin {', '.join(missing)}")
        for pin in self.pins:
            value = values[pin]
            if not isinstance(value, int) or value not in (0, 1):
                raise LogicError(f"pin {pin} has value {value!r}, expected 0 or 1")
        return self._value(values)

    @property
    def pins(self) -> set[str]:
        return set(self._names())

    def _value(self, values) -> bool:
        raise NotImplementedError

    def _names(self):
        raise NotImplementedError


@dataclass(frozen=True)
class Constant(Expression):
    value: bool

    def _value(self, values):
        return self.value

    def _names(self):
        return ()


@dataclass(frozen=True)
class Pin(Expression):
    name: str

    def _value(self, values):
        return bool(values[self.name])

    def _names(self):
        return (self.name,)


@dataclass(frozen=True)
class Not(Expression):
    operand: Expression

    def _value(self, values):
        return not self.operand._value(values)

    def _names(self):
        return self.operand._names()


@dataclass(frozen=True)
class Operation(Expression):
    operator: str
    left: Expression
    right: Expression

    def _value(self, values):
        left = self.left._value(values)
        right = self.right._value(values)
        if self.operator == "&":
            return left and right
        if self.operator == "|":
            return left or right
        return left != right

    def _names(self):
        return (*self.left._names(), *self.right._names())


@dataclass(frozen=True)
class _Token:
    kind: str
    text: str
    column: int
    spaced: bool


def _tokens(text: str) -> list[_Token]:
    tokens = []
    position = 0
    spaced = False
    while position < len(text):
        character = text[position]
        if character.isspace():
            spaced = True
            position += 1
            continue

        column = position + 1
        name = _NAME.match(text, position)
        number = _NUMBER.match(text, position)
        if name:
            tokens.append(_Token("name", name.group(), column, spaced))
            position = name.end()
        elif number:
            if number.group() not in ("0", "1"):
                raise LogicError(f"cannot parse function {text!r}: constant "
                                 f"{number.group()!r} at column {column} is not 0 or 1")
            tokens.append(_Token("constant", number.group(), column, spaced))
            position = number.end()
        elif character in _OPERATORS:
            tokens.append(_Token(character, character, column, spaced))
            position += 1
        else:
            raise LogicError(f"cannot parse function {text!r}: unknown character "
                             f"{character!r} at column {column}")
        spaced = False

    tokens.append(_Token("end", "", len(text) + 1, spaced))
    return tokens


class _Parser:
    # loosest first: or, and (also a blank between terms), xor, not
    def __init__(self, text: str):
        self.text = text
        self.tokens = _tokens(text)
        self.index = 0

    def peek(self) -> _Token:
        return self.tokens[self.index]

    def take(self) -> _Token:
        token = self.tokens[self.index]
        self.index += 1
        return token

    def fail(self, expected: str):
        token = self.peek()
        found = "the end" if token.kind == "end" else repr(token.text)
        raise LogicError(f"cannot parse function {self.text!r}: expected {expected} "
                         f"but found {found} at column {token.column}")

    def parse(self) -> Expression:
        expression = self.disjunction()
        if self.peek().kind != "end":
            self.fail("an operator")
        return expression

    def disjunction(self) -> Expression:
        expression = self.conjunction()
        while self.peek().kind in ("|", "+"):
            self.take()
            expression = Operation("|", expression, self.conjunction())
        return expression

    def conjunction(self) -> Expression:
        expression = self.exclusive()
        while True:
            token = self.peek()
            if token.kind in ("&", "*"):
                self.take()
            elif not (token.spaced and token.kind in _STARTS_TERM):
                return expression
            expression = Operation("&", expression, self.exclusive())

    def exclusive(self) -> Expression:
        expression = self.negation()
        while self.peek().kind == "^":
            self.take()
            expression = Operation("^", expression, self.negation())
        return expression

    def negation(self) -> Expression:
        if self.peek().kind == "!":
            self.take()
            return Not(self.negation())

        expression = self.primary()
        while self.peek().kind == "'":
            self.take()
            expression = Not(expression)
        return expression

    def primary(self) -> Expression:
        token = self.peek()
        if token.kind == "name":
            self.take()
            return Pin(token.text)
        if token.kind == "constant":
            self.take()
            return Constant(token.text == "1")
        if token.kind == "(":
            self.take()
            expression = self.disjunction()
            if self.peek().kind != ")":
                self.fail("')'")
            self.take()
            return expression
        self.fail("a pin, a constant or '('")


def parse(function: str) -> Expression:
    if not isinstance(function, str):
        raise LogicError(f"function must be a string, got {function!r}")
    if not function.strip():
        raise LogicError(f"cannot parse function {function!r}: it is empty")
    return _Parser(function).parse()


def _check_pins(pins: list[str], what: str):
    for pin in pins:
        if not isinstance(pin, str) or not _NAME.fullmatch(pin):
            raise LogicError(f"{what} {pin!r} is not a pin name")
    repeated = sorted({pin for pin in pins if pins.count(pin) > 1})
    if repeated:
        raise LogicError(f"{what} {', '.join(repeated)} given more than once")


def vectors(pins: list[str]) -> list[str]:
    pins = list(pins)
    if not pins:
        raise LogicError("a vector needs at least one input pin")
    _check_pins(pins, "input")
    return ["".join(bits) for bits in itertools.product("01", repeat=len(pins))]


def vector_index(bits: str) -> int:
    if not isinstance(bits, str) or not bits or set(bits) - {"0", "1"}:
        raise LogicError(f"vector {bits!r} is not a string of 0 and 1")
    return int(bits, 2)


@dataclass(frozen=True)
class Arc:
    output: str
    related_pin: str
    when: str | None
    timing_sense: str
    # kept out of the hash because a dict cannot be hashed, and when holds the same state
    side: dict[str, int] = field(hash=False)


def when_text(side: dict[str, int]) -> str | None:
    if not side:
        return None
    return "&".join(pin if value else f"!{pin}" for pin, value in side.items())


def derive_arcs(function: str, inputs: list[str], output: str) -> list[Arc]:
    inputs = list(inputs)
    _check_pins(inputs, "input")
    _check_pins([output], "output")
    if output in inputs:
        raise LogicError(f"output {output} is also listed as an input")

    expression = parse(function)
    unknown = sorted(expression.pins - set(inputs))
    if unknown:
        raise LogicError(f"function {function!r} of {output} names {', '.join(unknown)}, "
                         f"which is not among the inputs {inputs}")

    arcs = []
    for related in inputs:
        others = [pin for pin in inputs if pin != related]
        for bits in itertools.product((0, 1), repeat=len(others)):
            side = dict(zip(others, bits))
            low = expression.evaluate({**side, related: 0})
            high = expression.evaluate({**side, related: 1})
            if low == high:
                continue
            sense = POSITIVE_UNATE if high else NEGATIVE_UNATE
            arcs.append(Arc(output, related, when_text(side), sense, side))
    return arcs
