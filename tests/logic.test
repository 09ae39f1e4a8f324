package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches logic.tcl]
source [file join $root benches flow.tcl]
set cases [file join $root tests cases]

proc case {name} {
    global cases
    set file [open [file join $cases $name]]
    set text [read $file]
    close $file
    return $text
}

test logic-figure-1 {a figure printed once} -body {
    logic::figure "failures = 12\nchecks = 1473\n" checks
} -result 1473

test logic-figure-2 {a figure printed twice is an error} -body {
    logic::figure "checks = 3\nchecks = 4\n" checks
} -returnCodes error -result {the testbench printed checks 2 times}

test logic-figure-3 {a missing figure is an error} -body {
    logic::figure "failures = 0\n" reset_unknowns
} -returnCodes error -result {the testbench printed reset_unknowns 0 times}

test logic-figure-4 {a figure that is not a count is an error} -body {
    logic::figure "failures = x\n" failures
} -returnCodes error -match glob -result {*0 times}

test flow-violations-1 {the router's last count, not its first} -body {
    flow::violations [file join $cases flow_route.log]
} -result 0

test flow-violations-2 {a last count that is not zero} -body {
    flow::violations [file join $cases flow_route_open.log]
} -result 2

test flow-violations-3 {a log without a count} -body {
    flow::violations [file join $cases flow_route_cut.log]
} -returnCodes error -match glob -result {no violation count*}

test flow-violations-4 {a missing log} -body {
    flow::violations [file join $cases flow_route_missing.log]
} -returnCodes error -match glob -result {*flow_route_missing.log*}

test flow-sta-1 {setup and hold slack keep their signs} -body {
    set values [flow::sta_values [case flow_sta.txt]]
    list [dict get $values setup] [dict get $values hold] [dict get $values period] [dict get $values derate]
} -result {0.0983 -0.0216 1.800000 5}

test flow-sta-2 {a missing hold slack} -body {
    flow::sta_values [case flow_sta_no_hold.txt]
} -returnCodes error -result {OpenSTA printed no single hold}

test flow-sta-3 {a slack that is not a number} -body {
    flow::sta_values [case flow_sta_nan.txt]
} -returnCodes error -result {OpenSTA printed no single setup}

test flow-sta-4 {a warning from OpenSTA} -body {
    flow::sta_values [case flow_sta_warning.txt]
} -returnCodes error -match glob -result {OpenSTA: Warning: *clear_n*}

cleanupTests
