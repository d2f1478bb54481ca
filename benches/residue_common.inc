* Shared body of the residue benches (benches/residue.sp, benches/residue26.sp), which set
* .param tslot and include their input case (which sets nslots and nwarm, the warm-up slots)
* before this file.
* The IP runs from reset: RSTN low for 2.5 slots, so the sequencer's slot 0 starts at the CLK
* rise at 3 tslot; the input of slot s is flat from 7 ns into the slot; sample s is taken at
* the CLK rise that ends slot s and its residue is on OUTP - OUTN at the end of slot s + 2.
* The post script (scripts/residue_post.py) computes the figures from residue.dat.

* largest time step of the transient; 1 ns moved figures beyond a few uV (docs/failures.md 56),
* and `signoff sim ... --at tstep_max=1n` repeats that trial
.param tstep_max=0.2n
.csparam tslot={tslot}
.csparam nslots={nslots}
.csparam nwarm={nwarm}
.csparam tstop={(3 + nslots + 3) * tslot}
.csparam tstep_max={tstep_max}

vdd vdd 0 {vdd}
vrefp refp 0 1.2
vrefn refn 0 0.6
vvcm vcm 0 0.9
* the 50 ohm source, a side, behind the case's PWL sources vsp / vsn
rsp vsp inp 50
rsn vsn inn 50
vclk clk 0 pulse(0 {vdd} 0 50p 50p {tslot / 2 - 50p} {tslot})
vrst rstn 0 pwl(0 0 {2.5 * tslot} 0 {2.5 * tslot + 0.1n} {vdd})
vpcen pcen 0 {vdd}
* stage-2 slot terminals: the MDAC2 banks are reset to VCM there (stand-in for stage 2)
vs2p s2p vcm 0
vs2n s2n vcm 0
xdut vdd 0 inp inn refp refn vcm clk rstn pcen outp outn s2p s2n d1h d1l bhapre

.control
set num_threads=1
* ngspice lowers trtol to 1 for the whole circuit when XSPICE devices (here the sequencer's
* d_cosim) are present; 3 agrees better with a reference at reltol 1e-4 and takes 0.6 times as
* long (residue bench at tt: output CM 0.9129 against 0.9128 V, power 1.837 against 1.836 mW;
* trtol 1 gave 0.949 V and 1.745 mW: docs/failures.md 41)
set xtrtol=3
set wr_singlescale
set wr_vecnames
save v(vdd) i(vdd) v(vsp) v(vsn) v(outp) v(outn) v(d1h) v(d1l) v(xdut.sop) v(xdut.son) v(xdut.dh) v(xdut.dl) v(xdut.xm2b0.bp) v(xdut.xm2b0.bn) v(xdut.xm2b0.topp) v(xdut.xm2b0.topn) v(xdut.xm2b1.bp) v(xdut.xm2b1.bn) v(xdut.xm2b1.topp) v(xdut.xm2b1.topn) v(xdut.xm2b2.bp) v(xdut.xm2b2.bn) v(xdut.xm2b2.topp) v(xdut.xm2b2.topn) v(xdut.xm2b3.bp) v(xdut.xm2b3.bn) v(xdut.xm2b3.topp) v(xdut.xm2b3.topn)
tran 20p $&tstop 0 $&tstep_max
let vdd_v = vecmax(v(vdd))
* VDD power over the counted samples (from the first counted slot to the end)
let t_from = (3 + nwarm) * tslot
meas tran iavg avg i(vdd) from=$&t_from to=$&tstop
let power_mw = -iavg * vdd_v * 1e3
echo "power_mw = $&power_mw"
wrdata residue.dat v(vsp) v(vsn) v(outp) v(outn) v(d1h) v(d1l) v(xdut.sop) v(xdut.son) v(xdut.dh) v(xdut.dl) v(xdut.xm2b0.bp) v(xdut.xm2b0.bn) v(xdut.xm2b0.topp) v(xdut.xm2b0.topn) v(xdut.xm2b1.bp) v(xdut.xm2b1.bn) v(xdut.xm2b1.topp) v(xdut.xm2b1.topn) v(xdut.xm2b2.bp) v(xdut.xm2b2.bn) v(xdut.xm2b2.topp) v(xdut.xm2b2.topn) v(xdut.xm2b3.bp) v(xdut.xm2b3.bn) v(xdut.xm2b3.topp) v(xdut.xm2b3.topn)
echo "tslot = $&tslot"
echo "nslots = $&nslots"
set monitor_plots = ( tran1 )
.endc
.include $ROOT/benches/gate_monitor.inc
