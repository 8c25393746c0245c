"""The README's loop and model tables, from a whole signoff run's bench logs.

    python -m cieda.runtables SPEC_FOLDER      prints three tables (markdown) on stdout

SPEC_FOLDER is a signoff run's spec folder (build/signoff/cieda/spec), which holds each bench's
command.log by corner. The loop tables (loop, then loop600) give, at each corner, the band and
pump code, G by the fit, the form of the run (one run, or the specification's two runs with the
single run's size), the settling run's cycles and G, the transistor run's cycles and preset, its
offset of zero net charge, its G from charge against error and its correction's sign,
model_err_pct and the transistor run's and the bench's seconds; a corner whose run stopped gets
the sized run and the reason. The model table gives each cold start's
cycles to lock, band and code, bw_ratio, G over the lock points and the bench's wall time. Every
figure is read from the logs as the benches printed it. A missing folder or log, or a log that
lacks a figure, stops with an error and prints nothing.
"""

import re
import sys
from pathlib import Path

from cieda.loopbench import WINDOW  # the single run's measured window, in reference cycles

CORNERS = ("tt", "ss", "ff", "ff_cold")
CASE = re.compile(r"^f(\d+(?:g\d+)?)_d(\d+)_cycles$")  # a cold start's figure: f0g6_d50_cycles


def figures(text):
    """{name: text} of every 'name = value' line a bench printed."""
    return {m[1]: m[2] for m in re.finditer(r"(?m)^(\w+) = (\S+)$", text)}


def log(folder, bench, corner):
    path = Path(folder) / bench / corner / "command.log"
    if not path.is_file():
        raise ValueError(f"{path} does not exist: not a whole signoff run's spec folder")
    return path.read_text()


def find(pattern, text, what):
    match = re.search(pattern, text)
    if not match:
        raise ValueError(f"the log lacks {what}")
    return match


def loop_table(folder, bench="loop"):
    """The loop (or loop600) bench's runs at every corner, as cieda.loopbench printed them."""
    rows = ["| corner | band, pump code | G by the fit | form | settling run (model): cycles, G, settled error | "
            "transistor run: cycles, first pair (from the intended start) | pairs at lock: period jitter, duty "
            "(whole run) | zero-charge offset (static phase error) | G from charge against error | correction | "
            "model_err_pct | transistor run, bench (s) |", "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for corner in CORNERS:
        text = log(folder, bench, corner)
        f = figures(text)
        sized = find(r"band (\d), pump code (\d) \(the table's; G by the fit ([\d.]+)\): a single run would take (\d+) "
                     r"reference cycles, about (\d+) minutes", text, f"the {bench} bench's sizing at {corner}")
        if "locked" not in f:
            stop = find(r"error: (.*?)(;|$)", text, f"a figure or an error at {corner}")[1]
            reason = "Timestep too small" if "Timestep too small" in stop else stop[:60]
            rows.append(f"| {corner} | {sized[1]}, {sized[2]} | {sized[3]} | | | stopped: {reason} | | | | | | |")
            continue
        bench_s = find(r"the bench took (\d+) s", text, f"the bench's time at {corner}")[1]
        model = f"{f['cycles']}, {float(f['model_gain']):.3f}, {float(f['model_spe_ps']):+.2f} ps"
        # the transistor run's line: "transistor run of N reference cycles (...) took S s"
        if f.get("two_runs") == "1":
            run = find(r"transistor run of (\d+) reference cycles \(.*?\) took (\d+) s", text,
                       f"the transistor run's time at {corner}")
            form = f"two runs (a single run: {sized[4]} cycles, about {sized[5]} minutes)"
            if "lock_pairs" in f:
                transistor = f"{run[1]}, {float(f['preset_ps']):+.2f} ps ({float(f['start_err_signed_ps']):+.2f})"
                lock = (f"{f['lock_pairs']}: {float(f['djpp_ps']):.2f} ps, {float(f['duty_pct']):.2f} % "
                        f"({float(f['djpp_run_ps']):.2f} ps, {float(f['duty_run_pct']):.2f} %)")
            else:  # a record made before the run read its figures at lock: over the whole run
                transistor = f"{run[1]}, {float(f['preset_ps']):+.2f} ps"
                lock = f"not read at lock; the whole run: {float(f['djpp_ps']):.2f} ps, {float(f['duty_pct']):.2f} %"
            seconds = run[2]
        else:
            run = find(r"loop run of (\d+) reference cycles took (\d+) s", text, f"the loop run's time at {corner}")
            form = "one run"
            transistor = f"{run[1]}, {float(f['preset_ps']):+.1f} ps"
            lock = f"the last {WINDOW} cycles: {float(f['djpp_ps']):.2f} ps, {float(f['duty_pct']):.2f} %"
            seconds = run[2]
        err = f"{float(f['model_err_pct']):.1f} %" if "model_err_pct" in f else "-"
        rows.append(f"| {corner} | {f['band']}, {f['icp']} | {float(f['g_fit']):.3f} | {form} | {model} | {transistor} | "
                    f"{lock} | {float(f['spe_signed_ps']):+.2f} ps | {float(f['loop_gain']):.3f} | "
                    f"{'right' if f['correction'] == '1' else 'WRONG'} | {err} | {seconds}, {bench_s} |")
    return "\n".join(rows)


def cases(f):
    """{tag: label} of the cold starts the model bench printed at every corner (50 % duty first,
    then by frequency); ValueError where the corners disagree or none printed any."""
    found = {corner: {m[0][:-len("_cycles")]: (m[1].replace("g", "."), int(m[2]))
                      for m in (CASE.match(name) for name in figs) if m} for corner, figs in f.items()}
    first = found[CORNERS[0]]
    if not first or any(set(found[c]) != set(first) for c in CORNERS):
        raise ValueError("the model bench's logs do not hold the same cold starts at every corner")
    order = sorted(first, key=lambda tag: (first[tag][1] != 50, float(first[tag][0]), first[tag][1]))
    return {tag: f"{first[tag][0]} GHz" + ("" if first[tag][1] == 50 else f", {first[tag][1]} %") for tag in order}


def model_table(folder):
    texts = {corner: log(folder, "model", corner) for corner in CORNERS}
    f = {corner: figures(text) for corner, text in texts.items()}
    rows = ["| case | " + " | ".join(CORNERS) + " |", "|---|" + "---|" * len(CORNERS)]
    try:
        for case, name in cases(f).items():
            rows.append(f"| {name} | " + " | ".join(
                f"{float(f[c][case + '_cycles']):.0f} (band {f[c][case + '_band']}, code {f[c][case + '_code']})"
                for c in CORNERS) + " |")
        rows.append("| bw_ratio | " + " | ".join(f"{float(f[c]['bw_ratio']):.4f}" for c in CORNERS) + " |")
        rows.append("| G over the lock points | " + " | ".join(
            f"{float(f[c]['g_min']):.3f} to {float(f[c]['g_max']):.3f}" for c in CORNERS) + " |")
        if "drift_margin_mv" in f[CORNERS[0]]:
            rows.append("| drift margin, least (mV) | " + " | ".join(
                f"{float(f[c]['drift_margin_mv']):.1f}" for c in CORNERS) + " |")
    except KeyError as error:
        raise ValueError(f"a model bench log lacks the figure {error}") from None
    rows.append("| bench wall time (s) | " + " | ".join(
        find(r"the bench took (\d+) s", texts[c], f"the model bench's time at {c}")[1] for c in CORNERS) + " |")
    return "\n".join(rows)


def main():
    if len(sys.argv) != 2:
        print("usage: python -m cieda.runtables SPEC_FOLDER", file=sys.stderr)
        return 2
    try:
        text = "\n\n".join([loop_table(sys.argv[1]), loop_table(sys.argv[1], "loop600"), model_table(sys.argv[1])])
    except (OSError, ValueError) as error:
        print(f"runtables: error: {error}", file=sys.stderr)
        return 1
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
