from pathlib import Path
from types import SimpleNamespace

import pytest

from quill_derate import characterize as ch
from quill_derate import cellsets, factors, flow, grids, stress, validate, worst
from quill_derate.liberty import Complex, Group, parse_text, write_text
from quill_derate.liberty.tree import make_table

from fake_cells import nor2

# unequal steps in both axes
KIT_SLEWS = [0.01, 0.02, 0.05, 0.1, 0.2, 0.5, 1.5]
KIT_LOADS = [0.0005, 0.001, 0.003, 0.0075, 0.012, 0.04, 0.09]
# steps of 2 ** 0.8 and 2 put the one-third point of kit positions 3 to 5 at position 3.75
CLASHING_SLEWS = [0.01, 0.02, 0.04, 0.04 * 2 ** 0.8, 0.04 * 2 ** 1.8, 0.4, 0.8]


def cell(slews=KIT_SLEWS, loads=KIT_LOADS):
    found = nor2()
    found.slews, found.loads = list(slews), list(loads)
    return found


def vector(bits, *devices):
    biases = [stress.DeviceBias(name, 0.0, 1.8, -1.8 if name in devices else 0.0, name in devices)
              for name in ("X0",)]
    return stress.VectorStress(bits, biases)


class Kit:
    def __init__(self, *cells):
        self.cells = {found.name: found for found in cells}

    def cell(self, name):
        return self.cells[name]


def prepare(kit, tmp_path, points=()):
    stressed = {name: {"00": vector("00", "X0"), "11": vector("11")} for name in kit.cells}
    return validate.prepare(kit, list(kit.cells), stressed, cellsets.cell_set("ci"), list(points),
                            tmp_path / "validation")


def review_point(slew, load):
    return validate.ReviewPoint("quill:point:nor2-v00-A-fall-made-up", "nor2", "00", "A", "cell_fall", slew, load)


def thirds(values):
    found = []
    for low, high in zip(values, values[1:]):
        found += [factors.one_third(low, high), factors.two_thirds(low, high)]
    return found


def nearest(value, coordinates):
    return min(abs(value - coordinate) / value for coordinate in coordinates)


# the positions
def test_positions_are_a_quarter_and_three_quarters_into_unequal_kit_intervals():
    assert factors.VALIDATION_POSITIONS == (1.25, 3.75, 6.75)
    assert validate.validation_values(KIT_SLEWS) == pytest.approx(
        [0.01 * 2 ** 0.25, 0.05 * 2 ** 0.75, 0.5 * 3 ** 0.75], rel=1e-12)
    assert validate.validation_values(KIT_LOADS) == pytest.approx(
        [0.0005 * 2 ** 0.25, 0.003 * 2.5 ** 0.75, 0.04 * 2.25 ** 0.75], rel=1e-12)


@pytest.mark.parametrize("kit", [KIT_SLEWS, KIT_LOADS])
def test_no_position_is_a_dense_coordinate_a_dense_third_or_a_pair_grid_position(kit):
    dense = ch.with_midpoints(kit)
    start = [factors.position_value(kit, position) for position in grids.START_POSITIONS]
    for value in validate.validation_values(kit):
        assert nearest(value, dense) > 1e-3
        assert nearest(value, thirds(dense)) > 1e-3
        assert nearest(value, start + thirds(start)) > 1e-3


def test_candidates_hold_every_kind_of_grid_coordinate():
    found = [value for value, _ in validate.grid_coordinates(KIT_SLEWS)]
    dense = ch.with_midpoints(KIT_SLEWS)
    start = [factors.position_value(KIT_SLEWS, position) for position in grids.START_POSITIONS]
    for wanted in dense + thirds(dense) + start + thirds(start):
        assert nearest(wanted, found) < 1e-12


def test_a_kit_index_of_6_values_fails(tmp_path):
    with pytest.raises(validate.ValidationError, match="7 values, not 6"):
        validate.validation_values(KIT_SLEWS[:6])
    with pytest.raises(validate.ValidationError, match="nor2: .*kit load index of 7 values, not 6"):
        prepare(Kit(cell(loads=KIT_LOADS[:6])), tmp_path)


def test_the_aged_bench_takes_the_same_nine_points():
    plan = validate.cell_plan(cell(), {"00": vector("00", "X0"), "11": vector("11")})
    arc = plan.arcs[0]
    choice = worst.Choice("nor2", (arc.output, arc.related_pin, arc.when), "cell_rise", "00", 0.0)
    targets = validate.chosen_targets(plan, [choice], 51.5, validate.AGED, "bench")
    slews, loads = validate.validation_values(KIT_SLEWS), validate.validation_values(KIT_LOADS)
    assert [(target.slew, target.load) for target in targets] == [(slew, load) for slew in slews for load in loads]


# before any run
def test_prepare_passes_free_positions_and_makes_its_sessions(tmp_path):
    found = prepare(Kit(cell()), tmp_path, [review_point(0.7788, 0.00683)])
    assert found.first and {(target.slew, target.load) for target in found.targets if target.kind == "set"} == {
        (slew, load) for slew in validate.validation_values(KIT_SLEWS)
        for load in validate.validation_values(KIT_LOADS)}


def test_a_planted_candidate_equal_to_a_validation_value_fails_prepare(tmp_path, monkeypatch):
    planted = validate.validation_values(KIT_LOADS)[1]
    kept = validate.grid_coordinates
    monkeypatch.setattr(validate, "grid_coordinates",
                        lambda kit_values: kept(kit_values) + ([(planted, "a planted coordinate")]
                                                               if kit_values == KIT_LOADS else []))
    with pytest.raises(validate.ValidationError) as error:
        prepare(Kit(cell()), tmp_path)
    assert str(error.value) == (f"nor2: the validation load {planted:.7g} pF equals a planted coordinate "
                                f"({planted:.7g} pF), so a grid can hold it")
    assert not (tmp_path / "validation").exists()


@pytest.mark.parametrize("offset, fails", [(0.9e-9, True), (-0.9e-9, True), (1.1e-9, False), (-1.1e-9, False)])
def test_a_planted_candidate_just_past_the_tolerance(tmp_path, monkeypatch, offset, fails):
    planted = validate.validation_values(KIT_SLEWS)[0] * (1 + offset)
    kept = validate.grid_coordinates
    monkeypatch.setattr(validate, "grid_coordinates",
                        lambda kit_values: kept(kit_values) + [(planted, "a planted coordinate")])
    if fails:
        with pytest.raises(validate.ValidationError, match="validation slew"):
            prepare(Kit(cell()), tmp_path)
    else:
        prepare(Kit(cell()), tmp_path)


def test_a_start_grid_third_on_a_validation_position_fails_prepare(tmp_path):
    at = validate.validation_values(CLASHING_SLEWS)[1]
    assert factors.one_third(CLASHING_SLEWS[2], CLASHING_SLEWS[4]) == pytest.approx(at, rel=1e-12)
    with pytest.raises(validate.ValidationError,
                       match=r"nor2: the validation slew .* ns equals the one-third point of the start interval "
                             r"at kit positions 3 to 5"):
        prepare(Kit(cell(slews=CLASHING_SLEWS)), tmp_path)


def test_a_review_point_on_a_dense_midpoint_fails_prepare(tmp_path):
    midpoint = ch.midpoint(KIT_SLEWS[2], KIT_SLEWS[3])
    with pytest.raises(validate.ValidationError,
                       match=r"nor2: the slew of quill:point:.* equals the dense midpoint at kit position 3.5"):
        prepare(Kit(cell()), tmp_path, [review_point(midpoint, 0.00683)])


# after the run
def fresh_root(slews, loads, name="nor2"):
    """A fresh library written and read again as the flow's own, one timing group of every table."""
    rows = [[0.05] * len(loads) for _ in slews]
    timing = Group("timing", [], [])
    timing.set("related_pin", "A")
    for table in ch.TABLES:
        timing.append(make_table(table, "qd_del", [slews, loads], rows))
    pin = Group("pin", ["Y"], [timing])
    library = Group("library", ["made_up"], [Group("cell", [name], [pin])])
    return parse_text(write_text(library)).root


def written_grid():
    """The dense grid's coordinates in both axes, so every validation coordinate lies between them."""
    return ch.with_midpoints(KIT_SLEWS), ch.with_midpoints(KIT_LOADS)


def pair_grids(slews=None, loads=None):
    start = {axis: [factors.position_value(kit, position) for position in grids.START_POSITIONS]
             for axis, kit in (("slews", KIT_SLEWS), ("loads", KIT_LOADS))}
    edge = SimpleNamespace(cell="nor2", slews=slews or start["slews"], loads=loads or start["loads"])
    return SimpleNamespace(edges={("nor2", "nor2__s0", "A-Y/always", "cell_fall"): edge})


@pytest.fixture
def checking(tmp_path):
    return prepare(Kit(cell()), tmp_path)


def test_written_and_pair_grids_off_the_positions_pass(checking):
    validate.check_grids(checking, fresh_root(*written_grid()), pair_grids())


@pytest.mark.parametrize("axis", ["slew", "load"])
def test_a_planted_written_index_value_fails_and_one_1e_6_off_passes(checking, axis):
    slews, loads = written_grid()
    planted = validate.validation_values(KIT_SLEWS if axis == "slew" else KIT_LOADS)[2]
    for offset, fails in ((0.0, True), (1e-6, False), (-1e-6, False)):
        value = planted * (1 + offset)
        grid = (sorted(slews + [value]), loads) if axis == "slew" else (slews, sorted(loads + [value]))
        root = fresh_root(*grid)
        if fails:
            with pytest.raises(validate.ValidationError,
                               match=rf"nor2: the validation {axis} .* equals a written {axis} of fresh nor2 pin Y "
                                     r"from A cell_rise"):
                validate.check_grids(checking, root, pair_grids())
        else:
            validate.check_grids(checking, root, pair_grids())


def test_a_written_index_printed_from_the_exact_value_fails(checking):
    # the writer prints 7 significant digits, so the written value differs from the exact one by up to 5e-7
    slews, loads = written_grid()
    planted = validate.validation_values(KIT_SLEWS)[0]
    root = fresh_root(sorted(slews + [planted]), loads)
    written = root.group("cell", "nor2").group("pin", "Y").group("timing").group("cell_rise").index(1)
    assert planted not in written
    with pytest.raises(validate.ValidationError, match="equals a written slew"):
        validate.check_grids(checking, root, pair_grids())


@pytest.mark.parametrize("axis", ["slews", "loads"])
def test_a_planted_pair_grid_coordinate_fails(checking, axis):
    planted = validate.validation_values(KIT_SLEWS if axis == "slews" else KIT_LOADS)[1]
    start = [factors.position_value(KIT_SLEWS if axis == "slews" else KIT_LOADS, position)
             for position in grids.START_POSITIONS]
    grid = sorted(start + [planted])
    shifts = pair_grids(slews=grid) if axis == "slews" else pair_grids(loads=grid)
    with pytest.raises(validate.ValidationError,
                       match=rf"nor2: the validation {axis[:-1]} .* equals a {axis[:-1]} of the pair grid of "
                             r"nor2__s0 A-Y/always cell_fall"):
        validate.check_grids(checking, fresh_root(*written_grid()), shifts)


def test_a_pair_grid_of_its_start_and_thirds_passes(checking):
    start = [factors.position_value(KIT_SLEWS, position) for position in grids.START_POSITIONS]
    validate.check_grids(checking, fresh_root(*written_grid()), pair_grids(slews=sorted(start + thirds(start))))


def test_a_review_point_on_a_written_index_fails(tmp_path):
    point = review_point(0.7788, 0.00683)
    checking = prepare(Kit(cell()), tmp_path, [point])
    slews, loads = written_grid()
    with pytest.raises(validate.ValidationError, match=r"the load of quill:point:.* equals a written load"):
        validate.check_grids(checking, fresh_root(slews, sorted(loads + [point.load])), pair_grids())


def test_missing_or_garbled_grids_fail(checking):
    slews, loads = written_grid()
    with pytest.raises(validate.ValidationError, match="no cell nor2"):
        validate.check_grids(checking, fresh_root(slews, loads, name="other"), pair_grids())
    with pytest.raises(validate.ValidationError, match="no shift tables"):
        validate.check_grids(checking, fresh_root(slews, loads), None)
    bare = fresh_root(slews, loads)
    bare.group("cell", "nor2").group("pin", "Y").children = []
    with pytest.raises(validate.ValidationError, match="holds no timing table"):
        validate.check_grids(checking, bare, pair_grids())
    one_index = fresh_root(slews, loads)
    table = one_index.group("cell", "nor2").group("pin", "Y").group("timing").group("cell_fall")
    table.remove("index_2")
    table.remove("values")
    table.append(Complex("values", [", ".join(["0.05"] * len(slews))]))
    with pytest.raises(validate.ValidationError, match="a table of 1 indices"):
        validate.check_grids(checking, one_index, pair_grids())
    with pytest.raises(validate.ValidationError, match="no cell to validate"):
        validate.check_grids(validate.Validation("ci", (), (), {}, Path(".")), bare, pair_grids())


def test_the_flow_fails_its_validation_on_a_written_clash(checking, tmp_path, monkeypatch):
    slews, loads = written_grid()
    root = fresh_root(sorted(slews + [validate.validation_values(KIT_SLEWS)[1]]), loads)
    monkeypatch.setattr(validate, "read_library", lambda path, what: root)

    def second_phase(*args):
        raise AssertionError("the second phase ran before the grids were checked")

    monkeypatch.setattr(validate, "second_phase", second_phase)
    made_up = SimpleNamespace(kit=SimpleNamespace(liberty=lambda: Group("library", ["made_up"])), build=tmp_path)
    vectors = {level: [] for level in validate.CHECKED_LEVELS_MV}
    with pytest.raises(flow.FlowError, match="^validation: nor2: the validation slew .* equals a written slew"):
        flow.validation_stage(made_up, checking, ["nor2"], {}, [], pair_grids(), vectors, factors.LEVELS_MV, [])
