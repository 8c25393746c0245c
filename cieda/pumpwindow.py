"""The pump's control window: the vctl range where the transistor cpump's UP and DN currents match.

Definition (the architecture, cpump and vwin): at a held vctl, with UP steadily on (and DN off) the
pump sources Iup into vctl; with DN steadily on (and UP off) it sinks Idn. Their mismatch is

    m(vctl) = (Iup - Idn) / ((Iup + Idn) / 2)

and a code's window is the contiguous vctl range around its best match where |m| <= 10 %, its edges
interpolated between sweep points. The pump's window is the intersection of the four codes' windows
(Icp = (1 + code) x Iunit_pump, code 0..3), so it holds whichever code the logic picks.

The measurement is a DC sweep of vctl from 0 to vdd in the corner of the run that includes it: eight
cpump instances (each code, UP on and DN on), each with its own reference current, the bias block's
(`bias` subcircuit, its vctl input following the sweep) or, where the bias block does not exist yet,
an ideal sink of 10 uA / res_scale. vlo and dnc are held low.

Interface (stable; benches/line.py and benches/pump.py call it):

    deck(header, netlist, iref=None, step=0.005) -> str
        A whole ngspice deck (title, includes of header and netlist, the sub-deck, .control, .end).
        Run it with cieda.spice.run(text, folder, name) and give the log to parse().
    circuit(iref=None) -> str       the sub-deck's circuit lines only (every name starts with pw_)
    control(step=0.005) -> str      the lines for a .control block: the sweep and its printout
    parse(log) -> PumpWindow        the window from the log's `pumpwin_point` lines

    iref_source(iref=None) -> str   "bias" (the bias block's sink) or "ideal" (10 uA / res_scale);
                                    None picks "bias" once spice/bias.sp exists, else "ideal".
    The iref argument of deck() and circuit() takes the same values.

PumpWindow fields, SI units: lo, hi (V, the pump's window), mid (V, its middle), codes (per code
(lo, hi) windows), mismatch_mid (m at mid, worst code, signed share), icp_mid (per code, the mean of
Iup and Idn at mid, A), vctl, iup, idn (the sweep: vctl (n,), iup and idn (4, n)).
parse() raises SpiceError when the log holds no sweep, a current has the wrong sign, or any code
never matches within 10 %: a window that could not be measured never comes back as a number.
"""

import dataclasses
import re

import numpy as np

from cieda.spice import ROOT, SpiceError

LIMIT = 0.10  # |m| inside the window
CODES = (0, 1, 2, 3)
IUNIT_REF = 10e-6  # the ideal sink's current at tt, A (the bias block's before its Iunit followed vctl)


def iref_source(iref=None):
    """'bias' or 'ideal': the given choice checked, or by default 'bias' once spice/bias.sp exists."""
    if iref is None:
        return "bias" if (ROOT / "spice" / "bias.sp").exists() else "ideal"
    if iref not in ("bias", "ideal"):
        raise ValueError(f"iref must be 'bias' or 'ideal', not {iref!r}")
    return iref


def circuit(iref=None):
    """The sub-deck's circuit: a swept vctl and eight cpump instances, names prefixed pw_."""
    kind = iref_source(iref)
    lines = [
        "* pump window sub-deck (cieda.pumpwindow): UP on and DN on at each code, vctl swept 0..vdd",
        "Vpw_vdd pw_vdd 0 {vdd}",
        "Vpw_x pw_x 0 0",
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


def control(step=0.005):
    """Lines for a .control block: the DC sweep and one `pumpwin_point` line a sweep point."""
    if not 0.0005 <= step <= 0.02:
        raise ValueError(f"step {step} is outside 0.0005..0.02 V")
    names = ["pw_v"] + [f"pw_{way}{code}" for code in CODES for way in ("u", "d")]
    lines = [
        f"dc Vpw_x 0 1 {step:g}",
        "let pw_v = v(pw_s)",
        *[f"let pw_u{code} = -i(Vpw_u{code})" for code in CODES],
        *[f"let pw_d{code} = i(Vpw_d{code})" for code in CODES],
        "let pw_k = 0",
        "while pw_k < length(pw_v)",
        *[f"  let {name}_k = {name}[pw_k]" for name in names],
        '  echo "pumpwin_point ' + " ".join(f"$&{name}_k" for name in names) + '"',
        "  let pw_k = pw_k + 1",
        "end",
    ]
    return "\n".join(lines) + "\n"


def deck(header, netlist, iref=None, step=0.005):
    """A whole deck measuring the window at the corner of header; netlist holds cpump (and bias)."""
    return (
        "* cieda pump window: UP and DN currents of cpump over vctl\n"
        f'.include "{header}"\n'
        f'.include "{netlist}"\n'
        + circuit(iref)
        + ".options method=trap\n.control\n"
        + control(step)
        + ".endc\n.end\n"
    )


@dataclasses.dataclass
class PumpWindow:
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
    """The PumpWindow from a log holding the `pumpwin_point` lines of control()."""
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
        raise SpiceError(f"pump window: the log holds {len(rows)} sweep points; the sweep did not run")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise SpiceError("pump window: the sweep holds NaN or infinite values")
    v = data[:, 0]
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
