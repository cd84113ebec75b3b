import re
import threading
from dataclasses import dataclass, field
from pathlib import Path

from lark import Lark, Transformer
from lark.lexer import PatternStr
from lark.exceptions import UnexpectedCharacters, UnexpectedEOF, UnexpectedInput, UnexpectedToken

from .tree import Complex, Define, Group, LibertyError, Number, Simple, Word

GRAMMAR = Path(__file__).with_name("liberty.lark")
CONTINUED = re.compile(r"\\[ \t]*\r?\n")

# values of a whole-statement token, matched the way the grammar lexes them
VALUE_PATTERN = (r'"([^"\\]*(?:\\[\s\S][^"\\]*)*)"'
                 r'|([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?(?![^\s,;:(){}"\\]))'
                 r'|([^\s,;:(){}"\\/][^\s,;:(){}"\\]*(?:[ \t]+[^\s,;:(){}"\\/][^\s,;:(){}"\\]*)*)')
VALUE = re.compile(VALUE_PATTERN)
SIMPLE_PARTS = re.compile(r'([A-Za-z_][A-Za-z0-9_.]*)\s*(?:\\[ \t]*\r?\n\s*)*:'
                          r'\s*(?:\\[ \t]*\r?\n\s*)*(?:' + VALUE_PATTERN + ")")
NAME_END = " \t\r\n\\"


@dataclass
class Document:
    root: Group
    dropped: list = field(default_factory=list)
    name: str = "<text>"

    @property
    def dropped_count(self):
        return len(self.dropped)


class SourceError(Exception):
    def __init__(self, line, message):
        super().__init__(message)
        self.line = line
        self.message = message


def unquote(text):
    text = text[1:-1]
    if "\\" in text:
        text = CONTINUED.sub("", text)
    return text


def convert(token):
    kind = token.type
    if kind == "STRING":
        return unquote(token.value)
    if kind == "NUMBER":
        return Number(token.value)
    return Word(token.value)


def line_values(text):
    return [value_of(*match.groups()) for match in VALUE.finditer(text)]


def split_line(text, closer):
    """Name and argument text of a complex attribute or group head token."""
    opening = text.index("(")
    closing = text.rindex(")", 0, text.rindex(closer))
    return text[:opening].rstrip(NAME_END), text[opening + 1:closing]


def value_of(quoted, number, word):
    if quoted is not None:
        return CONTINUED.sub("", quoted) if "\\" in quoted else quoted
    if number is not None:
        return Number(number)
    return Word(word)


# the parser builds nodes without the constructors, whose value checks
# parsed tokens never need
_new = object.__new__


def simple_node(name, value, line):
    node = _new(Simple)
    node.name = name
    node.value = value
    node.line = line
    return node


def complex_node(name, values, line):
    node = _new(Define if name == "define" else Complex)
    node.name = name
    node.values = values
    node.line = line
    return node


def group_node(kind, args, children, line):
    node = _new(Group)
    node.kind = kind
    node.args = args
    node.children = children
    node.line = line
    return node


class Builder(Transformer):
    def __init__(self):
        super().__init__()
        self.dropped = []

    def comment(self, token):
        self.dropped.append((token.line, token.value))

    def stray(self, children):
        token = children[0]
        self.dropped.append((token.line, token.value))
        return None

    def args(self, children):
        return [convert(token) for token in children]

    # whole-statement tokens, built as they are shifted
    def SIMPLE_LINE(self, token):
        name, quoted, number, word = SIMPLE_PARTS.match(token.value).groups()
        return simple_node(name, value_of(quoted, number, word), token.line)

    def COMPLEX_LINE(self, token):
        name, inner = split_line(token.value, ";")
        return complex_node(name, line_values(inner), token.line)

    def simple(self, children):
        name, value = children
        return simple_node(name.value, convert(value), name.line)

    def complex(self, children):
        name, values = children
        return complex_node(name.value, values or [], name.line)

    def group(self, children):
        first = children[0]
        if first.type == "GROUP_HEAD":
            kind, inner = split_line(first.value, "{")
            args = line_values(inner)
            body = children[1:]
        else:
            kind = first.value
            args = children[1] or []
            body = children[2:]
        args = [Word(value.text) if type(value) is Number else value for value in args]
        body = [child for child in body if child is not None]
        group = group_node(kind, args, body, first.line)

        for child in body:
            if type(child) is Complex and child.name == "values":
                try:
                    group.check_table()
                except LibertyError as error:
                    raise SourceError(getattr(error, "line", None) or child.line, str(error)) from None
                break
        return group

    def start(self, children):
        return next(child for child in children if child is not None)


_lock = threading.Lock()
_builder = Builder()
_parser = None


def lark_parser():
    global _parser
    if _parser is None:
        _parser = Lark(GRAMMAR.read_text(), parser="lalr", lexer="contextual",
                       transformer=_builder, lexer_callbacks={"COMMENT": _builder.comment})
    return _parser


def parse_text(text, name="<text>"):
    """Parse Liberty text into a Document. Raises LibertyError naming `name` on any fault."""
    with _lock:
        parser = lark_parser()
        _builder.dropped = []
        try:
            root = parser.parse(text)
        except SourceError as error:
            raise LibertyError(f"{name}:{error.line}: {error.message}") from None
        except UnexpectedInput as error:
            raise LibertyError(syntax_message(error, text, name)) from None
        dropped = _builder.dropped
        _builder.dropped = []
    return Document(root=root, dropped=dropped, name=name)


def read_source(path):
    path = Path(path)
    try:
        return path.read_text(encoding="utf-8")
    except FileNotFoundError:
        raise LibertyError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise LibertyError(f"{path}: cannot read: {error}") from None


def parse_file(path):
    return parse_text(read_source(path), name=str(path))


def syntax_message(error, text, name):
    at_end = isinstance(error, UnexpectedEOF) or getattr(error, "line", -1) < 1
    if isinstance(error, UnexpectedToken) and error.token.type == "$END":
        at_end = True
    if at_end:
        line = text.count("\n") + 1
        column = len(text) - text.rfind("\n")
        found = "end of file"
    else:
        line, column = error.line, error.column
        if isinstance(error, UnexpectedToken):
            found = repr(error.token.value.strip().split("\n")[0][:40])
        else:
            found = repr(text[error.pos_in_stream])

    names = getattr(error, "expected", None) or getattr(error, "allowed", None) or ()
    expected = sorted({terminal_text(name) for name in names} - {None})
    hint = f" (expected {', '.join(expected)})" if expected else ""
    return f"{name}:{line}:{column}: syntax error, unexpected {found}{hint}"


def terminal_text(name):
    # whole-statement tokens always have a split form beside them
    if name in ("SIMPLE_LINE", "COMPLEX_LINE", "GROUP_HEAD"):
        return None
    if name == "_CLOSE":
        return "'}'"
    if name == "$END":
        return "end of file"
    try:
        pattern = lark_parser().get_terminal(name).pattern
    except KeyError:
        return name.lower()
    return repr(pattern.value) if isinstance(pattern, PatternStr) else name.lower()
