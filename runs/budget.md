# Random jitter of the 4x clock: an ESTIMATE

Generator: `make budget` (`signoff sim signoff/cieda.toml budget --corner ss`, then `python -m cieda.budgetrecord` and `python -m cieda.plots noise`), run on 2026-12-22 at corner ss, commit 94cdb90 with uncommitted changes.

An estimate, not a measurement: the 4x clock at 4.8 GHz from 1.2 GHz, integrated over 10 kHz to 600 MHz, built from each node's edge sensitivity (charge kicks in a transient) and its device noise at the cycle's bias points (.noise), the pump's and the bias block's noise through the loop at the measured G. The reference is taken as ideal; the detector's flip-flops, the supply and correlation between nodes are left out (cieda.budget).

**rj = 0.388 ps rms (estimate)** against the specification's 5 ps (stretch 4 ps) at ss.

| source group | what it holds | rj (ps rms) | share of the variance | allocation (ps) |
|---|---|---|---|---|
| line | the eight stages and the input dummy, high-passed by the loop where it reaches tap 8 | 0.352 | 82.2 % | 2 (line thermal) |
| tapbuf | the tap buffers of taps 0, 2, 4, 6 (the 4x clock's) and 0, 8 (the detector's) | 0.032 | 0.7 % | in line thermal |
| bias | pbias's noise from the bias block, through every stage | 0.071 | 3.3 % | 1 (pump and bias) |
| pump | the pump's noise charge a cycle through the loop | 0.026 | 0.5 % | in pump and bias |
| outpath | combiner A, the XOR and the output buffer | 0.142 | 13.3 % | 1.5 |

Operating point and sensitivities: band 0, pump code 3, vctl 0.3532 V, K_line -2247 ps/V on the chain and -2443 ps/V through the edge sensitivity and the node currents, G 0.1032 a cycle.

Phase noise L(f) by group (dBc/Hz, from noise.csv):

| offset | line | tapbuf | bias | pump | outpath | total |
|---|---|---|---|---|---|---|
| 1e+04 Hz | -125.5 | -142.1 | -191.1 | -137.6 | -124.6 | -121.9 |
| 9.99e+04 Hz | -130.8 | -146.0 | -180.4 | -139.4 | -133.2 | -128.4 |
| 9.98e+05 Hz | -131.9 | -146.7 | -166.6 | -139.6 | -137.3 | -130.2 |
| 9.97e+06 Hz | -131.5 | -147.4 | -149.2 | -140.6 | -138.1 | -130.1 |
| 9.96e+07 Hz | -129.6 | -151.1 | -142.5 | -154.8 | -138.2 | -128.8 |
| 6e+08 Hz | -131.6 | -151.4 | -146.9 | -168.4 | -138.2 | -130.6 |

Every figure the bench printed:

| figure | value |
|---|---|
| rj_rms_ps | 0.388216 |
| rj_line_ps | 0.351888 |
| rj_tapbuf_ps | 0.0323812 |
| rj_bias_ps | 0.0708639 |
| rj_pump_ps | 0.0264281 |
| rj_outpath_ps | 0.141838 |
| share_line_pct | 82.1602 |
| share_tapbuf_pct | 0.695725 |
| share_bias_pct | 3.33198 |
| share_pump_pct | 0.463431 |
| share_outpath_pct | 13.3486 |
| band | 0 |
| icp | 3 |
| vctl_v | 0.353224 |
| kline_ps_per_v | -2247.07 |
| kline_isf_ps_per_v | -2443.33 |
| kline_isf_err_pct | 8.73419 |
| kpbias_ps_per_v | 152.788 |
| g_loop | 0.10316 |
| cf_pf | 0.840234 |
| q_ua | 38.574 |
| t_on_ps | 28.7808 |
| stage_sigma_fs | 223.409 |
| tapbuf_sigma_fs | 61.9316 |
| out_set_sigma_fs | 284.739 |
| out_reset_sigma_fs | 281.295 |
| d8_chain_ps | 832.165 |
| isf_linearity_pct | 18.615 |
| core_s | 147.8 |
