# Wire loads doubled

Collected 2026-12-22 21:56 by `python -m cieda.wireload --collect --nominal /work/final/build/signoff/cieda --note 'The 0.3 fF folders of line, vwin, mismatch and budget come from python -m cieda.wireload --cores 2 --together 2 on commit 94cdb90 (the same circuits as a5000cc); those of loop and loop600 from python -m cieda.wireload --only loop loop600 spe_mismatch --cores 4 --together 2 on commit a5000cc, and spe_mismatch'"'"'s from python -m cieda.wireload --only spe_mismatch --cores 4 on commit a5000cc. The 0.15 fF figures are those of signoff run on a clean clone of commit a5000cc.'` (commit a5000cc059e8102137426f8fe87f9b4f9f3ef34f) from the run folders below, which an earlier run made; nothing was simulated in this step. That run's own line: Commit a5000cc059e8102137426f8fe87f9b4f9f3ef34f with changes not committed in the working tree; made 2026-12-22 21:55 by `python -m cieda.wireload --only spe_mismatch --nominal /work/full/build/signoff/cieda --cores 4`. The 0.3 fF folders of line, vwin, mismatch and budget come from python -m cieda.wireload --cores 2 --together 2 on commit 94cdb90 (the same circuits as a5000cc); those of loop and loop600 from python -m cieda.wireload --only loop loop600 spe_mismatch --cores 4 --together 2 on commit a5000cc, and spe_mismatch's from python -m cieda.wireload --only spe_mismatch --cores 4 on commit a5000cc. The 0.15 fF figures are those of signoff run on a clean clone of commit a5000cc.
Each row's figure at the corners' cwire = 0.15 fF and at 0.3 fF (`signoff sim ... --at cwire=0.3f`); margin: distance to the limit in the row's unit, positive inside; moved: margin at 0.3 fF less margin at 0.15 fF.

Run folders:

- line (tt, ss, ff, ff_cold): 0.3 fF in build/signoff/wireload/line; 0.15 fF from /work/final/build/signoff/cieda/spec/values.csv (given; its commit is not checked here)
- vwin (tt, ss, ff, ff_cold): 0.3 fF in build/signoff/wireload/vwin; 0.15 fF from /work/final/build/signoff/cieda/spec/values.csv (given; its commit is not checked here)
- mismatch (tt): 0.3 fF in build/signoff/wireload/mismatch; 0.15 fF from /work/final/build/signoff/cieda/spec/values.csv (given; its commit is not checked here)
- spe_mismatch (tt, ss, ff, ff_cold): 0.3 fF in build/signoff/wireload/spe_mismatch; 0.15 fF from /work/final/build/signoff/cieda/spec/values.csv (given; its commit is not checked here)
- loop (tt, ss, ff, ff_cold): 0.3 fF in build/signoff/wireload/loop; 0.15 fF from /work/final/build/signoff/cieda/spec/values.csv (given; its commit is not checked here)
- loop600 (tt, ss, ff, ff_cold): 0.3 fF in build/signoff/wireload/loop600; 0.15 fF from /work/final/build/signoff/cieda/spec/values.csv (given; its commit is not checked here)
- budget (ss): 0.3 fF in build/signoff/wireload/budget; 0.15 fF from /work/final/build/signoff/cieda/spec/values.csv (given; its commit is not checked here)

| row | bench | corner | limit | at 0.15 fF | at 0.3 fF | margin 0.15 fF | margin 0.3 fF | moved | note |
|---|---|---|---|---|---|---|---|---|---|
| range_high_doubled_wire | line | ss | >= 4.8 GHz | 6.2091 | 5.98 | +1.4091 | +1.18 | -0.22912 | met |
| range_low | line | tt | <= 2.4 GHz | 1.0401 | 1.0381 | +1.3599 | +1.3619 | +0.00201 | met |
| range_low | line | ss | <= 2.4 GHz | 0.61401 | 0.61298 | +1.786 | +1.787 | +0.001035 | met |
| range_low | line | ff | <= 2.4 GHz | 1.6163 | 1.6125 | +0.78367 | +0.78751 | +0.00384 | met |
| range_low | line | ff_cold | <= 2.4 GHz | 1.843 | 1.8387 | +0.55697 | +0.56128 | +0.00431 | met |
| range_high | line | tt | >= 4.8 GHz | 10.275 | 9.8684 | +5.4748 | +5.0684 | -0.40644 | met |
| range_high | line | ss | >= 4.8 GHz | 6.2091 | 5.98 | +1.4091 | +1.18 | -0.22912 | met |
| range_high | line | ff | >= 4.8 GHz | 13.763 | 13.162 | +8.9628 | +8.3616 | -0.6012 | met |
| range_high | line | ff_cold | >= 4.8 GHz | 16.82 | 16.11 | +12.02 | +11.31 | -0.7102 | met |
| band_overlap | line | tt | >= 10 % | 52.274 | 54.868 | +42.274 | +44.868 | +2.5935 | met |
| band_overlap | line | ss | >= 10 % | 41.702 | 44.588 | +31.702 | +34.588 | +2.8861 | met |
| band_overlap | line | ff | >= 10 % | 57.051 | 59.835 | +47.051 | +49.835 | +2.7841 | met |
| band_overlap | line | ff_cold | >= 10 % | 61.363 | 63.596 | +51.363 | +53.596 | +2.2334 | met |
| accept_margin_low | vwin | tt | >= 20 mV | 65.761 | 65.933 | +45.761 | +45.933 | +0.1718 | met |
| accept_margin_low | vwin | ss | >= 20 mV | 67.695 | 67.809 | +47.695 | +47.809 | +0.1142 | met |
| accept_margin_low | vwin | ff | >= 20 mV | 87.65 | 87.742 | +67.65 | +67.742 | +0.0915 | met |
| accept_margin_low | vwin | ff_cold | >= 20 mV | 70.581 | 70.695 | +50.581 | +50.695 | +0.1147 | met |
| accept_margin_high | vwin | tt | >= 20 mV | 25.402 | 25.382 | +5.4018 | +5.3819 | -0.0199 | met |
| accept_margin_high | vwin | ss | >= 20 mV | 25.063 | 25.034 | +5.0629 | +5.0338 | -0.0291 | met |
| accept_margin_high | vwin | ff | >= 20 mV | 30.845 | 30.827 | +10.845 | +10.827 | -0.0188 | met |
| accept_margin_high | vwin | ff_cold | >= 20 mV | 26.904 | 26.892 | +6.9042 | +6.8918 | -0.0124 | met |
| djpp_mismatch | mismatch | tt | <= 10 ps | 7.3453 | 7.3015 | +2.6547 | +2.6985 | +0.04383 | met |
| duty_mismatch | mismatch | tt | 45 to 55 % | 50.488 | 50.484 | +4.5123 | +4.516 | +0.0037 | met |
| tap_spacing_allocation | mismatch | tt | <= 1.5 ps | 1.2341 | 1.2286 | +0.26595 | +0.27145 | +0.0055 | met |
| tap_spacing | mismatch | tt | <= 4 ps | 1.2341 | 1.2286 | +2.766 | +2.7714 | +0.0055 | met |
| static_phase_error_mismatch_600 | spe_mismatch | tt | <= 6 ps | 22.673 | 999 | -16.673 | -993 | -976.33 | FAILS at 0.3 fF and at 0.15 fF |
| static_phase_error_mismatch_600 | spe_mismatch | ss | <= 6 ps | 18.756 | 999 | -12.756 | -993 | -980.24 | FAILS at 0.3 fF and at 0.15 fF |
| static_phase_error_mismatch | spe_mismatch | tt | <= 6 ps | 25.276 | 999 | -19.276 | -993 | -973.72 | FAILS at 0.3 fF and at 0.15 fF |
| static_phase_error_mismatch | spe_mismatch | ss | <= 6 ps | 22.199 | 999 | -16.199 | -993 | -976.8 | FAILS at 0.3 fF and at 0.15 fF |
| static_phase_error_mismatch | spe_mismatch | ff | <= 6 ps | 8.9992 | 15.603 | -2.9992 | -9.6027 | -6.6035 | FAILS at 0.3 fF and at 0.15 fF |
| static_phase_error_mismatch | spe_mismatch | ff_cold | <= 6 ps | 13.619 | 23.335 | -7.6194 | -17.335 | -9.7155 | FAILS at 0.3 fF and at 0.15 fF |
| loop_settled | loop | tt | >= 1 | 1 | 1 | +0 | +0 | +0 | met |
| loop_settled | loop | ss | >= 1 | 1 | 1 | +0 | +0 | +0 | met |
| loop_settled | loop | ff | >= 1 | 1 | 1 | +0 | +0 | +0 | met |
| loop_settled | loop | ff_cold | >= 1 | 1 | 1 | +0 | +0 | +0 | met |
| loop_correction | loop | tt | >= 1 | 1 | 1 | +0 | +0 | +0 | met |
| loop_correction | loop | ss | >= 1 | 1 | 1 | +0 | +0 | +0 | met |
| loop_correction | loop | ff | >= 1 | 1 | 1 | +0 | +0 | +0 | met |
| loop_correction | loop | ff_cold | >= 1 | 1 | 1 | +0 | +0 | +0 | met |
| loop_start | loop | tt | <= 1 ps | 1.0301 | 0.44834 | -0.03007 | +0.55166 | +0.58173 | fails at 0.15 fF only |
| loop_start | loop | ss | <= 1 ps | 0.46633 | 0.33548 | +0.53367 | +0.66452 | +0.13085 | met |
| loop_start | loop | ff | <= 1 ps | 0.37573 | 0.24583 | +0.62427 | +0.75417 | +0.1299 | met |
| loop_start | loop | ff_cold | <= 1 ps | 0.066706 | 0.027319 | +0.93329 | +0.97268 | +0.039387 | met |
| loop_lock_pairs | loop | tt | >= 3 | 1 | 4 | -2 | +1 | +3 | fails at 0.15 fF only |
| loop_lock_pairs | loop | ss | >= 3 | 4 | 4 | +1 | +1 | +0 | met |
| loop_lock_pairs | loop | ff | >= 3 | 4 | 4 | +1 | +1 | +0 | met |
| loop_lock_pairs | loop | ff_cold | >= 3 | 4 | 4 | +1 | +1 | +0 | met |
| power_allocation | loop | tt | <= 1.5 mW | 0.56271 | 0.58009 | +0.93729 | +0.91991 | -0.017377 | met |
| quadrature_order | loop | tt | 78 to 130 ps | 104.43 | 104.49 | +25.573 | +25.509 | -0.064 | met |
| quadrature_order | loop | ss | 78 to 130 ps | 104.47 | 104.58 | +25.533 | +25.419 | -0.114 | met |
| quadrature_order | loop | ff | 78 to 130 ps | 104.62 | 104.67 | +25.375 | +25.326 | -0.049 | met |
| quadrature_order | loop | ff_cold | 78 to 130 ps | 104.83 | 104.85 | +25.168 | +25.152 | -0.016 | met |
| locked | loop | tt | >= 1 | 1 | 1 | +0 | +0 | +0 | met |
| locked | loop | ss | >= 1 | 1 | 1 | +0 | +0 | +0 | met |
| locked | loop | ff | >= 1 | 1 | 1 | +0 | +0 | +0 | met |
| locked | loop | ff_cold | >= 1 | 1 | 1 | +0 | +0 | +0 | met |
| locked_typical | loop | tt | >= 1 | 1 | 1 | +0 | +0 | +0 | met |
| output_frequency | loop | tt | 4.79 to 4.81 GHz | 4.8 | 4.8001 | +0.00999 | +0.00994 | -5e-05 | met |
| output_frequency | loop | ss | 4.79 to 4.81 GHz | 4.8 | 4.8 | +0.00995 | +0.00995 | +0 | met |
| output_frequency | loop | ff | 4.79 to 4.81 GHz | 4.8 | 4.8 | +0.00997 | +0.00997 | +0 | met |
| output_frequency | loop | ff_cold | 4.79 to 4.81 GHz | 4.8001 | 4.8001 | +0.0099 | +0.00993 | +3e-05 | met |
| static_phase_error | loop | tt | <= 6 ps | 1.3811 | 0.99761 | +4.6189 | +5.0024 | +0.38349 | met |
| static_phase_error | loop | ss | <= 6 ps | 2.4093 | 1.5125 | +3.5907 | +4.4875 | +0.89679 | met |
| static_phase_error | loop | ff | <= 6 ps | 0.42073 | 0.10962 | +5.5793 | +5.8904 | +0.31111 | met |
| static_phase_error | loop | ff_cold | <= 6 ps | 1.1304 | 1.5239 | +4.8696 | +4.4761 | -0.39347 | met |
| period_jitter_dj | loop | tt | <= 10 ps | 2.7897 | 2.015 | +7.2103 | +7.985 | +0.7747 | met |
| period_jitter_dj | loop | ss | <= 10 ps | 3.995 | 3.1592 | +6.005 | +6.8408 | +0.83579 | met |
| period_jitter_dj | loop | ff | <= 10 ps | 0.93733 | 0.52002 | +9.0627 | +9.48 | +0.41731 | met |
| period_jitter_dj | loop | ff_cold | <= 10 ps | 2.061 | 2.2889 | +7.939 | +7.7111 | -0.22795 | met |
| duty_cycle | loop | tt | 45 to 55 % | 49.879 | 49.717 | +4.879 | +4.7169 | -0.1621 | met |
| duty_cycle | loop | ss | 45 to 55 % | 49.354 | 49.013 | +4.3541 | +4.013 | -0.3411 | met |
| duty_cycle | loop | ff | 45 to 55 % | 50.114 | 50.007 | +4.8861 | +4.9929 | +0.1068 | met |
| duty_cycle | loop | ff_cold | 45 to 55 % | 50.325 | 50.235 | +4.6751 | +4.7653 | +0.0902 | met |
| model_agreement | loop | tt | <= 20 % | 9.8605 | 7.7986 | +10.139 | +12.201 | +2.0619 | met |
| model_agreement | loop | ss | <= 20 % | 6.8476 | 2.5285 | +13.152 | +17.472 | +4.3191 | met |
| model_agreement | loop | ff | <= 20 % | 12.539 | 8.4836 | +7.4609 | +11.516 | +4.0555 | met |
| model_agreement | loop | ff_cold | <= 20 % | 9.962 | 12.432 | +10.038 | +7.5676 | -2.4704 | met |
| power | loop | tt | <= 13 mW | 0.56271 | 0.58009 | +12.437 | +12.42 | -0.017377 | met |
| power_stretch (stretch) | loop | tt | <= 7 mW | 0.56271 | 0.58009 | +6.4373 | +6.4199 | -0.017377 | met (stretch) |
| loop600_start | loop600 | tt | <= 1 ps | 0.84918 | 0.33131 | +0.15082 | +0.66869 | +0.51788 | met |
| loop600_start | loop600 | ss | <= 1 ps | 0.043546 | 0.32626 | +0.95645 | +0.67374 | -0.28271 | met |
| loop600_start | loop600 | ff | <= 1 ps | 0.4944 | 0.44706 | +0.5056 | +0.55294 | +0.047339 | met |
| loop600_start | loop600 | ff_cold | <= 1 ps | 0.69481 | 0.39202 | +0.30519 | +0.60798 | +0.30279 | met |
| loop600_lock_pairs | loop600 | tt | >= 3 | 4 | 4 | +1 | +1 | +0 | met |
| loop600_lock_pairs | loop600 | ss | >= 3 | 4 | 4 | +1 | +1 | +0 | met |
| loop600_lock_pairs | loop600 | ff | >= 3 | 4 | 4 | +1 | +1 | +0 | met |
| loop600_lock_pairs | loop600 | ff_cold | >= 3 | 4 | 4 | +1 | +1 | +0 | met |
| loop600_settled | loop600 | tt | >= 1 | 1 | 1 | +0 | +0 | +0 | met |
| loop600_settled | loop600 | ss | >= 1 | 1 | 1 | +0 | +0 | +0 | met |
| loop600_settled | loop600 | ff | >= 1 | 1 | 1 | +0 | +0 | +0 | met |
| loop600_settled | loop600 | ff_cold | >= 1 | 1 | 1 | +0 | +0 | +0 | met |
| loop600_correction | loop600 | tt | >= 1 | 1 | 1 | +0 | +0 | +0 | met |
| loop600_correction | loop600 | ss | >= 1 | 1 | 1 | +0 | +0 | +0 | met |
| loop600_correction | loop600 | ff | >= 1 | 1 | 1 | +0 | +0 | +0 | met |
| loop600_correction | loop600 | ff_cold | >= 1 | 1 | 1 | +0 | +0 | +0 | met |
| output_frequency_600 | loop600 | tt | 2.395 to 2.405 GHz | 2.4 | 2.4 | +0.00497 | +0.00498 | +1e-05 | met |
| output_frequency_600 | loop600 | ss | 2.395 to 2.405 GHz | 2.4 | 2.4 | +0.00498 | +0.00499 | +1e-05 | met |
| output_frequency_600 | loop600 | ff | 2.395 to 2.405 GHz | 2.4 | 2.4 | +0.00497 | +0.00497 | +0 | met |
| output_frequency_600 | loop600 | ff_cold | 2.395 to 2.405 GHz | 2.4 | 2.4 | +0.00497 | +0.00497 | +0 | met |
| locked_600 | loop600 | tt | >= 1 | 1 | 1 | +0 | +0 | +0 | met |
| locked_600 | loop600 | ss | >= 1 | 1 | 1 | +0 | +0 | +0 | met |
| locked_600 | loop600 | ff | >= 1 | 1 | 1 | +0 | +0 | +0 | met |
| locked_600 | loop600 | ff_cold | >= 1 | 1 | 1 | +0 | +0 | +0 | met |
| static_phase_error_600 | loop600 | tt | <= 6 ps | 0.062267 | 0.33025 | +5.9377 | +5.6698 | -0.26798 | met |
| static_phase_error_600 | loop600 | ss | <= 6 ps | 0.51159 | 0.28088 | +5.4884 | +5.7191 | +0.23071 | met |
| static_phase_error_600 | loop600 | ff | <= 6 ps | 1.1866 | 1.0574 | +4.8134 | +4.9426 | +0.12924 | met |
| static_phase_error_600 | loop600 | ff_cold | <= 6 ps | 0.43598 | 0.76616 | +5.564 | +5.2338 | -0.33018 | met |
| random_jitter | budget | ss | <= 5 ps | 0.38822 | 0.38782 | +4.6118 | +4.6122 | +0.000393 | met |
| random_jitter_stretch (stretch) | budget | ss | <= 4 ps | 0.38822 | 0.38782 | +3.6118 | +3.6122 | +0.000393 | met (stretch) |
