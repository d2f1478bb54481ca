offset: ota_main offset at the MDAC1 output, a bank sampling zero input then evaluating
* Two banks (a side: Cs = Cf = 0.5 pF cap_mim_m3_1, c0 = top plate on X, 50 fF at X, 5 % plate
* load) sample VIN = VCM with X on VCMX = 0.5 V in slot 0, while RSTN is low (until 48 ns: CMFB
* preset, OTA equalized). Bank A evaluates in slot 1 (a warm-up slot: the output CM converges
* by one more CMFB refresh), bank B in slot 2 with D = 0 (Cs plates to VCM), Cf to OUT and a
* load Cs2 + Cf2 = 1 pF pre-charged to 0 V differential (top plates on VCM). Switches are 150 ohm
* voltage-controlled switches. With zero input the differential output at the end of bank B's
* evaluation is the OTA's offset referred to the MDAC1 output: ota_out_mv = OUTP - OUTN in mV
* (signed). Slot 50 ns: ORST 0.8..2.0 ns, CK 0.9..2.0 ns, CKB low 0.8..2.1 ns; gap ends at 2.5 ns.
* 150 ns of transient; run with --samples for the kit's mismatch models.

Vdd vdd 0 {vdd}
Vcm vcm 0 0.9
Vcmx vcmx 0 0.5
* bias: the bias cell sinks 20 uA out of IBM
Iibm ibm 0 20u
Vorst orst 0 pulse(0 {vdd} 0.8n 0.1n 0.1n 1.1n 50n)
Vck ck 0 pulse(0 {vdd} 0.9n 0.1n 0.1n 1.0n 50n)
Vckb ckb 0 pulse({vdd} 0 0.8n 0.1n 0.1n 1.2n 50n)
Vrstn rstn 0 pwl(0 0 48n 0 48.1n {vdd})

XDUT vdd 0 xp xn outp outn mp mn vm vcm ibm orst rstn ck ckb ota_main
* the Miller pair in its connected state (PO on, PS off; its pre-charge bus on VCM)
XMIL mp mn outp outn vcm vcm vm vdd 0 vdd 0 0 miller_pair
* the OTA inputs are open in slot 0; 10 GOhm only defines their start
RXP xp vcmx 10g
RXN xn vcmx 10g

* switch controls, 1 V = on: both banks sample until 50 ns (X) / 50.3 ns (plates); bank A
* evaluates 52.5..100 ns, bank B 102.5..150 ns; each load is pre-charged (bottom plates to VCM)
* before its evaluation, its top plates on VCM throughout
.model swm sw vt=0.5 vh=0.01 ron=150 roff=1e12
Vgsx gsx 0 pwl(0 1 50n 1 50.1n 0)
Vgsp gsp 0 pwl(0 1 50.3n 1 50.4n 0)
Vgea gea 0 pwl(0 0 52.5n 0 52.6n 1 100n 1 100.1n 0)
Vgeb geb 0 pwl(0 0 102.5n 0 102.6n 1)
Vgpa gpa 0 pwl(0 1 50.3n 1 50.4n 0)
Vgpb gpb 0 pwl(0 1 100.3n 1 100.4n 0)

.subckt obank x cf cs vcm vcmx otax out gs gsp ge
* one side of a bank: Cf, Cs with c0 on X
XCF x cf sky130_fd_pr__cap_mim_m3_1 w=15.81 l=15.81
XCS x cs sky130_fd_pr__cap_mim_m3_1 w=15.81 l=15.81
* wire/plate load, estimated until extracted
CPF cf 0 25f
CPS cs 0 25f
CX x 0 50f
S1 x vcmx gs 0 swm
S2 cf vcm gsp 0 swm
S3 cs vcm gsp 0 swm
S4 x otax ge 0 swm
S5 cf out ge 0 swm
S6 cs vcm ge 0 swm
.ends
.subckt oload out vcm gp ge
* one side of the MDAC2 load: Cs2 + Cf2, top plates (c0) on VCM
XC1 t b sky130_fd_pr__cap_mim_m3_1 w=15.81 l=15.81
XC2 t b sky130_fd_pr__cap_mim_m3_1 w=15.81 l=15.81
* wire/plate load, estimated until extracted
CPB b 0 50f
RT t vcm 150
S1 b vcm gp 0 swm
S2 b out ge 0 swm
.ends
XBAP xap cfap csap vcm vcmx xp outp gsx gsp gea obank
XBAN xan cfan csan vcm vcmx xn outn gsx gsp gea obank
XBBP xbp cfbp csbp vcm vcmx xp outp gsx gsp geb obank
XBBN xbn cfbn csbn vcm vcmx xn outn gsx gsp geb obank
XLAP outp vcm gpa gea oload
XLAN outn vcm gpa gea oload
XLBP outp vcm gpb geb oload
XLBN outn vcm gpb geb oload

.control
set num_threads=1
save v(outp) v(outn) v(xp) v(xn)
tran 0.05n 150n 0 0.1n
let vod = v(outp) - v(outn)
let voc = (v(outp) + v(outn))/2
let vxc = (v(xp) + v(xn))/2
let vo = 1000
let ocm = -1
let xcm = -1
meas tran vo find vod at=149.9n
meas tran ocm find voc at=149.9n
meas tran xcm find vxc at=149.9n
if vo > 999
  echo "offset: output at the end of evaluation not measured"
  quit 1
end
if abs(ocm - 0.9) > 0.05
  echo "offset: output CM $&ocm V is more than 50 mV from 0.9 V at the end of evaluation"
  quit 1
end
if abs(xcm - 0.5) > 0.1
  echo "offset: X CM $&xcm V is more than 100 mV from 0.5 V at the end of evaluation"
  quit 1
end
let ota_out_mv = vo*1000
echo "ota_out_mv = $&ota_out_mv"
quit 0
.endc
.end
