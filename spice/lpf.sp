* lpf: loop filter C_F and its precharge to vdd

.include ../build/xschem/inv.spice

.subckt lpf vctl rst vdd vss
xr rst rstb vdd vss inv
* filter capacitor
Cf vctl vss {0.7p*cap_scale} ; C_F: G in R9's range with the code table
Cvctl vctl vss {cwire} ; vctl's one wire load
* precharge: a T switch
* While rst is low the middle node sits at vss, so the switch on vctl is reverse-biased and
* leaks far less than one PMOS at Vgs = 0 (the design review R3).
Npa pm rstb vdd vdd pmos_lvt l=20n nfin=8 ; upper precharge switch
Npk pm rstb vss vss nmos_lvt l=20n nfin=1 ; off: middle node to vss
Npb vctl rstb pm vdd pmos_lvt l=20n nfin=8 ; lower precharge switch, on vctl
Cpm pm vss {cwire}
.ends lpf
