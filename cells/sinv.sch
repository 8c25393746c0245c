v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sinv: current-starved inverter, the delay line's leaf cell (two make one dl_stage)
ports: in (in); out (out) = not in, edges set by the starved stacks; vctl, pbias (in)
Pull-down: 18 1-fin input switches (one m=18 instance) in series with 18 1-fin starve legs
at vctl (one m=18 instance, l=40n) in parallel with six 1-fin fixed legs at vdd (m=6, l=80n).
Pull-up: the mirror image, pbias legs and fixed legs at vss; bias makes the pull-up current
equal the pull-down current over vctl.
Second cut (N = 6): every delay-setting device is the first cut's times N, as parallel
devices on the same nodes, and dl_stage's capacitors are N times theirs, so each band's delay
holds while the offsets average to 1/sqrt(N) and each node's own capacitance dwarfs its wire
(the design review R25, R26). N = 4 left tap spacing at 1.52 ps rms against the 1.5 ps
allocation; N = 6 reads 1.24 (failure note line-n4-tap-allocation).
Why the fixed legs: the pump window reaches down to 0.19 V, where a starve device runs at
gm/Id near 20 /V; the fixed legs carry the current at the floor (design review R11).
One m=N instance is N devices at one device's simulation cost; the mismatch benches give it
one draw of 15 mV / sqrt(N).} -420 -640 0 0 0.25 0.25 {}
C {pfet.sym} -400 -300 0 0 {name=NPB l=40n nfin=1 m=18 why="pbias legs: 3 x N, l=40n for flicker"}
C {pfet.sym} 80 -300 0 0 {name=NPF l=80n nfin=1 m=6 why="fixed legs, N: the window floor's current"}
C {pfet.sym} -400 -160 0 0 {name=NPS l=20n nfin=1 m=18 why="input switches, 3 x N: trip point averaged"}
C {nfet.sym} -400 20 0 0 {name=NNS l=20n nfin=1 m=18 why="input switches, 3 x N: trip point averaged"}
C {nfet.sym} -400 160 0 0 {name=NNV l=40n nfin=1 m=18 why="starve legs, 3 x N, l=40n for flicker"}
C {nfet.sym} 80 160 0 0 {name=NNF l=80n nfin=1 m=6 why="fixed legs, N: the window floor's current"}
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
