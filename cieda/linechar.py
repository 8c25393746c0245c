"""The delay line's characterisation: its band table on a short chain, lock points, the full line's 8d.

Shared by the line bench (benches/line.py, which prints the band table and lock points) and the
loop bench (cieda.loopbench, which finds its preset in the same way at its own corner): benches
share code, never results. The method, its run sizes and the reasons for them are the line
bench's (see its notes): 8d = 8 x the delay of stage S1 of a short chain (D_in, S1, S2 with tap
buffers) driven at half period 4 x its delay, as in lock; one full dline run checks the chain.
Every failure raises cieda.spice.SpiceError.
"""

import sys
from pathlib import Path

import numpy as np

from cieda import pumpwindow, spice

ROOT = spice.ROOT

BANDS = 8
T_1G2 = 1 / 1.2e9  # reference period at 1.2 GHz: 8d in lock
T_600 = 1 / 0.6e9  # and at 600 MHz
HALF = 4.0  # half period of the stimulus in stage delays: T / 2 = 4d in lock (see the docstring)
NODESET_SHIFTS = (0.0, 0.03, -0.03)  # V: starts of pbias for the DC point, tried in turn
GUESS_TOL = 0.3  # a point is rerun when its delay is off the stimulus' guess by more
EDGE = 20e-12  # the ideal source's edge, 0 to 100 %, before the reference's driver
DRIVER = 40e-12  # stop-time allowance for the driver's delay, source to ref (about three times it)
LOCAL = 0.03  # V: a lock point counts once measured points within 2 x LOCAL bracket it
REFINE_RUNS = 4  # interior points at most, a band and lock point
REFINE = 0.08  # V: at 1.2 GHz, bands whose estimated margin is within this of the best are measured
# inside (the log-linear estimate from the window's edges is off by up to 60 mV: doc/failures/
# line-lock-interpolation.md); at 600 MHz, for K_line, the best estimate only
CHAIN_TOL = 0.02  # chain 8 x S1 against the full line's 8d
STAGES = ["xdin"] + [f"xs{k}" for k in range(1, 9)] + ["xdld"]  # dline's stage instances
CONSUMERS = {0: 3, 1: 2, 2: 2, 3: 1, 4: 3, 5: 2, 6: 1, 7: 1, 8: 2, 9: 1}  # consumer inv loads a tap


def fail(message):
    raise spice.SpiceError(message)


def note(message):
    """A note on stderr, named after the bench that runs (benches/NAME.py)."""
    print(f"{Path(sys.argv[0]).stem}: {message}", file=sys.stderr, flush=True)


def bias_table(header, netlist, folder, vdd):
    """pbias over vctl (0..vdd, 5 mV steps) from the bias block alone: (vctl, pbias) arrays.

    Every deck below starts its DC point from this pbias (.nodeset): with a full chain the DC
    point otherwise fails to converge at an odd vctl (doc/failures/line-op-convergence.md).
    """
    deck = (
        "* line bench: the bias block's pbias over vctl\n"
        f'.include "{header}"\n.include "{netlist}"\n'
        "Vdd vdd 0 {vdd}\nVctl vctl 0 0\nVir ir 0 {vdd-0.35}\nxbias vctl pbias ir vdd 0 bias\n"
        ".control\n"
        f"dc Vctl 0 {vdd:g} 0.005\n"
        "wrdata pbias.txt v(pbias)\n"
        ".endc\n.end\n"
    )
    spice.run(deck, folder, "pbias")
    data = np.loadtxt(Path(folder) / "pbias.txt", ndmin=2)
    if data.shape[0] < 10 or not np.all(np.isfinite(data[:, 1])):
        fail("the bias block's DC sweep gave no pbias")
    return data[:, 0], data[:, 1]


def nodeset(table, vctl, shift=0.0):
    return f".nodeset v(pbias)={np.interp(vctl, *table) + shift:.4f}"


def run_dc_safe(make, folder, name):
    """spice.run of make(shift), the deck with pbias started shift volts off its DC value.

    The DC point of a line deck converges, or not, chaotically (a change of one unit in the last
    place of vctl decides it: doc/failures/line-op-convergence.md); a failed DC point is tried
    again from two other starts, which move no result.
    """
    for shift in NODESET_SHIFTS:
        try:
            return spice.run(make(shift), folder, name)
        except spice.SpiceError as error:
            if "operating point" not in str(error):
                raise
            note(f"{name}: no DC point from pbias {shift:+.2f} V off its DC value; trying another start")
    fail(f"{name}: no DC point from any start")


def band_bits(band):
    return [(band >> bit) & 1 for bit in range(3)]


def sources(band, vctl):
    """Supplies, band bits, vctl and the pump's reference node for the bias block."""
    bits = band_bits(band)
    return (
        "Vdd vdd 0 {vdd}\n"
        f"Vctl vctl 0 {vctl:.6f}\n"
        + "".join(f"Vb{bit} b{bit} 0 {{{bits[bit]}*vdd}}\n" for bit in range(3))
        # each band bit's source carries a fixed current: its branch, on the bank switches' m-line gates
        # alone, did not converge at the stop time of a chain run (failure note line-band-bit-branch)
        + "".join(f"Rb{bit} b{bit} 0 10k\n" for bit in range(3))
        + "Vir ir 0 {vdd-0.35} ; the pump's PMOS diode holds iref near vdd - 0.35 V\n"
        "xbias vctl pbias ir vdd 0 bias\n"
    )


CONSUMER = (
    "* one consumer: an inv input (2 N + 2 P fins), its output carrying the wire load\n"
    ".subckt ln_cons a vdd vss\n"
    "Nlcp y a vdd vdd pmos_lvt l=20n nfin=2\n"
    "Nlcn y a vss vss nmos_lvt l=20n nfin=2\n"
    "Cy y vss {cwire}\n"
    ".ends ln_cons\n"
)


def reference(half):
    """The reference through its driver: the ideal source at refsrc is high at the DC point, falls
    at EDGE and rises at half + EDGE; ref, the driver's output (benches/refdrv.sp), follows it by
    the driver's delay. The measured edge is that rise, timed at tap 0, never at the source."""
    return (f"Vsrc refsrc 0 pulse({{vdd}} 0 {EDGE:.4g} {EDGE:.4g} {EDGE:.4g} {half - EDGE:.6g} {4 * half:.6g})\n"
            + spice.reference_driver("refsrc", "ref"))


def chain_deck(header, netlist, band, vctl, half, tstop, vdd, pbias, shift=0.0):
    lines = [
        "* line bench: short chain D_in, S1, S2 of dl_stage with tap buffers",
        f'.include "{header}"',
        f'.include "{netlist}"',
        sources(band, vctl),
        reference(half),
        "xdin ref n0 vctl pbias b0 b1 b2 vdd 0 dl_stage",
        "xs1 n0 n1 vctl pbias b0 b1 b2 vdd 0 dl_stage",
        "xs2 n1 n2 vctl pbias b0 b1 b2 vdd 0 dl_stage",
        "* S2 is S1's load: its input presents what a next stage does; its own output load",
        "* does not reach S1, so n2 carries none. The two tap buffers carry no consumers: their",
        "* input load on the taps does not depend on their output load, and their equal delays",
        "* cancel in t1 - t0 (the full line, with consumers, checks this at the 1.2 GHz point).",
        bank_ic(["xdin", "xs1", "xs2"], band, vdd),
        nodeset(pbias, vctl, shift),
    ]
    lines += [f"xtb{tap} n{tap} t{tap} vdd 0 tapbuf" for tap in range(2)]
    lines += [
        ".options method=trap",
        ".control",
        f"tran 0.5p {tstop:.6g} 0 1p",
        "wrdata chain.txt v(t0) v(t1)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def line_deck(header, netlist, band, vctl, half, tstop, vdd, pbias, shift=0.0):
    lines = [
        "* line bench: the full delay line (dline) at one point",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{ROOT / "spice" / "dline.sp"}"',
        CONSUMER,
        sources(band, vctl),
        reference(half),
        "xdl ref t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 vctl pbias b0 b1 b2 vdd 0 dline",
        bank_ic([f"xdl.{stage}" for stage in STAGES], band, vdd),
        nodeset(pbias, vctl, shift),
    ]
    for tap, count in CONSUMERS.items():
        lines += [f"xc{tap}_{k} t{tap} vdd 0 ln_cons" for k in range(count)]
    lines += [
        ".options method=trap",
        ".control",
        f"tran 0.5p {tstop:.6g} 0 1p",
        "wrdata line.txt v(t0) v(t8)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def bank_ic(stages, band, vdd):
    """.ic lines putting the switched-off banks' bottom nodes where a periodic run keeps them.

    ref is high at the DC point, so every tap (a stage's output) is high. A switched-off bank's
    bottom node o<bit> floats behind its off switch: the DC point leaves it at 0 V, the capacitor
    charged to vdd, while in a periodic run it follows the tap, the capacitor near 0 V. Without
    this the first fall drags the bottom node below vss, the off switch conducts, and the bank
    loads that edge (doc/failures/line-first-edge.md). The first inverters' outputs are low at the
    DC point, where a periodic run keeps their bottom nodes too.
    """
    nodes = [f"v({stage}.o{bit})={vdd:g}" for stage in stages for bit in range(3) if not band_bits(band)[bit]]
    return ".ic " + " ".join(nodes) if nodes else "* every bank is switched on: no floating bottom node"


def first_rise(t, v, threshold, after):
    """Time of the first rising crossing of threshold after `after`, interpolated; None if none."""
    above = v > threshold
    k = np.where(~above[:-1] & above[1:] & (t[1:] > after))[0]
    if k.size == 0:
        return None
    i = k[0]
    return t[i] + (threshold - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])


def tap_delay(path, tap, vdd, after):
    """From a run's wrdata of t0 and tap: the delay from t0's first rise after `after` to tap's
    first rise after that (s), or None where either edge is missing."""
    w = spice.read_wrdata(path, ["t0", tap])
    e0 = first_rise(w["time"], w["t0"], vdd / 2, after)
    e1 = first_rise(w["time"], w[tap], vdd / 2, e0) if e0 else None
    return e1 - e0 if e1 else None


def chain_point(header, netlist, folder, band, vctl, d_guess, vdd, pbias, runs):
    """S1's delay (s) at (band, vctl), measured with the reference period at 8 x that delay.

    d_guess sets the stimulus: half period 4 x d_guess (T / 2 in lock, see HALF). A run whose
    delay is off its guess by more than GUESS_TOL is repeated at the measured delay; a run with
    no edge through is repeated with twice the guess.
    """
    for attempt in range(3):
        half = HALF * d_guess
        tstop = half + EDGE + DRIVER + 2.6 * d_guess + 60e-12  # the driver, two stages and a buffer, with the guess' slack
        name = f"chain_b{band}_v{vctl * 1000:.0f}_{attempt}"
        run_dc_safe(lambda shift: chain_deck(header, netlist, band, vctl, half, tstop, vdd, pbias, shift), folder, name)
        runs.append(tstop)
        delay = tap_delay(Path(folder) / "chain.txt", "t1", vdd, half)
        if delay is None:
            note(f"band {band} vctl {vctl:.3f}: no rise through tap 1 in {tstop * 1e9:.2f} ns; again with twice the time")
            d_guess *= 2
            continue
        if abs(delay - d_guess) <= GUESS_TOL * delay:
            return delay
        d_guess = delay
    fail(f"band {band} at vctl {vctl:.3f} V: no steady rise through the chain in three runs")


def band_curve(d, band):
    """A band's measured points as (vctl, 8d) arrays sorted by vctl; fails unless 8d falls with vctl."""
    pts = sorted((v, x) for (b, v), x in d.items() if b == band)
    vs = np.array([p[0] for p in pts])
    d8 = 8 * np.array([p[1] for p in pts])
    if np.any(np.diff(d8) >= 0):
        fail(f"band {band}: 8d is not monotonic in vctl: {', '.join(f'{x * 1e12:.0f}' for x in d8)} ps")
    return vs, d8


def crossing(v, d8, target):
    """vctl where a band's 8d(vctl) equals target, and d(8d)/dvctl there (s/V), or None.

    A quadratic in ln(8d) through the bracketing points and the next nearest (a line through two
    when the band has only its edges) is solved between the bracketing points.
    """
    if not (d8[0] >= target >= d8[-1]):
        return None
    k = int(np.where((d8[:-1] >= target) & (d8[1:] <= target))[0][0])
    pick = [k, k + 1]
    if len(v) > 2:
        left, right = k - 1, k + 2
        if right >= len(v) or (left >= 0 and abs(np.log(d8[left] / target)) < abs(np.log(d8[right] / target))):
            pick.insert(0, left)
        else:
            pick.append(right)
    fit = np.polyfit(v[pick], np.log(d8[pick]), len(pick) - 1)
    f = lambda x: np.polyval(fit, x) - np.log(target)  # noqa: E731
    lo, hi = v[k], v[k + 1]
    for _ in range(60):
        mid = (lo + hi) / 2
        lo, hi = (mid, hi) if f(mid) > 0 else (lo, mid)
    x = (lo + hi) / 2
    return x, target * np.polyval(np.polyder(fit), x)


def window(header, netlist, folder):
    """(vlo, vhi): the pump's control window from the transistor cpump and the bias block's sink."""
    log = spice.run(pumpwindow.deck(header, netlist, iref="bias", step=0.01), folder, "pumpwindow")  # edges interpolated
    found = pumpwindow.parse(log)
    return found.lo, found.hi


def band_edges(header, netlist, folder, vdd, pbias, vlo, vhi, runs):
    """{(band, vctl): S1 delay} for every band at the window's two edges."""
    d = {}
    guess = 150e-12  # band 0 at the window floor: 80 ps a stage at ff_cold, 180 ps at ss
    for band in range(BANDS):
        d[(band, vlo)] = chain_point(header, netlist, folder, band, vlo, guess, vdd, pbias, runs)
        d[(band, vhi)] = chain_point(header, netlist, folder, band, vhi, d[(band, vlo)] / 2, vdd, pbias, runs)
        guess = d[(band, vlo)] * (d[(band, vlo)] / d[(band - 1, vlo)] if band else 1.5)
        if d[(band, vhi)] >= d[(band, vlo)]:
            fail(f"band {band}: 8d does not fall as vctl rises ({8 * d[(band, vlo)] * 1e12:.0f} ps at {vlo:.3f} V, "
                 f"{8 * d[(band, vhi)] * 1e12:.0f} ps at {vhi:.3f} V)")
        note(f"band {band}: 8d {8 * d[(band, vhi)] * 1e12:.1f} .. {8 * d[(band, vlo)] * 1e12:.1f} ps")
    return d


def lock_point(header, netlist, folder, vdd, pbias, d, vlo, vhi, period, refine, runs):
    """(band, vctl, K_line in s/V, margin in V): the band holding 8d = period with the most margin
    from the window's edges. Bands whose log-linear estimate of the margin is within refine of the
    best get interior points (added to d) until measured points within 2 x LOCAL bracket it."""
    estimate = {}
    for band in range(BANDS):
        lo8, hi8 = 8 * d[(band, vlo)], 8 * d[(band, vhi)]
        if hi8 <= period <= lo8:
            v_est = vlo + np.log(lo8 / period) / np.log(lo8 / hi8) * (vhi - vlo)
            estimate[band] = (v_est, min(v_est - vlo, vhi - v_est))
    if not estimate:
        fail(f"no band gives 8d = {period * 1e12:.0f} ps inside the window")
    top = max(m for _, m in estimate.values())
    best = None
    for band, (v_est, m_est) in sorted(estimate.items()):
        if m_est < top - refine:
            continue
        v_try = v_est
        for _ in range(REFINE_RUNS):
            v_try = float(np.clip(v_try, vlo + 0.2 * LOCAL, vhi - 0.2 * LOCAL))
            near = min((x for x in d if x[0] == band), key=lambda x: abs(x[1] - v_try))
            d[(band, v_try)] = chain_point(header, netlist, folder, band, v_try, d[near], vdd, pbias, runs)
            vs, d8 = band_curve(d, band)
            found = crossing(vs, d8, period)
            if found is None:
                break
            k = int(np.searchsorted(vs, found[0]))
            if vs[k] - vs[k - 1] <= 2 * LOCAL:
                break  # measured points within 2 x LOCAL on both sides: vctl and slope are local
            # the next point: at the crossing, or just across it from a point already close
            close = [v for v in (vs[k - 1], vs[k]) if abs(v - found[0]) < 0.5 * LOCAL]
            v_try = found[0] if not close else close[0] + (LOCAL if close[0] < found[0] else -LOCAL)
        if found is None:
            continue
        v_lock, slope = found
        margin = min(v_lock - vlo, vhi - v_lock)
        note(f"8d = {period * 1e12:.0f} ps: band {band} at vctl {v_lock:.3f} V (margin {margin * 1e3:.0f} mV), "
             f"K_line {slope * 1e12:.0f} ps/V")
        if best is None or margin > best[3]:
            best = (band, v_lock, slope, margin)
    if best is None:
        fail(f"no band gives 8d = {period * 1e12:.0f} ps inside the window")
    return best


def full_line_8d(header, netlist, folder, vdd, pbias, band, vctl, period, runs):
    """The full dline's 8d (s), buffered tap 0 to buffered tap 8, every tap with its consumer
    loads, at (band, vctl) with the reference at the given period."""
    half = period / 2
    tstop = half + EDGE + DRIVER + 9.5 * period / 8 + 80e-12
    run_dc_safe(lambda shift: line_deck(header, netlist, band, vctl, half, tstop, vdd, pbias, shift), folder,
                f"line_b{band}_v{vctl * 1000:.0f}")
    runs.append(tstop)
    delay = tap_delay(Path(folder) / "line.txt", "t8", vdd, half)
    if delay is None:
        fail(f"the full line passed no rise from tap 0 to tap 8 at band {band}, vctl {vctl:.3f} V")
    return delay
