noise: ota_main output noise in its evaluation configuration and load

* SUPPLIES AND REFERENCES
Vdd vdd 0 {vdd}
Vcm vcm 0 0.9
Vrefp refp 0 1.2 ac 1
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
* held here as the bench's own children, as in the loop bench, so that the bench reads no node
* inside the drawn core. Evaluation: ORST low, RSTN high, CK low, CKB high. Bank 2 evaluates with
* D = +1 (Cs to REFP on the P side), bank 0 samples, bank 1 holds. Miller pair 0 is connected (PO),
* pair 1 pre-charges with its MDAC2 bank (PS), 2 and 3 float.
xota vdd 0 xp xn outp outn mp mn vm vcm ibm off on off on ctl ctl vcf vcf ota_main
xbank0 inp inn xp xn outp outn refp refn vcm vcmx vdd 0 on on off off off off mdac1_bank
xbank1 inp inn xp xn outp outn refp refn vcm vcmx vdd 0 off off off off off off mdac1_bank
xbank2 inp inn xp xn outp outn refp refn vcm vcmx vdd 0 off off on on off off mdac1_bank
xpair0 mp mn outp outn sum sum vm vdd 0 on off off miller_pair
xpair1 mp mn outp outn sum sum vm vdd 0 off on on miller_pair
xpair2 mp mn outp outn sum sum vm vdd 0 off on off miller_pair
xpair3 mp mn outp outn sum sum vm vdd 0 off on off miller_pair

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
cwctls ctl 0 2f
cwcbp xota.bp 0 4f
cwcbn xota.bn 0 4f

* DC PATHS
* X floats on capacitors: 1 GOhm across Cf and 0.833 GOhm from X to 0.1667 V form a divider
* with the same ratio as Cf against the rest of X (about 0.6 pF), so the feedback factor stays
* flat in frequency and X sits at 0.5 V when OUT is at 0.9 V
Vx0 vx0 0 0.1667
RDFP xp outp 1g noisy=0
RDFN xn outn 1g noisy=0
RDXP xp vx0 0.833g noisy=0
RDXN xn vx0 0.833g noisy=0
* CTLS, the CMFB sense node, to where the SC CMFB settles: VBPLF + output CM - VCM, held still
* in ac by a 1 GOhm, 1 F low-pass
BCTL bctl 0 V = v(xota.vbplf) + (v(outp) + v(outn))/2 - v(vcm)
RCTLF bctl ectl 1g noisy=0
CCTLF ectl 0 1
RCTL ectl ctl 1g noisy=0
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

* NATIVE SWITCH NOISE
* The kit's on-state nfet_03v3_nvt reads negative thermal noise in .noise (nan in the totals at
* most corners), so the sum below leaves every native device out, and each on-state native
* switch in the signal path gets 4kT gds of its own: a resistor set to 1/gds after the operating
* point, shorted by a 0 V source whose current a CCCS copies across the switch. The other on-state
* natives (sampling bank, pre-charging pair and bank, stage-2 bank, the CMFB refresh switches on
* VCM and VBPLF) have no path to OUT in this slot.
RJEFP jefp 0 1k
VJEFP jefp 0 0
FJEFP xbank2.bfp outp VJEFP 1
RJEFN jefn 0 1k
VJEFN jefn 0 0
FJEFN xbank2.bfn outn VJEFN 1
RJEPP jepp 0 1k
VJEPP jepp 0 0
FJEPP xbank2.bsp refp VJEPP 1
RJEPN jepn 0 1k
VJEPN jepn 0 0
FJEPN xbank2.bsn refn VJEPN 1
RJOPN jopn 0 1k
VJOPN jopn 0 0
FJOPN xload.bp outp VJOPN 1
RJONN jonn 0 1k
VJONN jonn 0 0
FJONN xload.bn outn VJONN 1
RJTP jtp 0 1k
VJTP jtp 0 0
FJTP xload.topp vcm VJTP 1
RJTN jtn 0 1k
VJTN jtn 0 0
FJTN xload.topn vcm VJTN 1
RJMAP jmap 0 1k
VJMAP jmap 0 0
FJMAP xpair0.cmp mp VJMAP 1
RJMAN jman 0 1k
VJMAN jman 0 0
FJMAN xpair0.cmn mn VJMAN 1
RJOAPN joapn 0 1k
VJOAPN joapn 0 0
FJOAPN xpair0.cop outp VJOAPN 1
RJOANN joann 0 1k
VJOANN joann 0 0
FJOANN xpair0.con outn VJOANN 1

* TEMPERATURE
Btemp tkelvin 0 V = temper + 273.15

.control
set num_threads=1
op
let ocm = (v(outp) + v(outn))/2
let odm = v(outp) - v(outn)
let xcm = (v(xp) + v(xn))/2
let tkelvin = v(tkelvin)
echo "noise op: out cm $&ocm V, out dm $&odm V, x cm $&xcm V, $&tkelvin K"
let op_ok = 1
if abs(ocm - 0.9) > 0.05
  echo "noise: bad operating point: output CM $&ocm V is more than 50 mV from 0.9 V"
  let op_ok = 0
end
if abs(xcm - 0.5) > 0.1
  echo "noise: bad operating point: X CM $&xcm V is more than 100 mV from 0.5 V"
  let op_ok = 0
end
if abs(odm) > 0.1
  echo "noise: bad operating point: differential output $&odm V over 0.1 V"
  let op_ok = 0
end
echo "op_ok = $&op_ok"
if op_ok < 1
  echo "noise: operating point check failed, no noise printed"
  quit 0
end

* NATIVE SWITCHES AT 4KT GDS
let gds = @m.xbank2.xmefp.msky130_fd_pr__nfet_03v3_nvt[gds]
alter RJEFP = 1/gds
let gds = @m.xbank2.xmefn.msky130_fd_pr__nfet_03v3_nvt[gds]
alter RJEFN = 1/gds
let gds = @m.xbank2.xmepp.msky130_fd_pr__nfet_03v3_nvt[gds]
alter RJEPP = 1/gds
let gds = @m.xbank2.xmepn.msky130_fd_pr__nfet_03v3_nvt[gds]
alter RJEPN = 1/gds
let gds = @m.xload.xopn.msky130_fd_pr__nfet_03v3_nvt[gds]
alter RJOPN = 1/gds
let gds = @m.xload.xonn.msky130_fd_pr__nfet_03v3_nvt[gds]
alter RJONN = 1/gds
let gds = @m.xload.xtp.msky130_fd_pr__nfet_03v3_nvt[gds]
alter RJTP = 1/gds
let gds = @m.xload.xtn.msky130_fd_pr__nfet_03v3_nvt[gds]
alter RJTN = 1/gds
let gds = @m.xpair0.xmap.msky130_fd_pr__nfet_03v3_nvt[gds]
alter RJMAP = 1/gds
let gds = @m.xpair0.xman.msky130_fd_pr__nfet_03v3_nvt[gds]
alter RJMAN = 1/gds
let gds = @m.xpair0.xoapn.msky130_fd_pr__nfet_03v3_nvt[gds]
alter RJOAPN = 1/gds
let gds = @m.xpair0.xoann.msky130_fd_pr__nfet_03v3_nvt[gds]
alter RJOANN = 1/gds

echo "noise: the 12 on-state native switches in the signal path count as 4kT gds at their operating point, not by the kit's noise model"

* 1 kHz to 10 GHz; the DC paths are noiseless
noise v(outp,outn) vrefp dec 20 1k 10g 1
setplot noise2
let tkelvin = op1.tkelvin

* CONTRIBUTIONS
* each entry is the rms output noise of one device over the band (V); groups add in power
let n_pair = 0
let n_pair = n_pair + onoise_total.m.xota.xm1p.msky130_fd_pr__pfet_01v8_lvt^2
let n_pair = n_pair + onoise_total.m.xota.xm1n.msky130_fd_pr__pfet_01v8_lvt^2
let n_sinks = 0
let n_sinks = n_sinks + onoise_total.m.xota.xmkp.msky130_fd_pr__nfet_01v8^2
let n_sinks = n_sinks + onoise_total.m.xota.xmkn.msky130_fd_pr__nfet_01v8^2
let n_tops = 0
let n_tops = n_tops + onoise_total.m.xota.xm5p.msky130_fd_pr__pfet_01v8^2
let n_tops = n_tops + onoise_total.m.xota.xm5n.msky130_fd_pr__pfet_01v8^2
let n_cascodes = 0
let n_cascodes = n_cascodes + onoise_total.m.xota.xmcp.msky130_fd_pr__nfet_01v8^2
let n_cascodes = n_cascodes + onoise_total.m.xota.xmcn.msky130_fd_pr__nfet_01v8^2
let n_cascodes = n_cascodes + onoise_total.m.xota.xmpcp.msky130_fd_pr__pfet_01v8_lvt^2
let n_cascodes = n_cascodes + onoise_total.m.xota.xmpcn.msky130_fd_pr__pfet_01v8_lvt^2
let n_second = 0
let n_second = n_second + onoise_total.m.xota.xm2p.msky130_fd_pr__nfet_01v8^2
let n_second = n_second + onoise_total.m.xota.xm2n.msky130_fd_pr__nfet_01v8^2
let n_second = n_second + onoise_total.m.xota.xm3p.msky130_fd_pr__pfet_01v8^2
let n_second = n_second + onoise_total.m.xota.xm3n.msky130_fd_pr__pfet_01v8^2
let n_loops = 0
let n_loops = n_loops + onoise_total.m.xota.xm0.msky130_fd_pr__pfet_01v8^2
let n_loops = n_loops + onoise_total.m.xota.xmssp.msky130_fd_pr__nfet_01v8^2
let n_loops = n_loops + onoise_total.m.xota.xmssn.msky130_fd_pr__nfet_01v8^2
let n_loops = n_loops + onoise_total.m.xota.xmdn.msky130_fd_pr__nfet_01v8^2
let n_loops = n_loops + onoise_total.m.xota.xmb2.msky130_fd_pr__nfet_01v8^2
let n_loops = n_loops + onoise_total.m.xota.xmb7.msky130_fd_pr__nfet_01v8^2
let n_loops = n_loops + onoise_total.m.xota.xmb9.msky130_fd_pr__nfet_01v8^2
let n_loops = n_loops + onoise_total.m.xota.xmvd.msky130_fd_pr__nfet_01v8^2
let n_loops = n_loops + onoise_total.m.xota.xcvm.msky130_fd_pr__nfet_01v8^2
let n_loops = n_loops + onoise_total.m.xota.xccn.msky130_fd_pr__nfet_01v8^2
let n_loops = n_loops + onoise_total.m.xota.xex.msky130_fd_pr__nfet_01v8^2
let n_loops = n_loops + onoise_total.m.xota.xir1n.msky130_fd_pr__nfet_01v8^2
let n_loops = n_loops + onoise_total.m.xota.xnon1.msky130_fd_pr__nfet_01v8^2
let n_loops = n_loops + onoise_total.m.xota.xnon2.msky130_fd_pr__nfet_01v8^2
let n_loops = n_loops + onoise_total.m.xota.xien.msky130_fd_pr__nfet_01v8^2
let n_loops = n_loops + onoise_total.m.xota.xmds.msky130_fd_pr__pfet_01v8^2
let n_loops = n_loops + onoise_total.m.xota.xmcf.msky130_fd_pr__pfet_01v8^2
let n_loops = n_loops + onoise_total.m.xota.xcf.msky130_fd_pr__pfet_01v8^2
let n_loops = n_loops + onoise_total.m.xota.xmb0.msky130_fd_pr__pfet_01v8^2
let n_loops = n_loops + onoise_total.m.xota.xmb1.msky130_fd_pr__pfet_01v8^2
let n_loops = n_loops + onoise_total.m.xota.xmb10.msky130_fd_pr__pfet_01v8^2
let n_loops = n_loops + onoise_total.m.xota.xmvm.msky130_fd_pr__pfet_01v8^2
let n_loops = n_loops + onoise_total.m.xota.xir1p.msky130_fd_pr__pfet_01v8^2
let n_loops = n_loops + onoise_total.m.xota.xnop1.msky130_fd_pr__pfet_01v8^2
let n_loops = n_loops + onoise_total.m.xota.xnop2.msky130_fd_pr__pfet_01v8^2
let n_loops = n_loops + onoise_total.m.xota.xiep.msky130_fd_pr__pfet_01v8^2
let n_loops = n_loops + onoise_total.m.xota.xmb8.msky130_fd_pr__pfet_01v8_lvt^2
let n_loops = n_loops + onoise_total.m.xota.xeop.msky130_fd_pr__pfet_01v8_lvt^2
let n_loops = n_loops + onoise_total.m.xota.xropp.msky130_fd_pr__pfet_01v8_lvt^2
let n_loops = n_loops + onoise_total.m.xota.xronp.msky130_fd_pr__pfet_01v8_lvt^2
let n_loops = n_loops + onoise_total.m.xota.xeon.msky130_fd_pr__nfet_01v8_lvt^2
let n_loops = n_loops + onoise_total.m.xota.xrct.msky130_fd_pr__nfet_01v8_lvt^2
let n_loops = n_loops + onoise_total.m.xota.xropn.msky130_fd_pr__nfet_01v8_lvt^2
let n_loops = n_loops + onoise_total.m.xota.xronn.msky130_fd_pr__nfet_01v8_lvt^2
let n_bias = 0
let n_bias = n_bias + onoise_total.m.xbias.xn1.msky130_fd_pr__nfet_01v8^2
let n_bias = n_bias + onoise_total.m.xbias.xn2a.msky130_fd_pr__nfet_01v8^2
let n_bias = n_bias + onoise_total.m.xbias.xn2b.msky130_fd_pr__nfet_01v8^2
let n_bias = n_bias + onoise_total.m.xbias.xn2c.msky130_fd_pr__nfet_01v8^2
let n_bias = n_bias + onoise_total.m.xbias.xn2d.msky130_fd_pr__nfet_01v8^2
let n_bias = n_bias + onoise_total.m.xbias.xnm1.msky130_fd_pr__nfet_01v8^2
let n_bias = n_bias + onoise_total.m.xbias.xnm2.msky130_fd_pr__nfet_01v8^2
let n_bias = n_bias + onoise_total.m.xbias.xnm3.msky130_fd_pr__nfet_01v8^2
let n_bias = n_bias + onoise_total.m.xbias.xnm4.msky130_fd_pr__nfet_01v8^2
let n_bias = n_bias + onoise_total.m.xbias.xs2.msky130_fd_pr__nfet_01v8^2
let n_bias = n_bias + onoise_total.m.xbias.xs3.msky130_fd_pr__nfet_01v8^2
let n_bias = n_bias + onoise_total.m.xbias.xp1.msky130_fd_pr__pfet_01v8^2
let n_bias = n_bias + onoise_total.m.xbias.xp2.msky130_fd_pr__pfet_01v8^2
let n_bias = n_bias + onoise_total.m.xbias.xs1.msky130_fd_pr__pfet_01v8^2
let n_poly = 0
let n_poly = n_poly + onoise_total_r.xota.xrzp.rbody^2
let n_poly = n_poly + onoise_total_r.xota.xrzp.rhead^2
let n_poly = n_poly + onoise_total_r.xota.xrzn.rbody^2
let n_poly = n_poly + onoise_total_r.xota.xrzn.rhead^2
let n_poly = n_poly + onoise_total_r.xota.xrf.rbody^2
let n_poly = n_poly + onoise_total_r.xota.xrf.rhead^2
let n_poly = n_poly + onoise_total_r.xota.xrcn1.rbody^2
let n_poly = n_poly + onoise_total_r.xota.xrcn1.rhead^2
let n_poly = n_poly + onoise_total_r.xota.xrcn2.rbody^2
let n_poly = n_poly + onoise_total_r.xota.xrcn2.rhead^2
let n_poly = n_poly + onoise_total_r.xbias.xrb.rbody^2
let n_poly = n_poly + onoise_total_r.xbias.xrb.rhead^2
let n_switches = 0
let n_switches = n_switches + onoise_total.m.xbank2.xmexp.msky130_fd_pr__nfet_01v8^2
let n_switches = n_switches + onoise_total.m.xbank2.xmexn.msky130_fd_pr__nfet_01v8^2
let n_switches = n_switches + onoise_total.m.xload.xopp.msky130_fd_pr__pfet_01v8_lvt^2
let n_switches = n_switches + onoise_total.m.xload.xonp.msky130_fd_pr__pfet_01v8_lvt^2
let n_switches = n_switches + onoise_total.m.xpair0.xoapp.msky130_fd_pr__pfet_01v8_lvt^2
let n_switches = n_switches + onoise_total.m.xpair0.xoanp.msky130_fd_pr__pfet_01v8_lvt^2
let n_switches = n_switches + onoise_total_rjefp^2
let n_switches = n_switches + onoise_total_rjefn^2
let n_switches = n_switches + onoise_total_rjepp^2
let n_switches = n_switches + onoise_total_rjepn^2
let n_switches = n_switches + onoise_total_rjopn^2
let n_switches = n_switches + onoise_total_rjonn^2
let n_switches = n_switches + onoise_total_rjtp^2
let n_switches = n_switches + onoise_total_rjtn^2
let n_switches = n_switches + onoise_total_rjmap^2
let n_switches = n_switches + onoise_total_rjman^2
let n_switches = n_switches + onoise_total_rjoapn^2
let n_switches = n_switches + onoise_total_rjoann^2
let n_sink_flicker = onoise_total.m.xota.xmkp.msky130_fd_pr__nfet_01v8.1overf^2 + onoise_total.m.xota.xmkn.msky130_fd_pr__nfet_01v8.1overf^2
let n_all = n_pair + n_sinks + n_tops + n_cascodes + n_second + n_loops + n_bias + n_poly + n_switches

* FIGURES
* Input-referred is the output over the stage gain of 2. The SNDR that noise alone allows adds
* the sampling kT/C (2kT/C, C = Cs + Cf = 1 pF a side) and the quantization of 10 bits
* (1.2 V / 1024 / sqrt(12)) to it, against a -0.5 dBFS sine of 1.2 V full scale.
let out_uv = sqrt(n_all)*1e6
let in_uv = out_uv/2
let raw_out_uv = onoise_total*1e6
let ktc_uv = sqrt(2*1.380649e-23*tkelvin/1e-12)*1e6
let q_uv = 1.2/1024/sqrt(12)*1e6
let sig_uv = 0.6*10^(-0.5/20)/sqrt(2)*1e6
let sndr_allowed_db = 20*log10(sig_uv/sqrt(in_uv^2 + ktc_uv^2 + q_uv^2))
let share_pair_pct = 100*n_pair/n_all
let share_sinks_pct = 100*n_sinks/n_all
let share_tops_pct = 100*n_tops/n_all
let share_cascodes_pct = 100*n_cascodes/n_all
let share_second_pct = 100*n_second/n_all
let share_loops_pct = 100*n_loops/n_all
let share_bias_pct = 100*n_bias/n_all
let share_poly_pct = 100*n_poly/n_all
let share_switches_pct = 100*n_switches/n_all
let share_sink_flicker_pct = 100*n_sink_flicker/n_all
let poly_uv = sqrt(n_poly)*1e6
echo "out_uv = $&out_uv"
echo "in_uv = $&in_uv"
echo "sndr_allowed_db = $&sndr_allowed_db"
echo "ktc_uv = $&ktc_uv"
echo "raw_out_uv = $&raw_out_uv"
echo "poly_uv = $&poly_uv"
echo "share_pair_pct = $&share_pair_pct"
echo "share_sinks_pct = $&share_sinks_pct"
echo "share_tops_pct = $&share_tops_pct"
echo "share_cascodes_pct = $&share_cascodes_pct"
echo "share_second_pct = $&share_second_pct"
echo "share_loops_pct = $&share_loops_pct"
echo "share_bias_pct = $&share_bias_pct"
echo "share_poly_pct = $&share_poly_pct"
echo "share_switches_pct = $&share_switches_pct"
echo "share_sink_flicker_pct = $&share_sink_flicker_pct"
quit 0
.endc
.end
