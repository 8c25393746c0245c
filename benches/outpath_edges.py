"""Edge arithmetic of the outpath bench (benches/outpath.sp), run by signoff after the deck (post).

The deck measures what one measure can (arm hold, first toggle, power); this reads the waves that
its two runs wrote ($SIGNOFF_DIR/comb.txt, tap8.txt) and their window lines (`outpath_window ...`
in run.log) and prints the figures that take many edges, over the deck's windows:

comb run (16 reference cycles from T/16 before tap 0 of the first measured cycle):
  djpp_ps          clk4x period jitter, peak-to-peak over 64 periods
  duty_pct         clk4x mean duty cycle over the same periods
  quad_lag_ps      mean lag of c2q's rise after c2i's (expect T/8)
  ecomb_asym_ps    combiner A: delay from i1/i3 to out's fall less the delay from i0/i2 to outb's
                   fall (the two edges that clk4x's rises follow; DJ is twice this)
  ecomb_skew_ps    combiner A: largest out/outb crossing mismatch (outb's fall after out's rise
                   at a set, out's fall after outb's rise at a reset)
  ecomb_spread_ps  combiner A: spread (max - min) over its four inputs of the delay from the tap
                   to the out/outb crossing (mean of the two edges)
  ecomb_delay_ps   combiner A: mean delay from a tap to the out/outb crossing
  xorbuf_asym_ps   XOR and buffer: delay to clk4x's rise (from A's falling input) less the delay
                   to its fall (from B's rising input)
tap8 run (tap 8 late by 5 ps, the design review R2; two cycles from the first toggle):
  djpp_tap8err_ps  clk4x period jitter, peak-to-peak over 8 periods (the pattern repeats each cycle)
  dj_growth_ps     djpp_tap8err_ps less djpp_ps (expect about the error)

Taps are ideal: tap k of reference cycle n crosses vdd/2 at tap 0's time + k T / 8, so each window
cycle's taps follow from the window's start. Exits non-zero when a wave or the window line is
missing or a block did not switch as measured.
"""

import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from cieda import measure, spice  # noqa: E402

WAVES = {"comb": ["c2i", "c2ib", "c2q", "c2qb", "clk4x"], "tap8": ["clk4x"]}
WINDOW = re.compile(r"(?m)^outpath_window (\w+) fref (\S+) tstart (\S+) n0 (\S+) cycles (\S+) vdd (\S+)\s*$")


def fail(message):
    print(f"outpath_edges: {message}", file=sys.stderr)
    raise SystemExit(1)


def first_after(times, t):
    later = times[times > t]
    return later[0] if later.size else None


def rises_in(edges, name, t_from, count):
    """The first `count` rises after t_from; fails if there are fewer."""
    r = edges[edges > t_from]
    if r.size < count:
        fail(f"{name} has {r.size} rising edges after {t_from * 1e9:.3f} ns, {count} needed: the output path stopped")
    return r[:count]


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ""))
    log = folder / "run.log"
    if not os.environ.get("SIGNOFF_DIR") or not log.is_file():
        fail("no run.log in $SIGNOFF_DIR: run through signoff (signoff sim signoff/cieda.toml outpath --corner tt)")
    runs = {}
    for name, *words in WINDOW.findall(log.read_text(errors="replace")):
        runs[name] = [float(word) for word in words]
    if sorted(runs) != sorted(WAVES):
        fail(f"run.log holds the window lines of runs {sorted(runs)}, not of {sorted(WAVES)}")
    # each window opens T/16 before tap 0 of its first measured cycle n0 (the deck's tw0)
    fref, tstart, n0, cycles, vdd = runs["comb"]
    period = 1 / fref
    tw0 = tstart + round(n0) * period - period / 16
    fref8, tstart8, n8, cycles8 = runs["tap8"][:4]
    tw8 = tstart8 + round(n8) / fref8 - 1 / fref8 / 16
    cycles, cycles8 = int(round(cycles)), int(round(cycles8))
    waves = {name: spice.read_wrdata(folder / f"{name}.txt", names) for name, names in WAVES.items()}

    def edges(name, edge, run="comb"):
        return measure.crossings(waves[run]["time"], waves[run][name], vdd / 2, edge)

    out = {}
    tw1 = tw0 + cycles * period
    ck = rises_in(edges("clk4x", "rise"), "clk4x", tw0, 4 * cycles + 1)
    if ck[-1] > tw1 + period / 4:
        fail("clk4x has too few rises in the window: it runs below 4 x fref")
    out["djpp_ps"] = measure.period_jitter_pp(ck) * 1e12
    falls = edges("clk4x", "fall")
    try:
        out["duty_pct"] = measure.duty(ck, falls) * 100
        ci = rises_in(edges("c2i", "rise"), "c2i", tw0, 2 * cycles + 1)
        out["quad_lag_ps"] = measure.quadrature_lag(ci, edges("c2q", "rise")) * 1e12
    except ValueError as error:
        fail(f"comb: {error}")

    # combiner A, edge by edge: each tap's rise against out's and outb's crossings
    o_r, o_f = edges("c2i", "rise"), edges("c2i", "fall")
    b_r, b_f = edges("c2ib", "rise"), edges("c2ib", "fall")
    delay = {k: [] for k in (0, 2, 4, 6)}     # tap to crossing (mean of out's and outb's edges)
    xor_edge = {k: [] for k in (0, 2, 4, 6)}  # tap to the falling edge that clk4x's rise follows
    skew = []
    for n in range(cycles):
        for k in (0, 2, 4, 6):
            tk = tw0 + period / 16 + n * period + k * period / 8
            if k in (0, 4):          # set: out rises, outb falls
                a, b = first_after(o_r, tk), first_after(b_f, tk)
                fall = b
            else:                    # reset: out falls, outb rises
                a, b = first_after(o_f, tk), first_after(b_r, tk)
                fall = a
            if a is None or b is None or max(a, b) - tk > period / 8:
                fail(f"combiner A missed the rise of tap {k} in window cycle {n}")
            delay[k].append((a + b) / 2 - tk)
            xor_edge[k].append(fall - tk)
            skew.append(abs(b - a))
    mean = {k: float(np.mean(v)) for k, v in delay.items()}
    out["ecomb_asym_ps"] = (np.mean(xor_edge[2] + xor_edge[6]) - np.mean(xor_edge[0] + xor_edge[4])) * 1e12
    out["ecomb_skew_ps"] = max(skew) * 1e12
    out["ecomb_spread_ps"] = (max(mean.values()) - min(mean.values())) * 1e12
    out["ecomb_delay_ps"] = float(np.mean(list(mean.values()))) * 1e12
    print("combiner A, tap to out/outb crossing (ps): "
          + " ".join(f"tap {k} {v * 1e12:.2f}" for k, v in mean.items()), file=sys.stderr)

    # XOR and buffer: A's falling input to clk4x's rise; B's rising input to clk4x's fall
    a_falls = np.sort(np.concatenate([o_f, b_f]))
    b_rises = np.sort(np.concatenate([edges("c2q", "rise"), edges("c2qb", "rise")]))
    to_rise = [r - a_falls[a_falls < r][-1] for r in ck[:-1]]
    to_fall = [f - b_rises[b_rises < f][-1] for f in falls[(falls > tw0) & (falls < tw1)]]
    out["xorbuf_asym_ps"] = (np.mean(to_rise) - np.mean(to_fall)) * 1e12

    # tap8 run
    ck8 = rises_in(edges("clk4x", "rise", "tap8"), "clk4x (tap8 run)", tw8, 4 * cycles8 + 1)
    print("tap8 run, clk4x periods (ps), one reference cycle: "
          + " ".join(f"{x * 1e12:.2f}" for x in np.diff(ck8)[:4]), file=sys.stderr)
    out["djpp_tap8err_ps"] = measure.period_jitter_pp(ck8) * 1e12
    out["dj_growth_ps"] = out["djpp_tap8err_ps"] - out["djpp_ps"]
    spice.figures(out)


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, ValueError) as error:
        fail(str(error))
