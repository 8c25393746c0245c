"""The model's deck: Cieda's behavioural model (model/) with the logic, a reference and a reset, run
in ngspice.

The deck holds the corner's header (signoff's: models, temperature, vdd, res_scale, cap_scale,
cwire), the model's parameter file (cieda.modelparams, fitted in the same run), the model's blocks
(model/*.sp and model/cieda_model.sp; the filter is model/lpf_model.va, which signoff loads from
[spice] osdi), the reference from a PWL source through a stated source resistance (RSRC into the
model's input load on ref: real edges, as the architecture's benches require, the design review
R21; a driver of kit devices there cost the model almost half its run time), the reset of the logic, and the logic (rtl/cieda_ctrl.sv through d_cosim) on the
model's digital ports. Analog probes go to folder/NAME.txt (wrdata), digital ones to
folder/NAME.vcd (eprvcd).

The reference is a list of Segments: from its start each runs at fref with the given duty (first
rise half a period after the start), or is stopped (fref None, held low); a segment that starts
while the reference is high first takes it low at its start. Edges are TEDGE, 0 to 100 %.

    build(header, params, folder, *, segments, tstop, mode="auto", band=3, icp=1, lockcnt=32,
          vctl0=0.0, resets=(), probes=PROBES, digital=DIGITAL, stop_on_lock=False, name="model")
        -> deck text
    run(header, params, folder, **build's keywords) -> Result (analog waveforms, digital traces,
        the time the run ended)
    cold_start(header, params, folder, fref, duty, max_cycles, name, note) -> (cycles to locked,
        band, code, locked): a cold start from reset in auto mode at the logic's reset values

resets are (time, length) pulses of rst_n low after the power-up's own (rst_n low for RST_TIME).
stop_on_lock ends the run when locked rises. Every failure raises cieda.spice.SpiceError.

A script drives a run by what the loop does rather than by fixed times (the logic bench: a
reference step or stop, or a reset, a set time after lock, whenever lock came). It is a list of
steps done in order, each from where the one before ended; the run ends where the script ends, or
at tstop, which bounds it (the steps not reached are left undone):

    Until(node, level=1)   run on to the next rise (level 1) or fall (level 0) of a status output
                           of the logic (WATCH)
    Wait(time)             run on for time (s)
    Switch(to)             hand the reference over to references[to - 1] (to = 0: the segments;
                           None: stopped, held low) at the first instant at which both the old and
                           the new source are low, so that no runt edge is made. Every source it
                           joins must be one clock from time 0 (a single Segment at 0), and the
                           clocks must share a period of at most SYNC_MAX
    Reset(level)           rst_n to level at once (0 asserted, 1 released)

Result.marks holds the time each step ended (None for a step not reached); a Switch ends where the
source changed. vvp names the compiled logic (default: build/rtl/cieda_ctrl_cosim.vvp from make
logic), so that a bench can run the logic it compiled itself.
"""

import math
import re
import time
from dataclasses import dataclass, field
from fractions import Fraction
from pathlib import Path

import numpy as np

from cieda import ctrlbits, vcd
from cieda.spice import ROOT, SpiceError, read_wrdata
from cieda.spice import run as spice_run

MODEL = ROOT / "model"
BLOCKS = ("dline_model", "cpump_model", "vwin_model", "pfd_model", "cdet_model", "ecomb_model", "xor2s_model",
          "obuf_model", "div4_model", "refdet_model", "cieda_model")
OSDI = ROOT / "build" / "model" / "lpf_model.osdi"

TEDGE = 30e-12      # the source's edges, 0 to 100 %
RSRC = 200          # ohm, the source's output resistance (stated), into the model's 1 fF on ref
RST_TIME = 2e-9     # rst_n low from power-up
TMAX = 10e-12       # largest time step of a cold start: the line's 8d is up to 2 % off its table at
                    # it, which moves a lock point by millivolts and no decision of the logic
TMAX_FINE = 0.5e-12 # where the loop's phase is compared (the loop bench's step response): the line's
                    # 8d within 0.1 % of its table, and the taps' crossings reach the digital
                    # detector within a fraction of a ps (at 2 ps steps its corrections jumped by
                    # 3 ps a cycle and stalled 0.4 ps short: the loop bench at tt)
T_CQ = "30p"        # the logic's clock to output (d_cosim's delay)
PROBES = ("vctl", "xtop.t0", "xtop.t8")
DIGITAL = ("vctl_rst", "coarse_en", "fine_en", "arm", "b2", "b1", "b0", "i1", "i0", "locked", "lol", "cal_fail",
           "state2", "state1", "state0", "ref_ok", "clk_l", "early", "win_ok", "vhi", "vlo", "vih", "vil", "clk4x",
           "c2i", "c2q")
# the logic's signals are the model's digital ports (cieda.ctrlbits names band and code bits alike)
LOGIC_DIGITAL = [bit for bit in ctrlbits.INPUTS[:9] + ctrlbits.OUTPUTS if bit != "rst_n"]
WATCH = ("locked", "cal_fail", "lol", "arm", "ref_ok")  # nodes a script's Until may wait on
SYNC_MAX = 1e-6     # longest common period of the clocks a Switch joins (s)
SYNC_MARGIN = 50e-12  # least distance of a Switch's instant from any edge of its two sources (s)
COLD_CYCLES = 1100  # a cold start's run, reference cycles: the row lock_time's 1000 and a margin


@dataclass
class Segment:
    start: float         # s
    fref: float = None   # Hz; None: stopped, held low
    duty: float = 0.5


@dataclass
class Result:
    wave: dict     # probe -> array, "time" first
    digital: dict  # node -> cieda.vcd.Trace
    tend: float    # s, where the run ended (stop_on_lock or a script may end it early)
    marks: list = field(default_factory=list)  # s, where each step of the script ended (None: not reached)


@dataclass
class Until:
    node: str
    level: int = 1


@dataclass
class Wait:
    time: float


@dataclass
class Switch:
    to: object  # 0 the segments, k references[k - 1], None stopped


@dataclass
class Reset:
    level: int


def reference_points(segments, tstop, tedge=TEDGE):
    """(time, level 0..1) points of the reference, see the module's notes."""
    segs = sorted(segments, key=lambda s: s.start)
    if not segs or segs[0].start != 0:
        raise ValueError("the first segment must start at 0")
    for seg in segs:
        if seg.fref is not None and not (seg.fref > 0 and 0.05 <= seg.duty <= 0.95):
            raise ValueError(f"segment at {seg.start:g} s: fref {seg.fref!r} and duty {seg.duty!r} are not a clock")
    points = [(0.0, 0.0)]
    level = 0.0
    for k, seg in enumerate(segs):
        end = segs[k + 1].start if k + 1 < len(segs) else tstop
        if level:
            points += [(seg.start, 1.0), (seg.start + tedge, 0.0)]
            level = 0.0
        if seg.fref is None:
            continue
        period = 1 / seg.fref
        t = seg.start + period / 2
        while t + tedge < end:
            points += [(t, 0.0), (t + tedge, 1.0)]
            fall = t + seg.duty * period
            if fall + tedge >= end:
                level = 1.0
                break
            points += [(fall, 1.0), (fall + tedge, 0.0)]
            t += period
    if points[-1][0] < tstop:
        points.append((tstop, points[-1][1]))
    return points


def _pwl(name, node, points, scale="vdd"):
    # 12 digits: at 6 an edge past 1 us was placed to the nearest 10 ps (reference jitter)
    body = " ".join(f"{t:.12g} {{{v:g}*{scale}}}" if v else f"{t:.12g} 0" for t, v in points)
    words = body.split(" ")
    lines, line = [], f"{name} {node} 0 PWL("
    for k in range(0, len(words), 2):
        pair = f"{words[k]} {words[k + 1]} "
        if len(line) + len(pair) > 200:
            lines.append(line.rstrip())
            line = "+ "
        line += pair
    lines.append(line.rstrip() + ")")
    return lines


def _reset_points(resets, tstop):
    points = [(0.0, 0.0), (RST_TIME, 0.0), (RST_TIME + TEDGE, 1.0)]
    for start, length in sorted(resets):
        if start <= points[-1][0] or length <= 0:
            raise ValueError(f"reset pulse at {start:g} s for {length:g} s overlaps the one before or is empty")
        points += [(start, 1.0), (start + TEDGE, 0.0), (start + length, 0.0), (start + length + TEDGE, 1.0)]
    if points[-1][0] < tstop:
        points.append((tstop, 1.0))
    return points


def _clock(segments):
    """(fref, duty) of a source that is one clock from time 0; ValueError otherwise."""
    if len(segments) != 1 or segments[0].start != 0 or segments[0].fref is None:
        raise ValueError("a source that a Switch joins must be one clock from time 0 (a single running Segment at 0)")
    return segments[0].fref, segments[0].duty


def switch_timing(old, new, tedge=TEDGE):
    """(period, offset) of the instants at which the sources old and new, each (fref, duty) or None
    (stopped, low), are both low farthest from any edge: offset + k period, k whole. ValueError where
    they share no period up to SYNC_MAX or are never both low with SYNC_MARGIN to spare."""
    clocks = [c for c in (old, new) if c is not None]
    if not clocks:
        raise ValueError("a Switch from a stopped reference to a stopped one changes nothing")
    # the common period, in fs, from each period as a fraction
    period = None
    for fref, _ in clocks:
        p = Fraction(1e15 / fref).limit_denominator(1000)
        period = p if period is None else (Fraction(math.lcm(period.numerator * p.denominator, p.numerator * period.denominator),
                                                    period.denominator * p.denominator))
    tc = float(period) * 1e-15
    if tc > SYNC_MAX:
        raise ValueError(f"the references ({', '.join(f'{f:g} Hz' for f, _ in clocks)}) share no period up to {SYNC_MAX:g} s")
    # 1 ps grid over one common period: where every source is low (rise at T/2 + kT, fall duty T
    # later, each edge tedge long)
    t = np.arange(0.0, tc, 1e-12)
    low = np.ones(t.size, bool)
    for fref, duty in clocks:
        T = 1 / fref
        phase = np.mod(t - T / 2, T)
        low &= phase > duty * T + tedge
    if not low.any():
        raise ValueError("the two references are never low together")
    if low.all():
        return tc, 0.0
    # longest run of low samples, taken round the period
    k0 = int(np.argmin(low))       # a high sample: start there so that no run wraps
    ring = np.roll(low, -k0)
    best, start, run = (0, 0), None, 0
    for k, v in enumerate(np.append(ring, False)):
        if v and start is None:
            start = k
        elif not v and start is not None:
            if k - start > best[0]:
                best = (k - start, start)
            start = None
    length, first = best
    margin = length / 2 * 1e-12
    if margin < SYNC_MARGIN:
        raise ValueError(f"the two references are low together for only {2 * margin * 1e12:.0f} ps")
    offset = ((k0 + first) % t.size + length / 2) * 1e-12
    return tc, offset % tc


def _script_lines(script, sources, guard):
    """The .control lines of a script (see the module's notes), and the Vsel sources' names."""
    lines, first, now = [], True, 0     # now: the source feeding the reference (0 the segments)
    for k, step in enumerate(script):
        def advance(stops):
            nonlocal first
            if first:
                first = False
                return [*stops, "run"]
            return ["let tnow = vecmax(time)", f"if tnow < {guard:.12g}", "delete all", *stops, "resume", "end"]

        if isinstance(step, Until):
            if step.node not in WATCH or step.level not in (0, 1):
                raise ValueError(f"step {k}: Until({step.node!r}, {step.level!r}): a node of {', '.join(WATCH)}, level 0 or 1")
            before, after = ("<", ">") if step.level else (">", "<")
            lines += advance([f"stop when v({step.node}_a) {before} 0.5"])
            lines += advance([f"stop when v({step.node}_a) {after} 0.5"])
        elif isinstance(step, Wait):
            if not step.time > 0:
                raise ValueError(f"step {k}: Wait({step.time!r}) must be positive")
            if first:
                lines += [f"stop when time > {step.time:.12g}", "run"]
                first = False
            else:
                lines += ["let tnow = vecmax(time)", f"if tnow < {guard:.12g}", "delete all",
                          f"let tev = tnow + {step.time:.12g}", "stop when time > $&tev", "resume", "end"]
        elif isinstance(step, Switch):
            if first:
                raise ValueError("a script starts by running (Until or Wait), not with a Switch")
            if step.to is not None and not (isinstance(step.to, int) and 0 <= step.to < len(sources)):
                raise ValueError(f"step {k}: Switch({step.to!r}): no such reference")
            if step.to == now:
                raise ValueError(f"step {k}: Switch({step.to!r}) to the source already feeding the reference")
            tc, offset = switch_timing(None if now is None else _clock(sources[now]),
                                       None if step.to is None else _clock(sources[step.to]))
            lines += ["let tnow = vecmax(time)", f"if tnow < {guard:.12g}", "delete all",
                      f"let tsw = ceil((tnow + 20e-12 - {offset:.12g})/{tc:.12g})*{tc:.12g} + {offset:.12g}",
                      "stop when time > $&tsw", "resume", "end",
                      "let tnow = vecmax(time)", f"if tnow < {guard:.12g}",
                      *([f"alter vsel{now} dc = 0"] if now is not None else []),
                      *([f"alter vsel{step.to} dc = 1"] if step.to is not None else []),
                      "end"]
            now = step.to
        elif isinstance(step, Reset):
            if first:
                raise ValueError("a script starts by running (Until or Wait), not with a Reset")
            if step.level not in (0, 1):
                raise ValueError(f"step {k}: Reset({step.level!r}): level 0 or 1")
            lines += ["let tnow = vecmax(time)", f"if tnow < {guard:.12g}", f"alter vrg dc = {step.level}", "end"]
        else:
            raise ValueError(f"step {k}: {step!r} is not a step of a script")
        lines += ["let tnow = vecmax(time)", f"if tnow < {guard:.12g}", f"let mark{k} = tnow", f"print mark{k}", "end"]
    return lines


def read_marks(text, count):
    """The marks a script printed in the log (see _script_lines): a list of count times or None."""
    marks = [None] * count
    for k, value in re.findall(r"(?m)^mark(\d+)\s*=\s*([-+0-9.eE]+)\s*$", text):
        if int(k) >= count:
            raise SpiceError(f"the log holds mark{k}, past the script's {count} steps")
        marks[int(k)] = float(value)
    return marks


def build(header, params, folder, *, segments, tstop, mode="auto", band=3, icp=1, lockcnt=32, vctl0=0.0, tmax=TMAX,
          resets=(), probes=PROBES, digital=DIGITAL, stop_on_lock=False, name="model", references=(), script=None,
          vvp=None):
    header, params, folder = Path(header), Path(params), Path(folder)
    if not (isinstance(tmax, float) and 0 < tmax <= 20e-12):
        raise ValueError(f"tmax {tmax!r} must be a time step of 20 ps or less, in s")
    for path, what in ((header, "header"), (params, "parameter file")):
        if not path.is_file():
            raise SpiceError(f"the {what} {path} does not exist")
    if not folder.is_dir():
        raise SpiceError(f"the run folder {folder} does not exist")
    missing = [block for block in BLOCKS if not (MODEL / f"{block}.sp").is_file()]
    if missing:
        raise SpiceError(f"the model has no {', '.join(missing)} in {MODEL}")
    if not tstop > RST_TIME:
        raise ValueError(f"tstop {tstop!r} must exceed the power-up reset of {RST_TIME:g} s")
    if stop_on_lock and script is not None:
        raise ValueError("give stop_on_lock or a script, not both")
    cfg = {"cfg_mode": mode, "cfg_band": band, "cfg_icp": icp, "cfg_lockcnt": lockcnt}
    logic = ctrlbits.cosim_lines("vdd", cfg=cfg, t_cq=T_CQ, name="ctl", wire_load=None, digital=LOGIC_DIGITAL,
                                 vvp=ctrlbits.VVP if vvp is None else vvp)
    analog = " ".join(f"v({p})" for p in probes)
    stop = []
    if stop_on_lock:
        stop = [".model stop_dac dac_bridge out_low=0 out_high=1 t_rise=1p t_fall=1p",
                "astop [locked] [locked_a] stop_dac"]
    sources = [list(segments), *[list(ref) for ref in references]]
    script = None if script is None else list(script)
    control = ["stop when v(locked_a) > 0.5", "run"] if stop_on_lock else ["run"]
    switched = reset_moved = False
    if script is not None:
        if not script:
            raise ValueError("an empty script")
        control = _script_lines(script, sources, tstop - 1e-12)
        switched = any(isinstance(step, Switch) for step in script)
        reset_moved = any(isinstance(step, Reset) for step in script)
        watch = [node for node in WATCH if any(isinstance(step, Until) and step.node == node for step in script)]
        if watch:
            stop = [".model stop_dac dac_bridge out_low=0 out_high=1 t_rise=1p t_fall=1p",
                    f"astop [{' '.join(watch)}] [{' '.join(f'{node}_a' for node in watch)}] stop_dac"]
    if references and not switched:
        raise ValueError("references are given but no Switch uses them")
    if switched:
        # every source runs from time 0; a DC select on each, moved by the script, picks the one on src
        refsrc = []
        for k, seg in enumerate(sources):
            refsrc += _pwl(f"Vsrc{k}", f"src{k}", reference_points(seg, tstop))
            refsrc.append(f"Vsel{k} sel{k} 0 dc {1 if k == 0 else 0}")
        refsrc.append("Bsrc src 0 V = " + " + ".join(f"v(src{k})*v(sel{k})" for k in range(len(sources))))
    else:
        refsrc = _pwl("Vsrc", "src", reference_points(segments, tstop))
    if reset_moved:
        # the power-up's and the listed pulses, gated by a DC source that the script moves
        rst = [*_pwl("Vrst", "rstp", _reset_points(resets, tstop)), "Vrg rg 0 dc 1",
               "Brst rstg 0 V = v(rstp)*v(rg)", "Rrst rstg rst_n 1k", "Crst rst_n 0 10f"]  # 10 ps edges
    else:
        rst = _pwl("Vrst", "rst_n", _reset_points(resets, tstop))
    lines = [
        f"* {name}: Cieda's behavioural model with the logic, {mode} mode, cfg_band {band}, cfg_icp {icp}, "
        f"cfg_lockcnt {lockcnt}",
        f".include {header.resolve()}",
        f".include {params.resolve()}",
        *[f".include {MODEL / f'{block}.sp'}" for block in BLOCKS],
        "",
        "* supply, the reference through its source resistance, the logic's reset, the model",
        "Vsup vdd 0 {vdd}",
        *refsrc,
        f"Rsrc src ref {RSRC:g}",
        *rst,
        "xtop ref vctl_rst coarse_en fine_en arm b0 b1 b2 i0 i1 clk_l ref_ok early win_ok vhi vlo vih vil",
        "+ c2i c2q clk4x vctl vdd 0 cieda_model",
        f".ic v(vctl)={vctl0:.6g}",
        "",
        *logic,
        *stop,
        "",
        ".options method=trap xtrtol=7",
        f".tran 1p {tstop:.12g} 0 {tmax:g} uic",   # as written: a script's guard compares with it
        ".control",
        *control,
        f"wrdata {(folder / f'{name}.txt').resolve()} {analog}",
        f"eprvcd {' '.join(digital)} > {(folder / f'{name}.vcd').resolve()}",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def run(header, params, folder, *, name="model", minutes=30, **keywords):
    """Build the deck, run it in folder, and return its Result."""
    probes = tuple(keywords.get("probes", PROBES))
    deck = build(header, params, folder, name=name, **keywords)
    text = spice_run(deck, folder, name, minutes=minutes)
    return read(folder, name, probes, text, len(keywords.get("script") or ()))


def cold_start(header, params, folder, fref, duty, max_cycles, name, note):
    """A cold start from reset in auto mode with the logic's reset values (cfg_lockcnt 32) at fref and
    duty, run until locked rises or max_cycles reference cycles after rst_n's release: (cycles to
    locked, max_cycles where it never locked; the band and pump code it ended in; locked)."""
    start = time.time()
    result = run(header, params, folder, name=name, segments=[Segment(0.0, fref, duty)],
                 tstop=max_cycles / fref + RST_TIME, mode="auto", lockcnt=32, stop_on_lock=True, probes=("vctl",))
    rises = result.digital["locked"].rises()
    locked = rises.size > 0
    t_end = rises[0] if locked else result.tend
    cycles = (t_end - RST_TIME) * fref
    band = sum(int(result.digital[f"b{k}"].at(t_end) == "1") << k for k in range(3))
    code = sum(int(result.digital[f"i{k}"].at(t_end) == "1") << k for k in range(2))
    note(f"{name}: {'locked' if locked else 'NOT locked'} after {cycles:.0f} reference cycles in band {band}, "
         f"code {code} ({time.time() - start:.0f} s)")
    return (cycles if locked else float(max_cycles)), band, code, locked


def read(folder, name, probes, text, steps=0):
    """The Result of a run already made in folder (its waveforms, its VCD, and the marks of a
    script of steps steps from its log's text)."""
    wave = read_wrdata(Path(folder) / f"{name}.txt", probes)
    try:
        traces = vcd.read(Path(folder) / f"{name}.vcd")
    except vcd.VcdError as error:
        raise SpiceError(str(error)) from None
    return Result(wave, traces, float(wave["time"][-1]), read_marks(text, steps))
