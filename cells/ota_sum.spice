* ota_sum: summing OTA of the pre-charge path (drives the MDAC2 load to 3.2*Vin - 1.8*D*Vref, cells/sum_bank.spice)
* NMOS-input telescopic, single stage, fully differential, switched-capacitor CMFB on the PMOS
* load gates (output CM = VCM).
* Convention: SOP - SON = -A*(SXP - SXN); the gate SXP steers SOP.
* Input common mode VCMS comes from bias (replica of this input pair and tail, design review R10).
* IBS: bias sinks 20 uA out of the diode XB1 here; every current in this cell is a ratio of it, and
*   the IBS node (the load-gate voltage for 20 uA at the load's density) is the CMFB reference.
* PDN = 1: tail and cascode branches off, outputs pulled to VCM, CMFB preset; only the 20 uA
*   IBS diode keeps running, so that the CMFB reference exists and wake-up needs no CMFB
*   convergence.
* RSTN = 0: CMFB preset (outputs to VCM, control node VC to IBS).
* CK (high ~0.9..2.0 ns, inside the gap): CMFB refresh caps to VCM / IBS, and SXP-SXN, SOP-SON
*   equalized; CKB (its non-overlapping complement): refresh caps across SO - VC.
* Node names used by benches: TAIL, DNP/DNN (input-pair drains), UPP/UPN (load drains), VC,
* VNB, VBNC, VBPC.
.subckt ota_sum VDD VSS SXP SXN SOP SON VCM IBS PDN RSTN CK CKB

* ---- signal path (per side ~105 uA) ----
* tail: 220 uA at 1.67 uA/um, L = 0.5: Vdsat ~ 0.085 V (R10 <= 0.1; 0.11 at ff_hot's +45 % current);
* the current is set by settling at ss_cold (-35 % current there: 3 % in 40 ns needs the slew and
* gm of ~200 uA at tt, which leaves ~0.23 mA in all at tt); its Vds (~0.155 V) is set by the VCMS
* replica in bias; 22 fingers of 6 um like its diode XB3 (the kit's models differ by finger width:
* equal fingers keep the 22:1 ratio)
XMT TAIL VNB VSS VSS sky130_fd_pr__nfet_01v8 w=132 l=0.5 nf=22 ad=21.03 as=21.03 pd=149.6 ps=149.6
* input pair: ~105 uA at 1.6 uA/um, L = 0.15: gm/Id ~ 18.5 (R10 >= 18), small Cgs keeps beta ~ 0.17;
* 11 fingers of 6 um (the VCMS replica in bias is one such finger at ~1/11 of the current); separate
* instances
XM1 DNP SXP TAIL VSS sky130_fd_pr__nfet_01v8 w=66 l=0.15 nf=11 ad=10.44 as=10.44 pd=75.6 ps=75.6
XM2 DNN SXN TAIL VSS sky130_fd_pr__nfet_01v8 w=66 l=0.15 nf=11 ad=10.44 as=10.44 pd=75.6 ps=75.6
* NMOS cascode: 0.66 uA/um, L = 0.5: Vdsat ~ 0.065 V (0.085 V at ff_hot) so the output reaches 0.51 V
* with 50 mV to spare at ff_hot; 26 fingers of 6 um like its bias replica XB5
XM3 SOP VBNC DNP VSS sky130_fd_pr__nfet_01v8 w=156 l=0.5 nf=26 ad=23.49 as=23.49 pd=171.6 ps=171.6
XM4 SON VBNC DNN VSS sky130_fd_pr__nfet_01v8 w=156 l=0.5 nf=26 ad=23.49 as=23.49 pd=171.6 ps=171.6
* PMOS cascode: 0.75 uA/um, L = 0.5: Vov ~ 0.1 V (R10 ~ 0.12), so the output reaches 1.29 V at
* VDD = 1.71 V with 50 mV to spare at ss_cold and ss_hot
XM5 SOP VBPC UPP VDD sky130_fd_pr__pfet_01v8 w=143 l=0.5 nf=11 ad=22.6 as=22.6 pd=157.6 ps=157.6
XM6 SON VBPC UPN VDD sky130_fd_pr__pfet_01v8 w=143 l=0.5 nf=11 ad=22.6 as=22.6 pd=157.6 ps=157.6
* PMOS load, split: 4.5 x the IBS diode XB1 (same density, 0.75 uA/um; 13 um fingers like it) with
* its gate on IBS, and 1 x XB1 on the CMFB node VC. The CMFB then steers +-20 uA (ample for the
* few-% mismatch), VC carries under 1/5 of the gate charge (so the switching of the loads between
* triode in PDN and saturation moves the CMFB charge 5x less on wake-up) and the sense caps
* see a 5x smaller load on VC
XM7 UPP IBS VDD VDD sky130_fd_pr__pfet_01v8 w=117 l=0.5 nf=9 ad=18.6 as=18.6 pd=128.6 ps=128.6
XM8 UPN IBS VDD VDD sky130_fd_pr__pfet_01v8 w=117 l=0.5 nf=9 ad=18.6 as=18.6 pd=128.6 ps=128.6
XM7C UPP VC VDD VDD sky130_fd_pr__pfet_01v8 w=26 l=0.5 nf=2 ad=4.15 as=4.15 pd=29.6 ps=29.6
XM8C UPN VC VDD VDD sky130_fd_pr__pfet_01v8 w=26 l=0.5 nf=2 ad=4.15 as=4.15 pd=29.6 ps=29.6

* ---- bias from IBS ----
* IBS diode: 20 uA at 0.77 uA/um (the load's density); kept on in PDN (its voltage is the CMFB preset)
XB1 IBS IBS VDD VDD sky130_fd_pr__pfet_01v8 w=26 l=0.5 nf=2 ad=4.15 as=4.15 pd=29.6 ps=29.6
* tail reference: 10 uA (half of XB1) into the NMOS diode XB3, cut by XB2S in PDN
XB2 NB1 IBS VDD VDD sky130_fd_pr__pfet_01v8 w=13 l=0.5 ad=3.77 as=3.77 pd=26.6 ps=26.6
XB2S NB1 PDNB VNB VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* NMOS diode: 1.67 uA/um like the tail (1/22 of it)
XB3 VNB VNB VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
* PDN pulls the tail gate down
XB3P VNB PDN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* NMOS cascode bias: 4 uA into a cascode replica (one 6 um finger of XM3, at its density) whose source
* sits 4 uA * 32 kohm = 0.13 V above TAIL, so the input pair keeps Vds ~ 0.14 V whatever VCMS and Vt are
XB4 NB2 IBS VDD VDD sky130_fd_pr__pfet_01v8 w=5.2 l=0.5 ad=1.51 as=1.51 pd=11.98 ps=11.98
* PDN cut: a PMOS (VBNC ~ 1 V is too high for an NMOS pass: it would starve XB4's Vds)
XB4S NB2 PDN VBNC VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XB5 VBNC VBNC NRC VSS sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
* 32 kohm res_high_po (w = 0.35): sets the input pair's Vds
XRN NRC TAIL VSS sky130_fd_pr__res_high_po w=0.35 l=31.4
* PMOS cascode bias: 10 uA through 21.5 kohm from VDD (load Vds ~ 0.21 V; the cascode keeps ~0.2 V
* at a 1.29 V output and VDD = 1.71 V) into a cascode replica (one 13 um finger of the main cascode)
XRP VDD PRC VSS sky130_fd_pr__res_high_po w=0.35 l=20.8
XB6 VBPC VBPC PRC VDD sky130_fd_pr__pfet_01v8 w=13 l=0.5 ad=3.77 as=3.77 pd=26.6 ps=26.6
* 10 uA sink: a copy of the tail diode XB3 (same 6 um finger); off with VNB in PDN
XB7 VBPC VNB VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
* PDN pulls the PMOS cascode gates to VDD: no path from the loads to the outputs
XB6P VBPC PDNB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- switched-capacitor CMFB: VC - (SOP+SON)/2 held at IBS - VCM ----
* sense caps Cc = 75 fF a side (c1, with its plate load, on the output): with ~0.2 pF of load gates
* on VC the CM sense divider is ~0.45; small, since they load the output
XCC1 VC SOP sky130_fd_pr__cap_mim_m3_1 w=5.97 l=5.97
XCC2 VC SON sky130_fd_pr__cap_mim_m3_1 w=5.97 l=5.97
* refresh caps Cs = 50 fF a side: the CMFB charge error shrinks to Cc/(Cc+Cs) = 0.6 each slot
XCS1 CSPB CSPA sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCS2 CSNB CSNA sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
* wire/plate load, estimated until extracted (5 % of C on the c1 plates)
CPCC1 SOP VSS 3.75f
CPCC2 SON VSS 3.75f
CPCS1 CSPA VSS 2.5f
CPCS2 CSNA VSS 2.5f
* CKB phase: Cs across SO - VC; native NMOS (conducts over 0.5..1.3 V at ss_cold), ~3 kohm into 50 fF
XK1 SOP CKB CSPA VSS sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XK2 VC CKB CSPB VSS sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XK3 SON CKB CSNA VSS sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XK4 VC CKB CSNB VSS sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* CK phase: Cs to VCM and IBS; LVT transmission gates (minimum size, ~2 kohm at ss_cold into 50 fF)
XR1N CSPA CK VCM VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XR1P CSPA CKB VCM VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
XR2N CSNA CK VCM VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XR2P CSNA CKB VCM VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
XR3N CSPB CK IBS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XR3P CSPB CKB IBS VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
XR4N CSNB CK IBS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XR4P CSNB CKB IBS VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26

* ---- equalization while CK is high (0.9..2.0 ns, inside the gap: the ending bank is off at 0.3 ns,
* the next connects at 2.5 ns). Without it the floating input island (the gates, ~60 fF a side)
* carries ~30 mV of differential charge from the open-loop gap into the next transfer (~2 fC,
* a 3 % error of the 0.78 V target), and the output starts the next step from the previous one.
* inputs: native 1/0.5 (~3 kohm into ~60 fF)
XQX SXP CK SXN VSS sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* outputs (0.51..1.29 V): native 4/0.5 with a PMOS-LVT 4/0.35 (~0.5 kohm into ~0.3 pF)
XQON SOP CK SON VSS sky130_fd_pr__nfet_03v3_nvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XQOP SOP CKB SON VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---- preset (RSTN = 0 or PDN = 1): outputs to VCM, VC to IBS ----
* native, ~1.5 kohm: the preset only has to hold the mismatch current of the loads
XP1 SOP PRE VCM VSS sky130_fd_pr__nfet_03v3_nvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP2 SON PRE VCM VSS sky130_fd_pr__nfet_03v3_nvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* VC to IBS (0.5..1.0 V over corners): a small transmission gate
XP3N VC PRE IBS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP3P VC PREB IBS VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- control logic: PDNB = not PDN; PRE = not (RSTN and PDNB); PREB = not PRE (minimum gates) ----
XL1P PDNB PDN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XL1N PDNB PDN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XL2P PRE RSTN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XL3P PRE PDNB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XL2N PRE RSTN LNX VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XL3N LNX PDNB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XL4P PREB PRE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XL4N PREB PRE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends ota_sum
