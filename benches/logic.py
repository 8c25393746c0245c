"""logic: the logic bench, self-checking cases with the loops closed around the model.

The signoff bench `logic` (rows logic_bench and logic_cases, at the typical corner). Every block
the model's fit needs is in its `cell` list. All in this run, at this corner:

  fit     cieda.modelfit.fit: the model's parameters from the transistor blocks, written to
          model_params.sp in the run's folder
  logic   rtl/*.sv compiled by Icarus into the run's folder (the logic as it stands, not a build)
  cases   cieda.logiccases: runs of the model deck (cieda.modeldeck) with the logic through
          d_cosim; lock at 0.6, 0.75, 0.9, 1.05 and 1.2 GHz; cfg_lockcnt 0 at 1.2 GHz, at 1.15 GHz
          and 59 % duty and at 1 GHz and 60 %, each against a run with the reset value 32; 40 %
          duty at 0.6 GHz and 60 % at 1.2 GHz; the reference stopped and back; steps 0.6 -> 1.2
          and 1.2 -> 0.6 GHz in auto and in hold mode; manual band right and wrong; rst_n in lock;
          search cases made in the fitted line (no band holds the reference, a gap between two
          bands, lock points in each margin zone, and the slowest band holding 0.6 GHz only in the
          lower margin zone, in manual and in hold mode). A search case's run gets its own parameter file, the fitted one with its
          line edited (the design review R15). Runs go two at a time.

Each case prints what it expects (stderr) and one line on stdout:
    logic: case NAME: pass            or    logic: case NAME: FAIL (what was seen)
A case that fails stays in, listed. An assertion of the logic (its $error) in a run fails the
cases that read that run. Figures:
    failures = N    cases that failed
    cases = M       cases run

Exits non-zero, with no figure, only when the fit or a simulation fails or a run cannot be read;
never because a case failed.

Run outside signoff while developing (a parameter file in place of the fit):
    SIGNOFF_DIR=/tmp/NAME SIGNOFF_HEADER=... SIGNOFF_NETLIST=... LOGIC_PARAMS=FILE.py \
        build/venv/bin/python benches/logic.py
where FILE.py defines PARAMS, a cieda.modelparams.ModelParams.
"""

import inspect
import os
import runpy
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from cieda import ctrlbits, logiccases, modeldeck, modelparams  # noqa: E402
from cieda.spice import _FATAL, SpiceError, core_seconds, environment  # noqa: E402
from cieda.vcd import VcdError  # noqa: E402

PARALLEL = 2   # runs at a time (cores)


def note(text):
    print(f"logic: {text}", file=sys.stderr, flush=True)


def compile_logic(folder):
    """rtl/*.sv (the cieda_ctrl_cosim wrapper on top) compiled into folder; the .vvp's path."""
    sources = sorted((ROOT / "rtl").glob("*.sv"))
    if not sources:
        raise SpiceError(f"no SystemVerilog sources in {ROOT / 'rtl'}")
    vvp = Path(folder) / "cieda_ctrl_cosim.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-s", "cieda_ctrl_cosim", "-o", str(vvp), *map(str, sources)],
                          capture_output=True, text=True, timeout=120)
    if done.returncode != 0 or not vvp.is_file():
        raise SpiceError(f"iverilog failed (exit {done.returncode}): {(done.stdout + done.stderr).strip()[:500]}")
    return vvp


def one_run(header, pfile, folder, run, vvp):
    """(Result, [assertions of the logic]) of one run. A run whose only errors are the logic's
    assertions is read all the same (its cases fail on them); any other error raises SpiceError."""
    keywords = run.keywords(vvp)
    try:
        result = modeldeck.run(header, pfile, folder, name=run.name, minutes=10, **keywords)
        return result, []
    except SpiceError:
        log = Path(folder) / f"{run.name}.log"
        if not log.is_file():
            raise
        text = log.read_text()
        fatal = [line.strip() for line in text.split("\n") if _FATAL.search(line)]
        asserts = [line for line in fatal if "cieda_ctrl:" in line]
        if not asserts or len(asserts) != len(fatal):
            raise
        return modeldeck.read(folder, run.name, keywords["probes"], text, len(keywords["script"])), asserts


def cycles(run, result):
    """Reference cycles the run simulated, source by source."""
    marks = run.marks(result)
    total, f, t = 0.0, run.fref, 0.0
    for label, step in run.steps:
        if isinstance(step, modeldeck.Switch) and marks[label] is not None:
            total += (marks[label] - t) * (f or 0.0)
            t = marks[label]
            f = run.fref if step.to == 0 else (None if step.to is None else run.references[step.to - 1][0])
    return total + (result.tend - t) * (f or 0.0)


def run_cases(header, params, folder, vvp, table):
    """Every run and case; prints the case lines and returns (failures, cases)."""
    runs, cases = logiccases.runs(params, table)
    fitted = folder / "model_params.sp"
    if not fitted.is_file():
        params.write(fitted)
    todo = []
    for run in runs.values():
        if run.premise:
            note(f"run {run.name} not made: {run.premise}")
            continue
        pfile = fitted if run.edit is None else run.params(params).write(folder / f"{run.name}_params.sp")
        todo.append((run, pfile))
    todo.sort(key=lambda item: -item[0].tstop())     # the longest bound first

    def go(item):
        run, pfile = item
        start = time.time()
        result, asserts = one_run(header, pfile, folder, run, vvp)
        note(f"run {run.name}: {cycles(run, result):.0f} reference cycles, {result.tend * 1e9:.0f} ns, "
             f"{time.time() - start:.0f} s; marks " + ", ".join(
                 f"{k} {'-' if v is None else f'{v * 1e9:.1f}'}" for k, v in run.marks(result).items()))
        return run.name, (result, asserts)

    with ThreadPoolExecutor(PARALLEL) as pool:
        results = dict(pool.map(go, todo))

    failures = 0
    for case in cases:
        run = runs[case.run]
        note(f"case {case.name} expects: {case.expects}")
        if run.premise:
            problems = [f"not run: {run.premise}"]
        else:
            result, asserts = results[case.run]
            problems = [f"the logic's assertion: {a}" for a in asserts[:2]]
            extra = ()
            if case.reference:
                other = runs[case.reference]
                if other.premise:
                    raise SpiceError(f"case {case.name}: its reference run {other.name} was not made: {other.premise}")
                ref_result, ref_asserts = results[case.reference]
                problems += [f"the logic's assertion in {other.name}: {a}" for a in ref_asserts[:2]]
                extra = ((ref_result, other.marks(ref_result)),)
            try:
                problems += case.check(result, run.marks(result), *extra)
            except VcdError as error:
                raise SpiceError(f"case {case.name}: {error}") from None
        if not run.premise:
            rises = logiccases.edges(result.digital, "locked", modeldeck.RST_TIME, result.tend)
            note(f"case {case.name}: run {run.name}, {cycles(run, result):.0f} reference cycles; locked rose "
                 f"{', '.join(f'{t * 1e9:.1f}' for t in rises) or 'never'} ns")
        if problems:
            failures += 1
            print(f"logic: case {case.name}: FAIL ({'; '.join(problems)})", flush=True)
        else:
            print(f"logic: case {case.name}: pass", flush=True)
    return failures, len(cases)


def load_params(header, netlist, folder):
    """The fitted parameters (cieda.modelfit), or outside signoff those of LOGIC_PARAMS."""
    stand_in = os.environ.get("LOGIC_PARAMS")
    if stand_in:
        if os.environ.get("SIGNOFF_CORNER"):
            raise SpiceError("LOGIC_PARAMS is for runs outside signoff: under signoff the bench fits its parameters")
        if not Path(stand_in).is_file():
            raise SpiceError(f"LOGIC_PARAMS names {stand_in}, which does not exist")
        note(f"parameters from {stand_in} (a stand-in, not a fit: outside signoff only)")
        params = runpy.run_path(stand_in).get("PARAMS")
        if not isinstance(params, modelparams.ModelParams):
            raise SpiceError(f"{stand_in} defines no PARAMS of cieda.modelparams.ModelParams")
        return params
    try:
        from cieda import modelfit
    except ImportError as error:
        raise SpiceError(f"the model's fit (cieda.modelfit) cannot be imported: {error}") from None
    keywords = {"note": note} if "note" in inspect.signature(modelfit.fit).parameters else {}
    return modelfit.fit(header, netlist, folder, **keywords)


def main():
    header, netlist, folder = environment()
    start, c0 = time.time(), core_seconds()
    params = load_params(header, netlist, folder)
    path = params.write(folder / "model_params.sp")
    c_fit = core_seconds() - c0
    note(f"fit: {c_fit:.0f} s of CPU; parameters in {path}")
    vvp = compile_logic(folder)
    table = ctrlbits.icp_table()
    note(f"the logic's pump code by band: {table}")
    failures, count = run_cases(header, params, folder, vvp, table)
    print(f"failures = {failures}")
    print(f"cases = {count}")
    note(f"CPU: fit {c_fit:.0f} s, cases {core_seconds() - c0 - c_fit:.0f} s, whole bench {core_seconds() - c0:.0f} s "
         f"({time.time() - start:.0f} s of wall time)")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SpiceError, logiccases.CaseError, VcdError, ValueError, OSError, subprocess.SubprocessError) as error:
        note(f"error: {error}")
        sys.exit(1)
