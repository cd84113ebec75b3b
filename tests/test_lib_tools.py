from pathlib import Path

import pytest

from quill_derate import cli
from quill_derate.flow import cell_set
from quill_derate.liberty import LibertyError, Number, parse_file, parse_text, write_text
from quill_derate.liberty import edit, scale

CASES = Path(__file__).parent / "cases" / "liberty"
SCALE = CASES / "scale"
CAPACITANCE = "cell(demo_inv)/pin(A)/capacitance"


def run(argv, capsys):
    status = cli.main(argv)
    captured = capsys.readouterr()
    return status, captured.out, captured.err


def library():
    return parse_file(SCALE / "library.lib").root


def table(root, kind):
    return root.group("cell").group("pin", "Y").group("timing").group(kind)


# bilinear interpolation
AXES = [[0.1, 0.2, 0.4], [1.0, 2.0, 4.0]]
CORNERS = [1.0, 2.0, 3.0,
           4.0, 10.0, 20.0,
           5.0, 40.0, 80.0]


def test_bilinear_off_grid_in_last_interval():
    # in the last interval of both axes, 3/4 along index_1 and 1/4 along index_2,
    # between 10, 20, 40 and 80: 0.25*0.75*10 + 0.25*0.25*20 + 0.75*0.75*40 + 0.75*0.25*80
    value, outside = scale.interpolate(AXES, CORNERS, (0.35, 2.5))
    assert value == pytest.approx(40.625, rel=1e-12)
    assert outside == []


def test_bilinear_axes_not_swapped():
    # 1/4 along index_1 and 3/4 along index_2 gives another value
    value, _ = scale.interpolate(AXES, CORNERS, (0.25, 3.5))
    assert value == pytest.approx(0.75 * 0.25 * 10 + 0.75 * 0.75 * 20 + 0.25 * 0.25 * 40 + 0.25 * 0.75 * 80)
    assert value == pytest.approx(30.625)


def test_bilinear_on_grid_points():
    for row, first in enumerate(AXES[0]):
        for column, second in enumerate(AXES[1]):
            assert scale.interpolate(AXES, CORNERS, (first, second)) == (CORNERS[row * 3 + column], [])


def test_linear_one_index_and_scalar():
    assert scale.interpolate([[1.0, 3.0]], [10.0, 30.0], (2.5,)) == (25.0, [])
    assert scale.interpolate([], [7.0], ()) == (7.0, [])


# extrapolation
def test_extrapolation_flagged_just_past_each_edge_and_not_on_it():
    target = [[0.1499, 0.15, 0.3, 0.3001], [1.4999, 1.5, 3.0, 3.0001]]
    factor = [[0.15, 0.3], [1.5, 3.0]]
    values = [float(number) for number in range(1, 17)]
    _, flags = scale.scale_values(target, values, factor, [1.1, 1.2, 1.3, 1.4], "t")
    flagged = {flag.point for flag in flags}
    expected = {(first, second) for first in target[0] for second in target[1]
                if first in (0.1499, 0.3001) or second in (1.4999, 3.0001)}
    assert flagged == expected
    reasons = {flag.reason for flag in flags}
    assert reasons == {"past the first index_1 of the factor grid (0.15)",
                       "past the last index_1 of the factor grid (0.3)",
                       "past the first index_2 of the factor grid (1.5)",
                       "past the last index_2 of the factor grid (3)"}


def test_extrapolated_value_extends_the_edge_interval():
    value, outside = scale.interpolate([[1.0, 2.0]], [10.0, 20.0], (2.5,))
    assert value == 25.0
    assert outside == [(1, "above")]
    value, outside = scale.interpolate([[1.0, 2.0]], [10.0, 20.0], (0.5,))
    assert value == 5.0
    assert outside == [(1, "below")]


def test_index_not_increasing_fails():
    root = parse_text((SCALE / "factors_other.lib").read_text().replace(
        'index_1("0.1000000000, 0.4000000000")', 'index_1("0.4000000000, 0.1000000000")')).root
    with pytest.raises(LibertyError, match="index_1 is not increasing"):
        scale.scale(library(), root)


# scale
def test_scale_on_the_same_grid_multiplies():
    root = library()
    result = scale.scale(root, parse_file(SCALE / "factors_same.lib").root)
    assert (result.scaled, result.unscaled, result.extrapolated) == (1, 1, [])
    assert table(root, "cell_rise").values()[4] == pytest.approx(0.056 * 1.05, rel=1e-6)
    assert table(root, "cell_fall").values() == table(library(), "cell_fall").values()


def test_scale_on_another_grid_against_hand_calculation():
    root = library()
    result = scale.scale(root, parse_file(SCALE / "factors_other.lib").root)
    assert result.extrapolated == []
    # shifts at the factor corners: 0.1*0.030, 0.2*0.090, 0.3*0.041 and 0.5*0.110, taken
    # at one third along both axes and added to 0.056
    expected = 0.056 + (4 * 0.003 + 2 * 0.018 + 2 * 0.0123 + 0.055) / 9
    assert table(root, "cell_rise").values()[4] == pytest.approx(expected, rel=1e-6)
    assert expected == pytest.approx(0.0701778, rel=1e-6)
    # corners of the factor grid take the plain product
    assert table(root, "cell_rise").values()[8] == pytest.approx(0.110 * 1.5, rel=1e-6)


def test_scale_across_a_zero_crossing_interpolates_the_shift():
    # fresh -10 and +30 ps with a -15 ps shift at both loads, so factors 2.5 and 0.5;
    # halfway, a fresh 10 ps ages to -5 ps, where an interpolated factor would give 15 ps
    root = parse_file(SCALE / "zero_crossing.lib").root
    scale.scale(root, parse_file(SCALE / "zero_crossing_factors.lib").root)
    values = root.group("cell").group("pin").group("timing").group("cell_fall").values()
    assert values == pytest.approx([-0.025, -0.005, 0.015])


def test_scale_writes_seven_digits():
    root = library()
    scale.scale(root, parse_file(SCALE / "factors_other.lib").root)
    assert "0.07017778" in write_text(root)


def test_factor_table_without_target_fails():
    with pytest.raises(LibertyError, match="no table cell\\(demo_nand\\)"):
        scale.scale(library(), parse_file(SCALE / "factors_unknown_cell.lib").root)


def test_garbled_factor_table_fails():
    with pytest.raises(LibertyError, match="non-numeric entry 'x1.5'"):
        parse_file(SCALE / "factors_garbled.lib")


def test_cli_scale_prints_extrapolated_points(tmp_path, capsys):
    text = (SCALE / "factors_other.lib").read_text().replace("0.4000000000", "0.3000000000")
    factors = tmp_path / "factors.lib"
    factors.write_text(text)
    output = tmp_path / "scaled.lib"
    status, out, _ = run(["lib", "scale", str(SCALE / "library.lib"), str(factors), "-o", str(output)], capsys)
    assert status == 0
    lines = [line for line in out.splitlines() if line.startswith("extrapolated:")]
    assert len(lines) == 3
    assert lines[0] == ("extrapolated: cell(demo_inv)/pin(Y)/timing(related_pin A, timing_type combinational, "
                        "timing_sense negative_unate)/cell_rise at index_1 0.4, index_2 0.001: "
                        "past the last index_1 of the factor grid (0.3)")
    assert "1 tables scaled, 1 without a factor table, 3 points extrapolated" in out
    assert output.is_file()


@pytest.mark.parametrize("factors", ["factors_garbled.lib", "factors_unknown_cell.lib", "absent.lib"])
def test_cli_scale_failure_writes_nothing(factors, tmp_path, capsys):
    output = tmp_path / "scaled.lib"
    status, _, err = run(["lib", "scale", str(SCALE / "library.lib"), str(SCALE / factors),
                          "-o", str(output)], capsys)
    assert status == 2
    assert err.startswith("quill-derate: ")
    assert list(tmp_path.iterdir()) == []


def test_scale_refuses_three_index_tables():
    root = parse_file(CASES / "ccsnoise_vector.lib").root
    with pytest.raises(LibertyError, match="up to two indices"):
        scale.scale(root, parse_file(CASES / "ccsnoise_vector.lib").root)


# edit
def test_edit_sets_and_deletes_by_path():
    root = library()
    edit.set_attribute(root, CAPACITANCE, "0.0031")
    assert root.group("cell").group("pin", "A").attr("capacitance") == Number("0.0031")
    edit.set_attribute(root, "cell(demo_inv)/pin(Y)/timing/timing_sense", "positive_unate")
    assert root.group("cell").group("pin", "Y").group("timing").attr_text("timing_sense") == "positive_unate"
    edit.set_attribute(root, "cell(demo_inv)/cell_footprint", '"demo"')
    assert root.group("cell").attr("cell_footprint") == "demo"
    edit.delete_attribute(root, "cell(demo_inv)/area")
    assert root.group("cell").attr("area") is None


@pytest.mark.parametrize("path, message", [
    ("cell(demo_nand)/area", "has no cell\\(demo_nand\\)"),
    ("cell(demo_inv)/pin/capacitance", "has 2 groups pin; choose one with \\[N\\]"),
    ("cell(demo_inv)/pin[3]/capacitance", "pin\\[3\\] is not in cell \\(demo_inv\\), which has 2"),
    ("cell(demo_inv)/pin(A)", "must end in an attribute name"),
    ("cell(demo_inv)//area", "cannot read path step"),
])
def test_edit_bad_path_fails(path, message):
    with pytest.raises(LibertyError, match=message):
        edit.set_attribute(library(), path, "1")


def test_edit_numbered_group():
    root = library()
    edit.set_attribute(root, "cell(demo_inv)/pin[2]/max_capacitance", "0.2")
    assert root.group("cell").group("pin", "Y").attr("max_capacitance") == Number("0.2")


def test_edit_refuses_complex_and_missing_attribute():
    with pytest.raises(LibertyError, match="complex attribute"):
        edit.set_attribute(library(), "capacitive_load_unit", "1")
    with pytest.raises(LibertyError, match="has no attribute max_fanout"):
        edit.delete_attribute(library(), "cell(demo_inv)/max_fanout")
    with pytest.raises(LibertyError, match="cannot read value"):
        edit.set_attribute(library(), CAPACITANCE, "two words;")


def test_cli_edit(tmp_path, capsys):
    output = tmp_path / "edited.lib"
    status, _, _ = run(["lib", "edit", str(SCALE / "library.lib"), "-o", str(output),
                        "--set", CAPACITANCE, "0.0031", "--delete", "cell(demo_inv)/area"], capsys)
    assert status == 0
    cell = parse_file(output).root.group("cell")
    assert cell.group("pin", "A").attr_text("capacitance") == "0.0031"
    assert cell.attr("area") is None


def test_cli_edit_failure_writes_nothing(tmp_path, capsys):
    output = tmp_path / "edited.lib"
    status, _, err = run(["lib", "edit", str(SCALE / "library.lib"), "-o", str(output),
                          "--set", CAPACITANCE, "0.0031", "--delete", "cell(demo_inv)/max_fanout"], capsys)
    assert status == 2
    assert "has no attribute max_fanout" in err
    assert not output.exists()


# subset, split and merge
def three_cells():
    text = (SCALE / "library.lib").read_text()
    cell = text[text.index('    cell ("demo_inv")'):text.rindex("}")]
    return text[:text.rindex("}")] + cell.replace("demo_inv", "demo_buf") + cell.replace(
        "demo_inv", "demo_and") + "}\n"


def test_subset_keeps_header_and_source_order():
    root = parse_text(three_cells()).root
    kept = edit.subset(root, ["demo_and", "demo_inv"])
    assert [cell.args[0] for cell in kept.groups("cell")] == ["demo_inv", "demo_and"]
    assert kept.group("lu_table_template") == root.group("lu_table_template")
    assert kept.attr("time_unit") == "1ns"


def test_subset_unknown_cell_fails(tmp_path, capsys):
    output = tmp_path / "subset.lib"
    status, _, err = run(["lib", "subset", str(SCALE / "library.lib"), "demo_inv", "nokit_inv",
                          "-o", str(output)], capsys)
    assert status == 2
    assert "no cell nokit_inv" in err
    assert not output.exists()


def write_parts(folder, text):
    parts = edit.split(parse_text(text).root)
    return edit.write_texts([(f"{name}.lib", body) for name, body in parts], folder)


def test_split_then_merge_gives_the_library(tmp_path):
    text = three_cells()
    paths = write_parts(tmp_path, text)
    assert [path.name for path in paths] == ["demo_inv.lib", "demo_buf.lib", "demo_and.lib"]
    merged = edit.merge([edit.read_part(path) for path in paths])
    assert merged == parse_text(text).root


def padded(text, size):
    padding = size - len(text.encode()) - len("/*  */\n")
    assert padding >= 0
    return text + "/* " + "x" * padding + " */\n"


@pytest.mark.parametrize("size, passes", [(49_999, True), (50_000, False), (50_001, False)])
def test_merge_size_limit(size, passes, tmp_path):
    paths = write_parts(tmp_path, three_cells())
    paths[1].write_text(padded(paths[1].read_text(), size))
    assert paths[1].stat().st_size == size
    parts = [edit.read_part(path) for path in paths]
    if passes:
        assert len(edit.merge(parts).groups("cell")) == 3
    else:
        with pytest.raises(LibertyError, match=f"demo_buf.lib is {size} bytes, not under 50000"):
            edit.merge(parts)


def test_merge_duplicate_cell_names_the_file(tmp_path):
    paths = write_parts(tmp_path, three_cells())
    copy = tmp_path / "copy.lib"
    copy.write_text(paths[0].read_text())
    with pytest.raises(LibertyError, match="copy.lib: cell demo_inv is also in .*demo_inv.lib"):
        edit.merge([edit.read_part(path) for path in [*paths, copy]])


@pytest.mark.parametrize("old, new, message", [
    ('time_unit : "1ns";', 'time_unit : "1ps";', "time_unit disagrees"),
    ('capacitive_load_unit(1.0000000000, "pf");', 'capacitive_load_unit(1.0000000000, "ff");',
     "capacitive_load_unit disagrees"),
    ('index_2("0.0010000000, 0.0020000000, 0.0040000000");\n    }',
     'index_2("0.0010000000, 0.0020000000, 0.0050000000");\n    }', "lu_table_template \\(del_3_3\\) disagrees"),
    ('time_unit : "1ns";', '', "time_unit is only in .*demo_inv.lib"),
])
def test_merge_disagreement_names_the_file(old, new, message, tmp_path):
    paths = write_parts(tmp_path, three_cells())
    text = paths[2].read_text()
    assert old in text
    paths[2].write_text(text.replace(old, new, 1))
    with pytest.raises(LibertyError, match=f"demo_and.lib: {message}"):
        edit.merge([edit.read_part(path) for path in paths])


def test_merge_takes_templates_that_only_later_files_hold(tmp_path):
    paths = write_parts(tmp_path, three_cells())
    text = paths[1].read_text().replace('    cell ("demo_buf")', '    lu_table_template ("tran_1") {\n'
                                        '        index_1("0.1, 0.2");\n    }\n    cell ("demo_buf")')
    paths[1].write_text(text)
    merged = edit.merge([edit.read_part(path) for path in paths])
    assert [group.args[0] for group in merged.groups("lu_table_template")] == ["del_3_3", "tran_1"]


def test_merge_cli_missing_file_writes_nothing(tmp_path, capsys):
    paths = write_parts(tmp_path, three_cells())
    output = tmp_path / "merged.lib"
    status, _, err = run(["lib", "merge", str(paths[0]), str(tmp_path / "absent.lib"), "-o", str(output)],
                         capsys)
    assert status == 2
    assert "absent.lib: no such file" in err
    assert not output.exists()


def test_split_refuses_a_cell_of_50_kb(tmp_path, capsys):
    text = three_cells().replace('area : 3.7536;', f'area : 3.7536;\n        note : "{"x" * 50_000}";', 1)
    status, _, err = run(["lib", "split", str(write(tmp_path / "big.lib", text)), "-o", str(tmp_path)], capsys)
    assert status == 2
    assert "demo_inv.lib would be" in err
    assert sorted(path.name for path in tmp_path.iterdir()) == ["big.lib"]


def write(path, text):
    path.write_text(text)
    return path


@pytest.mark.kit
def test_kit_subset_split_merge_round_trip(kit, tmp_path, capsys):
    names = cell_set("ci")
    subset_path = tmp_path / "subset.lib"
    assert run(["lib", "subset", str(kit.liberty_file), *names, "-o", str(subset_path)], capsys)[0] == 0
    folder = tmp_path / "cells"
    folder.mkdir()
    assert run(["lib", "split", str(subset_path), "-o", str(folder)], capsys)[0] == 0
    merged_path = tmp_path / "merged.lib"
    # split writes the cells in the library's own order, which merge must be given
    parts = [str(folder / f"{cell.args[0]}.lib") for cell in parse_file(subset_path).root.groups("cell")]
    assert len(parts) == len(names)
    assert run(["lib", "merge", *parts, "-o", str(merged_path)], capsys)[0] == 0
    assert parse_file(merged_path).root == parse_file(subset_path).root
    assert parse_file(subset_path).root == edit.subset(kit.liberty(), names)


def test_factor_grid_past_the_table_is_flagged():
    target = [[0.1, 0.2], [1.0, 2.0]]
    _, flags = scale.scale_values(target, [1.0, 2.0, 3.0, 4.0], [[0.05, 0.2], [1.0, 2.0]],
                                  [1.1, 1.2, 1.3, 1.4], "t")
    assert {flag.point for flag in flags} == {(0.05, 1.0), (0.05, 2.0)}
    assert all(flag.reason == "table value at a factor point, past the first index_1 of the table's grid (0.1)"
               for flag in flags)
