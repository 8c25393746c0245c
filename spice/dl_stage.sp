* dl_stage: one T/8 stage of the delay line

.include ../build/xschem/sinv.spice

.subckt dl_stage in out vctl pbias b0 b1 b2 vdd vss
* Second cut: N = 6 times the first cut (sinv). The fixed load is six times the first cut's 1.4f,
* which leaves band 0 faster than the first cut, since the wire loads stay as they are (the slow
* corner's 1.2 GHz lock point moves down, away from vih: the design review R26). The bank unit is
* 6.9 times the first cut's 1.1f, so the slow bands' lock points stay above vil (at 6 times, 0.75
* GHz at ff_cold locked in band 7 on vil itself and never counted lock: failure note line-n6-bank-unit).
.param cf=8.4f cu=7.6f

* two starved inverters, non-inverting
xa in m vctl pbias vdd vss sinv
xb m out vctl pbias vdd vss sinv

* first inverter's output m
Cmf m vss {cf*cap_scale} ; fixed load, N x 1.4f: band 0 faster than the first cut (R26)
Cm0 m m0 {1*cu*cap_scale} ; bank bit 0
Nm0 m0 b0 vss vss nmos_lvt l=20n nfin=1 m=6 ; N x 1 fin for 1 cu: fast against the edge
Cm1 m m1 {2*cu*cap_scale} ; bank bit 1
Nm1 m1 b1 vss vss nmos_lvt l=20n nfin=2 m=6 ; N x 2 fins for 2 cu: bit 0's time constant
Cm2 m m2 {4*cu*cap_scale} ; bank bit 2
Nm2 m2 b2 vss vss nmos_lvt l=20n nfin=4 m=6 ; N x 4 fins for 4 cu: bit 0's time constant
Cwm0 m0 vss {cwire}
Cwm1 m1 vss {cwire}
Cwm2 m2 vss {cwire}

* second inverter's output: the tap
Cof out vss {(cf-0.15e-14)*cap_scale} ; fixed load, as Cmf less the tap buffer's added 6 x N inputs' gate, so the bands stay
Co0 out o0 {1*cu*cap_scale} ; bank bit 0
No0 o0 b0 vss vss nmos_lvt l=20n nfin=1 m=6 ; as Nm0
Co1 out o1 {2*cu*cap_scale} ; bank bit 1
No1 o1 b1 vss vss nmos_lvt l=20n nfin=2 m=6 ; as Nm1
Co2 out o2 {4*cu*cap_scale} ; bank bit 2
No2 o2 b2 vss vss nmos_lvt l=20n nfin=4 m=6 ; as Nm2
Cwo0 o0 vss {cwire}
Cwo1 o1 vss {cwire}
Cwo2 o2 vss {cwire}
.ends dl_stage
