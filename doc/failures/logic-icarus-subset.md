# logic: the first cut of cieda_ctrl did not compile in Icarus

**Seen:** `make logic` (iverilog -g2012, Icarus 13.0), 2026-12-20, on the first cut of the
controller; yosys with read_slang read the same file without error.

**Cause:** three SystemVerilog forms that Icarus 13 does not take:
- a packed two-dimensional parameter (`parameter logic [7:0][1:0] IcpByBand`): "sorry: packed
  array parameters are not supported yet";
- `inside` in an expression (the assertion on legal states): "sorry: inside expressions not
  supported yet";
- a conditional expression of two enum literals assigned to an enum variable
  (`state_d = hold ? StFine : StCoarse`): "This assignment requires an explicit cast".

**Fix:** IcpByBand is a flat `logic [15:0]`, two bits a band, read as `IcpByBand[2 * band +: 2]`;
the assertion compares the state with each legal value; the RESET exit is an if/else. Icarus
still prints "sorry: Case unique/unique0 qualities are ignored" for `unique case`: the
qualifier is kept for synthesis and lint, and the simulation does not depend on it.
