Design review
=============

The plan was reviewed before any design work (R1-R11), a second review of the plan put four
further cases (P1-P4), the review of the first landing found L1-L6 and four lesser faults
(L7-L10), and the runs on the drawn core's extraction found D1-D11. Each finding is entered once below, with the case that fails, its severity, what was
changed, and the bench, row, fault or run that covers it. Severity is B where the fault blocks
a row of the specification, O where it opens a hole in a check, and L where it is a fault of
limits, errors or mode changes. The figures themselves are in the README's table, each with the
run that made it; the design failures met on the way are in docs/failures.md.

.. list-table::
   :header-rows: 1
   :widths: 5 25 5 35 30

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - The load pre-charged to the residue itself: Cf's plate still holds Vin, and charge sharing
       leaves 88-90 mV at X at the code crossings.
     - O, L
     - The sum bank drives the charge-balanced target. With the output node and the Miller
       pair counted in the load the ratio is 16 : 9 : 5 (SO = 3.2 Vin - 1.8 D Vref), where the
       paper's 5 : 3 : 2 gives 2.5 Vin - 1.5 D Vref (docs/failures.md 36).
     - Technique bench at every corner on +-149 / +-151 mV, +-0.6 V and 0: step_mv (row
       input_step) and sum_err_mv.
   * - R2
     - ORST overlapping the sampling instant and the ending bank: a memory error that mean
       removal keeps.
     - O, L, B
     - ORST comes from GAPM's own output, strictly inside the gap; it equalizes outputs,
       first-stage outputs and inputs.
     - Gate-order monitor in residue, residue26 and technique (rows \*_gate_overlap,
       \*_gate_order); residue_held and residue26_held (held_diff_mv <= 0.1 mV);
       residue_memory; bench seq_timing at every corner (rows seq_orst_after, seq_orst_before:
       ORST against an enabled drv's gate on each gap net), which the fault
       tests/faults/orst_whole_gap.patch fails.
   * - R3
     - Shorting the outputs leaves the Miller state on Cc; the class-A stage drags the new load
       back and the first stage slews.
     - B
     - ota_main's Cc is four switched pairs (cells/miller_pair.spice), each pre-charged with
       its MDAC2 bank and connected while that bank is the load. MDAC1's feedback, Cf and
       reference switches close on GAPM, four delay stages after the pre-charged load meets OUT
       (docs/failures.md 54).
     - Technique bench at every corner: step_mv, peak_mv (first 5 ns) and steer_pct.
   * - R4
     - Standard-Vt switches at mid-rail: 12.6 kOhm at ss_cold.
     - L, B
     - Native NMOS on mid-rail plates and references, standard NMOS at VCMX, each sized for
       150 Ohm at ss_cold.
     - Switch bench (rows switch_ron at ss_cold, switch_leak); residue at ss_cold.
   * - R5
     - CMFB charges starting near 0 V; PCEN changed mid-run connects SO while ota_sum wakes.
     - L, O
     - RSTN presets the CMFB charges, equalizes both OTAs and resets the sequencer; PCEN is
       registered at a slot boundary; warm-up by a count the startup bench justifies.
     - residue_cm and residue26_cm (cm_mv <= 1 mV, main and summing OTA printed apart); the
       startup bench (row startup, every corner).
   * - R6
     - Enables changing outside the gap; the decision-dependent Cref switches without
       break-before-make.
     - O
     - Sequencer clocked by SEQCK inside the gap, each enable registered one slot ahead; Cref
       on GAPD; d_cosim and bridge delays of 0.1 ns.
     - Gate-order monitor; bench seq_timing (rows seq_seqck_slack, seq_seqck_early,
       seq_d_slack) against the gap windows simulated from clkgen at each corner. The
       comparison of err_mv at the synthesised delay is open (signoff/pending,
       dcosim_delay_check).
   * - R7
     - A dead comparator repeats a stale measurement in all 50 samples; the loop bench prints
       a margin from a railed operating point.
     - O
     - Comparator bisection that fails unless each threshold crosses once; operating-point
       checks in loop and offset; benches print a 0/1 figure that a row bounds (L1).
     - Rows comparator_ok, offset_op, loop_op; faults comparator_latch_nosupply and
       comparator_threshold_shift, and a circuit fault on a stability row (L9).
   * - R8
     - The model's seeded noise decides the 0.4 mV match.
     - O
     - model_match with the model's draws off, SNDR with them on.
     - The model bench is not built yet (signoff/pending).
   * - R9
     - A 1 mV comparator sweep and the long benches do not fit CI.
     - B
     - Bisection, counted slots, trtol 3, a 1 ns largest step in the long benches.
     - The bench time table in the README, from the sign-off run it names.
   * - R10
     - ota_sum has no tail margin at ss_cold and misses its lowest output at ff_hot.
     - B
     - VCMS from a replica of the input pair and tail; ota_sum sized for the 16 : 9 : 5 bank's
       extremes (L3).
     - ota_sum bench at every corner (rows ota_sum_saturation, ota_sum_settling).
   * - R11
     - 3-sigma comparator threshold near 74 mV with small devices; kickback onto the shared
       ladder.
     - B
     - 4/0.3 inputs and 2/0.3 latch as separate instances; 1 pF on each ladder tap.
     - Rows comparator_high_3sigma, comparator_low_3sigma (50 samples, every corner),
       comparator_kick.
   * - P1
     - Equalizing the Miller nodes cannot keep the input step within 80 mV (196-226 mV at tt).
     - B
     - The switched Miller pairs of R3 and the 16 : 9 : 5 target.
     - Technique bench at every corner (row input_step).
   * - P2
     - The residue row can pass with the MDAC1 core never extracted.
     - O
     - The core is one drawn cell, mdac1_core (ota_main, three banks, four Miller pairs),
       named by the residue rows; its layout key in signoff/bhapre.toml makes every bench that
       holds it simulate its extraction.
     - signoff/mdac1_core.toml (drc, lvs, pex, row core_gain_error, layout fault
       core_cf_miswired); residue_error and function_tt on the extraction, where the X bus's
       coupling to the banks' top plates still misses them (docs/failures.md 57,
       signoff/pending).
   * - P3
     - Samples at +-149 / +-151 mV may never cross a code, so a ratio error on D = +-1 goes
       unseen.
     - O
     - Samples at +-120 and +-180 mV in the residue period.
     - Row residue_crossings.
   * - P4
     - Nothing checks that the real sequencer finishes inside the gap.
     - B
     - Enables registered one slot ahead; the netlist sized at the slow Liberty.
     - Bench seq_timing at every corner.
   * - L1
     - loop.sp, comparator.sp and offset.sp ended with a non-zero exit on a bad state, which
       signoff counts as a crash, never a catch; two pending rows blamed the tool.
     - O
     - Each bench prints the reason and a 0/1 figure, and exits 0 (docs/failures.md 44).
     - Rows comparator_ok, offset_op, loop_op; both comparator faults rerun and caught.
   * - L2
     - residue_cm 2.69 mV at tt after 28 warm-up slots, 0.04 mV after 20.
     - B
     - The slow charge is ota_sum's CMFB node SVC, preset by RSTN 13 mV off its balance point (docs/failures.md 55); ota_main's CM is settled by sample 8. The warm-up is 8 slots; the preset level is still to be moved, so residue_cm is pending.
     - A 64-sample run at tt (samples 8, 24, 40, 56); residue_cm with an 8-slot warm-up, cm_main_mv
       and cm_sum_mv printed apart.
   * - L3
     - ota_sum tested at +-0.78 V while the bank asks +-0.84 V and 0.792 V at an early trip.
     - B
     - The ota_sum bench drives both extremes with the Miller pairs on the bus; ota_sum
       retuned.
     - Rows ota_sum_saturation and ota_sum_settling at every corner.
   * - L4
     - Loop bench with an ideal bias and plain-capacitor banks: about 0.2 pF a side left out.
     - B
     - The loop bench holds the bias cell and the real mdac1_bank, miller_pair and mdac2_bank
       cells with the top's wire loads; the NMOS cascode bias comes from a poly divider;
       loop_sum added for ota_sum.
     - Rows phase_margin, main_cm_phase_margin (and the first-stage CM loop printed),
       sum_phase_margin, sum_cm_phase_margin, loop_op, every corner.
   * - L5
     - The comparator 3-sigma rows ran at tt only.
     - B
     - The rows name all four corners.
     - 50 fixed-seed samples at each corner in the sign-off run.
   * - L6
     - ota_main's noise allowed only 58.1 dB at ff_hot.
     - B
     - First stage at twice the current and width, Cc doubled.
     - Noise bench at every corner (sndr_allowed_db).
   * - L7
     - held_diff_mv compared the largest errors, not each sample's.
     - O
     - The largest per-sample difference, each series less its mean.
     - tests/python/test_residue_post.py; rows residue_held, residue26_held.
   * - L8
     - The gap and SEQCK nets had no wire load while seq_seqck_slack was 0.18 ns at ss_cold.
     - B
     - Estimated wire loads on GAPE, GAPL, GAPM, GAPD and SEQCK, clkgen's buffers resized.
     - Bench seq_timing at every corner.
   * - L9
     - loop_no_dc_path patched the bench, so it was no designer's slip.
     - O
     - A circuit fault in its place (signoff/bhapre.toml).
     - The fault's row fails at every corner.
   * - L10
     - The sequencer's ``bit`` types make a reset test on unknowns vacuous; the bias start-up
       device's comment understated its current (1.0-1.9 uA against "well under 1 uA").
     - O
     - The reset test runs on the flow's netlist with four-state cell models (not built yet,
       signoff/pending); the bias cell's comment gives the measured current.
     - Reset test: pending. XS2: transient of the bias cell at four corners.
   * - D1
     - In each bank the X switch ran its top-plate strap between its two X straps across the
       channel: 16.7 fF from X to every bank's top plate, err_mv 7.18 mV at tt on the extraction.
     - B
     - The X tracks at the bottom of the channel, next to the devices (docs/failures.md 57, 60).
     - Residue bench on the extraction at every corner: rows residue_error, residue_memory_neg.
   * - D2
     - A held bank's top plates move with the next input and the OUT reset while EQ shorts X, and
       the X switch's own drain-to-source coupling (4.5 fF) takes that charge off X: 2.6 mV.
     - B
     - A cross-coupled, always-off dummy of the X switch in each bank (cells/mdac1_bank.spice),
       drawn beside the switch (docs/failures.md 61).
     - Residue bench on the extraction at every corner: rows residue_error, residue_memory,
       residue_memory_neg.
   * - D3
     - The top plate of the P half coupled 1.08 fF to OUTP and 0.19 fF to OUTN, an extra feedback
       capacitor on one side (about 0.2 % of gain).
     - B
     - Top-plate tracks next to the capacitors, Cf's output switch away from the X devices, the
       banks' P and N tracks spanning alike (docs/failures.md 62).
     - Residue bench on the extraction at every corner: row residue_error.
   * - D4
     - With no Miller pair connected (reset, and the technique bench's lone OTA) ota_main's
       first-stage CM loop has about 23 deg and rings: 2 of 200 offset samples failed their
       operating-point bound, and steer_pct read an unsettled transfer.
     - B, O
     - ota_main holds V1 at VM while RSTN is low (XRVP, XRVN); the lone OTA of the technique bench
       carries its Miller capacitors (docs/failures.md 59, 73).
     - Offset bench, 50 samples at every corner (rows offset_op, ota_offset); technique bench
       (steer_pct).
   * - D5
     - ota_sum's output CM came back by about x0.7 a slot after reset (refresh gates too small, the
       preset released by the sequencer's half-slot PDN pulse after RSTN, VCMS drifting).
     - B
     - Larger refresh gates, a preset hold that the PDN pulse resets, a stiffer VCMS replica at
       the pair's length (docs/failures.md 64-66). The sequencer's PDN pulse stays.
     - Rows residue_cm and residue26_cm.
   * - D6
     - ota_sum saturated at the crossings with a low supply at fast and hot (-14.7 mV), and
       loop_sum's operating point failed at ff_cold.
     - L
     - PMOS cascode bias from a VDD-referred replica, load and preset re-balanced
       (docs/failures.md 67-69).
     - ``make crossings`` (docs/crossings.md) and the ota_sum and loop_sum rows at every corner.
   * - D7
     - With the loads of the final extraction the loop's margin fell to 57.3 deg at ff_hot.
     - B
     - A VSS track between V1P and V1N, Rz 0.35/4.2 (docs/failures.md 63).
     - Loop bench at every corner: rows phase_margin, phase_margin_schematic.
   * - D8
     - The whole sign-off took 73.5 minutes against the 45-minute target.
     - O
     - The startup bench at trtol 7, the technique bench two slots shorter, the comparator's runs
       25 ns shorter, with figures within a few uV (docs/failures.md 71-74).
     - Bench times printed by ``make test``; signoff/pending while over the target.
   * - D9
     - The core's closed-loop gain on the final drawing is 2.0027 at tt (core_gain_error 0.12-0.17
       %, 0.0099 % before the X tracks moved), with every coupling split to ground as well.
     - L
     - Not found yet (docs/failures.md 75); the residue rows that this gain enters are met.
     - signoff/mdac1_core.toml, row core_gain_error (signoff/pending).
   * - D10
     - No document named the reset the figures need after power-up; the startup bench's 175 ns
       reset gives first_ok_slot 9 at ss_cold.
     - L
     - The datasheet's RSTN row asks for 2 us, past the bias's settling.
     - Row startup (signoff/pending).
   * - D11
     - CI ran out of its 7200 s: the ORST fault's residue26 run ran alone after every check, and
       the startup runs came last in the spec group.
     - O
     - The ORST fault judged on bench seq_timing; the startup bench at reltol 1e-3 and trtol 3
       (docs/failures.md 76).
     - The whole ``.ci/run``; signoff/pending (signoff_time) while over the target.
