"""The record of a tuning bench run (make tuning): runs/tuning/CORNER.csv, the datasheet's tuning curves.

    build/venv/bin/python -m cieda.tuningrecord RUN_FOLDER runs/tuning/CORNER.csv --command "COMMAND" --commit "COMMIT"

RUN_FOLDER is the tuning bench's run folder at one corner
(build/signoff/cieda.sim.tuning/spec/tuning/CORNER): its tuning.csv holds every band's points
(band, vctl_v, d8_s) and its command.log the bench's figures. The record is that table, read and
checked by cieda.tuning, under comment lines naming its generator, the command that ran the bench,
the corner, the date of the run, the commit it ran on (as make tuning read the tree before the run,
cieda.budgetrecord.commit: the records and plots it writes leave the tree changed) and the bench's
figures; cieda.tuning.read_table
reads it as it stands, and cieda.plots tuning and cieda.datasheet take their tuning curves from it.
A missing file or figure, or a table that cieda.tuning rejects, stops with an error and writes nothing.
"""

import argparse
import datetime
import re
import sys
from pathlib import Path

from cieda import tuning
from cieda.budgetrecord import figures

FIGURES = ("points", "fout_low_ghz", "fout_high_ghz", "overlap_min_pct", "fit_residual_pct")
GENERATOR = re.compile(r"(?m)^# Generator: .*?, run on (\d{4}-\d{2}-\d{2}) at corner (\w+), commit ([^.]+)\.$")


def record(folder, command, commit):
    """The record's text from the bench's run folder at one corner."""
    folder = Path(folder)
    log, table_path = folder / "command.log", folder / "tuning.csv"
    if not log.is_file():
        raise ValueError(f"{log} does not exist: not a tuning bench run folder")
    found = figures(log.read_text())
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise ValueError(f"{log} holds no {', '.join(missing)}: the bench did not finish")
    table = tuning.read_table(table_path)
    points = sum(v.size for v, _ in table.values())
    if points != found["points"]:
        raise ValueError(f"{table_path} holds {points} points where the bench printed {found['points']:g}")
    corner = folder.name
    date = datetime.datetime.fromtimestamp(log.stat().st_mtime, datetime.timezone.utc).strftime("%Y-%m-%d")
    lines = [
        f"# Tuning curves of the delay line at {corner}: every band at ten points over the pump's window",
        f"# Generator: {command} (then python -m cieda.tuningrecord), run on {date} at corner {corner}, "
        f"commit {commit}.",
        "# The tuning bench (benches/tuning.py): the model's fit from the transistor blocks at the corner, then "
        "cieda.modelfit.tuning_sweep on the fit's short chain; 8d = 8 x the chain's stage delay (s), vctl in V.",
        "# Its figures: " + ", ".join(f"{name} {found[name]:g}" for name in FIGURES) + ".",
        "band,vctl_v,d8_s",
    ]
    for band, (v, d8) in table.items():
        lines += [f"{band},{x:.6g},{y:.6g}" for x, y in zip(v, d8)]
    return "\n".join(lines) + "\n"


def provenance(path):
    """(corner, date, commit) that a record's generator line names; ValueError where it has none."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"the tuning record {path} does not exist (make tuning writes it)")
    match = GENERATOR.search(path.read_text())
    if not match:
        raise ValueError(f"{path} has no '# Generator: ..., run on DATE at corner NAME, commit X.' line")
    return match[2], match[1], match[3]


def main(argv=None):
    parser = argparse.ArgumentParser(description="the tuning bench's record at one corner")
    parser.add_argument("folder")
    parser.add_argument("out")
    parser.add_argument("--command", required=True, help="the command that ran the bench, for the record")
    parser.add_argument("--commit", required=True, help="the commit the bench ran on, as the tree stood before the run")
    args = parser.parse_args(argv)
    try:
        if not re.fullmatch(r"[0-9a-f]{7,40}( with uncommitted changes)?|unknown \(no git\)", args.commit):
            raise ValueError(f"--commit {args.commit!r} is not a commit as cieda.budgetrecord.commit writes it")
        text = record(args.folder, args.command, args.commit)
    except ValueError as error:
        print(f"tuningrecord: error: {error}", file=sys.stderr)
        return 1
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
