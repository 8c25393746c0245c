# d_cosim: the logic's compiled model not found from a clone under mktemp

Runs: `.ci/run` on a clean clone made as CI makes it (`d=$(mktemp -d) && git clone . $d/cieda`),
commit 93f64f2, 2026-12-21: SIGNOFF ERROR, 17 of 39 spec items; the loop, loop600, model and
logic benches gave no value.

What happened. Every deck with the logic in it stopped at once: "/tmp/tmp.vg2duthbnk/cieda/build/
rtl/cieda_ctrl_cosim.vvp: Unable to open input file", where the clone was /tmp/tmp.vG2dUThbnk.
Earlier CI runs used clones under /tmp/ciN, all lower case, and passed.

Cause. ngspice lowercases the deck's text, quoted strings included, so d_cosim's sim_args path to
the compiled wrapper lost its capitals.

Fix. cieda.spice.run writes each sim_args path relative to the run folder, where ngspice runs
(cieda.spice.cosim_paths_relative): below the common folder of the two, the project's own names
are lower case, so no capital of the clone's path reaches ngspice.

The relative path failed in turn (signoff sim of the loop bench from a clone under
/tmp/tmp.fGLAcRPtW2 with --out /tmp/exp/..., 2026-12-21): the run folder lay outside the clone, so
the relative path climbed through tmp.fGLAcRPtW2, whose capitals ngspice lowercased ("Unable to
open input file" on ../../../../../tmp.fglacrptw2/...). Fix: cieda.spice.cosim_paths_relative
copies each sim_args file into the run folder and names it there by its bare name, which holds
wherever the run folder lies; a file whose own name has a capital stops the run with that reason.
