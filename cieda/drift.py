"""A locked band held while the temperature moves: its lock point and the outer window there.

    ends(t0) -> the ends of the specification's range other than the corner's own temperature
    header_at(header, temp, folder) -> a copy of the corner's header at another temperature
    lock_at(...) -> (vctl, where) of 8d = period in one band on the short chain there
    margin(vctl, window) -> the lock point's least distance inside [lo, hi] (V, negative outside)

The model bench runs these after its cold starts: each case's band (the auto search's, from the
model with the logic) is held while the die moves to each end of -40 to 125 C at the same process
and supply, and the lock point there is found on the transistor line's short chain (the line
bench's, cieda.modelfit.chain_point) by secant steps from the corner's own lock point. The window
is the vwin block's at that temperature (the fit's DC sweeps): vlo as it sets with vctl falling,
vhi as it sets with vctl rising, the trips that end a lock.
"""

import re
from pathlib import Path

import numpy as np

from cieda import linechar, modelfit
from cieda.spice import SpiceError

RANGE = (-40.0, 125.0)   # C, the specification's temperatures
SAME = 0.5               # C: an end this close to the corner's temperature is the corner itself
TOL = 1e-3               # V: the least step between two chain points
BRACKET = 0.01           # V: two points this close that bracket the lock point end its search (log-linear between)
RUNS = 8                 # chain runs a lock point, at most
FLOOR = 0.12             # V: below this the starved line is not searched (its edges stall)


def corner_temp(header):
    """The header's .temp (C)."""
    match = re.search(r"(?mi)^\.temp\s+(\S+)\s*$", Path(header).read_text())
    if not match:
        raise SpiceError(f"{header} has no .temp line")
    return float(match[1])


def ends(t0):
    """The ends of RANGE other than t0."""
    return [t for t in RANGE if abs(t - t0) > SAME]


def tag(temp):
    """A figure's name for a temperature: m40, 125."""
    return f"m{-temp:g}" if temp < 0 else f"{temp:g}"


def header_at(header, temp, folder):
    """The corner's header with .temp set to temp, written into folder; its path."""
    text = Path(header).read_text()
    new, count = re.subn(r"(?mi)^\.temp\s+\S+\s*$", f".temp {temp:g}", text)
    if count != 1:
        raise SpiceError(f"{header} holds {count} .temp lines, not one")
    path = Path(folder) / f"header_{tag(temp)}.spice"
    path.write_text(new)
    return path


def lock_at(header, netlist, folder, vdd, pbias, band, period, v0, k0, step, note):
    """(vctl, where) at which the short chain's 8d equals period in band: where is 'inside' for a
    point found between FLOOR and vdd, 'above' when 8d at vdd is still longer than period, 'below'
    when 8d at FLOOR is still shorter. v0 and k0 (s/V, negative) start the secant: the corner's
    own lock point and slope."""
    seen = []  # (vctl, 8d)

    def at(v):
        guess = period / 8 if not seen else seen[-1][1] / 8
        d8 = 8 * modelfit.chain_point(header, netlist, folder, band, v, guess, vdd, pbias, step, note)
        seen.append((v, d8))
        return d8

    def bracket():
        slower = [(x, y) for x, y in seen if y > period]
        faster = [(x, y) for x, y in seen if y <= period]
        return (max(slower), min(faster)) if slower and faster else None

    v = float(np.clip(v0, FLOOR, vdd))
    d8 = at(v)
    for _ in range(RUNS - 1):
        pair = bracket()
        if pair:
            (xa, ya), (xb, yb) = pair
            if abs(xb - xa) <= BRACKET:
                break
            # between the interpolation and the middle: a flat end of the curve stalls the first alone
            v_new = 0.5 * (xa + (np.log(ya) - np.log(period)) / (np.log(ya) - np.log(yb)) * (xb - xa) + 0.5 * (xa + xb))
        else:
            k = k0
            if len(seen) > 1:
                (xa, ya), (xb, yb) = seen[-2], seen[-1]
                if xb != xa and (yb - ya) / (xb - xa) < 0:
                    k = (yb - ya) / (xb - xa)
            v_new = v + (period - d8) / k
        v_new = float(np.clip(v_new, FLOOR, vdd))
        if min(abs(v_new - x) for x, _ in seen) < TOL:
            # the secant lands on a point already run: step past it, toward the lock point
            v_new = float(np.clip(v_new + (TOL if d8 > period else -TOL) * 2, FLOOR, vdd))
        if v_new == v and v in (FLOOR, vdd):
            break
        v = v_new
        d8 = at(v)
    pair = bracket()
    if pair is None:
        if all(y > period for _, y in seen) and max(x for x, _ in seen) >= vdd:
            return vdd, "above"
        if all(y <= period for _, y in seen) and min(x for x, _ in seen) <= FLOOR:
            return FLOOR, "below"
        raise SpiceError(f"band {band}: the chain did not bracket {period * 1e12:.1f} ps in {len(seen)} runs")
    (xa, ya), (xb, yb) = pair
    if abs(xb - xa) > BRACKET:
        raise SpiceError(f"band {band}: the lock point of {period * 1e12:.1f} ps lies between {xa:.4f} and "
                         f"{xb:.4f} V after {len(seen)} runs")
    return float(xa + (np.log(ya) - np.log(period)) / (np.log(ya) - np.log(yb)) * (xb - xa)), "inside"


def margin(vctl, window):
    """The lock point's least distance inside [window.lo, window.hi] (V, negative outside). For a
    lock point past vdd or under FLOOR (lock_at's 'above', 'below') it is a bound: at most this."""
    return min(vctl - window.lo, window.hi - vctl)


def start(line, band, period):
    """(vctl, K_line) where the corner's fitted band gives 8d = period, its measured span's nearer end
    where it does not reach it: the secant's start at another temperature."""
    v = line.points[band][0]
    x = modelfit.band_lock(line, band, period, float(v[0]), float(v[-1]))
    if x is None:
        x = float(v[0]) if 8 * float(line.d(band, v[0])) <= period else float(v[-1])
    return x, float(line.kline(band, x))


def held(header, netlist, folder, vdd, line, cases, temp, note):
    """Each case's band held at temp: {"window": Window, "cases": [(tag, band, period, vctl, where,
    margin)]}, every run in folder/drift_TAG."""
    sub = Path(folder).resolve() / f"drift_{tag(temp)}"
    sub.mkdir(exist_ok=True)
    hdr = header_at(header, temp, sub)
    window = modelfit.vwin_window(hdr, netlist, sub, vdd, note)
    pbias = linechar.bias_table(hdr, netlist, sub, vdd)
    step = modelfit.Step(f"drift at {temp:g} C", note)
    found = []
    for name, band, period in cases:
        v0, k0 = start(line, band, period)
        vctl, where = lock_at(hdr, netlist, sub, vdd, pbias, band, period, v0, k0, step, note)
        found.append((name, band, period, vctl, where, margin(vctl, window)))
    step.done(f"vlo {window.lo:.4f} V, vhi {window.hi:.4f} V; " + ", ".join(
        f"{name} band {band} at {vctl:.4f} V{'' if where == 'inside' else ' (' + where + ')'}"
        for name, band, _, vctl, where, _ in found))
    return {"window": window, "cases": found}
