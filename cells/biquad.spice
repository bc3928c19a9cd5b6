* biquad: the tupelo-biquad macro with its pins.  Hand-written; decks .include it (with the
* leaf cells and the core, which sign-off supplies).  Voltage-mode filter of "VM and CM Universal Filters
* Based on Single DVCCTA" (Pandey and Paul, 2011), section 2.2, equations (2) to (5), with
* every signal referred to vcm:
*   n1 = y1 = zm = TA out;  n2 = zp = TA inn;  C1 from n1 to in2;  C2 from n2 to in3;  y2 = in1.
*   w0 = sqrt(gm / (R C1 C2)),  Q = sqrt(gm R C1 / C2);  here C1 = C2, gm R = 1.
* Pins: sel1 sel2 sel3 route vin (1) or vcm (0) to in1 in2 in3; selo = 1 buffers n2, else n1;
* trim3..trim0 scale C1 and C2 together; pd = 1 powers down.
.include capbank.spice
.subckt biquad vin vout vcm sel1 sel2 sel3 selo trim0 trim1 trim2 trim3 pd vdd vss
* the core (cells/core.sch, the drawn block): x and xs join here, at R's terminal (a Kelvin sense)
xcore n1 in1 vcm xj pd xj n2 n1 n1 vbn rdy rdyb vdd vss core
* C1 and C2, each with its 4-bit trim (the same code)
xc1 n1 in2 trim0 trim1 trim2 trim3 vdd vss capbank
xc2 n2 in3 trim0 trim1 trim2 trim3 vdd vss capbank
* input muxes: vin when sel = 1, else vcm.  in2 and in3 carry C1 and C2's current: units = 72,
* 88 ohm at ss, 2.7 V, 125 C (benches/tgate_ron.sp), the 100 ohm budget of design review R6.
* in1 drives only the DVCC's y2 gate: units = 4.
xm1a vin in1 sel1 s1b vdd vss tgate units=4
xm1b vcm in1 s1b  u1  vdd vss tgate units=4
xm2a vin in2 sel2 s2b vdd vss tgate units=72
xm2b vcm in2 s2b  u2  vdd vss tgate units=72
xm3a vin in3 sel3 s3b vdd vss tgate units=72
xm3b vcm in3 s3b  u3  vdd vss tgate units=72
* output mux: n2 when selo = 1, else n1.  Small (units = 8: 0.79 kohm at ss, 2.7 V, 125 C, under the
* 1 kohm budget): its capacitance on n1, n2 is not scaled by the trim (design review R2).
xmoa n2 bufin selo sob vdd vss tgate units=8
xmob n1 bufin sob  uo  vdd vss tgate units=8
* clamps: while the bias is off or starting (rdyb = 1), n1, n2 and vout are held at vcm, so
* start-up currents can't kick the capacitors (design review R5).  Small: units = 7 on n1, n2
* (0.90 kohm at ss, 2.7 V, 125 C, under the 1 kohm budget).
xk1 n1   vcm rdyb uk1 vdd vss tgate units=7
xk2 n2   vcm rdyb uk2 vdd vss tgate units=7
xko vout vcm rdyb uko vdd vss tgate units=8
* output buffer: a unity follower (inn tied to out) into the ADC's sampling capacitor.  Its pd is
* rdyb: it stays off, and high-impedance under the vout clamp, until the bias reports ready, so
* that its class-AB output can't fight the clamp while the bias starts (before: vout pushed 176..501
* mV from vcm, the vcm pin disturbed by up to 73 mV).
xbuf bufin vout vout vbn rdyb vdd vss buffer
* wire loads: the filter nodes and the muxed inputs (estimates)
xcw1 n1 vss cparasitic c=20f
xcw2 n2 vss cparasitic c=20f
xcwb bufin vss cparasitic c=10f
xcwo vout vss cparasitic c=30f
.ends biquad
