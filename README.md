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

Figures of .ci/run on a clean clone of commit d62af91 (table made by `python -m cieda.results` from that run's spec/values.csv; source: where each row's figure comes from).

| row | limit | bench | source | tt | ss | ff | ff_cold |
|---|---|---|---|---|---|---|---|
| range_low | <= 2.4 GHz | line | schematic (transistors) | 1.151 | 0.6816 | 1.7773 | 2.0288 |
| range_high | >= 4.8 GHz | line | schematic (transistors) | 8.5787 | 5.2416 | 11.373 | 13.897 |
| band_overlap | >= 10 % | line | schematic (transistors) | 68.053 | 60.005 | 72.408 | 74.956 |
| lock_time | <= 1000 cycles | model | model (fitted to the transistor blocks at the corner) | 491.4 | 382.2 | 759.4 | 787.4 |
| loop_bandwidth | <= 0.05 | model | model (fitted to the transistor blocks at the corner) | 0.036283 | 0.026128 | 0.031899 | 0.044363 |
| locked_typical | >= 1 | loop | schematic (transistors) | 1 |  |  |  |
| power | <= 13 mW | loop | schematic (transistors) | 0.20875 |  |  |  |
| power_stretch (stretch) | <= 7 mW | loop | schematic (transistors) | 0.20875 |  |  |  |
| tap_spacing | <= 4 ps | mismatch | schematic (transistors) | 3.1046 |  |  |  |
| logic_bench | <= 0 | logic | model with the logic (RTL) | 0 |  |  |  |
| logic_cases | >= 6 | logic | model with the logic (RTL) | 19 |  |  |  |
| logic_reset | <= 0 | reset | logic simulation (RTL) | 0 |  |  |  |
| flow_period | <= 3.334 ns | flow | routed logic | 3.333 |  |  |  |
| flow_derate | >= 5 % | flow | routed logic | 5 |  |  |  |
| flow_violations | <= 0 | flow | routed logic | 0 |  |  |  |
| flow_setup_slow | >= 0 ns | flow | routed logic | 0.0313 |  |  |  |
| flow_hold_slow | >= 0 ns | flow | routed logic | 0.0443 |  |  |  |
| flow_setup_fast | >= 0 ns | flow | routed logic | 0.1106 |  |  |  |
| flow_hold_fast | >= 0 ns | flow | routed logic | 0.02 |  |  |  |
| accept_margin_low | >= 20 mV | pump | schematic (transistors) | 65.763 | 67.696 | 87.651 | 70.582 |
| accept_margin_high | >= 20 mV | pump | schematic (transistors) | 25.402 | 25.063 | 30.845 | 26.906 |
| band_search_coarse_rejection | >= 1 | seq | logic simulation (RTL) | 1 |  |  |  |
| sequence_cases | <= 0 | seq | logic simulation (RTL) | 0 |  |  |  |

The run was made on 2026-12-21; the commits after it leave the pump fault out of signoff's fault list, write the logic bench's test snippets from formulas and merge two equal branches of the logic, and were checked by pytest, the seq, reset, logic (tt) and flow benches and a whole .ci/run of commit 0b968e1, not by a whole run of the last commit. Rows of the specification not in this table have no figure from that run; `signoff/pending` lists each with its reason and figures. At ff_cold the loop bench's deck stops with "Timestep too small" about a cycle after arm, so the loop rows, which signoff judges over every corner, have no value in the table; their figures at tt, ss and ff are on the pending list (failure note loop-timestep-ff-cold). The verdict of that run was SIGNOFF OPEN: every row that failed is on the pending list; nothing is signed off.

The loop bench in that run (every analog block as transistors, the logic through d_cosim; hold mode at 1.2 GHz, cfg_lockcnt = 4, preset 22 ps late, 2 ps maximum step, figures over the last 16 reference cycles; arm rose at reference cycle 17.6):

| corner | band, pump code | reference cycles | G by the fit | G from the transistors' decay | model's G | model_err_pct | static phase error, signed | loop run, bench (s) |
|---|---|---|---|---|---|---|---|---|
| tt | 1, 2 | 50 | 0.171 | 0.286 | 0.173 | 36.9 % | -2.03 ps | 1343, 1624 |
| ss | 0, 3 | 79 | 0.081 | 0.195 | 0.083 | 33.1 % | -0.22 ps | 1892, 2199 |
| ff | 3, 1 | 53 | 0.154 | 0.154 | 0.169 | 7.9 % | -0.42 ps | 1432, 1676 |
| ff_cold | 4, 0 | 65 (sized) | 0.111 | stopped: Timestep too small | | | | |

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
| bench wall time (s) | 381 | 372 | 441 | 707 |

Plots: doc/tuning-tt.png (the line bench's measured points at tt) and doc/loop-lock-tt.png
(vctl, arm, locked and tap 8's phase error in the loop bench at tt) were made by
`python -m cieda.plots` from the run folders of that same CI run; the loop plot shows the step's
overshoot at tt that keeps model_agreement on the pending list. doc/flow-layout.png is the
logic's routed layout from the flow. The CI run took 2896 s of wall time on 8 cores and 13725 s
of processor time (228 minutes of one core); the loop and model tables come from its bench logs
by `python -m cieda.runtables`.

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
copy and the pending list; `doc/` the design review table, design failure notes and plots.

The design's documents are the specification, the architecture, the design review and the
notes on this machine's tools, kept outside the repository; the design review table (in `doc/`)
answers the design review finding by finding: its fix, severity, the run that shows it, or what
is pending.
