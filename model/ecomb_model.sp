* ecomb_model: the edge combiner with its trigger, in XSPICE digital

* delays from the corner's parameter file: ec_tp, each input's pulse; ec_tcq, a tap's rise to out
.model ec_dly d_inverter rise_delay={ec_tp} fall_delay={ec_tp}
.model ec_and d_and rise_delay=1p fall_delay=1p
.model ec_or d_or rise_delay=1p fall_delay=1p
.model ec_inv d_inverter rise_delay=1p fall_delay=1p
.model ec_dff d_dff clk_delay=1p reset_delay=1p set_delay=1p rise_delay=1p fall_delay=1p ic=0
.model ec_lat d_srlatch sr_delay={ec_tcq} enable_delay={ec_tcq} set_delay={ec_tcq} reset_delay={ec_tcq}
+ rise_delay=1p fall_delay=1p ic=0

.subckt ecomb_model i0 i1 i2 i3 arm out
* a pulse on each input's rise
ad0 i0 i0d ec_dly
ap0 [i0 i0d] p0 ec_and
ad1 i1 i1d ec_dly
ap1 [i1 i1d] p1 ec_and
ad2 i2 i2d ec_dly
ap2 [i2 i2d] p2 ec_and
ad3 i3 i3d ec_dly
ap3 [i3 i3d] p3 ec_and
* set on i0 and i2, reset on i1 and i3
aset [p0 p2] s ec_or
ares [p1 p3] r ec_or
* trigger: arm at i3's rise opens the latch; arm low holds out low
aarmb arm armb ec_inv
aen arm i3 NULL armb en enb ec_dff
alat s r en NULL enb out NULL ec_lat
.ends ecomb_model
