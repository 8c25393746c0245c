"""Wire loads doubled: every transistor row rerun with cwire = 0.3 fF, and how each margin moves.

    python -m cieda.wireload [--nominal RUN_FOLDER] [--only BENCH ...] [--corners CORNER ...] [--cores N] [--together K]

The corners carry cwire = 0.15 fF, the wire load on every local net (the specification's
corners). For each transistor bench (BENCHES) this runs
`signoff sim signoff/cieda.toml BENCH --corner C,.. --at cwire=0.3f --out build/signoff/wireload/BENCH`
at the corners that its rows cover (a row with `corners = [...]` only where it runs), and takes
the figures at 0.15 fF from RUN_FOLDER/spec/values.csv (an earlier `signoff run` or `signoff sim`
of the same commit, e.g. build/signoff/cieda) or else runs them too, into
build/signoff/wireload_nominal/BENCH. It prints, for each row and corner, the limit, the figure
and the margin (distance to the limit in the row's unit, positive inside) at both loads and how
the margin moved, and writes the same table to runs/wireload.md with the commit, date, command and
run folders.

A bench not built yet (no [[bench]] of that name) is listed as such with its rows, and a bench
that failed or gave no value shows its figures as missing, with signoff's reason; either makes the
exit status 1. A row that fails its limit is recorded in the table, not an error. Bad input (an
unknown bench or corner, a missing nominal folder or values.csv) stops with exit status 2 before
anything is run or written.
"""

import argparse
import csv
import dataclasses
import datetime
import io
import re
import shlex
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from cieda import runtables

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/cieda.toml"
OUT = "build/signoff/wireload"
OUT_NOMINAL = "build/signoff/wireload_nominal"
RECORD = "runs/wireload.md"
# the transistor benches: the architecture's line, mismatch, loop, loop600 and budget; spe_mismatch; vwin (the accept margins)
BENCHES = ("line", "vwin", "mismatch", "spe_mismatch", "loop", "loop600", "budget")
CWIRE = "0.15f"           # every corner's wire load
DOUBLED = "0.3f"          # twice it
MAX_CORES = 4


class WireloadError(Exception):
    """Bad input or configuration: stops before anything is run or written."""


@dataclasses.dataclass(frozen=True)
class Row:
    name: str
    bench: str
    quantity: str
    min: float = None
    max: float = None
    unit: str = ""
    corners: tuple = ()       # empty: every corner
    stretch: bool = False

    def limit(self):
        unit = f" {self.unit}" if self.unit else ""
        if self.min is not None and self.max is not None:
            return f"{self.min:g} to {self.max:g}{unit}"
        if self.min is not None:
            return f">= {self.min:g}{unit}"
        if self.max is not None:
            return f"<= {self.max:g}{unit}"
        return "no limit"

    def margin(self, value):
        """Distance to the nearer limit, in the row's unit; positive inside."""
        sides = [value - self.min] if self.min is not None else []
        sides += [self.max - value] if self.max is not None else []
        if not sides:
            raise WireloadError(f"row {self.name} has no min or max")
        return min(sides)


# ---- the configuration ----

def load_config(path=CONFIG, root=ROOT):
    """{'spec', 'corner', 'bench'}: the lists of the configuration and of the files it includes."""
    found = {"spec": [], "corner": [], "bench": []}
    seen = set()

    def read(name):
        file = Path(root) / name
        if file in seen:
            return
        seen.add(file)
        if not file.is_file():
            raise WireloadError(f"{name} does not exist")
        try:
            data = tomllib.loads(file.read_text())
        except tomllib.TOMLDecodeError as error:
            raise WireloadError(f"{name} is not readable TOML: {error}") from None
        for key in found:
            found[key] += data.get(key, [])
        include = data.get("include", [])
        for other in [include] if isinstance(include, str) else include:
            read(other)

    read(path)
    return found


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


def corner_names(corners):
    return [corner["name"] for corner in corners]


def check_cwire(corners, chosen):
    for corner in corners:
        if corner["name"] in chosen:
            cwire = corner.get("params", {}).get("cwire")
            if cwire != CWIRE:
                raise WireloadError(f"corner {corner['name']} has cwire = {cwire!r}, not {CWIRE!r}: "
                                    f"this doubles the corners' {CWIRE} to {DOUBLED}")


# ---- what to run ----

@dataclasses.dataclass
class Plan:
    runs: list          # [(bench, [corners], [rows])]: benches to run
    not_built: list     # [(bench, [rows])]: benches with rows and no [[bench]] yet
    elsewhere: list     # [(bench, [rows])]: benches whose rows run at none of the asked corners
    corners: list       # the asked corners, in the configuration's order


def row_corners(row, corners):
    """The corners of the asked ones (in order) at which a row runs."""
    return [corner for corner in corners if not row.corners or corner in row.corners]


def make_plan(config, only=None, corners=None):
    known = corner_names(config["corner"])
    if not known:
        raise WireloadError(f"{CONFIG} and its includes name no [[corner]]")
    asked = [word for one in corners or [] for word in one.split(",") if word]
    if unknown := [name for name in asked if name not in known]:
        raise WireloadError(f"unknown corner {', '.join(unknown)}; the corners are: {', '.join(known)}")
    wanted = [word for one in only or [] for word in one.split(",") if word]
    if unknown := [name for name in wanted if name not in BENCHES]:
        raise WireloadError(f"unknown bench {', '.join(unknown)}; the transistor benches are: {', '.join(BENCHES)}")
    chosen = [name for name in known if not asked or name in asked]
    check_cwire(config["corner"], chosen)
    rows = read_rows(config["spec"])
    built = {entry.get("name") for entry in config["bench"]}
    plan = Plan([], [], [], chosen)
    for bench in [name for name in BENCHES if not wanted or name in wanted]:
        own = [row for row in rows if row.bench == bench]
        if not own:
            raise WireloadError(f"no [[spec]] row has a figure of bench {bench}")
        at = [corner for corner in chosen if any(corner in row_corners(row, chosen) for row in own)]
        if not at and wanted:
            places = sorted({corner for row in own for corner in row.corners})
            raise WireloadError(f"bench {bench}'s rows run only at {', '.join(places)}, none of the corners asked "
                                f"({', '.join(chosen)})")
        if bench not in built:
            plan.not_built.append((bench, own))
        elif not at:
            plan.elsewhere.append((bench, own))
        else:
            plan.runs.append((bench, at, own))
    if not plan.runs and not any(row_corners(row, chosen) for _, rows in plan.not_built for row in rows):
        raise WireloadError(f"no transistor row runs at {', '.join(chosen)}")
    return plan


def command(bench, corners, out, cores, doubled):
    words = ["signoff", "sim", CONFIG, bench, "--corner", ",".join(corners)]
    words += ["--at", f"cwire={DOUBLED}"] if doubled else []
    return words + ["-j", str(cores), "--out", out]


# ---- values.csv ----

def parse_values(text, source="values.csv"):
    """{(row, corner, changes): [values]} from a signoff spec/values.csv; changes is the rest of its
    'where' ('' at the corner itself, 'cwire=0.3f' under --at cwire=0.3f)."""
    reader = csv.DictReader(io.StringIO(text))
    if not reader.fieldnames or not {"row", "where", "value"} <= set(reader.fieldnames):
        raise WireloadError(f"{source} has no header row,where,value")
    values = {}
    for number, record in enumerate(reader, 2):
        where = (record["where"] or "").split(maxsplit=1)
        try:
            value = float(record["value"])
        except (TypeError, ValueError):
            raise WireloadError(f"{source} line {number}: {record['value']!r} is not a number") from None
        if not where:
            raise WireloadError(f"{source} line {number}: no 'where'")
        values.setdefault((record["row"], where[0], where[1] if len(where) > 1 else ""), []).append(value)
    return values


def nominal_folder(path):
    """The nominal run's values, checked before anything is run."""
    folder = Path(path)
    if not folder.is_dir():
        raise WireloadError(f"the nominal folder {path} does not exist")
    file = folder / "spec" / "values.csv"
    if not file.is_file():
        raise WireloadError(f"{file} does not exist: --nominal takes the folder of a signoff run or sim "
                            "(e.g. build/signoff/cieda)")
    return parse_values(file.read_text(), str(file))


def figure(values, row, corner, changes):
    """The row's worst value at the corner under these changes, or None."""
    found = values.get((row.name, corner, changes))
    return min(found, key=row.margin) if found else None


def corner_logs(folder, bench, corners, changes=""):
    """(corner, command.log) of each corner whose run folder (CORNER, or CORNER_cwire_0.3f under
    --at cwire=0.3f) holds one."""
    suffix = "_" + changes.replace("=", "_") if changes else ""
    logs = [(corner, Path(folder) / "spec" / bench / f"{corner}{suffix}" / "command.log") for corner in corners]
    return [(corner, log) for corner, log in logs if log.is_file()]


def log_values(folder, bench, rows, corners, changes=""):
    """{(row, corner, changes): [value]} from each corner's command.log in a signoff run folder, for the
    bench's rows whose figure it printed ('name = value'). signoff's values.csv holds none of a bench's
    figures when one of its corners failed; the logs still hold the corners that ran."""
    values = {}
    for corner, log in corner_logs(folder, bench, corners, changes):
        printed = runtables.figures(log.read_text())
        for row in rows:
            if row.bench == bench and row.quantity in printed:
                try:
                    values[(row.name, corner, changes)] = [float(printed[row.quantity])]
                except ValueError:
                    raise WireloadError(f"{log}: {row.quantity} = {printed[row.quantity]!r} is not a number") from None
    return values


def log_reasons(folder, bench, corners, changes=""):
    """{(bench, corner): the last error line} of each corner's command.log that has one."""
    reasons = {}
    for corner, log in corner_logs(folder, bench, corners, changes):
        lines = [line.strip() for line in log.read_text().splitlines() if line.strip()]
        errors = [line for line in lines if "error:" in line]
        if errors:
            reasons[(bench, corner)] = errors[-1][:200]
        elif lines and not re.match(r"^\w+ = \S+$", lines[-1]):
            reasons[(bench, corner)] = lines[-1][:200]  # a bench that stopped says why last
    return reasons


def with_logs(values, folder, bench, rows, corners, changes=""):
    """values, each (row, corner) that it lacks taken from the corner's log (log_values)."""
    merged = dict(values)
    for key, found in log_values(folder, bench, rows, corners, changes).items():
        merged.setdefault(key, found)
    return merged


# ---- the table ----

@dataclasses.dataclass
class Line:
    row: Row
    corner: str
    nominal: float = None
    doubled: float = None
    why_nominal: str = ""     # why a figure is missing
    why_doubled: str = ""

    def margins(self):
        return tuple(None if value is None else self.row.margin(value) for value in (self.nominal, self.doubled))

    def note(self):
        m0, m1 = self.margins()
        if self.nominal is None and self.doubled is None and self.why_nominal == self.why_doubled:
            return f"missing: {self.why_doubled}"
        words = []
        if self.nominal is None:
            words.append(f"missing at 0.15 fF: {self.why_nominal}")
        if self.doubled is None:
            words.append(f"missing at 0.3 fF: {self.why_doubled}")
        if m1 is not None and m1 < 0:
            words.append("FAILS at 0.3 fF" + " (stretch)" * self.row.stretch
                         + (" and at 0.15 fF" if m0 is not None and m0 < 0 else ""))
        elif m0 is not None and m0 < 0:
            words.append("fails at 0.15 fF only" + " (stretch)" * self.row.stretch)
        elif m1 is not None:
            words.append("met" + " (stretch)" * self.row.stretch)
        return "; ".join(words)


def number(value, signed=False):
    if value is None:
        return "missing"
    return f"{value:+.5g}" if signed else f"{value:.5g}"


HEAD = ["row", "bench", "corner", "limit", "at 0.15 fF", "at 0.3 fF", "margin 0.15 fF", "margin 0.3 fF", "moved", "note"]


def cells(line):
    m0, m1 = line.margins()
    moved = m1 - m0 if None not in (m0, m1) else None
    name = line.row.name + " (stretch)" * line.row.stretch
    return [name, line.row.bench, line.corner, line.row.limit(), number(line.nominal), number(line.doubled),
            number(m0, True), number(m1, True), number(moved, True), line.note()]


def lines_of(plan, nominal, doubled, why_nominal, why_doubled):
    """A Line for each row and corner of the plan's runs and of the benches not built."""
    found = []
    for bench, corners, rows in plan.runs:
        for row in rows:
            for corner in row_corners(row, corners):
                at_nominal = figure(nominal.get(bench, {}), row, corner, "")
                if at_nominal is None:
                    at_nominal = figure(nominal.get(bench, {}), row, corner, f"cwire={CWIRE}")
                found.append(Line(row, corner, at_nominal, figure(doubled.get(bench, {}), row, corner, f"cwire={DOUBLED}")))
                line = found[-1]
                if line.nominal is None:
                    line.why_nominal = (why_nominal.get((bench, row.name)) or why_nominal.get((bench, corner))
                                        or why_nominal.get(bench) or "no value")
                if line.doubled is None:
                    line.why_doubled = (why_doubled.get((bench, row.name)) or why_doubled.get((bench, corner))
                                        or why_doubled.get(bench) or "no value")
    for bench, rows in plan.not_built:
        for row in rows:
            for corner in row_corners(row, plan.corners):
                why = f"bench {bench} is not built yet"
                found.append(Line(row, corner, why_nominal=why, why_doubled=why))
    return found


def markdown(lines):
    out = ["| " + " | ".join(HEAD) + " |", "|" + "---|" * len(HEAD)]
    out += ["| " + " | ".join(cell.replace("|", r"\|") for cell in cells(line)) + " |" for line in lines]
    return "\n".join(out)


def text(lines):
    table = [HEAD] + [cells(line) for line in lines]
    widths = [max(len(row[i]) for row in table) for i in range(len(HEAD) - 1)]
    return "\n".join("  ".join(cell.ljust(width) for cell, width in zip(row, widths)) + "  " + row[-1]
                     for row in table)


# ---- running signoff ----

REASON = re.compile(r"(?m)^row (\S+), not measured: (.*)$")


def run_bench(bench, corners, rows, out, cores, doubled, log, collect=False):
    """Run signoff sim (or, with collect, read the folder of an earlier run); ({(row, corner, changes):
    [values]}, {key: why missing}) of the run, values.csv's figures and those of each corner's log."""
    if collect:
        return collected(bench, corners, rows, out, doubled)
    words = command(bench, corners, out, cores, doubled)
    print("$ " + shlex.join(words), flush=True)
    Path(log).parent.mkdir(parents=True, exist_ok=True)
    with open(log, "w") as handle:
        try:
            process = subprocess.Popen(words, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        except OSError as error:
            handle.write(f"{error}\n")
            return {}, {bench: f"signoff did not start: {error}"}
        said = []
        for line in process.stdout:
            sys.stdout.write(line)
            handle.write(line)
            said.append(line)
        status = process.wait()
        handle.write(f"exit status {status}\n")
    why = {(bench, name): f"{reason} (signoff sim exit {status})" for name, reason in REASON.findall("".join(said))}
    changes = f"cwire={DOUBLED}" if doubled else ""
    file = ROOT / out / "spec" / "values.csv"
    try:
        found = parse_values(file.read_text(), str(file)) if file.is_file() else {}
        found = with_logs(found, ROOT / out, bench, rows, corners, changes)
    except WireloadError as error:
        return {}, why | {bench: f"unreadable: {error}"}
    return found, why | log_reasons(ROOT / out, bench, corners, changes) | {bench: f"no value (signoff sim exit {status}); see {log}"}


def collected(bench, corners, rows, out, doubled):
    """An earlier run's figures from its folder, without running anything."""
    changes = f"cwire={DOUBLED}" if doubled else ""
    folder = ROOT / out
    if not folder.is_dir():
        return {}, {bench: f"no run folder {out} to collect"}
    file = folder / "spec" / "values.csv"
    try:
        found = parse_values(file.read_text(), str(file)) if file.is_file() else {}
        found = with_logs(found, folder, bench, rows, corners, changes)
    except WireloadError as error:
        return {}, {bench: f"unreadable: {error}"}
    return found, log_reasons(folder, bench, corners, changes) | {bench: f"no value in the earlier run in {out}"}


def git(*words):
    try:
        return subprocess.run(["git", *words], cwd=ROOT, capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return None


def header(argv, plan, folders, nominal_path, collect=False, previous=None, note=""):
    commit = git("rev-parse", "HEAD") or "unknown (git rev-parse HEAD failed)"
    dirty = git("status", "--porcelain")
    made = (f"Commit {commit}" + (" with changes not committed in the working tree" if dirty else "")
            + f"; made {datetime.datetime.now().strftime('%Y-%m-%d %H:%M')} by `{shlex.join(['python', '-m', 'cieda.wireload', *argv])}`.")
    if collect:
        made = (f"Collected {datetime.datetime.now().strftime('%Y-%m-%d %H:%M')} by "
                f"`{shlex.join(['python', '-m', 'cieda.wireload', *argv])}` (commit {commit}) from the run folders "
                "below, which an earlier run made; nothing was simulated in this step."
                + (f" That run's own line: {previous}" if previous else "") + (f" {note}" if note else ""))
    lines = [
        "# Wire loads doubled",
        "",
        made,
        f"Each row's figure at the corners' cwire = 0.15 fF and at 0.3 fF (`signoff sim ... --at cwire={DOUBLED}`); "
        "margin: distance to the limit in the row's unit, positive inside; moved: margin at 0.3 fF less margin at 0.15 fF.",
        "",
        "Run folders:",
        "",
    ]
    for bench, corners, _ in plan.runs:
        lines.append(f"- {bench} ({', '.join(corners)}): 0.3 fF in {folders[bench, True]}; "
                     + (f"0.15 fF from {nominal_path}/spec/values.csv (given; its commit is not checked here)" if nominal_path
                        else f"0.15 fF in {folders[bench, False]}"))
    for bench, rows in plan.not_built:
        lines.append(f"- {bench}: not built yet (no [[bench]] {bench} in {CONFIG}); its rows "
                     f"{', '.join(row.name for row in rows)} have no figure")
    for bench, rows in plan.elsewhere:
        lines.append(f"- {bench}: not run, its rows run only at "
                     f"{', '.join(sorted({c for row in rows for c in row.corners}))}, none of the corners asked")
    return lines


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    parser = argparse.ArgumentParser(prog="python -m cieda.wireload", description=__doc__.split("\n\n")[0])
    parser.add_argument("--nominal", metavar="RUN_FOLDER", help="take the 0.15 fF figures from RUN_FOLDER/spec/values.csv")
    parser.add_argument("--only", nargs="+", metavar="BENCH", help=f"these benches of {', '.join(BENCHES)}")
    parser.add_argument("--corners", nargs="+", metavar="CORNER", help="these corners (default: every row's own)")
    parser.add_argument("--cores", type=int, default=1, help=f"signoff sim's -j, 1 to {MAX_CORES} (default 1)")
    parser.add_argument("--together", type=int, default=1, help="benches run side by side, 1 to 4 (default 1)")
    parser.add_argument("--collect", action="store_true", help="run nothing: read the folders of an earlier run "
                        f"({OUT}/BENCH, and the nominal folder) and write the record again")
    parser.add_argument("--note", default="", help="with --collect: where the folders' runs came from, for the record")
    args = parser.parse_args(argv)
    try:
        if not 1 <= args.cores <= MAX_CORES:
            raise WireloadError(f"--cores takes 1 to {MAX_CORES}")
        if not 1 <= args.together <= 4:
            raise WireloadError("--together takes 1 to 4")
        plan = make_plan(load_config(), args.only, args.corners)
        given = nominal_folder(args.nominal) if args.nominal else None
        if args.collect and not args.nominal:
            raise WireloadError("--collect needs --nominal: the 0.15 fF run's folder")
        if plan.runs and not args.collect and not shutil.which("signoff"):
            raise WireloadError("signoff is not on the PATH")
    except WireloadError as error:
        print(f"wireload: error: {error}", file=sys.stderr)
        return 2

    for bench, rows in plan.not_built:
        print(f"wireload: bench {bench} is not built yet; its rows {', '.join(row.name for row in rows)} get no figure")
    for bench, rows in plan.elsewhere:
        print(f"wireload: bench {bench} not run: its rows run only at "
              f"{', '.join(sorted({c for row in rows for c in row.corners}))}")
    nominal, doubled, why_nominal, why_doubled, folders = {}, {}, {}, {}, {}

    def one(run):
        bench, corners, rows = run
        folders[bench, True] = f"{OUT}/{bench}"
        doubled[bench], found = run_bench(bench, corners, rows, folders[bench, True], args.cores, True,
                                          ROOT / f"{OUT}/{bench}.log", args.collect)
        why_doubled.update(found)
        if given is None:
            folders[bench, False] = f"{OUT_NOMINAL}/{bench}"
            nominal[bench], found = run_bench(bench, corners, rows, folders[bench, False], args.cores, False,
                                              ROOT / f"{OUT_NOMINAL}/{bench}.log")
            why_nominal.update(found)
        else:
            nominal[bench] = with_logs(given, Path(args.nominal), bench, rows, corners)
            why_nominal[bench] = f"not in {args.nominal}/spec/values.csv or its logs"

    # benches side by side (--together), each signoff sim with --cores: at most together x cores at once
    longest = ("loop600", "loop", "mismatch", "spe_mismatch", "line", "vwin")  # the longest first
    order = sorted(plan.runs, key=lambda run: longest.index(run[0]) if run[0] in longest else len(longest))
    with ThreadPoolExecutor(args.together) as pool:
        list(pool.map(one, order))
    lines = lines_of(plan, nominal, doubled, why_nominal, why_doubled)

    print()
    print(text(lines))
    record = ROOT / RECORD
    record.parent.mkdir(parents=True, exist_ok=True)
    previous = None
    if args.collect and record.is_file():
        first = [line for line in record.read_text().splitlines()[1:] if line.strip()]
        previous = next((line for line in first if line.startswith("Commit ")), None)
    record.write_text("\n".join(header(argv, plan, folders, args.nominal, args.collect, previous, args.note)
                                + ["", markdown(lines), ""]))
    missing = [line for line in lines if line.nominal is None or line.doubled is None]
    failing = [line for line in lines if line.doubled is not None and line.margins()[1] < 0]
    print(f"\nwireload: {len(lines)} row-corners; {len(failing)} fail at 0.3 fF"
          + (f" ({', '.join(f'{l.row.name} at {l.corner}' for l in failing)})" if failing else "")
          + f"; {len(missing)} with a figure missing; table in {RECORD}")
    unrun = sorted({line.row.bench for line in missing})
    if unrun:
        print(f"wireload: error: benches that could not run or gave no value: {', '.join(unrun)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
