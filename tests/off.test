package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches off.tcl]
set cases [file join $root tests cases]

proc lowvt_in {name} {
    global cases
    set library [netlist::load [list [file join $cases $name]]]
    return [off::lowvt_devices [netlist::flatten $library chrys {vdd 0 en iref vctrl clk} xchrys]]
}

test off-flatten-1 {low-threshold devices are found through the hierarchy} -body {
    lsort [lmap device [lowvt_in off_cells.spice] {dict get $device name}]
} -result {xchrys.xl1.xm1 xchrys.xl1.xm3 xchrys.xl2.xm1 xchrys.xl2.xm3}

test off-flatten-2 {ports map to the nets of the parent} -body {
    foreach device [lowvt_in off_cells.spice] {
        if {[dict get $device name] eq "xchrys.xl2.xm1"} {return [dict get $device nodes]}
    }
} -result {clk xchrys.mid vdd vdd}

test off-count-1 {known answer with the pins low} -body {
    set voltages {0 0 vdd 1.8 en 0 clk 0 xchrys.mid 0}
    off::count_blocking [lowvt_in off_cells.spice] $voltages
} -result 2

test off-count-2 {0.2 V across a channel counts, though it is far below half the supply} -body {
    set voltages {0 0 vdd 1.8 en 1.6 clk 1.8 xchrys.mid 0}
    off::count_blocking [lowvt_in off_cells.spice] $voltages
} -result 1

test off-count-3 {exactly 0.1 V does not count, 0.1001 V does} -body {
    set devices [lowvt_in off_cells.spice]
    list [off::count_blocking $devices {0 0 vdd 0.2 en 0.1 clk 0.2 xchrys.mid 0}] \
        [off::count_blocking $devices {0 0 vdd 0.2 en 0.1 clk 0.0999 xchrys.mid 0}] \
        [off::count_blocking $devices {0 0 vdd 0.2 en 0.2 clk 0.0999 xchrys.mid 0}]
} -result {0 1 1}

test off-count-4 {a closed switch with its gate across the supply does not count} -body {
    set voltages {0 0 vdd 1.8 en 0 clk 0}
    off::count_blocking [lowvt_in off_switches.spice] $voltages
} -result 0

test off-count-5 {drain high and source high both count} -body {
    set voltages {0 0 vdd 1.8 en 1.8 clk 1.8}
    off::count_blocking [lowvt_in off_switches.spice] $voltages
} -result 2

test off-count-6 {drain above source and source above drain give the same count} -body {
    set devices [lowvt_in off_switches.spice]
    list [off::count_blocking $devices {0 0 vdd 1.8 en 0 clk 0.15}] \
        [off::count_blocking $devices {0 0 vdd 1.8 en 0.15 clk 0}]
} -result {1 1}

test off-worst-1 {the worst channel is found in either order} -body {
    set devices [lowvt_in off_cells.spice]
    list [off::worst $devices {0 0 vdd 0.6 en 0.3 clk 0.1 xchrys.mid 0.05}] \
        [off::worst $devices {0 0 vdd 0.6 en 0.1 clk 0.3 xchrys.mid 0.05}]
} -result {{xchrys.xl2.xm1 0.5} {xchrys.xl1.xm1 0.5}}

test off-report-1 {the report prints the rule's threshold and the count} -body {
    set lines [off::report [lowvt_in off_cells.spice] {0 0 vdd 1.8 en 0 clk 1.75 xchrys.mid 0} -1.36e-6]
    list [lsearch -inline $lines lowvt_threshold_v*] [lsearch -inline $lines lowvt_blocking*] \
        [lsearch -inline $lines idd_ua*]
} -result {{lowvt_threshold_v = 0.1} {lowvt_blocking = 1} {idd_ua = 1.36}}

test off-ports-1 {the bench drives the ports by name, READY included} -body {
    set library [netlist::load [list [file join $cases isf_top.spice]]]
    off::bench_nets $library
} -result {vdd 0 en iref vctrl clk ready}

test off-ports-2 {a port the bench cannot drive fails} -body {
    off::bench_nets {chrys {{vdd vss en iref vctrl clk trim} {}}}
} -returnCodes error -match glob -result {*does not know how to drive port TRIM*}

test off-ports-3 {a missing port fails} -body {
    off::bench_nets {chrys {{vdd vss en iref clk} {}}}
} -returnCodes error -match glob -result {chrys has no port VCTRL}

test off-missing-1 {a missing netlist fails} -body {
    netlist::load [list [file join $cases no_such_netlist.spice]]
} -returnCodes error -match glob -result {cannot read netlist*}

test off-garbled-1 {a subcircuit without .ends fails} -body {
    netlist::load [list [file join $cases off_unterminated.spice]]
} -returnCodes error -match glob -result {subcircuit chrys has no .ends*}

test off-garbled-2 {an unknown subcircuit fails} -body {
    lowvt_in off_unknown.spice
} -returnCodes error -match glob -result {unknown subcircuit missing_cell*}

test off-garbled-3 {a node without a voltage fails} -body {
    off::count_blocking [lowvt_in off_cells.spice] {0 0 vdd 1.8 en 0}
} -returnCodes error -match glob -result {no voltage for node*}

test off-main-1 {the bench exits non-zero without its environment} -body {
    set saved [array get ::env SIGNOFF_*]
    foreach name [array names ::env SIGNOFF_*] {
        unset ::env($name)
    }
    set code [catch {exec [info nameofexecutable] [file join $::root benches off.tcl] 2>@1} message]
    array set ::env $saved
    list $code [string match "*SIGNOFF_NETLIST is not set*" $message]
} -result {1 1}

cleanupTests
