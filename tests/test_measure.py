import math

import pytest

from bench.measure import average, code_from_levels, energy, first_crossing, resistance, value_at


def ramp(start, stop, points=101):
    time = [start + (stop - start) * i / (points - 1) for i in range(points)]
    return time


def test_value_at_interpolates():
    time = [0.0, 1.0, 2.0]
    values = [0.0, 10.0, 30.0]
    assert value_at(time, values, 0.5) == pytest.approx(5.0)
    assert value_at(time, values, 1.5) == pytest.approx(20.0)


def test_value_outside_record_fails():
    with pytest.raises(ValueError):
        value_at([0.0, 1.0], [0.0, 1.0], 1.5)


def test_rising_and_falling_crossings_differ():
    time = ramp(0.0, 10e-6)
    pulse = [1.8 if 2e-6 <= t < 6e-6 else 0.0 for t in time]
    rising = first_crossing(time, pulse, 0.9, rising=True)
    falling = first_crossing(time, pulse, 0.9, rising=False)
    assert rising == pytest.approx(2e-6, abs=0.11e-6)
    assert falling == pytest.approx(6e-6, abs=0.11e-6)


def test_crossing_after_a_time():
    time = ramp(0.0, 10e-6)
    square = [1.0 if int(t / 2e-6) % 2 else 0.0 for t in time]
    assert first_crossing(time, square, 0.5, after=3e-6) == pytest.approx(6e-6, abs=0.11e-6)


def test_missing_crossing_fails():
    with pytest.raises(ValueError):
        first_crossing([0.0, 1.0], [0.0, 0.1], 0.5)


def test_average_of_a_known_signal():
    time = ramp(0.0, 1.0, 1001)
    values = [2.0 + math.sin(2 * math.pi * 5 * t) for t in time]
    assert average(time, values, 0.0, 1.0) == pytest.approx(2.0, abs=1e-3)
    steps = [1.0 if t < 0.5 else 3.0 for t in time]
    assert average(time, steps, 0.25, 0.75) == pytest.approx(2.0, abs=0.01)
    assert average(time, steps, 0.6, 0.9) == pytest.approx(3.0)


def test_average_window_must_lie_in_record():
    with pytest.raises(ValueError):
        average([0.0, 1.0], [1.0, 1.0], 0.5, 2.0)
    with pytest.raises(ValueError):
        average([0.0, 1.0], [1.0, 1.0], 0.7, 0.2)


def test_code_is_msb_first():
    assert code_from_levels([1.8, 0, 0, 0, 0, 1.8], 1.8) == 33
    assert code_from_levels([0, 0, 0, 0, 0, 1.8], 1.8) == 1
    assert code_from_levels([1.8, 1.8, 0, 1.8, 0, 0], 1.8) == 52


def test_level_between_rails_fails():
    with pytest.raises(ValueError):
        code_from_levels([1.8, 0.9, 0.0], 1.8)


@pytest.mark.parametrize("time, values", [
    ([], []), ([0.0, 1.0], [1.0]), ([0.0, 2.0, 1.0], [0.0, 0.0, 0.0]), ([0.0, 1.0], [0.0, float("nan")]),
])
def test_garbled_records_fail(time, values):
    with pytest.raises(ValueError):
        value_at(time, values, 0.5)


def test_resistance_of_a_known_gate():
    # 1 mV across 2 kohm carries 0.5 uA; half or double the current reads double or half
    assert resistance(1e-3, 0.5e-6) == pytest.approx(2000.0)
    assert resistance(1e-3, 1e-6) == pytest.approx(1000.0)
    assert resistance(-1e-3, -0.5e-6) == pytest.approx(2000.0)


def test_resistance_with_current_against_the_voltage_fails():
    with pytest.raises(ValueError):
        resistance(1e-3, -0.5e-6)


@pytest.mark.parametrize("voltage, current", [(1e-3, 0.0), (0.0, 1e-6), (float("nan"), 1e-6),
                                              ("1e-3", 1e-6), (1e-3, None)])
def test_resistance_of_garbled_readings_fails(voltage, current):
    with pytest.raises(ValueError):
        resistance(voltage, current)


def test_energy_of_a_constant_supply():
    time = ramp(0.0, 20e-6)
    volts = [1.8] * len(time)
    amps = [1e-6] * len(time)
    assert energy(time, volts, amps, 5e-6, 15e-6) == pytest.approx(18e-12, rel=1e-9)


def test_energy_follows_a_current_step():
    time = ramp(0.0, 20e-6, points=2001)
    volts = [1.8] * len(time)
    amps = [2e-6 if t >= 10e-6 else 1e-6 for t in time]
    early = energy(time, volts, amps, 0.0, 10e-6)
    late = energy(time, volts, amps, 10e-6, 20e-6)
    assert early == pytest.approx(18e-12, rel=1e-3)
    assert late == pytest.approx(36e-12, rel=1e-3)


def test_energy_with_reversed_window_fails():
    time = ramp(0.0, 20e-6)
    with pytest.raises(ValueError):
        energy(time, [1.8] * len(time), [1e-6] * len(time), 15e-6, 5e-6)


def test_energy_with_missing_or_garbled_samples_fails():
    time = ramp(0.0, 20e-6)
    with pytest.raises(ValueError):
        energy(time, [1.8] * len(time), [1e-6] * (len(time) - 1), 5e-6, 15e-6)
    with pytest.raises(ValueError):
        energy(time, [1.8] * (len(time) - 1) + [math.nan], [1e-6] * len(time), 5e-6, 15e-6)
