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
