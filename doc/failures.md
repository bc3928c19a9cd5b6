# tupelo-biquad design failures

This record keeps each design failure met while the macro was built, with its cause and its fix,
in the order the work met them.  Figures are from the schematic at tt (3.3 V, 27 C) unless a
corner or view is named.  The dvcc, buffer and bias figures of sections 1 and 2 come from block
benches run by hand while the blocks were designed (x_loop, dvcc_dc, buffer_loop, startup and
scratch variants of them, not kept).  The others come from the sign-off runs named beside them.

## 1. The first cut of the whole macro

### 1.1 dvcc
1. **X loop at 50 deg of phase margin, 76 MHz.**  Cause: no set dominant pole; the crossing sat near
   the load mirror's pole and the x node's.  Fix: a 125 fF MIM from the error node g to vdd and a
   shorter load (8u/0.7u): 60 deg at 54 MHz.
2. **z copies 0.38% (zp) and 1.5% (zm) off, zp output resistance 4 Mohm.**  Cause: the PMOS copies
   saw different drain voltages (x at vcm, the zm copy's drain near 0.9 V), and four NMOS units
   alone give about 1 Mohm.  Fix: PMOS cascodes at vcp on all three output branches, NMOS cascodes
   at vcn on every sink and on the zm mirror: 0.04% and 0.31%, 40 Mohm.
3. **zm's half copy 1.1% off.**  Cause: one 12u device matched against a 24u one.  Fix: every output
   PMOS is the same 12u/1u device (m = 2 for x and zp, m = 1 for zm).
4. **The Tian probe read the loop gain near -180 deg below 200 kHz** (a bench effect, not the cell).
   Cause: x also reaches the cell's vcm input through R and the bench's 100 ohm vcm source, a
   positive path.  Fix in benches/x_loop.sp: the last unity crossing, phase wrapped; |T| at 1 MHz
   is printed, where that path is below 0.01.

### 1.2 buffer
1. **NMOS input pair left no tail headroom at ss, 2.7 V, -40 C.**  Cause: body effect raised the
   pair's threshold from 0.59 to 0.80 V; with the input at the bottom of its swing the tail had
   about 0 V over V_dsat.  Fix: a PMOS pair, each device in its own well tied to the tail: 0.17 V
   at the worst point.
2. **Noise close to budget (55.7 uVrms at 125 C against 60).**  Cause: a 120u/1u pair (induced gate
   noise) and the mirror's noise.  Fix: 80u/0.5u pair and a five-unit tail, one unit less in the
   second stage: 49 uVrms.
3. **A small nulling resistor (330 ohm) lost phase margin (56 deg) and peaked the noise.**  Fix:
   2.1 kohm, between 1/gm6 and (1 + CL/Cc)/gm6.

### 1.3 bias
1. **rdyb fell in 61 ns, then 24 ns.**  Cause: a plain inverter on the slowly rising detector node
   (about 10 mV/ns); feedback into it came too late.  Fix: a Schmitt first stage with a strong
   hold: 2.4 ns.
2. **The bench's started reference collapsed at ss, 2.7 V, -40 C.**  Cause: started by `.ic` with
   vbp = 2.47 V, which turns the PMOS off at a 2.7 V supply.  Fix: a bench current kick of 10 uA
   for 1 us, which holds at every corner.
3. **Start-up charge leaked away before the core ran** (ff, 125 C, 100 us ramp).  Cause: M10's
   sub-threshold current on a 150 fF storage capacitor.  Fix: 384 fF; t_rdy also fell from 0.60
   to 0.30 us.
4. **rdy rose during a supply ramp before the core ran** (vdd 0.4..0.8 V).  Cause: the Schmitt stage
   woke in its ready state.  Fix: the start-up node holds the detector low and forces rdyb high
   (M13, M24..M27).

### 1.4 tgate
1. **A per-use width parameter could not be netlisted.**  Cause: xschem writes a top-level
   `.subckt` line with no parameters (`top_is_subckt`), so `w={wn}` was undefined in ngspice.
   Fix: one fixed unit (nmos 1u/0.45u, pmos 2.4u/0.4u and its inverter) sized per use by the
   instance's m, which scales the switch and its inverter together.

### 1.5 capbank
1. **The nominal tt code came out at 4 to 5, not near 6.4; f0 at codes 0 and 15 was 1.13 and 0.79
   MHz (span 1.43).**  Cause: the capacitance on n1 and n2 that the trim does not scale (DVCC and TA
   drains with their cascodes, muxes, clamps, wiring) is about 0.49 pF, not the 0.1 pF first
   estimated, so the fixed part was too large.  Fix: the fixed part is 31.82 units (31 units and
   one 11.8u x 11.8u part): codes 0 and 15 now give 1.187 and 0.824 MHz (span 1.440), and code 6
   gives 1.009 MHz, so tt sits near code 6.4 (trim bench, `signoff sim signoff/biquad.toml trim
   --corner tt --samples 0`, schematic).

### 1.6 benches
1. **The trim search ran at the corner's temperature, not at 27 C.**  Cause: in ngspice, `reset`
   restores the deck's `.temp`, and `option temp` before it had no effect; the codes chosen at
   -40 and 125 C differed.  Fix: benches/trim.py sets `set temp=` after every `reset`, and exits
   non-zero unless ngspice reports 27 C for the sixteen search runs and the corner's temperature
   for the sixteen measuring runs.

## 2. Corners and mismatch closed with margin, then the core drawn

Figures are from the schematic; the block figures from `signoff sim signoff/biquad.toml BENCH
--corner C` on the cut named (the dvcc's from its two design rounds, run on their branches).

### 2.1 ta
1. **f0 moved 2.5% from 2.7 to 3.6 V at tt, 27 C (review D3).**  Cause: gm(TA) rose 4.7% with the
   supply: the NMOS pair's source sits at vcm - V_gs with its body at vss while its gm reference,
   the bias cell's M1, has its source at vss, so the slope factors differ and move with vcm = vdd/2
   (gm(TA)/gm(M1) 0.991 at 2.7 V, 1.005 at 3.6 V); gm(M1) itself moved 2.6% (the bias mirror's
   V_ds difference).  Fix, first part: a PMOS pair, each device in a well on the pair's source
   (V_sb = 0), tail from vbp: 1.73% (`signoff sim ... trim --corner tt --at vdd=2.7,3.6 --at
   temp=27`, supply_pct).  The second part is the bias cell's (below).

### 2.2 dvcc (two design rounds)
1. **Loop gain about 30 after degenerating the x stage** (gain 0.969, rx 490 ohm).  Cause: the x
   PMOS's gain into R must stay near 0.5 for noise, and a mirror-loaded first stage gives only about
   100.  Fix: a folded-cascode first stage: rx 6 ohm, gain 0.9996.
2. **X loop at 13 to 17 MHz with 16u/2u PMOS copies.**  Cause: three copy gates on the error node.
   Fix: 8u/1u copies on a 5.2 kohm rppd.
3. **Phase margin 8 to 48 deg after folding.**  Cause: the x pole (a 20u/2u xs gate on 15.9 kohm,
   about 100 MHz) and the degenerated fold mirror.  Fix: pairs 7u/0.7u, C_c with a series R_z: 61
   deg at 50 MHz (tt).
4. **Sinks and copies in triode on the first cascode biases.**  Cause: vcn and vcp left out the rppd
   drop under the devices they bias.  Fix: each bias chain carries the same drop (I_U on 47 kohm).
5. **Without the zm mirror's input cascode, zm was 1.6% off** (0.13 uA).  Reverted.
6. **The y-to-x gain spread 1.6% (sigma) over mismatch.**  Cause: with the pairs in weak inversion
   the gain is the ratio of the two tail currents, and 8u/2u tails mismatch.  Fix: tails 52u/16u at
   the same density: sigma 0.31% (dvcc_dc, tt, 10 samples).
7. **Cascodes squeezed at ss_hot (80 mV) or cold.**  Cause: the vcn/vcf/vcp diodes were small,
   strongly inverted and without the body effect of the cascodes they bias.  Fix: diodes at the
   cascodes' density with their sources on the resistor: headroom_min_mv 107..135 at the four
   corners.
8. **More degeneration on the x, zp, zm copies (80u of rppd) cut the X loop to 36 MHz**, and with
   C_c reduced to win it back the margin fell to 54 deg.  Left at 20u; the copies' offset current
   (sigma 0.16 uA zp, 0.20 uA zm) and the X loop at ss_hot (39.9 MHz) stay open (pending).
9. **A larger zm standing-source resistor pushed its cascode into triode** (25 mV at ss_hot; -242
   mV at ff_hot after a partial revert).  Cause: the two devices share I_U R33 - I R28.  Fix: R28 60u
   with R33 330u.
10. **Bench: `if $case = a` never matched in ngspice**, so one headroom case ran twice silently.
    Fix: numeric cases.  **Bench: `let` figures vanished when the plot changed** and a later check
    read a missing vector.  Fix: each figure kept in a `set` variable.

### 2.3 benches
2. **Per-device noise from ngspice's integrated-noise plot didn't add up** (1620 uVrms of devices
   against a 209 uVrms total).  Cause: for the kit's OSDI devices the vector under the device's own
   name is not the sum of its generators; the generators (…_flicker, …_idid, …) are.  Fix:
   benches/noise_post.py sums the generators only and checks they make the total within 2%.
3. **The bias guard indexed a scalar** after an operating point (ngspice's op vectors are scalars).
   Fix: op benches compare the values directly; transient benches name a window.
4. **modes took two minutes once it chose its own code**: the sixteen-code search ran the op of all
   four fixtures each time, each op through gmin stepping.  Left as it is (about 2 minutes a
   corner); the op's convergence is item op-fallback.

### 2.4 tgate
2. **The series switches measured 157 ohm at ss, 2.7 V, 125 C (m = 40) against 100 (R6).**  Cause:
   sized at tt.  Fix: m = 72 (88 ohm there, benches/tgate_ron.sp), output mux m = 8 (0.79 kohm),
   clamps m = 7 (0.90 kohm): sized at the hot slow corner, where R_on is largest.

### 2.5 capbank
2. **Open trim units' bottom plates floated to 3.42 V at ff, 3.6 V, 125 C** (bot at 1.8 V: a 1.6 V,
   3.3 pC step into n1/n2 when a bit is switched while running).  Cause: the off switch's PMOS
   junction leakage to its n-well.  First fix: a pmos pseudo-resistor (two diode-connected 4u/0.4u
   in series, wells on their sources) to bot: 11..84 mV.  The review's suggested rppd would need
   over 5 Mohm a unit to keep its loss (1/R beside gm = 63 uS) under 0.3% of gm: some 5000 um2.
3. **With the pseudo-resistors the macro's operating point failed outright** at ff, 2.7 V, -40 C
   ("Transient op failed, timestep too small": the trim bench gave no figure).  Cause: the node
   between the two diode-connected devices and the open plate are near-floating (their conductance
   at zero current is about zero); without them ngspice's transient fallback still converged
   there.  Fix: the holds taken out; the finding is open again (signoff/pending, capbank-hold).

### 2.6 bias (two design rounds)
1. **Start-up deadlock.**  Cause: the cascode branch vpc was biased from vbn, so its cascode stayed
   off while the injector held vbp low: the core stuck at vbn = 0 with 90 uA in MP1.  Fix: that
   branch gated from a node fed from vbp.
2. **A self-cancelling injector.**  Cause: injecting into vbn raised vbn, and the sense device read
   its own injection and stopped early (t_rdy 1.05 us at tt).  Fix: inject out of vbp and vpc only.
3. **Wake peak 138 uA** (minimum-length pd inverter 85 uA, the Schmitt stage's hysteresis device,
   the rdy inverter).  Fix: every pull-up long (l = 4..10u): 41.6 uA at tt.
4. **The injector too strong at tt (90 uA) and too weak at ss_hot** (t_rdy 1.40 us).  Fix: its node
   clamped by a diode and the injector a x10 mirror of a weak pull-up, plus a vpc leg: 0.70 us.
5. **rdy rose and fell at 0.68 I_U at ss_hot** (the injector drove vbp ahead of vbn and fooled the
   replica).  Fix, first round: pull-downs from the start-up node on the detector and on rdy.
6. **With those pull-downs the macro's operating point failed gmin and source stepping at every
   corner** (about 12 s an op through ngspice's transient fallback, against 1.6 s before).  Cause:
   along the gmin path rdy fell and rose again, switching the clamps and the buffer's pd back and
   forth.  Fix (second round): both pull-downs removed; gmin stepping converges at tt, ss_hot and
   ff_hot (4.6 s an op); ss_cold still needs the fallback, with fixed sources in place of the bias
   too (signoff/pending, op-fallback).
7. **Without hysteresis the ready detector has a half-way DC state in the macro** (rdyb about 1.6 V):
   the buffer's pd switches then draw from vbn (1 uA there costs 16% of I_U).  Kept the hysteresis.

### 2.7 buffer (second round)
1. **Class-AB source and sink from different unit types differed by 1 uA at ff_hot** (-6..-10 mV of
   offset).  Fix: the sink mirrored from a PMOS unit.
2. **Cascoding that PMOS reference made a zero-current loop** (two bias nodes each waiting for the
   other; ss_cold settled dead).  Fix: dropped.
3. **M4 near triode at ff_hot.**  Fix: a cascode on the mirror's diode side from the replica.
4. **Cc split between the class-AB gates gave HD2 -59 dB at 1 MHz.**  Fix: one Cc 2.8 pF, Rz 3.6 k.
5. **Full-unit class-AB sources raised the buffer's noise to 68 uVrms at ss_hot.**  Fix: half
   units, a 1:1 mirror, a 7-unit tail, a filter capacitor on the sink's mirror node: 55.7.
6. **A 2 pF tail capacitor cut the sampling kick to 8 mV but HD at 1 MHz to -53 dB.**  Fix: 0.5 pF.
7. **The class-AB output fought the vout clamp while the bias started** (vout 176..501 mV from vcm,
   the vcm pin moved up to 73 mV).  Fix: the buffer's pd is the bias's rdyb.  Then the buffer's own
   start from off threw vout 387 mV (tt) and 657 mV (ss_cold) past its final value within 200 ns of
   rdy: a second round on the buffer's start-up order (see below or signoff/pending).

### 2.8 layout (two rounds)
1. **Pins 0.5 um off; x, zp and zm shorted to half the DVCC.**  Cause: Tcl's integer division on
   whole-number coordinates.  Fix: divide by 2.0, use double().
2. **Resistors missing from LVS.**  Cause: Magic writes rppd without EXTBlock (111/0).  Fix: added
   over each rppd's pSD in `make layout` (KLayout).
3. **pSD.i/pSD.j at the gate; via enclosure and minimum-area errors.**  Fix: gate contacts at both
   ends, 0.3 um via squares, Metal3 lengthened, short gates' pads moved outward.
4. **A port came out as a net of its own** (label on a via tile).  Fix: labels on plain Metal3.
5. **One MIM drawn twice, and LVS still passed.**  Fix: unique instance names, the duplicate gone.
6. **The generator's snake rppd extracted as a shorted resistor.**  Fix: long rppd as units in
   series (at most 28 um), joined on Metal2; netgen merges them for LVS.
7. **The DVCC's 0.3u pd inverter NMOS could not be drawn DRC clean by the kit's generator.**  Fix:
   0.5u in the schematic.  Narrow bias devices (0.3u, 0.5u/0.4u): no generator via on source and
   drain, the stripe widened and padded outward.
8. **548 x 133 um at first.**  Cause: tall unsplit resistors all in one row.  Fix: split and spread
   over both rows: 486 x 90 um.
9. **On the extraction the X loop's margin fell from 58.9 to 48.8 deg at tt.**  Cause: the layout's
   channel spread the loop's devices along the row, so their tracks ran 200..430 um: fold nodes
   64..90 fF, x 43 fF, the copies' degeneration nodes about 135 fF.  Fix (the DVCC's third
   round): the loop's chain side by side at the row's end, each degeneration resistor beside its
   devices, g on a short track (48 fF); a lead MIM (18u x 18u) on each copy's degeneration node and
   C_c 6u: 61.7..65.1 deg, lag at 1 MHz 0.89..1.40 deg on the extraction at the four corners.  A
   larger R_z lowered the margin (g's wiring makes a pole with it); one reordered placement failed
   x_loop's operating point with no change of topology (the core's DC point is fragile).
10. **On the extraction the macro's operating point needs ngspice's transient fallback** (about 60
    s an op with the coupling capacitance, 12 s without), where the schematic converges by gmin
    stepping in 4.6 s.  Not solved: the macro's benches simulate the schematic core in CI
    (signoff/pending, core-extracted-macro).

### 2.9 benches
5. **The trim bench measured every corner at 3.3 V** after it was moved onto code.inc: its deck's
   own `.param vdd=3.3` came after the corner's header.  Seen as equal f0 at 2.7 and 3.6 V in a dry
   run.  Fix: the deck's vdd is the corner's (SIGNOFF_VDD).
6. **Six search runs, not sixteen.**  With every macro operating point at 4.6 s (12 s through the
   fallback), the sixteen-code search took most of CI's time.  Fix: a bisection on f0 (which falls
   with the code, checked), the same choice as the full search.
7. **modes gave no figure at tt and ss_cold** (`.ci/run` on a clean clone of commit 7057e17): the
   operating point of its four fixtures at once failed
   ("Transient op failed, timestep too small"), where one fixture's converges.  Fix: one fixture,
   set to each mode in turn (benches/modes_one.inc), each mode with its own operating point and
   bias guard: modes_ok = 4 at tt, ss_hot and ff_hot; at ss_cold the notch's .ac still failed its
   own operating point, and modes takes rshunt = 1 Gohm (1 nS a node) in its own deck: modes_ok = 4
   at the four corners.  The same in the trim bench broke the bias's ready detector (its nodes run
   on nanoamperes) at 7 of 10 mismatch samples: not taken there.

### 2.10 operating point
Runs by hand on copies of the trim deck of tt, -40 C, mismatch sample 5 (signoff sim of 5b9f0ee
failed there), and on 12 decks of the three failing samples at codes 0, 7 and 15.
1. **The -40 C samples fail all four of ngspice's methods.**  Newton and gmin stepping diverge (the
   R string's internal nodes past vmax, then NaN on every node); the transient operating point that
   follows starts from that state and ends in 'timestep too small'.  Seeding every node (.nodeset
   from a converged run) converges in 1 s, seeding only the bias's, the DVCC's, the TA's, the
   buffer's or the macro's own nets does not: no single block is at fault.  ngspice's itl1,
   gminsteps and srcsteps options did not help.
2. **Attempt 1 (landed, fa35138): the transient operating point in 10 ns steps** (`optran 1 1 1 10n
   20u 0` in code.inc).  Every -40 C sample of trim at tt and ss_hot (20) converges (signoff sim,
   trim, -40 C, 10 samples each).  `reset` puts optran's first three flags back, so the chain
   before it still runs on every operating point.
3. **Attempt 2 (branch wip-transient-op, not landed): the power-up operating point alone** (`optran
   0 0 0 10n 10u 0` after every reset, no Newton or stepping first) with ready read from each .ac's
   own operating point (`option keepopinfo`, the clamp inverter's vgs), so each point is solved
   once.  The 12 hard decks all converge (10 ns: 12 of 12; 20 ns: 11; 50 ns: 4; ngspice's default
   100 ns from the zero state: 4 of 12); trim at tt takes 92 s on the schematic and 125 s on the
   extracted core (was 6.5 min there).  Run only at tt and on the hard decks; not run in CI before
   it was set aside.
4. **Attempt 3: the power-up operating point alone, after the DVCC's and the buffer's
   new rounds were merged.**  On the extracted core (signoff sim of trim at tt, with a copy of
   signoff/biquad.toml that takes the core's layout) it ended in 'timestep too small' at code 0 of
   the search, at 27 C, on 4 of 10 mismatch samples and at the nominal tt point at 125 C, 2.7 V;
   with either merge alone the nominal point converged.  Runs by hand on one failing deck: 10 ns
   steps fail, 5, 20 and 50 ns converge, a supply ramp of 100 ns or 1 us fails, and so do
   `.option itl4=30` or `itl4=100` and `delmin=1e-20`; ngspice names xbuf.vbpab last.  The plain
   transient from zero (`tran 10n 10u uic`) of the same deck converges in 9 s.  Newton alone before
   the transient (`optran 1 0 0`) failed at every point tried (the transient then starts from
   Newton's NaN state).  A retry with another step inside the deck would leave ngspice's error
   line of the failed try, which voids a sign-off run.  Not landed; the cause is still not found.
5. **Newton, gmin and source stepping first, then the transient in 10 ns steps** (attempt 1's
   chain), with ready read from each .ac's own operating point (no second op) and the search
   interpolated on 1/f0 (about four codes): on the schematic core every one of the 78 trim runs of
   the locked points and samples converged, 20..50 s a run (signoff sim of trim at tt, ss_hot and
   ff_hot, -40 and 125 C, 10 samples, 5.6 min on 8 cores; it was about 105 s a run in CI).  On
   the extracted core the same chain failed at 3 of the first 31 runs ('timestep too small' in the
   fallback) and took 70..115 s a run.  Landed for the schematic (a6f791e); the macro's benches
   stay on the schematic core (signoff/pending, core-extracted-macro).

### 2.11 dvcc headroom (merged at 77dfe74)
The bias's unit current rose from 6.6 to 7.5 uA and the DVCC's cascode biases, tuned on the first
bias, left xm25 (zm's standing-current cascode) at -25.5 mV at ss_hot and xm42 at 42.5 mV at
ff_hot.  Landed: R31 355u, R49 296u, the nb units M10/M47/M14/M18/M26 20u/2u, M28/M30 13.5u/1u,
M27/M29 6.5u/0.5u, M34 3.5u/0.5u, M41/M42/M50 20u/0.5u: headroom_min_mv 169/122/125/124 at
tt/ss_cold/ss_hot/ff_hot (dvcc_dc runs on that branch).  Attempts that failed, from the branch's record:
1. **Widening only M28/M30** put xm27 in triode at ff_hot.
2. **Moving the vcp line alone**: with vcp fixed, xm25 and xm27 share about 215 mV, not enough
   for both at every corner.
3. **A lighter M34** cost the copies' headroom and gain_yx_300.
4. **A wider M12** cost 1..1.65 deg of X-loop margin.
5. **R49 alone** could not satisfy xm42 at ff_hot and xm7/xm8 at ss_cold together.
6. **R31 = 333u** made the operating point at vcm - 150 mV fail at ss_cold (dvcc_dc left that
   NaN out of headroom_min_mv instead of failing: the bench now exits 1 there).

### 2.12 buffer idle current and start-up (merged at 5cbedbc)
Landed: replica stacks at half a unit, output devices at 1.5 I_U, Cc 3.75 pF; a static start-up
order (held at the replica levels under the vout clamp while pd is high, live once pd is low and
its own bias detector sees over 40% of the unit current, off with vout floating and Cc kept
charged while the bias's ready comes early), in place of the old pd switches.  Idle current 288.5
uA at tt (was 313.9), vout's overshoot after ready 29.6..30.6 mV at the four corners (was
446..758), buffer_pm 62.4..67.9 deg (runs on that branch, schematic).  Nine failed attempts were reported
for that round, but their record was not kept, so they are not listed here one by one.  Known
from the notes kept: a start-up sequencer
with a latch and timer cut the overshoot to 38..52 mV but made the macro's operating point fail
at some trim codes (signoff/pending then, wake-glitch).

### 2.13 capbank (merged at 7039efe)
1. **Hold by rppd to the driven side (the review's proposal): not built.**  Cause: an open unit's
   1/(wC) is only 80..620 kohm at 1 MHz, so the rppd shows as a 1/R loss: at 7 Mohm each, Q falls
   1.3% at code 0 (ideal resistor, scratch run at tt) and the eight resistors take about 56,000 um2
   of rppd; at 1 Mohm Q falls 10%.  Fix: an m = 1 tgate ties each open unit's plate to the node
   (top): plate within 0.3 mV of bot at ff_hot, no Q loss, and the ff, 2.7 V, -40 C operating
   point converges.
2. **The bank's series switches were over their R_on budget.**  The MSB at m = 40 measured 158 ohm
   at ss, 2.7 V, 125 C against 100; no row saw it, since ron_series measures m = 72, the input mux.
   Fix: m = 9 a unit (MSB 72, 88 ohm); tgate_ron's comment now says its m = 72 covers the MSB too.
3. **Cutting the unscaled capacitance does not widen a binary bank's reach**: the span is 1 + 15
   times the largest step, capped by the 3% step limit near 1.45.  The bank was re-centred instead
   (both ends 1.05% and 1.08% from 1.00 MHz).
4. **The first re-centre overshot the span** (1.447, first steps 2.90% and 2.92%).  Cause: an open
   unit's leftover capacitance estimated at 20 fF by scaling with the switch; measured 17.5 fF, as
   the hold switch's share does not scale.  Fix: sizes refitted from that run (unit 13.3u, fixed
   part 30.073 units).

### 2.14 bias ready detector (a branch at 522d4c8, not merged and since lost)
The branch's cut: det pulled up by a replica of the core's own equation (seven PMOS units at vbp
under R_D = R_B, cascoded at vpc) against one NMOS unit at vbn (cascoded at vcn), so ready comes
only once vbn's current passes 0.877 I_U (0.875..0.878 over the corners); det held high in pd;
CDET (5u x 5u MIM, det to vdd).  On the schematic (runs on that branch): kick_mv 5.6 / 4.4 / 7.5 /
129 at tt / ss_cold / ss_hot / ff_hot (was 386 at tt; at ff_hot the window holds n1's own step),
t_wake_us 2.91 / 3.96 / 3.06 / 2.39 (was 2.27 / 3.19 / 2.50 / 2.01), startup ratios within
0.9999..1.000, idd_ua 289.1 at tt, the core's sign-off PASS with the planted layout fault's patch
regenerated (the rppd array's lines moved).  Failed attempts, from the branch's record:
1. **The uncascoded replica's threshold spread 0.82..0.96 I_U** (its devices' V_ds differed from
   the core's).  Fix: cascodes at vpc and vcn.
2. **rdy rose at vdd 0.85..1.2 V on a power-up ramp with pd = 0** (det starts at 0, now the ready
   side).  Fix: CDET; a 96 fF one cost 0.45 us of wake, 38 fF taken.
3. **The macro's operating point no longer converges by gmin stepping**: rdy switches along the
   gmin path (with det held by a source, gmin converges).  Removing the cascodes, 6 or 5 replica
   units, or an inverter before the Schmitt did not help.  Every operating point then goes through
   the transient fallback: 7 of 7 in a trim run, 75..126 s a run against 20..50 s (signoff sim of
   trim on main with the branch merged, 16 runs, shared machine), which would take CI well over
   30 minutes.  Not merged for that reason; ready-early stays on signoff/pending.

## 3. One ready edge, the operating point without aids, the macro on the extraction

### 3.1 bias ready detector and vbn's start
The detector of the first cut compared a vbp copy against four vbn sinks behind a Schmitt stage.
The review of the drawn core (E1) found rdy rising 45..163 ns after release with vbn near 0,
falling, and rising again 0.9..2.0 us later.  The start-up pulls vbp down long before vbn rises,
and vbn carries 1712 um2 of gate (1664 of them the DVCC's 52u/16u tails) fed by a few uA.
1. **Replica of the core's equation behind a Schmitt stage** (branch at 522d4c8, above): the kick
   fell to 4..8 mV, but every operating point then needed ngspice's transient fallback.  The
   Schmitt's static hysteresis makes the detector DC-bistable, a fold on the gmin path (E2).
2. **The first cut with only its hysteresis devices removed** (M20, M23), tried with the decks'
   node 0 at vdd: offset at tt still failed its operating point on 1 of 30 samples ('timestep
   too small' after the fallback), and rdy_edges read 2 at three of four wake points of tt.
3. **Replica against one vbn unit, no hysteresis, and a vbn booster** (375994e, drawn at
   91a50aa).  Seven PMOS units at vbp under R_D = R_B, meant to carry 0.877 I_U once vbp is final; one NMOS
   unit at vbn (MDN, cascoded at vcn, which comes from vbp) takes it; the excess e flows into the
   diode MDD, and p compares 4 e with a sixteenth of a vbp unit.  CF (rdy to p) speeds the edge
   without a second DC state.  The booster copies e and sources 8 (e - I_P/2) into vbn, so it
   fades near 0.47 I_U.  On the schematic, `signoff sim` of wake at tt, ss_cold and ff_hot, each
   at -40 and 125 C, 2.7 and 3.6 V: rdy_edges 1 everywhere, t_vbn_us 0.17..0.31 (was 1.55 at
   ss_cold), kick_mv 129.3..130.7 (n1's own 100 mV step and its overshoot), overshoot_mv
   29.7..30.7, t_wake_us 1.62..2.05.  startup with the macro's loads at the four corners: one
   edge on pd release and one on a 1 us ramp with pd low, t_rdy_us 0.30..0.66, the vbn and vbp
   sides at 0.888..0.989 of their final currents when rdy rises.
4. **Ready never came on one mismatch sample** (`signoff run` of 470c4f3 on the extraction: trim
   at -40 C, sample 10, on tt, ss_hot and ff_hot: "the bias did not report ready").  The seven
   units carry 0.941 I_U, not 0.877 (the square law gives 0.948), 6% under MDN's unit, and that
   sample's mismatch took the rest.  Six units (0.915 I_U): at ss_hot rdy rose with vbp's side
   at 0.842 of final, under the 0.85 asked.  Five units (0.87 I_U): 0.787 there.  Landed
   (3ed441e): five units, and CD (6u x 6u MIM, p to vss), which holds p back about 0.1 us while
   MCP charges it: both sides at 0.889..0.955 of final when rdy rises, t_rdy_us 0.41..0.78 at the
   four corners (startup, schematic); a 7u CD gave 0.911 and 0.59..0.85 us.
5. **The wake's overshoot_mv read 100..108 mV on the first run of the new start** (the bench now
   starts running, see below): the post read rdy's first high sample, at t = 0.  Fix: edges and
   overshoot are read after the release only, and the post fails if rdy is high at the release.

### 3.2 operating point without aids
The review (E2) traced two mechanisms: gmin stepping and rshunt return every node to node 0, so
the nodes beside R_B leak enough to starve the beta multiplier (ss_cold), and the Schmitt's
hysteresis folds the gmin path.  Removed here: the hysteresis (above), rshunt and the transient
fallback of code.inc.
1. **Node 0 at vdd** (benches/supply.inc: every source is referred to vss, node 0 is vdd), so
   that gmin returns the R_B side to its own rail.  The macro's running operating points then
   converged by gmin stepping at tt (trim with 20 samples at -40 and 125 C, modes, thd, noise,
   x_loop).  Offset's sample 29 at tt still went to ngspice's transient operating point: the
   first plain Newton step from zero lands where gmin stepping no longer converges, and
   `.option noopiter` (gmin stepping from the start) converged it in 2.8 s against 12.8 s through
   the fallback, with the same solution.  gminsteps, srcsteps, itl1, pivtol or gmin = 1e-14 did
   not help there.  The same deck with node 0 at vss: 79 s, and NaN.
2. **The operating point asleep has no DC solution that gmin stepping finds.**  With pd = 1 the
   whole macro's operating point failed gmin and source stepping at tt, 27 C, and at every -40 C
   point tried, with either detector.  A final gmin of 1e-14 converged it at 27 and 125 C, not at
   -40 C; 10 Gohm from every net of every subcircuit to vss did not rescue gmin stepping
   (source stepping then did); noopiter did not help.  Cause: asleep, about 40 nets (the DVCC's
   tails t1, t2 and its copies' sources sx, szp, nzr; the TA's and buffer's cascode and mirror
   nets; the bias's dn, dp2, vpc) are held by junction leakage alone, which is smallest at -40 C;
   their voltages move by up to 3 V between rshunt = 1e10, 1e12 and none.  On silicon they keep
   what the last active period left them.  Fix in the benches: wake, sample, iq and dvcc_dc start
   from the running operating point and raise pd at 0.1 us (wake sleeps 1.9 us before its
   release, sample 0.9 us, iq 9.9 us).  The DC state asleep is left undefined; pd holds on those
   nets would define it (not built).

### 3.3 the macro on the drawn core's extraction
1. **119 extracted nets with only sign-off's 1e15 ohm Rfloat** (names like net_0_42_93) made
   every factorisation about 40 times slower (trim at tt, 27 C: 382 s a run).  They are one per
   rppd unit (103 in the DVCC, 16 in the array of R, R_B and the old detector's sink): Magic puts each rppd body's
   area capacitance to the substrate (2.6 fF for a 15.1 um unit, 3.8..4.4 fF for the 25..27.5 um
   units) on a node of its own, joined to neither terminal.  Nothing in the layout to tie.  The
   body capacitance is lost from the resistors' nets (about 10 fF along R's four units).
   `.option pivtol=1e-20`: 78 s a trim run with the same figures (code 7, f0 0.99692 MHz,
   q 1.0191, supply 0.185% at tt on the extraction).
2. **The low-pass response at 10 MHz on the extraction: -27.7..-28.2 dB against the -30 dB that
   the modes bench asks** (function row 3 of 4 at every corner, `signoff run` of 470c4f3; the
   schematic gives -33.4).  In low-pass mode n1 falls past f0 only as the X path (1/R) and the
   TA path (gm) cancel, so any extra error current into n1 shows.  Taking the extraction's
   coupling capacitances out net by net (scratch decks at tt) found it: 13.2 fF between the
   DVCC's gain node g and zm's mirror diode zmd, on adjacent Metal3 tracks over 91 um; without
   zmd's couplings -34.7 dB.  C_c alone (6u down to 3.5u) moved it by under 1 dB.  Fix (3ed441e):
   g and zmd take channel tracks with empty neighbours.  That removed capacitance from g too, so
   the X loop's margin fell to 52.3 deg (54.3 MHz); C_c 7u (was 6u) gives 57.7..61.8 deg at
   44.4..55.2 MHz and -30.7..-31.3 dB at 10 MHz over the four corners (signoff sim of modes and
   x_loop on the extraction).

### 3.4 benches
1. **dvcc_dc's power-down check was the wrong way round** once its operating point asleep became
   a transient (470c4f3): it called a run failed when ngspice's strcmp of the plot names returned
   1, not when it returned 0 (no new plot).  It passed because strcmp returned another nonzero
   value for the two names.  Fix (334dab6): fail on 0, as the deck's other analyses do.
2. **The tgates were sized by m= on the project's own subcircuit** (1 to 72 units), which ngspice
   can drop.  Repeating the instances would have put about 2,300 more MOS in the macro (612
   units of four), several times its own count.  Fix (47359cd): tgate takes a parameter units
   that sets the kit devices' m and its enb wire load; the Makefile writes the symbol's
   parameters on the .subckt line, which xschem does for a cell netlisted as a child but not as
   the top.  tgate_ron, modes and noise at tt on the extraction gave the same figures to the
   printed digits.

## 4. The crossings, the TA pair beside its gm reference, and the house style

`make crossings` ran each block's shortest bench at eight crossings of process, passives, supply
and temperature (doc/crossings.md).  The misses it found, and the faults met while mending them,
are listed here.

### 4.1 bias
1. **rdy rose with vbp's loads at 0.840 of their final current at ss MOS, bcs passives, 2.7 V,
   125 C** (startup gave no figure there, `make crossings` at 0e07d68).  Cause: CD, the delay on
   p, is charged by MCP with a sixteenth of I_U.  With bcs capacitors and the higher I_U of bcs
   resistors the delay shrinks, while vbp's line still settles at slow-MOS speed.  Fix (93ea57e):
   CD 8u x 8u (was 6u x 6u): 0.885 of final there, and t_rdy_us 0.94 at ss_cold against the
   1 us budget (startup, schematic bias).  The 8.5u square gave 0.896 but 0.98 us at ss_cold.

### 4.2 layout
1. **The TA pair sat 8..10 devices from its gm reference MP1** (review of the drawn core, E5),
   and MP1 was one 24u finger against the pair's 12u halves.  Fix (d49689d): MP1 as two 12u/2u
   halves placed M1 M2 MP1 MP1 M2 M1 at the centre of the vbp array, the tail sources mirrored
   about it, the K = 9 and replica groups ordered onto the same centroid (407.62 um, MP2 at
   407.66, MR at 407.53).  gmr on the core's extraction 0.998..1.007 (was 1.001..1.010).
2. **A Tcl error in layout/core.tcl left Magic's exit status at 0**, so the Makefile's check never
   fired and the failure showed only as a missing GDS further on.  Fix (3bc1c13): `make layout` searches the
   log for the error and requires a new core.gds.

### 4.3 dvcc
1. **headroom_min_mv -109.1 at ss MOS with bcs passives, 2.7 V, 125 C** (`make crossings` at
   0e07d68; every other crossing and corner 116 mV or more).  XM25, the cascode of zm's standing
   source, was at -109 mV, XM20 at -39, and the vcn cascodes XM13, XM17, XM23 at 46, while the
   sinks below them had 250..283 mV.  Cause: the cascode biases are V_gs + I_U R, and with the
   constant-gm bias every I R drop and every overdrive scales as 1/(mu R), which doubles from
   cold with wcs passives to hot with bcs ones (I_U R31 0.52 V and 1.03 V), while x, zp and zm
   sit at vdd/2.  The sinks' excess doubled with it and the cascodes lost it.  The macro still
   met every specification row run there (f0 0.987 MHz, Q 1.006, THD -72 dB, noise 134 uVrms).
   Fix (8203aa7): cascodes 0.5u long (their V_dsat at 1u took the room), sinks and mirrors
   shorter, zm's standing-source PMOS cascodes M27, M29 on a line of their own, vcph, I_U R34
   above vcp, and R31, R33 re-cut: 107.7 mV there (the input tail M6 at vcm - 150 mV the least),
   core sign-off PASS.  The crossing is kept as the sign-off corner ss_bcs_hot.

### 4.4 benches
1. **The noise bench's block shares were wrong on the extracted core**: dvcc, bias, ta and r read
   0% and other 87% at tt since the macro's benches moved onto the extraction.  Cause: the
   shares matched the schematic's instance names (.xcore.xdvcc.), and extraction names devices
   X0, X1 and so on.  Fix (211a88a): biquad.blocks gives each extracted device the block of its nets,
   with unnamed nets joining a resistor's units.  At ss MOS, bcs, 2.7 V, 125 C: dvcc 70.5%,
   ta 10.9%, buffer 11.4%, r 5.4%, switches 1.6%, bias 0.1%, other 0.1%.
