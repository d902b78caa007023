import fcntl
import hashlib
import os
import re
import shutil
import subprocess
import threading
from contextlib import contextmanager
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
# under build/ and named relative to the tree, so that a planted fault's copy of the tree starts with the spec
# stage's entries and reruns only the decks whose circuit the fault touches
FOLDER = ROOT / "build" / "deck-cache"
# written by the run itself, not by ngspice
OWN_FILES = {"deck.sp", ".spiceinit"}
MANIFEST = "manifest.txt"
FORMAT = "deck-cache 1"

INCLUDE = re.compile(r"^\s*\.(?:include|inc|lib)\s+(\S+)", re.I)
SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.I)
ENDS = re.compile(r"^\s*\.ends\b", re.I)

_version = None
_version_lock = threading.Lock()


class CacheError(Exception):
    pass


def logical_lines(text):
    """Lines with their '+' continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def instances(text):
    """Names of the subcircuits that X lines of the text call (kit devices among them)."""
    names = set()
    for line in logical_lines(text):
        if not line[:1] in ("x", "X"):
            continue
        tokens = [token for token in line.split() if "=" not in token]
        if len(tokens) >= 2:
            names.add(tokens[-1].lower())
    return names


def split_netlist(text):
    """Subcircuit bodies by lower-case name, and the lines outside every subcircuit."""
    blocks, outside, name, body = {}, [], None, []
    for line in text.splitlines():
        if name is None:
            match = SUBCKT.match(line)
            if match:
                name, body = match.group(1).lower(), [line]
            else:
                outside.append(line)
        else:
            body.append(line)
            if ENDS.match(line):
                if name in blocks:
                    raise CacheError(f"subcircuit {name} is defined twice")
                blocks[name] = "\n".join(body)
                name = None
    if name is not None:
        raise CacheError(f"subcircuit {name} has no .ends")
    return blocks, "\n".join(outside)


def closure(names, blocks):
    """The netlist's subcircuits that the names reach, directly or through other subcircuits."""
    reached, pending = set(), [name for name in names if name in blocks]
    while pending:
        name = pending.pop()
        if name in reached:
            continue
        reached.add(name)
        pending += [inner for inner in instances(blocks[name]) if inner in blocks and inner not in reached]
    return sorted(reached)


def ngspice_version():
    global _version
    with _version_lock:
        if _version is None:
            try:
                result = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, timeout=60)
            except FileNotFoundError:
                raise CacheError("ngspice is not on PATH") from None
            _version = result.stdout.strip()
            if result.returncode != 0 or not _version:
                raise CacheError("ngspice -v printed no version")
        return _version


def library_stamps(path):
    """Size and modification time of each file that an included file names, such as the kit's model libraries."""
    stamps = []
    for line in Path(path).read_text(errors="replace").splitlines():
        match = INCLUDE.match(line)
        if match:
            named = Path(match.group(1).strip("'\""))
            stat = named.stat() if named.is_file() else None
            stamps.append(f"{named} {stat.st_size} {stat.st_mtime_ns}" if stat else f"{named} missing")
    return "\n".join(stamps)


def deck_key(text, netlists, spiceinit):
    """Digest of everything a deck's run reads: its text, the files it includes and the subcircuits it reaches.

    The netlists enter by the subcircuits that the deck reaches and their lines outside any subcircuit, so
    that a change to another cell leaves the key alone; every other included file enters by its content.
    """
    netlist_paths = {str(Path(path).resolve()) for path in netlists}
    blocks, outside = {}, []
    for path in sorted(netlist_paths):
        found, rest = split_netlist(Path(path).read_text())
        for name in found:
            if name in blocks:
                raise CacheError(f"subcircuit {name} is in more than one netlist")
        blocks.update(found)
        outside += [line for line in rest.splitlines() if line.strip() and not line.lstrip().startswith("*")]

    digest = hashlib.sha256()

    def add(label, value):
        data = value.encode() if isinstance(value, str) else value
        digest.update(f"{label} {len(data)}\n".encode())
        digest.update(data)

    add("format", FORMAT)
    add("ngspice", ngspice_version())
    add("spiceinit", Path(spiceinit).read_bytes())
    deck_lines = []
    for line in text.splitlines():
        match = INCLUDE.match(line)
        if not match:
            deck_lines.append(line)
            continue
        path = Path(match.group(1).strip("'\"")).resolve()
        if str(path) in netlist_paths:
            deck_lines.append("* netlist")
        elif path.is_file():
            deck_lines.append(line.replace(match.group(1), "file:" + hashlib.sha256(path.read_bytes()).hexdigest()))
            add("libraries " + path.name, library_stamps(path))
        else:
            raise CacheError(f"the deck includes {path}, which is missing")
    add("deck", "\n".join(deck_lines))
    # a subcircuit that an included file defines too (the loop bench appends the coil to its netlist) enters by
    # that file's content
    for line in text.splitlines():
        match = INCLUDE.match(line)
        path = Path(match.group(1).strip("'\"")).resolve() if match else None
        if path is not None and str(path) not in netlist_paths:
            for name in split_netlist(path.read_text(errors="replace"))[0]:
                blocks.pop(name, None)
    own, _ = split_netlist(text)
    reached = closure(instances(text) | {inner for body in own.values() for inner in instances(body)}, blocks)
    for name in reached:
        add("subckt " + name, blocks[name])
    add("outside", "\n".join(outside))
    return digest.hexdigest()


class Entry:
    def __init__(self, key):
        self.path = FOLDER / key

    def restore(self, folder):
        """Copy the stored files into the run folder; False when there is no whole entry."""
        manifest = self.path / MANIFEST
        if not manifest.is_file():
            return False
        listed = []
        for line in manifest.read_text().splitlines():
            name, _, size = line.rpartition(" ")
            source = self.path / name
            if not name or not size.isdigit() or not source.is_file() or source.stat().st_size != int(size):
                return False
            listed.append(source)
        for source in listed:
            shutil.copyfile(source, Path(folder) / source.name)
        return True

    def store(self, folder):
        """Keep the run's own output files; restore checks them against the manifest's sizes."""
        files = [path for path in sorted(Path(folder).iterdir()) if path.is_file() and path.name not in OWN_FILES]
        part = self.path.with_name(f"{self.path.name}.part{os.getpid()}-{threading.get_ident()}")
        shutil.rmtree(part, ignore_errors=True)
        part.mkdir(parents=True)
        for path in files:
            shutil.copyfile(path, part / path.name)
        (part / MANIFEST).write_text("".join(f"{path.name} {path.stat().st_size}\n" for path in files))
        shutil.rmtree(self.path, ignore_errors=True)
        os.rename(part, self.path)
        return True


@contextmanager
def entry(key):
    """The cache entry of a key, held against every other run of the same deck until the block ends."""
    FOLDER.mkdir(parents=True, exist_ok=True)
    with open(FOLDER / f"{key}.lock", "w") as handle:
        fcntl.flock(handle, fcntl.LOCK_EX)
        try:
            yield Entry(key)
        finally:
            fcntl.flock(handle, fcntl.LOCK_UN)
