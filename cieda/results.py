"""The README's results table, from a whole signoff run's spec/values.csv.

    python -m cieda.results VALUES_CSV RUN_NAME      prints the table (markdown) on stdout

Each row of the specification (signoff/cieda.limits.toml) and of the project's own configuration
(signoff/cieda.toml) that has a value in the run gets a line: its limit, the bench that made it
(from its figure, BENCH.NAME), the source of its figure (source(): the schematic's transistors,
the model, the logic's simulation, its routed layout or an estimate) and the value at each corner
the run gave it. RUN_NAME names the run in the table's caption. Rows with no value in the run are left out here; signoff/pending
lists them. A missing or unreadable file stops with an error and prints nothing.
"""

import csv
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIGS = (ROOT / "signoff" / "cieda.limits.toml", ROOT / "signoff" / "cieda.toml")


# Where each bench's figures come from: the one place that says so. A bench missing here stops
# the table, so a new bench is placed before its rows are printed.
SCHEMATIC = "schematic (transistors)"
SOURCES = {
    "line": SCHEMATIC,
    "mismatch": SCHEMATIC,
    "loop": SCHEMATIC,
    "loop600": SCHEMATIC,
    "pump": SCHEMATIC,
    "vwin": SCHEMATIC,
    "pfd": SCHEMATIC,
    "cdet": SCHEMATIC,
    "refdet": SCHEMATIC,
    "outpath": SCHEMATIC,
    "div4": SCHEMATIC,
    "spe_mismatch": SCHEMATIC,
    "model": "model (fitted to the transistor blocks at the corner)",
    "logic": "model with the logic (RTL)",
    "seq": "logic simulation (RTL)",
    "reset": "logic simulation (RTL)",
    "flow": "routed logic",
    "budget": "estimate",
}
# rows whose figure is not the bench's own kind: the loop bench's agreement compares the two; in the
# specification's two runs the lock flag and the settling come from the settling run (the model,
# with the logic), the other loop figures from the transistor run
SETTLING = "model's settling run (two runs; the search's run at loop600)"
ROW_SOURCES = {"model_agreement": "schematic and model", "locked": SETTLING, "locked_typical": SETTLING,
               "locked_600": SETTLING, "loop_settled": "model's settling run and the transistor run",
               "loop600_settled": "model's settling run and the transistor run"}


def source(row):
    """Where a row's figure comes from, by its bench (SOURCES) or, for a row that compares two
    kinds, by its name (ROW_SOURCES); a bench not listed raises KeyError."""
    if row["name"] in ROW_SOURCES:
        return ROW_SOURCES[row["name"]]
    bench = row["figure"].split(".")[0]
    if bench not in SOURCES:
        raise KeyError(f"bench {bench!r} (row {row['name']}) has no source in cieda.results.SOURCES")
    return SOURCES[bench]


def config(key):
    found = []
    for path in CONFIGS:
        found += tomllib.loads(path.read_text()).get(key, [])
    return found


def rows():
    return config("spec")


def limit(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}{unit}"
    if "min" in row:
        return f">= {row['min']:g}{unit}"
    return f"<= {row['max']:g}{unit}"


def table(values_csv, run_name):
    values = {}
    with open(values_csv, newline="") as handle:
        for record in csv.DictReader(handle):
            values[(record["row"], record["where"])] = float(record["value"])
    corners = [c["name"] for c in config("corner")]
    lines = [
        f"Figures of {run_name} (table made by `python -m cieda.results` from that run's spec/values.csv; "
        "source: where each row's figure comes from).",
        "",
        "| row | limit | bench | source | " + " | ".join(corners) + " |",
        "|---|---|---|---|" + "---|" * len(corners),
    ]
    for row in rows():
        cells = [f"{values[(row['name'], c)]:.5g}" if (row['name'], c) in values else "" for c in corners]
        if not any(cells):
            continue
        stretch = " (stretch)" if row.get("stretch") else ""
        lines.append(f"| {row['name']}{stretch} | {limit(row)} | {row['figure'].split('.')[0]} | {source(row)} | "
                     + " | ".join(cells) + " |")
    return "\n".join(lines)


def main():
    if len(sys.argv) != 3:
        print("usage: python -m cieda.results VALUES_CSV RUN_NAME", file=sys.stderr)
        return 2
    try:
        print(table(sys.argv[1], sys.argv[2]))
    except (OSError, KeyError, ValueError, tomllib.TOMLDecodeError) as error:
        print(f"results: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
