import pytest

from quill_derate.stress import corner_name
from quill_derate.rank import (MATCHES, OVERESTIMATES, UNDERESTIMATES, RankError, histogram_png, rank_files,
                               settle, table_markdown)

INVERTER = "sky130_fd_sc_hd__inv_1"
NAND = "sky130_fd_sc_hd__nand2_1"
NOR = "sky130_fd_sc_hd__nor2_1"

SLEWS = [0.01, 0.0230506, 0.0531329, 0.122474, 0.282311]
LOADS = [0.0005, 0.00133517, 0.00356533, 0.00952062, 0.0254232]
# the middle slew and load lie off the selection grid
SELECTED = (0, 1, 3, 4)
SELECTION = ([SLEWS[i] for i in SELECTED], [LOADS[j] for j in SELECTED])


def rows(base, percent=0.0, shift=0.0, aged=False):
    """Delays of base + 5 i + j ps, every entry different.

    Over the selection grid they sum to 16 base + 192 ps. Aged entries off
    that grid gain 50 ps, so a wrong lookup shows at once.
    """
    table = []
    for i in range(len(SLEWS)):
        row = []
        for j in range(len(LOADS)):
            value = base + 5 * i + j
            if aged and i in SELECTED and j in SELECTED:
                value = value * (1 + percent / 100) + shift
            elif aged:
                value += 50
            row.append(value / 1000)
        table.append(row)
    return table


def arc(pin, when=None, rise=(20,), fall=(15,)):
    """rise and fall: (base ps, aged percent, aged shift ps)."""
    return dict(pin=pin, when=when, rise=rise, fall=fall)


def table_text(kind, table):
    values = ", ".join('"' + ", ".join(f"{value:.9g}" for value in row) + '"' for row in table)
    return (f'        {kind} (qd_del_5_5) {{\n'
            f'          index_1 ("{", ".join(map(str, SLEWS))}") ;\n'
            f'          index_2 ("{", ".join(map(str, LOADS))}") ;\n'
            f'          values ({values}) ;\n'
            f'        }}\n')


def library_text(cells, aged, dropped=(), absent=()):
    text = 'library (test) {\n'
    for name, arcs in cells.items():
        if aged and name in absent:
            continue
        text += f'  cell ("{name}") {{\n    pin ("Y") {{\n      direction : output ;\n'
        for number, entry in enumerate(arcs):
            if aged and (name, number) in dropped:
                continue
            text += f'      timing () {{\n        related_pin : "{entry["pin"]}" ;\n'
            if entry["when"]:
                text += f'        when : "{entry["when"]}" ;\n'
            text += table_text("cell_rise", rows(*entry["rise"], aged=aged))
            text += table_text("cell_fall", rows(*entry["fall"], aged=aged))
            text += '      }\n'
        text += '    }\n  }\n'
    return text + '}\n'


def write(tmp_path, cells, levels=(51.5,), dropped=(), absent=None):
    """absent maps a level to the cells its aged library leaves out."""
    fresh = tmp_path / "fresh.lib"
    fresh.write_text(library_text(cells, aged=False))
    aged = {}
    for level in levels:
        aged[level] = tmp_path / f"aged_{level:g}.lib"
        aged[level].write_text(library_text(cells, aged=True, dropped=dropped, absent=(absent or {}).get(level, ())))
    return fresh, aged


def ranked(tmp_path, cells, **options):
    fresh, aged = write(tmp_path, cells, **options)
    return rank_files(fresh, aged, {name: SELECTION for name in cells})


def test_pooling_ignores_the_arc_count(tmp_path):
    ranking = ranked(tmp_path, {
        INVERTER: [arc("A", rise=(20, 10), fall=(15, 10))],
        NAND: [arc("A", "B", rise=(30, 10), fall=(25, 10)), arc("B", "A", rise=(40, 10), fall=(35, 10))],
    })
    level = ranking.at(51.5)
    inverter, nand = level.cell(INVERTER), level.cell(NAND)
    assert (len(inverter.edges), len(nand.edges)) == (2, 4)
    assert all(edge.aging_pct == pytest.approx(10, rel=1e-12) for edge in inverter.edges + nand.edges)
    assert inverter.aging_pct == pytest.approx(10, rel=1e-12)
    assert nand.aging_pct == pytest.approx(10, rel=1e-12)
    assert nand.ratio == pytest.approx(1, rel=1e-12)


def test_ratio_by_hand(tmp_path):
    ranking = ranked(tmp_path, {
        INVERTER: [arc("A", rise=(20, 0, 2), fall=(15, 0, 1))],
        NAND: [arc("A", "B", rise=(30, 0, 3), fall=(25, 0, 1)), arc("B", "A", rise=(40, 0, 4), fall=(35, 0, 2))],
    })
    # inv_1: 16 (2 + 1) = 48 ps over (512 + 432) = 944 ps
    # nand2_1: 16 (3 + 1 + 4 + 2) = 160 ps over (672 + 592 + 832 + 752) = 2848 ps
    inverter_pct = 5.084745762711864  # 4800 / 944
    nand_pct = 5.617977528089888  # 16000 / 2848
    ratio = 1.104868913857678  # (160 / 2848) / (48 / 944) = 295 / 267
    level = ranking.at(51.5)
    assert level.baseline_pct == pytest.approx(inverter_pct, rel=1e-9)
    assert level.cell(NAND).aging_pct == pytest.approx(nand_pct, rel=1e-9)
    assert level.cell(NAND).ratio == pytest.approx(ratio, rel=1e-9)
    assert [cell.cell for cell in level.cells] == [NAND, INVERTER]
    assert [cell.verdict for cell in level.cells] == [UNDERESTIMATES, MATCHES]
    assert (level.spread.least_cell, level.spread.greatest_cell) == (INVERTER, NAND)
    assert level.spread.difference_pp == pytest.approx(nand_pct - inverter_pct, rel=1e-9)

    text = table_markdown(ranking)
    assert f"| 1 | {NAND} | 4 | 5.618 | 1.105 | underestimates |" in text
    assert f"| 2 | {INVERTER} | 2 | 5.085 | 1.000 | matches |" in text


@pytest.mark.parametrize("nand_pct,nor_pct", [(8, 3), (3, 8)])
def test_ranking_follows_the_figures(tmp_path, nand_pct, nor_pct):
    ranking = ranked(tmp_path, {
        NAND: [arc("A", "B", rise=(30, nand_pct), fall=(25, nand_pct))],
        INVERTER: [arc("A", rise=(20, 5), fall=(15, 5))],
        NOR: [arc("A", "!B", rise=(30, nor_pct), fall=(25, nor_pct))],
    })
    level = ranking.at(51.5)
    more, less = (NAND, NOR) if nand_pct > nor_pct else (NOR, NAND)
    assert [cell.cell for cell in level.cells] == [more, INVERTER, less]
    assert [cell.verdict for cell in level.cells] == [UNDERESTIMATES, MATCHES, OVERESTIMATES]
    assert level.cell(more).ratio == pytest.approx(8 / 5, rel=1e-9)
    assert level.cell(less).ratio == pytest.approx(3 / 5, rel=1e-9)


def test_equal_figures_keep_the_library_order(tmp_path):
    ranking = ranked(tmp_path, {
        NOR: [arc("A", "!B", rise=(30, 4), fall=(25, 4))],
        INVERTER: [arc("A", rise=(20, 5), fall=(15, 5))],
        NAND: [arc("A", "B", rise=(30, 4), fall=(25, 4))],
    })
    assert [cell.cell for cell in ranking.at(51.5).cells] == [INVERTER, NOR, NAND]


def test_missing_inverter_fails(tmp_path):
    with pytest.raises(RankError, match="inv_1 is not among the cells to rank"):
        ranked(tmp_path, {NAND: [arc("A", "B", rise=(30, 5), fall=(25, 5))]})
    fresh, aged = write(tmp_path, {NAND: [arc("A", "B", rise=(30, 5), fall=(25, 5))]})
    with pytest.raises(RankError, match=f"fresh.lib lacks {INVERTER} of the cells to rank"):
        rank_files(fresh, aged, {INVERTER: SELECTION, NAND: SELECTION})


def test_the_cells_ranked_are_those_asked_for(tmp_path):
    cells = {INVERTER: [arc("A", rise=(20, 5), fall=(15, 5))], NAND: [arc("A", "B", rise=(30, 8), fall=(25, 8))],
             NOR: [arc("A", "!B", rise=(30, 3), fall=(25, 3))]}
    fresh, aged = write(tmp_path, cells, levels=(34.3, 51.5))
    ranking = rank_files(fresh, aged, {INVERTER: SELECTION, NOR: SELECTION})
    assert [[cell.cell for cell in level.cells] for level in ranking.levels] == [[INVERTER, NOR]] * 2

    # a cell to rank that an aged library lacks and pending does not list fails, naming the cell and the file
    text = aged[34.3].read_text()
    # the last cell goes, and the library's closing brace stays
    aged[34.3].write_text(text[:text.index(f'  cell ("{NOR}")')] + "}\n")
    omitted, pending = listing(tmp_path, [], [])
    found = rank_files(fresh, aged, {INVERTER: SELECTION, NOR: SELECTION})
    with pytest.raises(RankError, match=f"aged_34.3.lib lacks {NOR} of the cells to rank, and the pending list"):
        settle(found, omitted, pending)
    with pytest.raises(RankError, match=f"aged_34.3.lib lacks {NOR} of the cells to rank, and the ranking was not"):
        table_markdown(found)
    ranking = settle(rank_files(fresh, aged, {INVERTER: SELECTION, NAND: SELECTION}), omitted, pending)
    assert ranking.at(34.3).cell(NAND).rank == 1


def test_unaged_inverter_fails(tmp_path):
    with pytest.raises(RankError, match="ages by 0 %"):
        ranked(tmp_path, {INVERTER: [arc("A")], NAND: [arc("A", "B", rise=(30, 5), fall=(25, 5))]})


def test_non_positive_fresh_sum_fails(tmp_path):
    # fall delays of -40 ps up to -12 ps
    with pytest.raises(RankError, match="not positive"):
        ranked(tmp_path, {INVERTER: [arc("A", rise=(20, 5), fall=(-40, 5))]})


def test_missing_or_garbled_aged_library_fails(tmp_path):
    fresh, aged = write(tmp_path, {INVERTER: [arc("A", rise=(20, 5), fall=(15, 5))]})
    selection = {INVERTER: SELECTION}
    with pytest.raises(RankError, match="no such file"):
        rank_files(fresh, {51.5: tmp_path / "absent.lib"}, selection)

    text = aged[51.5].read_text()
    aged[51.5].write_text(text[:len(text) // 2])
    with pytest.raises(RankError, match="syntax error"):
        rank_files(fresh, aged, selection)


def test_selection_value_off_the_grid_fails(tmp_path):
    fresh, aged = write(tmp_path, {INVERTER: [arc("A", rise=(20, 5), fall=(15, 5))]})
    with pytest.raises(RankError, match="slew 0.015 is not in"):
        rank_files(fresh, aged, {INVERTER: ([0.015] + SELECTION[0][1:], SELECTION[1])})


def test_incomplete_cell_is_not_ranked(tmp_path):
    ranking = ranked(tmp_path, {
        INVERTER: [arc("A", rise=(20, 5), fall=(15, 5))],
        NAND: [arc("A", "B", rise=(30, 8), fall=(25, 8)), arc("B", "A", rise=(40, 8), fall=(35, 8))],
    }, dropped={(NAND, 1)})
    level = ranking.at(51.5)
    assert [cell.cell for cell in level.cells] == [INVERTER]
    assert [(entry.cell, entry.missing) for entry in level.incomplete] == [(NAND, 1)]
    assert f"{NAND} (1 timing group)" in table_markdown(ranking)


def test_histogram_is_byte_stable(tmp_path):
    ranking = ranked(tmp_path, {
        INVERTER: [arc("A", rise=(20, 5), fall=(15, 4))],
        NAND: [arc("A", "B", rise=(30, 8), fall=(25, 6)), arc("B", "A", rise=(40, 7), fall=(35, 3))],
    })
    first = histogram_png(ranking, tmp_path / "first.png").read_bytes()
    second = histogram_png(ranking, tmp_path / "second.png").read_bytes()
    assert first.startswith(b"\x89PNG\r\n\x1a\n")
    assert first == second


def test_report_section(tmp_path):
    from quill_derate.reports.common import ReportError
    from quill_derate.reports.ranking import ranking as ranking_section

    ranking = ranked(tmp_path, {INVERTER: [arc("A", rise=(20, 0, 2), fall=(15, 0, 1))],
                                NAND: [arc("A", "B", rise=(30, 0, 3), fall=(25, 0, 1))]})
    summary = {"seconds": 100.0, "workers": 2, "stage_seconds": {"pool": 90.0, "ranking": 0.4}}
    text = ranking_section(ranking, "ci", "the run of abc1234", "ranking-ci.png", 51.5, summary)
    assert text.startswith("## ci set\n") and "### 51.5 mV" in text
    assert "from the aged libraries of the run of abc1234" in text
    assert "![arc-edge %aging per cell at 51.5 mV](ranking-ci.png)" in text
    assert "| pool | 90.0 |" in text and "| ranking | 0.4 |" in text
    with pytest.raises(ReportError, match="no stage times"):
        ranking_section(ranking, "ci", "the run of abc1234", "ranking-ci.png", 51.5, {"seconds": 1, "workers": 1})


def test_cell_without_timing_groups_is_not_ranked(tmp_path):
    ranking = ranked(tmp_path, {INVERTER: [arc("A", rise=(20, 5), fall=(15, 5))], NAND: []})
    level = ranking.at(51.5)
    assert [cell.cell for cell in level.cells] == [INVERTER]
    assert [(entry.cell, entry.missing) for entry in level.incomplete] == [(NAND, 0)]
    assert f"{NAND} (no delay table in the fresh library)" in table_markdown(ranking)


# cells an aged library leaves out
THREE = {INVERTER: [arc("A", rise=(20, 5), fall=(15, 5))], NAND: [arc("A", "B", rise=(30, 8), fall=(25, 8))],
         NOR: [arc("A", "!B", rise=(30, 3), fall=(25, 3))]}


def listing(tmp_path, omitted, pending):
    (tmp_path / "omitted.txt").write_text("".join(line + "\n" for line in omitted))
    (tmp_path / "pending").write_text("".join(line + "\n" for line in pending))
    return tmp_path / "omitted.txt", tmp_path / "pending"


def omitted_line(cell, arc_key="A-Y/B", corner="bti_51p5mV"):
    return f"{cell} {arc_key}@aged_{corner} no model of vector 1 meets the %aging bound"


def pending_row(cell, arc_key="A-Y/B", corner="bti_51p5mV"):
    return f"{cell}:{arc_key}@aged_{corner} left out of the aged library"


def test_listed_absent_cell_is_named_and_not_ranked(tmp_path):
    fresh, aged = write(tmp_path, THREE, levels=(34.3, 51.5), absent={51.5: (NAND,)})
    omitted, pending = listing(tmp_path, [omitted_line(NAND)], [pending_row(NAND)])
    ranking = settle(rank_files(fresh, aged, {name: SELECTION for name in THREE}), omitted, pending)
    assert [cell.cell for cell in ranking.at(34.3).cells] == [NAND, INVERTER, NOR]
    level = ranking.at(51.5)
    assert [cell.cell for cell in level.cells] == [INVERTER, NOR]
    assert level.left_out == {NAND: ("no model of vector 1 meets the %aging bound",)}
    assert level.cell(NOR).ratio == pytest.approx(3 / 5, rel=1e-9)
    with pytest.raises(RankError, match=f"{NAND} is not ranked at 51.5 mV: left out of the aged library \\(listed\\)"):
        level.cell(NAND)
    assert f"Not ranked, because the aged library leaves them out (listed): {NAND}." in table_markdown(ranking)


@pytest.mark.parametrize("cell", [NAND, INVERTER])
@pytest.mark.parametrize("rows", [[], ["{cell}:A-Y/B@aged_bti_34p3mV other corner"], [pending_row(NOR)]])
def test_the_same_cell_unlisted_fails(tmp_path, cell, rows):
    fresh, aged = write(tmp_path, THREE, absent={51.5: (cell,)})
    omitted, pending = listing(tmp_path, [omitted_line(cell)], [row.format(cell=cell) for row in rows])
    with pytest.raises(RankError, match=f"aged_51.5.lib lacks {cell} of the cells to rank, and the pending list "
                                        "does not cover its lines"):
        settle(rank_files(fresh, aged, {name: SELECTION for name in THREE}), omitted, pending)


def test_a_cell_with_one_of_two_lines_listed_fails(tmp_path):
    fresh, aged = write(tmp_path, THREE, absent={51.5: (NAND,)})
    lines = [omitted_line(NAND), omitted_line(NAND, "B-Y/A")]
    found = rank_files(fresh, aged, {name: SELECTION for name in THREE})
    with pytest.raises(RankError, match=f"lacks {NAND} of the cells to rank"):
        settle(found, *listing(tmp_path, lines, [pending_row(NAND)]))
    both = settle(found, *listing(tmp_path, lines, [pending_row(NAND), pending_row(NAND, "B-Y/A")]))
    assert len(both.at(51.5).left_out[NAND]) == 2


def test_listed_absent_inverter_leaves_its_level_unranked(tmp_path):
    from quill_derate.reports.ranking import ranking as ranking_section

    fresh, aged = write(tmp_path, THREE, levels=(34.3, 51.5), absent={51.5: (INVERTER, NOR)})
    omitted, pending = listing(tmp_path, [omitted_line(INVERTER, "A-Y/always"), omitted_line(NOR, "A-Y/!B")],
                               [f"{INVERTER}:*@aged_* pending the inverter's own model", pending_row(NOR, "A-Y/!B")])
    ranking = settle(rank_files(fresh, aged, {name: SELECTION for name in THREE}), omitted, pending)
    assert ranking.at(34.3).ranked and [cell.cell for cell in ranking.at(34.3).cells] == [NAND, INVERTER, NOR]
    level = ranking.at(51.5)
    assert not level.ranked and level.cells == () and list(level.left_out) == [INVERTER, NOR]
    assert [level.level_mv for level in ranking.ranked_levels()] == [34.3]
    text = table_markdown(ranking)
    assert f"No ranking at 51.5 mV, because the aged library leaves out {INVERTER} (listed)" in text
    assert f"The aged library also leaves out {NOR} (listed)." in text
    with pytest.raises(RankError, match="no histogram: no ranking at 51.5 mV"):
        histogram_png(ranking, tmp_path / "ranking.png", 51.5)
    section = ranking_section(ranking, "ci", "a made-up run", "ranking-ci.png", 51.5)
    assert "No histogram is drawn" in section and "ranking-ci.png" not in section
    assert f"| 51.5 | {NOR} | no model of vector 1 meets the %aging bound |" in section
    assert "![arc-edge %aging per cell at 34.3 mV]" in ranking_section(ranking, "ci", "a run", "ranking-ci.png", 34.3)


@pytest.mark.parametrize("omitted", ["garbled", None])
def test_garbled_or_missing_listing_fails(tmp_path, omitted):
    fresh, aged = write(tmp_path, THREE, absent={51.5: (NAND,)})
    omitted_path, pending = listing(tmp_path, [omitted_line(NAND)], [pending_row(NAND)])
    if omitted is None:
        omitted_path.unlink()
    else:
        omitted_path.write_text(omitted + "\n")
    found = rank_files(fresh, aged, {name: SELECTION for name in THREE})
    with pytest.raises(RankError, match="cannot be read against it: .*(cannot read 'garbled'|is missing)"):
        settle(found, omitted_path, pending)
    omitted_path, pending = listing(tmp_path, [omitted_line(NAND)], [])
    pending.unlink()
    with pytest.raises(RankError, match="pending is missing"):
        settle(found, omitted_path, pending)


@pytest.mark.parametrize("order", [(NAND, NOR), (NOR, NAND)])
@pytest.mark.parametrize("unlisted", [None, NAND, NOR])
def test_two_absent_cells_in_both_orders(tmp_path, order, unlisted):
    fresh, aged = write(tmp_path, THREE, absent={51.5: (NAND, NOR)})
    keys = {NAND: "A-Y/B", NOR: "A-Y/!B"}
    rows = [pending_row(cell, keys[cell]) for cell in order if cell != unlisted]
    omitted, pending = listing(tmp_path, [omitted_line(cell, keys[cell]) for cell in order], rows)
    found = rank_files(fresh, aged, {name: SELECTION for name in THREE})
    if unlisted:
        with pytest.raises(RankError, match=f"lacks {unlisted} of the cells to rank"):
            settle(found, omitted, pending)
        return
    level = settle(found, omitted, pending).at(51.5)
    assert [cell.cell for cell in level.cells] == [INVERTER]
    assert list(level.left_out) == [NAND, NOR]


def made_up_rank(tmp_path, monkeypatch, *options):
    from quill_derate import cli

    from made_up_build import StandInKit

    monkeypatch.setattr(cli, "Kit", StandInKit)
    return cli.main(["rank", "--build", str(tmp_path / "build"), "--report", str(tmp_path / "ranking.md"),
                     "--made-by", "a made-up run", *options])


def test_rank_of_an_unknown_set_fails_and_writes_nothing(tmp_path, monkeypatch, capsys):
    from made_up_build import write_build

    write_build(tmp_path / "build")
    assert made_up_rank(tmp_path, monkeypatch, "--set", "nosuchset") == 2
    captured = capsys.readouterr()
    assert "unknown cell set 'nosuchset'; " in captured.err and "cells.toml has the sets ci, full" in captured.err
    assert captured.out == ""
    assert sorted(path.name for path in tmp_path.iterdir()) == ["build"]


def test_rank_fails_on_a_cell_of_the_set_that_an_aged_library_lacks(tmp_path, monkeypatch, capsys):
    from quill_derate import cli
    from quill_derate.liberty import parse_file, write_file

    from made_up_build import CI, StandInKit, aged_path, write_build

    build = tmp_path / "build"
    # the build holds a cell that is not of the ci set, and it is not ranked
    lib = write_build(build, names=CI + ["sky130_fd_sc_hd__a221oi_1"], levels=(17.2, 34.3, 51.5))
    monkeypatch.setattr(cli, "Kit", StandInKit)
    assert cli.main(["age", "--build", str(build)]) == 0
    root = parse_file(aged_path(lib, 34.3)).root
    root.children = [child for child in root.children if getattr(child, "args", None) != [CI[1]]]
    write_file(root, aged_path(lib, 34.3))
    capsys.readouterr()

    (tmp_path / "pending").write_text(f"{CI[2]}:*@aged_* another cell\n")
    assert made_up_rank(tmp_path, monkeypatch, "--set", "ci", "--pending", str(tmp_path / "pending")) == 2
    captured = capsys.readouterr()
    assert f"{aged_path(lib, 34.3)} lacks {CI[1]} of the cells to rank" in captured.err
    assert captured.out == ""
    assert sorted(path.name for path in tmp_path.iterdir()) == ["build", "pending"]
    (tmp_path / "pending").unlink()

    # the levels are the run's, and --levels chooses among them
    assert made_up_rank(tmp_path, monkeypatch, "--set", "ci", "--levels", "8.6") == 2
    assert "wrote no library at 8.6 mV" in capsys.readouterr().err
    assert made_up_rank(tmp_path, monkeypatch, "--set", "ci", "--levels", "51.5", "25.8") == 0
    assert sorted(path.name for path in tmp_path.iterdir()) == ["build", "ranking-ci.png", "ranking.md"]
    text = (tmp_path / "ranking.md").read_text()
    assert "### 25.8 mV" in text and "### 51.5 mV" in text and "### 34.3 mV" not in text
    assert all(text.count(f"| {name} |") == 2 for name in CI) and "a221oi_1" not in text


def leave_out(path, name):
    from quill_derate.liberty import parse_file, write_file

    root = parse_file(path).root
    root.children = [child for child in root.children if getattr(child, "args", None) != [name]]
    write_file(root, path)


def test_rank_names_a_listed_cell_that_an_aged_library_leaves_out(tmp_path, monkeypatch, capsys):
    from quill_derate import cli

    from made_up_build import CI, StandInKit, aged_path, write_build

    build = tmp_path / "build"
    lib = write_build(build, levels=(17.2, 34.3, 51.5))
    monkeypatch.setattr(cli, "Kit", StandInKit)
    assert cli.main(["age", "--build", str(build)]) == 0
    leave_out(aged_path(lib, 34.3), CI[1])
    with (build / "omitted.txt").open("a") as omitted:
        omitted.write(f"{CI[1]} A-Y/B@aged_bti_34p3mV no model of vector 00 meets the %aging bound\n")
    (tmp_path / "pending").write_text(f"{CI[1]}:*@aged_bti_34p3mV left out of the aged library\n")
    capsys.readouterr()

    assert made_up_rank(tmp_path, monkeypatch, "--set", "ci", "--pending", str(tmp_path / "pending")) == 0
    out = capsys.readouterr().out
    assert f"{CI[1]} not ranked at 34.3 mV: left out of the aged library (listed)" in out
    report = (tmp_path / "ranking.md").read_text()
    assert f"| 34.3 | {CI[1]} | no model of vector 00 meets the %aging bound |" in report
    # ranked at three of the four levels, and named once in the table of cells left out
    assert report.count(f"| {CI[1]} |") == 4 and (tmp_path / "ranking-ci.png").is_file()


def test_run_ranking_without_a_level_left_states_why(tmp_path, monkeypatch):
    from quill_derate import cli, flow

    from made_up_build import CI, StandInKit, aged_path, write_build

    build = tmp_path / "build"
    lib = write_build(build, levels=(17.2, 34.3, 51.5))
    monkeypatch.setattr(cli, "Kit", StandInKit)
    assert cli.main(["age", "--build", str(build)]) == 0
    levels = flow.run_levels(build)
    with (build / "omitted.txt").open("a") as omitted:
        for level in levels:
            leave_out(aged_path(lib, level), INVERTER)
            omitted.write(f"{INVERTER} A-Y/always@aged_{corner_name(level)} no model of vector 0 meets the bound\n")
    (tmp_path / "pending").write_text(f"{INVERTER}:*@aged_* the inverter's aged model\n")
    lines = []
    run = flow.Flow(build, StandInKit(), workers=1, log=lines.append)

    entry = flow.rank_cells(run, levels, tmp_path / "pending")
    assert list(entry) == ["17.2", "25.8", "34.3", "51.5"]
    assert entry["51.5"]["not_ranked"].startswith(f"no ranking at 51.5 mV, because the aged library leaves out "
                                                  f"{INVERTER} (listed)")
    assert entry["51.5"]["left_out"] == {INVERTER: ["no model of vector 0 meets the bound"]}
    assert f"ranking: no level is ranked, because every aged library leaves out {INVERTER} (listed)" in lines
    assert f"ranking: {INVERTER} not ranked at 17.2 mV: left out of the aged library (listed)" in lines

    # unlisted, the run's ranking fails
    (tmp_path / "pending").write_text(f"{CI[1]}:*@aged_* another cell\n")
    with pytest.raises(flow.FlowError, match=f"ranking: .* lacks {INVERTER} of the cells to rank"):
        flow.rank_cells(run, levels, tmp_path / "pending")
