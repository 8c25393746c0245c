"""The random-jitter budget's equations (cieda.budget) on cases with known answers."""

import numpy as np
import pytest

from cieda import budget

F_REF = 1.2e9
F0 = 4 * F_REF


def test_white_per_edge_jitter_integrates_to_the_bands_share():
    sigma = 1e-12
    sources = {f"edge{j}": (lambda nu: budget.white_psd(nu, sigma ** 2), budget.output_injection(j)) for j in range(4)}
    f = budget.offsets(10e3, 600e6, 400)
    ell = sum(budget.phase_noise(f, F_REF, 0.1, sources).values())
    rj = budget.rj_rms(f, ell, F_REF)
    share = (600e6 - 10e3) / (F0 / 2)
    assert rj == pytest.approx(sigma * np.sqrt(share), rel=1e-3)


def test_common_white_jitter_on_every_edge_is_a_hold_of_four():
    sigma = 1e-12
    sources = {"common": (lambda nu: budget.white_psd(nu, sigma ** 2), budget.output_injection())}
    s = budget.edge_spectrum(np.array([1e-6, 0.25, 0.5]), 0.1, sources)["common"]
    assert s[0] == pytest.approx(4 * sigma ** 2, rel=1e-6)   # four equal samples: 4 sigma^2 at DC
    assert s[1] == pytest.approx(0.0, abs=1e-30)             # the hold's null at f0 / 4


def test_line_noise_is_high_passed_at_tap_8():
    g = 0.1
    inj = budget.Injection(a=1.0)
    nu = np.array([1e-6, 0.5])
    h = budget.tap8_transfer(nu, g, inj)
    z = np.exp(2j * np.pi * nu)
    assert np.allclose(h, (z - 1) / (z - 1 + g))
    assert abs(h[0]) < 1e-4
    assert abs(h[1]) == pytest.approx(2 / (2 - g))


def test_pump_noise_is_low_passed_with_dc_gain_one_over_g():
    g = 0.08
    h = budget.tap8_transfer(np.array([1e-7, 0.5]), g, budget.pump_injection())
    assert abs(h[0]) == pytest.approx(1 / g, rel=1e-4)
    assert abs(h[1]) == pytest.approx(1 / (2 - g))


def test_loop_takes_k_over_8_of_the_correction_to_each_edge():
    g = 0.2
    inj = budget.Injection(a=1.0)          # a stage ahead of tap 0's: in tap 8 only, slowly
    h = budget.transfers(np.array([1e-7]), g, inj)[:, 0]
    assert np.allclose(h, [0, -0.25, -0.5, -0.75], atol=1e-5)   # c = -1 at DC, edge j takes 2j/8


def test_isf_integral_on_a_rectangular_gamma():
    tau = np.linspace(0, 50e-12, 101)
    gamma = np.full_like(tau, 3e4)
    sw = np.full_like(tau, 2e-24)
    assert budget.isf_white_variance(tau, gamma, sw) == pytest.approx(1e-24 * 9e8 * 50e-12)
    kf = np.full_like(tau, 4e-18)
    assert budget.isf_flicker_coefficient(tau, gamma, kf) == pytest.approx((3e4 * 2e-9 * 50e-12) ** 2)


def test_isf_integral_on_a_triangle():
    tau = np.linspace(-10e-12, 10e-12, 2001)
    gamma = 1e4 * (1 - np.abs(tau) / 10e-12)
    sw = np.full_like(tau, 2.0)
    # integral of gamma^2 over a triangle of peak g and half-width w is 2 g^2 w / 3
    assert budget.isf_white_variance(tau, gamma, sw) == pytest.approx(2 * 1e8 * 10e-12 / 3, rel=1e-5)


def test_fit_noise_recovers_white_and_flicker():
    f = np.logspace(3, 10, 36)
    sw, fc = 2.5e-24, 4e5
    sw_fit, kf_fit = budget.fit_noise(f, np.sqrt(sw * (1 + fc / f)))
    assert sw_fit == pytest.approx(sw, rel=0.01)
    assert kf_fit == pytest.approx(sw * fc, rel=0.02)


def test_sampled_white_noise_folds_to_its_variance():
    # a white one-sided PSD S over 0..fmax, read once a cycle with no window: f_ref sum S/2 = S fmax
    # over the aliases, the variance S fmax of the band-limited process
    s1 = 1e-20
    nu = np.array([0.1, 0.3])
    p = budget.sampled_psd(nu, F_REF, lambda f: np.full_like(f, s1), fmax=10 * F_REF)
    assert np.allclose(p, s1 * 10 * F_REF, rtol=0.06)


def test_average_window_takes_out_the_high_band():
    w = budget.average_window(1 / F_REF)
    assert w(np.array([0.0]))[0] == pytest.approx(1.0)
    assert abs(w(np.array([F_REF]))[0]) < 1e-12


@pytest.mark.parametrize("g", [0.0, -0.1, 2.0])
def test_bad_loop_gain_raises(g):
    with pytest.raises(budget.BudgetError):
        budget.transfers(np.array([0.1]), g, budget.Injection(a=1.0))


def test_bad_input_raises():
    with pytest.raises(budget.BudgetError):
        budget.isf_white_variance([0, 1e-12], [1, 2, 3], [1, 1])
    with pytest.raises(budget.BudgetError):
        budget.isf_white_variance([0, 1e-12], [1, 2], [1, -1])
    with pytest.raises(budget.BudgetError):
        budget.isf_white_variance([1e-12, 0], [1, 2], [1, 1])
    with pytest.raises(budget.BudgetError):
        budget.fit_noise([1e3, 1e4], [1, 1])
    with pytest.raises(budget.BudgetError):
        budget.fit_noise(np.logspace(3, 10, 8), -np.ones(8))
    with pytest.raises(budget.BudgetError):
        budget.white_psd([0.1], -1.0)
    with pytest.raises(budget.BudgetError):
        budget.rj_rms([1e4, 1e5], [1.0, np.nan], F_REF)
    with pytest.raises(budget.BudgetError):
        budget.phase_noise(np.array([3e9]), F_REF, 0.1, {})
    with pytest.raises(budget.BudgetError):
        budget.Injection(direct=[1, 0])


def test_groups_need_one_group_a_source():
    spectra = {"stage1": np.ones(2), "stage2": np.ones(2), "pump": np.ones(2)}
    out = budget.groups(spectra, {"line": ["stage"], "pump": ["pump"]})
    assert np.allclose(out["line"], 2) and np.allclose(out["pump"], 1)
    with pytest.raises(budget.BudgetError):
        budget.groups(spectra, {"line": ["stage"]})


def write_run(folder, drop=None):
    """A budget bench run folder written from formulas: its log's figures and a phase-noise table."""
    from cieda import budgetrecord
    names = ["rj_rms_ps", "g_loop", "band", "icp", "vctl_v", "kline_ps_per_v", "kline_isf_ps_per_v"]
    names += [f"rj_{g}_ps" for g in budgetrecord.GROUPS] + [f"share_{g}_pct" for g in budgetrecord.GROUPS]
    lines = ["budget: a note"] + [f"{n} = {0.5 + k / 10:g}" for k, n in enumerate(names) if n != drop]
    (folder / "command.log").write_text("\n".join(lines) + "\n")
    f = budget.offsets(10e3, 600e6, 10)
    rows = ["# budget bench, corner ss", "f_hz," + ",".join(budgetrecord.GROUPS) + ",total"]
    rows += [f"{x:.6g}," + ",".join("-130" for _ in budgetrecord.GROUPS) + ",-123" for x in f]
    (folder / "noise.csv").write_text("\n".join(rows) + "\n")


def test_record_states_an_estimate_with_every_group(tmp_path):
    from cieda import budgetrecord
    run = tmp_path / "ss"
    run.mkdir()
    write_run(run)
    text = budgetrecord.record(run)
    assert "ESTIMATE" in text and "corner ss" in text and "ideal" in text
    for group in budgetrecord.GROUPS:
        assert f"| {group} |" in text
    assert "**rj = 0.500 ps rms (estimate)**" in text


def test_record_stops_on_a_missing_figure(tmp_path):
    from cieda import budgetrecord
    run = tmp_path / "ss"
    run.mkdir()
    write_run(run, drop="rj_pump_ps")
    with pytest.raises(ValueError, match="rj_pump_ps"):
        budgetrecord.record(run)
    assert budgetrecord.main([str(run), str(tmp_path / "out.md")]) == 1
    assert not (tmp_path / "out.md").exists()


def test_noise_plot_draws_a_png(tmp_path):
    from cieda import plots
    run = tmp_path / "ss"
    run.mkdir()
    write_run(run)
    (run / "header.spice").write_text("* ss\n.param vdd=0.665\n")
    plots.noise_plot(run, tmp_path / "pn.png")
    assert (tmp_path / "pn.png").stat().st_size > 1000
    (run / "noise.csv").write_text("f_hz,total\n1e4,x\n")
    with pytest.raises(ValueError):
        plots.noise_plot(run, tmp_path / "bad.png")
