# pump: the third cut's window read on a 200 ns ramp of vctl lags its bias

Runs: the pump window as a transient (eight pumps with their bias blocks, supply ramped over 5 ns
under `uic`, then vctl ramped 0 to vdd), the third cut (m = N mirrors at 1/40 of the first cut's
density) and the first cut, tt and ff_cold, outside signoff, 2026-12-23.

What happened: on the 200 ns ramp that served the first cut (tt 0.180 to 0.569 V, ff_cold 0.185
to 0.608 V), the third cut's codes did not overlap at tt (code 0 matched only up to 0.093 V) and
gave 0.137 to 0.225 V at ff_cold. Its currents at 0.37 V, tt, code 0 read 9.5 uA UP and 11.0 uA DN
on that ramp, against 11.1 and 10.8 uA with vctl held (and 10.9 and 10.8 on an 1800 ns ramp).
Slower ramps: tt 0.160 to 0.605 V (600 ns), 0.187 to 0.611 V (1800 ns); ff_cold 0.192 to 0.649 V
(600 ns), 0.211 to 0.652 V (1800 ns). The upper edge agrees within 5 mV between 600 and 1800 ns;
the lower edge still moves 19 to 27 mV.

Cause: iref and vgn now carry about 5,000 fins of mirror gate each and the same microamperes, so
they follow vctl with a time constant of tens of ns, longest at low vctl where Iunit is least; the
UP and DN paths (one mirror against two) lag by different amounts. A held-vctl transient settles
(within 1e-5 after 75 ns at tt, and at ss's least current, vctl 0.194 V, after 150 ns; 40 ns left
1.3 % there).

Fix: not landed. The window's lower edge needs held-vctl transients near it (or a ramp slow enough
that two rates agree within 1 mV), not the 200 ns ramp; pumpwindow's deck and every bench that
starts or steps the pump must allow for the slower bias (the loop decks preset iref and vgn). The
legs' gate kicks under pulses, larger with these mirrors against the same 200 fF, are not yet
measured.

Since: cieda.pumpwindow's transient ramps vctl over 20 us (failure note pump-window-transient);
the third cut has not been run on it.
