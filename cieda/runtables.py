"""The README's loop and model tables, from a whole signoff run's bench logs.

    python -m cieda.runtables SPEC_FOLDER      prints two tables (markdown) on stdout

SPEC_FOLDER is a signoff run's spec folder (build/signoff/cieda/spec), which holds each bench's
command.log by corner. The loop table gives, at each corner, the band and pump code the loop
bench ran, its reference cycles, G by the fit, G from the transistors' decay and the model's,
model_err_pct, the signed static phase error and the loop run's and the bench's seconds; a corner
whose loop run stopped gets the sized run and the reason. The model table gives each cold start's
cycles to lock, band and code, bw_ratio, G over the lock points and the bench's wall time. Every
figure is read from the logs as the benches printed it. A missing folder or log, or a log that
lacks a figure, stops with an error and prints nothing.
"""

import re
import sys
from pathlib import Path

CORNERS = ("tt", "ss", "ff", "ff_cold")
CASES = {"f0g6_d50": "0.6 GHz", "f0g75_d50": "0.75 GHz", "f0g9_d50": "0.9 GHz", "f1g05_d50": "1.05 GHz",
         "f1g2_d50": "1.2 GHz", "f0g6_d40": "0.6 GHz, 40 %", "f0g6_d60": "0.6 GHz, 60 %",
         "f1g2_d40": "1.2 GHz, 40 %", "f1g2_d60": "1.2 GHz, 60 %"}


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


def loop_table(folder):
    rows = ["| corner | band, pump code | reference cycles | G by the fit | G from the transistors' decay | model's G "
            "| model_err_pct | static phase error, signed | loop run, bench (s) |", "|---|---|---|---|---|---|---|---|---|"]
    for corner in CORNERS:
        text = log(folder, "loop", corner)
        f = figures(text)
        sized = find(r"band (\d), vctl0 \S+ V, pump code (\d) \(the table's; G by the fit ([\d.]+)\): (\d+) reference",
                     text, f"the loop bench's sizing at {corner}")
        if "locked" not in f:
            stop = find(r"error: (.*?)(;|$)", text, f"a figure or an error at {corner}")[1]
            reason = "Timestep too small" if "Timestep too small" in stop else stop[:60]
            rows.append(f"| {corner} | {sized[1]}, {sized[2]} | {sized[4]} (sized) | {sized[3]} | stopped: {reason} | | | | |")
            continue
        run = find(r"loop run of \d+ reference cycles took (\d+) s", text, f"the loop run's time at {corner}")
        bench = find(r"the bench took (\d+) s", text, f"the bench's time at {corner}")
        rows.append(f"| {corner} | {f['band']}, {f['icp']} | {f['cycles']} | {float(f['g_fit']):.3f} | "
                    f"{float(f['loop_gain']):.3f} | {float(f['model_gain']):.3f} | {float(f['model_err_pct']):.1f} % | "
                    f"{float(f['spe_signed_ps']):+.2f} ps | {run[1]}, {bench[1]} |")
    return "\n".join(rows)


def model_table(folder):
    texts = {corner: log(folder, "model", corner) for corner in CORNERS}
    f = {corner: figures(text) for corner, text in texts.items()}
    rows = ["| case | " + " | ".join(CORNERS) + " |", "|---|" + "---|" * len(CORNERS)]
    try:
        for case, name in CASES.items():
            rows.append(f"| {name} | " + " | ".join(
                f"{float(f[c][case + '_cycles']):.0f} (band {f[c][case + '_band']}, code {f[c][case + '_code']})"
                for c in CORNERS) + " |")
        rows.append("| bw_ratio | " + " | ".join(f"{float(f[c]['bw_ratio']):.4f}" for c in CORNERS) + " |")
        rows.append("| G over the lock points | " + " | ".join(
            f"{float(f[c]['g_min']):.3f} to {float(f[c]['g_max']):.3f}" for c in CORNERS) + " |")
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
        text = loop_table(sys.argv[1]) + "\n\n" + model_table(sys.argv[1])
    except (OSError, ValueError) as error:
        print(f"runtables: error: {error}", file=sys.stderr)
        return 1
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
