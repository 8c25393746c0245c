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
