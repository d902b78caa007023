import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tb"))

from calibrate import HarnessError, SOURCES, build  # noqa: E402
from lint import synthesis_latches, verilator_lint  # noqa: E402

CASES_DIR = ROOT / "tests" / "cases"
RTL = [name for name in SOURCES if name.startswith("rtl/")]
TABLE = ROOT / "rtl" / "gain_table.svh"
PARALLEL = 1

# case, parameter file, parameter file at the end of a ramp
CASES = [
    ("registers", "logic_typical", None),
    ("cold_n32_3mhz", "logic_typical", None),
    ("cold_n32_6mhz", "logic_typical", None),
    ("cold_n32_9mhz", "logic_typical", None),
    ("cold_n31_3mhz", "logic_typical", None),
    ("cold_n31_6mhz", "logic_typical", None),
    ("cold_n31_9mhz", "logic_typical", None),
    ("kvco_low", "logic_kvco_low", None),
    ("kvco_high", "logic_kvco_high", None),
    ("bank_slow", "logic_bank_slow", None),
    ("bank_fast", "logic_bank_fast", None),
    ("slip_cold", "logic_typical", None),
    ("slip_locked", "logic_typical", None),
    ("heating", "logic_cold", "logic_hot"),
    ("cooling", "logic_hot", "logic_cold"),
    ("heating_no_recalibration", "logic_cold", "logic_hot"),
    ("reset_midway", "logic_typical", None),
]


# broken parameter files that the model reader must refuse, with the words of its message
REFUSED = [
    ("params_unknown", "logic_params_unknown", "unknown parameter osc_q"),
    ("params_missing", "logic_params_missing", "parameter pump_sign is missing"),
    ("params_garbled", "logic_params_garbled", "expected a name and a number"),
]


class BenchError(Exception):
    pass


def parse_case(name, text):
    """Checks, failures and failed check names from one bench run."""
    counts = {}
    for key in ("checks", "failures"):
        found = re.findall(rf"^logic\.{key} = (.*)$", text, re.MULTILINE)
        if len(found) != 1:
            raise BenchError(f"{name}: expected one logic.{key} line, found {len(found)}")
        if not re.fullmatch(r"\d+", found[0].strip()):
            raise BenchError(f"{name}: unparsed logic.{key} line: {found[0]}")
        counts[key] = int(found[0])
    check_lines = re.findall(rf"^check {re.escape(name)}\.(\S+): (pass|FAIL) ", text, re.MULTILINE)
    failed = re.findall(r"^failed check: (\S+)$", text, re.MULTILINE)
    if len(check_lines) != counts["checks"]:
        raise BenchError(f"{name}: {len(check_lines)} check lines against logic.checks = {counts['checks']}")
    failing = [f"{name}.{check}" for check, verdict in check_lines if verdict == "FAIL"]
    if len(failing) != counts["failures"] or sorted(failing) != sorted(failed):
        raise BenchError(f"{name}: failed checks do not match logic.failures = {counts['failures']}")
    if counts["checks"] == 0:
        raise BenchError(f"{name}: no checks made")
    return counts["checks"], counts["failures"], failed


def parse_reset(text):
    found = re.findall(r"^logic\.unknown_outputs = (.*)$", text, re.MULTILINE)
    if len(found) != 1:
        raise BenchError(f"reset test: expected one logic.unknown_outputs line, found {len(found)}")
    if not re.fullmatch(r"\d+", found[0].strip()):
        raise BenchError(f"reset test: unparsed line: {found[0]}")
    return int(found[0])


def icarus_table(text):
    """The gain table as a variable array, because Icarus takes no array parameters."""
    match = re.search(r"localparam\s+int\s+unsigned\s+GAIN_MV\s*\[\s*2\s*\]\s*\[\s*64\s*\]\s*=(.*?);", text, re.DOTALL)
    if not match:
        raise BenchError("gain table: no GAIN_MV [2][64] declaration")
    body = re.sub(r"//.*", "", match.group(1))
    values = re.findall(r"\d+", body)
    if len(values) != 128 or re.search(r"[^\d\s,'{}]", body):
        raise BenchError(f"gain table: expected 128 entries, found {len(values)}")
    lines = ["int unsigned GAIN_MV [2][64];", "initial begin"]
    lines += [f"  GAIN_MV[{index // 64}][{index % 64}] = {value};" for index, value in enumerate(values)]
    lines.append("end")
    return "\n".join(lines) + "\n"


def run(command, folder, log_name):
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    text = result.stdout + result.stderr
    (folder / log_name).write_text(text)
    return result.returncode, text


def run_case(binary, folder, case):
    name, start, end = case
    command = [str(binary), f"+case={name}", f"+params={CASES_DIR / (start + '.params')}"]
    if end:
        command.append(f"+params_end={CASES_DIR / (end + '.params')}")
    code, text = run(command, folder, f"{name}.log")
    if code != 0:
        raise BenchError(f"{name}: bench exited with {code}, see {folder / (name + '.log')}")
    return parse_case(name, text)


def run_refusal(binary, folder, case):
    name, stem, message = case
    command = [str(binary), "+case=registers", f"+params={CASES_DIR / (stem + '.params')}"]
    code, text = run(command, folder, f"{name}.log")
    ok = code != 0 and message in text
    print(f"check {name}: {'pass' if ok else 'FAIL'} (exit {code})")
    return 1, 0 if ok else 1, [] if ok else [name]


def reset_test(folder):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "gain_table.svh").write_text(icarus_table(TABLE.read_text()))
    compile_command = ["iverilog", "-g2012", "-I", str(folder), "-I", str(ROOT / "rtl"), "-o", str(folder / "reset_test"),
                       str(ROOT / "tb" / "reset_test.sv"), *[str(ROOT / name) for name in RTL]]
    code, _ = run(compile_command, folder, "compile.log")
    if code != 0:
        raise BenchError(f"iverilog failed, see {folder / 'compile.log'}")
    code, text = run(["vvp", "-n", str(folder / "reset_test")], folder, "reset_test.log")
    unknown = parse_reset(text)
    if code != 0 and unknown == 0:
        raise BenchError(f"reset test exited with {code}, see {folder / 'reset_test.log'}")
    return unknown, code


def main():
    if not os.environ.get("SIGNOFF_DIR"):
        raise BenchError("SIGNOFF_DIR is not set")
    work = Path(os.environ["SIGNOFF_DIR"]).resolve()
    for tool in ("verilator", "iverilog", "vvp"):
        if not shutil.which(tool):
            raise BenchError(f"{tool} is not on PATH")
    if not TABLE.is_file():
        raise BenchError(f"{TABLE} is missing")

    unknown, reset_code = reset_test(work / "icarus")
    lint_folder = work / "lint"
    lint_folder.mkdir(parents=True, exist_ok=True)
    lint_results = []
    for name, problems in (("lint.verilator", verilator_lint(lint_folder)),
                           ("lint.synthesis_latches", synthesis_latches(lint_folder))):
        for problem in problems:
            print(f"{name}: {problem}")
        print(f"check {name}: {'FAIL' if problems else 'pass'} ({len(problems)} problems)")
        lint_results.append((1, 1 if problems else 0, [name] if problems else []))
    try:
        binary = build(work / "verilator", TABLE.parent)
    except HarnessError as error:
        raise BenchError(str(error)) from error
    runs = work / "runs"
    runs.mkdir(parents=True, exist_ok=True)
    with ThreadPoolExecutor(max_workers=PARALLEL) as pool:
        results = list(pool.map(lambda case: run_case(binary, runs, case), CASES))
    results += [run_refusal(binary, runs, case) for case in REFUSED]
    results += lint_results

    checks = sum(result[0] for result in results)
    failures = sum(result[1] for result in results)
    for result in results:
        for name in result[2]:
            print(f"failed check: {name}")
    print(f"failures = {failures}")
    print(f"checks = {checks}")
    print(f"unknown_outputs = {unknown}")
    return 1 if reset_code != 0 else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        sys.exit(1)
