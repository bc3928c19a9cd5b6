wake testbench
* ==========================================================================
* wake.sp -- wake-up from power-down in low-pass
* ==========================================================================
.include ../build/netlist/leaves.spice
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include fixture.inc
.param vdd=3.3 code=6 m1=1 m2=0 m3=1 mo=0 pd0=1

* -- Circuit ---------------------------------------------------------------
.include supply.inc

* vin at vcm + 100 mV, pd raised at 0.1 us and released at 2 us
* The run starts from the running state, because asleep a few dozen nodes are
* held by junction leakage alone, too little at -40 C for gmin stepping to find
* their DC.  On silicon they keep the charge of the last active period.
vpd pds vss pwl(0 0 0.1u 0 0.102u {vdd*pd0} 2u {vdd*pd0} 2.002u 0)
vsig sig vss dc {vdd/2+0.1} ac 1
xm sig pds out cm vdd vss fixture sel1={m1} sel2={m2} sel3={m3} selo={mo} code={code}
xref ref_vbn ref_vbp ref_rdy ref_rdyb vss vdd vss bias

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
save out cm xm.xdut.n1 xm.xdut.n2 xm.xdut.rdy xm.xdut.vbn vdd vss xref.rbl xm.xdut.$core_rbl
set biased = ( xm.xdut )
set guard_from = 11u
set guard_to = 12u
tran 2n 12u 0 5n
.endc
.include bias_guard.inc
.control

* waveforms for wake_post.py
write wake.raw out cm xm.xdut.n1 xm.xdut.n2 xm.xdut.rdy xm.xdut.vbn vss
.endc
.end
