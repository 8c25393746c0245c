* div4_model: the reference divided by four in XSPICE digital, two toggle flip-flops
* Digital ports. Delay: dv_tcq, each flip-flop's clock to output (the corner's parameter file).

.model dv_dff d_dff clk_delay={dv_tcq} set_delay={dv_tcq} reset_delay={dv_tcq} rise_delay=1p fall_delay=1p ic=0

.subckt div4_model ck q
a1 q1b ck NULL NULL q1 q1b dv_dff
a2 qb q1 NULL NULL q qb dv_dff
.ends div4_model
