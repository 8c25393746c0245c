# Crossings of the specification's ranges

Commit 91ee2af768598c9d2edb09d17e9c0301349bec3d with changes not committed in the working tree; made 2026-12-21 14:49 by `python -m cieda.crossings --collect`.

The specification: 0.7 V +/- 5 %, -40 to 125 C, ideal R and C with a 20 % spread. Its corners pair these one way; the crossings pair them the other ways the ranges allow. Each run is one `signoff sim` outside CI (command, exit status and seconds of core in the run's log beside its folder). Rows: each [[spec]] row of the bench (signoff/cieda.toml and signoff/cieda.limits.toml) from the run's spec/values.csv; a row stated at tt only is judged here for information. Checks: the bench's own stated expectations, from its printed figures (the detectors and outpath benches have no row), and the design review R23's G <= 0.26.

- X1, slow and cold: `ss temp=-40`
- X2, fast and hot at low supply: `ff vdd=0.665`
- X3, passives against transistors: `ss res_scale=0.8 cap_scale=0.8`; `ff res_scale=1.2 cap_scale=1.2`; `ff_cold res_scale=1.2 cap_scale=1.2`

## Loop gain G and lock time

| crossing | point | model g_max | model lock_cycles | model bw_ratio | loop loop_gain | R23 |
|---|---|---|---|---|---|---|
| X1 | ss temp=-40 | 0.20099 | 354.2 | 0.035711 | 0.13373 | G <= 0.26 |
| X2 | ff vdd=0.665 | 0.18006 | 607.4 | 0.031596 | (not run here) | G <= 0.26 |
| X3 | ss res_scale=0.8 cap_scale=0.8 | 0.17203 | 367.4 | 0.030046 | (not run here) | G <= 0.26 |
| X3 | ff res_scale=1.2 cap_scale=1.2 | 0.18123 | 527.4 | 0.031823 | (not run here) | G <= 0.26 |
| X3 | ff_cold res_scale=1.2 cap_scale=1.2 | 0.22583 | 715.4 | 0.040739 | (not run here) | G <= 0.26 |

## Runs

| crossing | point | bench | run folder | exit | core (s) | wall (s) | finished | problem |
|---|---|---|---|---|---|---|---|---|
| X1 | ss temp=-40 | loop | build/signoff/xing_x1_loop | 0 | 626 | 760 | 2026-12-21 14:44 |  |
| X1 | ss temp=-40 | line | build/signoff/xing_x1_line | 0 | 206 | 207 | 2026-12-21 13:42 |  |
| X1 | ss temp=-40 | pump | build/signoff/xing_x1_pump | 0 | 124 | 126 | 2026-12-21 13:56 |  |
| X1 | ss temp=-40 | detectors | build/signoff/xing_x1_detectors | 0 | 129 | 133 | 2026-12-21 13:59 |  |
| X1 | ss temp=-40 | outpath | build/signoff/xing_x1_outpath | 0 | 203 | 203 | 2026-12-21 14:04 |  |
| X1 | ss temp=-40 | model | build/signoff/xing_x1_model | 0 | 462 | 426 | 2026-12-21 13:34 |  |
| X2 | ff vdd=0.665 | line | build/signoff/xing_x2_line | 0 | 158 | 162 | 2026-12-21 13:45 |  |
| X2 | ff vdd=0.665 | pump | build/signoff/xing_x2_pump | 0 | 52 | 53 | 2026-12-21 13:56 |  |
| X2 | ff vdd=0.665 | detectors | build/signoff/xing_x2_detectors | 0 | 149 | 153 | 2026-12-21 14:00 |  |
| X2 | ff vdd=0.665 | outpath | build/signoff/xing_x2_outpath | 0 | 209 | 213 | 2026-12-21 14:05 |  |
| X2 | ff vdd=0.665 | model | build/signoff/xing_x2_model | 0 | 488 | 377 | 2026-12-21 13:40 |  |
| X3 | ss res_scale=0.8 cap_scale=0.8 | line | build/signoff/xing_x3ss_line | 0 | 183 | 186 | 2026-12-21 13:48 |  |
| X3 | ss res_scale=0.8 cap_scale=0.8 | pump | build/signoff/xing_x3ss_pump | 0 | 60 | 64 | 2026-12-21 13:57 |  |
| X3 | ss res_scale=0.8 cap_scale=0.8 | detectors | build/signoff/xing_x3ss_detectors | 0 | 141 | 143 | 2026-12-21 14:01 |  |
| X3 | ss res_scale=0.8 cap_scale=0.8 | outpath | build/signoff/xing_x3ss_outpath | 0 | 196 | 198 | 2026-12-21 14:05 |  |
| X3 | ss res_scale=0.8 cap_scale=0.8 | model | build/signoff/xing_x3ss_model | 0 | 321 | 242 | 2026-12-21 13:44 |  |
| X3 | ff res_scale=1.2 cap_scale=1.2 | line | build/signoff/xing_x3ff_line | 0 | 158 | 162 | 2026-12-21 13:50 |  |
| X3 | ff res_scale=1.2 cap_scale=1.2 | pump | build/signoff/xing_x3ff_pump | 0 | 55 | 57 | 2026-12-21 13:57 |  |
| X3 | ff res_scale=1.2 cap_scale=1.2 | detectors | build/signoff/xing_x3ff_detectors | 0 | 143 | 143 | 2026-12-21 14:01 |  |
| X3 | ff res_scale=1.2 cap_scale=1.2 | outpath | build/signoff/xing_x3ff_outpath | 0 | 237 | 242 | 2026-12-21 14:08 |  |
| X3 | ff res_scale=1.2 cap_scale=1.2 | model | build/signoff/xing_x3ff_model | 0 | 344 | 243 | 2026-12-21 13:48 |  |
| X3 | ff_cold res_scale=1.2 cap_scale=1.2 | line | build/signoff/xing_x3ffcold_line | 0 | 184 | 186 | 2026-12-21 13:53 |  |
| X3 | ff_cold res_scale=1.2 cap_scale=1.2 | pump | build/signoff/xing_x3ffcold_pump | 0 | 110 | 113 | 2026-12-21 13:58 |  |
| X3 | ff_cold res_scale=1.2 cap_scale=1.2 | detectors | build/signoff/xing_x3ffcold_detectors | 0 | 137 | 138 | 2026-12-21 14:02 |  |
| X3 | ff_cold res_scale=1.2 cap_scale=1.2 | outpath | build/signoff/xing_x3ffcold_outpath | 0 | 218 | 221 | 2026-12-21 14:09 |  |
| X3 | ff_cold res_scale=1.2 cap_scale=1.2 | model | build/signoff/xing_x3ffcold_model | 0 | 621 | 474 | 2026-12-21 13:56 |  |

## X1: slow and cold

| point | bench | row or check | limit | figure | status | note |
|---|---|---|---|---|---|---|
| ss temp=-40 | loop | loop_settled | >= 1 | 1 | met |  |
| ss temp=-40 | loop | loop_correction | >= 1 | 1 | met |  |
| ss temp=-40 | loop | quadrature_order | 78 to 130 ps | 105.14 | met |  |
| ss temp=-40 | loop | locked | >= 1 | 1 | met |  |
| ss temp=-40 | loop | locked_typical | >= 1 | 1 | met | stated at tt only |
| ss temp=-40 | loop | output_frequency | 4.79 to 4.81 GHz | 4.7998 | met |  |
| ss temp=-40 | loop | static_phase_error | <= 6 ps | 0.80612 | met |  |
| ss temp=-40 | loop | period_jitter_dj | <= 10 ps | 5.3042 | met |  |
| ss temp=-40 | loop | duty_cycle | 45 to 55 % | 50.103 | met |  |
| ss temp=-40 | loop | model_agreement | <= 20 % | 13.368 | met |  |
| ss temp=-40 | loop | power | <= 13 mW | 0.16214 | met | stated at tt only |
| ss temp=-40 | loop | power_stretch (stretch) | <= 7 mW | 0.16214 | met | stated at tt only |
| ss temp=-40 | loop | loop_gain | <= 0.26 | 0.13373 | met | the design review R23: G <= 0.26 |
| ss temp=-40 | line | range_low | <= 2.4 GHz | 0.74994 | met |  |
| ss temp=-40 | line | range_high | >= 4.8 GHz | 6.2421 | met |  |
| ss temp=-40 | line | band_overlap | >= 10 % | 64.579 | met |  |
| ss temp=-40 | pump | accept_margin_low | >= 20 mV | 43.401 | met |  |
| ss temp=-40 | pump | accept_margin_high | >= 20 mV | 21.589 | met |  |
| ss temp=-40 | detectors | pfd_first_pair_ok | = 1 | 1 | met | detectors bench: 1 expected |
| ss temp=-40 | detectors | pfd_sign_600_ok | = 1 | 1 | met | detectors bench: 1 expected |
| ss temp=-40 | detectors | pfd_overlap_ps | <= 40 | 25.238 | met | detectors bench: limit 40 ps at ss |
| ss temp=-40 | detectors | cdet_early_08 | = 1 | 1 | met | detectors bench: 1 expected |
| ss temp=-40 | detectors | cdet_early_12 | = 0 | 0 | met | detectors bench: 0 expected |
| ss temp=-40 | detectors | cdet_win_ok_lock | = 1 | 1 | met | detectors bench: 1 expected |
| ss temp=-40 | detectors | cdet_win_ok_late12 | = 1 | 1 | met | detectors bench: 1 expected |
| ss temp=-40 | detectors | cdet_win_ok_late6 | = 0 | 0 | met | detectors bench: 0 expected |
| ss temp=-40 | detectors | cdet_win_ok_early12 | = 1 | 1 | met | detectors bench: 1 expected |
| ss temp=-40 | detectors | cdet_win_ok_early6 | = 0 | 0 | met | detectors bench: 0 expected |
| ss temp=-40 | detectors | cdet_win_ok_harm | = 0 | 0 | met | detectors bench: 0 expected |
| ss temp=-40 | detectors | cdet_dnc_count_08 | = 2 | 2 | met | detectors bench: 2 expected |
| ss temp=-40 | detectors | cdet_dnc_blocked | = 1 | 1 | met | detectors bench: 1 expected |
| ss temp=-40 | detectors | cdet_early_08_600 | = 1 | 1 | met | detectors bench: 1 expected |
| ss temp=-40 | detectors | cdet_early_12_600 | = 0 | 0 | met | detectors bench: 0 expected |
| ss temp=-40 | detectors | cdet_win_ok_lock_600 | = 1 | 1 | met | detectors bench: 1 expected |
| ss temp=-40 | detectors | cdet_win_ok_harm_600 | = 0 | 0 | met | detectors bench: 0 expected |
| ss temp=-40 | detectors | cdet_dnc_count_08_600 | = 2 | 2 | met | detectors bench: 2 expected |
| ss temp=-40 | detectors | cdet_dnc_blocked_600 | = 1 | 1 | met | detectors bench: 1 expected |
| ss temp=-40 | detectors | refdet_ok_running | = 1 | 1 | met | detectors bench: 1 expected |
| ss temp=-40 | detectors | refdet_fall_ns | >= 3.3 | 10.296 | met | detectors bench: at least 3.3 ns wanted at the fastest corner |
| ss temp=-40 | outpath | arm_hold_ok | = 1 | 1 | met | outpath bench: 1 expected |
| ss temp=-40 | outpath | first_toggle_ok | = 1 | 1 | met | outpath bench: 1 expected |
| ss temp=-40 | outpath | div4_start_ok | = 1 | 1 | met | outpath bench: 1 expected |
| ss temp=-40 | outpath | div4_mhz | 299.7 to 300.3 | 300 | met | outpath bench: 300 expected (within 0.1 %) |
| ss temp=-40 | outpath | div4_mhz_600 | 149.85 to 150.15 | 150 | met | outpath bench: 150 expected (within 0.1 %) |
| ss temp=-40 | outpath | quad_lag_ps | 78 to 130 | 104.68 | met | the loop's row quadrature_order, on ideal taps |
| ss temp=-40 | outpath | duty_pct | 45 to 55 | 49.926 | met | the loop's row duty_cycle, on ideal taps |
| ss temp=-40 | outpath | djpp_ps | <= 10 | 0.22507 | met | the loop's row period_jitter_dj, on ideal taps |
| ss temp=-40 | model | lock_time | <= 1000 cycles | 354.2 | met |  |
| ss temp=-40 | model | loop_bandwidth | <= 0.05 | 0.035711 | met |  |
| ss temp=-40 | model | g_max | <= 0.26 | 0.20099 | met | the design review R23: G <= 0.26 |

## X2: fast and hot at low supply

| point | bench | row or check | limit | figure | status | note |
|---|---|---|---|---|---|---|
| ff vdd=0.665 | line | range_low | <= 2.4 GHz | 1.5772 | met |  |
| ff vdd=0.665 | line | range_high | >= 4.8 GHz | 9.9544 | met |  |
| ff vdd=0.665 | line | band_overlap | >= 10 % | 70.698 | met |  |
| ff vdd=0.665 | pump | accept_margin_low | >= 20 mV | 73.687 | met |  |
| ff vdd=0.665 | pump | accept_margin_high | >= 20 mV | 27.129 | met |  |
| ff vdd=0.665 | detectors | pfd_first_pair_ok | = 1 | 1 | met | detectors bench: 1 expected |
| ff vdd=0.665 | detectors | pfd_sign_600_ok | = 1 | 1 | met | detectors bench: 1 expected |
| ff vdd=0.665 | detectors | pfd_overlap_ps | <= 40 | 22.559 | met | detectors bench: limit 40 ps at ss |
| ff vdd=0.665 | detectors | cdet_early_08 | = 1 | 1 | met | detectors bench: 1 expected |
| ff vdd=0.665 | detectors | cdet_early_12 | = 0 | 0 | met | detectors bench: 0 expected |
| ff vdd=0.665 | detectors | cdet_win_ok_lock | = 1 | 1 | met | detectors bench: 1 expected |
| ff vdd=0.665 | detectors | cdet_win_ok_late12 | = 1 | 1 | met | detectors bench: 1 expected |
| ff vdd=0.665 | detectors | cdet_win_ok_late6 | = 0 | 0 | met | detectors bench: 0 expected |
| ff vdd=0.665 | detectors | cdet_win_ok_early12 | = 1 | 1 | met | detectors bench: 1 expected |
| ff vdd=0.665 | detectors | cdet_win_ok_early6 | = 0 | 0 | met | detectors bench: 0 expected |
| ff vdd=0.665 | detectors | cdet_win_ok_harm | = 0 | 0 | met | detectors bench: 0 expected |
| ff vdd=0.665 | detectors | cdet_dnc_count_08 | = 2 | 2 | met | detectors bench: 2 expected |
| ff vdd=0.665 | detectors | cdet_dnc_blocked | = 1 | 1 | met | detectors bench: 1 expected |
| ff vdd=0.665 | detectors | cdet_early_08_600 | = 1 | 1 | met | detectors bench: 1 expected |
| ff vdd=0.665 | detectors | cdet_early_12_600 | = 0 | 0 | met | detectors bench: 0 expected |
| ff vdd=0.665 | detectors | cdet_win_ok_lock_600 | = 1 | 1 | met | detectors bench: 1 expected |
| ff vdd=0.665 | detectors | cdet_win_ok_harm_600 | = 0 | 0 | met | detectors bench: 0 expected |
| ff vdd=0.665 | detectors | cdet_dnc_count_08_600 | = 2 | 2 | met | detectors bench: 2 expected |
| ff vdd=0.665 | detectors | cdet_dnc_blocked_600 | = 1 | 1 | met | detectors bench: 1 expected |
| ff vdd=0.665 | detectors | refdet_ok_running | = 1 | 1 | met | detectors bench: 1 expected |
| ff vdd=0.665 | detectors | refdet_fall_ns | >= 3.3 | 4.9138 | met | detectors bench: at least 3.3 ns wanted at the fastest corner |
| ff vdd=0.665 | outpath | arm_hold_ok | = 1 | 1 | met | outpath bench: 1 expected |
| ff vdd=0.665 | outpath | first_toggle_ok | = 1 | 1 | met | outpath bench: 1 expected |
| ff vdd=0.665 | outpath | div4_start_ok | = 1 | 1 | met | outpath bench: 1 expected |
| ff vdd=0.665 | outpath | div4_mhz | 299.7 to 300.3 | 300 | met | outpath bench: 300 expected (within 0.1 %) |
| ff vdd=0.665 | outpath | div4_mhz_600 | 149.85 to 150.15 | 150 | met | outpath bench: 150 expected (within 0.1 %) |
| ff vdd=0.665 | outpath | quad_lag_ps | 78 to 130 | 104.72 | met | the loop's row quadrature_order, on ideal taps |
| ff vdd=0.665 | outpath | duty_pct | 45 to 55 | 50.011 | met | the loop's row duty_cycle, on ideal taps |
| ff vdd=0.665 | outpath | djpp_ps | <= 10 | 0.20918 | met | the loop's row period_jitter_dj, on ideal taps |
| ff vdd=0.665 | model | lock_time | <= 1000 cycles | 607.4 | met |  |
| ff vdd=0.665 | model | loop_bandwidth | <= 0.05 | 0.031596 | met |  |
| ff vdd=0.665 | model | g_max | <= 0.26 | 0.18006 | met | the design review R23: G <= 0.26 |

## X3: passives against transistors

| point | bench | row or check | limit | figure | status | note |
|---|---|---|---|---|---|---|
| ss res_scale=0.8 cap_scale=0.8 | line | range_low | <= 2.4 GHz | 0.99061 | met |  |
| ss res_scale=0.8 cap_scale=0.8 | line | range_high | >= 4.8 GHz | 6.5288 | met |  |
| ss res_scale=0.8 cap_scale=0.8 | line | band_overlap | >= 10 % | 67.852 | met |  |
| ss res_scale=0.8 cap_scale=0.8 | pump | accept_margin_low | >= 20 mV | 63.956 | met |  |
| ss res_scale=0.8 cap_scale=0.8 | pump | accept_margin_high | >= 20 mV | 24.173 | met |  |
| ss res_scale=0.8 cap_scale=0.8 | detectors | pfd_first_pair_ok | = 1 | 1 | met | detectors bench: 1 expected |
| ss res_scale=0.8 cap_scale=0.8 | detectors | pfd_sign_600_ok | = 1 | 1 | met | detectors bench: 1 expected |
| ss res_scale=0.8 cap_scale=0.8 | detectors | pfd_overlap_ps | <= 40 | 29.469 | met | detectors bench: limit 40 ps at ss |
| ss res_scale=0.8 cap_scale=0.8 | detectors | cdet_early_08 | = 1 | 1 | met | detectors bench: 1 expected |
| ss res_scale=0.8 cap_scale=0.8 | detectors | cdet_early_12 | = 0 | 0 | met | detectors bench: 0 expected |
| ss res_scale=0.8 cap_scale=0.8 | detectors | cdet_win_ok_lock | = 1 | 1 | met | detectors bench: 1 expected |
| ss res_scale=0.8 cap_scale=0.8 | detectors | cdet_win_ok_late12 | = 1 | 1 | met | detectors bench: 1 expected |
| ss res_scale=0.8 cap_scale=0.8 | detectors | cdet_win_ok_late6 | = 0 | 0 | met | detectors bench: 0 expected |
| ss res_scale=0.8 cap_scale=0.8 | detectors | cdet_win_ok_early12 | = 1 | 1 | met | detectors bench: 1 expected |
| ss res_scale=0.8 cap_scale=0.8 | detectors | cdet_win_ok_early6 | = 0 | 0 | met | detectors bench: 0 expected |
| ss res_scale=0.8 cap_scale=0.8 | detectors | cdet_win_ok_harm | = 0 | 0 | met | detectors bench: 0 expected |
| ss res_scale=0.8 cap_scale=0.8 | detectors | cdet_dnc_count_08 | = 2 | 2 | met | detectors bench: 2 expected |
| ss res_scale=0.8 cap_scale=0.8 | detectors | cdet_dnc_blocked | = 1 | 1 | met | detectors bench: 1 expected |
| ss res_scale=0.8 cap_scale=0.8 | detectors | cdet_early_08_600 | = 1 | 1 | met | detectors bench: 1 expected |
| ss res_scale=0.8 cap_scale=0.8 | detectors | cdet_early_12_600 | = 0 | 0 | met | detectors bench: 0 expected |
| ss res_scale=0.8 cap_scale=0.8 | detectors | cdet_win_ok_lock_600 | = 1 | 1 | met | detectors bench: 1 expected |
| ss res_scale=0.8 cap_scale=0.8 | detectors | cdet_win_ok_harm_600 | = 0 | 0 | met | detectors bench: 0 expected |
| ss res_scale=0.8 cap_scale=0.8 | detectors | cdet_dnc_count_08_600 | = 2 | 2 | met | detectors bench: 2 expected |
| ss res_scale=0.8 cap_scale=0.8 | detectors | cdet_dnc_blocked_600 | = 1 | 1 | met | detectors bench: 1 expected |
| ss res_scale=0.8 cap_scale=0.8 | detectors | refdet_ok_running | = 1 | 1 | met | detectors bench: 1 expected |
| ss res_scale=0.8 cap_scale=0.8 | detectors | refdet_fall_ns | >= 3.3 | 8.1504 | met | detectors bench: at least 3.3 ns wanted at the fastest corner |
| ss res_scale=0.8 cap_scale=0.8 | outpath | arm_hold_ok | = 1 | 1 | met | outpath bench: 1 expected |
| ss res_scale=0.8 cap_scale=0.8 | outpath | first_toggle_ok | = 1 | 1 | met | outpath bench: 1 expected |
| ss res_scale=0.8 cap_scale=0.8 | outpath | div4_start_ok | = 1 | 1 | met | outpath bench: 1 expected |
| ss res_scale=0.8 cap_scale=0.8 | outpath | div4_mhz | 299.7 to 300.3 | 300 | met | outpath bench: 300 expected (within 0.1 %) |
| ss res_scale=0.8 cap_scale=0.8 | outpath | div4_mhz_600 | 149.85 to 150.15 | 150 | met | outpath bench: 150 expected (within 0.1 %) |
| ss res_scale=0.8 cap_scale=0.8 | outpath | quad_lag_ps | 78 to 130 | 104.76 | met | the loop's row quadrature_order, on ideal taps |
| ss res_scale=0.8 cap_scale=0.8 | outpath | duty_pct | 45 to 55 | 49.465 | met | the loop's row duty_cycle, on ideal taps |
| ss res_scale=0.8 cap_scale=0.8 | outpath | djpp_ps | <= 10 | 0.28399 | met | the loop's row period_jitter_dj, on ideal taps |
| ss res_scale=0.8 cap_scale=0.8 | model | lock_time | <= 1000 cycles | 367.4 | met |  |
| ss res_scale=0.8 cap_scale=0.8 | model | loop_bandwidth | <= 0.05 | 0.030046 | met |  |
| ss res_scale=0.8 cap_scale=0.8 | model | g_max | <= 0.26 | 0.17203 | met | the design review R23: G <= 0.26 |
| ff res_scale=1.2 cap_scale=1.2 | line | range_low | <= 2.4 GHz | 1.2323 | met |  |
| ff res_scale=1.2 cap_scale=1.2 | line | range_high | >= 4.8 GHz | 9.2691 | met |  |
| ff res_scale=1.2 cap_scale=1.2 | line | band_overlap | >= 10 % | 65.246 | met |  |
| ff res_scale=1.2 cap_scale=1.2 | pump | accept_margin_low | >= 20 mV | 92.533 | met |  |
| ff res_scale=1.2 cap_scale=1.2 | pump | accept_margin_high | >= 20 mV | 31.701 | met |  |
| ff res_scale=1.2 cap_scale=1.2 | detectors | pfd_first_pair_ok | = 1 | 1 | met | detectors bench: 1 expected |
| ff res_scale=1.2 cap_scale=1.2 | detectors | pfd_sign_600_ok | = 1 | 1 | met | detectors bench: 1 expected |
| ff res_scale=1.2 cap_scale=1.2 | detectors | pfd_overlap_ps | <= 40 | 20.708 | met | detectors bench: limit 40 ps at ss |
| ff res_scale=1.2 cap_scale=1.2 | detectors | cdet_early_08 | = 1 | 1 | met | detectors bench: 1 expected |
| ff res_scale=1.2 cap_scale=1.2 | detectors | cdet_early_12 | = 0 | 0 | met | detectors bench: 0 expected |
| ff res_scale=1.2 cap_scale=1.2 | detectors | cdet_win_ok_lock | = 1 | 1 | met | detectors bench: 1 expected |
| ff res_scale=1.2 cap_scale=1.2 | detectors | cdet_win_ok_late12 | = 1 | 1 | met | detectors bench: 1 expected |
| ff res_scale=1.2 cap_scale=1.2 | detectors | cdet_win_ok_late6 | = 0 | 0 | met | detectors bench: 0 expected |
| ff res_scale=1.2 cap_scale=1.2 | detectors | cdet_win_ok_early12 | = 1 | 1 | met | detectors bench: 1 expected |
| ff res_scale=1.2 cap_scale=1.2 | detectors | cdet_win_ok_early6 | = 0 | 0 | met | detectors bench: 0 expected |
| ff res_scale=1.2 cap_scale=1.2 | detectors | cdet_win_ok_harm | = 0 | 0 | met | detectors bench: 0 expected |
| ff res_scale=1.2 cap_scale=1.2 | detectors | cdet_dnc_count_08 | = 2 | 2 | met | detectors bench: 2 expected |
| ff res_scale=1.2 cap_scale=1.2 | detectors | cdet_dnc_blocked | = 1 | 1 | met | detectors bench: 1 expected |
| ff res_scale=1.2 cap_scale=1.2 | detectors | cdet_early_08_600 | = 1 | 1 | met | detectors bench: 1 expected |
| ff res_scale=1.2 cap_scale=1.2 | detectors | cdet_early_12_600 | = 0 | 0 | met | detectors bench: 0 expected |
| ff res_scale=1.2 cap_scale=1.2 | detectors | cdet_win_ok_lock_600 | = 1 | 1 | met | detectors bench: 1 expected |
| ff res_scale=1.2 cap_scale=1.2 | detectors | cdet_win_ok_harm_600 | = 0 | 0 | met | detectors bench: 0 expected |
| ff res_scale=1.2 cap_scale=1.2 | detectors | cdet_dnc_count_08_600 | = 2 | 2 | met | detectors bench: 2 expected |
| ff res_scale=1.2 cap_scale=1.2 | detectors | cdet_dnc_blocked_600 | = 1 | 1 | met | detectors bench: 1 expected |
| ff res_scale=1.2 cap_scale=1.2 | detectors | refdet_ok_running | = 1 | 1 | met | detectors bench: 1 expected |
| ff res_scale=1.2 cap_scale=1.2 | detectors | refdet_fall_ns | >= 3.3 | 6.3171 | met | detectors bench: at least 3.3 ns wanted at the fastest corner |
| ff res_scale=1.2 cap_scale=1.2 | outpath | arm_hold_ok | = 1 | 1 | met | outpath bench: 1 expected |
| ff res_scale=1.2 cap_scale=1.2 | outpath | first_toggle_ok | = 1 | 1 | met | outpath bench: 1 expected |
| ff res_scale=1.2 cap_scale=1.2 | outpath | div4_start_ok | = 1 | 1 | met | outpath bench: 1 expected |
| ff res_scale=1.2 cap_scale=1.2 | outpath | div4_mhz | 299.7 to 300.3 | 300 | met | outpath bench: 300 expected (within 0.1 %) |
| ff res_scale=1.2 cap_scale=1.2 | outpath | div4_mhz_600 | 149.85 to 150.15 | 150 | met | outpath bench: 150 expected (within 0.1 %) |
| ff res_scale=1.2 cap_scale=1.2 | outpath | quad_lag_ps | 78 to 130 | 104.68 | met | the loop's row quadrature_order, on ideal taps |
| ff res_scale=1.2 cap_scale=1.2 | outpath | duty_pct | 45 to 55 | 50.097 | met | the loop's row duty_cycle, on ideal taps |
| ff res_scale=1.2 cap_scale=1.2 | outpath | djpp_ps | <= 10 | 0.18288 | met | the loop's row period_jitter_dj, on ideal taps |
| ff res_scale=1.2 cap_scale=1.2 | model | lock_time | <= 1000 cycles | 527.4 | met |  |
| ff res_scale=1.2 cap_scale=1.2 | model | loop_bandwidth | <= 0.05 | 0.031823 | met |  |
| ff res_scale=1.2 cap_scale=1.2 | model | g_max | <= 0.26 | 0.18123 | met | the design review R23: G <= 0.26 |
| ff_cold res_scale=1.2 cap_scale=1.2 | line | range_low | <= 2.4 GHz | 1.4043 | met |  |
| ff_cold res_scale=1.2 cap_scale=1.2 | line | range_high | >= 4.8 GHz | 11.294 | met |  |
| ff_cold res_scale=1.2 cap_scale=1.2 | line | band_overlap | >= 10 % | 68.683 | met |  |
| ff_cold res_scale=1.2 cap_scale=1.2 | pump | accept_margin_low | >= 20 mV | 73.274 | met |  |
| ff_cold res_scale=1.2 cap_scale=1.2 | pump | accept_margin_high | >= 20 mV | 27.432 | met |  |
| ff_cold res_scale=1.2 cap_scale=1.2 | detectors | pfd_first_pair_ok | = 1 | 1 | met | detectors bench: 1 expected |
| ff_cold res_scale=1.2 cap_scale=1.2 | detectors | pfd_sign_600_ok | = 1 | 1 | met | detectors bench: 1 expected |
| ff_cold res_scale=1.2 cap_scale=1.2 | detectors | pfd_overlap_ps | <= 40 | 17.649 | met | detectors bench: limit 40 ps at ss |
| ff_cold res_scale=1.2 cap_scale=1.2 | detectors | cdet_early_08 | = 1 | 1 | met | detectors bench: 1 expected |
| ff_cold res_scale=1.2 cap_scale=1.2 | detectors | cdet_early_12 | = 0 | 0 | met | detectors bench: 0 expected |
| ff_cold res_scale=1.2 cap_scale=1.2 | detectors | cdet_win_ok_lock | = 1 | 1 | met | detectors bench: 1 expected |
| ff_cold res_scale=1.2 cap_scale=1.2 | detectors | cdet_win_ok_late12 | = 1 | 1 | met | detectors bench: 1 expected |
| ff_cold res_scale=1.2 cap_scale=1.2 | detectors | cdet_win_ok_late6 | = 0 | 0 | met | detectors bench: 0 expected |
| ff_cold res_scale=1.2 cap_scale=1.2 | detectors | cdet_win_ok_early12 | = 1 | 1 | met | detectors bench: 1 expected |
| ff_cold res_scale=1.2 cap_scale=1.2 | detectors | cdet_win_ok_early6 | = 0 | 0 | met | detectors bench: 0 expected |
| ff_cold res_scale=1.2 cap_scale=1.2 | detectors | cdet_win_ok_harm | = 0 | 0 | met | detectors bench: 0 expected |
| ff_cold res_scale=1.2 cap_scale=1.2 | detectors | cdet_dnc_count_08 | = 2 | 2 | met | detectors bench: 2 expected |
| ff_cold res_scale=1.2 cap_scale=1.2 | detectors | cdet_dnc_blocked | = 1 | 1 | met | detectors bench: 1 expected |
| ff_cold res_scale=1.2 cap_scale=1.2 | detectors | cdet_early_08_600 | = 1 | 1 | met | detectors bench: 1 expected |
| ff_cold res_scale=1.2 cap_scale=1.2 | detectors | cdet_early_12_600 | = 0 | 0 | met | detectors bench: 0 expected |
| ff_cold res_scale=1.2 cap_scale=1.2 | detectors | cdet_win_ok_lock_600 | = 1 | 1 | met | detectors bench: 1 expected |
| ff_cold res_scale=1.2 cap_scale=1.2 | detectors | cdet_win_ok_harm_600 | = 0 | 0 | met | detectors bench: 0 expected |
| ff_cold res_scale=1.2 cap_scale=1.2 | detectors | cdet_dnc_count_08_600 | = 2 | 2 | met | detectors bench: 2 expected |
| ff_cold res_scale=1.2 cap_scale=1.2 | detectors | cdet_dnc_blocked_600 | = 1 | 1 | met | detectors bench: 1 expected |
| ff_cold res_scale=1.2 cap_scale=1.2 | detectors | refdet_ok_running | = 1 | 1 | met | detectors bench: 1 expected |
| ff_cold res_scale=1.2 cap_scale=1.2 | detectors | refdet_fall_ns | >= 3.3 | 5.4417 | met | detectors bench: at least 3.3 ns wanted at the fastest corner |
| ff_cold res_scale=1.2 cap_scale=1.2 | outpath | arm_hold_ok | = 1 | 1 | met | outpath bench: 1 expected |
| ff_cold res_scale=1.2 cap_scale=1.2 | outpath | first_toggle_ok | = 1 | 1 | met | outpath bench: 1 expected |
| ff_cold res_scale=1.2 cap_scale=1.2 | outpath | div4_start_ok | = 1 | 1 | met | outpath bench: 1 expected |
| ff_cold res_scale=1.2 cap_scale=1.2 | outpath | div4_mhz | 299.7 to 300.3 | 300 | met | outpath bench: 300 expected (within 0.1 %) |
| ff_cold res_scale=1.2 cap_scale=1.2 | outpath | div4_mhz_600 | 149.85 to 150.15 | 150 | met | outpath bench: 150 expected (within 0.1 %) |
| ff_cold res_scale=1.2 cap_scale=1.2 | outpath | quad_lag_ps | 78 to 130 | 104.61 | met | the loop's row quadrature_order, on ideal taps |
| ff_cold res_scale=1.2 cap_scale=1.2 | outpath | duty_pct | 45 to 55 | 50.182 | met | the loop's row duty_cycle, on ideal taps |
| ff_cold res_scale=1.2 cap_scale=1.2 | outpath | djpp_ps | <= 10 | 0.15663 | met | the loop's row period_jitter_dj, on ideal taps |
| ff_cold res_scale=1.2 cap_scale=1.2 | model | lock_time | <= 1000 cycles | 715.4 | met |  |
| ff_cold res_scale=1.2 cap_scale=1.2 | model | loop_bandwidth | <= 0.05 | 0.040739 | met |  |
| ff_cold res_scale=1.2 cap_scale=1.2 | model | g_max | <= 0.26 | 0.22583 | met | the design review R23: G <= 0.26 |

## The whole loop at X1 (ss temp=-40)

- form: the specification's two runs; loop_gain (the transistors' G) 0.13373, G by the fit 0.15977, the model's G 0.19081; correction 1, settled 1
- transistors' phase error a cycle, ps: 5.26 4.87 4.21 3.47 2.85 2.34 1.87 1.44 1.13; settled at -0.80612 ps; overshoot past it 0 ps (free of overshoot)
- vctl's change over each pair after the first, uV: 257.7 228.9 198.7 172.0 150.1 124.0 103.9 81.6; the bench: zero net charge at -0.806 ps (fit rms 3.81 uV over 8 cycles, under 5 % of their span); dv/de 45.97 uV/ps, G = -dv/de x K_line = 0.134; correction right
- the model's settling run from the preset, phase error a cycle after arm, ps: 23.77 23.77 19.58 15.82 12.61 10.00 8.18 6.48 5.23 4.12 3.14 2.59 1.94 1.57 1.21 0.79 0.60 0.41 0.37 0.32 0.25 0.13 -0.03 -0.18 -0.18 -0.18 -0.18 -0.18 -0.18 -0.18 -0.18 -0.18 -0.18 -0.18 -0.18 -0.18 -0.18 -0.18 -0.18 -0.18; settled at -0.18018 ps; overshoot past it 0 ps (free of overshoot)
- what the figures mean here: the design failure note loop-fine-en-kick-cold

## Missed or not measured

- none
