"""drift: a part locked at either end of -40 to 125 C, held while the die moves to the other end.

A bench with no row (`signoff sim signoff/cieda.toml drift --corner ss --at res_scale=0.8 --at
cap_scale=0.8`): the crossings run it at the crossing X3's ss and ff points (python -m cieda.crossings),
where the resistors' and capacitors' scale runs against the process's, and expect drift_ends_margin_mv
at least 0 and every search locked (ff_cold's point is ff's here: both ends are searched at the same
process, supply and passives). The model bench's row drift_margin searches at the corner's own temperature alone; here
the search runs at both ends of the range, at the corner's process, supply and passives:

  fit     at each end, the model fitted from the transistor blocks there (cieda.modelfit.fit_into,
          the corner's header with .temp moved: cieda.drift.header_at)
  search  at each end, cold starts from reset in auto mode with the logic's reset values at 0.6 to
          1.2 GHz in 0.1 GHz steps, 50 % duty (cieda.modeldeck.cold_start, as the model bench's)
  held    each case's band held while the die moves to the other end: its lock point there on the
          transistor line's short chain and the vwin block's trips there (cieda.drift.held)

Figures (END, OTHER: m40, 125):
  drift_ends_margin_mv          least over both ends' cases: the held lock point's distance inside
                                [vlo, vhi] at the other end (mV, negative outside; a lock point past
                                vdd reads as if at vdd, a bound)
  drift_not_locked              cases whose search did not lock within modeldeck.COLD_CYCLES (their last band
                                is held all the same)
  END_TAG_band, END_TAG_code, END_TAG_cycles    the search's band, pump code and cycles to lock at END
  END_TAG_vctl_OTHER, END_TAG_drift_OTHER_mv    the held lock point and its margin at the other end
  drift_lo_OTHER, drift_hi_OTHER                vlo and vhi there (V)

Exits non-zero when a fit or a simulation fails or cannot be read.
"""

import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from cieda import drift, modeldeck, modelfit  # noqa: E402
from cieda.spice import SpiceError, environment, figures  # noqa: E402

REFS = (0.6e9, 0.7e9, 0.8e9, 0.9e9, 1.0e9, 1.1e9, 1.2e9)   # Hz, 50 % duty
DUTY = 0.5
PARALLEL = 2         # the two ends at a time


def note(text):
    print(f"drift: {text}", file=sys.stderr, flush=True)


def tag(fref):
    return f"f{fref / 1e9:g}".replace(".", "g")


def searched(header, netlist, folder, t0, temp):
    """The fit and the cold starts at temp: (header there, fitted params, [(tag, band, code, cycles,
    locked)])."""
    sub = Path(folder).resolve() / f"end_{drift.tag(temp)}"
    sub.mkdir(exist_ok=True)
    hdr = Path(header) if abs(temp - t0) <= drift.SAME else drift.header_at(header, temp, sub)
    params, path = modelfit.fit_into(hdr, netlist, sub, note=note)
    found = []
    for fref in REFS:
        name = f"{drift.tag(temp)}_{tag(fref)}"
        cycles, band, code, locked = modeldeck.cold_start(hdr, path, sub, fref, DUTY, modeldeck.COLD_CYCLES, name, note)
        found.append((tag(fref), band, code, cycles, locked))
    return hdr, params, found


def main():
    header, netlist, folder = environment()
    start = time.time()
    t0 = drift.corner_temp(header)
    vdd = modelfit.header_params(header)["vdd"]
    ends = list(drift.RANGE)
    with ThreadPoolExecutor(PARALLEL) as pool:
        searches = list(pool.map(lambda temp: searched(header, netlist, folder, t0, temp), ends))

    def hold(k):
        hdr, params, found = searches[k]
        other = ends[1 - k]
        cases = [(name, band, 1 / fref) for fref, (name, band, _, _, _) in zip(REFS, found)]
        return drift.held(hdr, netlist, Path(folder).resolve() / f"end_{drift.tag(ends[k])}", vdd, params.line,
                          cases, other, note)

    with ThreadPoolExecutor(PARALLEL) as pool:
        helds = list(pool.map(hold, range(len(ends))))

    out = {}
    least = None
    not_locked = 0
    for k, temp in enumerate(ends):
        end, other = drift.tag(temp), drift.tag(ends[1 - k])
        at = helds[k]
        out[f"drift_lo_{other}"] = round(at["window"].lo, 4)
        out[f"drift_hi_{other}"] = round(at["window"].hi, 4)
        for (name, band, code, cycles, locked), (_, _, _, vctl, where, m) in zip(searches[k][2], at["cases"]):
            out[f"{end}_{name}_band"] = band
            out[f"{end}_{name}_code"] = code
            out[f"{end}_{name}_cycles"] = round(cycles, 1)
            out[f"{end}_{name}_vctl_{other}"] = round(vctl, 4)
            out[f"{end}_{name}_drift_{other}_mv"] = round(1e3 * m, 1)
            not_locked += 0 if locked else 1
            if least is None or m < least[0]:
                least = (m, name, band, code, temp, ends[1 - k], where)
    out["drift_not_locked"] = not_locked
    out["drift_ends_margin_mv"] = round(1e3 * least[0], 1)
    note(f"the least margin {1e3 * least[0]:.1f} mV: {least[1]} locked at {least[4]:g} C in band {least[2]}, code "
         f"{least[3]}, moved to {least[5]:g} C" + ("" if least[6] == "inside" else
                                                    f" (lock point {least[6]} the searched span: a bound)"))
    figures(out)
    note(f"the bench took {time.time() - start:.0f} s of wall time")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SpiceError, ValueError) as error:
        note(f"error: {error}")
        sys.exit(1)
