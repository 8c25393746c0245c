# logic bench: the gap case stepped into a band near a harmonic of T

Runs: the logic bench at tt (signoff sim logic --corner tt, 2026-12-21), case search_gap, after
the search's first band moved from 3 to 2.

What happened. The case scaled band k + 1 alone, and steepened it by 3.2 /V about its lock point,
so that its lock point sat between vih and vhi. FINE then stepped from band k's lock point (near
vil) to band k + 1 at the same vctl, where the steepened band's 8d was about 3T: the phase detector
held that harmonic, vctl stayed near vil in band k + 1, and the search went on through bands 4 to 6
and never locked. With band 3 as the first band, the same recipe had happened to pass.

Fix: the gap is made on the other side. From the line of search_margin_high (band k's lock point
between vih and vhi), band k - 1 alone is scaled so that its lock point lies between vlo and vil.
FINE steps toward the faster band, where 8d at the step's vctl falls short of T and the phase
detector pulls vctl down to the lock point; from there a step back would enter the band it
rejected, so band k - 1 is accepted as it stands.
