"""Reading the VCD file that ngspice's eprvcd writes of XSPICE digital nodes.

    read(path) -> {node: Trace}; Trace.times (s) and Trace.values ("0", "1", "x" or "z"), one
                  entry a change, the first at time 0 (the dump's initial values)
    Trace.at(t) -> the value at time t;  Trace.rises(after=0) / falls(after=0) -> times (s)

A file that is missing, has no $timescale or no $enddefinitions, names a node twice, or holds a
line that is not VCD raises VcdError: nothing is guessed.

    write(path, traces, t0, t1, nodes=None, comment="") writes the traces' window [t0, t1] as a VCD
                  (1 fs), time shifted so that t0 is 0: a snippet of a run for a test's input
"""

import re
from pathlib import Path

import numpy as np

_SCALE = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}


class VcdError(ValueError):
    """A VCD file that cannot be read."""


class Trace:
    def __init__(self, name, times, values):
        self.name, self.times, self.values = name, np.asarray(times, float), list(values)

    def at(self, t):
        """The value at time t (the last change at or before t)."""
        k = int(np.searchsorted(self.times, t, side="right")) - 1
        if k < 0:
            raise VcdError(f"{self.name}: no value at {t:g} s")
        return self.values[k]

    def _edges(self, old, new, after):
        out = [t for k, t in enumerate(self.times[1:], 1)
               if self.values[k] == new and self.values[k - 1] == old and t > after]
        return np.array(out)

    def rises(self, after=0.0):
        return self._edges("0", "1", after)

    def falls(self, after=0.0):
        return self._edges("1", "0", after)


def read(path):
    path = Path(path)
    if not path.is_file():
        raise VcdError(f"{path} was not written")
    text = path.read_text()
    scale = re.search(r"\$timescale\s+(\d+)\s*(s|ms|us|ns|ps|fs)\s+\$end", text)
    if not scale:
        raise VcdError(f"{path} has no $timescale")
    unit = int(scale[1]) * _SCALE[scale[2]]
    head, sep, body = text.partition("$enddefinitions")
    if not sep:
        raise VcdError(f"{path} has no $enddefinitions")
    ids = {}
    for code, name in re.findall(r"\$var\s+wire\s+1\s+(\S+)\s+(\S+)\s+\$end", head):
        if name in ids.values():
            raise VcdError(f"{path} names {name} twice")
        ids[code] = name
    if not ids:
        raise VcdError(f"{path} declares no node")
    changes = {name: ([], []) for name in ids.values()}
    now = 0.0
    for line in body.split("\n")[1:]:
        line = line.strip()
        if not line or line in ("$dumpvars", "$end"):
            continue
        if line.startswith("#"):
            try:
                now = int(line[1:]) * unit
            except ValueError:
                raise VcdError(f"{path}: a bad time line {line!r}") from None
            continue
        value, code = line[0].lower(), line[1:]
        if value not in "01xz" or code not in ids:
            raise VcdError(f"{path}: a line that is not a change of a declared node: {line!r}")
        times, values = changes[ids[code]]
        if times and times[-1] == now:
            values[-1] = value
        else:
            times.append(now)
            values.append(value)
    traces = {}
    for name, (times, values) in changes.items():
        if not times or times[0] != 0.0:
            raise VcdError(f"{path}: {name} has no initial value")
        traces[name] = Trace(name, times, values)
    return traces


def write(path, traces, t0, t1, nodes=None, comment=""):
    """Write traces (read's {node: Trace}) over [t0, t1] to path, t0 at time 0, in 1 fs units."""
    nodes = list(traces) if nodes is None else list(nodes)
    missing = [node for node in nodes if node not in traces]
    if missing:
        raise VcdError(f"no trace of {', '.join(missing)}")
    if not t1 > t0:
        raise VcdError(f"an empty window {t0!r} to {t1!r}")
    codes = {node: chr(33 + k) for k, node in enumerate(nodes)}
    if len(nodes) > 90:
        raise VcdError("more nodes than one-character codes")
    lines = [f"$comment {comment} $end"] if comment else []
    lines += ["$timescale 1 fs $end"]
    lines += [f"$var wire 1 {codes[node]} {node} $end" for node in nodes]
    lines += ["$enddefinitions $end", "#0", "$dumpvars"]
    lines += [f"{traces[node].at(t0)}{codes[node]}" for node in nodes]
    lines.append("$end")
    changes = sorted((t, node, v) for node in nodes for t, v in zip(traces[node].times, traces[node].values)
                     if t0 < t <= t1)
    now = None
    for t, node, v in changes:
        stamp = int(round((t - t0) * 1e15))
        if stamp != now:
            lines.append(f"#{stamp}")
            now = stamp
        lines.append(f"{v}{codes[node]}")
    Path(path).write_text("\n".join(lines) + "\n")
