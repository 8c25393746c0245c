# model: reference edges past 1 us fell on a 10 ps grid

**Seen:** the model deck (cieda.modeldeck), read while building the logic bench, 2026-12-21. The
reference's PWL source wrote each corner time with six significant digits: 1.00083e-06 for an
edge at 1000.833 ns, so past 1 us every edge moved to the nearest 10 ps (up to 10 ps of period
error between neighbours at 1.2 GHz, a tenth of the lock window's T/9), and past 100 ns to the
nearest 1 ps. The model bench's cold starts (up to 1,100 reference cycles at 0.6 GHz, 1.8 us) and
the logic bench's longer runs reach there.

**Cause:** the `{t:.6g}` format of the PWL writer, sized for short runs.

**Fix:** twelve significant digits (femtoseconds at 1 ms). The reset's PWL shares the writer.
