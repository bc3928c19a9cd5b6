* capbank: one filter capacitor (C1 or C2) with its 4-bit trim.  Hand-written; decks .include it.
* top: the filter node n1 or n2 (MIM top plate, PLUS).  bot: the driven side (in2 or in3, the muxes).
* Units: cap_cmim 13.14u x 13.14u, 261.1 fF each (1.5 fF/um2 plus 40 aF/um of edge), one geometry
* for the fixed part and every trim unit, so ratios hold at every cap corner.  Sizing (design
* review R2, issue 6 item A1), on the total node capacitance, f0 = K / C(k) with
*   C(k) = C(0) + k d,  d = one unit less what an open unit still puts on the node (11 fF),
* so the span f0(0)/f0(15) is 1 + 15 d/C(0) and the largest step is the first, d/C(0): the bank
* is sized for that step at 2.9% (under the 3% of R2), span 1.441, and centred so that the trim
* bench's two ends miss 1.00 MHz alike: code 0 on ss, res and cap wcs (27 C, 3.3 V) 1.1% low, code
* 15 on ff, res and cap bcs 1.1% high.  K and what the trim does not scale (0.36 pF: DVCC and TA
* drains, muxes, clamps, wiring, the open units' switches) were taken from the trim bench's f0 at
* codes 0 and 15 on two fixed parts 4 units apart (tt).  The fixed MIM is the rest, 31.175 units:
* 31 units and one 5.47u x 5.47u part (0.175 of a unit).
* Each unit's series switch is on its driven plate (bot side), sized with the unit so every unit's
* R_on C is that of the MSB: tgate m = 5 a unit (MSB m = 40, about 63 ohm at tt, 3.3 V), as the
* 100 ohm budget of the review asks (R2, R6).
* Hold (second review, issue 6 item 9): an open unit's bottom plate would float (junction leakage
* of its open switch, 0.31 nA on the MSB at ff, 3.6 V, 125 C, took it to 3.4 V), and switching the
* bit while running would then dump 1.6 V x its capacitance into the node.  Each unit's plate is
* tied to top by a small tgate while its bit is open (enabled by the series switch's own enb), so
* the open unit holds no charge and sees no signal across it, and the bit switches at the plate's
* DC level (top and bot both sit at vcm).  An rppd to bot would load the node with 1/R whenever the
* bit is open (the unit's 1/(wC) is only 80..620 kohm at 1 MHz): under 1% of Q a node needs some
* 7 Mohm a unit, about 7,000 um2 of rppd each, 56,000 um2 for the eight; the tgate costs 1/R_on in
* series with the open switch's 11 fF a unit, (wCj)^2 R_on, under 0.1 nS.
.subckt capbank top bot trim0 trim1 trim2 trim3 vdd vss
* fixed part: 31.175 units
xcf  top bot cap_cmim w=13.14u l=13.14u m=31
xcfr top bot cap_cmim w=5.47u l=5.47u m=1
* bottom-plate wire and plate-to-substrate estimate: 0.5% of the plate (Metal5 over field)
xcpf bot vss cparasitic c=42f
* trim units: bit k is 2^k units behind one switch
xc0  top u0 cap_cmim w=13.14u l=13.14u m=1
xc1  top u1 cap_cmim w=13.14u l=13.14u m=2
xc2  top u2 cap_cmim w=13.14u l=13.14u m=4
xc3  top u3 cap_cmim w=13.14u l=13.14u m=8
xcp0 u0 vss cparasitic c=1.5f
xcp1 u1 vss cparasitic c=3f
xcp2 u2 vss cparasitic c=6f
xcp3 u3 vss cparasitic c=12f
* series switches, m = 5 a unit: the same R_on C for every bit
xs0  u0 bot trim0 en0b vdd vss tgate m=5
xs1  u1 bot trim1 en1b vdd vss tgate m=10
xs2  u2 bot trim2 en2b vdd vss tgate m=20
xs3  u3 bot trim3 en3b vdd vss tgate m=40
* holds: plate to top while the bit is open (on enb).  m = 1, the smallest unit: about 2.6 kohm
* at tt, 7 kohm at ss, 2.7 V, 125 C; it holds the plate within 0.31 nA x R_on (microvolts) and
* settles the MSB's 2.1 pF in about 15 ns; open, it adds its junctions (about 2 fF) to top.
xh0  u0 top en0b h0b vdd vss tgate m=1
xh1  u1 top en1b h1b vdd vss tgate m=1
xh2  u2 top en2b h2b vdd vss tgate m=1
xh3  u3 top en3b h3b vdd vss tgate m=1
* top-plate wiring to the node: estimate 20 fF
xcpt top vss cparasitic c=20f
.ends capbank
