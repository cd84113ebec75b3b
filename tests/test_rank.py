import pytest

from quill_derate.rank import (MATCHES, OVERESTIMATES, UNDERESTIMATES, RankError, histogram_png, rank_files,
                               table_markdown)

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


def library_text(cells, aged, dropped=()):
    text = 'library (test) {\n'
    for name, arcs in cells.items():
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


def write(tmp_path, cells, levels=(51.5,), dropped=()):
    fresh = tmp_path / "fresh.lib"
    fresh.write_text(library_text(cells, aged=False))
    aged = {}
    for level in levels:
        aged[level] = tmp_path / f"aged_{level:g}.lib"
        aged[level].write_text(library_text(cells, aged=True, dropped=dropped))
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

    # a cell to rank that an aged library lacks fails, naming the cell and the file
    text = aged[34.3].read_text()
    # the last cell goes, and the library's closing brace stays
    aged[34.3].write_text(text[:text.index(f'  cell ("{NOR}")')] + "}\n")
    with pytest.raises(RankError, match=f"aged_34.3.lib lacks {NOR} of the cells to rank"):
        rank_files(fresh, aged, {INVERTER: SELECTION, NOR: SELECTION})
    assert rank_files(fresh, aged, {INVERTER: SELECTION, NAND: SELECTION}).at(34.3).cell(NAND).rank == 1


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
    assert "unknown cell set 'nosuchset'; cells.toml has the sets ci, full" in captured.err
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

    assert made_up_rank(tmp_path, monkeypatch, "--set", "ci") == 2
    captured = capsys.readouterr()
    assert f"{aged_path(lib, 34.3)} lacks {CI[1]} of the cells to rank" in captured.err
    assert captured.out == ""
    assert sorted(path.name for path in tmp_path.iterdir()) == ["build"]

    # the levels are the run's, and --levels chooses among them
    assert made_up_rank(tmp_path, monkeypatch, "--set", "ci", "--levels", "8.6") == 2
    assert "wrote no library at 8.6 mV" in capsys.readouterr().err
    assert made_up_rank(tmp_path, monkeypatch, "--set", "ci", "--levels", "51.5", "25.8") == 0
    assert sorted(path.name for path in tmp_path.iterdir()) == ["build", "ranking-ci.png", "ranking.md"]
    text = (tmp_path / "ranking.md").read_text()
    assert "### 25.8 mV" in text and "### 51.5 mV" in text and "### 34.3 mV" not in text
    assert all(text.count(f"| {name} |") == 2 for name in CI) and "a221oi_1" not in text
