import multiprocessing
import os
from pathlib import Path

import pytest

from quill_derate.spice import cache as results_cache
from quill_derate.spice.cache import Cache, CacheError, referenced_files
from quill_derate.spice.runner import NgspiceError, OutputError, parse_output

STAND_INS = Path(__file__).parent / "cases" / "ngspice"
EXPECTED = {"p0": ("d1", "t1")}


def on_path(monkeypatch, name):
    monkeypatch.setenv("PATH", f"{STAND_INS / name}{os.pathsep}{os.environ['PATH']}")


@pytest.fixture
def setting(tmp_path, monkeypatch):
    on_path(monkeypatch, "counts")
    log = tmp_path / "simulations.log"
    monkeypatch.setenv("QD_STAND_IN_LOG", str(log))
    models = tmp_path / "models"
    models.mkdir()
    (models / "top.lib").write_text('* models\n.lib tt\n.include "inner/fet.spice"\n.endl tt\n')
    (models / "inner").mkdir()
    (models / "inner" / "fet.spice").write_text(".model p pmos level=1\n")
    netlist = tmp_path / "cell.sp"
    netlist.write_text(".subckt cell a y\n.ends\n")
    deck = (f'* test deck\n.lib "{models / "top.lib"}" tt\n.include "{netlist}"\n'
            '.control\necho "QD p0 d1=$&d1 t1=$&t1"\necho "QD END"\n.endc\n.end\n')
    return {"log": log, "models": models, "netlist": netlist, "deck": deck, "folder": tmp_path / "run",
            "cache": Cache(tmp_path / "cache", measurement="m1")}


def simulations(setting):
    return len(setting["log"].read_text().splitlines()) if setting["log"].exists() else 0


def run(setting, cache=None, deck=None):
    return results_cache.run(deck or setting["deck"], setting["folder"], "deck.sp", "test",
                             lambda text: parse_output(text, EXPECTED), cache or setting["cache"])


def test_unchanged_run_starts_no_simulation(setting):
    first, cached = run(setting)
    assert not cached and simulations(setting) == 1
    second, cached = run(setting)
    assert cached and simulations(setting) == 1
    assert second["p0"].values == first["p0"].values == {"d1": 1e-11, "t1": 1e-11}


def test_changed_included_file_misses(setting):
    run(setting)
    setting["netlist"].write_text(".subckt cell a y\n* changed\n.ends\n")
    assert run(setting, Cache(setting["cache"].folder, measurement="m1"))[1] is False
    assert simulations(setting) == 2


def test_changed_nested_model_file_misses(setting):
    run(setting)
    (setting["models"] / "inner" / "fet.spice").write_text(".model p pmos level=1 vto=-0.5\n")
    assert run(setting, Cache(setting["cache"].folder, measurement="m1"))[1] is False
    assert simulations(setting) == 2


def test_changed_ngspice_version_misses(setting):
    run(setting)
    other = Cache(setting["cache"].folder, ngspice_version="ngspice-46", measurement="m1")
    assert run(setting, other)[1] is False
    assert simulations(setting) == 2


def test_changed_measurement_version_misses(setting):
    run(setting)
    assert run(setting, Cache(setting["cache"].folder, measurement="m2"))[1] is False
    assert simulations(setting) == 2


def test_truncated_entry_runs_again(setting):
    run(setting)
    [entry] = list(setting["cache"].folder.glob("*/*.out"))
    text = entry.read_text()
    entry.write_text(text[:text.rindex(results_cache.END_MARK)])
    assert run(setting)[1] is False
    assert simulations(setting) == 2
    assert entry.read_text() == text


def test_moved_build_still_hits(setting, tmp_path):
    run(setting)
    moved = tmp_path / "elsewhere.sp"
    moved.write_text(setting["netlist"].read_text())
    deck = setting["deck"].replace(str(setting["netlist"]), str(moved))
    assert run(setting, deck=deck)[1] is True


def test_garbled_output_fails_and_is_not_stored(setting, monkeypatch):
    on_path(monkeypatch, "garbled")
    with pytest.raises(OutputError, match="garbled"):
        run(setting)
    assert list(setting["cache"].folder.glob("*/*")) == []


def test_session_that_stops_early_fails_and_is_not_stored(setting, monkeypatch):
    on_path(monkeypatch, "no_end")
    with pytest.raises(NgspiceError, match="stopped before its end marker"):
        run(setting)
    assert not setting["cache"].folder.exists() or list(setting["cache"].folder.glob("*/*")) == []


def test_cached_only_refuses_a_miss(setting):
    only = Cache(setting["cache"].folder, measurement="m1", only=True)
    with pytest.raises(CacheError, match="session test is not in the cache"):
        run(setting, only)
    assert simulations(setting) == 0
    run(setting)
    assert run(setting, only)[1] is True


def test_missing_included_file_fails(setting):
    setting["netlist"].unlink()
    with pytest.raises(CacheError, match="cell.sp, which is missing"):
        run(setting)


def store_many(folder, key, text, count):
    cache = Cache(folder, ngspice_version="v", measurement="m")
    for _ in range(count):
        cache.store(key, text)


def test_two_workers_writing_one_key_leave_one_complete_entry(tmp_path):
    key = "ab" + "0" * 62
    text = "QD p0 d1=1 t1=2\n" * 20000 + "QD END\n"
    context = multiprocessing.get_context("spawn")
    workers = [context.Process(target=store_many, args=(tmp_path, key, text, 20)) for _ in range(2)]
    for worker in workers:
        worker.start()
    for worker in workers:
        worker.join()
    assert [worker.exitcode for worker in workers] == [0, 0]
    assert [path.name for path in (tmp_path / "ab").iterdir()] == [f"{key}.out"]
    assert Cache(tmp_path).load(key) == text


def test_referenced_files(tmp_path):
    text = ('.lib tt\n.lib "/abs/models.lib" tt\n.include "net.sp"\n.inc other.sp\n'
            '.LIB lib.spice ss\n* .include "comment.sp"\n')
    assert referenced_files(text, tmp_path) == [Path("/abs/models.lib"), tmp_path / "net.sp",
                                                tmp_path / "other.sp", tmp_path / "lib.spice"]


def test_changed_relative_include_misses(setting):
    folder = setting["folder"]
    folder.mkdir(parents=True)
    (folder / "part.sp").write_text("* part one\n")
    deck = setting["deck"].replace(".control", '.include "part.sp"\n.control')
    run(setting, deck=deck)
    (folder / "part.sp").write_text("* part two\n")
    assert run(setting, Cache(setting["cache"].folder, measurement="m1"), deck=deck)[1] is False
    assert simulations(setting) == 2
