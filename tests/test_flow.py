import multiprocessing
import os
import re
import signal
import sys
import time
from pathlib import Path
from types import SimpleNamespace

import pytest

from quill_derate import characterize as ch
from quill_derate import cli, flow, library
from quill_derate.kit import Header, Kit
from quill_derate.liberty import Group
from quill_derate.spice import cache as results_cache

from fake_cells import LOADS, SLEWS, measured, nor2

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


STAND_INS = Path(__file__).parent / "cases" / "ngspice"
HEADER = Header(thresholds={f"{kind}_pct_{edge}": value for edge in ("rise", "fall") for kind, value in (
    ("input_threshold", 50.0), ("output_threshold", 50.0),
    ("slew_lower_threshold", 20.0), ("slew_upper_threshold", 80.0))},
    slew_derate=1.0, voltage=1.8, temperature=25.0, process=1.0, operating_conditions="typical",
    units={}, driver_waveform="ramp")


def sessions_on_stand_in(tmp_path, monkeypatch, stand_in, count):
    monkeypatch.setenv("PATH", f"{STAND_INS / stand_in}{os.pathsep}{os.environ['PATH']}")
    models = tmp_path / "pdk" / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    models.parent.mkdir(parents=True)
    models.write_text(".lib tt\n.param corner_factor=1\n.endl tt\n")
    cell = nor2()
    arcs = ch.cell_arcs(cell)
    netlist = tmp_path / "nor2.sp"
    netlist.write_text(cell.subcircuit.text)
    sessions = [ch.grid_session(f"nor2_block{number}", "nor2", netlist, cell, arcs,
                                {0: (SLEWS, LOADS[:number + 1]), 1: (SLEWS, LOADS)}) for number in range(count)]
    return sessions, Kit(pdk_root=str(tmp_path / "pdk"))


@pytest.mark.parametrize("workers", [1, 2])
def test_progress_line_per_session(tmp_path, monkeypatch, workers):
    sessions, kit = sessions_on_stand_in(tmp_path, monkeypatch, "echoes", 2)
    lines = []
    results = ch.run_sessions(sessions, kit, HEADER, tmp_path / "runs", workers, "fresh", lines.append)
    assert [result.session.name for result in results] == ["nor2_block0", "nor2_block1"]
    assert results[1].value(0, 0.1, 0.01).values["d1"] == 1e-11
    assert len(lines) == 2
    assert sorted(line.split(", ")[-1] for line in lines) == ["1 of 2 sessions", "2 of 2 sessions"]
    points = {session.name: len(session.points) for session in sessions}
    assert points == {"nor2_block0": 6, "nor2_block1": 8}
    for line in lines:
        match = re.fullmatch(r"fresh: session (\S+), (\d+) points, [\d.]+ s, ok, \d of 2 sessions", line)
        assert match and int(match.group(2)) == points[match.group(1)]


@pytest.mark.parametrize("workers", [1, 2])
def test_failed_session_stops_the_stage(tmp_path, monkeypatch, workers):
    sessions, kit = sessions_on_stand_in(tmp_path, monkeypatch, "exits_1", 2)
    lines = []
    with pytest.raises(ch.SessionError) as error:
        ch.run_sessions(sessions, kit, HEADER, tmp_path / "runs", workers, "fresh", lines.append)
    assert "session nor2_block" in str(error.value) and "exit status 1" in str(error.value)
    assert "Error: stand-in simulator refuses every deck" in str(error.value)
    assert lines and all("FAILED" in line for line in lines)


class TwoBatches(ch.Batches):
    """A task whose second batch is made from the first one's results."""
    label = "aged"

    def __init__(self, first, second, folder):
        self.batches, self.folder, self.seen = [first, second], folder, []

    def first(self):
        return self.batches[0]

    def then(self, measured):
        self.seen.append([result.session.name for result in measured])
        return self.batches[len(self.seen)] if len(self.seen) < len(self.batches) else []


@pytest.mark.parametrize("workers", [1, 2])
def test_later_batch_starts_once_its_first_has_finished(tmp_path, monkeypatch, workers):
    sessions, kit = sessions_on_stand_in(tmp_path, monkeypatch, "echoes", 4)
    growing = TwoBatches(sessions[:2], sessions[2:3], tmp_path / "aged")
    fixed = ch.FixedSessions("fresh", sessions[3:], tmp_path / "fresh")
    lines = []
    results = ch.run_tasks([growing, fixed], kit, HEADER, workers, lines.append)

    assert sorted(growing.seen[0]) == ["nor2_block0", "nor2_block1"]
    assert growing.seen[1] == ["nor2_block2"]
    assert sorted(result.session.name for result in results[0]) == ["nor2_block0", "nor2_block1", "nor2_block2"]
    assert [result.session.name for result in fixed.measured] == ["nor2_block3"] == [
        result.session.name for result in results[1]]
    planned = [line for line in lines if line.endswith("points to run")]
    assert planned == ["aged: 2 sessions, 14 points to run", "fresh: 1 sessions, 8 points to run",
                       "aged: 1 sessions, 8 points to run"]
    finished = {line.split(", ")[0].split("session ")[1]: number for number, line in enumerate(lines)
                if "points, " in line}
    assert lines.index(planned[2]) > max(finished["nor2_block0"], finished["nor2_block1"])
    # the count runs against the sessions submitted so far
    assert lines[finished["nor2_block2"]].endswith(" of 4 sessions")
    assert lines[max(finished.values())].endswith("4 of 4 sessions")


@pytest.mark.parametrize("workers", [1, 2])
def test_failed_session_stops_every_task(tmp_path, monkeypatch, workers):
    sessions, kit = sessions_on_stand_in(tmp_path, monkeypatch, "exits_1", 3)
    growing = TwoBatches(sessions[:1], sessions[1:2], tmp_path / "aged")
    with pytest.raises(ch.SessionError, match="exit status 1"):
        ch.run_tasks([growing, ch.FixedSessions("fresh", sessions[2:], tmp_path / "fresh")], kit, HEADER,
                     workers, lambda line: None)
    assert growing.seen == []


class Refusing(TwoBatches):
    def then(self, measured):
        raise RuntimeError("judging failed")


@pytest.mark.parametrize("workers", [1, 2])
def test_task_that_raises_stops_the_pool(tmp_path, monkeypatch, workers):
    sessions, kit = sessions_on_stand_in(tmp_path, monkeypatch, "echoes", 8)
    lines = []
    with pytest.raises(RuntimeError, match="judging failed"):
        ch.run_tasks([Refusing(sessions[1:2], [], tmp_path / "aged"),
                      ch.FixedSessions("fresh", sessions[:1] + sessions[2:], tmp_path / "fresh")], kit, HEADER,
                     workers, lines.append)
    if workers == 1:
        # of equal sessions the first queued runs first, and nothing runs after the raise
        assert sum("points, " in line for line in lines) == 1


def test_task_that_started_fewest_points_goes_first(tmp_path, monkeypatch):
    sessions, kit = sessions_on_stand_in(tmp_path, monkeypatch, "echoes", 5)
    lines = []
    # block0 holds 6 points and every other block 8
    ch.run_tasks([TwoBatches(sessions[1:2], sessions[:1], tmp_path / "aged"),
                  ch.FixedSessions("fresh", sessions[2:], tmp_path / "fresh")], kit, HEADER, 1, lines.append)
    order = [line.split(", ")[0].split("session ")[1] for line in lines if "points, " in line]
    # the first queued of equal sessions starts, then the other task, which has started none; at 8 points
    # started each the larger session goes first, and then the task with 8 against 16
    assert order == ["nor2_block1", "nor2_block2", "nor2_block3", "nor2_block0", "nor2_block4"]


def test_two_sessions_of_one_name_are_refused(tmp_path, monkeypatch):
    sessions, kit = sessions_on_stand_in(tmp_path, monkeypatch, "echoes", 1)
    with pytest.raises(ch.CharacterizationError, match="share the name nor2_block0"):
        ch.run_tasks([ch.FixedSessions("fresh", sessions, tmp_path), ch.FixedSessions("aged", sessions, tmp_path)],
                     kit, HEADER, 1, lambda line: None)


@pytest.mark.kit
def test_failing_simulator_writes_no_library(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", f"{STAND_INS / 'exits_1'}{os.pathsep}{os.environ['PATH']}")
    stale = tmp_path / "build" / "lib" / "fresh" / "tt.lib"
    stale.parent.mkdir(parents=True)
    stale.write_text("library (stale) {}\n")
    status = cli.main(["run", "--set", "ci", "--build", str(tmp_path / "build"), "--workers", "2"])
    error = capsys.readouterr().err
    assert status != 0
    assert "session idvg" in error and "exit status 1" in error
    assert "Error: stand-in simulator refuses every deck" in error
    assert not (tmp_path / "build" / "lib").exists()
    assert not (tmp_path / "build" / "summary.json").exists()


def interrupting(*args, **kwargs):
    raise KeyboardInterrupt


def made_up_kit(name=None):
    return SimpleNamespace(header=lambda: HEADER, cell=lambda name: nor2())


def test_interrupted_run_writes_no_library(tmp_path, monkeypatch, capsys):
    build = tmp_path / "build"
    stale = ["lib/fresh/tt.lib", "summary.json", "omitted.txt", "shifts.json"]
    for name in stale:
        (build / name).parent.mkdir(parents=True, exist_ok=True)
        (build / name).write_text("stale\n")
    monkeypatch.setattr(cli, "Kit", made_up_kit)
    # the made-up kit holds no Liberty for the cell check
    monkeypatch.setattr(flow, "check_cells", lambda kit, names: None)
    monkeypatch.setattr(flow.idvg, "measure", interrupting)
    status = cli.main(["run", "--set", "ci", "--build", str(build), "--workers", "2", "--no-cache"])
    assert status == 130
    assert capsys.readouterr().err.splitlines() == [
        "interrupted: 0 sessions finished, 1 cancelled (1 of them ended while running)"]
    assert [name for name in stale if (build / name).exists()] == []
    assert not (build / "lib").exists()


def test_stopped_run_counts_every_stage(tmp_path, monkeypatch):
    answers = iter([({}, False), ({}, True)])

    def analyse(*args):
        for answer in answers:
            return answer
        raise ch.Terminated(signal.SIGTERM)

    monkeypatch.setattr(flow.stress, "analyse", analyse)
    run = flow.Flow(tmp_path, made_up_kit(), 2, log=lambda line: None)
    with pytest.raises(KeyboardInterrupt) as stop:
        run.stress(flow.cell_set("ci"))
    found = run.interrupted(stop.value)
    assert (found.finished, found.cancelled, found.running, found.status) == (2, 3, 1, 143)

    # the pool's counts follow the sessions finished before it
    def pool(*args):
        raise ch.Interrupted(3, 5, 2)

    monkeypatch.setattr(ch, "run_tasks", pool)
    with pytest.raises(ch.Interrupted) as stop:
        run.schedule([])
    assert (stop.value.finished, stop.value.cancelled, stop.value.running, stop.value.status) == (5, 5, 2, 130)
    assert run.interrupted(stop.value) is stop.value


def test_stop_line_names_its_counts_and_signal():
    assert ch.Interrupted(1, 0, 0).line() == "interrupted: 1 session finished, 0 cancelled (0 of them ended while running)"
    assert ch.Interrupted(12, 20, 2, signal.SIGHUP).line() == (
        "stopped by SIGHUP: 12 sessions finished, 20 cancelled (2 of them ended while running)")
    assert (ch.Interrupted(0, 1, 1).status, ch.Interrupted(0, 1, 1, signal.SIGTERM).status) == (130, 143)
    assert ch.Interrupted(2, 3, 1, signal.SIGTERM).after(4).line() == (
        "stopped by SIGTERM: 6 sessions finished, 3 cancelled (1 of them ended while running)")


def broken_session(job):
    raise RuntimeError("worker lost its deck")


@pytest.mark.parametrize("workers", [1, 2])
def test_failure_outside_ngspice_names_its_session(tmp_path, monkeypatch, workers):
    sessions, kit = sessions_on_stand_in(tmp_path, monkeypatch, "echoes", 1)
    monkeypatch.setattr(ch, "run_session", broken_session)
    with pytest.raises(ch.SessionError, match="session nor2_block0: failed outside ngspice .*worker lost its deck"):
        ch.run_sessions(sessions, kit, HEADER, tmp_path / "runs", workers, "fresh", lambda line: None)


@pytest.mark.parametrize("stand_in, message", [("garbled", "cannot read|is not a number|unknown point"),
                                                ("no_end", "stopped before its end marker")])
def test_garbled_or_cut_session_fails_and_yields_no_value(tmp_path, monkeypatch, stand_in, message):
    sessions, kit = sessions_on_stand_in(tmp_path, monkeypatch, stand_in, 1)
    cache = results_cache.Cache(tmp_path / "cache", measurement="m")
    with pytest.raises(ch.SessionError, match=message):
        ch.run_sessions(sessions, kit, HEADER, tmp_path / "runs", 1, "fresh", lambda line: None, cache)
    assert not (tmp_path / "cache").exists() or list((tmp_path / "cache").glob("*/*")) == []


@pytest.mark.parametrize("units, expected", [
    ([("a", 250), ("b", 100), ("c", 120)], [["a"], ["b", "c"]]),
    ([("a", 100), ("b", 100), ("c", 120)], [["a", "b", "c"]]),
    ([("a", 200), ("b", 199)], [["a", "b"]]),
    ([("a", 199), ("b", 1), ("c", 200)], [["a", "b"], ["c"]]),
    ([("a", 150)], [["a"]]),
])
def test_blocks_of_at_least_200_points(units, expected):
    assert ch.blocks(units, 200) == expected


def test_blocks_need_a_positive_minimum():
    with pytest.raises(ch.CharacterizationError):
        ch.blocks([("a", 1)], 0)


def test_made_up_set_name_fails_clearly():
    with pytest.raises(flow.FlowError, match="unknown cell set 'nosuchset'; .*cells.toml has the sets ci, full"):
        flow.cell_set("nosuchset")


def test_ci_set_is_the_five_ci_cells():
    assert flow.cell_set("ci") == ["sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nor2_8",
                                   "sky130_fd_sc_hd__xnor2_1", "sky130_fd_sc_hd__and2_2",
                                   "sky130_fd_sc_hd__buf_1"]
    assert len(flow.cell_set("full")) == 9
    assert flow.buffer_cells() == ["sky130_fd_sc_hd__buf_1"]


def test_cells_and_levels_of_a_run():
    assert flow.select_cells("ci", ["sky130_fd_sc_hd__inv_1"]) == ["sky130_fd_sc_hd__inv_1"]
    assert flow.select_cells("ci", None) == flow.cell_set("ci")
    with pytest.raises(flow.FlowError, match="not in set ci: sky130_fd_sc_hd__fa_2"):
        flow.select_cells("ci", ["sky130_fd_sc_hd__fa_2"])
    assert flow.checked_levels([51.5, 17.2]) == (17.2, 51.5)
    with pytest.raises(flow.FlowError, match="8.6 mV is not a level"):
        flow.checked_levels([8.6, 51.5])
    with pytest.raises(flow.FlowError, match="must include it"):
        flow.checked_levels([17.2, 34.3])
    assert flow.written_levels((17.2, 34.3, 51.5)) == [17.2, 34.3, 51.5, 25.8]
    assert flow.written_levels((34.3, 51.5)) == [34.3, 51.5]


def test_levels_of_a_build_and_its_aged_omissions(tmp_path):
    from quill_derate import worst

    summary = tmp_path / "summary.json"
    with pytest.raises(flow.FlowError, match="summary.json: no levels of the run"):
        flow.run_levels(tmp_path)
    for garbled in ('{"levels_mv": [51.5', '{"levels": [51.5]}', '[51.5]', '{"levels_mv": "51.5"}',
                    '{"levels_mv": [51.5, 51.5]}', '{"levels_mv": [true, 51.5]}'):
        summary.write_text(garbled)
        with pytest.raises(flow.FlowError, match="summary.json"):
            flow.run_levels(tmp_path)
    summary.write_text('{"levels_mv": [8.6, 51.5]}')
    with pytest.raises(flow.FlowError, match="summary.json: 8.6 mV is not a level"):
        flow.run_levels(tmp_path)
    # the files in lib/vectors play no part
    (tmp_path / "lib" / "vectors").mkdir(parents=True)
    (tmp_path / "lib" / "vectors" / "bti_17p2mV.lib").write_text("library (v) {}\n")
    summary.write_text('{"levels_mv": [51.5]}')
    assert flow.run_levels(tmp_path) == [51.5]
    summary.write_text('{"levels_mv": [51.5, 34.3, 17.2]}')
    assert flow.run_levels(tmp_path) == [17.2, 25.8, 34.3, 51.5]
    assert flow.chosen_levels(tmp_path) == [17.2, 25.8, 34.3, 51.5]
    assert flow.chosen_levels(tmp_path, [51.5, 25.8]) == [25.8, 51.5]
    with pytest.raises(flow.FlowError, match="wrote no library at 8.6 mV; it wrote 17.2, 25.8, 34.3, 51.5 mV"):
        flow.chosen_levels(tmp_path, [51.5, 8.6])

    with pytest.raises(flow.FlowError, match="omitted.txt is missing"):
        flow.refresh_aged_omissions(tmp_path, [])
    (tmp_path / "omitted.txt").write_text("c__v1 A-Y/always@bti_51p5mV round 0 failed\n"
                                          "c A-Y/always@aged_bti_51p5mV vector 1 was left without it\n")
    selection = worst.Selection(34.3, omitted=[("c", "A-Y/always", "vector 1 was left without it")])
    flow.refresh_aged_omissions(tmp_path, [selection])
    assert (tmp_path / "omitted.txt").read_text() == ("c__v1 A-Y/always@bti_51p5mV round 0 failed\n"
                                                      "c A-Y/always@aged_bti_34p3mV vector 1 was left without it\n")


def made_up_age(tmp_path, monkeypatch, *options):
    from made_up_build import StandInKit

    monkeypatch.setattr(cli, "Kit", StandInKit)
    return cli.main(["age", "--build", str(tmp_path), *options])


def test_age_takes_the_levels_of_the_run_and_leaves_no_older_aged_library(tmp_path, monkeypatch, capsys):
    from made_up_build import aged_path, write_build

    lib = write_build(tmp_path, levels=(51.5,))
    # a vector library, an aged library and an aged omission that this run did not write
    (lib / "vectors" / "bti_17p2mV.lib").write_text((lib / "vectors" / "bti_51p5mV.lib").read_text())
    aged_path(lib, 17.2).parent.mkdir()
    aged_path(lib, 17.2).write_text("library (kitlib_bti_17p2mV) {}\n")
    with (tmp_path / "omitted.txt").open("a") as omitted:
        omitted.write("sky130_fd_sc_hd__inv_1 A-Y/always@aged_bti_17p2mV vector 1 was left without it\n")

    assert made_up_age(tmp_path, monkeypatch) == 0
    assert sorted((lib / "aged").iterdir()) == [aged_path(lib, 51.5)]
    assert "@aged_" not in (tmp_path / "omitted.txt").read_text()
    assert "@bti_51p5mV round 0 failed" in (tmp_path / "omitted.txt").read_text()

    # a level that the run did not write is refused, even with its vector library there
    capsys.readouterr()
    assert made_up_age(tmp_path, monkeypatch, "--levels", "17.2") == 2
    assert "wrote no library at 17.2 mV" in capsys.readouterr().err


def test_age_without_a_vector_library_of_the_run_fails_and_leaves_no_aged_library(tmp_path, monkeypatch, capsys):
    from made_up_build import aged_path, write_build

    lib = write_build(tmp_path, levels=(17.2, 34.3, 51.5))
    assert made_up_age(tmp_path, monkeypatch) == 0
    assert sorted((lib / "aged").iterdir()) == sorted(aged_path(lib, level) for level in (17.2, 25.8, 34.3, 51.5))
    assert cli.main(["check", "worst", "--build", str(tmp_path)]) == 0
    assert "worst PASS: 4 levels" in capsys.readouterr().out

    (lib / "vectors" / "bti_34p3mV.lib").unlink()
    with (tmp_path / "omitted.txt").open("a") as omitted:
        omitted.write("sky130_fd_sc_hd__inv_1 A-Y/always@aged_bti_51p5mV vector 1 was left without it\n")
    capsys.readouterr()
    assert made_up_age(tmp_path, monkeypatch) == 2
    assert "bti_34p3mV.lib: the vector library at 34.3 mV is missing" in capsys.readouterr().err
    assert not aged_path(lib, 34.3).exists()
    # the other levels' libraries of the earlier age are gone too, so none passes for a new one
    assert not (lib / "aged").exists()
    assert cli.main(["check", "worst", "--build", str(tmp_path)]) == 2
    # and so are their rows of omitted.txt, while the others stay
    assert (tmp_path / "omitted.txt").read_text() == "sky130_fd_sc_hd__inv_1__v1 A-Y/always@bti_51p5mV round 0 failed\n"


def test_age_without_the_runs_summary_fails(tmp_path, monkeypatch, capsys):
    from made_up_build import aged_path, write_build

    lib = write_build(tmp_path)
    assert made_up_age(tmp_path, monkeypatch) == 0
    (tmp_path / "summary.json").write_text('{"levels_mv": ')
    capsys.readouterr()
    assert made_up_age(tmp_path, monkeypatch) == 2
    assert "summary.json: no levels of the run to read" in capsys.readouterr().err
    assert not aged_path(lib, 51.5).exists()


def stand_in_child(work, output):
    """Run work as the run command does, in a session of its own, printing into output."""
    os.setsid()
    # a shell starts a background job with SIGINT ignored, and a run from a terminal has it set
    signal.signal(signal.SIGINT, signal.default_int_handler)
    for number in (signal.SIGTERM, signal.SIGHUP):
        signal.signal(number, signal.SIG_DFL)
    sys.stdout = sys.stderr = open(output, "w", buffering=1)

    def command(args):
        work()
        return 0

    sys.exit(cli.stoppable(command)(None))


def start_child(work, output):
    child = multiprocessing.get_context("fork").Process(target=stand_in_child, args=(work, output))
    child.start()
    return child


def wait_for(condition, seconds=10.0):
    deadline = time.monotonic() + seconds
    while not condition():
        assert time.monotonic() < deadline, "timed out"
        time.sleep(0.02)


def records(log: Path, state: str) -> list:
    """(pid, folder) of each stand-in record of one state."""
    lines = log.read_text().splitlines() if log.exists() else []
    return [(int(pid), folder) for found, pid, folder in (line.split() for line in lines) if found == state]


def alive(pid: int) -> bool:
    try:
        stat = Path(f"/proc/{pid}/stat").read_text()
    except FileNotFoundError:
        return False
    return stat.rpartition(")")[2].split()[0] not in ("Z", "X")


def stop_child(child, target: str, number: int) -> float:
    """Send the signal and return the seconds until the child exited."""
    sent = time.monotonic()
    try:
        (os.killpg if target == "group" else os.kill)(child.pid, number)
        child.join(20)
        return time.monotonic() - sent
    finally:
        if child.is_alive():
            os.killpg(child.pid, signal.SIGKILL)
            child.join()


def sleeping_sessions(tmp_path, monkeypatch, quick: str):
    sessions, kit = sessions_on_stand_in(tmp_path, monkeypatch, "sleeps", 5)
    monkeypatch.setenv("QD_STAND_IN_LOG", str(tmp_path / "stand_in.log"))
    monkeypatch.setenv("QD_STAND_IN_SLEEP", "60")
    monkeypatch.setenv("QD_STAND_IN_QUICK", quick)
    return sessions, kit, results_cache.Cache(tmp_path / "cache", ngspice_version="stand-in", measurement="m")


def check_stopped(tmp_path, child, seconds, number, started, running):
    """Status, stand-in records, the printed counts and the cache after a stop with one session finished."""
    log = tmp_path / "stand_in.log"
    assert child.exitcode == 128 + number
    assert seconds < 5
    assert sorted(folder for _, folder in records(log, "start")) == started
    assert [folder for _, folder in records(log, "end")] == started[:1]
    assert [pid for pid, _ in records(log, "start") if alive(pid)] == []
    cause = "interrupted" if number == signal.SIGINT else "stopped by SIGTERM"
    lines = (tmp_path / "output.txt").read_text().splitlines()
    assert lines[-1] == f"{cause}: 1 session finished, 4 cancelled ({running} of them ended while running)"
    assert not any("Traceback" in line for line in lines)

    # the finished session's entry stays whole, and the stopped ones left none
    entries = list((tmp_path / "cache").glob("*/*"))
    assert [entry.suffix for entry in entries] == [".out"]
    cache = results_cache.Cache(tmp_path / "cache", ngspice_version="stand-in", measurement="m")
    assert cache.load(entries[0].stem) is not None


@pytest.mark.parametrize("workers, target, number", [
    (1, "group", signal.SIGINT), (2, "group", signal.SIGINT), (2, "main", signal.SIGINT),
    (2, "group", signal.SIGTERM)])
def test_signal_stops_the_pool(tmp_path, monkeypatch, workers, target, number):
    # the largest sessions go first, block1 ahead of its equals, and block1 answers at once
    sessions, kit, cache = sleeping_sessions(tmp_path, monkeypatch, "nor2_block1")
    task = ch.FixedSessions("fresh", sessions, tmp_path / "fresh")
    child = start_child(lambda: ch.run_tasks([task], kit, HEADER, workers, print, cache), tmp_path / "output.txt")

    wait_for(lambda: len(records(tmp_path / "stand_in.log", "start")) >= workers + 1)
    seconds = stop_child(child, target, number)

    check_stopped(tmp_path, child, seconds, number, ["nor2_block1", "nor2_block2", "nor2_block3"][:workers + 1],
                  workers)
    only = results_cache.Cache(tmp_path / "cache", ngspice_version="stand-in", measurement="m", only=True)
    again = ch.run_tasks([ch.FixedSessions("fresh", sessions[1:2], tmp_path / "fresh")], kit, HEADER, 1,
                         lambda line: None, only)
    assert again[0][0].cached and not again[0][0].error


@pytest.mark.parametrize("workers", [1, 2])
def test_interrupt_stops_a_stage(tmp_path, monkeypatch, workers):
    sessions, kit, cache = sleeping_sessions(tmp_path, monkeypatch, "nor2_block0")
    child = start_child(lambda: ch.run_sessions(sessions, kit, HEADER, tmp_path / "runs", workers, "fresh", print,
                                                cache), tmp_path / "output.txt")

    wait_for(lambda: len(records(tmp_path / "stand_in.log", "start")) >= workers + 1)
    seconds = stop_child(child, "group", signal.SIGINT)

    check_stopped(tmp_path, child, seconds, signal.SIGINT, ["nor2_block0", "nor2_block1", "nor2_block2"][:workers + 1],
                  workers)


def deaf_session(job):
    for number in ch.STOP_SIGNALS:
        signal.signal(number, signal.SIG_IGN)
    with open(os.environ["QD_STAND_IN_LOG"], "a") as log:
        log.write(f"start {os.getpid()} {job[0].name}\n")
    time.sleep(60)


def test_worker_deaf_past_its_grace_is_killed(tmp_path, monkeypatch):
    sessions, kit = sessions_on_stand_in(tmp_path, monkeypatch, "echoes", 3)
    log = tmp_path / "stand_in.log"
    monkeypatch.setenv("QD_STAND_IN_LOG", str(log))
    monkeypatch.setattr(ch, "run_session", deaf_session)
    monkeypatch.setattr(ch, "WORKER_GRACE", 0.3)
    task = ch.FixedSessions("fresh", sessions, tmp_path / "fresh")
    child = start_child(lambda: ch.run_tasks([task], kit, HEADER, 2, print), tmp_path / "output.txt")

    wait_for(lambda: len(records(log, "start")) == 2)
    seconds = stop_child(child, "group", signal.SIGINT)

    assert child.exitcode == 130
    assert 0.3 < seconds < 5
    assert [pid for pid, _ in records(log, "start") if alive(pid)] == []
    lines = (tmp_path / "output.txt").read_text().splitlines()
    assert lines[-1] == "interrupted: 0 sessions finished, 3 cancelled (2 of them ended while running)"


def test_ignored_signal_stays_ignored():
    before = {number: signal.getsignal(number) for number in (signal.SIGHUP, signal.SIGTERM)}
    signal.signal(signal.SIGHUP, signal.SIG_IGN)
    try:
        previous = ch.catch((signal.SIGHUP, signal.SIGTERM), ch.raise_terminated)
        assert previous == {signal.SIGHUP: signal.SIG_IGN, signal.SIGTERM: before[signal.SIGTERM]}
        assert signal.getsignal(signal.SIGHUP) == signal.SIG_IGN
        assert signal.getsignal(signal.SIGTERM) == ch.raise_terminated
    finally:
        for number, handler in before.items():
            signal.signal(number, handler)


def test_refine_written_grows_the_written_grid_where_a_shift_bends_and_keeps_the_charge():
    arc = ch.TimingArc("Y", "A", None, "negative_unate", ())
    axis = [1.0, 2.0, 4.0]
    dense = ch.ArcTables(arc, axis, axis)
    # bilinear fresh tables, so the fresh bound adds nothing
    dense.tables = {name: [[10.0 + slew + load for load in axis] for slew in axis] for name in ch.TABLES}
    written = flow.subset_tables(dense, [1.0, 4.0], [1.0, 4.0])
    written.charge = {(1.0, 1.0): (1e-15, 1e-15)}
    result = flow.CellResult("made_up", None, arcs=[written], dense={0: dense})
    bent = [[0.0, 0.0, 0.0], [0.0, 1.0, 0.0], [0.0, 0.0, 0.0]]
    flat = [[0.1] * 3 for _ in axis]
    shifts = flow.ShiftTables()
    for edge, rows in (("cell_rise", bent), ("cell_fall", flat)):
        shifts.edges[("made_up", "run_v0", arc.key, edge)] = flow.ShiftEdge(
            "made_up", "run_v0", arc, edge, axis, axis, {}, {51.5: {edge: rows}}, repeatability=[[0.0] * 2] * 2)
    found = flow.refine_written(SimpleNamespace(log=lambda text: None), [result], shifts)
    entry = found["made_up"][arc.key]
    assert entry["fresh"] == [2, 2] and entry["shifts"] == 1
    assert entry["added"] and {tuple(added[2:]) for added in entry["added"]} == {("cell_rise", "aging")}
    assert (len(result.arcs[0].slews), len(result.arcs[0].loads)) == tuple(entry["written"]) != (2, 2)
    assert result.arcs[0].charge == written.charge


def test_leave_out_drops_the_missed_group_of_its_vector_only():
    arcs = [ch.TimingArc("Y", pin, None, "negative_unate", ()) for pin in ("A", "B")]

    def pair(name):
        scaled = flow.CellResult(name, None, arcs=[ch.ArcTables(arc, [], []) for arc in arcs])
        return scaled, flow.CellResult(name, None, arcs=[ch.ArcTables(arc, [], []) for arc in arcs])

    pairs = [pair("made_up__v0"), pair("made_up__v1")]
    flow.leave_out(pairs, {("made_up", "0", "B-Y/always"): "validation: made up"})
    (missed, missed_factor), (kept, kept_factor) = pairs
    assert [tables.arc.key for tables in missed.arcs] == ["A-Y/always"]
    assert [tables.arc.key for tables in missed_factor.arcs] == ["A-Y/always"]
    assert missed.omitted == [("B-Y/always", "validation: made up")]
    assert len(kept.arcs) == len(kept_factor.arcs) == 2 and not kept.omitted
