* startup: bias cell start-up on supply ramps, on pd release and after a collapse with vdd steady;
* I_U, ready delay and the level at which rdy rises, peak supply current on wake, power-down current.
* Every current is read from nets: I_U = (v(vdd) - v(rbl)) / R_B, R_B's upper end being vdd (no device probe,
* so the deck works on an extracted cell as well).
.include ../build/netlist/bias.spice
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=3.3

* Run control, changed between the four runs with alterparam:
*   tr     supply ramp time from 0
*   pdrun  1: pd held high (at the vdd level) until tpd, then released with a 2 ns edge; 0: pd = 0 throughout
*   tpd    pd release time (kept past tstop where unused)
*   toff   restart case: the reference is forced off from toff for 1 us (vbp to vdd), and from toff + 10 us
*          for 1 us (vbn to vss); kept past tstop where unused
.param tr=100u pdrun=0 tpd=200u toff=200u

* Cell under test x1, with the macro's loads.
vdd vdd 0 PWL(0 0 {tr} {vdd})
vpd pdsrc 0 PWL(0 0 {tr} {vdd*pdrun} {tpd} {vdd*pdrun} {tpd+2n} 0)
rpd pdsrc pd 1k
x1 vbn vbp rdy rdyb pd vdd 0 bias
* The macro's loads on vbn and vbp (its next stages), fed from supplies of their own with the same
* ramp, so that i(vdd) is the cell's current alone.  vbn: the DVCC's tails (two 52u/16u, 1664 um2
* of gate) and three NMOS units (its vcp and vcf sinks, the buffer's reference); vbp: four PMOS
* units (the DVCC's M9 and M31, the TA's tail halves M5 and M6) and the TA's quarter unit MB.
* i(vddn) is the vbn side's current into its loads, i(vddp) the vbp side's.
vddn vddn 0 PWL(0 0 {tr} {vdd})
vddp vddp 0 PWL(0 0 {tr} {vdd})
xlt vddn vbn 0 0 sg13_hv_nmos w=52u l=16u ng=1 m=2
xln vddn vbn 0 0 sg13_hv_nmos w=8u l=2u ng=1 m=3
xlp 0 vbp vddp vddp sg13_hv_pmos w=24u l=2u ng=1 m=4
xlq 0 vbp vddp vddp sg13_hv_pmos w=6u l=2u ng=1 m=1
* Macro routing of vbn, vbp (a few hundred um each).
cwn vbn 0 40f
cwp vbp 0 40f
* rdyb: enables of the four clamp switches, 16 tgate units (switch and inverter gates, about 4 fF a unit).
crdyb rdyb 0 60f
crdy rdy 0 10f
* Restart case: kit MOS switches, each driven by a pulse through 1 kohm with 2 ns edges.
* xsp (pmos) shorts vbp to vdd from toff for 1 us; xsn (nmos) shorts vbn to vss from toff + 10 us for 1 us.
vgp gpsrc 0 PWL(0 0 {tr} {vdd} {toff} {vdd} {toff+2n} 0 {toff+1u} 0 {toff+1u+2n} {vdd})
rgp gpsrc gp 1k
xsp vbp gp vdd vdd sg13_hv_pmos w=4u l=0.4u ng=1 m=1
vgn gnsrc 0 PWL(0 0 {toff+10u} 0 {toff+10u+2n} {vdd} {toff+11u} {vdd} {toff+11u+2n} 0)
rgn gnsrc gn 1k
xsn vbn gn 0 0 sg13_hv_nmos w=4u l=0.45u ng=1 m=1

* Reference xr: a copy surely in its started state. Its supply is up and pd = 0 from t = 0, and a
* bench current ikick (10 uA out of vbp into vbn, independent of the cell's own start-up) starts
* its core during the first 1 us; it is then removed. xr's state is read at the end of each run.
vddr vddr 0 {vdd}
xr vbnr vbpr rdyr rdybr 0 vddr 0 bias
ikick vbpr vbnr PWL(0 10u 1u 10u 1.1u 0)
vddlr vddlr 0 {vdd}
xltr vddlr vbnr 0 0 sg13_hv_nmos w=52u l=16u ng=1 m=2
xlnr vddlr vbnr 0 0 sg13_hv_nmos w=8u l=2u ng=1 m=3
xlpr 0 vbpr vddlr vddlr sg13_hv_pmos w=24u l=2u ng=1 m=4
xlqr 0 vbpr vddlr vddlr sg13_hv_pmos w=6u l=2u ng=1 m=1
cwnr vbnr 0 40f
cwpr vbpr 0 40f
crdybr rdybr 0 60f
crdyr rdyr 0 10f

.option method=gear reltol=1e-4
.save v(vdd) v(pd) v(rdy) v(rdyb) v(vbn) v(vbp) i(vdd) v(x1.rbl) i(vddn) i(vddp)
.save v(vddr) v(xr.rbl) i(vddr)

.control
set bad = 0
* A failed meas keeps its old value, so each measure starts from a sentinel and is checked.
* The voltage across R_B (vdd - rbl, R_B's upper end being vdd) is I_U R_B: ibias_ratio* = x1's over
* the reference copy xr's at the same time; the same R_B on both, so R_B drops out. iu_ua divides by
* six units at their tt value (3.975 kohm), a guide at other corners (gm_track prints I_U from a measured R).

* ---- run 1: vdd ramped from 0 in 100 us, pd = 0; read at 129 us ----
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

* ---- run 2: vdd ramped from 0 in 1 us, pd = 0; read at 19 us ----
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
* the ramp with pd low: rdy's rising edges through half the final supply, and no figure unless
* the bias current is within 15% of final at the last of them (not early on the ramp)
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

* ---- run 3: vdd ramped in 1 us with pd = 1, pd released at 10 us; read at 19 us ----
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
* rdy's rising edges through vdd/2 after 9 us (one for a detector that waits for the bias); the
* ready delay runs from pd's release to the last of them; there the bias current and the currents
* of vbn's and vbp's loads must each be within 15% of final, else no figure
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
* rdyb falling edge, 90% to 10% of vdd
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
* peak supply current of the cell on wake: pd release to 3 us after it
let ipk = 1e99
meas tran ipk min i(vdd) from=10u to=13u
if ipk > 1e98
  echo "ERROR: ipk_wake_ua measure failed"
  set bad = 1
else
  let ipk_wake_ua = -ipk * 1e6
  echo "ipk_wake_ua = $&ipk_wake_ua"
  * the same peak above the cell's settled current (the part the wake-up itself adds)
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
* reference state at the end of run 3: I_U (R_B at its tt value, a guide) and the cell's supply current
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
* power-down current of the cell, averaged over 5..9.5 us (vdd up, pd = 1)
let ipd = 1e99
meas tran ipd avg i(vdd) from=5u to=9.5u
if ipd > 1e98
  echo "ERROR: ipd_ua measure failed"
  set bad = 1
else
  let ipd_ua = -ipd * 1e6
  echo "ipd_ua = $&ipd_ua"
end

* ---- run 4: restart. vdd ramped in 1 us, pd = 0; vbp forced to vdd at 10..11 us, read at 19 us;
* vbn forced to vss at 20..21 us, read at 29 us ----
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
  * the current while forced off (near 0 shows the case really stopped the core)
  let ibias_ratio_off = i4off / r4
  echo "ibias_ratio_off = $&ibias_ratio_off"
  let ibias_ratio_restart = i4 / r4
  echo "ibias_ratio_restart = $&ibias_ratio_restart"
  let ibias_ratio_restart_vbn = i5 / r5
  echo "ibias_ratio_restart_vbn = $&ibias_ratio_restart_vbn"
end

if $bad = 1
  echo "ERROR: a measure failed"
  quit 1
end
quit 0
.endc
.end
