from pathlib import Path

from .common import CLASSES, arc_items, draw_histograms, reference_cells, reference_classes, worst


def fresh(sections: list, output: Path) -> str:
    """reports/fresh.md from signoff's fresh runs: (set, signoff folder, the run that made it)."""
    output = Path(output)
    figures = output.with_suffix("")
    lines = ["# Fresh characterisation against the kit", "",
             "Each delay and transition entry of the fresh library is compared with the kit's tt table at the same "
             "index, as signoff's `reference` check lists it (`models/reference.tt.csv`). The error is "
             "|own - kit| / |kit|. The classes are delay rise (`cell_rise`), delay fall (`cell_fall`), transition "
             "rise (`rise_transition`) and transition fall (`fall_transition`). The worst arc item is the largest "
             "error against signoff's own ngspice runs as a share of its bound (5 % or 2 ps). This file and its figures "
             "are written by `quill-derate report --fresh`."]
    for set_name, folder, made_by in sections:
        folder = Path(folder)
        table = folder / "models" / "reference.tt.csv"
        classes = reference_classes(table)
        cells = reference_cells(table)
        drawn = draw_histograms(table, figures, set_name)
        worst_item = worst(arc_items(folder / "report.json"))
        lines += ["", f"## The {set_name} set", "", f"Made by {made_by}.", "",
                  "| Arc class | Entries | Median error (%) | Histogram |", "|---|---|---|---|"]
        for (kind, entry), path in zip(((kind, classes[kind]) for kind in CLASSES.values()), drawn):
            link = path.relative_to(output.parent).as_posix()
            lines.append(f"| {kind} | {entry['entries']} | {entry['median_pct']:.1f} | [{path.name}]({link}) |")
        lines.append(f"| all | {classes['all']['entries']} | {classes['all']['median_pct']:.1f} | |")
        lines += ["", "| Cell | Entries | Median (%) | Delay rise | Delay fall | Transition rise | Transition fall |",
                  "|---|---|---|---|---|---|---|"]
        for cell, entry in cells.items():
            shown = " | ".join("" if entry[kind] is None else f"{entry[kind]:.1f}" for kind in CLASSES.values())
            lines.append(f"| {cell} | {entry['entries']} | {entry['median_pct']:.1f} | {shown} |")
        lines += ["", f"Worst arc item against signoff's runs: `{worst_item['name']}`, table "
                      f"{worst_item['table_ps']:.2f} ps against {worst_item['ngspice_ps']:.2f} ps, "
                      f"{worst_item['bound_ratio']:.2f} of its bound ({worst_item['status']})."]
    return "\n".join(lines) + "\n"
