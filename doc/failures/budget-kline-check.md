# budget: K_line through the edge sensitivity read 37 % low

Seen: budget bench, ss, 2026-12-21 (signoff sim). The check of the edge sensitivity, K_line as
8 x the integral of Gamma times each node's current per volt of vctl (from the .noise decks' DC
points), read -797 ps/V against the chain's -1268 ps/V.

Cause: the check held pbias while stepping vctl. In the line pbias follows vctl through the bias
block's replica (dpbias/dvctl = -0.44 at the lock point), so a step of vctl also speeds every
pull-up: the chain's K_line carries both.

Fix: K_line through the edge sensitivity is 8 (k_vctl + k_pbias dpbias/dvctl), dpbias/dvctl from
the bias block's DC sweep in the same run: -1242 ps/V, 2.0 % from the chain's (-1292 against
-1289 ps/V, +0.2 %, once the ISF ran at the fitted lock vctl; +0.6 % at tt). The bench prints it
(kline_isf_ps_per_v, kline_isf_err_pct) and stops where it is over 20 % off, so the ISF's scale
and the node currents are checked against a delay measured by other means in every run.
