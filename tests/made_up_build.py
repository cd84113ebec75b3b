"""A made-up build (fresh and vector libraries, summary.json and omitted.txt) and a stand-in kit for it.

No ngspice runs: every table is written here, and a vector whose bits are
all 0 slows each delay and transition, while the others leave them fresh.
"""
import json

from quill_derate import flow
from quill_derate.liberty import parse_text
from quill_derate.logic import vectors
from quill_derate.stress import corner_name, variant_name

KIT_LIBRARY = "kitlib"
SLEWS = [0.01, 0.02, 0.05, 0.1, 0.2, 0.5, 1.0]
LOADS = [0.0005, 0.001, 0.002, 0.005, 0.01, 0.02, 0.05]
INDEX = f'index_1 ("{", ".join(map(str, SLEWS))}") ; index_2 ("{", ".join(map(str, LOADS))}") ;'
CI = ["sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nor2_8", "sky130_fd_sc_hd__xnor2_1",
      "sky130_fd_sc_hd__and2_2", "sky130_fd_sc_hd__buf_1"]
INPUTS = {"sky130_fd_sc_hd__inv_1": ["A"], "sky130_fd_sc_hd__xnor2_1": ["A", "B"], "sky130_fd_sc_hd__buf_1": ["A"]}


def table(kind: str, base: float, step: float) -> str:
    rows = ", ".join('"' + ", ".join(f"{base + 0.01 * i + 0.001 * j + step:.7g}" for j in range(len(LOADS))) + '"'
                     for i in range(len(SLEWS)))
    return f"{kind} (qd_del_7_7) {{ {INDEX} values ({rows}) ; }}\n"


def cell_text(name: str, inputs: list, step: float = 0.0) -> str:
    """A cell with output Y and one timing group from each input, every table slowed by step ns."""
    pins = "".join(f' pin ("{pin}") {{ direction : input ; }}\n' for pin in inputs)
    timings = ""
    for pin in inputs:
        timings += (f'timing () {{ related_pin : "{pin}" ; timing_sense : negative_unate ;\n'
                    + table("cell_rise", 0.05, step) + table("cell_fall", 0.04, step)
                    + table("rise_transition", 0.03, step) + table("fall_transition", 0.02, step) + "}\n")
    return (f'cell ("{name}") {{ area : 3.75 ;\n{pins} pin ("Y") {{ direction : output ; '
            f'function : "!({"&".join(inputs)})" ;\n{timings} }}\n}}\n')


def library_text(name: str, cells: list) -> str:
    return f"library ({name}) {{\n" + "".join(cells) + "}\n"


def write_build(build, names=CI, levels=(51.5,), step=0.002):
    """The fresh library of names, the vector library of every level the run writes and the run's files."""
    lib = build / "lib"
    (lib / "fresh").mkdir(parents=True, exist_ok=True)
    (lib / "vectors").mkdir(exist_ok=True)
    (lib / "fresh" / "tt.lib").write_text(library_text(KIT_LIBRARY, [cell_text(name, inputs(name))
                                                                     for name in names]))
    for level in flow.written_levels(levels):
        cells = [cell_text(variant_name(name, bits), inputs(name), step if "1" not in bits else 0.0)
                 for name in names for bits in vectors(inputs(name))]
        (lib / "vectors" / f"{corner_name(level)}.lib").write_text(
            library_text(f"{KIT_LIBRARY}_vectors_{corner_name(level)}", cells))
    (build / "summary.json").write_text(json.dumps({"levels_mv": list(levels), "aging_refinement": {}}))
    (build / "omitted.txt").write_text(f"{names[0]}__v1 A-Y/always@bti_51p5mV round 0 failed\n")
    return lib


def inputs(name: str) -> list:
    return INPUTS.get(name, ["A", "B"])


def aged_path(lib, level: float):
    return lib / "aged" / f"{KIT_LIBRARY}_{corner_name(level)}.lib"


class StandInKit:
    """The kit's library name and each cell's grid, as age and rank read them."""

    class Cell:
        slews, loads = SLEWS, LOADS

    def __init__(self, name=None):
        self.name = name

    def header(self):
        return None

    def liberty(self):
        return parse_text(library_text(KIT_LIBRARY, [])).root

    def cell(self, name):
        return self.Cell()
