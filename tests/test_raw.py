# ==========================================================================
# test_raw.py -- raw-file reader on good, cut and damaged files
# ==========================================================================
import numpy as np
import pytest

from biquad import RawFileError, read_raw

F0, Q = 1.0e6, 1.0


def analytic(freq):
    s = 1j * freq / F0
    return (s / Q) / (s**2 + s / Q + 1)


@pytest.mark.parametrize("kind", ["binary", "ascii"])
def test_reads_ac_plot(rlc_raws, kind):
    (plot,) = read_raw(rlc_raws / f"rlc_bandpass_{kind}.raw")
    assert plot.complex
    freq = plot["frequency"].real
    assert len(freq) == 801  # 200 a decade, 10 kHz..100 MHz
    h = plot["v(out)"] / plot["v(in)"]
    assert np.max(np.abs(h - analytic(freq))) < 2e-3


def test_binary_and_ascii_agree(rlc_raws):
    (b,) = read_raw(rlc_raws / "rlc_bandpass_binary.raw")
    (a,) = read_raw(rlc_raws / "rlc_bandpass_ascii.raw")
    assert np.allclose(a["v(out)"], b["v(out)"], rtol=1e-6, atol=1e-12)


def test_reads_transient(rlc_raws):
    (plot,) = read_raw(rlc_raws / "rlc_step_binary.raw")
    assert not plot.complex
    assert plot["time"][-1] == pytest.approx(5e-6)


@pytest.mark.parametrize("kind", ["binary", "ascii"])
@pytest.mark.parametrize("keep", [0.999, 0.6, 0.1])
def test_truncated_file_raises(rlc_raws, tmp_path, kind, keep):
    blob = (rlc_raws / f"rlc_bandpass_{kind}.raw").read_bytes()
    cut = tmp_path / "cut.raw"
    cut.write_bytes(blob[: int(len(blob) * keep)])
    with pytest.raises(RawFileError):
        read_raw(cut)


def test_malformed_header_raises(rlc_raws, tmp_path):
    text = (rlc_raws / "rlc_bandpass_ascii.raw").read_bytes().replace(b"No. Points:", b"No. Pts:")
    bad = tmp_path / "bad.raw"
    bad.write_bytes(text)
    with pytest.raises(RawFileError):
        read_raw(bad)


def test_malformed_value_raises(rlc_raws, tmp_path):
    lines = (rlc_raws / "rlc_bandpass_ascii.raw").read_text().split("\n")
    at = next(i for i, line in enumerate(lines) if line.startswith("Values:")) + 3
    lines[at] = "\tnot-a-number"
    bad = tmp_path / "bad.raw"
    bad.write_text("\n".join(lines))
    with pytest.raises(RawFileError):
        read_raw(bad)


def test_empty_file_raises(tmp_path):
    empty = tmp_path / "empty.raw"
    empty.write_bytes(b"")
    with pytest.raises(RawFileError):
        read_raw(empty)
