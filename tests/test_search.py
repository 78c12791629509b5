import pytest

from bench.search import ZERO_CODE, nearest_code, sar_search


def ideal_comparator(offset_lsb):
    """Trips when the trial, half an LSB below the code, trims more than the offset."""
    return lambda code: bool(code - 0.5 - ZERO_CODE > offset_lsb)


@pytest.mark.parametrize("offset_lsb, expected", [
    (5.1, 37), (5.9, 38), (-5.1, 27), (-5.9, 26),
    (0.1, 32), (0.9, 33), (-0.1, 32), (-0.9, 31),
    (20.4, 52), (-13.6, 18),
])
def test_lands_on_nearest_code(offset_lsb, expected):
    assert sar_search(ideal_comparator(offset_lsb)) == expected
    assert nearest_code(offset_lsb) == expected


@pytest.mark.parametrize("offset_lsb, expected", [(40.0, 63), (-40.0, 0)])
def test_saturates_at_the_ends(offset_lsb, expected):
    assert sar_search(ideal_comparator(offset_lsb)) == expected
    assert nearest_code(offset_lsb) == expected


def test_inverted_comparator_lands_elsewhere():
    inverted = ideal_comparator(5.1)
    assert sar_search(lambda code: not inverted(code)) != 37


def test_visits_six_trials_msb_first():
    trials = []

    def record(code):
        trials.append(code)
        return code - 0.5 - ZERO_CODE > 5.1

    sar_search(record)
    assert trials == [32, 48, 40, 36, 38, 37]


@pytest.mark.parametrize("answer", [None, 1, "0", 0.0])
def test_garbled_answer_fails(answer):
    with pytest.raises(TypeError):
        sar_search(lambda code: answer)


@pytest.mark.parametrize("bits", [0, -1, 2.5, None])
def test_bad_width_fails(bits):
    with pytest.raises(ValueError):
        sar_search(ideal_comparator(0.0), bits=bits)
