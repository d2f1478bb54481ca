* miller_pair: one of the four switched Miller capacitor pairs of ota_main (Bhapre).
* Each pair rides with one MDAC2 bank (cells/bhapre.spice) and takes that bank's enables:
*   PS (pre-charge slot): the output-side plates to the SOP/SON bus, where ota_sum drives the
*       pre-charge target of the bank, and the Miller-side plates to VM, the operating point
*       of ota_main's Miller nodes (MP/MN, the Rz-Cc junctions). In the reset variant (PCEN = 0)
*       the bus is at VCM, so the pair arrives empty, as the load does.
*   PO (the bank is ota_main's load): the pair is ota_main's compensation, Cc from MP/MN to
*       OUTP/OUTN. It connects together with the pre-charged load at the end of the gap, and its
*       output-side plates share charge with the load and OUT (the sum bank's ratio counts Cc in
*       the load), so Cc already holds about Vres - VM: ota_main's second stage is not steered
*       by the output step and its first stage need not recharge Cc (design review R3 and P1:
*       equalizing the Miller nodes left a 0.95 V.ns charge debt on Cc at Vres = 0.6 V).
*   Otherwise (hold, stage-2 slot) the pair floats; nothing reads its charge.
* The switch resistances add to ota_main's Rz (see there). Node names used by benches: CMP,
* CMN (Miller-side plates), COP, CON (output-side plates).
.subckt miller_pair MP MN OUTP OUTN SOP SON VM VDD VSS PO POB PS

* ---- Cc = 0.32 pF a side (cap_mim_m3_1, 12.5 um square): ota_main's output noise goes as
* 1/Cc, and its first stage runs at twice the current for the same bandwidth ----
XCCP COP CMP sky130_fd_pr__cap_mim_m3_1 w=12.5 l=12.5
XCCN CON CMN sky130_fd_pr__cap_mim_m3_1 w=12.5 l=12.5

* ---- PO, Miller side: native 8/0.5 (MP ~ 0.7..0.9 V), ~0.6 kohm at ss_cold, in series with Rz;
* MP moves only by Vres / A2, so its resistance is nearly signal-independent ----
XMAP CMP PO MP VSS sky130_fd_pr__nfet_03v3_nvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMAN CMN PO MN VSS sky130_fd_pr__nfet_03v3_nvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* ---- PO, output side (0.55..1.25 V): native 8/0.7 (low half) with PMOS-LVT 16/0.35 (upper half),
* a third of MDAC2's PO: ~0.4 kohm over the range, small against Rz; little junction on OUT ----
XOAPN COP PO OUTP VSS sky130_fd_pr__nfet_03v3_nvt w=8 l=0.7 ad=2.32 as=2.32 pd=16.58 ps=16.58
XOAPP COP POB OUTP VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
XOANN CON PO OUTN VSS sky130_fd_pr__nfet_03v3_nvt w=8 l=0.7 ad=2.32 as=2.32 pd=16.58 ps=16.58
XOANP CON POB OUTN VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58

* ---- PS, Miller side to VM: native 2/0.5, ~2.5 kohm: 0.8 ns with Cc, of a 47.5 ns pre-charge ----
XMSP CMP PS VM VSS sky130_fd_pr__nfet_03v3_nvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSN CMN PS VM VSS sky130_fd_pr__nfet_03v3_nvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* ---- PS, output side to the SOP/SON bus (0.51..1.29 V): native 4/0.7 as the sum bank's, ~0.6..5 kohm
* at ss_cold: under 2 ns with Cc ----
XOSP COP PS SOP VSS sky130_fd_pr__nfet_03v3_nvt w=4 l=0.7 ad=1.16 as=1.16 pd=8.58 ps=8.58
XOSN CON PS SON VSS sky130_fd_pr__nfet_03v3_nvt w=4 l=0.7 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends miller_pair
