startup testbench
* ==========================================================================
* startup.sp -- bias start-up, ready and restart
* ==========================================================================
.include ../build/netlist/bias.spice
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=3.3

* run control, set by alterparam
*   tr     supply ramp time from 0
*   pdrun  1 holds pd high until tpd, then releases it in 2 ns
*   tpd    pd release time
*   toff   restart case, vbp forced to vdd from toff and vbn to vss from toff + 10 us
* Unused times are kept past the stop time.
.param tr=100u pdrun=0 tpd=200u toff=200u

* -- Circuit ---------------------------------------------------------------
* bias cell under test
vdd vdd 0 PWL(0 0 {tr} {vdd})
vpd pdsrc 0 PWL(0 0 {tr} {vdd*pdrun} {tpd} {vdd*pdrun} {tpd+2n} 0)
rpd pdsrc pd 1k
x1 vbn vbp rdy rdyb pd vdd 0 bias

* the macro's loads on vbn and vbp, on supplies of their own
* vbn carries the DVCC's two tails (1664 um2 of gate) and three NMOS units, vbp
* four PMOS units and the TA's quarter unit.  i(vddn) and i(vddp) are each
* side's current into its loads, and i(vdd) is the cell's alone.
vddn vddn 0 PWL(0 0 {tr} {vdd})
vddp vddp 0 PWL(0 0 {tr} {vdd})
xlt vddn vbn 0    0    sg13_hv_nmos w=52u l=16u ng=1 m=2
xln vddn vbn 0    0    sg13_hv_nmos w=8u  l=2u  ng=1 m=3
xlp 0    vbp vddp vddp sg13_hv_pmos w=24u l=2u  ng=1 m=4
xlq 0    vbp vddp vddp sg13_hv_pmos w=6u  l=2u  ng=1 m=1

* routing of vbn and vbp, and the clamps' 16 tgate units on rdyb
cwn   vbn  0 40f
cwp   vbp  0 40f
crdyb rdyb 0 60f
crdy  rdy  0 10f

* restart switches, pulsed through 1 kohm
vgp gpsrc 0 PWL(0 0 {tr} {vdd} {toff} {vdd} {toff+2n} 0 {toff+1u} 0 {toff+1u+2n} {vdd})
rgp gpsrc gp 1k
xsp vbp gp vdd vdd sg13_hv_pmos w=4u l=0.4u ng=1 m=1
vgn gnsrc 0 PWL(0 0 {toff+10u} 0 {toff+10u+2n} {vdd} {toff+11u} {vdd} {toff+11u+2n} 0)
rgn gnsrc gn 1k
xsn vbn gn 0 0 sg13_hv_nmos w=4u l=0.45u ng=1 m=1

* reference copy xr, surely started
* Its supply is up from t = 0 and ikick starts its core within the first 1 us,
* independent of the cell's own start-up.
vddr vddr 0 {vdd}
xr vbnr vbpr rdyr rdybr 0 vddr 0 bias
ikick vbpr vbnr PWL(0 10u 1u 10u 1.1u 0)
vddlr vddlr 0 {vdd}
xltr vddlr vbnr 0     0     sg13_hv_nmos w=52u l=16u ng=1 m=2
xlnr vddlr vbnr 0     0     sg13_hv_nmos w=8u  l=2u  ng=1 m=3
xlpr 0     vbpr vddlr vddlr sg13_hv_pmos w=24u l=2u  ng=1 m=4
xlqr 0     vbpr vddlr vddlr sg13_hv_pmos w=6u  l=2u  ng=1 m=1
cwnr   vbnr  0 40f
cwpr   vbpr  0 40f
crdybr rdybr 0 60f
crdyr  rdyr  0 10f

* -- Analysis --------------------------------------------------------------
.option method=gear reltol=1e-4
.save v(vdd) v(pd) v(rdy) v(rdyb) v(vbn) v(vbp) i(vdd) v(x1.rbl) i(vddn) i(vddp)
.save v(vddr) v(xr.rbl) i(vddr)

.control
set bad = 0

* Every current is read from nets, so the deck also runs on an extracted cell.
* ibias_ratio is x1's voltage across R_B over xr's, so R_B drops out.  A
* failed meas keeps its old value, so each starts from a sentinel.

* run 1, 100 us ramp, pd low
alterparam tr=100u
alterparam pdrun=0
alterparam tpd=200u
alterparam toff=200u
reset
tran 20n 130u
let vb1 = v(vdd) - v(x1.rbl)
let vbr = v(vddr) - v(xr.rbl)
let i1 = 1e99
let r1 = 1e99
meas tran i1 find vb1 at=129u
meas tran r1 find vbr at=129u
if (i1 > 1e98) | (r1 > 1e98) | (r1 < 1e-3)
  echo "ERROR: ibias_ratio measure failed"
  set bad = 1
else
  let ibias_ratio = i1 / r1
  echo "ibias_ratio = $&ibias_ratio"
end

* run 2, 1 us ramp, pd low
alterparam tr=1u
alterparam pdrun=0
alterparam tpd=200u
alterparam toff=200u
reset
tran 1n 20u
let vb1 = v(vdd) - v(x1.rbl)
let vbr = v(vddr) - v(xr.rbl)
let i2 = 1e99
let r2 = 1e99
meas tran i2 find vb1 at=19u
meas tran r2 find vbr at=19u
if (i2 > 1e98) | (r2 > 1e98) | (r2 < 1e-3)
  echo "ERROR: ibias_ratio_fast measure failed"
  set bad = 1
else
  let ibias_ratio_fast = i2 / r2
  echo "ibias_ratio_fast = $&ibias_ratio_fast"
end

* rdy edges on the ramp
* No figure unless the bias is within 15% of final at the last edge.
let vh2 = v(vdd)[length(v(vdd)) - 1] / 2
let hi = v(rdy) gt vh2
let n = length(hi)
let rise = (hi[1,n-1] - hi[0,n-2]) gt 0.5
let rdy_edges_ramp = mean(rise) * (n - 1)
echo "rdy_edges_ramp = $&rdy_edges_ramp"
if rdy_edges_ramp < 0.5
  echo "ERROR: rdy never rose on the 1 us ramp"
  set bad = 1
else
  let trmp = vecmax(rise * time[1,n-1])
  let vramp = 1e99
  meas tran vramp find vb1 at=$&trmp
  if (vramp > 1e98) | (i2 > 1e98)
    echo "ERROR: rdy_at_ratio_ramp measure failed"
    set bad = 1
  else
    let rdy_at_ratio_ramp = vramp / i2
    echo "rdy_at_ratio_ramp = $&rdy_at_ratio_ramp"
    if abs(rdy_at_ratio_ramp - 1) > 0.15
      echo "ERROR: on the ramp rdy rose with the bias at $&rdy_at_ratio_ramp of its final current"
      set bad = 1
    end
  end
end

* run 3, 1 us ramp, pd released at 10 us
alterparam tr=1u
alterparam pdrun=1
alterparam tpd=10u
alterparam toff=200u
reset
tran 1n 20u
let vb1 = v(vdd) - v(x1.rbl)
let vbr = v(vddr) - v(xr.rbl)
let vh = v(vdd)[length(v(vdd)) - 1] / 2
let i3 = 1e99
let r3 = 1e99
meas tran i3 find vb1 at=19u
meas tran r3 find vbr at=19u
if (i3 > 1e98) | (r3 > 1e98) | (r3 < 1e-3)
  echo "ERROR: ibias_ratio_pd measure failed"
  set bad = 1
else
  let ibias_ratio_pd = i3 / r3
  echo "ibias_ratio_pd = $&ibias_ratio_pd"
end

* rdy edges after the release, and the ready delay to the last
* No figure unless the bias and both sides' loads are then within 15% of final.
let hi = v(rdy) gt vh
let n = length(hi)
let rise = (hi[1,n-1] - hi[0,n-2]) gt 0.5
let tnext = time[1,n-1]
let edge = rise * (tnext gt 9u)
let rdy_edges = mean(edge) * (n - 1)
echo "rdy_edges = $&rdy_edges"
let trdya = 1e99
if rdy_edges > 0.5
  let trdya = vecmax(edge * tnext)
end
let tpdf = 1e99
meas tran tpdf when v(pd)=$&vh td=9u fall=1
if (trdya > 1e98) | (tpdf > 1e98)
  echo "ERROR: t_rdy_us measure failed: rdy never rose after the release"
  set bad = 1
else
  let vrdy = 1e99
  let inrdy = 1e99
  let inend = 1e99
  let iprdy = 1e99
  let ipend = 1e99
  meas tran vrdy find vb1 at=$&trdya
  meas tran inrdy find i(vddn) at=$&trdya
  meas tran inend find i(vddn) at=19u
  meas tran iprdy find i(vddp) at=$&trdya
  meas tran ipend find i(vddp) at=19u
  if (vrdy > 1e98) | (inrdy > 1e98) | (inend > 1e98) | (iprdy > 1e98) | (ipend > 1e98)
    echo "ERROR: rdy_at_ratio measure failed"
    set bad = 1
  else
    let rdy_at_ratio = vrdy / i3
    let rdy_at_ratio_vbn = inrdy / inend
    let rdy_at_ratio_vbp = iprdy / ipend
    echo "rdy_at_ratio = $&rdy_at_ratio"
    echo "rdy_at_ratio_vbn = $&rdy_at_ratio_vbn"
    echo "rdy_at_ratio_vbp = $&rdy_at_ratio_vbp"
    if (abs(rdy_at_ratio - 1) > 0.15) | (abs(rdy_at_ratio_vbn - 1) > 0.15) | (abs(rdy_at_ratio_vbp - 1) > 0.15)
      echo "ERROR: at rdy's rise the bias carries $&rdy_at_ratio, vbn's loads $&rdy_at_ratio_vbn, vbp's $&rdy_at_ratio_vbp of their final currents: no t_rdy_us"
      set bad = 1
    else
      let t_rdy_us = (trdya - tpdf) * 1e6
      echo "t_rdy_us = $&t_rdy_us"
    end
  end
end

* rdyb fall time, 90% to 10%
let vhi = 1.8 * vh
let vlo = 0.2 * vh
let tf = 1e99
meas tran tf trig v(rdyb) val=$&vhi td=9u fall=1 targ v(rdyb) val=$&vlo td=9u fall=1
if tf > 1e98
  echo "ERROR: rdyb_fall_ns measure failed"
  set bad = 1
else
  let rdyb_fall_ns = tf * 1e9
  echo "rdyb_fall_ns = $&rdyb_fall_ns"
end

* peak supply current on wake
let ipk = 1e99
meas tran ipk min i(vdd) from=10u to=13u
if ipk > 1e98
  echo "ERROR: ipk_wake_ua measure failed"
  set bad = 1
else
  let ipk_wake_ua = -ipk * 1e6
  echo "ipk_wake_ua = $&ipk_wake_ua"
  * and above the settled current
  let idd1 = 1e99
  meas tran idd1 avg i(vdd) from=15u to=19u
  if idd1 > 1e98
    echo "ERROR: ipk_over_ua measure failed"
    set bad = 1
  else
    let ipk_over_ua = (idd1 - ipk) * 1e6
    echo "ipk_over_ua = $&ipk_over_ua"
  end
end

* reference state, I_U with R_B at its tt value as a guide
let iddr = 1e99
meas tran iddr avg i(vddr) from=15u to=19u
if iddr > 1e98
  echo "ERROR: reference-state measure failed"
  set bad = 1
else
  let iu_ua = r3 / (6 * 3.975e3) * 1e6
  echo "iu_ua = $&iu_ua"
  let idd_ua = -iddr * 1e6
  echo "idd_ua = $&idd_ua"
end

* power-down current over 5..9.5 us
let ipd = 1e99
meas tran ipd avg i(vdd) from=5u to=9.5u
if ipd > 1e98
  echo "ERROR: ipd_ua measure failed"
  set bad = 1
else
  let ipd_ua = -ipd * 1e6
  echo "ipd_ua = $&ipd_ua"
end

* run 4, restart with vdd steady
* vbp is forced to vdd at 10..11 us and vbn to vss at 20..21 us.
alterparam tr=1u
alterparam pdrun=0
alterparam tpd=200u
alterparam toff=10u
reset
tran 1n 30u
let vb1 = v(vdd) - v(x1.rbl)
let vbr = v(vddr) - v(xr.rbl)
let i4 = 1e99
let r4 = 1e99
let i5 = 1e99
let r5 = 1e99
let i4off = 1e99
meas tran i4 find vb1 at=19u
meas tran r4 find vbr at=19u
meas tran i5 find vb1 at=29u
meas tran r5 find vbr at=29u
meas tran i4off find vb1 at=10.9u
if (i4 > 1e98) | (r4 > 1e98) | (r4 < 1e-3) | (i5 > 1e98) | (r5 > 1e98) | (r5 < 1e-3) | (i4off > 1e98)
  echo "ERROR: ibias_ratio_restart measure failed"
  set bad = 1
else
  * near 0 while forced off, so the core did stop
  let ibias_ratio_off = i4off / r4
  echo "ibias_ratio_off = $&ibias_ratio_off"
  let ibias_ratio_restart = i4 / r4
  echo "ibias_ratio_restart = $&ibias_ratio_restart"
  let ibias_ratio_restart_vbn = i5 / r5
  echo "ibias_ratio_restart_vbn = $&ibias_ratio_restart_vbn"
end

* verdict
if $bad = 1
  echo "ERROR: a measure failed"
  quit 1
end
quit 0
.endc
.end
