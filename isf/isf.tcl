# ISF arithmetic for the phase-noise estimate of CHRYS
package require Tcl 8.6

namespace eval isf {
    variable samples 32
    variable pi [expr {acos(-1.0)}]
    namespace export *
}

# Samples sit in the middle of N equal bins, theta_k = 2 pi (k + 1/2) / N.
# On an ISF with a kink this mean is the closer one (a gated sine gives
# c0 = -0.637 here and -0.635 with samples at the bin edges).
proc isf::phases {{count ""}} {
    variable samples
    variable pi
    if {$count eq ""} {set count $samples}
    set result {}
    for {set k 0} {$k < $count} {incr k} {
        lappend result [expr {2.0 * $pi * ($k + 0.5) / $count}]
    }
    return $result
}

proc isf::check {values {what "ISF"}} {
    variable samples
    if {[llength $values] != $samples} {
        error "$what has [llength $values] samples, expected $samples"
    }
    set index 0
    foreach value $values {
        if {![string is double -strict $value]} {
            error "$what sample $index is not a number: \"$value\""
        }
        if {$value != $value || abs($value) == Inf} {
            error "$what sample $index is not finite: \"$value\""
        }
        incr index
    }
    return $values
}

# One number a line, blank lines and lines starting with # ignored
proc isf::read_waveform {path} {
    if {![file readable $path]} {
        error "waveform file $path is missing or unreadable"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set values {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        lappend values {*}[regexp -all -inline {\S+} $line]
    }
    return [check $values "waveform $path"]
}

# Gamma(theta) = c0/2 + sum cn cos(n theta + theta_n), n = 1 .. N/2
proc isf::fourier {values} {
    check $values
    set count [llength $values]
    set theta [phases $count]
    set sum 0.0
    foreach value $values {set sum [expr {$sum + $value}]}
    set c0 [expr {2.0 * $sum / $count}]
    set amplitudes {}
    set angles {}
    for {set n 1} {$n <= $count / 2} {incr n} {
        set re 0.0
        set im 0.0
        foreach value $values phase $theta {
            set re [expr {$re + $value * cos($n * $phase)}]
            set im [expr {$im - $value * sin($n * $phase)}]
        }
        set scale [expr {$n == $count / 2 ? 1.0 / $count : 2.0 / $count}]
        lappend amplitudes [expr {$scale * hypot($re, $im)}]
        lappend angles [expr {atan2($im, $re)}]
    }
    return [dict create c0 $c0 c $amplitudes theta $angles]
}

proc isf::c0 {values} {
    return [dict get [fourier $values] c0]
}

proc isf::coefficient {values n} {
    if {$n == 0} {return [c0 $values]}
    return [lindex [dict get [fourier $values] c] [expr {$n - 1}]]
}

# rms over the whole period, mean included
proc isf::rms {values} {
    check $values
    set sum 0.0
    foreach value $values {set sum [expr {$sum + $value * $value}]}
    return [expr {sqrt($sum / [llength $values])}]
}

# Sample k of the ISF of a node that lags by shift/N of a period
proc isf::shift {values shift} {
    set count [llength $values]
    set shift [expr {$shift % $count}]
    return [concat [lrange $values end-[expr {$shift - 1}] end] \
                [lrange $values 0 end-$shift]]
}

# Times where the waveform rises through level, linearly interpolated. With
# hysteresis, a crossing counts only after the waveform has been that far
# below the level, so a ring resting at its balance point makes none.
proc isf::crossings {times values {level 0.0} {after -Inf} {hysteresis 0.0}} {
    if {[llength $times] != [llength $values] || [llength $times] < 2} {
        error "crossings need equal time and value lists of two points or more"
    }
    set result {}
    set t0 [lindex $times 0]
    set v0 [lindex $values 0]
    set armed [expr {$v0 < $level - $hysteresis}]
    foreach t1 [lrange $times 1 end] v1 [lrange $values 1 end] {
        if {$v1 < $level - $hysteresis} {set armed 1}
        if {$v0 < $level && $v1 >= $level && ($armed || $hysteresis == 0.0)} {
            set crossing [expr {$t0 + ($level - $v0) * ($t1 - $t0) / ($v1 - $v0)}]
            if {$crossing > $after} {lappend result $crossing}
            set armed 0
        }
        set t0 $t1
        set v0 $v1
    }
    return $result
}

# Phase shift of a perturbed run against its reference, in radians, each
# reference crossing paired with the nearest perturbed one. An earlier
# crossing is a phase advance and counts positive.
proc isf::phase_shift {reference perturbed period} {
    variable pi
    positive period $period
    if {[llength $reference] == 0 || [llength $perturbed] == 0} {
        error "no crossings to compare"
    }
    set sum 0.0
    foreach a $reference {
        set nearest ""
        foreach b $perturbed {
            if {$nearest eq "" || abs($a - $b) < abs($a - $nearest)} {set nearest $b}
        }
        if {abs($a - $nearest) > 0.25 * $period} {
            error "crossings at $a and $nearest are more than a quarter period apart"
        }
        set sum [expr {$sum + $a - $nearest}]
    }
    return [expr {2.0 * $pi * $sum / [llength $reference] / $period}]
}

# Effective ISF of a cyclostationary source sampled at the same phases.
# psd holds the device's noise at each phase, so mean(Gamma^2 S) stands for
# Gamma_rms^2 S and 2 mean(Gamma sqrt(S)) for c0 sqrt(S).
proc isf::effective_white {values psd} {
    check $values
    check $psd "noise"
    set sum 0.0
    foreach gamma $values s $psd {set sum [expr {$sum + $gamma**2 * max($s, 0.0)}]}
    return [expr {$sum / [llength $values]}]
}

proc isf::effective_c0 {values psd} {
    check $values
    check $psd "noise"
    set sum 0.0
    foreach gamma $values s $psd {set sum [expr {$sum + $gamma * sqrt(max($s, 0.0))}]}
    return [expr {2.0 * $sum / [llength $values]}]
}

# Noise terms as a fraction of the carrier power per hertz, after Hajimiri and
# Lee, A general theory of phase noise in electrical oscillators, eqs. (21)
# and (23). S in A^2/Hz (single-sided), q in C, offset in Hz.
proc isf::white_term {gamma_rms s_white q offset} {
    variable pi
    positive q $q
    positive offset $offset
    set dw [expr {2.0 * $pi * $offset}]
    return [expr {$gamma_rms**2 * $s_white / (2.0 * $q**2 * $dw**2)}]
}

proc isf::flicker_term {c0 s_flicker q offset} {
    variable pi
    positive q $q
    positive offset $offset
    set dw [expr {2.0 * $pi * $offset}]
    return [expr {$c0**2 * $s_flicker / (8.0 * $q**2 * $dw**2)}]
}

# Frequency noise S_f in Hz^2/Hz gives S_f / (2 df^2)
proc isf::fm_term {s_frequency offset} {
    positive offset $offset
    return [expr {$s_frequency / (2.0 * $offset**2)}]
}

proc isf::dbc {power} {
    positive "noise power" $power
    return [expr {10.0 * log10($power)}]
}

proc isf::phase_noise {gamma_rms s_white q offset {c0 0.0} {s_flicker 0.0} {fm 0.0}} {
    set total [expr {[white_term $gamma_rms $s_white $q $offset]
                     + [flicker_term $c0 $s_flicker $q $offset] + $fm}]
    return [dbc $total]
}

proc isf::corner {c0 gamma_rms device_corner} {
    positive gamma_rms $gamma_rms
    return [expr {$device_corner * $c0**2 / (4.0 * $gamma_rms**2)}]
}

# Offset where the flicker term meets the white one, log-interpolated between
# the offsets given. Empty below the lowest offset, the highest one above it.
proc isf::crossover {offsets white flicker} {
    if {[llength $offsets] != [llength $white] || [llength $offsets] != [llength $flicker]
        || [llength $offsets] == 0} {
        error "crossover needs equal, non-empty lists of offsets and terms"
    }
    set rows [lsort -real -decreasing -index 0 [lmap f $offsets w $white fl $flicker {list $f $w $fl}]]
    set previous ""
    foreach row $rows {
        lassign $row f w fl
        positive "white term" $w
        set ratio [expr {max($fl / $w, 1e-30)}]
        if {$ratio >= 1.0} {
            if {$previous eq ""} {return $f}
            lassign $previous f1 r1
            return [expr {exp(log($f) + (log($f1) - log($f)) * log($ratio) / (log($ratio) - log($r1)))}]
        }
        set previous [list $f $ratio]
    }
    return ""
}

# Two ISFs at the same phases, normalised to their own charge, must agree
# within tolerance times the peak of the reference ISF.
proc isf::linearity {reference other tolerance} {
    if {[llength $reference] != [llength $other] || [llength $reference] == 0} {
        error "linearity check needs two ISF lists of equal, non-zero length"
    }
    foreach value [concat $reference $other] {
        if {![string is double -strict $value] || $value != $value} {
            error "linearity check got a non-number: \"$value\""
        }
    }
    set peak 0.0
    foreach value $reference {set peak [expr {max($peak, abs($value))}]}
    positive "ISF peak" $peak
    set worst 0.0
    foreach a $reference b $other {
        set worst [expr {max($worst, abs($a - $b) / $peak)}]
    }
    if {$worst > $tolerance} {
        error [format "ISF linearity check failed: the two charges differ by %.1f%% of the peak, more than %.1f%%" \
                   [expr {100.0 * $worst}] [expr {100.0 * $tolerance}]]
    }
    return $worst
}

proc isf::positive {name value} {
    if {![string is double -strict $value] || !($value > 0.0) || $value == Inf} {
        error "$name must be a positive number, got \"$value\""
    }
}

package provide isf 1.0
