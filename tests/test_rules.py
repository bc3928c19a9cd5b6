# ==========================================================================
# test_rules.py -- layout/rules.py on small drawn cases
# ==========================================================================
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

SCRIPT = Path(__file__).parent.parent / "layout" / "rules.py"

ACTIV     = (1, 0)
PSD       = (14, 0)
NWELL     = (31, 0)
METAL1    = (8, 0)
METAL2    = (10, 0)
METAL3    = (30, 0)
TOPMETAL2 = (134, 0)

# substrate tie at the origin
TIE       = (ACTIV, 0, 0, 2, 2), (PSD, -0.2, -0.2, 2.2, 2.2)
# distant metal for LU.b cases
SPARE     = (METAL1, 100, 100, 100.2, 100.2)


def write(path, shapes):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for layer, x1, y1, x2, y2 in shapes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))
    layout.write(str(path))
    return path


def run(path):
    return subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True, timeout=120)


def figures(tmp_path, shapes):
    done = run(write(tmp_path / "case.gds", shapes))
    assert done.returncode == 0, done.stderr
    return done.stdout


def tie_distance(text):
    return float(re.search(r"LU\.b largest N\+ to tie distance ([\d.]+) um", text).group(1))


def space(text, name, width):
    line = re.search(rf"rules: {name} (.*)\(.*wider than {width} um.*\)", text).group(0)
    found = re.search(r"wide-line space ([\d.]+) um", line)
    return float(found.group(1)) if found else line


def lu_case(*patches):
    return [*TIE, *[(ACTIV, *box) for box in patches], SPARE]


# -- LU.b ----------------------------------------------------------------

@pytest.mark.parametrize("shapes, expected", [
    # right of the tie, its far edge 5 um from the tie
    (lu_case((6, 0, 7, 2)), 5.0),
    (lu_case((26, 0, 27, 2)), 25.0),
    # left of the tie, and written before it
    ([(ACTIV, -5, 0, -4, 2), *TIE, SPARE], 5.0),
    ([(ACTIV, -25, 0, -24, 2), *TIE, SPARE], 25.0),
    # diagonal: 3 um across and 4 um up from the tie's corner is 5 um, not 4 or 7
    (lu_case((4.5, 5.5, 5, 6)), 5.0),
])
def test_tie_distance(tmp_path, shapes, expected):
    assert tie_distance(figures(tmp_path, shapes)) == pytest.approx(expected, abs=0.01)


@pytest.mark.parametrize("patches", [((6, 0, 7, 2), (13, 0, 14, 2)), ((13, 0, 14, 2), (6, 0, 7, 2))])
def test_tie_distance_takes_the_farthest(tmp_path, patches):
    assert tie_distance(figures(tmp_path, lu_case(*patches))) == pytest.approx(12.0, abs=0.01)


def test_over_the_limit_is_marked(tmp_path):
    text = figures(tmp_path, lu_case((26, 0, 27, 2)))
    assert "(limit 20, over the limit)" in text


def test_n_plus_in_a_well_is_left_out(tmp_path):
    shapes = lu_case((6, 0, 7, 2), (40, 0, 41, 2)) + [(NWELL, 38, -2, 43, 4)]
    assert tie_distance(figures(tmp_path, shapes)) == pytest.approx(5.0, abs=0.01)


def test_p_plus_in_a_well_is_no_tie(tmp_path):
    shapes = lu_case((6, 0, 7, 2)) + [(ACTIV, 8, 0, 9, 2), (PSD, 7.8, -0.2, 9.2, 2.2), (NWELL, 7.5, -1, 9.5, 3)]
    assert tie_distance(figures(tmp_path, shapes)) == pytest.approx(5.0, abs=0.01)


# -- Wide-line space -----------------------------------------------------

WIDE      = (METAL2, 0, 0, 1, 5)


@pytest.mark.parametrize("shapes", [
    [WIDE, (METAL2, 1.3, 0, 1.5, 2)],
    [(METAL2, 1.3, 0, 1.5, 2), WIDE],
    [WIDE, (METAL2, -0.5, 3, -0.3, 5)],
    [(METAL2, -0.5, 3, -0.3, 5), WIDE],
])
def test_space_beside_a_wide_line(tmp_path, shapes):
    assert space(figures(tmp_path, shapes + lu_case((6, 0, 7, 2))), "Metal2", "0.39") == pytest.approx(0.300, abs=0.001)


@pytest.mark.parametrize("shapes", [
    # 0.25 um over a 0.8 um run does not count, 0.30 um over 2 um does
    [WIDE, (METAL2, 1.25, 0, 1.45, 0.8), (METAL2, -0.5, 2, -0.3, 4)],
    [(METAL2, -0.5, 2, -0.3, 4), (METAL2, 1.25, 0, 1.45, 0.8), WIDE],
    # 0.30 and 0.50 um: the least
    [WIDE, (METAL2, 1.3, 0, 1.5, 2), (METAL2, -0.7, 0, -0.5, 2)],
    [WIDE, (METAL2, 1.5, 0, 1.7, 2), (METAL2, -0.5, 0, -0.3, 2)],
])
def test_least_space_over_a_long_run(tmp_path, shapes):
    assert space(figures(tmp_path, shapes + lu_case((6, 0, 7, 2))), "Metal2", "0.39") == pytest.approx(0.300, abs=0.001)


def test_width_threshold_of_each_layer(tmp_path):
    # 0.35 um is wide on Metal1 (above 0.3 um), not on Metal2 (above 0.39 um)
    shapes = [(METAL1, 0, 0, 0.35, 3), (METAL1, 0.6, 0, 0.8, 3),
              (METAL2, 0, 0, 0.35, 3), (METAL2, 0.6, 0, 0.8, 3), *lu_case((6, 0, 7, 2))]
    text = figures(tmp_path, shapes)
    assert space(text, "Metal1", "0.3") == pytest.approx(0.250, abs=0.001)
    assert "rules: Metal2 no wide line (wider than 0.39 um" in text


@pytest.mark.parametrize("width, wide", [(0.39, False), (0.40, True)])
def test_wider_than_is_strict(tmp_path, width, wide):
    shapes = [(METAL2, 0, 0, width, 3), (METAL2, width + 0.3, 0, width + 0.5, 3), *lu_case((6, 0, 7, 2))]
    result = space(figures(tmp_path, shapes), "Metal2", "0.39")
    if wide:
        assert result == pytest.approx(0.300, abs=0.001)
    else:
        assert "no wide line" in result


def test_under_the_limit_is_marked(tmp_path):
    text = figures(tmp_path, [WIDE, (METAL2, 1.21, 0, 1.41, 2), *lu_case((6, 0, 7, 2))])
    assert space(text, "Metal2", "0.39") == pytest.approx(0.210, abs=0.001)
    assert "under the limit" in text


@pytest.mark.parametrize("run, expected", [(11, 0.700), (9, None)])
def test_space_beside_a_plate(tmp_path, run, expected):
    shapes = [(METAL3, 0, 0, 12, 12), (METAL3, 12.7, 0, 12.9, run), *lu_case((30, 0, 31, 2))]
    text = figures(tmp_path, shapes)
    assert space(text, "Metal3", "0.39") == pytest.approx(0.700, abs=0.001)
    if expected is None:
        assert "rules: Metal3 wide-line space none within" in text
    else:
        assert space(text, "Metal3", "10") == pytest.approx(expected, abs=0.001)


def test_a_narrowing_line_is_not_measured_through(tmp_path):
    # a wide line running on as a narrow arm, a neighbour 0.3 um past the arm's end
    shapes = [(METAL2, 0, 0, 1, 2), (METAL2, 1, 0.9, 4, 1.1), (METAL2, 4.3, 0, 4.5, 2), *lu_case((30, 0, 31, 2))]
    assert "none within" in space(figures(tmp_path, shapes), "Metal2", "0.39")


def test_top_metal2(tmp_path):
    shapes = [(TOPMETAL2, 0, 0, 6, 60), (TOPMETAL2, 11.5, 0, 13.5, 55), *lu_case((6, 0, 7, 2))]
    assert space(figures(tmp_path, shapes), "TopMetal2", "5") == pytest.approx(5.500, abs=0.001)


def test_an_unused_metal_is_not_measured(tmp_path):
    text = figures(tmp_path, lu_case((6, 0, 7, 2)))
    assert "rules: no shapes on TopMetal2: not measured" in text
    assert "rules: no shapes on Metal2: not measured" in text
    assert not re.search(r"TopMetal2.*wide-line space", text)


# -- Inputs that must fail -----------------------------------------------

@pytest.mark.parametrize("shapes, message", [
    ([(PSD, 0, 0, 2, 2), SPARE], "Activ"),
    ([(ACTIV, 0, 0, 2, 2), (ACTIV, 6, 0, 7, 2), SPARE], "pSD"),
    ([(ACTIV, 0, 0, 2, 2), (PSD, -0.2, -0.2, 2.2, 2.2), SPARE], "no N+ active"),
    ([(ACTIV, 0, 0, 2, 2), (PSD, -0.2, -0.2, 2.2, 2.2), (NWELL, -1, -1, 3, 3), (ACTIV, 6, 0, 7, 2), SPARE], "no substrate tie"),
    (lu_case((6, 0, 7, 2))[:-1], "no shapes on any metal"),
])
def test_missing_layer_fails(tmp_path, shapes, message):
    done = run(write(tmp_path / "case.gds", shapes))
    assert done.returncode != 0
    assert message in done.stderr


def test_missing_file_fails(tmp_path):
    done = run(tmp_path / "absent.gds")
    assert done.returncode != 0
    assert "no layout file" in done.stderr


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58 not a stream")
    done = run(path)
    assert done.returncode != 0
    assert "can't read" in done.stderr
