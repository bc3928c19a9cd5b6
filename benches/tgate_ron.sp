* tgate_ron: on-resistance of the transmission gates as the macro uses them (architecture section 3,
* design review R6), with the signal at vcm = vdd/2, enable driven high through 1 kohm, 10 uA
* drawn through the switch; largest of vcm - 150 mV, vcm and vcm + 150 mV.
*   ron_series_ohm  units = 72: the in2, in3 muxes in series with C1, C2, and the trim bank's MSB switch
*                   (cells/capbank.spice, units = 9 a unit; budget 100 ohm)
*   ron_mux_ohm     units = 8: the output mux, n1 or n2 to the buffer (budget 1 kohm)
*   ron_clamp_ohm   units = 7: the power-down clamps on n1, n2 (budget 1 kohm)
.include ../build/netlist/tgate.spice
.lib cornerMOShv.lib mos_tt
.param vdd=3.3 lvl=0
vdd vdd 0 {vdd}
ven ens 0 {vdd}
ren ens en 1k
va a 0 {vdd/2+lvl}
xs a bs en u1 vdd 0 tgate units=72
xm a bm en u2 vdd 0 tgate units=8
xc a bc en u3 vdd 0 tgate units=7
is bs 0 10u
im bm 0 10u
ic bc 0 10u
.control
let rs = vector(3)
let rm = vector(3)
let rc = vector(3)
let k = 0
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
