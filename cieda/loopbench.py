"""The loop bench: the whole loop on transistors from a preset phase error, and the model from the same preset.

benches/loop.py runs it (the architecture's loop bench, the design review R1, R2, R10, R13, R18):

  fit     cieda.modelfit.fit at this corner, in this run: the model's parameters from the
          transistor blocks, and the line's 1.2 GHz lock point (the band holding 8d = T with the most
          margin, its lock vctl, K_line = d(8d)/dvctl and the full dline's 8d there)
  preset  vctl0 moves the full line's 8d to T + PRESET_ERROR (tap 8 late):
          vctl0 = v_lock + (T + e - 8d_line) / K_line
  code    the logic's table code for the band (cieda.ctrlbits.icp_table: the code the chip runs
          there, R18), and the loop gain it gives by the fit, G = cp_q(code) |K_line| / C_F
  cycles  sized by count from that G (cycles_for): arm, then the larger of settling plus the
          measured window and the lock count's run to locked
  loop    the closed loop on transistors from vctl0 in hold mode (cfg_band, cfg_icp as chosen,
          cfg_lockcnt = LOCKCNT = 4: R1), at TSTEP = 2 ps steps at most; every figure over the last WINDOW
          reference cycles, which must lie after arm's rise
  model   the model (cieda.modeldeck) from the same preset vctl0, band, code and logic, at 0.5 ps
          steps at most; its phase error a cycle after arm against the transistors'
          (cieda.measure.phase_step_error: each response less its settled value, over its own
          step, compared cycle by cycle)

Figures (stdout, as signoff reads them):
    locked        1 if locked rose after arm and stayed high to the end, else 0
    fout_ghz      clk4x's mean frequency over the window
    spe_ps        |static phase error|: tap 8 against the next tap 0, mean over the window
    spe_signed_ps the same with its sign (positive: tap 8 late)
    djpp_ps       clk4x period jitter, peak to peak over the window's rising edges (same run as
                  spe_ps: R2)
    duty_pct      clk4x's duty cycle over the window
    quad_lag_ps   c2q's rise after c2i's (T/8 = 104.2 ps at 1.2 GHz: R10; 3T/8 is the wrong sign)
    power_mw      supply power over the window (every transistor block; the logic is outside)
    settled       1 if the phase error's drift over the window, divided by G, leaves under
                  SETTLE_LIMIT to remove (the plan's second review: a static phase
                  error is read only once settled), else 0
    drift_ps      the phase error's drift per reference cycle over the window
    loop_gain     G per reference cycle, from the transistors' decay after arm toward their
                  settled error
    g_fit         G at the lock point by the fit (the model's G)
    model_gain    G from the model's decay, read alike
    model_err_pct the model's step response against the transistors', largest difference over
                  the step (row model_agreement)
    band, icp     the configuration the run used; vctl0_v, preset_ps: the preset and the first
                  compared pair's error after arm; kline_ps_per_v the line's gain at the lock point
    arm_cycle     the reference cycle at which arm rose
    cycles        reference cycles simulated (cycles_for)

The phase errors a cycle after arm, transistors and model, go to step.csv in the run folder. A
run that fails, or in which arm never rises, the combiners never toggle or the window begins
before arm, raises SpiceError: the bench exits non-zero.
"""

import sys
import time

import numpy as np

from cieda import ctrlbits, loopdeck, measure, modeldeck, modelfit
from cieda.spice import SpiceError, environment, figures, param

FREF = 1.2e9             # reference, Hz
LOCKCNT = 4              # cfg_lockcnt, as the loop bench writes it (the design review R1)
WINDOW = 16              # reference cycles measured, at the end
PRESET_ERROR = 22e-12    # tap 8 late by this at the start (the architecture: 20 to 40 ps; the preset
                         # lands within about 1.5 ps of it, and a smaller one settles in fewer cycles)
SETTLE_LIMIT = 0.5e-12   # error still to be removed at the end, at most (measure.settled)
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
                         # from the preset in 81 cycles; at about 24 s of core a cycle, near 35 minutes;
                         # a corner whose loop gain needs more reads unsettled, and loop_settled says so
GAIN_FLOOR = 2e-12       # the decay's G is read while the error is this far from its settled value


def log(text):
    print(f"loop: {text}", file=sys.stderr, flush=True)


def preset(params):
    """(band, vctl0, K_line in s/V, v_lock) from the fit's 1.2 GHz lock point: see the module's notes."""
    lock = params.lock
    band, v_lock, kline, d8_line = lock["band"], lock["vctl"], lock["kline"], lock["d8_line"]
    period = 1 / FREF
    vctl0 = v_lock + (period + PRESET_ERROR - d8_line) / kline
    v = params.line.points[band][0]
    log(f"lock point band {band} at {v_lock:.4f} V; full line 8d there {d8_line * 1e12:.1f} ps, K_line "
        f"{kline * 1e12:.0f} ps/V; vctl0 {vctl0:.4f} V for tap 8 late by {PRESET_ERROR * 1e12:.0f} ps")
    if not v[0] < vctl0 < v[-1]:
        raise SpiceError(f"the preset vctl0 {vctl0:.4f} V lies outside the pump window {v[0]:.3f} .. {v[-1]:.3f} V")
    return band, vctl0, kline, v_lock


def cycles_for(gain):
    """Reference cycles of the run, by count from the loop gain G expected: arm, then the larger of
    (cycles for the preset error to fall under half SETTLE_LIMIT, less half the window, plus the
    window: the drift fitted over the window reads the error near its middle, and a little high)
    and (the lock count's run to locked, plus 4); at most MAX_CYCLES."""
    settle = int(np.ceil(np.log(PRESET_ERROR / (SETTLE_LIMIT / 2)) / -np.log(1 - gain)))
    return min(MAX_CYCLES, ARM_CYCLES + max(settle - WINDOW // 2 + WINDOW, LOCK_CYCLES + 4))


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


def closed_loop(header, netlist, folder, vdd, *, band, icp, vctl0, cycles, name):
    """Run the closed loop on transistors (hold mode, from vctl0): (its figures over the last WINDOW
    cycles, its phase error a cycle after arm)."""
    half, period = vdd / 2, 1 / FREF
    start = time.time()
    probes = loopdeck.PROBES + ("fine_en",)
    w = loopdeck.run(header, netlist, folder, name=name, minutes=60, fref=FREF, cycles=cycles, tstep=TSTEP,
                     mode="hold", band=band, icp=icp, lockcnt=LOCKCNT, vctl0=vctl0, probes=probes)
    log(f"loop run of {cycles} reference cycles took {time.time() - start:.0f} s")
    t = w["time"]
    tend = t[-1]
    if tend < cycles * period * 0.999:
        raise SpiceError(f"the loop deck stopped at {tend:.4g} s, short of {cycles} cycles")

    arm = measure.crossings(t, w["arm"], half, "rise")
    if arm.size == 0:
        raise SpiceError("arm never rose")
    t_from = tend - WINDOW * period
    log(f"arm rose at {arm[0] * 1e9:.3f} ns (cycle {arm[0] * FREF:.1f}); window {t_from * 1e9:.3f} to {tend * 1e9:.3f} ns")
    if t_from <= arm[0]:
        raise SpiceError(f"the window starts at {t_from:.4g} s, before arm rose at {arm[0]:.4g} s")

    up = measure.crossings(t, w["clk4x"], half, "rise")
    down = measure.crossings(t, w["clk4x"], half, "fall")
    ci = measure.crossings(t, w["c2i"], half, "rise")
    cq = measure.crossings(t, w["c2q"], half, "rise")
    if up.size == 0 or ci.size == 0 or cq.size == 0:
        raise SpiceError("the combiners never toggled (no c2i, c2q or clk4x edges)")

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
        log(f"locked rose at {lock[0] * 1e9:.3f} ns (cycle {lock[0] * FREF:.1f})")
    spe = measure.static_phase_error(r0, r8, period, t_from, tend)
    return {
        "locked": locked,
        "fout_ghz": measure.fout(up, t_from, tend) / 1e9,
        "spe_ps": abs(spe) * 1e12,
        "spe_signed_ps": spe * 1e12,
        "djpp_ps": measure.period_jitter_pp(measure.within(up, t_from, tend, least=3)) * 1e12,
        "duty_pct": measure.duty(up, down, t_from, tend) * 100,
        "quad_lag_ps": measure.quadrature_lag(ci, cq, t_from, tend) * 1e12,
        "power_mw": measure.power(t, w["isup"], vdd, t_from, tend) * 1e3,
        "settled": int(ok),
        "drift_ps": drift * 1e12,
        "loop_gain": gain,
        "preset_ps": float(errors[0]) * 1e12,
        "arm_cycle": arm[0] * FREF,
        "cycles": cycles,
    }, errors


def model_step(header, params_path, folder, vdd, *, band, icp, vctl0, cycles):
    """The model from the same preset, logic and run length: its phase error a cycle after arm."""
    start = time.time()
    period = 1 / FREF
    r = modeldeck.run(header, params_path, folder, name="model_step", segments=[modeldeck.Segment(0.0, FREF)],
                      tstop=(cycles + 4) * period, mode="hold", band=band, icp=icp, lockcnt=LOCKCNT, vctl0=vctl0,
                      tmax=modeldeck.TMAX_FINE, probes=("vctl", "xtop.t0", "xtop.t8"))
    arm = r.digital["arm"].rises()
    if arm.size == 0:
        raise SpiceError("arm never rose in the model's run")
    t = r.wave["time"]
    r0 = measure.crossings(t, r.wave["xtop.t0"], vdd / 2, "rise")
    r8 = measure.crossings(t, r.wave["xtop.t8"], vdd / 2, "rise")
    errors = measure.phase_errors(r0, r8, period, arm[0], r.tend)
    log(f"model from the same preset ({time.time() - start:.0f} s): arm at cycle {arm[0] * FREF:.1f}; phase error a "
        "cycle after arm, ps: " + " ".join(f"{e * 1e12:.2f}" for e in errors))
    return errors


def main():
    """The loop bench: fit and preset at this corner, the transistor run, the model's; prints the figures."""
    header, netlist, folder = environment()
    vdd = param("vdd")
    log(f"transistor blocks: {', '.join(loopdeck.BLOCKS)}; behavioural: none")
    start = time.time()
    params = modelfit.fit(header, netlist, folder, note=log)
    params_path = params.write(folder / "model_params.sp")
    band, vctl0, kline, v_lock = preset(params)
    icp = ctrlbits.icp_table()[band]
    g_fit = params.gain(band, v_lock, icp)
    cycles = cycles_for(g_fit)
    log(f"band {band}, vctl0 {vctl0:.4f} V, pump code {icp} (the table's; G by the fit {g_fit:.3f}): {cycles} "
        f"reference cycles; fit and preset took {time.time() - start:.0f} s")
    out, errors = closed_loop(header, netlist, folder, vdd, band=band, icp=icp, vctl0=vctl0, cycles=cycles, name="loop")
    model = model_step(header, params_path, folder, vdd, band=band, icp=icp, vctl0=vctl0, cycles=cycles)
    n = min(errors.size, model.size)
    rows = ["cycle,transistor_ps,model_ps"] + [f"{k},{errors[k] * 1e12:.4f},{model[k] * 1e12:.4f}" for k in range(n)]
    (folder / "step.csv").write_text("\n".join(rows) + "\n")
    out.update({
        "model_err_pct": 100 * measure.phase_step_error(errors, model, WINDOW),
        "model_gain": loop_gain(model, float(np.mean(model[n - WINDOW:n]))),
        "g_fit": g_fit, "band": band, "icp": icp, "vctl0_v": vctl0, "kline_ps_per_v": kline * 1e12,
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
