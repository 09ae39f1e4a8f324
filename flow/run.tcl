#!/usr/bin/env tclsh
# Takes rtl/chrys_seq.sv through the stock OpenROAD flow on sky130hd into build/flow

set root [file normalize [file join [file dirname [info script]] ..]]
set work [file join $root build flow]
file mkdir $work

foreach name {FLOW_HOME PDK_ROOT} {
    if {![info exists env($name)]} {
        puts stderr "flow: $name is not set"
        exit 1
    }
}

# yosys-abc hangs with a long TMPDIR
set env(TMPDIR) /tmp
if {![info exists env(NUM_CORES)]} {
    set env(NUM_CORES) 2
}

set log [file join $work flow.log]
set start [clock seconds]
set status [catch {
    exec make -f [file join $env(FLOW_HOME) Makefile] \
        DESIGN_CONFIG=[file join $root flow config.mk] WORK_HOME=$work {*}$argv >& $log
} message]
set seconds [expr {[clock seconds] - $start}]

if {$status} {
    puts stderr [exec tail -n 30 $log]
    puts stderr "flow: make failed after $seconds s (log in $log)"
    exit 1
}
puts "flow: done in $seconds s with NUM_CORES $env(NUM_CORES) (log in $log)"
