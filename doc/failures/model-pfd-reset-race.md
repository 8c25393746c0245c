# model: the phase detector's DN stayed high through RESET

Runs: the logic bench at tt (signoff sim logic --corner tt, 2026-12-21), case step_hold_0g6_1g2;
its deck rerun to 170 ns with the pump's inputs and the pfd's inner nodes probed.

What happened. Locked in hold mode at 0.6 GHz, the reference stepped to 1.2 GHz; loss of lock sent
the logic to RESET (fine_en low, precharge on). vctl rose to 0.58 V, then fell back to 0.543 V with
the precharge still on, and at COARSE's start fell at once to the pump's floor: FINE stepped the
wrong way and the FINE watchdog ended in FAIL. The pump's DN input was high from RESET's first
cycle to the end. Tap 8 had risen 22 ps before fine_en fell; pfd_model's flip-flop scheduled DN's
rise pf_tcq (37 ps) later, the reset from en's fall came in between, and XSPICE let the scheduled
output land after the reset had been applied. The reset then stayed high with no input change,
so nothing cleared DN. In the circuit a held reset clears the flip-flop whatever came before.

Fix: the flip-flops clock 1 ps after a copy of the tap delayed by pf_tcq - 1 ps (a d_buffer), so
the whole delay lies before the clock; a reset that is high when the delayed edge arrives holds
the flip-flop clear. The tap-to-UP and tap-to-DN delays and the reset overlap are unchanged.
