"""tuning: the delay line's tuning curves, every band at ten points over the pump's window.

The signoff bench `tuning`, with no row: `signoff run` does not run it, `make tuning` does
(`signoff sim signoff/cieda.toml tuning`, corners tt and ss, or CORNER=xx), and records its tables
in runs/tuning/ for the datasheet's tuning curves (cieda.tuningrecord, cieda.plots tuning). Two
steps, in this run at this corner:

  fit     cieda.modelfit.fit from the transistor blocks of its `cell` list (the model bench's), as
          the model bench fits: the pump's window and the line's points (the shape band at ten
          points, every other band at four) with the line's fit
  sweep   cieda.modelfit.tuning_sweep: every band at the shape band's ten shares of the window on
          the fit's short chain (the fit's points and the others, each guessed from the fit),
          written to tuning.csv (band, vctl_v, d8_s; 8d = 8 x the short chain's stage delay)

Figures (from the sweep's table, cieda.tuning.figures; the line bench measures the rows' own):
  points                  points in tuning.csv
  fout_low_ghz, fout_high_ghz, overlap_min_pct   the range and the least overlap of adjacent bands
  fit_residual_pct        the line fit's worst error at a point it measured

Exits non-zero when the fit or a simulation fails or cannot be read.
"""

import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from cieda import modelfit, tuning  # noqa: E402
from cieda.spice import SpiceError, environment, figures  # noqa: E402

TITLE = ("the tuning bench's sweep: 8d = 8 x the short chain's stage delay, every band at ten points over the "
         "pump's window (benches/tuning.py)")


def note(text):
    print(f"tuning: {text}", file=sys.stderr, flush=True)


def main():
    header, netlist, folder = environment()
    start = time.time()
    params = modelfit.fit(header, netlist, folder, note=note)
    note(f"fit took {time.time() - start:.0f} s")
    sweep = modelfit.tuning_sweep(header, netlist, folder, params.line, note)
    modelfit.write_tuning(sweep, folder / "tuning.csv", TITLE)
    table = tuning.read_table(folder / "tuning.csv")
    out = {"points": sum(v.size for v, _ in table.values())}
    out.update(tuning.figures(table))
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
