* ==========================================================================
* capbank.spice -- filter capacitor with 4-bit trim
* ==========================================================================
* Every unit is one cap_cmim geometry (13.3u square, 267.5 fF), so the ratios
* hold at every cap corner.  The first step is the largest, 2.9% (R2 asks
* under 3%), for a span of 1.441, centred so that code 0 at ss/wcs and code 15
* at ff/bcs miss 1.00 MHz by about 1% alike.
.subckt capbank top bot trim0 trim1 trim2 trim3 vdd vss

* fixed part, 30.073 units
* The top plate (PLUS) is on the filter node, bot on the mux side.
xcf  top bot cap_cmim w=13.3u l=13.3u m=30
xcfr top bot cap_cmim w=3.55u l=3.55u m=1

* bottom plate to substrate, 0.5% estimate
xcpf bot vss cparasitic c=42f

* trim units, 2^k a bit
xc0  top u0  cap_cmim   w=13.3u l=13.3u m=1
xc1  top u1  cap_cmim   w=13.3u l=13.3u m=2
xc2  top u2  cap_cmim   w=13.3u l=13.3u m=4
xc3  top u3  cap_cmim   w=13.3u l=13.3u m=8
xcp0 u0  vss cparasitic c=1.5f
xcp1 u1  vss cparasitic c=3f
xcp2 u2  vss cparasitic c=6f
xcp3 u3  vss cparasitic c=12f

* series switches on the driven plate
* units = 9 a unit gives every bit the same R_on C.  The MSB's switch is
* 88 ohm at ss, 2.7 V, 125 C (R2, R6).
xs0 u0 bot trim0 en0b vdd vss tgate units=9
xs1 u1 bot trim1 en1b vdd vss tgate units=18
xs2 u2 bot trim2 en2b vdd vss tgate units=36
xs3 u3 bot trim3 en3b vdd vss tgate units=72

* plate holds (review of the first landing)
* An open unit's plate is tied to top, because on its own it drifts on the
* switch's junction leakage (to 3.4 V at ff, 3.6 V, 125 C) and dumps that
* charge into the node when the bit closes.  An rppd to bot instead would load
* the node (1.3% of Q at 7 Mohm).  One unit settles the MSB in about 14 ns.
xh0 u0 top en0b h0b vdd vss tgate units=1
xh1 u1 top en1b h1b vdd vss tgate units=1
xh2 u2 top en2b h2b vdd vss tgate units=1
xh3 u3 top en3b h3b vdd vss tgate units=1

* top-plate wiring estimate
xcpt top vss cparasitic c=20f
.ends capbank
