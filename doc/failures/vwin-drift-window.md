# vwin: a locked band lost its lock as the die warmed (tt, 1.2 GHz in)

Runs, 2026-12-24: `signoff sim signoff/cieda.toml tuning --corner tt --at temp=-40` and `temp=125`,
and the same at ss and ff at -40, 25 and 125 C (the ss table at 125 C and the tt table at 25 C are
the recorded ones, runs/tuning/), on commit 1175cbe; `signoff sim signoff/cieda.toml vwin --corner
tt,ss,ff,ff_cold --at temp=-40,25,125` on the same commit; the model bench with its new drift
step (`signoff sim signoff/cieda.toml model`) at every corner on the first window and on the new
one; a script outside the repository that walks the logic's search rules over those tuning tables
and trip points (every 10 MHz from 0.6 to 1.2 GHz, both edges of each comparator's hysteresis).

What happened: at tt the search locks 1.2 GHz in band 2 at 0.50 V. Held there while the die warms
to 125 C, the lock point moves to 0.654 V, past vhi (0.513 V there): loss of lock, RESET, the
clocks stopped. The model bench's row drift_margin (the least distance of each held lock point
inside [vlo, vhi] at the other end of -40 to 125 C) read -141.2 mV at tt, -12.1 at ss, -5.7 at ff
and -23.5 at ff_cold.

Cause: two edges followed the pump where the lock points follow the line.
- The top. High in the window the line slows as it warms and its tuning curve flattens, so a lock
  point there rises 60 to 150 mV from -40 to 125 C, while vhi falls about 60 mV. vih sat a fixed
  25 mV (m_hi) under vhi, so it accepted lock points up to 0.54 V at 25 C.
- The floor. The pump's lower window edge (UP and DN within 10 %) moves only from 0.17 to 0.20 V
  over the range (the tuning runs' windows), but the replica node Y that set vlo sat on a flat
  part of the mismatch curve and moved from 0.19 V at 125 C to 0.29 to 0.30 V at -40 C. A lock point low
  in the window barely moves with temperature, so a part locked hot near vil found vlo above it
  when cooled.

Over the nine tables, the lock points that keep their band to both ends of the range lie between
about 0.27 V and 0.42 V (-40 C), 0.45 V (25 C) and 0.49 to 0.53 V (125 C), at every process corner.
The accept window has to lie there, flat at its floor and rising about 0.25 mV/K at its top.

Attempts in the script, before any circuit (the least margin over every case, its best over the
edges' values): one accept window for every temperature, narrowed to the safe span (0.31 to
0.42 V), leaves references with no band inside it (-33 mV: adjacent bands' lock points lie up to
0.15 V apart); every edge a fixed fraction of vdd, -15 mV; vih a fraction of vdd rising with
temperature, 24 mV, but negative 10 mV off its best value; vih independent of vdd and rising 0.2 to
0.3 mV/K, 36 mV, and still 13 mV 10 mV off its best value.

Fix: vhi keeps its replica node X. vlo and vil come from one resistor string across the supply
(0.343 and 0.414 of vdd), vih from an NMOS diode at its zero-temperature-coefficient point (l =
80n at 5 uA, 0.41 V) divided to 0.88 of it, plus a PTAT step from its comparator's pair, whose
threshold side has eight times the fins of the vctl side (n kT/q ln 8, about 60 mV at 25 C).
vwin bench at the corners: vlo 0.225 to 0.251 V, vil 0.272 to 0.302 V, vih 0.411 (ff_cold) to
0.458 V (ff), vhi as before; accept margins 46.8 to 52.1 mV (low), 46.5 to 193.7 mV (high). The
script over the nine tables reads at least 39 mV of drift margin and no reference without a lock.
The model bench then read drift_margin 45.0 mV at tt, 76.4 at ss, 60.7 at ff and 63.1 at ff_cold,
lock_time at most 691 cycles (ff_cold, from 831) and bw_ratio unchanged; at tt 1.2 GHz now locks in
band 1 at 0.36 V. The replica node Y and the margin resistors are gone.

The new vih pair and the sink's copy are m = N lines, so the trips were checked in a transient from
a ramped supply (the vwin bench's deck with vdd rising over 5 ns from 0 with uic and vctl held at
vdd / 2, then the bench's ramp; run by hand on the netlists of CI 6c47e65): vhi, vih, vlo and vil as
they set agree with the vwin bench's to 0.1 mV at tt, ss, ff and ff_cold. The model's DC sweeps,
which the drift step reads at each end, put vlo 5 to 6 mV higher and vhi 5 to 8 mV lower than
those transients: the margins they give are the smaller.
