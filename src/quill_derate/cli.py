import argparse
import shlex
import signal
import sys
import time
from pathlib import Path

from . import flow as flows
from . import capacitance, checks, factors, grids, idvg, library, rank, sta_proof, stress, study, worst
from . import mapping, validate, worst_check
from . import characterize as ch
from .characterize import SessionError
from .kit import DEFAULT_KIT, Kit, KitError
from .logic import LogicError, vectors
from .liberty import LibertyError, edit, parse_file, roundtrip, scale, write_file
from .reports.budget import ci_budget, load_starts
from .reports.ci_cells import ci_cells
from .reports.common import ReportError, load_summary, with_section
from .reports.fresh import fresh as fresh_report
from .reports.full_set import FULL_HEADING, full_run
from .reports.grids import grid_study, held_out_csv
from .reports.mapping import load_mapping
from .reports.mapping import mapping as mapping_page
from .reports.ranking import RANKING_TITLE, ranking_heading
from .reports.ranking import ranking as ranking_section
from .reports.roundtrip import liberty_roundtrip
from .reports.validation import load_validation, validation
from .spice import cache as results_cache
from .spice.runner import NgspiceError, OutputError


AGED_BENCH_REASON = ("each arc edge of an aged library comes from its own vector, so no one netlist stands "
                     "for the cell")
VARIANT_NETLIST = "build/netlists/{corner}/{cell}.sp"
# the ci set's build is committed under samples/, and signoff's rebuilt check holds each build to it
SAMPLED_SET = "ci"
SAMPLE_LEVEL_MV = 51.5
DEFAULT_PENDING = "signoff/pending"


def stoppable(command):
    """A command that SIGTERM and SIGHUP stop as Ctrl-C does, ending with the counts and 128 plus the signal."""
    def stopped(args):
        previous = ch.catch((signal.SIGTERM, signal.SIGHUP), ch.raise_terminated)
        try:
            return command(args)
        except KeyboardInterrupt as stop:
            # a stop before the first session has no counts of its own
            if not isinstance(stop, ch.Interrupted):
                stop = ch.Interrupted(0, 0, 0, ch.signal_number(stop))
            print(stop.line(), file=sys.stderr, flush=True)
            return stop.status
        finally:
            for number, handler in previous.items():
                signal.signal(number, handler)
    return stopped


def kit_command(args):
    if (args.build is not None or args.pending is not None) and not args.aged:
        raise checks.CheckError("--build and --pending go with --aged")
    if args.pending is not None and args.build is None:
        raise checks.CheckError("--pending goes with --build")
    kit = Kit(args.kit)
    names = flows.cell_set(args.set)
    if args.variants:
        text = variants_include(kit, args.set, names)
    elif args.aged:
        build = Path(args.build) if args.build is not None else None
        text = aged_include(kit, args.set, names, build, Path(args.pending or DEFAULT_PENDING))
    else:
        text = kit_text(kit, names)
    # the whole text is formed first, so an error prints nothing
    sys.stdout.write(text)
    return 0


def cells_list(names: list) -> str:
    return "[library]\ncells = [\n" + "".join(f'    "{name}",\n' for name in names) + "]\n"


def rebuilt_section(folder: str, name: str) -> str:
    return (f'\n[[rebuilt]]\ncommitted = "samples/{folder}/{name}.lib"\n'
            f'built = "build/lib/{folder}/{name}.lib"\n')


def variants_include(kit, set_name: str, names: list) -> str:
    """signoff/vectors.SET.toml: the vector library's variants of the set, and the committed sample's check."""
    variants = [stress.variant_name(name, bits) for name in names for bits in vectors(kit.cell(name).inputs)]
    text = (f"# the variants as `quill-derate kit --set {set_name} --variants` prints them\n" + cells_list(variants)
            + f'netlist = "{VARIANT_NETLIST}"\n')
    if set_name == SAMPLED_SET:
        text += rebuilt_section("vectors", stress.corner_name(SAMPLE_LEVEL_MV))
    return text


def aged_include(kit, set_name: str, names: list, build: Path = None, pending: Path = None) -> str:
    """signoff/aged.SET.toml: the aged library's cells of the set with their benches, and the sample's check.

    With a build, a cell that one of its aged libraries leaves out gets a
    comment in place of its entries, because its bench could only fail.
    """
    for name in names:
        kit.cell(name)
    left_out = left_out_cells(kit, build, pending, names) if build is not None else {}
    if left_out and len(left_out) == len(names):
        raise checks.CheckError(f"no cell of the set {set_name} is in every aged library of {build}")
    text = f"# the cells and benches as `quill-derate kit --set {set_name} --aged` prints them\n"
    for name, levels in left_out.items():
        text += (f"# {name} is left out of the aged libraries of {build} at "
                 f"{', '.join(f'{level:g}' for level in levels)} mV, so it has no bench\n")
    names = [name for name in names if name not in left_out]
    text += cells_list(names)
    for name in names:
        text += (f'\n[[cell]]\nname = "{name}"\nbench = "{bench_name(name)}"\n'
                 f'reason = "{AGED_BENCH_REASON}"\n')
    for name in names:
        text += bench_section(name)
    if set_name == SAMPLED_SET:
        text += rebuilt_section("aged", worst.aged_name(kit.liberty().args[0], SAMPLE_LEVEL_MV))
    return text


def aged_cells(kit, build: Path) -> dict:
    """The names of the cells of each aged library that the run in build wrote, by level."""
    held = {}
    for level in flows.run_levels(build):
        path = flows.aged_folder(build) / f"{worst.aged_name(kit.liberty().args[0], level)}.lib"
        if not path.is_file():
            raise checks.CheckError(f"{path}: the aged library at {level:g} mV is missing")
        try:
            cells = parse_file(path).root.groups("cell")
        except (LibertyError, OSError) as error:
            raise checks.CheckError(f"the aged library at {level:g} mV cannot be read: {error}") from None
        if not all(cell.args for cell in cells):
            raise checks.CheckError(f"{path}: a cell group has no name")
        held[level] = {cell.args[0] for cell in cells}
    return held


def left_out_cells(kit, build: Path, pending: Path, names: list) -> dict:
    """The cells of names that an aged library of the build lacks, each with the levels that lack it.

    Every such cell must stand on pending at each of those levels.
    """
    held = aged_cells(kit, build)
    left_out = {}
    for name in names:
        levels = [level for level, cells in held.items() if name not in cells]
        if levels:
            left_out[name] = levels
    listed = {}
    for name, levels in left_out.items():
        for level in levels:
            corner = stress.corner_name(level)
            if corner not in listed:
                listed[corner] = checks.listed_absent(build / "omitted.txt", pending, corner)
            if name not in listed[corner]:
                raise checks.CheckError(
                    f"the aged library of {build} at {level:g} mV leaves out {name}, and {pending} does not list "
                    f"it (each of its @aged_{corner} lines of {build / 'omitted.txt'} must stand there, and it "
                    "needs at least one)")
    return left_out


def bench_name(name: str) -> str:
    return "aged_" + name.removeprefix("sky130_fd_sc_hd__")

def bench_section(name: str) -> str:
    """The bench of one aged cell and its two binding rows."""
    bench = bench_name(name)
    text = (f'\n[[bench]]\nname = "{bench}"\ncell = ["{name}"]\n'
            f'command = "PYTHONPATH=src .venv/bin/python -m quill_derate.cli bench aged --cell {name}"\n')
    rows = (("worst_bound_ratio", "", "largest delay or transition error against the direct aged run over its "
             "bound of 5 % or 2 ps"),
            ("worst_aging_error_pp", "pp", "largest %aging error at the points whose fresh delay reaches the floor"))
    for figure, unit, about in rows:
        text += (f'\n[[spec]]\nname = "{bench}_{figure}"\nfigure = "{bench}.{figure}"\nmax = 1\n'
                 + (f'unit = "{unit}"\n' if unit else "") + f'about = "{about}"\n')
    return text


def kit_text(kit, names: list) -> str:
    header = kit.header()
    lines = [f"kit {kit.name}: {kit.liberty_file}",
             f"operating conditions {header.operating_conditions}: {header.voltage} V, {header.temperature} C"]
    lines += [f"{name} {value:g}" for name, value in sorted(header.thresholds.items())]
    lines.append(f"slew_derate_from_library {header.slew_derate:g}, driver waveform {header.driver_waveform}")
    for name in names:
        cell = kit.cell(name)
        lines.append(f"{name}: inputs {' '.join(cell.inputs)}, outputs "
                     f"{' '.join(f'{pin.name}={pin.function}' for pin in cell.outputs)}, "
                     f"grid {len(cell.slews)} x {len(cell.loads)}, {len(cell.subcircuit.devices)} devices")
    return "".join(line + "\n" for line in lines)


def run_command(args):
    # the set, its validation plan and its ring are checked before the kit is read or anything runs
    cell_set = flows.set_of(args.set, args.cell_list)
    kit = Kit(args.kit)
    cache = None
    if not args.no_cache:
        cache = results_cache.Cache(Path(args.cache) if args.cache else Path(args.build) / "cache",
                                    only=args.cached_only)
        cache.settle()
    elif args.cached_only:
        raise flows.FlowError("--cached-only needs the cache")
    flow = flows.Flow(Path(args.build), kit, args.workers, cache=cache)
    flow.validation_set = cell_set
    if args.review_points:
        flow.review_points = validate.review_points(Path(args.review_points))
    flows.run(flow, flows.select_cells(args.set, args.cells, args.cell_list), flows.checked_levels(args.levels))
    return 0


def bench_command(args):
    """signoff's aged bench of one cell at its corner: two figures on standard output, the rest on standard error."""
    result = validate.bench(Kit(args.kit), Path(args.build), args.cell)
    if result["aging_pp"] is None:
        raise validate.ValidationError(f"{args.cell}: no point reached its floor, so %aging was not judged")
    for name, found in (("ratio", result["ratio_at"]), ("aging_pp", result["aging_at"])):
        print(f"worst {name}: {found['vector']} {found['arc']} {found['edge']} at slew {found['slew']:.4g} ns, "
              f"load {found['load']:.4g} pF", file=sys.stderr)
    print(f"worst_bound_ratio = {result['ratio']:.6g}")
    print(f"worst_aging_error_pp = {result['aging_pp']:.6g}")
    return 0


def age_command(args):
    flow = flows.Flow(Path(args.build), Kit(args.kit))
    for selection in flows.age_build(flow, args.levels):
        for cell, label, reason in selection.omitted:
            print(f"left out: {cell} {label} at {selection.level_mv:g} mV: {reason}")
    return 0


def study_command(args):
    kit = Kit(args.kit)
    build = Path(args.build)
    cache = results_cache.Cache(Path(args.cache) if args.cache else build / "cache")
    cache.settle()
    flow = flows.Flow(build, kit, args.workers, cache=cache)
    try:
        return study_outputs(args, flow)
    except KeyboardInterrupt as stop:
        raise flow.interrupted(stop) from None


def classes_command(args):
    kit = Kit(args.kit)
    build = Path(args.build)
    cache = results_cache.Cache(Path(args.cache) if args.cache else build / "cache")
    flow = flows.Flow(build, kit, 1, log=lambda line: None, cache=cache)
    names = args.cells or flows.cell_set(args.set)
    flows.check_cells(kit, names)
    stressed = flow.stress(names)
    found = flow.run_classes(names, stressed)
    for name in names:
        runs, _ = stress.shared_runs(name, stressed[name])
        pairs = sum(len(entry.runs) for entry in found[name])
        share = f"{len(found[name]) / pairs:.2f}" if pairs else "no pair"
        print(f"{name}: {len(runs)} shared runs, {len(ch.cell_arcs(kit.cell(name)))} timing groups, {pairs} pairs, "
              f"{len(found[name])} run classes ({share})")
        if args.each:
            for entry in found[name]:
                members = " ".join(run.rsplit("__", 1)[1] for run in entry.runs)
                print(f"  {entry.arc}: {members}; off {' '.join(entry.off) or 'none'}")
    return 0


def study_outputs(args, flow):
    names = flows.cell_set(args.set)
    flows.check_cells(flow.kit, names)
    stressed = flow.stress(names)
    started = time.perf_counter()
    growths = study.run(flow, names, stressed)
    seconds = time.perf_counter() - started
    points = study.final_points(growths)
    for name, entry in study.compared(points).items():
        print(f"study: {name} misses {entry['misses']} of {entry['points']} held-out values, worst share "
              f"{entry['worst'].judged[name].ratio:.2f}")
    if args.report:
        summaries = {task.growth.cell.name: task.growth.summary() for task in growths}
        text = grid_study(summaries, points, args.made_by or "an unnamed run", seconds, flow.workers)
        Path(args.report).parent.mkdir(parents=True, exist_ok=True)
        Path(args.report).write_text(text)
        print(f"wrote {args.report}")
    if args.points:
        Path(args.points).parent.mkdir(parents=True, exist_ok=True)
        Path(args.points).write_text(held_out_csv(points))
        print(f"wrote {args.points}")
    return 0


def check_command(args):
    build = Path(args.build)
    if args.name == "omitted":
        unlisted = checks.unlisted_omissions(build / "omitted.txt", Path(args.pending))
        for key, reason in unlisted:
            print(f"omitted but not pending: {key} ({reason})")
        print("omitted FAIL" if unlisted else "omitted PASS: every left-out timing group is listed")
        return 1 if unlisted else 0
    if args.name == "roundtrip-sta":
        return roundtrip_sta(Kit(args.kit), build / "roundtrip-sta")
    if args.name == "capacitance":
        return capacitance_check(Kit(args.kit), build)
    if args.name == "worst":
        return worst_check_command(Kit(args.kit), build)
    if args.name == "mapping":
        return mapping_check(Kit(args.kit), build, Path(args.pending))
    if args.name == "validation":
        passed, lines = validate.check(build, Path(args.pending))
        for line in lines:
            print(f"  {line}")
        print("validation PASS" if passed else "validation FAIL")
        return 0 if passed else 1
    fresh = build / "lib" / "fresh" / "tt.lib"
    aged = build / "lib" / "vectors" / f"{stress.corner_name(args.level)}.lib"
    result = checks.aged_edge(fresh, aged)
    print(f"xnor2_1 A-Y/!B at A=0 B=0, slew {result.slew:g} ns, load {result.load:g} pF, {args.level:g} mV: "
          f"cell_rise shift {result.rise_shift * 1000:+.3f} ps, cell_fall shift {result.fall_shift * 1000:+.3f} ps")
    if not result.passed:
        print("aged-edge FAIL: the rise shift must be positive and larger in magnitude than the fall shift")
        return 1
    print("aged-edge PASS")
    return 0


def mapping_check(kit, build, pending):
    levels = flows.run_levels(build)
    validation = validate.load_report(build)
    extra = [level for level in validate.CHECKED_LEVELS_MV if level not in levels] if validation["run"] else []
    libraries = mapping.written_libraries(build, kit.liberty().args[0], levels, extra)
    result = mapping.check(libraries, build / "mapping", flows.buffer_cells(), levels, build / "omitted.txt",
                           pending)
    for label, cells in result.left_out.items():
        print(f"{label}: not mapped or timed, because it leaves out {', '.join(cells)} (listed)")
    for label, mapped in result.mapped.items():
        cells = ", ".join(f"{count} {name}" for name, count in mapped["cells"].items())
        print(f"{label}: {sum(mapped['cells'].values())} cells ({cells})")
    for label in result.read:
        print(f"{label}: read by OpenSTA with no warning")
    for label, timed in result.timed.items():
        print(f"{label}: {timed['end']} arrives at {timed['arrival_ns']:.4f} ns, summed from the tables "
              f"{timed['summed_ns']:.4f} ns ({timed['error_pct']:+.3f} %)")
    for problem in result.problems:
        print(f"  {problem}")
    mapping.save(result, build / "mapping.json", {"libraries": [str(library.path) for library in libraries]})
    print(f"mapping {'PASS' if result.passed else 'FAIL'}: {len(result.mapped)} of {len(libraries)} libraries "
          f"mapped, {len(result.left_out)} left out for listed cells, {len(result.read)} read in OpenSTA, "
          f"{len(result.timed)} timed")
    return 0 if result.passed else 1


def worst_check_command(kit, build):
    lib = build / "lib"
    fresh = lib / "fresh" / "tt.lib"
    left_out = {}
    for cell, label in flows.aged_left_out(build):
        left_out.setdefault(cell, []).append(worst_check.label_key(label))
    result = worst_check.check(fresh, lib / "vectors", lib / "aged", worst_check.kit_selection(kit, fresh),
                               [worst_check.level_text(level) for level in flows.run_levels(build)], left_out)
    for name, reason in dict.fromkeys(result.left_out):
        print(f"  {name}: left out of the aged libraries, because {reason}")
    for problem in result.problems:
        print(f"  {problem}")
    print(f"worst {'PASS' if result.passed else 'FAIL'}: {result.summary()}")
    return 0 if result.passed else 1


def rank_command(args):
    build = Path(args.build)
    names = flows.cell_set(args.set)
    if args.report and not args.made_by:
        raise rank.RankError("the ranking report needs --made-by")
    found = flows.rank_libraries(build, Kit(args.kit), flows.chosen_levels(build, args.levels), names)
    ranking = rank.settle(found, build / "omitted.txt", Path(args.pending))
    table = rank.table_markdown(ranking)
    if args.report:
        # the section and the page are formed before the picture or the report is written
        report = Path(args.report)
        picture = report.with_name(f"{report.stem}-{args.set}.png")
        drawn = ranking.at(args.histogram_level).ranked
        section = ranking_section(ranking, args.set, args.made_by, picture.name, args.histogram_level,
                                  load_summary(build) if args.with_build else None)
        text = report.read_text() if report.is_file() else RANKING_TITLE
        page = with_section(text, ranking_heading(args.set), section)
        if drawn:
            rank.histogram_png(ranking, picture, args.histogram_level)
        else:
            # an earlier histogram would stand beside a section that has none
            picture.unlink(missing_ok=True)
        report.write_text(page)
    print(table)
    for level in ranking.levels:
        for name in level.left_out:
            print(f"{name} {rank.left_out_text(level.level_mv)}")
    if args.report:
        print(f"wrote {report} and {picture}" if drawn else f"wrote {report}, with no histogram")
    return 0


def budget_command(args):
    log = Path(args.ci_log)
    if not log.is_file():
        raise ReportError(f"{log}: no such file")
    summary = load_summary(Path(args.build))
    before = None
    if args.before_log or args.before_build:
        if not (args.before_log and args.before_build and args.before_made_by):
            raise ReportError("the figures before need --before-log, --before-build and --before-made-by")
        old_log = Path(args.before_log)
        if not old_log.is_file():
            raise ReportError(f"{old_log}: no such file")
        before = {"summary": load_summary(Path(args.before_build)),
                  "log": old_log.read_text(errors="replace"), "made_by": args.before_made_by}
        if args.before_starts:
            before["starts"] = load_starts(Path(args.before_starts[0]))
            before["starts_made_by"] = args.before_starts[1]
    text = ci_budget(summary, log.read_text(errors="replace"), args.made_by, flows.cell_set(args.set), before)
    Path(args.output).parent.mkdir(parents=True, exist_ok=True)
    Path(args.output).write_text(text)
    print(f"wrote {args.output}")
    return 0


def capacitance_check(kit, build):
    proof = capacitance.prove(build / "lib" / "fresh" / "tt.lib", kit, build / "capacitance",
                              cache=results_cache.Cache(build / "cache"))
    for key, value in proof.per_arc.items():
        print(f"{proof.cell} {key}: {value * 1000:.4f} fF by the DC sweep of AC analyses")
    errors = proof.errors
    print(f"{proof.cell} pin {proof.pin}: rise_capacitance {proof.rise_pf * 1000:.4f} fF "
          f"({errors['rise']:.3f} %), fall_capacitance {proof.fall_pf * 1000:.4f} fF ({errors['fall']:.3f} %) "
          f"against {proof.swept_pf * 1000:.4f} fF swept")
    verdict = "PASS" if proof.passed else "FAIL"
    print(f"capacitance {verdict}: bound {capacitance.BOUND_PCT:g} %")
    return 0 if proof.passed else 1


def roundtrip_sta(kit, folder):
    result = sta_proof.roundtrip_slacks(kit.liberty_file, folder)
    for delay in ("max", "min"):
        slacks = [slack for slack in result.original if slack.delay == delay]
        worst = min(slacks, key=lambda slack: float(slack.text))
        print(f"{delay}: {len(slacks)} endpoints, worst slack {worst.text} ns at {worst.endpoint}")
    for difference in result.differences:
        print(f"  {difference}")
    if not result.passed:
        print(f"roundtrip-sta FAIL: the rewrite of {kit.liberty_file.name} times differently (reports in {folder})")
        return 1
    print(f"roundtrip-sta PASS: {result.check_count} slacks and the report text are identical "
          f"on {kit.liberty_file.name} and its rewrite")
    return 0


REPORT_OUTPUTS = {"validation": "reports/validation.md", "fresh": "reports/fresh.md",
                  "full_log": "reports/full-set.md", "mapping": "reports/mapping.md"}


def report_command(args):
    modes = [mode for mode in REPORT_OUTPUTS if getattr(args, mode)]
    if len(modes) > 1:
        raise ReportError("name one of --validation, --mapping, --fresh and --full-log")
    if args.output is None:
        args.output = REPORT_OUTPUTS[modes[0]] if modes else "reports/ci-cells.md"
    if args.validation or args.mapping:
        set_name, build, made_by = args.validation or args.mapping
        output = Path(args.output)
        text = output.read_text() if output.is_file() else None
        if args.validation:
            page = validation(text, set_name, load_validation(Path(build)), made_by)
        else:
            page = mapping_page(text, set_name, load_mapping(Path(build)), made_by)
        output.parent.mkdir(parents=True, exist_ok=True)
        output.write_text(page)
        print(f"wrote {args.output}")
        return 0
    if args.full_log:
        log = Path(args.full_log)
        if not log.is_file():
            raise ReportError(f"{log}: no such file")
        if not args.made_by or not args.workers:
            raise ReportError("the full-set report needs --made-by and --workers")
        summary = load_summary(Path(args.build)) if args.with_build else None
        runs = [(name, Path(args.build) / "signoff" / name / "report.json") for name in args.signoff or []]
        section = full_run(log.read_text(errors="replace"), args.made_by, args.workers, summary, runs)
        output = Path(args.output)
        text = output.read_text() if output.is_file() else "# Runs of the full set\n"
        output.write_text(with_section(text, FULL_HEADING, section))
        print(f"wrote {args.output}")
        return 0
    if args.fresh:
        text = fresh_report([tuple(section) for section in args.fresh], Path(args.output))
        Path(args.output).parent.mkdir(parents=True, exist_ok=True)
        Path(args.output).write_text(text)
        print(f"wrote {args.output}")
        return 0
    if not args.made_by:
        raise ReportError("the ci-cells report needs --made-by")
    text = ci_cells(Path(args.build), args.made_by)
    Path(args.output).parent.mkdir(parents=True, exist_ok=True)
    Path(args.output).write_text(text)
    print(f"wrote {args.output}")
    return 0


def roundtrip_command(args):
    paths = [Path(path) for path in args.files]
    if args.kit_corners is not None:
        paths += Kit(args.kit).corner_files(args.kit_corners)
    if not paths:
        raise LibertyError("name a Liberty file or use --kit-corners")
    peer = args.peer if args.peer is not None else args.kit_corners is not None
    if args.report and not peer:
        raise LibertyError("the report needs the peer; drop --no-peer")
    output = Path(args.output) if args.output else None
    if output is not None and not output.is_dir():
        raise LibertyError(f"{output}: no such folder")

    batch = roundtrip.run_batch(paths, workers=args.workers, peer=peer, output=output)
    for error in batch.errors:
        print(f"quill-derate: {error}", file=sys.stderr)
    if batch.errors:
        roundtrip.place_rewrites(batch, output)
        return 2

    peers = {run.path: run for run in batch.peers}
    for trip in batch.trips:
        counts = trip.counts
        verdict = "equal" if trip.equal else f"DIFFERS at {trip.difference}"
        print(f"{trip.path}: {trip.size / 1e6:.1f} MB, {counts.cells} cells, {counts.tables} tables, "
              f"round-trip {verdict}, parse {trip.parse_seconds:.2f} s, write {trip.write_seconds:.2f} s, "
              f"peak {trip.peak_mb:.0f} MB")
        print(f"  dropped {len(trip.dropped)} construct{'' if len(trip.dropped) == 1 else 's'}")
        for line, text in trip.dropped:
            print(f"    {roundtrip.dropped_line(line, text)}")
        run = peers.get(trip.path)
        if run is not None:
            agreement = run.agreement
            print(f"  liberty-parser: parse {run.parse_seconds:.2f} s, peak {run.peak_mb:.0f} MB, "
                  f"{agreement.counts.attributes} attributes and {agreement.counts.table_values} table values "
                  f"compared, {agreement.total} differences")
            for text in agreement.differences:
                print(f"    {text}")

    speed = None
    if peer and args.speed_runs:
        tt = Kit(args.kit).liberty_file if args.kit_corners is not None else paths[0]
        speed = roundtrip.speed(tt, args.speed_runs)
        print(f"speed on {Path(tt).name}, {speed.runs} runs each: "
              f"quill-derate min {min(speed.ours):.2f} s, liberty-parser min {min(speed.peer):.2f} s, "
              f"ratio of medians {speed.ratio_median:.1f}")

    placed = roundtrip.place_rewrites(batch, output) if output is not None else []
    for path in placed:
        print(f"wrote {path}")
    if args.report:
        command = "quill-derate " + shlex.join(args.argv)
        text = liberty_roundtrip(batch, speed, command, time.strftime("%Y-%m-%d"), roundtrip.peer_version())
        Path(args.report).parent.mkdir(parents=True, exist_ok=True)
        Path(args.report).write_text(text)
        print(f"wrote {args.report}")

    print(f"round-trip {'PASS' if batch.passed else 'FAIL'}: {len(batch.trips)} files in {batch.seconds:.0f} s "
          f"on {batch.workers} workers")
    return 0 if batch.passed else 1


def edit_command(args):
    root = parse_file(args.input).root
    if not args.set and not args.delete:
        raise LibertyError("name an attribute with --set PATH VALUE or --delete PATH")
    for path, value in args.set or []:
        edit.set_attribute(root, path, value)
    for path in args.delete or []:
        edit.delete_attribute(root, path)
    write_file(root, args.output)
    print(f"wrote {args.output}: {len(args.set or [])} set, {len(args.delete or [])} deleted")
    return 0


def subset_command(args):
    root = edit.subset(parse_file(args.input).root, args.cells)
    write_file(root, args.output)
    print(f"wrote {args.output}: {len(args.cells)} cells")
    return 0


def split_command(args):
    parts = edit.split(parse_file(args.input).root)
    written = edit.write_texts([(f"{name}.lib", text) for name, text in parts], args.output)
    print(f"wrote {len(written)} one-cell files into {args.output}")
    return 0


def merge_command(args):
    merged = edit.merge([edit.read_part(path) for path in args.inputs])
    write_file(merged, args.output)
    print(f"wrote {args.output}: {len(args.inputs)} cells")
    return 0


def scale_command(args):
    root = parse_file(args.input).root
    factors = parse_file(args.factors).root
    result = scale.scale(root, factors, factor_label=args.factors)
    for flag in result.extrapolated:
        print(flag)
    write_file(root, args.output)
    print(f"wrote {args.output}: {result.scaled} tables scaled, {result.unscaled} without a factor table, "
          f"{len(result.extrapolated)} points extrapolated")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="quill-derate")
    parser.add_argument("--kit", default=DEFAULT_KIT)
    commands = parser.add_subparsers(dest="command", required=True)

    kit_parser = commands.add_parser("kit", help="print the kit's header, pins and grids")
    kit_parser.add_argument("--set", default="ci")
    include = kit_parser.add_mutually_exclusive_group()
    include.add_argument("--variants", action="store_true",
                         help="print signoff's include of the set's vector library (signoff/vectors.SET.toml)")
    include.add_argument("--aged", action="store_true",
                         help="print signoff's include of the set's aged library (signoff/aged.SET.toml)")
    kit_parser.add_argument("--build", help="with --aged, leave out the cells that an aged library of this "
                            "build lacks, each of which must stand on --pending")
    kit_parser.add_argument("--pending", help=f"with --build, the pending list (default {DEFAULT_PENDING})")
    kit_parser.set_defaults(handler=kit_command)

    run_parser = commands.add_parser("run", help="characterise a cell set fresh and aged")
    run_parser.add_argument("--set", default="ci")
    run_parser.add_argument("--build", default="build")
    run_parser.add_argument("--workers", type=int, default=None)
    run_parser.add_argument("--levels", type=float, nargs="+", default=list(factors.LEVELS_MV),
                            help="dVth levels in mV of the shift sessions (default all three)")
    run_parser.add_argument("--cells", nargs="+", help="only these cells of the set")
    run_parser.add_argument("--cell-list", metavar="TOML",
                            help="the cell list that holds the set (default the package's cells.toml)")
    run_parser.add_argument("--cache", help="result cache folder (default BUILD/cache)")
    run_parser.add_argument("--no-cache", action="store_true", help="simulate every session and store nothing")
    run_parser.add_argument("--cached-only", action="store_true",
                            help="fail where a session is not in the cache instead of simulating it")
    run_parser.add_argument("--review-points", metavar="PENDING",
                            help="also run the quill:point rows of this pending list (signoff/pending)")
    run_parser.set_defaults(handler=stoppable(run_command))

    bench_parser = commands.add_parser("bench", help="signoff's bench of an aged cell, from $SIGNOFF_CORNER, "
                                       "$SIGNOFF_HEADER and $SIGNOFF_NETLIST")
    bench_parser.add_argument("kind", choices=["aged"])
    bench_parser.add_argument("--cell", required=True)
    bench_parser.add_argument("--build", default="build")
    bench_parser.set_defaults(handler=stoppable(bench_command))

    age_parser = commands.add_parser("age", help="the aged library of each level from the built fresh and vector "
                                     "libraries, each arc edge from its worst vector")
    age_parser.add_argument("--build", default="build")
    age_parser.add_argument("--levels", type=float, nargs="+",
                            help="dVth levels in mV among those the run wrote (default all of them, from "
                            "build/summary.json); the earlier aged libraries are removed")
    age_parser.set_defaults(handler=age_command)

    study_parser = commands.add_parser("study", help="compare interpolants on the held-out points of every "
                                       "pair's direct-run grid")
    study_parser.add_argument("--set", default="ci")
    study_parser.add_argument("--build", default="build/study")
    study_parser.add_argument("--cache", help="result cache folder (default BUILD/cache)")
    study_parser.add_argument("--workers", type=int, default=None)
    study_parser.add_argument("--report", help="write the study's report here")
    study_parser.add_argument("--points", help="write every held-out point of the final grids as csv here")
    study_parser.add_argument("--made-by", help="the run that made the figures")
    study_parser.set_defaults(handler=stoppable(study_command))

    classes_parser = commands.add_parser("classes", help="the run classes of each cell's timing groups, from "
                                         "its stress analysis")
    classes_cells = classes_parser.add_mutually_exclusive_group()
    classes_cells.add_argument("--set", default="ci")
    classes_cells.add_argument("--cells", nargs="+", help="these cells of the kit, in or out of a set")
    classes_parser.add_argument("--build", default="build/classes")
    classes_parser.add_argument("--cache", help="result cache folder (default BUILD/cache)")
    classes_parser.add_argument("--each", action="store_true", help="print every class with its devices taken as off")
    classes_parser.set_defaults(handler=stoppable(classes_command))

    check_parser = commands.add_parser("check", help="the project's own checks on a build")
    check_parser.add_argument("name", choices=["aged-edge", "omitted", "roundtrip-sta", "capacitance", "worst", "mapping",
                                               "validation"])
    check_parser.add_argument("--pending", default="signoff/pending")
    check_parser.add_argument("--build", default="build")
    check_parser.add_argument("--level", type=float, default=51.5)
    check_parser.set_defaults(handler=check_command)

    rank_parser = commands.add_parser("rank", help="cells against inv_1 at each level from the built aged libraries")
    rank_parser.add_argument("--build", default="build")
    rank_parser.add_argument("--set", default="ci", help="the cells to rank, which also name the report's section")
    rank_parser.add_argument("--levels", type=float, nargs="+",
                             help="dVth levels in mV among those the run wrote (default all of them, from "
                             "build/summary.json)")
    rank_parser.add_argument("--report", help="write the set's section of this report (reports/ranking.md) and "
                             "its histogram beside it")
    rank_parser.add_argument("--made-by", help="the run that made the libraries")
    rank_parser.add_argument("--with-build", action="store_true",
                             help="add the stage times of the run in --build to the section")
    rank_parser.add_argument("--histogram-level", type=float, default=51.5)
    rank_parser.add_argument("--pending", default="signoff/pending",
                             help="the pending list that must name each cell an aged library leaves out")
    rank_parser.set_defaults(handler=rank_command)

    report_parser = commands.add_parser("report", help="the short report of a ci run and its signoff")
    report_parser.add_argument("--build", default="build")
    report_parser.add_argument("--output", help="the page to write, by default reports/ci-cells.md, or "
                               "reports/validation.md, mapping.md, fresh.md or full-set.md for the modes below")
    report_parser.add_argument("--made-by", help="the run that made the figures")
    report_parser.add_argument("--fresh", nargs=3, action="append", metavar=("SET", "SIGNOFF_FOLDER", "MADE_BY"),
                               help="write reports/fresh.md from signoff's fresh run of a set instead")
    report_parser.add_argument("--validation", nargs=3, metavar=("SET", "BUILD", "MADE_BY"),
                               help="write the set's section of reports/validation.md from BUILD/validation.json "
                               "instead")
    report_parser.add_argument("--mapping", nargs=3, metavar=("SET", "BUILD", "MADE_BY"),
                               help="write the set's section of reports/mapping.md from BUILD/mapping.json instead")
    report_parser.add_argument("--full-log", help="write the full set's section of --output (reports/full-set.md) "
                               "from a run log whose lines lead with the epoch second")
    report_parser.add_argument("--with-build", action="store_true",
                               help="with --full-log, add the stages and grids of the finished run in --build")
    report_parser.add_argument("--signoff", nargs="+", metavar="NAME",
                               help="with --full-log, the signoff runs on --build to name (vectors-full)")
    report_parser.add_argument("--workers", type=int, help="workers of the run behind --full-log")
    report_parser.set_defaults(handler=report_command)

    budget_parser = commands.add_parser("budget", help="the CI budget report from a .ci/run log and its build")
    budget_parser.add_argument("--ci-log", required=True, help="what .ci/run printed")
    budget_parser.add_argument("--build", default="build")
    budget_parser.add_argument("--set", default="ci")
    budget_parser.add_argument("--output", default="reports/ci-budget.md")
    budget_parser.add_argument("--made-by", required=True, help="the run that made the figures")
    budget_parser.add_argument("--before-log", help="an older .ci/run log, shown beside this one")
    budget_parser.add_argument("--before-build", help="the build of that older run")
    budget_parser.add_argument("--before-made-by", help="the older run that made the figures before")
    budget_parser.add_argument("--before-starts", nargs=2, metavar=("JSON", "MADE_BY"),
                               help="per-cell session starts before (session_starts of tools/deck_values.py)")
    budget_parser.set_defaults(handler=budget_command)

    lib_parser = commands.add_parser("lib", help="Liberty file tools")
    lib_commands = lib_parser.add_subparsers(dest="lib_command", required=True)
    roundtrip_parser = lib_commands.add_parser("roundtrip", help="parse, write, parse and compare")
    roundtrip_parser.add_argument("files", nargs="*", help="Liberty files")
    roundtrip_parser.add_argument("--kit-corners", nargs="*", metavar="CORNER",
                                  help="the kit's corner files, every one or those named (tt_025C_1v80)")
    roundtrip_parser.add_argument("--peer", action=argparse.BooleanOptionalAction, default=None,
                                  help="also read each file with liberty-parser (on by default with --kit-corners)")
    roundtrip_parser.add_argument("--speed-runs", type=int, default=5,
                                  help="parses of the tt file by each parser for the speed comparison")
    roundtrip_parser.add_argument("--workers", type=int, default=None)
    roundtrip_parser.add_argument("--output", help="folder for the rewrites, written only when every file passes")
    roundtrip_parser.add_argument("--report", help="write the short report here")
    roundtrip_parser.set_defaults(handler=roundtrip_command)

    edit_parser = lib_commands.add_parser("edit", help="set or delete attributes by path")
    edit_parser.add_argument("input")
    edit_parser.add_argument("-o", "--output", required=True)
    edit_parser.add_argument("--set", nargs=2, action="append", metavar=("PATH", "VALUE"),
                             help="for example cell(sky130_fd_sc_hd__inv_1)/pin(A)/capacitance 0.0024")
    edit_parser.add_argument("--delete", action="append", metavar="PATH")
    edit_parser.set_defaults(handler=edit_command)

    subset_parser = lib_commands.add_parser("subset", help="the header and the listed cells")
    subset_parser.add_argument("input")
    subset_parser.add_argument("cells", nargs="+")
    subset_parser.add_argument("-o", "--output", required=True)
    subset_parser.set_defaults(handler=subset_command)

    split_parser = lib_commands.add_parser("split", help="one file a cell, each with the header")
    split_parser.add_argument("input")
    split_parser.add_argument("-o", "--output", required=True, help="folder for the one-cell files")
    split_parser.set_defaults(handler=split_command)

    merge_parser = lib_commands.add_parser("merge", help="one-cell files under one header")
    merge_parser.add_argument("inputs", nargs="+")
    merge_parser.add_argument("-o", "--output", required=True)
    merge_parser.set_defaults(handler=merge_command)

    scale_parser = lib_commands.add_parser("scale", help="multiply each table by its factor table")
    scale_parser.add_argument("input")
    scale_parser.add_argument("factors", help="factor library")
    scale_parser.add_argument("-o", "--output", required=True)
    scale_parser.set_defaults(handler=scale_command)

    args = parser.parse_args(argv)
    args.argv = sys.argv[1:] if argv is None else list(argv)
    try:
        return args.handler(args)
    except (KitError, LibertyError, flows.FlowError, checks.CheckError, idvg.IdVgError,
            ReportError, SessionError, NgspiceError, OutputError, stress.StressError,
            library.LibraryError, sta_proof.StaProofError, results_cache.CacheError,
            capacitance.CapacitanceError, factors.FactorError, grids.GridError, worst.WorstError,
            worst_check.WorstCheckError, rank.RankError, LogicError, validate.ValidationError,
            mapping.MappingError) as error:
        print(f"quill-derate: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
