import pytest

from quill_derate import grids, study
from quill_derate.factors import Judged


def held_out(ratios):
    judged = {name: Judged(ratio * 0.001, 0.001, None, 0.0) for name, ratio in ratios.items()}
    return grids.HeldOut("nor2", "nor2__run_v00", "A-Y/always", "cell_rise", 0.02, 0.004, 0.05, 0.002, 0.002,
                         judged)


@pytest.mark.parametrize("reverse", [False, True])
def test_misses_and_worst_of_each_interpolant_in_either_order(reverse):
    first = held_out({"pchip": 0.8, "pchip_over_slew": 1.2, "bilinear": 0.5})
    second = held_out({"pchip": 0.9, "pchip_over_slew": 0.4, "bilinear": 1.01})
    points = [second, first] if reverse else [first, second]
    found = study.compared(points)
    assert {name: entry["misses"] for name, entry in found.items()} == {
        "pchip": 0, "pchip_over_slew": 1, "bilinear": 1}
    assert found["pchip"]["worst"] is second
    assert found["pchip_over_slew"]["worst"] is first
    assert found["bilinear"]["worst"] is second
    assert all(entry["points"] == 2 for entry in found.values())


def test_just_past_the_bound_is_a_miss():
    found = study.compared([held_out({"pchip": 1.0, "pchip_over_slew": 1.0 + 1e-9, "bilinear": 1.0})])
    assert found["pchip"]["misses"] == 0 and found["pchip_over_slew"]["misses"] == 1


def test_nothing_to_compare_fails():
    with pytest.raises(study.StudyError):
        study.compared([])
