"""Flow bench: SAR controller through the stock OpenROAD flow"""
import math
import os
import re
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "constraint.sdc"
MEASURE = ROOT / "flow" / "measure.tcl"
BUILD = ROOT / "build" / "flow"
WORK = BUILD / "work"

CORES = 2
FLOW_TIMEOUT = 840
MEASURE_TIMEOUT = 60

CORNERS = ("slow", "fast")
FIGURE_LINE = re.compile(r"^figure (\w+)(?: (\w+))? (\S+)\s*$")
STAGE_LINE = re.compile(r"scripts/(?:flow\.sh (\d\w*)|synth\.sh \S+ \S+/(\d\w*)\.log)")
ERROR_LINE = re.compile(r"^(\[ERROR|Error)", re.M)
BBOX_LINE = re.compile(r"^\s*bbox = \([^)]*\) - \([^)]*\) on Layer \S+\s*$")


class FlowError(RuntimeError):
    pass


def progress(text):
    print(text, file=sys.stderr, flush=True)


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def parse_figures(text):
    """Slack in ns for each check and corner, and the counts, from measure.tcl's output."""
    expected = {("setup", corner) for corner in CORNERS} | {("hold", corner) for corner in CORNERS}
    expected |= {(name, None) for name in ("unannotated", "unrouted", "antenna", "drc")}
    found = {}
    for line in text.splitlines():
        if not line.startswith("figure"):
            continue
        match = FIGURE_LINE.match(line)
        if not match:
            raise FlowError(f"unparsed figure line: {line!r}")
        key = (match.group(1), match.group(2))
        if key not in expected:
            raise FlowError(f"unexpected figure: {line!r}")
        if key in found:
            raise FlowError(f"figure given twice: {line!r}")
        try:
            value = float(match.group(3))
        except ValueError:
            raise FlowError(f"figure is not a number: {line!r}") from None

        # OpenSTA gives an unconstrained design an infinite slack
        if not math.isfinite(value) or abs(value) > 1e6:
            raise FlowError(f"figure out of range: {line!r}")
        if key[1] is None and (value < 0 or value != int(value)):
            raise FlowError(f"count is not a whole number: {line!r}")
        found[key] = value
    missing = expected - set(found)
    if missing:
        names = ", ".join(" ".join(part for part in key if part) for key in sorted(missing, key=str))
        raise FlowError(f"figures missing: {names}")
    return found


def count_drc(path):
    """Violations in a detailed router's DRC report, three lines for each."""
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"DRC report missing: {path}")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) % 3:
        raise FlowError(f"DRC report cut short: {path}")
    for index in range(0, len(lines), 3):
        kind, sources, bbox = lines[index:index + 3]
        if not (kind.strip().startswith("violation type:") and sources.strip().startswith("srcs:")
                and BBOX_LINE.match(bbox)):
            raise FlowError(f"unparsed DRC report at line {index + 1}: {path}")
    return len(lines) // 3


def flow_variables(names, environment):
    """Values that the flow itself gives the named variables."""
    command = ["make", "-s", "-f", f"{environment['FLOW_HOME']}/Makefile", f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={WORK}"] + [f"print-{name}" for name in names]
    result = subprocess.run(command, cwd=BUILD, env=environment, capture_output=True, text=True, timeout=60)
    if result.returncode:
        raise FlowError(f"flow variables unreadable:\n{result.stderr[-2000:]}")
    values = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(": ")
        values[name] = value.strip()
    for name in names:
        if not values.get(name):
            raise FlowError(f"flow variable {name} is empty")
    return values


def run_flow(environment):
    log_path = BUILD / "flow.log"
    command = ["make", "-f", f"{environment['FLOW_HOME']}/Makefile", f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={WORK}", f"NUM_CORES={CORES}"]
    start = time.monotonic()

    # Poll the log, because a hung step prints nothing
    with open(log_path, "w") as log, open(log_path) as reader:
        process = subprocess.Popen(command, cwd=BUILD, env=environment, stdout=log, stderr=subprocess.STDOUT,
                                   start_new_session=True)
        while True:
            finished = process.poll() is not None
            for line in reader.readlines():
                stage = STAGE_LINE.search(line)
                if stage:
                    progress(f"flow: {stage.group(1) or stage.group(2)} at {time.monotonic() - start:.0f} s")
            if finished:
                break
            if time.monotonic() - start > FLOW_TIMEOUT:
                os.killpg(process.pid, signal.SIGKILL)
                process.wait()
                raise FlowError(f"flow timed out after {FLOW_TIMEOUT} s, see {log_path}")
            time.sleep(1)
    if process.returncode:
        raise FlowError(f"flow failed with exit code {process.returncode}, see {log_path}")
    progress(f"flow: finished in {time.monotonic() - start:.0f} s")


def measure(environment, results, slow_lib, fast_lib):
    drc_report = BUILD / "final_drc.rpt"
    antenna_report = BUILD / "final_antenna.rpt"
    for stale in (drc_report, antenna_report):
        stale.unlink(missing_ok=True)
    environment = dict(environment, MEASURE_RESULTS=results, MEASURE_SDC=str(SDC), MEASURE_SLOW_LIB=slow_lib,
                       MEASURE_FAST_LIB=fast_lib, MEASURE_DRC_REPORT=str(drc_report),
                       MEASURE_ANTENNA_REPORT=str(antenna_report))
    command = ["openroad", "-no_init", "-no_splash", "-threads", str(CORES), "-exit", str(MEASURE)]
    result = subprocess.run(command, cwd=BUILD, env=environment, capture_output=True, text=True,
                            timeout=MEASURE_TIMEOUT)
    (BUILD / "measure.log").write_text(result.stdout + result.stderr)
    if result.returncode or ERROR_LINE.search(result.stdout + result.stderr):
        raise FlowError(f"measure.tcl failed with exit code {result.returncode}, see {BUILD / 'measure.log'}")
    figures = parse_figures(result.stdout)

    # Both the database's markers and the written report must agree
    if count_drc(drc_report) != figures[("drc", None)]:
        raise FlowError("DRC report and database markers disagree")
    return figures


def main():
    environment = dict(os.environ, TMPDIR="/tmp")
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not environment.get(name):
            raise FlowError(f"{name} is not set")
    for tool in ("make", "openroad", "yosys"):
        if not shutil.which(tool, path=environment.get("PATH")):
            raise FlowError(f"{tool} is not on the PATH")

    # Start from an empty work folder so make reruns every step
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)

    progress(f"flow: sar_fsm on sky130hd, {CORES} cores, log in {BUILD / 'flow.log'}")
    run_flow(environment)

    values = flow_variables(["RESULTS_DIR", "REPORTS_DIR", "SLOW_LIB_FILES", "FAST_LIB_FILES"], environment)
    route_drc = count_drc(Path(values["REPORTS_DIR"]) / "5_route_drc.rpt")
    progress(f"flow: router left {route_drc} DRC violations")

    progress("flow: timing the routed block at the slow and fast corners")
    figures = measure(environment, values["RESULTS_DIR"], values["SLOW_LIB_FILES"], values["FAST_LIB_FILES"])
    if figures[("unannotated", None)]:
        raise FlowError(f"{figures[('unannotated', None)]:.0f} loaded drivers lack parasitics")
    for check in ("setup", "hold"):
        progress("flow: " + ", ".join(f"{check} {corner} {figures[(check, corner)]:.3f} ns" for corner in CORNERS))

    # Take the larger of the router's report and a fresh check, which cover the same wires
    drc = max(route_drc, figures[("drc", None)])
    antenna = figures[("antenna", None)]
    unrouted = figures[("unrouted", None)]
    progress(f"flow: {drc:.0f} DRC, {antenna:.0f} antenna, {unrouted:.0f} unrouted")

    figure("setup_slack_ns", min(figures[("setup", corner)] for corner in CORNERS))
    figure("hold_slack_ns", min(figures[("hold", corner)] for corner in CORNERS))
    figure("violations", drc + antenna + unrouted)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (FlowError, OSError, subprocess.SubprocessError) as error:
        progress(f"flow: {error}")
        sys.exit(1)
