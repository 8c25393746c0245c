* lpf: Cieda's loop filter, the capacitor C_F on vctl and its precharge to vdd
* vctl   io   control voltage: C_F to vss, pumped by cpump
* rst    in   logic (vctl_rst): precharge vctl to vdd (shortest delay) while high
* vdd vss     supply
*
* C_F = 0.7 pF x cap_scale. Loop gain per cycle G = Icp x K_line / C_F (the architecture,
* Budgets): the pump's unit current follows the line's own current (bias) and each band's code is
* the logic's table (IcpByBand, set by cieda.codetable), which keeps G in R9's 0.03..0.26.
*
* The precharge is a T switch: two PMOS in series, and while rst is low their middle node is held
* at vss, so the device on vctl has its gate at vdd and both ends at or below vctl: reverse-biased,
* it leaks 0.75 nA at most at ff 125 C (vctl at the window's top, 0.57 V), where one PMOS at
* Vgs = 0 would leak 60 nA (R3).
* Precharge, vctl from 0 to vdd - 10 mV (pump bench): 3.6 ns (ff_cold) to 12 ns (ss), inside a reset
* of 32 reference cycles (27 ns at 1.2 GHz).

.include ../build/xschem/inv.spice

.subckt lpf vctl rst vdd vss
xr rst rstb vdd vss inv
Cf vctl vss {0.7p*cap_scale} ; C_F: G in R9's range with the logic's code table
Cvctl vctl vss {cwire} ; vctl's one wire load: the filter holds the node
Npa pm rstb vdd vdd pmos_lvt l=20n nfin=8 ; upper precharge switch
Npk pm rstb vss vss nmos_lvt l=20n nfin=1 ; off: middle node to vss, reverse-biasing the lower switch
Npb vctl rstb pm vdd pmos_lvt l=20n nfin=8 ; lower precharge switch, on vctl
Cpm pm vss {cwire}
.ends lpf
