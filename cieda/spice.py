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



# ---------------------------------------------------------------- a start from a ramped supply

# A deck whose operating point is not found starts from its circuit's state after a ramped supply
# (the design review R32; known-here, "A nearly floating node" and after): a first transient of the
# same circuit, its supply sources ramped from 0 to vdd and every other independent source held at
# its t = 0 value, runs under uic until every node has settled; its last point's node voltages
# become the deck's .ic lines (cieda.modelfit.ramped_start).
_SUPPLY = re.compile(r"(?i)(?:dc\s+)?\{\s*vdd\s*\}")  # a supply source's value: {vdd}
_SOURCE = re.compile(r"(?i)^\s*([vi]\S*)\s+(\S+)\s+(\S+)\s+(.*?)\s*$")
_SHAPED = re.compile(r"(?i)^(?:dc\s+\S+\s+)?(pwl|pulse|sin|exp)\s*\(\s*(.*?)\s*\)\s*$")
_DROPPED = re.compile(r"(?i)^\s*\.(tran|ic|nodeset|meas|measure|save|print|plot|four|probe)\b")
_TRAN = re.compile(r"(?im)^\s*\.?tran\s+(\S+)\s+(\S+)[^\n]*$")


def _t0_value(rest, name):
    """The value at t = 0 of a source's value text: its DC value, or the first value of a PWL (which
    holds it before its first point), PULSE or EXP (v1), or a SIN's offset."""
    match = _SHAPED.match(rest)
    if not match:
        if re.search(r"(?i)\b(ac|distof\d|trrandom|trnoise|am|sffm)\b|[()]", rest) or not rest:
            raise SpiceError(f"source {name}: no t = 0 value of '{rest}' to hold in the ramped start")
        return re.sub(r"(?i)^dc\s+", "", rest)
    kind, args = match[1].lower(), match[2].replace(",", " ").split()
    if len(args) < (2 if kind == "pwl" else 1):
        raise SpiceError(f"source {name}: its {kind} has no value at t = 0 ('{rest}')")
    return args[1] if kind == "pwl" else args[0]


def _top_lines(deck):
    """(index, line) of the deck's lines outside .subckt ... .ends and .control ... .endc."""
    depth, control = 0, False
    for k, line in enumerate(deck.split("\n")):
        word = line.strip().lower()
        if word.startswith(".subckt"):
            depth += 1
        elif word.startswith(".ends"):
            depth -= 1
        elif word.startswith(".control"):
            control = True
        elif word.startswith(".endc"):
            control = False
        elif not depth and not control:
            yield k, line


def tran_stop(deck):
    """The stop time (s) of the deck's one tran line (.control's tran or .tran)."""
    found = _TRAN.findall(deck)
    if len(found) != 1:
        raise SpiceError(f"the deck has {len(found)} tran lines, not one")
    return number(found[0][1])


def ramp_deck(deck, *, ramp, points, settle, window, tmax):
    """The deck of the ramped start: the same circuit with every supply source (a V or I source of
    value {vdd}) ramped from 0 to vdd over ramp (s), a PWL point every ramp / points on the line (each
    a breakpoint that holds the solver's step short while the supply is low), and every other
    independent source held at its t = 0 value; its analyses, measures, .ic and .nodeset lines and
    .control section replaced by one transient under uic to ramp + settle at a largest step tmax,
    which prints every vector ('print line all') over its last window (s). SpiceError where the deck
    has no supply source or a source whose t = 0 value is not known."""
    if any(line.lstrip().startswith("+") for _, line in _top_lines(deck)):
        raise SpiceError("the deck continues a line with '+': ramp_deck reads one line an element")
    lines = deck.split("\n")
    supplies = 0
    for k, line in _top_lines(deck):
        match = _SOURCE.match(line)
        if not match:
            continue
        name, plus, minus, rest = match.groups()
        if _SUPPLY.fullmatch(rest):
            steps = " ".join(f"{ramp * j / points:.6g} {{vdd*{j / points:.6g}}}" for j in range(1, points + 1))
            lines[k] = f"{name} {plus} {minus} pwl(0 0 {steps})"
            supplies += 1
        else:
            lines[k] = f"{name} {plus} {minus} {_t0_value(rest, name)}"
    if not supplies:
        raise SpiceError("the deck has no supply source (a source of value {vdd}) to ramp")
    out, control = [], False
    for line in lines:
        word = line.strip().lower()
        if word.startswith(".control"):
            control = True
        if not control and not _DROPPED.match(line) and word not in (".end", ".endc"):
            out.append(line)
        if word.startswith(".endc"):
            control = False
    while out and not out[-1].strip():
        out.pop()
    stop = ramp + settle
    out += [f"* the ramped start: the supply from 0 to vdd over {ramp * 1e9:g} ns, every other source held at",
            f"* its t = 0 value, {settle * 1e6:g} us to settle; every vector over the last {window * 1e9:g} ns",
            ".control",
            f"tran {ramp / points / 10:.6g} {stop:.6g} {stop - window:.6g} {tmax:.6g} uic",
            "print line all",
            ".endc",
            ".end"]
    return "\n".join(out) + "\n"


def ramp_state(log, deck):
    """(span, {node: (first, last)}) of the ramped start's printed window: span (s) from its first to
    its last point, and every node voltage there, subcircuit nodes included (xcp0.u0s); not the
    devices' own internal nodes or branch currents (names with '#'), nor a node that a top-level
    independent voltage source drives against ground."""
    driven = set()
    for _, line in _top_lines(deck):
        match = _SOURCE.match(line)
        if match and match[1].lower().startswith("v") and match[3] == "0":
            driven.add(match[2].lower())
    found, span = {}, None
    for name, values in re.findall(r"(?m)^([A-Za-z_][\w.#]*) = \(\s*([^)]*?)\s*\)\s*$", log):
        name = name.lower()
        try:
            v = [float(x) for x in values.split()]
        except ValueError:
            raise SpiceError(f"the ramped start printed '{values[:40]}' for {name}") from None
        if not v or not all(np.isfinite(v)):
            raise SpiceError(f"the ramped start printed no finite value of {name}")
        if name == "time":
            span = v[-1] - v[0]
        elif "#" not in name and name not in driven:
            found[name] = (v[0], v[-1])
    if span is None or not span > 0 or not found:
        raise SpiceError("the ramped start printed no window of node voltages ('print line all')")
    return span, found


def with_ic(deck, values):
    """The deck with an .ic line for each {node: V}. Its tran line keeps no uic: the operating point is
    then solved with every such node held at its value (ngspice holds .ic nodes through the DC
    solution and lets them go at t = 0), which leaves only the devices' own internal nodes to solve,
    and the run starts there with the devices' charges consistent. Under uic the internal nodes
    start at 0 V and kick the nodes that only leakage holds (known-here, "A nearly floating node")."""
    found = _TRAN.findall(deck)
    if len(found) != 1:
        raise SpiceError(f"the deck has {len(found)} tran lines, not one")
    if re.search(r"(?im)^\s*\.?tran\b.*\buic\b", deck):
        raise SpiceError("the deck runs under uic: it solves no operating point to start from .ic lines")
    if not values:
        raise SpiceError("no node values to start the deck from")
    ic = ["* the start: the ramped supply's last point, held through the operating point"]
    ic += [f".ic v({node})={v:.9g}" for node, v in sorted(values.items())]
    new, count = re.subn(r"(?m)^(\.control|\.end)\b", lambda m: "\n".join(ic) + "\n" + m[1], deck, count=1)
    if count != 1:
        raise SpiceError("the deck has no .control or .end line to put .ic lines before")
    return new
