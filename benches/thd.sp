thd testbench
* ==========================================================================
* thd.sp -- low-pass distortion at 100 kHz, 200 mVpp
* ==========================================================================
.include ../build/netlist/leaves.spice
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include fixture.inc
.param vdd=3.3 code=6 m1=1 m2=0 m3=1 mo=0 pd0=0

* -- Circuit ---------------------------------------------------------------
.include supply.inc

* 100 kHz tone about vcm
vpd pds vss {vdd*pd0}
vsig sig vss dc {vdd/2} ac 1 sin({vdd/2} 0.1 100k)
xm sig pds out cm vdd vss fixture sel1={m1} sel2={m2} sel3={m3} selo={mo} code={code}
xref ref_vbn ref_vbp ref_rdy ref_rdyb vss vdd vss bias

* -- Analysis --------------------------------------------------------------
.include core_nets.inc
.include code.inc
.control

* low-pass at the trim code, bias checked over the last period
alterparam m1=1
alterparam m2=0
alterparam m3=1
alterparam mo=0
reset
save out cm vdd xref.rbl xm.xdut.$core_rbl
set biased = ( xm.xdut )
set guard_from = 60u
set guard_to = 70u
tran 5n 70u 0 5n
.endc
.include bias_guard.inc
.control

* last four periods for thd_post.py
write thd.raw out cm
.endc
.end
