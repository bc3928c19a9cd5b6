sample testbench
* ==========================================================================
* sample.sp -- ADC sampling load switched onto vout
* ==========================================================================
.include ../build/netlist/leaves.spice
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include fixture.inc
.param vdd=3.3 code=6 m1=1 m2=0 m3=1 mo=0 pd0=1
.param ttrack=300n
.param tedge=2n

* -- Circuit ---------------------------------------------------------------
.include supply.inc

* low-pass, vin at vcm + 100 mV, no fixed load
* The run starts from the running state, as in wake.sp, with pd raised at
* 0.1 us and released at 1 us.
vpd pds vss pwl(0 0 0.1u 0 0.102u {vdd*pd0} 1u {vdd*pd0} 1.002u 0)
vsig sig vss dc {vdd/2+0.1} ac 1
xm sig pds out cm vdd vss fixture sel1={m1} sel2={m2} sel3={m3} selo={mo} code={code} cl=1f
xref ref_vbn ref_vbp ref_rdy ref_rdyb vss vdd vss bias

* sampling switch into cs (D6)
* A kit tgate as an ADC's would be, about 95 ohm at tt and 200 ohm at ss, 2.7 V.
* Four cycles of 1 us from t0 = 8 us, each a 100 ns reset to vss or vdd and a
* track of ttrack from 110 ns.  The sample is taken where the off edge starts.
xswn out phi  cs vss sg13_hv_nmos w=30u l=0.45u ng=6  m=1
xswp out phib cs vdd sg13_hv_pmos w=60u l=0.4u  ng=12 m=1
cs cs vss 5p
.param t0=8u
.param ton=110n
vphi phis vss pulse(0 {vdd} {t0+ton} {tedge} {tedge} {ttrack-tedge} 1u 4)
vphib phibs vss pulse({vdd} 0 {t0+ton} {tedge} {tedge} {ttrack-tedge} 1u 4)
rphi phis phi 100
rphib phibs phib 100
* reset to vss before cycles 0 and 2, to vdd before 1 and 3
xrn cs rn vss vss sg13_hv_nmos w=20u l=0.45u ng=4 m=1
xrp cs rp vdd vdd sg13_hv_pmos w=40u l=0.4u ng=8 m=1
vrn rns vss pulse(0 {vdd} {t0} {tedge} {tedge} {100n-tedge} 2u 2)
vrp rps vss pulse({vdd} 0 {t0+1u} {tedge} {tedge} {100n-tedge} 2u 2)
rrn rns rn 100
rrp rps rp 100

.csparam ttrack={ttrack}
.csparam t0={t0}
.csparam ton={ton}

* -- Analysis --------------------------------------------------------------
.include core_nets.inc
.include code.inc
.control

* low-pass at the trim code
alterparam m1=1
alterparam m2=0
alterparam m3=1
alterparam mo=0
alterparam pd0=1
reset
save out cs vdd vss cm xm.xdut.n1 xref.rbl xm.xdut.$core_rbl
set biased = ( xm.xdut )
set guard_from = 11u
set guard_to = 12u
tran 0.5n 12u 0 0.5n
.endc
.include bias_guard.inc
.control

* settled vout over 7.5..8 us
* A macro whose bias never started keeps vout on its clamp at vcm, which would
* charge cs too, so vout must have settled at vcm + 100 mV.
let lsb = (v(vdd) - v(vss))[0]/4096
meas tran vset avg v(out) from=7.5u to=8u
meas tran n1set avg v(xm.xdut.n1) from=7.5u to=8u
meas tran vend find v(out) at=11.95u
meas tran cmset avg v(cm) from=7.5u to=8u
if abs(vset - cmset - 0.1) > 0.03
  echo "sample error: vout settled $&vset V, not vcm + 100 mV: the macro did not wake"
  quit 1
end

* samples against the settled vout, in LSB of 12 bits
let ta = t0 + ton + ttrack
let tb = ta + 1e-6
let tc = ta + 2e-6
let td = ta + 3e-6
meas tran e0 find v(cs) at=$&ta
meas tran e1 find v(cs) at=$&tb
meas tran e2 find v(cs) at=$&tc
meas tran e3 find v(cs) at=$&td
let err0 = (e0 - vset)/lsb
let err1 = (e1 - vset)/lsb
let err2 = (e2 - vset)/lsb
let err3 = (e3 - vset)/lsb
let err_lsb = err0
if abs(err1) > abs(err_lsb)
  let err_lsb = err1
end
if abs(err2) > abs(err_lsb)
  let err_lsb = err2
end
if abs(err3) > abs(err_lsb)
  let err_lsb = err3
end
let err_vss_lsb = err2
let err_vdd_lsb = err3

* vout at the last hold against the settled one, a check of the filter alone
let drift_lsb = (vend - vset)/lsb

* kick on n1 over the track phases
let tm = time
let w = tm lt 0
let k = 0
while k < 4
  let w = w + (tm gt (t0 + k*1e-6 + ton)) * (tm lt (t0 + k*1e-6 + ton + ttrack))
  let k = k + 1
end
let kick_mv = 1e3*vecmax(abs(v(xm.xdut.n1) - n1set)*w)
let t_track_ns = ttrack*1e9
echo "err_lsb = $&err_lsb"
echo "err_vss_lsb = $&err_vss_lsb"
echo "err_vdd_lsb = $&err_vdd_lsb"
echo "kick_mv = $&kick_mv"
echo "t_track_ns = $&t_track_ns"
echo "drift_lsb = $&drift_lsb"
write sample.raw out cs xm.xdut.n1
.endc
.end
