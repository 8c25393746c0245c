* tapbuf: buffer from a delay-line tap to its three loads

.subckt tapbuf in out vdd vss
* first inverter, three 1-fin pairs
Np1a y in vdd vdd pmos_lvt l=20n nfin=1 ; 1 fin: light on the tap
Np1b y in vdd vdd pmos_lvt l=20n nfin=1 ; 1 fin: trip point averaged
Np1c y in vdd vdd pmos_lvt l=20n nfin=1 ; as Np1b
Nn1a y in vss vss nmos_lvt l=20n nfin=1 ; 1 fin: light on the tap
Nn1b y in vss vss nmos_lvt l=20n nfin=1 ; 1 fin: trip point averaged
Nn1c y in vss vss nmos_lvt l=20n nfin=1 ; as Nn1b
* second inverter: rise matched to fall
Np2 out y vdd vdd pmos_lvt l=20n nfin=2 ; 2 fins: three loads, rise = fall
Nn2 out y vss vss nmos_lvt l=20n nfin=3 ; 3 fins: offsets the first's early rise
Cy y vss {cwire}
Cout out vss {cwire}
.ends tapbuf
