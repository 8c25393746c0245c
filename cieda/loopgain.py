"""The fitted model's loop gain over the lock points of every in-range reference (the design review R9,
R19, R23): the model bench's and the gain bench's figures, one computation for both.

    gains(params, table) -> [(G, band, vctl), ...]
    figures(params, table) -> {"bw_ratio", "g_max", "g_max_band", "g_max_vctl", "g_min", "g_min_band", "g_min_vctl"}
    summary(table, found) -> the benches' note of the codes and the span of G

For each band, GRID lock points evenly across the part of the outer window [vlo, vhi] that the
band's fitted points cover; a point is a lock point of an in-range reference where the fitted
8d lies within 1 / 1.2 GHz to 1 / 0.6 GHz (FREF_RANGE). There G = cp_q(code) |K_line| / C_F
(cieda.modelparams.ModelParams.gain) with the band's code from the logic's table (table[band],
cieda.ctrlbits.icp_table), and the bandwidth over the reference is -ln(1 - G) / 2 pi at the
largest G. A fit in which no band holds an in-range reference inside the window raises
SpiceError.
"""

import math

import numpy as np

from cieda import modelparams
from cieda.spice import SpiceError

FREF_RANGE = (0.6e9, 1.2e9)   # Hz, the specification's references
GRID = 200                    # lock points a band across the outer window


def gains(params, table):
    """(G, band, vctl) at every lock point of an in-range reference inside the outer window."""
    points = []
    for band in range(modelparams.BANDS):
        v_meas = params.line.points[band][0]
        lo, hi = max(params.window.lo, v_meas[0]), min(params.window.hi, v_meas[-1])
        if hi <= lo:
            continue
        for v in np.linspace(lo, hi, GRID):
            d8 = 8 * params.line.d(band, v)
            if 1 / FREF_RANGE[1] <= d8 <= 1 / FREF_RANGE[0]:
                points.append((params.gain(band, v, table[band]), band, float(v)))
    if not points:
        raise SpiceError("no band holds an in-range reference inside the outer window")
    return points


def figures(params, table):
    """The largest and least G over the lock points, where they lie, and bw_ratio (G_max's)."""
    points = gains(params, table)
    g_max, g_min = max(points), min(points)
    return {
        "bw_ratio": -math.log(1 - g_max[0]) / (2 * math.pi),
        "g_max": g_max[0], "g_max_band": g_max[1], "g_max_vctl": g_max[2],
        "g_min": g_min[0], "g_min_band": g_min[1], "g_min_vctl": g_min[2],
    }


def summary(table, found):
    """One line for a bench's log: the table's codes and G's span over the lock points (found: figures())."""
    return (f"table codes by band {table}; G {found['g_min']:.3f} (band {found['g_min_band']}, "
            f"{found['g_min_vctl']:.3f} V) to {found['g_max']:.3f} (band {found['g_max_band']}, "
            f"{found['g_max_vctl']:.3f} V)")
