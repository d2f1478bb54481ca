Design review: cases of the second review of the plan
=====================================================

A second review of the plan and the specification (issue 4) put four cases, found by reading
only. Each was checked here with the shortest run that shows it; those that held are entered
below, with what was changed. The first review's findings R1-R11 are in docs/review.md.

1. Equalizing the Miller nodes cannot keep the OTA input step within 80 mV
---------------------------------------------------------------------------

*Held.* ORST leaves Cc with no differential charge; when the pre-charged load pulls OUT to
Vres, Cc couples the jump into the second stage, and only the first stage can recharge it.
The technique bench at tt showed it: with the Miller nodes equalized and held through the
connection, step_mv was 196-226 mV (sign-off runs 4-6) against 80 mV.

Change: ota_main's Cc is now four switched pairs (cells/miller_pair.spice), one riding with each
MDAC2 bank. A pair is pre-charged with its bank, its output-side plates on the SOP/SON bus that
ota_sum drives and its Miller-side plates on VM (a replica of the first-stage output level, in
ota_main), and connects as the OTA's Cc while that bank is the load, on GAPM like the rest of
the OTA's feedback. It uses the banks' existing enables, so the sequencer did not change for it.
The pair's output plates share charge with the load, so the sum bank's ratio now counts Cc in
the load and the output node's own capacitance Co: 16 : 9 : 5 (SO = 3.2 Vin - 1.8 D Vref) in
place of 5 : 3 : 2 (docs/failures.md 36). Technique bench at tt: step_mv 187 mV with the pairs
and 5 : 3 : 2, 138 mV with 16 : 9 : 5; settle_ns fell from 17.5 to 16.2 ns and speedup_pct rose
to 30 % (131-148 mV over the corners in the sign-off run of commit a665ee5). The row input_step
is still missed: what is left is a
spike of about 0.2 ns at the connection, Cf's plate meeting an output node that Co holds at
zero, and the pair's plates pre-charged to the load's target rather than to Vres. It stays in
signoff/pending with its figure.

2. The residue row can pass without the MDAC1 core being extracted
------------------------------------------------------------------

*Held, not built yet.* The plan draws ota_main and mdac1_bank as separate leaf cells, and the
specification's row names only ota_main as its cell, so the shared X and OUT buses and the
banks' own parasitics could stay estimates while the row passes. Nothing is drawn yet. The rule
for the layout, written into the pending row mdac1_core_layout: the Magic Tcl script places
and wires ota_main with the three mdac1_banks (and the four Miller pairs on MP/MN and OUT), that
assembly is extracted and used by both residue benches, and a run in which any part of the
core is schematic fails.

3. Samples at +-149 / +-151 mV may never cross a code
-----------------------------------------------------

*Held.* With the thresholds off by more than about 1 mV, every sample of the old sequence next
to a threshold gives the same code, and the residue bench, which uses the decision the circuit
took, would not notice; a Cs/Cf ratio error on D = +-1 at small inputs would then go unseen.
Change: the residue period (scripts/make_cases.py, tests/cases) adds samples at +-120 and
+-180 mV, 30 mV inside and outside each threshold, beyond the plan's 20 mV of systematic
threshold error; the residue post script prints crossing_missing, the number of thresholds next
to which the counted samples within 35 mV did not give both neighbouring codes, and the row
residue_crossings (at most 0) fails otherwise.

4. Nothing checks that the real sequencer finishes inside the gap
-----------------------------------------------------------------

*Held.* The benches run logic/seq.sv as ideal logic with a 0.1 ns d_cosim delay. Synthesised
to sky130_fd_sc_hd (flow/seq) and timed by OpenSTA at each corner's Liberty against the gap
windows simulated from clkgen at the same corner, the SEQCK-to-enable path of the first
version missed its window at every corner (slack -0.68 ns at tt, -2.94 ns at ss_cold; the
enables came out of two or three gate levels after the counters), while the decision path had
0.87 ns or more to spare. Change: the command bench seq_timing (scripts/seq_timing.py) prints
seqck_slack_ns, d_slack_ns and seq_power_mw; rows seq_seqck_slack and seq_d_slack (at least 0,
every corner) and seq_power (at most 0.05 mW, tt); logic/seq.sv registers its enables one slot
ahead, so that each SEQCK-timed enable comes straight from a flip-flop, and flow/seq sizes the
netlist at the slow Liberty. Sign-off run of commit a665ee5: seqck_slack_ns 0.18 (ss_cold) to
0.61 ns (tt), d_slack_ns 1.81 ns or more, seq_power_mw 0.048 at tt; seq_tb 0 failures on the RTL
and on the synthesised netlist. The benches keep the d_cosim delay at 0.1 ns: the synthesised
delay (up to 1.5 ns at ss_cold) can not be d_cosim's, which loses output changes when input
events come within its delay; that comparison stays in signoff/pending (dcosim_delay_check).
