# pump: the legs' switching kicked the mirror gates by 40 mV

Run: 40 ps UP and DN pulses into a held vctl, cpump with T switches, tt, outside signoff, 2026-12-20.

What happened: UP alone and DN alone delivered 1285 aC and 1362 aC at code 1, but both together
a net 214 aC UP, not the 77 aC DN their sum says. Each leg's mirror source swings about 0.3 V as
its switches open and close, and the mirrors' gate-source capacitance coupled that into iref and
vgn: both moved by 40 to 50 mV, in weak inversion a change of current by half, and the UP and DN
kicks interacted through the PMOS copy that feeds vgn.

Fix: 200 fF x cap_scale from iref to vdd and from vgn to vss. The gates now move under 1 mV, the
charges add, and the pulse balance could be set by the drivers and the DN legs' sizes.
