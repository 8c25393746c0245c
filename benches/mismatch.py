"""Mismatch bench (signoff bench `mismatch`): tap spacing of the locked line under threshold mismatch.

The full delay line (dline of dl_stage and tapbuf, with bias) at 1.2 GHz in the 1.2 GHz band.
ASAP7 has no mismatch models, so each device of the line (its ten stages, their sinv leaf cells,
the ten tap buffers and dline's own dummy devices) gets a threshold offset `delvtrand` drawn from
N(0, 15 mV) (the specification), 20 fixed seeds (1..20) of numpy.random.Generator, one draw a
device in netlist order (cieda.spe.draw). Every instance gets its own copy of its subcircuits,
rewritten into the run folder, so no two instances share a draw. Parallel devices written as one
instance with m = N (sinv's legs and switches, the tap buffers' inverters) get one draw of
15 mV / sqrt(N), the first-order equivalent of N separate draws (the architecture, Second cut),
so the deck keeps its size; they are not expanded into N devices.

Lock: the loop forces tap 0 to tap 8 to the reference period T. Every seed's line runs at the
nominal lock vctl v0; the loop would move vctl by (T - 8d) / K_line, a few mV, which changes every
stage's delay in proportion to first order, so the locked intervals are the measured ones scaled by
T / 8d. The seeds farthest from lock (CHECKED) are run again at their lock vctl (secant until
|8d - T| < LOCK_TOL) and their spacing errors from those runs replace the first-order ones; the
largest difference between the two is printed (lock_check_ps) and must stay under CHECK_TOL.
Tap spacing error = each adjacent buffered-tap interval (tap 0..8, rising edges) less T / 8.

Stimulus: the reference through its driver (benches/refdrv.sp, kit devices behind 200 ohm, on the
bench's vdd, free of mismatch: it is the system's, not the line's) from an ideal source that is
high at the DC point, falls, and rises at T / 2: the measured edge is that first rise, timed from
tap 0, with the switched-off banks' bottom nodes set where a periodic run keeps them (.ic; see
doc/failures/line-first-edge.md). Step 1 ps at most. Two ngspice runs at a time; about 25 runs
of the full line (about 440 devices, 1.45 ns each, 20 s of a core each: 9 minutes of one core).

Figures:
  tap_rms_ps          rms of the tap spacing error over the 8 intervals and 20 seeds (the row)
  tap_max_ps          the largest magnitude of it
  tap_rms_nominal_ps  the same without mismatch (systematic spacing error)
  d8_sigma_ps         spread of 8d over the seeds at the nominal lock vctl, before locking
  vctl_lock_v         nominal lock vctl in BAND; kline_ps_per_v its d(8d)/dvctl
  dvctl_sigma_mv      spread of the seeds' lock vctl about it
  lock_check_ps       largest move of a spacing error from first-order lock to a locked run
  line_devices        devices of dline (an m = N instance counts N)
  line_instances      device instances of dline's netlist (what a loop run pays for)
  line_power_uw       dline's supply power at 1.2 GHz, nominal lock (tap buffers included,
                      consumers and bias not)

Figures of the 4x clock that each seed's locked taps give, for the datasheet (the design review
R22; no row): rises on taps 0, 2, 4, 6 and falls on taps 1, 3, 5, 7, the combiners, XOR and buffer
taken as ideal, over a reference cycle whose last period runs from tap 6 to the next tap 0
(cieda.tapclock). Duties in %, as the loop bench's duty_pct (high time over the cycle):
  djpp_mismatch_ps    peak-to-peak period jitter, the worst seed
  duty_mismatch_pct   duty over the reference cycle, the seed farthest from 50 %
  duty_period_min_pct, duty_period_max_pct   the least and largest duty of a single 4x period,
                      over the seeds
  djpp_nominal_ps, duty_nominal_pct   the same without mismatch

Exits non-zero when a simulation fails, a tap edge is missing, or a line does not lock.

Not built yet (the plan's second review; on the pending list as spe_mismatch): the static phase
error under the same mismatch. The pump's UP and DN mirrors, the pfd and the tap buffers of taps
0 and 8 get the same 15 mV draws over fixed seeds; at a held vctl, the phase offset between tap 8
and the reference at which the pump's net charge a cycle is zero is that seed's untrimmed static
phase error. Its spread over the seeds is held to the 6 ps row, and the pump's sizes and the
reset overlap are set for it.
"""

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from cieda import spe, spice, tapclock  # noqa: E402
from cieda.linechar import CONSUMER, CONSUMERS, DRIVER, EDGE, STAGES, bank_ic, run_dc_safe  # noqa: E402

T = 1 / 1.2e9  # reference period, s
BAND = 1  # the 1.2 GHz band at tt (the line bench's band_1g2)
VCTL_RANGE = (0.25, 0.50)  # V: the nominal lock must fall here, well inside the pump window
SIGMA = 0.015  # V, threshold offset per device instance (the specification)
SEEDS = range(1, 21)
LOCK_TOL = 0.5e-12  # s, |8d - T| accepted before the intervals' scaling
TSTOP = T / 2 + EDGE + DRIVER + 10 * T / 8 + 80e-12  # nominal runs: the rise through tap 9 (power)
SEED_STOP = T / 2 + EDGE + DRIVER + 9 * T / 8 + 60e-12  # seed runs: the rise through tap 8's buffer
CHECKED = 2  # seeds farthest from lock, run again at their lock vctl
CHECK_TOL = 0.3e-12  # s, largest move of a spacing error from the first-order lock to the locked run


def fail(message):
    print(f"mismatch: {message}", file=sys.stderr)
    raise SystemExit(1)


def note(message):
    print(f"mismatch: {message}", file=sys.stderr)


# ---- netlist text: per-instance copies with delvtrand (cieda.spe.draw) ----

CHAINED = ("dline", "dl_stage", "sinv", "tapbuf")  # the subcircuits that are the line


def line_copy(library, seed):
    """Text of the per-instance subcircuits for one seed (sigma 0 for seed None), its top name and
    the devices drawn (an m = N instance counts N: cieda.spe.draw gives it one draw of sigma / sqrt(N))."""
    drawn = spe.draw(library, "dline", seed, SIGMA, only=CHAINED, split=False)
    return drawn.text, drawn.top, drawn.devices


def instances(library, name="dline"):
    """Device instances (netlist lines) below name in the line's subcircuits: what a run pays for."""
    count = 0
    for line in library[name][1:]:
        words = line.split()
        if words[0][0].lower() == "n":
            count += 1
        elif words[0][0].lower() == "x" and words[-1].lower() in CHAINED:
            count += instances(library, words[-1].lower())
    return count


# ---- decks ----

def deck(header, netlist, cells, top, vctl, vdd, pbias, tag, tstop):
    bits = [(BAND >> bit) & 1 for bit in range(3)]
    lines = [
        f"* mismatch bench: the delay line {tag} at 1.2 GHz, band {BAND}",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{cells}"',
        CONSUMER,
        "Vdd vdd 0 {vdd}",
        "Vddl vddl 0 {vdd} ; the line's own supply, for its power",
        f"Vctl vctl 0 {vctl:.7f}",
        *[f"Vb{bit} b{bit} 0 {{{bits[bit]}*vdd}}" for bit in range(3)],
        "Vir ir 0 {vdd-0.35} ; the pump's PMOS diode holds iref near vdd - 0.35 V",
        "xbias vctl pbias ir vdd 0 bias",
        f"Vsrc refsrc 0 pulse({{vdd}} 0 {EDGE:.4g} {EDGE:.4g} {EDGE:.4g} {T / 2 - EDGE:.6g} {2 * T:.6g})",
        spice.reference_driver("refsrc", "ref").rstrip("\n"),
        f"xdl ref t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 vctl pbias b0 b1 b2 vddl 0 {top}",
        *[f"xc{tap}_{k} t{tap} vdd 0 ln_cons" for tap, count in CONSUMERS.items() for k in range(count)],
        bank_ic([f"xdl.{stage}" for stage in STAGES], BAND, vdd),
        f".nodeset v(pbias)={pbias:.4f}",
        ".options method=trap",
        ".control",
        f"tran 0.5p {tstop:.6g} 0 1p",
        f"wrdata {tag}.txt " + " ".join(f"v(t{k})" for k in range(10)) + " i(Vddl)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def rises(path, vdd):
    """Rising crossings of vdd/2 on taps 0..8 after the reference's rise, and the line's charge."""
    w = spice.read_wrdata(path, [f"t{k}" for k in range(10)] + ["i"])
    t = w["time"]
    times = []
    for k in range(9):
        v = w[f"t{k}"]
        up = np.where((v[:-1] <= vdd / 2) & (v[1:] > vdd / 2) & (t[1:] > T / 2))[0]
        if up.size == 0:
            return None, None
        i = up[0]
        times.append(t[i] + (vdd / 2 - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i]))
    current = -w["i"]  # into the line from Vddl
    charge = np.trapezoid(current, t) if hasattr(np, "trapezoid") else np.trapz(current, t)
    return np.array(times), (charge, current[0], t[-1])


def bias_pbias(header, netlist, folder, vctl):
    """pbias of the bias block alone at vctl: the DC start of every line deck (.nodeset)."""
    text = (
        "* mismatch bench: pbias at the lock vctl\n"
        f'.include "{header}"\n.include "{netlist}"\n'
        f"Vdd vdd 0 {{vdd}}\nVctl vctl 0 {vctl:.6f}\nVir ir 0 {{vdd-0.35}}\nxbias vctl pbias ir vdd 0 bias\n"
        ".control\nop\nlet pbias_dc = v(pbias)\nprint pbias_dc\n.endc\n.end\n"
    )
    found = spice.measures(spice.run(text, folder, "pbias"))
    if "pbias_dc" not in found:
        fail("the bias block gave no pbias")
    return found["pbias_dc"]


def main():
    header, netlist, folder = spice.environment()
    folder = Path(folder)
    corner = spice.corner() or "?"
    vdd = spice.param("vdd")
    if corner != "tt":
        note(f"corner {corner}: the tap spacing row is stated at tt; this run is for information")
    library = spe.subcircuits(netlist.read_text())
    library.update(spe.subcircuits((ROOT / "spice" / "dline.sp").read_text()))
    for name in ("sinv", "dl_stage", "tapbuf", "bias", "dline"):
        if name not in library:
            fail(f"no subcircuit {name} in the netlist or spice/dline.sp")

    def run(seed, vctl, pbias, tag, tstop=TSTOP):
        cells = folder / f"cells_{tag}.sp"
        text, top, _ = line_copy(library, seed)
        cells.write_text(text)
        # a DC point that fails is tried from another start of pbias (doc/failures/line-op-convergence.md)
        run_dc_safe(lambda shift: deck(header, netlist, cells, top, vctl, vdd, pbias + shift, tag, tstop), folder, tag)
        times, energy = rises(folder / f"{tag}.txt", vdd)
        if times is None:
            fail(f"{tag}: a tap never rose (vctl {vctl:.4f} V): the line passed no edge")
        return times, energy

    # ---- nominal lock: secant on the full line without mismatch ----
    v = [0.370, 0.375]  # about the lock found by the line bench at tt (band 1, 0.372 V)
    d8 = []
    pb = bias_pbias(header, netlist, folder, v[0])
    for k in range(6):
        times, energy = run(None, v[k], pb, f"nom{k}")
        d8.append(times[8] - times[0])
        if abs(d8[-1] - T) < LOCK_TOL:
            break
        if k >= 1:
            if d8[-1] == d8[-2]:
                fail("the nominal line's 8d does not move with vctl")
            v.append(v[k] + (T - d8[k]) * (v[k] - v[k - 1]) / (d8[k] - d8[k - 1]))
            if not (0.1 < v[-1] < vdd):
                fail(f"the nominal lock search left the window (vctl {v[-1]:.3f} V): band {BAND} does not hold 1.2 GHz")
    else:
        fail(f"the nominal line did not lock in six runs (8d {d8[-1] * 1e12:.1f} ps)")
    v0 = v[len(d8) - 1]
    kline = (d8[-1] - d8[-2]) / (v[len(d8) - 1] - v[len(d8) - 2])
    if not VCTL_RANGE[0] <= v0 <= VCTL_RANGE[1]:
        fail(f"band {BAND} locks 1.2 GHz at vctl {v0:.3f} V, outside {VCTL_RANGE}: the band plan moved; set BAND")
    nominal = np.diff(times[:9]) * T / (times[8] - times[0]) - T / 8
    charge, i_static, t_end = energy
    power = vdd * ((charge - i_static * t_end) / T + i_static)
    note(f"nominal lock: band {BAND}, vctl {v0:.4f} V, K_line {kline * 1e12:.0f} ps/V, 8d {d8[-1] * 1e12:.2f} ps, "
         f"line power {power * 1e6:.0f} uW (static {vdd * i_static * 1e6:.1f} uW)")

    # ---- seeds: every line at the nominal lock vctl, locked to first order ----
    pb = bias_pbias(header, netlist, folder, v0)

    def first(seed):
        times, _ = run(seed, v0, pb, f"seed{seed}", SEED_STOP)
        d8 = times[8] - times[0]
        return seed, d8, v0 + (T - d8) / kline, np.diff(times[:9]) * T / d8 - T / 8

    with ThreadPoolExecutor(2) as pool:
        results = list(pool.map(first, SEEDS))

    # ---- check: the seeds farthest from lock, run again at their lock vctl ----
    def relock(item):
        seed, d8_first, v_lock, _ = item
        vs, ds = [v0, v_lock], [d8_first]
        for k in range(1, 4):
            times, _ = run(seed, vs[k], pb, f"seed{seed}_lock{k}", SEED_STOP)
            ds.append(times[8] - times[0])
            if abs(ds[-1] - T) < LOCK_TOL:
                return seed, vs[k], np.diff(times[:9]) * T / ds[-1] - T / 8
            vs.append(vs[k] + (T - ds[k]) * (vs[k] - vs[k - 1]) / (ds[k] - ds[k - 1]))
        fail(f"seed {seed}: no lock in three runs (8d {ds[-1] * 1e12:.1f} ps at vctl {vs[-2]:.4f} V)")

    farthest = sorted(results, key=lambda r: -abs(r[1] - T))[:CHECKED]
    with ThreadPoolExecutor(2) as pool:
        checked = list(pool.map(relock, farthest))
    check = 0.0
    for seed, v_lock, error in checked:
        k = [r[0] for r in results].index(seed)
        check = max(check, float(np.max(np.abs(error - results[k][3]))))
        note(f"seed {seed}: locked run at vctl {v_lock:.4f} V moves the spacing errors by at most "
             f"{np.max(np.abs(error - results[k][3])) * 1e12:.3f} ps from the first-order lock")
        results[k] = (seed, results[k][1], v_lock, error)
    if check > CHECK_TOL:
        fail(f"the first-order lock is off the locked runs by {check * 1e12:.2f} ps (> {CHECK_TOL * 1e12:.1f} ps)")
    errors = np.array([r[3] for r in results])
    for seed, d8_first, v_lock, error in results:
        note(f"seed {seed:2d}: 8d {d8_first * 1e12:7.2f} ps at the nominal vctl, lock at {v_lock:.4f} V, "
             f"spacing error {' '.join(f'{e * 1e12:+.2f}' for e in error)} ps")
    _, _, n_dev = line_copy(library, 1)
    n_inst = instances(library)
    note(f"{n_dev} devices a line as {n_inst} instances in the netlist, each instance one draw: 15 mV, or "
         f"15 mV / sqrt(N) for an m = N instance (not expanded into its N devices)")
    clocks = [tapclock.from_intervals(T / 8 + error) for error in errors]  # locked: the intervals add up to T
    clock_nominal = tapclock.from_intervals(T / 8 + nominal)
    for (seed, *_), clock in zip(results, clocks):
        note(f"seed {seed:2d}: 4x clock periods {' '.join(f'{p * 1e12:.2f}' for p in clock.periods)} ps, "
             f"period jitter {clock.djpp * 1e12:.2f} ps pp, duty {clock.duty * 100:.2f} % "
             f"({clock.duty_min * 100:.2f} to {clock.duty_max * 100:.2f} % a period)")
    spice.figures({
        "tap_rms_ps": float(np.sqrt(np.mean(errors ** 2)) * 1e12),
        "tap_max_ps": float(np.max(np.abs(errors)) * 1e12),
        "tap_rms_nominal_ps": float(np.sqrt(np.mean(nominal ** 2)) * 1e12),
        "d8_sigma_ps": float(np.std([r[1] for r in results]) * 1e12),
        "vctl_lock_v": float(v0),
        "kline_ps_per_v": float(kline * 1e12),
        "dvctl_sigma_mv": float(np.std([r[2] - v0 for r in results]) * 1e3),
        "line_power_uw": float(power * 1e6),
        "line_devices": n_dev,
        "line_instances": n_inst,
        "lock_check_ps": check * 1e12,
        "djpp_mismatch_ps": max(c.djpp for c in clocks) * 1e12,
        "duty_mismatch_pct": tapclock.farthest_duty([c.duty for c in clocks]) * 100,
        "duty_period_min_pct": min(c.duty_min for c in clocks) * 100,
        "duty_period_max_pct": max(c.duty_max for c in clocks) * 100,
        "djpp_nominal_ps": clock_nominal.djpp * 1e12,
        "duty_nominal_pct": clock_nominal.duty * 100,
    })


if __name__ == "__main__":
    try:
        main()
    except spice.SpiceError as error:
        fail(str(error))
