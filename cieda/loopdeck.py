"""The closed-loop deck: Cieda's top on transistors with the logic, run in ngspice.

The deck holds: the corner's header and the blocks' netlist (signoff's files), the delay line
level (spice/dline.sp) and the top (spice/cieda_top.sp), the supply from a source whose current
is probed, the reference from a pulse source through its driver (benches/refdrv.sp, on a supply
of its own: the system's buffer, outside the power measured), a 10 fF load on clk4x, and the
logic (rtl/cieda_ctrl_cosim.sv, compiled by make logic) through d_cosim between its bridges
(cieda.ctrlbits). The behavioural model of the same loop is cieda.modeldeck's.

Start: a power-up from 0 V (.tran ... uic, no operating point: the flip-flops are bistable and
the pump's switched-off stacks leave nodes that a DC solution does not settle), with vctl at
vctl0 where a preset is given (.ic). Warm start (hold mode, the design review R1): hold mode's
RESET does not precharge vctl, and the detectors are off until fine_en, so vctl holds vctl0 until
the logic enters FINE. The bench adds .ic lines for the bias and pump nodes (extra): from 0 V the
pump's mirror gates would settle over tens of ns (cieda.loopbench.bias_point).

Transistors alone (logic=False, the specification's two runs): no logic and no XSPICE element; the
logic's outputs stand as in lock (lock_state_lines), fine_en and arm rising after enable_cycles;
the bench's start in lock holds vctl and the nodes it names at their preset until clamp_until
(preset_clamp_lines), and may step the reference's period from one of its rises on
(reference_rises: the reference is then a PWL source of the same shape).

Interface (cieda.loopbench calls it):

    build(header, netlist, folder, *, fref, cycles, mode="hold", band, icp, lockcnt=4,
          vctl0=None, tstep=1e-12, probes=PROBES, extra="", name="loop", duty=0.5, logic=True,
          enable_cycles=3, clamp_until=None, clamps=None, step=None) -> deck text
    run(header, netlist, folder, *, name="loop", minutes=60, **build's keywords)
        -> {probe: array} with "time" first (the log is folder/NAME.log)
    subcircuits(netlist) -> the definitions alone (text): the netlist, the line and the top

Probes name top-level nets (ref, vctl, c2i, c2q, clk4x, the logic's signals: arm, locked, lol, ...),
nets inside the top (t0..t9, up, dn, pbias, ... as xtop.NAME), dotted hierarchical names as they
stand, or isup, the current the supply delivers (A).
"""

import re
from pathlib import Path

import numpy as np

from cieda import ctrlbits
from cieda.spice import ROOT, SpiceError, read_wrdata
from cieda.spice import reference_driver as spice_reference_driver
from cieda.spice import run as spice_run

BLOCKS = ("dl_stage", "tapbuf", "bias", "pfd", "cdet", "cpump", "lpf", "vwin", "refdet", "ecomb", "xor2s", "obuf", "div4")

TOP = ROOT / "spice" / "cieda_top.sp"
DLINE = ROOT / "spice" / "dline.sp"

# nets of the deck's own level (the top's ports as the deck names them, and the logic's nets)
TOP_NETS = ("ref", "vctl_rst", "coarse_en", "fine_en", "arm", "b0", "b1", "b2", "i0", "i1", "clk_l", "ref_ok",
            "early", "win_ok", "vhi", "vlo", "vih", "vil", "c2i", "c2q", "clk4x", "vctl", "vdd", "rst_n",
            "locked", "lol", "cal_fail", "state0", "state1", "state2")
PROBES = ("ref", "t0", "t4", "t8", "vctl", "c2i", "c2q", "clk4x", "arm", "locked", "lol", "isup")

CLOAD = 10e-15      # load on clk4x (the specification's output load)
TEDGE = 20e-12      # reference edges
RST_CYCLES = 2      # reference cycles with rst_n low (asynchronous reset of the logic; the synchronisers release on clk_l)
T_CQ = "30p"        # the logic's clock-to-output time (d_cosim delay)
CLAMP_G = 0.01      # S, the preset clamps' conductance: 70 ps with the filter's 0.7 pF, 20 ps with a mirror
                    # gate's 200 fF, against a power-up of hundreds of ps
CLAMP_G_VCTL = 0.1  # S, vctl's clamp: 7 ps with the filter's 0.7 pF; the line's 360 starve gates (N = 6) kick
                    # vctl by up to 1 mV at power-up and each edge, which 0.01 S let through, so the run
                    # started 0.3 to 0.4 mV (1.2 ps) off its preset at 1.2 GHz, tt (failure note loop-vctl-clamp-n6)
RELEASE_RAMP = 20e-12  # s, the clamp's release, a ramp so that no step of the solver meets a jump
CHGTOL = 1e-17      # C: the truncation-error control's charge floor, under the pump's fF node charges; at the
                    # default 1e-14 it never acts, every step is the largest, and a 2 ps step through the pfd's
                    # reset at ff_cold stopped the run; 1e-16 still stopped the 600 MHz run there (failure note
                    # loop-timestep-ff-cold)


def _number(name, value, positive=True):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} must be a number, not {value!r}") from None
    if value != value or value in (float("inf"), float("-inf")) or (positive and value <= 0):
        raise ValueError(f"{name} = {value!r} must be a positive finite number")
    return value


def _code(name, value, width):
    if isinstance(value, bool) or not isinstance(value, int) or not 0 <= value < 2**width:
        raise ValueError(f"{name} = {value!r} must be an integer from 0 to {2**width - 1}")
    return value


def _absolute_includes(text, folder):
    """text with each relative .include made absolute from folder (a copied file keeps its includes)."""
    def fix(match):
        path = match[2].strip("\"'")
        return match[0] if Path(path).is_absolute() else f"{match[1]}{(folder / path).resolve()}"
    return re.sub(r"(?im)^(\.include\s+)(\S+)", fix, text)


def _subckts(text):
    return {name.lower() for name in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", text)}


def _probe(name):
    if not isinstance(name, str) or not re.fullmatch(r"[A-Za-z_][\w.]*", name):
        raise ValueError(f"probe {name!r} is not a net name")
    if name == "isup":
        return "isup"
    if name in TOP_NETS or "." in name:
        return f"v({name})"
    return f"v(xtop.{name})"


def subcircuits(netlist):
    """The subcircuit definitions of the loop: the netlist (the transistor blocks, from signoff), a
    copy of the line level and of the top. Raises SpiceError where the netlist lacks a block or a
    file is missing."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise SpiceError(f"the netlist {netlist} does not exist")
    missing = [cell for cell in BLOCKS if cell not in _subckts(netlist.read_text())]
    if missing:
        raise SpiceError(f"the netlist {netlist} defines no {', '.join(missing)}: list them in the bench's cells")
    for path in (DLINE, TOP):
        if not path.is_file():
            raise SpiceError(f"{path} does not exist")
    return "\n".join([
        f".include {netlist.resolve()}",
        "",
        f"* the delay line: a copy of {DLINE}",
        _absolute_includes(DLINE.read_text(), DLINE.parent),
        "",
        f"* the top: a copy of {TOP}",
        _absolute_includes(TOP.read_text(), TOP.parent),
    ])


def lock_state_lines(band, icp, enable_cycles):
    """The logic's outputs as they stand in lock, as sources (the specification's two runs: ten
    reference cycles on transistors alone, started in lock): band and pump code held, vctl_rst and
    coarse_en low, fine_en and arm rising together after enable_cycles reference cycles (0: just after
    the first reference rise; the line
    fills from power-up first, the detectors off), each net with the logic's one wire load."""
    band, icp = _code("band", band, 3), _code("icp", icp, 2)
    if isinstance(enable_cycles, bool) or not isinstance(enable_cycles, int) or enable_cycles < 0:
        raise ValueError(f"enable_cycles = {enable_cycles!r} must be a whole number of reference cycles, 0 or more")
    held = {"vctl_rst": 0, "coarse_en": 0, **{f"b{k}": (band >> k) & 1 for k in range(3)},
            **{f"i{k}": (icp >> k) & 1 for k in range(2)}}
    lines = [f"* the logic's outputs in lock: band {band}, pump code {icp}; fine_en and arm after "
             f"{enable_cycles} reference cycles",
             f".param ten={{({enable_cycles}+0.5)*tref+50p}}"]  # 50 ps after the reference's rise, as clk_l and t_cq put it
    for net in ("fine_en", "arm"):
        lines.append(f"Vlk_{net} {net} 0 PWL(0 0 {{ten}} 0 {{ten+tedge}} {{vdd}})")
    for net, level in held.items():
        lines.append(f"Vlk_{net} {net} 0 {{{'vdd' if level else 0}}}")
    lines += [f"Clk_{net} {net} 0 {{cwire}}" for net in ("fine_en", "arm", *held)]
    return lines


def preset_clamp_lines(release, targets):
    """Nodes held at their preset values through a conductance until release (s), then let go over
    RELEASE_RAMP; targets: {net: V}, net as the deck names it (vctl, xtop.iref, ...). vctl: the line's
    power-up from 0 V pulls charge out of it through the starve devices' gates (1.5 to 1.8 mV, 4 to
    10 ps of tap 8 at the lock points), which the clamp supplies, so the run starts at its preset.
    The pump's mirror gates (200 fF each): the supply's and the pfd's outputs' rise from 0 V kicks
    them millivolts off their operating point, from which they settle over 10 to 20 ns; clamped
    there through the power-up, they start the pump at it; and its off legs' mirror sources, which
    only 1 Gohm holds, and which uic starts with their device capacitance uncharged. Released before
    the measured pairs, the clamps carry no current in them (an ideal element of the bench's start,
    as the .ic lines are)."""
    release = _number("release", release)
    if not targets:
        raise ValueError("a preset clamp needs at least one node")
    lines = [f"* preset clamps until {release * 1e12:.0f} ps (the line's power-up), then released",
             f"Vclamp_ctl clamp_ctl 0 PWL(0 1 {release - RELEASE_RAMP:.6g} 1 {release:.6g} 0)"]
    for k, (net, value) in enumerate(targets.items()):
        if not isinstance(net, str) or not re.fullmatch(r"[A-Za-z_][\w.]*", net):
            raise ValueError(f"clamp node {net!r} is not a net name")
        g = CLAMP_G_VCTL if net == "vctl" else CLAMP_G
        lines.append(f"Bclamp{k} {net} 0 I = {g:g}*(v({net}) - {_number(net, value):.6g})*v(clamp_ctl)")
    return lines


def reference_rises(fref, cycles, step=None):
    """The reference's rises (the start of each 0-to-100 % edge, s) and each cycle's period over
    cycles cycles: the first at T/2, then a period of T; step = (k, dt): from rise k on, each period
    T + dt (a frequency step: the pair that compares tap 0 of rise k with tap 8 of rise k - 1, and
    every later one, sees 8d against T + dt)."""
    period = 1 / _number("fref", fref)
    periods = [period] * cycles
    if step is not None:
        k, dt = step
        if isinstance(k, bool) or not isinstance(k, int) or not 1 <= k < cycles:
            raise ValueError(f"the frequency step's rise {k!r} must be a whole number from 1 to {cycles - 1}")
        if not abs(dt) < period / 10:
            raise ValueError(f"the frequency step {dt!r} s must be under a tenth of the period")
        periods = [period] * (k - 1) + [period + dt] * (cycles - k + 1)
    rises = np.concatenate([[period / 2], period / 2 + np.cumsum(periods[:-1])])
    return rises, np.array(periods)


def reference_pwl(fref, duty, cycles, step=None):
    """The reference source as PWL text: reference_rises's edges, TEDGE long, each cycle high for duty
    of its own period (the PULSE source's shape where step is None)."""
    rises, periods = reference_rises(fref, cycles, step)
    points = ["0 0"]
    for rise, period in zip(rises, periods):
        fall = rise + duty * period
        points += [f"{rise:.6e} 0", f"{rise + TEDGE:.6e} {{vdd}}", f"{fall:.6e} {{vdd}}", f"{fall + TEDGE:.6e} 0"]
    return "PWL(" + " ".join(points) + ")"


def build(header, netlist, folder, *, fref, cycles, mode="hold", band, icp, lockcnt=4, vctl0=None,
          tstep=1e-12, probes=PROBES, extra="", name="loop", logic=True, enable_cycles=3, duty=0.5,
          clamp_until=None, clamps=None, step=None):
    """The text of a closed-loop deck (see the module's notes); the waveforms go to folder/NAME.txt.
    logic=False: no logic; its outputs stand as in lock (lock_state_lines), fine_en and arm after
    enable_cycles reference cycles. duty: the reference's high time over its period (the
    specification's 40 to 60 %), as the model's source has it: rise at T/2 + kT, fall duty x T later.
    clamp_until: a time (s) until which vctl is clamped at vctl0, and the nets of clamps ({net: V}) at
    theirs (preset_clamp_lines); None for no clamp. step: (k, dt), a frequency step of the reference
    from its rise k on (reference_rises); the reference is then a PWL source."""
    header, folder = Path(header), Path(folder)
    if not header.is_file():
        raise SpiceError(f"the header {header} does not exist")
    if not folder.is_dir():
        raise SpiceError(f"the run folder {folder} does not exist")
    fref = _number("fref", fref)
    tstep = _number("tstep", tstep)
    duty = _number("duty", duty)
    if not (2 * TEDGE < duty / fref and 2 * TEDGE < (1 - duty) / fref):
        raise ValueError(f"duty = {duty!r} at {fref / 1e9:g} GHz leaves a phase of the reference shorter than two "
                         f"{TEDGE * 1e12:g} ps edges")
    if isinstance(cycles, bool) or not isinstance(cycles, int) or cycles < RST_CYCLES + 4:
        raise ValueError(f"cycles = {cycles!r} must be an integer of at least {RST_CYCLES + 4}")
    if mode not in ctrlbits.MODES:
        raise ValueError(f"mode {mode!r} is not one of {', '.join(ctrlbits.MODES)}")
    band, icp, lockcnt = _code("band", band, 3), _code("icp", icp, 2), _code("lockcnt", lockcnt, 6)
    if vctl0 is not None:
        vctl0 = _number("vctl0", vctl0)
    if not re.fullmatch(r"\w+", name):
        raise ValueError(f"deck name {name!r} is not a plain name")
    if isinstance(probes, str):
        probes = (probes,)
    probes = tuple(probes)
    if not probes or len(set(probes)) != len(probes):
        raise ValueError(f"probes {probes!r} must be distinct names, at least one")
    vectors = [_probe(p) for p in probes]

    parts = subcircuits(netlist)

    cfg = {"cfg_mode": mode, "cfg_band": band, "cfg_icp": icp, "cfg_lockcnt": lockcnt}
    if logic:
        logic = ctrlbits.cosim_lines("vdd", cfg=cfg, t_cq=T_CQ)
    else:
        if not enable_cycles < cycles:
            raise ValueError(f"enable_cycles = {enable_cycles!r} leaves no cycle of the {cycles} in lock")
        logic = lock_state_lines(band, icp, enable_cycles)

    preset = ["* warm start: vctl preset", ".ic v(vctl)={vctl0}"] if vctl0 is not None else []
    if clamp_until is not None:
        if vctl0 is None:
            raise ValueError("clamp_until needs a preset vctl0")
        preset += preset_clamp_lines(clamp_until, {"vctl": vctl0, **(clamps or {})})
    elif clamps:
        raise ValueError("clamps need clamp_until")
    params = [
        f".param fref={fref:.9g} tref={{1/fref}} tedge={TEDGE:g} duty={duty:.6g} cycles={cycles}",
        f".param trst={{{RST_CYCLES}*tref}} tstop={{cycles*tref}} tstep={tstep:g} cload={CLOAD:g}",
    ]
    if vctl0 is not None:
        params.append(f".param vctl0={vctl0:.6g}")
    text = [
        f"* {name}: Cieda's closed loop, {mode} mode, fref {fref / 1e9:.6g} GHz, band {band}, pump code {icp}, "
        f"lock count {lockcnt}, {cycles} reference cycles",
        f"* transistors: {', '.join(BLOCKS)}",
        f".include {header.resolve()}",
        *params,
        parts,
        "",
        "* supply, reference (duty x tref high, tedge edges at the source, then the driver), reset of the logic,",
        "* the top and its output load",
        "Vsup vdd 0 {vdd}",
        "Vdrv vddrv 0 {vdd} ; the reference driver's own supply: the system's, not in isup",
        ("Vsrc refsrc 0 PULSE(0 {vdd} {tref/2} {tedge} {tedge} {duty*tref-tedge} {tref})" if step is None
         else f"Vsrc refsrc 0 {reference_pwl(fref, duty, cycles, step)}"),
        spice_reference_driver("refsrc", "ref", "vddrv").rstrip("\n"),
        "Vrst rst_n 0 PWL(0 0 {trst} 0 {trst+tedge} {vdd})",
        "xtop ref vctl_rst coarse_en fine_en arm b0 b1 b2 i0 i1 clk_l ref_ok early win_ok vhi vlo vih vil",
        "+ c2i c2q clk4x vctl vdd 0 cieda_top",
        "Cload clk4x 0 {cload}",
        *preset,
        "",
        *logic,
        "",
        extra,
        ".options method=trap chgtol={:g}".format(CHGTOL),
        ".tran {tstep} {tstop} 0 {tstep} uic",
        ".control",
        "run",
        "let isup = -i(vsup)",
        f"wrdata {(folder / f'{name}.txt').resolve()} {' '.join(vectors)}",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(text)


def run(header, netlist, folder, *, name="loop", minutes=60, **keywords):
    """Build the deck, run it through cieda.spice.run in folder, and return its probes' waveforms."""
    probes = keywords.get("probes", PROBES)
    probes = (probes,) if isinstance(probes, str) else tuple(probes)
    deck = build(header, netlist, folder, name=name, **keywords)
    spice_run(deck, folder, name, minutes=minutes)
    return read_wrdata(Path(folder) / f"{name}.txt", probes)
