# ==========================================================================
# __init__.py -- raw reader, figure extractors, trim choice
# ==========================================================================
from .raw import RawFile, RawFileError, read_raw
from .extract import BandPassFit, fit_bandpass, thd_db, settling_time

__all__ = ["RawFile", "RawFileError", "read_raw", "BandPassFit", "fit_bandpass", "thd_db", "settling_time"]
