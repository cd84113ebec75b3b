"""Values and times of chosen sessions, and the comparison of two such runs.

The quill_derate package is taken from the import path, so the same script
runs an older checkout (PYTHONPATH=OLD/src) and the current one.
"""
import argparse
import json
import statistics
import sys
import time
from pathlib import Path

STAGES = ("fresh", "shift")


def chosen_sessions(flow, names: list, stage: str, first_only: bool) -> list:
    from quill_derate import flow as flows

    if stage == "fresh":
        sessions, _ = flow.fresh_sessions(names)
    else:
        stressed = flow.stress(names)
        if hasattr(flow, "growths"):
            # grids per arc and shared run: the first round of each cell, or its first session
            # a run class grows one grid, as the run does, where the checkout has classes
            extra = {"classes": flow.run_classes(names, stressed)} if hasattr(flow, "run_classes") else {}
            rounds = [task.first() for task in flow.growths(names, stressed, **extra)]
            return [found[0] for found in rounds if found] if first_only else [
                session for found in rounds for session in found]
        sessions, plan = flow.shift_sessions(names, stressed, flows.shift_positions())
        if first_only:
            firsts = {}
            for session, (cell, *_rest) in zip(sessions, plan):
                firsts.setdefault(cell, session)
            sessions = list(firsts.values())
    return sessions


def empty_deck(session, kit, header) -> str:
    """The session's deck with no points: ngspice's start, the models and the circuit."""
    empty = type(session)(**{**session.__dict__, "points": []})
    # batch ngspice fails a control block that runs no analysis, so one op stands in
    return empty.deck(kit, header).replace('echo "QD END"', 'op\necho "QD END"')


def write_empty_decks(args) -> list:
    """One empty session deck a cell, from its first session of the stage, for timing as a whole process."""
    from quill_derate import flow as flows
    from quill_derate.kit import Kit

    kit = Kit("sky130hd")
    build = Path(args.build)
    flow = flows.Flow(build, kit, 1, cache=None)
    names = flows.cell_set(args.set)
    if args.cells:
        names = [name for name in names if name in args.cells]
    written = []
    for session in chosen_sessions(flow, names, args.stage, True):
        if session.kind != "delay" or any(session.subckt == Path(path).stem for path in written):
            continue
        path = Path(args.output) / f"{session.subckt}.sp"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(empty_deck(session, kit, flow.header))
        written.append(path)
    return written


def session_start(session, kit, header, folder: Path, runs: int) -> float:
    """Mean wall time of the session's deck with no points: ngspice's start and model load."""
    from quill_derate.spice import runner

    deck = empty_deck(session, kit, header)
    seconds = []
    for number in range(runs):
        start = time.perf_counter()
        runner.run(deck, folder / f"start{number}", session=f"{session.name} start")
        seconds.append(time.perf_counter() - start)
    return statistics.mean(seconds)


def run(args) -> dict:
    from quill_derate import flow as flows
    from quill_derate.kit import Kit

    kit = Kit("sky130hd")
    build = Path(args.build)
    flow = flows.Flow(build, kit, args.workers, cache=None)
    names = flows.cell_set(args.set)
    if args.cells:
        names = [name for name in names if name in args.cells]
    sessions = chosen_sessions(flow, names, args.stage, args.first_block)
    started = time.perf_counter()
    [measured] = flow.pool([(args.stage, sessions, flow.runs(args.stage))])
    wall = time.perf_counter() - started
    starts = {}
    for session in sessions:
        cell = session.subckt
        if cell not in starts and args.start_runs:
            starts[cell] = session_start(session, kit, flow.header, build / "starts" / cell, args.start_runs)
    result = {"source": str(Path(flows.__file__).resolve().parents[1]), "stage": args.stage,
              "workers": flow.workers, "wall_seconds": round(wall, 2), "session_starts": starts, "sessions": {}}
    for found in measured:
        session = found.session
        if found.error:
            raise SystemExit(f"session {session.name} failed: {found.error}")
        result["sessions"][session.name] = {
            "cell": session.subckt, "kind": session.kind, "seconds": round(found.seconds, 3),
            "transients": found.transients, "start": getattr(found, "start", None),
            "points": {"/".join(f"{part:g}" if isinstance(part, float) else str(part) for part in key):
                       {"values": point.values, "failed": point.failed}
                       for key, point in found.points.items()}}
    return result


def compare(old: dict, new: dict) -> dict:
    """Every printed value of the older run against the newer one.

    A session, point or field of the older run that the newer one lacks is
    an error, because nothing may be compared by default. Fields that only
    the newer deck prints are listed apart.
    """
    missing = sorted(set(old["sessions"]) ^ set(new["sessions"]))
    if missing:
        raise ValueError(f"session {missing[0]} is in one run only")
    counted, differences, new_fields = 0, [], set()
    for name in sorted(old["sessions"]):
        before, after = old["sessions"][name]["points"], new["sessions"][name]["points"]
        lacking = sorted(set(before) ^ set(after))
        if lacking:
            raise ValueError(f"session {name}: point {lacking[0]} is in one run only")
        for key in sorted(before):
            first, second = before[key], after[key]
            if sorted(first["failed"]) != sorted(second["failed"]):
                differences.append((name, key, "failed", first["failed"], second["failed"]))
            new_fields |= set(second["values"]) - set(first["values"]) - set(first["failed"])
            for field in sorted(first["values"]):
                if field in second["failed"]:
                    continue
                if field not in second["values"]:
                    raise ValueError(f"session {name}: point {key} lacks {field} in the newer run")
                counted += 1
                if first["values"][field] != second["values"][field]:
                    differences.append((name, key, field, first["values"][field], second["values"][field]))
    return {"values": counted, "differences": differences, "new_fields": sorted(new_fields)}


def times(run: dict) -> dict:
    """Per cell: transients, their mean, the session starts, and the rest of each point's time."""
    cells = {}
    for found in run["sessions"].values():
        entry = cells.setdefault(found["cell"], {"transients": [], "points": 0, "seconds": 0.0, "sessions": 0,
                                                 "printed_starts": []})
        entry["transients"] += found["transients"]
        entry["points"] += len(found["points"])
        entry["seconds"] += found["seconds"]
        entry["sessions"] += 1
        if found.get("start") is not None:
            entry["printed_starts"].append(found["start"])
    rows = {}
    for cell, entry in cells.items():
        start = run["session_starts"].get(cell)
        transients = entry["transients"]
        printed = entry["printed_starts"]
        # a start printed in every session is that session's own; else the empty session stands in
        starts = sum(printed) if len(printed) == entry["sessions"] else (
            None if start is None else start * entry["sessions"])
        rest = None
        if starts is not None and entry["points"]:
            rest = (entry["seconds"] - starts - sum(transients)) / entry["points"]
        rows[cell] = {"transients": len(transients),
                      "mean_s": statistics.mean(transients) if transients else None,
                      "start_s": start, "printed_start_s": statistics.mean(printed) if printed else None,
                      "other_per_point_s": rest, "sessions": entry["sessions"],
                      "session_seconds": entry["seconds"]}
    return rows


def shown(value, digits: int) -> str:
    return "not measured" if value is None else f"{value:.{digits}f}"


def section(title: str, old: dict, new: dict) -> list:
    found = compare(old, new)
    seconds = [sum(entry["seconds"] for entry in run["sessions"].values()) for run in (old, new)]
    lines = [f"## {title}", "",
             f"{len(old['sessions'])} sessions, {found['values']} printed values compared, "
             f"{len(found['differences'])} differ."]
    if found["new_fields"]:
        lines[-1] += f" Only the newer deck prints {', '.join(found['new_fields'])}."
    if found["differences"]:
        lines += ["", "| Session | Point | Field | Before | After |", "|---|---|---|---|---|"]
        lines += [f"| {name} | {key} | {field} | {first} | {second} |"
                  for name, key, field, first, second in found["differences"]]
    lines += ["", "| Run | Workers | Wall time (s) | Session seconds |", "|---|---|---|---|",
              f"| before | {old['workers']} | {old['wall_seconds']:.0f} | {seconds[0]:.0f} |",
              f"| after | {new['workers']} | {new['wall_seconds']:.0f} | {seconds[1]:.0f} |", "",
              "| Cell | Transients | Mean transient before (s) | After (s) | Empty session before (s) | After (s) "
              "| Start printed in session (s) | Rest of a point before (s) | After (s) |",
              "|---|---|---|---|---|---|---|---|---|"]
    before, after = times(old), times(new)
    for cell in sorted(before):
        first, second = before[cell], after.get(cell, {})
        lines.append(f"| {cell} | {first['transients']} | {shown(first['mean_s'], 4)} | "
                     f"{shown(second.get('mean_s'), 4)} | {shown(first['start_s'], 2)} | "
                     f"{shown(second.get('start_s'), 2)} | {shown(second.get('printed_start_s'), 2)} | "
                     f"{shown(first['other_per_point_s'], 4)} | {shown(second.get('other_per_point_s'), 4)} |")
    return lines


BUILD_FILES = ("lib/fresh/tt.lib", "lib/vectors/*.lib", "lib/factors/*.lib", "lib/aged/*.lib", "shifts.json")


def same_builds(old: Path, new: Path) -> tuple[list, list]:
    """The libraries and shift tables of two builds, byte by byte: (equal files, differing files)."""
    names = sorted({path.relative_to(old).as_posix() for pattern in BUILD_FILES for path in old.glob(pattern)})
    if not names:
        raise ValueError(f"{old} holds no library or shift table")
    equal, differing = [], []
    for name in names:
        if not (new / name).is_file():
            raise ValueError(f"{new / name}: no such file")
        (equal if (old / name).read_bytes() == (new / name).read_bytes() else differing).append(name)
    extra = sorted({path.relative_to(new).as_posix() for pattern in BUILD_FILES for path in new.glob(pattern)}
                   - set(names))
    if extra:
        raise ValueError(f"{new / extra[0]} is in the newer build only")
    return equal, differing


OUTPUT_FOLDERS = ("runs", "idvg", "capacitance")


def printed_lines(path: Path) -> list:
    """The points a session printed, each as its tag and its fields as printed.

    A point is a QD line of fields, or an operating point's block of
    `node = value` lines between `QD BEGIN tag` and `QD STOP`.
    """
    found, block = [], None
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        parts = line.split()
        if block is not None:
            if parts == ["QD", "STOP"]:
                found.append(block)
                block = None
            elif len(parts) == 3 and parts[1] == "=":
                block[1].append((parts[0], parts[2]))
            elif parts:
                raise ValueError(f"{path}:{number}: cannot read {line.strip()!r} in the block of {block[0]}")
            continue
        if parts[:2] == ["QD", "BEGIN"] and len(parts) == 3:
            block = (parts[2], [])
            continue
        if not parts or parts[0] != "QD" or parts[1:] == ["END"]:
            continue
        fields = []
        for token in parts[2:]:
            name, equals, value = token.partition("=")
            if not equals or not name:
                raise ValueError(f"{path}:{number}: cannot read {token!r}")
            fields.append((name, value))
        if len(parts) < 3:
            raise ValueError(f"{path}:{number}: a QD line without fields")
        found.append((parts[1], fields))
    if block is not None:
        raise ValueError(f"{path}: the block of {block[0]} has no QD STOP")
    if not found:
        raise ValueError(f"{path}: no QD line")
    return found


def session_outputs(build: Path) -> dict:
    return {path.relative_to(build).as_posix(): path for folder in OUTPUT_FOLDERS
            for path in sorted((build / folder).glob("**/ngspice.out"))}


def same_outputs(old: Path, new: Path) -> dict:
    """Every printed value of every session that ran in two builds, paired by run folder."""
    before, after = session_outputs(Path(old)), session_outputs(Path(new))
    if not before:
        raise ValueError(f"{old} holds no session output")
    one_only = sorted(set(before) ^ set(after))
    if one_only:
        raise ValueError(f"session output {one_only[0]} is in one build only")
    counted, differences = 0, []
    for name in sorted(before):
        first, second = printed_lines(before[name]), printed_lines(after[name])
        if [tag for tag, _ in first] != [tag for tag, _ in second]:
            raise ValueError(f"{name}: the two runs printed other points")
        for (tag, fields), (_, others) in zip(first, second):
            if [field for field, _ in fields] != [field for field, _ in others]:
                raise ValueError(f"{name}: point {tag} printed other fields")
            for (field, value), (_, other) in zip(fields, others):
                counted += 1
                if value != other:
                    differences.append((name, tag, field, value, other))
    return {"sessions": len(before), "values": counted, "differences": differences}


def outputs_section(title: str, old: Path, new: Path) -> list:
    found = same_outputs(old, new)
    lines = [f"## {title}", "", f"{found['sessions']} sessions, {found['values']} printed values compared as "
             f"printed, {len(found['differences'])} differ."]
    if found["differences"]:
        lines += ["", "| Session | Point | Field | Before | After |", "|---|---|---|---|---|"]
        lines += [f"| {name} | {tag} | {field} | {first} | {second} |"
                  for name, tag, field, first, second in found["differences"]]
    return lines


def starts_section(title: str, starts: dict) -> list:
    """Median wall time of each cell's empty session with each deck, and their ratio."""
    lines = [f"## {title}", "", "| Cell | Before (s) | After (s) | After over before |", "|---|---|---|---|"]
    for cell in sorted(starts):
        before, after = float(starts[cell]["before_s"]), float(starts[cell]["after_s"])
        if not (before > 0 and after > 0):
            raise ValueError(f"{cell}: a session start of {before} or {after} s is not a time")
        lines.append(f"| {cell} | {before:.2f} | {after:.2f} | {after / before:.3f} |")
    if not starts:
        raise ValueError(f"{title}: no session start")
    return lines


def builds_section(title: str, old: Path, new: Path) -> list:
    equal, differing = same_builds(Path(old), Path(new))
    lines = [f"## {title}", "", f"{len(equal) + len(differing)} files compared byte by byte, "
             f"{len(differing)} differ: {', '.join(f'`{name}`' for name in equal + differing)}."]
    if differing:
        lines += ["", "Differing: " + ", ".join(f"`{name}`" for name in differing) + "."]
    return lines


DECK_REPAIR = ("Deck repairs: values and times before and after",
               "the older deck (`alterparam` and `reset` at every point, every transient to its stop time) and "
               "the newer one (`alter`, and an early stop for delay transients)")


def report(pairs: list, made_by: str, builds: list = (), remarks: dict | None = None, outputs: list = (),
           title: str = DECK_REPAIR[0], decks: str = DECK_REPAIR[1], starts: list = ()) -> str:
    lines = [f"# {title}", "",
             f"Made by {made_by}, and written by `tools/deck_values.py report`. Each pair of runs simulated the "
             f"same sessions with {decks}, without the "
             "result cache. A value agrees when the printed digits are equal. A transient's time is ngspice's "
             "analysis time. The empty session is the same deck with no point and one operating point, timed "
             "as a whole process, and the rest of a point is a session's time less its start and its "
             "transients, over its points. The start is the one the session printed where every session "
             "printed one (the newer deck), and the empty session's time otherwise."]
    remarks = dict(remarks or {})
    titles = [name for name, *_ in [*pairs, *builds, *outputs, *starts]]
    unknown = sorted(set(remarks) - set(titles))
    if unknown:
        raise ValueError(f"a remark names no section: {unknown[0]}")
    for title, old, new in pairs:
        lines += [""] + section(title, old, new) + (["", remarks[title]] if title in remarks else [])
    for title, old, new in outputs:
        lines += [""] + outputs_section(title, old, new) + (["", remarks[title]] if title in remarks else [])
    for title, found in starts:
        lines += [""] + starts_section(title, found) + (["", remarks[title]] if title in remarks else [])
    for title, old, new in builds:
        lines += [""] + builds_section(title, old, new) + (["", remarks[title]] if title in remarks else [])
    return "\n".join(lines) + "\n"


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    runner = commands.add_parser("run", help="run sessions and write their values and times as json")
    runner.add_argument("--set", default="ci")
    runner.add_argument("--cells", nargs="+")
    runner.add_argument("--stage", choices=STAGES, required=True)
    runner.add_argument("--first-block", action="store_true",
                        help="only each cell's first shift session (of its first round, with grids per pair)")
    runner.add_argument("--workers", type=int, default=None)
    runner.add_argument("--start-runs", type=int, default=3, help="empty sessions a cell to time the start")
    runner.add_argument("--build", required=True)
    runner.add_argument("--output", required=True)
    empties = commands.add_parser("empty", help="write each cell's empty session deck, to time its start")
    empties.add_argument("--set", default="ci")
    empties.add_argument("--cells", nargs="+")
    empties.add_argument("--stage", choices=STAGES, default="fresh")
    empties.add_argument("--build", required=True)
    empties.add_argument("--output", required=True, help="folder for the decks, one a cell")
    reporter = commands.add_parser("report", help="compare pairs of runs value by value")
    reporter.add_argument("--pair", nargs=3, action="append", default=[], metavar=("TITLE", "BEFORE", "AFTER"))
    reporter.add_argument("--builds", nargs=3, action="append", default=[], metavar=("TITLE", "BEFORE", "AFTER"),
                          help="two build folders whose libraries and shift tables must be equal")
    reporter.add_argument("--remark", nargs=2, action="append", default=[], metavar=("TITLE", "TEXT"),
                          help="a paragraph after the section of that title, such as the cause of a difference")
    reporter.add_argument("--outputs", nargs=3, action="append", default=[], metavar=("TITLE", "BEFORE", "AFTER"),
                          help="two build folders whose sessions all ran: every printed value of each session")
    reporter.add_argument("--starts", nargs=2, action="append", default=[], metavar=("TITLE", "JSON"),
                          help="each cell's empty-session time with each deck, {cell: {before_s, after_s}}")
    reporter.add_argument("--title", default=DECK_REPAIR[0])
    reporter.add_argument("--decks", default=DECK_REPAIR[1], help="the two decks compared, as a phrase")
    reporter.add_argument("--made-by", required=True)
    reporter.add_argument("--output", help="write the report here, else print it")
    args = parser.parse_args(argv)
    if args.command == "empty":
        for path in write_empty_decks(args):
            print(f"wrote {path}")
        return 0
    if args.command == "run":
        result = run(args)
        Path(args.output).parent.mkdir(parents=True, exist_ok=True)
        Path(args.output).write_text(json.dumps(result))
        print(f"wrote {args.output}: {len(result['sessions'])} sessions in {result['wall_seconds']:.0f} s")
        return 0
    if not (args.pair or args.builds or args.outputs or args.starts):
        print("deck_values: nothing to compare (give --pair, --outputs or --builds)", file=sys.stderr)
        return 2
    try:
        pairs = [(title, *(json.loads(Path(path).read_text()) for path in (before, after)))
                 for title, before, after in args.pair]
        starts = [(title, json.loads(Path(path).read_text())) for title, path in args.starts]
        text = report(pairs, args.made_by, args.builds, dict(args.remark), args.outputs, args.title, args.decks,
                      starts)
    except (OSError, ValueError, KeyError) as error:
        print(f"deck_values: {error}", file=sys.stderr)
        return 2
    if args.output:
        Path(args.output).write_text(text)
        print(f"wrote {args.output}")
    else:
        print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
