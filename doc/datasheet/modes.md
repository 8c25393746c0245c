## Modes

cfg_mode picks one of three modes, sampled in RESET at the start of each search: auto (0; 3 is
reserved and acts as auto), a band search from band 2, then coarse and fine lock; manual band (1),
cfg_band with no search, failing where auto mode would change band; and hold (2), a warm start in
FINE from the present vctl with cfg_band and cfg_icp, every later restart an auto search. The
registers, the modes and the start-up sequence are under [Ports of the IP](#ports-of-the-ip),
[Operating modes](#operating-modes) and [Start-up sequence](#start-up-sequence) below.
