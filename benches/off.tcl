# CHRYS power-down: supply current and low-threshold devices that hold off the supply

source [file join [file dirname [file normalize [info script]]] netlist.tcl]

namespace eval off {
    variable lowvt {^sky130_fd_pr__[np]fet_\w+_(lvt|nvt)$}
    # The locked row speaks of half the supply. We hold the design to 0.1 V, because a
    # low-threshold pass device with about 0.2 V across it leaks into its resistor.
    variable threshold 0.1
}

proc off::lowvt_devices {devices} {
    variable lowvt
    set found {}
    foreach device $devices {
        if {[regexp $lowvt [dict get $device model]]} {
            lappend found $device
        }
    }
    return $found
}

# Drain to source voltage of each device, as {name volts}. Only the channel counts, because a
# device with its gate across the supply but its channel shorted is a closed switch, not part
# of the off path.
proc off::across {devices voltages} {
    set result {}
    foreach device $devices {
        set levels {}
        foreach node [dict get $device nodes] {
            if {![dict exists $voltages $node]} {
                error "no voltage for node $node of [dict get $device name]"
            }
            lappend levels [dict get $voltages $node]
        }
        lappend result [list [dict get $device name] [expr {abs([lindex $levels 0] - [lindex $levels 2])}]]
    }
    return $result
}

proc off::count_blocking {devices voltages} {
    variable threshold
    set count 0
    foreach pair [across $devices $voltages] {
        if {[lindex $pair 1] > $threshold} {
            incr count
        }
    }
    return $count
}

# Device with the most voltage across its channel, or {} without devices
proc off::worst {devices voltages} {
    set worst {}
    foreach pair [across $devices $voltages] {
        if {$worst eq "" || [lindex $pair 1] > [lindex $worst 1]} {
            set worst $pair
        }
    }
    return $worst
}

proc off::nodes {devices} {
    set nodes {}
    foreach device $devices {
        foreach node [dict get $device nodes] {
            if {$node ne "0"} {
                lappend nodes $node
            }
        }
    }
    return [lsort -unique $nodes]
}

# Bench nets of the top level's ports, by name
proc off::bench_nets {library} {
    if {![dict exists $library chrys]} {
        error "no subcircuit chrys in the netlists"
    }
    set ports [lindex [dict get $library chrys] 0]
    foreach port {vdd vss en iref vctrl clk} {
        if {$port ni $ports} {
            error "chrys has no port [string toupper $port]"
        }
    }
    set nets {}
    foreach port $ports {
        switch -- $port {
            vss {lappend nets 0}
            vdd - en - iref - vctrl - clk - ready {lappend nets $port}
            default {error "the off bench does not know how to drive port [string toupper $port] of chrys"}
        }
    }
    return $nets
}

proc off::write_deck {path header netlist top bench nodes} {
    set handle [open $path w]
    puts $handle "CHRYS power-down with EN low"
    puts $handle ".include $header"
    puts $handle ".include $netlist"
    puts $handle ".include $top"
    puts $handle ".include [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]"
    puts $handle {
VDD VDD 0 {vdd}
VAUX VAUX 0 {vdd}
VREFS VREFS 0 {vdd}

IREF VREFS IREF 20u
RREF VREFS IREF 10meg
CREF VREFS IREF 0.2p

* control at the top of its span
VCTL VCS 0 0.65
RCTRL VCS VCTRL 10k

VENB ENB 0 {vdd}
XEN ENB 0 0 VAUX VAUX EN sky130_fd_sc_hd__inv_1
CLOAD CLK 0 100f
}
    puts $handle "XCHRYS [join $bench] chrys"
    puts $handle {
.control
set num_threads=1
tran 10p 200n
meas tran idd avg i(vdd) from=180n to=200n}
    set index 0
    foreach node $nodes {
        puts $handle "meas tran node$index find v($node) at=199n"
        incr index
    }
    puts $handle ".endc\n.end"
    close $handle
}

# Pick "name = value" lines out of an ngspice log.
proc off::read_log {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    set values [dict create]
    foreach {- name value} [regexp -all -inline -line {^(\w+)\s*=\s*(\S+)} $text] {
        if {[string is double -strict $value]} {
            dict set values $name $value
        }
    }
    return $values
}

proc off::report {devices voltages idd} {
    variable threshold
    set lines [list "lowvt_devices = [llength $devices]" [format "idd_ua = %.4g" [expr {-$idd * 1e6}]]]
    lappend lines "A low-threshold or native device blocks when more than $threshold V stands between its drain and source."
    lappend lines "lowvt_threshold_v = $threshold"
    set worst [worst $devices $voltages]
    if {$worst ne ""} {
        lappend lines [format "Most across a low-threshold channel: %.4f V on %s" [lindex $worst 1] [lindex $worst 0]]
    }
    lappend lines "lowvt_blocking = [count_blocking $devices $voltages]"
    return $lines
}

proc off::main {} {
    global env
    foreach name {SIGNOFF_NETLIST SIGNOFF_HEADER SIGNOFF_DIR} {
        if {![info exists env($name)]} {
            error "$name is not set"
        }
    }
    set top [file normalize spice/chrys.spice]
    set library [netlist::load [list $env(SIGNOFF_NETLIST) $top]]
    set bench [bench_nets $library]
    set devices [lowvt_devices [netlist::flatten $library chrys $bench xchrys]]
    set nodes [nodes $devices]

    set deck [file join $env(SIGNOFF_DIR) off.sp]
    set log [file join $env(SIGNOFF_DIR) off.log]
    write_deck $deck $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $top $bench $nodes
    if {[catch {exec ngspice -b $deck > $log 2>@1} message]} {
        error "ngspice failed: $message"
    }

    set values [read_log $log]
    if {![dict exists $values idd]} {
        error "no supply current in $log"
    }
    set voltages [dict create 0 0]
    set index 0
    foreach node $nodes {
        if {![dict exists $values node$index]} {
            error "no voltage for $node in $log"
        }
        dict set voltages $node [dict get $values node$index]
        incr index
    }

    puts [join [report $devices $voltages [dict get $values idd]] \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch off::main message]} {
        puts stderr "off: $message"
        exit 1
    }
}
