* tapbuf: buffer from a delay-line tap to its three loads

.subckt tapbuf in out vdd vss
* first inverter
Np1 y in vdd vdd pmos_lvt l=20n nfin=1 m=36 ; 6 x N 1-fin devices (N = 6, as sinv): taps 0 and 8's offset 1.0 ps sigma at 600 MHz (R31)
Nn1 y in vss vss nmos_lvt l=20n nfin=1 m=36 ; 6 x N 1-fin devices: equal to Np1, trip point near mid-supply
* second inverter: rise matched to fall; three times the first cut's 2 + 3 fins, as 1-fin lines, so
* y's edge stays steep under the first inverter's sixfold drive and its offset averages
Np2 out y vdd vdd pmos_lvt l=20n nfin=1 m=6 ; 6 1-fin devices: three loads, rise = fall
Nn2 out y vss vss nmos_lvt l=20n nfin=1 m=9 ; 9 1-fin devices: offsets the first's early rise
Cy y vss {cwire}
Cout out vss {cwire}
.ends tapbuf
