import re
from pathlib import Path

ROOT = Path(__file__).parent.parent
TABLE = ROOT / "doc" / "design_review.rst"
COLUMNS = ["Failing case", "Severity", "Fix or reason for none", "Covered by"]
SEVERITIES = {"serious", "moderate", "minor"}
LABELS = (
    [f"O{n}" for n in range(1, 6)]
    + ["Unranked, discharged source", "Unranked, one vector per timing group"]
    + [f"L{n}" for n in range(1, 6)] + [f"B{n}" for n in range(1, 6)]
    + ["Second review, case 1", "Second review, case 2"]
    + [f"R{n}" for n in range(1, 6)] + [f"S{n}" for n in range(1, 6)] + [f"R{n}" for n in range(6, 9)]
    + [f"T{n}" for n in range(1, 6)]
    + [f"V{n}" for n in range(1, 6)] + [f"W{n}" for n in range(1, 5)]
    + [f"X{n}" for n in range(1, 12)]
    + [f"Y{n}" for n in range(1, 9)] + [f"Z{n}" for n in range(1, 6)]
    + [f"P{n}" for n in range(1, 5)] + [f"Q{n}" for n in range(1, 6)] + ["U1", "U2"]
)


def rows(text: str) -> list:
    """Cells of a list-table, one list a row."""
    found = []
    for line in text.splitlines():
        if line.startswith("   * - "):
            found.append([line[len("   * - "):]])
        elif line.startswith("     - ") and found:
            found[-1].append(line[len("     - "):])
        elif line.startswith("       ") and found:
            found[-1][-1] += " " + line.strip()
    return found


def pending_keys() -> set:
    lines = (ROOT / "signoff" / "pending").read_text().splitlines()
    return {line.split()[0] for line in lines if line.strip()}


def test_every_finding_has_a_row():
    table = rows(TABLE.read_text())
    assert table[0] == COLUMNS
    labels = []
    for cells in table[1:]:
        assert len(cells) == 4, cells[0][:40]
        label = re.match(r"\*\*(.+?)\.\*\* ", cells[0])
        assert label, cells[0][:40]
        labels.append(label.group(1))
        assert cells[1] in SEVERITIES, label.group(1)
        assert cells[2].strip() and cells[3].strip(), label.group(1)
    assert labels == LABELS


def test_cited_tests_and_pending_rows_exist():
    text = TABLE.read_text()
    for path, name in re.findall(r"``(tests/[\w/]+\.py)::(\w+)``", text):
        assert re.search(rf"^def {name}\(", (ROOT / path).read_text(), re.MULTILINE), f"{path}::{name}"
    keys = pending_keys()
    for key in re.findall(r"``(quill:[\w:.-]+)``", text):
        assert key in keys, key
