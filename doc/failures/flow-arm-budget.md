# flow: arm missed its R12 budget by 160 ps on the platform's default cells

Found: the first runs of the logic through the stock ASAP7 flow (flow/run.sh, its slow-corner
timing session), 2026-12-20.

Cause: arm's budget counts from the reference edge, and the logic's share runs from the clk_l
pin through the clock tree, an asynchronous-reset flop and the output driver. Counted from the
reference pin, T / 4 at 1.2 GHz less div4 (60 ps allotted then) and half an output edge left
138 ps. On the platform's default cells (regular threshold) at the kit's slow library (0.63 V,
100 C) the path took 301 ps: tree 112, DFFASRHQNx1 136 (its QN loaded by an INVx8 that the
resizer chose), inverter 22, port buffer 30; slack -163 ps. By the library's tables, no flop
output of that library reaches 138 ps through any tree (the flop alone is 75 to 85 ps, a
one-buffer tree about 50).

Fix:
- The budget counts from tap 0's edge, as R12's own arithmetic does (tap 6 samples arm at
  3 T / 4, six stages after tap 0); tap 0 is one stage d after the reference pin that clocks
  div4, and d is at least T / 10 when arm rises (coarse lock with a 40 % reference). div4 was
  then run outside signoff at ss into 3 fF: 70 ps, a ripple of two flops; the SDC keeps 75. That leaves
  206 ps from the clk_l pin (the SDC's derivation). This reading of R12 (from tap 0, not from the
  reference pin) is the one the review table records.
- The logic uses the kit's low-threshold cells (ASAP7_USE_VT = LVT), the devices the whole
  product is specified on; the clock tree is built of BUFx12f (CTS_BUF_LIST), which cut its
  latency from 85 to 67 ps at slow; the port buffers are BUFx10 (BUFFER_PORTS_ARGS).
- Result (benches/flow.py outside signoff, 2026-12-20): arm 187 ps from the clk_l pin at slow against
  206, 101 ps at fast; worst setup slack +19 ps at slow, which is arm's.
