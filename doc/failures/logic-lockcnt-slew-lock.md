# logic: low cfg_lockcnt off 50 % duty locked, or stepped, on vctl's slew from the coarse point

Runs: the logic bench at tt and ss (signoff sim logic --corner tt and --corner ss, 2026-12-26),
cases lockcnt0_1g15_d59 and lockcnt0_1g0_d60; sweeps of the logic closed around the model fitted
at tt, ss, ff and ff_cold (each corner's fit from a logic bench run of signoff sim), auto mode from
reset, by a script outside the repository on modeldeck and logiccases.

What happened. With cfg_lockcnt 0 at ss and 1 GHz at 60 % duty, COARSE ended in band 1, FINE
started there and locked rose 180.6 ns into the run with vctl still rising; band 1's lock point
lies past vhi, so lol followed, then RESET, and the same search again, the clocks stopping at each
restart. The reset value 32 steps to band 0 in FINE and locks there at 0.30 V. At tt, 1.15 GHz and
59 % duty, 0 locked and held band 2 with vctl above vih, where 32 locks in band 1 inside the accept
window. In the model's sweep of the logic before the fix (runs watched 100 logic cycles after the
first lock), cfg_lockcnt 0 locked one band off the reset value's at tt at 1.05 GHz 60 %, 1.1 GHz
55 to 60 %, 1.12 to 1.14 GHz 60 % and 1.15 GHz 57 and 59 % (above vih in all but the first), and
at ss at 0.95 and 0.97 GHz 55 to 60 % (above vih) and 0.99 GHz 58 and 60 % and 1 GHz 60 % (locked,
then lol); at ss, 0.6 GHz 40 %, band 1 under vil where 32 locks in band 2.

Cause. Coarse lock ends where tap 4's rise meets tap 0's fall, at 8d = 2 x duty x T, so off 50 %
duty FINE starts away from the lock point and the phase detector slews vctl to it over some logic
cycles, through the accept window or outside it. A lock count of cfg_lockcnt (0 as 1) was met by
samples of that passage; LOCKED watches vhi and vlo only, so a lock point past vih was kept and
one past vhi gave lol. The outside count's floor of 8 (failure note
logic-lockcnt-stale-samples) had no counterpart in the lock count.

Attempt 1: in a search the lock count is at least 8, as the outside count. The model's sweep at
tt, 0.6 to 1.2 GHz in 0.05 GHz steps at 40, 45, 50, 55 and 60 % duty, and at ss the same up to
1.15 GHz (the sweep was stopped before its 1.2 GHz runs there), cfg_lockcnt 0 against 32, each run
watched 60 logic cycles after its first lock: every case above locked in the reset value's band, but two
references locked in another band than 32's, both inside the accept window: tt 1.05 GHz 45 %,
band 1 where 32 keeps band 2, since from the coarse point vctl stays above vih for 8 logic cycles
and the outside count of 8 ends within that slew; and tt 1.05 GHz 60 %, band 2 at 0.420 V where
32 steps to band 1, since vctl creeps on to a lock point just past vih over 11 logic cycles and a
lock count of 8 ends before it gets there (the logic before the fix with cfg_lockcnt 12 to 28,
which a floor of that size would give, locked there in band 1 as 32 does).

Fix. In a search (auto mode) the lock count and the outside count are at least 16
(SettleCycles); manual and hold mode keep cfg_lockcnt's (0 as 1). From cfg_lockcnt 16 on nothing
changes; from 8 to 15 only the search's lock and outside counts, from 0 to 7 those and the lock
count. The registers' table and the FINE row of the datasheet say so.

Results on the fix. The logic bench at tt: 24 cases, no failure; at ss: 24 cases, one failure,
lockcnt0_1g2, as before at ss (the reset value's search makes no step in FINE there, so the case
tests nothing); lockcnt0_1g0_d60 locked at 272.6 ns and held. The seq bench: 30 cases, no
failure, each auto-mode lock 8 logic cycles later than before, the same bands and vctl. The
model's sweep, 0.6 to 1.2 GHz in 0.05 GHz steps at 40, 45, 50, 55 and 60 % duty at tt, ss, ff and
ff_cold, cfg_lockcnt 0 (which acts as 1 to 16 do in a search), 24 and 63 against 32, each run
watched 60 logic cycles after its first lock, 1040 runs: every run locked once and held with lol
and cal_fail low, in the band that 32 locks in, and all but one ended with vctl inside the accept
window. That one is 63 at ss, 0.9 GHz 40 %: band 1's lock point there lies on vih's trip point
(0.42957 V in the fit), 32 ended at 0.4257 V and 63 at 0.4296 V with vih set, the model's vctl
wandering by some mV about it; from 16 on the logic is the same as before the fix. A lock from
reset took 151 to 627 reference cycles with 0, 215 to 695 with 32 and 339 to 1067 with 63. The
flow (signoff sim flow): setup slack 0.0286 and 0.1083 ns, hold 0.0397 and 0.0203 ns at the slow
and fast corners, all met. No other bench was run on the fix: every other one writes cfg_lockcnt
32 in auto mode, runs hold mode or runs no logic, where nothing changed.
