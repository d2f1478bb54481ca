* Gate-order monitor of the residue and technique benches (design review R2, R6).
* Included after a bench's own .control block; it checks every transient plot that the
* bench lists in the variable monitor_plots and prints gate_overlap and gate_order, the counts
* of plots with an overlap or a wrong order; rows of the sign-off fail on any.
.save v(rstn) v(xdut.g_sx0) v(xdut.g_sx1) v(xdut.g_sx2) v(xdut.g_st0) v(xdut.g_st1) v(xdut.g_pt0) v(xdut.g_pt1) v(xdut.g_pt2) v(xdut.g_pt3) v(xdut.g_sv0) v(xdut.g_sv1) v(xdut.g_sv2) v(xdut.g_ev0) v(xdut.g_ev1) v(xdut.g_ev2) v(xdut.g_ep0) v(xdut.g_ep1) v(xdut.g_ep2) v(xdut.g_em0) v(xdut.g_em1) v(xdut.g_em2) v(xdut.g_ez0) v(xdut.g_ez1) v(xdut.g_ez2) v(xdut.g_si0) v(xdut.g_si1) v(xdut.g_tt0) v(xdut.g_tt1) v(xdut.g_tp0) v(xdut.g_tp1) v(xdut.g_tm0) v(xdut.g_tm1) v(xdut.g_tz0) v(xdut.g_tz1) v(xdut.g_rs) v(xdut.g_ps0) v(xdut.g_ps1) v(xdut.g_ps2) v(xdut.g_ps3) v(xdut.g_po0) v(xdut.g_po1) v(xdut.g_po2) v(xdut.g_po3) v(xdut.g_p20) v(xdut.g_p21) v(xdut.g_p22) v(xdut.g_p23) v(xdut.g_mo0) v(xdut.g_mo1) v(xdut.g_mo2) v(xdut.g_mo3) v(xdut.g_ms0) v(xdut.g_ms1) v(xdut.g_ms2) v(xdut.g_ms3) v(xdut.orst) v(xdut.gape)
.control
let ov_orst_all = 0
let ov_order_all = 0
foreach p $monitor_plots
setplot $p
let vdd_v = vecmax(v(vdd))
* A gate is 'on' above 20 % of VDD and 'off' below it; a late gate is 'moving' between 20 and 80 %.
* ov_orst: ORST on while any switch gate is on. ov_order: inside the gap, a late (GAPL) gate of
* an ending connection moving, and below the early (GAPE) gate of the same bank, which is still on;
* or an MDAC1 feedback or reference gate (GAPM) moving below an MDAC2 bottom-plate gate (GAPL)
* that is still on;
* or two reference switches of one bank on at once.
let th = 0.2 * vdd_v
let half_v = 0.5 * vdd_v
let tl = 0.8 * vdd_v
let anyg = 0 * time
foreach g g_sx0 g_sx1 g_sx2 g_st0 g_st1 g_pt0 g_pt1 g_pt2 g_pt3 g_sv0 g_sv1 g_sv2 g_ev0 g_ev1 g_ev2 g_ep0 g_ep1 g_ep2 g_em0 g_em1 g_em2 g_ez0 g_ez1 g_ez2 g_si0 g_si1 g_tt0 g_tt1 g_tp0 g_tp1 g_tm0 g_tm1 g_tz0 g_tz1 g_rs g_ps0 g_ps1 g_ps2 g_ps3 g_po0 g_po1 g_po2 g_po3 g_p20 g_p21 g_p22 g_p23 g_mo0 g_mo1 g_mo2 g_mo3 g_ms0 g_ms1 g_ms2 g_ms3
  let anyg = anyg + (v(xdut.$g) gt th)
end
let ov_orst = vecmax((v(xdut.orst) gt th) * anyg)
* window: where connections end, from the CLK rise (GAPE high) until ORST rises; connections
* are made after the gap, where their order is free. ORST's rise in the slot comes from its
* second rise (the first slot after reset is not used).
meas tran t_orst when v(xdut.orst)=$&half_v rise=2
let orst_ph = t_orst - tslot * floor(t_orst / tslot)
let tph = time - tslot * floor(time / tslot)
* (while RSTN is low every enable drops at once, asynchronously, wherever the slot is: the order
* of an ending connection is not checked there; ORST overlaps are)
let gwin = (v(xdut.gape) gt half_v) * (tph lt orst_ph) * (v(rstn) gt half_v)
let ov_order = 0
let ov_t = vecmax((v(xdut.g_sx0) gt th) * (v(xdut.g_sv0) gt th) * (v(xdut.g_sv0) lt tl) * (v(xdut.g_sv0) lt v(xdut.g_sx0)) * gwin)
let ov_order = ov_order + ov_t
if ov_t > 0
  let ov_when = vecmax(((v(xdut.g_sx0) gt th) * (v(xdut.g_sv0) gt th) * (v(xdut.g_sv0) lt tl) * (v(xdut.g_sv0) lt v(xdut.g_sx0)) * gwin) * time)
  echo "gate monitor: order g_sx0_g_sv0 (last at $&ov_when s)"
end
let ov_t = vecmax((v(xdut.g_sx1) gt th) * (v(xdut.g_sv1) gt th) * (v(xdut.g_sv1) lt tl) * (v(xdut.g_sv1) lt v(xdut.g_sx1)) * gwin)
let ov_order = ov_order + ov_t
if ov_t > 0
  let ov_when = vecmax(((v(xdut.g_sx1) gt th) * (v(xdut.g_sv1) gt th) * (v(xdut.g_sv1) lt tl) * (v(xdut.g_sv1) lt v(xdut.g_sx1)) * gwin) * time)
  echo "gate monitor: order g_sx1_g_sv1 (last at $&ov_when s)"
end
let ov_t = vecmax((v(xdut.g_sx2) gt th) * (v(xdut.g_sv2) gt th) * (v(xdut.g_sv2) lt tl) * (v(xdut.g_sv2) lt v(xdut.g_sx2)) * gwin)
let ov_order = ov_order + ov_t
if ov_t > 0
  let ov_when = vecmax(((v(xdut.g_sx2) gt th) * (v(xdut.g_sv2) gt th) * (v(xdut.g_sv2) lt tl) * (v(xdut.g_sv2) lt v(xdut.g_sx2)) * gwin) * time)
  echo "gate monitor: order g_sx2_g_sv2 (last at $&ov_when s)"
end
let ov_t = vecmax((v(xdut.g_st0) gt th) * (v(xdut.g_si0) gt th) * (v(xdut.g_si0) lt tl) * (v(xdut.g_si0) lt v(xdut.g_st0)) * gwin)
let ov_order = ov_order + ov_t
if ov_t > 0
  let ov_when = vecmax(((v(xdut.g_st0) gt th) * (v(xdut.g_si0) gt th) * (v(xdut.g_si0) lt tl) * (v(xdut.g_si0) lt v(xdut.g_st0)) * gwin) * time)
  echo "gate monitor: order g_st0_g_si0 (last at $&ov_when s)"
end
let ov_t = vecmax((v(xdut.g_st1) gt th) * (v(xdut.g_si1) gt th) * (v(xdut.g_si1) lt tl) * (v(xdut.g_si1) lt v(xdut.g_st1)) * gwin)
let ov_order = ov_order + ov_t
if ov_t > 0
  let ov_when = vecmax(((v(xdut.g_st1) gt th) * (v(xdut.g_si1) gt th) * (v(xdut.g_si1) lt tl) * (v(xdut.g_si1) lt v(xdut.g_st1)) * gwin) * time)
  echo "gate monitor: order g_st1_g_si1 (last at $&ov_when s)"
end
let ov_t = vecmax((v(xdut.g_pt0) gt th) * (v(xdut.g_po0) gt th) * (v(xdut.g_po0) lt tl) * (v(xdut.g_po0) lt v(xdut.g_pt0)) * gwin)
let ov_order = ov_order + ov_t
if ov_t > 0
  let ov_when = vecmax(((v(xdut.g_pt0) gt th) * (v(xdut.g_po0) gt th) * (v(xdut.g_po0) lt tl) * (v(xdut.g_po0) lt v(xdut.g_pt0)) * gwin) * time)
  echo "gate monitor: order g_pt0_g_po0 (last at $&ov_when s)"
end
let ov_t = vecmax((v(xdut.g_pt1) gt th) * (v(xdut.g_po1) gt th) * (v(xdut.g_po1) lt tl) * (v(xdut.g_po1) lt v(xdut.g_pt1)) * gwin)
let ov_order = ov_order + ov_t
if ov_t > 0
  let ov_when = vecmax(((v(xdut.g_pt1) gt th) * (v(xdut.g_po1) gt th) * (v(xdut.g_po1) lt tl) * (v(xdut.g_po1) lt v(xdut.g_pt1)) * gwin) * time)
  echo "gate monitor: order g_pt1_g_po1 (last at $&ov_when s)"
end
let ov_t = vecmax((v(xdut.g_pt2) gt th) * (v(xdut.g_po2) gt th) * (v(xdut.g_po2) lt tl) * (v(xdut.g_po2) lt v(xdut.g_pt2)) * gwin)
let ov_order = ov_order + ov_t
if ov_t > 0
  let ov_when = vecmax(((v(xdut.g_pt2) gt th) * (v(xdut.g_po2) gt th) * (v(xdut.g_po2) lt tl) * (v(xdut.g_po2) lt v(xdut.g_pt2)) * gwin) * time)
  echo "gate monitor: order g_pt2_g_po2 (last at $&ov_when s)"
end
let ov_t = vecmax((v(xdut.g_pt3) gt th) * (v(xdut.g_po3) gt th) * (v(xdut.g_po3) lt tl) * (v(xdut.g_po3) lt v(xdut.g_pt3)) * gwin)
let ov_order = ov_order + ov_t
if ov_t > 0
  let ov_when = vecmax(((v(xdut.g_pt3) gt th) * (v(xdut.g_po3) gt th) * (v(xdut.g_po3) lt tl) * (v(xdut.g_po3) lt v(xdut.g_pt3)) * gwin) * time)
  echo "gate monitor: order g_pt3_g_po3 (last at $&ov_when s)"
end
* the main OTA's feedback (MDAC1 X and Cf, GAPM) opens after MDAC2's bottom plates (GAPL)
let ov_t = vecmax((v(xdut.g_po0) gt th) * (v(xdut.g_ev0) gt th) * (v(xdut.g_ev0) lt tl) * (v(xdut.g_ev0) lt v(xdut.g_po0)) * gwin)
let ov_order = ov_order + ov_t
if ov_t > 0
  let ov_when = vecmax(((v(xdut.g_po0) gt th) * (v(xdut.g_ev0) gt th) * (v(xdut.g_ev0) lt tl) * (v(xdut.g_ev0) lt v(xdut.g_po0)) * gwin) * time)
  echo "gate monitor: order g_po0_g_ev0 (last at $&ov_when s)"
end
let ov_t = vecmax((v(xdut.g_po1) gt th) * (v(xdut.g_ev0) gt th) * (v(xdut.g_ev0) lt tl) * (v(xdut.g_ev0) lt v(xdut.g_po1)) * gwin)
let ov_order = ov_order + ov_t
if ov_t > 0
  let ov_when = vecmax(((v(xdut.g_po1) gt th) * (v(xdut.g_ev0) gt th) * (v(xdut.g_ev0) lt tl) * (v(xdut.g_ev0) lt v(xdut.g_po1)) * gwin) * time)
  echo "gate monitor: order g_po1_g_ev0 (last at $&ov_when s)"
end
let ov_t = vecmax((v(xdut.g_po2) gt th) * (v(xdut.g_ev0) gt th) * (v(xdut.g_ev0) lt tl) * (v(xdut.g_ev0) lt v(xdut.g_po2)) * gwin)
let ov_order = ov_order + ov_t
if ov_t > 0
  let ov_when = vecmax(((v(xdut.g_po2) gt th) * (v(xdut.g_ev0) gt th) * (v(xdut.g_ev0) lt tl) * (v(xdut.g_ev0) lt v(xdut.g_po2)) * gwin) * time)
  echo "gate monitor: order g_po2_g_ev0 (last at $&ov_when s)"
end
let ov_t = vecmax((v(xdut.g_po3) gt th) * (v(xdut.g_ev0) gt th) * (v(xdut.g_ev0) lt tl) * (v(xdut.g_ev0) lt v(xdut.g_po3)) * gwin)
let ov_order = ov_order + ov_t
if ov_t > 0
  let ov_when = vecmax(((v(xdut.g_po3) gt th) * (v(xdut.g_ev0) gt th) * (v(xdut.g_ev0) lt tl) * (v(xdut.g_ev0) lt v(xdut.g_po3)) * gwin) * time)
  echo "gate monitor: order g_po3_g_ev0 (last at $&ov_when s)"
end
let ov_t = vecmax((v(xdut.g_po0) gt th) * (v(xdut.g_ev1) gt th) * (v(xdut.g_ev1) lt tl) * (v(xdut.g_ev1) lt v(xdut.g_po0)) * gwin)
let ov_order = ov_order + ov_t
if ov_t > 0
  let ov_when = vecmax(((v(xdut.g_po0) gt th) * (v(xdut.g_ev1) gt th) * (v(xdut.g_ev1) lt tl) * (v(xdut.g_ev1) lt v(xdut.g_po0)) * gwin) * time)
  echo "gate monitor: order g_po0_g_ev1 (last at $&ov_when s)"
end
let ov_t = vecmax((v(xdut.g_po1) gt th) * (v(xdut.g_ev1) gt th) * (v(xdut.g_ev1) lt tl) * (v(xdut.g_ev1) lt v(xdut.g_po1)) * gwin)
let ov_order = ov_order + ov_t
if ov_t > 0
  let ov_when = vecmax(((v(xdut.g_po1) gt th) * (v(xdut.g_ev1) gt th) * (v(xdut.g_ev1) lt tl) * (v(xdut.g_ev1) lt v(xdut.g_po1)) * gwin) * time)
  echo "gate monitor: order g_po1_g_ev1 (last at $&ov_when s)"
end
let ov_t = vecmax((v(xdut.g_po2) gt th) * (v(xdut.g_ev1) gt th) * (v(xdut.g_ev1) lt tl) * (v(xdut.g_ev1) lt v(xdut.g_po2)) * gwin)
let ov_order = ov_order + ov_t
if ov_t > 0
  let ov_when = vecmax(((v(xdut.g_po2) gt th) * (v(xdut.g_ev1) gt th) * (v(xdut.g_ev1) lt tl) * (v(xdut.g_ev1) lt v(xdut.g_po2)) * gwin) * time)
  echo "gate monitor: order g_po2_g_ev1 (last at $&ov_when s)"
end
let ov_t = vecmax((v(xdut.g_po3) gt th) * (v(xdut.g_ev1) gt th) * (v(xdut.g_ev1) lt tl) * (v(xdut.g_ev1) lt v(xdut.g_po3)) * gwin)
let ov_order = ov_order + ov_t
if ov_t > 0
  let ov_when = vecmax(((v(xdut.g_po3) gt th) * (v(xdut.g_ev1) gt th) * (v(xdut.g_ev1) lt tl) * (v(xdut.g_ev1) lt v(xdut.g_po3)) * gwin) * time)
  echo "gate monitor: order g_po3_g_ev1 (last at $&ov_when s)"
end
let ov_t = vecmax((v(xdut.g_po0) gt th) * (v(xdut.g_ev2) gt th) * (v(xdut.g_ev2) lt tl) * (v(xdut.g_ev2) lt v(xdut.g_po0)) * gwin)
let ov_order = ov_order + ov_t
if ov_t > 0
  let ov_when = vecmax(((v(xdut.g_po0) gt th) * (v(xdut.g_ev2) gt th) * (v(xdut.g_ev2) lt tl) * (v(xdut.g_ev2) lt v(xdut.g_po0)) * gwin) * time)
  echo "gate monitor: order g_po0_g_ev2 (last at $&ov_when s)"
end
let ov_t = vecmax((v(xdut.g_po1) gt th) * (v(xdut.g_ev2) gt th) * (v(xdut.g_ev2) lt tl) * (v(xdut.g_ev2) lt v(xdut.g_po1)) * gwin)
let ov_order = ov_order + ov_t
if ov_t > 0
  let ov_when = vecmax(((v(xdut.g_po1) gt th) * (v(xdut.g_ev2) gt th) * (v(xdut.g_ev2) lt tl) * (v(xdut.g_ev2) lt v(xdut.g_po1)) * gwin) * time)
  echo "gate monitor: order g_po1_g_ev2 (last at $&ov_when s)"
end
let ov_t = vecmax((v(xdut.g_po2) gt th) * (v(xdut.g_ev2) gt th) * (v(xdut.g_ev2) lt tl) * (v(xdut.g_ev2) lt v(xdut.g_po2)) * gwin)
let ov_order = ov_order + ov_t
if ov_t > 0
  let ov_when = vecmax(((v(xdut.g_po2) gt th) * (v(xdut.g_ev2) gt th) * (v(xdut.g_ev2) lt tl) * (v(xdut.g_ev2) lt v(xdut.g_po2)) * gwin) * time)
  echo "gate monitor: order g_po2_g_ev2 (last at $&ov_when s)"
end
let ov_t = vecmax((v(xdut.g_po3) gt th) * (v(xdut.g_ev2) gt th) * (v(xdut.g_ev2) lt tl) * (v(xdut.g_ev2) lt v(xdut.g_po3)) * gwin)
let ov_order = ov_order + ov_t
if ov_t > 0
  let ov_when = vecmax(((v(xdut.g_po3) gt th) * (v(xdut.g_ev2) gt th) * (v(xdut.g_ev2) lt tl) * (v(xdut.g_ev2) lt v(xdut.g_po3)) * gwin) * time)
  echo "gate monitor: order g_po3_g_ev2 (last at $&ov_when s)"
end
* MDAC1's reference switches (GAPM) open after MDAC2's bottom plates as well
foreach r g_ep0 g_em0 g_ez0 g_ep1 g_em1 g_ez1 g_ep2 g_em2 g_ez2
  foreach q g_po0 g_po1 g_po2 g_po3
    let ov_t = vecmax((v(xdut.$q) gt th) * (v(xdut.$r) gt th) * (v(xdut.$r) lt tl) * (v(xdut.$r) lt v(xdut.$q)) * gwin)
    let ov_order = ov_order + ov_t
    if ov_t > 0
      echo "gate monitor: order $q $r"
    end
  end
end
* at most one reference switch of a bank on at a time (break-before-make, design review R6)
let ov_refs = 0
let ov_t = vecmax(((v(xdut.g_ep0) gt th) + (v(xdut.g_em0) gt th) + (v(xdut.g_ez0) gt th)) gt 1)
let ov_refs = ov_refs + ov_t
if ov_t > 0
  echo "gate monitor: two references on in g_ep0_g_em0_g_ez0"
end
let ov_t = vecmax(((v(xdut.g_ep1) gt th) + (v(xdut.g_em1) gt th) + (v(xdut.g_ez1) gt th)) gt 1)
let ov_refs = ov_refs + ov_t
if ov_t > 0
  echo "gate monitor: two references on in g_ep1_g_em1_g_ez1"
end
let ov_t = vecmax(((v(xdut.g_ep2) gt th) + (v(xdut.g_em2) gt th) + (v(xdut.g_ez2) gt th)) gt 1)
let ov_refs = ov_refs + ov_t
if ov_t > 0
  echo "gate monitor: two references on in g_ep2_g_em2_g_ez2"
end
let ov_t = vecmax(((v(xdut.g_tp0) gt th) + (v(xdut.g_tm0) gt th) + (v(xdut.g_tz0) gt th)) gt 1)
let ov_refs = ov_refs + ov_t
if ov_t > 0
  echo "gate monitor: two references on in g_tp0_g_tm0_g_tz0"
end
let ov_t = vecmax(((v(xdut.g_tp1) gt th) + (v(xdut.g_tm1) gt th) + (v(xdut.g_tz1) gt th)) gt 1)
let ov_refs = ov_refs + ov_t
if ov_t > 0
  echo "gate monitor: two references on in g_tp1_g_tm1_g_tz1"
end
let ov_order = ov_order + ov_refs
* no switch gate turns on inside the gap, before ORST (an enable that changes before its gap
* signal has risen lets a connection close early): rising through 20-80 % of VDD, so that a
* gate already on, kicked a little higher by its gap signal's edge, is not counted
let ov_up = 0
foreach g g_sx0 g_sx1 g_sx2 g_st0 g_st1 g_pt0 g_pt1 g_pt2 g_pt3 g_sv0 g_sv1 g_sv2 g_ev0 g_ev1 g_ev2 g_ep0 g_ep1 g_ep2 g_em0 g_em1 g_em2 g_ez0 g_ez1 g_ez2 g_si0 g_si1 g_tt0 g_tt1 g_tp0 g_tp1 g_tm0 g_tm1 g_tz0 g_tz1 g_rs g_ps0 g_ps1 g_ps2 g_ps3 g_po0 g_po1 g_po2 g_po3 g_p20 g_p21 g_p22 g_p23 g_mo0 g_mo1 g_mo2 g_mo3 g_ms0 g_ms1 g_ms2 g_ms3
  let ov_t = vecmax(gwin * (v(xdut.$g) gt th) * (v(xdut.$g) lt tl) * (deriv(v(xdut.$g)) gt 1e9))
  if ov_t > 0
    echo "gate monitor: $g turns on inside the gap"
  end
  let ov_up = ov_up + ov_t
end
let ov_order = ov_order + ov_up
let ov_orst_all = ov_orst_all + ov_orst
let ov_order_all = ov_order_all + ov_order
end
echo "gate_overlap = $&ov_orst_all"
echo "gate_order = $&ov_order_all"
* the figures gate_overlap and gate_order are judged by the rows *_gate_overlap and *_gate_order
* (at most 0) of signoff/bhapre.toml; the run goes on, so that the bench's other figures are
* still measured with the fault present
if ov_orst_all > 0
  echo "gate monitor: ORST overlaps a switch gate (design review R2)"
end
if ov_order_all > 0
  echo "gate monitor: a connection ended in the wrong order (design review R6)"
end
.endc
