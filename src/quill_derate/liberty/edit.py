import os
import re
import tempfile
from pathlib import Path

from .parser import VALUE, parse_text, read_source, value_of
from .tree import Complex, Group, LibertyError, Simple
from .writer import write_text

MERGE_LIMIT = 50_000
STRICT = ("unit", "default", "operating_conditions")
UNIT_NAMES = ("time_unit", "voltage_unit", "current_unit", "pulling_resistance_unit",
              "leakage_power_unit", "capacitive_load_unit")
STEP = re.compile(r"([A-Za-z_][A-Za-z0-9_.]*)(?:\((.*)\))?(?:\[(\d+)\])?")


# paths such as cell(sky130_fd_sc_hd__inv_1)/pin(A)/capacitance
def split_path(path):
    steps = []
    for text in path.split("/"):
        match = STEP.fullmatch(text.strip())
        if match is None:
            raise LibertyError(f"cannot read path step {text!r} of {path}")
        kind, argument, number = match.groups()
        steps.append((kind, argument, None if number is None else int(number)))
    if not steps or steps[-1][1] is not None or steps[-1][2] is not None:
        raise LibertyError(f"path {path} must end in an attribute name")
    return steps


def step_text(kind, argument, number):
    text = kind if argument is None else f"{kind}({argument})"
    return text if number is None else f"{text}[{number}]"


def find_group(root, steps, path):
    """The group that the path's group steps lead to from the library group."""
    group = root
    for kind, argument, number in steps:
        found = [child for child in group.children if type(child) is Group and child.kind == kind
                 and (argument is None or (child.args[:1] == [argument] if argument else not child.args))]
        if number is not None:
            if not 1 <= number <= len(found):
                raise LibertyError(f"{path}: {step_text(kind, argument, number)} is not in "
                                   f"{group.label()}, which has {len(found)}")
            group = found[number - 1]
        elif len(found) == 1:
            group = found[0]
        elif not found:
            raise LibertyError(f"{path}: {group.label()} has no {step_text(kind, argument, None)}")
        else:
            raise LibertyError(f"{path}: {group.label()} has {len(found)} groups "
                               f"{step_text(kind, argument, None)}; choose one with [N]")
    return group


def attribute_value(text):
    """A value as it would be written in a file: a number, a quoted string or a bare word."""
    match = VALUE.fullmatch(text.strip())
    if match is None:
        raise LibertyError(f"cannot read value {text!r}")
    return value_of(*match.groups())


def set_attribute(root, path, text):
    steps = split_path(path)
    group = find_group(root, steps[:-1], path)
    name = steps[-1][0]
    if any(type(child) is Complex and child.name == name for child in group.children):
        raise LibertyError(f"{path}: {name} is a complex attribute, which edit does not set")
    group.set(name, attribute_value(text))


def delete_attribute(root, path):
    steps = split_path(path)
    group = find_group(root, steps[:-1], path)
    name = steps[-1][0]
    kept = [child for child in group.children
            if type(child) is Group or child.name != name]
    if len(kept) == len(group.children):
        raise LibertyError(f"{path}: {group.label()} has no attribute {name}")
    group.children = kept


# subset, split and merge
def cells(root):
    return [child for child in root.children if type(child) is Group and child.kind == "cell"]


def cell_name(cell):
    if not cell.args:
        raise LibertyError(f"a cell group without a name at line {cell.line}")
    return cell.args[0]


def header_of(root):
    return Group(root.kind, root.args, [child for child in root.children
                                        if not (type(child) is Group and child.kind == "cell")], root.line)


def subset(root, names):
    known = {cell_name(cell) for cell in cells(root)}
    unknown = [name for name in names if name not in known]
    if unknown:
        raise LibertyError(f"no cell {', '.join(unknown)} in library {root.label()}")
    wanted = set(names)
    return Group(root.kind, root.args, [child for child in root.children
                                        if not (type(child) is Group and child.kind == "cell")
                                        or cell_name(child) in wanted], root.line)


def split(root):
    """One library a cell, each with the whole header, as (cell name, text) pairs."""
    parts = []
    for cell in cells(root):
        library = subset(root, [cell_name(cell)])
        text = write_text(library)
        size = len(text.encode("utf-8"))
        if size >= MERGE_LIMIT:
            raise LibertyError(f"{cell_name(cell)}.lib would be {size} bytes, not under {MERGE_LIMIT}")
        parts.append((cell_name(cell), text))
    if not parts:
        raise LibertyError(f"library {root.label()} holds no cell")
    return parts


def is_template(node):
    return type(node) is Group and node.kind.endswith("_template")


def agreement_items(root):
    """The header parts that one-cell files must agree on, by key."""
    items = {}
    for child in root.children:
        if type(child) in (Simple, Complex) and child.name in UNIT_NAMES:
            items[("unit", child.name)] = child
        elif is_template(child) or (type(child) is Group and child.kind == "operating_conditions"):
            items[(child.kind, tuple(child.args))] = child
        elif type(child) is Simple and child.name == "default_operating_conditions":
            items[("default", child.name)] = child
    return items


def merge(parts):
    """One library from (name, size, tree) one-cell parts under the first part's header."""
    if not parts:
        raise LibertyError("no file to merge")
    first_name, _, first = parts[0]
    merged = header_of(first)
    agreed = agreement_items(first)
    strict = {key for key in agreed if key[0] in STRICT}
    seen = {}
    added = []
    for name, size, root in parts:
        if size >= MERGE_LIMIT:
            raise LibertyError(f"{name} is {size} bytes, not under {MERGE_LIMIT}")
        found = cells(root)
        if len(found) != 1:
            raise LibertyError(f"{name} holds {len(found)} cells, not one")

        items = agreement_items(root)
        here = {key for key in items if key[0] in STRICT}
        if here != strict:
            key = sorted(here ^ strict)[0]
            raise LibertyError(f"{name}: {node_text(key)} is only in {name if key in here else first_name}")
        for key, node in items.items():
            if key not in agreed:
                agreed[key] = node
                added.append(node)
            elif agreed[key] != node:
                raise LibertyError(f"{name}: {node_text(key)} disagrees with {first_name}")

        cell = found[0]
        if cell_name(cell) in seen:
            raise LibertyError(f"{name}: cell {cell_name(cell)} is also in {seen[cell_name(cell)]}")
        seen[cell_name(cell)] = name
        merged.children.append(cell)

    # templates that only later parts hold go after the last template of the header
    if added:
        last = max((position for position, child in enumerate(merged.children) if is_template(child)),
                   default=-1)
        merged.children[last + 1:last + 1] = added
    return merged


def node_text(key):
    kind, name = key
    if kind in ("unit", "default"):
        return name
    return f"{kind} ({', '.join(name)})"


def read_part(path):
    path = Path(path)
    text = read_source(path)
    return str(path), len(text.encode("utf-8")), parse_text(text, name=str(path)).root


# writing several files at once
def write_texts(pairs, folder):
    """Write (file name, text) pairs into folder, every one or none."""
    folder = Path(folder)
    if not folder.is_dir():
        raise LibertyError(f"{folder}: no such folder")
    temporaries = []
    try:
        for name, text in pairs:
            handle, temporary = tempfile.mkstemp(prefix=f".{name}.", suffix=".tmp", dir=folder)
            temporaries.append((temporary, folder / name))
            os.fchmod(handle, 0o644)
            with os.fdopen(handle, "w", encoding="utf-8") as stream:
                stream.write(text)
    except BaseException:
        for temporary, _ in temporaries:
            Path(temporary).unlink(missing_ok=True)
        raise
    for temporary, target in temporaries:
        os.replace(temporary, target)
    return [target for _, target in temporaries]
