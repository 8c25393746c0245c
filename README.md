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

<!-- results: made by `python -m cieda.datasheet` (make datasheet) from runs/signoff; not edited by hand -->

Every row at every corner in .ci/run on a clean clone of commit 28581a0 (2026-12-26): the test command's sign-off, 51 of 53 spec items (the two missed on signoff/pending), faults 4 of 4, 2292 s of wall time on 8 cores, 185.0 minutes of processor time in its benches and faults (python -m cieda.citime) and 185 minutes in everything it ran (CI 28581a0), with its margin, source and run; doc/datasheet.md carries the loop, model, mismatch, budget, wire-load and crossing tables and the plots.

| row | limit | tt | ss | ff | ff_cold | margin | bench | source | run |
|---|---|---|---|---|---|---|---|---|---|
| range_low | <= 2.4 GHz | 1.034 | 0.6132 | 1.594 | 1.818 | +0.582 GHz | line | schematic (transistors) | CI 28581a0 |
| range_high | >= 4.8 GHz | 9.982 | 6.164 | 12.93 | 15.89 | +1.36 GHz | line | schematic (transistors) | CI 28581a0 |
| band_overlap | >= 10 % | 53.19 | 41.97 | 58.85 | 62.91 | +32 % | line | schematic (transistors) | CI 28581a0 |
| lock_time | <= 1000 cycles | 371.4 | 430.6 | 659.4 | 691.4 | +309 cycles | model | model (fitted to the transistor blocks at the corner) | CI 28581a0 |
| loop_bandwidth | <= 0.05 | 0.03752 | 0.02385 | 0.03291 | 0.04359 | +0.00641 | model | model (fitted to the transistor blocks at the corner) | CI 28581a0 |
| locked | >= 1 | 1 | 1 | 1 | 1 | +0 | loop | model's settling run (two runs; the search's run at loop600) | CI 28581a0 |
| locked_typical | >= 1 | 1 |  |  |  | +0 | loop | model's settling run (two runs; the search's run at loop600) | CI 28581a0 |
| output_frequency | 4.79 to 4.81 GHz | 4.8 | 4.8 | 4.8 | 4.8 | +0.00995 GHz | loop | schematic (transistors) | CI 28581a0 |
| static_phase_error | <= 6 ps | 2.027 | 3.181 | 0.6509 | 0.07933 | +2.82 ps | loop | schematic (transistors) | CI 28581a0 |
| locked_600 | >= 1 | 1 | 1 | 1 | 1 | +0 | loop600 | model's settling run (two runs; the search's run at loop600) | CI 28581a0 |
| static_phase_error_600 | <= 6 ps | 1.769 | 1.195 | 1.596 | 0.1753 | +4.23 ps | loop600 | schematic (transistors) | CI 28581a0 |
| period_jitter_dj | <= 10 ps | 2.596 | 4.378 | 1.195 | 0.4102 | +5.62 ps | loop | schematic (transistors) | CI 28581a0 |
| duty_cycle | 45 to 55 % | 49.9 | 49.34 | 50.11 | 50.22 | +4.34 % | loop | schematic (transistors) | CI 28581a0 |
| model_agreement | <= 20 % | 7.907 | 8.061 | 6.72 | 6.263 | +11.9 % | loop | schematic and model | CI 28581a0 |
| power | <= 13 mW | 0.5909 |  |  |  | +12.4 mW | loop | schematic (transistors) | CI 28581a0 |
| power_stretch (stretch) | <= 7 mW | 0.5909 |  |  |  | +6.41 mW | loop | schematic (transistors) | CI 28581a0 |
| tap_spacing | <= 4 ps | 1.147 |  |  |  | +2.85 ps | mismatch | schematic (transistors) | CI 28581a0 |
| static_phase_error_mismatch | <= 6 ps | 42.01 | 42.55 | 27.16 | 43.71 | -37.7 ps (missed) | spe_mismatch | schematic (transistors) | CI 28581a0 |
| random_jitter | <= 5 ps |  | 0.3871 |  |  | +4.61 ps | budget | estimate | CI 28581a0 |
| random_jitter_stretch (stretch) | <= 4 ps |  | 0.3871 |  |  | +3.61 ps | budget | estimate | CI 28581a0 |
| logic_bench | <= 0 | 0 |  |  |  | +0 | logic | model with the logic (RTL) | CI 28581a0 |
| logic_cases | >= 6 | 24 |  |  |  | +18 | logic | model with the logic (RTL) | CI 28581a0 |
| logic_reset | <= 0 | 0 |  |  |  | +0 | reset | logic simulation (RTL) | CI 28581a0 |
| flow_period | <= 3.334 ns | 3.333 |  |  |  | +0.001 ns | flow | routed logic | CI 28581a0 |
| flow_derate | >= 5 % | 5 |  |  |  | +0 % | flow | routed logic | CI 28581a0 |
| flow_violations | <= 0 | 0 |  |  |  | +0 | flow | routed logic | CI 28581a0 |
| flow_setup_slow | >= 0 ns | 0.0286 |  |  |  | +0.0286 ns | flow | routed logic | CI 28581a0 |
| flow_hold_slow | >= 0 ns | 0.0397 |  |  |  | +0.0397 ns | flow | routed logic | CI 28581a0 |
| flow_setup_fast | >= 0 ns | 0.1083 |  |  |  | +0.108 ns | flow | routed logic | CI 28581a0 |
| flow_hold_fast | >= 0 ns | 0.0203 |  |  |  | +0.0203 ns | flow | routed logic | CI 28581a0 |
| loop_settled | >= 1 | 1 | 1 | 1 | 1 | +0 | loop | model's settling run and the transistor run | CI 28581a0 |
| loop_gain_slow_cold | <= 0.26 |  | 0.1912 (temp=-40) |  |  | +0.0688 | gain | model (fitted to the transistor blocks at the corner) | CI 28581a0 |
| loop_correction | >= 1 | 1 | 1 | 1 | 1 | +0 | loop | schematic (transistors) | CI 28581a0 |
| static_phase_error_mismatch_600 | <= 6 ps | 62.53 | 46.85 |  |  | -56.5 ps (missed) | spe_mismatch | schematic (transistors) | CI 28581a0 |
| tapbuf_offset_600 | <= 1.2 ps | 0.9909 | 1.105 |  |  | +0.0947 ps | spe_mismatch | schematic (transistors) | CI 28581a0 |
| loop_start | <= 1 ps | 0.04031 | 0.03283 | 0.1391 | 0.1752 | +0.825 ps | loop | schematic (transistors) | CI 28581a0 |
| loop_lock_pairs | >= 3 | 4 | 4 | 4 | 4 | +1 | loop | schematic (transistors) | CI 28581a0 |
| loop_offset_agreement | <= 1 ps | 0.1529 | 0.06236 | 0.1764 | 0.162 | +0.824 ps | loop | schematic (transistors) | CI 28581a0 |
| loop600_offset_agreement | <= 1 ps | 0.2565 | 0.09856 | 0.4959 | 0.4926 | +0.504 ps | loop600 | schematic (transistors) | CI 28581a0 |
| loop600_start | <= 1 ps | 0.083 | 0.1122 | 0.1373 | 0.02789 | +0.863 ps | loop600 | schematic (transistors) | CI 28581a0 |
| loop600_lock_pairs | >= 3 | 4 | 4 | 4 | 4 | +1 | loop600 | schematic (transistors) | CI 28581a0 |
| loop600_settled | >= 1 | 1 | 1 | 1 | 1 | +0 | loop600 | model's settling run and the transistor run | CI 28581a0 |
| loop600_correction | >= 1 | 1 | 1 | 1 | 1 | +0 | loop600 | schematic (transistors) | CI 28581a0 |
| output_frequency_600 | 2.395 to 2.405 GHz | 2.4 | 2.4 | 2.4 | 2.4 | +0.00496 GHz | loop600 | schematic (transistors) | CI 28581a0 |
| djpp_mismatch | <= 10 ps | 7.257 |  |  |  | +2.74 ps | mismatch | schematic (transistors) | CI 28581a0 |
| duty_mismatch | 45 to 55 % | 50.48 |  |  |  | +4.52 % | mismatch | schematic (transistors) | CI 28581a0 |
| tap_spacing_allocation | <= 1.5 ps | 1.147 |  |  |  | +0.353 ps | mismatch | schematic (transistors) | CI 28581a0 |
| power_allocation | <= 1.5 mW | 0.5909 |  |  |  | +0.909 mW | loop | schematic (transistors) | CI 28581a0 |
| range_high_doubled_wire | >= 4.8 GHz |  | 5.937 (cwire=0.3f) |  |  | +1.14 GHz | line | schematic (transistors) | CI 28581a0 |
| quadrature_order | 78 to 130 ps | 104.5 | 104.5 | 104.6 | 104.6 | +25.4 ps | loop | schematic (transistors) | CI 28581a0 |
| accept_margin_low | >= 20 mV | 49.32 | 46.72 | 51.82 | 52 | +26.7 mV | vwin | schematic (transistors) | CI 28581a0 |
| accept_margin_high | >= 20 mV | 133.9 | 62.69 | 73.02 | 177.4 | +42.7 mV | vwin | schematic (transistors) | CI 28581a0 |
| drift_margin | >= 0 mV | 45 | 76.4 | 60.7 | 63.1 | +45 mV | model | model's search, then the transistor line and vwin at each end | CI 28581a0 |
| band_search_coarse_rejection | >= 1 | 1 |  |  |  | +0 | seq | logic simulation (RTL) | CI 28581a0 |
| sequence_cases | <= 0 | 0 |  |  |  | +0 | seq | logic simulation (RTL) | CI 28581a0 |

<!-- end of results -->

The datasheet, doc/datasheet.md, collects every figure with its run: the rows above, the transistor loop runs, the model's cold starts, the mismatch figures, the random jitter budget (an estimate), the wire-load and crossing records, the logic's layout and the plots. `make datasheet` writes it and this section from the recorded runs under runs/; `python -m cieda.datasheet record SPEC_FOLDER --run NAME --label LABEL` records a whole signoff run there.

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
    make tuning             # the delay line's tuning curves for the datasheet: the tuning bench (the
                            # fit, then every band at ten points over the pump's window) at tt and ss
                            # (CORNER=ff for one), recorded in runs/tuning/ and drawn as doc/tuning-*.png
    make test               # the tests: pytest, then `signoff run signoff/cieda.toml` whole,
                            # then the pending list (signoff/pending)

`make loop CORNER=xx` (or `make tuning`) with a corner that does not exist stops with an error that
lists the corners, and a reference or duty outside the specification's ranges stops before anything runs.
Other targets: `make line`, `make mismatch`, `make spe_mismatch` (one bench each, through
signoff), `make wireload` (every transistor row rerun with the wire loads doubled, the margins
at 0.15 and 0.3 fF side by side, recorded in runs/wireload.md), `make flow` (the logic through the
stock ASAP7 flow), `make build` (xschem netlists of the leaf cells, the logic for d_cosim, the
model's Verilog-A filter through OpenVAF). `python -m cieda.loopsweep` runs the loop bench at
other references and duties (runs/loop-sweep.md) and `python -m cieda.crossings` the block
benches at the crossings of the specification's ranges (runs/crossings.md). `make budget` runs
the random jitter budget at ss (an estimate; runs/budget.md and doc/phase-noise-ss.png), `make
datasheet` writes doc/datasheet.md and this README's results from the recorded runs under runs/,
and `make plots RUN=build/signoff/cieda` draws the datasheet's plots from the records (the tuning
curves from runs/tuning/) and that run's folder.

How the transistor loop runs. A single transistor run with the logic, from reset in hold mode
through arm, settling and 16 measured cycles, is 50 to 80 reference cycles at 1.2 GHz (over 30
minutes of core at ss) and more at 600 MHz, beyond the 25 minutes a corner that the architecture
gives each run; each loop bench therefore sizes that run by count and, where it is over, runs the
specification's two runs: the settling run, the behavioural model fitted in the same bench with
the logic through d_cosim, from a phase step until settled and locked (the lock flag and the
settling), and ten reference cycles on transistors alone, started in lock (the logic's outputs as
sources in their lock state). The transistor run starts where the line's fit puts tap 8 at the
pump's own zero-charge error at the lock point and code (measured in the same bench on the pump's
block), with vctl and the pump's mirror gates held at their preset through the line's power-up
and the detector's first two pairs, so that the run starts within a fraction of a ps of that
point rather than the 4.9 to 13.3 ps off lock that its first pair read in CI a1eeb58 (vctl's sag at power-up
and a 2 ps step); period jitter, duty, the count,
quadrature and power are read over the first pairs, within 1 ps of the zero-charge offset (the
whole run's jitter and duty printed beside them); then the reference's period steps by 4 ps and
the run shows the correction's sign and the static phase error as its own fixed point: the
offset at which the pump's net charge a pair is zero, from each pair's vctl change against its
phase error. Each figure names its run in the bench's log.

## Model and logic bench

`model/` holds the behavioural model, one block a file: the delay line as B-sources (each stage
two ramps, as the circuit's two inverters, its delay a table d(vctl, band) fitted at the corner),
the pump and the window comparators as B-sources at their measured charge per ps of phase error
and static offset (the error of zero net charge, by code) and thresholds, the filter in Verilog-A (compiled by OpenVAF), and the pfd, cdet, combiners, XOR,
output buffer, div4 and refdet in XSPICE digital with every delay set from the transistor blocks.
The logic runs through d_cosim as in the transistor loop. `cieda.modelfit` fits the model from the
transistor blocks at the corner, in the bench that uses it (no result is shared between benches).
The model bench (`make model CORNER=xx`) runs nine cold starts from reset in auto mode and prints
each one's cycles to lock, band and code, and `bw_ratio`, the worst loop bandwidth over the lock
points of every in-range reference with each band at the logic's table code. The gain bench prints
the same loop-gain figures (`g_max` and the rest, from the same code, `cieda.loopgain`) from the fit
alone, without the cold starts, for the row loop_gain_slow_cold at ss and -40 C; the tuning bench
(`make tuning`, outside CI) sweeps every band at ten points after the same fit for the datasheet's
tuning curves. The logic bench
closes the model's loop around the RTL in 21 self-checking cases (locks at five references, 40
and 60 % duty, a reference stop, steps in auto and hold mode, manual bands right and wrong, a
reset while locked, and cases made in the fitted line: no band holds the reference, a gap, lock
points in each margin zone, and the slowest band holding 0.6 GHz only in the lower margin zone in
manual and in hold mode); each case states what it expects, and a miss stays listed. The
loop bench runs the model from the transistor run's preset and compares the two phase-step
responses (model_agreement).

## Sign-off

The project needs `signoff`, the sign-off command installed on this machine (`signoff help`).
`make test` runs `signoff run signoff/cieda.toml` on every landing; its last line is the
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is
on the pending list, `signoff/pending`, which CI prints: every row not met yet (with its
figure and reason) and every row, block and fault of the specification not built yet.
Four planted faults (tests/faults/, each a patch whose first lines say it is a deliberate test
bug) must each be caught by a row: a logic slip (FINE's step no longer rejects the band it
leaves; row logic_bench), two circuit slips (the vih comparator's input at 1 fin instead of 4, row
accept_margin_high; the filter capacitor at half its value, which moves the model's loop gain,
row loop_gain_slow_cold on the gain bench) and a layout slip (the logic's SDC takes the
reference's low end for clk_l's period, row flow_period). `signoff run` runs only the benches that
a row names (the block benches and the tuning bench have none), and a fault reruns its row's
bench alone.

CI's whole run must stay within 150 minutes of one core as `.ci/run` prints it. Every command
bench runs through `cieda.timed` and prints its processor time last (`core_s`, user and system
time of the bench and every child it waited for); a deck bench's is ngspice's elapsed time in its
run.log. After `make test`, `.ci/run` runs `python -m cieda.citime build/signoff/cieda`, which sums
each bench's over its corners, and the faults' over their runs, and prints them beside the share
of the 150 that signoff/cieda.toml states for each (`# CI share: N core-minutes` in its
[[bench]] table, and one for the faults); it fails where a bench has no measurement or no share.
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
file a block (B-sources, the Verilog-A filter, XSPICE digital) and its top; `benches/` the
benches: plain ngspice decks where a bench only measures (vwin, outpath, div4, cdet, refdet), and
Python command benches where it searches, fits or sweeps (line, mismatch, spe_mismatch, loop,
loop600, model, gain, tuning, logic, budget, pump, pfd); `cieda/` Python measurements, fits, the budget, the
datasheet's generator, deck builders and bench helpers, with `tests/`; `flow/` the logic's flow
configuration, SDC and script; `signoff/` the configuration, the locked limits' copy and the
pending list; `doc/` the datasheet (datasheet.md, made from runs/ and the hand-written sections in
doc/datasheet/), the design review table, design failure notes and plots; `runs/` recorded
results: the whole signoff run the datasheet reads (runs/signoff) and the make targets and sweeps
run outside CI (runs/tuning/ among them), each naming its generator, commit and command; `tests/faults/` the four planted
faults, each a patch that signoff applies to a copy.

The design's documents are the specification, the architecture, the design review and the
notes on this machine's tools, kept outside the repository; the design review table (in `doc/`)
answers the design review finding by finding: its fix, severity, the run that shows it, or what
is pending.
