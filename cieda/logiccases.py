"""The logic bench's cases: the runs of the model deck they need, and how each reads its run.

The logic bench (benches/logic.py) runs the logic (rtl/cieda_ctrl.sv through d_cosim) with its loops
closed around the model (cieda.modeldeck), and each case here states what it expects and checks it
on the run's digital nodes (the VCD) and vctl (the architecture, Model and logic bench; the design
review R5 to R8, R15, R17). A case reads one run; a run may serve several cases (a reference stop
that begins with a lock shows that lock as well), but every case keeps its own verdict.

    runs(params, table) -> ({run name: Run}, [Case])   the runs and cases for the fitted parameters
                                                         (table: the logic's pump code by band)
    Run.params(params) -> the ModelParams the run uses (the fitted ones, or a case's own edit of
                          the fitted line, the design review R15)
    Case.check(result, marks) -> list of what was wrong (empty: pass); marks: {step label: time}
    Case.check(result, marks, reference) -> the same, for a case that compares its run with another
                          (Case.reference names it; reference: that run's (result, marks))

Runs hold cfg_lockcnt at LOCKCNT, not the reset value 32, where the count is not what a case
reads (the reset bench checks the reset value, the model bench locks with it): a lock costs the
model a cycle of simulation a logic cycle of count; in auto mode the logic's floor on its counts
(SettleCycles) applies to LOCKCNT. The search cases that judge a band in FINE keep the reset value
(LOCKCNT_RESET): FINE steps when vctl settles outside the accept window with win_ok for
cfg_lockcnt cycles, and with a short count a loop still on its way to a lock point in a margin
zone locks inside the accept window before it gets there (seen with 8: the rule under test never
acted). After each lock or failure a run goes on for WATCH logic cycles, over which
the case watches the outputs; a lock that has not come within lock_bound(cfg_lockcnt) logic
cycles ends the run (the case then fails, never hangs).

A run that cannot be read (a node missing from its VCD, a window outside the run) raises
CaseError: it is a broken bench, not a failed case.
"""

from dataclasses import dataclass, field, replace

import numpy as np

from cieda import ctrlbits
from cieda import modeldeck as md
from cieda import modelparams as mp

LOCKCNT = 8          # cfg_lockcnt where the count is not what a case reads (see above)
LOCKCNT_RESET = 32   # the register bank's reset value: the search cases that judge a band in FINE
WATCH = 8            # logic cycles watched after each lock or failure
SLEW_WATCH = 40      # logic cycles watched after a lock off 50 % duty: FINE starts at the coarse point and vctl
                     # slews to the lock point (a lock on that slew, ss at 1 GHz and 60 %, ended in lol and a
                     # restart 9 logic cycles later in the logic before its search's floor on the lock count)
STOP_TIME = 200e-9   # the reference's stop (the design review R7)
RST_LOW = 5e-9       # rst_n's pulse while locked
REF_OK_MAX = 20e-9   # ref_ok falls within this of the last reference edge and rises within it of the first
STEP_MAX = 40        # logic cycles from a reference step to lol (loss of lock takes 4 bad ones)
FEDGE = 100e-12      # clk4x edges this long after a failure are the last the combiners may let out
PHASE_TOL = 0.02     # the fine lock point: 8d within 2 % of T (the coarse point at 40 or 60 % duty is 20 % off)
NO_ALIAS = 1.3       # search_no_band: each band's shortest 8d as a multiple of T (slow at full drive; 4d under T)
ZONE_MIN = 8e-3      # the least width of a margin zone a case places a lock point in (V)
INSIDE = 10e-3       # a neighbour's lock point at least this far inside the accept window (V)
SLOPE = 4.0          # least d ln d / dvctl (1/V) where a case places a lock point in a margin zone
FREQS = (0.6e9, 0.75e9, 0.9e9, 1.05e9, 1.2e9)
F_SEARCH = 1.2e9     # the search cases' reference (the design review R15: inside 0.6 to 1.2 GHz)
F_END = 0.6e9        # the end-band cases' reference: the slowest band holds it, as band 7 at ff_cold
END_BAND = 7         # the slowest band
START_BAND = ctrlbits.search_band()  # where an auto search starts (the logic's SearchBand)


def lock_bound(lockcnt):
    """Logic cycles a lock (or a failure) may take before a run gives up: a search from the far
    end of the bands with coarse restarts took 105 at cfg_lockcnt 8 (hold_1g2's relock at 0.6 GHz)."""
    return 160 + 2 * lockcnt


class CaseError(ValueError):
    """A run that the cases cannot read."""


# ---- reading a run ----

def _trace(digital, node):
    if node not in digital:
        raise CaseError(f"the run's VCD has no node {node}")
    return digital[node]


def _check_window(t0, t1):
    if t0 is None or t1 is None or not t1 > t0:
        raise CaseError(f"an empty window {t0!r} to {t1!r}")


def values(digital, node, t0, t1):
    """The values node takes over [t0, t1]."""
    _check_window(t0, t1)
    tr = _trace(digital, node)
    k0 = int(np.searchsorted(tr.times, t0, side="right")) - 1
    if k0 < 0:
        raise CaseError(f"{node} has no value at {t0:g} s")
    k1 = int(np.searchsorted(tr.times, t1, side="right"))
    return set(tr.values[k0:k1])


def holds(digital, node, value, t0, t1):
    """A problem (a string) unless node is value all over [t0, t1]."""
    seen = values(digital, node, t0, t1)
    if seen != {value}:
        return f"{node} is not {value} all from {t0 * 1e9:.1f} to {t1 * 1e9:.1f} ns (takes {', '.join(sorted(seen))})"
    return None


def edges(digital, node, t0, t1, kind="rise"):
    """Times of node's rises (or falls) in (t0, t1]."""
    _check_window(t0, t1)
    tr = _trace(digital, node)
    found = tr.rises(t0) if kind == "rise" else tr.falls(t0)
    return found[found <= t1]


def first(digital, node, t0, t1, kind="rise"):
    found = edges(digital, node, t0, t1, kind)
    return float(found[0]) if found.size else None


def bus(digital, nodes, t):
    """The value of a bus (nodes from the most significant bit) at t; None where a bit is x or z."""
    word = 0
    for node in nodes:
        v = _trace(digital, node).at(t)
        if v not in "01":
            return None
        word = 2 * word + int(v)
    return word


BAND = ("b2", "b1", "b0")
STATE = ("state2", "state1", "state0")
ST_RESET, ST_COARSE, ST_FINE, ST_LOCKED, ST_FAIL = range(5)


def band_history(digital, t0, t1):
    """[(time, band)] at t0 and at every change of the band over (t0, t1] (unknown values left out)."""
    _check_window(t0, t1)
    times = sorted({t0} | {float(t) for node in BAND for t in _trace(digital, node).times if t0 < t <= t1})
    out = []
    for t in times:
        b = bus(digital, BAND, t)
        if b is not None and (not out or out[-1][1] != b):
            out.append((t, b))
    return out


def clk4x_counts(digital, t0, t1):
    """clk4x's rises in each whole clk_l period inside [t0, t1] (16 each at 4 x fref: clk_l is fref / 4)."""
    ticks = edges(digital, "clk_l", t0, t1)
    rises = edges(digital, "clk4x", t0, t1)
    return [int(np.count_nonzero((rises > a) & (rises <= b))) for a, b in zip(ticks[:-1], ticks[1:])]


def crossings(t, v, level):
    """Rising crossings of level by the samples (t, v), linearly interpolated."""
    k = np.nonzero((v[:-1] < level) & (v[1:] >= level))[0]
    return t[k] + (level - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k])


# ---- checks shared by the cases ----

def lock_held(digital, t_lock, t_end, lol, window="accept"):
    """Problems of a lock watched over [t_lock, t_end]: locked, arm high; cal_fail low; lol as
    given; clk4x at 4 x fref (16 rises every clk_l period: a harmonic lock at 8d = 2T gives 8);
    vctl at the end inside the accept window (window "accept") or outside it but inside the outer
    one (window "outer": a band accepted as it stands)."""
    out = [holds(digital, "locked", "1", t_lock + 1e-12, t_end),
           holds(digital, "arm", "1", t_lock + 1e-12, t_end),
           holds(digital, "cal_fail", "0", t_lock, t_end),
           holds(digital, "lol", "1" if lol else "0", t_lock, t_end)]
    counts = clk4x_counts(digital, t_lock, t_end)
    if len(counts) < WATCH - 2:
        out.append(f"only {len(counts)} clk_l periods watched after lock")
    elif sum(counts) != 16 * len(counts) or min(counts) < 15 or max(counts) > 17:
        out.append(f"clk4x makes {sum(counts) / len(counts):.2f} rises a clk_l period, not 16 (4 x fref): {counts}")
    hi, lo = _trace(digital, "vhi").at(t_end), _trace(digital, "vlo").at(t_end)
    ih, il = _trace(digital, "vih").at(t_end), _trace(digital, "vil").at(t_end)
    if window == "accept" and (ih, il, hi, lo) != ("0", "0", "0", "0"):
        out.append(f"vctl outside the accept window at the end (vih {ih} vil {il} vhi {hi} vlo {lo})")
    if window == "outer" and not ((ih == "1" or il == "1") and hi == "0" and lo == "0"):
        out.append(f"vctl not between the accept and the outer window at the end (vih {ih} vil {il} vhi {hi} vlo {lo})")
    return [p for p in out if p]


def restarted(digital, t0, t1):
    """Problems unless the logic restarted a search in (t0, t1]: RESET with precharge (vctl_rst
    rises), then COARSE (coarse_en rises)."""
    t_rst = first(digital, "vctl_rst", t0, t1)
    if t_rst is None:
        return ["no precharge (vctl_rst never rose): no RESET of a new search"]
    if first(digital, "coarse_en", t_rst, t1) is None:
        return ["no COARSE after the precharge: no new search"]
    return []


def failed(digital, t_fail, t_end, t_from):
    """Problems of a failed calibration watched over [t_fail, t_end]: cal_fail high, arm low, no
    clk4x edge after FEDGE, and locked never high since t_from."""
    out = [holds(digital, "cal_fail", "1", t_fail + 1e-12, t_end),
           holds(digital, "arm", "0", t_fail + 1e-12, t_end),
           holds(digital, "locked", "0", t_from, t_end)]
    n = edges(digital, "clk4x", t_fail + FEDGE, t_end).size + edges(digital, "clk4x", t_fail + FEDGE, t_end, "fall").size
    if n:
        out.append(f"clk4x makes {n} edges after the failure")
    if t_end - t_fail < (WATCH - 1) * 4 / F_SEARCH:
        out.append("the failure was watched for too short a time")
    return [p for p in out if p]


# ---- the runs ----

@dataclass
class Run:
    """One run of the model deck: a reference (fref, duty) from reset, the logic's configuration,
    other references a Switch may hand over to, and a script of labelled steps."""
    name: str
    fref: float
    duty: float = 0.5
    mode: str = "auto"
    band: int = START_BAND
    icp: int = 1
    vctl0: float = 0.0
    references: tuple = ()   # (fref, duty) of each other source, Switch(k) taking the k-th
    steps: tuple = ()        # (label, step) pairs
    edit: object = None      # a function ModelParams -> ModelParams: the run's own line
    probes: tuple = ("vctl",)
    premise: str = None      # why the fitted line cannot give this run (it is then not run)
    lockcnt: int = LOCKCNT

    def params(self, fitted):
        return fitted if self.edit is None else self.edit(fitted)

    def tstop(self):
        """The run's bound: lock_bound logic cycles for each Until, the waits, a period a Switch."""
        t, f = md.RST_TIME, self.fref
        for _, step in self.steps:
            if isinstance(step, md.Until):
                t += lock_bound(self.lockcnt) * 4 / f
            elif isinstance(step, md.Wait):
                t += step.time
            elif isinstance(step, md.Switch):
                t += 2e-9
                f = self.fref if step.to == 0 else (f if step.to is None else self.references[step.to - 1][0])
        return t + 1e-9

    def keywords(self, vvp):
        """cieda.modeldeck.run's keywords for the run."""
        return dict(segments=[md.Segment(0.0, self.fref, self.duty)], tstop=self.tstop(), mode=self.mode, band=self.band,
                    icp=self.icp, lockcnt=self.lockcnt, vctl0=self.vctl0,
                    references=[[md.Segment(0.0, f, d)] for f, d in self.references],
                    script=[step for _, step in self.steps], probes=self.probes, vvp=vvp)

    def marks(self, result):
        return dict(zip([label for label, _ in self.steps], result.marks))


@dataclass
class Case:
    name: str
    run: str
    expects: str                 # what the case expects, and the rule it checks
    check: object = field(repr=False)  # (Result, marks[, (Result, marks) of reference]) -> list of problems
    reference: str = None        # the run the case compares its own with, or None


def watch(f, cycles=WATCH):
    return md.Wait(cycles * 4 / f)


def tag(f, duty=None):
    name = f"{f / 1e9:g}".replace(".", "g")
    name = name if "g" in name else f"{name}g0"
    return name if duty is None else f"{name}_d{duty * 100:.0f}"


# ---- where the line holds the reference ----

def lock_vctl(line, band, period, lo, hi, points=4001):
    """vctl in [lo, hi] at which band's 8d (the fitted line) equals period, or None."""
    v = np.linspace(lo, hi, points)
    err = 8 * line.d(band, v) - period          # falls with vctl
    k = np.nonzero((err[:-1] >= 0) & (err[1:] < 0))[0]
    if not k.size:
        return None
    k = k[0]
    return float(v[k] + err[k] * (v[k + 1] - v[k]) / (err[k] - err[k + 1]))


def settled_band(params, period):
    """(band, lock vctl) of the band whose lock point for period lies nearest the accept window's
    middle, or (None, None) where no band holds it inside the accept window."""
    w = params.window
    mid = (w.il + w.ih) / 2
    found = [(abs(v - mid), b, v) for b in range(mp.BANDS)
             if (v := lock_vctl(params.line, b, period, w.il + w.h, w.ih - w.h)) is not None]
    if not found:
        return None, None
    _, b, v = min(found)
    return b, v


def zones(window):
    """The margin zones' middles (V): low (between vlo and vil, come to from above), high from
    above (vih set, vhi cleared: both lower by the hysteresis), high from below; and their widths."""
    w = window
    return {"low": ((w.lo + w.il) / 2, w.il - w.lo),
            "high_from_above": ((w.ih + w.hi) / 2 - w.h, w.hi - w.ih),
            "high_from_below": ((w.ih + w.hi) / 2, w.hi - w.ih)}


def scaled_line(line, scales):
    """The line with band b's delays times scales[b]."""
    return mp.Line({b: (v, d * scales[b]) for b, (v, d) in line.points.items()}, line.dl_fix)


def slope(line, band, vctl):
    """|d ln d / dvctl| (1/V) of band at vctl: K_line over 8d."""
    return abs(float(line.kline(band, vctl))) / (8 * float(line.d(band, vctl)))


def placed_band(line, band, vctl, period, least):
    """The line with band alone scaled, and steepened about vctl where it tunes less than least
    (1/V of ln d), so that its lock point for period lies at vctl; (line, scale, tilt in 1/V).
    Near the top of a band the line is flat (K_line a third of its middle's), and there an error
    of a percent in the model's line moves a lock point by over 10 mV, half a margin zone."""
    tilt = max(0.0, least - slope(line, band, vctl))
    scale = period / (8 * float(line.d(band, vctl)))
    points = dict(line.points)
    v = points[band][0]
    points[band] = (v, line.d(band, v) * scale * np.exp(-tilt * (v - vctl)))   # on the fit: refitted exactly
    return mp.Line(points, line.dl_fix), scale, tilt


def with_line(params, line):
    return replace(params, line=line, notes=list(params.notes))


def _need(marks, *labels):
    """A problem naming the first of labels whose step the run never reached, or None."""
    for label in labels:
        if marks.get(label) is None:
            return (f"the run never reached '{label}' within its bound ({lock_bound(LOCKCNT)} logic cycles a lock, "
                    f"{lock_bound(LOCKCNT_RESET)} in the search cases)")
    return None


# ---- the cases ----

def _lock_case(f, run):
    def check(res, m):
        miss = _need(m, "lock", "watched")
        if miss:
            return [miss]
        d = res.digital
        t_lock = first(d, "locked", md.RST_TIME, m["watched"])
        if t_lock is None:
            return ["locked never rose"]
        return (lock_held(d, t_lock, m["watched"], lol=False)
                + [p for p in (holds(d, "lol", "0", md.RST_TIME, m["watched"]),
                               holds(d, "cal_fail", "0", md.RST_TIME, m["watched"])) if p])
    return Case(f"lock_{tag(f)}", run,
                f"from reset in auto mode at {f / 1e9:g} GHz: locked rises and stays, arm high, clk4x at "
                f"4 x fref, cal_fail and lol low, vctl inside the accept window", check)


def _lockcnt_case(lockcnt, f, run, reference, duty=0.5):
    """cfg_lockcnt lockcnt from reset at f and duty: the lock case's checks, in the band that the
    reset value's run (reference) locked in. At 50 % duty the coarse point is the lock point, and
    the case needs the reset value's search to step in FINE (else it tests nothing); off 50 % FINE
    starts away from the lock point at any band, and the run is watched for SLEW_WATCH logic cycles
    after its lock."""
    locks = _lock_case(f, run).check

    def band_at_lock(res, m):
        """The band where locked first rose over the run's watch, or None."""
        t_lock = None if m.get("watched") is None else first(res.digital, "locked", md.RST_TIME, m["watched"])
        return None if t_lock is None else bus(res.digital, BAND, t_lock)

    def check(res, m, ref):
        ref_res, ref_m = ref
        ref_band, out = band_at_lock(ref_res, ref_m), []
        if ref_band is None:
            out.append(f"the reset value's run ({reference}) never locked within its watch")
        elif duty == 0.5:
            t_fine = first(ref_res.digital, "fine_en", md.RST_TIME, ref_m["watched"])
            if t_fine is None or len(band_history(ref_res.digital, t_fine, ref_m["watched"])) < 2:
                out.append(f"the reset value's run ({reference}) made no step in FINE: the case tests nothing")
        out += locks(res, m)
        band = band_at_lock(res, m)
        if None not in (band, ref_band) and band != ref_band:
            out.append(f"locked in band {band}, not in band {ref_band} as with cfg_lockcnt {LOCKCNT_RESET}")
        return out
    if duty == 0.5:
        where = (f"at {f / 1e9:g} GHz with cfg_lockcnt {lockcnt}, where the reset value's search steps in FINE "
                 f"({reference}): locked rises and stays")
    else:
        where = (f"at {f / 1e9:g} GHz and {duty:.0%} duty with cfg_lockcnt {lockcnt}, where FINE starts at the "
                 f"coarse point, 8d = 2 x duty x T, and vctl slews to the lock point ({reference} the reset "
                 f"value's run): locked rises and stays over {SLEW_WATCH} logic cycles")
    return Case(f"lockcnt{lockcnt}_{tag(f, None if duty == 0.5 else duty)}", run,
                f"from reset in auto mode {where}, lol and cal_fail low, clk4x at 4 x fref, vctl inside the accept "
                f"window, in the band that cfg_lockcnt {LOCKCNT_RESET} locks in. Rule: FINE judges a band only on "
                f"samples taken after its entry or its last step, and in a search the lock and outside counts are "
                f"at least the logic's floor (SettleCycles) whatever cfg_lockcnt is, so that locked waits for the lock point, not for vctl's "
                f"passage through the window, and a step for a lock point settled outside the accept window",
                check, reference=reference)


def _duty_case(f, duty, run):
    def check(res, m):
        miss = _need(m, "lock", "watched")
        if miss:
            return [miss]
        d = res.digital
        t_lock = first(d, "locked", md.RST_TIME, m["watched"])
        if t_lock is None:
            return ["locked never rose"]
        out = lock_held(d, t_lock, m["watched"], lol=False)
        # the fine lock point: tap 8 on the next cycle's tap 0 (8d = T), over the watch's second half
        t = res.wave["time"]
        sel = (t >= (t_lock + m["watched"]) / 2) & (t <= m["watched"])
        if np.count_nonzero(sel) < 10:
            raise CaseError("the run holds no tap waveforms over its watch")
        t0, t8 = res.wave["xtop.t0"][sel], res.wave["xtop.t8"][sel]
        level = (t0.max() + t0.min()) / 2
        r0, r8 = crossings(t[sel], t0, level), crossings(t[sel], t8, level)
        if r0.size < 2 or r8.size < 1:
            raise CaseError("the taps make no edges over the watch")
        # the mean: the model's phase error a cycle wanders by some ps about it (detector edges on
        # the time step)
        err = np.array([x - float(r0[np.argmin(np.abs(r0 - x))]) for x in r8])
        # a tap 8 rise whose tap 0 partner falls outside the watch pairs with the rise a period away
        # (-824 ps at 1.2 GHz once the watch ended between the two): only pairs within half a period
        err = err[np.abs(err) < 0.5 / f]
        if err.size < 1:
            raise CaseError("no tap 8 rise has its tap 0 rise within half a period over the watch")
        if abs(err.mean()) > PHASE_TOL / f:
            out.append(f"tap 8 is {err.mean() * 1e12:+.1f} ps from tap 0 on average (8d - T; {err.min() * 1e12:+.1f} "
                       f"to {err.max() * 1e12:+.1f} ps over {err.size} cycles), over {PHASE_TOL:.0%} of T")
        return out
    return Case(f"duty{duty * 100:.0f}_{tag(f)}", run,
                f"from reset in auto mode at {f / 1e9:g} GHz and {duty:.0%} duty: locks as at 50 %, the band judged at "
                f"the fine lock point (the design review R6): 8d within {PHASE_TOL:.0%} of T on average over the "
                f"watch's second half, not the coarse point 2 x duty x T, vctl inside the accept window", check)


def _stop_case(f, run):
    def check(res, m):
        miss = _need(m, "lock", "watched", "stop", "back")
        if miss:
            return [miss]
        d = res.digital
        end = m.get("watched2") or res.tend
        t_fall = first(d, "ref_ok", m["stop"], m["stop"] + REF_OK_MAX, "fall")
        if t_fall is None:
            return [f"ref_ok did not fall within {REF_OK_MAX * 1e9:g} ns of the stop"]
        out = [holds(d, "ref_ok", "0", t_fall + 1e-12, m["back"]),
               holds(d, "locked", "0", t_fall + 1e-9, m["back"]),
               holds(d, "arm", "0", t_fall + 1e-9, m["back"]),
               holds(d, "lol", "1", t_fall + 1e-9, end)]
        t_rise = first(d, "ref_ok", m["back"], m["back"] + REF_OK_MAX)
        if t_rise is None:
            out.append(f"ref_ok did not rise within {REF_OK_MAX * 1e9:g} ns of the reference's return")
        else:
            out += restarted(d, t_rise, m.get("relock") or res.tend)
        miss = _need(m, "relock", "watched2")
        if miss:
            out.append(miss)
        else:
            out += lock_held(d, first(d, "locked", m["back"], end) or m["relock"], end, lol=True)
        return [p for p in out if p]
    return Case(f"ref_stop_{tag(f)}", run,
                f"locked at {f / 1e9:g} GHz, the reference stops for {STOP_TIME * 1e9:g} ns, then returns: ref_ok falls, "
                f"locked and arm fall, lol sets and stays; after the return a new search (precharge, COARSE) relocks "
                f"(the design review R7)", check)


def _step_case(name, f0, f1, run, hold):
    def check(res, m):
        miss = _need(m, "lock", "watched", "step")
        if miss:
            return [("the hold-mode start: " if hold else "") + miss]
        d = res.digital
        out = []
        if hold:
            out += [p for p in (holds(d, "vctl_rst", "0", md.RST_TIME, m["step"]),
                                holds(d, "coarse_en", "0", md.RST_TIME, m["step"])) if p]
        end = m.get("watched2") or res.tend
        bound = min(end, m["step"] + STEP_MAX * 4 / f1)
        t_lol = first(d, "lol", m["step"], bound)
        if t_lol is None:
            out.append(f"no loss of lock (lol) within {STEP_MAX} logic cycles of the step")
            return out
        out += restarted(d, t_lol - 1e-12, m.get("relock") or res.tend)
        miss = _need(m, "relock", "watched2")
        if miss:
            out.append(miss)
        else:
            out += lock_held(d, first(d, "locked", t_lol, end) or m["relock"], end, lol=True)
        return out
    rule = ("every restart out of hold mode is an auto-mode RESET with precharge and search (the design review R17)"
            if hold else "no harmonic lock (the design review R8)")
    return Case(name, run,
                f"locked in {'hold' if hold else 'auto'} mode at {f0 / 1e9:g} GHz, the reference steps to {f1 / 1e9:g} GHz: "
                f"lol sets, a new search (precharge, COARSE) relocks with clk4x at 4 x the new fref; {rule}", check)


def _search_case(name, run, bands, window, expects):
    """A search case: the bands visited in order (each step in FINE, never back), then locked."""
    def check(res, m):
        miss = _need(m, "lock", "watched")
        if miss:
            return [miss]
        d = res.digital
        t0 = first(d, "vctl_rst", 0.0, m["watched"])
        if t0 is None:
            return ["no RESET (vctl_rst never rose)"]
        hist = band_history(d, t0, m["watched"])
        out = []
        if [b for _, b in hist] != list(bands):
            out.append(f"bands visited {[b for _, b in hist]}, not {list(bands)}")
        for t, b in hist[1:]:
            if bus(d, STATE, t) != ST_FINE or _trace(d, "arm").at(t) != "1":
                out.append(f"the step to band {b} at {t * 1e9:.1f} ns was not made in FINE")
        if len(hist) > 1 and first(d, "vctl_rst", hist[1][0] - 1e-12, m["watched"]) is not None:
            out.append("a RESET after the FINE step")
        t_lock = first(d, "locked", t0, m["watched"])
        if t_lock is None:
            return out + ["locked never rose"]
        return out + lock_held(d, t_lock, m["watched"], lol=False, window=window)
    return Case(name, run, expects, check)


def _fail_case(name, run, bands, expects, armed_before):
    def check(res, m):
        miss = _need(m, "fail", "watched")
        if miss:
            return [miss]
        d = res.digital
        t0 = first(d, "vctl_rst", 0.0, m["watched"])
        if t0 is None:
            return ["no RESET (vctl_rst never rose)"]
        t_fail = first(d, "cal_fail", md.RST_TIME, m["watched"])
        if t_fail is None:
            return ["cal_fail never rose"]
        out = failed(d, t_fail, m["watched"], md.RST_TIME)
        hist = [b for _, b in band_history(d, t0, m["watched"])]
        if hist != list(bands):
            out.append(f"bands visited {hist}, not {list(bands)}")
        if not armed_before:
            p = holds(d, "arm", "0", md.RST_TIME, m["watched"])
            n = edges(d, "clk4x", md.RST_TIME, m["watched"]).size
            out += ([p] if p else []) + ([f"clk4x makes {n} rises in the run"] if n else [])
        p = holds(d, "lol", "0", md.RST_TIME, m["watched"])
        return out + ([p] if p else [])
    return Case(name, run, expects, check)


def _manual_right_case(run, band):
    def check(res, m):
        miss = _need(m, "lock", "watched")
        if miss:
            return [miss]
        d = res.digital
        t0 = first(d, "vctl_rst", 0.0, m["watched"])
        if t0 is None:
            return ["no RESET (vctl_rst never rose)"]
        out = []
        hist = [b for _, b in band_history(d, t0, m["watched"])]
        if hist != [band]:
            out.append(f"bands {hist}, not band {band} alone")
        n_rst, n_coarse = edges(d, "vctl_rst", 0.0, m["watched"]).size, edges(d, "coarse_en", 0.0, m["watched"]).size
        if (n_rst, n_coarse) != (1, 1):
            out.append(f"{n_rst} RESETs and {n_coarse} COARSE phases, not one of each (a search)")
        t_lock = first(d, "locked", t0, m["watched"])
        if t_lock is None:
            return out + ["locked never rose"]
        return out + lock_held(d, t_lock, m["watched"], lol=False)
    return Case("manual_right", run,
                f"manual mode, band {band} (holds {F_SEARCH / 1e9:g} GHz inside its accept window): one RESET and one "
                f"COARSE, no search, band unchanged, locked and held", check)


def _kept_case(name, run, band, expects):
    """Manual or hold mode in a band whose lock point lies in a margin zone: that band alone from FINE
    on, locked with vctl between the accept and the outer window, no cal_fail."""
    def check(res, m):
        miss = _need(m, "lock", "watched")
        if miss:
            return [miss]
        d = res.digital
        t0 = first(d, "fine_en", md.RST_TIME, m["watched"])
        if t0 is None:
            return ["no FINE (fine_en never rose)"]
        out = []
        hist = [b for _, b in band_history(d, t0, m["watched"])]
        if hist != [band]:
            out.append(f"bands {hist} from FINE on, not band {band} alone")
        p = holds(d, "cal_fail", "0", md.RST_TIME, m["watched"])
        if p:
            out.append(p)
        t_lock = first(d, "locked", md.RST_TIME, m["watched"])
        if t_lock is None:
            return out + ["locked never rose"]
        return out + lock_held(d, t_lock, m["watched"], lol=False, window="outer")
    return Case(name, run, expects, check)


def _rst_case(f, run):
    def check(res, m):
        miss = _need(m, "relock", "watched2", "rst", "release")
        if miss:
            return ["the lock after the step, before the reset: " + miss if m.get("relock") is None else miss]
        d = res.digital
        out = []
        if _trace(d, "lol").at(m["rst"]) != "1":
            out.append("lol was not set before the reset (the step before it should have set it)")
        out += [p for p in (holds(d, "locked", "0", m["rst"] + 1e-9, m["release"]),
                            holds(d, "arm", "0", m["rst"] + 1e-9, m["release"]),
                            holds(d, "lol", "0", m["rst"] + 1e-9, m.get("watched3") or res.tend)) if p]
        out += restarted(d, m["release"], m.get("relock2") or res.tend)
        miss = _need(m, "relock2", "watched3")
        if miss:
            return out + [miss]
        return out + lock_held(d, first(d, "locked", m["release"], m["watched3"]) or m["relock2"], m["watched3"], lol=False)
    return Case("reset_in_lock", run,
                f"locked at {f / 1e9:g} GHz with lol set (after a reference step), rst_n pulsed low for "
                f"{RST_LOW * 1e9:g} ns: locked, arm and lol clear at once, a new search from RESET relocks, lol stays clear",
                check)


# ---- the runs and cases for the fitted parameters ----

def runs(params, table):
    """({name: Run}, [Case]) for the fitted parameters; table: the logic's pump code by band. A
    run whose premise the fitted line cannot give has .premise set (the bench does not run it,
    and its cases fail with that)."""
    w = params.window
    out = {}

    def add(run, premise=None):
        run.premise = premise
        if run.name in out:
            raise ValueError(f"two runs named {run.name}")
        out[run.name] = run
        return run.name

    def lock_steps(f, cycles=WATCH):
        return [("lock", md.Until("locked")), ("watched", watch(f, cycles))]

    cases = []
    # reference steps in auto mode (0.6 -> 1.2 then rst_n in lock; 1.2 -> 0.6)
    up = add(Run("step_0g6", 0.6e9, references=((1.2e9, 0.5),), steps=tuple(
        lock_steps(0.6e9) + [("step", md.Switch(1)), ("relock", md.Until("locked")), ("watched2", watch(1.2e9)),
                             ("rst", md.Reset(0)), ("rst_low", md.Wait(RST_LOW)), ("release", md.Reset(1)),
                             ("relock2", md.Until("locked")), ("watched3", watch(1.2e9))])))
    down = add(Run("step_1g2", 1.2e9, references=((0.6e9, 0.5),), steps=tuple(
        lock_steps(1.2e9) + [("step", md.Switch(1)), ("relock", md.Until("locked")), ("watched2", watch(0.6e9))])))
    stop = add(Run("stop_0g75", 0.75e9, steps=tuple(
        lock_steps(0.75e9) + [("stop", md.Switch(None)), ("stopped", md.Wait(STOP_TIME)), ("back", md.Switch(0)),
                              ("relock", md.Until("locked")), ("watched2", watch(0.75e9))])))
    lock_runs = {0.6e9: up, 0.75e9: stop, 1.2e9: down}
    for f in FREQS:
        if f not in lock_runs:
            lock_runs[f] = add(Run(f"lock_{tag(f)}", f, steps=tuple(lock_steps(f))))
        cases.append(_lock_case(f, lock_runs[f]))

    # the least lock count where FINE steps (at tt the search's first band lies above vih at 1.2 GHz),
    # against the reset value's run
    ref = add(Run(f"lockcnt{LOCKCNT_RESET}_{tag(F_SEARCH)}", F_SEARCH, steps=tuple(lock_steps(F_SEARCH)),
                  lockcnt=LOCKCNT_RESET))
    cases.append(_lockcnt_case(0, F_SEARCH, add(Run(f"lockcnt0_{tag(F_SEARCH)}", F_SEARCH,
                                                     steps=tuple(lock_steps(F_SEARCH)), lockcnt=0)), ref))
    # cfg_lockcnt 0 off 50 % duty, against the reset value's run: the band that COARSE ends in holds
    # 1.15 GHz at 59 % only above vih at tt, and 1 GHz at 60 % only above vhi at ss (the model's sweeps
    # at tt, 1.05 to 1.2 GHz, and at ss, 0.95 to 1.05 GHz, 55 to 60 % duty)
    for f, duty in ((1.15e9, 0.59), (1.0e9, 0.6)):
        ref = add(Run(f"lockcnt{LOCKCNT_RESET}_{tag(f, duty)}", f, duty, steps=tuple(lock_steps(f)),
                      lockcnt=LOCKCNT_RESET))
        cases.append(_lockcnt_case(0, f, add(Run(f"lockcnt0_{tag(f, duty)}", f, duty, lockcnt=0,
                                                 steps=tuple(lock_steps(f, SLEW_WATCH)))), ref, duty=duty))

    for f, duty in ((0.6e9, 0.4), (1.2e9, 0.6)):
        cases.append(_duty_case(f, duty, add(Run(f"duty_{tag(f, duty)}", f, duty, steps=tuple(lock_steps(f)),
                                                 probes=("vctl", "xtop.t0", "xtop.t8")))))
    cases.append(_stop_case(0.75e9, stop))
    cases.append(_step_case("step_auto_0g6_1g2", 0.6e9, 1.2e9, up, hold=False))
    cases.append(_step_case("step_auto_1g2_0g6", 1.2e9, 0.6e9, down, hold=False))

    # hold mode: a warm start at the band's lock point (the table's code), then the step
    for f0, f1 in ((0.6e9, 1.2e9), (1.2e9, 0.6e9)):
        band, v = settled_band(params, 1 / f0)
        premise = None if band is not None else f"no band holds {f0 / 1e9:g} GHz inside its accept window"
        run = add(Run(f"hold_{tag(f0)}", f0, mode="hold", band=band or 0, icp=table[band or 0], vctl0=v or 0.0,
                      references=((f1, 0.5),), steps=tuple(lock_steps(f0) + [
                          ("step", md.Switch(1)), ("relock", md.Until("locked")), ("watched2", watch(f1))])), premise)
        cases.append(_step_case(f"step_hold_{tag(f0)}_{tag(f1)}", f0, f1, run, hold=True))

    # manual band, right and wrong, at F_SEARCH
    T = 1 / F_SEARCH
    right, _ = settled_band(params, T)
    cases.append(_manual_right_case(add(Run("manual_right", F_SEARCH, mode="manual", band=right or 0,
                                            steps=tuple(lock_steps(F_SEARCH))),
                                        None if right is not None else f"no band holds {F_SEARCH / 1e9:g} GHz"),
                                    right))
    wrong = next((b for b in range((right or 0) + 1, mp.BANDS)
                  if 8 * params.line.d(b, w.hi) > 1.1 * T and 8 * params.line.d(b, 10.0) < 1.8 * T), None)
    fail_steps = (("fail", md.Until("cal_fail")), ("watched", watch(F_SEARCH)))
    cases.append(_fail_case("manual_wrong", add(Run("manual_wrong", F_SEARCH, mode="manual", band=wrong or 7, steps=fail_steps),
                                                None if wrong is not None else
                                                f"no band slower than {right} misses {F_SEARCH / 1e9:g} GHz at vhi without an alias at vdd"),
                            [wrong], f"manual mode, band {wrong} (its 8d at vhi over 1.1 T: it cannot hold {F_SEARCH / 1e9:g} GHz): "
                            f"cal_fail rises and stays, arm low and no clk4x edges after the failure, band unchanged",
                            armed_before=True))

    # search cases made in the fitted line (the design review R15), the reference at F_SEARCH
    z = zones(w)
    line = params.line
    tops = {b: float(line.points[b][0][-1]) for b in range(mp.BANDS)}
    no_band = scaled_line(line, {b: NO_ALIAS * T / (8 * float(line.d(b, tops[b]))) for b in range(mp.BANDS)})
    cases.append(_fail_case("search_no_band", add(Run("search_no_band", F_SEARCH, steps=fail_steps,
                                                      edit=lambda p, l=no_band: with_line(p, l))),
                            list(range(START_BAND, -1, -1)),
                            f"every band's delays scaled so that its shortest 8d (vctl at vdd) is {NO_ALIAS} T: no band holds "
                            f"the reference, and 4d stays under T (no alias of early). Rule: COARSE steps one band faster "
                            f"when early falls with vhi still set, and the search fails past band 0: cal_fail high, arm "
                            f"never high, no clk4x edge, bands {START_BAND} down to 0", armed_before=False))

    def placed(band, zone, other):
        """The line with every delay scaled so that band's lock point sits in zone's middle, band
        steepened there to SLOPE at least; and the premise that the band other holds T inside the
        accept window with INSIDE to spare (None: not asked)."""
        v, width = z[zone]
        scale = T / (8 * float(line.d(band, v)))
        l2, _, tilt = placed_band(scaled_line(line, {b: scale for b in range(mp.BANDS)}), band, v, T, SLOPE)
        problem = None
        if width < ZONE_MIN:
            problem = f"the {zone} margin zone is {width * 1e3:.1f} mV wide, under {ZONE_MIN * 1e3:.0f} mV"
        elif other is not None and lock_vctl(l2, other, T, w.il + w.h + INSIDE, w.ih - w.h - INSIDE) is None:
            problem = f"band {other} does not hold {F_SEARCH / 1e9:g} GHz inside its accept window in the placed line"
        return l2, scale, tilt, problem

    def k_at(l2, band, zone):
        return f"K_line {abs(float(l2.kline(band, z[zone][0]))) * 1e9:.2f} ps/mV there"

    k = START_BAND
    search_steps = tuple(lock_steps(F_SEARCH))
    low, sc_low, t_low, p_low = placed(k, "low", k + 1)
    cases.append(_search_case("search_margin_low", add(Run("search_margin_low", F_SEARCH, steps=search_steps,
                                                           lockcnt=LOCKCNT_RESET, edit=lambda p, l=low: with_line(p, l)),
                                                       p_low),
                              [k, k + 1], "accept",
                              f"every delay scaled by {sc_low:.3f} (band {k} steepened by {t_low:.2f} /V) so that band {k}'s "
                              f"coarse and fine lock points lie between vlo and vil ({z['low'][0]:.3f} V, "
                              f"{k_at(low, k, 'low')}); cfg_lockcnt {LOCKCNT_RESET}. Rule: FINE judges the band at the fine "
                              f"lock point and steps one band slower (to {k + 1}, which holds the reference inside its "
                              f"accept window), staying in FINE, and never back"))
    high, sc_high, t_high, p_high = placed(k, "high_from_above", k - 1)
    cases.append(_search_case("search_margin_high", add(Run("search_margin_high", F_SEARCH, steps=search_steps,
                                                            lockcnt=LOCKCNT_RESET, edit=lambda p, l=high: with_line(p, l)),
                                                        p_high),
                              [k, k - 1], "accept",
                              f"every delay scaled by {sc_high:.3f} (band {k} steepened by {t_high:.2f} /V) so that band "
                              f"{k}'s coarse and fine lock points lie between vih and vhi ({z['high_from_above'][0]:.3f} V, "
                              f"{k_at(high, k, 'high_from_above')}); cfg_lockcnt {LOCKCNT_RESET}. Rule: FINE steps one band "
                              f"faster (to {k - 1}, which holds the reference inside its accept window), staying in FINE, "
                              f"and never back"))
    # the gap: the line of search_margin_high (band k's lock point between vih and vhi), then band
    # k - 1 alone scaled so that its lock point lies between vlo and vil. The step is made toward
    # the faster band, where 8d at the step's vctl falls short of T and the phase detector pulls it
    # on to its lock point (a step toward the slower band with a steepened line would land near a
    # harmonic of T)
    gap, sc_gap, t_gap = placed_band(high, k - 1, z["low"][0], T, SLOPE)
    p_gap = p_high
    if p_gap is None and z["low"][1] < ZONE_MIN:
        p_gap = f"the lower margin zone is {z['low'][1] * 1e3:.1f} mV wide, under {ZONE_MIN * 1e3:.0f} mV"
    others = [b for b in range(mp.BANDS) if b not in (k, k - 1)
              and lock_vctl(gap, b, T, w.il + w.h, w.ih - w.h) is not None]
    cases.append(_search_case("search_gap", add(Run("search_gap", F_SEARCH, steps=search_steps, lockcnt=LOCKCNT_RESET,
                                                    edit=lambda p, l=gap: with_line(p, l)), p_gap),
                              [k, k - 1], "outer",
                              f"the line of search_margin_high (band {k}'s lock point between vih and vhi), and band "
                              f"{k - 1} alone scaled by {sc_gap:.3f} and steepened by {t_gap:.2f} /V about its lock "
                              f"point, which then lies between vlo and vil ({z['low'][0]:.3f} V, "
                              f"{k_at(gap, k - 1, 'low')}): a gap between the two bands' accept windows around the "
                              f"reference (bands that would still hold it, never visited: {others or 'none'}); "
                              f"cfg_lockcnt {LOCKCNT_RESET}. Rule: FINE steps {k} -> {k - 1}, then would step back into "
                              f"the band it rejected, and instead accepts band {k - 1} as it stands: locked with vctl "
                              f"outside the accept window but inside the outer one"))
    # the slowest band holding F_END alone, its lock point in the lower margin zone (as band 7 at
    # ff_cold with 600 MHz in): auto mode keeps it as it stands, and so must manual and hold mode
    T_end = 1 / F_END
    v_end = z["low"][0]
    sc_end = T_end / (8 * float(line.d(END_BAND, v_end)))
    end_line, _, t_end = placed_band(scaled_line(line, {b: sc_end for b in range(mp.BANDS)}), END_BAND, v_end, T_end, SLOPE)
    p_end = None if z["low"][1] >= ZONE_MIN else f"the lower margin zone is {z['low'][1] * 1e3:.1f} mV wide, under {ZONE_MIN * 1e3:.0f} mV"
    inside = [b for b in range(mp.BANDS) if lock_vctl(end_line, b, T_end, w.il, w.ih) is not None]
    if p_end is None and inside:
        p_end = f"bands {inside} hold {F_END / 1e9:g} GHz inside the accept window in the placed line"
    end_steps = tuple(lock_steps(F_END))
    how = (f"every delay scaled by {sc_end:.3f} (band {END_BAND} steepened by {t_end:.2f} /V) so that band "
           f"{END_BAND}'s {F_END / 1e9:g} GHz lock point lies between vlo and vil ({v_end:.3f} V) and no band's "
           f"inside the accept window; cfg_lockcnt {LOCKCNT_RESET}")
    cases.append(_kept_case("manual_end_low", add(Run("manual_end_low", F_END, mode="manual", band=END_BAND,
                                                      steps=end_steps, lockcnt=LOCKCNT_RESET,
                                                      edit=lambda p, l=end_line: with_line(p, l)), p_end),
                            END_BAND, f"manual mode, band {END_BAND}: {how}. Rule: manual mode keeps the band that "
                            f"auto mode keeps as it stands: locked with vctl between vlo and vil, no cal_fail"))
    cases.append(_kept_case("hold_end_low", add(Run("hold_end_low", F_END, mode="hold", band=END_BAND, icp=table[END_BAND],
                                                    vctl0=v_end, steps=end_steps, lockcnt=LOCKCNT_RESET,
                                                    edit=lambda p, l=end_line: with_line(p, l)), p_end),
                            END_BAND, f"hold mode, band {END_BAND}, code {table[END_BAND]}, from its lock point: {how}. "
                            f"Rule: hold mode sets locked wherever auto mode would: locked with vctl between vlo and vil"))
    cases.append(_rst_case(1.2e9, up))
    return out, cases
