"""model: the behavioural model at one corner, fitted from the transistor blocks, then cold starts.

The signoff bench `model` (rows lock_time and loop_bandwidth; `make model CORNER=ff`). Every block
the fit needs is in its `cell` list. Three steps, all in this run at this corner:

  fit     cieda.modelfit.fit: the blocks' simulations (every band across the pump window, the pump's
          charge per second of phase error on a pfd plus cpump run at every code, the window's trip
          points, the filter, the detectors' delays) and the model's parameter file
          (model_params.sp; model_fit.json holds the fitted numbers and every band's points)
  cases   cold starts from reset in auto mode with the logic's reset values (cfg_lockcnt 32) at
          0.6 to 1.2 GHz in 0.1 GHz steps with 50 % duty, and at 0.6 and 1.2 GHz with 40 and 60 %
          duty (the design review R5, R6), each run until locked rises or MAX_CYCLES
  drift   cieda.drift: each 50 % case's band held while the die moves to each end of -40 to 125 C
          other than the corner's own, at the same process and supply; its lock point there on the
          line's short chain and the vwin block's trips there
  gain    cieda.loopgain: the loop gain G = cp_q(code) |K_line| / C_F at every lock point of an
          in-range reference (8d from 0.833 to 1.667 ns) across the outer window [vlo, vhi], each band
          at the logic's table code (cieda.ctrlbits.icp_table), and the bandwidth over the reference
          -ln(1 - G) / 2 pi (the design review R9, R19); the gain bench (benches/gain.py) prints the
          same figures from the same code for the row loop_gain_slow_cold

Figures:
  lock_cycles            worst over the cases: reference cycles from rst_n's release to locked; a
                         case that never locked counts its whole run (MAX_CYCLES), over the limit
  bw_ratio               worst bandwidth over reference (G_max's)
  g_max, g_min           largest and least G over the lock points, and g_max_band, g_max_vctl,
                         g_min_band, g_min_vctl where they lie
  TAG_cycles, TAG_band, TAG_code   each case's cycles to lock and the band and pump code it
                         locked in (TAG: f0g6_d50 for 0.6 GHz at 50 % duty)
  code_mismatch          cases whose code at lock differs from the table's for their band (0)
  fit_residual_pct       the line fit's worst error at a measured point
  drift_margin_mv        least over the held cases and ends: the lock point's distance inside
                         [vlo, vhi] at the end (mV, negative outside; a lock point past vdd reads
                         as if at vdd, a bound)
  TAG_vctl_END, TAG_drift_END_mv   each held case's lock point and margin at that end (END: m40, 125)
  drift_lo_END, drift_hi_END       vlo and vhi there (V)

The datasheet's tuning curves (every band at ten points over the pump's window) are the tuning
bench's (benches/tuning.py, `make tuning`), run outside CI; this bench does not sweep them.

Exits non-zero when a fit or a simulation fails or cannot be read.
"""

import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from cieda import ctrlbits, drift, loopgain, modeldeck, modelfit  # noqa: E402
from cieda.spice import SpiceError, environment, figures  # noqa: E402

CASES = [(0.6e9, 0.5), (0.7e9, 0.5), (0.8e9, 0.5), (0.9e9, 0.5), (1.0e9, 0.5), (1.1e9, 0.5), (1.2e9, 0.5),
         (0.6e9, 0.4), (0.6e9, 0.6), (1.2e9, 0.4), (1.2e9, 0.6)]
MAX_CYCLES = modeldeck.COLD_CYCLES  # a case not locked by then reads over the limit
PARALLEL = 2         # cases run at a time


def note(text):
    print(f"model: {text}", file=sys.stderr, flush=True)


def tag(fref, duty):
    return f"f{fref / 1e9:g}".replace(".", "g") + f"_d{duty * 100:.0f}"


def cold_start(header, params, folder, fref, duty):
    """One case: (cycles from rst_n's release to locked, or MAX_CYCLES; band; code; locked)."""
    return modeldeck.cold_start(header, params, folder, fref, duty, MAX_CYCLES, tag(fref, duty), note)


def main():
    header, netlist, folder = environment()
    start = time.time()
    params, path = modelfit.fit_into(header, netlist, folder, note=note)

    table = ctrlbits.icp_table()
    out = loopgain.figures(params, table)
    note(loopgain.summary(table, out))

    cases_start = time.time()
    with ThreadPoolExecutor(PARALLEL) as pool:
        runs = list(pool.map(lambda case: cold_start(header, path, folder, *case), CASES))
    note(f"cases took {time.time() - cases_start:.0f} s of wall time")
    worst = 0.0
    mismatch = 0
    for (fref, duty), (cycles, band, code, locked) in zip(CASES, runs):
        name = tag(fref, duty)
        out[f"{name}_cycles"] = round(cycles, 1)
        out[f"{name}_band"] = band
        out[f"{name}_code"] = code
        worst = max(worst, cycles)
        if locked and code != table[band]:
            mismatch += 1
            note(f"{name}: locked with code {code}, the table gives {table[band]} for band {band}")
    out["lock_cycles"] = round(worst, 1)

    # each 50 % case's band held while the temperature moves to each end of the range
    t0 = drift.corner_temp(header)
    held_cases = [(tag(fref, duty), band, 1 / fref) for (fref, duty), (_, band, _, _) in zip(CASES, runs) if duty == 0.5]
    vdd = modelfit.header_params(header)["vdd"]
    ends = drift.ends(t0)
    with ThreadPoolExecutor(PARALLEL) as pool:
        found = list(pool.map(lambda t: drift.held(header, netlist, folder, vdd, params.line, held_cases, t, note), ends))
    least = None
    for temp, at in zip(ends, found):
        name_t = drift.tag(temp)
        out[f"drift_lo_{name_t}"] = round(at["window"].lo, 4)
        out[f"drift_hi_{name_t}"] = round(at["window"].hi, 4)
        for name, band, _, vctl, where, m in at["cases"]:
            out[f"{name}_vctl_{name_t}"] = round(vctl, 4)
            out[f"{name}_drift_{name_t}_mv"] = round(1e3 * m, 1)
            if least is None or m < least[0]:
                least = (m, name, band, temp, where)
    if least is None:
        raise SpiceError(f"no end of the range to move to from {t0:g} C")
    out["drift_margin_mv"] = round(1e3 * least[0], 1)
    note(f"drift: the least margin {1e3 * least[0]:.1f} mV, {least[1]} in band {least[2]} moved from {t0:g} to "
         f"{least[3]:g} C" + ("" if least[4] == "inside" else f" (lock point {least[4]} the searched span: a bound)"))
    out["code_mismatch"] = mismatch
    out["fit_residual_pct"] = 100 * params.line.residual()
    figures(out)
    note(f"the bench took {time.time() - start:.0f} s of wall time")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SpiceError, ValueError) as error:
        note(f"error: {error}")
        sys.exit(1)
