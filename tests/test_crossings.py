# ==========================================================================
# test_crossings.py -- reading signoff sim for the crossings record
# ==========================================================================
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc"))
import crossings  # noqa: E402
from corners import run_line  # noqa: E402

RUN = "x_loop ss_wcs_2v7_m40 temp=-40.0 vdd=2.7: vx_minus_vcm_mv=0.062418, pm_deg=60.178, ugf_mhz=45.764, lag_deg=1.1967"
ROW = "row x_loop_pm, met on the schematic: 60.1785 deg (at least 55) at ss_wcs_2v7_m40 temp=-40.0 vdd=2.7"
MISSED = "row budget.x_loop.ugf_mhz, missed on the schematic: 44.1 MHz (at least 45) at ss_wcs_2v7_m40 temp=-40.0 vdd=2.7"
ROWS = [{"name": "x_loop_pm", "figure": "x_loop.pm_deg", "min": 55, "unit": "deg"},
        {"name": "budget.x_loop.ugf_mhz", "figure": "x_loop.ugf_mhz", "min": 45, "unit": "MHz"}]


# -- Lines ---------------------------------------------------------------
def test_run_line_gives_every_figure():
    bench, corner, temp, vdd, figures = run_line(RUN, crossings.BENCHES)
    assert (bench, corner, temp, vdd) == ("x_loop", "ss_wcs_2v7_m40", -40.0, 2.7)
    assert figures == {"vx_minus_vcm_mv": 0.062418, "pm_deg": 60.178, "ugf_mhz": 45.764, "lag_deg": 1.1967}


def test_run_line_keeps_a_failed_run_reason_and_a_figure_without_number():
    failed = run_line("trim ff_bcs_2v7_125 temp=125.0 vdd=2.7: trim: ngspice error; see build/x/command.log", crossings.BENCHES)
    assert failed[4] == "trim: ngspice error; see build/x/command.log"
    assert run_line(RUN.replace("ugf_mhz=45.764", "ugf_mhz=none"), crossings.BENCHES)[4]["ugf_mhz"] is None


def test_run_line_reads_a_listing_cut_short():
    figures = run_line(RUN + " and 12 more", crossings.BENCHES)[4]
    assert figures["lag_deg"] == 1.1967 and len(figures) == 4


def test_run_line_leaves_other_lines():
    assert run_line("Not a sign-off. Schematic of bias; runs in spec", crossings.BENCHES) is None
    assert run_line(ROW, crossings.BENCHES) is None


@pytest.mark.parametrize("line", [
    RUN.replace("pm_deg=60.178", "pm_deg=60.1x"),
    RUN.replace("pm_deg=60.178", "pm_deg="),
    "x_loop ss_wcs_2v7_m40: pm_deg=60.178",
    RUN.replace(" vdd=2.7", ""),
])
def test_garbled_run_line_fails(line):
    with pytest.raises(ValueError):
        run_line(line, crossings.BENCHES)


def test_row_line_gives_verdict_and_figure():
    assert crossings.row_line(ROW)[:4] == ("x_loop_pm", "met", True, 60.1785)
    assert crossings.row_line(MISSED)[:4] == ("budget.x_loop.ugf_mhz", "missed", True, 44.1)
    assert crossings.row_line("row q, met: 1.02 (at least 0.85, at most 1.15) at tt temp=27.0 vdd=3.3")[:4] == ("q", "met", False, 1.02)


@pytest.mark.parametrize("line", [
    ROW.replace("met on", "passed on"),
    ROW.replace("60.1785 deg", "deg 60.1785"),
    "row x_loop_pm met: 60.1785 deg",
])
def test_garbled_row_line_fails(line):
    with pytest.raises(ValueError):
        crossings.row_line(line)


# -- Verdicts ------------------------------------------------------------
def test_verdicts_are_signoff_sim_own():
    runs, verdicts, _ = crossings.parse("\n".join([RUN, ROW, MISSED]))
    found = {entry["figure"]: entry for entry in crossings.entries("x_loop", ROWS, runs, verdicts)}
    assert (found["pm_deg"]["status"], found["pm_deg"]["value"]) == ("met", 60.1785)
    assert (found["ugf_mhz"]["status"], found["ugf_mhz"]["value"]) == ("missed", 44.1)


def test_failed_run_is_a_miss_with_its_reason():
    text = "\n".join(["x_loop ss_wcs_2v7_m40 temp=-40.0 vdd=2.7: ngspice stopped: timestep too small; see run.log",
                      "row x_loop_pm, not measured: ngspice stopped: timestep too small"])
    runs, verdicts, _ = crossings.parse(text)
    for entry in crossings.entries("x_loop", ROWS, runs, verdicts):
        assert entry["status"] == "missed" and entry["value"] is None
        assert "timestep too small" in entry["reason"]


def test_missing_figure_is_a_miss():
    runs, verdicts, _ = crossings.parse("\n".join([RUN.replace(", ugf_mhz=45.764", ""), ROW]))
    found = {entry["figure"]: entry for entry in crossings.entries("x_loop", ROWS, runs, verdicts)}
    assert found["pm_deg"]["status"] == "met"
    assert found["ugf_mhz"]["status"] == "missed" and found["ugf_mhz"]["value"] is None


def test_bench_never_reported_is_a_miss_in_the_record():
    runs, verdicts, plain = crossings.parse("\n".join([RUN, ROW, MISSED]))
    results = {name: (runs, verdicts, plain) for name, *_ in crossings.CROSSINGS}
    text, misses = crossings.record(results, ROWS, "")
    unreported = len(crossings.BENCHES) - 1
    assert misses == (1 + unreported) * len(crossings.CROSSINGS)
    assert "| ss_wcs_2v7_m40 | x_loop | ugf_mhz | budget: dvcc, X-loop unity-gain frequency | >= 45 MHz | 44.1 |" in text
    assert "| ff_wcs_3v6_125 | trim | (run) |  |  | no figure: the run failed (section 2.7) |" in text
    assert "At ff_wcs_3v6_125 the run of trim gave no figure: signoff sim reported no run." in text
    silent = crossings.entries("trim", [{"name": "q", "figure": "trim.q", "min": 0.85, "max": 1.15}], runs, verdicts)
    assert [(entry["status"], entry["value"]) for entry in silent] == [("missed", None)]
