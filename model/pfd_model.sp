* pfd_model: the phase detector in XSPICE digital, two D = 1 flip-flops and an AND reset
* Digital ports. Delays (the corner's parameter file, from the pfd plus cpump run):
*   pf_tcq    tap edge to UP or DN rising (s)
*   pf_trst   reset overlap: UP and DN both high for this long at zero error (s)
* Equations: UP rises pf_tcq after tap 0, DN pf_tcq after tap 8; both fall pf_trst after the
* later of the two rose; UP width - DN width = t(tap 8, cycle k) - t(tap 0, cycle k+1). en's rise
* is retimed on tap 4's rise; en low clears both at once. The flip-flops clock 1 ps after a copy
* of the tap delayed by pf_tcq - 1 ps: a reset that rises between a tap's edge and the output it
* sets then holds the flip-flop clear, as in the circuit (with the whole delay in the flip-flop,
* XSPICE let an output scheduled before the reset land after it, and DN stayed high through RESET).

.param pf_tg = 1p   ; each gate of the reset path but the AND, and en's inverter

.model pf_one d_pullup load=1p
.model pf_dff d_dff clk_delay=1p reset_delay={pf_tg} set_delay={pf_tg} rise_delay=1p fall_delay=1p ic=0
.model pf_ckd d_buffer rise_delay={pf_tcq-1p} fall_delay={pf_tcq-1p}
.model pf_ret d_dff clk_delay={pf_tg} reset_delay={pf_tg} set_delay={pf_tg} rise_delay=1p fall_delay=1p ic=0
.model pf_and d_and rise_delay={pf_trst-2*pf_tg} fall_delay={pf_tg}
.model pf_or d_or rise_delay={pf_tg} fall_delay={pf_tg}
.model pf_inv d_inverter rise_delay={pf_tg} fall_delay={pf_tg}

.subckt pfd_model ckr ckf ckm en up dn
aone one pf_one
* en retimed on tap 4, cleared while en is low
aenb en enb pf_inv
aenr en ckm NULL enb enr enrb pf_ret
* detector flip-flops: tap 0 sets UP, tap 8 sets DN
ackr ckr ckrd pf_ckd
ackf ckf ckfd pf_ckd
aup one ckrd NULL rst up NULL pf_dff
adn one ckfd NULL rst dn NULL pf_dff
* reset: both set, or en not yet retimed
aboth [up dn] both pf_and
arst [both enrb] rst pf_or
.ends pfd_model
