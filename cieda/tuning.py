"""Tuning-curve figures of the delay line: output range, band overlap, line gain and band choice.

A tuning table holds, for each band, points (vctl, 8d) measured inside the pump's control window:
8d is the line's delay from tap 0 to tap 8 in s, vctl the control voltage in V. In lock 8d equals
the reference period, so the output the band gives is fout = 4 / 8d (Hz). Bands are numbered
0, 1, 2, ... from the fastest; adjacent bands are consecutive numbers.

As a mapping {band: (vctl, d8)}; `read_table` reads it from a CSV file with the columns
band, vctl_v, d8_s (lines starting with '#' are comments). Every function rejects a bad table
(a band with fewer than two points, NaN, 8d not strictly monotonic in vctl, gaps in the band
numbers) with ValueError.
"""

from pathlib import Path

import numpy as np


def _curve(band, vctl, d8):
    """One band's points as (vctl, d8) arrays sorted by vctl, checked."""
    vctl = np.asarray(vctl, dtype=float)
    d8 = np.asarray(d8, dtype=float)
    if vctl.ndim != 1 or d8.ndim != 1 or vctl.size != d8.size:
        raise ValueError(f"band {band}: vctl and d8 must be one-dimensional and of equal length")
    if vctl.size < 2:
        raise ValueError(f"band {band} has {vctl.size} points; at least 2 are needed")
    if not (np.all(np.isfinite(vctl)) and np.all(np.isfinite(d8))):
        raise ValueError(f"band {band} holds NaN or infinite values")
    if np.any(d8 <= 0):
        raise ValueError(f"band {band}: every 8d must be positive")
    order = np.argsort(vctl, kind="stable")
    vctl, d8 = vctl[order], d8[order]
    if np.any(np.diff(vctl) <= 0):
        raise ValueError(f"band {band}: two points share one vctl")
    step = np.diff(d8)
    if not (np.all(step < 0) or np.all(step > 0)):
        raise ValueError(f"band {band}: 8d is not strictly monotonic in vctl")
    return vctl, d8


def curves(table):
    """The table checked, as {band: (vctl, d8)} in band order with points sorted by vctl."""
    if not hasattr(table, "items"):
        raise ValueError("a tuning table must map band numbers to (vctl, d8) points")
    if len(table) == 0:
        raise ValueError("the tuning table has no bands")
    bands = sorted(table)
    if any(not isinstance(b, (int, np.integer)) or isinstance(b, bool) for b in bands):
        raise ValueError(f"band numbers must be integers, not {bands}")
    missing = sorted(set(range(bands[0], bands[-1] + 1)) - set(bands))
    if missing:
        raise ValueError(f"the tuning table has no points for band(s) {missing}")
    return {int(b): _curve(b, *table[b]) for b in bands}


def read_table(path):
    """A tuning table from a CSV file with the header band,vctl_v,d8_s ('#' lines are comments)."""
    path = Path(path)
    if not path.exists():
        raise ValueError(f"tuning table {path} does not exist")
    lines = [line.strip() for line in path.read_text().splitlines()]
    lines = [line for line in lines if line and not line.startswith("#")]
    if not lines or [c.strip() for c in lines[0].split(",")] != ["band", "vctl_v", "d8_s"]:
        raise ValueError(f"{path}: the first line that is not a comment must be 'band,vctl_v,d8_s'")
    points = {}
    for n, line in enumerate(lines[1:], start=2):
        cells = [c.strip() for c in line.split(",")]
        try:
            band, vctl, d8 = int(cells[0]), float(cells[1]), float(cells[2])
        except (ValueError, IndexError):
            raise ValueError(f"{path}: data line {n} is not 'band,vctl_v,d8_s': {line!r}") from None
        if len(cells) != 3:
            raise ValueError(f"{path}: data line {n} has {len(cells)} columns, not 3")
        points.setdefault(band, ([], []))
        points[band][0].append(vctl)
        points[band][1].append(d8)
    return curves(points)


def band_spans(table):
    """{band: (fout_min, fout_max)} in Hz, fout = 4 / 8d over the band's points."""
    return {b: (4 / d8.max(), 4 / d8.min()) for b, (_, d8) in curves(table).items()}


def fout_low(table):
    """Lowest output frequency covered, 4 / the longest 8d over all bands, in Hz."""
    return min(lo for lo, _ in band_spans(table).values())


def fout_high(table):
    """Highest output frequency covered, 4 / the shortest 8d over all bands, in Hz."""
    return max(hi for _, hi in band_spans(table).values())


def overlaps_pct(table):
    """{(band, band + 1): overlap} of adjacent bands' frequency spans, in % of the narrower span.

    A negative value is a gap between the two spans, in % of the narrower span.
    """
    spans = band_spans(table)
    bands = sorted(spans)
    if len(bands) < 2:
        raise ValueError("band overlap needs at least two bands")
    found = {}
    for a, b in zip(bands[:-1], bands[1:]):
        (a_lo, a_hi), (b_lo, b_hi) = spans[a], spans[b]
        shared = min(a_hi, b_hi) - max(a_lo, b_lo)
        found[(a, b)] = 100 * shared / min(a_hi - a_lo, b_hi - b_lo)
    return found


def overlap_min_pct(table):
    """Least overlap of adjacent bands, in % of the narrower band's frequency span (negative: a gap)."""
    return min(overlaps_pct(table).values())


def _vctl_at(vctl, d8, at_d8):
    """The vctl at which a checked curve reaches at_d8, by linear interpolation."""
    at_d8 = float(at_d8)
    if not np.isfinite(at_d8):
        raise ValueError("the 8d asked for is NaN or infinite")
    if not d8.min() <= at_d8 <= d8.max():
        raise ValueError(f"8d = {at_d8:.6g} s is outside the curve's {d8.min():.6g}..{d8.max():.6g} s")
    if d8[0] > d8[-1]:
        return float(np.interp(at_d8, d8[::-1], vctl[::-1]))
    return float(np.interp(at_d8, d8, vctl))


def k_line(vctl, d8, at_d8):
    """Line gain K_line = d(8d)/dvctl in s/V at the point where the curve reaches at_d8.

    The slope at each point is the second-order finite difference (also at the ends, given three
    points or more: exact for a quadratic curve); it is interpolated linearly at the vctl where
    8d = at_d8. Negative where more vctl shortens the line.
    """
    vctl, d8 = _curve("given", vctl, d8)
    v = _vctl_at(vctl, d8, at_d8)
    slope = np.gradient(d8, vctl, edge_order=2 if vctl.size >= 3 else 1)
    return float(np.interp(v, vctl, slope))


def pick_band(table, target_d8, window=None):
    """The band and vctl giving 8d = target_d8 with the most margin from the control window's edges.

    window is the pump window (vlo, vhi) in V; without it each band's own vctl extent stands for the
    window (its points lie inside it). Returns (band, vctl, margin) with margin = the smaller distance
    from vctl to an edge, in V. Raises ValueError if no band reaches target_d8 inside the window.
    """
    checked = curves(table)
    if window is not None:
        vlo, vhi = (float(x) for x in window)
        if not (np.isfinite(vlo) and np.isfinite(vhi) and vlo < vhi):
            raise ValueError(f"the window {window} must be (vlo, vhi) with vlo < vhi")
    best = None
    for band, (vctl, d8) in checked.items():
        try:
            v = _vctl_at(vctl, d8, target_d8)
        except ValueError:
            continue
        lo, hi = (vctl[0], vctl[-1]) if window is None else (vlo, vhi)
        margin = min(v - lo, hi - v)
        if margin >= 0 and (best is None or margin > best[2]):
            best = (band, v, float(margin))
    if best is None:
        raise ValueError(f"no band reaches 8d = {float(target_d8):.6g} s inside the control window")
    return best


def figures(table):
    """The line bench's figures: fout_low_ghz, fout_high_ghz, overlap_min_pct."""
    return {
        "fout_low_ghz": fout_low(table) / 1e9,
        "fout_high_ghz": fout_high(table) / 1e9,
        "overlap_min_pct": overlap_min_pct(table),
    }


def plot(table, path, title="Delay line tuning curves"):
    """A small PNG of fout = 4 / 8d against vctl, one curve a band, written to path."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    checked = curves(table)
    fig, ax = plt.subplots(figsize=(5, 3.5), dpi=100)
    for band, (vctl, d8) in checked.items():
        ax.plot(vctl, 4 / d8 / 1e9, marker=".", label=f"band {band}")
    ax.set_xlabel("vctl (V)")
    ax.set_ylabel("fout = 4 / 8d (GHz)")
    ax.set_title(title, fontsize=9)
    ax.grid(True, alpha=0.3)
    ax.legend(fontsize=7, ncol=2)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)
    return Path(path)
