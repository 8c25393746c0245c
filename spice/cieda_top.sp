* cieda_top: the analog top, every block joined

.subckt cieda_top ref vctl_rst coarse_en fine_en arm b0 b1 b2 i0 i1
+ clk_l ref_ok early win_ok vhi vlo vih vil c2i c2q clk4x vctl vdd vss

* delay line and its bias
xdl   ref t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 vctl pbias b0 b1 b2 vdd vss dline
xbias vctl pbias iref vdd vss bias

* detectors, pump, filter, window
xpfd  t0 t8 t4 fine_en up upb dn dnb vdd vss pfd
xcdet t0 t1 t2 t4 t5 t8 t9 coarse_en dnc early win_ok vlo vdd vss cdet
xcp   up upb dn dnb dnc i1 i0 iref vlo vctl vdd vss cpump
xlpf  vctl vctl_rst vdd vss lpf
xvwin vctl vhi vlo vih vil vdd vss vwin

* reference side
xrdet ref ref_ok vdd vss refdet
xdiv  ref clk_l vdd vss div4

* multiplier: A on taps 0 2 4 6, B on taps 1 3 5 7
xea   t0 t2 t4 t6 arm c2i c2ib vdd vss ecomb
xeb   t1 t3 t5 t7 arm c2q c2qb vdd vss ecomb
xxor  c2i c2ib c2q c2qb x4 vdd vss xor2s
xob   x4 clk4x vdd vss obuf
.ends cieda_top
