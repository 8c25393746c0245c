* refdet_model: missing-edge detector, XSPICE digital and a timer node

.param rd_tp = 10p   ; pulse on each reference edge
.param rd_cn = 1p    ; timer node capacitor
.param rd_vs = 5m    ; the timer's threshold width
.param rd_tclr = 2p  ; timer's clearing time constant

* fitted: rd_tfall, the last edge to ref_ok falling; rd_trise, the first edge back to ref_ok rising
.model rd_dly d_buffer rise_delay={rd_tp} fall_delay={rd_tp}
.model rd_xor d_xor rise_delay=1p fall_delay=1p
.model rd_dac dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise=2p t_fall=2p
.model rd_adc adc_bridge in_low={vdd} in_high={vdd} rise_delay=1p fall_delay=1p
.model rd_out d_inverter rise_delay={rd_trise} fall_delay=1p

* timer: ramps at vdd / rd_tfall, cleared by each edge's pulse
* A B-source node: an XSPICE buffer with an inertial delay in its place left a pending change
* standing at the model's step sizes and dropped ref_ok on a running reference.
.subckt rdt_timer clr timer
Bt 0 timer I = rd_cn*((1 - v(clr)/vdd)*vdd/rd_tfall*max(0, min(1, (1.5*vdd - v(timer))/rd_vs)) - v(clr)/vdd*v(timer)/rd_tclr)
Ct timer 0 {rd_cn}
.ends rdt_timer

.subckt refdet_model ref ref_ok
* a pulse on each reference edge
ad ref refd rd_dly
ap [ref refd] edge rd_xor
ac [edge] [clr] rd_dac
xt clr timer rdt_timer
* ref_ok = not (timer > vdd): low rd_tfall after the last edge
ae [timer] [expired] rd_adc
ao expired ref_ok rd_out
.ends refdet_model
