"""Logic bench: SAR controller testbench and reset test"""
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from bench.search import BITS, ZERO_CODE, nearest_code  # noqa: E402

RTL = ROOT / "rtl" / "sar_fsm.sv"
TESTBENCH = ROOT / "logic" / "tb_sar_fsm.sv"
RESET_TEST = ROOT / "logic" / "reset_test.sv"

# offsets in LSB
SWEEP_LIMIT = 36
SWEEP_STEP = 0.1
BOUNDARY_STEP = 1 / 256
FAR_OFFSETS = [-100.0, 100.0]
DROP_EDGES = range(1, 45)

BUILD_TIMEOUT = 600
RUN_TIMEOUT = 300

BENCH_SUMMARY = re.compile(r"^logic_bench cases = (\d+) checks = (\d+) failures = (\d+)\s*$", re.M)
RESET_SUMMARY = re.compile(r"^reset_test checks = (\d+) unknown_outputs = (\d+)\s*$", re.M)


class LogicError(RuntimeError):
    pass


def progress(text):
    print(text, file=sys.stderr, flush=True)


def cases():
    """(offset in LSB, nearest code, edge after which EN falls or 0) for each enable."""
    found = []

    # Sweep the whole range and past both ends, halfway between half-LSB levels
    steps = round(2 * SWEEP_LIMIT / SWEEP_STEP)
    for index in range(steps):
        offset = round(-SWEEP_LIMIT + (index + 0.5) * SWEEP_STEP, 6)
        found.append((offset, nearest_code(offset), 0))

    # Straddle every half-LSB level, from below code 0 to above code 63
    for code in range((1 << BITS) + 1):
        level = code - ZERO_CODE - 0.5
        for offset in (level - BOUNDARY_STEP, level + BOUNDARY_STEP):
            found.append((offset, nearest_code(offset), 0))

    found.extend((offset, nearest_code(offset), 0) for offset in FAR_OFFSETS)

    # Drop EN after each edge, each time at another code
    for edge in DROP_EDGES:
        offset = (edge * 7) % (1 << BITS) - ZERO_CODE + 0.25
        found.append((offset, nearest_code(offset), edge))
    return found


def write_cases(path, entries):
    lines = [f"cases {len(entries)}"]
    lines += [f"{offset:.10f} {code} {edge}" for offset, code, edge in entries]
    path.write_text("\n".join(lines) + "\n")


def parse_bench(text, expected_cases):
    """Failures counted by the testbench, after checking that it ran every case."""
    errors = [line for line in text.splitlines() if line.startswith("ERROR")]
    if errors:
        raise LogicError(f"testbench error: {errors[0]}")

    summaries = BENCH_SUMMARY.findall(text)
    if len(summaries) != 1:
        raise LogicError(f"testbench printed {len(summaries)} summary lines, not one")
    ran, checks, failures = (int(value) for value in summaries[0])
    if ran != expected_cases:
        raise LogicError(f"testbench ran {ran} cases of {expected_cases}")
    if checks == 0:
        raise LogicError("testbench made no checks")

    listed = sum(1 for line in text.splitlines() if line.startswith("FAIL "))
    if (failures > 0) != (listed > 0):
        raise LogicError(f"testbench counted {failures} failures and listed {listed}")
    return failures


def parse_reset(text):
    """Unknown outputs counted by the reset test."""
    summaries = RESET_SUMMARY.findall(text)
    if len(summaries) != 1:
        raise LogicError(f"reset test printed {len(summaries)} summary lines, not one")
    checks, unknown = (int(value) for value in summaries[0])
    if checks == 0:
        raise LogicError("reset test made no checks")

    listed = sum(1 for line in text.splitlines() if line.startswith("UNKNOWN "))
    if listed != unknown:
        raise LogicError(f"reset test counted {unknown} unknown outputs and listed {listed}")
    return unknown


def run(command, log, timeout):
    """Run a tool into its log and return its standard output."""
    tool = shutil.which(command[0])
    if tool is None:
        raise LogicError(f"{command[0]} not found on PATH")
    try:
        result = subprocess.run([tool] + command[1:], cwd=ROOT, capture_output=True, text=True,
                                timeout=timeout)
    except subprocess.TimeoutExpired:
        raise LogicError(f"{command[0]} timed out after {timeout} s") from None
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise LogicError(f"{command[0]} exited with {result.returncode}, see {log}")
    return result.stdout


def run_bench(folder):
    entries = cases()
    case_file = folder / "cases.txt"
    write_cases(case_file, entries)
    progress(f"logic: {len(entries)} cases in {case_file}")

    # Build the testbench with two jobs
    objects = folder / "obj_dir"
    progress("logic: building the testbench in Verilator")
    run(["verilator", "--binary", "--timing", "--no-sched-zero-delay", "-j", "2",
         "--top-module", "tb_sar_fsm", "--Mdir", str(objects), "-o", "tb_sar_fsm",
         str(TESTBENCH), str(RTL)], folder / "verilator.log", BUILD_TIMEOUT)

    progress("logic: running the testbench")
    output = run([str(objects / "tb_sar_fsm"), f"+cases={case_file}"],
                 folder / "tb_sar_fsm.log", RUN_TIMEOUT)
    for line in output.splitlines():
        if line.startswith(("FAIL", "logic_bench")):
            progress(f"  {line}")
    return parse_bench(output, len(entries))


def run_reset(folder):
    compiled = folder / "reset_test.vvp"
    progress("logic: building the reset test in Icarus")
    run(["iverilog", "-g2012", "-o", str(compiled), str(RESET_TEST), str(RTL)],
        folder / "iverilog.log", BUILD_TIMEOUT)

    progress("logic: running the reset test")
    output = run(["vvp", "-n", str(compiled)], folder / "reset_test.log", RUN_TIMEOUT)
    for line in output.splitlines():
        if line.startswith(("UNKNOWN", "reset_test")):
            progress(f"  {line}")
    return parse_reset(output)


def main():
    start = time.monotonic()
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic").resolve()
    folder.mkdir(parents=True, exist_ok=True)

    try:
        failures = run_bench(folder)
        unknown = run_reset(folder)
    except (LogicError, OSError) as error:
        progress(f"logic: {error}")
        return 1

    progress(f"logic: done in {time.monotonic() - start:.1f} s")
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
