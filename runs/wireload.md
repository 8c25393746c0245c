# Wire loads doubled

Commit 5cbb6ce0ec8d38120a14ac4d3649e5d0a03ed3a4 with changes not committed in the working tree; made 2026-12-21 15:50 by `python -m cieda.wireload --nominal /tmp/ci5/cieda/build/signoff/cieda --cores 4 --together 3`.
Each row's figure at the corners' cwire = 0.15 fF and at 0.3 fF (`signoff sim ... --at cwire=0.3f`); margin: distance to the limit in the row's unit, positive inside; moved: margin at 0.3 fF less margin at 0.15 fF.

Run folders:

- line (tt, ss, ff, ff_cold): 0.3 fF in build/signoff/wireload/line; 0.15 fF from /tmp/ci5/cieda/build/signoff/cieda/spec/values.csv (given; its commit is not checked here)
- pump (tt, ss, ff, ff_cold): 0.3 fF in build/signoff/wireload/pump; 0.15 fF from /tmp/ci5/cieda/build/signoff/cieda/spec/values.csv (given; its commit is not checked here)
- mismatch (tt): 0.3 fF in build/signoff/wireload/mismatch; 0.15 fF from /tmp/ci5/cieda/build/signoff/cieda/spec/values.csv (given; its commit is not checked here)
- spe_mismatch (tt, ss, ff, ff_cold): 0.3 fF in build/signoff/wireload/spe_mismatch; 0.15 fF from /tmp/ci5/cieda/build/signoff/cieda/spec/values.csv (given; its commit is not checked here)
- loop (tt, ss, ff, ff_cold): 0.3 fF in build/signoff/wireload/loop; 0.15 fF from /tmp/ci5/cieda/build/signoff/cieda/spec/values.csv (given; its commit is not checked here)
- loop600 (tt, ss, ff, ff_cold): 0.3 fF in build/signoff/wireload/loop600; 0.15 fF from /tmp/ci5/cieda/build/signoff/cieda/spec/values.csv (given; its commit is not checked here)
- budget: not built yet (no [[bench]] budget in signoff/cieda.toml); its rows random_jitter, random_jitter_stretch have no figure

| row | bench | corner | limit | at 0.15 fF | at 0.3 fF | margin 0.15 fF | margin 0.3 fF | moved | note |
|---|---|---|---|---|---|---|---|---|---|
| range_low | line | tt | <= 2.4 GHz | 1.151 | missing | +1.249 | missing | missing | missing at 0.3 fF: 1 of 4 runs gave no value: at ss cwire=0.3f, the command of bench line exited with 1: line: no band gives 8d = 833 ps inside the window; see build/signoff/wireload/line/spec/line/ss_cwire_0.3f/command.log (signoff sim exit 1) |
| range_low | line | ss | <= 2.4 GHz | 0.6816 | missing | +1.7184 | missing | missing | missing at 0.3 fF: 1 of 4 runs gave no value: at ss cwire=0.3f, the command of bench line exited with 1: line: no band gives 8d = 833 ps inside the window; see build/signoff/wireload/line/spec/line/ss_cwire_0.3f/command.log (signoff sim exit 1) |
| range_low | line | ff | <= 2.4 GHz | 1.7773 | missing | +0.62268 | missing | missing | missing at 0.3 fF: 1 of 4 runs gave no value: at ss cwire=0.3f, the command of bench line exited with 1: line: no band gives 8d = 833 ps inside the window; see build/signoff/wireload/line/spec/line/ss_cwire_0.3f/command.log (signoff sim exit 1) |
| range_low | line | ff_cold | <= 2.4 GHz | 2.0288 | missing | +0.3712 | missing | missing | missing at 0.3 fF: 1 of 4 runs gave no value: at ss cwire=0.3f, the command of bench line exited with 1: line: no band gives 8d = 833 ps inside the window; see build/signoff/wireload/line/spec/line/ss_cwire_0.3f/command.log (signoff sim exit 1) |
| range_high | line | tt | >= 4.8 GHz | 8.5787 | missing | +3.7787 | missing | missing | missing at 0.3 fF: 1 of 4 runs gave no value: at ss cwire=0.3f, the command of bench line exited with 1: line: no band gives 8d = 833 ps inside the window; see build/signoff/wireload/line/spec/line/ss_cwire_0.3f/command.log (signoff sim exit 1) |
| range_high | line | ss | >= 4.8 GHz | 5.2416 | missing | +0.4416 | missing | missing | missing at 0.3 fF: 1 of 4 runs gave no value: at ss cwire=0.3f, the command of bench line exited with 1: line: no band gives 8d = 833 ps inside the window; see build/signoff/wireload/line/spec/line/ss_cwire_0.3f/command.log (signoff sim exit 1) |
| range_high | line | ff | >= 4.8 GHz | 11.373 | missing | +6.5731 | missing | missing | missing at 0.3 fF: 1 of 4 runs gave no value: at ss cwire=0.3f, the command of bench line exited with 1: line: no band gives 8d = 833 ps inside the window; see build/signoff/wireload/line/spec/line/ss_cwire_0.3f/command.log (signoff sim exit 1) |
| range_high | line | ff_cold | >= 4.8 GHz | 13.897 | missing | +9.0969 | missing | missing | missing at 0.3 fF: 1 of 4 runs gave no value: at ss cwire=0.3f, the command of bench line exited with 1: line: no band gives 8d = 833 ps inside the window; see build/signoff/wireload/line/spec/line/ss_cwire_0.3f/command.log (signoff sim exit 1) |
| band_overlap | line | tt | >= 10 % | 68.053 | missing | +58.053 | missing | missing | missing at 0.3 fF: 1 of 4 runs gave no value: at ss cwire=0.3f, the command of bench line exited with 1: line: no band gives 8d = 833 ps inside the window; see build/signoff/wireload/line/spec/line/ss_cwire_0.3f/command.log (signoff sim exit 1) |
| band_overlap | line | ss | >= 10 % | 60.005 | missing | +50.005 | missing | missing | missing at 0.3 fF: 1 of 4 runs gave no value: at ss cwire=0.3f, the command of bench line exited with 1: line: no band gives 8d = 833 ps inside the window; see build/signoff/wireload/line/spec/line/ss_cwire_0.3f/command.log (signoff sim exit 1) |
| band_overlap | line | ff | >= 10 % | 72.408 | missing | +62.408 | missing | missing | missing at 0.3 fF: 1 of 4 runs gave no value: at ss cwire=0.3f, the command of bench line exited with 1: line: no band gives 8d = 833 ps inside the window; see build/signoff/wireload/line/spec/line/ss_cwire_0.3f/command.log (signoff sim exit 1) |
| band_overlap | line | ff_cold | >= 10 % | 74.956 | missing | +64.956 | missing | missing | missing at 0.3 fF: 1 of 4 runs gave no value: at ss cwire=0.3f, the command of bench line exited with 1: line: no band gives 8d = 833 ps inside the window; see build/signoff/wireload/line/spec/line/ss_cwire_0.3f/command.log (signoff sim exit 1) |
| accept_margin_low | pump | tt | >= 20 mV | 65.763 | 65.935 | +45.763 | +45.935 | +0.1723 | met |
| accept_margin_low | pump | ss | >= 20 mV | 67.696 | 67.813 | +47.696 | +47.813 | +0.1164 | met |
| accept_margin_low | pump | ff | >= 20 mV | 87.651 | 87.744 | +67.651 | +67.744 | +0.0926 | met |
| accept_margin_low | pump | ff_cold | >= 20 mV | 70.582 | 70.698 | +50.582 | +50.698 | +0.1155 | met |
| accept_margin_high | pump | tt | >= 20 mV | 25.402 | 25.384 | +5.4025 | +5.3843 | -0.0182 | met |
| accept_margin_high | pump | ss | >= 20 mV | 25.063 | 25.037 | +5.0633 | +5.0368 | -0.0265 | met |
| accept_margin_high | pump | ff | >= 20 mV | 30.845 | 30.828 | +10.845 | +10.828 | -0.0169 | met |
| accept_margin_high | pump | ff_cold | >= 20 mV | 26.906 | 26.893 | +6.9057 | +6.8932 | -0.0125 | met |
| tap_spacing | mismatch | tt | <= 4 ps | 3.1046 | 2.9344 | +0.89538 | +1.0656 | +0.17018 | met |
| static_phase_error_mismatch | spe_mismatch | tt | <= 6 ps | 26.254 | missing | -20.254 | missing | missing | missing at 0.3 fF: 1 of 4 runs gave no value: at ss cwire=0.3f, the command of bench spe_mismatch exited with 1: spe_mismatch: the waveform never rises from 20% to 80% of vdd; see build/signoff/wireload/spe_mismatch/spec/spe_mismatch/ss_cwire_0.3f/command.log (signoff sim exit 1); fails at 0.15 fF only |
| static_phase_error_mismatch | spe_mismatch | ss | <= 6 ps | 17.226 | missing | -11.226 | missing | missing | missing at 0.3 fF: 1 of 4 runs gave no value: at ss cwire=0.3f, the command of bench spe_mismatch exited with 1: spe_mismatch: the waveform never rises from 20% to 80% of vdd; see build/signoff/wireload/spe_mismatch/spec/spe_mismatch/ss_cwire_0.3f/command.log (signoff sim exit 1); fails at 0.15 fF only |
| static_phase_error_mismatch | spe_mismatch | ff | <= 6 ps | 10.96 | missing | -4.96 | missing | missing | missing at 0.3 fF: 1 of 4 runs gave no value: at ss cwire=0.3f, the command of bench spe_mismatch exited with 1: spe_mismatch: the waveform never rises from 20% to 80% of vdd; see build/signoff/wireload/spe_mismatch/spec/spe_mismatch/ss_cwire_0.3f/command.log (signoff sim exit 1); fails at 0.15 fF only |
| static_phase_error_mismatch | spe_mismatch | ff_cold | <= 6 ps | 13.299 | missing | -7.2989 | missing | missing | missing at 0.3 fF: 1 of 4 runs gave no value: at ss cwire=0.3f, the command of bench spe_mismatch exited with 1: spe_mismatch: the waveform never rises from 20% to 80% of vdd; see build/signoff/wireload/spe_mismatch/spec/spe_mismatch/ss_cwire_0.3f/command.log (signoff sim exit 1); fails at 0.15 fF only |
| loop_settled | loop | tt | >= 1 | 1 | missing | +0 | missing | missing | missing at 0.3 fF: 2 of 4 runs gave no value: at tt cwire=0.3f, the command of bench loop exited with 1: loop: error: band 1: the fitted 8d rises with vctl somewhere in the window; see build/signoff/wireload/loop/spec/loop/tt_cwire_0.3f/command.log (signoff sim exit 1) |
| loop_settled | loop | ss | >= 1 | 1 | missing | +0 | missing | missing | missing at 0.3 fF: 2 of 4 runs gave no value: at tt cwire=0.3f, the command of bench loop exited with 1: loop: error: band 1: the fitted 8d rises with vctl somewhere in the window; see build/signoff/wireload/loop/spec/loop/tt_cwire_0.3f/command.log (signoff sim exit 1) |
| loop_settled | loop | ff | >= 1 | 1 | missing | +0 | missing | missing | missing at 0.3 fF: 2 of 4 runs gave no value: at tt cwire=0.3f, the command of bench loop exited with 1: loop: error: band 1: the fitted 8d rises with vctl somewhere in the window; see build/signoff/wireload/loop/spec/loop/tt_cwire_0.3f/command.log (signoff sim exit 1) |
| loop_settled | loop | ff_cold | >= 1 | 1 | missing | +0 | missing | missing | missing at 0.3 fF: 2 of 4 runs gave no value: at tt cwire=0.3f, the command of bench loop exited with 1: loop: error: band 1: the fitted 8d rises with vctl somewhere in the window; see build/signoff/wireload/loop/spec/loop/tt_cwire_0.3f/command.log (signoff sim exit 1) |
| loop_correction | loop | tt | >= 1 | 1 | missing | +0 | missing | missing | missing at 0.3 fF: 2 of 4 runs gave no value: at tt cwire=0.3f, the command of bench loop exited with 1: loop: error: band 1: the fitted 8d rises with vctl somewhere in the window; see build/signoff/wireload/loop/spec/loop/tt_cwire_0.3f/command.log (signoff sim exit 1) |
| loop_correction | loop | ss | >= 1 | 1 | missing | +0 | missing | missing | missing at 0.3 fF: 2 of 4 runs gave no value: at tt cwire=0.3f, the command of bench loop exited with 1: loop: error: band 1: the fitted 8d rises with vctl somewhere in the window; see build/signoff/wireload/loop/spec/loop/tt_cwire_0.3f/command.log (signoff sim exit 1) |
| loop_correction | loop | ff | >= 1 | 1 | missing | +0 | missing | missing | missing at 0.3 fF: 2 of 4 runs gave no value: at tt cwire=0.3f, the command of bench loop exited with 1: loop: error: band 1: the fitted 8d rises with vctl somewhere in the window; see build/signoff/wireload/loop/spec/loop/tt_cwire_0.3f/command.log (signoff sim exit 1) |
| loop_correction | loop | ff_cold | >= 1 | 1 | missing | +0 | missing | missing | missing at 0.3 fF: 2 of 4 runs gave no value: at tt cwire=0.3f, the command of bench loop exited with 1: loop: error: band 1: the fitted 8d rises with vctl somewhere in the window; see build/signoff/wireload/loop/spec/loop/tt_cwire_0.3f/command.log (signoff sim exit 1) |
| quadrature_order | loop | tt | 78 to 130 ps | 105.11 | missing | +24.889 | missing | missing | missing at 0.3 fF: 2 of 4 runs gave no value: at tt cwire=0.3f, the command of bench loop exited with 1: loop: error: band 1: the fitted 8d rises with vctl somewhere in the window; see build/signoff/wireload/loop/spec/loop/tt_cwire_0.3f/command.log (signoff sim exit 1) |
| quadrature_order | loop | ss | 78 to 130 ps | 105.43 | missing | +24.572 | missing | missing | missing at 0.3 fF: 2 of 4 runs gave no value: at tt cwire=0.3f, the command of bench loop exited with 1: loop: error: band 1: the fitted 8d rises with vctl somewhere in the window; see build/signoff/wireload/loop/spec/loop/tt_cwire_0.3f/command.log (signoff sim exit 1) |
| quadrature_order | loop | ff | 78 to 130 ps | 105.21 | missing | +24.791 | missing | missing | missing at 0.3 fF: 2 of 4 runs gave no value: at tt cwire=0.3f, the command of bench loop exited with 1: loop: error: band 1: the fitted 8d rises with vctl somewhere in the window; see build/signoff/wireload/loop/spec/loop/tt_cwire_0.3f/command.log (signoff sim exit 1) |
| quadrature_order | loop | ff_cold | 78 to 130 ps | 105.37 | missing | +24.633 | missing | missing | missing at 0.3 fF: 2 of 4 runs gave no value: at tt cwire=0.3f, the command of bench loop exited with 1: loop: error: band 1: the fitted 8d rises with vctl somewhere in the window; see build/signoff/wireload/loop/spec/loop/tt_cwire_0.3f/command.log (signoff sim exit 1) |
| locked | loop | tt | >= 1 | 1 | missing | +0 | missing | missing | missing at 0.3 fF: 2 of 4 runs gave no value: at tt cwire=0.3f, the command of bench loop exited with 1: loop: error: band 1: the fitted 8d rises with vctl somewhere in the window; see build/signoff/wireload/loop/spec/loop/tt_cwire_0.3f/command.log (signoff sim exit 1) |
| locked | loop | ss | >= 1 | 1 | missing | +0 | missing | missing | missing at 0.3 fF: 2 of 4 runs gave no value: at tt cwire=0.3f, the command of bench loop exited with 1: loop: error: band 1: the fitted 8d rises with vctl somewhere in the window; see build/signoff/wireload/loop/spec/loop/tt_cwire_0.3f/command.log (signoff sim exit 1) |
| locked | loop | ff | >= 1 | 1 | missing | +0 | missing | missing | missing at 0.3 fF: 2 of 4 runs gave no value: at tt cwire=0.3f, the command of bench loop exited with 1: loop: error: band 1: the fitted 8d rises with vctl somewhere in the window; see build/signoff/wireload/loop/spec/loop/tt_cwire_0.3f/command.log (signoff sim exit 1) |
| locked | loop | ff_cold | >= 1 | 1 | missing | +0 | missing | missing | missing at 0.3 fF: 2 of 4 runs gave no value: at tt cwire=0.3f, the command of bench loop exited with 1: loop: error: band 1: the fitted 8d rises with vctl somewhere in the window; see build/signoff/wireload/loop/spec/loop/tt_cwire_0.3f/command.log (signoff sim exit 1) |
| locked_typical | loop | tt | >= 1 | 1 | missing | +0 | missing | missing | missing at 0.3 fF: 2 of 4 runs gave no value: at tt cwire=0.3f, the command of bench loop exited with 1: loop: error: band 1: the fitted 8d rises with vctl somewhere in the window; see build/signoff/wireload/loop/spec/loop/tt_cwire_0.3f/command.log (signoff sim exit 1) |
| output_frequency | loop | tt | 4.79 to 4.81 GHz | 4.8001 | missing | +0.00992 | missing | missing | missing at 0.3 fF: 2 of 4 runs gave no value: at tt cwire=0.3f, the command of bench loop exited with 1: loop: error: band 1: the fitted 8d rises with vctl somewhere in the window; see build/signoff/wireload/loop/spec/loop/tt_cwire_0.3f/command.log (signoff sim exit 1) |
| output_frequency | loop | ss | 4.79 to 4.81 GHz | 4.7994 | missing | +0.00939 | missing | missing | missing at 0.3 fF: 2 of 4 runs gave no value: at tt cwire=0.3f, the command of bench loop exited with 1: loop: error: band 1: the fitted 8d rises with vctl somewhere in the window; see build/signoff/wireload/loop/spec/loop/tt_cwire_0.3f/command.log (signoff sim exit 1) |
| output_frequency | loop | ff | 4.79 to 4.81 GHz | 4.7999 | missing | +0.0099 | missing | missing | missing at 0.3 fF: 2 of 4 runs gave no value: at tt cwire=0.3f, the command of bench loop exited with 1: loop: error: band 1: the fitted 8d rises with vctl somewhere in the window; see build/signoff/wireload/loop/spec/loop/tt_cwire_0.3f/command.log (signoff sim exit 1) |
| output_frequency | loop | ff_cold | 4.79 to 4.81 GHz | 4.7995 | missing | +0.00947 | missing | missing | missing at 0.3 fF: 2 of 4 runs gave no value: at tt cwire=0.3f, the command of bench loop exited with 1: loop: error: band 1: the fitted 8d rises with vctl somewhere in the window; see build/signoff/wireload/loop/spec/loop/tt_cwire_0.3f/command.log (signoff sim exit 1) |
| static_phase_error | loop | tt | <= 6 ps | 1.7162 | missing | +4.2838 | missing | missing | missing at 0.3 fF: 2 of 4 runs gave no value: at tt cwire=0.3f, the command of bench loop exited with 1: loop: error: band 1: the fitted 8d rises with vctl somewhere in the window; see build/signoff/wireload/loop/spec/loop/tt_cwire_0.3f/command.log (signoff sim exit 1) |
| static_phase_error | loop | ss | <= 6 ps | 0.70247 | missing | +5.2975 | missing | missing | missing at 0.3 fF: 2 of 4 runs gave no value: at tt cwire=0.3f, the command of bench loop exited with 1: loop: error: band 1: the fitted 8d rises with vctl somewhere in the window; see build/signoff/wireload/loop/spec/loop/tt_cwire_0.3f/command.log (signoff sim exit 1) |
| static_phase_error | loop | ff | <= 6 ps | 0.97363 | missing | +5.0264 | missing | missing | missing at 0.3 fF: 2 of 4 runs gave no value: at tt cwire=0.3f, the command of bench loop exited with 1: loop: error: band 1: the fitted 8d rises with vctl somewhere in the window; see build/signoff/wireload/loop/spec/loop/tt_cwire_0.3f/command.log (signoff sim exit 1) |
| static_phase_error | loop | ff_cold | <= 6 ps | 0.36399 | missing | +5.636 | missing | missing | missing at 0.3 fF: 2 of 4 runs gave no value: at tt cwire=0.3f, the command of bench loop exited with 1: loop: error: band 1: the fitted 8d rises with vctl somewhere in the window; see build/signoff/wireload/loop/spec/loop/tt_cwire_0.3f/command.log (signoff sim exit 1) |
| period_jitter_dj | loop | tt | <= 10 ps | 6.397 | missing | +3.603 | missing | missing | missing at 0.3 fF: 2 of 4 runs gave no value: at tt cwire=0.3f, the command of bench loop exited with 1: loop: error: band 1: the fitted 8d rises with vctl somewhere in the window; see build/signoff/wireload/loop/spec/loop/tt_cwire_0.3f/command.log (signoff sim exit 1) |
| period_jitter_dj | loop | ss | <= 10 ps | 5.4217 | missing | +4.5783 | missing | missing | missing at 0.3 fF: 2 of 4 runs gave no value: at tt cwire=0.3f, the command of bench loop exited with 1: loop: error: band 1: the fitted 8d rises with vctl somewhere in the window; see build/signoff/wireload/loop/spec/loop/tt_cwire_0.3f/command.log (signoff sim exit 1) |
| period_jitter_dj | loop | ff | <= 10 ps | 6.7692 | missing | +3.2308 | missing | missing | missing at 0.3 fF: 2 of 4 runs gave no value: at tt cwire=0.3f, the command of bench loop exited with 1: loop: error: band 1: the fitted 8d rises with vctl somewhere in the window; see build/signoff/wireload/loop/spec/loop/tt_cwire_0.3f/command.log (signoff sim exit 1) |
| period_jitter_dj | loop | ff_cold | <= 10 ps | 7.8825 | missing | +2.1175 | missing | missing | missing at 0.3 fF: 2 of 4 runs gave no value: at tt cwire=0.3f, the command of bench loop exited with 1: loop: error: band 1: the fitted 8d rises with vctl somewhere in the window; see build/signoff/wireload/loop/spec/loop/tt_cwire_0.3f/command.log (signoff sim exit 1) |
| duty_cycle | loop | tt | 45 to 55 % | 50.155 | missing | +4.8448 | missing | missing | missing at 0.3 fF: 2 of 4 runs gave no value: at tt cwire=0.3f, the command of bench loop exited with 1: loop: error: band 1: the fitted 8d rises with vctl somewhere in the window; see build/signoff/wireload/loop/spec/loop/tt_cwire_0.3f/command.log (signoff sim exit 1) |
| duty_cycle | loop | ss | 45 to 55 % | 49.73 | missing | +4.7299 | missing | missing | missing at 0.3 fF: 2 of 4 runs gave no value: at tt cwire=0.3f, the command of bench loop exited with 1: loop: error: band 1: the fitted 8d rises with vctl somewhere in the window; see build/signoff/wireload/loop/spec/loop/tt_cwire_0.3f/command.log (signoff sim exit 1) |
| duty_cycle | loop | ff | 45 to 55 % | 50.345 | missing | +4.6546 | missing | missing | missing at 0.3 fF: 2 of 4 runs gave no value: at tt cwire=0.3f, the command of bench loop exited with 1: loop: error: band 1: the fitted 8d rises with vctl somewhere in the window; see build/signoff/wireload/loop/spec/loop/tt_cwire_0.3f/command.log (signoff sim exit 1) |
| duty_cycle | loop | ff_cold | 45 to 55 % | 50.532 | missing | +4.4677 | missing | missing | missing at 0.3 fF: 2 of 4 runs gave no value: at tt cwire=0.3f, the command of bench loop exited with 1: loop: error: band 1: the fitted 8d rises with vctl somewhere in the window; see build/signoff/wireload/loop/spec/loop/tt_cwire_0.3f/command.log (signoff sim exit 1) |
| model_agreement | loop | tt | <= 20 % | 3.6561 | missing | +16.344 | missing | missing | missing at 0.3 fF: 2 of 4 runs gave no value: at tt cwire=0.3f, the command of bench loop exited with 1: loop: error: band 1: the fitted 8d rises with vctl somewhere in the window; see build/signoff/wireload/loop/spec/loop/tt_cwire_0.3f/command.log (signoff sim exit 1) |
| model_agreement | loop | ss | <= 20 % | 12.425 | missing | +7.5749 | missing | missing | missing at 0.3 fF: 2 of 4 runs gave no value: at tt cwire=0.3f, the command of bench loop exited with 1: loop: error: band 1: the fitted 8d rises with vctl somewhere in the window; see build/signoff/wireload/loop/spec/loop/tt_cwire_0.3f/command.log (signoff sim exit 1) |
| model_agreement | loop | ff | <= 20 % | 6.9826 | missing | +13.017 | missing | missing | missing at 0.3 fF: 2 of 4 runs gave no value: at tt cwire=0.3f, the command of bench loop exited with 1: loop: error: band 1: the fitted 8d rises with vctl somewhere in the window; see build/signoff/wireload/loop/spec/loop/tt_cwire_0.3f/command.log (signoff sim exit 1) |
| model_agreement | loop | ff_cold | <= 20 % | 13.163 | missing | +6.8373 | missing | missing | missing at 0.3 fF: 2 of 4 runs gave no value: at tt cwire=0.3f, the command of bench loop exited with 1: loop: error: band 1: the fitted 8d rises with vctl somewhere in the window; see build/signoff/wireload/loop/spec/loop/tt_cwire_0.3f/command.log (signoff sim exit 1) |
| power | loop | tt | <= 13 mW | 0.20972 | missing | +12.79 | missing | missing | missing at 0.3 fF: 2 of 4 runs gave no value: at tt cwire=0.3f, the command of bench loop exited with 1: loop: error: band 1: the fitted 8d rises with vctl somewhere in the window; see build/signoff/wireload/loop/spec/loop/tt_cwire_0.3f/command.log (signoff sim exit 1) |
| power_stretch (stretch) | loop | tt | <= 7 mW | 0.20972 | missing | +6.7903 | missing | missing | missing at 0.3 fF: 2 of 4 runs gave no value: at tt cwire=0.3f, the command of bench loop exited with 1: loop: error: band 1: the fitted 8d rises with vctl somewhere in the window; see build/signoff/wireload/loop/spec/loop/tt_cwire_0.3f/command.log (signoff sim exit 1) |
| loop600_settled | loop600 | tt | >= 1 | 1 | missing | +0 | missing | missing | missing at 0.3 fF: 2 of 4 runs gave no value: at tt cwire=0.3f, the command of bench loop600 exited with 1: loop: error: band 1: the fitted 8d rises with vctl somewhere in the window; see build/signoff/wireload/loop600/spec/loop600/tt_cwire_0.3f/command.log (signoff sim exit 1) |
| loop600_settled | loop600 | ss | >= 1 | 1 | missing | +0 | missing | missing | missing at 0.3 fF: 2 of 4 runs gave no value: at tt cwire=0.3f, the command of bench loop600 exited with 1: loop: error: band 1: the fitted 8d rises with vctl somewhere in the window; see build/signoff/wireload/loop600/spec/loop600/tt_cwire_0.3f/command.log (signoff sim exit 1) |
| loop600_settled | loop600 | ff | >= 1 | 1 | missing | +0 | missing | missing | missing at 0.3 fF: 2 of 4 runs gave no value: at tt cwire=0.3f, the command of bench loop600 exited with 1: loop: error: band 1: the fitted 8d rises with vctl somewhere in the window; see build/signoff/wireload/loop600/spec/loop600/tt_cwire_0.3f/command.log (signoff sim exit 1) |
| loop600_settled | loop600 | ff_cold | >= 1 | 1 | missing | +0 | missing | missing | missing at 0.3 fF: 2 of 4 runs gave no value: at tt cwire=0.3f, the command of bench loop600 exited with 1: loop: error: band 1: the fitted 8d rises with vctl somewhere in the window; see build/signoff/wireload/loop600/spec/loop600/tt_cwire_0.3f/command.log (signoff sim exit 1) |
| loop600_correction | loop600 | tt | >= 1 | 1 | missing | +0 | missing | missing | missing at 0.3 fF: 2 of 4 runs gave no value: at tt cwire=0.3f, the command of bench loop600 exited with 1: loop: error: band 1: the fitted 8d rises with vctl somewhere in the window; see build/signoff/wireload/loop600/spec/loop600/tt_cwire_0.3f/command.log (signoff sim exit 1) |
| loop600_correction | loop600 | ss | >= 1 | 1 | missing | +0 | missing | missing | missing at 0.3 fF: 2 of 4 runs gave no value: at tt cwire=0.3f, the command of bench loop600 exited with 1: loop: error: band 1: the fitted 8d rises with vctl somewhere in the window; see build/signoff/wireload/loop600/spec/loop600/tt_cwire_0.3f/command.log (signoff sim exit 1) |
| loop600_correction | loop600 | ff | >= 1 | 1 | missing | +0 | missing | missing | missing at 0.3 fF: 2 of 4 runs gave no value: at tt cwire=0.3f, the command of bench loop600 exited with 1: loop: error: band 1: the fitted 8d rises with vctl somewhere in the window; see build/signoff/wireload/loop600/spec/loop600/tt_cwire_0.3f/command.log (signoff sim exit 1) |
| loop600_correction | loop600 | ff_cold | >= 1 | 1 | missing | +0 | missing | missing | missing at 0.3 fF: 2 of 4 runs gave no value: at tt cwire=0.3f, the command of bench loop600 exited with 1: loop: error: band 1: the fitted 8d rises with vctl somewhere in the window; see build/signoff/wireload/loop600/spec/loop600/tt_cwire_0.3f/command.log (signoff sim exit 1) |
| output_frequency_600 | loop600 | tt | 2.395 to 2.405 GHz | 2.3999 | missing | +0.00488 | missing | missing | missing at 0.3 fF: 2 of 4 runs gave no value: at tt cwire=0.3f, the command of bench loop600 exited with 1: loop: error: band 1: the fitted 8d rises with vctl somewhere in the window; see build/signoff/wireload/loop600/spec/loop600/tt_cwire_0.3f/command.log (signoff sim exit 1) |
| output_frequency_600 | loop600 | ss | 2.395 to 2.405 GHz | 2.3998 | missing | +0.00484 | missing | missing | missing at 0.3 fF: 2 of 4 runs gave no value: at tt cwire=0.3f, the command of bench loop600 exited with 1: loop: error: band 1: the fitted 8d rises with vctl somewhere in the window; see build/signoff/wireload/loop600/spec/loop600/tt_cwire_0.3f/command.log (signoff sim exit 1) |
| output_frequency_600 | loop600 | ff | 2.395 to 2.405 GHz | 2.4001 | missing | +0.00491 | missing | missing | missing at 0.3 fF: 2 of 4 runs gave no value: at tt cwire=0.3f, the command of bench loop600 exited with 1: loop: error: band 1: the fitted 8d rises with vctl somewhere in the window; see build/signoff/wireload/loop600/spec/loop600/tt_cwire_0.3f/command.log (signoff sim exit 1) |
| output_frequency_600 | loop600 | ff_cold | 2.395 to 2.405 GHz | 2.4001 | missing | +0.00493 | missing | missing | missing at 0.3 fF: 2 of 4 runs gave no value: at tt cwire=0.3f, the command of bench loop600 exited with 1: loop: error: band 1: the fitted 8d rises with vctl somewhere in the window; see build/signoff/wireload/loop600/spec/loop600/tt_cwire_0.3f/command.log (signoff sim exit 1) |
| locked_600 | loop600 | tt | >= 1 | 1 | missing | +0 | missing | missing | missing at 0.3 fF: 2 of 4 runs gave no value: at tt cwire=0.3f, the command of bench loop600 exited with 1: loop: error: band 1: the fitted 8d rises with vctl somewhere in the window; see build/signoff/wireload/loop600/spec/loop600/tt_cwire_0.3f/command.log (signoff sim exit 1) |
| locked_600 | loop600 | ss | >= 1 | 1 | missing | +0 | missing | missing | missing at 0.3 fF: 2 of 4 runs gave no value: at tt cwire=0.3f, the command of bench loop600 exited with 1: loop: error: band 1: the fitted 8d rises with vctl somewhere in the window; see build/signoff/wireload/loop600/spec/loop600/tt_cwire_0.3f/command.log (signoff sim exit 1) |
| locked_600 | loop600 | ff | >= 1 | 1 | missing | +0 | missing | missing | missing at 0.3 fF: 2 of 4 runs gave no value: at tt cwire=0.3f, the command of bench loop600 exited with 1: loop: error: band 1: the fitted 8d rises with vctl somewhere in the window; see build/signoff/wireload/loop600/spec/loop600/tt_cwire_0.3f/command.log (signoff sim exit 1) |
| locked_600 | loop600 | ff_cold | >= 1 | 1 | missing | +0 | missing | missing | missing at 0.3 fF: 2 of 4 runs gave no value: at tt cwire=0.3f, the command of bench loop600 exited with 1: loop: error: band 1: the fitted 8d rises with vctl somewhere in the window; see build/signoff/wireload/loop600/spec/loop600/tt_cwire_0.3f/command.log (signoff sim exit 1) |
| static_phase_error_600 | loop600 | tt | <= 6 ps | 1.6896 | missing | +4.3104 | missing | missing | missing at 0.3 fF: 2 of 4 runs gave no value: at tt cwire=0.3f, the command of bench loop600 exited with 1: loop: error: band 1: the fitted 8d rises with vctl somewhere in the window; see build/signoff/wireload/loop600/spec/loop600/tt_cwire_0.3f/command.log (signoff sim exit 1) |
| static_phase_error_600 | loop600 | ss | <= 6 ps | 4.2908 | missing | +1.7092 | missing | missing | missing at 0.3 fF: 2 of 4 runs gave no value: at tt cwire=0.3f, the command of bench loop600 exited with 1: loop: error: band 1: the fitted 8d rises with vctl somewhere in the window; see build/signoff/wireload/loop600/spec/loop600/tt_cwire_0.3f/command.log (signoff sim exit 1) |
| static_phase_error_600 | loop600 | ff | <= 6 ps | 2.8453 | missing | +3.1547 | missing | missing | missing at 0.3 fF: 2 of 4 runs gave no value: at tt cwire=0.3f, the command of bench loop600 exited with 1: loop: error: band 1: the fitted 8d rises with vctl somewhere in the window; see build/signoff/wireload/loop600/spec/loop600/tt_cwire_0.3f/command.log (signoff sim exit 1) |
| static_phase_error_600 | loop600 | ff_cold | <= 6 ps | 0.61374 | missing | +5.3863 | missing | missing | missing at 0.3 fF: 2 of 4 runs gave no value: at tt cwire=0.3f, the command of bench loop600 exited with 1: loop: error: band 1: the fitted 8d rises with vctl somewhere in the window; see build/signoff/wireload/loop600/spec/loop600/tt_cwire_0.3f/command.log (signoff sim exit 1) |
| random_jitter | budget | ss | <= 5 ps | missing | missing | missing | missing | missing | missing: bench budget is not built yet |
| random_jitter_stretch (stretch) | budget | ss | <= 4 ps | missing | missing | missing | missing | missing | missing: bench budget is not built yet |
