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
* plate to n1/n2 through only its small plate and junction capacitance.  An open unit's bottom
* plate is held at the driven side's level by a pseudo-resistor (two diode-connected pmos in
* series, each in its own well: teraohms within a few hundred mV of zero), so that it can't float
* towards vdd on the switch's junction leakage and dump C_unit times that step into n1/n2 when
* its bit is switched while running (second review, lesser finding).  An rppd of the same effect
* would need over 5 Mohm a unit (its loss 1/R beside gm = 63 uS), some 5000 um2 each.  Switch size scales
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
* hold of each open unit's bottom plate: pmos 4u/0.4u pairs, wells on their sources.  At ff,
* 3.6 V, 125 C with every bit open the plates sit 11..84 mV above bot (0.17 pC at most on a bit
* switched), against 1.6 V (3.3 pC) with no hold; their conductance there is about 30 nS a unit.
xh0a h0 h0 u0 u0 sg13_hv_pmos w=4u l=0.4u ng=1 m=1
xh0b h0 h0 bot bot sg13_hv_pmos w=4u l=0.4u ng=1 m=1
xh1a h1 h1 u1 u1 sg13_hv_pmos w=4u l=0.4u ng=1 m=1
xh1b h1 h1 bot bot sg13_hv_pmos w=4u l=0.4u ng=1 m=1
xh2a h2 h2 u2 u2 sg13_hv_pmos w=4u l=0.4u ng=1 m=1
xh2b h2 h2 bot bot sg13_hv_pmos w=4u l=0.4u ng=1 m=1
xh3a h3 h3 u3 u3 sg13_hv_pmos w=4u l=0.4u ng=1 m=1
xh3b h3 h3 bot bot sg13_hv_pmos w=4u l=0.4u ng=1 m=1
* top-plate wiring to the node: estimate 20 fF
xcpt top vss cparasitic c=20f
.ends capbank
