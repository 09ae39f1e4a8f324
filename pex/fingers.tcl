# Merge the parallel fingers of an extracted netlist into one multi-finger device each
#
# Magic extracts every finger of a kit transistor as a device of its own, which made the whole-circuit
# benches three times slower than on the schematic. Fingers with the same gate, bulk, model, width and
# length, and the same pair of source and drain nets in either order, become one device written as the
# schematic writes it (w the total width, nf the finger count), with each net's junction areas summed.
# Devices whose terminals all sit on one net are shorted dummies and are left out. Everything else is
# copied as it stands.

proc join_lines {path} {
    set channel [open $path]
    set lines {}
    foreach line [split [read $channel] \n] {
        if {[string match +* $line] && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    close $channel
    return $lines
}

proc is_mosfet {model} {
    return [regexp {^sky130_fd_pr__[np]fet_} $model]
}

proc merge {lines} {
    set out {}
    set groups [dict create]
    set order {}
    foreach line $lines {
        if {![regexp -nocase {^x} $line]} {
            if {[regexp -nocase {^\.ends} $line]} {
                foreach key $order {lappend out [device_line [dict get $groups $key]]}
                set groups [dict create]
                set order {}
            }
            lappend out $line
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        set model [lindex $fields 5]
        if {[llength $fields] < 6 || ![is_mosfet $model]} {
            lappend out $line
            continue
        }
        lassign $fields name drain gate source bulk
        set params [dict create ad 0 as 0 pd 0 ps 0]
        foreach field [lrange $fields 6 end] {
            if {![regexp {^(\w+)=(\S+)$} $field -> key value]} {
                error "unparsed parameter '$field' in: $line"
            }
            set key [string tolower $key]
            if {$key ni {ad as pd ps w l}} {error "parameter '$key' is not merged, in: $line"}
            dict set params $key [scale $value]
        }
        foreach key {w l} {
            if {![dict exists $params $key]} {error "no $key in: $line"}
        }
        if {$drain eq $gate && $gate eq $source && $source eq $bulk} continue

        set pair [lsort [list $drain $source]]
        set key [list $model $gate $bulk $pair [dict get $params w] [dict get $params l]]
        if {![dict exists $groups $key]} {
            lappend order $key
            dict set groups $key [dict create name $name ends $pair gate $gate bulk $bulk model $model \
                w [dict get $params w] l [dict get $params l] count 0 \
                area [dict create [lindex $pair 0] 0.0 [lindex $pair 1] 0.0] \
                perimeter [dict create [lindex $pair 0] 0.0 [lindex $pair 1] 0.0]]
        }
        set group [dict get $groups $key]
        dict incr group count
        foreach {net area perimeter} [list $drain [dict get $params ad] [dict get $params pd] \
                                          $source [dict get $params as] [dict get $params ps]] {
            dict set group area $net [expr {[dict get $group area $net] + $area}]
            dict set group perimeter $net [expr {[dict get $group perimeter $net] + $perimeter}]
        }
        dict set groups $key $group
    }
    if {[llength $order] > 0} {error "devices after the last .ends"}
    return $out
}

# engineering suffixes as Magic writes them
proc scale {value} {
    if {[string is double -strict $value]} {return $value}
    if {[regexp {^([-+0-9.eE]+)([kmunpf])$} $value -> number suffix]} {
        return [expr {$number * [dict get {k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15} $suffix]}]
    }
    error "unparsed value '$value'"
}

proc device_line {group} {
    lassign [dict get $group ends] drain source
    set count [dict get $group count]
    return [format "%s %s %s %s %s %s ad=%.6g pd=%.6g as=%.6g ps=%.6g w=%.6g l=%.6g nf=%d" \
        [dict get $group name] $drain [dict get $group gate] $source [dict get $group bulk] [dict get $group model] \
        [dict get $group area $drain] [dict get $group perimeter $drain] \
        [dict get $group area $source] [dict get $group perimeter $source] \
        [expr {[dict get $group w] * $count}] [dict get $group l] $count]
}

lassign $argv input output
set lines [merge [join_lines $input]]
set channel [open $output w]
puts $channel "* [file tail $input] with parallel fingers merged by pex/fingers.tcl"
puts $channel [join $lines \n]
close $channel
