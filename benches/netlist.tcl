# SPICE netlist reader shared by the off and pn benches

namespace eval netlist {
    # x instances of these models are devices, not subcircuits to open
    variable leaves {sky130_fd_pr__* sky130_fd_sc_*}
}

# Statements of one file in lower case, continuations joined, comments dropped.
# xschem comments out the top cell's .subckt and .ends, so those come back.
proc netlist::statements {path} {
    if {![file readable $path]} {
        error "cannot read netlist $path"
    }
    set channel [open $path r]
    set text [string tolower [read $channel]]
    close $channel

    set result {}
    set control 0
    set number 0
    foreach line [split $text \n] {
        incr number
        regsub {^\*\*(\.subckt|\.ends)} $line {\1} line
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        if {[regexp {^\.control\M} $line]} {set control 1; continue}
        if {[regexp {^\.endc\M} $line]} {set control 0; continue}
        if {$control} continue
        regsub {\s*(;|\s\$\s).*$} $line {} line
        regsub -all {\s*=\s*} $line {=} line
        if {[string index $line 0] eq "+"} {
            if {[llength $result] == 0} {
                error "continuation without a line before it at $path:$number"
            }
            lset result end "[lindex $result end] [string trim [string range $line 1 end]]"
        } else {
            lappend result $line
        }
    }
    return $result
}

# Words of a statement, with quoted and braced expressions kept whole
proc netlist::words {line} {
    set words {}
    set word ""
    set depth 0
    set quote ""
    foreach char [split $line ""] {
        if {$quote ne ""} {
            append word $char
            if {$char eq $quote} {set quote ""}
            continue
        }
        switch -- $char {
            ' - \" {set quote $char}
            "\{" - ( {incr depth}
            "\}" - ) {
                incr depth -1
                if {$depth < 0} {error "unbalanced \"$char\" in \"$line\""}
            }
        }
        if {[string is space $char] && $depth == 0} {
            if {$word ne ""} {lappend words $word}
            set word ""
        } else {
            append word $char
        }
    }
    if {$quote ne ""} {error "unterminated $quote in \"$line\""}
    if {$depth != 0} {error "unbalanced brackets in \"$line\""}
    if {$word ne ""} {lappend words $word}
    return $words
}

# Element line as {name nodes rest parameters}: rest holds the model or value
proc netlist::element {line} {
    set words [words $line]
    set name [lindex $words 0]
    set plain {}
    set parameters {}
    foreach word [lrange $words 1 end] {
        if {[string first = $word] >= 0} {lappend parameters $word} else {lappend plain $word}
    }
    switch -- [string index $name 0] {
        x {set count [expr {[llength $plain] - 1}]}
        m {set count 4}
        q {set count 3}
        e - g {set count 4}
        default {set count 2}
    }
    if {$count < 1 || [llength $plain] < $count + ([string index $name 0] in {x m})} {
        error "\"$line\" has too few nodes for a [string index $name 0] element"
    }
    return [list $name [lrange $plain 0 $count-1] [lrange $plain $count end] $parameters]
}

# name -> {ports body} over all files. A cell may be defined in two files
# when both copies are equal, as xschem writes the delay cell into each parent.
proc netlist::load {paths} {
    set library [dict create]
    set origin [dict create]
    # files named by .include join the list, so a netlist may pull in another as it is
    for {set index 0} {$index < [llength $paths]} {incr index} {
        set path [lindex $paths $index]
        if {$index > 100} {error "more than 100 files through .include from [lindex $paths 0]"}
        set name ""
        foreach line [statements $path] {
            if {[catch {words $line} words]} {error "$words in $path"}
            switch -- [lindex $words 0] {
                .subckt {
                    if {$name ne ""} {
                        error "subcircuit [lindex $words 1] opens inside $name in $path"
                    }
                    set name [lindex $words 1]
                    if {$name eq ""} {error ".subckt without a name in $path"}
                    set ports {}
                    foreach word [lrange $words 2 end] {
                        if {[string first = $word] < 0 && $word ne "params:"} {lappend ports $word}
                    }
                    set body {}
                }
                .ends {
                    if {$name eq ""} {error ".ends without .subckt in $path"}
                    set cell [list $ports $body]
                    if {[dict exists $library $name] && [dict get $library $name] ne $cell} {
                        error "subcircuit $name differs between [dict get $origin $name] and $path"
                    }
                    dict set library $name $cell
                    dict set origin $name $path
                    set name ""
                }
                .include {
                    if {$name ne ""} {error ".include inside $name in $path"}
                    set included [string trim [lindex $words 1] {"'}]
                    if {$included eq ""} {error ".include without a file in $path"}
                    lappend paths [file join [file dirname $path] $included]
                }
                default {
                    if {$name eq ""} continue
                    if {[string index $line 0] ne "." && [catch {element $line} message]} {
                        error "$message in $path"
                    }
                    lappend body [join $words]
                }
            }
        }
        if {$name ne ""} {
            error "subcircuit $name has no .ends in $path"
        }
    }
    return $library
}

# Nodes through a port map, ground kept as 0 and other nodes given a prefix
proc netlist::map_nodes {nodes map prefix} {
    lmap node $nodes {
        if {[dict exists $map $node]} {
            dict get $map $node
        } elseif {$node in {0 gnd}} {
            string cat 0
        } else {
            string cat $prefix $node
        }
    }
}

proc netlist::port_map {library cell nodes path} {
    if {![dict exists $library $cell]} {
        error "unknown subcircuit $cell under $path"
    }
    set ports [lindex [dict get $library $cell] 0]
    if {[llength $ports] != [llength $nodes]} {
        error "$path connects [llength $nodes] nodes to $cell with [llength $ports] ports"
    }
    set map [dict create]
    foreach port $ports node $nodes {
        dict set map $port $node
    }
    return $map
}

proc netlist::is_leaf {model} {
    variable leaves
    foreach pattern $leaves {
        if {[string match $pattern $model]} {return 1}
    }
    return 0
}

# Kit devices under one instance, with ngspice's flattened names:
# a list of dicts with name, model, nodes and parameters
proc netlist::flatten {library cell nodes path} {
    set map [port_map $library $cell $nodes $path]
    set devices {}
    foreach line [lindex [dict get $library $cell] 1] {
        if {[string index $line 0] ne "x"} continue
        lassign [element $line] name terminals rest parameters
        set model [lindex $rest 0]
        set mapped [map_nodes $terminals $map "$path."]
        if {[dict exists $library $model]} {
            lappend devices {*}[flatten $library $model $mapped "$path.$name"]
        } elseif {[is_leaf $model]} {
            lappend devices [dict create name "$path.$name" model $model nodes $mapped parameters $parameters]
        } else {
            error "unknown subcircuit $model under $path"
        }
    }
    return $devices
}

# Every net inside one instance, for .save and .ic
proc netlist::nets {library cell nodes path} {
    set map [port_map $library $cell $nodes $path]
    set result {}
    foreach line [lindex [dict get $library $cell] 1] {
        if {[string index $line 0] eq "."} continue
        lassign [element $line] name terminals rest parameters
        set mapped [map_nodes $terminals $map "$path."]
        foreach node $mapped {
            if {[string match $path.* $node]} {lappend result $node}
        }
        set model [lindex $rest 0]
        if {[string index $name 0] eq "x" && [dict exists $library $model]} {
            lappend result {*}[nets $library $model $mapped "$path.$name"]
        }
    }
    return [lsort -unique $result]
}
