"""Tests of the production trim procedure."""

import math

import pytest

from trim import TrimError, trim_word, worst_error_pct


def test_low_reading_raises_word():
    # 1 % low at 0.25 % a code needs four codes up
    assert trim_word(1.188, 1.2) == 20


def test_high_reading_lowers_word():
    assert trim_word(1.212, 1.2) == 12


def test_centred_reading_keeps_word():
    assert trim_word(1.2, 1.2) == 16
    assert trim_word(1.2, 1.2, word=7) == 7


def test_step_scales_correction():
    # a factor of 2 in the step halves the correction
    assert trim_word(1.188, 1.2, step_pct=0.5) == 18


def test_word_clamps_at_range():
    assert trim_word(1.08, 1.2) == 31
    assert trim_word(1.32, 1.2) == 0


@pytest.mark.parametrize("value", [None, "", "abc", float("nan"), float("inf"), -1.2, 0])
def test_garbled_reading_fails(value):
    with pytest.raises(TrimError):
        trim_word(value, 1.2)


def test_implausible_reading_fails():
    with pytest.raises(TrimError):
        trim_word(0.6, 1.2)


def test_bad_word_fails():
    with pytest.raises(TrimError):
        trim_word(1.2, 1.2, word=32)
    with pytest.raises(TrimError):
        trim_word(1.2, 1.2, word=3.5)


def test_worst_error_in_both_orders():
    low, high = (1.19, 1.2), (2.53, 2.5)
    assert math.isclose(worst_error_pct([low, high]), 1.2)
    assert math.isclose(worst_error_pct([high, low]), 1.2)


def test_worst_error_of_nothing_fails():
    with pytest.raises(TrimError):
        worst_error_pct([])


def test_worst_error_garbled_fails():
    with pytest.raises(TrimError):
        worst_error_pct([(1.2, 1.2), ("x", 1.2)])
