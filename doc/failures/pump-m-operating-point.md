# pump: the second cut's m = N mirrors match, but the pump window's DC sweep finds no point

Runs: the pump's second cut (below) in the pump window sub-deck (cieda.pumpwindow, eight pumps with
their bias blocks) at tt, and the spe_mismatch bench's ratio deck (cieda.spe.draw split=False, 20
seeds and the nominal, UP alone and DN alone, vctl held) through signoff sim at tt and outside
signoff one seed a deck at tt, ss, ff and ff_cold, 2026-12-22.

The cut: every matching device one line of one-fin devices with m = N at the first cut's density
(0.46 uA a fin at tt's lock point) and lengths; the legs and Iunit five times the first cut's (a
unit leg m = 120, its switches m = 40; the seven-stack Nus m = 60, Nuv m = 15, Nuf m = 5; Npd
m = 60), the DN reference fifteen times (Npc m = 165, Nnd m = 180: static current only); the leg
drivers five first-cut drivers in parallel, behind two more inverters a side (the pfd's load kept);
Nu2m/Nu2n, Nd2m/Nd2n and Ndcm/Ndcn one line each.

What happened: matching as planned. sigma(Iup/Idn) and sigma(Icp) over the seeds, one deck a seed:
tt code 0 4.31 % and 3.71 % (19 seeds; vctl 0.3725 V), tt code 2 2.58 % and 3.61 %, ss code 3
1.96 % and 2.41 %, ss code 0 3.14 % and 2.71 %, ff code 1 2.53 % and 2.29 %, ff code 0 3.28 % and
2.80 % (first cut at tt: 46 % and 33 %, code 2; 44.7 % and 40.1 %, code 0). Icp 54.9 uA at tt code
0 (5.0 x). But no operating point: the window sweep stops at vctl 0.154 V with KLU (gmin and source
stepping fail, "trouble with node xpw_cpu0.vlob") and stalls past five minutes with SPARSE, so
every bench that reads the window stops; the bench's 42-pump ratio deck ran over five minutes with
either solver; one seed a deck, tt lost seed 2 with both solvers and ff_cold every seed, the
nominal too. A single pump's op at any vctl solves; its sweep does not (each point needs
transient op). Bisected at the first cut's own sizes (tt, one pump, UP on, code 0): any group of
the mirrors, or of the switches, written nfin=1 m=N (or nfin=2 m=N/2) stops the sweep; each
mirror alone so written, the drivers with m, the seven-stack with m, and the same sizes written as
one nfin = N instance all sweep in 6 s. The pump with DN on at code 3 sweeps (every DN leg on);
with DN legs off it does not. A 100 Mohm hold on the off legs' sources instead of 1 Gohm, the DN
legs' keepers at m = 40, no hold on the DN legs, itl1/itl2 = 1000, and the devices' thermal terminal tied to vss (the model's internal Temp node, named in singular-matrix warnings) did not help.

Cause: not found. It is not the circuit's point (single ops solve, and the same devices as one
instance sweep): Newton in the OSDI BSIM-CMG devices written with m, with more than one such line
on the off DN legs' nodes, fails from point to point. The spe-split-mirror-op note met the same
with separate one-fin instances.

Open: the second cut's sizes meet sigma(Iup/Idn) at most 5 % and Icp at most 10 % at tt, ss and ff
(ff_cold not measured), with little margin at tt code 0; they land only when the window's sweep,
the bench's ratio deck and ff_cold solve. Next: a small deck (two m lines on an off DN leg) to
take to ngspice's OSDI m handling; or the off legs' source and middle nodes held by something the
devices do not make stiff.

## Keepers on the off legs' mirror sources (2026-12-22)

Runs: a small deck outside signoff at tt (below); the pump window sub-deck at tt outside signoff;
signoff sim line at tt, ss, ff and ff_cold, signoff sim devspe (spe_dev.py, DEV_WHAT=ratio, 20
seeds) at tt and signoff sim pump at tt, with the second cut plus keepers; the failing decks of
those runs rerun outside signoff with other keepers, 2026-12-22.

The small deck: two off DN legs and nothing else, vgn held at 0.25 V, vctl swept 0 to 0.7 V:

    Vdd vdd 0 0.7
    Vgn vgn 0 0.25
    Vx vctl 0 0
    Nd1m vctl vgn d1s 0 nmos_lvt l=60n nfin=1 m=120
    Nd1b d1s 0 d1a 0 nmos_lvt l=20n nfin=1 m=40
    Nd1k d1a 0 vdd vdd pmos_lvt l=20n nfin=1
    Nd1a d1a 0 0 0 nmos_lvt l=20n nfin=1 m=40
    Rd1s d1s vctl 1g
    (leg 2 the same with m=240 and m=80)
    .options method=trap klu
    dc Vx 0 0.7 0.01

It stops at vctl 0.37 V (gmin and source stepping and transient op fail). One leg alone sweeps (at
m = 120/40, 240/80 or 480/160); the two legs sweep at equal m (120/40 twice) and with nfin = N in
place of m = N. With m the floating sources' solution jitters from point to point (v(d2s) - vctl
-0.51, -1.16, -0.71, -2.84 mV at 0.30 to 0.33 V); with nfin it is smooth (-0.55, -0.91, -1.49,
-2.38 mV). Options: abstol=1e-10 sweeps, abstol=1e-15 fails at the first point; reltol=1e-4,
vntol=1e-9, gmin=1e-15 or 1e-10 and noopiter still stop; rshunt=1e9 sweeps (1 nS on every node: not
usable beside nA leakage figures). Each m line split in two lines of m/2 still stops (at 0.46 V).
So Newton on the m lines' nearly floating nodes does not settle
within the current tolerance, and two such subcircuits rarely settle at the same iteration; the
kit's BSIM-CMG has no $limit, so m is OpenVAF's mfactor alone. Open: take this deck to ngspice and
OpenVAF (m against nfin).

Keeper, one-fin, to vctl: NMOS gated by the UP leg's switch drive (ub), PMOS by the DN leg's (db) and
the coarse leg's (dce); while a leg is on its keeper's gate is beyond both terminals (measured at tt
over vctl 0.1 to 0.6 V: under 4 pA into vctl, against the 1 Gohm hold's 0.3 nA). The small deck then
sweeps; the window sub-deck sweeps at tt in 6.6 s (was: stops at 0.154 V); signoff sim line met at
tt (window 0.18433 to 0.56403 V), ss (0.16815 to 0.51363 V) and ff (0.16623 to 0.56658 V), the
windows within 0.6 mV of the first cut's in runs/signoff; the 42-pump ratio deck at tt solves
(code 2, vctl 0.3728 V: Iup/Idn 1.0278 nominal, sigma 3.35 %, 0.976 to 1.103; Icp 164.8 uA, sigma
3.90 %; the keepers' draws shift every later instance's seed, so these are not the seeds above).
But line at ff_cold stops at the last point (vctl = vdd, where the UP keepers' NMOS has Vgs = 0;
216 s of core, with transient op on the way), and signoff sim pump at tt stops in static_other
(vctl 0.19 V, pumps with every leg off) and static (at 0 V). abstol=1e-10 in those two decks did not
help (no point in 150 s). A transmission gate in place of each keeper (the other half gated by the
leg's middle node, which the k device holds at the far rail) was worse: the tt window stops at
vctl = vdd, the ff_cold window and static_other find no point in 150 to 200 s; with the gate on the
UP legs only, ff_cold none; on the DN legs only, static_other none.

Cause, as far as found: the off legs' sources held only by devices at or near cut-off (their own
switches and mirrors, m lines) leave Newton at the current tolerance; a keeper cures it only where
it conducts well, and none of one polarity conducts over 0..vdd at ff_cold. Not landed: the worktree
keeps the first cut. Open: the ngspice/OpenVAF report; the m split tried in the small deck only; per-point
operating points in pumpwindow not tried (pump.py's static decks, outside this block, would need
the same).
