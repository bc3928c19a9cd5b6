* capbank: one filter capacitor (C1 or C2) with its 4-bit trim.  Hand-written; decks .include it.
* top: the filter node n1 or n2 (MIM top plate, PLUS).  bot: the driven side (in2 or in3, the muxes).
* Units: cap_cmim 13.3u x 13.3u, 267.5 fF each (1.5 fF/um2 plus 40 aF/um of edge), one geometry
* for the fixed part and every trim unit, so ratios hold at every cap corner.  Sizing (design
* review R2), on the total node capacitance, f0 = K / C(k) with
*   C(k) = C(0) + k d,  d = one unit less what an open unit still puts on the node (17.5 fF),
* so the span f0(0)/f0(15) is 1 + 15 d/C(0) and the largest step is the first, d/C(0): the bank
* is sized for that step at 2.9% (under the 3% of R2), span 1.441, and centred so that the trim
* bench's two ends miss 1.00 MHz alike: code 0 on ss, res and cap wcs (27 C, 3.3 V) 1.0% low, code
* 15 on ff, res and cap bcs 1.1% high.  K and what the trim does not scale (0.45 pF: DVCC and TA
* drains, muxes, clamps, wiring, the open units' switches) were taken from the f0 at codes 0 and 15
* on two fixed parts 4 units apart and on two switch sizes (tt).  The fixed MIM is the rest, 30.073
* units: 30 units and one 3.55u x 3.55u part (0.073 of a unit).
* Each unit's series switch is on its driven plate (bot side), sized with the unit so every unit's
* R_on C is that of the MSB: tgate units = 9 a unit, MSB units = 72, the input mux's size, so that the row
* ron_series (benches/tgate_ron.sp, units = 72) is the MSB's too: 88 ohm at ss, 2.7 V, 125 C, under the
* 100 ohm budget of the review (R2, R6).  (At units = 5 a unit, MSB units = 40, it was 158 ohm there.)
* Hold (the review of the first landing, lesser finding): an open unit's bottom plate would float (the junction
* leakage of its open switch, 0.31 nA on an units = 40 switch at ff, 3.6 V, 125 C, took it to 3.4 V),
* and switching the bit while running would then dump 1.6 V x its capacitance into the node.
* Each unit's plate is tied to top by a small tgate while its bit is open (enabled by the series
* switch's own enb), so the open unit holds no charge and sees no signal across it, and the bit
* switches at the plate's DC level (top and bot both sit at vcm).  An rppd to bot, as the review
* suggested, loads the node with about 1/R whenever the bit is open (the unit's 1/(wC) is only
* 80..620 kohm at 1 MHz): in a scratch run (tt, ideal R) 7 Mohm a unit cost 1.3% of Q at code 0
* and 0.7% at code 6, 1 Mohm 10% and 5%; 7 Mohm is 27,000 squares, about 7,000 um2 of rppd each,
* 56,000 um2 for the eight.  The tgate's loss is R_on in series with the open switch's junctions
* (about 2 fF a switch unit, 0.15 pF on the MSB): (wCj)^2 R_on, about 5 nS on the MSB, 0.01% of
* the node's wC (53 uS).
.subckt capbank top bot trim0 trim1 trim2 trim3 vdd vss
* fixed part: 30.073 units
xcf  top bot cap_cmim w=13.3u l=13.3u m=30
xcfr top bot cap_cmim w=3.55u l=3.55u m=1
* bottom-plate wire and plate-to-substrate estimate: 0.5% of the plate (Metal5 over field)
xcpf bot vss cparasitic c=42f
* trim units: bit k is 2^k units behind one switch
xc0  top u0 cap_cmim w=13.3u l=13.3u m=1
xc1  top u1 cap_cmim w=13.3u l=13.3u m=2
xc2  top u2 cap_cmim w=13.3u l=13.3u m=4
xc3  top u3 cap_cmim w=13.3u l=13.3u m=8
xcp0 u0 vss cparasitic c=1.5f
xcp1 u1 vss cparasitic c=3f
xcp2 u2 vss cparasitic c=6f
xcp3 u3 vss cparasitic c=12f
* series switches, units = 9 a unit: the same R_on C for every bit, MSB 88 ohm at ss, 2.7 V, 125 C
xs0  u0 bot trim0 en0b vdd vss tgate units=9
xs1  u1 bot trim1 en1b vdd vss tgate units=18
xs2  u2 bot trim2 en2b vdd vss tgate units=36
xs3  u3 bot trim3 en3b vdd vss tgate units=72
* holds: plate to top while the bit is open (on enb).  units = 1, the smallest unit: about 2.6 kohm
* at tt, 6.4 kohm at ss, 2.7 V, 125 C; it holds the plate within the open switch's leakage
* (0.31 nA on units = 40 at ff, 3.6 V, 125 C) x R_on, microvolts, and settles the MSB's 2.1 pF in about
* 14 ns; open, it adds its junctions (about 2 fF) to top.
xh0  u0 top en0b h0b vdd vss tgate units=1
xh1  u1 top en1b h1b vdd vss tgate units=1
xh2  u2 top en2b h2b vdd vss tgate units=1
xh3  u3 top en3b h3b vdd vss tgate units=1
* top-plate wiring to the node: estimate 20 fF
xcpt top vss cparasitic c=20f
.ends capbank
