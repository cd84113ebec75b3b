import pytest

from quill_derate import characterize as ch
from quill_derate import flow, library
from quill_derate.kit import Cell, Pin, read_subcircuit
from quill_derate.liberty import Group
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
    for tag, arc_index, slew, load in session.points:
        point = Point(tag, {"d1": 2e-11, "t1": 3e-11, "d2": 4e-11, "t2": 5e-11, "q1": -2e-15, "q2": 2e-15})
        if arc_index == fail_arc and (slew, load) == (0.1, 0.01):
            del point.values["d2"]
            point.failed.append("d2")
        result.points[(arc_index, slew, load)] = point
    return cell, arcs, result


def test_failed_point_drops_only_its_timing_group():
    cell, arcs, result = measured(fail_arc=1)
    tables = [ch.arc_tables(result, index, SLEWS, LOADS, 1.0) for index in range(len(arcs))]
    assert tables[0].ok and not tables[1].ok
    assert tables[1].failed == [(0.1, 0.01, "d2")]
    cell_result = flow.CellResult("nor2", cell, tables, {"A": (0.002, 0.002), "B": (0.002, 0.002)})
    kit_cell = Group("cell", ["nor2"])
    group, sizes = library.cell_group(cell_result, "nor2", kit_cell)
    timings = group.group("pin", "Y").groups("timing")
    assert [timing.attr("related_pin") for timing in timings] == ["A"]
    assert sizes == {(2, 2)}
    assert "d2" in flow.failure_text(tables[1])


def test_tables_follow_sense_and_units():
    cell, arcs, result = measured()
    tables = ch.arc_tables(result, 0, SLEWS, LOADS, 1.0)
    # negative unate: the rising input gives cell_fall, in ns
    assert tables.tables["cell_fall"][0][0] == pytest.approx(0.02)
    assert tables.tables["cell_rise"][1][1] == pytest.approx(0.04)
    assert tables.tables["rise_transition"][0][1] == pytest.approx(0.05)
    halved = ch.arc_tables(result, 0, SLEWS, LOADS, 0.5)
    assert halved.tables["fall_transition"][0][0] == pytest.approx(0.06)


def test_capacitance_takes_the_largest_arc_in_either_order():
    cell = nor2()
    cell.slews = [0.01, 0.02, 0.05, 0.1]
    cell.loads = [0.001]
    arcs = ch.cell_arcs(cell)
    first = ch.ArcTables(arcs[0], cell.slews, cell.loads)
    first.charge[(0.1, 0.001)] = (-3.6e-15, 3.0e-15)
    second = ch.ArcTables(ch.TimingArc("Y", "A", "B", "negative_unate", (("B", 1),)), cell.slews, cell.loads)
    second.charge[(0.1, 0.001)] = (-1.8e-15, 3.6e-15)
    other = ch.ArcTables(arcs[1], cell.slews, cell.loads)
    other.charge[(0.1, 0.001)] = (-0.9e-15, 0.9e-15)
    for order in ([first, second, other], [second, first, other]):
        found = flow.capacitance(cell, order, 1.8)
        assert found["A"] == pytest.approx((2.0e-3, 2.0e-3))
        assert found["B"] == pytest.approx((0.5e-3, 0.5e-3))
    with pytest.raises(flow.FlowError, match="pin B"):
        flow.capacitance(cell, [first], 1.8)


def test_limits_follow_the_characterised_grid():
    cell, arcs, result = measured()
    tables = [ch.arc_tables(result, index, SLEWS, LOADS, 1.0) for index in range(len(arcs))]
    cell_result = flow.CellResult("nor2", cell, tables, {"A": (0.002, 0.003), "B": (0.002, 0.002)})
    group, _ = library.cell_group(cell_result, "nor2", Group("cell", ["nor2"]))
    assert group.group("pin", "Y").attr("max_capacitance") == max(LOADS)
    assert group.group("pin", "A").attr("max_transition") == max(SLEWS)
    assert group.group("pin", "A").attr("capacitance") == pytest.approx(0.0025)
    assert group.group("pin", "A").attr("rise_capacitance") == pytest.approx(0.002)
