"""Figures of the loop bench"""
import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from bench.loopgain import middlebrook, stability  # noqa: E402
from bench.waveform import read_columns  # noqa: E402

# hand values of the lecture's GB: EE 435 Lecture 11, current-mirror op amps
MIRROR_GAIN = 3
TAIL_CURRENT = 0.5e-6
SLOPE_FACTOR = 1.4
LOAD_CAPACITANCE = 86e-12
LOOP_FACTOR = 0.45


def hand_ugf(vdd, temp):
    """Loop UGF from GB = P / (2 V_EB VDD CL) * M / (1 + M), doubled for a single-ended output."""
    thermal = 1.380649e-23 * (temp + 273.15) / 1.602176634e-19
    excess_bias = 2 * SLOPE_FACTOR * thermal
    power = (1 + MIRROR_GAIN) * TAIL_CURRENT * vdd
    gb = power / (2 * excess_bias * vdd * LOAD_CAPACITANCE) * MIRROR_GAIN / (1 + MIRROR_GAIN)
    return 2 * gb * LOOP_FACTOR / (2 * math.pi)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    voltage = read_columns(folder / "loop_voltage.txt")
    current = read_columns(folder / "loop_current.txt")
    frequency = voltage["frequency"]
    if current["frequency"] != frequency:
        raise ValueError("the two injections have different frequency points")

    load = [complex(r, i) for r, i in zip(voltage["load_re"], voltage["load_im"])]
    driver = [complex(r, i) for r, i in zip(voltage["driver_re"], voltage["driver_im"])]
    # i(vinject) flows from PG through the source to PGSW, so the driver's current is its negative
    through = [-complex(r, i) for r, i in zip(current["current_re"], current["current_im"])]
    gain = middlebrook(load, driver, through, injected=1.0)
    result = stability(frequency, gain)

    print(f"dc_gain_db = {20 * math.log10(abs(gain[0])):.3f}")
    print(f"pm_deg = {result['pm_deg']:.3f}")
    print(f"ugf_khz = {result['ugf_hz'] / 1e3:.4f}")
    print(f"pole_spread = {result['pole_spread']:.3f}")
    print(f"ugf_hand_khz = {hand_ugf(float(os.environ['SIGNOFF_VDD']), float(os.environ['SIGNOFF_TEMP'])) / 1e3:.4f}")


if __name__ == "__main__":
    main()
