"""Output path bench: the two edge combiners (ecomb), the static XOR (xor2s), the output buffer
(obuf) and the reference divider (div4), at one corner.

Ideal taps, on purpose: eight pulse sources at 1.2 GHz, tap k crossing vdd/2 at tstart + k T/8 +
n T, 50 % duty, 25 ps edges 20-80 % (about the tap buffers'), so that the combiners' own skew and
the jitter a tap error causes are read without the line's. They are taps, not the reference.
Combiner A takes taps 0 2 4 6, B taps 1 3 5 7, as in the top; the XOR and the buffer follow, with
10 fF on clk4x. The tap buffer is not in these decks (the taps are sources). arm rises mid-run, at
tstart + 1.3 T. div4's clock is the reference itself, so each divider copy gets it through a
reference driver of its own (benches/refdrv.sp: kit devices behind a stated 200 ohm source
resistance, the architecture, Benches and rows), fed by an ideal pulse source.

comb (1.2 GHz, arm mid-run, 16 reference cycles measured after arm and one cycle of settling):
  arm_hold_ok          1 if c2i, c2q and clk4x stay below vdd/10 (c2ib, c2qb above 0.9 vdd) from
                       T/2 after power-up until arm rises
  first_toggle_ok      1 if the first edge of A after arm follows the first tap 0 after the first
                       tap 6 after arm (within T/8), and B's likewise taps 1 and 7, with no edge before
  quad_lag_ps          mean lag of c2q's rise after c2i's (expect T/8 = 104.2 ps)
  djpp_ps              clk4x period jitter, peak-to-peak over 64 periods
  duty_pct             clk4x mean duty cycle over the same periods
  ecomb_asym_ps        combiner A: delay from i1/i3 to out's fall less the delay from i0/i2 to
                       outb's fall (the two edges that clk4x's rises follow; DJ is twice this)
  ecomb_skew_ps        combiner A: largest out/outb crossing mismatch (outb's fall after out's
                       rise at a set, out's fall after outb's rise at a reset)
  ecomb_spread_ps      combiner A: spread (max - min) over its four inputs of the delay from the
                       tap to the out/outb crossing (mean of the two edges)
  ecomb_delay_ps       combiner A: mean delay from a tap to the out/outb crossing
  xorbuf_asym_ps       XOR and buffer: delay to clk4x's rise (from A's falling input) less the
                       delay to its fall (from B's rising input)
  outpath_power_uw     supply power of both combiners, the XOR and the buffer with its 10 fF
tap8 (1.2 GHz, tap 8 late by e = 5 ps: tap k at k (T + e) / 8 after each tap 0, design review R2;
      arm at tstart + 0.3 T, measured from the first toggle):
  djpp_tap8err_ps      clk4x period jitter, peak-to-peak over 8 periods (the pattern repeats each cycle)
  dj_growth_ps         djpp_tap8err_ps less djpp_ps (expect about e)
div4 (1.2 GHz, four copies started from four power-up states by uic and .ic; then 600 MHz):
  div4_mhz             output frequency at 1.2 GHz in (expect 300), the copy started from 0 V
  div4_start_ok        1 if every start state gives fref / 4 within 0.1 %
  div4_mhz_600         output frequency at 600 MHz in (expect 150)
  div4_power_uw        supply power of one divider at 1.2 GHz

Every deck starts from 0 V on every node (uic), a power-up: the operating point of the combiner
deck does not converge at ff_cold. Exits non-zero when a simulation fails or a block never did
what is measured (no edges after arm, a divider that never toggles).
"""

import re
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from cieda import measure, spice  # noqa: E402

FREF = 1.2e9            # reference, Hz
FREF_LOW = 0.6e9        # the range's low end, for div4
TEDGE = 25e-12          # tap edge, 20-80 %
TLOGIC = 20e-12         # arm edge (logic signals), 0-100 %
TSTART = 100e-12        # first tap 0 crossing
ARM_AT = 1.3            # arm's crossing, reference cycles after tstart (between tap 2 and tap 3)
CYCLES = 16             # reference cycles measured
SETTLE = 1              # whole cycles after the first toggle before measuring
TAP8_ERROR = 5e-12      # tap 8 lateness in the tap8 run
TAP8_CYCLES = 2         # reference cycles measured in the tap8 run (the pattern repeats each cycle)
TAP8_ARM_AT = 0.3       # arm's crossing in the tap8 run, reference cycles after tstart
CLOAD = 10e-15          # clk4x load
STEP_EDGE = 1e-12       # max step where edges are compared
STEP_DIV = 2e-12        # max step for the divider (frequency only)
DIV_CYCLES = 11         # reference cycles in each divider run (two periods of q after the skip)
DIV_SKIP = 3            # reference cycles left out before the divider's frequency is read


def fail(message):
    print(f"outpath: {message}", file=sys.stderr)
    raise SystemExit(1)


def header_vdd(header):
    match = re.search(r"(?im)^\s*\.param\s+vdd\s*=\s*(\S+)", Path(header).read_text())
    if not match:
        fail(f"{header} sets no .param vdd")
    return spice.number(match[1])


def tap_times(k, n, period, err=0.0):
    """vdd/2 crossing of tap k's rise in reference cycle n (tap k at k (T + err) / 8 after tap 0)."""
    return TSTART + n * period + k * (period + err) / 8


def plan(arm_at, period, err, cycles, settle):
    """(cycle of the first toggle, first measured cycle, window start, last cycle) of a comb run.

    The first toggle is on tap 0 of the cycle after the first tap 6 that follows arm; `settle` whole
    cycles later the window opens T/16 before tap 0 and holds `cycles` reference cycles; the deck
    stops T/4 after tap 0 of the last cycle, time for the last clk4x rise to pass.
    """
    t_arm = TSTART + arm_at * period
    n = 0
    while tap_times(6, n, period, err) <= t_arm:
        n += 1
    n0 = n + 1 + settle
    return n + 1, n0, tap_times(0, n0, period, err) - period / 16, n0 + cycles


# ---------------------------------------------------------------- combiners, XOR, buffer

def comb_deck(header, netlist, name, err, arm_at, n_end):
    taps = "\n".join(
        f"vt{k} t{k} 0 pulse(0 {{vdd}} {{tstart+{k}*(T+err)/8-tramp/2}} {{tramp}} {{tramp}} {{duty*T-tramp}} {{T}})"
        for k in range(8))
    return f"""* outpath bench: edge combiners A and B, XOR, buffer on ideal taps ({name})
.include {header}
.include {netlist}
.param fref={FREF:g} T={{1/fref}} duty=0.5 err={err * 1e12:g}p
.param tstart={TSTART * 1e12:g}p tedge={TEDGE * 1e12:g}p tramp={{tedge/0.6}} tlogic={TLOGIC * 1e12:g}p
.param tarm={{tstart+{arm_at:g}*T}} nend={n_end} tstop={{tstart+nend*T+T/4}} tstep={STEP_EDGE * 1e12:g}p cload={CLOAD * 1e15:g}f
vdd vdd 0 {{vdd}}
* taps: tap k crosses vdd/2 at tstart + k (T + err) / 8 + n T; ramps 0-100 % of tedge / 0.6
{taps}
varm arm 0 pwl(0 0 {{tarm-tlogic/2}} 0 {{tarm+tlogic/2}} {{vdd}})
xea t0 t2 t4 t6 arm c2i c2ib vdd 0 ecomb
xeb t1 t3 t5 t7 arm c2q c2qb vdd 0 ecomb
xxor c2i c2ib c2q c2qb x4 vdd 0 xor2s
xob x4 clk4x vdd 0 obuf
cload clk4x 0 {{cload}}
.options method=trap
.tran {{tstep}} {{tstop}} 0 {{tstep}} uic
.control
run
wrdata {name}.txt v(c2i) v(c2ib) v(c2q) v(c2qb) v(x4) v(clk4x) v(arm) i(vdd)
.endc
.end
"""


COMB_WAVES = ["c2i", "c2ib", "c2q", "c2qb", "x4", "clk4x", "arm", "idd"]


def edges(w, name, vdd, edge):
    return measure.crossings(w["time"], w[name], vdd / 2, edge)


def first_after(times, t):
    later = times[times > t]
    return later[0] if later.size else None


def rises_in(w, name, vdd, t_from, count):
    """The first `count` rising edges of name after t_from; fails if there are fewer."""
    r = edges(w, name, vdd, "rise")
    r = r[r > t_from]
    if r.size < count:
        fail(f"{name} has {r.size} rising edges after {t_from * 1e9:.3f} ns, {count} needed: the output path stopped")
    return r[:count]


def comb_measure(w, vdd, period):
    out = {}
    t_arm = measure.crossings(w["time"], w["arm"], vdd / 2, "rise")
    if t_arm.size != 1:
        fail(f"arm rose {t_arm.size} times in the comb run, not once")
    t_arm = t_arm[0]

    # held low before arm
    t = w["time"]
    before = (t > TSTART + period / 2) & (t < t_arm)
    low = all(w[n][before].max() < 0.1 * vdd for n in ("c2i", "c2q", "clk4x"))
    high = all(w[n][before].min() > 0.9 * vdd for n in ("c2ib", "c2qb"))
    out["arm_hold_ok"] = int(low and high)

    # first toggle: A after tap 6 then tap 0; B after tap 7 then tap 1
    ok = True
    first_cycle = {}
    for comb, (last, first) in (("c2i", (6, 0)), ("c2q", (7, 1))):
        n = 0
        while tap_times(last, n, period) <= t_arm:
            n += 1
        t_first = tap_times(first, n + 1, period)
        both = edges(w, comb, vdd, "both")
        after = both[both > t_arm]
        if after.size == 0:
            fail(f"{comb} never switched after arm")
        good = t_first < after[0] < t_first + period / 8
        print(f"{comb}: first edge after arm {(after[0] - t_first) * 1e12:+.1f} ps from tap {first} of cycle {n + 1}"
              f" ({'ok' if good else 'WRONG'})", file=sys.stderr)
        ok = ok and good
        first_cycle[comb] = n + 1
    out["first_toggle_ok"] = int(ok)

    # measurement window: SETTLE whole cycles after A's first toggle, then CYCLES cycles
    n_first, n0, t_w0, _ = plan(ARM_AT, period, 0.0, CYCLES, SETTLE)
    if first_cycle["c2i"] != n_first:
        fail(f"the plan puts the first toggle in cycle {n_first}, the run in cycle {first_cycle['c2i']}")
    t_w1 = t_w0 + CYCLES * period
    ck = rises_in(w, "clk4x", vdd, t_w0, 4 * CYCLES + 1)
    if ck[-1] > t_w1 + period / 4:
        fail("clk4x has too few rises in the window: it runs below 4 x fref")
    out["djpp_ps"] = measure.period_jitter_pp(ck) * 1e12
    falls = edges(w, "clk4x", vdd, "fall")
    try:
        out["duty_pct"] = measure.duty(ck, falls) * 100
        ci = rises_in(w, "c2i", vdd, t_w0, 2 * CYCLES + 1)
        out["quad_lag_ps"] = measure.quadrature_lag(ci, edges(w, "c2q", vdd, "rise")) * 1e12
        out["outpath_power_uw"] = measure.power(t, -w["idd"], vdd, t_w0, t_w1) * 1e6
    except ValueError as error:
        fail(f"comb: {error}")
    print("clk4x periods (ps), first reference cycle: "
          + " ".join(f"{p * 1e12:.2f}" for p in np.diff(ck)[:4]), file=sys.stderr)

    # combiner A, edge by edge: each tap's rise against out's and outb's crossings
    o_r, o_f = edges(w, "c2i", vdd, "rise"), edges(w, "c2i", vdd, "fall")
    b_r, b_f = edges(w, "c2ib", vdd, "rise"), edges(w, "c2ib", vdd, "fall")
    delay = {k: [] for k in (0, 2, 4, 6)}    # tap to crossing (mean of out's and outb's edges)
    xor_edge = {k: [] for k in (0, 2, 4, 6)}  # tap to the falling edge that clk4x's rise follows
    skew = []
    for n in range(n0, n0 + CYCLES):
        for k in (0, 2, 4, 6):
            tk = tap_times(k, n, period)
            if k in (0, 4):          # set: out rises, outb falls
                a, b = first_after(o_r, tk), first_after(b_f, tk)
                fall = b
            else:                    # reset: out falls, outb rises
                a, b = first_after(o_f, tk), first_after(b_r, tk)
                fall = a
            if a is None or b is None or max(a, b) - tk > period / 8:
                fail(f"combiner A missed the rise of tap {k} in cycle {n}")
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
    a_falls = np.sort(np.concatenate([o_f, b_f]))    # c2i or c2ib falling
    b_rises = np.sort(np.concatenate([edges(w, "c2q", vdd, "rise"), edges(w, "c2qb", vdd, "rise")]))
    to_rise = [r - a_falls[a_falls < r][-1] for r in ck[:-1]]
    to_fall = [f - b_rises[b_rises < f][-1] for f in falls[(falls > t_w0) & (falls < t_w1)]]
    out["xorbuf_asym_ps"] = (np.mean(to_rise) - np.mean(to_fall)) * 1e12
    return out


def tap8_measure(w, vdd, period, err, arm_at):
    t_w0 = plan(arm_at, period, err, TAP8_CYCLES, 0)[2]
    ck = rises_in(w, "clk4x", vdd, t_w0, 4 * TAP8_CYCLES + 1)
    p = np.diff(ck)
    print("tap8 run, clk4x periods (ps), one reference cycle: " + " ".join(f"{x * 1e12:.2f}" for x in p[:4])
          + f"  (expected T/4 + e/4 three times, T/4 - 3e/4 once: {(period + err) / 4 * 1e12:.2f},"
          f" {(period / 4 - 3 * err / 4) * 1e12:.2f})", file=sys.stderr)
    return measure.period_jitter_pp(ck) * 1e12


# ---------------------------------------------------------------- divider

DIV_STATES = {  # (master a, slave c) of the first and second flip-flop, in units of vdd
    "d0": None,                  # every node at 0 V
    "d1": (1, 1, 0, 1),
    "d2": (0, 1, 1, 0),
    "d3": (0.5, 0.5, 0.5, 0.5),  # storage nodes at mid-rail
}


def div_deck(header, netlist, name, fref, states):
    lines, ics = [], []
    for inst, state in states.items():
        supply = "vddd" if inst == "d0" else "vdd"
        lines.append(f"x{inst} ck{inst} q{inst} {supply} 0 div4")
        lines.append(f"c{inst} q{inst} 0 {{cwire}}")
        if state:
            for node, level in zip(("xf1.a", "xf1.c", "xf2.a", "xf2.c"), state):
                ics.append(f"v(x{inst}.{node})={{{level:g}*vdd}}")
    ic = f".ic {' '.join(ics)}" if ics else ""
    probes = " ".join(f"v(q{inst})" for inst in states)
    return f"""* outpath bench: div4 from {len(states)} power-up states ({name})
.include {header}
.include {netlist}
.param fref={fref:g} T={{1/fref}} tstart={TSTART * 1e12:g}p tlogic={TLOGIC * 1e12:g}p
.param tstop={{{DIV_CYCLES}*T}} tstep={STEP_DIV * 1e12:g}p
vdd vdd 0 {{vdd}}
vddd vddd 0 {{vdd}}
* the reference: an ideal source into one driver a divider copy (benches/refdrv.sp)
vsrc refsrc 0 pulse(0 {{vdd}} {{tstart}} {{tlogic}} {{tlogic}} {{T/2-tlogic}} {{T}})
{spice.reference_drivers([(f"xdrv{inst}", "refsrc", f"ck{inst}", "vdd") for inst in states])}* the q loads: the logic's input bridge has none; each output carries its wire load
{chr(10).join(lines)}
{ic}
.options method=trap
.tran {{tstep}} {{tstop}} 0 {{tstep}} uic
.control
run
wrdata {name}.txt {probes} i(vddd)
.endc
.end
"""


def div_measure(w, vdd, fref, names):
    t_from = TSTART + DIV_SKIP / fref
    freq = {}
    for inst in names:
        r = edges(w, f"q{inst}", vdd, "rise")
        r = r[r > t_from]
        if r.size < 2:
            fail(f"div4 copy {inst} at {fref / 1e9:g} GHz gave {r.size} rises after {DIV_SKIP} cycles: it does not divide")
        freq[inst] = measure.fout(r)
        print(f"div4 {inst} at {fref / 1e9:g} GHz: {freq[inst] / 1e6:.3f} MHz", file=sys.stderr)
    return freq


# ---------------------------------------------------------------- run

def run(deck, folder, name):
    """One ngspice run, its duration on stderr (the bench's budget is 3 minutes of one core a corner)."""
    start = time.perf_counter()
    spice.run(deck, folder, name, minutes=10)
    print(f"{name}: {time.perf_counter() - start:.0f} s", file=sys.stderr)


def main():
    header, netlist, folder = spice.environment()
    folder = Path(folder)
    vdd = header_vdd(header)
    period = 1 / FREF
    figures = {}

    run(comb_deck(header, netlist, "comb", 0.0, ARM_AT, plan(ARM_AT, period, 0.0, CYCLES, SETTLE)[3]), folder, "comb")
    w = spice.read_wrdata(folder / "comb.txt", COMB_WAVES)
    figures.update(comb_measure(w, vdd, period))

    n_end = plan(TAP8_ARM_AT, period, TAP8_ERROR, TAP8_CYCLES, 0)[3]
    run(comb_deck(header, netlist, "tap8", TAP8_ERROR, TAP8_ARM_AT, n_end), folder, "tap8")
    w8 = spice.read_wrdata(folder / "tap8.txt", COMB_WAVES)
    figures["djpp_tap8err_ps"] = tap8_measure(w8, vdd, period, TAP8_ERROR, TAP8_ARM_AT)
    figures["dj_growth_ps"] = figures["djpp_tap8err_ps"] - figures["djpp_ps"]

    run(div_deck(header, netlist, "div", FREF, DIV_STATES), folder, "div")
    wd = spice.read_wrdata(folder / "div.txt", [f"q{s}" for s in DIV_STATES] + ["idd"])
    freq = div_measure(wd, vdd, FREF, DIV_STATES)
    figures["div4_mhz"] = freq["d0"] / 1e6
    figures["div4_start_ok"] = int(all(abs(f / (FREF / 4) - 1) < 1e-3 for f in freq.values()))
    try:
        t_from = TSTART + DIV_SKIP / FREF
        figures["div4_power_uw"] = measure.power(wd["time"], -wd["idd"], vdd, t_from, wd["time"][-1]) * 1e6
    except ValueError as error:
        fail(f"div: {error}")

    run(div_deck(header, netlist, "div600", FREF_LOW, {"d0": None}), folder, "div600")
    wl = spice.read_wrdata(folder / "div600.txt", ["qd0", "idd"])
    figures["div4_mhz_600"] = div_measure(wl, vdd, FREF_LOW, ["d0"])["d0"] / 1e6

    spice.figures(figures)


if __name__ == "__main__":
    try:
        main()
    except spice.SpiceError as error:
        fail(str(error))
