* offset: untrimmed output offset of one mismatch sample (sign-off draws the samples with fixed
* seeds), vin = vcm, at the sample's trim code (code.inc, review D4), from the operating point with
* the bias proven running (bias_guard.inc, review D5).
*   vos_mv     band-pass output, v(vout) - v(vcm): the specification's mode where a row states
*              none (design review D2); here zm's and zp's error currents show, over gm
*   vos_lp_mv  low-pass output, beside it: the DVCC's input offsets and zp's error over R
.include ../build/netlist/leaves.spice
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include fixture.inc
.param vdd=3.3 code=6 m1=0 m2=1 m3=0 mo=1 pd0=0
.include supply.inc
vpd pds vss {vdd*pd0}
vsig sig vss dc {vdd/2} ac 1
xm sig pds out cm vdd vss fixture sel1={m1} sel2={m2} sel3={m3} selo={mo} code={code}
xref ref_vbn ref_vbp ref_rdy ref_rdyb vss vdd vss bias
.include core_nets.inc
.include code.inc
.control
reset
set biased = ( xm.xdut )
op
.endc
.include bias_guard.inc
.control
let vos_mv = (v(out) - v(cm)) * 1e3
print vos_mv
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
