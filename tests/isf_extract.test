# Netlist reading, rawfiles and bench copies of the ISF extractor
package require tcltest 2
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root isf extract.tcl]
set cases [file join $root tests cases]
set scratch [makeDirectory isf_extract]
set pi [expr {acos(-1.0)}]

proc design {top} {
    set ::env(SIGNOFF_NETLIST) [file join $::cases isf_cells.spice]
    set extract::top [file join $::cases $top]
    set extract::work $::scratch
    extract::load_design
}

# Binary rawfile as ngspice writes it, one real column a vector
proc write_raw {path names columns} {
    set channel [open $path wb]
    puts -nonewline $channel "Title: test\nPlotname: Transient Analysis\nFlags: real\n"
    puts -nonewline $channel "No. Variables: [llength $names]\nNo. Points: [llength [lindex $columns 0]]\nVariables:\n"
    set index 0
    foreach name $names {
        puts -nonewline $channel "\t$index\t$name\tvoltage\n"
        incr index
    }
    puts -nonewline $channel "Binary:\n"
    for {set k 0} {$k < [llength [lindex $columns 0]]} {incr k} {
        foreach column $columns {puts -nonewline $channel [binary format q [lindex $column $k]]}
    }
    close $channel
}

proc ring_raw {path frequency amplitude} {
    set times {}
    set p2 {}
    set n2 {}
    for {set k 0} {$k <= 6000} {incr k} {
        set t [expr {$k * 10e-12}]
        lappend times $t
        lappend p2 [expr {0.9 + $amplitude * sin(2 * $::pi * $frequency * $t)}]
        lappend n2 [expr {0.9 - $amplitude * sin(2 * $::pi * $frequency * $t)}]
    }
    write_raw $path {time v(a_p2) v(a_n2)} [list $times $p2 $n2]
}

# Netlist reading
test statements-subckt {xschem's commented .subckt comes back, continuations join} {
    set lines [extract::statements [file join $cases isf_cells.spice]]
    list [lindex $lines 0] [string match {xmdummy *nf=2 mult=1 m=1} [lindex $lines 5]]
} {{.subckt chrys_ring p0 p1 p2 p3 n0 n1 n2 n3 vbn vbp vbd vdd vss} 1}
test element-spaces {spaces around = and a trailing comment} {
    set library [extract::subcircuits [file join $cases isf_cells.spice]]
    set body [lindex [dict get $library chrys_delay] 1]
    list [lrange [extract::element [lindex $body 4]] 0 2] [lindex [extract::element [lindex $body end]] 1]
} {{xmln {outn vbp vdd vdd} sky130_fd_pr__pfet_01v8} {outp vss}}
test flatten-ring {ngspice names of the ring devices in copy a} {
    design isf_top.spice
    set devices [extract::ring_devices a]
    set first [lindex $devices 0]
    list [llength $devices] [dict get $first name] [dict get $first nodes]
} {29 xa_ring.xstage0.xminp {a_n0 a_n3 xa_ring.xstage0.tail 0}}
test flatten-crossover {stage 0 takes its inputs from stage 3 crossed} {
    design isf_top.spice
    set inputs {}
    foreach device [lrange [extract::ring_devices a] 0 1] {lappend inputs [lindex [dict get $device nodes] 1]}
    set inputs
} {a_n3 a_p3}
test node-names {ring ports as bench nets} {
    design isf_top.spice
    list [extract::node b p0] [extract::node b vdd] [extract::node b vss] [extract::node b vbn]
} {b_p0 vdd 0 b_vbn}
test two-rings {a second ring instance is refused} -body {
    design isf_top_two_rings.spice
} -returnCodes error -match glob -result {*chrys_ring 2 times*}
test missing-cell {a netlist without the bias is refused} -body {
    set ::env(SIGNOFF_NETLIST) [file join $cases isf_top.spice]
    set extract::top [file join $cases isf_top.spice]
    set extract::work $scratch
    extract::load_design
} -returnCodes error -match glob -result {*holds no chrys_ring*}

test group-fingers {identical fingers on the same nets count once} {
    set devices {}
    foreach areas {ad=0.58 ad=0.29 ad=0.29} {
        lappend devices [dict create name x nodes {a_p0 a_n3 t 0} model sky130_fd_pr__nfet_01v8 \
            parameters [list w=2 l=0.15 $areas]]
    }
    lappend devices [dict create name y nodes {a_p0 a_n3 t 0} model sky130_fd_pr__nfet_01v8 parameters {w=4 l=0.15}]
    lmap device [extract::group $devices] {dict get $device count}
} {3 1}

test effective-tail {a tail current splits by the pair's source conductances} {
    # M1 on N0 carries three times the conductance of M2 on P0, so the tail
    # sees 3/4 of ISF(N0) and 1/4 of ISF(P0)
    set stage [list [dict create nodes {n0 p3 t 0}] [dict create nodes {p0 n3 t 0}] \
        [dict create nodes {t vbn 0 0}] [dict create nodes {n0 n0 vdd vdd}]]
    set noise [list [list {drain 0.1 source 3.0}] [list {drain 0.1 source 1.0}] \
        [list {drain 0.0 source 2.0}] [list {drain 1.0 source 1.0}]]
    set isf_of [dict create n0 {1.0} p0 {-1.0} 0 {0.0} vdd {0.0} vbn {0.0}]
    extract::effective $stage $noise $isf_of 1
} {-0.5 1.5 -0.5 -1.0}

# Bench copies
test copy-injection {the charge goes into P0 of its own copy} {
    design isf_top.spice
    set line [lsearch -inline [extract::copy b drop 1.0 enable high inject {1e-15 1e-9}] ib_inj*]
    regexp {^ib_inj 0 b_p0 pulse\(0 (\S+) } $line -> current
    expr {abs($current * 10e-12 - 1e-15) < 1e-21}
} 1
test copy-offset {a VBN offset reaches the ring alone} {
    design isf_top.spice
    set lines [extract::copy c vbn 0.01]
    list [lsearch -inline $lines vc_vbn*] [lindex [lsearch -inline $lines xc_ring*] 9] \
        [lindex [lsearch -inline $lines xc_bias*] 4]
} {{vc_vbn c_vbn_ring c_vbn dc 0.010000} c_vbn_ring c_vbn}
test copy-control {the control source hangs on VDD} {
    design isf_top.spice
    lsearch -inline [extract::copy a drop 0.95] va_ctl*
} {va_ctl vdd a_vcs dc 0.950000 ac 1}
test state-copies {stored voltages of copy a start copy b} {
    set vectors [dict create time {0 1e-9} a_p0 {0.8 1.0} xa_ring.xstage0.tail {0.2 0.4} a_enb {0 0}]
    extract::state $vectors 0.5e-9 {a b}
} {{.ic v(a_p0)=0.900000} {.ic v(b_p0)=0.900000} {.ic v(xa_ring.xstage0.tail)=0.300000} {.ic v(xb_ring.xstage0.tail)=0.300000}}

# Rawfiles
test raw-frequency {a 400 MHz ring} {
    design isf_top.spice
    set path [file join $scratch ring.raw]
    ring_raw $path 400e6 0.4
    set f [extract::frequency [extract::rawfile $path] a]
    expr {abs($f / 400e6 - 1.0) < 1e-4}
} 1
test raw-frequency-double {twice the frequency is not mistaken} {
    design isf_top.spice
    set path [file join $scratch ring.raw]
    ring_raw $path 800e6 0.4
    set f [extract::frequency [extract::rawfile $path] a]
    expr {abs($f / 400e6 - 1.0) < 1e-2}
} 0
test raw-resting {a ring resting at balance is refused} -body {
    design isf_top.spice
    set path [file join $scratch rest.raw]
    ring_raw $path 400e6 1e-12
    extract::frequency [extract::rawfile $path] a
} -returnCodes error -match glob -result {*did not oscillate*}
test raw-missing {no rawfile} -body {
    extract::rawfile [file join $scratch absent.raw]
} -returnCodes error -match glob -result {*wrote no*}
test raw-garbled {a text file in place of the rawfile} -body {
    extract::rawfile [file join $cases isf_garbled.txt]
} -returnCodes error -match glob -result {*not a binary rawfile*}
test raw-truncated {a rawfile cut short} -body {
    set path [file join $scratch ring.raw]
    ring_raw $path 400e6 0.4
    set channel [open $path rb]
    set data [read $channel]
    close $channel
    set channel [open $path wb]
    puts -nonewline $channel [string range $data 0 end-100]
    close $channel
    extract::rawfile $path
} -returnCodes error -match glob -result {*truncated*}
test noise-garbled {a noise file with a damaged number} -body {
    set path [file join $scratch noise.txt]
    set channel [open $path w]
    puts $channel "1e6 1.3e-11\n1e7 5.3e-1l"
    close $channel
    extract::noise_file $path
} -returnCodes error -match glob -result {*holds*}

# Command exit status
test command-environment {without signoff's variables the command fails} {
    set saved [array get ::env SIGNOFF_*]
    foreach name [array names ::env SIGNOFF_*] {unset ::env($name)}
    set code [catch {exec [info nameofexecutable] [file join $root isf extract.tcl] 2>@1} output]
    array set ::env $saved
    list $code [string match {*SIGNOFF_HEADER is not set*} $output]
} {1 1}
test command-netlist {a missing netlist fails} {
    set saved [array get ::env SIGNOFF_*]
    array set ::env [list SIGNOFF_HEADER [file join $cases isf_top.spice] SIGNOFF_NETLIST [file join $scratch absent.spice] \
        SIGNOFF_DIR $scratch SIGNOFF_VDD 1.8]
    set code [catch {exec [info nameofexecutable] [file join $root isf extract.tcl] 2>@1} output]
    foreach name [array names ::env SIGNOFF_*] {unset ::env($name)}
    array set ::env $saved
    list $code [string match {*SIGNOFF_NETLIST points to*} $output]
} {1 1}

removeDirectory isf_extract
cleanupTests
