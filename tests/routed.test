package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root pex routed.tcl]
set cases [file join $root tests cases]

proc convert {verilog {spef {}}} {
    global cases
    if {$spef ne ""} {set spef [file join $cases $spef]}
    split [routed::convert [file join $cases $verilog] [file join $cases routed_cells.spice] $spef] \n
}

proc line_of {lines pattern} {
    lsearch -inline -glob $lines $pattern
}

test routed-ports-1 {the subcircuit has the top level's pin order} -body {
    lindex [convert routed_small.v] 0
} -result {.subckt chrys_seq ICLK ENL SUPOK GATE FILT READY VDD VSS}

test routed-pins-1 {pins follow the kit's order across a continuation line, supplies on VDD and VSS} -body {
    line_of [convert routed_small.v] *dfrtp_1
} -result {Xlow_0___DFF_PN0_ ICLK clear_n clear_n VSS VSS VDD VDD low_0_ sky130_fd_sc_hd__dfrtp_1}

test routed-pins-2 {inputs are not swapped} -body {
    line_of [convert routed_small.v] *and2_1
} -result {X_13_ ENL SUPOK VSS VSS VDD VDD clear_n sky130_fd_sc_hd__and2_1}

test routed-assign-1 {a net assigned to a port becomes the port} -body {
    line_of [convert routed_small.v] Xoutput2*
} -result {Xoutput2 low_0_ VSS VSS VDD VDD FILT sky130_fd_sc_hd__buf_1}

test routed-open-1 {an open output gets a node of its own, the tie cell's other output drives READY} -body {
    line_of [convert routed_small.v] *conb_1
} -result {Xtie VSS VSS VDD VDD tie_HI_open READY sky130_fd_sc_hd__conb_1}

test routed-kit-1 {each cell's kit definition follows once, continuation lines kept} -body {
    set lines [convert routed_small.v]
    list [llength [lsearch -all -glob $lines {.subckt sky130_fd_sc_hd__*}]] \
        [lsearch -exact -inline $lines {+ VPB VPWR Q}] \
        [llength [lsearch -all -exact $lines .ends]]
} -result {4 {+ VPB VPWR Q} 5}

test routed-spef-1 {ground and coupling capacitance add up in fF} -body {
    lsearch -all -inline -glob [convert routed_small.v routed_ff.spef] C*
} -result {{C1 clear_n VSS 0.75f} {C2 low_0_ VSS 0.25f} {C3 GATE VSS 3f}}

test routed-spef-2 {a capacitance in pF is scaled} -body {
    line_of [convert routed_small.v routed_pf.spef] {C* GATE *}
} -result {C3 GATE VSS 2f}

test routed-spef-3 {no SPEF, no capacitors} -body {
    llength [lsearch -all -glob [convert routed_small.v] C*]
} -result 0

test routed-error-1 {a cell that the kit's SPICE lacks} -body {
    convert routed_unknown_cell.v
} -returnCodes error -match glob -result {*sky130_fd_sc_hd__buf_16 of output2 is not in*}

test routed-error-2 {a statement without its semicolon} -body {
    convert routed_no_semicolon.v
} -returnCodes error -match glob -result {*unexpected*}

test routed-error-3 {a pin that the cell does not have} -body {
    convert routed_unknown_pin.v
} -returnCodes error -match glob -result {*has no pin Z*}

test routed-error-4 {an input left open} -body {
    convert routed_open_input.v
} -returnCodes error -match glob -result {*input B of _13_*}

test routed-error-5 {ports other than the sequencer's} -body {
    convert routed_wrong_port.v
} -returnCodes error -match glob -result {*expected*}

test routed-error-6 {a SPEF net that the netlist lacks} -body {
    convert routed_small.v routed_unknown_net.spef
} -returnCodes error -match glob -result {*gate_missing is not in*}

test routed-error-7 {a SPEF without its capacitance unit} -body {
    convert routed_small.v routed_no_unit.spef
} -returnCodes error -match glob -result {*C_UNIT*}

test routed-error-8 {a capacitance that is not a number} -body {
    convert routed_small.v routed_garbled.spef
} -returnCodes error -match glob -result {*bad capacitance*}

test routed-error-10 {a pin tied to a constant} -body {
    convert routed_constant.v
} -returnCodes error -match glob -result {*pin B of _13_ is tied to a constant*}

test routed-error-9 {a missing file} -body {
    convert routed_missing.v
} -returnCodes error -match glob -result {*routed_missing.v*}

test routed-compare-1 {the converted netlist matches its Verilog, through an include} -body {
    routed::compare [file join $cases routed_include.spice] [file join $cases routed_small.v]
} -result {}

test routed-compare-2 {ports in another order} -body {
    routed::compare [file join $cases routed_ports_swapped.spice] [file join $cases routed_small.v]
} -match glob -result {chrys_seq ports are ICLK ENL GATE FILT READY SUPOK VDD VSS, expected*}

test routed-compare-3 {a cell short} -body {
    routed::compare [file join $cases routed_cell_missing.spice] [file join $cases routed_small.v]
} -match glob -result {*has 4 cells against 5*}

test routed-compare-4 {a subcircuit without .ends} -body {
    routed::compare [file join $cases routed_unterminated.spice] [file join $cases routed_small.v]
} -match glob -result {no .subckt chrys_seq ... .ends*}

test routed-compare-5 {a missing include} -body {
    routed::compare [file join $cases routed_missing.spice] [file join $cases routed_small.v]
} -returnCodes error -match glob -result {*routed_missing.spice*}

cleanupTests
