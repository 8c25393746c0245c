# Wire loads doubled

Collected 2026-12-21 19:07 by `python -m cieda.wireload --collect --nominal /tmp/ci7/cieda/build/signoff/cieda --note 'The 0.3 fF folders of line, mismatch, spe_mismatch, loop and loop600 come from the run above (their circuits unchanged since: comments only); those of vwin and budget were run on 2026-12-21 on commit 18661b2 (vwin with wire loads on its outputs added) by signoff sim --at cwire=0.3f. The 0.15 fF figures are from .ci/run on a clean clone of commit 18661b2.'` (commit 18661b2f1e50c0c494874ac4718157408f5b1e47) from the run folders below, which an earlier run made; nothing was simulated in this step. That run's own line: Commit 5cbb6ce0ec8d38120a14ac4d3649e5d0a03ed3a4 with changes not committed in the working tree; made 2026-12-21 15:50 by `python -m cieda.wireload --nominal /tmp/ci5/cieda/build/signoff/cieda --cores 4 --together 3`. The 0.3 fF folders of line, mismatch, spe_mismatch, loop and loop600 come from the run above (their circuits unchanged since: comments only); those of vwin and budget were run on 2026-12-21 on commit 18661b2 (vwin with wire loads on its outputs added) by signoff sim --at cwire=0.3f. The 0.15 fF figures are from .ci/run on a clean clone of commit 18661b2.
Each row's figure at the corners' cwire = 0.15 fF and at 0.3 fF (`signoff sim ... --at cwire=0.3f`); margin: distance to the limit in the row's unit, positive inside; moved: margin at 0.3 fF less margin at 0.15 fF.

Run folders:

- line (tt, ss, ff, ff_cold): 0.3 fF in build/signoff/wireload/line; 0.15 fF from /tmp/ci7/cieda/build/signoff/cieda/spec/values.csv (given; its commit is not checked here)
- vwin (tt, ss, ff, ff_cold): 0.3 fF in build/signoff/wireload/vwin; 0.15 fF from /tmp/ci7/cieda/build/signoff/cieda/spec/values.csv (given; its commit is not checked here)
- mismatch (tt): 0.3 fF in build/signoff/wireload/mismatch; 0.15 fF from /tmp/ci7/cieda/build/signoff/cieda/spec/values.csv (given; its commit is not checked here)
- spe_mismatch (tt, ss, ff, ff_cold): 0.3 fF in build/signoff/wireload/spe_mismatch; 0.15 fF from /tmp/ci7/cieda/build/signoff/cieda/spec/values.csv (given; its commit is not checked here)
- loop (tt, ss, ff, ff_cold): 0.3 fF in build/signoff/wireload/loop; 0.15 fF from /tmp/ci7/cieda/build/signoff/cieda/spec/values.csv (given; its commit is not checked here)
- loop600 (tt, ss, ff, ff_cold): 0.3 fF in build/signoff/wireload/loop600; 0.15 fF from /tmp/ci7/cieda/build/signoff/cieda/spec/values.csv (given; its commit is not checked here)
- budget (ss): 0.3 fF in build/signoff/wireload/budget; 0.15 fF from /tmp/ci7/cieda/build/signoff/cieda/spec/values.csv (given; its commit is not checked here)

| row | bench | corner | limit | at 0.15 fF | at 0.3 fF | margin 0.15 fF | margin 0.3 fF | moved | note |
|---|---|---|---|---|---|---|---|---|---|
| range_low | line | tt | <= 2.4 GHz | 1.151 | 1.1366 | +1.249 | +1.2634 | +0.01436 | met |
| range_low | line | ss | <= 2.4 GHz | 0.6816 | missing | +1.7184 | missing | missing | missing at 0.3 fF: line: no band gives 8d = 833 ps inside the window |
| range_low | line | ff | <= 2.4 GHz | 1.7773 | 1.7494 | +0.62268 | +0.65058 | +0.0279 | met |
| range_low | line | ff_cold | <= 2.4 GHz | 2.0288 | 1.9989 | +0.3712 | +0.40115 | +0.02995 | met |
| range_high | line | tt | >= 4.8 GHz | 8.5787 | 7.2512 | +3.7787 | +2.4512 | -1.3274 | met |
| range_high | line | ss | >= 4.8 GHz | 5.2416 | missing | +0.4416 | missing | missing | missing at 0.3 fF: line: no band gives 8d = 833 ps inside the window |
| range_high | line | ff | >= 4.8 GHz | 11.373 | 9.5805 | +6.5731 | +4.7805 | -1.7926 | met |
| range_high | line | ff_cold | >= 4.8 GHz | 13.897 | 11.684 | +9.0969 | +6.8835 | -2.2134 | met |
| band_overlap | line | tt | >= 10 % | 68.053 | 75.44 | +58.053 | +65.44 | +7.3866 | met |
| band_overlap | line | ss | >= 10 % | 60.005 | missing | +50.005 | missing | missing | missing at 0.3 fF: line: no band gives 8d = 833 ps inside the window |
| band_overlap | line | ff | >= 10 % | 72.408 | 77.692 | +62.408 | +67.692 | +5.2844 | met |
| band_overlap | line | ff_cold | >= 10 % | 74.956 | 79.731 | +64.956 | +69.731 | +4.7749 | met |
| accept_margin_low | vwin | tt | >= 20 mV | 65.763 | 65.933 | +45.763 | +45.933 | +0.1699 | met |
| accept_margin_low | vwin | ss | >= 20 mV | 67.696 | 67.809 | +47.696 | +47.809 | +0.1124 | met |
| accept_margin_low | vwin | ff | >= 20 mV | 87.651 | 87.742 | +67.651 | +67.742 | +0.0904 | met |
| accept_margin_low | vwin | ff_cold | >= 20 mV | 70.582 | 70.695 | +50.582 | +50.695 | +0.1134 | met |
| accept_margin_high | vwin | tt | >= 20 mV | 25.402 | 25.382 | +5.4024 | +5.3819 | -0.0205 | met |
| accept_margin_high | vwin | ss | >= 20 mV | 25.063 | 25.034 | +5.0633 | +5.0338 | -0.0295 | met |
| accept_margin_high | vwin | ff | >= 20 mV | 30.845 | 30.827 | +10.845 | +10.827 | -0.0186 | met |
| accept_margin_high | vwin | ff_cold | >= 20 mV | 26.906 | 26.892 | +6.9056 | +6.8918 | -0.0138 | met |
| tap_spacing | mismatch | tt | <= 4 ps | 3.1046 | 2.9344 | +0.89538 | +1.0656 | +0.17018 | met |
| static_phase_error_mismatch | spe_mismatch | tt | <= 6 ps | 26.254 | 26.626 | -20.254 | -20.626 | -0.3716 | FAILS at 0.3 fF and at 0.15 fF |
| static_phase_error_mismatch | spe_mismatch | ss | <= 6 ps | 17.226 | missing | -11.226 | missing | missing | missing at 0.3 fF: spe_mismatch: the waveform never rises from 20% to 80% of vdd; fails at 0.15 fF only |
| static_phase_error_mismatch | spe_mismatch | ff | <= 6 ps | 10.96 | 21.889 | -4.96 | -15.889 | -10.929 | FAILS at 0.3 fF and at 0.15 fF |
| static_phase_error_mismatch | spe_mismatch | ff_cold | <= 6 ps | 13.299 | 29.299 | -7.2989 | -23.299 | -16 | FAILS at 0.3 fF and at 0.15 fF |
| loop_settled | loop | tt | >= 1 | 1 | missing | +0 | missing | missing | missing at 0.3 fF: loop: error: band 1: the fitted 8d rises with vctl somewhere in the window |
| loop_settled | loop | ss | >= 1 | 1 | missing | +0 | missing | missing | missing at 0.3 fF: loop: error: no band of the fitted line gives 8d = 833.3 ps inside 0.168 .. 0.514 V |
| loop_settled | loop | ff | >= 1 | 1 | 1 | +0 | +0 | +0 | met |
| loop_settled | loop | ff_cold | >= 1 | 1 | 1 | +0 | +0 | +0 | met |
| loop_correction | loop | tt | >= 1 | 1 | missing | +0 | missing | missing | missing at 0.3 fF: loop: error: band 1: the fitted 8d rises with vctl somewhere in the window |
| loop_correction | loop | ss | >= 1 | 1 | missing | +0 | missing | missing | missing at 0.3 fF: loop: error: no band of the fitted line gives 8d = 833.3 ps inside 0.168 .. 0.514 V |
| loop_correction | loop | ff | >= 1 | 1 | 1 | +0 | +0 | +0 | met |
| loop_correction | loop | ff_cold | >= 1 | 1 | 1 | +0 | +0 | +0 | met |
| quadrature_order | loop | tt | 78 to 130 ps | 105.11 | missing | +24.889 | missing | missing | missing at 0.3 fF: loop: error: band 1: the fitted 8d rises with vctl somewhere in the window |
| quadrature_order | loop | ss | 78 to 130 ps | 105.43 | missing | +24.572 | missing | missing | missing at 0.3 fF: loop: error: no band of the fitted line gives 8d = 833.3 ps inside 0.168 .. 0.514 V |
| quadrature_order | loop | ff | 78 to 130 ps | 105.21 | 105.19 | +24.791 | +24.81 | +0.019 | met |
| quadrature_order | loop | ff_cold | 78 to 130 ps | 105.37 | 105.07 | +24.633 | +24.932 | +0.299 | met |
| locked | loop | tt | >= 1 | 1 | missing | +0 | missing | missing | missing at 0.3 fF: loop: error: band 1: the fitted 8d rises with vctl somewhere in the window |
| locked | loop | ss | >= 1 | 1 | missing | +0 | missing | missing | missing at 0.3 fF: loop: error: no band of the fitted line gives 8d = 833.3 ps inside 0.168 .. 0.514 V |
| locked | loop | ff | >= 1 | 1 | 1 | +0 | +0 | +0 | met |
| locked | loop | ff_cold | >= 1 | 1 | 1 | +0 | +0 | +0 | met |
| locked_typical | loop | tt | >= 1 | 1 | missing | +0 | missing | missing | missing at 0.3 fF: loop: error: band 1: the fitted 8d rises with vctl somewhere in the window |
| output_frequency | loop | tt | 4.79 to 4.81 GHz | 4.8001 | missing | +0.00992 | missing | missing | missing at 0.3 fF: loop: error: band 1: the fitted 8d rises with vctl somewhere in the window |
| output_frequency | loop | ss | 4.79 to 4.81 GHz | 4.7994 | missing | +0.00939 | missing | missing | missing at 0.3 fF: loop: error: no band of the fitted line gives 8d = 833.3 ps inside 0.168 .. 0.514 V |
| output_frequency | loop | ff | 4.79 to 4.81 GHz | 4.7999 | 4.8 | +0.0099 | +0.00997 | +7e-05 | met |
| output_frequency | loop | ff_cold | 4.79 to 4.81 GHz | 4.7995 | 4.8 | +0.00947 | +0.00997 | +0.0005 | met |
| static_phase_error | loop | tt | <= 6 ps | 1.7162 | missing | +4.2838 | missing | missing | missing at 0.3 fF: loop: error: band 1: the fitted 8d rises with vctl somewhere in the window |
| static_phase_error | loop | ss | <= 6 ps | 0.70247 | missing | +5.2975 | missing | missing | missing at 0.3 fF: loop: error: no band of the fitted line gives 8d = 833.3 ps inside 0.168 .. 0.514 V |
| static_phase_error | loop | ff | <= 6 ps | 0.97363 | 1.1284 | +5.0264 | +4.8716 | -0.15481 | met |
| static_phase_error | loop | ff_cold | <= 6 ps | 0.36399 | 0.59522 | +5.636 | +5.4048 | -0.23123 | met |
| period_jitter_dj | loop | tt | <= 10 ps | 6.397 | missing | +3.603 | missing | missing | missing at 0.3 fF: loop: error: band 1: the fitted 8d rises with vctl somewhere in the window |
| period_jitter_dj | loop | ss | <= 10 ps | 5.4217 | missing | +4.5783 | missing | missing | missing at 0.3 fF: loop: error: no band of the fitted line gives 8d = 833.3 ps inside 0.168 .. 0.514 V |
| period_jitter_dj | loop | ff | <= 10 ps | 6.7692 | 7.1228 | +3.2308 | +2.8772 | -0.35361 | met |
| period_jitter_dj | loop | ff_cold | <= 10 ps | 7.8825 | 6.8613 | +2.1175 | +3.1387 | +1.0212 | met |
| duty_cycle | loop | tt | 45 to 55 % | 50.155 | missing | +4.8448 | missing | missing | missing at 0.3 fF: loop: error: band 1: the fitted 8d rises with vctl somewhere in the window |
| duty_cycle | loop | ss | 45 to 55 % | 49.73 | missing | +4.7299 | missing | missing | missing at 0.3 fF: loop: error: no band of the fitted line gives 8d = 833.3 ps inside 0.168 .. 0.514 V |
| duty_cycle | loop | ff | 45 to 55 % | 50.345 | 50.205 | +4.6546 | +4.7955 | +0.1409 | met |
| duty_cycle | loop | ff_cold | 45 to 55 % | 50.532 | 50.295 | +4.4677 | +4.705 | +0.2373 | met |
| model_agreement | loop | tt | <= 20 % | 3.6561 | missing | +16.344 | missing | missing | missing at 0.3 fF: loop: error: band 1: the fitted 8d rises with vctl somewhere in the window |
| model_agreement | loop | ss | <= 20 % | 12.425 | missing | +7.5749 | missing | missing | missing at 0.3 fF: loop: error: no band of the fitted line gives 8d = 833.3 ps inside 0.168 .. 0.514 V |
| model_agreement | loop | ff | <= 20 % | 6.9826 | 7.7602 | +13.017 | +12.24 | -0.77757 | met |
| model_agreement | loop | ff_cold | <= 20 % | 13.163 | 5.5186 | +6.8373 | +14.481 | +7.6441 | met |
| power | loop | tt | <= 13 mW | 0.20972 | missing | +12.79 | missing | missing | missing at 0.3 fF: loop: error: band 1: the fitted 8d rises with vctl somewhere in the window |
| power_stretch (stretch) | loop | tt | <= 7 mW | 0.20972 | missing | +6.7903 | missing | missing | missing at 0.3 fF: loop: error: band 1: the fitted 8d rises with vctl somewhere in the window |
| loop600_settled | loop600 | tt | >= 1 | 1 | missing | +0 | missing | missing | missing at 0.3 fF: loop: error: band 1: the fitted 8d rises with vctl somewhere in the window |
| loop600_settled | loop600 | ss | >= 1 | 1 | missing | +0 | missing | missing | missing at 0.3 fF: loop: error: no band of the fitted line gives 8d = 833.3 ps inside 0.168 .. 0.514 V |
| loop600_settled | loop600 | ff | >= 1 | 1 | 1 | +0 | +0 | +0 | met |
| loop600_settled | loop600 | ff_cold | >= 1 | 1 | 1 | +0 | +0 | +0 | met |
| loop600_correction | loop600 | tt | >= 1 | 1 | missing | +0 | missing | missing | missing at 0.3 fF: loop: error: band 1: the fitted 8d rises with vctl somewhere in the window |
| loop600_correction | loop600 | ss | >= 1 | 1 | missing | +0 | missing | missing | missing at 0.3 fF: loop: error: no band of the fitted line gives 8d = 833.3 ps inside 0.168 .. 0.514 V |
| loop600_correction | loop600 | ff | >= 1 | 1 | 1 | +0 | +0 | +0 | met |
| loop600_correction | loop600 | ff_cold | >= 1 | 1 | 1 | +0 | +0 | +0 | met |
| output_frequency_600 | loop600 | tt | 2.395 to 2.405 GHz | 2.3999 | missing | +0.00488 | missing | missing | missing at 0.3 fF: loop: error: band 1: the fitted 8d rises with vctl somewhere in the window |
| output_frequency_600 | loop600 | ss | 2.395 to 2.405 GHz | 2.3998 | missing | +0.00484 | missing | missing | missing at 0.3 fF: loop: error: no band of the fitted line gives 8d = 833.3 ps inside 0.168 .. 0.514 V |
| output_frequency_600 | loop600 | ff | 2.395 to 2.405 GHz | 2.4001 | 2.4 | +0.00491 | +0.00498 | +7e-05 | met |
| output_frequency_600 | loop600 | ff_cold | 2.395 to 2.405 GHz | 2.4001 | 2.4 | +0.00493 | +0.00499 | +6e-05 | met |
| locked_600 | loop600 | tt | >= 1 | 1 | missing | +0 | missing | missing | missing at 0.3 fF: loop: error: band 1: the fitted 8d rises with vctl somewhere in the window |
| locked_600 | loop600 | ss | >= 1 | 1 | missing | +0 | missing | missing | missing at 0.3 fF: loop: error: no band of the fitted line gives 8d = 833.3 ps inside 0.168 .. 0.514 V |
| locked_600 | loop600 | ff | >= 1 | 1 | 1 | +0 | +0 | +0 | met |
| locked_600 | loop600 | ff_cold | >= 1 | 1 | 1 | +0 | +0 | +0 | met |
| static_phase_error_600 | loop600 | tt | <= 6 ps | 1.6896 | missing | +4.3104 | missing | missing | missing at 0.3 fF: loop: error: band 1: the fitted 8d rises with vctl somewhere in the window |
| static_phase_error_600 | loop600 | ss | <= 6 ps | 4.2908 | missing | +1.7092 | missing | missing | missing at 0.3 fF: loop: error: no band of the fitted line gives 8d = 833.3 ps inside 0.168 .. 0.514 V |
| static_phase_error_600 | loop600 | ff | <= 6 ps | 2.8453 | 2.4493 | +3.1547 | +3.5507 | +0.39606 | met |
| static_phase_error_600 | loop600 | ff_cold | <= 6 ps | 0.61374 | 0.098946 | +5.3863 | +5.9011 | +0.51479 | met |
| random_jitter | budget | ss | <= 5 ps | 0.78619 | missing | +4.2138 | missing | missing | missing at 0.3 fF: budget: error: no band gives 8d = 833.3 ps inside the window 0.168 .. 0.514 V |
| random_jitter_stretch (stretch) | budget | ss | <= 4 ps | 0.78619 | missing | +3.2138 | missing | missing | missing at 0.3 fF: budget: error: no band gives 8d = 833.3 ps inside the window 0.168 .. 0.514 V |
