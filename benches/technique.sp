Bhapre technique bench: the main OTA's input step with the pre-charged load and with the reset load
* Case 2 of the specification. The same 12-sample worst-case sequence (tests/cases/
* technique_sequence.txt: the code crossings, full scale and 0, after 6 warm-up slots) runs
* twice in one transient, each from reset: PCEN = 1 (pre-charged load, ota_sum drives
* 2.5 Vin - 1.5 D Vref), then RSTN low again with PCEN = 0 (the load reset to VCM, ota_sum off).
* (One transient, because ngspice's d_cosim does not restart its co-simulator after a reset
* command: see docs/failures.md.) Run A's slot 0 starts at 3 tslot, run B's at 26 tslot. The post script
* scripts/technique_post.py prints step_mv, peak_mv, settle_ns, sum_err_mv, steer_pct for the
* first and the reset_ figures for the second, and speedup_pct.
* steer_pct reads XP - XN through the transfer of a lone ota_main's input pair (its own bias
* cell), swept slowly through the same transient, because the core may be an extraction in
* which the pair's devices have no names.
.include $ROOT/cells/bhapre.spice
.model bhapre_seq d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq.vvp"] delay=0.1n
.param tslot=50n
.param nslots=18
* slots with RSTN low before each run, and slots from run A's last sample to the second reset
* (as in scripts/make_cases.py)
.param reset_slots=3
.param tail_slots=2
* largest time step of the transient; 1 ns moved figures beyond a few uV (docs/failures.md 56),
* and `signoff sim ... --at tstep_max=1n` repeats that trial
.param tstep_max=0.2n
.include $ROOT/tests/cases/technique_input.sp
.csparam tslot={tslot}
.csparam nslots={nslots}
.csparam reset_slots={reset_slots}
.csparam tail_slots={tail_slots}
* the transient ends with the slot in which run B's last sample is evaluated
.param tend={(2 * reset_slots + tail_slots + 2 * nslots + 2) * tslot}
.csparam tstop={tend}
.csparam tstep_max={tstep_max}

vdd vdd 0 {vdd}
vrefp refp 0 1.2
vrefn refn 0 0.6
vvcm vcm 0 0.9
rsp vsp inp 50
rsn vsn inn 50
vclk clk 0 pulse(0 {vdd} 0 50p 50p {tslot / 2 - 50p} {tslot})
* second reset
.param t_reset={(reset_slots + nslots + tail_slots) * tslot}
vrst rstn 0 pwl(0 0 {(reset_slots - 0.5) * tslot} 0 {(reset_slots - 0.5) * tslot + 0.1n} {vdd} {t_reset} {vdd}
+ {t_reset + 0.1n} 0 {t_reset + (reset_slots - 0.5) * tslot} 0 {t_reset + (reset_slots - 0.5) * tslot + 0.1n} {vdd})
vpcen pcen 0 pwl(0 {vdd} {t_reset} {vdd} {t_reset + 0.1n} 0)
vs2p s2p vcm 0
vs2n s2n vcm 0
xdut vdd 0 inp inn refp refn vcm clk rstn pcen outp outn s2p s2n d1h d1l bhapre

* LONE OTA FOR THE PAIR TRANSFER
* Inputs at its own VCMX +- vsteer, which ramps from -0.25 to +0.25 V over the whole transient
* (about 0.2 mV/ns). A .dc after the transient would restart the sequencer's co-simulator, which
* ngspice cannot do. The output loads and the CMFB sense node go to VDD, so the second stage is
* off and the first stage runs as in the core.
xsbias vdd 0 vdd sibm vdd scmx scms bias
vsteer sxp scmx pwl(0 -0.25 {tend} 0.25)
esteer sxn scmx sxp scmx -1
xsota vdd 0 sxp sxn soutp soutn smp smn svm vcm sibm 0 vdd 0 vdd vdd vdd svcf svcf ota_main
* Miller capacitors at MP/MN, to ground since the second stage is off. Without them the first
* stage's CM loop has about 22 deg of margin and rang (tail current 49-97 uA within 50 ns at a
* fixed input), so steer_pct was no quasi-static figure.
xscp smp 0 sky130_fd_pr__cap_mim_m3_1 w=12.5 l=12.5
xscn smn 0 sky130_fd_pr__cap_mim_m3_1 w=12.5 l=12.5

.control
set num_threads=1
* ngspice lowers trtol to 1 for the whole circuit when XSPICE devices (here the sequencer's
* d_cosim) are present; 3 agrees better with a reference at reltol 1e-4 and takes 0.6 times as
* long (residue bench at tt: output CM 0.9129 against 0.9128 V, power 1.837 against 1.836 mW;
* trtol 1 gave 0.949 V and 1.745 mW: docs/failures.md 41)
set xtrtol=3
set wr_singlescale
set wr_vecnames
save v(vdd) v(vsp) v(vsn) v(outp) v(outn) v(xdut.xp) v(xdut.xn) v(xdut.gapl) v(xdut.sop) v(xdut.son) v(xdut.dh) v(xdut.dl) v(d1h) v(d1l) v(sxp) v(sxn) @m.xsota.xm1p.msky130_fd_pr__pfet_01v8_lvt[id] @m.xsota.xm1n.msky130_fd_pr__pfet_01v8_lvt[id]
tran 20p $&tstop 0 $&tstep_max
let pair_vd = v(sxp) - v(sxn)
let pair_id_p = @m.xsota.xm1p.msky130_fd_pr__pfet_01v8_lvt[id]
let pair_id_n = @m.xsota.xm1n.msky130_fd_pr__pfet_01v8_lvt[id]
wrdata technique.dat v(vsp) v(vsn) v(outp) v(outn) v(xdut.xp) v(xdut.xn) v(xdut.gapl) v(xdut.sop) v(xdut.son) v(xdut.dh) v(xdut.dl) v(d1h) v(d1l) pair_vd pair_id_p pair_id_n
echo "tslot = $&tslot"
echo "nslots = $&nslots"
echo "reset_slots = $&reset_slots"
echo "tail_slots = $&tail_slots"
set monitor_plots = ( tran1 )
.endc
.include $ROOT/benches/gate_monitor.inc
.end
