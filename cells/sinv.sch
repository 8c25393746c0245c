v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sinv: current-starved inverter, the delay line's leaf cell (two make one dl_stage)
ports: in (in); out (out) = not in, edges set by the starved stacks; vctl, pbias (in)
Pull-down: three 1-fin input switches (one m=3 instance) in series with three 1-fin starve legs
at vctl (one m=3 instance, l=40n) in parallel with one 1-fin fixed leg at vdd (l=80n). Pull-up:
the mirror image, pbias legs and a fixed leg at vss; bias makes the pull-up current equal the
pull-down current over vctl.
Leg currents at tt, 0.1 V across the leg: starve about 0 at the window floor (0.19 V) and 3.8 uA
at the 1.2 GHz lock (0.37 V), fixed 9.6 uA; pbias legs 4.0 uA, fixed pull-up 6.5 uA there.
Why the fixed legs: the pump window reaches down to 0.19 V, where a starve device runs at
gm/Id near 20 /V; the fixed leg carries the current at the floor, and at the lock the legs move an
edge by 4.6 %/V of threshold offset (design review R11). Why m=3: threshold offsets are drawn
per device; on a slow starved input edge the input switches set the trip point, the legs the
current, and three parallel devices on the same nodes average their offsets; one m=3 instance
is three devices at one device's simulation cost, and the mismatch benches expand it into three
draws.
Nodes at tt: pbias 0.34 V at vctl 0.19 V, 0.26 V at 0.37 V, 0.18 V at 0.55 V.} -420 -640 0 0 0.25 0.25 {}
C {pfet.sym} -400 -300 0 0 {name=NPB l=40n nfin=1 m=3 why="pbias legs: three 1-fin devices, l=40n for flicker; mirror the bias diode"}
C {pfet.sym} 80 -300 0 0 {name=NPF l=80n nfin=1 why="fixed pull-up leg: 1 fin, l=80n; carries the current at the window floor"}
C {pfet.sym} -400 -160 0 0 {name=NPS l=20n nfin=1 m=3 why="input switches: three 1-fin devices average the trip point on a slow edge"}
C {nfet.sym} -400 20 0 0 {name=NNS l=20n nfin=1 m=3 why="input switches: three 1-fin devices average the trip point on a slow edge"}
C {nfet.sym} -400 160 0 0 {name=NNV l=40n nfin=1 m=3 why="starve legs at vctl: three 1-fin devices, l=40n for flicker"}
C {nfet.sym} 80 160 0 0 {name=NNF l=80n nfin=1 why="fixed pull-down leg: 1 fin, l=80n; carries the current at the window floor"}
C {lab_pin.sym} -380 -270 0 1 {name=l1 lab=xp}
C {lab_pin.sym} -380 -330 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} -420 -300 0 0 {name=l3 lab=pbias}
C {lab_pin.sym} -380 -300 0 1 {name=l4 lab=vdd}
C {lab_pin.sym} 100 -270 0 1 {name=l13 lab=xp}
C {lab_pin.sym} 100 -330 0 1 {name=l14 lab=vdd}
C {lab_pin.sym} 60 -300 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 100 -300 0 1 {name=l16 lab=vdd}
C {lab_pin.sym} -380 -130 0 1 {name=l17 lab=out}
C {lab_pin.sym} -380 -190 0 1 {name=l18 lab=xp}
C {lab_pin.sym} -420 -160 0 0 {name=l19 lab=in}
C {lab_pin.sym} -380 -160 0 1 {name=l20 lab=vdd}
C {lab_pin.sym} -380 -10 0 1 {name=l29 lab=out}
C {lab_pin.sym} -380 50 0 1 {name=l30 lab=xn}
C {lab_pin.sym} -420 20 0 0 {name=l31 lab=in}
C {lab_pin.sym} -380 20 0 1 {name=l32 lab=vss}
C {lab_pin.sym} -380 130 0 1 {name=l41 lab=xn}
C {lab_pin.sym} -380 190 0 1 {name=l42 lab=vss}
C {lab_pin.sym} -420 160 0 0 {name=l43 lab=vctl}
C {lab_pin.sym} -380 160 0 1 {name=l44 lab=vss}
C {lab_pin.sym} 100 130 0 1 {name=l53 lab=xn}
C {lab_pin.sym} 100 190 0 1 {name=l54 lab=vss}
C {lab_pin.sym} 60 160 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 100 160 0 1 {name=l56 lab=vss}
C {lab_pin.sym} 360 -230 0 0 {name=l57 lab=out}
C {lab_pin.sym} 360 -170 0 0 {name=l58 lab=vss}
C {lab_pin.sym} 360 -90 0 0 {name=l59 lab=xn}
C {lab_pin.sym} 360 -30 0 0 {name=l60 lab=vss}
C {lab_pin.sym} 360 50 0 0 {name=l61 lab=xp}
C {lab_pin.sym} 360 110 0 0 {name=l62 lab=vss}
C {capa.sym} 360 -200 0 0 {name=C1 value=\{cwire\}}
C {capa.sym} 360 -60 0 0 {name=C2 value=\{cwire\}}
C {capa.sym} 360 80 0 0 {name=C3 value=\{cwire\}}
C {ipin.sym} -600 -560 0 0 {name=p1 lab=in}
C {opin.sym} -520 -540 0 0 {name=p2 lab=out}
C {ipin.sym} -600 -520 0 0 {name=p3 lab=vctl}
C {ipin.sym} -600 -500 0 0 {name=p4 lab=pbias}
C {iopin.sym} -600 -480 0 0 {name=p5 lab=vdd}
C {iopin.sym} -600 -460 0 0 {name=p6 lab=vss}
