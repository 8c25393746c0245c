"""Each bench's processor time in a whole signoff run, against its share of CI's 150 core-minutes.

    build/venv/bin/python -m cieda.citime RUN_FOLDER [--config signoff/cieda.toml]

RUN_FOLDER is a whole signoff run's folder (build/signoff/cieda). Every run folder of a bench in it,
spec/BENCH/CORNER/ and faults/NAME/run/spec/BENCH/CORNER/, gives one measurement:

  a command bench   the last `core_s = N` line of its command.log: the processor seconds of the
                    bench's process and of every child it waited for (cieda.timed prints it)
  a deck bench      the sum of ngspice's "Total elapsed time (seconds) = X" lines in its run.log
                    (one thread a run, so elapsed time is processor time within a few %), and the
                    post script's core_s in post.log where it has one

Each bench's seconds are summed over its corners (and points, as ss_temp_-40), each fault's over
its run, and printed as a table: bench, corners run, measured core-minutes and the share that
signoff/cieda.toml states beside it, then the faults one by one and as a group, and the total
against 150. The shares are comments in one form, inside a bench's [[bench]] table

    # CI share: 20 core-minutes (what it was set from)

and once for the faults as a group

    # CI share of the faults: 12 core-minutes (what it was set from)

where the words in brackets, which hold no bracket, may be left out.

The configuration's includes are read relative to the project's root, the folder above the
configuration's own. The rows of the configuration and its includes name the benches that
`signoff run` runs; each of them, and the faults where there are any, must state a share.

It is a report, not a gate: a bench over its share is marked, never failed. It exits 1 with a plain
message, and prints no table, where a bench that ran has no measurement, a bench that ran or that
a row names has no share, or a share line cannot be parsed; 2 on bad arguments. The total counts
the benches alone: pytest, the build and signoff's own work come on top of it in .ci/run's figure.
"""

import argparse
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "cieda.toml"
LIMIT = 150  # core-minutes, CI's whole budget as .ci/run prints it (the architecture, Run sizes)

SHARE = re.compile(r"^\s*#\s*CI share: (\d+(?:\.\d+)?) core-minutes(?: \([^()]*\))?\s*$")
FAULT_SHARE = re.compile(r"^\s*#\s*CI share of the faults: (\d+(?:\.\d+)?) core-minutes(?: \([^()]*\))?\s*$")
MENTION = re.compile(r"^\s*#\s*CI\s*share", re.I)  # a comment line that begins as a share line
TABLE = re.compile(r"^\s*\[\[?\s*([\w.]+)\s*\]\]?\s*(#.*)?$")
NAME = re.compile(r'^\s*name\s*=\s*"([^"]+)"')
CORE = re.compile(r"(?m)^core_s = (\S+)\s*$")
ELAPSED = re.compile(r"(?m)^Total elapsed time \(seconds\) = (\S+)\s*$")


class CiTimeError(Exception):
    pass


# ---------------------------------------------------------------- the configuration

def shares(text, where="the configuration"):
    """({bench: core-minutes}, the faults' core-minutes or None) from a configuration's text.

    A share line is one of the two fixed forms; any other comment line that begins "# CI share", a bench's
    share outside a [[bench]] table or in one without a name, two shares for one bench and two
    for the faults are errors."""
    benches, faults = {}, None
    table, name, pending = None, None, []

    def close():
        if pending and name is None:
            raise CiTimeError(f"{where} line {pending[0][0]}: a CI share in a [[bench]] table with no name")
        for number, minutes in pending:
            if name in benches:
                raise CiTimeError(f"{where} line {number}: a second CI share for bench {name}")
            benches[name] = minutes

    for number, line in enumerate(text.splitlines(), start=1):
        header = TABLE.match(line)
        if header:
            if table == "bench":
                close()
            table, name, pending = header[1], None, []
            continue
        found = NAME.match(line)
        if found and table == "bench" and name is None:
            name = found[1]
            continue
        if not MENTION.search(line):
            continue
        bench_share, fault_share = SHARE.match(line), FAULT_SHARE.match(line)
        if fault_share:
            if faults is not None:
                raise CiTimeError(f"{where} line {number}: a second CI share for the faults")
            faults = float(fault_share[1])
        elif bench_share:
            if table != "bench":
                raise CiTimeError(f"{where} line {number}: a bench's CI share outside a [[bench]] table")
            pending.append((number, float(bench_share[1])))
        else:
            raise CiTimeError(f"{where} line {number} mentions a CI share but is not "
                              f"'# CI share: N core-minutes (why)' or '# CI share of the faults: N core-minutes "
                              f"(why)': {line.strip()!r}")
    if table == "bench":
        close()
    return benches, faults


def configuration(path):
    """(the benches' shares, the faults' share, {bench: a row that names it}, fault names) of a
    configuration and its includes."""
    path = Path(path)
    if not path.is_file():
        raise CiTimeError(f"the configuration {path} does not exist")
    text = path.read_text()
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise CiTimeError(f"{path} is not TOML: {error}") from None
    bench_shares, fault_share = shares(text, str(path))
    root = path.resolve().parent.parent
    includes = data.get("include", [])
    includes = [includes] if isinstance(includes, str) else includes
    rows = list(data.get("spec", [])) + list(data.get("goal", []))
    for include in includes:
        included = root / include
        if not included.is_file():
            raise CiTimeError(f"{path} includes {include}, which does not exist under {root}")
        try:
            part = tomllib.loads(included.read_text())
        except tomllib.TOMLDecodeError as error:
            raise CiTimeError(f"{included} is not TOML: {error}") from None
        rows += list(part.get("spec", [])) + list(part.get("goal", []))
    named = {}
    for row in rows:
        figure = row.get("figure")
        if isinstance(figure, str) and "." in figure:
            named.setdefault(figure.split(".")[0], row.get("name", figure))
    faults = [fault.get("name", "?") for fault in data.get("fault", [])]
    return bench_shares, fault_share, named, faults


# ---------------------------------------------------------------- the run

def measure(folder):
    """Processor seconds of one bench run folder (BENCH/CORNER)."""
    folder = Path(folder)
    command, deck, post = folder / "command.log", folder / "run.log", folder / "post.log"
    if command.is_file():
        found = CORE.findall(command.read_text(errors="replace"))
        if not found:
            raise CiTimeError(f"{command} has no 'core_s = N' line: the bench's processor time was not measured")
        seconds = _number(found[-1], command)
    elif deck.is_file():
        found = ELAPSED.findall(deck.read_text(errors="replace"))
        if not found:
            raise CiTimeError(f"{deck} has no 'Total elapsed time (seconds) = X' line: the deck's run was not measured")
        seconds = sum(_number(x, deck) for x in found)
        if post.is_file():
            found = CORE.findall(post.read_text(errors="replace"))
            if not found:
                raise CiTimeError(f"{post} has no 'core_s = N' line: the post script's processor time was not measured")
            seconds += _number(found[-1], post)
    else:
        raise CiTimeError(f"{folder} holds neither a command.log nor a run.log")
    return seconds


def _number(text, path):
    try:
        value = float(text)
    except ValueError:
        raise CiTimeError(f"{path}: {text!r} is not a number of seconds") from None
    if not value >= 0:
        raise CiTimeError(f"{path}: {text!r} is not a number of seconds")
    return value


def benches(spec):
    """{bench: (corners run, seconds)} of a spec folder (BENCH/CORNER/ folders)."""
    found = {}
    for bench in sorted(p for p in Path(spec).iterdir() if p.is_dir()):
        corners = sorted(p for p in bench.iterdir() if p.is_dir())
        if not corners:
            raise CiTimeError(f"{bench} holds no corner's run folder")
        found[bench.name] = (len(corners), sum(measure(corner) for corner in corners))
    return found


def run(folder):
    """({bench: (corners, seconds)}, {fault: {bench: (corners, seconds)}}) of a whole signoff run."""
    folder = Path(folder)
    spec = folder / "spec"
    if not spec.is_dir():
        raise CiTimeError(f"{folder} has no spec folder: not a whole signoff run's folder")
    main = benches(spec)
    if not main:
        raise CiTimeError(f"{spec} holds no bench's run folder")
    faults = {}
    if (folder / "faults").is_dir():
        for fault in sorted(p for p in (folder / "faults").iterdir() if p.is_dir()):
            fault_spec = fault / "run" / "spec"
            if not fault_spec.is_dir():
                raise CiTimeError(f"fault {fault.name} has no run/spec folder: its run was not measured")
            faults[fault.name] = benches(fault_spec)
            if not faults[fault.name]:
                raise CiTimeError(f"{fault_spec} holds no bench's run folder")
    return main, faults


# ---------------------------------------------------------------- the report

def report(folder, config=CONFIG):
    """The table's text; CiTimeError where a measurement or a share is missing or unreadable."""
    bench_shares, fault_share, named, fault_names = configuration(config)
    main, faults = run(folder)
    missing = sorted(set(named) - set(bench_shares))
    if missing:
        raise CiTimeError("no CI share is stated for " + ", ".join(f"{b} (row {named[b]})" for b in missing)
                          + f" in {config}: '# CI share: N core-minutes' in its [[bench]] table")
    unshared = sorted(set(main) - set(bench_shares))
    if unshared:
        raise CiTimeError(f"bench {', '.join(unshared)} ran but no CI share is stated for it in {config}")
    if (faults or fault_names) and fault_share is None:
        raise CiTimeError(f"no CI share is stated for the faults in {config}: '# CI share of the faults: N core-minutes'")

    lines = [f"CI processor time of {folder} (core-minutes; shares from {config}):", "",
             "| bench | corners run | measured | CI share | note |", "|---|---|---|---|---|"]
    total = 0.0
    for bench in sorted(set(main) | set(bench_shares), key=lambda b: (b not in main, b)):
        corners, seconds = main.get(bench, (0, 0.0))
        minutes = seconds / 60
        total += minutes
        share = bench_shares[bench]
        mark = "over its share" if minutes > share else ("not run" if bench not in main else "")
        lines.append(f"| {bench} | {corners} | {minutes:.1f} | {share:g} | {mark} |")
    fault_total = 0.0
    for fault, found in faults.items():
        corners = sum(c for c, _ in found.values())
        minutes = sum(s for _, s in found.values()) / 60
        fault_total += minutes
        lines.append(f"| fault {fault} ({', '.join(found)}) | {corners} | {minutes:.1f} | | |")
    if fault_share is not None:
        mark = "over its share" if fault_total > fault_share else ("none ran" if not faults else "")
        lines.append(f"| the faults | {sum(c for f in faults.values() for c, _ in f.values())} | {fault_total:.1f} | "
                     f"{fault_share:g} | {mark} |")
    total += fault_total
    stated = sum(bench_shares.values()) + (fault_share or 0.0)
    lines += ["", f"Benches and faults: {total:.1f} core-minutes measured against CI's {LIMIT}; the shares stated "
              f"add up to {stated:g}" + (f", over {LIMIT}" if stated > LIMIT else "") + ".",
              "pytest, the build and signoff's own work come on top (.ci/run prints the whole)."]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="each bench's processor time in a whole signoff run, against its CI share")
    parser.add_argument("run_folder", help="a whole signoff run's folder, e.g. build/signoff/cieda")
    parser.add_argument("--config", default=str(CONFIG), help="the signoff configuration stating the shares")
    args = parser.parse_args(argv)
    try:
        text = report(args.run_folder, args.config)
    except (CiTimeError, OSError) as error:
        print(f"citime: error: {error}", file=sys.stderr)
        return 1
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
