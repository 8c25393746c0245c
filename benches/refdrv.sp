* refdrv: the reference's driver in every bench, kit devices
.subckt refdrv in out vdd vss
* source resistance: the system's driver
Rs in a 200 ; 200 ohm, stated
* clock buffer
Np1 b a vdd vdd pmos_lvt l=20n nfin=4 ; 4 fins: fan-out 2 into the second stage
Nn1 b a vss vss nmos_lvt l=20n nfin=4 ; as Np1
Np2 out b vdd vdd pmos_lvt l=20n nfin=8 ; 8 fins: the ref net's 14 fins in 10 ps edges
Nn2 out b vss vss nmos_lvt l=20n nfin=8 ; as Np2
Cb b vss {cwire}
Cout out vss {3*cwire} ; ref net to three blocks
.ends refdrv
