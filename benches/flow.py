import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "flow"
REPORTS = WORK / "reports" / "ihp-sg13g2" / "pll_ctrl" / "base"
CORNERS = ("slow", "fast")
NUMBER = r"[-+]?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"

# the window comparators' synchroniser samples asynchronous inputs that the constraints cut
ALLOWED_UNCONSTRAINED = re.compile(r"window_sync\.stage\[\d+\]\S*/D")


class BenchError(Exception):
    pass


def read(path):
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    return path.read_text(errors="replace")


def one_figure(text, name, source, pattern=NUMBER):
    """The value of the single line 'name = value' in a report."""
    found = re.findall(rf"^{re.escape(name)} = (.*)$", text, re.MULTILINE)
    if len(found) != 1:
        raise BenchError(f"{source}: expected one {name} line, found {len(found)}")
    value = found[0].strip()
    if not re.fullmatch(pattern, value):
        raise BenchError(f"{source}: unparsed {name} line: {value}")
    return value


def parse_route_drc(text, source="route report"):
    """Markers left by the detailed router; every marker starts with its violation type."""
    markers = 0
    for line in text.splitlines():
        if line.startswith("violation type:"):
            if not line[len("violation type:"):].strip():
                raise BenchError(f"{source}: marker without a type: {line}")
            markers += 1
        elif line.strip() and not line.startswith((" ", "\t")):
            raise BenchError(f"{source}: unparsed line: {line}")
    return markers


def parse_check_setup(text, source):
    """Problems that check_setup reports, less the synchroniser inputs that are cut on purpose."""
    block = re.findall(r"^check_setup begin\n(.*?)^check_setup end$", text, re.MULTILINE | re.DOTALL)
    if len(block) != 1:
        raise BenchError(f"{source}: expected one check_setup section, found {len(block)}")
    problems = []
    lines = block[0].splitlines()
    index = 0
    while index < len(lines):
        line = lines[index]
        index += 1
        if not line.strip():
            continue
        match = re.fullmatch(r"Warning: There (?:are|is) (\d+) (.+?)\.", line.strip())
        if not match:
            raise BenchError(f"{source}: unparsed check_setup line: {line}")
        count, kind = int(match.group(1)), match.group(2)
        items = []
        while index < len(lines) and lines[index].startswith((" ", "\t")):
            items.append(lines[index].strip())
            index += 1
        if kind.startswith("unconstrained endpoint"):
            if len(items) != count:
                raise BenchError(f"{source}: {count} unconstrained endpoints announced, {len(items)} listed")
            problems += [f"unconstrained endpoint {item}" for item in items
                         if not ALLOWED_UNCONSTRAINED.fullmatch(item)]
        else:
            problems.append(f"{count} {kind}")
    return problems


def parse_timing(text, corner, source=None):
    """Setup and hold slack in ns, antenna nets and unconstrained points of one corner's timing run."""
    source = source or f"{corner} timing"
    return {
        "setup": float(one_figure(text, f"timing.{corner}.setup_ns", source)),
        "hold": float(one_figure(text, f"timing.{corner}.hold_ns", source)),
        "antenna": int(one_figure(text, "antenna.nets", source, r"\d+")),
        "problems": parse_check_setup(text, source),
        "cells": int(one_figure(text, "design.cells", source, r"\d+")),
        "area": float(one_figure(text, "design.area_um2", source)),
    }


def summarise(route_text, timing_texts):
    """Violations, worst slack and the slack that set it, from the route report and each corner's run."""
    if set(timing_texts) != set(CORNERS):
        raise BenchError(f"timing runs for {sorted(timing_texts)}, expected {list(CORNERS)}")
    timings = {corner: parse_timing(text, corner) for corner, text in timing_texts.items()}
    antenna = {timing["antenna"] for timing in timings.values()}
    if len(antenna) != 1:
        raise BenchError(f"antenna counts differ between corners: {sorted(antenna)}")
    problems = [f"{corner}: {problem}" for corner in CORNERS for problem in timings[corner]["problems"]]
    if problems:
        raise BenchError("constraints leave paths out: " + "; ".join(problems))
    slacks = [(timings[corner][check], corner, check) for corner in CORNERS for check in ("setup", "hold")]
    worst = min(slacks)
    return {
        "violations": parse_route_drc(route_text) + antenna.pop(),
        "worst_slack_ns": worst[0],
        "worst": f"{worst[2]} at {worst[1]}",
        "slacks": slacks,
        "cells": timings["slow"]["cells"],
        "area": timings["slow"]["area"],
    }


def main():
    if not os.environ.get("SIGNOFF_DIR"):
        raise BenchError("SIGNOFF_DIR is not set")
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    for tool in ("make", "yosys", "openroad"):
        if not shutil.which(tool):
            raise BenchError(f"{tool} is not on PATH")

    # the flow's make must not join the jobserver of a make that started signoff
    environment = {key: value for key, value in os.environ.items()
                   if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")}
    environment.update(NUM_CORES="2", FLOW_WORK=str(WORK))

    # below the lock runs and the model's measurement, beside the regulator and spur benches
    start = time.monotonic()
    with open(folder / "flow.log", "w") as log:
        result = subprocess.run(["nice", "-n", "10", str(ROOT / "flow" / "run.sh")], cwd=ROOT, stdout=log,
                                stderr=subprocess.STDOUT, env=environment)
    wall = (time.monotonic() - start) / 60
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (usage.ru_utime + usage.ru_stime) / 60
    if result.returncode != 0:
        raise BenchError(f"flow exited with {result.returncode}, see {folder / 'flow.log'}")

    route_text = read(REPORTS / "5_route_drc.rpt")
    timing_texts = {corner: read(WORK / f"timing_{corner}.log") for corner in CORNERS}
    for corner in CORNERS:
        shutil.copy(WORK / f"timing_{corner}.log", folder / f"timing_{corner}.log")
    figures = summarise(route_text, timing_texts)

    for slack, corner, check in figures["slacks"]:
        print(f"{check} slack at {corner}: {slack:.4f} ns")
    print(f"worst: {figures['worst']}")
    print(f"flow: {wall:.1f} min wall, {cpu:.1f} min cpu")
    print(f"cells = {figures['cells']}")
    print(f"area_um2 = {figures['area']:.0f}")
    print(f"violations = {figures['violations']}")
    print(f"worst_slack_ns = {figures['worst_slack_ns']:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as error:
        print(f"flow bench: {error}", file=sys.stderr)
        sys.exit(1)
