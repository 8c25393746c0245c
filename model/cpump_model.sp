* cpump_model: the charge pump as B-source currents at the measured charge
* The model bench fits, in the corner's parameter file:
*   cp_q(c)          net charge per second of phase error at code c = 0..3, from a pfd plus
*                    cpump run at the lock vctl (A; the transistor pfd's gain is in it, so the
*                    digital pfd's is 1)
*   cp_qc            the coarse DN leg's current at the lock vctl (A)
*   cp_up(v), cp_dn(v)  UP and DN current against vctl over their value at the lock vctl, from a
*                    DC sweep: each falls off where its mirror runs out of headroom
* Equations, with up, dn, dnc, i0, i1 and vlo as levels 0..1 of vdd:
*   code = i0 + 2 i1;  Icp = cp_q(code)
*   I into vctl = Icp cp_up(vctl) up - (Icp dn + cp_qc dnc) cp_dn(vctl) (1 - vlo)
* Every DN leg, fine and coarse, is cut off while vlo, as in the circuit.

.subckt cpump_model up dn dnc i1 i0 vlo vctl
Bcode code 0 V = (v(i0) + 2*v(i1))/vdd
Rcode code 0 1g
Bup 0 vctl I = cp_q(v(code))*cp_up(v(vctl))*v(up)/vdd
Bdn vctl 0 I = (cp_q(v(code))*v(dn) + cp_qc*v(dnc))/vdd*cp_dn(v(vctl))*(1 - v(vlo)/vdd)
.ends cpump_model
