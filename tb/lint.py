#!/usr/bin/env python3
# usage: python3 tb/lint.py BUILD_DIR
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ["rtl/reset_sync.sv", "rtl/sync_bits.sv", "rtl/gray_counter.sv", "rtl/edge_counter.sv",
       "rtl/lock_detect.sv", "rtl/pll_ctrl.sv"]
LATCH_CELLS = re.compile(r"^\s+\d+\s+\$(_DLATCH\w*|dlatch\w*|_SR_\w*|sr)\s*$", re.MULTILINE)


def verilator_lint(folder):
    """Problems reported by verilator -Wall, or an empty list."""
    command = ["verilator", "--lint-only", "-Wall", f"-I{ROOT / 'rtl'}", "--top-module", "pll_ctrl",
               *[str(ROOT / name) for name in RTL]]
    result = subprocess.run(command, capture_output=True, text=True, cwd=folder)
    (folder / "lint.log").write_text(result.stdout + result.stderr)
    problems = [line for line in (result.stdout + result.stderr).splitlines() if line.startswith("%")]
    if result.returncode != 0 and not problems:
        problems = [f"verilator exited with {result.returncode}"]
    return problems


def synthesis_latches(folder):
    """Latch cells and logic loops in the generic synthesis, or an empty list."""
    log = folder / "synth.log"
    script = f"read_slang -I {ROOT / 'rtl'} {' '.join(str(ROOT / name) for name in RTL)}; synth -top pll_ctrl; stat"
    result = subprocess.run(["yosys", "-q", "-l", str(log), "-p", script], capture_output=True, text=True,
                            cwd=folder)
    text = log.read_text() if log.is_file() else ""
    if result.returncode != 0 or "Printing statistics" not in text:
        return [f"yosys exited with {result.returncode}, see {log}"]
    return latch_problems(text)


def latch_problems(text):
    problems = [f"latch cell ${match}" for match in LATCH_CELLS.findall(text)]
    problems += [line.strip() for line in text.splitlines() if "logic loop" in line]
    return problems


def main():
    if len(sys.argv) != 2:
        print("usage: python3 tb/lint.py BUILD_DIR", file=sys.stderr)
        return 2
    folder = Path(sys.argv[1]).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    problems = verilator_lint(folder) + synthesis_latches(folder)
    for problem in problems:
        print(problem)
    print(f"lint problems = {len(problems)}")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
