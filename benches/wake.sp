* wake: the whole macro in low-pass mode, vin = vcm + 100 mV held throughout; running at the
* start, pd raised at 0.1 us and released at 2 us, each with a 2 ns edge.  The run starts from the
* running operating point, not from a power-down one: asleep, a few dozen nodes (the DVCC's tails,
* the buffer's and TA's cascode lines) are held only by junction leakage, too little at -40 C for
* ngspice's gmin path to find their DC, and on silicon they keep the charge the last active period
* left them.  Written to wake.raw for benches/wake_post.py, which prints
*   t_wake_us  release to the last time vout leaves final +/- 1% of (final - vcm)
*   kick_mv    peak |n1 - vcm| and |n2 - vcm| over the first 1.5 us after release
*   overshoot_mv  vout's excursion past its final value once rdy has first risen
*   final_mv   final vout - vcm
*   rdy_edges  rising edges of rdy through vdd/2 after release (one: ready only once biased)
*   t_vbn_us   release to the last time vbn is below 95% of its final value (its 1712 um2 of gate)
* and fails (no figure) unless rdy is low at the release and high at the end, and the final vout
* is within 30 mV of vcm + 100 mV: a macro that never wakes must not pass on a clamped, settled output.  At its
* trim code (code.inc, review D4); the bias proven running at the end (bias_guard.inc, D5).
.include ../build/netlist/leaves.spice
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include fixture.inc
.param vdd=3.3 code=6 m1=1 m2=0 m3=1 mo=0 pd0=1
.include supply.inc
vpd pds vss pwl(0 0 0.1u 0 0.102u {vdd*pd0} 2u {vdd*pd0} 2.002u 0)
vsig sig vss dc {vdd/2+0.1} ac 1
xm sig pds out cm vdd vss fixture sel1={m1} sel2={m2} sel3={m3} selo={mo} code={code}
xref ref_vbn ref_vbp ref_rdy ref_rdyb vss vdd vss bias
.include core_nets.inc
.include code.inc
.control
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
write wake.raw out cm xm.xdut.n1 xm.xdut.n2 xm.xdut.rdy xm.xdut.vbn vss
.endc
.end
