* cpump: charge pump, UP/DN mirrors of Iunit, 2-bit code

.include ../build/xschem/inv.spice
.include ../build/xschem/nand2.spice
.include ../build/xschem/nor2.spice

.subckt cpump up upb dn dnb dnc i1 i0 iref vlo vctl vdd vss

* DN leg enables, cut by vlo
xvl vlo vlob vdd vss inv
xe1 i0 vlob e1b vdd vss nand2
xe2 i1 vlob e2b vdd vss nand2

* UP reference: iref diode, replica switches
Nprs1 prs1 vss vdd vdd pmos_lvt l=20n nfin=4 ; upper UP switch, half current
Nprs2 prs2 vss prs1 vdd pmos_lvt l=20n nfin=4 ; lower UP switch
Npd iref iref prs2 vdd pmos_lvt l=60n nfin=12 ; Iunit diode: half a unit mirror
Ciref iref vss {cwire}
Cirefd iref vdd {200f*cap_scale} ; steadies iref against the legs' kicks
Cprs1 prs1 vss {cwire}
Cprs2 prs2 vss {cwire}

* DN reference: iref copied into vgn
Npcs1 pcs1 vss vdd vdd pmos_lvt l=20n nfin=4 ; replica UP switch, as Nprs1
Npcs2 pcs2 vss pcs1 vdd pmos_lvt l=20n nfin=4 ; replica UP switch, as Nprs2
Npc vgn iref pcs2 vdd pmos_lvt l=60n nfin=11 ; 11/12 of iref: DN 8 % under UP
Nnd vgn vgn ncs2 vss nmos_lvt l=60n nfin=12 ; diode: half a unit DN mirror
Nncs2 ncs2 vdd ncs1 vss nmos_lvt l=20n nfin=4 ; upper DN switch, half current
Nncs1 ncs1 vdd vss vss nmos_lvt l=20n nfin=4 ; lower DN switch
Cvgnd vgn vss {200f*cap_scale} ; steadies vgn against the legs' kicks
Cpcs1 pcs1 vss {cwire}
Cpcs2 pcs2 vss {cwire}
Cvgn vgn vss {cwire}
Cncs1 ncs1 vss {cwire}
Cncs2 ncs2 vss {cwire}

* inputs: one inv each
xbu upb up1 vdd vss inv
xbd dn dn1 vdd vss inv
xyu up yu vdd vss inv
xyd dnb yd vdd vss inv
* two more inverters: fast edges
Nbu2p up2 up1 vdd vdd pmos_lvt l=20n nfin=4 ; UP buffer, second inverter
Nbu2n up2 up1 vss vss nmos_lvt l=20n nfin=3 ; UP buffer, second inverter
Nbu3p upi up2 vdd vdd pmos_lvt l=20n nfin=12 ; UP buffer, third: 32 NAND fins
Nbu3n upi up2 vss vss nmos_lvt l=20n nfin=8 ; UP buffer, third
Nbd2p dn2 dn1 vdd vdd pmos_lvt l=20n nfin=4 ; DN buffer, second inverter
Nbd2n dn2 dn1 vss vss nmos_lvt l=20n nfin=3 ; DN buffer, second inverter
Nbd3p dni dn2 vdd vdd pmos_lvt l=20n nfin=12 ; DN buffer, third: 48 NOR fins
Nbd3n dni dn2 vss vss nmos_lvt l=20n nfin=8 ; DN buffer, third
Cup2 up2 vss {cwire}
Cupi upi vss {cwire}
Cdn2 dn2 vss {cwire}
Cdni dni vss {cwire}

* UP drivers: NAND(upi, enable), low = leg on
Nua0p ub0 upi vdd vdd pmos_lvt l=20n nfin=4 ; base leg driver, pull-up
Nua0e ub0 vdd vdd vdd pmos_lvt l=20n nfin=4 ; enable tied on, as coded legs
Nua0n ub0 upi ua0m vss nmos_lvt l=20n nfin=4 ; pull-down, series pair
Nua0f ua0m vdd vss vss nmos_lvt l=20n nfin=4 ; enable tied on
Nua1p ub1 upi vdd vdd pmos_lvt l=20n nfin=4 ; i0 leg driver
Nua1e ub1 i0 vdd vdd pmos_lvt l=20n nfin=4 ; enable i0
Nua1n ub1 upi ua1m vss nmos_lvt l=20n nfin=4 ; pull-down, series pair
Nua1f ua1m i0 vss vss nmos_lvt l=20n nfin=4 ; enable
Nua2p ub2 upi vdd vdd pmos_lvt l=20n nfin=8 ; i1 leg driver, two units
Nua2e ub2 i1 vdd vdd pmos_lvt l=20n nfin=8 ; enable i1
Nua2n ub2 upi ua2m vss nmos_lvt l=20n nfin=8 ; pull-down, series pair
Nua2f ua2m i1 vss vss nmos_lvt l=20n nfin=8 ; enable
Cub0 ub0 vss {cwire}
Cub1 ub1 vss {cwire}
Cub2 ub2 vss {cwire}
Cua0m ua0m vss {cwire}
Cua1m ua1m vss {cwire}
Cua2m ua2m vss {cwire}

* DN drivers: NOR(dni, enable complement), high = leg on
Nda0p da0m dni vdd vdd pmos_lvt l=20n nfin=8 ; base leg driver, pull-up pair
Nda0e db0 vlo da0m vdd pmos_lvt l=20n nfin=8 ; enable: not vlo
Nda0n db0 dni vss vss nmos_lvt l=20n nfin=4 ; pull-down
Nda0f db0 vlo vss vss nmos_lvt l=20n nfin=4 ; vlo: leg off
Nda1p da1m dni vdd vdd pmos_lvt l=20n nfin=8 ; i0 leg driver
Nda1e db1 e1b da1m vdd pmos_lvt l=20n nfin=8 ; enable
Nda1n db1 dni vss vss nmos_lvt l=20n nfin=4 ; pull-down
Nda1f db1 e1b vss vss nmos_lvt l=20n nfin=4 ; i0 low or vlo: leg off
Nda2p da2m dni vdd vdd pmos_lvt l=20n nfin=16 ; i1 leg driver, two units
Nda2e db2 e2b da2m vdd pmos_lvt l=20n nfin=16 ; enable
Nda2n db2 dni vss vss nmos_lvt l=20n nfin=8 ; pull-down
Nda2f db2 e2b vss vss nmos_lvt l=20n nfin=8 ; i1 low or vlo: leg off
Cdb0 db0 vss {cwire}
Cdb1 db1 vss {cwire}
Cdb2 db2 vss {cwire}
Cda0m da0m vss {cwire}
Cda1m da1m vss {cwire}
Cda2m da2m vss {cwire}

* UP legs: a T switch into each mirror
* Off, the middle node sits at vss, so the lower switch is reverse-biased and leaks three decades
* less than a switch at Vgs = 0 (the design review R3).
Nu0a u0a ub0 vdd vdd pmos_lvt l=20n nfin=8 ; upper switch, one unit: 23 mV drop at ss
Nu0k u0a ub0 vss vss nmos_lvt l=20n nfin=1 ; off: middle node to vss
Nu0b u0s ub0 u0a vdd pmos_lvt l=20n nfin=8 ; lower switch
Nu0m vctl iref u0s vdd pmos_lvt l=60n nfin=24 ; unit mirror, 2 Iunit, weak inversion
Nu1a u1a ub1 vdd vdd pmos_lvt l=20n nfin=8 ; upper switch, one unit
Nu1k u1a ub1 vss vss nmos_lvt l=20n nfin=1 ; off: middle node to vss
Nu1b u1s ub1 u1a vdd pmos_lvt l=20n nfin=8 ; lower switch
Nu1m vctl iref u1s vdd pmos_lvt l=60n nfin=24 ; unit mirror
Nu2a u2a ub2 vdd vdd pmos_lvt l=20n nfin=16 ; upper switch, two units
Nu2k u2a ub2 vss vss nmos_lvt l=20n nfin=1 ; off: middle node to vss
Nu2b u2s ub2 u2a vdd pmos_lvt l=20n nfin=16 ; lower switch
Nu2m vctl iref u2s vdd pmos_lvt l=60n nfin=24 ; unit mirror, first of two
Nu2n vctl iref u2s vdd pmos_lvt l=60n nfin=24 ; unit mirror, second of two
Cu0a u0a vss {cwire}
Cu0s u0s vss {cwire}
Cu1a u1a vss {cwire}
Cu1s u1s vss {cwire}
Cu2a u2a vss {cwire}
Cu2s u2s vss {cwire}
* An off leg's mirror source floats in the models, where no junction leakage holds it, and stops
* the solver (design failure note pump-floating-leg): 1 Gohm to vctl holds it.
Ru0s u0s vctl {1g*res_scale} ; 1 nS: 2e-5 of a unit while on
Ru1s u1s vctl {1g*res_scale} ; as Ru0s
Ru2s u2s vctl {1g*res_scale} ; as Ru0s

* DN legs, the NMOS image
Nd0m vctl vgn d0s vss nmos_lvt l=60n nfin=24 ; unit mirror, 2 Iunit, weak inversion
Nd0b d0s db0 d0a vss nmos_lvt l=20n nfin=8 ; upper switch, one unit
Nd0k d0a db0 vdd vdd pmos_lvt l=20n nfin=1 ; off: middle node to vdd
Nd0a d0a db0 vss vss nmos_lvt l=20n nfin=8 ; lower switch
Nd1m vctl vgn d1s vss nmos_lvt l=60n nfin=24 ; unit mirror
Nd1b d1s db1 d1a vss nmos_lvt l=20n nfin=8 ; upper switch, one unit
Nd1k d1a db1 vdd vdd pmos_lvt l=20n nfin=1 ; off: middle node to vdd
Nd1a d1a db1 vss vss nmos_lvt l=20n nfin=8 ; lower switch
Nd2m vctl vgn d2s vss nmos_lvt l=60n nfin=24 ; unit mirror, first of two
Nd2n vctl vgn d2s vss nmos_lvt l=60n nfin=24 ; unit mirror, second of two
Nd2b d2s db2 d2a vss nmos_lvt l=20n nfin=16 ; upper switch, two units
Nd2k d2a db2 vdd vdd pmos_lvt l=20n nfin=1 ; off: middle node to vdd
Nd2a d2a db2 vss vss nmos_lvt l=20n nfin=16 ; lower switch
Cd0a d0a vss {cwire}
Cd0s d0s vss {cwire}
Cd1a d1a vss {cwire}
Cd1s d1s vss {cwire}
Cd2a d2a vss {cwire}
Cd2s d2s vss {cwire}
Rd0s d0s vctl {1g*res_scale} ; as Ru0s
Rd1s d1s vctl {1g*res_scale} ; as Ru0s
Rd2s d2s vctl {1g*res_scale} ; as Ru0s

* coarse DN leg: two units on dnc
xc1 dnc dcb vdd vss inv
xc2 dcb vlo dcd vdd vss nor2
Ndcm vctl vgn dcs vss nmos_lvt l=60n nfin=24 ; unit mirror, first of two
Ndcn vctl vgn dcs vss nmos_lvt l=60n nfin=24 ; unit mirror, second of two
Ndcb dcs dcd dca vss nmos_lvt l=20n nfin=16 ; upper switch, two units
Ndck dca dcd vdd vdd pmos_lvt l=20n nfin=1 ; off: middle node to vdd
Ndca dca dcd vss vss nmos_lvt l=20n nfin=16 ; lower switch
Cdca dca vss {cwire}
Cdcs dcs vss {cwire}
Rdcs dcs vctl {1g*res_scale} ; as Ru0s

.ends cpump
