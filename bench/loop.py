"""Loop bench: Middlebrook's double injection at the run switch"""
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from bench.benchkit import AnalogBench, Corner, figure, progress  # noqa: E402
from bench.loopgain import middlebrook, stability  # noqa: E402
from bench.search import ZERO_CODE  # noqa: E402
from bench.waveform import read_columns  # noqa: E402

# hand values of the lecture's GB: EE 435 Lecture 11, current-mirror op amps
MIRROR_GAIN = 3
TAIL_CURRENT = 0.5e-6
SLOPE_FACTOR = 1.4
LOAD_CAPACITANCE = 86e-12
LOOP_FACTOR = 0.45

SWEEP = "ac dec 40 0.1 100meg"

# The loop is broken between PG and the run switch's side (PGSW), closed at DC. VPTAT
# carries the sampled ADC capacitor.
INJECTION = """
XCS VPTAT 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
Vinject PG PGSW DC 0 AC 1
Iinject 0 PG DC 0 AC 0
"""


def hand_ugf(vdd, temp):
    """Loop UGF from GB = P / (2 V_EB VDD CL) * M / (1 + M), doubled for a single-ended output."""
    thermal = 1.380649e-23 * (temp + 273.15) / 1.602176634e-19
    excess_bias = 2 * SLOPE_FACTOR * thermal
    power = (1 + MIRROR_GAIN) * TAIL_CURRENT * vdd
    gb = power / (2 * excess_bias * vdd * LOAD_CAPACITANCE) * MIRROR_GAIN / (1 + MIRROR_GAIN)
    return 2 * gb * LOOP_FACTOR / (2 * math.pi)


def loop_gain(folder):
    """Loop gain against frequency from the two injections' tables."""
    voltage = read_columns(folder / "loop_voltage.txt")
    current = read_columns(folder / "loop_current.txt")
    frequency = voltage["frequency"]
    if current["frequency"] != frequency:
        raise ValueError("the two injections have different frequency points")
    load = [complex(r, i) for r, i in zip(voltage["load_re"], voltage["load_im"])]
    driver = [complex(r, i) for r, i in zip(voltage["driver_re"], voltage["driver_im"])]
    # i(vinject) flows from PG through the source to PGSW, so the driver's current is its negative
    through = [-complex(r, i) for r, i in zip(current["current_re"], current["current_im"])]
    return frequency, middlebrook(load, driver, through, injected=1.0)


def main():
    corner = Corner()
    bench = AnalogBench(corner, "loop", extra=INJECTION, switch_node="PGSW")
    simulator = bench.simulator
    folder = corner.folder

    # run mode at code 100000, from the power-up's node voltages
    bench.run_mode(ZERO_CODE)
    bench.op()
    progress(f"{corner.name} at {corner.temp:g} C: PG {bench.node('pg'):.4f} V, "
             f"VA {bench.node('x1.va'):.4f} V, VPTAT {bench.node('vptat'):.4f} V")

    # voltage injection, then current injection
    simulator.checked(SWEEP)
    for line in ("let load_re = real(v(pg))", "let load_im = imag(v(pg))",
                 "let driver_re = real(v(pgsw))", "let driver_im = imag(v(pgsw))",
                 "set wr_singlescale", "set wr_vecnames",
                 f"wrdata {folder}/loop_voltage.txt load_re load_im driver_re driver_im"):
        simulator.checked(line)
    simulator.checked("alter vinject ac = 0")
    simulator.checked("alter iinject ac = 1")
    simulator.checked(SWEEP)
    for line in ("let current_re = real(i(vinject))", "let current_im = imag(i(vinject))",
                 f"wrdata {folder}/loop_current.txt current_re current_im"):
        simulator.checked(line)

    frequency, gain = loop_gain(folder)
    result = stability(frequency, gain)
    figure("dc_gain_db", 20 * math.log10(abs(gain[0])))
    figure("pm_deg", result["pm_deg"])
    figure("ugf_khz", result["ugf_hz"] / 1e3)
    figure("pole_spread", result["pole_spread"])
    figure("ugf_hand_khz", hand_ugf(corner.vdd, corner.temp) / 1e3)
    return 0


if __name__ == "__main__":
    sys.exit(main())
