package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches off.tcl]
set cases [file join $root tests cases]

proc lowvt_in {name} {
    global cases
    set subckts [off::read_subckts [list [file join $cases $name]]]
    return [off::lowvt_devices [off::flatten $subckts xchrys chrys {vdd 0 en iref vctrl clk}]]
}

test off-flatten-1 {low-threshold devices are found through the hierarchy} -body {
    lsort [lmap device [lowvt_in off_cells.spice] {lindex $device 0}]
} -result {xchrys.xl1.xm1 xchrys.xl1.xm3 xchrys.xl2.xm1 xchrys.xl2.xm3}

test off-flatten-2 {ports map to the nets of the parent} -body {
    lindex [lsearch -inline -index 0 [lowvt_in off_cells.spice] xchrys.xl2.xm1] 2
} -result {clk xchrys.mid vdd vdd}

test off-count-1 {known answer with the pins low} -body {
    set voltages {0 0 vdd 1.8 en 0 clk 0 xchrys.mid 0}
    off::count_blocking [lowvt_in off_cells.spice] $voltages 1.8
} -result 2

test off-count-2 {half the supply exactly does not count} -body {
    set voltages {0 0 vdd 1.8 en 0.9 clk 0.9 xchrys.mid 0.9}
    off::count_blocking [lowvt_in off_cells.spice] $voltages 1.8
} -result 0

test off-count-3 {a closed switch with its gate across the supply does not count} -body {
    set voltages {0 0 vdd 1.8 en 0 clk 0}
    off::count_blocking [lowvt_in off_switches.spice] $voltages 1.8
} -result 0

test off-count-4 {drain high and source high both count} -body {
    set voltages {0 0 vdd 1.8 en 1.8 clk 1.8}
    off::count_blocking [lowvt_in off_switches.spice] $voltages 1.8
} -result 2

test off-missing-1 {a missing netlist fails} -body {
    off::read_subckts [list [file join $cases no_such_netlist.spice]]
} -returnCodes error -match glob -result {cannot read netlist*}

test off-garbled-1 {a subcircuit without .ends fails} -body {
    off::read_subckts [list [file join $cases off_unterminated.spice]]
} -returnCodes error -match glob -result {subcircuit chrys has no .ends*}

test off-garbled-2 {an unknown subcircuit fails} -body {
    lowvt_in off_unknown.spice
} -returnCodes error -match glob -result {unknown subcircuit missing_cell*}

test off-garbled-3 {a node without a voltage fails} -body {
    off::count_blocking [lowvt_in off_cells.spice] {0 0 vdd 1.8 en 0} 1.8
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
