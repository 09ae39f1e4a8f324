Design review
=============

The plan was reviewed twice before design work, by reading and hand calculation only. Each fault below has the
case that breaks it, its severity, the fix that went into the design, and the bench or run that covers it now.
Where nothing covers a fault yet, the last column says so.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 14 34 12 22 18

   * - Fault
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1 slow end at threshold
     - At D = 0.70 V, ss, 1.62 V, -40 C the loads carry 1 to 2 uA per 10 um and the ring runs near 5 MHz, so
       start-up and the slow-end span run fail.
     - blocks startup, freq_slow
     - 400 MHz placed at about 0.45 V of load overdrive by node loading; span checked at every corner
     - span and startup benches, every corner
   * - DR2 replica halves share one tail
     - One replica with both inputs high gives each half I/2, so a ring half carries twice the replica's current
       and swings to about 0.56 V instead of VCTRL.
     - risks freq_fast, settle, duty, phase_noise
     - two replica stages, each wired like a switched ring stage
     - span bench prints the ring's low level against VCTRL
   * - DR3 control path noise
     - Near threshold the gain is 2.6 to 3.9 GHz/V, so the 10 kOhm source resistor alone gives about -93 dBc/Hz
       at 1 MHz, and injection at P0/N0 never sees it.
     - blocks phase_noise
     - on-chip VCTRL filter, higher overdrive, long replica tails, FM term for VBN and VBP in the estimate
     - pn bench, with the 10 kOhm source in its .noise
   * - DR4 OTA input range at the slow end
     - At ss, -40 C and D = 0.70 V the low-threshold PMOS pair needs more Vsg than D, its tail collapses and VBN
       takes about 100 ns to settle.
     - blocks startup at ss_cold
     - slow end at D = 0.90 V or more
     - startup bench at ss_cold
   * - DR5 low-threshold pair holds off the supply
     - At ff, 1.98 V, 85 C with EN low the OTA's common source leaks up to VCTRL and each input device holds 1.0
       to 1.3 V.
     - blocks off_lowvt
     - OTA tail gate to VDD and its common source to VSS by a standard NMOS when off
     - off bench at ff_hot
   * - DR6 ring tails have less headroom than the replica
     - At ss_cold on 1.62 V the ring's tail node sits near 0.2 V against 0.4 V in the replica, so the ring
       carries 87 to 93% of the replica's current and the fast end drops.
     - risks freq_fast at ss_cold
     - tails sized for a saturation voltage of at most 0.15 V
     - span bench prints the lowest ring-tail Vds
   * - DR7 no run of the supply-ramp start
     - The startup row includes a 1 us supply ramp with EN high that no bench ran.
     - blocks startup
     - ramp case in the startup bench
     - startup bench, every corner
   * - DR8 AC-coupled restore at the slow end
     - A self-biased restore pulls its input back to the trip point within a few ns, so below 150 MHz CLK gives
       spurious edges.
     - blocks startup at ss_cold
     - DC-coupled restore with two converters and a weak cross-coupled pair
     - startup and duty benches at both span ends
   * - DR9 READY at power-up and at the first edges
     - Through a supply ramp with EN high nothing clears the counter, and the first CLK edge can fall inside a
       flop's recovery time.
     - risks logic_reset
     - EN held low while VDD ramps, clear released through two flops on CLK
     - not covered yet: the ready counter is not built
   * - DR10 CI time
     - 129 injection runs at about 10 s each make 16 to 22 minutes of phase noise a corner.
     - risks the CI time
     - injections from a stored orbit, 40 runs, faults aimed at short benches
     - .ci/run on a clean clone took 781 s on eight cores, the pn bench included
   * - DR11 missing lines in the power and off budgets
     - Each replica carries a full tail, the dummy converter loads cost three converter currents, and the
       counter's flops leak.
     - cosmetic
     - lines added to both budgets
     - power and off_current rows
   * - DR12 flicker weighting (not adopted)
     - The white term's factor 2 against the flicker term's 8 was taken for a 3 dB error.
     - none
     - kept as published, so the corner is f_1/f c0^2 / (4 Gamma_rms^2)
     - corner known answer in the ISF tests (160 kHz)

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 14 34 12 22 18

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1 control filter at power-up
     - With VDD ramping to 1.62 V in 1 us and EN high, the 2.2 us filter leaves the filtered D near 0.27 V at the
       ramp's end, because a real source can't pull VCTRL below VSS. EN raised 1 us after power-up also meets an
       unsettled control.
     - blocks startup, settle
     - the filter resistor is bypassed while EN is low, and by a power-up timer for about 1 us after a fast ramp;
       the startup bench keeps the control source at or above VSS
     - startup bench (ramp case, vctrl_min_v). The filtered D reaches 0.76 V at the ramp's end, so a clock
       started through a ramp with EN high is not within 1% for about 1 us; EN must be held low while VDD ramps.
       A ramp slower than about 5 us outlasts the timer, and no row covers it yet.
   * - R2 EN falling cuts a CLK pulse
     - EN falling just after CLK rises clamps DCLK at once and sends a 100 to 200 ps pulse into the tile's tree.
     - blocks the tile's state
     - EN passes through a latch that is transparent only while the internal clock is low, and DCLK is that clock
       AND the latched enable, which also drives the power-down
     - stop bench, rows stop_last_high and stop_stuck
   * - R3 VBN capacitance of long tails
     - Tails 2 um long with a saturation voltage of 0.15 V put about 9 pF on VBN, which 80 uA slews in over 50 ns.
     - blocks settle
     - tails 0.5 um long in ring and replicas (about 2 pF on VBN), OTA tail at three times IOTA
     - top and startup benches (settle rows). The flicker cost shows in the pn bench, where the replica tails
       give 70% of the bias-line noise at 1 MHz.
   * - R4 loop margin, settling and duty only at 400 MHz
     - At the slow end of ss_cold the replica pole falls and the margin could drop near 33 degrees while the row
       reports the 400 MHz value.
     - risks phase_margin, settle, duty
     - pm, settling and duty are run at both span ends too
     - rows phase_margin_slow, phase_margin_fast, settle_slow, settle_fast, duty_slow, duty_fast
   * - R5 OTA kick on the filtered control
     - At EN the OTA's common source rises from VSS, and the input device's charge lands on the filtered
       control, which recovers with 2.2 us, after the bench has stopped.
     - risks settle
     - the top bench corrects its reference by the filtered control's remaining error times the measured gain;
       the bypass switch's release charge offsets part of the OTA's kick
     - top bench, figure filter_error_mv (about 1 mV against 3.3 mV for 1% of 400 MHz)
