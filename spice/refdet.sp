* refdet: missing-edge detector on the reference

.include ../build/xschem/inv.spice
.include ../build/xschem/inv4.spice
.include ../build/xschem/nor2.spice

.subckt refdet ref ref_ok vdd vss
.param ctimer=195f                      ; t_fall = ctimer x cap_scale x v_trip / i_stack
xi   ref rb vdd vss inv                 ; the reference's one inv load
xi2  rb rt vdd vss inv4                 ; rt: timer A's 9 fins and xi3
xi3  rt rn vdd vss inv4                 ; rn: timer B's 9 fins
* timer A: charging while ref is low
NPa1 a1 vss vdd vdd pmos_lvt l=20n nfin=1 ; 1 fin, always on: four in series, a weak source
NPa2 a2 vss a1 vdd pmos_lvt l=20n nfin=1  ; 1 fin: as NPa1, no floating node
NPa3 a3 vss a2 vdd pmos_lvt l=20n nfin=1  ; 1 fin: as NPa1
NPa4 ta rt a3 vdd pmos_lvt l=20n nfin=1    ; 1 fin: the switch, at the timer node
NPfa a3 y vdd vdd pmos_lvt l=20n nfin=1   ; 1 fin: positive feedback, ta snaps up
NNa  ta rt vss vss nmos_lvt l=20n nfin=8   ; 8 fins: clears ctimer in the shortest phase, ss
Cta  ta vss {ctimer*cap_scale}
Cwa  ta vss {cwire}
Ca1  a1 vss {cwire}
Ca2  a2 vss {cwire}
Ca3  a3 vss {cwire}
* timer B: charging while ref is high
NPb1 b1 vss vdd vdd pmos_lvt l=20n nfin=1 ; 1 fin: as NPa1
NPb2 b2 vss b1 vdd pmos_lvt l=20n nfin=1  ; 1 fin: as NPa1
NPb3 b3 vss b2 vdd pmos_lvt l=20n nfin=1  ; 1 fin: as NPa1
NPb4 tb rn b3 vdd pmos_lvt l=20n nfin=1   ; 1 fin: as NPa4
NPfb b3 y vdd vdd pmos_lvt l=20n nfin=1   ; 1 fin: as NPfa
NNb  tb rn vss vss nmos_lvt l=20n nfin=8  ; 8 fins: as NNa
Ctb  tb vss {ctimer*cap_scale}
Cwb  tb vss {cwire}
Cb1  b1 vss {cwire}
Cb2  b2 vss {cwire}
Cb3  b3 vss {cwire}
* either timer past the NOR's threshold
xn   ta tb y vdd vss nor2               ; y: neither timer expired
xo1  y yb vdd vss inv                   ; sharpens y's slow edge
xo2  yb ref_ok vdd vss inv              ; to the logic's asynchronous reset
.ends refdet
