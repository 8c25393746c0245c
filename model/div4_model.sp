* div4_model: reference / 4, two XSPICE toggle flip-flops

* dv_tcq, clock to output, from the corner's parameter file
.model dv_dff d_dff clk_delay={dv_tcq} set_delay={dv_tcq} reset_delay={dv_tcq} rise_delay=1p fall_delay=1p ic=0

.subckt div4_model ck q
a1 q1b ck NULL NULL q1 q1b dv_dff
a2 qb q1 NULL NULL q qb dv_dff
.ends div4_model
