loop_sum: ota_sum loop gains in its pre-charge transfer and load

* SUPPLIES AND REFERENCES
Vdd vdd 0 {vdd}
Vcm vcm 0 0.9
Vrefp refp 0 1.2
Vrefn refn 0 0.6
Von on 0 {vdd}
Voff off 0 0
* ota_main's outputs and Miller level, and the stage-2 terminals, are driven nodes in this slot
Vout out 0 0.9
Vvm vm 0 0.8
Vs2 s2 0 0.9
* 50 ohm source, a side
Vin vin 0 0.9
Rinp vin inp 50
Rinn vin inn 50

* BIAS
xbias vdd 0 on ibm ibs vcmx vcms bias
* ota_main's IBM diode
xibm ibm ibm vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=4 ad=4.64 as=4.64 pd=32.58 ps=32.58

* SUMMING OTA
* Transfer: PDN low, RSTN high, CK low, CKB high (refresh capacitors across SO and the sense node)
xsum vdd 0 sxp sxn sop son vcm ibs off on off on vc vcs ota_sum

* SUM BANKS
* bank 0 transfers with D = +1 (Cref P side to REFP); bank 1 samples
xsb0 inp inn sxap sxan sop son refp refn vcm vcms vdd 0 off on off on on off on off off on off on sum_bank
xsb1 inp inn sxp sxn sop son refp refn vcm vcms vdd 0 on off on off off on off on off on on off sum_bank

* TIAN PROBES
* differential loop at SX: B is the OTA side, A the transferring bank's side
VTP sxp sxap dc 0 ac 0
VTN sxn sxan dc 0 ac 0
ITP 0 sxp dc 0 ac 0
ITN 0 sxn dc 0 ac 0
* output CM loop between the CMFB sense node VCS (A) and the loads' gates VC (B)
VCMP vc vcs dc 0 ac 0
ICMP 0 vc dc 0 ac 0

* MDAC2 BANKS AND MILLER PAIRS ON THE SOP/SON BUS
* pre-charge (PT, PS), load of ota_main (PT, PO), hold, stage-2 (PT, P2)
xprech out out sop son s2 s2 vcm vdd 0 on off on off off on off on off on mdac2_bank
xload out out sop son s2 s2 vcm vdd 0 on off off on off on on off off on mdac2_bank
xhold out out sop son s2 s2 vcm vdd 0 off on off on off on off on off on mdac2_bank
xstage2 out out sop son s2 s2 vcm vdd 0 on off off on off on off on on off mdac2_bank
* pair 1 pre-charges with its bank (PS), pair 0 is ota_main's compensation (PO), 2 and 3 float
xpair1 vm vm out out sop son vm vdd 0 off on on miller_pair
xpair0 vm vm out out sop son vm vdd 0 on off off miller_pair
xpair2 vm vm out out sop son vm vdd 0 off on off miller_pair
xpair3 vm vm out out sop son vm vdd 0 off on off miller_pair
* bus reset switches of the reset variant, off
xmrsp sop off vcm 0 sky130_fd_pr__nfet_03v3_nvt w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58
xmrsn son off vcm 0 sky130_fd_pr__nfet_03v3_nvt w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58

* WIRE LOADS
* as cells/bhapre.spice estimates them: SX and SO buses, the Miller pairs' plates
cwsxp sxp 0 10f
cwsxn sxn 0 10f
cwsop sop 0 40f
cwson son 0 40f
cwp0cmp xpair0.cmp 0 12f
cwp0cmn xpair0.cmn 0 12f
cwp0cop xpair0.cop 0 8f
cwp0con xpair0.con 0 8f
cwp1cmp xpair1.cmp 0 12f
cwp1cmn xpair1.cmn 0 12f
cwp1cop xpair1.cop 0 8f
cwp1con xpair1.con 0 8f
cwp2cmp xpair2.cmp 0 12f
cwp2cmn xpair2.cmn 0 12f
cwp2cop xpair2.cop 0 8f
cwp2con xpair2.con 0 8f
cwp3cmp xpair3.cmp 0 12f
cwp3cmn xpair3.cmn 0 12f
cwp3cop xpair3.cop 0 8f
cwp3con xpair3.con 0 8f

* DC PATHS
* The top plates float on capacitors: 1 GOhm across Csum (125 fF) and 0.175 GOhm to a level
* VX0 form a divider with the ratio of Csum to the rest of SX (Cin + Cref and the input pair,
* about 0.71 pF), so the feedback factor stays flat in frequency and SX sits at VCMS when SO is
* at VCM
BX0 vx0 0 V = v(vcms) + 0.175*(v(vcms) - v(vcm))
RDFP sxap sop 1g noisy=0
RDFN sxan son 1g noisy=0
RDXP sxap vx0 0.175g noisy=0
RDXN sxan vx0 0.175g noisy=0
* VCS to where the SC CMFB settles, IBS + output CM - VCM, held still in ac by a 1 GOhm, 1 F
* low-pass
BVCS bvcs 0 V = v(ibs) + (v(sop) + v(son))/2 - v(vcm)
RVCSF bvcs evcs 1g noisy=0
CVCSF evcs 0 1
RVCS evcs vcs 1g noisy=0
* plates that float in this slot, to the levels they hold
RH1 xhold.bp vcm 1g noisy=0
RH2 xhold.bn vcm 1g noisy=0
RH3 xhold.topp vcm 1g noisy=0
RH4 xhold.topn vcm 1g noisy=0
RH5 xpair2.cop vcm 1g noisy=0
RH6 xpair2.con vcm 1g noisy=0
RH7 xpair2.cmp vm 1g noisy=0
RH8 xpair2.cmn vm 1g noisy=0
RH9 xpair3.cop vcm 1g noisy=0
RH10 xpair3.con vcm 1g noisy=0
RH11 xpair3.cmp vm 1g noisy=0
RH12 xpair3.cmn vm 1g noisy=0

.control
set num_threads=1
op
let ocm = (v(sop) + v(son))/2
let odm = v(sop) - v(son)
let xcm = (v(sxp) + v(sxn))/2
let xoff = xcm - v(vcms)
echo "loop_sum op: out cm $&ocm V, out dm $&odm V, SX cm $&xcm V ($&xoff V from VCMS)"
let op_ok = 1
if abs(ocm - 0.9) > 0.05
  echo "loop_sum: bad operating point: output CM $&ocm V is more than 50 mV from 0.9 V"
  let op_ok = 0
end
if abs(xoff) > 0.05
  echo "loop_sum: bad operating point: SX CM is $&xoff V from VCMS"
  let op_ok = 0
end
if abs(odm) > 0.1
  echo "loop_sum: bad operating point: differential output $&odm V over 0.1 V"
  let op_ok = 0
end

* SATURATION
* |Vds| - |Vdsat| of ota_sum's signal-path devices, the worst of each pair
let marg = vector(7)
let marg[0] = abs(@m.xsum.xmt.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xsum.xmt.msky130_fd_pr__nfet_01v8[vdsat])
let a1 = abs(@m.xsum.xm1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xsum.xm1.msky130_fd_pr__nfet_01v8[vdsat])
let a2 = abs(@m.xsum.xm2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xsum.xm2.msky130_fd_pr__nfet_01v8[vdsat])
let marg[1] = (a1 + a2 - abs(a1 - a2))/2
let a1 = abs(@m.xsum.xm3.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xsum.xm3.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let a2 = abs(@m.xsum.xm4.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xsum.xm4.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let marg[2] = (a1 + a2 - abs(a1 - a2))/2
let a1 = abs(@m.xsum.xm5.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xsum.xm5.msky130_fd_pr__pfet_01v8[vdsat])
let a2 = abs(@m.xsum.xm6.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xsum.xm6.msky130_fd_pr__pfet_01v8[vdsat])
let marg[3] = (a1 + a2 - abs(a1 - a2))/2
let a1 = abs(@m.xsum.xm7.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xsum.xm7.msky130_fd_pr__pfet_01v8[vdsat])
let a2 = abs(@m.xsum.xm8.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xsum.xm8.msky130_fd_pr__pfet_01v8[vdsat])
let marg[4] = (a1 + a2 - abs(a1 - a2))/2
let a1 = abs(@m.xsum.xm7c.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xsum.xm7c.msky130_fd_pr__pfet_01v8[vdsat])
let a2 = abs(@m.xsum.xm8c.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xsum.xm8c.msky130_fd_pr__pfet_01v8[vdsat])
let marg[5] = (a1 + a2 - abs(a1 - a2))/2
let marg[6] = abs(@m.xsum.xb1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xsum.xb1.msky130_fd_pr__pfet_01v8[vdsat])
let mtail = marg[0]
let minput = marg[1]
let mncas = marg[2]
let mpcas = marg[3]
let mload = marg[4]
let mcmfb = marg[5]
echo "loop_sum op margins (V): tail $&mtail input $&minput ncas $&mncas pcas $&mpcas load $&mload cmfb $&mcmfb"
if vecmin(marg) < 0
  echo "loop_sum: bad operating point: a signal-path device is out of saturation"
  let op_ok = 0
end
echo "op_ok = $&op_ok"
if op_ok < 1
  echo "loop_sum: operating point check failed, no loop gain printed"
  quit 0
end

* INJECTIONS
* differential loop at SX: voltage, then current
alter @vtp[acmag] = 0.5
alter @vtn[acmag] = 0.5
alter @vtn[acphase] = 180
ac dec 40 10 10g
alter @vtp[acmag] = 0
alter @vtn[acmag] = 0
alter @itp[acmag] = 0.5
alter @itn[acmag] = 0.5
alter @itn[acphase] = 180
ac dec 40 10 10g
* output CM loop at VC
alter @itp[acmag] = 0
alter @itn[acmag] = 0
alter @vcmp[acmag] = 1
ac dec 40 10 10g
alter @vcmp[acmag] = 0
alter @icmp[acmag] = 1
ac dec 40 10 10g

* LOOP GAINS
* Tian: Tv = -vA/vB, Ti = iA/(It - iA) with iA through the series source towards A,
* T = (Tv Ti - 1)/(Tv + Ti + 2)
let tv = -(ac1.v(sxap) - ac1.v(sxan))/(ac1.v(sxp) - ac1.v(sxn))
let ia = ac2.i(vtp) - ac2.i(vtn)
let ti = ia/(1 - ia)
let tdm = (tv*ti - 1)/(tv + ti + 2)
let tvc = -ac3.v(vcs)/ac3.v(vc)
let iac = ac4.i(vcmp)
let tic = iac/(1 - iac)
let tcm = (tvc*tic - 1)/(tvc + tic + 2)
setplot ac4
let magd = mag(tdm)
let phd = 180/pi*cph(tdm)
let magc = mag(tcm)
let phc = 180/pi*cph(tcm)
let npt = length(magd)

* Unity-gain crossings by scan (first fall through 1, phase interpolated); a loop whose gain
* never falls through 1 leaves its figures unprinted, so that its rows fail.
let found = vector(2)*0
let ugf = vector(2)*0
let phu = vector(2)*0
let idx = vector(2)*0
let k = 1
while k < npt
  let j = k - 1
  if found[0] = 0
    if magd[j] >= 1
      if magd[k] < 1
        let w = (db(magd[j]))/(db(magd[j]) - db(magd[k]))
        let ugf[0] = real(frequency[j]) + w*(real(frequency[k]) - real(frequency[j]))
        let phu[0] = phd[j] + w*(phd[k] - phd[j])
        let found[0] = 1
        let idx[0] = k
      end
    end
  end
  if found[1] = 0
    if magc[j] >= 1
      if magc[k] < 1
        let w = (db(magc[j]))/(db(magc[j]) - db(magc[k]))
        let ugf[1] = real(frequency[j]) + w*(real(frequency[k]) - real(frequency[j]))
        let phu[1] = phc[j] + w*(phc[k] - phc[j])
        let found[1] = 1
        let idx[1] = k
      end
    end
  end
  let k = k + 1
end

* Each phase is taken relative to the whole turn that puts it nearest -90 deg a factor of 30
* below its crossing (59 points at 40 a decade), where each loop is dominated by one pole.
let turn = vector(2)*0
let kr = idx[0] - 59
if kr < 0
  let kr = 0
end
let turn[0] = 360*floor((phd[kr] + 90)/360 + 0.5)
let kr = idx[1] - 59
if kr < 0
  let kr = 0
end
let turn[1] = 360*floor((phc[kr] + 90)/360 + 0.5)

let gain_db = db(magd[0])
let cm_gain_db = db(magc[0])
echo "gain_db = $&gain_db"
echo "cm_gain_db = $&cm_gain_db"
if found[0] > 0
  let pm_deg = 180 + phu[0] - turn[0]
  let ugf_mhz = ugf[0]/1e6
  echo "pm_deg = $&pm_deg"
  echo "ugf_mhz = $&ugf_mhz"
else
  echo "loop_sum: the differential loop gain never falls through 1"
end
if found[1] > 0
  let cm_pm_deg = 180 + phu[1] - turn[1]
  let cm_ugf_mhz = ugf[1]/1e6
  echo "cm_pm_deg = $&cm_pm_deg"
  echo "cm_ugf_mhz = $&cm_ugf_mhz"
else
  echo "loop_sum: the output common-mode loop gain never falls through 1"
end
quit 0
.endc
.end
