# logic: the search cases' lock points did not land where the cases placed them

**Seen:** logic bench, 2026-12-21. (1) Outside signoff, with guessed typical parameters: case
search_gap (band 3's lock point for 1.2 GHz put between vlo and vil, band 4's range narrowed
toward its slow end until its lock point lay between vih and vhi, cfg_lockcnt 8) passed, and
passed as well with a mutant of the logic that never accepts a band as it stands. (2) Through
signoff at tt, with the fitted model: search_margin_high (band 3's lock point put between vih and
vhi by a scale on every delay) failed, band 3 locking at 0.518 V inside the accept window, and
search_gap failed the same way in band 4.

**Cause:** (1) the rule was never reached. The narrowing had halved band 4's K_line and so the
loop gain, vctl crept toward the lock point, spent over 8 logic cycles inside the accept window
with win_ok on its way, and LOCKED came there; LOCKED watches only the outer window. (2) The upper
margin zone (26 mV at tt) lies on the flat top of a band, where K_line is about 0.65 ps/mV, a
quarter of its middle's; there the model's line, 1 to 2 % faster than its table (reported on the
model), put the lock point 25 mV below the placed one, out of the zone.

**Fix:** the search cases that judge a band in FINE keep cfg_lockcnt at its reset value 32, the
chip's own judgement. A case places a lock point by scaling every delay and then scaling the
placed band alone and steepening it about the lock point (a tilt of ln d) to at least 4 /V of
ln d (K_line 3.3 ps/mV at 1.2 GHz), so that a 2 % error of the line moves it about 5 mV; the gap is
made by band 4 alone scaled and steepened so that its lock point lies between vih and vhi, its
gain kept. At tt the lock points then land 5 to 8 mV from the placed ones, inside their zones, all
four search cases pass, and the mutant fails search_gap (no lock within the run's bound, bands 3
and 4 in turn).
