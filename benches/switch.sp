Bhapre switch bench: on-resistance over each switch's terminal range, and leakage when off
* Design review R4: every switch in the main OTA's loop and its banks (mdac1_bank, and
* mdac2_bank's PO and PT) is <= 150 ohm at ss_cold over the voltages its terminals see, and
* leaks little when off. (sum_bank's small switches, <= ~1 kohm, settle its 0.5 pF bank within a
* slot; ota_sum's bench covers them.) leak_na is the leakage of the switches on a node
* that floats while it holds charge (X of mdac1_bank); leak_nat_na that of a native switch on a
* driven plate, whose charge does not count (printed for the record). Each line is a device (type and size) that a bank
* cell uses. On: gate at VDD (NMOS) or 0 (PMOS), 1 mV across, both terminals swept together
* (node s, DC sweep). Off: gate at the other rail, 0.6 V across, at the worst end of the range.

vdd vdd 0 {vdd}
vs s 0 0.9

* --- on: each device from its own ammeter node d_k = s + 1 mV
* native NMOS 32/0.5 (mid-rail: VIN plates, Cf to OUT, Cs to VCM in mdac1_bank), 0.55..1.25 V
vdnat dnat s 1m
xnat dnat vdd s 0 sky130_fd_pr__nfet_03v3_nvt w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58
* mdac2_bank PO (the main OTA's load): native 24/0.7 with a PMOS-LVT 48/0.35, 0.55..1.25 V
vdpo dpo s 1m
xpon dpo vdd s 0 sky130_fd_pr__nfet_03v3_nvt w=24 l=0.7 ad=6.96 as=6.96 pd=48.58 ps=48.58
xpop dpo 0 s vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=0.35 ad=13.92 as=13.92 pd=96.58 ps=96.58
* mdac2_bank PT (top plates to VCM, in series with the load): native 16/0.5, 0.85..0.95 V
vdpt dpt s 1m
xpt dpt vdd s 0 sky130_fd_pr__nfet_03v3_nvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
* NMOS 16/0.15 (mdac1_bank: X plates to VCMX, X to the OTA input), 0.40..0.60 V
vdnx dnx s 1m
xnx dnx vdd s 0 sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58

* --- off: a held plate at one end of the range, the driven side at the other
* native 32/0.5, plate at 0.6 V, driven side at 1.2 V, and the reverse
vhn1 hn1 0 0.6
vfn1 fn1 0 1.2
xoffn1 fn1 0 hn1 0 sky130_fd_pr__nfet_03v3_nvt w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58
vhn2 hn2 0 1.2
vfn2 fn2 0 0.6
xoffn2 fn2 0 hn2 0 sky130_fd_pr__nfet_03v3_nvt w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58
* NMOS 16/0.15 at the X plate, which floats through the hold slot: plate at 0.5 V, far side
* 0.5 V + 0.3 V (a kick at X) and the reverse
vhx1 hx1 0 0.5
vfx1 fx1 0 0.8
xoffx1 fx1 0 hx1 0 sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
vhx2 hx2 0 0.5
vfx2 fx2 0 0.2
xoffx2 fx2 0 hx2 0 sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58

.control
set num_threads=1
dc vs 0.35 1.3 0.01
let vsw = v(s)
* on-resistance of each type within its own range
let r_nat = 1m / abs(i(vdnat))
let r_nx  = 1m / abs(i(vdnx))
let m_nat = (vsw ge 0.549) * (vsw le 1.251)
let m_nx  = (vsw ge 0.399) * (vsw le 0.601)
let ron_nat_ohm = vecmax(r_nat * m_nat)
let ron_nx_ohm  = vecmax(r_nx * m_nx)
let r_po = 1m / abs(i(vdpo))
let r_pt = 1m / abs(i(vdpt))
let m_pt = (vsw ge 0.849) * (vsw le 0.951)
let ron_po_ohm = vecmax(r_po * m_nat)
let ron_pt_ohm = vecmax(r_pt * m_pt)
let ron_max_ohm = ron_nat_ohm + (ron_nx_ohm - ron_nat_ohm) * (ron_nx_ohm gt ron_nat_ohm)
let ron_max_ohm = ron_max_ohm + (ron_po_ohm - ron_max_ohm) * (ron_po_ohm gt ron_max_ohm)
let ron_max_ohm = ron_max_ohm + (ron_pt_ohm - ron_max_ohm) * (ron_pt_ohm gt ron_max_ohm)
* leakage, nA (the same at every sweep point): a plate that floats (X) and a driven plate
let lkn = abs(i(vfn1))
let lkn = lkn + (abs(i(vfn2)) - lkn) * (abs(i(vfn2)) gt lkn)
let lkx = abs(i(vfx1))
let lkx = lkx + (abs(i(vfx2)) - lkx) * (abs(i(vfx2)) gt lkx)
let leak_nat_na = vecmax(lkn) * 1e9
let leak_na = vecmax(lkx) * 1e9
* a sweep that did not run leaves the vectors empty: print only measured values
if length(vsw) < 90
  echo "switch: the DC sweep did not complete"
  quit 1
end
echo "ron_nat_ohm = $&ron_nat_ohm"
echo "ron_nx_ohm = $&ron_nx_ohm"
echo "ron_po_ohm = $&ron_po_ohm"
echo "ron_pt_ohm = $&ron_pt_ohm"
echo "ron_max_ohm = $&ron_max_ohm"
echo "leak_nat_na = $&leak_nat_na"
echo "leak_na = $&leak_na"
.endc
.end
