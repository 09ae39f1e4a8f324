# Known answers for the ISF arithmetic
package require tcltest 2
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root isf isf.tcl]
set cases [file join $root tests cases]
set pi [expr {acos(-1.0)}]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc sampled {body} {
    set values {}
    foreach t [isf::phases] {lappend values [apply [list t $body] $t]}
    return $values
}

set harmonics [sampled {expr {-sin($t) + 0.35 * sin(2 * $t) + 0.25}}]
set gated [sampled {expr {$t < acos(-1.0) ? -sin($t) : 0.0}}]

# Fourier series
test harmonics-c0 {c0 is twice the mean} {
    near [isf::c0 $harmonics] 0.50 0.005
} 1
test harmonics-c1 {first harmonic} {
    near [isf::coefficient $harmonics 1] 1.00 0.005
} 1
test harmonics-c2 {second harmonic} {
    near [isf::coefficient $harmonics 2] 0.35 0.005
} 1
test harmonics-rms {rms includes the mean} {
    near [isf::rms $harmonics] 0.790 0.002
} 1
test harmonics-file {stored waveform gives the same series} {
    set values [isf::read_waveform [file join $cases isf_harmonics.txt]]
    list [near [isf::c0 $values] 0.50 0.005] [near [isf::rms $values] 0.790 0.002]
} {1 1}
test gated-c0 {half-cycle sine keeps its negative mean} {
    near [isf::c0 $gated] -0.637 0.002
} 1
test gated-rms {half-cycle sine rms} {
    near [isf::rms $gated] 0.500 0.002
} 1
test gated-sign {a sign flip moves c0 beyond tolerance} {
    set flipped {}
    foreach value $gated {lappend flipped [expr {-$value}]}
    near [isf::c0 $flipped] -0.637 0.002
} 0

# Phase noise and corner
test pn-1mhz {rms 0.5, 1e-22 A^2/Hz, 100 fC at 1 MHz} {
    near [isf::phase_noise 0.5 1e-22 100e-15 1e6] -105.0 0.05
} 1
test pn-10mhz {same at 10 MHz} {
    near [isf::phase_noise 0.5 1e-22 100e-15 10e6] -125.0 0.05
} 1
test pn-charge {twice the charge is 6 dB lower} {
    set value [isf::phase_noise 0.5 1e-22 200e-15 1e6]
    list [near $value -105.0 0.05] [near $value -111.02 0.05]
} {0 1}
test pn-noise {twice the noise is 3 dB higher} {
    near [isf::phase_noise 0.5 2e-22 100e-15 1e6] -105.0 0.05
} 0
test pn-flicker {flicker adds c0^2 S / (8 q^2 dw^2)} {
    # at the corner the flicker term equals the white one
    set corner [isf::corner 0.4 0.5 1e6]
    set flicker [expr {1e-22 * 1e6 / $corner}]
    set white [isf::white_term 0.5 1e-22 100e-15 $corner]
    near [expr {[isf::flicker_term 0.4 $flicker 100e-15 $corner] / $white}] 1.0 1e-9
} 1
test corner {c0 0.4, rms 0.5 and a 1 MHz device corner give 160 kHz} {
    near [isf::corner 0.4 0.5 1e6] 160e3 1e3
} 1
test corner-factor {the doubled corner is caught} {
    near [expr {2.0 * [isf::corner 0.4 0.5 1e6]}] 160e3 1e3
} 0
test crossover-table {the corner found on a table of offsets} {
    set offsets {}
    set white {}
    set flicker {}
    foreach f {1e4 3e4 1e5 3e5 1e6 3e6 1e7} {
        lappend offsets $f
        lappend white [isf::white_term 0.5 1e-22 100e-15 $f]
        lappend flicker [isf::flicker_term 0.4 [expr {1e-22 * 1e6 / $f}] 100e-15 $f]
    }
    near [isf::crossover $offsets $white $flicker] 160e3 1e3
} 1
test crossover-outside {no crossing in the table} {
    isf::crossover {1e6 1e7} {1.0 0.01} {0.1 0.0001}
} {}
test fm {frequency noise of 1 Hz^2/Hz at 1 kHz} {
    near [isf::dbc [isf::fm_term 1.0 1e3]] [expr {-10.0 * log10(2e6)}] 1e-9
} 1

test effective-constant {a constant noise reduces to the bare ISF} {
    set psd [lrepeat 32 4e-22]
    list [near [expr {[isf::effective_white $harmonics $psd] / 4e-22}] 0.62375 1e-6] \
        [near [expr {[isf::effective_c0 $harmonics $psd] / 2e-11}] 0.50 1e-6]
} {1 1}
test effective-gated {noise on the rising half only keeps the rising half of the ISF} {
    set psd {}
    foreach t [isf::phases] {lappend psd [expr {$t < $pi ? 1.0 : 0.0}]}
    set sine [sampled {expr {-sin($t)}}]
    list [near [isf::effective_c0 $sine $psd] -0.637 0.002] [near [isf::c0 $sine] 0.0 1e-9]
} {1 1}

# Phase shift sign
test shift-early {an earlier crossing advances the phase} {
    set period 2.5e-9
    set times {}
    set reference {}
    set early {}
    for {set k 0} {$k <= 900} {incr k} {
        set t [expr {$k * 10e-12}]
        lappend times $t
        lappend reference [expr {sin(2 * $pi * $t / $period)}]
        lappend early [expr {sin(2 * $pi * ($t + 5e-12) / $period)}]
    }
    set a [isf::crossings $times $reference 0.0 1e-9]
    set b [isf::crossings $times $early 0.0 1e-9]
    set shift [isf::phase_shift $a $b $period]
    list [near $shift [expr {2 * $pi * 5e-12 / $period}] 1e-4] \
        [expr {[isf::phase_shift $b $a $period] < 0}]
} {1 1}
test crossings-rest {a waveform resting at its level makes no crossings} {
    set times {}
    set values {}
    for {set k 0} {$k < 200} {incr k} {
        lappend times [expr {$k * 1e-12}]
        lappend values [expr {1e-15 * sin($k)}]
    }
    list [llength [isf::crossings $times $values 0.0 -Inf 0.05]] \
        [expr {[llength [isf::crossings $times $values]] > 10}]
} {0 1}
test shift-lag {a node lagging by an eighth of a period} {
    set values {}
    for {set k 0} {$k < 32} {incr k} {lappend values $k}
    lrange [isf::shift $values 4] 0 5
} {28 29 30 31 0 1}
test shift-far {crossings a quarter period apart are refused} -body {
    isf::phase_shift {1e-9 3.5e-9} {1.7e-9 4.2e-9} 2.5e-9
} -returnCodes error -match glob -result {*quarter period*}

# Linearity
test linearity-pass {small differences pass} {
    expr {[isf::linearity {1.0 -0.5 0.2 0.8} {0.98 -0.51 0.21 0.79} 0.1] < 0.1}
} 1
test linearity-fail {half the shift at the small charge fails} -body {
    isf::linearity {1.0 -0.5 0.2 0.8} {0.5 -0.25 0.1 0.4} 0.1
} -returnCodes error -match glob -result {*linearity check failed*}

test linearity-order {the worst sample is found first or last} {
    set first [catch {isf::linearity {1.0 -0.5 0.2 0.8} {0.7 -0.5 0.2 0.8} 0.1}]
    set last [catch {isf::linearity {1.0 -0.5 0.2 0.8} {1.0 -0.5 0.2 0.5} 0.1}]
    set worst [isf::linearity {1.0 -0.5 0.2 0.8} {0.95 -0.5 0.2 0.72} 0.1]
    list $first $last [near $worst 0.08 1e-9]
} {1 1 1}

# Rejected input
test reject-short {31 samples} -body {
    isf::read_waveform [file join $cases isf_short.txt]
} -returnCodes error -match glob -result {*31 samples, expected 32*}
test reject-garbled {a damaged number} -body {
    isf::read_waveform [file join $cases isf_garbled.txt]
} -returnCodes error -match glob -result {*sample 7 is not a number*}
test reject-nan {NaN} -body {
    isf::read_waveform [file join $cases isf_nan.txt]
} -returnCodes error -match glob -result {*sample 12 is not finite*}
test reject-missing {no such file} -body {
    isf::read_waveform [file join $cases isf_absent.txt]
} -returnCodes error -match glob -result {*missing*}
test reject-list {a list of the wrong length} -body {
    isf::fourier {0.1 0.2 0.3}
} -returnCodes error -match glob -result {*3 samples*}
test reject-charge {zero charge} -body {
    isf::phase_noise 0.5 1e-22 0 1e6
} -returnCodes error -match glob -result {*q must be a positive*}

# Command exit status
proc summary {name} {
    set script [file join $::root isf summary.tcl]
    set code [catch {exec [info nameofexecutable] $script [file join $::cases $name] 2>@1} output]
    list $code [lindex [split $output \n] 0]
}
test command-good {summary prints c0} {
    summary isf_harmonics.txt
} {0 {c0 = 0.5000}}
test command-garbled {summary exits non-zero on a damaged file} {
    lindex [summary isf_garbled.txt] 0
} 1
test command-missing {summary exits non-zero on a missing file} {
    lindex [summary isf_absent.txt] 0
} 1

cleanupTests
