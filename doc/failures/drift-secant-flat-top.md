# drift step: the secant stalled on a band's flat top (ff_cold)

Runs: the model bench with its drift step at every corner (signoff sim signoff/cieda.toml model,
on commit 1175cbe with the step), 2026-12-24.

What happened: at ff_cold the bench stopped with "band 4: the lock point of 833.3 ps lies between
0.5127 and 0.5637 V after 6 runs". Band 4 held at 125 C has its 1.2 GHz lock point high in the
window, where the tuning curve flattens; once two chain points bracketed it, each log-linear
interpolation landed next to the same end of the bracket (the curve bends away from the chord), so
the far end never moved and six runs left a 51 mV bracket.

Fix: once bracketed, the next point lies halfway between the interpolation and the bracket's middle,
so each run at least narrows the bracket by a quarter; eight runs at most, and a bracket of 10 mV or
less ends the search (cieda.drift.lock_at). The step then ran at every corner in 18 to 21 chain
runs an end (CI 0df9dfc).
