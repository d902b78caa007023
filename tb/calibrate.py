#!/usr/bin/env python3
# usage: python3 tb/calibrate.py PARAMS_FILE BANDWIDTH_MHZ [N] --build DIR [--zclk-target COUNT]
import argparse
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [
    "tb/loop_models.sv",
    "tb/loop_model.sv",
    "tb/pll_bench.sv",
    "rtl/reset_sync.sv",
    "rtl/sync_bits.sv",
    "rtl/gray_counter.sv",
    "rtl/edge_counter.sv",
    "rtl/lock_detect.sv",
    "rtl/pll_ctrl.sv",
]
FIELDS = ("band", "vbcode", "wcode", "range", "kvco_mhz_per_v", "status", "lock")


class HarnessError(Exception):
    pass


def build(folder, include=None):
    """Build the Verilator bench into folder once; include names the folder of gain_table.svh."""
    folder = Path(folder).resolve()
    binary = folder / "pll_bench"
    table = Path(include or ROOT / "rtl").resolve() / "gain_table.svh"
    if not table.is_file():
        raise HarnessError(f"{table} is missing")
    stamp = folder / "sources.txt"
    inputs = [ROOT / name for name in SOURCES] + [table, ROOT / "rtl" / "zclk_target.svh"]
    signature = "\n".join(f"{path} {path.stat().st_mtime_ns}" for path in inputs)
    if binary.is_file() and stamp.is_file() and stamp.read_text() == signature:
        return binary
    folder.mkdir(parents=True, exist_ok=True)
    command = [
        "verilator", "--binary", "--timing", "--assert", "-Wno-fatal", "-Wno-lint", "-Wno-style",
        "-O3", "-j", "2", f"-I{table.parent}", f"-I{ROOT / 'rtl'}", "--top-module", "pll_bench",
        "--Mdir", str(folder), "-o", "pll_bench", *[str(ROOT / name) for name in SOURCES],
    ]
    log = folder / "build.log"
    with log.open("w") as handle:
        result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, cwd=folder)
    if result.returncode != 0 or not binary.is_file():
        raise HarnessError(f"verilator build failed, see {log}")
    stamp.write_text(signature)
    return binary


def parse(text):
    values = {}
    for line in text.splitlines():
        name, _, value = line.partition(" = ")
        if name in FIELDS:
            try:
                values[name] = float(value) if name == "kvco_mhz_per_v" else int(value)
            except ValueError as error:
                raise HarnessError(f"unparsed harness line: {line}") from error
    missing = [name for name in FIELDS if name not in values]
    if missing:
        raise HarnessError("harness printed no " + ", ".join(missing))
    if values["status"] < 0:
        raise HarnessError("calibration did not finish")
    return values


def calibrate(params, bandwidth_mhz, ratio, folder, include=None, zclk_target=None):
    binary = build(folder, include)
    command = [str(binary), "+case=calibrate", f"+params={Path(params).resolve()}",
               f"+bandwidth={bandwidth_mhz}", f"+n={ratio}"]
    if zclk_target is not None:
        command.append(f"+zclk_target={int(zclk_target)}")
    result = subprocess.run(command, capture_output=True, text=True, cwd=Path(folder).resolve())
    (Path(folder) / f"calibrate_{bandwidth_mhz}mhz_n{ratio}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise HarnessError(f"harness exited with {result.returncode}: {result.stdout[-400:]}{result.stderr[-400:]}")
    return parse(result.stdout)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("params")
    parser.add_argument("bandwidth_mhz", type=int, choices=(3, 6, 9))
    parser.add_argument("ratio", type=int, nargs="?", default=32, choices=(31, 32))
    parser.add_argument("--build", required=True, help="folder for the Verilator build")
    parser.add_argument("--include", help="folder holding gain_table.svh (default rtl)")
    parser.add_argument("--zclk-target", type=int, help="ZCLK_TARGET register value (default its reset value)")
    arguments = parser.parse_args()
    try:
        values = calibrate(arguments.params, arguments.bandwidth_mhz, arguments.ratio, arguments.build,
                           arguments.include, arguments.zclk_target)
    except HarnessError as error:
        print(f"calibrate: {error}", file=sys.stderr)
        return 1
    for name in FIELDS:
        print(f"{name} = {values[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
