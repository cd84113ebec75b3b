import math
from dataclasses import dataclass, field, replace

import pytest

from quill_derate.worst_check import WorstCheckError, check, label_key

LIBRARY = "sky130_fd_sc_hd__tt_025C_1v80"
CELL = "sky130_fd_sc_hd__nor2_1"
SLEWS = [0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64]
LOADS = [0.0005, 0.001, 0.002, 0.004, 0.008, 0.016, 0.032]
SELECTION = {CELL: (SLEWS[0::2], LOADS[0::2])}
SELECTED = range(0, 7, 2)
ARCS = {"A": "!B", "B": "!A"}
KINDS = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")

# 64ths added to a variant's delays at (slew, load) positions. Every value stays
# exact in binary, so equal shifts give exactly equal sums. Position (1, 1) lies off
# the selection grid, where the large shift of v11 must not count.
SHIFTS = {
    "00": {},
    "01": {"cell_rise": {(0, 0): 2}, "cell_fall": {(2, 2): 1}},
    "10": {"cell_rise": {(2, 2): 1}, "cell_fall": {(4, 4): 2}},
    "11": {"cell_rise": {(1, 1): 50, (0, 0): -1}, "cell_fall": {(1, 1): 50}},
}


@dataclass
class Case:
    shifts: dict = field(default_factory=lambda: SHIFTS)
    rise: str = "01"
    fall: str = "10"
    comments: dict = field(default_factory=dict)
    lacking: tuple = ()
    dropped: tuple = ()
    absent: bool = False
    area: str = "5.0048"
    offset: int = 0
    header: str = "delay_model : table_lookup ;"

    def rows(self, arc, kind, bits=None):
        shifts = self.shifts[bits].get(kind, {}) if bits else {}
        base = 7 * KINDS.index(kind) + 3 * list(ARCS).index(arc)
        if kind.startswith("cell_"):
            base += self.offset
        elif bits:
            # transitions differ by vector too, so a table taken from the wrong one shows
            shifts = {(3, 3): int(bits, 2) + 1}
        return [[(1 + row + 2 * column + base + shifts.get((row, column), 0)) / 64 for column in range(7)]
                for row in range(7)]

    def aging(self, arc, kind, bits):
        fresh, vector = self.rows(arc, kind), self.rows(arc, kind, bits)
        points = [(row, column) for row in SELECTED for column in SELECTED]
        shift = math.fsum(vector[row][column] - fresh[row][column] for row, column in points)
        return 100.0 * shift / math.fsum(fresh[row][column] for row, column in points)

    def timing(self, arc, vectors=None, comment=None):
        tables = "".join(table(kind, self.rows(arc, kind, vectors and vectors[kind])) for kind in KINDS)
        note = f'comment : "{comment}" ;\n' if comment else ""
        return (f'timing () {{\nrelated_pin : "{arc}" ;\ntiming_sense : negative_unate ;\n'
                f'when : "{ARCS[arc]}" ;\n{note}{tables}}}\n')

    def fresh(self):
        return cell(CELL, "".join(self.timing(arc) for arc in ARCS))

    def vectors(self):
        return "".join(
            cell(f"{CELL}__v{bits}", "".join(self.timing(arc, dict.fromkeys(KINDS, bits))
                                             for arc in ARCS if (bits, arc) not in self.lacking))
            for bits in SHIFTS)

    def aged(self):
        taken = {"cell_rise": self.rise, "rise_transition": self.rise,
                 "cell_fall": self.fall, "fall_transition": self.fall}
        groups = "".join(self.timing(arc, taken, self.comments.get(arc) or self.default_comment(arc))
                         for arc in ARCS if arc not in self.dropped)
        return cell(CELL, groups, self.area)

    def default_comment(self, arc):
        return ("worst vectors at 51.5 mV by %aging over the selection grid: "
                f"cell_rise v{self.rise} {self.aging(arc, 'cell_rise', self.rise):+.6f} %, "
                f"cell_fall v{self.fall} {self.aging(arc, 'cell_fall', self.fall):+.6f} %")

    def write(self, folder):
        for name in ("fresh", "vectors", "aged"):
            (folder / name).mkdir(parents=True)
        aged_name = f"{LIBRARY}_bti_51p5mV"
        (folder / "fresh" / "tt.lib").write_text(library(LIBRARY, self.fresh()))
        (folder / "vectors" / "bti_51p5mV.lib").write_text(library(f"{LIBRARY}_vectors_bti_51p5mV", self.vectors()))
        (folder / "aged" / f"{aged_name}.lib").write_text(library(aged_name, "" if self.absent else self.aged(),
                                                                  self.header))
        return folder / "fresh" / "tt.lib", folder / "vectors", folder / "aged"


def table(kind, rows):
    values = ", \\\n".join('"' + ", ".join(map(repr, row)) + '"' for row in rows)
    return (f'{kind} ("grid_7_7") {{\nindex_1 ("{", ".join(map(repr, SLEWS))}") ;\n'
            f'index_2 ("{", ".join(map(repr, LOADS))}") ;\nvalues ({values}) ;\n}}\n')


def cell(name, timing, area="5.0048"):
    return (f'cell ("{name}") {{\narea : {area} ;\n'
            'pin ("A") {\ndirection : input ;\ncapacitance : 0.0023 ;\n}\n'
            'pin ("B") {\ndirection : input ;\ncapacitance : 0.0024 ;\n}\n'
            f'pin ("Y") {{\ndirection : output ;\nfunction : "(!A&!B)" ;\n{timing}}}\n}}\n')


def library(name, cells, header="delay_model : table_lookup ;"):
    return f'library ("{name}") {{\n{header}\n{cells}}}\n'


def run(tmp_path, case, levels=("51p5mV",)):
    return check(*case.write(tmp_path), SELECTION, list(levels))


def test_worst_vectors_pass(tmp_path):
    result = run(tmp_path, Case())
    assert result.problems == []
    assert (result.levels, result.cells, result.timing_groups, result.edges) == (1, 1, 2, 4)


@pytest.mark.parametrize("worst,smaller", [("01", "10"), ("10", "01")])
def test_smaller_vector_fails(tmp_path, worst, smaller):
    shifts = dict(SHIFTS, **{worst: {"cell_rise": {(6, 6): 3}}, smaller: {"cell_rise": {(4, 2): 2}}})
    assert run(tmp_path / "worst", Case(shifts, rise=worst, fall="00")).passed

    result = run(tmp_path / "smaller", Case(shifts, rise=smaller, fall="00"))
    assert result.edges == 2
    assert any(f"cell_rise: worst is v{worst}" in problem and f"found v{smaller}" in problem
               for problem in result.problems), result.problems


@pytest.mark.parametrize("taken,passed", [("01", True), ("10", False)])
def test_tie_goes_to_lower_vector(tmp_path, taken, passed):
    shifts = dict(SHIFTS, **{"01": {"cell_fall": {(0, 6): 4}}, "10": {"cell_fall": {(6, 0): 4}}})
    case = Case(shifts, rise="00", fall=taken)
    assert case.aging("A", "cell_fall", "01") == case.aging("A", "cell_fall", "10") > 0
    assert run(tmp_path, case).passed is passed


def test_comment_naming_another_vector_fails(tmp_path):
    case = Case()
    comment = case.default_comment("A").replace("cell_rise v01", "cell_rise v10")
    result = run(tmp_path, replace(case, comments={"A": comment}))
    assert result.edges == 3
    assert any("comment names v10" in problem for problem in result.problems), result.problems


def test_missing_vector_library_raises(tmp_path):
    paths = Case().write(tmp_path)
    (paths[1] / "bti_51p5mV.lib").unlink()
    with pytest.raises(WorstCheckError, match="no level"):
        check(*paths, SELECTION, ["51p5mV"])


def test_truncated_vector_library_raises(tmp_path):
    paths = Case().write(tmp_path)
    vectors = paths[1] / "bti_51p5mV.lib"
    vectors.write_text(vectors.read_text()[:5000])
    with pytest.raises(WorstCheckError):
        check(*paths, SELECTION, ["51p5mV"])


@pytest.mark.parametrize("dropped, absent, passed", [((), False, False), (("B",), False, False),
                                                     ((), True, True)])
def test_a_group_lacking_from_a_variant_leaves_the_cell_out_whole(tmp_path, dropped, absent, passed):
    result = run(tmp_path, Case(lacking=(("11", "B"),), dropped=dropped, absent=absent))
    assert result.passed is passed, result.problems
    if passed:
        assert result.left_out == [(CELL, "v11 lacks Y from B when !A")]
    else:
        assert "kept in the aged library although v11 lacks Y from B when !A" in result.problems[0]


def test_a_cell_missing_without_a_reason_fails(tmp_path):
    result = run(tmp_path, Case(absent=True))
    assert result.problems == [f"51p5mV {CELL}: missing from the aged library"]


@pytest.mark.parametrize("absent, passed", [(True, True), (False, False)])
def test_aged_tables_left_out_by_the_run_leave_the_cell_out(tmp_path, absent, passed):
    result = check(*Case(absent=absent).write(tmp_path), SELECTION, ["51p5mV"], left_out={CELL: [("Y", "A", "!B")]})
    assert result.passed is passed, result.problems
    assert passed or "kept in the aged library although the run left out the aged tables of Y from A" in \
        result.problems[0]


@pytest.mark.parametrize("absent, passed", [(True, True), (False, False)])
def test_a_group_left_out_of_the_fresh_library_leaves_the_cell_out(tmp_path, absent, passed):
    result = check(*Case(absent=absent).write(tmp_path), SELECTION, ["51p5mV"], left_out={CELL: [("Y", "C", None)]})
    assert result.passed is passed, result.problems
    assert passed or "although the run left Y from C out of the fresh library" in result.problems[0]


@pytest.mark.parametrize("label, key", [("A-Y/!B", ("Y", "A", "!B")), ("CIN-COUT/always", ("COUT", "CIN", None))])
def test_label_key(label, key):
    assert label_key(label) == key


@pytest.mark.parametrize("label", ["A-Y", "AY/B", "-Y/B", "A-/B", "A-Y/"])
def test_a_garbled_label_fails(label):
    with pytest.raises(WorstCheckError):
        label_key(label)


def test_changed_attribute_fails(tmp_path):
    result = run(tmp_path, Case(area="5.1"))
    assert result.problems == ["51p5mV sky130_fd_sc_hd__nor2_1: area 5.0048 became 5.1"]


def test_fresh_delay_not_positive_raises(tmp_path):
    with pytest.raises(WorstCheckError, match="sum to"):
        run(tmp_path, Case(offset=-40))


def test_selection_off_the_grid_raises(tmp_path):
    paths = Case().write(tmp_path)
    with pytest.raises(WorstCheckError, match="not in the table's index"):
        check(*paths, {CELL: ([0.01, 0.04, 0.16, 0.5], LOADS[0::2])}, ["51p5mV"])


def test_a_level_the_run_wrote_must_be_there(tmp_path):
    result = run(tmp_path, Case(), levels=("51p5mV", "34p3mV"))
    assert result.problems == ["34p3mV: the build lacks the vector or the aged library of this level"]
    with pytest.raises(WorstCheckError, match="no level"):
        check(tmp_path / "fresh" / "tt.lib", tmp_path / "vectors", tmp_path / "aged", SELECTION, [])


def test_aged_header_must_equal_the_fresh_one(tmp_path):
    result = run(tmp_path, Case(header='delay_model : table_lookup ;\ntime_unit : "1ps" ;'))
    assert result.problems == ['51p5mV header: time_unit added']


def test_vector_library_of_another_level_fails(tmp_path):
    paths = Case().write(tmp_path)
    vectors = tmp_path / "vectors" / "bti_51p5mV.lib"
    vectors.write_text(vectors.read_text().replace("_vectors_bti_51p5mV", "_vectors_bti_34p3mV", 1))
    result = check(*paths, SELECTION, ["51p5mV"])
    assert any("names its library" in problem for problem in result.problems)


def test_a_second_table_of_one_kind_fails(tmp_path):
    paths = Case().write(tmp_path)
    aged = next((tmp_path / "aged").glob("*.lib"))
    text = aged.read_text()
    first = text.index("cell_rise (")
    end = text.index("}\n", first) + 2
    aged.write_text(text[:end] + text[first:end] + text[end:])
    result = check(*paths, SELECTION, ["51p5mV"])
    assert any("2 tables of this kind" in problem for problem in result.problems)


def test_summary_levels(tmp_path):
    """The check takes the levels of the run as age and rank do, from its summary."""
    from quill_derate.flow import FlowError, run_levels
    from quill_derate.worst_check import level_text

    summary = tmp_path / "summary.json"
    summary.write_text('{"levels_mv": [17.2, 34.3, 51.5]}')
    assert [level_text(level) for level in run_levels(tmp_path)] == ["17p2mV", "25p8mV", "34p3mV", "51p5mV"]
    summary.write_text('{"levels_mv": [51.5]}')
    assert [level_text(level) for level in run_levels(tmp_path)] == ["51p5mV"]
    summary.write_text('{"levels": [51.5]}')
    with pytest.raises(FlowError):
        run_levels(tmp_path)
    summary.unlink()
    with pytest.raises(FlowError):
        run_levels(tmp_path)
