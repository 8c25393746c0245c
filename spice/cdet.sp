* cdet: coarse-lock detector, lock windows and harmonic check

.include ../build/xschem/inv.spice
.include ../build/xschem/inv4.spice
.include ../build/xschem/nand2.spice
.include ../build/xschem/nand3.spice
.include ../build/xschem/dff.spice

.subckt cdet t0 t1 t2 t4 t5 t8 t9 en dnc early win_ok vlo vdd vss
* each tap's one inv load
xi0  t0 t0b vdd vss inv        ; tap 0: early's data, dnc's start
xi1  t1 t1b vdd vss inv        ; tap 1: window clock, dnc's end
xi2  t2 t2b vdd vss inv        ; tap 2: harmonic pulse's end
xi4  t4 t4b vdd vss inv        ; tap 4: clock of early
xi5  t5 t5b vdd vss inv        ; tap 5: harmonic check's clock
xi8  t8 t8b vdd vss inv        ; tap 8: its window's data
xi9  t9 t9b vdd vss inv        ; tap 9: tap 0 window's clock
* back to the tap's polarity
xr0  t0b t0x vdd vss inv       ; tap 0, two gates late
xr1  t1b t1x vdd vss inv       ; tap 1: tap 8 window's clock
xr4  t4b t4x vdd vss inv       ; tap 4: early's clock
xr5  t5b t5x vdd vss inv       ; tap 5: harmonic check's clock
xr9  t9b t9x vdd vss inv       ; tap 9: tap 0 window's clock

* samplers (rewritten every cycle: no reset)
xfe  t0b t4x eq early vdd vss dff      ; early = tap 0 high at tap 4's rise
xf8  t8b t1x w8n w8 vdd vss dff        ; w8 = tap 8 high at tap 1's rise (not late)
xf0  t0b t9x w0n w0 vdd vss dff        ; w0 = tap 0 high at tap 9's rise (not early)
xhp  t0x t2b hpb vdd vss nand2         ; hpb low from tap 0 to tap 2
xfh  hpb t5x hn h vdd vss dff          ; h: the pulse at tap 5

* win_ok = w8 and w0 and not h
xwa  w8 w0 hn wab vdd vss nand3
xwo  wab win_ok vdd vss inv            ; full-swing output to a synchroniser

* dnc = tap 0 and not tap 1, while en and early and not vlo
xvl  vlo vlob vdd vss inv
xgs  en early vlob gsb vdd vss nand3   ; gate: en and early and not vlo
xgi  gsb gs vdd vss inv
xdp  t0x t1b gs dncb vdd vss nand3     ; t0x, the later, at the output
xdo  dncb dnc vdd vss inv4             ; to the pump's coarse leg
.ends cdet
