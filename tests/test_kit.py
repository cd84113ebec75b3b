import json
import re
from pathlib import Path

import pytest

from quill_derate import cli
from quill_derate.kit import Kit, KitError, read_header
from quill_derate.liberty import parse_text


def test_made_up_kit_name_fails():
    with pytest.raises(KitError, match="unknown kit 'nokit'"):
        Kit("nokit")


def test_made_up_kit_name_fails_on_the_command_line(capsys):
    assert cli.main(["--kit", "nokit", "kit"]) == 2
    assert "unknown kit 'nokit'" in capsys.readouterr().err


def test_missing_kit_file_fails(tmp_path):
    kit = Kit(pdk_root=str(tmp_path))
    with pytest.raises(KitError, match="tt Liberty file is missing"):
        kit.liberty()
    with pytest.raises(KitError, match="device model library is missing"):
        kit.models


def test_unset_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT"):
        Kit()


HEADER = """library (x) {
  delay_model : table_lookup ;
  time_unit : "1ns" ; voltage_unit : "1V" ; current_unit : "1mA" ;
  capacitive_load_unit (1, pf) ;
  input_threshold_pct_rise : 50 ; input_threshold_pct_fall : 50 ;
  output_threshold_pct_rise : 50 ; output_threshold_pct_fall : 50 ;
  slew_lower_threshold_pct_rise : 20 ; slew_lower_threshold_pct_fall : 20 ;
  slew_upper_threshold_pct_rise : 80 ; slew_upper_threshold_pct_fall : 80 ;
  slew_derate_from_library : 1 ;
  driver_model : "ramp" ;
  default_operating_conditions : "tt" ;
  operating_conditions (tt) { voltage : 1.8 ; process : 1 ; temperature : 25 ; }
}
"""


def test_header_is_read():
    header = read_header(parse_text(HEADER).root)
    assert header.voltage == 1.8 and header.temperature == 25
    assert header.slew_points("rise") == (0.2, 0.8)


@pytest.mark.parametrize("old,new,message", [
    ('driver_model : "ramp"', 'driver_model : "ccs"', "driver waveform"),
    ('time_unit : "1ns"', 'time_unit : "1ps"', "time_unit"),
    ("capacitive_load_unit (1, pf)", "capacitive_load_unit (1, ff)", "capacitive_load_unit"),
    ("slew_derate_from_library : 1 ;", "", "slew_derate_from_library"),
    ("slew_upper_threshold_pct_rise : 80", "slew_upper_threshold_pct_rise : 10", "not in order"),
])
def test_unsupported_header_value_fails(old, new, message):
    with pytest.raises(KitError, match=message):
        read_header(parse_text(HEADER.replace(old, new)).root)


@pytest.mark.kit
def test_kit_cells_have_pins_grids_and_netlists(kit):
    cell = kit.cell("sky130_fd_sc_hd__nor2_8")
    assert cell.inputs == ["A", "B"]
    assert [pin.function for pin in cell.outputs] == ["(!A&!B)"]
    assert len(cell.slews) == 7 and len(cell.loads) == 7
    assert len(cell.subcircuit.devices) == 32
    with pytest.raises(KitError, match="not in"):
        kit.cell("sky130_fd_sc_hd__nocell_1")


SIGNOFF = Path(__file__).parent.parent / "signoff"


@pytest.fixture
def shared_kit(kit, monkeypatch):
    """The command line takes the session's kit, so the kit's Liberty file is parsed once."""
    monkeypatch.setattr(cli, "Kit", lambda name: kit)


@pytest.mark.kit
def test_variants_list_every_vector_in_pin_order(capsys, shared_kit):
    import tomllib

    assert cli.main(["kit", "--set", "full", "--variants"]) == 0
    printed = tomllib.loads(capsys.readouterr().out)
    names = printed["library"]["cells"]
    # a221oi_1 has five inputs, o211ai_2 four, fa_2 and mux2i_4 three
    assert len(names) == 2 + 4 + 4 + 4 + 2 + 32 + 16 + 8 + 8
    assert names[:2] == ["sky130_fd_sc_hd__inv_1__v0", "sky130_fd_sc_hd__inv_1__v1"]
    assert "sky130_fd_sc_hd__a221oi_1__v10110" in names
    assert printed["library"]["netlist"] == "build/netlists/{corner}/{cell}.sp"


@pytest.mark.kit
@pytest.mark.parametrize("include,option", [("vectors", "--variants")])
@pytest.mark.parametrize("name", ["ci", "full"])
def test_printed_includes_are_the_committed_ones(capsys, shared_kit, include, option, name):
    """signoff/vectors.SET.toml is what kit prints, byte for byte; the aged includes follow a build (below)."""
    assert cli.main(["kit", "--set", name, option]) == 0
    assert capsys.readouterr().out == (SIGNOFF / f"{include}.{name}.toml").read_text()


@pytest.mark.kit
@pytest.mark.parametrize("name", ["ci", "full"])
def test_aged_cells_are_those_signoff_reads(capsys, shared_kit, name):
    import tomllib

    from quill_derate import flow

    assert cli.main(["kit", "--set", name, "--aged"]) == 0
    printed = tomllib.loads(capsys.readouterr().out)
    assert printed["library"]["cells"] == flow.cell_set(name)
    assert [cell["bench"] for cell in printed["cell"]] == [
        "aged_" + cell.removeprefix("sky130_fd_sc_hd__") for cell in flow.cell_set(name)]
    # only the ci set has committed samples
    assert [entry["committed"] for entry in printed.get("rebuilt", [])] == (
        ["samples/aged/sky130_fd_sc_hd__tt_025C_1v80_bti_51p5mV.lib"] if name == "ci" else [])


@pytest.mark.parametrize("option", ["--variants", "--aged", None])
def test_unknown_set_prints_nothing(capsys, option):
    assert cli.main(["kit", "--set", "nosuchset"] + ([option] if option else [])) == 2
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "unknown cell set 'nosuchset'; " in captured.err and "cells.toml has the sets ci, full" in captured.err


@pytest.mark.kit
@pytest.mark.parametrize("option", ["--variants", "--aged", None])
def test_unknown_cell_prints_nothing(capsys, monkeypatch, shared_kit, option):
    from quill_derate import flow

    # the unknown cell comes after a good one, so a line printed as it goes would show
    monkeypatch.setattr(flow, "cell_set", lambda name: ["sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nocell_1"])
    assert cli.main(["kit", "--set", "ci"] + ([option] if option else [])) == 2
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "cell sky130_fd_sc_hd__nocell_1 is not in" in captured.err


# the aged include of a build
NOR = "sky130_fd_sc_hd__nor2_8"
NOR_GONE = (f"{NOR} A-Y/!B@aged_bti_34p3mV vector 01 was left without this timing group at 34.3 mV, so no worst "
            "vector is chosen\n")


class NamedKit:
    """The stand-in kit under the kit's own library name, so the include's sample path is the committed one."""

    def __init__(self, name=None):
        from made_up_build import StandInKit

        self.stand_in = StandInKit(name)

    def liberty(self):
        return parse_text("library (sky130_fd_sc_hd__tt_025C_1v80) {}\n").root

    def cell(self, name):
        return self.stand_in.cell(name)


def aged_build(build, lacking=(), levels=(17.2, 34.3, 51.5), omitted=""):
    """A build whose aged libraries hold the ci set but for the (cell, level) pairs in lacking."""
    from quill_derate import flow, stress, worst

    from made_up_build import CI, cell_text, inputs, library_text

    build.mkdir()
    (build / "summary.json").write_text(json.dumps({"levels_mv": list(levels)}))
    (build / "omitted.txt").write_text(omitted)
    folder = build / "lib" / "aged"
    folder.mkdir(parents=True)
    for level in flow.written_levels(levels):
        name = worst.aged_name("sky130_fd_sc_hd__tt_025C_1v80", level)
        cells = [cell_text(cell, inputs(cell)) for cell in CI if (cell, level) not in lacking]
        (folder / f"{name}.lib").write_text(library_text(name, cells))
    return build


def aged_kit(capsys, monkeypatch, *options):
    monkeypatch.setattr(cli, "Kit", NamedKit)
    status = cli.main(["kit", "--set", "ci", "--aged", *options])
    return status, capsys.readouterr()


@pytest.mark.parametrize("name", ["ci", "full"])
def test_the_committed_aged_include_is_what_kit_prints(tmp_path, capsys, monkeypatch, name):
    """Without a build where it names no cell left out, and otherwise for a build that leaves out exactly those."""
    from quill_derate import flow, stress, worst

    from made_up_build import cell_text, library_text

    monkeypatch.setattr(cli, "Kit", NamedKit)
    committed = (SIGNOFF / f"aged.{name}.toml").read_text()
    gone = {cell: [float(level) for level in levels.split(", ")] for cell, levels in re.findall(
        r"^# (\S+) is left out of the aged libraries of build at ([\d., ]+) mV, so it has no bench$", committed,
        re.MULTILINE)}
    if not gone:
        assert cli.main(["kit", "--set", name, "--aged"]) == 0
        assert capsys.readouterr().out == committed
    build = tmp_path / "build"
    folder = build / "lib" / "aged"
    folder.mkdir(parents=True)
    levels = (17.2, 34.3, 51.5)
    (build / "summary.json").write_text(json.dumps({"levels_mv": list(levels)}))
    omitted, rows = "", ""
    for level in flow.written_levels(levels):
        aged = worst.aged_name("sky130_fd_sc_hd__tt_025C_1v80", level)
        cells = [cell_text(cell, ["A"]) for cell in flow.cell_set(name) if level not in gone.get(cell, ())]
        (folder / f"{aged}.lib").write_text(library_text(aged, cells))
        omitted += "".join(f"{cell} A-Y/always@aged_{stress.corner_name(level)} left out\n" for cell in gone
                           if level in gone[cell])
    (build / "omitted.txt").write_text(omitted)
    rows = "".join(f"{cell}:*@aged_* left out\n" for cell in gone)
    (tmp_path / "pending").write_text(rows or "quill:none nothing left out\n")
    monkeypatch.chdir(tmp_path)
    assert cli.main(["kit", "--set", name, "--aged", "--build", "build", "--pending", "pending"]) == 0
    assert capsys.readouterr().out == committed


def test_a_listed_cell_left_out_loses_its_entries_and_bench(tmp_path, capsys, monkeypatch):
    import tomllib

    from made_up_build import CI

    build = aged_build(tmp_path / "build", lacking=[(NOR, 34.3)], omitted=NOR_GONE)
    pending = tmp_path / "pending"
    pending.write_text(f"{NOR}:*@aged_* an aged library drops nor2_8 whole\n")
    status, captured = aged_kit(capsys, monkeypatch, "--build", str(build), "--pending", str(pending))
    assert (status, captured.err) == (0, "")

    kept = [name for name in CI if name != NOR]
    first, rest = cli.aged_include(NamedKit(), "ci", kept).split("\n", 1)
    comment = f"# {NOR} is left out of the aged libraries of {build} at 34.3 mV, so it has no bench\n"
    assert captured.out == first + "\n" + comment + rest
    printed = tomllib.loads(captured.out)
    assert printed["library"]["cells"] == kept
    assert "nor2_8" not in " ".join(entry["name"] for entry in printed["cell"] + printed["bench"] + printed["spec"])
    assert len(printed["bench"]) == 4 and len(printed["spec"]) == 8


@pytest.mark.parametrize("pending_text,omitted", [
    ("quill:step:path the path oscillators are not built\n", NOR_GONE),
    # a row of another corner, or one of its two lines unlisted
    (f"{NOR}:*@aged_bti_51p5mV dropped at 51.5 mV\n", NOR_GONE),
    (f"{NOR}:A-Y/!B@aged_bti_34p3mV dropped\n", NOR_GONE + NOR_GONE.replace("A-Y/!B", "B-Y/!A")),
    # listed, but omitted.txt gives no line for it
    (f"{NOR}:*@aged_* dropped\n", ""),
])
def test_an_unlisted_cell_left_out_fails_and_prints_nothing(tmp_path, capsys, monkeypatch, pending_text, omitted):
    build = aged_build(tmp_path / "build", lacking=[(NOR, 34.3)], omitted=omitted)
    pending = tmp_path / "pending"
    pending.write_text(pending_text)
    status, captured = aged_kit(capsys, monkeypatch, "--build", str(build), "--pending", str(pending))
    assert (status, captured.out) == (2, "")
    assert f"the aged library of {build} at 34.3 mV leaves out {NOR}, and {pending} does not list it" in captured.err


def test_a_cell_left_out_at_every_level_is_named_with_each(tmp_path, capsys, monkeypatch):
    lacking = [(NOR, level) for level in (17.2, 25.8, 34.3, 51.5)]
    omitted = "".join(NOR_GONE.replace("bti_34p3mV", f"bti_{corner}") for corner in ("17p2mV", "25p8mV", "34p3mV",
                                                                                    "51p5mV"))
    build = aged_build(tmp_path / "build", lacking=lacking, omitted=omitted)
    pending = tmp_path / "pending"
    pending.write_text(f"{NOR}:*@aged_* dropped\n")
    status, captured = aged_kit(capsys, monkeypatch, "--build", str(build), "--pending", str(pending))
    assert status == 0
    assert f"left out of the aged libraries of {build} at 17.2, 25.8, 34.3, 51.5 mV" in captured.out


def test_a_set_with_no_cell_in_every_aged_library_fails(tmp_path, capsys, monkeypatch):
    from made_up_build import CI

    build = aged_build(tmp_path / "build", lacking=[(cell, 51.5) for cell in CI],
                       omitted="".join(f"{cell} A-Y/always@aged_bti_51p5mV dropped\n" for cell in CI))
    pending = tmp_path / "pending"
    pending.write_text("sky130_fd_sc_hd__*:*@aged_* dropped\n")
    status, captured = aged_kit(capsys, monkeypatch, "--build", str(build), "--pending", str(pending))
    assert (status, captured.out) == (2, "")
    assert f"no cell of the set ci is in every aged library of {build}" in captured.err


def break_summary(build):
    (build / "summary.json").write_text('{"levels_mv": ')


def drop_library(build):
    next((build / "lib" / "aged").glob("*_bti_25p8mV.lib")).unlink()


def garble_library(build):
    path = next((build / "lib" / "aged").glob("*_bti_51p5mV.lib"))
    path.write_text(path.read_text().replace("area : 3.75 ;", "area : 3.75", 1).replace("}\n", "", 1))


def unname_cell(build):
    path = next((build / "lib" / "aged").glob("*_bti_51p5mV.lib"))
    path.write_text(path.read_text().replace(f'cell ("{NOR}")', "cell ()"))


def drop_omitted(build):
    (build / "omitted.txt").unlink()


def garble_omitted(build):
    (build / "omitted.txt").write_text(f"{NOR} A-Y/!B@aged_bti_34p3mV\n")


@pytest.mark.parametrize("breaking,message", [
    (None, "summary.json: no levels of the run to read"),
    (break_summary, "summary.json: no levels of the run to read"),
    (drop_library, "the aged library at 25.8 mV is missing"),
    (garble_library, "the aged library at 51.5 mV cannot be read: "),
    (unname_cell, "a cell group has no name"),
    (drop_omitted, "omitted.txt is missing"),
    (garble_omitted, "cannot read"),
])
def test_a_missing_or_garbled_build_fails_and_prints_nothing(tmp_path, capsys, monkeypatch, breaking, message):
    build = tmp_path / "build"
    if breaking is not None:
        aged_build(build, lacking=[(NOR, 34.3)], omitted=NOR_GONE)
        breaking(build)
    pending = tmp_path / "pending"
    pending.write_text(f"{NOR}:*@aged_* dropped\n")
    status, captured = aged_kit(capsys, monkeypatch, "--build", str(build), "--pending", str(pending))
    assert (status, captured.out) == (2, "")
    assert message in captured.err and "Traceback" not in captured.err


def test_a_missing_pending_list_fails(tmp_path, capsys, monkeypatch):
    build = aged_build(tmp_path / "build", lacking=[(NOR, 34.3)], omitted=NOR_GONE)
    status, captured = aged_kit(capsys, monkeypatch, "--build", str(build), "--pending", str(tmp_path / "absent"))
    assert (status, captured.out) == (2, "")
    assert "absent is missing" in captured.err


@pytest.mark.parametrize("options,message", [
    (["--variants", "--build", "build"], "--build and --pending go with --aged"),
    (["--build", "build"], "--build and --pending go with --aged"),
    (["--aged", "--pending", "signoff/pending"], "--pending goes with --build"),
])
def test_build_and_pending_options_go_with_aged(capsys, monkeypatch, options, message):
    monkeypatch.setattr(cli, "Kit", NamedKit)
    assert cli.main(["kit", "--set", "ci", *options]) == 2
    captured = capsys.readouterr()
    assert captured.out == "" and message in captured.err
