* refdet bench: the missing-edge detector on a reference that stops low and high

.param Tslow={1/0.6g} Tfast={1/1.2g}    ; the range's ends
.param duty=0.4                         ; 600 MHz at 40 %: the shortest low phase the detector bridges
.param tstop=20n                        ; each stop, longer than the slowest fall of ref_ok
.param trise=15p                        ; source edges, 0-100 %
.param tstep=5p                         ; refdet's timing is in nanoseconds
* the source's schedule (each time a 50 % crossing): 8 cycles at 600 MHz, stop low,
* 4 cycles at 1.2 GHz, a last rise and stop high, 3 cycles at 600 MHz
.param t0=200p
.param t_low={t0+7*Tslow+duty*Tslow}    ; the last fall before the low stop
.param t_back1={t_low+tstop}            ; 1.2 GHz returns
.param t_high={t_back1+4*Tfast}         ; the last rise before the high stop
.param t_back2={t_high+tstop}           ; the fall that ends it
.param t_run2={t_back2+(1-duty)*Tslow}
.param tend={t_run2+3*Tslow+100p}

Vdd vdd 0 {vdd}
Vddr vddr 0 {vdd}

* the reference's source: four pulse trains in series, one at a time
Vs1 s1 0 pulse(0 {vdd} {t0-trise/2} {trise} {trise} {duty*Tslow-trise} {Tslow} 8)
Vs2 s2 s1 pulse(0 {vdd} {t_back1-trise/2} {trise} {trise} {Tfast/2-trise} {Tfast} 4)
Vs3 s3 s2 pulse(0 {vdd} {t_high-trise/2} {trise} {trise} {tstop-trise} {2*tstop} 1)
Vs4 refsrc s3 pulse(0 {vdd} {t_run2-trise/2} {trise} {trise} {duty*Tslow-trise} {Tslow} 3)

* through the reference's driver (benches/refdrv.sp); refdet sees its output, ref
.include refdrv.sp
xdrv refsrc ref vdd 0 refdrv
xrdet ref ref_ok vddr 0 refdet
xlo ref_ok ref_ok_l vdd 0 inv           ; a synchroniser's input

.options method=trap
.tran {tstep} {tend} 0 {tstep} uic

* the stops and returns as refdet sees them, at ref
.meas tran ref_low when v(ref)={vdd/2} fall=8
.meas tran ref_back1 when v(ref)={vdd/2} rise=9
.meas tran ref_high when v(ref)={vdd/2} rise=13
.meas tran ref_back2 when v(ref)={vdd/2} fall=13
* ref_ok: up within three cycles, down in each stop, up again at each return
.meas tran ok_up when v(ref_ok)={vdd/2} rise=1
.meas tran ok_down1 when v(ref_ok)={vdd/2} fall=1
.meas tran ok_up1 when v(ref_ok)={vdd/2} rise=2
.meas tran ok_down2 when v(ref_ok)={vdd/2} fall=2
.meas tran ok_up2 when v(ref_ok)={vdd/2} rise=3

* held through the running reference: its first fall in the low stop, its second in the high one
.meas tran refdet_ok_running param='ok_up < t0+3*Tslow && ok_down1 > ref_low && ok_down1 < ref_back1 && ok_up1 > ref_back1 && ok_down2 > ref_high && ok_down2 < ref_back2'
* last edge to ref_ok falling, the two stops
.meas tran refdet_fall_ns param='1e9*min(ok_down1 - ref_low, ok_down2 - ref_high)'
.meas tran refdet_fall_max_ns param='1e9*max(ok_down1 - ref_low, ok_down2 - ref_high)'
* first returning edge to ref_ok rising, the larger
.meas tran refdet_rise_ns param='1e9*max(ok_up1 - ref_back1, ok_up2 - ref_back2)'
* supply power with the 600 MHz reference running, over three cycles once ref_ok is up
.meas tran refdet_power_uw avg par('-1e6*vdd*i(Vddr)') from={t0+4*Tslow} to={t0+7*Tslow}

.end
