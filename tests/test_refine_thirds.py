from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

import refine_calls
from fake_cells import nor2
from quill_derate import characterize as ch
from quill_derate import flow
from quill_derate import refine as rf
from quill_derate.characterize import ArcTables, CharacterizationError, TimingArc
from quill_derate.spice.runner import Point

KIT_SLEWS = [0.01, 0.1, 1.0]
KIT_LOADS = [0.001, 0.01, 0.1]
SLEWS = ch.with_midpoints(KIT_SLEWS)
LOADS = ch.with_midpoints(KIT_LOADS)
# the one-third point of the dense cell between the second and third dense slews and loads
THIRD = (rf.third_points(SLEWS[1:3], LOADS[1:3])[0])


def smooth(slew, load):
    return 0.05 + 2 * slew + 3 * load + 4 * slew * load


def flat_shift(slew, load):
    return 0.003


def dense_tables(function=smooth, changes=None):
    """Bilinear tables on the dense grid, which any written grid reads exactly, with values at every third point.

    changes maps (table, slew, load) at a third point to the value there.
    """
    tables = ArcTables(TimingArc("Y", "A", None, "negative_unate", ()), list(SLEWS), list(LOADS))
    tables.tables = {name: [[function(s, l) for l in LOADS] for s in SLEWS] for name in ch.TABLES}
    tables.extra = {point: {name: function(*point) for name in ch.TABLES} for point in rf.third_points(SLEWS, LOADS)}
    for (name, slew, load), value in (changes or {}).items():
        tables.extra[(slew, load)][name] = value
    return tables


def shift_setting(function=flat_shift, at=None, floor=None, tables=("cell_rise",)):
    """A shift on the dense grid and at the third points, with at = {(slew, load): ns} replacing values there."""
    extra = {point: {name: function(*point) for name in tables} for point in rf.third_points(SLEWS, LOADS)}
    for point, value in (at or {}).items():
        for name in tables:
            extra[point][name] = value
    return rf.Shift({name: [[function(s, l) for l in LOADS] for s in SLEWS] for name in tables}, extra, floor)


def aging_bump(fresh: float, pp: float) -> float:
    """The shift at a point whose %aging differs by pp from a flat shift's read off the grid."""
    return flat_shift(0, 0) + pp / 100 * fresh


# the %aging rule at a third point
@pytest.mark.parametrize("pp, grows", [(0.41, True), (0.39, False), (-0.41, True), (-0.39, False)])
def test_a_third_point_grows_the_grid_past_04_pp(pp, grows):
    shift = shift_setting(at={THIRD: aging_bump(smooth(*THIRD), pp)})
    found = rf.refine_grid(dense_tables(), KIT_SLEWS, KIT_LOADS, [shift])
    assert bool(found.added) is grows
    if grows:
        assert {criterion for *_, criterion in found.added} == {"aging"}
    else:
        assert (found.slews, found.loads, found.request) == (KIT_SLEWS, KIT_LOADS, None)


# the delay rule at a third point: its value is past 2.5 % of itself from the bilinear read
@pytest.mark.parametrize("share, grows", [(0.026, True), (0.024, False)])
@pytest.mark.parametrize("table", ch.TABLES)
def test_a_third_point_grows_the_grid_past_25_percent(share, grows, table):
    value = smooth(*THIRD) / (1 - share)
    found = rf.refine_grid(dense_tables(changes={(table, *THIRD): value}), KIT_SLEWS, KIT_LOADS)
    assert bool(found.added) is grows
    if grows:
        assert found.added[0][2:] == (table, "fresh")


def test_a_third_point_adds_its_dense_cells_coordinates_before_its_own():
    # the point lies nearer the lower dense slew and load of its cell, SLEWS[1] and LOADS[1], which are not written
    value = smooth(*THIRD) / (1 - 0.03)
    found = rf.refine_grid(dense_tables(changes={("cell_rise", *THIRD): value}), KIT_SLEWS, KIT_LOADS)
    assert found.added[0][:2] == (SLEWS[1], THIRD[1])
    assert SLEWS[1] in found.slews
    # a bump on one point is read the same at every resolution, so it ends by asking for its own slew
    assert found.request == ("slew", THIRD[0])


def test_a_third_point_in_a_written_cell_asks_for_its_own_row():
    value = smooth(*THIRD) / (1 - 0.03)
    found = rf.refine_grid(dense_tables(changes={("cell_rise", *THIRD): value}), SLEWS, LOADS)
    assert found.request == ("slew", THIRD[0])
    assert found.added == [(THIRD[0], THIRD[1], "cell_rise", "fresh")]
    assert (found.slews, found.loads) == (SLEWS, LOADS)


def bent(axis: str, by: float = 1.0):
    """Rows on the kit grid that bend along one axis and are linear along the other."""
    rows = np.array([[0.05 + 2 * s + 3 * l for l in KIT_LOADS] for s in KIT_SLEWS])
    if axis == "slew":
        rows[1, :] += 0.02 * by
    else:
        rows[:, 1] += 0.02 * by
    return rows


@pytest.mark.parametrize("more, less", [("slew", "load"), ("load", "slew")])
def test_a_fresh_miss_takes_the_axis_that_bends_more(more, less):
    rows = bent(more, 2.0) + bent(less, 1.0) - bent("slew", 0.0)
    point = (0.3, 0.03)
    assert rf.larger_miss(rows, [], KIT_SLEWS, KIT_LOADS, *point, 0, 0.5, []) == more


@pytest.mark.parametrize("more", ["slew", "load"])
def test_an_aging_miss_takes_the_axis_where_the_shift_bends_more(more):
    fresh = bent("slew", 0.0)
    flat = np.full((3, 3), 0.003)
    shifts = [flat, bent(more) - bent("slew", 0.0) + 0.003]
    for order in (shifts, shifts[::-1]):
        assert rf.larger_miss(fresh, order, KIT_SLEWS, KIT_LOADS, 0.3, 0.03, 1, 0.5, [0.003, 0.003]) == more


@pytest.mark.parametrize("weight, axis", [(0.9, "slew"), (1.1, "load")])
def test_an_aging_miss_counts_the_fresh_bend_by_the_share_of_the_shift(weight, axis):
    # the shift bends along slew, the fresh table along load; the fresh bend counts by shift over fresh
    shift = bent("slew") - bent("slew", 0.0) + 0.003
    fresh = bent("load")
    point, own = (0.3, 0.03), 0.5
    crossing = rf.bends(KIT_SLEWS, KIT_LOADS, shift, *point)["slew"] / rf.bends(KIT_SLEWS, KIT_LOADS, fresh, *point)["load"]
    assert rf.larger_miss(fresh, [shift], KIT_SLEWS, KIT_LOADS, *point, 1, own, [weight * crossing * own]) == axis


def test_equal_bends_on_both_axes_take_the_slew():
    rows = bent("slew") + bent("load") - bent("slew", 0.0)
    found = rf.bends(KIT_SLEWS, KIT_LOADS, rows, 0.1, 0.01)
    assert found == {"slew": 0.0, "load": 0.0}
    assert rf.larger_miss(rows, [], KIT_SLEWS, KIT_LOADS, 0.1, 0.01, 0, 0.5, []) == "slew"


def test_a_load_bend_asks_for_a_new_column_where_the_dense_loads_are_written():
    # the point's dense cell is written on both axes, and the table bends along load only
    def function(slew, load):
        return 0.05 + 2 * slew + 40 * (load - LOADS[1]) ** 2
    dense = dense_tables(function)
    found = rf.refine_grid(dense, SLEWS, LOADS)
    assert found.request is not None and found.request[0] == "load"


# the floor of the %aging rule
@pytest.mark.parametrize("over, grows", [(True, True), (False, False)])
def test_only_a_point_over_its_floor_is_judged_on_aging(over, grows):
    fresh = smooth(*THIRD)
    floor = fresh * (0.999 if over else 1.001)
    shift = shift_setting(at={THIRD: aging_bump(fresh, 0.6)},
                          floor=lambda table, slew, load: floor if (slew, load) == THIRD else 0.0)
    found = rf.refine_grid(dense_tables(), KIT_SLEWS, KIT_LOADS, [shift])
    assert bool(found.added) is grows


def test_a_point_under_its_floor_is_still_judged_on_delay():
    value = smooth(*THIRD) / (1 - 0.03)
    shift = shift_setting(floor=lambda table, slew, load: 1e9)
    found = rf.refine_grid(dense_tables(changes={("cell_rise", *THIRD): value}), KIT_SLEWS, KIT_LOADS, [shift])
    assert found.added[0][2:] == ("cell_rise", "fresh")


# the cap
def test_a_grid_at_its_cap_that_would_grow_again_is_left_out_with_its_worst_miss():
    value = smooth(*THIRD) / (1 - 0.03)
    found = rf.refine_grid(dense_tables(changes={("cell_rise", *THIRD): value}), SLEWS, LOADS, most=len(SLEWS))
    assert found.request is None
    assert found.left_out.startswith(f"its written grid would grow to 6 x 5, past 5 x 5; worst miss cell_rise fresh")
    found = rf.refine_grid(dense_tables(changes={("cell_rise", *THIRD): value}), SLEWS, LOADS, most=len(SLEWS) + 1)
    assert found.left_out is None and found.request == ("slew", THIRD[0])


# the flow: a new row simulated, and a group left out at the cap
def third_flow(function, folder: Path, most_points=None):
    """A made-up nor2 flow whose pool simulates each listed point as function gives it, and counts them."""
    cell = nor2()
    ran = []

    def pool(stages):
        found = []
        for label, sessions, _ in stages:
            results = []
            for session in sessions:
                result = ch.Measured(session)
                for tag, variant, index, slew, load in session.points:
                    value = function(slew, load) * 1e-9
                    result.points[(variant, index, slew, load)] = Point(
                        tag, {"d1": value, "t1": value, "d2": value, "t2": value})
                ran.append((label, session.name, [(slew, load) for *_, slew, load in session.points]))
                results.append(result)
            found.append(results)
        return found

    made = SimpleNamespace(log=lambda text: None, header=SimpleNamespace(slew_derate=1.0), pool=pool,
                           runs=lambda stage: folder / stage)
    return made, cell, ran


def fresh_result(cell, dense):
    written = flow.subset_tables(dense, KIT_SLEWS, KIT_LOADS)
    written.charge = {(KIT_SLEWS[0], KIT_LOADS[0]): (1e-15, 1e-15)}
    return flow.CellResult(cell.name, cell, arcs=[written], dense={0: dense})


def test_a_new_row_is_simulated_and_joins_the_dense_and_written_grids(tmp_path):
    bump = smooth(*THIRD) / (1 - 0.03)

    def simulated(slew, load):
        return bump if (slew, load) == THIRD else smooth(slew, load) + 1e-6

    made, cell, ran = third_flow(simulated, tmp_path)
    dense = dense_tables(changes={(name, *THIRD): bump for name in ch.TABLES})
    dense.arc = ch.cell_arcs(cell)[0]
    result = fresh_result(cell, dense)
    found = flow.refine_written(made, [result])
    entry = found[cell.name][dense.arc.key]
    assert ["slew", THIRD[0]] in entry["rows"] and not entry["left_out"]
    label, name, points = ran[0]
    assert label == "fresh-rows-fresh-0" and name == f"{cell.name}__fresh_rows0"
    assert points == rf.new_points(dense_tables(), "slew", THIRD[0])
    # the row's values are the simulation's, not a read of the grid
    row = dense.slews.index(THIRD[0])
    assert dense.tables["cell_rise"][row][0] == pytest.approx(smooth(THIRD[0], LOADS[0]) + 1e-6)
    assert THIRD[0] in result.arcs[0].slews
    assert result.arcs[0].charge == {(KIT_SLEWS[0], KIT_LOADS[0]): (1e-15, 1e-15)}


def test_a_group_at_the_cap_is_left_out_of_the_written_library_and_listed(tmp_path):
    bump = smooth(*THIRD) / (1 - 0.03)
    made, cell, ran = third_flow(smooth, tmp_path)
    dense = dense_tables(changes={("cell_rise", *THIRD): bump})
    dense.arc = ch.cell_arcs(cell)[0]
    result = fresh_result(cell, dense)
    # the point needs its own slew and load, which make 5 x 5
    found = flow.refine_written(made, [result], most=4)
    reason = found[cell.name][dense.arc.key]["left_out"]
    assert reason.startswith("its written grid would grow to")
    assert not result.arcs[0].ok
    assert result.omitted == [(dense.arc.key, f"fresh refinement: {reason}")]


def test_a_failed_point_of_a_new_row_leaves_the_group_out(tmp_path):
    bump = smooth(*THIRD) / (1 - 0.03)
    made, cell, ran = third_flow(smooth, tmp_path)
    pool = made.pool

    def failing(stages):
        found = pool(stages)
        point = found[0][0].points[next(iter(found[0][0].points))]
        del point.values["d2"]
        point.failed.append("d2")
        return found

    made.pool = failing
    dense = dense_tables(changes={("cell_rise", *THIRD): bump})
    dense.arc = ch.cell_arcs(cell)[0]
    result = fresh_result(cell, dense)
    found = flow.refine_written(made, [result])
    assert "failed" in found[cell.name][dense.arc.key]["left_out"]
    assert not result.arcs[0].ok and result.omitted


# the dense grid's growth
def test_new_points_of_a_row_are_its_nodes_and_the_thirds_of_the_cells_beside_it():
    dense = dense_tables()
    value = THIRD[0]
    points = rf.new_points(dense, "slew", value)
    assert [(value, load) for load in LOADS if (value, load) not in dense.extra] == \
        [point for point in points if point[0] == value]
    beside = rf.third_points([SLEWS[1], value, SLEWS[2]], LOADS)
    assert set(points) == ({(value, load) for load in LOADS} | set(beside)) - set(dense.extra)


def test_insert_needs_every_new_point():
    dense = dense_tables()
    points = rf.new_points(dense, "load", THIRD[1])
    values = {point: {name: smooth(*point) for name in ch.TABLES} for point in points[:-1]}
    with pytest.raises(CharacterizationError):
        rf.insert(dense, "load", THIRD[1], values)
    with pytest.raises(CharacterizationError):
        rf.insert(dense, "load", LOADS[1], {})


def test_insert_moves_the_row_out_of_the_extra_points():
    dense = dense_tables()
    points = rf.new_points(dense, "load", THIRD[1])
    rf.insert(dense, "load", THIRD[1], {point: {name: smooth(*point) for name in ch.TABLES} for point in points})
    assert THIRD[1] in dense.loads and len(dense.loads) == len(LOADS) + 1
    assert not any(load == THIRD[1] and slew in dense.slews for slew, load in dense.extra)
    column = dense.loads.index(THIRD[1])
    assert [row[column] for row in dense.tables["cell_fall"]] == pytest.approx([smooth(s, THIRD[1]) for s in SLEWS])


# garbled inputs
def test_a_third_point_without_a_table_fails():
    dense = dense_tables()
    del dense.extra[THIRD]["fall_transition"]
    with pytest.raises(CharacterizationError):
        rf.refine_grid(dense, KIT_SLEWS, KIT_LOADS)


def test_a_shift_without_a_third_point_fails():
    shift = shift_setting()
    del shift.extra[THIRD]
    with pytest.raises(CharacterizationError):
        rf.refine_grid(dense_tables(), KIT_SLEWS, KIT_LOADS, [shift])


@pytest.mark.parametrize("point", [(SLEWS[1], LOADS[1]), (2.0, THIRD[1]), (THIRD[0], 1e-5)])
def test_an_extra_point_on_a_node_or_outside_fails(point):
    dense = dense_tables()
    dense.extra[point] = {name: 0.1 for name in ch.TABLES}
    with pytest.raises(CharacterizationError):
        rf.refine_grid(dense, KIT_SLEWS, KIT_LOADS)


def test_a_nan_at_a_third_point_fails():
    with pytest.raises(CharacterizationError):
        rf.refine_grid(dense_tables(changes={("cell_fall", *THIRD): float("nan")}), KIT_SLEWS, KIT_LOADS)


# the vectorised read against bilinear, off the grid in both axes and in the last interval
def test_read_equals_bilinear_off_the_grid_and_in_the_last_interval():
    slews, loads = [0.01, 0.1, 1.0], [0.001, 0.01, 0.1]
    rows = np.array([[1.0, 2.0, 4.0], [3.0, 5.0, 11.0], [7.0, 13.0, 29.0]])
    at_s = np.array([0.05, 0.55, 1.0, 0.01])
    at_l = np.array([0.005, 0.028, 0.1, 0.07])
    found = rf.read(rows, slews, loads, at_s, at_l)
    expected = [refine_calls.hand_bilinear(slews, loads, rows.tolist(), s, l) for s, l in zip(at_s, at_l)]
    assert list(found) == pytest.approx(expected, rel=1e-12)
    assert found[1] == pytest.approx(11.2)


@pytest.mark.parametrize("gap, axis", [(0.9, "slew"), (1.1, "load")])
def test_bends_closer_than_the_tie_are_equal(gap, axis, monkeypatch):
    # the load bend exceeds the slew bend by gap times TIE_NS
    monkeypatch.setattr(rf, "bends", lambda *args: {"slew": 1e-6, "load": 1e-6 + gap * rf.TIE_NS})
    assert rf.larger_miss(bent("slew"), [], KIT_SLEWS, KIT_LOADS, 0.3, 0.03, 0, 0.5, []) == axis


def test_a_written_grid_at_14_x_14_that_would_grow_again_is_left_out():
    axis_s = [0.01 * 1.3 ** k for k in range(14)]
    axis_l = [0.001 * 1.3 ** k for k in range(14)]
    dense = ArcTables(TimingArc("Y", "A", None, "negative_unate", ()), axis_s, axis_l)
    dense.tables = {name: [[smooth(s, l) for l in axis_l] for s in axis_s] for name in ch.TABLES}
    dense.extra = {point: {name: smooth(*point) for name in ch.TABLES} for point in rf.third_points(axis_s, axis_l)}
    point = rf.third_points(axis_s[5:7], axis_l[5:7])[1]
    dense.extra[point]["cell_fall"] = smooth(*point) / (1 - 0.03)
    found = rf.refine_grid(dense, axis_s, axis_l)
    assert found.request is None and found.added == []
    assert found.left_out.startswith("its written grid would grow to 15 x 14, past 14 x 14; worst miss cell_fall "
                                     "fresh")
    assert rf.MOST_WRITTEN == 14
