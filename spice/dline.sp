* dline: the delay line, ten stages and ten tap buffers

.subckt dline ref t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 vctl pbias b0 b1 b2 vdd vss
* D_in, S1..S8, D_ld
xdin ref n0 vctl pbias b0 b1 b2 vdd vss dl_stage
xs1 n0 n1 vctl pbias b0 b1 b2 vdd vss dl_stage
xs2 n1 n2 vctl pbias b0 b1 b2 vdd vss dl_stage
xs3 n2 n3 vctl pbias b0 b1 b2 vdd vss dl_stage
xs4 n3 n4 vctl pbias b0 b1 b2 vdd vss dl_stage
xs5 n4 n5 vctl pbias b0 b1 b2 vdd vss dl_stage
xs6 n5 n6 vctl pbias b0 b1 b2 vdd vss dl_stage
xs7 n6 n7 vctl pbias b0 b1 b2 vdd vss dl_stage
xs8 n7 n8 vctl pbias b0 b1 b2 vdd vss dl_stage
xdld n8 n9 vctl pbias b0 b1 b2 vdd vss dl_stage

* tap 9's dummy stage input
Nld9p d9 n9 vdd vdd pmos_lvt l=20n nfin=1 m=18 ; dummy: a sinv's 18 1-fin P switches
Nld9n d9 n9 vss vss nmos_lvt l=20n nfin=1 m=18 ; dummy: a sinv's 18 1-fin N switches
Cd9 d9 vss {cwire}

* tap buffers
xtb0 n0 t0 vdd vss tapbuf
xtb1 n1 t1 vdd vss tapbuf
xtb2 n2 t2 vdd vss tapbuf
xtb3 n3 t3 vdd vss tapbuf
xtb4 n4 t4 vdd vss tapbuf
xtb5 n5 t5 vdd vss tapbuf
xtb6 n6 t6 vdd vss tapbuf
xtb7 n7 t7 vdd vss tapbuf
xtb8 n8 t8 vdd vss tapbuf
xtb9 n9 t9 vdd vss tapbuf

* pads: dummy inv inputs
Npad1ap dum1a t1 vdd vdd pmos_lvt l=20n nfin=2 ; dummy: pads t1 to three loads
Npad1an dum1a t1 vss vss nmos_lvt l=20n nfin=2 ; dummy: pads t1 to three loads
Cdum1a dum1a vss {cwire}
Npad2ap dum2a t2 vdd vdd pmos_lvt l=20n nfin=2 ; dummy: pads t2 to three loads
Npad2an dum2a t2 vss vss nmos_lvt l=20n nfin=2 ; dummy: pads t2 to three loads
Cdum2a dum2a vss {cwire}
Npad3ap dum3a t3 vdd vdd pmos_lvt l=20n nfin=2 ; dummy: pads t3 to three loads
Npad3an dum3a t3 vss vss nmos_lvt l=20n nfin=2 ; dummy: pads t3 to three loads
Cdum3a dum3a vss {cwire}
Npad3bp dum3b t3 vdd vdd pmos_lvt l=20n nfin=2 ; dummy: pads t3 to three loads
Npad3bn dum3b t3 vss vss nmos_lvt l=20n nfin=2 ; dummy: pads t3 to three loads
Cdum3b dum3b vss {cwire}
Npad5ap dum5a t5 vdd vdd pmos_lvt l=20n nfin=2 ; dummy: pads t5 to three loads
Npad5an dum5a t5 vss vss nmos_lvt l=20n nfin=2 ; dummy: pads t5 to three loads
Cdum5a dum5a vss {cwire}
Npad6ap dum6a t6 vdd vdd pmos_lvt l=20n nfin=2 ; dummy: pads t6 to three loads
Npad6an dum6a t6 vss vss nmos_lvt l=20n nfin=2 ; dummy: pads t6 to three loads
Cdum6a dum6a vss {cwire}
Npad6bp dum6b t6 vdd vdd pmos_lvt l=20n nfin=2 ; dummy: pads t6 to three loads
Npad6bn dum6b t6 vss vss nmos_lvt l=20n nfin=2 ; dummy: pads t6 to three loads
Cdum6b dum6b vss {cwire}
Npad7ap dum7a t7 vdd vdd pmos_lvt l=20n nfin=2 ; dummy: pads t7 to three loads
Npad7an dum7a t7 vss vss nmos_lvt l=20n nfin=2 ; dummy: pads t7 to three loads
Cdum7a dum7a vss {cwire}
Npad7bp dum7b t7 vdd vdd pmos_lvt l=20n nfin=2 ; dummy: pads t7 to three loads
Npad7bn dum7b t7 vss vss nmos_lvt l=20n nfin=2 ; dummy: pads t7 to three loads
Cdum7b dum7b vss {cwire}
Npad8ap dum8a t8 vdd vdd pmos_lvt l=20n nfin=2 ; dummy: pads t8 to three loads
Npad8an dum8a t8 vss vss nmos_lvt l=20n nfin=2 ; dummy: pads t8 to three loads
Cdum8a dum8a vss {cwire}
Npad9ap dum9a t9 vdd vdd pmos_lvt l=20n nfin=2 ; dummy: pads t9 to three loads
Npad9an dum9a t9 vss vss nmos_lvt l=20n nfin=2 ; dummy: pads t9 to three loads
Cdum9a dum9a vss {cwire}
Npad9bp dum9b t9 vdd vdd pmos_lvt l=20n nfin=2 ; dummy: pads t9 to three loads
Npad9bn dum9b t9 vss vss nmos_lvt l=20n nfin=2 ; dummy: pads t9 to three loads
Cdum9b dum9b vss {cwire}
.ends dline
