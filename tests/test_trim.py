"""Tests of the production trim procedure."""

import math

import pytest

from trim import TrimError, trim_word, worst_error_pct


def test_low_reading_raises_word():
    # 1 % low at 0.28 % a code needs 3.6 codes up
    assert trim_word(1.188, 1.2) == 20


def test_high_reading_lowers_word():
    assert trim_word(1.212, 1.2) == 12


def test_centred_reading_keeps_word():
    assert trim_word(1.2, 1.2) == 16
    assert trim_word(1.2, 1.2, word=7) == 7


def test_step_scales_correction():
    # a factor of 2 in the step halves the correction
    assert trim_word(1.188, 1.2, step_pct=0.5) == 18


def test_edges_of_the_range():
    # 4.2 % low needs 15 codes up, 4.45 % high 16 codes down
    assert trim_word(1.2 * 0.958, 1.2) == 31
    assert trim_word(1.2 * 1.0445, 1.2) == 0


@pytest.mark.parametrize("measured, word", [(1.08, 16), (1.32, 16), (1.2 * 0.956, 16), (1.2 * 1.047, 16),
                                            (1.197, 31), (1.203, 0)])
def test_correction_beyond_range_fails(measured, word):
    with pytest.raises(TrimError, match="outside 0 to 31"):
        trim_word(measured, 1.2, word=word)


@pytest.mark.parametrize("value", [None, "", "abc", float("nan"), float("inf"), -1.2, 0])
def test_garbled_reading_fails(value):
    with pytest.raises(TrimError):
        trim_word(value, 1.2)


def test_implausible_reading_fails():
    with pytest.raises(TrimError):
        trim_word(0.6, 1.2)
    with pytest.raises(TrimError):
        trim_word(1.2, None)


@pytest.mark.parametrize("step", [0, -0.28, "x", float("nan")])
def test_bad_step_fails(step):
    with pytest.raises(TrimError):
        trim_word(1.188, 1.2, step_pct=step)


def test_bad_word_fails():
    with pytest.raises(TrimError):
        trim_word(1.2, 1.2, word=32)
    with pytest.raises(TrimError):
        trim_word(1.2, 1.2, word=3.5)
    with pytest.raises(TrimError):
        trim_word(1.2, 1.2, word="16")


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
