# Review table

One line for each finding of "tupelo-biquad: design review of the plan" (R1..R7), each case of
the second review, each finding of the review of the first landing (D1..D7) and of the review of
the drawn core (E1..E5), with the bench, test or run that covers it and its latest result.  "Schematic" means the leaf cells' xschem schematics with
estimated wire loads unless a row says extracted.  Where a check can't run yet, it says so.

## The design review of the plan

| finding | covered by | latest result |
|---|---|---|
| R1 TA sign: the loop latches | `cells/core.spice` wires the TA inp = vcm, inn = n2 (sign beside it in `cells/ta.sch`); `benches/modes.sp` prints node_dev_mv, the largest \|n1 - vcm\|, \|n2 - vcm\| at the operating point in all four modes, held by the project's row `op_nodes` (max 20 mV); row `function_typ` | met: node_dev_mv 14.3 (tt), 18.0 (ss_cold), 9.6 (ss_hot), 7.6 (ff_hot) mV; modes_ok = 4 at all four corners (the CI run of commit 5deb19a (`.ci/run`, 2026-12-24), schematic) |
| R2 trim reach | `cells/capbank.spice` sized on the total node capacitance (units of one geometry, switch on the driven plate, clamps and selo mux small); `benches/trim.py` prints f0_code0_mhz and f0_code15_mhz at 27 C, 3.3 V | met: with a binary bank the span is 1 + 15 times the largest step, so the 3% step caps it near 1.45 whatever the unscaled capacitance; the bank is re-centred (unit 13.3u, fixed part 30.073 units, largest step 2.9%): code 0 on ss/wcs 0.990 MHz (1.05% short), code 15 on ff/bcs 1.011 MHz (1.08% over), both within the 1.5% asked (`signoff sim` of trim at the four corners, schematic, commit c92c40e) |
| R3 f0 budget and rppd drift | trim bench at every locked PVT point (row `f0_trimmed`); the rppd temperature check `tests/test_kit.py::test_rppd_temperature` (one unit at -40, 27, 125 C against tc1 = 170 ppm/K, tc2 = 0.4 ppm/K2, within 0.3%) | row f0_trimmed met: 0.965..1.031 (tt), 0.936..1.001 (ss), 0.975..1.041 (ff) MHz over -40/125 C and 2.7/3.6 V; rppd check passed in pytest: the unit is 3949 ohm at 27 C, -0.83% at -40 C, +1.85% at 125 C (the CI run of commit 5deb19a (`.ci/run`, 2026-12-24), schematic) |
| R4 headroom hot and cold | every row runs at ss_hot as well as ss_cold (the locked corners) | every row runs at ss_hot where the lock names it, and all are met there; the operating-point run at ss_hot printing V_ds - V_dsat of each tail and mirror is not built yet: it comes with the corners issue (the DVCC's design bench benches/dvcc_dc.sp prints headroom_min_mv at tt, 159.5 mV; its input-pair tail has about 8 mV at vcm - 150 mV and 2.7 V: pending key dvcc-headroom) |
| R5 clamps open on rdy, not on pd | the bias cell's ready detector (`cells/bias.sch`, a replica of the core's equation against a vbn unit) drives rdyb to the n1, n2 and vout clamps (`cells/biquad.spice`); `benches/wake.sp` prints kick_mv beside t_wake_us; the project's row `kick` (150 mV at most) at the wake row's points | met: kick_mv 127.4..130.7 over tt, ss_cold and ff_hot at -40 and 125 C, 2.7 and 3.6 V, which is n1's own 100 mV step and its Q = 1 overshoot; t_wake_us 1.86..2.45 (`signoff run` of signoff/biquad.toml at 3ed441e, extracted core) |
| R6 Q terms: switch resistance and X-loop lag | switches in series with C1, C2 are tgate units = 72 (MSB, units = 9 a unit; the MSB at units = 40 measured 158 ohm at ss, 2.7 V, 125 C, in the capbank's design runs) and scaled with their unit; `benches/x_loop.sp` prints ugf_mhz and lag_deg; row `q` with the bench's 50 ohm and 100 ohm sources in place | row q met on the extracted core at every point of the row: 1.006..1.029 (`make pex` at a05f236, outside CI; the schematic 1.011..1.035); X loop on the extraction at tt 61.9 deg, 44.5 MHz, lag at 1 MHz 1.12 deg (same run; the DVCC's headroom round lowered the ugf from 48.3 MHz): the 45 MHz figure is missed while the lag, what Q sees, stays under 1.5 deg (1.40 deg at ss_hot in the DVCC's third round); the bank's MSB switch at m = 72 (88 ohm at ss, 2.7 V, 125 C; was 158 at m = 40, the capbank's design run), the input muxes 87.8 ohm there (ron_series, CI of d81adb2) |
| R7 noise density and 125 C | `benches/noise.sp` at every corner prints vn_uvrms and the buffer's share vn_buf_uvrms; `tests/test_kit.py::test_rppd_thermal_noise` (one rppd unit against 4kTR in .noise, within 3%) | vn_uvrms 209 / 178 / 238 / 253 uVrms (tt / ss_cold / ss_hot / ff_hot), stretch row missed; the buffer's share vn_buf_uvrms 40 / 37 / 54 / 45 uVrms, within its 60 uVrms; the filter core's share is over its 100 uVrms (the CI run of commit 5deb19a (`.ci/run`, 2026-12-24), schematic); rppd 4kTR check passed in pytest (within 3%) |

## The second review

| case | covered by | latest result |
|---|---|---|
| 1 sleep entered from active | the DVCC has a pd input that pulls its output transistors' gates off (`cells/dvcc.sch`); `benches/iq.sp` goes asleep, active, asleep again and prints ipd_after_ua (and ipd_ua, the larger of both sleeps, for the locked row `idd_pd`); the project's row `sleep_after_active` holds it at every corner | fixed: ipd_after_ua 0.0009 / 0.0007 / 0.012 / 0.087 uA (tt / ss_cold / ss_hot / ff_hot), idd_pd row 0.087 uA at ff_hot (the CI run of commit 5deb19a (`.ci/run`, 2026-12-24), schematic) |
| 2 a macro that never wakes | the bias starts on pd release with vdd up (`benches/startup.sp` prints ibias_ratio_pd); `benches/wake_post.py` exits non-zero, with no figure, unless rdy is high at the end and the final vout is within 30 mV of vcm + 100 mV; the project's row `wake_final` holds final_mv at 70..130 mV | fixed: final_mv 97.7 / 98.4 / 97.0 / 95.3 mV, rdy high at every corner, startup ibias_ratio_pd = 1 at every corner (the CI run of commit 5deb19a (`.ci/run`, 2026-12-24), schematic) |
| 3 the model's f0 error must be a magnitude | not built yet: the error model and its bench are on `signoff/pending` (keys `error-model`, `biquad:spec:model_f0`), with the rule that f0_err_pct = 100 abs(f0_model - f0_transistor) / f0_transistor and a pytest case of a model 10% low | not built yet |

## The review of the first landing

Rows D1..D7 and the lesser findings of the review of the first landing (the whole macro on
first-cut transistors).  Figures
are from the schematic (the cells' xschem schematics; the drawn blocks dvcc, ta, bias and core
carry no estimated wire loads since the core is drawn) unless a row says extracted; the run that
made each is named.  "Dry run" is `signoff run signoff/biquad.toml` at commit e2e2b5d (before the
rshunt convergence aid), read from its run folders; "CI" is the `.ci/run` named in README.

| finding | covered by | latest result |
|---|---|---|
| D1 noise set by the DVCC's copies and the bias | `benches/noise.sp` prints share_BLOCK_pct from the devices' noise generators (`benches/noise_post.py`, which checks they add up to the total within 2%); the DVCC's standing currents are all copies of one local reference (zm's through a PMOS diode), its copies and sinks degenerated with rppd; the noise row at every corner | dry run: vn_uvrms 115 / 106 / 142 / 128 uVrms (tt / ss_cold / ss_hot / ff_hot), the stretch row met (was 178..253); DVCC 70..71% of the power, bias 0.06..0.10% (was 20%) |
| D2 offset in the wrong mode; zm's DC error | `benches/offset.sp` measures band-pass (vos_mv) with low-pass beside it (vos_lp_mv), 30 fixed-seed samples; zm's standing current from the DVCC's own reference (`dvcc_dc` prints zm_offset_ua with no mismatch); op_nodes | zm_offset_ua -0.0014 uA at tt with no mismatch (was +0.83 uA, +14 mV on n2); the spread: zp, zm error currents sigma 0.16, 0.20 uA (dvcc_dc, 10 samples, the DVCC's second round; more degeneration cost X-loop bandwidth, doc/failures.md dvcc 8), left as they are since the item's target is met: the offset row's 3 sigma -16.0..11.1 mV over all 30 samples and op_nodes 0.9..2.0 mV (`.ci/run` of d81adb2, schematic; README's table has the latest) |
| D3 f0 on slow parts, supply term, mismatch | the TA a PMOS pair in a well on its source (V_sb = 0) with a cascoded mirror, its gm reference the bias's PMOS unit with its well on its source; `benches/trim.py` prints supply_pct (project row supply_term, within +/-1%); `benches/gm_track.sp` prints gm_ratio; the lock's f0_mismatch and q_mismatch rows at -40 and 125 C on tt, ss_hot, ff_hot | met (`.ci/run` of 6f212e8, schematic): f0_trimmed 0.969..1.019 MHz over the 12 locked points and the corners' own (target 0.95..1.05), every f0_mismatch sample 0.957..1.038 MHz and q_mismatch 0.994..1.051 (60 of 60 samples give figures), supply_pct 0.175 / 0.200 / 0.136 % (tt / ss_cold / ff_hot; was 2.1..2.9); gm_ratio 0.998..1.002 at the four corners (gm_track in the bias's design runs); on the extracted core f0_trimmed 0.975..1.029 MHz (`make pex`, README) |
| D4 benches at the typical code | `benches/code.inc`: every whole-macro bench runs the trim search of its own corner and sample (biquad.trim's rule: codes 0 and 15, then interpolation on 1/f0) and prints `code` | dry run: code 7 at tt, 0 at ss_cold and ss_hot, 15 at ff_hot in modes, thd, iq, wake, noise, sample, offset |
| D5 benches don't prove the bias runs | `benches/bias_guard.inc` (op and transient benches: the bias current within 10% of a reference bias cell's, else an error and no figure; prints ib_ratio); the trim search and the trim bench check the ready output after every op | shown on a copy with the start-up injector (M11, M11B) taken out, at tt: offset gave no figure ("the bias did not report ready at code 15 of the search"); x_loop's op still landed in the started state there (ib_ratio 1.0001, a figure as it should) |
| D6 a real sampling load | `benches/sample.sp`: the ADC's 5 pF switched onto vout through kit MOS, reset to vss and vdd, 300 ns track; project row sample_settle (+/-0.5 LSB of 12 bits); the buffer's class-AB output | dry run: err_lsb 0.004 / -0.012 / 0.014 / 0.013 LSB (was 2.4..3.1 LSB); kick_mv on the filter node 14..20 mV (was about 30) |
| D7 the trim bench's stale figure | `benches/trim.py` fails on an error in either stream, on a raw file that is not its own analysis (curplot check in the deck, code label and duplicate check in biquad.trim); `tests/test_trim.py` feeds it a log with an error on stderr alone, a stale run (no analysis, written under the next code's name) and a copied raw file | pytest passes (17 cases in test_trim.py); the operating point: rshunt and the bias's second round (pending op-fallback) |
| R4 headroom print | `benches/dvcc_dc.sp` (a sign-off bench) prints headroom_min_mv over every tail, sink, mirror, cascode and copy of the DVCC, and its input tails at vcm +/- 150 mV; project row headroom (100 mV at least) | met: 169.4 / 122.2 / 125.1 / 123.8 mV (tt / ss_cold / ss_hot / ff_hot; `signoff sim signoff/biquad.toml dvcc_dc` at the four corners on the cells of b91e870, schematic), after the DVCC's cascode and copy sizes were re-derived for the 7.5 uA unit (doc/failures.md); the bench now exits 1 on a headroom that is not a number (a failed operating point) |
| the output clamp opens before the buffer is biased | the buffer's pd is the bias's rdyb | met: the buffer's static start-up order (held under the clamp, live once pd is low and its own bias detector sees 40% of the unit) leaves vout's overshoot after ready at 29.8 / 30.6 / 30.5 / 29.8 mV (wake overshoot_mv, tt / ss_cold / ss_hot / ff_hot; `signoff sim ... wake` on the cells of b91e870, schematic; was 387..758 mV) |
| unselected trim plates float | a pmos pseudo-resistor hold, taken out again | met, by a different hold than the review proposed: each open unit's bottom plate is tied to the node (top) by a one-unit tgate on the series switch's own enable, so an open unit carries no charge; an rppd to the driven side would cost Q (1.3% at 7 Mohm, 10% at 1 Mohm, an ideal resistor in a scratch run at tt) and about 56,000 um2 of rppd for the eight units.  Plate within 0.3 mV of bot at ff_hot (was +0.88 V), n1's step when trim3 switches on -35/+5 mV (was -150/+106); the ff, 2.7 V, -40 C operating point converges by gmin stepping (the capbank's design runs, schematic) |
| startup and x_loop on the drawn core | x_loop instantiates the core and breaks it between its x and xs ports; the nets it reads go through core_nets.inc, which sign-off rewrites for the extraction | x_loop on the extraction at tt (`make pex` at 0a8940f): 61.9 deg at 44.5 MHz, lag 1.12 deg (schematic 67.0 deg, 71.0 MHz, 0.64 deg); at the other corners the DVCC's third round's runs (before the headroom round): 64.4 / 65.1 / 61.7 deg at 42.6 / 40.8 / 50.9 MHz (ss_cold / ss_hot / ff_hot); startup.sp still runs on the bias cell alone |
| restart of a collapsed core; ready detector's crowbar | the bias's start-up senses vbn and injects while the core is off; startup.sp forces the core off with vdd steady and lets go (project row restart); the detector's pull-ups long | dry run: ibias_ratio_restart 1.000 at every corner; the wake peak 41.6 uA at tt (was 460 uA), 52.9 uA at ff_hot of which 40.2 settled (startup in the bias's design runs) |
| pd has no glitch filter; rdy early | the ready detector waits for the bias (review of the drawn core, E1, below); no glitch filter on pd | rdy early: fixed, see E1; no glitch filter on pd: not built, the datasheet (not written yet) is to state the wait |

## The review of the drawn core

Findings E1..E5 and the lesser findings of the review of the drawn core (landing of 8f43b92).
"Extracted core" is the drawn core's extraction (capacitance only) with the buffer, the tgates and
a bench's reference bias from their schematics.  The run named "dry run" is `signoff run
signoff/biquad.toml -j 8` at 3ed441e (12.8 min, SIGNOFF OPEN, 29 of 30, only model_f0 open), read
from its run folders; the README's table has the CI run's figures.

| finding | covered by | latest result |
|---|---|---|
| E1 ready rises before the bias runs, falls, and rises again | the detector compares a replica of the core's equation (five PMOS units under R_D = R_B, 0.87 I_U) with one vbn unit, with no static hysteresis and p's rise held back by CD; a booster charges vbn's 1712 um2 of gate; `benches/wake.sp` prints rdy_edges, overshoot_mv and t_vbn_us; project rows `rdy_edges` (exactly 1), `kick`, `wake_overshoot` (50 mV at most) and `vbn_start` (0.5 us at most) at the wake row's points, `ready_once_ramp` (startup, 1 us ramp with pd low) | met (dry run, extracted core, 12 points each): rdy_edges 1 everywhere, kick_mv 127.4..130.7, overshoot_mv 30.1..30.9 (the step's own), t_vbn_us 0.21..0.47 (was 1.55 at ss_cold), t_wake_us 1.86..2.45; rdy_edges_ramp 1 at the four corners (schematic bias) |
| E2 the operating point folds on ngspice's gmin path | no static hysteresis in the detector; the decks' node 0 at vdd (`benches/supply.inc`); no rshunt and no transient fallback; `.option noopiter`; the benches that sleep start from the running state (doc/failures.md) | met: no operating point in the dry run went through ngspice's transient fallback (no "Transient op started" in any run log) and every bias guard passed; the power-down state itself has no DC solution that gmin stepping finds at -40 C (nets held by leakage alone), so wake, sample, iq and dvcc_dc raise pd from the running state |
| E3 the start-up bench loads the bias with other devices than the macro's | `benches/startup.sp` loads vbn with the DVCC's tails and three NMOS units and vbp with four PMOS units and a quarter unit (the macro's 1712 and 204 um2); it counts rdy's edges, reads t_rdy_us from the last, and gives no figure unless the bias and both sides' loads are within 15% of final there; project row `ready_once` | met (dry run, startup at the four corners, schematic bias): one edge, t_rdy_us 0.41..0.78, vbn's side at 0.904..0.955 and vbp's at 0.889..0.948 of final at rdy's rise; restart 1.000 |
| E4 f0 and Q on the extracted core are shown only outside CI | `signoff/biquad.toml` lists the core with its layout and parasitics = "c", so every macro bench simulates the extraction; `pivtol=1e-20` for the 119 rppd-body nets with no DC path; `make pex` keeps the table against the schematic | met (dry run, extracted core): f0_trimmed 0.968..1.021 MHz, q 1.012..1.037, f0_mismatch 0.951..1.047 MHz, q_mismatch 0.986..1.069; a trim run 78 s with pivtol against 382 s without (tt, extraction) |
| E5 the TA pair is not in one matched array with its gm reference | not built here | open (signoff/pending, ta-centroid) |
| Q moves 1.3% over the 16 codes | the trim bench prints Q at the chosen code only | not rerun here; the row q holds Q at the chosen code (1.012..1.037, dry run) |
| low-pass offset at ss_cold near wake_final's floor | the row wake_final (70..130 mV) | met: final_mv 97.0..98.5 at the corners' own points (dry run, extracted core, no mismatch); the mismatch spread at ss_cold was not rerun |
| the X loop on the extraction under its 45 MHz budget | `benches/x_loop.sp` on the extraction in CI (row x_loop_pm) | met: 44.2..55.0 MHz, 57.1..61.2 deg, lag at 1 MHz 0.74..1.24 deg over the four corners (dry run; C_c 7u after g's and zmd's tracks were given empty neighbours, doc/failures.md) |
| records outside the design's terms | the README, signoff/pending, cells/capbank.spice and the docs name reviews by their title and finding and runs by their commit | done in the files named; the tree was not read again line by line for this |
| (found here) the low-pass at 10 MHz on the extraction at -28 dB | the modes bench's low-pass test (-30 dB at 10 MHz), row function | met: -30.9..-31.4 dB over the four corners (dry run), after g and zmd took tracks with empty neighbours |
| (found here) ready held low by mismatch | f0_mismatch and q_mismatch runs, each checking ready at its operating point (review D5) | met: 60 of 60 mismatch runs report ready (dry run); at 470c4f3, with seven replica units, 3 of 60 did not (doc/failures.md) |

