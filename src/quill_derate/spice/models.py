import re
from pathlib import Path

_OPEN = re.compile(r"^\.lib\s+(\S+)\s*$", re.IGNORECASE)
_CLOSE = re.compile(r"^\.endl\b", re.IGNORECASE)
_INCLUDE = re.compile(r'^\.(?:include|inc)\s+("[^"]*"|\'[^\']*\'|\S+)\s*$', re.IGNORECASE)
_PARAM = re.compile(r"^\.param\s", re.IGNORECASE)


class ModelError(RuntimeError):
    pass


def section_lines(library: Path, section: str) -> str:
    """One section of a model library as deck lines: its .param and .include lines in order."""
    # ngspice reads the whole file for .lib FILE SECTION (6.4 s against 0.49 s
    # on sky130), so the deck takes the section's own lines, each include
    # resolved against the library's folder
    library = Path(library).absolute()
    try:
        text = library.read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise ModelError(f"cannot read the model library {library}: {error}") from None
    lines = text.splitlines()
    start = None
    for number, line in enumerate(lines, 1):
        found = _OPEN.match(line.strip())
        if found and found.group(1).lower() == section.lower():
            start = number
            break
    if start is None:
        raise ModelError(f"{library}: no section {section!r} (no line '.lib {section}')")

    kept = []
    for number in range(start + 1, len(lines) + 1):
        line = lines[number - 1].strip()
        where = f"{library}:{number}"
        if not line or line.startswith("*"):
            continue
        if _CLOSE.match(line):
            closed = line.split()[1:]
            if closed and closed[0].lower() != section.lower():
                raise ModelError(f"{where}: section {section!r} ends with '{line}'")
            break
        if line.lower().startswith(".lib"):
            raise ModelError(f"{where}: a nested '.lib' inside section {section!r} is not supported: {line}")
        if line.startswith("+"):
            raise ModelError(f"{where}: a continued line inside section {section!r} is not supported: {line}")
        include = _INCLUDE.match(line)
        if include:
            name = include.group(1).strip("\"'")
            path = Path(name) if Path(name).is_absolute() else library.parent / name
            if not path.is_file():
                raise ModelError(f"{where}: the include {name} does not exist ({path})")
            kept.append(f'.include "{path}"')
        elif _PARAM.match(line):
            kept.append(line)
        else:
            raise ModelError(f"{where}: a line inside section {section!r} that is neither .param nor "
                             f".include: {line}")
    else:
        raise ModelError(f"{library}: section {section!r} from line {start} has no '.endl'")
    if not kept:
        raise ModelError(f"{library}:{start}: section {section!r} holds no .param or .include line")
    return "\n".join(kept)
