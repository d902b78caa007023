import os
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from model import deck_cache
from sim import cores

ROOT = Path(__file__).resolve().parent.parent
PARALLEL_RUNS = 1
FIGURE = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
# ngspice drops a line it cannot read with no more than a warning, so that counts as a failure too
FAILURE_SIGNS = ("timestep too small", "simulation(s) aborted", "simulation interrupted", "no such vector",
                 "doanalyses:", "transient op failed", "is not a valid", "unknown subckt", "could not find")


class SimulationError(Exception):
    pass


class Environment:
    """The corner's model header, netlists and run folder, as signoff hands them to a command bench."""

    def __init__(self, header, netlists, folder, corner, vdd, temp):
        self.header = Path(header).resolve()
        self.netlists = [Path(path).resolve() for path in netlists]
        self.folder = Path(folder).resolve()
        self.corner = corner
        self.vdd = float(vdd)
        self.temp = float(temp)

    @classmethod
    def from_os(cls):
        names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD")
        missing = [name for name in names if not os.environ.get(name)]
        if missing:
            raise SimulationError("environment lacks " + ", ".join(missing))
        temp = os.environ.get("SIGNOFF_TEMP") or header_temperature(os.environ["SIGNOFF_HEADER"])
        return cls(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"].split(), os.environ["SIGNOFF_DIR"],
                   os.environ["SIGNOFF_CORNER"], os.environ["SIGNOFF_VDD"], temp)

    def includes(self, coil=False):
        lines = [f".include {self.header}"] + [f".include {path}" for path in self.netlists]
        if coil:
            lines.append(f".include {ROOT / 'spice' / 'coil.spice'}")
        return "\n".join(lines)


def header_temperature(header):
    match = re.search(r"^\s*\.temp\s+(\S+)", Path(header).read_text(), re.M | re.I)
    if not match:
        raise SimulationError(f"{header} sets no temperature and SIGNOFF_TEMP is empty")
    return match.group(1)


# nice steps below the bench's own level for a deck that runs beside a longer one which later decks wait for; with
# the model at nice 0, four steps let the fifteen such decks of three corners take the settling decks down to
# about half a core each (run ci-1224d)
YIELD_NICE = 6


def run_deck(env, name, text, yielding=False):
    """Run one deck in its own subfolder and return its log; any sign of a failed run raises.

    A yielding deck runs YIELD_NICE steps lower, so that under load the deck that holds up the next stage keeps
    its share of a core. A deck whose text, included files and reached subcircuits match an earlier good run
    takes that run's files from the deck cache instead, and two runs of the same deck wait for each other.
    """
    folder = env.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    for path in folder.iterdir():
        if path.is_file():
            path.unlink()
    spiceinit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    shutil.copy(spiceinit, folder / ".spiceinit")
    (folder / "deck.sp").write_text(text)
    log = folder / "run.log"
    try:
        key = deck_cache.deck_key(text, env.netlists, spiceinit)
    except (deck_cache.CacheError, OSError) as error:
        raise SimulationError(f"no cache key for {name}: {error}") from None
    with deck_cache.entry(key) as entry:
        if entry.restore(folder):
            return checked_log(log, name)
        run_ngspice(folder, log, yielding)
        body = checked_log(log, name)
        entry.store(folder)
    return body


def run_ngspice(folder, log, yielding):
    # a yielding deck is on the lock runs' chain too, so it takes its slot at the bench's own level
    with cores.slot(), open(log, "w") as handle:
        try:
            command = ["ngspice", "-b", "deck.sp"]
            if yielding:
                command = ["nice", "-n", str(YIELD_NICE)] + command
            result = subprocess.run(command, cwd=folder, stdout=handle,
                                    stderr=subprocess.STDOUT, env=dict(os.environ, PDK="ihp-sg13g2"))
        except FileNotFoundError:
            raise SimulationError(f"{command[0]} is not on PATH") from None
    if result.returncode != 0:
        raise SimulationError(f"ngspice exited with {result.returncode} on {folder.name}, see {log}")


def checked_log(log, name):
    if not log.is_file():
        raise SimulationError(f"{name} left no log at {log}")
    body = log.read_text(errors="replace")
    lowered = body.lower()
    for sign in FAILURE_SIGNS:
        if sign in lowered:
            raise SimulationError(f"ngspice reported '{sign}' on {name}, see {log}")
    if re.search(r"^\s*error", body, re.I | re.M):
        raise SimulationError(f"ngspice reported an error on {name}, see {log}")
    return body


def run_decks(env, decks, yielding=False):
    """Run named decks, at most PARALLEL_RUNS at once, and return their logs by name.

    With yielding, every deck yields to a longer one that runs beside the call (run_deck).
    """
    with ThreadPoolExecutor(max_workers=PARALLEL_RUNS) as pool:
        futures = {name: pool.submit(run_deck, env, name, text, yielding) for name, text in decks.items()}
        return {name: future.result() for name, future in futures.items()}


def figures(log, expected, source="ngspice log"):
    """Figures printed as "name = number" by the deck; every expected name must be there exactly once."""
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            name = match.group(1)
            if name in found and name in expected:
                raise SimulationError(f"{source}: {name} printed twice")
            found[name] = float(match.group(2))
    missing = [name for name in expected if name not in found]
    if missing:
        shown = ", ".join(missing[:5]) + (" ..." if len(missing) > 5 else "")
        raise SimulationError(f"{source}: no figure for {shown}")
    return found


def analysis_seconds(log):
    found = re.findall(r"Total analysis time \(seconds\) = ([0-9.eE+-]+)", log)
    if not found:
        raise SimulationError("ngspice printed no analysis time")
    return sum(float(value) for value in found)
