"""The project's PNG plots, each from a bench run's own output files (no figure is typed in).

    python -m cieda.plots tuning RECORD PNG        the tuning bench's record (runs/tuning/CORNER.csv, make
                                                   tuning: its sweep of every band over the pump's
                                                   window): fout = 4 / 8d against vctl, one curve a
                                                   band (cieda.tuning.plot)
    python -m cieda.plots coldstart RUN_FOLDER PNG the model bench's cold start at 1.2 GHz (f1g2_d50.txt and
                                                   .vcd): vctl, the sequencer's state and the band against
                                                   reference cycles, from reset to lock
    python -m cieda.plots layout FLOW_FOLDER PNG   the logic's routed layout: the stock flow's own picture of
                                                   the final block (reports/.../final_all.webp.png, drawn by
                                                   OpenROAD in the flow), framed and titled
    python -m cieda.plots lock RUN_FOLDER PNG      the loop bench's loop.txt: vctl, arm and locked
                                                   against reference cycles, and tap 8's phase
                                                   error a cycle after arm
    python -m cieda.plots noise RUN_FOLDER PNG     the budget bench's noise.csv: the 4x clock's
                                                   phase noise L(f) by source group and in total
                                                   over the integration band (an estimate)

RUN_FOLDER is the bench's run folder under build/signoff/ (its corner is in header.spice's first
line), or its record under runs/signoff/spec/BENCH/CORNER (the corner is the folder's name); a
tuning RECORD names its corner and commit in its generator line (cieda.tuningrecord). The title
of each plot names the generator, the bench and the corner. A missing or unreadable file stops
with an error and writes nothing.
"""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

from cieda import loopbench, loopdeck, measure, tuning, vcd
from cieda.spice import SpiceError, number, read_wrdata


def header(folder):
    path = Path(folder) / "header.spice"
    if not path.is_file():
        raise ValueError(f"{path} does not exist: not a signoff run folder")
    return path.read_text()


def corner(folder):
    if not (Path(folder) / "header.spice").is_file() and (Path(folder) / "command.log").is_file():
        return Path(folder).name
    return header(folder).splitlines()[0].lstrip("* ").strip() or "?"


def supply(folder):
    found = re.search(r"(?im)^\.param\s+vdd\s*=\s*(\S+)", header(folder))
    if not found:
        raise ValueError(f"{Path(folder) / 'header.spice'} sets no vdd")
    return number(found[1])


def tuning_plot(record, png):
    # imported here: cieda.tuningrecord reaches this module through cieda.budgetrecord
    from cieda.tuningrecord import provenance

    where, _, commit = provenance(record)
    table = tuning.read_table(record)
    tuning.plot(table, png, title=f"Tuning curves, the tuning bench at {where}, commit {commit} (cieda/plots.py)")


def lock_plot(folder, png):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    path = Path(folder) / "loop.txt"
    if not path.is_file():
        raise ValueError(f"{path} does not exist: run the loop bench first")
    w = read_wrdata(path, loopdeck.PROBES + ("fine_en",))
    vdd = supply(folder)
    t, period = w["time"], 1 / loopbench.FREF
    arm = measure.crossings(t, w["arm"], vdd / 2, "rise")
    if arm.size == 0:
        raise ValueError(f"{path}: arm never rose")
    r0 = measure.crossings(t, w["t0"], vdd / 2, "rise")
    r8 = measure.crossings(t, w["t8"], vdd / 2, "rise")
    e8 = measure.within(r8, arm[0], t[-1], least=2)
    errors = measure.phase_errors(r0, r8, period, arm[0], t[-1])

    fig, (top, bottom) = plt.subplots(2, 1, figsize=(5.5, 4.5), dpi=100, sharex=True)
    cycles = t / period
    top.plot(cycles, w["vctl"], label="vctl (V)")
    top.plot(cycles, 0.1 * w["arm"] / vdd, label="arm (0.1 = high)")
    top.plot(cycles, 0.05 * w["locked"] / vdd, label="locked (0.05 = high)")
    top.set_ylabel("V")
    top.legend(fontsize=7)
    top.grid(True, alpha=0.3)
    top.set_title(f"Transistor loop at 1.2 GHz, loop bench at {corner(folder)} (cieda/plots.py)", fontsize=9)
    bottom.plot(e8 / period, errors * 1e12, marker=".")
    bottom.axvspan((t[-1] - loopbench.WINDOW * period) / period, t[-1] / period, alpha=0.15, label="measured window")
    bottom.set_xlabel("reference cycles")
    bottom.set_ylabel("tap 8 late (ps)")
    bottom.legend(fontsize=7)
    bottom.grid(True, alpha=0.3)
    fig.tight_layout()
    fig.savefig(png)
    plt.close(fig)


def read_noise_table(path):
    """(f, {column: L in dBc/Hz}) from the budget bench's noise.csv (comment lines start with #)."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path} does not exist: run the budget bench first")
    lines = [x for x in path.read_text().split("\n") if x.strip() and not x.startswith("#")]
    if len(lines) < 3:
        raise ValueError(f"{path} holds no table")
    names = lines[0].split(",")
    if names[0] != "f_hz" or "total" not in names:
        raise ValueError(f"{path}: the header is not f_hz,...,total")
    try:
        data = np.array([[float(x) for x in line.split(",")] for line in lines[1:]])
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from None
    if data.shape[1] != len(names) or not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: rows do not match the header or hold non-numbers")
    return data[:, 0], {name: data[:, k] for k, name in enumerate(names) if k}


def noise_plot(folder, png):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    f, columns = read_noise_table(Path(folder) / "noise.csv")
    fig, ax = plt.subplots(figsize=(5.5, 3.8), dpi=100)
    for name, ell in columns.items():
        ax.semilogx(f, ell, label=name, linewidth=2.0 if name == "total" else 1.2,
                    color="black" if name == "total" else None)
    ax.set_xlabel("offset from 4.8 GHz (Hz)")
    ax.set_ylabel("L(f) (dBc/Hz)")
    ax.grid(True, which="both", alpha=0.3)
    ax.legend(fontsize=7, ncol=2)
    ax.set_title(f"Cieda 4x clock phase noise by source, ESTIMATE, budget bench at {corner(folder)} "
                 "(cieda/plots.py)", fontsize=8)
    fig.tight_layout()
    fig.savefig(png)
    plt.close(fig)


STATES = ("RESET", "COARSE", "FINE", "LOCKED", "FAIL")


def coldstart_plot(folder, png, case="f1g2_d50", fref=1.2e9):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    data = Path(folder) / f"{case}.txt"
    if not data.is_file():
        raise ValueError(f"{data} does not exist: run the model bench first")
    w = read_wrdata(data, ("vctl",))
    d = vcd.read(Path(folder) / f"{case}.vcd")
    for name in ("state0", "state1", "state2", "b0", "b1", "b2", "locked"):
        if name not in d:
            raise ValueError(f"{case}.vcd lacks {name}")
    t = w["time"]
    grid = np.linspace(t[0], t[-1], 2000)
    state = [sum(int(d[f"state{k}"].at(x) == "1") << k for k in range(3)) for x in grid]
    band = [sum(int(d[f"b{k}"].at(x) == "1") << k for k in range(3)) for x in grid]
    fig, (top, middle, bottom) = plt.subplots(3, 1, figsize=(5.5, 5), dpi=100, sharex=True,
                                              gridspec_kw={"height_ratios": (2, 1.3, 1)})
    top.plot(t * fref, w["vctl"], lw=0.8)
    top.set_ylabel("vctl (V)")
    top.grid(True, alpha=0.3)
    top.set_title(f"Cold start at 1.2 GHz, model bench at {corner(folder)} (cieda/plots.py)", fontsize=9)
    middle.step(grid * fref, state, where="post")
    middle.set_yticks(range(len(STATES)))
    middle.set_yticklabels(STATES, fontsize=7)
    middle.grid(True, alpha=0.3)
    bottom.step(grid * fref, band, where="post", color="C1")
    bottom.set_ylabel("band", fontsize=8)
    bottom.set_yticks(range(8))
    bottom.tick_params(axis="y", labelsize=7)
    bottom.set_xlabel("reference cycles from reset")
    bottom.grid(True, alpha=0.3)
    fig.tight_layout()
    fig.savefig(png)
    plt.close(fig)


def layout_plot(folder, png):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.image as mpimg
    import matplotlib.pyplot as plt

    found = sorted(Path(folder).glob("**/reports/asap7/cieda_ctrl/base/final_all.webp.png"))
    if len(found) != 1:
        raise ValueError(f"{folder} holds {len(found)} final_all.webp.png of cieda_ctrl, not one: "
                         "name the flow bench's run folder")
    image = mpimg.imread(found[0])
    fig, ax = plt.subplots(figsize=(5, 5.3), dpi=100)
    ax.imshow(image)
    ax.set_axis_off()
    ax.set_title("cieda_ctrl routed on ASAP7, the stock flow's final picture (cieda/plots.py)", fontsize=8)
    fig.tight_layout()
    fig.savefig(png)
    plt.close(fig)
    from PIL import Image  # matplotlib's own dependency

    with Image.open(png) as full:  # a palette of 64 colours keeps the file small
        small = full.convert("RGB").quantize(colors=64)
    small.save(png, optimize=True)


def main():
    parser = argparse.ArgumentParser(description="the project's PNG plots, from bench run folders")
    parser.add_argument("kind", choices=("tuning", "lock", "coldstart", "layout", "noise"))
    parser.add_argument("folder")
    parser.add_argument("png")
    args = parser.parse_args()
    try:
        plots = {"tuning": tuning_plot, "lock": lock_plot, "coldstart": coldstart_plot, "layout": layout_plot,
                 "noise": noise_plot}
        plots[args.kind](args.folder, args.png)
    except (ValueError, SpiceError) as error:
        print(f"plots: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
