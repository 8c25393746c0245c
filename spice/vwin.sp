* vwin: window comparators on vctl, thresholds from pump replicas
* Second cut: each set of parallel devices is one line of N one-fin devices (m = N, one threshold
* draw of 15 mV / sqrt(N)) at the first cut's current density; the comparators and their reference
* carry four times the first cut's current. Open: the replica nodes X and Y balance a 9 % and a 4 %
* current ratio on the legs' output conductance, far under the replica chain's mismatch, so on most
* drawn dies they go to a rail (doc/failures/vwin-replica-ratio.md).

.include ../build/xschem/inv.spice

.subckt vwin vctl vhi vlo vih vil vdd vss

* comparators' reference, (vdd - Vgs) / R
Rref vdd nb {40k*res_scale} ; 10 uA at tt: (0.7 - 0.3) V / 40 kohm, four times the first cut's, for four times the comparators
Nnb nb nb vss vss nmos_lvt l=60n nfin=1 m=12 ; reference diode, 10 uA: 12 one-fin devices at the first cut's density, offset over sqrt(12)
Npbs pb nb vss vss nmos_lvt l=60n nfin=1 m=12 ; 10 uA into the PMOS diode, 12 one-fin devices
Npb pb pb vdd vdd pmos_lvt l=60n nfin=1 m=48 ; PMOS reference diode, 48 one-fin devices: fine ratios, offset over sqrt(48)
Cnbd nb vss {40f*cap_scale} ; steadies nb against the comparators: 4x, as their gate load
Cpbd pb vdd {40f*cap_scale} ; as Cnbd
Cnb nb vss {cwire}
Cpb pb vss {cwire}

* tracking reference: bias's Iunit sink
Nqs1 pq vdd qb1 vss nmos_lvt l=20n nfin=1 m=12 ; as bias: switch, 4x the sinv's; 12 one-fin devices on one segment's nodes
Nqv1 qb1 vctl qa1 vss nmos_lvt l=40n nfin=1 m=3 ; as bias: the three starve legs, three one-fin devices
Nqf1 qb1 vdd qa1 vss nmos_lvt l=80n nfin=1 ; as bias: the fixed leg
Nqs2 qa1 vdd qb2 vss nmos_lvt l=20n nfin=1 m=12 ; segment 2
Nqv2 qb2 vctl qa2 vss nmos_lvt l=40n nfin=1 m=3 ; segment 2
Nqf2 qb2 vdd qa2 vss nmos_lvt l=80n nfin=1 ; segment 2
Nqs3 qa2 vdd qb3 vss nmos_lvt l=20n nfin=1 m=12 ; segment 3
Nqv3 qb3 vctl qa3 vss nmos_lvt l=40n nfin=1 m=3 ; segment 3
Nqf3 qb3 vdd qa3 vss nmos_lvt l=80n nfin=1 ; segment 3
Nqs4 qa3 vdd qb4 vss nmos_lvt l=20n nfin=1 m=12 ; segment 4
Nqv4 qb4 vctl qa4 vss nmos_lvt l=40n nfin=1 m=3 ; segment 4
Nqf4 qb4 vdd qa4 vss nmos_lvt l=80n nfin=1 ; segment 4
Nqs5 qa4 vdd qb5 vss nmos_lvt l=20n nfin=1 m=12 ; segment 5
Nqv5 qb5 vctl qa5 vss nmos_lvt l=40n nfin=1 m=3 ; segment 5
Nqf5 qb5 vdd qa5 vss nmos_lvt l=80n nfin=1 ; segment 5
Nqs6 qa5 vdd qb6 vss nmos_lvt l=20n nfin=1 m=12 ; segment 6
Nqv6 qb6 vctl qa6 vss nmos_lvt l=40n nfin=1 m=3 ; segment 6
Nqf6 qb6 vdd qa6 vss nmos_lvt l=80n nfin=1 ; segment 6
Nqs7 qa6 vdd qb7 vss nmos_lvt l=20n nfin=1 m=12 ; segment 7
Nqv7 qb7 vctl vss vss nmos_lvt l=40n nfin=1 m=3 ; segment 7
Nqf7 qb7 vdd vss vss nmos_lvt l=80n nfin=1 ; segment 7
Npq pq pq vdd vdd pmos_lvt l=60n nfin=1 m=12 ; diode, Iunit: 12 one-fin devices
Nqc nq pq vdd vdd pmos_lvt l=60n nfin=1 m=3 ; Iunit / 4 into nq, three one-fin devices
Nqd nq nq vss vss nmos_lvt l=60n nfin=1 m=3 ; diode at Iunit / 4, three one-fin devices
Nqp pt nq vss vss nmos_lvt l=60n nfin=1 m=3 ; Iunit / 4 into pt, as Npbs, three one-fin devices
Npt pt pt vdd vdd pmos_lvt l=60n nfin=1 m=12 ; diode at Iunit / 4, 12 one-fin devices
Cpqd pq vdd {10f*cap_scale} ; steadies pq against the stack
Cnqd nq vss {10f*cap_scale} ; as Cpqd
Cptd pt vdd {10f*cap_scale} ; as Cpqd
* wire loads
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

* replica biases at a quarter current
Npr1 pr1 vss vdd vdd pmos_lvt l=20n nfin=1 ; cpump's on UP switches, a quarter
Npr2 pr2 vss pr1 vdd pmos_lvt l=20n nfin=1 ; second replica switch
Nprd pr pr pr2 vdd pmos_lvt l=60n nfin=1 m=3 ; cpump's iref diode, a quarter (its density), three one-fin devices
Nprs pr nq vss vss nmos_lvt l=60n nfin=1 m=3 ; Iunit / 4 through it, three one-fin devices
Nnxs nx pt vdd vdd pmos_lvt l=60n nfin=1 m=10 ; 10/12 of pt: X's DN/UP 9 % under the pump's; ten one-fin devices
Nnxd nx nx nx2 vss nmos_lvt l=60n nfin=1 m=3 ; cpump's vgn diode, a quarter (its density), three one-fin devices
Nnx2 nx2 vdd nx1 vss nmos_lvt l=20n nfin=1 ; cpump's on DN switches
Nnx1 nx1 vdd vss vss nmos_lvt l=20n nfin=1 ; second replica switch
Nnys ny pt vdd vdd pmos_lvt l=60n nfin=1 m=11 ; with Nnys2 11.4/12 of pt: Y's DN/UP 4 % over; 11 one-fin devices
Nnys2 ny pt vdd vdd pmos_lvt l=140n nfin=1 ; trim, 0.4 fin: vlo 25 mV over the edge hot
Nnyd ny ny ny2 vss nmos_lvt l=60n nfin=1 m=3 ; cpump's vgn diode, a quarter (its density), three one-fin devices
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

* edge nodes X (upper) and Y (lower)
Nxu1 xu1 vss vdd vdd pmos_lvt l=20n nfin=1 ; UP upper switch, an eighth
Nxu2 xu2 vss xu1 vdd pmos_lvt l=20n nfin=1 ; lower switch
Nxum x pr xu2 vdd pmos_lvt l=60n nfin=1 m=3 ; UP unit mirror, an eighth (the pump's density), three one-fin devices
Nxdm x nx xd2 vss nmos_lvt l=60n nfin=1 m=3 ; DN unit mirror, an eighth (the pump's density), three one-fin devices
Nxd2 xd2 vdd xd1 vss nmos_lvt l=20n nfin=1 ; DN upper switch
Nxd1 xd1 vdd vss vss nmos_lvt l=20n nfin=1 ; DN lower switch
Nyu1 yu1 vss vdd vdd pmos_lvt l=20n nfin=1 ; UP upper switch, an eighth
Nyu2 yu2 vss yu1 vdd pmos_lvt l=20n nfin=1 ; lower switch
Nyum y pr yu2 vdd pmos_lvt l=60n nfin=1 m=3 ; UP unit mirror, an eighth (the pump's density), three one-fin devices
Nydm y ny yd2 vss nmos_lvt l=60n nfin=1 m=3 ; DN unit mirror, an eighth (the pump's density), three one-fin devices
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

* vhi: NMOS pair, vctl against x
Nhat hat nb vss vss nmos_lvt l=60n nfin=1 m=4 ; tail, 3.3 uA: four one-fin devices at the first cut's 0.83 uA each
Nha1 ha1 vctl hat vss nmos_lvt l=60n nfin=1 m=16 ; input vctl: 16 one-fin devices at the first cut's density, offset over 4
Nha2 ha2 x hat vss nmos_lvt l=60n nfin=1 m=16 ; input threshold, as Nha1
Nhl1 ha1 ha1 vdd vdd pmos_lvt l=60n nfin=1 m=16 ; diode load, 16 one-fin devices
Nhl2 ha2 ha2 vdd vdd pmos_lvt l=60n nfin=1 m=16 ; diode load, 16 one-fin devices
Nhx1 ha1 ha2 vdd vdd pmos_lvt l=60n nfin=1 m=4 ; cross-coupled quarter: hysteresis, four one-fin devices
Nhx2 ha2 ha1 vdd vdd pmos_lvt l=60n nfin=1 m=4 ; cross-coupled quarter: hysteresis, four one-fin devices
Nhq hq ha2 vdd vdd pmos_lvt l=60n nfin=1 m=40 ; second stage: 2.5 diode loads against the tail, 40 one-fin devices
Nhqs hq nb vss vss nmos_lvt l=60n nfin=1 m=4 ; second stage sink, 3.3 uA: four one-fin devices
xh hq vhi vdd vss inv
Chat hat vss {cwire}
Cha1 ha1 vss {cwire}
Cha2 ha2 vss {cwire}
Chq hq vss {1f*cap_scale} ; edge of the second stage: without it the 21-copy mismatch deck stops on a 2.5e-22 s step at ff_cold

* vih: as vhi, tripping at x - m_hi
Nit it nb vss vss nmos_lvt l=60n nfin=1 m=4 ; tail, as Nhat
Ni1 ia1 vctl it vss nmos_lvt l=60n nfin=1 m=16 ; input vctl, as Nha1
Ni2 ia2 x is vss nmos_lvt l=60n nfin=1 m=16 ; input threshold, as Nha1
Ris is it {17k*res_scale} ; m_hi = 1.66 uA (half the tail) x 17 kohm = 28 mV, 25 mV in vctl
Cis is vss {cwire}
Nil1 ia1 ia1 vdd vdd pmos_lvt l=60n nfin=1 m=16 ; diode load, as Nhl1
Nil2 ia2 ia2 vdd vdd pmos_lvt l=60n nfin=1 m=16 ; diode load, as Nhl1
Nix1 ia1 ia2 vdd vdd pmos_lvt l=60n nfin=1 m=4 ; hysteresis, as Nhx1
Nix2 ia2 ia1 vdd vdd pmos_lvt l=60n nfin=1 m=4 ; hysteresis, as Nhx1
Niq iq ia2 vdd vdd pmos_lvt l=60n nfin=1 m=40 ; second stage, as Nhq
Niqs iq nb vss vss nmos_lvt l=60n nfin=1 m=4 ; second stage sink, as Nhqs
xi iq vih vdd vss inv
Cit it vss {cwire}
Cia1 ia1 vss {cwire}
Cia2 ia2 vss {cwire}
Ciq iq vss {1f*cap_scale} ; as Chq

* vlo: PMOS pair, vctl against y
Nlat lat pb vdd vdd pmos_lvt l=60n nfin=1 m=16 ; tail, 3.3 uA: 16 one-fin devices at the first cut's density
Nla1 la1 vctl lat vdd pmos_lvt l=60n nfin=1 m=16 ; input vctl: 16 one-fin devices, offset over 4
Nla2 la2 y lat vdd pmos_lvt l=60n nfin=1 m=16 ; input threshold, as Nla1
Nll1 la1 la1 vss vss nmos_lvt l=60n nfin=1 m=16 ; diode load, 16 one-fin devices
Nll2 la2 la2 vss vss nmos_lvt l=60n nfin=1 m=16 ; diode load, 16 one-fin devices
Nlx1 la1 la2 vss vss nmos_lvt l=60n nfin=1 m=4 ; hysteresis, four one-fin devices
Nlx2 la2 la1 vss vss nmos_lvt l=60n nfin=1 m=4 ; hysteresis, four one-fin devices
Nlq lq la1 vss vss nmos_lvt l=60n nfin=1 m=40 ; second stage, 40 one-fin devices
Nlqs lq pb vdd vdd pmos_lvt l=60n nfin=1 m=16 ; second stage source, 3.3 uA: 16 one-fin devices
xl lq vlo vdd vss inv
Clat lat vss {cwire}
Cla1 la1 vss {cwire}
Cla2 la2 vss {cwire}
Clq lq vss {1f*cap_scale} ; as Chq

* vil: as vlo, tripping at y + m_lo
Njt jt pb vdd vdd pmos_lvt l=60n nfin=1 m=16 ; tail, as Nlat
Nj1 ja1 vctl jt vdd pmos_lvt l=60n nfin=1 m=16 ; input vctl, as Nla1
Nj2 ja2 y js vdd pmos_lvt l=60n nfin=1 m=16 ; input threshold, as Nla1
Rjs jt js {36.3k*res_scale} ; m_lo = 1.66 uA x 36 kohm = 60 mV
Cjs js vss {cwire}
Njl1 ja1 ja1 vss vss nmos_lvt l=60n nfin=1 m=16 ; diode load, as Nll1
Njl2 ja2 ja2 vss vss nmos_lvt l=60n nfin=1 m=16 ; diode load, as Nll1
Njx1 ja1 ja2 vss vss nmos_lvt l=60n nfin=1 m=4 ; hysteresis, as Nlx1
Njx2 ja2 ja1 vss vss nmos_lvt l=60n nfin=1 m=4 ; hysteresis, as Nlx1
Njq jq ja1 vss vss nmos_lvt l=60n nfin=1 m=40 ; second stage, as Nlq
Njqs jq pb vdd vdd pmos_lvt l=60n nfin=1 m=16 ; second stage source, as Nlqs
xj jq vil vdd vss inv
Cjt jt vss {cwire}
Cja1 ja1 vss {cwire}
Cja2 ja2 vss {cwire}
Cjq jq vss {1f*cap_scale} ; as Chq

.ends vwin
