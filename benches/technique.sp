Bhapre technique bench: the main OTA's input step with the pre-charged load and with the reset load
* Case 2 of the specification. The same 12-sample worst-case sequence (tests/cases/
* technique_sequence.txt: the code crossings, full scale and 0, after 6 warm-up slots) runs
* twice in one transient, each from reset: PCEN = 1 (pre-charged load, ota_sum drives
* 2.5 Vin - 1.5 D Vref), then RSTN low again with PCEN = 0 (the load reset to VCM, ota_sum off).
* (One transient, because ngspice's d_cosim does not restart its co-simulator after a reset
* command: see docs/failures.md.) Run A's slot 0 starts at 3 tslot, run B's at 27 tslot. The post script
* scripts/technique_post.py prints step_mv, peak_mv, settle_ns, sum_err_mv for the first and
* the reset_ figures for the second, and speedup_pct.
.include $ROOT/cells/bhapre.spice
.model bhapre_seq d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq.vvp"] delay=0.1n
.param tslot=50n
.param nslots=18
.include $ROOT/tests/cases/technique_input.sp
.csparam tslot={tslot}
.csparam nslots={nslots}
.csparam tstop={2 * (3 + nslots + 3) * tslot}

vdd vdd 0 {vdd}
vrefp refp 0 1.2
vrefn refn 0 0.6
vvcm vcm 0 0.9
rsp vsp inp 50
rsn vsn inn 50
vclk clk 0 pulse(0 {vdd} 0 50p 50p {tslot / 2 - 50p} {tslot})
vrst rstn 0 pwl(0 0 {2.5 * tslot} 0 {2.5 * tslot + 0.1n} {vdd} {24 * tslot} {vdd}
+ {24 * tslot + 0.1n} 0 {26.5 * tslot} 0 {26.5 * tslot + 0.1n} {vdd})
vpcen pcen 0 pwl(0 {vdd} {24 * tslot} {vdd} {24 * tslot + 0.1n} 0)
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
save v(vdd) v(vsp) v(vsn) v(outp) v(outn) v(xdut.xp) v(xdut.xn) v(xdut.gapl) v(xdut.sop) v(xdut.son) v(xdut.dh) v(xdut.dl) v(d1h) v(d1l)
let tstep_max = 0.2n
tran 20p $&tstop 0 $&tstep_max
wrdata technique.dat v(vsp) v(vsn) v(outp) v(outn) v(xdut.xp) v(xdut.xn) v(xdut.gapl) v(xdut.sop) v(xdut.son) v(xdut.dh) v(xdut.dl) v(d1h) v(d1l)
echo "tslot = $&tslot"
echo "nslots = $&nslots"
set monitor_plots = ( tran1 )
.endc
.include $ROOT/benches/gate_monitor.inc
.end
