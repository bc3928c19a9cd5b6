# ==========================================================================
# test_kit.py -- the kit's rppd against its sheet (R3, R7)
# ==========================================================================
import pytest

K_B = 1.380649e-23

# rppd's tc1 and tc2 from the kit's sheet
# The heads' own coefficient moves the unit a little, hence 0.3% on the ratio.
TC1, TC2 = 170e-6, 0.4e-6


def test_rppd_temperature(kit_run):
    v = kit_run("rppd_kit.sp")
    r27 = v["r_27"]
    assert 3800 < r27 < 4150, "the unit is about 3.975 kohm at tt"
    for t in (-40, 125):
        dt = t - 27
        assert v[f"r_{t}"] / r27 == pytest.approx(1 + TC1 * dt + TC2 * dt**2, abs=0.003)


# 4kTR over 1..3 MHz, above the 1/f corner
def test_rppd_thermal_noise(kit_run):
    v = kit_run("rppd_kit.sp")
    four_ktr = 4 * K_B * (27 + 273.15) * v["r_27"]
    assert v["noise_v2_per_hz"] == pytest.approx(four_ktr, rel=0.03)
