"""A deck bench's own deck, unchanged, run as a command bench on signoff's header and netlist: python benches/deck_command.py benches/NAME.sp."""

# Why: signoff refuses res_scale and cap_scale (--at) on a deck bench whose own text never names
# them, though the cells that the deck includes scale their resistors and capacitors with them
# (vwin, refdet). As a command bench the same deck runs with them: the run's deck is the bench's
# title, signoff's header (models, temperature, vdd and every parameter) and netlist (the listed
# cells), and the bench's deck file included by its own path, so its text is read as it stands
# and its relative .include lines resolve beside it. Every .meas that the deck names must print a
# value; a missing one, an ngspice error or a time-out exits 1.

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from cieda import spice  # noqa: E402

MEASURE = re.compile(r"(?im)^\s*\.meas(?:ure)?\s+\w+\s+(\w+)")
MINUTES = 10  # the decks run here take seconds; the guard ends a stalled solver


class DeckError(Exception):
    """The deck can't be run as a command bench, or did not print what it measures."""


def measure_names(text):
    """The names of the deck's .meas lines, in its order (lowercase, as ngspice prints them)."""
    return [name.lower() for name in MEASURE.findall(text)]


def run_deck(deck_path, header, netlist):
    """The run's deck text: the bench's title line, signoff's header and netlist, then the bench's deck
    by its own path (its .end ends the included file)."""
    text = Path(deck_path).read_text()
    title = text.split("\n", 1)[0]
    if not title.startswith("*"):
        raise DeckError(f"{deck_path}: its first line is not a title comment ('* ...')")
    if '"' in f"{header}{netlist}{deck_path}":
        raise DeckError("a path with a double quote can't be included")
    return (f"{title} (as a command bench)\n.include \"{header}\"\n.include \"{netlist}\"\n"
            f".include \"{Path(deck_path).resolve()}\"\n.end\n")


def figures(log, names):
    """{name: value} of every measure named, from ngspice's log; DeckError naming those missing."""
    found = spice.measures(log)
    if missing := [name for name in names if name not in found]:
        raise DeckError(f"no value printed for {', '.join(missing)}")
    return {name: found[name] for name in names}


def main(argv):
    if len(argv) != 1:
        print("usage: python benches/deck_command.py benches/NAME.sp", file=sys.stderr)
        return 2
    deck = Path(argv[0])
    if not deck.is_file():
        print(f"deck_command: error: {deck} is not a file", file=sys.stderr)
        return 2
    names = measure_names(deck.read_text())
    if not names:
        print(f"deck_command: error: {deck} has no .meas line", file=sys.stderr)
        return 2
    try:
        header, netlist, folder = spice.environment()
        log = spice.run(run_deck(deck, header, netlist), folder, deck.stem, MINUTES)
        values = figures(log, names)
    except (spice.SpiceError, DeckError) as error:
        print(f"deck_command: {deck}: {error}", file=sys.stderr)
        return 1
    spice.figures(values)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
