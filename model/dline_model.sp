* dline_model: delay line as B-sources, delay fitted at the corner

.param dl_vsx = 4m    ; a half's turn: under 2 ps
.param dl_dv  = 20m   ; rail limiter: full rate until here
.param dl_cn  = 1p    ; ramp node: charge far above chgtol
.param dl_rh  = 1g    ; a ramp node's DC path

.subckt dline_model ref t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 vctl b0 b1 b2
* nodes to ground, no supply current
* a half's drive turns from -1 to 1 as the node before it crosses vdd/2, over dl_vsx
.func drive(x) {max(-1, min(1, (x - vdd/2)/dl_vsx))}
.func slew(x, y) {max(0, drive(x))*min(1, (vdd - y)/dl_dv) + min(0, drive(x))*min(1, y/dl_dv)}
* band = (b0 + 2 b1 + 4 b2) / vdd, band 0 fastest
Bband band 0 V = (v(b0) + 2*v(b1) + 4*v(b2))/vdd
Rband band 0 1g
* rate = (vdd + dl_vsx) / d in V/ps, d = dl_d(vctl + 2 band) the fitted stage delay in ps
* dl_d: band b's table on [2b - 0.5, 2b + 1.0] of its argument, flat beyond its sweep
Brate rate 0 V = (vdd + dl_vsx)/dl_d(v(vctl) + 2*v(band))
Rrate rate 0 1g
* t0 = ref delayed by dl_fix (D_in and the tap buffer), two half ramps
Bh0 0 h0 I = dl_cn*vdd/dl_fix*slew(v(ref), v(h0))
Ch0 h0 0 {dl_cn}
Rh0 h0 0 {dl_rh}
Bt0 0 t0 I = dl_cn*vdd/dl_fix*slew(v(h0), v(t0))
Ct0 t0 0 {dl_cn}
Rt0 t0 0 {dl_rh}
* t(k) = t(k-1) delayed by d (S1..S8, D_ld), two half ramps a stage
* One ramp a stage swallowed pulses under 2 d that the circuit passes (design failure note
* model-line-narrow-pulse): two ramps, as the circuit's two inverters, pass pulses over about d.
Bh1 0 h1 I = dl_cn*1e12*v(rate)*slew(v(t0), v(h1))
Ch1 h1 0 {dl_cn}
Rh1 h1 0 {dl_rh}
Bt1 0 t1 I = dl_cn*1e12*v(rate)*slew(v(h1), v(t1))
Ct1 t1 0 {dl_cn}
Rt1 t1 0 {dl_rh}
Bh2 0 h2 I = dl_cn*1e12*v(rate)*slew(v(t1), v(h2))
Ch2 h2 0 {dl_cn}
Rh2 h2 0 {dl_rh}
Bt2 0 t2 I = dl_cn*1e12*v(rate)*slew(v(h2), v(t2))
Ct2 t2 0 {dl_cn}
Rt2 t2 0 {dl_rh}
Bh3 0 h3 I = dl_cn*1e12*v(rate)*slew(v(t2), v(h3))
Ch3 h3 0 {dl_cn}
Rh3 h3 0 {dl_rh}
Bt3 0 t3 I = dl_cn*1e12*v(rate)*slew(v(h3), v(t3))
Ct3 t3 0 {dl_cn}
Rt3 t3 0 {dl_rh}
Bh4 0 h4 I = dl_cn*1e12*v(rate)*slew(v(t3), v(h4))
Ch4 h4 0 {dl_cn}
Rh4 h4 0 {dl_rh}
Bt4 0 t4 I = dl_cn*1e12*v(rate)*slew(v(h4), v(t4))
Ct4 t4 0 {dl_cn}
Rt4 t4 0 {dl_rh}
Bh5 0 h5 I = dl_cn*1e12*v(rate)*slew(v(t4), v(h5))
Ch5 h5 0 {dl_cn}
Rh5 h5 0 {dl_rh}
Bt5 0 t5 I = dl_cn*1e12*v(rate)*slew(v(h5), v(t5))
Ct5 t5 0 {dl_cn}
Rt5 t5 0 {dl_rh}
Bh6 0 h6 I = dl_cn*1e12*v(rate)*slew(v(t5), v(h6))
Ch6 h6 0 {dl_cn}
Rh6 h6 0 {dl_rh}
Bt6 0 t6 I = dl_cn*1e12*v(rate)*slew(v(h6), v(t6))
Ct6 t6 0 {dl_cn}
Rt6 t6 0 {dl_rh}
Bh7 0 h7 I = dl_cn*1e12*v(rate)*slew(v(t6), v(h7))
Ch7 h7 0 {dl_cn}
Rh7 h7 0 {dl_rh}
Bt7 0 t7 I = dl_cn*1e12*v(rate)*slew(v(h7), v(t7))
Ct7 t7 0 {dl_cn}
Rt7 t7 0 {dl_rh}
Bh8 0 h8 I = dl_cn*1e12*v(rate)*slew(v(t7), v(h8))
Ch8 h8 0 {dl_cn}
Rh8 h8 0 {dl_rh}
Bt8 0 t8 I = dl_cn*1e12*v(rate)*slew(v(h8), v(t8))
Ct8 t8 0 {dl_cn}
Rt8 t8 0 {dl_rh}
Bh9 0 h9 I = dl_cn*1e12*v(rate)*slew(v(t8), v(h9))
Ch9 h9 0 {dl_cn}
Rh9 h9 0 {dl_rh}
Bt9 0 t9 I = dl_cn*1e12*v(rate)*slew(v(h9), v(t9))
Ct9 t9 0 {dl_cn}
Rt9 t9 0 {dl_rh}
.ends dline_model
