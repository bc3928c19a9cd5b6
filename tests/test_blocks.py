# ==========================================================================
# test_blocks.py -- block of each extracted core device
# ==========================================================================
import pytest

from biquad.blocks import NetlistError, core_blocks

CORE = """* extracted by Magic
.subckt core y1 y2 vcm xs pd x zp zm to vbn rdy rdyb vdd vss
X0 xdvcc_fa xdvcc_pf xdvcc_sfa vdd sg13_hv_pmos w=16u l=2u
X1 vdd net_1_0 vss rppd l=15.1u
X2 net_1_0 xbias_rbl vss rppd l=15.1u
X3 x net_2_0 vss rppd l=15.1u
X4 net_2_0 vcm vss rppd l=15.1u
X5 vdd vbp vbp vdd sg13_hv_pmos w=12u l=2u
X6 vss vss vss vss sg13_hv_nmos w=8u l=2u
X7 xta_to vcm xta_tail xta_tail sg13_hv_pmos w=12u l=2u
C0 xdvcc_fa vss 1f
.ends core
"""


def test_each_kind_of_device():
    blocks = core_blocks(CORE)
    assert blocks == {"x0": "dvcc", "x1": "bias", "x2": "bias", "x3": "r", "x4": "r",
                      "x5": "bias", "x6": "other", "x7": "ta"}


def test_majority_in_both_orders():
    # one group (joined by net_9) touching dvcc twice and bias once is dvcc, whichever line comes first
    lines = ["X0 xdvcc_a net_9 vss rppd l=1u", "X1 net_9 xdvcc_b vss rppd l=1u", "X2 net_9 xbias_c vss rppd l=1u"]
    for order in (lines, lines[::-1]):
        text = ".subckt core a b\n" + "\n".join(order) + "\n.ends\n"
        assert set(core_blocks(text).values()) == {"dvcc"}


def test_missing_subcircuit_fails():
    with pytest.raises(NetlistError):
        core_blocks(CORE.replace(".subckt core", ".subckt other"))


def test_unknown_model_fails():
    with pytest.raises(NetlistError):
        core_blocks(CORE.replace("X6 vss vss vss vss sg13_hv_nmos", "X6 vss vss vss vss nokit_nmos"))


def test_empty_subcircuit_fails():
    with pytest.raises(NetlistError):
        core_blocks(".subckt core a b\n.ends core\n")
