# Crossings of the specification's ranges

Commit 94cdb90cb4c5d63f0f475d6e51ab40ce2bdd6e6a with changes not committed in the working tree; made 2026-12-22 20:31 by `python -m cieda.crossings --cores 3`.

The specification: 0.7 V +/- 5 %, -40 to 125 C, ideal R and C with a 20 % spread. Its corners pair these one way; the crossings pair them the other ways the ranges allow. Each run is one `signoff sim` outside CI (command, exit status and seconds of core in the run's log beside its folder). Rows: each [[spec]] row of the bench (signoff/cieda.toml and signoff/cieda.limits.toml) from the run's spec/values.csv; a row stated at tt only is judged here for information. Checks: the bench's own stated expectations, from its printed figures (the pfd, cdet, refdet, outpath and div4 benches have no row), and the design review R23's G <= 0.26.

- X1, slow and cold: `ss temp=-40`
- X2, fast and hot at low supply: `ff vdd=0.665`
- X3, passives against transistors: `ss res_scale=0.8 cap_scale=0.8`; `ff res_scale=1.2 cap_scale=1.2`; `ff_cold res_scale=1.2 cap_scale=1.2`
- X4, typical and cold: `tt temp=-40`

## Loop gain G and lock time

| crossing | point | model g_max | model lock_cycles | model bw_ratio | loop loop_gain | R23 |
|---|---|---|---|---|---|---|
| X1 | ss temp=-40 | 0.1898 | 1100 | 0.033497 |  | G <= 0.26; missing loop_gain |
| X2 | ff vdd=0.665 | 0.18613 | 595.4 | 0.032779 | (not run here) | G <= 0.26 |
| X3 | ss res_scale=0.8 cap_scale=0.8 | 0.17378 | 370.2 | 0.030381 | (not run here) | G <= 0.26 |
| X3 | ff res_scale=1.2 cap_scale=1.2 | 0.18854 | 511.4 | 0.033251 | (not run here) | G <= 0.26 |
| X3 | ff_cold res_scale=1.2 cap_scale=1.2 | 0.24323 | 707.4 | 0.044356 | (not run here) | G <= 0.26 |

## Runs

| crossing | point | bench | run folder | exit | core (s) | wall (s) | finished | problem |
|---|---|---|---|---|---|---|---|---|
| X1 | ss temp=-40 | loop | build/signoff/xing_x1_loop | 1 | 479 | 985 | 2026-12-22 20:47 |  |
| X1 | ss temp=-40 | line | build/signoff/xing_x1_line | 0 | 179 | 405 | 2026-12-22 20:38 |  |
| X1 | ss temp=-40 | pump | build/signoff/xing_x1_pump | 0 | 63 | 130 | 2026-12-22 20:33 |  |
| X1 | ss temp=-40 | vwin | build/signoff/xing_x1_vwin | 0 | 10 | 25 | 2026-12-22 20:33 |  |
| X1 | ss temp=-40 | pfd | build/signoff/xing_x1_pfd | 0 | 50 | 125 | 2026-12-22 20:36 |  |
| X1 | ss temp=-40 | cdet | build/signoff/xing_x1_cdet | 0 | 58 | 135 | 2026-12-22 20:38 |  |
| X1 | ss temp=-40 | refdet | build/signoff/xing_x1_refdet | 0 | 4 | 10 | 2026-12-22 20:38 |  |
| X1 | ss temp=-40 | outpath | build/signoff/xing_x1_outpath | 0 | 85 | 175 | 2026-12-22 20:41 |  |
| X1 | ss temp=-40 | div4 | build/signoff/xing_x1_div4 | 0 | 24 | 50 | 2026-12-22 20:39 |  |
| X1 | ss temp=-40 | model | build/signoff/xing_x1_model | 1 | 326 | 405 | 2026-12-22 20:59 |  |
| X2 | ff vdd=0.665 | line | build/signoff/xing_x2_line | 0 | 98 | 185 | 2026-12-22 20:42 |  |
| X2 | ff vdd=0.665 | pump | build/signoff/xing_x2_pump | 0 | 27 | 50 | 2026-12-22 20:42 |  |
| X2 | ff vdd=0.665 | vwin | build/signoff/xing_x2_vwin | 0 | 8 | 15 | 2026-12-22 20:42 |  |
| X2 | ff vdd=0.665 | pfd | build/signoff/xing_x2_pfd | 0 | 35 | 65 | 2026-12-22 20:43 |  |
| X2 | ff vdd=0.665 | cdet | build/signoff/xing_x2_cdet | 0 | 59 | 110 | 2026-12-22 20:44 |  |
| X2 | ff vdd=0.665 | refdet | build/signoff/xing_x2_refdet | 0 | 6 | 10 | 2026-12-22 20:43 |  |
| X2 | ff vdd=0.665 | outpath | build/signoff/xing_x2_outpath | 0 | 86 | 175 | 2026-12-22 20:46 |  |
| X2 | ff vdd=0.665 | div4 | build/signoff/xing_x2_div4 | 0 | 24 | 50 | 2026-12-22 20:44 |  |
| X2 | ff vdd=0.665 | model | build/signoff/xing_x2_model | 0 | 237 | 160 | 2026-12-22 21:02 |  |
| X3 | ss res_scale=0.8 cap_scale=0.8 | line | build/signoff/xing_x3ss_line | 0 | 142 | 270 | 2026-12-22 20:49 |  |
| X3 | ss res_scale=0.8 cap_scale=0.8 | pump | build/signoff/xing_x3ss_pump | 0 | 34 | 70 | 2026-12-22 20:47 |  |
| X3 | ss res_scale=0.8 cap_scale=0.8 | vwin | build/signoff/xing_x3ss_vwin | 2 | 1 | 5 | 2026-12-22 20:47 | no spec/vwin/*/command.log or run.log in build/signoff/xing_x3ss_vwin |
| X3 | ss res_scale=0.8 cap_scale=0.8 | pfd | build/signoff/xing_x3ss_pfd | 0 | 36 | 75 | 2026-12-22 20:48 |  |
| X3 | ss res_scale=0.8 cap_scale=0.8 | cdet | build/signoff/xing_x3ss_cdet | 2 | 1 | 5 | 2026-12-22 20:47 | no spec/cdet/*/command.log or run.log in build/signoff/xing_x3ss_cdet |
| X3 | ss res_scale=0.8 cap_scale=0.8 | refdet | build/signoff/xing_x3ss_refdet | 2 | 1 | 5 | 2026-12-22 20:47 | no spec/refdet/*/command.log or run.log in build/signoff/xing_x3ss_refdet |
| X3 | ss res_scale=0.8 cap_scale=0.8 | outpath | build/signoff/xing_x3ss_outpath | 2 | 1 | 5 | 2026-12-22 20:48 | no spec/outpath/*/command.log or run.log in build/signoff/xing_x3ss_outpath |
| X3 | ss res_scale=0.8 cap_scale=0.8 | div4 | build/signoff/xing_x3ss_div4 | 2 | 1 | 5 | 2026-12-22 20:48 | no spec/div4/*/command.log or run.log in build/signoff/xing_x3ss_div4 |
| X3 | ss res_scale=0.8 cap_scale=0.8 | model | build/signoff/xing_x3ss_model | 0 | 189 | 165 | 2026-12-22 21:05 |  |
| X3 | ff res_scale=1.2 cap_scale=1.2 | line | build/signoff/xing_x3ff_line | 0 | 128 | 245 | 2026-12-22 20:52 |  |
| X3 | ff res_scale=1.2 cap_scale=1.2 | pump | build/signoff/xing_x3ff_pump | 0 | 26 | 50 | 2026-12-22 20:49 |  |
| X3 | ff res_scale=1.2 cap_scale=1.2 | vwin | build/signoff/xing_x3ff_vwin | 2 | 1 | 5 | 2026-12-22 20:49 | no spec/vwin/*/command.log or run.log in build/signoff/xing_x3ff_vwin |
| X3 | ff res_scale=1.2 cap_scale=1.2 | pfd | build/signoff/xing_x3ff_pfd | 0 | 34 | 60 | 2026-12-22 20:50 |  |
| X3 | ff res_scale=1.2 cap_scale=1.2 | cdet | build/signoff/xing_x3ff_cdet | 2 | 1 | 5 | 2026-12-22 20:49 | no spec/cdet/*/command.log or run.log in build/signoff/xing_x3ff_cdet |
| X3 | ff res_scale=1.2 cap_scale=1.2 | refdet | build/signoff/xing_x3ff_refdet | 2 | 1 | 5 | 2026-12-22 20:49 | no spec/refdet/*/command.log or run.log in build/signoff/xing_x3ff_refdet |
| X3 | ff res_scale=1.2 cap_scale=1.2 | outpath | build/signoff/xing_x3ff_outpath | 2 | 1 | 5 | 2026-12-22 20:49 | no spec/outpath/*/command.log or run.log in build/signoff/xing_x3ff_outpath |
| X3 | ff res_scale=1.2 cap_scale=1.2 | div4 | build/signoff/xing_x3ff_div4 | 2 | 1 | 5 | 2026-12-22 20:50 | no spec/div4/*/command.log or run.log in build/signoff/xing_x3ff_div4 |
| X3 | ff res_scale=1.2 cap_scale=1.2 | model | build/signoff/xing_x3ff_model | 0 | 189 | 220 | 2026-12-22 21:08 |  |
| X3 | ff_cold res_scale=1.2 cap_scale=1.2 | line | build/signoff/xing_x3ffcold_line | 0 | 119 | 215 | 2026-12-22 20:53 |  |
| X3 | ff_cold res_scale=1.2 cap_scale=1.2 | pump | build/signoff/xing_x3ffcold_pump | 0 | 44 | 85 | 2026-12-22 20:51 |  |
| X3 | ff_cold res_scale=1.2 cap_scale=1.2 | vwin | build/signoff/xing_x3ffcold_vwin | 2 | 1 | 5 | 2026-12-22 20:52 | no spec/vwin/*/command.log or run.log in build/signoff/xing_x3ffcold_vwin |
| X3 | ff_cold res_scale=1.2 cap_scale=1.2 | pfd | build/signoff/xing_x3ffcold_pfd | 0 | 33 | 65 | 2026-12-22 20:53 |  |
| X3 | ff_cold res_scale=1.2 cap_scale=1.2 | cdet | build/signoff/xing_x3ffcold_cdet | 2 | 1 | 5 | 2026-12-22 20:52 | no spec/cdet/*/command.log or run.log in build/signoff/xing_x3ffcold_cdet |
| X3 | ff_cold res_scale=1.2 cap_scale=1.2 | refdet | build/signoff/xing_x3ffcold_refdet | 2 | 1 | 5 | 2026-12-22 20:52 | no spec/refdet/*/command.log or run.log in build/signoff/xing_x3ffcold_refdet |
| X3 | ff_cold res_scale=1.2 cap_scale=1.2 | outpath | build/signoff/xing_x3ffcold_outpath | 2 | 1 | 5 | 2026-12-22 20:52 | no spec/outpath/*/command.log or run.log in build/signoff/xing_x3ffcold_outpath |
| X3 | ff_cold res_scale=1.2 cap_scale=1.2 | div4 | build/signoff/xing_x3ffcold_div4 | 2 | 1 | 5 | 2026-12-22 20:52 | no spec/div4/*/command.log or run.log in build/signoff/xing_x3ffcold_div4 |
| X3 | ff_cold res_scale=1.2 cap_scale=1.2 | model | build/signoff/xing_x3ffcold_model | 0 | 302 | 355 | 2026-12-22 21:14 |  |

## X1: slow and cold

| point | bench | row or check | limit | figure | status | note |
|---|---|---|---|---|---|---|
| ss temp=-40 | loop | loop_settled | >= 1 |  | not measured | 1 of 1 runs gave no value: at ss temp=-40.0, the command of bench loop exited with 1: loop: model from the preset (30 s): arm at cycle 16.6, never locked; phase error a cycle after arm, ps: 24.52 24.52 21.08 17.57 14.63 12.26 10.24 8.40 6.73 6.00 4.73 3.92 3.17 2.41 2.02 1.52 1.08 0.93 0.57 0.48 0.34 -0.01 -0.08 -0.14 -0.22 -0.45 -0.48 -0.51 -0.52 -0.53 -0.54 -0.55 -0.56 -0.57 -0.58 ; see build/signoff/xing_x1_loop/spec/loop/ss_temp_-40.0/command.log |
| ss temp=-40 | loop | loop_correction | >= 1 |  | not measured | 1 of 1 runs gave no value: at ss temp=-40.0, the command of bench loop exited with 1: loop: model from the preset (30 s): arm at cycle 16.6, never locked; phase error a cycle after arm, ps: 24.52 24.52 21.08 17.57 14.63 12.26 10.24 8.40 6.73 6.00 4.73 3.92 3.17 2.41 2.02 1.52 1.08 0.93 0.57 0.48 0.34 -0.01 -0.08 -0.14 -0.22 -0.45 -0.48 -0.51 -0.52 -0.53 -0.54 -0.55 -0.56 -0.57 -0.58 ; see build/signoff/xing_x1_loop/spec/loop/ss_temp_-40.0/command.log |
| ss temp=-40 | loop | loop_start | <= 1 ps |  | not measured | 1 of 1 runs gave no value: at ss temp=-40.0, the command of bench loop exited with 1: loop: model from the preset (30 s): arm at cycle 16.6, never locked; phase error a cycle after arm, ps: 24.52 24.52 21.08 17.57 14.63 12.26 10.24 8.40 6.73 6.00 4.73 3.92 3.17 2.41 2.02 1.52 1.08 0.93 0.57 0.48 0.34 -0.01 -0.08 -0.14 -0.22 -0.45 -0.48 -0.51 -0.52 -0.53 -0.54 -0.55 -0.56 -0.57 -0.58 ; see build/signoff/xing_x1_loop/spec/loop/ss_temp_-40.0/command.log |
| ss temp=-40 | loop | loop_lock_pairs | >= 3 |  | not measured | 1 of 1 runs gave no value: at ss temp=-40.0, the command of bench loop exited with 1: loop: model from the preset (30 s): arm at cycle 16.6, never locked; phase error a cycle after arm, ps: 24.52 24.52 21.08 17.57 14.63 12.26 10.24 8.40 6.73 6.00 4.73 3.92 3.17 2.41 2.02 1.52 1.08 0.93 0.57 0.48 0.34 -0.01 -0.08 -0.14 -0.22 -0.45 -0.48 -0.51 -0.52 -0.53 -0.54 -0.55 -0.56 -0.57 -0.58 ; see build/signoff/xing_x1_loop/spec/loop/ss_temp_-40.0/command.log |
| ss temp=-40 | loop | power_allocation | <= 1.5 mW |  | not measured | 1 of 1 runs gave no value: at ss temp=-40.0, the command of bench loop exited with 1: loop: model from the preset (30 s): arm at cycle 16.6, never locked; phase error a cycle after arm, ps: 24.52 24.52 21.08 17.57 14.63 12.26 10.24 8.40 6.73 6.00 4.73 3.92 3.17 2.41 2.02 1.52 1.08 0.93 0.57 0.48 0.34 -0.01 -0.08 -0.14 -0.22 -0.45 -0.48 -0.51 -0.52 -0.53 -0.54 -0.55 -0.56 -0.57 -0.58 ; see build/signoff/xing_x1_loop/spec/loop/ss_temp_-40.0/command.log; stated at tt only |
| ss temp=-40 | loop | quadrature_order | 78 to 130 ps |  | not measured | 1 of 1 runs gave no value: at ss temp=-40.0, the command of bench loop exited with 1: loop: model from the preset (30 s): arm at cycle 16.6, never locked; phase error a cycle after arm, ps: 24.52 24.52 21.08 17.57 14.63 12.26 10.24 8.40 6.73 6.00 4.73 3.92 3.17 2.41 2.02 1.52 1.08 0.93 0.57 0.48 0.34 -0.01 -0.08 -0.14 -0.22 -0.45 -0.48 -0.51 -0.52 -0.53 -0.54 -0.55 -0.56 -0.57 -0.58 ; see build/signoff/xing_x1_loop/spec/loop/ss_temp_-40.0/command.log |
| ss temp=-40 | loop | locked | >= 1 |  | not measured | 1 of 1 runs gave no value: at ss temp=-40.0, the command of bench loop exited with 1: loop: model from the preset (30 s): arm at cycle 16.6, never locked; phase error a cycle after arm, ps: 24.52 24.52 21.08 17.57 14.63 12.26 10.24 8.40 6.73 6.00 4.73 3.92 3.17 2.41 2.02 1.52 1.08 0.93 0.57 0.48 0.34 -0.01 -0.08 -0.14 -0.22 -0.45 -0.48 -0.51 -0.52 -0.53 -0.54 -0.55 -0.56 -0.57 -0.58 ; see build/signoff/xing_x1_loop/spec/loop/ss_temp_-40.0/command.log |
| ss temp=-40 | loop | locked_typical | >= 1 |  | not measured | 1 of 1 runs gave no value: at ss temp=-40.0, the command of bench loop exited with 1: loop: model from the preset (30 s): arm at cycle 16.6, never locked; phase error a cycle after arm, ps: 24.52 24.52 21.08 17.57 14.63 12.26 10.24 8.40 6.73 6.00 4.73 3.92 3.17 2.41 2.02 1.52 1.08 0.93 0.57 0.48 0.34 -0.01 -0.08 -0.14 -0.22 -0.45 -0.48 -0.51 -0.52 -0.53 -0.54 -0.55 -0.56 -0.57 -0.58 ; see build/signoff/xing_x1_loop/spec/loop/ss_temp_-40.0/command.log; stated at tt only |
| ss temp=-40 | loop | output_frequency | 4.79 to 4.81 GHz |  | not measured | 1 of 1 runs gave no value: at ss temp=-40.0, the command of bench loop exited with 1: loop: model from the preset (30 s): arm at cycle 16.6, never locked; phase error a cycle after arm, ps: 24.52 24.52 21.08 17.57 14.63 12.26 10.24 8.40 6.73 6.00 4.73 3.92 3.17 2.41 2.02 1.52 1.08 0.93 0.57 0.48 0.34 -0.01 -0.08 -0.14 -0.22 -0.45 -0.48 -0.51 -0.52 -0.53 -0.54 -0.55 -0.56 -0.57 -0.58 ; see build/signoff/xing_x1_loop/spec/loop/ss_temp_-40.0/command.log |
| ss temp=-40 | loop | static_phase_error | <= 6 ps |  | not measured | 1 of 1 runs gave no value: at ss temp=-40.0, the command of bench loop exited with 1: loop: model from the preset (30 s): arm at cycle 16.6, never locked; phase error a cycle after arm, ps: 24.52 24.52 21.08 17.57 14.63 12.26 10.24 8.40 6.73 6.00 4.73 3.92 3.17 2.41 2.02 1.52 1.08 0.93 0.57 0.48 0.34 -0.01 -0.08 -0.14 -0.22 -0.45 -0.48 -0.51 -0.52 -0.53 -0.54 -0.55 -0.56 -0.57 -0.58 ; see build/signoff/xing_x1_loop/spec/loop/ss_temp_-40.0/command.log |
| ss temp=-40 | loop | period_jitter_dj | <= 10 ps |  | not measured | 1 of 1 runs gave no value: at ss temp=-40.0, the command of bench loop exited with 1: loop: model from the preset (30 s): arm at cycle 16.6, never locked; phase error a cycle after arm, ps: 24.52 24.52 21.08 17.57 14.63 12.26 10.24 8.40 6.73 6.00 4.73 3.92 3.17 2.41 2.02 1.52 1.08 0.93 0.57 0.48 0.34 -0.01 -0.08 -0.14 -0.22 -0.45 -0.48 -0.51 -0.52 -0.53 -0.54 -0.55 -0.56 -0.57 -0.58 ; see build/signoff/xing_x1_loop/spec/loop/ss_temp_-40.0/command.log |
| ss temp=-40 | loop | duty_cycle | 45 to 55 % |  | not measured | 1 of 1 runs gave no value: at ss temp=-40.0, the command of bench loop exited with 1: loop: model from the preset (30 s): arm at cycle 16.6, never locked; phase error a cycle after arm, ps: 24.52 24.52 21.08 17.57 14.63 12.26 10.24 8.40 6.73 6.00 4.73 3.92 3.17 2.41 2.02 1.52 1.08 0.93 0.57 0.48 0.34 -0.01 -0.08 -0.14 -0.22 -0.45 -0.48 -0.51 -0.52 -0.53 -0.54 -0.55 -0.56 -0.57 -0.58 ; see build/signoff/xing_x1_loop/spec/loop/ss_temp_-40.0/command.log |
| ss temp=-40 | loop | model_agreement | <= 20 % |  | not measured | 1 of 1 runs gave no value: at ss temp=-40.0, the command of bench loop exited with 1: loop: model from the preset (30 s): arm at cycle 16.6, never locked; phase error a cycle after arm, ps: 24.52 24.52 21.08 17.57 14.63 12.26 10.24 8.40 6.73 6.00 4.73 3.92 3.17 2.41 2.02 1.52 1.08 0.93 0.57 0.48 0.34 -0.01 -0.08 -0.14 -0.22 -0.45 -0.48 -0.51 -0.52 -0.53 -0.54 -0.55 -0.56 -0.57 -0.58 ; see build/signoff/xing_x1_loop/spec/loop/ss_temp_-40.0/command.log |
| ss temp=-40 | loop | power | <= 13 mW |  | not measured | 1 of 1 runs gave no value: at ss temp=-40.0, the command of bench loop exited with 1: loop: model from the preset (30 s): arm at cycle 16.6, never locked; phase error a cycle after arm, ps: 24.52 24.52 21.08 17.57 14.63 12.26 10.24 8.40 6.73 6.00 4.73 3.92 3.17 2.41 2.02 1.52 1.08 0.93 0.57 0.48 0.34 -0.01 -0.08 -0.14 -0.22 -0.45 -0.48 -0.51 -0.52 -0.53 -0.54 -0.55 -0.56 -0.57 -0.58 ; see build/signoff/xing_x1_loop/spec/loop/ss_temp_-40.0/command.log; stated at tt only |
| ss temp=-40 | loop | power_stretch (stretch) | <= 7 mW |  | not measured | 1 of 1 runs gave no value: at ss temp=-40.0, the command of bench loop exited with 1: loop: model from the preset (30 s): arm at cycle 16.6, never locked; phase error a cycle after arm, ps: 24.52 24.52 21.08 17.57 14.63 12.26 10.24 8.40 6.73 6.00 4.73 3.92 3.17 2.41 2.02 1.52 1.08 0.93 0.57 0.48 0.34 -0.01 -0.08 -0.14 -0.22 -0.45 -0.48 -0.51 -0.52 -0.53 -0.54 -0.55 -0.56 -0.57 -0.58 ; see build/signoff/xing_x1_loop/spec/loop/ss_temp_-40.0/command.log; stated at tt only |
| ss temp=-40 | loop | loop_gain | <= 0.26 |  | not measured | the design review R23: G <= 0.26; not printed |
| ss temp=-40 | line | range_high_doubled_wire | >= 4.8 GHz | 7.1314 | met | stated at ss only |
| ss temp=-40 | line | range_low | <= 2.4 GHz | 0.67507 | met |  |
| ss temp=-40 | line | range_high | >= 4.8 GHz | 7.411 | met |  |
| ss temp=-40 | line | band_overlap | >= 10 % | 48.393 | met |  |
| ss temp=-40 | vwin | accept_margin_low | >= 20 mV | 43.4 | met |  |
| ss temp=-40 | vwin | accept_margin_high | >= 20 mV | 21.588 | met |  |
| ss temp=-40 | pfd | pfd_first_pair_ok | = 1 | 1 | met | pfd bench: 1 expected |
| ss temp=-40 | pfd | pfd_sign_600_ok | = 1 | 1 | met | pfd bench: 1 expected |
| ss temp=-40 | pfd | pfd_overlap_ps | <= 40 | 25.238 | met | pfd bench: limit 40 ps at ss |
| ss temp=-40 | cdet | cdet_early_08 | = 1 | 1 | met | cdet bench: 1 expected |
| ss temp=-40 | cdet | cdet_early_12 | = 0 | 0 | met | cdet bench: 0 expected |
| ss temp=-40 | cdet | cdet_win_ok_lock | = 1 | 1 | met | cdet bench: 1 expected |
| ss temp=-40 | cdet | cdet_win_ok_late12 | = 1 | 1 | met | cdet bench: 1 expected |
| ss temp=-40 | cdet | cdet_win_ok_late6 | = 0 | 0 | met | cdet bench: 0 expected |
| ss temp=-40 | cdet | cdet_win_ok_early12 | = 1 | 1 | met | cdet bench: 1 expected |
| ss temp=-40 | cdet | cdet_win_ok_early6 | = 0 | 0 | met | cdet bench: 0 expected |
| ss temp=-40 | cdet | cdet_win_ok_harm | = 0 | 0 | met | cdet bench: 0 expected |
| ss temp=-40 | cdet | cdet_dnc_count_08 | = 2 | 2 | met | cdet bench: 2 expected |
| ss temp=-40 | cdet | cdet_dnc_blocked | = 1 | 1 | met | cdet bench: 1 expected |
| ss temp=-40 | cdet | cdet_early_08_600 | = 1 | 1 | met | cdet bench: 1 expected |
| ss temp=-40 | cdet | cdet_early_12_600 | = 0 | 0 | met | cdet bench: 0 expected |
| ss temp=-40 | cdet | cdet_win_ok_lock_600 | = 1 | 1 | met | cdet bench: 1 expected |
| ss temp=-40 | cdet | cdet_win_ok_harm_600 | = 0 | 0 | met | cdet bench: 0 expected |
| ss temp=-40 | cdet | cdet_dnc_count_08_600 | = 2 | 2 | met | cdet bench: 2 expected |
| ss temp=-40 | cdet | cdet_dnc_blocked_600 | = 1 | 1 | met | cdet bench: 1 expected |
| ss temp=-40 | refdet | refdet_ok_running | = 1 | 1 | met | refdet bench: 1 expected |
| ss temp=-40 | refdet | refdet_fall_ns | >= 3.3 | 10.296 | met | refdet bench: at least 3.3 ns wanted at the fastest corner |
| ss temp=-40 | outpath | arm_hold_ok | = 1 | 1 | met | outpath bench: 1 expected |
| ss temp=-40 | outpath | first_toggle_ok | = 1 | 1 | met | outpath bench: 1 expected |
| ss temp=-40 | outpath | quad_lag_ps | 78 to 130 | 104.68 | met | the loop's row quadrature_order, on ideal taps |
| ss temp=-40 | outpath | duty_pct | 45 to 55 | 49.926 | met | the loop's row duty_cycle, on ideal taps |
| ss temp=-40 | outpath | djpp_ps | <= 10 | 0.22507 | met | the loop's row period_jitter_dj, on ideal taps |
| ss temp=-40 | div4 | div4_start_ok | = 1 | 1 | met | div4 bench: 1 expected |
| ss temp=-40 | div4 | div4_mhz | 299.7 to 300.3 | 300 | met | div4 bench: 300 expected (within 0.1 %) |
| ss temp=-40 | div4 | div4_mhz_600 | 149.85 to 150.15 | 150 | met | div4 bench: 150 expected (within 0.1 %) |
| ss temp=-40 | model | lock_time | <= 1000 cycles | 1100 | MISSED |  |
| ss temp=-40 | model | loop_bandwidth | <= 0.05 | 0.033497 | met |  |
| ss temp=-40 | model | g_max | <= 0.26 | 0.1898 | met | the design review R23: G <= 0.26 |

## X2: fast and hot at low supply

| point | bench | row or check | limit | figure | status | note |
|---|---|---|---|---|---|---|
| ff vdd=0.665 | line | range_high_doubled_wire | >= 4.8 GHz | 11.543 | met | stated at ss only |
| ff vdd=0.665 | line | range_low | <= 2.4 GHz | 1.4339 | met |  |
| ff vdd=0.665 | line | range_high | >= 4.8 GHz | 12.043 | met |  |
| ff vdd=0.665 | line | band_overlap | >= 10 % | 54.287 | met |  |
| ff vdd=0.665 | vwin | accept_margin_low | >= 20 mV | 73.685 | met |  |
| ff vdd=0.665 | vwin | accept_margin_high | >= 20 mV | 27.129 | met |  |
| ff vdd=0.665 | pfd | pfd_first_pair_ok | = 1 | 1 | met | pfd bench: 1 expected |
| ff vdd=0.665 | pfd | pfd_sign_600_ok | = 1 | 1 | met | pfd bench: 1 expected |
| ff vdd=0.665 | pfd | pfd_overlap_ps | <= 40 | 22.559 | met | pfd bench: limit 40 ps at ss |
| ff vdd=0.665 | cdet | cdet_early_08 | = 1 | 1 | met | cdet bench: 1 expected |
| ff vdd=0.665 | cdet | cdet_early_12 | = 0 | 0 | met | cdet bench: 0 expected |
| ff vdd=0.665 | cdet | cdet_win_ok_lock | = 1 | 1 | met | cdet bench: 1 expected |
| ff vdd=0.665 | cdet | cdet_win_ok_late12 | = 1 | 1 | met | cdet bench: 1 expected |
| ff vdd=0.665 | cdet | cdet_win_ok_late6 | = 0 | 0 | met | cdet bench: 0 expected |
| ff vdd=0.665 | cdet | cdet_win_ok_early12 | = 1 | 1 | met | cdet bench: 1 expected |
| ff vdd=0.665 | cdet | cdet_win_ok_early6 | = 0 | 0 | met | cdet bench: 0 expected |
| ff vdd=0.665 | cdet | cdet_win_ok_harm | = 0 | 0 | met | cdet bench: 0 expected |
| ff vdd=0.665 | cdet | cdet_dnc_count_08 | = 2 | 2 | met | cdet bench: 2 expected |
| ff vdd=0.665 | cdet | cdet_dnc_blocked | = 1 | 1 | met | cdet bench: 1 expected |
| ff vdd=0.665 | cdet | cdet_early_08_600 | = 1 | 1 | met | cdet bench: 1 expected |
| ff vdd=0.665 | cdet | cdet_early_12_600 | = 0 | 0 | met | cdet bench: 0 expected |
| ff vdd=0.665 | cdet | cdet_win_ok_lock_600 | = 1 | 1 | met | cdet bench: 1 expected |
| ff vdd=0.665 | cdet | cdet_win_ok_harm_600 | = 0 | 0 | met | cdet bench: 0 expected |
| ff vdd=0.665 | cdet | cdet_dnc_count_08_600 | = 2 | 2 | met | cdet bench: 2 expected |
| ff vdd=0.665 | cdet | cdet_dnc_blocked_600 | = 1 | 1 | met | cdet bench: 1 expected |
| ff vdd=0.665 | refdet | refdet_ok_running | = 1 | 1 | met | refdet bench: 1 expected |
| ff vdd=0.665 | refdet | refdet_fall_ns | >= 3.3 | 4.9138 | met | refdet bench: at least 3.3 ns wanted at the fastest corner |
| ff vdd=0.665 | outpath | arm_hold_ok | = 1 | 1 | met | outpath bench: 1 expected |
| ff vdd=0.665 | outpath | first_toggle_ok | = 1 | 1 | met | outpath bench: 1 expected |
| ff vdd=0.665 | outpath | quad_lag_ps | 78 to 130 | 104.72 | met | the loop's row quadrature_order, on ideal taps |
| ff vdd=0.665 | outpath | duty_pct | 45 to 55 | 50.011 | met | the loop's row duty_cycle, on ideal taps |
| ff vdd=0.665 | outpath | djpp_ps | <= 10 | 0.20918 | met | the loop's row period_jitter_dj, on ideal taps |
| ff vdd=0.665 | div4 | div4_start_ok | = 1 | 1 | met | div4 bench: 1 expected |
| ff vdd=0.665 | div4 | div4_mhz | 299.7 to 300.3 | 300 | met | div4 bench: 300 expected (within 0.1 %) |
| ff vdd=0.665 | div4 | div4_mhz_600 | 149.85 to 150.15 | 150 | met | div4 bench: 150 expected (within 0.1 %) |
| ff vdd=0.665 | model | lock_time | <= 1000 cycles | 595.4 | met |  |
| ff vdd=0.665 | model | loop_bandwidth | <= 0.05 | 0.032779 | met |  |
| ff vdd=0.665 | model | g_max | <= 0.26 | 0.18613 | met | the design review R23: G <= 0.26 |

## X3: passives against transistors

| point | bench | row or check | limit | figure | status | note |
|---|---|---|---|---|---|---|
| ss res_scale=0.8 cap_scale=0.8 | line | range_high_doubled_wire | >= 4.8 GHz | 7.6665 | met | stated at ss only |
| ss res_scale=0.8 cap_scale=0.8 | line | range_low | <= 2.4 GHz | 0.89876 | met |  |
| ss res_scale=0.8 cap_scale=0.8 | line | range_high | >= 4.8 GHz | 8.0438 | met |  |
| ss res_scale=0.8 cap_scale=0.8 | line | band_overlap | >= 10 % | 49.126 | met |  |
| ss res_scale=0.8 cap_scale=0.8 | vwin | accept_margin_low | >= 20 mV |  | not measured | no spec/vwin/*/command.log or run.log in build/signoff/xing_x3ss_vwin |
| ss res_scale=0.8 cap_scale=0.8 | vwin | accept_margin_high | >= 20 mV |  | not measured | no spec/vwin/*/command.log or run.log in build/signoff/xing_x3ss_vwin |
| ss res_scale=0.8 cap_scale=0.8 | pfd | pfd_first_pair_ok | = 1 | 1 | met | pfd bench: 1 expected |
| ss res_scale=0.8 cap_scale=0.8 | pfd | pfd_sign_600_ok | = 1 | 1 | met | pfd bench: 1 expected |
| ss res_scale=0.8 cap_scale=0.8 | pfd | pfd_overlap_ps | <= 40 | 29.469 | met | pfd bench: limit 40 ps at ss |
| ss res_scale=0.8 cap_scale=0.8 | cdet | cdet_early_08 | = 1 |  | not measured | cdet bench: 1 expected; no spec/cdet/*/command.log or run.log in build/signoff/xing_x3ss_cdet |
| ss res_scale=0.8 cap_scale=0.8 | cdet | cdet_early_12 | = 0 |  | not measured | cdet bench: 0 expected; no spec/cdet/*/command.log or run.log in build/signoff/xing_x3ss_cdet |
| ss res_scale=0.8 cap_scale=0.8 | cdet | cdet_win_ok_lock | = 1 |  | not measured | cdet bench: 1 expected; no spec/cdet/*/command.log or run.log in build/signoff/xing_x3ss_cdet |
| ss res_scale=0.8 cap_scale=0.8 | cdet | cdet_win_ok_late12 | = 1 |  | not measured | cdet bench: 1 expected; no spec/cdet/*/command.log or run.log in build/signoff/xing_x3ss_cdet |
| ss res_scale=0.8 cap_scale=0.8 | cdet | cdet_win_ok_late6 | = 0 |  | not measured | cdet bench: 0 expected; no spec/cdet/*/command.log or run.log in build/signoff/xing_x3ss_cdet |
| ss res_scale=0.8 cap_scale=0.8 | cdet | cdet_win_ok_early12 | = 1 |  | not measured | cdet bench: 1 expected; no spec/cdet/*/command.log or run.log in build/signoff/xing_x3ss_cdet |
| ss res_scale=0.8 cap_scale=0.8 | cdet | cdet_win_ok_early6 | = 0 |  | not measured | cdet bench: 0 expected; no spec/cdet/*/command.log or run.log in build/signoff/xing_x3ss_cdet |
| ss res_scale=0.8 cap_scale=0.8 | cdet | cdet_win_ok_harm | = 0 |  | not measured | cdet bench: 0 expected; no spec/cdet/*/command.log or run.log in build/signoff/xing_x3ss_cdet |
| ss res_scale=0.8 cap_scale=0.8 | cdet | cdet_dnc_count_08 | = 2 |  | not measured | cdet bench: 2 expected; no spec/cdet/*/command.log or run.log in build/signoff/xing_x3ss_cdet |
| ss res_scale=0.8 cap_scale=0.8 | cdet | cdet_dnc_blocked | = 1 |  | not measured | cdet bench: 1 expected; no spec/cdet/*/command.log or run.log in build/signoff/xing_x3ss_cdet |
| ss res_scale=0.8 cap_scale=0.8 | cdet | cdet_early_08_600 | = 1 |  | not measured | cdet bench: 1 expected; no spec/cdet/*/command.log or run.log in build/signoff/xing_x3ss_cdet |
| ss res_scale=0.8 cap_scale=0.8 | cdet | cdet_early_12_600 | = 0 |  | not measured | cdet bench: 0 expected; no spec/cdet/*/command.log or run.log in build/signoff/xing_x3ss_cdet |
| ss res_scale=0.8 cap_scale=0.8 | cdet | cdet_win_ok_lock_600 | = 1 |  | not measured | cdet bench: 1 expected; no spec/cdet/*/command.log or run.log in build/signoff/xing_x3ss_cdet |
| ss res_scale=0.8 cap_scale=0.8 | cdet | cdet_win_ok_harm_600 | = 0 |  | not measured | cdet bench: 0 expected; no spec/cdet/*/command.log or run.log in build/signoff/xing_x3ss_cdet |
| ss res_scale=0.8 cap_scale=0.8 | cdet | cdet_dnc_count_08_600 | = 2 |  | not measured | cdet bench: 2 expected; no spec/cdet/*/command.log or run.log in build/signoff/xing_x3ss_cdet |
| ss res_scale=0.8 cap_scale=0.8 | cdet | cdet_dnc_blocked_600 | = 1 |  | not measured | cdet bench: 1 expected; no spec/cdet/*/command.log or run.log in build/signoff/xing_x3ss_cdet |
| ss res_scale=0.8 cap_scale=0.8 | refdet | refdet_ok_running | = 1 |  | not measured | refdet bench: 1 expected; no spec/refdet/*/command.log or run.log in build/signoff/xing_x3ss_refdet |
| ss res_scale=0.8 cap_scale=0.8 | refdet | refdet_fall_ns | >= 3.3 |  | not measured | refdet bench: at least 3.3 ns wanted at the fastest corner; no spec/refdet/*/command.log or run.log in build/signoff/xing_x3ss_refdet |
| ss res_scale=0.8 cap_scale=0.8 | outpath | arm_hold_ok | = 1 |  | not measured | outpath bench: 1 expected; no spec/outpath/*/command.log or run.log in build/signoff/xing_x3ss_outpath |
| ss res_scale=0.8 cap_scale=0.8 | outpath | first_toggle_ok | = 1 |  | not measured | outpath bench: 1 expected; no spec/outpath/*/command.log or run.log in build/signoff/xing_x3ss_outpath |
| ss res_scale=0.8 cap_scale=0.8 | outpath | quad_lag_ps | 78 to 130 |  | not measured | the loop's row quadrature_order, on ideal taps; no spec/outpath/*/command.log or run.log in build/signoff/xing_x3ss_outpath |
| ss res_scale=0.8 cap_scale=0.8 | outpath | duty_pct | 45 to 55 |  | not measured | the loop's row duty_cycle, on ideal taps; no spec/outpath/*/command.log or run.log in build/signoff/xing_x3ss_outpath |
| ss res_scale=0.8 cap_scale=0.8 | outpath | djpp_ps | <= 10 |  | not measured | the loop's row period_jitter_dj, on ideal taps; no spec/outpath/*/command.log or run.log in build/signoff/xing_x3ss_outpath |
| ss res_scale=0.8 cap_scale=0.8 | div4 | div4_start_ok | = 1 |  | not measured | div4 bench: 1 expected; no spec/div4/*/command.log or run.log in build/signoff/xing_x3ss_div4 |
| ss res_scale=0.8 cap_scale=0.8 | div4 | div4_mhz | 299.7 to 300.3 |  | not measured | div4 bench: 300 expected (within 0.1 %); no spec/div4/*/command.log or run.log in build/signoff/xing_x3ss_div4 |
| ss res_scale=0.8 cap_scale=0.8 | div4 | div4_mhz_600 | 149.85 to 150.15 |  | not measured | div4 bench: 150 expected (within 0.1 %); no spec/div4/*/command.log or run.log in build/signoff/xing_x3ss_div4 |
| ss res_scale=0.8 cap_scale=0.8 | model | lock_time | <= 1000 cycles | 370.2 | met |  |
| ss res_scale=0.8 cap_scale=0.8 | model | loop_bandwidth | <= 0.05 | 0.030381 | met |  |
| ss res_scale=0.8 cap_scale=0.8 | model | g_max | <= 0.26 | 0.17378 | met | the design review R23: G <= 0.26 |
| ff res_scale=1.2 cap_scale=1.2 | line | range_high_doubled_wire | >= 4.8 GHz | 10.471 | met | stated at ss only |
| ff res_scale=1.2 cap_scale=1.2 | line | range_low | <= 2.4 GHz | 1.1122 | met |  |
| ff res_scale=1.2 cap_scale=1.2 | line | range_high | >= 4.8 GHz | 10.848 | met |  |
| ff res_scale=1.2 cap_scale=1.2 | line | band_overlap | >= 10 % | 50.039 | met |  |
| ff res_scale=1.2 cap_scale=1.2 | vwin | accept_margin_low | >= 20 mV |  | not measured | no spec/vwin/*/command.log or run.log in build/signoff/xing_x3ff_vwin |
| ff res_scale=1.2 cap_scale=1.2 | vwin | accept_margin_high | >= 20 mV |  | not measured | no spec/vwin/*/command.log or run.log in build/signoff/xing_x3ff_vwin |
| ff res_scale=1.2 cap_scale=1.2 | pfd | pfd_first_pair_ok | = 1 | 1 | met | pfd bench: 1 expected |
| ff res_scale=1.2 cap_scale=1.2 | pfd | pfd_sign_600_ok | = 1 | 1 | met | pfd bench: 1 expected |
| ff res_scale=1.2 cap_scale=1.2 | pfd | pfd_overlap_ps | <= 40 | 20.708 | met | pfd bench: limit 40 ps at ss |
| ff res_scale=1.2 cap_scale=1.2 | cdet | cdet_early_08 | = 1 |  | not measured | cdet bench: 1 expected; no spec/cdet/*/command.log or run.log in build/signoff/xing_x3ff_cdet |
| ff res_scale=1.2 cap_scale=1.2 | cdet | cdet_early_12 | = 0 |  | not measured | cdet bench: 0 expected; no spec/cdet/*/command.log or run.log in build/signoff/xing_x3ff_cdet |
| ff res_scale=1.2 cap_scale=1.2 | cdet | cdet_win_ok_lock | = 1 |  | not measured | cdet bench: 1 expected; no spec/cdet/*/command.log or run.log in build/signoff/xing_x3ff_cdet |
| ff res_scale=1.2 cap_scale=1.2 | cdet | cdet_win_ok_late12 | = 1 |  | not measured | cdet bench: 1 expected; no spec/cdet/*/command.log or run.log in build/signoff/xing_x3ff_cdet |
| ff res_scale=1.2 cap_scale=1.2 | cdet | cdet_win_ok_late6 | = 0 |  | not measured | cdet bench: 0 expected; no spec/cdet/*/command.log or run.log in build/signoff/xing_x3ff_cdet |
| ff res_scale=1.2 cap_scale=1.2 | cdet | cdet_win_ok_early12 | = 1 |  | not measured | cdet bench: 1 expected; no spec/cdet/*/command.log or run.log in build/signoff/xing_x3ff_cdet |
| ff res_scale=1.2 cap_scale=1.2 | cdet | cdet_win_ok_early6 | = 0 |  | not measured | cdet bench: 0 expected; no spec/cdet/*/command.log or run.log in build/signoff/xing_x3ff_cdet |
| ff res_scale=1.2 cap_scale=1.2 | cdet | cdet_win_ok_harm | = 0 |  | not measured | cdet bench: 0 expected; no spec/cdet/*/command.log or run.log in build/signoff/xing_x3ff_cdet |
| ff res_scale=1.2 cap_scale=1.2 | cdet | cdet_dnc_count_08 | = 2 |  | not measured | cdet bench: 2 expected; no spec/cdet/*/command.log or run.log in build/signoff/xing_x3ff_cdet |
| ff res_scale=1.2 cap_scale=1.2 | cdet | cdet_dnc_blocked | = 1 |  | not measured | cdet bench: 1 expected; no spec/cdet/*/command.log or run.log in build/signoff/xing_x3ff_cdet |
| ff res_scale=1.2 cap_scale=1.2 | cdet | cdet_early_08_600 | = 1 |  | not measured | cdet bench: 1 expected; no spec/cdet/*/command.log or run.log in build/signoff/xing_x3ff_cdet |
| ff res_scale=1.2 cap_scale=1.2 | cdet | cdet_early_12_600 | = 0 |  | not measured | cdet bench: 0 expected; no spec/cdet/*/command.log or run.log in build/signoff/xing_x3ff_cdet |
| ff res_scale=1.2 cap_scale=1.2 | cdet | cdet_win_ok_lock_600 | = 1 |  | not measured | cdet bench: 1 expected; no spec/cdet/*/command.log or run.log in build/signoff/xing_x3ff_cdet |
| ff res_scale=1.2 cap_scale=1.2 | cdet | cdet_win_ok_harm_600 | = 0 |  | not measured | cdet bench: 0 expected; no spec/cdet/*/command.log or run.log in build/signoff/xing_x3ff_cdet |
| ff res_scale=1.2 cap_scale=1.2 | cdet | cdet_dnc_count_08_600 | = 2 |  | not measured | cdet bench: 2 expected; no spec/cdet/*/command.log or run.log in build/signoff/xing_x3ff_cdet |
| ff res_scale=1.2 cap_scale=1.2 | cdet | cdet_dnc_blocked_600 | = 1 |  | not measured | cdet bench: 1 expected; no spec/cdet/*/command.log or run.log in build/signoff/xing_x3ff_cdet |
| ff res_scale=1.2 cap_scale=1.2 | refdet | refdet_ok_running | = 1 |  | not measured | refdet bench: 1 expected; no spec/refdet/*/command.log or run.log in build/signoff/xing_x3ff_refdet |
| ff res_scale=1.2 cap_scale=1.2 | refdet | refdet_fall_ns | >= 3.3 |  | not measured | refdet bench: at least 3.3 ns wanted at the fastest corner; no spec/refdet/*/command.log or run.log in build/signoff/xing_x3ff_refdet |
| ff res_scale=1.2 cap_scale=1.2 | outpath | arm_hold_ok | = 1 |  | not measured | outpath bench: 1 expected; no spec/outpath/*/command.log or run.log in build/signoff/xing_x3ff_outpath |
| ff res_scale=1.2 cap_scale=1.2 | outpath | first_toggle_ok | = 1 |  | not measured | outpath bench: 1 expected; no spec/outpath/*/command.log or run.log in build/signoff/xing_x3ff_outpath |
| ff res_scale=1.2 cap_scale=1.2 | outpath | quad_lag_ps | 78 to 130 |  | not measured | the loop's row quadrature_order, on ideal taps; no spec/outpath/*/command.log or run.log in build/signoff/xing_x3ff_outpath |
| ff res_scale=1.2 cap_scale=1.2 | outpath | duty_pct | 45 to 55 |  | not measured | the loop's row duty_cycle, on ideal taps; no spec/outpath/*/command.log or run.log in build/signoff/xing_x3ff_outpath |
| ff res_scale=1.2 cap_scale=1.2 | outpath | djpp_ps | <= 10 |  | not measured | the loop's row period_jitter_dj, on ideal taps; no spec/outpath/*/command.log or run.log in build/signoff/xing_x3ff_outpath |
| ff res_scale=1.2 cap_scale=1.2 | div4 | div4_start_ok | = 1 |  | not measured | div4 bench: 1 expected; no spec/div4/*/command.log or run.log in build/signoff/xing_x3ff_div4 |
| ff res_scale=1.2 cap_scale=1.2 | div4 | div4_mhz | 299.7 to 300.3 |  | not measured | div4 bench: 300 expected (within 0.1 %); no spec/div4/*/command.log or run.log in build/signoff/xing_x3ff_div4 |
| ff res_scale=1.2 cap_scale=1.2 | div4 | div4_mhz_600 | 149.85 to 150.15 |  | not measured | div4 bench: 150 expected (within 0.1 %); no spec/div4/*/command.log or run.log in build/signoff/xing_x3ff_div4 |
| ff res_scale=1.2 cap_scale=1.2 | model | lock_time | <= 1000 cycles | 511.4 | met |  |
| ff res_scale=1.2 cap_scale=1.2 | model | loop_bandwidth | <= 0.05 | 0.033251 | met |  |
| ff res_scale=1.2 cap_scale=1.2 | model | g_max | <= 0.26 | 0.18854 | met | the design review R23: G <= 0.26 |
| ff_cold res_scale=1.2 cap_scale=1.2 | line | range_high_doubled_wire | >= 4.8 GHz | 12.772 | met | stated at ss only |
| ff_cold res_scale=1.2 cap_scale=1.2 | line | range_low | <= 2.4 GHz | 1.2664 | met |  |
| ff_cold res_scale=1.2 cap_scale=1.2 | line | range_high | >= 4.8 GHz | 13.219 | met |  |
| ff_cold res_scale=1.2 cap_scale=1.2 | line | band_overlap | >= 10 % | 55.148 | met |  |
| ff_cold res_scale=1.2 cap_scale=1.2 | vwin | accept_margin_low | >= 20 mV |  | not measured | no spec/vwin/*/command.log or run.log in build/signoff/xing_x3ffcold_vwin |
| ff_cold res_scale=1.2 cap_scale=1.2 | vwin | accept_margin_high | >= 20 mV |  | not measured | no spec/vwin/*/command.log or run.log in build/signoff/xing_x3ffcold_vwin |
| ff_cold res_scale=1.2 cap_scale=1.2 | pfd | pfd_first_pair_ok | = 1 | 1 | met | pfd bench: 1 expected |
| ff_cold res_scale=1.2 cap_scale=1.2 | pfd | pfd_sign_600_ok | = 1 | 1 | met | pfd bench: 1 expected |
| ff_cold res_scale=1.2 cap_scale=1.2 | pfd | pfd_overlap_ps | <= 40 | 17.649 | met | pfd bench: limit 40 ps at ss |
| ff_cold res_scale=1.2 cap_scale=1.2 | cdet | cdet_early_08 | = 1 |  | not measured | cdet bench: 1 expected; no spec/cdet/*/command.log or run.log in build/signoff/xing_x3ffcold_cdet |
| ff_cold res_scale=1.2 cap_scale=1.2 | cdet | cdet_early_12 | = 0 |  | not measured | cdet bench: 0 expected; no spec/cdet/*/command.log or run.log in build/signoff/xing_x3ffcold_cdet |
| ff_cold res_scale=1.2 cap_scale=1.2 | cdet | cdet_win_ok_lock | = 1 |  | not measured | cdet bench: 1 expected; no spec/cdet/*/command.log or run.log in build/signoff/xing_x3ffcold_cdet |
| ff_cold res_scale=1.2 cap_scale=1.2 | cdet | cdet_win_ok_late12 | = 1 |  | not measured | cdet bench: 1 expected; no spec/cdet/*/command.log or run.log in build/signoff/xing_x3ffcold_cdet |
| ff_cold res_scale=1.2 cap_scale=1.2 | cdet | cdet_win_ok_late6 | = 0 |  | not measured | cdet bench: 0 expected; no spec/cdet/*/command.log or run.log in build/signoff/xing_x3ffcold_cdet |
| ff_cold res_scale=1.2 cap_scale=1.2 | cdet | cdet_win_ok_early12 | = 1 |  | not measured | cdet bench: 1 expected; no spec/cdet/*/command.log or run.log in build/signoff/xing_x3ffcold_cdet |
| ff_cold res_scale=1.2 cap_scale=1.2 | cdet | cdet_win_ok_early6 | = 0 |  | not measured | cdet bench: 0 expected; no spec/cdet/*/command.log or run.log in build/signoff/xing_x3ffcold_cdet |
| ff_cold res_scale=1.2 cap_scale=1.2 | cdet | cdet_win_ok_harm | = 0 |  | not measured | cdet bench: 0 expected; no spec/cdet/*/command.log or run.log in build/signoff/xing_x3ffcold_cdet |
| ff_cold res_scale=1.2 cap_scale=1.2 | cdet | cdet_dnc_count_08 | = 2 |  | not measured | cdet bench: 2 expected; no spec/cdet/*/command.log or run.log in build/signoff/xing_x3ffcold_cdet |
| ff_cold res_scale=1.2 cap_scale=1.2 | cdet | cdet_dnc_blocked | = 1 |  | not measured | cdet bench: 1 expected; no spec/cdet/*/command.log or run.log in build/signoff/xing_x3ffcold_cdet |
| ff_cold res_scale=1.2 cap_scale=1.2 | cdet | cdet_early_08_600 | = 1 |  | not measured | cdet bench: 1 expected; no spec/cdet/*/command.log or run.log in build/signoff/xing_x3ffcold_cdet |
| ff_cold res_scale=1.2 cap_scale=1.2 | cdet | cdet_early_12_600 | = 0 |  | not measured | cdet bench: 0 expected; no spec/cdet/*/command.log or run.log in build/signoff/xing_x3ffcold_cdet |
| ff_cold res_scale=1.2 cap_scale=1.2 | cdet | cdet_win_ok_lock_600 | = 1 |  | not measured | cdet bench: 1 expected; no spec/cdet/*/command.log or run.log in build/signoff/xing_x3ffcold_cdet |
| ff_cold res_scale=1.2 cap_scale=1.2 | cdet | cdet_win_ok_harm_600 | = 0 |  | not measured | cdet bench: 0 expected; no spec/cdet/*/command.log or run.log in build/signoff/xing_x3ffcold_cdet |
| ff_cold res_scale=1.2 cap_scale=1.2 | cdet | cdet_dnc_count_08_600 | = 2 |  | not measured | cdet bench: 2 expected; no spec/cdet/*/command.log or run.log in build/signoff/xing_x3ffcold_cdet |
| ff_cold res_scale=1.2 cap_scale=1.2 | cdet | cdet_dnc_blocked_600 | = 1 |  | not measured | cdet bench: 1 expected; no spec/cdet/*/command.log or run.log in build/signoff/xing_x3ffcold_cdet |
| ff_cold res_scale=1.2 cap_scale=1.2 | refdet | refdet_ok_running | = 1 |  | not measured | refdet bench: 1 expected; no spec/refdet/*/command.log or run.log in build/signoff/xing_x3ffcold_refdet |
| ff_cold res_scale=1.2 cap_scale=1.2 | refdet | refdet_fall_ns | >= 3.3 |  | not measured | refdet bench: at least 3.3 ns wanted at the fastest corner; no spec/refdet/*/command.log or run.log in build/signoff/xing_x3ffcold_refdet |
| ff_cold res_scale=1.2 cap_scale=1.2 | outpath | arm_hold_ok | = 1 |  | not measured | outpath bench: 1 expected; no spec/outpath/*/command.log or run.log in build/signoff/xing_x3ffcold_outpath |
| ff_cold res_scale=1.2 cap_scale=1.2 | outpath | first_toggle_ok | = 1 |  | not measured | outpath bench: 1 expected; no spec/outpath/*/command.log or run.log in build/signoff/xing_x3ffcold_outpath |
| ff_cold res_scale=1.2 cap_scale=1.2 | outpath | quad_lag_ps | 78 to 130 |  | not measured | the loop's row quadrature_order, on ideal taps; no spec/outpath/*/command.log or run.log in build/signoff/xing_x3ffcold_outpath |
| ff_cold res_scale=1.2 cap_scale=1.2 | outpath | duty_pct | 45 to 55 |  | not measured | the loop's row duty_cycle, on ideal taps; no spec/outpath/*/command.log or run.log in build/signoff/xing_x3ffcold_outpath |
| ff_cold res_scale=1.2 cap_scale=1.2 | outpath | djpp_ps | <= 10 |  | not measured | the loop's row period_jitter_dj, on ideal taps; no spec/outpath/*/command.log or run.log in build/signoff/xing_x3ffcold_outpath |
| ff_cold res_scale=1.2 cap_scale=1.2 | div4 | div4_start_ok | = 1 |  | not measured | div4 bench: 1 expected; no spec/div4/*/command.log or run.log in build/signoff/xing_x3ffcold_div4 |
| ff_cold res_scale=1.2 cap_scale=1.2 | div4 | div4_mhz | 299.7 to 300.3 |  | not measured | div4 bench: 300 expected (within 0.1 %); no spec/div4/*/command.log or run.log in build/signoff/xing_x3ffcold_div4 |
| ff_cold res_scale=1.2 cap_scale=1.2 | div4 | div4_mhz_600 | 149.85 to 150.15 |  | not measured | div4 bench: 150 expected (within 0.1 %); no spec/div4/*/command.log or run.log in build/signoff/xing_x3ffcold_div4 |
| ff_cold res_scale=1.2 cap_scale=1.2 | model | lock_time | <= 1000 cycles | 707.4 | met |  |
| ff_cold res_scale=1.2 cap_scale=1.2 | model | loop_bandwidth | <= 0.05 | 0.044356 | met |  |
| ff_cold res_scale=1.2 cap_scale=1.2 | model | g_max | <= 0.26 | 0.24323 | met | the design review R23: G <= 0.26 |

## The whole loop at X1 (ss temp=-40)

- form: form not printed; loop_gain (the transistors' G) , G by the fit , the model's G ; correction , settled 
- transistors' phase error a cycle, ps: (not printed); settled at  ps; overshoot past it  ps (not measured)
- vctl's change over each pair after the first, uV: 1345.4 1327.4 -410.3 -597.8 -534.6 -474.2 -414.5 -364.2 -319.5; the bench: zero net charge at -11.601 ps (fit rms 437.80 uV over 9 pairs, OVER 5 % of their span); dv/de 152.15 uV/ps, G = -dv/de x K_line = 0.529; correction right
- the model's settling run from the preset, phase error a cycle after arm, ps: 24.52 24.52 21.08 17.57 14.63 12.26 10.24 8.40 6.73 6.00 4.73 3.92 3.17 2.41 2.02 1.52 1.08 0.93 0.57 0.48 0.34 -0.01 -0.08 -0.14 -0.22 -0.45 -0.48 -0.51 -0.52 -0.53 -0.54 -0.55 -0.56 -0.57 -0.58 -0.59 -0.60 -0.60 -0.61 -0.61 -0.62; settled at  ps; overshoot past it 0 ps (free of overshoot)
- what the figures mean here: the design failure note loop-fine-en-kick-cold

## Missed or not measured

- X1 `ss temp=-40` loop loop_settled: not measured; 1 of 1 runs gave no value: at ss temp=-40.0, the command of bench loop exited with 1: loop: model from the preset (30 s): arm at cycle 16.6, never locked; phase error a cycle after arm, ps: 24.52 24.52 21.08 17.57 14.63 12.26 10.24 8.40 6.73 6.00 4.73 3.92 3.17 2.41 2.02 1.52 1.08 0.93 0.57 0.48 0.34 -0.01 -0.08 -0.14 -0.22 -0.45 -0.48 -0.51 -0.52 -0.53 -0.54 -0.55 -0.56 -0.57 -0.58 ; see build/signoff/xing_x1_loop/spec/loop/ss_temp_-40.0/command.log
- X1 `ss temp=-40` loop loop_correction: not measured; 1 of 1 runs gave no value: at ss temp=-40.0, the command of bench loop exited with 1: loop: model from the preset (30 s): arm at cycle 16.6, never locked; phase error a cycle after arm, ps: 24.52 24.52 21.08 17.57 14.63 12.26 10.24 8.40 6.73 6.00 4.73 3.92 3.17 2.41 2.02 1.52 1.08 0.93 0.57 0.48 0.34 -0.01 -0.08 -0.14 -0.22 -0.45 -0.48 -0.51 -0.52 -0.53 -0.54 -0.55 -0.56 -0.57 -0.58 ; see build/signoff/xing_x1_loop/spec/loop/ss_temp_-40.0/command.log
- X1 `ss temp=-40` loop loop_start: not measured; 1 of 1 runs gave no value: at ss temp=-40.0, the command of bench loop exited with 1: loop: model from the preset (30 s): arm at cycle 16.6, never locked; phase error a cycle after arm, ps: 24.52 24.52 21.08 17.57 14.63 12.26 10.24 8.40 6.73 6.00 4.73 3.92 3.17 2.41 2.02 1.52 1.08 0.93 0.57 0.48 0.34 -0.01 -0.08 -0.14 -0.22 -0.45 -0.48 -0.51 -0.52 -0.53 -0.54 -0.55 -0.56 -0.57 -0.58 ; see build/signoff/xing_x1_loop/spec/loop/ss_temp_-40.0/command.log
- X1 `ss temp=-40` loop loop_lock_pairs: not measured; 1 of 1 runs gave no value: at ss temp=-40.0, the command of bench loop exited with 1: loop: model from the preset (30 s): arm at cycle 16.6, never locked; phase error a cycle after arm, ps: 24.52 24.52 21.08 17.57 14.63 12.26 10.24 8.40 6.73 6.00 4.73 3.92 3.17 2.41 2.02 1.52 1.08 0.93 0.57 0.48 0.34 -0.01 -0.08 -0.14 -0.22 -0.45 -0.48 -0.51 -0.52 -0.53 -0.54 -0.55 -0.56 -0.57 -0.58 ; see build/signoff/xing_x1_loop/spec/loop/ss_temp_-40.0/command.log
- X1 `ss temp=-40` loop power_allocation: not measured; 1 of 1 runs gave no value: at ss temp=-40.0, the command of bench loop exited with 1: loop: model from the preset (30 s): arm at cycle 16.6, never locked; phase error a cycle after arm, ps: 24.52 24.52 21.08 17.57 14.63 12.26 10.24 8.40 6.73 6.00 4.73 3.92 3.17 2.41 2.02 1.52 1.08 0.93 0.57 0.48 0.34 -0.01 -0.08 -0.14 -0.22 -0.45 -0.48 -0.51 -0.52 -0.53 -0.54 -0.55 -0.56 -0.57 -0.58 ; see build/signoff/xing_x1_loop/spec/loop/ss_temp_-40.0/command.log; stated at tt only
- X1 `ss temp=-40` loop quadrature_order: not measured; 1 of 1 runs gave no value: at ss temp=-40.0, the command of bench loop exited with 1: loop: model from the preset (30 s): arm at cycle 16.6, never locked; phase error a cycle after arm, ps: 24.52 24.52 21.08 17.57 14.63 12.26 10.24 8.40 6.73 6.00 4.73 3.92 3.17 2.41 2.02 1.52 1.08 0.93 0.57 0.48 0.34 -0.01 -0.08 -0.14 -0.22 -0.45 -0.48 -0.51 -0.52 -0.53 -0.54 -0.55 -0.56 -0.57 -0.58 ; see build/signoff/xing_x1_loop/spec/loop/ss_temp_-40.0/command.log
- X1 `ss temp=-40` loop locked: not measured; 1 of 1 runs gave no value: at ss temp=-40.0, the command of bench loop exited with 1: loop: model from the preset (30 s): arm at cycle 16.6, never locked; phase error a cycle after arm, ps: 24.52 24.52 21.08 17.57 14.63 12.26 10.24 8.40 6.73 6.00 4.73 3.92 3.17 2.41 2.02 1.52 1.08 0.93 0.57 0.48 0.34 -0.01 -0.08 -0.14 -0.22 -0.45 -0.48 -0.51 -0.52 -0.53 -0.54 -0.55 -0.56 -0.57 -0.58 ; see build/signoff/xing_x1_loop/spec/loop/ss_temp_-40.0/command.log
- X1 `ss temp=-40` loop locked_typical: not measured; 1 of 1 runs gave no value: at ss temp=-40.0, the command of bench loop exited with 1: loop: model from the preset (30 s): arm at cycle 16.6, never locked; phase error a cycle after arm, ps: 24.52 24.52 21.08 17.57 14.63 12.26 10.24 8.40 6.73 6.00 4.73 3.92 3.17 2.41 2.02 1.52 1.08 0.93 0.57 0.48 0.34 -0.01 -0.08 -0.14 -0.22 -0.45 -0.48 -0.51 -0.52 -0.53 -0.54 -0.55 -0.56 -0.57 -0.58 ; see build/signoff/xing_x1_loop/spec/loop/ss_temp_-40.0/command.log; stated at tt only
- X1 `ss temp=-40` loop output_frequency: not measured; 1 of 1 runs gave no value: at ss temp=-40.0, the command of bench loop exited with 1: loop: model from the preset (30 s): arm at cycle 16.6, never locked; phase error a cycle after arm, ps: 24.52 24.52 21.08 17.57 14.63 12.26 10.24 8.40 6.73 6.00 4.73 3.92 3.17 2.41 2.02 1.52 1.08 0.93 0.57 0.48 0.34 -0.01 -0.08 -0.14 -0.22 -0.45 -0.48 -0.51 -0.52 -0.53 -0.54 -0.55 -0.56 -0.57 -0.58 ; see build/signoff/xing_x1_loop/spec/loop/ss_temp_-40.0/command.log
- X1 `ss temp=-40` loop static_phase_error: not measured; 1 of 1 runs gave no value: at ss temp=-40.0, the command of bench loop exited with 1: loop: model from the preset (30 s): arm at cycle 16.6, never locked; phase error a cycle after arm, ps: 24.52 24.52 21.08 17.57 14.63 12.26 10.24 8.40 6.73 6.00 4.73 3.92 3.17 2.41 2.02 1.52 1.08 0.93 0.57 0.48 0.34 -0.01 -0.08 -0.14 -0.22 -0.45 -0.48 -0.51 -0.52 -0.53 -0.54 -0.55 -0.56 -0.57 -0.58 ; see build/signoff/xing_x1_loop/spec/loop/ss_temp_-40.0/command.log
- X1 `ss temp=-40` loop period_jitter_dj: not measured; 1 of 1 runs gave no value: at ss temp=-40.0, the command of bench loop exited with 1: loop: model from the preset (30 s): arm at cycle 16.6, never locked; phase error a cycle after arm, ps: 24.52 24.52 21.08 17.57 14.63 12.26 10.24 8.40 6.73 6.00 4.73 3.92 3.17 2.41 2.02 1.52 1.08 0.93 0.57 0.48 0.34 -0.01 -0.08 -0.14 -0.22 -0.45 -0.48 -0.51 -0.52 -0.53 -0.54 -0.55 -0.56 -0.57 -0.58 ; see build/signoff/xing_x1_loop/spec/loop/ss_temp_-40.0/command.log
- X1 `ss temp=-40` loop duty_cycle: not measured; 1 of 1 runs gave no value: at ss temp=-40.0, the command of bench loop exited with 1: loop: model from the preset (30 s): arm at cycle 16.6, never locked; phase error a cycle after arm, ps: 24.52 24.52 21.08 17.57 14.63 12.26 10.24 8.40 6.73 6.00 4.73 3.92 3.17 2.41 2.02 1.52 1.08 0.93 0.57 0.48 0.34 -0.01 -0.08 -0.14 -0.22 -0.45 -0.48 -0.51 -0.52 -0.53 -0.54 -0.55 -0.56 -0.57 -0.58 ; see build/signoff/xing_x1_loop/spec/loop/ss_temp_-40.0/command.log
- X1 `ss temp=-40` loop model_agreement: not measured; 1 of 1 runs gave no value: at ss temp=-40.0, the command of bench loop exited with 1: loop: model from the preset (30 s): arm at cycle 16.6, never locked; phase error a cycle after arm, ps: 24.52 24.52 21.08 17.57 14.63 12.26 10.24 8.40 6.73 6.00 4.73 3.92 3.17 2.41 2.02 1.52 1.08 0.93 0.57 0.48 0.34 -0.01 -0.08 -0.14 -0.22 -0.45 -0.48 -0.51 -0.52 -0.53 -0.54 -0.55 -0.56 -0.57 -0.58 ; see build/signoff/xing_x1_loop/spec/loop/ss_temp_-40.0/command.log
- X1 `ss temp=-40` loop power: not measured; 1 of 1 runs gave no value: at ss temp=-40.0, the command of bench loop exited with 1: loop: model from the preset (30 s): arm at cycle 16.6, never locked; phase error a cycle after arm, ps: 24.52 24.52 21.08 17.57 14.63 12.26 10.24 8.40 6.73 6.00 4.73 3.92 3.17 2.41 2.02 1.52 1.08 0.93 0.57 0.48 0.34 -0.01 -0.08 -0.14 -0.22 -0.45 -0.48 -0.51 -0.52 -0.53 -0.54 -0.55 -0.56 -0.57 -0.58 ; see build/signoff/xing_x1_loop/spec/loop/ss_temp_-40.0/command.log; stated at tt only
- X1 `ss temp=-40` loop power_stretch (stretch): not measured; 1 of 1 runs gave no value: at ss temp=-40.0, the command of bench loop exited with 1: loop: model from the preset (30 s): arm at cycle 16.6, never locked; phase error a cycle after arm, ps: 24.52 24.52 21.08 17.57 14.63 12.26 10.24 8.40 6.73 6.00 4.73 3.92 3.17 2.41 2.02 1.52 1.08 0.93 0.57 0.48 0.34 -0.01 -0.08 -0.14 -0.22 -0.45 -0.48 -0.51 -0.52 -0.53 -0.54 -0.55 -0.56 -0.57 -0.58 ; see build/signoff/xing_x1_loop/spec/loop/ss_temp_-40.0/command.log; stated at tt only
- X1 `ss temp=-40` loop loop_gain: not measured; the design review R23: G <= 0.26; not printed
- X1 `ss temp=-40` model lock_time: MISSED (1100 against <= 1000 cycles)
- X3 `ss res_scale=0.8 cap_scale=0.8` vwin accept_margin_low: not measured; no spec/vwin/*/command.log or run.log in build/signoff/xing_x3ss_vwin
- X3 `ss res_scale=0.8 cap_scale=0.8` vwin accept_margin_high: not measured; no spec/vwin/*/command.log or run.log in build/signoff/xing_x3ss_vwin
- X3 `ss res_scale=0.8 cap_scale=0.8` cdet cdet_early_08: not measured; cdet bench: 1 expected; no spec/cdet/*/command.log or run.log in build/signoff/xing_x3ss_cdet
- X3 `ss res_scale=0.8 cap_scale=0.8` cdet cdet_early_12: not measured; cdet bench: 0 expected; no spec/cdet/*/command.log or run.log in build/signoff/xing_x3ss_cdet
- X3 `ss res_scale=0.8 cap_scale=0.8` cdet cdet_win_ok_lock: not measured; cdet bench: 1 expected; no spec/cdet/*/command.log or run.log in build/signoff/xing_x3ss_cdet
- X3 `ss res_scale=0.8 cap_scale=0.8` cdet cdet_win_ok_late12: not measured; cdet bench: 1 expected; no spec/cdet/*/command.log or run.log in build/signoff/xing_x3ss_cdet
- X3 `ss res_scale=0.8 cap_scale=0.8` cdet cdet_win_ok_late6: not measured; cdet bench: 0 expected; no spec/cdet/*/command.log or run.log in build/signoff/xing_x3ss_cdet
- X3 `ss res_scale=0.8 cap_scale=0.8` cdet cdet_win_ok_early12: not measured; cdet bench: 1 expected; no spec/cdet/*/command.log or run.log in build/signoff/xing_x3ss_cdet
- X3 `ss res_scale=0.8 cap_scale=0.8` cdet cdet_win_ok_early6: not measured; cdet bench: 0 expected; no spec/cdet/*/command.log or run.log in build/signoff/xing_x3ss_cdet
- X3 `ss res_scale=0.8 cap_scale=0.8` cdet cdet_win_ok_harm: not measured; cdet bench: 0 expected; no spec/cdet/*/command.log or run.log in build/signoff/xing_x3ss_cdet
- X3 `ss res_scale=0.8 cap_scale=0.8` cdet cdet_dnc_count_08: not measured; cdet bench: 2 expected; no spec/cdet/*/command.log or run.log in build/signoff/xing_x3ss_cdet
- X3 `ss res_scale=0.8 cap_scale=0.8` cdet cdet_dnc_blocked: not measured; cdet bench: 1 expected; no spec/cdet/*/command.log or run.log in build/signoff/xing_x3ss_cdet
- X3 `ss res_scale=0.8 cap_scale=0.8` cdet cdet_early_08_600: not measured; cdet bench: 1 expected; no spec/cdet/*/command.log or run.log in build/signoff/xing_x3ss_cdet
- X3 `ss res_scale=0.8 cap_scale=0.8` cdet cdet_early_12_600: not measured; cdet bench: 0 expected; no spec/cdet/*/command.log or run.log in build/signoff/xing_x3ss_cdet
- X3 `ss res_scale=0.8 cap_scale=0.8` cdet cdet_win_ok_lock_600: not measured; cdet bench: 1 expected; no spec/cdet/*/command.log or run.log in build/signoff/xing_x3ss_cdet
- X3 `ss res_scale=0.8 cap_scale=0.8` cdet cdet_win_ok_harm_600: not measured; cdet bench: 0 expected; no spec/cdet/*/command.log or run.log in build/signoff/xing_x3ss_cdet
- X3 `ss res_scale=0.8 cap_scale=0.8` cdet cdet_dnc_count_08_600: not measured; cdet bench: 2 expected; no spec/cdet/*/command.log or run.log in build/signoff/xing_x3ss_cdet
- X3 `ss res_scale=0.8 cap_scale=0.8` cdet cdet_dnc_blocked_600: not measured; cdet bench: 1 expected; no spec/cdet/*/command.log or run.log in build/signoff/xing_x3ss_cdet
- X3 `ss res_scale=0.8 cap_scale=0.8` refdet refdet_ok_running: not measured; refdet bench: 1 expected; no spec/refdet/*/command.log or run.log in build/signoff/xing_x3ss_refdet
- X3 `ss res_scale=0.8 cap_scale=0.8` refdet refdet_fall_ns: not measured; refdet bench: at least 3.3 ns wanted at the fastest corner; no spec/refdet/*/command.log or run.log in build/signoff/xing_x3ss_refdet
- X3 `ss res_scale=0.8 cap_scale=0.8` outpath arm_hold_ok: not measured; outpath bench: 1 expected; no spec/outpath/*/command.log or run.log in build/signoff/xing_x3ss_outpath
- X3 `ss res_scale=0.8 cap_scale=0.8` outpath first_toggle_ok: not measured; outpath bench: 1 expected; no spec/outpath/*/command.log or run.log in build/signoff/xing_x3ss_outpath
- X3 `ss res_scale=0.8 cap_scale=0.8` outpath quad_lag_ps: not measured; the loop's row quadrature_order, on ideal taps; no spec/outpath/*/command.log or run.log in build/signoff/xing_x3ss_outpath
- X3 `ss res_scale=0.8 cap_scale=0.8` outpath duty_pct: not measured; the loop's row duty_cycle, on ideal taps; no spec/outpath/*/command.log or run.log in build/signoff/xing_x3ss_outpath
- X3 `ss res_scale=0.8 cap_scale=0.8` outpath djpp_ps: not measured; the loop's row period_jitter_dj, on ideal taps; no spec/outpath/*/command.log or run.log in build/signoff/xing_x3ss_outpath
- X3 `ss res_scale=0.8 cap_scale=0.8` div4 div4_start_ok: not measured; div4 bench: 1 expected; no spec/div4/*/command.log or run.log in build/signoff/xing_x3ss_div4
- X3 `ss res_scale=0.8 cap_scale=0.8` div4 div4_mhz: not measured; div4 bench: 300 expected (within 0.1 %); no spec/div4/*/command.log or run.log in build/signoff/xing_x3ss_div4
- X3 `ss res_scale=0.8 cap_scale=0.8` div4 div4_mhz_600: not measured; div4 bench: 150 expected (within 0.1 %); no spec/div4/*/command.log or run.log in build/signoff/xing_x3ss_div4
- X3 `ff res_scale=1.2 cap_scale=1.2` vwin accept_margin_low: not measured; no spec/vwin/*/command.log or run.log in build/signoff/xing_x3ff_vwin
- X3 `ff res_scale=1.2 cap_scale=1.2` vwin accept_margin_high: not measured; no spec/vwin/*/command.log or run.log in build/signoff/xing_x3ff_vwin
- X3 `ff res_scale=1.2 cap_scale=1.2` cdet cdet_early_08: not measured; cdet bench: 1 expected; no spec/cdet/*/command.log or run.log in build/signoff/xing_x3ff_cdet
- X3 `ff res_scale=1.2 cap_scale=1.2` cdet cdet_early_12: not measured; cdet bench: 0 expected; no spec/cdet/*/command.log or run.log in build/signoff/xing_x3ff_cdet
- X3 `ff res_scale=1.2 cap_scale=1.2` cdet cdet_win_ok_lock: not measured; cdet bench: 1 expected; no spec/cdet/*/command.log or run.log in build/signoff/xing_x3ff_cdet
- X3 `ff res_scale=1.2 cap_scale=1.2` cdet cdet_win_ok_late12: not measured; cdet bench: 1 expected; no spec/cdet/*/command.log or run.log in build/signoff/xing_x3ff_cdet
- X3 `ff res_scale=1.2 cap_scale=1.2` cdet cdet_win_ok_late6: not measured; cdet bench: 0 expected; no spec/cdet/*/command.log or run.log in build/signoff/xing_x3ff_cdet
- X3 `ff res_scale=1.2 cap_scale=1.2` cdet cdet_win_ok_early12: not measured; cdet bench: 1 expected; no spec/cdet/*/command.log or run.log in build/signoff/xing_x3ff_cdet
- X3 `ff res_scale=1.2 cap_scale=1.2` cdet cdet_win_ok_early6: not measured; cdet bench: 0 expected; no spec/cdet/*/command.log or run.log in build/signoff/xing_x3ff_cdet
- X3 `ff res_scale=1.2 cap_scale=1.2` cdet cdet_win_ok_harm: not measured; cdet bench: 0 expected; no spec/cdet/*/command.log or run.log in build/signoff/xing_x3ff_cdet
- X3 `ff res_scale=1.2 cap_scale=1.2` cdet cdet_dnc_count_08: not measured; cdet bench: 2 expected; no spec/cdet/*/command.log or run.log in build/signoff/xing_x3ff_cdet
- X3 `ff res_scale=1.2 cap_scale=1.2` cdet cdet_dnc_blocked: not measured; cdet bench: 1 expected; no spec/cdet/*/command.log or run.log in build/signoff/xing_x3ff_cdet
- X3 `ff res_scale=1.2 cap_scale=1.2` cdet cdet_early_08_600: not measured; cdet bench: 1 expected; no spec/cdet/*/command.log or run.log in build/signoff/xing_x3ff_cdet
- X3 `ff res_scale=1.2 cap_scale=1.2` cdet cdet_early_12_600: not measured; cdet bench: 0 expected; no spec/cdet/*/command.log or run.log in build/signoff/xing_x3ff_cdet
- X3 `ff res_scale=1.2 cap_scale=1.2` cdet cdet_win_ok_lock_600: not measured; cdet bench: 1 expected; no spec/cdet/*/command.log or run.log in build/signoff/xing_x3ff_cdet
- X3 `ff res_scale=1.2 cap_scale=1.2` cdet cdet_win_ok_harm_600: not measured; cdet bench: 0 expected; no spec/cdet/*/command.log or run.log in build/signoff/xing_x3ff_cdet
- X3 `ff res_scale=1.2 cap_scale=1.2` cdet cdet_dnc_count_08_600: not measured; cdet bench: 2 expected; no spec/cdet/*/command.log or run.log in build/signoff/xing_x3ff_cdet
- X3 `ff res_scale=1.2 cap_scale=1.2` cdet cdet_dnc_blocked_600: not measured; cdet bench: 1 expected; no spec/cdet/*/command.log or run.log in build/signoff/xing_x3ff_cdet
- X3 `ff res_scale=1.2 cap_scale=1.2` refdet refdet_ok_running: not measured; refdet bench: 1 expected; no spec/refdet/*/command.log or run.log in build/signoff/xing_x3ff_refdet
- X3 `ff res_scale=1.2 cap_scale=1.2` refdet refdet_fall_ns: not measured; refdet bench: at least 3.3 ns wanted at the fastest corner; no spec/refdet/*/command.log or run.log in build/signoff/xing_x3ff_refdet
- X3 `ff res_scale=1.2 cap_scale=1.2` outpath arm_hold_ok: not measured; outpath bench: 1 expected; no spec/outpath/*/command.log or run.log in build/signoff/xing_x3ff_outpath
- X3 `ff res_scale=1.2 cap_scale=1.2` outpath first_toggle_ok: not measured; outpath bench: 1 expected; no spec/outpath/*/command.log or run.log in build/signoff/xing_x3ff_outpath
- X3 `ff res_scale=1.2 cap_scale=1.2` outpath quad_lag_ps: not measured; the loop's row quadrature_order, on ideal taps; no spec/outpath/*/command.log or run.log in build/signoff/xing_x3ff_outpath
- X3 `ff res_scale=1.2 cap_scale=1.2` outpath duty_pct: not measured; the loop's row duty_cycle, on ideal taps; no spec/outpath/*/command.log or run.log in build/signoff/xing_x3ff_outpath
- X3 `ff res_scale=1.2 cap_scale=1.2` outpath djpp_ps: not measured; the loop's row period_jitter_dj, on ideal taps; no spec/outpath/*/command.log or run.log in build/signoff/xing_x3ff_outpath
- X3 `ff res_scale=1.2 cap_scale=1.2` div4 div4_start_ok: not measured; div4 bench: 1 expected; no spec/div4/*/command.log or run.log in build/signoff/xing_x3ff_div4
- X3 `ff res_scale=1.2 cap_scale=1.2` div4 div4_mhz: not measured; div4 bench: 300 expected (within 0.1 %); no spec/div4/*/command.log or run.log in build/signoff/xing_x3ff_div4
- X3 `ff res_scale=1.2 cap_scale=1.2` div4 div4_mhz_600: not measured; div4 bench: 150 expected (within 0.1 %); no spec/div4/*/command.log or run.log in build/signoff/xing_x3ff_div4
- X3 `ff_cold res_scale=1.2 cap_scale=1.2` vwin accept_margin_low: not measured; no spec/vwin/*/command.log or run.log in build/signoff/xing_x3ffcold_vwin
- X3 `ff_cold res_scale=1.2 cap_scale=1.2` vwin accept_margin_high: not measured; no spec/vwin/*/command.log or run.log in build/signoff/xing_x3ffcold_vwin
- X3 `ff_cold res_scale=1.2 cap_scale=1.2` cdet cdet_early_08: not measured; cdet bench: 1 expected; no spec/cdet/*/command.log or run.log in build/signoff/xing_x3ffcold_cdet
- X3 `ff_cold res_scale=1.2 cap_scale=1.2` cdet cdet_early_12: not measured; cdet bench: 0 expected; no spec/cdet/*/command.log or run.log in build/signoff/xing_x3ffcold_cdet
- X3 `ff_cold res_scale=1.2 cap_scale=1.2` cdet cdet_win_ok_lock: not measured; cdet bench: 1 expected; no spec/cdet/*/command.log or run.log in build/signoff/xing_x3ffcold_cdet
- X3 `ff_cold res_scale=1.2 cap_scale=1.2` cdet cdet_win_ok_late12: not measured; cdet bench: 1 expected; no spec/cdet/*/command.log or run.log in build/signoff/xing_x3ffcold_cdet
- X3 `ff_cold res_scale=1.2 cap_scale=1.2` cdet cdet_win_ok_late6: not measured; cdet bench: 0 expected; no spec/cdet/*/command.log or run.log in build/signoff/xing_x3ffcold_cdet
- X3 `ff_cold res_scale=1.2 cap_scale=1.2` cdet cdet_win_ok_early12: not measured; cdet bench: 1 expected; no spec/cdet/*/command.log or run.log in build/signoff/xing_x3ffcold_cdet
- X3 `ff_cold res_scale=1.2 cap_scale=1.2` cdet cdet_win_ok_early6: not measured; cdet bench: 0 expected; no spec/cdet/*/command.log or run.log in build/signoff/xing_x3ffcold_cdet
- X3 `ff_cold res_scale=1.2 cap_scale=1.2` cdet cdet_win_ok_harm: not measured; cdet bench: 0 expected; no spec/cdet/*/command.log or run.log in build/signoff/xing_x3ffcold_cdet
- X3 `ff_cold res_scale=1.2 cap_scale=1.2` cdet cdet_dnc_count_08: not measured; cdet bench: 2 expected; no spec/cdet/*/command.log or run.log in build/signoff/xing_x3ffcold_cdet
- X3 `ff_cold res_scale=1.2 cap_scale=1.2` cdet cdet_dnc_blocked: not measured; cdet bench: 1 expected; no spec/cdet/*/command.log or run.log in build/signoff/xing_x3ffcold_cdet
- X3 `ff_cold res_scale=1.2 cap_scale=1.2` cdet cdet_early_08_600: not measured; cdet bench: 1 expected; no spec/cdet/*/command.log or run.log in build/signoff/xing_x3ffcold_cdet
- X3 `ff_cold res_scale=1.2 cap_scale=1.2` cdet cdet_early_12_600: not measured; cdet bench: 0 expected; no spec/cdet/*/command.log or run.log in build/signoff/xing_x3ffcold_cdet
- X3 `ff_cold res_scale=1.2 cap_scale=1.2` cdet cdet_win_ok_lock_600: not measured; cdet bench: 1 expected; no spec/cdet/*/command.log or run.log in build/signoff/xing_x3ffcold_cdet
- X3 `ff_cold res_scale=1.2 cap_scale=1.2` cdet cdet_win_ok_harm_600: not measured; cdet bench: 0 expected; no spec/cdet/*/command.log or run.log in build/signoff/xing_x3ffcold_cdet
- X3 `ff_cold res_scale=1.2 cap_scale=1.2` cdet cdet_dnc_count_08_600: not measured; cdet bench: 2 expected; no spec/cdet/*/command.log or run.log in build/signoff/xing_x3ffcold_cdet
- X3 `ff_cold res_scale=1.2 cap_scale=1.2` cdet cdet_dnc_blocked_600: not measured; cdet bench: 1 expected; no spec/cdet/*/command.log or run.log in build/signoff/xing_x3ffcold_cdet
- X3 `ff_cold res_scale=1.2 cap_scale=1.2` refdet refdet_ok_running: not measured; refdet bench: 1 expected; no spec/refdet/*/command.log or run.log in build/signoff/xing_x3ffcold_refdet
- X3 `ff_cold res_scale=1.2 cap_scale=1.2` refdet refdet_fall_ns: not measured; refdet bench: at least 3.3 ns wanted at the fastest corner; no spec/refdet/*/command.log or run.log in build/signoff/xing_x3ffcold_refdet
- X3 `ff_cold res_scale=1.2 cap_scale=1.2` outpath arm_hold_ok: not measured; outpath bench: 1 expected; no spec/outpath/*/command.log or run.log in build/signoff/xing_x3ffcold_outpath
- X3 `ff_cold res_scale=1.2 cap_scale=1.2` outpath first_toggle_ok: not measured; outpath bench: 1 expected; no spec/outpath/*/command.log or run.log in build/signoff/xing_x3ffcold_outpath
- X3 `ff_cold res_scale=1.2 cap_scale=1.2` outpath quad_lag_ps: not measured; the loop's row quadrature_order, on ideal taps; no spec/outpath/*/command.log or run.log in build/signoff/xing_x3ffcold_outpath
- X3 `ff_cold res_scale=1.2 cap_scale=1.2` outpath duty_pct: not measured; the loop's row duty_cycle, on ideal taps; no spec/outpath/*/command.log or run.log in build/signoff/xing_x3ffcold_outpath
- X3 `ff_cold res_scale=1.2 cap_scale=1.2` outpath djpp_ps: not measured; the loop's row period_jitter_dj, on ideal taps; no spec/outpath/*/command.log or run.log in build/signoff/xing_x3ffcold_outpath
- X3 `ff_cold res_scale=1.2 cap_scale=1.2` div4 div4_start_ok: not measured; div4 bench: 1 expected; no spec/div4/*/command.log or run.log in build/signoff/xing_x3ffcold_div4
- X3 `ff_cold res_scale=1.2 cap_scale=1.2` div4 div4_mhz: not measured; div4 bench: 300 expected (within 0.1 %); no spec/div4/*/command.log or run.log in build/signoff/xing_x3ffcold_div4
- X3 `ff_cold res_scale=1.2 cap_scale=1.2` div4 div4_mhz_600: not measured; div4 bench: 150 expected (within 0.1 %); no spec/div4/*/command.log or run.log in build/signoff/xing_x3ffcold_div4

## A later record: X3; vwin, refdet

Commit 6f8dab8 "The vwin and refdet decks as command benches (vwin_command, refdet_command: benches/deck_command.py runs a deck bench's own deck unchanged on signoff's header and netlist, every .meas it names printed or exit 1); python -m cieda.crossings runs them where a point scales a passive (X3) and judges their rows from the printed figures; a run of some points or benches adds its own record, naming its commit and command, below those in runs/crossings.md" (tree clean); made 2026-12-23 13:33 by `python -m cieda.crossings --only X3 vwin refdet --cores 1`.

Its runs stand for their points and benches in place of the records above; each is read as the first record says. Where a point scales a passive (X3), vwin and refdet run as the command benches vwin_command and refdet_command: the same decks, unchanged, on signoff's header and netlist (signoff refuses res_scale and cap_scale on a deck bench whose own text never names them, though these decks' cells use them); their rows are judged from the figures they print.

### Runs

| crossing | point | bench | run folder | exit | core (s) | wall (s) | finished | problem |
|---|---|---|---|---|---|---|---|---|
| X3 | ss res_scale=0.8 cap_scale=0.8 | vwin (as vwin_command) | build/signoff/xing_x3ss_vwin | 0 | 8 | 10 | 2026-12-23 13:33 |  |
| X3 | ss res_scale=0.8 cap_scale=0.8 | refdet (as refdet_command) | build/signoff/xing_x3ss_refdet | 0 | 5 | 5 | 2026-12-23 13:33 |  |
| X3 | ff res_scale=1.2 cap_scale=1.2 | vwin (as vwin_command) | build/signoff/xing_x3ff_vwin | 0 | 8 | 10 | 2026-12-23 13:34 |  |
| X3 | ff res_scale=1.2 cap_scale=1.2 | refdet (as refdet_command) | build/signoff/xing_x3ff_refdet | 0 | 5 | 5 | 2026-12-23 13:34 |  |
| X3 | ff_cold res_scale=1.2 cap_scale=1.2 | vwin (as vwin_command) | build/signoff/xing_x3ffcold_vwin | 0 | 9 | 10 | 2026-12-23 13:34 |  |
| X3 | ff_cold res_scale=1.2 cap_scale=1.2 | refdet (as refdet_command) | build/signoff/xing_x3ffcold_refdet | 0 | 5 | 5 | 2026-12-23 13:34 |  |

### X3: passives against transistors

| point | bench | row or check | limit | figure | status | note |
|---|---|---|---|---|---|---|
| ss res_scale=0.8 cap_scale=0.8 | vwin | accept_margin_low | >= 20 mV | 63.954 | met | accept_margin_lo_mv as vwin_command printed it |
| ss res_scale=0.8 cap_scale=0.8 | vwin | accept_margin_high | >= 20 mV | 24.172 | met | accept_margin_hi_mv as vwin_command printed it |
| ss res_scale=0.8 cap_scale=0.8 | refdet | refdet_ok_running | = 1 | 1 | met | refdet bench: 1 expected |
| ss res_scale=0.8 cap_scale=0.8 | refdet | refdet_fall_ns | >= 3.3 | 8.1504 | met | refdet bench: at least 3.3 ns wanted at the fastest corner |
| ff res_scale=1.2 cap_scale=1.2 | vwin | accept_margin_low | >= 20 mV | 92.532 | met | accept_margin_lo_mv as vwin_command printed it |
| ff res_scale=1.2 cap_scale=1.2 | vwin | accept_margin_high | >= 20 mV | 31.701 | met | accept_margin_hi_mv as vwin_command printed it |
| ff res_scale=1.2 cap_scale=1.2 | refdet | refdet_ok_running | = 1 | 1 | met | refdet bench: 1 expected |
| ff res_scale=1.2 cap_scale=1.2 | refdet | refdet_fall_ns | >= 3.3 | 6.3171 | met | refdet bench: at least 3.3 ns wanted at the fastest corner |
| ff_cold res_scale=1.2 cap_scale=1.2 | vwin | accept_margin_low | >= 20 mV | 73.272 | met | accept_margin_lo_mv as vwin_command printed it |
| ff_cold res_scale=1.2 cap_scale=1.2 | vwin | accept_margin_high | >= 20 mV | 27.431 | met | accept_margin_hi_mv as vwin_command printed it |
| ff_cold res_scale=1.2 cap_scale=1.2 | refdet | refdet_ok_running | = 1 | 1 | met | refdet bench: 1 expected |
| ff_cold res_scale=1.2 cap_scale=1.2 | refdet | refdet_fall_ns | >= 3.3 | 5.4417 | met | refdet bench: at least 3.3 ns wanted at the fastest corner |

### Missed or not measured

- none

## A later record: X4; loop

Commit efb5a34 "Crossing X4, typical and cold: tt at -40 C (0.7 V, res/cap x1.0), where the whole loop bench runs as at X1 (LOOP_AT names both points; the record's whole-loop section a point each, X4's naming the failure note pump-window-cold-stack); the crossings' record lists X4 in its header; tests for X4's jobs, commands and record" (tree clean); made 2026-12-23 15:16 by `python -m cieda.crossings --only X4 loop --cores 1`.

Its runs stand for their points and benches in place of the records above; each is read as the first record says.

### Loop gain G and lock time

| crossing | point | model g_max | model lock_cycles | model bw_ratio | loop loop_gain | R23 |
|---|---|---|---|---|---|---|
| X4 | tt temp=-40 |  |  |  | 0.17726 | G <= 0.26 |

### Runs

| crossing | point | bench | run folder | exit | core (s) | wall (s) | finished | problem |
|---|---|---|---|---|---|---|---|---|
| X4 | tt temp=-40 | loop | build/signoff/xing_x4_loop | 1 | 491 | 495 | 2026-12-23 15:24 |  |

### X4: typical and cold

| point | bench | row or check | limit | figure | status | note |
|---|---|---|---|---|---|---|
| tt temp=-40 | loop | loop_settled | >= 1 | 1 | met |  |
| tt temp=-40 | loop | loop_correction | >= 1 | 1 | met |  |
| tt temp=-40 | loop | loop_start | <= 1 ps | 0.13587 | met |  |
| tt temp=-40 | loop | loop_lock_pairs | >= 3 | 4 | met |  |
| tt temp=-40 | loop | loop_offset_agreement | <= 1 ps | 0.28452 | met |  |
| tt temp=-40 | loop | power_allocation | <= 1.5 mW | 0.56818 | met | stated at tt only |
| tt temp=-40 | loop | quadrature_order | 78 to 130 ps | 104.49 | met |  |
| tt temp=-40 | loop | locked | >= 1 | 0 | MISSED |  |
| tt temp=-40 | loop | locked_typical | >= 1 | 0 | MISSED | stated at tt only |
| tt temp=-40 | loop | output_frequency | 4.79 to 4.81 GHz | 4.8 | met |  |
| tt temp=-40 | loop | static_phase_error | <= 6 ps | 1.3724 | met |  |
| tt temp=-40 | loop | period_jitter_dj | <= 10 ps | 1.6747 | met |  |
| tt temp=-40 | loop | duty_cycle | 45 to 55 % | 50.062 | met |  |
| tt temp=-40 | loop | model_agreement | <= 20 % | 8.7016 | met |  |
| tt temp=-40 | loop | power | <= 13 mW | 0.56818 | met | stated at tt only |
| tt temp=-40 | loop | power_stretch (stretch) | <= 7 mW | 0.56818 | met | stated at tt only |
| tt temp=-40 | loop | loop_gain | <= 0.26 | 0.17726 | met | the design review R23: G <= 0.26 |

### The whole loop at X4 (tt temp=-40)

- form: the specification's two runs; loop_gain (the transistors' G) 0.17726, G by the fit 0.20642, the model's G 0.20477; correction 1, settled 1
- transistors' phase error a cycle, ps: (not printed); settled at -1.3724 ps; overshoot past it  ps (not measured)
- vctl's change over each pair after the first, uV: 2.3 3.4 2.3 -200.4 -172.4 -141.5 -116.3 -89.4 -79.0; the bench: zero net charge at -1.372 ps (fit rms 1.49 uV over 9 pairs, under 5 % of their span); dv/de 50.46 uV/ps, G = -dv/de x K_line = 0.177; correction right
- the model's settling run from the preset, phase error a cycle after arm, ps: 25.35 25.35 20.37 15.89 12.46 9.66 7.55 5.87 4.33 3.15 2.33 1.63 1.16 0.69 0.28 0.09 -0.03 -0.33 -0.39 -0.44 -0.51 -0.62 -0.93 -0.91 -0.90 -0.89 -0.88 -0.87 -0.86 -0.85 -0.83 -0.81 -0.78 -0.74; settled at -0.76362 ps; overshoot past it 0.16638 ps (free of overshoot)
- what the figures mean here: the design failure note pump-window-cold-stack

### Missed or not measured

- X4 `tt temp=-40` loop locked: MISSED (0 against >= 1)
- X4 `tt temp=-40` loop locked_typical: MISSED (0 against >= 1); stated at tt only

## A later record: X1, X4; loop, model

Commit aaab1a3 "CI shares: model 23 core-minutes (its drift step and seven cold starts at 50 % duty), loop 20, loop600 31, logic 4, from .ci/run on a clean clone of commit 0df9dfc; they add up to 149.5 as before" (tree clean); made 2026-12-24 03:44 by `python -m cieda.crossings --only X1 X4 model loop --cores 3`.

Its runs stand for their points and benches in place of the records above; each is read as the first record says.

### Loop gain G and lock time

| crossing | point | model g_max | model lock_cycles | model bw_ratio | loop loop_gain | R23 |
|---|---|---|---|---|---|---|
| X1 | ss temp=-40 | 0.19117 | 426.6 | 0.033767 | 0.13407 | G <= 0.26 |
| X4 | tt temp=-40 | 0.22979 | 511.2 | 0.041554 | 0.17601 | G <= 0.26 |

### Runs

| crossing | point | bench | run folder | exit | core (s) | wall (s) | finished | problem |
|---|---|---|---|---|---|---|---|---|
| X1 | ss temp=-40 | loop | build/signoff/xing_x1_loop | 0 | 378 | 380 | 2026-12-24 03:50 |  |
| X1 | ss temp=-40 | model | build/signoff/xing_x1_model | 0 | 340 | 255 | 2026-12-24 03:48 |  |
| X4 | tt temp=-40 | loop | build/signoff/xing_x4_loop | 0 | 425 | 425 | 2026-12-24 03:55 |  |
| X4 | tt temp=-40 | model | build/signoff/xing_x4_model | 0 | 350 | 275 | 2026-12-24 03:55 |  |

### X1: slow and cold

| point | bench | row or check | limit | figure | status | note |
|---|---|---|---|---|---|---|
| ss temp=-40 | loop | loop_settled | >= 1 | 1 | met |  |
| ss temp=-40 | loop | loop_correction | >= 1 | 1 | met |  |
| ss temp=-40 | loop | loop_start | <= 1 ps | 0.039464 | met |  |
| ss temp=-40 | loop | loop_lock_pairs | >= 3 | 4 | met |  |
| ss temp=-40 | loop | loop_offset_agreement | <= 1 ps | 0.07122 | met |  |
| ss temp=-40 | loop | power_allocation | <= 1.5 mW | 0.37788 | met | stated at tt only |
| ss temp=-40 | loop | quadrature_order | 78 to 130 ps | 104.51 | met |  |
| ss temp=-40 | loop | locked | >= 1 | 1 | met |  |
| ss temp=-40 | loop | locked_typical | >= 1 | 1 | met | stated at tt only |
| ss temp=-40 | loop | output_frequency | 4.79 to 4.81 GHz | 4.8 | met |  |
| ss temp=-40 | loop | static_phase_error | <= 6 ps | 1.8115 | met |  |
| ss temp=-40 | loop | period_jitter_dj | <= 10 ps | 2.5182 | met |  |
| ss temp=-40 | loop | duty_cycle | 45 to 55 % | 49.859 | met |  |
| ss temp=-40 | loop | model_agreement | <= 20 % | 7.6885 | met |  |
| ss temp=-40 | loop | power | <= 13 mW | 0.37788 | met | stated at tt only |
| ss temp=-40 | loop | power_stretch (stretch) | <= 7 mW | 0.37788 | met | stated at tt only |
| ss temp=-40 | loop | loop_gain | <= 0.26 | 0.13407 | met | the design review R23: G <= 0.26 |
| ss temp=-40 | model | drift_margin | >= 0 mV | 66.7 | met |  |
| ss temp=-40 | model | lock_time | <= 1000 cycles | 426.6 | met |  |
| ss temp=-40 | model | loop_bandwidth | <= 0.05 | 0.033767 | met |  |
| ss temp=-40 | model | g_max | <= 0.26 | 0.19117 | met | the design review R23: G <= 0.26 |

### X4: typical and cold

| point | bench | row or check | limit | figure | status | note |
|---|---|---|---|---|---|---|
| tt temp=-40 | loop | loop_settled | >= 1 | 1 | met |  |
| tt temp=-40 | loop | loop_correction | >= 1 | 1 | met |  |
| tt temp=-40 | loop | loop_start | <= 1 ps | 0.13662 | met |  |
| tt temp=-40 | loop | loop_lock_pairs | >= 3 | 4 | met |  |
| tt temp=-40 | loop | loop_offset_agreement | <= 1 ps | 0.26702 | met |  |
| tt temp=-40 | loop | power_allocation | <= 1.5 mW | 0.56806 | met | stated at tt only |
| tt temp=-40 | loop | quadrature_order | 78 to 130 ps | 104.48 | met |  |
| tt temp=-40 | loop | locked | >= 1 | 1 | met |  |
| tt temp=-40 | loop | locked_typical | >= 1 | 1 | met | stated at tt only |
| tt temp=-40 | loop | output_frequency | 4.79 to 4.81 GHz | 4.8 | met |  |
| tt temp=-40 | loop | static_phase_error | <= 6 ps | 1.355 | met |  |
| tt temp=-40 | loop | period_jitter_dj | <= 10 ps | 1.7038 | met |  |
| tt temp=-40 | loop | duty_cycle | 45 to 55 % | 50.065 | met |  |
| tt temp=-40 | loop | model_agreement | <= 20 % | 6.951 | met |  |
| tt temp=-40 | loop | power | <= 13 mW | 0.56806 | met | stated at tt only |
| tt temp=-40 | loop | power_stretch (stretch) | <= 7 mW | 0.56806 | met | stated at tt only |
| tt temp=-40 | loop | loop_gain | <= 0.26 | 0.17601 | met | the design review R23: G <= 0.26 |
| tt temp=-40 | model | drift_margin | >= 0 mV | 69 | met |  |
| tt temp=-40 | model | lock_time | <= 1000 cycles | 511.2 | met |  |
| tt temp=-40 | model | loop_bandwidth | <= 0.05 | 0.041554 | met |  |
| tt temp=-40 | model | g_max | <= 0.26 | 0.22979 | met | the design review R23: G <= 0.26 |

### The whole loop at X1 (ss temp=-40)

- form: the specification's two runs; loop_gain (the transistors' G) 0.13407, G by the fit 0.15609, the model's G 0.16381; correction 1, settled 1
- transistors' phase error a cycle, ps: (not printed); settled at -1.8115 ps; overshoot past it  ps (not measured)
- vctl's change over each pair after the first, uV: -1.8 -1.3 -1.2 -153.0 -139.0 -118.7 -99.7 -86.9 -74.1; the bench: zero net charge at -1.811 ps (fit rms 1.02 uV over 9 pairs, under 5 % of their span); dv/de 37.71 uV/ps, G = -dv/de x K_line = 0.134; correction right
- the model's settling run from the preset, phase error a cycle after arm, ps: 25.43 25.43 21.36 17.81 14.54 12.03 9.88 7.78 6.47 5.12 3.96 2.93 2.25 1.50 0.99 0.53 0.12 -0.14 -0.50 -0.59 -0.65 -0.72 -1.20 -1.22 -1.25 -1.28 -1.31 -1.34 -1.42 -1.45 -1.48 -1.50 -1.53 -1.55 -1.58 -1.59 -1.60 -1.61 -1.62 -1.69 -1.86; settled at -1.5265 ps; overshoot past it 0.33354 ps (free of overshoot)
- what the figures mean here: the design failure note loop-fine-en-kick-cold

### The whole loop at X4 (tt temp=-40)

- form: the specification's two runs; loop_gain (the transistors' G) 0.17601, G by the fit 0.20642, the model's G 0.20477; correction 1, settled 1
- transistors' phase error a cycle, ps: (not printed); settled at -1.355 ps; overshoot past it  ps (not measured)
- vctl's change over each pair after the first, uV: 2.6 2.6 1.0 -202.0 -169.8 -141.0 -115.0 -90.9 -77.6; the bench: zero net charge at -1.355 ps (fit rms 1.11 uV over 9 pairs, under 5 % of their span); dv/de 50.10 uV/ps, G = -dv/de x K_line = 0.176; correction right
- the model's settling run from the preset, phase error a cycle after arm, ps: 25.35 25.35 20.37 15.89 12.46 9.66 7.55 5.87 4.33 3.15 2.33 1.63 1.16 0.69 0.28 0.09 -0.03 -0.33 -0.39 -0.44 -0.51 -0.62 -0.93 -0.91 -0.90 -0.89 -0.88 -0.87 -0.86 -0.85 -0.83 -0.81 -0.78 -0.73; settled at -0.76346 ps; overshoot past it 0.16654 ps (free of overshoot)
- what the figures mean here: the design failure note pump-window-cold-stack

### Missed or not measured

- none

## A later record: X3; vwin, drift

Commit f68b0b7 "The drift bench: a part locked at either end of -40 to 125 C held while the die moves to the other end (benches/drift.py, no row: the model fitted and searched at both ends at the corner's process, supply and passives, 0.6 to 1.2 GHz in 0.1 GHz steps, each band's lock point at the other end on the transistor line's short chain against the vwin block's trips there); the crossings run it at X3's ss and ff points and expect drift_ends_margin_mv at least 0 and every search locked (ff_cold's point is ff's there); the cold start moves from the model bench into cieda.modeldeck.cold_start, shared by both" (tree clean); made 2026-12-24 10:56 by `python -m cieda.crossings --only X3 vwin drift --cores 3`.

Its runs stand for their points and benches in place of the records above; each is read as the first record says. Where a point scales a passive (X3), vwin and refdet run as the command benches vwin_command and refdet_command: the same decks, unchanged, on signoff's header and netlist (signoff refuses res_scale and cap_scale on a deck bench whose own text never names them, though these decks' cells use them); their rows are judged from the figures they print.

### Runs

| crossing | point | bench | run folder | exit | core (s) | wall (s) | finished | problem |
|---|---|---|---|---|---|---|---|---|
| X3 | ss res_scale=0.8 cap_scale=0.8 | vwin (as vwin_command) | build/signoff/xing_x3ss_vwin | 0 | 22 | 25 | 2026-12-24 10:56 |  |
| X3 | ss res_scale=0.8 cap_scale=0.8 | drift | build/signoff/xing_x3ss_drift | 0 | 876 | 535 | 2026-12-24 11:05 |  |
| X3 | ff res_scale=1.2 cap_scale=1.2 | vwin (as vwin_command) | build/signoff/xing_x3ff_vwin | 0 | 20 | 20 | 2026-12-24 10:57 |  |
| X3 | ff res_scale=1.2 cap_scale=1.2 | drift | build/signoff/xing_x3ff_drift | 0 | 957 | 595 | 2026-12-24 11:15 |  |
| X3 | ff_cold res_scale=1.2 cap_scale=1.2 | vwin (as vwin_command) | build/signoff/xing_x3ffcold_vwin | 0 | 21 | 25 | 2026-12-24 10:57 |  |

### X3: passives against transistors

| point | bench | row or check | limit | figure | status | note |
|---|---|---|---|---|---|---|
| ss res_scale=0.8 cap_scale=0.8 | vwin | accept_margin_low | >= 20 mV | 46.623 | met | accept_margin_lo_mv as vwin_command printed it |
| ss res_scale=0.8 cap_scale=0.8 | vwin | accept_margin_high | >= 20 mV | 9.7146 | MISSED | accept_margin_hi_mv as vwin_command printed it |
| ss res_scale=0.8 cap_scale=0.8 | drift | drift_ends_margin_mv | >= 0 | -25.4 | MISSED | drift bench: a part locked at either end keeps its lock at the other |
| ss res_scale=0.8 cap_scale=0.8 | drift | drift_not_locked | = 0 | 0 | met | drift bench: every search locks |
| ff res_scale=1.2 cap_scale=1.2 | vwin | accept_margin_low | >= 20 mV | 51.955 | met | accept_margin_lo_mv as vwin_command printed it |
| ff res_scale=1.2 cap_scale=1.2 | vwin | accept_margin_high | >= 20 mV | 121.43 | met | accept_margin_hi_mv as vwin_command printed it |
| ff res_scale=1.2 cap_scale=1.2 | drift | drift_ends_margin_mv | >= 0 | 64.2 | met | drift bench: a part locked at either end keeps its lock at the other |
| ff res_scale=1.2 cap_scale=1.2 | drift | drift_not_locked | = 0 | 0 | met | drift bench: every search locks |
| ff_cold res_scale=1.2 cap_scale=1.2 | vwin | accept_margin_low | >= 20 mV | 52.143 | met | accept_margin_lo_mv as vwin_command printed it |
| ff_cold res_scale=1.2 cap_scale=1.2 | vwin | accept_margin_high | >= 20 mV | 218.89 | met | accept_margin_hi_mv as vwin_command printed it |

### Missed or not measured

- X3 `ss res_scale=0.8 cap_scale=0.8` vwin accept_margin_high: MISSED (9.7146 against >= 20 mV); accept_margin_hi_mv as vwin_command printed it
- X3 `ss res_scale=0.8 cap_scale=0.8` drift drift_ends_margin_mv: MISSED (-25.4 against >= 0); drift bench: a part locked at either end keeps its lock at the other

## A later record: X3; vwin, drift

Commit dc4a88c "vwin: vih's threshold from the resistor string (tih 0.493 of vdd, Rs0 710k over the old string's top) in place of the NMOS diode fed from pb, its comparator's pair at 16:1 (n kT/q ln 16, 0.28 mV/K) in place of 8:1, so vih follows no resistor spread: the diode's current, (vdd - Vgs) / Rref, and the pair's step grew with it, vih 26 mV higher at -40 C with resistors x0.8 than x1.2 at ss, where a part locked cold in band 2 at 1.0 GHz passed vhi by 125 C. DC sweeps of the block (modelfit's) over tt, ss, ff x -40, 25, 125 C x res_scale 0.8, 1.0, 1.2: vih within 1.5 mV over the resistors' spread (26 to 38 mV before), at tt as before to 0.2 mV (0.405, 0.421, 0.448 V); ss 0.387, 0.403, 0.431 V; ff 0.421, 0.439, 0.465 V; the four ends' trips from a ramped supply agree with the DC-started ramp within 0.6 mV at tt, ss, ff, ff_cold and ss x0.8 at -40 and 125 C. The drift bench (signoff sim drift, uncommitted tree equal to this commit): drift_ends_margin_mv 45.6 mV at ss x0.8 (-25.4 before), 66.2 at ff x1.2 (64.2), at the corners 69.0 (tt), 29.0 (ss), 60.7 (ff); X3's vwin deck: accept_margin_high 60.2 mV at ss x0.8 (9.7 before)" (tree clean); made 2026-12-24 14:15 by `python -m cieda.crossings --only X3 vwin drift --cores 3`.

Its runs stand for their points and benches in place of the records above; each is read as the first record says. Where a point scales a passive (X3), vwin and refdet run as the command benches vwin_command and refdet_command: the same decks, unchanged, on signoff's header and netlist (signoff refuses res_scale and cap_scale on a deck bench whose own text never names them, though these decks' cells use them); their rows are judged from the figures they print.

### Runs

| crossing | point | bench | run folder | exit | core (s) | wall (s) | finished | problem |
|---|---|---|---|---|---|---|---|---|
| X3 | ss res_scale=0.8 cap_scale=0.8 | vwin (as vwin_command) | build/signoff/xing_x3ss_vwin | 0 | 22 | 25 | 2026-12-24 14:15 |  |
| X3 | ss res_scale=0.8 cap_scale=0.8 | drift | build/signoff/xing_x3ss_drift | 0 | 899 | 640 | 2026-12-24 14:26 |  |
| X3 | ff res_scale=1.2 cap_scale=1.2 | vwin (as vwin_command) | build/signoff/xing_x3ff_vwin | 0 | 18 | 20 | 2026-12-24 14:16 |  |
| X3 | ff res_scale=1.2 cap_scale=1.2 | drift | build/signoff/xing_x3ff_drift | 0 | 1006 | 740 | 2026-12-24 14:38 |  |
| X3 | ff_cold res_scale=1.2 cap_scale=1.2 | vwin (as vwin_command) | build/signoff/xing_x3ffcold_vwin | 0 | 23 | 25 | 2026-12-24 14:16 |  |

### X3: passives against transistors

| point | bench | row or check | limit | figure | status | note |
|---|---|---|---|---|---|---|
| ss res_scale=0.8 cap_scale=0.8 | vwin | accept_margin_low | >= 20 mV | 46.589 | met | accept_margin_lo_mv as vwin_command printed it |
| ss res_scale=0.8 cap_scale=0.8 | vwin | accept_margin_high | >= 20 mV | 60.244 | met | accept_margin_hi_mv as vwin_command printed it |
| ss res_scale=0.8 cap_scale=0.8 | drift | drift_ends_margin_mv | >= 0 | 45.6 | met | drift bench: a part locked at either end keeps its lock at the other |
| ss res_scale=0.8 cap_scale=0.8 | drift | drift_not_locked | = 0 | 0 | met | drift bench: every search locks |
| ff res_scale=1.2 cap_scale=1.2 | vwin | accept_margin_low | >= 20 mV | 51.828 | met | accept_margin_lo_mv as vwin_command printed it |
| ff res_scale=1.2 cap_scale=1.2 | vwin | accept_margin_high | >= 20 mV | 74.906 | met | accept_margin_hi_mv as vwin_command printed it |
| ff res_scale=1.2 cap_scale=1.2 | drift | drift_ends_margin_mv | >= 0 | 66.2 | met | drift bench: a part locked at either end keeps its lock at the other |
| ff res_scale=1.2 cap_scale=1.2 | drift | drift_not_locked | = 0 | 0 | met | drift bench: every search locks |
| ff_cold res_scale=1.2 cap_scale=1.2 | vwin | accept_margin_low | >= 20 mV | 51.881 | met | accept_margin_lo_mv as vwin_command printed it |
| ff_cold res_scale=1.2 cap_scale=1.2 | vwin | accept_margin_high | >= 20 mV | 178.65 | met | accept_margin_hi_mv as vwin_command printed it |

### Missed or not measured

- none
