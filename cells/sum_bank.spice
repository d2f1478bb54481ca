* sum_bank: one of the two alternating input banks of ota_sum (sample in slot n, transfer in n+1).
* A side: Cin : Cref : Csum = 16 : 9 : 5 = 400 / 225 / 125 fF, 25 fF unit caps (cap_mim_m3_1) as
* separate instances for the ratio; top plates (c0) on the SX side.
* Transfer charge balance on the top node gives
*   SOP - SON = (Cin*Vin - Cref*D*(REFP-REFN))/Csum = 3.2*Vin - 1.8*D*Vref = a*Vres - b*Vin,
* with a = 1.8, b = 0.4: the pre-charge target of "A novel passive charge re-distribution
* technique for switched capacitor residue circuits", section III, eq. 3-4, counting what the
* paper's load leaves out. Charge balance on the OUT node when the load connects gives
*   a = 1 + (Cf + Co)/Cl,  b = Cf/Cl
* with Cl the pre-charged load (MDAC2's 1 pF, its plate load and the Miller pair's Cc) and Co
* what OUT holds at zero after ORST (ota_main's output, the off switches of the other banks,
* wire): about 1.25 and 0.5 pF. The paper's 2.5 Vin - 1.5 D Vref (5 : 3 : 2, a = 1.5, b = 0.5)
* is the case Co = 0, Cl = 2 Cf. Technique bench at tt (docs/failures.md 36): step_mv 187 with
* 5 : 3 : 2, 139 with 16 : 9 : 5, 134 with a = 2.0 whose settling is slower.
* Enables X/XB from drv cells (X high = switch on):
*   SI: Cin bottom plates to VINP/VINN (sample)
*   ST: top plates to VCMS and Csum's SO plate to VCM (sample; opens first: bottom-plate sampling)
*   TT: top plates to SXP/SXN, Csum's other plate to SOP/SON, Cin bottom plates to VCM (transfer)
*   TP: Cref P -> REFP, N -> REFN (D = +1);  TM: Cref P -> REFN, N -> REFP (D = -1)
*   TZ: Cref bottom plates to VCM (D = 0, and all through sample)
* Switches: mid-rail nodes (0.51..1.29 V) native nfet_03v3_nvt 4/0.5: <= 0.95 kohm at ss_cold over
* 0.5..1.3 V (1.4 kohm at ss_hot), so each RC is < 0.5 ns; REFP by PMOS, REFN by NMOS.
* Every node of the bank is driven in both phases, so the L = 0.5 natives' off-leakage only
* flows between driven nodes (it does not reach a held charge).
* Node names: TOPP/TOPN (top plates), BIP/BIN (Cin bottom), BRP/BRN (Cref bottom), BSP/BSN (Csum SO plate).
.subckt sum_bank VINP VINN SXP SXN SOP SON REFP REFN VCM VCMS VDD VSS SI SIB ST STB TT TTB TP TPB TM TMB TZ TZB

* ---- capacitors, P side ----
* Cin: 16 units of 25 fF (3.39 um square: (3.39 + 0.15)^2 * 2 fF/um^2)
XCIP1 TOPP BIP sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
XCIP2 TOPP BIP sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
XCIP3 TOPP BIP sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
XCIP4 TOPP BIP sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
XCIP5 TOPP BIP sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
XCIP6 TOPP BIP sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
XCIP7 TOPP BIP sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
XCIP8 TOPP BIP sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
XCIP9 TOPP BIP sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
XCIP10 TOPP BIP sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
XCIP11 TOPP BIP sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
XCIP12 TOPP BIP sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
XCIP13 TOPP BIP sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
XCIP14 TOPP BIP sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
XCIP15 TOPP BIP sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
XCIP16 TOPP BIP sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
* Cref: 9 units
XCRP1 TOPP BRP sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
XCRP2 TOPP BRP sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
XCRP3 TOPP BRP sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
XCRP4 TOPP BRP sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
XCRP5 TOPP BRP sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
XCRP6 TOPP BRP sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
XCRP7 TOPP BRP sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
XCRP8 TOPP BRP sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
XCRP9 TOPP BRP sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
* Csum: 5 units, bottom plate (c1) on the SO side
XCSP1 TOPP BSP sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
XCSP2 TOPP BSP sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
XCSP3 TOPP BSP sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
XCSP4 TOPP BSP sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
XCSP5 TOPP BSP sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
* wire/plate load, estimated until extracted (5 % of C on the c1 plates)
CPIP BIP VSS 20f
CPRP BRP VSS 11.25f
CPSP BSP VSS 6.25f
* ---- capacitors, N side ----
XCIN1 TOPN BIN sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
XCIN2 TOPN BIN sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
XCIN3 TOPN BIN sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
XCIN4 TOPN BIN sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
XCIN5 TOPN BIN sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
XCIN6 TOPN BIN sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
XCIN7 TOPN BIN sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
XCIN8 TOPN BIN sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
XCIN9 TOPN BIN sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
XCIN10 TOPN BIN sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
XCIN11 TOPN BIN sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
XCIN12 TOPN BIN sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
XCIN13 TOPN BIN sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
XCIN14 TOPN BIN sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
XCIN15 TOPN BIN sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
XCIN16 TOPN BIN sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
XCRN1 TOPN BRN sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
XCRN2 TOPN BRN sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
XCRN3 TOPN BRN sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
XCRN4 TOPN BRN sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
XCRN5 TOPN BRN sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
XCRN6 TOPN BRN sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
XCRN7 TOPN BRN sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
XCRN8 TOPN BRN sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
XCRN9 TOPN BRN sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
XCSN1 TOPN BSN sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
XCSN2 TOPN BSN sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
XCSN3 TOPN BSN sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
XCSN4 TOPN BSN sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
XCSN5 TOPN BSN sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
* wire/plate load, estimated until extracted (5 % of C on the c1 plates)
CPIN BIN VSS 20f
CPRN BRN VSS 11.25f
CPSN BSN VSS 6.25f

* ---- sample ----
* SI: Cin (400 fF) to the input, native 4/0.5 (RC <= 0.4 ns at ss_cold)
XSIP BIP SI VINP VSS sky130_fd_pr__nfet_03v3_nvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSIN BIN SI VINN VSS sky130_fd_pr__nfet_03v3_nvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* ST: top node (750 fF) to VCMS, native 4/0.5 (RC <= 0.7 ns at ss_cold)
XSTP TOPP ST VCMS VSS sky130_fd_pr__nfet_03v3_nvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSTN TOPN ST VCMS VSS sky130_fd_pr__nfet_03v3_nvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* ST: Csum's SO plate (125 fF) to VCM, native 3/0.5, ~0.8 kohm at ss_cold (smaller than the others:
* its charge injection lands on Csum)
XSRP BSP ST VCM VSS sky130_fd_pr__nfet_03v3_nvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XSRN BSN ST VCM VSS sky130_fd_pr__nfet_03v3_nvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58

* ---- transfer ----
* TT: top node to the OTA input, native 4/0.5 (with the OTA's Cgs a pole above 3 GHz)
XTXP TOPP TT SXP VSS sky130_fd_pr__nfet_03v3_nvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTXN TOPN TT SXN VSS sky130_fd_pr__nfet_03v3_nvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* TT: Csum to the OTA output (0.51..1.29 V), native 4/0.5
XTOP BSP TT SOP VSS sky130_fd_pr__nfet_03v3_nvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTON BSN TT SON VSS sky130_fd_pr__nfet_03v3_nvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* TT: Cin bottom plates to VCM, native 4/0.5
XTIP BIP TT VCM VSS sky130_fd_pr__nfet_03v3_nvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTIN BIN TT VCM VSS sky130_fd_pr__nfet_03v3_nvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---- Cref bottom plates by D ----
* TZ: to VCM, native 4/0.5
XZP BRP TZ VCM VSS sky130_fd_pr__nfet_03v3_nvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XZN BRN TZ VCM VSS sky130_fd_pr__nfet_03v3_nvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* to REFP (1.2 V): PMOS 24/0.15, ~730 ohm at ss_cold (|Vgs| = 1.2 V)
XPPP BRP TPB REFP VDD sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMPN BRN TMB REFP VDD sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
* to REFN (0.6 V): NMOS 3/0.15, ~770 ohm at ss_cold (Vgs = 1.1 V)
XPNN BRN TP REFN VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMNP BRP TM REFN VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends sum_bank
