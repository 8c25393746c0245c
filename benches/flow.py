"""flow: the logic (cieda_ctrl) through the kit's stock OpenROAD flow, timed at slow and fast.

A signoff command bench with no corner (the rows flow_period, flow_derate, flow_violations,
flow_setup_slow, flow_hold_slow, flow_setup_fast and flow_hold_fast). It runs flow/run.sh in
$SIGNOFF_DIR/flow: synthesis, floorplan, placement, clock tree, routing and extraction of
rtl/cieda_ctrl.sv on ASAP7 with flow/config.mk and flow/cieda_ctrl.sdc, then one timing session
for each of the kit's slow and fast corners with the SDC's 5 % derate. It prints

    period_ns              clk_l's period in the SDC
    derate_pct             the least derate applied, of cells and nets, early and late
    route_violations       the router's last count of violations, antennas included
    setup_slack_slow_ns    worst setup, recovery and path-delay slack, slow corner
    hold_slack_slow_ns     worst hold and removal slack, lost_q's race included, slow corner
    setup_slack_fast_ns    the same at the fast corner
    hold_slack_fast_ns

and sends everything else to stderr. This bench takes no result from another, so every run builds the block
afresh (about 5 minutes on 2 cores). It exits non-zero when the flow or a timing session fails,
or a figure is missing.

Run outside signoff: SIGNOFF_DIR=/tmp/NAME/flow build/venv/bin/python benches/flow.py
(without SIGNOFF_DIR it works in build/flow).
"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "flow" / "run.sh"
FIGURES = ("period_ns", "derate_pct", "route_violations", "setup_slack_slow_ns", "hold_slack_slow_ns",
           "setup_slack_fast_ns", "hold_slack_fast_ns")
MINUTES = 20  # bounds a hung flow; a run takes about 5


def fail(message, code=1):
    print(f"flow: error: {message}", file=sys.stderr)
    sys.exit(code)


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if folder:
        folder = Path(folder)
        if not folder.is_dir():
            fail(f"SIGNOFF_DIR names {folder}, which is not a folder", 2)
        out = folder / "flow"
    else:
        out = ROOT / "build" / "flow"
    if not SCRIPT.is_file():
        fail(f"{SCRIPT} is missing")

    try:
        done = subprocess.run(["bash", str(SCRIPT), str(out)], cwd=ROOT, capture_output=True, text=True,
                              timeout=MINUTES * 60)
    except (OSError, subprocess.TimeoutExpired) as err:
        fail(f"flow/run.sh could not run: {err}")
    sys.stderr.write(done.stdout + done.stderr)
    if done.returncode != 0:
        fail(f"flow/run.sh failed (exit {done.returncode}); its logs are in {out}")

    report = out / "report.txt"
    if not report.is_file():
        fail(f"flow/run.sh wrote no {report}")
    found = dict(re.findall(r"(?m)^([a-z_]+) = (\S+)$", report.read_text()))
    values = {}
    for name in FIGURES:
        try:
            values[name] = float(found[name])
        except (KeyError, ValueError):
            fail(f"{report} gives no number for {name}")
    for name in FIGURES:
        print(f"{name} = {values[name]:g}")


if __name__ == "__main__":
    main()
