* tapbuf: buffer from a delay-line tap to its three loads
* Matching: the kit draws one 15 mV threshold offset an instance whatever its fins, so the trip
* point is averaged by instances (an m = N line is N one-fin devices). The first inverter's trip
* point over the tap node's slow edge (65 ps 20-80 % at 1.2 GHz tt, 127 ps at 600 MHz) sets the
* tap's offset: sigma about 15 mV / sqrt(P + N instances) over the edge's slope. Its 24 fins load
* the tap node (0.062 fF a fin), taken off dl_stage's fixed capacitor Cof.

.subckt tapbuf in out vdd vss
* first inverter: 12 + 12 instances on the tap node
Np1 y in vdd vdd pmos_lvt l=20n nfin=1 m=12 ; 12 1-fin devices: trip point averaged over 24 instances
Nn1 y in vss vss nmos_lvt l=20n nfin=1 m=12 ; 12 1-fin devices: equal to Np1, trip point near vdd/2
* second inverter: rise matched to fall as in the first cut (P:N 2:3), twice its drive
Np2 out y vdd vdd pmos_lvt l=20n nfin=1 m=4 ; 4 1-fin devices: three loads, edges 4.6 / 3.0 ps at tt
Nn2 out y vss vss nmos_lvt l=20n nfin=1 m=6 ; 6 1-fin devices: offsets the first's early rise
Cy y vss {cwire}
Cout out vss {cwire}
.ends tapbuf
