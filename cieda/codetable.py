"""The logic's pump code table (IcpByBand) from the model bench's fits at every corner (the
architecture, Budgets: bandwidth; the design review R9, R18, R19).

    build/venv/bin/python -m cieda.codetable RUN_FOLDER ... [--corners tt,ss,ff,ff_cold]

Each RUN_FOLDER is a model bench run (signoff sim signoff/cieda.toml model --corner C --out
FOLDER) or a folder inside one: the one model_fit.json under it holds the line, pump, window and
filter fitted at that corner. A band's lock points are those of the model bench's loop_bandwidth
row (cieda.loopgain.gains): every point of a GRID-point sweep across the outer window
[vw_lo, vw_hi], within the band's measured span, where 8d lies in the reference's range. At each
the loop gain of each code is cieda.modelparams.ModelParams.gain (the pump's fitted charge and its
shape over vctl, the line's K_line, C_F). A band's range at a code is the least and the largest
G over its lock points at every corner given; the code chosen is the one whose range keeps the
most margin inside [G_LOW, G_HIGH] on the log scale, min(ln(G_min / G_LOW), ln(G_HIGH / G_max)).

It prints each band's range at every code, over the corners and corner by corner, and the table
as the logic's parameter (IcpByBand = {code of band 7, ..., code of band 0}); it changes no file.
It stops with an error where no code keeps a band's range inside [G_LOW, G_HIGH], naming the band
and its ranges, and where a folder holds no fit or more than one, a fit lacks what the gain needs
(the pump's shapes), two fits share a corner, or a corner of --corners (by default every corner of
the specification, signoff/cieda.limits.toml) has no fit.
"""

import argparse
import json
import math
import sys
import tomllib
from pathlib import Path

import numpy as np

from cieda.loopgain import FREF_RANGE, GRID  # the model and gain benches' lock points
from cieda.modelparams import BANDS, CODES, ModelParams, ParamError

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "cieda.limits.toml"
G_LOW, G_HIGH = 0.03, 0.26       # the loop gain a cycle, every band, lock point and corner (R9)


class TableError(ValueError):
    """Inputs the table cannot be made from, or a band no code fits."""


def find_fit(folder):
    """The one model_fit.json in folder (or below it), or folder itself if it is that file."""
    path = Path(folder)
    if path.is_file():
        return path
    if not path.is_dir():
        raise TableError(f"{path} is neither a folder nor a file")
    found = sorted(path.rglob("model_fit.json"))
    if len(found) != 1:
        raise TableError(f"{path} holds {len(found)} model_fit.json files, not one: name one model bench run a folder")
    return found[0]


def load(path):
    """ModelParams from a model_fit.json."""
    try:
        record = json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise TableError(f"{path}: {error}") from None
    try:
        return ModelParams.from_record(record)
    except ParamError as error:
        raise TableError(f"{path}: {error}") from None


def lock_points(params):
    """{band: vctl array} of the lock points of in-range references inside the outer window (the
    model bench's loop_bandwidth points); a band holding none is left out."""
    points = {}
    for band in range(BANDS):
        v_meas = params.line.points[band][0]
        lo, hi = max(params.window.lo, v_meas[0]), min(params.window.hi, v_meas[-1])
        if hi <= lo:
            continue
        v = np.linspace(lo, hi, GRID)
        d8 = 8 * params.line.d(band, v)
        inside = (d8 >= 1 / FREF_RANGE[1]) & (d8 <= 1 / FREF_RANGE[0])
        if np.any(inside):
            points[band] = v[inside]
    return points


def ranges(fits):
    """{band: {code: {"lo", "hi", "corners": {corner: (lo, hi)}}}} of G over every fit's lock points;
    fits is a list of ModelParams at distinct corners."""
    corners = [p.corner for p in fits]
    if len(set(corners)) != len(corners):
        raise TableError(f"two fits share a corner: {', '.join(corners)}")
    out = {band: {code: {"lo": math.inf, "hi": 0.0, "corners": {}} for code in range(CODES)} for band in range(BANDS)}
    for params in fits:
        for band, v in lock_points(params).items():
            for code in range(CODES):
                g = np.asarray(params.gain(band, v, code), float)
                if not np.all(np.isfinite(g)) or np.any(g <= 0):
                    raise TableError(f"corner {params.corner}, band {band}, code {code}: G is not positive and finite")
                entry = out[band][code]
                entry["corners"][params.corner] = (float(g.min()), float(g.max()))
                entry["lo"], entry["hi"] = min(entry["lo"], float(g.min())), max(entry["hi"], float(g.max()))
    return out


def margin(lo, hi):
    """The log-scale room of [lo, hi] inside [G_LOW, G_HIGH]: negative where it sticks out."""
    return min(math.log(lo / G_LOW), math.log(G_HIGH / hi))


def choose(table_ranges):
    """[code of band 0, ..., band 7], each the code with the most margin; TableError naming every
    band that no code fits or that holds no lock point at any corner."""
    codes, errors = [], []
    for band in range(BANDS):
        entries = table_ranges[band]
        if not entries[0]["corners"]:
            errors.append(f"band {band} holds no lock point of an in-range reference at any corner")
            codes.append(None)
            continue
        best = max(range(CODES), key=lambda code: margin(entries[code]["lo"], entries[code]["hi"]))
        if margin(entries[best]["lo"], entries[best]["hi"]) < 0:
            spans = "; ".join(f"code {c} {entries[c]['lo']:.4f}..{entries[c]['hi']:.4f}" for c in range(CODES))
            errors.append(f"band {band}: no code keeps G in [{G_LOW}, {G_HIGH}] at every corner ({spans})")
        codes.append(best)
    if errors:
        raise TableError("; ".join(errors))
    return codes


def parameter(codes):
    """The logic's parameter value: {code of band 7, ..., code of band 0}, 2'dN each."""
    if len(codes) != BANDS or any(c not in range(CODES) for c in codes):
        raise TableError(f"a table is {BANDS} codes of 0..{CODES - 1}, not {codes}")
    return "{" + ", ".join(f"2'd{c}" for c in reversed(codes)) + "}"


def spec_corners(path=LIMITS):
    try:
        found = [corner["name"] for corner in tomllib.loads(Path(path).read_text()).get("corner", [])]
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        raise TableError(f"{path}: no corners read ({error})") from None
    if not found:
        raise TableError(f"{path} names no corner")
    return found


def report(fits, table_ranges, codes=None):
    """The printout: each band's range per code, over the corners and by corner, then the table
    (left out when codes is None: no table could be made)."""
    lines = ["corners: " + ", ".join(p.corner for p in fits)]
    for band in range(BANDS):
        if not table_ranges[band][0]["corners"]:
            lines.append(f"band {band}: no lock point of an in-range reference at any corner")
            continue
        lines.append(f"band {band}:")
        for code in range(CODES):
            e = table_ranges[band][code]
            by = "  ".join(f"{c} {lo:.4f}..{hi:.4f}" for c, (lo, hi) in e["corners"].items())
            mark = "  <- chosen" if codes and codes[band] == code else ""
            lines.append(f"  code {code}: G {e['lo']:.4f}..{e['hi']:.4f}, margin x{math.exp(margin(e['lo'], e['hi'])):.3f}"
                         f"  ({by}){mark}")
    if codes is not None:
        lines.append(f"table, band 0..7: {codes}")
        lines.append(f"IcpByBand = {parameter(codes)}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m cieda.codetable", description=__doc__.split("\n\n")[0])
    parser.add_argument("runs", nargs="+", help="model bench run folders (or their model_fit.json), one a corner")
    parser.add_argument("--corners", help="corners that must all have a fit, with commas between them "
                                          "(default: every corner of the specification)")
    args = parser.parse_args(argv)
    try:
        fits = [load(find_fit(run)) for run in args.runs]
        want = args.corners.split(",") if args.corners else spec_corners()
        have = [p.corner for p in fits]
        missing = [c for c in want if c not in have]
        extra = [c for c in have if c not in want]
        if missing or extra:
            raise TableError(f"the fits' corners ({', '.join(have)}) are not the corners asked for ({', '.join(want)}): "
                             + "; ".join(x for x in (missing and f"no fit at {', '.join(missing)}",
                                                      extra and f"not asked for: {', '.join(extra)}") if x))
        table_ranges = ranges(fits)
        try:
            codes = choose(table_ranges)
        except TableError:
            print(report(fits, table_ranges))
            raise
    except TableError as error:
        print(f"codetable: error: {error}", file=sys.stderr)
        return 1
    print(report(fits, table_ranges, codes))
    return 0


if __name__ == "__main__":
    sys.exit(main())
