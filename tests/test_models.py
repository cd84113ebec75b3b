import re
import shutil
from pathlib import Path

import pytest

from quill_derate import characterize as ch
from quill_derate.kit import Kit, KitError
from quill_derate.spice import runner
from quill_derate.spice.models import ModelError, section_lines

CASES = Path(__file__).parent / "cases" / "models"


def test_section_lines_in_order_with_includes_resolved():
    lines = section_lines(CASES / "library.spice", "tt").splitlines()
    assert lines == [".param mc_switch=0", ".param corner_factor=1",
                     f'.include "{CASES / "continuous" / "fet_tt.spice"}"',
                     f'.include "{CASES / "corners" / "tt.spice"}"']


def test_other_section_and_lines_outside_are_not_taken():
    lines = section_lines(CASES / "library.spice", "ss")
    assert lines == f'.param corner_factor=2\n.include "{CASES / "continuous" / "fet_ss.spice"}"'
    assert "outside" not in section_lines(CASES / "library.spice", "tt")


def test_relative_library_path_gives_absolute_includes(monkeypatch):
    monkeypatch.chdir(CASES.parent)
    include = section_lines(Path("models") / "library.spice", "tt").splitlines()[2]
    assert include == f'.include "{CASES / "continuous" / "fet_tt.spice"}"'


@pytest.mark.parametrize("name,section,message", [
    ("library.spice", "ff", r"library\.spice: no section 'ff'"),
    ("missing_include.spice", "tt", r"missing_include\.spice:5: the include continuous/absent\.spice does not exist"),
    ("nested.spice", "tt", r"nested\.spice:4: a nested '\.lib'"),
    ("unclosed.spice", "tt", r"unclosed\.spice: section 'tt' from line 2 has no '\.endl'"),
    ("other_card.spice", "tt", r"other_card\.spice:4: a line inside section 'tt' that is neither"),
    ("absent.spice", "tt", r"cannot read the model library .*absent\.spice"),
])
def test_bad_library_fails_with_file_and_line(name, section, message):
    with pytest.raises(ModelError, match=message):
        section_lines(CASES / name, section)


def test_kit_whose_section_is_broken_or_missing_fails(tmp_path):
    models = tmp_path / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    models.parent.mkdir(parents=True)
    shutil.copy(CASES / "library.spice", models)
    with pytest.raises(KitError, match=r"sky130\.lib\.spice:8: the include continuous/fet_tt\.spice does not exist"):
        Kit(pdk_root=str(tmp_path)).model_lines
    models.write_text("* no sections\n")
    with pytest.raises(KitError, match="no section 'tt'"):
        Kit(pdk_root=str(tmp_path)).model_lines


def test_kit_section_is_read_from_the_kit_file(kit):
    lines = kit.model_lines.splitlines()
    assert not [line for line in lines if line.lower().startswith(".lib")]
    includes = [line for line in lines if line.startswith(".include")]
    assert includes and all(Path(line.split('"')[1]).is_file() for line in includes)
    assert includes[0] == f'.include "{kit.models.parent / "continuous" / "parameters_fet_tt.spice"}"'


class LibraryKit(Kit):
    """The kit with the older model line, which reads the whole library file for one section."""

    @property
    def model_lines(self) -> str:
        return f'.lib "{self.models}" tt'


def printed(output: str) -> list:
    return [line for line in output.splitlines() if line.startswith("QD ")]


@pytest.mark.ngspice
def test_one_transient_is_equal_with_the_section_lines_and_with_lib(kit, tmp_path):
    cell = kit.cell("sky130_fd_sc_hd__inv_1")
    arcs = ch.cell_arcs(cell)
    netlist = tmp_path / "inv_1.sp"
    netlist.write_text(cell.subcircuit.text + "\n")
    session = ch.point_session("inv_1", cell.subcircuit.name, netlist, cell, arcs,
                               [(0, 0, cell.slews[2], cell.loads[2])], [ch.Variant("fresh")])
    old = session.deck(LibraryKit(pdk_root=str(kit.pdk_root)), kit.header())
    new = session.deck(kit, kit.header())
    assert re.search(r'^\.lib ".*sky130\.lib\.spice" tt$', old, re.MULTILINE)
    assert not re.search(r"^\.lib\b", new, re.MULTILINE | re.IGNORECASE)
    before = printed(runner.run(old, tmp_path / "lib"))
    after = printed(runner.run(new, tmp_path / "lines"))
    assert len(before) == 3 and before == after
