"""Tests of cieda.modelfit's pure parts (deck text, parsing, fits) and of cieda.modelparams' line fit,
on inputs whose answers are known by construction, and on recorded sweeps in tests/cases/."""

import numpy as np
import pytest

from cieda import linechar, modelfit as mf
from cieda.modelparams import BANDS, CODES, Line, ParamError, Window
from cieda.spice import SpiceError

T = mf.T_1G2


# ---------------------------------------------------------------- header, decks

def test_header_params(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* ss\n.include /x/models.pm\n.temp 125\n.param vdd=0.665\n.param res_scale=1.2 cwire=0.15f\n")
    found = mf.header_params(header)
    assert found["vdd"] == pytest.approx(0.665)
    assert found["res_scale"] == pytest.approx(1.2)
    assert found["cwire"] == pytest.approx(0.15e-15)


@pytest.mark.parametrize("text", ["* tt\n.temp 25\n", "* tt\n.param vdd=zero\n"])
def test_header_params_bad(tmp_path, text):
    header = tmp_path / "header.spice"
    header.write_text(text)
    with pytest.raises(SpiceError):
        mf.header_params(header)


def test_header_params_missing(tmp_path):
    with pytest.raises(SpiceError, match="does not exist"):
        mf.header_params(tmp_path / "none.spice")


def test_corner_name(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text("* ff_cold\n.param vdd=0.735\n")
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    assert mf.corner_name(header) == "ff_cold"
    monkeypatch.setenv("SIGNOFF_CORNER", "ss")
    assert mf.corner_name(header) == "ss"
    monkeypatch.delenv("SIGNOFF_CORNER")
    header.write_text(".param vdd=0.7\n")
    with pytest.raises(SpiceError, match="no corner name"):
        mf.corner_name(header)


def test_with_tmax_on_the_chain_deck():
    pbias = (np.linspace(0, 0.7, 8), np.linspace(0.3, 0.2, 8))
    deck = linechar.chain_deck("h.spice", "n.spice", 3, 0.37, 400e-12, 1.2e-9, 0.7, pbias)
    out = mf.with_tmax(deck, "4p")
    assert out.count(" 0 4p\n") == 1 and " 0 1p\n" not in out
    with pytest.raises(SpiceError, match="tran"):
        mf.with_tmax(deck.replace("tran ", "* tran "), "4p")


def test_with_klu():
    assert ".options method=trap klu\n" in mf.with_klu("* t\n.options method=trap\n.end\n")
    with pytest.raises(SpiceError, match="KLU"):
        mf.with_klu("* t\n.end\n")


def test_clock_pwl():
    text = mf.clock_pwl([100e-12], [500e-12], 1e-9, 20e-12)
    assert text == "pwl(0.0000p 0 90.0000p 0 110.0000p {vdd} 490.0000p {vdd} 510.0000p 0 1000.0000p 0)"
    with pytest.raises(ValueError, match="overlaps"):
        mf.clock_pwl([100e-12], [105e-12], 1e-9, 20e-12)
    with pytest.raises(ValueError, match="repeats"):
        mf.clock_pwl([100e-12, 300e-12], [], 1e-9, 20e-12)


def test_integral():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    y = np.array([0.0, 2.0, 2.0, 0.0])
    assert mf.integral(t, y, 0.0, 3.0) == pytest.approx(4.0)
    assert mf.integral(t, y, 0.5, 1.5) == pytest.approx(0.75 + 1.0)
    with pytest.raises(ValueError, match="outside"):
        mf.integral(t, y, -1.0, 1.0)


# ---------------------------------------------------------------- line

def family(vlo=0.19, vhi=0.57):
    """A line whose bands share one shape exactly: ln d_b(v) = S(v) + a_b + c_b v, S an S-curve."""
    def lnd(band, v):
        v = np.asarray(v, float)
        s = np.log(100e-12) - 0.7 * np.tanh((v - 0.34) / 0.08)
        return s + np.log(1 + 0.35 * band) - 0.05 * band * (v - vlo)
    points = {}
    for band in range(BANDS):
        shares = np.linspace(0, 1, 12) if band == 0 else (0.0, 0.25, 0.75, 1.0)
        v = vlo + np.asarray(shares) * (vhi - vlo)
        points[band] = (v, np.exp(lnd(band, v)))
    return points, lnd


def test_line_shape_and_corrections():
    points, lnd = family()
    line = Line(points=points, dl_fix=100e-12)
    assert line.shape_band == 0
    assert line.residual() < 0.003  # the corrections are inside the fit's degree; the shape interpolates 12 points
    grid = np.linspace(0.2, 0.56, 50)
    for band in (0, 3, 7):
        assert np.allclose(np.log(line.d(band, grid)), lnd(band, grid), atol=0.01)
        dlnd = np.gradient(lnd(band, grid), grid)
        k = line.kline(band, grid)
        assert np.all(k <= 0)
        assert np.max(np.abs(k - 8 * np.exp(lnd(band, grid)) * dlnd)) < 0.06 * np.max(np.abs(k))


def test_line_rejects_a_band_beyond_the_shape():
    points, _ = family()
    v, d = points[5]
    points[5] = (v + 0.05, d)
    with pytest.raises(ParamError, match="outside the shape"):
        Line(points=points, dl_fix=100e-12)


def test_check_line_residual():
    points, _ = family()
    v, d = points[4]
    points[4] = (v, d * np.array([1.0, 1.06, 0.94, 1.0]))  # a garbled band: no quadratic passes within 2 %
    with pytest.raises(SpiceError, match="off its points"):
        mf.check_line(Line(points=points, dl_fix=100e-12))


def test_lock_point():
    points, lnd = family()
    line = Line(points=points, dl_fix=100e-12)
    band, v, margin, k = mf.lock_point(line, 0.19, 0.57)
    assert 8 * float(line.d(band, v)) == pytest.approx(T, rel=1e-6)
    # every other band holding T lies nearer an edge
    for other in range(BANDS):
        if other == band:
            continue
        lo, hi = 8 * float(line.d(other, 0.19)), 8 * float(line.d(other, 0.57))
        if hi <= T <= lo:
            grid = np.linspace(0.19, 0.57, 4001)
            x = grid[np.argmin(np.abs(8 * line.d(other, grid) - T))]
            assert min(x - 0.19, 0.57 - x) <= margin + 1e-4
    assert k == pytest.approx(float(line.kline(band, v)))
    with pytest.raises(SpiceError, match="no band"):
        mf.lock_point(line, 0.19, 0.57, period=20e-9)


# ---------------------------------------------------------------- pump

def test_charge_slope():
    e = np.array([3e-12, -3e-12, 0.0])
    q = 80e-6
    slope, offset, nonlin = mf.charge_slope(e, 2e-17 + q * e)
    assert slope == pytest.approx(q) and offset == pytest.approx(2e-17) and nonlin < 1e-9
    with pytest.raises(SpiceError, match="sign"):
        mf.charge_slope(e, -q * e)
    with pytest.raises(SpiceError, match="departs"):
        mf.charge_slope(e, q * e + np.array([0, 0, 0.5 * q * 3e-12]))
    with pytest.raises(SpiceError, match="three"):
        mf.charge_slope(e[:2], q * e[:2])


def pump_waves(plan, q, tcq, trst, ramp=2e-12, drop=None, ratio=None):
    """Waveforms of an ideal pfd and pump: UP rises tcq after tap 0, DN tcq after tap 8, both fall
    trst after the later; the pump sources q[code] (times ratio[code] where given) while UP is high
    and sinks q[code] while DN is."""
    corners = {0.0, plan["t_end"]}
    pulses = []
    for k, (r0, r8) in enumerate(zip(plan["r0"], plan["r8"])):
        if k == drop:
            continue
        ur, dr = r0 + tcq, r8 + tcq
        fall = max(ur, dr) + trst
        pulses.append((ur, fall, dr, fall))
        for x in (ur, dr, fall):
            corners |= {x - ramp / 2, x + ramp / 2}
    t = np.union1d(np.array(sorted(corners)), np.arange(0, plan["t_end"], 20e-12))

    def level(rise, fall):
        return np.clip((t - rise) / ramp + 0.5, 0, 1) * np.clip((fall - t) / ramp + 0.5, 0, 1)

    up = sum(level(p[0], p[1]) for p in pulses)
    dn = sum(level(p[2], p[3]) for p in pulses)
    w = {"time": t, "up": 0.7 * up, "dn": 0.7 * dn}
    for code in range(CODES):
        w[f"i{code}"] = q[code] * ((ratio[code] if ratio else 1.0) * up - dn)
    return w


def test_pump_measure():
    plan = mf.pump_plan()
    q = [20e-6, 40e-6, 60e-6, 80e-6]
    found = mf.pump_measure(pump_waves(plan, q, 36e-12, 22e-12), plan, 0.7)
    for code in range(CODES):
        assert found["q"][code] == pytest.approx(q[code], rel=1e-6)
    assert found["tcq"] == pytest.approx(36e-12, abs=1e-15)
    assert found["trst"] == pytest.approx(22e-12, abs=1e-15)
    assert found["width_gain"] == pytest.approx(1.0, rel=1e-6)
    for code in range(CODES):
        assert found["zero"][code] == pytest.approx(0.0, abs=1e-16)


def test_pump_measure_zero_charge_error():
    """UP stronger than DN by r: the net charge at error e is q ((1 + r) w_up - w_dn), w_dn = trst at
    e >= 0 and w_up = trst + e; zero where e = -r trst / (1 + r) (for e < 0 the roles swap, and the
    fit over +-3 ps takes the line through both sides)."""
    plan = mf.pump_plan()
    q = [20e-6, 40e-6, 60e-6, 80e-6]
    ratio = [1.0, 1.02, 0.95, 1.10]
    trst = 22e-12
    found = mf.pump_measure(pump_waves(plan, q, 36e-12, trst, ratio=ratio), plan, 0.7)
    for code in range(CODES):
        e = np.array(plan["errors"][1:])
        charge = [q[code] * (ratio[code] * (trst + max(x, 0)) - (trst - min(x, 0))) for x in e]
        slope, offset = np.polyfit(e, charge, 1)
        assert found["zero"][code] == pytest.approx(-offset / slope, abs=2e-15)
        if ratio[code] != 1.0:
            assert np.sign(found["zero"][code]) == -np.sign(ratio[code] - 1)


def test_pump_measure_missing_pulse():
    plan = mf.pump_plan()
    with pytest.raises(SpiceError, match="pair 2"):
        mf.pump_measure(pump_waves(plan, [1e-6] * 4, 36e-12, 22e-12, drop=2), plan, 0.7)


class Sweep:
    def __init__(self, v, iup, idn):
        self.vctl, self.iup, self.idn = v, iup, idn


def test_shapes():
    v = np.linspace(0, 0.7, 71)
    up = 20e-6 * np.clip((0.65 - v) / 0.1, 0, 1)
    dn = 18e-6 * np.clip(v / 0.1, 0, 1) - 1e-8  # leakage of the other sign at 0 V
    iup, idn = np.tile(up, (4, 1)), np.tile(dn, (4, 1))
    sv, su, sd, clip = mf.shapes(Sweep(v, iup, idn), 0.37)
    assert np.interp(0.37, sv, su) == pytest.approx(1.0) and np.interp(0.37, sv, sd) == pytest.approx(1.0)
    assert np.all(sd >= 0) and clip == pytest.approx(1e-8 / (18e-6 - 1e-8))
    with pytest.raises(SpiceError, match="wrong way"):
        mf.shapes(Sweep(v, iup, idn - 1e-6), 0.37)
    with pytest.raises(SpiceError, match="lock vctl"):
        mf.shapes(Sweep(v, iup, idn), 0.69)


# ---------------------------------------------------------------- static, filter

STATIC_LOG = """Circuit: * modelfit static
leak0 = -3.04e-11
leak1 = -3.01e-11
leak2 = -3.00e-11
leak3 = -2.99e-11
ipre = 1.319e-04
icoarse = 3.86e-05
"""


def test_static_parse():
    found = mf.static_parse(STATIC_LOG)
    assert found["leak"] == pytest.approx([-3.04e-11, -3.01e-11, -3.00e-11, -2.99e-11])
    assert found["ipre"] == pytest.approx(1.319e-4) and found["icoarse"] == pytest.approx(3.86e-5)
    with pytest.raises(SpiceError, match="leak2"):
        mf.static_parse(STATIC_LOG.replace("leak2 = -3.00e-11", "leak2 = nan"))
    with pytest.raises(SpiceError, match="wrong way"):
        mf.static_parse(STATIC_LOG.replace("icoarse = 3.86e-05", "icoarse = -3.86e-05"))


def test_capacitance():
    c, leak = 0.7e-12, 2e-9
    t = np.linspace(0, mf.C_END, 1401)
    r0, r1 = mf.C_RAMP
    dvdt = np.where((t > r0) & (t < r1), mf.C_STEP / (r1 - r0), 0.0)
    i_source = -(c * dvdt + leak)  # the source's current: out of the node into the source
    assert mf.capacitance(t, i_source) == pytest.approx(c, rel=2e-3)
    with pytest.raises(SpiceError, match="capacitance"):
        mf.capacitance(t, -i_source)


# ---------------------------------------------------------------- window comparators (recorded sweeps)

def read_sweep(path):
    data = np.loadtxt(path, ndmin=2)
    out = {"time": data[:, 0]}
    for k, name in enumerate(mf.VWIN_WAVES):
        out[name] = data[:, 2 * k + 1]
    return out


def test_vwin_trips_recorded(case_dir):
    up = read_sweep(case_dir / "vwin_up_tt.txt")
    down = read_sweep(case_dir / "vwin_down_tt.txt")
    w = mf.vwin_trips(up, down, 0.7)
    assert (w.lo, w.il, w.ih, w.hi) == pytest.approx(VWIN_TT, abs=2e-4)
    assert 0 <= w.h < 1e-3


def test_vwin_trips_garbled(case_dir):
    up = read_sweep(case_dir / "vwin_up_tt.txt")
    down = read_sweep(case_dir / "vwin_down_tt.txt")
    chatter = dict(up, vhi=up["vhi"].copy())
    chatter["vhi"][5] = 0.7  # a glitch far below the threshold: vhi switches twice on the way up
    with pytest.raises(SpiceError, match="switched"):
        mf.vwin_trips(chatter, down, 0.7)
    swapped = dict(up, vhi=up["vih"], vih=up["vhi"])
    with pytest.raises(SpiceError, match="out of order"):
        mf.vwin_trips(swapped, dict(down, vhi=down["vih"], vih=down["vhi"]), 0.7)


def test_window_hysteresis_zero_allowed():
    assert Window(hi=0.56, ih=0.53, il=0.31, lo=0.25, h=0.0).h == 0.0
    with pytest.raises(ParamError):
        Window(hi=0.56, ih=0.53, il=0.31, lo=0.25, h=-1e-3)


# ---------------------------------------------------------------- refdet, cdet

def steps(t, edges, ramp=10e-12, start=0.0):
    """A 0..0.7 V waveform toggling at the given times (first edge a rise from `start`)."""
    v = np.full_like(t, start)
    level = start
    for x in edges:
        target = 0.7 if level == 0 else 0.0
        v = np.where(t >= x - ramp / 2, level + (target - level) * np.clip((t - x) / ramp + 0.5, 0, 1), v)
        level = target
    return v


def test_refdet_times():
    plan = mf.refdet_plan()
    edges = sorted(plan["rises"] + plan["falls"])
    t = np.union1d(np.arange(0, plan["t_end"], 5e-12), np.array(edges))
    ref = steps(t, edges)
    ok = steps(t, [0.3e-9, plan["stop"] + 6.7e-9, plan["back"] + 0.27e-9])
    tfall, trise = mf.refdet_times({"time": t, "ref": ref, "ref_ok": ok}, plan, 0.7)
    assert tfall == pytest.approx(6.7e-9, abs=1e-13) and trise == pytest.approx(0.27e-9, abs=1e-13)
    never = steps(t, [0.3e-9])
    with pytest.raises(SpiceError, match="fell 0 times"):
        mf.refdet_times({"time": t, "ref": ref, "ref_ok": never}, plan, 0.7)


def test_cdet_times():
    plan = mf.cdet_plan()
    s, r = plan["s"], plan["ratios"]
    t = np.arange(0, plan["t_end"], 1e-12)
    t4 = [x + 4 * k * T / 8 for x, k in zip(s, r)]
    early = steps(t, [t4[0] + 30e-12, t4[2] + 30e-12])
    dnc_edges = []
    for x, k in zip(s[:2], r[:2]):
        dnc_edges += [x + 24e-12, x + k * T / 8 + 10e-12]
    dnc = steps(t, dnc_edges)
    tcq, tg = mf.cdet_times({"time": t, "t0": t, "t4": t, "dnc": dnc, "early": early}, plan, 0.7)
    assert tcq == pytest.approx(30e-12, abs=1e-14)
    assert tg == pytest.approx(24e-12, abs=1e-14)  # cycle 0's pulse comes before early rose: cycle 1's only
    with pytest.raises(SpiceError, match="early did not fall"):
        mf.cdet_times({"time": t, "t0": t, "t4": t, "dnc": dnc, "early": steps(t, [t4[0] + 30e-12])}, plan, 0.7)


# the recorded tt sweep's trip points (lo, il, ih, hi), from the full sweep of that run
VWIN_TT = (0.25099, 0.31301, 0.53304, 0.55906)


def test_fit_refuses_bad_inputs(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.param vdd=0.7\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt dl_stage in out vctl pbias b0 b1 b2 vdd vss\n.ends dl_stage\n")
    with pytest.raises(SpiceError, match="holds no tapbuf"):
        mf.fit(header, netlist, tmp_path, note=lambda message: None)
    with pytest.raises(SpiceError, match="does not exist"):
        mf.fit(header, tmp_path / "none.spice", tmp_path, note=lambda message: None)
    with pytest.raises(SpiceError, match="run folder"):
        mf.fit(header, netlist, tmp_path / "none", note=lambda message: None)


def test_chain_tmax():
    assert [mf.chain_tmax(d) for d in (10e-12, 37e-12, 58e-12, 72e-12, 96e-12, 400e-12)] == ["1p", "1p", "2p", "3p", "4p", "4p"]


def test_ladder_and_stepped():
    assert mf.ladder("4p", "1p") == ["4p", "2p", "1p"]
    assert mf.ladder("3p", "1p") == ["3p", "1p"]
    assert mf.ladder("2p", "1p") == ["2p", "1p"]
    assert mf.ladder("5p", "2p") == ["5p", "2p"]
    tried, notes = [], []

    def run(step):
        tried.append(step)
        if step != "1p":
            raise SpiceError("ngspice x.sp failed (exit 1): doAnalyses: TRAN:  Timestep too small; time = 1e-10")
        return "log"

    assert mf.stepped(run, "x", "4p", "1p", notes.append) == "log"
    assert tried == ["4p", "2p", "1p"] and len(notes) == 2

    def broken(step):
        raise SpiceError("ngspice x.sp failed (exit 1): unknown subckt")

    with pytest.raises(SpiceError, match="unknown subckt"):
        mf.stepped(broken, "x", "4p", "1p", notes.append)

    def never(step):
        raise SpiceError("Timestep too small")

    with pytest.raises(SpiceError, match="too small"):
        mf.stepped(never, "x", "4p", "1p", notes.append)


def test_with_fallbacks_ends_with_a_ramped_start(monkeypatch):
    deck = "* d\nVdd vdd 0 {vdd}\nVc vc 0 0.35\nx1 vc vdd 0 leg\n.options method=trap klu\n.control\n" \
           "tran 0.5p 3438.333p 0 {TMAX}\nwrdata q.txt i(Vc)\n.endc\n.end\n"
    ran, notes = [], []

    def run(text, label):
        ran.append((label, text))
        if label in ("pump", "pump_other"):
            raise SpiceError("ngspice pump.sp failed (exit 0): Error: The operating point could not be simulated "
                             "successfully.; Error: Transient op failed, timestep too small")
        if label == "pump_ramp":
            # 0.2 mV over the printed 40 ns: 17 uV over the deck's 3.44 ns, settled
            return "time = ( 4.965e-06 4.985e-06\n\t5.005e-06 )\nx1.m = ( 0.3400 0.3401\n\t0.3402 )\n"
        return "done"

    assert mf.with_fallbacks(run, deck, "pump", notes.append) == "done"
    assert [label for label, _ in ran] == ["pump", "pump_other", "pump_ramp", "pump_ramped"]
    assert ".options method=trap\n" in ran[1][1]
    assert "uic" in ran[2][1].split(".control")[1] and "pwl(0 0" in ran[2][1]
    assert ".ic v(x1.m)=0.3402\n.control" in ran[3][1] and "uic" not in ran[3][1]
    assert mf.RAMPED in notes[-1] and "the design review R32" in notes[-1]

    # a node that still drifts over SETTLE_V over the deck's run: once more with the longer settling, then a failure
    ran.clear()

    def drifting(text, label):
        ran.append((label, text))
        if label.startswith("pump_ramp"):
            return "time = ( 4.965e-06 5.005e-06 )\nx1.m = ( 0.3400 0.3420 )\n"  # 2 mV in 40 ns: 0.17 mV in 3.44 ns
        raise SpiceError("Error: The operating point could not be simulated successfully.")

    with pytest.raises(SpiceError, match="not settled 20 us"):
        mf.with_fallbacks(drifting, deck, "pump", notes.append)
    assert [label for label, _ in ran] == ["pump", "pump_other", "pump_ramp", "pump_ramp"]
    assert "tran 1e-11 2.0005e-05 1.9965e-05 1e-08 uic" in ran[3][1]

    # any other failure passes straight through
    def broken(text, label):
        raise SpiceError("ngspice x.sp failed (exit 1): unknown subckt")

    with pytest.raises(SpiceError, match="unknown subckt"):
        mf.with_fallbacks(broken, deck, "pump", notes.append)


def test_stepped_does_not_refine_a_failed_operating_point():
    tried = []

    def run(step):
        tried.append(step)
        raise SpiceError("Error: The operating point could not be simulated successfully.; Transient op failed, "
                         "timestep too small")

    with pytest.raises(SpiceError, match="operating point"):
        mf.stepped(run, "x", "2p", "1p", lambda message: None)
    assert tried == ["2p"]
