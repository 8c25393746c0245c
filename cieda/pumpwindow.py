"""The pump's control window: the vctl range where the transistor cpump's UP and DN currents match within 10 %.

Measured in a transient, never at a DC point (the design review R32): eight cpump instances (each code, UP
on and DN on), each with its own bias block as iref, start from 0 V (`uic`) while the supply rises over
50 ns; from 300 ns vctl rises from 0 to vdd over 20 us, slow enough that its C dV/dt and the mirror gates'
lag move nothing (a 40 us ramp moved no code's edge by 0.1 mV nor Icp by 0.05 %). The currents are sampled
at the sweep's vctl points (step x vdd); a code's window is the range around its best match where
|Iup - Idn| / mean <= 10 %, and the pump's is the four codes' overlap.
"""

import dataclasses
import re

import numpy as np

from cieda.spice import ROOT, SpiceError

LIMIT = 0.10  # |m| inside the window
CODES = (0, 1, 2, 3)
IUNIT_REF = 10e-6  # the ideal sink's current at tt, A (the bias block's before its Iunit followed vctl)

# The transient (s). The supply rises in 0.5 ns segments: each PWL corner is a breakpoint, which keeps the
# step short while every node leaves 0 V (one 5 ns segment stopped at tt, "timestep too small" at
# 1.45 ns; 2 ns segments at tt and -40 C at 14.9 ns, on the DN enable NAND's stack node, whose lower
# device is off there: failure note pump-window-cold-stack). vctl rises from 0, not falls from vdd: held at vdd, an m = N pump stopped at ff_cold under KLU.
SUPPLY_RISE = 50e-9
SUPPLY_SEGMENTS = 100
START = 300e-9  # vctl leaves 0 V: at 100 ns the first sample still read UP 0.3 % high (tt)
RAMP = 20e-6  # vctl 0 to vdd: at 1 us the up ramp read Icp 0.9 % low, at 20 us 0.03 % (tt)
# Breakpoints while vctl is held at 0, each restarting the step: at ss and -40 C the run stopped at
# 76 ns with "timestep too small" at any largest step, trap or KLU alike, and ran through with these
# (window within 0.04 mV of gear's and of the DC sweep's; failure note pump-window-transient)
HOLD = (60e-9, 80e-9, 100e-9, 150e-9, 200e-9)
MOVE = 0.005  # vctl's largest move a time step, share of vdd (100 ns at 20 us): a 200 ns step took 1.7 to
# 3 times the core time with the pump's devices as m lines


def iref_source(iref=None):
    """'bias' or 'ideal': the given choice checked, or by default 'bias' once spice/bias.sp exists."""
    if iref is None:
        return "bias" if (ROOT / "spice" / "bias.sp").exists() else "ideal"
    if iref not in ("bias", "ideal"):
        raise ValueError(f"iref must be 'bias' or 'ideal', not {iref!r}")
    return iref


def circuit(iref=None, ramp=RAMP):
    """The sub-deck's circuit, names prefixed pw_: the ramped supply and vctl, and eight cpump
    instances with their references ('bias' or 'ideal', as iref_source)."""
    kind = iref_source(iref)
    rise = " ".join(f"{SUPPLY_RISE * k / SUPPLY_SEGMENTS:.6g} {k / SUPPLY_SEGMENTS:.6g}" for k in range(SUPPLY_SEGMENTS + 1))
    lines = [
        "* pump window sub-deck (cieda.pumpwindow): UP on and DN on at each code, vctl ramped 0..vdd from a ramped supply",
        f"Vpw_r pw_r 0 PWL({rise})",
        "Epw_vdd pw_vdd 0 pw_r 0 {vdd}",
        f"Vpw_x pw_x 0 PWL(0 0 {' '.join(f'{t:.6g} 0' for t in HOLD)} {START:.6g} 0 {START + ramp:.6g} 1)",
        "Epw_s pw_s 0 pw_x 0 {vdd}",
        "Epw_b pw_bv 0 pw_x 0 {vdd}",
    ]
    for code in CODES:
        i1 = "pw_vdd" if code & 2 else "0"
        i0 = "pw_vdd" if code & 1 else "0"
        for way in ("u", "d"):
            up, upb, dn, dnb = ("pw_vdd", "0", "0", "pw_vdd") if way == "u" else ("0", "pw_vdd", "pw_vdd", "0")
            tag = f"{way}{code}"
            lines.append(f"Vpw_{tag} pw_s pw_c{tag} 0")
            lines.append(f"xpw_cp{tag} {up} {upb} {dn} {dnb} 0 {i1} {i0} pw_ir{tag} 0 pw_c{tag} pw_vdd 0 cpump")
            if kind == "bias":
                lines.append(f"xpw_b{tag} pw_bv pw_pb{tag} pw_ir{tag} pw_vdd 0 bias")
            else:
                lines.append(f"Ipw_{tag} pw_ir{tag} 0 {{{IUNIT_REF:g}/res_scale}}")
    return "\n".join(lines) + "\n"


def control(step=0.005, ramp=RAMP):
    """Lines for a .control block: the transient from t = 0 (`uic`), its waveforms resampled every
    step x vdd of the vctl ramp, and one `pumpwin_point` line a sample, vctl rising."""
    if not 0.0005 <= step <= 0.02:
        raise ValueError(f"step {step} is outside 0.0005..0.02 V")
    if not 1e-6 <= ramp <= 1e-3:
        raise ValueError(f"ramp {ramp} is outside 1 us..1 ms")
    points = round(1 / step)
    names = ["pw_v"] + [f"pw_{way}{code}" for code in CODES for way in ("u", "d")]
    lines = [
        # saved from START, so linearize's grid starts where vctl leaves 0; a half step past the ramp's end
        f"tran {ramp * step:.6g} {START + ramp * (1 + step / 2):.6g} {START:.6g} {ramp * min(step, MOVE):.6g} uic",
        "linearize v(pw_s) " + " ".join(f"i(Vpw_{way}{code})" for code in CODES for way in ("u", "d")),
        "let pw_v = v(pw_s)",
        *[f"let pw_u{code} = -i(Vpw_u{code})" for code in CODES],
        *[f"let pw_d{code} = i(Vpw_d{code})" for code in CODES],
        "let pw_k = 0",
        f"while pw_k <= {points}",
        *[f"  let {name}_k = {name}[pw_k]" for name in names],
        '  echo "pumpwin_point ' + " ".join(f"$&{name}_k" for name in names) + '"',
        "  let pw_k = pw_k + 1",
        "end",
    ]
    return "\n".join(lines) + "\n"


def deck(header, netlist, iref=None, step=0.005, ramp=RAMP):
    """A whole deck measuring the window at the corner of header (title, includes, the sub-deck,
    .control, .end); netlist holds cpump (and bias). Run it with cieda.spice.run and give the log to
    parse(). ramp is for the check at a second rate."""
    return (
        "* cieda pump window: UP and DN currents of cpump over a slow vctl ramp\n"
        f'.include "{header}"\n'
        f'.include "{netlist}"\n'
        + circuit(iref, ramp)
        + ".options method=trap\n.control\n"
        + control(step, ramp)
        + ".endc\n.end\n"
    )


@dataclasses.dataclass
class PumpWindow:
    """SI units: lo, hi (V, the pump's window), mid (V, its middle), codes (per code (lo, hi) windows),
    mismatch_mid ((Iup - Idn) / mean at mid, worst code, signed share), icp_mid (per code, the mean of
    Iup and Idn at mid, A), vctl, iup, idn (the samples: vctl (n,), iup and idn (4, n))."""

    lo: float
    hi: float
    mid: float
    codes: dict
    mismatch_mid: float
    icp_mid: dict
    vctl: np.ndarray
    iup: np.ndarray
    idn: np.ndarray


def _edge(v, m, k_in, k_out):
    """vctl where |m| crosses LIMIT between sweep points k_in (inside) and k_out (outside)."""
    a, b = abs(m[k_in]), abs(m[k_out])
    if b == a:
        return v[k_in]
    return v[k_in] + (LIMIT - a) / (b - a) * (v[k_out] - v[k_in])


def _code_window(v, iup, idn, code):
    mean = (iup + idn) / 2
    if np.any(mean <= 0):
        raise SpiceError(f"pump window: code {code} has no current at some vctl (UP and DN both stop)")
    m = (iup - idn) / mean
    best = int(np.argmin(np.abs(m)))
    if abs(m[best]) > LIMIT:
        raise SpiceError(f"pump window: code {code} never matches UP and DN within {LIMIT:.0%} (best {m[best]:+.1%} at {v[best]:.3f} V)")
    lo = hi = best
    while lo > 0 and abs(m[lo - 1]) <= LIMIT:
        lo -= 1
    while hi < len(v) - 1 and abs(m[hi + 1]) <= LIMIT:
        hi += 1
    low = v[lo] if lo == 0 else _edge(v, m, lo, lo - 1)
    high = v[hi] if hi == len(v) - 1 else _edge(v, m, hi, hi + 1)
    if iup[best] <= 0 or idn[best] <= 0:
        raise SpiceError(f"pump window: code {code} has UP {iup[best]:.3g} A, DN {idn[best]:.3g} A at its best match: a current has the wrong sign")
    return low, high, m


def parse(log):
    """The PumpWindow from a log holding the `pumpwin_point` lines of control(). Raises SpiceError
    when the log holds no ramp, vctl does not rise from sample to sample (a transient that stopped),
    a current has the wrong sign, or a code never matches within 10 %."""
    rows = []
    for line in re.findall(r"(?m)^pumpwin_point\s+(.*)$", log):
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            raise SpiceError(f"pump window: unreadable line 'pumpwin_point {line}'") from None
        if len(values) != 1 + 2 * len(CODES):
            raise SpiceError(f"pump window: 'pumpwin_point {line}' has {len(values)} values, not {1 + 2 * len(CODES)}")
        rows.append(values)
    if len(rows) < 10:
        raise SpiceError(f"pump window: the log holds {len(rows)} samples; the ramp did not run")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise SpiceError("pump window: the samples hold NaN or infinite values")
    v = data[:, 0]
    if np.any(np.diff(v) <= 0):
        raise SpiceError("pump window: vctl does not rise from sample to sample: the transient did not run through")
    iup = data[:, 1::2].T
    idn = data[:, 2::2].T
    codes, ms = {}, {}
    for code in CODES:
        low, high, ms[code] = _code_window(v, iup[code], idn[code], code)
        codes[code] = (float(low), float(high))
    lo = float(max(window[0] for window in codes.values()))
    hi = float(min(window[1] for window in codes.values()))
    if hi <= lo:
        raise SpiceError(f"pump window: the codes' windows do not overlap ({codes})")
    mid = (lo + hi) / 2
    worst = max((float(np.interp(mid, v, ms[code])) for code in CODES), key=abs)
    icp = {code: float(np.interp(mid, v, (iup[code] + idn[code]) / 2)) for code in CODES}
    return PumpWindow(lo, hi, mid, codes, worst, icp, v, iup, idn)
