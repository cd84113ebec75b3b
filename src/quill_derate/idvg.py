import argparse
import math
import re
import sys
import time
from pathlib import Path

from quill_derate.kit import Kit, KitError
from quill_derate.spice import cache as results_cache
from quill_derate.spice import runner
from quill_derate.spice.deck import render

LEVELS_MV = (17.2, 34.3, 51.5)
WIDTH_UM = 1.0
LENGTH_UM = 0.15
CURRENT_PER_SQUARE_A = 100e-9
TARGET_A = CURRENT_PER_SQUARE_A * WIDTH_UM / LENGTH_UM
COMMAND = "python -m quill_derate.idvg"

# the deck prints its applied shift with six significant digits
APPLIED_TOLERANCE_MV = 1e-3


class IdVgError(RuntimeError):
    pass


def _levels(levels_mv) -> tuple[float, ...]:
    levels = tuple(float(level) for level in levels_mv)
    if not levels:
        raise IdVgError("no dVth level was given")
    for level in levels:
        if not math.isfinite(level) or level <= 0:
            raise IdVgError(f"dVth level {level} mV is not a positive number")
    if len(set(levels)) != len(levels):
        raise IdVgError(f"dVth levels repeat: {levels}")
    return levels


def deck(levels_mv=LEVELS_MV, kit: Kit | None = None) -> str:
    levels = _levels(levels_mv)
    try:
        models = (kit or Kit()).model_lines
    except KitError as error:
        raise IdVgError(str(error)) from error
    return render(runner.template("idvg.sp"), models=models, width=f"{WIDTH_UM:g}", length=f"{LENGTH_UM:g}",
                  levels=" ".join(["0"] + [f"{level / 1000:.6g}" for level in levels]), target=f"{TARGET_A:.7g}")


def summarize(fresh_vth: float, vth_by_level: dict[float, float]) -> dict:
    rows = []
    for level, vth in vth_by_level.items():
        shift_mv = (abs(vth) - abs(fresh_vth)) * 1000
        rows.append({"dvth_mv": level, "vth_v": vth, "shift_mv": shift_mv,
                     "error_mv": shift_mv - level})
    return {"target_a": TARGET_A, "fresh_vth_v": fresh_vth, "levels": rows}


def parse(text: str, levels_mv=LEVELS_MV) -> dict:
    levels = _levels(levels_mv)
    applied = (0.0,) + levels
    tags = [f"P{index}" for index in range(len(applied))]
    points = runner.parse_output(text, {tag: ("applied", "vth") for tag in tags})

    vth = []
    for tag, level in zip(tags, applied):
        point = points[tag]
        if not point.ok:
            raise IdVgError(f"point {tag} (dVth {level} mV) failed to measure "
                            f"{', '.join(point.failed)}")
        if abs(point.values["applied"] * 1000 - level) > APPLIED_TOLERANCE_MV:
            raise IdVgError(f"point {tag} applied {point.values['applied'] * 1000:g} mV "
                            f"where {level} mV was asked")
        vth.append(point.values["vth"])
    return summarize(vth[0], dict(zip(levels, vth[1:])))


def measure(levels_mv=LEVELS_MV, folder=Path("build/idvg"), cache=None) -> dict:
    text = deck(levels_mv)
    start = time.monotonic()
    result, cached = results_cache.run(text, Path(folder), "idvg.sp", "idvg",
                                       lambda output: parse(output, levels_mv), cache)
    version = re.search(r"ngspice-\S+", runner.ngspice_version())
    result.update(seconds=time.monotonic() - start, folder=str(folder), cached=cached,
                  ngspice=version.group(0) if version else "ngspice")
    return result


def check(result: dict, tolerance_mv: float = 1.0) -> None:
    if not (math.isfinite(tolerance_mv) and tolerance_mv > 0):
        raise IdVgError(f"tolerance {tolerance_mv} mV is not a positive number")
    fresh = result.get("fresh_vth_v")
    rows = result.get("levels") or []
    if not rows:
        raise IdVgError("the result holds no aged level")
    values = [fresh] + [row.get("vth_v") for row in rows] + [row.get("shift_mv") for row in rows]
    if any(not isinstance(value, (int, float)) or not math.isfinite(value) for value in values):
        raise IdVgError(f"the result holds a missing or non-finite value: {result}")
    if fresh >= 0:
        raise IdVgError(f"fresh threshold {fresh:.6f} V is not negative, as a PMOS Vgs must be")

    # magnitude grows with dVth, starting from the fresh device
    ordered = sorted([(0.0, fresh)] + [(row["dvth_mv"], row["vth_v"]) for row in rows])
    for (low, low_vth), (high, high_vth) in zip(ordered, ordered[1:]):
        if abs(high_vth) <= abs(low_vth):
            raise IdVgError(f"|Vth| does not grow from {low} mV to {high} mV of dVth: "
                            f"{low_vth:.6f} V, then {high_vth:.6f} V")

    for row in rows:
        error = row["shift_mv"] - row["dvth_mv"]
        if abs(error) > tolerance_mv:
            raise IdVgError(f"shift at dVth {row['dvth_mv']} mV is {row['shift_mv']:.4f} mV, "
                            f"{error:+.4f} mV off, beyond {tolerance_mv} mV")


def write_report(result: dict, path, command: str = COMMAND) -> None:
    lines = [
        "# Id-Vg threshold shift",
        "",
        f"Made by `{command}` with {result.get('ngspice', 'ngspice')}.",
        "",
        f"A single sky130_fd_pr__pfet_01v8_hvt (W = {WIDTH_UM:g} um, L = {LENGTH_UM:g} um) is swept "
        "at |Vds| = 50 mV with source and bulk at 1.8 V. The threshold is the gate-source voltage "
        f"at |Id| = {result['target_a'] * 1e9:.1f} nA, and the shift is |Vth aged| - |Vth fresh|.",
        "",
        "| dVth (mV) | Vth (mV) | Shift (mV) | Error (mV) |",
        "|---|---|---|---|",
        f"| 0 | {result['fresh_vth_v'] * 1000:.3f} | | |",
    ]
    for row in result["levels"]:
        lines.append(f"| {row['dvth_mv']:g} | {row['vth_v'] * 1000:.3f} | "
                     f"{row['shift_mv']:.3f} | {round(row['error_mv'], 3) + 0.0:+.3f} |")
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines) + "\n")


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog=COMMAND, description="Id-Vg proof of the threshold-shift source")
    parser.add_argument("--folder", type=Path, default=Path("build/idvg"))
    parser.add_argument("--report", type=Path, default=Path("reports/idvg.md"))
    parser.add_argument("--tolerance-mv", type=float, default=1.0)
    args = parser.parse_args(argv)

    result = measure(LEVELS_MV, args.folder)
    check(result, args.tolerance_mv)
    command = " ".join([COMMAND] + list(sys.argv[1:] if argv is None else argv))
    write_report(result, args.report, command)
    print(f"wrote {args.report} after {result['seconds']:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
