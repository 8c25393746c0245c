"""A bench's script run with its processor time printed at its very end.

    build/venv/bin/python -m cieda.timed benches/NAME.py [ARGS...]

Every command bench (and the outpath deck's post script) in signoff/cieda.toml runs so. The script
runs as its own __main__, as `python benches/NAME.py` runs it (its sys.argv and its folder first on
sys.path), inside cieda.spice.core_time(): its last figure is `core_s = N`, the processor seconds
(user + system) of the bench's process and of every child it waited for, whether the script
returns, exits or raises; its exit status is the script's own. cieda.citime sums these figures over
a whole signoff run. A script that does not exist stops with exit 2 and runs nothing.
"""

import runpy
import sys
from pathlib import Path

from cieda.spice import core_time


def main(argv):
    if not argv:
        print("usage: python -m cieda.timed SCRIPT [ARGS...]", file=sys.stderr)
        return 2
    script = Path(argv[0])
    if not script.is_file():
        print(f"timed: error: {script} is not a file", file=sys.stderr)
        return 2
    sys.argv = [str(script), *argv[1:]]
    sys.path[0] = str(script.resolve().parent)
    with core_time():
        runpy.run_path(str(script), run_name="__main__")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
