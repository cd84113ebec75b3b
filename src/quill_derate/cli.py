import argparse
import shutil
import sys
import time
from pathlib import Path

from . import flow as flows
from . import checks, idvg, library, reports, stress
from .characterize import SessionError, progress_line
from .kit import DEFAULT_KIT, Kit, KitError
from .liberty import LibertyError
from .spice.runner import NgspiceError, OutputError


def kit_command(args):
    kit = Kit(args.kit)
    header = kit.header()
    print(f"kit {kit.name}: {kit.liberty_file}")
    print(f"operating conditions {header.operating_conditions}: {header.voltage} V, {header.temperature} C")
    for name, value in sorted(header.thresholds.items()):
        print(f"{name} {value:g}")
    print(f"slew_derate_from_library {header.slew_derate:g}, driver waveform {header.driver_waveform}")
    for name in flows.cell_set(args.set):
        cell = kit.cell(name)
        print(f"{name}: inputs {' '.join(cell.inputs)}, outputs "
              f"{' '.join(f'{pin.name}={pin.function}' for pin in cell.outputs)}, "
              f"grid {len(cell.slews)} x {len(cell.loads)}, {len(cell.subcircuit.devices)} devices")
    return 0


def clear_outputs(build: Path):
    """Remove the libraries and summaries of an earlier run, so a failed run leaves none."""
    shutil.rmtree(build / "lib", ignore_errors=True)
    for name in ("summary.json", "omitted.txt"):
        (build / name).unlink(missing_ok=True)


def run_command(args):
    kit = Kit(args.kit)
    build = Path(args.build)
    flow = flows.Flow(build, kit, args.workers)
    names = flows.cell_set(args.set)
    if args.cells:
        unknown = sorted(set(args.cells) - set(names))
        if unknown:
            raise flows.FlowError(f"not in set {args.set}: {', '.join(unknown)}")
        names = [name for name in names if name in args.cells]
    clear_outputs(build)
    started = time.perf_counter()

    # every stage runs before anything is written
    fresh, grids = flow.fresh(names)

    start = time.perf_counter()
    proof = idvg.measure(folder=build / "idvg")
    idvg.check(proof)
    flows.say(progress_line("idvg", "idvg", len(proof["levels"]) + 1, time.perf_counter() - start, False, 1, 1))
    flows.say("Id-Vg shifts: " + ", ".join(f"{row['dvth_mv']:g} mV -> {row['shift_mv']:.3f} mV"
                                           for row in proof["levels"]))

    stressed = flow.stress(names)
    level = args.level
    corner = stress.corner_name(level)
    aged = flow.aged_direct(names, stressed, grids, level)

    # libraries
    fresh_path = build / "lib" / "fresh" / "tt.lib"
    vectors_path = build / "lib" / "vectors" / f"{corner}.lib"
    for path in (fresh_path, vectors_path):
        path.parent.mkdir(parents=True, exist_ok=True)
    library.write_library(fresh_path, kit.liberty(), kit.liberty().args[0],
                          [(result, result.name) for result in fresh],
                          library.generator_note("fresh tt characterisation"))
    flows.say(f"wrote {fresh_path}")
    library.write_library(vectors_path, kit.liberty(), f"{kit.liberty().args[0]}_vectors_{corner}",
                          [(result, result.name) for result in aged],
                          library.generator_note(f"direct aged runs of every input vector at {level:g} mV"))
    flows.say(f"wrote {vectors_path}")

    summary = flows.summarise(flow, fresh, stressed, aged, level, time.perf_counter() - started)
    summary["idvg"] = proof
    flows.save_json(summary, build / "summary.json")
    omitted = [(cell, key, reason) for cell, key, reason in summary["omitted"]]
    for cell, key, reason in omitted:
        flows.say(f"omitted: {cell} {key}: {reason}")
    (build / "omitted.txt").write_text("".join(f"{c} {k} {r}\n" for c, k, r in omitted))
    flows.say(f"run finished in {summary['seconds']:.0f} s")
    return 0


def check_command(args):
    build = Path(args.build)
    if args.name == "omitted":
        unlisted = checks.unlisted_omissions(build / "omitted.txt", Path(args.pending))
        for key, reason in unlisted:
            print(f"omitted but not pending: {key} ({reason})")
        print("omitted FAIL" if unlisted else "omitted PASS: every left-out timing group is listed")
        return 1 if unlisted else 0
    fresh = build / "lib" / "fresh" / "tt.lib"
    aged = build / "lib" / "vectors" / f"{stress.corner_name(args.level)}.lib"
    result = checks.aged_edge(fresh, aged)
    print(f"inv_1 A=0 at slew {result.slew:g} ns, load {result.load:g} pF, {args.level:g} mV: "
          f"cell_rise shift {result.rise_shift * 1000:+.3f} ps, cell_fall shift {result.fall_shift * 1000:+.3f} ps")
    if not result.passed:
        print("aged-edge FAIL: the rise shift must be positive and larger in magnitude than the fall shift")
        return 1
    print("aged-edge PASS")
    return 0


def report_command(args):
    text = reports.first_cells(Path(args.build), args.made_by)
    Path(args.output).parent.mkdir(parents=True, exist_ok=True)
    Path(args.output).write_text(text)
    print(f"wrote {args.output}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="quill-derate")
    parser.add_argument("--kit", default=DEFAULT_KIT)
    commands = parser.add_subparsers(dest="command", required=True)

    kit_parser = commands.add_parser("kit", help="print the kit's header, pins and grids")
    kit_parser.add_argument("--set", default="ci")
    kit_parser.set_defaults(handler=kit_command)

    run_parser = commands.add_parser("run", help="characterise a cell set fresh and aged")
    run_parser.add_argument("--set", default="ci")
    run_parser.add_argument("--build", default="build")
    run_parser.add_argument("--workers", type=int, default=None)
    run_parser.add_argument("--level", type=float, default=51.5)
    run_parser.add_argument("--cells", nargs="+", help="only these cells of the set")
    run_parser.set_defaults(handler=run_command)

    check_parser = commands.add_parser("check", help="the project's own checks on a build")
    check_parser.add_argument("name", choices=["aged-edge", "omitted"])
    check_parser.add_argument("--pending", default="signoff/pending")
    check_parser.add_argument("--build", default="build")
    check_parser.add_argument("--level", type=float, default=51.5)
    check_parser.set_defaults(handler=check_command)

    report_parser = commands.add_parser("report", help="the short report of a ci run and its signoff")
    report_parser.add_argument("--build", default="build")
    report_parser.add_argument("--output", default="reports/first-cells.md")
    report_parser.add_argument("--made-by", required=True, help="the run that made the figures")
    report_parser.set_defaults(handler=report_command)

    args = parser.parse_args(argv)
    try:
        return args.handler(args)
    except (KitError, LibertyError, flows.FlowError, checks.CheckError, idvg.IdVgError,
            reports.ReportError, SessionError, NgspiceError, OutputError, stress.StressError,
            library.LibraryError) as error:
        print(f"quill-derate: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
