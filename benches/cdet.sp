* cdet bench: the coarse-lock detector on ideal uniform lines, 8d stepped through its cases

.param T={1/1.2g} Tlow={1/0.6g}         ; the range's ends
.param tstart=200p                      ; first tap 0 crossing
.param trise=15p                        ; ideal tap edges, 0-100 %
.param ten=20p                          ; en and vlo edges, 0-100 %
.param tstep=2p                         ; the samplers decide with tens of ps of margin
.param lead=3                           ; cycles that fill the line before the first case
* each case's first tap 0 at 1.2 GHz (cycles: 2 at 0.8 T, then vlo high 1, en low 1, then 2 each)
.param t_a1={tstart+lead*T} t_a2={t_a1+2*T} t_a3={t_a2+T} t_early6={t_a3+T}
.param t_early12={t_early6+2*T} t_lock={t_early12+2*T} t_late12={t_lock+2*T}
.param t_late6={t_late12+2*T} t_e12={t_late6+2*T} t_harm={t_e12+2*T} t_end={t_harm+3*T}
* and at 600 MHz
.param u_a1={tstart+lead*Tlow} u_lock={u_a1+2*Tlow} u_e12={u_lock+2*Tlow} u_harm={u_e12+2*Tlow}
.param u_end={u_harm+3*Tlow}
.param tend={max(t_end, u_end)}

* One stretch of a uniform line on an ideal reference (50 % duty): n cycles from tap 0's crossing
* ts, tap k rising k ratio per / 8 after tap 0, in series with the taps of the stretch before.
* 8d only grows from stretch to stretch, so no tap pulse overlaps the next.
.subckt stretch a0 a1 a2 a4 a5 a8 a9 b0 b1 b2 b4 b5 b8 b9 params: per=1n ratio=1 ts=0 n=1
V0 b0 a0 pulse(0 {vdd} {ts+0*ratio*per/8-trise/2} {trise} {trise} {per/2-trise} {per} {n})
V1 b1 a1 pulse(0 {vdd} {ts+1*ratio*per/8-trise/2} {trise} {trise} {per/2-trise} {per} {n})
V2 b2 a2 pulse(0 {vdd} {ts+2*ratio*per/8-trise/2} {trise} {trise} {per/2-trise} {per} {n})
V4 b4 a4 pulse(0 {vdd} {ts+4*ratio*per/8-trise/2} {trise} {trise} {per/2-trise} {per} {n})
V5 b5 a5 pulse(0 {vdd} {ts+5*ratio*per/8-trise/2} {trise} {trise} {per/2-trise} {per} {n})
V8 b8 a8 pulse(0 {vdd} {ts+8*ratio*per/8-trise/2} {trise} {trise} {per/2-trise} {per} {n})
V9 b9 a9 pulse(0 {vdd} {ts+9*ratio*per/8-trise/2} {trise} {trise} {per/2-trise} {per} {n})
.ends stretch

Vdd vdd 0 {vdd}
Vddc vddc 0 {vdd}
Vddc_low vddc_low 0 {vdd}

* 1.2 GHz: the lead and the three cases at 0.8 T, then tap 8 early by T/6 and T/12, lock, late
* by T/12 and T/6, 8d = 1.2 T, and the harmonic (8d = 2 T: tap 9's sample in the third cycle)
xs1 0 0 0 0 0 0 0 p0 p1 p2 p4 p5 p8 p9 stretch per={T} ratio=0.8 ts={tstart} n={lead+4}
xs2 p0 p1 p2 p4 p5 p8 p9 q0 q1 q2 q4 q5 q8 q9 stretch per={T} ratio={5/6} ts={t_early6} n=2
xs3 q0 q1 q2 q4 q5 q8 q9 r0 r1 r2 r4 r5 r8 r9 stretch per={T} ratio={11/12} ts={t_early12} n=2
xs4 r0 r1 r2 r4 r5 r8 r9 s0 s1 s2 s4 s5 s8 s9 stretch per={T} ratio=1 ts={t_lock} n=2
xs5 s0 s1 s2 s4 s5 s8 s9 u0 u1 u2 u4 u5 u8 u9 stretch per={T} ratio={13/12} ts={t_late12} n=2
xs6 u0 u1 u2 u4 u5 u8 u9 v0 v1 v2 v4 v5 v8 v9 stretch per={T} ratio={7/6} ts={t_late6} n=2
xs7 v0 v1 v2 v4 v5 v8 v9 w0 w1 w2 w4 w5 w8 w9 stretch per={T} ratio=1.2 ts={t_e12} n=2
xs8 w0 w1 w2 w4 w5 w8 w9 t0 t1 t2 t4 t5 t8 t9 stretch per={T} ratio=2 ts={t_harm} n=3
* vlo high for a2, en low for a3, each changing half a cycle before
Ven en 0 pwl(0 0 {ten} {vdd} {t_a3-T/2-ten/2} {vdd} {t_a3-T/2+ten/2} 0 {t_early6-T/2-ten/2} 0 {t_early6-T/2+ten/2} {vdd})
Vvlo vlo 0 pwl(0 0 {t_a2-T/2-ten/2} 0 {t_a2-T/2+ten/2} {vdd} {t_a3-T/2-ten/2} {vdd} {t_a3-T/2+ten/2} 0)
xc t0 t1 t2 t4 t5 t8 t9 en dnc early win_ok vlo vddc 0 cdet

* 600 MHz: 0.8 T, lock, 1.2 T, the harmonic; en high, vlo low
xl1 0 0 0 0 0 0 0 lp0 lp1 lp2 lp4 lp5 lp8 lp9 stretch per={Tlow} ratio=0.8 ts={tstart} n={lead+2}
xl2 lp0 lp1 lp2 lp4 lp5 lp8 lp9 lq0 lq1 lq2 lq4 lq5 lq8 lq9 stretch per={Tlow} ratio=1 ts={u_lock} n=2
xl3 lq0 lq1 lq2 lq4 lq5 lq8 lq9 lr0 lr1 lr2 lr4 lr5 lr8 lr9 stretch per={Tlow} ratio=1.2 ts={u_e12} n=2
xl4 lr0 lr1 lr2 lr4 lr5 lr8 lr9 l0 l1 l2 l4 l5 l8 l9 stretch per={Tlow} ratio=2 ts={u_harm} n=3
Ven_low en_low 0 pwl(0 0 {ten} {vdd})
xc_low l0 l1 l2 l4 l5 l8 l9 en_low dnc_low early_low win_ok_low 0 vddc_low 0 cdet

* loads: the pump's coarse leg, 4 fins of gate into a node at vdd/2; a synchroniser's inv each
Vmid vmid 0 {vdd/2}
Nldnc vmid dnc 0 0 nmos_lvt l=20n nfin=4 ; the coarse leg's switch gate
Nldnc_low vmid dnc_low 0 0 nmos_lvt l=20n nfin=4 ; as Nldnc
xle early early_l vdd 0 inv
xlw win_ok win_l vdd 0 inv
xle_low early_low early_low_l vdd 0 inv
xlw_low win_ok_low win_low_l vdd 0 inv

.options method=trap
.tran {tstep} {tend} 0 {tstep} uic

* flags at the end of each case, 30 ps before the next case's tap 0
.meas tran cdet_early_08 find par('v(early) > vdd/2') at={t_a2-30p}
.meas tran cdet_early_12 find par('v(early) > vdd/2') at={t_harm-30p}
.meas tran cdet_win_ok_early6 find par('v(win_ok) > vdd/2') at={t_early12-30p}
.meas tran cdet_win_ok_early12 find par('v(win_ok) > vdd/2') at={t_lock-30p}
.meas tran cdet_win_ok_lock find par('v(win_ok) > vdd/2') at={t_late12-30p}
.meas tran cdet_win_ok_late12 find par('v(win_ok) > vdd/2') at={t_late6-30p}
.meas tran cdet_win_ok_late6 find par('v(win_ok) > vdd/2') at={t_e12-30p}
.meas tran cdet_win_ok_harm find par('v(win_ok) > vdd/2') at={t_end-30p}
.meas tran cdet_early_08_600 find par('v(early_low) > vdd/2') at={u_lock-30p}
.meas tran cdet_early_12_600 find par('v(early_low) > vdd/2') at={u_harm-30p}
.meas tran cdet_win_ok_lock_600 find par('v(win_ok_low) > vdd/2') at={u_e12-30p}
.meas tran cdet_win_ok_harm_600 find par('v(win_ok_low) > vdd/2') at={u_end-30p}

* dnc at 8d = 0.8 T: its pulses in the case's two cycles (tap 0 rise to tap 1 rise), their width
.meas tran dnc_r1 when v(dnc)={vdd/2} rise=1 td={t_a1}
.meas tran dnc_r2 when v(dnc)={vdd/2} rise=2 td={t_a1}
.meas tran dnc_r3 when v(dnc)={vdd/2} rise=3 td={t_a1}
.meas tran dnc_w1 trig v(dnc) val={vdd/2} rise=1 td={t_a1} targ v(dnc) val={vdd/2} fall=1 td={t_a1}
.meas tran dnc_w2 trig v(dnc) val={vdd/2} rise=2 td={t_a1} targ v(dnc) val={vdd/2} fall=2 td={t_a1}
.meas tran cdet_dnc_count_08 param='(dnc_r1 < t_a2) + (dnc_r2 < t_a2) + (dnc_r3 < t_a2)'
.meas tran cdet_dnc_width_ps param='1e12*(dnc_w1 + dnc_w2)/2'
.meas tran dnc_low_r1 when v(dnc_low)={vdd/2} rise=1 td={u_a1}
.meas tran dnc_low_r2 when v(dnc_low)={vdd/2} rise=2 td={u_a1}
.meas tran dnc_low_r3 when v(dnc_low)={vdd/2} rise=3 td={u_a1}
.meas tran dnc_low_w1 trig v(dnc_low) val={vdd/2} rise=1 td={u_a1} targ v(dnc_low) val={vdd/2} fall=1 td={u_a1}
.meas tran dnc_low_w2 trig v(dnc_low) val={vdd/2} rise=2 td={u_a1} targ v(dnc_low) val={vdd/2} fall=2 td={u_a1}
.meas tran cdet_dnc_count_08_600 param='(dnc_low_r1 < u_lock) + (dnc_low_r2 < u_lock) + (dnc_low_r3 < u_lock)'
.meas tran cdet_dnc_width_ps_600 param='1e12*(dnc_low_w1 + dnc_low_w2)/2'

* no dnc while vlo is high, while en is low, or at 8d = 7/6 T and 1.2 T
.meas tran dnc_vlo max v(dnc) from={t_a2} to={t_a3}
.meas tran dnc_en max v(dnc) from={t_a3} to={t_early6}
.meas tran dnc_late6 max v(dnc) from={t_late6} to={t_e12}
.meas tran dnc_e12 max v(dnc) from={t_e12} to={t_harm}
.meas tran dnc_e12_low max v(dnc_low) from={u_e12} to={u_harm}
.meas tran cdet_dnc_blocked param='max(max(dnc_vlo, dnc_en), max(dnc_late6, dnc_e12)) < vdd/2'
.meas tran cdet_dnc_blocked_600 param='dnc_e12_low < vdd/2'

* supply power at lock, en high
.meas tran cdet_power_uw avg par('-1e6*vdd*i(Vddc)') from={t_lock} to={t_late12}
.meas tran cdet_power_uw_600 avg par('-1e6*vdd*i(Vddc_low)') from={u_lock} to={u_e12}

.end
