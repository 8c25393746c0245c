"""Crossings of the specification's ranges: each block's shortest bench at the points between the corners.

    python -m cieda.crossings [--cores 3] [--only NAME ...] [--collect]

The specification gives 0.7 V +/- 5 %, -40 to 125 C and ideal R and C with a 20 % spread; its
corners (tt, ss, ff, ff_cold) pair them one way. The crossings pair them the other ways that the
ranges allow (CROSSINGS):

  X1    slow and cold: ss at -40 C (0.665 V, res/cap x1.2)
  X2    fast and hot at low supply: ff at 0.665 V (125 C, res/cap x0.8)
  X3    passives against transistors: ss with res/cap x0.8; ff and ff_cold with res/cap x1.2
  X4    typical and cold: tt at -40 C (0.7 V, res/cap x1.0)

Each point runs the benches line, pump, vwin, pfd, cdet, refdet, outpath, div4 and model once, X1 and X4 the
whole loop bench too (LOOP_AT), and X3's ss and ff points the drift bench (DRIFT_AT: the model fitted and
searched at each end of -40 to 125 C, each band held while the die moves to the other end; ff_cold's point is
ff's there), each as `signoff sim signoff/cieda.toml BENCH --corner C --at NAME=VALUE ... -j 1
--out build/signoff/xing_TAG_BENCH`, with stdout, exit status and the run's seconds of core in
build/signoff/xing_TAG_BENCH.log. Where a point sets res_scale or cap_scale (X3), the vwin and refdet
decks run as the command benches vwin_command and refdet_command (STAND_IN: the same decks, unchanged,
on signoff's header and netlist; signoff refuses those parameters on a deck bench whose own text never
names them, though these decks' cells use them), and their rows are judged from the figures they
print. At most --cores (1 to 3) at a time; the model bench runs two cases at a time, so it counts
two. With --collect nothing runs: the run folders and logs already there are read.

From each run: the figures it printed (spec/BENCH/POINT/command.log of a command bench, run.log
and post.log of a deck bench: `name = number`, ngspice's measure lines too), its
spec/values.csv rows, each judged against its [[spec]] limit (signoff/cieda.toml and the files it
includes: met, MISSED, or not measured with the reason); for the benches with no row (pfd, cdet,
refdet, outpath, div4, drift) the benches' own stated expectations (EXPECT); the model bench's lock_cycles and g_max,
and at X1 and X4 the loop bench's loop_gain and its phase error a cycle, against the design review R23's
G <= 0.26. The table goes to runs/crossings.md with the commit (its short name and subject, and whether
the tree had changes not committed), the date and the command: a whole run rewrites the file; a run
of some points or benches (--only) adds its own record below those there, which stands for its
points and benches.

Exit status: 0 when every row and check was measured and met; 1 when any was missed or not
measured; 2 for bad input (an unknown crossing or bench, --cores out of range, a crossing outside
the specification's ranges, a configuration that can't be read), before anything runs or is written.
"""

import argparse
import csv
import dataclasses
import datetime
import io
import math
import os
import re
import shlex
import shutil
import subprocess
import sys
import time
from pathlib import Path

from cieda import wireload

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/cieda.toml"
RECORD = "runs/crossings.md"
OUT = "build/signoff/xing_{tag}_{bench}"
MAX_CORES = 3

# the specification's ranges: supply 0.7 V +/- 5 %, -40 to 125 C, R and C within 20 %
RANGES = {"vdd": (0.665, 0.735), "temp": (-40.0, 125.0), "res_scale": (0.8, 1.2), "cap_scale": (0.8, 1.2)}
G_LIMIT = 0.26            # the design review R23: the loop gain G a reference cycle, at most
OVERSHOOT_TOL = 0.5       # ps past the settled error still read as no overshoot (the loop bench's settling limit)


@dataclasses.dataclass(frozen=True)
class Point:
    crossing: str         # X1, X2, X3, X4
    tag: str              # the run folders' name part
    corner: str
    at: tuple             # ((name, value text), ...) in the order given

    def where(self):
        return self.corner + "".join(f" {name}={value}" for name, value in self.at)


CROSSINGS = {
    "X1": ("slow and cold", [Point("X1", "x1", "ss", (("temp", "-40"),))]),
    "X2": ("fast and hot at low supply", [Point("X2", "x2", "ff", (("vdd", "0.665"),))]),
    "X3": ("passives against transistors", [
        Point("X3", "x3ss", "ss", (("res_scale", "0.8"), ("cap_scale", "0.8"))),
        Point("X3", "x3ff", "ff", (("res_scale", "1.2"), ("cap_scale", "1.2"))),
        Point("X3", "x3ffcold", "ff_cold", (("res_scale", "1.2"), ("cap_scale", "1.2"))),
    ]),
    "X4": ("typical and cold", [Point("X4", "x4", "tt", (("temp", "-40"),))]),
}
BLOCK_BENCHES = ("line", "pump", "vwin", "pfd", "cdet", "refdet", "outpath", "div4", "model")
LOOP_AT = ("x1", "x4")    # the points where the whole loop bench runs: X1 and X4
# the points where the drift bench runs: X3's ss and ff points (the bench searches at both ends of
# -40 to 125 C, so ff_cold's point, the same process, supply and passives, is ff's)
DRIFT_AT = ("x3ss", "x3ff")
CORES = {"model": 2, "drift": 2}  # benches/model.py runs two cases at a time, benches/drift.py two ends (PARALLEL)
# deck benches run as command benches of the same deck where a point sets a passive's scale: signoff
# refuses res_scale and cap_scale on a deck bench whose own text never names them (the pending row
# crossing_x3_decks); cdet, outpath and div4 have no stand-in, their cells scale no passive
STAND_IN = {"vwin": "vwin_command", "refdet": "refdet_command"}
PASSIVES = ("res_scale", "cap_scale")

# The benches with no [[spec]] row state what they expect in their own docstrings; each check is
# (figure, min, max, source). None: no bound on that side.
EXPECT = {
    "pfd": [
        ("pfd_first_pair_ok", 1, 1, "pfd bench: 1 expected"),
        ("pfd_sign_600_ok", 1, 1, "pfd bench: 1 expected"),
        ("pfd_overlap_ps", None, 40, "pfd bench: limit 40 ps at ss"),
    ],
    "cdet": [
        ("cdet_early_08", 1, 1, "cdet bench: 1 expected"),
        ("cdet_early_12", 0, 0, "cdet bench: 0 expected"),
        ("cdet_win_ok_lock", 1, 1, "cdet bench: 1 expected"),
        ("cdet_win_ok_late12", 1, 1, "cdet bench: 1 expected"),
        ("cdet_win_ok_late6", 0, 0, "cdet bench: 0 expected"),
        ("cdet_win_ok_early12", 1, 1, "cdet bench: 1 expected"),
        ("cdet_win_ok_early6", 0, 0, "cdet bench: 0 expected"),
        ("cdet_win_ok_harm", 0, 0, "cdet bench: 0 expected"),
        ("cdet_dnc_count_08", 2, 2, "cdet bench: 2 expected"),
        ("cdet_dnc_blocked", 1, 1, "cdet bench: 1 expected"),
        ("cdet_early_08_600", 1, 1, "cdet bench: 1 expected"),
        ("cdet_early_12_600", 0, 0, "cdet bench: 0 expected"),
        ("cdet_win_ok_lock_600", 1, 1, "cdet bench: 1 expected"),
        ("cdet_win_ok_harm_600", 0, 0, "cdet bench: 0 expected"),
        ("cdet_dnc_count_08_600", 2, 2, "cdet bench: 2 expected"),
        ("cdet_dnc_blocked_600", 1, 1, "cdet bench: 1 expected"),
    ],
    "refdet": [
        ("refdet_ok_running", 1, 1, "refdet bench: 1 expected"),
        ("refdet_fall_ns", 3.3, None, "refdet bench: at least 3.3 ns wanted at the fastest corner"),
    ],
    "outpath": [
        ("arm_hold_ok", 1, 1, "outpath bench: 1 expected"),
        ("first_toggle_ok", 1, 1, "outpath bench: 1 expected"),
        ("quad_lag_ps", 78, 130, "the loop's row quadrature_order, on ideal taps"),
        ("duty_pct", 45, 55, "the loop's row duty_cycle, on ideal taps"),
        ("djpp_ps", None, 10, "the loop's row period_jitter_dj, on ideal taps"),
    ],
    "div4": [
        ("div4_start_ok", 1, 1, "div4 bench: 1 expected"),
        ("div4_mhz", 299.7, 300.3, "div4 bench: 300 expected (within 0.1 %)"),
        ("div4_mhz_600", 149.85, 150.15, "div4 bench: 150 expected (within 0.1 %)"),
    ],
    "model": [("g_max", None, G_LIMIT, "the design review R23: G <= 0.26")],
    "drift": [
        ("drift_ends_margin_mv", 0, None, "drift bench: a part locked at either end keeps its lock at the other"),
        ("drift_not_locked", 0, 0, "drift bench: every search locks"),
    ],
    "loop": [("loop_gain", None, G_LIMIT, "the design review R23: G <= 0.26")],
}


# design failure notes about a run's findings, named beside its section (doc/failures/NAME.md)
FAILURE_NOTES = {("x1", "loop"): "loop-fine-en-kick-cold", ("x4", "loop"): "pump-window-cold-stack"}


class CrossingsError(Exception):
    """Bad input or configuration: stops before anything is run or written."""


def limit_text(low, high, unit=""):
    unit = f" {unit}" if unit else ""
    if low is not None and high is not None:
        return f"= {low:g}{unit}" if low == high else f"{low:g} to {high:g}{unit}"
    if low is not None:
        return f">= {low:g}{unit}"
    if high is not None:
        return f"<= {high:g}{unit}"
    return "no limit"


def within(value, low, high):
    return (low is None or value >= low) and (high is None or value <= high)


@dataclasses.dataclass(frozen=True)
class Row:
    name: str
    bench: str
    quantity: str
    min: float = None
    max: float = None
    unit: str = ""
    corners: tuple = ()
    stretch: bool = False

    def limit(self):
        return limit_text(self.min, self.max, self.unit)


# ---- the configuration ----

def load_config(path=CONFIG, root=None):
    """{'spec', 'corner', 'bench'}: the lists of the configuration and of the files it includes
    (cieda.wireload's reader; its errors as CrossingsError)."""
    try:
        return wireload.load_config(path, ROOT if root is None else root)
    except wireload.WireloadError as error:
        raise CrossingsError(str(error)) from None


def read_rows(specs):
    """Rows whose figure is BENCH.NAME, in the order of the files."""
    rows = []
    for entry in specs:
        figure = entry.get("figure", "")
        if "." not in figure:
            continue
        bench, quantity = figure.split(".", 1)
        rows.append(Row(entry["name"], bench, quantity, entry.get("min"), entry.get("max"), entry.get("unit", ""),
                        tuple(entry.get("corners", ())), bool(entry.get("stretch", False))))
    return rows


def check_points(config, points=None):
    """Every crossing's corner exists, and its conditions lie inside the specification's ranges."""
    corners = {corner["name"]: corner for corner in config["corner"]}
    if not corners:
        raise CrossingsError(f"{CONFIG} and its includes name no [[corner]]")
    for point in points if points is not None else all_points():
        if point.corner not in corners:
            raise CrossingsError(f"crossing {point.crossing} names corner {point.corner}; the corners are: "
                                 f"{', '.join(corners)}")
        for name, text in point.at:
            if name not in RANGES:
                raise CrossingsError(f"crossing {point.crossing} sets {name}, which is not one of the specification's "
                                     f"ranges ({', '.join(RANGES)})")
            try:
                value = float(text)
            except ValueError:
                raise CrossingsError(f"crossing {point.crossing}: {name}={text} is not a number") from None
            low, high = RANGES[name]
            if not low - 1e-9 <= value <= high + 1e-9:
                raise CrossingsError(f"crossing {point.crossing}: {name}={text} lies outside the specification's "
                                     f"{low:g} to {high:g}")


def all_points():
    return [point for _, points in CROSSINGS.values() for point in points]


# ---- what to run ----

@dataclasses.dataclass(frozen=True)
class Job:
    point: Point
    bench: str

    @property
    def folder(self):
        return OUT.format(tag=self.point.tag, bench=self.bench)

    @property
    def log(self):
        return self.folder + ".log"

    @property
    def cores(self):
        return CORES.get(self.bench, 1)

    @property
    def runs(self):
        """The signoff bench that runs: the bench, or its command bench where the point scales a passive."""
        if self.bench in STAND_IN and any(name in PASSIVES for name, _ in self.point.at):
            return STAND_IN[self.bench]
        return self.bench

    def command(self):
        words = ["signoff", "sim", CONFIG, self.runs, "--corner", self.point.corner]
        for name, value in self.point.at:
            words += ["--at", f"{name}={value}"]
        return words + ["-j", "1", "--out", self.folder]


ALL_BENCHES = ("loop",) + BLOCK_BENCHES + ("drift",)


def benches_at(point):
    """The benches that run at point, in order: the loop first where it runs, the drift bench last."""
    return ((("loop",) if point.tag in LOOP_AT else ()) + BLOCK_BENCHES
            + (("drift",) if point.tag in DRIFT_AT else ()))


def make_jobs(only=None, built=None):
    """The jobs of every crossing, or of those named in only (crossings X1..X4, point tags, benches):
    a job is kept when its crossing (or point) and its bench pass each kind of name given."""
    words = [word for one in only or [] for word in one.split(",") if word]
    crossings = {name.upper() for name in words if name.upper() in CROSSINGS}
    tags = {point.tag for point in all_points()}
    points = {name for name in words if name in tags}
    benches = {name for name in words if name in ALL_BENCHES}
    if unknown := [name for name in words if name.upper() not in CROSSINGS and name not in tags
                   and name not in ALL_BENCHES]:
        raise CrossingsError(f"unknown name {', '.join(unknown)} for --only: crossings {', '.join(CROSSINGS)}, points "
                             f"{', '.join(sorted(tags))}, benches {', '.join(ALL_BENCHES)}")
    jobs = []
    for point in all_points():
        if (crossings or points) and point.crossing not in crossings and point.tag not in points:
            continue
        for bench in benches_at(point):
            if not benches or bench in benches:
                jobs.append(Job(point, bench))
    if not jobs:
        raise CrossingsError(f"--only {' '.join(words)} leaves nothing to run (the loop bench runs at X1 and X4 only, "
                             "the drift bench at X3's ss and ff points only)")
    if built is not None and (missing := sorted({job.runs for job in jobs} - set(built))):
        raise CrossingsError(f"no [[bench]] {', '.join(missing)} in {CONFIG}")
    return jobs


# ---- reading a run ----

FIGURE = re.compile(r"(?m)^([A-Za-z_][A-Za-z0-9_]*) = (\S+)\s*$")
# a deck's measure: 'name   =  1.234e-09' (no space before '=' after a long name) and perhaps
# 'at=', 'from= ... to=' after the number
MEASURE = re.compile(r"(?m)^([A-Za-z_][A-Za-z0-9_]*) *= +(\S+)(?:\s+(?:at|from|targ)=.*)?\s*$")
LOGS = ("command.log", "run.log", "post.log")  # a command bench's; a deck bench's and its post's
SEQUENCES = {
    "transistor_from_fine_en": re.compile(r"(?m)^loop: phase error a cycle from fine_en, ps: (.*)$"),
    "transistor_after_arm": re.compile(r"(?m)^loop: phase error a cycle after arm, ps: (.*)$"),
    "model_after_arm": re.compile(r"(?m)^loop: model from the preset .*?phase error a cycle after arm, ps: (.*)$"),
    "vctl_change_uv": re.compile(r"(?m)^loop: vctl's change over each pair, uV: (.*)$"),
}
ZERO_CHARGE = re.compile(r"(?m)^loop: (zero net charge at .*)$")
REASON = re.compile(r"(?m)^row (\S+), not measured: (.*)$")


def parse_figures(text):
    """{name: float} of the `name = number` lines a bench printed; a later line wins. A value that is
    not a number (none, nan) is kept as nan."""
    found = {}
    for name, value in FIGURE.findall(text) + MEASURE.findall(text):
        try:
            found[name] = float(value)
        except ValueError:
            found[name] = math.nan
    return found


def parse_sequences(text):
    """{kind: [ps, ...]} of the loop bench's phase error a cycle (see SEQUENCES)."""
    found = {}
    for kind, pattern in SEQUENCES.items():
        match = pattern.findall(text)
        if match:
            try:
                found[kind] = [float(word) for word in match[-1].split()]
            except ValueError:
                raise CrossingsError(f"an unreadable phase error sequence: {match[-1][:80]!r}") from None
    return found


def parse_values(text, source="values.csv"):
    """{row: [(value, where), ...]} from a signoff spec/values.csv."""
    reader = csv.DictReader(io.StringIO(text))
    if not reader.fieldnames or not {"row", "where", "value"} <= set(reader.fieldnames):
        raise CrossingsError(f"{source} has no header row,where,value")
    values = {}
    for number, record in enumerate(reader, 2):
        try:
            value = float(record["value"])
        except (TypeError, ValueError):
            raise CrossingsError(f"{source} line {number}: {record['value']!r} is not a number") from None
        values.setdefault(record["row"], []).append((value, record["where"] or ""))
    return values


LOG_STATUS = re.compile(r"(?m)^exit status (-?\d+)$")
LOG_CORE = re.compile(r"(?m)^core (\d+(?:\.\d*)?) s$")
LOG_WALL = re.compile(r"(?m)^wall (\d+(?:\.\d*)?) s$")


def parse_log(text):
    """(exit status, s of core, s of wall) from a job's log; None where the log lacks one."""
    status, core, wall = (pattern.findall(text) for pattern in (LOG_STATUS, LOG_CORE, LOG_WALL))
    return (int(status[-1]) if status else None, float(core[-1]) if core else None,
            float(wall[-1]) if wall else None)


@dataclasses.dataclass
class Run:
    job: Job
    status: int = None
    core: float = None
    wall: float = None
    figures: dict = dataclasses.field(default_factory=dict)
    values: dict = dataclasses.field(default_factory=dict)
    sequences: dict = dataclasses.field(default_factory=dict)
    reasons: dict = dataclasses.field(default_factory=dict)
    notes: dict = dataclasses.field(default_factory=dict)     # lines of the bench's log kept as they are
    problem: str = ""         # why the run gave nothing, where it did not
    finished: str = ""        # when its log was last written (the runs may span commits)


def read_run(job, root=None):
    """What a job's folder and log hold; a missing or broken one gives a Run with its problem."""
    root = ROOT if root is None else root
    run = Run(job)
    log = Path(root) / job.log
    folder = Path(root) / job.folder
    if not log.is_file() and not folder.is_dir():
        run.problem = f"not run: no {job.log} and no {job.folder}"
        return run
    said = log.read_text(errors="replace") if log.is_file() else ""
    if log.is_file():
        run.finished = datetime.datetime.fromtimestamp(log.stat().st_mtime).strftime("%Y-%m-%d %H:%M")
    run.status, run.core, run.wall = parse_log(said)
    run.reasons = dict(REASON.findall(said))
    logs = sorted(path for name in LOGS for path in folder.glob(f"spec/{job.runs}/*/{name}"))
    text = "\n".join(path.read_text(errors="replace") for path in logs)
    run.figures = parse_figures(text)
    run.sequences = parse_sequences(text)
    if zero := ZERO_CHARGE.findall(text):
        run.notes["zero_charge"] = zero[-1]
    values = folder / "spec" / "values.csv"
    if values.is_file():
        try:
            run.values = parse_values(values.read_text(), str(values))
        except CrossingsError as error:
            run.problem = str(error)
    if not logs:
        run.problem = run.problem or f"no spec/{job.runs}/*/command.log or run.log in {job.folder}"
    elif run.status is None:
        run.problem = run.problem or f"{job.log} holds no exit status (the run was cut short?)"
    if run.status not in (None, 0) and not run.figures:
        run.problem = run.problem or f"the bench exited {run.status} and printed no figure; see {job.log}"
    return run


# ---- judging ----

@dataclasses.dataclass
class Line:
    bench: str
    name: str             # a row's name, or a figure's for a bench check
    limit: str
    value: float = None
    status: str = ""      # met, MISSED, not measured
    note: str = ""


def judge_rows(run, rows):
    """A Line for each [[spec]] row of the run's bench, from its values.csv; for a bench run as its
    command bench (STAND_IN), which no row names, from the row's figure as the run printed it."""
    lines = []
    stand_in = run.job.runs != run.job.bench
    for row in rows:
        if row.bench != run.job.bench:
            continue
        name = row.name + " (stretch)" * row.stretch
        scope = f"stated at {', '.join(row.corners)} only" if row.corners else ""
        found = run.values.get(row.name)
        if stand_in and not found:
            value = run.figures.get(row.quantity)
            found = [(value, "printed")] if value is not None and not math.isnan(value) else None
            scope = "; ".join(filter(None, [f"{row.quantity} as {run.job.runs} printed it", scope]))
        if not found:
            why = run.reasons.get(row.name) or run.problem or (
                f"{run.job.runs} printed no number for {row.quantity} (bench exit {run.status})" if stand_in else
                f"no value in spec/values.csv (bench exit {run.status})" if run.status is not None else "no value")
            lines.append(Line(run.job.bench, name, row.limit(), None, "not measured", "; ".join(filter(None, [why, scope]))))
            continue
        worst = min((value for value, _ in found), key=lambda v: _margin(v, row.min, row.max))
        ok = within(worst, row.min, row.max)
        lines.append(Line(run.job.bench, name, row.limit(), worst, "met" if ok else "MISSED", scope))
    return lines


def _margin(value, low, high):
    sides = ([value - low] if low is not None else []) + ([high - value] if high is not None else [])
    return min(sides) if sides else math.inf


def judge_checks(run):
    """A Line for each of the bench's own expectations (EXPECT), from its printed figures."""
    lines = []
    for figure, low, high, source in EXPECT.get(run.job.bench, []):
        value = run.figures.get(figure)
        if value is None or math.isnan(value):
            why = "printed as none" if value is not None else (run.problem or "not printed")
            lines.append(Line(run.job.bench, figure, limit_text(low, high), None, "not measured", f"{source}; {why}"))
            continue
        lines.append(Line(run.job.bench, figure, limit_text(low, high), value,
                          "met" if within(value, low, high) else "MISSED", source))
    return lines


def overshoot(errors, settled):
    """How far (ps, >= 0) a phase error sequence goes past its settled value on the far side from
    where it started; 0 when it never crosses."""
    if not errors:
        return None
    side = 1.0 if errors[0] >= settled else -1.0
    return max(0.0, max(-(e - settled) * side for e in errors))


def loop_summary(run):
    """The loop bench's gain and phase error a cycle, with its overshoot past the settled error."""
    f, seq = run.figures, run.sequences
    out = {"loop_gain": f.get("loop_gain"), "g_fit": f.get("g_fit"), "model_gain": f.get("model_gain"),
           "correction": f.get("correction"), "settled": f.get("settled"), "two_runs": f.get("two_runs"),
           "spe_signed_ps": f.get("spe_signed_ps"), "model_spe_ps": f.get("model_spe_ps")}
    transistor = seq.get("transistor_from_fine_en") or seq.get("transistor_after_arm")
    out["transistor"] = transistor
    out["vctl_change_uv"] = seq.get("vctl_change_uv")
    out["zero_charge"] = run.notes.get("zero_charge", "")
    out["model"] = seq.get("model_after_arm")
    settled_t = f.get("spe_signed_ps") if f.get("spe_signed_ps") is not None else (transistor or [None])[-1]
    out["overshoot_transistor"] = overshoot(transistor, settled_t) if transistor and settled_t is not None else None
    settled_m = f.get("model_spe_ps") if f.get("model_spe_ps") is not None else (out["model"] or [None])[-1]
    out["overshoot_model"] = overshoot(out["model"], settled_m) if out["model"] and settled_m is not None else None
    return out


# ---- the record ----

def number(value):
    if value is None:
        return ""
    if isinstance(value, float) and math.isnan(value):
        return "nan"
    return f"{value:.5g}"


def table(head, rows):
    out = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    out += ["| " + " | ".join(str(cell).replace("|", r"\|") for cell in row) + " |" for row in rows]
    return out


def judged_lines(run, rows):
    return judge_rows(run, rows) + judge_checks(run)


def g_table(runs):
    """One line a point: the model bench's g_max and lock_cycles, the loop bench's loop_gain."""
    out = []
    for point in all_points():
        model = runs.get((point.tag, "model"))
        loop = runs.get((point.tag, "loop"))
        if model is None and loop is None:
            continue
        g = model.figures.get("g_max") if model else None
        lock = model.figures.get("lock_cycles") if model else None
        bw = model.figures.get("bw_ratio") if model else None
        lg = loop.figures.get("loop_gain") if loop else None
        gs = [x for x in (g, lg) if x is not None and not math.isnan(x)]
        verdict = ("G <= 0.26" if all(x <= G_LIMIT for x in gs) else "G OVER 0.26") if gs else "no G measured"
        missing = [what for what, x, r in (("model g_max", g, model), ("loop_gain", lg, loop)) if r is not None and x is None]
        out.append([point.crossing, point.where(), number(g), number(lock), number(bw),
                    number(lg) if loop else "(not run here)", verdict + ("; missing " + ", ".join(missing) if missing else "")])
    return out


def sequence_text(values, digits=2):
    return " ".join(f"{v:.{digits}f}" for v in values) if values else "(not printed)"


STAND_IN_TEXT = ("Where a point scales a passive (X3), vwin and refdet run as the command benches vwin_command and "
                 "refdet_command: the same decks, unchanged, on signoff's header and netlist (signoff refuses res_scale "
                 "and cap_scale on a deck bench whose own text never names them, though these decks' cells use them); "
                 "their rows are judged from the figures they print.")


def markdown(runs, rows, argv, commit, dirty, when, added=False):
    """The record of the runs: the whole file, or with added, a section to go below the records there."""
    made = (f"Commit {commit}" + (" with changes not committed in the working tree" if dirty else " (tree clean)")
            + f"; made {when} by `{shlex.join(['python', '-m', 'cieda.crossings', *argv])}`.")
    stand_in = any(run.job.runs != run.job.bench for run in runs.values())
    if added:
        crossings = ", ".join(dict.fromkeys(run.job.point.crossing for run in runs.values()))
        benches = ", ".join(dict.fromkeys(bench for _, bench in runs))
        lines = [f"## A later record: {crossings}; {benches}", "", made, "",
                 "Its runs stand for their points and benches in place of the records above; each is read as "
                 "the first record says." + (" " + STAND_IN_TEXT if stand_in else ""), ""]
    else:
        lines = [
            "# Crossings of the specification's ranges",
            "",
            made,
            "",
            "The specification: 0.7 V +/- 5 %, -40 to 125 C, ideal R and C with a 20 % spread. Its corners pair these "
            "one way; the crossings pair them the other ways the ranges allow. Each run is one `signoff sim` outside CI "
            "(command, exit status and seconds of core in the run's log beside its folder). Rows: each [[spec]] row of "
            "the bench (signoff/cieda.toml and signoff/cieda.limits.toml) from the run's spec/values.csv; a row stated "
            "at tt only is judged here for information. Checks: the bench's own stated expectations, from its "
            "printed figures (the pfd, cdet, refdet, outpath, div4 and drift benches have no row), and the design review R23's "
            "G <= 0.26." + (" " + STAND_IN_TEXT if stand_in else ""),
            "",
        ]
        for crossing, (title, points) in CROSSINGS.items():
            lines.append(f"- {crossing}, {title}: " + "; ".join(f"`{p.where()}`" for p in points))
        lines.append("")
    body = markdown_body(runs, rows)
    if added:
        body = ["#" + line if line.startswith("## ") else line for line in body]
    return "\n".join(lines + body) + "\n"


def markdown_body(runs, rows):
    """The record's sections (## headings): G and lock time where a model or loop run is among the runs,
    the runs, each crossing's rows and checks, the whole loop, and what was missed or not measured."""
    lines = []
    if gains := g_table(runs):
        lines += ["## Loop gain G and lock time", ""]
        lines += table(["crossing", "point", "model g_max", "model lock_cycles", "model bw_ratio", "loop loop_gain",
                        "R23"], gains)
        lines.append("")
    lines += ["## Runs", ""]
    rows_runs = []
    for (tag, bench), run in runs.items():
        as_run = bench + (f" (as {run.job.runs})" if run.job.runs != bench else "")
        rows_runs.append([run.job.point.crossing, run.job.point.where(), as_run, run.job.folder,
                          "" if run.status is None else run.status, number(run.core), number(run.wall),
                          run.finished, run.problem])
    lines += table(["crossing", "point", "bench", "run folder", "exit", "core (s)", "wall (s)", "finished", "problem"],
                   rows_runs)
    for crossing, (title, points) in CROSSINGS.items():
        chosen = [(point, bench) for point in points for bench in ALL_BENCHES if (point.tag, bench) in runs]
        if not chosen:
            continue
        lines += ["", f"## {crossing}: {title}", ""]
        body = []
        for point, bench in chosen:
            for line in judged_lines(runs[point.tag, bench], rows):
                body.append([point.where(), line.bench, line.name, line.limit, number(line.value), line.status, line.note])
        lines += table(["point", "bench", "row or check", "limit", "figure", "status", "note"], body)
    for tag in LOOP_AT:
        loop = runs.get((tag, "loop"))
        if loop is None:
            continue
        s = loop_summary(loop)
        lines += ["", f"## The whole loop at {loop.job.point.crossing} ({loop.job.point.where()})", ""]
        form = {1.0: "the specification's two runs", 0.0: "one run"}.get(s["two_runs"], "form not printed")
        lines += [
            f"- form: {form}; loop_gain (the transistors' G) {number(s['loop_gain'])}, G by the fit "
            f"{number(s['g_fit'])}, the model's G {number(s['model_gain'])}; correction {number(s['correction'])}, "
            f"settled {number(s['settled'])}",
            f"- transistors' phase error a cycle, ps: {sequence_text(s['transistor'])}; settled at "
            f"{number(s['spe_signed_ps'])} ps; overshoot past it {number(s['overshoot_transistor'])} ps "
            f"({overshoot_word(s['overshoot_transistor'])})",
            f"- vctl's change over each pair after the first, uV: {sequence_text(s['vctl_change_uv'], 1)}; the bench: "
            f"{s['zero_charge'] or '(no zero-charge line printed)'}",
            f"- the model's settling run from the preset, phase error a cycle after arm, ps: {sequence_text(s['model'])}; "
            f"settled at {number(s['model_spe_ps'])} ps; overshoot past it {number(s['overshoot_model'])} ps "
            f"({overshoot_word(s['overshoot_model'])})",
        ]
        if note := FAILURE_NOTES.get((tag, "loop")):
            lines.append(f"- what the figures mean here: the design failure note {note}")
    failed = [(run, line) for run in runs.values() for line in judged_lines(run, rows) if line.status != "met"]
    lines += ["", "## Missed or not measured", ""]
    lines += [f"- {run.job.point.crossing} `{run.job.point.where()}` {line.bench} {line.name}: {line.status}"
              + (f" ({number(line.value)} against {line.limit})" if line.value is not None else "")
              + (f"; {line.note}" if line.note else "") for run, line in failed] or ["- none"]
    return lines


def overshoot_word(value):
    if value is None:
        return "not measured"
    return "free of overshoot" if value <= OVERSHOOT_TOL else "OVERSHOOT"


# ---- running ----

def git(*words):
    try:
        return subprocess.run(["git", *words], cwd=ROOT, capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return None


def commit_text():
    """The commit's short name and subject, as the record names it."""
    short = git("rev-parse", "--short", "HEAD")
    if not short:
        return "unknown (git rev-parse --short HEAD failed)"
    subject = git("log", "-1", "--format=%s")
    return f'{short} "{subject}"' if subject else short


def run_jobs(jobs, cores):
    """Run the jobs, at most `cores` at a time (a job counts its own cores); each log gets the command,
    signoff's output, the exit status and the seconds of core and wall."""
    waiting, running, free = list(jobs), {}, cores
    while waiting or running:
        for process in list(running):
            pid, status, usage = os.wait4(process.pid, os.WNOHANG)
            if pid:
                job, handle, start = running.pop(process)
                code = os.waitstatus_to_exitcode(status)
                handle.write(f"exit status {code}\ncore {usage.ru_utime + usage.ru_stime:.0f} s\n"
                             f"wall {time.time() - start:.0f} s\n")
                handle.close()
                free += job.cores
                print(f"crossings: {job.bench} at {job.point.where()} done, exit {code}", flush=True)
        started = False
        for job in list(waiting):
            if job.cores <= free:
                Path(ROOT / job.log).parent.mkdir(parents=True, exist_ok=True)
                handle = open(ROOT / job.log, "w")
                handle.write("$ " + shlex.join(job.command()) + "\n")
                handle.flush()
                print(f"crossings: $ {shlex.join(job.command())}", flush=True)
                process = subprocess.Popen(job.command(), cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT)
                running[process] = (job, handle, time.time())
                free -= job.cores
                waiting.remove(job)
                started = True
                break
        if not started:
            time.sleep(5)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    parser = argparse.ArgumentParser(prog="python -m cieda.crossings", description=__doc__.split("\n\n")[0])
    parser.add_argument("--cores", type=int, default=MAX_CORES, help=f"cores at a time, 1 to {MAX_CORES} (default {MAX_CORES})")
    parser.add_argument("--only", nargs="+", metavar="NAME", help="crossings (X1 X2 X3 X4), points (x3ss ...) or benches")
    parser.add_argument("--collect", action="store_true", help="run nothing; read the run folders already there")
    args = parser.parse_args(argv)
    try:
        if not 1 <= args.cores <= MAX_CORES:
            raise CrossingsError(f"--cores takes 1 to {MAX_CORES}")
        config = load_config()
        check_points(config)
        rows = read_rows(config["spec"])
        jobs = make_jobs(args.only, [entry.get("name") for entry in config["bench"]])
        if not args.collect:
            if wide := [job for job in jobs if job.cores > args.cores]:
                raise CrossingsError(f"the {wide[0].bench} bench runs {wide[0].cores} cases at a time: give --cores "
                                     f"{wide[0].cores} or more")
            if not shutil.which("signoff"):
                raise CrossingsError("signoff is not on the PATH")
    except CrossingsError as error:
        print(f"crossings: error: {error}", file=sys.stderr)
        return 2

    commit = commit_text()
    dirty = bool(git("status", "--porcelain"))
    when = datetime.datetime.now().strftime("%Y-%m-%d %H:%M")
    if not args.collect:
        run_jobs(jobs, args.cores)
    runs = {(job.point.tag, job.bench): read_run(job) for job in jobs}
    record = ROOT / RECORD
    added = bool(args.only) and record.is_file()
    text = markdown(runs, rows, argv, commit, dirty, when, added)
    if added:
        text = record.read_text().rstrip("\n") + "\n\n" + text
    record.parent.mkdir(parents=True, exist_ok=True)
    record.write_text(text)
    bad = [(run, line) for run in runs.values() for line in judged_lines(run, rows) if line.status != "met"]
    for run, line in bad:
        print(f"crossings: {run.job.point.where()} {line.bench} {line.name}: {line.status}"
              + (f" {number(line.value)} against {line.limit}" if line.value is not None else "")
              + (f" ({line.note})" if line.note else ""))
    print(f"crossings: {len(runs)} runs, {len(bad)} rows or checks missed or not measured; table in {RECORD}")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
