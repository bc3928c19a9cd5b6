iq testbench
* ==========================================================================
* iq.sp -- supply current active and asleep
* ==========================================================================
.include ../build/netlist/leaves.spice
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include fixture.inc
.param vdd=3.3 code=6 m1=0 m2=1 m3=0 mo=1 pd0=1

* -- Circuit ---------------------------------------------------------------
.include supply.inc

* band-pass, vin at vcm
* The run starts from the running state, because asleep the tails and cascode
* nets are held by junction leakage alone and at -40 C gmin stepping finds no
* DC for them.
* pd rises at 0.1 us, falls at 10 us and rises again at 40 us, so the second
* sleep is entered from active (second review, case 1).
vpd pds vss pwl(0 0 0.1u 0 0.102u {vdd*pd0} 10u {vdd*pd0} 10.002u 0 40u 0 40.002u {vdd*pd0})
vsig sig vss dc {vdd/2} ac 1
xm sig pds out cm vdd vss fixture sel1={m1} sel2={m2} sel3={m3} selo={mo} code={code}

* reference bias on its own supply, so i(vdd) is the macro's
vddr vddr vss {vdd}
xref ref_vbn ref_vbp ref_rdy ref_rdyb vss vddr vss bias

* -- Analysis --------------------------------------------------------------
.include core_nets.inc
.include code.inc
.control
alterparam pd0=1
reset
save i(vdd) out vdd vddr xref.rbl xm.xdut.$core_rbl
set ref_supply = vddr
set biased = ( xm.xdut )
set guard_from = 35u
set guard_to = 40u
tran 10n 70u 0 20n
.endc
.include bias_guard.inc
.control

* active 30..40 us, asleep 5..10 us and 45..70 us
meas tran i_active avg i(vdd) from=30u to=40u
meas tran i_sleep1 avg i(vdd) from=5u to=10u
meas tran i_sleep2 avg i(vdd) from=45u to=70u
let idd_ua = -i_active * 1e6
let ipd_first_ua = -i_sleep1 * 1e6
let ipd_after_ua = -i_sleep2 * 1e6
let ipd_ua = ipd_first_ua
if ipd_after_ua > ipd_first_ua
  let ipd_ua = ipd_after_ua
end
print idd_ua ipd_first_ua ipd_after_ua ipd_ua
.endc
.end
