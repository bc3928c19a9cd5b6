"""tupelo-biquad product code: ngspice raw-file reader, the f0/Q, THD and settling extractors, and the trim code choice (biquad.trim)."""
from .raw import RawFile, RawFileError, read_raw
from .extract import BandPassFit, fit_bandpass, thd_db, settling_time

__all__ = ["RawFile", "RawFileError", "read_raw", "BandPassFit", "fit_bandpass", "thd_db", "settling_time"]
