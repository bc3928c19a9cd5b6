gm_track testbench
* ==========================================================================
* gm_track.sp -- TA gm against 1/R with the bias cell
* ==========================================================================
.include ../build/netlist/bias.spice
.include ../build/netlist/ta.spice
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=3.3

* -- Circuit ---------------------------------------------------------------
.include supply.inc
vpd pd vss 0
xb vbn vbp rdy rdyb pd vdd vss bias

* the bias's other loads on its own supply
* The DVCC's 13 NMOS units at vbn and 5 PMOS units at vbp, and the buffer's
* NMOS unit, load the bias lines without drawing the cell's current.
vddl vddl vss {vdd}
xln vddl vbn vss  vss  sg13_hv_nmos w=8u  l=2u ng=1 m=14
xlp vss  vbp vddl vddl sg13_hv_pmos w=24u l=2u ng=1 m=5

* vcm behind 100 ohm, as the fixture drives it
vcms vcms vss {vdd/2}
rcm vcms vcm 100

* TA as in the core, test signal on inn, out held at vcm
vin inn vcm dc 0 ac 1
vout out vcm dc 0
xta vcm inn out vbp vdd vss ta

* R, four units on a vcm copy of its own for its .ac current
vcmr vcmr vss {vdd/2}
vr ra vcmr dc 0 ac 1
xr1 ra r1   vss rppd w=1u l=15.1u b=0 m=1
xr2 r1 r2   vss rppd w=1u l=15.1u b=0 m=1
xr3 r2 r3   vss rppd w=1u l=15.1u b=0 m=1
xr4 r3 vcmr vss rppd w=1u l=15.1u b=0 m=1

* -- Analysis --------------------------------------------------------------
.option method=gear reltol=1e-4
.save v(vdd) v(vss) v(xb.rbl) v(vbp) v(vbn) v(rdy) v(inn) v(vcm) i(vout) i(vr)
.save @n.xta.xm1.nsg13_hv_pmos[gm] @n.xta.xm2.nsg13_hv_pmos[gm] @n.xb.xmp1.nsg13_hv_pmos[gm]

.control
set bad = 0

* operating point, rdy high
op
let rdyv = v(rdy) - v(vss)
let vh = (v(vdd) - v(vss)) / 2
if rdyv < vh
  echo "ERROR: rdy is low at the operating point: the bias is not running"
  set bad = 1
end

* pair over MP1, on the schematic only, since extraction renumbers devices
let g1 = @n.xta.xm1.nsg13_hv_pmos[gm]
let g2 = @n.xta.xm2.nsg13_hv_pmos[gm]
let gref = @n.xb.xmp1.nsg13_hv_pmos[gm]
let gm_ratio = (g1 + g2) / (2 * gref)
let gm_ratio_lo = g1 / gref
let gm_ratio_hi = g2 / gref
let vrb = v(vdd) - v(xb.rbl)

* operating-point figures kept as variables, since the .ac makes a new plot
set gm_ratio = $&gm_ratio
set gm_ratio_lo = $&gm_ratio_lo
set gm_ratio_hi = $&gm_ratio_hi
set vrb = $&vrb

* gm R at 1 kHz, and I_U with R_B = 1.5 R
ac lin 1 1k 1k
let gmta = mag(i(vout)) / mag(v(inn) - v(vcm))
let rr = 1 / mag(i(vr))
let gmr = gmta * rr
let ib_ua = $vrb / (1.5 * rr) * 1e6
let r_kohm = rr / 1e3
if (gmr < 0.1) | (gmr > 10)
  echo "ERROR: gm R out of any sensible range"
  set bad = 1
end
echo "gmr = $&gmr"
echo "gm_ratio = $gm_ratio"
echo "gm_ratio_lo = $gm_ratio_lo"
echo "gm_ratio_hi = $gm_ratio_hi"
echo "ib_ua = $&ib_ua"
echo "r_kohm = $&r_kohm"
if $bad = 1
  echo "ERROR: a measure failed"
  quit 1
end
quit 0
.endc
.end
