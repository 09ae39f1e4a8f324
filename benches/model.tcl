# CHRYS Verilog-A model: fit to the transistors at five controls, compare at four others

source [file join [file dirname [file normalize [info script]]] netlist.tcl]

namespace eval model {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    # controls over the span, every other one for the fit
    variable count 9
    variable fit_indices {0 2 4 6 8}
    variable compare_indices {1 3 5 7}
    variable wake_index 4
    # transistor decks that run at once
    variable decks_at_once 3
    variable i_ref 20e-6
    # waveforms written for each run, in this order after time
    variable columns {clk en iclk filt vctrl vr idd isense}
}

# Whole text of a file, or an error that names what was missing
proc model::read_text {path missing} {
    if {![file exists $path]} {
        error "$missing $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Span ends from the .param line of the span bench, the one place they are set
proc model::span_ends {path} {
    set text [read_text $path "no span bench at"]
    if {![regexp -line -nocase {^\.param\s+vslow\s*=\s*([0-9.eE+-]+)\s+vfast\s*=\s*([0-9.eE+-]+)\s*$} $text -> slow fast]} {
        error "no \".param vslow=... vfast=...\" line in $path"
    }
    if {![string is double -strict $slow] || ![string is double -strict $fast] || $fast <= $slow || $slow <= 0} {
        error "span ends $slow and $fast in $path make no span"
    }
    return [list $slow $fast]
}

proc model::controls {slow fast} {
    variable count
    set result {}
    for {set index 0} {$index < $count} {incr index} {
        lappend result [format %.6g [expr {$slow + ($fast - $slow) * $index / ($count - 1)}]]
    }
    return $result
}

# Measuring window after EN for one control, as the span bench reads its ends: the slow end
# settles in up to 150 ns at ss_cold and needs the longer window for its slower periods.
proc model::window {control slow fast} {
    set position [expr {($control - $slow) / ($fast - $slow)}]
    set from [expr {round(200 - 80 * $position) * 1e-9}]
    set length [expr {round(60 - 40 * $position) * 1e-9}]
    return [list $from [expr {$from + $length}]]
}

# R_C as the chain of kit poly resistors from VR to VSS, as {model parameters} per segment
proc model::rc_chain {library} {
    set devices [netlist::flatten $library chrys {vdd 0 en iref vctrl clk ready} xchip]
    set resistors {}
    foreach device $devices {
        if {[string match sky130_fd_pr__res_* [dict get $device model]]} {
            lappend resistors $device
        }
    }
    set node xchip.vr
    set chain {}
    set used {}
    for {set step 0} {$step <= [llength $resistors] && $node ne "0"} {incr step} {
        set next {}
        foreach device $resistors {
            set name [dict get $device name]
            if {$name in $used} continue
            lassign [dict get $device nodes] a b
            if {$a eq $node} {
                set next $b
            } elseif {$b eq $node} {
                set next $a
            } else {
                continue
            }
            lappend used $name
            lappend chain [list [dict get $device model] [dict get $device parameters]]
            break
        }
        if {$next eq ""} {
            error "the resistor chain from VR stops at $node before it reaches VSS"
        }
        set node $next
    }
    if {$node ne "0"} {
        error "no resistor chain from VR to VSS"
    }
    return $chain
}

proc model::bench_lines {header} {
    set lines [list ".include $header"]
    lappend lines ".include [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]"
    lappend lines {
vsupply vdd 0 {vdd}
vrefsupply vref 0 {vdd}
iref vref iref 20u
rref vref iref 10meg
cref iref 0 0.2p

venable enb 0 pulse({vdd} 0 2n 100p 100p 1 2)
xinv enb 0 0 vdd vdd en sky130_fd_sc_hd__inv_1

vcontrol vsource 0 0.1
rcontrol vsource vctrl 10k
cload clk 0 100f
cready ready 0 5f
}
    return $lines
}

# One run a control, each written out as a waveform file
proc model::run_lines {controls indices slow fast directory prefix saves} {
    set lines {}
    foreach index $indices {
        set control [lindex $controls $index]
        lassign [window $control $slow $fast] from to
        lappend lines "alter @vcontrol\[dc\] = $control"
        lappend lines "tran 20p [format %.0fn [expr {$to * 1e9}]]"
        lappend lines "wrdata [file join $directory $prefix$index.txt] $saves"
    }
    return $lines
}

# Indices of the controls in each of the parallel transistor decks, dealt in turn so that the long runs at the
# slow end spread over all of them
proc model::deal {count decks} {
    set groups [lrepeat $decks {}]
    for {set index 0} {$index < $count} {incr index} {
        lset groups [expr {$index % $decks}] [concat [lindex $groups [expr {$index % $decks}]] $index]
    }
    return $groups
}

proc model::write_transistor_deck {path header netlist top chain controls indices slow fast directory} {
    set lines [list "CHRYS transistor runs for the model fit"]
    lappend lines ".include $netlist" ".include $top"
    lappend lines {*}[bench_lines $header]
    lappend lines "xchip vdd 0 en iref vctrl clk ready chrys"
    lappend lines "* The clock-gating latch can rest either way with EN low, so every run starts cold."
    lappend lines ".ic v(xchip.enl)=0"
    lappend lines "" "* a copy of R_C held at V(VR), for I_C at this corner"
    lappend lines "esense sense_top 0 xchip.vr 0 1" "vsense sense_top sense0 0"
    set index 0
    foreach segment $chain {
        lassign $segment device parameters
        set next [expr {$index == [llength $chain] - 1 ? "0" : "sense[expr {$index + 1}]"}]
        lappend lines "xsense$index sense$index $next 0 $device [join $parameters]"
        incr index
    }
    set saves "v(clk) v(en) v(xchip.iclk) v(xchip.filt) v(vctrl) v(xchip.vr) i(vsupply) i(vsense)"
    lappend lines ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames" "save $saves"
    lappend lines {*}[run_lines $controls $indices $slow $fast $directory run $saves]
    lappend lines ".endc" ".end"
    write_file $path [join $lines \n]
}

proc model::write_model_deck {path header osdi parameters controls slow fast directory} {
    set lines [list "CHRYS model runs against the transistors"]
    lappend lines {*}[bench_lines $header]
    lappend lines "nchip vdd 0 en iref vctrl clk ready chrys_fit"
    set card ".model chrys_fit chrys"
    dict for {name value} $parameters {
        append card " $name=$value"
    }
    lappend lines $card
    set saves "v(clk) v(en) v(vctrl) i(vsupply)"
    lappend lines ".control" "pre_osdi $osdi" "set num_threads=1" "set wr_singlescale" "set wr_vecnames" "save $saves"
    set indices {}
    for {set index 0} {$index < [llength $controls]} {incr index} {lappend indices $index}
    lappend lines {*}[run_lines $controls $indices $slow $fast $directory model $saves]
    lappend lines ".endc" ".end"
    write_file $path [join $lines \n]
}

proc model::write_file {path text} {
    set handle [open $path w]
    puts $handle $text
    close $handle
}

# An ngspice log that reports an error voids the runs, whatever the exit code says.
proc model::check_log {path} {
    set text [read_text $path "no ngspice log at"]
    if {[regexp -line -nocase {^\s*(error\M.*)$} $text -> line]} {
        error "ngspice reports \"$line\" in $path"
    }
    if {![regexp {Simulation executed from \.control section} $text]} {
        error "the runs in $path did not finish"
    }
}

# wrdata file as a dict of columns: time and then the names given, in order
proc model::read_waveform {path names} {
    set lines [split [string trim [read_text $path "no waveform file"]] \n]
    set width [expr {[llength $names] + 1}]
    set header [lindex $lines 0]
    if {[llength $header] != $width || [lindex $header 0] ne "time"} {
        error "$path does not start with time and [llength $names] columns"
    }
    set data [dict create time {}]
    foreach name $names {dict set data $name {}}
    set previous -inf
    foreach line [lrange $lines 1 end] {
        if {[llength $line] != $width} {
            error "$path has a row of [llength $line] columns: \"$line\""
        }
        foreach name [linsert $names 0 time] value $line {
            if {![string is double -strict $value] || $value != $value} {
                error "$path has \"$value\" in column $name"
            }
            dict lappend data $name $value
        }
        if {[lindex $line 0] < $previous} {
            error "time runs backwards in $path at [lindex $line 0]"
        }
        set previous [lindex $line 0]
    }
    if {[llength [dict get $data time]] < 3} {
        error "$path holds too few rows"
    }
    return $data
}

# Times at which a waveform crosses a level, rising or falling, by linear interpolation
proc model::crossings {times values level direction} {
    set result {}
    set count [llength $times]
    for {set index 1} {$index < $count} {incr index} {
        set before [expr {[lindex $values $index-1] - $level}]
        set after [expr {[lindex $values $index] - $level}]
        if {$direction eq "rise"} {
            set found [expr {$before < 0 && $after >= 0}]
        } elseif {$direction eq "fall"} {
            set found [expr {$before > 0 && $after <= 0}]
        } else {
            error "unknown direction $direction"
        }
        if {$found} {
            set t0 [lindex $times $index-1]
            set t1 [lindex $times $index]
            lappend result [expr {$t0 + ($t1 - $t0) * $before / ($before - $after)}]
        }
    }
    return $result
}

proc model::between {list from to} {
    lmap value $list {expr {$value >= $from && $value <= $to ? $value : [continue]}}
}

# Mean frequency from the first to the last rising edge in a window
proc model::frequency {times values level from to} {
    set edges [between [crossings $times $values $level rise] $from $to]
    if {[llength $edges] < 3} {
        error "[llength $edges] rising edges from [format %.4g $from] to [format %.4g $to] s, too few for a frequency"
    }
    return [expr {([llength $edges] - 1) / ([lindex $edges end] - [lindex $edges 0])}]
}

# Mean duty cycle of the whole periods in a window
proc model::duty {times values level from to} {
    set rises [between [crossings $times $values $level rise] $from $to]
    set falls [crossings $times $values $level fall]
    set sum 0.0
    set periods 0
    foreach start [lrange $rises 0 end-1] end [lrange $rises 1 end] {
        set fall [lindex [between $falls $start $end] 0]
        if {$fall eq ""} {
            error "no falling edge between [format %.4g $start] and [format %.4g $end] s"
        }
        set sum [expr {$sum + ($fall - $start) / ($end - $start)}]
        incr periods
    }
    if {$periods == 0} {
        error "no whole period from [format %.4g $from] to [format %.4g $to] s"
    }
    return [expr {$sum / $periods}]
}

# Time average over a window, trapezoidal on the samples inside it
proc model::average {times values from to} {
    set area 0.0
    set span 0.0
    set count [llength $times]
    for {set index 1} {$index < $count} {incr index} {
        set t0 [lindex $times $index-1]
        set t1 [lindex $times $index]
        if {$t0 < $from || $t1 > $to} continue
        set area [expr {$area + 0.5 * ([lindex $values $index-1] + [lindex $values $index]) * ($t1 - $t0)}]
        set span [expr {$span + $t1 - $t0}]
    }
    if {$span <= 0} {
        error "no samples from [format %.4g $from] to [format %.4g $to] s"
    }
    return [expr {$area / $span}]
}

# Least squares for a small normal system, by elimination with partial pivoting
proc model::solve {matrix vector} {
    set size [llength $vector]
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            if {abs([lindex $matrix $row $column]) > abs([lindex $matrix $pivot $column])} {
                set pivot $row
            }
        }
        if {abs([lindex $matrix $pivot $column]) < 1e-12} {
            error "the fit is singular"
        }
        if {$pivot != $column} {
            set swap [lindex $matrix $pivot]
            lset matrix $pivot [lindex $matrix $column]
            lset matrix $column $swap
            set swap [lindex $vector $pivot]
            lset vector $pivot [lindex $vector $column]
            lset vector $column $swap
        }
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            set factor [expr {[lindex $matrix $row $column] / [lindex $matrix $column $column]}]
            for {set k $column} {$k < $size} {incr k} {
                lset matrix $row $k [expr {[lindex $matrix $row $k] - $factor * [lindex $matrix $column $k]}]
            }
            lset vector $row [expr {[lindex $vector $row] - $factor * [lindex $vector $column]}]
        }
    }
    set result [lrepeat $size 0.0]
    for {set row [expr {$size - 1}]} {$row >= 0} {incr row -1} {
        set sum [lindex $vector $row]
        for {set k [expr {$row + 1}]} {$k < $size} {incr k} {
            set sum [expr {$sum - [lindex $matrix $row $k] * [lindex $result $k]}]
        }
        lset result $row [expr {$sum / [lindex $matrix $row $row]}]
    }
    return $result
}

# Polynomial of a given degree through points in the least-squares sense, lowest term first
proc model::polyfit {xs ys degree} {
    set size [expr {$degree + 1}]
    if {[llength $xs] < $size || [llength $xs] != [llength $ys]} {
        error "[llength $xs] points for a fit of degree $degree"
    }
    set matrix [lrepeat $size [lrepeat $size 0.0]]
    set vector [lrepeat $size 0.0]
    foreach x $xs y $ys {
        for {set row 0} {$row < $size} {incr row} {
            lset vector $row [expr {[lindex $vector $row] + $y * $x ** $row}]
            for {set column 0} {$column < $size} {incr column} {
                lset matrix $row $column [expr {[lindex $matrix $row $column] + $x ** ($row + $column)}]
            }
        }
    }
    return [solve $matrix $vector]
}

# f = f_ref exp(exponent x + curvature x^2) with x = ln(I_C / i_ref)
proc model::fit_law {currents frequencies i_ref} {
    set xs {}
    set ys {}
    foreach current $currents frequency $frequencies {
        if {$current <= 0 || $frequency <= 0} {
            error "no control law through $current A and $frequency Hz"
        }
        lappend xs [expr {log($current / $i_ref)}]
        lappend ys [expr {log($frequency)}]
    }
    lassign [polyfit $xs $ys 2] constant exponent curvature
    return [dict create f_ref [expr {exp($constant)}] exponent $exponent curvature $curvature]
}

proc model::law {parameters current i_ref} {
    set x [expr {log($current / $i_ref)}]
    dict with parameters {
        return [expr {$f_ref * exp($exponent * $x + $curvature * $x * $x)}]
    }
}

# R_C through the origin, as I_C = V(VCTRL) / R_C
proc model::fit_resistance {controls currents} {
    set numerator 0.0
    set denominator 0.0
    foreach control $controls current $currents {
        set numerator [expr {$numerator + $control * $control}]
        set denominator [expr {$denominator + $control * $current}]
    }
    if {$denominator <= 0} {
        error "no current through R_C"
    }
    return [expr {$numerator / $denominator}]
}

# Wake after EN from the ICLK edges of one run: delay to the first edge, the approach of the
# frequency to its settled value and the step that FILT leaves.
proc model::fit_wake {edges t_en t_filt f_set} {
    set edges [between $edges $t_en inf]
    if {[llength $edges] < 12} {
        error "only [llength $edges] ICLK edges after EN"
    }

    # ICLK can toggle once as the converter wakes, long before the ring runs: the ring's start
    # is the first edge followed by a period shorter than three settled ones.
    set dropped 0
    while {$dropped < 4 && [lindex $edges 1] - [lindex $edges 0] > 3 / $f_set} {
        set edges [lrange $edges 1 end]
        incr dropped
    }
    set first [lindex $edges 0]
    set delay [expr {$first - $t_en}]
    set before [lmap edge $edges {expr {$edge < $t_filt ? $edge : [continue]}}]
    set index [llength $before]
    if {$index < 5 || $index + 1 >= [llength $edges]} {
        error "too few ICLK edges around FILT"
    }

    # FILT's step is read between the four periods before it and the settled ones, and the
    # approach is fitted against the frequency before FILT.
    set f_before [expr {4 / ([lindex $edges $index-1] - [lindex $edges $index-5])}]
    lassign [fit_approach $before $first $f_before] tau start_error
    set filt_step [expr {$f_set / $f_before - 1}]
    set start_error [expr {1 - $f_before * (1 - $start_error) / $f_set}]
    return [dict create delay $delay tau $tau start_error $start_error filt_step $filt_step]
}

# Exponential approach of the frequency to a goal, on the periods more than 1% off it,
# as {tau start_error} with the error relative to the goal at the first edge
proc model::fit_approach {edges first goal} {
    set times {}
    set logs {}
    set signs {}
    foreach start [lrange $edges 0 end-1] end [lrange $edges 1 end] {
        set error [expr {1 - 1 / ($end - $start) / $goal}]
        if {abs($error) > 0.01} {
            lappend times [expr {1e9 * (0.5 * ($start + $end) - $first)}]
            lappend logs [expr {log(abs($error))}]
            lappend signs [expr {$error > 0 ? 1 : -1}]
        }
    }

    # The first period can start from rest and run slow before the ring runs fast, and a small
    # overshoot can follow, so the approach is the longest run of periods off to one side.
    set best_start 0
    set best_length 0
    set start 0
    for {set index 1} {$index <= [llength $signs]} {incr index} {
        if {$index == [llength $signs] || [lindex $signs $index] != [lindex $signs $start]} {
            if {$index - $start > $best_length} {
                set best_start $start
                set best_length [expr {$index - $start}]
            }
            set start $index
        }
    }
    set last [expr {$best_start + $best_length - 1}]
    set times [lrange $times $best_start $last]
    set logs [lrange $logs $best_start $last]
    set signs [lrange $signs $best_start $last]

    if {[llength $times] < 2} {
        set error [expr {1 - 1 / ([lindex $edges 1] - $first) / $goal}]
        return [list 1e-9 $error]
    }
    lassign [polyfit $times $logs 1] constant slope
    if {$slope >= 0} {
        error "the period moves away from its settled value after EN"
    }
    return [list [expr {-1e-9 / $slope}] [expr {[lindex $signs 0] * min(0.9, exp($constant))}]]
}

# Largest relative error in percent, as {error control}, over {control transistor model} rows
proc model::worst_error {rows} {
    set worst {}
    foreach row $rows {
        lassign $row control transistor model
        if {$transistor <= 0} {
            error "no transistor frequency at $control V"
        }
        set error [expr {100 * abs($model - $transistor) / $transistor}]
        if {$worst eq "" || $error > [lindex $worst 0]} {
            set worst [list $error $control]
        }
    }
    if {$worst eq ""} {
        error "nothing to compare"
    }
    return $worst
}

# ngspice runs in the deck's folder, because it leaves bsim4v5.out where it starts. The decks run at once,
# each ngspice on one thread, and every one must finish cleanly.
proc model::run_ngspice {decks} {
    set here [pwd]
    set channels {}
    foreach deck $decks {
        cd [file dirname $deck]
        lappend channels [open |[list ngspice -b $deck 2>@1] r]
        cd $here
    }
    set failures {}
    foreach deck $decks channel $channels {
        set output [read $channel]
        set log [file rootname $deck].log
        set handle [open $log w]
        puts -nonewline $handle $output
        close $handle
        if {[catch {close $channel} message]} {
            lappend failures "ngspice failed on $deck: $message"
        }
    }
    if {[llength $failures] > 0} {
        error [join $failures \n]
    }
    foreach deck $decks {
        check_log [file rootname $deck].log
    }
}

proc model::measure_transistors {directory controls slow fast} {
    variable columns
    variable wake_index
    set results {}
    set index 0
    foreach control $controls {
        set data [read_waveform [file join $directory run$index.txt] $columns]
        lassign [window $control $slow $fast] from to
        set times [dict get $data time]
        set vdd [expr {[lindex [dict get $data en] end]}]
        set half [expr {0.5 * $vdd}]
        set t_filt [lindex [crossings $times [dict get $data filt] $half rise] 0]
        if {$t_filt eq ""} {
            error "FILT never rose at $control V"
        }
        if {$t_filt > $from} {
            error "FILT rose at [format %.1f [expr {$t_filt * 1e9}]] ns at $control V, inside the window"
        }
        set entry [dict create control $control]
        dict set entry frequency [frequency $times [dict get $data clk] $half $from $to]
        dict set entry duty [duty $times [dict get $data clk] $half $from $to]
        dict set entry vctrl [average $times [dict get $data vctrl] $from $to]
        dict set entry current [average $times [dict get $data isense] $from $to]
        dict set entry idd [expr {-[average $times [dict get $data idd] $from $to]}]
        if {$index == $wake_index} {
            set t_en [lindex [crossings $times [dict get $data en] $half rise] 0]
            if {$t_en eq ""} {
                error "EN never rose"
            }
            dict set entry idd_off [expr {-[average $times [dict get $data idd] [expr {$t_en - 1.5e-9}] [expr {$t_en - 0.2e-9}]]}]
            dict set entry wake [fit_wake [crossings $times [dict get $data iclk] $half rise] $t_en $t_filt \
                [dict get $entry frequency]]
        }
        lappend results $entry
        incr index
    }
    return $results
}

proc model::mean {values} {
    expr {[tcl::mathop::+ {*}$values] / double([llength $values])}
}

# Model parameters from the transistor results at the fit controls
proc model::fit {results} {
    variable fit_indices
    variable wake_index
    variable i_ref
    set controls {}
    set currents {}
    set frequencies {}
    set idds {}
    set duties {}
    foreach index $fit_indices {
        set entry [lindex $results $index]
        lappend controls [dict get $entry vctrl]
        lappend currents [dict get $entry current]
        lappend frequencies [dict get $entry frequency]
        lappend idds [dict get $entry idd]
        lappend duties [dict get $entry duty]
    }
    set r_c [fit_resistance $controls $currents]
    # The law is fitted against V(VCTRL)/R_C, the current the model computes, so A2's offset
    # stays inside the law.
    set law [fit_law [lmap control $controls {expr {$control / $r_c}}] $frequencies $i_ref]
    lassign [polyfit [lmap f $frequencies {expr {$f * 1e-9}}] $idds 1] idd_bias idd_per_ghz
    set idd_per_hz [expr {$idd_per_ghz * 1e-9}]
    set wake [dict get [lindex $results $wake_index] wake]

    set parameters [dict create r_c $r_c i_ref $i_ref]
    dict for {name value} $law {dict set parameters $name $value}
    dict for {name value} $wake {dict set parameters $name $value}
    dict set parameters duty [mean $duties]
    dict set parameters idd_bias $idd_bias
    dict set parameters idd_per_hz $idd_per_hz
    dict set parameters idd_off [expr {max(0.0, [dict get [lindex $results $wake_index] idd_off])}]
    return $parameters
}

proc model::measure_model {directory controls slow fast} {
    set frequencies {}
    set index 0
    foreach control $controls {
        set data [read_waveform [file join $directory model$index.txt] {clk en vctrl idd}]
        lassign [window $control $slow $fast] from to
        set half [expr {0.5 * [lindex [dict get $data en] end]}]
        lappend frequencies [frequency [dict get $data time] [dict get $data clk] $half $from $to]
        incr index
    }
    return $frequencies
}

proc model::main {} {
    global env
    variable root
    variable compare_indices
    variable decks_at_once
    set started [clock milliseconds]
    foreach name {SIGNOFF_NETLIST SIGNOFF_HEADER SIGNOFF_DIR} {
        if {![info exists env($name)]} {
            error "$name is not set"
        }
    }
    set directory [file normalize $env(SIGNOFF_DIR)]
    lassign [span_ends [file join $root benches span.sp]] slow fast
    set controls [controls $slow $fast]
    set top [file join $root spice chrys.spice]
    set chain [rc_chain [netlist::load [list $env(SIGNOFF_NETLIST) $top]]]

    # transistors, in three decks at once
    set decks {}
    set part 0
    foreach indices [deal [llength $controls] $decks_at_once] {
        set deck [file join $directory transistors$part.sp]
        write_transistor_deck $deck $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $top $chain $controls $indices \
            $slow $fast $directory
        lappend decks $deck
        incr part
    }
    run_ngspice $decks
    set results [measure_transistors $directory $controls $slow $fast]
    set parameters [fit $results]

    # model
    set osdi [file join $directory chrys.osdi]
    if {[catch {exec openvaf [file join $root model chrys.va] -o $osdi 2>@1} message]} {
        error "openvaf failed: $message"
    }
    if {![file exists $osdi]} {
        error "openvaf wrote no $osdi"
    }
    set deck [file join $directory model.sp]
    set cards [dict map {name value} $parameters {format %.6g $value}]
    write_model_deck $deck $env(SIGNOFF_HEADER) $osdi $cards $controls $slow $fast $directory
    run_ngspice [list $deck]
    set model [measure_model $directory $controls $slow $fast]

    # comparison
    set rows {}
    set handle [open [file join $directory model.csv] w]
    puts $handle "vctrl_v,transistor_mhz,model_mhz,use,duty_pct,supply_ma"
    set index 0
    foreach entry $results frequency $model {
        set use [expr {$index in $compare_indices ? "compare" : "fit"}]
        puts $handle [format "%.4f,%.3f,%.3f,%s,%.3f,%.4f" [dict get $entry control] [expr {[dict get $entry frequency] / 1e6}] \
            [expr {$frequency / 1e6}] $use [expr {[dict get $entry duty] * 100}] [expr {[dict get $entry idd] * 1e3}]]
        puts [format "%.4f V (%s): transistors %.2f MHz, model %.2f MHz, I_C %.3f uA, duty %.2f%%, supply %.3f mA" \
            [dict get $entry control] $use [expr {[dict get $entry frequency] / 1e6}] [expr {$frequency / 1e6}] \
            [expr {[dict get $entry current] * 1e6}] [expr {[dict get $entry duty] * 100}] [expr {[dict get $entry idd] * 1e3}]]
        if {$use eq "compare"} {
            lappend rows [list [dict get $entry control] [dict get $entry frequency] $frequency]
        }
        incr index
    }
    close $handle
    lassign [worst_error $rows] error_pct worst_control

    dict with parameters {
        puts [format "r_c_kohm = %.4f" [expr {$r_c / 1e3}]]
        puts [format "ic_ua_per_v = %.4f" [expr {1e6 / $r_c}]]
        puts [format "f_ref_mhz = %.3f" [expr {$f_ref / 1e6}]]
        puts [format "exponent = %.4f" $exponent]
        puts [format "curvature = %.5f" $curvature]
        puts [format "duty_pct = %.3f" [expr {$duty * 100}]]
        puts [format "delay_ns = %.3f" [expr {$delay * 1e9}]]
        puts [format "tau_ns = %.3f" [expr {$tau * 1e9}]]
        puts [format "start_error_pct = %.3f" [expr {$start_error * 100}]]
        puts [format "filt_step_pct = %.4f" [expr {$filt_step * 100}]]
        puts [format "idd_bias_ma = %.4f" [expr {$idd_bias * 1e3}]]
        puts [format "idd_ma_per_ghz = %.4f" [expr {$idd_per_hz * 1e12}]]
        puts [format "idd_off_ua = %.4f" [expr {$idd_off * 1e6}]]
    }
    puts [format "f_slow_mhz = %.3f" [expr {[lindex $model 0] / 1e6}]]
    puts [format "f_fast_mhz = %.3f" [expr {[lindex $model end] / 1e6}]]
    puts [format "Largest model error at %.4f V" $worst_control]
    puts [format "error_pct = %.4f" $error_pct]
    puts [format "Bench wall time %.0f s" [expr {([clock milliseconds] - $started) / 1e3}]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch model::main message]} {
        puts stderr "model: $message"
        exit 1
    }
}
