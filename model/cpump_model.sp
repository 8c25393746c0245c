* cpump_model: charge pump as B-source currents at the measured charge

.subckt cpump_model up dn dnc i1 i0 vlo vctl
* code = i0 + 2 i1
Bcode code 0 V = (v(i0) + 2*v(i1))/vdd
Rcode code 0 1g
* UP = cp_q(code) cp_up(vctl) up (1 - cp_z(code)/pf_trst dn)
* cp_q(c): charge per second of phase error at code c and the lock vctl, the pfd's gain in it
* cp_z(c): the error of zero net charge at code c (the pump's and pfd's static offset), as an UP
* imbalance while UP and DN overlap (pf_trst at zero error): net charge cp_q (error - cp_z)
* cp_up(v), cp_dn(v): each current over its value at the lock vctl, from a DC sweep
Bup 0 vctl I = cp_q(v(code))*cp_up(v(vctl))*v(up)/vdd*(1 - cp_z(v(code))/pf_trst*v(dn)/vdd)
* DN = (cp_q(code) dn + cp_qc dnc) cp_dn(vctl) (1 - vlo), every DN leg cut while vlo
* cp_qc: the coarse leg's current at the lock vctl
Bdn vctl 0 I = (cp_q(v(code))*v(dn) + cp_qc*v(dnc))/vdd*cp_dn(v(vctl))*(1 - v(vlo)/vdd)
.ends cpump_model
