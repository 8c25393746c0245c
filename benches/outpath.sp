* outpath bench: edge combiners, XOR and output buffer on ideal taps

.param fref=1.2g T={1/fref} duty=0.5   ; the range's top: the combiners' tightest timing
.param tstart=100p                      ; first tap 0 crossing
.param tedge=25p tramp={tedge/0.6}      ; tap edges 20-80 %, about the tap buffers'; ramps 0-100 %
.param tlogic=20p                       ; arm's edge, 0-100 %
.param cload=10f                        ; clk4x load
.param tstep=1p                         ; edges are compared to a tenth of a ps
* tap 8's lateness: 0 in the comb run; the tap8 run sets it (tap k at k (T + err) / 8 after tap 0)
.param err=0
* arm between tap 2 and tap 3; one cycle settles after the first toggle, then the measured cycles
.param arm_at=1.3 tarm={tstart+arm_at*T} settle=1 cycles=16
.param na={floor(arm_at-6/8)+2}         ; A's first toggle: tap 0 after the first tap 6 after arm
.param nb={floor(arm_at-7/8)+2}         ; B's: tap 1 after the first tap 7
.param n0={na+settle} tw0={tstart+n0*T-T/16} tw1={tw0+cycles*T}
.param tstop={tstart+(n0+cycles)*T+T/4} ; time for the last clk4x rise to pass

Vdd vdd 0 {vdd}

* taps: tap k crosses vdd/2 at tstart + k (T + err) / 8 + n T
Vt0 t0 0 pulse(0 {vdd} {tstart+0*(T+err)/8-tramp/2} {tramp} {tramp} {duty*T-tramp} {T})
Vt1 t1 0 pulse(0 {vdd} {tstart+1*(T+err)/8-tramp/2} {tramp} {tramp} {duty*T-tramp} {T})
Vt2 t2 0 pulse(0 {vdd} {tstart+2*(T+err)/8-tramp/2} {tramp} {tramp} {duty*T-tramp} {T})
Vt3 t3 0 pulse(0 {vdd} {tstart+3*(T+err)/8-tramp/2} {tramp} {tramp} {duty*T-tramp} {T})
Vt4 t4 0 pulse(0 {vdd} {tstart+4*(T+err)/8-tramp/2} {tramp} {tramp} {duty*T-tramp} {T})
Vt5 t5 0 pulse(0 {vdd} {tstart+5*(T+err)/8-tramp/2} {tramp} {tramp} {duty*T-tramp} {T})
Vt6 t6 0 pulse(0 {vdd} {tstart+6*(T+err)/8-tramp/2} {tramp} {tramp} {duty*T-tramp} {T})
Vt7 t7 0 pulse(0 {vdd} {tstart+7*(T+err)/8-tramp/2} {tramp} {tramp} {duty*T-tramp} {T})
Varm arm 0 pwl(0 0 {tarm-tlogic/2} 0 {tarm+tlogic/2} {vdd})

* combiner A on the even taps, B on the odd ones, as in the top
xea t0 t2 t4 t6 arm c2i c2ib vdd 0 ecomb
xeb t1 t3 t5 t7 arm c2q c2qb vdd 0 ecomb
xxor c2i c2ib c2q c2qb x4 vdd 0 xor2s
xob x4 clk4x vdd 0 obuf
Cl clk4x 0 {cload}

* a power-up from 0 V (uic): the combiners' operating point does not converge at ff_cold
.options method=trap
.tran {tstep} {tstop} 0 {tstep} uic

* for the measures below: the control language reads parameters so (vsup: vdd is a node's vector there)
.csparam vsup={vdd} vhalf={vdd/2} T={T} thold={tstart+T/2} tarm={tarm} tw0={tw0} tw1={tw1} cycles={cycles}
.csparam ta={tstart+na*T} tb={tstart+nb*T+T/8} fref={fref} tstart={tstart} n0={n0}

.control
* ---- comb run: 16 reference cycles after arm and one cycle of settling ----
run
* held before arm: c2i, c2q and clk4x low, c2ib and c2qb high
meas tran c2i_held max v(c2i) from=$&thold to=$&tarm
meas tran c2q_held max v(c2q) from=$&thold to=$&tarm
meas tran clk4x_held max v(clk4x) from=$&thold to=$&tarm
meas tran c2ib_held min v(c2ib) from=$&thold to=$&tarm
meas tran c2qb_held min v(c2qb) from=$&thold to=$&tarm
let arm_hold_ok = c2i_held lt 0.1*vsup and c2q_held lt 0.1*vsup and clk4x_held lt 0.1*vsup and c2ib_held gt 0.9*vsup and c2qb_held gt 0.9*vsup
print arm_hold_ok
* first toggle after arm: within T/8 after its tap, none before
meas tran c2i_first when v(c2i)=$&vhalf cross=1 td=$&tarm
meas tran c2q_first when v(c2q)=$&vhalf cross=1 td=$&tarm
let first_toggle_ok = c2i_first gt ta and c2i_first lt ta+T/8 and c2q_first gt tb and c2q_first lt tb+T/8
print first_toggle_ok
* supply power of both combiners, the XOR and the buffer with its load
let supply_uw = -1e6*vsup*i(Vdd)
meas tran outpath_power_uw avg supply_uw from=$&tw0 to=$&tw1
* the edges for benches/outpath_edges.py (after the run: jitter, duty, lag, the combiner's delays)
wrdata comb.txt v(c2i) v(c2ib) v(c2q) v(c2qb) v(clk4x)
echo "outpath_window comb fref $&fref tstart $&tstart n0 $&n0 cycles $&cycles vdd $&vsup"

* ---- tap8 run: tap 8 late by 5 ps (the design review R2), arm before tap 6, two cycles ----
alterparam err=5p
alterparam arm_at=0.3
alterparam settle=0
alterparam cycles=2
reset
run
wrdata tap8.txt v(clk4x)
echo "outpath_window tap8 fref $&fref tstart $&tstart n0 $&n0 cycles $&cycles vdd $&vsup"
.endc

.end
