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

Figures of the CI run (.ci/run) on a clean clone of commit 8564778, 2026-12-20 (table made by `python -m cieda.results` from that run's spec/values.csv).
`python -m cieda.results` names each row's source: the schematic (the transistor circuits), the
model, the logic's simulation (RTL), the routed logic, or an estimate; the loop bench's
model_agreement compares the schematic with the model. The table below was made before that
column: its line, loop, mismatch and pump rows come from the schematic, seq and reset from the
logic's simulation, flow from the routed logic; the next CI run's table carries the column.

| row | limit | bench | tt | ss | ff | ff_cold |
|---|---|---|---|---|---|---|
| range_low | <= 2.4 GHz | line | 1.1517 | 0.69176 | 1.8061 | 2.0279 |
| range_high | >= 4.8 GHz | line | 8.6064 | 5.2276 | 11.373 | 13.968 |
| band_overlap | >= 10 % | line | 68.226 | 58.551 | 71.509 | 75.198 |
| locked | >= 1 | loop | 1 | 1 | 1 | 1 |
| output_frequency | 4.79 to 4.81 GHz | loop | 4.8002 | 4.7999 | 4.8001 | 4.8002 |
| static_phase_error | <= 6 ps | loop | 0.96753 | 1.3973 | 0.60557 | 1.6466 |
| period_jitter_dj | <= 10 ps | loop | 2.2743 | 2.4049 | 1.7468 | 2.5398 |
| duty_cycle | 45 to 55 % | loop | 50.071 | 49.614 | 50.193 | 50.33 |
| power | <= 13 mW | loop | 0.2169 |  |  |  |
| power_stretch (stretch) | <= 7 mW | loop | 0.2169 |  |  |  |
| tap_spacing | <= 4 ps | mismatch | 3.1055 |  |  |  |
| logic_reset | <= 0 | reset | 0 |  |  |  |
| flow_period | <= 3.334 ns | flow | 3.333 |  |  |  |
| flow_derate | >= 5 % | flow | 5 |  |  |  |
| flow_violations | <= 0 | flow | 0 |  |  |  |
| flow_setup_slow | >= 0 ns | flow | 0.0193 |  |  |  |
| flow_hold_slow | >= 0 ns | flow | 0.0393 |  |  |  |
| flow_setup_fast | >= 0 ns | flow | 0.1053 |  |  |  |
| flow_hold_fast | >= 0 ns | flow | 0.019 |  |  |  |
| loop_settled | >= 1 | loop | 1 | 1 | 1 | 1 |
| quadrature_order | 78 to 130 ps | loop | 104.94 | 105.21 | 104.9 | 104.92 |
| accept_margin_low | >= 20 mV | pump | 62.767 | 66.509 | 81.965 | 64.479 |
| accept_margin_high | >= 20 mV | pump | 25.706 | 24.521 | 29.537 | 27.259 |
| band_search_coarse_rejection | >= 1 | seq | 1 |  |  |  |
| sequence_cases | <= 0 | seq | 0 |  |  |  |

Rows of the specification not in this table have no figure yet; `signoff/pending` lists each with
its reason (the model, loop600, budget and logic benches, the faults). The verdict of that run
was SIGNOFF OPEN: every row that failed is on the pending list; nothing is signed off.

The loop bench in that run (every analog block as transistors, 1205 transistors, the logic through
d_cosim; hold mode at 1.2 GHz, cfg_lockcnt = 4, preset 22 ps late, 1 ps maximum step, figures over
the last 16 reference cycles; arm rose at reference cycle 17.6 at every corner):

| corner | band, pump code | reference cycles | loop gain a cycle | static phase error, signed | preset run + loop run (s) |
|---|---|---|---|---|---|
| tt | 1, 1 | 48 | 0.178 | +0.97 ps | 125 + 1574 |
| ss | 0, 3 | 58 | 0.128 | +1.40 ps | 143 + 1822 |
| ff | 3, 1 | 44 | 0.253 | +0.61 ps | 101 + 1449 |
| ff_cold | 4, 0 | 57 | 0.109 | +1.65 ps | 96 + 1950 |

The CI run took 2074 s of wall time on 8 cores. Other figures of the same run: tap spacing at
most 8.0 ps (tap_max_ps, mismatch bench, tt); the pump's leakage costs at most 0.039 ps of phase a
cycle at 1.2 GHz and 0.157 ps at 600 MHz (leak_ps_1g2, leak_ps_600, pump bench, ss); the delay
line is 446 devices drawing 59 uW at 1.2 GHz (mismatch bench, tt).

Plots: doc/tuning-tt.png (the line bench's measured points at tt) and doc/loop-lock-tt.png
(vctl, arm, locked and tap 8's phase error in the loop bench at tt) were made by
`python -m cieda.plots` from the run folders of that same CI run; doc/flow-layout.png is the logic's routed layout from the flow.

## Use

Two commands:

    make loop CORNER=tt     # the main job: the whole loop on transistors at 1.2 GHz in hold mode,
                            # from a preset vctl and phase error; prints output frequency, static
                            # phase error, period jitter and duty cycle (corners: tt ss ff ff_cold)
    make model CORNER=ff    # the behavioural model fitted at the corner from the transistor blocks:
                            # cold starts from reset in auto mode at 0.6 to 1.2 GHz (40, 50, 60 %
                            # duty), each case's cycles to lock, band and pump code; the bandwidth
    make test               # the tests: pytest, then `signoff run signoff/cieda.toml` whole,
                            # then the pending list (signoff/pending)

`make loop CORNER=xx` with a corner that does not exist stops with an error that lists the
corners. Other targets: `make line`, `make mismatch` (one bench each, through signoff),
`make flow` (the logic through the stock ASAP7 flow), `make build` (xschem netlists of the leaf
cells, the logic for d_cosim, the model's Verilog-A filter through OpenVAF). `make budget`,
`make wireload` and `make datasheet` are not built yet: they stop with an error and are listed in
signoff/pending.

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
