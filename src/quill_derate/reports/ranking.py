from .common import ReportError, markdown_table, stage_rows

RANKING_TITLE = "# Ranking against inv_1\n"


def ranking_heading(set_name: str) -> str:
    return f"## {set_name} set"


def ranking(found, set_name: str, made_by: str, picture: str, histogram_level: float,
            summary: dict | None = None) -> str:
    """One set's section of reports/ranking.md: the ranking at each level, the histogram and the stage times."""
    from .. import rank

    lines = [ranking_heading(set_name), "",
             f"Written by `quill-derate rank` from the aged libraries of {made_by}. A cell's %aging pools every "
             "arc edge of its aged library: the summed shift of the worst vectors' delays over the selection grid "
             "(kit slew and load positions 1, 3, 5 and 7) of every `cell_rise` and `cell_fall` table, over the "
             "summed fresh delay there. The ratio is the cell's %aging over inv_1's at the same level, and inv_1 "
             "underestimates a cell whose ratio is above 1. The 25.8 mV library is written from shifts "
             "interpolated in dVth between 17.2 and 34.3 mV.", ""]
    lines += rank.table_markdown(found, heading="###").splitlines()
    left_out = [[f"{level.level_mv:g}", name, "; ".join(reasons)]
                for level in found.levels for name, reasons in level.left_out.items()]
    if left_out:
        lines += ["", "### Cells left out", "",
                  "An aged library leaves a cell out whole when one of its timing groups has no model that meets "
                  "its bound. Each cell below stands on the pending list, is not ranked at its level and is given "
                  "with the reasons of build/omitted.txt.", ""]
        lines += markdown_table(["Level (mV)", "Cell", "Reasons"], left_out)
    if found.at(histogram_level).ranked:
        lines += ["", f"![arc-edge %aging per cell at {histogram_level:g} mV]({picture})", "",
                  f"`{picture}` holds the histogram of arc-edge %aging per cell at {histogram_level:g} mV, with "
                  "inv_1's pooled figure marked.", ""]
    else:
        lines += ["", f"No histogram is drawn, because the aged library at {histogram_level:g} mV leaves out "
                      f"{rank.INVERTER} (listed) and that level has no ranking.", ""]
    if summary is not None:
        stages = summary.get("stage_seconds")
        if not stages:
            raise ReportError("the summary holds no stage times")
        lines += [f"The run took {summary['seconds']:.0f} s on {summary['workers']} workers.", ""]
        lines += markdown_table(["Stage", "Wall time (s)"], stage_rows(stages))
        lines.append("")
    return "\n".join(lines) + "\n"
