"""loop600: the whole loop on transistors at 600 MHz in, 2.4 GHz out (rows locked_600, static_phase_error_600).

The band is the one that the logic's search settles on at this corner (a cold start of the model
fitted in this run), the pump code the logic's table code for it; the runs are cieda.loopbench's,
as the loop bench's (fit, preset near the band's lock point, form by count; 2 ps steps at most, 200 a
2.4 GHz cycle; the static phase error read only once settled or as the offset of zero net charge).

    build/venv/bin/python benches/loop600.py         (through signoff: make loop600 CORNER=tt)
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from cieda import loopbench  # noqa: E402

FREF = 0.6e9


def main():
    return loopbench.main(FREF, 0.5, bench="loop600")


if __name__ == "__main__":
    sys.exit(loopbench.entry(main))
