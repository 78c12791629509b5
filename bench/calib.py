"""Calibration bench: DC search and the FSM's transient on the same known offset"""
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from bench.pgdrift import hold_window, largest_move  # noqa: E402
from bench.benchkit import AnalogBench, Corner, figure, progress  # noqa: E402
from bench.measure import code_from_levels, first_crossing, value_at  # noqa: E402
from bench.search import ZERO_CODE  # noqa: E402
from bench.transient import run_deck, sensor_deck  # noqa: E402

# Codes that the injected offsets aim at by process, in the middle of the code. Across the
# corners every bit is both 1 and 0, and reversing code[4:0] changes each of them.
TARGETS = {"tt": 45, "ss": 22, "ff": 51}

# Codes aimed at a quarter LSB from their upper boundary
BOUNDARY_TARGETS = {"tt": 26, "ss": 39, "ff": 12}

INPUT_MODEL = "sky130_fd_pr__nfet_01v8"
STOP = 368e-6
CLOCK_PERIOD = 10e-6


def input_devices(netlist):
    """Devices of the OTA whose gate is INP, as named below the OTA's instance.

    The schematic has one input device and the extraction several fingers, so
    the offset is injected into every device found.
    """
    text = Path(netlist).read_text()
    match = re.search(r"^\.subckt ota\s.*?^\.ends", text, re.M | re.S | re.I)
    if not match:
        raise SystemExit(f"no ota subcircuit in {netlist}")
    names = []
    for line in re.sub(r"\n\+", " ", match.group(0)).splitlines():
        tokens = line.split()
        gate_on_input = len(tokens) > 5 and tokens[2] == "INP" and tokens[5] == INPUT_MODEL
        if tokens and tokens[0][0] in "Xx" and gate_on_input:
            names.append(f"xota.{tokens[0].lower()}.m{INPUT_MODEL}")
    if not names:
        raise SystemExit(f"no {INPUT_MODEL} on INP in the ota of {netlist}")
    return names


def offset_alters(top, delvtos):
    return [f"alter @m.{top}{name}[delvto] = {value:.9g}" for name, value in delvtos.items()]


def shifted(bases, offset_mv):
    return {name: base + offset_mv * 1e-3 for name, base in bases.items()}


def calibrate(bench, corner, title, delvtos):
    """DC search and whole-circuit transient with the input devices at delvtos."""
    for alter in offset_alters("x1.", delvtos):
        bench.simulator.checked(alter)
    dc_code, _, residual_mv, _ = bench.search()

    signals = ["v(cal_done)", "v(x1.cal)", "v(x1.preset)", "v(x1.xanalog.out)", "v(x1.pg)"]
    signals += [f"v(x1.d{bit})" for bit in range(5, -1, -1)]
    deck = sensor_deck(corner, title, STOP, alters=offset_alters("x1.xanalog.", delvtos),
                       signals=signals)
    columns = run_deck(deck)
    time = columns["time"]
    done = first_crossing(time, columns["v(cal_done)"], corner.vdd / 2)

    # print OUT against the held PG at each sampling edge
    release = 0.0
    for bit in range(5, -1, -1):
        release = first_crossing(time, columns["v(x1.preset)"], corner.vdd / 2, rising=False,
                                 after=release)
        sample = release + CLOCK_PERIOD
        out = value_at(time, columns["v(x1.xanalog.out)"], sample)
        held = value_at(time, columns["v(x1.pg)"], sample)
        progress(f"  bit {bit}: sampled at {sample * 1e6:.2f} us, OUT - PG {(out - held) * 1e3:+.2f} mV")
        release += 1e-6

    # find how far the held PG strayed during the search
    start, end = hold_window(time, columns["v(x1.cal)"], columns["v(x1.preset)"], corner.vdd,
                             CLOCK_PERIOD)
    pg_move_mv = largest_move(time, columns["v(x1.pg)"], start, end) * 1e3
    progress(f"  PG held at {value_at(time, columns['v(x1.pg)'], start):.4f} V, "
             f"largest move {pg_move_mv:.3f} mV up to {end * 1e6:.2f} us")

    levels = [value_at(time, columns[f"v(x1.d{bit})"], done + 2e-6) for bit in range(5, -1, -1)]
    tran_code = code_from_levels(levels, corner.vdd)
    progress(f"{title}: DC code {dc_code}, transient code {tran_code}, CAL_DONE at {done * 1e6:.2f} us")
    return dc_code, tran_code, residual_mv, pg_move_mv


def main():
    corner = Corner()
    process = os.environ.get("SIGNOFF_PROCESS", "")
    if process not in TARGETS:
        raise SystemExit(f"no target code for process {process!r} of corner {corner.name}")

    # measure the LSB and the systematic error without an injected offset
    bench = AnalogBench(corner, "calib")
    pre_mv = bench.settle_run(ZERO_CODE)
    lsb_mv = bench.lsb_mv()
    bases = {name: bench.simulator.parameter(f"m.x1.{name}", "delvto")
             for name in input_devices(corner.netlist)}
    progress(f"{corner.name}: LSB {lsb_mv:.4f} mV, error at code {ZERO_CODE} {pre_mv:+.4f} mV, "
             f"{len(bases)} input devices")

    # aim at the middle of the target code; the kit's delvto already holds the corner's shift
    target = TARGETS[process]
    offset_mv = (target - ZERO_CODE) * lsb_mv - pre_mv
    progress(f"middle case: input devices shifted by {offset_mv:+.4f} mV for code {target}")
    dc_code, tran_code, residual_mv, pg_move_mv = calibrate(bench, corner, "calib_middle",
                                                             shifted(bases, offset_mv))

    # aim a quarter LSB below the boundary above the second target
    boundary = BOUNDARY_TARGETS[process]
    offset_mv = (boundary + 0.25 - ZERO_CODE) * lsb_mv - pre_mv
    progress(f"boundary case: input devices shifted by {offset_mv:+.4f} mV for code {boundary}")
    dc_edge, tran_edge, _, boundary_pg_move_mv = calibrate(bench, corner, "calib_boundary",
                                                           shifted(bases, offset_mv))

    figure("code_error", tran_code - dc_code)
    figure("dc_code", dc_code)
    figure("transient_code", tran_code)
    figure("target_code", target)
    figure("residual_mv", residual_mv)
    figure("pg_move_mv", pg_move_mv)
    figure("boundary_code_error", tran_edge - dc_edge)
    figure("boundary_dc_code", dc_edge)
    figure("boundary_transient_code", tran_edge)
    figure("boundary_pg_move_mv", boundary_pg_move_mv)
    return 0


if __name__ == "__main__":
    sys.exit(main())
