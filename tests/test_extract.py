# ==========================================================================
# test_extract.py -- fit, THD and settling against known answers
# ==========================================================================
import numpy as np
import pytest

from biquad import fit_bandpass, read_raw, settling_time, thd_db

FREQ = np.logspace(5, 7, 401)


def dvccta_node2(freq, c1, c2, r=15.9e3, gm=1 / 15.9e3, delay=0.0):
    """v(n2)/vin for vin on in2 (band-pass), equation (3) of Pandey and Paul, with an optional excess delay."""
    s = 2j * np.pi * freq
    d = s**2 * c1 * c2 * r + s * c2 + gm * np.exp(-s * delay)
    return s * c1 / d


def expected(c1, c2, r=15.9e3, gm=1 / 15.9e3):
    return np.sqrt(gm / (r * c1 * c2)) / (2 * np.pi), np.sqrt(gm * r * c1 / c2)


@pytest.mark.parametrize("c1,c2", [(10e-12, 10e-12), (14e-12, 7e-12), (8e-12, 12e-12)])
def test_recovers_analytic_biquad_within_1pct(c1, c2):
    f0, q = expected(c1, c2)
    fit = fit_bandpass(FREQ, dvccta_node2(FREQ, c1, c2))
    assert fit.f0 == pytest.approx(f0, rel=0.01)
    assert fit.q == pytest.approx(q, rel=0.01)


def test_recovers_with_feedthrough_and_noise():
    rng = np.random.default_rng(7)
    h = dvccta_node2(FREQ, 10e-12, 10e-12) + 0.01
    h *= 1 + 0.002 * rng.standard_normal(len(FREQ))
    fit = fit_bandpass(FREQ, h)
    assert fit.f0 == pytest.approx(1 / (2 * np.pi * 15.9e3 * 10e-12), rel=0.01)
    assert fit.q == pytest.approx(1.0, rel=0.01)


def test_swapped_capacitors_are_told_apart():
    """C1 = 2 C2 gives Q = sqrt(2); the same two capacitors swapped give 1/sqrt(2), at the same f0."""
    right = fit_bandpass(FREQ, dvccta_node2(FREQ, 14e-12, 7e-12))
    swapped = fit_bandpass(FREQ, dvccta_node2(FREQ, 7e-12, 14e-12))
    assert right.q == pytest.approx(np.sqrt(2), rel=0.01)
    assert swapped.q == pytest.approx(1 / np.sqrt(2), rel=0.01)
    assert right.f0 == pytest.approx(swapped.f0, rel=0.01)
    assert right.q / swapped.q == pytest.approx(2, rel=0.02)


def test_not_from_3db_points():
    """A delay in the loop moves Q; the fit follows the true poles where -3 dB points of |H| would not separate f0 and Q."""
    fit = fit_bandpass(FREQ, dvccta_node2(FREQ, 10e-12, 10e-12, delay=2e-9))
    assert fit.q > 1.01


def test_ngspice_rlc_bandpass(rlc_raws):
    (plot,) = read_raw(rlc_raws / "rlc_bandpass_binary.raw")
    fit = fit_bandpass(plot["frequency"].real, plot["v(out)"] / plot["v(in)"])
    assert fit.f0 == pytest.approx(1.0e6, rel=0.01)
    assert fit.q == pytest.approx(1.0, rel=0.01)


def test_fit_refuses_a_response_with_no_peak_in_view():
    with pytest.raises(ValueError):
        fit_bandpass(FREQ, 1 / (1 + 1j * FREQ / 1e9))


@pytest.mark.parametrize("h2_db,h3_db", [(-50, -45), (-70, -40), (-35, -80)])
def test_thd_of_a_known_tone_within_half_a_db(h2_db, h3_db):
    f0, periods = 100e3, 4
    t = np.sort(np.concatenate([np.linspace(0, 60e-6, 3001), np.random.default_rng(3).uniform(0, 60e-6, 500)]))
    a1 = 0.1
    v = 1.65 + a1 * np.sin(2 * np.pi * f0 * t) + a1 * 10 ** (h2_db / 20) * np.sin(4 * np.pi * f0 * t + 0.3) \
        + a1 * 10 ** (h3_db / 20) * np.sin(6 * np.pi * f0 * t + 1.1)
    want = 10 * np.log10(10 ** (h2_db / 10) + 10 ** (h3_db / 10))
    assert thd_db(t, v, f0, periods) == pytest.approx(want, abs=0.5)


def test_thd_refuses_a_short_record():
    t = np.linspace(0, 15e-6, 300)
    with pytest.raises(ValueError):
        thd_db(t, np.sin(2 * np.pi * 100e3 * t), 100e3, 4)


def test_settling_of_a_known_exponential():
    t = np.linspace(0, 10e-6, 20001)
    tau, t0 = 0.5e-6, 1e-6
    v = np.where(t < t0, 0.0, 0.1 * (1 - np.exp(-(t - t0) / tau)))
    assert settling_time(t, v, t0, reference=0.0, final=0.1) == pytest.approx(tau * np.log(100), rel=0.01)


def test_settling_refuses_an_unsettled_record():
    t = np.linspace(0, 1e-6, 1001)
    with pytest.raises(ValueError):
        settling_time(t, t, 0.0, reference=0.0, final=2e-6)
