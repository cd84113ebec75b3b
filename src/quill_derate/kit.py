import os
import re
from dataclasses import dataclass, field
from pathlib import Path

from .liberty import LibertyError, parse_file
from .spice.models import ModelError, section_lines


class KitError(RuntimeError):
    pass


@dataclass(frozen=True)
class KitLayout:
    name: str
    pdk: str
    library: str
    tt_liberty: str
    model_section: str


KITS = {
    "sky130hd": KitLayout(
        name="sky130hd",
        pdk="sky130A",
        library="sky130_fd_sc_hd",
        tt_liberty="sky130_fd_sc_hd__tt_025C_1v80.lib",
        model_section="tt",
    ),
}
DEFAULT_KIT = "sky130hd"

# header values the deck and the writer know how to honour
SUPPORTED_UNITS = {
    "time_unit": "1ns",
    "voltage_unit": "1V",
    "current_unit": "1mA",
}
THRESHOLD_NAMES = (
    "input_threshold_pct_rise", "input_threshold_pct_fall",
    "output_threshold_pct_rise", "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
)


@dataclass
class Header:
    thresholds: dict
    slew_derate: float
    voltage: float
    temperature: float
    process: float
    operating_conditions: str
    units: dict
    driver_waveform: str

    def input_threshold(self, edge: str) -> float:
        return self.thresholds[f"input_threshold_pct_{edge}"] / 100.0

    def output_threshold(self, edge: str) -> float:
        return self.thresholds[f"output_threshold_pct_{edge}"] / 100.0

    def slew_points(self, edge: str) -> tuple[float, float]:
        return (self.thresholds[f"slew_lower_threshold_pct_{edge}"] / 100.0,
                self.thresholds[f"slew_upper_threshold_pct_{edge}"] / 100.0)


@dataclass
class Pin:
    name: str
    direction: str
    function: str | None = None


@dataclass
class Device:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    rest: str

    @property
    def is_pmos(self) -> bool:
        return "pfet" in self.model

    @property
    def is_nmos(self) -> bool:
        return "nfet" in self.model


@dataclass
class Subcircuit:
    name: str
    ports: list
    devices: list
    text: str


@dataclass
class Cell:
    name: str
    area: float
    footprint: str | None
    pins: list
    slews: list
    loads: list
    subcircuit: Subcircuit | None = None
    pg_pins: list = field(default_factory=list)

    @property
    def inputs(self) -> list:
        return [pin.name for pin in self.pins if pin.direction == "input"]

    @property
    def outputs(self) -> list:
        return [pin for pin in self.pins if pin.direction == "output"]


class Kit:
    def __init__(self, name: str = DEFAULT_KIT, pdk_root: str | None = None):
        if name not in KITS:
            raise KitError(f"unknown kit {name!r}; this project supports {', '.join(sorted(KITS))}")
        self.layout = KITS[name]
        root = pdk_root if pdk_root is not None else os.environ.get("PDK_ROOT")
        if not root:
            raise KitError("PDK_ROOT is not set, so the kit cannot be found")
        self.pdk_root = Path(root)
        self._liberty = None
        self._spice = None
        self._model_lines = None

    @property
    def name(self) -> str:
        return self.layout.name

    def _need(self, path: Path, what: str) -> Path:
        if not path.is_file():
            raise KitError(f"the kit's {what} is missing: {path}")
        return path

    @property
    def reference_root(self) -> Path:
        return self.pdk_root / self.layout.pdk / "libs.ref" / self.layout.library

    @property
    def models(self) -> Path:
        return self._need(self.pdk_root / self.layout.pdk / "libs.tech" / "combined" / "sky130.lib.spice",
                          "device model library")

    @property
    def model_lines(self) -> str:
        """The .param and .include lines of the model library's section, for every deck."""
        if self._model_lines is None:
            try:
                self._model_lines = section_lines(self.models, self.layout.model_section)
            except ModelError as error:
                raise KitError(str(error)) from None
        return self._model_lines

    @property
    def spice_file(self) -> Path:
        return self._need(self.reference_root / "spice" / f"{self.layout.library}.spice", "cell SPICE file")

    @property
    def liberty_file(self) -> Path:
        return self._need(self.reference_root / "lib" / self.layout.tt_liberty, "tt Liberty file")

    def corner_files(self, names=None) -> list:
        """The kit's Liberty corner files, every one or those named (tt_025C_1v80)."""
        folder = self.reference_root / "lib"
        found = {path.name.removesuffix(".lib").split("__", 1)[1]: path
                 for path in sorted(folder.glob(f"{self.layout.library}__*.lib"))}
        if not found:
            raise KitError(f"the kit has no {self.layout.library} Liberty file in {folder}")
        if not names:
            return list(found.values())
        unknown = [name for name in names if name not in found]
        if unknown:
            raise KitError(f"the kit has no corner {', '.join(unknown)}; it has {', '.join(found)}")
        return [found[name] for name in names]

    def liberty(self):
        if self._liberty is None:
            path = self.liberty_file
            try:
                self._liberty = parse_file(path).root
            except LibertyError as error:
                raise KitError(f"cannot read the kit's tt Liberty: {error}") from error
        return self._liberty

    def header(self) -> Header:
        return read_header(self.liberty())

    def cell(self, name: str) -> Cell:
        group = self.liberty().group("cell", name)
        if group is None:
            raise KitError(f"cell {name} is not in {self.liberty_file.name}")
        cell = read_cell(group)
        cell.subcircuit = self.subcircuit(name)
        missing = [pin for pin in cell.inputs + [p.name for p in cell.outputs]
                   if pin not in cell.subcircuit.ports]
        if missing:
            raise KitError(f"{name}: Liberty pins {missing} are not ports of its subcircuit")
        return cell

    def subcircuit(self, name: str) -> Subcircuit:
        if self._spice is None:
            self._spice = self.spice_file.read_text()
        return read_subcircuit(self._spice, name)


def read_header(library) -> Header:
    def need(name):
        value = library.attr(name)
        if value is None:
            raise KitError(f"the kit's Liberty header lacks {name}")
        return value

    if library.attr("delay_model") != "table_lookup":
        raise KitError(f"delay_model {library.attr('delay_model')!r} is not supported (table_lookup only)")
    units = {}
    for name, wanted in SUPPORTED_UNITS.items():
        value = need(name)
        if str(value).replace(" ", "") != wanted:
            raise KitError(f"{name} {value!r} is not supported (only {wanted})")
        units[name] = value
    load_unit = library.complex("capacitive_load_unit")
    if load_unit is None or float(load_unit[0]) != 1.0 or str(load_unit[1]).lower() != "pf":
        raise KitError(f"capacitive_load_unit {load_unit!r} is not supported (only 1 pf)")
    units["capacitive_load_unit"] = load_unit

    thresholds = {name: float(need(name)) for name in THRESHOLD_NAMES}
    for edge in ("rise", "fall"):
        lower = thresholds[f"slew_lower_threshold_pct_{edge}"]
        upper = thresholds[f"slew_upper_threshold_pct_{edge}"]
        if not 0 <= lower < upper <= 100:
            raise KitError(f"slew thresholds for {edge} ({lower}, {upper}) are not in order")

    derate = float(need("slew_derate_from_library"))
    if not derate > 0:
        raise KitError(f"slew_derate_from_library {derate} must be positive")

    driver = library.attr("driver_model")
    waveform = library.group("normalized_driver_waveform")
    waveform_name = waveform.attr("driver_waveform_name") if waveform is not None else driver
    if driver != "ramp" or waveform_name != "ramp":
        raise KitError(f"driver waveform {waveform_name or driver!r} is not supported (ramp only)")

    condition_name = need("default_operating_conditions")
    conditions = library.group("operating_conditions", condition_name)
    if conditions is None:
        raise KitError(f"operating_conditions {condition_name} is not defined")
    return Header(
        thresholds=thresholds,
        slew_derate=derate,
        voltage=float(conditions.attr("voltage")),
        temperature=float(conditions.attr("temperature")),
        process=float(conditions.attr("process")),
        operating_conditions=condition_name,
        units=units,
        driver_waveform=waveform_name,
    )


def read_cell(group) -> Cell:
    name = group.args[0]
    pins = []
    slews = loads = None
    for pin in group.groups("pin"):
        direction = pin.attr("direction")
        if direction not in ("input", "output"):
            raise KitError(f"{name}: pin {pin.args[0]} has direction {direction!r}, not supported")
        pins.append(Pin(pin.args[0], direction, pin.attr("function")))
        for timing in pin.groups("timing"):
            table = timing.group("cell_rise") or timing.group("cell_fall")
            if table is not None and slews is None:
                slews, loads = table.index(1), table.index(2)
    if slews is None:
        raise KitError(f"{name} has no delay table to take its index grid from")
    outputs = [pin for pin in pins if pin.direction == "output"]
    if not outputs or any(pin.function is None for pin in outputs):
        raise KitError(f"{name}: every output needs a function")
    area = group.attr("area")
    if area is None:
        raise KitError(f"{name} has no area")
    return Cell(name=name, area=float(area), footprint=group.attr("cell_footprint"), pins=pins,
                slews=list(slews), loads=list(loads), pg_pins=group.groups("pg_pin"))


def read_subcircuit(text: str, name: str) -> Subcircuit:
    match = re.search(rf"^\.subckt\s+{re.escape(name)}\s+([^\n]*)\n(.*?)^\.ends", text,
                      re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if match is None:
        raise KitError(f"subcircuit {name} is not in the kit's SPICE file")
    ports = match.group(1).split()
    devices = []
    for line in match.group(2).splitlines():
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            raise KitError(f"{name}: continued device lines are not supported")
        parts = line.split()
        if not parts[0].upper().startswith("X") or len(parts) < 6:
            raise KitError(f"{name}: cannot read device line {line!r}")
        devices.append(Device(parts[0], parts[1], parts[2], parts[3], parts[4], parts[5], " ".join(parts[6:])))
    full = match.group(0)
    return Subcircuit(name=name, ports=ports, devices=devices, text=full)
