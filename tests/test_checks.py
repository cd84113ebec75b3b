import pytest

from quill_derate.checks import CheckError, aged_edge

CELL = """  cell ("{name}") {{
    pin ("Y") {{
      direction : output ;
      timing () {{
        related_pin : "A" ;
        cell_rise (t) {{
          index_1 ("0.01, 1.5") ; index_2 ("0.0005, 0.18") ;
          values ("0.017, {rise}", "0.24, 2.0") ;
        }}
        cell_fall (t) {{
          index_1 ("0.01, 1.5") ; index_2 ("0.0005, 0.18") ;
          values ("0.010, {fall}", "-0.06, 1.1") ;
        }}
      }}
    }}
  }}
"""


def library(path, cells):
    path.write_text("library (x) {\n" + "".join(CELL.format(**cell) for cell in cells) + "}\n")
    return path


def pair(tmp_path, rise_after, fall_after, aged_name="sky130_fd_sc_hd__inv_1__v0"):
    fresh = library(tmp_path / "fresh.lib", [dict(name="sky130_fd_sc_hd__inv_1", rise=1.35, fall=0.59)])
    aged = library(tmp_path / "aged.lib", [dict(name=aged_name, rise=rise_after, fall=fall_after)])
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
        aged_edge(*pair(tmp_path, 1.45, 0.58, aged_name="sky130_fd_sc_hd__inv_1__v1"))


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
