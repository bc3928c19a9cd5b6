offset testbench
* ==========================================================================
* offset.sp -- output offset of one mismatch sample
* ==========================================================================
.include ../build/netlist/leaves.spice
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include fixture.inc
.param vdd=3.3 code=6 m1=0 m2=1 m3=0 mo=1 pd0=0

* -- Circuit ---------------------------------------------------------------
.include supply.inc

* vin at vcm
vpd pds vss {vdd*pd0}
vsig sig vss dc {vdd/2} ac 1
xm sig pds out cm vdd vss fixture sel1={m1} sel2={m2} sel3={m3} selo={mo} code={code}
xref ref_vbn ref_vbp ref_rdy ref_rdyb vss vdd vss bias

* -- Analysis --------------------------------------------------------------
.include core_nets.inc
.include code.inc
.control

* band-pass, the mode the specification means (D2)
* zm's and zp's error currents show here, over gm.
reset
set biased = ( xm.xdut )
op
.endc
.include bias_guard.inc
.control
let vos_mv = (v(out) - v(cm)) * 1e3
print vos_mv

* low-pass beside it
alterparam m1=1
alterparam m2=0
alterparam m3=1
alterparam mo=0
reset
op
.endc
.include bias_guard.inc
.control
let vos_lp_mv = (v(out) - v(cm)) * 1e3
print vos_lp_mv
.endc
.end
