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
* RSTN = 0: CMFB preset (outputs to VCM, the CMFB sense node VCS to IBS).
* VC, VCS: the CMFB loop passes through the cell's edge (loads' gates, sense node), so that the
*   loop_sum bench can break it; the top joins them.
* CK (high ~0.9..2.0 ns, inside the gap): CMFB refresh caps to VCM / IBS, and SXP-SXN, SOP-SON
*   equalized; CKB (its non-overlapping complement): refresh caps across SO - VCS.
* Node names used by benches: TAIL, DNP/DNN (input-pair drains), UPP/UPN (load drains), VNB,
* VBNC, VBPC.
.subckt ota_sum VDD VSS SXP SXN SOP SON VCM IBS PDN RSTN CK CKB VC VCS

* ---- signal path (per side ~145 uA at tt) ----
* The devices run at low current density so that every one keeps 50 mV above Vdsat at the sum
* bank's extremes (0.48 / 1.32 V a side at full scale, VDD = 1.71 V); the current is set by
* settling at ss_cold, where the bias current is ~2/3 of tt (3 % in 40 ns, design review R10).
* tail: 330 uA nominal (287 uA at tt: its Vds ~ 0.14 V, set by the VCMS replica in bias, against
* the diode's ~0.5 V) at 0.56 uA/um, L = 0.5: Vdsat 0.06 .. 0.08 V; 99 fingers of 6 um like its
* diode XB3 (the kit's models differ by finger width: equal fingers keep the 33:1 ratio)
XMT TAIL VNB VSS VSS sky130_fd_pr__nfet_01v8 w=594 l=0.5 nf=99 ad=87.0 as=87.0 pd=629.0 ps=629.0
* input pair: 165 uA nominal at 1.8 uA/um, gm/Id ~ 20 at tt; L = 0.25 halves the pair's gds against
* L = 0.15 (its ro sets the NMOS half of the output resistance: a0 ~ 63 dB instead of 59) with the
* same Vgs as the VCMS replica in bias; 15 fingers of 6 um; separate instances
XM1 DNP SXP TAIL VSS sky130_fd_pr__nfet_01v8 w=90 l=0.25 nf=15 ad=13.92 as=13.92 pd=100.64 ps=100.64
XM2 DNN SXN TAIL VSS sky130_fd_pr__nfet_01v8 w=90 l=0.25 nf=15 ad=13.92 as=13.92 pd=100.64 ps=100.64
* NMOS cascode: LVT at 0.5 uA/um, L = 0.5. Its gate comes from a standard-Vt replica XB5, so the
* input pair's Vds is the Vt difference plus a small IR drop: it spreads 0.14 .. 0.19 V over the
* corners where an IR drop alone spread 0.08 .. 0.16 V (the low end starved the input pair at
* ss_cold, the high end the cascode at 0.48 V at ff_hot); 55 fingers of 6 um
XM3 SOP VBNC DNP VSS sky130_fd_pr__nfet_01v8_lvt w=330 l=0.5 nf=55 ad=48.72 as=48.72 pd=352.24 ps=352.24
XM4 SON VBNC DNN VSS sky130_fd_pr__nfet_01v8_lvt w=330 l=0.5 nf=55 ad=48.72 as=48.72 pd=352.24 ps=352.24
* PMOS cascode: 0.37 uA/um, L = 0.5: Vdsat ~ 0.095 V at ss_hot, so the output reaches 1.32 V at
* VDD = 1.71 V with ~80 mV to spare; 34 fingers of 13 um, two of which form its replica XB6
XM5 SOP VBPC UPP VDD sky130_fd_pr__pfet_01v8 w=442 l=0.5 nf=34 ad=64.09 as=64.09 pd=451.86 ps=451.86
XM6 SON VBPC UPN VDD sky130_fd_pr__pfet_01v8 w=442 l=0.5 nf=34 ad=64.09 as=64.09 pd=451.86 ps=451.86
* PMOS load, split: 7.25 x the IBS diode XB1 (same density, 0.38 uA/um; 13 um fingers like it) with
* its gate on IBS, and 1 x XB1 on the CMFB node VC. The CMFB then steers +-20 uA (ample for the
* few-% mismatch), VC carries about 1/8 of the gate charge (so the switching of the loads between
* triode in PDN and saturation moves the CMFB charge little on wake-up) and the sense caps see a
* small load on VC
XM7 UPP IBS VDD VDD sky130_fd_pr__pfet_01v8 w=377 l=0.5 nf=29 ad=56.55 as=56.55 pd=398.7 ps=398.7
XM8 UPN IBS VDD VDD sky130_fd_pr__pfet_01v8 w=377 l=0.5 nf=29 ad=56.55 as=56.55 pd=398.7 ps=398.7
XM7C UPP VC VDD VDD sky130_fd_pr__pfet_01v8 w=52 l=0.5 nf=4 ad=7.54 as=7.54 pd=53.16 ps=53.16
XM8C UPN VC VDD VDD sky130_fd_pr__pfet_01v8 w=52 l=0.5 nf=4 ad=7.54 as=7.54 pd=53.16 ps=53.16

* ---- bias from IBS ----
* IBS diode: 20 uA at 0.38 uA/um (the load's density); kept on in PDN (its voltage is the CMFB preset)
XB1 IBS IBS VDD VDD sky130_fd_pr__pfet_01v8 w=52 l=0.5 nf=4 ad=7.54 as=7.54 pd=53.16 ps=53.16
* tail reference: 40 uA (2 x XB1) into the NMOS diode XB3, cut by XB2S in PDN; the large current
* charges the tail gates (~2.6 pF) in ~20 ns at wake-up
XB2 NB1 IBS VDD VDD sky130_fd_pr__pfet_01v8 w=104 l=0.5 nf=8 ad=15.08 as=15.08 pd=106.32 ps=106.32
XB2S NB1 PDNB VNB VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* NMOS diode: twelve fingers of the tail (1/8.25 of it)
XB3 VNB VNB VSS VSS sky130_fd_pr__nfet_01v8 w=72 l=0.5 nf=12 ad=10.44 as=10.44 pd=75.48 ps=75.48
* PDN pulls the tail gate down
XB3P VNB PDN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* NMOS cascode bias: 4 uA into a standard-Vt cascode replica (8 um, the LVT cascode's density) whose
* source sits 4 uA * 12 kohm = 0.05 V above TAIL
XB4 NB2 IBS VDD VDD sky130_fd_pr__pfet_01v8 w=10.4 l=0.5 ad=3.02 as=3.02 pd=21.38 ps=21.38
* PDN cut: a PMOS (VBNC ~ 1 V is too high for an NMOS pass: it would starve XB4's Vds)
XB4S NB2 PDN VBNC VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XB5 VBNC VBNC NRC VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRN NRC TAIL VSS sky130_fd_pr__res_high_po w=0.35 l=12
* PMOS cascode bias: 60 uA into one 13 um finger from VDD, at twelve times the main cascode's
* density. The loads' Vds is the difference of the two Vsg, so it follows the PMOS devices over the
* corners. An IR drop from VDD (60 uA through 3.2 kohm into a replica at the cascode's density) grew
* with the fast, hot bias current and left the cascodes -15 mV of margin at the 1.32 V output at
* ff with VDD 1.71 V and 85 C. The current is set by wake-up: the cascode gates (~2.5 pF) are at VDD
* in PDN, and at 10 uA they took ~200 ns to come down while the tail pulled both outputs to ~0.1 V
XB6 VBPC VBPC VDD VDD sky130_fd_pr__pfet_01v8 w=13 l=0.5 ad=3.77 as=3.77 pd=26.58 ps=26.58
* 60 uA sink: 1.5 x the tail diode XB3; off with VNB in PDN
XB7 VBPC VNB VSS VSS sky130_fd_pr__nfet_01v8 w=108 l=0.5 nf=18 ad=15.66 as=15.66 pd=113.22 ps=113.22
* PDN pulls the PMOS cascode gates to VDD: no path from the loads to the outputs
XB6P VBPC PDNB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- switched-capacitor CMFB: VCS - (SOP+SON)/2 held at IBS - VCM ----
* sense caps Cc = 75 fF a side (c1, with its plate load, on the output): with ~0.3 pF of load gates
* on VC the CM sense divider is ~0.3; small, since they load the output
XCC1 VCS SOP sky130_fd_pr__cap_mim_m3_1 w=5.97 l=5.97
XCC2 VCS SON sky130_fd_pr__cap_mim_m3_1 w=5.97 l=5.97
* refresh caps Cs = 150 fF a side: the CMFB charge error shrinks to about Cc/(Cc+Cs) = 1/3 each
* slot (50 fF left several mV of drift a slot after wake-up)
XCS1 CSPB CSPA sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
XCS2 CSNB CSNA sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
* wire/plate load, estimated until extracted (5 % of C on the c1 plates)
CPCC1 SOP VSS 3.75f
CPCC2 SON VSS 3.75f
CPCS1 CSPA VSS 2.5f
CPCS2 CSNA VSS 2.5f
* CKB phase: Cs across SO - VCS; native NMOS (conducts over 0.5..1.3 V at ss_cold), ~3 kohm into 50 fF
XK1 SOP CKB CSPA VSS sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XK2 VCS CKB CSPB VSS sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XK3 SON CKB CSNA VSS sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XK4 VCS CKB CSNB VSS sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* CK phase: Cs to VCM and IBS; LVT transmission gates. Cs must be reset within the ~0.9 ns CK
* pulse, and at full scale it holds +-0.42 V of the output swing, so the gates are sized for that
* swing: minimum gates reset it only about half way, and the CM error then fell by ~0.7 a slot
* instead of 1/3
XR1N CSPA CK VCM VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XR1P CSPA CKB VCM VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XR2N CSNA CK VCM VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XR2P CSNA CKB VCM VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XR3N CSPB CK IBS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XR3P CSPB CKB IBS VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XR4N CSNB CK IBS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XR4P CSNB CKB IBS VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---- equalization while CK is high (0.9..2.0 ns, inside the gap: the ending bank is off at 0.3 ns,
* the next connects at 2.5 ns). Without it the floating input island (the gates, ~60 fF a side)
* carries ~30 mV of differential charge from the open-loop gap into the next transfer (~2 fC,
* a 3 % error of the 0.78 V target), and the output starts the next step from the previous one.
* inputs: native 1/0.5 (~3 kohm into ~60 fF)
XQX SXP CK SXN VSS sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* outputs (0.51..1.29 V): native 4/0.5 with a PMOS-LVT 4/0.35 (~0.5 kohm into ~0.3 pF)
XQON SOP CK SON VSS sky130_fd_pr__nfet_03v3_nvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XQOP SOP CKB SON VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---- preset (RSTN = 0 or PDN = 1): outputs to VCM, VCS to IBS ----
* native, ~1.5 kohm: the preset only has to hold the mismatch current of the loads
XP1 SOP PRE VCM VSS sky130_fd_pr__nfet_03v3_nvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP2 SON PRE VCM VSS sky130_fd_pr__nfet_03v3_nvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* VCS to IBS (0.5..1.0 V over corners): a small transmission gate
XP3N VCS PRE IBS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP3P VCS PREB IBS VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- control logic: PDNB = not PDN; PRE = not (RSTN and PDNB and PDND); PREB = not PRE (minimum
* gates) ----
XL1P PDNB PDN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XL1N PDNB PDN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XL2P PRE RSTN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XL3P PRE PDNB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XL2N PRE RSTN LNX VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XL3N LNX PDNB LNY VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XL4P PREB PRE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XL4N PREB PRE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* PDND: PDNB delayed by ~140 ns (~410 kohm into a ~0.85 pF NMOS gate, two inverters), so that the
* preset holds the outputs at VCM and VCS at IBS after wake-up until the bias nodes have settled
* (the PMOS cascode gates come down from VDD only once the tail gate is up: ~90 ns at ss_cold);
* power-down still presets at once through PDNB
XRD PDNB PDNR VSS sky130_fd_pr__res_high_po w=0.35 l=400
XCD VSS PDNR VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
* PDN empties the delay at once: the RC alone filtered out the half-slot PDN pulse that follows the
* RSTN release, and the preset then let go while the bias was still waking
XRDP PDNR PDN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XL5P PDNRB PDNR VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XL5N PDNRB PDNR VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XL6P PDND PDNRB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XL6N PDND PDNRB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XL7P PRE PDND VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XL7N LNY PDND VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends ota_sum
