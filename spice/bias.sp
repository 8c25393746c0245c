* bias: pbias replica of one sinv, and the pump's unit current

.subckt bias vctl pbias iref vdd vss
* replica of one sinv (second cut: N = 6, every device as sinv's m lines, Cpb N x 20f)
Nrns pbias vdd rn vss nmos_lvt l=20n nfin=1 m=18 ; = the 18 1-fin input switches, on
Nrnv rn vctl vss vss nmos_lvt l=40n nfin=1 m=18 ; = the 18 1-fin starve legs
Nrnf rn vdd vss vss nmos_lvt l=80n nfin=1 m=6 ; = the six fixed pull-down legs
Nrps pbias vss rp vdd pmos_lvt l=20n nfin=1 m=18 ; = the 18 1-fin input switches, on
Nrpb rp pbias vdd vdd pmos_lvt l=40n nfin=1 m=18 ; diode: = the 18 1-fin pbias legs
Nrpf rp vss vdd vdd pmos_lvt l=80n nfin=1 m=6 ; = the six fixed pull-up legs
Cpb pbias vdd {120f*cap_scale} ; steadies pbias against gate kicks: N x 20f for N times the gates
Cwpb pbias vss {cwire}
Cwrn rn vss {cwire}
Cwrp rp vss {cwire}

* pump unit current: the pull-down stack seven times in series, at the first cut's sizes (a
* sixth of one second-cut sinv's stack), so Icp and G stay where the code table puts them
* From power-up the pump's mirror gates slew on Iunit alone for tens of ns, so a bench that
* starts the loop from 0 V presets them.
Nus1 iref vdd ub1 vss nmos_lvt l=20n nfin=12 ; switch, 4x the sinv's: no throttle at 0.35 V
Nuv1 ub1 vctl ua1 vss nmos_lvt l=40n nfin=3 ; = the first cut's three starve legs
Nuf1 ub1 vdd ua1 vss nmos_lvt l=80n nfin=1 ; = the fixed leg
Nus2 ua1 vdd ub2 vss nmos_lvt l=20n nfin=12 ; segment 2
Nuv2 ub2 vctl ua2 vss nmos_lvt l=40n nfin=3 ; segment 2
Nuf2 ub2 vdd ua2 vss nmos_lvt l=80n nfin=1 ; segment 2
Nus3 ua2 vdd ub3 vss nmos_lvt l=20n nfin=12 ; segment 3
Nuv3 ub3 vctl ua3 vss nmos_lvt l=40n nfin=3 ; segment 3
Nuf3 ub3 vdd ua3 vss nmos_lvt l=80n nfin=1 ; segment 3
Nus4 ua3 vdd ub4 vss nmos_lvt l=20n nfin=12 ; segment 4
Nuv4 ub4 vctl ua4 vss nmos_lvt l=40n nfin=3 ; segment 4
Nuf4 ub4 vdd ua4 vss nmos_lvt l=80n nfin=1 ; segment 4
Nus5 ua4 vdd ub5 vss nmos_lvt l=20n nfin=12 ; segment 5
Nuv5 ub5 vctl ua5 vss nmos_lvt l=40n nfin=3 ; segment 5
Nuf5 ub5 vdd ua5 vss nmos_lvt l=80n nfin=1 ; segment 5
Nus6 ua5 vdd ub6 vss nmos_lvt l=20n nfin=12 ; segment 6
Nuv6 ub6 vctl ua6 vss nmos_lvt l=40n nfin=3 ; segment 6
Nuf6 ub6 vdd ua6 vss nmos_lvt l=80n nfin=1 ; segment 6
Nus7 ua6 vdd ub7 vss nmos_lvt l=20n nfin=12 ; segment 7
Nuv7 ub7 vctl vss vss nmos_lvt l=40n nfin=3 ; segment 7
Nuf7 ub7 vdd vss vss nmos_lvt l=80n nfin=1 ; segment 7
* wire loads
Cwub1 ub1 vss {cwire}
Cwub2 ub2 vss {cwire}
Cwub3 ub3 vss {cwire}
Cwub4 ub4 vss {cwire}
Cwub5 ub5 vss {cwire}
Cwub6 ub6 vss {cwire}
Cwub7 ub7 vss {cwire}
Cwua1 ua1 vss {cwire}
Cwua2 ua2 vss {cwire}
Cwua3 ua3 vss {cwire}
Cwua4 ua4 vss {cwire}
Cwua5 ua5 vss {cwire}
Cwua6 ua6 vss {cwire}
.ends bias
