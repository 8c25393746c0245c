* vwin_model: the window comparators as B-sources at the measured thresholds
* The model bench fits, in the corner's parameter file, each comparator's trip point with vctl
* moving into its region (vw_hi and vw_ih rising, vw_lo and vw_il falling) and the hysteresis
* vw_h. Equations, a Schmitt trigger on each output node (0..vdd):
*   vhi = vctl > vw_hi - vw_h vhi/vdd        vih alike at vw_ih
*   vlo = vctl < vw_lo + vw_h vlo/vdd        vil alike at vw_il

.param vw_w   = 1m    ; comparison width
.param vw_tau = 5p    ; output time constant
.param vw_cn  = 1p    ; output node capacitor

.subckt vwin_model vctl vhi vlo vih vil
.func above(x, th, q) {vdd*max(0, min(1, (x - th + vw_h*q/vdd)/vw_w + 0.5))}
.func below(x, th, q) {vdd*max(0, min(1, (th + vw_h*q/vdd - x)/vw_w + 0.5))}
Bhi 0 vhi I = vw_cn/vw_tau*(above(v(vctl), vw_hi, v(vhi)) - v(vhi))
Chi vhi 0 {vw_cn}
Bih 0 vih I = vw_cn/vw_tau*(above(v(vctl), vw_ih, v(vih)) - v(vih))
Cih vih 0 {vw_cn}
Blo 0 vlo I = vw_cn/vw_tau*(below(v(vctl), vw_lo, v(vlo)) - v(vlo))
Clo vlo 0 {vw_cn}
Bil 0 vil I = vw_cn/vw_tau*(below(v(vctl), vw_il, v(vil)) - v(vil))
Cil vil 0 {vw_cn}
.ends vwin_model
