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
@pytest.mark.parametrize("include,option", [("vectors", "--variants"), ("aged", "--aged")])
@pytest.mark.parametrize("name", ["ci", "full"])
def test_printed_includes_are_the_committed_ones(capsys, shared_kit, include, option, name):
    """signoff/vectors.SET.toml and signoff/aged.SET.toml are what kit prints, byte for byte."""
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
    assert "unknown cell set 'nosuchset'; cells.toml has the sets ci, full" in captured.err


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
