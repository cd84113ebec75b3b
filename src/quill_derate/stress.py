import re
from dataclasses import dataclass
from pathlib import Path

from .kit import Cell, Header, Kit, Subcircuit
from .logic import vectors
from .spice import cache as results_cache
from .spice import runner
from .spice.deck import number, render

GROUND_PORTS = ("VGND", "VNB")
SUPPLY_NETS = {"VPWR": "vpwr", "VPB": "vpb"}


class StressError(RuntimeError):
    pass


@dataclass
class DeviceBias:
    device: str
    gate: float
    source: float
    vgs: float
    stressed: bool


@dataclass
class VectorStress:
    bits: str
    biases: list

    @property
    def stressed(self) -> list:
        return [bias.device for bias in self.biases if bias.stressed]


def net_names(subcircuit: Subcircuit, inputs: list, outputs: list) -> dict:
    nets = {}
    for port in subcircuit.ports:
        if port in GROUND_PORTS:
            nets[port] = "0"
        elif port in SUPPLY_NETS:
            nets[port] = SUPPLY_NETS[port]
        elif port in inputs:
            nets[port] = f"in_{port.lower()}"
        elif port in outputs:
            nets[port] = f"out_{port.lower()}"
        else:
            raise StressError(f"{subcircuit.name}: port {port} is neither a pin nor a supply")
    return nets


def op_deck(cell: Cell, kit: Kit, header: Header, netlist: Path) -> str:
    inputs = cell.inputs
    outputs = [pin.name for pin in cell.outputs]
    nets = net_names(cell.subcircuit, inputs, outputs)
    points = []
    for bits in vectors(inputs):
        for pin, bit in zip(inputs, bits):
            points.append(f"alter vin_{pin} dc = {number(header.voltage if bit == '1' else 0.0)}")
        points += ["op", f'echo "QD BEGIN v{bits}"', "print all", 'echo "QD STOP"', "destroy all"]
    return render(
        runner.template("op.sp"), cell=cell.name, models=kit.model_lines, netlist=netlist.resolve(),
        temperature=number(header.temperature), vdd=number(header.voltage),
        input_sources="\n".join(f"vin_{pin} {nets[pin]} 0 dc 0" for pin in inputs),
        ports=" ".join(nets[port] for port in cell.subcircuit.ports), subckt=cell.subcircuit.name,
        points="\n".join(points))


_VOLTAGE = re.compile(r"^(\S+) = (\S+)$")


def parse_op(text: str, bit_strings: list) -> dict:
    """Node voltages per vector from the print blocks of the op session."""
    blocks = {}
    current = None
    ended = False
    for number_, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if line.startswith("QD BEGIN "):
            current = line.split()[2]
            if current in blocks:
                raise runner.OutputError(f"line {number_}: vector {current} printed twice")
            blocks[current] = {}
            continue
        if line == "QD STOP":
            current = None
            continue
        if line == runner.END_TAG:
            ended = True
            continue
        if current is None or not line:
            continue
        match = _VOLTAGE.match(line)
        if match is None:
            raise runner.OutputError(f"line {number_}: cannot read {line!r} in vector {current}")
        name, raw = match.groups()
        try:
            blocks[current][name.lower()] = float(raw)
        except ValueError:
            raise runner.OutputError(f"line {number_}: {name} = {raw!r} is not a number") from None
    if not ended:
        raise runner.OutputError("the operating-point session ended before its end marker")
    missing = [bits for bits in bit_strings if f"v{bits}" not in blocks]
    if missing:
        raise runner.OutputError(f"no operating point for vector {missing[0]}")
    return {bits: blocks[f"v{bits}"] for bits in bit_strings}


def classify(cell: Cell, voltages: dict, vdd: float) -> list:
    """Stressed PMOS at one vector: gate low against a high source, Vgs < -VDD/2."""
    nets = net_names(cell.subcircuit, cell.inputs, [pin.name for pin in cell.outputs])

    def voltage(node: str) -> float:
        top = nets.get(node)
        if top == "0":
            return 0.0
        name = top if top is not None else f"xdut.{node}"
        try:
            return voltages[name.lower()]
        except KeyError:
            raise StressError(f"{cell.name}: no operating-point voltage for node {node}") from None

    biases = []
    for device in cell.subcircuit.devices:
        gate = voltage(device.gate)
        if device.is_pmos:
            source = max(voltage(device.drain), voltage(device.source))
        elif device.is_nmos:
            source = min(voltage(device.drain), voltage(device.source))
        else:
            raise StressError(f"{cell.name}: device {device.name} ({device.model}) is neither pfet nor nfet")
        vgs = gate - source
        stressed = device.is_pmos and vgs < -vdd / 2
        biases.append(DeviceBias(device.name, gate, source, vgs, stressed))
    return biases


def analyse(cell: Cell, kit: Kit, header: Header, folder: Path, cache=None) -> tuple[dict, bool]:
    """Stress of every vector, and whether the operating points came from the cache."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / f"{cell.name}.sp"
    netlist.write_text(cell.subcircuit.text + "\n")
    bit_strings = vectors(cell.inputs)
    try:
        voltages, cached = results_cache.run(op_deck(cell, kit, header, netlist), folder, "op.sp", f"op {cell.name}",
                                        lambda output: parse_op(output, bit_strings), cache)
    except runner.OutputError as error:
        raise StressError(f"session op {cell.name}: {error} (output in {folder / 'ngspice.out'})") from None
    return {bits: VectorStress(bits, classify(cell, voltages[bits], header.voltage)) for bits in bit_strings}, cached


def variant_name(cell_name: str, bits: str) -> str:
    return f"{cell_name}__v{bits}"


def shifted_subcircuit(subcircuit: Subcircuit, name: str, shifts: dict) -> str:
    """The cell with a series source on every MOS gate.

    shifts maps device name to volts, and every other source is 0; the gate
    terminal sits at gate net + value, so a positive value raises a PMOS
    threshold's magnitude. A session sets the sources with alter.
    """
    unknown = sorted(set(shifts) - {device.name for device in subcircuit.devices})
    if unknown:
        raise StressError(f"{subcircuit.name}: no device named {', '.join(unknown)}")
    lines = [f".subckt {name} {' '.join(subcircuit.ports)}"]
    for device in subcircuit.devices:
        terminal = f"qd_gate_{device.name}"
        text = number(shifts.get(device.name, 0.0))
        lines.append(f"{device.name} {device.drain} {terminal} {device.source} {device.bulk} "
                     f"{device.model} {device.rest}".rstrip())
        lines.append(f"VSH_{device.name} {terminal} {device.gate} {text}")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def level_shifts(stress: VectorStress, dvth_volts: float) -> dict:
    return {device: dvth_volts for device in stress.stressed}


def corner_name(level_mv: float) -> str:
    return "bti_" + f"{level_mv:g}".replace(".", "p") + "mV"


@dataclass
class SharedRun:
    """One direct run that every vector with this stressed set shares."""
    name: str
    devices: tuple
    vectors: list


def shared_runs(cell_name: str, stressed: dict) -> tuple[list, list]:
    """Direct runs by distinct stressed set, and the vectors that need none.

    A vector with no stressed device has a shift of exactly zero. The run takes
    its name from its first vector.
    """
    runs, by_set, unstressed = [], {}, []
    for bits, found in stressed.items():
        devices = tuple(sorted(found.stressed))
        if not devices:
            unstressed.append(bits)
        elif devices in by_set:
            by_set[devices].vectors.append(bits)
        else:
            by_set[devices] = SharedRun(f"{cell_name}__run_v{bits}", devices, [bits])
            runs.append(by_set[devices])
    return runs, unstressed


def run_shifts(run: SharedRun, dvth_volts: float) -> tuple:
    return tuple(sorted((device, dvth_volts) for device in run.devices))
