Bhapre startup bench: VDD ramp, RSTN release, PCEN toggled mid-sequence (design review R5)
* The top (cells/bhapre.spice) as the residue bench uses it, from a cold start: VDD, VCM and the
* references ramp from 0 to their values over the first slot; CLK runs from slot 2 and RSTN rises
* at rslots - 0.5 slots, so the sequencer's slot 0 starts at the CLK rise at rslots * tslot,
* while the bias is still settling (its VCMS node takes ~1.8 us at ss_cold to come within
* 0.1 mV): the figure counts the whole start-up. The input repeats a period of four samples of
* the residue case (tests/cases/residue_sequence.txt: +0.18, -0.6, -0.18, +0.6 V) from slot 0
* on. PCEN falls so that it is registered low from slot 8 and rises so that it is registered
* high again from slot 14: logic/seq.sv keeps ota_sum pre-charging through slot 12, resets the
* load to VCM in slot 13 (sample 12) and wakes ota_sum in slot 14, where it pre-charges sample 13
* at once. The post script (scripts/startup_post.py) prints cm_main_mv, cm_sum_mv and
* first_ok_slot after the RSTN release and the same figures (_pcen) after PCEN's return, from
* startup.dat.
.include $ROOT/cells/bhapre.spice
.model bhapre_seq d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq.vvp"] delay=0.1n
.param tslot=50n
* slots before slot 0: the ramp, then RSTN low
.param rslots=5
* samples from slot 0; the last one's residue is on OUT at the end of slot nslots + 1
.param nslots=18
* PCEN registered low from slot pcoff, high again from slot pcon
.param pcoff=8
.param pcon=14
* largest time step of the transient; 1 ns moved figures beyond a few uV (docs/failures.md 56),
* and `signoff sim ... --at tstep_max=1n` repeats that trial
.param tstep_max=0.2n
* Newton tolerance and ngspice's trtol, as in the residue benches (docs/failures.md 76): against
* reltol 1e-4 and trtol 7 at tt and ss_cold, the same first_ok_slot, the settled residue errors
* within 40 uV and the printed common modes within 2.1 mV, in about half the time. `signoff sim
* signoff/bhapre.toml startup --at tran_reltol=1e-4 --at tran_trtol=7` runs that reference.
.param tran_reltol=1e-3
.param tran_trtol=3
.csparam tslot={tslot}
.csparam rslots={rslots}
.csparam nslots={nslots}
.csparam pcoff={pcoff}
.csparam pcon={pcon}
.csparam tstop={(rslots + nslots + 2) * tslot}
.csparam tstep_max={tstep_max}
.csparam tran_reltol={tran_reltol}
.csparam tran_trtol={tran_trtol}
* the waveforms are kept from the end of the ramp: below ~0.9 V of it the logic is undefined
* (switch gates sit at 20-30 % of VDD), which the gate-order monitor would count
.csparam tstart={tslot}

* supplies and references ramp together over the first slot (every one of them from 0)
vdd vdd 0 pwl(0 0 {tslot} {vdd})
vrefp refp 0 pwl(0 0 {tslot} 1.2)
vrefn refn 0 pwl(0 0 {tslot} 0.6)
vvcm vcm 0 pwl(0 0 {tslot} 0.9)
* logic inputs follow VDD: unit waveforms scaled by v(vdd)
vclku clku 0 pulse(0 1 {(rslots - 3) * tslot} 50p 50p {tslot / 2 - 50p} {tslot})
bclk clk 0 v = v(vdd) * v(clku)
vrst rstn 0 pwl(0 0 {(rslots - 0.5) * tslot} 0 {(rslots - 0.5) * tslot + 0.1n} {vdd})
* PCEN changes at the CLK fall before the slot that registers it
vpcu pcu 0 pwl(0 1 {(rslots + pcoff - 0.5) * tslot} 1 {(rslots + pcoff - 0.5) * tslot + 0.1n} 0
+ {(rslots + pcon - 0.5) * tslot} 0 {(rslots + pcon - 0.5) * tslot + 0.1n} 1)
bpcen pcen 0 v = v(vdd) * v(pcu)
* differential input: four pulse sources in series, one for each sample of the period, each
* on from 5 ns into its slot to 5 ns into the next, with 2 ns edges (0 V before slot 0)
vi0 vi0 0 pulse(0 0.18 {rslots * tslot + 5n} 2n 2n {tslot - 2n} {4 * tslot})
vi1 vi1 vi0 pulse(0 -0.6 {(rslots + 1) * tslot + 5n} 2n 2n {tslot - 2n} {4 * tslot})
vi2 vi2 vi1 pulse(0 -0.18 {(rslots + 2) * tslot + 5n} 2n 2n {tslot - 2n} {4 * tslot})
vi3 vind vi2 pulse(0 0.6 {(rslots + 3) * tslot + 5n} 2n 2n {tslot - 2n} {4 * tslot})
bsp vsp 0 v = v(vcm) + 0.5 * v(vind)
bsn vsn 0 v = v(vcm) - 0.5 * v(vind)
* the 50 ohm source, a side
rsp vsp inp 50
rsn vsn inn 50
* stage-2 slot terminals: the MDAC2 banks are reset to VCM there (stand-in for stage 2)
vs2p s2p vcm 0
vs2n s2n vcm 0
xdut vdd 0 inp inn refp refn vcm clk rstn pcen outp outn s2p s2n d1h d1l bhapre

.control
set num_threads=1
* with the sequencer's d_cosim ngspice sets trtol to 1, which moved ota_main's output common mode
* by 36 mV (docs/failures.md 41); the tolerances are the parameters above
set xtrtol=$&tran_trtol
option reltol=$&tran_reltol
echo "tolerances: reltol $&tran_reltol, trtol $&tran_trtol"
set wr_singlescale
set wr_vecnames
save v(vdd) v(vsp) v(vsn) v(outp) v(outn) v(d1h) v(d1l) v(xdut.sop) v(xdut.son) v(xdut.pdn)
tran 20p $&tstop $&tstart $&tstep_max
wrdata startup.dat v(vsp) v(vsn) v(outp) v(outn) v(d1h) v(d1l) v(xdut.sop) v(xdut.son) v(xdut.pdn)
echo "tslot = $&tslot"
echo "rslots = $&rslots"
echo "nslots = $&nslots"
echo "pcoff = $&pcoff"
echo "pcon = $&pcon"
set monitor_plots = ( tran1 )
.endc
.include $ROOT/benches/gate_monitor.inc
.end
