* mdac2_bank: one of the four rotating MDAC2 sampling banks, the load of ota_main.
* A side: Cs2 = Cf2 = 0.5 pF (cap_mim_m3_1), top plates (c0) joined on TOPP/TOPN, bottom plates
* (c1) tied in this IP's slots on BP/BN: 1 pF a side between a bottom node and a top node.
* Rotation: pre-charge (slot n+1), sample = load of ota_main (n+2), hold (n+3), stage-2 (n+4).
*   PT: top nodes to VCM (on through stage-2, pre-charge and sample; opens first at the end of
*       sample: MDAC2's sampling instant)
*   PS: bottom nodes to SOP/SON (pre-charge, PCEN = 1, ota_sum drives the target)
*   PR: bottom nodes to VCM (pre-charge, PCEN = 0: the reset variant)
*   PO: bottom nodes to OUTP/OUTN (sample: inside ota_main's loop, <= 150 ohm at ss_cold)
*   P2: bottom nodes to S2P/S2N (stage-2 slot)
* Leakage: in hold both nodes float for 50 ns. A native nfet_03v3_nvt of L = 0.5 leaks ~10-100 nA
* per 10 um at ff_hot with a terminal at 0.5-0.6 V and its gate at 0, so every native on the
* bottom node (0.5..1.3 V) uses L = 0.7 (a longer-L bin: ~0.01 nA there; PO's PMOS-LVT leaks pA);
* the top node stays at ~0.9 V with ~0 V across PT, so PT keeps L = 0.5. A transient of this cell
* alone at ff_hot (OUT and SO at the opposite extremes while held) moves the held differential by
* < 1 uV in 50 ns.
* The complements PTB, PRB, P2B are not used (NMOS-only switches); POB drives PO's PMOS and the
* NMOS dummies of PO, PSB the dummies of PS.
* Node names used by benches: BP, BN (bottom nodes), TOPP, TOPN (top nodes).
.subckt mdac2_bank OUTP OUTN SOP SON S2P S2N VCM VDD VSS PT PTB PS PSB PR PRB PO POB P2 P2B

* ---- capacitors: Cs2, Cf2 = 0.5 pF each, 15.66 um square ((15.66 + 0.15)^2 * 2 fF/um^2) ----
XCSP TOPP BP sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCFP TOPP BP sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCSN TOPN BN sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCFN TOPN BN sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
* wire/plate load, estimated until extracted (5 % of C on the c1 plates)
CPBP BP VSS 50f
CPBN BN VSS 50f

* ---- PT: top nodes to VCM (0.9 V): native 16/0.5 (in ota_main's loop in
* series with the load, like PO; ~120 ohm); ~0 V across it in hold ----
XTP TOPP PT VCM VSS sky130_fd_pr__nfet_03v3_nvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XTN TOPN PT VCM VSS sky130_fd_pr__nfet_03v3_nvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58

* ---- PS: bottom nodes to ota_sum (0.51..1.29 V): native 8/0.7, 0.3..2.7 kohm at ss_cold (RC <= 2.7 ns
* of a 47.5 ns pre-charge, the worst only at 1.3 V); kept small: its channel charge lands on the bank
* when it opens ----
XSP BP PS SOP VSS sky130_fd_pr__nfet_03v3_nvt w=8 l=0.7 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSN BN PS SON VSS sky130_fd_pr__nfet_03v3_nvt w=8 l=0.7 ad=2.32 as=2.32 pd=16.58 ps=16.58

* ---- PR: bottom nodes to VCM: native 4/0.7, ~1.1 kohm at 0.9 V at ss_cold (reset of 1 pF in a slot) ----
XRP BP PR VCM VSS sky130_fd_pr__nfet_03v3_nvt w=4 l=0.7 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRN BN PR VCM VSS sky130_fd_pr__nfet_03v3_nvt w=4 l=0.7 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---- PO: bottom nodes to ota_main's outputs (0.55..1.25 V), <= 150 ohm at ss_cold (~140 ohm, worst
* near 0.8 V): native 24/0.7 (low half of the range) with a PMOS-LVT 48/0.35 (upper half) ----
XOPN BP PO OUTP VSS sky130_fd_pr__nfet_03v3_nvt w=24 l=0.7 ad=6.96 as=6.96 pd=48.58 ps=48.58
XOPP BP POB OUTP VDD sky130_fd_pr__pfet_01v8_lvt w=48 l=0.35 ad=13.92 as=13.92 pd=96.58 ps=96.58
XONN BN PO OUTN VSS sky130_fd_pr__nfet_03v3_nvt w=24 l=0.7 ad=6.96 as=6.96 pd=48.58 ps=48.58
XONP BN POB OUTN VDD sky130_fd_pr__pfet_01v8_lvt w=48 l=0.35 ad=13.92 as=13.92 pd=96.58 ps=96.58

* ---- PO dummies: half-size devices with source and drain on the bottom node, gated by the
* complements, take back the channel charge that PO leaves on the bottom node when it opens.
* Without them that charge, strongly signal-dependent (the PMOS conducts hard at 1.2 V and hardly
* at 0.6 V), reaches the held charge through the top node's parasitic (the top floats then) and the
* held differential comes out ~0.6 % high at 0.6 V (a transient of this cell alone at ff_hot: 0.6041 V
* held for 0.6 V sampled; with the dummies 0.59998 V) ----
XDOPN BP POB BP VSS sky130_fd_pr__nfet_03v3_nvt w=12 l=0.7 ad=3.48 as=3.48 pd=24.58 ps=24.58
XDOPP BP PO BP VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 ad=6.96 as=6.96 pd=48.58 ps=48.58
XDONN BN POB BN VSS sky130_fd_pr__nfet_03v3_nvt w=12 l=0.7 ad=3.48 as=3.48 pd=24.58 ps=24.58
XDONP BN PO BN VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 ad=6.96 as=6.96 pd=48.58 ps=48.58
* ---- PS dummies: half-size, gated by PSB: PS opens while PT holds the top nodes, so its channel
* charge would land on the bank in full (a pre-charge error of ~1 % of the target) ----
XDSP BP PSB BP VSS sky130_fd_pr__nfet_03v3_nvt w=4 l=0.7 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDSN BN PSB BN VSS sky130_fd_pr__nfet_03v3_nvt w=4 l=0.7 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---- P2: bottom nodes to the stage-2 nodes: native 8/0.7, ~0.5 kohm at 0.9 V at ss_cold ----
X2P BP P2 S2P VSS sky130_fd_pr__nfet_03v3_nvt w=8 l=0.7 ad=2.32 as=2.32 pd=16.58 ps=16.58
X2N BN P2 S2N VSS sky130_fd_pr__nfet_03v3_nvt w=8 l=0.7 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends mdac2_bank
