# ==========================================================================
# test_trim.py -- trim choice and the search's own-run checks (D7)
# ==========================================================================
import os
import shutil
import subprocess
from pathlib import Path

import pytest

from biquad.trim import TrimRunError, choose_code, next_code, ngspice_errors, search_fits, write_code
from biquad import read_raw

CASES = Path(__file__).parent / "cases"


def run_search(folder, stale_code=-1):
    """tests/cases/trim_search.sp in folder, with the run of stale_code left without its analysis."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH: the trim-search tests can't run")
    text = (CASES / "trim_search.sp").read_text().replace("set stale_code = -1", f"set stale_code = {stale_code}")
    (folder / "trim_search.sp").write_text(text)
    env = dict(os.environ, SPICE_USERINIT_DIR=str(folder))  # plain elements, no kit start-up file
    done = subprocess.run(["ngspice", "-b", "trim_search.sp"], cwd=folder, capture_output=True, text=True, env=env, timeout=120)
    if done.returncode != 0:
        pytest.fail(f"ngspice failed on trim_search.sp:\n{done.stdout[-2000:]}\n{done.stderr[-2000:]}")
    return done


def test_search_chooses_the_code_nearest_1mhz(tmp_path):
    run_search(tmp_path)
    fits = search_fits(tmp_path)
    assert sorted(fits) == list(range(16))
    assert choose_code(fits) == 5
    assert fits[5].f0 == pytest.approx(1.0e6, rel=0.005)


def test_a_stale_raw_file_fails(tmp_path):
    """The run of code 4 did no analysis: ngspice wrote code 3's response under code 4's name."""
    done = run_search(tmp_path, stale_code=4)
    assert "Doing analysis" in done.stdout or "No. of Data Rows" in done.stdout
    with pytest.raises(TrimRunError, match="same response"):
        search_fits(tmp_path)


def test_a_duplicated_raw_file_fails(tmp_path):
    run_search(tmp_path)
    shutil.copy(tmp_path / "code_7.raw", tmp_path / "code_8.raw")
    with pytest.raises(TrimRunError, match="carries code"):
        search_fits(tmp_path)


def test_a_missing_raw_file_fails(tmp_path):
    run_search(tmp_path)
    (tmp_path / "code_15.raw").unlink()
    with pytest.raises(TrimRunError, match="missing"):
        search_fits(tmp_path, codes=range(16))
    with pytest.raises(TrimRunError, match="order asks"):  # codes 0..14 without 15 are out of order
        next_code(search_fits(tmp_path))


def test_an_error_on_stderr_alone_is_found():
    stdout, _, stderr = (CASES / "trim_stderr.log").read_text().partition("--- stderr ---\n")
    assert ngspice_errors(stdout, "") == []
    found = ngspice_errors(stdout, stderr)
    assert len(found) == 1 and found[0].startswith("stderr: Error: no convergence")


def test_warnings_are_not_errors():
    assert ngspice_errors("Warning: singular matrix:  check node x\n", "Warning: gmin stepping failed\n") == []


def test_code_file_reads_back(tmp_path):
    write_code(tmp_path / "code.raw", 11)
    (plot,) = read_raw(tmp_path / "code.raw")
    assert plot["trim_code"].tolist() == [11.0]


def fake_fits(f0_of):
    from biquad import BandPassFit
    return {k: BandPassFit(f0=f0_of(k), q=1.0, peak_gain=1.0, residual=0.0) for k in range(16)}


def run_bisection(f0_of):
    """Run next_code to the end on a made-up f0(code); return the codes run and the choice."""
    every, run = fake_fits(f0_of), {}
    while (k := next_code(run)) is not None:
        assert k not in run
        run[k] = every[k]
    return sorted(run), choose_code(run)


@pytest.mark.parametrize("centre", [0.3, 4.6, 7.0, 7.5, 11.2, 14.7])
def test_bisection_chooses_as_the_full_search(centre):
    f0_of = lambda k: 1.0e6 * (1 - 0.03 * (k - centre))  # noqa: E731  falls with the code
    codes, chosen = run_bisection(f0_of)
    assert chosen == choose_code(fake_fits(f0_of))
    assert len(codes) <= 6 and {0, 15} <= set(codes)


@pytest.mark.parametrize("centre", [0.3, 4.6, 7.0, 7.5, 11.2, 14.7])
def test_search_takes_four_runs_on_the_bank_law(centre):
    """f0 = f(0) / (1 + a k): equal capacitance steps, as the bank makes them (3% of C_min a unit)."""
    f0_of = lambda k: 1.0e6 * (1 + 0.03 * centre) / (1 + 0.03 * k)  # noqa: E731
    codes, chosen = run_bisection(f0_of)
    assert chosen == choose_code(fake_fits(f0_of))
    assert len(codes) <= 4 and {0, 15} <= set(codes)


@pytest.mark.parametrize("f0_of,expected", [(lambda k: 0.9e6 - 1e4 * k, 0), (lambda k: 1.3e6 - 1e4 * k, 15)])
def test_bisection_stops_at_an_end_out_of_reach(f0_of, expected):
    codes, chosen = run_bisection(f0_of)
    assert codes == [0, 15] and chosen == expected


def test_bisection_refuses_a_code_out_of_order():
    fits = fake_fits(lambda k: 1.2e6 - 2.5e4 * k)
    with pytest.raises(TrimRunError, match="order asks"):
        next_code({k: fits[k] for k in (0, 15, 7, 3)})


def test_bisection_refuses_an_f0_that_rises_with_the_code():
    fits = fake_fits(lambda k: 1.2e6 - 2.5e4 * k)
    fits[15] = fits[0].__class__(f0=1.5e6, q=1.0, peak_gain=1.0, residual=0.0)
    with pytest.raises(TrimRunError):
        run = {}
        while (k := next_code(run)) is not None:
            run[k] = fits[k]
