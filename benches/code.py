"""The trim code of this run's corner and sample, for benches/code.inc (design review D4).

Called by ngspice's `shell` in the run's folder after each band-pass run of the search at 27 C
and 3.3 V (code_K.raw).  Writes code.raw for code.inc to load: next_code, the code to run next
by the search of biquad.trim.next_code, or -1 with trim_code, the code chosen by the trim
bench's rule (biquad.trim.choose_code).  On a search that is not to be trusted it prints an
error line and writes nothing, so the deck stops with no figure.
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from biquad.trim import choose_code, next_code, search_fits, write_code  # noqa: E402

try:
    fits = search_fits(Path.cwd())
    following = next_code(fits)
    if following is None:
        write_code(Path.cwd() / "code.raw", choose_code(fits))
    else:
        write_code(Path.cwd() / "code.raw", -1, following)
except Exception as error:  # any failure: no code, so no figure
    (Path.cwd() / "code.raw").unlink(missing_ok=True)
    print(f"error: the trim search can't go on: {error}")
    sys.exit(1)
