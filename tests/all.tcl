# Runs every tests/*.test file in its own tclsh and closes with the totals line.
set here [file dirname [file normalize [info script]]]
set passed 0
set failed 0
set broken {}

foreach file [lsort [glob -nocomplain -directory $here *.test]] {
    set name [file tail $file]
    if {[catch {exec [info nameofexecutable] $file 2>@1} output]} {
        # tcltest exits 0 even with failures, so a non-zero exit is a crash
        lappend broken $name
    }
    puts $output
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        lappend broken $name
        continue
    }
    if {$skip > 0} {
        # a skipped case is never a pass
        lappend broken $name
    }
    incr passed $pass
    incr failed $fail
}

if {[llength $broken] > 0} {
    puts "files that did not run through: [lsort -unique $broken]"
    incr failed [llength [lsort -unique $broken]]
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
