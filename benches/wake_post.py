# ==========================================================================
# wake_post.py -- wake-up figures from wake.sp
# ==========================================================================
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from biquad import read_raw, settling_time  # noqa: E402

T_RELEASE, KICK_WINDOW, STEP, FINAL_TOL, VDD = 2e-6, 1.5e-6, 0.1, 0.030, float(os.environ.get("SIGNOFF_VDD", "3.3"))

(plot,) = read_raw(Path(os.environ.get("SIGNOFF_DIR", ".")) / "wake.raw")
t, out, cm = plot["time"], plot["v(out)"], plot["v(cm)"]
rdy = plot["v(xm.xdut.rdy)"] - plot["v(vss)"]
final, vcm = out[-1], cm[-1]

# no figure unless the macro did wake
errors = []
if rdy[np.searchsorted(t, T_RELEASE)] > 0.1 * VDD:
    errors.append("rdy is high at the release: power-down did not take the macro down")
if rdy[-1] < 0.9 * VDD:
    errors.append(f"rdy is {rdy[-1]:.3f} V at the end, not high: the bias never reported ready")
if abs(final - (vcm + STEP)) > FINAL_TOL:
    errors.append(f"the final vout is {1e3 * (final - vcm):.1f} mV from vcm, not 100 +/- 30 mV: the filter never woke")
if errors:
    sys.exit("wake: " + "; ".join(errors))

# kick on n1 and n2 after the release
window = (t >= T_RELEASE) & (t <= T_RELEASE + KICK_WINDOW)
kick = max(np.max(np.abs(plot["v(xm.xdut.n1)"][window] - cm[window])), np.max(np.abs(plot["v(xm.xdut.n2)"][window] - cm[window])))

# overshoot once rdy has first risen, away from the clamp's level
high = rdy >= VDD / 2
after = t > T_RELEASE
k_rdy = int(np.argmax(high & after))
side = 1.0 if final >= out[k_rdy] else -1.0
overshoot = max(0.0, float(np.max(side * (out[k_rdy:] - final))))

# rising edges of rdy after the release
edges = int(np.count_nonzero(high[1:] & ~high[:-1] & after[1:]))
print(f"t_wake_us = {1e6 * settling_time(t, out, T_RELEASE, reference=vcm, tolerance=0.01, final=final):.4f}")
print(f"kick_mv = {1e3 * kick:.2f}")
print(f"overshoot_mv = {1e3 * overshoot:.2f}")
print(f"final_mv = {1e3 * (final - vcm):.2f}")
print(f"rdy_edges = {edges}")

# release to vbn's last time under 95% of final
vbn = plot["v(xm.xdut.vbn)"] - plot["v(vss)"]
low = after & (vbn < 0.95 * vbn[-1])
print(f"t_vbn_us = {1e6 * ((t[np.nonzero(low)[0][-1]] if low.any() else T_RELEASE) - T_RELEASE):.4f}")
