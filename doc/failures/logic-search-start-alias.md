# logic: an auto search that started in band 3 locked at 8d = 3T at the slow corner

Runs: the model bench at ss (signoff sim model --corner ss, 2026-12-21), with the logic of the
end-band rules; the cases' VCD read back for state, band and the detectors' outputs.

What happened. The cold starts at 1.2 GHz locked in band 3 at 50 % duty (230 cycles) and never
locked at 40 % duty (1100 cycles, stuck in band 2). At ss, band 3's 8d at full drive is almost
exactly 2T at 1.2 GHz (1664 ps at the fit's top point, against 1667). COARSE decides "too slow,
step faster" from early falling while vhi is still set, and early is tap 0 sampled at tap 4's
rise: with 4d at or over T it samples the next cycle's tap 0 pulse and reads 1 again (an alias).
The precharge left early toggling between samples, the two-sample synchroniser never saw it low
twice, the sweep went on down in vctl, and early fell only at 4d = T + duty x T, a coarse point at
8d = 3T. FINE then held the third harmonic: the harmonic check (tap 0 and not tap 2 at tap 5's
rise) covers 8d near 2T only, so win_ok read good and LOCKED followed. The search began at
cfg_band, the register's reset value 3, so any start band whose 8d at full drive passes 2T (any
band from 3 up at ss, band 7 at every corner when the register is set so) could do the same.

Fix: an auto search starts at a fixed band, SearchBand = 2, the slowest whose 8d at full drive
stays under 2T at 1.2 GHz at every corner (1368 ps at ss). A restart one band slower goes to a band
whose full-drive 8d lies below the last band's longest, itself under 2 x duty x T, so no later band
starts past the alias either. cfg_band serves manual and hold mode only. The logic bench's search
cases start at the logic's SearchBand (cieda.ctrlbits.search_band).
