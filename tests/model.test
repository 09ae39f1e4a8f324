package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches model.tcl]
set cases [file join $root tests cases]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# span ends
test model-span-1 {the ends come from the .param line} -body {
    model::span_ends [file join $cases model_span.sp]
} -result {0.12 0.6}

test model-span-2 {ends set on two lines are refused} -body {
    model::span_ends [file join $cases model_span_missing.sp]
} -returnCodes error -match glob -result {no ".param vslow=... vfast=..." line in *}

test model-span-3 {a missing span bench fails} -body {
    model::span_ends [file join $cases no_such_span.sp]
} -returnCodes error -match glob -result {no span bench at *}

test model-controls-1 {nine controls from end to end, fit at the ends and every other one} -body {
    set controls [model::controls 0.1 0.5]
    list [llength $controls] [lindex $controls 0] [lindex $controls 1] [lindex $controls end] \
        [lmap index $model::fit_indices {lindex $controls $index}]
} -result {9 0.1 0.15 0.5 {0.1 0.2 0.3 0.4 0.5}}

test model-window-1 {the slow end is read later and longer than the fast end} -body {
    lmap time [concat [model::window 0.1 0.1 0.65] [model::window 0.65 0.1 0.65]] {format %.4g $time}
} -result {2e-07 2.6e-07 1.2e-07 1.4e-07}

# R_C in the netlist
test model-chain-1 {both segments of R_C are found from VR to VSS, and nothing else} -body {
    set library [netlist::load [list [file join $cases model_cells.spice]]]
    model::rc_chain $library
} -result {{sky130_fd_pr__res_high_po {w=2 l=75}} {sky130_fd_pr__res_high_po {w=2 l=40}}}

test model-chain-2 {a chain that never reaches VSS fails} -body {
    model::rc_chain [netlist::load [list [file join $cases model_cells_open.spice]]]
} -returnCodes error -match glob -result {*stops at xchip.xbias.mid*}

# waveform measurement
test model-frequency-1 {500 MHz from a known clock} -body {
    set data [model::read_waveform [file join $cases model_wave.txt] {clk en}]
    set f [model::frequency [dict get $data time] [dict get $data clk] 0.9 0 12e-9]
    near $f 500e6 1e-9
} -result 1

test model-frequency-2 {rising edges interpolate between samples} -body {
    set data [model::read_waveform [file join $cases model_wave.txt] {clk en}]
    lrange [lmap t [model::crossings [dict get $data time] [dict get $data clk] 0.9 rise] {format %.4f [expr {$t * 1e9}]}] 0 1
} -result {0.1500 2.1500}

test model-frequency-3 {falling edges are not taken for rising ones} -body {
    set data [model::read_waveform [file join $cases model_wave.txt] {clk en}]
    lrange [lmap t [model::crossings [dict get $data time] [dict get $data clk] 0.9 fall] {format %.4f [expr {$t * 1e9}]}] 0 1
} -result {1.0500 3.0500}

test model-frequency-4 {a window with two edges gives no frequency} -body {
    set data [model::read_waveform [file join $cases model_wave.txt] {clk en}]
    model::frequency [dict get $data time] [dict get $data clk] 0.9 1e-9 5e-9
} -returnCodes error -match glob -result {2 rising edges *}

test model-duty-1 {45% high, not its complement} -body {
    set data [model::read_waveform [file join $cases model_wave.txt] {clk en}]
    format %.4f [model::duty [dict get $data time] [dict get $data clk] 0.9 0 12e-9]
} -result 0.4500

test model-average-1 {time average of a ramp over part of it} -body {
    model::average {0 1 2 3 4} {0 10 20 30 40} 1 3
} -result 20.0

# broken inputs
test model-read-1 {a missing waveform fails} -body {
    model::read_waveform [file join $cases no_such_run.txt] {clk en}
} -returnCodes error -match glob -result {no waveform file *}

test model-read-2 {a garbled value fails} -body {
    model::read_waveform [file join $cases model_wave_garbled.txt] {clk en}
} -returnCodes error -match glob -result {*has "\*\*\*\*\*\*\*\*" in column clk}

test model-read-3 {a short row fails} -body {
    model::read_waveform [file join $cases model_wave_short_row.txt] {clk en}
} -returnCodes error -match glob -result {*has a row of 2 columns*}

test model-read-4 {a file with other columns fails} -body {
    model::read_waveform [file join $cases model_wave.txt] {clk en iclk}
} -returnCodes error -match glob -result {*does not start with time and 3 columns}

test model-log-1 {a finished log passes} -body {
    model::check_log [file join $cases model_log_good.txt]
} -result {}

test model-log-2 {an error in the log fails though the runs went on} -body {
    model::check_log [file join $cases model_log_error.txt]
} -returnCodes error -match glob -result {ngspice reports "Error: unknown subckt*}

test model-log-3 {a log cut short fails} -body {
    model::check_log [file join $cases model_log_cut.txt]
} -returnCodes error -match glob -result {the runs in * did not finish}

test model-log-4 {a missing log fails} -body {
    model::check_log [file join $cases no_such_log.txt]
} -returnCodes error -match glob -result {no ngspice log at *}

# fits
proc law_points {f_ref exponent curvature} {
    set currents {5e-6 10e-6 20e-6 30e-6 40e-6}
    set frequencies [lmap current $currents {
        set x [expr {log($current / 20e-6)}]
        expr {$f_ref * exp($exponent * $x + $curvature * $x * $x)}
    }]
    list $currents $frequencies
}

test model-law-1 {a known law comes back} -body {
    lassign [law_points 400e6 0.73 0.04] currents frequencies
    set law [model::fit_law $currents $frequencies 20e-6]
    list [near [dict get $law f_ref] 400e6 1e-9] [near [dict get $law exponent] 0.73 1e-9] \
        [near [dict get $law curvature] 0.04 1e-6]
} -result {1 1 1}

test model-law-2 {the sign of the curvature is kept} -body {
    lassign [law_points 400e6 0.73 -0.04] currents frequencies
    format %.4f [dict get [model::fit_law $currents $frequencies 20e-6] curvature]
} -result -0.0400

test model-law-3 {twice the frequency doubles f_ref and leaves the exponent} -body {
    lassign [law_points 800e6 0.66 0.0] currents frequencies
    set law [model::fit_law $currents $frequencies 20e-6]
    list [format %.1f [expr {[dict get $law f_ref] / 1e6}]] [format %.4f [dict get $law exponent]]
} -result {800.0 0.6600}

test model-law-4 {the fitted law gives back a point between the fit points} -body {
    lassign [law_points 400e6 0.81 0.02] currents frequencies
    set law [model::fit_law $currents $frequencies 20e-6]
    set x [expr {log(15e-6 / 20e-6)}]
    near [model::law $law 15e-6 20e-6] [expr {400e6 * exp(0.81 * $x + 0.02 * $x * $x)}] 1e-9
} -result 1

test model-law-5 {no current gives no law} -body {
    model::fit_law {0 10e-6 20e-6} {1e8 2e8 3e8} 20e-6
} -returnCodes error -match glob -result {no control law through 0 A*}

test model-resistance-1 {R_C from controls and currents} -body {
    format %.1f [model::fit_resistance {0.1 0.3 0.65} [lmap v {0.1 0.3 0.65} {expr {$v / 18.5e3}}]]
} -result 18500.0

test model-line-1 {a line with a falling slope} -body {
    lmap value [model::polyfit {1 2 3 4} {7 5 3 1} 1] {format %.6f $value}
} -result {9.000000 -2.000000}

# ICLK edges of a ring that starts 20 ns after EN at a given ratio of its settled frequency,
# approaches it with a time constant and steps +0.5% at edge 16
proc wake_edges {{ratio 0.9} {tau 8e-9}} {
    set f_set 400e6
    set edges {}
    set phase 0.0
    set t 22e-9
    set dt 1e-12
    set count 0
    lappend edges $t
    for {set step 0} {$step < 200000 && [llength $edges] < 40} {incr step} {
        set goal [expr {[llength $edges] > 16 ? $f_set : $f_set / 1.005}]
        set f [expr {$goal - ($goal - $ratio * $f_set) * exp(-($t - 22e-9) / $tau)}]
        set phase [expr {$phase + $f * $dt}]
        set t [expr {$t + $dt}]
        if {$phase >= 1} {
            set phase [expr {$phase - 1}]
            lappend edges $t
        }
    }
    return $edges
}

test model-wake-1 {delay, time constant, start error and step of a known wake} -body {
    set edges [wake_edges]
    set t_filt [expr {0.5 * ([lindex $edges 16] + [lindex $edges 17])}]
    set wake [model::fit_wake $edges 2e-9 $t_filt 400e6]
    list [format %.2f [expr {[dict get $wake delay] * 1e9}]] \
        [expr {abs([dict get $wake tau] - 8e-9) < 0.8e-9}] \
        [expr {[dict get $wake start_error] > 0.06 && [dict get $wake start_error] < 0.14}] \
        [expr {abs([dict get $wake filt_step] - 0.005) < 0.002}]
} -result {20.00 1 1 1}

test model-wake-3 {a lone ICLK toggle as the converter wakes is not the ring's start} -body {
    set edges [linsert [wake_edges] 0 4.8e-9]
    set t_filt [expr {0.5 * ([lindex $edges 17] + [lindex $edges 18])}]
    format %.2f [expr {[dict get [model::fit_wake $edges 2e-9 $t_filt 400e6] delay] * 1e9}]
} -result 20.00

test model-wake-4 {a slow first period from rest does not turn a fast start around} -body {
    set edges [wake_edges 1.2 4e-9]
    set edges [linsert [lrange $edges 1 end] 0 [expr {[lindex $edges 1] - 3.4e-9}]]
    set t_filt [expr {0.5 * ([lindex $edges 16] + [lindex $edges 17])}]
    set wake [model::fit_wake $edges 2e-9 $t_filt 400e6]
    list [expr {abs([dict get $wake tau] - 4e-9) < 0.4e-9}] [expr {[dict get $wake start_error] < -0.1}] \
        [expr {abs([dict get $wake filt_step] - 0.005) < 0.002}]
} -result {1 1 1}

test model-wake-2 {too few edges fail} -body {
    model::fit_wake {10e-9 12e-9 14e-9} 2e-9 13e-9 400e6
} -returnCodes error -match glob -result {only 3 ICLK edges after EN}

# worst error
test model-worst-1 {the larger relative error wins in either order} -body {
    set a {0.2 100e6 102e6}
    set b {0.3 200e6 197e6}
    list [lmap value [model::worst_error [list $a $b]] {format %.4g $value}] \
        [lmap value [model::worst_error [list $b $a]] {format %.4g $value}]
} -result {{2 0.2} {2 0.2}}

test model-worst-2 {relative, not absolute, and a slow model counts as a fast one} -body {
    set a {0.2 100e6 99e6}
    set b {0.6 500e6 503e6}
    list [lmap value [model::worst_error [list $a $b]] {format %.4g $value}] \
        [lmap value [model::worst_error [list $b $a]] {format %.4g $value}]
} -result {{1 0.2} {1 0.2}}

test model-worst-3 {no transistor frequency fails} -body {
    model::worst_error {{0.2 0 100e6}}
} -returnCodes error -result {no transistor frequency at 0.2 V}

test deal-turns {controls are dealt to the decks in turn, every one once} {
    list [model::deal 9 3] [model::deal 4 3] [model::deal 2 3]
} {{{0 3 6} {1 4 7} {2 5 8}} {{0 3} 1 2} {0 1 {}}}

cleanupTests
