# pump: one inv per pfd output, driving the leg drivers directly, made UP 7 ps short

Run: 40 ps UP and DN pulses into a held vctl, tt and ss, outside signoff, 2026-12-20.

What happened: the pfd is designed to drive one inv (4 fins) on each output. With that inv
driving the legs' NAND and NOR inputs (32 and 48 fins) directly, its slow rise delayed UP's start
and DN's end and its faster fall advanced UP's end and DN's start: UP delivered 6 to 9 ps less
charge than DN (code 1, tt and ss), far past the 1.5 ps that the static phase error budget gives
the pump.

Fix: two more inverters in each path at fanout 2 to 3 (4/3 fins, then 12/8 fins), so every edge
into the drivers is a few ps. The net charge of simultaneous 40 ps pulses at the window's middle
is now -1.4 to +0.6 ps of phase error over the corners (bench figures pump_offset_ps_1g2, _600).
