# Random jitter of the 4x clock: an ESTIMATE

Generator: `make budget` (`signoff sim signoff/cieda.toml budget --corner ss`, then `python -m cieda.budgetrecord` and `python -m cieda.plots noise`), run on 2026-12-23 at corner ss, commit 548512b with uncommitted changes.

An estimate, not a measurement: the 4x clock at 4.8 GHz from 1.2 GHz, integrated over 10 kHz to 600 MHz, built from each node's edge sensitivity (charge kicks in a transient) and its device noise at the cycle's bias points (.noise), the pump's and the bias block's noise through the loop at the measured G. The reference is taken as ideal; the detector's flip-flops, the supply and correlation between nodes are left out (cieda.budget).

**rj = 0.387 ps rms (estimate)** against the specification's 5 ps (stretch 4 ps) at ss.

| source group | what it holds | rj (ps rms) | share of the variance | allocation (ps) |
|---|---|---|---|---|
| line | the eight stages and the input dummy, high-passed by the loop where it reaches tap 8 | 0.351 | 82.1 % | 2 (line thermal) |
| tapbuf | the tap buffers of taps 0, 2, 4, 6 (the 4x clock's) and 0, 8 (the detector's) | 0.027 | 0.5 % | in line thermal |
| bias | pbias's noise from the bias block, through every stage | 0.072 | 3.4 % | 1 (pump and bias) |
| pump | the pump's noise charge a cycle through the loop | 0.029 | 0.6 % | in pump and bias |
| outpath | combiner A, the XOR and the output buffer | 0.142 | 13.4 % | 1.5 |

Operating point and sensitivities: band 0, pump code 3, vctl 0.3553 V, K_line -2449 ps/V on the chain and -2423 ps/V through the edge sensitivity and the node currents, G 0.1061 a cycle.

Phase noise L(f) by group (dBc/Hz, from noise.csv):

| offset | line | tapbuf | bias | pump | outpath | total |
|---|---|---|---|---|---|---|
| 1e+04 Hz | -125.4 | -142.2 | -191.2 | -136.8 | -124.6 | -121.8 |
| 9.99e+04 Hz | -130.8 | -147.1 | -180.6 | -138.7 | -133.2 | -128.3 |
| 9.98e+05 Hz | -132.0 | -148.2 | -166.8 | -138.9 | -137.3 | -130.2 |
| 9.97e+06 Hz | -131.5 | -148.9 | -149.2 | -139.8 | -138.1 | -130.1 |
| 9.96e+07 Hz | -129.7 | -152.6 | -142.4 | -153.8 | -138.2 | -128.9 |
| 6e+08 Hz | -131.6 | -152.9 | -146.7 | -167.5 | -138.2 | -130.6 |

Every figure the bench printed:

| figure | value |
|---|---|
| rj_rms_ps | 0.38713 |
| rj_line_ps | 0.35071 |
| rj_tapbuf_ps | 0.0271972 |
| rj_bias_ps | 0.0718835 |
| rj_pump_ps | 0.029105 |
| rj_outpath_ps | 0.141838 |
| share_line_pct | 82.0697 |
| share_tapbuf_pct | 0.493556 |
| share_bias_pct | 3.44782 |
| share_pump_pct | 0.565225 |
| share_outpath_pct | 13.4237 |
| band | 0 |
| icp | 3 |
| vctl_v | 0.355323 |
| kline_ps_per_v | -2448.67 |
| kline_isf_ps_per_v | -2423.37 |
| kline_isf_err_pct | -1.03314 |
| kpbias_ps_per_v | 155.344 |
| g_loop | 0.106146 |
| cf_pf | 0.840234 |
| q_ua | 36.4228 |
| t_on_ps | 29.4382 |
| stage_sigma_fs | 222.51 |
| tapbuf_sigma_fs | 51.9374 |
| out_set_sigma_fs | 284.739 |
| out_reset_sigma_fs | 281.295 |
| d8_chain_ps | 831.778 |
| isf_linearity_pct | 18.615 |
| core_s | 149 |
