from types import SimpleNamespace

import pytest

from quill_derate import characterize as ch
from quill_derate import factors, flow, stress
from quill_derate.spice.runner import Point

from fake_cells import LOADS, SLEWS, measured, nor2

LEVELS = factors.LEVELS_MV
BASE = {"d1": 2e-11, "t1": 3e-11, "d2": 4e-11, "t2": 5e-11}


def vector(bits, *devices):
    biases = [stress.DeviceBias(name, 0.0, 1.8, -1.8 if name in devices else 0.0, name in devices)
              for name in ("X0", "X1", "X2", "X3")]
    return stress.VectorStress(bits, biases)


# shared runs
def test_equal_stressed_sets_share_one_run():
    found = {"00": vector("00", "X3", "X2"), "01": vector("01", "X3"),
             "10": vector("10", "X2", "X3"), "11": vector("11")}
    runs, unstressed = stress.shared_runs("nor2", found)

    assert [(run.name, run.devices, run.vectors) for run in runs] == [
        ("nor2__run_v00", ("X2", "X3"), ["00", "10"]),
        ("nor2__run_v01", ("X3",), ["01"])]
    assert unstressed == ["11"]
    assert stress.run_shifts(runs[0], 0.0515) == (("X2", 0.0515), ("X3", 0.0515))


# direct-run shifts
STRESSED = {"nor2": {"00": vector("00", "X0"), "01": vector("01", "X0"),
                     "10": vector("10"), "11": vector("11")}}


def run_session(fail=None, error=None):
    cell = nor2()
    arcs = ch.cell_arcs(cell)
    (run,), _ = stress.shared_runs("nor2", STRESSED["nor2"])
    variants = [ch.Variant(f"{run.name}__0mV")] + [
        ch.Variant(f"{run.name}__{stress.corner_name(level)}", stress.run_shifts(run, level / 1000))
        for level in LEVELS]
    points = [(variant, index, slew, load) for variant in range(len(variants)) for index in range(len(arcs))
              for slew in SLEWS for load in LOADS]
    session = ch.point_session(run.name, "nor2", None, cell, arcs, points, variants,
                               [device.name for device in cell.subcircuit.devices])
    result = ch.Measured(session, error=error)
    for tag, variant, index, slew, load in session.points:
        point = Point(tag, {name: value + variant * 1e-12 for name, value in BASE.items()})
        if fail and (variant, index, slew, load) == fail[1:]:
            del point.values[fail[0]]
            point.failed.append(fail[0])
        result.points[(variant, index, slew, load)] = point
    plan = [("nor2", run, [0, 1], (SLEWS, LOADS), LEVELS)]
    return arcs, run, plan, [result]


def fake_flow(tmp_path):
    kit = SimpleNamespace(header=lambda: SimpleNamespace(slew_derate=1.0))
    return flow.Flow(tmp_path, kit, workers=1)


@pytest.mark.parametrize("field, edge, other", [("d2", "cell_rise", "cell_fall"), ("t2", "cell_rise", "cell_fall"),
                                                ("d1", "cell_fall", "cell_rise"), ("t1", "cell_fall", "cell_rise")])
def test_failure_at_one_level_drops_only_its_edge(tmp_path, field, edge, other):
    arcs, run, plan, results = run_session(fail=(field, 2, 1, 0.1, 0.01))
    shifts = fake_flow(tmp_path).shift_results(plan, results)

    ((*where, reason),) = shifts.omitted
    assert where == ["nor2", run.name, arcs[1].key, edge]
    assert reason.startswith("1 failed values") and "at 34.3 mV" in reason
    assert shifts.dropped("nor2", run.name, arcs[1].key) == shifts.omitted
    assert ("nor2", run.name, arcs[1].key, edge) not in shifts.edges
    assert set(shifts.edges) == {("nor2", run.name, arcs[0].key, "cell_rise"),
                                 ("nor2", run.name, arcs[0].key, "cell_fall"),
                                 ("nor2", run.name, arcs[1].key, other)}

    kept = shifts.edges[("nor2", run.name, arcs[1].key, other)]
    for level, step in zip(LEVELS, (1, 2, 3)):
        for table in kept.shifts[level].values():
            assert all(value == pytest.approx(step * 1e-3, rel=1e-9) for row in table for value in row)


def test_failed_session_drops_both_edges(tmp_path):
    arcs, run, plan, results = run_session(error="session nor2__run_v00: exit status 1")
    shifts = fake_flow(tmp_path).shift_results(plan, results)

    assert shifts.edges == {}
    assert [entry[:4] for entry in shifts.omitted] == [
        ("nor2", run.name, arc.key, edge) for arc in arcs for edge in ("cell_rise", "cell_fall")]
    assert all("at 0 mV" in entry[4] and "exit status 1" in entry[4] for entry in shifts.omitted)


# vector tables
def fresh_results():
    cell, arcs, result = measured()
    tables = [ch.arc_tables(result, index, SLEWS, LOADS, 1.0) for index in range(len(arcs))]
    return [flow.CellResult("nor2", cell, tables, {"A": (0.002, 0.002), "B": (0.002, 0.002)})]


def test_dropped_edge_leaves_its_group_out_of_the_run(tmp_path):
    arcs, run, plan, results = run_session(fail=("d2", 2, 1, 0.1, 0.01))
    shifts = fake_flow(tmp_path).shift_results(plan, results)
    fresh = fresh_results()
    pairs = flow.vector_results(fresh, STRESSED, shifts, 51.5, "pchip")

    assert [scaled.name for scaled, _ in pairs] == ["nor2__v00", "nor2__v01", "nor2__v10", "nor2__v11"]
    for scaled, factor in pairs[:2]:
        assert [tables.arc.key for tables in scaled.arcs] == [arcs[0].key]
        assert [tables.arc.key for tables in factor.arcs] == [arcs[0].key]
        ((key, reason),) = scaled.omitted
        assert key == arcs[1].key and reason.startswith(f"shared run {run.name}: ") and "34.3 mV" in reason
        cell_fall = factor.arcs[0].tables["cell_fall"]
        assert all(value == pytest.approx(1 + 0.003 / 0.02, rel=1e-9) for row in cell_fall for value in row)

    for scaled, factor in pairs[2:]:
        assert scaled.omitted == [] and scaled.arcs == fresh[0].arcs
        for tables in factor.arcs:
            assert set(tables.tables) == set(ch.TABLES)
            assert all(value == 1.0 for rows in tables.tables.values() for row in rows for value in row)


def test_failed_session_leaves_every_group_out(tmp_path):
    arcs, run, plan, results = run_session(error="session nor2__run_v00: exit status 1")
    shifts = fake_flow(tmp_path).shift_results(plan, results)
    scaled, factor = flow.vector_results(fresh_results(), STRESSED, shifts, 51.5, "pchip")[0]
    assert scaled.arcs == [] and factor.arcs == []
    assert [key for key, _ in scaled.omitted] == [arc.key for arc in arcs]


# %aging
POSITIONS = {"slews": [1.0, 2.0, 3.0, 5.0, 7.0], "loads": [1.0, 3.0, 4.0, 5.0, 6.0, 7.0]}
FRESH = [[0.02 + 0.01 * i + 0.003 * j for j in range(6)] for i in range(5)]
SHIFT = [[0.0004 * (i + 1) + 0.0001 * j * j for j in range(6)] for i in range(5)]


def test_aging_over_the_selection_grid():
    arc = ch.cell_arcs(nor2())[0]
    stressed = {"nor2": {"00": vector("00", "X0"), "11": vector("11")}}
    (run,), _ = stress.shared_runs("nor2", stressed["nor2"])
    shifts = flow.ShiftTables()
    for edge in factors.EDGES:
        shifts.edges[("nor2", run.name, arc.key, edge)] = flow.ShiftEdge(
            "nor2", run.name, arc, edge, [], [], {edge: FRESH},
            {level: {edge: [[value * level / 17.2 for value in row] for row in SHIFT]} for level in LEVELS})

    entries = flow.vector_aging(shifts, stressed, {"nor2": [arc.key]}, POSITIONS, (25.8, 51.5))

    rows, columns = (0, 2, 3, 4), (0, 1, 3, 5)
    fresh_sum = sum(FRESH[i][j] for i in rows for j in columns)
    shift_sum = sum(SHIFT[i][j] for i in rows for j in columns)
    stressed_entries = [entry for entry in entries if entry["vector"] == "00"]
    assert len(stressed_entries) == 4
    for entry in stressed_entries:
        hand = 100 * shift_sum * entry["level_mv"] / 17.2 / fresh_sum
        assert entry["run"] == run.name
        assert entry["aging_pct"] == pytest.approx(hand, abs=5e-5)

    unstressed = [entry for entry in entries if entry["vector"] == "11"]
    assert len(unstressed) == 4
    assert all(entry["run"] is None and entry["aging_pct"] == 0.0 for entry in unstressed)
