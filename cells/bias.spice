* bias: constant-gm reference with start-up; 20 uA sinks IBM, IBS; buffered VCMX ~ 0.5 V;
* VCMS from a replica of ota_sum's input pair and tail (design review R10).
* IBM, IBS: NMOS drains that pull 20 uA out of the OTAs' diode-connected PMOS at those pins
*   (19.5 uA at tt, 13.1 at ss_cold, 28.6 at ff_hot: a constant-gm current goes as 1/(mu*R^2)).
* VCMX: 5/18 of VDD from a poly divider, buffered by a PMOS-LVT-input follower onto 4 pF.
* VCMS: a diode-connected replica of six 6 um fingers of an ota_sum input device (same L, at about
*   its current a finger) standing on a res_high_po that sets the tail's working Vds (~0.13 V at tt);
*   under the constant-gm current that drop scales like the tail's Vdsat. Decoupled by 4 pF.
* RSTN is not used: the start-up runs unconditionally (the port is kept for the common list).
* Own current ~ 94 uA at tt, 135 uA at ff_hot (the IBM/IBS 40 uA is drawn through the OTAs).
* Node names used by benches: VN, VP (reference gates), SU (start-up), VDIV.
.subckt bias VDD VSS RSTN IBM IBS VCMX VCMS

* ---- constant-gm core (beta multiplier, K = 4), 5 uA a branch ----
* unit NMOS diode: 2/2, L = 2 for output resistance and matching
XN1 VN VN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* K = 4 unit devices as separate instances, sources on the gm-setting resistor
XN2A VP VN RS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN2B VP VN RS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN2C VP VN RS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN2D VP VN RS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* gm-setting resistor, res_high_po: sets 5 uA at tt (~17.8 kohm)
XRB RS VSS VSS sky130_fd_pr__res_high_po w=1 l=54
* PMOS mirror 4/2, L = 2 for supply rejection; XP2 is the diode
XP1 VN VP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP2 VP VP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* start-up: weak pull-up XS1 (0.42/8) holds SU high while VN is low; XS3 then pushes current
* from VDD into the NMOS diode; once VN is up XS2 (2/1) pulls SU to ~20 mV and XS3 is off. XS1
* keeps drawing its saturation current through XS2 after start-up: 1.0 uA at ss (1.71 V, -40 and
* 85 C), 1.4 uA at tt, 1.9 uA at ff 1.89 V 85 C (transient operating point of the cell alone,
* 20 us), under 2 % of the cell's own current
XS1 SU VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS2 SU VN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS3 VDD SU VN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ---- 20 uA sinks: 4 unit devices (2/2, the diode's size, separate instances: a ratio of equal
* widths, since narrow devices differ in Vt) ----
XNM1 IBM VN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNM2 IBM VN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNM3 IBM VN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNM4 IBM VN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNS1 IBS VN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNS2 IBS VN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNS3 IBS VN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNS4 IBS VN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- VCMS: replica of ota_sum's input device and tail ----
* 60 uA source: 12 unit PMOS (4/2) of the mirror. The current sets how fast VCMS takes up the sum
* banks' switching charge after reset: at 10 uA (~23 kohm on 4 pF) it drifted ~16 mV over ten slots
* at tt, and ota_sum's tail current and output CM with it
XPR1 VCMS VP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPR2 VCMS VP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPR3 VCMS VP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPR4 VCMS VP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPR5 VCMS VP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPR6 VCMS VP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPR7 VCMS VP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPR8 VCMS VP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPR9 VCMS VP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPR10 VCMS VP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPR11 VCMS VP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPR12 VCMS VP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* input replica: six 6 um fingers of ota_sum's XM1 (90/0.25, 15 fingers) at ~10 uA a finger: the same
* L, Vgs and body effect
XNR VCMS VCMS RSR VSS sky130_fd_pr__nfet_01v8 w=36 l=0.25 nf=6 ad=6.09 as=6.09 pd=44.03 ps=44.03
* tail replica: 60 uA * ~2.2 kohm = 0.135 V at tt; the tail gets 0.128 / 0.098 / 0.141 / 0.163 V at
* tt / ss_cold / ss_hot / ff_hot (loop_sum operating point). More drop starves the NMOS cascodes at
* the 0.48 V output at ff_hot, less the tail at ss_cold
XRR RSR VSS VSS sky130_fd_pr__res_high_po w=2 l=13
* decoupling: 4 x 1 pF MIM (the sum_bank top plates, 0.5 pF a side, connect during sampling)
XCR1 VCMS VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCR2 VCMS VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCR3 VCMS VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCR4 VCMS VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* ---- VCMX: divider 5/18 of VDD (18 equal 20 kohm units, 5 uA), buffered ----
XD01 VDD D01 VSS sky130_fd_pr__res_high_po w=0.35 l=19.3
XD02 D01 D02 VSS sky130_fd_pr__res_high_po w=0.35 l=19.3
XD03 D02 D03 VSS sky130_fd_pr__res_high_po w=0.35 l=19.3
XD04 D03 D04 VSS sky130_fd_pr__res_high_po w=0.35 l=19.3
XD05 D04 D05 VSS sky130_fd_pr__res_high_po w=0.35 l=19.3
XD06 D05 D06 VSS sky130_fd_pr__res_high_po w=0.35 l=19.3
XD07 D06 D07 VSS sky130_fd_pr__res_high_po w=0.35 l=19.3
XD08 D07 D08 VSS sky130_fd_pr__res_high_po w=0.35 l=19.3
XD09 D08 D09 VSS sky130_fd_pr__res_high_po w=0.35 l=19.3
XD10 D09 D10 VSS sky130_fd_pr__res_high_po w=0.35 l=19.3
XD11 D10 D11 VSS sky130_fd_pr__res_high_po w=0.35 l=19.3
XD12 D11 D12 VSS sky130_fd_pr__res_high_po w=0.35 l=19.3
XD13 D12 VDIV VSS sky130_fd_pr__res_high_po w=0.35 l=19.3
XD14 VDIV D14 VSS sky130_fd_pr__res_high_po w=0.35 l=19.3
XD15 D14 D15 VSS sky130_fd_pr__res_high_po w=0.35 l=19.3
XD16 D15 D16 VSS sky130_fd_pr__res_high_po w=0.35 l=19.3
XD17 D16 D17 VSS sky130_fd_pr__res_high_po w=0.35 l=19.3
XD18 D17 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=19.3
* follower: 20 uA tail (4 unit PMOS of the mirror): ~5 kohm out (1/gm of the input pair)
XBT1 BT VP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XBT2 BT VP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XBT3 BT VP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XBT4 BT VP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* PMOS-LVT input pair (inputs at 0.5 V leave the tail ~0.4 V at ss_cold); 8/1 (weak inversion for
* gm), separate instances
XB1 BO1 VDIV BT BT sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XB2 VCMX VCMX BT BT sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* NMOS mirror load 4/1
XB3 BO1 BO1 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XB4 VCMX BO1 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* load and compensation: 4 x 1 pF MIM (the single pole of the follower; the MDAC1 X plates, ~1 pF a side)
XCX1 VCMX VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCX2 VCMX VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCX3 VCMX VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCX4 VCMX VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
.ends bias
