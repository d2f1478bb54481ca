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
   mode takes about 400 ns to settle after a wake-up (helper report on ota_sum, tt). Fix: ota_sum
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
    pair 18/1, top sources L = 2: 24.8 mV (offset bench, tt, 50 samples, helper run).
15. **Output noise 867 uV rms.** Cause: fold sinks and top sources with gm >= gm1. Fix: gm/Id ~ 5
    there and less cascode current: 639 uV rms differential at the output (about 320 uV at the
    stage input, against the plan's 60 uV; open, for the model issue).
16. **Loop bench operating point moved at ff_hot.** Cause: 10-100 GOhm DC paths lost against
    leakage. Fix: 1 GOhm compensated dividers, which keep the feedback factor flat.

## Summing OTA, bias and MDAC2 (ota_sum, bias, sum_bank, mdac2_bank)

17. **ota_sum dead.** Cause: the IBS pin was not connected to the internal diode. Fix: the diode
    sits on IBS.
18. **3 % error and slot-to-slot memory in SO.** Cause: the floating SX gates carried about 2 fC
    of differential charge through the open-loop gap. Fix: SX and SO equalized while CK is high.
19. **Saturation margins of 2-44 mV at ss_cold and ff_hot (design review R10).** Cause: the I*R
    bias drops scale 0.74x to 1.3x over the corners. Fix: retuned drops and wider cascodes, loads
    and tail: >= 54 mV at every corner (ota_sum bench, helper runs).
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
