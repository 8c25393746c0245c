* cpump: Cieda's charge pump, switched UP (PMOS) and DN (NMOS) mirrors of Iunit, 2-bit code, coarse DN leg
* up     in   UP request (high), full swing from pfd: one inv load (a dummy, as upb's)
* upb    in   complement of up: one inv, whose output drives the UP legs' NAND drivers
* dn     in   DN request (high): one inv, whose output drives the DN legs' NOR drivers
* dnb    in   complement of dn: one inv load (a dummy, as dn's)
* dnc    in   coarse DN pulse (high), one a reference cycle from cdet: one inv load
* i1 i0  in   pump code: Icp = (1 + code) x Iunit_pump, static between logic clock edges
* iref   io   bias sinks Iunit here, a seventh of the line's pull-down current at vctl; held near
*             vdd - 0.35 V by the PMOS diode below
* vlo    in   vctl below the window floor (high): every DN leg's switches, fine and coarse, held off (R7)
* vctl   out  control voltage, pumped into the filter capacitor
* vdd vss     supply
*
* Topology: plain switched current sources (the architecture, Blocks and ports): UP legs are PMOS
* mirrors of iref, DN legs NMOS mirrors of vgn (a PMOS copy of iref into an NMOS diode), each leg
* switched at its source, so vctl sees only mirror drains and no switch node shares charge with it.
* Each leg's switch is a T: two switches in series whose middle node is held at the far rail while
* the leg is off, so the switch next to the mirror has its gate at the rail and both ends near vctl,
* reverse-biased by 0.1 V or more across the window. One PMOS switch at Vgs = 0 leaks 30 nA a unit
* at ff 125 C, which the mirror passes into vctl; the T leaves under 4 nA for the whole pump (R3).
* Units: Iunit_pump = 2 x Iunit (each unit mirror 24 fins against the 12-fin diode); legs
* base (1 unit), i0 (1 unit), i1 (2 units): Icp = (1 + code) x Iunit_pump; the coarse DN leg is 2
* units on dnc. The code gates each leg's driver (NAND for UP, NOR for DN) and every mirror gate
* stays biased: a leg with its mirror gate at the rail left a floating node (design failure note
* pump-floating-leg). vlo holds every DN driver off, fine and coarse (R7).
* Mirrors: l = 60n in weak inversion (0.3 to 1.7 uA a fin over the window) for headroom and low
* DIBL. The DN reference
* copies 11/12 of iref, so DN runs 8 % under UP at full headroom: the +-10 % window then reaches
* 0.51 V at ss, where UP runs out of headroom first, and 0.19 V below.
* Each off leg's mirror source floats between a reverse-biased switch and a stopped mirror; 1 Gohm
* to vctl holds it for the solver (see the note by those resistors).
* 200 fF (ideal, x cap_scale) on iref and on vgn holds the mirror gates while the legs' sources
* swing 0.3 V: without it the gates moved 40 mV and the pulse charge by 25 %.
* Drivers: each pfd output sees one inv; two inverters at fanout 2..3 and the leg's NAND or NOR
* follow, sized so that 40 ps UP and DN pulses together deliver equal charge (bench pump_offset).
*
* Loop gain (R9): G = Icp x K_line / C_F, C_F = 0.7 pF x cap_scale (lpf). Iunit follows the line's
* own current (bias), so G keeps the line's gm/Id and loses its current and capacitance; each
* band's code is the logic's table (IcpByBand), which cieda.codetable sets from the model bench's
* fits at every corner.
*
* Pump bench (benches/pump.py through signoff sim, the self-biased bias block on iref), 2026-12-21:
*                                   tt       ss       ff       ff_cold
*   window, UP/DN within 10 % (V)   0.184    0.168    0.166    0.189
*                                   0.564    0.514    0.567    0.606
*   mismatch at its middle (%)      +2.7     +2.1     +1.6     +2.7
*   Icp code 0 / code 3 (uA)        11.1/44  6.9/28   14.8/59  17.8/71   (window's middle)
*   Icp code 0 at the lower edge    7.5      4.7      9.6      11.9      uA
*   coarse leg (uA)                 22       14       29       35
*   leakage into vctl, worst (nA)   -0.34    -3.2     -3.8     -0.49   (pump, filter, comparators)
*   R3: leak x T / Icp, 1.2 GHz     0.013    0.20     0.19     0.011   ps (0.5 allowed; code 0,
*                       600 MHz     0.026    0.40     0.39     0.023   each vctl's own Icp)
*   40 ps UP+DN pulses: code 3 at   +2.09    +3.80    +2.31    +0.54   ps of phase error
*   1.2 GHz / code 1 at 600 MHz     +0.74    +2.22    +1.09    -0.68
*   DN with vlo high (nA)           0.03     0.03     0.07     0.05
*   static power (uW)               16.1     9.6      22.0     27.5
* The pulse figures are charge-balance errors that do not scale with Icp (the drivers' and switches'
* own charge): they were balanced for a fixed 10 uA Iunit, and with Iunit from 2 to 18 uA over the
* corners and the window they reach 3.8 ps at ss (rebalancing them is the static phase error's
* mismatch step). Toward the window's edges the DC mismatch (up to 10 %) adds up to 4 ps at a 40 ps
* overlap (the architecture's 1.2 ps item assumes 3 % at the lock point).

.include ../build/xschem/inv.spice
.include ../build/xschem/nand2.spice
.include ../build/xschem/nor2.spice

.subckt cpump up upb dn dnb dnc i1 i0 iref vlo vctl vdd vss

* ---- DN leg enables (static): leg k on while its code bit is set and vlo is low ----
xvl vlo vlob vdd vss inv
xe1 i0 vlob e1b vdd vss nand2
xe2 i1 vlob e2b vdd vss nand2

* ---- UP reference: PMOS diode holding iref, behind a replica of a leg's two on switches ----
Nprs1 prs1 vss vdd vdd pmos_lvt l=20n nfin=4 ; replica of a unit's upper UP switch at half current
Nprs2 prs2 vss prs1 vdd pmos_lvt l=20n nfin=4 ; replica of a unit's lower UP switch
Npd iref iref prs2 vdd pmos_lvt l=60n nfin=12 ; Iunit diode: half a unit mirror (ratio 2)
Ciref iref vss {cwire}
Cirefd iref vdd {200f*cap_scale} ; holds iref against the legs' switching kicks (Cgs x source swing)
Cprs1 prs1 vss {cwire}
Cprs2 prs2 vss {cwire}

* ---- DN reference: a PMOS copy of iref into the NMOS diode vgn ----
Npcs1 pcs1 vss vdd vdd pmos_lvt l=20n nfin=4 ; replica UP switches, as the reference
Npcs2 pcs2 vss pcs1 vdd pmos_lvt l=20n nfin=4 ; replica UP switches, as the reference
Npc vgn iref pcs2 vdd pmos_lvt l=60n nfin=11 ; 9.2 uA copy of iref: DN 8 % under UP centres the window
Nnd vgn vgn ncs2 vss nmos_lvt l=60n nfin=12 ; diode: half a unit DN mirror
Nncs2 ncs2 vdd ncs1 vss nmos_lvt l=20n nfin=4 ; replica of a unit's upper DN switch at half current
Nncs1 ncs1 vdd vss vss nmos_lvt l=20n nfin=4 ; replica of a unit's lower DN switch
Cvgnd vgn vss {200f*cap_scale} ; holds vgn against the legs' switching kicks (Cgs x source swing)
Cpcs1 pcs1 vss {cwire}
Cpcs2 pcs2 vss {cwire}
Cvgn vgn vss {cwire}
Cncs1 ncs1 vss {cwire}
Cncs2 ncs2 vss {cwire}

* ---- inputs: each of the pfd's four outputs sees one inv ----
xbu upb up1 vdd vss inv
xbd dn dn1 vdd vss inv
xyu up yu vdd vss inv
xyd dnb yd vdd vss inv
* two more inverters at fanout 2..3 each, so every edge into the drivers is a few ps
Nbu2p up2 up1 vdd vdd pmos_lvt l=20n nfin=4 ; UP buffer, second inverter
Nbu2n up2 up1 vss vss nmos_lvt l=20n nfin=3 ; UP buffer, second inverter
Nbu3p upi up2 vdd vdd pmos_lvt l=20n nfin=12 ; UP buffer, third: into 32 fins of NAND inputs
Nbu3n upi up2 vss vss nmos_lvt l=20n nfin=8 ; UP buffer, third
Nbd2p dn2 dn1 vdd vdd pmos_lvt l=20n nfin=4 ; DN buffer, second inverter
Nbd2n dn2 dn1 vss vss nmos_lvt l=20n nfin=3 ; DN buffer, second inverter
Nbd3p dni dn2 vdd vdd pmos_lvt l=20n nfin=12 ; DN buffer, third: into 48 fins of NOR inputs
Nbd3n dni dn2 vss vss nmos_lvt l=20n nfin=8 ; DN buffer, third
Cup2 up2 vss {cwire}
Cupi upi vss {cwire}
Cdn2 dn2 vss {cwire}
Cdni dni vss {cwire}

* ---- UP drivers: NAND(upi, enable), low = leg on ----
Nua0p ub0 upi vdd vdd pmos_lvt l=20n nfin=4 ; base leg driver, rise (leg off)
Nua0e ub0 vdd vdd vdd pmos_lvt l=20n nfin=4 ; enable input tied on, as the coded legs' NAND
Nua0n ub0 upi ua0m vss nmos_lvt l=20n nfin=4 ; fall (leg on), series pair
Nua0f ua0m vdd vss vss nmos_lvt l=20n nfin=4 ; enable tied on
Nua1p ub1 upi vdd vdd pmos_lvt l=20n nfin=4 ; i0 leg driver
Nua1e ub1 i0 vdd vdd pmos_lvt l=20n nfin=4 ; i0 low: leg held off
Nua1n ub1 upi ua1m vss nmos_lvt l=20n nfin=4 ; fall (leg on), series pair
Nua1f ua1m i0 vss vss nmos_lvt l=20n nfin=4 ; enable
Nua2p ub2 upi vdd vdd pmos_lvt l=20n nfin=8 ; i1 leg driver, two units
Nua2e ub2 i1 vdd vdd pmos_lvt l=20n nfin=8 ; i1 low: leg held off
Nua2n ub2 upi ua2m vss nmos_lvt l=20n nfin=8 ; fall (leg on), series pair
Nua2f ua2m i1 vss vss nmos_lvt l=20n nfin=8 ; enable
Cub0 ub0 vss {cwire}
Cub1 ub1 vss {cwire}
Cub2 ub2 vss {cwire}
Cua0m ua0m vss {cwire}
Cua1m ua1m vss {cwire}
Cua2m ua2m vss {cwire}

* ---- DN drivers: NOR(dni, enable complement), high = leg on ----
Nda0p da0m dni vdd vdd pmos_lvt l=20n nfin=8 ; base leg driver, rise (leg on), series pair
Nda0e db0 vlo da0m vdd pmos_lvt l=20n nfin=8 ; enable: off while vlo
Nda0n db0 dni vss vss nmos_lvt l=20n nfin=4 ; fall (leg off)
Nda0f db0 vlo vss vss nmos_lvt l=20n nfin=4 ; vlo: leg held off
Nda1p da1m dni vdd vdd pmos_lvt l=20n nfin=8 ; i0 leg driver
Nda1e db1 e1b da1m vdd pmos_lvt l=20n nfin=8 ; enable
Nda1n db1 dni vss vss nmos_lvt l=20n nfin=4 ; fall (leg off)
Nda1f db1 e1b vss vss nmos_lvt l=20n nfin=4 ; i0 low or vlo: leg held off
Nda2p da2m dni vdd vdd pmos_lvt l=20n nfin=16 ; i1 leg driver, two units
Nda2e db2 e2b da2m vdd pmos_lvt l=20n nfin=16 ; enable
Nda2n db2 dni vss vss nmos_lvt l=20n nfin=8 ; fall (leg off)
Nda2f db2 e2b vss vss nmos_lvt l=20n nfin=8 ; i1 low or vlo: leg held off
Cdb0 db0 vss {cwire}
Cdb1 db1 vss {cwire}
Cdb2 db2 vss {cwire}
Cda0m da0m vss {cwire}
Cda1m da1m vss {cwire}
Cda2m da2m vss {cwire}

* ---- UP legs: a T switch (upper, lower, middle pull-down) into each mirror ----
* Off, the middle node sits at vss, so the lower switch has both ends near vctl and its gate at
* vdd: reverse-biased by 0.2 V or more, it leaks three decades less than a switch at Vgs = 0.
Nu0a u0a ub0 vdd vdd pmos_lvt l=20n nfin=8 ; upper switch, one unit: 23 mV drop at ss
Nu0k u0a ub0 vss vss nmos_lvt l=20n nfin=1 ; off: middle node to vss
Nu0b u0s ub0 u0a vdd pmos_lvt l=20n nfin=8 ; lower switch
Nu0m vctl iref u0s vdd pmos_lvt l=60n nfin=24 ; unit mirror, 2 Iunit in weak inversion: headroom
Nu1a u1a ub1 vdd vdd pmos_lvt l=20n nfin=8 ; upper switch, one unit
Nu1k u1a ub1 vss vss nmos_lvt l=20n nfin=1 ; off: middle node to vss
Nu1b u1s ub1 u1a vdd pmos_lvt l=20n nfin=8 ; lower switch
Nu1m vctl iref u1s vdd pmos_lvt l=60n nfin=24 ; unit mirror
Nu2a u2a ub2 vdd vdd pmos_lvt l=20n nfin=16 ; upper switch, two units
Nu2k u2a ub2 vss vss nmos_lvt l=20n nfin=1 ; off: middle node to vss
Nu2b u2s ub2 u2a vdd pmos_lvt l=20n nfin=16 ; lower switch
Nu2m vctl iref u2s vdd pmos_lvt l=60n nfin=24 ; unit mirror, first of two
Nu2n vctl iref u2s vdd pmos_lvt l=60n nfin=24 ; unit mirror, second of two
Cu0a u0a vss {cwire}
Cu0s u0s vss {cwire}
Cu1a u1a vss {cwire}
Cu1s u1s vss {cwire}
Cu2a u2a vss {cwire}
Cu2s u2s vss {cwire}
* Off, a leg's mirror source (u*s) sits between a reverse-biased switch and a mirror that has
* stopped: in silicon junction leakage holds it, in the models nothing does, and the solver fails
* (see the design failure note pump-floating-leg). 1 Gohm to vctl holds it: 1 nS, zero current at
* rest, 0.3 nA while the leg is on (2e-5 of a unit), a time constant of 0.6 us against 1.7 ns.
Ru0s u0s vctl {1g*res_scale} ; 1 nS: holds the off leg's mirror source for the solver
Ru1s u1s vctl {1g*res_scale} ; 1 nS: holds the off leg's mirror source for the solver
Ru2s u2s vctl {1g*res_scale} ; 1 nS: holds the off leg's mirror source for the solver

* ---- DN legs, the NMOS image: middle node to vdd while off ----
Nd0m vctl vgn d0s vss nmos_lvt l=60n nfin=24 ; unit mirror, 2 Iunit
Nd0b d0s db0 d0a vss nmos_lvt l=20n nfin=8 ; upper switch, one unit
Nd0k d0a db0 vdd vdd pmos_lvt l=20n nfin=1 ; off: middle node to vdd
Nd0a d0a db0 vss vss nmos_lvt l=20n nfin=8 ; lower switch
Nd1m vctl vgn d1s vss nmos_lvt l=60n nfin=24 ; unit mirror
Nd1b d1s db1 d1a vss nmos_lvt l=20n nfin=8 ; upper switch, one unit
Nd1k d1a db1 vdd vdd pmos_lvt l=20n nfin=1 ; off: middle node to vdd
Nd1a d1a db1 vss vss nmos_lvt l=20n nfin=8 ; lower switch
Nd2m vctl vgn d2s vss nmos_lvt l=60n nfin=24 ; unit mirror, first of two
Nd2n vctl vgn d2s vss nmos_lvt l=60n nfin=24 ; unit mirror, second of two
Nd2b d2s db2 d2a vss nmos_lvt l=20n nfin=16 ; upper switch, two units
Nd2k d2a db2 vdd vdd pmos_lvt l=20n nfin=1 ; off: middle node to vdd
Nd2a d2a db2 vss vss nmos_lvt l=20n nfin=16 ; lower switch
Cd0a d0a vss {cwire}
Cd0s d0s vss {cwire}
Cd1a d1a vss {cwire}
Cd1s d1s vss {cwire}
Cd2a d2a vss {cwire}
Cd2s d2s vss {cwire}
Rd0s d0s vctl {1g*res_scale} ; 1 nS: holds the off leg's mirror source for the solver
Rd1s d1s vctl {1g*res_scale} ; 1 nS: holds the off leg's mirror source for the solver
Rd2s d2s vctl {1g*res_scale} ; 1 nS: holds the off leg's mirror source for the solver

* ---- coarse DN leg: two units on dnc and not vlo ----
xc1 dnc dcb vdd vss inv
xc2 dcb vlo dcd vdd vss nor2
Ndcm vctl vgn dcs vss nmos_lvt l=60n nfin=24 ; unit mirror, first of two
Ndcn vctl vgn dcs vss nmos_lvt l=60n nfin=24 ; unit mirror, second of two
Ndcb dcs dcd dca vss nmos_lvt l=20n nfin=16 ; upper switch, two units at the fine legs' density: 2 x Iunit_pump
Ndck dca dcd vdd vdd pmos_lvt l=20n nfin=1 ; off: middle node to vdd
Ndca dca dcd vss vss nmos_lvt l=20n nfin=16 ; lower switch
Cdca dca vss {cwire}
Cdcs dcs vss {cwire}
Rdcs dcs vctl {1g*res_scale} ; 1 nS: holds the off leg's mirror source for the solver

.ends cpump
