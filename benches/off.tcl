# CHRYS power-down: supply current and low-threshold devices that hold off the supply

namespace eval off {
    variable lowvt {^sky130_fd_pr__[np]fet_\w+_(lvt|nvt)$}
}

# Read SPICE files into a dictionary of subcircuits: name -> {ports lines}.
proc off::read_subckts {paths} {
    set subckts [dict create]
    foreach path $paths {
        if {![file readable $path]} {
            error "cannot read netlist $path"
        }
        set handle [open $path]
        set text [string tolower [read $handle]]
        close $handle

        set lines {}
        foreach line [split $text \n] {
            set line [string trim $line]
            if {$line eq "" || [string index $line 0] eq "*"} {
                continue
            }
            if {[string index $line 0] eq "+"} {
                if {[llength $lines] == 0} {
                    error "continuation without a line in $path"
                }
                lset lines end "[lindex $lines end] [string range $line 1 end]"
            } else {
                lappend lines $line
            }
        }

        set current ""
        foreach line $lines {
            set words [regexp -all -inline {\S+} $line]
            switch -- [lindex $words 0] {
                .subckt {
                    if {$current ne ""} {
                        error "nested .subckt in $path"
                    }
                    set current [lindex $words 1]
                    set ports {}
                    foreach word [lrange $words 2 end] {
                        if {[string first = $word] < 0} {
                            lappend ports $word
                        }
                    }
                    set body {}
                }
                .ends {
                    if {$current eq ""} {
                        error ".ends without .subckt in $path"
                    }
                    dict set subckts $current [list $ports $body]
                    set current ""
                }
                default {
                    if {$current ne ""} {
                        lappend body $words
                    }
                }
            }
        }
        if {$current ne ""} {
            error "subcircuit $current has no .ends in $path"
        }
    }
    return $subckts
}

# Flatten one instance down to kit devices: a list of {path model nodes}.
proc off::flatten {subckts path name nodes} {
    if {![dict exists $subckts $name]} {
        error "unknown subcircuit $name under $path"
    }
    lassign [dict get $subckts $name] ports body
    if {[llength $ports] != [llength $nodes]} {
        error "$path connects [llength $nodes] nodes to $name with [llength $ports] ports"
    }
    set map [dict create 0 0]
    foreach port $ports node $nodes {
        dict set map $port $node
    }

    set devices {}
    foreach words $body {
        set instance [lindex $words 0]
        if {[string index $instance 0] ne "x"} {
            continue
        }
        set terms {}
        foreach word [lrange $words 1 end] {
            if {[string first = $word] >= 0} {
                break
            }
            lappend terms $word
        }
        set model [lindex $terms end]
        set flat {}
        foreach node [lrange $terms 0 end-1] {
            if {[dict exists $map $node]} {
                lappend flat [dict get $map $node]
            } else {
                lappend flat $path.$node
            }
        }
        if {[string match sky130_fd_pr__* $model]} {
            lappend devices [list $path.$instance $model $flat]
        } else {
            lappend devices {*}[flatten $subckts $path.$instance $model $flat]
        }
    }
    return $devices
}

proc off::lowvt_devices {devices} {
    variable lowvt
    set found {}
    foreach device $devices {
        if {[regexp $lowvt [lindex $device 1]]} {
            lappend found $device
        }
    }
    return $found
}

# Count devices whose channel holds more than half the supply. Only drain and source count, because a device
# with its gate across the supply but its channel shorted is a closed switch, not part of the off path.
proc off::count_blocking {devices voltages vdd} {
    set count 0
    foreach device $devices {
        set levels {}
        foreach node [lindex $device 2] {
            if {![dict exists $voltages $node]} {
                error "no voltage for node $node of [lindex $device 0]"
            }
            lappend levels [dict get $voltages $node]
        }
        set across [expr {abs([lindex $levels 0] - [lindex $levels 2])}]
        if {$across > $vdd / 2.0} {
            incr count
        }
    }
    return $count
}

proc off::nodes {devices} {
    set nodes {}
    foreach device $devices {
        foreach node [lindex $device 2] {
            if {$node ne "0"} {
                lappend nodes $node
            }
        }
    }
    return [lsort -unique $nodes]
}

proc off::write_deck {path header netlist top nodes} {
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

VDROP VDD VCS 0.96
RCTRL VCS VCTRL 10k

VENB ENB 0 {vdd}
XEN ENB 0 0 VAUX VAUX EN sky130_fd_sc_hd__inv_1

XCHRYS VDD 0 EN IREF VCTRL CLK chrys
CLOAD CLK 0 100f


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

proc off::main {} {
    global env
    foreach name {SIGNOFF_NETLIST SIGNOFF_HEADER SIGNOFF_DIR SIGNOFF_VDD} {
        if {![info exists env($name)]} {
            error "$name is not set"
        }
    }
    set top [file normalize spice/chrys.spice]
    set subckts [read_subckts [list $env(SIGNOFF_NETLIST) $top]]
    set devices [lowvt_devices [flatten $subckts xchrys chrys {vdd 0 en iref vctrl clk}]]
    set nodes [nodes $devices]

    set deck [file join $env(SIGNOFF_DIR) off.sp]
    set log [file join $env(SIGNOFF_DIR) off.log]
    write_deck $deck $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $top $nodes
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

    puts "lowvt_devices = [llength $devices]"
    puts "idd_ua = [format %.4g [expr {-[dict get $values idd] * 1e6}]]"
    puts "lowvt_blocking = [count_blocking $devices $voltages $env(SIGNOFF_VDD)]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch off::main message]} {
        puts stderr "off: $message"
        exit 1
    }
}
