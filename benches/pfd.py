"""Phase detector bench (signoff bench `pfd`): the pfd on ideal taps, at one corner.

Ideal taps, on purpose: PWL sources with 15 ps edges (0 to 100 %), 50 % duty, crossing vdd/2 at
the times written here, so that each cycle sets its phase error exactly. They are taps, not the
reference: the tap buffer is not in this deck, so the pfd's inputs see an ideal edge rather than a
tap buffer's. This bench stays a script where the coarse-lock and missing-edge detectors became
plain decks (benches/cdet.sp, benches/refdet.sp): its stimulus is a plan of cycles, each with its
own tap 8 error and en changes at chosen phases (a PWL written from the plan), and its dead zone
and gain are a search and a fit over the swept errors.

pfd (1.2 GHz, then 600 MHz): tap 0 and tap 4 from an ideal reference, tap 8 of cycle k at tap 0 of
cycle k+1 plus a chosen error per cycle; each output loaded by 4 fins of gate (the pump's switch).
  pfd_overlap_ps      width of the UP and DN pulses at zero error (the larger; limit 40 at ss)
  pfd_skew_ps         UP path delay (tap 0 rise to up rise / upb fall) less the DN path delay
  pfd_cross_ps        worst crossing mismatch of a complementary pair (up rise to upb fall)
  pfd_delay_ps        tap 0 rise to up rise
  pfd_swing           least swing reached by up, dn, upb, dnb within a zero-error pulse (of vdd)
  pfd_dead_zone_ps    least error, of those swept, from which every net UP-minus-DN width
                      has the error's sign
  pfd_gain            net UP-minus-DN width per unit error, fitted over the swept errors
  pfd_first_pair_ok   1 if the first pulses after each rise of en compare tap 8 of cycle k with
                      tap 0 of cycle k+1, whatever the phase at which en rose
  pfd_en_clear_ps     en fall to a held DN pulse falling (en low clears at once)
  pfd_power_uw        supply power at 1.2 GHz, zero error, en high
  pfd_overlap_600_ps, pfd_sign_600_ok   at 600 MHz: overlap, and the net width's sign at +/-2 ps

Exits non-zero when a simulation fails or the pfd never did what is measured (no pulses, ...).
"""

import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from cieda import measure, spice  # noqa: E402

TRISE = 15e-12  # ideal tap edge, 0 to 100 %
TEN = 20e-12  # logic signal edge (en)
STEP_PFD = 1e-12  # max step where sub-picosecond errors are compared


def fail(message):
    print(f"pfd: {message}", file=sys.stderr)
    raise SystemExit(1)


def header_vdd(header):
    match = re.search(r"(?im)^\s*\.param\s+vdd\s*=\s*(\S+)", Path(header).read_text())
    if not match:
        fail(f"{header} sets no .param vdd")
    return spice.number(match[1])


def pwl(rises, falls, t_end, high_first=False):
    """A PWL source text for a clock with the given 50 % crossing times (edges TRISE long)."""
    events = sorted([(t, 1) for t in rises] + [(t, 0) for t in falls])
    level = 1 if high_first else 0
    points = [(0.0, level)]
    for t, new in events:
        if new == level:
            raise ValueError(f"edge at {t:.4g} s repeats level {new}")
        if t - TRISE / 2 <= points[-1][0]:
            raise ValueError(f"edge at {t:.4g} s overlaps the one before")
        points += [(t - TRISE / 2, level), (t + TRISE / 2, new)]
        level = new
    points.append((t_end, level))
    return "pwl(" + " ".join(f"{t * 1e12:.4f}p {'{vdd}' if v else '0'}" for t, v in points) + ")"


def logic_pwl(changes, t_end, start=0):
    """PWL of a logic signal: [(time of the 50 % crossing, new level)], edges of TEN."""
    level = start
    points = [(0.0, level)]
    for t, new in changes:
        points += [(t - TEN / 2, level), (t + TEN / 2, new)]
        level = new
    points.append((t_end, level))
    return "pwl(" + " ".join(f"{t * 1e12:.4f}p {'{vdd}' if v else '0'}" for t, v in points) + ")"


def edges(wave, name, vdd, edge):
    return measure.crossings(wave["time"], wave[name], vdd / 2, edge)


def pulses(wave, name, vdd):
    """(rise, fall) pairs of a positive pulse train, each rise with the fall after it."""
    rises, falls = edges(wave, name, vdd, "rise"), edges(wave, name, vdd, "fall")
    out = []
    for r in rises:
        later = falls[falls > r]
        if later.size:
            out.append((r, later[0]))
    return out


def first_after(times, t):
    later = times[times > t]
    return later[0] if later.size else None


# ---------------------------------------------------------------- pfd

T_FAST, T_SLOW = 1 / 1.2e9, 1 / 0.6e9
SWEEP = (0.25e-12, 0.5e-12, 1e-12, 2e-12, 5e-12)  # tap 8 errors for the dead zone, each sign


def pfd_plan():
    """The pfd run: cycles (period, tap 8 error), en changes and the cycles each check reads.

    Pair k is tap 8 of cycle k, rising at tap 0 of cycle k+1 plus the error e_k, against that tap 0:
    e > 0 (tap 8 late, tap 0 leads) must give UP wider than DN by e.
    """
    cycles, marks = [], {}

    def add(n, period, error, tag=None):
        for _ in range(n):
            if tag:
                marks.setdefault(tag, []).append(len(cycles))
            cycles.append((period, error))

    e = 30e-12
    add(1, T_FAST, -e)                          # en low: nothing may pass
    marks["rise_a"] = len(cycles)               # en rises 15 ps before tap 0, after an early tap 8
    add(2, T_FAST, -e)
    marks["hold"] = len(cycles)                 # a DN pulse held 200 ps; en falls in its middle
    add(1, T_FAST, -200e-12)
    add(1, T_FAST, +e)                          # en low
    marks["rise_b"] = len(cycles)               # en rises 15 ps after tap 0, before a late tap 8
    add(2, T_FAST, +e)
    marks["fall_b"] = len(cycles)               # en falls mid-cycle, between pulses
    add(1, T_FAST, -e)
    marks["rise_c"] = len(cycles)               # en rises 40 ps after tap 4: retimed a cycle on
    add(3, T_FAST, -e)
    add(2, T_FAST, 0.0, "zero")
    for error in SWEEP:
        add(1, T_FAST, +error, "sweep")
        add(1, T_FAST, -error, "sweep")
    add(2, T_SLOW, 0.0, "zero_600")
    add(1, T_SLOW, +2e-12, "sweep_600")
    add(1, T_SLOW, -2e-12, "sweep_600")
    return cycles, marks



def pfd_stimulus(cycles, marks):
    """Tap 0, 4, 8 crossing times and the en changes, with the pair expected first after each rise."""
    t0 = [200e-12]
    for period, _ in cycles:
        t0.append(t0[-1] + period)
    n = len(cycles)
    period = [c[0] for c in cycles] + [cycles[-1][0]]
    # tap 0 and tap 4 run one cycle past the last pair, whose tap 0 is t0[n]
    t0.append(t0[-1] + period[-1])
    s = dict(
        rise0=np.array(t0[:n + 1]), fall0=np.array([t0[k] + period[k] / 2 for k in range(n + 1)]),
        rise4=np.array([t0[k] + period[k] / 2 for k in range(n + 1)]), fall4=np.array(t0[1:n + 2]),
        rise8=np.array([t0[k + 1] + cycles[k][1] for k in range(n)]),
    )
    s["fall8"] = s["rise8"] + np.array(period[:n]) / 2
    s["rise0_next"] = np.array(t0[1:n + 1])
    s["t_end"] = s["fall0"][-1] + 100e-12
    a, h, b, fb, c = (marks[k] for k in ("rise_a", "hold", "rise_b", "fall_b", "rise_c"))
    s["en"] = [
        (s["rise0"][a] - 15e-12, 1),
        (s["rise8"][h] + 100e-12, 0),
        (s["rise0"][b] + 15e-12, 1),
        (s["rise0"][fb] + 0.3 * period[fb], 0),
        (s["rise4"][c] + 40e-12, 1),
    ]
    # en rise -> the pair (cycle index) that must come first
    s["first"] = [(s["en"][0][0], a), (s["en"][2][0], b), (s["en"][4][0], c + 1)]
    s["hold_fall"] = s["en"][1][0]
    return s


def pfd_deck(header, netlist, s):
    return f"""* pfd bench: pfd on ideal taps
.include {header}
.include {netlist}
.param trise={TRISE * 1e12:g}p ten={TEN * 1e12:g}p tstep={STEP_PFD * 1e12:g}p tend={s["t_end"] * 1e12:.1f}p
.param nfin_switch=4
* taps and en: PWL from benches/pfd.py (crossings at vdd/2 at the planned times)
vdd  vdd 0 {{vdd}}
vddp vddp 0 {{vdd}}
vt0  t0 0 {pwl(s["rise0"], s["fall0"], s["t_end"])}
vt4  t4 0 {pwl(s["rise4"], s["fall4"], s["t_end"])}
vt8  t8 0 {pwl(s["rise8"], s["fall8"], s["t_end"])}
ven  en 0 {logic_pwl(s["en"], s["t_end"])}
xpfd t0 t8 t4 en up upb dn dnb vddp 0 pfd
* the pump's switch gates: 4 fins each, switching current into a node at vdd/2 (as vctl)
vmid vmid 0 {{vdd/2}}
Nlup  vmid up 0 0 nmos_lvt l=20n nfin={{nfin_switch}}
Nlupb vmid upb vdd vdd pmos_lvt l=20n nfin={{nfin_switch}}
Nldn  vmid dn 0 0 nmos_lvt l=20n nfin={{nfin_switch}}
Nldnb vmid dnb vdd vdd pmos_lvt l=20n nfin={{nfin_switch}}
.options method=trap
.tran {{tstep}} {{tend}} 0 {{tstep}} uic
.control
run
wrdata pfd.txt v(t0) v(t4) v(t8) v(en) v(up) v(upb) v(dn) v(dnb) i(vddp)
.endc
.end
"""


PFD_WAVES = ["t0", "t4", "t8", "en", "up", "upb", "dn", "dnb", "idd"]


def pfd_measure(w, s, marks, vdd):
    """The pfd figures from one run's waveforms."""
    up, dn = pulses(w, "up", vdd), pulses(w, "dn", vdd)
    upb_f, dnb_f = edges(w, "upb", vdd, "fall"), edges(w, "dnb", vdd, "fall")
    upb_r, dnb_r = edges(w, "upb", vdd, "rise"), edges(w, "dnb", vdd, "rise")
    if len(up) < 10 or len(dn) < 10:
        fail(f"pfd gave {len(up)} UP and {len(dn)} DN pulses; the plan has {len(s['rise0'])} pairs")

    def near(train, t, span):
        got = [p for p in train if abs(p[0] - t) < span]
        return got[0] if got else None

    def pair(k):
        period = s["rise0_next"][k] - s["rise0"][k]
        return near(up, s["rise0_next"][k] + delay, period / 4), near(dn, s["rise8"][k] + delay, period / 4)

    # path delay first from the zero-error cycles (any pulse near the tap edge)
    zero = marks["zero"]
    d_up = [first_after(edges(w, "up", vdd, "rise"), s["rise0_next"][k]) - s["rise0_next"][k] for k in zero]
    delay = float(np.mean(d_up))
    out = {}
    widths, skews, cross, swing = [], [], [], []
    for k in zero:
        u, d = pair(k)
        if u is None or d is None:
            fail(f"pfd: no UP or DN pulse at zero error in cycle {k}")
        widths += [u[1] - u[0], d[1] - d[0]]
        ub, db = first_after(upb_f, u[0] - 20e-12), first_after(dnb_f, d[0] - 20e-12)
        ubr, dbr = first_after(upb_r, u[1] - 20e-12), first_after(dnb_r, d[1] - 20e-12)
        if None in (ub, db, ubr, dbr):
            fail(f"pfd: upb or dnb did not switch with up and dn at zero error in cycle {k}")
        t_up = (u[0] + ub) / 2 - s["rise0_next"][k]
        t_dn = (d[0] + db) / 2 - s["rise8"][k]
        skews.append(t_up - t_dn)
        cross += [abs(u[0] - ub), abs(d[0] - db), abs(u[1] - ubr), abs(d[1] - dbr)]
        for name, (lo, hi), high in (("up", u, True), ("dn", d, True), ("upb", u, False), ("dnb", d, False)):
            inside = w[name][(w["time"] >= lo) & (w["time"] <= hi)]
            swing.append(inside.max() / vdd if high else 1 - inside.min() / vdd)
    out["pfd_overlap_ps"] = max(widths) * 1e12
    out["pfd_skew_ps"] = float(np.mean(skews)) * 1e12
    out["pfd_cross_ps"] = max(cross) * 1e12
    out["pfd_delay_ps"] = delay * 1e12
    out["pfd_swing"] = min(swing)

    # dead zone and gain
    nets = {}
    for k in marks["sweep"]:
        u, d = pair(k)
        nets[s["rise8"][k] - s["rise0_next"][k]] = ((u[1] - u[0]) if u else 0.0) - ((d[1] - d[0]) if d else 0.0)
    errors = np.array(sorted(nets))
    right = {abs(e): True for e in errors}
    for e in errors:
        if np.sign(nets[e]) != np.sign(e):
            right[abs(e)] = False
    good = [m for m in sorted(right) if all(right[n] for n in right if n >= m)]
    if not good:
        fail(f"pfd: even the largest error swept ({max(right) * 1e12:g} ps) gave a net width of the wrong sign")
    out["pfd_dead_zone_ps"] = good[0] * 1e12
    out["pfd_gain"] = float(np.polyfit(errors, [nets[e] for e in errors], 1)[0])
    for e in errors:
        print(f"pfd sweep: error {e * 1e12:+.2f} ps  net UP-DN {nets[e] * 1e12:+.3f} ps", file=sys.stderr)

    # the first pair after each rise of en, and nothing before it
    ok = True
    for t_en, k in s["first"]:
        u_first = first_after(np.array([p[0] for p in up]), t_en)
        d_first = first_after(np.array([p[0] for p in dn]), t_en)
        want_u, want_d = s["rise0_next"][k] + delay, s["rise8"][k] + delay
        good_pair = (u_first is not None and d_first is not None
                     and abs(u_first - want_u) < 10e-12 and abs(d_first - want_d) < 10e-12)
        seen = ", ".join(f"{name} {t * 1e9:.4f} ns (want {want * 1e9:.4f})" if t is not None else f"{name} none"
                         for name, t, want in (("UP", u_first, want_u), ("DN", d_first, want_d)))
        print(f"pfd first pair after en rose at {t_en * 1e9:.3f} ns: {seen}", file=sys.stderr)
        ok = ok and good_pair
    # en low: no pulse may start while en is low (from 100 ps after its fall to its next rise)
    lows = [(s["en"][1][0], s["en"][2][0]), (s["en"][3][0], s["en"][4][0]), (0.0, s["en"][0][0])]
    for lo, hi in lows:
        for p in up + dn:
            if lo + 100e-12 < p[0] < hi:
                print(f"pfd: a pulse rose at {p[0] * 1e9:.3f} ns while en was low", file=sys.stderr)
                ok = False
    out["pfd_first_pair_ok"] = int(ok)
    held = [p for p in dn if p[0] < s["hold_fall"] < p[1]]
    if not held:
        fail("pfd: no DN pulse was high when en fell in the held cycle")
    out["pfd_en_clear_ps"] = (held[0][1] - s["hold_fall"]) * 1e12

    # 600 MHz
    widths = []
    for k in marks["zero_600"]:
        u, d = pair(k)
        if u is None or d is None:
            fail(f"pfd: no UP or DN pulse at zero error at 600 MHz (cycle {k})")
        widths += [u[1] - u[0], d[1] - d[0]]
    out["pfd_overlap_600_ps"] = max(widths) * 1e12
    signs = []
    for k in marks["sweep_600"]:
        u, d = pair(k)
        net = ((u[1] - u[0]) if u else 0.0) - ((d[1] - d[0]) if d else 0.0)
        signs.append(np.sign(net) == np.sign(s["rise8"][k] - s["rise0_next"][k]))
    out["pfd_sign_600_ok"] = int(all(signs))

    # power over the zero-error cycles at 1.2 GHz
    lo, hi = s["rise0"][zero[0]], s["rise0"][zero[-1] + 1]
    out["pfd_power_uw"] = measure.power(w["time"], w["idd"], vdd, lo, hi) * 1e6
    return out


def main():
    header, netlist, folder = spice.environment()
    vdd = header_vdd(header)
    cycles, marks = pfd_plan()
    s = pfd_stimulus(cycles, marks)
    spice.run(pfd_deck(header, netlist, s), folder, "pfd", minutes=10)
    w = spice.read_wrdata(Path(folder) / "pfd.txt", PFD_WAVES)
    w["idd"] = -w["idd"]  # the current the supply delivers
    spice.figures(pfd_measure(w, s, marks, vdd))


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, ValueError) as error:
        fail(str(error))
