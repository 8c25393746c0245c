"""Tests of cieda.pumpwindow: the sub-deck's text and the parser, on logs whose window is known by construction."""

import re

import numpy as np
import pytest

from cieda import pumpwindow as pw
from cieda.spice import SpiceError


def log_of(v, iup, idn):
    """A log with one pumpwin_point line per sweep point; the same currents at every code, scaled by 1 + code."""
    lines = ["some ngspice chatter", "pumpwin_pointless words, not a sweep point"]
    for k, volt in enumerate(v):
        values = [volt]
        for code in pw.CODES:
            values += [(1 + code) * iup[k], (1 + code) * idn[k]]
        lines.append("pumpwin_point " + " ".join(f"{x:.9g}" for x in values))
    return "\n".join(lines) + "\n"


def linear_case():
    """Iup falls and Idn rises linearly: m = (Iup - Idn) / mean crosses +-10 % at known voltages."""
    v = np.linspace(0.0, 0.7, 141)
    iup = 20e-6 * (1.1 - 0.4 * v)
    idn = 20e-6 * (0.95 + 0.2 * v)
    return v, iup, idn


def m_of(v):
    iup = 1.1 - 0.4 * v
    idn = 0.95 + 0.2 * v
    return (iup - idn) / ((iup + idn) / 2)


def solve(target):
    """vctl where m_of equals target, by bisection (m_of falls with v)."""
    lo, hi = 0.0, 0.7
    for _ in range(60):
        mid = (lo + hi) / 2
        if m_of(mid) > target:
            lo = mid
        else:
            hi = mid
    return (lo + hi) / 2


def test_window_of_linear_currents():
    v, iup, idn = linear_case()
    win = pw.parse(log_of(v, iup, idn))
    # linear interpolation of a smooth m between 5 mV points: within 0.1 mV
    assert win.lo == pytest.approx(solve(0.10), abs=1e-4)
    assert win.hi == pytest.approx(solve(-0.10), abs=1e-4)
    assert win.mid == pytest.approx((win.lo + win.hi) / 2)
    assert abs(win.mismatch_mid) < 0.10
    for code in pw.CODES:
        assert win.icp_mid[code] == pytest.approx((1 + code) * 20e-6 * (1.1 - 0.4 * win.mid + 0.95 + 0.2 * win.mid) / 2, rel=1e-3)
        assert win.codes[code] == pytest.approx((win.lo, win.hi), abs=1e-9)


def test_window_is_the_intersection_of_the_codes():
    v, iup, idn = linear_case()
    text = log_of(v, iup, idn).split("\n")
    # code 3's DN 5 % weaker: its window moves up, and the pump's window is the overlap
    changed = []
    for line in text:
        if line.startswith("pumpwin_point "):
            values = [float(x) for x in line.split()[1:]]
            values[8] *= 0.95
            line = "pumpwin_point " + " ".join(f"{x:.9g}" for x in values)
        changed.append(line)
    win = pw.parse("\n".join(changed))
    assert win.lo == pytest.approx(win.codes[3][0])
    assert win.hi == pytest.approx(win.codes[0][1])
    assert win.codes[3][0] > win.codes[0][0]


def test_no_sweep_is_an_error():
    with pytest.raises(SpiceError, match="ramp did not run"):
        pw.parse("ngspice aborted\n")


def test_short_line_is_an_error():
    v, iup, idn = linear_case()
    text = log_of(v, iup, idn) + "pumpwin_point 0.3 1e-5\n"
    with pytest.raises(SpiceError, match="values"):
        pw.parse(text)


def test_never_matching_is_an_error():
    v, iup, idn = linear_case()
    with pytest.raises(SpiceError, match="never matches"):
        pw.parse(log_of(v, iup, 0.5 * idn))


def test_circuit_and_control_text():
    text = pw.circuit("ideal")
    assert text.count("cpump") == 2 * len(pw.CODES)
    assert "bias" not in text.replace("pump window", "")
    assert pw.circuit("bias").count(" bias") == 2 * len(pw.CODES)
    with pytest.raises(ValueError):
        pw.circuit("resistor")
    with pytest.raises(ValueError):
        pw.control(step=0.5)
    with pytest.raises(ValueError):
        pw.control(ramp=1e-9)


def pwl(line):
    """[(t, value)] of a PWL source line."""
    words = [float(w) for w in re.search(r"PWL\(([^)]*)\)", line)[1].split()]
    return list(zip(words[::2], words[1::2]))


def test_deck_is_a_transient_from_a_ramped_supply():
    text = pw.deck("/h/header.spice", "/n/cells.spice", iref="bias")
    lines = [line.strip() for line in text.split("\n")]
    # no DC point anywhere: no dc or op analysis, every run a transient from 0 V
    assert not [line for line in lines if re.match(r"(?i)\.?(dc|op)\b", line)]
    trans = [line for line in lines if line.startswith("tran ")]
    assert len(trans) == 1 and trans[0].endswith(" uic")
    tstep, tstop, tstart, tmax = (float(w) for w in trans[0].split()[1:5])
    # the supply rises from 0 to 1 x vdd by SUPPLY_RISE, in short segments (each corner a breakpoint)
    supply = pwl(next(line for line in lines if line.startswith("Vpw_r ")))
    assert supply[0] == (0.0, 0.0) and np.allclose(supply[-1], (pw.SUPPLY_RISE, 1.0), rtol=1e-6, atol=0)
    assert max(b[0] - a[0] for a, b in zip(supply, supply[1:])) <= 2e-9 * (1 + 1e-9)
    assert "Epw_vdd pw_vdd 0 pw_r 0 {vdd}" in lines
    # vctl (and the bias blocks' vctl input) held at 0 until START, then 0 to vdd over RAMP
    ramp = pwl(next(line for line in lines if line.startswith("Vpw_x ")))
    held = [(0.0, 0.0)] + [(t, 0.0) for t in pw.HOLD] + [(pw.START, 0.0), (pw.START + pw.RAMP, 1.0)]
    assert np.allclose(ramp, held, rtol=1e-6, atol=0)
    assert all(0 < t < pw.START for t in pw.HOLD)
    assert "Epw_s pw_s 0 pw_x 0 {vdd}" in lines and "Epw_b pw_bv 0 pw_x 0 {vdd}" in lines
    # the times validated at four corners, both solvers and with m lines (failure note pump-window-transient)
    assert (pw.SUPPLY_RISE, pw.SUPPLY_SEGMENTS, pw.START, pw.RAMP, pw.MOVE) == (50e-9, 100, 300e-9, 20e-6, 0.005)
    # saved from the ramp's start, one sample every step x vdd of it (0.005 here), to its end
    assert tstart == pytest.approx(pw.START)
    assert tstep == pytest.approx(pw.RAMP * 0.005)
    assert pw.START + pw.RAMP <= tstop < pw.START + pw.RAMP + tstep
    assert tmax == pytest.approx(pw.RAMP * pw.MOVE)
    assert "while pw_k <= 200" in lines
    # probes: the eight pumps' vctl currents, resampled on the ramp, printed with vctl
    link = next(line for line in lines if line.startswith("linearize "))
    for code in pw.CODES:
        for way in ("u", "d"):
            assert f"Vpw_{way}{code} pw_s pw_c{way}{code} 0" in lines
            assert f"i(Vpw_{way}{code})" in link.split()
    assert "v(pw_s)" in link.split()
    assert "let pw_u0 = -i(Vpw_u0)" in lines and "let pw_d3 = i(Vpw_d3)" in lines
    assert ".options method=trap" in lines  # cieda.modelfit.with_klu adds KLU to this very line
    assert text.index(".control") < text.index("tran ") < text.index(".endc") < text.index(".end\n", text.index(".endc"))


def test_a_second_ramp_rate_and_a_coarser_step():
    text = pw.deck("h", "n", iref="ideal", step=0.01, ramp=40e-6)
    tran = next(line for line in text.split("\n") if line.startswith("tran ")).split()
    tstep, tstop, tstart, tmax = (float(w) for w in tran[1:5])
    assert tstep == pytest.approx(40e-6 * 0.01) and tmax == pytest.approx(40e-6 * pw.MOVE)
    assert tstop == pytest.approx(pw.START + 40e-6 * 1.005)
    assert "while pw_k <= 100" in text
    assert f"{pw.START:.6g} 0 {pw.START + 40e-6:.6g} 1)" in text


def test_a_transient_that_stopped_is_an_error():
    # ngspice reads a vector past its end as 0: a ramp cut short repeats vctl = 0
    v, iup, idn = linear_case()
    v = v.copy()
    v[100:] = 0.0
    with pytest.raises(SpiceError, match="does not rise"):
        pw.parse(log_of(v, iup, idn))


def test_garbled_point_is_an_error():
    v, iup, idn = linear_case()
    with pytest.raises(SpiceError, match="unreadable"):
        pw.parse(log_of(v, iup, idn) + "pumpwin_point 0.3 nan? 1e-5\n")
