# ==========================================================================
# noise_post.py -- each block's share of the output noise
# ==========================================================================
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from biquad import read_raw  # noqa: E402
from biquad.blocks import core_blocks  # noqa: E402

# block of each device, first match wins
BLOCKS = (("dvcc", r"\.xcore[._]xdvcc[._]"), ("bias", r"\.xcore[._]xbias[._]"), ("ta", r"\.xcore[._]xta[._]"),
          ("r", r"\.xcore[._]xr\d"), ("buffer", r"\.xbuf[._]"), ("switches", r"\.x(m\d[ab]|mo[ab]|k[12o]|c[12])[._]"))

run = Path(os.environ.get("SIGNOFF_DIR", "."))
(plot,) = read_raw(run / "noise.raw")

# The extracted core's devices (X0, X1 ...) take their block from their nets.
cells = run / "cells.spice"
extracted = cells.exists() and "extracted by Magic" in cells.read_text(errors="replace")
drawn = core_blocks(cells.read_text(errors="replace")) if extracted else {}
prefix = "onoise_total_"
# The raw writer wraps names in v( ) and leaves the ) off some generators of the kit's resistors.
bare = {re.sub(r"^v\((.*?)\)?$", r"\1", n.lower()): n for n in plot.names}
names = [n for n in bare if n.startswith(prefix)]

# generators only
# The kit's OSDI devices also write a vector under their own name that is not
# the sum of their generators' power.  A device with no generator counts as one.
extended = {o for o in names for n in names if n != o and n.startswith(o + "_")}
generators = [n for n in names if n not in extended]
power = {n[len(prefix):]: float(plot[bare[n]][0].real) ** 2 for n in generators}

# the macro's generators must add up to ngspice's total within 2%
macro = {d: p for d, p in power.items() if ".xm." in d}
total = sum(macro.values())
lone = sum(p for d, p in power.items() if ".xm." not in d)
reported = float(plot[bare["onoise_total"]][0].real) ** 2
if abs(total + lone - reported) > 0.02 * reported:
    sys.exit(f"noise_post: the generators' noise adds up to {1e6 * (total + lone) ** 0.5:.1f} uVrms, ngspice's total is {1e6 * reported ** 0.5:.1f}")

# shares of the macro's noise power (D1)
shares = dict.fromkeys([b for b, _ in BLOCKS] + ["other"], 0.0)
for device, p in macro.items():
    unit = re.search(r"\.xcore[._](x\d+)[._]", device)
    if unit and extracted:
        if unit[1] not in drawn:
            sys.exit(f"noise_post: {device} is not a device of the extracted core in cells.spice")
        block = drawn[unit[1]]
    else:
        block = next((b for b, pattern in BLOCKS if re.search(pattern, device)), "other")
    shares[block] += p
for block, p in shares.items():
    print(f"share_{block}_pct = {100 * p / total:.2f}")
