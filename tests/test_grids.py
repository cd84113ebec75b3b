import math
import random

import pytest

from quill_derate import characterize as ch
from quill_derate import factors, grids, stress
from quill_derate.spice.runner import Point

from fake_cells import nor2

KIT_SLEWS = [0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64]
KIT_LOADS = [0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064]
START_SLEWS = [0.01, 0.04, 0.16, 0.64]
START_LOADS = [0.001, 0.004, 0.016, 0.064]
AXIS = [0.01, 0.02, 0.05, 0.1]


class Header:
    slew_derate = 1.0


def vector(bits, *devices):
    biases = [stress.DeviceBias(name, 0.0, 1.8, -1.8 if name in devices else 0.0, name in devices)
              for name in ("X0", "X1")]
    return stress.VectorStress(bits, biases)


def growth(kit_slews=KIT_SLEWS, levels=factors.LEVELS_MV, two_runs=False):
    cell = nor2()
    cell.slews, cell.loads = list(kit_slews), list(KIT_LOADS)
    found = {"00": vector("00", "X0"), "01": vector("01", "X1" if two_runs else "X0"), "11": vector("11")}
    runs, _ = stress.shared_runs("nor2", found)
    return grids.CellGrowth(cell, ch.cell_arcs(cell), None, runs, levels, Header(), 200)


def simulate(sessions, shift, fresh=lambda slew, load: 0.1, repeat=0.0, step_offset=0.0, fail=None):
    """Measured results from made-up values in ns: dvth 0 gives fresh, a level adds shift times level / 51.5.

    The half step moves every value by step_offset and the shift by repeat
    besides; fail is (setting run, level, slew, load) whose d1 fails.
    """
    measured = []
    for session in sessions:
        result = ch.Measured(session)
        for tag, variant, index, slew, load in session.points:
            setting = session.settings[variant]
            value = fresh(slew, load) + (step_offset if setting.step != 1.0 else 0.0)
            if setting.run is not None:
                value += shift(slew, load) * setting.level_mv / 51.5 + (repeat if setting.step != 1.0 else 0.0)
            point = Point(tag, {name: value * 1e-9 for name in ("d1", "t1", "d2", "t2")})
            if fail is not None and (setting.run, setting.level_mv, slew, load) == fail:
                del point.values["d1"]
                point.failed.append("d1")
            result.points[(variant, index, slew, load)] = point
        measured.append(result)
    return measured


def grow(found, shift, **values):
    sessions = found.round_sessions()
    while sessions:
        sessions = found.advance(simulate(sessions, shift, **values))
    return found


def spike(slew_at, load_at, height=0.005, width=0.05):
    """A shift in ns curved in slew and linear in load, with a narrow peak at one point.

    The peak is narrower than a third of any grid interval in log, so only a
    held-out point at its centre sees it.
    """
    def shift(slew, load):
        peak = (max(0.0, 1 - abs(math.log(slew / slew_at)) / width)
                * max(0.0, 1 - abs(math.log(load / load_at)) / width))
        return 0.002 * (slew / 0.64) ** 2 + 0.001 * load / 0.064 + height * peak
    return shift


# held-out points
def test_two_held_out_points_in_every_grid_cell():
    points = grids.held_out_points([0.01, 0.08, 0.64], [0.001, 0.008])
    expected = [(0.02, 0.002), (0.04, 0.004), (0.16, 0.002), (0.32, 0.004)]
    assert [slew for slew, _ in points] == pytest.approx([slew for slew, _ in expected], rel=1e-12)
    assert [load for _, load in points] == pytest.approx([load for _, load in expected], rel=1e-12)


def test_held_out_point_at_a_validation_position_fails_the_pair():
    # steps of 2 ** 0.8 and 2 put the one-third point of kit positions 3 to 5 at position 3.75
    kit = [0.01, 0.02, 0.04, 0.04 * 2 ** 0.8, 0.04 * 2 ** 1.8, 0.4, 0.8]
    found = growth(kit_slews=kit)
    assert factors.value_position(kit, factors.one_third(kit[2], kit[4])) == pytest.approx(3.75, abs=1e-12)
    assert {pair.state for pair in found.pairs} == {grids.LEFT_OUT}
    assert all("validation slew position 3.75" in pair.reason for pair in found.pairs)
    assert found.round_sessions() == []
    edges, omitted = found.edges()
    assert edges == [] and len(omitted) == 2 * len(found.pairs)


# growth
def test_shift_that_meets_every_bound_keeps_the_start_grid():
    found = grow(growth(), lambda slew, load: 0.001 + 0.004 * slew + 0.02 * load + 0.3 * slew * load)
    for pair in found.pairs:
        assert pair.state == grids.MET
        assert (pair.slews, pair.loads) == (START_SLEWS, START_LOADS)
        assert pair.rounds == 1 and pair.added == []
    assert found.round == 1


def test_local_miss_gains_its_position_and_nothing_else():
    at = factors.one_third(0.04, 0.16)
    found = grow(growth(), spike(at, factors.one_third(0.004, 0.016)))
    for pair in found.pairs:
        assert pair.state == grids.MET
        assert pair.slews == pytest.approx(sorted(START_SLEWS + [at]), rel=1e-12)
        assert pair.loads == START_LOADS
        assert pair.added == [[("slews", at)]]
        assert pair.rounds == 2


def test_two_thirds_point_misses_while_one_third_meets():
    at = factors.two_thirds(0.04, 0.16)
    found = growth()
    first = found.round_sessions()
    found.advance(simulate(first, spike(at, factors.two_thirds(0.004, 0.016))))
    pair = found.pairs[0]
    misses = [point for point in pair.points if not point.judged["pchip"].passed]
    assert {point.slew for point in misses} == {at}
    third = [point for point in pair.points if point.slew == factors.one_third(0.04, 0.16)]
    assert third and all(point.judged["pchip"].passed for point in third)
    assert pair.slews == pytest.approx(sorted(START_SLEWS + [at]), rel=1e-12)


def test_pair_past_the_limit_is_left_out_and_listed():
    noise = random.Random(20261220)
    table = {}

    def rough(slew, load):
        return table.setdefault((slew, load), noise.uniform(0.0, 0.02))

    found = grow(growth(), rough)
    for pair in found.pairs:
        assert pair.state == grids.LEFT_OUT
        assert "past 14 x 11" in pair.reason and "worst held-out miss" in pair.reason
        assert len(pair.slews) <= grids.MOST_SLEWS and len(pair.loads) <= grids.MOST_LOADS
    edges, omitted = found.edges()
    assert edges == []
    assert {(run, arc, edge) for _, run, arc, edge, _ in omitted} == {
        (pair.run.name, pair.arc.key, edge) for pair in found.pairs for edge in factors.EDGES}


def test_failed_point_leaves_its_pair_out_only():
    found = growth(two_runs=True)
    runs = [run.name for run in found.runs.values()]
    sessions = found.round_sessions()
    found.advance(simulate(sessions, lambda slew, load: 0.001, fail=(runs[1], 51.5, 0.16, 0.016)))
    states = {(pair.run.name, pair.arc.related_pin): pair.state for pair in found.pairs}
    assert states == {(runs[0], "A"): grids.MET, (runs[0], "B"): grids.MET,
                      (runs[1], "A"): grids.LEFT_OUT, (runs[1], "B"): grids.LEFT_OUT}
    left = [pair for pair in found.pairs if pair.state == grids.LEFT_OUT]
    assert all("slew 0.16 ns, load 0.016 pF" in pair.reason for pair in left)


def test_failure_at_a_level_that_is_not_judged_leaves_the_pair_out():
    found = growth()
    found.advance(simulate(found.round_sessions(), lambda slew, load: 0.001, fail=("nor2__run_v00", 17.2, 0.16, 0.016)))
    assert {pair.state for pair in found.pairs} == {grids.LEFT_OUT}
    assert all("slew 0.16 ns, load 0.016 pF, 17.2 mV" in pair.reason for pair in found.pairs)
    edges, omitted = found.edges()
    assert edges == [] and len(omitted) == 4


@pytest.mark.parametrize("repeat, judged", [(2e-7, True), (2e-4, False)])
def test_shift_and_repeatability_come_from_their_own_steps(repeat, judged):
    def shift(slew, load):
        return 0.001 + 0.01 * slew

    found = growth()
    found.advance(simulate(found.round_sessions(), shift, repeat=repeat, step_offset=0.0003))
    for pair in found.pairs:
        assert pair.state == grids.MET
        for point in pair.points:
            assert point.fresh == pytest.approx(0.1, abs=1e-12)
            assert point.shift == pytest.approx(shift(point.slew, point.load), abs=1e-12)
            assert point.r == pytest.approx(repeat, rel=1e-6)
            # a floor of 1000 r under the 0.1 ns fresh delay judges %aging, one over it does not
            aging = point.judged["pchip"].aging_pp
            if point.table in factors.DELAY_TABLES:
                assert (aging is not None) == judged
            else:
                assert aging is None


def test_same_inputs_give_the_same_sessions():
    at = factors.one_third(0.04, 0.16)
    decks = []
    for _ in range(2):
        found = growth(two_runs=True)
        first = found.round_sessions()
        second = found.advance(simulate(first, spike(at, factors.one_third(0.004, 0.016))))
        decks.append([(session.name, session.points, session.variants) for session in first + second])
    assert decks[0] == decks[1] and len(decks[0]) == 2


def test_growth_needs_the_judged_level():
    with pytest.raises(grids.GridError, match="51.5 mV"):
        growth(levels=(17.2, 34.3))


# sessions of a round
def test_round_gathers_a_cells_pairs_and_both_steps():
    found = growth(two_runs=True)
    (session,) = found.round_sessions()
    assert session.name == "nor2__round0"
    steps = {variant.name: variant.step_scale for variant in session.variants}
    assert steps["nor2__0mV"] == 1.0 and steps["nor2__0mV__half_step"] == 0.5
    assert sum(scale == 0.5 for scale in steps.values()) == 3

    # 2 runs x 2 arcs: 16 grid points at 3 levels and 18 held-out points at 2 steps, and the
    # dvth 0 points once for both runs
    per_pair = 16 * 3 + 18 * 2
    shared = 2 * (16 + 18 * 2)
    assert len(session.points) == 4 * per_pair + shared
    assert len({point[1:] for point in session.points}) == len(session.points)


def test_large_round_splits_by_stressed_set():
    found = growth(two_runs=True)
    found.block_points = 150
    sessions = found.round_sessions()
    assert [session.name for session in sessions] == ["nor2__round0_block0", "nor2__round0_block1"]
    runs = [{setting.run for setting in session.settings} - {None} for session in sessions]
    assert runs == [{"nor2__run_v00"}, {"nor2__run_v01"}]
    # the dvth 0 points go with the first run
    assert any(setting.run is None for setting in sessions[0].settings)
    assert not any(setting.run is None for setting in sessions[1].settings)


def test_second_round_runs_only_the_new_points():
    at = factors.one_third(0.04, 0.16)
    found = growth()
    first = found.round_sessions()
    second = found.advance(simulate(first, spike(at, factors.one_third(0.004, 0.016))))
    done = {(session.settings[variant], index, slew, load) for session in first
            for _, variant, index, slew, load in session.points}
    new = {(session.settings[variant], index, slew, load) for session in second
           for _, variant, index, slew, load in session.points}
    assert not done & new

    # each arc: the new row at dvth 0 and every level, and both held-out points of the six new grid cells
    # at dvth 0 and 51.5 mV and at both steps
    (pair, other) = found.pairs
    held = set(grids.held_out_points([0.04, at], START_LOADS) + grids.held_out_points([at, 0.16], START_LOADS))
    for index in (pair.index, other.index):
        row = {point for point in new if point[1] == index and point[2] == at}
        assert {(setting.run, setting.level_mv, setting.step, load) for setting, _, _, load in row} == {
            (run, level, 1.0, load) for run, level in [(None, 0.0)] + [("nor2__run_v00", level)
                                                                        for level in factors.LEVELS_MV]
            for load in START_LOADS}
        rest = {point for point in new if point[1] == index and point[2] != at}
        assert {(slew, load) for _, _, slew, load in rest} == held
        assert len(rest) == 4 * len(held) == 48


# axis choice
def curved_in_slew():
    return [[slew ** 2 + 3 * load for load in AXIS] for slew in AXIS]


def transposed(rows):
    return [list(column) for column in zip(*rows)]


def test_curved_in_slew_picks_slews_and_in_load_picks_loads():
    assert grids.choose_axis(AXIS, AXIS, curved_in_slew(), 0.07, 0.03) == "slews"
    assert grids.choose_axis(AXIS, AXIS, transposed(curved_in_slew()), 0.03, 0.07) == "loads"


@pytest.mark.parametrize("slew_curve, load_curve, expected", [(3.0, 1.0, "slews"), (1.0, 3.0, "loads")])
def test_larger_disagreement_wins_in_both_orders(slew_curve, load_curve, expected):
    rows = [[slew_curve * slew ** 2 + load_curve * load ** 2 for load in AXIS] for slew in AXIS]
    assert grids.choose_axis(AXIS, AXIS, rows, 0.07, 0.07) == expected


def test_tie_picks_slews():
    symmetric = [[slew ** 2 + load ** 2 for load in AXIS] for slew in AXIS]
    assert grids.choose_axis(AXIS, AXIS, symmetric, 0.03, 0.03) == "slews"
    flat = [[0.004] * len(AXIS) for _ in AXIS]
    assert grids.choose_axis(AXIS, AXIS, flat, 0.07, 0.03) == "slews"


def test_grid_sizes_by_points():
    pairs = [{"slews": [0] * slews, "loads": [0] * loads} for slews, loads in ((5, 4), (4, 4), (4, 7), (6, 4))]
    assert grids.grid_sizes(pairs) == {"least": (16, 4, 4), "median": (20, 5, 4), "largest": (28, 4, 7)}
    with pytest.raises(grids.GridError):
        grids.grid_sizes([])


def test_two_thirds_is_geometric():
    assert factors.two_thirds(0.01, 0.08) == pytest.approx(0.04, rel=1e-12)
    assert math.isclose(factors.one_third(0.01, 0.08), 0.02, rel_tol=1e-12)
