* noise: the whole macro in low-pass mode at its trim code (code.inc, review D4), output noise
* integrated over 10 kHz..10 MHz from .noise (an estimate: ngspice's devices are silent in
* transient), and each block's share of it (design review D1; benches/noise_post.py reads the
* integrated noise of every device from noise.raw).  Also the buffer's own noise: the same buffer
* cell as a follower on its own, its input at vcm through the output mux's class of switch,
* biased by its own bias cell xref (which also serves bias_guard.inc, review D5).
*   vn_uvrms      macro output noise, uVrms
*   vn_buf_uvrms  the lone buffer's output noise over the same band, uVrms
.include ../build/netlist/leaves.spice
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include fixture.inc
.param vdd=3.3 code=6 m1=1 m2=0 m3=1 mo=0 pd0=0
.include supply.inc
vpd pds vss {vdd*pd0}
vsig sig vss dc {vdd/2} ac 1
xm sig pds out cm vdd vss fixture sel1={m1} sel2={m2} sel3={m3} selo={mo} code={code}
* the buffer alone, on the reference bias cell
vbcm bcms vss dc {vdd/2} ac 1
rbcm bcms bcm 100
xbin bcm bin vdd u2 vdd vss tgate units=4
xref vbn2 vbp2 rdy2 rdyb2 vss vdd vss bias
xbuf bin bout bout vbn2 vss vdd vss buffer
cbl bout vss 5p
.include core_nets.inc
.include code.inc
.control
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
* a summary point count makes ngspice keep each device's integrated noise (noise.raw)
noise v(out) vsig dec 20 10k 10meg 1
let vn_uvrms = onoise_total * 1e6
print vn_uvrms
write noise.raw
noise v(bout) vbcm dec 20 10k 10meg
let vn_buf_uvrms = onoise_total * 1e6
print vn_buf_uvrms
.endc
.end
