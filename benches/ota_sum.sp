ota_sum block bench: ota_sum + bias + two sum_banks driving two mdac2_banks (1 pF a side)
* Design review R10 at the sum bank's true extremes. Slot n: bank n mod 2 samples Vin(n); slot
* n+1: it transfers with D(n) into a reset mdac2_bank, whose Miller pair (cells/miller_pair.spice)
* is pre-charged with it on the SOP/SON bus, as in the top; the other two banks and pairs hang
* their open switches on the bus. The sum bank gives SO = ka Vin - kb D Vref (16 : 9 : 5: ka = 3.2,
* kb = 1.8, Vref = 0.6 V), so the targets are
*   slots 1..4: full scale, (Vin, D) = (+0.6, +1) -> +0.84 V, (-0.6, -1) -> -0.84 V (0.48 / 1.32 V a side)
*   slots 5, 6: an early trip by 60 mV, (+0.09, +1) -> -0.792 V, (-0.09, -1) -> +0.792 V
*   slots 7..10: (+-vlo, 0) -> +-0.1 V, slots 9 and 10 300 ns long for the DC gain.
* Figures (name = number):
*   sat_margin_mv  smallest |Vds| - |Vdsat| (BSIM4 vdsat) over ota_sum's amplifier and bias devices
*                  (XMT, XM1..XM8, XM7C, XM8C, XB1..XB7; not its switches or logic) at the end of
*                  slots 3..6 (both extremes of both cases) and 9, 10 (near the common mode)
*   sat_margin_cm_mv  the same, slots 9 and 10 only
*   err40_pct      |SO - target| 40 ns after the end of the gap, in % of the target, worst of slots 3..6
*   err_end_pct    the same at the end of the slot (49.9 ns)
*   a0_db          DC gain -d(SOP-SON)/d(SXP-SXN) between the +0.1 and -0.1 V slots
*   idd_ua         ota_sum's mean supply current over slots 3..8 (it includes the 20 uA IBS diode)
* Timing: slot 50 ns, gap 0..2.5 ns (GAPE/GAPL), Cref switches from 3.5 ns (GAPD), CMFB refresh CK
* 0.9..2.0 ns, CKB low 0.8..2.1 ns; ideal enables with 0.1 ns edges. RSTN low (CMFB preset) until
* 51 ns. SXP/SXN have 1 GOhm DC paths to VCMS (operating point only; 0.6 ms time constant).
* Each figure comes from a meas that starts from a sentinel; if one is missing the bench prints
* why and no figure.

* the sum bank's gains and the inputs of the three cases
.param ka=3.2
.param kb=1.8
.param vfs=0.6
.param vet={(0.6 * kb - 0.792) / ka}
.param vlo={0.1 / ka}
Vdd vdd 0 {vdd}
Vdds vdds vdd 0
Vcm vcm 0 0.9
Vrefp refp 0 1.2
Vrefn refn 0 0.6
Vs2 s2 0 0.9
Vrst rstn 0 PWL(0n 0 50.95n 0 51.05n {vdd})
Vpdn pdn 0 0
Vck ck 0 PWL(0n 0 0.85n 0 0.95n {vdd} 1.95n {vdd} 2.05n 0 50.85n 0 50.95n {vdd} 51.95n {vdd} 52.05n 0 100.85n 0 100.95n {vdd} 101.95n {vdd} 102.05n 0 150.85n 0 150.95n {vdd} 151.95n {vdd} 152.05n 0 200.85n 0 200.95n {vdd} 201.95n {vdd} 202.05n 0 250.85n 0 250.95n {vdd} 251.95n {vdd} 252.05n 0 300.85n 0 300.95n {vdd} 301.95n {vdd} 302.05n 0 350.85n 0 350.95n {vdd} 351.95n {vdd} 352.05n 0 400.85n 0 400.95n {vdd} 401.95n {vdd} 402.05n 0 450.85n 0 450.95n {vdd} 451.95n {vdd} 452.05n 0 750.85n 0 750.95n {vdd} 751.95n {vdd} 752.05n 0)
Vckb ckb 0 PWL(0n {vdd} 0.75n {vdd} 0.85n 0 2.05n 0 2.15n {vdd} 50.75n {vdd} 50.85n 0 52.05n 0 52.15n {vdd} 100.75n {vdd} 100.85n 0 102.05n 0 102.15n {vdd} 150.75n {vdd} 150.85n 0 152.05n 0 152.15n {vdd} 200.75n {vdd} 200.85n 0 202.05n 0 202.15n {vdd} 250.75n {vdd} 250.85n 0 252.05n 0 252.15n {vdd} 300.75n {vdd} 300.85n 0 302.05n 0 302.15n {vdd} 350.75n {vdd} 350.85n 0 352.05n 0 352.15n {vdd} 400.75n {vdd} 400.85n 0 402.05n 0 402.15n {vdd} 450.75n {vdd} 450.85n 0 452.05n 0 452.15n {vdd} 750.75n {vdd} 750.85n 0 752.05n 0 752.15n {vdd} 1050.95n {vdd} 1051.05n 0)
Von on 0 {vdd}
Voff off 0 0

* bias, with IBM loaded by a diode-connected PMOS to VDD as ota_main would
XBIAS vdd 0 rstn ibm ibs vcmx vcms bias
XLM ibm ibm vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.6 ps=40.6

XDUT vdds 0 sxp sxn sop son vcm ibs pdn rstn ck ckb vc vc ota_sum
Rdcp sxp vcms 1G
Rdcn sxn vcms 1G

* input: Vin(n) held through slot n, changed 1 ns into the next slot (after SI opens)
Evinp vinp vcm vind 0 0.5
Evinn vinn vcm vind 0 -0.5
Vind vind 0 PWL(0n {vfs} 0.95n {vfs} 1.05n {vfs} 50.95n {vfs} 51.05n {-vfs} 100.95n {-vfs} 101.05n {vfs} 150.95n {vfs} 151.05n {-vfs} 200.95n {-vfs} 201.05n {vet} 250.95n {vet} 251.05n {-vet} 300.95n {-vet} 301.05n {vlo} 350.95n {vlo} 351.05n {-vlo} 400.95n {-vlo} 401.05n {vlo} 450.95n {vlo} 451.05n {-vlo})
* bank A enables (complements XB = VDD - X)
Vsia sia 0 PWL(0n 0 2.45n 0 2.55n {vdd} 50.25n {vdd} 50.35n 0 102.45n 0 102.55n {vdd} 150.25n {vdd} 150.35n 0 202.45n 0 202.55n {vdd} 250.25n {vdd} 250.35n 0 302.45n 0 302.55n {vdd} 350.25n {vdd} 350.35n 0 402.45n 0 402.55n {vdd} 450.25n {vdd} 450.35n 0 752.45n 0 752.55n {vdd} 1050.25n {vdd} 1050.35n 0)
Esiba siba 0 vdd sia 1
Vsta sta 0 PWL(0n 0 2.45n 0 2.55n {vdd} 49.95n {vdd} 50.05n 0 102.45n 0 102.55n {vdd} 149.95n {vdd} 150.05n 0 202.45n 0 202.55n {vdd} 249.95n {vdd} 250.05n 0 302.45n 0 302.55n {vdd} 349.95n {vdd} 350.05n 0 402.45n 0 402.55n {vdd} 449.95n {vdd} 450.05n 0 752.45n 0 752.55n {vdd} 1049.95n {vdd} 1050.05n 0)
Estba stba 0 vdd sta 1
Vtza tza 0 PWL(0n 0 2.45n 0 2.55n {vdd} 50.25n {vdd} 50.35n 0 102.45n 0 102.55n {vdd} 150.25n {vdd} 150.35n 0 202.45n 0 202.55n {vdd} 250.25n {vdd} 250.35n 0 302.45n 0 302.55n {vdd} 350.25n {vdd} 350.35n 0 352.45n 0 352.55n {vdd} 400.25n {vdd} 400.35n 0 402.45n 0 402.55n {vdd} 450.25n {vdd} 450.35n 0 452.45n 0 452.55n {vdd} 750.25n {vdd} 750.35n 0 752.45n 0 752.55n {vdd} 1050.25n {vdd} 1050.35n 0)
Etzba tzba 0 vdd tza 1
Vtta tta 0 PWL(0n 0 52.45n 0 52.55n {vdd} 100.25n {vdd} 100.35n 0 152.45n 0 152.55n {vdd} 200.25n {vdd} 200.35n 0 252.45n 0 252.55n {vdd} 300.25n {vdd} 300.35n 0 352.45n 0 352.55n {vdd} 400.25n {vdd} 400.35n 0 452.45n 0 452.55n {vdd} 750.25n {vdd} 750.35n 0)
Ettba ttba 0 vdd tta 1
Vtpa tpa 0 PWL(0n 0 53.45n 0 53.55n {vdd} 100.25n {vdd} 100.35n 0 153.45n 0 153.55n {vdd} 200.25n {vdd} 200.35n 0 253.45n 0 253.55n {vdd} 300.25n {vdd} 300.35n 0)
Etpba tpba 0 vdd tpa 1
Vtma tma 0 PWL(0n 0)
Etmba tmba 0 vdd tma 1
XSA vinp vinn sxp sxn sop son refp refn vcm vcms vdd 0 sia siba sta stba tta ttba tpa tpba tma tmba tza tzba sum_bank
* bank B enables (complements XB = VDD - X)
Vsib sib 0 PWL(0n 0 2.45n 0 2.55n {vdd} 50.25n {vdd} 50.35n 0 52.45n 0 52.55n {vdd} 100.25n {vdd} 100.35n 0 152.45n 0 152.55n {vdd} 200.25n {vdd} 200.35n 0 252.45n 0 252.55n {vdd} 300.25n {vdd} 300.35n 0 352.45n 0 352.55n {vdd} 400.25n {vdd} 400.35n 0 452.45n 0 452.55n {vdd} 750.25n {vdd} 750.35n 0)
Esibb sibb 0 vdd sib 1
Vstb stb 0 PWL(0n 0 2.45n 0 2.55n {vdd} 49.95n {vdd} 50.05n 0 52.45n 0 52.55n {vdd} 99.95n {vdd} 100.05n 0 152.45n 0 152.55n {vdd} 199.95n {vdd} 200.05n 0 252.45n 0 252.55n {vdd} 299.95n {vdd} 300.05n 0 352.45n 0 352.55n {vdd} 399.95n {vdd} 400.05n 0 452.45n 0 452.55n {vdd} 749.95n {vdd} 750.05n 0)
Estbb stbb 0 vdd stb 1
Vtzb tzb 0 PWL(0n 0 2.45n 0 2.55n {vdd} 50.25n {vdd} 50.35n 0 52.45n 0 52.55n {vdd} 100.25n {vdd} 100.35n 0 152.45n 0 152.55n {vdd} 200.25n {vdd} 200.35n 0 252.45n 0 252.55n {vdd} 300.25n {vdd} 300.35n 0 352.45n 0 352.55n {vdd} 400.25n {vdd} 400.35n 0 402.45n 0 402.55n {vdd} 450.25n {vdd} 450.35n 0 452.45n 0 452.55n {vdd} 750.25n {vdd} 750.35n 0 752.45n 0 752.55n {vdd} 1050.25n {vdd} 1050.35n 0)
Etzbb tzbb 0 vdd tzb 1
Vttb ttb 0 PWL(0n 0 102.45n 0 102.55n {vdd} 150.25n {vdd} 150.35n 0 202.45n 0 202.55n {vdd} 250.25n {vdd} 250.35n 0 302.45n 0 302.55n {vdd} 350.25n {vdd} 350.35n 0 402.45n 0 402.55n {vdd} 450.25n {vdd} 450.35n 0 752.45n 0 752.55n {vdd} 1050.25n {vdd} 1050.35n 0)
Ettbb ttbb 0 vdd ttb 1
Vtpb tpb 0 PWL(0n 0)
Etpbb tpbb 0 vdd tpb 1
Vtmb tmb 0 PWL(0n 0 103.45n 0 103.55n {vdd} 150.25n {vdd} 150.35n 0 203.45n 0 203.55n {vdd} 250.25n {vdd} 250.35n 0 303.45n 0 303.55n {vdd} 350.25n {vdd} 350.35n 0)
Etmbb tmbb 0 vdd tmb 1
XSB vinp vinn sxp sxn sop son refp refn vcm vcms vdd 0 sib sibb stb stbb ttb ttbb tpb tpbb tmb tmbb tzb tzbb sum_bank
* mdac2 bank X: pre-charged by ota_sum in odd slots, reset to VCM in the others; top plates on VCM, OUT terminals on VCM
Vpsx psx 0 PWL(0n 0 52.45n 0 52.55n {vdd} 100.25n {vdd} 100.35n 0 152.45n 0 152.55n {vdd} 200.25n {vdd} 200.35n 0 252.45n 0 252.55n {vdd} 300.25n {vdd} 300.35n 0 352.45n 0 352.55n {vdd} 400.25n {vdd} 400.35n 0 452.45n 0 452.55n {vdd} 750.25n {vdd} 750.35n 0)
Vprx prx 0 PWL(0n {vdd} 50.25n {vdd} 50.35n 0 102.45n 0 102.55n {vdd} 150.25n {vdd} 150.35n 0 202.45n 0 202.55n {vdd} 250.25n {vdd} 250.35n 0 302.45n 0 302.55n {vdd} 350.25n {vdd} 350.35n 0 402.45n 0 402.55n {vdd} 450.25n {vdd} 450.35n 0 752.45n 0 752.55n {vdd} 1050.25n {vdd} 1050.35n 0)
Epsbx psbx 0 vdd psx 1
Eprbx prbx 0 vdd prx 1
XLX vcm vcm sop son s2 s2 vcm vdd 0 on off psx psbx prx prbx off on off on mdac2_bank
* mdac2 bank Y: pre-charged by ota_sum in even slots, reset to VCM in the others; top plates on VCM, OUT terminals on VCM
Vpsy psy 0 PWL(0n 0 102.45n 0 102.55n {vdd} 150.25n {vdd} 150.35n 0 202.45n 0 202.55n {vdd} 250.25n {vdd} 250.35n 0 302.45n 0 302.55n {vdd} 350.25n {vdd} 350.35n 0 402.45n 0 402.55n {vdd} 450.25n {vdd} 450.35n 0 752.45n 0 752.55n {vdd} 1050.25n {vdd} 1050.35n 0)
Vpry pry 0 PWL(0n {vdd} 50.25n {vdd} 50.35n 0 52.45n 0 52.55n {vdd} 100.25n {vdd} 100.35n 0 152.45n 0 152.55n {vdd} 200.25n {vdd} 200.35n 0 252.45n 0 252.55n {vdd} 300.25n {vdd} 300.35n 0 352.45n 0 352.55n {vdd} 400.25n {vdd} 400.35n 0 452.45n 0 452.55n {vdd} 750.25n {vdd} 750.35n 0)
Epsby psby 0 vdd psy 1
Eprby prby 0 vdd pry 1
XLY vcm vcm sop son s2 s2 vcm vdd 0 on off psy psby pry prby off on off on mdac2_bank
* the Miller pairs of banks X and Y: on the SOP/SON bus while their bank is pre-charged (PS), and
* emptied to VCM (output side) and VM (Miller side) while it is reset (PO)
Vvm vm 0 0.8
Bmoxb moxb 0 V = v(vdd) - v(prx)
XMX vm vm vcm vcm sop son vm vdd 0 prx moxb psx miller_pair
Bmoyb moyb 0 V = v(vdd) - v(pry)
XMY vm vm vcm vcm sop son vm vdd 0 pry moyb psy miller_pair
* the other two banks and pairs of the top, open on the bus (load, hold)
XLZ1 vcm vcm sop son s2 s2 vcm vdd 0 off on off on off on off on off on mdac2_bank
XLZ2 vcm vcm sop son s2 s2 vcm vdd 0 off on off on off on off on off on mdac2_bank
XMZ1 vm vm vcm vcm sop son vm vdd 0 off on off miller_pair
XMZ2 vm vm vcm vcm sop son vm vdd 0 off on off miller_pair
* bus wire load of the top
cwsop sop 0 40f
cwson son 0 40f
* plate loads of the Miller pairs, estimated as in the top until the core is extracted
cwmxcmp xmx.cmp 0 12f
cwmxcmn xmx.cmn 0 12f
cwmxcop xmx.cop 0 8f
cwmxcon xmx.con 0 8f
cwmycmp xmy.cmp 0 12f
cwmycmn xmy.cmn 0 12f
cwmycop xmy.cop 0 8f
cwmycon xmy.con 0 8f
cwmz1cmp xmz1.cmp 0 12f
cwmz1cmn xmz1.cmn 0 12f
cwmz1cop xmz1.cop 0 8f
cwmz1con xmz1.con 0 8f
cwmz2cmp xmz2.cmp 0 12f
cwmz2cmn xmz2.cmn 0 12f
cwmz2cop xmz2.cop 0 8f
cwmz2con xmz2.con 0 8f

.control
set num_threads=1
* settling errors of ~1 %: the default reltol (1e-3) moves them by ~0.2 %
option reltol=1e-4
save v(sop) v(son) v(sxp) v(sxn) i(vdds)
save @m.xdut.xmt.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xmt.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xm1.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xm1.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xm2.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xm2.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xm3.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xm3.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xdut.xm4.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xm4.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xdut.xm5.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xm5.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xdut.xm6.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xm6.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xdut.xm7.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xm7.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xdut.xm8.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xm8.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xdut.xm7c.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xm7c.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xdut.xm8c.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xm8c.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xdut.xb1.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xb1.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xdut.xb2.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xb2.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xdut.xb3.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xb3.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xb4.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xb4.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xdut.xb5.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xb5.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xb6.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xb6.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xdut.xb7.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xb7.msky130_fd_pr__nfet_01v8[vdsat]
tran 0.05n 1050n 0 0.1n
let so = v(sop) - v(son)
let sx = v(sxp) - v(sxn)
* saturation margin, elementwise minimum over the devices
let m0 = abs(@m.xdut.xmt.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xmt.msky130_fd_pr__nfet_01v8[vdsat])
let m1 = abs(@m.xdut.xm1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xm1.msky130_fd_pr__nfet_01v8[vdsat])
let m2 = abs(@m.xdut.xm2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xm2.msky130_fd_pr__nfet_01v8[vdsat])
let m3 = abs(@m.xdut.xm3.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xm3.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let m4 = abs(@m.xdut.xm4.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xm4.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let m5 = abs(@m.xdut.xm5.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xm5.msky130_fd_pr__pfet_01v8[vdsat])
let m6 = abs(@m.xdut.xm6.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xm6.msky130_fd_pr__pfet_01v8[vdsat])
let m7 = abs(@m.xdut.xm7.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xm7.msky130_fd_pr__pfet_01v8[vdsat])
let m8 = abs(@m.xdut.xm8.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xm8.msky130_fd_pr__pfet_01v8[vdsat])
let m9 = abs(@m.xdut.xm7c.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xm7c.msky130_fd_pr__pfet_01v8[vdsat])
let m10 = abs(@m.xdut.xm8c.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xm8c.msky130_fd_pr__pfet_01v8[vdsat])
let m11 = abs(@m.xdut.xb1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xb1.msky130_fd_pr__pfet_01v8[vdsat])
let m12 = abs(@m.xdut.xb2.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xb2.msky130_fd_pr__pfet_01v8[vdsat])
let m13 = abs(@m.xdut.xb3.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xb3.msky130_fd_pr__nfet_01v8[vdsat])
let m14 = abs(@m.xdut.xb4.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xb4.msky130_fd_pr__pfet_01v8[vdsat])
let m15 = abs(@m.xdut.xb5.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xb5.msky130_fd_pr__nfet_01v8[vdsat])
let m16 = abs(@m.xdut.xb6.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xb6.msky130_fd_pr__pfet_01v8[vdsat])
let m17 = abs(@m.xdut.xb7.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xb7.msky130_fd_pr__nfet_01v8[vdsat])
let mm = m0
let mm = (mm + m1 - abs(mm - m1))/2
let mm = (mm + m2 - abs(mm - m2))/2
let mm = (mm + m3 - abs(mm - m3))/2
let mm = (mm + m4 - abs(mm - m4))/2
let mm = (mm + m5 - abs(mm - m5))/2
let mm = (mm + m6 - abs(mm - m6))/2
let mm = (mm + m7 - abs(mm - m7))/2
let mm = (mm + m8 - abs(mm - m8))/2
let mm = (mm + m9 - abs(mm - m9))/2
let mm = (mm + m10 - abs(mm - m10))/2
let mm = (mm + m11 - abs(mm - m11))/2
let mm = (mm + m12 - abs(mm - m12))/2
let mm = (mm + m13 - abs(mm - m13))/2
let mm = (mm + m14 - abs(mm - m14))/2
let mm = (mm + m15 - abs(mm - m15))/2
let mm = (mm + m16 - abs(mm - m16))/2
let mm = (mm + m17 - abs(mm - m17))/2
* every measurement starts from a sentinel; a failed meas would keep it
let e40_3 = -1e30
meas tran e40_3 find so at=192.5n
let eend_3 = -1e30
meas tran eend_3 find so at=199.9n
let e40_4 = -1e30
meas tran e40_4 find so at=242.5n
let eend_4 = -1e30
meas tran eend_4 find so at=249.9n
let e40_5 = -1e30
meas tran e40_5 find so at=292.5n
let eend_5 = -1e30
meas tran eend_5 find so at=299.9n
let e40_6 = -1e30
meas tran e40_6 find so at=342.5n
let eend_6 = -1e30
meas tran eend_6 find so at=349.9n
let go_9 = -1e30
meas tran go_9 find so at=749.9n
let gx_9 = -1e30
meas tran gx_9 find sx at=749.9n
let go_10 = -1e30
meas tran go_10 find so at=1049.9n
let gx_10 = -1e30
meas tran gx_10 find sx at=1049.9n
let sm_3 = -1e30
meas tran sm_3 find mm at=199.9n
let sm_4 = -1e30
meas tran sm_4 find mm at=249.9n
let sm_5 = -1e30
meas tran sm_5 find mm at=299.9n
let sm_6 = -1e30
meas tran sm_6 find mm at=349.9n
let sm_9 = -1e30
meas tran sm_9 find mm at=749.9n
let sm_10 = -1e30
meas tran sm_10 find mm at=1049.9n
let iavg = -1e30
meas tran iavg avg i(vdds) from=150n to=450n
let bad = 0
if e40_3 < -1e29
  echo "ota_sum bench: measurement e40_3 failed"
  let bad = 1
end
if eend_3 < -1e29
  echo "ota_sum bench: measurement eend_3 failed"
  let bad = 1
end
if e40_4 < -1e29
  echo "ota_sum bench: measurement e40_4 failed"
  let bad = 1
end
if eend_4 < -1e29
  echo "ota_sum bench: measurement eend_4 failed"
  let bad = 1
end
if e40_5 < -1e29
  echo "ota_sum bench: measurement e40_5 failed"
  let bad = 1
end
if eend_5 < -1e29
  echo "ota_sum bench: measurement eend_5 failed"
  let bad = 1
end
if e40_6 < -1e29
  echo "ota_sum bench: measurement e40_6 failed"
  let bad = 1
end
if eend_6 < -1e29
  echo "ota_sum bench: measurement eend_6 failed"
  let bad = 1
end
if go_9 < -1e29
  echo "ota_sum bench: measurement go_9 failed"
  let bad = 1
end
if gx_9 < -1e29
  echo "ota_sum bench: measurement gx_9 failed"
  let bad = 1
end
if go_10 < -1e29
  echo "ota_sum bench: measurement go_10 failed"
  let bad = 1
end
if gx_10 < -1e29
  echo "ota_sum bench: measurement gx_10 failed"
  let bad = 1
end
if sm_3 < -1e29
  echo "ota_sum bench: measurement sm_3 failed"
  let bad = 1
end
if sm_4 < -1e29
  echo "ota_sum bench: measurement sm_4 failed"
  let bad = 1
end
if sm_5 < -1e29
  echo "ota_sum bench: measurement sm_5 failed"
  let bad = 1
end
if sm_6 < -1e29
  echo "ota_sum bench: measurement sm_6 failed"
  let bad = 1
end
if sm_9 < -1e29
  echo "ota_sum bench: measurement sm_9 failed"
  let bad = 1
end
if sm_10 < -1e29
  echo "ota_sum bench: measurement sm_10 failed"
  let bad = 1
end
if iavg < -1e29
  echo "ota_sum bench: measurement iavg failed"
  let bad = 1
end
if bad > 0
  echo "ota_sum bench: no figures (a measurement failed)"
  quit
end
let t40_3 = abs(e40_3 - 0.84)/0.84*100
let tend_3 = abs(eend_3 - 0.84)/0.84*100
let t40_4 = abs(e40_4 + 0.84)/0.84*100
let tend_4 = abs(eend_4 + 0.84)/0.84*100
let t40_5 = abs(e40_5 + 0.792)/0.792*100
let tend_5 = abs(eend_5 + 0.792)/0.792*100
let t40_6 = abs(e40_6 - 0.792)/0.792*100
let tend_6 = abs(eend_6 - 0.792)/0.792*100
let err40 = t40_3
let errend = tend_3
if t40_4 > err40
  let err40 = t40_4
end
if tend_4 > errend
  let errend = tend_4
end
if t40_5 > err40
  let err40 = t40_5
end
if tend_5 > errend
  let errend = tend_5
end
if t40_6 > err40
  let err40 = t40_6
end
if tend_6 > errend
  let errend = tend_6
end
* gain from the settled +0.1 and -0.1 V outputs (300 ns slots)
let ga = -(go_9 - go_10)/(gx_9 - gx_10)
if ga <= 0
  echo "ota_sum bench: no gain (the loop did not settle with negative feedback)"
  quit
end
let a0db = 20*log10(ga)
let smx = sm_3
if sm_4 < smx
  let smx = sm_4
end
if sm_5 < smx
  let smx = sm_5
end
if sm_6 < smx
  let smx = sm_6
end
let smc = sm_9
if sm_10 < smc
  let smc = sm_10
end
let sm = smx
if smc < sm
  let sm = smc
end
let smv = sm*1000
let smcv = smc*1000
let idd = abs(iavg)*1e6
echo "ota_sum: SO at 40 ns $&e40_3 $&e40_4 $&e40_5 $&e40_6 V (targets 0.84, -0.84, -0.792, 0.792)"
echo "ota_sum: margins at the end of slots 3..6 $&sm_3 $&sm_4 $&sm_5 $&sm_6 V"
echo "sat_margin_mv = $&smv"
echo "sat_margin_cm_mv = $&smcv"
echo "err40_pct = $&err40"
echo "err_end_pct = $&errend"
echo "a0_db = $&a0db"
echo "idd_ua = $&idd"
.endc
.end
