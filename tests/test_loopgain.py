import cmath
import math

import pytest

from bench.loopgain import middlebrook, stability


def frequencies():
    return [10 ** (i / 40) for i in range(-40, 321)]


def two_pole(gain, first, second):
    return [gain / ((1 + 1j * f / first) * (1 + 1j * f / second)) for f in frequencies()]


def injections(loop, load_admittance, driver_admittance):
    """Node voltages and currents of a Norton loop broken at one point, as the bench measures them."""
    load, driver, through = [], [], []
    for t, y_load, y_driver in zip(loop, load_admittance, driver_admittance):
        g = t * (y_load + y_driver)
        v_load = 1.0
        load.append(v_load)
        driver.append(-(g + y_load) * v_load / y_driver)
        v = 1.0 / (y_load + g + y_driver)
        through.append(-(g + y_driver) * v)
    return load, driver, through


def test_known_two_pole_loop():
    freq = frequencies()
    loop = two_pole(1000.0, 100.0, 1e6)
    result = stability(freq, loop)
    ugf = 1000.0 * 100.0
    assert result["ugf_hz"] == pytest.approx(ugf, rel=0.02)
    expected_pm = 180 - math.degrees(math.atan(ugf / 100.0)) - math.degrees(math.atan(ugf / 1e6))
    assert result["pm_deg"] == pytest.approx(expected_pm, abs=0.5)
    assert result["pole_spread"] == pytest.approx(10.0, rel=0.1)


def test_closer_second_pole_lowers_the_margin():
    freq = frequencies()
    wide = stability(freq, two_pole(1000.0, 100.0, 1e6))
    close = stability(freq, two_pole(1000.0, 100.0, 2e5))
    assert close["pm_deg"] < wide["pm_deg"] - 15
    assert close["pole_spread"] < wide["pole_spread"]


def test_middlebrook_recovers_the_loop_gain():
    freq = frequencies()
    loop = two_pole(500.0, 50.0, 3e5)
    load_admittance = [2j * math.pi * f * 60e-12 + 1e-9 for f in freq]
    driver_admittance = [1e-7 + 2j * math.pi * f * 1e-13 for f in freq]
    load, driver, through = injections(loop, load_admittance, driver_admittance)
    measured = middlebrook(load, driver, through)
    for expected, got in zip(loop, measured):
        assert abs(got - expected) <= 1e-6 * abs(expected) + 1e-12


def test_voltage_injection_alone_would_be_wrong():
    freq = frequencies()
    loop = two_pole(500.0, 50.0, 3e5)
    load_admittance = [2j * math.pi * f * 60e-12 for f in freq]
    driver_admittance = [1e-6 for f in freq]
    load, driver, _ = injections(loop, load_admittance, driver_admittance)
    voltage_only = [-d / l for d, l in zip(driver, load)]
    assert abs(voltage_only[200]) > 2 * abs(loop[200])


def test_positive_feedback_fails():
    freq = frequencies()
    with pytest.raises(ValueError):
        stability(freq, [-value for value in two_pole(1000.0, 100.0, 1e6)])


def test_short_or_uneven_records_fail():
    with pytest.raises(ValueError):
        stability([1.0, 2.0], [10.0, 5.0])
    with pytest.raises(ValueError):
        middlebrook([1.0], [1.0, 2.0], [0.5])
