# outpath bench: the operating point failed at ff_cold

Run: the combiner deck of the outpath bench, run outside signoff while designing, ff_cold, 2026-12-20
(ngspice: gmin and source stepping failed, "Transient op failed, timestep too small", every node
NaN; tt, ss and ff converged).

What happened: three versions failed at -40 C: dummy gate loads with drain, source and bulk all on
vss (singular matrix at their inner node), pulse-delay inverters of three series devices all
switched by the input (the two inner nodes float between off devices), and, in a characterisation
deck, plain inverters with long channels. Removing pieces moved the failure around rather than
curing it: at ff_cold the operating point of a deck of a few hundred BSIM-CMG devices with
bistable latches is fragile, and nodes held by leakage alone make it fail.

Fix: no node in the blocks is held by leakage alone where a rail can hold it: oc_dly has three
series devices a side of which only the one at the output switches (the two at the rail are always
on), and the dummy loads are inverters. The bench's decks start with uic (every node at 0 V,
vdd on: a power-up with arm low) and solve no operating point; arm_hold_ok reads the outputs from
T/2 after power-up, and the divider's start states are set by .ic. The operating point of the
combiners with arm low still does not converge at ff_cold (checked in a deck run outside signoff): a deck that
includes them (the loop) should start the same way.
