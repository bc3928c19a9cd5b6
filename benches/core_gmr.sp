core_gmr testbench
* ==========================================================================
* core_gmr.sp -- gm R of the drawn core at 1 kHz
* ==========================================================================
.include ../build/netlist/leaves.spice
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=3.3

* -- Circuit ---------------------------------------------------------------
.include supply.inc

* vcm behind 100 ohm, as at the macro's pin
vcms vcms vss {vdd/2}
rcm vcms vcm 100

* X loop closed, y1 driven
* x follows y1, so R carries v(x) / R, and zp copies that current into vzp.
* vzp also drives 1 V into zp, the TA's inn, and vto reads the TA's gm.  zp's
* output conductance and the TA's gate current are under 0.1% of 1/R and gm.
vy1 y1 vcm dc 0 ac 1
vy2 y2 vcm dc 0
vxs xs x   dc 0
vzp zp vcm dc 0 ac 1
vto to vcm dc 0
vzm zm vcm dc 0

* pd low through 1 kohm
vpd pds vss 0
rpd pds pd 1k

* a clamp gate's load on rdy and rdyb
crdy rdy vss 10f
crdyb rdyb vss 10f

xdut y1 y2 vcm xs pd x zp zm to vbn rdy rdyb vdd vss core

* The start-up leaves no zero-current solution, so no nodeset is needed (one
* on vbp held the bias off at ss, 2.7 V).

* -- Analysis --------------------------------------------------------------
.control
set num_threads=1
op

* no figure unless the bias runs
let vbn_v = v(vbn) - v(vss)
if vbn_v lt 0.5
  echo "error: the bias is not running (vbn = $&vbn_v V)"
  quit 1
end
let rdy_v = v(rdy) - v(vss)
if rdy_v lt (v(vdd) - v(vss)) / 2
  echo "error: rdy is low at the operating point (rdy = $&rdy_v V)"
  quit 1
end

* gm and R at 1 kHz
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
