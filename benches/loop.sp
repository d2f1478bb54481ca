loop: ota_main phase margin in its evaluation configuration and load
* Differential loop broken at the OTA inputs by a Tian probe (series voltage source and shunt
* current source; two ac runs), with the OTA input capacitance on the probe's OTA side. The
* common-mode (output CMFB) loop is broken by the same kind of probe inside ota_main (VCMP/ICMP).
* Evaluation network, a side: Cf = 0.5 pF from X to OUT, Cs = 0.5 pF from X to its reference
* (D = +1: REFP on the P side, REFN on the N side), 50 fF at X, load Cs2 + Cf2 = 1 pF from OUT to
* a top plate held at VCM; switches as 150 ohm resistors; cap_mim_m3_1 with c0 (top plate) on the
* X / VCM-top side and 5 % of C from the bottom plate to VSS.
* Capacitor-only nodes get GOhm DC paths: X to OUT and to a fixed level as a compensated divider
* (X CM = 0.5 V at OUT CM 0.9 V; the differential DC feedback keeps the output out of the rails),
* CTLS to the level the SC CMFB settles to (VBPLF + output CM - VCM).
* Figures: pm_deg, ugf_mhz, gain_db (differential loop gain at 10 Hz), cm_pm_deg.

Vdd vdd 0 {vdd}
Vcm vcm 0 0.9
Vrefp refp 0 1.2
Vrefn refn 0 0.6
* bias: the bias cell sinks 20 uA out of IBM
Iibm ibm 0 20u
* evaluation: ORST low, RSTN high, CK low, CKB high
Vorst orst 0 0
Vrstn rstn 0 {vdd}
Vck ck 0 0
Vckb ckb 0 {vdd}

XDUT vdd 0 xp xn outp outn mp mn vm vcm ibm orst rstn ck ckb ota_main
* the Miller pair in its connected state (PO on, PS off; its pre-charge bus on VCM)
XMIL mp mn outp outn vcm vcm vm vdd 0 vdd 0 0 miller_pair

* Tian probes (B = OTA input pin, A = bank side); ac values set in .control
VTP xp xap dc 0 ac 0
VTN xn xan dc 0 ac 0
ITP 0 xp dc 0 ac 0
ITN 0 xn dc 0 ac 0

* bank X switch
RXSWP xap xbp 150
RXSWN xan xbn 150
* X parasitic
CXP xbp 0 50f
CXN xbn 0 50f
* Cf: X to OUT through the bank's OUT switch
XCFP xbp cfbp sky130_fd_pr__cap_mim_m3_1 w=15.81 l=15.81
XCFN xbn cfbn sky130_fd_pr__cap_mim_m3_1 w=15.81 l=15.81
* wire/plate load, estimated until extracted
CPCFP cfbp 0 25f
CPCFN cfbn 0 25f
RCFSWP cfbp outp 150
RCFSWN cfbn outn 150
* Cs: X to the reference through the bank's reference switch (D = +1)
XCSP xbp csbp sky130_fd_pr__cap_mim_m3_1 w=15.81 l=15.81
XCSN xbn csbn sky130_fd_pr__cap_mim_m3_1 w=15.81 l=15.81
* wire/plate load, estimated until extracted
CPCSP csbp 0 25f
CPCSN csbn 0 25f
RCSSWP csbp refp 150
RCSSWN csbn refn 150
* load: MDAC2 Cs2 + Cf2 (2 x 0.5 pF) with its top plates on VCM
RLSWP outp lbp 150
RLSWN outn lbn 150
XCS2P ltp lbp sky130_fd_pr__cap_mim_m3_1 w=15.81 l=15.81
XCF2P ltp lbp sky130_fd_pr__cap_mim_m3_1 w=15.81 l=15.81
XCS2N ltn lbn sky130_fd_pr__cap_mim_m3_1 w=15.81 l=15.81
XCF2N ltn lbn sky130_fd_pr__cap_mim_m3_1 w=15.81 l=15.81
* wire/plate load, estimated until extracted
CPLP lbp 0 50f
CPLN lbn 0 50f
RLTP ltp vcm 150
RLTN ltn vcm 150

* GOhm DC paths of the X nodes: 1 GOhm across each Cf and 0.833 GOhm from X to 0.1667 V (across
* Cs + Cp + OTA input, ~0.6 pF): a compensated divider (equal R C on both sides), so the DC paths
* leave the feedback factor (~0.45) flat in frequency; X = 0.5 V at DC when OUT = 0.9 V
Vx0 vx0 0 0.1667
RDFP xbp outp 1g
RDFN xbn outn 1g
RDXP xbp vx0 0.833g
RDXN xbn vx0 0.833g
* GOhm DC path of the CMFB sense node: the SC CMFB's steady state, CTLS = VBPLF + output CM - VCM
ECTL ectl 0 value={v(xdut.vbplf) + (v(outp) + v(outn))/2 - v(vcm)}
RCTL ectl xdut.ctls 1g

.control
set num_threads=1
op
let ocm = (v(outp) + v(outn))/2
let odm = v(outp) - v(outn)
let xcm = (v(xp) + v(xn))/2
let vd = v(vdd)
echo "loop op: out cm $&ocm V, out dm $&odm V, x cm $&xcm V"
let bad = 0
if abs(ocm - 0.9) > 0.05
  echo "loop: bad operating point: output CM $&ocm V is more than 50 mV from 0.9 V"
  let bad = 1
end
if abs(xcm - 0.5) > 0.1
  echo "loop: bad operating point: X CM $&xcm V is more than 100 mV from 0.5 V"
  let bad = 1
end
if abs(odm) > 0.1
  echo "loop: bad operating point: differential output $&odm V (DC offset through the DC paths) over 0.1 V"
  let bad = 1
end
* saturation of the key devices, from node voltages: Vds less a Vdsat estimate (tt values
* plus about 20 mV); both halves, the worse one counts (min(a, b) = (a + b - |a - b|)/2)
let marg = vector(8)
let marg[0] = vd - v(xdut.tail) - 0.2
let a1 = v(xdut.tail) - v(xdut.fp)
let a2 = v(xdut.tail) - v(xdut.fn)
let marg[1] = (a1 + a2 - abs(a1 - a2))/2 - 0.23
let marg[2] = (v(xdut.fp) + v(xdut.fn) - abs(v(xdut.fp) - v(xdut.fn)))/2 - 0.24
let a1 = v(xdut.v1p) - v(xdut.fp)
let a2 = v(xdut.v1n) - v(xdut.fn)
let marg[3] = (a1 + a2 - abs(a1 - a2))/2 - 0.18
let a1 = v(xdut.tp) - v(xdut.v1p)
let a2 = v(xdut.tn) - v(xdut.v1n)
let marg[4] = (a1 + a2 - abs(a1 - a2))/2 - 0.2
let a1 = vd - v(xdut.tp)
let a2 = vd - v(xdut.tn)
let marg[5] = (a1 + a2 - abs(a1 - a2))/2 - 0.2
let marg[6] = (v(outp) + v(outn) - abs(odm))/2 - 0.19
let a1 = vd - v(outp)
let a2 = vd - v(outn)
let marg[7] = (a1 + a2 - abs(a1 - a2))/2 - 0.32
let mtail = marg[0]
let min_ = marg[1]
let msink = marg[2]
let mncas = marg[3]
let mpcas = marg[4]
let mtop = marg[5]
let mm2 = marg[6]
let mm3 = marg[7]
echo "loop op saturation margins (V): tail $&mtail input $&min_ sink $&msink ncas $&mncas pcas $&mpcas top $&mtop m2 $&mm2 m3 $&mm3"
if vecmin(marg) < 0
  echo "loop: bad operating point: a key device is out of saturation"
  let bad = 1
end
if bad > 0
  echo "loop: operating point check failed, no phase margin printed"
  quit 1
end

* differential loop, run 1: voltage injection
alter @vtp[acmag] = 0.5
alter @vtn[acmag] = 0.5
alter @vtn[acphase] = 180
ac dec 40 10 10g
* run 2: current injection
alter @vtp[acmag] = 0
alter @vtn[acmag] = 0
alter @itp[acmag] = 0.5
alter @itn[acmag] = 0.5
alter @itn[acphase] = 180
ac dec 40 10 10g
* common-mode loop, run 3: voltage injection at the probe inside ota_main
alter @itp[acmag] = 0
alter @itn[acmag] = 0
alter @v.xdut.vcmp[acmag] = 1
ac dec 40 10 10g
* run 4: current injection
alter @v.xdut.vcmp[acmag] = 0
alter @i.xdut.icmp[acmag] = 1
ac dec 40 10 10g

* Tian: Tv = -vA/vB (voltage injection), Ti = iA/(It - iA) (current injection, iA through the
* series source towards A), T = (Tv Ti - 1)/(Tv + Ti + 2)
let tv = -(ac1.v(xap) - ac1.v(xan))/(ac1.v(xp) - ac1.v(xn))
let ia = ac2.i(vtp) - ac2.i(vtn)
let ti = ia/(1 - ia)
let tdm = (tv*ti - 1)/(tv + ti + 2)
let tvc = -ac3.v(xdut.ctls)/ac3.v(xdut.ctl)
let iac = ac4.i(v.xdut.vcmp)
let tic = iac/(1 - iac)
let tcm = (tvc*tic - 1)/(tvc + tic + 2)
setplot ac4
let fr = real(frequency)
let tdmmag = mag(ac4.tdm)
let tdmph = 180/pi*cph(ac4.tdm)
let tcmmag = mag(ac4.tcm)
let tcmph = 180/pi*cph(ac4.tcm)
let ugf = -1
let phu = 1000
let ugfc = -1
let phuc = 1000
meas ac ugf when tdmmag=1 fall=1
meas ac phu find tdmph when tdmmag=1 fall=1
meas ac ugfc when tcmmag=1 fall=1
meas ac phuc find tcmph when tcmmag=1 fall=1
if ugf < 0
  echo "loop: differential unity-gain frequency not found"
  quit 1
end
if phu > 999
  echo "loop: differential phase at unity gain not found"
  quit 1
end
if ugfc < 0
  echo "loop: common-mode unity-gain frequency not found"
  quit 1
end
if phuc > 999
  echo "loop: common-mode phase at unity gain not found"
  quit 1
end
let pm_deg = 180 + phu
let ugf_mhz = ugf/1e6
let gain_db = db(tdmmag[0])
let cm_pm_deg = 180 + phuc
let cm_ugf_mhz = ugfc/1e6
echo "pm_deg = $&pm_deg"
echo "ugf_mhz = $&ugf_mhz"
echo "gain_db = $&gain_db"
echo "cm_pm_deg = $&cm_pm_deg"
echo "cm_ugf_mhz = $&cm_ugf_mhz"
quit 0
.endc
.end
