# Prints the Fourier summary of an ISF stored as 32 samples, one a line
source [file join [file dirname [info script]] isf.tcl]

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh isf/summary.tcl WAVEFORM"
    exit 2
}

if {[catch {
    set values [isf::read_waveform [lindex $argv 0]]
    set series [isf::fourier $values]
} message]} {
    puts stderr "error: $message"
    exit 1
}

puts [format "c0 = %.4f" [dict get $series c0]]
set n 1
foreach amplitude [lrange [dict get $series c] 0 3] {
    puts [format "c%d = %.4f" $n $amplitude]
    incr n
}
puts [format "gamma_rms = %.4f" [isf::rms $values]]
