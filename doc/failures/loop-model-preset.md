# loop: at 600 MHz, ff_cold, the model's settling run started too near its settled error to read G

Seen on 2026-12-23, in a signoff run of the whole project on a clean clone of the candidate that
brought the pfd's second cut and the tap buffers' 6 x N inputs: loop600 at ff_cold stopped with
"too few cycles with an error over 2 ps from its settled value after arm (0) to read the loop gain".

What failed: the model's run from the preset, band 7 at 0.3436 V, read 2.44 ps a cycle after arm,
settling at 0.5 ps, where the preset asks for 22 ps. The recorded run of commit a5000cc read
4.98 ps there, so the bench was already near its edge.

Cause: the preset vctl0 moves the full line's 8d to T + 22 ps from the lock point, where the fitted
line gives 8d = T. The model runs on the fitted line, which misses the full line by the fit's error:
-1.25 % at that point, 21 ps of 8d. So the model started 22 - 21 = 1 ps off, plus what it moved
before arm. At 1.2 GHz, tt, the same arithmetic left it at 17 ps.

Fix (cieda.loopbench): in the two runs, the model's settling run starts at v_lock + 22 ps / K_line,
22 ps late on its own line. The transistor run keeps the full line's preset (failure note
loop-preset-newton).
