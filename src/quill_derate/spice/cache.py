import hashlib
import os
import re
import tempfile
from pathlib import Path

from . import runner

END_MARK = "QD CACHE END"
# the modules whose code writes the decks and reads their output
MEASUREMENT_SOURCES = ("characterize.py", "stress.py", "idvg.py", "spice/runner.py", "spice/deck.py",
                       "spice/cache.py")
PACKAGE = Path(__file__).resolve().parent.parent

_INCLUDE = re.compile(r'^[ \t]*\.(?:include|inc|lib)[ \t]+("[^"]+"|\S+)(?:[ \t]+(\S+))?',
                      re.IGNORECASE | re.MULTILINE)


class CacheError(RuntimeError):
    pass


def referenced_files(text: str, folder: Path) -> list:
    """Files that .include, .inc and .lib FILE SECTION lines name, relative to folder."""
    found = []
    for match in _INCLUDE.finditer(text):
        name, section = match.groups()
        quoted = name.startswith('"')
        # .lib with one bare word opens a section of a library file
        if match.group(0).lstrip().lower().startswith(".lib") and section is None and not quoted:
            continue
        path = Path(name.strip('"'))
        found.append(path if path.is_absolute() else folder / path)
    return found


def measurement_version() -> str:
    digest = hashlib.sha256()
    for name in MEASUREMENT_SOURCES:
        digest.update(name.encode() + b"\0" + (PACKAGE / name).read_bytes())
    return digest.hexdigest()


class Cache:
    """Raw ngspice output by a key of the deck, every file it reads, ngspice and the measurement code."""

    def __init__(self, folder: Path, ngspice_version=None, measurement=None, only=False):
        self.folder = Path(folder)
        self.only = only
        self._ngspice_version = ngspice_version
        self._measurement = measurement
        self._file_digests = {}
        self.hits = 0
        self.misses = 0

    def settle(self):
        """Fix the version strings before the cache goes to worker processes."""
        return self.ngspice_version, self.measurement

    @property
    def ngspice_version(self) -> str:
        if self._ngspice_version is None:
            self._ngspice_version = runner.ngspice_version()
        return self._ngspice_version

    @property
    def measurement(self) -> str:
        if self._measurement is None:
            self._measurement = measurement_version()
        return self._measurement

    def file_digest(self, path: Path, seen: set) -> str:
        """Digest of a file and, in turn, of every file it includes; once a run for each file."""
        path = Path(path).resolve()
        if path in self._file_digests:
            return self._file_digests[path]
        if path in seen:
            return "cycle:" + str(path)
        seen.add(path)
        try:
            data = path.read_bytes()
        except FileNotFoundError:
            # a library section the deck never opens may name a file the kit lacks
            return "missing:" + str(path)
        digest = hashlib.sha256(data)
        text = data.decode("utf-8", errors="replace")
        for included in referenced_files(text, path.parent):
            digest.update(self.file_digest(included, seen).encode())
        self._file_digests[path] = digest.hexdigest()
        return self._file_digests[path]

    def key(self, deck: str, folder: Path) -> str:
        # the deck's own file names are replaced by their digests, so the key
        # holds no build path and a moved build still hits
        text = deck
        files = []
        for path in referenced_files(deck, Path(folder)):
            if not path.is_file():
                raise CacheError(f"the deck includes {path}, which is missing")
            files.append(self.file_digest(path, set()))
            text = text.replace(str(path), files[-1])
        digest = hashlib.sha256()
        # the digests enter on their own too, as a relative name is not replaced in the text
        for part in (text, *files, self.ngspice_version, self.measurement):
            digest.update(part.encode() + b"\0")
        return digest.hexdigest()

    def path(self, key: str) -> Path:
        return self.folder / key[:2] / f"{key}.out"

    def load(self, key: str):
        """The stored output, or None when there is none or it is torn."""
        try:
            text = self.path(key).read_text(encoding="utf-8")
        except (FileNotFoundError, UnicodeDecodeError):
            self.misses += 1
            return None
        body, _, last = text.rstrip("\n").rpartition("\n")
        if last != f"{END_MARK} {key}":
            self.misses += 1
            return None
        self.hits += 1
        return body + "\n"

    def store(self, key: str, output: str):
        target = self.path(key)
        target.parent.mkdir(parents=True, exist_ok=True)
        handle, temporary = tempfile.mkstemp(prefix=f".{key[:12]}.", suffix=".tmp", dir=target.parent)
        try:
            with os.fdopen(handle, "w", encoding="utf-8") as stream:
                stream.write(output.rstrip("\n") + f"\n{END_MARK} {key}\n")
            os.replace(temporary, target)
        except BaseException:
            Path(temporary).unlink(missing_ok=True)
            raise


def run(deck: str, folder: Path, name: str, session: str, parse, cache=None):
    """Parsed output of a deck, from the cache when it holds a complete entry.

    Only an output that parses is stored, so a garbled or cut session is run
    again next time. Returns the parsed result and whether it came from the cache.
    """
    if cache is None:
        return parse(runner.run(deck, folder, name, session=session)), False
    key = cache.key(deck, folder)
    stored = cache.load(key)
    if stored is not None:
        return parse(stored), True
    if cache.only:
        raise CacheError(f"session {session} is not in the cache {cache.folder} (key {key[:12]})")
    output = runner.run(deck, folder, name, session=session)
    parsed = parse(output)
    cache.store(key, output)
    return parsed, False
