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
     - injections from a stored orbit, 37 runs, faults aimed at short benches
     - CI wall time recorded below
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
