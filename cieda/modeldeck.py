"""The model's deck: Cieda's behavioural model (model/) with the logic, a reference and a reset, run
in ngspice.

The deck holds the corner's header (signoff's: models, temperature, vdd, res_scale, cap_scale,
cwire), the model's parameter file (cieda.modelparams, fitted in the same run), the model's blocks
(model/*.sp and model/cieda_model.sp; the filter is model/lpf_model.va, which signoff loads from
[spice] osdi), the reference's driver of kit devices (benches/refdrv.sp: the design review R21) fed
by a PWL source, the reset of the logic, and the logic (rtl/cieda_ctrl.sv through d_cosim) on the
model's digital ports. Analog probes go to folder/NAME.txt (wrdata), digital ones to
folder/NAME.vcd (eprvcd).

The reference is a list of Segments: from its start each runs at fref with the given duty (first
rise half a period after the start), or is stopped (fref None, held low); a segment that starts
while the reference is high first takes it low at its start. Edges are TEDGE, 0 to 100 %.

    build(header, params, folder, *, segments, tstop, mode="auto", band=3, icp=1, lockcnt=32,
          vctl0=0.0, resets=(), probes=PROBES, digital=DIGITAL, stop_on_lock=False, name="model")
        -> deck text
    run(header, params, folder, **build's keywords) -> Result (analog waveforms, digital traces,
        the time the run ended)

resets are (time, length) pulses of rst_n low after the power-up's own (rst_n low for RST_TIME).
stop_on_lock ends the run when locked rises. Every failure raises cieda.spice.SpiceError.
"""

from dataclasses import dataclass
from pathlib import Path

from cieda import ctrlbits, vcd
from cieda.spice import ROOT, SpiceError, read_wrdata
from cieda.spice import run as spice_run

MODEL = ROOT / "model"
BLOCKS = ("dline_model", "cpump_model", "vwin_model", "pfd_model", "cdet_model", "ecomb_model", "xor2s_model",
          "obuf_model", "div4_model", "refdet_model", "cieda_model")
REFDRV = ROOT / "benches" / "refdrv.sp"
OSDI = ROOT / "build" / "model" / "lpf_model.osdi"

TEDGE = 30e-12      # the ideal source's edges ahead of the driver, 0 to 100 %
RST_TIME = 2e-9     # rst_n low from power-up
TMAX = 10e-12       # largest time step: the line's edges span a few steps (model/dline_model.sp)
T_CQ = "30p"        # the logic's clock to output (d_cosim's delay)
PROBES = ("vctl", "xtop.t0", "xtop.t8")
DIGITAL = ("vctl_rst", "coarse_en", "fine_en", "arm", "b2", "b1", "b0", "i1", "i0", "locked", "lol", "cal_fail",
           "state2", "state1", "state0", "ref_ok", "clk_l", "early", "win_ok", "vhi", "vlo", "vih", "vil", "clk4x",
           "c2i", "c2q")
# the logic's signals are the model's digital ports (cieda.ctrlbits names band and code bits alike)
LOGIC_DIGITAL = [bit for bit in ctrlbits.INPUTS[:9] + ctrlbits.OUTPUTS if bit != "rst_n"]


@dataclass
class Segment:
    start: float         # s
    fref: float = None   # Hz; None: stopped, held low
    duty: float = 0.5


@dataclass
class Result:
    wave: dict     # probe -> array, "time" first
    digital: dict  # node -> cieda.vcd.Trace
    tend: float    # s, where the run ended (stop_on_lock may end it early)


def reference_points(segments, tstop, tedge=TEDGE):
    """(time, level 0..1) points of the reference, see the module's notes."""
    segs = sorted(segments, key=lambda s: s.start)
    if not segs or segs[0].start != 0:
        raise ValueError("the first segment must start at 0")
    for seg in segs:
        if seg.fref is not None and not (seg.fref > 0 and 0.05 <= seg.duty <= 0.95):
            raise ValueError(f"segment at {seg.start:g} s: fref {seg.fref!r} and duty {seg.duty!r} are not a clock")
    points = [(0.0, 0.0)]
    level = 0.0
    for k, seg in enumerate(segs):
        end = segs[k + 1].start if k + 1 < len(segs) else tstop
        if level:
            points += [(seg.start, 1.0), (seg.start + tedge, 0.0)]
            level = 0.0
        if seg.fref is None:
            continue
        period = 1 / seg.fref
        t = seg.start + period / 2
        while t + tedge < end:
            points += [(t, 0.0), (t + tedge, 1.0)]
            fall = t + seg.duty * period
            if fall + tedge >= end:
                level = 1.0
                break
            points += [(fall, 1.0), (fall + tedge, 0.0)]
            t += period
    if points[-1][0] < tstop:
        points.append((tstop, points[-1][1]))
    return points


def _pwl(name, node, points, scale="vdd"):
    body = " ".join(f"{t:.6g} {{{v:g}*{scale}}}" if v else f"{t:.6g} 0" for t, v in points)
    words = body.split(" ")
    lines, line = [], f"{name} {node} 0 PWL("
    for k in range(0, len(words), 2):
        pair = f"{words[k]} {words[k + 1]} "
        if len(line) + len(pair) > 200:
            lines.append(line.rstrip())
            line = "+ "
        line += pair
    lines.append(line.rstrip() + ")")
    return lines


def _reset_points(resets, tstop):
    points = [(0.0, 0.0), (RST_TIME, 0.0), (RST_TIME + TEDGE, 1.0)]
    for start, length in sorted(resets):
        if start <= points[-1][0] or length <= 0:
            raise ValueError(f"reset pulse at {start:g} s for {length:g} s overlaps the one before or is empty")
        points += [(start, 1.0), (start + TEDGE, 0.0), (start + length, 0.0), (start + length + TEDGE, 1.0)]
    if points[-1][0] < tstop:
        points.append((tstop, 1.0))
    return points


def build(header, params, folder, *, segments, tstop, mode="auto", band=3, icp=1, lockcnt=32, vctl0=0.0,
          resets=(), probes=PROBES, digital=DIGITAL, stop_on_lock=False, name="model"):
    header, params, folder = Path(header), Path(params), Path(folder)
    for path, what in ((header, "header"), (params, "parameter file"), (REFDRV, "reference driver")):
        if not path.is_file():
            raise SpiceError(f"the {what} {path} does not exist")
    if not folder.is_dir():
        raise SpiceError(f"the run folder {folder} does not exist")
    missing = [block for block in BLOCKS if not (MODEL / f"{block}.sp").is_file()]
    if missing:
        raise SpiceError(f"the model has no {', '.join(missing)} in {MODEL}")
    if not tstop > RST_TIME:
        raise ValueError(f"tstop {tstop!r} must exceed the power-up reset of {RST_TIME:g} s")
    cfg = {"cfg_mode": mode, "cfg_band": band, "cfg_icp": icp, "cfg_lockcnt": lockcnt}
    logic = ctrlbits.cosim_lines("vdd", cfg=cfg, t_cq=T_CQ, name="ctl", wire_load=None, digital=LOGIC_DIGITAL)
    analog = " ".join(f"v({p})" for p in probes)
    stop = []
    if stop_on_lock:
        stop = [".model stop_dac dac_bridge out_low=0 out_high=1 t_rise=1p t_fall=1p",
                "astop [locked] [locked_a] stop_dac"]
    lines = [
        f"* {name}: Cieda's behavioural model with the logic, {mode} mode, cfg_band {band}, cfg_icp {icp}, "
        f"cfg_lockcnt {lockcnt}",
        f".include {header.resolve()}",
        f".include {params.resolve()}",
        *[f".include {MODEL / f'{block}.sp'}" for block in BLOCKS],
        f".include {REFDRV}",
        "",
        "* supply, the reference through its driver, the logic's reset, the model",
        "Vsup vdd 0 {vdd}",
        *_pwl("Vsrc", "src", reference_points(segments, tstop)),
        "xdrv src ref vdd 0 refdrv",
        *_pwl("Vrst", "rst_n", _reset_points(resets, tstop)),
        "xtop ref vctl_rst coarse_en fine_en arm b0 b1 b2 i0 i1 clk_l ref_ok early win_ok vhi vlo vih vil",
        "+ c2i c2q clk4x vctl vdd 0 cieda_model",
        f".ic v(vctl)={vctl0:.6g}",
        "",
        *logic,
        *stop,
        "",
        ".options method=trap xtrtol=7",
        f".tran 1p {tstop:.6g} 0 {TMAX:g} uic",
        ".control",
        *(["stop when v(locked_a) > 0.5"] if stop_on_lock else []),
        "run",
        f"wrdata {(folder / f'{name}.txt').resolve()} {analog}",
        f"eprvcd {' '.join(digital)} > {(folder / f'{name}.vcd').resolve()}",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def run(header, params, folder, *, name="model", minutes=30, **keywords):
    """Build the deck, run it in folder, and return its Result."""
    probes = tuple(keywords.get("probes", PROBES))
    deck = build(header, params, folder, name=name, **keywords)
    spice_run(deck, folder, name, minutes=minutes)
    wave = read_wrdata(Path(folder) / f"{name}.txt", probes)
    try:
        traces = vcd.read(Path(folder) / f"{name}.vcd")
    except vcd.VcdError as error:
        raise SpiceError(str(error)) from None
    return Result(wave, traces, float(wave["time"][-1]))
