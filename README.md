# Cieda

Cieda is a multiplying DLL clock generator for a system on chip, on ASAP7 low-threshold
FinFETs: a 0.6 to 1.2 GHz reference in, a 2.4 to 4.8 GHz clock (4x) and two quadrature 2x
clocks out, by triggered edge combining, at 0.7 V +/- 5 % from -40 to 125 C. It follows the
triggered edge-combining clock generator of "A 0.12GHz-1.4GHz DLL-based Clock Generator with a
Multiplied 4-phase Clock Using a 0.18 um CMOS Process" (Chi, Lee, Sim and Park): a reference DLL
with an extra detector for coarse lock, edge combiners with trigger latches, and a static XOR.
It is a pre-layout design on the kit's predictive models; every analog block is a transistor
circuit, the logic is synthesisable SystemVerilog.

## Block diagram

```
 ref -+->[D_in]-tap0->[S1]-tap1-> ... ->[S8]-tap8->[D_ld]-tap9     every stage: vctl pbias band[2:0]
      +->[div4]-> clk_l ->[cieda_ctrl]-> vctl_rst coarse_en fine_en arm band icp ; status
      +->[refdet]-> ref_ok (asynchronous reset of the logic)
 tap0,tap8 (tap4 retimes en) -> [pfd] ---- up/dn --+
 tap0..tap9 coarse, windows, harmonic -> [cdet] -dnc-+-> [cpump] -> vctl -> [lpf] ; [vwin] -> vhi vlo vih vil
 vctl -> [bias] -> pbias, iref                           ^ icp[1:0]      ^ vctl_rst
 taps 0,2,4,6 -> [ecomb A] -- c2i --+
 taps 1,3,5,7 -> [ecomb B] -- c2q --+-> [xor2s] -> [obuf] -> clk4x (10 fF load)
```

## Results

Figures of .ci/run on a clean clone of commit c185baf (table made by `python -m cieda.results` from that run's spec/values.csv; source: where each row's figure comes from).

| row | limit | bench | source | tt | ss | ff | ff_cold |
|---|---|---|---|---|---|---|---|
| range_low | <= 2.4 GHz | line | schematic (transistors) | 1.151 | 0.6816 | 1.7773 | 2.0288 |
| range_high | >= 4.8 GHz | line | schematic (transistors) | 8.5787 | 5.2416 | 11.373 | 13.897 |
| band_overlap | >= 10 % | line | schematic (transistors) | 68.053 | 60.005 | 72.408 | 74.956 |
| lock_time | <= 1000 cycles | model | model (fitted to the transistor blocks at the corner) | 491.4 | 382.2 | 759.4 | 787.4 |
| loop_bandwidth | <= 0.05 | model | model (fitted to the transistor blocks at the corner) | 0.036283 | 0.026128 | 0.031899 | 0.044363 |
| locked | >= 1 | loop | model's settling run (two runs; the search's run at loop600) | 1 | 1 | 1 | 1 |
| locked_typical | >= 1 | loop | model's settling run (two runs; the search's run at loop600) | 1 |  |  |  |
| output_frequency | 4.79 to 4.81 GHz | loop | schematic (transistors) | 4.8001 | 4.7994 | 4.7999 | 4.7995 |
| static_phase_error | <= 6 ps | loop | schematic (transistors) | 1.7162 | 0.70247 | 0.97363 | 0.36399 |
| locked_600 | >= 1 | loop600 | model's settling run (two runs; the search's run at loop600) | 1 | 1 | 1 | 1 |
| static_phase_error_600 | <= 6 ps | loop600 | schematic (transistors) | 1.6896 | 4.2908 | 2.8453 | 0.61374 |
| period_jitter_dj | <= 10 ps | loop | schematic (transistors) | 6.397 | 5.4217 | 6.7692 | 7.8825 |
| duty_cycle | 45 to 55 % | loop | schematic (transistors) | 50.155 | 49.73 | 50.345 | 50.532 |
| model_agreement | <= 20 % | loop | schematic and model | 3.6561 | 12.425 | 6.9826 | 13.163 |
| power | <= 13 mW | loop | schematic (transistors) | 0.20972 |  |  |  |
| power_stretch (stretch) | <= 7 mW | loop | schematic (transistors) | 0.20972 |  |  |  |
| tap_spacing | <= 4 ps | mismatch | schematic (transistors) | 3.1046 |  |  |  |
| static_phase_error_mismatch | <= 6 ps | spe_mismatch | schematic (transistors) | 26.254 | 17.226 | 10.96 | 13.299 |
| logic_bench | <= 0 | logic | model with the logic (RTL) | 0 |  |  |  |
| logic_cases | >= 6 | logic | model with the logic (RTL) | 19 |  |  |  |
| logic_reset | <= 0 | reset | logic simulation (RTL) | 0 |  |  |  |
| flow_period | <= 3.334 ns | flow | routed logic | 3.333 |  |  |  |
| flow_derate | >= 5 % | flow | routed logic | 5 |  |  |  |
| flow_violations | <= 0 | flow | routed logic | 0 |  |  |  |
| flow_setup_slow | >= 0 ns | flow | routed logic | 0.0282 |  |  |  |
| flow_hold_slow | >= 0 ns | flow | routed logic | 0.0417 |  |  |  |
| flow_setup_fast | >= 0 ns | flow | routed logic | 0.1082 |  |  |  |
| flow_hold_fast | >= 0 ns | flow | routed logic | 0.0181 |  |  |  |
| loop_settled | >= 1 | loop | model's settling run and the transistor run | 1 | 1 | 1 | 1 |
| loop_correction | >= 1 | loop | schematic (transistors) | 1 | 1 | 1 | 1 |
| loop600_settled | >= 1 | loop600 | model's settling run and the transistor run | 1 | 1 | 1 | 1 |
| loop600_correction | >= 1 | loop600 | schematic (transistors) | 1 | 1 | 1 | 1 |
| output_frequency_600 | 2.395 to 2.405 GHz | loop600 | schematic (transistors) | 2.3999 | 2.3998 | 2.4001 | 2.4001 |
| quadrature_order | 78 to 130 ps | loop | schematic (transistors) | 105.11 | 105.43 | 105.21 | 105.37 |
| accept_margin_low | >= 20 mV | pump | schematic (transistors) | 65.763 | 67.696 | 87.651 | 70.582 |
| accept_margin_high | >= 20 mV | pump | schematic (transistors) | 25.402 | 25.063 | 30.845 | 26.906 |
| band_search_coarse_rejection | >= 1 | seq | logic simulation (RTL) | 1 |  |  |  |
| sequence_cases | <= 0 | seq | logic simulation (RTL) | 0 |  |  |  |

The run was made on 2026-12-21 (its verdict SIGNOFF OPEN: the rows that failed, static_phase_error_mismatch and random_jitter, are on the pending list; nothing is signed off; both planted faults were caught). The row loop_gain_slow_cold, the model bench at the slow corner but -40 C, read G 0.201 (at most 0.26) in the same run. Rows of the specification not in this table have no figure from that run; `signoff/pending` lists each with its reason and figures. The run took 1976 s of wall time on 8 cores and 12455 s of processor time (207 minutes of one core). The commits after it change documents, records under runs/ and the wire-load script's scheduling only.

The loop and loop600 benches in that run (every analog block as transistors; the specification's two runs at every corner, as each single run was sized over 25 minutes; the settling run is the model fitted in the same bench with the logic through d_cosim, hold mode from a 22 ps step, cfg_lockcnt 4; the transistor run is 10 reference cycles in lock after 2 or 3 cycles of power-up, 2 ps steps, its static phase error the offset of zero net charge):

| corner | band, pump code | G by the fit | form | settling run (model): cycles, G | transistor run: cycles, preset | zero-charge offset (static phase error) | G from charge against error | correction | model_err_pct | transistor run, bench (s) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1, 2 | 0.171 | two runs (a single run: 50 cycles, about 31 minutes) | 50, 0.168 | 14 (3 before en), +7.0 ps | -1.72 ps | 0.152 | right | 3.7 % | 411, 711 |
| ss | 0, 3 | 0.081 | two runs (a single run: 79 cycles, about 49 minutes) | 79, 0.081 | 14 (3 before en), +4.9 ps | -0.70 ps | 0.065 | right | 12.4 % | 324, 654 |
| ff | 3, 1 | 0.154 | two runs (a single run: 53 cycles, about 33 minutes) | 53, 0.168 | 14 (3 before en), +7.2 ps | -0.97 ps | 0.136 | right | 7.0 % | 425, 670 |
| ff_cold | 4, 0 | 0.111 | two runs (a single run: 65 cycles, about 40 minutes) | 65, 0.128 | 14 (3 before en), +7.8 ps | +0.36 ps | 0.086 | right | 13.2 % | 499, 854 |

loop600:

| corner | band, pump code | G by the fit | form | settling run (model): cycles, G | transistor run: cycles, preset | zero-charge offset (static phase error) | G from charge against error | correction | model_err_pct | transistor run, bench (s) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 4, 0 | 0.118 | two runs (a single run: 62 cycles, about 72 minutes) | 62, 0.131 | 13 (2 before en), +12.3 ps | -1.69 ps | 0.083 | right | 16.1 % | 604, 900 |
| ss | 2, 1 | 0.104 | two runs (a single run: 67 cycles, about 78 minutes) | 67, 0.113 | 13 (2 before en), +8.9 ps | -4.29 ps | 0.055 | right | 21.0 % | 508, 789 |
| ff | 6, 0 | 0.134 | two runs (a single run: 57 cycles, about 66 minutes) | 57, 0.134 | 13 (2 before en), +11.8 ps | -2.85 ps | 0.116 | right | 6.8 % | 604, 846 |
| ff_cold | 7, 0 | 0.181 | two runs (a single run: 49 cycles, about 57 minutes) | 49, 0.181 | 13 (2 before en), +13.3 ps | -0.61 ps | 0.145 | right | 9.4 % | 691, 988 |

The model bench in that run (cold starts from reset in auto mode; cycles to lock, band, pump code):

| case | tt | ss | ff | ff_cold |
|---|---|---|---|---|
| 0.6 GHz | 491 (band 4, code 0) | 223 (band 2, code 1) | 715 (band 6, code 0) | 787 (band 7, code 0) |
| 0.75 GHz | 383 (band 3, code 1) | 299 (band 1, code 2) | 591 (band 5, code 0) | 767 (band 7, code 0) |
| 0.9 GHz | 227 (band 2, code 1) | 267 (band 1, code 2) | 523 (band 4, code 0) | 675 (band 6, code 0) |
| 1.05 GHz | 222 (band 2, code 1) | 358 (band 0, code 3) | 374 (band 3, code 1) | 470 (band 4, code 0) |
| 1.2 GHz | 210 (band 2, code 1) | 334 (band 0, code 3) | 230 (band 2, code 1) | 498 (band 4, code 0) |
| 0.6 GHz, 40 % | 407 (band 4, code 0) | 307 (band 1, code 2) | 759 (band 6, code 0) | 783 (band 7, code 0) |
| 0.6 GHz, 60 % | 459 (band 4, code 0) | 255 (band 2, code 1) | 679 (band 6, code 0) | 787 (band 7, code 0) |
| 1.2 GHz, 40 % | 266 (band 1, code 2) | 330 (band 0, code 3) | 226 (band 2, code 1) | 494 (band 4, code 0) |
| 1.2 GHz, 60 % | 234 (band 2, code 1) | 382 (band 0, code 3) | 250 (band 2, code 1) | 474 (band 4, code 0) |
| bw_ratio | 0.0363 | 0.0261 | 0.0319 | 0.0444 |
| G over the lock points | 0.034 to 0.204 | 0.039 to 0.151 | 0.035 to 0.182 | 0.033 to 0.243 |
| bench wall time (s) | 363 | 368 | 434 | 627 |

Recorded outside CI, each with its generator: runs/crossings.md (`python -m cieda.crossings`: every block bench and the model at five crossings of the specification's ranges, and the whole loop at the slow corner and -40 C; every row met, G at most 0.226), runs/loop-sweep.md (`python -m cieda.loopsweep`: the loop bench at 0.75, 0.9 and 1.05 GHz and at 1.2 GHz with 40 and 60 % duty, at tt; each locked, its static phase error within 1.8 ps), runs/wireload.md (`make wireload`: every transistor bench with the wire loads doubled; at ss the line no longer reaches 1.2 GHz inside the pump window and at tt the loop benches' line fit stops on its check, so those runs give no figure; at ff and ff_cold every loop row holds; signoff/pending, wireload, and failure note wireload-ss-range).

Plots: doc/tuning-tt.png (the line bench's measured points at tt) and doc/loop-lock-tt.png
(vctl, arm, locked and tap 8's phase error in the single-run loop bench at tt) were made by
`python -m cieda.plots` from the run folders of the CI run of commit d62af91, before the loop
deck's bias nodes were preset: the overshoot it shows was that start-up's (the design review R23).
doc/flow-layout.png is the logic's routed layout from the flow.

## Use

The main commands:

    make loop CORNER=tt     # the main job: the whole loop on transistors at 1.2 GHz from a preset
                            # vctl and phase error; prints output frequency, static phase error,
                            # period jitter and duty cycle (corners: tt ss ff ff_cold);
                            # FREF=0.9e9 DUTY=0.45 runs another reference (0.6 to 1.2 GHz) and
                            # duty (40 to 60 %) in the band that the logic's search settles on
    make loop600 CORNER=tt  # the same at 600 MHz in, 2.4 GHz out
    make model CORNER=ff    # the behavioural model fitted at the corner from the transistor blocks:
                            # cold starts from reset in auto mode at 0.6 to 1.2 GHz (40, 50, 60 %
                            # duty), each case's cycles to lock, band and pump code; the bandwidth
    make test               # the tests: pytest, then `signoff run signoff/cieda.toml` whole,
                            # then the pending list (signoff/pending)

`make loop CORNER=xx` with a corner that does not exist stops with an error that lists the
corners, and a reference or duty outside the specification's ranges stops before anything runs.
Other targets: `make line`, `make mismatch`, `make spe_mismatch` (one bench each, through
signoff), `make wireload` (every transistor row rerun with the wire loads doubled, the margins
at 0.15 and 0.3 fF side by side, recorded in runs/wireload.md), `make flow` (the logic through the
stock ASAP7 flow), `make build` (xschem netlists of the leaf cells, the logic for d_cosim, the
model's Verilog-A filter through OpenVAF). `python -m cieda.loopsweep` runs the loop bench at
other references and duties (runs/loop-sweep.md) and `python -m cieda.crossings` the block
benches at the crossings of the specification's ranges (runs/crossings.md). `make budget` and
`make datasheet` are not built yet: they stop with an error and are listed in signoff/pending.

How the transistor loop runs. A single transistor run with the logic, from reset in hold mode
through arm, settling and 16 measured cycles, is 50 to 80 reference cycles at 1.2 GHz (over 30
minutes of core at ss) and more at 600 MHz, beyond the 25 minutes a corner that the architecture
gives each run; each loop bench therefore sizes that run by count and, where it is over, runs the
specification's two runs: the settling run, the behavioural model fitted in the same bench with
the logic through d_cosim, from a phase step until settled and locked (the lock flag and the
settling), and ten reference cycles on transistors alone, started in lock (the logic's outputs as
sources in their lock state), from the model's settled error plus 2 ps (and the 1.5 to 1.8 mV that vctl sags as the line powers up). The transistor run shows
the count (fout), the correction's sign, and the static phase error as its own fixed point: the
offset at which the pump's net charge a cycle is zero, from each cycle's vctl change against its
phase error. Each figure names its run in the bench's log.

## Model and logic bench

`model/` holds the behavioural model, one block a file: the delay line as B-sources (each stage
two ramps, as the circuit's two inverters, its delay a table d(vctl, band) fitted at the corner),
the pump and the window comparators as B-sources at their measured charge per ps of phase error
and thresholds, the filter in Verilog-A (compiled by OpenVAF), and the pfd, cdet, combiners, XOR,
output buffer, div4 and refdet in XSPICE digital with every delay set from the transistor blocks.
The logic runs through d_cosim as in the transistor loop. `cieda.modelfit` fits the model from the
transistor blocks at the corner, in the bench that uses it (no result is shared between benches).
The model bench (`make model CORNER=xx`) runs nine cold starts from reset in auto mode and prints
each one's cycles to lock, band and code, and `bw_ratio`, the worst loop bandwidth over the lock
points of every in-range reference with each band at the logic's table code. The logic bench
closes the model's loop around the RTL in 19 self-checking cases (locks at five references, 40
and 60 % duty, a reference stop, steps in auto and hold mode, manual bands right and wrong, a
reset while locked, and search cases made in the fitted line: no band holds the reference, a gap,
lock points in each margin zone); each case states what it expects, and a miss stays listed. The
loop bench runs the model from the transistor run's preset and compares the two phase-step
responses (model_agreement).

## Sign-off

The project needs `signoff`, the sign-off command installed on this machine (`signoff help`).
`make test` runs `signoff run signoff/cieda.toml` on every landing; its last line is the
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is
on the pending list, `signoff/pending`, which CI prints: every row not met yet (with its
figure and reason) and every row, block and fault of the specification not built yet.
signoff's kind "models" does not check that every corner ran, that blocks are transistors, or
that a figure comes from a simulation; the benches see to those themselves (each runs at every
corner signoff gives it, instantiates only the listed transistor blocks and prints only what its
simulations measured). Every bench that feeds the reference (the line's input, div4, refdet)
drives it through benches/refdrv.sp, a clock buffer of kit devices behind a stated 200 ohm
source resistance that stands for the system's driver, never from an ideal source; the model's
deck, whose blocks draw nothing, drives it through the stated 200 ohm alone.

## Layout of the repository

`cells/` xschem leaf cells (gates, flip-flops, starved inverter) with the project's device
symbols; `spice/` the blocks (one hand-written subcircuit a file), the delay line level
(dline.sp) and the top (cieda_top.sp); `rtl/` the logic; `model/` the behavioural model, one
file a block (B-sources, the Verilog-A filter, XSPICE digital) and its top; `benches/` signoff
command benches;
`cieda/` Python measurements, deck builders and bench helpers, with `tests/`; `flow/` the
logic's flow configuration, SDC and script; `signoff/` the configuration, the locked limits'
copy and the pending list; `doc/` the design review table, design failure notes and plots;
`runs/` recorded results of make targets and sweeps run outside CI, each naming its generator,
commit and command.

The design's documents are the specification, the architecture, the design review and the
notes on this machine's tools, kept outside the repository; the design review table (in `doc/`)
answers the design review finding by finding: its fix, severity, the run that shows it, or what
is pending.
