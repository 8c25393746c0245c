# vwin: under mismatch the replica nodes X and Y go to a rail, so comparators never trip

Runs: the spe_mismatch bench's accept-margin measurement (DEV_WHAT=vwin of the development tool, 20
seeds, every vwin device drawn at 15 mV, an m = N line once at 15 mV / sqrt(N)) at tt, and the same
ramp deck run by hand with the replica nodes saved; the vwin bench at every corner; 2026-12-22.

What happened. With the first cut drawn, 14 of 20 seeds at tt had a comparator that never tripped.
The saved nodes show why: on every one of the 20 seeds X or Y sits near a rail for the whole ramp
(X at 0.02 to 0.11 V or 0.60 to 0.70 V on 19 seeds, nominal 0.565; Y at 0.02 to 0.11 V or 0.60 to
0.69 V on 18, nominal 0.265 to 0.31). X low makes vhi and vih high from 0 V (no rising edge);
Y high puts vil's trip above vdd. The hysteresis latch and the tails are not the cause: the comparators trip wherever
their threshold node stays inside the supply.

Cause. X and Y are current-ratio nodes: each balances a replica UP leg against a replica DN leg
whose ratio is set 9 % (X) and 4 % (Y) off the pump's. Swept alone at tt (vctl 0.4 V), the legs'
currents change only 2 % per 10 mV of X near 0.57 V and 0.3 % per 10 mV of Y between 0.15 and
0.39 V (output conductance, not the knee), so 1 % of ratio moves Y by about 30 mV. The ratio runs
through eight weak-inversion devices (Nprs, Nprd, Nxum against Nqp, Npt, Nnxs, Nnxd, Nxdm; gm/Id
21 to 29 /V, 30 to 45 % of current per 15 mV): its sigma, estimated from those, is near 1 in ln
units, ten to twenty-five times the offsets. No N at the pump's density buys that back within the power (sigma over sqrt(N) needs
N in the thousands). The pump's own window edges (|m| = 10 % with its 8 % built-in DN offset, cieda.pumpwindow)
are as soft, so a replica cannot place them to better than the pump's own mismatch does.

What was changed (kept): every parallel set is one line of one-fin devices with m = N at the first
cut's density, and the comparators and their reference carry four times the first cut's current
(56 uW at tt against 38). Nominal thresholds move at most 4 mV. The hand-run deck at tt: 10 of 20
seeds stuck with the split alone, 8 with the comparators at four times. DEV_WHAT=vwin with the kept
netlist: 8 of 20 stuck at tt, ss, ff and ff_cold, every one of them vhi or vih (X low: seeds 4, 5,
8, 9, 13, 15, 17, 18); Y no longer leaves vil untripped. Worst tripping seed: low margin -15.3,
-12.0, -10.4 and -15.3 mV, high margin 3.4, 2.0, 7.9 and 5.3 mV at tt, ss, ff and ff_cold.

At four times the current the 21-copy deck first stopped at ff_cold ("timestep too small" at the
nominal copy's second-stage output hq, 229 ns, as vhi fell back); 1 fF on each second-stage output
(Chq, Ciq, Clq, Cjq) lets it run. The same deck written by hand (the same devices and solver) still
fails its first operating point at ff_cold with this netlist, where the first cut's passes: the
point converges or not chaotically at -40 C (as in pump-static-convergence), so a later change to
vwin should rerun DEV_WHAT=vwin at ff_cold.

Tried and dropped: robust ratio nodes with a level shift. X as a whole UP leg against a quarter DN
leg and a tap current from the comparators' reference (X = the UP leg's knee less I x R, R scaled
with res_scale so the shift does not move with it); Y the image. Nominal at tt it sat on the first
cut's thresholds (vhi 0.560, vlo 0.255), but
- the knee drifts against the pump's 10 % edge with temperature: vhi 26 mV higher at ss and ff
  (125 C) than the first cut's, 11 mV outside the pump's window at ss; vlo 79 to 125 mV higher at
  125 C (the accept window about 90 mV narrower at ff);
- at low vctl the tracking reference's Iunit (3.8 uA at tt below 0.25 V, 11.8 uA at 0.56 V) no
  longer covers the quarter leg and the fixed tap on some seeds, and X falls to 0.1 to 0.3 V
  until vctl rises (seeds 4, 15, 16);
- the 21-copy ramp deck stopped ("timestep too small" at node nb, at the first point with KLU and at
  98 ns with either solver) where one copy ran.
- a second try kept X's legs (DN cut to 4/10 of its ten one-fin devices, so DN/UP near 0.37, 2.8
  sigma of the chain) and read X through a resistive divider (0.55 and 5.65 Mohm, a ratio, so
  neither res_scale nor a Vgs moves it): vhi came out 47, 72, 87 and 36 mV over the first cut's at
  tt, ss, ff and ff_cold. The knee sits 50 mV differently from the pump's 10 % edge across the
  corners, so a fixed shift that keeps vhi inside the pump's window at ff takes 45 to 55 mV off
  the window's top at tt and ff_cold.

Open: a threshold that is both robust to the replica chain's mismatch and placed inside the pump's
window at every corner: a knee-based node with a shift that follows the pump's edge over temperature,
or a window defined where the pump's current ratio is steep; and, for accept_margin_high at its
nominal 25 mV, an input-referred comparator offset near 1.5 mV (sigma), which the present topology
(diode loads, a second stage referred through a gain near 1.3) reaches only at several hundred times
the first cut's current (the high margin's sigma over the seeds is 39 mV in the first cut, 21 mV
at four times its current): resistor loads (no mismatch) and more first-stage gain are the way there.

Not landed (integration, 2026-12-22): with this cut's comparators (m = N lines at four times the
current) in the whole transistor loop, signoff sim of the loop bench at tt moved vctl by +1.6 mV a
pair over the first two pairs after the clamps' release (-5 to +2 uV with the first cut's
comparators), so the loop ran from its -1.2 ps preset to a -8.5 ps zero-charge offset and the
bench stopped (no pair at lock); at ff_cold loop_settled was missed, and loop600 at tt missed
loop600_start (1.13 ps) and loop600_settled. With the first cut's comparators back, the same
benches at tt and ss met all 14 rows (signoff sim). Cause not found in the time (the comparators'
inputs on vctl, their preset operating point in the loop deck, or their outputs into the logic);
the first cut's vwin is back in the product, and its fault patch with it. Its second cut stays open.
