# Loop swap: the first transistor pump held tap 8 3.3 ps early

Run: loop_beh with the transistor cpump and every other block behavioural (hold mode, 1.2 GHz,
band 3, pump code 1, +30 ps preset, tt, outside signoff in a scratch folder), 2026-12-20.

What happened: the loop locked (G 0.18 a cycle) but settled with tap 8 early by 3.3 ps (static
phase error -3.3 ps, period jitter 3.6 ps peak to peak, as the design review R2 predicts: DJ carries
the phase error whole), against the 1.5 ps the budget gives the pump. Rerun with the
behavioural detector's reset delay doubled (pf_trst 30 -> 60 ps) the error doubled too (-6.9 ps),
so it was net UP/DN charge scaling with the reset overlap, about 11 % more DN than UP charge a
pulse, and not a fixed charge injection.

Cause, as far as the loop shows it: the pump's UP path delivered less charge than DN for equal
pulses. The pump's designer found the same on the pump bench (pump-driver-skew: one inv per
detector output driving the leg drivers made UP 6 to 9 ps short) and fixed it.

Fix (in cpump, by its designer): two more inverters in each path. The same swap rerun on the
revised pump (pump code 2, the behavioural detector's overlap 21 ps as the circuit's) gives
+1.0 ps, inside the 1.2 ps that pump mismatch times reset overlap may take.
