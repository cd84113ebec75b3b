import os
from pathlib import Path

import pytest

from quill_derate.liberty import (Complex, Define, Group, LibertyError, Number, Simple, Word,
                                  make_table, parse_file, parse_text, write_file, write_text)

CASES = Path(__file__).parent / "cases" / "liberty"
GOOD = ["group", "simple", "complex", "define", "continuation", "scalar_values",
        "table_2index", "ccsnoise_vector", "comments"]
KIT_TT = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"


def case(name):
    return parse_file(CASES / f"{name}.lib")


def round_trip(document):
    text = write_text(document.root)
    again = parse_text(text, "written")
    assert again.root == document.root
    assert write_text(again.root) == text
    return text


# round trip
@pytest.mark.parametrize("name", GOOD)
def test_case_round_trip(name):
    round_trip(case(name))


def test_written_numbers_repeat_source_text():
    text = round_trip(case("simple"))
    for written in ("revision : 1.0000000000;", "slew_derate_from_library : 1.000000000;",
                    "small_value : -2.5e-03;", "signed_value : +4;", "bare_fraction : .5;",
                    "open_fraction : 7.;"):
        assert written in text


# groups
def test_group_structure():
    root = case("group").root
    assert root.kind == "library"
    assert root.args == ["demo_group"]
    assert [cell.args for cell in root.groups("cell")] == [["demo_inv"], ["demo_buf"]]

    inverter = root.group("cell", "demo_inv")
    assert inverter.attr("area") == 3.5
    assert inverter.group("leakage_power").args == []
    assert inverter.group("pin", "Y").group("timing").attr("related_pin") == "A"
    assert [child.kind for child in inverter.groups()] == ["leakage_power", "pin", "pin"]
    assert root.group("cell", "demo_nand") is None
    assert root.group("pin") is None


def test_group_argument_quoting_kept():
    root = case("group").root
    pins = root.group("cell", "demo_inv").groups("pin")
    assert type(pins[0].args[0]) is str
    assert type(pins[1].args[0]) is Word
    text = write_text(root)
    assert 'pin ("A") {' in text
    assert "pin (Y) {" in text


# simple attributes
def test_simple_values():
    root = case("simple").root
    assert root.attr("delay_model") == "table_lookup"
    assert type(root.attr("delay_model")) is str
    assert root.attr("revision") == 1.0
    assert isinstance(root.attr("revision"), float)
    assert root.attr_text("revision") == "1.0000000000"
    assert root.attr("small_value") == -0.0025
    assert root.attr("bare_fraction") == 0.5
    assert root.attr("open_fraction") == 7.0
    assert root.attr("default_wire_load_mode") == Word("top")
    assert type(root.attr("default_wire_load_mode")) is Word
    assert type(root.attr("time_word")) is Word
    assert root.attr("quoted_number") == "1.5"
    assert type(root.attr("quoted_number")) is str
    assert root.attr("spaced_attribute") == "spaced"
    assert root.attr("tight_attribute") == 12.0
    assert root.attr("function") == "A & !B"
    assert root.attr("missing") is None
    assert root.attr_text("missing") is None


def test_bare_word_written_bare():
    text = write_text(case("simple").root)
    assert "default_wire_load_mode : top;" in text
    assert "time_word : 1ns;" in text
    assert 'quoted_number : "1.5";' in text
    assert "function : A & !B;" in text


# complex attributes and define
def test_complex_values():
    root = case("complex").root
    assert root.complex("capacitive_load_unit") == [1.0, "pf"]
    assert [type(value) for value in root.complex("capacitive_load_unit")] == [Number, str]
    assert root.complex("technology") == ["cmos"]
    assert type(root.complex("technology_word")[0]) is Word
    assert root.complex("voltage_map") == ["VPWR", 1.8]
    assert root.group("wire_load", "Small").complex("fanout_length") == [1.0, 20.5]
    assert root.complex("empty_attribute") == []
    assert root.complex("missing") is None

    names = [child.complex("fanout_length") for child in root.groups("wire_load")]
    assert names == [[1.0, 20.5]]
    maps = [child.values for child in root.children
            if isinstance(child, Complex) and child.name == "voltage_map"]
    assert maps == [["VPWR", 1.8], ["VGND", 0.0]]


def test_define_statements():
    root = case("define").root
    defines = [child for child in root.children if type(child) is Define]
    assert [child.values for child in defines] == [["def_sim_opt", "library", "string"],
                                                    ["sim_opt", "timing", "string"]]
    assert root.attr("def_sim_opt") == "-fast"
    assert "define(def_sim_opt,library,string);" in write_text(root)


def test_source_order_kept():
    root = case("define").root
    kinds = [type(child).__name__ for child in root.children]
    assert kinds == ["Define", "Define", "Simple", "Group"]


# continuations
def test_continuations():
    root = case("continuation").root
    template = root.group("lu_table_template", "del_2_3")
    assert template.attr("variable_2") == "total_output_net_capacitance"
    table = root.group("cell").group("cell_rise")
    assert table.index(1) == [0.01, 0.5]
    assert table.index(2) == [0.001, 0.01, 0.1]
    assert table.matrix() == [[0.021, 0.032, 0.143], [0.055, 0.076, 0.187]]


# tables
def test_scalar_table():
    table = case("scalar_values").root.group("cell").group("pin").group("timing").group("cell_rise")
    assert table.is_table
    assert table.index(1) is None
    assert table.values() == [0.025]


def test_two_index_table():
    table = case("table_2index").root.group("cell").group("pin").group("timing").group("cell_fall")
    assert table.args == ["del_3_4"]
    assert table.index(1) == [0.01, 0.1, 1.0]
    assert table.index(2) == [0.001, 0.005, 0.025, 0.125]
    assert table.index(3) is None
    assert len(table.values()) == 12
    assert table.matrix()[2] == [0.119, 0.13, 0.171, 0.362]
    text = write_text(table)
    assert text.count("\\\n") == 2
    assert '    values("0.0110000000, 0.0220000000, 0.0630000000, 0.2540000000", \\\n' in text


def test_ccsnoise_vectors():
    stage = case("ccsnoise_vector").root.group("cell").group("pin").group("ccsn_first_stage")
    output = stage.group("output_voltage_fall").group("vector", "ccsn_ovrf")
    assert [len(output.index(number)) for number in (1, 2, 3)] == [1, 1, 5]
    assert output.index(4) is None
    assert len(output.values()) == 5

    noise = stage.group("propagated_noise_high").group("vector", "ccsn_pnlh")
    assert [len(noise.index(number)) for number in (1, 2, 3, 4)] == [1, 1, 1, 5]
    assert noise.values() == [1.7, 1.5, 1.4, 1.5, 1.7]
    with pytest.raises(LibertyError, match="not a 2-index table"):
        noise.matrix()


def test_group_without_values_is_no_table():
    template = case("continuation").root.group("lu_table_template")
    assert not template.is_table
    with pytest.raises(LibertyError, match="holds no values"):
        template.values()


# comments and other dropped text
def test_comments_dropped_and_counted():
    document = case("comments")
    lines = [line for line, _ in document.dropped]
    assert lines == [1, 3, 4, 5, 9, 10, 13]
    assert document.dropped_count == 7
    assert document.dropped[3][1].startswith("/*\n       spread over")
    assert document.dropped[5][1] == ";"
    assert document.root.attr("time_unit") == "1ns"
    assert "/*" not in write_text(document.root)


def test_clean_case_drops_nothing():
    assert case("table_2index").dropped_count == 0


# errors
def test_missing_file(tmp_path):
    path = tmp_path / "absent.lib"
    with pytest.raises(LibertyError, match="absent.lib: no such file"):
        parse_file(path)


def test_syntax_error_line_and_column():
    with pytest.raises(LibertyError) as caught:
        case("syntax_error")
    message = str(caught.value)
    assert "syntax_error.lib:4:9: syntax error" in message
    assert "cell_footprint" in message


def test_syntax_error_at_end_of_file():
    with pytest.raises(LibertyError, match=r"short.lib:3:1: syntax error, unexpected end of file"):
        parse_text('library ("x") {\n    area : 1;\n', "short.lib")


def test_syntax_error_stray_word():
    with pytest.raises(LibertyError, match=r"odd.lib:2:5: syntax error, unexpected '@area'"):
        parse_text('library ("x") {\n    @area : 1;\n}\n', "odd.lib")


def test_syntax_error_unterminated_string():
    with pytest.raises(LibertyError, match=r"open.lib:2:12: syntax error, unexpected '\"'"):
        parse_text('library ("x") {\n    name : "demo;\n}\n', "open.lib")


def test_empty_text_is_error():
    with pytest.raises(LibertyError, match="empty.lib:1:1: syntax error"):
        parse_text("", "empty.lib")


@pytest.mark.parametrize("name, count", [("size_over", 5), ("size_under", 3)])
def test_table_size_one_off(name, count):
    with pytest.raises(LibertyError) as caught:
        case(name)
    message = str(caught.value)
    assert f"{name}.lib:6: table cell_rise (del_2_2) holds {count} values" in message
    assert "its indices give 4 (2 x 2)" in message


def test_scalar_table_with_two_values():
    text = 'library (x) {\n  cell_rise (scalar) {\n    values("0.1, 0.2");\n  }\n}\n'
    with pytest.raises(LibertyError, match="t.lib:3: .* holds 2 values, a table without indices"):
        parse_text(text, "t.lib")


def test_one_index_table_size():
    good = 'library (x) {\n  t () {\n    index_1("1, 2, 3");\n    values("4, 5, 6");\n  }\n}\n'
    assert parse_text(good).root.group("t").values() == [4.0, 5.0, 6.0]
    with pytest.raises(LibertyError, match="holds 2 values, its index gives 3"):
        parse_text(good.replace('"4, 5, 6"', '"4, 5"'))


def test_non_numeric_entry():
    with pytest.raises(LibertyError,
                       match=r"non_numeric.lib:6: non-numeric entry 'n/a' in values of cell_rise"):
        case("non_numeric")


def test_non_numeric_index_entry():
    text = 'library (x) {\n  t () {\n    index_1("1, two");\n    values("4, 5");\n  }\n}\n'
    with pytest.raises(LibertyError, match=r"i.lib:3: non-numeric entry 'two' in index_1"):
        parse_text(text, "i.lib")


def test_empty_values_string():
    text = 'library (x) {\n  t () {\n    values("");\n  }\n}\n'
    with pytest.raises(LibertyError, match="non-numeric entry ''"):
        parse_text(text)


# edits
def test_set_replaces_in_place_and_appends():
    root = case("simple").root
    names = [child.name for child in root.children]
    root.set("revision", 3.25)
    assert [child.name for child in root.children] == names
    assert root.attr("revision") == 3.25
    root.set("comment", "aged")
    assert root.children[-1].name == "comment"
    text = write_text(root)
    assert "revision : 3.25;" in text
    assert 'comment : "aged";' in text


def test_set_rejects_odd_values():
    root = Group("library", ["x"])
    for value in (True, None, [1.0], float("nan"), float("inf")):
        with pytest.raises(LibertyError):
            root.set("bad", value)


def test_remove_and_append():
    root = case("group").root
    inverter = root.group("cell", "demo_inv")
    assert inverter.remove("pin") == 2
    assert inverter.groups("pin") == []
    assert inverter.remove("area") == 1
    assert inverter.attr("area") is None
    assert inverter.remove("absent") == 0

    inverter.append(Group("pin", ["Z"], [Simple("direction", "output")]))
    inverter.append(Complex("voltage_map", ["VPWR", 1.8]))
    assert inverter.group("pin", "Z").attr("direction") == "output"
    with pytest.raises(LibertyError):
        inverter.append("area : 1;")
    round_trip(parse_text(write_text(root)))


# computed numbers
def test_computed_float_seven_digits():
    root = Group("library", ["computed"])
    root.set("ratio", 1 / 3)
    root.set("small", 2.0 / 3.0 * 1e-5)
    root.set("whole", 2)
    assert root.attr_text("ratio") == "0.3333333"
    text = write_text(root)
    assert "ratio : 0.3333333;" in text
    assert "small : 6.666667e-06;" in text
    assert "whole : 2;" in text


def test_make_table():
    slews = [0.01, 0.1 / 3]
    loads = [0.0005, 0.002, 2 / 300]
    rows = [[0.1, 0.2, 1 / 7], [0.4, 0.5, 2 / 7]]
    table = make_table("cell_rise", "del_1_2_3", [slews, loads], rows)
    assert table.kind == "cell_rise"
    assert table.args == ["del_1_2_3"]
    assert table.index(1) == [0.01, 0.03333333]
    assert table.matrix() == [[0.1, 0.2, 0.1428571], [0.4, 0.5, 0.2857143]]

    text = write_text(table)
    assert 'index_2("0.0005, 0.002, 0.006666667");' in text
    assert 'values("0.1, 0.2, 0.1428571", \\\n' in text
    assert '"0.4, 0.5, 0.2857143");' in text

    cell = Group("cell", ["demo"], [table])
    assert parse_text(write_text(Group("library", ["x"], [cell]))).root.group("cell") == cell


def test_make_table_scalar_and_vector():
    scalar = make_table("cell_rise", "scalar", [], [[0.5]])
    assert scalar.values() == [0.5]
    vector = make_table("vector", "ccsn_pnlh", [[0.9], [0.95], [0.001], [0.1, 0.2, 0.3]],
                        [0.5, 0.6, 0.7])
    assert len(vector.values()) == 3


def test_make_table_rejects_bad_shapes():
    with pytest.raises(LibertyError, match="row of 2 values, its last index gives 3"):
        make_table("cell_rise", "t", [[1, 2], [1, 2, 3]], [[1, 2], [3, 4]])
    with pytest.raises(LibertyError, match="holds 9 values, its indices give 6"):
        make_table("cell_rise", "t", [[1, 2], [1, 2, 3]], [[1, 2, 3]] * 3)
    with pytest.raises(LibertyError, match="at most 4"):
        make_table("vector", "t", [[1]] * 5, [[1]])
    with pytest.raises(LibertyError, match="non-finite"):
        make_table("cell_rise", "t", [[1, 2]], [[1, float("nan")]])


# writer
def test_write_refuses_broken_table():
    table = case("table_2index").root.group("cell").group("pin").group("timing").group("cell_fall")
    table.remove("index_2")
    table.append(Complex("index_2", ["0.001, 0.005"]))
    with pytest.raises(LibertyError, match="holds 12 values, its indices give 6"):
        write_text(table)


def test_write_refuses_unescaped_quote():
    root = Group("library", ["x"])
    root.set("bad", 'say "hi"')
    with pytest.raises(LibertyError, match="unescaped quote"):
        write_text(root)


def test_write_file_replaces_target(tmp_path):
    target = tmp_path / "out.lib"
    target.write_text("old")
    document = case("table_2index")
    write_file(document.root, target)
    assert parse_file(target).root == document.root
    assert sorted(path.name for path in tmp_path.iterdir()) == ["out.lib"]


def test_write_file_leaves_nothing_on_error(tmp_path):
    target = tmp_path / "out.lib"
    root = Group("library", ["x"], [Group("t", [], [Complex("values", ["1, x"])])])
    with pytest.raises(LibertyError, match="out.lib"):
        write_file(root, target)
    assert list(tmp_path.iterdir()) == []


# kit
@pytest.mark.kit
def test_kit_tt_round_trip(kit):
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set"
    path = Path(root) / KIT_TT
    assert path.is_file(), f"{path} is missing"

    # the session's one parse of the kit's tt file stands for the first
    assert kit.liberty_file == path
    library = kit.liberty()
    assert library.kind == "library"
    assert len(library.groups("cell")) > 400
    assert library.attr_text("nom_voltage") is not None

    text = write_text(library)
    again = parse_text(text, "written")
    assert again.root == library
    assert again.dropped_count == 0
