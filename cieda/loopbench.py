"""The closed-loop bench: preset, hold-mode run and figures, for the transistor loop and its stand-ins.

benches/loop.py runs it on transistors (every block of the netlist, no behavioural element but
the sources, the ideal R and C and the logic); benches/loop_beh.py runs closed_loop() with
behavioural blocks (all, or all but those being swapped in) after its own preset. Both follow the
architecture's loop bench and the design review R1, R2 and R10:

  preset  the line bench's method (cieda.linechar) at this corner: the pump's window, every band
          at its edges on the short chain, the band holding 8d = T with the most margin and its
          lock vctl and K_line = d(8d)/dvctl, then the full dline at that point. vctl0 moves the
          full line's 8d to T + PRESET_ERROR (tap 8 late): vctl0 = v_lock + (T + e - 8d_line) / K.
  code    the logic's table code for the band (cieda.ctrlbits.icp_table: the code the chip runs
          there, the design review R18), and the loop gain it gives, G = gain_pfd x Icp x |K_line|
          / C_F (per cycle), from the blocks' design values: Icp = (1 + code) x 20 uA / res_scale
          (the pump's header), C_F = 0.7 pF x cap_scale (the filter's), gain_pfd = 1.17 (net UP
          less DN width over the error, the detectors bench), for sizing the run. The run
          measures G afresh.
  cycles  sized by count from that G (cycles()): arm, then the larger of settling plus the
          measured window and the lock count's run to locked.
  loop    the closed loop from vctl0 in hold mode (cfg_band, cfg_icp as chosen, cfg_lockcnt =
          LOCKCNT = 4: the design review R1), at 1 ps steps at most; every figure over the last
          WINDOW reference cycles, which must lie after arm's rise.

Figures (stdout, as signoff reads them):
    locked        1 if locked rose after arm and stayed high to the end, else 0
    fout_ghz      clk4x's mean frequency over the window
    spe_ps        |static phase error|: tap 8 against the next tap 0, mean over the window
    spe_signed_ps the same with its sign (positive: tap 8 late)
    djpp_ps       clk4x period jitter, peak to peak over the window's rising edges (same run as
                  spe_ps: the design review R2)
    duty_pct      clk4x's duty cycle over the window
    quad_lag_ps   c2q's rise after c2i's (T/8 = 104.2 ps at 1.2 GHz: R10; 3T/8 is the wrong sign)
    power_mw      supply power over the window (every transistor block; the logic is outside)
    settled       1 if the phase error's drift over the window, divided by G, leaves under
                  SETTLE_LIMIT to remove (the plan's second review: a static phase
                  error is read only once settled), else 0
    drift_ps      the phase error's drift per reference cycle over the window
    loop_gain     G per reference cycle, from the error's decay after arm
    g_design      G expected from the design values above
    band, icp     the configuration the run used; vctl0_v, preset_ps: the preset and the first
                  compared pair's error after arm; kline_ps_per_v the line's gain at the preset
    arm_cycle     the reference cycle at which arm rose
    cycles        reference cycles simulated (cycles_for)

A run that fails, or in which arm never rises, the combiners never toggle or the window begins
before arm, raises SpiceError: the bench exits non-zero.
"""

import sys
import time

import numpy as np

from cieda import ctrlbits, linechar, loopdeck, measure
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
MAX_CYCLES = 58          # at most, so that a corner's run stays near 30 minutes of one core (32 to
                         # 36 s of core a reference cycle on transistors, in CI); a corner whose
                         # loop gain needs more reads unsettled, and the row loop_settled says so
GAIN_PFD = 1.17          # net UP-DN width over the phase error (detectors bench)
IUNIT_PUMP = 20e-6       # A, pump unit current at res_scale = 1 (cpump's header)
C_F = 0.7e-12            # F, filter capacitor at cap_scale = 1 (lpf's header)


def log(text):
    print(f"loop: {text}", file=sys.stderr, flush=True)


def preset(header, netlist, folder, vdd):
    """(band, vctl0, K_line in s/V, 8d of the full line at vctl0 by the fit): see the module's notes."""
    period = 1 / FREF
    vlo, vhi = linechar.window(header, netlist, folder)
    log(f"pump window {vlo:.3f} .. {vhi:.3f} V")
    pbias = linechar.bias_table(header, netlist, folder, vdd)
    runs = []
    d = linechar.band_edges(header, netlist, folder, vdd, pbias, vlo, vhi, runs)
    band, v_lock, kline, margin = linechar.lock_point(header, netlist, folder, vdd, pbias, d, vlo, vhi, period,
                                                      linechar.REFINE, runs)
    d8_line = linechar.full_line_8d(header, netlist, folder, vdd, pbias, band, v_lock, period, runs)
    vctl0 = v_lock + (period + PRESET_ERROR - d8_line) / kline
    log(f"lock point band {band} at {v_lock:.4f} V (margin {margin * 1e3:.0f} mV); full line 8d there "
        f"{d8_line * 1e12:.1f} ps; vctl0 {vctl0:.4f} V for tap 8 late by {PRESET_ERROR * 1e12:.0f} ps "
        f"({len(runs)} preset runs, {sum(runs) * 1e9:.1f} ns)")
    if not vlo < vctl0 < vhi:
        raise SpiceError(f"the preset vctl0 {vctl0:.4f} V lies outside the pump window {vlo:.3f} .. {vhi:.3f} V")
    return band, vctl0, kline


def cycles_for(gain):
    """Reference cycles of the run, by count from the loop gain G expected: arm, then the larger of
    (cycles for the preset error to fall under half SETTLE_LIMIT, less half the window, plus the
    window: the drift fitted over the window reads the error near its middle, and a little high)
    and (the lock count's run to locked, plus 4); at most MAX_CYCLES."""
    settle = int(np.ceil(np.log(PRESET_ERROR / (SETTLE_LIMIT / 2)) / -np.log(1 - gain)))
    return min(MAX_CYCLES, ARM_CYCLES + max(settle - WINDOW // 2 + WINDOW, LOCK_CYCLES + 4))


def pump_code(band, kline):
    """(code, G expected): the logic's table code for the band, and its G from the design values."""
    code = ctrlbits.icp_table()[band]
    res, cap = param("res_scale", 1.0), param("cap_scale", 1.0)
    return code, GAIN_PFD * (1 + code) * IUNIT_PUMP / res * abs(kline) / (C_F * cap)


def loop_gain(errors):
    """G per cycle from the decay of the phase error after arm, while it is over 2 ps."""
    e = np.abs(errors)
    big = e > 2e-12
    n = int(np.argmin(big)) if not big.all() else e.size
    if n < 4:
        raise SpiceError(f"too few cycles with an error over 2 ps after arm ({n}) to read the loop gain")
    slope = np.polyfit(np.arange(n, dtype=float), np.log(e[:n]), 1)[0]
    return float(1 - np.exp(slope))


def closed_loop(header, netlist, folder, vdd, *, beh, band, icp, vctl0, cycles, name):
    """Run the closed loop (hold mode, from vctl0) and return its figures over the last WINDOW cycles."""
    half, period = vdd / 2, 1 / FREF
    start = time.time()
    probes = loopdeck.PROBES + ("fine_en",)
    w = loopdeck.run(header, netlist, folder, name=name, minutes=60, fref=FREF, cycles=cycles, beh=beh,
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
    gain = loop_gain(errors)
    window_errors = measure.phase_errors(r0, r8, period, t_from, tend)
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
    }


def main():
    """The transistor loop bench: preset, code and cycles at this corner, the run; prints the figures."""
    header, netlist, folder = environment()
    vdd = param("vdd")
    log(f"transistor blocks: {', '.join(loopdeck.BLOCKS)}; behavioural: none")
    start = time.time()
    band, vctl0, kline = preset(header, netlist, folder, vdd)
    icp, g_design = pump_code(band, kline)
    cycles = cycles_for(g_design)
    log(f"band {band}, vctl0 {vctl0:.4f} V, K_line {kline * 1e12:.0f} ps/V, pump code {icp} (G expected "
        f"{g_design:.3f}): {cycles} reference cycles; preset took {time.time() - start:.0f} s")
    out = closed_loop(header, netlist, folder, vdd, beh=frozenset(), band=band, icp=icp, vctl0=vctl0,
                      cycles=cycles, name="loop")
    out.update({"g_design": g_design, "band": band, "icp": icp, "vctl0_v": vctl0, "kline_ps_per_v": kline * 1e12})
    figures(out)
    return 0


def entry(function):
    """function() as a command: a failed run or a circuit that never did what is measured exits 1."""
    try:
        return function()
    except (SpiceError, ValueError, FileNotFoundError) as error:
        log(f"error: {error}")
        return 1
