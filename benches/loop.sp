loop: ota_main loop gains in its evaluation configuration and load

* SUPPLIES AND REFERENCES
Vdd vdd 0 {vdd}
Vcm vcm 0 0.9
Vrefp refp 0 1.2
Vrefn refn 0 0.6
Von on 0 {vdd}
Voff off 0 0
* ota_sum's bus and the stage-2 terminals are driven nodes in evaluation
Vsum sum 0 0.9
Vs2 s2 0 0.9
* 50 ohm source, a side
Vin vin 0 0.9
Rinp vin inp 50
Rinn vin inn 50

* BIAS
xbias vdd 0 on ibm ibs vcmx vcms bias
* ota_sum's IBS diode
xibs ibs ibs vdd vdd sky130_fd_pr__pfet_01v8 w=26 l=0.5 nf=2 ad=4.15 as=4.15 pd=29.6 ps=29.6

* MDAC1 CORE
* ota_main, its three banks and four Miller pairs, wired as cells/mdac1_core.spice wires them but
* held here as the bench's own children, so that the probes can break the loops between their
* pins and the bench reads no node inside the drawn core (its extraction replaces it elsewhere).
* Evaluation: ORST low, RSTN high, CK low, CKB high. Bank 2 evaluates with D = +1 (Cs to REFP on
* the P side), bank 0 samples, bank 1 holds. Miller pair 0 is connected (PO), pair 1 pre-charges
* with its MDAC2 bank (PS), 2 and 3 float.
xota vdd 0 xp xn outp outn mp mn vm vcm ibm off on off on ctl ctls vcfg vcf ota_main
xbank0 inp inn xp xn outp outn refp refn vcm vcmx vdd 0 on on off off off off mdac1_bank
xbank1 inp inn xp xn outp outn refp refn vcm vcmx vdd 0 off off off off off off mdac1_bank
xbank2 inp inn xap xan outp outn refp refn vcm vcmx vdd 0 off off on on off off mdac1_bank
xpair0 mp mn outp outn sum sum vm vdd 0 on off off miller_pair
xpair1 mp mn outp outn sum sum vm vdd 0 off on on miller_pair
xpair2 mp mn outp outn sum sum vm vdd 0 off on off miller_pair
xpair3 mp mn outp outn sum sum vm vdd 0 off on off miller_pair

* TIAN PROBES
* differential loop at X: B is the OTA side, A the evaluating bank's side
VTP xp xap dc 0 ac 0
VTN xn xan dc 0 ac 0
ITP 0 xp dc 0 ac 0
ITN 0 xn dc 0 ac 0
* output CM loop between the CMFB sense node CTLS (A) and the loads' gates CTL (B)
VCMP ctl ctls dc 0 ac 0
ICMP 0 ctl dc 0 ac 0
* first-stage CM loop between the sink diode VCF (A) and the fold sinks' gates VCFG (B)
VCFP vcfg vcf dc 0 ac 0
ICFP 0 vcfg dc 0 ac 0

* MDAC2 BANKS
* load (PT, PO), pre-charge (PT, PS), hold, stage-2 (PT, P2)
xload outp outn sum sum s2 s2 vcm vdd 0 on off off on off on on off off on mdac2_bank
xprech outp outn sum sum s2 s2 vcm vdd 0 on off on off off on off on off on mdac2_bank
xhold outp outn sum sum s2 s2 vcm vdd 0 off on off on off on off on off on mdac2_bank
xstage2 outp outn sum sum s2 s2 vcm vdd 0 on off off on off on off on on off mdac2_bank

* WIRE LOADS
* the drawn core's buses as its extraction gives them (build/extracted/mdac1_core.spice of the
* layout with the cross-coupled X dummies, every coupling summed: OUT 537 / 527 fF with 46 fF
* between OUTP and OUTN, X 145 / 154 fF with 4 fF between XP and XN, MP/MN 70 / 69 fF, V1 122 /
* 134 fF with 6 fF between), plus the top's 30 fF a side from the core's OUT pins to the MDAC2
* banks
cwxp xp 0 145f
cwxn xn 0 145f
cwxx xp xn 4f
cwop outp 0 520f
cwon outn 0 520f
cwoo outp outn 46f
cwmp mp 0 70f
cwmn mn 0 70f
cwvp xota.v1p 0 125f
cwvn xota.v1n 0 125f
cwvv xota.v1p xota.v1n 6f

* WIRE LOADS INSIDE THE CORE
* as cells/bhapre.spice estimates them until the core is extracted: MIM bottom plates and plate
* wiring of the banks, the Miller pairs' plates, the CMFB nodes
cw0bsp xbank0.bsp 0 25f
cw0bfp xbank0.bfp 0 25f
cw0bsn xbank0.bsn 0 25f
cw0bfn xbank0.bfn 0 25f
cw0txp xbank0.txp 0 10f
cw0txn xbank0.txn 0 10f
cw1bsp xbank1.bsp 0 25f
cw1bfp xbank1.bfp 0 25f
cw1bsn xbank1.bsn 0 25f
cw1bfn xbank1.bfn 0 25f
cw1txp xbank1.txp 0 10f
cw1txn xbank1.txn 0 10f
cw2bsp xbank2.bsp 0 25f
cw2bfp xbank2.bfp 0 25f
cw2bsn xbank2.bsn 0 25f
cw2bfn xbank2.bfn 0 25f
cw2txp xbank2.txp 0 10f
cw2txn xbank2.txn 0 10f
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
cwctls ctls 0 2f
cwcbp xota.bp 0 4f
cwcbn xota.bn 0 4f

* DC PATHS
* X floats on capacitors: 1 GOhm across Cf and 0.833 GOhm from X to 0.1667 V form a divider
* with the same ratio as Cf against the rest of X (about 0.6 pF), so the feedback factor stays
* flat in frequency and X sits at 0.5 V when OUT is at 0.9 V
Vx0 vx0 0 0.1667
RDFP xap outp 1g noisy=0
RDFN xan outn 1g noisy=0
RDXP xap vx0 0.833g noisy=0
RDXN xan vx0 0.833g noisy=0
* CTLS, the CMFB sense node, to where the SC CMFB settles: VBPLF + output CM - VCM. The level is
* low-pass filtered (1 GOhm, 1 F) so that it holds still in ac: through VBPLF it would otherwise
* close a second path from V1 to CTL and put a right-half-plane pole into the first-stage CM loop.
BCTL bctl 0 V = v(xota.vbplf) + (v(outp) + v(outn))/2 - v(vcm)
RCTLF bctl ectl 1g noisy=0
CCTLF ectl 0 1
RCTL ectl ctls 1g noisy=0
* plates that float in this slot, to the levels they hold (their junctions load X, OUT and MP)
RH1 xbank1.txp vcmx 1g noisy=0
RH2 xbank1.txn vcmx 1g noisy=0
RH3 xbank1.bsp vcm 1g noisy=0
RH4 xbank1.bsn vcm 1g noisy=0
RH5 xbank1.bfp vcm 1g noisy=0
RH6 xbank1.bfn vcm 1g noisy=0
RH7 xhold.bp vcm 1g noisy=0
RH8 xhold.bn vcm 1g noisy=0
RH9 xhold.topp vcm 1g noisy=0
RH10 xhold.topn vcm 1g noisy=0
RH11 xpair2.cop vcm 1g noisy=0
RH12 xpair2.con vcm 1g noisy=0
RH13 xpair2.cmp vm 1g noisy=0
RH14 xpair2.cmn vm 1g noisy=0
RH15 xpair3.cop vcm 1g noisy=0
RH16 xpair3.con vcm 1g noisy=0
RH17 xpair3.cmp vm 1g noisy=0
RH18 xpair3.cmn vm 1g noisy=0

.control
set num_threads=1
op
let vd = v(vdd)
let ocm = (v(outp) + v(outn))/2
let odm = v(outp) - v(outn)
let xcm = (v(xp) + v(xn))/2
let ibias = -i(vdd)
echo "loop op: out cm $&ocm V, out dm $&odm V, x cm $&xcm V"
let op_ok = 1
if abs(ocm - 0.9) > 0.05
  echo "loop: bad operating point: output CM $&ocm V is more than 50 mV from 0.9 V"
  let op_ok = 0
end
if abs(xcm - 0.5) > 0.1
  echo "loop: bad operating point: X CM $&xcm V is more than 100 mV from 0.5 V"
  let op_ok = 0
end
if abs(odm) > 0.1
  echo "loop: bad operating point: differential output $&odm V over 0.1 V"
  let op_ok = 0
end

* SATURATION MARGINS
* Vds less a Vdsat estimate (the tt value plus about 20 mV), from node voltages; the worse half
* counts, min(a, b) = (a + b - |a - b|)/2
let marg = vector(8)
let marg[0] = vd - v(xota.tail) - 0.2
let a1 = v(xota.tail) - v(xota.fp)
let a2 = v(xota.tail) - v(xota.fn)
let marg[1] = (a1 + a2 - abs(a1 - a2))/2 - 0.23
let marg[2] = (v(xota.fp) + v(xota.fn) - abs(v(xota.fp) - v(xota.fn)))/2 - 0.24
let a1 = v(xota.v1p) - v(xota.fp)
let a2 = v(xota.v1n) - v(xota.fn)
let marg[3] = (a1 + a2 - abs(a1 - a2))/2 - 0.18
let a1 = v(xota.tp) - v(xota.v1p)
let a2 = v(xota.tn) - v(xota.v1n)
let marg[4] = (a1 + a2 - abs(a1 - a2))/2 - 0.2
let a1 = vd - v(xota.tp)
let a2 = vd - v(xota.tn)
let marg[5] = (a1 + a2 - abs(a1 - a2))/2 - 0.2
let marg[6] = (v(outp) + v(outn) - abs(odm))/2 - 0.19
let a1 = vd - v(outp)
let a2 = vd - v(outn)
let marg[7] = (a1 + a2 - abs(a1 - a2))/2 - 0.32
let mtail = marg[0]
let minput = marg[1]
let msink = marg[2]
let mncas = marg[3]
let mpcas = marg[4]
let mtop = marg[5]
let mm2 = marg[6]
let mm3 = marg[7]
echo "loop op margins (V): tail $&mtail input $&minput sink $&msink ncas $&mncas pcas $&mpcas top $&mtop m2 $&mm2 m3 $&mm3"
if vecmin(marg) < 0
  echo "loop: bad operating point: a key device is out of saturation"
  let op_ok = 0
end
let vcn = v(xota.vcn)
echo "loop op: VCN $&vcn V"
echo "op_ok = $&op_ok"
if op_ok < 1
  echo "loop: operating point check failed, no loop gain printed"
  quit 0
end

* INJECTIONS
* differential loop at the OTA's X pins: voltage, then current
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
* output common-mode loop at the CTL probe of ota_main
alter @itp[acmag] = 0
alter @itn[acmag] = 0
alter @vcmp[acmag] = 1
ac dec 40 10 10g
alter @vcmp[acmag] = 0
alter @icmp[acmag] = 1
ac dec 40 10 10g
* first-stage common-mode loop at the VCF probe of ota_main
alter @icmp[acmag] = 0
alter @vcfp[acmag] = 1
ac dec 40 10 10g
alter @vcfp[acmag] = 0
alter @icfp[acmag] = 1
ac dec 40 10 10g

* LOOP GAINS
* Tian: Tv = -vA/vB, Ti = iA/(It - iA) with iA through the series source towards A,
* T = (Tv Ti - 1)/(Tv + Ti + 2)
let tv = -(ac1.v(xap) - ac1.v(xan))/(ac1.v(xp) - ac1.v(xn))
let ia = ac2.i(vtp) - ac2.i(vtn)
let ti = ia/(1 - ia)
let tdm = (tv*ti - 1)/(tv + ti + 2)
let tvc = -ac3.v(ctls)/ac3.v(ctl)
let iac = ac4.i(vcmp)
let tic = iac/(1 - iac)
let tcm = (tvc*tic - 1)/(tvc + tic + 2)
let tvf = -ac5.v(vcf)/ac5.v(vcfg)
let iaf = ac6.i(vcfp)
let tif = iaf/(1 - iaf)
let tfm = (tvf*tif - 1)/(tvf + tif + 2)
setplot ac6
let magd = mag(tdm)
let phd = 180/pi*cph(tdm)
let magc = mag(tcm)
let phc = 180/pi*cph(tcm)
let magf = mag(tfm)
let phf = 180/pi*cph(tfm)
let npt = length(magd)

* Unity-gain crossings by scan (first fall through 1, phase interpolated); a loop whose gain
* never falls through 1 leaves its figures unprinted, so that its rows fail.
let found = vector(3)*0
let ugf = vector(3)*0
let phu = vector(3)*0
let idx = vector(3)*0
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
  if found[2] = 0
    if magf[j] >= 1
      if magf[k] < 1
        let w = (db(magf[j]))/(db(magf[j]) - db(magf[k]))
        let ugf[2] = real(frequency[j]) + w*(real(frequency[k]) - real(frequency[j]))
        let phu[2] = phf[j] + w*(phf[k] - phf[j])
        let found[2] = 1
        let idx[2] = k
      end
    end
  end
  let k = k + 1
end

* Each phase is taken relative to the whole turn that puts it nearest -90 deg a factor of 30
* below its crossing (59 points at 40 a decade), where each loop is dominated by one pole; the
* lowest frequencies carry the GOhm DC paths and the floating plates of the idle banks.
let turn = vector(3)*0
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
let kr = idx[2] - 59
if kr < 0
  let kr = 0
end
let turn[2] = 360*floor((phf[kr] + 90)/360 + 0.5)

let gain_db = db(magd[0])
let cm_gain_db = db(magc[0])
let v1cm_gain_db = db(magf[0])
echo "gain_db = $&gain_db"
echo "cm_gain_db = $&cm_gain_db"
echo "v1cm_gain_db = $&v1cm_gain_db"
if found[0] > 0
  let pm_deg = 180 + phu[0] - turn[0]
  let ugf_mhz = ugf[0]/1e6
  echo "pm_deg = $&pm_deg"
  echo "ugf_mhz = $&ugf_mhz"
else
  echo "loop: the differential loop gain never falls through 1"
end
if found[1] > 0
  let cm_pm_deg = 180 + phu[1] - turn[1]
  let cm_ugf_mhz = ugf[1]/1e6
  echo "cm_pm_deg = $&cm_pm_deg"
  echo "cm_ugf_mhz = $&cm_ugf_mhz"
else
  echo "loop: the output common-mode loop gain never falls through 1"
end
if found[2] > 0
  let v1cm_pm_deg = 180 + phu[2] - turn[2]
  let v1cm_ugf_mhz = ugf[2]/1e6
  echo "v1cm_pm_deg = $&v1cm_pm_deg"
  echo "v1cm_ugf_mhz = $&v1cm_ugf_mhz"
else
  echo "loop: the first-stage common-mode loop gain never falls through 1"
end
quit 0
.endc
.end
