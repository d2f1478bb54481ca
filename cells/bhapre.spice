* bhapre: the top of the IP. It wires the leaf cells together, runs the sequencer (logic/seq.sv)
* through d_cosim with explicit bridges, and carries estimated wire loads until the core is drawn.
* The benches .include this file; the d_cosim model "bhapre_seq" is defined by the deck, which
* knows where the compiled sequencer lies ($ROOT/build/seq.vvp).
*
* Ports: VDD VSS, INP INN (analog input), REFP REFN VCM (references from the bench), CLK (slot
* clock), RSTN (reset, low active), PCEN (1: pre-charged load, 0: load reset to VCM),
* OUTP OUTN (residue), S2P S2N (stage-2 slot terminals of the MDAC2 banks), D1H D1L (the
* decision of the residue on OUTP/OUTN: D = +1 if D1H, -1 if not D1L, else 0).
.subckt bhapre VDD VSS INP INN REFP REFN VCM CLK RSTN PCEN OUTP OUTN S2P S2N D1H D1L

* --- bias, clocks, threshold ladder, comparators
xbias VDD VSS RSTN IBM IBS VCMX VCMS bias
xclk VDD VSS CLK GAPE GAPL GAPM GAPD ORST STB SEQCK CK CKB clkgen
* wire loads of the clock nets, estimated until the IP is drawn: a spine across the blocks that
* a net reaches plus 15 um to each drv cell, at 0.13 fF/um (met1/met2)
* GAPE: 13 drv over MDAC1, the sum banks, MDAC2 and the Miller pairs, 300 + 195 um
cwgape GAPE VSS 65f
* GAPL: 20 drv over MDAC1, the sum banks, the SOP/SON reset and MDAC2, 300 + 300 um
cwgapl GAPL VSS 80f
* GAPM: 16 drv inside the MDAC1 core (X, Cf and reference switches, Miller pairs), 200 + 240 um
cwgapm GAPM VSS 60f
* GAPD: 6 drv at the two sum banks, 100 + 90 um
cwgapd GAPD VSS 25f
* SEQCK: from clkgen to the sequencer's clock pin, 100 um
cwseqck SEQCK VSS 13f
xlad REFP REFN T3 T5 VSS ladder
* high comparator: Vin > T5 - T3 = +Vref/4; low comparator: Vin > T3 - T5 = -Vref/4
xcmph VDD VSS INP INN T5 T3 STB DH DHB comparator
xcmpl VDD VSS INP INN T3 T5 STB DL DLB comparator

* --- sequencer: one input vector {SEQCK, CLK, RSTN, PCEN, DH, DL} and one output vector of 32
* enables (the first node of a vector list is the most significant bit); thresholds at VDD/2
* with no unknown band, 0.1 ns edges on every bridge (design review R6)
abrin [SEQCK CLK RSTN PCEN] [d_seqck d_clk d_rstn d_pcen] bhapre_in
.model bhapre_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=0.1n fall_delay=0.1n)
* The decisions reach the sequencer later: DH 0.8 ns, DL 1.7 ns after their comparators. ngspice's
* d_cosim loses an output change when a second input event comes within its output delay
* (docs/failures.md 28): DH so arrives after SEQCK's event, and DL 0.9 ns after DH, more than the
* two comparators' decision times differ; DL still arrives before GAPD lets the sum bank's Cref
* switches close, at every corner
abrdh [DH] [d_dh] bhapre_in_dh
.model bhapre_in_dh adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=0.8n fall_delay=0.8n)
abrdl [DL] [d_dl] bhapre_in_dl
.model bhapre_in_dl adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1.7n fall_delay=1.7n)
aseq [d_seqck d_clk d_rstn d_pcen d_dh d_dl]
+ [d_s1_2 d_s1_1 d_s1_0 d_ep_2 d_ep_1 d_ep_0 d_em_2 d_em_1 d_em_0 d_ez_2 d_ez_1 d_ez_0
+  d_si_1 d_si_0 d_tp_1 d_tp_0 d_tm_1 d_tm_0 d_tz_1 d_tz_0
+  d_p2_3 d_p2_2 d_p2_1 d_p2_0 d_pt_3 d_pt_2 d_pt_1 d_pt_0
+  d_rs d_pdn d_d1h d_d1l] bhapre_seq
abrout [d_s1_2 d_s1_1 d_s1_0 d_ep_2 d_ep_1 d_ep_0 d_em_2 d_em_1 d_em_0 d_ez_2 d_ez_1 d_ez_0
+  d_si_1 d_si_0 d_tp_1 d_tp_0 d_tm_1 d_tm_0 d_tz_1 d_tz_0
+  d_p2_3 d_p2_2 d_p2_1 d_p2_0 d_pt_3 d_pt_2 d_pt_1 d_pt_0
+  d_rs d_pdn d_d1h d_d1l]
+ [en_s1_2 en_s1_1 en_s1_0 en_ep_2 en_ep_1 en_ep_0 en_em_2 en_em_1 en_em_0 en_ez_2 en_ez_1 en_ez_0
+  en_si_1 en_si_0 en_tp_1 en_tp_0 en_tm_1 en_tm_0 en_tz_1 en_tz_0
+  en_p2_3 en_p2_2 en_p2_1 en_p2_0 en_pt_3 en_pt_2 en_pt_1 en_pt_0
+  en_rs en_pdn D1H D1L] bhapre_out
.model bhapre_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=0.1n t_fall=0.1n)

* --- MDAC1 core (cells/mdac1_core.spice): ota_main, its three banks and four Miller pairs
xcore VDD VSS INP INN XP XN OUTP OUTN MP MN SOP SON REFP REFN VCM VCMX IBM ORST RSTN CK CKB
+ g_sx0 g_sv0 g_ev0 g_ep0 g_em0 g_ez0 g_sx1 g_sv1 g_ev1 g_ep1 g_em1 g_ez1
+ g_sx2 g_sv2 g_ev2 g_ep2 g_em2 g_ez2
+ g_mo0 gb_mo0 g_ms0 g_mo1 gb_mo1 g_ms1 g_mo2 gb_mo2 g_ms2 g_mo3 gb_mo3 g_ms3 mdac1_core
* OUT from the core's pins to the four MDAC2 banks beside it (the core's own buses are in its
* extraction): about 230 um a side, estimated until the IP is drawn
cwop OUTP VSS 30f
cwon OUTN VSS 30f

* MDAC1 banks: the evaluation's feedback (EV) and reference switches (EP, EM, EZ) close on GAPM,
* after the pre-charged MDAC2 bank has met OUT on GAPL, so that OUT starts from the estimate
* before Cf, Cs and the Miller pair are connected

* MDAC1 bank 0: samples in slots s = 0 mod 3, evaluates in s = 2 mod 3
xdsx0 VDD VSS en_s1_0 GAPE g_sx0 gb_sx0 drv
xdsv0 VDD VSS en_s1_0 GAPL g_sv0 gb_sv0 drv
xdev0 VDD VSS en_s1_2 GAPM g_ev0 gb_ev0 drv
xdep0 VDD VSS en_ep_0 GAPM g_ep0 gb_ep0 drv
xdem0 VDD VSS en_em_0 GAPM g_em0 gb_em0 drv
xdez0 VDD VSS en_ez_0 GAPM g_ez0 gb_ez0 drv

* MDAC1 bank 1: samples in slots s = 1 mod 3, evaluates in s = 0 mod 3
xdsx1 VDD VSS en_s1_1 GAPE g_sx1 gb_sx1 drv
xdsv1 VDD VSS en_s1_1 GAPL g_sv1 gb_sv1 drv
xdev1 VDD VSS en_s1_0 GAPM g_ev1 gb_ev1 drv
xdep1 VDD VSS en_ep_1 GAPM g_ep1 gb_ep1 drv
xdem1 VDD VSS en_em_1 GAPM g_em1 gb_em1 drv
xdez1 VDD VSS en_ez_1 GAPM g_ez1 gb_ez1 drv

* MDAC1 bank 2: samples in slots s = 2 mod 3, evaluates in s = 1 mod 3
xdsx2 VDD VSS en_s1_2 GAPE g_sx2 gb_sx2 drv
xdsv2 VDD VSS en_s1_2 GAPL g_sv2 gb_sv2 drv
xdev2 VDD VSS en_s1_1 GAPM g_ev2 gb_ev2 drv
xdep2 VDD VSS en_ep_2 GAPM g_ep2 gb_ep2 drv
xdem2 VDD VSS en_em_2 GAPM g_em2 gb_em2 drv
xdez2 VDD VSS en_ez_2 GAPM g_ez2 gb_ez2 drv

* --- summing OTA and its two banks
xsum VDD VSS SXP SXN SOP SON VCM IBS PDN RSTN CK CKB SVC SVC ota_sum
xdpdn VDD VSS en_pdn VSS PDN PDNB drv
cwsxp SXP VSS 10f
cwsxn SXN VSS 10f
cwsop SOP VSS 40f
cwson SON VSS 40f

* sum bank 0: samples in slots s = 0 mod 2, transfers (ota_sum drives Vpre) in the next
xsb0 INP INN SXP SXN SOP SON REFP REFN VCM VCMS VDD VSS g_si0 gb_si0 g_st0 gb_st0 g_tt0 gb_tt0 g_tp0 gb_tp0 g_tm0 gb_tm0 g_tz0 gb_tz0 sum_bank
xdsi0 VDD VSS en_si_0 GAPL g_si0 gb_si0 drv
xdst0 VDD VSS en_si_0 GAPE g_st0 gb_st0 drv
xdtt0 VDD VSS en_si_1 GAPL g_tt0 gb_tt0 drv
xdtp0 VDD VSS en_tp_0 GAPD g_tp0 gb_tp0 drv
xdtm0 VDD VSS en_tm_0 GAPD g_tm0 gb_tm0 drv
xdtz0 VDD VSS en_tz_0 GAPD g_tz0 gb_tz0 drv

* sum bank 1: samples in slots s = 1 mod 2, transfers (ota_sum drives Vpre) in the next
xsb1 INP INN SXP SXN SOP SON REFP REFN VCM VCMS VDD VSS g_si1 gb_si1 g_st1 gb_st1 g_tt1 gb_tt1 g_tp1 gb_tp1 g_tm1 gb_tm1 g_tz1 gb_tz1 sum_bank
xdsi1 VDD VSS en_si_1 GAPL g_si1 gb_si1 drv
xdst1 VDD VSS en_si_1 GAPE g_st1 gb_st1 drv
xdtt1 VDD VSS en_si_0 GAPL g_tt1 gb_tt1 drv
xdtp1 VDD VSS en_tp_1 GAPD g_tp1 gb_tp1 drv
xdtm1 VDD VSS en_tm_1 GAPD g_tm1 gb_tm1 drv
xdtz1 VDD VSS en_tz_1 GAPD g_tz1 gb_tz1 drv

* --- the SOP/SON bus to VCM in the reset variant (PCEN = 0, ota_sum powered down): native
* NMOS 32/0.5 as the other mid-rail switches (<= 100 ohm at ss_cold, benches/switch.sp)
xmrsp SOP g_rs VCM VSS sky130_fd_pr__nfet_03v3_nvt w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58
xmrsn SON g_rs VCM VSS sky130_fd_pr__nfet_03v3_nvt w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58
xdrs VDD VSS en_rs GAPL g_rs gb_rs drv

* --- ota_main's four switched Miller pairs (cells/miller_pair.spice): pair b rides with MDAC2
* bank b, pre-charged on the SOP/SON bus with it and connected as ota_main's Cc while the bank is
* the load; own drivers with the bank's enables: the connection (PO) on GAPM, as the rest of the
* main OTA's feedback (it opens after MDAC2's sampling instant and plates), the pre-charge (PS) on
* GAPE
xdmo0 VDD VSS en_p2_2 GAPM g_mo0 gb_mo0 drv
xdms0 VDD VSS en_p2_1 GAPE g_ms0 gb_ms0 drv
xdmo1 VDD VSS en_p2_3 GAPM g_mo1 gb_mo1 drv
xdms1 VDD VSS en_p2_2 GAPE g_ms1 gb_ms1 drv
xdmo2 VDD VSS en_p2_0 GAPM g_mo2 gb_mo2 drv
xdms2 VDD VSS en_p2_3 GAPE g_ms2 gb_ms2 drv
xdmo3 VDD VSS en_p2_1 GAPM g_mo3 gb_mo3 drv
xdms3 VDD VSS en_p2_0 GAPE g_ms3 gb_ms3 drv

* MDAC2 bank 0: stage-2 slot s = 0 mod 4, pre-charge 1, sample (load of ota_main) 2, hold 3
xm2b0 OUTP OUTN SOP SON S2P S2N VCM VDD VSS g_pt0 gb_pt0 g_ps0 gb_ps0 VSS VDD g_po0 gb_po0 g_p20 gb_p20 mdac2_bank
xdpt0 VDD VSS en_pt_0 GAPE g_pt0 gb_pt0 drv
xdps0 VDD VSS en_p2_1 GAPL g_ps0 gb_ps0 drv
xdpo0 VDD VSS en_p2_2 GAPL g_po0 gb_po0 drv
xdp20 VDD VSS en_p2_0 GAPL g_p20 gb_p20 drv

* MDAC2 bank 1: stage-2 slot s = 1 mod 4, pre-charge 2, sample (load of ota_main) 3, hold 0
xm2b1 OUTP OUTN SOP SON S2P S2N VCM VDD VSS g_pt1 gb_pt1 g_ps1 gb_ps1 VSS VDD g_po1 gb_po1 g_p21 gb_p21 mdac2_bank
xdpt1 VDD VSS en_pt_1 GAPE g_pt1 gb_pt1 drv
xdps1 VDD VSS en_p2_2 GAPL g_ps1 gb_ps1 drv
xdpo1 VDD VSS en_p2_3 GAPL g_po1 gb_po1 drv
xdp21 VDD VSS en_p2_1 GAPL g_p21 gb_p21 drv

* MDAC2 bank 2: stage-2 slot s = 2 mod 4, pre-charge 3, sample (load of ota_main) 0, hold 1
xm2b2 OUTP OUTN SOP SON S2P S2N VCM VDD VSS g_pt2 gb_pt2 g_ps2 gb_ps2 VSS VDD g_po2 gb_po2 g_p22 gb_p22 mdac2_bank
xdpt2 VDD VSS en_pt_2 GAPE g_pt2 gb_pt2 drv
xdps2 VDD VSS en_p2_3 GAPL g_ps2 gb_ps2 drv
xdpo2 VDD VSS en_p2_0 GAPL g_po2 gb_po2 drv
xdp22 VDD VSS en_p2_2 GAPL g_p22 gb_p22 drv

* MDAC2 bank 3: stage-2 slot s = 3 mod 4, pre-charge 0, sample (load of ota_main) 1, hold 2
xm2b3 OUTP OUTN SOP SON S2P S2N VCM VDD VSS g_pt3 gb_pt3 g_ps3 gb_ps3 VSS VDD g_po3 gb_po3 g_p23 gb_p23 mdac2_bank
xdpt3 VDD VSS en_pt_3 GAPE g_pt3 gb_pt3 drv
xdps3 VDD VSS en_p2_0 GAPL g_ps3 gb_ps3 drv
xdpo3 VDD VSS en_p2_1 GAPL g_po3 gb_po3 drv
xdp23 VDD VSS en_p2_3 GAPL g_p23 gb_p23 drv

.ends bhapre
