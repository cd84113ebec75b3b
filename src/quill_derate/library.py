import copy
import re

from .characterize import TABLES
from .kit import Header, read_header
from .liberty import Complex, Group, Simple, Word, make_table, write_file
from .spice import runner

TEMPLATE_PREFIX = "qd_del"
TEMPLATE_GROUPS = {"lu_table_template", "power_lut_template", "output_current_template",
                   "pg_current_template", "ocv_table_template", "iv_lut_template"}
DROPPED_GROUPS = {"cell", "wire_load", "wire_load_table", "wire_load_selection"}
DROPPED_ATTRIBUTES = {"default_wire_load", "default_wire_load_mode", "default_wire_load_selection",
                      "default_wire_load_area", "default_wire_load_capacitance", "default_wire_load_resistance"}
SUPPLY_PINS = {"related_ground_pin": "VGND", "related_power_pin": "VPWR"}


class LibraryError(RuntimeError):
    pass


def template_name(slews: int, loads: int) -> str:
    return f"{TEMPLATE_PREFIX}_{slews}_{loads}"


def delay_template(slews: int, loads: int) -> Group:
    group = Group("lu_table_template", [template_name(slews, loads)])
    group.append(Simple("variable_1", Word("input_net_transition")))
    group.append(Simple("variable_2", Word("total_output_net_capacitance")))
    group.append(Complex("index_1", [", ".join(str(n) for n in range(1, slews + 1))]))
    group.append(Complex("index_2", [", ".join(str(n) for n in range(1, loads + 1))]))
    return group


def header(kit_library: Group, name: str, note: str) -> Group:
    """The kit's header values, without the data this library does not hold.

    Wire-load models and templates that no written table uses are left out,
    and the ramp's driver waveform is computed from the slew thresholds.
    """
    values = read_header(kit_library)
    root = Group("library", [name])
    for child in kit_library.children:
        if type(child) is Group and child.kind in DROPPED_GROUPS:
            continue
        if type(child) is Simple and child.name in DROPPED_ATTRIBUTES:
            continue
        if type(child) is Group and child.kind == "normalized_driver_waveform":
            root.append(driver_waveform(child, values))
            continue
        root.append(copy.deepcopy(child))
    root.set("comment", note)
    return root


def driver_waveform(kit_waveform: Group, values: Header) -> Group:
    """Time against normalised voltage of the deck's linear ramp.

    The ramp crosses the slew thresholds in the index slew times the
    derate, so it spans the whole swing in slew x derate / (upper - lower).
    """
    lower, upper = values.slew_points("rise")
    if values.slew_points("fall") != (lower, upper):
        raise LibraryError("rise and fall slew thresholds differ, so one ramp waveform cannot serve both")
    slews, voltages = kit_waveform.index(1), kit_waveform.index(2)
    if not slews or not voltages or kit_waveform.index(3) is not None:
        raise LibraryError("the kit's normalized_driver_waveform needs index_1 (slew) and index_2 (voltage) only")
    if any(not 0 <= voltage <= 1 for voltage in voltages):
        raise LibraryError(f"normalised voltages {voltages} are not within 0 to 1")
    rows = [[slew * values.slew_derate * voltage / (upper - lower) for voltage in voltages] for slew in slews]
    table = make_table("normalized_driver_waveform", kit_waveform.args[0] if kit_waveform.args else None,
                       [slews, voltages], rows)
    table.children.insert(2, Simple("driver_waveform_name", values.driver_waveform))
    return table


def used_templates(root: Group) -> set:
    used = set()
    stack = [root]
    while stack:
        group = stack.pop()
        for child in group.groups():
            if child.is_table and child.args:
                used.add(child.args[0])
            stack.append(child)
    return used


def drop_unused_templates(root: Group):
    used = used_templates(root)
    root.children = [child for child in root.children
                     if not (type(child) is Group and child.kind in TEMPLATE_GROUPS
                             and (not child.args or child.args[0] not in used))]


def add_templates(root: Group, sizes: set):
    position = max((i for i, child in enumerate(root.children)
                    if type(child) is Group and child.kind == "lu_table_template"), default=len(root.children) - 1)
    for offset, (slews, loads) in enumerate(sorted(sizes), start=1):
        root.children.insert(position + offset, delay_template(slews, loads))


def timing_group(tables) -> Group:
    arc = tables.arc
    group = Group("timing", [])
    group.append(Simple("related_pin", arc.related_pin))
    group.append(Simple("timing_sense", Word(arc.timing_sense)))
    group.append(Simple("timing_type", Word("combinational")))
    if arc.when:
        group.append(Simple("when", arc.when))
    template = template_name(len(tables.slews), len(tables.loads))
    for name in TABLES:
        group.append(make_table(name, template, [tables.slews, tables.loads], tables.tables[name]))
    return group


def cell_group(result, name: str, kit_cell: Group) -> tuple[Group, set]:
    """A cell of the written library from characterised tables."""
    cell = result.cell
    group = Group("cell", [name])
    group.append(Simple("area", cell.area))
    if cell.footprint:
        group.append(Simple("cell_footprint", cell.footprint))
    for name in ("driver_waveform_fall", "driver_waveform_rise"):
        if kit_cell.attr(name) is not None:
            group.append(Simple(name, kit_cell.attr(name)))
    for pg_pin in cell.pg_pins:
        group.append(copy.deepcopy(pg_pin))

    sizes = set()
    for pin in cell.inputs:
        rise, fall = result.capacitance[pin]
        node = Group("pin", [pin])
        node.append(Simple("direction", Word("input")))
        node.append(Simple("capacitance", (rise + fall) / 2))
        node.append(Simple("rise_capacitance", rise))
        node.append(Simple("fall_capacitance", fall))
        node.append(Simple("max_transition", max(cell.slews)))
        for key, value in SUPPLY_PINS.items():
            node.append(Simple(key, value))
        group.append(node)

    for output in cell.outputs:
        node = Group("pin", [output.name])
        node.append(Simple("direction", Word("output")))
        node.append(Simple("function", output.function))
        kit_pin = kit_cell.group("pin", output.name)
        power_down = kit_pin.attr("power_down_function") if kit_pin is not None else None
        if power_down:
            node.append(Simple("power_down_function", power_down))
        node.append(Simple("max_capacitance", max(cell.loads)))
        for key, value in SUPPLY_PINS.items():
            node.append(Simple(key, value))
        for tables in result.arcs:
            if tables.arc.output != output.name or not tables.ok:
                continue
            node.append(timing_group(tables))
            sizes.add((len(tables.slews), len(tables.loads)))
        group.append(node)
    return group, sizes


def write_library(path, kit_library: Group, name: str, cells: list, note: str):
    root = library_root(kit_library, name, cells, note)
    write_file(root, path)
    return root


def library_root(kit_library: Group, name: str, cells: list, note: str) -> Group:
    """cells: (result, written name); a timing group that failed is not written."""
    root = header(kit_library, name, note)
    sizes = set()
    for result, cell_name in cells:
        kit_cell = kit_library.group("cell", result.cell.name)
        if kit_cell is None:
            raise LibraryError(f"{result.cell.name} is not in the kit's library")
        group, used = cell_group(result, cell_name, kit_cell)
        sizes |= used
        root.append(group)
    add_templates(root, sizes)
    drop_unused_templates(root)
    return root


def generator_note(what: str) -> str:
    found = re.search(r"ngspice-\S+", runner.ngspice_version())
    version = found.group(0) if found else "ngspice"
    return f"{what}, written by quill-derate from its own runs of {version}"
