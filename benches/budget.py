"""Budget bench (signoff bench `budget`): the random jitter of the 4x clock at 4.8 GHz from 1.2 GHz,
over 10 kHz to 600 MHz, an ESTIMATE from device noise and simulated sensitivities (the
architecture, Budgets: random jitter; the equations and what they leave out are cieda.budget's).

Operating point, at the corner signoff gives (this bench takes no result from another):
  window   the pump's control window (cieda.linechar.window) and pbias over vctl (bias_table)
  lock     the band holding 8d = T at 1.2 GHz with the most margin from the window's edges (the line
           bench's rule): every band at the window's edges until one is too slow at its top; in each
           band near the best estimate, secants in ln 8d on the short chain (cieda.modelfit.chain_point)
           until a point lies within 0.3 % of T, then vctl and K_line where the points' fit crosses T
           (cieda.linechar.crossing)
  code     the logic's table code for that band (cieda.ctrlbits.icp_table)
  loop     G = q(code) |K_line| / C_F: the pfd and pump's charge per second of error and the
           reset overlap (the pump's on-time) from cieda.modelfit's pump run at the lock vctl (that
           code alone), C_F from its filter run

Edge sensitivity, one transient per block kind, each kicked cycle against the same cycle of the
same deck with the kicks at zero charge (same breakpoints, same steps):
  line     the reference's driver, D_in, S1 (kicked), S2 with tap 2's loads, tap 1's buffer with
           its three consumers; pbias and vctl ideal at the lock point. Kicks (a 1 ps triangle, one
           a reference cycle) on S1's first inverter output m and tap node n1 (their shift read at
           n2's rise) and on tap 1's buffer (y, t1; read at t1's rise), across each node's
           transition on the rising tap edge. All stages are equal instances: S1's nodes stand for
           each of the eight stages and for D_in, tap 1's buffer for every tap's.
  output   combiner A on ideal taps 0, 2, 4, 6 (25 ps edges, as the outpath bench), c2q and its
           complement ideal (combiner B makes only falling edges of clk4x), the XOR and the buffer
           into 10 fF. Each reference cycle carries four kicks, one a clk4x rise: the set path
           (edges 0 and 2) and the reset path (edges 1 and 3), on every node between the tap and
           clk4x; the shift is read at clk4x's rise.
  linearity a few kicks repeated at -q: Gamma(-q) against Gamma(+q) (isf_linearity_pct)

Device noise at the cycle's bias points, .noise without KLU: for each kick, the kicked node and
every gate input on its path held by ideal sources at the voltages of the zero-charge run at the
kick's time; the node's short-circuit noise current (through its holding source, read by a
noiseless CCVS) from 1 kHz to 10 GHz, fitted as Sw + Kf / f. Holding the inputs counts each
device in the node it drives only. The same DC points give each node's current per volt of pbias
and of vctl: through the ISF, the stage's delay per volt of pbias (the bias noise's path) and of
vctl (with pbias following vctl through the replica, checked against K_line: kline_isf_ps_per_v). The bias block's pbias noise (the line's
pbias gates as its load) and the pump's output current noise with UP and DN both on at the lock
vctl (its own bias block as iref) come from .noise as well.

Figures (name = value, every one an estimate or its input):
  rj_rms_ps                   the total, 10 kHz to 600 MHz (ESTIMATE; the row reads it at ss)
  rj_<group>_ps, share_<group>_pct   line (eight stages and D_in), tapbuf, bias, pump, outpath
  band, icp, vctl_v, g_loop, cf_pf, q_ua, t_on_ps   the lock point, the loop gain a cycle and its inputs
  kline_ps_per_v, kline_isf_ps_per_v, kline_isf_err_pct   K_line on the chain, and through the ISF and
                              the node currents (a check of the ISF's scale: over 20 % off stops the bench)
  stage_sigma_fs, tapbuf_sigma_fs, out_set_sigma_fs, out_reset_sigma_fs   white jitter an edge
  kpbias_ps_per_v             a stage's delay per volt of pbias; d8_chain_ps the kicked chain's 8 x S1
  isf_linearity_pct           largest |Gamma(-q) / Gamma(+q) - 1| over the repeated kicks (over 30 % stops)
The phase noise by group (dBc/Hz) goes to $SIGNOFF_DIR/noise.csv, each node's Gamma and noise
to isf.csv. Exits non-zero when a simulation fails or a figure cannot be measured.

Run size, by count: about 8 to 12 chain runs for the lock point, one pump run of five pairs, the
line's kicked pair of 30 reference cycles at 2 ps steps and the output path's of 19 at 2 ps, each
pair on two cores, and four .noise decks; the kicked pairs are most of the core.
"""

import concurrent.futures
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from cieda import budget, ctrlbits, linechar, measure, modelfit, pumppoint, spice  # noqa: E402
from cieda.spice import SpiceError  # noqa: E402

FREF = 1.2e9
T = 1 / FREF
BAND_LOW, BAND_HIGH = 10e3, 600e6     # the specification's integration band
LOCK_TOL = 0.003                      # 8d within this share of T at the lock point
LOCK_RUNS = 4                         # secant runs at most
KICK = 1e-12                          # a kick's triangle, base
Q_LINE = 0.025e-15                    # C: about 1 ps of shift on the starved nodes (Gamma up to 44 ps/fC);
                                      # 0.05 fC moved them by up to 2.2 ps and +q and -q differed by 9 %
Q_OUT = 0.05e-15                      # C: the output path's nodes, up to 1.4 ps of shift at ss
WARM = 2                              # line: reference cycles before the first kick
TSTEP_LINE = "2p"                     # the line's kicked runs: tap edges within 0.01 ps of 1 ps steps
                                      # (a kick-free chain at ss, both steps)
TSTEP_OUT = "2p"                      # the output path: each kick against its zero-charge twin at the same
                                      # steps; 1 ps cost twice the core (115 s a run at ss)
FRAC = 0.05                           # a transition runs from 95 % to 5 % of the swing
EXTEND = (0.75, 0.25)                 # kicks start this share of the transition before it and end this
                                      # share after: a charge put on a node its weakened driver is about to
                                      # release still counts (Gamma at the 95 % point was near its peak on
                                      # m and n1, ss), and the next gate may still be switching after 5 %
READ_EARLY = 5e-12                    # a read edge is looked for from this before the kicked node's crossing
LINE_NODES = [                        # (name, node, direction on the rising tap edge, read at, kicks)
    ("m", "xs1.m", "fall", "n2", 8),
    ("n1", "n1", "rise", "n2", 8),
    ("tb_y", "xtb1.y", "fall", "t1", 5),
    ("tb_t", "t1", "rise", "t1", 5),
]
LINE_HELD = ["n0", "xs1.m", "n1", "xtb1.y", "t1"]
LINE_LINEAR = ["m", "n1"]             # kicked again at -q at their middle offset
OUT_EDGE = 25e-12                     # ideal taps, 20-80 % (the outpath bench's)
OUT_TSTART = 100e-12
OUT_ARM = 1.3                         # arm's crossing, reference cycles after tstart (the outpath bench's)
OUT_FIRST = 3                         # first kicked cycle: the first toggle is on tap 0 of cycle 2
DQ = 30e-12                           # ideal c2q's edges after taps 1, 3, 5, 7 (combiner B's delay, 27 to 35 ps)
CLOAD = 10e-15
OUT_KICKS = 4                         # kicks a node and path (5, with 9 and 6 on the line, moved rj by 0.002 ps, ss)
OUT_NODES = ["ib", "t", "qb", "q", "out", "outb", "xor", "bufm", "clk"]
OUT_LINEAR = ["qb", "xor"]
NOISE_DEC = 5                         # .noise points a decade, 1 kHz to 10 GHz
DELTA_V = 1e-3                        # V: pbias and vctl steps of the sensitivities
KLINE_TOL = 0.2                       # K_line through the ISF against the chain's, at most
LINEARITY_MAX = 0.3                   # |Gamma(-q) / Gamma(+q) - 1|, at most


def log(text):
    print(f"budget: {text}", file=sys.stderr, flush=True)


def fail(text):
    raise SpiceError(text)


# ---------------------------------------------------------------- operating point

def lock_point(header, netlist, folder, vdd, pbias, vlo, vhi):
    """(band, vctl, K_line in s/V) at 8d = T: every band at the window's edges until one is too slow
    at its top; the bands whose log-linear margin estimate lies within cieda.linechar.REFINE of the
    best refined (refine_band), and of those the one whose lock point has the most margin (the line
    bench's rule)."""
    step = modelfit.Step("lock", log)
    edges, candidates = {}, {}
    guess = modelfit.GUESS_FIRST
    for band in range(linechar.BANDS):
        d_lo = modelfit.chain_point(header, netlist, folder, band, vlo, guess, vdd, pbias, step, log)
        d_hi = modelfit.chain_point(header, netlist, folder, band, vhi, d_lo / 2, vdd, pbias, step, log)
        edges[band] = (d_lo, d_hi)
        lo8, hi8 = 8 * d_lo, 8 * d_hi
        if hi8 <= T <= lo8:
            v_est = vlo + np.log(lo8 / T) / np.log(lo8 / hi8) * (vhi - vlo)
            candidates[band] = (v_est, min(v_est - vlo, vhi - v_est))
        if hi8 > T:
            break  # this band and every slower one are too slow at the window's top
        guess = d_lo * 1.5
    if not candidates:
        fail(f"no band gives 8d = {T * 1e12:.1f} ps inside the window {vlo:.3f} .. {vhi:.3f} V")
    top = max(m for _, m in candidates.values())
    best = None
    for band, (v_est, margin) in sorted(candidates.items()):
        if margin < top - linechar.REFINE:
            continue
        v_lock, kline = refine_band(header, netlist, folder, vdd, pbias, band, v_est, edges[band], vlo, vhi, step)
        margin = min(v_lock - vlo, vhi - v_lock)
        log(f"band {band}: 8d = T at vctl {v_lock:.4f} V (margin {margin * 1e3:.0f} mV), K_line {kline * 1e12:.0f} ps/V")
        if best is None or margin > best[3]:
            best = (band, v_lock, kline, margin)
    step.done(f"band {best[0]} at vctl {best[1]:.4f} V, the most margin")
    return best[:3]


def refine_band(header, netlist, folder, vdd, pbias, band, v, edge, vlo, vhi, step):
    """(vctl, K_line) where band's 8d = T: secants in ln 8d on the chain until a point lies within
    LOCK_TOL of T, then the points' fit (cieda.linechar.crossing, as the line bench reads them)."""
    points = {vlo: edge[0], vhi: edge[1]}
    for _ in range(LOCK_RUNS):
        near = min(points, key=lambda x: abs(x - v))
        points[v] = modelfit.chain_point(header, netlist, folder, band, v, points[near], vdd, pbias, step, log)
        if abs(8 * points[v] / T - 1) < LOCK_TOL:
            break
        vs = np.array(sorted(points))
        ln8 = np.log(8 * np.array([points[x] for x in vs]))
        k = int(np.clip(np.searchsorted(-ln8, -np.log(T)), 1, len(vs) - 1))  # ln 8d falls with vctl
        a, b = vs[k - 1], vs[k]
        v = float(a + (np.log(T) - ln8[k - 1]) * (b - a) / (ln8[k] - ln8[k - 1]))
    else:
        fail(f"band {band}: 8d did not reach T within {100 * LOCK_TOL:g} % in {LOCK_RUNS} runs")
    vs = np.array(sorted(points))
    found = linechar.crossing(vs, 8 * np.array([points[x] for x in vs]), T)
    if found is None:
        fail(f"band {band}: the measured points do not bracket 8d = T")
    if not found[1] < 0:
        fail(f"band {band}: K_line at the lock point is {found[1] * 1e12:.0f} ps/V; 8d must fall as vctl rises")
    return found


def loop_gain(header, netlist, folder, vdd, v_lock, code, kline, vlo, vhi):
    """(G, q in A, t_on in s, C_F in F) at the lock vctl: the pump's charge per second of error at its
    code (cieda.pumppoint: pairs at 0, +e, -e, 0 after a settling pair, as cieda.modelfit, and the
    same linearity as the fit asks), the UP and DN overlap at zero error (the pump's on-time a
    cycle), and C_F from cieda.modelfit's filter run."""
    point = pumppoint.run(header, netlist, folder, vctl=v_lock, code=code, note=log)
    if point.bend > modelfit.LINEARITY:
        fail(f"the pump's net charge departs from its line by {100 * point.bend:.1f} % of the charge at the largest "
             f"error (> {100 * modelfit.LINEARITY:.0f} %)")
    spice.run_dc(modelfit.cap_deck(header, netlist, (vlo + vhi) / 2), folder, "cap", note=log)
    w = spice.read_wrdata(Path(folder) / "cap.txt", ["ia", "ib"])
    c_f = modelfit.capacitance(w["time"], w["ia"])
    q = point.q
    g = q * abs(kline) / c_f
    log(f"loop: q {q * 1e6:.2f} uA at code {code}, reset overlap {point.trst * 1e12:.1f} ps, C_F {c_f * 1e12:.4f} pF, "
        f"G = q |K_line| / C_F = {g:.4f}")
    return g, q, point.trst, c_f


# ---------------------------------------------------------------- kicks

def kick_pwl(times, charge):
    """A PWL current of triangles of base KICK centred at times, each carrying charge (0 keeps the
    breakpoints: the zero-charge run's source)."""
    peak = 2 * charge / KICK
    points = [(0.0, 0.0)]
    for t in sorted(times):
        points += [(t - KICK / 2, 0.0), (t, peak), (t + KICK / 2, 0.0)]
    return "pwl(" + " ".join(f"{t * 1e12:.4f}p {i:.6g}" for t, i in points) + ")"


def safe(node):
    return node.replace(".", "_")


def kick_sources(plan, scale):
    """Current sources into each kicked node: plan {node: [(time, charge)]}, charges times scale."""
    lines = []
    for node, kicks in plan.items():
        for sign in (1, -1):
            times = [t for t, q in kicks if np.sign(q) == sign]
            if times:
                charge = scale * abs(kicks[0][1]) * sign
                lines.append(f"Ik_{safe(node)}_{'p' if sign > 0 else 'n'} 0 {node} {kick_pwl(times, charge)}")
    return lines


def run_pair(make, folder, name):
    """The kicked deck and its zero-charge twin, side by side (two cores)."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        jobs = [pool.submit(spice.run_dc, make(scale, f"{name}_{tag}"), folder, f"{name}_{tag}", 30, log)
                for scale, tag in ((1.0, "kick"), (0.0, "zero"))]
        for job in jobs:
            job.result()


def transition(t, v, vdd, direction, after, within):
    """(start, middle, end) of a node's transition in direction after `after`: the vdd/2 crossing
    and the FRAC and 1 - FRAC crossings around it."""
    mid = measure.crossings(t, v, vdd / 2, direction)
    mid = mid[(mid > after) & (mid < after + within)]
    if mid.size == 0:
        fail(f"no {direction} crossing within {within * 1e12:.0f} ps after {after * 1e9:.4f} ns")
    m = mid[0]
    first, last = ((1 - FRAC) * vdd, FRAC * vdd) if direction == "fall" else (FRAC * vdd, (1 - FRAC) * vdd)
    before = (t <= m)
    if direction == "fall":
        a = t[before & (v >= first)]
        b = t[(t >= m) & (v <= last)]
    else:
        a = t[before & (v <= first)]
        b = t[(t >= m) & (v >= last)]
    if a.size == 0 or b.size == 0:
        fail(f"the transition at {m * 1e9:.4f} ns does not reach {FRAC:.0%} of the swing on both sides")
    return float(a[-1]), float(m), float(b[0])


def kick_times(a, b, count):
    """count kick times across a transition from a to b, widened by EXTEND."""
    return np.linspace(a - EXTEND[0] * (b - a), b + EXTEND[1] * (b - a), count)


def isf(kick_w, zero_w, vdd, kicks, read, span):
    """Gamma (s/C) and tau (s, from the node's own crossing in the zero run) of each kick (t_kick, q,
    t_mid): the shift of `read`'s rise in the kicked edge's cycle, kicked run against the zero run."""
    kr = measure.crossings(kick_w["time"], kick_w[read], vdd / 2, "rise")
    zr = measure.crossings(zero_w["time"], zero_w[read], vdd / 2, "rise")
    out = []
    for t_kick, q, t_mid in kicks:
        # the read edge of the kicked edge's own cycle: the first rise after the node's own crossing
        # (less READ_EARLY: a node read at itself crosses with the kick's shift)
        a = kr[(kr > t_mid - READ_EARLY) & (kr < t_mid + span)]
        b = zr[(zr > t_mid - READ_EARLY) & (zr < t_mid + span)]
        if a.size == 0 or b.size == 0:
            fail(f"no rise of {read} within {span * 1e12:.0f} ps after the crossing at {t_mid * 1e9:.4f} ns")
        out.append((t_kick - t_mid, (a[0] - b[0]) / q, t_kick, q))
    return out


# ---------------------------------------------------------------- the line

def transient(tstop, tmax, name, probes, uic=False):
    """A kicked deck's closing lines: the transient at steps of at most tmax, its probes to NAME.txt."""
    return [".options method=trap", ".control", f"tran 0.1p {tstop:.6g} 0 {tmax}" + (" uic" if uic else ""),
            f"wrdata {name}.txt " + " ".join(f"v({p})" for p in probes), ".endc", ".end"]


def line_deck(header, netlist, band, vctl, pbias_v, vdd, tstop, kicks, scale, name, probes):
    bits = linechar.band_bits(band)
    e = linechar.EDGE
    lines = [
        "* budget: the line's edge sensitivity, D_in, S1 (kicked), S2, tap 1's buffer",
        modelfit.includes(header, netlist).rstrip(),
        linechar.CONSUMER.rstrip(),
        "Vdd vdd 0 {vdd}",
        f"Vctl vctl 0 {vctl:.6f}",
        f"Vpb pbias 0 {pbias_v:.6f} ; the bias block's pbias at this vctl, ideal: its noise is its own source",
        *[f"Vb{k} b{k} 0 {{{bits[k]}*vdd}}" for k in range(3)],
        f"Vsrc refsrc 0 pulse({{vdd}} 0 {e:.4g} {e:.4g} {e:.4g} {T / 2 - e:.6g} {T:.6g})",
        spice.reference_driver("refsrc", "ref").rstrip(),
        "xdin ref n0 vctl pbias b0 b1 b2 vdd 0 dl_stage",
        "xs1 n0 n1 vctl pbias b0 b1 b2 vdd 0 dl_stage",
        "xs2 n1 n2 vctl pbias b0 b1 b2 vdd 0 dl_stage",
        "xtb1 n1 t1 vdd 0 tapbuf",
        *[f"xc1_{k} t1 vdd 0 ln_cons" for k in range(3)],
        "* n0's tap buffer, as sinv input devices: S1's input edge as in the line",
        "Nl0p l0 n0 vdd vdd pmos_lvt l=20n nfin=1 m=36 ; the buffer's 36 1-fin P inputs",
        "Nl0n l0 n0 0 0 nmos_lvt l=20n nfin=1 m=36 ; the buffer's 36 1-fin N inputs",
        "Cl0 l0 0 {cwire}",
        "* n2's loads: S3's input and tap 2's buffer, as sinv input devices (dline's tap 9 stand-in)",
        "Nl2ap l2a n2 vdd vdd pmos_lvt l=20n nfin=1 m=18 ; S3's 18 1-fin P input switches",
        "Nl2an l2a n2 0 0 nmos_lvt l=20n nfin=1 m=18 ; S3's 18 1-fin N input switches",
        "Nl2bp l2b n2 vdd vdd pmos_lvt l=20n nfin=1 m=36 ; tap 2's buffer, P inputs",
        "Nl2bn l2b n2 0 0 nmos_lvt l=20n nfin=1 m=36 ; tap 2's buffer, N inputs",
        "Cl2a l2a 0 {cwire}",
        "Cl2b l2b 0 {cwire}",
        linechar.bank_ic(["xdin", "xs1", "xs2"], band, vdd),
        *kick_sources(kicks, scale),
        *transient(tstop, TSTEP_LINE, name, probes),
    ]
    return "\n".join(lines) + "\n"


LINE_PROBES = ["n0", "xs1.m", "n1", "xtb1.y", "t1", "n2"]


def line_isf(header, netlist, folder, vdd, band, vctl, pbias_v):
    """{node: [(tau, Gamma, t_kick, q)]}, the zero run's waveforms, and the chain's stage delay."""
    # plan: three kick-free cycles, the transitions in the last
    tplan = T / 2 + 3 * T
    name = "line_plan"
    spice.run_dc(line_deck(header, netlist, band, vctl, pbias_v, vdd, tplan, {}, 0.0, name, LINE_PROBES), folder, name,
                 note=log)
    w = spice.read_wrdata(Path(folder) / f"{name}.txt", LINE_PROBES)
    r0 = measure.crossings(w["time"], w["n0"], vdd / 2, "rise")
    if r0.size < 3:
        fail(f"the line's plan run shows {r0.size} rises of tap 0, not 3")
    ref = r0[-1]
    offsets = {}
    for label, node, direction, _, count in LINE_NODES:
        a, m, b = transition(w["time"], w[node], vdd, direction, ref, T / 2)
        offsets[label] = (kick_times(a, b, count) - ref, m - ref)
    n1 = measure.crossings(w["time"], w["n1"], vdd / 2, "rise")
    d_stage = float(n1[n1 > ref][0] - ref)
    # kicks: one a reference cycle from cycle WARM on
    slots = [(label, k, 1.0) for label, _, _, _, count in LINE_NODES for k in range(count)]
    for label in LINE_LINEAR:
        count = dict((x[0], x[4]) for x in LINE_NODES)[label]
        slots.append((label, count // 2, -1.0))
    t_r0 = r0[0]
    cycles = WARM + len(slots)
    tstop = t_r0 + (cycles - 1) * T + 4 * d_stage
    plan, meta = {}, {}
    for c, (label, k, sign) in enumerate(slots, start=WARM):
        node = dict((x[0], x[1]) for x in LINE_NODES)[label]
        t_kick = t_r0 + c * T + offsets[label][0][k]
        plan.setdefault(node, []).append((t_kick, sign * Q_LINE))
        meta.setdefault(label, []).append((c, t_kick, sign * Q_LINE))
    log(f"line kicks: {len(slots)} over {cycles} reference cycles ({tstop * 1e9:.1f} ns at {TSTEP_LINE} steps)")
    start = time.time()
    run_pair(lambda scale, nm: line_deck(header, netlist, band, vctl, pbias_v, vdd, tstop, plan, scale, nm, LINE_PROBES),
             folder, "line_isf")
    log(f"line kicked and zero-charge runs: {time.time() - start:.0f} s of wall time")
    kw = spice.read_wrdata(Path(folder) / "line_isf_kick.txt", LINE_PROBES)
    zw = spice.read_wrdata(Path(folder) / "line_isf_zero.txt", LINE_PROBES)
    result = {}
    for label, node, direction, read, _ in LINE_NODES:
        kicks = []
        for c, t_kick, q in meta[label]:
            cycle_ref = measure.crossings(zw["time"], zw["n0"], vdd / 2, "rise")
            cycle_ref = cycle_ref[np.argmin(np.abs(cycle_ref - (t_r0 + c * T)))]
            _, t_mid, _ = transition(zw["time"], zw[node], vdd, direction, cycle_ref, T / 2)
            kicks.append((t_kick, q, t_mid))
        result[label] = isf(kw, zw, vdd, kicks, read, T / 2)
    r0z = measure.crossings(zw["time"], zw["n0"], vdd / 2, "rise")
    r1z = measure.crossings(zw["time"], zw["n1"], vdd / 2, "rise")
    d_last = float(r1z[r1z > r0z[-2]][0] - r0z[-2])
    return result, zw, d_last


def linearity(result, labels):
    """Largest |Gamma(-q) / Gamma(+q) - 1| over the repeated kicks (matched by tau within 0.3 ps)."""
    worst = 0.0
    for label in labels:
        pos = [(tau, g) for tau, g, _, q in result[label] if q > 0]
        for tau, g, _, q in result[label]:
            if q < 0:
                tau_p, g_p = min(pos, key=lambda x: abs(x[0] - tau))
                if abs(tau_p - tau) > 0.3e-12:
                    fail(f"{label}: the -q kick at {tau * 1e12:.2f} ps has no +q kick within 0.3 ps")
                log(f"linearity of {label}: Gamma {g_p * 1e-3:.3f} ps/fC at +q, {g * 1e-3:.3f} at -q "
                    f"(tau {tau * 1e12:.2f} ps)")
                worst = max(worst, abs(g / g_p - 1))
    return worst


def positive(result, label):
    """A node's (+q) kicks as arrays (tau, Gamma, t_kick), sorted by tau."""
    rows = sorted((tau, g, t) for tau, g, t, q in result[label] if q > 0)
    return np.array([r[0] for r in rows]), np.array([r[1] for r in rows]), np.array([r[2] for r in rows])


# ---------------------------------------------------------------- noise at the bias points

def noise_deck(header, netlist, body, held, sensed, points, name, sens_sources=()):
    """A deck holding `held` nodes (and the sensed ones) at each point's voltages: for each point
    (node, {node: volts}) one .noise of the sensed node's short-circuit current (nz_<name>_<k>.txt),
    then its current at the point and with each of sens_sources stepped by DELTA_V (printed)."""
    lines = ["* budget: short-circuit noise currents at the cycle's bias points (.noise, no KLU)",
             modelfit.includes(header, netlist).rstrip(), *body]
    for node in held:
        lines.append(f"Vh_{safe(node)} {node} 0 0")
    for node in sensed:
        lines += [f"Hs_{safe(node)} s_{safe(node)} 0 Vh_{safe(node)} 1",
                  f"Ii_{safe(node)} 0 {node} dc 0 ac 1"]
    # noopiter: every op by gmin stepping; the direct Newton once settled a held stage on a point of
    # no meaning (2^59 A through pbias at ss, pbias +1 mV: failure note tapbuf-n36-band-plan)
    lines += [".options klu=0 noopiter", ".control"]
    for k, (node, volts) in enumerate(points):
        lines += [f"alter @vh_{safe(n).lower()}[dc] = {volts[n]:.6f}" for n in held]
        lines += [f"noise v(s_{safe(node)}) ii_{safe(node)} dec {NOISE_DEC} 1k 10g",
                  f"wrdata nz_{name}_{k}.txt noise{2 * k + 1}.onoise_spectrum"]
    for k, (node, volts) in enumerate(points):
        if not sens_sources:
            break
        lines += [f"alter @vh_{safe(n).lower()}[dc] = {volts[n]:.6f}" for n in held]
        lines += ["op", f"let c{k}_0 = i(vh_{safe(node)})", f"print c{k}_0"]
        for j, (source, value) in enumerate(sens_sources):
            lines += [f"alter @{source}[dc] = {value + DELTA_V:.6f}", "op", f"let c{k}_{j + 1} = i(vh_{safe(node)})",
                      f"print c{k}_{j + 1}", f"alter @{source}[dc] = {value:.6f}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_noise(folder, name, count):
    """[(Sw, Kf)] of each point's spectrum."""
    out = []
    for k in range(count):
        path = Path(folder) / f"nz_{name}_{k}.txt"
        if not path.is_file():
            fail(f"{path.name} was not written: the noise analysis {k} of {name} failed")
        data = np.loadtxt(path, ndmin=2)
        if data.shape[0] < 20:
            fail(f"{path.name} holds {data.shape[0]} frequencies, not the {7 * NOISE_DEC + 1} asked")
        out.append(budget.fit_noise(data[:, 0], data[:, 1]))
    return out


def voltages(w, nodes, t):
    return {n: float(np.interp(t, w["time"], w[n])) for n in nodes}


def line_noise(header, netlist, folder, vdd, band, vctl, pbias_v, result, zw):
    """{label: (tau, Gamma, Sw, Kf)} and {label: (dI/dpbias, dI/dvctl) arrays} for the line's nodes."""
    bits = linechar.band_bits(band)
    body = ["Vdd vdd 0 {vdd}", f"Vctl vctl 0 {vctl:.6f}", f"Vpb pbias 0 {pbias_v:.6f}",
            *[f"Vb{k} b{k} 0 {{{bits[k]}*vdd}}" for k in range(3)],
            "xs1 n0 n1 vctl pbias b0 b1 b2 vdd 0 dl_stage", "xtb1 n1 t1 vdd 0 tapbuf",
            *[f"xc1_{k} t1 vdd 0 ln_cons" for k in range(3)], linechar.CONSUMER.rstrip()]
    points, where = [], []
    for label, node, _, _, _ in LINE_NODES:
        tau, gamma, tk = positive(result, label)
        for k in range(tau.size):
            points.append((node, voltages(zw, LINE_HELD, tk[k])))
            where.append(label)
    sensed = [x[1] for x in LINE_NODES]
    log_text = spice.run(noise_deck(header, netlist, body, LINE_HELD, sensed, points, "line",
                                    sens_sources=(("vpb", pbias_v), ("vctl", vctl))), folder, "line_noise")
    fits = read_noise(folder, "line", len(points))
    found = spice.measures(log_text)
    out, sens = {}, {}
    for label, _, _, _, _ in LINE_NODES:
        tau, gamma, _ = positive(result, label)
        idx = [k for k, x in enumerate(where) if x == label]
        out[label] = (tau, gamma, np.array([fits[k][0] for k in idx]), np.array([fits[k][1] for k in idx]))
        try:
            base = np.array([found[f"c{k}_0"] for k in idx])
            sens[label] = ((np.array([found[f"c{k}_1"] for k in idx]) - base) / DELTA_V,
                           (np.array([found[f"c{k}_2"] for k in idx]) - base) / DELTA_V)
        except KeyError as missing:
            fail(f"the line's noise deck printed no {missing}: see line_noise.log")
    return out, sens


# ---------------------------------------------------------------- the output path

OUT_PROBES = ["tp0", "tp2", "tp4", "tp6", "c2q", "c2qb",
              *[f"xea.{n}{k}" for n in ("ib", "t", "c", "d") for k in range(4)],
              "xea.q", "xea.qb", "xea.en", "xea.enn", "c2i", "c2ib", "x4", "xob.m", "clk4x"]
OUT_HELD = [p for p in OUT_PROBES if p not in ("tp0", "tp2", "tp4", "tp6", "c2q", "c2qb")]


def out_node(label, j):
    """The node of a class on edge j's path, and its direction (set path for even j)."""
    set_edge = j % 2 == 0
    table = {
        "ib": (f"xea.ib{j}", "fall"), "t": (f"xea.t{j}", "rise"),
        "qb": ("xea.qb", "fall" if set_edge else "rise"), "q": ("xea.q", "rise" if set_edge else "fall"),
        "out": ("c2i", "rise" if set_edge else "fall"), "outb": ("c2ib", "fall" if set_edge else "rise"),
        "xor": ("x4", "rise"), "bufm": ("xob.m", "fall"), "clk": ("clk4x", "rise"),
    }
    return table[label]


def tap_time(k, n):
    return OUT_TSTART + n * T + k * T / 8


def out_deck(header, netlist, tstop, kicks, scale, name, probes):
    tr = OUT_EDGE / 0.6
    taps = [f"Vt{k} tp{k} 0 pulse(0 {{vdd}} {tap_time(k, 0) - tr / 2:.6g} {tr:.6g} {tr:.6g} {T / 2 - tr:.6g} {T:.6g})"
            for k in (0, 2, 4, 6)]
    tq = 15e-12
    first = tap_time(1, 0) + DQ - tq / 2
    lines = [
        "* budget: the output path's edge sensitivity, combiner A on ideal taps, c2q ideal, XOR, buffer",
        modelfit.includes(header, netlist).rstrip(),
        "Vdd vdd 0 {vdd}",
        *taps,
        f"Vq c2q 0 pulse(0 {{vdd}} {first:.6g} {tq:.6g} {tq:.6g} {T / 4 - tq:.6g} {T / 2:.6g})",
        f"Vqb c2qb 0 pulse({{vdd}} 0 {first:.6g} {tq:.6g} {tq:.6g} {T / 4 - tq:.6g} {T / 2:.6g})",
        f"Varm arm 0 pwl(0 0 {OUT_TSTART + OUT_ARM * T - 10e-12:.6g} 0 {OUT_TSTART + OUT_ARM * T + 10e-12:.6g} {{vdd}})",
        "xea tp0 tp2 tp4 tp6 arm c2i c2ib vdd 0 ecomb",
        "xxor c2i c2ib c2q c2qb x4 vdd 0 xor2s",
        "xob x4 clk4x vdd 0 obuf",
        f"Cload clk4x 0 {CLOAD:.6g}",
        *kick_sources(kicks, scale),
        *transient(tstop, TSTEP_OUT, name, probes, uic=True),
    ]
    return "\n".join(lines) + "\n"


def out_isf(header, netlist, folder, vdd):
    """{(path, label): [(tau, Gamma, t_kick, q)]} and the zero run's waveforms."""
    name = "out_plan"
    tplan = tap_time(0, OUT_FIRST + 1)
    spice.run(out_deck(header, netlist, tplan, {}, 0.0, name, OUT_PROBES), folder, name)
    w = spice.read_wrdata(Path(folder) / f"{name}.txt", OUT_PROBES)
    offsets = {}
    for j in (0, 1):
        path = "set" if j == 0 else "reset"
        ref = tap_time(2 * j, OUT_FIRST)
        for label in OUT_NODES:
            node, direction = out_node(label, j)
            a, _, b = transition(w["time"], w[node], vdd, direction, ref, T / 8)
            offsets[(path, label)] = kick_times(a, b, OUT_KICKS) - ref
    slots = {"set": [], "reset": []}
    for path in slots:
        slots[path] = [(label, k, 1.0) for label in OUT_NODES for k in range(OUT_KICKS)]
        slots[path] += [(label, OUT_KICKS // 2, -1.0) for label in OUT_LINEAR]
    per_cycle = max(len(s) for s in slots.values())
    cycles = int(np.ceil(per_cycle / 2))  # two edges of each path a cycle
    plan, meta = {}, {}
    for path, j_list in (("set", (0, 2)), ("reset", (1, 3))):
        for n, (label, k, sign) in enumerate(slots[path]):
            c = OUT_FIRST + n // 2
            j = j_list[n % 2]
            node, direction = out_node(label, j)
            t_kick = tap_time(2 * j, c) + offsets[(path, label)][k]
            q = sign * Q_OUT
            plan.setdefault(node, []).append((t_kick, q))
            meta.setdefault((path, label), []).append((j, c, t_kick, q, node, direction))
    tstop = tap_time(0, OUT_FIRST + cycles)
    log(f"output path kicks: {sum(len(s) for s in slots.values())} over {cycles} reference cycles "
        f"({tstop * 1e9:.1f} ns at {TSTEP_OUT} steps)")
    start = time.time()
    run_pair(lambda scale, nm: out_deck(header, netlist, tstop, plan, scale, nm, OUT_PROBES), folder, "out_isf")
    log(f"output path kicked and zero-charge runs: {time.time() - start:.0f} s of wall time")
    kw = spice.read_wrdata(Path(folder) / "out_isf_kick.txt", OUT_PROBES)
    zw = spice.read_wrdata(Path(folder) / "out_isf_zero.txt", OUT_PROBES)
    result = {}
    for key, rows in meta.items():
        kicks = []
        for j, c, t_kick, q, node, direction in rows:
            _, t_mid, _ = transition(zw["time"], zw[node], vdd, direction, tap_time(2 * j, c), T / 8)
            kicks.append((t_kick, q, t_mid))
        result[key] = isf(kw, zw, vdd, kicks, "clk4x", T / 8)
    return result, zw, meta


def out_noise(header, netlist, folder, result, zw, meta):
    """{(path, label): (tau, Gamma, Sw, Kf)} for the output path's nodes."""
    body = ["Vdd vdd 0 {vdd}", "Vt0 tp0 0 0", "Vt2 tp2 0 0", "Vt4 tp4 0 0", "Vt6 tp6 0 0", "Vq c2q 0 0",
            "Vqb c2qb 0 0", "Varm arm 0 {vdd}",
            "xea tp0 tp2 tp4 tp6 arm c2i c2ib vdd 0 ecomb", "xxor c2i c2ib c2q c2qb x4 vdd 0 xor2s",
            "xob x4 clk4x vdd 0 obuf"]
    inputs = {"tp0": "vt0", "tp2": "vt2", "tp4": "vt4", "tp6": "vt6", "c2q": "vq", "c2qb": "vqb"}
    points, where = [], []
    for key, rows in meta.items():
        by_time = {t: (node,) for _, _, t, q, node, _ in rows if q > 0}
        tau, gamma, tk = positive(result, key)
        for t in tk:
            points.append((by_time[t][0], voltages(zw, OUT_PROBES, t)))
            where.append(key)
    sensed = sorted({p[0] for p in points})
    deck = noise_deck(header, netlist, body, OUT_HELD, sensed, points, "out")
    # the ideal inputs at each point: altered before each analysis, as the held nodes
    text = []
    k = 0
    for line in deck.split("\n"):
        if line.startswith("noise "):
            text += [f"alter @{src}[dc] = {points[k][1][node]:.6f}" for node, src in inputs.items()]
            k += 1
        text.append(line)
    spice.run("\n".join(text), folder, "out_noise")
    fits = read_noise(folder, "out", len(points))
    out = {}
    for key in meta:
        tau, gamma, _ = positive(result, key)
        idx = [k for k, x in enumerate(where) if x == key]
        out[key] = (tau, gamma, np.array([fits[k][0] for k in idx]), np.array([fits[k][1] for k in idx]))
    return out


# ---------------------------------------------------------------- pump and bias

def noise_table(folder, name):
    path = Path(folder) / f"{name}.txt"
    if not path.is_file():
        fail(f"{path.name} was not written")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[0] < 20 or np.any(data[:, 1] < 0):
        fail(f"{path.name}: no usable noise spectrum")
    return data[:, 0], data[:, 1] ** 2


def pump_noise(header, netlist, folder, v_lock, code):
    """(f, S one-sided A^2/Hz): the pump's output current noise, UP and DN on, vctl held at the lock."""
    i1, i0 = ctrlbits.code_rails(code)
    deck = "\n".join([
        "* budget: the pump's output current noise with UP and DN both on (the reset overlap), vctl held",
        modelfit.includes(header, netlist).rstrip(),
        "Vdd vdd 0 {vdd}",
        f"Vh vctl 0 {v_lock:.6f}",
        "Hs s 0 Vh 1",
        "Ii 0 vctl dc 0 ac 1",
        f"xcp vdd 0 vdd 0 0 {i1} {i0} iref 0 vctl vdd 0 cpump",
        "xbias vctl pbias iref vdd 0 bias",
        ".options klu=0",
        ".control",
        f"noise v(s) ii dec {NOISE_DEC} 1k 10g",
        "wrdata nz_pump.txt noise1.onoise_spectrum",
        "op",
        "print i(vh)",
        ".endc",
        ".end",
        "",
    ])
    spice.run(deck, folder, "pump_noise")
    return noise_table(folder, "nz_pump")


def bias_noise(header, netlist, folder, v_lock):
    """(f, S one-sided V^2/Hz) of pbias from the bias block at the lock vctl, loaded by the line's
    pbias legs (ten stages of six 1-fin 40 nm PMOS gates, as one 60-fin device)."""
    deck = "\n".join([
        "* budget: pbias's noise voltage from the bias block at the lock vctl",
        modelfit.includes(header, netlist).rstrip(),
        "Vdd vdd 0 {vdd}",
        f"Vctl vctl 0 {v_lock:.6f} ac 1",
        "Vir ir 0 {vdd-0.35} ; the pump's PMOS diode holds iref near vdd - 0.35 V (cieda.linechar)",
        "xbias vctl pbias ir vdd 0 bias",
        "Npl vdd pbias vdd vdd pmos_lvt l=40n nfin=60 ; the line's pbias legs' gates",
        ".options klu=0",
        ".control",
        f"noise v(pbias) vctl dec {NOISE_DEC} 1k 10g",
        "wrdata nz_bias.txt noise1.onoise_spectrum",
        ".endc",
        ".end",
        "",
    ])
    spice.run(deck, folder, "bias_noise")
    return noise_table(folder, "nz_bias")


def table_psd(f, s):
    """A one-sided PSD function from a table, log-log interpolated, flat beyond its ends."""
    lf, ls = np.log(f), np.log(np.maximum(s, 1e-300))
    return lambda x: np.exp(np.interp(np.log(np.asarray(x, float)), lf, ls))


# ---------------------------------------------------------------- the budget

def node_sums(nodes):
    """(sigma^2, F) of an edge from a set of nodes {label: (tau, Gamma, Sw, Kf)}: the white
    variances add, the flicker coefficients add (uncorrelated nodes)."""
    white = sum(budget.isf_white_variance(tau, g, sw) for tau, g, sw, _ in nodes.values())
    flick = sum(budget.isf_flicker_coefficient(tau, g, kf) for tau, g, _, kf in nodes.values())
    return white, flick


def main():
    header, netlist, folder = spice.environment()
    corner = spice.corner() or "?"
    vdd = spice.param("vdd")
    text = netlist.read_text().lower()
    cells = ("dl_stage", "tapbuf", "bias", "cpump", "lpf", "pfd", "ecomb", "xor2s", "obuf")
    missing = [c for c in cells if f".subckt {c} " not in text]
    if missing:
        fail(f"the netlist holds no {', '.join(missing)}: list them in the budget bench's cells")
    wall = time.time()
    log(f"corner {corner}: random jitter of the 4x clock at 4.8 GHz from 1.2 GHz, {BAND_LOW:g} to {BAND_HIGH:g} Hz, "
        "an ESTIMATE from device noise and simulated sensitivities; the reference is taken as ideal")

    vlo, vhi = linechar.window(header, netlist, folder)
    pbias = linechar.bias_table(header, netlist, folder, vdd)
    band, v_lock, kline = lock_point(header, netlist, folder, vdd, pbias, vlo, vhi)
    code = ctrlbits.icp_table()[band]
    pbias_v = float(np.interp(v_lock, *pbias))
    g, q, t_on, c_f = loop_gain(header, netlist, folder, vdd, v_lock, code, kline, vlo, vhi)
    budget.check_gain(g)

    line, zw_line, d_chain = line_isf(header, netlist, folder, vdd, band, v_lock, pbias_v)
    lin = linearity(line, LINE_LINEAR)
    nodes_line, sens = line_noise(header, netlist, folder, vdd, band, v_lock, pbias_v, line, zw_line)
    out, zw_out, meta = out_isf(header, netlist, folder, vdd)
    lin = max(lin, linearity({k: v for k, v in out.items()}, [("set", x) for x in OUT_LINEAR]))
    nodes_out = out_noise(header, netlist, folder, out, zw_out, meta)
    f_pump, s_pump = pump_noise(header, netlist, folder, v_lock, code)
    f_bias, s_bias = bias_noise(header, netlist, folder, v_lock)

    # ---- per-edge sources ----
    stage = node_sums({k: nodes_line[k] for k in ("m", "n1")})
    tapbuf = node_sums({k: nodes_line[k] for k in ("tb_y", "tb_t")})
    out_set = node_sums({k[1]: v for k, v in nodes_out.items() if k[0] == "set"})
    out_reset = node_sums({k[1]: v for k, v in nodes_out.items() if k[0] == "reset"})

    def through_isf(label, column):
        tau, gamma, _, _ = nodes_line[label]
        return float(np.trapezoid(gamma * sens[label][column], tau))

    k_pb = through_isf("m", 0) + through_isf("n1", 0)      # s/V: a stage's rising-edge delay per volt of pbias
    k_vc = through_isf("m", 1) + through_isf("n1", 1)      # s/V: per volt of vctl, pbias held
    # the line's own K_line moves pbias with vctl through the bias replica: 8 (k_vc + k_pb dpbias/dvctl)
    dpb = float(np.interp(v_lock, pbias[0], np.gradient(pbias[1], pbias[0])))
    kline_isf = 8 * (k_vc + k_pb * dpb)
    kline_err = kline_isf / kline - 1
    log(f"K_line through the ISF: 8 ({k_vc * 1e12:.1f} + {k_pb * 1e12:.1f} x {dpb:.3f}) = {kline_isf * 1e12:.0f} ps/V "
        f"against the chain's {kline * 1e12:.0f} ps/V ({100 * kline_err:+.1f} %)")

    sources = budget.line_sources(stage[0], tapbuf[0], flicker_stage=stage[1], flicker_buffer=tapbuf[1], f_ref=FREF)
    s_bias_fn = table_psd(f_bias, s_bias)
    sources["bias"] = (lambda nu: budget.sampled_psd(nu, FREF, lambda f: (8 * k_pb) ** 2 * s_bias_fn(f),
                                                     window=budget.average_window(T)),
                       budget.bias_injection())
    s_pump_fn = table_psd(f_pump, s_pump)
    k_u = abs(kline) / c_f  # s of 8d per C into vctl
    sources["pump"] = (lambda nu: budget.sampled_psd(nu, FREF, lambda f: k_u ** 2 * s_pump_fn(f),
                                                     window=budget.integral_window(t_on)),
                       budget.pump_injection())
    for j in range(budget.EDGES):
        sigma2 = out_set[0] if j % 2 == 0 else out_reset[0]
        sources[f"out_edge{j}"] = ((lambda s2: lambda nu: budget.white_psd(nu, s2))(sigma2), budget.output_injection(j))
    f_out = max(out_set[1], out_reset[1])
    sources["out_flicker"] = (lambda nu: budget.flicker_psd(nu, FREF, f_out), budget.output_injection())

    f = budget.offsets(BAND_LOW, BAND_HIGH)
    ell = budget.phase_noise(f, FREF, g, sources)
    names = {"line": ["stage", "d_in"], "tapbuf": ["tapbuf"], "bias": ["bias"], "pump": ["pump"], "outpath": ["out_"]}
    grouped = budget.groups(ell, names)
    total = sum(grouped.values())
    rj = budget.rj_rms(f, total, FREF)
    rj_group = {name: budget.rj_rms(f, value, FREF) for name, value in grouped.items()}

    # ---- records ----
    rows = ["# budget bench, corner " + corner + ": phase noise L(f) of the 4x clock (dBc/Hz) by group, an ESTIMATE",
            "f_hz," + ",".join(grouped) + ",total"]
    for k in range(0, f.size, 4):
        rows.append(f"{f[k]:.6g}," + ",".join(f"{10 * np.log10(max(v[k], 1e-300)):.3f}" for v in grouped.values())
                    + f",{10 * np.log10(total[k]):.3f}")
    (folder / "noise.csv").write_text("\n".join(rows) + "\n")
    rows = ["node,tau_ps,gamma_ps_per_fc,sw_a2_per_hz,kf_a2"]
    for label, (tau, gamma, sw, kf) in list(nodes_line.items()) + [("/".join(k), v) for k, v in nodes_out.items()]:
        rows += [f"{label},{a * 1e12:.3f},{b * 1e-3:.4f},{c:.4g},{d:.4g}" for a, b, c, d in zip(tau, gamma, sw, kf)]
    (folder / "isf.csv").write_text("\n".join(rows) + "\n")

    log(f"ESTIMATE at {corner}: rj {rj * 1e12:.3f} ps rms; " + ", ".join(
        f"{name} {v * 1e12:.3f} ps ({100 * (v / rj) ** 2:.1f} %)" for name, v in rj_group.items()))
    log(f"the bench took {time.time() - wall:.0f} s of wall time, {modelfit.core_seconds():.0f} s of core in ngspice")
    figures = {"rj_rms_ps": rj * 1e12}
    figures.update({f"rj_{name}_ps": v * 1e12 for name, v in rj_group.items()})
    figures.update({f"share_{name}_pct": 100 * (v / rj) ** 2 for name, v in rj_group.items()})
    figures.update({
        "band": band, "icp": code, "vctl_v": v_lock, "kline_ps_per_v": kline * 1e12,
        "kline_isf_ps_per_v": kline_isf * 1e12, "kline_isf_err_pct": 100 * kline_err, "kpbias_ps_per_v": k_pb * 1e12,
        "g_loop": g, "cf_pf": c_f * 1e12, "q_ua": q * 1e6, "t_on_ps": t_on * 1e12,
        "stage_sigma_fs": np.sqrt(stage[0]) * 1e15, "tapbuf_sigma_fs": np.sqrt(tapbuf[0]) * 1e15,
        "out_set_sigma_fs": np.sqrt(out_set[0]) * 1e15, "out_reset_sigma_fs": np.sqrt(out_reset[0]) * 1e15,
        "d8_chain_ps": 8 * d_chain * 1e12, "isf_linearity_pct": 100 * lin,
    })
    spice.figures(figures)
    if abs(kline_err) > KLINE_TOL:
        fail(f"K_line through the ISF and the node currents is {100 * kline_err:+.1f} % off the chain's: the "
             f"edge sensitivity is not to be trusted (more than {100 * KLINE_TOL:.0f} %)")
    if lin > LINEARITY_MAX:
        fail(f"Gamma at -q differs from Gamma at +q by {100 * lin:.0f} % (more than {100 * LINEARITY_MAX:.0f} %): "
             "the kicks are past linear")
    if abs(8 * d_chain / T - 1) > linechar.CHAIN_TOL:
        fail(f"the kicked chain's 8 x S1 is {8 * d_chain * 1e12:.1f} ps, off T by over {100 * linechar.CHAIN_TOL:.0f} %")


if __name__ == "__main__":
    try:
        main()
    except (SpiceError, budget.BudgetError, ValueError) as error:
        print(f"budget: error: {error}", file=sys.stderr)
        sys.exit(1)
