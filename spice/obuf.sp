* obuf: output buffer of the 4x clock, two tapered inverters

.subckt obuf a y vdd vss
Np1 m a vdd vdd pmos_lvt l=20n nfin=3 ; 3 fins: fan-out 3.6 into 18 fins
Nn1 m a vss vss nmos_lvt l=20n nfin=2 ; 2 fins: rise = fall on m
Np2 y m vdd vdd pmos_lvt l=20n nfin=10 ; 10 fins: 10 fF plus wire at 4.8 GHz
Nn2 y m vss vss nmos_lvt l=20n nfin=8 ; 8 fins: rise = fall on y
Cm m vss {cwire}
Cy y vss {cwire}
.ends obuf
