* ==========================================================================
* biquad.spice -- universal biquad macro with its pins
* ==========================================================================
* Voltage-mode filter of "VM and CM Universal Filters Based on Single DVCCTA"
* (N. Pandey, S. K. Paul, 2011), section 2.2, equations (2) to (5), with every
* signal referred to vcm.  With C1 = C2 and gm R = 1, Q = 1 and w0 = 1 / (R C).
.include capbank.spice

.subckt biquad vin vout vcm sel1 sel2 sel3 selo trim0 trim1 trim2 trim3 pd vdd vss

* core, x and xs joined at R (Kelvin sense)
xcore n1 in1 vcm xj pd xj n2 n1 n1 vbn rdy rdyb vdd vss core

* C1 and C2, one trim code
xc1 n1 in2 trim0 trim1 trim2 trim3 vdd vss capbank
xc2 n2 in3 trim0 trim1 trim2 trim3 vdd vss capbank

* input muxes, vin on sel = 1
* The in2 and in3 muxes carry the capacitor current and are sized for
* 88 ohm at ss, 2.7 V, 125 C (R6).
xm1a vin in1 sel1 s1b vdd vss tgate units=4
xm1b vcm in1 s1b  u1  vdd vss tgate units=4
xm2a vin in2 sel2 s2b vdd vss tgate units=72
xm2b vcm in2 s2b  u2  vdd vss tgate units=72
xm3a vin in3 sel3 s3b vdd vss tgate units=72
xm3b vcm in3 s3b  u3  vdd vss tgate units=72

* output mux, n2 on selo = 1
* Kept small (0.79 kohm at ss, 2.7 V, 125 C) because its capacitance on n1 and
* n2 is not scaled by the trim (R2).
xmoa n2 bufin selo sob vdd vss tgate units=8
xmob n1 bufin sob  uo  vdd vss tgate units=8

* clamps to vcm until ready (R5)
xk1 n1   vcm rdyb uk1 vdd vss tgate units=7
xk2 n2   vcm rdyb uk2 vdd vss tgate units=7
xko vout vcm rdyb uko vdd vss tgate units=8

* output buffer, unity follower
* Its pd is rdyb, so the buffer stays off under the vout clamp until the bias
* is ready.  Enabled earlier, its class-AB output fought the clamp and moved
* the vcm pin by up to 73 mV.
xbuf bufin vout vout vbn rdyb vdd vss buffer

* wire load estimates
xcw1 n1    vss cparasitic c=20f
xcw2 n2    vss cparasitic c=20f
xcwb bufin vss cparasitic c=10f
xcwo vout  vss cparasitic c=30f
.ends biquad
