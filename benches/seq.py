"""seq: the control logic's sequence cases (tests/rtl/seq_tb.sv), in Icarus.

A signoff command bench with no corner. seq_tb drives cieda_ctrl against a crude stand-in of the
loop (see its header): hold entry, lock, loss of lock, reference loss, restarts after a hold-mode
run (auto searches until rst_n, the design review R17), auto searches at 0.6, 0.9 and 1.2 GHz
with 40, 50 and 60 % duty, out-of-range references and manual bands. It is not the
logic bench of the architecture (loops closed around the model of the analog blocks), which is
not built yet. It compiles rtl/*.sv with the test bench into $SIGNOFF_DIR, runs it once and prints

    failures = N                 cases that failed
    cases = M                    cases run (every "seq_tb case" line)
    coarse_rejection = 1 or 0    1 when the case "auto: COARSE rejection does not block FINE"
                                 passed: a band rejected in COARSE is still taken back by a FINE
                                 step (the plan's second review: only FINE marks a band rejected)

It exits non-zero when Icarus cannot build or run the bench, when the logic's own invariants
(its assertions) fail during the run, when the run does not reach its summary line, when the
summary disagrees with the case lines, or when that case is missing.

Run outside signoff: SIGNOFF_DIR=/tmp/NAME/seq build/venv/bin/python benches/seq.py
"""

import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from cieda.icarus import MINUTES, build, fail as _fail, run_folder  # noqa: E402

COARSE_CASE = "auto: COARSE rejection does not block FINE"


def fail(message):
    _fail("seq", message)


def main():
    folder = run_folder("seq")
    vvp = build("seq", "seq_tb", folder)

    try:
        done = subprocess.run(["vvp", "-n", str(vvp)], cwd=folder, capture_output=True, text=True, timeout=MINUTES * 60)
    except (OSError, subprocess.TimeoutExpired) as err:
        fail(f"vvp could not run: {err}")
    text = done.stdout + done.stderr
    (folder / "seq_tb.log").write_text(text)
    sys.stderr.write(text)
    if done.returncode != 0:
        fail(f"vvp failed (exit {done.returncode})")
    results = re.findall(r"(?m)^seq_tb case (.+): (pass|FAIL)(?: \(.*\))?$", text)
    summary = re.search(r"(?m)^seq_tb failures=(\d+) cases=(\d+)$", text)
    if not summary:
        fail("the run did not reach its summary line (see seq_tb.log)")
    failures, cases = int(summary[1]), int(summary[2])
    if cases != len(results) or failures != sum(verdict == "FAIL" for _, verdict in results):
        fail(f"the summary ({failures} of {cases} failed) disagrees with the {len(results)} case lines")
    coarse = [verdict for name, verdict in results if name == COARSE_CASE]
    if len(coarse) != 1:
        fail(f"the case '{COARSE_CASE}' ran {len(coarse)} times, not once")
    for name, verdict in results:
        if verdict == "FAIL":
            print(f"seq: case failed: {name}", file=sys.stderr)
    if re.search(r"(?m)^(ERROR|FATAL)\b", text):
        fail("the logic's invariants failed during the run (see seq_tb.log)")

    print(f"failures = {failures}")
    print(f"cases = {cases}")
    print(f"coarse_rejection = {int(coarse[0] == 'pass')}")


if __name__ == "__main__":
    main()
