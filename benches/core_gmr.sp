* core_gmr: the core's TA transconductance times the filter resistor R (the filter's Q follows
* gm R), from one .ac at 1 kHz on the core alone (as drawn once extracted).
* R: the DVCC's X loop closed (xs joined to x, as at the level above) and y1 driven, so x follows
* y1 and R carries v(x) / R; zp copies that current 1:1 into vzp, which holds zp at vcm.
* gm: zp (the TA's inn) also carries 1 V of AC from vzp, and vto holds the TA's output at vcm,
* so i(vto) = gm.  zp's own output conductance (about 25 nS) and the TA's gate current are
* under 0.1% of 1/R and gm.
.include ../build/netlist/leaves.spice
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=3.3

.include supply.inc
* vcm: mid-supply behind 100 ohm, as the macro's pin sees it
vcms vcms vss {vdd/2}
rcm vcms vcm 100
vy1 y1 vcm dc 0 ac 1
vy2 y2 vcm dc 0
vxs xs x dc 0
vzp zp vcm dc 0 ac 1
vto to vcm dc 0
vzm zm vcm dc 0
* pd low through 1 kohm
vpd pds vss 0
rpd pds pd 1k
* rdy, rdyb: each into a clamp gate's worth of load
crdy rdy vss 10f
crdyb rdyb vss 10f

xdut y1 y2 vcm xs pd x zp zm to vbn rdy rdyb vdd vss core

* no nodeset: the bias's start-up injects whenever the core is off, so the operating point has no
* zero-current solution (a nodeset of vbp from the first bias held it off at ss, 2.7 V)

.control
set num_threads=1
op
* no figure unless the bias runs: vbn over 0.5 V (it is 0 V in the zero-current state)
let vbn_v = v(vbn) - v(vss)
if vbn_v lt 0.5
  echo "error: the bias is not running (vbn = $&vbn_v V)"
  quit 1
end
* and rdy high: the ready detector saw the bias current within about 20% of its value
let rdy_v = v(rdy) - v(vss)
if rdy_v lt (v(vdd) - v(vss)) / 2
  echo "error: rdy is low at the operating point (rdy = $&rdy_v V)"
  quit 1
end
ac lin 1 1k 1k
let r_ohm = mag(v(x) - v(vcm)) / mag(i(vzp))
let gm_s = mag(i(vto)) / mag(v(zp) - v(vcm))
let gmr = gm_s * r_ohm
let gm_us = gm_s * 1e6
let r_kohm = r_ohm / 1e3
echo "gm_us = $&gm_us"
echo "r_kohm = $&r_kohm"
echo "gmr = $&gmr"
quit 0
.endc
.end
