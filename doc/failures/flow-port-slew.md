# flow: the outputs kept 53 ps edges against the SDC's 20 ps

Found: the first run of the logic through the stock ASAP7 flow (flow/run.sh, slow-corner timing
session, report_check_types), 2026-12-20: 13 outputs over their max transition, up to 53 ps.

Cause: the flow's buffer_ports puts the smallest buffer (BUFx2) on every port, and repair_design
does not size that buffer for the port's own max transition: it counted 15 slew violations and
repaired none. A BUFx2 into the SDC's 6.2 fF output load gives 49 ps at the slow library.

Fix: the port buffers are BUFx10 (BUFFER_PORTS_ARGS in flow/config.mk), 18 ps into 6.2 fF at
slow; with the low-threshold cells every output meets 20 ps at both corners. flow/run.sh now
counts slew, capacitance and fanout violations at each corner and notes them in its report.
