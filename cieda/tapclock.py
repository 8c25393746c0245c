"""The 4x clock that a locked line's tap times give: its period jitter and duty, from the taps alone.

Combiner A toggles c2i on the rises of taps 0, 2, 4, 6 and combiner B toggles c2q on those of taps
1, 3, 5, 7 (B lags A by T/8); the XOR of the two rises on taps 0, 2, 4, 6 and falls on taps 1, 3,
5, 7. With the combiners, the XOR and the buffer taken as ideal (equal delays on every path), the
4x clock's edges are the tap edges themselves, and one reference cycle holds its whole repeat: four
periods, the last from tap 6 to the next cycle's tap 0. A locked line puts that tap 0 one reference
period after this one (tap 8 lands on it), so the eight adjacent tap intervals of a locked line,
tap 0 to 1 ... tap 7 to 8, add up to the reference period and fix every edge.

Figures (SI units; duties as shares):
  periods    the four rise-to-rise periods of the cycle: taps 0-2, 2-4, 4-6, 6-next 0
  highs      the high time of each: taps 0-1, 2-3, 4-5, 6-7
  djpp       peak-to-peak period jitter, max(periods) - min(periods), as cieda.measure.period_jitter_pp
             over the rises of whole reference cycles
  duty       sum(highs) / the reference period, as cieda.measure.duty over whole reference cycles
             (the loop bench's duty_pct)
  duty_min, duty_max   the least and largest duty of a single period, high / period

Bad input (not eight intervals, a NaN, an interval that is not positive) raises ValueError: a figure
that could not be made never comes back as a number.
"""

import dataclasses

import numpy as np

TAPS = 8  # tap intervals of a reference cycle: tap 0 to tap 8, which the loop puts on the next tap 0


@dataclasses.dataclass(frozen=True)
class Clock4x:
    periods: np.ndarray
    highs: np.ndarray
    djpp: float
    duty: float
    duty_min: float
    duty_max: float


def from_intervals(intervals):
    """The 4x clock of a locked line from its eight adjacent tap intervals (tap k to k + 1, k = 0..7), s."""
    gaps = np.asarray(intervals, dtype=float)
    if gaps.shape != (TAPS,):
        raise ValueError(f"a reference cycle has {TAPS} tap intervals, not an array of shape {gaps.shape}")
    if not np.all(np.isfinite(gaps)):
        raise ValueError("the tap intervals hold NaN or infinite values")
    if np.any(gaps <= 0):
        raise ValueError(f"tap interval {int(np.flatnonzero(gaps <= 0)[0])} is not positive: the taps are out of order")
    edges = np.concatenate(([0.0], np.cumsum(gaps)))  # taps 0..8, tap 8 the next cycle's tap 0
    rises = edges[0::2]  # taps 0, 2, 4, 6, 8
    falls = edges[1::2]  # taps 1, 3, 5, 7
    periods = np.diff(rises)
    highs = falls - rises[:-1]
    share = highs / periods
    return Clock4x(periods=periods, highs=highs, djpp=float(periods.max() - periods.min()),
                   duty=float(highs.sum() / edges[-1]), duty_min=float(share.min()), duty_max=float(share.max()))


def from_taps(taps, period):
    """The same from the tap times of taps 0..7 in one reference cycle and the reference period, s."""
    times = np.asarray(taps, dtype=float)
    if times.shape != (TAPS,):
        raise ValueError(f"a reference cycle has {TAPS} taps (0..7), not an array of shape {times.shape}")
    try:
        period = float(period)
    except (TypeError, ValueError):
        raise ValueError(f"the reference period must be a number, not {period!r}") from None
    if not (np.isfinite(period) and period > 0):
        raise ValueError(f"the reference period must be positive, not {period}")
    return from_intervals(np.diff(np.append(times, times[0] + period)))


def farthest_duty(duties):
    """Of several duties (shares), the one farthest from 50 %, signed as it is."""
    values = np.asarray(duties, dtype=float)
    if values.ndim != 1 or values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError("farthest_duty needs one or more finite duties")
    return float(values[np.argmax(np.abs(values - 0.5))])
