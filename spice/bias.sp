* bias: the delay line's PMOS leg bias (replica of one starved inverter) and the pump's unit current
* vctl   in   control voltage (loop filter node): the replica's starve gate and the pump sink's
* pbias  out  PMOS leg gate of every sinv: pull-up current = pull-down current at this vctl
* iref   out  sinks Iunit, about a seventh of one sinv's pull-down current at vctl, from the pump's
*             PMOS diode, which holds the node near vdd - 0.35 V
* vdd    io   supply
* vss    io   ground
*
* Replica bias of the architecture (bias): one sinv's pull-down stack, switches on (gate at vdd),
* its starve legs at vctl and its fixed leg at vdd, sinks the current of a diode-connected copy of
* the sinv's pull-up stack (switches on, gate at vss; fixed leg at vss; the pbias legs' gate tied to
* the stacks' common node). Each leg is one device with the fins of the sinv's instances summed, so
* the copy is 1:1. The diode carries the pull-down current less the fixed pull-up leg's; the sinv's
* pbias legs repeat it, so each inverter's pull-up equals its pull-down across vctl and corners.
*
* Pump unit current, self-biased (the design review R9, R23). With a fixed Iunit the loop gain
* G = Icp x K_line / C_F followed the line's current and capacitance (K_line = 8 dd/dvctl is about
* 8 d gm/Id, the stage delay d = C V / I), many times over within a band (design failure note
* pump-fixed-current-bandwidth).
* With Iunit a copy of the line's own pull-down current at vctl both cancel, and G keeps the line's
* gm/Id. The sink is the sinv's pull-down stack seven times in series, each segment a switch on, the
* starve legs at vctl and the fixed leg: series devices act as one seven times as long, seven starve
* instances average for matching, and every inner node has a device on (switch or fixed leg), so
* none floats with vctl low. Its switches are 4x the sinv's: the sink's drain sits near 0.35 V, where
* 3 fins would throttle the stack at high vctl, as an edge's switch, its drain starting at the rail,
* does not. Seven segments put G's spread where the logic's code table (cieda.codetable) keeps it in
* 0.03..0.26 with the most margin.
*
* Dynamics (the design review R23; the runs of the design failure note loop-second-pole, tt): pbias
* settles on the replica diode's gm in about 0.13 ns: a 5 mV step of vctl moves the line's 8d by
* 13.8 ps, all but 0.1 ps of it by the first edge after. Iunit moves 3.9 % per 10 mV of vctl at the
* lock point, so the pump's mirror gates (cpump's 200 fF on each diode's gm: about 2.4 ns on iref,
* 2.0 ns on vgn) lag it harmlessly: vctl ramped 2 mV a cycle moves the pump's charge at zero phase
* error by under 0.01 fC, where 20 ps of error gives 0.78 fC. Neither makes a second pole near the
* loop's bandwidth. From a power-up, though, those gates slew on Iunit alone (iref from vdd, vgn
* from 0 V): about 25 ns at tt, 35 ns at ss with -40 C; a bench that starts the loop from 0 V
* presets them (cieda.loopbench.bias_point) or its first cycles pump UP only.

.subckt bias vctl pbias iref vdd vss
* ---- replica of one sinv ----
Nrns pbias vdd rn vss nmos_lvt l=20n nfin=3 ; = the three 1-fin input switches, on
Nrnv rn vctl vss vss nmos_lvt l=40n nfin=3 ; = the three 1-fin starve legs at vctl
Nrnf rn vdd vss vss nmos_lvt l=80n nfin=1 ; = the fixed pull-down leg
Nrps pbias vss rp vdd pmos_lvt l=20n nfin=3 ; = the three 1-fin input switches, on
Nrpb rp pbias vdd vdd pmos_lvt l=40n nfin=3 ; diode: = the three 1-fin pbias legs
Nrpf rp vss vdd vdd pmos_lvt l=80n nfin=1 ; = the fixed pull-up leg
Cpb pbias vdd {20f*cap_scale} ; holds pbias against the legs' gate kicks; 0.1 ns with the diode's gm
Cwpb pbias vss {cwire}
Cwrn rn vss {cwire}
Cwrp rp vss {cwire}

* ---- pump unit current: the pull-down stack seven times in series ----
Nus1 iref vdd ub1 vss nmos_lvt l=20n nfin=12 ; switch, 4x the sinv's: no throttle at 0.35 V drain
Nuv1 ub1 vctl ua1 vss nmos_lvt l=40n nfin=3 ; = the three starve legs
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
