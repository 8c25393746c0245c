# Model: the phase step's corrections came in uneven jumps at 2 ps steps

Found: the loop bench at tt, the model run from the transistors' preset (band 1, code 3, G 0.40
by the fit), largest time step 2 ps. The phase error after arm went 23.2, 23.2, 13.7, 11.9, 5.5,
3.7, 3.3, 2.6, 1.1, 0.38 ps and then stood at 0.38 ps: corrections of 9.5, 1.9, 6.3, 1.9 and
0.4 ps where a loop gain of 0.40 gives a steady 40 % a cycle, and a dead zone of 0.4 ps. The
comparison with the transistors read 16 %.

Cause: the taps reach the digital detector through adc_bridge, which sees a crossing at the
first time point past it. The taps are the line's ramp nodes; nothing forces a short step where
a ramp crosses mid-supply, so each crossing was late by up to a step, and the UP and DN widths
(tap 0 against tap 8) carried up to a step's error each cycle.

Fix: the loop bench's model run takes 0.5 ps steps at most (cieda.modeldeck.TMAX_FINE); its 46
cycles cost 16 s of core. The error then falls 22.8, 14.6, 9.0, 5.5, 3.3, 1.9, 1.1 ps (G 0.39
to 0.40, the fit's 0.40), its dead zone 0.12 ps, and the comparison with the transistors reads
about 11 %. Cold starts and the logic bench keep 10 ps steps, where a ps decides nothing.
