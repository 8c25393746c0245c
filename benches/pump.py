"""Pump bench (signoff bench `pump`): the charge pump (cpump) and the filter (lpf) with the bias
block's reference sink, at one corner; the window comparators (vwin) load vctl in the leakage sweep.
Their trip points, margins, hysteresis and power are the vwin bench's (benches/vwin.sp).

The reference current on node iref comes from the bias block (its sink, a seventh of the line's
pull-down current at vctl, so Icp follows vctl) once spice/bias.sp exists, else from an ideal
10 uA / res_scale sink (cieda.pumpwindow.iref_source).

Figures (SI-prefixed units as named):
  win_lo_v, win_hi_v, win_mid_v  the pump's control window: UP and DN within 10 % at every code
                                 (cieda.pumpwindow, a slow vctl ramp from a ramped supply)
  updn_mismatch_pct              (Iup - Idn) / mean at the window's middle, the worst code, signed
  icp0_ua .. icp3_ua             mean of Iup and Idn at the window's middle, per code
  leak_na                        net current into vctl with everything off (pump at each code, filter
                                 with rst low, comparators, the bias block's vctl input), the largest
                                 magnitude over the window, signed (+ charges vctl)
  leak_ps_1g2, leak_ps_600       the R3 figure |I_leak| x T / Icp at 1.2 GHz and at 600 MHz, the
                                 largest over the window, each vctl's leakage over that vctl's Icp (the
                                 window sweep's), at the least code of the logic's table (IcpByBand,
                                 cieda.ctrlbits.icp_table): Icp follows vctl, so the least Icp is at
                                 the window's lower edge, the worst leakage mostly at its upper
  leak_code                      that code
  icp_least_ua                   Icp of that code at the window's lower edge, the least used
  pump_power_uw                  cpump's static supply power, idle (its reference current included), the
                                 largest over the codes
  bias_power_uw                  the bias block's static power (0 with the ideal sink, which draws
                                 nothing from vdd)
  pump_offset_ps_1g2, _600       static phase error the pump alone would cause: net charge of one
                                 cycle of simultaneous 40 ps UP and DN pulses (the worst reset overlap,
                                 R3) at the window's middle, over Icp; code 3 at 1.2 GHz, code 1 at
                                 600 MHz (the largest code, and a middle one, at the two ends of the
                                 range; +: UP delivers more, the loop settles with tap 8 early)
  icoarse_ua                     the coarse DN leg's current at the window's middle (dnc high)
  dn_cut_na                      DN current with dn and dnc high while vlo is high (R7: all DN cut)
  precharge_ns                   rst high, vctl from 0 to vdd - 10 mV

Exits non-zero when a simulation fails or the circuit never did what is measured.
"""

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from cieda import ctrlbits, pumpwindow, spice  # noqa: E402

IUNIT = 10e-6  # the ideal sink's current at tt, A (cieda.pumpwindow.IUNIT_REF)
CODE_1G2 = 3  # pulse balance at 1.2 GHz: the largest code
CODE_600 = 1  # pulse balance at 600 MHz: a middle code
OVERLAP = 40e-12  # UP and DN pulse width at lock: the reset overlap at most (R3)
EDGE = 10e-12  # pfd output edges, 0 to 100 %
DC_POINTS = 41  # leakage sweep points over the window


def fail(message):
    print(f"pump: {message}", file=sys.stderr)
    raise SystemExit(1)


def note(message):
    print(f"pump: {message}", file=sys.stderr)


def includes(header, netlist):
    return f'.include "{header}"\n.include "{netlist}"\n'


def sink(tag, node, kind, supply="vddb"):
    """The reference for one cpump: the bias block (its vctl input on node) or an ideal sink."""
    if kind == "bias":
        return f"xb{tag} {node} pb{tag} ir{tag} {supply} 0 bias\n"
    return f"Iref{tag} ir{tag} 0 {{{IUNIT:g}/res_scale}}\n"


def echo_loop(names, tag):
    """.control lines printing one '<tag> v1 v2 ...' line for each point of the last analysis."""
    lines = ["let k_ = 0", f"while k_ < length({names[0]})"]
    lines += [f"  let {name}_k = {name}[k_]" for name in names]
    lines += [f'  echo "{tag} ' + " ".join(f"$&{name}_k" for name in names) + '"', "  let k_ = k_ + 1", "end"]
    return "\n".join(lines) + "\n"


def rows(log, tag, width):
    found = []
    for line in log.split("\n"):
        if line.startswith(tag + " "):
            try:
                found.append([float(word) for word in line.split()[1:]])
            except ValueError:
                fail(f"unreadable line '{line}'")
    if not found or any(len(row) != width for row in found):
        fail(f"the log holds no complete '{tag}' lines")
    return np.array(found)


def window(header, netlist, folder):
    log = spice.run(pumpwindow.deck(header, netlist), folder, "window")
    return pumpwindow.parse(log)


def static(header, netlist, folder, win, kind):
    """DC sweep over the window with everything off: leakage, static power, coarse leg, DN cut."""
    deck = ["* pump bench: leakage into vctl and static currents over the window\n", includes(header, netlist)]
    deck.append(f".param win_lo={win.lo:.6f} win_hi={win.hi:.6f} win_mid={win.mid:.6f}\n")
    deck.append(".options klu\n")  # and SPARSE where KLU finds no DC point (spice.run_dc)
    deck.append("Vddb vddb 0 {vdd}\nVddf vddf 0 {vdd}\nVddw vddw 0 {vdd}\nVhi hi 0 {vdd}\n")
    deck.append("Vx x 0 0\nVs0 s0 0 {win_lo}\nEs s s0 x 0 {win_hi - win_lo}\nVm m 0 {win_mid}\n")
    for code in pumpwindow.CODES:
        i1 = "hi" if code & 2 else "0"
        i0 = "hi" if code & 1 else "0"
        deck.append(f"Vdd{code} vdd{code} 0 {{vdd}}\nVa{code} s c{code} 0\n")
        deck.append(f"xp{code} 0 hi 0 hi 0 {i1} {i0} ir{code} 0 c{code} vdd{code} 0 cpump\n")
        deck.append(sink(code, f"c{code}", kind))
    deck.append("Vaf s cf 0\nxf cf 0 vddf 0 lpf\n")
    deck.append("Vaw s cw 0\nxw cw wh wl wih wil vddw 0 vwin\n")
    # coarse leg alone (code 0, dnc high) and every DN leg with vlo high, at the window's middle
    deck.append("Vddc vddc 0 {vdd}\nVac m cc 0\nxpc 0 hi 0 hi hi 0 0 irc 0 cc vddc 0 cpump\n" + sink("c", "cc", kind))
    deck.append("Vddk vddk 0 {vdd}\nVak m ck 0\nxpk 0 hi hi 0 hi hi hi irk hi ck vddk 0 cpump\n" + sink("k", "ck", kind))
    names = ["v_", "lf_", "lw_", "ic_", "ik_", "pb_"] + [f"l{c}_" for c in pumpwindow.CODES] + [f"p{c}_" for c in pumpwindow.CODES]
    control = [
        ".control",
        f"dc Vx 0 1 {1 / (DC_POINTS - 1):g}",
        "let v_ = v(s)",
        "let lf_ = i(Vaf)",
        "let lw_ = i(Vaw)",
        "let ic_ = i(Vac)",
        "let ik_ = i(Vak)",
        "let pb_ = -i(Vddb)",
        *[f"let l{c}_ = i(Va{c})" for c in pumpwindow.CODES],
        *[f"let p{c}_ = -i(Vdd{c})" for c in pumpwindow.CODES],
        echo_loop(names, "pumpstatic"),
        ".endc",
        ".end",
    ]
    log = spice.run_dc("".join(deck) + "\n".join(control) + "\n", folder, "static", note=note)
    data = rows(log, "pumpstatic", len(names))
    col = {name: data[:, k] for k, name in enumerate(names)}
    if abs(col["v_"][0] - win.lo) > 1e-3 or abs(col["v_"][-1] - win.hi) > 1e-3:
        fail(f"the leakage sweep ran from {col['v_'][0]:.3f} to {col['v_'][-1]:.3f} V, not over the window {win.lo:.3f}..{win.hi:.3f} V")
    # A V source's current flows from its + node (s) into the block: + means the block sinks it,
    # so current into vctl is the negative.
    shared = -(col["lf_"] + col["lw_"])
    leak = {c: -col[f"l{c}_"] + shared for c in pumpwindow.CODES}
    power = {c: float(np.max(col[f"p{c}_"])) for c in pumpwindow.CODES}
    return {
        "leak": leak,
        "pump_power": power,
        "bias_power": float(np.max(col["pb_"])) / (len(pumpwindow.CODES) + 2) if kind == "bias" else 0.0,
        "icoarse": float(np.median(col["ic_"])),
        "dn_cut": float(np.max(np.abs(col["ik_"]))),
        "vctl": col["v_"],
    }


def offset(header, netlist, folder, win, kind, code, period):
    """Net charge into a held vctl at the window's middle over one cycle of 40 ps UP and DN pulses."""
    i1 = "hi" if code & 2 else "0"
    i0 = "hi" if code & 1 else "0"
    deck = f"""* pump bench: charge balance of simultaneous UP and DN pulses
{includes(header, netlist)}.param tper={period:g} tw={OVERLAP:g} tedge={EDGE:g} vmid={win.mid:.6f}
Vdd vdd 0 {{vdd}}
Vhi hi 0 {{vdd}}
Vup up 0 pulse(0 {{vdd}} {{tper/4}} {{tedge}} {{tedge}} {{tw-tedge}} {{tper}})
Vupb upb 0 pulse({{vdd}} 0 {{tper/4}} {{tedge}} {{tedge}} {{tw-tedge}} {{tper}})
Vdn dn 0 pulse(0 {{vdd}} {{tper/4}} {{tedge}} {{tedge}} {{tw-tedge}} {{tper}})
Vdnb dnb 0 pulse({{vdd}} 0 {{tper/4}} {{tedge}} {{tedge}} {{tw-tedge}} {{tper}})
Vm m 0 {{vmid}}
Va m c 0
xp up upb dn dnb 0 {i1} {i0} ir 0 c vdd 0 cpump
{sink("", "c", kind, "vdd")}.options method=trap
.tran 0.5p {{3*tper}} 0 1p
.meas tran qnet integ i(Va) from={{2*tper}} to={{3*tper}}
.end
"""
    found = spice.measures(spice.run(deck, folder, f"offset{code}"))
    if "qnet" not in found:
        fail(f"the charge of code {code}'s pulses was not measured")
    return -found["qnet"]  # into vctl


def precharge(header, netlist, folder):
    deck = f"""* pump bench: precharge of vctl through lpf
{includes(header, netlist)}Vdd vdd 0 {{vdd}}
Vr rst 0 pwl(0 0 1n 0 1.02n {{vdd}})
xf vctl rst vdd 0 lpf
.ic v(vctl)=0
.options method=trap
.tran 5p 40n 0 5p
.meas tran t_pre when v(vctl)={{vdd-0.01}} rise=1
.end
"""
    found = spice.measures(spice.run(deck, folder, "precharge"))
    if "t_pre" not in found:
        fail("vctl never came within 10 mV of vdd in 40 ns of precharge")
    return found["t_pre"] - 1e-9


def main():
    header, netlist, folder = spice.environment()
    kind = pumpwindow.iref_source()
    print(f"pump: corner {spice.corner() or '?'}, reference from {'the bias block' if kind == 'bias' else 'an ideal 10 uA / res_scale sink'}", file=sys.stderr)
    win = window(header, netlist, folder)
    stat = static(header, netlist, folder, win, kind)
    q1g2 = offset(header, netlist, folder, win, kind, CODE_1G2, 1 / 1.2e9)
    q600 = offset(header, netlist, folder, win, kind, CODE_600, 1 / 0.6e9)
    t_pre = precharge(header, netlist, folder)

    worst = {c: float(stat["leak"][c][np.argmax(np.abs(stat["leak"][c]))]) for c in pumpwindow.CODES}
    leak = max(worst.values(), key=abs)
    least = min(ctrlbits.icp_table())
    icp_least = np.interp(stat["vctl"], win.vctl, (win.iup[least] + win.idn[least]) / 2)
    if np.any(icp_least <= 0):
        fail(f"code {least} has no current somewhere in the window")
    leak_per_icp = float(np.max(np.abs(stat["leak"][least]) / icp_least))
    vdd = spice.param("vdd")
    figures = {
        "win_lo_v": win.lo,
        "win_hi_v": win.hi,
        "win_mid_v": win.mid,
        "updn_mismatch_pct": 100 * win.mismatch_mid,
        **{f"icp{c}_ua": 1e6 * win.icp_mid[c] for c in pumpwindow.CODES},
        "leak_na": 1e9 * leak,
        "leak_ps_1g2": 1e12 * leak_per_icp / 1.2e9,
        "leak_ps_600": 1e12 * leak_per_icp / 0.6e9,
        "leak_code": least,
        "icp_least_ua": 1e6 * float(np.interp(win.lo, win.vctl, (win.iup[least] + win.idn[least]) / 2)),
        "pump_power_uw": 1e6 * vdd * max(stat["pump_power"].values()),
        "bias_power_uw": 1e6 * vdd * stat["bias_power"] + 0.0,
        "pump_offset_ps_1g2": 1e12 * q1g2 / win.icp_mid[CODE_1G2],
        "pump_offset_ps_600": 1e12 * q600 / win.icp_mid[CODE_600],
        "icoarse_ua": 1e6 * stat["icoarse"],
        "dn_cut_na": 1e9 * stat["dn_cut"],
        "precharge_ns": 1e9 * t_pre,
    }
    for code in pumpwindow.CODES:
        low, high = win.codes[code]
        print(f"pump: code {code} window {low:.3f}..{high:.3f} V, worst leakage {1e9 * worst[code]:+.3f} nA", file=sys.stderr)
    spice.figures(figures)


if __name__ == "__main__":
    try:
        main()
    except spice.SpiceError as error:
        fail(str(error))
