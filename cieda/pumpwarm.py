"""The pump in its periodic steady state at a lock point: the loop benches' start in lock.

Once the pump's legs switch, its mirror gates leave the operating point that a DC solution gives
them: the legs' kicks shift vgn by about 4 mV and iref by about 0.6 mV at ss, and the 200 fF on
each (cpump's Cirefd and Cvgnd) settles them with time constants of 2 to 12 ns, so a transistor
run that starts the pump from its DC point pumps a charge a pair that drifts by several ps of
phase error over its ten cycles (design failure note loop-pump-bias-transient). This run puts
the pump there first, on a block of its own: the transistor pfd on ideal taps 0, 4 and 8 (as
cieda.modelfit's pump run, PWL edges of modelfit.EDGE_PUMP) drives one cpump at the lock code with
its bias block as iref, vctl held at the lock point by a source whose current is integrated a
pair, for WARM_TIME of pairs at zero error, then the pairs of modelfit.PUMP_ERRORS. From those:

    q, zero    the charge a second of phase error and the error of zero net charge (the pump's
               static offset, with the pfd's) in the settled state, as modelfit.pump_measure
    tcq, trst  tap 0 to UP, and UP and DN's overlap at zero error, from the same pairs
    state      every node of the pump and its bias block at the end, half a period after the last
               tap 0 edge, where no leg switches: the loop deck starts them there (.ic), and holds
               the slow gates (SLOW) there until the detector is enabled (cieda.loopdeck's clamps)

    run(header, netlist, folder, *, vctl, code, fref, nodes, note) -> Warm

nodes names the nodes to read (the bias block's and the pump's, as the loop's .op gives them:
cieda.loopbench.bias_point). Every failure raises cieda.spice.SpiceError.
"""

import dataclasses
from pathlib import Path

import numpy as np

from cieda import ctrlbits, modelfit, spice
from cieda.spice import SpiceError

WARM_TIME = 25e-9   # s of pairs at zero error before the measured ones: twice the slowest gate's time constant
                    # (iref at ss, about 12 ns); the residual drift is under 0.1 ps of error a pair there
SLOW = ("iref", "xcp.vgn")  # the pump's mirror gates with their 200 fF: held at their settled value until the
                            # detector is enabled, since with the legs off they slide back toward the DC point


@dataclasses.dataclass
class Warm:
    q: float        # A, net charge a second of phase error at the code
    zero: float     # s, the error of zero net charge (+: tap 8 late)
    tcq: float      # s, tap 0 to UP at vdd/2
    trst: float     # s, UP and DN's overlap at zero error
    state: dict     # node -> V at the end, in a quiet phase of the cycle
    pairs: int      # pairs run, the warm ones and the measured ones


def plan(fref):
    """The run's tap and en times (cieda.modelfit.pump_plan): WARM_TIME of pairs at zero error, then
    modelfit.PUMP_ERRORS (the first of which, at zero error, closes the warm pairs)."""
    period = 1 / float(fref)
    warm = max(1, int(np.ceil(WARM_TIME / period)))
    return modelfit.pump_plan(errors=(0.0,) * warm + tuple(modelfit.PUMP_ERRORS), period=period)


def measured(full):
    """The plan's last len(modelfit.PUMP_ERRORS) pairs as a plan of their own, for modelfit.pump_measure."""
    n = len(modelfit.PUMP_ERRORS)
    part = {key: full[key][-n:] for key in ("errors", "r0", "r8")}
    return dict(part, period=full["period"], t_end=full["t_end"])


def deck(header, netlist, vctl, code, full, nodes):
    """The run's deck: its data written from the first measured pair's window on."""
    e = modelfit.EDGE_PUMP
    i1, i0 = ctrlbits.code_rails(code)
    first = full["r0"][-len(modelfit.PUMP_ERRORS)] - full["period"]  # a half period before the first window
    probes = ["v(up)", "v(dn)", "i(Vc)"] + [f"v({name})" for name in nodes]
    return "\n".join([
        f"* pumpwarm: the pfd and one cpump (code {code}) on ideal taps at vctl {vctl:.6f} V, {len(full['r0'])} pairs",
        modelfit.includes(header, netlist).rstrip(),
        f".param vlock={vctl:.6f}",
        "Vdd vdd 0 {vdd}",
        f"Vt0 t0 0 {modelfit.clock_pwl(full['r0'], full['f0'], full['t_end'], e)}",
        f"Vt4 t4 0 {modelfit.clock_pwl(full['r4'], full['f4'], full['t_end'], e)}",
        f"Vt8 t8 0 {modelfit.clock_pwl(full['r8'], full['f8'], full['t_end'], e)}",
        "Ven en 0 pwl(0 0 20p 0 40p {vdd})",
        "xpfd t0 t8 t4 en up upb dn dnb vdd 0 pfd",
        f"xcp up upb dn dnb 0 {i1} {i0} iref 0 vctl vdd 0 cpump",
        "xbias vctl pbias iref vdd 0 bias",
        "Vc vctl 0 {vlock}",
        "* KLU: SPARSE failed the operating point of the pump's deck at ff_cold (cieda.modelfit)",
        ".options method=trap klu",
        ".control",
        f"tran 0.5p {full['t_end'] * 1e12:.3f}p {first * 1e12:.3f}p {{TMAX}}",
        "wrdata pumpwarm.txt " + " ".join(probes),
        ".endc",
        ".end",
    ]) + "\n"


def run(header, netlist, folder, *, vctl, code, fref, nodes, note=modelfit.print_to_stderr):
    """The warm run (see the module's notes) at vctl with pump code code and pairs at fref."""
    folder = Path(folder)
    vdd = modelfit.header_params(header)["vdd"]
    nodes = [name for name in nodes if name not in ("vctl", "vdd")]
    for name in SLOW:
        if name not in nodes:
            raise SpiceError(f"the pump's warm run has no node {name} to read: the pump or the bias block changed")
    full = plan(fref)
    step = modelfit.Step("pump warm", note)
    modelfit.run_own(deck(header, netlist, vctl, code, full, nodes), folder, "pumpwarm", modelfit.TMAX_PUMP,
                     modelfit.TMAX_FINE, note)
    step.add(full["t_end"])
    names = ["up", "dn", f"i{code}"] + nodes
    w = spice.read_wrdata(folder / "pumpwarm.txt", names)
    found = modelfit.pump_measure(w, measured(full), vdd, codes=(code,))
    quiet = full["r0"][-1] + full["period"] / 2
    if not w["time"][0] <= quiet <= w["time"][-1]:
        raise SpiceError("the pump's warm run ends before its last pair's quiet phase")
    state = {name: float(np.interp(quiet, w["time"], w[name])) for name in nodes}
    warm = Warm(q=found["q"][code], zero=found["zero"][code], tcq=found["tcq"], trst=found["trst"], state=state,
                pairs=len(full["r0"]))
    step.done(f"{warm.pairs} pairs at {fref / 1e9:g} GHz, code {code}, vctl {vctl:.4f} V: q {warm.q * 1e6:.2f} uA, "
              f"zero net charge at {warm.zero * 1e12:+.3f} ps, overlap {warm.trst * 1e12:.2f} ps; "
              + ", ".join(f"{name} {state[name]:.4f} V" for name in SLOW))
    return warm
