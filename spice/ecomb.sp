* ecomb: edge combiner with trigger latch, four taps in, 2x clock out

.include ../build/xschem/inv.spice
.include ../build/xschem/oc_dly.spice
.include ../build/xschem/dffr.spice

.subckt ecomb i0 i1 i2 i3 arm out outb vdd vss

* inputs: inv loads, pulse signals
xin0 i0 ib0 vdd vss inv
xin1 i1 ib1 vdd vss inv
xin2 i2 ib2 vdd vss inv
xin3 i3 ib3 vdd vss inv
xt0 ib0 t0 vdd vss inv
xt1 ib1 t1 vdd vss inv
xt2 ib2 t2 vdd vss inv
xt3 ib3 t3 vdd vss inv
xc0 ib0 c0 vdd vss oc_dly
xd0 c0 d0 vdd vss oc_dly
xc1 ib1 c1 vdd vss oc_dly
xd1 c1 d1 vdd vss oc_dly
xc2 ib2 c2 vdd vss oc_dly
xd2 c2 d2 vdd vss oc_dly
xc3 ib3 c3 vdd vss oc_dly
xd3 c3 d3 vdd vss oc_dly

* set (i0, i2): qb down and q up, through en / enn
Ns0t qb t0 m0 vss nmos_lvt l=20n nfin=4 ; 4 fins: past the 1-fin keeper in under 10 ps
Ns0d m0 d0 se vss nmos_lvt l=20n nfin=4 ; 4 fins: as Ns0t, pulse's end
Ns2t qb t2 m2 vss nmos_lvt l=20n nfin=4 ; 4 fins: as Ns0t
Ns2d m2 d2 se vss nmos_lvt l=20n nfin=4 ; 4 fins: as Ns0d
Nsen se en vss vss nmos_lvt l=20n nfin=6 ; 6 fins: shared, half the pairs' resistance
Ns0p q ib0 p0 vdd pmos_lvt l=20n nfin=6 ; 6 fins: q rises as fast as qb falls
Ns0c p0 c0 sp vdd pmos_lvt l=20n nfin=6 ; 6 fins: as Ns0p, pulse's end
Ns2p q ib2 p2 vdd pmos_lvt l=20n nfin=6 ; 6 fins: as Ns0p
Ns2c p2 c2 sp vdd pmos_lvt l=20n nfin=6 ; 6 fins: as Ns0c
Nsep sp enn vdd vdd pmos_lvt l=20n nfin=8 ; 8 fins: shared, as Nsen

* reset (i1, i3): the mirror of set, shared devices on
Nr1t q t1 m1 vss nmos_lvt l=20n nfin=4 ; 4 fins: mirror of Ns0t
Nr1d m1 d1 re vss nmos_lvt l=20n nfin=4 ; 4 fins: mirror of Ns0d
Nr3t q t3 m3 vss nmos_lvt l=20n nfin=4 ; 4 fins: mirror of Ns0t
Nr3d m3 d3 re vss nmos_lvt l=20n nfin=4 ; 4 fins: mirror of Ns0d
Nren re vdd vss vss nmos_lvt l=20n nfin=6 ; 6 fins: mirror of Nsen, gate on
Nr1p qb ib1 p1 vdd pmos_lvt l=20n nfin=6 ; 6 fins: mirror of Ns0p
Nr1c p1 c1 rp vdd pmos_lvt l=20n nfin=6 ; 6 fins: mirror of Ns0c
Nr3p qb ib3 p3 vdd pmos_lvt l=20n nfin=6 ; 6 fins: mirror of Ns0p
Nr3c p3 c3 rp vdd pmos_lvt l=20n nfin=6 ; 6 fins: mirror of Ns0c
Nrep rp vss vdd vdd pmos_lvt l=20n nfin=8 ; 8 fins: mirror of Nsep, gate on

* latch: weak keeper, cleared unless armed
Nkp1 q qb vdd vdd pmos_lvt l=20n nfin=1 ; 1 fin: holds only between pulses
Nkn1 q qb vss vss nmos_lvt l=20n nfin=1 ; 1 fin: as Nkp1
Nkp2 qb q vdd vdd pmos_lvt l=20n nfin=1 ; 1 fin: as Nkp1
Nkn2 qb q vss vss nmos_lvt l=20n nfin=1 ; 1 fin: as Nkp1
Ncl q enn vss vss nmos_lvt l=20n nfin=2 ; 2 fins: q low against the keeper
Ncd qb vss vss vss nmos_lvt l=20n nfin=2 ; 2 fins, off: Ncl's load on qb

* trigger: arm sampled on i3's rise
xarm arm armb vdd vss inv
xen arm t3 armb en enn vdd vss dffr
* dummies: i3's clock load on t0..t2
xdm0 t0 dm0 vdd vss inv
xdm1 t1 dm1 vdd vss inv
xdm2 t2 dm2 vdd vss inv

* outputs, cross-coupled to align crossings
Nop out qb vdd vdd pmos_lvt l=20n nfin=3 ; 3 fins: XOR's 3 N + 4 P fins, rise = fall
Non out qb vss vss nmos_lvt l=20n nfin=2 ; 2 fins: as Nop
Nobp outb q vdd vdd pmos_lvt l=20n nfin=3 ; 3 fins: as Nop
Nobn outb q vss vss nmos_lvt l=20n nfin=2 ; 2 fins: as Non
Nxp1 out outb vdd vdd pmos_lvt l=20n nfin=1 ; 1 fin: a third of the drive
Nxn1 out outb vss vss nmos_lvt l=20n nfin=1 ; 1 fin: as Nxp1
Nxp2 outb out vdd vdd pmos_lvt l=20n nfin=1 ; 1 fin: as Nxp1
Nxn2 outb out vss vss nmos_lvt l=20n nfin=1 ; 1 fin: as Nxp1

* wire loads
Cm0 m0 vss {cwire}
Cm1 m1 vss {cwire}
Cm2 m2 vss {cwire}
Cm3 m3 vss {cwire}
Cp0 p0 vss {cwire}
Cp1 p1 vss {cwire}
Cp2 p2 vss {cwire}
Cp3 p3 vss {cwire}
Cse se vss {cwire}
Cre re vss {cwire}
Csp sp vss {cwire}
Crp rp vss {cwire}
Cq q vss {cwire}
Cqb qb vss {cwire}
Cout out vss {cwire}
Coutb outb vss {cwire}
.ends ecomb
