# Phase-noise estimate of the CHRYS ring from its ISF, as a signoff command bench
source [file join [file dirname [file normalize [info script]]] isf.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] benches netlist.tcl]

namespace eval extract {
    variable top spice/chrys.spice
    variable target 400e6
    # V(VCTRL) on VSS. On the drawn circuit 400 MHz lies at 0.28 V at ff_hot, 0.36 V at tt and 0.42 V
    # at ss_cold, and secant steps go on from the two orbits closest to it, within the reach.
    variable grid {0.25 0.35 0.45}
    variable reach {0.05 0.75}
    variable search_steps 5
    # FILT rises 40 to 90 ns after EN, and the orbit needs 25 periods after it
    variable orbit_settle 160e-9
    variable filter_periods 4
    variable charge_fraction 0.01
    variable test_charge 1e-15
    variable bias_step 0.01
    # An offset disturbs the end of the filter chain, and the gain settles within 0.3% only about
    # 18 periods later, so the frequencies come from periods 20 to 30.
    variable gain_periods 30
    variable offset 1e6
    # normalised ISFs of the two charges must agree within this share of the peak
    variable linearity_tolerance 0.1
    variable lead_periods 0.125
    # The shift still drifts a little for several periods after the charge, so the window keeps its
    # middle 5.25 periods after the charge, as the earlier window of 3 to 7.5 periods had it.
    variable recovery_periods 4
    variable measure_periods 2
    # phases whose copies share one transient
    variable group_size 4
    variable jobs 3
    # time steps a period, at least
    variable steps 120
    # terminal step for the devices' conductances
    variable delta 1e-3
    variable run_count 0
}

# Options for trying the bench outside signoff
proc extract::options {argv} {
    variable top
    foreach {name value} $argv {
        switch -- $name {
            --top {set top $value}
            --jobs {
                if {![string is integer -strict $value] || $value < 1} {error "--jobs takes a count, not \"$value\""}
                variable jobs $value
            }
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

proc extract::is_mosfet {model} {
    return [regexp {^sky130_fd_pr__[np]fet} $model]
}

# Bench

# Builds one copy of the chip with its own bench sources. Options: control V(VCTRL),
# enable edge|high, vbn and vbp series offsets at the ring, inject {charge time}, hold 1 for FILT
# high, sequencer 0 to leave the sequencer out with GATE high as well.
proc extract::copy {tag args} {
    variable design
    set options [dict merge {control 0.35 enable edge vbn 0 vbp 0 inject {} hold 0 sequencer 1} $args]
    set alone [expr {[dict get $options hold] && ![dict get $options sequencer]}]
    lassign [dict get $design top] ports body
    set bench [dict create]
    foreach port $ports {dict set bench $port "${tag}_$port"}
    foreach port [dict get $design supply] {dict set bench $port vdd}
    foreach port [dict get $design ground] {dict set bench $port 0}
    set iref [dict get $bench [dict get $design iref]]

    set lines {}
    lappend lines "* copy $tag"
    lappend lines "v${tag}_ref ${tag}_refsup 0 dc {vdd}"
    lappend lines "i${tag}_ref ${tag}_refsup $iref dc 20u"
    lappend lines "r${tag}_ref ${tag}_refsup $iref 10meg"
    lappend lines "c${tag}_ref ${tag}_refsup $iref 0.2p"
    if {[dict get $options enable] eq "edge"} {
        lappend lines "v${tag}_enb ${tag}_enb 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)"
        # a simulated ring can rest at its balance point, so P0 gets 2 fC after EN
        lappend lines "i${tag}_start 0 [node $tag p0] pulse(0 20u 2n 10p 10p 90p 1)"
    } else {
        lappend lines "v${tag}_enb ${tag}_enb 0 dc 0"
    }
    lappend lines "x${tag}_enb ${tag}_enb 0 0 vdd vdd [dict get $bench [dict get $design en]] sky130_fd_sc_hd__inv_1"
    lappend lines [format "v%s_ctl %s_vcs 0 dc %.6f ac 1" $tag $tag [dict get $options control]]
    lappend lines "r${tag}_ctl ${tag}_vcs [dict get $bench [dict get $design vctrl]] 10k"
    lappend lines "c${tag}_load [dict get $bench [dict get $design clk]] 0 100f"

    # An operating point leaves the sequencer's counter in any state, so runs that start from one
    # take FILT from a source at VDD and leave the sequencer's own pin open. Transients from the
    # stored orbit leave the sequencer out and take GATE from VDD as well, because the sequencer
    # holds more than half of the chip's transistors and has no part in the ring.
    if {[dict get $options hold]} {
        foreach net [expr {$alone ? [held] : {filt}}] {
            lappend lines "v${tag}_$net [netlist::map_nodes $net $bench "${tag}_"] 0 dc {vdd}"
        }
    }

    foreach line $body {
        if {[string index $line 0] eq "."} {
            lappend lines $line
            continue
        }
        lassign [netlist::element $line] name nodes rest parameters
        set mapped [netlist::map_nodes $nodes $bench "${tag}_"]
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
        if {$name eq [dict get $design sequencer instance] && [dict get $options hold]} {
            if {$alone} continue
            lset mapped [lsearch -exact [dict get $design sequencer nodes] filt] "${tag}_filt_seq"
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

# Top-level nets that the sequencer drives into the rest of the chip
proc extract::held {} {
    variable design
    return [dict get $design sequencer outputs]
}

# Bench net of a ring port in one copy
proc extract::node {tag port} {
    variable design
    set net [lindex [dict get $design ring nets] [dict get $design ring $port]]
    if {$net in {0 gnd} || $net in [dict get $design ground]} {return 0}
    if {$net in [dict get $design supply]} {return vdd}
    return "${tag}_$net"
}

# Options go after the header, so they override its own. Transients use KLU, which takes a fifth
# off a run of two copies and half off one of nine, and noise runs keep the default solver,
# because KLU breaks .noise.
proc extract::deck {name title body control {options {}}} {
    variable work
    set path [file join $work $name.sp]
    set channel [open $path w]
    puts $channel $title
    puts $channel ".include $::env(SIGNOFF_HEADER)"
    puts $channel ".include $::env(SIGNOFF_NETLIST)"
    puts $channel ".include $extract::top_cells"
    puts $channel ".include [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]"
    if {[llength $options] > 0} {puts $channel ".options [join $options]"}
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

# Runs decks, at most jobs at once, and fails on any simulator error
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

# Frequency from the last rising differential crossings of P2/N2, after a given time. The strict
# form compares the last ten periods with the ten before them.
proc extract::frequency {vectors tag {strict 1} {after 0.0}} {
    set times [dict get $vectors time]
    set crossings [isf::crossings $times [difference $vectors $tag p2 n2] 0.0 $after 0.05]
    if {$after > 0.0 && [llength $crossings] < 21} {
        error [format "copy %s makes %d crossings after %.1f ns, 21 needed" $tag [llength $crossings] [expr {$after * 1e9}]]
    }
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

# Time at which FILT of one copy rises through half the supply
proc extract::filter_rise {vectors tag} {
    set net ${tag}_filt
    if {![dict exists $vectors $net]} {
        error "the run holds no FILT of copy $tag"
    }
    set times [dict get $vectors time]
    set level [expr {$::env(SIGNOFF_VDD) / 2.0}]
    set rises [isf::crossings $times [dict get $vectors $net] $level 0.0 [expr {0.25 * $level}]]
    if {[llength $rises] == 0} {
        error [format "FILT of copy %s never rises in the %.1f ns run, so the filter is never engaged" \
            $tag [expr {[lindex $times end] * 1e9}]]
    }
    return [lindex $rises 0]
}

# Design

proc extract::load_design {} {
    variable design
    variable top
    variable top_cells
    variable work
    set library [netlist::load [list $::env(SIGNOFF_NETLIST)]]
    set toplevel [netlist::load [list $top]]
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
    foreach port {vdd vss en iref vctrl clk ready} {
        if {$port ni $ports} {
            error "chrys has ports $ports, expected VDD VSS EN IREF VCTRL CLK READY"
        }
    }
    set design [dict create top [dict get $toplevel chrys] library $library \
        supply vdd ground vss en en iref iref vctrl vctrl clk clk]

    set rings {}
    set sequencers {}
    foreach line $body {
        if {[string index $line 0] eq "."} continue
        lassign [netlist::element $line] name nodes rest parameters
        switch -- [lindex $rest 0] {
            chrys_ring {lappend rings [dict create instance $name nets $nodes]}
            chrys_seq {lappend sequencers [dict create instance $name nodes $nodes]}
        }
    }
    if {[llength $rings] != 1} {
        error "chrys instantiates chrys_ring [llength $rings] times, expected once"
    }
    if {[llength $sequencers] != 1 || "filt" ni [dict get [lindex $sequencers 0] nodes]} {
        error "chrys needs exactly one chrys_seq that drives FILT"
    }
    set sequencer [lindex $sequencers 0]
    set used {}
    foreach line $body {
        if {[string index $line 0] eq "."} continue
        lassign [netlist::element $line] name nodes
        if {$name ne [dict get $sequencer instance]} {lappend used {*}$nodes}
    }
    dict set sequencer outputs [lmap net {gate filt} {
        if {$net in [dict get $sequencer nodes] && $net in $used} {set net} else continue
    }]
    dict set sequencer alone [lmap net [dict get $sequencer nodes] {
        if {$net ni $used || $net in [dict get $sequencer outputs]} {set net} else continue
    }]
    if {"filt" ni [dict get $sequencer outputs]} {
        error "FILT of chrys_seq reaches no other block"
    }
    dict set design sequencer $sequencer
    set ring [lindex $rings 0]
    set ringports [lindex [dict get $library chrys_ring] 0]
    # ring nodes in the order P0 to Pn, then N0 to Nn, so a ring of any length reads the same way
    set order {}
    foreach side {p n} {
        for {set stage 0} {"$side$stage" in $ringports} {incr stage} {lappend order $side$stage}
    }
    if {[llength $order] < 6 || [llength $order] % 2} {
        error "chrys_ring has ring ports [join $order], expected P0 to Pn and N0 to Nn of three stages or more"
    }
    dict set design order $order
    foreach port [concat $order {vbn vbp vbd vdd vss}] {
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

# Bench nets of the top level's ports in one copy
proc extract::bench_map {tag} {
    variable design
    set map [dict create]
    foreach port [lindex [dict get $design top] 0] {dict set map $port "${tag}_$port"}
    foreach port [dict get $design supply] {dict set map $port vdd}
    foreach port [dict get $design ground] {dict set map $port 0}
    return $map
}

# Ring devices of one copy, with ngspice's names
proc extract::ring_devices {tag} {
    variable design
    set ring [dict get $design ring]
    set nets [netlist::map_nodes [dict get $ring nets] [bench_map $tag] "${tag}_"]
    set instance [dict get $ring instance]
    set path "[string index $instance 0]${tag}_[string range $instance 1 end]"
    set devices [netlist::flatten [dict get $design library] chrys_ring $nets $path]
    return [lmap device $devices {
        if {[is_mosfet [dict get $device model]]} {set device} else continue
    }]
}

proc extract::copy_nets {tag} {
    variable design
    set library [dict get $design library]
    set map [bench_map $tag]
    set result {}
    foreach line [lindex [dict get $design top] 1] {
        if {[string index $line 0] eq "."} continue
        lassign [netlist::element $line] name nodes rest parameters
        set mapped [netlist::map_nodes $nodes $map "${tag}_"]
        foreach node $mapped {
            if {[string match ${tag}_* $node]} {lappend result $node}
        }
        set model [lindex $rest 0]
        if {[string index $name 0] eq "x" && [dict exists $library $model]} {
            lappend result {*}[netlist::nets $library $model $mapped "x${tag}_[string range $name 1 end]"]
        }
    }
    return [lsort -unique $result]
}

# Steps

# Copy a alone from EN, with every net saved, at one control
proc extract::orbit_deck {name control} {
    variable orbit_settle
    variable target
    set step [expr {1.0 / $target / $extract::steps}]
    set saves [lmap net [copy_nets a] {format "v(%s)" $net}]
    set commands [list "save [join $saves]" [format "tran %.4g %.4g 0 %.4g" $step $orbit_settle $step] \
        "set filetype=binary" "write $name.raw"]
    return [deck $name [format "* orbit with the filter engaged, V(VCTRL) = %.6f V" $control] \
        [copy a control $control] $commands klu]
}

# Frequency of a stored orbit from the periods after its own FILT has risen. A slow orbit can
# end too soon after FILT for the strict form (at ss_cold, 0.25 V gives 271 MHz and FILT at
# 81 ns), so its mean period after FILT steers the search, and it is never the stored one.
proc extract::orbit_frequency {name control} {
    variable filter_periods
    variable target
    set vectors [rawfile [file join $extract::work $name.raw]]
    set filter [filter_rise $vectors a]
    set after [expr {$filter + $filter_periods / $target}]
    set settled [expr {![catch {frequency $vectors a 1 $after} f]}]
    if {!$settled} {
        set crossings [isf::crossings [dict get $vectors time] [difference $vectors a p2 n2] 0.0 $after 0.05]
        if {[llength $crossings] < 6} {
            error [format "copy a makes %d crossings after %.1f ns at V(VCTRL) = %.4f V, 6 needed" \
                [llength $crossings] [expr {$after * 1e9}] $control]
        }
        set f [expr {([llength $crossings] - 1) / ([lindex $crossings end] - [lindex $crossings 0])}]
    }
    return [dict create name $name control $control frequency $f filter $filter settled $settled]
}

# Orbits at the grid's controls, then secant steps through the two orbits closest to 400 MHz,
# until one lies within 0.5%. That offset from 400 MHz alone moves the estimate by 0.04 dB.
proc extract::search {} {
    variable grid
    variable reach
    variable search_steps
    variable target
    set decks {}
    foreach control $grid {
        lappend decks [orbit_deck orbit_[llength $decks] $control]
    }
    simulate $decks
    set orbits {}
    foreach control $grid {
        lappend orbits [orbit_frequency orbit_[llength $orbits] $control]
    }

    for {set step 0} {$step <= $search_steps} {incr step} {
        set ranked [lsort -real -index 0 [lmap orbit $orbits {
            list [expr {abs([dict get $orbit frequency] - $target)}] $orbit
        }]]
        lassign [lindex $ranked 0] miss best
        if {$miss < 5e-3 * $target} {
            if {[dict get $best settled]} {return $best}
            error [format "the orbit at V(VCTRL) = %.4f V runs at %.2f MHz but has not settled within %.0f ns" \
                [dict get $best control] [expr {[dict get $best frequency] / 1e6}] [expr {$extract::orbit_settle * 1e9}]]
        }
        if {$step == $search_steps} break
        set second [lindex $ranked 1 1]
        set f0 [dict get $best frequency]
        set f1 [dict get $second frequency]
        if {$f0 == $f1} {
            error [format "the orbits at V(VCTRL) = %s and %s V run at the same frequency" \
                [dict get $best control] [dict get $second control]]
        }
        set v0 [dict get $best control]
        set v1 [dict get $second control]
        set control [expr {$v0 + ($target - $f0) * ($v1 - $v0) / ($f1 - $f0)}]
        set closest [lmap pair [lrange $ranked 0 2] {lindex $pair 1}]
        if {[llength $closest] == 3} {
            set control [interpolate $closest $control]
        }
        lassign $reach low high
        set control [expr {min(max($control, $low), $high)}]
        if {[lsearch -real -exact [lmap orbit $orbits {dict get $orbit control}] $control] >= 0} {
            error [format "400 MHz lies outside V(VCTRL) = %s V" [join $reach " to "]]
        }
        set name orbit_[llength $orbits]
        simulate [list [orbit_deck $name $control]]
        lappend orbits [orbit_frequency $name $control]
    }
    error [format "control search ended at %.2f MHz after %d orbits (%s)" \
        [expr {[dict get $best frequency] / 1e6}] [llength $orbits] \
        [join [lmap orbit $orbits {format "%.4f V %.1f MHz" [dict get $orbit control] [expr {[dict get $orbit frequency] / 1e6}]}] ", "]]
}

# Control for 400 MHz from three orbits by inverse quadratic interpolation, when their
# frequencies rise with the control and bracket 400 MHz, else the fallback. The grid orbits at
# ff_hot give 0.2839 V, and 400 MHz lies at 0.2840 V, where a secant step gave 401 MHz.
proc extract::interpolate {orbits fallback} {
    variable target
    set points [lsort -real -index 0 [lmap orbit $orbits {
        list [dict get $orbit control] [dict get $orbit frequency]
    }]]
    lassign $points first middle last
    lassign $first v0 f0
    lassign $middle v1 f1
    lassign $last v2 f2
    if {!($f0 < $f1 && $f1 < $f2 && $f0 < $target && $target < $f2)} {return $fallback}
    set t $target
    return [expr {$v0 * ($t - $f1) * ($t - $f2) / (($f0 - $f1) * ($f0 - $f2))
                  + $v1 * ($t - $f0) * ($t - $f2) / (($f1 - $f0) * ($f1 - $f2))
                  + $v2 * ($t - $f0) * ($t - $f1) / (($f2 - $f0) * ($f2 - $f1))}]
}

# Node voltages of copy a at time t, as .ic lines for the given held copies, which have no
# sequencer and take FILT and GATE from sources
proc extract::state {vectors t tags} {
    variable design
    set instance [dict get $design sequencer instance]
    set inside "x?a_[string range $instance 1 end]\\."
    set skipped [lmap net [dict get $design sequencer alone] {format a_%s $net}]
    set times [dict get $vectors time]
    set lines {}
    dict for {name values} $vectors {
        if {$name eq "time" || $name in $skipped || ![regexp {^(x?)a_(.*)$} $name -> prefix rest]} continue
        if {[regexp {_(refsup|enb|vcs)$} $name] || [regexp "^$inside" $name]} continue
        set value [at $times $values $t]
        foreach tag $tags {
            lappend lines [format ".ic v(%s%s_%s)=%.6f" $prefix $tag $rest $value]
        }
    }
    return $lines
}

# Copy d takes the test charge a lead after the orbit's state and copy a does not, so the step
# on P0 between them gives the node capacitance.
proc extract::kick_deck {vectors time control period} {
    variable lead_periods
    variable test_charge
    set lead [expr {$lead_periods * $period}]
    set step [expr {$period / $extract::steps}]
    set body [concat [copy a control $control enable high hold 1 sequencer 0] \
        [copy d control $control enable high hold 1 sequencer 0 inject [list $test_charge $lead]] \
        [state $vectors [expr {$time - $lead}] {a d}]]
    set saves [lmap tag {a d} {format "v(%s)" [node $tag p0]}]
    set commands [list "save [join $saves]" [format "tran %.4g %.4g 0 %.4g" $step [expr {$lead + 0.25 * $period}] $step] \
        "set filetype=binary" "write kick.raw"]
    return [deck kick "* node capacitance from a test charge" $body $commands klu]
}

proc extract::kick_capacitance {period} {
    variable lead_periods
    variable test_charge
    set vectors [rawfile [file join $extract::work kick.raw]]
    set times [dict get $vectors time]
    set end [expr {$lead_periods * $period + 6e-12}]
    set jump [expr {[at $times [dict get $vectors [node d p0]] $end] - [at $times [dict get $vectors [node a p0]] $end]}]
    isf::positive "voltage step from the test charge" $jump
    return [expr {$test_charge / $jump}]
}

# Copies b and c take the VBNR and VBPR offsets beside reference copy a, all from the orbit's state
proc extract::gain_deck {vectors time control period} {
    variable bias_step
    variable gain_periods
    set body [concat [copy a control $control enable high hold 1 sequencer 0] \
        [copy b control $control enable high hold 1 sequencer 0 vbn $bias_step] \
        [copy c control $control enable high hold 1 sequencer 0 vbp $bias_step] \
        [state $vectors $time {a b c}]]
    set saves {}
    foreach tag {a b c} {
        foreach port {p2 n2} {lappend saves "v([node $tag $port])"}
    }
    set step [expr {$period / $extract::steps}]
    return [deck gains "* bias sensitivity, VBNR and VBPR offsets" $body \
        [list "save [join $saves]" [format "tran %.4g %.4g 0 %.4g" $step [expr {$gain_periods * $period}] $step] \
            "set filetype=binary" "write gains.raw"] klu]
}

# df/dVBNR and df/dVBPR in Hz/V, each copy's last ten periods against the reference's
proc extract::gains {} {
    variable bias_step
    set vectors [rawfile [file join $extract::work gains.raw]]
    set f [frequency $vectors a 0]
    return [lmap tag {b c} {expr {([frequency $vectors $tag 0] - $f) / $bias_step}}]
}

# One transient for several phases. A reference copy and one copy a phase start from the orbit's
# state a lead before the first phase, and each phase's copy takes its charge at its own time. The
# copies share every time step, so the reference is exact for each of them.
proc extract::injection_deck {name vectors start phases control charge period} {
    variable lead_periods
    variable recovery_periods
    variable measure_periods
    set count $isf::samples
    set lead [expr {$lead_periods * $period}]
    set first [lindex $phases 0]
    set body [copy a control $control enable high hold 1 sequencer 0]
    set tags {}
    foreach k $phases {
        set charged [expr {$lead + ($k - $first) * $period / $count}]
        lappend body {*}[copy k$k control $control enable high hold 1 sequencer 0 inject [list $charge $charged]]
        lappend tags k$k
    }
    lappend body {*}[state $vectors [expr {$start + ($first + 0.5) * $period / $count - $lead}] [concat a $tags]]
    set saves {}
    foreach tag [concat a $tags] {
        foreach port {p2 n2} {lappend saves "v([node $tag $port])"}
    }
    set step [expr {$period / $extract::steps}]
    set stop [expr {$charged + ($recovery_periods + $measure_periods + 0.5) * $period}]
    set commands [list "save [join $saves]" [format "tran %.4g %.4g 0 %.4g" $step $stop $step] \
        "set filetype=binary" "write $name.raw"]
    return [deck $name "* charge injection at phases [join $phases {, }]" $body $commands klu]
}

# Phase shift of each phase's copy against the reference, in radians, from the crossings between
# the recovery and the end of its own window
proc extract::injection_shifts {name phases period} {
    variable lead_periods
    variable recovery_periods
    variable measure_periods
    set count $isf::samples
    set vectors [rawfile [file join $extract::work $name.raw]]
    set times [dict get $vectors time]
    set reference [difference $vectors a p2 n2]
    set shifts {}
    foreach k $phases {
        set charged [expr {($lead_periods + ($k - [lindex $phases 0]) / double($count)) * $period}]
        set after [expr {$charged + $recovery_periods * $period}]
        set before [expr {$charged + ($recovery_periods + $measure_periods + 0.5) * $period}]
        set perturbed [difference $vectors k$k p2 n2]
        set sum 0.0
        foreach sign {1 -1} {
            set values [expr {$sign > 0 ? $reference : [negate $reference]}]
            set edges [lmap t [isf::crossings $times $values 0.0 $after] {
                if {$t <= $before} {set t} else continue
            }]
            set values [expr {$sign > 0 ? $perturbed : [negate $perturbed]}]
            set others [isf::crossings $times $values 0.0 [expr {$after - 0.5 * $period}]]
            set sum [expr {$sum + [isf::phase_shift $edges $others $period]}]
        }
        lappend shifts [expr {$sum / 2.0}]
    }
    return $shifts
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
proc extract::device_deck {devices voltages frequencies} {
    variable work
    variable delta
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
    return [deck devices "* drain-current noise of each ring device alone" $body $control]
}

# Conductances and noise spectra of each device at each phase, from the devices deck
proc extract::device_noise {devices phases} {
    variable work
    variable delta
    set channel [open [file join $work devices.log] r]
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

# Frequency noise from one .noise of df/dVBNR V(VBNR) + df/dVBPR V(VBPR), so that the two lines'
# correlation counts. Its output fm.txt is split by generators.
proc extract::control_deck {control gain_vbn gain_vbp frequencies} {
    set body [copy a control $control enable high hold 1]
    lappend body [format "efm1 fm1 0 %s 0 %.6e" [node a vbn] $gain_vbn]
    lappend body [format "efm2 fm fm1 %s 0 %.6e" [node a vbp] $gain_vbp]
    set commands [list "noise v(fm) va_ctl dec 5 [lindex $frequencies 0] [lindex $frequencies end] 1" \
        "setplot previous" "set wr_vecnames" "set wr_singlescale" "wrdata fm.txt all"]
    # At reltol=1e-3 this run gave the FM term's white part at tt as -98.40 dBc/Hz against -95.25,
    # near the -98.23 of a copy without the sequencer, so it keeps 1e-4 whatever the header says.
    return [deck control "* frequency noise from the bias lines" $body $commands reltol=1e-4]
}

# Splits a .noise output written with every generator (wrdata with names, one scale) into
# {white spectrum flicker spectrum}, each frequency -> V^2/Hz. The flicker part sums the 1overf
# generators, and the white part is the rest of onoise_spectrum. Filters in the path shape
# both parts alike, so no fitted law stands in for them.
proc extract::generators {path} {
    if {![file readable $path]} {error "simulation wrote no $path"}
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    set scale [lsearch -exact $names frequency]
    set total [lsearch -exact $names onoise_spectrum]
    if {$scale < 0 || $total < 0} {
        error "$path has no frequency and onoise_spectrum columns"
    }
    set flicker_columns [lsearch -all -regexp $names {^onoise.*1overf$}]
    if {[llength $flicker_columns] == 0} {
        error "$path holds no flicker generator"
    }
    set white {}
    set flicker {}
    foreach line [lrange $lines 1 end] {
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != [llength $names]} {
            error "$path has a row of [llength $values] values under [llength $names] names"
        }
        foreach value $values {
            if {![string is double -strict $value]} {error "$path holds \"$value\""}
        }
        set sum 0.0
        foreach column $flicker_columns {
            set sum [expr {$sum + [lindex $values $column]**2}]
        }
        set f [lindex $values $scale]
        lappend white $f [expr {max([lindex $values $total]**2 - $sum, 0.0)}]
        lappend flicker $f $sum
    }
    if {[llength $white] == 0} {error "$path holds no spectrum"}
    return [list $white $flicker]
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

# Rows of {offset ring_white ring_flicker bias_white bias_flicker}, each term as a fraction of the
# carrier power per hertz, from the ring's rows {offset white flicker} and the two parts of the
# frequency noise in Hz^2/Hz
proc extract::table {ring fm_white fm_flicker} {
    set table {}
    foreach row $ring {
        lassign $row frequency white flicker
        lappend table [list $frequency $white $flicker \
            [isf::fm_term [value_at $fm_white $frequency] $frequency] \
            [isf::fm_term [value_at $fm_flicker $frequency] $frequency]]
    }
    return $table
}

# 1/f^3 corner of the whole estimate: ring flicker through c0 and the flicker of the bias lines
# against ring white and the white noise of the bias lines
proc extract::corner {table} {
    isf::crossover [lmap row $table {lindex $row 0}] \
        [lmap row $table {expr {[lindex $row 1] + [lindex $row 3]}}] \
        [lmap row $table {expr {[lindex $row 2] + [lindex $row 4]}}]
}

# A corner outside the table is printed at the table's end that bounds it, so a corner above
# the highest offset still reads as missed.
proc extract::corner_lines {table} {
    set corner [corner $table]
    set lines {}
    set lowest [lindex [lsort -real [lmap row $table {lindex $row 0}]] 0]
    set highest [lindex [lsort -real [lmap row $table {lindex $row 0}]] end]
    if {$corner eq ""} {
        lappend lines [format "The 1/f^3 corner lies below the lowest offset (%.3g Hz), which is printed." $lowest]
        set corner $lowest
    } elseif {$corner == $highest} {
        lappend lines [format "The 1/f^3 corner lies above the highest offset (%.3g Hz), which is printed." $highest]
    }
    foreach row $table {
        lassign $row frequency - ring_flicker - bias_flicker
        if {abs(log($frequency / $extract::offset)) < 0.01 && $ring_flicker + $bias_flicker > 0} {
            lappend lines [format "The 1/f^3 part at %.3g MHz is %.0f%% ring flicker and %.0f%% bias-line flicker." \
                [expr {$frequency / 1e6}] [expr {100 * $ring_flicker / ($ring_flicker + $bias_flicker)}] \
                [expr {100 * $bias_flicker / ($ring_flicker + $bias_flicker)}]]
        }
    }
    lappend lines [format "corner_1f3_khz = %.1f" [expr {$corner / 1e3}]]
    return $lines
}

# dBc/Hz of a term, or -999 for none
proc extract::level {term} {
    expr {$term > 0 ? [format %.2f [isf::dbc $term]] : -999}
}

proc extract::main {argv} {
    variable work
    variable target
    variable charge_fraction
    variable linearity_tolerance
    variable offset
    variable group_size
    variable run_count
    variable design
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
    set orbit [search]
    set control [dict get $orbit control]
    set f [dict get $orbit frequency]
    set period [expr {1.0 / $f}]
    set vectors [rawfile [file join $work [dict get $orbit name].raw]]
    set times [dict get $vectors time]
    set end [lindex $times end]

    # node capacitance from a test charge 2.5 periods before the orbit's end
    simulate [list [kick_deck $vectors [expr {$end - 2.5 * $period}] $control $period]]
    set capacitance [kick_capacitance $period]

    # reference crossing and swing of P0
    set p0 [dict get $vectors [node a p0]]
    set crossings [isf::crossings $times [difference $vectors a p0 n0] 0.0 0.0]
    set start ""
    foreach t $crossings {
        if {$t < $end - 1.1 * $period && $t > $end - 3 * $period} {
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
    set qmax [expr {$capacitance * $swing}]
    set charge [expr {$charge_fraction * $qmax}]

    set order [dict get $design order]
    set nodes [llength $order]
    check_symmetry $vectors $start $period $order

    # nets with an ISF of their own: the ring nodes, the rails and the bias lines
    set count $isf::samples
    set known [list 0 vdd]
    foreach port [concat $order {vbn vbp vbd}] {lappend known [node a $port]}

    # devices of the stage that drives P0 and N0, with its inner nets
    set all [ring_devices a]
    set outer [list [node a p0] [node a n0]]
    set inner {}
    foreach device $all {
        lassign [dict get $device nodes] d g s b
        foreach {here there} [list $d $s $s $d] {
            if {$here in $outer && $there ni $known} {lappend inner $there}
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

    # injections at 32 phases, beside the bias gains and the device noise
    set groups {}
    for {set k 0} {$k < $count} {incr k $group_size} {
        set phases {}
        for {set j $k} {$j < min($k + $group_size, $count)} {incr j} {lappend phases $j}
        lappend groups $phases
    }
    set decks [list [gain_deck $vectors [expr {$end - $period}] $control $period]]
    foreach phases $groups {
        lappend decks [injection_deck inject_[lindex $phases 0] $vectors $start $phases $control $charge $period]
    }
    lappend decks [device_deck $stage $voltages $frequencies]
    simulate $decks
    set gamma {}
    foreach phases $groups {
        foreach shift [injection_shifts inject_[lindex $phases 0] $phases $period] {
            lappend gamma [expr {$shift * $qmax / $charge}]
        }
    }
    isf::check $gamma "ISF of P0"
    lassign [gains] gain_vbn gain_vbp
    set noise [device_noise $stage $count]

    # linearity at half the charge, at the four largest samples, beside the bias-line noise
    set ranked [lsort -real -decreasing -index 1 [lmap k [lsearch -all $gamma *] {list $k [expr {abs([lindex $gamma $k])}]}]]
    set picked [lsort -integer [lmap pair [lrange $ranked 0 3] {lindex $pair 0}]]
    set pairs [list [lrange $picked 0 1] [lrange $picked 2 3]]
    set decks [list [control_deck $control $gain_vbn $gain_vbp $frequencies]]
    foreach phases $pairs {
        lappend decks [injection_deck half_[lindex $phases 0] $vectors $start $phases $control [expr {$charge / 2.0}] $period]
    }
    simulate $decks
    set reference [lmap k $picked {lindex $gamma $k}]
    set halved {}
    foreach phases $pairs {
        foreach shift [injection_shifts half_[lindex $phases 0] $phases $period] {
            lappend halved [expr {$shift * $qmax / ($charge / 2.0)}]
        }
    }
    set linearity [isf::linearity $reference $halved $linearity_tolerance]
    lassign [generators [file join $work fm.txt]] fm_white fm_flicker

    # every ring node from P0 by symmetry
    set isf_of [dict create]
    set index 0
    foreach port $order {
        dict set isf_of [node a $port] [isf::shift $gamma [expr {$index * $count / $nodes}]]
        incr index
    }
    foreach ground {0 vdd} {dict set isf_of $ground [lrepeat $count 0.0]}
    foreach port {vbn vbp vbd} {dict set isf_of [node a $port] [lrepeat $count 0.0]}
    set effective [effective $stage $noise $isf_of $count]

    # phase noise over the offsets
    set stages [expr {$nodes / 2}]
    set ring {}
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
        lappend ring [list $frequency $white $flicker]
    }
    set table [table $ring $fm_white $fm_flicker]

    # report
    set row ""
    foreach candidate $table {
        if {abs(log([lindex $candidate 0] / $offset)) < 0.01} {set row $candidate}
    }
    if {$row eq ""} {error "no noise point at the 1 MHz offset"}
    lassign $row frequency white flicker bias_white bias_flicker
    set total [expr {$white + $flicker + $bias_white + $bias_flicker}]
    set channel [open [file join $work isf_p0.txt] w]
    puts $channel "# ISF of P0 at 32 phases from its differential rising crossing"
    foreach value $gamma {puts $channel [format %.6f $value]}
    close $channel
    set channel [open [file join $work phase_noise.txt] w]
    puts $channel "# offset_hz ring_white ring_flicker bias_white bias_flicker (dBc/Hz)"
    foreach entry $table {
        puts $channel [join [concat [format %.4e [lindex $entry 0]] [lmap term [lrange $entry 1 end] {level $term}]]]
    }
    close $channel

    set series [isf::fourier $gamma]
    puts [format "Phase-noise estimate (ISF and .noise, no periodic noise analysis): V(VCTRL) %.4f V, %.2f MHz, FILT up at %.1f ns, P0 ISF c0 %.3f and gamma_rms %.3f for q_max %.1f fC (%.1f fF, %.3f V swing), linearity within %.1f%% of the peak" \
        $control [expr {$f / 1e6}] [expr {[dict get $orbit filter] * 1e9}] [dict get $series c0] [isf::rms $gamma] \
        [expr {$qmax * 1e15}] [expr {$capacitance * 1e15}] $swing [expr {100 * $linearity}]]
    puts [format "At 1 MHz: ring white %s, ring flicker %s, bias lines white %s and flicker %s dBc/Hz; df/dVBNR %.3g GHz/V, df/dVBPR %.3g GHz/V; %d stage devices, %d runs in %.0f s" \
        [level $white] [level $flicker] [level $bias_white] [level $bias_flicker] \
        [expr {$gain_vbn / 1e9}] [expr {$gain_vbp / 1e9}] \
        [tcl::mathop::+ {*}[lmap device $stage {dict get $device count}]] $run_count [expr {([clock milliseconds] - $started) / 1000.0}]]
    puts [format "pn_1mhz_dbc = %.2f" [isf::dbc $total]]
    puts [join [corner_lines $table] \n]
}

if {[file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch {extract::main $argv} message]} {
        puts stderr "error: $message"
        exit 1
    }
}
