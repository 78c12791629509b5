"""Calibration bench: DC search and the FSM's transient on the same known offset"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tsense.benchkit import AnalogBench, Corner, figure, progress  # noqa: E402
from tsense.measure import code_from_levels, first_crossing, value_at  # noqa: E402
from tsense.search import ZERO_CODE  # noqa: E402
from tsense.transient import run_deck, sensor_deck  # noqa: E402

# Codes that the injected offsets aim at, in the middle of the code. Across the
# corners every bit is both 1 and 0, and reversing code[4:0] changes each of them.
TARGETS = {"tt": 45, "ss_cold": 22, "ff_hot": 51}

# Codes aimed at a quarter LSB from their upper boundary
BOUNDARY_TARGETS = {"tt": 26, "ss_cold": 39, "ff_hot": 12}

INPUT_DEVICE = "m.{top}xota.xinp.msky130_fd_pr__nfet_01v8"
STOP = 368e-6
CLOCK_PERIOD = 10e-6


def offset_alter(top, delvto):
    return f"alter @{INPUT_DEVICE.format(top=top)}[delvto] = {delvto:.9g}"


def calibrate(bench, corner, title, delvto):
    """DC search and whole-circuit transient with the input device at delvto."""
    bench.simulator.checked(offset_alter("x1.", delvto))
    dc_code, _, residual_mv, _ = bench.search()

    signals = ["v(cal_done)", "v(x1.preset)", "v(x1.xanalog.out)", "v(x1.pg)"]
    signals += [f"v(x1.d{bit})" for bit in range(5, -1, -1)]
    deck = sensor_deck(corner, title, STOP, alters=[offset_alter("x1.xanalog.", delvto)],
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

    levels = [value_at(time, columns[f"v(x1.d{bit})"], done + 2e-6) for bit in range(5, -1, -1)]
    tran_code = code_from_levels(levels, corner.vdd)
    progress(f"{title}: DC code {dc_code}, transient code {tran_code}, CAL_DONE at {done * 1e6:.2f} us")
    return dc_code, tran_code, residual_mv


def main():
    corner = Corner()
    if corner.name not in TARGETS:
        raise SystemExit(f"no target code for corner {corner.name}")

    # measure the LSB and the systematic error without an injected offset
    bench = AnalogBench(corner, "calib")
    pre_mv = bench.settle_run(ZERO_CODE)
    lsb_mv = bench.lsb_mv()
    base = bench.simulator.parameter(INPUT_DEVICE.format(top="x1."), "delvto")
    progress(f"{corner.name}: LSB {lsb_mv:.4f} mV, error at code {ZERO_CODE} {pre_mv:+.4f} mV")

    # aim at the middle of the target code; the kit's delvto already holds the corner's shift
    target = TARGETS[corner.name]
    offset_mv = (target - ZERO_CODE) * lsb_mv - pre_mv
    progress(f"middle case: input device shifted by {offset_mv:+.4f} mV for code {target}")
    dc_code, tran_code, residual_mv = calibrate(bench, corner, "calib_middle", base + offset_mv * 1e-3)

    # aim a quarter LSB below the boundary above the second target
    boundary = BOUNDARY_TARGETS[corner.name]
    offset_mv = (boundary + 0.25 - ZERO_CODE) * lsb_mv - pre_mv
    progress(f"boundary case: input device shifted by {offset_mv:+.4f} mV for code {boundary}")
    dc_edge, tran_edge, _ = calibrate(bench, corner, "calib_boundary", base + offset_mv * 1e-3)

    figure("code_error", tran_code - dc_code)
    figure("dc_code", dc_code)
    figure("transient_code", tran_code)
    figure("target_code", target)
    figure("residual_mv", residual_mv)
    figure("boundary_code_error", tran_edge - dc_edge)
    figure("boundary_dc_code", dc_edge)
    figure("boundary_transient_code", tran_edge)
    return 0


if __name__ == "__main__":
    sys.exit(main())
