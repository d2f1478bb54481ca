* comparator: sub-ADC comparator of Bhapre (one of two).
* StrongARM latch with a second input pair (threshold pair): the left branch
* carries the INP and TN devices, the right branch INN and TP, so the latch
* decides INP + TN > INN + TP, i.e. (INP - INN) > (TP - TN). An SR latch (NOR)
* behind two equal inverters holds the decision while the StrongARM precharges.
* Q = 1 when INP - INN > TP - TN. STB high: evaluate; STB low: precharge all four
* internal nodes to VDD (reset). Inputs at about 0.9 V common mode.
* Matched devices (the four input devices, the latch pairs) are separate
* instances so that each takes its own mismatch draw. Sizes from design review
* R11: inputs ~4/0.3 and latch ~2/0.3, which R11 estimates at 3 sigma ~27 mV of
* threshold error from the kit's mismatch parameters (design target 48 mV).
.subckt comparator VDD VSS INP INN TP TN STB Q QB
* tail switch: 4/0.15, on only while STB is high; short for speed, it needs no matching
XMT  S   STB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* signal pair: 4/0.3 each (R11 mismatch), drains on the two branches
XM1  XL  INP S   VSS sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM2  XR  INN S   VSS sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
* threshold pair: 4/0.3 each, equal to the signal pair so both pairs have the same gm
* at the trip point and the threshold is TP - TN to first order; TN left, TP right
XM3  XL  TN  S   VSS sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM4  XR  TP  S   VSS sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
* regenerating NMOS pair: 2/0.3 each (R11 latch mismatch)
XM5  OL  OR  XL  VSS sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM6  OR  OL  XR  VSS sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
* regenerating PMOS pair: 2/0.3 each (R11 latch mismatch); sources on VDD
XM7  OL  OR  VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM8  OR  OL  VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
* precharge switches: 1/0.15, reset all four nodes to VDD while STB is low, so no
* state is left from the last decision (hysteresis); small to load the nodes little
XC1  OL  STB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC2  OR  STB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC3  XL  STB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC4  XR  STB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* output inverters: 0.5/1 at L = 0.15, equal on both sides so OL and OR see the
* same load whatever the SR latch holds; trip near VDD/2
XI1N AL  OL  VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XI1P AL  OL  VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI2N AR  OR  VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XI2P AR  OR  VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* SR latch of two NOR gates: Q = NOR(AR, QB), QB = NOR(AL, Q); AL high (left branch
* won) sets Q. nfets 0.5, series pfets 2 (two in series, 2x the inverter's 1)
XN1A Q   AR  VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XN1B Q   QB  VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XP1A P1  AR  VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP1B Q   QB  P1  VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN2A QB  AL  VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XN2B QB  Q   VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XP2A P2  AL  VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP2B QB  Q   P2  VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends comparator
