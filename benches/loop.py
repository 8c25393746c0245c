"""loop: the whole loop on transistors at 1.2 GHz in hold mode, from a preset vctl and phase error.

The signoff bench `loop` (rows locked, output_frequency, static_phase_error, period_jitter_dj,
duty_cycle, power, loop_settled; model_agreement waits for the model). Every analog block is the
transistor circuit of $SIGNOFF_NETLIST, joined by spice/dline.sp and spice/cieda_top.sp; the only
other elements are the supply and reference sources, the reference's driver (benches/refdrv.sp:
the system's clock buffer of kit devices behind 200 ohm, on a supply of its own, so outside the
power measured), the ideal R and C inside the blocks, the 10 fF output load and the logic
(rtl/cieda_ctrl.sv through d_cosim). cfg_lockcnt = 4 (the design
review R1: the register's reset value is 32). The run is cieda.loopbench: the preset by the line
bench's method at this corner, the pump code for G near 0.2, the cycle count from that G (arm
about 18 cycles, then settling from the 22 ps preset plus the 16 measured cycles, or the lock
count's run to locked, whichever is longer; at most 58), figures over the last 16 cycles.

    build/venv/bin/python benches/loop.py            (through signoff: make loop CORNER=tt)
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from cieda import loopbench  # noqa: E402

if __name__ == "__main__":
    sys.exit(loopbench.entry(loopbench.main))
