# ecomb: the first trigger latch finished flipping after its pulse had ended

Run: the combiner deck of the outpath bench, run outside signoff while designing, ff_cold, 2026-12-20.

What happened: the first trigger was a ratioed SR latch of two 1-fin inverters, set by a 3-high
NMOS stack (t3, d3, arm, 3 fins each) pulling enn down against the keeper's 1-fin PMOS, and
cleared by an NMOS on en while arm was low. At ff_cold en crossed vdd/2 41 ps after tap 6, about
10 ps after the pulse window had closed: the stack had only pulled enn part way, and the latch
finished on its own regeneration. It worked in every corner run, but with no margin against a
narrower pulse or a mismatched keeper.

Cause: three 3-fin devices in series carry about one fin's current, little more than the 1-fin
PMOS they fight.

Fix: the trigger is the project's dffr (rising-edge D flip-flop with asynchronous reset), D = arm,
clocked by t3 (i3's rise), reset by arm inverted; q is en, qb is enn. It samples arm a full T/2
after arm settles (design review R12), needs no pulse, and clears at once when arm falls. Its
clock input (one inv's load) is matched by a dummy inv on t0, t1 and t2.
