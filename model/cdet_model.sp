* cdet_model: coarse detector, windows and harmonic check, XSPICE digital

* delays from the corner's parameter file: cd_tcq, clock to output; cd_tg, a gate
.model cd_dff d_dff clk_delay={cd_tcq} set_delay={cd_tcq} reset_delay={cd_tcq} rise_delay=1p fall_delay=1p ic=0
.model cd_inv d_inverter rise_delay={cd_tg} fall_delay={cd_tg}
.model cd_and d_and rise_delay={cd_tg} fall_delay={cd_tg}

.subckt cdet_model t0 t1 t2 t4 t5 t8 t9 en vlo dnc early win_ok
* early = tap 0 at tap 4's rise (8d below 2 x duty x T)
aearly t0 t4 NULL NULL early NULL cd_dff
* w8 = tap 8 at the next cycle's tap 1 (not late by over T/7)
aw8 t8 t1 NULL NULL w8 NULL cd_dff
* w0 = tap 0 at tap 9's rise (not early by over T/9)
aw0 t0 t9 NULL NULL w0 NULL cd_dff
* h = (tap 0 and not tap 2) at tap 5's rise (8d = 2T: harmonic)
at2b t2 t2b cd_inv
ahp [t0 t2b] hp cd_and
ah hp t5 NULL NULL h hb cd_dff
* win_ok = w8 and w0 and not h
awin [w8 w0 hb] win_ok cd_and
* dnc = tap 0 and not tap 1 and en and early and not vlo
at1b t1 t1b cd_inv
avlob vlo vlob cd_inv
adnc [t0 t1b en early vlob] dnc cd_and
.ends cdet_model
