"""The static phase error under mismatch (the architecture, Static phase error under mismatch; the
design review R16): threshold draws per device instance, and each seed's offset of zero net charge.

ASAP7 has no mismatch models, so every device gets a threshold offset `delvtrand` drawn from
N(0, sigma), one draw a device in netlist order, as the mismatch bench draws the line's
(benches/mismatch.py, which uses the same draw): every subcircuit instance below the top gets its
own copy of its subcircuit, so no two instances share a draw, and a seed's copy text can be
instantiated more than once with the same draws (the pump under pulses and the same pump at DC).
An instance written with m = N is N parallel devices. A bench chooses how it is drawn, and says
which: expanded into its N devices, each with its own draw (split=True, the draws of N separate
instances in the same netlist order), or kept as one instance with one draw of sigma / sqrt(N)
(split=False, the first-order equivalent: the N currents add, so their offsets average; the
architecture, Second cut), which keeps the deck's device count and so its run time.

    subcircuits(text) -> {name: [lines]}       every .subckt of a netlist (';' comments dropped)
    draw(library, top, seed, sigma, suffix, only, split) -> Draw(text, top, devices)
                                               per-instance copies of top's tree; seed None: sigma 0;
                                               a device with m = N drawn as its N devices (split)
                                               or as one draw of sigma / sqrt(N)
    parallel(line) -> [lines]                  a device line with m = N as its N devices
    multiplicity(line) -> N                    a device line's m (1 without it)
    zero_offset(errors, charges) -> (offset, slope, nonlinearity)
                                               the error of zero net charge, by the least-squares line
    rise_time(t, v, vdd) -> s                  the first full rise's 20 to 80 % time

Errors are tap 8's offset from the next tap 0 (+: tap 8 late, where UP delivers more).
"""

import dataclasses
import re

import numpy as np

LINEARITY = 0.10  # the charge's residual from its line, share of slope x the widest error, at most


class SpeError(ValueError):
    """A netlist, draw or charge record that the measurement cannot use."""


def subcircuits(text):
    """{name: [lines]} of every .subckt in text, continuations joined, ';' comments dropped.

    A subcircuit defined twice (a leaf cell included by two blocks) must be the same both times.
    """
    joined = []
    for raw in text.split("\n"):
        line = raw.split(";")[0].rstrip()
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    found, name, body = {}, None, None
    for line in joined:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        key = words[0].lower()
        if key == ".subckt":
            if name:
                raise SpeError(f"subcircuit {words[1]} opens inside {name}: nested .subckt")
            name, body = words[1].lower(), [line]
        elif name:
            body.append(line)
            if key == ".ends":
                if name in found and _bare(found[name]) != _bare(body):
                    raise SpeError(f"subcircuit {name} is defined twice, differently")
                found[name], name = body, None
    if name:
        raise SpeError(f"subcircuit {name} has no .ends")
    return found


def _bare(lines):
    return [" ".join(line.split()).lower() for line in lines]


@dataclasses.dataclass
class Draw:
    text: str  # the copies' .subckt text, the top last
    top: str  # the top copy's name
    devices: int  # devices drawn (every N line in the tree; an m = N line counts N)
    offsets: list  # the draws in netlist order, V
    instances: int = 0  # device lines drawn (an m = N line counts one where it is not split)


PARALLEL = re.compile(r"(?i)\s+m\s*=\s*(\S+)")


def multiplicity(line):
    """The number of parallel devices a device line stands for: its m, 1 without it (SpeError where
    m is set twice or is not a whole number of one or more)."""
    found = PARALLEL.findall(line)
    if not found:
        return 1
    if len(found) > 1:
        raise SpeError(f"'{line.split()[0]}' sets m twice")
    try:
        count = float(found[0])
    except ValueError:
        raise SpeError(f"'{line.split()[0]}': m={found[0]} is not a number") from None
    if count != int(count) or count < 1:
        raise SpeError(f"'{line.split()[0]}': m={found[0]} is not a whole number of devices")
    return int(count)


def parallel(line):
    """A device line as its parallel devices: one line a device, each without `m` (an instance with
    m = N is N devices on the same four nodes, each drawing its own offset), named NAME_1 .. NAME_N;
    a line without m (or m=1) as it stands."""
    if not PARALLEL.search(line):
        return [line]
    count = multiplicity(line)
    bare = PARALLEL.sub("", line)
    if count == 1:
        return [bare]
    name, rest = bare.split(None, 1)
    return [f"{name}_{k} {rest}" for k in range(1, count + 1)]


def draw(library, top, seed, sigma, suffix=None, only=None, split=True):
    """Per-instance copies of top and every subcircuit below it (those named in only, where given;
    the rest stay shared and undrawn), each device with its own delvtrand from numpy's PCG64
    generator seeded with seed (sigma 0 where seed is None). A device written with m = N is
    expanded into its N devices, each with its own draw (cieda.spe.parallel), in place, so the
    draws keep netlist order; with split False it stays one instance with one draw of
    sigma / sqrt(N)."""
    if top.lower() not in library:
        raise SpeError(f"no subcircuit {top} to draw")
    if seed is not None and (not isinstance(seed, int) or seed < 0):
        raise SpeError(f"a seed is a whole number, not {seed!r}")
    if sigma < 0:
        raise SpeError(f"sigma {sigma} is negative")
    rng = np.random.Generator(np.random.PCG64(0 if seed is None else seed))
    scale = 0.0 if seed is None else sigma
    out, offsets, instances = [], [], [0]

    def copy(name, tag):
        body = library[name]
        new = f"{name}_{tag}"
        lines = [re.sub(r"(?i)^\.subckt\s+\S+", f".subckt {new}", body[0])]
        for line in body[1:]:
            words = line.split()
            head = words[0][0].lower()
            if head == "n":  # a device, or N parallel ones: each its own threshold offset
                if re.search(r"(?i)\bdelvtrand\s*=", line):
                    raise SpeError(f"{name}: '{words[0]}' already sets delvtrand")
                if split:
                    for device in parallel(line):
                        value = float(rng.normal(0.0, scale))
                        offsets.append(value)
                        instances[0] += 1
                        lines.append(device + f" delvtrand={value:.6f}")
                else:
                    count = multiplicity(line)
                    value = float(rng.normal(0.0, scale / np.sqrt(count)))
                    offsets.extend([value] * count)
                    instances[0] += 1
                    lines.append(line + f" delvtrand={value:.6f}")
                continue
            if head == "x":  # an instance: its own copy below it
                child = words[-1].lower()
                if child in library and (only is None or child in only):
                    words[-1] = copy(child, f"{tag}_{words[0].lower()}")
                    line = " ".join(words)
            elif words[0].lower() == ".ends":
                line = f".ends {new}"
            lines.append(line)
        out.append("\n".join(lines))
        return new

    name = copy(top.lower(), suffix or ("nom" if seed is None else f"s{seed}"))
    return Draw("\n".join(out) + "\n", name, len(offsets), offsets, instances[0])


def zero_offset(errors, charges):
    """(offset, slope, nonlinearity): the error at which the least-squares line through the charges
    crosses zero, its slope (C/s) and the largest residual over slope x the widest |error|.

    Raises SpeError unless there are two or more distinct errors, the slope is positive (more charge
    into vctl for a later tap 8) and, with three or more, the residual is within LINEARITY."""
    x, y = np.asarray(errors, float), np.asarray(charges, float)
    if x.shape != y.shape or x.size < 2 or np.ptp(x) <= 0:
        raise SpeError(f"the offset needs two or more distinct errors with a charge each, not {x.size}")
    if not np.all(np.isfinite(y)):
        raise SpeError("a charge is not finite")
    slope, intercept = np.polyfit(x, y, 1)
    if not slope > 0:
        raise SpeError(f"the net charge falls as tap 8 comes later ({slope:.3g} C/s): the sign is wrong")
    nonlinearity = float(np.max(np.abs(y - (intercept + slope * x))) / (slope * np.max(np.abs(x - x.mean()))))
    if x.size > 2 and nonlinearity > LINEARITY:
        raise SpeError(f"the net charge departs from its line by {100 * nonlinearity:.1f} % (> {100 * LINEARITY:.0f} %)")
    return float(-intercept / slope), float(slope), nonlinearity


def rise_time(t, v, vdd, low=0.2, high=0.8):
    """The 20 to 80 % time (s) of the first rise that passes from below low x vdd to above high x vdd."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    if t.shape != v.shape or t.size < 3 or np.any(np.diff(t) <= 0):
        raise SpeError("a waveform needs three or more samples on a rising time axis")
    a, b = low * vdd, high * vdd
    below = np.where(v < a)[0]
    up = np.where(v[below[0]:] > b)[0] if below.size else np.array([])
    if up.size:
        end = below[0] + up[0]
        last_low = np.where(v[:end] < a)[0][-1]
        t_a = np.interp(a, v[last_low:last_low + 2], t[last_low:last_low + 2])
        t_b = np.interp(b, v[end - 1:end + 1], t[end - 1:end + 1])
        return float(t_b - t_a)
    raise SpeError(f"the waveform never rises from {low:.0%} to {high:.0%} of vdd")
