# logic: manual and hold mode did not lock in a band that auto mode keeps as it stands

Runs: the logic bench at tt with the cases manual_end_low and hold_end_low (signoff sim
signoff/cieda.toml logic, on commit e5c6ed0 with the cases, then with the logic's fix), 2026-12-24.

What happened. At ff_cold with 600 MHz in, the loop600 bench (CI 40f6cac, before the accept
window's redraw) put band 7's lock point at 0.3415 V, under vil and over vlo: band 7, the slowest,
is the only band that holds 600 MHz there. Auto mode kept it as it stands (FINE wanted a slower
band, and band 7 has none). Manual band 7 went to FAIL once win_ok had held with vil set for
cfg_lockcnt cycles, and hold mode with band 7 and code 0 from that lock point never set locked.
The cases manual_end_low and hold_end_low place the line so (band 7's 0.6 GHz lock point between
vlo and vil at tt's window, no band inside the accept window), and both failed: locked never rose.

Cause: FINE's rule that keeps a band as it stands (an end band, or one beside a rejected band,
its lock point in a margin zone) acted only while searching. In manual mode any want to step was
a failure; in hold mode FINE neither stepped nor kept the band, and counted good cycles only
inside the accept window.

Fix: manual and hold mode never step; where their band's lock point lies in a margin zone FINE
keeps it as it stands (lock counted inside the outer window, as for auto mode's end band), and
manual mode fails only where vctl reaches vhi or vlo. Both cases then locked (manual band 7 at
667.6 ns, hold at 460.9 ns) and the logic bench read 0 failures of 21. The accept window's redraw
(failure note vwin-drift-window) already brought ff_cold's 600 MHz lock point inside the accept
window; manual and hold mode now lock wherever auto mode keeps a band as it stands.
