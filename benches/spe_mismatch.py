"""Static phase error under mismatch (signoff bench `spe_mismatch`; the architecture, Static phase
error under mismatch and Second cut; the design review R16, R26 to R28).

The untrimmed static phase error is the offset of tap 8 from the next tap 0 at which the pump's net
charge a cycle is zero. Mismatch moves it through the tap 0 and tap 8 buffers, the pfd's two paths
and the pump's UP/DN current ratio times the reset overlap. Every device instance of the pump
(cpump), its bias block (the unit-current chain), the pfd and the tap buffers of taps 0 and 8 gets
a threshold offset `delvtrand` drawn from N(0, 15 mV) (ASAP7 has no mismatch models), one draw a
device line in netlist order, 20 fixed seeds (1..20) of numpy's PCG64, each instance its own copy
of its subcircuits (cieda.spe.draw). A line written with m = N (N parallel devices on the same four
nodes) gets one draw of 15 mV / sqrt(N), the first-order equivalent of N draws (the architecture,
Second cut), not N separate devices: the deck keeps its size. The consumers' loads and the ideal
taps carry no draw.

Lock point (at 1.2 GHz at every corner, and at 600 MHz at CORNERS_600): the pump's window
(cieda.linechar.window), then the line bench's short chain (cieda.linechar.chain_deck at the step of
cieda.modelfit.chain_tmax) at the window's middle in bands 0 and 7, a band estimated from them and
its neighbour toward 8d = T: the band whose 8d at the middle lies nearest T (in ln), the band with
the most margin from the window's edges as the loop bench picks it, to first order; then a secant
in that band to |8d - T| < LOCK_TOL. The pump code is the logic's table code of that band
(cieda.ctrlbits.icp_table), the code the chip runs there (R18). The chain's last run at the lock
point gives the tap node's rise (S1's output, loaded as in the line), 20 to 80 %, which sets the
ideal taps' edges into the tap buffers, and the secant's last two runs K_line = d(8d)/d vctl.

Offset deck (one a seed): ideal tap nodes 0 and 8 (PWL with that edge) into two tap buffers, each
buffer's output loaded by the pfd's input and two consumer inv loads (three, as in dline); tap 4
ideal (15 ps edges) into ckm, which only retimes en; the pfd into cpump at the lock code, dnc and
vlo low, iref from the bias block (as in cieda_top), vctl held at the lock vctl by a source whose
current is integrated over each cycle (tap 0's edge -/+ T/2). en rises before tap 4's first rise
(cieda.modelfit.pump_plan's timing). Pair 0 settles from the DC point at c, the nominal offset, and
is not used (from the DC point it reads 1.5 ps of error off a settled pair at ss, the next pair
0.15 ps: the mirror gates settle over a few ns); pairs 1 and 2 put tap 8 at c - E and c + E, and a
seed's offset is the zero of the line through their charges (cieda.spe.zero_offset), its slope the
charge per ps of error; one that lies over 3 E from c is measured again about that estimate. The
nominal deck (no draws, pairs NOMINAL) checks the settling (pair 1 against pair 3, both at zero
error) and the charge's linearity over three errors. Largest step 2 ps (1 ps once a run stops
there). A seed whose charge does not rise with the error over c -/+ E (a dead zone on that die, or
a pump that does not follow its inputs) is measured again over c -/+ WIDE x E; where it does not
rise there either, the seed has no zero of net charge, no static phase error, and the row reads
NO_ZERO_PS. A deck whose operating point is not found runs again with the other sparse solver, then
from a ramped supply (cieda.modelfit.with_fallbacks).

Groups (GROUP_CORNERS): each seed again with only one group's devices drawn (GROUPS: the pump with
its bias block, the pfd, the tap buffers), the rest nominal; each group's sigma of offset about the
nominal offset is its contribution. A group's draws are not the same numbers as in the whole draw
(the generator runs over that group's devices alone).

Currents (DC): each seed's pump and bias block, UP steadily on and DN steadily on, at the lock vctl
and code (Iup/Idn and Icp = (Iup + Idn) / 2); and at the fitted model's G_max and G_min lock points
(cieda.modelfit.fit_into at the corner, cieda.loopgain.figures with the logic's table), where a
seed's G is the nominal G times its Icp over the nominal Icp (G = q(code) K_line / C_F, q in
proportion to Icp).

Accept margins (VWIN_CORNERS, to keep CI within its 150 core-minutes): the window comparators (vwin), every device drawn (the same seeds; their own copy
per seed), all 21 on the vwin bench's ramp of vctl (0 to vdd in 200 ns and back); as the vwin bench
reads them, vhi and vih where they first rise on the way up, vlo and vil on the way back;
accept_margin_lo = vil - vlo, accept_margin_hi = vhi - vih. A seed with a comparator that never
trips on the ramp has no accept window; it is counted in accept_seeds_stuck.

Figures (1.2 GHz: spe_*; 600 MHz: spe600_*):
  spe_max_ps        largest |offset| over the 20 seeds (the row; each seed's offset holds the nominal);
                    NO_ZERO_PS where a seed's charge does not rise with the error over -/+ WIDE x E
  spe_no_zero, spe_max_found_ps  the seeds without a zero of net charge, and the largest |offset| of the rest
  spe_rms_ps, spe_sigma_ps  rms of the seeds' offsets, and their standard deviation about their mean
  spe_nominal_ps    the offset without mismatch, signed (+: tap 8 late)
  spe_overlap_ps    the reset overlap at zero error, nominal (UP and DN at the pump's input, vdd/2)
  spe_ratio_sigma_pct, spe_ratio_min, spe_ratio_max, spe_ratio_nominal  Iup/Idn over the seeds (DC)
  spe_icp_ua, spe_icp_sigma_pct  the nominal Icp at the lock code, and its spread over the seeds
  spe_aC_per_ps     the nominal charge a ps of error
  spe_band, spe_code, spe_vctl_lock_v, spe_tap_rise_ps, spe_k_line_ps_per_v  the lock point
  group_<g>_sigma_ps, group_<g>_max_ps  (GROUP_CORNERS) each group alone: sigma and largest move
  group_ratio  (GROUP_CORNERS) spe_sigma_ps over the groups' root-sum-square
  group600_buffers_sigma_ps, group600_buffers_max_ps  (CORNERS_600) the tap buffers alone at 600 MHz
  g<max|min>_nominal, _band, _vctl_v, _icp_ua, _icp_min_ratio, _icp_max_ratio, _icp_sigma_pct,
  _seeds_min, _seeds_max   G and Icp over the seeds at the fitted G_max and G_min lock points; a seed's
                    G is the nominal's times its Icp ratio there and its gain_pfd ratio
  gain_pfd_min_ratio, gain_pfd_max_ratio, gain_pfd_sigma_pct  each seed's charge a ps of error over its
                    Icp at the 1.2 GHz lock point, against the nominal's
  accept_margin_<lo|hi>_nominal_mv, accept_margin_<lo|hi>_worst_mv, accept_seeds_stuck
  devices, instances  devices drawn a seed (an m = N line counts N) and the device lines drawn
  ngspice_core_s    the bench's ngspice core time

Exits non-zero when a simulation fails, a pulse is missing or a charge record is unusable.
"""

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from cieda import ctrlbits, linechar, loopgain, modelfit, spe, spice  # noqa: E402

SIGMA = 0.015  # V, threshold offset per device instance (the specification)
SEEDS = range(1, 21)
E = 4e-12  # s, tap 8 at c -/+ E in the pairs
RETRY = 3  # a seed's offset over RETRY x E from the pairs' centre is measured again about it
LOCK_TOL = 0.005  # |8d / T - 1| accepted for the lock point: 4 ps of 833, a few mV of vctl
LOCK_RUNS = 5  # secant runs at most
GUESS_BAND0 = 150e-12  # band 0's stage delay at the window's middle, first guess (s)
TMAX = "2p"  # offset decks' largest step (cieda.modelfit.TMAX_PUMP), 1 ps where 2 stops
STEP = [TMAX]  # the step the next offset run starts at: 1 ps once a run has stopped at TMAX
NOMINAL = (0.0, 0.0, -E, 0.0, E)  # nominal deck's errors: pair 0 settles, pair 1 against pair 3
SETTLE_TOL = 0.25e-12  # s: pair 1, after one settling pair, within this of pair 3 (as error)
BLOCKS = ("tapbuf", "pfd", "cpump", "bias", "vwin")
GROUPS = {  # the groups drawn alone at GROUP_CORNERS: each the subcircuits whose devices are drawn
    "pump": ("spe_core", "cpump", "bias", "inv", "nand2", "nor2"),
    "pfd": ("spe_core", "pfd", "inv", "dffr"),
    "buffers": ("spe_core", "tapbuf"),
}
GROUP_CORNERS = ("tt",)
CORNERS_600 = ("tt", "ss")  # the 600 MHz lock point's project row
VWIN_CORNERS = ("tt", "ss")  # the accept margins over the seeds (about 1.5 minutes of core a corner)
WIDE = 5  # a seed whose charge does not rise over c -/+ E is measured again over c -/+ WIDE x E
NO_ZERO_PS = 999.0  # the offset counted for a seed whose charge does not rise even there (spe_no_zero)
VWIN_RAMP = "200n"  # vctl 0 to vdd and back at 3.5 mV/ns, the vwin bench's ramp
PROBE_BIAS = 10e-6  # A through each ideal driver of the offset deck besides its load (only i(Vc) is read)
VWIN_TMAX = "0.2n"  # largest step: 0.7 mV of ramp


def note(message):
    print(f"spe_mismatch: {message}", file=sys.stderr, flush=True)


def fail(message):
    note(message)
    raise SystemExit(1)


def core_seconds():
    times = os.times()
    return times.children_user + times.children_system


# ---- the block under draws, and the decks ----

CORE = """* the mismatched blocks: tap buffers of taps 0 and 8, the pfd, the pump and its bias block
.subckt spe_core n0 n8 t4 en i1 i0 vctl vdd vss
xtb0 n0 t0 vdd vss tapbuf
xtb8 n8 t8 vdd vss tapbuf
xl0a t0 vdd vss spe_load
xl0b t0 vdd vss spe_load
xl8a t8 vdd vss spe_load
xl8b t8 vdd vss spe_load
xpfd t0 t8 t4 en up upb dn dnb vdd vss pfd
xcp up upb dn dnb vss i1 i0 iref vss vctl vdd vss cpump
xb vctl pb iref vdd vss bias
.ends spe_core
"""

LOAD = """* one consumer load of a tap buffer: an inv input (2 N + 2 P fins), its output with the wire load
.subckt spe_load a vdd vss
Nlp y a vdd vdd pmos_lvt l=20n nfin=2
Nln y a vss vss nmos_lvt l=20n nfin=2
Cy y vss {cwire}
.ends spe_load
"""


def code_nodes(code):
    return ("vdd" if code & 2 else "0"), ("vdd" if code & 1 else "0")


def offset_deck(header, netlist, cells, top, v_lock, code, plan, edge, waves=False):
    """A seed's offset deck; its tran line names {TMAX}."""
    i1, i0 = code_nodes(code)
    pwl = modelfit.clock_pwl
    lines = [
        "* spe_mismatch: ideal tap nodes 0 and 8 through the tap buffers, pfd and pump, vctl held",
        modelfit.includes(header, netlist).rstrip(),
        f'.include "{cells}"',
        LOAD,
        f".param vlock={v_lock:.6f}",
        "Vdd vdd 0 {vdd}",
        f"Vn0 n0 0 {pwl(plan['r0'], plan['f0'], plan['t_end'], edge)}",
        f"Vn8 n8 0 {pwl(plan['r8'], plan['f8'], plan['t_end'], edge)}",
        f"Vt4 t4 0 {pwl(plan['r4'], plan['f4'], plan['t_end'], modelfit.EDGE_PUMP)}",
        "Ven en 0 pwl(0 0 20p 0 40p {vdd})",
        # each ideal driver also carries a fixed current, so no driver's current is ever small: a source's
        # current converges within abstol (1 pA) plus reltol of itself, and the tap buffers' m = 36 input
        # lines round their gate currents to about 36 x 6e-14 A, so seeds stopped at once, "timestep too
        # small", with either solver (failure notes tapbuf-n36-band-plan, pump-third-cut-transients)
        *[f"Ik{node} {node} 0 {PROBE_BIAS:g}" for node in ("n0", "n8", "t4", "en")],
        f"xcore n0 n8 t4 en {i1} {i0} vc vdd 0 {top}",
        "Vc vc 0 {vlock}",
        "* KLU: SPARSE failed the operating point of the pfd and pump at ff_cold (cieda.modelfit)",
        ".options method=trap klu",
        ".control",
        f"tran 0.5p {plan['t_end'] * 1e12:.3f}p 0 {{TMAX}}",
        "wrdata q.txt i(Vc)" + (" v(xcore.up) v(xcore.dn)" if waves else ""),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def charges(folder, plan, waves=False):
    """Net charge into vctl over each pair (C), and the waveform when asked."""
    names = ["i"] + (["up", "dn"] if waves else [])
    w = spice.read_wrdata(Path(folder) / "q.txt", names)
    # i(Vc) flows into the held source's + node from vctl: the pump's charge into vctl
    half = plan["period"] / 2
    q = [modelfit.integral(w["time"], w["i"], r0 - half, r0 + half) for r0 in plan["r0"]]
    return np.array(q), w


def overlap(w, plan, vdd):
    """UP and DN overlap (s) at the nominal run's settled zero-error pair."""
    from cieda import measure

    t = w["time"]
    ur, uf = measure.crossings(t, w["up"], vdd / 2, "rise"), measure.crossings(t, w["up"], vdd / 2, "fall")
    dr, df = measure.crossings(t, w["dn"], vdd / 2, "rise"), measure.crossings(t, w["dn"], vdd / 2, "fall")
    widths, period = [], plan["period"]
    for k, (r0, e) in enumerate(zip(plan["r0"], plan["errors"])):
        if k != 3:
            continue
        u = modelfit.edge_near(ur, r0 + period / 8, period / 4)
        d = modelfit.edge_near(dr, r0 + period / 8, period / 4)
        if u is None or d is None:
            fail(f"the nominal run's pair {k} has no single UP or DN pulse")
        ue, de = uf[uf > u], df[df > d]
        if ue.size == 0 or de.size == 0:
            fail(f"the nominal run's pair {k}: UP or DN never fell")
        widths.append(min(ue[0], de[0]) - max(u, d))
    return float(np.mean(widths))


# ---- the lock point ----

def chain(header, netlist, folder, vdd, pbias, band, vctl, d_guess, runs):
    """(S1's delay, the tap node's 20-80 % rise) on the line bench's short chain, as
    cieda.modelfit.chain_point (rerun while the delay is off its guess by over GUESS_TOL)."""
    for attempt in range(3):
        half = linechar.HALF * d_guess
        tstop = half + linechar.EDGE + modelfit.CHAIN_SLACK[0] * d_guess + modelfit.CHAIN_SLACK[1]

        def make(shift):
            deck = linechar.chain_deck(header, netlist, band, vctl, half, tstop, vdd, pbias, shift)
            if deck.count(".endc") != 1:
                raise spice.SpiceError("the chain deck has no single .endc: cieda.linechar's decks changed")
            return deck.replace(".endc", "wrdata tapnode.txt v(n1)\n.endc")

        name = f"chain_b{band}_v{vctl * 1000:.0f}_{attempt}"
        modelfit.run_stepped(make, folder, name, modelfit.chain_tmax(d_guess), note)
        runs.append(tstop)
        delay = linechar.tap_delay(Path(folder) / "chain.txt", "t1", vdd, half)
        if delay is None:
            note(f"band {band} vctl {vctl:.3f}: no rise through tap 1; again with twice the time")
            d_guess *= 2
            continue
        if abs(delay - d_guess) <= linechar.GUESS_TOL * delay:
            w = spice.read_wrdata(Path(folder) / "tapnode.txt", ["n1"])
            after = w["time"] > half
            return delay, spe.rise_time(w["time"][after], w["n1"][after], vdd)
        d_guess = delay
    fail(f"band {band} at vctl {vctl:.3f} V: no steady rise through the chain in three runs")


def lock(header, netlist, folder, vdd, T):
    """(band, vctl, tap node rise, K_line) of the lock point of reference period T (see the docstring);
    K_line = d(8d)/d vctl (s/V) from the secant's last two runs."""
    runs = []
    vlo, vhi = linechar.window(header, netlist, folder)
    pbias = linechar.bias_table(header, netlist, folder, vdd)
    mid = (vlo + vhi) / 2
    at_mid = {0: chain(header, netlist, folder, vdd, pbias, 0, mid, GUESS_BAND0, runs)}
    at_mid[7] = chain(header, netlist, folder, vdd, pbias, 7, mid, 2.5 * at_mid[0][0], runs)
    step = (at_mid[7][0] - at_mid[0][0]) / 7
    if not step > 0:
        fail("band 7 is not slower than band 0 at the window's middle")
    guess = int(np.clip(np.round((T / 8 - at_mid[0][0]) / step), 0, 7))
    for _ in range(3):  # the band and its neighbour toward T, by measurement
        if guess not in at_mid:
            at_mid[guess] = chain(header, netlist, folder, vdd, pbias, guess, mid, at_mid[0][0] + guess * step, runs)
        side = guess + (1 if 8 * at_mid[guess][0] < T else -1)
        if 0 <= side <= 7 and side not in at_mid:
            at_mid[side] = chain(header, netlist, folder, vdd, pbias, side, mid, at_mid[0][0] + side * step, runs)
        best = min(at_mid, key=lambda b: abs(np.log(8 * at_mid[b][0] / T)))
        if best == guess:
            break
        guess = best
    band = best
    vs, ds, rise = [mid], [at_mid[band][0]], at_mid[band][1]
    v_next = mid + (0.03 if 8 * ds[0] > T else -0.03)  # slower than T: raise vctl
    for _ in range(LOCK_RUNS):
        if abs(8 * ds[-1] / T - 1) < LOCK_TOL:
            break
        if not vlo <= v_next <= vhi:
            fail(f"band {band}: the lock search left the window ({v_next:.3f} V outside {vlo:.3f}..{vhi:.3f} V)")
        d, rise = chain(header, netlist, folder, vdd, pbias, band, v_next, ds[-1], runs)
        vs.append(v_next)
        ds.append(d)
        if ds[-1] == ds[-2]:
            fail(f"band {band}: the stage delay does not move with vctl")
        v_next = vs[-1] + (T / 8 - ds[-1]) * (vs[-1] - vs[-2]) / (ds[-1] - ds[-2])
    else:
        if abs(8 * ds[-1] / T - 1) >= LOCK_TOL:
            fail(f"band {band}: no lock point in {LOCK_RUNS} runs (8d {8 * ds[-1] * 1e12:.1f} ps)")
    if len(vs) < 2:
        d, _ = chain(header, netlist, folder, vdd, pbias, band, vs[-1] + 0.01, ds[-1], runs)
        vs.append(vs[-1] + 0.01)
        ds.append(d)
        vs, ds = vs[::-1], ds[::-1]  # the lock point last
    k_line = 8 * (ds[-1] - ds[-2]) / (vs[-1] - vs[-2])
    note(f"{1e-9 / T:.1f} GHz: window {vlo:.3f}..{vhi:.3f} V; 8d at its middle: "
         + ", ".join(f"band {b} {8 * at_mid[b][0] * 1e12:.0f} ps" for b in sorted(at_mid))
         + f"; lock in band {band} at {vs[-1]:.4f} V (8d {8 * ds[-1] * 1e12:.1f} ps), {len(runs)} chain runs; K_line {k_line * 1e12:.0f} ps/V")
    return band, vs[-1], rise, k_line


def offset_run(header, netlist, folder, library, seed, errors, tag, point, waves=False, only=None):
    """One offset deck: (plan, charges a pair, waveform, Draw) of seed (None: no draws) at errors, at
    point (its period, lock vctl, code and tap edge), the devices of `only`'s subcircuits drawn
    (every one where None)."""
    drawn = spe.draw(library, "spe_core", seed, SIGMA, only=only, split=False)
    cells = Path(folder) / f"cells_{tag}.sp"
    cells.write_text(drawn.text)
    plan = modelfit.pump_plan(errors, period=point["period"])
    deck = offset_deck(header, netlist, cells, drawn.top, point["vctl"], point["code"], plan, point["edge"], waves)

    def at_1p(text, name):
        return modelfit.run_own(text, folder, name, "1p", "1p", note, other=False)

    def tried(text, name):
        # once a run stops with "timestep too small" at TMAX (most do at ff_cold), the rest start at
        # 1 ps: a run that stops so has spent most of its core before it stops
        if STEP[0] != "1p":
            try:
                return modelfit.run_own(text, folder, name, STEP[0], STEP[0], note, other=False)
            except spice.SpiceError as error:
                if "timestep too small" not in str(error).lower() or "operating point" in str(error).lower():
                    raise
                note(f"{name}: timestep too small at a {STEP[0]} step; this and the later runs at 1p")
                STEP[0] = "1p"
        try:
            return at_1p(text, name)
        except spice.SpiceError as error:
            # a drawn seed that stops at t = 0 under KLU runs through with the other solver (seed 12 at
            # 600 MHz, tt, with the line's second cut); the solver moves no result
            if "timestep too small" not in str(error).lower():
                raise
            note(f"{name}: timestep too small at 1p; once more with the other sparse solver as {name}_solver")
        try:
            return at_1p(spice.other_solver(text), f"{name}_solver")
        except spice.SpiceError as error:
            # with the pfd's second cut, seeds at ff and ff_cold stop at t = 0 with both solvers, from an
            # operating point the transient cannot leave; the state after a ramped supply runs through
            if "timestep too small" not in str(error).lower():
                raise
        return modelfit.ramped_start(at_1p, text, name, note, why="its transient stopped at once with either sparse solver")

    # ff_cold: the other solver, then a ramped start (design failure notes spe-ff-cold-operating-point, gain-pump-op-n6)
    modelfit.with_fallbacks(tried, deck, tag, note)
    q, w = charges(folder, plan, waves)
    return plan, q, w, drawn


def seed_offset(run, seed, center, label):
    """(offset, slope, Draw, tag) of one seed: pairs at center -/+ E, again about the estimate where
    it lies over RETRY x E from center."""
    for attempt in range(2):
        tag = f"{label}_seed{seed}_{attempt}"
        plan, q, _, drawn = run(seed, (center, center - E, center + E), tag)
        try:
            offset, slope, _ = spe.zero_offset(plan["errors"][1:], q[1:])
        except spe.SpeError as error:
            # no rise of charge with the error over -/+ E: a dead zone, or a pump that does not
            # follow its inputs; measured again over -/+ WIDE x E, and counted without a zero if not there
            note(f"seed {seed}: {error}; again over -/+ {WIDE * E * 1e12:.0f} ps")
            tag = f"{label}_seed{seed}_wide"
            plan, q, _, drawn = run(seed, (center, center - WIDE * E, center + WIDE * E), tag)
            try:
                offset, slope, _ = spe.zero_offset(plan["errors"][1:], q[1:])
            except spe.SpeError as error:
                note(f"seed {seed}: {error} over -/+ {WIDE * E * 1e12:.0f} ps: no zero of net charge; counted as "
                     f"{NO_ZERO_PS:.0f} ps (spe_no_zero)")
                return None, None, drawn, tag
            return offset, slope, drawn, tag
        if abs(offset - center) <= RETRY * E:
            return offset, slope, drawn, tag
        center = offset
    note(f"seed {seed}: the offset {offset * 1e12:+.2f} ps lies over {RETRY * E * 1e12:.0f} ps from the second run's centre; "
         "linear extrapolation kept")
    return offset, slope, drawn, tag


def icp_deck(header, netlist, cells, pumps, v, code):
    """One operating point: each seed's pump and bias block (pumps: {seed: (pump copy, bias copy)}),
    UP steadily on and DN steadily on, at vctl v and code."""
    i1, i0 = code_nodes(code)
    lines = [
        "* spe_mismatch: each seed's pump at DC, UP alone and DN alone, vctl held",
        modelfit.includes(header, netlist).rstrip(),
        *[f'.include "{path}"' for path in cells],
        f".param vlock={v:.6f}",
        "Vdd vdd 0 {vdd}",
        "Vc vc 0 {vlock}",
    ]
    prints = []
    for seed, (pump, bias) in pumps.items():
        for way, ins in (("u", "vdd 0 0 vdd"), ("d", "0 vdd vdd 0")):
            tag = f"{way}{seed}"
            lines += [f"Va{tag} vc c{tag} 0",
                      f"xp{tag} {ins} 0 {i1} {i0} ir{tag} 0 c{tag} vdd 0 {pump}",
                      f"xb{tag} c{tag} pb{tag} ir{tag} vdd 0 {bias}"]
            prints.append(f"i{tag}")
    lines += [".options klu", ".control", "op"]
    lines += [f"let iu{s} = -i(Vau{s})" for s in pumps] + [f"let id{s} = i(Vad{s})" for s in pumps]
    for k in range(0, len(prints), 8):
        lines.append("print " + " ".join(prints[k:k + 8]))
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def currents(header, netlist, folder, cells, pumps, v, code, name):
    """{seed: (Iup, Idn)} at vctl v and code, from icp_deck's operating point."""
    log = spice.run_dc(icp_deck(header, netlist, cells, pumps, v, code), folder, name, note=note)
    found = spice.measures(log)
    out = {}
    for seed in pumps:
        iu, idn = found.get(f"iu{seed}"), found.get(f"id{seed}")
        if iu is None or idn is None or not (iu > 0 and idn > 0):
            fail(f"{name}: the DC run gave no positive UP and DN current for seed {seed} ({iu}, {idn})")
        out[seed] = (iu, idn)
    return out


def vwin_deck(header, netlist, cells, copies):
    """Each seed's window comparators (copies: {seed: name}) on the vwin bench's ramp of vctl, 0 to
    vdd in VWIN_RAMP and back (a DC sweep stalls where a comparator's hysteresis latches)."""
    lines = [
        "* spe_mismatch: each seed's window comparators on a slow ramp of vctl, up and back",
        modelfit.includes(header, netlist).rstrip(),
        f'.include "{cells}"',
        f".param tramp={VWIN_RAMP}",
        "Vdd vdd 0 {vdd}",
        "Vc vc 0 pwl(0 0 {tramp} {vdd} {2*tramp} 0)",
    ]
    outs = []
    for seed, name in copies.items():
        lines.append(f"xw{seed} vc hi{seed} lo{seed} ih{seed} il{seed} vdd 0 {name}")
        outs += [f"v(hi{seed})", f"v(lo{seed})", f"v(ih{seed})", f"v(il{seed})"]
    lines += [".options method=trap klu", ".control", f"tran {VWIN_TMAX} {2 * spice.number(VWIN_RAMP) * 1e9:.1f}n 0 {VWIN_TMAX}",
              f"wrdata vwin.txt v(vc) {' '.join(outs)}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def vwin_margins(header, netlist, folder, library, vdd):
    """({seed: (accept margin low, high)} (V), {seed: comparators that never trip}) with every device
    of the window comparators drawn, seed 0 nominal: as the vwin bench reads them, the vctl at
    which vhi and vih first rise on the ramp up, and vlo and vil first rise on the way back. A seed
    whose comparator never trips on the ramp has no margins; it is listed apart."""
    copies, texts = {}, []
    for seed in [0, *SEEDS]:
        drawn = spe.draw(library, "vwin", seed or None, SIGMA, suffix=f"w{seed}", split=False)
        copies[seed] = drawn.top
        texts.append(drawn.text)
    cells = Path(folder) / "cells_vwin.sp"
    cells.write_text("".join(texts))
    modelfit.with_fallbacks(lambda text, name: spice.run(text, folder, name), vwin_deck(header, netlist, cells, copies),
                            "vwin", note)
    names = [f"{k}{s}" for s in copies for k in ("hi", "lo", "ih", "il")]
    w = spice.read_wrdata(Path(folder) / "vwin.txt", ["vc", *names])
    t, vc = w["time"], w["vc"]
    top = int(np.argmax(vc))
    trips = {}
    for name in names:
        y = w[name]
        # vhi, vih on the way up; vlo, vil on the way back (the vwin bench's rise=1 of each)
        part = slice(0, top + 1) if name.startswith(("hi", "ih")) else slice(top, None)
        yy, vv = y[part], vc[part]
        rising = np.where((yy[:-1] < vdd / 2) & (yy[1:] >= vdd / 2))[0]
        if rising.size:
            k = rising[0]
            trips[name] = float(vv[k] + (vdd / 2 - yy[k]) * (vv[k + 1] - vv[k]) / (yy[k + 1] - yy[k]))
    out, stuck = {}, {}
    for seed in copies:
        need = [f"hi{seed}", f"ih{seed}", f"lo{seed}", f"il{seed}"]
        missing = [n.rstrip("0123456789") for n in need if n not in trips]
        if missing and seed == 0:
            fail(f"the nominal comparators {', '.join(missing)} never rose through vdd/2 on the ramp")
        if missing:  # a comparator that never trips on the ramp: that seed's window is lost
            stuck[seed] = missing
            continue
        vhi, vih, vlo, vil = (trips[k] for k in need)
        out[seed] = (vil - vlo, vhi - vih)
    return out, stuck


def measure(ctx, fref, label):
    """The lock point of reference fref, its nominal offset and the 20 seeds' offsets and currents."""
    header, netlist, folder, library, vdd, table = ctx
    T = 1 / fref
    band, v_lock, rise, k_line = lock(header, netlist, folder, vdd, T)
    code = table[band]
    point = dict(period=T, vctl=v_lock, code=code, edge=rise / 0.6)  # the PWL's 0-100 % edge for that 20-80 % rise
    note(f"{label}: band {band}, pump code {code} (the logic's table), vctl {v_lock:.4f} V, "
         f"tap node rise {rise * 1e12:.1f} ps (20-80 %)")

    def run(seed, errors, tag, waves=False, only=None):
        return offset_run(header, netlist, folder, library, seed, errors, tag, point, waves, only)

    plan, q, w, drawn = run(None, NOMINAL, f"{label}_nominal", waves=True)
    c_nom, slope, nonlin = spe.zero_offset(plan["errors"][2:], q[2:])
    settle = abs(q[1] - q[3]) / slope
    if settle > SETTLE_TOL:
        fail(f"{label}: the nominal run's pair 1 reads {settle * 1e12:.3f} ps of error off pair 3 (> {SETTLE_TOL * 1e12:.2f} ps): "
             "one settling pair is not enough")
    t_ovl = overlap(w, plan, vdd)
    note(f"{label} nominal: offset {c_nom * 1e12:+.3f} ps, {slope * 1e6:.1f} aC a ps of error, nonlinearity {100 * nonlin:.2f} %, "
         f"pair 1 {settle * 1e12:.3f} ps off pair 3, overlap {t_ovl * 1e12:.1f} ps; {drawn.devices} devices drawn a seed "
         f"as {drawn.instances} instances (an m = N instance one draw of 15 mV / sqrt(N))")
    offsets, slopes, pumps, cells = {}, {}, {}, []
    for seed in SEEDS:
        offset, sl, drawn, tag = seed_offset(run, seed, c_nom, label)
        offsets[seed], slopes[seed] = offset, sl
        suffix = drawn.top.removeprefix("spe_core_")
        pumps[seed] = (f"cpump_{suffix}_xcp", f"bias_{suffix}_xb")
        cells.append(Path(folder) / f"cells_{tag}.sp")
        if offset is not None:
            note(f"{label} seed {seed:2d}: offset {offset * 1e12:+7.2f} ps, {sl * 1e6:.1f} aC a ps")
    cells.append(Path(folder) / f"cells_{label}_nominal.sp")
    pumps[0] = ("cpump_nom_xcp", "bias_nom_xb")
    amps = currents(header, netlist, folder, cells, pumps, v_lock, code, f"{label}_ratio")
    return dict(band=band, code=code, vctl=v_lock, rise=rise, k_line=k_line, c_nom=c_nom, slope=slope, overlap=t_ovl,
                offsets=offsets, slopes=slopes, amps=amps, pumps=pumps, cells=cells, run=run, devices=drawn.devices,
                instances=drawn.instances)


def group_offsets(m, only, label):
    """(offsets off the nominal's, seeds without a zero) of the seeds with only the devices of the
    subcircuits in `only` drawn, at measure()'s lock point m."""
    x, no_zero = [], 0
    for seed in SEEDS:
        offset, _, _, _ = seed_offset(lambda s, e, t: m["run"](s, e, t, only=only), seed, m["c_nom"], label)
        if offset is None:
            no_zero += 1
        else:
            x.append(offset - m["c_nom"])
    return np.array(x), no_zero


def offset_figures(m, prefix):
    found = [v for v in m["offsets"].values() if v is not None]
    no_zero = len(m["offsets"]) - len(found)
    if not found:
        fail(f"{prefix}: no seed has a zero of net charge")
    x = np.array(found)
    ratio = np.array([m["amps"][s][0] / m["amps"][s][1] for s in SEEDS])
    icp = np.array([sum(m["amps"][s]) / 2 for s in SEEDS])
    icp0 = sum(m["amps"][0]) / 2
    for s in SEEDS:
        note(f"{prefix} seed {s:2d}: Iup/Idn {ratio[s - 1]:.3f}, Icp {icp[s - 1] * 1e6:.2f} uA")
    return {
        f"{prefix}max_ps": NO_ZERO_PS if no_zero else float(np.max(np.abs(x)) * 1e12),
        f"{prefix}no_zero": no_zero,
        f"{prefix}max_found_ps": float(np.max(np.abs(x)) * 1e12),
        f"{prefix}rms_ps": float(np.sqrt(np.mean(x ** 2)) * 1e12),
        f"{prefix}sigma_ps": float(np.std(x) * 1e12),
        f"{prefix}nominal_ps": m["c_nom"] * 1e12,
        f"{prefix}overlap_ps": m["overlap"] * 1e12,
        f"{prefix}ratio_sigma_pct": float(100 * np.std(ratio)),
        f"{prefix}ratio_min": float(np.min(ratio)),
        f"{prefix}ratio_max": float(np.max(ratio)),
        f"{prefix}ratio_nominal": m["amps"][0][0] / m["amps"][0][1],
        f"{prefix}icp_ua": icp0 * 1e6,
        f"{prefix}icp_sigma_pct": float(100 * np.std(icp / icp0)),
        f"{prefix}aC_per_ps": m["slope"] * 1e6,
        f"{prefix}band": m["band"],
        f"{prefix}code": m["code"],
        f"{prefix}vctl_lock_v": m["vctl"],
        f"{prefix}tap_rise_ps": m["rise"] * 1e12,
        f"{prefix}k_line_ps_per_v": m["k_line"] * 1e12,
    }


def main():
    header, netlist, folder = spice.environment()
    folder = Path(folder)
    vdd = spice.param("vdd")
    corner = spice.corner() or "?"
    library = spe.subcircuits(netlist.read_text())
    library.update(spe.subcircuits(CORE))
    missing = [name for name in BLOCKS if name not in library]
    if missing:
        fail(f"no subcircuit {', '.join(missing)} in the netlist")
    core0 = core_seconds()
    table = ctrlbits.icp_table()
    ctx = (header, netlist, folder, library, vdd, table)
    out = {}

    # 1.2 GHz, every corner: the row
    m12 = measure(ctx, 1.2e9, "f1200")
    fig = offset_figures(m12, "spe_")
    out.update(fig)
    out["devices"] = m12["devices"]
    out["instances"] = m12["instances"]

    # the groups alone (tt): each seed drawn on one group's devices, the rest nominal
    if corner in GROUP_CORNERS:
        for group, only in GROUPS.items():
            x, no_zero = group_offsets(m12, only, f"g{group}")
            if no_zero:
                out[f"group_{group}_no_zero"] = no_zero
            out[f"group_{group}_sigma_ps"] = float(np.std(x) * 1e12)
            out[f"group_{group}_max_ps"] = float(np.max(np.abs(x)) * 1e12)
            note(f"group {group} alone (devices of {', '.join(sorted(only))}): sigma {np.std(x) * 1e12:.2f} ps, "
                 f"largest move {np.max(np.abs(x)) * 1e12:.2f} ps off the nominal offset")
        # all drawn together against the groups' root-sum-square: over 1 where the worst seeds' charge
        # per ps collapsed with their pump current (1.4 in the first cut; the architecture, Third cut)
        rss = float(np.sqrt(sum(out[f"group_{group}_sigma_ps"] ** 2 for group in GROUPS)))
        out["group_ratio"] = out["spe_sigma_ps"] / rss
        note(f"all drawn together: sigma {out['spe_sigma_ps']:.2f} ps, {out['group_ratio']:.2f} times the groups' "
             f"root-sum-square {rss:.2f} ps")

    # 600 MHz (tt and ss): its project row
    if corner in CORNERS_600:
        m6 = measure(ctx, 0.6e9, "f600")
        out.update(offset_figures(m6, "spe600_"))
        # the tap 0 and 8 buffers alone at 600 MHz, where the line's edges are slowest (the design review R31)
        x, no_zero = group_offsets(m6, GROUPS["buffers"], "g600buffers")
        if no_zero:
            fail(f"{no_zero} seeds: no zero of net charge at 600 MHz with the buffers alone drawn")
        out["group600_buffers_sigma_ps"] = float(np.std(x) * 1e12)
        out["group600_buffers_max_ps"] = float(np.max(np.abs(x)) * 1e12)
        note(f"600 MHz, group buffers alone: sigma {np.std(x) * 1e12:.2f} ps, largest move {np.max(np.abs(x)) * 1e12:.2f} ps "
             "off the nominal offset")

    # Icp and G over the seeds at the fitted model's G_max and G_min lock points
    params, _ = modelfit.fit_into(header, netlist, folder, note=note)
    gains = loopgain.figures(params, table)
    note(loopgain.summary(table, gains))
    # gain_pfd over the seeds: each seed's charge a ps of error over its Icp at the 1.2 GHz lock point,
    # against the nominal's: what the pfd's and buffers' draws, and the pump's UP/DN ratio, add to Icp's
    # spread (carried to the G lock points as measured at 1.2 GHz)
    icp12 = {s: sum(m12["amps"][s]) / 2 for s in [0, *SEEDS]}
    pfd = np.array([(m12["slopes"][s] / icp12[s]) / (m12["slope"] / icp12[0]) if m12["slopes"].get(s) else np.nan
                    for s in SEEDS])
    if np.isnan(pfd).any():
        fail(f"no charge a ps of error for seeds {[s for s, r in zip(SEEDS, pfd) if np.isnan(r)]}: no gain_pfd over the seeds")
    out.update({"gain_pfd_min_ratio": float(np.min(pfd)), "gain_pfd_max_ratio": float(np.max(pfd)),
                "gain_pfd_sigma_pct": float(100 * np.std(pfd))})
    note(f"gain_pfd over the seeds (1.2 GHz lock point, charge a ps over Icp): {np.min(pfd):.3f} to {np.max(pfd):.3f} "
         f"of the nominal, sigma {100 * np.std(pfd):.1f} %")
    for end in ("max", "min"):
        band, v = gains[f"g_{end}_band"], gains[f"g_{end}_vctl"]
        amps = currents(header, netlist, folder, m12["cells"], m12["pumps"], v, table[band], f"g{end}_icp")
        icp = np.array([sum(amps[s]) / 2 for s in [0, *SEEDS]])
        g = gains[f"g_{end}"] * icp[1:] / icp[0] * pfd
        out.update({
            f"g{end}_nominal": gains[f"g_{end}"], f"g{end}_band": band, f"g{end}_vctl_v": v,
            f"g{end}_icp_ua": icp[0] * 1e6,
            f"g{end}_icp_min_ratio": float(np.min(icp[1:] / icp[0])), f"g{end}_icp_max_ratio": float(np.max(icp[1:] / icp[0])),
            f"g{end}_icp_sigma_pct": float(100 * np.std(icp[1:] / icp[0])),
            f"g{end}_seeds_min": float(np.min(g)), f"g{end}_seeds_max": float(np.max(g)),
        })
        note(f"G_{end} lock point (band {band}, {v:.3f} V, code {table[band]}): nominal G {gains[f'g_{end}']:.3f}, "
             f"Icp {icp[0] * 1e6:.2f} uA; over the seeds Icp {np.min(icp[1:]) * 1e6:.2f} to {np.max(icp[1:]) * 1e6:.2f} uA, "
             f"G {np.min(g):.3f} to {np.max(g):.3f}")

    # the accept window's margins over the seeds, every device of the window comparators drawn (tt, ss)
    if corner in VWIN_CORNERS:
        margins, stuck = vwin_margins(header, netlist, folder, library, vdd)
        for s in SEEDS:
            if s in stuck:
                note(f"vwin seed {s:2d}: {', '.join(stuck[s])} never trip inside the sweep: no accept window")
            else:
                note(f"vwin seed {s:2d}: accept margins {1e3 * margins[s][0]:.1f} mV low, {1e3 * margins[s][1]:.1f} mV high")
        tripped = [s for s in SEEDS if s in margins]
        out.update({
            "accept_margin_lo_nominal_mv": 1e3 * margins[0][0], "accept_margin_hi_nominal_mv": 1e3 * margins[0][1],
            "accept_seeds_stuck": len(stuck),
        })
        if tripped:  # over the seeds whose comparators all trip; accept_seeds_stuck counts the others
            out["accept_margin_lo_worst_mv"] = float(1e3 * min(margins[s][0] for s in tripped))
            out["accept_margin_hi_worst_mv"] = float(1e3 * min(margins[s][1] for s in tripped))
    out["ngspice_core_s"] = core_seconds() - core0
    spice.figures(out)


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, spe.SpeError) as error:
        fail(str(error))
