"""The trim code: chosen once, at 27 C and 3.3 V, as the code whose band-pass f0 lies nearest
1.00 MHz (the specification), from a search over the sixteen codes in one ngspice run of one
process corner and mismatch sample.

The search is benches/code.inc: for each code k it runs the band-pass .ac and writes
code_k.raw with v(out), v(xm.vin) and code_run, a vector that holds k.  A search counts only
if each run is an analysis of its own (design review D7): ngspice printed no error on either
stream, every file is there and whole, each carries its own code, and no two hold the same
response.  A failed analysis makes ngspice's `write` save the previous plot under the next
name; code.inc also stops when the current plot did not change, and this is the second check.
"""
from __future__ import annotations

import re
from pathlib import Path

import numpy as np

from .extract import BandPassFit, fit_bandpass
from .raw import read_raw

TARGET_HZ = 1.0e6
CODES = tuple(range(16))

# ngspice's ways of saying that a result is worthless, on stdout or stderr.
_NGSPICE_ERROR = re.compile(r"(?im)^\s*(?:error|fatal)\b.*$|^.*(?:timestep too small|simulation interrupted).*$")


class TrimRunError(RuntimeError):
    """A search run that can't be trusted: an ngspice error, or a raw file that is not its own analysis."""


def ngspice_errors(stdout: str, stderr: str) -> list[str]:
    """The lines of either stream that make a run's results worthless."""
    found = []
    for name, text in (("stdout", stdout), ("stderr", stderr)):
        found += [f"{name}: {m.group(0).strip()}" for m in _NGSPICE_ERROR.finditer(text)]
    return found


def search_fits(folder: str | Path, prefix: str = "code", codes=CODES) -> dict[int, BandPassFit]:
    """f0 and Q at each code from the search's raw files, after checking that each is its own run."""
    folder, fits, seen = Path(folder), {}, []
    for code in codes:
        path = folder / f"{prefix}_{code}.raw"
        if not path.exists():
            raise TrimRunError(f"{path.name} is missing: the search did not reach code {code}")
        (plot,) = read_raw(path)
        labels = np.unique(np.real(plot["code_run"]))
        if labels.size != 1 or labels[0] != code:
            raise TrimRunError(f"{path.name} carries code {labels.tolist()}, not {code}")
        h = plot["v(out)"] / plot["v(xm.vin)"]
        for other, earlier in seen:
            if earlier.shape == h.shape and np.array_equal(earlier, h):
                raise TrimRunError(f"{path.name} holds the same response as the run of code {other}: not an analysis of its own")
        seen.append((code, h))
        fits[code] = fit_bandpass(plot["frequency"].real, h)
    return fits


def choose_code(fits: dict[int, BandPassFit]) -> int:
    """The code whose f0 lies nearest the target; the lower code on a tie."""
    return min(sorted(fits), key=lambda k: abs(fits[k].f0 - TARGET_HZ))


def write_code(path: str | Path, code: int) -> None:
    """An ASCII raw file with one real vector, trim_code, that ngspice's `load` reads back."""
    Path(path).write_text("Title: trim code\nDate: -\nPlotname: trim code\nFlags: real\nNo. Variables: 2\n"
                          "No. Points: 1\nVariables:\n\t0\tindex\tnotype\n\t1\ttrim_code\tnotype\n"
                          f"Values:\n 0\t0.0\n\t{float(code)!r}\n")
