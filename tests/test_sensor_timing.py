import pytest

from bench.sensor_post import reading_times


def test_reading_times_at_100_khz():
    first_end, second_enable, second_end = reading_times(10e-6)
    assert first_end == pytest.approx(400e-6, abs=1e-12)
    assert second_enable == pytest.approx(435e-6, abs=1e-12)
    assert second_end == pytest.approx(825e-6, abs=1e-12)


def test_slow_clock_moves_every_reading_later():
    first_end, second_enable, second_end = reading_times(10e-6 / 0.95)
    assert first_end == pytest.approx(12e-6 + 35 * 10e-6 / 0.95 + 38e-6)
    assert second_enable - first_end == pytest.approx(35e-6)
    assert second_end - second_enable == pytest.approx(37 * 10e-6 / 0.95 + 20e-6)
    assert second_end > 825e-6
