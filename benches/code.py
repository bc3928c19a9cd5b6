"""The trim code of this run's corner and sample, for benches/code.inc (design review D4).

Called by ngspice's `shell` in the run's folder, after the band-pass search at 27 C and 3.3 V
wrote code_0.raw .. code_15.raw there.  Chooses the code by the trim bench's rule
(biquad.trim.choose_code) and writes code.raw, which code.inc loads.  On a search that is not
to be trusted it prints an error line and writes nothing, so the deck stops with no figure.
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from biquad.trim import choose_code, search_fits, write_code  # noqa: E402

try:
    code = choose_code(search_fits(Path.cwd()))
except Exception as error:  # any failure: no code, so no figure
    print(f"error: the trim search can't choose a code: {error}")
    sys.exit(1)
write_code(Path.cwd() / "code.raw", code)
