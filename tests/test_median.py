# -----------------------------------------------------------------------------
# test_median.py  tanh model and saturation balance
# -----------------------------------------------------------------------------
import math

import pytest

from nevsize import median

GAIN  = 3.0
WIDTH = 0.1


@pytest.mark.parametrize("inputs", [
    (0.8, 1.65, 2.5), (2.5, 0.8, 1.65), (1.55, 1.65, 1.75), (0.8, 0.9, 2.5), (0.8, 2.4, 2.5),
])
def test_separated_inputs_agree_with_root_finder(inputs):
    closed = median.solve_balance(inputs, GAIN, WIDTH)
    numeric = median.solve_numeric(inputs, GAIN, WIDTH)
    assert closed == pytest.approx(numeric, abs=1e-9)
    assert abs(numeric - sorted(inputs)[1]) < 1e-3


@pytest.mark.parametrize("inputs", [(1.60, 1.62, 2.5), (1.62, 1.60, 0.8), (1.64, 1.66, 1.65)])
def test_crossings_agree_with_root_finder(inputs):
    assert median.solve_balance(inputs, GAIN, WIDTH) == pytest.approx(
        median.solve_numeric(inputs, GAIN, WIDTH), abs=1e-9)


def test_tie_offset_is_a_over_a_artanh_half():
    expected = WIDTH / GAIN * math.atanh(0.5)
    assert median.tie_offset(GAIN, WIDTH) == pytest.approx(expected, rel=1e-9)
    assert expected == pytest.approx(0.01831, rel=1e-3)


@pytest.mark.parametrize("inputs, sign", [((1.65, 1.65, 0.8), -1), ((0.8, 1.65, 1.65), -1),
                                          ((1.65, 1.65, 2.5), 1), ((2.5, 1.65, 1.65), 1)])
def test_tie_pulls_towards_the_odd_input_in_both_orders(inputs, sign):
    offset = median.solve_numeric(inputs, GAIN, WIDTH) - 1.65
    assert offset == pytest.approx(sign * median.tie_offset(GAIN, WIDTH), rel=1e-6)
    assert median.solve_balance(inputs, GAIN, WIDTH) - 1.65 == pytest.approx(offset, rel=1e-6)


def test_even_input_count_fails():
    with pytest.raises(median.MedianError, match="odd"):
        median.solve_numeric((1.0, 2.0), GAIN, WIDTH)
