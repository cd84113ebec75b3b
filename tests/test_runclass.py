import tomllib
from pathlib import Path

import pytest

from quill_derate import characterize as ch
from quill_derate import factors, flow, grids, runclass, stress, validate
from quill_derate.kit import Cell, Pin, read_subcircuit

CASES = Path(__file__).parent / "cases" / "runclass"
NAME = "qd_nand2_parallel"
VDD = 1.8


def nand2() -> Cell:
    subcircuit = read_subcircuit((CASES / "nand2_parallel.sp").read_text(), NAME)
    pins = [Pin("A", "input"), Pin("B", "input"), Pin("Y", "output", "!(A&B)")]
    return Cell(NAME, 3.75, None, pins, [0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64],
                [0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064], subcircuit)


def stressed(cell=None) -> dict:
    cell = cell or nand2()
    points = tomllib.loads((CASES / "nand2_parallel_op.toml").read_text())
    return {bits: stress.VectorStress(bits, stress.classify(cell, points[f"v{bits}"], VDD))
            for bits in ("00", "01", "10", "11")}


def arc(related: str):
    return next(found for found in ch.cell_arcs(nand2()) if found.related_pin == related)


def run_name(bits: str) -> str:
    return f"{NAME}__run_v{bits}"


# the made-up cell
def test_the_operating_points_stress_each_pull_up_where_its_input_is_low():
    found = stressed()
    assert {bits: vector.stressed for bits, vector in found.items()} == {
        "00": ["XPA", "XPB"], "01": ["XPA"], "10": ["XPB"], "11": []}


def test_a_device_held_off_by_the_when_state_joins_runs_and_the_switching_one_does_not():
    cell, found = nand2(), stressed()
    runs, _ = stress.shared_runs(NAME, found)
    # A-Y/B holds B high at both ends, so XPB stays off; XPA switches with A
    classes = runclass.arc_classes(cell, arc("A"), runs, found, VDD)
    assert [(entry.runs, entry.off) for entry in classes] == [
        ((run_name("00"), run_name("01")), ("XPB",)), ((run_name("10"),), ("XPB",))]
    assert classes[0].representative == run_name("00")
    assert classes[0].vectors == ((run_name("00"), ("00",)), (run_name("01"), ("01",)))
    # B-Y/A holds A high, so XPA stays off and the runs that differ only in XPA join
    classes = runclass.arc_classes(cell, arc("B"), runs, found, VDD)
    assert [(entry.runs, entry.off) for entry in classes] == [
        ((run_name("00"), run_name("10")), ("XPA",)), ((run_name("01"),), ("XPA",))]


def test_the_end_states_are_the_when_state_with_the_related_pin_low_and_high():
    assert runclass.end_states(arc("A"), ["A", "B"]) == ("01", "11")
    assert runclass.end_states(arc("B"), ["A", "B"]) == ("10", "11")
    with pytest.raises(runclass.RunClassError, match="does not set C"):
        runclass.end_states(arc("A"), ["A", "B", "C"])


def test_cell_classes_cover_every_pair_once():
    cell, found = nand2(), stressed()
    classes = runclass.cell_classes(cell, ch.cell_arcs(cell), found, VDD)
    placed = sorted((entry.arc, run) for entry in classes for run in entry.runs)
    assert placed == sorted((found_arc.key, run_name(bits)) for found_arc in ch.cell_arcs(cell)
                            for bits in ("00", "01", "10"))
    assert len(classes) == 4
    rows = runclass.data(classes)
    assert {"cell": NAME, "arc": "A-Y/B", "run": run_name("01"), "class": run_name("00"), "off": ["XPB"]} in rows
    assert len(rows) == 6


# a tenth of the supply
def gates(low: float, high: float) -> dict:
    """Vectors 01 and 11 of A-Y/B with every gate at mid supply but XPB's and XNB's."""
    found = {}
    for bits, (pmos, nmos) in (("01", low), ("11", high)):
        biases = [stress.DeviceBias(name, VDD / 2, VDD, 0.0, False) for name in ("XPA", "XNA")]
        biases += [stress.DeviceBias("XPB", pmos, VDD, 0.0, False), stress.DeviceBias("XNB", nmos, 0.0, 0.0, False)]
        found[bits] = stress.VectorStress(bits, biases)
    return found


NEAR, FAR = 0.09, 0.11


@pytest.mark.parametrize("low, high, off", [
    (NEAR, NEAR, True), (NEAR, FAR, False), (FAR, NEAR, False), (FAR, FAR, False)])
def test_a_gate_within_a_tenth_of_the_supply_from_its_off_rail_is_off(low, high, off):
    # low and high are the gate's distance from its off rail, as shares of the supply, at the two end states
    pmos = gates((VDD - low * VDD, VDD / 2), (VDD - high * VDD, VDD / 2))
    assert ("XPB" in runclass.off_devices(nand2(), arc("A"), pmos, VDD)) is off
    nmos = gates((VDD / 2, low * VDD), (VDD / 2, high * VDD))
    assert ("XNB" in runclass.off_devices(nand2(), arc("A"), nmos, VDD)) is off
    # each rule reads its own rail: a PMOS gate near ground and an NMOS gate near the supply are on
    swapped = gates((low * VDD, VDD - low * VDD), (high * VDD, VDD - high * VDD))
    assert runclass.off_devices(nand2(), arc("A"), swapped, VDD) == ()


def test_the_share_is_of_the_corners_own_supply():
    # 0.15 V from the rail is within a tenth of 1.8 V and not of 1.2 V
    found = gates((VDD - 0.15, 0.15), (VDD - 0.15, 0.15))
    assert runclass.off_devices(nand2(), arc("A"), found, VDD) == ("XPB", "XNB")
    found = gates((1.2 - 0.15, 0.15), (1.2 - 0.15, 0.15))
    assert runclass.off_devices(nand2(), arc("A"), found, 1.2) == ()


# operating points that cannot be read
def test_a_missing_vector_fails_with_the_cell_and_vector():
    found = stressed()
    del found["11"]
    with pytest.raises(runclass.RunClassError, match=f"{NAME} vector 11: no operating point"):
        runclass.off_devices(nand2(), arc("A"), found, VDD)


@pytest.mark.parametrize("gate", [float("nan"), float("inf"), "0.9", None, True])
def test_a_garbled_gate_voltage_fails_with_the_cell_vector_and_device(gate):
    found = stressed()
    found["01"].biases[1] = stress.DeviceBias("XPB", gate, VDD, 0.0, False)
    with pytest.raises(runclass.RunClassError, match=f"{NAME} vector 01: .* device XPB"):
        runclass.off_devices(nand2(), arc("A"), found, VDD)


def test_a_device_without_a_bias_fails():
    found = stressed()
    found["11"].biases.pop()
    with pytest.raises(runclass.RunClassError, match=f"{NAME} vector 11: .* device XNB"):
        runclass.off_devices(nand2(), arc("A"), found, VDD)


@pytest.mark.parametrize("vdd", [0.0, -1.8, float("nan"), None])
def test_a_supply_that_is_not_positive_fails(vdd):
    with pytest.raises(runclass.RunClassError, match="supply"):
        runclass.off_devices(nand2(), arc("A"), stressed(), vdd)


def test_the_flow_names_the_cell_and_vector_of_a_missing_point():
    found = stressed()
    del found["01"]
    owner = flow.Flow.__new__(flow.Flow)
    owner.kit = type("Kit", (), {"cell": staticmethod(lambda name: nand2())})()
    owner.header = type("Header", (), {"voltage": VDD})()
    with pytest.raises(flow.FlowError, match=f"run classes: {NAME} vector 01"):
        owner.run_classes([NAME], {NAME: found})


# one grid a class
class Header:
    slew_derate = 1.0


def growth(classes=True):
    cell = nand2()
    found = stressed()
    runs, _ = stress.shared_runs(NAME, found)
    arcs = ch.cell_arcs(cell)
    return grids.CellGrowth(cell, arcs, None, runs, factors.LEVELS_MV, Header(), 200,
                            runclass.cell_classes(cell, arcs, found, VDD) if classes else None)


def test_only_each_class_representative_grows_a_grid():
    found = growth()
    assert sorted((pair.arc.key, pair.run.name) for pair in found.pairs) == [
        ("A-Y/B", run_name("00")), ("A-Y/B", run_name("10")), ("B-Y/A", run_name("00")), ("B-Y/A", run_name("01"))]
    assert len(growth(classes=False).pairs) == 6
    summary = found.summary()
    assert summary["all_pairs"] == 6 and len(summary["classes"]) == 4


def test_classes_that_miss_a_pair_or_hold_one_twice_are_refused():
    cell, found = nand2(), stressed()
    runs, _ = stress.shared_runs(NAME, found)
    arcs = ch.cell_arcs(cell)
    classes = runclass.cell_classes(cell, arcs, found, VDD)
    with pytest.raises(grids.GridError, match="do not hold each pair once"):
        grids.CellGrowth(cell, arcs, None, runs, factors.LEVELS_MV, Header(), 200, classes[1:])
    with pytest.raises(grids.GridError, match="do not hold each pair once"):
        grids.CellGrowth(cell, arcs, None, runs, factors.LEVELS_MV, Header(), 200, classes + classes[:1])


def test_members_take_the_representatives_tables_and_its_omissions():
    class Task:
        def __init__(self, found):
            self.growth = found

    found = growth()
    edges = {("A-Y/B", run_name("00")): 0.002, ("A-Y/B", run_name("10")): 0.003}
    found.edges = lambda: ([(NAME, run, pair_arc, edge, [0.01, 0.1], [0.001, 0.01], {}, {}, [])
                            for (key, run), value in edges.items() for pair_arc in ch.cell_arcs(nand2())
                            if pair_arc.key == key for edge in factors.EDGES],
                           [(NAME, run_name("00"), "B-Y/A", edge, "its grid would grow to 15 x 4")
                            for edge in factors.EDGES])
    tables = flow.shift_tables([Task(found)])
    member = tables.edges[(NAME, run_name("01"), "A-Y/B", "cell_rise")]
    assert member.taken_from == run_name("00") and member.run == run_name("01")
    assert tables.edges[(NAME, run_name("00"), "A-Y/B", "cell_rise")].taken_from is None
    assert (NAME, run_name("01"), "A-Y/B", "cell_fall") in tables.edges
    assert (NAME, run_name("10"), "B-Y/A", "cell_rise") not in tables.edges
    assert (NAME, run_name("10"), "B-Y/A", "cell_rise",
            f"run class of {run_name('00')}: its grid would grow to 15 x 4") in tables.omitted
    assert not tables.dropped(NAME, run_name("01"), "B-Y/A")
    assert len(tables.classes) == 4


# a miss leaves out the whole class
CLASSES = [runclass.RunClass(NAME, "A-Y/B", (run_name("00"), run_name("01")),
                             ((run_name("00"), ("00",)), (run_name("01"), ("01",))), ("XPB",)),
           runclass.RunClass(NAME, "A-Y/B", (run_name("10"),), ((run_name("10"), ("10",)),), ("XPB",))]


def record(bits: str, met: bool, error_pp: float = 0.2, run=None) -> dict:
    return {"cell": NAME, "vector": bits, "run": run or run_name(bits), "arc": "A-Y/B", "edge": "cell_rise",
            "level_mv": 25.8, "kind": validate.SET, "slew": 0.02, "load": 0.003, "ratio": 0.5,
            "aging": {"error_pp": error_pp}, "met": met}


@pytest.mark.parametrize("order", [1, -1])
def test_a_member_that_misses_where_its_representative_meets_leaves_both_out(order):
    records = [record("00", True), record("01", False, 1.7), record("10", True)][::order]
    missed = validate.misses(records, CLASSES)
    assert sorted(missed) == [(NAME, "00", "A-Y/B"), (NAME, "01", "A-Y/B")]
    assert missed[(NAME, "01", "A-Y/B")].startswith(
        f"miss of the class rule of {run_name('00')}, which met (taken as off: XPB): validation: cell_rise")
    assert "1.700 pp" in missed[(NAME, "01", "A-Y/B")]
    assert missed[(NAME, "00", "A-Y/B")].startswith(f"run class of {run_name('00')}, whose vector 01 missed")
    assert validate.class_rule_misses(records, CLASSES) == [
        {"cell": NAME, "vector": "01", "arc": "A-Y/B", "run": run_name("01"), "representative": run_name("00"),
         "off": ["XPB"]}]

    # both vectors' tables lose the group, and vector 10 of the other class keeps it
    arcs = ch.cell_arcs(nand2())

    def pair(bits):
        name = stress.variant_name(NAME, bits)
        return tuple(flow.CellResult(name, None, arcs=[ch.ArcTables(found, [], []) for found in arcs]) for _ in "sf")

    pairs = [pair(bits) for bits in ("00", "01", "10")]
    flow.leave_out(pairs, missed)
    assert [[tables.arc.key for tables in scaled.arcs] for scaled, _ in pairs] == [["B-Y/A"], ["B-Y/A"],
                                                                                 ["A-Y/B", "B-Y/A"]]
    assert "class rule" in pairs[1][0].omitted[0][1] and "XPB" in pairs[1][0].omitted[0][1]


@pytest.mark.parametrize("order", [1, -1])
def test_a_representative_that_misses_too_is_no_miss_of_the_class_rule(order):
    records = [record("00", False, 1.2), record("01", False, 1.7)][::order]
    missed = validate.misses(records, CLASSES)
    assert sorted(missed) == [(NAME, "00", "A-Y/B"), (NAME, "01", "A-Y/B")]
    assert all("class rule" not in reason for reason in missed.values())
    assert validate.class_rule_misses(records, CLASSES) == []


def test_a_representative_that_was_not_judged_is_no_miss_of_the_class_rule():
    left_out = {"cell": NAME, "vector": "00", "arc": "A-Y/B", "edge": "cell_rise", "level_mv": 25.8,
                "kind": validate.SET, "left_out": True}
    assert validate.class_rule_misses([left_out, record("01", False, 1.7)], CLASSES) == []


def test_a_representative_miss_leaves_its_members_out():
    missed = validate.misses([record("00", False, 1.2), record("01", True)], CLASSES)
    assert sorted(missed) == [(NAME, "00", "A-Y/B"), (NAME, "01", "A-Y/B")]
    assert missed[(NAME, "01", "A-Y/B")].startswith(f"run class of {run_name('00')}, whose vector 00 missed")
    assert validate.misses([record("00", False, 1.2)]) == {(NAME, "00", "A-Y/B"): validate.misses(
        [record("00", False, 1.2)], CLASSES)[(NAME, "00", "A-Y/B")]}


# a second simulation of one member
A221OI = "sky130_fd_sc_hd__a221oi_1"


@pytest.mark.ngspice
def test_a_members_own_run_gives_its_class_shift_within_the_repeatability(kit, tmp_path):
    """The first class of a221oi_1 with a member, at kit position 4 in slew and load and 51.5 mV.

    Each shift is formed in its own run against dvth 0 at the same time step,
    and r is its change at half the step, so the two shifts must agree to
    within the sum of their r.
    """
    header = kit.header()
    cell = kit.cell(A221OI)
    found, _ = stress.analyse(cell, kit, header, tmp_path / "op")
    arcs = ch.cell_arcs(cell)
    entry = next(group for group in runclass.cell_classes(cell, arcs, found, header.voltage) if len(group.runs) > 1)
    runs = {run.name: run for run in stress.shared_runs(A221OI, found)[0]}
    representative, member = (runs[name] for name in entry.runs[:2])
    assert set(representative.devices) ^ set(member.devices) <= set(entry.off)
    assert set(representative.devices) != set(member.devices)

    volts = grids.JUDGED_LEVEL_MV / 1000
    variants = [ch.Variant(f"{name}_{step}", shifts, step) for step in (1.0, 0.5)
                for name, shifts in (("fresh", ()), ("representative", stress.run_shifts(representative, volts)),
                                     ("member", stress.run_shifts(member, volts)))]
    index = next(number for number, arc in enumerate(arcs) if arc.key == entry.arc)
    slew, load = factors.position_value(cell.slews, 4), factors.position_value(cell.loads, 4)
    netlist = tmp_path / "cell.sp"
    netlist.write_text(stress.shifted_subcircuit(cell.subcircuit, A221OI, {}))
    session = ch.point_session("member_check", A221OI, netlist, cell, arcs,
                               [(number, index, slew, load) for number in range(len(variants))], variants,
                               [device.name for device in cell.subcircuit.devices])
    [measured] = ch.run_sessions([session], kit, header, tmp_path, 1, log=lambda line: None)
    values = [measured.value(index, slew, load, number).values for number in range(len(variants))]
    found = {}
    for name in ("d1", "t1", "d2", "t2"):
        fresh, shift_of, member_of, fresh_half, shift_half, member_half = (value[name] * 1e12 for value in values)
        shift, member_shift = shift_of - fresh, member_of - fresh
        r = abs(shift - (shift_half - fresh_half)) + abs(member_shift - (member_half - fresh_half))
        found[name] = (shift, member_shift, r)
    # the delay of the output edge that the stressed pull-up drives moves well past r
    assert max(abs(shift) - r for shift, _, r in found.values()) > 0.0
    for name, (shift, member_shift, r) in found.items():
        assert abs(member_shift - shift) <= r, (f"{entry.arc} {name}: member {member_shift:.5f} ps against "
                                                f"{shift:.5f} ps, r {r:.5f} ps")


@pytest.mark.ngspice
def test_the_classes_command_prints_pairs_and_classes(tmp_path, capsys):
    from quill_derate import cli

    assert cli.main(["classes", "--cells", "sky130_fd_sc_hd__nand4_1", "--build", str(tmp_path), "--each"]) == 0
    out = capsys.readouterr().out.splitlines()
    assert out[0] == ("sky130_fd_sc_hd__nand4_1: 15 shared runs, 4 timing groups, 60 pairs, 8 run classes (0.13)")
    # two classes a timing group: the switching input's pull-up stressed or not
    assert len(out) == 1 + 8
    assert sum(line.startswith("  A-Y/B&C&D: ") for line in out) == 2


def test_the_classes_command_refuses_an_unknown_cell(tmp_path, capsys):
    from quill_derate import cli

    assert cli.main(["classes", "--cells", "sky130_fd_sc_hd__nokit_1", "--build", str(tmp_path)]) == 2
    assert "nokit_1" in capsys.readouterr().err
