* modes: the whole macro at its trim code, .ac in the four modes (architecture section 5)
* Counts the modes whose response has its shape through the buffer (modes_ok, 0..4):
*   low-pass  0 +/- 1 dB at 10 kHz, <= -30 dB at 10 MHz
*   band-pass peak 0 +/- 2 dB between 0.75 and 1.3 MHz, <= -15 dB a decade either side of the peak
*   high-pass <= -30 dB at 10 kHz, 0 +/- 2 dB at 5 MHz
*   notch     0 +/- 1 dB at 10 kHz, <= -20 dB at the band-pass peak frequency
* Gain is v(vout) over v(vin) at the macro's pins.  One fixture for each mode, each at the code the
* trim picks on this corner and sample (code.inc, on the band-pass fixture xm; review D4), and
* each with its bias proven running (bias_guard.inc; review D5).
* Also the operating point (design review R1): node_dev_mv, the largest |n1 - vcm| and |n2 - vcm|
* of the four fixtures with vin = vcm; a TA wired with the wrong sign latches them to a rail.
.include ../build/netlist/leaves.spice
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include fixture.inc
.param vdd=3.3 code=6 m1=0 m2=1 m3=0 mo=1 pd0=0
vdd vdd 0 {vdd}
vpd pds 0 {vdd*pd0}
vlp slp 0 dc {vdd/2} ac 1
vbp sbp 0 dc {vdd/2} ac 1
vhp shp 0 dc {vdd/2} ac 1
vnt snt 0 dc {vdd/2} ac 1
xlp slp pds olp clp vdd 0 fixture sel1=1 sel2=0 sel3=1 selo=0 code={code}
xm  sbp pds out cbp vdd 0 fixture sel1={m1} sel2={m2} sel3={m3} selo={mo} code={code}
xhp shp pds ohp chp vdd 0 fixture sel1=0 sel2=1 sel3=0 selo=0 code={code}
xnt snt pds ont cnt vdd 0 fixture sel1=1 sel2=1 sel3=1 selo=0 code={code}
xref ref_vbn ref_vbp ref_rdy ref_rdyb 0 vdd 0 bias
.include core_nets.inc
.include code.inc
.control
reset
save olp out ohp ont xlp.vin xm.vin xhp.vin xnt.vin xlp.xdut.n1 xlp.xdut.n2 xm.xdut.n1 xm.xdut.n2 xhp.xdut.n1 xhp.xdut.n2 xnt.xdut.n1 xnt.xdut.n2 clp cbp chp cnt
save vdd xref.rbl xm.xdut.$core_rbl xlp.xdut.$core_rbl xhp.xdut.$core_rbl xnt.xdut.$core_rbl
set biased = ( xm.xdut xlp.xdut xhp.xdut xnt.xdut )
op
.endc
.include bias_guard.inc
.control
let dev = vector(8)
let dev[0] = abs(v(xlp.xdut.n1) - v(clp))
let dev[1] = abs(v(xlp.xdut.n2) - v(clp))
let dev[2] = abs(v(xm.xdut.n1) - v(cbp))
let dev[3] = abs(v(xm.xdut.n2) - v(cbp))
let dev[4] = abs(v(xhp.xdut.n1) - v(chp))
let dev[5] = abs(v(xhp.xdut.n2) - v(chp))
let dev[6] = abs(v(xnt.xdut.n1) - v(cnt))
let dev[7] = abs(v(xnt.xdut.n2) - v(cnt))
let node_dev_mv = vecmax(dev) * 1e3
print node_dev_mv
ac dec 40 1k 100meg
let glp = db(v(olp)/v(xlp.vin))
let gbp = db(v(out)/v(xm.vin))
let ghp = db(v(ohp)/v(xhp.vin))
let gnt = db(v(ont)/v(xnt.vin))
meas ac lp_10k_db find glp at=10e3
meas ac lp_10m_db find glp at=10e6
meas ac hp_10k_db find ghp at=10e3
meas ac hp_5m_db find ghp at=5e6
meas ac nt_10k_db find gnt at=10e3
meas ac bp_peak_db max gbp from=100e3 to=10e6
let dbp = deriv(gbp)
meas ac bp_peak_hz when dbp=0 fall=1 from=100e3 to=10e6
let bp_peak_mhz = bp_peak_hz / 1e6
let f_lo = bp_peak_hz / 10
let f_hi = bp_peak_hz * 10
let f_pk = bp_peak_hz
meas ac bp_lo_db find gbp at=$&f_lo
meas ac bp_hi_db find gbp at=$&f_hi
meas ac nt_peak_db find gnt at=$&f_pk
let ok_lp = (abs(lp_10k_db) le 1) * (lp_10m_db le -30)
let ok_bp = (abs(bp_peak_db) le 2) * (bp_peak_mhz ge 0.75) * (bp_peak_mhz le 1.3) * (bp_lo_db le -15) * (bp_hi_db le -15)
let ok_hp = (hp_10k_db le -30) * (abs(hp_5m_db) le 2)
let ok_nt = (abs(nt_10k_db) le 1) * (nt_peak_db le -20)
let modes_ok = ok_lp + ok_bp + ok_hp + ok_nt
print bp_peak_mhz ok_lp ok_bp ok_hp ok_nt modes_ok
.endc
.end
