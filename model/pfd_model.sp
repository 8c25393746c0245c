* pfd_model: phase detector, XSPICE digital

.param pf_tg = 1p   ; a reset-path gate, en's inverter

* fitted: pf_tcq, a tap's edge to UP or DN rising; pf_trst, UP and DN both high at zero error
.model pf_one d_pullup load=1p
.model pf_dff d_dff clk_delay=1p reset_delay={pf_tg} set_delay={pf_tg} rise_delay=1p fall_delay=1p ic=0
.model pf_ckd d_buffer rise_delay={pf_tcq-1p} fall_delay={pf_tcq-1p}
.model pf_ret d_dff clk_delay={pf_tg} reset_delay={pf_tg} set_delay={pf_tg} rise_delay=1p fall_delay=1p ic=0
.model pf_and d_and rise_delay={pf_trst-2*pf_tg} fall_delay={pf_tg}
.model pf_or d_or rise_delay={pf_tg} fall_delay={pf_tg}
.model pf_inv d_inverter rise_delay={pf_tg} fall_delay={pf_tg}

.subckt pfd_model ckr ckf ckm en up dn
aone one pf_one
* en retimed on tap 4
aenb en enb pf_inv
aenr en ckm NULL enb enr enrb pf_ret
* UP pf_tcq after tap 0, DN pf_tcq after tap 8: UP width - DN width = t(tap 8, k) - t(tap 0, k+1)
* Each flip-flop clocks 1 ps after a copy of its tap delayed by pf_tcq - 1 ps, so that a reset
* between a tap's edge and the output it sets holds the flip-flop clear, as in the circuit: with the
* whole delay in the flip-flop, XSPICE let an output scheduled before the reset land after it.
ackr ckr ckrd pf_ckd
ackf ckf ckfd pf_ckd
aup one ckrd NULL rst up NULL pf_dff
adn one ckfd NULL rst dn NULL pf_dff
* reset pf_trst after the later of UP and DN, or while en is not yet retimed
aboth [up dn] both pf_and
arst [both enrb] rst pf_or
.ends pfd_model
