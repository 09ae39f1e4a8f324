# Phase-noise estimate of the CHRYS ring from its ISF, as a signoff command bench
source [file join [file dirname [file normalize [info script]]] isf.tcl]

namespace eval extract {
    variable top spice/chrys.spice
    variable target 400e6
    # D_slow to D_fast
    # The search reaches past the control span, because the estimate is for 400 MHz wherever that lies.
    variable grid {0.70 0.85 1.00 1.15 1.30 1.45}
    variable settle 50e-9
    variable orbit_settle 80e-9
    variable charge_fraction 0.01
    variable test_charge 1e-15
    variable bias_step 0.01
    variable offset 1e6
    # normalised ISFs of the two charges must agree within this share of the peak
    variable linearity_tolerance 0.1
    variable lead_periods 0.125
    variable recovery_periods 3
    variable measure_periods 4
    variable jobs 2
    # time steps a period, at least
    variable steps 120
    variable run_count 0
}

# Options for trying the bench outside signoff
proc extract::options {argv} {
    variable top
    foreach {name value} $argv {
        switch -- $name {
            --top {set top $value}
            default {error "unknown option $name"}
        }
    }
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD PDK_ROOT} {
        if {![info exists ::env($name)]} {
            error "$name is not set (run as a signoff command bench)"
        }
    }
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![file readable $::env($name)]} {
            error "$name points to $::env($name), which is not readable"
        }
    }
    if {![file readable $top]} {
        error "top level $top is not readable"
    }
}

# SPICE reading

# Returns the statements of a file, continuations joined, in lower case.
# xschem comments out the top cell's .subckt and .ends, so those come back.
proc extract::statements {path} {
    set channel [open $path r]
    set text [string tolower [read $channel]]
    close $channel
    set result {}
    foreach line [split $text \n] {
        regsub {^\*\*(\.subckt|\.ends)} $line {\1} line
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        regsub {\s*;.*$} $line {} line
        regsub -all {\s*=\s*} $line {=} line
        if {[string index $line 0] eq "+"} {
            if {[llength $result] == 0} continue
            lset result end "[lindex $result end] [string trim [string range $line 1 end]]"
        } else {
            lappend result $line
        }
    }
    return $result
}

# subckt name -> {ports statements}
proc extract::subcircuits {path} {
    set library [dict create]
    set name ""
    foreach line [statements $path] {
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 0] {
            .subckt {
                set name [lindex $words 1]
                set ports {}
                foreach word [lrange $words 2 end] {
                    if {[string first = $word] < 0} {lappend ports $word}
                }
                set body {}
            }
            .ends {
                if {$name ne ""} {dict set library $name [list $ports $body]}
                set name ""
            }
            default {
                if {$name ne ""} {lappend body $line}
            }
        }
    }
    return $library
}

# Splits an element line into name, nodes, model and parameters
proc extract::element {line} {
    set words [regexp -all -inline {\S+} $line]
    set name [lindex $words 0]
    set plain {}
    set parameters {}
    foreach word [lrange $words 1 end] {
        if {[string first = $word] >= 0} {lappend parameters $word} else {lappend plain $word}
    }
    switch -- [string index $name 0] {
        x {set count [expr {[llength $plain] - 1}]}
        m {set count 4}
        q {set count 3}
        e - g {set count 4}
        default {set count 2}
    }
    set nodes [lrange $plain 0 $count-1]
    set rest [lrange $plain $count end]
    return [list $name $nodes $rest $parameters]
}

proc extract::is_mosfet {model} {
    return [regexp {^sky130_fd_pr__[np]fet} $model]
}

# Nodes through a port map, ground kept as 0 and inner nodes given a prefix
proc extract::map_nodes {nodes map prefix} {
    lmap node $nodes {
        if {[dict exists $map $node]} {
            dict get $map $node
        } elseif {$node in {0 gnd}} {
            string cat 0
        } else {
            string cat $prefix $node
        }
    }
}

# Nodes of an instance that are neither ports nor ground, with the prefix
proc extract::inner_nodes {nodes map prefix} {
    set inner {}
    foreach node $nodes {
        if {![dict exists $map $node] && $node ni {0 gnd}} {
            lappend inner $prefix$node
        }
    }
    return $inner
}

# Devices of a subcircuit with ngspice's flattened node names
proc extract::flatten {library cell map path} {
    lassign [dict get $library $cell] ports body
    set devices {}
    foreach line $body {
        lassign [element $line] name nodes rest parameters
        if {[string index $name 0] ne "x"} continue
        set model [lindex $rest 0]
        set mapped [map_nodes $nodes $map "$path."]
        if {[dict exists $library $model]} {
            set child [dict create]
            foreach port [lindex [dict get $library $model] 0] node $mapped {
                dict set child $port $node
            }
            lappend devices {*}[flatten $library $model $child "$path.$name"]
        } elseif {[is_mosfet $model]} {
            lappend devices [dict create name "$path.$name" nodes $mapped \
                model $model parameters $parameters]
        }
    }
    return $devices
}

# Every net of a subcircuit instance, for .save and .ic
proc extract::nets {library cell map path} {
    if {![dict exists $library $cell]} {return {}}
    lassign [dict get $library $cell] ports body
    set result {}
    foreach line $body {
        lassign [element $line] name nodes rest parameters
        set mapped [map_nodes $nodes $map "$path."]
        lappend result {*}[inner_nodes $nodes $map "$path."]
        if {[string index $name 0] eq "x" && [dict exists $library [lindex $rest 0]]} {
            set child [dict create]
            foreach port [lindex [dict get $library [lindex $rest 0]] 0] node $mapped {
                dict set child $port $node
            }
            lappend result {*}[nets $library [lindex $rest 0] $child "$path.$name"]
        }
    }
    return [lsort -unique $result]
}

# Bench

# Builds one copy of the chip with its own bench sources. Options:
#   drop D, enable edge|high, vbn and vbp series offsets, inject {charge time}.
proc extract::copy {tag args} {
    variable design
    set options [dict merge {drop 1.0 enable edge vbn 0 vbp 0 inject {}} $args]
    lassign [dict get $design top] ports body
    set bench [dict create]
    foreach port $ports {dict set bench $port "${tag}_$port"}
    foreach port [dict get $design supply] {dict set bench $port vdd}
    foreach port [dict get $design ground] {dict set bench $port 0}

    set lines {}
    lappend lines "* copy $tag"
    lappend lines "v${tag}_ref ${tag}_refsup 0 dc {vdd}"
    lappend lines "i${tag}_ref ${tag}_refsup [dict get $bench [dict get $design iref]] dc 20u"
    lappend lines "r${tag}_ref ${tag}_refsup [dict get $bench [dict get $design iref]] 10meg"
    lappend lines "c${tag}_ref ${tag}_refsup [dict get $bench [dict get $design iref]] 0.2p"
    if {[dict get $options enable] eq "edge"} {
        lappend lines "v${tag}_enb ${tag}_enb 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)"
        # a simulated ring can rest at its balance point, so P0 gets 2 fC after EN
        lappend lines "i${tag}_start 0 [node $tag p0] pulse(0 20u 2n 10p 10p 90p 1)"
    } else {
        lappend lines "v${tag}_enb ${tag}_enb 0 dc 0"
    }
    lappend lines "x${tag}_enb ${tag}_enb 0 0 vdd vdd [dict get $bench [dict get $design en]] sky130_fd_sc_hd__inv_1"
    lappend lines [format "v%s_ctl vdd %s_vcs dc %.6f ac 1" $tag $tag [dict get $options drop]]
    lappend lines "r${tag}_ctl ${tag}_vcs [dict get $bench [dict get $design vctrl]] 10k"
    lappend lines "c${tag}_load [dict get $bench [dict get $design clk]] 0 100f"

    foreach line $body {
        lassign [element $line] name nodes rest parameters
        set mapped [map_nodes $nodes $bench "${tag}_"]
        set instance "[string index $name 0]${tag}_[string range $name 1 end]"
        if {$name eq [dict get $design ring instance]} {
            foreach pin {vbn vbp} {
                set step [dict get $options $pin]
                if {$step == 0} continue
                set index [dict get $design ring $pin]
                set outer [lindex $mapped $index]
                lset mapped $index "${outer}_ring"
                lappend lines [format "v%s_%s %s_ring %s dc %.6f" $tag $pin $outer $outer $step]
            }
        }
        lappend lines [join [concat $instance $mapped $rest $parameters]]
    }

    if {[dict get $options inject] ne ""} {
        lassign [dict get $options inject] charge time
        set width 10e-12
        set start [expr {$time - $width / 2.0 - 1e-12}]
        lappend lines [format "i%s_inj 0 %s pulse(0 %.6e %.6e 2p 2p 8p 1)" \
            $tag [node $tag p0] [expr {$charge / $width}] $start]
    }
    return $lines
}

# Bench net of a ring port in one copy
proc extract::node {tag port} {
    variable design
    set net [lindex [dict get $design ring nets] [dict get $design ring $port]]
    if {$net in {0 gnd} || $net in [dict get $design ground]} {return 0}
    if {$net in [dict get $design supply]} {return vdd}
    return "${tag}_$net"
}

proc extract::deck {name title body control} {
    variable work
    set path [file join $work $name.sp]
    set channel [open $path w]
    puts $channel $title
    puts $channel ".include $::env(SIGNOFF_HEADER)"
    puts $channel ".include $::env(SIGNOFF_NETLIST)"
    puts $channel ".include $extract::top_cells"
    puts $channel ".include [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]"
    puts $channel ".param vdd=$::env(SIGNOFF_VDD)"
    puts $channel "vsupply vdd 0 dc {vdd}"
    puts $channel [join $body \n]
    puts $channel ".control"
    puts $channel "set num_threads=1"
    puts $channel [join $control \n]
    puts $channel ".endc"
    puts $channel ".end"
    close $channel
    return $path
}

# Runs decks, at most two at once, and fails on any simulator error
proc extract::simulate {decks} {
    variable jobs
    variable pending $decks
    variable running 0
    variable failures {}
    variable run_count
    incr run_count [llength $decks]
    while {[llength $pending] > 0 || $running > 0} {
        while {$running < $jobs && [llength $pending] > 0} {
            set path [lindex $pending 0]
            set pending [lrange $pending 1 end]
            set log [file rootname $path].log
            set channel [open |[list ngspice -b -o $log $path 2>@1] r]
            fconfigure $channel -blocking 0
            fileevent $channel readable [list extract::finished $channel $path]
            incr running
        }
        vwait extract::running
    }
    foreach path $decks {
        set log [file rootname $path].log
        set channel [open $log r]
        set text [read $channel]
        close $channel
        foreach pattern {{(?n)^Error[: ].*$} {(?n)^.*[Tt]imestep too small.*$}
                         {(?n)^.*singular matrix.*$} {(?n)^.*simulation\(s\) aborted.*$}} {
            if {[regexp $pattern $text match]} {
                lappend failures "[file tail $path]: [string trim $match]"
            }
        }
    }
    if {[llength $failures] > 0} {
        error "simulation failed: [join $failures {; }]"
    }
}

proc extract::finished {channel path} {
    variable running
    variable failures
    read $channel
    if {![eof $channel]} return
    fconfigure $channel -blocking 1
    if {[catch {close $channel} message]} {
        lappend failures "[file tail $path] exited with an error ($message)"
    }
    incr running -1
}

# Binary rawfile into a dict of vectors
proc extract::rawfile {path} {
    if {![file readable $path]} {
        error "simulation wrote no $path"
    }
    set channel [open $path rb]
    set data [read $channel]
    close $channel
    set marker [string first "Binary:\n" $data]
    if {$marker < 0} {error "$path is not a binary rawfile"}
    set header [split [string range $data 0 $marker-1] \n]
    set names {}
    set points 0
    set reading 0
    foreach line $header {
        if {[regexp {^No. Points:\s*(\d+)} $line -> points]} continue
        if {[string match Variables:* $line]} {set reading 1; continue}
        if {$reading && [regexp {^\s+\d+\s+(\S+)} $line -> name]} {
            lappend names [string tolower $name]
        }
    }
    set count [llength $names]
    set values {}
    binary scan $data @[expr {$marker + 8}]q[expr {$count * $points}] values
    if {$points == 0 || [llength $values] != $count * $points} {
        error "$path is truncated"
    }
    set vectors [dict create]
    set index 0
    foreach name $names {
        set column {}
        for {set k $index} {$k < $count * $points} {incr k $count} {
            lappend column [lindex $values $k]
        }
        regsub {^v\((.*)\)$} $name {\1} name
        dict set vectors $name $column
        incr index
    }
    return $vectors
}

# Linear interpolation of a vector at time t
proc extract::at {times values t} {
    set low 0
    set high [expr {[llength $times] - 1}]
    if {$t < [lindex $times 0] || $t > [lindex $times end]} {
        error "time $t is outside the stored record"
    }
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $t} {set low $middle} else {set high $middle}
    }
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set v0 [lindex $values $low]
    set v1 [lindex $values $high]
    if {$t1 == $t0} {return $v0}
    return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
}

proc extract::difference {vectors tag first second} {
    set result {}
    foreach a [dict get $vectors [node $tag $first]] b [dict get $vectors [node $tag $second]] {
        lappend result [expr {$a - $b}]
    }
    return $result
}

proc extract::negate {values} {
    set result {}
    foreach value $values {lappend result [expr {-$value}]}
    return $result
}

# Frequency from the last rising differential crossings of P2/N2
proc extract::frequency {vectors tag {strict 1}} {
    set times [dict get $vectors time]
    set crossings [isf::crossings $times [difference $vectors $tag p2 n2] 0.0 0.0 0.05]
    if {[llength $crossings] < 6} {
        error "copy $tag made [llength $crossings] crossings, the ring did not oscillate"
    }
    set last [lrange $crossings end-10 end]
    set earlier [lrange $crossings end-20 end-10]
    set period [expr {([lindex $last end] - [lindex $last 0]) / ([llength $last] - 1.0)}]
    if {$strict && [llength $earlier] == 11} {
        set before [expr {([lindex $earlier end] - [lindex $earlier 0]) / 10.0}]
        if {abs($before - $period) > 2e-3 * $period} {
            error [format "copy %s has not settled: period %.4g ns, earlier %.4g ns" \
                $tag [expr {$period * 1e9}] [expr {$before * 1e9}]]
        }
    }
    return [expr {1.0 / $period}]
}

# Design

proc extract::load_design {} {
    variable design
    variable top
    variable top_cells
    variable work
    set library [subcircuits $::env(SIGNOFF_NETLIST)]
    set toplevel [subcircuits $top]
    if {![dict exists $toplevel chrys]} {
        error "$top holds no subcircuit chrys"
    }
    foreach cell {chrys_ring chrys_bias chrys_mirror} {
        if {![dict exists $library $cell]} {
            error "$::env(SIGNOFF_NETLIST) holds no $cell"
        }
    }
    set library [dict merge $library $toplevel]
    lassign [dict get $toplevel chrys] ports body
    if {[llength $ports] != 6} {
        error "chrys has ports $ports, expected VDD VSS EN IREF VCTRL CLK"
    }
    lassign $ports vdd vss en iref vctrl clk
    set design [dict create top [dict get $toplevel chrys] library $library \
        supply [list $vdd] ground [list $vss] en $en iref $iref vctrl $vctrl clk $clk]

    set found 0
    foreach line $body {
        lassign [element $line] name nodes rest parameters
        if {[lindex $rest 0] ne "chrys_ring"} continue
        incr found
        set ring [dict create instance $name nets $nodes]
    }
    if {$found != 1} {
        error "chrys instantiates chrys_ring $found times, expected once"
    }
    set ringports [lindex [dict get $library chrys_ring] 0]
    foreach port {p0 p1 p2 p3 n0 n1 n2 n3 vbn vbp vbd vdd vss} {
        set index [lsearch -exact $ringports $port]
        if {$index < 0} {error "chrys_ring has no port [string toupper $port]"}
        dict set ring $port $index
    }
    dict set design ring $ring

    # the top level goes in every deck, without its own includes
    set top_cells [file join $work chrys_top.spice]
    set channel [open $top_cells w]
    puts $channel ".subckt chrys $ports"
    puts $channel [join $body \n]
    puts $channel ".ends"
    close $channel
}

# Ring devices and nets of one copy, with ngspice's names
proc extract::ring_devices {tag} {
    variable design
    set library [dict get $design library]
    set ring [dict get $design ring]
    set map [dict create]
    foreach port [lindex [dict get $library chrys_ring] 0] net [dict get $ring nets] {
        if {$net in {0 gnd} || $net in [dict get $design ground]} {
            dict set map $port 0
        } elseif {$net in [dict get $design supply]} {
            dict set map $port vdd
        } else {
            dict set map $port "${tag}_$net"
        }
    }
    set instance [dict get $ring instance]
    set path "[string index $instance 0]${tag}_[string range $instance 1 end]"
    return [flatten $library chrys_ring $map $path]
}

proc extract::copy_nets {tag} {
    variable design
    set library [dict get $design library]
    lassign [dict get $design top] ports body
    set map [dict create]
    foreach port $ports {dict set map $port "${tag}_$port"}
    foreach port [dict get $design supply] {dict set map $port vdd}
    foreach port [dict get $design ground] {dict set map $port 0}
    set result {}
    foreach line $body {
        lassign [element $line] name nodes rest parameters
        set mapped [map_nodes $nodes $map "${tag}_"]
        lappend result {*}[inner_nodes $nodes $map "${tag}_"]
        if {[string index $name 0] eq "x"} {
            set model [lindex $rest 0]
            if {[dict exists $library $model]} {
                set child [dict create]
                foreach port [lindex [dict get $library $model] 0] node $mapped {
                    dict set child $port $node
                }
                set instance "x${tag}_[string range $name 1 end]"
                lappend result {*}[nets $library $model $child $instance]
            }
        }
    }
    foreach port [list [dict get $design en] [dict get $design iref] [dict get $design vctrl] [dict get $design clk]] {
        lappend result [dict get $map $port]
    }
    return [lsort -unique $result]
}

# Steps

proc extract::search {} {
    variable grid
    variable settle
    variable target
    set body {}
    set saves {}
    set index 0
    foreach drop $grid {
        lappend body {*}[copy s$index drop $drop]
        lappend saves "v([node s$index p2])" "v([node s$index n2])"
        incr index
    }
    set control [list "save $saves" \
        [format "tran 20p %.4g 0 20p" $settle] "set filetype=binary" "write search.raw"]
    simulate [list [deck search "* control search at 400 MHz" $body $control]]
    set vectors [rawfile [file join $extract::work search.raw]]
    set frequencies {}
    # a copy that stopped near threshold counts as 0 Hz, below the target
    for {set k 0} {$k < [llength $grid]} {incr k} {
        if {[catch {frequency $vectors s$k 0} f]} {
            if {![string match "*did not oscillate*" $f]} {
                error $f
            }
            set f 0.0
        }
        lappend frequencies $f
    }
    set previous {}
    foreach drop $grid f $frequencies {
        if {$previous ne ""} {
            lassign $previous d0 f0
            if {($f0 - $target) * ($f - $target) <= 0 && $f != $f0} {
                set drop400 [expr {$d0 + ($target - $f0) * ($drop - $d0) / ($f - $f0)}]
                set slope [expr {($f - $f0) / ($drop - $d0)}]
                return [list $drop400 $slope $frequencies]
            }
        }
        set previous [list $drop $f]
    }
    error [format "400 MHz lies outside the search grid (%s MHz at D = %s V)" \
        [join [lmap f $frequencies {format %.1f [expr {$f / 1e6}]}] ", "] [join $grid ", "]]
}

# One steady orbit with the VBN and VBP sensitivities and the node capacitance
proc extract::orbit {drop} {
    variable orbit_settle
    variable bias_step
    variable test_charge
    variable target
    set period [expr {1.0 / $target}]
    set kick [expr {$orbit_settle - 2.5 * $period}]
    set body [concat [copy a drop $drop] [copy b drop $drop vbn $bias_step] \
        [copy c drop $drop vbp $bias_step] [copy d drop $drop inject [list $test_charge $kick]]]
    set saves {}
    foreach net [copy_nets a] {lappend saves "v($net)"}
    foreach tag {b c d} {
        foreach port {p0 n0 p2 n2} {lappend saves "v([node $tag $port])"}
    }
    set step [expr {$period / $extract::steps}]
    set control [list "save [join $saves]" \
        [format "tran %.4g %.4g 0 %.4g" $step $orbit_settle $step] "set filetype=binary" "write orbit.raw"]
    simulate [list [deck orbit "* steady orbit and bias sensitivities" $body $control]]
    set vectors [rawfile [file join $extract::work orbit.raw]]

    set fa [frequency $vectors a]
    set gain_vbn [expr {([frequency $vectors b] - $fa) / $bias_step}]
    set gain_vbp [expr {([frequency $vectors c] - $fa) / $bias_step}]

    # the kicked copy follows copy a exactly until the kick
    set times [dict get $vectors time]
    set end [expr {$kick + 6e-12}]
    set jump [expr {[at $times [dict get $vectors [node d p0]] $end] - [at $times [dict get $vectors [node a p0]] $end]}]
    isf::positive "voltage step from the test charge" $jump
    set capacitance [expr {$test_charge / $jump}]
    return [dict create vectors $vectors frequency $fa gain_vbn $gain_vbn gain_vbp $gain_vbp \
        capacitance $capacitance]
}

# Node voltages of copy a at time t, as .ic lines for the given copies
proc extract::state {vectors t tags} {
    set times [dict get $vectors time]
    set lines {}
    dict for {name values} $vectors {
        if {$name eq "time" || ![regexp {^(x?)a_(.*)$} $name -> prefix rest]} continue
        if {[regexp {_(refsup|enb|vcs)$} $name]} continue
        set value [at $times $values $t]
        foreach tag $tags {
            lappend lines [format ".ic v(%s%s_%s)=%.6f" $prefix $tag $rest $value]
        }
    }
    return $lines
}

proc extract::injection_deck {name vectors start drop charge period} {
    variable lead_periods
    variable recovery_periods
    variable measure_periods
    set lead [expr {$lead_periods * $period}]
    set stop [expr {$lead + ($recovery_periods + $measure_periods + 0.5) * $period}]
    set body [concat [copy a drop $drop enable high] \
        [copy b drop $drop enable high inject [list $charge $lead]] \
        [state $vectors [expr {$start - $lead}] {a b}]]
    set saves {}
    foreach tag {a b} {
        foreach port {p2 n2} {lappend saves "v([node $tag $port])"}
    }
    set step [expr {$period / $extract::steps}]
    set control [list "save [join $saves]" \
        [format "tran %.4g %.4g 0 %.4g" $step $stop $step] "set filetype=binary" "write $name.raw"]
    return [deck $name "* charge injection" $body $control]
}

proc extract::injection_shift {name period} {
    variable lead_periods
    variable recovery_periods
    set vectors [rawfile [file join $extract::work $name.raw]]
    set times [dict get $vectors time]
    set after [expr {($lead_periods + $recovery_periods) * $period}]
    set reference [difference $vectors a p2 n2]
    set perturbed [difference $vectors b p2 n2]
    set rising [isf::phase_shift [isf::crossings $times $reference 0.0 $after] \
        [isf::crossings $times $perturbed 0.0 $after] $period]
    set falling [isf::phase_shift [isf::crossings $times [negate $reference] 0.0 $after] \
        [isf::crossings $times [negate $perturbed] 0.0 $after] $period]
    return [expr {($rising + $falling) / 2.0}]
}

# Parallel fingers with the same nets and size are simulated once and counted.
# An extracted layout gives each finger its own junction areas, which do not
# change the drain current or its noise, so those are left out of the key.
proc extract::group {devices} {
    set groups [dict create]
    foreach device $devices {
        set size {}
        foreach parameter [dict get $device parameters] {
            if {[regexp {^(l|w|nf)=} $parameter]} {lappend size $parameter}
        }
        set key [list [dict get $device nodes] [dict get $device model] [lsort $size]]
        if {[dict exists $groups $key]} {
            dict set groups $key count [expr {[dict get $groups $key count] + 1}]
        } else {
            dict set groups $key [dict merge $device {count 1}]
        }
    }
    return [dict values $groups]
}

# Drain-current noise and conductances of each device alone at each phase
proc extract::devices {devices voltages frequencies} {
    variable work
    set delta 1e-3
    set body {}
    set index 0
    foreach device $devices {
        set parameters [dict get $device parameters]
        set nodes {}
        foreach terminal {d g s b} {lappend nodes "l${index}_$terminal"}
        lappend body "x${index} [join $nodes] [dict get $device model] [join $parameters]"
        foreach terminal {d g s b} {
            set extra [expr {$terminal eq "g" ? "ac 1" : ""}]
            lappend body "v${index}$terminal l${index}_$terminal 0 dc 0 $extra"
        }
        lappend body "h${index} o${index} 0 v${index}d 1"
        incr index
    }

    set control {}
    set phases [llength [lindex $voltages 0]]
    for {set k 0} {$k < $phases} {incr k} {
        set index 0
        foreach device $devices {
            foreach terminal {d g s b} value [lindex $voltages $index $k] {
                lappend control [format "alter v%d%s dc = %.6f" $index $terminal $value]
            }
            incr index
        }
        set currents [lmap i [lsearch -all $devices *] {format "i(v%dd)" $i}]
        lappend control "op" "echo phase $k nominal" "print [join $currents]"
        foreach terminal {d s} {
            set index 0
            foreach device $devices {
                set value [lindex $voltages $index $k [expr {$terminal eq "d" ? 0 : 2}]]
                lappend control [format "alter v%d%s dc = %.6f" $index $terminal [expr {$value + $delta}]]
                incr index
            }
            lappend control "op" "echo phase $k $terminal" "print [join $currents]"
            set index 0
            foreach device $devices {
                set value [lindex $voltages $index $k [expr {$terminal eq "d" ? 0 : 2}]]
                lappend control [format "alter v%d%s dc = %.6f" $index $terminal $value]
                incr index
            }
        }
        set index 0
        foreach device $devices {
            lappend control "noise v(o$index) v${index}g dec 5 [lindex $frequencies 0] [lindex $frequencies end]" \
                "setplot previous" "wrdata noise_${index}_$k.txt onoise_spectrum" "destroy all"
            incr index
        }
    }
    set path [deck devices "* drain-current noise of each ring device alone" $body $control]
    simulate [list $path]

    set channel [open [file rootname $path].log r]
    set log [read $channel]
    close $channel
    set currents [dict create]
    set label ""
    foreach line [split $log \n] {
        if {[regexp {^phase (\d+) (\S+)$} $line -> k label]} continue
        if {[regexp {^i\(v(\d+)d\)\s*=\s*(\S+)} $line -> index value]} {
            dict set currents $k $label $index $value
        }
    }
    set result {}
    set index 0
    foreach device $devices {
        set row {}
        for {set k 0} {$k < $phases} {incr k} {
            foreach label {nominal d s} {
                if {![dict exists $currents $k $label $index]} {
                    error "no operating point for device $index at phase $k"
                }
            }
            set count [dict get $device count]
            set nominal [dict get $currents $k nominal $index]
            set drain [expr {$count * abs([dict get $currents $k d $index] - $nominal) / $delta}]
            set source [expr {$count * abs([dict get $currents $k s $index] - $nominal) / $delta}]
            set spectrum [lmap {f value} [noise_file [file join $work noise_${index}_$k.txt]] {
                list $f [expr {$count * $value}]
            }]
            set spectrum [concat {*}$spectrum]
            lappend row [dict create drain $drain source $source spectrum $spectrum]
        }
        lappend result $row
        incr index
    }
    return $result
}

# frequency -> A^2/Hz from wrdata's two columns of A/rtHz
proc extract::noise_file {path} {
    if {![file readable $path]} {error "simulation wrote no $path"}
    set channel [open $path r]
    set spectrum {}
    foreach {f value} [read $channel] {
        if {![string is double -strict $value]} {error "$path holds \"$value\""}
        lappend spectrum $f [expr {$value**2}]
    }
    close $channel
    if {[llength $spectrum] == 0} {error "$path is empty"}
    return $spectrum
}

# Noise at VBN and VBP weighted by the ring's gains, as frequency noise
proc extract::control_noise {drop gain_vbn gain_vbp frequencies} {
    set body [copy a drop $drop enable high]
    lappend body [format "efm1 fm1 0 %s 0 %.6e" [node a vbn] $gain_vbn]
    lappend body [format "efm2 fm fm1 %s 0 %.6e" [node a vbp] $gain_vbp]
    set control [list "noise v(fm) va_ctl dec 5 [lindex $frequencies 0] [lindex $frequencies end]" \
        "setplot previous" "wrdata fm.txt onoise_spectrum"]
    simulate [list [deck control "* frequency noise from the bias lines" $body $control]]
    return [noise_file [file join $extract::work fm.txt]]
}

proc extract::value_at {spectrum f} {
    set best ""
    foreach {frequency value} $spectrum {
        if {$best eq "" || abs(log($frequency / $f)) < abs(log($best / $f))} {
            set best $frequency
            set result $value
        }
    }
    if {abs(log($best / $f)) > 0.01} {
        error "spectrum has no point at $f Hz"
    }
    return $result
}

# Each ring node must follow the one before it by one stage delay, an eighth
# of a period, because every node takes its ISF from P0 by that shift
proc extract::check_symmetry {vectors start period order} {
    set times [dict get $vectors time]
    set nodes [llength $order]
    set half [expr {$nodes / 2}]
    set crossing_of {}
    for {set j 0} {$j <= $nodes} {incr j} {
        set port [lindex $order [expr {$j % $nodes}]]
        set complement [lindex $order [expr {($j + $half) % $nodes}]]
        set after [expr {$j == 0 ? $start - 0.01 * $period : [lindex $crossing_of end]}]
        set next [lindex [isf::crossings $times [difference $vectors a $port $complement] 0.0 $after] 0]
        if {$next eq ""} {error "[string toupper $port] stops crossing in the stored orbit"}
        if {$j > 0} {
            set delay [expr {($next - [lindex $crossing_of end]) / $period * $nodes}]
            if {abs($delay - 1.0) > 0.1} {
                error [format "%s follows the node before it by %.3f of a stage delay, so the ring is not symmetric" \
                    [string toupper $port] $delay]
            }
        }
        lappend crossing_of $next
    }
}

# Effective ISF of each device, ISF(source) - ISF(drain). A net with no ISF
# of its own (the tail) passes a current on to the far nets of the devices on
# it in proportion to their conductance from that net.
proc extract::effective {stage noise isf_of count} {
    set effective {}
    foreach device $stage row $noise {
        lassign [dict get $device nodes] d g s b
        set samples {}
        for {set k 0} {$k < $count} {incr k} {
            set weight [dict create]
            foreach net [list $d $s] {
                if {[dict exists $isf_of $net]} {
                    dict set weight $net [lindex [dict get $isf_of $net] $k]
                    continue
                }
                set total 0.0
                set sum 0.0
                foreach other $stage other_row $noise {
                    lassign [dict get $other nodes] od og os ob
                    set point [lindex $other_row $k]
                    foreach {here there conductance} [list $od $os [dict get $point drain] $os $od [dict get $point source]] {
                        if {$here ne $net} continue
                        set far [expr {[dict exists $isf_of $there] ? [lindex [dict get $isf_of $there] $k] : 0.0}]
                        set total [expr {$total + $conductance}]
                        set sum [expr {$sum + $conductance * $far}]
                    }
                }
                dict set weight $net [expr {$total > 0 ? $sum / $total : 0.0}]
            }
            lappend samples [expr {[dict get $weight $s] - [dict get $weight $d]}]
        }
        lappend effective $samples
    }
    return $effective
}

# Main

proc extract::main {argv} {
    variable work
    variable target
    variable charge_fraction
    variable linearity_tolerance
    variable offset
    variable run_count
    options $argv
    variable top
    set work [file normalize $::env(SIGNOFF_DIR)]
    file mkdir $work
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST} {
        set ::env($name) [file normalize $::env($name)]
    }
    set top [file normalize $top]

    # ngspice writes its files where it runs
    cd $work
    set started [clock milliseconds]
    load_design

    # control for 400 MHz
    lassign [search] drop slope frequencies
    for {set attempt 0} {$attempt < 3} {incr attempt} {
        set orbit [orbit $drop]
        set f [dict get $orbit frequency]
        if {abs($f - $target) < 2e-3 * $target} break
        set drop [expr {$drop + ($target - $f) / $slope}]
    }
    if {abs($f - $target) >= 2e-3 * $target} {
        error [format "control search ended at %.2f MHz" [expr {$f / 1e6}]]
    }
    set vectors [dict get $orbit vectors]
    set period [expr {1.0 / $f}]
    set times [dict get $vectors time]

    # reference crossing and swing of P0
    set p0 [dict get $vectors [node a p0]]
    set crossings [isf::crossings $times [difference $vectors a p0 n0] 0.0 0.0]
    set start ""
    foreach t $crossings {
        if {$t < [lindex $times end] - 1.1 * $period && $t > [lindex $times end] - 3 * $period} {
            set start $t
        }
    }
    if {$start eq ""} {error "no P0 crossing in the stored orbit"}
    set high -Inf
    set low Inf
    foreach t $times v $p0 {
        if {$t < $start || $t > $start + $period} continue
        set high [expr {max($high, $v)}]
        set low [expr {min($low, $v)}]
    }
    set swing [expr {$high - $low}]
    set capacitance [dict get $orbit capacitance]
    set qmax [expr {$capacitance * $swing}]
    set charge [expr {$charge_fraction * $qmax}]

    set order {p0 p1 p2 p3 n0 n1 n2 n3}
    set nodes [llength $order]
    check_symmetry $vectors $start $period $order

    # injections at 32 phases
    set count $isf::samples
    set decks {}
    for {set k 0} {$k < $count} {incr k} {
        set t [expr {$start + ($k + 0.5) * $period / $count}]
        lappend decks [injection_deck inject_$k $vectors $t $drop $charge $period]
    }
    simulate $decks
    set gamma {}
    for {set k 0} {$k < $count} {incr k} {
        lappend gamma [expr {[injection_shift inject_$k $period] * $qmax / $charge}]
    }
    isf::check $gamma "ISF of P0"

    # linearity at half the charge, at the four largest samples
    set ranked [lsort -real -decreasing -index 1 [lmap k [lsearch -all $gamma *] {list $k [expr {abs([lindex $gamma $k])}]}]]
    set picked [lmap pair [lrange $ranked 0 3] {lindex $pair 0}]
    set decks {}
    foreach k $picked {
        set t [expr {$start + ($k + 0.5) * $period / $count}]
        lappend decks [injection_deck half_$k $vectors $t $drop [expr {$charge / 2.0}] $period]
    }
    simulate $decks
    set reference {}
    set halved {}
    foreach k $picked {
        lappend reference [lindex $gamma $k]
        lappend halved [expr {[injection_shift half_$k $period] * $qmax / ($charge / 2.0)}]
    }
    set linearity [isf::linearity $reference $halved $linearity_tolerance]

    # every ring node from P0 by symmetry
    set isf_of [dict create]
    set index 0
    foreach port $order {
        dict set isf_of [node a $port] [isf::shift $gamma [expr {$index * $count / $nodes}]]
        incr index
    }
    foreach ground {0 vdd} {dict set isf_of $ground [lrepeat $count 0.0]}
    foreach port {vbn vbp vbd} {dict set isf_of [node a $port] [lrepeat $count 0.0]}

    # devices of the stage that drives P0 and N0, with its inner nets
    set all [ring_devices a]
    set outer [list [node a p0] [node a n0]]
    set inner {}
    foreach device $all {
        lassign [dict get $device nodes] d g s b
        foreach {here there} [list $d $s $s $d] {
            if {$here in $outer && ![dict exists $isf_of $there]} {lappend inner $there}
        }
    }
    set inner [lsort -unique $inner]
    set stage [group [lmap device $all {
        lassign [dict get $device nodes] d g s b
        if {$d in $outer || $s in $outer || $d in $inner || $s in $inner} {set device} else continue
    }]]
    if {[llength $stage] == 0} {error "no device drives P0 or N0"}

    set frequencies {1e4 1e9}
    set voltages {}
    foreach device $stage {
        set row {}
        for {set k 0} {$k < $count} {incr k} {
            set t [expr {$start + ($k + 0.5) * $period / $count}]
            set terminals {}
            foreach net [dict get $device nodes] {
                if {$net eq "0"} {
                    lappend terminals 0.0
                } elseif {$net eq "vdd"} {
                    lappend terminals $::env(SIGNOFF_VDD)
                } elseif {[dict exists $vectors $net]} {
                    lappend terminals [at $times [dict get $vectors $net] $t]
                } else {
                    error "the orbit holds no voltage for net $net of [dict get $device name]"
                }
            }
            lappend row $terminals
        }
        lappend voltages $row
    }
    set noise [devices $stage $voltages $frequencies]

    set effective [effective $stage $noise $isf_of $count]

    # phase noise over the offsets
    set stages [expr {$nodes / 2}]
    set spectrum_fm [control_noise $drop [dict get $orbit gain_vbn] [dict get $orbit gain_vbp] $frequencies]
    set first [lindex [dict get [lindex $noise 0 0] spectrum] 0]
    set table {}
    foreach {frequency unused} [dict get [lindex $noise 0 0] spectrum] {
        if {$frequency > 1.01e7} continue
        set white 0.0
        set flicker 0.0
        foreach samples $effective row $noise {
            set psd_white {}
            set psd_flicker {}
            foreach point $row {
                set spectrum [dict get $point spectrum]
                set floor [value_at $spectrum 1e9]
                lappend psd_white $floor
                lappend psd_flicker [expr {[value_at $spectrum $frequency] - $floor}]
            }
            set white [expr {$white + $stages * [isf::white_term 1.0 [isf::effective_white $samples $psd_white] $qmax $frequency]}]
            set flicker [expr {$flicker + $stages * [isf::flicker_term [isf::effective_c0 $samples $psd_flicker] 1.0 $qmax $frequency]}]
        }
        set fm [isf::fm_term [value_at $spectrum_fm $frequency] $frequency]
        lappend table [list $frequency $white $flicker $fm]
    }

    # 1/f^3 corner of the ring devices, where their flicker term meets the white one
    set corner [isf::crossover [lmap row $table {lindex $row 0}] [lmap row $table {lindex $row 1}] \
        [lmap row $table {lindex $row 2}]]

    # report
    set row ""
    foreach candidate $table {
        if {abs(log([lindex $candidate 0] / $offset)) < 0.01} {set row $candidate}
    }
    if {$row eq ""} {error "no noise point at the 1 MHz offset"}
    lassign $row frequency white flicker fm
    set total [expr {$white + $flicker + $fm}]
    set channel [open [file join $work isf_p0.txt] w]
    puts $channel "# ISF of P0 at 32 phases from its differential rising crossing"
    foreach value $gamma {puts $channel [format %.6f $value]}
    close $channel
    set channel [open [file join $work phase_noise.txt] w]
    puts $channel "# offset_hz ring_white ring_flicker control_fm (dBc/Hz)"
    foreach entry $table {
        lassign $entry point w fl m
        puts $channel [format "%.4e %.2f %.2f %.2f" $point [isf::dbc $w] [expr {$fl > 0 ? [isf::dbc $fl] : -999}] [expr {$m > 0 ? [isf::dbc $m] : -999}]]
    }
    close $channel

    set series [isf::fourier $gamma]
    puts [format "Phase-noise estimate (ISF and .noise, no periodic noise analysis): D %.4f V, %.2f MHz, P0 ISF c0 %.3f and gamma_rms %.3f for q_max %.1f fC (%.1f fF, %.3f V swing), linearity within %.1f%% of the peak" \
        $drop [expr {$f / 1e6}] [dict get $series c0] [isf::rms $gamma] [expr {$qmax * 1e15}] \
        [expr {$capacitance * 1e15}] $swing [expr {100 * $linearity}]]
    puts [format "At 1 MHz: ring white %.1f, ring flicker %.1f, bias lines %.1f dBc/Hz; df/dVBN %.3g GHz/V, df/dVBP %.3g GHz/V; %d stage devices, %d runs in %.0f s" \
        [isf::dbc $white] [expr {$flicker > 0 ? [isf::dbc $flicker] : -999}] [expr {$fm > 0 ? [isf::dbc $fm] : -999}] \
        [expr {[dict get $orbit gain_vbn] / 1e9}] [expr {[dict get $orbit gain_vbp] / 1e9}] \
        [tcl::mathop::+ {*}[lmap device $stage {dict get $device count}]] $run_count [expr {([clock milliseconds] - $started) / 1000.0}]]
    puts [format "pn_1mhz_dbc = %.2f" [isf::dbc $total]]
    if {$corner eq ""} {
        puts "The 1/f^3 corner lies below the lowest offset ($first Hz), which is printed."
        set corner $first
    } elseif {$corner == [lindex $table end 0]} {
        puts "The 1/f^3 corner lies above the highest offset ([lindex $table end 0] Hz), which is printed."
    }
    puts [format "corner_1f3_khz = %.1f" [expr {$corner / 1e3}]]
}

if {[file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch {extract::main $argv} message]} {
        puts stderr "error: $message"
        exit 1
    }
}
