"""The record of a budget bench run (make budget): runs/budget.md, an estimate, from the run folder.

    build/venv/bin/python -m cieda.budgetrecord RUN_FOLDER runs/budget.md

RUN_FOLDER is the budget bench's run folder (build/signoff/cieda.sim.budget/spec/budget/CORNER): its
command.log holds the bench's figures (name = value) and its noise.csv the phase noise by
source group. The record gives the figures, the groups' jitter and shares against the
architecture's allocation, the phase noise at a few offsets, the corner, the date of the run and
the commit it ran on. A missing file or figure stops with an error and writes nothing.
"""

import argparse
import datetime
import re
import subprocess
import sys
from pathlib import Path

from cieda.plots import read_noise_table

ROOT = Path(__file__).resolve().parent.parent
GROUPS = {  # group: (what it holds, the architecture's allocation in ps rms)
    "line": ("the eight stages and the input dummy, high-passed by the loop where it reaches tap 8", "2 (line thermal)"),
    "tapbuf": ("the tap buffers of taps 0, 2, 4, 6 (the 4x clock's) and 0, 8 (the detector's)", "in line thermal"),
    "bias": ("pbias's noise from the bias block, through every stage", "1 (pump and bias)"),
    "pump": ("the pump's noise charge a cycle through the loop", "in pump and bias"),
    "outpath": ("combiner A, the XOR and the output buffer", "1.5"),
}
OFFSETS = (1e4, 1e5, 1e6, 1e7, 1e8, 6e8)


def figures(log_text):
    """{name: float} of the bench's 'name = value' lines."""
    found = {}
    for name, value in re.findall(r"(?m)^(\w+) = ([-+0-9.eE]+)\s*$", log_text):
        found[name] = float(value)
    return found


def commit():
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                              check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain"], cwd=ROOT, capture_output=True, text=True,
                               check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown (no git)"
    return head + (" with uncommitted changes" if dirty else "")


def record(folder):
    folder = Path(folder)
    log = folder / "command.log"
    if not log.is_file():
        raise ValueError(f"{log} does not exist: not a budget bench run folder")
    found = figures(log.read_text())
    need = ["rj_rms_ps", "g_loop", "band", "icp", "vctl_v", "kline_ps_per_v", "kline_isf_ps_per_v"]
    need += [f"rj_{g}_ps" for g in GROUPS] + [f"share_{g}_pct" for g in GROUPS]
    missing = [n for n in need if n not in found]
    if missing:
        raise ValueError(f"{log} holds no {', '.join(missing)}: the bench did not finish")
    f, columns = read_noise_table(folder / "noise.csv")
    corner = folder.name
    date = datetime.datetime.fromtimestamp(log.stat().st_mtime, datetime.timezone.utc).strftime("%Y-%m-%d")
    lines = [
        "# Random jitter of the 4x clock: an ESTIMATE",
        "",
        f"Generator: `make budget` (`signoff sim signoff/cieda.toml budget --corner {corner}`, then "
        f"`python -m cieda.budgetrecord` and `python -m cieda.plots noise`), run on {date} at corner {corner}, "
        f"commit {commit()}.",
        "",
        "An estimate, not a measurement: the 4x clock at 4.8 GHz from 1.2 GHz, integrated over 10 kHz to 600 MHz, built "
        "from each node's edge sensitivity (charge kicks in a transient) and its device noise at the cycle's bias "
        "points (.noise), the pump's and the bias block's noise through the loop at the measured G. The reference is "
        "taken as ideal; the detector's flip-flops, the supply and correlation between nodes are left out "
        "(cieda.budget).",
        "",
        f"**rj = {found['rj_rms_ps']:.3f} ps rms (estimate)** against the specification's 5 ps (stretch 4 ps) at ss.",
        "",
        "| source group | what it holds | rj (ps rms) | share of the variance | allocation (ps) |",
        "|---|---|---|---|---|",
    ]
    for group, (what, allocation) in GROUPS.items():
        lines.append(f"| {group} | {what} | {found[f'rj_{group}_ps']:.3f} | {found[f'share_{group}_pct']:.1f} % | "
                     f"{allocation} |")
    lines += [
        "",
        "Operating point and sensitivities: band {band:.0f}, pump code {icp:.0f}, vctl {vctl_v:.4f} V, K_line "
        "{kline_ps_per_v:.0f} ps/V on the chain and {kline_isf_ps_per_v:.0f} ps/V through the edge sensitivity and "
        "the node currents, G {g_loop:.4f} a cycle.".format(**found),
        "",
        "Phase noise L(f) by group (dBc/Hz, from noise.csv):",
        "",
        "| offset | " + " | ".join(columns) + " |",
        "|---" * (len(columns) + 1) + "|",
    ]
    for offset in OFFSETS:
        k = int(abs(f - offset).argmin())
        lines.append(f"| {f[k]:.3g} Hz | " + " | ".join(f"{v[k]:.1f}" for v in columns.values()) + " |")
    lines += ["", "Every figure the bench printed:", "", "| figure | value |", "|---|---|"]
    lines += [f"| {name} | {value:.6g} |" for name, value in found.items()]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="the budget bench's record (an estimate)")
    parser.add_argument("folder")
    parser.add_argument("out")
    args = parser.parse_args(argv)
    try:
        text = record(args.folder)
    except ValueError as error:
        print(f"budgetrecord: error: {error}", file=sys.stderr)
        return 1
    Path(args.out).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
