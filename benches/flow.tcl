#!/usr/bin/env tclsh
# Routing violations of the flow's chrys_seq, and its worst slack at each corner with one corner loaded at a time

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root pex routed.tcl]

namespace eval flow {}

# the detailed router's last count
proc flow::violations {log} {
    set file [open $log]
    set counts [regexp -all -inline -line {Number of violations = (\d+)} [read $file]]
    close $file
    if {[llength $counts] == 0} {
        error "no violation count in $log"
    }
    return [lindex $counts end]
}

# the keyed lines that the OpenSTA script prints, each a number
proc flow::sta_values {output} {
    if {[regexp -line {^(Warning|Error).*} $output line]} {
        error "OpenSTA: $line"
    }
    set values {}
    foreach key {period derate leakage setup hold} {
        set found [regexp -all -inline -line "^$key (\\S+)\$" $output]
        set value [lindex $found 1]
        if {[llength $found] != 2 || ![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            error "OpenSTA printed no single $key"
        }
        dict set values $key $value
    }
    return $values
}

proc flow::sta_script {root results library} {
    join [list \
        "read_liberty $library" \
        "read_verilog [file join $results 6_final.v]" \
        "link_design chrys_seq" \
        "read_spef [file join $results 6_final.spef]" \
        "source [file join $root flow chrys_seq.sdc]" \
        "set_propagated_clock \[all_clocks\]" \
        "puts \"period \[get_property \[get_clocks iclk\] period\]\"" \
        "puts \"derate \$derate_pct\"" \
        "puts \"leakage \[lindex \[sta::design_power \[sta::cmd_scene\]\] 2\]\"" \
        "puts \"setup \[sta::format_time \[sta::worst_slack_cmd max\] 4\]\"" \
        "puts \"hold \[sta::format_time \[sta::worst_slack_cmd min\] 4\]\"" \
        "report_checks -path_delay min_max -format full_clock_expanded" \
        "report_power" \
        ] \n
}

proc flow::main {root} {
    global env
    set results [file join $root build flow results sky130hd chrys_seq base]
    set logs [file join $root build flow logs sky130hd chrys_seq base]
    set liberty [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib]
    set corners [dict create \
        slow [file join $liberty sky130_fd_sc_hd__ss_n40C_1v60.lib] \
        fast [file join $liberty sky130_fd_sc_hd__ff_100C_1v95.lib]]
    if {[info exists env(SIGNOFF_DIR)]} {
        set work $env(SIGNOFF_DIR)
    } else {
        set work [file join $root build logic flow]
    }
    file mkdir $work

    foreach name {6_final.v 6_final.spef} {
        if {![file exists [file join $results $name]]} {
            error "no [file join $results $name] (make flow)"
        }
    }

    # the subcircuit that the benches simulate must be this routed netlist
    if {![info exists env(SIGNOFF_NETLIST)]} {
        error "no SIGNOFF_NETLIST"
    }
    set problem [routed::compare $env(SIGNOFF_NETLIST) [file join $results 6_final.v]]
    if {$problem ne ""} {
        error "$problem (make seq)"
    }

    puts "violations = [violations [file join $logs 5_2_route.log]]"

    dict for {corner library} $corners {
        set script [file join $work sta_$corner.tcl]
        set file [open $script w]
        puts $file [sta_script $root $results $library]
        close $file
        set env(SEQ_CORNER) $corner
        set status [catch {exec sta -no_splash -exit $script 2>@1} output]
        set log [open [file join $work sta_$corner.log] w]
        puts $log $output
        close $log
        if {$status} {
            error "OpenSTA at $corner stopped (log in [file join $work sta_$corner.log])"
        }
        set values [sta_values $output]
        dict with values {
            puts "$corner corner: period $period ns, worst setup slack $setup ns, worst hold slack $hold ns"
            puts "slack_${corner}_ns = [expr {min($setup, $hold)}]"
            if {$corner eq "fast"} {
                puts "leakage_fast_nw = [format %.1f [expr {$leakage * 1e9}]]"
            }
        }
    }
    puts "derate_pct = $derate"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {flow::main $root} message]} {
        puts stderr "flow: $message"
        exit 1
    }
}
