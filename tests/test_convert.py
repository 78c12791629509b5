import json

import pytest

from tsense.convert import (adc_table, gain_error_cost, load, main, offset_cost, temperature,
                            trim_gain, vptat_at)


def table(tmp_path, coefficients, low=0.5, high=0.8):
    path = tmp_path / "convert.json"
    path.write_text(json.dumps({"coefficients": coefficients, "vptat_range": [low, high]}))
    return load(path)


def test_known_reading(tmp_path):
    # 2.2 mV/K through 0 K gives 0.6599 V at 26.8 C
    linear = table(tmp_path, [-273.15, 1 / 2.2e-3])
    assert temperature(0.6599, linear) == pytest.approx(26.804, abs=0.01)
    assert temperature(0.51345, linear) == pytest.approx(-39.763, abs=0.01)


def test_slope_sign_and_scale(tmp_path):
    linear = table(tmp_path, [-273.15, 1 / 2.2e-3])
    step = temperature(0.7, linear) - temperature(0.6, linear)
    assert step == pytest.approx(45.45, abs=0.01)


def test_quadratic_term_counts(tmp_path):
    curved = table(tmp_path, [0.0, 100.0, 10.0])
    assert temperature(0.6, curved) == pytest.approx(63.6, abs=0.01)


def test_project_table_reads_its_own_range():
    coefficients, (low, high) = load()
    assert low < high
    assert -45 < temperature(low) < -35
    assert 80 < temperature(high) < 90


@pytest.mark.parametrize("reading", [None, "0.66", float("nan"), True, 1.5, -0.2])
def test_garbled_reading_fails(tmp_path, reading):
    linear = table(tmp_path, [-273.15, 1 / 2.2e-3])
    with pytest.raises(ValueError):
        temperature(reading, linear)


def test_broken_table_fails(tmp_path):
    with pytest.raises(ValueError):
        table(tmp_path, [1.0])
    with pytest.raises(ValueError):
        table(tmp_path, [0.0, 1.0], low=0.8, high=0.5)
    path = tmp_path / "bad.json"
    path.write_text("{")
    with pytest.raises(ValueError):
        load(path)
    with pytest.raises(FileNotFoundError):
        load(tmp_path / "absent.json")


def test_vptat_at_inverts_the_conversion(tmp_path):
    # 2.2 mV/K through 0 K gives 0.66 V at 26.85 C
    linear = table(tmp_path, [-273.15, 1 / 2.2e-3])
    assert vptat_at(26.85, linear) == pytest.approx(0.66, abs=1e-6)
    assert vptat_at(-40, linear) == pytest.approx(0.51293, abs=1e-5)
    for celsius in (-40, 27, 85):
        assert temperature(vptat_at(celsius)) == pytest.approx(celsius, abs=1e-6)


def test_gain_error_cost_known_answer(tmp_path):
    # A gain error of a PTAT voltage costs error times the absolute temperature
    linear = table(tmp_path, [-273.15, 1 / 2.2e-3])
    assert gain_error_cost(0.001, 85, table=linear) == pytest.approx(0.358, abs=0.001)
    assert gain_error_cost(-0.001, -40, table=linear) == pytest.approx(-0.233, abs=0.001)

    cost = gain_error_cost(0.001, 85)
    assert round(cost, 2) == 0.36
    assert gain_error_cost(-0.001, 85) == pytest.approx(-cost, abs=0.005)
    assert gain_error_cost(0.01, 85) == pytest.approx(10 * cost, rel=0.05)


def test_offset_cost_known_answer(tmp_path):
    linear = table(tmp_path, [-273.15, 1 / 2.2e-3])
    assert offset_cost(0.001, 27, table=linear) == pytest.approx(0.4545, abs=0.001)

    # The fitted slope is 2.21 mV/K, so 1 mV reads about 0.45 C high at every temperature
    for celsius in (-40, 27, 85):
        assert offset_cost(0.001, celsius) == pytest.approx(0.453, abs=0.005)
        assert offset_cost(-0.001, celsius) == pytest.approx(-0.453, abs=0.005)


def test_trim_removes_gain_but_not_offset(tmp_path):
    linear = table(tmp_path, [-273.15, 1 / 2.2e-3])
    assert trim_gain(0.66 * 1.01, 26.85, linear) == pytest.approx(1 / 1.01, rel=1e-6)
    for celsius in (-40, 85):
        assert gain_error_cost(0.01, celsius, 27, linear) == pytest.approx(0, abs=1e-4)

    # After the trim 1 mV leaves (V27 - V) / V27 of itself, of opposite sign cold and hot
    assert offset_cost(0.001, -40, 26.85, linear) == pytest.approx(0.1013, abs=0.001)
    assert offset_cost(0.001, 85, 26.85, linear) == pytest.approx(-0.0875, abs=0.001)
    assert offset_cost(0.001, 26.85, 26.85, linear) == pytest.approx(0, abs=1e-4)


def test_adc_table_prints_the_costs(capsys):
    main(["--adc-table"])
    printed = capsys.readouterr().out
    assert printed == adc_table() + "\n"
    lines = printed.splitlines()
    row = lines.index("   * - Gain or reference, +0.1 %")
    assert lines[row + 1:row + 4] == ["     - +0.24 C", "     - +0.30 C", "     - +0.36 C"]
    row = lines.index("   * - Offset, -1 mV")
    assert lines[row + 3] == "     - -0.45 C"


@pytest.mark.parametrize("size", [None, "0.001", float("nan"), True, 0.7])
def test_garbled_gain_error_fails(size):
    with pytest.raises(ValueError):
        gain_error_cost(size, 27)


@pytest.mark.parametrize("size", [None, "1m", float("inf"), False])
def test_garbled_offset_fails(size):
    with pytest.raises(ValueError):
        offset_cost(size, 27)


@pytest.mark.parametrize("celsius", [None, "27", float("nan"), -41, 85.5])
def test_temperature_outside_range_fails(celsius):
    with pytest.raises(ValueError):
        gain_error_cost(0.001, celsius)
    with pytest.raises(ValueError):
        offset_cost(0.001, celsius)
    with pytest.raises(ValueError):
        vptat_at(celsius)


@pytest.mark.parametrize("celsius", ["27", float("nan"), -41, 85.5])
def test_trim_temperature_outside_range_fails(celsius):
    with pytest.raises(ValueError):
        offset_cost(0.001, 27, trim_celsius=celsius)


@pytest.mark.parametrize("reading", [0.0, -0.66, "0.66"])
def test_garbled_trim_reading_fails(reading):
    with pytest.raises(ValueError):
        trim_gain(reading)
