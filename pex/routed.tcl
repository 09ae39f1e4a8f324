#!/usr/bin/env tclsh
# Routed Verilog of the sequencer to a SPICE subcircuit of sky130_fd_sc_hd cells, with the SPEF's wire capacitance

namespace eval routed {
    # pin order of the subcircuit, as spice/chrys.spice instantiates it
    variable ports {ICLK ENL SUPOK GATE FILT READY}
    variable supplies {VPWR VDD VPB VDD VGND VSS VNB VSS}
}

# Verilog identifiers: an escaped name runs to the next white space
proc routed::tokens {text} {
    regsub -all {//[^\n]*} $text { } text
    regsub -all {/\*.*?\*/} $text { } text
    set tokens {}
    set index 0
    set length [string length $text]
    while {$index < $length} {
        set char [string index $text $index]
        if {[string is space $char]} {
            incr index
        } elseif {$char eq "\\"} {
            regexp {\A\\(\S+)} [string range $text $index end] -> name
            lappend tokens $name
            incr index [expr {[string length $name] + 1}]
        } elseif {[regexp {\A[A-Za-z0-9_$'\[\]]+} [string range $text $index end] word]} {
            lappend tokens $word
            incr index [string length $word]
        } else {
            lappend tokens $char
            incr index
        }
    }
    return $tokens
}

# whole text of a file
proc routed::read_text {path} {
    set file [open $path]
    set text [read $file]
    close $file
    return $text
}

# module name, its ports, its instances (name cell {pin net ...}) and its assigns
proc routed::read_verilog {path} {
    set tokens [tokens [read_text $path]]

    set start [lsearch -exact $tokens module]
    set end [lsearch -exact $tokens endmodule]
    if {$start < 0 || $end < $start} {
        error "$path: no module ... endmodule"
    }
    set module [lindex $tokens $start+1]
    set statements {}
    set statement {}
    foreach token [lrange $tokens $start+2 $end-1] {
        if {$token eq ";"} {
            lappend statements $statement
            set statement {}
        } else {
            lappend statement $token
        }
    }
    if {[llength $statement] > 0} {
        error "$path: statement without a semicolon: [join $statement]"
    }

    set ports [lmap token [lindex $statements 0] {
        if {$token in {( ) ,}} continue
        set token
    }]
    set instances {}
    set assigns {}
    foreach statement [lrange $statements 1 end] {
        set keyword [lindex $statement 0]
        if {$keyword in {input output inout wire}} continue
        if {$keyword eq "assign"} {
            if {[llength $statement] != 4 || [lindex $statement 2] ne "="} {
                error "$path: unexpected assign: [join $statement]"
            }
            lappend assigns [lindex $statement 1] [lindex $statement 3]
            continue
        }
        lassign $statement cell name open
        if {$open ne "("} {
            error "$path: unexpected statement: [join $statement]"
        }
        set pins {}
        set rest [lrange $statement 3 end-1]
        while {[llength $rest] > 0} {
            set rest [lassign $rest dot pin open]
            if {$dot eq ","} {
                set rest [lassign [list $pin $open {*}$rest] dot pin open]
            }
            if {$dot ne "." || $open ne "("} {
                error "$path: unexpected connection in $name: [join $statement]"
            }
            if {[lindex $rest 0] eq ")"} {
                set net {}
                set rest [lrange $rest 1 end]
            } else {
                set rest [lassign $rest net close]
                if {$close ne ")"} {
                    error "$path: unexpected connection of $pin in $name"
                }
            }
            dict set pins $pin $net
        }
        lappend instances [list $name $cell $pins]
    }
    return [dict create module $module ports $ports instances $instances assigns $assigns]
}

# the pins of every .subckt in a SPICE file
proc routed::read_subckts {path} {
    set text [read_text $path]
    regsub -all {\n\+} $text { } text
    set subckts {}
    foreach line [split $text \n] {
        if {[string match -nocase .subckt* $line]} {
            set words [regexp -all -inline {\S+} $line]
            set pins [lmap word [lrange $words 2 end] {
                if {[string first = $word] >= 0} break
                set word
            }]
            dict set subckts [lindex $words 1] $pins
        }
    }
    return $subckts
}

# the text of every .subckt in a SPICE file, from its .subckt line to its .ends
proc routed::read_subckt_texts {path} {
    set lines [split [read_text $path] \n]
    set texts {}
    set name {}
    foreach line $lines {
        if {[string match -nocase .subckt* $line]} {
            set name [lindex [regexp -all -inline {\S+} $line] 1]
            set text {}
        }
        if {$name ne ""} {
            lappend text $line
            if {[string match -nocase .ends* $line]} {
                dict set texts $name [join $text \n]
                set name {}
            }
        }
    }
    return $texts
}

# total capacitance to ground of each net in farads, coupling taken as to ground
proc routed::read_spef {path} {
    set lines [split [read_text $path] \n]

    set names {}
    set unit {}
    set caps {}
    set net {}
    set section {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        switch -glob -- [lindex $words 0] {
            *C_UNIT {
                set scale [dict create F 1 PF 1e-12 FF 1e-15 NF 1e-9 UF 1e-6]
                if {![dict exists $scale [string toupper [lindex $words 2]]]} {
                    error "$path: unknown capacitance unit: $line"
                }
                set unit [expr {[lindex $words 1] * [dict get $scale [string toupper [lindex $words 2]]]}]
            }
            *NAME_MAP {set section names}
            *D_NET {
                if {$unit eq ""} {
                    error "$path: *D_NET before *C_UNIT"
                }
                set net [string map {\\ {}} [lindex $words 1]]
                if {[dict exists $names $net]} {
                    set net [dict get $names $net]
                }
                dict set caps $net 0.0
                set section {}
            }
            *CAP {set section caps}
            *END {set net {}; set section {}}
            *CONN - *RES - *INDUC {set section {}}
            default {
                if {$section eq "names" && [llength $words] == 2} {
                    dict set names [lindex $words 0] [string map {\\ {}} [lindex $words 1]]
                } elseif {$section eq "caps" && [llength $words] in {3 4}} {
                    set value [lindex $words end]
                    if {![string is double -strict $value] || $value < 0} {
                        error "$path: bad capacitance: $line"
                    }
                    dict set caps $net [expr {[dict get $caps $net] + $value * $unit}]
                } elseif {$section eq "caps" && [llength $words] > 0} {
                    error "$path: unparsed capacitance line: $line"
                }
            }
        }
    }
    if {$unit eq ""} {
        error "$path: no *C_UNIT"
    }
    return $caps
}

proc routed::spice_name {name} {
    regsub -all {[^A-Za-z0-9_]} $name _ name
    return $name
}

# the SPICE node of a Verilog net, through its assigns; a port keeps its upper-case pin name
proc routed::node {stateVar net} {
    variable ports
    upvar 1 $stateVar state
    set alias [dict get $state alias]
    for {set depth 0} {[dict exists $alias $net] && $depth < 100} {incr depth} {
        set net [dict get $alias $net]
    }
    if {[dict exists $state node_of $net]} {
        return [dict get $state node_of $net]
    }
    if {[string toupper $net] in $ports} {
        set node [string toupper $net]
    } else {
        set node [spice_name $net]
    }
    if {$node in [dict get $state nodes]} {
        error "two nets become the SPICE node $node"
    }
    dict lappend state nodes $node
    dict set state node_of $net $node
    return $node
}

# the SPICE text of the subcircuit
proc routed::convert {verilog kit_spice {spef {}}} {
    variable ports
    variable supplies
    set design [read_verilog $verilog]
    set subckts [read_subckts $kit_spice]

    set module_ports [lsort [string toupper [dict get $design ports]]]
    if {$module_ports ne [lsort $ports]} {
        error "$verilog: ports [dict get $design ports], expected [string tolower $ports]"
    }

    # nets joined by assign share the name of the one that is a port
    set alias {}
    foreach {left right} [dict get $design assigns] {
        if {[string toupper $right] in $ports} {
            lassign [list $right $left] left right
        }
        dict set alias $right $left
    }

    set state [dict create alias $alias node_of {} nodes {}]
    foreach port $ports {node state [string tolower $port]}

    set lines {}
    foreach instance [dict get $design instances] {
        lassign $instance name cell pins
        if {![dict exists $subckts $cell]} {
            error "$verilog: cell $cell of $name is not in $kit_spice"
        }
        set connections {}
        foreach pin [dict get $subckts $cell] {
            if {[dict exists $supplies $pin]} {
                lappend connections [dict get $supplies $pin]
            } elseif {[dict exists $pins $pin] && [regexp {^\d*'[bhd]} [dict get $pins $pin]]} {
                error "$verilog: pin $pin of $name is tied to a constant, where the flow places a tie cell"
            } elseif {[dict exists $pins $pin] && [dict get $pins $pin] ne ""} {
                lappend connections [node state [dict get $pins $pin]]
            } elseif {[regexp {^(Q|Q_N|X|Y|HI|LO|COUT|SUM|GCLK)$} $pin]} {
                lappend connections [spice_name ${name}_$pin]_open
            } else {
                error "$verilog: input $pin of $name ($cell) is not connected"
            }
        }
        dict for {pin net} $pins {
            if {$pin ni [dict get $subckts $cell]} {
                error "$verilog: $cell has no pin $pin ($name)"
            }
        }
        lappend lines "X[spice_name $name] [join $connections] $cell"
    }

    # wire capacitance, each net's total to VSS
    if {$spef ne ""} {
        set count 0
        dict for {net cap} [read_spef $spef] {
            if {![dict exists $state node_of $net] && ![dict exists $alias $net]} {
                error "$spef: net $net is not in $verilog"
            }
            if {$cap > 0} {
                lappend lines [format "C%d %s VSS %.4gf" [incr count] [node state $net] [expr {$cap * 1e15}]]
            }
        }
    }

    # The kit's cells go along, because signoff includes a netlist as it is.
    set texts [read_subckt_texts $kit_spice]
    set cells [lsort -unique [lmap instance [dict get $design instances] {lindex $instance 1}]]
    set definitions [lmap cell $cells {dict get $texts $cell}]

    return [join [list ".subckt [dict get $design module] [join $ports] VDD VSS" {*}$lines ".ends" \
        "" "* the kit's cells" {*}$definitions] \n]\n
}

# a SPICE file with the files it includes, a few levels deep
proc routed::read_spice {path {depth 0}} {
    if {$depth > 4} {
        error "$path: includes nest too deep"
    }
    set text [read_text $path]
    set lines {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.include\s+"?([^"\s]+)"?} $line -> name]} {
            set name [file join [file dirname $path] $name]
            lappend lines {*}[split [read_spice $name [expr {$depth + 1}]] \n]
        } else {
            lappend lines $line
        }
    }
    return [join $lines \n]
}

# what differs between a SPICE netlist and the routed Verilog in ports or cells, empty if nothing
proc routed::compare {spice verilog} {
    variable ports
    set text [read_spice $spice]
    regsub -all {\n\+} $text { } text
    set pins {}
    set cells {}
    set inside 0
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[string match -nocase .subckt [lindex $words 0]] && [lindex $words 1] eq "chrys_seq"} {
            set pins [lrange $words 2 end]
            set inside 1
        } elseif {$inside && [string match -nocase .ends* [lindex $words 0]]} {
            set inside 2
            break
        } elseif {$inside && [string match -nocase x* [lindex $words 0]]} {
            lappend cells [lindex $words end]
        }
    }
    if {$inside != 2} {
        return "no .subckt chrys_seq ... .ends in $spice"
    }
    if {$pins ne [list {*}$ports VDD VSS]} {
        return "chrys_seq ports are $pins, expected $ports VDD VSS"
    }
    set verilog_cells [lmap instance [dict get [read_verilog $verilog] instances] {lindex $instance 1}]
    if {[lsort $cells] ne [lsort $verilog_cells]} {
        return "chrys_seq in $spice has [llength $cells] cells against [llength $verilog_cells] in $verilog"
    }
    return {}
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] ni {3 4}} {
        puts stderr "usage: tclsh pex/routed.tcl VERILOG KIT_SPICE OUTPUT ?SPEF?"
        exit 2
    }
    lassign $argv verilog kit_spice output spef
    if {[catch {routed::convert $verilog $kit_spice $spef} text]} {
        puts stderr "routed: $text"
        exit 1
    }
    file mkdir [file dirname $output]
    set file [open $output w]
    puts -nonewline $file "* [file tail $verilog] as sky130_fd_sc_hd cells\n$text"
    close $file
}
