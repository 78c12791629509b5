"""Figures of the drawn cells' own benches"""
import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from bench.measure import first_crossing, value_at  # noqa: E402
from bench.waveform import read_columns  # noqa: E402

DAC_CODES = 64


def step_error(outputs):
    """End-point LSB, the largest step error in LSB and the code at the top of that step."""
    if len(outputs) != DAC_CODES:
        raise ValueError(f"{len(outputs)} outputs, not one for each of the {DAC_CODES} codes")
    if any(not math.isfinite(value) for value in outputs):
        raise ValueError("the outputs hold a non-finite value")
    lsb = (outputs[-1] - outputs[0]) / (len(outputs) - 1)
    if not lsb > 0:
        raise ValueError(f"the output falls from code 0 to the top code (LSB {lsb:g})")
    worst, worst_code = 0.0, 0
    for code in range(1, len(outputs)):
        error = abs(outputs[code] - outputs[code - 1] - lsb) / lsb
        if error > worst:
            worst, worst_code = error, code
    return lsb, worst, worst_code


def edge_delays(time, signal, reference, output, level):
    """Delays from the signal crossing the reference upward, then downward, to the output
    crossing level the same way. The output must sit on the other side of level at each crossing."""
    difference = [a - b for a, b in zip(signal, reference)]
    up = first_crossing(time, difference, 0.0, rising=True)
    down = first_crossing(time, difference, 0.0, rising=False, after=up)
    if not value_at(time, output, up) < level < value_at(time, output, down):
        raise ValueError("the output is not low as the signal rises past the reference and high as it falls")
    rise = first_crossing(time, output, level, rising=True, after=up) - up
    fall = first_crossing(time, output, level, rising=False, after=down) - down
    return rise, fall


def release_current(core, kick):
    """Core current at which the kick, past its peak, has fallen to half the peak."""
    if len(core) != len(kick) or len(kick) < 3:
        raise ValueError(f"core and kick differ in length ({len(core)}, {len(kick)}) or are too short")
    if any(not math.isfinite(value) for value in list(core) + list(kick)):
        raise ValueError("core or kick holds a non-finite value")
    peak = max(range(len(kick)), key=lambda index: kick[index])
    if not kick[peak] > 0:
        raise ValueError("the kick never draws current out of PG")
    half = kick[peak] / 2
    for index in range(peak + 1, len(kick)):
        if kick[index] <= half:
            weight = (kick[index - 1] - half) / (kick[index - 1] - kick[index])
            return core[index - 1] + weight * (core[index] - core[index - 1])
    raise ValueError("the kick never falls to half its peak")


def figure(name, value):
    print(f"{name} = {value:.6g}")


def dac_steps(folder):
    table = read_columns(folder / "dac_steps.txt", scales=("code",))
    half = read_columns(folder / "dac_half.txt", scales=("trial",))
    outputs = table["output"]
    lsb, worst, worst_code = step_error(outputs)
    print(f"largest step error at code {worst_code}", file=sys.stderr)
    zero = outputs[DAC_CODES // 2]
    figure("lsb_na", lsb * 1e9)
    figure("dnl_lsb", worst)
    figure("half_lsb", (zero - half["half_output"][0]) / lsb)
    figure("zero_lsb", zero / lsb)


def comparator_delay(folder):
    vdd = float(os.environ["SIGNOFF_VDD"])
    table = read_columns(folder / "comparator_delay.txt")
    rise, fall = edge_delays(table["time"], table["v(in)"], table["v(ref)"], table["v(q)"], vdd / 2)
    figure("rise_delay_us", rise * 1e6)
    figure("fall_delay_us", fall * 1e6)
    figure("delay_us", max(rise, fall) * 1e6)


def startup_release(folder):
    table = read_columns(folder / "startup_release.txt", scales=("v-sweep",))
    drop, core, kick = table["v-sweep"], table["i(vunit)"], table["i(vpg)"]
    run_drop = table["v(run)"][0]
    figure("kick_ua", max(kick) * 1e6)
    figure("release_na", release_current(core, kick) * 1e9)
    figure("release_pg_drop_mv", release_current(drop, kick) * 1e3)
    figure("kick_run_na", value_at(drop, kick, run_drop) * 1e9)
    figure("core_run_na", value_at(drop, core, run_drop) * 1e9)


BENCHES = {"dac_steps": dac_steps, "comparator_delay": comparator_delay, "startup_release": startup_release}


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in BENCHES:
        raise SystemExit(f"usage: cell_figures.py {'|'.join(BENCHES)}")
    BENCHES[sys.argv[1]](Path(os.environ["SIGNOFF_DIR"]))


if __name__ == "__main__":
    main()
