# ==========================================================================
# raw.py -- ngspice raw-file reader, binary and ASCII
# ==========================================================================
from __future__ import annotations

import dataclasses
from pathlib import Path

import numpy as np


class RawFileError(ValueError):
    """The raw file is truncated or malformed, so no figure is taken from part of a run."""


@dataclasses.dataclass
class RawFile:
    plotname: str
    names: list[str]
    data: dict[str, np.ndarray]
    complex: bool

    def __getitem__(self, name: str) -> np.ndarray:
        key = name.lower()
        if key not in self.data:
            raise KeyError(f"no vector {name!r} in plot {self.plotname!r}; it has {', '.join(self.names)}")
        return self.data[key]


def read_raw(path: str | Path) -> list[RawFile]:
    """Every plot in the file, in order."""
    blob = Path(path).read_bytes()
    if not blob:
        raise RawFileError(f"{path}: empty file")
    plots, pos = [], 0
    while pos < len(blob):
        if not blob[pos:].strip():
            break
        plot, pos = _read_plot(blob, pos, path)
        plots.append(plot)
    if not plots:
        raise RawFileError(f"{path}: no plot")
    return plots


def _read_plot(blob: bytes, pos: int, path) -> tuple[RawFile, int]:
    header: dict[str, str] = {}
    names: list[str] = []
    while True:
        end = blob.find(b"\n", pos)
        if end < 0:
            raise RawFileError(f"{path}: header ends before its data")
        line = blob[pos:end].decode("latin-1").rstrip("\r")
        pos = end + 1
        key, _, value = line.partition(":")
        key = key.strip().lower()
        if key == "variables":
            try:
                count = int(header["no. variables"])
            except (KeyError, ValueError):
                raise RawFileError(f"{path}: 'Variables' comes before a valid 'No. Variables'") from None
            for _ in range(count):
                end = blob.find(b"\n", pos)
                if end < 0:
                    raise RawFileError(f"{path}: the variable list is cut short")
                words = blob[pos:end].decode("latin-1").split()
                pos = end + 1
                if len(words) < 3 or not words[0].isdigit():
                    raise RawFileError(f"{path}: malformed variable line {' '.join(words)!r}")
                names.append(words[1])
        elif key in ("binary", "values"):
            break
        elif key:
            header[key] = value.strip()
    try:
        nvars, npoints = int(header["no. variables"]), int(header["no. points"])
    except (KeyError, ValueError):
        raise RawFileError(f"{path}: header lacks 'No. Variables' or 'No. Points'") from None
    if len(names) != nvars or nvars == 0:
        raise RawFileError(f"{path}: {nvars} variables announced, {len(names)} listed")
    is_complex = "complex" in header.get("flags", "").lower()
    width = 2 if is_complex else 1
    # float64 a value, two for a complex one
    if key == "binary":
        size = nvars * npoints * width * 8
        if pos + size > len(blob):
            raise RawFileError(f"{path}: truncated: {npoints} points need {size} bytes, {len(blob) - pos} remain")
        values = np.frombuffer(blob, dtype="<f8", count=nvars * npoints * width, offset=pos).copy()
        pos += size
        values = values.reshape(npoints, nvars, width)
    else:
        values, pos = _ascii_values(blob, pos, nvars, npoints, width, path)
    columns = values[..., 0] + 1j * values[..., 1] if is_complex else values[..., 0]
    data = {name.lower(): columns[:, i] for i, name in enumerate(names)}
    if not is_complex:
        data = {k: np.real(v) for k, v in data.items()}
    return RawFile(header.get("plotname", ""), names, data, is_complex), pos


def _ascii_values(blob, pos, nvars, npoints, width, path):
    """ASCII data: each point is its index, then its nvars values ("re,im" when complex)."""
    needed = npoints * (nvars + 1)
    tokens: list[str] = []
    while len(tokens) < needed:
        if pos >= len(blob):
            raise RawFileError(f"{path}: truncated: {npoints} points announced, data for fewer")
        end = blob.find(b"\n", pos)
        end = len(blob) if end < 0 else end
        tokens.extend(blob[pos:end].decode("latin-1").split())
        pos = end + 1
    if len(tokens) != needed:
        raise RawFileError(f"{path}: a data line holds more values than announced")
    values = np.empty((npoints, nvars, width))
    try:
        for p in range(npoints):
            row = tokens[p * (nvars + 1):(p + 1) * (nvars + 1)]
            if int(row[0]) != p:
                raise RawFileError(f"{path}: point {p} is numbered {row[0]}")
            for v, word in enumerate(row[1:]):
                parts = word.split(",")
                if len(parts) != width:
                    raise RawFileError(f"{path}: point {p} value {v} is not {'complex' if width == 2 else 'real'}")
                values[p, v, :] = [float(x) for x in parts]
    except ValueError as error:
        raise RawFileError(f"{path}: malformed value: {error}") from None
    return values, pos
