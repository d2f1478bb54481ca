* mdac1_bank: one of the three rotating flip-around capacitor banks of MDAC1.
* Cs = Cf = 0.5 pF a side (cap_mim_m3_1, top plate c0 on the summing node X so that the
* bottom plate's substrate parasitic hangs on the driven side).
* Sample: the bottom plates of Cs and Cf on VIN, X on VCMX (SX opens first, at GAPE:
* bottom-plate sampling). Evaluate: X to the main OTA's input, Cf to OUT, Cs to the reference
* that the decision selects: EP (D = +1) CsP->REFP, CsN->REFN; EM (D = -1) swapped; EZ (D = 0)
* both to VCM. Charge conservation at X gives OUTP - OUTN = 2 Vin - D Vref.
* Each enable is the G output of a drv cell (G high = switch on); every switch is an NMOS
* (native on the mid-rail plates and references, standard Vt on X), so no complement is used.
* Switch sizes: <= 150 ohm at ss_cold (design review R4), measured by benches/switch.sp.
.subckt mdac1_bank VINP VINN XP XN OUTP OUTN REFP REFN VCM VCMX VDD VSS
+ SX SV EV EP EM EZ

* --- capacitors (matched units, separate instances)
XCSP TXP BSP sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
* Cs, P side: 15.66 um square = 0.5 pF at 2 fF/um^2 (0.15 um edge growth in the model)
XCFP TXP BFP sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
* Cf, P side: the same unit as Cs, so the gain of 2 rests on the ratio of two equal units
XCSN TXN BSN sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCFN TXN BFN sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66

* --- sample: X plates to VCMX (0.5 V): plain NMOS, Vgs ~ 1.2 V even at ss_cold
XMSXP TXP SX VCMX VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
* 16/0.15: ~110 ohm at 0.5 V, ss_cold (8/0.15 was 213 ohm); standard Vt, so X, which floats
* through the hold slot, does not leak; its charge is signal-independent
XMSXN TXN SX VCMX VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58

* --- sample: bottom plates to VIN (0.6..1.2 V): native NMOS (a standard-Vt gate does not
* conduct at mid-rail at ss_cold); 32/0.5 for <= 150 ohm; its charge lands on a floating plate
* after X has opened, so it does not reach the residue
XMSVSP BSP SV VINP VSS sky130_fd_pr__nfet_03v3_nvt w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58
XMSVFP BFP SV VINP VSS sky130_fd_pr__nfet_03v3_nvt w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58
XMSVSN BSN SV VINN VSS sky130_fd_pr__nfet_03v3_nvt w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58
XMSVFN BFN SV VINN VSS sky130_fd_pr__nfet_03v3_nvt w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58

* --- evaluate: X to the OTA input (0.5 V): plain NMOS 16/0.15, ~110 ohm at ss_cold
XMEXP TXP EV XP VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMEXN TXN EV XN VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
* --- cross-coupled dummies of the X switches, always off: the drawn switch couples its X side
* to its plate (about 5 fF, strips and straps side by side) and the held bank's plates move
* with the input while X is equalized; each dummy gives the other X side the same coupling, so
* that the plates' motion reaches X as common mode only
XMDXP TXP VSS XN VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMDXN TXN VSS XP VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
* --- evaluate: Cf to OUT (0.6..1.2 V): native NMOS 32/0.5, the feedback path of the loop
XMEFP BFP EV OUTP VSS sky130_fd_pr__nfet_03v3_nvt w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58
XMEFN BFN EV OUTN VSS sky130_fd_pr__nfet_03v3_nvt w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58

* --- evaluate: Cs to the reference by D, all native NMOS 32/0.5: <= 100 ohm from 0.55 to
* 1.25 V at ss_cold, where a PMOS 24/0.15 to REFP was 1.2 kohm (body effect at 1.71 V)
XMEPP BSP EP REFP VSS sky130_fd_pr__nfet_03v3_nvt w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58
XMEPN BSN EP REFN VSS sky130_fd_pr__nfet_03v3_nvt w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58
XMEMP BSP EM REFN VSS sky130_fd_pr__nfet_03v3_nvt w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58
XMEMN BSN EM REFP VSS sky130_fd_pr__nfet_03v3_nvt w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58
XMEZP BSP EZ VCM VSS sky130_fd_pr__nfet_03v3_nvt w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58
XMEZN BSN EZ VCM VSS sky130_fd_pr__nfet_03v3_nvt w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58
.ends mdac1_bank
