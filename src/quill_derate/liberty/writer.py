import os
import re
import tempfile
from pathlib import Path

from .tree import Complex, Define, Group, LibertyError, Number, Simple, Word, number_text

INDENT = "    "
BARE_QUOTE = re.compile(r'(?<!\\)(?:\\\\)*"')


def value_text(value):
    kind = type(value)
    if kind is Number:
        return value.text
    if kind is Word:
        return value
    if kind is str:
        if '"' in value and BARE_QUOTE.search(value):
            raise LibertyError(f"string holds an unescaped quote: {value!r}")
        return f'"{value}"'
    if kind is float or kind is int:
        return number_text(value)
    raise LibertyError(f"cannot write a value of type {kind.__name__}: {value!r}")


def write_group(group, depth, lines):
    pad = INDENT * depth
    try:
        group.check_table()
    except LibertyError as error:
        raise LibertyError(f"line {group.line}: {error}" if group.line else str(error)) from None

    args = ", ".join(map(value_text, group.args))
    lines.append(f"{pad}{group.kind} ({args}) {{")
    inner = pad + INDENT
    for child in group.children:
        kind = type(child)
        if kind is Simple:
            lines.append(f"{inner}{child.name} : {value_text(child.value)};")
        elif kind is Group:
            write_group(child, depth + 1, lines)
        elif kind is Define:
            lines.append(f"{inner}define({','.join(map(value_text, child.values))});")
        elif kind is Complex:
            write_complex(child, inner, lines)
        else:
            raise LibertyError(f"cannot write {kind.__name__} in group {group.label()}")
    lines.append(f"{pad}}}")


def write_complex(attribute, pad, lines):
    texts = [value_text(value) for value in attribute.values]

    # one row a line, as the kit writes its tables
    if attribute.name == "values" and len(texts) > 1 and all(type(value) is str
                                                             for value in attribute.values):
        row_pad = pad + INDENT
        lines.append(f"{pad}values({texts[0]}, \\")
        lines.extend(f"{row_pad}{text}, \\" for text in texts[1:-1])
        lines.append(f"{row_pad}{texts[-1]});")
    else:
        lines.append(f"{pad}{attribute.name}({', '.join(texts)});")


def write_text(root):
    """Liberty text of a group tree (or of a Document's root)."""
    root = getattr(root, "root", root)
    if type(root) is not Group:
        raise LibertyError(f"cannot write {type(root).__name__}, a Group is needed")
    lines = []
    write_group(root, 0, lines)
    lines.append("")
    return "\n".join(lines)


def write_file(root, path):
    """Write to a temporary name in the target folder, then rename over the target."""
    path = Path(path)
    try:
        text = write_text(root)
    except LibertyError as error:
        raise LibertyError(f"{path}: {error}") from None
    if not path.parent.is_dir():
        raise LibertyError(f"{path}: no such folder {path.parent}")

    handle, temporary = tempfile.mkstemp(prefix=f".{path.name}.", suffix=".tmp", dir=path.parent)
    try:
        os.fchmod(handle, 0o644)
        with os.fdopen(handle, "w", encoding="utf-8") as stream:
            stream.write(text)
        os.replace(temporary, path)
    except BaseException:
        os.unlink(temporary)
        raise
