"""The rows of the specification and of the project, and where each row's figure comes from.

rows() reads every [[spec]] row of signoff/cieda.limits.toml (the specification) and of
signoff/cieda.toml (the project's own), limit() writes a row's limit in words, and source() names
where its figure comes from: the schematic's transistors, the model, the logic's simulation, its
routed layout or an estimate. cieda.datasheet's tables (the datasheet and the README's results)
read them.
"""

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
    "gain": "model (fitted to the transistor blocks at the corner)",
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
               "loop600_settled": "model's settling run and the transistor run",
               "drift_margin": "model's search, then the transistor line and vwin at each end"}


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
