"""Line bench (signoff bench `line`): the pump's control window, then every band's 8d over it.

8d is the delay of eight stages from buffered tap 0 to buffered tap 8; in lock it equals the
reference period, so a band covers fout = 4 / 8d from 4 / 8d(vlo) to 4 / 8d(vhi).

Window: cieda.pumpwindow on the transistor cpump with the bias block's reference sink, measured in
this run at this corner (this bench takes no result from another).

Delay: the ten stages of dline are equal and every tap carries the same load (the next stage's
input, one tapbuf, three consumer loads on the buffer), so in steady state 8d = 8 x the delay of one
stage between buffered taps. The band table is measured on a short chain of the same blocks
(dl_stage, tapbuf, bias): D_in (ref -> tap 0), S1 (tap 0 -> tap 1, the stage measured) and S2
(S1's load), a tapbuf on taps 0 and 1 (without consumers: a buffer's input load does not depend on
its output load, and the two buffers' delays cancel). A full dline run with every consumer load at
the 1.2 GHz point checks that 8 x S1 is the line's 8d (d8_chain_err_pct, within 2 %).

Run size (the architecture, Run sizes: at most 3 minutes of one core a corner). A full line is
about 450 devices at 16 s of core per simulated ns, so 16 window-edge points of 2 to 6 ns each
would take 10 to 20 minutes; the short chain is about 130 devices, 3.4 s per ns,
and needs one edge through two stages, not ten: about 30 to 55 ns in 25 to 30 runs, 2 to 3
minutes. Stimulus: ref comes from the reference's driver (benches/refdrv.sp: kit devices behind a
stated 200 ohm source resistance, the architecture, Benches and rows) fed by an ideal source; it
starts high (DC point), falls, and rises half a period later; the measured edge is that rise,
timed from tap 0, so the driver's delay moves no delay measured. The half period is 4 x the
stage delay (T / 2 in lock): a starved stack's inner node recovers for about that long after the
previous edge, so a shorter half period reads the stage fast. The switched-off banks' bottom nodes start where a periodic run keeps them (.ic; see
doc/failures/line-first-edge.md), and pbias starts at the bias block's own DC value (.nodeset;
doc/failures/line-op-convergence.md). A point whose delay is off its stimulus' guess by more than
30 % is run again. Points: each band at the window's two edges (range and overlap need no more:
8d falls monotonically with vctl, checked wherever a band has interior points), plus interior
points in the bands that may hold 8d = 833 ps with the most margin (1667 ps: the band with the most
estimated margin), added at the estimated lock vctl until two measured points 60 mV apart or less
bracket it. Step: 1 ps at most (edges compared).

Figures (ps, V, GHz, %):
  win_lo_v, win_hi_v          the pump's window used
  fout_low_ghz, fout_high_ghz 4 / longest and 4 / shortest 8d of any band inside the window
  overlap_min_pct             least overlap of adjacent bands, share of the narrower band's span
  bandN_fmin_ghz, _fmax_ghz   per-band tuning table (N = 0 .. 7)
  band_1g2, vctl_1g2          band and vctl giving 8d = 833.3 ps with the most margin from the edges
  kline_1g2_ps_per_v          d(8d)/dvctl there (negative: more vctl, shorter delay)
  band_600, vctl_600, kline_600_ps_per_v   the same at 8d = 1666.7 ps (band: the most margin by
                              the window-edge estimate)
  d8_line_1g2_ps              the full dline's 8d at (band_1g2, vctl_1g2)
  d8_chain_err_pct            8 x S1 of the chain less the full line's 8d, share of the latter

The measured points go to $SIGNOFF_DIR/tuning.csv (band, vctl_v, d8_s), in the form of the tuning
bench's table; the datasheet's tuning curves are the tuning bench's (make tuning, runs/tuning/),
every band at ten points.

Exits non-zero when a simulation fails, an edge is missing, a band is not monotonic, no band holds
a lock point, or the chain and the full line disagree by more than 2 %.
"""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from cieda import spice  # noqa: E402
from cieda.linechar import (BANDS, CHAIN_TOL, REFINE, T_1G2, T_600, band_edges, bias_table, fail,  # noqa: E402
                            full_line_8d, lock_point, note, window)


def main():
    header, netlist, folder = spice.environment()
    corner = spice.corner() or "?"
    vdd = spice.param("vdd")
    netlist_text = netlist.read_text()
    for cell in ("dl_stage", "tapbuf", "bias", "cpump"):
        if f".subckt {cell} " not in netlist_text.lower():
            fail(f"the netlist holds no {cell}: list it in the line bench's cells")

    vlo, vhi = window(header, netlist, folder)
    note(f"corner {corner}: pump window {vlo:.3f} .. {vhi:.3f} V, measured in this run (cieda.pumpwindow)")
    pbias = bias_table(header, netlist, folder, vdd)

    runs = []
    d = band_edges(header, netlist, folder, vdd, pbias, vlo, vhi, runs)
    lock = {
        "1g2": lock_point(header, netlist, folder, vdd, pbias, d, vlo, vhi, T_1G2, REFINE, runs),
        "600": lock_point(header, netlist, folder, vdd, pbias, d, vlo, vhi, T_600, 0.0, runs),
    }

    # ---- the full line at the 1.2 GHz point: 8d from buffered tap 0 to buffered tap 8 ----
    band, v_lock = lock["1g2"][0], lock["1g2"][1]
    d8_line = full_line_8d(header, netlist, folder, vdd, pbias, band, v_lock, T_1G2, runs)
    err = (T_1G2 - d8_line) / d8_line  # the chain's 8 x S1 is T_1G2 at v_lock by construction
    note(f"full line at band {band}, vctl {v_lock:.3f} V: 8d {d8_line * 1e12:.1f} ps; chain {T_1G2 * 1e12:.1f} ps")
    note(f"simulated {sum(runs) * 1e9:.1f} ns in {len(runs)} runs")

    # ---- the measured points, for the tuning-curve plot (cieda/plots.py tuning) ----
    rows = ["# line bench points at this corner: band, vctl (V), 8d = 8 x S1 of the short chain (s)", "band,vctl_v,d8_s"]
    rows += [f"{b},{v:.6f},{8 * x:.6e}" for (b, v), x in sorted(d.items())]
    (Path(folder) / "tuning.csv").write_text("\n".join(rows) + "\n")

    # ---- figures ----
    fmin = [4 / (8 * d[(b, vlo)]) for b in range(BANDS)]
    fmax = [4 / (8 * d[(b, vhi)]) for b in range(BANDS)]
    overlap = [(fmax[b + 1] - fmin[b]) / min(fmax[b] - fmin[b], fmax[b + 1] - fmin[b + 1]) for b in range(BANDS - 1)]
    out = {
        "win_lo_v": vlo,
        "win_hi_v": vhi,
        "fout_low_ghz": min(fmin) / 1e9,
        "fout_high_ghz": max(fmax) / 1e9,
        "overlap_min_pct": 100 * min(overlap),
    }
    for b in range(BANDS):
        out[f"band{b}_fmin_ghz"] = fmin[b] / 1e9
        out[f"band{b}_fmax_ghz"] = fmax[b] / 1e9
    for name in ("1g2", "600"):
        band, v_lock, slope, _ = lock[name]
        out[f"band_{name}"] = band
        out[f"vctl_{name}"] = v_lock
        out[f"kline_{name}_ps_per_v"] = slope * 1e12
    out["d8_line_1g2_ps"] = d8_line * 1e12
    out["d8_chain_err_pct"] = 100 * err
    spice.figures(out)
    if abs(err) > CHAIN_TOL:
        fail(f"the chain's 8 x S1 differs from the full line's 8d by {100 * err:+.1f} % (> {100 * CHAIN_TOL:.0f} %)")


if __name__ == "__main__":
    try:
        main()
    except spice.SpiceError as error:
        print(f"line: {error}", file=sys.stderr)
        sys.exit(1)
