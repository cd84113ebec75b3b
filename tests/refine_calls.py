import numpy as np

from quill_derate import refine as rf


def refine_aging(dense, slews, loads, shifts):
    """The written grid, for dense tables that need no new dense row."""
    found = rf.refine_grid(dense, slews, loads, shifts)
    assert found.request is None and found.left_out is None
    return found.slews, found.loads, found.added


def refine(dense, slews, loads):
    slews, loads, added = refine_aging(dense, slews, loads, [])
    return slews, loads, [(slew, load, table) for slew, load, table, _ in added]


def read_at(slews, loads, rows, slew, load) -> float:
    """The refinement's bilinear read of rows at one point."""
    return float(rf.read(np.asarray(rows, dtype=float), slews, loads, np.array([slew]), np.array([load]))[0])


def hand_bilinear(slews, loads, rows, slew, load) -> float:
    """Bilinear interpolation written out for one point: along load at the two slews, then along slew."""
    i = max(k for k in range(len(slews) - 1) if slews[k] <= slew)
    j = max(k for k in range(len(loads) - 1) if loads[k] <= load)
    i, j = min(i, len(slews) - 2), min(j, len(loads) - 2)
    u = (load - loads[j]) / (loads[j + 1] - loads[j])
    low = rows[i][j] + (rows[i][j + 1] - rows[i][j]) * u
    high = rows[i + 1][j] + (rows[i + 1][j + 1] - rows[i + 1][j]) * u
    return low + (high - low) * (slew - slews[i]) / (slews[i + 1] - slews[i])
