* gm_track: the TA's gm against 1/R, with the bias cell as the core wires them (block bench, schematic)
* Prints:
*   gmr       gm of the TA (.ac of its output current over its differential input, 1 kHz) times R, the
*             filter resistor (four rppd units at vcm), measured in the same run by its own .ac current
*   gm_ratio  gm of the TA's pair devices (mean of the two) over gm of the bias cell's reference MP1,
*             from the devices' operating points (schematic only: extraction renumbers devices)
*   gm_ratio_lo, gm_ratio_hi  each pair device's own ratio
*   ib_ua     I_U, the bias current, from nets: (v(vdd) - v(rbl)) / R_B, R_B = six units = 1.5 R
* The TA is wired as in cells/core.spice: inp = vcm (vdd/2 behind 100 ohm), inn = n2, here held at vcm
* for DC with the test signal on it; out held at vcm by a 0 V source (the DVCC's zm, as n1 does).
.include ../build/netlist/bias.spice
.include ../build/netlist/ta.spice
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=3.3
.include supply.inc
vpd pd vss 0
xb vbn vbp rdy rdyb pd vdd vss bias
* the bias's other users on the core: the DVCC's 13 NMOS units at vbn and 5 PMOS units at vbp, the buffer's
* NMOS unit at vbn, fed from their own supply (their gate loads and junctions; the current is not the cell's)
vddl vddl vss {vdd}
xln vddl vbn vss vss sg13_hv_nmos w=8u l=2u ng=1 m=14
xlp vss vbp vddl vddl sg13_hv_pmos w=24u l=2u ng=1 m=5
* vcm: mid-supply behind 100 ohm, as the fixture drives it
vcms vcms vss {vdd/2}
rcm vcms vcm 100
* TA: inp = vcm, inn = vcm + the test signal, out held at vcm
vin inn vcm dc 0 ac 1
vout out vcm dc 0
xta vcm inn out vbp vdd vss ta
* R: four filter units at vcm (body at vss, as in the core), its own .ac current from a separate vcm copy
vcmr vcmr vss {vdd/2}
vr ra vcmr dc 0 ac 1
xr1 ra r1 vss rppd w=1u l=15.1u b=0 m=1
xr2 r1 r2 vss rppd w=1u l=15.1u b=0 m=1
xr3 r2 r3 vss rppd w=1u l=15.1u b=0 m=1
xr4 r3 vcmr vss rppd w=1u l=15.1u b=0 m=1

.option method=gear reltol=1e-4
.save v(vdd) v(vss) v(xb.rbl) v(vbp) v(vbn) v(rdy) v(inn) v(vcm) i(vout) i(vr)
.save @n.xta.xm1.nsg13_hv_pmos[gm] @n.xta.xm2.nsg13_hv_pmos[gm] @n.xb.xmp1.nsg13_hv_pmos[gm]

.control
set bad = 0
* The start-up injects whenever the core is off, so the operating point has no zero-current solution;
* rdy must be high there (the detector saw the current within about 20% of its value).
op
let rdyv = v(rdy) - v(vss)
let vh = (v(vdd) - v(vss)) / 2
if rdyv < vh
  echo "ERROR: rdy is low at the operating point: the bias is not running"
  set bad = 1
end
let g1 = @n.xta.xm1.nsg13_hv_pmos[gm]
let g2 = @n.xta.xm2.nsg13_hv_pmos[gm]
let gref = @n.xb.xmp1.nsg13_hv_pmos[gm]
let gm_ratio = (g1 + g2) / (2 * gref)
let gm_ratio_lo = g1 / gref
let gm_ratio_hi = g2 / gref
let vrb = v(vdd) - v(xb.rbl)
* keep the operating-point figures as variables: the .ac makes a new plot
set gm_ratio = $&gm_ratio
set gm_ratio_lo = $&gm_ratio_lo
set gm_ratio_hi = $&gm_ratio_hi
set vrb = $&vrb
ac lin 1 1k 1k
* gm: the output current over the pair's differential input (v(inn) - v(inp)); R: 1 V over its current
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
