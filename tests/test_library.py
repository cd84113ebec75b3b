from pathlib import Path

import pytest

from quill_derate import characterize as ch
from quill_derate import flow, library
from quill_derate.liberty import Number, parse_file

from fake_cells import LOADS, SLEWS, measured

CASE = Path(__file__).parent / "cases" / "liberty" / "header.lib"


def nor2_result():
    cell, arcs, result = measured()
    tables = [ch.arc_tables(result, index, SLEWS, LOADS, 1.0) for index in range(len(arcs))]
    return flow.CellResult("nor2", cell, tables, {"A": (0.002, 0.002), "B": (0.002, 0.002)})


def written(tmp_path, kit_library=None):
    kit_library = kit_library or parse_file(CASE).root
    path = tmp_path / "out.lib"
    library.write_library(path, kit_library, "demo_written", [(nor2_result(), "nor2")], "test library")
    return parse_file(path).root


def waveform_entry(root, slew, voltage):
    table = root.group("normalized_driver_waveform")
    row = table.index(1).index(slew)
    return table.matrix()[row][table.index(2).index(voltage)]


def test_header_drops_wire_load_and_unused_templates(tmp_path):
    root = written(tmp_path)
    assert root.groups("wire_load") == []
    assert root.attr("default_wire_load") is None and root.attr("default_wire_load_mode") is None
    assert root.groups("power_lut_template") == []
    assert {group.args[0] for group in root.groups("lu_table_template")} == {
        "driver_waveform_template", library.template_name(2, 2)}
    assert root.attr("slew_upper_threshold_pct_rise") == 80.0
    assert root.group("operating_conditions", "typical") is not None
    assert root.group("cell", "nor2").group("pin", "Y").groups("timing")


def test_driver_waveform_by_hand(tmp_path):
    root = written(tmp_path)
    assert waveform_entry(root, 0.01, 0.5) == pytest.approx(0.01 * 0.5 / 0.6, rel=1e-6)
    assert waveform_entry(root, 1.5, 1.0) == pytest.approx(1.5 / 0.6, rel=1e-6)
    assert waveform_entry(root, 0.1, 0.0) == 0.0
    assert root.group("normalized_driver_waveform").attr("driver_waveform_name") == "ramp"


def test_driver_waveform_follows_derate_and_thresholds(tmp_path):
    kit_library = parse_file(CASE).root
    kit_library.set("slew_derate_from_library", Number("0.5"))
    for edge in ("rise", "fall"):
        kit_library.set(f"slew_lower_threshold_pct_{edge}", Number("10.0"))
        kit_library.set(f"slew_upper_threshold_pct_{edge}", Number("90.0"))
    root = written(tmp_path, kit_library)
    assert waveform_entry(root, 0.1, 1.0) == pytest.approx(0.1 * 0.5 / 0.8, rel=1e-6)


def test_unequal_edge_thresholds_fail(tmp_path):
    kit_library = parse_file(CASE).root
    kit_library.set("slew_upper_threshold_pct_fall", Number("70.0"))
    with pytest.raises(library.LibraryError, match="differ"):
        written(tmp_path, kit_library)
    assert not (tmp_path / "out.lib").exists()


def test_garbled_kit_waveform_fails(tmp_path):
    kit_library = parse_file(CASE).root
    kit_library.group("normalized_driver_waveform").remove("index_2")
    with pytest.raises(library.LibraryError, match="index_2"):
        written(tmp_path, kit_library)
    assert not (tmp_path / "out.lib").exists()


def test_without_a_kit_waveform_its_template_goes(tmp_path):
    kit_library = parse_file(CASE).root
    kit_library.remove("normalized_driver_waveform")
    root = written(tmp_path, kit_library)
    assert root.group("normalized_driver_waveform") is None
    assert [group.args[0] for group in root.groups("lu_table_template")] == [library.template_name(2, 2)]
