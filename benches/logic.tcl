#!/usr/bin/env tclsh
# Icarus testbench of chrys_seq, on the RTL and on the routed netlist with the kit's cell models

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root pex routed.tcl]

namespace eval logic {}

# one figure from the testbench's output, which must print it exactly once
proc logic::figure {output name} {
    set values [regexp -all -inline -line "^$name = (\\d+)\$" $output]
    if {[llength $values] != 2} {
        error "the testbench printed $name [expr {[llength $values] / 2}] times"
    }
    return [lindex $values 1]
}

# both power-ups: EN low, and EN high through a supply ramp with SUPOK low
proc logic::run_bench {work name sources args} {
    set binary [file join $work $name.vvp]
    if {[catch {exec iverilog -g2012 -o $binary {*}$args {*}$sources 2>@1} message]} {
        error "$name does not compile: $message"
    }
    set totals {failures 0 checks 0 reset_unknowns 0}
    foreach powerup {en_low en_high} {
        set status [catch {exec vvp -n $binary +powerup=$powerup 2>@1} output]
        set log [open [file join $work $name.$powerup.log] w]
        puts $log $output
        close $log
        if {$status || ![regexp -line {\$finish called} $output]} {
            error "$name with $powerup did not finish (log in [file join $work $name.$powerup.log])"
        }
        foreach key {failures checks reset_unknowns} {
            dict incr totals $key [figure $output $key]
        }
    }
    return $totals
}

proc logic::main {root argv} {
    global env
    set bench [file join $root benches chrys_seq_tb.sv]
    set rtl [file join $root rtl chrys_seq.sv]
    set routed [file join $root build flow results sky130hd chrys_seq base 6_final.v]
    set cell_verilog [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd verilog]
    if {[info exists env(SIGNOFF_DIR)]} {
        set work $env(SIGNOFF_DIR)
    } else {
        set work [file join $root build logic bench]
    }
    file mkdir $work

    set results [run_bench $work rtl [list $bench $rtl]]
    puts "RTL ([file tail $rtl]):"
    dict for {key value} $results {puts "$key = $value"}

    # the same testbench on the routed cells, with unit delays of 10 ps
    if {![file exists $routed]} {
        error "no routed netlist $routed (make flow)"
    }
    set results [run_bench $work routed [list $bench $routed \
        [file join $cell_verilog primitives.v] [file join $cell_verilog sky130_fd_sc_hd.v]] \
        -DFUNCTIONAL -DUNIT_DELAY=#0.01 -Wno-timescale]

    # The subcircuit that the other benches simulate must be this netlist, which counts as one more check.
    if {[info exists env(SIGNOFF_NETLIST)]} {
        set netlist $env(SIGNOFF_NETLIST)
    } elseif {[llength $argv] == 1} {
        set netlist [lindex $argv 0]
    } else {
        error "no SPICE netlist of chrys_seq (SIGNOFF_NETLIST or an argument)"
    }
    dict incr results checks
    set problem [routed::compare $netlist $routed]
    if {$problem ne ""} {
        puts "netlist mismatch: $problem"
        dict incr results failures
    }
    puts "routed netlist ([file tail $routed], kit cell models, compared with [file tail $netlist]):"
    dict for {key value} $results {puts "$key = $value"}
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {logic::main $root $argv} message]} {
        puts stderr "logic: $message"
        exit 1
    }
}
