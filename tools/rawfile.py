"""Transient waveforms from an ngspice raw file, and the measurements the post scripts share.

read_transient() reads a raw file that an ngspice bench wrote (binary or ascii, `write` in a
.control block or `-r`) with spicelib.RawRead, and returns its one transient plot: the time axis
and every vector by name, names matched without regard to case (`v(xcore.sns_lo)`, `i(vmeas)`;
an older ngspice's `vmeas#branch` answers to `i(vmeas)` too).

Before spicelib parses the values, the file's layout is checked on its own: each plot's header
must parse, and the data that follows must hold exactly the points and variables that the header
announces, with nothing after the last plot. So a file cut short (fewer points, a cut binary
record, an ascii value cut inside its line) or garbled fails, rather than being read as far as it
goes. Values must be finite, and time must never decrease.

Everything that cannot be measured raises RawFileError; the command-line scripts turn it into a
message on stderr and a non-zero exit, and print no figure.
"""

from __future__ import annotations

import logging
import math
import os
import re
import sys
from pathlib import Path

import numpy as np
from spicelib.raw.raw_read import RawRead

__all__ = [
    "RawFileError", "Transient", "read_transient", "parse_number", "resolve_raw_path",
    "env_number", "corner_bits", "join_negative_values", "fail", "print_figures", "write_transient",
]


class RawFileError(Exception):
    """The raw file, or the measurement asked of it, cannot give a number."""


# ---------------------------------------------------------------- numbers and paths

_SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "mil": 25.4e-6,
           "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
_NUMBER = re.compile(r"^\s*([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?[a-z]*\s*$",
                     re.IGNORECASE)


def parse_number(text: str, what: str = "number") -> float:
    """A number as SPICE writes it: 1.5e-3, 1.5m, 100u, 1.2 (a unit after the scale is ignored)."""
    m = _NUMBER.match(str(text))
    if not m:
        raise RawFileError(f"{what}: '{text}' is not a number")
    value = float(m.group(1))
    if m.group(2):
        value *= _SUFFIX[m.group(2).lower()]
    if not math.isfinite(value):
        raise RawFileError(f"{what}: '{text}' is not finite")
    return value


def resolve_raw_path(arg: str) -> Path:
    """A relative path counts from the bench's run folder $SIGNOFF_DIR when set, else from here."""
    path = Path(arg)
    if not path.is_absolute():
        base = os.environ.get("SIGNOFF_DIR")
        if base:
            path = Path(base) / path
    return path


def env_number(value: str | None, env: str, what: str) -> float:
    """The option's value if given, else the environment variable's; neither is an error."""
    if value is None:
        value = os.environ.get(env)
        if value is None or value.strip() == "":
            raise RawFileError(f"{what}: not given, and ${env} is not set")
        what = f"{what} (from ${env})"
    return parse_number(value, what)


def corner_bits(value: str | None) -> tuple[int, int, int]:
    """The corner code {hi, lo} (slow 0 = 00, typical 1 = 01, fast 3 = 11) as (code, hi, lo).

    Taken from --code, else $SIGNOFF_CORNER_CODE. 2 (10) is no corner: a higher threshold
    crossed without the lower one."""
    number = env_number(value, "SIGNOFF_CORNER_CODE", "corner code")
    code = int(round(number))
    if code != number or code not in (0, 1, 3):
        raise RawFileError(f"corner code {number:g} is not 0 (slow), 1 (typical) or 3 (fast)")
    return code, (code >> 1) & 1, code & 1


# ---------------------------------------------------------------- command-line helpers

def join_negative_values(argv: list[str], options: set[str]) -> list[str]:
    """`--copy-lo -i(vcopy)` reads to argparse as two options; glue such a value to its option."""
    out: list[str] = []
    i = 0
    while i < len(argv):
        tok = argv[i]
        if tok in options and i + 1 < len(argv) and argv[i + 1].startswith("-") \
                and not argv[i + 1].startswith("--"):
            out.append(f"{tok}={argv[i + 1]}")
            i += 2
            continue
        out.append(tok)
        i += 1
    return out


def fail(prog: str, message: str) -> int:
    print(f"{prog}: error: {message}", file=sys.stderr)
    return 2


def print_figures(figures: list[tuple[str, float]]) -> None:
    """Each figure as `name = number` on stdout, and nothing else goes there; all or none."""
    lines = []
    for name, value in figures:
        if isinstance(value, (int, np.integer)) and not isinstance(value, bool):
            lines.append(f"{name} = {int(value)}")
        else:
            if not math.isfinite(float(value)):
                raise RawFileError(f"{name} came out {value}, not a number")
            lines.append(f"{name} = {float(value):.6g}")
    print("\n".join(lines))


# ---------------------------------------------------------------- layout check

_HEADER_KEY = re.compile(r"^[A-Za-z][A-Za-z .]{0,30}$")


def _check_layout(data: bytes) -> list[dict]:
    """Walk the plots as the header describes them; return each plot's header fields."""
    plots = []
    pos = 0
    end = len(data)
    while pos < end:
        if data[pos:].strip() == b"":
            break
        while data[pos:pos + 1] in (b"\n", b"\r"):
            pos += 1
        if not data[pos:pos + 6].lower() == b"title:":
            if plots:
                raise RawFileError(f"{end - pos} bytes after the data of plot {len(plots)} that begin no"
                                   " plot (garbled, or more data than the header announces)")
            raise RawFileError("the file does not begin with 'Title:' (not an ngspice raw file, or garbled)")
        fields: dict = {}
        variables: list[str] = []
        in_variables = False
        kind = None
        while True:
            nl = data.find(b"\n", pos)
            if nl < 0:
                raise RawFileError(f"header of plot {len(plots) + 1} ends before its data section"
                                   " (file cut short or not a raw file)")
            try:
                line = data[pos:nl].decode("utf-8").rstrip("\r")
            except UnicodeDecodeError:
                raise RawFileError(f"header of plot {len(plots) + 1} holds non-text bytes"
                                   " (garbled, or not an ngspice raw file)") from None
            pos = nl + 1
            low = line.strip().lower()
            if low in ("binary:", "values:"):
                kind = low[:-1]
                break
            if in_variables:
                parts = line.strip().split()
                if len(parts) < 3 or not parts[0].isdigit() or int(parts[0]) != len(variables):
                    raise RawFileError(f"garbled variable line in the header: '{line}'")
                variables.append(parts[1])
                continue
            if low == "variables:":
                in_variables = True
                continue
            key, sep, value = line.partition(":")
            if not sep or not _HEADER_KEY.match(key.strip()):
                raise RawFileError(f"garbled header line: '{line[:80]}'")
            fields[key.strip().lower()] = value.strip()
        for key in ("plotname", "flags", "no. variables", "no. points"):
            if key not in fields:
                raise RawFileError(f"header of plot {len(plots) + 1} lacks '{key}'")
        try:
            nvar = int(fields["no. variables"])
            npts = int(fields["no. points"])
        except ValueError:
            raise RawFileError("garbled header: the counts of variables and points are not integers") from None
        if nvar < 1 or npts < 1:
            raise RawFileError(f"header of plot {len(plots) + 1} announces {nvar} variables and {npts} points")
        if nvar != len(variables):
            raise RawFileError(f"header announces {nvar} variables but lists {len(variables)}")
        complex_ = "complex" in fields["flags"].lower()
        if kind == "binary":
            need = npts * nvar * (16 if complex_ else 8)
            if end - pos < need:
                got = (end - pos) // (nvar * (16 if complex_ else 8))
                raise RawFileError(f"binary data cut short: the header announces {npts} points, the file"
                                   f" holds {got} whole points and {end - pos} of {need} bytes")
            pos += need
        else:
            # ascii: one non-empty line per value, the first of each point led by its index
            count = 0
            need = npts * nvar
            while count < need:
                nl = data.find(b"\n", pos)
                if nl < 0:
                    raise RawFileError(f"ascii data cut short: the header announces {npts} points,"
                                       f" the file ends inside point {count // nvar}")
                line = data[pos:nl].strip()
                pos = nl + 1
                if line:
                    count += 1
            while pos < end and data[pos:pos + 1] in (b"\n", b"\r", b" ", b"\t"):
                pos += 1
        fields["kind"] = kind
        fields["variables"] = variables
        plots.append(fields)
    if not plots:
        raise RawFileError("no plot in the file")
    return plots


# ---------------------------------------------------------------- the transient

class Transient:
    """The time axis and the named vectors of one transient plot."""

    def __init__(self, path: Path, time: np.ndarray, vectors: dict[str, np.ndarray]):
        self.path = path
        self.time = time
        self._vectors: dict[str, tuple[str, np.ndarray]] = {}
        for name, values in vectors.items():
            for key in _keys(name):
                other = self._vectors.get(key)
                if other is not None and other[0] != name:
                    raise RawFileError(f"vectors '{other[0]}' and '{name}' differ only in case")
                self._vectors[key] = (name, values)
        self.names = list(vectors)

    @property
    def t_start(self) -> float:
        return float(self.time[0])

    @property
    def t_end(self) -> float:
        return float(self.time[-1])

    def has(self, name: str) -> bool:
        return name.strip().lower() in self._vectors

    def vector(self, name: str) -> np.ndarray:
        entry = self._vectors.get(name.strip().lower())
        if entry is None:
            raise RawFileError(f"{self.path}: no vector '{name}'{_near(name, self.names)}")
        return entry[1]

    def signed(self, spec: str) -> np.ndarray:
        """A vector, negated when its name starts with '-' (ngspice gives a source's current
        flowing into its + node, so a current out of the circuit reads as -i(vsource))."""
        spec = spec.strip()
        if spec.startswith("-"):
            return -self.vector(spec[1:])
        if spec.startswith("+"):
            spec = spec[1:]
        return self.vector(spec)

    def require_time(self, t: float, what: str = "time") -> None:
        if not (self.t_start <= t <= self.t_end):
            raise RawFileError(f"{what} {t:.6g} s lies outside the run, {self.t_start:.6g} to"
                               f" {self.t_end:.6g} s (the run does not cover it)")

    def require_end(self, tstop: float, why: str = "aborted?") -> None:
        """Fails unless the run reaches the bench's stop time (to 1e-9): an aborted run leaves a short raw file."""
        if self.t_end < tstop * (1 - 1e-9):
            raise RawFileError(f"the run ends at {self.t_end:.6g} s, before --tstop {tstop:.6g} s ({why})")

    def _values(self, y: str | np.ndarray) -> np.ndarray:
        return self.signed(y) if isinstance(y, str) else y

    def value_at(self, y: str | np.ndarray, t: float, what: str = "time") -> float:
        """The value at time t, interpolated linearly between the two points around it."""
        self.require_time(t, what)
        return float(np.interp(t, self.time, self._values(y)))

    def crossing(self, y: str | np.ndarray, level: float, direction: str,
                 after: float | None = None) -> float | None:
        """The first time after `after` (default: the run's start) that the vector crosses
        `level`, going up (rising: from below to at or above) or down (falling), interpolated.
        None when it never does before the run ends."""
        if direction not in ("rising", "falling"):
            raise ValueError(f"direction must be rising or falling, not {direction}")
        values = self._values(y)
        t = self.time
        if after is None:
            after = self.t_start
        self.require_time(after, "start of the crossing search")
        i0 = int(np.searchsorted(t, after, side="right"))
        ts = np.concatenate(([after], t[i0:]))
        ys = np.concatenate(([np.interp(after, t, values)], values[i0:]))
        a, b = ys[:-1], ys[1:]
        if direction == "rising":
            hit = (a < level) & (b >= level)
        else:
            hit = (a > level) & (b <= level)
        if not hit.any():
            return None
        i = int(np.argmax(hit))
        dt = ts[i + 1] - ts[i]
        if dt <= 0:
            return float(ts[i + 1])
        return float(ts[i] + (level - a[i]) / (b[i] - a[i]) * dt)


def _keys(name: str) -> list[str]:
    low = name.strip().lower()
    keys = [low]
    if low.endswith("#branch"):
        keys.append(f"i({low[:-len('#branch')]})")
    return keys


def _near(name: str, names: list[str]) -> str:
    import difflib
    close = difflib.get_close_matches(name.strip().lower(), [n.lower() for n in names], n=3, cutoff=0.6)
    return f" (close: {', '.join(close)})" if close else f" (the file has {len(names)} vectors)"


def read_transient(path: str | Path) -> Transient:
    """Read the one transient plot of an ngspice raw file; RawFileError on anything amiss."""
    path = Path(path)
    if not path.is_file():
        raise RawFileError(f"{path}: no such raw file")
    data = path.read_bytes()
    if not data:
        raise RawFileError(f"{path}: empty file")
    try:
        plots = _check_layout(data)
    except RawFileError as err:
        raise RawFileError(f"{path}: {err}") from None
    tran = [i for i, p in enumerate(plots) if p["plotname"].lower().startswith("transient")]
    if not tran:
        names = ", ".join(p["plotname"] for p in plots)
        raise RawFileError(f"{path}: no transient plot (plots: {names})")
    if len(tran) > 1:
        raise RawFileError(f"{path}: {len(tran)} transient plots; write the one to measure alone")
    index = tran[0]
    head = plots[index]
    if "complex" in head["flags"].lower():
        raise RawFileError(f"{path}: the transient plot holds complex values")
    if head["variables"][0].lower() != "time":
        raise RawFileError(f"{path}: the transient plot's axis is '{head['variables'][0]}', not time")

    quiet = logging.getLogger("spicelib")
    level = quiet.level
    quiet.setLevel(logging.ERROR)
    try:
        raw = RawRead(path, traces_to_read="*", dialect="ngspice", verbose=False)
        plot = raw.plots[index]
        names = list(plot.get_trace_names())
        time = np.asarray(plot.get_axis(), dtype=float)
        vectors = {n: np.asarray(plot.get_wave(n), dtype=float) for n in names[1:]}
    except RawFileError:
        raise
    except Exception as err:  # spicelib's SpiceReadException, ValueError, IndexError, ...
        raise RawFileError(f"{path}: spicelib cannot read it: {type(err).__name__}: {err}") from None
    finally:
        quiet.setLevel(level)

    if [n.lower() for n in names] != [n.lower() for n in head["variables"]]:
        raise RawFileError(f"{path}: spicelib read other vectors than the header lists")
    npts = int(head["no. points"])
    if len(time) != npts or any(len(v) != npts for v in vectors.values()):
        raise RawFileError(f"{path}: read {len(time)} points, the header announces {npts}")
    if not np.all(np.isfinite(time)):
        raise RawFileError(f"{path}: the time axis holds NaN or infinite values")
    for name, values in vectors.items():
        bad = ~np.isfinite(values)
        if bad.any():
            first = int(np.argmax(bad))
            raise RawFileError(f"{path}: vector '{name}' holds {int(bad.sum())} NaN or infinite values,"
                               f" the first at {time[first]:.6g} s")
    back = np.diff(time) < 0
    if back.any():
        i = int(np.argmax(back))
        raise RawFileError(f"{path}: time goes back from {time[i]:.9g} s to {time[i + 1]:.9g} s"
                           f" at point {i + 1}")
    if len(time) < 2 or time[-1] <= time[0]:
        raise RawFileError(f"{path}: the run spans no time")
    return Transient(path, time, vectors)


def write_transient(path: str | Path, time, vectors: dict[str, "np.ndarray"], binary: bool = True,
                    title: str = "TEMVIS transient") -> Path:
    """Write a transient in ngspice's raw layout, as ngspice-45's `write` does (binary: little-endian
    doubles, point after point; ascii: one value a line). For model outputs and known test signals."""
    path = Path(path)
    time = np.asarray(time, dtype=float)
    columns = [time] + [np.broadcast_to(np.asarray(v, dtype=float), time.shape) for v in vectors.values()]
    names = ["time"] + list(vectors)
    kinds = ["time"] + ["current" if n.lower().startswith("i(") or n.lower().endswith("#branch")
                        else "voltage" for n in vectors]
    head = [f"Title: {title}", "Date: Thu Jan  1 00:00:00  1970", "Command: ngspice-45",
            "Plotname: Transient Analysis", "Flags: real", f"No. Variables: {len(names)}",
            f"No. Points: {len(time)}", "Variables:"]
    head += [f"\t{i}\t{n}\t{k}" for i, (n, k) in enumerate(zip(names, kinds))]
    head.append("Binary:" if binary else "Values:")
    table = np.column_stack(columns)
    with open(path, "wb") as f:
        f.write(("\n".join(head) + "\n").encode("utf-8"))
        if binary:
            f.write(table.astype("<f8").tobytes())
        else:
            lines = []
            for i, row in enumerate(table):
                lines.append(f" {i}\t{row[0]:.15e}")
                lines.extend(f"\t{v:.15e}" for v in row[1:])
            f.write(("\n".join(lines) + "\n\n").encode("utf-8"))
    return path
