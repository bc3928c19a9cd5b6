* capbank: one filter capacitor (C1 or C2) with its 4-bit trim.  Hand-written; decks .include it.
* top: the filter node n1 or n2 (MIM top plate, PLUS).  bot: the driven side (in2 or in3, the muxes).
* Units: cap_cmim 13u x 13u, 255.6 fF each (1.5 fF/um2 plus 40 aF/um of edge), one geometry
* for the fixed part and every trim unit, so ratios hold at every cap corner.  Sizing (design
* review R2), on the total node capacitance:
*   C_tot(k) = C_min,tot (1 + 0.030 k),  LSB = one unit = 3.0% of C_min,tot (8.5 pF),
* so code 0..15 spans 1.45 and every step is under 3%.  C_min,tot counts what the trim does not
* scale: about 0.49 pF on n1 and on n2 (DVCC and TA drains, muxes, clamps, wiring), found from
* the trim bench's f0 at codes 0 and 15 at tt (build/signoff trim, first cut); the fixed MIM is
* the rest, 31.82 units: 31 units and one 11.8u x 11.8u part (0.82 of a unit), which puts
* tt (27 C, 3.3 V) at code 6.4.
* Each unit's switch is on its driven plate (bot side): an open switch leaves the unit's bottom
* plate floating, so n1/n2 see only its small plate and junction capacitance.  Switch size scales
* with the unit, so every unit's R_on C is that of the MSB: tgate m = 5 a unit (MSB m = 40,
* about 63 ohm at tt, 3.3 V), as the 100 ohm budget of the review asks (R2, R6).
.subckt capbank top bot trim0 trim1 trim2 trim3 vdd vss
* fixed part: 31.82 units
xcf  top bot cap_cmim w=13u l=13u m=31
xcfr top bot cap_cmim w=11.8u l=11.8u m=1
* bottom-plate wire and plate-to-substrate estimate: 0.5% of the plate (Metal5 over field)
xcpf bot vss cparasitic c=42f
* trim units: bit k is 2^k units behind one switch
xc0  top u0 cap_cmim w=13u l=13u m=1
xc1  top u1 cap_cmim w=13u l=13u m=2
xc2  top u2 cap_cmim w=13u l=13u m=4
xc3  top u3 cap_cmim w=13u l=13u m=8
xcp0 u0 vss cparasitic c=1.5f
xcp1 u1 vss cparasitic c=3f
xcp2 u2 vss cparasitic c=6f
xcp3 u3 vss cparasitic c=12f
xs0  u0 bot trim0 en0b vdd vss tgate m=5
xs1  u1 bot trim1 en1b vdd vss tgate m=10
xs2  u2 bot trim2 en2b vdd vss tgate m=20
xs3  u3 bot trim3 en3b vdd vss tgate m=40
* top-plate wiring to the node: estimate 20 fF
xcpt top vss cparasitic c=20f
.ends capbank
