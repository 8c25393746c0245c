* xor2s: static XOR of the two 2x clocks, the 4x clock

.subckt xor2s a ab b bb y vdd vss
* pull-up: a rise while b low, a fall while b high
Np1 x1 b vdd vdd pmos_lvt l=20n nfin=4 ; 4 fins: P pair of 4 matches N pair of 3
Np2 y ab x1 vdd pmos_lvt l=20n nfin=4 ; 4 fins: at the output, switched by A
Np3 x2 bb vdd vdd pmos_lvt l=20n nfin=4 ; 4 fins: as Np1
Np4 y a x2 vdd pmos_lvt l=20n nfin=4 ; 4 fins: as Np2
* pull-down: b rise while a high, b fall while a low
Nn1 n1 a vss vss nmos_lvt l=20n nfin=3 ; 3 fins: pair into obuf's 5 fins and wire
Nn2 y b n1 vss nmos_lvt l=20n nfin=3 ; 3 fins: at the output, switched by B
Nn3 n2 ab vss vss nmos_lvt l=20n nfin=3 ; 3 fins: as Nn1
Nn4 y bb n2 vss nmos_lvt l=20n nfin=3 ; 3 fins: as Nn2
Cx1 x1 vss {cwire}
Cx2 x2 vss {cwire}
Cn1 n1 vss {cwire}
Cn2 n2 vss {cwire}
Cy y vss {cwire}
.ends xor2s
