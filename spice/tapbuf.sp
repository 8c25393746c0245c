* tapbuf: buffer from a delay-line tap to its three loads

.subckt tapbuf in out vdd vss
* first inverter
Np1 y in vdd vdd pmos_lvt l=20n nfin=1 m=3 ; three 1-fin devices: light on the tap, trip point averaged
Nn1 y in vss vss nmos_lvt l=20n nfin=1 m=3 ; three 1-fin devices: light on the tap, trip point averaged
* second inverter: rise matched to fall
Np2 out y vdd vdd pmos_lvt l=20n nfin=2 ; 2 fins: three loads, rise = fall
Nn2 out y vss vss nmos_lvt l=20n nfin=3 ; 3 fins: offsets the first's early rise
Cy y vss {cwire}
Cout out vss {cwire}
.ends tapbuf
