# pump: the third cut's source-switched legs return their sources' charge to vctl

Runs: the pump's third cut (m = N mirrors, one-fin keepers on the off sources; failure note
pump-third-cut-transients) with the probes fixed there: the pump window (cieda.pumpwindow) and
the pump bench's offset decks at tt, ss, ff and ff_cold outside signoff, its idle pump on C_F at
every corner over the window, `signoff sim pump`, `loop` and `loop600` at tt, 2026-12-23.

What happened:
- The window runs: tt 0.202 to 0.613 V, ss 0.110 to 0.552, ff 0.104 to 0.612, ff_cold 0.225
  to 0.654 (first cut 0.184 to 0.564, 0.168 to 0.514, 0.166 to 0.567, 0.189 to 0.606); a 40 us
  ramp moves the tt edges 0.7 mV and 0.1 mV.
- The zero-charge offset (simultaneous 40 ps pulses, the window's middle) reads -122 ps at tt
  (1.2 GHz, code 3) and -112 ps (600 MHz, code 1); ss -28 and -88, ff +4.0 and -18.9, ff_cold
  -98 and -79 (first cut +2.1 and +0.7 at tt, at most 3.8 anywhere). It is steady from the third
  to the sixtieth cycle, and the first cut's sizes in the same deck read its recorded +2.10 ps.
- The loop bench at tt stops in its model fit: the pump's net charge departs from its line by
  97 % (155 s of core); loop600 likewise (203 s). At ss and ff_cold the fit's pump deck stops
  first on a vctl probe (vc3, vc2: the cause in failure note pump-third-cut-transients; its probes
  were not changed).
- Idle, the pump and its bias block draw from vctl up to 23.7 nA at ss (0.552 V, 0.15 % of code
  0's Icp there; 4.4 nA into vctl at 0.110 V), 56.7 nA at ff, 25.3 nA at tt and 38.2 nA at
  ff_cold at the windows' tops, against the `lpf` line's 0.03 %; the first cut drew 2.4 nA at ss,
  0.51 V. At ss, 0.51 V, 9.9 of 15.1 nA is the NMOS devices' gate-induced drain leakage (the model
  with it off), mostly the DN mirror lines' 5,760 fins on vctl.

Cause: each off leg's mirror source swings with the switch (tt: UP +0.25 V, DN -0.36 V from vctl)
and carries the capacitance of 960 to 1,920 fins. After each pulse that charge comes back through
the mirror and the keeper, both into vctl, over hundreds of ps (the sources have not returned at
the next 1.2 GHz edge); it is several times a 40 ps pulse's own charge, and UP's and DN's do not
cancel. A stronger keeper moves it no less into vctl: 8-fin keepers read -104 and -115 ps. With
the keepers tied to an ideal copy of vctl instead, -5.2 and -13.1 ps; with 8-fin keepers there,
-1.2 and -3.8 ps. The leakage is fin count on vctl too.

Fix: none in this topology without an amplifier: the off sources need a node that takes their charge
and sits at vctl (a unity-gain buffer of vctl, the keepers then at 8 fins or more). A drain-switched
leg meets the same question at the mirrors' drains, which swing with the switch and carry their
fins' capacitance. The study's netlist is not landed.
