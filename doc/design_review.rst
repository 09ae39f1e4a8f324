Design review
=============

The plan was reviewed twice before design work, and its second revision once more, by reading and hand calculation only. Each fault below has the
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
     - EN held low while VDD ramps (datasheet), clear released through two flops on ICLK, and a supply detector
       that holds the clear while VDD is low (DR17)
     - logic bench: Icarus testbench and reset test on the RTL and the routed netlist, unknown flops at power-up
       included
   * - DR10 CI time
     - 129 injection runs at about 10 s each make 16 to 22 minutes of phase noise a corner.
     - risks the CI time
     - injections from a stored orbit, 40 runs, faults aimed at short benches
     - the pn bench took 6 to 11 minutes a corner in the last CI runs; the whole .ci/run took 781 s at the first cut and
       2894 s in the CI run of de28788, with the model bench and its fault (doc/failures.rst)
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

Findings of the first cut
-------------------------

The first cut ran every bench of the locked rows on the schematic. Its runs showed these faults in the first plan,
which the second revision of the plan fixes.

.. list-table::
   :header-rows: 1
   :widths: 14 34 12 22 18

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - FC1 control law spread
     - At a fixed drop D the frequency spread 3.6 times over the corners (146 MHz at ss_cold, -40 C against
       527 MHz at ff_hot, 85 C at D = 0.90 V), so no fixed span covered 300 to 500 MHz.
     - blocks freq_slow, freq_fast
     - V(VCTRL), referred to VSS, sets a current through a kit resistor, and the replica loop makes the stage
       swing whatever that current needs
     - span bench at both temperature ends of every corner, and its 20-sample mismatch rows
   * - FC2 bias-line phase noise
     - Flicker on VBN and VBP (replica tails 70%, OTA mirror 25%) gave -85.0 dBc/Hz at 1 MHz against the ring's
       own -98.8 and -103.7.
     - blocks phase_noise
     - gear-shift filter: VBN and VBP reach the ring through about 5 MOhm, bypassed until FILT
     - pn bench, FM term from VBNR and VBPR
   * - FC3 REP past the rail at EN
     - REP reached 2.76 V on 1.80 V at 6.1 ns after EN (top bench, tt) as the OTA's common source was released
       into the undriven replica output.
     - forward-biases junctions
     - OTA with an NMOS pair whose common sources are parked at VDD when off and whose diode loads stay on VDD;
       only the output mirrors are switched off the supply
     - top bench, row rail_excursion (at most 300 mV)
   * - FC4 1/f^3 corner from the ring devices alone
     - corner_1f3_khz read 261.7 kHz from the ring devices while the bias-line term, which is flicker, set the
       estimate at 1 MHz, so the stretch row read met with the true corner above 1 MHz.
     - misreports a stretch row
     - the FM term is split into white and flicker parts, and the corner is where the whole estimate's 1/f^3 part
       meets its 1/f^2 part
     - known-answer test in tests/isf.test
   * - FC5 low-threshold rule at half the supply
     - The off bench counted a low-threshold device only with more than half the supply across it, so the pass
       device of the new V-to-I (DR14) at 0.9 V would have passed.
     - misses off_lowvt
     - the rule is now 0.1 V across the channel with EN low
     - off bench and its tests
   * - FC6 generated schematics
     - The leaf cells were grids of devices written by a script, with "edit the script" in each, so no designer
       could read or edit them as circuits.
     - blocks review
     - the writer is gone and the .sch files are the sources, placed as the circuit reads
     - the schematics in xschem/

Review of the second revision
-----------------------------

The second revision of the plan (current-set control, gear-shift filter, sequencer) was reviewed in the same way
before the new circuit was built.

.. list-table::
   :header-rows: 1
   :widths: 14 34 12 22 18

   * - Fault
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR13 bypassed filter too heavy to slew
     - With 5 pF on VBNR a 240 uA OTA slews for 20 to 23 ns and settles 2.85 times slower, 45 to 52 ns in all
       against 40, and FILT then freezes the late value.
     - blocks settle
     - the ring's tail gates are the filter capacitance on VBNR (about 1.5 pF), the OTA's output slews with
       twice its side current, and VBN carries 1 pF for the loop's margin
     - top bench prints vbn_settle_ns and filt_step_pct; settle rows at 400 MHz and both span ends
   * - DR14 low-threshold pass device across the supply
     - With EN low at ff, 1.98 V, 85 C the pass device would hold 1.98 V, and its leakage would run through R_C.
     - blocks off_lowvt
     - standard-threshold switch between the pass device and R_C inside A2's loop, weak pull-up on the pass
       device's drain
     - off bench with the 0.1 V rule at ff_hot
   * - DR15 span sized as a control ratio
     - f rises as about I^0.7 to I^0.78, so 4.5 times in control gives about 2.9 in frequency at ff against 3.46
       needed for the 270 and 550 MHz targets.
     - blocks freq_slow or freq_fast
     - span 0.10 to 0.65 V (6.5 times in current); ring loads at L = 0.5 um so one gain covers both ends
     - span bench at both temperature ends of every corner, and at the crossings outside CI
   * - DR16 amplifier headroom at 1.62 V
     - A2's PMOS pair at a 0.90 V input has no room for Vsg and its tail at ss, -40 C, and a PMOS OTA pair sees
       only D_int for Vsg plus Vsd,sat.
     - blocks freq_fast at ss_cold
     - span top at 0.65 V for A2 with low-threshold NMOS loads; OTA with a low-threshold NMOS pair
     - span bench prints a2_tail_vds_min_v and ota_tail_vds_min_v; see the note below
   * - DR17 power-on pulse against a ramp with EN high
     - A timed pulse spread 1.68 times by the R and C corners either ends 0.7 us late at ss_cold or lets FILT
       rise during a 1 us ramp at ff_hot.
     - blocks startup (ramp case)
     - supply-level detector of standard-threshold devices in the sequencer, enabled only while EN is high
     - startup bench's ramp case at every corner; the 100 us ramp (``make ramp``) has not been run

DR16 is only partly met. At ss, 1.62 V, -40 C and the fast end the OTA's common source sits at 29 mV, so its
tails are in triode there (span bench, ss_cold). The loop still holds REP within 15 mV of VCI at that point, but
the OTA's gain is low there. No row of the specification fails on it, so it is not on signoff/pending, and it
stays open here and in doc/failures.rst until the pair is widened.
