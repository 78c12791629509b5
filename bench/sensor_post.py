"""Figures of the sensor bench"""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from bench.pgdrift import hold_window, pg_drift  # noqa: E402
from tsense.convert import temperature  # noqa: E402
from bench.measure import average, code_from_levels, energy, first_crossing, value_at  # noqa: E402
from bench.waveform import read_columns  # noqa: E402

CURRENT_WINDOW = 10e-6
CLOCK_PERIOD = 10e-6
SHUTDOWN_WINDOW = (10e-6, 40e-6)


def reading_times(clock_period):
    """Ends of the two acquisitions and the second enable, as the deck sets them."""
    first_end = 12e-6 + 35 * clock_period + 38e-6
    second_start = first_end + 35e-6 + 37 * clock_period
    return first_end, first_end + 35e-6, second_start + 20e-6


def reading(time, columns, vdd, temp, when):
    """Code, sampled VPTAT and temperature error at the end of an acquisition."""
    bits = [value_at(time, columns[f"v(x1.d{bit})"], when) for bit in range(5, -1, -1)]
    sampled = value_at(time, columns["v(cs)"], when)
    return code_from_levels(bits, vdd), sampled, temperature(sampled) - temp


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    clock_period = float(os.environ.get("SIGNOFF_CLOCK_PERIOD", CLOCK_PERIOD))
    acquisition_end, second_enable, second_acquisition_end = reading_times(clock_period)
    columns = read_columns(folder / "sensor.txt")
    time = columns["time"]
    print(f"read {len(time)} points of {len(columns) - 1} signals", file=sys.stderr)

    cal_done = first_crossing(time, columns["v(cal_done)"], vdd / 2, rising=True)
    supply = [-current for current in columns["i(vramp)"]]
    idd = average(time, supply, cal_done + 2e-6, cal_done + 2e-6 + CURRENT_WINDOW)
    code, sampled, error = reading(time, columns, vdd, temp, acquisition_end)

    # follow the held PG from the start of the hold to the last sampling edge
    start, end = hold_window(time, columns["v(x1.cal)"], columns["v(x1.preset)"], vdd, clock_period)
    drift = pg_drift(time, columns["v(x1.pg)"], start, end)
    settling = pg_drift(time, columns["v(x1.pg)"], start - clock_period, start)
    print(f"hold from {start * 1e6:.2f} us to the last sampling edge at {end * 1e6:.2f} us",
          file=sys.stderr)

    # energy of one reading, from EN to the end of the acquisition
    enabled = first_crossing(time, columns["v(en)"], vdd / 2, rising=True)
    reading_energy = energy(time, columns["v(sup)"], supply, enabled, acquisition_end)

    # supply current with EN low, from the run that starts at the disabled operating point
    shutdown = read_columns(folder / "shutdown.txt")
    enable_peak = max(shutdown["v(en)"])
    if enable_peak > 0.1 * vdd:
        raise ValueError(f"EN reaches {enable_peak:.3f} V in the shutdown run")
    shutdown_supply = [-current for current in shutdown["i(vramp)"]]
    shutdown_current = average(shutdown["time"], shutdown_supply, *SHUTDOWN_WINDOW)

    # read again after a short disable
    cal_done_again = first_crossing(time, columns["v(cal_done)"], vdd / 2, after=second_enable)
    code_again, _, error_again = reading(time, columns, vdd, temp, second_acquisition_end)

    print(f"cal_done_us = {cal_done * 1e6:.3f}")
    print(f"idd_ua = {idd * 1e6:.4f}")
    print(f"shutdown_na = {shutdown_current * 1e9:.4f}")
    print(f"reading_energy_nj = {reading_energy * 1e9:.4f}")
    print(f"code = {code}")
    print(f"vptat_sampled_v = {sampled:.6f}")
    print(f"temp_error_c = {error:.4f}")
    print(f"pg_drift_mv = {drift * 1e3:.4f}")
    print(f"hold_settling_mv = {settling * 1e3:.4f}")
    print(f"reenable_cal_done_us = {(cal_done_again - second_enable) * 1e6:.3f}")
    print(f"reenable_code = {code_again}")
    print(f"reenable_code_shift = {code_again - code}")
    print(f"reenable_error_c = {error_again:.4f}")
    print(f"reading_shift_c = {error_again - error:.4f}")


if __name__ == "__main__":
    main()
