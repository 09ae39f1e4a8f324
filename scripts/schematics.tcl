# Writes the CHRYS schematics into xschem/ (chrys_delay, chrys_ring, chrys_bias, chrys_mirror, chrys_d2s, chrys_driver)
package require Tcl 8.6

set output [file join [file dirname [file dirname [file normalize [info script]]]] xschem]
set banner "Written by scripts/schematics.tcl. Edit the script, not this file."

# Pin offsets at rotation 0
set pins {
    nfet {D 20 -30 G -20 0 S 20 30 B 20 0}
    pfet {S 20 -30 G -20 0 D 20 30 B 20 0}
    res {P 0 -30 M 0 30 B -20 0}
    mim {c0 0 -30 c1 0 30}
    cap {p 0 -30 m 0 30}
    flop {CLK -90 -20 D -90 0 RESET_B -90 20 Q 90 -20}
}
set symbols {
    nfet_01v8 {sky130_fd_pr/nfet_01v8.sym nfet}
    nfet_01v8_lvt {sky130_fd_pr/nfet_01v8_lvt.sym nfet}
    pfet_01v8 {sky130_fd_pr/pfet_01v8.sym pfet}
    pfet_01v8_lvt {sky130_fd_pr/pfet_01v8_lvt.sym pfet}
}
set delay_pins {
    INP -80 -40 INN -80 -20 OUTP 80 -40 OUTN 80 -20
    VBN -80 20 VBP -80 40 VDD 80 20 VSS 80 40
}
set junctions {ad="'int((nf+1)/2)*W/nf*0.29'" as="'int((nf+2)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'"}
set single_junctions {ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"}

# Sheet building
# A sheet begun with "single" writes one-finger devices with the plain W terms that the converter
# and driver use. Both forms give the same areas.
proc begin {{style fingers}} {
    global sheet banner
    set sheet [dict create labels 0 slots 0 ports 0 style $style lines {
        {v {xschem version=3.4.5 file_version=1.2}} {G {}} {K {}} {V {}} {S {}} {E {}}
    }]
    emit [format {T {%s} -400 -80 0 0 0.3 0.3 {}} $banner]
}

proc emit {line} {
    global sheet
    dict lappend sheet lines $line
}

proc label {x y net right} {
    global sheet
    dict incr sheet labels
    emit [format {C {lab_pin.sym} %d %d 0 %d {name=l%d lab=%s}} $x $y $right [dict get $sheet labels] $net]
}

# Pins are connected by labels on their ends, flipped for pins on the right.
proc connect {x y offsets nets} {
    foreach {pin dx dy} $offsets net $nets {
        label [expr {$x + $dx}] [expr {$y + $dy}] $net [expr {$dx >= 0}]
    }
}

proc ports {list} {
    global sheet
    foreach {kind net} $list {
        dict incr sheet ports
        set index [dict get $sheet ports]
        emit [format {C {%s.sym} -400 %d 0 0 {name=p%d lab=%s}} $kind [expr {$index * 40}] $index $net]
    }
}

# Devices fill rows of six, 400 by 240 apart
proc place {} {
    global sheet
    set slot [dict get $sheet slots]
    dict incr sheet slots
    return [list [expr {($slot % 6) * 400}] [expr {($slot / 6) * 240}]]
}

proc note {x y text} {
    if {$text ne ""} {
        emit [format {T {%s} %d %d 0 0 0.15 0.15 {}} $text [expr {$x + 60}] [expr {$y + 40}]]
    }
}

# Devices
proc mos {name model width length fingers nets reason} {
    global pins symbols junctions single_junctions sheet
    lassign [place] x y
    lassign [dict get $symbols $model] symbol kind
    set areas $junctions
    if {$fingers == 1 && [dict get $sheet style] eq "single"} {
        set areas $single_junctions
    }
    emit [format {C {%s} %d %d 0 0 {name=%s W=%s L=%s nf=%d mult=1 %s nrd=0 nrs=0 sa=0 sb=0 sd=0 model=%s spiceprefix=X}} \
        $symbol $x $y $name $width $length $fingers $areas $model]
    foreach pin {D G S B} net $nets {
        dict set byname $pin $net
    }
    foreach {pin dx dy} [dict get $pins $kind] {
        label [expr {$x + $dx}] [expr {$y + $dy}] [dict get $byname $pin] [expr {$dx >= 0}]
    }
    note $x $y $reason
}

proc inverter {name input output nwidth pwidth reason {length 0.15}} {
    mos MN$name nfet_01v8 $nwidth $length 1 [list $output $input VSS VSS] $reason
    mos MP$name pfet_01v8 $pwidth $length 1 [list $output $input VDD VDD] $reason
}

proc device {kind symbol properties nets reason} {
    global pins
    lassign [place] x y
    emit [format {C {%s} %d %d 0 0 {%s}} $symbol $x $y $properties]
    connect $x $y [dict get $pins $kind] $nets
    note $x $y $reason
}

proc res {name width length nets reason} {
    device res sky130_fd_pr/res_high_po.sym \
        "name=$name W=$width L=$length model=res_high_po spiceprefix=X mult=1" $nets $reason
}

proc mim {name width length nets reason} {
    device mim sky130_fd_pr/cap_mim_m3_1.sym \
        "name=$name model=cap_mim_m3_1 W=$width L=$length MF=1 spiceprefix=X" $nets $reason
}

proc cap {name value nets reason} {
    device cap capa.sym "name=$name m=1 value=$value" $nets $reason
}

proc flop {name nets reason} {
    device flop sky130_stdcells/dfrtp_1.sym \
        "name=$name VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__" $nets $reason
}

proc delay {name nets reason} {
    global delay_pins
    lassign [place] x y
    emit [format {C {chrys_delay.sym} %d %d 0 0 {name=%s}} $x $y $name]
    connect $x $y $delay_pins $nets
    note $x $y $reason
}

proc finish {cell} {
    global sheet output
    set channel [open [file join $output $cell.sch] w]
    fconfigure $channel -translation lf
    puts $channel [join [dict get $sheet lines] \n]
    close $channel
}

# Delay cell
begin
ports {ipin INP ipin INN opin OUTP opin OUTN ipin VBN ipin VBP iopin VDD iopin VSS}
mos MINP nfet_01v8 10 0.15 4 {OUTN INP TAIL VSS} "input pair, wide for a low Vgs at the crossing"
mos MINN nfet_01v8 10 0.15 4 {OUTP INN TAIL VSS} "input pair, wide for a low Vgs at the crossing"
mos MTAIL nfet_01v8 96 0.5 12 {TAIL VBN VSS VSS} "Vds,sat under 0.15 V at the fast-end current"
mos MDIODEN pfet_01v8_lvt 4 0.35 2 {OUTN OUTN VDD VDD} "symmetric load, short LVT for the flattest corner spread"
mos MBIASN pfet_01v8_lvt 4 0.35 2 {OUTN VBP VDD VDD} "equal to the diode load"
mos MDIODEP pfet_01v8_lvt 4 0.35 2 {OUTP OUTP VDD VDD} "symmetric load, short LVT for the flattest corner spread"
mos MBIASP pfet_01v8_lvt 4 0.35 2 {OUTP VBP VDD VDD} "equal to the diode load"
finish chrys_delay

# Delay cell symbol
set lines [list {v {xschem version=3.4.5 file_version=1.2}} {G {}} \
    "K {type=subcircuit\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=x1\"\n}" \
    {V {}} {S {}} {E {}} \
    [format {T {%s} -60 -100 0 0 0.15 0.15 {hide=instance}} $banner] \
    {L 4 -60 -60 60 -60 {}} {L 4 60 -60 60 60 {}} {L 4 60 60 -60 60 {}} {L 4 -60 60 -60 -60 {}}]
foreach {pin x y} $delay_pins {
    if {[string match OUT* $pin]} {
        set direction out
    } elseif {$pin in {VDD VSS}} {
        set direction inout
    } else {
        set direction in
    }
    set left [expr {$x < 0}]
    set inner [expr {$left ? -60 : 60}]
    lappend lines [format {B 5 %.1f %.1f %.1f %.1f {name=%s dir=%s}} \
        [expr {$x - 2.5}] [expr {$y - 2.5}] [expr {$x + 2.5}] [expr {$y + 2.5}] $pin $direction]
    lappend lines [format {L 4 %d %d %d %d {}} $x $y $inner $y]
    lappend lines [format {T {%s} %d %d 0 %d 0.15 0.15 {}} \
        $pin [expr {$inner + ($left ? 5 : -5)}] [expr {$y - 8}] [expr {!$left}]]
}
lappend lines {T {@symname} 0 -10 0 0 0.2 0.2 {hcenter=true}} {T {@name} 0 -75 0 0 0.2 0.2 {hcenter=true}}
set channel [open [file join $output chrys_delay.sym] w]
fconfigure $channel -translation lf
puts $channel [join $lines \n]
close $channel

# Ring
begin
ports {
    opin P0 opin P1 opin P2 opin P3 opin N0 opin N1 opin N2 opin N3
    ipin VBN ipin VBP ipin VBD iopin VDD iopin VSS
}
set stage 0
foreach {inp inn outp outn} {N3 P3 P0 N0  P0 N0 P1 N1  P1 N1 P2 N2  P2 N2 P3 N3} {
    delay XSTAGE$stage [list $inp $inn $outp $outn VBN VBP VDD VSS] \
        [expr {$stage == 0 ? "crossover on the inputs" : ""}]
    incr stage
}

# Dummy converter pairs, two a node pair with swapped inputs as in chrys_d2s
for {set k 0} {$k < 3} {incr k} {
    foreach {side a b} [list A P$k N$k B N$k P$k] {
        set tail TD$side$k
        mos MD${side}${k}P nfet_01v8 4 0.15 2 [list VDD $a $tail VSS] "dummy converter input, as in chrys_d2s"
        mos MD${side}${k}N nfet_01v8 4 0.15 2 [list VDD $b $tail VSS] "dummy converter input, as in chrys_d2s"
        mos MD${side}${k}T nfet_01v8 2 0.5 1 [list $tail VBD VSS VSS] "dummy tail, as in chrys_d2s"
    }
}

# Node loads
for {set k 0} {$k < 4} {incr k} {
    foreach node [list P$k N$k] {
        mim CLOAD$node 7.5 7.5 [list $node VSS] "node load, sets 400 MHz near D = 1.0 V"
        cap CWIRE$node 10f [list $node VSS] "wire estimate"
    }
}
cap CWIREVBN 30f {VBN VSS} "wire estimate"
cap CWIREVBP 30f {VBP VSS} "wire estimate"
finish chrys_ring

# Bias
# REP and SENSE are joined at the top level, which leaves the loop open for the phase-margin bench.
begin
ports {
    ipin VCTRL iopin IOTA ipin EN opin VBN opin VBP opin REP ipin SENSE
    iopin VDD iopin VSS
}

# Control filter and its bypasses
res RFILTER 0.35 107 {VCTRL VF VSS} "control filter, about 100 kOhm"
mim CFILTER 100 100 {VF VDD} "control filter, 20 pF to VDD"
mos MBYPASS nfet_01v8_lvt 20 0.15 4 {VCTRL ENB VF VSS} "shorts the filter resistor while off, its release charge offsets the OTA kick"
mos MPOWERUPN nfet_01v8_lvt 10 0.15 2 {VCTRL POWERUP VF VSS} "shorts the filter resistor for about 1 us after a supply ramp"
mos MPOWERUPP pfet_01v8_lvt 10 0.35 2 {VCTRL POWERUPB VF VF} "shorts the filter resistor for about 1 us after a supply ramp, own well on VF"

# Power-up timer
mim CPOWERUP 50 50 {VDD POWERUP} "power-up timer, 5 pF"
res RPOWERUP 0.35 1075 {POWERUP VSS VSS} "power-up timer, 1 MOhm"
mos MPUINVP pfet_01v8 0.42 1 1 {POWERUPB POWERUP VDD VDD} "long, limits the crowbar current while the timer decays"
mos MPUINVN nfet_01v8 0.42 1 1 {POWERUPB POWERUP VSS VSS} "long, limits the crowbar current while the timer decays"
mos MINVP pfet_01v8 1 0.15 1 {ENB EN VDD VDD} "enable inverter, small load"
mos MINVN nfet_01v8 0.5 0.15 1 {ENB EN VSS VSS} "enable inverter, small load"

# OTA
mos MDIODE pfet_01v8 4 0.5 1 {IOTA IOTA VDD VDD} "takes IOTA, mirrored into the OTA tail"
mos MTAIL pfet_01v8 12 0.5 3 {CS IOTA VDD VDD} "OTA tail, three times IOTA to slew VBN"
mos MINREP pfet_01v8_lvt 20 0.5 4 {MIRROR SENSE CS CS} "wide for Vsg headroom at the slow end"
mos MINCTRL pfet_01v8_lvt 20 0.5 4 {VBN VF CS CS} "wide for Vsg headroom at the slow end"
mos MMIRROR nfet_01v8 16 0.5 4 {MIRROR MIRROR VSS VSS} "OTA load, low Vgs keeps the input pair saturated at the fast end"
mos MOUT nfet_01v8 16 0.5 4 {VBN MIRROR VSS VSS} "OTA load, equal to its diode"

# Replicas
delay XREP {VDD VSS REPX REP VBN VBP VDD VSS} "replica of a switched stage, gives REP"
delay XVBP {VDD VSS VBPX VBP VBN VBP VDD VSS} "replica with its loads as diodes, makes VBP"

# Off clamps
mos MOFFTAIL pfet_01v8 1 0.15 1 {IOTA EN VDD VDD} "tail gate to VDD when off"
mos MOFFCS nfet_01v8 1 0.15 1 {CS ENB VSS VSS} "common source to VSS when off"
mos MOFFVBN nfet_01v8 2 0.15 1 {VBN ENB VSS VSS} "VBN clamp"
mos MOFFVBP pfet_01v8 2 0.15 1 {VBP EN VDD VDD} "VBP clamp"
finish chrys_bias

# Mirror
begin
ports {ipin IREF ipin EN opin IOTA opin ID2S iopin VDD iopin VSS}
mos MREF nfet_01v8 2 1 1 {IREF IREF VSS VSS} "reference diode, biased while off"
mos MOTA nfet_01v8 8 1 1 {NOTA IREF VSS VSS} "four times the diode, 80 uA"
mos MSWOTA nfet_01v8 2 0.15 1 {IOTA EN NOTA VSS} "series switch"
mos MSINK nfet_01v8 4 1 1 {NSINK IREF VSS VSS} "twice the diode, 40 uA"
mos MSWSINK nfet_01v8 1 0.15 1 {PGATE EN NSINK VSS} "series switch"
mos MPDIODE pfet_01v8 2 0.5 1 {PGATE PGATE VDD VDD} "turns the sink into a source"
mos MPOUT pfet_01v8 2 0.5 1 {NSOURCE PGATE VDD VDD} "equal to the diode"
mos MSWSOURCE pfet_01v8 2 0.15 1 {ID2S ENB NSOURCE VDD} "series switch"
mos MOFFGATE pfet_01v8 0.42 0.15 1 {PGATE EN VDD VDD} "parks the PMOS gate at VDD when off"
mos MINVP pfet_01v8 1 0.15 1 {ENB EN VDD VDD} "enable inverter, small load"
mos MINVN nfet_01v8 0.5 0.15 1 {ENB EN VSS VSS} "enable inverter, small load"
finish chrys_mirror

# Converter
begin single
ports {
    ipin INP ipin INN ipin ID2S ipin EN opin ENL opin DCLK opin VBD
    iopin VDD iopin VSS
}

# Tail bias
mos MDIODE nfet_01v8 2 0.5 1 {ID2S VBD VSS VSS} "tail diode, same size as the tails"
res RGATE 0.35 2.2 {ID2S VBD VSS} "gate line, carries no DC current"
mos MCLAMP nfet_01v8 0.42 0.15 1 {VBD ENLB VSS VSS} "holds VBD at 0 V when off"

# Converters, OA in phase with INP - INN and B with its inputs swapped
foreach {side plus minus} {A INP INN B INN INP} {
    mos M${side}1 nfet_01v8 4 0.15 2 [list D$side $plus T$side VSS] "input pair, copied by the ring dummies"
    mos M${side}2 nfet_01v8 4 0.15 2 [list O$side $minus T$side VSS] "input pair, copied by the ring dummies"
    mos M${side}TAIL nfet_01v8 2 0.5 1 [list T$side VBD VSS VSS] "tail 40 uA, long for output resistance"
    mos M${side}D pfet_01v8 1.5 0.15 1 [list D$side D$side VDD VDD] "mirror diode, short for a fast pole"
    mos M${side}O pfet_01v8 1.5 0.15 1 [list O$side D$side VDD VDD] "mirror output"
    mos M${side}OFF pfet_01v8 0.42 0.15 1 [list D$side ENL VDD VDD] "shuts the mirror when off"
    mos M${side}TOFF pfet_01v8 0.42 0.15 1 [list T$side ENL VDD VDD] "lifts the tail node when off to cut the pair"
}

# Cross-coupled pair
# Footed by ENL, so both outputs float high when off and no path is left through the input pairs.
foreach {from to} {A B B A} {
    mos MNX$from$to nfet_01v8 0.42 1.0 1 [list O$to O$from FOOT$to VSS] "weak, long channel, under half the converter current"
    mos MPX$from$to pfet_01v8 1.0 1.0 1 [list O$to O$from VDD VDD] "weak, long channel, under half the converter current"
    mos MFOOT$to nfet_01v8 0.84 0.15 1 [list FOOT$to ENL VSS VSS] "opens the pair when off"
}

# Internal clock, low when off
mos MPG1 pfet_01v8 1.5 0.15 1 {GM ENLB VDD VDD} "series pair, width sets the duty cycle"
mos MPG2 pfet_01v8 1.5 0.15 1 {CKA OA GM VDD} "series pair, width sets the duty cycle"
mos MNG1 nfet_01v8 0.42 0.15 1 {CKA OA VSS VSS} "small, light load on OA"
mos MNG2 nfet_01v8 0.42 0.15 1 {CKA ENLB VSS VSS} "holds the clock low when off"
inverter 3 CKA CK3 0.42 1.0 "delay, ENL settles before CKB rises"
inverter 4 CK3 CK4 0.42 1.0 "delay"
inverter 5 CK4 CK5 0.42 1.0 "delay"
inverter 6 CK5 CKB 0.42 1.0 "delayed clock for the gate"

# Latch enable, high while CKA and CKB are both low
mos MPNOR1 pfet_01v8 2 0.15 1 {NORM CKA VDD VDD} "series pair, twice width"
mos MPNOR2 pfet_01v8 2 0.15 1 {LEN CKB NORM VDD} "series pair, twice width"
mos MNNOR1 nfet_01v8 0.42 0.15 1 {LEN CKA VSS VSS} "minimum"
mos MNNOR2 nfet_01v8 0.42 0.15 1 {LEN CKB VSS VSS} "minimum"
inverter LENB LEN LENB 0.42 1 "complement for the gates"

# Enable latch
mos MNTGIN nfet_01v8 0.42 0.15 1 {X LEN EN VSS} "input gate"
mos MPTGIN pfet_01v8 0.42 0.15 1 {X LENB EN VDD} "input gate"
inverter X X ENLB 0.42 1 "latch forward"
inverter FB ENLB XF 0.42 0.42 "weak feedback"
mos MNTGFB nfet_01v8 0.42 0.15 1 {X LENB XF VSS} "feedback gate"
mos MPTGFB pfet_01v8 0.42 0.15 1 {X LEN XF VDD} "feedback gate"
inverter ENL ENLB ENL 0.84 2 "drives the mirror and bias power-down"

# Start-up hold
# The restore pair wakes in a random state and can cut the first CKA cycle short, so the gate is
# held closed until the second CKA edge. RUN passes a latch like the enable latch, so the gate
# still changes only while the clock is low.
flop XRUN1 {CKA VDD ENL RUN1} "kit cell, for its characterized clear and recovery"
flop XRUN2 {CKA RUN1 ENL RUN} "kit cell, gives the first one a cycle to settle"
mos MNTGRUN nfet_01v8 0.42 0.15 1 {RUNX LEN RUN VSS} "input gate"
mos MPTGRUN pfet_01v8 0.42 0.15 1 {RUNX LENB RUN VDD} "input gate"
inverter RUNX RUNX RUNLB 0.42 1 "latch forward"
inverter RUNFB RUNLB RUNXF 0.42 0.42 "weak feedback"
mos MNTGRUNFB nfet_01v8 0.42 0.15 1 {RUNX LENB RUNXF VSS} "feedback gate"
mos MPTGRUNFB pfet_01v8 0.42 0.15 1 {RUNX LEN RUNXF VDD} "feedback gate"
inverter RUNL RUNLB RUNL 0.42 1 "drives the clock gate only"

# Clock gate
mos MNAND1 nfet_01v8 0.84 0.15 1 {DCLKB CKB NANDM VSS} "series pair, twice width"
mos MNAND2 nfet_01v8 0.84 0.15 1 {NANDM RUNL VSS VSS} "series pair, twice width"
mos MPNAND1 pfet_01v8 1.0 0.15 1 {DCLKB CKB VDD VDD} "rise and fall matched"
mos MPNAND2 pfet_01v8 1.0 0.15 1 {DCLKB RUNL VDD VDD} "rise and fall matched"
inverter OUT DCLKB DCLK 0.84 2.0 "drives the driver input"
finish chrys_d2s

# Driver
begin single
ports {ipin DCLK opin CLK iopin VDD iopin VSS}
foreach {stage source drain nwidth nfingers pwidth pfingers reason} {
    1 DCLK S1 0.42 1 1.34 1 "first stage, light load on DCLK"
    2 S1 S2 1.0 1 3.2 1 "taper about 3.5"
    3 S2 S3 2.5 1 8.0 3 "taper about 3.5"
    4 S3 CLK 6.0 2 19.2 6 "fan-out about 4 into 100 fF"
} {
    mos MN$stage nfet_01v8 $nwidth 0.15 $nfingers [list $drain $source VSS VSS] $reason
    mos MP$stage pfet_01v8 $pwidth 0.15 $pfingers [list $drain $source VDD VDD] $reason
}
finish chrys_driver
