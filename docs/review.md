# Design review R1-R11: where each finding is handled

The design review of the plan (R1-R11, with their fixes) asked for a test or run for each
finding. This table names, for each, what in the project covers it, and says plainly where
that is still missing or only partly there. The figures are in the README's table of results,
each with the run that made it.

| R | finding | covered by | state |
|---|---|---|---|
| R1 | pre-charge target: the residue itself leaves 80-90 mV at the code crossings | sum_bank 16:9:5 (SO = 3.2 Vin - 1.8 D Vref): the eq.-4 target with the output node's own capacitance and the Miller pair counted (docs/failures.md 36); technique bench on +-149/+-151 mV, +-0.6 V and 0 (tests/cases/technique_sequence.txt), printing step_mv and sum_err_mv; row input_step | bench runs at every corner; the row is not met (see signoff/pending) |
| R2 | ORST overlapping sampling and the ending bank | clkgen makes ORST from the last gap signal's own output (GAPM, see docs/failures.md 7), strictly inside the gap; the gate-order monitor (benches/gate_monitor.inc) in the residue, residue26 and technique benches, whose counts are rows (residue_gate_overlap, residue_gate_order, residue26_*, technique_*, at most 0); err_held_mv against err_mv (rows residue_held, residue26_held, <= 0.1 mV); the memory slope (row residue_memory, +-0.5 mV/V); the planted patch tests/faults/orst_whole_gap.patch (ORST over the whole gap) fails residue26_held: it corrupts the charge MDAC2 holds, not OUT at the end of evaluation (docs/failures.md 38) | see the README's table |
| R3 | Miller state after equalizing the outputs | ota_main's Cc in four switched pairs (cells/miller_pair.spice), each pre-charged with its MDAC2 bank and connected as Cc while that bank is the load (issue 4, case 1; doc/design_review.rst); ORST equalizes outputs, first-stage outputs and inputs; technique bench prints peak_mv (first 5 ns) beside step_mv | steer_pct (first-stage current steering) is not printed yet: listed in signoff/pending |
| R4 | standard-Vt switches at mid-rail at ss_cold | native NMOS (nfet_03v3_nvt) on mid-rail plates and references, standard NMOS at VCMX; benches/switch.sp prints ron_max_ohm and leak_na at every corner (rows switch_ron <= 150 ohm, switch_leak <= 1 nA); the residue bench at ss_cold | in the sign-off run; switch.sp measures the mdac1_bank switch types and the top's bus switch type |
| R5 | start-up and mode changes | RSTN presets the CMFB charges (ota_main, ota_sum) and resets seq; ota_sum stays powered through reset while PCEN is high and is woken four slots ahead (logic/seq.sv); the residue bench's cm_mv (the output common modes at the first counted sample against one input period later) is judged by the rows residue_cm and residue26_cm (<= 1 mV); the warm-up is 28 slots (docs/failures.md 33, 42); benches/startup.sp (VDD ramp, RSTN release, PCEN toggled mid-sequence) is built but not in the sign-off yet | residue_cm misses at tt (docs/failures.md 43) and the startup bench is not signed: both listed in signoff/pending |
| R6 | enables changing outside the gap | seq clocked by SEQCK inside the gap, after the last gap signal (GAPM), each enable registered one slot ahead (docs/failures.md 39); the synthesised sequencer timed by OpenSTA at each corner against the gap windows simulated from clkgen (bench seq_timing, rows seq_seqck_slack, seq_seqck_early, seq_d_slack; issue 4, case 4); sum_bank's Cref switches on GAPD (break-before-make); d_cosim's delay 0.1 ns and 0.1 ns edges on every bridge, with DH and DL held off by 0.8 and 1.7 ns so that no two input events come within the delay (docs/failures.md 28); the gate-order monitor; tests/logic/seq_tb.sv (row seq_logic) | err_mv at the synthesised delays is not compared: d_cosim loses output changes when input events come within its delay, so the real delay (up to 1.5 ns at ss_cold) can not be its delay; listed in signoff/pending |
| R7 | benches that pass on a failed measurement | every bench exits with an error, or prints no figure, when a measurement is missing (the posts raise on missing data); comparator bisection from +-250 mV that fails unless each threshold crosses once; the loop bench's operating-point check; planted patches tests/faults/comparator_latch_nosupply.patch, comparator_threshold_shift.patch and loop_no_dc_path.patch | the threshold shift is caught as a failing figure; the dead latch and the missing DC path end their benches with an error, as R7 asks, which signoff counts as a crash, not a catch: listed in signoff/pending with a tool: reason |
| R8 | noise in the model match | the model bench comes with a later issue | listed in signoff/pending |
| R9 | simulation time | bench lengths by count (residue: warm-up + 24 samples, technique 2 x 18 slots, comparator <= 10 strobes a threshold, offset 150 ns); trtol 3 in the residue and technique benches (docs/failures.md 41); `make test` prints each bench's time from the run folders (scripts/bench_times.py) | the README's time table is from the last sign-off run |
| R10 | ota_sum headroom | VCMS from a replica of ota_sum's input pair (bias); benches/ota_sum.sp at every corner (rows ota_sum_saturation >= 50 mV, ota_sum_settling <= 3 %) | in the sign-off run |
| R11 | comparator offset and kickback | inputs 4/0.3, latch 2/0.3 as separate instances, 1 pF ladder taps; comparator bench prints hi/lo error (3 sigma rows), hysteresis and kick_mv (row comparator_kick <= 3 mV) | in the sign-off run |

A second review of the plan (issue 4) put four more cases: the Miller state (case 1, now R3's
switched pairs), the core's extraction (case 2, with the layout, pending), code crossings never
exercised (case 3: samples at +-120 / +-180 mV and the row residue_crossings) and the real
sequencer's timing (case 4: bench seq_timing). doc/design_review.rst enters each, with what was
run and changed.
