import shutil
from pathlib import Path

import pytest

from quill_derate import mapping
from quill_derate.liberty import parse_file

CASES = Path(__file__).parent / "cases" / "mapping"
SAMPLE = Path(__file__).parents[1] / "samples" / "fresh" / "tt.lib"
AGED_SAMPLE = Path(__file__).parents[1] / "samples" / "aged" / "sky130_fd_sc_hd__tt_025C_1v80_bti_51p5mV.lib"
NOR = "sky130_fd_sc_hd__nor2_8"
XNOR = "sky130_fd_sc_hd__xnor2_1"
needs_tools = pytest.mark.skipif(not (shutil.which("yosys") and shutil.which("sta")),
                                 reason="yosys and sta are not on PATH")

REPORT = """MAPPING PATH
Startpoint: a (input port clocked by vclk)
Endpoint: y (output port clocked by vclk)
Path Group: vclk
Path Type: max

        Cap        Slew       Delay        Time   Description
---------------------------------------------------------------------------------------
               0.000000    0.000000    0.000000   clock vclk (rise edge)
                           0.000000    0.000000   clock network delay (ideal)
                           0.000000    0.000000 {e} input external delay
   0.001000    0.050000    0.000000    0.000000 {e} a (in)
               0.050000    0.000000    0.000000 {e} u1/A (made_up_inv)
   0.005000    0.500000    {d1:.6f}    {t1:.6f} {o} u1/Y (made_up_inv)
               0.500000    0.000000    {t1:.6f} {o} u2/A (made_up_and)
   0.050000    0.300000    {d2:.6f}    {t2:.6f} {o} u2/X (made_up_and)
               0.300000    0.000000    {t2:.6f} {o} y (out)
                                       {t2:.6f}   data arrival time

                                      10.000000   data required time
                                      {s:.6f}   slack (MET)

MAPPING END
"""


def lerp(low, high):
    # both points sit 4/9 of the way along their interval in slew and in load
    return low + 4 / 9 * (high - low)


# by hand: the inverter at 0.05 ns and 5 fF (first interval of both axes),
# the AND at 0.5 ns and 50 fF (last interval of both)
INV_FALL = lerp(lerp(0.015, 0.035), lerp(0.025, 0.052))
INV_RISE = lerp(lerp(0.010, 0.030), lerp(0.020, 0.045))
AND_FALL = lerp(lerp(0.075, 0.250), lerp(0.175, 0.400))
AND_RISE = lerp(lerp(0.085, 0.280), lerp(0.190, 0.420))


def report(edge: str, first: float, second: float, arrival: float | None = None) -> str:
    output = "v" if edge == "^" else "^"
    total = first + second if arrival is None else arrival
    return REPORT.format(e=edge, o=output, d1=first, t1=first, d2=second, t2=total, s=10 - total)


@pytest.fixture(scope="module")
def tables():
    return parse_file(CASES / "path.lib").root


def test_hand_figures():
    assert INV_FALL == pytest.approx(0.0297160, abs=1e-7)
    assert AND_RISE == pytest.approx(0.2252469, abs=1e-7)


@pytest.mark.parametrize("edge, first, second", [("^", INV_FALL, AND_FALL), ("v", INV_RISE, AND_RISE)])
def test_path_sum_against_hand_in_both_orders(tables, edge, first, second):
    path = mapping.sum_path(tables, mapping.parse_path(report(edge, first, second)))
    assert [stage.edge for stage in path.stages] == (["fall", "fall"] if edge == "^" else ["rise", "rise"])
    assert path.stages[0].table_delay == pytest.approx(first, rel=1e-9)
    assert path.stages[1].table_delay == pytest.approx(second, rel=1e-9)
    assert path.summed() == pytest.approx(first + second, rel=1e-9)
    assert abs(path.error_pct()) < 0.01
    assert mapping.path_problem(path, "fresh") is None


def test_swapped_edges_and_a_factor_of_two_fail(tables):
    swapped = mapping.sum_path(tables, mapping.parse_path(report("^", INV_RISE, AND_RISE)))
    assert mapping.path_problem(swapped, "fresh")
    doubled = mapping.sum_path(tables, mapping.parse_path(report("^", INV_FALL, AND_FALL,
                                                                  2 * (INV_FALL + AND_FALL))))
    assert "bound 1 %" in mapping.path_problem(doubled, "fresh")


@pytest.mark.parametrize("share, fails", [(0.0099, False), (0.0101, True), (-0.0099, False), (-0.0101, True)])
def test_sum_bound_just_inside_and_past(tables, share, fails):
    total = INV_FALL + AND_FALL
    path = mapping.sum_path(tables, mapping.parse_path(report("^", INV_FALL, AND_FALL, total / (1 + share))))
    assert (mapping.path_problem(path, "fresh") is not None) == fails


@pytest.mark.parametrize("cell", ["made_up_xnor", "made_up_xnor_swapped"])
def test_largest_fitting_group_in_both_orders(tables, cell):
    stage = mapping.Stage("u1", cell, "A", "Y", "rise", "rise", 0.01, 0.001, 0.0)
    value, outside = mapping.table_delay(tables, stage)
    # the negative-unate group cannot rise on a rising input, so its 0.9 ns is not taken
    assert value == pytest.approx(0.020) and not outside


def test_no_fitting_table_fails(tables):
    stage = mapping.Stage("u1", "made_up_xnor", "A", "Y", "fall", "fall", 0.01, 0.001, 0.0)
    with pytest.raises(mapping.MappingError, match="no cell_fall table"):
        mapping.table_delay(tables, stage)


@pytest.mark.parametrize("cut", ["MAPPING PATH", "data arrival time", "(in)"])
def test_garbled_report_fails(cut):
    text = report("^", INV_FALL, AND_FALL).replace(cut, "")
    with pytest.raises(mapping.MappingError):
        mapping.parse_path(text)


def test_buffer_found_and_missing(tables):
    assert mapping.buffers(tables) == ["made_up_buf"]
    without = parse_file(CASES / "path.lib").root
    without.children = [child for child in without.children if child is not without.group("cell", "made_up_buf")]
    assert mapping.buffers(without) == []
    library = mapping.Library("factor", 17.2, Path("factors.lib"))
    with pytest.raises(mapping.MappingError, match=r"no buffer cell \(sky130_fd_sc_hd__buf_1 is not in it\).*"
                                                   "status B"):
        mapping.need_buffer(without, library, ["sky130_fd_sc_hd__buf_1"])


def test_yosys_log_with_a_warning_fails():
    assert mapping.yosys_faults((CASES / "yosys_clean.log").read_text()) == []
    faults = mapping.yosys_faults((CASES / "yosys_warning.log").read_text())
    assert faults == ['Warning: Selection "sky130_fd_sc_hd__buf_1" did not match any module.']


def test_unmapped_gate_and_foreign_cell_fail():
    cells = {"sky130_fd_sc_hd__and2_2", "sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nor2_8",
             "sky130_fd_sc_hd__xnor2_1", "sky130_fd_sc_hd__buf_1"}
    mapped = mapping.netlist_cells((CASES / "adder_mapped.v").read_text())
    assert sum(mapped.values()) == 55 and mapping.netlist_problems(mapped, cells) == []
    # one AND cell swapped for Yosys's internal gate
    text = (CASES / "adder_mapped.v").read_text().replace("sky130_fd_sc_hd__and2_2 _085_", "\\$_AND_ _085_", 1)
    unmapped = mapping.netlist_cells(text)
    assert mapping.netlist_problems(unmapped, cells) == ["1 internal gate \\$_AND_ left unmapped"]
    assert "not in the library" in mapping.netlist_problems(mapped, cells - {"sky130_fd_sc_hd__inv_1"})[0]
    with pytest.raises(mapping.MappingError, match="no module add8"):
        mapping.netlist_cells("module other ();\nendmodule\n")


def test_written_libraries_are_listed_whether_or_not_they_exist(tmp_path):
    found = mapping.written_libraries(tmp_path, "kit_tt", [17.2], [8.6])
    assert [library.label for library in found] == [
        "fresh", "factor 17.2 mV", "vector 17.2 mV", "aged 17.2 mV", "validation factor 8.6 mV",
        "validation vector 8.6 mV"]
    assert found[3].path.name == "kit_tt_bti_17p2mV.lib"


@needs_tools
def test_missing_factor_library_fails(tmp_path):
    libraries = [mapping.Library("fresh", None, SAMPLE),
                 mapping.Library("factor", 17.2, tmp_path / "lib" / "factors" / "bti_17p2mV.lib")]
    result = mapping.check(libraries, tmp_path / "mapping", ["sky130_fd_sc_hd__buf_1"], [], tmp_path / "omitted.txt",
                           tmp_path / "pending")
    assert not result.passed
    assert result.problems == [f"the factor 17.2 mV library {libraries[1].path} is missing"]
    assert list(result.mapped) == ["fresh"] and list(result.timed) == ["fresh"]
    assert abs(result.timed["fresh"]["error_pct"]) <= mapping.SUM_BOUND_PCT


# aged libraries that leave cells out
def listing(tmp_path, omitted, pending):
    (tmp_path / "omitted.txt").write_text("".join(line + "\n" for line in omitted))
    (tmp_path / "pending").write_text("".join(line + "\n" for line in pending))
    return tmp_path / "omitted.txt", tmp_path / "pending"


def omitted_line(cell, corner="bti_51p5mV"):
    return f"{cell} A-Y/B@aged_{corner} no model of vector 00 meets the %aging bound"


def pending_row(cell, corner="bti_51p5mV"):
    return f"{cell}:*@aged_{corner} left out of the aged library"


AGED = mapping.Library("aged", 51.5, Path("aged.lib"))


def test_listed_absent_cell_is_named(tmp_path):
    found = mapping.listed_cells(AGED, [NOR], *listing(tmp_path, [omitted_line(NOR)], [pending_row(NOR)]))
    assert found == {NOR: ["no model of vector 00 meets the %aging bound"]}


@pytest.mark.parametrize("rows", [[], [pending_row(NOR, "bti_34p3mV")], [pending_row(XNOR)]])
def test_the_same_cell_unlisted_fails(tmp_path, rows):
    with pytest.raises(mapping.MappingError, match=f"aged.lib lacks {NOR} of the fresh library, and the pending "
                                                   "list does not cover its lines"):
        mapping.listed_cells(AGED, [NOR], *listing(tmp_path, [omitted_line(NOR)], rows))


@pytest.mark.parametrize("text", ["garbled\n", None])
def test_garbled_or_missing_omitted_file_fails(tmp_path, text):
    omitted, pending = listing(tmp_path, [], [pending_row(NOR)])
    if text is None:
        omitted.unlink()
    else:
        omitted.write_text(text)
    with pytest.raises(mapping.MappingError, match="cannot be read against it: .*(cannot read 'garbled'|missing)"):
        mapping.listed_cells(AGED, [NOR], omitted, pending)


@pytest.mark.parametrize("order", [(NOR, XNOR), (XNOR, NOR)])
@pytest.mark.parametrize("unlisted", [None, NOR, XNOR])
def test_two_absent_cells_in_both_orders(tmp_path, order, unlisted):
    paths = listing(tmp_path, [omitted_line(cell) for cell in order],
                    [pending_row(cell) for cell in order if cell != unlisted])
    if unlisted:
        with pytest.raises(mapping.MappingError, match=f"lacks {unlisted} of the fresh library"):
            mapping.listed_cells(AGED, [NOR, XNOR], *paths)
        return
    assert list(mapping.listed_cells(AGED, [NOR, XNOR], *paths)) == [NOR, XNOR]


def aged_without(tmp_path, name):
    """The fresh sample under the aged sample's name, less one cell, so that cell alone is left out."""
    from quill_derate.liberty import write_file

    root = parse_file(SAMPLE).root
    root.children = [child for child in root.children if getattr(child, "args", None) != [name]]
    path = tmp_path / "lib" / "aged" / AGED_SAMPLE.name
    path.parent.mkdir(parents=True)
    write_file(root, path)
    return path


@needs_tools
def test_aged_library_left_out_for_a_listed_cell_is_not_mapped_or_timed(tmp_path):
    libraries = [mapping.Library("fresh", None, SAMPLE), mapping.Library("aged", 51.5, aged_without(tmp_path, NOR))]
    omitted, pending = listing(tmp_path, [omitted_line(NOR)], [pending_row(NOR)])
    result = mapping.check(libraries, tmp_path / "mapping", ["sky130_fd_sc_hd__buf_1"], [51.5], omitted, pending)
    assert result.passed, result.problems
    assert result.left_out == {"aged 51.5 mV": {NOR: ["no model of vector 00 meets the %aging bound"]}}
    assert list(result.mapped) == ["fresh"] and list(result.timed) == ["fresh"]

    # unlisted, it fails and is neither mapped nor timed
    pending.write_text(pending_row(XNOR) + "\n")
    result = mapping.check(libraries, tmp_path / "mapping", ["sky130_fd_sc_hd__buf_1"], [51.5], omitted, pending)
    assert not result.passed and result.left_out == {}
    assert result.problems == [f"the aged 51.5 mV library {libraries[1].path} lacks {NOR} of the fresh library, "
                               "and the pending list does not cover its lines of omitted.txt"]
    assert list(result.mapped) == ["fresh"] and list(result.timed) == ["fresh"]


@needs_tools
def test_check_mapping_counts_a_library_left_out_apart(tmp_path, monkeypatch, capsys):
    import json

    from quill_derate import cli

    from made_up_build import StandInKit, aged_path

    build = tmp_path / "build"
    lib = build / "lib"
    (lib / "fresh").mkdir(parents=True)
    shutil.copy(SAMPLE, lib / "fresh" / "tt.lib")
    # the vector sample stands in for the factor library too, as both hold the same cells
    for folder in ("factors", "vectors"):
        (lib / folder).mkdir()
        shutil.copy(SAMPLE.parents[1] / "vectors" / "bti_51p5mV.lib", lib / folder / "bti_51p5mV.lib")
    aged_path(lib, 51.5).parent.mkdir()
    aged_without(tmp_path, NOR).rename(aged_path(lib, 51.5))
    (build / "summary.json").write_text(json.dumps({"levels_mv": [51.5]}))
    (build / "validation.json").write_text(json.dumps({"run": False}))
    omitted, pending = listing(build, [omitted_line(NOR)], [pending_row(NOR)])
    monkeypatch.setattr(cli, "Kit", StandInKit)

    assert cli.main(["check", "mapping", "--build", str(build), "--pending", str(pending)]) == 0
    out = capsys.readouterr().out
    assert f"aged 51.5 mV: not mapped or timed, because it leaves out {NOR} (listed)" in out
    assert out.splitlines()[-1] == ("mapping PASS: 3 of 4 libraries mapped, 1 left out for listed cells, "
                                    "1 read in OpenSTA, 1 timed")
    record = json.loads((build / "mapping.json").read_text())
    assert record["left_out"] == {"aged 51.5 mV": {NOR: ["no model of vector 00 meets the %aging bound"]}}

    pending.write_text(pending_row(XNOR) + "\n")
    assert cli.main(["check", "mapping", "--build", str(build), "--pending", str(pending)]) == 1
    assert capsys.readouterr().out.splitlines()[-1].startswith("mapping FAIL: 3 of 4 libraries mapped, 0 left out")


# reports/mapping.md, from the mapping.json that the check wrote on a ci build, cut to the 51.5 mV libraries
def mapping_record() -> dict:
    import json

    return json.loads((Path(__file__).parent / "cases" / "reports" / "mapping.json").read_text())


def test_report_gives_arrivals_losses_and_stages():
    from quill_derate.reports.mapping import MAPPING_TITLE, mapping as page

    record = mapping_record()
    text = page(None, "ci", record, "run one")
    assert text.startswith(MAPPING_TITLE + "\n") and "on the build of run one" in text
    fresh, aged = record["timed"]["fresh"]["arrival_ns"], record["timed"]["aged 51.5 mV"]["arrival_ns"]
    loss = 100 * (aged - fresh) / fresh
    assert f"| aged 51.5 mV | {aged:.4f} | {loss:+.2f} |" in text
    assert text.count("| _0") == len(record["timed"]["fresh"]["stages"])
    again = page(page(text, "full", record, "run two"), "ci", record, "run three")
    assert again.count("## ci set") == 1 and "run two" in again and "run three" in again and "run one" not in again


def test_report_names_the_libraries_left_out():
    from quill_derate.reports.mapping import mapping as page

    record = mapping_record()
    record["left_out"] = {"aged 34.3 mV": {NOR: ["no model of vector 00 meets the %aging bound"]}}
    text = page(None, "ci", record, "run one")
    assert "neither mapped the adder with these libraries nor timed it on them" in text
    assert f"| aged 34.3 mV | {NOR} | no model of vector 00 meets the %aging bound |" in text
    assert "Cell left out" not in page(None, "ci", mapping_record(), "run one")


@pytest.mark.parametrize("cut", ["timed", "mapped", "problems", "left_out"])
def test_report_fails_on_a_missing_section(tmp_path, cut):
    import json

    from quill_derate.reports.common import ReportError
    from quill_derate.reports.mapping import load_mapping

    record = mapping_record()
    del record[cut]
    (tmp_path / "mapping.json").write_text(json.dumps(record))
    with pytest.raises(ReportError, match=f"no section {cut}"):
        load_mapping(tmp_path)
    (tmp_path / "mapping.json").write_text("{garbled")
    with pytest.raises(ReportError, match="no mapping check to read"):
        load_mapping(tmp_path)
