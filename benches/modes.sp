modes testbench
* ==========================================================================
* modes.sp -- the four filter modes at the trim code
* ==========================================================================
.include ../build/netlist/leaves.spice
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include fixture.inc
.param vdd=3.3 code=6 m1=0 m2=1 m3=0 mo=1 pd0=0

* -- Circuit ---------------------------------------------------------------
.include supply.inc

* one fixture set to each mode in turn
* Four fixtures in one run failed their operating point at tt.
vpd pds vss {vdd*pd0}
vsig sig vss dc {vdd/2} ac 1
xm sig pds out cm vdd vss fixture sel1={m1} sel2={m2} sel3={m3} selo={mo} code={code}
xref ref_vbn ref_vbp ref_rdy ref_rdyb vss vdd vss bias

* -- Analysis --------------------------------------------------------------
.include core_nets.inc
.include code.inc
.control
set biased = ( xm.xdut )

* band-pass first, its peak being the notch's frequency
set s1 = 0
set s2 = 1
set s3 = 0
set so = 1
.endc
.include modes_one.inc
.control
set dev_bp = $dev_now
meas ac bp_peak_db max g from=100e3 to=10e6
let dg = deriv(g)
meas ac bp_peak_hz when dg=0 fall=1 from=100e3 to=10e6
let f_lo = bp_peak_hz / 10
let f_hi = bp_peak_hz * 10
meas ac bp_lo_db find g at=$&f_lo
meas ac bp_hi_db find g at=$&f_hi
let bp_peak_mhz = bp_peak_hz / 1e6
print bp_peak_mhz
set bp_pk = "$&bp_peak_db"
set bp_hz = "$&bp_peak_hz"
set bp_mhz = "$&bp_peak_mhz"
set bp_lo = "$&bp_lo_db"
set bp_hi = "$&bp_hi_db"

* low-pass
set s1 = 1
set s2 = 0
set s3 = 1
set so = 0
.endc
.include modes_one.inc
.control
set dev_lp = $dev_now
meas ac lp_10k_db find g at=10e3
meas ac lp_10m_db find g at=10e6
set lp_a = "$&lp_10k_db"
set lp_b = "$&lp_10m_db"

* high-pass
set s1 = 0
set s2 = 1
set s3 = 0
set so = 0
.endc
.include modes_one.inc
.control
set dev_hp = $dev_now
meas ac hp_10k_db find g at=10e3
meas ac hp_5m_db find g at=5e6
set hp_a = "$&hp_10k_db"
set hp_b = "$&hp_5m_db"

* notch
set s1 = 1
set s2 = 1
set s3 = 1
set so = 0
.endc
.include modes_one.inc
.control
set dev_nt = $dev_now
meas ac nt_10k_db find g at=10e3
meas ac nt_peak_db find g at=$bp_hz
set nt_a = "$&nt_10k_db"
set nt_b = "$&nt_peak_db"

* worst node offset of the four modes (R1)
* A TA wired with the wrong sign latches n1 and n2 to a rail.
let dev = vector(4)
let dev[0] = $dev_bp
let dev[1] = $dev_lp
let dev[2] = $dev_hp
let dev[3] = $dev_nt
let node_dev_mv = vecmax(dev) * 1e3

* modes with their shape
*   low-pass   0 +/- 1 dB at 10 kHz, <= -30 dB at 10 MHz
*   band-pass  peak 0 +/- 2 dB at 0.75..1.3 MHz, <= -15 dB a decade either side
*   high-pass  <= -30 dB at 10 kHz, 0 +/- 2 dB at 5 MHz
*   notch      0 +/- 1 dB at 10 kHz, <= -20 dB at the band-pass peak
let ok_lp = (abs($lp_a) le 1) * ($lp_b le -30)
let ok_bp = (abs($bp_pk) le 2) * ($bp_mhz ge 0.75) * ($bp_mhz le 1.3) * ($bp_lo le -15) * ($bp_hi le -15)
let ok_hp = ($hp_a le -30) * (abs($hp_b) le 2)
let ok_nt = (abs($nt_a) le 1) * ($nt_b le -20)
let modes_ok = ok_lp + ok_bp + ok_hp + ok_nt
print node_dev_mv ok_lp ok_bp ok_hp ok_nt modes_ok
.endc
.end
