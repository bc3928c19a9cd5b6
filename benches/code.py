# ==========================================================================
# code.py -- next trim code of the search in code.inc
# ==========================================================================
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from biquad.trim import choose_code, next_code, search_fits, write_code  # noqa: E402

# code.raw holds the code to run next, or -1 and the chosen code.  A search
# that can't be trusted leaves no code.raw, so the deck stops with no figure.
try:
    fits = search_fits(Path.cwd())
    following = next_code(fits)
    if following is None:
        write_code(Path.cwd() / "code.raw", choose_code(fits))
    else:
        write_code(Path.cwd() / "code.raw", -1, following)
except Exception as error:  # any failure leaves no code
    (Path.cwd() / "code.raw").unlink(missing_ok=True)
    print(f"error: the trim search can't go on: {error}")
    sys.exit(1)
