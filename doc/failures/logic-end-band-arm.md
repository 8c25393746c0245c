# logic: arm rose in a search that could not succeed

Runs: the logic bench at tt (signoff sim logic --corner tt, 2026-12-21), case search_no_band.

What happened. The end-band rule (an end band too slow or too fast for the coarse point goes on to
FINE, to be judged at its fine lock point, since the reference's duty moves the coarse point off
8d = T) sent band 0 to FINE in a line where no band holds the reference. FINE raised arm at once,
as on any entry, and clk4x made 74 edges before vctl reached vhi and the search failed. The
specification's case where calibration cannot succeed wants arm low and no clk4x edge.

Fix: on the end-band entry to FINE, arm waits until vctl has left both vhi and vlo (two
synchronised samples each). A band that holds the reference at its fine point brings vctl off the
edge within a few cycles and then arms; one that cannot reaches FAIL with arm never high.

A second miss on the same path (the model bench at ss, 1.2 GHz at 40 % duty: no lock in 1100
cycles). Entered at band 0 from COARSE with vctl at vdd, FINE judged the outer edge after its
usual FineSettleCycles (4 logic cycles, 16 reference cycles) and failed, while the phase detector
needs about 30 reference cycles to slew vctl from vdd below vhi at ss, code 3. Fix: on the
end-band entry the edge is judged only after EndSettleCycles (32 logic cycles); the case then
locked in band 0 after 330 cycles (.ci/run on a clean clone of commit d62af91).
