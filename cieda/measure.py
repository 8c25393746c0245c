"""Waveform measurements of the loop benches: edges, frequency, period jitter, duty, phase error, power.

Every function takes SI units (seconds, volts, amperes, watts) and returns SI units unless its name
says otherwise. Bad input (unequal lengths, NaN, too few edges, an empty window) raises ValueError
naming what is missing: a measurement that could not be made never comes back as 0 or NaN.

Edges are times of threshold crossings found by `crossings`; a clock's rising edges are its periods'
boundaries. A window [t_from, t_to] keeps the edges inside it, ends included, and a figure over a
window uses whole periods only (first to last edge kept).
"""

import numpy as np


def _array(name, values, least=1):
    """values as a 1-D float array with at least `least` finite entries."""
    array = np.asarray(values, dtype=float)
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional, not of shape {array.shape}")
    if array.size < least:
        raise ValueError(f"{name} has {array.size} values; at least {least} are needed")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds NaN or infinite values")
    return array


def _edges(name, edges, least):
    """Edge times as an array of at least `least` strictly increasing finite times."""
    array = _array(name, edges, least)
    if np.any(np.diff(array) <= 0):
        raise ValueError(f"{name} must be strictly increasing times")
    return array


def _number(name, value):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} must be a number, not {value!r}") from None
    if not np.isfinite(value):
        raise ValueError(f"{name} is NaN or infinite")
    return value


def _waveform(t, v, t_name="t", v_name="v"):
    """(t, v) as arrays of equal length, t non-decreasing, both finite."""
    t = _array(t_name, t, 2)
    v = _array(v_name, v, 2)
    if t.size != v.size:
        raise ValueError(f"{t_name} has {t.size} samples and {v_name} {v.size}: they must be equal")
    if np.any(np.diff(t) < 0):
        raise ValueError(f"{t_name} must not decrease")
    if t[-1] <= t[0]:
        raise ValueError(f"{t_name} spans no time")
    return t, v


def within(edges, t_from=None, t_to=None, least=2, name="edges"):
    """The edges inside [t_from, t_to] (ends included; None leaves that side open).

    Raises ValueError if fewer than `least` edges lie in the window, so a caller never measures an
    empty or one-edge window.
    """
    edges = _edges(name, edges, 0)
    lo = -np.inf if t_from is None else _number("t_from", t_from)
    hi = np.inf if t_to is None else _number("t_to", t_to)
    if hi <= lo:
        raise ValueError(f"the window [{lo:.6g}, {hi:.6g}] s is empty")
    kept = edges[(edges >= lo) & (edges <= hi)]
    if kept.size < least:
        raise ValueError(f"{name}: {kept.size} edges in the window [{lo:.6g}, {hi:.6g}] s; at least {least} are needed")
    return kept


def crossings(t, v, level, edge="rise", hysteresis=None):
    """Times at which v crosses level, by linear interpolation between samples.

    Hysteresis band: a rising edge counts only when v, after being below level - h, reaches
    level + h (a Schmitt trigger with thresholds level -/+ h); a falling edge alike the other way.
    A glitch that crosses level but turns back inside the band is not an edge, nor is the chatter of
    a slow edge: of several crossings between arming and confirming, the edge is the last crossing
    of level in its direction (where the signal finally went through). The default h is a tenth of
    the waveform's swing (max - min of v); h = 0 counts every crossing. An edge already under way at
    the first sample (v starting inside the band or on the far side) is not counted.

    edge: 'rise', 'fall' or 'both' (both merged in time order). Returns the crossing times as an
    array, empty where v never crosses: the measurements that use edges raise on too few.
    """
    t, v = _waveform(t, v)
    level = _number("level", level)
    if edge not in ("rise", "fall", "both"):
        raise ValueError(f"edge must be 'rise', 'fall' or 'both', not {edge!r}")
    h = 0.1 * (v.max() - v.min()) if hysteresis is None else _number("hysteresis", hysteresis)
    if h < 0:
        raise ValueError(f"hysteresis must be zero or positive, not {h}")
    if edge == "both":
        return np.sort(np.concatenate([_rises(t, v, level, h), _rises(t, -v, -level, h)]))
    if edge == "rise":
        return _rises(t, v, level, h)
    return _rises(t, -v, -level, h)


def _rises(t, v, level, h):
    """Rising crossings of level with a hysteresis band of -/+ h around it (see crossings)."""
    zone = np.zeros(v.size, dtype=int)
    zone[v >= level + h] = 1
    zone[v < level - h] = -1
    marked = np.flatnonzero(zone)
    if marked.size < 2:
        return np.empty(0)
    state = zone[marked]
    turn = np.flatnonzero((state[1:] == 1) & (state[:-1] == -1)) + 1
    confirm = marked[turn]  # first sample at or above level + h after being below level - h
    up = np.flatnonzero((v[:-1] < level) & (v[1:] >= level))  # sample i before an upward crossing
    # The last upward crossing at or before the confirming sample; one exists after the arming sample.
    i = up[np.searchsorted(up, confirm, side="left") - 1]
    return t[i] + (level - v[i]) / (v[i + 1] - v[i]) * (t[i + 1] - t[i])


def periods(edges):
    """The intervals between successive edges (rising to rising for periods), in seconds."""
    return np.diff(_edges("edges", edges, 2))


def fout(edges, t_from=None, t_to=None):
    """Mean frequency over the whole periods between the first and last edge in the window, in Hz."""
    kept = within(edges, t_from, t_to, least=2)
    return (kept.size - 1) / (kept[-1] - kept[0])


def period_jitter_pp(edges):
    """Deterministic period jitter: peak-to-peak of the periods between successive rising edges, in s.

    At least two periods (three edges) are needed; a repeating pattern needs its whole repeat in the
    edges given (the output of the edge combiner repeats every four periods).
    """
    p = periods(_edges("edges", edges, 3))
    return float(p.max() - p.min())


def duty(rises, falls, t_from=None, t_to=None):
    """Mean high time over mean period, as a fraction, over whole periods in the window.

    Each period runs from one rise in the window to the next and must hold exactly one fall; its high
    time is that fall minus the rise. Returns sum(high times) / (last rise - first rise).
    """
    r = within(rises, t_from, t_to, least=2, name="rises")
    f = _edges("falls", falls, 1)
    first = np.searchsorted(f, r[:-1], side="right")  # index of the first fall after each rise
    count = np.searchsorted(f, r[1:], side="left") - first
    if np.any(count != 1):
        k = int(np.flatnonzero(count != 1)[0])
        raise ValueError(f"the period from the rise at {r[k]:.6g} s holds {count[k]} falls, not one")
    high = f[first] - r[:-1]
    return float(high.sum() / (r[-1] - r[0]))


def phase_errors(tap0_rises, tap8_rises, period, t_from=None, t_to=None):
    """Per-cycle signed offset of tap 8 from the next tap 0 edge, in s (positive = tap 8 late).

    Tap 8 of cycle k is compared with tap 0 of cycle k + 1, as the phase detector compares them. With
    the line near lock that tap 0 edge is the one nearest the tap 8 edge, so each tap 8 rise in the
    window is paired with its nearest tap 0 rise (tap 0 rises outside the window serve too). An offset
    of half the reference period or more cannot be paired that way and raises ValueError, as does a
    tap 0 edge claimed twice.
    """
    period = _number("period", period)
    if period <= 0:
        raise ValueError(f"period must be positive, not {period}")
    e8 = within(tap8_rises, t_from, t_to, least=1, name="tap8_rises")
    e0 = _edges("tap0_rises", tap0_rises, 1)
    after = np.minimum(np.searchsorted(e0, e8), e0.size - 1)  # first tap 0 rise at or after, or the last
    before = np.maximum(after - 1, 0)
    nearest = np.where(np.abs(e8 - e0[before]) <= np.abs(e8 - e0[after]), before, after)
    offset = e8 - e0[nearest]
    if np.any(np.abs(offset) >= period / 2):
        j = int(np.flatnonzero(np.abs(offset) >= period / 2)[0])
        raise ValueError(f"the tap 8 rise at {e8[j]:.6g} s is {offset[j]:.4g} s from the nearest tap 0 rise, "
                         f"over half the period {period:.4g} s: the line is not near lock")
    if np.unique(nearest).size != nearest.size:
        raise ValueError("two tap 8 rises pair with the same tap 0 rise: the line is not near lock")
    return offset


def static_phase_error(tap0_rises, tap8_rises, period, t_from=None, t_to=None):
    """Mean signed offset of tap 8 from the next tap 0 edge over the window, in s (positive = late).

    See phase_errors for the pairing. The bench prints its magnitude against the row.
    """
    return float(np.mean(phase_errors(tap0_rises, tap8_rises, period, t_from, t_to)))


def settled(errors_per_cycle, G, limit=0.5e-12):
    """Whether the static phase error has settled over the measured window.

    A line is fitted to the per-cycle error (one value a reference cycle, in s); its slope is the
    drift per cycle. A first-order loop of gain G per cycle removes G times the remaining error each
    cycle, so the error still to be removed is estimated as |drift| / G. Settled when that is below
    limit (s). Returns (ok, drift_per_cycle, remaining), drift signed, remaining a magnitude, in s.
    """
    e = _array("errors_per_cycle", errors_per_cycle, 3)
    G = _number("G", G)
    if not 0 < G < 2:
        raise ValueError(f"loop gain G must lie in (0, 2) for a stable first-order loop, not {G}")
    limit = _number("limit", limit)
    if limit <= 0:
        raise ValueError(f"limit must be positive, not {limit}")
    drift = float(np.polyfit(np.arange(e.size, dtype=float), e, 1)[0])
    remaining = abs(drift) / G
    return remaining < limit, drift, remaining


def quadrature_lag(c2i_rises, c2q_rises, t_from=None, t_to=None):
    """Mean lag of c2q's rise after c2i's, in s (expect T/8 of the reference period T).

    Each whole period of c2i in the window (rise to rise) must hold exactly one c2q rise, at or after
    its start; the lag is that rise minus the c2i rise. A c2q leading by T/8 reads 3T/8.
    """
    i = within(c2i_rises, t_from, t_to, least=2, name="c2i_rises")
    q = _edges("c2q_rises", c2q_rises, 1)
    first = np.searchsorted(q, i[:-1], side="left")
    count = np.searchsorted(q, i[1:], side="left") - first
    if np.any(count != 1):
        k = int(np.flatnonzero(count != 1)[0])
        raise ValueError(f"the c2i period from {i[k]:.6g} s holds {count[k]} c2q rises, not one")
    return float(np.mean(q[first] - i[:-1]))


def power(t, i_supply, vdd, t_from, t_to):
    """Mean supply power over [t_from, t_to] in W, by the trapezoid rule.

    i_supply is the current the supply delivers (positive when delivering: in ngspice, -i(vdd) of
    the supply source). vdd is the supply voltage, a number or a waveform on t. The window must lie
    inside t; its ends are interpolated. A mean of zero or below raises ValueError: no supply
    delivers that, so the current's sign is wrong or the circuit drew nothing.
    """
    t, i = _waveform(t, i_supply, "t", "i_supply")
    if np.ndim(vdd) == 0:
        p = _number("vdd", vdd) * i
    else:
        p = _waveform(t, vdd, "t", "vdd")[1] * i
    lo, hi = _number("t_from", t_from), _number("t_to", t_to)
    if hi <= lo:
        raise ValueError(f"the window [{lo:.6g}, {hi:.6g}] s is empty")
    if lo < t[0] or hi > t[-1]:
        raise ValueError(f"the window [{lo:.6g}, {hi:.6g}] s is not inside the waveform [{t[0]:.6g}, {t[-1]:.6g}] s")
    inside = (t > lo) & (t < hi)
    tt = np.concatenate([[lo], t[inside], [hi]])
    pp = np.concatenate([[np.interp(lo, t, p)], p[inside], [np.interp(hi, t, p)]])
    mean = float(np.sum((pp[1:] + pp[:-1]) * np.diff(tt)) / 2 / (hi - lo))
    if mean <= 0:
        raise ValueError(f"mean supply power is {mean:.4g} W, not positive: pass the current the supply delivers (-i of the source)")
    return mean


def phase_step_error(reference, test, tail=None, settled=None):
    """Largest cycle-by-cycle difference of two phase-step responses, each over its own step (0.2 = 20 %).

    reference and test are phase errors, one a reference cycle, from the first pair the detector
    compares after arm (cycle 0 holds the preset's step). Over the cycles both cover, each response
    less its settled value is divided by its own step (its first error less its settled value, with
    its sign, so that a step either way starts at 1), and the two are compared cycle by cycle: a
    difference in loop gain shows, and so does a wrong sign (a response that grows from 1), a
    difference in the step's size or direction or in the static error does not. The settled values are the
    means of each response's last `tail` cycles, or given as settled = (reference's, test's) where a
    response ends before it settles (a run read for its offset of zero net charge).
    """
    reference = _array("reference", reference, least=2)
    test = _array("test", test, least=2)
    if (tail is None) == (settled is None):
        raise ValueError("give tail or settled, one of them")
    n = min(reference.size, test.size)
    if settled is None:
        if isinstance(tail, bool) or not isinstance(tail, (int, np.integer)) or tail < 1:
            raise ValueError(f"tail must be a whole number of cycles, at least 1, not {tail!r}")
        if tail >= n:
            raise ValueError(f"tail of {tail} cycles leaves no step: the responses share {n} cycles")
        settled = (np.mean(reference[:n][-tail:]), np.mean(test[:n][-tail:]))
    elif len(settled) != 2:
        raise ValueError(f"settled must be two values, the reference's and the test's, not {settled!r}")
    responses = []
    for name, values, final in (("reference", reference[:n], settled[0]), ("test", test[:n], settled[1])):
        values = values - _number(f"the {name}'s settled value", final)
        if values[0] == 0:
            raise ValueError(f"the {name} holds no step: its first error equals its settled value")
        responses.append(values / values[0])
    return float(np.max(np.abs(responses[1] - responses[0])))
