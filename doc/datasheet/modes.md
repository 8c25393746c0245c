## Modes

cfg_mode picks one of three modes, sampled in RESET at the start of each search: auto (0; 3 is
reserved and acts as auto), a band search from band 2, then coarse and fine lock; manual band (1),
cfg_band with no search, locking wherever its lock point lies inside the outer window (a lock point
in a margin zone kept as it stands, as auto mode keeps an end band) and failing where vctl reaches
that window's edge; and hold (2), a warm start in FINE from the present vctl with cfg_band and
cfg_icp, which locks as manual mode does, every later restart an auto search. The
registers, the modes and the start-up sequence are under [Ports of the IP](#ports-of-the-ip),
[Operating modes](#operating-modes) and [Start-up sequence](#start-up-sequence) below.
