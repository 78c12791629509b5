import json

import pytest

from tsense.convert import load, temperature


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
