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
