# Cieda: datasheet

Made by `python -m cieda.datasheet` (`make datasheet`) from the recorded runs under runs/ and the hand-written sections under doc/datasheet/; not edited by hand. Every figure names its run; the rows, loop, model and mismatch figures are those of .ci/run on a clean clone of commit 28581a0 (2026-12-26): the test command's sign-off, 51 of 53 spec items (the two missed on signoff/pending), faults 4 of 4, 2292 s of wall time on 8 cores, 185.0 minutes of processor time in its benches and faults (python -m cieda.citime) and 185 minutes in everything it ran (CI 28581a0 in the tables).

Cieda is a multiplying DLL clock generator, to be placed beside each block of a system on chip
that needs a fast clock. It takes a 0.6 to 1.2 GHz reference and gives a 2.4 to 4.8 GHz clock
(4x) and two quadrature 2x clocks by triggered edge combining, on ASAP7 low-threshold FinFETs at
0.7 V +/- 5 % from -40 to 125 C. It follows the triggered edge-combining clock generator of "A
0.12GHz-1.4GHz DLL-based Clock Generator with a Multiplied 4-phase Clock Using a 0.18 um CMOS
Process" (Chi, Lee, Sim and Park): a reference DLL with an extra detector for coarse lock
(section II), edge combiners with trigger latches (section II, Fig. 6) and a static XOR (Fig. 8).

It is a pre-layout design on the kit's predictive models. Every analog block is a hand-written
transistor circuit (leaf cells in xschem); the control logic is synthesisable SystemVerilog,
taken through the kit's stock OpenROAD flow. Resistors and capacitors are ideal with a 20 %
spread over corners, every local net carries 0.15 fF, and mismatch is a 15 mV sigma threshold
offset per device instance.

## Key figures

Each figure at its worst corner (a maximum's largest, a minimum's smallest, a range's nearest an edge) and its margin there, as in the rows' table below; all from CI 28581a0. A figure that the record lacks reads 'not in the recorded run'.

| figure | row | limit | value | worst corner | margin | run |
|---|---|---|---|---|---|---|
| output range, low end | range_low | <= 2.4 GHz | 1.818 GHz | ff_cold | +0.582 GHz | CI 28581a0, line bench |
| output range, high end | range_high | >= 4.8 GHz | 6.164 GHz | ss | +1.36 GHz | CI 28581a0, line bench |
| band overlap | band_overlap | >= 10 % | 41.97 % | ss | +32 % | CI 28581a0, line bench |
| lock time | lock_time | <= 1000 cycles | 691.4 cycles | ff_cold | +309 cycles | CI 28581a0, model bench |
| period jitter (deterministic) | period_jitter_dj | <= 10 ps | 4.378 ps | ss | +5.62 ps | CI 28581a0, loop bench |
| random jitter (an estimate) | random_jitter | <= 5 ps | 0.3871 ps | ss | +4.61 ps | CI 28581a0, budget bench |
| static phase error, 1.2 GHz | static_phase_error | <= 6 ps | 3.181 ps | ss | +2.82 ps | CI 28581a0, loop bench |
| static phase error, 600 MHz | static_phase_error_600 | <= 6 ps | 1.769 ps | tt | +4.23 ps | CI 28581a0, loop600 bench |
| static phase error under mismatch, 1.2 GHz | static_phase_error_mismatch | <= 6 ps | 43.71 ps | ff_cold | -37.7 ps (missed) | CI 28581a0, spe_mismatch bench |
| static phase error under mismatch, 600 MHz | static_phase_error_mismatch_600 | <= 6 ps | 62.53 ps | tt | -56.5 ps (missed) | CI 28581a0, spe_mismatch bench |
| period jitter under mismatch, from the taps | djpp_mismatch | <= 10 ps | 7.257 ps | tt | +2.74 ps | CI 28581a0, mismatch bench |
| duty | duty_cycle | 45 to 55 % | 49.34 % | ss | +4.34 % | CI 28581a0, loop bench |
| power | power | <= 13 mW | 0.5909 mW | tt | +12.4 mW | CI 28581a0, loop bench |
| figure of merit (an estimate) | FoM | no limit | -250.5 dB | random_jitter at ss, power at tt | no limit | CI 28581a0: random_jitter of the budget bench, power of the loop bench |

FoM = 10 log10((sigma_RJ / 1 s)^2 x P / 1 mW) dB, with sigma_RJ the random_jitter figure and P the power figure; lower is better. It is an estimate, as the random jitter budget is.

The 1.2 GHz loop figures (static phase error, period jitter, duty, power, quadrature) are taken in the band with the most margin, which the loop table names; the auto search, which the registers' reset values select, can lock in another band, whose figures differ. In CI 28581a0 the auto search locked 1.2 GHz (the model bench's cold start) in band 2 at ff (the loop: band 3); band 2 at ff_cold (the loop: band 3); in the loop's own band at tt and ss.

## Modes

cfg_mode picks one of three modes, sampled in RESET at the start of each search: auto (0; 3 is
reserved and acts as auto), a band search from band 2, then coarse and fine lock; manual band (1),
cfg_band with no search, locking wherever its lock point lies inside the outer window (a lock point
in a margin zone kept as it stands, as auto mode keeps an end band) and failing where vctl reaches
that window's edge; and hold (2), a warm start in FINE from the present vctl with cfg_band and
cfg_icp, which locks as manual mode does, every later restart an auto search. The
registers, the modes and the start-up sequence are under [Ports of the IP](#ports-of-the-ip),
[Operating modes](#operating-modes) and [Start-up sequence](#start-up-sequence) below.

## Plots

| plot | what it shows | drawn from |
|---|---|---|
| [tuning-tt.png](tuning-tt.png) | tuning curves: every band's 4 / 8d over the pump's window, the tuning bench's sweep at tt | make tuning: runs/tuning/tt.csv (commit 548512b) |
| [tuning-ss.png](tuning-ss.png) | the same at ss | make tuning: runs/tuning/ss.csv (commit 548512b) |
| [lock-coldstart-tt.png](lock-coldstart-tt.png) | lock transient: a cold start at 1.2 GHz from reset, vctl, the sequencer's state and the band, the model bench at tt | CI 28581a0: the model bench's run folder at tt (f1g2_d50) |
| [phase-noise-ss.png](phase-noise-ss.png) | phase noise of the 4x clock by source at ss, an estimate | make budget: the run that runs/budget.md names |
| [flow-layout.png](flow-layout.png) | the logic's routed layout, the stock flow's own final picture | CI 28581a0: the flow bench's run folder |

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

The delay line has an input dummy (D_in), eight active stages of T/8 from tap 0 to tap 8 and a
load dummy (D_ld); each stage is two current-starved inverters with a 3-bit switched capacitor
bank (8 bands, band 0 fastest). The phase detector locks tap 8 to the next reference edge, the
coarse detector brings the line there from the shortest delay, and the pump's current is set per
band so that the loop's bandwidth stays at or below a twentieth of the reference. Combiner A
toggles on the rises of taps 0, 2, 4 and 6, combiner B on taps 1, 3, 5 and 7; both wait for the
trigger (arm) and start in quadrature, and their XOR gives the 4x clock.

## Ports of the IP

| port | direction | what it is |
|---|---|---|
| ref | in | reference clock, 0.6 to 1.2 GHz, 40 to 60 % duty |
| rst_n | in | system reset of the logic, active low |
| cfg_mode[1:0] | in | register: 0 auto, 1 manual band, 2 hold, 3 reserved (acts as auto); reset value 0 |
| cfg_band[2:0] | in | register: band of manual and hold mode (an auto search starts at band 2); reset value 3 |
| cfg_icp[1:0] | in | register: pump code in hold mode; reset value 1 |
| cfg_lockcnt[5:0] | in | register: logic cycles of good lock before locked (0 acts as 1; in auto mode at least 16); reset value 32 |
| clk4x | out | 4x clock, 2.4 to 4.8 GHz, into 10 fF |
| c2i, c2q | out | 2x clocks in quadrature: c2q lags c2i by T/8; for later work: leave unloaded, since any load beyond the XOR skews clk4x's periods and duty |
| locked | out | status: the loop is locked |
| lol | out | status: sticky loss of lock since rst_n |
| cal_fail | out | status: the band search found no band that holds the reference |
| state[2:0] | out | status: the sequencer's state (below) |
| band[2:0], icp[1:0] | out | status: the band and pump code in use |
| vdd, vss | supply | 0.7 V +/- 5 % |

The configuration registers sit outside the IP, in the system's register bank; the logic samples
them in RESET at the start of each search and holds them everywhere else.

## Operating modes

| cfg_mode | mode | what the logic does |
|---|---|---|
| 0 | auto | band search from band 2 (the slowest whose delay at full drive stays under two reference periods at every corner), coarse lock, fine lock, lock count |
| 1 | manual band | cfg_band, no search: a lock point in a margin zone is kept as it stands (locked with vctl inside the outer window); manual mode fails where vctl reaches vhi or vlo |
| 2 | hold | warm start: FINE at once from the present vctl with cfg_band and cfg_icp, no precharge, no band step (a lock point in a margin zone kept as it stands), no watchdog; every later restart is an auto search with precharge |
| 3 | reserved | acts as auto |

## Start-up sequence

| state (code) | outputs | leaves when |
|---|---|---|
| RESET (0) | vctl_rst high (precharge vctl to vdd, shortest delay), for 8 logic cycles | to COARSE (hold mode: to FINE after 2 cycles, no precharge) |
| COARSE (1) | coarse_en: the coarse detector pulls vctl down monotonically | tap 4's rise meets tap 0's fall (early falls): to FINE; too slow at full drive or too fast: one band faster or slower, restart |
| FINE (2) | fine_en, arm: the phase detector drives vctl, the pump code from the band's table entry | win_ok and vctl inside the window for cfg_lockcnt cycles: LOCKED; vctl outside the accept window for cfg_lockcnt cycles: one band toward it (auto mode), or the band kept as it stands (manual and hold mode, an end band, a band beside a rejected one); in auto mode both counts are at least 16, for vctl's slew from the coarse point or a step to the lock point; both judged from FINE's third cycle after its entry or a step on, on samples taken since |
| LOCKED (3) | fine_en, arm, locked | win_ok low or vctl outside the window for 4 logic cycles: lol, RESET with a fresh search |
| FAIL (4) | cal_fail, arm low, vctl parked at vdd | rst_n only |

The logic runs on clk_l, the reference divided by four in transistors (150 to 300 MHz). ref_ok
(the missing-edge detector) low resets the sequencer at once and sets lol if the loop was
locked. Arm rises on entry to FINE and the combiners start on the first tap 0 after it, both 2x
outputs held low until then, so the quadrature order is fixed from every start.

## Ports of the blocks

The analog blocks' ports, one table a block, in the order of the analog top. T is the reference
period; tap k is the delay line's buffered tap k, which rises k stage delays d after tap 0.

### cieda_top

| port | direction | what it is |
|---|---|---|
| ref | in | reference clock, 0.6 to 1.2 GHz, 40 to 60 % duty |
| vctl_rst | in | from the logic: precharge vctl to vdd (shortest delay) |
| coarse_en | in | from the logic: coarse detector enabled |
| fine_en | in | from the logic: phase detector enabled (its rise is retimed on tap 4 inside pfd) |
| arm | in | from the logic: combiners may toggle (held low: both 2x outputs low) |
| b0, b1, b2 | in | from the logic: band code, band 0 fastest (switched capacitor banks) |
| i0, i1 | in | from the logic: pump code, Icp = (1 + code) x Iunit |
| clk_l | out | reference / 4, the logic's clock (from the reference, never from the line) |
| ref_ok | out | reference present (missing-edge detector) |
| early | out | coarse: tap 4 rises before tap 0 falls |
| win_ok | out | lock windows good and no harmonic lock |
| vhi, vlo | out | vctl outside the pump's control window, above / below |
| vih, vil | out | vctl outside the accept window (the part of the control window whose lock points keep their band over temperature), above / below |
| c2i, c2q | out | 2x clocks in quadrature: c2q lags c2i by T/8; for later work: leave unloaded, since any load beyond the XOR skews clk4x's periods and duty |
| clk4x | out | 4x clock (buffered XOR of c2i and c2q) |
| vctl | out | control voltage, for probing and presets |
| vdd, vss | supply | supply and ground |

### dline

| port | direction | what it is |
|---|---|---|
| ref | in | reference clock, 0.6 to 1.2 GHz (D_in's input) |
| t0 | out | buffered tap 0 (D_in's output): pfd ckr, cdet t0, ecomb A i0 |
| t1 | out | buffered tap 1: ecomb B i0, cdet t1 |
| t2 | out | buffered tap 2: ecomb A i1, cdet t2 |
| t3 | out | buffered tap 3: ecomb B i1 |
| t4 | out | buffered tap 4: pfd ckm, cdet t4, ecomb A i2 |
| t5 | out | buffered tap 5: ecomb B i2, cdet t5 |
| t6 | out | buffered tap 6: ecomb A i3 |
| t7 | out | buffered tap 7: ecomb B i3 |
| t8 | out | buffered tap 8 (S8's output): pfd ckf, cdet t8 |
| t9 | out | buffered tap 9 (D_ld's output): cdet t9 |
| vctl | in | NMOS starve gate (the loop's control voltage) |
| pbias | in | PMOS leg gate, from bias |
| b0, b1, b2 | in | band code b2b1b0, band 0 fastest |
| vdd, vss | supply | supply and ground |

### dl_stage

| port | direction | what it is |
|---|---|---|
| in | in | tap k-1 (a stage output, or ref for the input dummy) |
| out | out | tap k: the next stage's input and one tapbuf |
| vctl | in | NMOS starve gate, the loop's control voltage (inside the pump's control window) |
| pbias | in | PMOS leg gate from the bias replica: pull-up current equals pull-down current over vctl |
| b0 | in | band bit 0: adds 1 x cu at each inverter output (full swing, static within a band) |
| b1 | in | band bit 1: adds 2 x cu |
| b2 | in | band bit 2: adds 4 x cu; band b2b1b0 = 0 is the fastest |
| vdd, vss | supply | supply and ground |

### tapbuf

| port | direction | what it is |
|---|---|---|
| in | in | tap node inside the line (a slow starved edge) |
| out | out | buffered tap: exactly three inv loads (consumers, padded by dummies in dline) |
| vdd, vss | supply | supply and ground |

### bias

| port | direction | what it is |
|---|---|---|
| vctl | in | control voltage (the filter's node): gate of the replica's and the unit-current sink's starve legs |
| pbias | out | PMOS leg gate of every sinv: pull-up current equals pull-down current at this vctl |
| iref | out | sinks Iunit, about a seventh of one sinv's pull-down current at vctl, from the pump's PMOS diode, which holds the node near vdd - 0.35 V |
| vdd, vss | supply | supply and ground |

### pfd

| port | direction | what it is |
|---|---|---|
| ckr | in | tap 0 (reference side): its rise sets UP |
| ckf | in | tap 8 (line end): its rise sets DN |
| ckm | in | tap 4: retimes the rise of en |
| en | in | from the logic (fine_en), full swing: detector enabled; low clears UP and DN at once |
| up | out | UP pulse (tap 0 leads: line too long, raise vctl), full swing, drives 4 fins of gate |
| upb | out | complement of up, its crossing matched to up's (for the pump's PMOS switches) |
| dn | out | DN pulse (tap 8 leads: line too short, lower vctl), as up |
| dnb | out | complement of dn, as upb |
| vdd, vss | supply | supply and ground |

### cdet

| port | direction | what it is |
|---|---|---|
| t0, t1, t2, t4, t5, t8, t9 | in | taps 0, 1, 2, 4, 5, 8 and 9 of the line |
| en | in | from the logic (coarse_en), full swing: coarse detector enabled |
| vlo | in | vctl below the pump's control window (vwin), full swing |
| dnc | out | coarse DN pulses, one a cycle from tap 0's rise to tap 1's rise, while en and early and not vlo; drives 4 fins of gate (the pump's coarse leg) |
| early | out | 1 while tap 4 rises before tap 0 falls (tap 0 sampled at tap 4's rise): 8d below 2 x duty x T |
| win_ok | out | 1 when tap 8 is within its window (sampled high at the next cycle's tap 1: not late by over about T/7), tap 0 is high at tap 9 (not early by over about T/9), and the harmonic check reads 0 (a pulse from tap 0 to tap 2 sampled at tap 5: 0 at 8d = T, 1 at 8d = 2T) |
| vdd, vss | supply | supply and ground |

early and win_ok are full swing and change once a cycle, at taps 4, 1, 5 or 9; the logic takes
them through two-flop synchronisers.

### cpump

| port | direction | what it is |
|---|---|---|
| up | in | UP request (high), full swing from pfd: one inv load (a dummy, as upb's) |
| upb | in | complement of up: one inv, whose output drives the UP legs' NAND drivers |
| dn | in | DN request (high): one inv, whose output drives the DN legs' NOR drivers |
| dnb | in | complement of dn: one inv load (a dummy, as dn's) |
| dnc | in | coarse DN pulse (high), one a reference cycle, from cdet: one inv load |
| i1, i0 | in | pump code: Icp = (1 + code) x Iunit_pump, static between the logic's clock edges |
| iref | io | bias sinks Iunit here, a seventh of the line's pull-down current at vctl; held near vdd - 0.35 V by the pump's PMOS diode |
| vlo | in | vctl below the window's floor (high): every DN leg's switches, fine and coarse, held off (the design review R7) |
| vctl | out | control voltage, pumped into the filter capacitor |
| vdd, vss | supply | supply and ground |

### lpf

| port | direction | what it is |
|---|---|---|
| vctl | io | control voltage: C_F to vss, pumped by cpump |
| rst | in | from the logic (vctl_rst): precharge vctl to vdd (shortest delay) while high |
| vdd, vss | supply | supply and ground |

### vwin

| port | direction | what it is |
|---|---|---|
| vctl | in | control voltage (gate loads only) |
| vhi | out | vctl above the pump window's upper edge (UP mirror out of headroom), full swing |
| vlo | out | vctl below the outer window, over the pump's lower edge (DN mirror out of headroom); cuts cpump's DN legs (the design review R7) |
| vih | out | vctl above the accept window, whose lock points stay under vhi as the die warms (the design review R5, R6) |
| vil | out | vctl below the accept window, whose lock points stay over vlo as the die cools |
| vdd, vss | supply | supply and ground |

### refdet

| port | direction | what it is |
|---|---|---|
| ref | in | reference clock, 0.6 to 1.2 GHz, 40 to 60 % duty |
| ref_ok | out | 1 while reference edges come; 0 once none has come for the timer's time (over 3.3 ns), full swing |
| vdd, vss | supply | supply and ground |

### div4

| port | direction | what it is |
|---|---|---|
| ck | in | reference, 0.6 to 1.2 GHz, 40 to 60 % duty; one inv's load (the dff's clock inverter) |
| q | out | reference / 4, 150 to 300 MHz, the logic's clock (clk_l) |
| vdd, vss | supply | supply and ground |

### ecomb

| port | direction | what it is |
|---|---|---|
| i0 | in | tap 0 (A) or 1 (B): its rise sets out high |
| i1 | in | tap 2 (A) or 3 (B): its rise sets out low |
| i2 | in | tap 4 (A) or 5 (B): its rise sets out high |
| i3 | in | tap 6 (A) or 7 (B): its rise sets out low, and samples arm |
| arm | in | from the logic, full swing: combiner may toggle; low holds out low and outb high at once |
| out | out | 2x clock (2/T): rises on i0 and i2, falls on i1 and i3; drives the XOR's a or b pair |
| outb | out | complement of out, its crossing matched to out's (the XOR's rise follows falling inputs) |
| vdd, vss | supply | supply and ground |

### xor2s

| port | direction | what it is |
|---|---|---|
| a | in | c2i, combiner A's 2x clock (its edges make y rise) |
| ab | in | complement of a, crossing matched |
| b | in | c2q, combiner B's 2x clock, T/8 after A (its edges make y fall) |
| bb | in | complement of b, crossing matched |
| y | out | 4x clock (4.8 GHz at 1.2 GHz in), into the output buffer |
| vdd, vss | supply | supply and ground |

Each input loads one 3-fin NMOS and one 4-fin PMOS gate.

### obuf

| port | direction | what it is |
|---|---|---|
| a | in | 4x clock from the XOR |
| y | out | clk4x, the 4x clock (a's polarity), into 10 fF plus wire |
| vdd, vss | supply | supply and ground |

## Blocks

The design rationale of each block, in the order of the analog top. The topology follows the
triggered edge-combining clock generator of "A 0.12GHz-1.4GHz DLL-based Clock Generator with a
Multiplied 4-phase Clock Using a 0.18 um CMOS Process" (Chi, Lee, Sim and Park), called the paper
below. The reasons for each device's size sit beside the device in its file; figures from runs
are in the datasheet's tables, each with its run.

### cieda_top

The architecture's block diagram as a netlist, a level above the listed blocks. Benches include
it after the blocks' netlist and the delay line's level; the logic (cieda_ctrl) runs in the bench,
through d_cosim and bridges. Combiner A takes taps 0, 2, 4 and 6, combiner B taps 1, 3, 5 and 7,
so B lags A by T/8 and their XOR gives the 4x clock.

### dline

Ten equal stages: the input dummy D_in (ref to tap 0), S1 to S8 (tap 0 to tap 8, 8d = T in lock)
and the load dummy D_ld (tap 8 to tap 9), each tap with one tap buffer. Every tap node sees the
next stage's input and one tap buffer; tap 9 sees one tap buffer and a dummy stage input (the
18 N + 18 P one-fin input switches of a sinv), so all ten taps carry the same load. Every tap buffer
drives exactly three inv loads: its consumers plus dummy inv inputs, each dummy's output node
carrying the wire load.

### dl_stage

Two current-starved inverters (the sinv leaf cell) make a non-inverting stage: a rising tap edge
passes one pull-down and one pull-up, a falling edge the other two, so both tap edges see the same
kinds of device and the line keeps the reference's duty cycle. Each inverter's output carries a
fixed load cf (band 0) and a binary bank of 1, 2 and 4 cu, each a capacitor from the output to a
bottom node and an NMOS switch from that node to vss: the switch's source at vss gives it full gate
drive when on, and when off the bottom node floats and takes the capacitor out of the way. cf and
cu set the band plan: eight bands, adjacent bands overlapping by at least 40 % at every corner
over the pump's window (the architecture, Budgets, range).

The second cut (the architecture, Second cut: matching and margin; the design review R25, R26)
makes every delay-setting device N = 6 parallel one-fin devices, written as m = N: sinv's
switches and starve and pbias legs at m = 18, its fixed legs at m = 6, the bank switches at
m = 6 at their fins. cf is six times the first cut's (8.4 fF), so band 0 runs faster than the
first cut against the unchanged 0.15 fF wires, and the slow corner's 1.2 GHz lock point sits
further under vih; cu is 6.9 times the first cut's (7.6 fF), which keeps the slow bands' lock
points inside the accept window. The offsets of each delay-setting device average to 1/sqrt(N)
of one draw, and each node's own capacitance dwarfs its wire.

### tapbuf

Two static inverters. The first has 36 N + 36 P one-fin devices of gate on the tap: on a slow tap
edge its trip point sets when the buffer switches, and tap spacing and the static phase error see
the difference of two buffers' trip points, so thirty-six devices a side average the threshold
offsets (taps 0 and 8 drawn alone at 600 MHz, where the line's edges are slowest: 1.0 ps sigma at
tt, 1.1 at ss, the design review R31). Their gate load is taken off each tap node's fixed load
(cf less 1.5 fF at the second inverter's output), so the bands keep their plan. Equal N and P
instances put the trip point near mid-supply;
the second inverter, 9 one-fin N devices against 6 P (three times the
first cut's 3 against 2, so its input edge stays steep), takes up the rest, so the buffer's rise and fall
delays match and the buffered taps keep the line's duty cycle.

### bias

The replica bias of the architecture: one sinv's pull-down stack, switches on, its starve legs at
vctl and its fixed leg at vdd, sinks the current of a diode-connected copy of the sinv's pull-up
stack (switches on, fixed leg off, the pbias legs' gate tied to the stack's common node). Each leg
is the sinv's own m = N line (m = 18 or 6 one-fin devices), so the copy is 1:1; the sinv's pbias
legs repeat the diode's current, and each inverter's pull-up equals its pull-down across vctl and
corners.

The pump's unit current is self-biased (the design review R9, R23). With a fixed Iunit the loop
gain G = Icp x K_line / C_F followed the line's current and capacitance (K_line = 8 dd/dvctl,
about 8 d gm/Id with the stage delay d = C V / I) many times over within a band; with Iunit a copy
of the line's own pull-down current at vctl both cancel, and G keeps only the line's gm/Id. The
sink is the first cut's sinv pull-down stack (three starve fins, a sixth of the second cut's)
drawn as 14 series segments, each twice a first-cut segment in one-fin lines (switch m = 24,
starve legs m = 6, fixed leg m = 2): two series elements of twice the width act as one, so the
current and its vctl dependence stay those of seven segments and Icp and G stay where the code
table puts them, while 112 one-fin starve and fixed legs average their draws (the design review
R41: over 100 fixed seeds the sink's own spread of Iunit is 0.7 to 1.25 % at the corners, against
1.8 to 2.9 % for seven segments of single devices; transients from a ramped supply matched the DC
points, outside signoff, 2026-12-23). Every inner node has a device on, so none floats with vctl
low. Its switches are four times the sinv's, since the sink's drain sits near 0.35 V, where 3
fins would throttle the stack at high vctl. The window comparators' copy of the sink is drawn the
same way. This stack's length puts G's spread where the logic's code table keeps it in 0.03 to
0.26 with the most margin.

pbias settles on the replica diode's gm within a fraction of a nanosecond, and the pump's mirror
gates, held by 200 fF each, lag a change of Iunit by a few nanoseconds; Iunit moves only a few
per cent for 10 mV of vctl, so neither makes a second pole near the loop's bandwidth (the design
review R23). From power-up those gates slew on Iunit alone for tens of nanoseconds, so a bench
that starts the loop from 0 V presets them.

### pfd

The paper's reference-DLL phase detector (section II, Fig. 2), built as the three-state detector
of "Charge-Pump Phase-Lock Loops" (Gardner): two reset flip-flops with D = 1, tap 0 setting UP and
tap 8 setting DN, both cleared together through an AND reset of three gates (q, NAND2, NAND2 with
en, r) with no added delay. An extra input ckm (tap 4), beyond the architecture's port list,
retimes only the rise of en, so the first pair compared after en rises is tap 8 of cycle k with tap
0 of cycle k+1; en low clears both flip-flops at once (the design review R7). Each tap goes first
into one inv leaf cell (the delay line pads every tap buffer to three such loads), and a second inv
restores the tap's polarity for the rising-edge flip-flop. up is the keeper inverter's output
through an inv and upb is q through an always-on transmission gate and an inv, so the two cross
together; dn and dnb alike.

### cdet

The paper's extra phase detector for coarse lock (section II, Fig. 4): tap 4's rise against tap
0's fall, pulling vctl down monotonically from the shortest delay, with the lock windows and the
harmonic check of the architecture (Blocks and ports; the design review R8). Its samplers are
rewritten every cycle and need no reset. dnc's pulses stop in the analog domain as soon as early
falls or vlo rises. Each tap goes first into one inv leaf cell, and a second inv restores the
tap's polarity where a rising edge clocks a flip-flop.

### cpump

Plain switched current sources (the architecture, Blocks and ports): the UP legs are PMOS mirrors
of iref, the DN legs NMOS mirrors of vgn (a PMOS copy of iref into an NMOS diode), each leg switched
at its source, so vctl sees only mirror drains and no switch node shares charge with it. Each leg's
switch is a T: two switches in series whose middle node is held at the far rail while the leg is
off, so the switch next to the mirror has its gate at the rail and both ends near vctl, reverse
biased by 0.1 V or more across the window; a single switch at Vgs = 0 would leak into vctl through
the mirror (the design review R3).

Units: Iunit_pump = 2 x Iunit (each 24-fin unit mirror against the 12-fin diode); the legs are
base (1 unit), i0 (1 unit) and i1 (2 units), so Icp = (1 + code) x Iunit_pump, and the coarse DN
leg is 2 units on dnc. The code gates each leg's driver (NAND for UP, NOR for DN) while every
mirror gate stays biased, since a leg with its mirror gate at the rail left a floating node; vlo
holds every DN driver off, fine and coarse (the design review R7). The mirrors run at l = 60n in
weak inversion, for headroom and low DIBL. The DN reference copies 11/12 of iref, so DN runs 8 %
under UP at full headroom, which centres the window where UP and DN agree within 10 %. The drivers
(one inv on each pfd output, two inverters at fan-out 2 to 3, then the leg's NAND or NOR) are
sized so that equal UP and DN pulses deliver equal charge.

Loop gain (the design review R9): G = Icp x K_line / C_F with C_F = 0.7 pF x cap_scale (lpf).
Iunit follows the line's own current (bias), so G keeps the line's gm/Id and loses its current
and capacitance; each band's code is the logic's table (IcpByBand), which cieda.codetable sets
from the model bench's fits at every corner.

### lpf

The filter is C_F = 0.7 pF x cap_scale on vctl; with the logic's code table and the self-biased
pump it keeps the loop gain in 0.03 to 0.26 (the design review R9). The precharge to vdd is a T
switch: two PMOS in series whose middle node is held at vss while rst is low, so the device on
vctl has its gate at vdd and both ends at or below vctl, reverse biased, and leaks far less than
one PMOS at Vgs = 0 (the design review R3). The precharge fits inside RESET's 32 reference cycles
at every corner.

### vwin

Thresholds (the design review R5, R6). The outer window's upper edge is where cpump's UP and DN
currents differ by 10 % (cieda.pumpwindow), and a replica node finds it: on node X an eighth of a
UP leg (switches on, mirror at the pump's current density) sources into an eighth of a DN leg whose
replica is biased 9 % under the pump's own DN/UP ratio (11/12), so X settles where UP has lost 9 %
to its headroom. The replica tracks process, supply and temperature as the pump does, and its
current follows vctl as the pump's does: it is biased from a copy of the bias block's unit-current
sink, a quarter of it into the replica branch, through nq and pt, which stand for nb and pb in the
same mirror steps (a step more or less moves a ratio by a few per cent through the devices' output
conductance). The other three thresholds come from one resistor string across the supply, because
the lock points they guard do not follow the pump: vlo and vil at 0.343 and 0.414 of vdd, and vih's
threshold at 0.493 of vdd, raised by its comparator's pair, whose threshold side has 16 times the
fins of the vctl side, by n kT/q ln 16: about 76 mV at 25 C, rising 0.28 mV/K. Being ratios of one
string, they follow no resistor spread: vih moves under 1.5 mV from resistors x0.8 to x1.2 at tt,
ss and ff at -40, 25 and 125 C (the fit's DC sweeps of the block of commit dc4a88c, run by a script
outside the repository; a reference whose current came through a resistor moved it 26 to 38 mV,
failure note vwin-drift-resistor-spread). vlo lies
above the pump's lower window edge at every corner and temperature: the edge moves only from 0.17
to 0.20 V over -40 to 125 C, where the earlier replica of it put vlo 20 mV over it at 125 C and
100 mV over it at -40 C (failure note vwin-drift-window).

Drift margins (the plan's second review, case 2; the design review R5). A running part keeps its
band while the temperature moves, so every lock point that the search accepts at one temperature
must stay inside [vlo, vhi] at every other. The line's lock points barely move with temperature
low in the window (the starve devices near their zero-temperature-coefficient point), and high in
it they rise as the part warms, the tuning curve flattening while vhi falls: band 2's 1.2 GHz lock
point at tt moved from 0.50 V at 25 C to 0.65 V at 125 C, against vhi 0.51 V there, under the
earlier window (failure note vwin-drift-window). So the accept
window is set where the lock points are safe: at tt vil 0.284, 0.284 and 0.287 V at -40, 25 and 125
C, vih 0.409, 0.426 and 0.454 V, following the line's own drift (the vwin bench at tt and those
temperatures, signoff sim on commit dc4a88c). The model bench's row drift_margin checks it at each
corner: every reference from 0.6 to 1.2 GHz in 0.1 GHz steps, the band the auto search locks in
held while the die moves to each end of -40 to 125 C, the lock point there on the transistor line
against vlo and vhi there (cieda.drift). The drift bench, outside CI, searches at both ends of the
range instead, with the model fitted at each, and holds each band while the die moves to the other
end: its least margin reads 69.0 mV at tt, 29.0 at ss and 60.7 at ff, which stands for ff_cold too
(the same process, supply and passives), and at the crossing X3, where the resistors' and
capacitors' spread runs against the process's, 45.6 mV at ss with x0.8 and 66.2 at ff with x1.2
(signoff sim of the drift bench at the corners, on a working tree whose benches and blocks equal
those of commit dc4a88c; the crossings' record of X3 for the crossing).

Comparators: the comparator with internal hysteresis of Allen and Holberg, "CMOS Analog Circuit
Design", section 8.4: a differential pair with a cross-coupled load (the cross devices a quarter
of the diode loads), a second stage and an inv. NMOS inputs serve the upper thresholds (0.40 to
0.62 V), PMOS inputs the lower ones (0.22 to 0.31 V), for headroom.

### refdet

ref_ok falls when no reference edge comes for over 3.3 ns (two of the longest periods, 600 MHz)
and rises again when edges return; it resets the logic asynchronously (the design review R7). Two
timers, each a weak (current-starved) inverter charging an ideal capacitor: timer A charges while
ref is low and is cleared while ref is high, timer B the other way. Each phase of the reference
clears one timer fully, so a running reference of any duty keeps both low, and a stopped one, high
or low, lets one timer charge past the NOR's threshold. The current comes from four series 1-fin
PMOS, so the time follows the devices and cap_scale, and is longest at the slow corner. A 1-fin
PMOS per timer, gated by the NOR's output, gives positive feedback: the timer snaps through the
NOR's threshold instead of crawling through it (no chatter, no stiff slow crossing).

### div4

A ripple divider of two static toggle flip-flops, each with D = its own qb; the second is clocked
by the first's q. Every state of the two flip-flops lies on the count, so the divider starts from
any power-up state and needs no reset. It is clocked by the reference ahead of the delay line, so
the logic's clock never depends on vctl (the design review R7).

### ecomb

The paper's frequency multiplier of edge combiner and trigger latch (section II, Fig. 6): each
input's rise makes a short pulse, the pulses toggle a latch, and the latch is held until a
trigger, then opens on the last input's rise. Here the pulses set and reset the latch directly
(i0 and i2 set, i1 and i3 reset), so the output's edges come from rising tap edges only and its
state never depends on power-up; a rising-edge flip-flop samples arm on i3's rise (the trigger),
so the first toggle is on i0 (the design review R10, R12).

Pulse: input k makes t_k (the tap's polarity, two gates after the tap) and, through two oc_dly
gates, c_k (the tap's polarity, late) and d_k (its complement, later). The NMOS pair t_k, d_k
conducts from t_k's rise to d_k's fall, the PMOS pair ib_k, c_k from ib_k's fall to c_k's rise,
under T/8 at 1.2 GHz (the architecture, Blocks). Latch: a set drives qb down (NMOS pair) and q up
(PMOS pair) at once, a reset the other way, so neither node waits on the 1-fin keeper's
regeneration; the set and reset halves are mirror images, and every input sees the same load (i3's
flip-flop clock input is matched by a dummy inv on t0, t1 and t2). The set pairs reach the latch
only through en (NMOS) and enn (PMOS); while arm is low the flip-flop is cleared and enn also pulls
q low.

### xor2s

The paper's static XOR (Fig. 8): y = a xor b from both polarities of each input, eight devices,
each input placed where its node is precharged or discharged before the output switches. A's edges
(a, ab) always make y rise, through a PMOS at the output whose series partner (b or bb, from B,
T/8 earlier) is already on; B's edges (b, bb) always make y fall, through an NMOS at the output
likewise. So every rise takes the same path shape as every other rise, and every fall the same as
every fall.

### obuf

A tapered pair of inverters: the first loads the XOR lightly (5 fins), the second drives 10 fF plus
wire at 4.8 GHz. PMOS fins are about 1.25 times the NMOS fins in each, so rise and fall match (a
PMOS fin carries about 0.8 of an NMOS fin's current here).

### cieda_ctrl

The logic brings the delay line to lock on the reference and keeps watch (the architecture,
Sequence and band search). From a reset it precharges vctl, lets the coarse detector pull it down
to coarse lock, searches for a band that holds the lock point inside the accept window, hands the
loop to the phase detector, raises locked once the lock has held, and restarts on loss of lock or
when the reference goes missing. It runs on clk_l, the reference divided by four in transistors;
its outputs are flops, and every analog input passes a two-flop synchroniser.

An auto search starts at band 2, the slowest band whose 8d at full drive stays under 2T at 1.2 GHz
at every corner, so that early reads without alias. COARSE restarts one band faster when early
falls while vhi is still set, one band slower when vlo is set while early is still 1, and rejects
no band; at band 0 or band 7 such an outcome goes on to FINE instead, with arm held low until vctl
has left vhi and vlo. FINE judges the band at its fine lock point (the design review R6) and steps
one band toward the accept window when vctl leaves it after being inside, reaches vhi or vlo, or
settles outside it with win_ok; only such a step rejects the band it leaves. A band whose
neighbour on the step's side was rejected, or that has none there, is accepted as it stands.
Manual and hold mode never step: their band is accepted as it stands where its lock point lies in a
margin zone, so they lock wherever auto mode keeps a band. FAIL comes when vctl reaches vhi in band
0 or vlo in band 7, or either in manual mode, after too many coarse restarts, or on a watchdog (none
in hold mode); no decision comes from elapsed time (the design review R5).

Hold mode is the warm start of the transistor loop run (the design review R1): FINE at once with
cfg_band and cfg_icp from the vctl that was there. It serves one start: after it, every restart is
an auto search with precharge (the design review R17), since a hold restart would start FINE again
from a harmonic lock or from the floor that a stopped reference leaves on vctl. The pump code
elsewhere comes from IcpByBand, one code a band, the code that keeps the loop gain of every lock
point of the band in 0.03 to 0.26 at every corner with the most margin (the architecture,
Budgets).

## Rows of the specification and of the project

Each row's figure at each corner, its margin (the worst corner's distance to the limit, in the row's unit, positive inside), the bench that printed it, its source and its run. Where a row reads a point other than the corner's own, the point is named beside the figure.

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

### What each row holds

| row | what it holds |
|---|---|
| range_low | Lowest output frequency covered (4 / longest line delay over all bands, inside the pump's control window) |
| range_high | Highest output frequency covered (4 / shortest line delay over all bands, inside the pump's control window) |
| band_overlap | Least overlap of adjacent bands, as a share of the narrower band's frequency span |
| lock_time | Reference cycles from reset to lock, cold start with band search, worst over 600 MHz to 1.2 GHz |
| loop_bandwidth | Closed-loop bandwidth over reference frequency, worst band at its lock point, from block benches |
| locked | The logic's lock flag is set at the end of the transistor loop run (1 = locked) |
| locked_typical | The logic's lock flag at the end of the transistor loop run at the typical corner (1 = locked) |
| output_frequency | Mean output frequency over whole reference cycles after settling |
| static_phase_error | Magnitude of the mean offset of tap 8 from the next tap 0 edge, untrimmed |
| locked_600 | The logic's lock flag at the end of the transistor loop run at 600 MHz in, 2.4 GHz out (1 = locked) |
| static_phase_error_600 | Magnitude of the mean offset of tap 8 from the next tap 0 edge at 600 MHz, slowest band that holds it, untrimmed |
| period_jitter_dj | Deterministic period jitter, peak-to-peak, at 4.8 GHz |
| duty_cycle | Output duty cycle at 4.8 GHz |
| model_agreement | Largest difference of the model's phase-step response from the transistors', as a share of the step |
| power | Supply power of every transistor block at 4.8 GHz (taken in the band with the most margin, which the loop table names; the auto search can lock in another band, whose figures differ) |
| power_stretch | Stretch: supply power at 4.8 GHz (taken in the band with the most margin, which the loop table names; the auto search can lock in another band, whose figures differ) |
| tap_spacing | Tap spacing error, rms over stages and seeds, line locked at 1.2 GHz |
| static_phase_error_mismatch | Largest untrimmed static phase error over 20 fixed seeds of 15 mV sigma threshold offset per device (ASAP7 has no mismatch models), with every device of the pump, the phase detector and the tap buffers of taps 0 and 8 mismatched, at every corner since the reset overlap grows at the slow one |
| random_jitter | Estimated random jitter, 10 kHz to 600 MHz, 4.8 GHz from 1.2 GHz |
| random_jitter_stretch | Stretch: estimated random jitter |
| logic_bench | Failed checks of the self-checking logic bench, loops closed around the model |
| logic_cases | Cases that the logic bench ran, one of them a calibration that can't succeed |
| logic_reset | Outputs that are unknown after reset, in Icarus |
| flow_period | Clock period that the flow closes: a quarter of the 1.2 GHz reference |
| flow_derate | On-chip-variation derate applied early and late |
| flow_violations | Routing and design-rule violations of the routed logic |
| flow_setup_slow | Worst setup slack at the slow corner |
| flow_hold_slow | Worst hold slack at the slow corner |
| flow_setup_fast | Worst setup slack at the fast corner |
| flow_hold_fast | Worst hold slack at the fast corner |
| loop_settled | The static phase error was read only once settled: in one run, its drift a cycle over the measured window, over the loop gain, leaves under 0.5 ps to remove; in the specification's two runs, the settling run settled so, and the static phase error is the transistor run's own fixed point: each cycle's vctl change fits one line of the loop's sign against its phase error within 5 % of their span, the error being that line's zero (1 = settled; the plan's second review) |
| loop_gain_slow_cold | Loop gain G a reference cycle, largest over the lock points of every in-range reference with each band at its table code, at the slow corner but -40 C: at most 0.26, the bandwidth row's G, where the loop rang before its bias nodes were preset (the design review R23). The gain bench, the model bench's fit and gain figures without its cold starts, is a bench of its own because this row and the fault lpf_half_filter_cap need the fit alone |
| loop_correction | The transistor loop corrects its phase error with the right sign: vctl moves so that tap 8 comes toward the next tap 0 (1 = right; the specification's two runs: a correction of the right sign) |
| static_phase_error_mismatch_600 | The static phase error under mismatch at the 600 MHz lock point, its band and code (the design review R28): the same 20 seeds and draws as static_phase_error_mismatch, at most the same 6 ps |
| tapbuf_offset_600 | The tap 0 and 8 buffers' share of the static phase error under mismatch at the 600 MHz lock point: the 20 seeds with only the buffers' devices drawn, the offsets' sigma at most the architecture's 1.2 ps allocation (Third cut: a die with mismatch locks inside its window) |
| loop_start | The transistor run of the two runs starts where it was meant to: its first measured pair's error within 1 ps of the pump's zero-charge error at the lock point, which the line's fit turned into its preset vctl (vctl held at it through the line's power-up, which sagged it 1.5 to 1.8 mV, 4 to 10 ps: the design review R24) |
| loop_lock_pairs | Period jitter, duty, the count, quadrature and power are read at lock: over at least three consecutive pairs (twelve 4x periods) within 1 ps of the transistors' zero-charge offset, before the reference's frequency step (the design review R24) |
| loop_offset_agreement | The whole transistor loop's zero-charge offset at 1.2 GHz within 1 ps of its own pump block deck's at the lock point (cieda.pumppoint): the static phase error under mismatch is read on block decks, so a die's figure stands only as far as they agree (the design review R36) |
| loop600_offset_agreement | At 600 MHz as at 1.2 GHz: the whole loop's zero-charge offset within 1 ps of its pump block deck's (see loop_offset_agreement) |
| loop600_start | At 600 MHz as at 1.2 GHz: the transistor run's first measured pair within 1 ps of its intended start (see loop_start) |
| loop600_lock_pairs | At 600 MHz as at 1.2 GHz: the figures at lock read over at least three pairs within 1 ps of the zero-charge offset (see loop_lock_pairs) |
| loop600_settled | At 600 MHz as at 1.2 GHz: the static phase error was read only once settled (1 = settled; see loop_settled) |
| loop600_correction | The transistor loop at 600 MHz corrects its phase error with the right sign (1 = right) |
| output_frequency_600 | The count at 600 MHz in: the mean output frequency over the measured cycles is four times the reference, within the 0.2 % that output_frequency allows at 4.8 GHz |
| djpp_mismatch | The 4x clock's period jitter on a mismatched die: each of the 20 seeds' locked tap times combined as the edge combiners and XOR combine them, peak to peak, the worst seed; at most the 10 ps that period_jitter_dj allows the nominal chip (the design review R22, R25) |
| duty_mismatch | The 4x clock's duty over a reference cycle on a mismatched die, the seed farthest from 50 %, within duty_cycle's 45 to 55 % (the design review R22, R25) |
| tap_spacing_allocation | Tap spacing under mismatch within the second cut's allocation, 1.5 ps rms (the specification's row allows 4): the worst seed runs 5 to 6.6 times the tap rms, so djpp_mismatch's 10 ps needs it (the design review R25) |
| power_allocation | Power at 1.2 GHz in, tt, within the second cut's allocation of 1.5 mW (the line N times the first cut's 60 uW, the rest for the pump, the window comparators and the pfd; the design review R25) (taken in the band with the most margin, which the loop table names; the auto search can lock in another band, whose figures differ) |
| range_high_doubled_wire | The fastest band still reaches 4.8 GHz out at the slow corner with every local net's wire load doubled, 0.3 fF (the design review R26): 1.2 GHz in stays held after layout |
| quadrature_order | c2q's rise after c2i's in the transistor loop: T/8 = 104 ps at 1.2 GHz within 25 %, where the wrong order reads 3T/8 = 313 ps (the design review R10) |
| accept_margin_low | The accept window's lower edge (vil) lies inside the outer one (vlo), so a band is accepted with room before the DN legs cut off (the plan's second review); the room a lock point needs over temperature is the row drift_margin's |
| accept_margin_high | The accept window's upper edge (vih) lies inside the outer one (vhi), the same at the top; the room a lock point needs over temperature is the row drift_margin's |
| drift_margin | A locked part keeps its lock while the temperature moves: at each reference from 0.6 to 1.2 GHz in 0.1 GHz steps, the band that the auto search locks in at the corner (the model's cold start with the logic) held at each end of -40 to 125 C at the same process and supply; the least distance of its lock point there (the transistor line's short chain) inside that end's vlo to vhi (the vwin block there) at least 0 |
| band_search_coarse_rejection | A band rejected in COARSE is still taken back by a FINE step, only FINE marking a band rejected (the plan's second review; 1 = the sequence case passed) |
| sequence_cases | Failed cases of the control logic's sequence test against its stand-in of the loop |

## The transistor loop runs

.ci/run on a clean clone of commit 28581a0 (2026-12-26): the test command's sign-off, 51 of 53 spec items (the two missed on signoff/pending), faults 4 of 4, 2292 s of wall time on 8 cores, 185.0 minutes of processor time in its benches and faults (python -m cieda.citime) and 185 minutes in everything it ran: the loop bench at 1.2 GHz (the specification's two runs at every corner: the settling run on the model fitted in the same bench, then ten reference cycles on transistors alone, started in lock at the pump's zero-charge error, with four pairs at lock, where period jitter and duty are read within 1 ps of the zero-charge offset, and then a 4 ps step of the reference's period, whose correction gives the sign, the offset and the comparison with the model).

The 1.2 GHz loop figures (static phase error, period jitter, duty, power, quadrature) are taken in the band with the most margin, which the loop table names; the auto search, which the registers' reset values select, can lock in another band, whose figures differ. In CI 28581a0 the auto search locked 1.2 GHz (the model bench's cold start) in band 2 at ff (the loop: band 3); band 2 at ff_cold (the loop: band 3); in the loop's own band at tt and ss.

| corner | band, pump code | G by the fit | form | settling run (model): cycles, G, settled error | transistor run: cycles, first pair (from the intended start) | pairs at lock: period jitter, duty (whole run) | zero-charge offset (static phase error) | G from charge against error | correction | model_err_pct | transistor run, bench (s) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1, 2 | 0.164 | two runs (a single run: 52 cycles, about 33 minutes) | 52, 0.160, -1.67 ps | 14, -1.83 ps (+0.04) | 4: 2.60 ps, 49.90 % (7.02 ps, 49.80 %) | -2.03 ps | 0.143 | right | 7.9 % | 363, 414 |
| ss | 0, 3 | 0.104 | two runs (a single run: 67 cycles, about 42 minutes) | 67, 0.121, -2.93 ps | 14, -3.09 ps (+0.03) | 4: 4.38 ps, 49.34 % (8.86 ps, 49.23 %) | -3.18 ps | 0.096 | right | 8.1 % | 307, 394 |
| ff | 3, 1 | 0.139 | two runs (a single run: 56 cycles, about 35 minutes) | 56, 0.141, -0.15 ps | 14, -0.61 ps (-0.14) | 4: 1.20 ps, 50.11 % (5.54 ps, 50.00 %) | -0.65 ps | 0.116 | right | 6.7 % | 343, 385 |
| ff_cold | 3, 1 | 0.222 | two runs (a single run: 44 cycles, about 28 minutes) | 44, 0.233, +0.17 ps | 14, +0.07 ps (-0.18) | 4: 0.41 ps, 50.22 % (4.37 ps, 50.14 %) | +0.08 ps | 0.197 | right | 6.3 % | 386, 523 |

At 600 MHz in (loop600), in the band that the model's search settles on:

| corner | band, pump code | G by the fit | form | settling run (model): cycles, G, settled error | transistor run: cycles, first pair (from the intended start) | pairs at lock: period jitter, duty (whole run) | zero-charge offset (static phase error) | G from charge against error | correction | model_err_pct | transistor run, bench (s) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 3, 1 | 0.194 | two runs (a single run: 47 cycles, about 54 minutes) | 47, 0.188, -1.43 ps | 14, -1.60 ps (-0.08) | 4: 2.00 ps, 49.97 % (4.24 ps, 50.01 %) | -1.77 ps | 0.186 | right | 5.4 % | 453, 535 |
| ss | 2, 1 | 0.090 | two runs (a single run: 74 cycles, about 87 minutes) | 74, 0.103, -0.96 ps | 14, -1.21 ps (-0.11) | 4: 2.26 ps, 49.76 % (4.32 ps, 49.81 %) | -1.20 ps | 0.087 | right | 2.2 % | 375, 455 |
| ff | 6, 0 | 0.147 | two runs (a single run: 55 cycles, about 64 minutes) | 55, 0.143, -0.67 ps | 14, -1.24 ps (-0.14) | 4: 1.46 ps, 50.04 % (4.07 ps, 50.09 %) | -1.60 ps | 0.142 | right | 2.2 % | 427, 544 |
| ff_cold | 6, 0 | 0.190 | two runs (a single run: 48 cycles, about 55 minutes) | 48, 0.178, +0.33 ps | 14, +0.29 ps (-0.03) | 4: 0.72 ps, 50.12 % (4.42 ps, 50.17 %) | -0.18 ps | 0.189 | right | 4.9 % | 500, 703 |

## Cold start and band search (model)

.ci/run on a clean clone of commit 28581a0 (2026-12-26): the test command's sign-off, 51 of 53 spec items (the two missed on signoff/pending), faults 4 of 4, 2292 s of wall time on 8 cores, 185.0 minutes of processor time in its benches and faults (python -m cieda.citime) and 185 minutes in everything it ran: the model bench, cold starts from reset in auto mode; cycles to lock, band and pump code.

| case | tt | ss | ff | ff_cold |
|---|---|---|---|---|
| 0.6 GHz | 347 (band 3, code 1) | 219 (band 2, code 1) | 659 (band 6, code 0) | 607 (band 6, code 0) |
| 0.7 GHz | 243 (band 2, code 1) | 351 (band 1, code 2) | 567 (band 5, code 0) | 579 (band 5, code 0) |
| 0.8 GHz | 235 (band 2, code 1) | 291 (band 1, code 2) | 487 (band 4, code 0) | 427 (band 4, code 0) |
| 0.9 GHz | 227 (band 2, code 1) | 279 (band 1, code 2) | 479 (band 4, code 0) | 479 (band 4, code 0) |
| 1 GHz | 231 (band 2, code 1) | 431 (band 0, code 3) | 379 (band 3, code 1) | 335 (band 3, code 1) |
| 1.1 GHz | 354 (band 1, code 2) | 382 (band 0, code 3) | 378 (band 3, code 1) | 378 (band 3, code 1) |
| 1.2 GHz | 354 (band 1, code 2) | 374 (band 0, code 3) | 230 (band 2, code 1) | 234 (band 2, code 1) |
| 0.6 GHz, 40 % | 267 (band 3, code 1) | 383 (band 2, code 1) | 587 (band 6, code 0) | 607 (band 6, code 0) |
| 0.6 GHz, 60 % | 371 (band 3, code 1) | 247 (band 2, code 1) | 615 (band 6, code 0) | 691 (band 7, code 0) |
| 1.2 GHz, 40 % | 282 (band 1, code 2) | 330 (band 0, code 3) | 226 (band 2, code 1) | 230 (band 2, code 1) |
| 1.2 GHz, 60 % | 254 (band 1, code 2) | 430 (band 0, code 3) | 254 (band 2, code 1) | 346 (band 3, code 1) |
| bw_ratio | 0.0375 | 0.0239 | 0.0329 | 0.0436 |
| G over the lock points | 0.030 to 0.210 | 0.050 to 0.139 | 0.035 to 0.187 | 0.040 to 0.240 |
| drift margin, least (mV) | 45.0 | 76.4 | 60.7 | 63.1 |
| bench wall time (s) | 228 | 279 | 312 | 387 |

## Mismatch

Figures of .ci/run on a clean clone of commit 28581a0 (2026-12-26): the test command's sign-off, 51 of 53 spec items (the two missed on signoff/pending), faults 4 of 4, 2292 s of wall time on 8 cores, 185.0 minutes of processor time in its benches and faults (python -m cieda.citime) and 185 minutes in everything it ran; the mismatch bench at tt: the line locked at 1.2 GHz, 20 fixed seeds, 15 mV sigma threshold offset per device instance.

| figure | value |
|---|---|
| tap spacing error, rms over stages and seeds (rows tap_spacing, at most 4, and tap_spacing_allocation, at most 1.5) | 1.15 ps |
| tap spacing error, largest | 2.94 ps |
| 8d's sigma over seeds, at a fixed vctl | 3.19 ps |
| 4x clock period jitter from each seed's tap times, worst seed (row djpp_mismatch) | 7.26 ps (nominal 0.15) |
| line power, nominal | 338 uW |
| 4x clock duty, worst seed (row duty_mismatch); one period's least and greatest | 50.5 %; 49.0 to 51.0 % |

The spe_mismatch bench: the pump with its bias block, the phase detector and the tap 0 and 8 buffers drawn at 15 mV (an m = N line one draw of 15 mV / sqrt(N)), 20 fixed seeds, vctl held at the lock point of 1.2 GHz (and of 600 MHz at tt and ss); each seed's static phase error is its offset of zero net charge. Icp is (Iup + Idn) / 2 at the lock code, DC, over the seeds against the nominal; G over the seeds is the fitted G at the G_max lock point times each seed's Icp there and its charge a ps of error over Icp at the 1.2 GHz lock point, against the nominal's.

| corner | reference | band, code | worst seed (ps) | rms (ps) | nominal (ps) | overlap (ps) | Iup/Idn sigma | Icp sigma | G at G_max, over seeds |
|---|---|---|---|---|---|---|---|---|---|
| tt | 1.2 GHz | 1, 2 | 42.01 | 12.49 | -2.15 | 21.8 | 53.3 % | 29.2 % | 0.045 to 0.421 |
| tt | 600 MHz | 4, 0 | 62.53 | 19.51 | +0.04 | 21.8 | 93.5 % | 40.2 % |  |
| ss | 1.2 GHz | 0, 3 | 42.55 | 13.97 | -3.09 | 29.4 | 43.3 % | 25.2 % | 0.043 to 0.237 |
| ss | 600 MHz | 2, 1 | 46.85 | 15.02 | -0.97 | 29.4 | 54.0 % | 29.2 % |  |
| ff | 1.2 GHz | 3, 1 | 27.16 | 8.26 | -0.47 | 20.6 | 46.5 % | 26.0 % | 0.052 to 0.319 |
| ff_cold | 1.2 GHz | 4, 0 | 43.71 | 13.53 | +1.34 | 17.0 | 97.2 % | 38.4 % | 0.034 to 0.455 |

The whole 4x clock's period jitter on a mismatched die at tt, an ESTIMATE: the taps' worst seed (7.26 ps, the mismatch bench) plus the static phase error's worst seed (42.01 ps, the spe_mismatch bench; with tap 8 off by e, one 4x period carries e whole, the design review R2), both over the same 20 seed numbers: at most 49.3 ps. The two benches draw different devices, so the worst seeds need not be one die, and the sum is a bound, not a figure of one die.

Each group drawn alone at tt (the rest nominal), the sigma of its offset over the 20 seeds: pump and bias 5.59 ps, phase detector 0.53 ps, tap buffers 0.47 ps.

The window comparators drawn alike (the spe_mismatch bench at tt and ss, on the vwin bench's ramp): accept margins at the worst seed, low and high, and the seeds with a comparator that never trips.

| corner | low (mV) | high (mV) | nominal low, high (mV) | seeds stuck |
|---|---|---|---|---|
| tt | 43.2 | -95.9 | 49.3, 133.9 | 15 |
| ss | -17.9 | -241.2 | 46.7, 62.7 | 14 |

## Block figures

Every figure that each block bench printed, at each corner: signoff sim of the block benches at every corner, commit 2ef83f7, 2026-12-24. The benches' files name what each figure is (the decks' measures, the Python benches' docstrings). Its circuits are this datasheet's but for the bias block's pbias replica, which the line's second cut made m = N lines; the pump bench holds that block, so its figures are of the first cut's replica.

### vwin

| figure | tt | ss | ff | ff_cold |
|---|---|---|---|---|
| vhi_v | 0.5601 | 0.4986 | 0.544 | 0.6043 |
| vih_v | 0.4262 | 0.4359 | 0.471 | 0.427 |
| vlo_v | 0.2351 | 0.2249 | 0.2505 | 0.2471 |
| vil_v | 0.2845 | 0.2716 | 0.3023 | 0.2991 |
| vhi_back | 0.549 | 0.4816 | 0.5327 | 0.5958 |
| vih_back | 0.415 | 0.4238 | 0.4607 | 0.417 |
| vlo_back | 0.2455 | 0.2359 | 0.2598 | 0.2562 |
| vil_back | 0.2949 | 0.2827 | 0.3116 | 0.3082 |
| accept_margin_lo_mv | 49.32 | 46.72 | 51.82 | 52 |
| accept_margin_hi_mv | 133.9 | 62.69 | 73.02 | 177.4 |
| hyst_mv | 11.25 | 16.92 | 11.29 | 9.998 |
| vwin_power_uw | 32.64 | 21.53 | 45.78 | 50.52 |

### pump

| figure | tt | ss | ff | ff_cold |
|---|---|---|---|---|
| win_lo_v | 0.1843 | 0.1682 | 0.1662 | 0.1886 |
| win_hi_v | 0.5643 | 0.5139 | 0.5668 | 0.6059 |
| win_mid_v | 0.3743 | 0.341 | 0.3665 | 0.3973 |
| updn_mismatch_pct | 2.724 | 2.094 | 1.6 | 2.682 |
| icp0_ua | 11.06 | 6.938 | 14.78 | 17.79 |
| icp1_ua | 22.12 | 13.88 | 29.56 | 35.58 |
| icp2_ua | 33.18 | 20.81 | 44.34 | 53.37 |
| icp3_ua | 44.24 | 27.75 | 59.12 | 71.16 |
| leak_na | -0.3748 | -3.263 | -3.913 | -0.5093 |
| leak_ps_1g2 | 0.0141 | 0.2051 | 0.1942 | 0.01185 |
| leak_ps_600 | 0.0282 | 0.4103 | 0.3885 | 0.0237 |
| leak_code | 0 | 0 | 0 | 0 |
| icp_least_ua | 7.481 | 4.743 | 9.622 | 11.93 |
| pump_power_uw | 16.09 | 9.579 | 21.89 | 27.43 |
| bias_power_uw | 153.6 | 89.95 | 206.7 | 260.8 |
| pump_offset_ps_1g2 | 2.089 | 3.8 | 2.311 | 0.5395 |
| pump_offset_ps_600 | 0.7398 | 2.222 | 1.088 | -0.6817 |
| icoarse_ua | 21.83 | 13.75 | 29.34 | 35.12 |
| dn_cut_na | 0.03425 | 0.03766 | 0.07744 | 0.05047 |
| precharge_ns | 6.507 | 11.94 | 4.573 | 3.628 |
| core_s | 81.2 | 74.9 | 68.3 | 75 |

### pfd

| figure | tt | ss | ff | ff_cold |
|---|---|---|---|---|
| pfd_overlap_ps | 22.43 | 30.25 | 21.09 | 17.57 |
| pfd_skew_ps | -0.3392 | -0.5178 | -0.2529 | -0.2246 |
| pfd_cross_ps | 2.281 | 2.953 | 2.195 | 1.913 |
| pfd_delay_ps | 34.49 | 44.9 | 31.24 | 27.45 |
| pfd_swing | 1.017 | 1.011 | 1.01 | 1.021 |
| pfd_dead_zone_ps | 0.5 | 0.5 | 0.25 | 0.25 |
| pfd_gain | 1.148 | 1.151 | 1.152 | 1.135 |
| pfd_first_pair_ok | 1 | 1 | 1 | 1 |
| pfd_en_clear_ps | 41.8 | 54.04 | 38.2 | 33.64 |
| pfd_overlap_600_ps | 22.44 | 30.26 | 21.09 | 17.57 |
| pfd_sign_600_ok | 1 | 1 | 1 | 1 |
| pfd_power_uw | 12.56 | 11.24 | 17.35 | 14.98 |
| core_s | 60.6 | 58 | 52.5 | 57.5 |

### cdet

| figure | tt | ss | ff | ff_cold |
|---|---|---|---|---|
| cdet_early_08 | 1 | 1 | 1 | 1 |
| cdet_early_12 | 0 | 0 | 0 | 0 |
| cdet_win_ok_early6 | 0 | 0 | 0 | 0 |
| cdet_win_ok_early12 | 1 | 1 | 1 | 1 |
| cdet_win_ok_lock | 1 | 1 | 1 | 1 |
| cdet_win_ok_late12 | 1 | 1 | 1 | 1 |
| cdet_win_ok_late6 | 0 | 0 | 0 | 0 |
| cdet_win_ok_harm | 0 | 0 | 0 | 0 |
| cdet_early_08_600 | 1 | 1 | 1 | 1 |
| cdet_early_12_600 | 0 | 0 | 0 | 0 |
| cdet_win_ok_lock_600 | 1 | 1 | 1 | 1 |
| cdet_win_ok_harm_600 | 0 | 0 | 0 | 0 |
| dnc_r1 | 2.724e-09 | 2.73e-09 | 2.721e-09 | 2.719e-09 |
| dnc_r2 | 3.557e-09 | 3.563e-09 | 3.555e-09 | 3.552e-09 |
| dnc_r3 | 6.057e-09 | 6.063e-09 | 6.055e-09 | 6.052e-09 |
| cdet_dnc_count_08 | 2 | 2 | 2 | 2 |
| cdet_dnc_width_ps | 76.62 | 74.72 | 77.06 | 77.82 |
| dnc_low_r1 | 5.224e-09 | 5.23e-09 | 5.221e-09 | 5.219e-09 |
| dnc_low_r2 | 6.89e-09 | 6.896e-09 | 6.888e-09 | 6.886e-09 |
| dnc_low_r3 | 8.557e-09 | 8.563e-09 | 8.555e-09 | 8.552e-09 |
| cdet_dnc_count_08_600 | 2 | 2 | 2 | 2 |
| cdet_dnc_width_ps_600 | 159.9 | 158.1 | 160.4 | 161.2 |
| cdet_dnc_blocked | 1 | 1 | 1 | 1 |
| cdet_dnc_blocked_600 | 1 | 1 | 1 | 1 |

### refdet

| figure | tt | ss | ff | ff_cold |
|---|---|---|---|---|
| ref_low | 1.254e-08 | 1.254e-08 | 1.254e-08 | 1.254e-08 |
| ref_back1 | 3.254e-08 | 3.254e-08 | 3.254e-08 | 3.254e-08 |
| ref_high | 3.587e-08 | 3.588e-08 | 3.587e-08 | 3.587e-08 |
| ref_back2 | 5.588e-08 | 5.588e-08 | 5.587e-08 | 5.587e-08 |
| ok_up | 8.314e-12 | 1.238e-11 | 6.892e-12 | 5.827e-12 |
| ok_down1 | 1.929e-08 | 2.466e-08 | 1.679e-08 | 1.62e-08 |
| ok_up1 | 3.282e-08 | 3.29e-08 | 3.273e-08 | 3.271e-08 |
| ok_down2 | 4.287e-08 | 4.852e-08 | 4.036e-08 | 3.967e-08 |
| ok_up2 | 5.615e-08 | 5.622e-08 | 5.606e-08 | 5.604e-08 |
| refdet_ok_running | 1 | 1 | 1 | 1 |
| refdet_fall_ns | 6.749 | 12.12 | 4.248 | 3.659 |
| refdet_fall_max_ns | 7 | 12.64 | 4.484 | 3.799 |
| refdet_rise_ns | 0.2763 | 0.3607 | 0.1939 | 0.1689 |

### outpath

| figure | tt | ss | ff | ff_cold |
|---|---|---|---|---|
| arm_hold_ok | 1 | 1 | 1 | 1 |
| c2i_first | 1.794e-09 | 1.801e-09 | 1.791e-09 | 1.788e-09 |
| c2q_first | 1.898e-09 | 1.906e-09 | 1.895e-09 | 1.893e-09 |
| first_toggle_ok | 1 | 1 | 1 | 1 |
| djpp_ps | 0.2023 | 0.284 | 0.1829 | 0.1566 |
| duty_pct | 49.96 | 49.47 | 50.1 | 50.18 |
| quad_lag_ps | 104.7 | 104.8 | 104.7 | 104.6 |
| ecomb_asym_ps | -0.05084 | -0.07149 | -0.04616 | -0.03493 |
| ecomb_skew_ps | 0.2319 | 0.5844 | 0.2906 | 0.1249 |
| ecomb_spread_ps | 0.1187 | 0.1612 | 0.1132 | 0.08952 |
| ecomb_delay_ps | 26.98 | 34.84 | 24.03 | 21.35 |
| xorbuf_asym_ps | 0.3493 | 1.129 | 0.03556 | -0.04607 |
| djpp_tap8err_ps | 5.57 | 5.702 | 5.558 | 5.435 |
| dj_growth_ps | 5.368 | 5.418 | 5.375 | 5.278 |
| core_s | 0.3 | 0.2 | 0.2 | 0.3 |

### div4

| figure | tt | ss | ff | ff_cold |
|---|---|---|---|---|
| div4_mhz | 300 | 300 | 300 | 300 |
| div4_start_ok | 1 | 1 | 1 | 1 |
| div4_mhz_600 | 150 | 150 | 150 | 150 |

## The logic's layout

The logic (cieda_ctrl) through the kit's stock OpenROAD flow on ASAP7 LVT cells, timed at the slow and fast corners with a 5 % derate (.ci/run on a clean clone of commit 28581a0 (2026-12-26): the test command's sign-off, 51 of 53 spec items (the two missed on signoff/pending), faults 4 of 4, 2292 s of wall time on 8 cores, 185.0 minutes of processor time in its benches and faults (python -m cieda.citime) and 185 minutes in everything it ran, the flow bench).

| figure | value |
|---|---|
| clk_l period closed (ns) | 3.333 |
| routing violations | 0 |
| setup slack, slow (ns) | 0.0286 |
| hold slack, slow (ns) | 0.0397 |
| setup slack, fast (ns) | 0.1083 |
| hold slack, fast (ns) | 0.0203 |
| standard cells (no fill, decap or tap), their area | 684, 90.4 um2 |

![The logic's routed layout](flow-layout.png)

## Random jitter (estimate)

From runs/budget.md, which names its generator, commit and runs.

Generator: `make budget` (`signoff sim signoff/cieda.toml budget --corner ss`, then `python -m cieda.budgetrecord` and `python -m cieda.plots noise`), run on 2026-12-23 at corner ss, commit 548512b with uncommitted changes.

An estimate, not a measurement: the 4x clock at 4.8 GHz from 1.2 GHz, integrated over 10 kHz to 600 MHz, built from each node's edge sensitivity (charge kicks in a transient) and its device noise at the cycle's bias points (.noise), the pump's and the bias block's noise through the loop at the measured G. The reference is taken as ideal; the detector's flip-flops, the supply and correlation between nodes are left out (cieda.budget).

**rj = 0.387 ps rms (estimate)** against the specification's 5 ps (stretch 4 ps) at ss.

| source group | what it holds | rj (ps rms) | share of the variance | allocation (ps) |
|---|---|---|---|---|
| line | the eight stages and the input dummy, high-passed by the loop where it reaches tap 8 | 0.351 | 82.1 % | 2 (line thermal) |
| tapbuf | the tap buffers of taps 0, 2, 4, 6 (the 4x clock's) and 0, 8 (the detector's) | 0.027 | 0.5 % | in line thermal |
| bias | pbias's noise from the bias block, through every stage | 0.072 | 3.4 % | 1 (pump and bias) |
| pump | the pump's noise charge a cycle through the loop | 0.029 | 0.6 % | in pump and bias |
| outpath | combiner A, the XOR and the output buffer | 0.142 | 13.4 % | 1.5 |

Operating point and sensitivities: band 0, pump code 3, vctl 0.3553 V, K_line -2449 ps/V on the chain and -2423 ps/V through the edge sensitivity and the node currents, G 0.1061 a cycle.

Phase noise L(f) by group (dBc/Hz, from noise.csv):

| offset | line | tapbuf | bias | pump | outpath | total |
|---|---|---|---|---|---|---|
| 1e+04 Hz | -125.4 | -142.2 | -191.2 | -136.8 | -124.6 | -121.8 |
| 9.99e+04 Hz | -130.8 | -147.1 | -180.6 | -138.7 | -133.2 | -128.3 |
| 9.98e+05 Hz | -132.0 | -148.2 | -166.8 | -138.9 | -137.3 | -130.2 |
| 9.97e+06 Hz | -131.5 | -148.9 | -149.2 | -139.8 | -138.1 | -130.1 |
| 9.96e+07 Hz | -129.7 | -152.6 | -142.4 | -153.8 | -138.2 | -128.9 |
| 6e+08 Hz | -131.6 | -152.9 | -146.7 | -167.5 | -138.2 | -130.6 |

Every figure the bench printed:

| figure | value |
|---|---|
| rj_rms_ps | 0.38713 |
| rj_line_ps | 0.35071 |
| rj_tapbuf_ps | 0.0271972 |
| rj_bias_ps | 0.0718835 |
| rj_pump_ps | 0.029105 |
| rj_outpath_ps | 0.141838 |
| share_line_pct | 82.0697 |
| share_tapbuf_pct | 0.493556 |
| share_bias_pct | 3.44782 |
| share_pump_pct | 0.565225 |
| share_outpath_pct | 13.4237 |
| band | 0 |
| icp | 3 |
| vctl_v | 0.355323 |
| kline_ps_per_v | -2448.67 |
| kline_isf_ps_per_v | -2423.37 |
| kline_isf_err_pct | -1.03314 |
| kpbias_ps_per_v | 155.344 |
| g_loop | 0.106146 |
| cf_pf | 0.840234 |
| q_ua | 36.4228 |
| t_on_ps | 29.4382 |
| stage_sigma_fs | 222.51 |
| tapbuf_sigma_fs | 51.9374 |
| out_set_sigma_fs | 284.739 |
| out_reset_sigma_fs | 281.295 |
| d8_chain_ps | 831.778 |
| isf_linearity_pct | 18.615 |
| core_s | 149 |

## Wire loads doubled

From runs/wireload.md, which names its generator, commit and runs. Its 0.3 fF runs of line, vwin, mismatch and budget were made on commit 94cdb90, those of loop, loop600 and spe_mismatch on commit a5000cc; the 0.15 fF figures are those of the signoff run on a clean clone of commit a5000cc. Those commits carry this datasheet's pump and window comparators but the tap buffers' 3 x N inputs (the line's tap node 1.5 fF heavier), the pfd's first cut, the pump window's DC sweep and the loop preset without its Newton step (failure note loop-preset-newton); not run again since.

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

## Crossings of the specification's ranges

From runs/crossings.md, which names its generator, commit and runs. Made on commit 94cdb90, which carries this datasheet's pump and window comparators but the tap buffers' 3 x N inputs, the pfd's first cut and the pump window's DC sweep; the loop bench's full-line preset then took vctl on the loop filter (failure note loop-vctl-clamp-n6), which moves only the X1 loop run's start. Not run again since. The deck benches (vwin, cdet, refdet, outpath, div4) did not run at X3: signoff refuses res_scale and cap_scale on a deck whose text never names them (signoff/pending); vwin and refdet ran there later as command benches of the same decks, and the whole loop at the crossing X4 (tt at -40 C), each in a later record below, which names its commit.

Commit 94cdb90cb4c5d63f0f475d6e51ab40ce2bdd6e6a with changes not committed in the working tree; made 2026-12-22 20:31 by `python -m cieda.crossings --cores 3`.

The specification: 0.7 V +/- 5 %, -40 to 125 C, ideal R and C with a 20 % spread. Its corners pair these one way; the crossings pair them the other ways the ranges allow. Each run is one `signoff sim` outside CI (command, exit status and seconds of core in the run's log beside its folder). Rows: each [[spec]] row of the bench (signoff/cieda.toml and signoff/cieda.limits.toml) from the run's spec/values.csv; a row stated at tt only is judged here for information. Checks: the bench's own stated expectations, from its printed figures (the pfd, cdet, refdet, outpath and div4 benches have no row), and the design review R23's G <= 0.26.

- X1, slow and cold: `ss temp=-40`
- X2, fast and hot at low supply: `ff vdd=0.665`
- X3, passives against transistors: `ss res_scale=0.8 cap_scale=0.8`; `ff res_scale=1.2 cap_scale=1.2`; `ff_cold res_scale=1.2 cap_scale=1.2`
- X4, typical and cold: `tt temp=-40`

### Loop gain G and lock time

| crossing | point | model g_max | model lock_cycles | model bw_ratio | loop loop_gain | R23 |
|---|---|---|---|---|---|---|
| X1 | ss temp=-40 | 0.1898 | 1100 | 0.033497 |  | G <= 0.26; missing loop_gain |
| X2 | ff vdd=0.665 | 0.18613 | 595.4 | 0.032779 | (not run here) | G <= 0.26 |
| X3 | ss res_scale=0.8 cap_scale=0.8 | 0.17378 | 370.2 | 0.030381 | (not run here) | G <= 0.26 |
| X3 | ff res_scale=1.2 cap_scale=1.2 | 0.18854 | 511.4 | 0.033251 | (not run here) | G <= 0.26 |
| X3 | ff_cold res_scale=1.2 cap_scale=1.2 | 0.24323 | 707.4 | 0.044356 | (not run here) | G <= 0.26 |

### X1: slow and cold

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

### X2: fast and hot at low supply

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

### X3: passives against transistors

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

### The whole loop at X1 (ss temp=-40)

- form: form not printed; loop_gain (the transistors' G) , G by the fit , the model's G ; correction , settled 
- transistors' phase error a cycle, ps: (not printed); settled at  ps; overshoot past it  ps (not measured)
- vctl's change over each pair after the first, uV: 1345.4 1327.4 -410.3 -597.8 -534.6 -474.2 -414.5 -364.2 -319.5; the bench: zero net charge at -11.601 ps (fit rms 437.80 uV over 9 pairs, OVER 5 % of their span); dv/de 152.15 uV/ps, G = -dv/de x K_line = 0.529; correction right
- the model's settling run from the preset, phase error a cycle after arm, ps: 24.52 24.52 21.08 17.57 14.63 12.26 10.24 8.40 6.73 6.00 4.73 3.92 3.17 2.41 2.02 1.52 1.08 0.93 0.57 0.48 0.34 -0.01 -0.08 -0.14 -0.22 -0.45 -0.48 -0.51 -0.52 -0.53 -0.54 -0.55 -0.56 -0.57 -0.58 -0.59 -0.60 -0.60 -0.61 -0.61 -0.62; settled at  ps; overshoot past it 0 ps (free of overshoot)
- what the figures mean here: the design failure note loop-fine-en-kick-cold

### Missed or not measured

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

### A later record: X3; vwin, refdet

Commit 6f8dab8 "The vwin and refdet decks as command benches (vwin_command, refdet_command: benches/deck_command.py runs a deck bench's own deck unchanged on signoff's header and netlist, every .meas it names printed or exit 1); python -m cieda.crossings runs them where a point scales a passive (X3) and judges their rows from the printed figures; a run of some points or benches adds its own record, naming its commit and command, below those in runs/crossings.md" (tree clean); made 2026-12-23 13:33 by `python -m cieda.crossings --only X3 vwin refdet --cores 1`.

Its runs stand for their points and benches in place of the records above; each is read as the first record says. Where a point scales a passive (X3), vwin and refdet run as the command benches vwin_command and refdet_command: the same decks, unchanged, on signoff's header and netlist (signoff refuses res_scale and cap_scale on a deck bench whose own text never names them, though these decks' cells use them); their rows are judged from the figures they print.

#### X3: passives against transistors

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

#### Missed or not measured

- none

### A later record: X4; loop

Commit efb5a34 "Crossing X4, typical and cold: tt at -40 C (0.7 V, res/cap x1.0), where the whole loop bench runs as at X1 (LOOP_AT names both points; the record's whole-loop section a point each, X4's naming the failure note pump-window-cold-stack); the crossings' record lists X4 in its header; tests for X4's jobs, commands and record" (tree clean); made 2026-12-23 15:16 by `python -m cieda.crossings --only X4 loop --cores 1`.

Its runs stand for their points and benches in place of the records above; each is read as the first record says.

#### Loop gain G and lock time

| crossing | point | model g_max | model lock_cycles | model bw_ratio | loop loop_gain | R23 |
|---|---|---|---|---|---|---|
| X4 | tt temp=-40 |  |  |  | 0.17726 | G <= 0.26 |

#### X4: typical and cold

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

#### The whole loop at X4 (tt temp=-40)

- form: the specification's two runs; loop_gain (the transistors' G) 0.17726, G by the fit 0.20642, the model's G 0.20477; correction 1, settled 1
- transistors' phase error a cycle, ps: (not printed); settled at -1.3724 ps; overshoot past it  ps (not measured)
- vctl's change over each pair after the first, uV: 2.3 3.4 2.3 -200.4 -172.4 -141.5 -116.3 -89.4 -79.0; the bench: zero net charge at -1.372 ps (fit rms 1.49 uV over 9 pairs, under 5 % of their span); dv/de 50.46 uV/ps, G = -dv/de x K_line = 0.177; correction right
- the model's settling run from the preset, phase error a cycle after arm, ps: 25.35 25.35 20.37 15.89 12.46 9.66 7.55 5.87 4.33 3.15 2.33 1.63 1.16 0.69 0.28 0.09 -0.03 -0.33 -0.39 -0.44 -0.51 -0.62 -0.93 -0.91 -0.90 -0.89 -0.88 -0.87 -0.86 -0.85 -0.83 -0.81 -0.78 -0.74; settled at -0.76362 ps; overshoot past it 0.16638 ps (free of overshoot)
- what the figures mean here: the design failure note pump-window-cold-stack

#### Missed or not measured

- X4 `tt temp=-40` loop locked: MISSED (0 against >= 1)
- X4 `tt temp=-40` loop locked_typical: MISSED (0 against >= 1); stated at tt only

### A later record: X1, X4; loop, model

Commit aaab1a3 "CI shares: model 23 core-minutes (its drift step and seven cold starts at 50 % duty), loop 20, loop600 31, logic 4, from .ci/run on a clean clone of commit 0df9dfc; they add up to 149.5 as before" (tree clean); made 2026-12-24 03:44 by `python -m cieda.crossings --only X1 X4 model loop --cores 3`.

Its runs stand for their points and benches in place of the records above; each is read as the first record says.

#### Loop gain G and lock time

| crossing | point | model g_max | model lock_cycles | model bw_ratio | loop loop_gain | R23 |
|---|---|---|---|---|---|---|
| X1 | ss temp=-40 | 0.19117 | 426.6 | 0.033767 | 0.13407 | G <= 0.26 |
| X4 | tt temp=-40 | 0.22979 | 511.2 | 0.041554 | 0.17601 | G <= 0.26 |

#### X1: slow and cold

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

#### X4: typical and cold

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

#### The whole loop at X1 (ss temp=-40)

- form: the specification's two runs; loop_gain (the transistors' G) 0.13407, G by the fit 0.15609, the model's G 0.16381; correction 1, settled 1
- transistors' phase error a cycle, ps: (not printed); settled at -1.8115 ps; overshoot past it  ps (not measured)
- vctl's change over each pair after the first, uV: -1.8 -1.3 -1.2 -153.0 -139.0 -118.7 -99.7 -86.9 -74.1; the bench: zero net charge at -1.811 ps (fit rms 1.02 uV over 9 pairs, under 5 % of their span); dv/de 37.71 uV/ps, G = -dv/de x K_line = 0.134; correction right
- the model's settling run from the preset, phase error a cycle after arm, ps: 25.43 25.43 21.36 17.81 14.54 12.03 9.88 7.78 6.47 5.12 3.96 2.93 2.25 1.50 0.99 0.53 0.12 -0.14 -0.50 -0.59 -0.65 -0.72 -1.20 -1.22 -1.25 -1.28 -1.31 -1.34 -1.42 -1.45 -1.48 -1.50 -1.53 -1.55 -1.58 -1.59 -1.60 -1.61 -1.62 -1.69 -1.86; settled at -1.5265 ps; overshoot past it 0.33354 ps (free of overshoot)
- what the figures mean here: the design failure note loop-fine-en-kick-cold

#### The whole loop at X4 (tt temp=-40)

- form: the specification's two runs; loop_gain (the transistors' G) 0.17601, G by the fit 0.20642, the model's G 0.20477; correction 1, settled 1
- transistors' phase error a cycle, ps: (not printed); settled at -1.355 ps; overshoot past it  ps (not measured)
- vctl's change over each pair after the first, uV: 2.6 2.6 1.0 -202.0 -169.8 -141.0 -115.0 -90.9 -77.6; the bench: zero net charge at -1.355 ps (fit rms 1.11 uV over 9 pairs, under 5 % of their span); dv/de 50.10 uV/ps, G = -dv/de x K_line = 0.176; correction right
- the model's settling run from the preset, phase error a cycle after arm, ps: 25.35 25.35 20.37 15.89 12.46 9.66 7.55 5.87 4.33 3.15 2.33 1.63 1.16 0.69 0.28 0.09 -0.03 -0.33 -0.39 -0.44 -0.51 -0.62 -0.93 -0.91 -0.90 -0.89 -0.88 -0.87 -0.86 -0.85 -0.83 -0.81 -0.78 -0.73; settled at -0.76346 ps; overshoot past it 0.16654 ps (free of overshoot)
- what the figures mean here: the design failure note pump-window-cold-stack

#### Missed or not measured

- none

### A later record: X3; vwin, drift

Commit f68b0b7 "The drift bench: a part locked at either end of -40 to 125 C held while the die moves to the other end (benches/drift.py, no row: the model fitted and searched at both ends at the corner's process, supply and passives, 0.6 to 1.2 GHz in 0.1 GHz steps, each band's lock point at the other end on the transistor line's short chain against the vwin block's trips there); the crossings run it at X3's ss and ff points and expect drift_ends_margin_mv at least 0 and every search locked (ff_cold's point is ff's there); the cold start moves from the model bench into cieda.modeldeck.cold_start, shared by both" (tree clean); made 2026-12-24 10:56 by `python -m cieda.crossings --only X3 vwin drift --cores 3`.

Its runs stand for their points and benches in place of the records above; each is read as the first record says. Where a point scales a passive (X3), vwin and refdet run as the command benches vwin_command and refdet_command: the same decks, unchanged, on signoff's header and netlist (signoff refuses res_scale and cap_scale on a deck bench whose own text never names them, though these decks' cells use them); their rows are judged from the figures they print.

#### X3: passives against transistors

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

#### Missed or not measured

- X3 `ss res_scale=0.8 cap_scale=0.8` vwin accept_margin_high: MISSED (9.7146 against >= 20 mV); accept_margin_hi_mv as vwin_command printed it
- X3 `ss res_scale=0.8 cap_scale=0.8` drift drift_ends_margin_mv: MISSED (-25.4 against >= 0); drift bench: a part locked at either end keeps its lock at the other

### A later record: X3; vwin, drift

Commit dc4a88c "vwin: vih's threshold from the resistor string (tih 0.493 of vdd, Rs0 710k over the old string's top) in place of the NMOS diode fed from pb, its comparator's pair at 16:1 (n kT/q ln 16, 0.28 mV/K) in place of 8:1, so vih follows no resistor spread: the diode's current, (vdd - Vgs) / Rref, and the pair's step grew with it, vih 26 mV higher at -40 C with resistors x0.8 than x1.2 at ss, where a part locked cold in band 2 at 1.0 GHz passed vhi by 125 C. DC sweeps of the block (modelfit's) over tt, ss, ff x -40, 25, 125 C x res_scale 0.8, 1.0, 1.2: vih within 1.5 mV over the resistors' spread (26 to 38 mV before), at tt as before to 0.2 mV (0.405, 0.421, 0.448 V); ss 0.387, 0.403, 0.431 V; ff 0.421, 0.439, 0.465 V; the four ends' trips from a ramped supply agree with the DC-started ramp within 0.6 mV at tt, ss, ff, ff_cold and ss x0.8 at -40 and 125 C. The drift bench (signoff sim drift, uncommitted tree equal to this commit): drift_ends_margin_mv 45.6 mV at ss x0.8 (-25.4 before), 66.2 at ff x1.2 (64.2), at the corners 69.0 (tt), 29.0 (ss), 60.7 (ff); X3's vwin deck: accept_margin_high 60.2 mV at ss x0.8 (9.7 before)" (tree clean); made 2026-12-24 14:15 by `python -m cieda.crossings --only X3 vwin drift --cores 3`.

Its runs stand for their points and benches in place of the records above; each is read as the first record says. Where a point scales a passive (X3), vwin and refdet run as the command benches vwin_command and refdet_command: the same decks, unchanged, on signoff's header and netlist (signoff refuses res_scale and cap_scale on a deck bench whose own text never names them, though these decks' cells use them); their rows are judged from the figures they print.

#### X3: passives against transistors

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

#### Missed or not measured

- none

## The loop at other references and duties

From runs/loop-sweep.md, which names its generator, commit and runs. Made on commit 5be315d, with the first cut's line; not run again on the line's second cut.

Generated by `python -m cieda.loopsweep --corner tt --points 7.5e+08:0.5,9e+08:0.5,1.05e+09:0.5,1.2e+09:0.4,1.2e+09:0.6` (cieda/loopsweep.py) on 2026-12-22, commit 5be315d6b08089bc9a1ed9a73ad7028c03a43037 with changes to tracked files not yet committed when the runs started; each point is `signoff sim signoff/cieda.toml loop --corner tt` with LOOP_FREF and LOOP_DUTY set, its run in build/signoff/sweep/TAG. Figures as the bench printed them (cieda.loopbench: band and code of the search, the form of the run, the settling run's lock flag, the transistors' figures).

| reference | duty | band | icp | g_fit | two_runs | locked | fout_ghz | spe_signed_ps | settled | correction | loop_gain | start_err_signed_ps | lock_pairs | djpp_ps | djpp_run_ps | duty_pct | duty_run_pct | quad_lag_ps | model_err_pct |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 0.75 GHz | 50 % | 3 | 1 | 0.189016 | 1 | 1 | 3.00001 | -0.553943 | 1 | 1 | 0.186308 | -0.308627 | 4 | 0.776624 | 4.61348 | 50.0131 | 50.0651 | 167.263 | 3.38235 |
| 0.9 GHz | 50 % | 2 | 1 | 0.156937 | 1 | 1 | 3.60001 | -0.523785 | 1 | 1 | 0.15639 | -0.309407 | 4 | 0.756462 | 4.58491 | 50.0108 | 50.0803 | 139.493 | 2.35864 |
| 1.05 GHz | 50 % | 2 | 1 | 0.117686 | 1 | 1 | 4.20002 | 0.109846 | 1 | 1 | 0.112602 | -0.224075 | 4 | 1.13042 | 4.4089 | 50.0521 | 49.9493 | 119.757 | 5.74206 |
| 1.2 GHz | 40 % | 1 | 2 | 0.170423 | 1 | 1 | 4.79998 | -1.28005 | 1 | 1 | 0.155427 | -0.348934 | 4 | 1.30972 | 5.23461 | 49.9817 | 49.8868 | 104.642 | 4.66699 |
| 1.2 GHz | 60 % | 2 | 1 | 0.0570592 | 1 | 1 | 4.8 | 1.82878 | 1 | 1 | 0.0541896 | -0.458774 | 4 | 2.43059 | 4.00421 | 50.0009 | 49.8696 | 105.011 | 5.62328 |

## Open items

signoff/pending at the time of writing: every row not met and every item not built yet.

| item | reason (first clause; the whole text in signoff/pending) |
|---|---|
| cieda:spec:static_phase_error_mismatch | missed |
| cieda:spec:static_phase_error_mismatch_600 | missed |
| gain_mismatch | not a row |
| accept_mismatch | not a row |
| crossing_x3_decks | tool |
| ci_cost | not met |
