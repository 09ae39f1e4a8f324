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
    set lines [netlist::statements [file join $cases isf_cells.spice]]
    list [lindex $lines 0] [string match {xmdummy *nf=2 mult=1 m=1} [lindex $lines 5]]
} {{.subckt chrys_ring p0 p1 p2 p3 n0 n1 n2 n3 vbn vbp vbd vdd vss} 1}
test element-spaces {spaces around = and a trailing comment} {
    set library [netlist::load [list [file join $cases isf_cells.spice]]]
    set body [lindex [dict get $library chrys_delay] 1]
    list [lrange [netlist::element [lindex $body 4]] 0 2] [lindex [netlist::element [lindex $body end]] 1]
} {{xmln {outn vbp vdd vdd} sky130_fd_pr__pfet_01v8} {outp vss}}
test ring-order {ring nodes come from the ring's ports, P side first} {
    design isf_top.spice
    dict get $extract::design order
} {p0 p1 p2 p3 n0 n1 n2 n3}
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
} {b_p0 vdd 0 b_vbnr}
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
test copy-offset {a VBNR offset reaches the ring alone} {
    design isf_top.spice
    set lines [extract::copy c vbn 0.01]
    list [lsearch -inline $lines vc_vbn*] [lindex [lsearch -inline $lines xc_ring*] 9] \
        [lindex [lsearch -inline $lines xc_bias*] 5]
} {{vc_vbn c_vbnr_ring c_vbnr dc 0.010000} c_vbnr_ring c_vbnr}
test copy-control {the control source stands on VSS} {
    design isf_top.spice
    lsearch -inline [extract::copy a control 0.42] va_ctl*
} {va_ctl a_vcs 0 dc 0.420000 ac 1}
test copy-hold {a held FILT comes from VDD and the sequencer's pin is left open} {
    design isf_top.spice
    set held [extract::copy a control 0.42 enable high hold 1]
    set free [extract::copy a control 0.42]
    list [lsearch -inline $held va_filt*] [lindex [lsearch -inline $held xa_seq*] 5] \
        [lindex [lsearch -inline $held xa_bias*] 4] [lsearch -inline $free va_filt*] \
        [lindex [lsearch -inline $free xa_seq*] 5]
} {{va_filt a_filt 0 dc {vdd}} a_filt_seq a_filt {} a_filt}
test copy-nets {nets saved for a copy include FILT and the ring's inner nets} {
    design isf_top.spice
    set nets [extract::copy_nets a]
    list [expr {"a_filt" in $nets}] [expr {"xa_ring.xstage0.tail" in $nets}] [expr {"a_ready" in $nets}] \
        [expr {"vdd" in $nets || "0" in $nets}]
} {1 1 1 0}
test no-sequencer {a top level without the sequencer is refused} -body {
    set ::env(SIGNOFF_NETLIST) [file join $::cases isf_cells.spice]
    set extract::top [file join $::cases isf_top_no_sequencer.spice]
    set extract::work $::scratch
    extract::load_design
} -returnCodes error -match glob -result {*exactly one chrys_seq that drives FILT*}
test old-ports {the top level without READY is refused} -body {
    set ::env(SIGNOFF_NETLIST) [file join $::cases isf_cells.spice]
    set extract::top [file join $::cases off_cells.spice]
    set extract::work $::scratch
    extract::load_design
} -returnCodes error -match glob -result {*expected VDD VSS EN IREF VCTRL CLK READY}
test copy-alone {a copy without the sequencer holds FILT and leaves no sequencer net behind} {
    design isf_top.spice
    set lines [extract::copy b control 0.42 enable high hold 1 sequencer 0]
    list [lsearch -inline $lines vb_filt*] [llength [lsearch -all $lines xb_seq*]] [extract::held]
} {{vb_filt b_filt 0 dc {vdd}} 0 filt}
test state-copies {stored voltages of copy a start copy b, the sequencer's nets left out} {
    design isf_top.spice
    set vectors [dict create time {0 1e-9} a_p0 {0.8 1.0} xa_ring.xstage0.tail {0.2 0.4} a_enb {0 0} \
        a_filt {1.8 1.8} a_ready {0 1.8} xa_seq.bit0 {0 1.8}]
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

# FILT and the orbit
proc orbit_raw {path rise {stop 140e-9}} {
    set times {}
    set p2 {}
    set n2 {}
    set filt {}
    set change [expr {$rise + 2e-9}]
    for {set k 0} {$k <= round($stop / 10e-12)} {incr k} {
        set t [expr {$k * 10e-12}]
        set phase [expr {$t < $change ? 2 * $::pi * 390e6 * $t : 2 * $::pi * (390e6 * $change + 400e6 * ($t - $change))}]
        lappend times $t
        lappend p2 [expr {0.9 + 0.4 * sin($phase)}]
        lappend n2 [expr {0.9 - 0.4 * sin($phase)}]
        lappend filt [expr {$t < $rise ? 0.0 : min(1.8, 1.8 * ($t - $rise) / 0.2e-9)}]
    }
    write_raw $path {time v(a_p2) v(a_n2) v(a_filt)} [list $times $p2 $n2 $filt]
}
set ::env(SIGNOFF_VDD) 1.8

test filter-rise {FILT is found where it crosses half the supply} {
    design isf_top.spice
    set path [file join $scratch orbit.raw]
    orbit_raw $path 50e-9
    expr {abs([extract::filter_rise [extract::rawfile $path] a] - 50.1e-9) < 1e-12}
} 1
test filter-never {a run in which FILT never rises is refused} -body {
    design isf_top.spice
    set path [file join $scratch orbit.raw]
    orbit_raw $path 200e-9
    extract::filter_rise [extract::rawfile $path] a
} -returnCodes error -match glob -result {FILT of copy a never rises in the 140.0 ns run*}
test filter-missing {a run without FILT is refused} -body {
    design isf_top.spice
    set path [file join $scratch ring.raw]
    ring_raw $path 400e6 0.4
    extract::filter_rise [extract::rawfile $path] a
} -returnCodes error -match glob -result {the run holds no FILT of copy a}
test filter-frequency {the frequency comes from the periods after FILT, 400 MHz and not 390} {
    design isf_top.spice
    set path [file join $scratch orbit.raw]
    orbit_raw $path 50e-9
    set vectors [extract::rawfile $path]
    set after [expr {[extract::filter_rise $vectors a] + 4 * 2.5e-9}]
    expr {abs([extract::frequency $vectors a 1 $after] / 400e6 - 1.0) < 1e-4}
} 1
test filter-late {a run that ends too soon after FILT is refused} -body {
    design isf_top.spice
    set path [file join $scratch orbit.raw]
    orbit_raw $path 95e-9
    set vectors [extract::rawfile $path]
    extract::frequency $vectors a 1 [expr {[extract::filter_rise $vectors a] + 4 * 2.5e-9}]
} -returnCodes error -match glob -result {copy a makes 14 crossings after 105.1 ns, 21 needed}
test orbit-short {an orbit that ends too soon after FILT steers the search and is marked unsettled} {
    design isf_top.spice
    set extract::work $scratch
    orbit_raw [file join $scratch orbit_short.raw] 50e-9 95e-9
    orbit_raw [file join $scratch orbit_long.raw] 50e-9
    set short [extract::orbit_frequency orbit_short 0.3]
    set long [extract::orbit_frequency orbit_long 0.3]
    list [dict get $short settled] [expr {abs([dict get $short frequency] / 400e6 - 1.0) < 1e-3}] [dict get $long settled]
} {0 1 1}

# Frequency noise of the bias lines and the corner
proc ring_terms {name} {
    set channel [open [file join $::cases $name] r]
    set rows {}
    foreach line [split [read $channel] \n] {
        if {[string trim $line] eq "" || [string index $line 0] eq "#"} continue
        lappend rows [regexp -all -inline {\S+} $line]
    }
    close $channel
    return $rows
}
proc estimate {fm} {
    lassign [extract::generators [file join $::cases $fm]] white flicker
    extract::table [ring_terms pn_ring.txt] $white $flicker
}
proc relative {value expected tolerance} {
    expr {abs($value / $expected - 1.0) <= $tolerance}
}

test generators-split {white and flicker parts of the frequency noise} {
    lassign [extract::generators [file join $cases pn_fm_noise.txt]] white flicker
    list [relative [extract::value_at $white 1e6] 200.0 1e-6] [relative [extract::value_at $flicker 1e6] 80.0 1e-6] \
        [relative [extract::value_at $flicker 1e4] 8000.0 1e-6] [relative [extract::value_at $white 1e9] 200.0 1e-6]
} {1 1 1 1}
test generators-garbled {a damaged number} -body {
    extract::generators [file join $cases pn_fm_garbled.txt]
} -returnCodes error -match glob -result {*holds "1.0000o000e-03"}
test generators-short {a row shorter than the names} -body {
    extract::generators [file join $cases pn_fm_short_row.txt]
} -returnCodes error -match glob -result {*a row of 12 values under 13 names}
test generators-total {a run without its generators} -body {
    extract::generators [file join $cases pn_fm_total_only.txt]
} -returnCodes error -match glob -result {*holds no flicker generator}
test generators-missing {no output} -body {
    extract::generators [file join $scratch absent.txt]
} -returnCodes error -match glob -result {simulation wrote no*}

test table-1mhz {terms at 1 MHz: ring 100/f^2 and 1e7/f^3, bias lines 200 and 8e7/f Hz^2/Hz} {
    set row [lsearch -inline -exact -real -index 0 [estimate pn_fm_noise.txt] 1e6]
    lmap value [lrange $row 1 end] expected {1e-10 1e-11 1e-10 4e-11} {relative $value $expected 1e-6}
} {1 1 1 1}
test corner-known {(1e7 + 8e7 / 2) / (100 + 200 / 2) gives 250 kHz} {
    relative [extract::corner [estimate pn_fm_noise.txt]] 250e3 1e-3
} 1
test corner-ring-alone {the ring's own corner, 100 kHz, is not the answer} {
    set table [estimate pn_fm_noise.txt]
    set ring [isf::crossover [lmap row $table {lindex $row 0}] [lmap row $table {lindex $row 1}] [lmap row $table {lindex $row 2}]]
    list [relative $ring 100e3 1e-3] [relative [extract::corner $table] 100e3 0.5]
} {1 0}
test corner-bias-flicker {flicker of the bias lines moves the corner to 2.55 MHz, printed as missed} {
    set lines [extract::corner_lines [estimate pn_fm_flicker.txt]]
    list [lsearch -inline $lines corner_1f3_khz*] [lsearch -inline $lines {The 1/f^3 part*}]
} {{corner_1f3_khz = 2550.0} {The 1/f^3 part at 1 MHz is 2% ring flicker and 98% bias-line flicker.}}
test corner-above {a corner above the highest offset prints that offset} {
    set lines [extract::corner_lines {{1e6 1e-10 1e-9 0 0} {1e7 1e-12 1e-11 0 0}}]
    list [llength [lsearch -all $lines {*above the highest offset*}]] [lindex $lines end]
} {1 {corner_1f3_khz = 10000.0}}
test corner-below {a corner below the lowest offset prints that offset} {
    set lines [extract::corner_lines {{1e4 1e-6 1e-7 0 0} {1e5 1e-8 1e-10 0 0}}]
    list [llength [lsearch -all $lines {*below the lowest offset*}]] [lindex $lines end]
} {1 {corner_1f3_khz = 10.0}}

# Search, shared injection decks and the offset copies
proc with_orbits {law body} {
    set saved [list [info body extract::simulate] [info args extract::simulate] \
        [info body extract::orbit_frequency] [info args extract::orbit_frequency] \
        [info body extract::orbit_deck] [info args extract::orbit_deck]]
    set ::controls {}
    proc extract::simulate {decks} {}
    proc extract::orbit_deck {name control} {return $name}
    proc extract::orbit_frequency {name control} [format {
        lappend ::controls $control
        set f [expr {%s}]
        return [dict create name $name control $control frequency $f filter 60e-9 settled 1]
    } $law]
    set code [catch {uplevel 1 $body} result]
    lassign $saved body_s args_s body_f args_f body_d args_d
    proc extract::simulate $args_s $body_s
    proc extract::orbit_frequency $args_f $body_f
    proc extract::orbit_deck $args_d $body_d
    return -code $code $result
}

test search-secant {three grid orbits, then interpolated steps until one lies within 0.5%} {
    with_orbits {100e6 + 1.2e9 * $control - 1e9 * ($control - 0.3)**2} {
        set orbit [extract::search]
        list [expr {abs([dict get $orbit frequency] / 400e6 - 1.0) < 5e-3}] [lrange $::controls 0 2] \
            [expr {[llength $::controls] <= 5}]
    }
} {1 {0.25 0.35 0.45} 1}
test interpolate-grid {inverse quadratic interpolation on the ff_hot grid orbits} {
    set orbits [lmap v {0.25 0.35 0.45} f {370.16e6 455.07e6 531.94e6} {dict create control $v frequency $f}]
    format %.4f [extract::interpolate $orbits 0.5]
} 0.2839
test interpolate-outside {no bracket, so the secant's control stands} {
    set orbits [lmap v {0.25 0.35 0.45} f {410e6 455e6 532e6} {dict create control $v frequency $f}]
    extract::interpolate $orbits 0.2
} 0.2
test search-unsettled {an orbit at 400 MHz that has not settled stops the search} -body {
    with_orbits {400e6 + 1e9 * ($control - 0.35)} {
        proc extract::orbit_frequency {name control} {
            return [dict create name $name control $control frequency [expr {400e6 + 1e9 * ($control - 0.35)}] \
                filter 60e-9 settled 0]
        }
        extract::search
    }
} -returnCodes error -match glob -result {the orbit at V(VCTRL) = 0.3500 V runs at 400.00 MHz but has not settled*}
test search-outside {400 MHz beyond the reach stops the search} -body {
    with_orbits {100e6 + 100e6 * $control} {extract::search}
} -returnCodes error -match glob -result {400 MHz lies outside V(VCTRL) = 0.05 to 0.75 V}
test search-flat {two orbits at one frequency stop the search} -body {
    with_orbits {380e6} {extract::search}
} -returnCodes error -match glob -result {*run at the same frequency}

proc copies_raw {path tags frequency delays {stop 40e-9}} {
    set names {time}
    set columns {}
    set times {}
    for {set k 0} {$k <= round($stop / 5e-12)} {incr k} {lappend times [expr {$k * 5e-12}]}
    lappend columns $times
    foreach tag $tags delay $delays {
        lappend names "v(${tag}_p2)" "v(${tag}_n2)"
        set p2 {}
        set n2 {}
        foreach t $times {
            set x [expr {sin(2 * $::pi * $frequency * ($t - $delay))}]
            lappend p2 [expr {0.9 + 0.4 * $x}]
            lappend n2 [expr {0.9 - 0.4 * $x}]
        }
        lappend columns $p2 $n2
    }
    write_raw $path $names $columns
}

test injection-deck {a reference and one copy a phase share one transient, each copy charged at its own phase} {
    design isf_top.spice
    set saved [array get ::env PDK_ROOT]
    array set ::env [list SIGNOFF_HEADER [file join $cases isf_top.spice] PDK_ROOT /opt/pdk]
    set vectors [dict create time {0 10e-9} a_p0 {0.5 0.5} a_filt {1.8 1.8}]
    set path [extract::injection_deck inject_0 $vectors 4e-9 {0 1 2 3} 0.3 2e-15 2.5e-9]
    unset ::env(SIGNOFF_HEADER) ::env(PDK_ROOT)
    array set ::env $saved
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set starts [lmap {- start} [regexp -all -inline -line {^ik\d+_inj 0 k\d+_p0 pulse\(0 \S+ (\S+) } $text] {
        format %.1f [expr {$start * 1e12}]
    }]
    list [regexp -all -line {^\.ic v\((a|k\d+)_p0\)=0\.500000$} $text] $starts \
        [regexp -all -line {^tran } $text] [regexp {tran \S+ 1.68e-08 \S+ \S+\n.*\nwrite inject_0.raw} $text] \
        [regexp -all -line {^ia_inj} $text] [regexp -all -line {^\.options klu$} $text] [regexp -all -line {^xk\d+_seq} $text]
} {5 {306.5 384.6 462.8 540.9} 1 1 0 1 0}
test control-deck {the bias-line noise keeps the sequencer, the default solver and reltol=1e-4} {
    design isf_top.spice
    set saved [array get ::env PDK_ROOT]
    array set ::env [list SIGNOFF_HEADER [file join $cases isf_top.spice] PDK_ROOT /opt/pdk]
    set path [extract::control_deck 0.3 2.5e9 -0.7e9 {1e4 1e9}]
    unset ::env(SIGNOFF_HEADER) ::env(PDK_ROOT)
    array set ::env $saved
    set channel [open $path r]
    set text [read $channel]
    close $channel
    list [regexp -all -line {^\.options reltol=1e-4$} $text] [regexp -all -line {klu} $text] \
        [regexp -all -line {^xa_seq } $text] [regexp -all -line {^va_filt a_filt 0} $text]
} {1 0 1 1}
test injection-shifts {crossings of each phase's copy against the reference after the charge has recovered} {
    design isf_top.spice
    set extract::work $scratch
    copies_raw [file join $scratch inject_0.raw] {a k0 k1} 400e6 {0.0 -5e-12 10e-12}
    lmap shift [extract::injection_shifts inject_0 {0 1} 2.5e-9] {format %.5f $shift}
} [list [format %.5f [expr {2 * $pi * 5e-12 / 2.5e-9}]] [format %.5f [expr {-2 * $pi * 10e-12 / 2.5e-9}]]]
test gains {VBNR and VBPR gains from the offset copies' last periods against the reference's} {
    design isf_top.spice
    set extract::work $scratch
    set names {time}
    set columns {}
    set times {}
    for {set k 0} {$k <= 4000} {incr k} {lappend times [expr {$k * 10e-12}]}
    lappend columns $times
    foreach tag {a b c} f {400e6 390e6 404e6} {
        lappend names v(${tag}_p2) v(${tag}_n2)
        lappend columns [lmap t $times {expr {0.9 + 0.4 * sin(2 * $::pi * $f * $t)}}] \
            [lmap t $times {expr {0.9 - 0.4 * sin(2 * $::pi * $f * $t)}}]
    }
    write_raw [file join $scratch gains.raw] $names $columns
    lmap gain [extract::gains] {format %.3g [expr {$gain / 1e9}]}
} {-1 0.4}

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
