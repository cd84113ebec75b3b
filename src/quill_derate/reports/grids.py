import statistics

from .common import markdown_table


def grid_study(summaries: dict, points: list, made_by: str, seconds: float, workers: int) -> str:
    """The study of the pairs' grids: sizes per cell and the interpolants on the final held-out points.

    summaries holds each cell's CellGrowth.summary(), and points the held-out
    points of every met pair's final grid.
    """
    from .. import factors, grids, study

    lines = ["# Direct-run grids per arc and shared run", "",
             f"Written by `quill-derate study` from {made_by}. Every figure below comes from that run. The "
             f"invocation that wrote this report took {seconds:.0f} s on {workers} workers and took every session "
             "already in the result cache from it.", "",
             "Each pair (one timing group of one shared run, both edges) starts from kit slew and load positions "
             "1, 3, 5 and 7. Every cell of its grid holds two held-out points, at the geometric one-third in slew "
             "and in load and at the geometric two-thirds in both, each run at dvth 0 and "
             f"{grids.JUDGED_LEVEL_MV:g} mV at the deck's time step and at half of it. A held-out point is met "
             f"when the interpolated shift is within {factors.SHARE * 100:g} % of the direct aged value or "
             f"{factors.SECONDS_NS * 1000:g} ps, and, for a delay whose fresh value is at least "
             f"{factors.FLOOR_REPEATS} r, when %aging is within {factors.AGING_PP:g} percentage point; r is the "
             "difference between the shifts at the two time steps. Where a point misses, its slew or its load "
             "joins the pair's grid (the axis where PCHIP and linear interpolation disagree more around it), "
             "all of a round's additions at once. A pair whose grid would pass "
             f"{grids.MOST_SLEWS} x {grids.MOST_LOADS} positions is left out. The grids grow on "
             f"{factors.INTERPOLANT}, and the other interpolants are judged on the same held-out points.", ""]

    lines += ["## Grid sizes", "",
              "A grid's size is its slews x loads; least, median and largest are over the cell's pairs.", ""]
    rows = []
    for cell, summary in summaries.items():
        pairs = summary["pairs"]
        sizes = grids.grid_sizes(pairs)
        met = sum(pair["state"] == grids.MET for pair in pairs)
        rows.append([cell, len(pairs), met, len(pairs) - met]
                    + [f"{size[1]} x {size[2]}" for size in (sizes["least"], sizes["median"], sizes["largest"])]
                    + [summary["rounds"], len(summary["sessions"])])
    lines += markdown_table(["Cell", "Pairs", "Met", "Left out", "Least", "Median", "Largest", "Rounds",
                             "Sessions"], rows)

    found = study.compared(points)
    lines += ["", "## Interpolants on the held-out points of the final grids", "",
              "Share is the largest share of a bound used (above 1 is a miss).", ""]
    rows = []
    for name, entry in found.items():
        point = entry["worst"]
        judged = point.judged[name]
        aging = "under floor" if judged.aging_pp is None else f"{judged.aging_pp:.3f}"
        rows.append([name, entry["points"], entry["misses"], f"{judged.ratio:.2f}",
                     f"{point.cell} {point.run.rsplit('__', 1)[1]} {point.arc} {point.table}",
                     f"{point.slew:.4g}", f"{point.load:.4g}", f"{judged.error * 1000:.3f}",
                     f"{judged.bound * 1000:.3f}", aging])
    lines += markdown_table(["Interpolant", "Held-out values", "Misses", "Worst share", "Worst at", "Slew (ns)",
                             "Load (pF)", "Error (ps)", "Bound (ps)", "%aging error (pp)"], rows)

    delays = [point for point in points if point.table in factors.DELAY_TABLES]
    lines += ["", "## Repeatability and floors", "",
              f"Each floor is {factors.FLOOR_REPEATS} r; a delay under its floor (or with a fresh value of 0 or "
              "less) is judged on the delay bound alone. `quill-derate study --points FILE` lists every held-out "
              "point (in build/, because the list is bulk).", ""]
    rows = []
    for cell in summaries:
        values = sorted(point.r * 1000 for point in delays if point.cell == cell)
        if not values:
            continue
        under = sum(point.judged[factors.INTERPOLANT].aging_pp is None for point in delays if point.cell == cell)
        rows.append([cell, len(values), f"{values[0]:.4f}", f"{statistics.median(values):.4f}",
                     f"{values[-1]:.4f}", f"{values[-1] * factors.FLOOR_REPEATS:.1f}", under])
    lines += markdown_table(["Cell", "Held-out delays", "r min (ps)", "r median (ps)", "r max (ps)",
                             "Floor max (ps)", "Under the floor"], rows)

    left = [(cell, pair) for cell, summary in summaries.items() for pair in summary["pairs"]
            if pair["state"] != grids.MET]
    lines += ["", "## Pairs left out", ""]
    lines += [f"- {cell} {pair['run'].rsplit('__', 1)[1]} {pair['arc']}: {pair['reason']}" for cell, pair in left] \
        or ["None."]
    return "\n".join(lines) + "\n"


def held_out_csv(points: list) -> str:
    from .. import factors, grids

    chosen = factors.INTERPOLANT
    lines = ["# written by quill-derate study: every held-out point of every met pair's final grid, values in ps",
             "cell,run,arc,table,slew_ns,load_pf,fresh_ps,shift_ps,r_ps,floor_ps,"
             + ",".join(f"{name}_error_ps" for name in grids.COMPARED) + f",bound_ps,{chosen}_aging_pp,{chosen}_share"]
    for point in points:
        judged = point.judged[chosen]
        aging = "" if judged.aging_pp is None else f"{judged.aging_pp:.4f}"
        errors = ",".join(f"{point.judged[name].error * 1000:.4f}" for name in grids.COMPARED)
        lines.append(f"{point.cell},{point.run.rsplit('__', 1)[1]},{point.arc},{point.table},"
                     f"{point.slew:.6g},{point.load:.6g},{point.fresh * 1000:.4f},{point.shift * 1000:.4f},"
                     f"{point.r * 1000:.5f},{judged.floor * 1000:.3f},{errors},{judged.bound * 1000:.4f},"
                     f"{aging},{judged.ratio:.3f}")
    return "\n".join(lines) + "\n"
