* vwin_model: window comparators as B-sources at measured thresholds

.param vw_w   = 1m    ; comparison width
.param vw_tau = 5p    ; output time constant
.param vw_cn  = 1p    ; output node capacitor

.subckt vwin_model vctl vhi vlo vih vil
* fitted: trip points vw_hi, vw_ih (vctl rising), vw_lo, vw_il (falling); hysteresis vw_h
* a Schmitt trigger on each output node, 0 to vdd
.func above(x, th, q) {vdd*max(0, min(1, (x - th + vw_h*q/vdd)/vw_w + 0.5))}
.func below(x, th, q) {vdd*max(0, min(1, (th + vw_h*q/vdd - x)/vw_w + 0.5))}
* vhi = vctl > vw_hi - vw_h vhi / vdd
Bhi 0 vhi I = vw_cn/vw_tau*(above(v(vctl), vw_hi, v(vhi)) - v(vhi))
Chi vhi 0 {vw_cn}
* vih alike at vw_ih
Bih 0 vih I = vw_cn/vw_tau*(above(v(vctl), vw_ih, v(vih)) - v(vih))
Cih vih 0 {vw_cn}
* vlo = vctl < vw_lo + vw_h vlo / vdd
Blo 0 vlo I = vw_cn/vw_tau*(below(v(vctl), vw_lo, v(vlo)) - v(vlo))
Clo vlo 0 {vw_cn}
* vil alike at vw_il
Bil 0 vil I = vw_cn/vw_tau*(below(v(vctl), vw_il, v(vil)) - v(vil))
Cil vil 0 {vw_cn}
.ends vwin_model
