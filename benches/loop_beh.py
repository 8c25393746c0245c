"""loop_beh: the whole loop on behavioural blocks, hold mode at 1.2 GHz from a preset phase error.

Every analog block is its behavioural stand-in (model/beh/, cieda.loopdeck with beh = "all"); the
logic (rtl/cieda_ctrl.sv) runs through d_cosim as in the transistor loop. With --transistor NAME
(a block of cieda.loopdeck.BLOCKS or dline; several comma-separated) those blocks are the circuits
of the netlist instead and every other block stays behavioural: the swap runs that close the loop
block by block. Two decks:

  preset   the line alone (as in the loop) at fref, band BAND (or --band), at a few held vctl
           values, the reference through its driver (benches/refdrv.sp) as in the loop deck: 8d against vctl, and the vctl0 at which tap 8 is late by PRESET_ERROR
           (8d = T + PRESET_ERROR)
  loop     cieda.loopbench.closed_loop: the closed loop from vctl0 in hold mode (cfg_band as the
           preset, cfg_icp ICP, cfg_lockcnt 4), CYCLES reference cycles; figures over the last 16
           cycles, as the transistor loop bench prints them (see cieda.loopbench), with the preset's
           vctl0_v, band and icp.

It exits non-zero when a simulation fails, arm never rises, the combiners never toggle, or the
window does not lie after arm. Run through signoff (signoff sim signoff/cieda.toml loop_beh
--corner tt); it writes only in $SIGNOFF_DIR. Swap runs outside signoff, with the same environment:

    build/venv/bin/python benches/loop_beh.py --transistor pfd
    build/venv/bin/python benches/loop_beh.py --transistor dl_stage,tapbuf --band 1
"""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from cieda import loopbench, loopdeck, measure
from cieda.spice import SpiceError, environment, figures, param, read_wrdata, reference_drivers, run

FREF = loopbench.FREF   # reference, Hz
BAND = 3                # the behavioural line's middle band: 8d = T at mid-window at 1.2 GHz
ICP = 2                 # pump code: Icp = 3 x 20 uA; G about 0.15 a cycle with the behavioural line and filter
CYCLES = 70             # reference cycles simulated
PRESET_ERROR = 30e-12   # tap 8 late by this at the start
PRESET_VCTL = (0.24, 0.28, 0.32, 0.36, 0.40, 0.44, 0.48)   # held vctl values of the preset deck, V (inside the pump window)
PRESET_SETTLE = 3       # reference periods before the preset deck's measured edge (the power-up has passed)
PRESET_CYCLES = 6       # reference periods in the preset deck: the measured edge and 8d up to about 2.5 periods


def log(text):
    print(f"loop_beh: {text}", file=sys.stderr)


def preset_deck(header, netlist, folder, beh, band):
    """The loop's line and bias at each held vctl of PRESET_VCTL, one copy each, under the reference.

    A power-up from 0 V (uic), as the loop deck, and PRESET_CYCLES periods of the reference; taps
    0 to 8 of every copy go to folder/preset.txt.
    """
    parts = loopdeck.subcircuits(netlist, beh)
    lines = [
        f"* preset: the line's 8d at held vctl values, band {band}, reference at fref; line {parts.line}, bias {parts.bias}",
        f".include {header.resolve()}",
        parts.text,
        f".param fref={FREF:g} tref={{1/fref}} tedge=20p tstop={{{PRESET_CYCLES}*tref}}",
        "Vsup vdd 0 {vdd}",
        "Vsrc refsrc 0 PULSE(0 {vdd} {tref/2} {tedge} {tedge} {tref/2-tedge} {tref})",
        "* one driver a copy, so that each line's D_in sees the reference's edges as in the loop",
        reference_drivers([(f"xdrv{k}", "refsrc", f"ref{k}", "vdd") for k in range(len(PRESET_VCTL))]).rstrip("\n"),
        *[f"Vb{k} b{k} 0 {{{'vdd' if (band >> k) & 1 else '0'}}}" for k in range(3)],
    ]
    for k, vctl in enumerate(PRESET_VCTL):
        taps = " ".join(f"t{j}_{k}" for j in range(10))
        lines += [
            f"Vc{k} vc{k} 0 {vctl:g}",
            f"xb{k} vc{k} pb{k} ir{k} vdd 0 {parts.bias}",
            f"Rir{k} vdd ir{k} 30k",
            f"xl{k} ref{k} {taps} vc{k} pb{k} b0 b1 b2 vdd 0 {parts.line}",
        ]
    vectors = " ".join(f"v(t{j}_{k})" for k in range(len(PRESET_VCTL)) for j in range(9))
    lines += [".options method=trap", ".tran 1p {tstop} 0 1p uic", ".control", "run",
              f"wrdata {(Path(folder) / 'preset.txt').resolve()} {vectors}", ".endc", ".end", ""]
    return "\n".join(lines)


def chain_8d(t, taps, half, t_from):
    """8d of the first edge after t_from, followed stage by stage: tap 0's first rise after t_from,
    then each next tap's first rise after the previous tap's. A stage delay is under a period, so
    the edge followed is one edge, whatever 8d is, and no spurious power-up edge can enter."""
    at = t_from
    start = None
    for j, v in enumerate(taps):
        rises = measure.crossings(t, v, half, "rise")
        later = rises[rises > at]
        if later.size == 0:
            raise SpiceError(f"no rise of tap {j} after {at:.4g} s in the preset deck")
        at = float(later[0])
        start = at if start is None else start
    return at - start


def preset_vctl(header, netlist, folder, vdd, beh, band):
    """vctl0 at which 8d = T + PRESET_ERROR, interpolated on the preset deck's points."""
    run(preset_deck(header, netlist, folder, beh, band), folder, "preset", minutes=30)
    names = [f"t{j}_{k}" for k in range(len(PRESET_VCTL)) for j in range(9)]
    w = read_wrdata(Path(folder) / "preset.txt", names)
    t_from = PRESET_SETTLE / FREF
    d8 = np.array([chain_8d(w["time"], [w[f"t{j}_{k}"] for j in range(9)], vdd / 2, t_from) for k in range(len(PRESET_VCTL))])
    for vctl, d in zip(PRESET_VCTL, d8):
        log(f"preset point vctl {vctl:.3f} V: 8d {d * 1e12:.1f} ps")
    if np.any(np.diff(d8) >= 0):
        raise SpiceError("the line's 8d does not fall as vctl rises")
    target = 1 / FREF + PRESET_ERROR
    if not d8[-1] <= target <= d8[0]:
        raise SpiceError(f"8d = {target * 1e12:.1f} ps lies outside the preset points ({d8[-1] * 1e12:.1f} to {d8[0] * 1e12:.1f} ps)")
    return float(np.interp(target, d8[::-1], np.array(PRESET_VCTL)[::-1]))


def arguments():
    parser = argparse.ArgumentParser(description="the loop on behavioural blocks, hold mode at 1.2 GHz")
    parser.add_argument("--transistor", default="", help="blocks taken from the netlist instead, comma-separated")
    parser.add_argument("--band", type=int, default=BAND, choices=range(8), metavar="0..7",
                        help=f"band (default {BAND}, the behavioural line's; a transistor line needs the band that holds 1.2 GHz)")
    args = parser.parse_args()
    names = [name for name in args.transistor.split(",") if name]
    return (loopdeck.all_but(*names) if names else loopdeck.ALL), args.band


def main():
    beh, band = arguments()
    header, netlist, folder = environment()
    vdd = param("vdd")
    log(f"transistor blocks: {', '.join(sorted(loopdeck.ALL - beh)) or 'none'}; band {band}")

    vctl0 = preset_vctl(header, netlist, folder, vdd, beh, band)
    log(f"vctl0 = {vctl0:.4f} V for tap 8 late by {PRESET_ERROR * 1e12:.0f} ps")

    out = loopbench.closed_loop(header, netlist, folder, vdd, beh=beh, band=band, icp=ICP, vctl0=vctl0,
                                cycles=CYCLES, name="loop_beh")
    out.update({"vctl0_v": vctl0, "band": band, "icp": ICP})
    figures(out)
    return 0


if __name__ == "__main__":
    sys.exit(loopbench.entry(main))
