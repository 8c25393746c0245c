# Random jitter of the 4x clock: an ESTIMATE

Generator: `make budget` (`signoff sim signoff/cieda.toml budget --corner ss`, then `python -m cieda.budgetrecord` and `python -m cieda.plots noise`), run on 2026-12-22 at corner ss, commit 5be315d with uncommitted changes.

An estimate, not a measurement: the 4x clock at 4.8 GHz from 1.2 GHz, integrated over 10 kHz to 600 MHz, built from each node's edge sensitivity (charge kicks in a transient) and its device noise at the cycle's bias points (.noise), the pump's and the bias block's noise through the loop at the measured G. The reference is taken as ideal; the detector's flip-flops, the supply and correlation between nodes are left out (cieda.budget).

**rj = 0.786 ps rms (estimate)** against the specification's 5 ps (stretch 4 ps) at ss.

| source group | what it holds | rj (ps rms) | share of the variance | allocation (ps) |
|---|---|---|---|---|
| line | the eight stages and the input dummy, high-passed by the loop where it reaches tap 8 | 0.754 | 92.0 % | 2 (line thermal) |
| tapbuf | the tap buffers of taps 0, 2, 4, 6 (the 4x clock's) and 0, 8 (the detector's) | 0.121 | 2.4 % | in line thermal |
| bias | pbias's noise from the bias block, through every stage | 0.120 | 2.3 % | 1 (pump and bias) |
| pump | the pump's noise charge a cycle through the loop | 0.019 | 0.1 % | in pump and bias |
| outpath | combiner A, the XOR and the output buffer | 0.142 | 3.3 % | 1.5 |

Operating point and sensitivities: band 0, pump code 3, vctl 0.4295 V, K_line -1289 ps/V on the chain and -1292 ps/V through the edge sensitivity and the node currents, G 0.0807 a cycle.

Phase noise L(f) by group (dBc/Hz, from noise.csv):

| offset | line | tapbuf | bias | pump | outpath | total |
|---|---|---|---|---|---|---|
| 1e+04 Hz | -117.7 | -127.0 | -183.9 | -138.5 | -124.6 | -116.4 |
| 9.99e+04 Hz | -123.7 | -133.3 | -173.3 | -141.0 | -133.2 | -122.8 |
| 9.98e+05 Hz | -125.2 | -135.0 | -159.8 | -141.3 | -137.3 | -124.5 |
| 9.97e+06 Hz | -124.6 | -136.1 | -143.1 | -142.8 | -138.1 | -124.0 |
| 9.96e+07 Hz | -123.0 | -139.6 | -138.1 | -158.5 | -138.2 | -122.7 |
| 6e+08 Hz | -125.0 | -139.8 | -142.1 | -172.4 | -138.2 | -124.6 |

Every figure the bench printed:

| figure | value |
|---|---|
| rj_rms_ps | 0.786184 |
| rj_line_ps | 0.753985 |
| rj_tapbuf_ps | 0.121479 |
| rj_bias_ps | 0.119751 |
| rj_pump_ps | 0.0193939 |
| rj_outpath_ps | 0.141838 |
| share_line_pct | 91.9766 |
| share_tapbuf_pct | 2.38756 |
| share_bias_pct | 2.32012 |
| share_pump_pct | 0.0608532 |
| share_outpath_pct | 3.25488 |
| band | 0 |
| icp | 3 |
| vctl_v | 0.429533 |
| kline_ps_per_v | -1288.91 |
| kline_isf_ps_per_v | -1291.53 |
| kline_isf_err_pct | 0.202754 |
| kpbias_ps_per_v | 128.031 |
| g_loop | 0.0807223 |
| cf_pf | 0.840234 |
| q_ua | 52.6223 |
| t_on_ps | 28.7808 |
| stage_sigma_fs | 481.034 |
| tapbuf_sigma_fs | 234.385 |
| out_set_sigma_fs | 284.739 |
| out_reset_sigma_fs | 281.295 |
| d8_chain_ps | 833.23 |
| isf_linearity_pct | 18.615 |
| core_s | 99.8 |
