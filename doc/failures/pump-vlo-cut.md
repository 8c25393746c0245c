# pump: vlo pulled the DN mirror gate low and still let 460 nA through

Run: pump bench, ff, DN and dnc held high with vlo high (figure dn_cut_na), outside signoff, 2026-12-20.

What happened: vlo cut the DN legs by pulling the mirror gate vgn to vss with a 2-fin NMOS. That
NMOS also had to sink the 10 uA copy that feeds vgn, so vgn sat 40 mV up, and 190 fins of DN mirror
at 125 C passed 460 nA: vctl would fall 0.8 mV a nanosecond below the window's floor while a
stopped reference held DN (R7).

Fix: vlo now holds every DN leg's switch driver off (it is the NOR's enable, fine legs and coarse
leg alike), so the legs' T switches open and are reverse-biased; vgn stays biased, so DN recovers
at once when vlo falls. DN current with vlo high: 0.05 nA at ff.
