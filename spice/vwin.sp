* vwin: Cieda's window comparators on vctl, thresholds from replicas of the pump's legs
* vctl   in   control voltage (gate loads only)
* vhi    out  vctl above the pump window's upper edge (UP mirror out of headroom), full swing
* vlo    out  vctl below the lower edge (DN mirror out of headroom); cuts cpump's DN legs (R7)
* vih    out  vctl above the upper edge less m_hi: outside the accept window (R5, R6)
* vil    out  vctl below the lower edge plus m_lo: outside the accept window
* vdd vss     supply
*
* Thresholds (R5, R6). The window edge is where cpump's UP and DN currents differ by 10 %
* (cieda.pumpwindow). Two replica nodes find it. On node X an eighth of a UP leg (switches on,
* mirror at the pump's current density) sources into an eighth of a DN leg; the DN replica is
* biased 9 % under the pump's own DN/UP ratio (11/12), so X settles where UP has lost 9 % to its
* headroom: the upper edge. On node Y the DN replica is biased 4 % over the pump's ratio, so Y
* settles where DN has lost headroom: above the lower edge. The lower edge lies where the mismatch
* curve is flat (DN droops slowly), so a few % of bias moves Y by tens of mV; 4 % (not the 10 % of
* the definition) keeps Y about 25 mV over the edge at 125 C, where the line's gm/Id, and with it
* the loop gain, falls steeply toward the window's floor (design failure note vwin-tracking-replica),
* and 80 to 110 mV over it at 25 C and -40 C. The replicas track process,
* supply and temperature as the pump does, and their current follows vctl as the pump's does: the
* pump's unit current is a seventh of the line's pull-down current at vctl (bias), and the window's
* edges move with the current (an edge where UP runs out of headroom sits lower at a larger current),
* so the replicas are biased from a copy of the bias block's sink at vctl, a quarter of it into each
* replica branch, through nq and pt, which stand for nb and pb in the same mirror steps (a step
* more or less moves a ratio by a few % through the devices' output conductance, and Y by
* hundreds of mV). The comparators' tails and margins keep the (vdd - Vgs) / R reference.
*
* Drift margin m (second review finding, issue 4, case 2). A running part keeps its band while the
* temperature moves, and at fixed frequency vctl then moves by as much as the starve devices' gate
* voltage at fixed current. On this kit's NMOS (l = 20n and 40n, every process corner), from -40 C
* to 125 C: 60 mV near the window's floor (vctl 0.25 V; hot is faster there, so vctl falls as the
* part warms) and 15..40 mV near its top (0.50..0.55 V, past the zero-temperature-coefficient point
* near 0.45 V). So m is split: m_lo = 60 mV above the lower edge, m_hi = 25 mV below the upper
* edge. The architecture's band overlap budget of about 40 % spends 2 m + 10 % drift: here
* m_lo + m_hi = 85 mV, 27 % of the narrowest window (ss, 0.31 V), and 27 % + 10 % = 37 %.
* Each margin is a resistor in the source of a comparator's threshold-side input, carrying half
* the tail current: m = (I_tail / 2) x R, with R x res_scale against a current of 1/(R x res_scale),
* so m follows (vdd - Vgs). The replica nodes move with vctl (their current follows it), so a
* margin in vctl is m / (1 - dX/dvctl): X falls by about 0.15 V a volt near the top, so m_hi is
* set at 28 mV for 25 mV of vctl; Y rises with vctl, so m_lo in vctl comes out a few mV over its m.
*
* Comparators: a differential pair with a cross-coupled load (internal hysteresis: the cross
* devices are a quarter of the diode loads), then a second stage and an inv. The pair type is
* chosen for headroom: NMOS inputs for the upper thresholds (0.45..0.62 V), PMOS inputs for the
* lower ones (0.15..0.30 V). Topology: the comparator with internal hysteresis in Allen and
* Holberg, CMOS Analog Circuit Design, section 8.4.
*
* Pump bench (slow ramp, vctl rising for vhi and vih, falling for vlo and vil), 2026-12-21:
*                                   tt       ss       ff       ff_cold
*   pump window (V)                 0.184    0.168    0.166    0.189
*                                   0.564    0.514    0.567    0.606
*   vhi / vih asserts at (V)        0.560    0.499    0.544    0.604
*                                   0.535    0.474    0.513    0.577
*   vlo / vil asserts at (V)        0.256    0.184    0.187    0.286
*                                   0.321    0.252    0.275    0.357
*   hysteresis, largest (mV)        30       29       17       21
*   static power (uW)               34       20       52       49
* The ramp reads each comparator late in its direction, the more so where the replica node follows
* vctl (Y's tracking reference at under 1 uA near the floor): DC sweeps up and down agree within
* 1 mV (the model bench's vwin fit), against the pump's ripple of under 1 mV a cycle.

.include ../build/xschem/inv.spice

.subckt vwin vctl vhi vlo vih vil vdd vss

* ---- comparators' reference: 2.5 uA at tt from (vdd - Vgs) / R ----
Rref vdd nb {160k*res_scale} ; 2.5 uA at tt: (0.7 - 0.3) V / 160 kohm
Nnb nb nb vss vss nmos_lvt l=60n nfin=3 ; reference diode, 2.5 uA
Npbs pb nb vss vss nmos_lvt l=60n nfin=3 ; 2.5 uA into the PMOS diode
Npb pb pb vdd vdd pmos_lvt l=60n nfin=12 ; PMOS reference diode, 2.5 uA: 12 fins for fine ratios
Cnbd nb vss {10f*cap_scale} ; steadies the reference against the comparators' kicks
Cpbd pb vdd {10f*cap_scale} ; as Cnbd
Cnb nb vss {cwire}
Cpb pb vss {cwire}

* ---- tracking reference: the pump's unit current Iunit at vctl, a copy of the bias block's sink ----
Nqs1 pq vdd qb1 vss nmos_lvt l=20n nfin=12 ; as bias: switch, 4x the sinv's
Nqv1 qb1 vctl qa1 vss nmos_lvt l=40n nfin=3 ; as bias: the three starve legs
Nqf1 qb1 vdd qa1 vss nmos_lvt l=80n nfin=1 ; as bias: the fixed leg
Nqs2 qa1 vdd qb2 vss nmos_lvt l=20n nfin=12 ; segment 2
Nqv2 qb2 vctl qa2 vss nmos_lvt l=40n nfin=3 ; segment 2
Nqf2 qb2 vdd qa2 vss nmos_lvt l=80n nfin=1 ; segment 2
Nqs3 qa2 vdd qb3 vss nmos_lvt l=20n nfin=12 ; segment 3
Nqv3 qb3 vctl qa3 vss nmos_lvt l=40n nfin=3 ; segment 3
Nqf3 qb3 vdd qa3 vss nmos_lvt l=80n nfin=1 ; segment 3
Nqs4 qa3 vdd qb4 vss nmos_lvt l=20n nfin=12 ; segment 4
Nqv4 qb4 vctl qa4 vss nmos_lvt l=40n nfin=3 ; segment 4
Nqf4 qb4 vdd qa4 vss nmos_lvt l=80n nfin=1 ; segment 4
Nqs5 qa4 vdd qb5 vss nmos_lvt l=20n nfin=12 ; segment 5
Nqv5 qb5 vctl qa5 vss nmos_lvt l=40n nfin=3 ; segment 5
Nqf5 qb5 vdd qa5 vss nmos_lvt l=80n nfin=1 ; segment 5
Nqs6 qa5 vdd qb6 vss nmos_lvt l=20n nfin=12 ; segment 6
Nqv6 qb6 vctl qa6 vss nmos_lvt l=40n nfin=3 ; segment 6
Nqf6 qb6 vdd qa6 vss nmos_lvt l=80n nfin=1 ; segment 6
Nqs7 qa6 vdd qb7 vss nmos_lvt l=20n nfin=12 ; segment 7
Nqv7 qb7 vctl vss vss nmos_lvt l=40n nfin=3 ; segment 7
Nqf7 qb7 vdd vss vss nmos_lvt l=80n nfin=1 ; segment 7
Npq pq pq vdd vdd pmos_lvt l=60n nfin=12 ; diode, Iunit
Nqc nq pq vdd vdd pmos_lvt l=60n nfin=3 ; Iunit / 4 into nq
Nqd nq nq vss vss nmos_lvt l=60n nfin=3 ; NMOS diode at Iunit / 4: stands for nb
Nqp pt nq vss vss nmos_lvt l=60n nfin=3 ; Iunit / 4 into pt, as Npbs
Npt pt pt vdd vdd pmos_lvt l=60n nfin=12 ; PMOS diode at Iunit / 4: stands for pb, 12 fins for fine ratios
Cpqd pq vdd {10f*cap_scale} ; as Cpbd
Cnqd nq vss {10f*cap_scale} ; as Cnbd
Cptd pt vdd {10f*cap_scale} ; as Cpbd
Cpt pt vss {cwire}
Cpq pq vss {cwire}
Cnq nq vss {cwire}
Cqb1 qb1 vss {cwire}
Cqb2 qb2 vss {cwire}
Cqb3 qb3 vss {cwire}
Cqb4 qb4 vss {cwire}
Cqb5 qb5 vss {cwire}
Cqb6 qb6 vss {cwire}
Cqb7 qb7 vss {cwire}
Cqa1 qa1 vss {cwire}
Cqa2 qa2 vss {cwire}
Cqa3 qa3 vss {cwire}
Cqa4 qa4 vss {cwire}
Cqa5 qa5 vss {cwire}
Cqa6 qa6 vss {cwire}

* ---- replica biases at a quarter of the pump's reference current, its densities ----
Npr1 pr1 vss vdd vdd pmos_lvt l=20n nfin=1 ; replica of cpump's on UP switches (4 + 4 fins at Iunit)
Npr2 pr2 vss pr1 vdd pmos_lvt l=20n nfin=1 ; second replica switch
Nprd pr pr pr2 vdd pmos_lvt l=60n nfin=3 ; replica of cpump's iref diode (12 fins at Iunit)
Nprs pr nq vss vss nmos_lvt l=60n nfin=3 ; Iunit / 4 through it
Nnxs nx pt vdd vdd pmos_lvt l=60n nfin=10 ; 10/12 of pt: DN/UP 0.83 on node X, 9 % under the pump's 11/12
Nnxd nx nx nx2 vss nmos_lvt l=60n nfin=3 ; replica of cpump's vgn diode (12 fins)
Nnx2 nx2 vdd nx1 vss nmos_lvt l=20n nfin=1 ; replica of cpump's on DN switches
Nnx1 nx1 vdd vss vss nmos_lvt l=20n nfin=1 ; second replica switch
Nnys ny pt vdd vdd pmos_lvt l=60n nfin=11 ; with Nnys2 11.4/12 of pt: DN/UP 0.95 on node Y, 4 % over the pump's 11/12
Nnys2 ny pt vdd vdd pmos_lvt l=140n nfin=1 ; trim: about 0.4 of a fin, vlo 25 mV over the window's edge at 125 C
Nnyd ny ny ny2 vss nmos_lvt l=60n nfin=3 ; replica of cpump's vgn diode
Nny2 ny2 vdd ny1 vss nmos_lvt l=20n nfin=1 ; replica switch
Nny1 ny1 vdd vss vss nmos_lvt l=20n nfin=1 ; second replica switch
Cpr1 pr1 vss {cwire}
Cpr2 pr2 vss {cwire}
Cpr pr vss {cwire}
Cnx nx vss {cwire}
Cnx2 nx2 vss {cwire}
Cnx1 nx1 vss {cwire}
Cny ny vss {cwire}
Cny2 ny2 vss {cwire}
Cny1 ny1 vss {cwire}

* ---- node X: the upper edge; node Y: the lower edge ----
Nxu1 xu1 vss vdd vdd pmos_lvt l=20n nfin=1 ; an eighth of a UP leg's upper switch
Nxu2 xu2 vss xu1 vdd pmos_lvt l=20n nfin=1 ; lower switch
Nxum x pr xu2 vdd pmos_lvt l=60n nfin=3 ; an eighth of a UP unit mirror
Nxdm x nx xd2 vss nmos_lvt l=60n nfin=3 ; an eighth of a DN unit mirror
Nxd2 xd2 vdd xd1 vss nmos_lvt l=20n nfin=1 ; DN upper switch
Nxd1 xd1 vdd vss vss nmos_lvt l=20n nfin=1 ; DN lower switch
Nyu1 yu1 vss vdd vdd pmos_lvt l=20n nfin=1 ; an eighth of a UP leg's upper switch
Nyu2 yu2 vss yu1 vdd pmos_lvt l=20n nfin=1 ; lower switch
Nyum y pr yu2 vdd pmos_lvt l=60n nfin=3 ; an eighth of a UP unit mirror
Nydm y ny yd2 vss nmos_lvt l=60n nfin=3 ; an eighth of a DN unit mirror
Nyd2 yd2 vdd yd1 vss nmos_lvt l=20n nfin=1 ; DN upper switch
Nyd1 yd1 vdd vss vss nmos_lvt l=20n nfin=1 ; DN lower switch
Cxu1 xu1 vss {cwire}
Cxu2 xu2 vss {cwire}
Cx x vss {cwire}
Cxd2 xd2 vss {cwire}
Cxd1 xd1 vss {cwire}
Cyu1 yu1 vss {cwire}
Cyu2 yu2 vss {cwire}
Cy y vss {cwire}
Cyd2 yd2 vss {cwire}
Cyd1 yd1 vss {cwire}

* ---- vhi: NMOS pair, vctl against x; q high while vctl < x ----
Nhat hat nb vss vss nmos_lvt l=60n nfin=1 ; tail, 0.83 uA
Nha1 ha1 vctl hat vss nmos_lvt l=60n nfin=4 ; input vctl
Nha2 ha2 x hat vss nmos_lvt l=60n nfin=4 ; input threshold
Nhl1 ha1 ha1 vdd vdd pmos_lvt l=60n nfin=4 ; diode load
Nhl2 ha2 ha2 vdd vdd pmos_lvt l=60n nfin=4 ; diode load
Nhx1 ha1 ha2 vdd vdd pmos_lvt l=60n nfin=1 ; cross-coupled quarter: hysteresis
Nhx2 ha2 ha1 vdd vdd pmos_lvt l=60n nfin=1 ; cross-coupled quarter: hysteresis
Nhq hq ha2 vdd vdd pmos_lvt l=60n nfin=10 ; second stage: 2.5 diode loads (the diode carries 0.4 of the tail) against the tail
Nhqs hq nb vss vss nmos_lvt l=60n nfin=1 ; second stage sink, 0.83 uA
xh hq vhi vdd vss inv
Chat hat vss {cwire}
Cha1 ha1 vss {cwire}
Cha2 ha2 vss {cwire}

* ---- vih: the same, its threshold side's source m_hi higher: trips at x - m_hi ----
Nit it nb vss vss nmos_lvt l=60n nfin=1 ; tail
Ni1 ia1 vctl it vss nmos_lvt l=60n nfin=4 ; input vctl
Ni2 ia2 x is vss nmos_lvt l=60n nfin=4 ; input threshold
Ris is it {68k*res_scale} ; m_hi = 0.42 uA (half the tail) x 68 kohm = 28 mV, 25 mV in vctl
Cis is vss {cwire}
Nil1 ia1 ia1 vdd vdd pmos_lvt l=60n nfin=4 ; diode load
Nil2 ia2 ia2 vdd vdd pmos_lvt l=60n nfin=4 ; diode load
Nix1 ia1 ia2 vdd vdd pmos_lvt l=60n nfin=1 ; hysteresis
Nix2 ia2 ia1 vdd vdd pmos_lvt l=60n nfin=1 ; hysteresis
Niq iq ia2 vdd vdd pmos_lvt l=60n nfin=10 ; second stage
Niqs iq nb vss vss nmos_lvt l=60n nfin=1 ; second stage sink
xi iq vih vdd vss inv
Cit it vss {cwire}
Cia1 ia1 vss {cwire}
Cia2 ia2 vss {cwire}

* ---- vlo: PMOS pair, vctl against y; q low while vctl < y ----
Nlat lat pb vdd vdd pmos_lvt l=60n nfin=4 ; tail, 0.83 uA
Nla1 la1 vctl lat vdd pmos_lvt l=60n nfin=4 ; input vctl
Nla2 la2 y lat vdd pmos_lvt l=60n nfin=4 ; input threshold
Nll1 la1 la1 vss vss nmos_lvt l=60n nfin=4 ; diode load
Nll2 la2 la2 vss vss nmos_lvt l=60n nfin=4 ; diode load
Nlx1 la1 la2 vss vss nmos_lvt l=60n nfin=1 ; hysteresis
Nlx2 la2 la1 vss vss nmos_lvt l=60n nfin=1 ; hysteresis
Nlq lq la1 vss vss nmos_lvt l=60n nfin=10 ; second stage
Nlqs lq pb vdd vdd pmos_lvt l=60n nfin=4 ; second stage source, 0.83 uA
xl lq vlo vdd vss inv
Clat lat vss {cwire}
Cla1 la1 vss {cwire}
Cla2 la2 vss {cwire}

* ---- vil: the same, its threshold side's source m_lo lower: trips at y + m_lo ----
Njt jt pb vdd vdd pmos_lvt l=60n nfin=4 ; tail
Nj1 ja1 vctl jt vdd pmos_lvt l=60n nfin=4 ; input vctl
Nj2 ja2 y js vdd pmos_lvt l=60n nfin=4 ; input threshold
Rjs jt js {145k*res_scale} ; m_lo = 0.42 uA x 145 kohm = 60 mV
Cjs js vss {cwire}
Njl1 ja1 ja1 vss vss nmos_lvt l=60n nfin=4 ; diode load
Njl2 ja2 ja2 vss vss nmos_lvt l=60n nfin=4 ; diode load
Njx1 ja1 ja2 vss vss nmos_lvt l=60n nfin=1 ; hysteresis
Njx2 ja2 ja1 vss vss nmos_lvt l=60n nfin=1 ; hysteresis
Njq jq ja1 vss vss nmos_lvt l=60n nfin=10 ; second stage
Njqs jq pb vdd vdd pmos_lvt l=60n nfin=4 ; second stage source
xj jq vil vdd vss inv
Cjt jt vss {cwire}
Cja1 ja1 vss {cwire}
Cja2 ja2 vss {cwire}

.ends vwin
