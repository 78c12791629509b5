import math

import pytest

from bench.cell_figures import edge_delays, release_current, step_error


def ramp(steps):
    outputs = [0.0]
    for step in steps:
        outputs.append(outputs[-1] + step)
    return outputs


def test_linear_dac_has_no_step_error():
    lsb, worst, _ = step_error(ramp([1.5e-9] * 63))
    assert lsb == pytest.approx(1.5e-9)
    assert worst == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("big, small", [(1, 40), (40, 1)])
def test_largest_step_error_in_either_order(big, small):
    steps = [1.0] * 63
    steps[big - 1] += 0.63
    steps[small - 1] += 0.315
    # the end-point LSB takes in the added 0.945
    lsb, worst, code = step_error(ramp(steps))
    assert lsb == pytest.approx(1.015)
    assert worst == pytest.approx((1.63 - 1.015) / 1.015)
    assert code == big


def test_missing_step_reads_one_lsb():
    steps = [1.0] * 63
    steps[31] = 0.0
    _, worst, code = step_error(ramp(steps))
    assert worst == pytest.approx(1.0)
    assert code == 32


@pytest.mark.parametrize("outputs", [ramp([1.0] * 62), [-value for value in ramp([1.0] * 63)],
                                     ramp([1.0] * 62) + [math.nan]])
def test_garbled_dac_outputs_fail(outputs):
    with pytest.raises(ValueError):
        step_error(outputs)


def comparator_record(rise, fall, swapped=False):
    """IN steps past REF at 10 us and back at 40 us; Q follows after rise and fall."""
    time = [index * 1e-8 for index in range(6001)]
    signal = [0.01 if 10e-6 <= t < 40e-6 else -0.05 for t in time]
    if swapped:
        signal = [-value for value in signal]
    output = [1.8 if 10e-6 + rise <= t < 40e-6 + fall else 0.0 for t in time]
    return time, signal, [0.0] * len(time), output


@pytest.mark.parametrize("rise, fall", [(1.2e-6, 0.4e-6), (0.4e-6, 1.2e-6)])
def test_comparator_delays_in_either_order(rise, fall):
    measured = edge_delays(*comparator_record(rise, fall), 0.9)
    assert measured[0] == pytest.approx(rise, abs=2e-8)
    assert measured[1] == pytest.approx(fall, abs=2e-8)


def test_comparator_of_wrong_sense_fails():
    time, signal, reference, output = comparator_record(1e-6, 1e-6)
    with pytest.raises(ValueError):
        edge_delays(time, [-value for value in signal], reference, output, 0.9)


def test_comparator_that_never_switches_fails():
    time, signal, reference, _ = comparator_record(1e-6, 1e-6)
    with pytest.raises(ValueError):
        edge_delays(time, signal, reference, [0.0] * len(time), 0.9)


def kick_record(release):
    """Kick of 3 uA that falls linearly to zero over 100 nA of core current around release."""
    core = [index * 1e-9 for index in range(1001)]
    kick = [3e-6 * min(1.0, max(0.0, 0.5 - (current - release) / 100e-9)) for current in core]
    return core, kick


@pytest.mark.parametrize("release", [200e-9, 350e-9])
def test_release_at_half_the_kick(release):
    assert release_current(*kick_record(release)) == pytest.approx(release, abs=1e-12)


def test_kick_that_never_falls_fails():
    core, _ = kick_record(350e-9)
    with pytest.raises(ValueError):
        release_current(core, [3e-6] * len(core))


@pytest.mark.parametrize("kick", [[0.0] * 1001, [3e-6] * 1000])
def test_garbled_kick_fails(kick):
    core, _ = kick_record(350e-9)
    with pytest.raises(ValueError):
        release_current(core, kick)
