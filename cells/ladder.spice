* ladder: sub-ADC threshold ladder of Bhapre (first stage, 1.5-bit sub-ADC).
* A string of 8 equal res_high_po units from REFN to REFP:
*   T3 = REFN + 3/8*Vref (0.825 V), T5 = REFN + 5/8*Vref (0.975 V),
* so T5 - T3 = Vref/4 = 150 mV, the +-150 mV thresholds of the two comparators.
* Unit: w = 1 um, l = 6.5 um, about 2.5 kOhm (325 Ohm/sq body plus one head),
* 20 kOhm in all: 30 uA from the references at Vref = 0.6 V. The Thevenin
* resistance of T3 and T5 is 15/64 * 20 kOhm = 4.7 kOhm, so with 1 pF a tap
* recovers from a kick with tau = 4.7 ns, about 10 tau inside a 50 ns slot.
* 1 pF on each tap to VSS (design review R11): a regenerating comparator's
* kick charge (a few fC) moves the tap by at most a few mV.
* Bodies (b) of the poly units and the MIM bottom plates (c1) sit on VSS, so the
* plate-to-substrate parasitic of the caps is shorted and needs no extra load.
.subckt ladder REFP REFN T3 T5 VSS
* eight equal units, separate instances so each takes its own mismatch draw;
* w = 1 um (wider than the 0.35 um minimum) for matching, l = 6.5 um for 2.5 kOhm
XR1 REFN n1   VSS sky130_fd_pr__res_high_po w=1 l=6.5
XR2 n1   n2   VSS sky130_fd_pr__res_high_po w=1 l=6.5
XR3 n2   T3   VSS sky130_fd_pr__res_high_po w=1 l=6.5
XR4 T3   n4   VSS sky130_fd_pr__res_high_po w=1 l=6.5
XR5 n4   T5   VSS sky130_fd_pr__res_high_po w=1 l=6.5
XR6 T5   n6   VSS sky130_fd_pr__res_high_po w=1 l=6.5
XR7 n6   n7   VSS sky130_fd_pr__res_high_po w=1 l=6.5
XR8 n7   REFP VSS sky130_fd_pr__res_high_po w=1 l=6.5
* tap decoupling, 1 pF each (R11): 22.4 um square MIM at about 2 fF/um^2
XC3 T3 VSS sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
XC5 T5 VSS sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
.ends ladder
