# SIZES
# w and l as in the cells (w is the total), then the number of fingers drawn (resistors: the
# number of straight segments in series)
array set size {
    MB0   {16 1 4}      MB1  {16 1 4}      MB2  {5 2 1}       MB7  {2.5 2 1}
    MB8   {0.8 1.5 1}   MB9  {2.5 2 1}     MB10 {4 2 1}       CCN  {8 8 1}
    M0    {56 1 14}     M1   {36 0.5 4}    MK   {6.8 2 2}     MC   {7.2 0.5 4}
    MPC   {14 0.5 2}    M5   {10 2 2}      MSS  {1 0.5 1}     MDS  {3.6 0.5 2}
    CF    {7.7 7.7 1}   MCF  {5.4 0.5 3}   MDN  {3.4 2 1}     M2   {20 0.5 20}
    M3    {37.8 0.5 21} MVM  {8 1 2}       MVD  {1 0.5 1}     CVM  {8 8 1}
    SA    {0.42 0.9 1}  SB   {0.42 0.5 1}  SBD  {0.42 0.5 1}
    IR1P  {0.84 0.15 1} IR1N {0.42 0.15 1} NOP  {10 0.15 2}   NON  {4 0.15 1}
    IEP   {6 0.15 2}    IEN  {3 0.15 1}    EON  {9 0.15 3}    EOP  {18 0.35 3}
    EX    {1.5 0.15 1}  EM   {8 0.5 1}     DM1  {4 0.5 1}     RCT  {1 0.15 1}
    RON   {3 0.15 1}    ROP  {6 0.35 1}    RV   {2 0.15 1}
    RF    {0.35 27 1}   RZ   {0.35 4.2 1}  RCN1 {0.35 96.5 3} RCN2 {0.35 270.2 9}
    C1    {3.2 3.2}     C2   {6.3 6.3}
    BSX   {16 0.15 2}   BSV  {32 0.5 4}    BEX  {16 0.15 2}   BEF  {32 0.5 4}
    BER   {32 0.5 4}    CS   {15.66 15.66}
    PMA   {8 0.5 1}     POAN {8 0.7 1}     POAP {16 0.35 2}   PMS  {2 0.5 1}
    POS   {4 0.7 1}     CC   {12.5 12.5}
}

# DEVICES
# each section in drawing order, left to right: name size model drain gate source bulk;
# capacitors: name size top bottom; a bare name is a gap
set nfet sky130_fd_pr__nfet_01v8
set nlvt sky130_fd_pr__nfet_01v8_lvt
set nnat sky130_fd_pr__nfet_03v3_nvt
set pfet sky130_fd_pr__pfet_01v8
set plvt sky130_fd_pr__pfet_01v8_lvt
set rhpo sky130_fd_pr__res_high_po_0p35

set ota_bias_devices [subst {
    {XMB0 MB0 $pfet IBM IBM VDD VDD}
    {XMB1 MB1 $pfet VBN IBM VDD VDD}
    {XMVM MVM $pfet VM IBM VDD VDD}
    {XMB10 MB10 $pfet VBT VBT VDD VDD}
    {XMB8 MB8 $plvt VCP VCP VDD VDD}
    {XMDS MDS $pfet VBPL VBPL VDD VDD}
    {XMCF MCF $pfet VCF VBPL VDD VDD}
    {XCF CF $pfet VDD VBPLF VDD VDD}
    {XMB2 MB2 $nfet VBN VBN VSS VSS}
    {XCCN CCN $nfet VSS VCN VSS VSS}
    {XMB7 MB7 $nfet VCP VBN VSS VSS}
    {XMB9 MB9 $nfet VBT VBN VSS VSS}
    {XMVD MVD $nfet VM VM VSS VSS}
    {XCVM CVM $nfet VSS VM VSS VSS}
    {XMDN MDN $nfet VCF VCF VSS VSS}
    {XRF RF $rhpo VBPL VBPLF VSS}
    {XRCN1 RCN1 $rhpo VDD VCN VSS}
    {XRCN2 RCN2 $rhpo VCN VSS VSS}
    {XRCT RCT $nlvt CTL RST VBPLF VSS}
    {XSBD SBD $nnat CTL CKB CTL VSS}
    {XSBP2 SA $nnat VBPLF CKB BP VSS}
    {XSBP1 SB $nnat CTL CK BP VSS}
    {XSBN1 SB $nnat CTL CK BN VSS}
    {XSBN2 SA $nnat VBPLF CKB BN VSS}
    {XRZP RZ $rhpo V1P MP VSS}
    {XRZN RZ $rhpo V1N MN VSS}
}]
# the Miller pairs sit between the two parts, next to Rz; the reset logic sits by the
# equalizing switches and the V1 dummies, because EQ must be off before X meets a bank and EQB
# must swing within ORST's 0.7 ns pulse (with EQB spanning the OTA it carried 56 fF). XEX is drawn as two
# mirrored halves (EX is half the cell's width): with one device, the gate strap ran beside the
# XN strap only, and EQ's fall left 1.5 fC more on XN than on XP (about 3 mV of output offset)
set ota_devices [subst {
    {XM3P M3 $pfet OUTP CTL VDD VDD}
    {XM2P M2 $nfet OUTP V1P VSS VSS}
    {XSAP1 SA $nnat OUTP CK AP VSS}
    {XSAP2 SA $nnat VCM CKB AP VSS}
    {XROPP ROP $plvt OUTP RSTN VCM VDD}
    {XROPN RON $nlvt OUTP RST VCM VSS}
    {XMSSP MSS $nfet VBPL V1P VSS VSS}
    {XM5P M5 $pfet TP VBT VDD VDD}
    {XMPCP MPC $plvt V1P VCP TP VDD}
    {XMCP MC $nfet V1P VCN FP VSS}
    {XMKP MK $nfet FP VCF VSS VSS}
    {XM0 M0 $pfet TAIL IBM VDD VDD}
    {input_pair}
    {XEXP EX $nfet XP EQ XN VSS}
    {XEXN EX $nfet XN EQ XP VSS}
    {XRVP RV $nlvt V1P RST VM VSS}
    {XDM1P DM1 $nnat V1P EQB V1P VSS}
    {XEM EM $nnat V1P EQ V1N VSS}
    {XDM1N DM1 $nnat V1N EQB V1N VSS}
    {XRVN RV $nlvt V1N RST VM VSS}
    {XEON EON $nlvt OUTP EQ OUTN VSS}
    {XEOP EOP $plvt OUTP EQB OUTN VDD}
    {XIEN IEN $nfet EQ EQB VSS VSS}
    {XIEP IEP $pfet EQ EQB VDD VDD}
    {XNON1 NON $nfet EQB ORST VSS VSS}
    {XNON2 NON $nfet EQB RST VSS VSS}
    {XNOP1 NOP $pfet NO1 ORST VDD VDD}
    {XNOP2 NOP $pfet EQB RST NO1 VDD}
    {XIR1N IR1N $nfet RST RSTN VSS VSS}
    {XIR1P IR1P $pfet RST RSTN VDD VDD}
    {XMKN MK $nfet FN VCF VSS VSS}
    {XMCN MC $nfet V1N VCN FN VSS}
    {XMPCN MPC $plvt V1N VCP TN VDD}
    {XM5N M5 $pfet TN VBT VDD VDD}
    {XMSSN MSS $nfet VBPL V1N VSS VSS}
    {XRONN RON $nlvt OUTN RST VCM VSS}
    {XRONP ROP $plvt OUTN RSTN VCM VDD}
    {XSAN2 SA $nnat VCM CKB AN VSS}
    {XSAN1 SA $nnat OUTN CK AN VSS}
    {XM2N M2 $nfet OUTN V1N VSS VSS}
    {XM3N M3 $pfet OUTN CTL VDD VDD}
}]
set ota_capacitors {
    {XC2P C2 AP BP} {XC1P C1 OUTP CTL} {XC1N C1 OUTN CTL} {XC2N C2 AN BN}
}

# input pair: four units a side in common centroid, shorted dummies at the ends
set pair_order {D A B B A A B B A D}
set pair_sides [subst {
    A {XM1P $plvt FN XP TAIL VDD}
    B {XM1N $plvt FP XN TAIL VDD}
    D {XM1D $plvt VDD VDD VDD VDD}
}]

set bank_devices [subst {
    {XMSVSP BSV $nnat BSP SV VINP VSS}
    {XMSVFP BSV $nnat BFP SV VINP VSS}
    {XMEFP BEF $nnat BFP EV OUTP VSS}
    {XMEPP BER $nnat BSP EP REFP VSS}
    {XMEMP BER $nnat BSP EM REFN VSS}
    {XMEZP BER $nnat BSP EZ VCM VSS}
    {XMSXP BSX $nfet TXP SX VCMX VSS}
    {XMEXP BEX $nfet TXP EV XP VSS}
    {XMDXP BEX $nfet TXP VSS XN VSS}
    {XMDXN BEX $nfet TXN VSS XP VSS}
    {XMEXN BEX $nfet TXN EV XN VSS}
    {XMSXN BSX $nfet TXN SX VCMX VSS}
    {XMEZN BER $nnat BSN EZ VCM VSS}
    {XMEMN BER $nnat BSN EM REFP VSS}
    {XMEPN BER $nnat BSN EP REFN VSS}
    {XMEFN BEF $nnat BFN EV OUTN VSS}
    {XMSVFN BSV $nnat BFN SV VINN VSS}
    {XMSVSN BSV $nnat BSN SV VINN VSS}
}]
# Cs and Cf side by side; the three banks make one array at one pitch, with a dummy unit at
# each end
set bank_capacitors {{XCSP CS TXP BSP} {XCFP CS TXP BFP} {XCFN CS TXN BFN} {XCSN CS TXN BSN}}
set dummy_capacitors {{XCD CS VSS VSS}}
set no_devices {}

set pair_devices [subst {
    {XOSP POS $nnat COP PS SOP VSS}
    {XOAPN POAN $nnat COP PO OUTP VSS}
    {XOAPP POAP $plvt COP POB OUTP VDD}
    {XMSP PMS $nnat CMP PS VM VSS}
    {XMAP PMA $nnat CMP PO MP VSS}
    {XMAN PMA $nnat CMN PO MN VSS}
    {XMSN PMS $nnat CMN PS VM VSS}
    {XOANP POAP $plvt CON POB OUTN VDD}
    {XOANN POAN $nnat CON PO OUTN VSS}
    {XOSN POS $nnat CON PS SON VSS}
}]
set pair_capacitors {{XCCP CC COP CMP} {XCCN CC CON CMN}}
set no_capacitors {}

# PITCHES (um)
set device_gap 0.3
set device_margin 0.5
set strap_offset 0.33
set track_pitch 0.8
set capacitor_space 3.0
set capacitor_clearance 2.2
# the bank array's pitch: a bank's switches span four units
set bank_pitch 23.4

# SECTIONS
# instance, its devices and capacitors, its ports as connected (local global ...); nets not
# listed are the instance's own and share a track with the same net of its siblings. The OTA's
# CMFB capacitors sit over its device section, so that OUT's tracks begin at the Miller pairs.
set bank_ports {VINP INP VINN INN XP XP XN XN OUTP OUTP OUTN OUTN REFP REFP REFN REFN
    VCM VCM VCMX VCMX VDD VDD VSS VSS}
set pair_ports {MP MP MN MN OUTP OUTP OUTN OUTN SOP SOP SON SON VM VM VDD VDD VSS VSS}
set sections [list \
    [list xota ota_bias_devices no_capacitors 0 {}] \
    [list xpair0 pair_devices pair_capacitors 0 [concat $pair_ports {PO MO0 POB MOB0 PS MS0}]] \
    [list xpair1 pair_devices pair_capacitors 0 [concat $pair_ports {PO MO1 POB MOB1 PS MS1}]] \
    [list xpair2 pair_devices pair_capacitors 0 [concat $pair_ports {PO MO2 POB MOB2 PS MS2}]] \
    [list xpair3 pair_devices pair_capacitors 0 [concat $pair_ports {PO MO3 POB MOB3 PS MS3}]] \
    [list xota ota_devices ota_capacitors 0 {}] \
    [list xdummy0 no_devices dummy_capacitors $bank_pitch {VSS VSS}] \
    [list xbank0 bank_devices bank_capacitors $bank_pitch [concat $bank_ports {SX SX0 SV SV0 EV EV0 EP EP0 EM EM0 EZ EZ0}]] \
    [list xbank1 bank_devices bank_capacitors $bank_pitch [concat $bank_ports {SX SX1 SV SV1 EV EV1 EP EP1 EM EM1 EZ EZ1}]] \
    [list xbank2 bank_devices bank_capacitors $bank_pitch [concat $bank_ports {SX SX2 SV SV2 EV EV2 EP EP2 EM EM2 EZ EZ2}]] \
    [list xdummy1 no_devices dummy_capacitors $bank_pitch {VSS VSS}] \
]

# TRACKS
# bottom (next to the devices) to top (next to the capacitors); "-" is an empty track. Straps
# rise to their own track and capacitor leads come down to theirs. The X tracks lie next to the
# devices: with X at the top, each bank's X switch ran its top-plate strap between its two X
# straps across the whole channel (17 fF of X to top plate, 7 mV of residue error). Straps that
# cross X cross XP and XN alike. A net named again above its own track is a shield, joined to it
# at both ends of the channel.
set tracks {
    VSS - XP - VSS - XN - VSS -
    VDD IBM VBN RA VCN RB VCP VBT TAIL TP TN VCF VBPL VBPLF - EQB - NO1 RST RSTN EQ ORST CK CKB
    SX SV EV EP EM EZ PO POB PS SOP SON VM INP INN REFP REFN VCMX CTL AP BP AN BN
    COP CON CMP CMN FP FN - V1P - VSS - V1N - MP - MN - VCM - BSP - BSN - BFP OUTP - VSS - OUTN BFN -
    VSS - TXP - VSS - TXN - VSS
}
array set track_height {VDD 2.0 VSS 2.0}

set ports {VDD VSS INP INN XP XN OUTP OUTN MP MN SOP SON REFP REFN VCM VCMX IBM ORST RSTN
    CK CKB SX0 SV0 EV0 EP0 EM0 EZ0 SX1 SV1 EV1 EP1 EM1 EZ1 SX2 SV2 EV2 EP2 EM2 EZ2
    MO0 MOB0 MS0 MO1 MOB1 MS1 MO2 MOB2 MS2 MO3 MOB3 MS3}

# HELPERS
# Coordinates are integers in Magic's internal unit of 0.005 um.
proc u {microns} { return [expr {int(round($microns * 200.0))}] }
proc um {units} { return [format %.3fum [expr {$units / 200.0}]] }
proc rect {x0 y0 x1 y1} { box values [um $x0] [um $y0] [um $x1] [um $y1] }
proc paint_rect {layer x0 y0 x1 y1} {
    rect [expr {min($x0, $x1)}] [expr {min($y0, $y1)}] [expr {max($x0, $x1)}] [expr {max($y0, $y1)}]
    paint $layer
}

# Vias grow their metals along the strap, so that straps 0.48 um apart keep their spacing.
proc via1 {x y} {
    rect [expr {$x - 26}] [expr {$y - 26}] [expr {$x + 26}] [expr {$y + 26}]
    paint via1
    rect [expr {$x - 26}] [expr {$y - 38}] [expr {$x + 26}] [expr {$y + 38}]
    paint m2
    paint m1
}
proc via2 {x y} {
    rect [expr {$x - 28}] [expr {$y - 28}] [expr {$x + 28}] [expr {$y + 28}]
    sky130::via2_draw
}
proc via3 {x y} {
    rect [expr {$x - 32}] [expr {$y - 32}] [expr {$x + 32}] [expr {$y + 32}]
    sky130::via3_draw
}

# The generated cell's own rectangles, by layer, and its fixed bounding box.
proc cell_shapes {instance} {
    set def [instance list celldef $instance]
    writeall force $def
    set handle [open $def.mag]
    set text [read $handle]
    close $handle
    set shapes [dict create]
    set layer ""
    foreach line [split $text "\n"] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x0 y0 x1 y1]} {
            dict lappend shapes $layer [list $x0 $y0 $x1 $y1]
        }
        if {[regexp {^string FIXED_BBOX (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x0 y0 x1 y1]} {
            dict set shapes fixed [list $x0 $y0 $x1 $y1]
        }
    }
    return $shapes
}

proc shift {instance dx dy} {
    select cell $instance
    if {$dx} { move [expr {$dx > 0 ? "e" : "w"}] [um [expr {abs($dx)}]] }
    if {$dy} { move [expr {$dy > 0 ? "n" : "s"}] [um [expr {abs($dy)}]] }
    select clear
}

proc shapes_of {shapes pattern} {
    set found {}
    dict for {layer list} $shapes {
        if {[regexp $pattern $layer]} { set found [concat $found $list] }
    }
    return $found
}

# pins: net, x, y, layer of the connection (m2 strap up from a via1, m4 riser down)
set pins {}
proc pin {net x y layer} {
    global pins
    lappend pins [list $net $x $y $layer]
}

# PLACEMENT
# A transistor hangs from the row's top edge; its guard ring is tied on the right, its gates
# A device's guard ring is tied at its top right corner to the bulk strap.
proc tie_ring {ring_x ring_y bulk_x bulk} {
    paint_rect m1 [expr {$ring_x - 5}] [expr {$ring_y - 23}] [expr {$bulk_x + 26}] [expr {$ring_y + 23}]
    via1 $bulk_x $ring_y
    pin $bulk $bulk_x $ring_y m2
}

# are joined on the left, and every source and drain strip gets its own strap.
proc place_fet {instance model w l fingers drain gate source bulk x top} {
    set finger [expr {double($w) / $fingers}]
    rect 0 0 0 0
    magic::gencell sky130::$model $instance w $finger l $l nf $fingers guard 1 topc 1 botc 0 viagt 100
    set shapes [cell_shapes $instance]
    lassign [dict get $shapes fixed] fx0 fy0 fx1 fy1
    set left [expr {$x + [u $::device_margin]}]
    set ox [expr {$left + 17 - $fx0}]
    set oy [expr {$top - 17 - $fy1}]
    shift $instance [expr {$ox + $fx0}] [expr {$oy + $fy0}]
    set ring_left [expr {$ox + $fx0 - 17}]
    set ring_right [expr {$ox + $fx1 + 17}]
    set gate_x [expr {$ring_left - [u $::strap_offset]}]

    # Neighbouring PMOS wells are joined, since their gap is under the well spacing.
    set wells [shapes_of $shapes {^nwell$}]
    if {[llength $wells] && [llength $::last_well]} {
        lassign $::last_well x0 y0 y1
        set y2 [expr {$oy + [tcl::mathfunc::min {*}[lmap r $wells {lindex $r 1}]]}]
        set y3 [expr {$oy + [tcl::mathfunc::max {*}[lmap r $wells {lindex $r 3}]]}]
        paint_rect nwell $x0 [expr {max($y0, $y2)}] [expr {$ox + [tcl::mathfunc::min {*}[lmap r $wells {lindex $r 0}]]}] [expr {min($y1, $y3)}]
    }
    set ::last_well {}
    if {[llength $wells]} {
        set ::last_well [list [expr {$ox + [tcl::mathfunc::max {*}[lmap r $wells {lindex $r 2}]]}] \
            [expr {$oy + [tcl::mathfunc::min {*}[lmap r $wells {lindex $r 1}]]}] \
            [expr {$oy + [tcl::mathfunc::max {*}[lmap r $wells {lindex $r 3}]]}]]
    }
    set bulk_x [expr {$ring_right + [u $::strap_offset]}]

    set strips [lsort -integer -index 0 [lmap r [shapes_of $shapes {^(mv)?[np]diffc$}] {
        lassign $r x0 y0 x1 y1
        list [expr {$ox + ($x0 + $x1) / 2}] [expr {$oy + ($y0 + $y1) / 2}] [expr {$oy + $y0}] [expr {$oy + $y1}]
    }]]
    set index 0
    foreach strip $strips {
        lassign $strip sx sy
        via1 $sx $sy
        pin [expr {$index % 2 ? $drain : $source}] $sx $sy m2
        incr index
    }

    set middle [lindex [lindex $strips 0] 1]
    set bars {}
    foreach side {top bottom} {
        set contacts [lmap r [shapes_of $shapes {^polycont$}] {
            lassign $r x0 y0 x1 y1
            if {($side eq "top") != ($oy + $y0 > $middle)} continue
            list [expr {$ox + $x0 - 12}] [expr {$oy + $y0 - 6}] [expr {$ox + $x1 + 12}] [expr {$oy + $y1 + 6}]
        }]
        if {![llength $contacts]} continue
        # the bar runs on past the last strip, so that every strap crosses it alike
        set x1 [tcl::mathfunc::max {*}[lmap c $contacts {lindex $c 2}] [expr {[lindex $strips end 0] + 40}]]
        lassign [lindex $contacts 0] -> y0 -> y1
        paint_rect m1 [expr {$gate_x - 26}] $y0 $x1 $y1
        lappend bars [list $y0 $y1]
    }
    set gate_y [expr {([lindex $bars 0 0] + [lindex $bars 0 1]) / 2}]
    if {[llength $bars] > 1} {
        paint_rect m1 [expr {$gate_x - 26}] [lindex $bars 1 0] [expr {$gate_x + 26}] [lindex $bars 0 1]
    }
    via1 $gate_x $gate_y
    pin $gate $gate_x $gate_y m2

    tie_ring [expr {$ox + $fx1}] [expr {$oy + $fy1}] $bulk_x $bulk
    return [expr {$ring_right + [u $::device_margin]}]
}

# A resistor stands in its ring; its lower end is led out to the left.
proc place_resistor {instance model w l top_net bottom_net bulk x top} {
    rect 0 0 0 0
    magic::gencell sky130::$model $instance l $l guard 1 viagt 100
    set shapes [cell_shapes $instance]
    lassign [dict get $shapes fixed] fx0 fy0 fx1 fy1
    set left [expr {$x + [u $::device_margin]}]
    set ox [expr {$left + 17 - $fx0}]
    set oy [expr {$top - 17 - $fy1}]
    shift $instance [expr {$ox + $fx0}] [expr {$oy + $fy0}]
    set ::last_well {}
    set ring_left [expr {$ox + $fx0 - 17}]
    set ring_right [expr {$ox + $fx1 + 17}]
    set left_x [expr {$ring_left - [u $::strap_offset]}]
    set bulk_x [expr {$ring_right + [u $::strap_offset]}]

    set ends [lsort -integer -decreasing -index 1 [lmap r [shapes_of $shapes {^xpolycontact$}] {
        lassign $r x0 y0 x1 y1
        list [expr {$ox + ($x0 + $x1) / 2}] [expr {$oy + ($y0 + $y1) / 2}]
    }]]
    lassign [lindex $ends 0] tx ty
    via1 $tx $ty
    pin $top_net $tx $ty m2
    lassign [lindex $ends 1] bx by
    paint_rect m1 [expr {$left_x - 26}] [expr {$by - 23}] $bx [expr {$by + 23}]
    via1 $left_x $by
    pin $bottom_net $left_x $by m2

    tie_ring [expr {$ox + $fx1}] [expr {$oy + $fy1}] $bulk_x $bulk
    return [expr {$ring_right + [u $::device_margin]}]
}

# A MIM unit sits above the channel; both plates are led down in metal4.
proc place_capacitor {instance w l top_net bottom_net x bottom} {
    rect 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $instance w $w l $l
    set shapes [cell_shapes $instance]
    set metal3 [lindex [shapes_of $shapes {^metal3$}] 0]
    set x0 [tcl::mathfunc::min {*}[lmap r [shapes_of $shapes {^metal3$}] {lindex $r 0}]]
    set y0 [tcl::mathfunc::min {*}[lmap r [shapes_of $shapes {^metal3$}] {lindex $r 1}]]
    set ox [expr {$x - $x0}]
    set oy [expr {$bottom - $y0}]
    lassign [dict get $shapes fixed] fx0 fy0
    shift $instance [expr {$ox + $fx0}] [expr {$oy + $fy0}]
    lassign [lindex [shapes_of $shapes {^mimcapcontact$}] 0] px0 py0 px1 py1
    set top_x [expr {$ox + ($px0 + $px1) / 2}]
    pin $top_net $top_x [expr {$oy + $py0 + 60}] m4
    lassign [lindex [shapes_of $shapes {^via3$}] 0] vx0 vy0 vx1 vy1
    set bottom_x [expr {$ox + ($vx0 + $vx1) / 2}]
    pin $bottom_net $bottom_x [expr {$oy + $vy0 + 60}] m4
}

# CORE
set out build/layout
file mkdir $out
cd $out
foreach file [glob -nocomplain *.mag] { file delete $file }
load mdac1_core
snap internal

proc global_net {net map instance} {
    if {[dict exists $map $net]} { return [dict get $map $net] }
    if {$instance eq "xota"} { return $net }
    return ${instance}_$net
}

set row_top 0
set last_well {}
set x 0
set section_spans {}
foreach section $sections {
    lassign $section instance device_list capacitor_list pitch port_map
    set map [dict create {*}$port_map]
    set start $x
    foreach device [set $device_list] {
        if {$device eq "input_pair"} {
            set unit 0
            foreach letter $pair_order {
                lassign [dict get $pair_sides $letter] name model d g s b
                lassign $size(M1) w l fingers
                set x [place_fet ${name}_$unit $model [expr {double($w) / $fingers}] $l 1 $d $g $s $b $x $row_top]
                set x [expr {$x + [u $device_gap]}]
                incr unit
            }
            continue
        }
        lassign $device name key model d g s b
        set nets [lmap net [list $d $g $s $b] {global_net $net $map $instance}]
        if {[string match *res_* $model]} {
            lassign $size($key) w l segments
            lassign $nets top_net bottom_net bulk
            set upper $top_net
            for {set segment 1} {$segment <= $segments} {incr segment} {
                set lower [expr {$segment < $segments ? "${name}_$segment" : $bottom_net}]
                set length [format %.2f [expr {double($l) / $segments}]]
                set x [place_resistor ${instance}_$name$segment $model $w $length $upper $lower $bulk $x $row_top]
                set x [expr {$x + [u $device_gap]}]
                set upper $lower
            }
            continue
        } else {
            lassign $size($key) w l fingers
            set x [place_fet ${instance}_$name $model $w $l $fingers {*}$nets $x $row_top]
        }
        set x [expr {$x + [u $device_gap]}]
    }
    set width 0
    foreach capacitor [set $capacitor_list] {
        lassign $capacitor name key
        set width [expr {$width + max([u $pitch], [u [lindex $size($key) 0]] + [u $capacitor_space])}]
    }
    if {$pitch && $x - $start > $width} { error "$instance: the devices are wider than the capacitor array ([um [expr {$x - $start}]] > [um $width])" }
    set x [expr {max($x, $start + $width)}]
    lappend section_spans [list $instance $start $x]
    puts "section $instance from [um $start] to [um $x]"
}

# channel
set track_y [dict create]
set shields {}
set y [expr {$row_top + [u 1.0]}]
foreach name $tracks {
    set first [expr {![dict exists $track_y $name]}]
    set height [expr {[info exists track_height($name)] && $first ? $track_height($name) : 0.4}]
    set y [expr {$y + [u [expr {$height / 2}]]}]
    if {$name eq "-"} {
    } elseif {$first} {
        dict set track_y $name [list $y [u [expr {$height / 2}]]]
    } else {
        lappend shields [list $name $y]
    }
    set y [expr {$y + [u [expr {$height / 2 + $track_pitch - 0.4}]]}]
}
set channel_top $y
set capacitor_bottom [expr {$channel_top + [u $capacitor_clearance]}]

foreach span $section_spans section $sections {
    lassign $span instance start end
    lassign $section -> -> capacitor_list pitch port_map
    set map [dict create {*}$port_map]
    set width 0
    foreach capacitor [set $capacitor_list] {
        lassign $capacitor name key
        set width [expr {$width + max([u $pitch], [u [lindex $size($key) 0]] + [u $capacitor_space])}]
    }
    set cx [expr {$instance eq "xota" ? $start : ($start + $end - $width) / 2}]
    foreach capacitor [set $capacitor_list] {
        lassign $capacitor name key top bottom
        lassign $size($key) w l
        set step [expr {max([u $pitch], [u $w] + [u $capacitor_space])}]
        place_capacitor ${instance}_$name $w $l [global_net $top $map $instance] [global_net $bottom $map $instance] \
            [expr {$cx + ($step - [u $w] - [u $capacitor_space]) / 2}] $capacitor_bottom
        set cx [expr {$cx + $step}]
    }
}

# Each net's track runs from its first pin to its last. Nets of the sibling instances share a
# track name, so their spans must not meet.
proc track_of {net} {
    global track_y
    if {[dict exists $track_y $net]} { return $net }
    # the joints of a segmented resistor alternate between two tracks
    if {[regexp {^XR\w+_(\d+)$} $net -> joint]} { return [expr {$joint % 2 ? "RA" : "RB"}] }
    regsub {^x(bank|pair)\d_} $net {} local
    regsub {^(SX|SV|EV|EP|EM|EZ)\d$} $local {\1} local
    regsub {^MO(\d)$} $local {PO} local
    regsub {^MOB(\d)$} $local {POB} local
    regsub {^MS(\d)$} $local {PS} local
    if {![dict exists $track_y $local]} { error "no track for $net" }
    return $local
}

set spans [dict create]
foreach p $pins {
    lassign $p net px
    if {[dict exists $spans $net]} {
        lassign [dict get $spans $net] x0 x1
        dict set spans $net [list [expr {min($x0, $px)}] [expr {max($x1, $px)}]]
    } else {
        dict set spans $net [list $px $px]
    }
}
# The P and N tracks of the banks' pairs span alike, so that every strap or lead that crosses one
# crosses the other: a crossing then couples both halves equally. The OTA's own pairs keep their
# short tracks (V1 is a pole of the loop).
set pairs {XP XN TXP TXN BSP BSN BFP BFN OUTP OUTN INP INN REFP REFN}
dict for {net span} $spans {
    set local [track_of $net]
    set at [lsearch -exact $pairs $local]
    if {$at < 0 || $at % 2} continue
    set partner [string replace $net end-[expr {[string length $local] - 1}] end [lindex $pairs [expr {$at + 1}]]]
    if {![dict exists $spans $partner]} continue
    lassign $span x0 x1
    lassign [dict get $spans $partner] x2 x3
    set union [list [expr {min($x0, $x2)}] [expr {max($x1, $x3)}]]
    dict set spans $net $union
    dict set spans $partner $union
}

# X reaches back over the OTA's P half too, so that OUTP's straps cross it as often as OUTN's:
# with X starting at the input pair, only the N half's output straps crossed it (X 1.94 fF to
# OUTN against 0.71 to OUTP, a negative share of Cf: +0.13 % of gain)
set ota_start [lindex [lsearch -index 0 -all -inline $section_spans xota] end 1]
foreach net {XP XN} {
    lassign [dict get $spans $net] x0 x1
    dict set spans $net [list [expr {min($x0, $ota_start)}] $x1]
}

set taken [dict create]
dict for {net span} $spans {
    set name [track_of $net]
    lassign $span x0 x1
    foreach other [expr {[dict exists $taken $name] ? [dict get $taken $name] : {}}] {
        lassign $other x2 x3
        if {$x0 <= $x3 + 200 && $x2 <= $x1 + 200} { error "track $name: spans of $net overlap" }
    }
    dict lappend taken $name $span
    lassign [dict get $track_y $name] ty half
    paint_rect m3 [expr {$x0 - 80}] [expr {$ty - $half}] [expr {$x1 + 80}] [expr {$ty + $half}]
}

set left [tcl::mathfunc::min {*}[lmap p $pins {lindex $p 1}]]
set right [tcl::mathfunc::max {*}[lmap p $pins {lindex $p 1}]]
foreach shield $shields {
    lassign $shield name sy
    lassign [dict get $track_y $name] ny half
    paint_rect m3 [expr {$left - 600}] [expr {$ny - $half}] [expr {$right + 600}] [expr {$ny + $half}]
    paint_rect m3 [expr {$left - 600}] [expr {$sy - 40}] [expr {$right + 600}] [expr {$sy + 40}]
    foreach end [list [expr {$left - 400}] [expr {$right + 400}]] {
        via2 $end $sy
        paint_rect m2 [expr {$end - 28}] $ny [expr {$end + 28}] $sy
        via2 $end $ny
    }
}

foreach p $pins {
    lassign $p net px py layer
    lassign [dict get $track_y [track_of $net]] ty
    if {$layer eq "m2"} {
        paint_rect m2 [expr {$px - 28}] $py [expr {$px + 28}] [expr {$ty + 38}]
        via2 $px $ty
    } else {
        paint_rect m4 [expr {$px - 40}] $py [expr {$px + 40}] [expr {$ty - 33}]
        via3 $px $ty
    }
}

# PORTS
set index 1
foreach name $ports {
    lassign [dict get $spans $name] x0
    lassign [dict get $track_y [track_of $name]] ty
    rect [expr {$x0 - 80}] [expr {$ty - 20}] [expr {$x0 - 40}] [expr {$ty + 20}]
    label $name c metal3
    port make $index
    incr index
}

select top cell
save mdac1_core
writeall force
gds write mdac1_core.gds
quit -noprompt
