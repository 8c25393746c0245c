* pfd: phase detector, two D = 1 flip-flops and an AND reset
* Second cut (matching): every device on the tap 0 -> UP and tap 8 -> DN paths and on the reset
* path is written as one-fin devices with m = N (one 15 mV draw over sqrt(N)); the UP and DN
* flip-flops are dffr's circuit written out here so their devices are the pfd's own (the dffr leaf
* cell, which the retimer and other blocks use, is unchanged).

.include ../build/xschem/inv.spice
.include ../build/xschem/dffr.spice

.subckt pfd ckr ckf ckm en up upb dn dnb vdd vss
* tap inputs: the first inverter keeps one inv's load (2 N + 2 P fins) as m = 2 one-fin lines
NPir  ckrb ckr vdd vdd pmos_lvt l=20n nfin=1 m=2   ; tap 0's inv load, split: offset over sqrt(2)
NNir  ckrb ckr vss vss nmos_lvt l=20n nfin=1 m=2   ; as NPir; its fall starts UP
NPir2 ckri ckrb vdd vdd pmos_lvt l=20n nfin=1 m=4  ; tap 0 rise for UP, 4 one-fin: offset over 2
NNir2 ckri ckrb vss vss nmos_lvt l=20n nfin=1 m=4  ; as NPir2
NPif  ckfb ckf vdd vdd pmos_lvt l=20n nfin=1 m=2   ; tap 8's inv load, as NPir
NNif  ckfb ckf vss vss nmos_lvt l=20n nfin=1 m=2   ; as NNir
NPif2 ckfi ckfb vdd vdd pmos_lvt l=20n nfin=1 m=4  ; tap 8 rise for DN, as NPir2
NNif2 ckfi ckfb vss vss nmos_lvt l=20n nfin=1 m=4  ; as NNir2
Cckrb ckrb vss {cwire}
Cckri ckri vss {cwire}
Cckfb ckfb vss {cwire}
Ctrim ckfb vss {0.04f*cap_scale}                  ; trim: DN starts later, centres the nominal offset over the corners and codes (ideal: no draw)
Cckfi ckfi vss {cwire}
xim  ckm ckmb vdd vss inv      ; tap 4's inv load
xim2 ckmb ckmi vdd vss inv     ; tap 4 rise for the retimer

* en retimer: rise on tap 4, fall at once (no timing on the phase paths)
xie  en enb vdd vss inv        ; retimer reset
xfe  en ckmi enb enr enrb vdd vss dffr   ; enr: en retimed on tap 4

* UP flip-flop (dffr's circuit, D = vdd, ck = ckri, r = rst, q = qu, qb = qub)
NP1u  ckbu ckri vdd vdd pmos_lvt l=20n nfin=1 m=2  ; clock inverter, 2 one-fin
NN1u  ckbu ckri vss vss nmos_lvt l=20n nfin=1 m=4  ; clock inverter fall opens the slave: 4 one-fin
NP2u  ckdu ckbu vdd vdd pmos_lvt l=20n nfin=1 m=4  ; second phase rise closes the slave's NMOS: 4 one-fin
NN2u  ckdu ckbu vss vss nmos_lvt l=20n nfin=1 m=2  ; second phase fall, off the phase path
NN3u  au ckbu vdd vss nmos_lvt l=20n nfin=2        ; master input gate (d = vdd), as dffr
NP3u  au ckdu vdd vdd pmos_lvt l=20n nfin=2        ; as NN3u, passes the high level
NP4u  bu au vdd vdd pmos_lvt l=20n nfin=2          ; master inverter, as dffr
NN4u  bu au vss vss nmos_lvt l=20n nfin=1 m=4      ; holds b low: in series with the slave gate on q's rise
NP5u  fmu rst vdd vdd pmos_lvt l=20n nfin=1        ; keeper NOR, holds only; rst clears the master
NP6u  fu bu fmu vdd pmos_lvt l=20n nfin=1          ; keeper NOR, series with NP5u
NN5u  fu bu vss vss nmos_lvt l=20n nfin=1          ; keeper NOR pull-down
NN6u  fu rst vss vss nmos_lvt l=20n nfin=1         ; keeper NOR pull-down by rst
NNmu  au rst nau vss nmos_lvt l=20n nfin=1 m=2    ; clears the master on rst while ck is high, at once: the keeper NOR alone raced a short rst on a mismatched die at ss
NNku  nau ckdu vss vss nmos_lvt l=20n nfin=1 m=2  ; as NNmu, off while the input gate is on (ck low): no fight with it
Cnau  nau vss {cwire}
NN7u  au ckdu fu vss nmos_lvt l=20n nfin=1         ; master keeper gate, weak against NN3u/NP3u
NP7u  au ckbu fu vdd pmos_lvt l=20n nfin=1         ; as NN7u
NN8u  cu ckdu bu vss nmos_lvt l=20n nfin=1 m=4     ; slave input gate, pulls c low on ck's rise: 4 one-fin
NP8u  cu ckbu bu vdd pmos_lvt l=20n nfin=1 m=4     ; as NN8u, starts c's fall: 4 one-fin
NP9u  qmu rst vdd vdd pmos_lvt l=20n nfin=1 m=4    ; output NOR, series pair: q's rise, 4 one-fin
NP10u qu cu qmu vdd pmos_lvt l=20n nfin=1 m=4      ; output NOR at the output, as NP9u
NN9u  qu cu vss vss nmos_lvt l=20n nfin=2          ; output NOR pull-down from the slave, off the paths
NN10u qu rst vss vss nmos_lvt l=20n nfin=1 m=4     ; reset pull-down, rst to q in one gate: 4 one-fin
NP11u qub qu vdd vdd pmos_lvt l=20n nfin=1 m=4     ; slave keeper inverter; loads qu as NP11d loads qd
NN11u qub qu vss vss nmos_lvt l=20n nfin=1 m=4     ; as NP11u
NN12u cu ckbu qub vss nmos_lvt l=20n nfin=1        ; slave keeper gate, weak against NN8u/NP8u
NP12u cu ckdu qub vdd pmos_lvt l=20n nfin=1        ; as NN12u
Cckbu ckbu vss {cwire}
Cckdu ckdu vss {cwire}
Cau   au vss {cwire}
Cbu   bu vss {cwire}
Cfmu  fmu vss {cwire}
Cfu   fu vss {cwire}
Ccu   cu vss {cwire}
Cqmu  qmu vss {cwire}
Cqu   qu vss {cwire}
Cqub  qub vss {cwire}

* DN flip-flop (as UP's, ck = ckfi, q = qd, qb = qdb, which drives dn)
NP1d  ckbd ckfi vdd vdd pmos_lvt l=20n nfin=1 m=2  ; as NP1u
NN1d  ckbd ckfi vss vss nmos_lvt l=20n nfin=1 m=4  ; as NN1u
NP2d  ckdd ckbd vdd vdd pmos_lvt l=20n nfin=1 m=4  ; as NP2u
NN2d  ckdd ckbd vss vss nmos_lvt l=20n nfin=1 m=2  ; as NN2u
NN3d  ad ckbd vdd vss nmos_lvt l=20n nfin=2        ; as NN3u
NP3d  ad ckdd vdd vdd pmos_lvt l=20n nfin=2        ; as NP3u
NP4d  bd ad vdd vdd pmos_lvt l=20n nfin=2          ; as NP4u
NN4d  bd ad vss vss nmos_lvt l=20n nfin=1 m=4      ; as NN4u
NP5d  fmd rst vdd vdd pmos_lvt l=20n nfin=1        ; as NP5u
NP6d  fd bd fmd vdd pmos_lvt l=20n nfin=1          ; as NP6u
NN5d  fd bd vss vss nmos_lvt l=20n nfin=1          ; as NN5u
NN6d  fd rst vss vss nmos_lvt l=20n nfin=1         ; as NN6u
NNmd  ad rst nad vss nmos_lvt l=20n nfin=1 m=2    ; clears the master on rst while ck is high, at once: the keeper NOR alone raced a short rst on a mismatched die at ss
NNkd  nad ckdd vss vss nmos_lvt l=20n nfin=1 m=2  ; as NNmd, off while the input gate is on (ck low): no fight with it
Cnad  nad vss {cwire}
NN7d  ad ckdd fd vss nmos_lvt l=20n nfin=1         ; as NN7u
NP7d  ad ckbd fd vdd pmos_lvt l=20n nfin=1         ; as NP7u
NN8d  cd ckdd bd vss nmos_lvt l=20n nfin=1 m=4     ; as NN8u
NP8d  cd ckbd bd vdd pmos_lvt l=20n nfin=1 m=4     ; as NP8u
NP9d  qmd rst vdd vdd pmos_lvt l=20n nfin=1 m=4    ; as NP9u
NP10d qd cd qmd vdd pmos_lvt l=20n nfin=1 m=4      ; as NP10u
NN9d  qd cd vss vss nmos_lvt l=20n nfin=2          ; as NN9u
NN10d qd rst vss vss nmos_lvt l=20n nfin=1 m=4     ; as NN10u
NP11d qdb qd vdd vdd pmos_lvt l=20n nfin=1 m=4     ; qdb rises on reset, into dn's inverter: 4 one-fin
NN11d qdb qd vss vss nmos_lvt l=20n nfin=1 m=4     ; qdb falls on q's rise: 4 one-fin
NN12d cd ckbd qdb vss nmos_lvt l=20n nfin=1        ; as NN12u
NP12d cd ckdd qdb vdd pmos_lvt l=20n nfin=1        ; as NP12u
Cckbd ckbd vss {cwire}
Cckdd ckdd vss {cwire}
Cad   ad vss {cwire}
Cbd   bd vss {cwire}
Cfmd  fmd vss {cwire}
Cfd   fd vss {cwire}
Ccd   cd vss {cwire}
Cqmd  qmd vss {cwire}
Cqd   qd vss {cwire}
Cqdb  qdb vss {cwire}

* AND reset with en: rst = (qu and qd) or not enr, no added delay
NPa1 x qu vdd vdd pmos_lvt l=20n nfin=2          ; 2 fins: one alone an inv's rise
NPa2 x qd vdd vdd pmos_lvt l=20n nfin=2          ; 2 fins: as NPa1
NNa1 x qu xm vss nmos_lvt l=20n nfin=1 m=2       ; series pair, x falls on the later: 2 one-fin, the first cut's overlap
NNa2 xm qd vss vss nmos_lvt l=20n nfin=1 m=2     ; as NNa1
NPr1 rst x vdd vdd pmos_lvt l=20n nfin=1 m=5     ; into 24 fins of reset gates: 5 one-fin, the first cut's overlap (a shorter one unsettled the loop at ff_cold)
NPr2 rst enr vdd vdd pmos_lvt l=20n nfin=2       ; 2 fins: en low, no speed needed
NNr1 rst x rm vss nmos_lvt l=20n nfin=2          ; 2 fins: series pair, release of rst
NNr2 rm enr vss vss nmos_lvt l=20n nfin=2        ; 2 fins: as NNr1
Cx   x vss {cwire}
Cxm  xm vss {cwire}
Crst rst vss {cwire}
Crm  rm vss {cwire}

* outputs: upb from qu through a TG, dn from qdb; up and dnb as before, crossing together
* Each output drives one pump inv (4 fins); the phase-path devices are one-fin lines.
NPbu  up qub vdd vdd pmos_lvt l=20n nfin=2 m=2       ; up: as upb, 8 fins (off the pump's path)
NNbu  up qub vss vss nmos_lvt l=20n nfin=2 m=2       ; as NPbu
NNtu  ut vdd qu vss nmos_lvt l=20n nfin=1 m=4        ; always-on TG, the keeper's delay: 4 one-fin
NPtu  ut vss qu vdd pmos_lvt l=20n nfin=1 m=4        ; as NNtu, passes the high level
NPbub upb ut vdd vdd pmos_lvt l=20n nfin=1 m=4       ; upb: its rise ends UP, 4 one-fin
NNbub upb ut vss vss nmos_lvt l=20n nfin=1 m=4       ; upb: its fall starts UP, 4 one-fin
Cut  ut vss {cwire}
Cup  up vss {cwire}
Cupb upb vss {cwire}
NPbd  dn qdb vdd vdd pmos_lvt l=20n nfin=1 m=4       ; dn: its rise starts DN, 4 one-fin
NNbd  dn qdb vss vss nmos_lvt l=20n nfin=1 m=4       ; dn: its fall ends DN, 4 one-fin
NNtd  dt vdd qd vss nmos_lvt l=20n nfin=1 m=4        ; as NNtu
NPtd  dt vss qd vdd pmos_lvt l=20n nfin=1 m=4        ; as NPtu
NPbdb dnb dt vdd vdd pmos_lvt l=20n nfin=2 m=2       ; dnb: as up (off the pump's path)
NNbdb dnb dt vss vss nmos_lvt l=20n nfin=2 m=2       ; as NPbdb
Cdt  dt vss {cwire}
Cdn  dn vss {cwire}
Cdnb dnb vss {cwire}
.ends pfd
