import pytest

from bench.pgdrift import hold_window, largest_move, pg_drift

VDD = 1.8
CLOCK = 10e-6
HOLD_START = 60e-6
TRIAL_EDGES = [60e-6, 100e-6, 140e-6, 180e-6, 220e-6, 260e-6]
LAST_SAMPLE = 280e-6


def record(stop=400e-6, step=0.1e-6):
    return [index * step for index in range(int(round(stop / step)) + 1)]


def logic(time, edges, width):
    return [VDD if any(edge <= t < edge + width for edge in edges) else 0.0 for t in time]


def search_record(stop=400e-6, trials=TRIAL_EDGES):
    time = record(stop)
    cal = logic(time, [HOLD_START], 240e-6)
    preset = logic(time, trials, CLOCK)
    return time, cal, preset


def test_window_runs_from_cal_to_last_sampling_edge():
    time, cal, preset = search_record()
    start, end = hold_window(time, cal, preset, VDD, CLOCK)
    assert start == pytest.approx(HOLD_START, abs=0.11e-6)
    assert end == pytest.approx(LAST_SAMPLE, abs=0.11e-6)


def test_drift_of_a_ramp_has_its_sign_and_size():
    time, cal, preset = search_record()
    start, end = hold_window(time, cal, preset, VDD, CLOCK)
    rising = [0.9 + 50.0 * max(0.0, t - HOLD_START) for t in time]
    falling = [0.9 - 50.0 * max(0.0, t - HOLD_START) for t in time]
    assert pg_drift(time, rising, start, end) == pytest.approx(11e-3, rel=0.02)
    assert pg_drift(time, falling, start, end) == pytest.approx(-11e-3, rel=0.02)


def test_largest_move_ignores_what_follows_the_search():
    time, cal, preset = search_record()
    start, end = hold_window(time, cal, preset, VDD, CLOCK)

    def pg(t):
        if t < 100e-6:
            return 0.9 - 5e-3 * max(0.0, t - HOLD_START) / 40e-6
        if t < LAST_SAMPLE + 5e-6:
            return 0.895 + 8e-3 * (t - 100e-6) / (LAST_SAMPLE - 100e-6)
        return 0.92

    values = [pg(t) for t in time]
    assert largest_move(time, values, start, end) == pytest.approx(5e-3, rel=0.02)
    assert pg_drift(time, values, start, end) == pytest.approx(3e-3, rel=0.05)


def test_missing_trial_fails():
    time, cal, preset = search_record(trials=TRIAL_EDGES[:5])
    with pytest.raises(ValueError):
        hold_window(time, cal, preset, VDD, CLOCK)


def test_hold_without_cal_fails():
    time, _, preset = search_record()
    with pytest.raises(ValueError):
        hold_window(time, [0.0] * len(time), preset, VDD, CLOCK)


def test_record_ending_before_last_sample_fails():
    time, cal, preset = search_record(stop=275e-6)
    with pytest.raises(ValueError):
        hold_window(time, cal, preset, VDD, CLOCK)


def test_garbled_gate_voltage_fails():
    time, cal, preset = search_record()
    start, end = hold_window(time, cal, preset, VDD, CLOCK)
    short = [0.9] * (len(time) - 1)
    with pytest.raises(ValueError):
        pg_drift(time, short, start, end)
    broken = [0.9] * len(time)
    broken[len(time) // 2] = float("nan")
    with pytest.raises(ValueError):
        largest_move(time, broken, start, end)
