import math
import tomllib
from dataclasses import dataclass
from importlib import resources
from pathlib import Path

from . import factors

CELL_LIST = resources.files("quill_derate") / "cells.toml"
ROLES = ("buffer", "enable")
# the full set's rule: every vector at 25.8 mV and each arc edge's worst vector at every other level
LEAST_EVERY_VECTOR_MV = (factors.UNSEEN_MV[1],)
CHECKED_LEVELS_MV = tuple(sorted(factors.UNSEEN_MV + factors.LEVELS_MV))
CELL_KEYS = {"name", "sets", "role"}
SET_KEYS = {"name", "ring", "no_ring", "validation"}
PLAN_KEYS = {"every_vector_mv"}


class CellListError(RuntimeError):
    pass


@dataclass(frozen=True)
class CellSet:
    name: str
    cells: tuple
    every_vector_mv: tuple      # levels at which every vector is judged
    worst_vector_mv: tuple      # levels at which each arc edge's worst vector is judged
    ring: tuple = ()            # the path ring's cells in loop order
    no_ring: str = ""           # why the set has no ring


@dataclass(frozen=True)
class CellList:
    path: object
    sets: dict                  # name -> CellSet
    roles: dict                 # cell name -> role, of the cells that have one

    def cell_set(self, name: str) -> CellSet:
        if name not in self.sets:
            raise CellListError(f"unknown cell set {name!r}; {self.path} has the sets {', '.join(sorted(self.sets))}")
        return self.sets[name]

    def role(self, role: str) -> list:
        return [cell for cell, found in self.roles.items() if found == role]


def read(path=None) -> CellList:
    """Every set of a cell list, each checked in full before any simulation."""
    path = CELL_LIST if path is None else path
    path = Path(path) if isinstance(path, str) else path
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise CellListError(f"cannot read the cell list {path}: {type(error).__name__}: {error}") from None

    def fail(text):
        raise CellListError(f"{path}: {text}")

    if not isinstance(data.get("cell"), list) or not data["cell"]:
        fail("no [[cell]] entry")
    unknown = set(data) - {"cell", "set"}
    if unknown:
        fail(f"unknown table {', '.join(sorted(unknown))}")
    members, roles = {}, {}
    for number, entry in enumerate(data["cell"], 1):
        if not isinstance(entry, dict) or not isinstance(entry.get("name"), str) or not entry["name"]:
            fail(f"cell entry {number} has no name")
        name = entry["name"]
        extra = set(entry) - CELL_KEYS
        if extra:
            fail(f"cell {name}: unknown key {', '.join(sorted(extra))}")
        sets = entry.get("sets")
        if not isinstance(sets, list) or not sets or not all(isinstance(item, str) and item for item in sets):
            fail(f"cell {name}: 'sets' must be a list of set names")
        if len(set(sets)) != len(sets):
            fail(f"cell {name} names a set twice, so it would run twice")
        if name in roles:
            fail(f"cell {name} is listed twice")
        role = entry.get("role")
        if role is not None and role not in ROLES:
            fail(f"cell {name}: role {role!r} is not one of {', '.join(ROLES)}")
        roles[name] = role
        for item in sets:
            members.setdefault(item, []).append(name)

    entries = data.get("set", [])
    if not isinstance(entries, list):
        fail("'set' must be an array of tables ([[set]])")
    found = {}
    for number, entry in enumerate(entries, 1):
        if not isinstance(entry, dict) or not isinstance(entry.get("name"), str) or not entry["name"]:
            fail(f"set entry {number} has no name")
        name = entry["name"]
        if name in found:
            fail(f"set {name} is described twice")
        if name not in members:
            fail(f"set {name}: no cell is in it")
        found[name] = one_set(entry, tuple(members[name]), roles, lambda text, name=name: fail(f"set {name}: {text}"))
    for name in members:
        if name not in found:
            fail(f"set {name}: no [[set]] entry, so it names neither its path ring nor that it has none")
    return CellList(path, found, {name: role for name, role in roles.items() if role is not None})


def one_set(entry: dict, cells: tuple, roles: dict, fail) -> CellSet:
    extra = set(entry) - SET_KEYS
    if extra:
        fail(f"unknown key {', '.join(sorted(extra))}")

    # the mapping check maps every written library, and ABC needs a buffer in each
    if not any(roles[cell] == "buffer" for cell in cells):
        fail("holds no cell of role buffer, which the mapping check needs in every library it maps")

    # path ring
    ring, no_ring = entry.get("ring"), entry.get("no_ring")
    if (ring is None) == (no_ring is None):
        fail("must name its path ring (ring) or state why it has none (no_ring), and not both")
    if no_ring is not None:
        if not isinstance(no_ring, str) or not no_ring.strip():
            fail("no_ring must give the reason as text")
        ring = ()
    else:
        if not isinstance(ring, list) or len(ring) < 2 or not all(isinstance(item, str) for item in ring):
            fail("ring must list at least two cells in loop order")
        outside = [cell for cell in ring if cell not in cells]
        if outside:
            fail(f"ring stage {', '.join(outside)} is not a cell of the set")
        if roles[ring[0]] != "enable":
            fail(f"the ring starts at {ring[0]}, which is not of role enable")
        ring, no_ring = tuple(ring), ""

    # validation plan
    plan = entry.get("validation")
    if plan is None:
        every = factors.UNSEEN_MV
    else:
        if not isinstance(plan, dict) or set(plan) != PLAN_KEYS:
            fail(f"validation must be a table holding {', '.join(sorted(PLAN_KEYS))} alone")
        levels = plan["every_vector_mv"]
        if not isinstance(levels, list) or not levels or not all(
                isinstance(level, (int, float)) and not isinstance(level, bool) and math.isfinite(level)
                for level in levels):
            fail("validation.every_vector_mv must be a list of levels in mV")
        others = [level for level in levels if level not in factors.UNSEEN_MV]
        if others:
            fail(f"validation.every_vector_mv names {', '.join(f'{level:g}' for level in others)} mV, which is not "
                 f"an unseen level ({', '.join(f'{level:g}' for level in factors.UNSEEN_MV)} mV)")
        if len(set(levels)) != len(levels):
            fail("validation.every_vector_mv names a level twice")
        short = [level for level in LEAST_EVERY_VECTOR_MV if level not in levels]
        if short:
            fail(f"validation.every_vector_mv leaves out {', '.join(f'{level:g}' for level in short)} mV, so the "
                 "plan judges less than the full set's rule (every vector at "
                 f"{', '.join(f'{level:g}' for level in LEAST_EVERY_VECTOR_MV)} mV and each arc edge's worst "
                 "vector at the other levels)")
        every = tuple(sorted(levels))
    worst = tuple(level for level in CHECKED_LEVELS_MV if level not in every)
    return CellSet(entry["name"], cells, every, worst, ring, no_ring)


def cell_set(name: str, path=None) -> CellSet:
    return read(path).cell_set(name)
