"""The pump at a lock point and code: its charge a second of phase error and its static offset.

The loop benches hold one band and one code at a lock point that may lie elsewhere than the fit's
1.2 GHz one (cieda.modelfit measures every code there): the pump's static offset moves with vctl,
by 1.6 ps from 0.43 to 0.38 V at ss, code 1. This run measures it at the lock point, on the fit's
method: the transistor pfd on ideal taps 0, 4 and 8 (cieda.modelfit's pump run: PWL edges of
modelfit.EDGE_PUMP, pairs at 1.2 GHz, modelfit.PUMP_ERRORS, pair 0 settling from the DC point)
drives one cpump at the code, with its bias block as iref, vctl held by a source whose current is
integrated a pair. From it:

    q          the charge a second of phase error, the least-squares slope over the fitted pairs
    zero       the error of zero net charge, where the charge through the fitted pairs (a piecewise
               line, sorted by error) crosses zero: the pump's charge bends about zero at some codes
               and lock points (code 0 at 0.36 V, tt: 0.0153 fC a ps of late tap 8, 0.0112 of early),
               so the least-squares line's zero would lie off the crossing
    bend       the fitted pairs' largest departure from the least-squares line, over q x the largest error
    tcq, trst  tap 0 to UP, and UP and DN's overlap at zero error

    run(header, netlist, folder, *, vctl, code, note) -> Point

Every failure raises cieda.spice.SpiceError.
"""

import dataclasses
from pathlib import Path

import numpy as np

from cieda import ctrlbits, modelfit, spice
from cieda.spice import SpiceError


@dataclasses.dataclass
class Point:
    q: float      # A, net charge a second of phase error at the code
    zero: float   # s, the error of zero net charge (+: tap 8 late)
    bend: float   # the charge's departure from its least-squares line, share of q x the largest error
    tcq: float    # s, tap 0 to UP at vdd/2
    trst: float   # s, UP and DN's overlap at zero error


def crossing(errors, charges):
    """The error at which the piecewise line through (errors, charges), sorted by error, crosses zero;
    past either end, the end segment's line. SpiceError where the charge does not rise with the error."""
    e, c = np.asarray(errors, float), np.asarray(charges, float)
    order = np.argsort(e)
    e, c = e[order], c[order]
    if e.size < 2 or np.any(np.diff(e) <= 0) or np.any(np.diff(c) <= 0):
        raise SpiceError("the pump's net charge does not rise with the phase error over the pairs: "
                         + ", ".join(f"{x * 1e15:.4f} fC at {y * 1e12:+.1f} ps" for x, y in zip(c, e)))
    k = int(np.clip(np.searchsorted(c, 0.0) - 1, 0, e.size - 2))
    return float(e[k] - c[k] * (e[k + 1] - e[k]) / (c[k + 1] - c[k]))


def deck(header, netlist, vctl, code, plan):
    e = modelfit.EDGE_PUMP
    i1, i0 = ctrlbits.code_rails(code)
    return "\n".join([
        f"* pumppoint: the pfd and one cpump (code {code}) on ideal taps at vctl {vctl:.6f} V",
        modelfit.includes(header, netlist).rstrip(),
        f".param vlock={vctl:.6f}",
        "Vdd vdd 0 {vdd}",
        f"Vt0 t0 0 {modelfit.clock_pwl(plan['r0'], plan['f0'], plan['t_end'], e)}",
        f"Vt4 t4 0 {modelfit.clock_pwl(plan['r4'], plan['f4'], plan['t_end'], e)}",
        f"Vt8 t8 0 {modelfit.clock_pwl(plan['r8'], plan['f8'], plan['t_end'], e)}",
        "Ven en 0 pwl(0 0 20p 0 40p {vdd})",
        "xpfd t0 t8 t4 en up upb dn dnb vdd 0 pfd",
        f"xcp up upb dn dnb 0 {i1} {i0} iref 0 vctl vdd 0 cpump",
        "xbias vctl pbias iref vdd 0 bias",
        "Vc vctl 0 {vlock}",
        "* KLU: SPARSE failed the operating point of the pump's deck at ff_cold (cieda.modelfit)",
        ".options method=trap klu",
        ".control",
        f"tran 0.5p {plan['t_end'] * 1e12:.3f}p 0 {{TMAX}}",
        f"wrdata pumppoint.txt v(up) v(dn) i(Vc)",
        ".endc",
        ".end",
    ]) + "\n"


def run(header, netlist, folder, *, vctl, code, note=modelfit.print_to_stderr):
    """The pump at vctl and code (see the module's notes)."""
    folder = Path(folder)
    vdd = modelfit.header_params(header)["vdd"]
    plan = modelfit.pump_plan()
    step = modelfit.Step("pump at the lock point", note)
    modelfit.run_own(deck(header, netlist, vctl, code, plan), folder, "pumppoint", modelfit.TMAX_PUMP,
                     modelfit.TMAX_FINE, note)
    step.add(plan["t_end"])
    w = spice.read_wrdata(folder / "pumppoint.txt", ["up", "dn", f"i{code}"])
    found = modelfit.pump_measure(w, plan, vdd, codes=(code,), linearity=None)
    fitted = slice(1, None)  # pair 0 settles from the DC point (or the ramped start: cieda.modelfit.ramped_start)
    errors, charges = plan["errors"][fitted], np.asarray(found["charges"][code])[fitted]
    slope, offset = np.polyfit(errors, charges, 1)
    bend = float(np.max(np.abs(charges - (offset + slope * errors))) / (slope * np.max(np.abs(errors))))
    point = Point(q=found["q"][code], zero=crossing(errors, charges), bend=bend, tcq=found["tcq"], trst=found["trst"])
    step.done(f"code {code}, vctl {vctl:.4f} V: q {point.q * 1e6:.2f} uA, zero net charge at {point.zero * 1e12:+.3f} ps "
              f"(the least-squares line's {-offset / slope * 1e12:+.3f} ps; bend {100 * bend:.1f} %), overlap "
              f"{point.trst * 1e12:.2f} ps")
    return point
