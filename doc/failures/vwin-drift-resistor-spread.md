# vwin: a part locked cold lost its lock as it warmed, on a slow die with low resistors (ss, R and C x0.8, 1.0 GHz in)

Runs, 2026-12-24: the drift bench (benches/drift.py: the model fitted and searched at both ends of
-40 to 125 C, each band held while the die moves to the other end) and X3's vwin deck through
`python -m cieda.crossings --only X3 vwin drift --cores 3` on commit f68b0b7 (the crossings'
record); DC sweeps of the block (cieda.modelfit.vwin_window) over tt, ss and ff at -40, 25 and 125
C with res_scale 0.8, 1.0 and 1.2, by a script outside the repository, on the first window and on
the new one; the same script's ramped-supply transients; the drift bench at tt, ss and ff by
`signoff sim signoff/cieda.toml drift --corner C` on a working tree whose benches and blocks equal
those of commit dc4a88c; the crossings' record again on commit dc4a88c.

What happened: at ss with resistors and capacitors x0.8 the search at -40 C keeps band 2 for 1.0
GHz, its lock point just under vih (0.431 V). Held while the die warms to 125 C, the lock point
passes vhi (0.489 V there): loss of lock, RESET, the clocks stopped. The drift bench read -25.4 mV
there (64.2 at ff x1.2), and X3's vwin deck accept_margin_high 9.7 mV at 125 C (at least 20); the
X3 figures on record for the vwin deck had been run on the window before the failure note
vwin-drift-window.

Cause: vih's reference was an NMOS diode at its zero-temperature-coefficient point fed from pb,
whose current is (vdd - Vgs) / Rref, and its comparator's 8:1 pair added a step that grows with its
tail current, also set by Rref. So vih followed the resistors: 26 mV higher with x0.8 than with
x1.2 at ss at -40 C (0.431 and 0.405 V), 34 mV at 125 C, while vhi, from the pump replica, does not
move with them. The corners pair high resistors with the slow process and low ones with the fast,
which hid it: at the corners vih is nearly the same at every process (0.405 V at -40 C at ss x1.2,
tt and ff x0.8 alike).

Fix: vih's threshold is a tap of the string that already gives vlo and vil (0.493 of vdd, 0.345 V
at tt), raised by its pair at 16:1 (n kT/q ln 16, 76 mV at 25 C, 0.28 mV/K) in place of 8:1, so
that the window at tt is as before to 0.2 mV (vih 0.405, 0.421, 0.448 V on the DC sweeps at -40,
25, 125 C). The diode, its source and its divider are gone (5.4 uA less). Over the resistors'
spread vih now moves under 1.5 mV; it follows the supply instead, with vhi: at ss 0.387, 0.403 and
0.431 V, at ff 0.421, 0.439 and 0.465 V. The pair is an m = N line, so its trips were also taken in
a transient from a ramped supply (vdd over 5 ns in 50 steps with uic, vctl held at vdd / 2, then
the bench's ramp): within 0.6 mV of the vwin bench's at tt, ss, ff, ff_cold and ss x0.8 at -40 and
125 C. The drift bench then read 45.6 mV at ss x0.8, 66.2 at ff x1.2, and 69.0 (tt), 29.0 (ss) and
60.7 mV (ff) at the corners, every search locked; X3's vwin deck accept_margin_high 60.2 mV at ss
x0.8.
