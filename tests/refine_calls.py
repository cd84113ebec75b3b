from quill_derate import refine as rf


def refine_aging(dense, slews, loads, shifts):
    """The written grid, for dense tables that need no new dense row."""
    found = rf.refine_grid(dense, slews, loads, shifts)
    assert found.request is None and found.left_out is None
    return found.slews, found.loads, found.added


def refine(dense, slews, loads):
    slews, loads, added = refine_aging(dense, slews, loads, [])
    return slews, loads, [(slew, load, table) for slew, load, table, _ in added]
