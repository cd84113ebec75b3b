import math
import re

NUMBER_PATTERN = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
NUMBER_LIST = re.compile(rf"\s*{NUMBER_PATTERN}(?:\s*,\s*{NUMBER_PATTERN})*\s*")
NUMBER_TEXT = re.compile(NUMBER_PATTERN)
MAX_INDEX = 4


class LibertyError(Exception):
    pass


class Number(float):
    """A number read from a file, which keeps its source text for writing."""

    __slots__ = ("text",)

    def __new__(cls, text):
        number = float.__new__(cls, text)
        number.text = text
        return number

    def __repr__(self):
        return f"Number({self.text!r})"


class Word(str):
    """A bare word, written without quotes."""

    __slots__ = ()

    def __repr__(self):
        return f"Word({str(self)!r})"


def same_value(first, second):
    if type(first) is not type(second):
        return False
    if type(first) is Number:
        return first.text == second.text
    return first == second


def same_values(first, second):
    return len(first) == len(second) and all(map(same_value, first, second))


def normalize(value):
    if isinstance(value, (Number, str)):
        return value
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise LibertyError(f"cannot hold a value of type {type(value).__name__}: {value!r}")
    if not math.isfinite(value):
        raise LibertyError(f"cannot hold a non-finite number: {value!r}")
    return float(value)


def number_text(value):
    if type(value) is Number:
        return value.text
    if not math.isfinite(value):
        raise LibertyError(f"cannot write a non-finite number: {value!r}")
    return "%.7g" % value


class Simple:
    __slots__ = ("name", "value", "line")

    def __init__(self, name, value, line=None):
        self.name = name
        self.value = normalize(value)
        self.line = line

    def __eq__(self, other):
        return (type(other) is Simple and self.name == other.name
                and same_value(self.value, other.value))

    __hash__ = None

    def __repr__(self):
        return f"Simple({self.name!r}, {self.value!r})"


class Complex:
    __slots__ = ("name", "values", "line")

    def __init__(self, name, values, line=None):
        self.name = name
        self.values = [normalize(value) for value in values]
        self.line = line

    def __eq__(self, other):
        return (type(other) is type(self) and self.name == other.name
                and same_values(self.values, other.values))

    __hash__ = None

    def __repr__(self):
        return f"{type(self).__name__}({self.name!r}, {self.values!r})"


class Define(Complex):
    __slots__ = ()

    def __init__(self, values, line=None):
        super().__init__("define", values, line)

    def __repr__(self):
        return f"Define({self.values!r})"


def entry_count(values):
    """Number of entries in the strings of an index or values attribute."""
    count = 0
    for value in values:
        if type(value) is str:
            if NUMBER_LIST.fullmatch(value) is None:
                raise LibertyError(f"non-numeric entry {bad_entry(value)!r}")
            count += value.count(",") + 1
        elif isinstance(value, float):
            count += 1
        else:
            raise LibertyError(f"non-numeric entry {str(value)!r}")
    return count


def bad_entry(text):
    for entry in text.split(","):
        if NUMBER_TEXT.fullmatch(entry.strip()) is None:
            return entry.strip()
    return text


def entry_floats(values):
    numbers = []
    for value in values:
        if type(value) is str:
            numbers.extend(map(float, value.split(",")))
        else:
            numbers.append(float(value))
    return numbers


class Group:
    __slots__ = ("kind", "args", "children", "line")

    def __init__(self, kind, args=(), children=(), line=None):
        self.kind = kind
        self.args = [value if isinstance(value, str) else str(value) for value in args]
        self.children = list(children)
        self.line = line

    def __eq__(self, other):
        return (type(other) is Group and self.kind == other.kind
                and same_values(self.args, other.args) and self.children == other.children)

    __hash__ = None

    def __repr__(self):
        return f"Group({self.kind!r}, {self.args!r}, {len(self.children)} children)"

    # lookups
    def groups(self, kind=None):
        return [child for child in self.children
                if type(child) is Group and (kind is None or child.kind == kind)]

    def group(self, kind, arg=None):
        for child in self.children:
            if type(child) is Group and child.kind == kind:
                if arg is None or (child.args and child.args[0] == arg):
                    return child
        return None

    def _simple(self, name):
        for child in self.children:
            if type(child) is Simple and child.name == name:
                return child
        return None

    def _complex(self, name):
        for child in self.children:
            if isinstance(child, Complex) and child.name == name:
                return child
        return None

    def attr(self, name):
        found = self._simple(name)
        return None if found is None else found.value

    def attr_text(self, name):
        """Value as it is written, numbers in their source text and strings without quotes."""
        found = self._simple(name)
        if found is None:
            return None
        if isinstance(found.value, str):
            return str(found.value)
        return number_text(found.value)

    def complex(self, name):
        found = self._complex(name)
        return None if found is None else list(found.values)

    # edits
    def set(self, name, value):
        node = Simple(name, value)
        for position, child in enumerate(self.children):
            if type(child) is Simple and child.name == name:
                node.line = child.line
                self.children[position] = node
                return
        self.children.append(node)

    def remove(self, name):
        kept = [child for child in self.children
                if (child.kind if type(child) is Group else child.name) != name]
        removed = len(self.children) - len(kept)
        self.children = kept
        return removed

    def append(self, node):
        if not isinstance(node, (Group, Simple, Complex)):
            raise LibertyError(f"cannot append {type(node).__name__} to group {self.kind}")
        self.children.append(node)

    # tables
    @property
    def is_table(self):
        return self._complex("values") is not None

    def index(self, number):
        found = self._complex(f"index_{number}")
        return None if found is None else entry_floats(found.values)

    def values(self):
        found = self._complex("values")
        if found is None:
            raise LibertyError(f"group {self.label()} holds no values")
        return entry_floats(found.values)

    def matrix(self):
        present = [number for number in range(1, MAX_INDEX + 1)
                   if self._complex(f"index_{number}") is not None]
        if present != [1, 2]:
            raise LibertyError(f"table {self.label()} is not a 2-index table")
        width = len(self.index(2))
        flat = self.values()
        return [flat[start:start + width] for start in range(0, len(flat), width)]

    def label(self):
        return f"{self.kind} ({', '.join(self.args)})" if self.args else self.kind

    def check_table(self):
        """Raise LibertyError unless the values match the product of the index lengths."""
        values = self._complex("values")
        if values is None:
            return
        sizes = []
        for number in range(1, MAX_INDEX + 1):
            index = self._complex(f"index_{number}")
            if index is not None:
                sizes.append(self._count(index))
        count = self._count(values)
        expected = math.prod(sizes)
        if count != expected:
            if not sizes:
                given = "a table without indices holds 1"
            elif len(sizes) == 1:
                given = f"its index gives {expected}"
            else:
                given = f"its indices give {expected} ({' x '.join(map(str, sizes))})"
            raise LibertyError(f"table {self.label()} holds {count} values, {given}")

    def _count(self, attribute):
        try:
            return entry_count(attribute.values)
        except LibertyError as error:
            fault = LibertyError(f"{error} in {attribute.name} of {self.label()}")
            fault.line = attribute.line
            raise fault from None


def make_table(kind, template, indices, rows):
    """New table group from index lists and rows of numbers, one string per row."""
    if len(indices) > MAX_INDEX:
        raise LibertyError(f"table {kind} has {len(indices)} indices, at most {MAX_INDEX} allowed")
    if len(rows) and isinstance(rows[0], (int, float)):
        rows = [rows]
    width = len(indices[-1]) if indices else 1
    for row in rows:
        if len(row) != width:
            raise LibertyError(f"table {kind} has a row of {len(row)} values, "
                               f"its last index gives {width}")

    table = Group(kind, [] if template is None else [template])
    for number, index in enumerate(indices, start=1):
        table.append(Complex(f"index_{number}", [list_text(index)]))
    table.append(Complex("values", [list_text(row) for row in rows]))
    table.check_table()
    return table


def list_text(numbers):
    if len(numbers) == 0:
        raise LibertyError("empty number list")
    return ", ".join(number_text(normalize(number)) for number in numbers)
