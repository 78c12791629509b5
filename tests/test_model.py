import math

import numpy
import pytest

from bench.model import header_at
from model import units
from model.error_model import (K, Q2_UNITS, R1_UNITS, R2_UNITS, XTI_CARD, Draw, ErrorModel,
                               Spread, Temperature)

SATURATION = 7e-18
TEMP_C = 27.0
CURRENTS = numpy.geomspace(10e-9, 1.5e-6, 12)


def ideal_pnp(ideality=1.0, alpha=1.0, temp_c=TEMP_C, saturation=SATURATION):
    vt = units.thermal_voltage(temp_c)
    collector = alpha * CURRENTS
    vbe = ideality * vt * numpy.log(collector / saturation)
    return units.PnpCurve(CURRENTS, vbe, collector, temp_c)


def ideal_temperature(temp_c=TEMP_C, offset=0.0, lsb=0.25e-3, half=0.5, ideality=1.0):
    return Temperature(temp_c, ideal_pnp(ideality, temp_c=temp_c), 0.0, 36.7e3, 0.3, 0.0, 0.0,
                       offset, lsb, half)


# pnp curve
def test_pnp_ideality_of_a_known_law():
    curve = ideal_pnp(ideality=1.02, alpha=0.9)
    assert float(curve.ideality(31e-9)) == pytest.approx(1.02, rel=1e-4)
    assert float(curve.alpha(0.75e-6)) == pytest.approx(0.9, rel=1e-6)


def test_pnp_vbe_interpolates_the_law():
    curve = ideal_pnp()
    expected = units.thermal_voltage(TEMP_C) * math.log(0.5e-6 / SATURATION)
    assert float(curve.vbe(0.5e-6)) == pytest.approx(expected, abs=1e-6)


def test_pnp_refuses_falling_vbe():
    vt = units.thermal_voltage(TEMP_C)
    vbe = -vt * numpy.log(CURRENTS / SATURATION)
    with pytest.raises(ValueError):
        units.PnpCurve(CURRENTS, vbe, CURRENTS, TEMP_C)


def test_pnp_refuses_missing_or_garbled_input():
    vbe = units.thermal_voltage(TEMP_C) * numpy.log(CURRENTS / SATURATION)
    with pytest.raises(ValueError):
        units.PnpCurve(CURRENTS, None, CURRENTS, TEMP_C)
    garbled = vbe.copy()
    garbled[3] = float("nan")
    with pytest.raises(ValueError):
        units.PnpCurve(CURRENTS, garbled, CURRENTS, TEMP_C)
    with pytest.raises(ValueError):
        units.PnpCurve(CURRENTS, vbe[:-1], CURRENTS, TEMP_C)
    with pytest.raises(ValueError):
        units.PnpCurve(CURRENTS, vbe, CURRENTS * 1.1, TEMP_C)


def test_pnp_refuses_currents_outside_the_sweep():
    with pytest.raises(ValueError):
        ideal_pnp().vbe(5e-6)


# mismatch fits
def test_saturation_shift_of_a_larger_unit_is_positive():
    vt = units.thermal_voltage(TEMP_C)
    collector = numpy.array([31e-9, 31e-9])
    nominal = vt * math.log(31e-9 / SATURATION)
    vbe = vt * numpy.log(collector / (SATURATION * numpy.array([1.01, 0.98])))
    shifts = units.delta_log_saturation(vbe, collector, nominal, 31e-9, 1.0, TEMP_C)
    assert shifts == pytest.approx([math.log(1.01), math.log(0.98)], abs=1e-9)


def test_saturation_shift_refuses_a_bad_ideality():
    with pytest.raises(ValueError):
        units.delta_log_saturation([0.6], [31e-9], 0.6, 31e-9, 0.0, TEMP_C)


def test_tie_factor_and_xti_recover_the_card():
    reference = numpy.array([0.002, -0.001, 0.0015, -0.003, 0.0005])
    factors = {temp: units.tie(XTI_CARD, temp, 30.0) for temp in (-40, 27, 85)}
    measured = {temp: units.tie_factor(reference, reference * factor)
                for temp, factor in factors.items()}
    assert measured[85] == pytest.approx(1.834, abs=1e-3)
    assert measured[27] == pytest.approx(0.950, abs=1e-3)
    assert measured[-40] < 0
    assert units.fit_xti(list(measured), list(measured.values()), 30.0) == pytest.approx(5.0)


def test_tie_factor_refuses_draws_without_mismatch():
    with pytest.raises(ValueError):
        units.tie_factor([0, 0, 0], [1, 2, 3])


# noise integration
def test_white_noise_rms():
    frequency = numpy.geomspace(1, 1e6, 121)
    density = numpy.full_like(frequency, 20e-9)
    assert units.noise_rms(frequency, density, 1, 1e6) == pytest.approx(20e-9 * math.sqrt(1e6), rel=0.01)


def test_flicker_noise_rms():
    frequency = numpy.geomspace(1, 1e6, 121)
    density = numpy.sqrt(1e-12 / frequency)
    expected = math.sqrt(1e-12 * math.log(1e6))
    assert units.noise_rms(frequency, density, 1, 1e6) == pytest.approx(expected, rel=0.01)


def test_noise_band_must_lie_in_the_run():
    frequency = numpy.geomspace(1, 1e6, 61)
    density = numpy.full_like(frequency, 1e-9)
    with pytest.raises(ValueError):
        units.noise_rms(frequency, density, 0.1, 1e6)
    with pytest.raises(ValueError):
        units.noise_rms(frequency, -density, 1, 1e6)


# worst and spread
@pytest.mark.parametrize("model, transistors, expected", [
    ([0.4, 0.1, 0.0], [0.0, 0.0, 0.0], 0.4),
    ([0.1, 0.4, 0.0], [0.0, 0.0, 0.0], 0.4),
    ([0.0, 0.0, -0.3], [0.0, 0.1, 0.0], -0.3),
    ([0.0, 0.0, 0.0], [0.0, 0.3, 0.1], -0.3),
])
def test_largest_difference_is_signed_and_takes_the_worst(model, transistors, expected):
    assert units.largest_difference(model, transistors) == pytest.approx(expected)


def test_largest_difference_refuses_bad_input():
    with pytest.raises(ValueError):
        units.largest_difference([0.1, 0.2], [0.1])
    with pytest.raises(ValueError):
        units.largest_difference([0.1, float("nan")], [0.1, 0.2])
    with pytest.raises(ValueError):
        units.largest_difference(None, [0.1])


def test_three_sigma_of_known_samples():
    values = [1.0, -1.0, 1.0, -1.0]
    assert units.three_sigma(values) == pytest.approx(3 * math.sqrt(4 / 3))
    with pytest.raises(ValueError):
        units.three_sigma([1.0])


# model equations
def test_ideal_core_gives_the_design_ratio():
    model = ErrorModel({TEMP_C: ideal_temperature()})
    reading = model.read(TEMP_C)
    vt = units.thermal_voltage(TEMP_C)
    expected = K * (R2_UNITS / R1_UNITS) * vt * math.log(Q2_UNITS)
    assert reading.code == 32
    assert reading.vptat == pytest.approx(expected, rel=2e-4)
    assert reading.sampled < reading.vptat


def test_positive_residual_raises_vptat_by_the_gain():
    model = ErrorModel({TEMP_C: ideal_temperature(offset=0.1e-3)})
    reading = model.read(TEMP_C)
    base = ErrorModel({TEMP_C: ideal_temperature()}).read(TEMP_C)
    assert reading.residual == pytest.approx(0.1e-3)
    assert reading.vptat - base.vptat == pytest.approx(K * R2_UNITS / R1_UNITS * 0.1e-3, rel=2e-3)


@pytest.mark.parametrize("offset_lsb, code", [(5.1, 37), (5.9, 38), (-5.1, 27), (-0.9, 31)])
def test_search_replays_the_fsm(offset_lsb, code):
    data = ideal_temperature(offset=offset_lsb * 0.25e-3)
    found, residual = ErrorModel({TEMP_C: data}).search(data, Draw())
    assert found == code
    assert residual == pytest.approx((offset_lsb - (code - 32)) * 0.25e-3)


def test_search_refuses_a_negative_lsb():
    data = ideal_temperature(lsb=-0.25e-3)
    with pytest.raises(ValueError):
        ErrorModel({TEMP_C: data}).search(data, Draw())


def test_larger_q2_saturation_current_raises_vptat():
    model = ErrorModel({TEMP_C: ideal_temperature()})
    draw = Draw(is_q2=numpy.full(Q2_UNITS, 0.01))
    assert model.read(TEMP_C, draw).vptat > model.read(TEMP_C).vptat
    assert draw.eps_is() == pytest.approx(math.exp(0.01) - 1)


def test_k_mismatch_enters_one_to_one():
    model = ErrorModel({TEMP_C: ideal_temperature()})
    draw = Draw(mirror_k=numpy.full(K, 0.001))
    ratio = model.read(TEMP_C, draw).vptat / model.read(TEMP_C).vptat
    assert ratio == pytest.approx(math.exp(0.001), rel=2e-5)


def test_model_refuses_a_temperature_without_runs():
    with pytest.raises(KeyError):
        ErrorModel({TEMP_C: ideal_temperature()}).read(85.0)


def test_parts_repeat_with_the_seed():
    draws = numpy.random.default_rng(1).normal(0, 1e-3, (20, 3))
    spread = Spread([-40, 27, 85], 2e-3, XTI_CARD, draws, draws, draws, draws,
                    numpy.hstack([draws, draws * 0.01]), 20e-6)
    first = spread.part(numpy.random.default_rng(5), ("is", "k"))
    second = spread.part(numpy.random.default_rng(5), ("is", "k"))
    assert first[85].is_q1 == second[85].is_q1
    assert first[85].is_q1 == pytest.approx(first[27].is_q1 * 1.834 / 0.950, rel=1e-3)
    assert first[85].mirror_a == 0.0


# header
def test_header_gets_the_temperature(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.option seed=1\n.temp 27.0\n.param vdd=1.8\n")

    class At:
        pass

    corner = At()
    corner.header = header
    text = header_at(corner, -40, tmp_path).read_text()
    assert ".temp -40\n" in text and ".temp 27" not in text
    header.write_text("* tt\n.param vdd=1.8\n")
    with pytest.raises(Exception):
        header_at(corner, -40, tmp_path)
