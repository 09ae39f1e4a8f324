# Rings of other lengths for the ISF against N
package require tcltest 2
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root isf stages.tcl]
set cases [file join $root tests cases]

proc case {name} {file join $::cases $name}

proc device_lines {text} {
    lmap line [split $text \n] {if {[regexp {^X} $line]} {set line} else continue}
}

test stages-count {the case ring has three stages} -body {
    dict get [stages::read_ring [case stages_ring.spice]] count
} -result 3

test stages-crossover {five stages close the loop on the last pair, crossed} -body {
    set text [stages::ring_text 5 [stages::read_ring [case stages_ring.spice]] case]
    lmap line [device_lines $text] {if {[string match XSTAGE* $line]} {lrange $line 0 4} else continue}
} -result {{XSTAGE0 N4 P4 P0 N0} {XSTAGE1 P0 N0 P1 N1} {XSTAGE2 P1 N1 P2 N2} {XSTAGE3 P2 N2 P3 N3} {XSTAGE4 P3 N3 P4 N4}}

test stages-ports {the ring's ports list every P before every N} -body {
    set text [stages::ring_text 5 [stages::read_ring [case stages_ring.spice]] case]
    lindex [split $text \n] 1
} -result {.subckt chrys_ring P0 P1 P2 P3 P4 N0 N1 N2 N3 N4 VBN VBP VBD VDD VSS}

test stages-loads {every pair but the last carries six dummy devices on nets of its own} -body {
    set text [stages::ring_text 5 [stages::read_ring [case stages_ring.spice]] case]
    set result {}
    for {set k 0} {$k < 5} {incr k} {
        set on [lmap line [device_lines $text] {
            if {[regexp {^XMD} $line] && ([lindex $line 2] in [list P$k N$k])} {set line} else continue
        }]
        set tails [lmap line [device_lines $text] {
            if {[regexp "^XMD\[AB\]${k}T " $line]} {lindex $line 1} else continue
        }]
        lappend result [llength $on] $tails
    }
    set result
} -result {4 {dummy_A0 dummy_B0} 4 {dummy_A1 dummy_B1} 4 {dummy_A2 dummy_B2} 4 {dummy_A3 dummy_B3} 0 {}}

test stages-continuations {continuation lines stay with their device} -body {
    set text [stages::ring_text 4 [stages::read_ring [case stages_ring.spice]] case]
    set lines [split $text \n]
    set k [lsearch $lines {XMDA2T *}]
    list [lrange [lindex $lines $k] 0 4] [lindex $lines $k+1]
} -result {{XMDA2T dummy_A2 VBD VSS VSS} {+ mult=1 m=1}}

test stages-delay {the delay cell is copied as written} -body {
    set text [stages::ring_text 3 [stages::read_ring [case stages_ring.spice]] case]
    regexp {\.subckt chrys_delay INP INN OUTP OUTN VBN VBP VDD VSS TAIL\nXMINP [^\n]*\nXMINN [^\n]*\n\.ends} $text
} -result 1

test stages-uncrossed {a ring without the crossover is refused} -body {
    stages::read_ring [case stages_ring_uncrossed.spice]
} -returnCodes error -match glob -result {stage 0 of * reads "XSTAGE0 P2 N2 P0 N0 *}

test stages-unequal-load {a pair whose load differs from the first pair's is refused} -body {
    stages::read_ring [case stages_ring_unequal_load.spice]
} -returnCodes error -match glob -result {dummy loads on node pair 1 of * differ *}

test stages-missing-load {a pair without its load is refused} -body {
    stages::read_ring [case stages_ring_no_load.spice]
} -returnCodes error -match glob -result {* has dummy loads on nodes 0, expected 0, 1}

test stages-missing-file {a missing netlist is an error} -body {
    stages::read_ring [case stages_nothing.spice]
} -returnCodes error -match glob -result {cannot read *}

test stages-top {the converter moves to the last pair} -body {
    set text [stages::top_text 3 [stages::slurp [case stages_top.spice]]]
    lmap line [split $text \n] {if {[regexp {^x(ring|d2s) } $line]} {lrange $line 0 7} else continue}
} -result {{xring P0 P1 P2 N0 N1 N2 VBNR} {xd2s P2 N2 ID2S EN GATE ENL ICLK}}

test stages-top-no-ring {a top level without the ring is refused} -body {
    stages::top_text 3 [stages::slurp [case stages_top_no_ring.spice]]
} -returnCodes error -result {the ring in the top level: not found}

test stages-config {the ring's layout goes, its typed netlist and the pn bench come in} -body {
    set text [stages::config_text 5 [stages::slurp [case stages_config.toml]]]
    list [regexp {chrys_ring.gds} $text] [regexp -line {^name = "chrys-n5"$} $text] \
        [regexp {\[\[cell\]\]\nname = "chrys_ring"\nschematic = "build/report/n5/chrys_ring.spice"} $text] \
        [regexp {netlist = "build/seq/chrys_seq.spice"} $text] [regexp {benches/top.sp} $text] \
        [regexp -all {\[\[bench\]\]} $text] [regexp {\-\-top build/report/n5/chrys.spice} $text]
} -result {0 1 1 1 0 1 1}

test stages-config-no-ring {a configuration without the ring's cell is refused} -body {
    stages::config_text 3 [stages::slurp [case stages_config_no_ring.toml]]
} -returnCodes error -result {the configuration has 0 cells named chrys_ring, expected one}

cleanupTests
