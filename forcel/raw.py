"""Reader for ngspice raw files (binary and ASCII).

A raw file holds one or more plots, each with a header (title, plot name, flags,
variable count, point count, variable list) and its data. A file that ends
before the header says it should, or whose header can't be read, raises
RawFileError: a truncated simulation must never pass as a short one.
"""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

import numpy as np


class RawFileError(ValueError):
    """The raw file is malformed or truncated."""


@dataclass
class Plot:
    title: str
    name: str
    flags: str
    names: list[str]
    data: dict[str, np.ndarray] = field(default_factory=dict)

    @property
    def is_complex(self) -> bool:
        return "complex" in self.flags

    def __getitem__(self, key: str) -> np.ndarray:
        k = key.lower()
        if k not in self.data:
            raise KeyError(f"{key!r} is not in plot {self.name!r}: it has {', '.join(self.names)}")
        return self.data[k]

    def __contains__(self, key: str) -> bool:
        return key.lower() in self.data

    @property
    def scale(self) -> np.ndarray:
        return self.data[self.names[0]]


_HEADER_KEYS = ("title", "date", "plotname", "flags", "no. variables", "no. points",
                "dimensions", "command", "option", "offset")


def _read_line(buf: bytes, pos: int, path: Path) -> tuple[str, int]:
    end = buf.find(b"\n", pos)
    if end < 0:
        raise RawFileError(f"{path}: truncated in a header (no end of line after byte {pos})")
    return buf[pos:end].decode("latin-1").rstrip("\r"), end + 1


def read(path: str | Path) -> list[Plot]:
    """Every plot of a raw file, in order."""
    path = Path(path)
    try:
        buf = path.read_bytes()
    except OSError as e:
        raise RawFileError(f"{path}: can't be read ({e.strerror})") from e
    if not buf:
        raise RawFileError(f"{path}: empty file")
    plots: list[Plot] = []
    pos = 0
    while pos < len(buf):
        if not buf[pos:].strip():
            break
        plot, pos = _read_plot(buf, pos, path)
        plots.append(plot)
    if not plots:
        raise RawFileError(f"{path}: no plot in the file")
    return plots


def read_one(path: str | Path) -> Plot:
    """The single plot of a raw file (an error if there are several)."""
    plots = read(path)
    if len(plots) != 1:
        raise RawFileError(f"{path}: expected one plot, found {len(plots)}")
    return plots[0]


def _read_plot(buf: bytes, pos: int, path: Path) -> tuple[Plot, int]:
    head: dict[str, str] = {}
    while True:
        line, pos = _read_line(buf, pos, path)
        if not line.strip():
            continue
        key, sep, value = line.partition(":")
        k = key.strip().lower()
        if not sep:
            raise RawFileError(f"{path}: unreadable header line {line!r}")
        if k == "variables":
            break
        if k not in _HEADER_KEYS:
            raise RawFileError(f"{path}: unknown header line {line!r}")
        head[k] = value.strip()
    for need in ("plotname", "flags", "no. variables", "no. points"):
        if need not in head:
            raise RawFileError(f"{path}: header has no '{need}' line")
    try:
        nvar = int(head["no. variables"])
        npts = int(head["no. points"])
    except ValueError as e:
        raise RawFileError(f"{path}: bad variable or point count") from e
    if nvar < 1 or npts < 0:
        raise RawFileError(f"{path}: bad variable or point count ({nvar}, {npts})")
    names: list[str] = []
    for i in range(nvar):
        line, pos = _read_line(buf, pos, path)
        parts = line.split()
        if len(parts) < 3 or parts[0] != str(i):
            raise RawFileError(f"{path}: bad variable line {line!r}")
        names.append(parts[1].lower())
    line, pos = _read_line(buf, pos, path)
    kind = line.strip().lower()
    flags = head["flags"].lower()
    cplx = "complex" in flags
    width = 2 if cplx else 1
    if kind == "binary:":
        nbytes = npts * nvar * width * 8
        if len(buf) - pos < nbytes:
            raise RawFileError(f"{path}: truncated: {len(buf) - pos} bytes of data, "
                               f"the header promises {nbytes}")
        arr = np.frombuffer(buf, dtype="<f8", count=npts * nvar * width, offset=pos)
        pos += nbytes
        arr = arr.reshape(npts, nvar, width)
        if cplx:
            vals = arr[:, :, 0] + 1j * arr[:, :, 1]
        else:
            vals = arr[:, :, 0]
    elif kind == "values:":
        vals, pos = _read_ascii(buf, pos, path, npts, nvar, cplx)
    else:
        raise RawFileError(f"{path}: expected 'Binary:' or 'Values:', found {line!r}")
    plot = Plot(title=head.get("title", ""), name=head["plotname"], flags=flags, names=names)
    for i, n in enumerate(names):
        plot.data[n] = np.array(vals[:, i])
    return plot, pos


def _parse_number(tok: str, cplx: bool, path: Path) -> complex | float:
    try:
        if cplx:
            re, _, im = tok.partition(",")
            return complex(float(re), float(im))
        return float(tok)
    except ValueError as e:
        raise RawFileError(f"{path}: unreadable value {tok!r}") from e


def _read_ascii(buf: bytes, pos: int, path: Path, npts: int, nvar: int, cplx: bool):
    vals = np.zeros((npts, nvar), dtype=complex if cplx else float)
    for p in range(npts):
        for v in range(nvar):
            while True:
                if pos >= len(buf):
                    raise RawFileError(f"{path}: truncated at point {p} of {npts}")
                line, pos = _read_line(buf, pos, path)
                if line.strip():
                    break
            toks = line.split()
            if v == 0:
                if len(toks) != 2 or toks[0] != str(p):
                    raise RawFileError(f"{path}: bad data line {line!r} at point {p}")
                tok = toks[1]
            else:
                if len(toks) != 1:
                    raise RawFileError(f"{path}: bad data line {line!r} at point {p}")
                tok = toks[0]
            vals[p, v] = _parse_number(tok, cplx, path)
    return vals, pos
