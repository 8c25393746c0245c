* vwin bench: the window comparators' trip points on a slow vctl ramp

.param tramp=200n                 ; 0 to vdd in 200 ns: 3.5 mV/ns, slow against the comparators
.param tstep=50p                  ; 0.18 mV of vctl a step

* supply and the ramp, 0 to vdd and back
Vdd vdd 0 {vdd}
Vc vctl 0 pwl(0 0 {tramp} {vdd} {2*tramp} 0)

xw vctl vhi vlo vih vil vdd 0 vwin

* outputs' wire loads, as every local net
Cwhi vhi 0 {cwire}
Cwlo vlo 0 {cwire}
Cwih vih 0 {cwire}
Cwil vil 0 {cwire}

.options method=trap
.tran {tstep} {2*tramp} 0 {tstep}

* trip points as the loop meets them: vhi and vih on the way up, vlo and vil on the way down
.meas tran vhi_v find v(vctl) when v(vhi)={vdd/2} rise=1
.meas tran vih_v find v(vctl) when v(vih)={vdd/2} rise=1
.meas tran vlo_v find v(vctl) when v(vlo)={vdd/2} rise=1
.meas tran vil_v find v(vctl) when v(vil)={vdd/2} rise=1
* the other way
.meas tran vhi_back find v(vctl) when v(vhi)={vdd/2} fall=1
.meas tran vih_back find v(vctl) when v(vih)={vdd/2} fall=1
.meas tran vlo_back find v(vctl) when v(vlo)={vdd/2} fall=1
.meas tran vil_back find v(vctl) when v(vil)={vdd/2} fall=1

* accept window inside the outer one
.meas tran accept_margin_lo_mv param='1e3*(vil_v - vlo_v)'
.meas tran accept_margin_hi_mv param='1e3*(vhi_v - vih_v)'
* largest hysteresis, each comparator's delay on the ramp included (a few mV at 3.5 mV/ns)
.meas tran hyst_mv param='1e3*max(max(vhi_v - vhi_back, vih_v - vih_back), max(vlo_back - vlo_v, vil_back - vil_v))'

* Static power at the top of the ramp, vctl = vdd (the precharge level): the tracking reference
* follows vctl, so the comparators draw most there.
.meas tran vwin_power_uw find par('-1e6*vdd*i(Vdd)') at={tramp}

.end
