* refdrv: the reference's driver in every bench, a clock buffer of kit devices
* The system on chip drives ref from a clock buffer; a bench gives it an ideal source at in.
.subckt refdrv in out vdd vss
Rs in a 200 ; the source's output resistance, stated: 200 ohm into the buffer's first gate
Np1 b a vdd vdd pmos_lvt l=20n nfin=4 ; 4 fins: fan-out 2 into the second stage
Nn1 b a vss vss nmos_lvt l=20n nfin=4 ; as Np1
Np2 out b vdd vdd pmos_lvt l=20n nfin=8 ; 8 fins: the ref net (D_in, div4, refdet: about 14 fins of gate) in 10 ps edges
Nn2 out b vss vss nmos_lvt l=20n nfin=8 ; as Np2
Cb b vss {cwire}
Cout out vss {3*cwire} ; the ref net runs to three blocks
.ends refdrv
