import pytest

from quill_derate import worst
from quill_derate.liberty import parse_text, write_text

SLEWS = [0.01, 0.02, 0.05, 0.1, 0.2, 0.5, 1.0]
LOADS = [0.0005, 0.001, 0.002, 0.005, 0.01, 0.02, 0.05]
SELECTION = {"nand2": (SLEWS[0::2], LOADS[0::2])}
INDEX = f'index_1 ("{", ".join(map(str, SLEWS))}") ; index_2 ("{", ".join(map(str, LOADS))}") ;'


def rows(base, step=0.0):
    """Entries that all differ, plus a constant step everywhere."""
    return [[base + 0.01 * i + 0.001 * j + step for j in range(len(LOADS))] for i in range(len(SLEWS))]


def table(kind, values):
    text = ", ".join('"' + ", ".join(f"{value:.7g}" for value in row) + '"' for row in values)
    return f"{kind} (qd_del_7_7) {{ {INDEX} values ({text}) ; }}\n"


def cell(name, rise_step=0.0, fall_step=0.0, groups=("A", "B"), area="3.75", fall_base=0.04):
    timings = ""
    for related in groups:
        side = "B" if related == "A" else "A"
        timings += (f'timing () {{ related_pin : "{related}" ; timing_sense : negative_unate ; '
                    f'when : "{side}" ;\n'
                    + table("cell_rise", rows(0.05, rise_step)) + table("cell_fall", rows(fall_base, fall_step))
                    + table("rise_transition", rows(0.03, 2 * rise_step))
                    + table("fall_transition", rows(0.02, 2 * fall_step)) + "}\n")
    return (f'cell ("{name}") {{ area : {area} ;\n pin ("A") {{ direction : input ; }}\n'
            f' pin ("B") {{ direction : input ; }}\n pin ("Y") {{ direction : output ; function : "!(A&B)" ;\n'
            f'{timings} }}\n}}\n')


def library(name, cells):
    return parse_text(f"library ({name}) {{\n" + "".join(cells) + "}\n").root


def vectors_library(steps, lacking=None):
    """steps: bits -> (rise step, fall step) in ns; lacking: a vector without the B timing group."""
    return library("v", [cell(f"nand2__v{bits}", *steps[bits], groups=("A",) if bits == lacking else ("A", "B"))
                         for bits in ("00", "01", "10", "11")])


FRESH = library("fresh", [cell("nand2")])


def picks(steps, **options):
    selection = worst.choose(FRESH, vectors_library(steps, **options), SELECTION, 51.5)
    return {(choice.label, choice.edge): choice.vector for choice in selection.choices}, selection


def test_unequal_vectors_pick_the_largest_in_both_orders():
    chosen, _ = picks({"00": (0.002, 0.0), "01": (0.001, 0.003), "10": (0.0, 0.0), "11": (0.0, 0.0)})
    assert chosen[("A-Y/B", "cell_rise")] == "00" and chosen[("A-Y/B", "cell_fall")] == "01"

    chosen, _ = picks({"00": (0.001, 0.003), "01": (0.002, 0.0), "10": (0.0, 0.0), "11": (0.0, 0.0)})
    assert chosen[("A-Y/B", "cell_rise")] == "01" and chosen[("A-Y/B", "cell_fall")] == "00"


def test_a_tie_goes_to_the_lower_vector_index():
    chosen, _ = picks({"00": (0.0, 0.0), "01": (0.002, 0.0), "10": (0.002, 0.0), "11": (0.0, 0.0)})
    assert chosen[("A-Y/B", "cell_rise")] == "01"
    # every vector at zero ties, so the lowest index wins
    assert chosen[("A-Y/B", "cell_fall")] == "00"


def test_a_negative_shift_loses_to_no_shift():
    chosen, selection = picks({"00": (-0.001, -0.002), "01": (0.0, -0.001), "10": (-0.003, 0.0),
                               "11": (-0.001, -0.001)})
    assert chosen[("A-Y/B", "cell_rise")] == "01" and chosen[("A-Y/B", "cell_fall")] == "10"
    rise = next(choice for choice in selection.choices if choice.edge == "cell_rise")
    assert rise.aging_pct == 0.0 and rise.agings["10"] < rise.agings["00"] < 0


def test_aging_by_hand_over_the_selection_grid():
    _, selection = picks({"00": (0.002, 0.0), "01": (0.0, 0.0), "10": (0.0, 0.0), "11": (0.0, 0.0)})
    rise = next(choice for choice in selection.choices if choice.edge == "cell_rise")
    # fresh at rows 0, 2, 4, 6 and columns 0, 2, 4, 6: 16 x 0.05 + 0.01 x 4 x 12 + 0.001 x 4 x 12 = 1.328 ns
    assert rise.aging_pct == pytest.approx(100 * 16 * 0.002 / 1.328, rel=1e-6)


def test_a_vector_lacking_a_timing_group_leaves_the_cell_out_whole():
    steps = {"00": (0.002, 0.0), "01": (0.0, 0.0), "10": (0.0, 0.0), "11": (0.0, 0.0)}
    vectors = vectors_library(steps, lacking="10")
    selection = worst.choose(FRESH, vectors, SELECTION, 51.5)
    assert [entry[:2] for entry in selection.omitted] == [("nand2", "B-Y/A")]
    assert {choice.label for choice in selection.choices} == {"A-Y/B"}
    assert selection.cells_left_out() == ["nand2"]

    root = worst.aged_root(FRESH, vectors, selection, "aged", "note")
    assert root.group("cell", "nand2") is None


def test_aged_tables_left_out_by_the_run_leave_the_cell_out_whole():
    vectors = vectors_library({"00": (0.002, 0.0), "01": (0.0, 0.0), "10": (0.0, 0.0), "11": (0.0, 0.0)})
    selection = worst.choose(FRESH, vectors, SELECTION, 51.5, left_out={("nand2", "A-Y/B"): "aging refinement: cap"})
    assert selection.omitted == [("nand2", "A-Y/B", "aging refinement: cap")]
    assert {choice.label for choice in selection.choices} == {"B-Y/A"}
    assert worst.aged_root(FRESH, vectors, selection, "aged", "note").group("cell", "nand2") is None


def test_a_group_that_the_fresh_library_left_out_leaves_the_cell_out_whole():
    vectors = vectors_library({"00": (0.002, 0.0), "01": (0.0, 0.0), "10": (0.0, 0.0), "11": (0.0, 0.0)})
    selection = worst.choose(FRESH, vectors, SELECTION, 51.5, {("nand2", "C-Y/always"): "fresh refinement: cap"})
    assert selection.omitted == [("nand2", "C-Y/always", "fresh refinement: cap")]
    assert worst.aged_root(FRESH, vectors, selection, "aged", "note").group("cell", "nand2") is None
    kept = worst.choose(FRESH, vectors, SELECTION, 51.5, {("nor2", "C-Y/always"): "fresh refinement: cap"})
    assert not kept.omitted and worst.aged_root(FRESH, vectors, kept, "aged", "note").group("cell", "nand2")


def test_aged_library_takes_each_edge_from_its_vector():
    steps = {"00": (0.002, 0.0), "01": (0.001, 0.003), "10": (0.0, 0.0), "11": (0.0, 0.0)}
    vectors = vectors_library(steps)
    selection = worst.choose(FRESH, vectors, SELECTION, 51.5)
    root = worst.aged_root(FRESH, vectors, selection, "aged_51p5mV", "tables from the worst vectors")

    assert root.args == ["aged_51p5mV"] and root.attr("comment") == "tables from the worst vectors"
    aged = root.group("cell", "nand2")
    assert aged.attr("area") == FRESH.group("cell", "nand2").attr("area")
    timing = aged.group("pin", "Y").groups("timing")[0]
    source = {bits: vectors.group("cell", f"nand2__v{bits}").group("pin", "Y").groups("timing")[0]
              for bits in ("00", "01")}
    assert timing.group("cell_rise").matrix() == source["00"].group("cell_rise").matrix()
    assert timing.group("rise_transition").matrix() == source["00"].group("rise_transition").matrix()
    assert timing.group("cell_fall").matrix() == source["01"].group("cell_fall").matrix()
    assert timing.group("fall_transition").matrix() == source["01"].group("fall_transition").matrix()
    assert timing.attr("comment").startswith("worst vectors at 51.5 mV by %aging over the selection grid: "
                                             "cell_rise v00 +2.409639 %, cell_fall v01 +")
    # the written text reads back
    assert parse_text(write_text(root)).root.group("cell", "nand2") is not None


def test_grids_must_agree_and_hold_the_selection():
    vectors = vectors_library({bits: (0.0, 0.0) for bits in ("00", "01", "10", "11")})
    with pytest.raises(worst.WorstError, match="lacks the selection value"):
        worst.choose(FRESH, vectors, {"nand2": ([0.011] + SLEWS[2::2], LOADS[0::2])}, 51.5)
    other = parse_text(write_text(vectors).replace("0.2, 0.5, 1", "0.2, 0.6, 1", 1)).root
    with pytest.raises(worst.WorstError, match="grid differs"):
        worst.choose(FRESH, other, SELECTION, 51.5)


def test_a_fresh_sum_that_is_not_positive_fails():
    # every selection entry of cell_fall at -0.2 + up to 0.066 ns
    fresh = library("fresh", [cell("nand2", fall_base=-0.2)])
    vectors = vectors_library({bits: (0.0, 0.0) for bits in ("00", "01", "10", "11")})
    with pytest.raises(worst.WorstError, match="not positive"):
        worst.choose(fresh, vectors, SELECTION, 51.5)


def test_no_vector_to_choose_from_fails():
    with pytest.raises(worst.WorstError):
        worst.worst_vector({})


class StandInKit:
    """The kit's library name and the cell's grid, as write_aged reads them."""

    class Cell:
        slews, loads = SLEWS, LOADS

    def liberty(self):
        return library("kitlib", [])

    def cell(self, name):
        return self.Cell()


def test_written_aged_library_passes_the_check_written_apart(tmp_path):
    from quill_derate import worst_check

    steps = {"00": (0.002, 0.0), "01": (0.001, 0.003), "10": (0.0, 0.003), "11": (0.0, 0.0)}
    lib = tmp_path / "lib"
    (lib / "fresh").mkdir(parents=True)
    (lib / "vectors").mkdir()
    (lib / "fresh" / "tt.lib").write_text(write_text(library("kitlib", [cell("nand2")])))
    vectors = vectors_library(steps)
    vectors.args = ["kitlib_vectors_bti_51p5mV"]
    (lib / "vectors" / "bti_51p5mV.lib").write_text(write_text(vectors))

    (path, selection), = worst.write_aged(tmp_path, StandInKit(), [51.5], lambda level: f"aged at {level:g} mV")
    assert path == lib / "aged" / "kitlib_bti_51p5mV.lib"
    # v01 and v10 tie on the fall, so v01 takes it
    assert [choice.vector for choice in selection.choices] == ["00", "01", "00", "01"]
    result = worst_check.check(lib / "fresh" / "tt.lib", lib / "vectors", lib / "aged", SELECTION, ["51p5mV"])
    assert result.passed, result.problems
    assert result.edges == 4


def test_a_missing_variant_fails():
    vectors = vectors_library({bits: (0.0, 0.0) for bits in ("00", "01", "10", "11")})
    vectors.children = [child for child in vectors.children if getattr(child, "args", None) != ["nand2__v10"]]
    with pytest.raises(worst.WorstError, match="no variant for vector 10"):
        worst.choose(FRESH, vectors, SELECTION, 51.5)


def test_a_variant_without_its_transition_table_fails():
    vectors = vectors_library({bits: (0.0, 0.0) for bits in ("00", "01", "10", "11")})
    timing = vectors.group("cell", "nand2__v11").group("pin", "Y").groups("timing")[0]
    timing.children = [child for child in timing.children if getattr(child, "kind", None) != "fall_transition"]
    with pytest.raises(worst.WorstError, match="vector 11 at 51.5 mV: no fall_transition table"):
        worst.choose(FRESH, vectors, SELECTION, 51.5)
