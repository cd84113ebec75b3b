import math
from pathlib import Path

import pytest

from quill_derate import idvg
from quill_derate.spice.runner import OutputError

TARGET_A = 100e-9 * 1.0 / 0.15

GOOD = """\
QD P0 applied=0 vth=-0.9
QD P1 applied=0.0172 vth=-0.9172
QD P2 applied=0.0343 vth=-0.9343
QD P3 applied=0.0515 vth=-0.9515
QD END
"""


@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    return idvg.measure(folder=tmp_path_factory.mktemp("idvg"))


def crossing(path, target):
    rows = [[float(word) for word in line.split()] for line in path.read_text().splitlines() if line.strip()]
    for (v0, i0), (v1, i1) in zip(rows, rows[1:]):
        i0, i1 = abs(i0), abs(i1)
        if i0 < target <= i1:
            return v0 + (target - i0) * (v1 - v0) / (i1 - i0)
    raise AssertionError(f"{path} never reaches {target} A")


def aged(levels):
    return idvg.summarize(-0.9, {level: -0.9 - shift / 1000 for level, shift in levels})


# simulated shift

@pytest.mark.ngspice
def test_shift_equals_dvth(measured):
    assert [row["dvth_mv"] for row in measured["levels"]] == [17.2, 34.3, 51.5]
    magnitudes = [abs(measured["fresh_vth_v"])]
    for row in measured["levels"]:
        assert abs(row["shift_mv"] - row["dvth_mv"]) <= 1.0
        magnitudes.append(abs(row["vth_v"]))
    assert magnitudes == sorted(magnitudes) and len(set(magnitudes)) == len(magnitudes)
    idvg.check(measured)


@pytest.mark.ngspice
def test_aged_threshold_from_fresh_sweep(measured):
    folder = Path(measured["folder"])
    fresh = crossing(folder / "sweep_0.txt", TARGET_A)
    assert fresh < 0
    assert fresh == pytest.approx(measured["fresh_vth_v"], abs=5e-6)

    row = measured["levels"][2]
    assert row["dvth_mv"] == 51.5
    assert row["vth_v"] == pytest.approx(fresh - 0.0515, abs=1e-4)
    assert crossing(folder / "sweep_3.txt", TARGET_A) == pytest.approx(row["vth_v"], abs=5e-6)


# check limits

@pytest.mark.parametrize("error", [1.01, -1.01])
def test_check_fails_past_tolerance(error):
    with pytest.raises(idvg.IdVgError, match="beyond 1.0 mV"):
        idvg.check(aged([(17.2, 17.2 + error)]))


@pytest.mark.parametrize("error", [0.99, -0.99])
def test_check_passes_inside_tolerance(error):
    idvg.check(aged([(17.2, 17.2 + error)]))


def test_check_fails_when_magnitude_shrinks():
    with pytest.raises(idvg.IdVgError, match="does not grow"):
        idvg.check(aged([(17.2, -17.2)]))


@pytest.mark.parametrize("levels", [[(17.2, 17.6), (17.5, 17.3)], [(17.5, 17.3), (17.2, 17.6)]])
def test_check_fails_when_order_reverses(levels):
    with pytest.raises(idvg.IdVgError, match="does not grow"):
        idvg.check(aged(levels))


@pytest.mark.parametrize("levels", [[(17.2, 17.3), (17.5, 17.6)], [(17.5, 17.6), (17.2, 17.3)]])
def test_check_passes_growing_order(levels):
    idvg.check(aged(levels))


def test_check_fails_on_positive_fresh_threshold():
    with pytest.raises(idvg.IdVgError, match="not negative"):
        idvg.check(idvg.summarize(0.01, {17.2: -0.0072}))


@pytest.mark.parametrize("result", [
    {"fresh_vth_v": -0.9, "levels": []},
    {"levels": aged([(17.2, 17.2)])["levels"]},
    idvg.summarize(-0.9, {17.2: math.nan}),
])
def test_check_fails_on_incomplete_result(result):
    with pytest.raises(idvg.IdVgError):
        idvg.check(result)


# session output

def test_measure_reads_session(monkeypatch, tmp_path):
    monkeypatch.setattr(idvg, "deck", lambda levels: "")
    monkeypatch.setattr(idvg.runner, "run", lambda deck, folder, name, session=None: GOOD)
    result = idvg.measure(folder=tmp_path)
    assert result["fresh_vth_v"] == -0.9
    assert [round(row["shift_mv"], 6) for row in result["levels"]] == [17.2, 34.3, 51.5]


@pytest.mark.parametrize("text, error, message", [
    (GOOD.replace("QD P2 applied=0.0343 vth=-0.9343\n", ""), OutputError, "never printed"),
    (GOOD.replace("vth=-0.9343", "vth="), idvg.IdVgError, "failed to measure vth"),
    (GOOD.replace("vth=-0.9343", "vth=-0.93.43"), OutputError, "not a number"),
    (GOOD.replace("vth=-0.9343", "vth -0.9343"), OutputError, "cannot read"),
    (GOOD.replace("QD END\n", ""), OutputError, "end marker"),
    (GOOD.replace("applied=0.0343", "applied=0.0172"), idvg.IdVgError, "applied 17.2 mV"),
])
def test_measure_fails_on_bad_session(monkeypatch, tmp_path, text, error, message):
    monkeypatch.setattr(idvg, "deck", lambda levels: "")
    monkeypatch.setattr(idvg.runner, "run", lambda deck, folder, name, session=None: text)
    with pytest.raises(error, match=message):
        idvg.measure(folder=tmp_path)


# deck

def test_deck_needs_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(idvg.IdVgError, match="PDK_ROOT"):
        idvg.deck()


def test_deck_needs_models(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(idvg.IdVgError, match="nokit/sky130A/libs.tech/combined/sky130.lib.spice"):
        idvg.deck()


def test_deck_lists_levels_in_volts():
    text = idvg.deck()
    assert "foreach level 0 0.0172 0.0343 0.0515\n" in text
    assert "i(vd)=6.666667e-07" in text
    assert "$PDK_ROOT" not in text and "%(" not in text


@pytest.mark.parametrize("levels", [(), (0.0,), (-17.2,), (17.2, 17.2)])
def test_deck_rejects_bad_levels(levels):
    with pytest.raises(idvg.IdVgError):
        idvg.deck(levels)


def test_deck_takes_small_level():
    assert "foreach level 0 1e-06\n" in idvg.deck((0.001,))


# report

def test_report_table(tmp_path):
    result = aged([(17.2, 17.4), (34.3, 34.3)])
    result["ngspice"] = "ngspice-45"
    path = tmp_path / "idvg.md"
    idvg.write_report(result, path, "python -m quill_derate.idvg --folder run")
    text = path.read_text()
    assert "`python -m quill_derate.idvg --folder run` with ngspice-45" in text
    assert "| 0 | -900.000 | | |" in text
    assert "| 17.2 | -917.400 | 17.400 | +0.200 |" in text
    assert "| 34.3 | -934.300 | 34.300 | +0.000 |" in text
