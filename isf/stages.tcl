# Rings of N stages for the ISF against N: tclsh isf/stages.tcl [N ...] writes build/report/nN/

namespace eval stages {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

proc stages::slurp {path} {
    if {![file readable $path]} {error "cannot read $path"}
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc stages::write {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc stages::replace_once {text old new what} {
    set first [string first $old $text]
    if {$first < 0} {error "$what: not found"}
    if {[string first $old $text [expr {$first + 1}]] >= 0} {error "$what: found more than once"}
    return [string replace $text $first [expr {$first + [string length $old] - 1}] $new]
}

# Statements with their continuation lines kept
proc stages::statements {lines} {
    set result {}
    foreach line $lines {
        if {[string index $line 0] eq "+" && [llength $result] > 0} {
            lset result end "[lindex $result end]\n$line"
        } else {
            lappend result $line
        }
    }
    return $result
}

proc stages::ports {count} {
    set ports {}
    foreach side {P N} {
        for {set k 0} {$k < $count} {incr k} {lappend ports $side$k}
    }
    return $ports
}

# Stage k takes the outputs of stage k-1, and stage 0 those of the last stage crossed
proc stages::stage_line {k count} {
    set last [expr {$count - 1}]
    if {$k == 0} {
        set inputs "N$last P$last"
    } else {
        set inputs "P[expr {$k - 1}] N[expr {$k - 1}]"
    }
    return "XSTAGE$k $inputs P$k N$k VBN VBP VDD VSS TAIL$k chrys_delay"
}

# The converter's input load on P0 and N0 moved to node pair k, each dummy tail on a net of its own
proc stages::dummy_lines {template k} {
    set result {}
    foreach statement $template {
        regsub {^(XMD[AB])0([PNT]) } $statement "\\1$k\\2 " statement
        set words [split [lindex [split $statement \n] 0] " "]
        set name [lindex $words 0]
        set nodes [lmap node [lrange $words 1 4] {
            switch -regexp -- $node {
                {^P0$} {set node P$k}
                {^N0$} {set node N$k}
                {^net\d+$} {set node "dummy_[string index $name 3]$k"}
                default {set node}
            }
        }]
        set rest [string range $statement [string length [join [lrange $words 0 4] " "]] end]
        lappend result "[join [concat $name $nodes]]$rest"
    }
    return $result
}

# xschem's netlist of chrys_ring as {count template delay}: the stage count, the dummy devices
# on P0 and N0, and the chrys_delay subcircuit as written. A ring wired otherwise is an error.
proc stages::read_ring {path} {
    set lines [split [slurp $path] \n]
    set head [lsearch -regexp $lines {^\*\*\.subckt chrys_ring }]
    set tail [lsearch -regexp $lines {^\*\*\.ends}]
    if {$head < 0 || $tail < $head} {error "$path holds no chrys_ring subcircuit"}
    set delay [lrange $lines $tail+1 end]
    set first [lsearch -regexp $delay {^\.subckt chrys_delay }]
    set last [lsearch -regexp $delay {^\.ends}]
    if {$first < 0 || $last < $first} {error "$path holds no chrys_delay subcircuit"}

    set stages {}
    set dummies {}
    foreach statement [statements [lrange $lines $head+1 $tail-1]] {
        if {[regexp {^XSTAGE} $statement]} {
            lappend stages $statement
        } elseif {[regexp {^XMD[AB](\d+)[PNT] } $statement -> index]} {
            dict lappend dummies $index $statement
        } elseif {![regexp {^\*} $statement]} {
            error "unexpected line in chrys_ring: [lindex [split $statement \n] 0]"
        }
    }
    set count [llength $stages]
    if {$count < 2} {error "$path has $count stages"}
    for {set k 0} {$k < $count} {incr k} {
        if {[lindex $stages $k] ne [stage_line $k $count]} {
            error "stage $k of $path reads \"[lindex $stages $k]\", not \"[stage_line $k $count]\""
        }
    }
    set expected {}
    for {set k 0} {$k < $count - 1} {incr k} {lappend expected $k}
    if {[lsort -integer [dict keys $dummies]] ne $expected} {
        error "$path has dummy loads on nodes [lsort [dict keys $dummies]], expected [join $expected {, }]"
    }
    set template [dict get $dummies 0]
    if {[llength $template] != 6} {error "$path has [llength $template] dummy devices on P0 and N0, expected 6"}
    dict for {k group} $dummies {
        set typed [lsort [lmap line [dummy_lines $template $k] {regsub -all {\mdummy_[AB]\d+\M} $line X}]]
        set given [lsort [lmap line $group {regsub -all {\mnet\d+\M} $line X}]]
        if {$typed ne $given} {error "dummy loads on node pair $k of $path differ from those on P0 and N0"}
    }
    return [dict create count $count template $template delay [join [lrange $delay $first $last] \n]]
}

proc stages::ring_text {count ring source} {
    set text "* chrys_ring at $count stages, typed out from $source\n"
    append text ".subckt chrys_ring [join [ports $count]] VBN VBP VBD VDD VSS\n"
    for {set k 0} {$k < $count} {incr k} {append text [stage_line $k $count]\n}
    # every node pair but the last, which drives the converter, carries its input load
    for {set k 0} {$k < $count - 1} {incr k} {
        append text [join [dummy_lines [dict get $ring template] $k] \n]\n
    }
    append text ".ends\n\n[dict get $ring delay]\n.end\n"
    return $text
}

# The top level with the ring of N stages and the converter on its last node pair
proc stages::top_text {count top} {
    set last [expr {$count - 1}]
    set text [replace_once $top "xring P0 P1 P2 P3 N0 N1 N2 N3 VBNR VBPR VBD VDD VSS chrys_ring" \
        "xring [join [ports $count]] VBNR VBPR VBD VDD VSS chrys_ring" "the ring in the top level"]
    set text [replace_once $text "xd2s P3 N3 " "xd2s P$last N$last " "the converter in the top level"]
    return "* CHRYS top level with a ring of $count stages\n[string range $text [string first \n $text]+1 end]"
}

# The project's configuration up to its benches, with the ring on the typed netlist in place of
# its layout, and the pn bench run with two simulations at once
proc stages::config_text {count project} {
    set benches [string first "\n\[\[bench\]\]" $project]
    if {$benches < 0} {error "the configuration has no bench"}
    set head [regsub {(\n#[^\n]*)+$} [string trim [string range $project 0 $benches-1]] {}]
    set kept {}
    set dropped 0
    foreach block [split [regsub -all {\n\s*\n} $head \x00] \x00] {
        if {[regexp {\[\[cell\]\]} $block] && [regexp -line {^name\s*=\s*"chrys_ring"\s*$} $block]} {
            incr dropped
            continue
        }
        lappend kept $block
    }
    if {$dropped != 1} {error "the configuration has $dropped cells named chrys_ring, expected one"}
    set text [string trim [join $kept \n\n]]
    if {![regexp -line -indices {^include\s*=.*$} $text where]} {error "the configuration includes no limits"}
    set end [lindex $where 1]
    set text "[string range $text 0 $end]\nname = \"chrys-n$count\"[string range $text $end+1 end]"
    return [string map [list @N@ $count @TEXT@ $text] {# pn bench on a ring of @N@ stages, typed from its schematic, the rest as in signoff/chrys.toml
@TEXT@

[[cell]]
name = "chrys_ring"
schematic = "build/report/n@N@/chrys_ring.spice"

[[bench]]
name = "pn"
command = "tclsh isf/extract.tcl --top build/report/n@N@/chrys.spice --jobs 2"
cell = ["chrys_mirror", "chrys_bias", "chrys_ring", "chrys_d2s", "chrys_supply", "chrys_seq", "chrys_driver"]
minutes = 60
}]
}

proc stages::main {argv} {
    variable root
    if {[llength $argv] == 0} {set argv {3 4 5}}
    set out [file join $root build report]
    set ring [read_ring [file join $root build xschem chrys_ring.spice]]
    set top [slurp [file join $root spice chrys.spice]]
    set project [slurp [file join $root signoff chrys.toml]]
    foreach count $argv {
        if {![string is integer -strict $count] || $count < 3} {
            error "a ring needs an integer of 3 or more stages, got \"$count\""
        }
        write [file join $out n$count chrys_ring.spice] [ring_text $count $ring build/xschem/chrys_ring.spice]
        write [file join $out n$count chrys.spice] [top_text $count $top]
        write [file join $out n$count pn.toml] [config_text $count $project]
    }
    puts "wrote rings of [join $argv {, }] stages to $out"
}

if {[file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch {stages::main $argv} message]} {
        puts stderr "error: $message"
        exit 1
    }
}
