offset: ota_main offset at the MDAC1 output, one bank sampling zero input then evaluating
* The MDAC1 core (cells/mdac1_core.spice) fed by the bias cell, its gates from drv cells, loaded
* by two mdac2_bank cells; the input is VCM through 50 ohm a side. Banks 0 and 1 sample in
* slot 0 while RSTN is low (CMFB preset, OTA equalized). Bank 0 evaluates in slot 1 into MDAC2
* bank A with Miller pair 0 (a warm-up slot for the CMFB), bank 1 in slot 2 into bank B with
* pair 1, both with D = 0. Each load and pair is pre-charged from the SOP/SON bus held at VCM, as
* in the reset variant. ota_out_mv = OUTP - OUTN at the end of slot 2, signed. Run with
* --samples for the kit's mismatch models.

Vdd vdd 0 {vdd}
Vcm vcm 0 0.9
Vrefp refp 0 1.2
Vrefn refn 0 0.6
Rinp vcm inp 50
Rinn vcm inn 50
Vrstn rstn 0 pwl(0 0 48n 0 48.1n {vdd})
xbias vdd 0 rstn ibm ibs vcmx vcms bias
* ota_sum's bias pin, drawn to VDD as by the summing OTA's diode
Rbs vdd ibs 20k

* CLOCK GAPS AND CMFB PHASES
Vgape gape 0 pulse(0 {vdd} 0 0.1n 0.1n 2.4n 50n)
Vgapl gapl 0 pulse(0 {vdd} 0.3n 0.1n 0.1n 2.1n 50n)
Vgapm gapm 0 pulse(0 {vdd} 0.6n 0.1n 0.1n 2.1n 50n)
Vorst orst 0 pulse(0 {vdd} 0.8n 0.1n 0.1n 1.1n 50n)
Vck ck 0 pulse(0 {vdd} 0.9n 0.1n 0.1n 1.0n 50n)
Vckb ckb 0 pulse({vdd} 0 0.8n 0.1n 0.1n 1.2n 50n)

* SEQUENCER ENABLES, changing 1 ns into a slot
.param tse=1n
Vens0 ens0 0 pwl(0 {vdd} {50n+tse} {vdd} {50.1n+tse} 0)
Vens12 ens12 0 pwl(0 {vdd} {100n+tse} {vdd} {100.1n+tse} 0)
Venev1 enev1 0 pwl(0 0 {50n+tse} 0 {50.1n+tse} {vdd} {100n+tse} {vdd} {100.1n+tse} 0)
Venev2 enev2 0 pwl(0 0 {100n+tse} 0 {100.1n+tse} {vdd})
Venon enon 0 {vdd}
Venoff enoff 0 0

* MDAC1 CORE
xsx0 vdd 0 ens0 gape sx0 sxb0 drv
xsv0 vdd 0 ens0 gapl sv0 svb0 drv
xev0 vdd 0 enev1 gapm ev0 evb0 drv
xez0 vdd 0 enev1 gapm ez0 ezb0 drv
xsx1 vdd 0 ens0 gape sx1 sxb1 drv
xsv1 vdd 0 ens0 gapl sv1 svb1 drv
xev1 vdd 0 enev2 gapm ev1 evb1 drv
xez1 vdd 0 enev2 gapm ez1 ezb1 drv
xsx2 vdd 0 enon gape sx2 sxb2 drv
xsv2 vdd 0 enon gapl sv2 svb2 drv
xmo0 vdd 0 enev1 gapm mo0 mob0 drv
xms0 vdd 0 ens0 gape ms0 msb0 drv
xmo1 vdd 0 enev2 gapm mo1 mob1 drv
xms1 vdd 0 ens12 gape ms1 msb1 drv
xms2 vdd 0 enon gape ms2 msb2 drv
xcore vdd 0 inp inn xp xn outp outn mp mn vcm vcm refp refn vcm vcmx ibm orst rstn ck ckb
+ sx0 sv0 ev0 0 0 ez0 sx1 sv1 ev1 0 0 ez1 sx2 sv2 0 0 0 0
+ mo0 mob0 ms0 mo1 mob1 ms1 0 vdd ms2 0 vdd ms2 mdac1_core
* the core's buses and plates are in its extraction

* MDAC2 LOADS: A is the load in slot 1, B in slot 2
xpta vdd 0 ens12 gape pta ptba drv
xpsa vdd 0 ens0 gapl psa psba drv
xpoa vdd 0 enev1 gapl poa poba drv
xptb vdd 0 enon gape ptb ptbb drv
xpsb vdd 0 ens12 gapl psb psbb drv
xpob vdd 0 enev2 gapl pob pobb drv
xm2a outp outn vcm vcm vcm vcm vcm vdd 0 pta ptba psa psba 0 vdd poa poba 0 vdd mdac2_bank
xm2b outp outn vcm vcm vcm vcm vcm vdd 0 ptb ptbb psb psbb 0 vdd pob pobb 0 vdd mdac2_bank

.control
set num_threads=1
save v(outp) v(outn) v(xp) v(xn)
* steps up to 0.5 ns: within 0.03 mV of 0.1 ns steps on two mismatch samples at tt
tran 20p 150n 0 0.5n
let vod = v(outp) - v(outn)
let voc = (v(outp) + v(outn))/2
let vxc = (v(xp) + v(xn))/2
let vo = 1000
let ocm = -1
let xcm = -1
meas tran vo find vod at=149.9n
meas tran ocm find voc at=149.9n
meas tran xcm find vxc at=149.9n
* a failed operating point leaves the outputs near a rail; with mismatch the output CM at the end
* of slot 2 spread over 0.820-1.012 V and X CM over 0.447-0.593 V (this bench on the core's
* extraction, 50 samples at each of the four sign-off corners), hence the 150 mV bounds
let op_ok = 1
if vo > 999
  echo "offset: output at the end of evaluation not measured"
  let op_ok = 0
end
if abs(ocm - 0.9) > 0.15
  echo "offset: output CM $&ocm V is more than 150 mV from 0.9 V at the end of evaluation"
  let op_ok = 0
end
if abs(xcm - 0.5) > 0.15
  echo "offset: X CM $&xcm V is more than 150 mV from 0.5 V at the end of evaluation"
  let op_ok = 0
end
echo "op_ok = $&op_ok"
if op_ok > 0
  let ota_out_mv = vo*1000
  echo "ota_out_mv = $&ota_out_mv"
end
.endc
.end
