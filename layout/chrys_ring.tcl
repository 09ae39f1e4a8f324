# chrys_ring: four chrys_delay stages in a 2x2 grid with the dummy converter inputs

set gds_out [expr {[info exists env(LAYOUT_GDS)] ? $env(LAYOUT_GDS) : "chrys_ring.gds"}]

# drawing helpers, coordinates in um
proc rect {layer x0 y0 x1 y1} {
    box [format %.3fum $x0] [format %.3fum $y0] [format %.3fum $x1] [format %.3fum $y1]
    paint $layer
}

proc hwire {layer x0 x1 y width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x0, $x1) - $half}] [expr {$y - $half}] [expr {max($x0, $x1) + $half}] [expr {$y + $half}]
}

proc vwire {layer x y0 y1 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y0, $y1) - $half}] [expr {$x + $half}] [expr {max($y0, $y1) + $half}]
}

proc cut {kind x y} {
    set size [dict get {mcon 0.17 via1 0.26 via2 0.28 via3 0.32} $kind]
    set half [expr {$size / 2.0}]
    box [format %.3fum [expr {$x - $half}]] [format %.3fum [expr {$y - $half}]] \
        [format %.3fum [expr {$x + $half}]] [format %.3fum [expr {$y + $half}]]
    sky130::${kind}_draw
}

# via stack from metal1 (or li with from = li) up to metal N
proc stack {x y from to} {
    set order {li m1 m2 m3 m4}
    set cuts {mcon via1 via2 via3}
    for {set level [lsearch $order $from]} {$level < [lsearch $order $to]} {incr level} {
        cut [lindex $cuts $level] $x $y
    }
}

# kit device generator, centred on (x, y)
proc device {name type x y params} {
    box 0 0 0 0
    magic::gencell sky130::$type $name guard 0 topc 1 botc 1 \
        full_metal 1 viasrc 100 viadrn 100 viagate 0 {*}$params
    select cell $name
    set bbox [box values]
    set dx [expr {$x - [magic::i2u [expr {([lindex $bbox 0] + [lindex $bbox 2]) / 2.0}]]}]
    set dy [expr {$y - [magic::i2u [expr {([lindex $bbox 1] + [lindex $bbox 3]) / 2.0}]]}]
    # gencell centres the cell on its bounding box, which a gate contact on one side only shifts
    set shift [expr {[string match *pfet* $type] ? 0.095 : 0.155}]
    if {[dict exists $params topc] && ![dict get $params topc]} {set dy [expr {$dy - $shift}]}
    if {[dict exists $params botc] && ![dict get $params botc]} {set dy [expr {$dy + $shift}]}
    move e [format %.3fum $dx]
    move n [format %.3fum $dy]
    select clear
}

# source/drain stripe k and gate pad j of an nf-finger device at x with finger pitch
proc stripe {x nf pitch k} {expr {$x + ($k - $nf / 2.0) * $pitch}}
proc pad {x nf pitch j} {expr {$x + ($j + 0.5 - $nf / 2.0) * $pitch}}

# contacts on the gate pads of one side, pads at offset from the device centre
proc gate_contacts {x y nf pitch offset} {
    for {set j 0} {$j < $nf} {incr j} {
        cut mcon [pad $x $nf $pitch $j] [expr {$y + $offset}]
    }
}

# single-finger dummy with gate, drain and source tied in li on one side (side +1 top, -1 bottom)
proc dummy {name type x y w side pad_offset} {
    set far [expr {$side > 0 ? "botc" : "topc"}]
    device $name $type $x $y [list w $w l 0.5 nf 1 $far 0]
    set stripe_end [expr {$y + $side * ($w / 2.0 - 0.1)}]
    set pad_edge [expr {$y + $side * ($w / 2.0 + $pad_offset + 0.17)}]
    rect li [expr {$x - 0.48}] [expr {min($stripe_end, $pad_edge)}] [expr {$x + 0.48}] [expr {max($stripe_end, $pad_edge)}]
}

# stage geometry (um)
set pitch 0.79
set stage_width 21.0
set stage_height 32.0
set xc 10.25
set y_load 2.1
set y_tap1 4.15
set y_tail 9.095
set y_tap2 14.045
set y_pair 16.99
set y_load1 22.69
set y_load2 28.09
set y_tap3 31.09
set x_outn [expr {$xc - 3.0}]
set x_outp [expr {$xc + 3.0}]
set x_tail {5.75 14.75}
set x_vdd {0.5 20.0}

# nfet pad centre offset from the diffusion edge, and the pfet's
set npad 0.275
set ppad 0.32

proc tap_strip {kind x0 x1 y} {
    if {$kind eq "p"} {set diff psd; set cont psc} else {set diff nsd; set cont nsc}
    rect $diff $x0 [expr {$y - 0.205}] $x1 [expr {$y + 0.205}]
    rect $cont [expr {$x0 + 0.12}] [expr {$y - 0.085}] [expr {$x1 - 0.12}] [expr {$y + 0.085}]
    rect li [expr {$x0 + 0.04}] [expr {$y - 0.085}] [expr {$x1 - 0.04}] [expr {$y + 0.085}]
    rect mcon [expr {$x0 + 0.12}] [expr {$y - 0.085}] [expr {$x1 - 0.12}] [expr {$y + 0.085}]
}

proc draw_stage {cell with_loads} {
    global pitch stage_width stage_height xc y_load y_tap1 y_tail y_tap2 y_pair y_load1 y_load2 y_tap3
    global x_outn x_outp x_tail x_vdd npad ppad
    load $cell
    set W $stage_width

    # taps and supply rails
    foreach y [list $y_tap1 $y_tap2] {
        tap_strip p 0.2 [expr {$W - 0.2}] $y
        hwire m1 0 $W $y 0.4
    }
    tap_strip n 0.2 [expr {$W - 0.2}] $y_tap3
    hwire m1 0 $W $y_tap3 0.4
    rect nwell 0 [expr {$y_pair + 2.9}] $W [expr {$y_tap3 + 0.5}]

    # load row: converter inputs 4/0.15 nf 2 and their tails 0.5/0.5
    set loads {AT 5.71 VBD  AP 7.475 P  AN 9.325 N  BP 11.175 N  BN 13.025 P  BT 14.79 VBD}
    set yp [expr {$y_load + 1.275}]
    set yn [expr {$y_load - 1.275}]
    set ytd [expr {$y_load - 0.45}]
    set yvdd [expr {$y_load + 0.45}]
    set yvbd [expr {$y_load - 1.8}]
    set w_dummy_tail 0.5
    set y_dummy_tail [expr {$y_load - 0.5}]
    if {$with_loads} {
        foreach {name x gate} $loads {
            if {$gate eq "VBD"} {
                # The tail sits low in the row, so the drain strap at ytd lands on its stripe.
                device $name sky130_fd_pr__nfet_01v8 $x $y_dummy_tail [list w $w_dummy_tail l 0.5 nf 1 topc 0]
                set left [stripe $x 1 $pitch 0]
                set right [stripe $x 1 $pitch 1]
                if {$x < $xc} {set vss $left; set td $right} else {set vss $right; set td $left}
                set y_bottom [expr {$y_dummy_tail - $w_dummy_tail / 2.0}]
                set y_gate [expr {$y_bottom - $npad}]

                # VSS stripe up to the tap, drain stripe to its pair, gate down to VBD
                vwire m1 $vss [expr {$y_dummy_tail + $w_dummy_tail / 2.0 - 0.1}] $y_tap1 0.23
                stack $td $ytd m1 m2
                cut mcon $x $y_gate
                rect m1 [expr {$x - 0.145}] [expr {$yvbd - 0.15}] [expr {$x + 0.145}] [expr {$y_gate + 0.115}]
            } else {
                device $name sky130_fd_pr__nfet_01v8 $x $y_load {w 2 l 0.15 nf 2}
                # the two fingers have their gate contacts on opposite sides: join them in li round the left
                set xu [expr {$x - 0.95}]
                rect li $xu [expr {$y_load - 1.36}] [expr {$x - 0.075}] [expr {$y_load - 1.19}]
                rect li $xu [expr {$y_load + 1.19}] [expr {$x + 0.405}] [expr {$y_load + 1.36}]
                rect li $xu [expr {$y_load - 1.36}] [expr {$x - 0.76}] [expr {$y_load + 1.36}]
                stack [expr {$x - 0.48}] $yvdd m1 m2
                stack [expr {$x + 0.48}] $yvdd m1 m2
                stack $x $ytd m1 m2
                if {$gate eq "P"} {
                    stack [expr {$x + 0.24}] $yp li m2
                } else {
                    stack [expr {$x - 0.24}] $yn li m2
                }
            }
        }
        hwire m2 6.105 9.325 $ytd 0.36
        hwire m2 11.175 14.395 $ytd 0.36
    }
    hwire m2 0 $W $yvdd 0.36
    hwire m1 0 $W $yvbd 0.3
    hwire m2 [expr {7.475 + 0.24}] $x_outp $yp 0.36
    hwire m2 $x_outn [expr {11.175 - 0.24}] $yn 0.36

    # Source and drain stripes keep metal1 only where their strap lands (viadrn, viasrc as a
    # percentage of the finger), which halves the drain-to-source coupling of each device.

    # tail 96/0.5 nf 12 with dummies; even stripes to VSS, odd to TAIL
    device MTAIL sky130_fd_pr__nfet_01v8 $xc $y_tail {w 8 l 0.5 nf 12 viadrn +20 viasrc -40 botc 0}
    for {set k 0} {$k <= 12} {incr k} {
        set x [stripe $xc 12 $pitch $k]
        if {$k % 2 == 0} {
            vwire m1 $x $y_tap1 [expr {$y_tail - 3.9}] 0.23
        } else {
            stack $x [expr {$y_tail + 2.0}] m1 m2
        }
    }
    hwire m2 [lindex $x_tail 0] [lindex $x_tail 1] [expr {$y_tail + 2.0}] 0.6
    gate_contacts $xc $y_tail 12 $pitch [expr {4.0 + $npad}]
    hwire m1 0 $W [expr {$y_tail + 4.0 + $npad}] 0.23
    foreach {name x} [list DTL [expr {$xc - 5.765}] DTR [expr {$xc + 5.765}]] {
        dummy $name sky130_fd_pr__nfet_01v8 $x $y_tail 8 -1 0.19
        foreach k {0 1} {vwire m1 [stripe $x 1 $pitch $k] $y_tap1 [expr {$y_tail - 3.9}] 0.23}
    }

    # input pair: three 12/0.5 units a side, interdigitated A B A B A B, dummies at the ends
    set ya [expr {$y_pair + 1.2}]
    set yb [expr {$y_pair - 1.2}]
    for {set i 0} {$i < 6} {incr i} {
        set x [expr {2.75 + 3.0 * $i}]
        if {$i % 2 == 0} {set side A; set name MINP$i} else {set side B; set name MINN$i}
        if {$side eq "A"} {set cover {viadrn -40 viasrc 40 botc 0}} else {set cover {viadrn 40 viasrc +40 topc 0}}
        device $name sky130_fd_pr__nfet_01v8 $x $y_pair [list w 4 l 0.5 nf 3 {*}$cover]
        for {set k 0} {$k <= 3} {incr k} {
            set drain [expr {($k + $i) % 2 == 0}]
            if {$drain} {
                stack [stripe $x 3 $pitch $k] [expr {$side eq "A" ? $ya : $yb}] m1 m2
            } else {
                stack [stripe $x 3 $pitch $k] $y_pair m1 m2
            }
        }
        if {$side eq "A"} {
            gate_contacts $x $y_pair 3 $pitch [expr {2.0 + $npad}]
        } else {
            gate_contacts $x $y_pair 3 $pitch [expr {-2.0 - $npad}]
        }
    }
    hwire m2 [stripe 2.75 3 $pitch 0] [stripe 14.75 3 $pitch 2] $ya 0.4
    hwire m2 [stripe 5.75 3 $pitch 1] [stripe 17.75 3 $pitch 3] $yb 0.4
    hwire m2 [stripe 2.75 3 $pitch 1] [stripe 17.75 3 $pitch 2] $y_pair 0.4
    hwire m1 [expr {[pad 2.75 3 $pitch 0] - 0.145}] [expr {[pad 14.75 3 $pitch 2] + 0.145}] [expr {$y_pair + 2.0 + $npad}] 0.23
    hwire m1 [expr {[pad 5.75 3 $pitch 0] - 0.145}] [expr {[pad 17.75 3 $pitch 2] + 0.145}] [expr {$y_pair - 2.0 - $npad}] 0.23
    foreach {name x} {DPL 0.54 DPR 19.96} {
        dummy $name sky130_fd_pr__nfet_01v8 $x $y_pair 4 -1 0.19
        foreach k {0 1} {vwire m1 [stripe $x 1 $pitch $k] $y_tap2 [expr {$y_pair - 1.9}] 0.23}
    }

    # loads: bias devices on VBP in the lower row, diodes in the upper, even stripes to VDD
    foreach {row y left right} [list 1 $y_load1 MBIASN MBIASP 2 $y_load2 MDIODEN MDIODEP] {
        set yd [expr {$y - 1.0}]
        set ys [expr {$y + 1.0}]
        foreach {name x} [list $left [expr {$xc - 4.265}] $right [expr {$xc + 4.265}]] {
            device $name sky130_fd_pr__pfet_01v8_lvt $x $y {w 4 l 0.5 nf 10 viadrn -40 viasrc +40 topc 0}
            for {set k 0} {$k <= 10} {incr k} {
                stack [stripe $x 10 $pitch $k] [expr {$k % 2 == 0 ? $ys : $yd}] m1 m2
            }
            gate_contacts $x $y 10 $pitch [expr {-2.0 - $ppad}]
            hwire m2 [stripe $x 10 $pitch 1] [stripe $x 10 $pitch 9] $yd 0.4
            if {$row == 2} {
                hwire m1 [expr {[pad $x 10 $pitch 0] - 0.145}] [expr {[pad $x 10 $pitch 9] + 0.145}] \
                    [expr {$y - 2.0 - $ppad}] 0.23
            }
        }
        hwire m2 0 $W $ys 0.4
        foreach {name x} [list DL$row [expr {$xc - 9.24}] DR$row [expr {$xc + 9.24}]] {
            dummy $name sky130_fd_pr__pfet_01v8_lvt $x $y 4 1 0.235
            foreach k {0 1} {stack [stripe $x 1 $pitch $k] $ys m1 m2}
        }
    }
    hwire m1 0 $W [expr {$y_load1 - 2.0 - $ppad}] 0.23
    stack $x_outn [expr {$y_load2 - 2.0 - $ppad}] m1 m2
    stack $x_outp [expr {$y_load2 - 2.0 - $ppad}] m1 m2

    # outputs: one metal3 column a side from the converter inputs to the diode row
    foreach {x ylow ytaps} [list \
        $x_outn $yn [list $yn [expr {$y_pair + 1.2}] [expr {$y_load1 - 1.0}] [expr {$y_load2 - 1.0}] [expr {$y_load2 - 2.0 - $ppad}]] \
        $x_outp $yp [list $yp [expr {$y_pair - 1.2}] [expr {$y_load1 - 1.0}] [expr {$y_load2 - 1.0}] [expr {$y_load2 - 2.0 - $ppad}]]] {
        vwire m3 $x $ylow [expr {$y_load2 - 1.0}] 0.4
        foreach y $ytaps {cut via2 $x $y}
    }

    # tail node between the rows, supply columns
    foreach x $x_tail {
        vwire m3 $x [expr {$y_tail + 2.0}] $y_pair 0.4
        cut via2 $x [expr {$y_tail + 2.0}]
        cut via2 $x $y_pair
    }
    foreach x $x_vdd {
        vwire m3 $x $yvdd $y_tap3 0.4
        foreach y [list $yvdd [expr {$y_load1 + 1.0}] [expr {$y_load2 + 1.0}]] {cut via2 $x $y}
        stack $x $y_tap3 m1 m3
    }
}

draw_stage chrys_ring_stage 1
draw_stage chrys_ring_stage_end 0

# top level
load chrys_ring
set W $stage_width
set gap 0.6
set y_top [expr {$stage_height + $gap}]
foreach {cell x y} [list chrys_ring_stage 0 $y_top chrys_ring_stage $W $y_top \
                       chrys_ring_stage $W 0 chrys_ring_stage_end 0 0] {
    box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    getcell $cell child 0 0
}

proc label_on {name layer x y} {
    box [format %.3fum [expr {$x - 0.1}]] [format %.3fum [expr {$y - 0.1}]] \
        [format %.3fum [expr {$x + 0.1}]] [format %.3fum [expr {$y + 0.1}]]
    label $name c $layer
    port make
}

# ring wires: a stage's outputs rise on via3 to metal4 and drop onto the next stage's gate strips
set y_ina [expr {$y_pair + 2.0 + $npad}]
set y_inb [expr {$y_pair - 2.0 - $npad}]

proc land {x y_wire y_strip} {
    vwire m3 $x $y_wire $y_strip 0.4
    stack $x $y_strip m1 m3
    cut via3 $x $y_wire
}

# stage 0 to 1 and stage 2 to 3 along the rows
foreach {from to y0 net_p net_n} [list 0 $W $y_top P0 N0 $W 0 0 P2 N2] {
    set yp [expr {$y0 + $y_pair + 1.5}]
    set yn [expr {$y0 + $y_pair - 1.5}]
    cut via3 [expr {$from + $x_outp}] $yp
    cut via3 [expr {$from + $x_outn}] $yn
    hwire m4 [expr {$from + $x_outp}] [expr {$to + $xc + 2.0}] $yp 0.3
    hwire m4 [expr {$from + $x_outn}] [expr {$to + $xc - 2.0}] $yn 0.3
    land [expr {$to + $xc + 2.0}] $yp [expr {$y0 + $y_ina}]
    land [expr {$to + $xc - 2.0}] $yn [expr {$y0 + $y_inb}]
    label_on $net_p m4 [expr {($from + $to) / 2.0 + $xc}] $yp
    label_on $net_n m4 [expr {($from + $to) / 2.0 + $xc}] $yn
}

# stage 1 down to stage 2
set y_jog_p [expr {$y_top + $y_load + 1.275}]
set y_jog_n [expr {$y_top + $y_load - 1.275}]
foreach {x_out x_in y_jog y_strip net} [list \
    [expr {$W + $x_outp}] [expr {$W + $xc + 2.0}] $y_jog_p $y_ina P1 \
    [expr {$W + $x_outn}] [expr {$W + $xc - 2.0}] $y_jog_n $y_inb N1] {
    cut via3 $x_out $y_jog
    hwire m4 $x_out $x_in $y_jog 0.3
    land $x_in $y_jog $y_strip
    label_on $net m3 $x_in [expr {$stage_height + $gap / 2.0}]
}

# stage 3 back to stage 0: N3 drives INP and P3 drives INN, crossing as mirror images
set y_cross_n [expr {$y_load2 - 1.0}]
set y_cross_p [expr {$y_load2 - 1.7}]
foreach {x_out x_in y_jog y_strip net} [list \
    $x_outn [expr {$xc + 2.0}] $y_cross_n [expr {$y_top + $y_ina}] N3 \
    $x_outp [expr {$xc - 2.0}] $y_cross_p [expr {$y_top + $y_inb}] P3] {
    cut via3 $x_out $y_jog
    hwire m4 $x_out $x_in $y_jog 0.3
    land $x_in $y_jog $y_strip
    label_on $net m3 $x_in [expr {$stage_height + $gap / 2.0}]
}

# bias and supply spines on the left, rails joined to them in metal1
set y_rows [list 0 $y_top]
set spines [list \
    VDD -0.6 [list $y_tap3] \
    VSS -1.4 [list $y_tap1 $y_tap2] \
    VBN -2.2 [list [expr {$y_tail + 4.0 + $npad}]] \
    VBP -3.0 [list [expr {$y_load1 - 2.0 - $ppad}]] \
    VBD -3.8 [list [expr {$y_load - 1.8}]]]
foreach {net x rails} $spines {
    vwire m3 $x 0.2 [expr {$y_top + $stage_height - 0.2}] 0.4
    foreach y0 $y_rows {
        foreach y $rails {
            set width [expr {$net eq "VBN" || $net eq "VBP" ? 0.23 : 0.4}]
            hwire m1 $x 0 [expr {$y0 + $y}] $width
            stack $x [expr {$y0 + $y}] m1 m3
        }
    }
    label_on $net m3 $x [expr {$stage_height + $gap / 2.0}]
}

select top cell
gds write $gds_out
quit -noprompt
