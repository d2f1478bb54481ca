* drv: switch gate driver of Bhapre. G = EN and not GAP; GB = not G.
* GAP high (the clock gap) opens the switch whatever EN says; EN (from the
* sequencer's bridge) changes only inside the gap, so the GAP -> G/GB path sets
* the switching instants. A = NOR(ENB, GAP) carries G's logic and X = not A
* GB's; GB is X through two inverters, G is X through an always-on transmission
* gate and one inverter, the transmission gate standing in for the inverter's
* delay so that G and GB cross close together.
* Load: a switch gate of up to 150 fF on G and on GB; edges <= 0.2 ns (10-90 %)
* at ss_cold. About 60 are used, and clkgen drives up to ~35 GAP inputs, so
* the GAP input is a small NOR input.
.subckt drv VDD VSS EN GAP G GB
* EN inverter: minimum size, EN is slow (bridge, 0.1 ns edges) and not timing-critical
XIEN ENB EN  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIEP ENB EN  VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* NOR(ENB, GAP): small, it sets the GAP input capacitance (nfet 0.6 + pfet 2.4);
* series pfets 2.4 so that A rises about as fast as it falls
XNGN A   GAP VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XNEN A   ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XPEN PA  ENB VDD VDD sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
XPGP A   GAP PA  VDD sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
* buffer: X = not A (GB's logic), drives the G and GB branches (about 45 fF)
XB0N X   A   VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XB0P X   A   VDD VDD sky130_fd_pr__pfet_01v8 w=3.75 l=0.15 ad=1.088 as=1.088 pd=8.08 ps=8.08
* GB branch: inverter into the GB output stage (fan-out ~6)
XB1N BX  X   VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XB1P BX  X   VDD VDD sky130_fd_pr__pfet_01v8 w=3.75 l=0.15 ad=1.088 as=1.088 pd=8.08 ps=8.08
* G branch: always-on transmission gate in place of that inverter, for equal delay
XTGN X   VDD GX  VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTGP X   VSS GX  VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* output stages: 150 fF in <= 0.2 ns (10-90 %) at ss_cold needs about 0.5 kOhm
* of drive: nfet 6, pfet 16 (pfet ~2.5x weaker per um, and its input edge slower)
XG2N G   GX  VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XG2P G   GX  VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XB2N GB  BX  VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XB2P GB  BX  VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
.ends drv
