* vwin: window comparators on vctl: vhi from a pump replica, the others from one resistor string

.include ../build/xschem/inv.spice

.subckt vwin vctl vhi vlo vih vil vdd vss

* comparators' reference, (vdd - Vgs) / R
Rref vdd nb {160k*res_scale} ; 2.5 uA at tt: (0.7 - 0.3) V / 160 kohm
Nnb nb nb vss vss nmos_lvt l=60n nfin=3 ; reference diode, 2.5 uA
Npbs pb nb vss vss nmos_lvt l=60n nfin=3 ; 2.5 uA into the PMOS diode
Npb pb pb vdd vdd pmos_lvt l=60n nfin=12 ; PMOS reference diode: 12 fins, fine ratios
Cnbd nb vss {10f*cap_scale} ; steadies nb against the comparators
Cpbd pb vdd {10f*cap_scale} ; as Cnbd
Cnb nb vss {cwire}
Cpb pb vss {cwire}

* tracking reference: bias's Iunit sink
Nqs1 pq vdd qb1 vss nmos_lvt l=20n nfin=1 m=24 ; as bias: switch, twice 12 fins
Nqv1 qb1 vctl qa1 vss nmos_lvt l=40n nfin=1 m=6 ; as bias: twice the three starve legs
Nqf1 qb1 vdd qa1 vss nmos_lvt l=80n nfin=1 m=2 ; as bias: twice the fixed leg
Nqs2 qa1 vdd qb2 vss nmos_lvt l=20n nfin=1 m=24 ; segment 2
Nqv2 qb2 vctl qa2 vss nmos_lvt l=40n nfin=1 m=6 ; segment 2
Nqf2 qb2 vdd qa2 vss nmos_lvt l=80n nfin=1 m=2 ; segment 2
Nqs3 qa2 vdd qb3 vss nmos_lvt l=20n nfin=1 m=24 ; segment 3
Nqv3 qb3 vctl qa3 vss nmos_lvt l=40n nfin=1 m=6 ; segment 3
Nqf3 qb3 vdd qa3 vss nmos_lvt l=80n nfin=1 m=2 ; segment 3
Nqs4 qa3 vdd qb4 vss nmos_lvt l=20n nfin=1 m=24 ; segment 4
Nqv4 qb4 vctl qa4 vss nmos_lvt l=40n nfin=1 m=6 ; segment 4
Nqf4 qb4 vdd qa4 vss nmos_lvt l=80n nfin=1 m=2 ; segment 4
Nqs5 qa4 vdd qb5 vss nmos_lvt l=20n nfin=1 m=24 ; segment 5
Nqv5 qb5 vctl qa5 vss nmos_lvt l=40n nfin=1 m=6 ; segment 5
Nqf5 qb5 vdd qa5 vss nmos_lvt l=80n nfin=1 m=2 ; segment 5
Nqs6 qa5 vdd qb6 vss nmos_lvt l=20n nfin=1 m=24 ; segment 6
Nqv6 qb6 vctl qa6 vss nmos_lvt l=40n nfin=1 m=6 ; segment 6
Nqf6 qb6 vdd qa6 vss nmos_lvt l=80n nfin=1 m=2 ; segment 6
Nqs7 qa6 vdd qb7 vss nmos_lvt l=20n nfin=1 m=24 ; segment 7
Nqv7 qb7 vctl qa7 vss nmos_lvt l=40n nfin=1 m=6 ; segment 7
Nqf7 qb7 vdd qa7 vss nmos_lvt l=80n nfin=1 m=2 ; segment 7
Nqs8 qa7 vdd qb8 vss nmos_lvt l=20n nfin=1 m=24 ; segment 8
Nqv8 qb8 vctl qa8 vss nmos_lvt l=40n nfin=1 m=6 ; segment 8
Nqf8 qb8 vdd qa8 vss nmos_lvt l=80n nfin=1 m=2 ; segment 8
Nqs9 qa8 vdd qb9 vss nmos_lvt l=20n nfin=1 m=24 ; segment 9
Nqv9 qb9 vctl qa9 vss nmos_lvt l=40n nfin=1 m=6 ; segment 9
Nqf9 qb9 vdd qa9 vss nmos_lvt l=80n nfin=1 m=2 ; segment 9
Nqs10 qa9 vdd qb10 vss nmos_lvt l=20n nfin=1 m=24 ; segment 10
Nqv10 qb10 vctl qa10 vss nmos_lvt l=40n nfin=1 m=6 ; segment 10
Nqf10 qb10 vdd qa10 vss nmos_lvt l=80n nfin=1 m=2 ; segment 10
Nqs11 qa10 vdd qb11 vss nmos_lvt l=20n nfin=1 m=24 ; segment 11
Nqv11 qb11 vctl qa11 vss nmos_lvt l=40n nfin=1 m=6 ; segment 11
Nqf11 qb11 vdd qa11 vss nmos_lvt l=80n nfin=1 m=2 ; segment 11
Nqs12 qa11 vdd qb12 vss nmos_lvt l=20n nfin=1 m=24 ; segment 12
Nqv12 qb12 vctl qa12 vss nmos_lvt l=40n nfin=1 m=6 ; segment 12
Nqf12 qb12 vdd qa12 vss nmos_lvt l=80n nfin=1 m=2 ; segment 12
Nqs13 qa12 vdd qb13 vss nmos_lvt l=20n nfin=1 m=24 ; segment 13
Nqv13 qb13 vctl qa13 vss nmos_lvt l=40n nfin=1 m=6 ; segment 13
Nqf13 qb13 vdd qa13 vss nmos_lvt l=80n nfin=1 m=2 ; segment 13
Nqs14 qa13 vdd qb14 vss nmos_lvt l=20n nfin=1 m=24 ; segment 14
Nqv14 qb14 vctl vss vss nmos_lvt l=40n nfin=1 m=6 ; segment 14
Nqf14 qb14 vdd vss vss nmos_lvt l=80n nfin=1 m=2 ; segment 14
Npq pq pq vdd vdd pmos_lvt l=60n nfin=12 ; diode, Iunit
Nqc nq pq vdd vdd pmos_lvt l=60n nfin=3 ; Iunit / 4 into nq
Nqd nq nq vss vss nmos_lvt l=60n nfin=3 ; diode at Iunit / 4, for nb
Nqp pt nq vss vss nmos_lvt l=60n nfin=3 ; Iunit / 4 into pt, as Npbs
Npt pt pt vdd vdd pmos_lvt l=60n nfin=12 ; diode at Iunit / 4, for pb
Cpqd pq vdd {10f*cap_scale} ; as Cpbd
Cnqd nq vss {10f*cap_scale} ; as Cnbd
Cptd pt vdd {10f*cap_scale} ; as Cpbd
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
Cqb8 qb8 vss {cwire}
Cqb9 qb9 vss {cwire}
Cqb10 qb10 vss {cwire}
Cqb11 qb11 vss {cwire}
Cqb12 qb12 vss {cwire}
Cqb13 qb13 vss {cwire}
Cqb14 qb14 vss {cwire}
Cqa1 qa1 vss {cwire}
Cqa2 qa2 vss {cwire}
Cqa3 qa3 vss {cwire}
Cqa4 qa4 vss {cwire}
Cqa5 qa5 vss {cwire}
Cqa6 qa6 vss {cwire}
Cqa7 qa7 vss {cwire}
Cqa8 qa8 vss {cwire}
Cqa9 qa9 vss {cwire}
Cqa10 qa10 vss {cwire}
Cqa11 qa11 vss {cwire}
Cqa12 qa12 vss {cwire}
Cqa13 qa13 vss {cwire}

* replica biases at a quarter current
Npr1 pr1 vss vdd vdd pmos_lvt l=20n nfin=1 ; cpump's on UP switches, a quarter
Npr2 pr2 vss pr1 vdd pmos_lvt l=20n nfin=1 ; second replica switch
Nprd pr pr pr2 vdd pmos_lvt l=60n nfin=3 ; cpump's iref diode, a quarter
Nprs pr nq vss vss nmos_lvt l=60n nfin=3 ; Iunit / 4 through it
Nnxs nx pt vdd vdd pmos_lvt l=60n nfin=10 ; 10/12 of pt: X's DN/UP 9 % under the pump's
Nnxd nx nx nx2 vss nmos_lvt l=60n nfin=3 ; cpump's vgn diode, a quarter
Nnx2 nx2 vdd nx1 vss nmos_lvt l=20n nfin=1 ; cpump's on DN switches
Nnx1 nx1 vdd vss vss nmos_lvt l=20n nfin=1 ; second replica switch
Cpr1 pr1 vss {cwire}
Cpr2 pr2 vss {cwire}
Cpr pr vss {cwire}
Cnx nx vss {cwire}
Cnx2 nx2 vss {cwire}
Cnx1 nx1 vss {cwire}

* vhi's edge node X
Nxu1 xu1 vss vdd vdd pmos_lvt l=20n nfin=1 ; UP upper switch, an eighth
Nxu2 xu2 vss xu1 vdd pmos_lvt l=20n nfin=1 ; lower switch
Nxum x pr xu2 vdd pmos_lvt l=60n nfin=3 ; UP unit mirror, an eighth
Nxdm x nx xd2 vss nmos_lvt l=60n nfin=3 ; DN unit mirror, an eighth
Nxd2 xd2 vdd xd1 vss nmos_lvt l=20n nfin=1 ; DN upper switch
Nxd1 xd1 vdd vss vss nmos_lvt l=20n nfin=1 ; DN lower switch
Cxu1 xu1 vss {cwire}
Cxu2 xu2 vss {cwire}
Cx x vss {cwire}
Cxd2 xd2 vss {cwire}
Cxd1 xd1 vss {cwire}

* vih's threshold, vil and vlo: one string across the supply, ratios alone, whatever the resistors' spread
Rs0 vdd tih {710k*res_scale} ; tih 0.493 vdd: 0.345 V at tt
Rs1 tih til {110k*res_scale} ; til 0.414 vdd: 0.29 V at tt
Rs2 til tlo {100k*res_scale} ; tlo 0.343 vdd: 0.24 V, over the pump's floor cold
Rs3 tlo vss {480k*res_scale} ; 1.4 Mohm in all, 0.5 uA
Ctih tih vss {20f*cap_scale} ; steadies the tap against the comparator
Ctil til vss {20f*cap_scale} ; as Ctih
Ctlo tlo vss {20f*cap_scale} ; as Ctih

* vhi: NMOS pair, vctl against x
Nhat hat nb vss vss nmos_lvt l=60n nfin=1 ; tail, 0.83 uA
Nha1 ha1 vctl hat vss nmos_lvt l=60n nfin=4 ; input vctl
Nha2 ha2 x hat vss nmos_lvt l=60n nfin=4 ; input threshold
Nhl1 ha1 ha1 vdd vdd pmos_lvt l=60n nfin=4 ; diode load
Nhl2 ha2 ha2 vdd vdd pmos_lvt l=60n nfin=4 ; diode load
Nhx1 ha1 ha2 vdd vdd pmos_lvt l=60n nfin=1 ; cross-coupled quarter: hysteresis
Nhx2 ha2 ha1 vdd vdd pmos_lvt l=60n nfin=1 ; cross-coupled quarter: hysteresis
Nhq hq ha2 vdd vdd pmos_lvt l=60n nfin=10 ; second stage: 2.5 diode loads against the tail
Nhqs hq nb vss vss nmos_lvt l=60n nfin=1 ; second stage sink, 0.83 uA
xh hq vhi vdd vss inv
Chat hat vss {cwire}
Cha1 ha1 vss {cwire}
Cha2 ha2 vss {cwire}

* vih: as vhi against tih, tripping n kT/q ln 16 over it (0.28 mV/K, as the line's high lock points warm)
Nit it nb vss vss nmos_lvt l=60n nfin=1 ; tail
Ni1 ia1 vctl it vss nmos_lvt l=60n nfin=1 m=2 ; input vctl, weak inversion
Ni2 ia2 tih it vss nmos_lvt l=60n nfin=1 m=32 ; input threshold, 16 times Ni1: 76 mV at 25 C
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

* vlo: PMOS pair, vctl against tlo
Nlat lat pb vdd vdd pmos_lvt l=60n nfin=4 ; tail, 0.83 uA
Nla1 la1 vctl lat vdd pmos_lvt l=60n nfin=4 ; input vctl
Nla2 la2 tlo lat vdd pmos_lvt l=60n nfin=4 ; input threshold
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

* vil: as vlo, against til
Njt jt pb vdd vdd pmos_lvt l=60n nfin=4 ; tail
Nj1 ja1 vctl jt vdd pmos_lvt l=60n nfin=4 ; input vctl
Nj2 ja2 til jt vdd pmos_lvt l=60n nfin=4 ; input threshold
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
