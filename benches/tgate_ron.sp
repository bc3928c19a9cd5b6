tgate_ron testbench
* ==========================================================================
* tgate_ron.sp -- on-resistance of the macro's switches
* ==========================================================================
.include ../build/netlist/tgate.spice
.lib cornerMOShv.lib mos_tt
.param vdd=3.3 lvl=0

* -- Circuit ---------------------------------------------------------------
vdd vdd 0 {vdd}

* enable high through 1 kohm, signal at vcm + lvl
ven ens 0  {vdd}
ren ens en 1k
va  a   0  {vdd/2+lvl}

* switches as the macro sizes them, 10 uA each (R6)
*   xs  in2, in3 muxes and the trim MSB, in series with C1 and C2
*   xm  output mux
*   xc  clamps on n1, n2
xs a bs en u1 vdd 0 tgate units=72
xm a bm en u2 vdd 0 tgate units=8
xc a bc en u3 vdd 0 tgate units=7
is bs 0 10u
im bm 0 10u
ic bc 0 10u

* -- Analysis --------------------------------------------------------------
.control
let rs = vector(3)
let rm = vector(3)
let rc = vector(3)
let k = 0

* largest over vcm and vcm +/- 150 mV
foreach l -0.15 0 0.15
  alterparam lvl=$l
  reset
  op
  let rs[k] = (v(a) - v(bs)) / 10e-6
  let rm[k] = (v(a) - v(bm)) / 10e-6
  let rc[k] = (v(a) - v(bc)) / 10e-6
  let k = k + 1
end
let ron_series_ohm = vecmax(rs)
let ron_mux_ohm = vecmax(rm)
let ron_clamp_ohm = vecmax(rc)
print ron_series_ohm ron_mux_ohm ron_clamp_ohm
.endc
.end
