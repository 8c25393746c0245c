# refdet: a stack of switched devices left nodes floating at ff_cold

Found: detectors bench, ff_cold, 2026-12-20 (ngspice: singular matrix at the stack's inner node,
then "Transient op failed").

Cause: the first timer's current source was four series 1-fin PMOS all gated by the reference.
While a timer is being cleared all four are off, and the three inner nodes of the stack are held
by nothing but leakage; at -40 C that is too little for the operating point.

Fix: only the PMOS at the timer node switches; the three above it have their gates at vss and are
always on, so the inner nodes sit at vdd. The charging current is the same (four in series), and
the reference now drives one PMOS fin per timer instead of four.
