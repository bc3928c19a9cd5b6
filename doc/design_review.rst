.. ==========================================================================
.. design_review.rst -- review findings, fixes and covering runs
.. ==========================================================================

===========================
tupelo-biquad design review
===========================

1. Reviews and severity
=======================

The plan was reviewed before any circuit was drawn, and the design again at
each landing: after the whole macro ran on first-cut transistors, and after
the core was drawn. Each finding below came with a failing case worked
through the plan or simulated. The tables give that case, its severity, the
fix (or the reason for none) and the test or run that covers it, with its
latest result.

Severity is graded as follows.

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - Severity
     - Meaning
   * - high
     - A limit of the specification is missed, or the macro loses its
       function, at a corner or in a use the specification allows.
   * - medium
     - A limit is met only with no margin, or a figure can be wrong
       without any check failing.
   * - low
     - A margin, a record or a user's convenience; no limit at stake.

"Schematic" means the leaf cells' xschem schematics. "Extracted core" means
the drawn core's extraction (capacitance only) with the buffer, the switches
and the capacitor banks from their netlists. The runs are named by commit.
"Dry run" is ``signoff run signoff/biquad.toml -j 8`` at 3ed441e (SIGNOFF
OPEN, 29 of 30 rows met, model_f0 open), read from its run folders; "CI" is
the ``.ci/run`` on a clean clone that the README names.

2. Review of the plan
=====================

The plan's review found seven faults and one lesser one, listed in the
following table.

.. list-table::
   :header-rows: 1
   :widths: 8 24 7 22 19 20

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Latest result
   * - R1 TA sign
     - TA in+ on n2 gives n1 +gm v(n2), a right-half-plane pole, so n1
       and n2 run to the rails in every mode.
     - high
     - TA inp = vcm, inn = n2 (the sign is written beside the pair).
     - ``benches/modes.sp`` node_dev_mv (row op_nodes, 20 mV at most);
       row function_typ
     - Met. node_dev_mv 0.9..2.0 mV, modes_ok = 4 at every corner (CI,
       extracted core).
   * - R2 trim reach
     - res and cap both wcs or both bcs span f0 by 1.494, and the
       unscaled node capacitance compresses a linear 4-bit bank to about
       1.42, so one process end misses by 2.7..3.3%.
     - high
     - Units sized on the total node capacitance, unscaled capacitance
       kept small, tt near code 6.4.
     - ``benches/trim.py`` prints f0 at codes 0 and 15 at 27 C, 3.3 V
     - Met within the 1.5% asked. Code 0 on ss/wcs 0.992 MHz, code 15 on
       ff/bcs 1.013 MHz (``make pex`` at 3ed441e, extracted core).
   * - R3 f0 budget and rppd drift
     - rppd drifts -0.96/+2.05% over -40..125 C, and the plan's terms
       summed to -9.7% at ss, 125 C, 2.7 V, below 0.92 MHz.
     - high
     - Budget rebooked to -7.0/+6.0%, tracking and supply terms held to
       2.5%.
     - Row f0_trimmed at twelve points;
       ``tests/test_kit.py::test_rppd_temperature``
     - Met. f0_trimmed 0.968..1.021 MHz (dry run, extracted core); the
       rppd check passes in pytest (-0.83% and +1.85%).
   * - R4 headroom hot
     - With a constant-gm bias overdrives grow about 1.5 times at 125 C,
       so a tail sized cold falls into triode at ss, 2.7 V, 125 C.
     - high
     - The fourth locked corner ss_hot; every tail and mirror keeps
       V_ds - V_dsat of 100 mV.
     - ``benches/dvcc_dc.sp`` headroom_min_mv (row headroom, 100 mV at
       least) at every corner
     - Met. 107.7..222.7 mV over eight crossings of process, passives,
       supply and temperature, the least at ss MOS with bcs passives,
       2.7 V, 125 C, now the corner ss_bcs_hot (``make crossings`` at
       8203aa7, schematic DVCC; -109.1 mV there before the DVCC's
       cascodes were re-cut).
   * - R5 clamps open on pd
     - One pd edge opened the n1, n2 clamps while the bias started, and
       copies following vbn kicked a 10 pF node by 0.4..1 V.
     - high
     - The bias gives rdy from an analog detector, and the clamps open on
       it.
     - ``benches/wake.sp`` kick_mv (row kick, 150 mV at most)
     - Met. 127.4..130.7 mV at the twelve wake points (dry run, extracted
       core), which is the 100 mV step with its Q = 1 overshoot.
   * - R6 Q terms
     - 200 ohm switches lower Q by 2.6%, and a 30 MHz X loop lags 1.9 deg
       at 1 MHz.
     - medium
     - Series switches 100 ohm at most; X loop 45 MHz or more.
     - Rows ron_series and q; ``benches/x_loop.sp`` ugf_mhz, lag_deg
     - Met. ron_series within 100 ohm (CI); X loop 44.2..55.0 MHz, lag
       0.74..1.24 deg (dry run, extracted core). The 44.2 MHz at one corner
       misses the 45 MHz budget while the lag, the term Q sees, stays
       under the 1.5 deg booked.
   * - R7 noise at 125 C
     - 80 uVrms over 10 kHz..10 MHz is 25 nV/rtHz, and at 125 C the
       budgets reached 147 uVrms against 150.
     - medium
     - Budgets stated at 125 C, buffer 60 uVrms, core 100 uVrms.
     - ``benches/noise.sp`` vn_uvrms and vn_buf_uvrms (stretch row noise);
       ``tests/test_kit.py::test_rppd_thermal_noise``
     - Met (CI, extracted core; the README has the figures). The rppd 4kTR
       check passes in pytest within 3%.
   * - Offset path
     - Only zp's offset current reaches n1; zm's lands on n2 as i_os/gm.
     - low
     - Fixed in the plan.
     - Stretch row offset (30 samples)
     - Met (CI; the README has the figure).

3. Second review
================

Three cases were added to the plan after its review.

.. list-table::
   :header-rows: 1
   :widths: 8 24 7 22 19 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Latest result
   * - 1 sleep entered from active
     - Power-down reached from the running state leaves the DVCC's
       outputs conducting.
     - high
     - A pd input on the DVCC pulls its output gates off.
     - ``benches/iq.sp`` ipd_after_ua (row sleep_after_active, 2 uA at
       most)
     - Met (CI, extracted core; the README has the figures).
   * - 2 a macro that never wakes
     - A bias cell with a zero-current state can stay off after pd is
       released.
     - high
     - Start-up injector on pd release; the wake bench fails unless rdy is
       high and vout final.
     - ``benches/wake_post.py``; row wake_final (70..130 mV)
     - Met. final_mv 97.0..98.5 mV (dry run, extracted core).
   * - 3 the model's f0 error
     - A signed error lets a model 10% low pass a 2% row.
     - high
     - f0_err_pct = 100 abs(f0_model - f0_transistor) / f0_transistor.
     - The error model and its bench
     - Not built yet (``signoff/pending``: error-model,
       biquad:spec:model_f0).

4. Review of the first landing
==============================

The review of the whole macro on first-cut transistors found seven faults
and five lesser ones, listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 8 24 7 22 19 20

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Latest result
   * - D1 noise from copies and bias
     - 178..253 uVrms against 150, 72% from the DVCC's class-A copies and
       20% from the bias through zm's standing current.
     - high
     - zm's standing current from the same vbn reference; rppd
       degeneration on mirrors, copies and sinks.
     - ``benches/noise.sp`` share_BLOCK_pct and vn_uvrms
     - Met (CI, extracted core; the README has the figures). The shares
       on the extraction come from each device's nets (``biquad.blocks``):
       DVCC 70.5%, bias 0.1% at ss, bcs, 2.7 V, 125 C.
   * - D2 offset mode, zm's error
     - The bench measured low-pass; band-pass sat +14 mV off from zm's
       standing-current error.
     - medium
     - zm re-referenced; the bench measures band-pass, low-pass beside it.
     - ``benches/offset.sp`` vos_mv, 30 samples; ``dvcc_dc``
       zm_offset_ua
     - Met. Offset 3 sigma -16.4 mV (CI, extracted core); zm_offset_ua
       -0.0014 uA with no mismatch (schematic).
   * - D3 f0 on slow parts
     - Trim at its stop on ss/wcs, supply term 2.1..2.9%, and one
       mismatch sample at 0.915 MHz at ss, 125 C, 2.7 V.
     - high
     - TA and its gm reference at equal source and body potentials; bank
       re-centred; supply term held to 1%.
     - Rows supply_term, f0_mismatch, q_mismatch; ``benches/gm_track.sp``
     - Met. f0_mismatch 0.951..1.047 MHz, q_mismatch 0.986..1.069 (dry
       run, extracted core); supply_pct 0.148..0.214% (``make pex`` at
       3ed441e).
   * - D4 benches at the typical code
     - Benches ran at code 6 everywhere; a slow part runs at 0 and a fast
       one at 15.
     - medium
     - Every whole-macro bench runs the trim search of its own corner and
       sample.
     - ``benches/code.inc``; each bench prints code
     - Met. Code 7 at tt, 0 at ss, 15 at ff (dry run).
   * - D5 bias not proven running
     - An operating point at the zero-current state gives 0 mV offset and
       almost no noise, and passes.
     - high
     - Each bench gives no figure unless the bias is within 10% of a
       started reference.
     - ``benches/bias_guard.inc``; ready checked in the trim search
     - Met. With the start-up injector removed on a copy, offset gave no
       figure; every guard in the dry run passed.
   * - D6 sampling load
     - A 5 pF sampler reset to vss leaves vout 2.4..3.1 LSB off at the end
       of a 300 ns track.
     - high
     - A class-AB output stage.
     - ``benches/sample.sp`` err_lsb (row sample_settle, 0.5 LSB)
     - Met (CI, extracted core; the README has the figures).
   * - D7 stale trim figure
     - A failed operating point left the previous code's raw file under
       the next code's name, and the bench printed it with exit 0.
     - high
     - trim.py fails on an error in either stream and on a raw file that
       is not its own analysis.
     - ``tests/test_trim.py``
     - Met. pytest passes (CI).
   * - Output clamp before buffer bias
     - vout jumps 160..311 mV past its final value on wake.
     - low
     - The buffer's pd is the bias's rdyb.
     - Row wake_overshoot (50 mV at most)
     - Met. overshoot_mv 30.1..30.9 mV (dry run, extracted core).
   * - Unselected trim plates float
     - Switching a bit while running dumps up to 3.3 pC into n1 or n2.
     - low
     - Each open unit's bottom plate is tied to the node by a one-unit
       switch. The rppd hold proposed would cost Q (1.3% at 7 Mohm) and
       about 56,000 um2.
     - The capacitor bank's design runs (not kept)
     - Plate within 0.3 mV at ff_hot; n1's step -35/+5 mV (schematic).
   * - Probes on the extraction
     - startup.sp reads device probes, and x_loop breaks the loop between
       x and xs, which the core joins.
     - medium
     - x_loop breaks the core between its ports; probes go through
       ``benches/core_nets.inc``.
     - Row x_loop_pm on the extracted core
     - Met. 57.1..61.2 deg (dry run, extracted core).
   * - Restart of a collapsed core
     - The start-up restarts a collapsed core only on a pd pulse or a
       supply ramp.
     - medium
     - The start-up senses vbn and injects while the core is off.
     - ``benches/startup.sp`` (row restart, 0.95..1.05)
     - Met. ibias_ratio_restart 1.000 at every corner (CI).
   * - pd glitch, early rdy
     - pd has no glitch filter, and rdy rose long before vout was valid.
     - low
     - rdy fixed under E1. No glitch filter, because pd is a static pin
       of the MCU; the datasheet states the wait.
     - See E1
     - rdy: met (E1). Glitch filter: not built.

5. Review of the drawn core
===========================

The review of the drawn core (landing of 8f43b92) found five faults and
four lesser ones, listed in the following table, with one more found while
mending them.

.. list-table::
   :header-rows: 1
   :widths: 8 24 7 22 19 20

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Latest result
   * - E1 ready rises twice
     - rdy rose 45..163 ns after release with vbn near 0, fell, and rose
       again; kick_mv 170..394 at the locked corners.
     - high
     - A detector on a replica of the core's equation with no static
       hysteresis; a booster charges vbn.
     - wake rdy_edges, kick_mv, overshoot_mv, t_vbn_us (rows rdy_edges,
       kick, wake_overshoot, vbn_start); startup rdy_edges_ramp (row
       ready_once_ramp)
     - Met (dry run, extracted core, twelve points). One edge everywhere,
       kick_mv 127.4..130.7, t_vbn_us 0.21..0.47 (limit 0.5).
   * - E2 gmin path folds
     - Trim at tt, -40 C and ss_cold samples failed Newton and gmin
       stepping; 3 of 31 trim runs on the extraction failed.
     - high
     - No static hysteresis; node 0 of the decks at vdd; no rshunt or
       transient fallback; pivtol for the rppd body nets.
     - No transient-fallback note in CI; every bias guard
     - Met (dry run). The power-down state has no DC solution at -40 C
       (nets held by leakage alone), so wake, sample, iq and dvcc_dc
       raise pd from the running state.
   * - E3 start-up bench loads
     - startup.sp loaded vbn with 320 um2 of gate (the macro 1712) and
       showed one clean edge where the macro had three.
     - medium
     - The bench carries the macro's loads, counts rdy's edges and needs
       both sides within 15% of final.
     - Rows ready_once, startup, restart
     - Met. One edge, both sides 0.889..0.955 of final at rdy's rise (dry
       run).
   * - E4 extraction outside CI
     - f0 and Q on the extracted core were shown only by ``make pex``.
     - medium
     - The core's layout key in ``signoff/biquad.toml``.
     - Every macro row in CI
     - Met. f0_trimmed 0.968..1.021 MHz, q 1.012..1.037 (dry run,
       extracted core).
   * - E5 TA pair away from MP1
     - The TA pair sat 8..10 devices from MP1, and the K groups' centroid
       at 7.7 units against MP1's 8.
     - medium
     - MP1 as two 12u/2u halves, the TA pair's finger, in the order
       M1 M2 MP1 MP1 M2 M1 at the vbp array's centre; the tail sources
       mirrored about it; the K = 9 and replica groups ordered onto its
       centroid.
     - ``layout/core.tcl`` prints each group's centroid; DRC, LVS and
       x_loop_pm in ``signoff/core.toml``
     - Met. Centroids of MP1, the TA's M1 and M2 and the tail at
       407.62 um, MP2 at 407.66 um and MR at 407.53 um; DRC and LVS
       clean, gmr 0.998..1.007 (core sign-off at d49689d, layout).
   * - Q over the codes
     - Q moves 1.3% over the sixteen codes.
     - low
     - None. Q is held at the chosen code by the row q.
     - Row q
     - Met. 1.012..1.037 (dry run, extracted core).
   * - Low-pass offset at ss_cold
     - wake's final value 78..108 mV for a 100 mV input over ten samples,
       near the 70 mV floor of wake_final.
     - low
     - None needed beyond D2's fixes.
     - Row wake_final
     - Met. 97.0..98.5 mV with no mismatch (dry run); the mismatch spread
       was not rerun.
   * - X loop under budget
     - 44.5 MHz on the extraction against the 45 MHz budget.
     - low
     - g and zmd on tracks with empty neighbours; C_c 7u.
     - Row x_loop_pm; x_loop ugf_mhz
     - 44.2..55.0 MHz, lag 0.74..1.24 deg (dry run). The budget is missed
       by 0.8 MHz at one corner; the lag stays within its 1.5 deg.
   * - Records outside the design's terms
     - Project files named the work's organisation instead of the design.
     - low
     - Reviews named by title and finding, runs by commit.
     - Reading of the files named
     - Done in the README, ``signoff/pending`` and the documents.
   * - Low-pass at 10 MHz (found while mending)
     - -28 dB at 10 MHz on the extraction, from 13 fF between g and zmd.
     - high
     - g and zmd on tracks with empty neighbours.
     - modes low-pass test (row function)
     - Met. -30.9..-31.4 dB (dry run, extracted core).
   * - Ready held low by mismatch (found while mending)
     - With seven replica units, ready never came in 3 of 60 mismatch
       runs at -40 C.
     - high
     - Five replica units and the delay capacitor CD.
     - f0_mismatch and q_mismatch runs, each checking ready
     - Met. 60 of 60 runs report ready (dry run).

6. Review of the pin table
==========================

The review of the landing of cde86ca found one fault in the README's pin
table, listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 8 24 7 22 19 20

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Latest result
   * - Pin conditions unstated
     - A 10 kohm vcm source misses Q; pd at 1.2 V misses power-down
       current.
     - high
     - Pin table states vcm's source impedance and the control levels.
     - Reading of the README
     - Done (section 2); not simulated by the project.
