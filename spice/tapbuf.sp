* tapbuf: buffer from a delay-line tap to its three loads

.subckt tapbuf in out vdd vss
* first inverter
* Its trip point turns the line's slow edge into time: 6 x N 1-fin devices (N = 6) a side put tap 0
* and 8's offset at 0.93 ps sigma at 600 MHz, tt (1.30 at 3 x N, 1.04 at 5 x N; allocation 1.2)
Np1 y in vdd vdd pmos_lvt l=20n nfin=1 m=36 ; 6 x N 1-fin devices: trip point averaged at 600 MHz
Nn1 y in vss vss nmos_lvt l=20n nfin=1 m=36 ; 6 x N 1-fin devices: as Np1
* second inverter: rise matched to fall; three times the first cut's 2 + 3 fins, as 1-fin lines, so
* y's edge stays steep and its offset averages
Np2 out y vdd vdd pmos_lvt l=20n nfin=1 m=6 ; 6 1-fin devices: three loads, rise = fall
Nn2 out y vss vss nmos_lvt l=20n nfin=1 m=9 ; 9 1-fin devices: offsets the first's early rise
Cy y vss {cwire}
Cout out vss {cwire}
.ends tapbuf
