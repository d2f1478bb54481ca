# Design failures

Each entry: what failed, its cause, and the fix. Figures name the run that showed them. A limit
still missed after three recorded attempts says so.

## Sequencer and co-simulation

1. **ngspice hung in the first transient with the sequencer.** Cause: Icarus's d_cosim shim
   (ivlng) keeps each port in 32-bit words; with a 53-bit output vector its output loop never
   ends (the run sat at 100 % CPU in the shim's `step()`). Fix: the output vector is 32 bits:
   enables that are the same function share one bit (an MDAC1 bank's sample enable drives its X
   and VIN switches, its evaluate enable is another bank's sample bit, the MDAC2 and sum-bank
   phases are rotations of one bit each), and the reset variant's load reset is one bus switch
   (`rs`) instead of a PR enable a bank. tests/logic/seq_tb.sv checks every enable made this way.
2. **Sequencer outputs unknown until the first reset edge.** Cause: with RSTN low from time 0
   Icarus sees no falling edge, so the registers stayed unknown, and unknown bits also hang the
   shim. Fix: two-state (`bit`) registers and inputs in logic/seq.sv, which start at their reset
   values in simulation; input bridges with one threshold (VDD/2) and no unknown band.
3. **The technique bench's second mode ran with no sequencer.** Cause: after the `reset`
   command, d_cosim does not restart its co-simulator ("mismatched XSPICE/co-simulator input
   counts: 6/0"). Fix: both modes run in one transient, each from its own RSTN pulse
   (benches/technique.sp), instead of alterparam and reset.
4. **ota_sum still waking when the first counted samples came.** Cause: seq woke ota_sum two slots
   before its first pre-charge, and it was powered down during reset, while its output common
   mode takes about 400 ns to settle after a wake-up (block run of ota_sum, tt). Fix: ota_sum
   stays powered through reset while PCEN is high, and PCEN takes effect four slots after it is
   registered (logic/seq.sv).

## Switches and timing

5. **REFP switch of 1.2 kohm at ss_cold.** Cause: a PMOS 24/0.15 at 1.2 V has its body at VDD,
   and at 1.71 V and -40 C little overdrive is left (benches/switch.sp, first version:
   ron 1198 ohm at ss_cold, 462 ohm at tt). Fix: every Cs reference switch of mdac1_bank is a
   native NMOS 32/0.5, <= 100 ohm over 0.55 .. 1.25 V at ss_cold.
6. **X switches of 213 ohm at ss_cold.** Cause: standard NMOS 8/0.15 at 0.5 V. Fix: 16/0.15
   (129 ohm at ss_cold, benches/switch.sp).
7. **MDAC2's held residue 0.6 % high (err_held 3.58 mV against err 0.25 mV, residue bench, tt,
   first integrated run).** Cause: the main OTA's feedback (MDAC1's X and Cf switches) opened on
   GAPL together with MDAC2's bottom-plate switches; the OTA, open loop, moved its output by up
   to 100 mV while MDAC2's bottom plates were still on it, after its top plates had opened. The
   charge on MDAC2's top node was kept, but the voltage across the capacitors was not. Fix: a
   third gap signal, GAPM (clkgen, about 0.4 ns after GAPL), for the main OTA's feedback, and ORST
   made from GAPM's output; the gate-order monitor checks that MDAC1's feedback opens after
   MDAC2's bottom plates. Result: held_diff 0.053 mV (residue bench, tt, second run).

## Main OTA (ota_main)

8. **No tail headroom with a standard PMOS input pair.** Cause: standard pfet |Vt| is about 1.0 V,
   too much at a 0.5 V input common mode. Fix: an LVT input pair.
9. **Output common mode at 0.69 V.** Cause: the fold sinks split into fixed and CM-controlled
   parts. Fix: every sink on the first-stage CM loop.
10. **25 % mirror-ratio errors.** Cause: the kit's models differ with finger width, so a narrower
    sense finger did not copy the M2 fingers. Fix: equal finger widths (nf) in every mirror
    (the same cause gave 15-40 % in the bias and ota_sum mirrors, fixed the same way).
11. **Output CM -90 / +66 mV at ss_cold / ff_hot.** Cause: channel-length modulation of the sense
    drains at L = 0.3 and only part of the load on the CMFB node. Fix: L = 0.5, the whole load
    on CTL, 21 load units against 20 M2 fingers.
12. **Miller drag at the load connection (design review R3).** Cause: the output step at the
    connection couples through Cc into the first-stage outputs and the second stage drags the
    pre-charged output back. Fix: the Miller-node shorts (and the Rz-Cc junctions, whose charge
    otherwise left 25 mV on V1) are held about 1 ns past ORST, with Cc limited to 0.16 pF
    because Cc then counts in Co. This extends ORST's Miller short past the gap inside the cell:
    the gate-order monitor checks clkgen's ORST only.
13. **Output CM shifted +20 to +40 mV.** Cause: the Miller-short switches' charge kicked the
    first stage's CM inside CK. Fix: half-size dummy switches.
14. **Output offset 3 sigma 35 mV.** Cause: a small input pair and short top sources. Fix: input
    pair 18/1, top sources L = 2: 24.8 mV (offset bench, tt, 50 samples).
15. **Output noise 867 uV rms.** Cause: fold sinks and top sources with gm >= gm1. Fix: gm/Id ~ 5
    there and less cascode current: 639 uV rms differential at the output (about 320 uV at the
    stage input, against the plan's 60 uV; open, for the model).
16. **Loop bench operating point moved at ff_hot.** Cause: 10-100 GOhm DC paths lost against
    leakage. Fix: 1 GOhm compensated dividers, which keep the feedback factor flat.

## Summing OTA, bias and MDAC2 (ota_sum, bias, sum_bank, mdac2_bank)

17. **ota_sum dead.** Cause: the IBS pin was not connected to the internal diode. Fix: the diode
    sits on IBS.
18. **3 % error and slot-to-slot memory in SO.** Cause: the floating SX gates carried about 2 fC
    of differential charge through the open-loop gap. Fix: SX and SO equalized while CK is high.
19. **Saturation margins of 2-44 mV at ss_cold and ff_hot (design review R10).** Cause: the I*R
    bias drops scale 0.74x to 1.3x over the corners. Fix: retuned drops and wider cascodes, loads
    and tail: >= 54 mV at every corner (ota_sum bench, block runs).
20. **Held MDAC2 value 0.6041 V for 0.6 V in the block bench.** Cause: PO's signal-dependent
    channel charge reached the held charge through the floating top node. Fix: half-size dummy
    switches on PO and PS.
21. **ota_sum 2.8 % short at 40 ns at ss_cold.** Cause: too little tail current for slewing.
    Fix: 220 uA tail, Cc 75 fF: 2.06 %.
22. **140 mV common-mode jump at ota_sum's wake-up.** Cause: the load gates' charge changes as the
    loads leave triode. Fix: split loads (most on IBS, a part on the CMFB node): about 40 mV, and
    ota_sum kept powered through reset (entry 4).

## Comparator, ladder, clock generator, driver

23. **drv edges of 214-264 ps.** Cause: GB's branch took a transmission gate from the weak NOR
    node. Fix: a buffer after the NOR, the transmission gate moved into G's branch, output
    stages nfet 6 / pfet 16: <= 167 ps into 150 fF at every corner.
24. **Every clkgen output late (STB at +0.74 ns).** Cause: taps chosen from the unloaded stage
    delay (63 ps) while loaded stages are 75-90 ps. Fix: taps chosen from the simulated times, and
    trim pairs for the 0.3 ns tap and for GAPL falling after GAPE.
25. **CK and CKB only 0.1 ns apart at ff_hot.** Fix: their taps three stages apart at both ends.
26. **Threshold-shift fault moved the threshold by 237 mV, not 130.** Cause: one 130 mV source on
    TP acts through the square law. Fix: +-65 mV on TP and TN (+129 mV in both comparators).
27. **SR latch metastable at the operating point (Q = QB = 0.9 V).** Fix: the comparator bench's
    first strobe of each run decides, and times are measured after it.

## Integration

28. **A sum bank's Cref switches stuck on for a slot (technique bench, tt: SO -1.00 V for a target
    of -0.60 V, sum_err_mv 471; then the gate-order monitor: two reference switches of sum bank 1
    on at once).** Cause: ngspice's d_cosim loses an output change when a second input event
    arrives within its output delay: the enable tp stayed high after the decision moved from
    +1 to -1, because DH and DL fell within 0.1 ns of each other (first seen with DH changing
    60 ps after SEQCK). The same sequencer with inputs 0.1 ns apart, alone in ngspice, gave every
    change. First fix, wrong: SEQCK moved to about 0.65 ns after the CLK rise, away from the
    decisions (entry 31 says what that broke). Second, refused: a d_cosim delay of 1 or 10 ps ends
    the run with "time reversal ... in Icarus Shim VPI" at the first SEQCK; 30 ps still lost a
    change. Fix: the decisions reach the sequencer through their own bridges, DH 0.8 ns and DL
    1.7 ns after their comparators (cells/bhapre.spice): DH's events come after SEQCK's, DL's
    0.9 ns after DH's, more than the two comparators' decision times differ, and DL still arrives
    before GAPD lets the Cref switches close at every corner; the gate-order monitor now also fails
    a run in which two reference switches of one bank are on at once.
29. **The gate-order monitor flagged connections that were being made, not ended.** Cause: its
    window (GAPE high) reached past the gap's end, where new connections close in any order.
    Fix: the window runs from the CLK rise to ORST's rise.
30. **The residue bench's start-up check mixed the signal into the common mode.** Cause: the output
    common modes move with the residue (the main OTA's by tens of mV), so the first and the last
    counted samples differ even when the start-up is over. Fix: the residue case repeats a
    14-sample period from slot 0 on, and cm_mv compares the first counted sample with the one a
    period later, after the same inputs.
31. **Residue errors of up to 119 mV at tt (sign-off run 2).** Cause: with SEQCK at 0.65 ns the
    enables changed before GAPM had risen, so the next bank's feedback switches (G = EN and not
    GAPM) closed for a moment inside the gap, beside the ending bank, and the two banks shared
    charge. The gate-order monitor missed it: it looked for gates still on, not for gates
    turning on. Fix: SEQCK at about 1.15 ns, after GAPM (entry 28 holds the decisions off
    instead), and the monitor fails a run in which any switch gate turns on inside the gap
    before ORST.
32. **input_step misses 80 mV (design review R1, R3): three recorded attempts.** The main OTA's
    input at the start of evaluation jumps to 90-200 mV (technique bench, tt). Cause: the output
    node carries about 0.6 pF when the pre-charged load connects (the OTA's Co with its Miller
    capacitors held, 0.23 pF, plus the junctions of the seven off switches of the other banks on
    OUT and the estimated wire), against the 0.25 pF that the eq.-4 target leaves room for; and
    the Cs plates reach their references before OUT settles, which adds a spike in the first
    0.5 ns. Attempts: (1) Cc limited to 0.16 pF with the Miller nodes held through the connection
    (ota_main): step_mv 134 (technique, tt, first integrated run), 196 after the GAPM change;
    (2) Cs reference switches 8/0.5 instead of 32/0.5, to slow the Cs plates: 236 mV, worse
    (technique, tt, a copy of the project); (3) MDAC2's PO switch a native 32/0.5 alone instead of
    native 24/0.7 with PMOS-LVT 48/0.35, less junction on OUT: 192 mV (technique, tt, a copy).
    The row stays in signoff/pending with its best figure until the whole specification is
    built; what is left to try: a pre-charge target that counts Co, fewer and smaller switches on
    OUT, or the spare Miller pair pre-charged with the load (design review R3).
33. **ota_sum's output common mode still 14 mV (tt) and 25 mV (ss_cold) from its settled value at
    the first counted sample, 6 slots after reset (residue bench, cm_mv).** Cause: it leaves reset
    far from its operating point (0.997 V at tt, 0.14 V at ss_cold) and its SC CMFB converges by
    about a quarter a slot. Fix for now: the residue bench counts from slot 20 (0.8 mV left at
    ss_cold by slot 18); a proper preset of ota_sum's CMFB charges under RSTN is still to do.
34. **MDAC1's feedback switch moving while an MDAC2 bottom-plate switch was still on, at ss_cold
    (technique bench, gate-order monitor: order g_po2_g_ev0).** Cause: GAPM rose only about five
    delay stages after GAPL, and the PO gates (about 0.3 pF each) fall slowly at ss_cold. First
    fix, not enough: GAPM two stages later (tap D10), SEQCK after it (D12); the technique bench at
    ss_cold still stops on the same pair (MDAC2 bank 2's PO against MDAC1 bank 0's feedback),
    while the residue bench at ss_cold passes the monitor. Open: a lighter PO gate (the PMOS-LVT
    half and its dummy take most of it) or a stronger driver for it.
35. **The gate-order monitor stopped the residue and technique benches at ff_hot (sign-off run
    3: "g_tp1 turns on inside the gap").** Cause: a sum bank's Cref gate that was still on rose
    by 16 mV when GAPD's edge coupled into its driver (a 14-slot residue run at ff_hot, 900.48 ns),
    and the check for gates turning on counted any rise above 20 % of VDD. Fix: a gate turns on
    when it rises through 20-80 % of VDD.
36. **input_step, attempts 4-6 (design review R3, P1).** Cause, as the second review
    of the plan worked out: ORST left Cc empty, so the output step reached the second stage
    through Cc and only the first stage could recharge it (a 0.95 V.ns debt at Vres = 0.6 V).
    Attempt 4: ota_main's Cc moved into four switched pairs (cells/miller_pair.spice), each
    pre-charged with its MDAC2 bank from the SOP/SON bus (Miller-side plates on VM, a replica
    of the first-stage output level) and connected as Cc while that bank is the load; the
    Miller-node shorts follow ORST again: step_mv 187 mV, settle_ns 17.5 (technique, tt; 226 mV
    before). Attempt 5: the pre-charge target counts what the load connection shares charge
    with, a = 1 + (Cf + Co)/Cl and b = Cf/Cl in SO = a Vres - b Vin, with Cl ~ 1.25 pF (the
    pair's Cc in it) and Co ~ 0.5 pF: sum_bank 16 : 9 : 5 (a = 1.8, b = 0.4): step_mv 139 mV,
    settle_ns 16.2, speedup_pct 30 (technique, tt, on the project). Attempt 6: a = 2.0, b = 0.4:
    134 mV, but the later part of the step overshoots (settle_ns 21.5; a copy of the project).
    What is left is a spike of about 0.2 ns at the connection: Cf's plate meets an output node
    that Co holds at zero until the load has shared its charge, and the pair's plates start from
    the load's target, not from Vres. The limit is still missed after six recorded attempts
    (32 and this note): the row stays pending with its best figure; still to try: connecting the load
    (a gap signal that falls before GAPL) ahead of MDAC1's feedback and Cs references.
37. **CI ran out of time (stop 3: technique and residue26 "not finished after 30 minutes", the
    ORST fault after 60).** Cause: a residue or technique run takes 15-25 minutes of one core
    here (about 900 timepoints a slot, three quarters of it device evaluation), and the CI
    machine ran them about twice as slowly (a comparator sample 13.8 s there, 7.8 s here).
    Fix: patience = 3 in signoff/bhapre.toml; the ORST fault judged on the one 26 MS/s run at
    tt instead of four residue runs; shorter residue warm-up after ota_sum's reset preset.
    Tried and not used: ngspice's bypass (OUT moved by up to 2.4 mV, a 15-slot residue run at
    tt) and xtrtol 3 or 7 in place of the trtol of 1 that ngspice sets with XSPICE devices
    (2.1 times faster, but ota_main's output common mode came out 38 mV lower and power 5 %
    higher, a residue run at tt; a reference at reltol 1e-4 decides which is right, docs/
    failures.md 41).
38. **The ORST-over-the-gap fault did not fail residue_error (a patched copy, residue bench, tt:
    err_mv 0.214 mV).** Cause: ORST shorts OUT in the gap, after the residue on OUT has been
    read at the end of evaluation; what it corrupts is the charge MDAC2 is still sampling
    (err_held_mv 3.5 mV, held_diff_mv 3.3). Fix: the fault is judged on residue_held, the row
    of design review R2 that measures exactly that, at 26 MS/s (one run); the gate-order
    monitor now prints its counts as figures with rows of their own instead of ending the run,
    so that a fault is a failing row, not a crash.
39. **The synthesised sequencer missed its window at every corner (design review P4: seq_timing,
    slack -0.68 ns at tt, -2.94 ns at ss_cold).** Cause: the enables came out of two or three
    gate levels after the counters, 2.1 ns after SEQCK at tt against 1.4 ns to the gap end.
    Fix: logic/seq.sv registers each enable one slot ahead (one-hot rings as output bits, one
    decision register pair), and flow/seq sizes the netlist at the slow Liberty: slack 0.61 ns
    at tt, 0.18 ns at ss_cold; seq_tb 0 failures; power 0.048 mW at tt.
40. **The technique bench's second reset tripped the gate-order monitor at tt (g_po2_g_ev0).**
    Cause: RSTN going low drops every enable at once, asynchronously, so an MDAC2 plate and
    MDAC1's feedback open together; the ordering of ending connections means nothing there.
    Fix: the monitor checks that order only while RSTN is high (ORST overlaps everywhere).
41. **The benches' figures moved with ngspice's time-step control.** With the sequencer's d_cosim
    in the circuit ngspice sets trtol to 1 for the whole circuit; at the default reltol of 1e-3
    that gave ota_main's output common mode 0.949 V and power 1.745 mW (residue bench, tt, the
    design of sign-off run 4), while trtol 3 gave 0.913 V and 1.837 mW and trtol 7 0.908 V and
    1.839 mW. References at reltol 1e-4 (the same bench and design, 34 and 18 minutes) gave
    0.9128 V, 1.836 mW, err_mv 0.200, held_diff_mv 0.017 with trtol 1 and 0.9127 V, 1.836 mW,
    0.1995, 0.019 with trtol 7: the default was the outlier. trtol 3 (err_mv 0.195,
    held_diff_mv 0.034) is closest over all figures and takes 0.6 times as long; the residue
    and technique benches set it (`set xtrtol=3`). Figures of sign-off runs 4-6 (an earlier
    README) were made with the default.
42. **ota_sum with the 16 : 9 : 5 sum bank: R10 missed, and its output CM still moving after the
    warm-up (sign-off run of commit a665ee5, `.ci/run` on a clean clone: ota_sum_saturation
    39.3 mV at ss_hot against 50; residue cm_mv 1.71 mV at ss_hot and residue26 cm_mv 1.64 mV at
    tt against 1 mV, after 20 warm-up slots).** Cause: the larger sum bank (750 fF a side on
    ota_sum's top node against 500, feedback factor 0.17 against 0.20) costs the tail headroom
    at the +-0.78 V extremes and settling at ss_cold (old cell: 42.4 mV at ss_hot, err40_pct
    3.14 % at ss_cold; block bench, working tree); that commit also carried a first cut of a
    reworked ota_sum (rail power-down switches, CMFB sensing inside the gap; it settles its CM
    within 1 mV after 8 warm-up slots in the startup bench at ss_cold and ff_hot, block runs),
    with the same R10 misses. Fix for now: the cell is back to the committed design, the
    residue warm-up is 28 slots, the CM check is a row (residue_cm, residue26_cm) instead of
    ending the post script, and the R10 rows are pending; still to do: ota_sum's tail and
    current for the 16 : 9 : 5 bank, then the reworked preset (commit a665ee5's cell) and a
    warm-up of 8.
43. **residue_cm 2.69 mV at tt with a 28-slot warm-up (residue bench, working tree of the final
    commit; 0.04 mV with 20).** Probable cause, not yet checked by a run: the check compares the output common modes of the first
    counted sample and of the one an input period (16 slots) later; 16 is not a multiple of the
    MDAC1 banks' rotation of 3, so the two samples are evaluated by different banks, and the
    main OTA's output CM at the residue instant moves with the input (0.927-0.980 V
    over the samples at tt). Not fixed: the input period should be a multiple of 12 (the
    rotations of 3, 4 and 2), or the check should compare samples of the same bank; the row is
    pending.
44. **Two planted faults were never caught, and the pending list blamed signoff for it (design
    review L1).** Cause: comparator.sp, offset.sp and loop.sp ended with `quit 1` on a dead latch
    or a bad operating point, and a deck that exits non-zero is a crash to signoff, never a
    catch; the `tool:` reasons were not true. Fix: each bench prints why and a 0/1 figure
    (comparator.cmp_ok, offset.op_ok, loop.op_ok) that a row bounds (comparator_ok, offset_op,
    loop_op at least 1), and exits 0. The comparator faults are judged on short rows, one
    nominal run a corner, not on the 200-run mismatch rows: the dead latch fails comparator_ok
    (cmp_ok = 0 at tt, a patched copy) and the 130 mV threshold shift fails
    comparator_low_nominal (lo_err_mv 131.8 mV against +-12 mV, hi_err_mv 126.0). The lines
    the bench prints on a failed decision no longer start with "error:", which signoff reads as
    an ngspice error that voids the run.
45. **The first drawn core lost 28 % of its gain (core_gain bench on the extraction, tt: gain
    1.437, schematic 1.9994).** Cause: the reset logic (RST, the NOR and the EQ inverter) sat in
    the bias section of the layout, so EQ and EQB ran about 400 um along the channel beside each
    other (about 40 fF between them). EQ fell about 2 ns late, and the X short was still on when
    X met the bank. Fix: the logic is placed beside XEX, XEM and XEON; EQ is then low 0.2 ns
    before EV rises, and the gain error is 0.54 % on the bench as it was.
46. **The core_gain bench read 0.54 % at tt on the extraction with the logic moved.** Cause: the
    OTA inputs float until the bank first connects, and sit near 0 V after power-up, so the first
    evaluation started 60 mV low in common mode with a charge that the running ADC never sees.
    Fix: the bench runs three evaluations of the bank and measures the last two (0.055 % at tt).
47. **The drawn core had an output offset of -3.75 mV (core_gain on the extraction, tt; 0 on the
    schematic).** Cause: XEX's gate strap ran beside its XN strap only, so XN saw 0.95 fF to EQ
    against 0.10 fF on XP, and EQ's fall left about 1.5 fC more on XN. Extending every gate bar
    past the last strap did not change that coupling. Fix: XEX is drawn as two mirrored halves
    (1.07 and 1.06 fF). The offset is -1.35 mV at tt (-1.32 and -1.31 mV on banks 1 and 2), gain
    error 0.023 %; what remains follows EV and SX of the bank (about 0.24 fF more on one side).
48. **ota_sum missed R10 at the sum bank's true extremes (ota_sum block bench at +-0.84 V and
    +-0.792 V, Miller-pair plate loads added: sat_margin_mv 39.8 at ss_hot and 40.6 at ff_hot,
    err40_pct 5.66 % at ss_cold and 3.86 % at ss_hot).** Causes: at ss_hot the PMOS cascodes
    XM5/XM6 had 40 mV at 1.32 V while the loads kept 99 mV; at ff_hot the NMOS cascodes XM3/XM4
    had 41 mV at 0.48 V, because the input pair's Vds came from an IR drop alone and spread
    0.11-0.19 V over the corners; at ss_cold the bias current is 2/3 of tt, and the output
    settled with a 13 ns time constant after slewing, and the L = 0.15 input pair (gm ro about
    11) limited the gain. Attempts: lower densities with the IR drop cut by 10 %
    starved the input pair at ss_cold (33 mV); LVT cascodes at L = 0.8 did not lower their gds.
    Fix: tail 330 uA nominal at a third of the density, every branch at lower density, LVT NMOS
    cascodes biased from a standard-Vt replica (the input pair's Vds is then mostly their Vt
    difference, 0.14-0.19 V), input pair L = 0.25 (a0_db 63.5 at ss_cold against 58.5 with L = 0.15). Block
    bench: sat_margin_mv 67.2 / 65.3 / 60.0 / 57.6 and err40_pct 1.15 / 2.37 / 2.21 / 1.09 % at
    tt / ss_cold / ss_hot / ff_hot; ota_sum draws 327 uA at tt instead of 231.
49. **The loop and noise benches read nodes inside mdac1_core and ota_main's probe sources.**
    Cause: the core is now drawn and its benches simulate the flat extraction, and ota_main lost
    VCMP/ICMP and VCFP/ICFP. Fix: both benches hold ota_main, the three mdac1_banks and the four
    Miller pairs as their own children, wired as the core wires them, with the Tian probes
    between ota_main's new port pairs (CTL/CTLS, VCFG/VCF) and at X, and the core's estimated
    wire loads at their own instance names. The evaluating bank is now one of the three (the
    old bench carried a fourth).
50. **loop_no_dc_path patched a bench, not a circuit (design review L1, lesser).** Fix: the planted
    loop fault is a circuit slip, every Miller pair's output-side switches wired to the opposite
    output (tests/faults/miller_pair_crossed.patch): pm_deg -22.0 / -25.5 / -21.8 / -20.0 deg at
    tt / ss_cold / ss_hot / ff_hot (loop bench, a patched copy), against 68.8 / 72.2 / 71.6 /
    66.9 without it.
51. **ota_sum's output common mode collapsed after wake-up from PDN (block bench with PDN released
    at 51 ns, a variant outside the tree: SO CM 0.08-0.2 V for three slots, then 1.19 V and a
    decay of about 0.7 a slot; residue at tt on the schematic core: cm_sum_mv 56.8 mV; the
    committed cell did the same for one slot, 0.158 V, then 0.999 V falling to 0.927 V).** Cause:
    the tail gates (~2.6 pF) were charged by 10 uA, and the PMOS cascode gates (~2.5 pF, at VDD in
    PDN) only started to fall once the tail gate was up and took ~200 ns at 10 uA; the tail pulled
    both outputs down meanwhile, and the SC CMFB charge was wrecked. Fix: 40 uA in the tail
    reference, 60 uA in the cascode bias branch, refresh capacitors of 150 fF, and the preset held
    50 ns after PDN falls (PDND). The same variant then gives 0.876, 0.892, 0.911, 0.915 ... 0.920 V
    at tt, so some drift is left. Block bench as in the tree: sat_margin_mv 68.2 / 69.9 / 55.6 /
    58.3, err40_pct 1.24 / 2.81 / 2.54 / 1.08 at tt / ss_cold / ss_hot / ff_hot. Not mended yet,
    at the crossings of benches/crossings.toml: ota_sum_saturation -14.7 mV at ff_hot_lowvdd
    (PMOS cascode at 1.32 V: the IR drop that sets the loads' Vds grows with the fast, hot bias
    current), 30.0 at ff_hot_highrc, 33.9 at ff_cold (tail); loop_sum op_ok 0 at ff_cold (output
    CM 51 mV above VCM, the CMFB's static offset).
52. **ORST did not equalize the drawn core (residue bench at tt on the extraction: err_mv 6.96,
    memory slope -7.9 mV/V, against 0.32 and -0.04 on the schematic core).** Cause: the NOR that
    makes EQB pulled down with a 0.42/0.15 NMOS into about 100 fF (56 fF of wire, 14 fF of it to
    RSTN along a shared run, and the gates of XEOP and the V1 dummies). In the 0.7 ns ORST pulse
    EQ peaked at 0.49 V and EQB fell only to 0.67 V (core_gain set-up with a 0.7 ns ORST, tt), so
    OUT kept 196 mV of the last residue and X kept 4.5 mV. The core_gain bench missed it because
    its ORST is about 50 ns wide. With the logic alone made stronger, EQ swung fully but X still
    kept 1.3 mV and OUT 127 mV at ss_cold: XEX (1 um) was too narrow, and at OUT's gap level
    (about 1.0 V) the LVT NMOS of the output short has about 0.2 V of overdrive at ss_cold.
    Fix: NOR 10/0.15 (PMOS) and 4/0.15 (NMOS), EQ inverter 6/3, XEX 3 um, XEON 9/0.15 and
    XEOP 18/0.35, and XEOP and the dummies placed beside the logic so that EQB is 40 fF. Same
    set-up on the new extraction: in the pulse OUT goes from 210 to 11.5 mV at tt and from 205 to
    51 mV at ss_cold, X from 4.5 mV to 0.06 / 0.10 mV, V1 from 2.3 / 3.6 mV to 0.2 / 0.3 mV. EQ
    rises 0.21 ns after ORST and falls 0.24 ns after it. core_gain on the extraction: 0.0099 /
    0.0006 / 0.035 % at tt / ss_cold / ff_hot. Residue bench at tt on this extraction: OUT
    now falls from about 640 mV to 34-44 mV within the gap, but err_mv is still 7.18, the memory
    slope -6.70 mV/V and held_diff_mv 0.207. The missing equalization was real, but it is not the
    main cause of the error. The evaluation has settled by 40 ns, so the error is charge that
    follows the previous residue, and it is still open.
53. **Moving OUTP/OUTN to the bottom of the channel cut their wiring from 531 to 240 fF a side, but
    core_gain on the extraction rose to 0.456 % at tt and 0.416 % at ss_cold.** The OUT straps
    had been about 59 um long each (47 a side), and with the tracks at the bottom they were about
    4 um. With VSS kept at the top the gain error was still 0.425 %, so the track move is the
    cause. The likely path is the idle banks, whose switches are all open in that bench: their
    plates float and couple the input to X, and the 21 fF from each Cf bottom plate to OUT, which
    the move removed, had balanced that path. This was not confirmed. The move was reverted, and
    OUT's wiring stays at about 500 fF a side. Only the CMFB capacitors were moved over the OTA
    section, which shortens OUT's span by about 150 um.
54. **input_step met by connecting the pre-charged load ahead of MDAC1's feedback, references
    and Miller pair (design review R1, R3; attempt 7 after notes 32 and 36).** Cause of the
    spike left by attempt 6: the pre-charged MDAC2 bank (PO, on GAPL), MDAC1's Cs reference
    switches (EP, EM, EZ, on GAPL), Cf and the X switches (EV) and the Miller pair (on GAPM, which
    fell with GAPL) all closed within the same 0.2 ns. OUT started from the level ORST had left
    (zero differential) and was held there by its own capacitance until the load's charge had
    come through the PO switches, while the Cs plates were already reaching the references and
    Cf's plate was meeting that unsettled OUT. For those 0.2 ns the X node carried the reference
    step and Cf's charge against an OUT that was still near zero, which is the 130-190 mV spike.
    Fix: the reference switches of MDAC1 moved from GAPL to GAPM, and GAPM now falls at clkgen's
    chain node D33, four stages (about 0.3 ns at tt) after GAPL (scripts/gen_clkgen.py,
    cells/clkgen.spice, cells/bhapre.spice). In those 0.3 ns the load shares its charge with OUT
    alone, while X floats at the level ORST left, so the main OTA has no input and its output
    does not move. When Cf, the Cs references and the Miller pair connect, OUT already holds the
    estimate, and X moves only by what the estimate leaves. The final charge balance is the same
    in either order; only the transient changes. The gap signals' drivers were resized for the
    wire loads now on them (GAPE last nfet 5, GAPM 5.5), and the gate-order monitor also checks
    that the reference gates open after MDAC2's bottom plates.
    Figures (technique bench, schematic core with the ota_sum of the last commit, tstep_max
    0.2 ns, the working tree at 17:38):

    | figure | tt | ss_cold | ss_hot | ff_hot |
    |---|---|---|---|---|
    | step_mv (<= 80) | 40.6 | 36.2 | 34.5 | 37.8 |
    | peak_mv | 41.9 | 40.9 | 40.1 | 38.3 |
    | steer_pct | 18.6 | 24.4 | 17.8 | 13.3 |
    | settle_ns | 13.7 | 15.8 | 16.9 | 11.3 |
    | reset_step_mv | 229.5 | 238.1 | 232.3 | 222.6 |
    | reset_settle_ns | 14.5 | 18.7 | 18.8 | 11.4 |
    | speedup_pct | 5.7 | 15.8 | 10.2 | 0.5 |

    gate_overlap and gate_order were 0 at every corner. The reset variant settles faster as well
    (14.5 ns at tt against 23.0 in the last sign-off run, with other cell changes in between), so
    the stretch row settle_speedup (>= 20 % at tt) is now missed (5.7 %). The ota_sum of 18:19
    raised step_mv to 97.6 mV at tt through its wake-up (note 51); with the cell of 19:15 the
    technique bench at tt (schematic core) gives 43.4 mV, steer_pct 23.1, speedup_pct 6.7.

55. **residue_cm: ota_sum's CMFB charge is preset to the wrong level, and the CM figures move
    with the time-step control (design review R5, L2).** One long residue run at tt (schematic
    core, warm-up 8, 64 samples, the retuned ota_sum of 18:19, default reltol) shows, at samples
    8, 24, 40 and 56 (the same inputs before each): ota_main's output CM at the residue instant
    +0.00, +0.05, +0.08, +0.08 mV, settled; ota_sum's output CM at the end of its transfer
    0.9696, 0.9128, 0.9131, 0.9131 V. From sample 8 on ota_sum's CM falls by about 0.7 a slot
    (0.970, 0.952, 0.941, 0.933, 0.926 V ...). The slow charge is ota_sum's CMFB node (SVC, the
    load gates and sense node): RSTN presets it to IBS (0.7947 V), while it settles at 0.8079 V,
    and 4.5 mV of it is still missing at sample 8, which is 57 mV of output CM. The bias cell's
    VCMX (4 pF) moves by 2.7 mV over the same samples, which leaves ota_main's output CM alone.
    residue_cm with the 8-slot warm-up (residue bench, schematic core, same cells): cm_sum_mv 57.1
    (tt), 167.1 (ss_cold), 66.1 (ss_hot), 17.5 (ff_hot). The old ota_sum with the 8-slot warm-up (extraction of
    18:03) gave 7.0, 12.1, 10.5 and 2.6 mV at tt, ss_cold, ss_hot and ff_hot.
    The 2.69 mV of note 43 (28 warm-up slots) against 0.04 mV (20 slots) was not the bank
    rotation (design review L2) and not this preset either, since 0.7^20 of the preset error is
    well under 0.1 mV. The output CM at one instant depends on ngspice's time-step control at
    the default reltol: changing only tstep_max from 0.2 to 1 ns moved cm_main_mv by 0.05 mV at
    tt, 1.6 mV at ss_cold and 0.56 mV at ff_hot (residue bench, schematic core, same snapshot),
    while err_mv moved by less than 1 uV. A single pair of samples can therefore differ by a few
    mV for numerical reasons; the startup bench already runs at reltol 1e-4 for this reason.
    Still to do: preset SVC at its working level under RSTN and PDN (a replica of the load and
    tail, in ota_sum), and judge residue_cm at reltol 1e-4 or on more than one pair of samples.

56. **A largest time step of 1 ns moved the long benches' figures by more than a few uV.** Each
    long bench takes `.param tstep_max` (0.2 ns), and `signoff sim ... --at tstep_max=1n` runs the
    trial. Residue bench (warm-up 8, schematic core, a snapshot of the working tree at 18:50),
    0.2 ns against 1 ns:

    | figure | tt | ss_cold | ss_hot | ff_hot |
    |---|---|---|---|---|
    | err_mv | 0.3191 / 0.3187 | 0.2170 / 0.2171 | 0.3128 / 0.3131 | 0.4575 / 0.4571 |
    | err_held_mv | 0.3877 / 0.3885 | 0.2639 / 0.2637 | 0.3898 / 0.3900 | 0.3945 / 0.3941 |
    | held_diff_mv | 0.0740 / 0.0740 | 0.0945 / 0.0945 | 0.0835 / 0.0835 | 0.0633 / 0.0651 |
    | mem_mv_per_v | -0.0429 / -0.0430 | 0.0473 / 0.0473 | -0.0668 / -0.0665 | -0.0322 / -0.0322 |
    | power_mw | 2.0715 / 2.0716 | 1.3948 / 1.3947 | 1.9208 / 1.9209 | 3.1856 / 3.1856 |
    | cm_main_mv | -0.898 / -0.846 | 1.309 / -0.320 | -1.404 / -1.308 | 0.310 / -0.246 |
    | cm_sum_mv | 57.09 / 57.16 | 167.14 / 167.32 | 66.08 / 66.04 | 17.46 / 17.68 |
    | run time (s) | 929 / 739 | 891 / 804 | 619 / 505 | 769 / 655 |

    residue26 at tt: err_mv 0.3244 / 0.3241, held_diff_mv 0.0748 / 0.0720, cm_main_mv -1.530 /
    -1.533, 689 / 520 s. startup at tt (reltol 1e-4): err_mv 0.2974 / 0.2973, cm_main_mv -3.371 /
    -3.376, first_ok_slot 0 / 0, 864 / 841 s; at 1 ns it took 983 s at ss_cold, 881 s at ss_hot and
    841 s at ff_hot (first_ok_slot 4, 0, 0).
    The residue errors, the memory slope and the power move by 3 uV or less, but ota_main's
    output CM at the residue instant moves by up to 1.6 mV (ss_cold), which is more than the
    residue_cm limit. The technique bench at tt (the core's extraction, working tree at 18:29)
    gave step_mv 97.644 / 97.332, settle_ns 26.006 / 26.132, steer_pct 48.7 / 49.9, in 1228 /
    1043 s. All four long benches keep 0.2 ns. The residue and residue26 benches could take 1 ns
    (10-20 % shorter) once residue_cm is judged in a way that does not hang on one output CM
    sample at the default reltol.
57. **The residue error on the drawn core's extraction is 7.18 mV at tt (residue bench, tstep
    1 ns, extraction of the 19:49 layout with the stronger reset logic and Rz 0.35/2.8; 0.32 mV
    on the schematic core).** The memory slope is -6.7 mV/V and held_diff_mv 0.21: each residue
    carries about 0.7 % of the previous one. Sign-off run of commit 030f435: err_mv 7.17 / 5.57 /
    6.59 / 12.44 mV and mem_mv_per_v -6.7 / -4.9 / -5.9 / -11.3 at tt / ss_cold / ss_hot / ff_hot.
    Cause, found by runs on netlists written from build/extracted/mdac1_core.spice (each
    coupling capacitor of a chosen set split into two capacitors to ground, through a private
    configuration, residue at tt, tstep 1 ns): every coupling split, err_mv 0.176 and mem +0.057;
    only those that touch a bank's nodes, 0.188 and -0.052; only those that touch X or ota_main,
    0.346 and -0.110; only the six between the X bus and the banks' top plates, 0.275 and -0.057.
    Those six are 16.4 fF from XP to every bank's TXP (17.1 fF XN to TXN), where the X switch's two
    straps run side by side for about 60 um in each bank. X is never reset to a reference, only
    equalized, so its charge carries from one evaluation to the next, and these couplings tie it
    to the floating top plates of the banks that sample and hold. Not fixed: the straps must be
    drawn apart (or shielded), which needs a new layout and new runs; the residue rows on the
    extraction are pending with these figures.
58. **phase_margin fell to 55.9 deg at ff_hot once the loop bench carried the drawn core's bus
    loads (loop bench, extraction's OUT 0.5 pF, X 0.2 pF, MP/MN 65 fF a side; 58.3 at tt, against
    the 60 deg the schematic keeps).** Cause: the estimated OUT load of the first cut was 60 fF;
    the drawn core's OUT is about eight times that, which lowers the output pole. Fix: Rz
    0.35/1.4 to 0.35/2.8 (ota_main and the layout's size table): 64.6 / 68.9 / 68.0 / 61.7 deg at
    tt / ss_cold / ss_hot / ff_hot (loop bench, the per-corner block runs of the README); DRC and
    LVS pass on the new layout.
59. **The offset bench's output common mode at the end of its third slot ran out to 1.055 and 1.129
    V at ff_hot (2 of 200 mismatch samples, sign-off run of commit 030f435) and to 1.061 V at the
    crossing ff_cold (nominal devices), against the 150 mV bound of offset_op.** Cause: while RSTN
    is low no Miller pair is connected (logic/seq.sv holds every enable at 0 in reset, so the top
    does the same), and without Cc ota_main's first-stage CM loop (V1, the sense fingers, VBPL,
    VCF, the fold sinks) has no dominant pole of its own. In the reset configuration (loop bench
    patched to RSTN low, every bank and pair open, schematic) it has 22.6 deg at 135 MHz at tt and
    22.4 deg at 147 MHz at ff_hot, and in the transient it rings up through the reset: on the
    extraction of the layout of note 60 at ff_hot (nominal) VBPL swings 0.51-0.85 V and V1 CM 0.55-1.09
    V by the end of the 48 ns reset, and the schematic core grows the same way. RSTN then rises at
    a random point of that swing, the CMFB charges are left off their preset, and the output CM
    comes back by about 0.45 a slot (ff_hot sample 15: 1.143, 1.011, 0.938, 0.902 V at the ends of
    slots 1 to 4, and 0.877 V settled). The figure even hangs on the phase of the ringing: the same
    sample ends slot 2 at 0.936 V with a 1 ns time-step limit instead of 0.5 ns, and four samples
    at ss_cold and ff_hot moved by up to 75 mV that way. The bench's one warm-up slot is too few
    for the worst samples, and which samples fail moves with any change of the layout: the same
    bench on the extraction of the layout of note 60 passes every sample (output CM 0.820-1.012 V over
    the four corners, ff_cold 0.874 V). Fix (ota_main XRVP/XRVN, drawn in the core): two LVT NMOS
    2/0.15 tie V1P and V1N to VM while RST is high, so that the
    first-stage CM is held at its nominal level through the reset and the loop sees the 0.6 pF of
    VM. Tried first on a patched copy of the extraction (offset bench, same samples and seeds): the
    ringing is gone (V1 CM steady from 16 ns), the 1 ns and 0.5 ns time-step limits agree within
    0.1 mV of output CM, the output CM at the end of slot 2 is within about 15 mV of its settled
    value, ff_hot sample 15 ends at 0.872 V instead of 1.011 V, and every sample passes at the four
    corners (0.821-0.989 V; 0.867 V at ff_cold, nominal). The mismatch that is left is the CMFB's
    own static error (sigma 27-37 mV a corner). On the loop bench (schematic, patched) the reset
    configuration's first-stage CM loop then has 51.0 / 53.6 / 53.2 / 50.2 deg at tt / ss_cold /
    ss_hot / ff_hot (22.6 / 23.3 / 23.7 / 22.4 without the switches), and the evaluation
    configuration is unchanged (pm_deg 64.46 / 68.79 / 67.91 / 61.64 against 64.55 / 68.88 / 68.00
    / 61.73).
60. **Drawing the X straps apart cut the extracted residue error from 7.18 to 2.60 mV at tt, not
    below 1.2 (residue bench at tt on the extraction).** The X tracks moved from the top of the
    channel to the bottom, next to the devices, so that the X switch's two X straps end a few um
    up and its top-plate strap no longer runs between them across the channel: XP to each bank's
    TXP fell from 16.7 to 4.5 fF (XN to TXN 17.4 to 5.2 fF), err_mv 7.18 to 2.60, mem_mv_per_v
    -6.7 to -2.23, held_diff_mv 0.207 to 0.197. The 4.5 fF that is left is mostly the switch
    itself: a copy of the layout with the X straps of the banks left off the drawing gave 1.33 fF
    between each X strip and the top-plate strip (2.7 fF a switch). Attempt 1 of the extracted
    residue error; notes 61 and 62 follow it.
61. **The held bank's top plate moves while X is equalized (residue bench at tt on the extraction
    of note 60, the held bank's plates saved in a copy of the deck).** Through its hold slot a bank
    floats, and its top plates move apart by -75 to +100 mV: by the charge of its own sampling
    edge, by the next input through the bottom-plate switches' own coupling (BSP and BFP to INP,
    9 to 15 fF), and by the OUT reset through Cf's bottom plate (BFP to OUTP, 10 to 24 fF). EQ
    shorts XP to XN at the end of that slot, so the charge that the X switch's drain-to-source
    coupling took from the displaced plate leaves X, and it is missing when the bank evaluates:
    the error follows the step from the held sample to the next input (about 2.5 mV per volt).
    Attempt 2 did not help: the bottom plates' tracks next to X cut BFP to OUTP from 24 to 9.7 fF
    and BSP to INP from 15 to 9 fF, and err_mv stayed 2.60 (mem_mv_per_v -1.94). Fix: a
    cross-coupled dummy of the X switch in each bank (cells/mdac1_bank.spice XMDXP/XMDXN, always
    off, drawn beside the switches), which gives each X side the same coupling to the other
    side's plate, so that a plate's motion reaches X as common mode only. With the dummies'
    couplings added to the extracted netlist: err_mv 2.13, mem_mv_per_v -0.09; with them drawn
    (bank pitch 21.6 to 23.4 um, XP to TXP and to TXN 4.56 fF each, XN 5.27 fF each): err_mv 1.92,
    mem_mv_per_v -0.01.
62. **With the dummies drawn the extracted residue error was still 1.92 mV at tt, a gain error
    of about 0.2 % with the memory gone (residue bench at tt, extraction of the layout of note
    61).** Runs with chosen couplings of the extracted netlist split into two capacitors to ground
    (dummies' couplings in the netlist, residue at tt): every coupling 0.21 mV; those touching a
    bank's plates 0.33; those touching X 2.06; those touching OUT 0.95; a top plate to nets other
    than X and the banks' own plates 0.47; a top plate to its bottom plates 2.06; a bottom plate
    to other nets 1.92. Cause: TXP coupled 1.08 fF to OUTP and 0.19 fF to OUTN, and TXN 0.74 fF
    to OUTN: with the top-plate tracks near the devices the capacitors' leads ran down the whole
    channel over the P half's OUTP and INP straps, and Cf's output switch (OUTP straps) sat next
    to the X devices. Fix: top-plate tracks back next to the capacitors (short leads), Cf's output
    switch at the outer end of the reference switches, and the P and N tracks of the banks' pairs
    spanning alike: every top plate couples 0.19 fF to OUTP and to OUTN. Residue bench on that
    extraction (Rz 0.35/2.8, the earlier ota_sum): err_mv 0.43 / 0.43 / 0.33 / 0.63 mV and
    mem_mv_per_v -0.19 / -0.16 / -0.13 / -0.19 at tt / ss_cold / ss_hot / ff_hot. held_diff_mv
    stayed 0.18-0.19 at tt, ss_cold and ss_hot (0.07 at ff_hot), and it was 0.18 with every
    coupling split too, so its cause is not a coupling; it is open.
63. **phase_margin fell to 57.3 deg at ff_hot on the loop bench once its wire loads were taken
    from the extraction of the layout of note 62 (V1 122 / 134 fF with 20 fF between V1P and V1N,
    against 90 fF; OUT 535 / 527 fF).** Cause: more load on the first stage's outputs lowers the
    second pole. Rz alone did not reach 60 deg at ff_hot: lengths of 2.8, 4.2, 5.6 and 7.0 um (0.35
    um wide) gave 57.3, 59.6, 58.1 and 53.6 deg. Fix: a VSS track between the V1P and
    V1N tracks (V1P to V1N 20 to 5.9 fF) and Rz 0.35/4.2 (ota_main and the layout's size table):
    pm_deg 60.1 at ff_hot, 60.1 to 68.4 over the four corners, main_v1cm_phase_margin 76.2 to 85.7
    deg, noise_sndr 59.16 to 60.04 dB (loop and noise benches at the four corners, loads of that
    extraction).
64. **ota_sum's CMFB took its output common mode back by only ~0.73 a slot, against the 1/3 that
    its capacitors promise (block bench of ota_sum with bias, sum banks and MDAC2 loads, the top's
    reset sequence and VCMS held by a source, tt: output CM errors 18, 10.3, 7.6, 5.5, 3.9, 2.8 mV
    at the ends of slots 1..6).** Cause: the refresh gates of Cs were of minimum size, about
    3 kohm each (two in series with the 150 fF capacitor), while Cs holds the output's half swing
    (+-0.42 V at full scale) as well as the CM charge. In the ~0.9 ns CK pulse Cs was reset only
    about half way (at tt the P-side Cs went from -0.53 V to -0.34 V against its -0.105 V
    reference), so each slot removed only part of the CM error. Doubling Cs made it slower still.
    Fix: refresh gates NMOS-LVT 2/0.15 and PMOS-LVT 4/0.35. The same block bench then settles the
    CM within 0.05 mV of its final value from the third slot after the preset lets go.
65. **ota_sum's preset let go while its bias was still waking after the RSTN release (same block
    bench, tt: output CM 0.36 V at the end of slot 0, then 0.99 V, 62 mV above its settled value).**
    Cause: the sequencer holds PDN high for the half slot between the RSTN release and slot 0
    (logic/seq.sv: pdn = !on_r until the first SEQCK). That pulse powers ota_sum down (tail gate
    to 0, PMOS cascode gates to VDD), but PDND, an RC delay of PDNB, never fell during a 26 ns
    pulse, so the preset ended as soon as PDN fell. The tail then woke while the PMOS cascodes were
    still off, the outputs fell towards ground, and the CMFB charge was lost. Fix: an NMOS (XRDP)
    empties the delay whenever PDN is high, and the delay is ~140 ns (res_high_po 0.35/400), since
    the PMOS cascode gates come down only once the tail gate is up, which takes ~90 ns at ss_cold
    (PDND rises 137 ns after PDN falls at ss_cold and 146 ns at ff_hot in the block bench).
66. **The bias cell's VCMS drifted by ~16 mV over the first ten slots after reset (block bench, tt:
    0.863 V at slot 0 to 0.847 V, ~0.75 a slot), which moved ota_sum's tail current and its output
    CM by ~10 mV over the same slots (0.6 mV still left at the first counted sample).** Cause: the
    sum banks' switching draws charge from VCMS each slot, and the replica's output resistance
    (1/gm of the 10 uA input replica plus the 18.4 kohm tail replica, ~23 kohm) on 4 pF of
    decoupling is a ~100 ns time constant. Fix: the replica runs at 60 uA (twelve mirror units)
    with six 6 um fingers and a 2.5 kohm tail replica (~3 kohm, ~20 ns), and its input fingers now
    have the input pair's L of 0.25 (they had 0.15). VCMS then holds within 0.2 mV from slot 0 at
    tt.
67. **The VCMS replica at L = 0.25 with the old drop raised ota_sum's tail by ~45 mV and cost the
    NMOS cascodes their margin (ota_sum bench, a private copy of the project, replica 60 uA on
    3.07 kohm: sat_margin_mv -9.5 at ff_hot, the NMOS cascodes at the 0.48 V output; idd 626 uA).**
    Cause: at the same drop the L = 0.25 replica's larger Vgs lifts VCMS, and the tail's drain
    with it. Fix: the tail replica's drop is cut to ~0.15 V at tt (res_high_po 2/13.0): 67.1 /
    57.5 / 58.1 / 63.7 mV at tt / ss_cold / ss_hot / ff_hot.
68. **ota_sum's CMFB preset puts VC at IBS, but the loads balance the tail 19-31 mV above that
    (loop_sum operating point with the new VCMS replica: output CM 22.1 / 31.3 / 27.3 / 18.9 mV
    above VCM at tt / ss_cold / ss_hot / ff_hot; 51 mV at ff_cold in the crossing run of
    docs/crossings.md, which failed loop_sum_op there).** Cause: the fixed load (7.25 x XB1) and the
    tail (8.25 x XB3) are ratioed to their diodes, but at their own Vds the tail loses more current
    than the loads, so VC must sit above IBS. Every preset then leaves the CMFB a step to take up
    (VC moves ~20 mV, the output CM about 2.3 times more through the sense divider). Attempts: 28
    fingers of 13 um (-3.4 %) brought the offset to 1-14 mV but left the NMOS cascodes 47.9 mV at
    ff_hot, since a lower output CM takes the low output to 0.46 V; 29 fingers of 12.8 um (-1.5 %)
    gave 14.5 / 23.6 / 18.8 / 11.0 mV (14.2 at ff_cold) with every ota_sum row met. Not kept: with
    the PMOS cascode bias of 69 the 12.8 um load left the NMOS cascodes 49.0 mV at ff_hot, so the
    load is 29 x 13 um again; the offset is 16.1 / 28.0 / 21.6 / 9.4 mV, 14.3 at ff_cold and 39.7
    at ss_cold_lowrc, and the step it leaves is taken up by the CMFB within the warm-up.
69. **ota_sum's PMOS cascodes had -14.7 mV of margin at the 1.32 V output at ff_hot_lowvdd (ff,
    1.71 V, 85 C, low RC; crossing run of docs/crossings.md), 18.5 mV with the cells of 64-68.**
    Cause: the loads' Vds was an IR drop, 60 uA through 3.2 kohm from VDD into a replica at the
    cascode's density. The constant-gm current is largest at fast and hot, so the drop (0.13-0.27 V
    over the corners) left the cascodes too little of a 1.71 V supply. Fix: the replica XB6 is one
    13 um finger from VDD at twelve times the cascode's density, with no resistor, so the loads' Vds
    is a difference of two PMOS Vsg. Wider replicas left too little for the loads (two fingers:
    ota_sum_saturation 19.6-27.6 mV at every corner; three and four: negative). ota_sum bench, cells
    of the final version: 66.3 / 57.1 / 63.0 / 55.6 mV at tt / ss_cold / ss_hot / ff_hot, and 70.4
    / 72.6 / 62.6 / 61.0 mV at ff_hot_lowvdd / ss_cold_lowrc / ff_cold / ff_hot_highrc.
70. **residue_cm read 1.04 mV at ss_cold with ota_sum settled (residue bench, schematic core, a copy
    with the cells of 64-68 at 29 x 12.8 um: cm_sum_mv -1.036, cm_main_mv 0.494).** Cause: at the
    default reltol the output CM at one instant scatters by about +-1 mV from sample to sample at
    ss_cold (docs/failures.md 56). The differences between sample s and s + 16 are -1.0, -0.3,
    -0.2, +0.7, +0.4 mV for s = 8..12, with no trend. The same run at reltol 1e-4 (option added to
    a copy of benches/residue_common.inc, 21 minutes against 13) gave cm_sum_mv 0.162 and
    cm_main_mv 0.055. Not mended here: the bench is not part of this work. It can judge residue_cm
    at reltol 1e-4, or over more than one pair of samples.
71. **A 3-slot warm-up in the technique bench moved its per-sample figures by up to 1.3 mV
    (technique bench at tt, core extraction of the layout of note 60, warm-up 3 and tail 2 against
    warm-up 6 and tail 3).** Step_mv 59.60 against 59.63 mV, but sample by sample the steps
    moved by -1.32 to +0.86 mV and reset_settle_ns by up to 0.15 ns (21.19 against 21.04 ns).
    Cause: the banks rotate modulo 3 (MDAC1), 2 (sum) and 4 (MDAC2), so the counted samples
    fall on the same physical banks only when the warm-up is 6 modulo 12; on the extraction
    each bank has its own couplings. Fix: none; the warm-up stays at 6, which is the shortest
    that keeps the banks. The figures therefore depend on which bank takes which transition,
    and the counted set covers one assignment only.
72. **A largest step of 1 ns in the comparator bench moved its trip points.** 10 mismatch
    samples and the nominal run at ss_cold and ff_hot: the time fell from 7.1 to 3.6 s a run
    at tt, but 18 of 22 runs changed a fine run's trip by one bisection step (0.16 mV, which
    moves kick_mv and the hysteresis figures) and ff_hot sample 6 changed hi_err_mv from
    -18.55 to -16.60 mV (the coarse run's last step). Cause: the fine runs' last steps are
    below the simulator's accuracy at that step. Fix: none; the bench keeps 0.2 ns.
73. **steer_pct is not a quasi-static figure: the lone ota_main of the technique bench does not
    settle (technique bench at tt, extraction of the layout of note 60).** Over 50 ns windows at a
    nearly constant ramp input, the lone pair's tail current swings 49-97 uA (vd -451 mV),
    64-69 uA (-76 mV) and 51-90 uA (+340 mV), and the steered fraction +0.19 to +1.00, +0.17 to
    +0.43 and -0.99 to -0.12; the transfer read from it is not monotonic (19 % at -0.2 V, 35 % at
    -0.1 V). A 4 % slower ramp (the technique bench with two fewer slots) moved steer_pct from
    28.73 to 29.62 % and the transfer at -0.2 V from 19 to 86 %. Cause, likely: the first-stage
    common-mode loop of an ota_main with no Miller pair connected, which has about 22 deg of
    phase margin in the loop bench's reset configuration. The ramp's slope alone changed the whole
    circuit's time steps, and with them single samples' step by up to 0.33 mV in run A, whose
    circuit is unchanged up to the second reset (step_mv itself by 5 uV). Fix: the lone OTA of the technique bench carries
    its Miller capacitors (0.3 pF MIM at MP and MN to ground), as the core's first stage sees
    them in evaluation.
74. **reltol 1e-3 in the startup bench halved its time but moved the output common modes by up
    to 0.63 mV (startup bench at tt and ff_hot, extraction of the layout of note 60).** 625 s against
    1207 s at tt, 563 s against 1137 s at ff_hot; first_ok_slot 11 and 12 and first_ok_pcen_slot
    4 unchanged, err_mv within 7 uV, single residue errors within 40 uV, but cm_main_mv -10.70
    against -11.32 mV at tt (-5.72 against -5.97 at ff_hot) and cm_sum_pcen_mv by 0.54 mV. Cause:
    the common modes rest on floating nodes whose charge follows the Newton tolerance. Fix:
    reltol stays 1e-4, with trtol 7 in place of 3 (0.6-0.75 times the time, residue errors within
    5 uV, common modes within 75 uV except ota_sum's wake-up slot, 0.45 mV).
75. **core_gain_error rose from 0.0099 % to 0.134 / 0.119 / 0.169 % at tt / ss_cold / ff_hot on
    the extraction of the final layout (signoff/mdac1_core.toml, core bench; gain 2.0027 at tt).**
    Runs of the same bench at tt on chosen netlists: the extraction of the layout before the X
    tracks moved, 1.99974; the layout of note 61, 2.00114; that of note 62, 2.00250; the final
    one, 2.00267; the final one with every coupling capacitor split to ground, 2.00332; without
    the six dummy X switches, 2.00234. The excess gain is therefore in the devices or the ground
    capacitance of the new drawing, not in a coupling or the dummies, and its cause is not found.
    The residue rows, which this gain enters, are met on the same extraction (err_mv 0.29-0.59
    mV); the row stays listed.
76. **CI ran out of its 7200 s (stop 14: signoff/bhapre.toml was planting its faults when the
    limit came).** Run H (the `.ci/run` of commit c00f07b) took 49.0 minutes on 8 cores; the CI
    machine ran the same benches slower, by a factor that its log does not give (the spec group
    ended inside the limit, the faults did not). The speed of this kind of machine also varies
    over time: the same startup run at tt, with the same figures, took 369, 560, 727 (in run I
    of the README) and 317 s at four times within two hours (its tolerances written in the deck
    or as its parameters, which run alike: 317 and 325 s side by side). Cause: two parts of the
    run kept few of the cores busy. The ORST fault's residue26 run (585 s in run H) ran alone
    after every other check, since signoff plants the faults last; and the four startup runs (up
    to 831 s in run H), queued behind the 408 mismatch runs of the comparator and offset rows,
    were the last runs of the spec group. Fix: (1) the ORST fault is judged on clkgen's ORST
    against an enabled drv's G on each gap net (bench seq_timing, rows seq_orst_after and
    seq_orst_before, about a minute for four corners): orst_after_ns 0.254 / 0.338 / 0.348 /
    0.199 ns at tt / ss_cold / ss_hot / ff_hot, -1.348 ns at tt and -1.735 ns at ss_cold in a
    patched copy. residue26_held, which it was judged on before, fails without the patch, so the
    fault had caught nothing. The enabled drv replaces one of the EN = 0 loads on each gap net
    and moved seq_timing's other figures by a few ps (seqck_slack_ns 0.6195 to 0.6175 at tt),
    and c_en_ff from 1.894 to 2.225 fF at tt, though nothing changed at the drv it is measured
    on (likely the time steps of the charge it integrates over a 0.1 ns edge; not checked). (2)
    The startup bench runs at reltol 1e-3 and trtol 3, as the residue benches. At tt and
    ss_cold, run side by side on this tree: 369-371 s a run against 581-745 s at reltol 1e-4 and
    trtol 7 (tt, ss_cold); first_ok_slot 4 and 9 in both; the residue errors of the settled
    samples (from sample 4 at tt, 8 at ss_cold) within 40 uV, those before (1.7 to 626 mV)
    within 0.18 mV but for sample 0 at tt (74.3 against 76.9 mV); the printed output CM of
    ota_main within 2.1 mV (-370.69 against -372.74 mV at ss_cold). Tried and not used: trtol 7
    at reltol 1e-3 (278 s; residue errors within 71 uV, CM within 7.5 mV). With both, the whole
    `.ci/run` took 39.1 minutes on this machine (run I of the README, commit 08c7009; the faults
    102 s) and 32.5 minutes in run J (commit d7cef07), over the 30 minutes that the
    specification aims at: still missed after three recorded attempts (notes 37, 71-74 and this
    one; signoff/pending, signoff_time).
