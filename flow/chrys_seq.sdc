# CHRYS start-up sequencer

# The fastest ICLK is 1.83 ns at ss, 1.62 V, -40 C and 1.39 ns at ff, 1.98 V, 85 C. Each corner is timed at a
# period just under its own fastest ring: 1.80 ns at slow and 1.35 ns at fast, chosen by SEQ_CORNER when one corner
# is loaded alone. The flow loads both corners at once and repairs against the slow period.
if {[info exists ::env(SEQ_CORNER)] && $::env(SEQ_CORNER) eq "fast"} {
    set iclk_period 1.35
} else {
    set iclk_period 1.80
}
set derate_pct 5

create_clock -name iclk -period $iclk_period [get_ports iclk]
set_clock_uncertainty 0.05 [get_clocks iclk]
set_input_transition 0.1 [all_inputs]

# The clear from enl and supok reaches the two synchroniser flops and GATE. The first takes a constant 1, and the
# second and GATE still see 0 at their inputs when the clear is released, so recovery and removal are not timed
# there. The other flops are cleared by arm.
set_false_path -from [get_ports {enl supok}]

# GATE feeds the clock-gating latch on ICLK, so it must settle within one period. FILT and READY drive the bias
# filter switches and the READY pin, where no ICLK flop samples them, so they are not timed.
set_output_delay 0 -clock iclk [get_ports gate]
set_false_path -to [get_ports {filt ready}]
set_load 0.005 [get_ports {gate filt ready}]

# The counter's upper bits and FILT and READY ripple from count[0], so each stage gets a generated clock once
# synthesis has named its flop. Their clears are released by ARM while every ripple clock stands still (count[0]
# first toggles one ICLK period after ARM rises), and READY only ever asserts count[0]'s clear (it falls only with
# ARM), so neither clear is timed against those clocks.
set ripple_source [get_ports iclk]
set ripple_edges {1 3 5}
set ripple_bits {}
foreach stage {0 1 2 3} {
    set flop [get_cells -quiet "count\\\[$stage\\\]\$_DFF_*"]
    if {[llength $flop] != 1} break
    set output [get_pins -of_objects $flop -filter "direction == output"]
    create_generated_clock -name count$stage -source $ripple_source -edges $ripple_edges $output
    if {$stage > 0} {lappend ripple_bits $flop}
    set ripple_source $output
    set ripple_edges {2 4 6}
}
if {[llength $ripple_bits] == 3} {
    set_false_path -from [get_cells {arm$_DFF_*}] -to [concat $ripple_bits [get_cells {filt$_DFF_* ready$_DFF_*}]]
    set_false_path -from [get_cells {ready$_DFF_*}] -to [get_cells {count\[0\]$_DFF_*}]

    # GATE rises on a change of count[0] alone, at least two ICLK periods after count[1] or count[2] last moved,
    # and before count[3] first moves, since the count that raises it is 7 or less (the RTL checks both).
    set_multicycle_path 2 -setup -from [lrange $ripple_bits 0 1] -to [get_cells {gate$_DFF_*}]
    set_multicycle_path 1 -hold -from [lrange $ripple_bits 0 1] -to [get_cells {gate$_DFF_*}]
    set_false_path -from [lindex $ripple_bits 2] -to [get_cells {gate$_DFF_*}]
}

set_timing_derate -early [expr {1.0 - $derate_pct / 100.0}]
set_timing_derate -late [expr {1.0 + $derate_pct / 100.0}]
