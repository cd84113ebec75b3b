import itertools

import pytest

from quill_derate.logic import (Arc, LogicError, derive_arcs, parse, vector_index, vectors,
                                when_text)

SUM = "(A&!B&!CIN) | (!A&B&!CIN) | (!A&!B&CIN) | (A&B&CIN)"
COUT = "(A&B) | (A&CIN) | (B&CIN)"


def table(function, pins):
    expression = parse(function)
    return [expression.evaluate(dict(zip(pins, bits)))
            for bits in itertools.product((0, 1), repeat=len(pins))]


def summary(arcs):
    return [(arc.related_pin, arc.when, arc.timing_sense) for arc in arcs]


# cells

def test_nor2_8():
    arcs = derive_arcs("(!A&!B)", ["A", "B"], "Y")
    assert summary(arcs) == [("A", "!B", "negative_unate"), ("B", "!A", "negative_unate")]
    assert arcs[0].side == {"B": 0}
    assert arcs[1].side == {"A": 0}
    assert all(arc.output == "Y" for arc in arcs)


def test_xnor2_1():
    arcs = derive_arcs("(!A&!B) | (A&B)", ["A", "B"], "Y")
    assert summary(arcs) == [
        ("A", "!B", "negative_unate"),
        ("A", "B", "positive_unate"),
        ("B", "!A", "negative_unate"),
        ("B", "A", "positive_unate"),
    ]


def test_inv_1():
    arcs = derive_arcs("(!A)", ["A"], "Y")
    assert arcs == [Arc("Y", "A", None, "negative_unate", {})]


def test_and2_2():
    arcs = derive_arcs("(A&B)", ["A", "B"], "X")
    assert summary(arcs) == [("A", "B", "positive_unate"), ("B", "A", "positive_unate")]


def test_mux2i_4():
    arcs = derive_arcs("(!A0&!S) | (!A1&S)", ["A0", "A1", "S"], "Y")
    assert summary(arcs) == [
        ("A0", "!A1&!S", "negative_unate"),
        ("A0", "A1&!S", "negative_unate"),
        ("A1", "!A0&S", "negative_unate"),
        ("A1", "A0&S", "negative_unate"),
        ("S", "!A0&A1", "negative_unate"),
        ("S", "A0&!A1", "positive_unate"),
    ]
    assert arcs[5].side == {"A0": 1, "A1": 0}
    assert list(arcs[0].side) == ["A1", "S"]


def test_fa_2_counts():
    inputs = ["A", "B", "CIN"]
    sums = derive_arcs(SUM, inputs, "SUM")
    carries = derive_arcs(COUT, inputs, "COUT")
    assert len(sums) == 12
    assert len(carries) == 6
    assert {arc.timing_sense for arc in carries} == {"positive_unate"}
    assert [arc.when for arc in carries if arc.related_pin == "CIN"] == ["!A&B", "A&!B"]
    assert [arc.when for arc in sums if arc.related_pin == "B"] == [
        "!A&!CIN", "!A&CIN", "A&!CIN", "A&CIN"]


def test_input_without_effect_gets_no_arc():
    arcs = derive_arcs("(A)", ["A", "B"], "X")
    assert summary(arcs) == [("A", "!B", "positive_unate"), ("A", "B", "positive_unate")]
    assert derive_arcs("1", ["A"], "HI") == []


def test_arc_is_frozen_and_hashable():
    arc = derive_arcs("(!A)", ["A"], "Y")[0]
    with pytest.raises(AttributeError):
        arc.when = "A"
    assert hash(arc) == hash(Arc("Y", "A", None, "negative_unate", {}))


def test_when_text():
    assert when_text({"A": 1, "B": 0, "C": 1}) == "A&!B&C"
    assert when_text({}) is None


# operator forms

@pytest.mark.parametrize("function, expected", [
    ("A*B", [False, False, False, True]),
    ("A B", [False, False, False, True]),
    ("A  !B", [False, False, True, False]),
    ("(A) (B)", [False, False, False, True]),
    ("A+B", [False, True, True, True]),
    ("A | B", [False, True, True, True]),
    ("A^B", [False, True, True, False]),
    ("!(A^B)", [True, False, False, True]),
    ("(A^B)'", [True, False, False, True]),
    ("A' & B", [False, True, False, False]),
    ("!!A & B''", [False, False, False, True]),
])
def test_operator_forms(function, expected):
    assert table(function, ["A", "B"]) == expected


def test_postfix_not():
    assert table("A'", ["A"]) == [True, False]


def test_constants():
    assert parse("0").evaluate({}) is False
    assert parse("1").evaluate({}) is True
    assert table("A & 1", ["A"]) == [False, True]
    assert table("A | 0", ["A"]) == [False, True]
    assert parse("1 | B").pins == {"B"}


def test_precedence():
    # A=1, B=0, C=0 tells A|(B&C) from (A|B)&C
    assert parse("A|B&C").evaluate({"A": 1, "B": 0, "C": 0}) is True
    assert table("A|B&C", ["A", "B", "C"]) == table("A|(B&C)", ["A", "B", "C"])
    assert table("A+B*C", ["A", "B", "C"]) == table("A+(B*C)", ["A", "B", "C"])

    # A=1, B=1, C=0 tells (A^B)&C from A^(B&C)
    assert parse("A^B&C").evaluate({"A": 1, "B": 1, "C": 0}) is False
    assert table("A^B&C", ["A", "B", "C"]) == table("(A^B)&C", ["A", "B", "C"])

    assert table("!A&B", ["A", "B"]) == table("(!A)&B", ["A", "B"])
    assert table("!A^B", ["A", "B"]) == table("(!A)^B", ["A", "B"])


def test_pins():
    assert parse(SUM).pins == {"A", "B", "CIN"}
    assert parse("(!A1_N&B1) | (A_2)").pins == {"A1_N", "B1", "A_2"}


# garbled input

@pytest.mark.parametrize("function", [
    "(A&B", "A&B)", "A&", "&A", "A|", "!", "A^", "()", "A$B", "A[0]", "1A", "2", "01",
    "A'B", "", "   ",
])
def test_garbled_function(function):
    with pytest.raises(LogicError) as caught:
        parse(function)
    assert repr(function) in str(caught.value)


def test_function_not_a_string():
    with pytest.raises(LogicError):
        parse(None)


def test_evaluate_missing_pin():
    with pytest.raises(LogicError, match="B"):
        parse("A&B").evaluate({"A": 1})


@pytest.mark.parametrize("value", [2, -1, 0.5, "1", None])
def test_evaluate_bad_value(value):
    with pytest.raises(LogicError, match="A"):
        parse("A").evaluate({"A": value})


def test_evaluate_takes_bool_and_extra_pins():
    assert parse("A&!B").evaluate({"A": True, "B": False, "C": 1}) is True


def test_pin_not_among_inputs():
    with pytest.raises(LogicError, match="CIN"):
        derive_arcs(COUT, ["A", "B"], "COUT")


def test_bad_inputs_and_output():
    with pytest.raises(LogicError, match="more than once"):
        derive_arcs("(A&B)", ["A", "B", "A"], "X")
    with pytest.raises(LogicError, match="also listed"):
        derive_arcs("(A&B)", ["A", "B"], "A")
    with pytest.raises(LogicError):
        derive_arcs("(A&B)", ["A", "B"], "")
    with pytest.raises(LogicError):
        derive_arcs("(A&B)", ["A", "B C"], "X")
    with pytest.raises(LogicError, match="A&"):
        derive_arcs("A&", ["A"], "X")


# vectors

def test_vectors_three_pins():
    assert vectors(["A", "B", "CIN"]) == ["000", "001", "010", "011",
                                          "100", "101", "110", "111"]
    assert vectors(["A"]) == ["0", "1"]
    assert [vector_index(bits) for bits in vectors(["A", "B", "C"])] == list(range(8))
    assert vector_index("100") == 4
    assert vector_index("001") == 1


def test_vectors_bad_pins():
    with pytest.raises(LogicError):
        vectors([])
    with pytest.raises(LogicError):
        vectors(["A", "A"])


@pytest.mark.parametrize("bits", ["", "012", "1 0", None])
def test_vector_index_garbled(bits):
    with pytest.raises(LogicError):
        vector_index(bits)


# arcs of the kit's own functions
FA_2 = [
    ("COUT", "A", "!B&CIN", "positive_unate"), ("COUT", "A", "B&!CIN", "positive_unate"),
    ("COUT", "B", "!A&CIN", "positive_unate"), ("COUT", "B", "A&!CIN", "positive_unate"),
    ("COUT", "CIN", "!A&B", "positive_unate"), ("COUT", "CIN", "A&!B", "positive_unate"),
    ("SUM", "A", "!B&!CIN", "positive_unate"), ("SUM", "A", "!B&CIN", "negative_unate"),
    ("SUM", "A", "B&!CIN", "negative_unate"), ("SUM", "A", "B&CIN", "positive_unate"),
    ("SUM", "B", "!A&!CIN", "positive_unate"), ("SUM", "B", "!A&CIN", "negative_unate"),
    ("SUM", "B", "A&!CIN", "negative_unate"), ("SUM", "B", "A&CIN", "positive_unate"),
    ("SUM", "CIN", "!A&!B", "positive_unate"), ("SUM", "CIN", "!A&B", "negative_unate"),
    ("SUM", "CIN", "A&!B", "negative_unate"), ("SUM", "CIN", "A&B", "positive_unate"),
]
MUX2I_4 = [
    ("Y", "A0", "!A1&!S", "negative_unate"), ("Y", "A0", "A1&!S", "negative_unate"),
    ("Y", "A1", "!A0&S", "negative_unate"), ("Y", "A1", "A0&S", "negative_unate"),
    ("Y", "S", "!A0&A1", "negative_unate"), ("Y", "S", "A0&!A1", "positive_unate"),
]


@pytest.mark.kit
@pytest.mark.parametrize("name, expected", [("sky130_fd_sc_hd__fa_2", FA_2), ("sky130_fd_sc_hd__mux2i_4", MUX2I_4)])
def test_arcs_from_the_kit_functions(kit, name, expected):
    from quill_derate.characterize import cell_arcs

    arcs = cell_arcs(kit.cell(name))
    assert [(arc.output, arc.related_pin, arc.when, arc.timing_sense) for arc in arcs] == expected
