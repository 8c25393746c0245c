"""Tests of cieda.tapclock on tap intervals built from formulas whose 4x clock is known."""

import numpy as np
import pytest

from cieda import measure, tapclock

T = 1 / 1.2e9  # s, the reference period of the mismatch bench
FS = 1e-18  # s: sums of a few intervals near 1 ns


def moved(k, delta):
    """Equal intervals T/8 with tap k (1..7) moved later by delta: interval k-1 longer, interval k shorter."""
    gaps = np.full(8, T / 8)
    gaps[k - 1] += delta
    gaps[k] -= delta
    return gaps


def test_equal_taps_give_a_clean_clock():
    c = tapclock.from_intervals(np.full(8, T / 8))
    np.testing.assert_allclose(c.periods, T / 4, rtol=0, atol=FS)
    np.testing.assert_allclose(c.highs, T / 8, rtol=0, atol=FS)
    assert c.djpp == pytest.approx(0, abs=FS)
    assert c.duty == pytest.approx(0.5, abs=1e-12)
    assert c.duty_min == pytest.approx(0.5, abs=1e-12) and c.duty_max == pytest.approx(0.5, abs=1e-12)


def test_even_and_odd_intervals_set_the_duty_not_the_period():
    a, b = 0.6 * T / 4, 0.4 * T / 4  # tap 2k to 2k+1, tap 2k+1 to 2k+2
    c = tapclock.from_intervals([a, b] * 4)
    np.testing.assert_allclose(c.periods, a + b, rtol=0, atol=FS)
    assert c.djpp == pytest.approx(0, abs=FS)
    assert c.duty == pytest.approx(a / (a + b), abs=1e-12)
    assert c.duty_min == pytest.approx(0.6, abs=1e-12) and c.duty_max == pytest.approx(0.6, abs=1e-12)


def test_a_late_even_tap_moves_two_periods():
    delta = 3e-12
    c = tapclock.from_intervals(moved(4, delta))  # tap 4: the third rise
    np.testing.assert_allclose(c.periods, [T / 4, T / 4 + delta, T / 4 - delta, T / 4], rtol=0, atol=FS)
    np.testing.assert_allclose(c.highs, [T / 8, T / 8, T / 8 - delta, T / 8], rtol=0, atol=FS)
    assert c.djpp == pytest.approx(2 * delta, abs=FS)
    assert c.duty == pytest.approx((T / 2 - delta) / T, abs=1e-12)
    assert c.duty_min == pytest.approx((T / 8 - delta) / (T / 4 - delta), abs=1e-12)
    assert c.duty_max == pytest.approx(0.5, abs=1e-12)


def test_the_period_from_tap_6_to_the_next_tap_0_counts():
    delta = 2e-12
    c = tapclock.from_intervals(moved(6, delta))  # tap 6 late: the last period, to the next tap 0, is short
    np.testing.assert_allclose(c.periods, [T / 4, T / 4, T / 4 + delta, T / 4 - delta], rtol=0, atol=FS)
    assert c.djpp == pytest.approx(2 * delta, abs=FS)
    assert c.duty_min == pytest.approx((T / 8 - delta) / (T / 4 - delta), abs=1e-12)


def test_a_late_odd_tap_moves_the_duty_alone():
    delta = 1.5e-12
    c = tapclock.from_intervals(moved(7, delta))  # tap 7: the last fall
    np.testing.assert_allclose(c.periods, T / 4, rtol=0, atol=FS)
    assert c.djpp == pytest.approx(0, abs=FS)
    assert c.duty == pytest.approx((T / 2 + delta) / T, abs=1e-12)
    assert c.duty_max == pytest.approx((T / 8 + delta) / (T / 4), abs=1e-12)
    assert c.duty_min == pytest.approx(0.5, abs=1e-12)


def test_agrees_with_the_waveform_measurements_over_repeated_cycles():
    """A smooth spread of intervals (adding up to T): the same figures as cieda.measure on five cycles of edges."""
    k = np.arange(8)
    gaps = T / 8 * (1 + 0.07 * np.sin(2 * np.pi * k / 8 + 0.4) + 0.03 * np.cos(2 * np.pi * 3 * k / 8) + 0.02 * np.cos(np.pi * k))
    assert gaps.sum() == pytest.approx(T, rel=1e-14)
    c = tapclock.from_intervals(gaps)
    taps = np.concatenate(([0.0], np.cumsum(gaps)[:-1]))
    cycles = np.arange(5)[:, None] * T
    rises = np.append((taps[0::2] + cycles).ravel(), 5 * T)  # whole cycles: up to the sixth cycle's tap 0
    falls = (taps[1::2] + cycles).ravel()
    assert c.djpp == pytest.approx(measure.period_jitter_pp(rises), abs=FS)
    assert c.duty == pytest.approx(measure.duty(rises, falls), abs=1e-12)
    assert c.duty == pytest.approx(0.51, abs=1e-12)  # the alternating term: each high time 2 % over T/8
    assert c.djpp > 0
    same = tapclock.from_taps(taps + 0.25e-9, T)  # the same taps, timed from elsewhere
    np.testing.assert_allclose(same.periods, c.periods, rtol=0, atol=FS)
    assert same.duty == pytest.approx(c.duty, abs=1e-12)


def test_farthest_duty_keeps_its_sign():
    assert tapclock.farthest_duty([0.49, 0.515, 0.5]) == pytest.approx(0.515)
    assert tapclock.farthest_duty([0.47, 0.515]) == pytest.approx(0.47)


@pytest.mark.parametrize("gaps", [np.full(7, T / 7), np.full(9, T / 9), [T / 8] * 7 + [np.nan], moved(3, T / 8)])
def test_bad_intervals_raise(gaps):
    with pytest.raises(ValueError):
        tapclock.from_intervals(gaps)


def test_bad_taps_raise():
    with pytest.raises(ValueError):
        tapclock.from_taps(np.arange(8) * T / 8, 0.0)
    with pytest.raises(ValueError):
        tapclock.from_taps(np.arange(8) * T / 8, T / 2)  # tap 7 past the next tap 0
    with pytest.raises(ValueError):
        tapclock.farthest_duty([])
