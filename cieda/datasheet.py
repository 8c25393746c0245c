"""Cieda's datasheet (doc/datasheet.md) and the README's results section, from recorded runs.

    python -m cieda.datasheet record SPEC_FOLDER --run NAME --label LABEL [--out FOLDER]
        copies what a signoff run measured into runs/signoff/ (or FOLDER; replacing the record there):
        spec/values.csv, every bench's log (BENCH/CORNER/command.log), the line bench's measured
        points (tuning.csv) and the budget's phase noise by source (a deck bench's run.log and
        post.log in place of command.log), and run.md naming the run
    python -m cieda.datasheet            (make datasheet)
        writes doc/datasheet.md and the README's results section from runs/signoff/, the other
        records under runs/, the hand-written sections under doc/datasheet/ and the signoff
        configuration's rows
    python -m cieda.datasheet --check
        writes nothing; exits 1 when either file differs from what it would write

Every figure comes from a recorded run and names it: the whole signoff run of runs/signoff/run.md
for the rows, the loop and model tables and the mismatch figures; the records of make targets
run outside CI (the random jitter budget, wire loads, crossings, the reference sweep, the tuning
curves of runs/tuning/) name their own. A missing
record, log or figure stops with an error and writes nothing. The datasheet's first page (the
overview's opening, the key rows at their worst corners with the FoM, the modes and the plots)
writes 'not in the recorded run' for a key figure that the record lacks.
"""

import argparse
import csv
import io
import math
import re
import shutil
import sys
import tomllib
from pathlib import Path

from cieda import results, runtables
from cieda.tuningrecord import provenance

ROOT = Path(__file__).resolve().parent.parent
RECORD = ROOT / "runs" / "signoff"
TUNING = ROOT / "runs" / "tuning"          # make tuning: the tuning bench's tables, CORNER.csv
BLOCKS = ROOT / "runs" / "blocks"          # make blocks: the block benches at every corner
BLOCK_BENCHES = ("vwin", "pump", "pfd", "cdet", "refdet", "outpath", "div4")
NUMBER = re.compile(r"(?m)^(\w+)\s*=\s*(-?\d+(?:\.\d*)?(?:[eE][+-]?\d+)?)\s*$")
SECTIONS = ROOT / "doc" / "datasheet"
DATASHEET = ROOT / "doc" / "datasheet.md"
README = ROOT / "README.md"
PENDING = ROOT / "signoff" / "pending"
BEGIN = "<!-- results: made by `python -m cieda.datasheet` (make datasheet) from runs/signoff; not edited by hand -->"
END = "<!-- end of results -->"

# hand-written sections, in their order; ports.md and blocks.md hold every block's ports and design
SECTION_FILES = ("overview.md", "operation.md", "ports.md", "blocks.md")
MODES = SECTIONS / "modes.md"              # the first page's short word on the modes
# the first page's key figures: (what, row), in their order; the FoM follows them
KEY_ROWS = (("output range, low end", "range_low"), ("output range, high end", "range_high"),
            ("band overlap", "band_overlap"), ("lock time", "lock_time"),
            ("period jitter (deterministic)", "period_jitter_dj"), ("random jitter (an estimate)", "random_jitter"),
            ("static phase error, 1.2 GHz", "static_phase_error"),
            ("static phase error, 600 MHz", "static_phase_error_600"),
            ("static phase error under mismatch, 1.2 GHz", "static_phase_error_mismatch"),
            ("static phase error under mismatch, 600 MHz", "static_phase_error_mismatch_600"),
            ("period jitter under mismatch, from the taps", "djpp_mismatch"),
            ("duty", "duty_cycle"), ("power", "power"))
MISSING = "not in the recorded run"
# records of make targets run outside CI: (file, heading, sections left out as bookkeeping)
RECORDS = (("budget.md", "Random jitter (estimate)", (), ""),
           ("wireload.md", "Wire loads doubled", (),
            "Its 0.3 fF runs of line, vwin, mismatch and budget were made on commit 94cdb90, those of loop, loop600 "
            "and spe_mismatch on commit a5000cc; the 0.15 fF figures are those of the signoff run on a clean clone "
            "of commit a5000cc. Those commits carry this datasheet's pump and window comparators but the tap buffers' 3 x N inputs (the "
            "line's tap node 1.5 fF heavier), the pfd's first cut, the pump window's DC sweep and the loop preset "
            "without its Newton step (failure note loop-preset-newton); not run again since."),
           ("crossings.md", "Crossings of the specification's ranges", ("Runs",),
            "Made on commit 94cdb90, which carries this datasheet's pump and window comparators but the tap "
            "buffers' 3 x N inputs, the pfd's first cut and the pump window's DC sweep; the loop bench's full-line preset then took vctl on "
            "the loop filter (failure note loop-vctl-clamp-n6), which moves only the X1 loop run's start. Not run "
            "again since. The deck benches (vwin, cdet, refdet, outpath, div4) did not run at X3: signoff refuses "
            "res_scale and cap_scale on a deck whose text never names them (signoff/pending); vwin and refdet ran "
            "there later as command benches of the same decks, and the whole loop at the crossing X4 (tt at -40 C), "
            "each in a later record below, which names its commit."),
           ("loop-sweep.md", "The loop at other references and duties", (),
            "Made on commit 5be315d, with the first cut's line; not run again on the line's second cut."))
PLOTS = (("tuning-tt.png", "tuning curves: every band's 4 / 8d over the pump's window, the tuning bench's sweep at tt",
          "make tuning: runs/tuning/tt.csv (commit {tuning_tt})"),
         ("tuning-ss.png", "the same at ss", "make tuning: runs/tuning/ss.csv (commit {tuning_ss})"),
         ("lock-coldstart-tt.png", "lock transient: a cold start at 1.2 GHz from reset, vctl, the sequencer's state and "
          "the band, the model bench at tt", "{label}: the model bench's run folder at tt (f1g2_d50)"),
         ("phase-noise-ss.png", "phase noise of the 4x clock by source at ss, an estimate",
          "make budget: the run that runs/budget.md names"),
         ("flow-layout.png", "the logic's routed layout, the stock flow's own final picture",
          "{label}: the flow bench's run folder"))


class DatasheetError(Exception):
    pass


def read(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    return path.read_text()


# ---------------------------------------------------------------- record

def record(spec_folder, run_name, label, out=RECORD):
    """Copy a whole signoff run's spec folder's figures and logs into out, which is replaced; run_name
    names the run in full, label in a table's run column."""
    out = Path(out)
    spec = Path(spec_folder)
    values = spec / "values.csv"
    if not values.is_file():
        raise DatasheetError(f"{values} is missing: not a whole signoff run's spec folder")
    logs = sorted(spec.glob("*/*/command.log")) + sorted(spec.glob("*/*/run.log")) + sorted(spec.glob("*/*/post.log"))
    if not logs:
        raise DatasheetError(f"{spec} holds no bench logs (BENCH/CORNER/command.log, or run.log of a deck)")
    staged = Path(str(out) + ".new")
    if staged.exists():
        shutil.rmtree(staged)
    (staged / "spec").mkdir(parents=True)
    shutil.copy(values, staged / "spec" / "values.csv")
    for log in logs:
        target = staged / "spec" / log.relative_to(spec)
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(log, target)
        for extra in ("tuning.csv", "noise.csv"):
            if (log.parent / extra).is_file():
                shutil.copy(log.parent / extra, target.parent / extra)
    (staged / "run.md").write_text(
        "# The recorded signoff run\n\n"
        f"{run_name}\n\n"
        f"Label: {label}\n\n"
        f"Recorded by `python -m cieda.datasheet record` from its spec folder: spec/values.csv and each bench's "
        "command.log by corner, with the line bench's tuning.csv and the budget bench's noise.csv where the "
        "run wrote them. doc/datasheet.md and the README's results are made from this record.\n")
    if out.exists():
        shutil.rmtree(out)
    staged.rename(out)


def run_name(folder=RECORD):
    """(the run's name, its label) from run.md."""
    text = read(Path(folder) / "run.md")
    lines = [line for line in text.splitlines()[1:] if line.strip()]
    label = re.search(r"(?m)^Label: (.+)$", text)
    if not lines or not label:
        raise DatasheetError(f"{folder}/run.md names no run or no label")
    return lines[0].strip(), label[1].strip()


# ---------------------------------------------------------------- rows

def values(folder=RECORD):
    """{(row, where): value} and {row: unit} of the recorded run."""
    found, units = {}, {}
    with io.StringIO(read(Path(folder) / "spec" / "values.csv")) as handle:
        for line in csv.DictReader(handle):
            try:
                found[(line["row"], line["where"])] = float(line["value"])
            except (KeyError, ValueError):
                raise DatasheetError(f"values.csv has an unreadable line: {line}") from None
    return found


def corners():
    return [c["name"] for c in results.config("corner")]


def pending_keys():
    keys = {}
    for line in read(PENDING).splitlines():
        if line.strip() and not line.startswith("#"):
            key, _, reason = line.partition(" ")
            keys[key] = reason.strip()
    return keys


def margin(row, value):
    """Distance to the limit in the row's unit, positive inside it."""
    inside = []
    if "min" in row:
        inside.append(value - row["min"])
    if "max" in row:
        inside.append(row["max"] - value)
    return min(inside)


def pending_for(row, keys):
    for key in keys:
        parts = key.split(":")
        if len(parts) == 3 and parts[2] == row["name"]:
            return key
        if key == row["name"]:
            return key
    return None


def points(row, found, corner):
    """[(where, value)] of a row's figures at a corner in the record."""
    return [(where, v) for (r, where), v in found.items() if r == row["name"] and where.split()[0] == corner]


def worst(row, found):
    """(where, value, margin) of the row's figure nearest its limit over the corners, None if none was recorded."""
    hits = [(where, v, margin(row, v)) for corner in corners() for where, v in points(row, found, corner)]
    return min(hits, key=lambda hit: hit[2]) if hits else None


def margin_text(row, m):
    """A margin as the tables write it: signed, in the row's unit, '(missed)' outside the limit."""
    unit = f" {row['unit']}" if row.get("unit") else ""
    return f"{m:+.3g}{unit}" + ("" if m >= 0 else " (missed)")


def rows_table(found, name):
    cs = corners()
    keys = pending_keys()
    lines = ["| row | limit | " + " | ".join(cs) + " | margin | bench | source | run |",
             "|---|---|" + "---|" * len(cs) + "---|---|---|---|"]
    for row in results.rows():
        cells = []
        for corner in cs:
            text = []
            for where, v in points(row, found, corner):
                extra = where[len(corner):].strip()
                text.append(f"{v:.4g}" + (f" ({extra})" if extra else ""))
            cells.append(", ".join(text))
        stretch = " (stretch)" if row.get("stretch") else ""
        bench = row["figure"].split(".")[0]
        point = worst(row, found)
        if point is None:
            key = pending_for(row, keys)
            status = f"not measured; pending ({key})" if key else "not measured"
            lines.append(f"| {row['name']}{stretch} | {results.limit(row)} | " + " | ".join(cells)
                         + f" | {status} | {bench} | {results.source(row)} | |")
            continue
        lines.append(f"| {row['name']}{stretch} | {results.limit(row)} | " + " | ".join(cells)
                     + f" | {margin_text(row, point[2])} | {bench} | {results.source(row)} | {name} |")
    return "\n".join(lines)


def about_table():
    lines = ["| row | what it holds |", "|---|---|"]
    for row in results.rows():
        about = row.get('about', '').replace('|', '/')
        if row["name"] in LOOP_BAND_ROWS:
            about += (" (taken in the band with the most margin, which the loop table names; the auto search can "
                      "lock in another band, whose figures differ)")
        lines.append(f"| {row['name']} | {about} |")
    return "\n".join(lines)


# the rows that the 1.2 GHz loop bench reads in its own band, beside which the band is named
LOOP_BAND_ROWS = ("power", "power_stretch", "power_allocation")


def loop_band_note(label, folder=RECORD):
    """A sentence: the 1.2 GHz loop figures come from the band with the most margin, and where the
    auto search (the model bench's cold start at 1.2 GHz and 50 % duty, the same run) locks in
    another band."""
    other, same = [], []
    for corner in runtables.CORNERS:
        text = read(Path(folder) / "spec" / "loop" / corner / "command.log")
        match = re.search(r"band (\d), pump code \d \(the table's", text)
        if not match:
            raise DatasheetError(f"the loop bench's log at {corner} names no band")
        searched = int(need(figures("model", corner, folder), "f1g2_d50_band", f"model bench's {corner}"))
        if searched != int(match[1]):
            other.append(f"band {searched} at {corner} (the loop: band {match[1]})")
        else:
            same.append(corner)
    if other:
        where = (f"In {label} the auto search locked 1.2 GHz (the model bench's cold start) in " + "; ".join(other)
                 + (f"; in the loop's own band at {' and '.join(same)}." if same else "."))
    else:
        where = f"In {label} the auto search locked 1.2 GHz in the loop's own band at every corner (the model bench's cold starts)."
    return ("The 1.2 GHz loop figures (static phase error, period jitter, duty, power, quadrature) are taken in the "
            "band with the most margin, which the loop table names; the auto search, which the registers' reset "
            "values select, can lock in another band, whose figures differ. " + where)


# ---------------------------------------------------------------- bench figures

def figures(bench, corner, folder=RECORD):
    path = Path(folder) / "spec" / bench / corner / "command.log"
    return runtables.figures(read(path))


def need(f, name, where):
    if name not in f:
        raise DatasheetError(f"the {where} log lacks {name}")
    return float(f[name])


def mismatch_section(name):
    f = figures("mismatch", "tt")
    lines = [f"Figures of {name}; the mismatch bench at tt: the line locked at 1.2 GHz, 20 fixed seeds, "
             "15 mV sigma threshold offset per device instance.", "",
             "| figure | value |", "|---|---|",
             f"| tap spacing error, rms over stages and seeds (rows tap_spacing, at most 4, and "
             f"tap_spacing_allocation, at most 1.5) | {need(f, 'tap_rms_ps', 'mismatch'):.2f} ps |",
             f"| tap spacing error, largest | {need(f, 'tap_max_ps', 'mismatch'):.2f} ps |",
             f"| 8d's sigma over seeds, at a fixed vctl | {need(f, 'd8_sigma_ps', 'mismatch'):.2f} ps |",
             f"| 4x clock period jitter from each seed's tap times, worst seed (row djpp_mismatch) | "
             f"{need(f, 'djpp_mismatch_ps', 'mismatch'):.2f} ps (nominal {need(f, 'djpp_nominal_ps', 'mismatch'):.2f}) |",
             f"| line power, nominal | {need(f, 'line_power_uw', 'mismatch'):.0f} uW |",
             f"| 4x clock duty, worst seed (row duty_mismatch); one period's least and greatest | {need(f, 'duty_mismatch_pct', 'mismatch'):.1f} %; "
             f"{need(f, 'duty_period_min_pct', 'mismatch'):.1f} to {need(f, 'duty_period_max_pct', 'mismatch'):.1f} % |",
             "", "The spe_mismatch bench: the pump with its bias block, the phase detector and the tap 0 and 8 "
             "buffers drawn at 15 mV (an m = N line one draw of 15 mV / sqrt(N)), 20 fixed seeds, vctl held at the "
             "lock point of 1.2 GHz (and of 600 MHz at tt and ss); each seed's static phase error is its offset of "
             "zero net charge. Icp is (Iup + Idn) / 2 at the lock code, DC, over the seeds against the nominal; "
             "G over the seeds is the fitted G at the G_max lock point times each seed's Icp there and its charge a ps "
             "of error over Icp at the 1.2 GHz lock point, against the nominal's.", "",
             "| corner | reference | band, code | worst seed (ps) | rms (ps) | nominal (ps) | overlap (ps) | "
             "Iup/Idn sigma | Icp sigma | G at G_max, over seeds |", "|---|---|---|---|---|---|---|---|---|---|"]
    for corner in corners():
        g = figures("spe_mismatch", corner)
        for ref, p in (("1.2 GHz", "spe_"), ("600 MHz", "spe600_")):
            if f"{p}max_ps" not in g:
                continue
            gmax = (f"{need(g, 'gmax_seeds_min', 'spe_mismatch'):.3f} to {need(g, 'gmax_seeds_max', 'spe_mismatch'):.3f}"
                    if p == "spe_" else "")
            lines.append(f"| {corner} | {ref} | {need(g, p + 'band', 'spe_mismatch'):.0f}, {need(g, p + 'code', 'spe_mismatch'):.0f} | "
                         f"{need(g, p + 'max_ps', 'spe_mismatch'):.2f} | {need(g, p + 'rms_ps', 'spe_mismatch'):.2f} | "
                         f"{need(g, p + 'nominal_ps', 'spe_mismatch'):+.2f} | {need(g, p + 'overlap_ps', 'spe_mismatch'):.1f} | "
                         f"{need(g, p + 'ratio_sigma_pct', 'spe_mismatch'):.1f} % | {need(g, p + 'icp_sigma_pct', 'spe_mismatch'):.1f} % | "
                         f"{gmax} |")
    g = figures("spe_mismatch", "tt")
    taps, spe = need(f, "djpp_mismatch_ps", "mismatch"), need(g, "spe_max_ps", "spe_mismatch")
    lines += ["", "The whole 4x clock's period jitter on a mismatched die at tt, an ESTIMATE: the taps' worst seed "
              f"({taps:.2f} ps, the mismatch bench) plus the static phase error's worst seed ({spe:.2f} ps, the "
              "spe_mismatch bench; with tap 8 off by e, one 4x period carries e whole, the design review R2), both "
              f"over the same 20 seed numbers: at most {taps + spe:.1f} ps. The two benches draw different devices, so "
              "the worst seeds need not be one die, and the sum is a bound, not a figure of one die."]
    lines += ["", "Each group drawn alone at tt (the rest nominal), the sigma of its offset over the 20 seeds: "
              f"pump and bias {need(g, 'group_pump_sigma_ps', 'spe_mismatch'):.2f} ps, phase detector "
              f"{need(g, 'group_pfd_sigma_ps', 'spe_mismatch'):.2f} ps, tap buffers {need(g, 'group_buffers_sigma_ps', 'spe_mismatch'):.2f} ps.",
              "", "The window comparators drawn alike (the spe_mismatch bench at tt and ss, on the vwin bench's ramp): accept margins at "
              "the worst seed, low and high, and the seeds with a comparator that never trips.", "",
              "| corner | low (mV) | high (mV) | nominal low, high (mV) | seeds stuck |", "|---|---|---|---|---|"]
    for corner in corners():
        g = figures("spe_mismatch", corner)
        if "accept_seeds_stuck" not in g:
            continue  # the bench draws the comparators at tt and ss
        worst = (f"{need(g, 'accept_margin_lo_worst_mv', 'spe_mismatch'):.1f} | {need(g, 'accept_margin_hi_worst_mv', 'spe_mismatch'):.1f}"
                 if "accept_margin_lo_worst_mv" in g else "none trips | none trips")
        lines.append(f"| {corner} | {worst} | {need(g, 'accept_margin_lo_nominal_mv', 'spe_mismatch'):.1f}, "
                     f"{need(g, 'accept_margin_hi_nominal_mv', 'spe_mismatch'):.1f} | {need(g, 'accept_seeds_stuck', 'spe_mismatch'):.0f} |")
    return "\n".join(lines)


def flow_section(name):
    text = read(RECORD / "spec" / "flow" / "tt" / "command.log")
    cells = re.search(r"# cells \(no fill, decap or tap\): (\d+), ([\d.]+) um2", text)
    f = runtables.figures(text)
    lines = [f"The logic (cieda_ctrl) through the kit's stock OpenROAD flow on ASAP7 LVT cells, timed at the slow "
             f"and fast corners with a 5 % derate ({name}, the flow bench).", "",
             "| figure | value |", "|---|---|"]
    for key, what in (("period_ns", "clk_l period closed (ns)"), ("route_violations", "routing violations"),
                      ("setup_slack_slow_ns", "setup slack, slow (ns)"), ("hold_slack_slow_ns", "hold slack, slow (ns)"),
                      ("setup_slack_fast_ns", "setup slack, fast (ns)"), ("hold_slack_fast_ns", "hold slack, fast (ns)")):
        lines.append(f"| {what} | {need(f, key, 'flow'):g} |")
    if cells:
        lines.append(f"| standard cells (no fill, decap or tap), their area | {cells[1]}, {cells[2]} um2 |")
    lines += ["", "![The logic's routed layout](flow-layout.png)"]
    return "\n".join(lines)


def block_figures(folder, bench, corner):
    """{name: text} of every 'name = number' line that a block bench's logs hold at a corner (a
    command bench's command.log, a deck's run.log and its post script's post.log)."""
    texts = [path.read_text() for name in ("command.log", "run.log", "post.log")
             if (path := Path(folder) / "spec" / bench / corner / name).is_file()]
    if not texts:
        raise DatasheetError(f"{folder}/spec/{bench}/{corner} holds no log of the {bench} bench")
    found = {}
    for text in texts:
        found.update({m[1]: m[2] for m in NUMBER.finditer(text)})
    if not found:
        raise DatasheetError(f"the {bench} bench's logs at {corner} hold no figure")
    return found


def blocks_section(folder=BLOCKS):
    if not (Path(folder) / "run.md").is_file():
        return "Not recorded yet: `make blocks` runs the block benches at every corner and records them in runs/blocks."
    name, _ = run_name(folder)
    cs = corners()
    parts = [f"Every figure that each block bench printed, at each corner: {name}. The benches' files name what "
             "each figure is (the decks' measures, the Python benches' docstrings). Its circuits are this "
             "datasheet's but for the bias block's pbias replica, which the line's second cut made m = N lines; "
             "the pump bench holds that block, so its figures are of the first cut's replica."]
    for bench in BLOCK_BENCHES:
        found = {c: block_figures(folder, bench, c) for c in cs}
        names = list(dict.fromkeys(n for c in cs for n in found[c]))
        lines = [f"### {bench}", "", "| figure | " + " | ".join(cs) + " |", "|---|" + "---|" * len(cs)]
        for n in names:
            lines.append(f"| {n} | " + " | ".join(f"{float(found[c][n]):.4g}" if n in found[c] else "" for c in cs) + " |")
        parts.append("\n".join(lines))
    return "\n\n".join(parts)


# ---------------------------------------------------------------- records made outside CI

def demoted(text, drop=()):
    """A record's body below its title, its headings two levels down, sections named in drop left out."""
    out, skipping = [], False
    for line in text.splitlines()[1:]:
        heading = re.match(r"^(#+) (.*)$", line)
        if heading:
            skipping = heading[2].strip() in drop
            if skipping:
                continue
            line = "#" * (len(heading[1]) + 1) + " " + heading[2]
        if not skipping:
            out.append(line)
    return "\n".join(out).strip()


def record_section(file, heading, drop, since):
    path = ROOT / "runs" / file
    if not path.is_file():
        return f"## {heading}\n\nNot recorded yet (runs/{file} does not exist; see signoff/pending)."
    return (f"## {heading}\n\nFrom runs/{file}, which names its generator, commit and runs."
            + (f" {since}" if since else "") + "\n\n" + demoted(path.read_text(), drop))


# ---------------------------------------------------------------- the first page

def fom_db(sigma_ps, power_mw):
    """The jitter-power figure of merit 10 log10((sigma / 1 s)^2 x P / 1 mW), in dB."""
    return 10 * math.log10((sigma_ps * 1e-12) ** 2 * power_mw)


def key_table(found, label):
    """The first page's key figures: each key row at its worst corner with its margin and run, then the FoM."""
    rows = {row["name"]: row for row in results.rows()}
    lines = ["| figure | row | limit | value | worst corner | margin | run |", "|---|---|---|---|---|---|---|"]
    for what, name in KEY_ROWS:
        if name not in rows:
            raise DatasheetError(f"the key figure {name} is not a row of the signoff configuration")
        row = rows[name]
        bench = row["figure"].split(".")[0]
        point = worst(row, found)
        if point is None:
            lines.append(f"| {what} | {name} | {results.limit(row)} | {MISSING} | | | |")
            continue
        unit = f" {row['unit']}" if row.get("unit") else ""
        lines.append(f"| {what} | {name} | {results.limit(row)} | {point[1]:.4g}{unit} | {point[0]} | "
                     f"{margin_text(row, point[2])} | {label}, {bench} bench |")
    rj, power = worst(rows["random_jitter"], found), worst(rows["power"], found)
    if rj is None or power is None:
        gone = " and ".join(n for n, p in (("random_jitter", rj), ("power", power)) if p is None)
        lines.append(f"| figure of merit (an estimate) | FoM | no limit | {MISSING} ({gone}) | | | |")
    else:
        lines.append(f"| figure of merit (an estimate) | FoM | no limit | {fom_db(rj[1], power[1]):.1f} dB | "
                     f"random_jitter at {rj[0]}, power at {power[0]} | no limit | "
                     f"{label}: random_jitter of the budget bench, power of the loop bench |")
    return "\n".join(lines)


def first_page(found, label):
    """The first page: the overview's opening, the key figures, the modes and the plots."""
    opening, _ = overview()
    return "\n\n".join([
        opening,
        "## Key figures",
        f"Each figure at its worst corner (a maximum's largest, a minimum's smallest, a range's nearest an edge) "
        f"and its margin there, as in the rows' table below; all from {label}. A figure that the record lacks "
        f"reads '{MISSING}'.",
        key_table(found, label),
        "FoM = 10 log10((sigma_RJ / 1 s)^2 x P / 1 mW) dB, with sigma_RJ the random_jitter figure and P the power "
        "figure; lower is better. It is an estimate, as the random jitter budget is.",
        loop_band_note(label),
        read(MODES).strip(),
        "## Plots",
        plots_section(label)])


# ---------------------------------------------------------------- the documents

def overview():
    """(the overview's opening, above its first heading; the rest of it)."""
    head, heading, rest = read(SECTIONS / "overview.md").strip().partition("\n## ")
    return head.strip(), (heading.strip() + " " + rest) if heading else ""


def sections():
    found = []
    for file in SECTION_FILES:
        path = SECTIONS / file
        if path.is_file():  # the overview's opening is on the first page
            found.append(overview()[1] if file == "overview.md" else path.read_text().strip())
    found = [text for text in found if text]
    if not found:
        raise DatasheetError(f"{SECTIONS} holds none of {', '.join(SECTION_FILES)}")
    return found


def pending_section():
    lines = ["| item | reason (first clause; the whole text in signoff/pending) |", "|---|---|"]
    for key, reason in pending_keys().items():
        first = re.split(r"(?<=[a-z0-9)]): |; ", reason)[0]
        lines.append(f"| {key} | {first.replace('|', '/')} |")
    return "\n".join(lines)


def plots_section(label):
    """Each plot, what it shows and the run it was drawn from (python -m cieda.plots; each plot's title
    names its generator, bench and corner)."""
    lines = ["| plot | what it shows | drawn from |", "|---|---|---|"]
    tuning = {f"tuning_{c}": provenance(TUNING / f"{c}.csv")[2] for c in ("tt", "ss")}
    for file, what, source in PLOTS:
        status = "" if (ROOT / "doc" / file).is_file() else " (not drawn yet)"
        lines.append(f"| [{file}]({file}){status} | {what} | {source.format(label=label, **tuning)} |")
    return "\n".join(lines)


def datasheet():
    name, label = run_name()
    found = values()
    spec = RECORD / "spec"
    parts = ["# Cieda: datasheet",
             "Made by `python -m cieda.datasheet` (`make datasheet`) from the recorded runs under runs/ and the "
             "hand-written sections under doc/datasheet/; not edited by hand. "
             f"Every figure names its run; the rows, loop, model and mismatch figures are those of {name} "
             f"({label} in the tables).",
             first_page(found, label),
             *sections(),
             "## Rows of the specification and of the project",
             f"Each row's figure at each corner, its margin (the worst corner's distance to the limit, in the row's unit, "
             f"positive inside), the bench that printed it, its source and its run. Where a row reads a point other than the corner's own, the "
             f"point is named beside the figure.",
             rows_table(found, label),
             "### What each row holds",
             about_table(),
             "## The transistor loop runs",
             f"{name}: the loop bench at 1.2 GHz (the specification's two runs at every corner: the settling run on "
             "the model fitted in the same bench, then ten reference cycles on transistors alone, started in lock at the "
             "pump's zero-charge error, with four pairs at lock, where period jitter and duty are read within 1 ps of the "
             "zero-charge offset, and then a 4 ps step of the reference's period, whose correction gives the sign, the "
             "offset and the comparison with the model).",
             loop_band_note(label),
             runtables.loop_table(spec),
             "At 600 MHz in (loop600), in the band that the model's search settles on:",
             runtables.loop_table(spec, "loop600"),
             "## Cold start and band search (model)",
             f"{name}: the model bench, cold starts from reset in auto mode; cycles to lock, band and pump code.",
             runtables.model_table(spec),
             "## Mismatch",
             mismatch_section(name),
             "## Block figures",
             blocks_section(),
             "## The logic's layout",
             flow_section(name),
             *[record_section(*r) for r in RECORDS],
             "## Open items",
             "signoff/pending at the time of writing: every row not met and every item not built yet.",
             pending_section()]
    return "\n\n".join(p.strip() for p in parts) + "\n"


def readme_results():
    name, label = run_name()
    found = values()
    return "\n\n".join([BEGIN,
                        f"Every row at every corner in {name} ({label}), with its margin, source and run; doc/datasheet.md "
                        "carries the loop, model, mismatch, budget, wire-load and crossing tables and the plots.",
                        rows_table(found, label),
                        END])


def readme(text):
    if text.count(BEGIN) != 1 or text.count(END) != 1 or text.index(BEGIN) > text.index(END):
        raise DatasheetError("README.md has no single results section between its markers")
    head, rest = text.split(BEGIN)
    _, tail = rest.split(END)
    return head + readme_results() + tail


def main(argv=None):
    parser = argparse.ArgumentParser(description="Cieda's datasheet and README results, from recorded runs")
    sub = parser.add_subparsers(dest="command")
    rec = sub.add_parser("record", help="record a whole signoff run's figures into runs/signoff")
    rec.add_argument("spec_folder")
    rec.add_argument("--run", required=True, help="the run's name, e.g. '.ci/run on a clean clone of commit X'")
    rec.add_argument("--label", required=True, help="its short name for tables, e.g. 'CI X'")
    rec.add_argument("--out", default=str(RECORD), help="the record's folder (default runs/signoff)")
    parser.add_argument("--check", action="store_true", help="write nothing; exit 1 when a file would change")
    args = parser.parse_args(argv)
    try:
        if args.command == "record":
            out = Path(args.out).resolve()
            if ROOT / "runs" not in out.parents:
                raise DatasheetError(f"--out {args.out} is not a folder under runs/")
            record(args.spec_folder, args.run, args.label, out)
            print(f"datasheet: recorded {args.spec_folder} in {out.relative_to(ROOT)}")
            return 0
        made = {DATASHEET: datasheet(), README: readme(read(README))}
    except (DatasheetError, ValueError, KeyError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"datasheet: error: {error}", file=sys.stderr)
        return 1
    changed = [path for path, text in made.items() if not path.is_file() or path.read_text() != text]
    if args.check:
        for path in changed:
            print(f"datasheet: {path.relative_to(ROOT)} differs from what `make datasheet` writes", file=sys.stderr)
        return 1 if changed else 0
    for path, text in made.items():
        path.write_text(text)
    print("datasheet: wrote " + ", ".join(str(p.relative_to(ROOT)) for p in made))
    return 0


if __name__ == "__main__":
    sys.exit(main())
