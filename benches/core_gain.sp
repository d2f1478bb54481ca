core_gain: MDAC1 core closed-loop gain from the last two of three evaluations of one bank

* SUPPLIES AND REFERENCES
Vdd vdd 0 {vdd}
Vcm vcm 0 0.9
Vrefp refp 0 1.2
Vrefn refn 0 0.6
Von on 0 {vdd}
Voff off 0 0
Vsum sum 0 0.9
Vs2 s2 0 0.9

* INPUT
* +-50 mV a side, toggled 20 ns into every evaluation so that each measured evaluation sees an
* input step of 0.2 V: samples of +0.1, -0.1 and +0.1 V differential (D = 0), 50 ohm a side
Vinp vip 0 pwl(0 0.95 70n 0.95 72n 0.85 170n 0.85 172n 0.95 270n 0.95 272n 0.85)
Vinn vin 0 pwl(0 0.85 70n 0.85 72n 0.95 170n 0.95 172n 0.85 270n 0.85 272n 0.95)
Rinp vip inp 50
Rinn vin inn 50

* BIAS
xbias vdd 0 on ibm ibs vcmx vcms bias
* ota_sum's IBS diode
xibs ibs ibs vdd vdd sky130_fd_pr__pfet_01v8 w=26 l=0.5 nf=2 ad=4.15 as=4.15 pd=29.6 ps=29.6

* GATES
* Slots of 50 ns: bank 0 samples and evaluates three times. The first evaluation brings the
* OTA inputs from where they floated after power-up to the level they keep while the banks
* rotate; it is not measured. SX opens 0.3 ns before SV (bottom-plate sampling), ORST equalizes
* the OTA while the bank samples, and the refresh phase CK of the CMFB falls in each gap. Edges
* 0.2 ns. ORST falls 1 ns before EV rises: with both edges together the X short (EQ, two gates
* after ORST) was still on when X met the bank, and its charge sharing between XP and XN cost
* 0.4 % of gain.
Vrstn rstn 0 pwl(0 0 10n 0 10.2n {vdd})
Vorst orst 0 pwl(0 {vdd} 51.3n {vdd} 51.5n 0 100.2n 0 100.4n {vdd} 151.3n {vdd} 151.5n 0
+ 200.2n 0 200.4n {vdd} 251.3n {vdd} 251.5n 0)
Vck ck 0 pwl(0 0 50.1n 0 50.3n {vdd} 52.1n {vdd} 52.3n 0 150.1n 0 150.3n {vdd} 152.1n {vdd} 152.3n 0
+ 250.1n 0 250.3n {vdd} 252.1n {vdd} 252.3n 0)
Vckb ckb 0 pwl(0 {vdd} 49.8n {vdd} 50n 0 52.4n 0 52.6n {vdd} 149.8n {vdd} 150n 0 152.4n 0 152.6n {vdd}
+ 249.8n {vdd} 250n 0 252.4n 0 252.6n {vdd})
Vsx sx 0 pwl(0 {vdd} 50n {vdd} 50.2n 0 100.6n 0 100.8n {vdd} 150n {vdd} 150.2n 0
+ 200.6n 0 200.8n {vdd} 250n {vdd} 250.2n 0)
Vsv sv 0 pwl(0 {vdd} 50.3n {vdd} 50.5n 0 100.6n 0 100.8n {vdd} 150.3n {vdd} 150.5n 0
+ 200.6n 0 200.8n {vdd} 250.3n {vdd} 250.5n 0)
Vev ev 0 pwl(0 0 52.5n 0 52.7n {vdd} 100n {vdd} 100.2n 0 152.5n 0 152.7n {vdd}
+ 200n {vdd} 200.2n 0 252.5n 0 252.7n {vdd})

* MDAC1 CORE
* Bank 0 as above with D = 0 (EZ with EV), banks 1 and 2 off, Miller pair 0 connected, pairs 1
* to 3 off.
xcore vdd 0 inp inn xp xn outp outn mp mn sum sum refp refn vcm vcmx ibm orst rstn ck ckb
+ sx sv ev off off ev
+ off off off off off off
+ off off off off off off
+ on off off  off on off  off on off  off on off
+ mdac1_core

* MDAC2 BANKS
* load (PT, PO), pre-charge (PT, PS), hold, stage-2 (PT, P2)
xload outp outn sum sum s2 s2 vcm vdd 0 on off off on off on on off off on mdac2_bank
xprech outp outn sum sum s2 s2 vcm vdd 0 on off on off off on off on off on mdac2_bank
xhold outp outn sum sum s2 s2 vcm vdd 0 off on off on off on off on off on mdac2_bank
xstage2 outp outn sum sum s2 s2 vcm vdd 0 on off off on off on off on on off mdac2_bank

.control
set num_threads=1
save v(inp) v(inn) v(outp) v(outn)
tran 20p 300n
let vid = v(inp) - v(inn)
let vod = v(outp) - v(outn)
meas tran vin1 find vid at=149.9n
meas tran vin2 find vid at=249.9n
meas tran vres1 find vod at=199.8n
meas tran vres2 find vod at=299.8n
meas tran late1 find vod at=189.8n
meas tran late2 find vod at=289.8n
let gain = (vres1 - vres2) / (vin1 - vin2)
let gain_err_pct = 100 * abs(gain / 2 - 1)
let offset_mv = 1000 * (vres1 + vres2) / 2
let late_move_mv = 1000 * max(abs(vres1 - late1), abs(vres2 - late2))
echo "core: residues $&vres1 V and $&vres2 V for inputs $&vin1 V and $&vin2 V"
print gain gain_err_pct offset_mv late_move_mv
.endc
.end
