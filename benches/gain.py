"""gain: the fitted model's loop gain over the lock points of every in-range reference, and no more.

The signoff bench `gain` (row loop_gain_slow_cold, at the slow corner and -40 C). The row and the
fault that it catches (a filter capacitor at half its value, tests/faults/) need the fit alone, so
this bench runs the model bench's first and last steps without its cold starts:

  fit     cieda.modelfit.fit at this corner, in this run, from the transistor blocks of its `cell`
          list (the model bench's list): the line's points, the pump's charge per phase error at
          every code, the filter's C_F, the window's trip points (model_params.sp and
          model_fit.json in the run folder). A block deck whose operating point neither sparse
          solver finds starts from a ramped supply (cieda.modelfit.ramped_start), and the log and
          the fit's pump note say so: the pump deck at ss and -40 C does (failure note gain-pump-op-n6)
  gain    cieda.loopgain.figures, the model bench's own computation: G = cp_q(code) |K_line| / C_F
          at every lock point of an in-range reference across the outer window, each band at the
          logic's table code (cieda.ctrlbits.icp_table)

Figures, as the model bench prints them:
  g_max, g_max_band, g_max_vctl   the largest G over the lock points and where it lies
  g_min, g_min_band, g_min_vctl   the least
  bw_ratio                        the bandwidth over the reference at G_max, -ln(1 - G) / 2 pi

Exits non-zero when the fit or a simulation fails or cannot be read.
"""

import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from cieda import ctrlbits, loopgain, modelfit  # noqa: E402
from cieda.spice import SpiceError, environment, figures  # noqa: E402


def note(text):
    print(f"gain: {text}", file=sys.stderr, flush=True)


def main():
    header, netlist, folder = environment()
    start = time.time()
    params, _ = modelfit.fit_into(header, netlist, folder, note=note)
    table = ctrlbits.icp_table()
    out = loopgain.figures(params, table)
    note(loopgain.summary(table, out))
    figures(out)
    note(f"the bench took {time.time() - start:.0f} s of wall time")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SpiceError, ValueError) as error:
        note(f"error: {error}")
        sys.exit(1)
