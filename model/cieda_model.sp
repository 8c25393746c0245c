* cieda_model: the behavioural model of cieda_top, one model a block

* bridges; the fitted filter
.model m_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model m_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=10p t_fall=10p
.model lpf_fit lpf_model cf={lf_c} gleak={lf_gleak} gpre={lf_gpre}

.subckt cieda_model ref vctl_rst coarse_en fine_en arm b0 b1 b2 i0 i1
+ clk_l ref_ok early win_ok vhi vlo vih vil c2i c2q clk4x vctl vdd vss

* ref's input load, about 14 fins of gate: without it the driver's node held a few tenths of a fF
* and the time step collapsed at a reference edge.
Cref ref vss 1f

* logic controls into the analog blocks
actl [vctl_rst b0 b1 b2 i0 i1] [arst ab0 ab1 ab2 ai0 ai1] m_dac

* delay line, its fitted delay holding the bias and the tap buffers
xdl ref t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 vctl ab0 ab1 ab2 dline_model
ataps [ref t0 t1 t2 t3 t4 t5 t6 t7 t8 t9] [dref d0 d1 d2 d3 d4 d5 d6 d7 d8 d9] m_adc

* detectors, pump, filter, window
xpfd d0 d8 d4 fine_en up dn pfd_model
xcdet d0 d1 d2 d4 d5 d8 d9 coarse_en vlo dnc early win_ok cdet_model
apump [up dn dnc] [aup adn adnc] m_dac
xcp aup adn adnc ai1 ai0 avlo vctl cpump_model
Nlpf vctl arst vdd vss lpf_fit
xvwin vctl avhi avlo avih avil vwin_model
awin [avhi avlo avih avil] [vhi vlo vih vil] m_adc
xrdet dref ref_ok refdet_model
xdiv dref clk_l div4_model

* multiplier: A on taps 0 2 4 6, B on taps 1 3 5 7
xea d0 d2 d4 d6 arm c2i ecomb_model
xeb d1 d3 d5 d7 arm c2q ecomb_model
xxor c2i c2q x4 xor2s_model
xob x4 clk4x obuf_model
* outputs c2i, c2q, clk4x stay digital
.ends cieda_model
