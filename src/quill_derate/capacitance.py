from dataclasses import dataclass
from pathlib import Path

from .characterize import cell_arcs, circuit_text
from .kit import Kit
from .liberty import LibertyError, parse_file
from .spice import cache as results_cache
from .spice import runner
from .spice.deck import number, render

# The transient gives charge over swing as the integral of the input source's
# current from one settled state to the other. The second method sweeps the
# pin's DC level in 10 mV steps, takes the small-signal capacitance at each
# level from an AC analysis at 100 kHz, and integrates it over the swing.
# Charge is a function of state, so both give the change of the pin's charge
# between the same two settled states, and they can differ only by the
# transient's integration error and the sweep's quadrature error, each well
# under 0.5 %. The bound is 1 %, while a lost factor of 2, a wrong swing or a
# slew-derate slip would move the figure by tens of percent.
BOUND_PCT = 1.0
SWEEP_STEP = 0.01
FREQUENCY = 1e5
PROOF_CELL = "sky130_fd_sc_hd__nor2_8"
PROOF_PIN = "A"


class CapacitanceError(RuntimeError):
    pass


def biases(vdd: float) -> list:
    steps = round(vdd / SWEEP_STEP)
    if abs(steps * SWEEP_STEP - vdd) > 1e-9:
        raise CapacitanceError(f"the swing {vdd} V is not a whole number of {SWEEP_STEP} V steps")
    return [step * SWEEP_STEP for step in range(steps + 1)]


def sweep_deck(cell, arc, pin: str, kit: Kit, header, netlist: Path, load: float) -> str:
    vdd = header.voltage
    side = dict(arc.side)
    inputs = cell.inputs
    outputs = [output.name for output in cell.outputs]
    level = {name: 0.0 if name == pin else (vdd if side[name] else 0.0) for name in inputs}
    circuit = circuit_text(
        kit, header, netlist, cell.subcircuit.name, cell.subcircuit.ports, inputs, outputs,
        "\n".join(f"v_{name} in_{name} 0 dc {number(level[name])}{' ac 1' if name == pin else ''}"
                  for name in inputs))
    points = [f"alter c_{name} {number(load * 1e-12)}" for name in outputs]
    for index, level in enumerate(biases(vdd)):
        points += [f"alter v_{pin} dc = {number(level)}",
                   f"ac lin 1 {number(FREQUENCY)} {number(FREQUENCY)}",
                   f"let c = -imag(i(v_{pin})) / (2 * pi * {number(FREQUENCY)})",
                   f'echo "QD b{index} c=$&c"', "destroy all"]
    return render(runner.template("capacitance_ac.sp"), cell=cell.name, pin=pin, circuit=circuit,
                  points="\n".join(points))


def parse_sweep(text: str, count: int) -> list:
    points = runner.parse_output(text, {f"b{index}": ("c",) for index in range(count)})
    values = []
    for index in range(count):
        point = points[f"b{index}"]
        if not point.ok:
            raise runner.OutputError(f"bias point b{index} has no capacitance")
        values.append(point.values["c"])
    return values


def integrate(levels: list, capacitances: list) -> float:
    """Charge over the swing by the trapezoid rule."""
    if len(levels) != len(capacitances) or len(levels) < 2:
        raise CapacitanceError("the sweep needs two or more levels with a capacitance each")
    return sum((high - low) * (first + second) / 2
               for low, high, first, second in zip(levels, levels[1:], capacitances, capacitances[1:]))


def swept(cell, pin: str, kit: Kit, header, folder: Path, load: float, cache=None) -> dict:
    """Charge over swing of a pin by the sweep, per arc of that pin, in pF."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / f"{cell.name}.sp"
    netlist.write_text(cell.subcircuit.text + "\n")
    levels = biases(header.voltage)
    found = {}
    for arc in cell_arcs(cell):
        if arc.related_pin != pin:
            continue
        deck = sweep_deck(cell, arc, pin, kit, header, netlist, load)
        values, _ = results_cache.run(deck, folder / arc.key.replace("/", "_"), "sweep.sp",
                                      f"capacitance sweep {cell.name} {arc.key}",
                                      lambda text: parse_sweep(text, len(levels)), cache)
        if any(value <= 0 for value in values):
            raise CapacitanceError(f"{cell.name} {arc.key}: the sweep gives a capacitance that is not positive")
        found[arc.key] = integrate(levels, values) / header.voltage * 1e12
    if not found:
        raise CapacitanceError(f"{cell.name} has no arc from pin {pin}")
    return found


def written(library: Path, cell_name: str, pin: str) -> tuple:
    """rise_capacitance and fall_capacitance of a pin in a written library, in pF."""
    try:
        root = parse_file(library).root
    except LibertyError as error:
        raise CapacitanceError(str(error)) from None
    cell = root.group("cell", cell_name)
    if cell is None:
        raise CapacitanceError(f"{library} holds no cell {cell_name}")
    group = cell.group("pin", pin)
    values = None if group is None else (group.attr("rise_capacitance"), group.attr("fall_capacitance"))
    if values is None or None in values:
        raise CapacitanceError(f"{library}: {cell_name} pin {pin} has no rise_capacitance and fall_capacitance")
    return tuple(float(value) for value in values)


def error_pct(measured: float, reference: float) -> float:
    if reference <= 0:
        raise CapacitanceError(f"the swept capacitance {reference} pF is not positive")
    return 100.0 * abs(measured - reference) / reference


@dataclass
class Proof:
    cell: str
    pin: str
    rise_pf: float
    fall_pf: float
    swept_pf: float
    per_arc: dict

    @property
    def errors(self) -> dict:
        return {"rise": error_pct(self.rise_pf, self.swept_pf), "fall": error_pct(self.fall_pf, self.swept_pf)}

    @property
    def passed(self) -> bool:
        return all(error <= BOUND_PCT for error in self.errors.values())


def prove(library: Path, kit: Kit, folder: Path, cell_name: str = PROOF_CELL, pin: str = PROOF_PIN,
          cache=None) -> Proof:
    rise, fall = written(library, cell_name, pin)
    cell = kit.cell(cell_name)
    # the written value is the largest over the pin's arcs, so the sweep takes the largest too
    per_arc = swept(cell, pin, kit, kit.header(), folder, min(cell.loads), cache)
    return Proof(cell_name, pin, rise, fall, max(per_arc.values()), per_arc)
