* div4 bench: the reference divider from four power-up states, at both ends of the range

.param T={1/1.2g} Tlow={1/0.6g}         ; the range's ends
.param tstart=100p                      ; first reference crossing
.param tlogic=20p                       ; source edges, 0-100 %
.param tstep=2p                         ; frequency only
.param skip=3                           ; reference cycles left out before q is read
.param tdiv={tstart+skip*T} tdiv_low={tstart+skip*Tlow}
.param tstop={(skip+8)*Tlow}            ; two periods of q at 600 MHz after the skip

Vddd vddd 0 {vdd}
Vddr vddr 0 {vdd}

* the reference: an ideal source into a driver of its own for each copy (benches/refdrv.sp)
.include refdrv.sp
Vref refsrc 0 pulse(0 {vdd} {tstart} {tlogic} {tlogic} {T/2-tlogic} {T})
Vref_low refsrc_low 0 pulse(0 {vdd} {tstart} {tlogic} {tlogic} {Tlow/2-tlogic} {Tlow})
xdrv0 refsrc ck0 vddr 0 refdrv
xdrv1 refsrc ck1 vddr 0 refdrv
xdrv2 refsrc ck2 vddr 0 refdrv
xdrv3 refsrc ck3 vddr 0 refdrv
xdrv_low refsrc_low ck_low vddr 0 refdrv

* the copies; q's load is its wire (the logic's input bridge has none)
xd0 ck0 q0 vddd 0 div4                  ; from 0 V on every node, its own supply
xd1 ck1 q1 vddr 0 div4
xd2 ck2 q2 vddr 0 div4
xd3 ck3 q3 vddr 0 div4
xd_low ck_low q_low vddr 0 div4         ; 600 MHz, from 0 V
Cq0 q0 0 {cwire}
Cq1 q1 0 {cwire}
Cq2 q2 0 {cwire}
Cq3 q3 0 {cwire}
Cq_low q_low 0 {cwire}
* power-up states: the two flip-flops' masters (a) and slaves (c), in units of vdd
.ic v(xd1.xf1.a)={1*vdd} v(xd1.xf1.c)={1*vdd} v(xd1.xf2.a)={0*vdd} v(xd1.xf2.c)={1*vdd}
.ic v(xd2.xf1.a)={0*vdd} v(xd2.xf1.c)={1*vdd} v(xd2.xf2.a)={1*vdd} v(xd2.xf2.c)={0*vdd}
.ic v(xd3.xf1.a)={0.5*vdd} v(xd3.xf1.c)={0.5*vdd} v(xd3.xf2.a)={0.5*vdd} v(xd3.xf2.c)={0.5*vdd}

.options method=trap
.tran {tstep} {tstop} 0 {tstep} uic

* a period of q after the skip, each copy
.meas tran q0_period trig v(q0) val={vdd/2} rise=1 td={tdiv} targ v(q0) val={vdd/2} rise=2 td={tdiv}
.meas tran q1_period trig v(q1) val={vdd/2} rise=1 td={tdiv} targ v(q1) val={vdd/2} rise=2 td={tdiv}
.meas tran q2_period trig v(q2) val={vdd/2} rise=1 td={tdiv} targ v(q2) val={vdd/2} rise=2 td={tdiv}
.meas tran q3_period trig v(q3) val={vdd/2} rise=1 td={tdiv} targ v(q3) val={vdd/2} rise=2 td={tdiv}
.meas tran q_low_period trig v(q_low) val={vdd/2} rise=1 td={tdiv_low} targ v(q_low) val={vdd/2} rise=2 td={tdiv_low}
.meas tran div4_mhz param='1e-6/q0_period'
* every start state gives fref / 4 within 0.1 %
.meas tran div4_start_ok param='abs(4*T/q0_period-1) < 1e-3 && abs(4*T/q1_period-1) < 1e-3 && abs(4*T/q2_period-1) < 1e-3 && abs(4*T/q3_period-1) < 1e-3'
.meas tran div4_mhz_600 param='1e-6/q_low_period'
* supply power of one divider at 1.2 GHz, over the skip's next eight cycles
.meas tran div4_power_uw avg par('-1e6*vdd*i(Vddd)') from={tdiv} to={(skip+8)*T}

.end
