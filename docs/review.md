# Design review R1-R11: where each finding is handled

The design review of the plan (R1-R11, with their fixes) asked for a test or run for each
finding. This table names, for each, what in the project covers it, and says plainly where
that is still missing or only partly there. The figures are in the README's table of results,
each with the run that made it.

| R | finding | covered by | state |
|---|---|---|---|
| R1 | pre-charge target: the residue itself leaves 80-90 mV at the code crossings | sum_bank's 5:3:2 capacitors (SO = 2.5 Vin - 1.5 D Vref); technique bench on +-149/+-151 mV, +-0.6 V and 0 (tests/cases/technique_sequence.txt), printing step_mv and sum_err_mv; row input_step | bench runs at every corner; the row is not met (see signoff/pending) |
| R2 | ORST overlapping sampling and the ending bank | clkgen makes ORST from the last gap signal's own output (GAPM, see docs/failures.md 7), strictly inside the gap; the gate-order monitor (benches/gate_monitor.inc) in the residue and technique benches, which ends the run on any overlap; err_held_mv against err_mv (row residue_held, <= 0.1 mV); the memory slope (row residue_memory, +-0.5 mV/V); the planted patch tests/faults/orst_whole_gap.patch (ORST over the whole gap) ends the residue bench on its monitor (gate_overlap = 15 at every corner, sign-off run 4), which signoff counts as a crash, not a catch: listed in signoff/pending with a tool: reason | residue_held and residue_memory met at every corner (sign-off run 4) |
| R3 | Miller state after equalizing the outputs | ota_main's ORST equalizes outputs, Miller nodes and inputs; technique bench prints peak_mv (first 5 ns) beside step_mv | steer_pct (first-stage current steering) is not printed yet: listed in signoff/pending |
| R4 | standard-Vt switches at mid-rail at ss_cold | native NMOS (nfet_03v3_nvt) on mid-rail plates and references, standard NMOS at VCMX; benches/switch.sp prints ron_max_ohm and leak_na at every corner (rows switch_ron <= 150 ohm, switch_leak <= 1 nA); the residue bench at ss_cold | in the sign-off run; switch.sp measures the mdac1_bank switch types and the top's bus switch type |
| R5 | start-up and mode changes | RSTN presets the CMFB charges (ota_main, ota_sum) and resets seq; ota_sum stays powered through reset while PCEN is high and is woken four slots ahead (logic/seq.sv); the residue bench's cm_mv (the output common modes at the first counted sample against one input period later) fails the run above 1 mV; the warm-up is 20 slots because ota_sum's common mode needs about 18 after reset at ss_cold (docs/failures.md 33) | the startup bench (VDD ramp at ss_cold and ff_hot, RSTN release, PCEN toggled mid-sequence) comes with a later issue: listed in signoff/pending |
| R6 | enables changing outside the gap | seq clocked by SEQCK inside the gap, after the last gap signal (GAPM); sum_bank's Cref switches on GAPD (break-before-make); d_cosim's delay 0.1 ns and 0.1 ns edges on every bridge, with DH and DL held off by 0.8 and 1.7 ns so that no two input events come within the delay (docs/failures.md 28); the gate-order monitor, which also fails a run on two reference switches of a bank on at once and on any switch gate turning on inside the gap; tests/logic/seq_tb.sv (row seq_logic) | err_mv at d_cosim delay 0.1 and 1.0 ns is not compared yet: listed in signoff/pending |
| R7 | benches that pass on a failed measurement | every bench exits with an error, or prints no figure, when a measurement is missing (the posts raise on missing data); comparator bisection from +-250 mV that fails unless each threshold crosses once; the loop bench's operating-point check; planted patches tests/faults/comparator_latch_nosupply.patch, comparator_threshold_shift.patch and loop_no_dc_path.patch | the threshold shift is caught as a failing figure; the dead latch and the missing DC path end their benches with an error, as R7 asks, which signoff counts as a crash, not a catch: listed in signoff/pending with a tool: reason |
| R8 | noise in the model match | the model bench comes with a later issue | listed in signoff/pending |
| R9 | simulation time | bench lengths by count (residue 6 + 28 samples, technique 2 x 18 slots, comparator <= 10 strobes a threshold, offset 150 ns); `make test` prints each bench's time from the run folders (scripts/bench_times.py) | the README's time table is from the last sign-off run |
| R10 | ota_sum headroom | VCMS from a replica of ota_sum's input pair (bias); benches/ota_sum.sp at every corner (rows ota_sum_saturation >= 50 mV, ota_sum_settling <= 3 %) | in the sign-off run |
| R11 | comparator offset and kickback | inputs 4/0.3, latch 2/0.3 as separate instances, 1 pF ladder taps; comparator bench prints hi/lo error (3 sigma rows), hysteresis and kick_mv (row comparator_kick <= 3 mV) | in the sign-off run |
