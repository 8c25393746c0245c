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

* pump unit current: a first-cut sinv's pull-down stack (switch, starve legs at vctl, fixed leg)
* in 14 series segments, each twice a first-cut segment and drawn as one-fin lines: the current and
* its vctl dependence stay those of seven segments (Icp follows vctl, G stays where the code table
* puts it), while the draws of 112 one-fin starve and fixed legs average
* From power-up the pump's mirror gates slew on Iunit alone for tens of ns, so a bench that
* starts the loop from 0 V presets them.
Nus1 iref vdd ub1 vss nmos_lvt l=20n nfin=1 m=24 ; switch, twice 12 fins: no throttle at 0.35 V
Nuv1 ub1 vctl ua1 vss nmos_lvt l=40n nfin=1 m=6 ; twice the first cut's three starve legs: draws average
Nuf1 ub1 vdd ua1 vss nmos_lvt l=80n nfin=1 m=2 ; twice the fixed leg: draws average
Nus2 ua1 vdd ub2 vss nmos_lvt l=20n nfin=1 m=24 ; segment 2
Nuv2 ub2 vctl ua2 vss nmos_lvt l=40n nfin=1 m=6 ; segment 2
Nuf2 ub2 vdd ua2 vss nmos_lvt l=80n nfin=1 m=2 ; segment 2
Nus3 ua2 vdd ub3 vss nmos_lvt l=20n nfin=1 m=24 ; segment 3
Nuv3 ub3 vctl ua3 vss nmos_lvt l=40n nfin=1 m=6 ; segment 3
Nuf3 ub3 vdd ua3 vss nmos_lvt l=80n nfin=1 m=2 ; segment 3
Nus4 ua3 vdd ub4 vss nmos_lvt l=20n nfin=1 m=24 ; segment 4
Nuv4 ub4 vctl ua4 vss nmos_lvt l=40n nfin=1 m=6 ; segment 4
Nuf4 ub4 vdd ua4 vss nmos_lvt l=80n nfin=1 m=2 ; segment 4
Nus5 ua4 vdd ub5 vss nmos_lvt l=20n nfin=1 m=24 ; segment 5
Nuv5 ub5 vctl ua5 vss nmos_lvt l=40n nfin=1 m=6 ; segment 5
Nuf5 ub5 vdd ua5 vss nmos_lvt l=80n nfin=1 m=2 ; segment 5
Nus6 ua5 vdd ub6 vss nmos_lvt l=20n nfin=1 m=24 ; segment 6
Nuv6 ub6 vctl ua6 vss nmos_lvt l=40n nfin=1 m=6 ; segment 6
Nuf6 ub6 vdd ua6 vss nmos_lvt l=80n nfin=1 m=2 ; segment 6
Nus7 ua6 vdd ub7 vss nmos_lvt l=20n nfin=1 m=24 ; segment 7
Nuv7 ub7 vctl ua7 vss nmos_lvt l=40n nfin=1 m=6 ; segment 7
Nuf7 ub7 vdd ua7 vss nmos_lvt l=80n nfin=1 m=2 ; segment 7
Nus8 ua7 vdd ub8 vss nmos_lvt l=20n nfin=1 m=24 ; segment 8
Nuv8 ub8 vctl ua8 vss nmos_lvt l=40n nfin=1 m=6 ; segment 8
Nuf8 ub8 vdd ua8 vss nmos_lvt l=80n nfin=1 m=2 ; segment 8
Nus9 ua8 vdd ub9 vss nmos_lvt l=20n nfin=1 m=24 ; segment 9
Nuv9 ub9 vctl ua9 vss nmos_lvt l=40n nfin=1 m=6 ; segment 9
Nuf9 ub9 vdd ua9 vss nmos_lvt l=80n nfin=1 m=2 ; segment 9
Nus10 ua9 vdd ub10 vss nmos_lvt l=20n nfin=1 m=24 ; segment 10
Nuv10 ub10 vctl ua10 vss nmos_lvt l=40n nfin=1 m=6 ; segment 10
Nuf10 ub10 vdd ua10 vss nmos_lvt l=80n nfin=1 m=2 ; segment 10
Nus11 ua10 vdd ub11 vss nmos_lvt l=20n nfin=1 m=24 ; segment 11
Nuv11 ub11 vctl ua11 vss nmos_lvt l=40n nfin=1 m=6 ; segment 11
Nuf11 ub11 vdd ua11 vss nmos_lvt l=80n nfin=1 m=2 ; segment 11
Nus12 ua11 vdd ub12 vss nmos_lvt l=20n nfin=1 m=24 ; segment 12
Nuv12 ub12 vctl ua12 vss nmos_lvt l=40n nfin=1 m=6 ; segment 12
Nuf12 ub12 vdd ua12 vss nmos_lvt l=80n nfin=1 m=2 ; segment 12
Nus13 ua12 vdd ub13 vss nmos_lvt l=20n nfin=1 m=24 ; segment 13
Nuv13 ub13 vctl ua13 vss nmos_lvt l=40n nfin=1 m=6 ; segment 13
Nuf13 ub13 vdd ua13 vss nmos_lvt l=80n nfin=1 m=2 ; segment 13
Nus14 ua13 vdd ub14 vss nmos_lvt l=20n nfin=1 m=24 ; segment 14
Nuv14 ub14 vctl vss vss nmos_lvt l=40n nfin=1 m=6 ; segment 14
Nuf14 ub14 vdd vss vss nmos_lvt l=80n nfin=1 m=2 ; segment 14
* wire loads
Cwub1 ub1 vss {cwire}
Cwub2 ub2 vss {cwire}
Cwub3 ub3 vss {cwire}
Cwub4 ub4 vss {cwire}
Cwub5 ub5 vss {cwire}
Cwub6 ub6 vss {cwire}
Cwub7 ub7 vss {cwire}
Cwub8 ub8 vss {cwire}
Cwub9 ub9 vss {cwire}
Cwub10 ub10 vss {cwire}
Cwub11 ub11 vss {cwire}
Cwub12 ub12 vss {cwire}
Cwub13 ub13 vss {cwire}
Cwub14 ub14 vss {cwire}
Cwua1 ua1 vss {cwire}
Cwua2 ua2 vss {cwire}
Cwua3 ua3 vss {cwire}
Cwua4 ua4 vss {cwire}
Cwua5 ua5 vss {cwire}
Cwua6 ua6 vss {cwire}
Cwua7 ua7 vss {cwire}
Cwua8 ua8 vss {cwire}
Cwua9 ua9 vss {cwire}
Cwua10 ua10 vss {cwire}
Cwua11 ua11 vss {cwire}
Cwua12 ua12 vss {cwire}
Cwua13 ua13 vss {cwire}
.ends bias
