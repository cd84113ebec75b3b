import pytest

from quill_derate.checks import CheckError, aged_edge

TIMING = """      timing () {{
        related_pin : "A" ;
        when : "{when}" ;
        cell_rise (t) {{
          index_1 ("0.01, 1.5") ; index_2 ("0.0005, 0.18") ;
          values ("0.017, {rise}", "0.24, 2.0") ;
        }}
        cell_fall (t) {{
          index_1 ("0.01, 1.5") ; index_2 ("0.0005, 0.18") ;
          values ("0.010, {fall}", "-0.06, 1.1") ;
        }}
      }}
"""
CELL = """  cell ("{name}") {{
    pin ("Y") {{
      direction : output ;
{timings}    }}
  }}
"""
FRESH = "sky130_fd_sc_hd__xnor2_1"
VECTOR = "sky130_fd_sc_hd__xnor2_1__v00"


def library(path, cells):
    text = "".join(CELL.format(name=name, timings="".join(TIMING.format(**timing) for timing in timings))
                   for name, timings in cells)
    path.write_text("library (x) {\n" + text + "}\n")
    return path


def pair(tmp_path, rise_after, fall_after, aged_name=VECTOR, when="!B"):
    # the other timing group of pin A carries a shift of the wrong sense, so reading it would fail the check
    other = dict(when="B", rise=1.30, fall=0.70)
    fresh = library(tmp_path / "fresh.lib", [(FRESH, [dict(when="B", rise=1.35, fall=0.59),
                                                      dict(when="!B", rise=1.35, fall=0.59)])])
    aged = library(tmp_path / "aged.lib", [(aged_name, [other, dict(when=when, rise=rise_after, fall=fall_after)])])
    return fresh, aged


def test_pmos_shift_passes(tmp_path):
    result = aged_edge(*pair(tmp_path, 1.45, 0.585))
    assert result.rise_shift == pytest.approx(0.10) and result.fall_shift == pytest.approx(-0.005)
    assert (result.slew, result.load) == (0.01, 0.18)
    assert result.passed


@pytest.mark.parametrize("rise,fall,passed", [
    (1.36, 0.5801, True),    # rise +10 ps against fall -9.9 ps
    (1.36, 0.5799, False),   # fall -10.1 ps, just past the rise
    (1.3601, 0.58, True),    # rise +10.1 ps against fall -10 ps
    (1.3599, 0.58, False),   # rise +9.9 ps, just under the fall
])
def test_rise_must_outgrow_the_fall_in_magnitude(tmp_path, rise, fall, passed):
    result = aged_edge(*pair(tmp_path, rise, fall))
    assert result.passed is passed, result


def test_nmos_shift_fails(tmp_path):
    # a shifted NMOS: the fall speeds up by more than the rise slows
    assert not aged_edge(*pair(tmp_path, 1.352, 0.55)).passed


def test_no_shift_fails(tmp_path):
    assert not aged_edge(*pair(tmp_path, 1.35, 0.59)).passed


def test_missing_variant_fails(tmp_path):
    with pytest.raises(CheckError, match="not in the library"):
        aged_edge(*pair(tmp_path, 1.45, 0.58, aged_name="sky130_fd_sc_hd__xnor2_1__v11"))


def test_missing_timing_group_fails(tmp_path):
    with pytest.raises(CheckError, match="has 0 timing groups from A to Y when !B"):
        aged_edge(*pair(tmp_path, 1.45, 0.58, when="A"))


def test_garbled_library_fails(tmp_path):
    fresh, aged = pair(tmp_path, 1.45, 0.58)
    aged.write_text(aged.read_text().replace("0.24, 2.0", "0.24, x"))
    with pytest.raises(CheckError):
        aged_edge(fresh, aged)
    with pytest.raises(CheckError):
        aged_edge(fresh, tmp_path / "absent.lib")


def test_omitted_groups_must_be_pending(tmp_path):
    from quill_derate.checks import unlisted_omissions
    omitted = tmp_path / "omitted.txt"
    pending = tmp_path / "pending"
    omitted.write_text("sky130_fd_sc_hd__nor2_8 A-Y/!B 1 failed points, first at slew 1.5 ns, load 0.43 pF: d2\n")
    pending.write_text("quill:step:cache not built\n")
    assert unlisted_omissions(omitted, pending) == [
        ("sky130_fd_sc_hd__nor2_8:A-Y/!B", "1 failed points, first at slew 1.5 ns, load 0.43 pF: d2")]
    pending.write_text("sky130_fd_sc_hd__nor2_8:A-Y/!B d2 fails at slew 1.5 ns\n")
    assert unlisted_omissions(omitted, pending) == []
    omitted.write_text("")
    assert unlisted_omissions(omitted, pending) == []


def test_omitted_check_fails_on_missing_or_garbled_input(tmp_path):
    from quill_derate.checks import unlisted_omissions
    omitted = tmp_path / "omitted.txt"
    pending = tmp_path / "pending"
    pending.write_text("quill:step:cache not built\n")
    with pytest.raises(CheckError, match="missing"):
        unlisted_omissions(omitted, pending)
    omitted.write_text("garbled\n")
    with pytest.raises(CheckError, match="cannot read"):
        unlisted_omissions(omitted, pending)
    omitted.write_text("")
    pending.write_text("quill:step:cache\n")
    with pytest.raises(CheckError, match="no reason"):
        unlisted_omissions(omitted, pending)
    with pytest.raises(CheckError, match="missing"):
        unlisted_omissions(omitted, tmp_path / "absent")


# pending rows with wildcards
INV = "sky130_fd_sc_hd__inv_1"
NOR = "sky130_fd_sc_hd__nor2_8"


@pytest.mark.parametrize("key,found", [
    (f"{INV}:A-Y/always@aged_bti_51p5mV", True),
    (f"{INV}:B-Y/always@aged_bti_25p8mV", True),
    # another cell whose name starts alike, and the same arc of the vector library
    (f"{INV}2:A-Y/always@aged_bti_51p5mV", False),
    (f"{INV}:A-Y/always@bti_51p5mV", False),
])
def test_a_wildcard_row_covers_the_keys_it_matches(key, found):
    from quill_derate.checks import listed
    assert listed(key, {f"{INV}:*@aged_*", "quill:step:path"}) is found


@pytest.mark.parametrize("key", [
    f"{NOR}:A-Y/!B@aged_bti_51p5mV",   # the exact row's key with a corner after it
    f"{NOR}:A-Y/!",                     # one character short
    f"{NOR}:A-Y/!b",                    # another case
    f" {NOR}:A-Y/!B",
])
def test_a_key_just_off_an_exact_row_is_not_listed(key):
    from quill_derate.checks import listed
    keys = {f"{NOR}:A-Y/!B"}
    assert listed(f"{NOR}:A-Y/!B", keys)
    assert not listed(key, keys)


def test_a_wildcard_row_lists_only_the_omissions_it_matches(tmp_path):
    from quill_derate.checks import unlisted_omissions
    omitted = tmp_path / "omitted.txt"
    pending = tmp_path / "pending"
    omitted.write_text(f"{NOR} A-Y/!B@aged_bti_51p5mV vector 01 was left without this timing group\n"
                       f"{NOR} A-Y/!B 1 failed points, first at slew 1.5 ns, load 0.43 pF: d2\n"
                       f"{INV} A-Y/always@aged_bti_34p3mV vector 1 was left without this timing group\n")
    pending.write_text(f"{NOR}:*@aged_* nor2_8 is dropped from the aged libraries\n")
    assert unlisted_omissions(omitted, pending) == [
        (f"{NOR}:A-Y/!B", "1 failed points, first at slew 1.5 ns, load 0.43 pF: d2"),
        (f"{INV}:A-Y/always@aged_bti_34p3mV", "vector 1 was left without this timing group")]


@pytest.mark.parametrize("first", [INV, NOR])
@pytest.mark.parametrize("unlisted_first", [True, False])
def test_a_cell_with_an_unlisted_line_is_not_listed_absent(tmp_path, first, unlisted_first):
    from quill_derate.checks import listed_absent
    lines = {INV: [f"{INV} A-Y/always@aged_bti_51p5mV vector 1 was left without it\n",
                   f"{INV} A-Y/always@aged_bti_34p3mV vector 1 was left without it\n"],
             NOR: [f"{NOR} A-Y/!B@aged_bti_51p5mV vector 01 was left without it\n",
                   f"{NOR} B-Y/!A@aged_bti_51p5mV vector 10 was left without it\n"]}
    if not unlisted_first:
        lines[NOR].reverse()
    second = NOR if first == INV else INV
    (tmp_path / "omitted.txt").write_text("".join(lines[first] + lines[second]))
    # every inv_1 line is listed, and nor2_8's B-Y/!A is not
    (tmp_path / "pending").write_text(f"{INV}:*@aged_* dropped whole\n{NOR}:A-Y/!B@aged_bti_51p5mV dropped\n")
    assert listed_absent(tmp_path / "omitted.txt", tmp_path / "pending", "bti_51p5mV") == {
        INV: ["vector 1 was left without it"]}
    # at 34.3 mV nor2_8 has no line, so only inv_1 counts
    assert listed_absent(tmp_path / "omitted.txt", tmp_path / "pending", "bti_34p3mV") == {
        INV: ["vector 1 was left without it"]}


@pytest.mark.parametrize("line", [
    f"{NOR} A-Y/!B@aged_bti_51p5mV\n",
    f"{NOR} A-Y/!B@aged_bti_51p5mV  \n",
    f"{NOR}\n",
])
def test_a_garbled_omitted_line_fails_listed_absent(tmp_path, line):
    from quill_derate.checks import listed_absent
    (tmp_path / "omitted.txt").write_text(f"{INV} A-Y/always@aged_bti_51p5mV vector 1 was left without it\n" + line)
    (tmp_path / "pending").write_text(f"{INV}:*@aged_* dropped whole\n")
    with pytest.raises(CheckError, match="omitted.txt:2: cannot read"):
        listed_absent(tmp_path / "omitted.txt", tmp_path / "pending", "bti_51p5mV")
    with pytest.raises(CheckError, match="missing"):
        listed_absent(tmp_path / "absent.txt", tmp_path / "pending", "bti_51p5mV")
