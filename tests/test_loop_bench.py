import pytest

from bench.loop import hand_ugf, loop_gain
from bench.loopgain import stability


def write_tables(folder, frequency, load, driver, through):
    rows = ["frequency load_re load_im driver_re driver_im"]
    rows += [f"{f:.9e} {l.real:.9e} {l.imag:.9e} {d.real:.9e} {d.imag:.9e}"
             for f, l, d in zip(frequency, load, driver)]
    (folder / "loop_voltage.txt").write_text("\n".join(rows) + "\n")
    rows = ["frequency current_re current_im"]
    # the bench writes i(vinject), the negative of the driver's current
    rows += [f"{f:.9e} {-i.real:.9e} {-i.imag:.9e}" for f, i in zip(frequency, through)]
    (folder / "loop_current.txt").write_text("\n".join(rows) + "\n")


def one_pole_tables(folder, dc_gain=1000.0, pole=100.0):
    """A Norton loop broken at a node with equal admittances on both sides."""
    frequency = [10 ** (i / 40) for i in range(-40, 321)]
    load, driver, through = [], [], []
    for f in frequency:
        t = dc_gain / (1 + 1j * f / pole) / (1 + 1j * f / 1e7)
        y = 1e-6
        g = t * 2 * y
        load.append(1.0)
        driver.append(-(g + y) / y)
        through.append(-(g + y) / (2 * y + g))
    write_tables(folder, frequency, load, driver, through)


def test_loop_gain_from_the_bench_tables(tmp_path):
    one_pole_tables(tmp_path)
    frequency, gain = loop_gain(tmp_path)
    result = stability(frequency, gain)
    assert abs(gain[0]) == pytest.approx(1000.0, rel=0.01)
    assert result["ugf_hz"] == pytest.approx(1e5, rel=0.02)
    assert result["pm_deg"] == pytest.approx(180 - 90 - 0.57, abs=1.0)


def test_loop_gain_refuses_mismatched_sweeps(tmp_path):
    one_pole_tables(tmp_path)
    text = (tmp_path / "loop_current.txt").read_text().splitlines()
    (tmp_path / "loop_current.txt").write_text("\n".join(text[:-1]) + "\n")
    with pytest.raises(ValueError):
        loop_gain(tmp_path)


def test_loop_gain_refuses_a_missing_table(tmp_path):
    with pytest.raises(FileNotFoundError):
        loop_gain(tmp_path)


def test_hand_ugf_falls_as_temperature_rises():
    cold, hot = hand_ugf(1.62, -40), hand_ugf(1.62, 85)
    assert cold == pytest.approx(22.2e3, rel=0.01)
    assert hot == pytest.approx(cold * 233.15 / 358.15, rel=1e-6)
