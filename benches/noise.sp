noise testbench
* ==========================================================================
* noise.sp -- output noise in low-pass, 10 kHz to 10 MHz
* ==========================================================================
.include ../build/netlist/leaves.spice
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include fixture.inc
.param vdd=3.3 code=6 m1=1 m2=0 m3=1 mo=0 pd0=0

* -- Circuit ---------------------------------------------------------------
.include supply.inc

* macro
vpd pds vss {vdd*pd0}
vsig sig vss dc {vdd/2} ac 1
xm sig pds out cm vdd vss fixture sel1={m1} sel2={m2} sel3={m3} selo={mo} code={code}

* lone buffer, on the reference bias
* Its input sees vcm through a switch of the output mux's kind.  xref also
* serves bias_guard.inc.
vbcm bcms vss dc {vdd/2} ac 1
rbcm bcms bcm 100
xbin bcm bin vdd u2 vdd vss tgate units=4
xref vbn2 vbp2 rdy2 rdyb2 vss vdd vss bias
xbuf bin bout bout vbn2 vss vdd vss buffer
cbl bout vss 5p

* -- Analysis --------------------------------------------------------------
.include core_nets.inc
.include code.inc
.control

* low-pass at the trim code
alterparam m1=1
alterparam m2=0
alterparam m3=1
alterparam mo=0
reset
set biased = ( xm.xdut )
op
.endc
.include bias_guard.inc
.control

* macro noise
* .noise is an estimate, because ngspice's devices are silent in a transient.
* The summary point count keeps each device's integrated noise in noise.raw,
* from which noise_post.py takes each block's share (D1).
noise v(out) vsig dec 20 10k 10meg 1
let vn_uvrms = onoise_total * 1e6
print vn_uvrms
write noise.raw

* lone buffer noise
noise v(bout) vbcm dec 20 10k 10meg
let vn_buf_uvrms = onoise_total * 1e6
print vn_buf_uvrms
.endc
.end
