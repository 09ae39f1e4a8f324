# SPICE netlist reader shared by the off and pn benches
package require tcltest 2
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches netlist.tcl]
set cases [file join $root tests cases]

proc load_case {args} {
    netlist::load [lmap name $args {file join $::cases $name}]
}

# Statements and elements
test statements-join {continuations join, comments and the control block go} {
    set lines [netlist::statements [file join $cases netlist_cells.spice]]
    list [llength $lines] [lindex $lines 1] [lindex $lines 2]
} {13 {xp y a vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w={wp} ad='int((nf+1)/2) * w/nf*0.29' as=0.58 nf=1} {xn y a vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1}}
test element-parts {name, nodes, model and parameters, a quoted expression kept whole} {
    set library [load_case netlist_cells.spice]
    lassign [netlist::element [lindex [dict get $library inv] 1 0]] name nodes rest parameters
    list $name $nodes $rest [lindex $parameters 2]
} {xp {y a vdd vdd} sky130_fd_pr__pfet_01v8 {ad='int((nf+1)/2) * w/nf*0.29'}}
test element-kinds {node counts of an instance, a resistor and a transistor} {
    list [lindex [netlist::element "x1 in mid vdd vss inv wp=3"] 1] [lindex [netlist::element "r1 out 0 10k"] 1] \
        [lindex [netlist::element "m1 d g s b nch w=1"] 2]
} {{in mid vdd vss} {out 0} nch}
test subckt-params {parameters on the .subckt line are not ports} {
    lindex [dict get [load_case netlist_cells.spice] inv] 0
} {a y vdd vss}
test xschem-top {the commented .subckt of xschem's top cell comes back} {
    lindex [dict get [load_case isf_cells.spice] chrys_ring] 0
} {p0 p1 p2 p3 n0 n1 n2 n3 vbn vbp vbd vdd vss}

test include-follows {a file named by .include is read, relative to the including file} {
    set library [load_case netlist_include.spice]
    list [lsort [dict keys $library]] [lindex [dict get $library inv] 0]
} {{inv pair} {a y vdd vss}}
test include-missing {an included file that is missing fails} -body {
    load_case netlist_include_missing.spice
} -returnCodes error -match glob -result {cannot read netlist *netlist_no_such_file.spice}

# Flattening
test flatten-names {devices carry ngspice's flattened names and nodes} {
    set devices [netlist::flatten [load_case netlist_cells.spice] top {vdd 0 a y} xtop]
    lmap device $devices {list [dict get $device name] [dict get $device nodes]}
} {{xtop.xpair.x1.xp {xtop.xpair.mid a vdd vdd}} {xtop.xpair.x1.xn {xtop.xpair.mid a 0 0}} {xtop.xpair.x2.xp {y xtop.xpair.mid vdd vdd}} {xtop.xpair.x2.xn {y xtop.xpair.mid 0 0}}}
test flatten-parameters {instance parameters stay with the device} {
    set device [lindex [netlist::flatten [load_case netlist_cells.spice] inv {a y vdd 0} x1] 0]
    list [dict get $device model] [lrange [dict get $device parameters] 0 1]
} {sky130_fd_pr__pfet_01v8 {l=0.15 w={wp}}}
test nets-inner {every inner net of an instance, at every level} {
    netlist::nets [load_case netlist_cells.spice] top {vdd 0 a y} xtop
} {xtop.xpair.mid}
test equal-copies {a cell defined twice with equal bodies is accepted} {
    lindex [dict get [load_case netlist_inv_other.spice netlist_inv_same.spice] inv] 1
} {{xn y a vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2}}

# Rejected input
test reject-missing {a missing file} -body {
    load_case netlist_absent.spice
} -returnCodes error -match glob -result {cannot read netlist*}
test reject-unterminated {a subcircuit without .ends} -body {
    load_case off_unterminated.spice
} -returnCodes error -match glob -result {subcircuit chrys has no .ends in *}
test reject-quote {an expression that never closes its quote} -body {
    load_case netlist_quote.spice
} -returnCodes error -match glob -result {unterminated ' in *netlist_quote.spice}
test reject-plus {a continuation with no line before it} -body {
    load_case netlist_leading_plus.spice
} -returnCodes error -match glob -result {continuation without a line before it at *:2}
test reject-mosfet {a transistor with three nodes} -body {
    load_case netlist_short_mosfet.spice
} -returnCodes error -match glob -result {*too few nodes for a m element*}
test reject-nested {a subcircuit opened inside another} -body {
    load_case netlist_nested.spice
} -returnCodes error -match glob -result {subcircuit inner opens inside outer*}
test reject-differing {a cell defined twice with different bodies} -body {
    load_case netlist_inv_same.spice netlist_cells.spice
} -returnCodes error -match glob -result {subcircuit inv differs between*}
test reject-ports {an instance with a node too few} -body {
    netlist::flatten [load_case netlist_ports.spice] top {a y vdd 0} xtop
} -returnCodes error -match glob -result {xtop.x1 connects 3 nodes to inv with 4 ports}
test reject-unknown {an instance of a cell nobody defined} -body {
    netlist::flatten [load_case off_unknown.spice] chrys {vdd 0 en iref vctrl clk} xchrys
} -returnCodes error -match glob -result {unknown subcircuit missing_cell under xchrys}
test reject-brace {an unbalanced bracket} -body {
    netlist::words "x1 a b inv w=\{2*(1+x)"
} -returnCodes error -match glob -result {unbalanced brackets*}

cleanupTests
