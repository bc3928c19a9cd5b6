# ==========================================================================
# trim.py -- trim code search and choice at 27 C, 3.3 V
# ==========================================================================
from __future__ import annotations

import re
from pathlib import Path

import numpy as np

from .extract import BandPassFit, fit_bandpass
from .raw import read_raw

TARGET_HZ = 1.0e6
CODES     = tuple(range(16))

# ngspice errors on either stream
_NGSPICE_ERROR = re.compile(r"(?im)^\s*(?:error|fatal)\b.*$|^.*(?:timestep too small|simulation interrupted).*$")


class TrimRunError(RuntimeError):
    """A search run that can't be trusted: an ngspice error, or a raw file that is not its own analysis."""


def ngspice_errors(stdout: str, stderr: str) -> list[str]:
    """The lines of either stream that make a run's results worthless."""
    found = []
    for name, text in (("stdout", stdout), ("stderr", stderr)):
        found += [f"{name}: {m.group(0).strip()}" for m in _NGSPICE_ERROR.finditer(text)]
    return found


def search_fits(folder: str | Path, prefix: str = "code", codes=None) -> dict[int, BandPassFit]:
    """f0 and Q at each code from the search's raw files (by default every code_K.raw there),
    after checking that each is its own run (D7).

    A failed analysis makes ngspice's `write` save the previous plot under the next name, so each
    file must be whole, carry its own code and hold a response of its own.  code.inc's check that
    every run made a new plot is the first line of defence, this the second.
    """
    folder, fits, seen = Path(folder), {}, []
    if codes is None:
        codes = sorted(int(m[1]) for p in folder.glob(f"{prefix}_*.raw") if (m := re.fullmatch(rf"{prefix}_(\d+)\.raw", p.name)))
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


def next_code(fits: dict[int, BandPassFit]) -> int | None:
    """The code the search runs next, or None once the codes run bracket the target (or an end
    of the trim falls short of it).  Replays the search from code 0 and 15, so a code run out of
    its order, or an f0 that doesn't fall with the code, is an error.

    Each code adds the same capacitance to C1 and C2, so the period 1/f0 grows in equal steps
    and the bracket is narrowed by interpolation on 1/f0: four runs at most corners, where a
    bisection took six.  The nearest code run is then the nearest of all sixteen.
    """
    f, wanted = {k: fit.f0 for k, fit in fits.items()}, []

    def ask(k):
        if sorted(wanted) != sorted(f):
            raise TrimRunError(f"the search ran codes {sorted(f)}, its order asks for {sorted(wanted)}")
        return k

    ends = (CODES[0], CODES[-1])
    for k in ends:
        if k not in f:
            return ask(k)
        wanted.append(k)
    if f[ends[0]] > TARGET_HZ > f[ends[1]]:
        lo, hi = ends
        while hi - lo > 1:
            # code at the target period, 1/f0 being linear in the code
            at = lo + (hi - lo) * (1 / TARGET_HZ - 1 / f[lo]) / (1 / f[hi] - 1 / f[lo])
            mid = min(max(int(np.floor(at + 0.5)), lo + 1), hi - 1)
            if mid not in f:
                return ask(mid)
            wanted.append(mid)
            lo, hi = (mid, hi) if f[mid] >= TARGET_HZ else (lo, mid)
    ask(None)
    ordered = sorted(f)
    if any(f[a] <= f[b] for a, b in zip(ordered, ordered[1:])):
        raise TrimRunError(f"f0 does not fall with the code: {[(k, round(f[k])) for k in ordered]}")
    return None


def choose_code(fits: dict[int, BandPassFit]) -> int:
    """The code whose f0 lies nearest the target; the lower code on a tie."""
    return min(sorted(fits), key=lambda k: abs(fits[k].f0 - TARGET_HZ))


def write_code(path: str | Path, code: int, next_run: int = -1) -> None:
    """An ASCII raw file that ngspice's `load` reads back: trim_code (the code chosen, or -1 while
    the search goes on) and next_code (the code to run next, or -1 when the search is done)."""
    Path(path).write_text("Title: trim code\nDate: -\nPlotname: trim code\nFlags: real\nNo. Variables: 3\n"
                          "No. Points: 1\nVariables:\n\t0\tindex\tnotype\n\t1\ttrim_code\tnotype\n"
                          f"\t2\tnext_code\tnotype\nValues:\n 0\t0.0\n\t{float(code)!r}\n\t{float(next_run)!r}\n")
