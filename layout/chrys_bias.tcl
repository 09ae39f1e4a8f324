# chrys_bias layout: replica bias, V-to-I converter and gear-shift filter
#
# Rows of kit devices with their own guard rings, bottoms on a supply rail. Every signal leaves
# a device on a vertical metal3 stub in the gap beside it and lands on a metal2 track in the
# channel that the row faces. Nets that reach more than one channel run on metal3 spines at the
# left edge. PMOS rows are flipped, so each PMOS row and the NMOS row below share a channel.

drc off
units internal
snap internal
load chrys_bias -force
box values 0 0 0 0

set gds_out [expr {[info exists env(LAYOUT_GDS)] ? $env(LAYOUT_GDS) : "chrys_bias.gds"}]

# internal units are 5 nm
proc um {value} {return [expr {int(round($value * 200.0))}]}

proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

proc via12 {x y} {
    rect m1 [expr {$x - 26}] [expr {$y - 36}] [expr {$x + 26}] [expr {$y + 36}]
    rect m2 [expr {$x - 36}] [expr {$y - 26}] [expr {$x + 36}] [expr {$y + 26}]
    rect via1 [expr {$x - 26}] [expr {$y - 26}] [expr {$x + 26}] [expr {$y + 26}]
}

proc via23 {x y} {
    rect m2 [expr {$x - 28}] [expr {$y - 38}] [expr {$x + 28}] [expr {$y + 38}]
    rect m3 [expr {$x - 38}] [expr {$y - 38}] [expr {$x + 38}] [expr {$y + 38}]
    rect via2 [expr {$x - 28}] [expr {$y - 28}] [expr {$x + 28}] [expr {$y + 28}]
}

proc via34 {x y} {
    rect m3 [expr {$x - 50}] [expr {$y - 50}] [expr {$x + 50}] [expr {$y + 50}]
    rect m4 [expr {$x - 40}] [expr {$y - 40}] [expr {$x + 40}] [expr {$y + 40}]
    rect via3 [expr {$x - 32}] [expr {$y - 32}] [expr {$x + 32}] [expr {$y + 32}]
}

proc vstub {x y1 y2} {
    rect m3 [expr {$x - 38}] [expr {min($y1, $y2) - 38}] [expr {$x + 38}] [expr {max($y1, $y2) + 38}]
}

# device cells

set cell_count 0

proc read_geometry {file} {
    set geometry [dict create]
    set layer ""
    set channel [open $file]
    while {[gets $channel line] >= 0} {
        if {[regexp {^<< (\S+) >>} $line -> layer]} {continue}
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            dict lappend geometry $layer [list $x1 $y1 $x2 $y2]
        }
    }
    close $channel
    return $geometry
}

proc bounds {rects} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach r $rects {
        set x1 [expr {min($x1, [lindex $r 0])}]
        set y1 [expr {min($y1, [lindex $r 1])}]
        set x2 [expr {max($x2, [lindex $r 2])}]
        set y2 [expr {max($y2, [lindex $r 3])}]
    }
    return [list [expr {int($x1)}] [expr {int($y1)}] [expr {int($x2)}] [expr {int($y2)}]]
}

# Draws one kit device in a cell of its own and reads back where its contacts are:
# diffusion columns, top gate contacts, resistor heads, the guard ring and its bottom metal1.
proc device_cell {model params} {
    global cells cell_count
    set key "$model $params"
    if {[info exists cells($key)]} {return $cells($key)}
    set name "[string map {sky130_fd_pr__ {}} $model]_[incr cell_count]"
    cellname create $name
    pushstack $name
    box values 0 0 0 0
    sky130::${model}_draw [dict merge [sky130::${model}_defaults] $params]
    save $name
    popstack
    set geometry [read_geometry $name.mag]

    set info [dict create name $name]
    if {[dict exists $geometry mimcap]} {
        dict set info m3 [bounds [dict get $geometry metal3]]
        dict set info m4 [bounds [dict get $geometry metal4]]
        set cells($key) $info
        return $info
    }
    dict set info ring [bounds [dict get $geometry locali]]
    set columns {}
    set pads {}
    set top_heads {}
    set bottom_heads {}
    foreach layer {pdiffc ndiffc polycont xpolycontact} {
        if {![dict exists $geometry $layer]} {continue}
        foreach r [dict get $geometry $layer] {
            lassign $r x1 y1 x2 y2
            set xc [expr {($x1 + $x2) / 2}]
            switch $layer {
                xpolycontact {
                    # the head's metal1 stands 12 beyond its contact along the segment
                    if {$y1 > 0} {
                        lappend top_heads [list $xc [expr {$y1 + 5}] [expr {$y2 - 6}]]
                    } else {
                        lappend bottom_heads [list $xc [expr {$y1 + 6}] [expr {$y2 - 5}]]
                    }
                }
                polycont {lappend pads [list [expr {$x1 - 12}] [expr {$y1 - 6}] [expr {$x2 + 12}] [expr {$y2 + 6}]]}
                default {lappend columns [list $xc [expr {$y1 - 12}] [expr {$y2 + 12}]]}
            }
        }
    }
    dict set info columns [lsort -integer -index 0 $columns]
    dict set info pads [lsort -integer -index 0 $pads]
    dict set info top_heads [lsort -integer -index 0 $top_heads]
    dict set info bottom_heads [lsort -integer -index 0 $bottom_heads]

    # the guard ring's bottom metal1 reaches up to here
    set ring_bottom [lindex [dict get $info ring] 1]
    set ring_m1_top $ring_bottom
    foreach r [dict get $geometry metal1] {
        if {[lindex $r 1] < $ring_bottom + 20} {
            set ring_m1_top [expr {max($ring_m1_top, [lindex $r 3])}]
        }
    }
    dict set info ring_m1_top $ring_m1_top
    set cells($key) $info
    return $info
}

proc mos_cell {model w l nf} {
    return [device_cell sky130_fd_pr__$model [list w $w l $l nf $nf botc 0 viagb 100]]
}

proc chain_cell {w l n} {
    return [device_cell sky130_fd_pr__res_high_po_0p35 [list w $w l $l nx $n viagb 100]]
}

# Rows. Each element is one of
#   mos NAME MODEL W L NF DRAIN GATE SOURCE ?self|dummy|top?   (W per finger)
#   chain NAME W L SEGMENTS {POSITION NET ...}
#   space MICRONS, or over CHAIN INTERVAL to centre the next device over a chain
# A chain is a row of straight res_high_po segments joined in metal1 into one serpentine; a
# POSITION p is the top of the serpentine between segments p-1 and p, where a net leaves it.
# "self" ties the device's own well to its source, "dummy" ties every terminal to the ring, and
# "top" hangs a small device from the channel side of a tall row, so its stubs stay short.

set rows(P1) {
    {mos DUMP1A pfet_01v8 4 0.5 1 VDD VDD VDD dummy}
    {mos MINVP pfet_01v8 1 0.15 1 ENB EN VDD}
    {mos MNANDP1 pfet_01v8 1 0.15 1 BYP EN VDD}
    {mos MNANDP2 pfet_01v8 1 0.15 1 BYP FILT VDD}
    {mos MBYPBP pfet_01v8 0.42 8 1 BYPB BYP VDD}
    {mos MOFFIOTA pfet_01v8 1 0.15 1 IOTA EN VDD}
    {mos MDIODE pfet_01v8 4 0.5 8 IOTA IOTA VDD}
    {mos MTAILA pfet_01v8 4 0.5 2 CSA IOTA VDD}
    {mos MTAILB pfet_01v8 4 0.5 2 CSB IOTA VDD}
    {mos MFEED pfet_01v8 4 0.5 4 NB IOTA VDD}
    {mos MPD pfet_01v8 6 1 8 PD PD VDD}
    {mos MPO pfet_01v8 6 1 16 VCI PD VDD}
    {mos MOFFVCI pfet_01v8 1 0.15 1 VCI EN VDD}
    {mos MPASS pfet_01v8_lvt 4 0.5 1 PX VCI VDD}
    {mos MPULL pfet_01v8 0.42 0.5 1 PX EN VDD}
    {mos MSW pfet_01v8 4 0.15 1 VR ENB PX}
    {mos DUMP1B pfet_01v8 4 0.5 1 VDD VDD VDD dummy}
}

# A2's input pair, common centroid, each half in a well of its own source
set rows(PA) {
    {mos DUMA1 pfet_01v8_lvt 4 0.5 1 VDD VDD VDD dummy}
    {mos MA2A_1 pfet_01v8_lvt 4 0.5 1 DA VCTRL CSA self}
    {mos MA2B_1 pfet_01v8_lvt 4 0.5 1 DB VRS CSB self}
    {mos MA2B_2 pfet_01v8_lvt 4 0.5 1 DB VRS CSB self}
    {mos MA2A_2 pfet_01v8_lvt 4 0.5 1 DA VCTRL CSA self}
    {mos DUMA2 pfet_01v8_lvt 4 0.5 1 VDD VDD VDD dummy}
}

set rows(N1) {
    {mos MINVN nfet_01v8 0.5 0.15 1 ENB EN VSS}
    {mos MNANDN1 nfet_01v8 0.42 8 1 BYP EN NANDX}
    {mos MNANDN2 nfet_01v8 0.42 8 1 NANDX FILT VSS}
    {mos MBYPBN nfet_01v8 1 0.15 1 BYPB BYP VSS}
    {mos MOFFNB nfet_01v8 0.42 0.15 1 NB ENB VSS}
    {mos MNDIODE nfet_01v8 4 0.5 2 NB NB VSS}
    {mos MOFFCSA nfet_01v8 0.42 0.15 1 CSA ENB VSS}
    {mos MOFFCSB nfet_01v8 0.42 0.15 1 CSB ENB VSS}
    {chain RDA 1 15 2 {0 CSA 2 CSB}}
    {mos MSWA nfet_01v8 1 0.15 1 PD EN XA}
    {mos DUMN1A nfet_01v8_lvt 4 1 1 VSS VSS VSS dummy}
    {mos MNMA nfet_01v8_lvt 4 1 1 XA DA VSS}
    {mos MNDA nfet_01v8_lvt 4 1 1 DA DA VSS}
    {mos MNDB nfet_01v8_lvt 4 1 1 DB DB VSS}
    {mos MNMB nfet_01v8_lvt 4 1 1 XB DB VSS}
    {mos MNMC nfet_01v8_lvt 4 1 1 XB DB VSS}
    {mos DUMN1B nfet_01v8_lvt 4 1 1 VSS VSS VSS dummy}
    {mos MSWB nfet_01v8 2 0.15 1 VCI EN XB}
}

set rows(P2) {
    {mos MHEAD pfet_01v8 6 0.5 8 OTAH ENB VDD}
    {mos MOFFCSO pfet_01v8 0.42 0.15 1 CSO EN VDD}
    {mos DUMP2A pfet_01v8_lvt 4 0.5 1 VDD VDD VDD dummy}
    {mos MOMA pfet_01v8_lvt 4 0.5 8 OM OA OTAH}
    {mos MOPA pfet_01v8_lvt 4 0.5 4 OA OA VDD}
    {mos MOPB pfet_01v8_lvt 4 0.5 4 OB OB VDD}
    {mos MOMB pfet_01v8_lvt 4 0.5 8 VBN OB OTAH}
    {mos DUMP2B pfet_01v8_lvt 4 0.5 1 VDD VDD VDD dummy}
    {mos MOFFCSP pfet_01v8 0.42 0.15 1 CSP EN VDD}
}

# OTA input pair, common centroid
set rows(N2) {
    {mos MOFFOTAH nfet_01v8 0.42 0.15 1 OTAH ENB VSS}
    {mos MOFFOM nfet_01v8 0.42 0.15 1 OM ENB VSS}
    {mos MONA nfet_01v8 4 0.5 8 OM OM VSS}
    {mos MOTAT nfet_01v8 8 0.5 2 CSO NB VSS}
    {mos DUMN2A nfet_01v8_lvt 8 0.5 1 VSS VSS VSS dummy}
    {mos MOTAA_1 nfet_01v8_lvt 8 0.5 2 OA VCI CSO}
    {mos MOTAB_1 nfet_01v8_lvt 8 0.5 2 OB SENSE CSP}
    {mos MOTAB_2 nfet_01v8_lvt 8 0.5 2 OB SENSE CSP}
    {mos MOTAA_2 nfet_01v8_lvt 8 0.5 2 OA VCI CSO}
    {mos DUMN2B nfet_01v8_lvt 8 0.5 1 VSS VSS VSS dummy}
    {mos MOTAU nfet_01v8 8 0.5 2 CSP NB VSS}
    {chain RDEG 1 4 2 {0 CSO 2 CSP}}
    {mos MONB nfet_01v8 4 0.5 8 VBN OM VSS}
    {mos MOFFVBN nfet_01v8 1 0.15 1 VBN ENB VSS}
}

# the replicas side by side, XREP half a ring stage and XVBP a whole one
set rows(P3) {
    {mos DUMP3A pfet_01v8_lvt 4 0.5 1 VDD VDD VDD dummy}
    {mos XREP_MDIODEN pfet_01v8_lvt 4 0.5 5 REP REP VDD}
    {mos XREP_MBIASN pfet_01v8_lvt 4 0.5 5 REP VBP VDD}
    {mos XREP_MBIASP pfet_01v8_lvt 4 0.5 5 REPX VBP VDD}
    {mos XREP_MDIODEP pfet_01v8_lvt 4 0.5 5 REPX REPX VDD}
    {mos XVBP_MDIODEN pfet_01v8_lvt 4 0.5 10 VBP VBP VDD}
    {mos XVBP_MBIASN pfet_01v8_lvt 4 0.5 10 VBP VBP VDD}
    {mos XVBP_MBIASP pfet_01v8_lvt 4 0.5 10 VBPX VBP VDD}
    {mos XVBP_MDIODEP pfet_01v8_lvt 4 0.5 10 VBPX VBPX VDD}
    {mos DUMP3B pfet_01v8_lvt 4 0.5 1 VDD VDD VDD dummy}
    {mos MOFFVBP pfet_01v8 1 0.15 1 VBP EN VDD}
}

set rows(N3) {
    {mos DUMN3A nfet_01v8 4 0.5 1 VSS VSS VSS dummy}
    {mos XREP_MINP nfet_01v8 4.5 0.5 4 REP VDD TAILR}
    {mos XREP_MINN nfet_01v8 4.5 0.5 4 REPX VSS TAILR}
    {mos XREP_MTAIL nfet_01v8 8 0.5 6 TAILR VBN VSS}
    {mos XVBP_MTAIL nfet_01v8 8 0.5 12 TAILV VBN VSS}
    {mos XVBP_MINN nfet_01v8 4 0.5 9 VBPX VSS TAILV}
    {mos XVBP_MINP nfet_01v8 4 0.5 9 VBP VDD TAILV}
    {mos DUMN3B nfet_01v8 4 0.5 1 VSS VSS VSS dummy}
}

# Filter taps and bypass switches, each over the middle of a filter resistor, between the
# stubs that leave the chain below
set rows(P4) {
    {over RFN 0} {mos MTAPM1 pfet_01v8_lvt 0.84 0.35 1 FN1 BYPB VBN}
    {over RFN 1} {mos MTAPM2 pfet_01v8_lvt 0.84 0.35 1 FN2 BYPB VBN}
    {over RFN 2} {mos MTAPM3 pfet_01v8_lvt 0.84 0.35 1 FN3 BYPB VBN}
    {over RFN 3} {mos MTAPM4 pfet_01v8_lvt 0.84 0.35 1 FN4 BYPB VBN}
    {over RFN 4} {mos MTAPM5 pfet_01v8_lvt 0.84 0.35 1 FN5 BYPB VBN}
    {over RFN 5} {mos MBYPP pfet_01v8_lvt 8 0.35 1 VBN BYPB VBNR}
    {over RFP 0} {mos MTAPP1 pfet_01v8_lvt 0.84 0.35 1 FP1 BYPB VBP}
    {over RFP 1} {mos MTAPP2 pfet_01v8_lvt 0.84 0.35 1 FP2 BYPB VBP}
    {over RFP 2} {mos MTAPP3 pfet_01v8_lvt 0.84 0.35 1 FP3 BYPB VBP}
    {over RFP 3} {mos MTAPP4 pfet_01v8_lvt 0.84 0.35 1 FP4 BYPB VBP}
    {over RFP 4} {mos MTAPP5 pfet_01v8_lvt 0.84 0.35 1 FP5 BYPB VBP}
    {over RFP 5} {mos MTGP pfet_01v8_lvt 2 0.35 2 VBP BYPB VBPR}
}

# Each 1000 um filter resistor is ten 100 um segments. MTGN's two fingers are drawn as two
# devices, because the kit generator alternates the gate contacts of short multi-finger gates.
set rows(N4) {
    {chain RFN 0.35 100 60 {0 VBN 10 FN1 20 FN2 30 FN3 40 FN4 50 FN5 60 VBNR}}
    {mos MTAPN1 nfet_01v8_lvt 0.42 0.15 1 FN1 BYP VBN top}
    {mos MTAPN2 nfet_01v8_lvt 0.42 0.15 1 FN2 BYP VBN top}
    {mos MTAPN3 nfet_01v8_lvt 0.42 0.15 1 FN3 BYP VBN top}
    {mos MTAPN4 nfet_01v8_lvt 0.42 0.15 1 FN4 BYP VBN top}
    {mos MTAPN5 nfet_01v8_lvt 0.42 0.15 1 FN5 BYP VBN top}
    {mos MBYPN nfet_01v8_lvt 4 0.15 1 VBN BYP VBNR top}
    {chain RFP 0.35 100 60 {0 VBP 10 FP1 20 FP2 30 FP3 40 FP4 50 FP5 60 VBPR}}
    {mos MTAPQ1 nfet_01v8_lvt 0.42 0.15 1 FP1 BYP VBP top}
    {mos MTAPQ2 nfet_01v8_lvt 0.42 0.15 1 FP2 BYP VBP top}
    {mos MTAPQ3 nfet_01v8_lvt 0.42 0.15 1 FP3 BYP VBP top}
    {mos MTAPQ4 nfet_01v8_lvt 0.42 0.15 1 FP4 BYP VBP top}
    {mos MTAPQ5 nfet_01v8_lvt 0.42 0.15 1 FP5 BYP VBP top}
    {mos MTGN_1 nfet_01v8_lvt 2 0.15 1 VBP BYP VBPR top}
    {mos MTGN_2 nfet_01v8_lvt 2 0.15 1 VBP BYP VBPR top}
    {chain RC 2 57.5 2 {0 VR 2 VSS}}
    {chain RZ 1 1.5 2 {0 VCI 2 VCIZ}}
}

# channels, tracks from top to bottom
set channels(C1) {EN ENB FILT BYP BYPB IOTA NB PD VCI PX VR CSA CSB VDD DA DB VCTRL VRS}
set channels(C2) {EN ENB FILT BYP NANDX BYPB NB CSA CSB PD XA DA DB XB VCI}
set channels(C3) {EN ENB OTAH OM OA OB VBN CSO CSP NB VCI SENSE}
set channels(C4) {EN VBP REP REPX VBPX VDD VSS TAILR TAILV VBN}
set channels(C5) {BYPB VDD VBNR VSS VBPR VCI VCIZ VR VBN FN1 FN2 FN3 FN4 FN5 VBP FP1 FP2 FP3 FP4 FP5 BYP}

# Floor plan from the top: a flipped row hangs below its rail and faces the channel under it.
set plan {
    {row P1 flip VDD C1} {channel C1} {row PA up {} C1} {space 1.5}
    {channel C2} {row N1 up VSS C2} {space 3}
    {row P2 flip VDD C3} {channel C3} {row N2 up VSS C3} {space 3}
    {row P3 flip VDD C4} {channel C4} {row N3 up VSS C4} {space 3}
    {row P4 flip VDD C5} {channel C5} {row N4 up VSS C5}
}

# spines left to right; the two supplies come first and are wide
set spine_order {VR VCI VBN VBP NB PD CSA CSB DA DB FILT ENB EN BYPB BYP}
set supply_x(VSS) [um 0]
set supply_x(VDD) [um 4.5]
set supply_width [um 3]
set spine_pitch [um 0.8]
set spine_start [um 9]
set row_start [expr {$spine_start + [llength $spine_order] * $spine_pitch + [um 2]}]

set track_pitch [um 0.8]
set channel_margin [um 1]
set rail_width [um 0.7]

# where each net leaves a device for a channel: landing($channel,$net) holds {x y} points
proc stub_to {channel net x y} {
    global landing
    lappend landing($channel,$net) [list $x $y]
}

# element sizes
proc element_info {element} {
    lassign $element kind name
    if {$kind eq "mos"} {
        lassign $element kind name model w l nf
        return [mos_cell $model $w $l $nf]
    }
    lassign $element kind name w l n
    return [chain_cell $w $l $n]
}

# stubs on each side of a MOS device, given the row's rail
proc mos_sides {element rail} {
    lassign $element kind name model w l nf drain gate source flag
    if {$flag eq "dummy"} {
        return [list 0 [expr {$rail eq "" ? 1 : 0}]]
    }
    set left 0
    if {$drain ne $rail} {incr left}
    incr left
    set right [expr {($source ne $rail || $flag eq "self") ? 1 : 0}]
    return [list $left $right]
}

proc element_sides {element rail} {
    if {[lindex $element 0] eq "mos"} {return [mos_sides $element $rail]}
    return {0 0}
}

# place a row and draw its devices; base is the y of the ring bottoms, sign +1 for a row that
# faces up and -1 for a flipped one
proc place_row {row_name base sign rail channel} {
    global rows row_start placed chain_taps
    set x $row_start
    set previous_right 0
    set first 1
    set min_gap [expr {$rail eq "" ? [um 2] : [um 1]}]
    set height [row_height $row_name]
    set xmin 1e9
    set xmax -1e9
    foreach element $rows($row_name) {
        if {[lindex $element 0] eq "space"} {
            set x [expr {$x + [um [lindex $element 1]]}]
            continue
        }
        if {[lindex $element 0] eq "over"} {
            lassign $element kind chain interval
            set taps $chain_taps($chain)
            set center [expr {([lindex $taps $interval] + [lindex $taps [expr {$interval + 1}]]) / 2}]
            continue
        }
        set info [element_info $element]
        lassign [element_sides $element $rail] left right
        lassign [dict get $info ring] rx1 ry1 rx2 ry2
        if {[info exists center]} {
            set x [expr {$center - ($rx2 - $rx1) / 2}]
            unset center
        } elseif {!$first} {
            set stubs_between [expr {$previous_right + $left}]
            set gap [expr {$stubs_between == 0 ? $min_gap : [um 1] + ($stubs_between - 1) * [um 0.7]}]
            set x [expr {$x + max($gap, $min_gap)}]
        }
        set first 0
        set origin_x [expr {$x - $rx1}]
        set origin_y [expr {$base - $sign * $ry1}]
        if {[lindex $element 9] eq "top"} {
            # hung from the channel side, with its ring tied down to the rail in metal1
            set origin_y [expr {$base + $sign * ($height - $ry2)}]
            set xc [expr {$origin_x + ($rx1 + $rx2) / 2}]
            rect m1 [expr {$xc - 50}] [expr {$base + $sign * 30}] [expr {$xc + 50}] [expr {$origin_y + $sign * ($ry1 + 20)}]
        }
        set orient [expr {$sign > 0 ? "0" : "v"}]
        box values 0 0 0 0
        getcell [dict get $info name] $orient child 0 0 parent $origin_x $origin_y
        set placement [list $origin_x $origin_y $sign]
        if {[lindex $element 0] eq "mos"} {
            draw_mos $element $info $placement $rail $channel
        } else {
            draw_chain $element $info $placement $channel
        }
        set xmin [expr {min($xmin, $x)}]
        set x [expr {$origin_x + $rx2}]
        set xmax [expr {max($xmax, $x)}]
        set previous_right $right
    }
    set placed($row_name) [list $xmin $xmax]
}

proc row_height {row_name} {
    global rows
    set height 0
    foreach element $rows($row_name) {
        if {[lindex $element 0] ni {mos chain}} {continue}
        lassign [dict get [element_info $element] ring] x1 y1 x2 y2
        set height [expr {max($height, $y2 - $y1)}]
    }
    return $height
}

# local to global
proc gx {placement x} {return [expr {[lindex $placement 0] + $x}]}
proc gy {placement y} {return [expr {[lindex $placement 1] + [lindex $placement 2] * $y}]}

proc lrect {placement layer x1 y1 x2 y2} {
    rect $layer [gx $placement $x1] [gy $placement $y1] [gx $placement $x2] [gy $placement $y2]
}

proc draw_mos {element info placement rail channel} {
    lassign $element kind name model w l nf drain gate source flag
    set columns [dict get $info columns]
    set pads [dict get $info pads]
    lassign [dict get $info ring] rx1 ry1 rx2 ry2
    set ring_m1_top [dict get $info ring_m1_top]

    set column_bottom [lindex $columns 0 1]
    set column_top [lindex $columns 0 2]
    if {$column_top - $column_bottom >= [um 1.2]} {
        set y_drain [expr {$column_top - [um 0.3]}]
        set y_source [expr {$column_bottom + [um 0.3]}]
    } else {
        set y_drain [expr {($column_top + $column_bottom) / 2}]
        set y_source $y_drain
    }
    set pad_y1 [lindex $pads 0 1]
    set pad_y2 [lindex $pads 0 3]
    set y_gate [expr {($pad_y1 + $pad_y2) / 2}]

    # source columns, and for a dummy every column, down to the ring
    set index 0
    foreach column $columns {
        lassign $column xc y1 y2
        set is_source [expr {$index % 2 == 1}]
        if {$flag eq "dummy" || ($is_source && ($source eq $rail || $flag eq "self"))} {
            lrect $placement m1 [expr {$xc - 23}] [expr {$ring_m1_top - 10}] [expr {$xc + 23}] [expr {$y1 + 10}]
        }
        incr index
    }

    # gate contacts joined along the top
    set x_first_pad [lindex $pads 0 0]
    set x_last_pad [lindex $pads end 2]
    if {$flag eq "dummy"} {
        set x_side [expr {$rx2 - 17}]
        lrect $placement m1 $x_first_pad $pad_y1 [expr {$x_side + 17}] $pad_y2
        lrect $placement m1 [expr {$x_side - 17}] [expr {$ry1 - 6}] [expr {$x_side + 17}] $pad_y2
        if {$rail eq ""} {
            # a dummy in a row without a rail leaves along its gate
            set x_stub [expr {$rx2 + [um 0.5]}]
            lrect $placement m1 $x_side $pad_y1 [expr {$x_stub + 26}] $pad_y2
            mos_exit $placement $x_stub $y_gate 1 $channel $source
        }
        return
    }
    set x_stub [expr {$rx1 - [um 0.5]}]
    if {$drain ne $rail} {
        set x_gate [expr {$x_stub - [um 0.7]}]
    } else {
        set x_gate $x_stub
    }
    lrect $placement m1 [expr {$x_gate - 26}] $pad_y1 $x_last_pad $pad_y2
    mos_exit $placement $x_gate $y_gate 1 $channel $gate

    # drains on a metal2 strap to the left
    if {$drain ne $rail} {
        set x_end $x_stub
        set index 0
        foreach column $columns {
            if {$index % 2 == 0} {
                lassign $column xc
                via12 [gx $placement $xc] [gy $placement $y_drain]
                set x_end [expr {max($x_end, $xc)}]
            }
            incr index
        }
        lrect $placement m2 [expr {$x_stub - 28}] [expr {$y_drain - 26}] [expr {$x_end + 36}] [expr {$y_drain + 26}]
        mos_exit $placement $x_stub $y_drain 0 $channel $drain
    }

    # sources to the right, in metal1 from a single column or on a metal2 strap
    if {$source ne $rail || $flag eq "self"} {
        set x_source [expr {$rx2 + [um 0.5]}]
        if {$nf == 1} {
            set xc [lindex $columns 1 0]
            lrect $placement m1 [expr {$xc - 23}] [expr {$y_source - 26}] [expr {$x_source + 26}] [expr {$y_source + 26}]
            mos_exit $placement $x_source $y_source 1 $channel $source
        } else {
            set x_begin $x_source
            set index 0
            foreach column $columns {
                if {$index % 2 == 1} {
                    lassign $column xc
                    via12 [gx $placement $xc] [gy $placement $y_source]
                    set x_begin [expr {min($x_begin, $xc)}]
                }
                incr index
            }
            lrect $placement m2 [expr {$x_begin - 36}] [expr {$y_source - 26}] [expr {$x_source + 28}] [expr {$y_source + 26}]
            mos_exit $placement $x_source $y_source 0 $channel $source
        }
    }
}

# a via stack at a local point, and the record of its stub toward the channel
proc mos_exit {placement x y from_m1 channel net} {
    set X [gx $placement $x]
    set Y [gy $placement $y]
    if {$from_m1} {via12 $X $Y}
    via23 $X $Y
    stub_to $channel $net $X $Y
}

proc draw_chain {element info placement channel} {
    global chain_at chain_taps
    lassign $element kind name w l n taps
    set top [dict get $info top_heads]
    set bottom [dict get $info bottom_heads]
    lassign [dict get $info ring] rx1 ry1 rx2 ry2
    set chain_at($name) [list [gx $placement [lindex $top 0 0]] [gx $placement [lindex $top end 0]] \
        [gy $placement [lindex $top 0 1]] [gy $placement $ry1]]
    for {set i 0} {$i + 1 < $n} {incr i} {
        set a [lindex [expr {$i % 2 == 0 ? $bottom : $top}] $i]
        set b [lindex [expr {$i % 2 == 0 ? $bottom : $top}] [expr {$i + 1}]]
        lassign $a xa ya1 ya2
        lassign $b xb
        if {$i % 2 == 0} {
            lrect $placement m1 [expr {$xa - 25}] $ya1 [expr {$xb + 25}] [expr {$ya1 + 100}]
        } else {
            lrect $placement m1 [expr {$xa - 25}] [expr {$ya2 - 100}] [expr {$xb + 25}] $ya2
        }
    }
    foreach {position net} $taps {
        if {$position == 0} {
            set x [lindex $top 0 0]
        } elseif {$position == $n} {
            set x [lindex $top end 0]
        } else {
            set x [expr {([lindex $top [expr {$position - 1}] 0] + [lindex $top $position 0]) / 2}]
        }
        set y [expr {[lindex $top 0 2] - 50}]
        mos_exit $placement $x $y 1 $channel $net
        lappend chain_taps($name) [gx $placement $x]
    }
}

# walk the floor plan, then draw the rows; the filter row goes first, because the taps above
# it are placed between its stubs
set cursor 0
set metal3 {}
array set channel_top {}
foreach item $plan {
    set kind [lindex $item 0]
    if {$kind eq "row"} {
        lassign $item kind row_name direction rail channel
        set height [row_height $row_name]
        if {$direction eq "flip"} {
            set base [expr {$cursor - $rail_width}]
            set row_base($row_name) [list $base -1 $rail $channel]
            set cursor [expr {$base - $height}]
        } else {
            set base [expr {$cursor - $height}]
            set row_base($row_name) [list $base 1 $rail $channel]
            set cursor [expr {$base - $rail_width}]
        }
    } elseif {$kind eq "channel"} {
        set name [lindex $item 1]
        set channel_top($name) $cursor
        set cursor [expr {$cursor - 2 * $channel_margin - [llength $channels($name)] * $track_pitch}]
    } else {
        set cursor [expr {$cursor - [um [lindex $item 1]]}]
    }
}
foreach row_name {N4 P4 P1 PA N1 P2 N2 P3 N3} {
    lassign $row_base($row_name) base sign rail channel
    place_row $row_name $base $sign $rail $channel
}
set layout_bottom $cursor

proc track_y {channel net} {
    global channels channel_top channel_margin track_pitch
    set index [lsearch -exact $channels($channel) $net]
    if {$index < 0} {error "net $net has no track in channel $channel"}
    return [expr {$channel_top($channel) - $channel_margin - $index * $track_pitch - $track_pitch / 2}]
}

# capacitors over the filter chains: top plates reach their tracks on metal4, bottom plates
# reach VSS on the row's rail or VDD on its track in metal3
# Capacitors over the filter chains, placed from the chain's first head and the bottom of its
# top heads. Top plates reach their tracks on metal4 and bottom plates reach VSS on the row's
# rail or VDD on its track in metal3. Each bottom plate is a supply, so it shields the chain.
set capacitors {
    {CC 24 24 VCIZ VDD RFN 0.5 1.5}
    {CVBN 22 22 VBN VSS RFN 25.5 29}
    {CVBPR 16 16 VBPR VDD RFP 0.5 1.5}
    {CBYP 10 10 BYP VSS RFP 20 1.5}
    {CBYPB 10 10 BYPB VSS RFP 33.5 1.5}
}

proc track_reach {channel net x} {
    global reach
    lappend reach($channel,$net) $x
}

proc clear_of_stubs {channel x} {
    global landing
    foreach key [array names landing $channel,*] {
        foreach point $landing($key) {
            if {abs([lindex $point 0] - $x) < [um 1]} {return 0}
        }
    }
    return 1
}

proc free_x {channel x step} {
    while {![clear_of_stubs $channel $x]} {set x [expr {$x + $step}]}
    return $x
}

foreach capacitor $capacitors {
    lassign $capacitor name w l top_net bottom_net chain dx dy
    set info [device_cell sky130_fd_pr__cap_mim_m3_1 [list w $w l $l]]
    lassign [dict get $info m3] bx1 by1 bx2 by2
    lassign [dict get $info m4] tx1 ty1 tx2 ty2
    lassign $chain_at($chain) chain_x1 chain_x2 chain_head_y chain_base
    set origin_x [expr {$chain_x1 + [um $dx] - $bx1}]
    set origin_y [expr {$chain_head_y - [um $dy] - $by2}]
    box values 0 0 0 0
    getcell [dict get $info name] child 0 0 parent $origin_x $origin_y

    # top plate
    set x [free_x C5 [expr {$origin_x + ($tx1 + $tx2) / 2}] [um 0.5]]
    set y_track [track_y C5 $top_net]
    rect m4 [expr {$x - [um 0.4]}] [expr {$origin_y + $ty2 - [um 1]}] [expr {$x + [um 0.4]}] [expr {$y_track + 40}]
    via34 $x $y_track
    via23 $x $y_track
    track_reach C5 $top_net $x
    lappend metal3 [list $x [expr {$y_track - 50}] [expr {$y_track + 50}] $top_net $name]

    # bottom plate
    if {$bottom_net eq "VSS"} {
        set x [expr {$origin_x + $bx1 + [um 1]}]
        set y_rail [expr {[lindex $row_base(N4) 0] - $rail_width / 2}]
        rect m3 [expr {$x - 38}] [expr {$y_rail - 38}] [expr {$x + 38}] [expr {$origin_y + $by1 + [um 1]}]
        via23 $x $y_rail
        via12 $x $y_rail
    } else {
        set x [free_x C5 [expr {$origin_x + $bx1 + [um 1]}] [um 0.5]]
        set y_track [track_y C5 $bottom_net]
        rect m3 [expr {$x - 38}] [expr {$origin_y + $by2 - [um 1]}] [expr {$x + 38}] [expr {$y_track + 38}]
        via23 $x $y_track
        track_reach C5 $bottom_net $x
        lappend metal3 [list $x [expr {$origin_y + $by2}] [expr {$y_track + 38}] $bottom_net $name]
    }
}

# stubs from the devices to their tracks
foreach key [array names landing] {
    lassign [split $key ,] channel net
    set y_track [track_y $channel $net]
    foreach point $landing($key) {
        lassign $point x y
        vstub $x $y $y_track
        via23 $x $y_track
        track_reach $channel $net $x
        lappend metal3 [list $x [expr {min($y, $y_track) - 38}] [expr {max($y, $y_track) + 38}] $net stub]
    }
}

# metal3 pieces of different nets closer than the metal3 rules allow
set clashes {}
set count [llength $metal3]
for {set i 0} {$i < $count} {incr i} {
    lassign [lindex $metal3 $i] xa ya1 ya2 neta whata
    for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
        lassign [lindex $metal3 $j] xb yb1 yb2 netb whatb
        if {$neta eq $netb || abs($xa - $xb) >= 136} {continue}
        if {$ya1 >= $yb2 + 60 || $yb1 >= $ya2 + 60} {continue}
        lappend clashes "$neta ($whata) and $netb ($whatb) at x [expr {$xa / 200.0}] and [expr {$xb / 200.0}] um"
    }
}
if {[llength $clashes] > 0} {
    error "metal3 clashes:\n[join $clashes \n]"
}

# spines
set spine_nets {}
foreach key [array names reach] {
    lassign [split $key ,] channel net
    dict lappend spine_nets $net $channel
}
foreach net [dict keys $spine_nets] {
    set in [dict get $spine_nets $net]
    if {$net eq "VDD" || $net eq "VSS"} {
        set spine_x($net) [expr {$supply_x($net) + $supply_width / 2}]
    } elseif {[llength $in] > 1} {
        set index [lsearch -exact $spine_order $net]
        if {$index < 0} {error "net $net crosses channels $in but has no spine"}
        set spine_x($net) [expr {$spine_start + $index * $spine_pitch}]
    } else {
        continue
    }
    set ys {}
    foreach channel $in {
        set y [track_y $channel $net]
        lappend ys $y
        via23 $spine_x($net) $y
        track_reach $channel $net $spine_x($net)
    }
    if {$net ne "VDD" && $net ne "VSS"} {
        vstub $spine_x($net) [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]
    }
}

# tracks
foreach key [array names reach] {
    lassign [split $key ,] channel net
    set y [track_y $channel $net]
    set xs $reach($key)
    rect m2 [expr {[tcl::mathfunc::min {*}$xs] - 40}] [expr {$y - 30}] [expr {[tcl::mathfunc::max {*}$xs] + 40}] [expr {$y + 30}]
}

# supplies: wide metal3 spines, and each row's rail
foreach net {VSS VDD} {
    rect m3 $supply_x($net) [um 1] [expr {$supply_x($net) + $supply_width}] $layout_bottom
}
foreach row_name [array names row_base] {
    lassign $row_base($row_name) base sign rail
    lassign $placed($row_name) xmin xmax
    if {$rail eq ""} {continue}
    set y_outer [expr {$base - $sign * $rail_width}]
    rect m1 $supply_x($rail) $y_outer [expr {$xmax + 20}] [expr {$base + $sign * 30}]
    set y_rail [expr {$base - $sign * $rail_width / 2}]
    for {set x [expr {$supply_x($rail) + [um 0.4]}]} {$x < $supply_x($rail) + $supply_width - [um 0.3]} {incr x [um 0.6]} {
        via12 $x $y_rail
        via23 $x $y_rail
    }
    if {$rail eq "VDD"} {
        set height [row_height $row_name]
        rect nwell [expr {$xmin - [um 0.2]}] [expr {$base - $sign * [um 0.2]}] \
            [expr {$xmax + [um 0.2]}] [expr {$base + $sign * ($height + [um 0.2])}]
    }
}

# ports, in the schematic's order
set ports {VCTRL C1 IOTA C1 EN C1 FILT C1 VBNR C5 VBPR C5 REP C4 SENSE C3 VR C1 VRS C1}
set index 0
foreach {net channel} $ports {
    set y [track_y $channel $net]
    set x [tcl::mathfunc::min {*}$reach($channel,$net)]
    box values [expr {$x - 30}] [expr {$y - 20}] [expr {$x + 30}] [expr {$y + 20}]
    label $net c metal2
    port make [incr index]
}
foreach net {VDD VSS} {
    set x $supply_x($net)
    box values $x [expr {$layout_bottom + [um 1]}] [expr {$x + $supply_width}] [expr {$layout_bottom + [um 3]}]
    label $net c metal3
    port make [incr index]
}

save chrys_bias
gds write $gds_out
quit -noprompt
