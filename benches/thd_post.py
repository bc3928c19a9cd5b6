# ==========================================================================
# thd_post.py -- THD of the last four periods of thd.sp
# ==========================================================================
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from biquad import read_raw, thd_db  # noqa: E402

F_TONE, PERIODS = 100e3, 4

(plot,) = read_raw(Path(os.environ.get("SIGNOFF_DIR", ".")) / "thd.raw")
t = plot["time"]
print(f"thd_db = {thd_db(t, plot['v(out)'] - plot['v(cm)'], F_TONE, PERIODS):.3f}")
