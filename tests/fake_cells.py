from quill_derate import characterize as ch
from quill_derate.kit import Cell, Pin, read_subcircuit
from quill_derate.spice.runner import Point

SLEWS = [0.01, 0.1]
LOADS = [0.001, 0.01]


def nor2():
    subcircuit = read_subcircuit(".subckt nor2 A B VGND VNB VPB VPWR Y\n"
                                 "X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends\n", "nor2")
    pins = [Pin("A", "input"), Pin("B", "input"), Pin("Y", "output", "(!A&!B)")]
    return Cell("nor2", 5.0, None, pins, SLEWS, LOADS, subcircuit)


def measured(fail_arc=None):
    cell = nor2()
    arcs = ch.cell_arcs(cell)
    session = ch.grid_session("nor2", "nor2", None, cell, arcs, {0: (SLEWS, LOADS), 1: (SLEWS, LOADS)})
    result = ch.Measured(session)
    for tag, variant, arc_index, slew, load in session.points:
        point = Point(tag, {"d1": 2e-11, "t1": 3e-11, "d2": 4e-11, "t2": 5e-11, "q1": -2e-15, "q2": 2e-15})
        if arc_index == fail_arc and (slew, load) == (0.1, 0.01):
            del point.values["d2"]
            point.failed.append("d2")
        result.points[(variant, arc_index, slew, load)] = point
    return cell, arcs, result
