import math
from dataclasses import dataclass

from . import stress
from .logic import vector_index

# a gate within this share of the supply from its off rail holds its device off
OFF_SHARE = 0.1


class RunClassError(RuntimeError):
    pass


@dataclass(frozen=True)
class RunClass:
    """Shared runs of one timing group whose shifts agree on every device that does not stay off.

    The first run (lowest vector index) is the representative, whose grid
    gives every member its shift tables.
    """
    cell: str
    arc: str
    runs: tuple     # run names, the representative first
    vectors: tuple  # (run name, its vectors) for every run
    off: tuple      # devices taken as off through the timing group

    @property
    def representative(self) -> str:
        return self.runs[0]

    def vectors_of(self, run: str) -> tuple:
        return dict(self.vectors)[run]


def end_states(arc, inputs: list) -> tuple:
    """The when state with the related pin low and with it high, as vector bits."""
    side = dict(arc.side)
    missing = [pin for pin in inputs if pin != arc.related_pin and pin not in side]
    if missing:
        raise RunClassError(f"{arc.key}: the when state does not set {', '.join(missing)}")
    return tuple("".join(str(value) if pin == arc.related_pin else str(side[pin]) for pin in inputs)
                 for value in (0, 1))


def gate_volts(cell, found: dict, bits: str) -> dict:
    """Each device's gate voltage at one vector's operating point."""
    vector = found.get(bits)
    if vector is None:
        raise RunClassError(f"{cell.name} vector {bits}: no operating point")
    gates = {}
    for bias in getattr(vector, "biases", None) or []:
        gates[getattr(bias, "device", None)] = getattr(bias, "gate", None)
    for device in cell.subcircuit.devices:
        value = gates.get(device.name)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise RunClassError(f"{cell.name} vector {bits}: the operating point gives device {device.name} "
                                f"no gate voltage that can be read ({value!r})")
    return {device.name: gates[device.name] for device in cell.subcircuit.devices}


def stays_off(device, gates: list, vdd: float) -> bool:
    """A PMOS gate at VDD or an NMOS gate at ground, within a tenth of the supply, at every given state."""
    if device.is_pmos:
        return all(vdd - gate <= OFF_SHARE * vdd for gate in gates)
    if device.is_nmos:
        return all(gate <= OFF_SHARE * vdd for gate in gates)
    raise RunClassError(f"device {device.name} ({device.model}) is neither pfet nor nfet")


def off_devices(cell, arc, found: dict, vdd: float) -> tuple:
    """Devices that stay off through a timing group, from the operating points of its two end states."""
    if not isinstance(vdd, (int, float)) or not math.isfinite(vdd) or vdd <= 0:
        raise RunClassError(f"{cell.name}: the supply {vdd!r} V is not a positive number")
    states = [gate_volts(cell, found, bits) for bits in end_states(arc, cell.inputs)]
    return tuple(device.name for device in cell.subcircuit.devices
                 if stays_off(device, [gates[device.name] for gates in states], vdd))


def shift_map(run) -> dict:
    """Device to shift of a shared run, per volt of level."""
    return dict(stress.run_shifts(run, 1.0))


def arc_classes(cell, arc, runs: list, found: dict, vdd: float) -> list:
    off = off_devices(cell, arc, found, vdd)
    ordered = sorted(runs, key=lambda run: min(vector_index(bits) for bits in run.vectors))
    groups = {}
    for run in ordered:
        key = tuple(sorted((device, shift) for device, shift in shift_map(run).items() if device not in off))
        groups.setdefault(key, []).append(run)
    return [RunClass(cell.name, arc.key, tuple(run.name for run in members),
                     tuple((run.name, tuple(run.vectors)) for run in members), off)
            for members in groups.values()]


def cell_classes(cell, arcs: list, found: dict, vdd: float) -> list:
    """The run classes of every timing group of a cell, from its stress analysis."""
    runs, _ = stress.shared_runs(cell.name, found)
    return [entry for arc in arcs for entry in arc_classes(cell, arc, runs, found, vdd)]


class Index:
    """The class of each (cell, timing group, run)."""

    def __init__(self, classes: list):
        self.of = {}
        for entry in classes:
            for run in entry.runs:
                key = (entry.cell, entry.arc, run)
                if key in self.of:
                    raise RunClassError(f"{entry.cell} {entry.arc}: run {run} is in two classes")
                self.of[key] = entry

    def get(self, cell: str, arc: str, run: str | None):
        return None if run is None else self.of.get((cell, arc, run))

    def members(self, cell: str, arc: str, run: str) -> list:
        """(run, vector) of every run of a run's class, none for a run without a class."""
        entry = self.get(cell, arc, run)
        if entry is None:
            return []
        return [(member, bits) for member, found in entry.vectors for bits in found]


def data(classes: list) -> list:
    """Each pair's class and the devices taken as off, for build/shifts.json."""
    return [{"cell": entry.cell, "arc": entry.arc, "run": run, "class": entry.representative,
             "off": list(entry.off)} for entry in classes for run in entry.runs]
