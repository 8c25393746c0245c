"""Tests of cieda.measure on waveforms whose answers are known by construction (tests/cases/)."""

import filecmp

import numpy as np
import pytest

from cieda import measure as m
from cieda.spice import read_wrdata

FS = 1e-16  # s: the cases are written to 9 digits, about 1e-17 s at these times


def ramp_clock(rises, falls, t_end, vdd=0.7, ramp=20e-12, step=7e-12):
    """A piecewise-linear clock sampled on its corners plus a uniform grid (for inline cases)."""
    pts = [(0.0, 0.0)]
    for t, up in sorted([(r, 1) for r in rises] + [(f, 0) for f in falls]):
        pts += [(t - ramp / 2, 0.0 if up else vdd), (t + ramp / 2, vdd if up else 0.0)]
    pts.append((t_end, pts[-1][1]))
    ct, cv = (np.array(x) for x in zip(*pts))
    t = np.union1d(ct, np.arange(0.0, t_end, step))
    return t, np.interp(t, ct, cv)


# ---- the case files ----

def test_cases_are_current(cases, case_dir, tmp_path):
    """The committed cases are exactly what make_cases.py writes now."""
    cases.write(tmp_path)
    written = sorted(p.name for p in tmp_path.iterdir())
    assert written == ["c2iq.txt", "clk4x_dj.txt", "clk_glitch.txt", "meas.log", "supply.txt", "taps.txt", "tuning.csv"]
    for name in written:
        assert filecmp.cmp(tmp_path / name, case_dir / name, shallow=False), f"{name} differs: rerun make_cases.py"
        assert (case_dir / name).read_text().startswith("# written by tests/cases/make_cases.py")
        assert (case_dir / name).stat().st_size < 32_000


def test_generator_rejects_a_missing_folder(cases, tmp_path):
    with pytest.raises(SystemExit):
        cases.write(tmp_path / "absent")


# ---- crossings ----

def test_crossings_exact_on_a_sampled_clock():
    rises = np.array([0.3e-9, 1.3e-9, 2.3e-9])
    falls = np.array([0.8e-9, 1.75e-9, 2.9e-9])
    t, v = ramp_clock(rises, falls, 3.2e-9)
    np.testing.assert_allclose(m.crossings(t, v, 0.35), rises, rtol=0, atol=FS)
    np.testing.assert_allclose(m.crossings(t, v, 0.35, "fall"), falls, rtol=0, atol=FS)
    np.testing.assert_allclose(m.crossings(t, v, 0.35, "both"), np.sort(np.r_[rises, falls]), rtol=0, atol=FS)


def test_crossings_off_centre_level_interpolates():
    t = np.array([0.0, 1e-9, 2e-9, 3e-9])
    v = np.array([0.0, 0.0, 0.7, 0.7])
    # 0.21 V is 30 % of the way up the one ramp from 1 ns to 2 ns.
    np.testing.assert_allclose(m.crossings(t, v, 0.21), [1.3e-9], rtol=0, atol=FS)


def test_crossings_of_the_dj_case(cases, case_dir):
    w = read_wrdata(case_dir / "clk4x_dj.txt", ["v"])
    rises, falls = cases.dj_edges()
    np.testing.assert_allclose(m.crossings(w["time"], w["v"], cases.VDD / 2), rises, rtol=0, atol=FS)
    np.testing.assert_allclose(m.crossings(w["time"], w["v"], cases.VDD / 2, "fall"), falls, rtol=0, atol=FS)


def test_glitches_inside_the_hysteresis_band_are_not_edges(cases, case_dir):
    w = read_wrdata(case_dir / "clk_glitch.txt", ["v"])
    _, _, rises, falls = cases.glitch_corners()
    found = m.crossings(w["time"], w["v"], cases.VDD / 2)
    np.testing.assert_allclose(found, rises, rtol=0, atol=FS)
    # The chattering rise counts from its last crossing of the level.
    assert found[2] == pytest.approx(cases.GL_CHATTER_RISE, abs=FS)
    np.testing.assert_allclose(m.crossings(w["time"], w["v"], cases.VDD / 2, "fall"), falls, rtol=0, atol=FS)


def test_without_hysteresis_every_glitch_counts(cases, case_dir):
    w = read_wrdata(case_dir / "clk_glitch.txt", ["v"])
    # The runt and the chatter add a rise and a fall each, the dip a fall and a rise.
    assert m.crossings(w["time"], w["v"], cases.VDD / 2, "rise", hysteresis=0).size == 7
    assert m.crossings(w["time"], w["v"], cases.VDD / 2, "fall", hysteresis=0).size == 7
    # A band of 45 mV lets the runt (0.40 V) and the dip (0.30 V) through, not the chatter (0.39, 0.31 V).
    assert m.crossings(w["time"], w["v"], cases.VDD / 2, "rise", hysteresis=0.045).size == 6


def test_an_edge_under_way_at_the_start_is_not_counted():
    t = np.linspace(0.0, 1e-9, 11)
    v = np.interp(t, [0.0, 0.1e-9, 0.5e-9, 0.6e-9, 1e-9], [0.35, 0.7, 0.7, 0.0, 0.0])
    assert m.crossings(t, v, 0.35).size == 0
    np.testing.assert_allclose(m.crossings(t, v, 0.35, "fall"), [0.55e-9], rtol=0, atol=FS)


def test_a_sample_on_the_level_gives_that_time():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 0.0, 0.35, 0.7, 0.7])
    np.testing.assert_allclose(m.crossings(t, v, 0.35), [2.0])


def test_a_flat_waveform_has_no_crossings():
    assert m.crossings([0.0, 1.0, 2.0], [0.7, 0.7, 0.7], 0.35).size == 0


@pytest.mark.parametrize("t, v, kwargs, words", [
    ([0.0, 1.0, 2.0], [0.0, 1.0], {}, "equal"),
    ([0.0, 1.0, 2.0], [0.0, np.nan, 1.0], {}, "NaN"),
    ([0.0, 2.0, 1.0], [0.0, 1.0, 0.0], {}, "decrease"),
    ([0.0], [0.0], {}, "at least 2"),
    ([0.0, 1.0], [0.0, 1.0], {"edge": "up"}, "edge"),
    ([0.0, 1.0], [0.0, 1.0], {"hysteresis": -0.1}, "hysteresis"),
    ([0.0, 1.0], [0.0, 1.0], {"level": np.nan}, "level"),
])
def test_crossings_rejects_bad_input(t, v, kwargs, words):
    args = {"level": 0.5, **kwargs}
    with pytest.raises(ValueError, match=words):
        m.crossings(t, v, **args)


# ---- window, periods, frequency ----

def test_within_keeps_the_window_and_rejects_too_few():
    edges = np.arange(10) * 1e-9
    np.testing.assert_array_equal(m.within(edges, 2e-9, 5e-9), edges[2:6])
    with pytest.raises(ValueError, match="1 edges"):
        m.within(edges, 2.5e-9, 3.5e-9)
    with pytest.raises(ValueError, match="empty"):
        m.within(edges, 5e-9, 5e-9)


def test_periods_and_fout_exact(cases, case_dir):
    rises, _ = cases.dj_edges()
    np.testing.assert_allclose(m.periods(rises), np.tile(cases.DJ_PERIODS, cases.DJ_REPEATS), rtol=0, atol=FS)
    w = read_wrdata(case_dir / "clk4x_dj.txt", ["v"])
    found = m.crossings(w["time"], w["v"], cases.VDD / 2)
    # Whole repeats of the pattern span whole reference periods: 4 output periods a reference period.
    assert m.fout(found) == pytest.approx(4 / cases.T_REF, rel=1e-8)
    assert m.fout(found, found[4], found[12]) == pytest.approx(4 / cases.T_REF, rel=1e-8)
    # Three periods of T/4 + e/4 alone.
    assert m.fout(found, found[0], found[3] + 1e-12) == pytest.approx(1 / cases.DJ_PERIODS[0], rel=1e-8)


@pytest.mark.parametrize("edges, words", [
    ([1e-9], "at least 2"),
    ([1e-9, 1e-9, 2e-9], "strictly increasing"),
    ([1e-9, np.nan], "NaN"),
    ([[1e-9, 2e-9]], "one-dimensional"),
])
def test_periods_reject_bad_edges(edges, words):
    with pytest.raises(ValueError, match=words):
        m.periods(edges)


def test_fout_rejects_a_window_with_too_few_edges():
    edges = np.arange(5) * 1e-9
    with pytest.raises(ValueError, match="at least 2"):
        m.fout(edges, 1.5e-9, 2.5e-9)
    with pytest.raises(ValueError, match="empty"):
        m.fout(edges, 3e-9, 1e-9)


# ---- deterministic period jitter ----

def test_dj_of_the_r2_pattern_from_the_waveform(cases, case_dir):
    """The design review, R2: periods T/4 + e/4 (three) and T/4 - 3e/4 give DJ pp = e."""
    w = read_wrdata(case_dir / "clk4x_dj.txt", ["v"])
    found = m.crossings(w["time"], w["v"], cases.VDD / 2)
    assert m.period_jitter_pp(found) == pytest.approx(cases.DJ_E, abs=FS)


@pytest.mark.parametrize("e", [-6e-12, 0.5e-12, 2.5e-12, 10e-12])
def test_dj_of_the_r2_pattern_is_e_whole(e):
    T = 1 / 1.2e9
    p = np.tile([T / 4 + e / 4] * 3 + [T / 4 - 3 * e / 4], 3)
    edges = np.concatenate([[0.0], np.cumsum(p)])
    assert m.period_jitter_pp(edges) == pytest.approx(abs(e), abs=1e-18)


def test_dj_of_an_even_clock_is_zero_and_needs_two_periods():
    assert m.period_jitter_pp([0.0, 1e-9, 2e-9, 3e-9]) == pytest.approx(0.0, abs=1e-21)
    with pytest.raises(ValueError, match="at least 3"):
        m.period_jitter_pp([0.0, 1e-9])


# ---- duty ----

def test_duty_over_whole_repeats(cases, case_dir):
    w = read_wrdata(case_dir / "clk4x_dj.txt", ["v"])
    rises = m.crossings(w["time"], w["v"], cases.VDD / 2)
    falls = m.crossings(w["time"], w["v"], cases.VDD / 2, "fall")
    # Per repeat: high times sum to T/2 + 2 ps over periods summing to T.
    assert m.duty(rises, falls) == pytest.approx(0.5 + 2e-12 / cases.T_REF, abs=1e-9)


def test_duty_over_part_of_a_repeat(cases):
    rises, falls = cases.dj_edges()
    high = np.tile(cases.DJ_HIGH, cases.DJ_REPEATS)
    # Periods 1 and 2 only: mean high time over mean period.
    want = (high[1] + high[2]) / (rises[3] - rises[1])
    assert m.duty(rises, falls, rises[1], rises[3]) == pytest.approx(want, rel=1e-12)


def test_duty_of_an_even_square_wave():
    rises = 0.2e-9 + np.arange(5) * 1e-9
    t, v = ramp_clock(rises, rises[:-1] + 0.5e-9, 4.6e-9)
    r, f = m.crossings(t, v, 0.35), m.crossings(t, v, 0.35, "fall")
    assert m.duty(r, f) == pytest.approx(0.5, abs=1e-6)


def test_duty_rejects_a_period_without_one_fall():
    rises = [0.0, 1e-9, 2e-9, 3e-9]
    with pytest.raises(ValueError, match="holds 0 falls"):
        m.duty(rises, [0.5e-9, 2.5e-9])
    with pytest.raises(ValueError, match="holds 2 falls"):
        m.duty(rises, [0.5e-9, 1.3e-9, 1.6e-9, 2.5e-9])
    with pytest.raises(ValueError, match="at least 2"):
        m.duty(rises, [0.5e-9, 1.5e-9, 2.5e-9], 0.5e-9, 1.5e-9)


# ---- static phase error and settling ----

def test_phase_errors_of_the_settling_case(cases, case_dir):
    w = read_wrdata(case_dir / "taps.txt", ["tap0", "tap8"])
    tap0 = m.crossings(w["time"], w["tap0"], cases.VDD / 2)
    tap8 = m.crossings(w["time"], w["tap8"], cases.VDD / 2)
    want0, want8 = cases.tap_edges()
    np.testing.assert_allclose(tap0, want0, rtol=0, atol=FS)
    np.testing.assert_allclose(tap8, want8, rtol=0, atol=FS)
    np.testing.assert_allclose(m.phase_errors(tap0, tap8, cases.T_REF), cases.TAP_ERRORS, rtol=0, atol=2 * FS)
    last4 = (tap8[-4] - 1e-12, tap8[-1] + 1e-12)
    assert m.static_phase_error(tap0, tap8, cases.T_REF, *last4) == pytest.approx(np.mean(cases.TAP_ERRORS[-4:]), abs=2 * FS)


@pytest.mark.parametrize("e", [-30e-12, -2e-12, 0.0, 4e-12, 300e-12])
def test_static_phase_error_sign_and_size(e):
    T = 1 / 1.2e9
    tap0 = np.arange(10) * T
    tap8 = tap0[1:] + e
    assert m.static_phase_error(tap0, tap8, T) == pytest.approx(e, abs=1e-20)


def test_static_phase_error_rejects_a_line_far_from_lock():
    T = 1 / 1.2e9
    tap0 = np.arange(10) * T
    with pytest.raises(ValueError, match="not near lock"):
        m.static_phase_error(tap0, tap0[1:] + 0.6 * T, T)
    with pytest.raises(ValueError, match="not near lock"):
        m.static_phase_error(tap0, np.array([1.0, 1.1]) * T, T)
    with pytest.raises(ValueError, match="tap8_rises: 0 edges"):
        m.static_phase_error(tap0, tap0[1:], T, 20 * T, 30 * T)
    with pytest.raises(ValueError, match="period"):
        m.static_phase_error(tap0, tap0[1:], 0.0)


def test_settled_reads_a_linear_drift_exactly():
    G = 0.1
    errors = 2e-12 + 0.1e-12 * np.arange(16)
    ok, drift, remaining = m.settled(errors, G)
    assert drift == pytest.approx(0.1e-12, rel=1e-9)
    assert remaining == pytest.approx(1e-12, rel=1e-9)
    assert not ok
    ok, drift, remaining = m.settled(errors[::-1], G, limit=1.5e-12)
    assert ok and drift == pytest.approx(-0.1e-12, rel=1e-9) and remaining == pytest.approx(1e-12, rel=1e-9)


def test_settled_tells_a_settling_loop_from_a_settled_one(cases):
    G, static = cases.TAP_G, cases.TAP_STATIC
    k = np.arange(60)
    errors = static + 18e-12 * (1 - G) ** k
    assert not m.settled(errors[4:20], G)[0]
    ok, _, remaining = m.settled(errors[44:60], G)
    assert ok and remaining < 0.01e-12
    assert m.settled(np.full(16, static), G)[:2] == (True, pytest.approx(0.0, abs=1e-24))


@pytest.mark.parametrize("errors, G, limit, words", [
    ([1e-12, 2e-12], 0.1, 0.5e-12, "at least 3"),
    ([1e-12, np.nan, 2e-12], 0.1, 0.5e-12, "NaN"),
    ([1e-12, 1e-12, 2e-12], 0.0, 0.5e-12, "loop gain"),
    ([1e-12, 1e-12, 2e-12], 2.0, 0.5e-12, "loop gain"),
    ([1e-12, 1e-12, 2e-12], 0.1, 0.0, "limit"),
])
def test_settled_rejects_bad_input(errors, G, limit, words):
    with pytest.raises(ValueError, match=words):
        m.settled(errors, G, limit)


# ---- quadrature ----

def test_quadrature_lag_of_the_case(cases, case_dir):
    w = read_wrdata(case_dir / "c2iq.txt", ["c2i", "c2q"])
    c2i = m.crossings(w["time"], w["c2i"], cases.VDD / 2)
    c2q = m.crossings(w["time"], w["c2q"], cases.VDD / 2)
    assert m.quadrature_lag(c2i, c2q) == pytest.approx(cases.IQ_LAG, abs=FS)
    # The wrong quadrature sign reads T/2 - lag = 3T/8 - 0.5 ps.
    assert m.quadrature_lag(c2q, c2i) == pytest.approx(cases.T_REF / 2 - cases.IQ_LAG, abs=FS)


def test_quadrature_lag_rejects_a_missing_c2q_edge():
    c2i = np.arange(5) * 1e-9
    with pytest.raises(ValueError, match="holds 0 c2q"):
        m.quadrature_lag(c2i, np.array([0.1, 1.1, 3.1]) * 1e-9)
    with pytest.raises(ValueError, match="holds 2 c2q"):
        m.quadrature_lag(c2i, np.array([0.1, 0.2, 1.1, 2.1, 3.1]) * 1e-9)
    with pytest.raises(ValueError, match="at least 2"):
        m.quadrature_lag(c2i[:1], [0.1e-9])


# ---- power ----

def test_power_over_whole_spike_periods(cases, case_dir):
    w = read_wrdata(case_dir / "supply.txt", ["i"])
    start = cases.SUP_FIRST + cases.SUP_PERIOD / 2          # between two spikes
    stop = start + 10 * cases.SUP_PERIOD
    want = 0.7 * cases.SUP_MEAN
    assert m.power(w["time"], -w["i"], 0.7, start, stop) == pytest.approx(want, rel=1e-7)
    # A supply voltage given as a waveform reads the same.
    assert m.power(w["time"], -w["i"], np.full(w["time"].size, 0.7), start, stop) == pytest.approx(want, rel=1e-7)
    # ngspice's sign of i(vdd) is caught.
    with pytest.raises(ValueError, match="not positive"):
        m.power(w["time"], w["i"], 0.7, start, stop)


def test_power_interpolates_the_window_ends():
    # i rises linearly from 0 to 1 A over 1 s: the mean over [0.25, 0.75] s is 0.5 A.
    assert m.power([0.0, 1.0], [0.0, 1.0], 2.0, 0.25, 0.75) == pytest.approx(1.0, rel=1e-12)
    assert m.power([0.0, 0.5, 1.0], [0.0, 1.0, 0.0], 1.0, 0.25, 0.75) == pytest.approx(0.75, rel=1e-12)


@pytest.mark.parametrize("t_from, t_to, words", [(0.5, 0.5, "empty"), (-0.1, 0.5, "not inside"), (0.5, 1.1, "not inside")])
def test_power_rejects_a_bad_window(t_from, t_to, words):
    with pytest.raises(ValueError, match=words):
        m.power([0.0, 1.0], [1.0, 1.0], 1.0, t_from, t_to)


def test_power_rejects_bad_waveforms():
    with pytest.raises(ValueError, match="equal"):
        m.power([0.0, 1.0, 2.0], [1.0, 1.0], 1.0, 0.0, 1.0)
    with pytest.raises(ValueError, match="vdd"):
        m.power([0.0, 1.0], [1.0, 1.0], [0.7], 0.0, 1.0)
    with pytest.raises(ValueError, match="NaN"):
        m.power([0.0, 1.0], [1.0, np.nan], 0.7, 0.0, 1.0)


# ---- step responses ----

def _decay(step, gain, n=40, offset=0.0):
    return step * (1 - gain) ** np.arange(n) + offset


def test_phase_step_error_known_answer():
    ref = _decay(20e-12, 0.2, offset=1e-12)
    test = ref.copy()
    test[3] += 2e-12                      # one cycle 2 ps off a 20 ps step: 10 %
    assert m.phase_step_error(ref, test, 8) == pytest.approx(0.1, rel=1e-3)
    assert m.phase_step_error(ref, ref, 8) == 0.0
    # a static offset of its own is left out, and so is the preset's size
    assert m.phase_step_error(ref, ref + 0.7e-12, 8) == pytest.approx(0.0, abs=1e-12)
    assert m.phase_step_error(ref, _decay(26e-12, 0.2, offset=-0.4e-12), 8) == pytest.approx(0.0, abs=1e-6)
    # the responses are compared over the cycles both cover, each settled over its own last cycles
    assert m.phase_step_error(ref, _decay(20e-12, 0.2, n=60, offset=1e-12), 8) == pytest.approx(0.0, abs=1e-6)


def test_phase_step_error_catches_a_factor_of_two_in_gain():
    ref, test = _decay(22e-12, 0.18), _decay(22e-12, 0.36)
    error = m.phase_step_error(ref, test, 8)
    k = np.arange(40)
    assert error == pytest.approx(np.max(np.abs(0.82 ** k - 0.64 ** k)), rel=1e-2)
    assert error > 0.2


def test_phase_step_error_catches_a_wrong_sign():
    """A loop of the wrong sign drives its error away: its response grows from 1."""
    ref = _decay(22e-12, 0.2)
    wrong = 22e-12 * 1.2 ** np.arange(40)
    assert m.phase_step_error(ref, wrong, settled=(0.0, 0.0)) == pytest.approx(np.max(1.2 ** np.arange(40) - 0.8 ** np.arange(40)))
    assert m.phase_step_error(ref, wrong, settled=(0.0, 0.0)) > 0.2


def test_phase_step_error_takes_a_step_either_way():
    """A frequency step that leaves tap 8 early decays as a late preset does: each over its own step."""
    ref = _decay(22e-12, 0.2, offset=0.5e-12)
    other = _decay(-4e-12, 0.2, offset=-1.2e-12)
    assert m.phase_step_error(ref, other, settled=(0.5e-12, -1.2e-12)) == pytest.approx(0.0, abs=1e-9)


def test_phase_step_error_rejects_missing_or_garbled_input():
    ref = _decay(22e-12, 0.2)
    for bad in ([], [1e-12], None, [np.nan] * 10, ["a"] * 10, np.ones((4, 4))):
        with pytest.raises((ValueError, TypeError)):
            m.phase_step_error(ref, bad, 4)
    with pytest.raises(ValueError):
        m.phase_step_error(ref, ref, 40)          # the tail leaves no step
    with pytest.raises(ValueError):
        m.phase_step_error(ref, ref, 0)
    with pytest.raises(ValueError):
        m.phase_step_error(np.ones(10), np.ones(10), 3)   # no step at all
