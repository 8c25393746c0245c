"""The random-jitter budget of the 4x clock, an estimate: device noise through simulated edge
sensitivities and the loop (the architecture, Budgets: random jitter).

What is estimated. Each circuit node on the path of a rising clk4x edge has an impulse sensitivity
Gamma(tau) (s/C: the shift of the edge per charge kicked into the node at time tau, measured by
small charge kicks in a transient) and an equivalent noise current i_n(tau) (the short-circuit
noise current of the devices that drive the node, from .noise at the cycle's bias point at tau),
fitted as a one-sided PSD S(tau, f) = Sw(tau) + Kf(tau) / f. Each edge then moves by

    white    sigma^2 = integral (Sw(tau) / 2) Gamma(tau)^2 dtau           (independent each edge)
    flicker  S_t(f)  = F / f,  F = (integral Gamma(tau) sqrt(Kf(tau)) dtau)^2   (one-sided, s^2/Hz)

and each node's share adds (the nodes' noise is taken as uncorrelated). The line's stages are
equal and independent; the loop runs once a reference cycle m:

    tap k of cycle m   phi_k[m] = x_in[m] + sum_{s<=k} n_s[m] + (k/8) (c[m] + b[m]) + beta_k[m]
    detector           e[m]     = phi_8[m] - phi_0[m+1]
    loop               c[m+1]   = c[m] - G e[m] + u[m]
    4x clock's rises   X_j[m]   = phi_{2j}[m] + o_j[m],  j = 0..3 (taps 0, 2, 4, 6)

with x_in the input dummy's jitter, n_s stage s's, beta_k tap k's buffer's, b the bias noise as
a change of 8d (pbias's noise through the stages), u the pump's noise charge a cycle as a change
of 8d (K_line q / C_F), o_j the output path's (combiner, XOR, buffer), c the loop's correction of
8d and G the loop gain a cycle. In z (z = exp(i 2 pi nu), nu in cycles a reference cycle) every
source w reaches X_j through H_j(z), and the 4x clock's edge sequence x[4m + j] = X_j[m] has the
phase-averaged spectrum (two-sided, per 4x sample, nu_out = nu / 4)

    S_x(nu_out) = (1/4) sum_w P_w(nu) |sum_j H_j(z) exp(-i 2 pi nu_out j)|^2

where P_w is the source's per-cycle two-sided PSD (white: sigma^2; a continuous process sampled
once a cycle through a window W: f_ref sum_k S_2(f_k) |W(f_k)|^2 over its aliases f_k). In Hz,
S_x(f) = S_x(nu_out) / f0 with f0 = 4 f_ref; the phase noise is L(f) = (2 pi f0)^2 S_x(f) (the
single-sideband convention, half the one-sided phase PSD), and the random jitter over [f1, f2] is

    rj = sqrt(2 integral_{f1}^{f2} L(f) df) / (2 pi f0)

Left out, stated where the figures appear: the reference (ideal), the detector's own flip-flops
(their edges are fast, and its reset overlap is counted as the pump's on-time), correlation between
nodes, the supply's noise, and the flicker of a node above 10 GHz.
"""

import numpy as np

K_BOLTZMANN = 1.380649e-23
ALIAS_FMAX = 10e9          # a sampled continuous source is summed over its aliases up to this (the .noise range)
TAPS = 8                   # stages from tap 0 to tap 8
EDGES = 4                  # the 4x clock's rises a reference cycle: taps 0, 2, 4, 6


class BudgetError(ValueError):
    """Input the budget cannot be computed from."""


def _arrays(*items, names=None):
    out = [np.asarray(x, float) for x in items]
    shape = out[0].shape
    for k, x in enumerate(out):
        if x.shape != shape:
            raise BudgetError(f"{names[k] if names else 'an input'} has shape {x.shape}, not {shape}")
        if not np.all(np.isfinite(x)):
            raise BudgetError(f"{names[k] if names else 'an input'} holds NaN or infinite values")
    return out


# ---------------------------------------------------------------- a node's noise and sensitivity

def fit_noise(freq, density, white_band=(1e8, 1e9), flicker_top=1e5):
    """(Sw, Kf) of a one-sided current-noise PSD S(f) = Sw + Kf / f (A^2/Hz, A^2) from .noise's
    density (A/sqrt(Hz)) over freq: Sw the median of S over white_band, Kf the median of
    (S - Sw) f at and below flicker_top (0 where S falls to its white part there)."""
    f, a = _arrays(freq, density, names=("freq", "density"))
    if f.size < 3 or np.any(f <= 0) or np.any(np.diff(f) <= 0):
        raise BudgetError("the noise table needs three or more increasing positive frequencies")
    if np.any(a < 0):
        raise BudgetError("a noise density is negative")
    s = a ** 2
    white = (f >= white_band[0]) & (f <= white_band[1])
    low = f <= flicker_top
    if not white.any() or not low.any():
        raise BudgetError(f"the noise table does not cover {white_band[0]:g}..{white_band[1]:g} Hz and "
                          f"{flicker_top:g} Hz or below")
    sw = float(np.median(s[white]))
    kf = float(max(0.0, np.median((s[low] - sw) * f[low])))
    return sw, kf


def isf_white_variance(tau, gamma, s_white):
    """sigma^2 (s^2) of an edge from one node: integral (Sw/2) Gamma^2 dtau, Sw one-sided (A^2/Hz),
    Gamma in s/C, over the kick times tau (s, increasing)."""
    t, g, s = _arrays(tau, gamma, s_white, names=("tau", "gamma", "s_white"))
    if t.size < 2 or np.any(np.diff(t) <= 0):
        raise BudgetError("the kick times must be two or more, increasing")
    if np.any(s < 0):
        raise BudgetError("a white noise PSD is negative")
    return float(np.trapezoid(s / 2 * g ** 2, t))


def isf_flicker_coefficient(tau, gamma, k_flicker):
    """F (s^2) of an edge's flicker from one node, S_t(f) = F / f one-sided: (integral Gamma
    sqrt(Kf) dtau)^2, Kf in A^2 (S_flicker = Kf / f)."""
    t, g, k = _arrays(tau, gamma, k_flicker, names=("tau", "gamma", "k_flicker"))
    if t.size < 2 or np.any(np.diff(t) <= 0):
        raise BudgetError("the kick times must be two or more, increasing")
    if np.any(k < 0):
        raise BudgetError("a flicker coefficient is negative")
    return float(np.trapezoid(g * np.sqrt(k), t)) ** 2


# ---------------------------------------------------------------- sources a cycle

def white_psd(nu, sigma2):
    """Per-cycle two-sided PSD of an independent white sequence of variance sigma2 (s^2)."""
    if sigma2 < 0:
        raise BudgetError("a variance is negative")
    return np.full(np.shape(nu), float(sigma2))


def sampled_psd(nu, f_ref, psd_one_sided, window=None, fmax=ALIAS_FMAX):
    """Per-cycle two-sided PSD of a continuous process sampled once a reference cycle through a
    window: f_ref sum_k S_2(f_k) |W(f_k)|^2 over f_k = |nu + k| f_ref up to fmax, S_2 = S_1 / 2.
    psd_one_sided(f) and window(f) are functions of f (Hz, arrays); window None is 1."""
    if f_ref <= 0:
        raise BudgetError("the reference frequency must be positive")
    nu = np.asarray(nu, float)
    kmax = int(np.ceil(fmax / f_ref)) + 1
    total = np.zeros_like(nu)
    for k in range(-kmax, kmax + 1):
        f = np.abs(nu + k) * f_ref
        ok = (f > 0) & (f <= fmax)
        if not ok.any():
            continue
        s = np.zeros_like(nu)
        s[ok] = np.asarray(psd_one_sided(f[ok]), float) / 2
        if window is not None:
            s[ok] *= np.abs(np.asarray(window(f[ok]))) ** 2
        if np.any(s < 0):
            raise BudgetError("a PSD is negative")
        total += s
    return f_ref * total


def flicker_psd(nu, f_ref, coefficient, fmax=ALIAS_FMAX):
    """Per-cycle two-sided PSD of an edge's flicker, S_t(f) = coefficient / f one-sided, sampled once
    a cycle (the edge reads the slow noise at its own time)."""
    if coefficient < 0:
        raise BudgetError("a flicker coefficient is negative")
    return sampled_psd(nu, f_ref, lambda f: coefficient / f, fmax=fmax)


def average_window(period):
    """|W| of a mean over one period: sinc(f T)."""
    return lambda f: np.sinc(np.asarray(f) * period)


def integral_window(duration):
    """|W| of an integral over duration (a current into a charge): duration sinc(f duration)."""
    return lambda f: duration * np.sinc(np.asarray(f) * duration)


# ---------------------------------------------------------------- the loop

class Injection:
    """Where a per-cycle source enters: direct[j] into the 4x clock's edge j (besides the loop's
    correction), a into tap 8's sum A (the detector's late input, besides c and b), phi0 into tap 0
    (the detector's early input, one cycle later), b into the bias term (as a change of 8d, which
    every tap k takes k/8 of: give it in direct as well), u into the loop's correction (pump)."""

    def __init__(self, direct=(0, 0, 0, 0), a=0.0, phi0=0.0, b=0.0, u=0.0):
        self.direct = np.asarray(direct, float)
        if self.direct.shape != (EDGES,):
            raise BudgetError(f"direct needs {EDGES} coefficients, one an edge")
        self.a, self.phi0, self.b, self.u = float(a), float(phi0), float(b), float(u)


def check_gain(g):
    if not 0 < g < 2:
        raise BudgetError(f"the loop gain a cycle G = {g} lies outside (0, 2), where the loop is stable")


def correction(z, g, inj):
    """c(z) per unit source: c (z - 1 + G) = -G (A + b - z phi0) + u."""
    check_gain(g)
    return (-g * (inj.a + inj.b - z * inj.phi0) + inj.u) / (z - 1 + g)


def transfers(nu, g, inj):
    """H_j(z) for j = 0..3 (rows) over nu: direct_j + (2j / 8) c(z)."""
    z = np.exp(2j * np.pi * np.asarray(nu, float))
    c = correction(z, g, inj)
    return np.array([inj.direct[j] + (2 * j / TAPS) * c for j in range(EDGES)])


def tap8_transfer(nu, g, inj):
    """The transfer to tap 8 (phi_8 = A + c + b): the line's high-pass check."""
    z = np.exp(2j * np.pi * np.asarray(nu, float))
    return inj.a + inj.b + correction(z, g, inj)


def edge_spectrum(nu_out, g, sources):
    """Per-source two-sided PSD (s^2 per 4x sample) of the 4x clock's edge sequence at nu_out
    (cycles a 4x period, 0..0.5): {name: array}. sources: {name: (psd_function(nu), Injection)},
    psd_function giving the per-cycle two-sided PSD at nu = 4 nu_out."""
    nu_out = np.asarray(nu_out, float)
    nu = EDGES * nu_out
    phase = np.exp(-2j * np.pi * np.outer(np.arange(EDGES), nu_out))
    out = {}
    for name, (psd, inj) in sources.items():
        h = transfers(nu, g, inj)
        p = np.asarray(psd(nu), float)
        if np.any(p < 0) or not np.all(np.isfinite(p)):
            raise BudgetError(f"source {name}: its PSD is negative or not finite")
        out[name] = p * np.abs(np.sum(h * phase, axis=0)) ** 2 / EDGES
    return out


def phase_noise(f, f_ref, g, sources):
    """L(f) in 1/Hz (10 log10 for dBc/Hz) of the 4x clock at offsets f (Hz, up to 2 f_ref), by
    source: {name: array}. L = (2 pi f0)^2 S_x(f), S_x(f) = S_x(nu_out) / f0, f0 = 4 f_ref."""
    f = np.asarray(f, float)
    f0 = EDGES * f_ref
    if np.any(f <= 0) or np.any(f > f0 / 2):
        raise BudgetError(f"offsets must lie in (0, {f0 / 2:g}] Hz")
    spectra = edge_spectrum(f / f0, g, sources)
    return {name: (2 * np.pi * f0) ** 2 * s / f0 for name, s in spectra.items()}


def rj_rms(f, ell, f_ref):
    """Random jitter (s rms) of L(f) over the offsets f: sqrt(2 integral L df) / (2 pi f0)."""
    f, ell = _arrays(f, ell, names=("f", "L"))
    if f.size < 2 or np.any(np.diff(f) <= 0):
        raise BudgetError("the offsets must be two or more, increasing")
    if np.any(ell < 0):
        raise BudgetError("a phase noise is negative")
    f0 = EDGES * f_ref
    return float(np.sqrt(2 * np.trapezoid(ell, f)) / (2 * np.pi * f0))


def offsets(f1, f2, points_per_decade=200):
    """A log grid of offsets from f1 to f2 (Hz), both ends included."""
    if not 0 < f1 < f2:
        raise BudgetError("the band needs 0 < f1 < f2")
    n = max(2, int(np.ceil(np.log10(f2 / f1) * points_per_decade)) + 1)
    return np.logspace(np.log10(f1), np.log10(f2), n)


# ---------------------------------------------------------------- the line's sources

def line_sources(stage, buffer, d_in=None, flicker_stage=0.0, flicker_buffer=0.0, f_ref=1.2e9):
    """The line's per-cycle sources, {name: (psd, Injection)}: eight stages (sigma^2 stage, F
    flicker_stage each), the input dummy (the same as a stage unless d_in = (sigma^2, F) is given),
    and the tap buffers of taps 0, 2, 4, 6 (the 4x clock's) and 8 (the detector's) (sigma^2
    buffer, F flicker_buffer each). Stage s adds to taps k >= s, so to A and to edges j with
    2j >= s; the input dummy to every tap of its cycle (A, every edge, and tap 0 of the next
    detector pair); buffer k to edge k/2 (k < 8), to tap 0 of the detector (k = 0) or A (k = 8)."""
    d_in = (stage, flicker_stage) if d_in is None else d_in

    def psd(sigma2, coefficient):
        return lambda nu: white_psd(nu, sigma2) + flicker_psd(nu, f_ref, coefficient)

    out = {}
    for s in range(1, TAPS + 1):
        direct = [1.0 if 2 * j >= s else 0.0 for j in range(EDGES)]
        out[f"stage{s}"] = (psd(stage, flicker_stage), Injection(direct=direct, a=1.0))
    out["d_in"] = (psd(*d_in), Injection(direct=[1.0] * EDGES, a=1.0, phi0=1.0))
    for k in (0, 2, 4, 6, 8):
        direct = [1.0 if 2 * j == k else 0.0 for j in range(EDGES)]
        out[f"tapbuf{k}"] = (psd(buffer, flicker_buffer),
                             Injection(direct=direct, a=1.0 if k == TAPS else 0.0, phi0=1.0 if k == 0 else 0.0))
    return out


def bias_injection():
    """The bias noise as a change b of 8d: tap k takes k/8 of it, and so does tap 8 (A)."""
    return Injection(direct=[2 * j / TAPS for j in range(EDGES)], b=1.0)


def pump_injection():
    """The pump's noise charge a cycle as a change u of 8d, through the loop's correction."""
    return Injection(u=1.0)


def output_injection(j=None):
    """The output path's noise on edge j, or on every edge at once (j None: a common source)."""
    direct = [1.0] * EDGES if j is None else [1.0 if k == j else 0.0 for k in range(EDGES)]
    return Injection(direct=direct)


def groups(per_source, names):
    """Sum per-source spectra into groups: names maps a group to a list of prefixes of source names;
    every source must fall in exactly one group."""
    out = {group: 0.0 for group in names}
    for name, value in per_source.items():
        hits = [group for group, prefixes in names.items() if any(name.startswith(p) for p in prefixes)]
        if len(hits) != 1:
            raise BudgetError(f"source {name} falls in {len(hits)} groups, not one")
        out[hits[0]] = out[hits[0]] + value
    return out
