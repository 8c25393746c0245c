"""The model's parameters fitted from the transistor blocks at one corner (the architecture, Model
and logic bench; the design review R13 and R19).

    fit(header, netlist, folder, *, note=print_to_stderr) -> cieda.modelparams.ModelParams

At the corner of header (signoff's SIGNOFF_HEADER), with the transistor blocks of netlist
(SIGNOFF_NETLIST: dl_stage, tapbuf, bias, pfd, cdet, cpump, lpf, vwin, refdet), fit() runs these
block simulations in folder, one at a time, and fits every parameter that model/*.sp reads:

  window   vlo, vhi: the pump's control window by cieda.linechar.window's deck and step (the line
           bench's: cieda.pumpwindow's transient with the bias block's sink); the same sweep's UP
           and DN currents over vctl give the pump's shapes.
  line     band SHAPE_BAND at SHAPE_POINTS evenly across [vlo, vhi], every other band at POINTS
           (its edges and a quarter in from each); each point S1's delay d on the line bench's
           short chain (cieda.linechar.chain_deck, pbias from cieda.linechar.bias_table, the
           stimulus' half period 4 d as in lock, rerun while d is off its guess by over 30 %, as
           cieda.linechar.chain_point does) at a largest step of d / LINE_STEPS, 1 to 4 ps (see
           there). The fit is cieda.modelparams.Line's: the dense band gives the shape all bands
           share, each other band a quadratic correction in ln d fitted to its four points by
           least squares (so the residual means something). 8d falls with vctl at every band's
           points, the fit stays within RESIDUAL of them and nowhere rises with vctl (checked).
  lock     the 1.2 GHz lock point from the fitted line, no run of its own: the band holding
           8d = 833.3 ps with the most margin from the window's edges, its vctl and K_line.
           One full dline run there (cieda.linechar.line_deck, as the line bench's check) gives
           8d, which must match the fit's within cieda.linechar.CHAIN_TOL, and dl_fix, the
           reference to buffered tap 0 (D_in and the tap buffer with its consumers).
  pump     the transistor pfd on ideal taps 0, 4 and 8 at 1.2 GHz (PWL, EDGE_PUMP edges; en rises
           before tap 4's first rise, which retimes it) drives cpump at code 0, with its own bias
           block as iref (as in cieda_top); codes 1 to 3, each a cpump with its bias block, are
           driven by exact copies of the pfd's four outputs (ideal voltage-controlled sources):
           every cpump loads the pfd alike (one inv on each output, whatever its code), so a pfd
           of its own would give the same waveforms at three more pfds' cost. vctl is held at the
           lock vctl by a source per code whose current is integrated over each cycle (tap 0's
           edge -/+ T/2). Pairs PUMP_ERRORS: a settling pair from the DC point, then +e, -e and
           0; cp_q(code) is the least-squares slope of the charge over the error (A), checked for
           sign and linearity; gain_pfd = cp_q / Icp, Icp the mean of the DC UP and DN currents
           at the lock vctl (the window sweep). pf_tcq (tap 0 to UP at vdd/2) and pf_trst (the
           UP and DN overlap at zero error) come from the same run. cp_up and cp_dn: UP and DN
           over vctl (0..vdd) of code SHAPE_CODE over their value at the lock vctl, from the
           window sweep (the codes' shapes agree within 0.5 %).
  static   one operating point: the coarse leg's current at the lock vctl (dnc high, cp_qc); the
           leakage into vctl at the window's middle with the pump off at each code (its bias
           block's vctl input on the same node), the filter with rst low and vwin, the largest
           over the codes as a conductance to vss (lf_gleak = |I| / vctl there: the model's one
           leakage term, the sign written in the notes); the precharge with rst high at vctl =
           vdd/2, lf_gpre = I / (vdd - vctl).
  filter   lf_c from a transient: vctl of the filter alone (rst low) ramped by C_STEP from the
           window's middle, C = (charge in, less the leakage) / C_STEP; the same on a node with
           the pump (off), vwin and the bias block beside the filter, written in the notes.
  vwin     DC sweeps of vctl up (0 to vdd) and down in VWIN_STEP steps (each point starts from
           the last, so a hysteresis would show): vw_hi and vw_ih where vhi and vih rise with
           vctl rising, vw_lo and vw_il where vlo and vil rise with vctl falling, vw_h the
           largest difference between a comparator's trip points in the two directions; the
           order lo < il < ih < hi is checked. The vwin bench's 200 ns ramp (benches/vwin.sp)
           reads each comparator late in the direction the ramp moves (5 mV for vhi
           and vih, 9 mV for vlo and vil at tt: their delay at 3.5 mV/ns), which that bench
           reports as hysteresis; on DC the two directions agree within a fraction of a mV, so
           vw_h comes out near 0. The ramp cost 15 s of core at tt, these sweeps about 2
           (modelfit development run, tt).
  refdet   the reference through its driver of kit devices (benches/refdrv.sp, the design review
           R21) into refdet: REF_CYCLES cycles at 1.2 GHz, stopped low for STOP_CYCLES periods,
           then back: rd_tfall (last edge to ref_ok falling), rd_trise (first edge back to ref_ok
           rising).
  cdet     an ideal uniform line (tap k at k d after tap 0), 8d = 0.8 T for two cycles then 1.2 T:
           cd_tg = tap 0's rise to dnc's rise, cd_tcq = tap 4's rise to early's fall.
  stated   ec_tp, ec_tcq, xo_td, ob_td, dv_tcq: the output path and divider are not in this
           bench's blocks and do not bear on the loop's dynamics; fit() states each with its
           source (STATED).

The runs' counts, simulated time and core time go to note() step by step. The runs that start
from a DC point (window, static, filter, vwin) go through cieda.spice.run_dc, which tries the other
sparse solver where the first finds no point (at ff_cold, design failure note
pump-static-convergence); the pump, refdet and cdet runs go through run_own, which tries the other
solver too and, where neither finds the point, starts the deck from a ramped supply (ramped_start;
the pump deck at ss and -40 C, failure note gain-pump-op-n6). Every failure raises
cieda.spice.SpiceError with what failed.
"""

import fcntl
import hashlib
import json
import os
import re
import sys
import time
from pathlib import Path

import numpy as np

from cieda import ctrlbits, linechar, measure, pumpwindow, spe, spice
from cieda.modelparams import BANDS, CODES, DELAYS, Filter, Line, ModelParams, ParamError, Pump, Window
from cieda.spice import SpiceError

T_1G2 = linechar.T_1G2          # reference period at 1.2 GHz: 8d in lock
SHAPE_BAND = 0                  # the band measured densely: its points give every band's shape (cieda.modelparams)
SHAPE_POINTS = 10               # its points, evenly across the window (42 mV apart at tt)
POINTS = (0.0, 0.25, 0.75, 1.0)  # every other band's points, as shares of the window from vlo to vhi
RESIDUAL = 0.02                 # the line's fit against its points, at most
# Largest time step of the chain and full-line runs. The line bench uses 1 ps; at 4 ps every one
# of the sixteen window-edge points at tt and ss moved by -0.06 to +0.15 % and cost 3.5 times
# less core, and the full line's 8d at the tt lock point by +0.02 % (modelfit development runs).
# Fast stages need finer steps: band 0 at ff_cold (d = 37 ps) read up to 2 % off at 4 ps and often
# stopped with "timestep too small" at 3 and 4 ps, and read 0.3 % off at 2 ps. So a chain run's
# step is its guessed d / LINE_STEPS, whole ps from 1 to 4; from 5 ps on some points stopped at
# tt as well. A run that stops so is run again at half its step, then at the line bench's 1 ps.
# With the second cut's line (N = 6) band 0 at ff_cold read 500.7 ps of 8d at 3 ps against 494.6 at
# 1 ps, a point out of line with its neighbours that bent bands 1, 3 and 4's fits upward at the
# window's foot; at d / 24 those points run at 2 ps or finer (failure note line-n6-bank-unit).
TMAX_LINE = "4p"
LINE_STEPS = 24
TMAX_FINE = "1p"
WINDOW_STEP = 0.01              # V, the window sweep's step: cieda.linechar.window's
GUESS_FIRST = 150e-12           # band 0's stage delay at vlo, first guess (cieda.linechar.band_edges)
CHAIN_SLACK = (2.6, 60e-12)     # a chain run lasts half + EDGE + a d_guess + b (cieda.linechar.chain_point)

EDGE_PUMP = 15e-12              # ideal tap edges, 0 to 100 % (the pfd and cdet benches')
T4_FIRST = 100e-12              # tap 4's first rise, which retimes en (high from 30 ps)
PUMP_E = 3e-12                  # phase error of the +e and -e pairs (tap 8 late: +)
PUMP_ERRORS = (0.0, PUMP_E, -PUMP_E, 0.0)  # pair 0 settles from the DC point and is not fitted
# The pfd and pump at a 2 ps largest step: cp_q within 0.7 % of 1 ps runs for codes 1 to 3 and
# 3.5 % for code 0 (tt), at half the core; from 3 ps on the pfd's reset stopped the run with
# "timestep too small" (and at ff_cold from 2 ps). A run that stops so is run again at 1 ps.
TMAX_PUMP = "2p"
LINEARITY = 0.10                # the charge's residual from its line, share of cp_q x e, at most
SHAPE_CODE = 3                  # the shapes' code: the largest current, least moved by leakage at the rails
SHAPE_CLIP = 0.02               # a shape below 0 by at most this (leakage at a rail) reads 0

C_STEP = 0.02                   # V, vctl's ramp in the filter run
C_RAMP = (0.2e-9, 1.2e-9)       # s, the ramp's start and end
C_END = 1.4e-9                  # s, the run's end
VWIN_STEP = 0.002               # V, the comparators' DC sweeps

REF_CYCLES = 4                  # refdet: running cycles before the stop
STOP_CYCLES = 20                # refdet: the stop, in 1.2 GHz periods (16.7 ns; the slowest fall, ss, is 12.6 ns)
BACK_CYCLES = 2                 # refdet: cycles after the reference returns
# refdet's timing is in nanoseconds, but the driver's input node (200 ohm into its gates) stopped
# runs with "timestep too small" at 6 to 10 ps steps (tt, ff) and at 5 ps (ff_cold): 5 ps as the
# refdet bench, then finer for a run that stops so
TMAX_REFDET = ("5p", "2p")
CDET_RATIOS = (0.8, 0.8, 1.2)   # cdet: 8d / T of each cycle; early 1, 1, then 0
TMAX_CDET = ("4p", "2p")        # the samplers decide with tens of ps of margin; 2 ps where 4 stops

# Delays of blocks outside this bench, stated (s). They set no loop dynamics: the output path only
# shapes clk4x and the divider only clocks the logic, which synchronises what it reads.
STATED = {
    "ec_tp": (31e-12, "ecomb's pulse width at tt (its header: 25 ps ff_cold to 42 ps ss)"),
    "ec_tcq": (27e-12, "ecomb's tap to out crossing at tt (the outpath bench: 21 to 35 ps over the corners)"),
    "xo_td": (10e-12, "xor2s, one gate's delay into the buffer (its header: about 7 ps edges), not measured"),
    "ob_td": (15e-12, "obuf, two inverters into 10 fF (its header: 17 ps edges at tt), not measured"),
    "dv_tcq": (30e-12, "div4, a static flip-flop's clock to output, not measured"),
}


def print_to_stderr(message):
    print(f"modelfit: {message}", file=sys.stderr, flush=True)


# ---------------------------------------------------------------- run bookkeeping

def core_seconds():
    """Core seconds used so far by this process's finished children (the ngspice runs)."""
    times = os.times()
    return times.children_user + times.children_system


class Step:
    """One step's runs: count, simulated time and core time, reported by note()."""

    def __init__(self, name, note):
        self.name, self.note = name, note
        self.runs, self.sim = 0, 0.0
        self.core0 = core_seconds()

    def add(self, tstop=0.0):
        self.runs += 1
        self.sim += tstop

    def done(self, extra=""):
        core = core_seconds() - self.core0
        self.note(f"{self.name}: {self.runs} runs, {self.sim * 1e9:.1f} ns simulated, {core:.1f} s of core"
                  + (f"; {extra}" if extra else ""))
        return core


def header_params(header):
    """The .param values of a header as {name: float}; vdd must be among them."""
    path = Path(header)
    if not path.is_file():
        raise SpiceError(f"the header {path} does not exist")
    found = {}
    for line in path.read_text().split("\n"):
        if re.match(r"(?i)^\s*\.param\s", line):
            for name, value in re.findall(r"(\w+)\s*=\s*(\S+)", line):
                try:
                    found[name.lower()] = spice.number(value)
                except SpiceError:
                    raise SpiceError(f"{path}: .param {name} = {value} is not a number") from None
    if "vdd" not in found:
        raise SpiceError(f"{path} sets no .param vdd")
    return found


def corner_name(header):
    """The corner's name: signoff's SIGNOFF_CORNER, else the header's title line ('* tt')."""
    name = spice.corner()
    if name:
        return name
    first = Path(header).read_text().split("\n", 1)[0]
    match = re.fullmatch(r"\*\s*(\S+)\s*", first)
    if not match:
        raise SpiceError(f"no corner name: SIGNOFF_CORNER is not set and {header} has no '* NAME' title")
    return match[1]


def with_tmax(deck, tmax):
    """The deck with its tran line's largest step (1p in cieda.linechar's decks) set to tmax."""
    new, count = re.subn(r"(?m)^(tran\s+\S+\s+\S+\s+0\s+)1p\s*$", rf"\g<1>{tmax}", deck)
    if count != 1:
        raise SpiceError("the line deck has no 'tran STEP STOP 0 1p' line: cieda.linechar's decks changed")
    return new


def ladder(tmax, fine):
    """The steps to try: tmax, half of it, then fine (whole ps, none twice)."""
    first, last = spice.number(tmax), spice.number(fine)
    steps = [first, max(last, float(np.floor(first / 2 / 1e-12)) * 1e-12), last]
    return [f"{x * 1e12:.0f}p" for k, x in enumerate(steps) if x not in steps[:k]]


def stepped(run, name, tmax, fine, note):
    """run(step) at each step of ladder(tmax, fine) in turn while it stops with 'timestep too small'."""
    steps = ladder(tmax, fine)
    for k, step in enumerate(steps):
        try:
            return run(step)
        except SpiceError as error:
            # an operating point that fails names a too small step too: a finer step finds it no better
            if "timestep too small" not in str(error).lower() or no_point(error) or k == len(steps) - 1:
                raise
            note(f"{name}: timestep too small at a {step} step; again at {steps[k + 1]}")


def run_stepped(make, folder, name, tmax, note):
    """Run make(shift) (a deck of cieda.linechar, .nodeset shift as run_dc_safe gives) at largest
    step tmax, and finer (stepped(), down to TMAX_FINE) where it stops with 'timestep too small'."""
    return stepped(lambda step: linechar.run_dc_safe(lambda shift: with_tmax(make(shift), step), folder, name),
                   name, tmax, TMAX_FINE, note)


def run_own(deck, folder, name, tmax, fine, note, other=True):
    """spice.run of a deck of this module whose tran line names {TMAX}, at tmax, and finer
    (stepped(), down to fine) where it stops with 'timestep too small'; where its operating point
    is not found, with_fallbacks() (other=True): at ff_cold the pfd and pump decks' operating points
    are found, or not, by the solver's path (design failure notes pump-static-convergence,
    spe-ff-cold-operating-point; the model bench's pump run of the second-cut pfd at ff_cold solved
    with SPARSE where KLU failed), and at ss and -40 C the pump deck's with neither solver (failure
    note gain-pump-op-n6)."""
    def run(text, label):
        return stepped(lambda step: spice.run(text.replace("{TMAX}", step), folder, label), label, tmax, fine, note)
    return with_fallbacks(run, deck, name, note) if other else run(deck, name)


def no_point(error):
    return "operating point" in str(error).lower()


def with_fallbacks(run, deck, name, note):
    """run(deck, name), and where its operating point is not found, once more with the other sparse
    solver as name_other (the point is unique, so the way it is found moves no result); where that
    finds none either, the deck starts from a ramped supply (ramped_start, as name_ramp then
    name_ramped). run(text, label) runs a deck and returns its log's text."""
    try:
        return run(deck, name)
    except SpiceError as error:
        if not no_point(error):
            raise
        note(f"{name}: no operating point; once more as {name}_other")
    try:
        return run(spice.other_solver(deck), f"{name}_other")
    except SpiceError as error:
        if not no_point(error):
            raise
    return ramped_start(run, deck, name, note)


# The ramped start (the design review R32; known-here, "A nearly floating node" and after). At ss and
# -40 C the pump deck's idle legs' mirror sources, held by leakage and 1 Gohm alone, settle over
# microseconds: 86 mV under vctl 200 ns after the ramp, 5.5 mV after 5 us, 5.3 mV after 20 us
# (failure note gain-pump-op-n6). A step of 1 ns while the supply was below 0.2 V stopped the ramp with 'timestep
# too small'; a PWL point every 0.1 ns of the ramp holds the step short there, and 10 ns steps then
# run 5 us in 5 s of core.
RAMP = 5e-9                     # s, the supply from 0 to vdd
RAMP_POINTS = 50                # PWL points on the ramp (breakpoints)
RAMP_TMAX = 10e-9               # s, the ramp run's largest step
RAMP_SETTLE = (5e-6, 20e-6)     # s, the settling after the ramp: the first, then once more where not settled
RAMP_WINDOW = 4 * RAMP_TMAX     # s, the printed window at the end, over which the drift is read
SETTLE_V = 0.1e-3               # V: settled where no node drifts more than this over as long as the deck runs
RAMPED = "the deck starts from a ramped supply"  # said in the note of a run that takes it


def ramped_start(run, deck, name, note, why="no operating point with either sparse solver"):
    """run() of the deck from the state its circuit reaches on a ramped supply: a transient of the same
    circuit (cieda.spice.ramp_deck: the supply ramped from 0 to vdd over RAMP, every other source held
    at its t = 0 value, under uic) settles RAMP_SETTLE[0], then RAMP_SETTLE[1] where a node still
    drifts; settled where no node's drift over the last RAMP_WINDOW, scaled to the deck's run, exceeds
    SETTLE_V. Its last point's node voltages become the deck's .ic lines (cieda.spice.with_ic: held
    through the operating point, so the devices' internal nodes start consistent), and the deck runs
    as name_ramped. Each step is written to note(); SpiceError where the circuit does not settle."""
    length = spice.tran_stop(deck)
    for k, settle in enumerate(RAMP_SETTLE):
        text = spice.ramp_deck(deck, ramp=RAMP, points=RAMP_POINTS, settle=settle, window=RAMP_WINDOW, tmax=RAMP_TMAX)
        span, nodes = spice.ramp_state(run(text, f"{name}_ramp"), deck)
        drift = {node: (last - first) * length / span for node, (first, last) in nodes.items()}
        worst = max(drift, key=lambda node: abs(drift[node]))
        if abs(drift[worst]) <= SETTLE_V:
            break
        if k == len(RAMP_SETTLE) - 1:
            raise SpiceError(f"{name}: the ramped start has not settled {settle * 1e6:g} us after the ramp: {worst} "
                             f"drifts {drift[worst] * 1e3:+.3f} mV over the deck's {length * 1e9:.2f} ns "
                             f"(> {SETTLE_V * 1e3:g} mV)")
        note(f"{name}_ramp: {worst} still drifts {drift[worst] * 1e3:+.3f} mV over the deck's {length * 1e9:.2f} ns "
             f"{settle * 1e6:g} us after the ramp; once more with {RAMP_SETTLE[k + 1] * 1e6:g} us")
    note(f"{name}: {why}, so {RAMPED} "
         f"(the design review R32): the supply from 0 to vdd over {RAMP * 1e9:g} ns, every other source held at its "
         f"t = 0 value, {settle * 1e6:g} us to settle ({name}_ramp); {len(nodes)} nodes' last values as .ic, the "
         f"largest drift {drift[worst] * 1e3:+.4f} mV ({worst}) over the deck's {length * 1e9:.2f} ns; "
         f"once more as {name}_ramped")
    return run(spice.with_ic(deck, {node: last for node, (_, last) in nodes.items()}), f"{name}_ramped")


def with_klu(deck):
    """The deck solved with KLU: its DC sweeps and operating points cost a third of SPARSE's here
    (the default in this build), the same figures."""
    new, count = re.subn(r"(?m)^(\.options method=trap)\s*$", r"\1 klu", deck)
    if count != 1:
        raise SpiceError("the deck has no '.options method=trap' line to add KLU to")
    return new


def includes(header, netlist):
    return f'.include "{Path(header).resolve()}"\n.include "{Path(netlist).resolve()}"\n'


def clock_pwl(rises, falls, t_end, edge, high_first=False):
    """PWL text of a clock crossing vdd/2 at the given times, edges of `edge` (0 to 100 %)."""
    events = sorted([(t, 1) for t in rises] + [(t, 0) for t in falls])
    level = 1 if high_first else 0
    points = [(0.0, level)]
    for t, new in events:
        if new == level:
            raise ValueError(f"the edge at {t:.4g} s repeats level {new}")
        if t - edge / 2 <= points[-1][0]:
            raise ValueError(f"the edge at {t:.4g} s overlaps the one before")
        points += [(t - edge / 2, level), (t + edge / 2, new)]
        level = new
    if t_end <= points[-1][0]:
        raise ValueError(f"the end {t_end:.4g} s comes before the last edge")
    points.append((t_end, level))
    return "pwl(" + " ".join(f"{t * 1e12:.4f}p {'{vdd}' if v else '0'}" for t, v in points) + ")"


def integral(t, y, a, b):
    """The trapezoid integral of y(t) over [a, b], y interpolated linearly at the ends."""
    if not (t[0] <= a < b <= t[-1]):
        raise ValueError(f"[{a:.4g}, {b:.4g}] s lies outside the waveform's {t[0]:.4g} .. {t[-1]:.4g} s")
    inside = (t > a) & (t < b)
    tt = np.concatenate([[a], t[inside], [b]])
    return float(np.trapezoid(np.interp(tt, t, y), tt))


def edge_near(times, t, span):
    """The one edge of times within t -/+ span, or None."""
    near = times[np.abs(times - t) < span]
    return float(near[0]) if near.size == 1 else None


# ---------------------------------------------------------------- line

def chain_tmax(d_guess):
    """A chain run's largest step: d / LINE_STEPS in whole ps, 1 to 4 ps (see LINE_STEPS)."""
    return f"{int(np.clip(np.floor(d_guess / LINE_STEPS / 1e-12), 1, 4))}p"


def chain_point(header, netlist, folder, band, vctl, d_guess, vdd, pbias, step, note):
    """S1's delay (s) on the line bench's short chain at (band, vctl), the stimulus' half period
    4 x the guess, rerun at the measured delay while it is off the guess by over GUESS_TOL (as
    cieda.linechar.chain_point, at the largest step chain_tmax())."""
    for attempt in range(3):
        half = linechar.HALF * d_guess
        tstop = half + linechar.EDGE + CHAIN_SLACK[0] * d_guess + CHAIN_SLACK[1]
        name = f"chain_b{band}_v{vctl * 1000:.0f}_{attempt}"
        run_stepped(lambda shift: linechar.chain_deck(header, netlist, band, vctl, half, tstop, vdd, pbias, shift),
                    folder, name, chain_tmax(d_guess), note)
        step.add(tstop)
        delay = linechar.tap_delay(Path(folder) / "chain.txt", "t1", vdd, half)
        if delay is None:
            note(f"band {band} vctl {vctl:.3f}: no rise through tap 1 in {tstop * 1e9:.2f} ns; again with twice the time")
            d_guess *= 2
            continue
        if abs(delay - d_guess) <= linechar.GUESS_TOL * delay:
            return delay
        d_guess = delay
    raise SpiceError(f"band {band} at vctl {vctl:.3f} V: no steady rise through the chain in three runs")


def band_points(band, vlo, vhi):
    """A band's vctl points: SHAPE_POINTS evenly for the shape band, POINTS across [vlo, vhi] for the rest."""
    shares = np.linspace(0, 1, SHAPE_POINTS) if band == SHAPE_BAND else POINTS
    return [vlo + float(share) * (vhi - vlo) for share in shares]


def line_points(header, netlist, folder, vdd, pbias, vlo, vhi, step, note):
    """{band: (vctl array, d array)}: every band at band_points(); guesses as cieda.linechar.band_edges
    for the edges, log-linear between them for the interior."""
    points, d_lo, d_hi = {}, {}, {}
    for band in range(BANDS):
        vs = band_points(band, vlo, vhi)
        if band == 0:
            guess_lo = GUESS_FIRST
        else:
            guess_lo = d_lo[band - 1] * (d_lo[band - 1] / d_lo[band - 2] if band > 1 else 1.5)
        d_lo[band] = chain_point(header, netlist, folder, band, vs[0], guess_lo, vdd, pbias, step, note)
        ratio = d_hi[band - 1] / d_lo[band - 1] if band else 0.5
        d_hi[band] = chain_point(header, netlist, folder, band, vs[-1], d_lo[band] * ratio, vdd, pbias, step, note)
        d = [d_lo[band]]
        for v in vs[1:-1]:
            guess = float(np.exp(np.interp(v, [vs[0], vs[-1]], np.log([d_lo[band], d_hi[band]]))))
            d.append(chain_point(header, netlist, folder, band, v, guess, vdd, pbias, step, note))
        d.append(d_hi[band])
        d = np.array(d)
        if np.any(np.diff(d) >= 0):
            raise SpiceError(f"band {band}: 8d does not fall as vctl rises: "
                             + ", ".join(f"{8 * x * 1e12:.0f} ps at {v:.3f} V" for v, x in zip(vs, d)))
        points[band] = (np.array(vs), d)
        note(f"band {band}: 8d " + ", ".join(f"{8 * x * 1e12:.1f}" for x in d) + " ps")
    return points


def tuning_sweep(header, netlist, folder, line, note):
    """Every band at the shape band's SHAPE_POINTS shares of the window, for the datasheet's tuning
    curves: the points the fit measured, and the others on the same short chain, each guessed from
    the fit. {band: (vctl array, 8d array)} in s, sorted by vctl."""
    vdd = header_params(header)["vdd"]
    pbias = linechar.bias_table(header, netlist, folder, vdd)
    step = Step("tuning sweep", note)
    table = {}
    for band, (v_fit, d_fit) in line.points.items():
        vs = np.linspace(v_fit[0], v_fit[-1], SHAPE_POINTS)
        d = {float(v): float(x) for v, x in zip(v_fit, d_fit)}
        for v in vs:
            if min(abs(v - known) for known in d) > 1e-4:
                d[float(v)] = chain_point(header, netlist, folder, band, float(v), float(line.d(band, v)), vdd, pbias,
                                          step, note)
        v_all = np.array(sorted(d))
        table[band] = (v_all, 8 * np.array([d[v] for v in v_all]))
    step.done(f"{sum(v.size for v, _ in table.values())} points over {len(table)} bands")
    return table


def write_tuning(table, path, title):
    """A tuning table as cieda.tuning.read_table reads it: band,vctl_v,d8_s."""
    lines = [f"# {title}", "band,vctl_v,d8_s"]
    for band, (v, d8) in sorted(table.items()):
        lines += [f"{band},{x:.6g},{y:.6g}" for x, y in zip(v, d8)]
    Path(path).write_text("\n".join(lines) + "\n")


def check_line(line):
    """The fit's residual within RESIDUAL, and its slope nowhere positive across every band's span (the
    shape may end flat: a monotone piecewise cubic takes a zero end slope where the data flatten)."""
    residual = line.residual()
    if not residual <= RESIDUAL:
        raise SpiceError(f"the line's fit is off its points by {100 * residual:.2f} % (> {100 * RESIDUAL:.0f} %)")
    for band in line.points:
        if line.rises(band):
            raise SpiceError(f"band {band}: the fitted 8d rises with vctl somewhere in the window")
    return residual


def band_lock(line, band, period, vlo, vhi):
    """vctl in [vlo, vhi] (and the band's measured span) where the band's fitted 8d = period, or None."""
    v = line.points[band][0]
    lo, hi = max(vlo, v[0]), min(vhi, v[-1])
    f = lambda x: 8 * line.d(band, x) - period  # noqa: E731, falls with x
    if not (lo < hi and f(lo) >= 0 >= f(hi)):
        return None
    for _ in range(60):
        mid = (lo + hi) / 2
        lo, hi = (mid, hi) if f(mid) > 0 else (lo, mid)
    return (lo + hi) / 2


def lock_point(line, vlo, vhi, period=T_1G2):
    """(band, vctl, margin, K_line) where the fitted 8d = period, the band with the most margin from
    the window's edges; SpiceError if no band holds it inside [vlo, vhi]."""
    best = None
    for band in range(BANDS):
        x = band_lock(line, band, period, vlo, vhi)
        if x is None:
            continue
        margin = min(x - vlo, vhi - x)
        if best is None or margin > best[2]:
            best = (band, x, margin, float(line.kline(band, x)))
    if best is None:
        raise SpiceError(f"no band of the fitted line gives 8d = {period * 1e12:.1f} ps inside {vlo:.3f} .. {vhi:.3f} V")
    return best


def full_line(header, netlist, folder, vdd, pbias, band, vctl, step, note, period=T_1G2, tmax=TMAX_LINE, name=None):
    """(8d, dl_fix) in s from one full dline run at (band, vctl), the reference at 1 / period (1.2 GHz
    unless given): buffered tap 0 to buffered tap 8, and ref to buffered tap 0 (the line bench's
    deck, ref written too)."""
    half = period / 2
    tstop = half + linechar.EDGE + 9.5 * period / 8 + 80e-12  # as cieda.linechar.full_line_8d

    def make(shift):
        deck = linechar.line_deck(header, netlist, band, vctl, half, tstop, vdd, pbias, shift)
        if deck.count(".endc") != 1:
            raise SpiceError("the line deck has no single .endc: cieda.linechar's decks changed")
        return deck.replace(".endc", "wrdata lineref.txt v(ref) v(t0)\n.endc")

    run_stepped(make, folder, name or f"line_b{band}_v{vctl * 1000:.0f}", tmax, note)
    step.add(tstop)
    d8 = linechar.tap_delay(Path(folder) / "line.txt", "t8", vdd, half)
    if d8 is None:
        raise SpiceError(f"the full line passed no rise from tap 0 to tap 8 at band {band}, vctl {vctl:.3f} V")
    w = spice.read_wrdata(Path(folder) / "lineref.txt", ["ref", "t0"])
    ref = linechar.first_rise(w["time"], w["ref"], vdd / 2, half)
    t0 = linechar.first_rise(w["time"], w["t0"], vdd / 2, ref) if ref else None
    if t0 is None:
        raise SpiceError(f"the full line run has no reference rise through to tap 0 after {half * 1e12:.0f} ps")
    return d8, t0 - ref


# ---------------------------------------------------------------- pump

def pump_plan(errors=PUMP_ERRORS, period=T_1G2):
    """Tap and en times of the pump run: pair k is tap 8 at r0[k] + errors[k] against tap 0 at r0[k]."""
    n = len(errors)
    r0 = np.array([T4_FIRST + period / 2 + k * period for k in range(n)])
    t_end = r0[-1] + period / 2 + 5e-12  # a little past the last pair's window, which the deck's rounding keeps inside
    r4 = np.concatenate([[T4_FIRST], r0[:-1] + period / 2])
    f4 = r0.copy()
    f0 = r0[:-1] + period / 2
    r8 = r0 + np.asarray(errors, float)
    f8 = r8[:-1] + period / 2
    return dict(errors=np.asarray(errors, float), period=period, r0=r0, f0=f0, r4=r4, f4=f4, r8=r8, f8=f8, t_end=t_end)


def pump_deck(header, netlist, v_lock, plan):
    """The pump run's deck; its tran line names {TMAX}."""
    e = EDGE_PUMP
    lines = [
        "* modelfit: the pump's net charge a cycle per phase error, pfd on ideal taps into cpump, vctl held",
        includes(header, netlist).rstrip(),
        f".param vlock={v_lock:.6f}",
        "Vdd vdd 0 {vdd}",
        f"Vt0 t0 0 {clock_pwl(plan['r0'], plan['f0'], plan['t_end'], e)}",
        f"Vt4 t4 0 {clock_pwl(plan['r4'], plan['f4'], plan['t_end'], e)}",
        f"Vt8 t8 0 {clock_pwl(plan['r8'], plan['f8'], plan['t_end'], e)}",
        "Ven en 0 pwl(0 0 20p 0 40p {vdd})",
        "xpfd t0 t8 t4 en up upb dn dnb vdd 0 pfd",
        "* code 0's pump on the pfd; codes 1 to 3 on exact copies of its outputs (every pump loads",
        "* the pfd alike: one inv on each output, whatever its code). Each pump has its bias block",
        "* as iref, its vctl input on the held vctl, as in cieda_top.",
    ]
    for code in range(CODES):
        i1, i0 = ctrlbits.code_rails(code)
        ins = ["up", "upb", "dn", "dnb"]
        if code:
            lines += [f"E{name}{code} {name}{code} 0 {name} 0 1" for name in ins]
            ins = [f"{name}{code}" for name in ins]
        lines += [
            f"xcp{code} {' '.join(ins)} 0 {i1} {i0} ir{code} 0 vc{code} vdd 0 cpump",
            f"xb{code} vc{code} pb{code} ir{code} vdd 0 bias",
            f"Vc{code} vc{code} 0 {{vlock}}",
        ]
    probes = "v(up) v(dn) " + " ".join(f"i(Vc{code})" for code in range(CODES))
    lines += [
        "* KLU: SPARSE failed the operating point of this deck at ff_cold",
        ".options method=trap klu",
        ".control",
        f"tran 0.5p {plan['t_end'] * 1e12:.3f}p 0 {{TMAX}}",
        f"wrdata pump.txt {probes}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


PUMP_WAVES = ["up", "dn"] + [f"i{code}" for code in range(CODES)]


def charge_slope(errors, charges, linearity=LINEARITY):
    """(slope, offset, nonlinearity) of charges against errors by least squares; nonlinearity is the
    largest residual over slope x the largest |error|. SpiceError unless the slope is positive
    (more charge into vctl for a later tap 8) and the nonlinearity at most linearity (None: any)."""
    x, y = np.asarray(errors, float), np.asarray(charges, float)
    if x.shape != y.shape or x.size < 3 or np.ptp(x) <= 0 or not np.all(np.isfinite(y)):
        raise SpiceError(f"the pump's charge needs three or more errors with finite charges, not {x.size}")
    slope, offset = np.polyfit(x, y, 1)
    if not slope > 0:
        raise SpiceError(f"the pump's net charge falls as tap 8 comes later ({slope:.3g} C/s): the sign is wrong")
    nonlinearity = float(np.max(np.abs(y - (offset + slope * x))) / (slope * np.max(np.abs(x))))
    if linearity is not None and nonlinearity > linearity:
        raise SpiceError(f"the pump's net charge departs from its line by {100 * nonlinearity:.1f} % of the "
                         f"charge at the largest error (> {100 * linearity:.0f} %)")
    return float(slope), float(offset), nonlinearity


def pump_measure(w, plan, vdd, codes=range(CODES), linearity=LINEARITY):
    """From the pump run's waveforms: {q: per code (A), zero: per code, the error of zero net charge
    (s, + tap 8 late), charges: per code per pair (C), tcq, trst, width_gain (the pfd's net UP-DN
    width over the error)}, for the codes given (waves i<code>); linearity as charge_slope's."""
    t, T = w["time"], plan["period"]
    up_r, up_f = measure.crossings(t, w["up"], vdd / 2, "rise"), measure.crossings(t, w["up"], vdd / 2, "fall")
    dn_r, dn_f = measure.crossings(t, w["dn"], vdd / 2, "rise"), measure.crossings(t, w["dn"], vdd / 2, "fall")
    pulses = []
    for k, (r0, r8) in enumerate(zip(plan["r0"], plan["r8"])):
        ur, dr = edge_near(up_r, r0 + T / 8, T / 4), edge_near(dn_r, r8 + T / 8, T / 4)
        if ur is None or dr is None:
            raise SpiceError(f"the pump run's pair {k} has no single UP or DN pulse after tap 0 at {r0 * 1e9:.3f} ns")
        uf, df = up_f[up_f > ur], dn_f[dn_f > dr]
        if uf.size == 0 or df.size == 0 or uf[0] - ur > T / 2 or df[0] - dr > T / 2:
            raise SpiceError(f"the pump run's pair {k}: UP or DN did not fall within half a cycle")
        pulses.append((ur, float(uf[0]), dr, float(df[0])))
    fitted = range(1, len(plan["errors"]))  # pair 0 settles from the DC point
    errors = plan["errors"][list(fitted)]
    charges, q, zero = {}, {}, {}
    for code in codes:
        charges[code] = [integral(t, w[f"i{code}"], r0 - T / 2, r0 + T / 2) for r0 in plan["r0"]]
        q[code], offset, _ = charge_slope(errors, [charges[code][k] for k in fitted], linearity)
        zero[code] = -offset / q[code]  # the error of zero net charge: the pump's and pfd's static offset
    at_zero = [k for k in fitted if plan["errors"][k] == 0]
    if not at_zero:
        raise SpiceError("the pump run has no zero-error pair after the settling one")
    trst = float(np.mean([min(pulses[k][1], pulses[k][3]) - max(pulses[k][0], pulses[k][2]) for k in at_zero]))
    tcq = float(np.mean([pulses[k][0] - plan["r0"][k] for k in fitted]))
    nets = [(p[1] - p[0]) - (p[3] - p[2]) for p in pulses]
    width_gain = float(np.polyfit(errors, [nets[k] for k in fitted], 1)[0])
    if not (trst > 0 and tcq > 0):
        raise SpiceError(f"the pump run's pfd timing is not causal: tcq {tcq * 1e12:.2f} ps, overlap {trst * 1e12:.2f} ps")
    return dict(q=q, zero=zero, charges=charges, tcq=tcq, trst=trst, width_gain=width_gain)


def shapes(pw, v_lock, code=SHAPE_CODE):
    """(vctl, UP, DN): code's DC currents over vctl from the window sweep, each over its value at
    v_lock; a value below 0 by up to SHAPE_CLIP (leakage of the other sign at a rail) reads 0.
    Returns the shapes and the largest such clip."""
    v = np.asarray(pw.vctl, float)
    out, clip = [], 0.0
    for name, current in (("UP", pw.iup[code]), ("DN", pw.idn[code])):
        at = float(np.interp(v_lock, v, current))
        if not at > 0:
            raise SpiceError(f"the window sweep's {name} current at code {code} is {at:.3g} A at the lock vctl {v_lock:.3f} V")
        shape = np.asarray(current, float) / at
        if np.min(shape) < -SHAPE_CLIP:
            raise SpiceError(f"the {name} current at code {code} runs the wrong way by {-np.min(shape):.1%} of its "
                             f"lock value at {v[np.argmin(shape)]:.3f} V")
        clip = max(clip, float(-min(0.0, np.min(shape))))
        out.append(np.maximum(shape, 0.0))
    return v, out[0], out[1], clip


# ---------------------------------------------------------------- static: leakage, precharge, coarse leg

def static_deck(header, netlist, v_mid, v_lock):
    lines = [
        "* modelfit: leakage into vctl at the window's middle, the precharge, the coarse leg at the lock vctl",
        includes(header, netlist).rstrip(),
        f".param vmid={v_mid:.6f} vlock={v_lock:.6f}",
        "Vdd vdd 0 {vdd}",
        "* the pump off at each code, its bias block's vctl input on the same node; the filter, rst low; vwin",
        "Vm vm 0 {vmid}",
    ]
    for code in range(CODES):
        i1, i0 = ctrlbits.code_rails(code)
        lines += [f"Vl{code} vm l{code} 0",
                  f"xl{code} 0 vdd 0 vdd 0 {i1} {i0} lr{code} 0 l{code} vdd 0 cpump",
                  f"xlb{code} l{code} lp{code} lr{code} vdd 0 bias"]
    lines += [
        "Vlf vm lf 0",
        "xlf lf 0 vdd 0 lpf",
        "Vlw vm lw 0",
        "xlw lw lwh lwl lwih lwil vdd 0 vwin",
        "* the precharge: rst high, vctl at vdd/2",
        "Vgp gp 0 {vdd/2}",
        "xgp gp vdd vdd 0 lpf",
        "* the coarse leg: dnc high, code 0, at the lock vctl",
        "Vq vq 0 {vlock}",
        "Vqa vq qa 0",
        "xq 0 vdd 0 vdd vdd 0 0 qr 0 qa vdd 0 cpump",
        "xqb qa qp qr vdd 0 bias",
        ".options klu",
        ".control",
        "op",
        *[f"let leak{code} = -(i(Vl{code}) + i(Vlf) + i(Vlw))" for code in range(CODES)],
        "let ipre = i(Vgp)",
        "let icoarse = i(Vqa)",
        "print " + " ".join(f"leak{code}" for code in range(CODES)) + " ipre icoarse",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def static_parse(log):
    """{leak: per code (A, + charges vctl), ipre, icoarse} from the static run's log."""
    found = spice.measures(log)
    names = [f"leak{code}" for code in range(CODES)] + ["ipre", "icoarse"]
    missing = [name for name in names if name not in found]
    if missing:
        raise SpiceError(f"the static run printed no {', '.join(missing)}")
    if not (found["ipre"] > 0 and found["icoarse"] > 0):
        raise SpiceError(f"the precharge ({found['ipre']:.3g} A) or the coarse leg ({found['icoarse']:.3g} A) "
                         "runs the wrong way")
    return {"leak": [found[f"leak{code}"] for code in range(CODES)], "ipre": found["ipre"], "icoarse": found["icoarse"]}


# ---------------------------------------------------------------- filter capacitance

def cap_deck(header, netlist, v_mid):
    r0, r1 = C_RAMP
    ramp = f"pwl(0 {{vmid}} {r0 * 1e9:g}n {{vmid}} {r1 * 1e9:g}n {{vmid+cstep}} {C_END * 1e9:g}n {{vmid+cstep}})"
    return "\n".join([
        "* modelfit: the capacitance on vctl, the filter alone and with the pump (off), vwin and bias beside it",
        includes(header, netlist).rstrip(),
        f".param vmid={v_mid:.6f} cstep={C_STEP:g}",
        "Vdd vdd 0 {vdd}",
        f"Vca ca 0 {ramp}",
        "xfa ca 0 vdd 0 lpf",
        f"Vcb cb 0 {ramp}",
        "xfb cb 0 vdd 0 lpf",
        "xpb 0 vdd 0 vdd 0 vdd vdd br 0 cb vdd 0 cpump",
        "xbb cb bp br vdd 0 bias",
        "xwb cb wh wl wih wil vdd 0 vwin",
        ".options method=trap",
        ".control",
        f"tran 1p {C_END * 1e9:g}n 0 5p",
        "wrdata cap.txt i(Vca) i(Vcb)",
        ".endc",
        ".end",
    ]) + "\n"


def capacitance(t, i_source, step=C_STEP, ramp=C_RAMP, end=C_END):
    """C (F) from a source's current while it ramps a node by `step` over `ramp`: the charge it
    delivers (its current flows out of the node into the source, so the charge in is minus its
    integral), less the leakage's, taken as the mean of its current before and after the ramp."""
    t = np.asarray(t, float)
    i = -np.asarray(i_source, float)
    r0, r1 = ramp
    before = float(np.interp(r0 / 2, t, i))
    after = float(np.interp((r1 + end) / 2, t, i))
    a, b = r0 / 2, (r1 + end) / 2
    charge = integral(t, i, a, b) - (before + after) / 2 * (b - a)
    c = charge / step
    if not c > 0:
        raise SpiceError(f"the filter run gives a capacitance of {c:.3g} F")
    return c


# ---------------------------------------------------------------- window comparators

def vwin_deck(header, netlist, vdd):
    return "\n".join([
        "* modelfit: the window comparators on DC sweeps of vctl, up then down (each point from the last)",
        includes(header, netlist).rstrip(),
        "Vdd vdd 0 {vdd}",
        "Vc vctl 0 0",
        "xw vctl vhi vlo vih vil vdd 0 vwin",
        ".options klu",
        ".control",
        f"dc Vc 0 {vdd:.6g} {VWIN_STEP:g}",
        "wrdata vwin_up.txt v(vhi) v(vlo) v(vih) v(vil)",
        f"dc Vc {vdd:.6g} 0 {-VWIN_STEP:g}",
        "wrdata vwin_down.txt v(vhi) v(vlo) v(vih) v(vil)",
        ".endc",
        ".end",
    ]) + "\n"


VWIN_WAVES = ["vhi", "vlo", "vih", "vil"]


def vwin_window(header, netlist, folder, vdd, note):
    """The window comparators' trips (Window) from vwin_deck's DC sweeps up and down, run in folder."""
    spice.run_dc(vwin_deck(header, netlist, vdd), folder, "vwin", note=note)
    return vwin_trips(spice.read_wrdata(Path(folder) / "vwin_up.txt", VWIN_WAVES),
                      spice.read_wrdata(Path(folder) / "vwin_down.txt", VWIN_WAVES), vdd)


def trip(v, y, level, rising_output):
    """The one vctl at which y crosses level in the given direction along the sweep order of v,
    interpolated; SpiceError unless there is exactly one crossing in that direction."""
    v, y = np.asarray(v, float), np.asarray(y, float)
    s = y - level if rising_output else level - y
    k = np.flatnonzero((s[:-1] < 0) & (s[1:] >= 0))
    back = np.flatnonzero((s[:-1] >= 0) & (s[1:] < 0))
    if k.size != 1 or back.size:
        raise SpiceError(f"a comparator switched {k.size} times {'up' if rising_output else 'down'} "
                         f"and {back.size} times back on one sweep")
    i = k[0]
    return float(v[i] + (0 - s[i]) / (s[i + 1] - s[i]) * (v[i + 1] - v[i]))


def vwin_trips(up, down, vdd):
    """Window (hi, ih, il, lo, h) from the up and down sweeps {name: output, 'time': vctl}:
    vhi, vih rising on the way up; vlo, vil rising on the way down; h the largest difference
    between a comparator's trip points in the two directions (0 where none)."""
    on = {"vhi": trip(up["time"], up["vhi"], vdd / 2, True), "vih": trip(up["time"], up["vih"], vdd / 2, True),
          "vlo": trip(down["time"], down["vlo"], vdd / 2, True), "vil": trip(down["time"], down["vil"], vdd / 2, True)}
    off = {"vhi": trip(down["time"], down["vhi"], vdd / 2, False), "vih": trip(down["time"], down["vih"], vdd / 2, False),
           "vlo": trip(up["time"], up["vlo"], vdd / 2, False), "vil": trip(up["time"], up["vil"], vdd / 2, False)}
    h = max(0.0, on["vhi"] - off["vhi"], on["vih"] - off["vih"], off["vlo"] - on["vlo"], off["vil"] - on["vil"])
    try:
        return Window(hi=on["vhi"], ih=on["vih"], il=on["vil"], lo=on["vlo"], h=h)
    except ParamError as error:
        raise SpiceError(f"the window comparators: {error}") from None


# ---------------------------------------------------------------- refdet

def refdet_plan(period=T_1G2):
    rises = [period / 2 + k * period for k in range(REF_CYCLES)]
    falls = [t + period / 2 for t in rises]
    stop = falls[-1]
    back = stop + STOP_CYCLES * period
    rises += [back + k * period for k in range(BACK_CYCLES)]
    falls += [t + period / 2 for t in rises[REF_CYCLES:]]
    return dict(rises=rises, falls=falls, stop=stop, back=back, t_end=falls[-1] + period / 4)


def refdet_deck(header, netlist, plan):
    return "\n".join([
        "* modelfit: refdet, the reference through its driver, stopped low and back",
        includes(header, netlist).rstrip(),
        f'.include "{spice.ROOT / "benches" / "refdrv.sp"}"',
        "Vdd vdd 0 {vdd}",
        f"Vsrc src 0 {clock_pwl(plan['rises'], plan['falls'], plan['t_end'], linechar.EDGE)}",
        "xdrv src ref vdd 0 refdrv",
        "xrdet ref ref_ok vdd 0 refdet",
        "xlo ref_ok ref_ok_l vdd 0 inv",
        ".options method=trap",
        ".control",
        f"tran 1p {plan['t_end'] * 1e9:.6g}n 0 {{TMAX}} uic",
        "wrdata refdet.txt v(ref) v(ref_ok)",
        ".endc",
        ".end",
    ]) + "\n"


def refdet_times(w, plan, vdd):
    """(rd_tfall, rd_trise) in s: the reference's last fall at the stop to ref_ok falling, its first
    rise back to ref_ok rising; SpiceError unless ref_ok was high before the stop and did both."""
    t = w["time"]
    ref_r, ref_f = measure.crossings(t, w["ref"], vdd / 2, "rise"), measure.crossings(t, w["ref"], vdd / 2, "fall")
    ok_r, ok_f = measure.crossings(t, w["ref_ok"], vdd / 2, "rise"), measure.crossings(t, w["ref_ok"], vdd / 2, "fall")
    last = ref_f[(ref_f > plan["stop"] - T_1G2 / 4) & (ref_f < plan["stop"] + T_1G2 / 4)]
    first = ref_r[(ref_r > plan["back"] - T_1G2 / 4) & (ref_r < plan["back"] + T_1G2 / 4)]
    if last.size != 1 or first.size != 1:
        raise SpiceError("the refdet run's reference has no single edge at the stop or the return")
    running = np.interp(last[0] - 1e-12, t, w["ref_ok"])
    if not running > vdd / 2:
        raise SpiceError("ref_ok was not high on the running reference before the stop")
    fall = ok_f[(ok_f > last[0]) & (ok_f < first[0])]
    rise = ok_r[ok_r > first[0]]
    if fall.size != 1:
        raise SpiceError(f"ref_ok fell {fall.size} times in the {STOP_CYCLES}-period stop (once expected)")
    if rise.size == 0:
        raise SpiceError("ref_ok did not rise after the reference came back")
    return float(fall[0] - last[0]), float(rise[0] - first[0])


# ---------------------------------------------------------------- cdet

CDET_TAPS = (0, 1, 2, 4, 5, 8, 9)


def cdet_plan(ratios=CDET_RATIOS, period=T_1G2):
    """A uniform line on an ideal 50 % reference: cycle j's tap k rises at s_j + k 8d_j / 8; 8d
    only grows, so no tap pulse is swallowed. Two lead cycles fill the line before cycle 0."""
    lead = 1
    start = 200e-12 + lead * period
    s = [start + (j - lead) * period for j in range(len(ratios) + lead)]
    r = [ratios[0]] * lead + list(ratios)
    t_end = s[-1] + 4 * ratios[-1] * period / 8 + 150e-12  # early falls after the last cycle's tap 4
    taps = {}
    for k in CDET_TAPS:
        rises = [s[j] + k * r[j] * period / 8 for j in range(len(s))]
        falls = [x + period / 2 for x in rises]
        events = sorted([(x, 1) for x in rises] + [(x, 0) for x in falls])
        before = [e for e in events if e[0] < linechar.EDGE]
        kept = [e for e in events if linechar.EDGE <= e[0] < t_end - linechar.EDGE]
        high = bool(before) and before[-1][1] == 1
        taps[k] = ([x for x, v in kept if v], [x for x, v in kept if not v], high)
    return dict(s=s[lead:], ratios=list(ratios), taps=taps, t_end=t_end, period=period)


def cdet_deck(header, netlist, plan):
    taps = [f"Vt{k} t{k} 0 {clock_pwl(r, f, plan['t_end'], EDGE_PUMP, high)}" for k, (r, f, high) in plan["taps"].items()]
    return "\n".join([
        "* modelfit: cdet on an ideal uniform line, 8d = 0.8 T then 1.2 T",
        includes(header, netlist).rstrip(),
        "Vdd vdd 0 {vdd}",
        *taps,
        "xcdet t0 t1 t2 t4 t5 t8 t9 vdd dnc early win_ok 0 vdd 0 cdet",
        "* loads: the pump's coarse leg (4 fins of gate), a synchroniser's inv on early and win_ok",
        "Nldnc vdd dnc 0 0 nmos_lvt l=20n nfin=4",
        "xle early early_l vdd 0 inv",
        "xlw win_ok win_l vdd 0 inv",
        ".options method=trap",
        ".control",
        f"tran 1p {plan['t_end'] * 1e9:.6g}n 0 {{TMAX}} uic",
        "wrdata cdet.txt v(t0) v(t4) v(dnc) v(early)",
        ".endc",
        ".end",
    ]) + "\n"


def cdet_times(w, plan, vdd):
    """(cd_tcq, cd_tg) in s: tap 4's rise to early's fall where 8d steps to 1.2 T; tap 0's rise to
    dnc's rise, the mean over the 0.8 T cycles after early rose."""
    t, T = w["time"], plan["period"]
    s, ratios = plan["s"], plan["ratios"]
    j = next((k for k, r in enumerate(ratios) if r > 1), None)
    if j is None or j == 0:
        raise SpiceError("the cdet plan has no step from 8d below T to above it")
    t4 = s[j] + 4 * ratios[j] * T / 8
    falls = measure.crossings(t, w["early"], vdd / 2, "fall")
    fall = falls[(falls > t4) & (falls < t4 + T / 2)]
    if fall.size != 1:
        raise SpiceError("early did not fall once after tap 4 where 8d stepped to 1.2 T")
    dnc = measure.crossings(t, w["dnc"], vdd / 2, "rise")
    early_r = measure.crossings(t, w["early"], vdd / 2, "rise")
    gates = []
    for k in range(j):
        got = dnc[(dnc > s[k]) & (dnc < s[k] + ratios[k] * T / 8)]
        if got.size == 1 and (early_r.size == 0 or early_r[0] < s[k]):
            gates.append(got[0] - s[k])
    if not gates:
        raise SpiceError("cdet gave no dnc pulse on tap 0 while early was high at 8d = 0.8 T")
    return float(fall[0] - t4), float(np.mean(gates))


# ---------------------------------------------------------------- the fit

FIT_CELLS = ("dl_stage", "tapbuf", "bias", "pfd", "cdet", "cpump", "lpf", "vwin", "refdet")


def fit(header, netlist, folder, *, note=print_to_stderr):
    """ModelParams at the corner of header from the transistor blocks of netlist (see the module's
    notes), or the same fit that another bench of the same signoff run made (shared_fit); every
    failure raises SpiceError."""
    try:
        return shared_fit(Path(header), Path(netlist), Path(folder), note)
    except ValueError as error:  # a waveform, plan or parameter that could not be measured or used
        raise SpiceError(f"the model's fit: {error}") from error


def fit_key(header, netlist):
    """A digest of what the fit reads: the corner's header and the text of the subcircuits it
    instantiates (FIT_CELLS and every subcircuit under them), whatever else the bench's netlist holds."""
    library = spe.subcircuits(netlist.read_text())
    need, todo = set(), list(FIT_CELLS)
    while todo:
        name = todo.pop()
        if name in need or name not in library:
            continue
        need.add(name)
        for line in library[name][1:]:
            words = line.split()
            if words and words[0].lower().startswith("x"):
                todo.append([w for w in words if "=" not in w][-1].lower())
    digest = hashlib.sha256(header.read_bytes())
    for name in sorted(need):
        digest.update("\n".join(library[name]).encode())
    return digest.hexdigest()[:20]


def shared_fit(header, netlist, folder, note):
    """_fit(), once for each corner and netlist in a signoff run: the benches of one run (the folder's
    nearest ancestor named spec is the run's) that fit the same header and the same subcircuits (fit_key)
    share it through the run's fitcache folder, one fitting while the others wait on its lock. At tt five
    benches fitted alike, about a minute of core each (a quarter of the model bench's core). Outside a
    run's spec folder every call fits."""
    root = next((parent.parent for parent in folder.resolve().parents if parent.name == "spec"), None)
    if root is None:
        return _fit(header, netlist, folder, note)
    cache = root / "fitcache"
    cache.mkdir(exist_ok=True)
    key = fit_key(header, netlist)
    record = cache / f"{key}.json"
    with open(cache / f"{key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)  # released when the file closes
        if record.is_file():
            shared = json.loads(record.read_text())
            note(f"corner {shared['params']['corner']}: the model's fit made by the {shared['bench']} bench of this run "
                 f"({shared['folder']}), the same header and subcircuits ({record.name})")
            return ModelParams.from_record(shared["params"])
        params = _fit(header, netlist, folder, note)
        text = json.dumps({"bench": folder.parent.name, "folder": str(folder), "params": params.record()})
        record.with_suffix(".tmp").write_text(text)
        record.with_suffix(".tmp").replace(record)
        return params


def fit_into(header, netlist, folder, *, note=print_to_stderr):
    """fit() at the corner, its parameter file written to folder/model_params.sp and its fitted numbers
    to folder/model_fit.json (the record that cieda.codetable and the datasheet read): (params, path)."""
    start = time.time()
    params = fit(header, netlist, folder, note=note)
    path = params.write(Path(folder) / "model_params.sp")
    (Path(folder) / "model_fit.json").write_text(json.dumps(params.record(), indent=1))
    note(f"fit took {time.time() - start:.0f} s; parameters in {path}")
    return params, path


def _fit(header, netlist, folder, note):
    if not netlist.is_file():
        raise SpiceError(f"the netlist {netlist} does not exist")
    if not folder.is_dir():
        raise SpiceError(f"the run folder {folder} does not exist")
    text = netlist.read_text().lower()
    missing = [cell for cell in FIT_CELLS
               if f".subckt {cell} " not in text]
    if missing:
        raise SpiceError(f"the netlist {netlist} holds no {', '.join(missing)}: list them in the bench's cells")
    params = header_params(header)
    vdd = params["vdd"]
    corner = corner_name(header)
    core0, wall0 = core_seconds(), time.time()
    notes = []
    note(f"corner {corner}: fitting the model from the transistor blocks")

    # ---- window: the line bench's, its sweep kept for the pump's shapes ----
    step = Step("window", note)
    # SPARSE: the window's transient costs 4.2 to 4.6 s of core with it, 4.7 to 5.5 s with KLU (tt to
    # ff_cold; failure note pump-window-transient)
    pw = pumpwindow.parse(spice.run(pumpwindow.deck(header, netlist, iref="bias", step=WINDOW_STEP),
                                    folder, "pumpwindow"))
    vlo, vhi = pw.lo, pw.hi
    step.add(pumpwindow.START + pumpwindow.RAMP)
    pbias = linechar.bias_table(header, netlist, folder, vdd)
    step.add()
    step.done(f"vlo {vlo:.4f} V, vhi {vhi:.4f} V")
    notes.append(f"window: vlo {vlo:.4f} V, vhi {vhi:.4f} V (UP and DN within 10 % at every code; "
                 "cieda.linechar.window's transient, the bias block's sink)")

    # ---- line ----
    step = Step("line", note)
    points = line_points(header, netlist, folder, vdd, pbias, vlo, vhi, step, note)
    try:
        line = Line(points=points, dl_fix=1e-12)  # dl_fix follows from the full line run
    except ParamError as error:
        raise SpiceError(f"the line: {error}") from None
    residual = check_line(line)
    band, v_lock, margin, kline = lock_point(line, vlo, vhi)
    note(f"1.2 GHz lock point by the fit: band {band}, vctl {v_lock:.4f} V (margin {margin * 1e3:.0f} mV), "
         f"K_line {kline * 1e12:.0f} ps/V")
    d8_line, dl_fix = full_line(header, netlist, folder, vdd, pbias, band, v_lock, step, note)
    err = (8 * float(line.d(band, v_lock)) - d8_line) / d8_line
    if abs(err) > linechar.CHAIN_TOL:
        raise SpiceError(f"at the lock point the fitted chain's 8d differs from the full line's {d8_line * 1e12:.1f} ps "
                         f"by {100 * err:+.2f} % (> {100 * linechar.CHAIN_TOL:.0f} %)")
    line = Line(points=points, dl_fix=dl_fix)
    step.done(f"fit residual {100 * residual:.3f} %; full line 8d {d8_line * 1e12:.1f} ps at the lock point "
              f"(fit {100 * err:+.2f} %), dl_fix {dl_fix * 1e12:.1f} ps")
    notes.append(f"line: band {SHAPE_BAND} at {SHAPE_POINTS} points over the window (the shape), the others at "
                 f"{len(POINTS)}, on the short chain; fit residual "
                 f"{100 * residual:.3f} %; 1.2 GHz lock: band {band}, vctl {v_lock:.4f} V (margin {margin * 1e3:.0f} mV), "
                 f"K_line {kline * 1e12:.0f} ps/V; full line 8d there {d8_line * 1e12:.1f} ps (fit {100 * err:+.2f} %); "
                 f"dl_fix {dl_fix * 1e12:.1f} ps")

    # ---- pump ----
    step = Step("pump", note)
    plan = pump_plan()
    said = []
    run_own(pump_deck(header, netlist, v_lock, plan), folder, "pump", TMAX_PUMP, TMAX_FINE,
            lambda message: (said.append(message), note(message)))
    ramped = [message for message in said if RAMPED in message]
    step.add(plan["t_end"])
    found = pump_measure(spice.read_wrdata(folder / "pump.txt", PUMP_WAVES), plan, vdd)
    icp = [float(np.interp(v_lock, pw.vctl, (pw.iup[c] + pw.idn[c]) / 2)) for c in range(CODES)]
    gain = [found["q"][c] / icp[c] for c in range(CODES)]
    shape_v, shape_up, shape_dn, clip = shapes(pw, v_lock)
    step.done("q " + ", ".join(f"{found['q'][c] * 1e6:.2f}" for c in range(CODES)) + " uA; gain_pfd "
              + ", ".join(f"{g:.3f}" for g in gain) + "; zero net charge at "
              + ", ".join(f"{found['zero'][c] * 1e12:+.3f}" for c in range(CODES)) + " ps")

    # ---- static: coarse leg, leakage, precharge ----
    step = Step("static", note)
    v_mid = (vlo + vhi) / 2
    static = static_parse(spice.run_dc(static_deck(header, netlist, v_mid, v_lock), folder, "static", note=note))
    step.add()
    worst = max(range(CODES), key=lambda c: abs(static["leak"][c]))
    leak = static["leak"][worst]
    gleak = abs(leak) / v_mid
    gpre = static["ipre"] / (vdd - vdd / 2)
    step.done(f"coarse leg {static['icoarse'] * 1e6:.2f} uA; leakage {leak * 1e9:+.3f} nA (code {worst}); "
              f"precharge {gpre * 1e3:.3f} mS")
    try:
        pump = Pump(q=tuple(found["q"][c] for c in range(CODES)), qc=static["icoarse"], v_lock=v_lock,
                    zero=tuple(found["zero"][c] for c in range(CODES)),
                    shape_v=shape_v, shape_up=shape_up, shape_dn=shape_dn)
    except ParamError as error:
        raise SpiceError(f"the pump: {error}") from None
    notes.append("pump: q = " + ", ".join(f"{found['q'][c] * 1e6:.2f}" for c in range(CODES))
                 + f" uA at codes 0..3 (pfd + cpump at vctl {v_lock:.4f} V, errors +-{PUMP_E * 1e12:g} ps); "
                 "Icp = " + ", ".join(f"{x * 1e6:.2f}" for x in icp) + " uA; gain_pfd = q / Icp = "
                 + ", ".join(f"{g:.3f}" for g in gain) + f" (the pfd's net width alone {found['width_gain']:.3f}); "
                 "zero net charge at " + ", ".join(f"{found['zero'][c] * 1e12:+.3f}" for c in range(CODES))
                 + " ps of error (the pump's and pfd's static offset, cp_z); "
                 f"coarse leg {static['icoarse'] * 1e6:.2f} uA; shapes of code {SHAPE_CODE}"
                 + (f", clipped at 0 by up to {100 * clip:.2f} % at a rail" if clip else "")
                 + (f"; the pump run: {ramped[-1].split(': ', 1)[1]}" if ramped else ""))

    # ---- filter ----
    step = Step("filter", note)
    spice.run_dc(cap_deck(header, netlist, v_mid), folder, "cap", note=note)
    step.add(C_END)
    w = spice.read_wrdata(folder / "cap.txt", ["ia", "ib"])
    c_f, c_all = capacitance(w["time"], w["ia"]), capacitance(w["time"], w["ib"])
    try:
        filt = Filter(c=c_f, gleak=gleak, gpre=gpre)
    except ParamError as error:
        raise SpiceError(f"the filter: {error}") from None
    step.done(f"C {c_f * 1e12:.4f} pF (with the pump, vwin and bias beside it {c_all * 1e12:.4f} pF)")
    notes.append(f"filter: C {c_f * 1e12:.4f} pF (lpf alone; the pump off, vwin and the bias block add "
                 f"{100 * (c_all / c_f - 1):+.2f} %); leakage {leak * 1e9:+.3f} nA into vctl at the window's middle "
                 f"{v_mid:.3f} V (code {worst}, the largest; + charges vctl), lf_gleak = |I| / vctl = {gleak * 1e9:.4f} nS "
                 f"to vss; precharge {gpre * 1e3:.3f} mS at vctl = vdd/2")

    # ---- window comparators ----
    step = Step("vwin", note)
    window = vwin_window(header, netlist, folder, vdd, note)
    step.add()
    step.done(f"lo {window.lo:.4f}, il {window.il:.4f}, ih {window.ih:.4f}, hi {window.hi:.4f} V, h {window.h * 1e3:.2f} mV")
    notes.append(f"vwin: lo {window.lo:.4f}, il {window.il:.4f}, ih {window.ih:.4f}, hi {window.hi:.4f} V, hysteresis "
                 f"{window.h * 1e3:.2f} mV (DC sweeps up and down, {VWIN_STEP * 1e3:g} mV steps)")

    # ---- refdet, cdet ----
    step = Step("detectors", note)
    rplan = refdet_plan()
    run_own(refdet_deck(header, netlist, rplan), folder, "refdet", *TMAX_REFDET, note)
    step.add(rplan["t_end"])
    rd_tfall, rd_trise = refdet_times(spice.read_wrdata(folder / "refdet.txt", ["ref", "ref_ok"]), rplan, vdd)
    cplan = cdet_plan()
    run_own(cdet_deck(header, netlist, cplan), folder, "cdet", *TMAX_CDET, note)
    step.add(cplan["t_end"])
    cd_tcq, cd_tg = cdet_times(spice.read_wrdata(folder / "cdet.txt", ["t0", "t4", "dnc", "early"]), cplan, vdd)
    step.done(f"rd_tfall {rd_tfall * 1e9:.3f} ns, rd_trise {rd_trise * 1e12:.1f} ps, cd_tcq {cd_tcq * 1e12:.1f} ps, "
              f"cd_tg {cd_tg * 1e12:.1f} ps")

    delays = {"pf_tcq": found["tcq"], "pf_trst": found["trst"], "rd_tfall": rd_tfall, "rd_trise": rd_trise,
              "cd_tcq": cd_tcq, "cd_tg": cd_tg}
    delays.update({name: value for name, (value, _) in STATED.items()})
    if sorted(delays) != sorted(DELAYS):
        raise SpiceError(f"the delays set differ from the model's: {sorted(set(DELAYS) ^ set(delays))}")
    notes.append(f"delays: pf_tcq {found['tcq'] * 1e12:.2f} ps, pf_trst {found['trst'] * 1e12:.2f} ps (pump run); "
                 f"rd_tfall {rd_tfall * 1e9:.3f} ns, rd_trise {rd_trise * 1e12:.1f} ps (refdet run, stopped low); "
                 f"cd_tcq {cd_tcq * 1e12:.1f} ps, cd_tg {cd_tg * 1e12:.1f} ps (cdet run)")
    notes.append("stated, not measured here: " + "; ".join(f"{name} {value * 1e12:g} ps, {why}"
                                                          for name, (value, why) in STATED.items()))
    try:
        result = ModelParams(corner=corner, line=line, pump=pump, window=window, filter=filt, delays=delays, notes=notes,
                             lock={"band": band, "vctl": v_lock, "kline": kline, "d8_line": d8_line})
    except ParamError as error:
        raise SpiceError(f"the model's parameters: {error}") from None
    core = core_seconds() - core0
    note(f"fit: {core:.1f} s of core, {time.time() - wall0:.1f} s of wall time")
    result.notes.append(f"fit: {core:.0f} s of core at this corner")
    return result
