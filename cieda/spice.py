"""Running ngspice from a bench: the files that signoff hands over, one run, and its waveforms.

A bench is a signoff command bench. signoff sets SIGNOFF_HEADER (models, temperature, vdd and the
corner's parameters), SIGNOFF_NETLIST (the listed blocks' subcircuits) and SIGNOFF_DIR (the run's own
folder); a bench writes only there. ngspice may abort on ASAP7 with exit code 0, so the log is read
as well as the exit code, and any sign of a failed run raises SpiceError.

Every command bench runs inside core_time() (signoff/cieda.toml runs each through cieda.timed), which
prints the bench's processor time as its last figure, core_s; cieda.citime sums it over a whole
signoff run.
"""

import contextlib
import os
import re
import resource
import shutil
import subprocess
import warnings
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
REFDRV = ROOT / "benches" / "refdrv.sp"  # the reference's driver of kit devices (the architecture, Benches and rows)

# Lines of an ngspice log that make its results worthless. A singular-matrix warning during gmin
# stepping is not among them: an operating point that then fails says so in its own error line.
_FATAL = re.compile(
    r"^\s*(error|fatal)\b(?!\s*=)|simulation\(s\) aborted|interrupted due to error|timestep too small|"
    r"no such command|unable to open input file|too (few|many) parameters for subcircuit|"
    r"^undefined parameter|could not find a valid modelname|unknown subckt|"
    r"is not a valid .* line, ignored",
    re.I | re.M,
)


class SpiceError(RuntimeError):
    """An ngspice run failed, or the circuit never did what a bench measures."""


def environment():
    """(header, netlist, folder) from signoff, as Paths; a clear error where one is missing."""
    found = []
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        value = os.environ.get(name)
        if not value:
            raise SpiceError(f"{name} is not set: run this bench through signoff (signoff sim signoff/cieda.toml BENCH --corner tt)")
        path = Path(value)
        if not path.exists():
            raise SpiceError(f"{name} names {path}, which does not exist")
        found.append(path)
    return tuple(found)


def corner():
    """The corner's name, as signoff gives it."""
    return os.environ.get("SIGNOFF_CORNER", "")


def param(name, default=None):
    """A corner parameter (SIGNOFF_<NAME>), as a float where it is a SPICE number."""
    value = os.environ.get(f"SIGNOFF_{name.upper()}")
    if value is None:
        if default is None:
            raise SpiceError(f"SIGNOFF_{name.upper()} is not set")
        return default
    return number(value)


_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18, "": 1.0}


def number(text):
    """A SPICE number ('0.15f', '1.2', '3meg') as a float."""
    match = re.fullmatch(r"\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|mil|[tgkmunpfa]?)[a-z]*\s*", str(text).lower())
    if not match:
        raise SpiceError(f"{text!r} is not a SPICE number")
    return float(match[1]) * _SCALE[match[2]]


def reference_driver(source, out="ref", supply="vdd", name="xdrv"):
    """Deck lines putting the reference's driver (benches/refdrv.sp: a 200 ohm source resistance and
    a clock buffer of kit devices) between an ideal source's node and out, the net the blocks see.

    The architecture, Benches and rows: benches drive the reference through a real source
    impedance with real edges, never an ideal source straight onto the line's input. A deck with
    several drivers takes them from reference_drivers, which includes the file once.
    """
    return reference_drivers([(name, source, out, supply)])


def reference_drivers(instances):
    """The .include of benches/refdrv.sp and one driver a (name, source, out, supply) of instances."""
    if not REFDRV.is_file():
        raise SpiceError(f"the reference's driver {REFDRV} does not exist")
    lines = [f'.include "{REFDRV}"']
    lines += [f"{name} {source} {out} {supply} 0 refdrv" for name, source, out, supply in instances]
    return "\n".join(lines) + "\n"


def cosim_paths_relative(deck, folder):
    """The deck with each d_cosim sim_args file copied into folder, where ngspice runs, and named there
    by its bare name: ngspice lowercases the deck's text, quoted strings too, so a path with a capital
    letter anywhere (a clone under mktemp's /tmp/tmp.AbC123, or a run folder outside the clone, whose
    relative path climbs through such a folder) names no file. A file already in folder is named as
    it stands; one whose name has a capital letter is an error."""
    folder = Path(folder).resolve()

    def local(match):
        source = Path(match[1])
        if not source.is_absolute():
            source = folder / source
        if source.name != source.name.lower():
            raise SpiceError(f"d_cosim's file {source} has a capital letter in its name, which ngspice lowercases")
        if source.resolve().parent != folder:
            if not source.is_file():
                raise SpiceError(f"d_cosim's file {source} does not exist")
            shutil.copyfile(source, folder / source.name)
        return f'sim_args=["{source.name}"]'
    return re.sub(r'sim_args=\["([^"]+)"\]', local, deck)


def run(deck, folder, name, minutes=60):
    """Write deck as folder/name.sp, run ngspice in batch mode there, and return the log's text.

    The deck is given whole (title, includes, .control, .end). One thread a run is set by the
    .spiceinit that signoff names in SPICE_USERINIT_DIR; the timeout bounds a hung run, and a run
    that times out is a failure, never a result.
    """
    folder = Path(folder)
    path = folder / f"{name}.sp"
    path.write_text(cosim_paths_relative(deck, folder))
    log = folder / f"{name}.log"
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise SpiceError(f"ngspice {path} ran over {minutes} minutes") from None
    text = done.stdout + "\n" + done.stderr
    log.write_text(text)
    bad = [line.strip() for line in text.split("\n") if _FATAL.search(line)]
    if bad or done.returncode != 0:
        raise SpiceError(f"ngspice {path} failed (exit {done.returncode}): {'; '.join(bad[:3]) or 'see ' + str(log)}")
    return text


# A DC point that could not be found, or a run whose transient operating point went on for ever
_NO_DC = re.compile(r"operating point could not be simulated|ran over [\d.]+ minutes", re.I)
DC_MINUTES = 5  # a deck run by run_dc takes seconds; the guard ends a solver that stalls


def other_solver(deck):
    """The deck with the other sparse solver: KLU where its .options name none, SPARSE (ngspice's
    default) where they name KLU (the word dropped, and a line left empty with it)."""
    if re.search(r"(?im)^\.options\b.*\bklu\b", deck):
        out = []
        for line in deck.split("\n"):
            if re.match(r"(?i)\.options\b", line):
                line = re.sub(r"(?i)\s+klu\b", "", line)
                if re.fullmatch(r"(?i)\.options\s*", line):
                    continue
            out.append(line)
        return "\n".join(out)
    new, count = re.subn(r"(?m)^(\.control|\.end)\b", ".options klu\n\\1", deck, count=1)
    if count != 1:
        raise SpiceError("the deck has no .control or .end line to put '.options klu' before")
    return new


def run_dc(deck, folder, name, minutes=DC_MINUTES, note=None):
    """run() of a deck that starts from a DC operating point, and where none is found (or the
    solver stalls past minutes), once more with the other sparse solver as name_other.

    At ff_cold (-40 C) the operating points of decks holding several pumps, bias blocks, the filter
    and the comparators converge, or not, chaotically with either solver (singular-matrix warnings
    at nodes driven by devices that are on; design failure note pump-static-convergence), as the
    line decks' do from one start or another (line-op-convergence). The point is unique: the other
    solver moves no result."""
    try:
        return run(deck, folder, name, minutes)
    except SpiceError as error:
        if not _NO_DC.search(str(error)):
            raise
        if note:
            note(f"{name}: no operating point (see {name}.log); once more with the other solver as {name}_other")
    return run(other_solver(deck), folder, f"{name}_other", minutes)


def measures(text):
    """{name: value} of the 'name = value' lines that .meas and print write; a failed measure is absent."""
    found = {}
    for match in re.finditer(r"(?m)^\s*(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(?=\s|$)", text):
        found[match[1].lower()] = float(match[2])
    return found


def read_wrdata(path, names):
    """The columns of an ngspice wrdata file as {name: array}, with 'time' first.

    wrdata writes a (time, value) pair of columns for each vector; they must share one time axis
    (checked). A file that is empty, holds NaN or has a header line (wr_vecnames) raises SpiceError.
    """
    path = Path(path)
    if not path.exists():
        raise SpiceError(f"{path} was not written")
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore", UserWarning)  # numpy's warning on an empty file; raised below
            data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise SpiceError(f"{path} is not a table of numbers (wr_vecnames set?): {error}") from None
    if data.size == 0:
        raise SpiceError(f"{path} holds no data")
    if data.shape[1] != 2 * len(names):
        raise SpiceError(f"{path} has {data.shape[1]} columns, not {2 * len(names)} for {', '.join(names)}")
    if not np.all(np.isfinite(data)):
        raise SpiceError(f"{path} holds NaN or infinite values")
    if np.any(data[:, 2::2] != data[:, :1]):
        raise SpiceError(f"{path}: the vectors do not share one time axis")
    columns = {"time": data[:, 0]}
    for k, name in enumerate(names):
        columns[name] = data[:, 2 * k + 1]
    return columns


def figures(values):
    """Print figures as 'name = value' lines, as signoff reads them."""
    for name, value in values.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


def core_seconds():
    """Processor seconds (user + system) of this process and of every child it has waited for (the
    ngspice, Icarus and flow runs, and their own children that they waited for)."""
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


@contextlib.contextmanager
def core_time():
    """A bench's command inside `with core_time():` prints `core_s = N`, its processor seconds
    (core_seconds()), as its very last figure, whether the command returns, raises or exits (a
    bench killed from outside prints none)."""
    try:
        yield
    finally:
        print(f"core_s = {core_seconds():.1f}", flush=True)
