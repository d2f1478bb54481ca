seq_timing windows: the sequencer's time budgets from clkgen, the ladder and both comparators
* Measures, at the simulated corner, the time the synthesised sequencer (flow/seq) has, and
* ORST's place in the gap:
*   seqck window = t(first fall of GAPE, GAPL, GAPM) - t(SEQCK rise), the enables that SEQCK
*                  moves must be at their drv cells before the gap ends (design review R6);
*   d window     = t(GAPD fall) - t(decision valid), the decision-dependent enables (tp, tm,
*                  tz of the sum banks, combinational from DH and DL) are due by GAPD's end;
*   seqck lead   = t(SEQCK rise) - t(last rise of GAPE, GAPL, GAPM, GAPD): an enable may move
*                  only once every gap has risen (the early side; printed as seqck_lead_ns);
*   orst after   = t(ORST rise) - t(last fall of the enabled drv's G on the four gap nets at the
*                  gap's start), and orst before = t(first rise of those G at the gap's end) -
*                  t(ORST fall): ORST is on only while every switch gate is off (design review
*                  R2; 'on' above 20 % of VDD, as the gate-order monitor); the smallest of the
*                  five slots of the timing run;
* and what the sequencer's timing needs from the circuit around it: the 20-80 % edges of SEQCK,
* DH and DL into their standard-cell loads, and the capacitance of a drv cell's EN input.
* Run by scripts/seq_timing.py, which puts the corner's header and cells (signoff's
* $SIGNOFF_HEADER, $SIGNOFF_NETLIST) and seq_loads.spice (the loads below) in place of the
* three .include lines. Times are at VDD/2, as Liberty's delay thresholds (50 %).
*
* Wired as cells/bhapre.spice: clkgen from the bench's CLK (50 ps edges, 50 ns slot), the
* ladder from REFP 1.2 V and REFN 0.6 V, the high comparator (TP = T5, TN = T3, +150 mV) and
* the low one (TP = T3, TN = T5, -150 mV) on one differential input at 0.9 V common mode
* through 50 Ohm a side (as benches/comparator.sp), strobed by clkgen's STB.
* Loads: every GAP output carries the drv GAP inputs that cells/bhapre.spice hangs on it: one
* enabled drv (EN = VDD, G and GB on 150 fF, a switch gate's design load) and the rest as one drv
* instance with m = that count - 1 and EN = 0: the NOR's output A then stays low, so the GAP input
* carries no Miller charge from A, the lighter load; the gaps end earlier and the window is the
* shorter one. GAPE, GAPL, GAPM, GAPD and SEQCK also carry the wire estimates of cells/bhapre.spice.
* SEQCK, DH and DL carry the Liberty pin capacitance of the sequencer's inputs on them (from
* OpenSTA, on the synthesised netlist). ORST, CK, CKB carry clkgen's own load estimates (60 fF);
* they set no window.
*
* Decisions, with 2 mV of overdrive beyond the threshold as this corner's circuit has it
* (the trip points are found first by bisection on the same circuit, one strobe a run), so the
* comparator that decides is the slow one; the other one has ~300 mV and does not change:
*   slot 0: 0 V           (DH = 0, DL = 1: a defined start)
*   slot 1: hi trip + 2 mV  DH rises      slot 2: hi trip - 2 mV  DH falls
*   slot 3: lo trip - 2 mV  DL falls      slot 4: lo trip + 2 mV  DL rises
* The input moves 30 ns into the slot before (STB low, comparators in reset).
* Any missing measurement, wrong decision or non-complementary output prints no figure and
* exits with status 1.

.include SIGNOFF_HEADER
.include SIGNOFF_NETLIST
* seq_loads.spice: .param c_seqck c_dh c_dl (pin capacitances), the drv loads and the wire
* estimates of the gap nets and SEQCK
.include seq_loads.spice

VDD vdd 0 {vdd}
VREFP refp 0 1.2
VREFN refn 0 0.6
* CLK: first rise at 5 ns, 50 ns slot, 50 ps edges (as benches/residue_common.inc)
VCLK clk 0 pulse(0 {vdd} 5n 50p 50p 24.95n 50n)

xclk vdd 0 clk gape gapl gapm gapd orst stb seqck ck ckb clkgen
CLORST orst 0 60f
CLCK ck 0 60f
CLCKB ckb 0 60f
CLSEQCK seqck 0 {c_seqck}

xlad refp refn t3 t5 0 ladder
xcmph vdd 0 inp inn t5 t3 stb dh dhb comparator
xcmpl vdd 0 inp inn t3 t5 stb dl dlb comparator
CLDH dh 0 {c_dh}
CLDL dl 0 {c_dl}

* differential input: vb (bisection, 0 in the timing run) + wh * hi trip + wl * lo trip + od
VB vb 0 0
VTH th 0 0.15
VTL tl 0 -0.15
VWH wh 0 pwl(0 0 35n 0 35.1n 1 135n 1 135.1n 0)
VWL wl 0 pwl(0 0 135n 0 135.1n 1)
VOD od 0 pwl(0 0 35n 0 35.1n 2m 85n 2m 85.1n -2m 185n -2m 185.1n 2m)
BIP inp0 0 V = 0.9 + 0.5*(v(vb) + v(wh)*v(th) + v(wl)*v(tl) + v(od))
BIN inn0 0 V = 0.9 - 0.5*(v(vb) + v(wh)*v(th) + v(wl)*v(tl) + v(od))
RIP inp0 inp 50
RIN inn0 inn 50

* EN input capacitance of a drv cell: EN driven by an ideal 0.1 ns edge (a bridge's edge),
* GAP low (so its output stages switch), G and GB on 150 fF switch gates (the cell's design
* load); the charge that the source delivers over one edge, divided by VDD
VEN ent 0 pulse(0 {vdd} 10n 100p 100p 19.9n 40n)
xden vdd 0 ent 0 gt gbt drv
CGT gt 0 150f
CGBT gbt 0 150f

.control
set num_threads=1
option reltol=1e-4
option noinit
let bad = 0

* --- trip points: 10 bisection runs a comparator, one strobe each (CLK rises at 5 ns, STB
* about 0.5 ns later), the decision read 7 ns after the CLK rise; bracket nominal +-16 mV,
* so within 32 mV/1024 = 0.03 mV (a trip at the bracket's end fails the run)
let trip = vector(2)
let ci = 0
while ci < 2
  if ci eq 0
    let lo = 0.134
    let hi = 0.166
  else
    let lo = -0.166
    let hi = -0.134
  end
  let it = 0
  while it < 10
    let mid = 0.5*(lo + hi)
    alter VB dc = mid
    tran 20p 12n 0 200p
    if ci eq 0
      meas tran vq find v(dh) at=12n
      meas tran vqb find v(dhb) at=12n
    else
      meas tran vq find v(dl) at=12n
      meas tran vqb find v(dlb) at=12n
    end
    meas tran vdd_v find v(vdd) at=1n
    if abs(vq - vqb) lt 0.5*vdd_v
      echo "error: bisection $&ci step $&it: Q and QB not complementary ($&vq, $&vqb)"
      let bad = 1
    end
    if vq gt vqb
      let hi = mid
    else
      let lo = mid
    end
    destroy all
    let it = it + 1
  end
  let trip[ci] = 0.5*(lo + hi)
  let tr = trip[ci]
  echo "trip $&ci = $&tr V"
  if (abs(tr - 0.15) gt 0.0155) and (abs(tr + 0.15) gt 0.0155)
    echo "error: trip point $&tr V at the bracket's end"
    let bad = 1
  end
  let ci = ci + 1
end
let tr_hi = trip[0]
let tr_lo = trip[1]
alter VB dc = 0
alter VTH dc = tr_hi
alter VTL dc = tr_lo

* --- timing run: five slots
tran 5p 255n 0 200p
meas tran vdd_v find v(vdd) at=1n
let vh = 0.5*vdd_v
let v2 = 0.2*vdd_v
let v8 = 0.8*vdd_v
let w_seq = 1e3
let w_d = 1e3
let lead = 1e3
let s_seq = 0
let s_d = 0
let o_after = 1e3
let o_before = 1e3
let k = 0
while k < 5
  let tk = 5e-9 + k*50e-9
  let tk2 = tk + 0.2e-9
  let tk3 = tk + 20e-9
  let tk0 = tk - 5e-9
  let t_sq = -1
  let t_ge = -1
  let t_gl = -1
  let t_gm = -1
  let t_gd = -1
  meas tran t_sq when v(seqck)=$&vh rise=1 td=$&tk
  meas tran t_ge when v(gape)=$&vh fall=1 td=$&tk2
  meas tran t_gl when v(gapl)=$&vh fall=1 td=$&tk2
  meas tran t_gm when v(gapm)=$&vh fall=1 td=$&tk2
  meas tran t_gd when v(gapd)=$&vh fall=1 td=$&tk2
  if (t_sq lt tk) or (t_ge lt tk) or (t_gl lt tk) or (t_gm lt tk) or (t_gd lt tk)
    echo "error: slot $&k: an edge of SEQCK or a gap was not found"
    let bad = 1
  end
  let t_gap = t_ge
  if t_gl lt t_gap
    let t_gap = t_gl
  end
  if t_gm lt t_gap
    let t_gap = t_gm
  end
  let w = (t_gap - t_sq)*1e9
  * the last gap signal to rise: SEQCK must come after it (the early side)
  let r_ge = -1
  let r_gl = -1
  let r_gm = -1
  let r_gd = -1
  meas tran r_ge when v(gape)=$&vh rise=1 td=$&tk0
  meas tran r_gl when v(gapl)=$&vh rise=1 td=$&tk0
  meas tran r_gm when v(gapm)=$&vh rise=1 td=$&tk0
  meas tran r_gd when v(gapd)=$&vh rise=1 td=$&tk0
  if (r_ge lt tk0) or (r_gl lt tk0) or (r_gm lt tk0) or (r_gd lt tk0)
    echo "error: slot $&k: a gap's rising edge was not found"
    let bad = 1
  end
  let r_last = r_ge
  if r_gl gt r_last
    let r_last = r_gl
  end
  if r_gm gt r_last
    let r_last = r_gm
  end
  if r_gd gt r_last
    let r_last = r_gd
  end
  let ld = (t_sq - r_last)*1e9
  if ld lt lead
    let lead = ld
  end
  echo "slot $&k: SEQCK rise $&t_sq s, gap end $&t_gap s, GAPD end $&t_gd s, seqck window $&w ns"
  * ORST and the enabled switch gates of the four gap nets, at 20 % of VDD
  let t_or = -1
  let t_of = -1
  meas tran t_or when v(orst)=$&v2 rise=1 td=$&tk0
  meas tran t_of when v(orst)=$&v2 fall=1 td=$&tk0
  let g_off = -1
  let g_on = 1
  foreach g gape gapl gapm gapd
    let t_gf = -1
    let t_gr = -1
    meas tran t_gf when v(o$g)=$&v2 fall=1 td=$&tk0
    meas tran t_gr when v(o$g)=$&v2 rise=1 td=$&tk0
    if (t_gf lt tk0) or (t_gr lt t_gf)
      echo "error: slot $&k: the enabled switch gate on gap net $g has no fall and rise"
      let bad = 1
    end
    if t_gf gt g_off
      let g_off = t_gf
    end
    if t_gr lt g_on
      let g_on = t_gr
    end
  end
  if (t_or lt tk0) or (t_of lt t_or)
    echo "error: slot $&k: ORST has no rise and fall"
    let bad = 1
  end
  let oa = (t_or - g_off)*1e9
  let ob = (g_on - t_of)*1e9
  echo "slot $&k: ORST on $&t_or .. $&t_of s, switch gates off from $&g_off s, on again at $&g_on s"
  if oa lt o_after
    let o_after = oa
  end
  if ob lt o_before
    let o_before = ob
  end
  if w lt w_seq
    let w_seq = w
  end
  * SEQCK's rising edge, 20-80 %
  let t_s2 = -1
  let t_s8 = -1
  meas tran t_s2 when v(seqck)=$&v2 rise=1 td=$&tk
  meas tran t_s8 when v(seqck)=$&v8 rise=1 td=$&tk
  let s = (t_s8 - t_s2)*1e9
  if (t_s2 lt tk) or (t_s8 lt t_s2)
    echo "error: slot $&k: SEQCK's edge not found"
    let bad = 1
  end
  if s gt s_seq
    let s_seq = s
  end
  * the deciding comparator's output and its complement, read 20 ns into the slot
  meas tran vdh find v(dh) at=$&tk3
  meas tran vdhb find v(dhb) at=$&tk3
  meas tran vdl find v(dl) at=$&tk3
  meas tran vdlb find v(dlb) at=$&tk3
  if (abs(vdh - vdhb) lt vh) or (abs(vdl - vdlb) lt vh)
    echo "error: slot $&k: Q and QB not complementary"
    let bad = 1
  end
  let bh = vdh gt vdhb
  let bl = vdl gt vdlb
  echo "slot $&k: DH = $&bh, DL = $&bl"
  * decisions that each slot must give: (0 1) (1 1) (0 1) (0 0) (0 1)
  let want_h = (k eq 1)
  let want_l = (k ne 3)
  if (bh ne want_h) or (bl ne want_l)
    echo "error: slot $&k: decision DH = $&bh, DL = $&bl, not the planned one"
    let bad = 1
  end
  if k ge 1
    let t_dc = -1
    let t_d2 = -1
    let t_d8 = -1
    if k eq 1
      meas tran t_dc when v(dh)=$&vh rise=1 td=$&tk
      meas tran t_d2 when v(dh)=$&v2 rise=1 td=$&tk
      meas tran t_d8 when v(dh)=$&v8 rise=1 td=$&tk
    end
    if k eq 2
      meas tran t_dc when v(dh)=$&vh fall=1 td=$&tk
      meas tran t_d8 when v(dh)=$&v2 fall=1 td=$&tk
      meas tran t_d2 when v(dh)=$&v8 fall=1 td=$&tk
    end
    if k eq 3
      meas tran t_dc when v(dl)=$&vh fall=1 td=$&tk
      meas tran t_d8 when v(dl)=$&v2 fall=1 td=$&tk
      meas tran t_d2 when v(dl)=$&v8 fall=1 td=$&tk
    end
    if k eq 4
      meas tran t_dc when v(dl)=$&vh rise=1 td=$&tk
      meas tran t_d2 when v(dl)=$&v2 rise=1 td=$&tk
      meas tran t_d8 when v(dl)=$&v8 rise=1 td=$&tk
    end
    if (t_dc lt tk) or (t_d2 lt tk) or (t_d8 lt t_d2)
      echo "error: slot $&k: the decision's edge was not found"
      let bad = 1
    end
    let wd = (t_gd - t_dc)*1e9
    let sd = (t_d8 - t_d2)*1e9
    let dstb = (t_dc - tk)*1e9
    echo "slot $&k: decision valid $&dstb ns after the CLK rise, d window $&wd ns, edge $&sd ns"
    if wd lt w_d
      let w_d = wd
    end
    if sd gt s_d
      let s_d = sd
    end
  end
  let k = k + 1
end

* drv EN input: charge over the rising (10 ns) and the falling (30 ns) edge
meas tran q_r integ i(VEN) from=9.9n to=15n
meas tran q_f integ i(VEN) from=29.9n to=35n
let c_en_ff = 0.5*(abs(q_r) + abs(q_f))/vdd_v*1e15
if (c_en_ff lt 0.1) or (c_en_ff gt 50)
  echo "error: drv EN capacitance $&c_en_ff fF out of range"
  let bad = 1
end

if bad ne 0
  echo "error: seq_timing windows failed; no figures"
  quit 1
end
let tr_hi_mv = 1000*tr_hi
let tr_lo_mv = 1000*tr_lo
echo "trip_hi_mv = $&tr_hi_mv"
echo "trip_lo_mv = $&tr_lo_mv"
echo "seqck_window_ns = $&w_seq"
echo "seqck_lead_ns = $&lead"
echo "d_window_ns = $&w_d"
echo "seqck_slew_ns = $&s_seq"
echo "d_slew_ns = $&s_d"
echo "c_en_ff = $&c_en_ff"
echo "orst_after_ns = $&o_after"
echo "orst_before_ns = $&o_before"
quit 0
.endc
.end
