# ==========================================================================
# trim.py -- trim bench, code search then f0 and Q
# ==========================================================================
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from biquad import fit_bandpass, read_raw  # noqa: E402
from biquad.trim import choose_code, next_code, ngspice_errors, search_fits  # noqa: E402


def deck(header, netlist, temp, vdd):
    """The search of code.inc at 27 C and 3.3 V, then the chosen code at the corner's temperature
    and supply, and at 27 C with 2.7 and 3.6 V for the supply term (D3)."""
    search = (ROOT / "benches" / "code.inc").read_text().replace("$ROOT", str(ROOT))
    checked = []
    for name, setting in (("corner", "reset"), ("supply_lo", "alterparam vdd=2.7\nreset\nset temp=27"),
                          ("supply_hi", "alterparam vdd=3.6\nreset\nset temp=27")):
        checked.append(f"""{setting}
set plot_before = $curplot
ac dec 60 100k 10meg
strcmp plot_same $curplot $plot_before
if $plot_same = 0
  echo "error: the {name} run ran no new analysis"
  quit 1
end
let rdyb_op = @n.xm.xdut.xk1.xm4.nsg13_hv_nmos[vgs]
let vdd_op = @vdd[dc]
if rdyb_op gt vdd_op / 2
  echo "error: the bias did not report ready in the {name} run (review D5)"
  quit 1
end
write {name}.raw v(out) v(xm.vin)""")
    return f"""* trim: search of the band-pass code, then f0 and Q at the corner (benches/trim.py)
.include "{header}"
.include "{netlist}"
.include "{ROOT}/benches/fixture.inc"
.param vdd={vdd:g} code=6 m1=0 m2=1 m3=0 mo=1 pd0=0
.include "{ROOT}/benches/supply.inc"
vpd pds vss {{vdd*pd0}}
vsig sig vss dc {{vdd/2}} ac 1
xm sig pds out cm vdd vss fixture sel1={{m1}} sel2={{m2}} sel3={{m3}} selo={{mo}} code={{code}}
{search}
.control
save out xm.vin
{chr(10).join(checked)}
.endc
.end
"""


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    temp, vdd = float(os.environ["SIGNOFF_TEMP"]), float(os.environ["SIGNOFF_VDD"])
    (folder / "trim.sp").write_text(deck(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], temp, vdd))
    for stale in [*folder.glob("code*.raw"), *folder.glob("corner.raw"), *folder.glob("supply_*.raw")]:
        stale.unlink()

    # one ngspice run, so the mismatch sample holds across alterparam and reset
    done = subprocess.run(["ngspice", "-b", "trim.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "trim.log").write_text(done.stdout + done.stderr)

    # no figure on an error on either stream, a run at the wrong temperature, or a raw file
    # that is missing, cut short or not an analysis of its own (D7)
    if done.returncode != 0 or (errors := ngspice_errors(done.stdout, done.stderr)):
        sys.exit(f"trim: ngspice failed (exit {done.returncode}): {'; '.join(ngspice_errors(done.stdout, done.stderr)[:2])}; see {folder / 'trim.log'}")
    ran = [float(x) for x in re.findall(r"Doing analysis at TEMP = (\S+)", done.stdout)]
    searched = len(list(folder.glob("code_*.raw")))
    if ran != [27.0] * searched + [temp, 27.0, 27.0]:
        sys.exit(f"trim: the runs were not at 27 C (search), {temp:g} C, then 27 C (ngspice reported {ran}); see {folder / 'trim.log'}")
    search = search_fits(folder)
    if next_code(search) is not None:
        sys.exit(f"trim: the search stopped before it bracketed 1.00 MHz (codes run: {sorted(search)})")
    code = choose_code(search)
    printed = re.findall(r"(?m)^code = (\S+)", done.stdout)
    if [float(x) for x in printed] != [code]:
        sys.exit(f"trim: the deck ran at code {printed}, the search chooses {code}")

    # f0 and Q from a complex fit, never from -3 dB points
    fits = {}
    for name in ("corner", "supply_lo", "supply_hi"):
        (plot,) = read_raw(folder / f"{name}.raw")
        fits[name] = fit_bandpass(plot["frequency"].real, plot["v(out)"] / plot["v(xm.vin)"])
    print(f"code = {code}")
    print(f"f0_mhz = {fits['corner'].f0 / 1e6:.5f}")
    print(f"q = {fits['corner'].q:.4f}")
    print(f"trim_f0_mhz = {search[code].f0 / 1e6:.5f}")
    print(f"f0_code0_mhz = {search[0].f0 / 1e6:.5f}")
    print(f"f0_code15_mhz = {search[15].f0 / 1e6:.5f}")
    print(f"supply_pct = {100 * (fits['supply_hi'].f0 / fits['supply_lo'].f0 - 1):.3f}")


if __name__ == "__main__":
    main()
