"""loop: the whole loop on transistors at 1.2 GHz, from a preset vctl and phase error.

The signoff bench `loop` (rows locked, output_frequency, static_phase_error, period_jitter_dj,
duty_cycle, power, loop_settled, quadrature_order, model_agreement). Every analog block is the
transistor circuit of $SIGNOFF_NETLIST, joined by spice/dline.sp and spice/cieda_top.sp; the only
other elements are the supply and reference sources, the reference's driver (benches/refdrv.sp,
on a supply of its own, outside the power measured), the ideal R and C inside the blocks, the
10 fF output load and the logic (rtl/cieda_ctrl.sv through d_cosim) or, in the specification's two
runs, its outputs in their lock state. The run is cieda.loopbench's (fit, preset, form by count).

    build/venv/bin/python benches/loop.py            (through signoff: make loop CORNER=tt)
    LOOP_FREF=0.9e9 LOOP_DUTY=0.45 ...                another reference and duty (make loop FREF=... DUTY=...)
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from cieda import loopbench  # noqa: E402


def main():
    fref, duty = loopbench.reference_from_environment()
    return loopbench.main(fref, duty, bench="loop")


if __name__ == "__main__":
    sys.exit(loopbench.entry(main))
