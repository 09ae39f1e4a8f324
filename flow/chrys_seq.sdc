# CHRYS start-up sequencer

# The fastest ICLK is 1.83 ns at ss, 1.62 V, -40 C and 1.39 ns at ff, 1.98 V, 85 C. Each corner is timed at a
# period just under its own fastest ring: 1.80 ns at slow and 1.35 ns at fast, chosen by SEQ_CORNER when one corner
# is loaded alone. The flow loads both corners at once and repairs against the slow period, because at 1.35 ns
# a kit flop at ss, -40 C leaves no room for even one gate between flops.
if {[info exists ::env(SEQ_CORNER)] && $::env(SEQ_CORNER) eq "fast"} {
    set iclk_period 1.35
} else {
    set iclk_period 1.80
}
set derate_pct 5

create_clock -name iclk -period $iclk_period [get_ports iclk]
set_clock_uncertainty 0.05 [get_clocks iclk]
set_input_transition 0.1 [all_inputs]

# The clear from enl and supok reaches only the two synchroniser flops, whose first stage takes a
# constant 1 and whose second stage still holds 0 when the clear is released. Recovery and removal are
# therefore not timed there. The other flops are cleared by arm, whose recovery and removal are timed.
set_false_path -from [get_ports {enl supok}]

# GATE feeds the clock-gating latch on ICLK, so it must settle within one period. FILT and READY drive the bias
# filter switches and the READY pin, where no ICLK flop samples them, so they are not timed.
set_output_delay 0 -clock iclk [get_ports gate]
set_false_path -to [get_ports {filt ready}]
set_load 0.005 [get_ports {gate filt ready}]

# READY closes the clock gate, which it reaches only through the whole gated tree. Every flop holds its value
# on the edges after READY (the outputs are sticky and the count is past its last decode), so the gate may close
# one edge late, and its enable is given two periods.
set_multicycle_path 2 -setup -to [get_pins clock_gate.latch/GATE]
set_multicycle_path 1 -hold -to [get_pins clock_gate.latch/GATE]

set_timing_derate -early [expr {1.0 - $derate_pct / 100.0}]
set_timing_derate -late [expr {1.0 + $derate_pct / 100.0}]
