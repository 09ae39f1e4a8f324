Design failures
===============

Each failure met while building CHRYS, with its cause and the fix that went in. Runs are ``signoff sim`` on the
schematic netlists unless a line says otherwise.

Ring and loads
--------------

**Frequency spread 13 times at a fixed control.** The first loads were standard-threshold PMOS at L = 0.15 um,
which sit near threshold at D = 1.0 V (Vth 0.68 V at tt, 0.91 V at ss and -40 C). A scratch I-V run at
Vsg = Vsd = 1.0 V gave 114, 19.5 and 249 uA at tt, ss_cold and ff_hot. The loads are now low-threshold PMOS at
L = 0.35 um (234, 149 and 309 uA, a spread of 2.1).

**Frequency rows missed at the span ends.** With the span at D = 0.90 to 1.22 V the slow end runs at 146 MHz
(ss_cold, -40 C) to 527 MHz (ff_hot, 85 C), and the fast end at 392 to 841 MHz (span bench). Covering 300 to
500 MHz with one span needs the fast end at ss_cold to exceed the slow end at ff_hot by 1.67 times, and this ring
gives 0.74. Three node loads were run (MIM 7 x 7 um, 7.5 x 7.5 um with the first OTA, 7.5 x 7.5 um with the final
OTA), and each trades one row against the other. The span can't widen much, since the OTA's input range holds the
slow end and the ring-tail headroom at 1.62 V holds the fast end. The freq_slow and freq_fast rows stay open.

**BSIM4 fatal check on two-finger devices.** nfet_01v8 with W = 4, L = 1, nf = 2 in the mirror stopped ngspice
with "Dsub is negative" at tt, and W/nf = 2 um with nf above 1 tripped the u0 check at ss. Those devices are
single fingers now.

Replica bias
------------

**REP below the filtered control at the fast end.** The OTA's NMOS mirror (W = 4, L = 1) needed about 1.1 V of
Vgs at 85 C, which pushed the input pair into triode. REP then sat 67 to 216 mV below the control and the hot
fast ends read high. The mirror is now W = 16, L = 0.5 and REP is within 2.4 mV.

**Filter bypass too weak after power-up.** A standard-threshold NMOS across the filter resistor left the filtered
control 0.4 V short 1 us after power-up at ss_cold, because its source sits near 0.7 V and body effect holds it
in weak inversion. The bypass is now a low-threshold NMOS (W = 20 um).

**Filtered control 0.22 V at the end of a 1 us supply ramp with EN high.** The filter charges only through its
100 kOhm. A power-up timer (5 pF from VDD, 1 MOhm to VSS) now holds a pair of switches across the resistor for
about 1 us after a fast ramp, and the filtered control reaches 0.76 V at the ramp's end.

Converter and driver
--------------------

**Converter tails starved at ss_cold.** An NMOS switch on ENL between the ID2S pin and the tail diode had only
0.8 V of gate drive at 1.62 V and -40 C, so VBD fell and the weak cross-coupled pair held the converter output
high. CLK never toggled although the ring ran. The switch is gone, since the mirror's own series switch gates ID2S.
The same starving gave a 0.16 ns CLK runt after EN at tt.

**201 uA with EN low.** The converter output was parked low by an NMOS while the ring nodes sit at VDD, which
opened a path from VDD through the mirror-diode pull-up and the input pair. The tail nodes are now lifted to VDD,
the cross-coupled pair is footed by ENL, and the internal clock is NOR(OA, ENLB). The off current fell to 5 nA at
tt.

**Converter locked by a strong restore pair.** A cross-coupled pair at L = 0.5 or 0.3 um removed the start-up
runt but locked the converter at ss_cold (0.5 um) and at tt (0.3 um). It stays at L = 1 um.

**Duty cycle 51.4% at tt.** The NOR's series PMOS skewed the edges. Duty moves by 3.4% per um of that device's
width (duty bench, 20 samples), and 1.5 um centres it.

**Short first CLK phase after EN.** The clock gate took ENL, which rises while the converter is still waking,
and the restore pair wakes in a random state. The first cycle could then pass a 0.62 ns low phase (ss_cold) or a
0.63 ns high phase (ff_hot) into the tile (stop bench). Two kit flops (sky130_fd_sc_hd__dfrtp_1) clocked by the
converter's internal clock and cleared by ENL now hold the gate closed for two cycles. Their output passes a latch
like the enable latch, so the gate still changes only while the clock is low.

Phase noise
-----------

**Estimate -84.75 dBc/Hz at 1 MHz against -92 (pn bench at tt; -88.3 at ss_cold and -84.66 at ff_hot).** The
ring's own devices give -98.6 dBc/Hz (white) and -103.6 (flicker), but noise on the bias lines gives -85.0.
VBN carries 15.5 nV/rtHz and VBP 94 nV/rtHz at 1 MHz, against gains of 2.8 and -0.3 GHz/V. A .noise run of the
whole circuit at tt with the frequency gains as output puts 70% of that noise on the replica tails' flicker and
25% on the OTA's NMOS mirror. The tails are 0.5 um long so that VBN, at about 2 pF, slews within the settling
budget. This is the first design run against the phase-noise row, and the row stays open.

Benches
-------

**The pn bench stopped at ss_cold and ff_hot.** Its search ran only over the control span, and 400 MHz lies
outside the span at both corners (D = 1.23 V at ss_cold, 0.75 V at ff_hot). The search now runs from D = 0.70 to
1.45 V, and a copy whose ring has not started counts as 0 Hz.

**CLK swing read 105% of VDD.** The top bench took the swing from the peaks of CLK, which overshoot the rails on
each edge. It now reads the levels at the middle of the high and low phases.
