# ==========================================================================
# extract.py -- f0 and Q fit, THD and settling time
# ==========================================================================
from __future__ import annotations

import dataclasses

import numpy as np


@dataclasses.dataclass
class BandPassFit:
    f0: float          # Hz
    q: float
    peak_gain: float   # |H| at f0 from the fitted model
    residual: float    # rms relative misfit over the fitted band


def fit_bandpass(freq, h, span: float = 3.0, iterations: int = 8) -> BandPassFit:
    """f0 and Q of the poles of a measured band-pass response h(freq), over freq_peak/span..freq_peak*span.

    The model is H(s) = (b2 s^2 + b1 s + b0) / (s^2 + a1 s + a0), with w0 = sqrt(a0) and
    Q = sqrt(a0) / a1, fitted by Levy's linearised least squares with Sanathanan-Koerner
    reweighting.  The free numerator absorbs feed-through and small low- or high-pass parts, so
    f0 and Q come from the poles alone, never from -3 dB points.
    """
    freq, h = np.asarray(freq, float), np.asarray(h, complex)
    if freq.ndim != 1 or freq.shape != h.shape or len(freq) < 8:
        raise ValueError("fit_bandpass needs matching 1-D frequency and response arrays of 8 points or more")
    if not np.all(np.isfinite(h)) or not np.all(np.isfinite(freq)):
        raise ValueError("the response holds a NaN or infinity")
    peak = freq[np.argmax(np.abs(h))]
    band = (freq >= peak / span) & (freq <= peak * span)
    if band.sum() < 8:
        raise ValueError(f"only {band.sum()} points within {span}x of the peak at {peak:.4g} Hz")
    if peak in (freq[0], freq[-1]):
        raise ValueError(f"the peak lies at the edge of the sweep ({peak:.4g} Hz): no band-pass in view")
    w_ref = 2 * np.pi * peak
    s, hb = 1j * 2 * np.pi * freq[band] / w_ref, h[band]
    weight = np.ones(len(s))
    for _ in range(iterations):
        # unknowns b2 b1 b0 a1 a0: b2 s^2 + b1 s + b0 - h (a1 s + a0) = h s^2
        a = np.column_stack([s**2, s, np.ones_like(s), -hb * s, -hb]) * weight[:, None]
        rhs = hb * s**2 * weight
        sol, *_ = np.linalg.lstsq(np.vstack([a.real, a.imag]), np.concatenate([rhs.real, rhs.imag]), rcond=None)
        b2, b1, b0, a1, a0 = sol
        weight = 1 / np.abs(s**2 + a1 * s + a0)
    if a0 <= 0 or a1 <= 0:
        raise ValueError(f"the fitted poles are not a stable pair (a1 = {a1:.3g}, a0 = {a0:.3g})")
    model = (b2 * s**2 + b1 * s + b0) / (s**2 + a1 * s + a0)
    residual = float(np.sqrt(np.mean(np.abs(model / hb - 1) ** 2)))
    w0 = np.sqrt(a0)
    s0 = 1j * w0
    peak_gain = abs((b2 * s0**2 + b1 * s0 + b0) / (s0**2 + a1 * s0 + a0))
    return BandPassFit(f0=float(w0 * w_ref / (2 * np.pi)), q=float(w0 / a1), peak_gain=float(peak_gain), residual=residual)


def thd_db(t, v, f0: float, periods: int, harmonics: int = 9, points_per_period: int = 256) -> float:
    """THD of the last `periods` whole periods of v(t) at f0: coherent FFT, harmonics 2..harmonics."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    if periods < 1 or int(periods) != periods:
        raise ValueError("periods must be a whole number of at least 1")
    window = periods / f0
    if t[-1] - t[0] < window * (1 - 1e-9):
        raise ValueError(f"the record ({t[-1] - t[0]:.4g} s) is shorter than {periods} periods ({window:.4g} s)")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time must increase")
    n = periods * points_per_period
    grid = t[-1] - window + np.arange(n) * (window / n)
    spectrum = np.abs(np.fft.rfft(np.interp(grid, t, v))) / n
    fundamental = spectrum[periods]
    if fundamental <= 0:
        raise ValueError("no fundamental in the record")
    bins = [k * periods for k in range(2, harmonics + 1) if k * periods < len(spectrum)]
    return float(10 * np.log10(np.sum(spectrum[bins] ** 2) / fundamental**2))


def settling_time(t, v, t0: float, reference: float, tolerance: float = 0.01, final: float | None = None) -> float:
    """Time from t0 to the last moment v leaves final +/- tolerance * |final - reference|.

    final defaults to the last sample.  Raises if v is still outside the band at the end.
    """
    t, v = np.asarray(t, float), np.asarray(v, float)
    final = v[-1] if final is None else final
    step = abs(final - reference)
    if step == 0:
        raise ValueError("the step is zero: nothing settles")
    after = t >= t0
    outside = np.abs(v[after] - final) > tolerance * step
    if not outside.any():
        return 0.0
    last = np.nonzero(outside)[0][-1]
    times = t[after]
    if last == len(times) - 1:
        raise ValueError("the signal is still outside the band at the end of the record")
    # interpolate the crossing back into the band
    i = last
    d0, d1 = abs(v[after][i] - final) - tolerance * step, abs(v[after][i + 1] - final) - tolerance * step
    frac = d0 / (d0 - d1) if d0 != d1 else 0.0
    return float(times[i] + frac * (times[i + 1] - times[i]) - t0)
