* ota_main: main OTA of MDAC1 (Bhapre)
* PMOS-input (LVT) folded-cascode first stage, class-A NMOS second stage, RC Miller
* compensation through switched capacitor pairs outside this cell (cells/miller_pair.spice: four
* pairs, each pre-charged with the MDAC2 bank it serves, so that Cc holds about Vres when it
* connects; design review R3 and P1), first-stage output common mode held by its own
* current-replica loop, switched-capacitor CMFB on the output (CK: refresh capacitors on the
* outputs and CTLS, inside the gap; CKB: refresh capacitors on VCM and VBPLF).
* Fully differential: OUTP - OUTN = -A (XP - XN).
* Ports MP, MN: the Rz ends of the compensation (Rz-Cc junctions), to the active Miller pair;
* VM: the operating point of MP/MN (a replica of the first-stage output common mode), to which
* the pre-charging pair's Miller-side plates go.
* ORST (and RSTN low) short OUTP-OUTN, XP-XN and the first-stage outputs V1P-V1N (R2); the
* Miller pair is open then, so the whole OTA starts each evaluation balanced.
* RSTN low also presets the CMFB charges (CTLS to VBPLF, outputs to VCM) and holds V1 at VM
* (design review R5).
* IBM: bias input, a diode-connected PMOS (V(IBM) ~ 0.6 V at tt); the bias cell sinks 20 uA out of it.
* CTL, CTLS and VCFG, VCF: the two common-mode loops pass through the cell's edge (CMFB sense
* node to the loads' gates, sink diode to the fold sinks' gates), so that the loop bench can break
* them; mdac1_core joins each pair.
.subckt ota_main VDD VSS XP XN OUTP OUTN MP MN VM VCM IBM ORST RSTN CK CKB CTL CTLS VCFG VCF

*** bias (all currents are ratios of the 20 uA drawn from IBM) ***
* IBM diode: 4 units of 4/1 (5 uA a unit; equal fingers make the mirror ratios exact);
* gm/Id ~ 10 keeps V(IBM) at 0.63 V (tt), 0.43 V (ss_cold), 0.81 V (ff_hot)
XMB0 IBM IBM VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 nf=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
* 20 uA into the NMOS bias diode VBN
XMB1 VBN IBM VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 nf=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
* NMOS bias diode: L = 2 like the fold sinks it mirrors to, gm/Id ~ 8
XMB2 VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
* NMOS cascode bias: 14/19 of VDD from a poly divider (4.7 uA at tt). The cascode gates want a
* level that rises only ~90 mV from ss_cold to ff_hot while the fold sinks' Vdsat doubles; a
* long diode here swung 1.19 .. 1.50 V and left the cascodes 31 mV above Vdsat at ff_hot. The
* divider gives 1.26 / 1.33 / 1.39 V at 1.71 / 1.8 / 1.89 V: >= 100 mV of margin on sinks and
* cascodes at every corner
XRCN1 VDD VCN VSS sky130_fd_pr__res_high_po w=0.35 l=96.5
XRCN2 VCN VSS VSS sky130_fd_pr__res_high_po w=0.35 l=270.2
* VCN decoupling (~0.6 pF NMOS gate): the cascode gates' coupling from FP and V1 lands here
XCCN VSS VCN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
* ~9 uA out of the PMOS cascode bias diode
XMB7 VCP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=2 ad=0.73 as=0.73 pd=5.58 ps=5.58
* PMOS cascode bias: long LVT diode, Vsg ~ 1.2 V = LVT cascode Vsg + ~0.5 V on the top sources
XMB8 VCP VCP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.8 l=1.5 ad=0.23 as=0.23 pd=2.18 ps=2.18
* ~9 uA out of the top-source diode
XMB9 VBT VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=2 ad=0.73 as=0.73 pd=5.58 ps=5.58
* top-source diode: gm/Id ~ 5 (low gm for low noise of the top sources), L = 2 for matching
XMB10 VBT VBT VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

*** first stage ***
* tail: 70 uA (14 units); the first stage runs at twice the current and width of its first cut,
* with Cc doubled, which halves its noise power at the same bandwidth
XM0 TAIL IBM VDD VDD sky130_fd_pr__pfet_01v8 w=56 l=1 nf=14 ad=16.24 as=16.24 pd=112.6 ps=112.6
* input pair: LVT for the 0.5 V input common mode; 34 uA each at gm/Id ~ 12.5 (gm ~ 0.42 mS);
* L = 0.5 and W*L = 18 um2: the pair's sigma(Vt) ~ 2.6 mV (kit mismatch), the largest offset term,
* and the input capacitance of the first cut (it sets the feedback factor).
* Drains cross to the opposite fold so that OUTP - OUTN = -A (XP - XN)
XM1P FN XP TAIL VDD sky130_fd_pr__pfet_01v8_lvt w=36 l=0.5 ad=10.44 as=10.44 pd=72.58 ps=72.58
XM1N FP XN TAIL VDD sky130_fd_pr__pfet_01v8_lvt w=36 l=0.5 ad=10.44 as=10.44 pd=72.58 ps=72.58
* fold sinks: input + cascode current (53 uA each at tt: 33 + 20), all set by the
* first-stage CM loop (VCF); L = 2 for mismatch and output resistance, gm/Id ~ 5 (low gm: they
* are the largest noise source, about 45 % of it); two fingers of the sink diode XMDN
XMKP FP VCFG VSS VSS sky130_fd_pr__nfet_01v8 w=6.8 l=2 nf=2 ad=1.972 as=1.972 pd=14.18 ps=14.18
XMKN FN VCFG VSS VSS sky130_fd_pr__nfet_01v8 w=6.8 l=2 nf=2 ad=1.972 as=1.972 pd=14.18 ps=14.18
* NMOS cascodes: the top-source current (20 uA at tt): the first stage's output current clips
* there (~ +-100 mV differential in); more cascode current would add sink and top-source noise;
* L = 0.5 for gm*ro ~ 50, wide (gm/Id ~ 15 at tt) for a low Vdsat at ff_hot
XMCP V1P VCN FP VSS sky130_fd_pr__nfet_01v8 w=7.2 l=0.5 nf=4 ad=2.088 as=2.088 pd=14.98 ps=14.98
XMCN V1N VCN FN VSS sky130_fd_pr__nfet_01v8 w=7.2 l=0.5 nf=4 ad=2.088 as=2.088 pd=14.98 ps=14.98
* PMOS cascodes: LVT for headroom at ss_cold
XMPCP V1P VCP TP VDD sky130_fd_pr__pfet_01v8_lvt w=14 l=0.5 nf=2 ad=4.06 as=4.06 pd=28.58 ps=28.58
XMPCN V1N VCP TN VDD sky130_fd_pr__pfet_01v8_lvt w=14 l=0.5 nf=2 ad=4.06 as=4.06 pd=28.58 ps=28.58
* top current sources: 2.5 x the VBT diode (20 uA each at tt, gm/Id ~ 5.6)
XM5P TP VBT VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=2 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM5N TN VBT VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=2 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

*** first-stage output common mode: current-replica loop ***
* sense devices: one 1/0.5 finger each, a copy of one of the 20 fingers of M2P/M2N; their summed
* current flows in the diode VBPL (two units of the loads' 1.8/0.5), which is mirrored x1.5 into the
* sink diode VCF. The loop holds V1 CM where the fold sinks carry exactly input + cascode current
* (~53 uA each), i.e. ~10 uA in each sense finger and 200 uA in M2P/M2N; VBPL is then the load gate
* voltage for that current, the nominal level of the CMFB node CTL.
XMSSP VBPL V1P VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSSN VBPL V1N VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* load replica diode: 2 units of 1.8/0.5
XMDS VBPL VBPL VDD VDD sky130_fd_pr__pfet_01v8 w=3.6 l=0.5 nf=2 ad=1.04 as=1.04 pd=7.78 ps=7.78
* VBPLF: VBPL low-pass filtered (~13 ns: 25 kOhm poly, 0.5 pF PMOS gate to VDD), the quiet
* reference of the CMFB refresh capacitors and of the RSTN preset (VBPL moves with V1 CM kicks in the gap)
XRF VBPL VBPLF VSS sky130_fd_pr__res_high_po w=0.35 l=27
XCF VDD VBPLF VDD VDD sky130_fd_pr__pfet_01v8 w=7.7 l=7.7 ad=2.23 as=2.23 pd=15.98 ps=15.98
* mirror into the sink diode: 3 units (x1.5)
XMCF VCF VBPL VDD VDD sky130_fd_pr__pfet_01v8 w=5.4 l=0.5 nf=3 ad=1.57 as=1.57 pd=11.38 ps=11.38
* sink diode: one finger of each fold sink, at its current density
XMDN VCF VCF VSS VSS sky130_fd_pr__nfet_01v8 w=3.4 l=2 ad=0.99 as=0.99 pd=7.38 ps=7.38

*** second stage ***
* NMOS common source: 200 uA each at gm/Id ~ 9 (gm2 ~ 1.9 mS for the second pole); L = 0.5 so
* that its current follows the sense fingers (Vds ~ 0.4..0.8 V) within a few % at every corner;
* 20 fingers of the sense unit 1/0.5
XM2P OUTP V1P VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM2N OUTN V1N VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
* PMOS loads: 21 units of 1.8/0.5 (gm/Id ~ 7) against the 20 fingers of M2: the extra unit
* makes up for M2 carrying ~5..12 % more than 20 sense fingers (its Vds ~ 0.9 V, theirs = VBPL
* ~ 0.4..0.8 V) and for the loads' lower Vsd, so that CTL sits near VBPL (output CM near VCM);
* the whole load is on the CMFB node so that its gm (~1.4 mS) keeps the CM error of a current
* mismatch small
XM3P OUTP CTL VDD VDD sky130_fd_pr__pfet_01v8 w=37.8 l=0.5 nf=21 ad=10.96 as=10.96 pd=76.18 ps=76.18
XM3N OUTN CTL VDD VDD sky130_fd_pr__pfet_01v8 w=37.8 l=0.5 nf=21 ad=10.96 as=10.96 pd=76.18 ps=76.18

*** compensation: Rz from V1 to the Miller pair (Cc and its switches in cells/miller_pair.spice) ***
* Rz, res_high_po 0.35/2.8, in series with the pair's two on-switches (~0.5 + ~0.4 kOhm): with the
* drawn core's OUT wiring (~0.5 pF a side) the first cut's 0.35/1.4 left 55.9-62.2 deg (loop
* bench, 4 corners); 2.8 moves the zero onto the output pole, 61.7-68.9 deg
XRZP V1P MP VSS sky130_fd_pr__res_high_po w=0.35 l=4.2
XRZN V1N MN VSS sky130_fd_pr__res_high_po w=0.35 l=4.2
* VM: the nominal first-stage output level, a copy of one sense finger (1/0.5) at its loop current
* (10 uA, two IBM units), so that a pre-charged pair's Miller plates start where MP/MN sit
XMVM VM IBM VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMVD VM VM VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* VM decoupling (~0.6 pF NMOS gate): the pre-charging plates draw their charge from it
XCVM VSS VM VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58

*** output SC CMFB ***
* sense capacitors, 20 fF each (small: they load the output)
XC1P OUTP CTLS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
XC1N OUTN CTLS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
* refresh capacitors, 80 fF each: on the outputs and CTLS during CK (inside the gap, so they do
* not load the output in evaluation), on VCM and VBPLF during CKB; 4 x C1 speeds up the slot-by-slot
* convergence of the output CM after RSTN (about x0.2..0.4 of the error a slot)
XC2P AP BP sky130_fd_pr__cap_mim_m3_1 w=6.3 l=6.3
XC2N AN BN sky130_fd_pr__cap_mim_m3_1 w=6.3 l=6.3
* refresh switches: native NMOS (mid-rail), minimum width; L = 0.9 on the output side for low
* leakage from the outputs, L = 0.5 (least charge) on the CTLS side
XSAP1 OUTP CK AP VSS sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.9 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSAN1 OUTN CK AN VSS sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.9 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSAP2 VCM CKB AP VSS sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.9 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSAN2 VCM CKB AN VSS sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.9 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSBP1 CTLS CK BP VSS sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSBN1 CTLS CK BN VSS sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* dummy on CKB at CTLS: takes back the channel charge the two CTLS switches leave on CTLS when CK
* falls (CTLS is a small node, C1 = 20 fF: 1 fC is ~25 mV of output CM)
XSBD CTLS CKB CTLS VSS sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSBP2 VBPLF CKB BP VSS sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.9 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSBN2 VBPLF CKB BN VSS sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.9 ad=0.12 as=0.12 pd=1.42 ps=1.42

*** reset and equalization ***
* RST = not RSTN; EQ = ORST or RST
XIR1P RST RSTN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XIR1N RST RSTN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* NOR(ORST, RST) = EQB. EQB carries ~90 fF of gates (XEOP, the two dummies) besides its wire, and
* ORST is a ~0.7 ns pulse: the pull-down brings EQB low within ~0.1 ns at ss_cold
XNOP1 NO1 ORST VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
* series pair 10 wide each: EQB back up (EQ off) within ~0.3 ns of ORST's fall, before GAPM ends
XNOP2 EQB RST NO1 VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XNON1 EQB ORST VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNON2 EQB RST VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* EQ inverter: ~65 fF on EQ (XEM, XEON, XEX and the wire), full swing in ~0.15 ns
XIEP EQ EQB VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
XIEN EQ EQB VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* output short: LVT transmission gate. The outputs sit near 1.0 V in the gap, where the NMOS has
* ~0.2 V of overdrive at ss_cold and the PMOS does most of the work; the pair brings 0.2 V of
* previous residue to ~50 mV within the pulse at ss_cold (extracted core)
XEON OUTP EQ OUTN VSS sky130_fd_pr__nfet_01v8_lvt w=9 l=0.15 nf=3 ad=2.61 as=2.61 pd=18.58 ps=18.58
XEOP OUTP EQB OUTN VDD sky130_fd_pr__pfet_01v8_lvt w=18 l=0.35 nf=3 ad=5.22 as=5.22 pd=36.58 ps=36.58
* input short: plain NMOS at VCMX ~ 0.5 V, wide enough to take X to < 0.1 mV within the pulse:
* what X keeps from the last evaluation is charge that the next one cannot remove
XEX XP EQ XN VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* first-stage output short: native NMOS (V1 ~ 0.8 V); MP/MN follow through Rz
XEM V1P EQ V1N VSS sky130_fd_pr__nfet_03v3_nvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* half-size dummies on EQB at each end: they cancel the channel charge that would kick V1 CM
* (and through M2 the output CM) at each edge of EQ; uncancelled, the kick inside CK is taken up
* by the CMFB refresh and shifts the output CM by +20..+40 mV
XDM1P V1P EQB V1P VSS sky130_fd_pr__nfet_03v3_nvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDM1N V1N EQB V1N VSS sky130_fd_pr__nfet_03v3_nvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* RSTN low: CMFB sense node to its nominal level (LVT NMOS at ~0.6 V), outputs to VCM (LVT
* transmission gates, mid-rail)
XRCT CTLS RST VBPLF VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XROPN OUTP RST VCM VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XROPP OUTP RSTN VCM VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
XRONN OUTN RST VCM VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XRONP OUTN RSTN VCM VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
* RSTN low: first-stage outputs to VM. No Miller pair is connected in reset, and without Cc the
* first-stage CM loop has about 23 deg of margin and rings up; held at VM it keeps about 50 deg
XRVP V1P RST VM VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRVN V1N RST VM VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends ota_main
