"""The loop benches: the whole loop on transistors from a preset phase error, and the model from the same preset.

benches/loop.py (1.2 GHz, or the reference and duty that `make loop` passes) and benches/loop600.py
(600 MHz) run it (the architecture's loop and loop600 benches; the design review R1, R2, R4, R10,
R13, R14, R18, R20):

  fit     cieda.modelfit.fit at this corner, in this run: the model's parameters from the
          transistor blocks, and the line's 1.2 GHz lock point (the band holding 8d = T with the most
          margin, its lock vctl, K_line = d(8d)/dvctl and the full dline's 8d there)
  band    at 1.2 GHz and 50 % duty the fit's lock band; at any other reference or duty the band that
          the search settles on: a cold start of the model in auto mode (search_band), then the
          fitted line's lock vctl in that band and one full dline run there at that reference
  preset  vctl0 moves the full line's 8d to T + e (tap 8 late by e): vctl0 = v_lock + (T + e - 8d_line) / K_line
  code    the logic's table code for the band (cieda.ctrlbits.icp_table: the code the chip runs
          there, R18), and the loop gain it gives by the fit, G = cp_q(code) |K_line| / C_F
  form    by count (R14): the single run's reference cycles from that G (cycles_for) at
          CYCLE_CORE seconds of core a cycle, with the fit and the model, against RUN_BUDGET. Where it
          fits, one transistor run with the logic; where it does not, the specification's two runs:

  single  the closed loop on transistors with the logic (hold mode from vctl0, cfg_lockcnt =
          LOCKCNT), TSTEP steps; every figure over its last WINDOW reference cycles after settling
  two     (a) the settling run: the model (behavioural line, dividers and detectors, the logic
          through d_cosim), hold mode from the PRESET_ERROR preset until settled and locked: locked,
          settled and the model's step response, its pump at the lock point's code taken from the
          pump's own run there (cieda.pumppoint); (b) ten reference cycles on transistors alone,
          started in lock (the logic's outputs as sources in their lock state, cieda.loopdeck
          lock_state_lines, the detector on from the first reference rise), at TSTEP steps: vctl
          preset where the line's fit puts tap 8 at the pump's zero-charge error at the lock point,
          moved by one Newton step on a full line run there at TSTEP (on_full_line),
          and held there through the line's power-up with the pump's mirror gates and its off legs'
          floating sources at their operating point (cieda.loopdeck.preset_clamp_lines, released
          after CLAMP_PAIRS of the detector's pairs: the sag and the kicks that power-up gives them go
          into the clamps; the line, the bias block, the pump and the comparators start at their
          operating point, the line in its band with the reference low); then LOCK_PAIRS
          pairs at lock, where the count (fout), period jitter, duty, quadrature and power are read
          over the pairs within LOCK_BAND of the zero-charge offset (the whole run's jitter and duty
          printed beside them, R24); then a FREQ_STEP step of the reference's period, whose
          correction shows its sign, and the static phase error as the offset at which the pump's net
          charge a pair is zero (zero_charge_offset: each pair's vctl change against its phase error,
          fitted by a line over the pairs on both sides of the step)

Figures (stdout, as signoff reads them; each names its run in the log, and `form` says which):
    locked        1 if locked rose after arm and stayed high to the end (single run; two runs: the
                  settling run, or at a band from the search, the search's own run from reset), else 0
    fout_ghz      clk4x's mean frequency over the window (transistors; two runs: the pairs at lock)
    spe_ps        |static phase error| (transistors): single run, tap 8 against the next tap 0, mean
                  over the window; two runs, the offset of zero net charge a cycle
    spe_signed_ps the same with its sign (positive: tap 8 late)
    djpp_ps       clk4x period jitter, peak to peak over the window's rising edges (R2; two runs: over
                  the cycles of the pairs at lock within LOCK_BAND of the zero-charge offset, R24)
    duty_pct      clk4x's duty cycle over the same window
    djpp_run_ps, duty_run_pct   two runs: the same over the whole run after the release, the
                  frequency step's cycles too
    lock_pairs    two runs: the pairs that window holds
    start_err_ps  two runs: |the first measured pair's error less the intended start| (the pump's
                  zero-charge error at the lock point), within START_TOL (start_err_signed_ps: signed)
    offset_gap_ps two runs: |the zero-charge offset less the pump block deck's zero-charge error| (R36)
    step_ps       two runs: the first pair after the frequency step, less the zero-charge offset
    quad_lag_ps   c2q's rise after c2i's (T/8: R10; 3T/8 is the wrong sign)
    power_mw      supply power over the window (every transistor block; the logic is outside)
    settled       single run: 1 if the drift over the window over G leaves under SETTLE_LIMIT to
                  remove; two runs: 1 if the settling run settled so (its own drift over the model's
                  G) and the transistors' zero-charge offset is their loop's fixed point: each cycle's
                  vctl change fits one line of the loop's sign against the phase error, within
                  FIT_SHARE of the changes' span (the static phase error is that line's zero, read
                  from the correction itself, not from an error still on its way)
    correction    two runs: 1 if the transistors' vctl moves so as to shrink the phase error (the
                  fitted charge against error has the loop's sign), else 0; single run: 1 if the error
                  fell after arm
    loop_gain     G a reference cycle on transistors (single: from the decay; two: from the fitted
                  charge against error, G = -slope x K_line)
    g_fit, model_gain   G at the lock point by the fit, and from the model's decay
    model_err_pct the model's step response against the transistors', each less its own settled
                  value and over its own step, largest difference over the cycles both cover (two
                  runs: the model's from its preset, the transistors' from the frequency step)
    band, icp, vctl0_v, preset_ps, kline_ps_per_v, fref_ghz, duty_ref_pct, cycles, cycles_b, two_runs

The phase errors a cycle, transistors and model, go to step.csv in the run folder. A run that
fails, or in which arm never rises, the combiners never toggle or the window begins before arm,
raises SpiceError: the bench exits non-zero.
"""

import dataclasses
import os
import re
import sys
import time

import numpy as np

from cieda import ctrlbits, linechar, loopdeck, measure, modeldeck, modelfit, pumppoint
from cieda.spice import SpiceError, environment, figures, param, run_dc

FREF = 1.2e9             # the loop bench's reference, Hz
FREF_RANGE = (0.6e9, 1.2e9)
DUTY_RANGE = (0.4, 0.6)
LOCKCNT = 4              # cfg_lockcnt, as the loop benches write it (the design review R1)
WINDOW = 16              # reference cycles measured at the end of a single run
PRESET_ERROR = 22e-12    # tap 8 late by this at the start (the architecture: 20 to 40 ps)
LOCK_BAND = 1e-12        # two runs: period jitter and duty are read over the pairs whose error lies within this of
                         # the zero-charge offset (the design review R24), the whole run's printed beside them
LOCK_PAIRS = 4           # two runs: the transistor run starts at the pump's zero-charge error at the lock point
                         # (cieda.pumppoint) and holds it for this many pairs, where period jitter, duty, the
                         # count, quadrature and power are read; then the reference's frequency steps
FREQ_STEP = 4e-12        # two runs: the step of the reference's period (toward the middle of 0.6 to 1.2 GHz:
                         # longer at 1.2 GHz, 0.48 %; shorter at 600 MHz), which the loop corrects over the rest
                         # of the run: the correction's sign, the transistors' G, the offset of zero net charge
                         # over a span of 4 ps (small errors alone read the drift of a few uV a pair that the
                         # pump's mirror gates leave) and the comparison with the model
START_TOL = 1e-12        # two runs: the first compared pair's error within this of the intended start
SLOW = ("iref", "xcp.vgn")  # two runs: the pump's mirror gates (200 fF each), clamped at their operating point with
                         # vctl through the line's power-up: the supply's and the pfd's outputs' rise from 0 V kicks
                         # them 4 mV off, and they settle back over 10 to 20 ns (design failure note
                         # loop-pump-gate-kick), pumping a charge a pair that drifts by ps of error; and see
                         # floating_nodes
CYCLES_B = 10            # two runs: measured pairs on transistors after the clamps let go (the specification's ten
                         # reference cycles)
ENABLE_TIME = 2.4e-9     # two runs: time before the preset clamps let go: the line fills from power-up and its
                         # edges reach their shape (the release: cieda.loopbench.release_time)
CLAMP_PAIRS = 2          # two runs: the detector is enabled at the first reference rise, and its first pairs act
                         # only through the clamps: the pump's legs switch from rest there, which kicks its mirror
                         # gates (iref +0.65 mV over two pairs at 600 MHz, ss), into the clamps rather than into the
                         # measured pairs (design failure note loop-pump-gate-kick)
RELEASE_PHASE = 0.9      # two runs: the clamps let go 0.9 of a period into the cycle, after the last clamped pair's
                         # pulses and before the next pair's window (its tap 0 edge less T/2, 0.06 to 0.12 T on)
SETTLE_LIMIT = 0.5e-12   # error still to be removed at the end, at most (measure.settled)
FIRST_PAIRS = 1          # two runs: pairs after the release left out of the zero-charge fit: the first, whose
                         # vctl window straddles the clamps' release; with the second cut's line (360 starve gates
                         # on vctl) vctl settles 0.1 to 0.15 mV off its clamped value within it, 40 to 65 uV off the
                         # fit, which left ss's fit at 6.7 % of its span (0.4 % without it; failure note
                         # loop-vctl-clamp-n6). Its phase error still counts for the start and the lock window
FIT_SHARE = 0.05         # two runs: the zero-charge line must fit each cycle's vctl change within this share
                         # of their span (rms), or the offset it gives is not the loop's fixed point
ARM_CYCLES = 18          # reference cycles to arm: rst_n low 2, then the reset synchroniser (2 logic
                         # cycles of 4 reference cycles) and hold mode's RESET (2); arm rose at cycle
                         # 16.6 in the behavioural loop and one cycle later on transistors
LOCK_CYCLES = 4 * (LOCKCNT + 1)  # reference cycles from arm to locked: the synchronised count of LOCKCNT
                         # logic cycles (4 reference cycles each); locked rose 20 cycles after arm in the
                         # behavioural loop with cfg_lockcnt 4
TSTEP = 2e-12            # largest time step of the transistor run: the run is step-bound (1 ps steps cost
                         # 44 s of core a cycle, 2 ps 24 s, 4 ps 15 s, five cycles at tt with 8 runs
                         # sharing the machine), and tap 8's edge moves 0.03 ps from 1 ps to 2 ps steps
                         # (0.2 ps at 4 ps), against the 0.5 ps settling limit and the 2.5 ps error budget
MAX_CYCLES = 84          # at most: the slowest corner's G by the fit (0.081 at ss, band 0 at code 3) settles
                         # from the preset in 81 cycles
GAIN_FLOOR = 2e-12       # the decay's G is read while the error is this far from its settled value
CYCLE_CORE = (24.0, 36.0)  # s of core a 1.2 GHz reference cycle of the transistor loop at TSTEP, before arm
                         # and after (the output path toggles), eight runs sharing the machine (the CI
                         # run of the loop bench, 2026-12-21); 2 ps steps make it time-bound, so a
                         # cycle at f costs 1.2 GHz / f as much
FIT_CORE = 300.0         # s of core of the fit and the model's runs, the most seen (ff_cold, same run)
RUN_BUDGET = 25 * 60.0   # s of core a corner for the whole bench (the architecture, Benches and rows)


def log(text):
    print(f"loop: {text}", file=sys.stderr, flush=True)


def reference_from_environment():
    """(fref, duty) for the loop bench: LOOP_FREF (Hz) and LOOP_DUTY (0..1) where `make loop` sets
    them, else 1.2 GHz and 50 %; ValueError outside the specification's 0.6 to 1.2 GHz and 40 to 60 %."""
    fref = _in_range("LOOP_FREF", os.environ.get("LOOP_FREF") or FREF, FREF_RANGE, "Hz")
    duty = _in_range("LOOP_DUTY", os.environ.get("LOOP_DUTY") or 0.5, DUTY_RANGE, "")
    return fref, duty


def _in_range(name, value, span, unit):
    try:
        x = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} = {value!r} is not a number") from None
    if not span[0] * (1 - 1e-9) <= x <= span[1] * (1 + 1e-9):
        raise ValueError(f"{name} = {value!r} lies outside the specification's {span[0]:g} to {span[1]:g} {unit}".rstrip())
    return x


def vctl_for(lock, period, error):
    """The preset vctl that moves the full line's 8d to period + error from the lock point
    {vctl, kline, d8_line}: vctl0 = v_lock + (T + e - 8d_line) / K_line."""
    return lock["vctl"] + (period + error - lock["d8_line"]) / lock["kline"]


def on_full_line(header, netlist, folder, lock, period, error):
    """vctl_for's preset moved by one Newton step on the full line run at the transistor run's step.

    K_line is the fit's slope at the lock point, a few mV from the preset, and the fit's full line
    runs at a 4 ps step where the transistor run takes 2 ps: at tt, 1.2 GHz the preset's 8d read
    0.57 ps short of its aim from the slope and 0.34 ps more from the step, most of the 1.03 ps
    the run started off (failure note loop-preset-newton).
    """
    vctl = vctl_for(lock, period, error)
    vdd = param("vdd")
    pbias = linechar.bias_table(header, netlist, folder, vdd)
    step = modelfit.Step("preset", log)
    d8, _ = modelfit.full_line(header, netlist, folder, vdd, pbias, lock["band"], vctl, step, log, period=period,
                               tmax=f"{TSTEP * 1e12:g}p", name="line_preset")
    moved = vctl + (period + error - d8) / lock["kline"]
    step.done(f"the full line at the preset {vctl:.5f} V, at a {TSTEP * 1e12:g} ps step: 8d {d8 * 1e12:.2f} ps against "
              f"{(period + error) * 1e12:.2f} ps; the preset moves to {moved:.5f} V")
    return moved


def preset(params, period=1 / FREF, lock=None, error=PRESET_ERROR):
    """(band, vctl0, K_line in s/V, v_lock) from a lock point (the fit's 1.2 GHz one unless given)."""
    lock = params.lock if lock is None else lock
    band, v_lock, kline, d8_line = lock["band"], lock["vctl"], lock["kline"], lock["d8_line"]
    vctl0 = vctl_for(lock, period, error)
    v = params.line.points[band][0]
    log(f"lock point band {band} at {v_lock:.4f} V; full line 8d there {d8_line * 1e12:.1f} ps, K_line "
        f"{kline * 1e12:.0f} ps/V; vctl0 {vctl0:.4f} V for tap 8 late by {error * 1e12:.1f} ps")
    if not v[0] < vctl0 < v[-1]:
        raise SpiceError(f"the preset vctl0 {vctl0:.4f} V lies outside the pump window {v[0]:.3f} .. {v[-1]:.3f} V")
    return band, vctl0, kline, v_lock


def cycles_for(gain):
    """Reference cycles of a single run, by count from the loop gain G expected: arm, then the larger
    of (cycles for the preset error to fall under half SETTLE_LIMIT, less half the window, plus the
    window: the drift fitted over the window reads the error near its middle, and a little high)
    and (the lock count's run to locked, plus 4); at most MAX_CYCLES."""
    settle = int(np.ceil(np.log(PRESET_ERROR / (SETTLE_LIMIT / 2)) / -np.log(1 - gain)))
    return min(MAX_CYCLES, ARM_CYCLES + max(settle - WINDOW // 2 + WINDOW, LOCK_CYCLES + 4))


def release_time(fref):
    """The two runs' transistor run: when its preset clamps let go (s), CLAMP_PAIRS of the detector's
    pairs after it is enabled (at the first reference rise) and after ENABLE_TIME, and before the
    first measured pair's window (its tap 0 edge, (k + 1/2) T plus the line's input delay, less T/2)."""
    period = 1 / fref
    cycles = max(CLAMP_PAIRS, int(np.ceil(ENABLE_TIME * fref - RELEASE_PHASE - 1e-9)))
    return (cycles + RELEASE_PHASE) * period


def step_direction(fref):
    """The frequency step's sign on the period: longer above the middle of 0.6 to 1.2 GHz, shorter below."""
    return 1.0 if fref > sum(FREF_RANGE) / 2 else -1.0


def lock_window(errors, pair_times, offset, period, band=LOCK_BAND):
    """(first, last) pair indices of the longest run of consecutive pairs whose error lies within band
    of the zero-charge offset, and the time span (t_from, t_to) of their reference cycles: pair k's
    cycle runs from its tap 0 edge less a period to its tap 0 edge (the 4x period that ends there
    carries pair k's error whole, R2). None where no pair lies within band."""
    e = np.asarray(errors, float)
    inside = np.abs(e - offset) <= band
    best, k = None, 0
    while k < e.size:
        if inside[k]:
            j = k
            while j + 1 < e.size and inside[j + 1]:
                j += 1
            if best is None or j - k > best[1] - best[0]:
                best = (k, j)
            k = j + 1
        else:
            k += 1
    if best is None:
        return None
    t = np.asarray(pair_times, float)
    return best, (float(t[best[0]] - period), float(t[best[1]]))


def single_run_core(cycles, fref):
    """Core seconds of a single run of cycles reference cycles at fref, by count (CYCLE_CORE), with the fit."""
    pre, post = CYCLE_CORE
    scale = FREF / fref
    return FIT_CORE + scale * (min(cycles, ARM_CYCLES) * pre + max(cycles - ARM_CYCLES, 0) * post)


def loop_gain(errors, settled=0.0):
    """G per cycle from the decay of the phase error after arm toward its settled value, while it is
    over GAIN_FLOOR from it."""
    e = np.abs(np.asarray(errors, float) - settled)
    big = e > GAIN_FLOOR
    n = int(np.argmin(big)) if not big.all() else e.size
    if n < 4:
        raise SpiceError(f"too few cycles with an error over {GAIN_FLOOR * 1e12:g} ps from its settled value after "
                         f"arm ({n}) to read the loop gain")
    slope = np.polyfit(np.arange(n, dtype=float), np.log(e[:n]), 1)[0]
    return float(1 - np.exp(slope))


def zero_charge_offset(errors, dv):
    """(offset, slope, residual) of the line fitted to each cycle's vctl change dv (V) against its phase
    error (s): offset the error at which dv is zero (the pump's net charge a cycle is zero: the static
    phase error), slope dv/de in V/s, residual the fit's rms in V. SpiceError where the errors span
    too little to fit (under 0.2 ps) or the fit is flat."""
    e = np.asarray(errors, float)
    dv = np.asarray(dv, float)
    if e.size != dv.size or e.size < 3:
        raise SpiceError(f"zero-charge fit: {e.size} errors against {dv.size} vctl changes (3 or more, as many)")
    if np.ptp(e) < 0.2e-12:
        raise SpiceError(f"zero-charge fit: the errors span {np.ptp(e) * 1e12:.3f} ps, too little to fit")
    slope, icept = np.polyfit(e, dv, 1)
    if slope == 0:
        raise SpiceError("zero-charge fit: vctl's change does not follow the phase error")
    residual = float(np.sqrt(np.mean((dv - (slope * e + icept)) ** 2)))
    return float(-icept / slope), float(slope), residual


def cycle_changes(t, v, pair_times, period):
    """vctl's change over each detector pair: v at pair + T/2 less v at pair - T/2 (the pump acts
    within tens of ps of the tap 0 edge, so both samples fall where it is off)."""
    t_pair = np.asarray(pair_times, float)
    before = np.interp(t_pair - period / 2, t, v)
    after = np.interp(t_pair + period / 2, t, v)
    inside = (t_pair - period / 2 >= t[0]) & (t_pair + period / 2 <= t[-1])
    return (after - before)[inside], inside


def operating_point(header, netlist, folder, vctl, icp, band=None):
    """{node: V} of the bias block, the pump and the window comparators at their operating point with
    vctl held at vctl (the pump off, code icp): an .op of the three blocks on their own. From a
    power-up at 0 V the pump's mirror gates (200 fF each on iref and vgn) start near the wrong rail
    and settle on Iunit alone over tens of ns, their UP and DN currents apart, so the loop's first
    cycles would pump with a charge that follows no phase error (design failure note
    loop-bias-startup); at -40 C the comparators were still settling when fine_en rose, vlo high,
    every DN leg held off for a pair (failure note loop-fine-en-kick-cold). With band, the delay line
    too (spice/dline.sp) in that band with the reference low, as the loop deck's source starts it:
    powered up from 0 V, the line's nodes pull charge out of vctl through the starve devices' gates
    for over 10 ns at ss (failure note loop-line-power-up-tail); a switched-off bank's bottom node
    behind a first inverter, whose output is high with the reference low, is started high, where a
    periodic run keeps it (the DC point leaves it at 0 V; cieda.linechar.bank_ic)."""
    i1, i0 = ctrlbits.code_rails(icp)
    lines = [
        "* loop: the bias block's, the pump's and the window comparators' operating point at the preset vctl (the loop deck's .ic)",
        modelfit.includes(header, netlist).rstrip(),
        "Vdd vdd 0 {vdd}",
        f"Vc vctl 0 {vctl:.6f}",
        f"xcp 0 vdd 0 vdd 0 {i1} {i0} iref 0 vctl vdd 0 cpump",
        "xbias vctl pbias iref vdd 0 bias",
        "xvwin vctl vhi vlo vih vil vdd 0 vwin",
    ]
    if band is not None:
        bits = linechar.band_bits(band)
        lines += [f'.include "{loopdeck.DLINE}"', "Vref ref 0 0",
                  *[f"Vb{k} b{k} 0 {{{bits[k]}*vdd}}" for k in range(3)],
                  "xdl ref t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 vctl pbias b0 b1 b2 vdd 0 dline"]
    text = run_dc("\n".join(lines + [".options klu", ".control", "op", "print all", ".endc", ".end", ""]), folder,
                  "bias_point", note=log)
    found = {}
    for name, value in re.findall(r"(?m)^\s*([A-Za-z_][\w.]*)\s*=\s*([-+]?\d\.\d+e[-+]\d+)\s*$", text):
        if name.lower() not in ("vctl", "vdd", "ref", "b0", "b1", "b2") and not name.lower().startswith("n."):
            found[name.lower()] = float(value)
    if "iref" not in found or "pbias" not in found:
        raise SpiceError("the bias block's operating point gave no iref or pbias (see bias_point.log)")
    if band is not None:
        vdd = param("vdd")
        off = [bit for bit in range(3) if not linechar.band_bits(band)[bit]]
        for stage in linechar.STAGES:
            for bit in off:
                name = f"xdl.{stage}.m{bit}"
                if name not in found:
                    raise SpiceError(f"the line's operating point gave no {name} (see bias_point.log)")
                found[name] = vdd
    log(f"bias point at vctl {vctl:.4f} V: iref {found['iref']:.4f} V, pbias {found['pbias']:.4f} V"
        + (f", vgn {found['xcp.vgn']:.4f} V" if "xcp.vgn" in found else "") + f" ({len(found)} nodes)")
    return found


def floating_nodes(icp):
    """The pump's nodes that only 1 Gohm holds in the run at code icp: the mirror sources of the legs the
    code leaves off and of the coarse leg (off in lock). Under uic a node's device capacitance starts
    with no charge, so from the operating point (about vctl) these start at 45 to 60 mV and climb back
    through 1 Gohm over tens of ns, drawing a charge from vctl through their mirrors that read as 40 uV
    a pair at 600 MHz ss (design failure note loop-pump-floating-start); clamped at the operating point
    with vctl, they start there."""
    i1, i0 = (icp >> 1) & 1, icp & 1
    off = [leg for leg, on in ((1, i0), (2, i1)) if not on]
    return ["xcp.dcs"] + [f"xcp.{side}{leg}s" for leg in off for side in ("u", "d")]


def deck_net(name):
    """A node of operating_point's deck as the loop deck names it."""
    return name if name in ("vhi", "vlo", "vih", "vil") else f"xtop.{name}"  # the comparators' outputs: the top's ports


def ic_lines(found, source="their operating point (bias_point)"):
    """.ic lines starting the loop deck's nodes found ({node: V}, as operating_point names them), and the supplies."""
    nodes = [f"v({deck_net(name)})={value:.6g}" for name, value in sorted(found.items())]
    # the supplies too: with uic a capacitor to vdd starts from its nodes' initial values, so iref's
    # 200 fF to vdd would start with 0 V across it and throw iref to iref + vdd as the supply comes up
    return "\n".join([f"* the bias block's, the pump's and the window comparators' nodes at {source}, and the supplies",
                      ".ic v(vdd)={vdd} v(vddrv)={vdd}"]
                     + [".ic " + " ".join(nodes[k:k + 6]) for k in range(0, len(nodes), 6)])


def bias_point(header, netlist, folder, vctl, icp):
    """.ic lines that start the loop deck's bias, pump and window-comparator nodes at their operating
    point with vctl held at vctl (operating_point)."""
    return ic_lines(operating_point(header, netlist, folder, vctl, icp))


def search_band(header, params_path, folder, fref, duty):
    """(band, code) that the logic's search settles on at fref and duty: a cold start of the model in
    auto mode with the register bank's reset values (cieda.modeldeck; the model bench's case)."""
    start = time.time()
    result = modeldeck.run(header, params_path, folder, name="search", segments=[modeldeck.Segment(0.0, fref, duty)],
                           tstop=1100 / fref + modeldeck.RST_TIME, mode="auto", lockcnt=32, stop_on_lock=True,
                           probes=("vctl",))
    rises = result.digital["locked"].rises()
    if rises.size == 0:
        raise SpiceError(f"the model's cold start at {fref / 1e9:g} GHz, {duty * 100:g} % duty, never locked")
    t = rises[0]
    band = sum(int(result.digital[f"b{k}"].at(t) == "1") << k for k in range(3))
    code = sum(int(result.digital[f"i{k}"].at(t) == "1") << k for k in range(2))
    log(f"search (the model's cold start, {time.time() - start:.0f} s): locked in band {band}, code {code} after "
        f"{(t - modeldeck.RST_TIME) * fref:.0f} reference cycles")
    return band, code


def lock_in_band(header, netlist, folder, params, band, period):
    """The lock point {band, vctl, kline, d8_line} of band at period: the fitted line's 8d = period
    inside the outer window, then one full dline run there (its 8d, which must match the fit's
    within cieda.linechar.CHAIN_TOL)."""
    line, lo, hi = params.line, params.window.lo, params.window.hi
    v = line.points[band][0]
    lo, hi = max(lo, v[0]), min(hi, v[-1])
    f = lambda x: 8 * float(line.d(band, x)) - period  # noqa: E731, falls with x
    if not (lo < hi and f(lo) >= 0 >= f(hi)):
        raise SpiceError(f"band {band} holds no 8d = {period * 1e12:.1f} ps inside {lo:.3f} .. {hi:.3f} V by the fit")
    for _ in range(60):
        mid = (lo + hi) / 2
        lo, hi = (mid, hi) if f(mid) > 0 else (lo, mid)
    v_lock = (lo + hi) / 2
    vdd = param("vdd")
    pbias = linechar.bias_table(header, netlist, folder, vdd)
    step = modelfit.Step("lock", log)
    d8_line, _ = modelfit.full_line(header, netlist, folder, vdd, pbias, band, v_lock, step, log, period=period)
    err = (8 * float(line.d(band, v_lock)) - d8_line) / d8_line
    step.done(f"band {band}: fitted lock vctl {v_lock:.4f} V, full line 8d {d8_line * 1e12:.1f} ps (fit {100 * err:+.2f} %)")
    if abs(err) > linechar.CHAIN_TOL:
        raise SpiceError(f"at the lock point the fitted 8d differs from the full line's {d8_line * 1e12:.1f} ps by "
                         f"{100 * err:+.2f} % (> {100 * linechar.CHAIN_TOL:.0f} %)")
    return {"band": band, "vctl": v_lock, "kline": float(line.kline(band, v_lock)), "d8_line": d8_line}


def waveform_figures(t, w, vdd, period, t_from, tend):
    """The output figures over [t_from, tend]: fout, period jitter, duty, quadrature lag, power."""
    half = vdd / 2
    up = measure.crossings(t, w["clk4x"], half, "rise")
    down = measure.crossings(t, w["clk4x"], half, "fall")
    ci = measure.crossings(t, w["c2i"], half, "rise")
    cq = measure.crossings(t, w["c2q"], half, "rise")
    if up.size == 0 or ci.size == 0 or cq.size == 0:
        raise SpiceError("the combiners never toggled (no c2i, c2q or clk4x edges)")
    return {
        "fout_ghz": measure.fout(up, t_from, tend) / 1e9,
        "djpp_ps": measure.period_jitter_pp(measure.within(up, t_from, tend, least=3)) * 1e12,
        "duty_pct": measure.duty(up, down, t_from, tend) * 100,
        "quad_lag_ps": measure.quadrature_lag(ci, cq, t_from, tend) * 1e12,
        "power_mw": measure.power(t, w["isup"], vdd, t_from, tend) * 1e3,
    }


def closed_loop(header, netlist, folder, vdd, *, fref, band, icp, vctl0, cycles, name):
    """The single run: the closed loop on transistors with the logic (hold mode, from vctl0): (its
    figures over the last WINDOW cycles, its phase error a cycle after arm)."""
    half, period = vdd / 2, 1 / fref
    start = time.time()
    probes = loopdeck.PROBES + ("fine_en",)
    w = loopdeck.run(header, netlist, folder, name=name, minutes=60, fref=fref, cycles=cycles, tstep=TSTEP,
                     mode="hold", band=band, icp=icp, lockcnt=LOCKCNT, vctl0=vctl0, probes=probes,
                     extra=bias_point(header, netlist, folder, vctl0, icp))
    log(f"loop run of {cycles} reference cycles took {time.time() - start:.0f} s")
    t = w["time"]
    tend = t[-1]
    if tend < cycles * period * 0.999:
        raise SpiceError(f"the loop deck stopped at {tend:.4g} s, short of {cycles} cycles")

    arm = measure.crossings(t, w["arm"], half, "rise")
    if arm.size == 0:
        raise SpiceError("arm never rose")
    t_from = tend - WINDOW * period
    log(f"arm rose at {arm[0] * 1e9:.3f} ns (cycle {arm[0] * fref:.1f}); window {t_from * 1e9:.3f} to {tend * 1e9:.3f} ns")
    if t_from <= arm[0]:
        raise SpiceError(f"the window starts at {t_from:.4g} s, before arm rose at {arm[0]:.4g} s")
    out = waveform_figures(t, w, vdd, period, t_from, tend)

    r0 = measure.crossings(t, w["t0"], half, "rise")
    r8 = measure.crossings(t, w["t8"], half, "rise")
    errors = measure.phase_errors(r0, r8, period, arm[0], tend)
    log("phase error a cycle after arm, ps: " + " ".join(f"{e * 1e12:.2f}" for e in errors))
    window_errors = measure.phase_errors(r0, r8, period, t_from, tend)
    gain = loop_gain(errors, float(np.mean(window_errors)))
    ok, drift, remaining = measure.settled(window_errors, gain, SETTLE_LIMIT)
    log(f"loop gain {gain:.3f} a cycle; drift over the window {drift * 1e12:.4f} ps a cycle, {remaining * 1e12:.3f} ps to go")

    lock = measure.crossings(t, w["locked"], half, "rise")
    locked = int(lock.size > 0 and lock[0] > arm[0] and bool(np.all(w["locked"][t >= lock[-1]] > half)))
    if lock.size:
        log(f"locked rose at {lock[0] * 1e9:.3f} ns (cycle {lock[0] * fref:.1f})")
    spe = measure.static_phase_error(r0, r8, period, t_from, tend)
    out.update({
        "locked": locked,
        "spe_ps": abs(spe) * 1e12,
        "spe_signed_ps": spe * 1e12,
        "settled": int(ok),
        "correction": int(abs(window_errors[-1] - spe) < abs(errors[0] - spe)),
        "drift_ps": drift * 1e12,
        "loop_gain": gain,
        "preset_ps": float(errors[0]) * 1e12,
        "arm_cycle": arm[0] * fref,
        "cycles": cycles,
    })
    return out, errors


def with_pump_point(params, code, point, vctl):
    """params with the pump's charge and zero-charge error at code, pf_tcq and pf_trst, from its run at
    the lock point vctl (cieda.pumppoint): the shapes taken over their value at vctl, the other codes'
    charge scaled by the shapes' mean there, so that every code's current over vctl stays the fit's."""
    old = params.pump
    up = float(np.interp(vctl, old.shape_v, old.shape_up))
    dn = float(np.interp(vctl, old.shape_v, old.shape_dn))
    if not (up > 0 and dn > 0):
        raise SpiceError(f"the pump's shapes are zero at the lock vctl {vctl:.3f} V")
    q = [x * (up + dn) / 2 for x in old.q]
    zero = list(old.zero)
    q[code], zero[code] = point.q, point.zero
    pump = dataclasses.replace(old, q=tuple(q), zero=tuple(zero), v_lock=vctl, shape_up=old.shape_up / up,
                               shape_dn=old.shape_dn / dn)
    delays = dict(params.delays, pf_tcq=point.tcq, pf_trst=point.trst)
    note = (f"pump at code {code} from its run at the lock point {vctl:.4f} V (cieda.pumppoint): q {point.q * 1e6:.2f} uA, "
            f"zero net charge at {point.zero * 1e12:+.3f} ps, pf_tcq {point.tcq * 1e12:.2f} ps, pf_trst {point.trst * 1e12:.2f} ps")
    return dataclasses.replace(params, pump=pump, delays=delays, notes=params.notes + [note])


def transistors_in_lock(header, netlist, folder, vdd, *, fref, duty, band, icp, vctl0, kline, name, state, clamps):
    """The two runs' transistor run: transistors alone, the logic's outputs as in lock, the detector
    enabled at the first reference rise; the bias block's, the pump's and the comparators' nodes
    started at state ({node: V}, their operating point), vctl clamped at vctl0 and the nets of clamps
    at theirs until release_time(fref); then CYCLES_B pairs, the first LOCK_PAIRS at the preset, the
    rest after the reference's period steps by FREQ_STEP. (figures, phase error a pair from the first
    whose window starts after the release, the number of pairs before the step, whether the
    zero-charge fit is sound)."""
    half, period = vdd / 2, 1 / fref
    release = release_time(fref)
    first_pair = int(np.ceil(release * fref - 1e-9))  # the reference rise whose tap 0 edge the first measured pair takes
    cycles = first_pair + CYCLES_B + 1
    step = (first_pair + LOCK_PAIRS, step_direction(fref) * FREQ_STEP)
    rises, _ = loopdeck.reference_rises(fref, cycles, step)
    t_step = rises[step[0]]
    start = time.time()
    probes = tuple(p for p in loopdeck.PROBES if p not in ("locked", "lol")) + ("fine_en",)  # no logic: no flags
    extra = ic_lines(state)
    for tstep in (TSTEP, TSTEP / 2):
        try:
            w = loopdeck.run(header, netlist, folder, name=name, minutes=60, fref=fref, cycles=cycles, tstep=tstep,
                             band=band, icp=icp, vctl0=vctl0, probes=probes, logic=False, enable_cycles=0,
                             extra=extra, clamp_until=release, clamps=clamps, duty=duty, step=step)
            break
        except SpiceError as error:
            if "Timestep too small" not in str(error) or tstep < TSTEP:
                raise
            # the pump's switching at the pfd's reset can still defeat a 2 ps step at ff_cold (failure
            # note loop-timestep-ff-cold): the same run once more at half the step
            log(f"the transistor run stopped at a {tstep * 1e12:g} ps step ({str(error)[:160]}); again at "
                f"{tstep * 1e12 / 2:g} ps")
    log(f"transistor run of {cycles} reference cycles (the detector on from the first, vctl and the pump's gates "
        f"clamped at their preset to {release * 1e9:.3f} ns; the period {step[1] * 1e12:+g} ps from the rise at "
        f"{t_step * 1e9:.3f} ns) took {time.time() - start:.0f} s")
    t = w["time"]
    tend = t[-1]
    if tend < cycles * period * 0.999:
        raise SpiceError(f"the loop deck stopped at {tend:.4g} s, short of {cycles} cycles")
    if measure.crossings(t, w["fine_en"], half, "rise").size == 0:
        raise SpiceError("fine_en never rose")
    r0 = measure.crossings(t, w["t0"], half, "rise")
    r8 = measure.crossings(t, w["t8"], half, "rise")
    # the measured pairs: every tap 8 rise whose pair's vctl window (its tap 0 edge -/+ T/2) lies after
    # the release and inside the run
    r8 = r8[(r8 > release + period / 4) & (r8 < tend - period / 4)]
    errors = measure.phase_errors(r0, r8, period)
    pairs = r8 - errors  # each pair's tap 0 edge
    keep = (pairs - period / 2 >= release) & (pairs + period / 2 <= tend)
    errors, pairs = errors[keep], pairs[keep]
    before = int(np.sum(pairs < t_step))  # pairs whose tap 0 edge comes from a rise before the step
    if before < 1 or errors.size - before < 3:
        raise SpiceError(f"the transistor run holds {before} whole pairs before the frequency step and "
                         f"{errors.size - before} after it (1 and 3 at least)")
    dv, inside = cycle_changes(t, w["vctl"], pairs, period)
    e = errors[inside]
    e, dv = e[FIRST_PAIRS:], dv[FIRST_PAIRS:]
    log("phase error a pair after the release, ps: " + " ".join(f"{x * 1e12:.2f}" for x in errors[:before]) + " | "
        + " ".join(f"{x * 1e12:.2f}" for x in errors[before:]) + " (| the frequency step)")
    log("vctl's change over each pair, uV: " + " ".join(f"{x * 1e6:.1f}" for x in dv))
    offset, slope, residual = zero_charge_offset(e, dv)
    gain = float(-slope * kline) if kline else float("nan")
    correct = int(slope > 0) if kline < 0 else int(slope < 0)  # late tap 8 must move vctl so 8d shrinks
    sound = residual < FIT_SHARE * np.ptp(dv)
    log(f"zero net charge at {offset * 1e12:+.3f} ps (fit rms {residual * 1e6:.2f} uV over {e.size} pairs, "
        f"{'under' if sound else 'OVER'} {100 * FIT_SHARE:g} % of their span); "
        f"dv/de {slope * 1e-12 * 1e6:.2f} uV/ps, G = -dv/de x K_line = {gain:.3f}; correction {'right' if correct else 'WRONG'}")
    t_from = pairs[0] - period  # the first measured pair's cycle
    whole = waveform_figures(t, w, vdd, period, t_from, tend)
    found = lock_window(errors[:before], pairs[:before], offset, period)
    if found is None:
        raise SpiceError(f"no pair of the transistor run before the frequency step lies within {LOCK_BAND * 1e12:g} ps "
                         f"of its zero-charge offset {offset * 1e12:+.3f} ps: period jitter and duty cannot be read at lock")
    (k1, k2), (lock_from, lock_to) = found
    # the window from the clk4x rise that the first cycle's tap 0 makes (through a combiner, the XOR and
    # the buffer) to the one that the last pair's tap 0 makes: the cycles' four periods each
    rises4 = measure.crossings(t, w["clk4x"], half, "rise")
    first, last = rises4[rises4 > lock_from], rises4[rises4 > lock_to]
    if first.size == 0 or last.size == 0:
        raise SpiceError("clk4x has no rise after the lock window's tap 0 edges")
    at_lock = waveform_figures(t, w, vdd, period, first[0] - period / 64, last[0] + period / 64)
    log(f"at lock: pairs {k1} to {k2} of the {before} before the step lie within {LOCK_BAND * 1e12:g} ps of the "
        f"zero-charge offset ({lock_from * 1e9:.3f} to {lock_to * 1e9:.3f} ns): count {at_lock['fout_ghz']:.5f} GHz, "
        f"period jitter {at_lock['djpp_ps']:.3f} ps, duty {at_lock['duty_pct']:.3f} %; over the whole run from "
        f"{t_from * 1e9:.3f} ns, the step's cycles too: {whole['djpp_ps']:.3f} ps, {whole['duty_pct']:.3f} %")
    out = dict(at_lock)
    out.update({
        "djpp_run_ps": whole["djpp_ps"],
        "duty_run_pct": whole["duty_pct"],
        "lock_pairs": k2 - k1 + 1,
        "spe_ps": abs(offset) * 1e12,
        "spe_signed_ps": offset * 1e12,
        "spe_end_ps": float(errors[-1]) * 1e12,
        "correction": correct,
        "loop_gain": gain,
        "zero_charge_rms_uv": residual * 1e6,
        "preset_ps": float(errors[0]) * 1e12,
        "step_ps": float(errors[before] - offset) * 1e12,
        "cycles_b": cycles,
    })
    return out, errors, before, bool(sound and correct)


def model_step(header, params_path, folder, vdd, *, fref, duty, band, icp, vctl0, cycles):
    """The model from the preset, the logic in hold mode: (its phase error a cycle after arm, locked,
    the time arm rose). The settling run of the two runs, the comparison of the single run."""
    start = time.time()
    period = 1 / fref
    r = modeldeck.run(header, params_path, folder, name="model_step", segments=[modeldeck.Segment(0.0, fref, duty)],
                      tstop=(cycles + 4) * period, mode="hold", band=band, icp=icp, lockcnt=LOCKCNT, vctl0=vctl0,
                      tmax=modeldeck.TMAX_FINE, probes=("vctl", "xtop.t0", "xtop.t8"))
    arm = r.digital["arm"].rises()
    if arm.size == 0:
        raise SpiceError("arm never rose in the model's run")
    t = r.wave["time"]
    r0 = measure.crossings(t, r.wave["xtop.t0"], vdd / 2, "rise")
    r8 = measure.crossings(t, r.wave["xtop.t8"], vdd / 2, "rise")
    errors = measure.phase_errors(r0, r8, period, arm[0], r.tend)
    lock = r.digital["locked"].rises()
    falls = r.digital["locked"].falls()
    locked = int(lock.size > 0 and lock[0] > arm[0] and not np.any(falls > lock[-1]))
    log(f"model from the preset ({time.time() - start:.0f} s): arm at cycle {arm[0] * fref:.1f}"
        + (f", locked at cycle {lock[0] * fref:.1f}" if lock.size else ", never locked")
        + "; phase error a cycle after arm, ps: " + " ".join(f"{e * 1e12:.2f}" for e in errors))
    return errors, locked


def main(fref=FREF, duty=0.5, bench="loop"):
    """A loop bench at fref and duty: fit, band, preset, form, the runs; prints the figures."""
    header, netlist, folder = environment()
    vdd = param("vdd")
    period = 1 / fref
    log(f"{bench}: reference {fref / 1e9:g} GHz, {duty * 100:g} % duty; transistor blocks: {', '.join(loopdeck.BLOCKS)}")
    start = time.time()
    params = modelfit.fit(header, netlist, folder, note=log)
    params_path = params.write(folder / "model_params.sp")
    searched = not (fref == FREF and duty == 0.5)
    if not searched:
        lock = params.lock
    else:
        band, _ = search_band(header, params_path, folder, fref, duty)
        lock = lock_in_band(header, netlist, folder, params, band, period)
    band, vctl0, kline, v_lock = preset(params, period, lock)
    icp = ctrlbits.icp_table()[band]
    # the pump at the lock point and code (cieda.pumppoint): the transistor run starts from its static
    # offset, and the model's settling run takes its charge and offset at this code
    pump = pumppoint.run(header, netlist, folder, vctl=v_lock, code=icp, note=log)
    params = with_pump_point(params, icp, pump, v_lock)
    params_path = params.write(folder / "model_params.sp")
    g_fit = params.gain(band, v_lock, icp)
    cycles = cycles_for(g_fit)
    single = single_run_core(cycles, fref)
    two = single > RUN_BUDGET
    log(f"band {band}, pump code {icp} (the table's; G by the fit {g_fit:.3f}): a single run would take {cycles} "
        f"reference cycles, about {single / 60:.0f} minutes of core with the fit (by count, {CYCLE_CORE} s a 1.2 GHz "
        f"cycle), {'over' if two else 'within'} the {RUN_BUDGET / 60:.0f} minutes: "
        + ("the specification's two runs" if two else "one run") + f"; fit and preset took {time.time() - start:.0f} s")

    # the settling run of the two runs starts the model at PRESET_ERROR on its own fitted line: vctl0
    # sets the full line's 8d, which the fit misses by up to 1.3 %, 21 ps of 8d at 600 MHz, ff_cold,
    # where the model then started 2.4 ps off and its decay held too few cycles to read G (failure
    # note loop-model-preset)
    vctl_model = vctl0 if not two else v_lock + PRESET_ERROR / kline
    model, locked_model = model_step(header, params_path, folder, vdd, fref=fref, duty=duty, band=band, icp=icp,
                                     vctl0=vctl_model, cycles=cycles)
    tail = model[-WINDOW:]
    model_settled = float(np.mean(tail))
    model_gain = loop_gain(model, model_settled)
    ok_model, drift_model, left_model = measure.settled(tail, model_gain, SETTLE_LIMIT)
    log(f"model: settled error {model_settled * 1e12:+.3f} ps, G {model_gain:.3f}, {left_model * 1e12:.3f} ps to go")

    if not two:
        out, errors = closed_loop(header, netlist, folder, vdd, fref=fref, band=band, icp=icp, vctl0=vctl0,
                                  cycles=cycles, name="loop")
        err_pct = 100 * measure.phase_step_error(errors, model, WINDOW)
    else:
        error_b = pump.zero
        vctl_b = on_full_line(header, netlist, folder, lock, period, error_b)
        log(f"the transistor run starts from vctl {vctl_b:.4f} V, tap 8 late by {error_b * 1e12:+.3f} ps by the full line: "
            f"the pump's zero-charge error at the lock point (the model settled at {model_settled * 1e12:+.3f} ps)")
        ops = operating_point(header, netlist, folder, vctl_b, icp, band=band)
        held = list(SLOW) + floating_nodes(icp)
        missing = [name for name in held if name not in ops]
        if missing:
            raise SpiceError(f"the operating point has no {', '.join(missing)}: the pump's nodes changed")
        clamps = {deck_net(name): ops[name] for name in held}
        out, errors, before, ok_b = transistors_in_lock(header, netlist, folder, vdd, fref=fref, duty=duty, band=band,
                                                        icp=icp, vctl0=vctl_b, kline=kline, name="loop", state=ops,
                                                        clamps=clamps)
        out["start_err_signed_ps"] = float(errors[0] - error_b) * 1e12
        out["start_err_ps"] = abs(out["start_err_signed_ps"])
        out["offset_gap_ps"] = abs(out["spe_signed_ps"] - error_b * 1e12)
        log(f"the whole loop's zero-charge offset {out['spe_signed_ps']:+.3f} ps against its pump block deck's "
            f"{error_b * 1e12:+.3f} ps (cieda.pumppoint): {out['offset_gap_ps']:.3f} ps apart")
        log(f"the first compared pair's error {errors[0] * 1e12:+.3f} ps, {out['start_err_signed_ps']:+.3f} ps from the intended "
            f"start ({'within' if abs(errors[0] - error_b) <= START_TOL else 'OUTSIDE'} {START_TOL * 1e12:g} ps)")
        # the lock flag: the settling run's; where the band was the search's, the search's own run
        # (auto mode from reset locked there, or search_band raised): hold mode accepts a lock point
        # only inside the accept window, auto mode keeps an end band's lock point as it stands
        out["locked"] = 1 if searched else locked_model
        if searched and not locked_model:
            log("the hold-mode settling run did not set locked (its lock point lies outside the accept window, "
                "which only the auto search keeps as it stands); locked is the search run's")
        out["settled"] = int(ok_model and ok_b)
        out["cycles"] = cycles
        log(f"settled: the model's run {int(ok_model)} ({left_model * 1e12:.3f} ps to go); the transistors' charge "
            f"against error {'fits a line of the right sign' if ok_b else 'does NOT fit a line of the right sign'}, "
            f"their last error {abs(errors[-1] * 1e12 - out['spe_signed_ps']):.3f} ps from its zero-charge offset")
        # the comparison from the uncorrected step on both sides: the model's list starts at arm, with the
        # pair that en's retiming leaves uncompared, then the preset's; the transistors' at the first pair
        # after the frequency step
        model = model[1:]
        errors = errors[before:]
        err_pct = 100 * measure.phase_step_error(model, errors, settled=(model_settled, out["spe_signed_ps"] * 1e-12))
    n = min(errors.size, model.size)
    rows = ["cycle,transistor_ps,model_ps"] + [f"{k},{errors[k] * 1e12:.4f},{model[k] * 1e12:.4f}" for k in range(n)]
    (folder / "step.csv").write_text("\n".join(rows) + "\n")
    out.update({
        "model_err_pct": err_pct,
        "model_gain": model_gain,
        "model_spe_ps": model_settled * 1e12,
        "g_fit": g_fit, "band": band, "icp": icp, "vctl0_v": vctl0, "kline_ps_per_v": kline * 1e12,
        "fref_ghz": fref / 1e9, "duty_ref_pct": duty * 100, "two_runs": int(two),
    })
    figures(out)
    log(f"the bench took {time.time() - start:.0f} s of wall time")
    return 0


def entry(function):
    """function() as a command: a failed run or a circuit that never did what is measured exits 1."""
    try:
        return function()
    except (SpiceError, ValueError, FileNotFoundError) as error:
        log(f"error: {error}")
        return 1


if __name__ == "__main__":
    # python -m cieda.loopbench: checks LOOP_FREF and LOOP_DUTY as make loop passes them (exit 2 on bad input)
    try:
        reference_from_environment()
    except ValueError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(2)
