import pytest

from quill_derate import characterize as ch
from quill_derate import factors, flow, stress

from fake_cells import LOADS, SLEWS, measured, nor2

LEVELS = factors.LEVELS_MV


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


def shift_tables(dropped_arc=None, dropped_edge="cell_rise", reason="round 0: cell_fall at slew 0.1 ns failed"):
    """Shift tables of the one shared run: 1, 2 and 3 ps at the three levels, with one edge left out."""
    arcs = ch.cell_arcs(nor2())
    (run,), _ = stress.shared_runs("nor2", STRESSED["nor2"])
    shifts = flow.ShiftTables()
    for index, arc in enumerate(arcs):
        for edge, transition in factors.EDGES.items():
            if index == dropped_arc or dropped_arc == "all":
                shifts.omitted.append(("nor2", run.name, arc.key, edge, reason))
                continue
            tables = (edge, transition)
            fresh = {table: [[0.02 if table == edge else 0.03] * 2 for _ in SLEWS] for table in tables}
            steps = {level: {table: [[step * 1e-3] * 2 for _ in SLEWS] for table in tables}
                     for level, step in zip(LEVELS, (1, 2, 3))}
            shifts.edges[("nor2", run.name, arc.key, edge)] = flow.ShiftEdge(
                "nor2", run.name, arc, edge, list(SLEWS), list(LOADS), fresh, steps, [1.0, 7.0], [1.0, 7.0])
    return arcs, run, shifts


# vector tables
def fresh_results():
    cell, arcs, result = measured()
    tables = [ch.arc_tables(result, index, SLEWS, LOADS, 1.0) for index in range(len(arcs))]
    return [flow.CellResult("nor2", cell, tables, {"A": (0.002, 0.002), "B": (0.002, 0.002)})]


def test_left_out_pair_leaves_its_group_out_of_the_run():
    arcs, run, shifts = shift_tables(dropped_arc=1)
    fresh = fresh_results()
    pairs = flow.vector_results(fresh, STRESSED, shifts, 51.5)

    assert [scaled.name for scaled, _ in pairs] == ["nor2__v00", "nor2__v01", "nor2__v10", "nor2__v11"]
    for scaled, factor in pairs[:2]:
        assert [tables.arc.key for tables in scaled.arcs] == [arcs[0].key]
        assert [tables.arc.key for tables in factor.arcs] == [arcs[0].key]
        ((key, reason),) = scaled.omitted
        assert key == arcs[1].key and reason.startswith(f"shared run {run.name}: ") and "slew 0.1 ns" in reason
        cell_fall = factor.arcs[0].tables["cell_fall"]
        assert all(value == pytest.approx(1 + 0.003 / 0.02, rel=1e-9) for row in cell_fall for value in row)

    for scaled, factor in pairs[2:]:
        assert scaled.omitted == [] and scaled.arcs == fresh[0].arcs
        for tables in factor.arcs:
            assert set(tables.tables) == set(ch.TABLES)
            assert all(value == 1.0 for rows in tables.tables.values() for row in rows for value in row)


def test_every_pair_left_out_leaves_every_group_out():
    arcs, run, shifts = shift_tables(dropped_arc="all")
    scaled, factor = flow.vector_results(fresh_results(), STRESSED, shifts, 51.5)[0]
    assert scaled.arcs == [] and factor.arcs == []
    assert [key for key, _ in scaled.omitted] == [arc.key for arc in arcs]


def test_missing_edge_leaves_its_group_out():
    arcs, run, shifts = shift_tables()
    del shifts.edges[("nor2", run.name, arcs[0].key, "cell_fall")]
    scaled, _ = flow.vector_results(fresh_results(), STRESSED, shifts, 51.5)[0]
    assert [tables.arc.key for tables in scaled.arcs] == [arcs[1].key]
    assert scaled.omitted == [(arcs[0].key, f"shared run {run.name}: no shift table for cell_fall of run {run.name}")]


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
            {level: {edge: [[value * level / 17.2 for value in row] for row in SHIFT]} for level in LEVELS},
            POSITIONS["slews"], POSITIONS["loads"])

    entries = flow.vector_aging(shifts, stressed, {"nor2": [arc.key]}, (25.8, 51.5))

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
