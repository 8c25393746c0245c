* pfd: phase detector, two D = 1 flip-flops and an AND reset

.include ../build/xschem/inv.spice
.include ../build/xschem/dffr.spice

.subckt pfd ckr ckf ckm en up upb dn dnb vdd vss
* tap inputs, two inverters each
xir  ckr ckrb vdd vss inv      ; tap 0's inv load
xir2 ckrb ckri vdd vss inv     ; tap 0 rise for UP
xif  ckf ckfb vdd vss inv      ; tap 8's inv load
xif2 ckfb ckfi vdd vss inv     ; tap 8 rise for DN, as tap 0's
xim  ckm ckmb vdd vss inv      ; tap 4's inv load
xim2 ckmb ckmi vdd vss inv     ; tap 4 rise for the retimer

* en retimer: rise on tap 4, fall at once
xie  en enb vdd vss inv        ; retimer reset
xfe  en ckmi enb enr enrb vdd vss dffr   ; enr: en retimed on tap 4

* detector flip-flops, D = 1, equal loads on q
xfu  vdd ckri rst qu qub vdd vss dffr    ; UP, on tap 0
xfd  vdd ckfi rst qd qdb vdd vss dffr    ; DN, on tap 8

* AND reset with en: rst = (qu and qd) or not enr, no added delay
NPa1 x qu vdd vdd pmos_lvt l=20n nfin=2     ; 2 fins: one alone an inv's rise
NPa2 x qd vdd vdd pmos_lvt l=20n nfin=2     ; 2 fins: as NPa1
NNa1 x qu xm vss nmos_lvt l=20n nfin=2      ; 2 fins: series pair, x falls on the later
NNa2 xm qd vss vss nmos_lvt l=20n nfin=2    ; 2 fins: as NNa1
NPr1 rst x vdd vdd pmos_lvt l=20n nfin=4    ; 4 fins: into 16 fins of reset gates
NPr2 rst enr vdd vdd pmos_lvt l=20n nfin=2  ; 2 fins: en low, no speed needed
NNr1 rst x rm vss nmos_lvt l=20n nfin=2     ; 2 fins: series pair, release of rst
NNr2 rm enr vss vss nmos_lvt l=20n nfin=2   ; 2 fins: as NNr1
Cx   x vss {cwire}
Cxm  xm vss {cwire}
Crst rst vss {cwire}
Crm  rm vss {cwire}

* outputs: up from qub, upb from qu through a TG, crossing together
* Each output is a 2-fin inv: an inv4 loaded qub and ut enough to shorten short pulses.
xbu  qub up vdd vss inv                      ; up: 4 fins of gate and wire
NNtu ut vdd qu vss nmos_lvt l=20n nfin=1     ; 1 fin: always-on TG, the keeper's delay
NPtu ut vss qu vdd pmos_lvt l=20n nfin=1     ; 1 fin: as NNtu, the high level
xbub ut upb vdd vss inv                      ; upb: 4 fins of gate and wire
Cut  ut vss {cwire}
xbd  qdb dn vdd vss inv                      ; dn: as up
NNtd dt vdd qd vss nmos_lvt l=20n nfin=1     ; 1 fin: as NNtu
NPtd dt vss qd vdd pmos_lvt l=20n nfin=1     ; 1 fin: as NPtu
xbdb dt dnb vdd vss inv                      ; dnb: as upb
Cdt  dt vss {cwire}
.ends pfd
