"""cieda.loopbench's pure parts: the loop gain read from a decay, the cycle count, the preset."""

import numpy as np
import pytest

from cieda import loopbench
from cieda.spice import SpiceError


def test_loop_gain_of_a_first_order_decay():
    # 25 ps decaying by G = 0.2 a cycle, to well under the 2 ps the fit stops at
    errors = 25e-12 * (1 - 0.2) ** np.arange(30)
    assert loopbench.loop_gain(errors) == pytest.approx(0.2, rel=1e-9)


def test_loop_gain_ignores_the_sign_and_the_settled_tail():
    errors = -30e-12 * (1 - 0.1) ** np.arange(40)
    errors[25:] = -0.5e-12  # settled: under 2 ps, left out of the fit
    assert loopbench.loop_gain(errors) == pytest.approx(0.1, rel=1e-9)


def test_loop_gain_needs_four_cycles_over_2_ps():
    with pytest.raises(SpiceError):
        loopbench.loop_gain(np.array([3e-12, 2.5e-12, 1e-12, 0.5e-12]))


def test_cycles_grow_as_the_gain_falls_and_stop_at_the_cap():
    gains = [0.26, 0.2, 0.15, 0.1, 0.03]
    cycles = [loopbench.cycles_for(g) for g in gains]
    assert cycles == sorted(cycles)
    assert cycles[-1] == loopbench.MAX_CYCLES
    assert min(cycles) >= loopbench.ARM_CYCLES + loopbench.LOCK_CYCLES + 4


def test_cycles_cover_settling_to_half_the_limit_at_mid_window():
    gain = 0.2
    cycles = loopbench.cycles_for(gain)
    mid_window = cycles - loopbench.WINDOW // 2 - loopbench.ARM_CYCLES  # cycles after arm
    assert loopbench.PRESET_ERROR * (1 - gain) ** mid_window <= loopbench.SETTLE_LIMIT / 2


def test_loop_gain_reads_the_decay_toward_the_settled_error():
    errors = 20e-12 * (1 - 0.25) ** np.arange(40) + 1.5e-12   # settles at a static error of 1.5 ps
    assert loopbench.loop_gain(errors, 1.5e-12) == pytest.approx(0.25, rel=1e-9)
    assert loopbench.loop_gain(errors) < 0.25                  # read toward 0 it comes out low


class _Params:
    """The parts of a ModelParams that the preset reads."""
    def __init__(self, lock, span):
        self.lock = lock
        self.line = type("L", (), {"points": {1: (np.array(span), np.array([2e-10, 1e-10]))}})()


def test_preset_moves_the_full_line_to_the_preset_error():
    period = 1 / loopbench.FREF
    lock = {"band": 1, "vctl": 0.37, "kline": -2.8e-9, "d8_line": period + 1e-12}
    band, vctl0, kline, v_lock = loopbench.preset(_Params(lock, [0.19, 0.57]))
    assert (band, kline, v_lock) == (1, -2.8e-9, 0.37)
    # 8d at vctl0 by the line's slope: T + PRESET_ERROR
    assert lock["d8_line"] + kline * (vctl0 - 0.37) == pytest.approx(period + loopbench.PRESET_ERROR, rel=1e-12)


def test_preset_outside_the_window_fails():
    lock = {"band": 1, "vctl": 0.195, "kline": -2.8e-9, "d8_line": 1 / loopbench.FREF}   # vctl0 0.187 V
    with pytest.raises(SpiceError):
        loopbench.preset(_Params(lock, [0.19, 0.57]))


# ---- the specification's two runs ----

def test_zero_charge_offset_is_where_the_cycle_change_crosses_zero():
    e = np.array([6.0, 4.1, 2.9, 1.5, 0.2, -0.9]) * 1e-12
    dv = 25.0 * (e - (-1.7e-12))          # 25 V/s of error: zero net charge 1.7 ps early
    offset, slope, residual = loopbench.zero_charge_offset(e, dv)
    assert offset == pytest.approx(-1.7e-12, rel=1e-9)
    assert slope == pytest.approx(25.0, rel=1e-9) and residual < 1e-15


def test_zero_charge_offset_needs_a_span_of_errors():
    e = np.array([1.0, 1.05, 1.1]) * 1e-12
    with pytest.raises(SpiceError):
        loopbench.zero_charge_offset(e, e * 25)
    with pytest.raises(SpiceError):
        loopbench.zero_charge_offset(e[:2], e[:2])


def test_cycle_changes_sample_half_a_period_either_side_of_each_pair():
    period = 1e-9
    t = np.linspace(0, 10e-9, 10001)
    v = 0.3 + 1e-3 * np.floor(t / period)          # a 1 mV step at each whole ns
    pairs = np.array([0.5e-9, 3.5e-9, 9.8e-9])     # the last one's after-sample falls past the end
    dv, inside = cycle_changes = loopbench.cycle_changes(t, v, pairs, period)
    assert list(inside) == [True, True, False]
    assert dv == pytest.approx([1e-3, 1e-3], rel=1e-6)


def test_vctl_for_moves_the_line_by_the_error():
    lock = {"vctl": 0.37, "kline": -2.8e-9, "d8_line": 834e-12}
    v = loopbench.vctl_for(lock, 1 / 1.2e9, 4e-12)
    assert lock["d8_line"] + lock["kline"] * (v - 0.37) == pytest.approx(1 / 1.2e9 + 4e-12, rel=1e-12)


def test_single_run_cost_counts_cycles_before_and_after_arm_and_scales_with_the_period():
    pre, post = loopbench.CYCLE_CORE
    base = loopbench.single_run_core(50, 1.2e9) - loopbench.FIT_CORE
    assert base == pytest.approx(loopbench.ARM_CYCLES * pre + (50 - loopbench.ARM_CYCLES) * post)
    assert loopbench.single_run_core(50, 0.6e9) - loopbench.FIT_CORE == pytest.approx(2 * base)


def test_reference_from_the_environment(monkeypatch):
    monkeypatch.delenv("LOOP_FREF", raising=False)
    monkeypatch.delenv("LOOP_DUTY", raising=False)
    assert loopbench.reference_from_environment() == (1.2e9, 0.5)
    monkeypatch.setenv("LOOP_FREF", "0.9e9")
    monkeypatch.setenv("LOOP_DUTY", "0.45")
    assert loopbench.reference_from_environment() == (0.9e9, 0.45)
    for name, value in (("LOOP_FREF", "1.4e9"), ("LOOP_FREF", "fast"), ("LOOP_DUTY", "0.7")):
        monkeypatch.setenv(name, value)
        with pytest.raises(ValueError):
            loopbench.reference_from_environment()
        monkeypatch.setenv("LOOP_FREF", "0.9e9")
        monkeypatch.setenv("LOOP_DUTY", "0.45")


def test_release_comes_after_the_clamped_pairs_and_the_fill():
    """The clamps let go 0.9 of a period into the cycle after CLAMP_PAIRS pairs and ENABLE_TIME: 2.9 T
    at 1.2 GHz (2.42 ns, past the 2.4 ns fill) and at 600 MHz (the two clamped pairs)."""
    assert loopbench.release_time(1.2e9) == pytest.approx(2.9 / 1.2e9)
    assert loopbench.release_time(0.6e9) == pytest.approx(2.9 / 0.6e9)
    assert loopbench.release_time(1.2e9) >= loopbench.ENABLE_TIME

def test_the_frequency_step_moves_toward_the_middle_of_the_range():
    assert loopbench.step_direction(1.2e9) == 1.0     # a longer period: 1.194 GHz
    assert loopbench.step_direction(0.6e9) == -1.0    # a shorter one: 601.4 MHz
    assert loopbench.step_direction(0.7e9) == -1.0


def test_the_lock_window_is_the_longest_run_within_the_band():
    T = 1 / 0.6e9
    errors = np.array([2.0, 0.9, 0.4, -0.2, 1.5, 0.3, 0.1]) * 1e-12
    pairs = 1e-9 + T * np.arange(errors.size)
    (k1, k2), (t_from, t_to) = loopbench.lock_window(errors, pairs, 0.0, T)
    assert (k1, k2) == (1, 3)
    assert t_from == pytest.approx(pairs[1] - T) and t_to == pytest.approx(pairs[3])
    assert loopbench.lock_window(errors + 5e-12, pairs, 0.0, T) is None
    assert loopbench.lock_window(errors, pairs, 1.5e-12, T)[0] == (0, 1)  # offset 1.5 ps: 2.0 and 0.9 within 1 ps


def test_the_floating_nodes_are_the_off_legs_and_the_coarse_leg():
    """Code 0 leaves legs 1 and 2 off, code 1 leg 2, code 2 leg 1, code 3 none; the coarse leg is off in lock."""
    assert loopbench.floating_nodes(0) == ["xcp.dcs", "xcp.u1s", "xcp.d1s", "xcp.u2s", "xcp.d2s"]
    assert loopbench.floating_nodes(1) == ["xcp.dcs", "xcp.u2s", "xcp.d2s"]
    assert loopbench.floating_nodes(2) == ["xcp.dcs", "xcp.u1s", "xcp.d1s"]
    assert loopbench.floating_nodes(3) == ["xcp.dcs"]
