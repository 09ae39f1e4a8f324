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

**Frequency rows missed at the span ends (first cut).** With the span at D = 0.90 to 1.22 V the slow end runs at 146 MHz
(ss_cold, -40 C) to 527 MHz (ff_hot, 85 C), and the fast end at 392 to 841 MHz (span bench). Covering 300 to
500 MHz with one span needs the fast end at ss_cold to exceed the slow end at ff_hot by 1.67 times, and this ring
gives 0.74. Three node loads were run (MIM 7 x 7 um, 7.5 x 7.5 um with the first OTA, 7.5 x 7.5 um with the final
OTA), and each trades one row against the other. The span can't widen much, since the OTA's input range holds the
slow end and the ring-tail headroom at 1.62 V holds the fast end. The freq_slow and freq_fast rows stay open.

**Loads at L = 0.35 um could not cover both span ends with one gain.** With the second plan's current-set
control, loads of 16/0.35 um and an 88/0.25 um input pair gave 541 MHz at the fast end at ss and -40 C
(D_int 0.963 V) at a gain of 550 uA/V, while the slow end at ff and 85 C was already 281 MHz (scratch ring with an
ideal current and an ideal replica amplifier). At L = 0.35 um the window of gains that meets both ends was 1 to 3%
wide or empty. The loads are now 40/0.5 um in ten fingers and the pair 36/0.5 um, which opens a window of 535 to
599 uA/V in the same runs.

**BSIM4 fatal check on two-finger devices.** nfet_01v8 with W = 4, L = 1, nf = 2 in the mirror stopped ngspice
with "Dsub is negative" at tt, and W/nf = 2 um with nf above 1 tripped the u0 check at ss. Those devices are
single fingers now.

Replica bias, first cut
-----------------------

**REP below the filtered control at the fast end.** The OTA's NMOS mirror (W = 4, L = 1) needed about 1.1 V of
Vgs at 85 C, which pushed the input pair into triode. REP then sat 67 to 216 mV below the control and the hot
fast ends read high. The mirror is now W = 16, L = 0.5 and REP is within 2.4 mV.

**Filter bypass too weak after power-up.** A standard-threshold NMOS across the filter resistor left the filtered
control 0.4 V short 1 us after power-up at ss_cold, because its source sits near 0.7 V and body effect holds it
in weak inversion. The bypass is now a low-threshold NMOS (W = 20 um).

**Filtered control 0.22 V at the end of a 1 us supply ramp with EN high.** The filter charges only through its
100 kOhm. A power-up timer (5 pF from VDD, 1 MOhm to VSS) now holds a pair of switches across the resistor for
about 1 us after a fast ramp, and the filtered control reaches 0.76 V at the ramp's end.

Current-set bias
----------------

These were found on a scratch netlist of the new bias with the ring, at tt, ss_cold and ff_hot, before the bias
was drawn in xschem.

**IOTA at 0.30 V.** A standard-threshold PMOS diode of 4/0.5 um needs about 1.5 V of Vsg at 80 uA, which left the
mirror's sink in triode. The diode is 32/0.5 um and IOTA sits about 1.15 V below VDD.

**REP could not follow VCI at the slow end.** With a five-transistor OTA, the output could not fall below the
pair's common source plus a saturation voltage, and at ff, 85 C and V(VCTRL) = 0.10 V VCI reached 1.64 V while
REP stayed at 1.35 V, so the ring ran at 705 MHz at the slow end. The OTA is a current-mirror OTA whose output
reaches about 0.2 V.

**A2 off by 47 mV at the slow end.** The top of R_C sat at 0.147 V for a control of 0.10 V at ff, 85 C, because
the PMOS output mirror of A2 (16/0.5 um) ran near triode with VCI close to VDD. The mirror is 48/1 um and 96/1 um,
and the error is 24 mV there (span bench run of the scratch netlist).

**The filter chain's own capacitance moved the period 12%.** The 6 MOhm chains carry about 0.2 pF of their own,
and their inner nodes were still charging from VSS when FILT rose. VBNR then fell 23 mV and VBPR rose 35 mV over
about 300 ns, and the period went from 1333 to 1491 ps at tt. With the ring removed the drift was the same, which
pointed at the filter. Tap switches now tie the five inner nodes of each chain to the driven end while bypassed,
and the period moves 0.3% over the same run.

**Bypass too weak at ss_cold.** A standard-threshold NMOS bypass (W = 2 um) left VBNR 60 mV below VBN 60 ns after
EN at ss, 1.62 V, -40 C, because VBN sits at mid-supply and body effect holds the switch near threshold. Widening
it to 8 um still left 8 mV. The bypasses are now low-threshold transmission gates.

**A half-size dummy on the bypass over-cancelled.** With the slow gate edge most channel charge already leaves
through VBN, and the dummy's own charge moved the period by -0.5% at ss_cold and -0.6% at ff_hot (0.05% at tt).
Without any dummy the single NMOS gave +1.7% at tt. The complementary bypass needs no dummy.

**Replica loop unstable.** With the bypass switch between VBN and the ring's tail gates, the OTA saw only the
replica tails above about 100 MHz, and the loop crossed at 660 to 840 MHz with 0 to 14 degrees (scratch pm run at
tt). The OTA's pair is degenerated and VBN carries 1 pF, and the loop now crosses near 100 MHz with 70 degrees or
more at every corner.

**REP at 2.28 V and VCI at 2.21 V at EN (tt, 1.80 V).** The first OTA had a header over its whole load, so its
diode nodes rose from VSS to VDD at EN and kicked both inputs through the pair's gate capacitance. The diode loads
now stay on VDD, the common sources are parked at VDD, and only the output mirrors are switched. The largest
excursion past a rail at EN fell to 242 mV (the OTA's common source, ff_hot).

**A2's loop at 30 to 43 degrees at the fast end.** Doubling A2's output current for slew raised the loop's
crossover to about 110 MHz, near the pole of its wide PMOS mirror. A2's pair is degenerated with 10 kOhm and the
capacitor on VCI is 1.2 pF, and the margin is 56 degrees or more at the fast end.

**VBPR too slow to follow VBP.** With 2 pF on VBPR the transmission gate and the VBP replica left VBPR 23 mV above
VBP when FILT rose. The frequency is about ten times less sensitive to VBP than to VBN, so VBPR's capacitor is now
0.5 pF.

**Gain centred on the span.** At R_C = 17 kOhm the slow end at ff, 85 C read 283.9 MHz and the fast end at ss,
-40 C 657.9 MHz (span bench). R_C is 18.5 kOhm, which trades the excess at the fast end for margin at the slow
end. The span itself stays at V(VCTRL) = 0.10 to 0.65 V.

**Settling after EN at ss_cold and ff_hot (open).** At 400 MHz the clock settles in 34.5 ns at tt but 44.2 ns at
ss_cold and 43.8 ns at ff_hot (top bench), and at the span ends in up to 86.9 ns (startup bench). With EN low VCI
sits at VDD, and A2 slews it down by 0.5 to 1 V with 80 uA into 1.2 pF, undershoots and then settles with its loop's
crossover of 20 to 30 MHz at the 400 MHz control. Three tries were run on the scratch netlist at ff_hot. Doubling
A2's output current with a 0.8 pF capacitor left 37.5 degrees at tt. A 3 kOhm zero in series with that capacitor
settled at tt in about 25 ns but lifted the crossover past the zero (256 MHz at tt), with 29 to 43 degrees at the
fast end.
Shrinking A2's PMOS mirror to 24/0.5 and 48/0.5 um removed the undershoot but approached from the slow side more
slowly (1.5% off at 50 ns at ff_hot) and moved the slow end at ff, 85 C to 298 MHz. The row stays open.

**Clock overshoot after EN.** For a few cycles after EN the clock runs up to 20% fast (2.05 ns periods at
400 MHz at tt), so the wake rows read 1.043 ns high and 1.093 ns low against 1.125 (stop bench). VBP starts at VDD
and lags VBN by about 7 ns. Parking VBPR at VSS with the VBP bypass open while EN is low (scratch run) made the
clock fast for longer instead (1.55 ns periods at 15 ns), and was not kept. The sequencer now holds the clock
gate closed through most of these cycles (Converter and driver, "Short CLK phases for several cycles after EN").

**OTA headroom at ss_cold (open).** At the fast end at ss, 1.62 V, -40 C VCI is 0.65 V and the low-threshold
pair's common source sits at 29 to 44 mV, so its tails run in triode. Doubling the pair to 64/0.5 um moved it to
61 mV, and adding 32/0.5 um tails with R_C raised to 20 kOhm to 50 mV (scratch span runs). A level shift of both
inputs is the likely fix.

**Duty cycle off centre, and its spread over mismatch (open).** With the ring swinging about 0.65 V at 400 MHz
the duty cycle at tt fell to 48.98% and the 20-sample spread reached 43.4 to 52.9% (duty bench). The internal
clock's series PMOS pair is now 2.0 um (50.46% at tt, top bench), and the spread reads 44.88 to 54.45%, one sample
below 45%. A converter with about twice the area in its input pairs and loads (and the same dummy loads on the
ring) gave 45.4 to 56.3%, no narrower, and was not kept.

**2.871 uA with EN low at ff_hot.** The OTA's header (standard PMOS 32/0.15 um) holds the whole supply when off and
leaked 1.145 uA, and the V-to-I switch (4/0.15 um) 0.141 uA (device currents of the off bench's deck at ff_hot).
The header is now 48/0.5 um, and the off current is 1.726 uA (off bench). Making the switch 0.5 um long as well
moved the span ends up by about 8%, because the pass device then left saturation at the slow end, so the switch
stays short.

**Span bench voided on the extracted ring.** The deck probed the ring's tails inside each stage
(xchip.xring.xstage0.tail). The extracted ring is flat, and signoff renames such inner probes only in a cell that
the deck instantiates itself, so ngspice stopped with "no such vector". Each stage now brings its tail out as a
port (TAIL), and the ring names the four nets TAIL0 to TAIL3, which keep their names in the extracted netlist
(`signoff extract signoff/chrys_ring.toml chrys_ring`). The bias names its replicas' tails REPTAIL and VBPTAIL.

**Benches three times slower on the extracted blocks.** Magic extracts every finger of a transistor as a
device of its own: 342 devices in the ring against 46 in its schematic, and 446 in the bias. The span bench at tt
took 732 s a run with both blocks extracted against 244 s on the schematics. The whole-circuit benches now
simulate Magic's extraction with each device's fingers merged back (pex/fingers.tcl, shorted dummies left out,
junction areas summed per net), set as the cells' `extracted` netlists. The span bench at tt then gave 154.06 and
181.43 MHz at the slow end and 620.81 and 580.90 MHz at the fast end (-40 and 85 C), against 154.03, 181.42,
620.59 and 580.83 MHz on Magic's own netlist, in 4.6 minutes for both runs side by side.

**pm bench timed out at ss_cold.** The small-signal runs start from an operating point with EN high and the
ring running. At ss_cold and the fast end, with the filter bypassed, gmin and source stepping failed and the
transient operating point did not finish in 30 minutes (CI run of commit ad1f082), so the margin rows there gave
no value. A scratch copy with more gmin and source steps converged at 400 MHz but hung the same way at the slow
end. The bench now shorts P3 to N3 through 1 mOhm for the small-signal runs only. The balanced operating point
has P3 equal to N3 anyway, and the short removes the ring's unstable differential mode, so the transient
operating point finishes in seconds. The pm bench then ran at ss_cold in 2 minutes (79.7, 56.1, 82.2 and
75.3 degrees for the replica loop at 400 MHz, A2, the slow and the fast end), and at tt gave the same 76.9 degrees
as before.

Drawn ring and bias
-------------------

These runs simulate Magic's extraction of both blocks with their fingers merged (pex/fingers.tcl), every other
block on its schematic.

**A2's phase margin 40.8 degrees at ss_cold.** The layout's wiring on VCI and A2's inner nodes moved the
V-to-I loop's second pole down, and at the fast end the margin fell from 56.1 to 40.8 degrees (pm bench,
ss_cold). The crossing corners had already shown the same loop at 40.2 degrees at sf and 43.6 at fs on the
schematic (make crossings). RZ, 1 kOhm of res_high_po (1 x 3 um) in series with CC, puts a zero near 130 MHz.
The margin at ss_cold is now 66.7 degrees (pm bench), and a scratch copy of the schematic gave 80.7 degrees at
sf with 1 kOhm and 72.0 with 0.5 kOhm. On the schematic the zero made settling at ff_hot 6 ns slower (top
bench, scratch copy: 50.5 ns against 44.3), which is the price of the margin.

**Settling and power after extraction (open).** The ring's nodes carry 32 to 33 fF of wiring where the
schematic estimated 10 fF, so 400 MHz at tt needs V(VCTRL) = 0.362 V against 0.310 V, and the extracted circuit
draws 6.437 mW at tt against 5.904 on the schematic (top bench, before RZ). The period also settles later: 52.4
ns at tt and 65.2 ns at ss_cold against 33.1 and 40.2, with VBN settled after 45.0 ns against 29.3 and a period
step of 1.03% when FILT rises against 0.15%. The step's cause is not found yet. The parasitic capacitance of
the filter chains and of the wiring on VBN while the filter is bypassed is the first suspect, because the OTA
slews all of it. The settle, settle_slow and settle_fast rows stay open with these figures, and the power row is
closed below.

**6.437 mW at 400 MHz against at most 6 (top bench at tt).** The extra wiring on the ring's nodes costs current
in every stage. A copy of the top bench with a zero-volt source in each block's supply and the device currents
saved (tt, V(VCTRL) = 0.362 V, 399.7 MHz) splits the 3.58 mA as follows.

.. list-table::
   :header-rows: 1

   * - Part
     - Current (uA)
   * - ring stage tails, four
     - 1479
   * - dummy converter tails in the ring, six
     - 209
   * - replica tails, two
     - 752
   * - OTA, its header and both input branches
     - 436
   * - A2, MPD and MPO, the pass device, IOTA's diode and MFEED
     - 253
   * - converter and clock gate (chrys_d2s)
     - 217
   * - driver
     - 128
   * - power-down mirror, ID2S included
     - 74
   * - sequencer
     - 35

The replica on REP is now half a ring stage (chrys_replica), which leaves each ring tail at 369 uA and the
frequency within 0.1% at the same control, and saves 188 uA. The dummy converter tails are 0.5/0.5 um,
which carry 8.5 uA instead of 35 and ran the ring 0.1% faster at the same control. The circuit now draws 5.807 mW
at tt (top bench), and the power row is met. The price is a slower start at the slow end of the span. At tt the
startup bench reads 41.1 ns to the first full cycle against 29.5, and settle_slow 124.2 ns against 113.6
(settle_fast 42.1 against 42.9). The replica loop's margin fell by 4 to 6.5 degrees (pm bench, 58.2 degrees at
ff_hot and the slow end), most likely because VBN lost the gate capacitance of half a replica tail, since a larger
CVBN gave the margin back in the scratch run below.

**A half-size VBP replica slowed the start.** With both replicas at half size the circuit drew 5.47 mW, but the
replica that pulls VBP down from VDD after EN then carries half the current, VBP fell about 4 ns later, and the
top bench's settling at tt went to 51.0 ns against 38.0 with only the REP replica halved (scratch copies of the
top bench on the extracted netlists). The replica loop's margin at ff_hot and the slow end also fell to 49.7
degrees (pm bench), because VBN lost half of its replicas' gate capacitance. A 26 x 26 um CVBN brought it back to
61.0 degrees in a scratch copy, but more capacitance on VBN can only slow the start further, so XVBP remains a
whole stage.

**A quarter-size REP replica ran the ring 4% slow.** With loads of 10/0.5 um in two 5 um fingers, a pair of
9/0.5 um and a tail of 24/0.5 um, the ring ran at 383.3 MHz at the control that gives 399.5 MHz with the whole
replica (scratch copy of the top bench at tt), so the replica no longer tracks the ring. The fast end at ss and
85 C keeps only 2.5% over its limit, so the half size stays.

**No GATE after a 1 us supply ramp at ss, -40 C with low R and C.** With EN high while VDD ramps to 1.62 V in
1 us, GATE and FILT never rose within the run (startup bench, make crossings on the drawn circuit). The supply
detector had not released: its NMOS (W = 1 um, L = 4 um) is weakest at ss and -40 C and its drain resistor lowest
with low R, so the release sat at 1.61 V (DC sweep of the sequencer alone), and at 1.62 V SENSE stayed at 0.68 V,
which held SUPOK low. At W = 1.2 um the release lies at 1.20 to 1.50 V over the corners and crossings, and a
scratch copy of the ramp run at that crossing raised GATE at 0.98 us.

**Two new misses in the CI run of 9d8d75d.** The stop bench saw a 0.097 ns CLK pulse when EN fell at
ff_hot, against at least 1.125 ns (Converter and driver, "Runt on CLK when EN fell as the clock rose"). The pn
bench stopped at tt, because the copy that takes the test charge had drifted 0.22 V from its twin before the
kick. The pn bench now starts both copies of the test charge from the stored orbit's state (Benches), and it
ran at every corner.

**Ring start after EN varies between runs at tt.** With GATE at edge 8 the top bench at tt read 41.8 ns
to settle against at most 40, FILT at 58.0 ns and 158 mV past a rail (signoff sim), where the same bench on the
previous sequencer and clock gate read 10.87 ns, as in the CI run. In the new run CLK opened at 44.5 ns, because
the ring sat still for about 20 ns after EN. A scratch copy of the top bench that wrote the waveforms (tt, EN at
5.1 ns) shows why: VBNR stays below 40 mV until 12 ns, reaches 0.39 V at 20 ns and 0.67 V at 25 ns, and the ring
starts at once when it gets there (P3 and N3 apart by 87 mV at 28 ns). So the ring does not rest on its balance
point. The bias itself takes about 20 ns to wake from cold, which is most of the settle figure at tt (see
"Settling after EN" above). The 10.9 ns runs had started warm: with EN low the clock-gating latch can rest with
ENL high in the operating point, and the bias then runs before EN. Every bench that starts from EN low now sets
ENL low in its operating point, so each run starts cold.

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

**Converter too slow at the fast end at ss, -40 C.** At ss_cold the fast end runs near 620 MHz, and the
duty there read 58 to 65% (startup bench, and a scratch copy of it). With low R and C at ss and -40 C (make
crossings) the fast end runs at 750 MHz and the converter stopped: ICLK stayed high, so FILT and READY never rose
although the ring ran with 0.97 V of differential swing. Each converter half ran on 40 uA. Tails of 4/0.5 um
(80 uA) give 52.8% at ss_cold and 53.5% at 750 MHz (scratch copy), 49.3% at 400 MHz at ff_hot (top bench,
45.9% before) and 5.90 mW at tt against 5.75. The same change closed the duty spread over mismatch: 20 samples
at tt read 47.83 to 53.33% (duty bench), against 44.88 to 54.45% before, so the starved converter was the
source of that spread. Tails of 3/0.5 um left 57.1% at 750 MHz.

**Runt on CLK when EN fell as the clock rose.** The stop bench read a 0.097 ns CLK pulse at ff_hot (CI run of
9d8d75d). It came at the eighth phase, where EN fell 10 ps before CKA rose. The enable latch stays transparent
until LEN falls, 68 ps after CKA, so EN still passed. ENLB rose 60 ps after CKA and pulled CKA low again through
MNG2 40 ps later, and CKB copied that 100 ps pulse into DCLK, since GATEL kept its value until the next low phase.
The latched EN now gates DCLK as well: GATEL is NOR(GATELB, ENGB), where ENGB is a light inverter on the latch node
X. The CKA to CKB delay is eight inverters instead of four (180 ps against 104 ps at ff_hot), because with four CKB
rose only 35 ps after LEN fell. A first version took ENLB into the NOR, and with EN 11 ps after CKA at ff_hot GATEL
fell 3 ps after CKB rose, because ENLB carries most of the converter's off switches. With ENGB and EN 7 ps after
CKA it falls 60 ps before, and for EN 17 ps or more after CKA the pulse leaves whole (scratch copies of the stop
bench at ff_hot, EN stepped by 10 ps around one edge).

**Short CLK phases for several cycles after EN (open at ff_hot).** With GATE at ICLK edge 2 the first CLK pulses at
400 MHz had phases of 0.94 ns (high, ff_hot), 0.95 ns (low, tt) and 0.92 ns (low, ss_cold), and the phases stayed
under 1.125 ns up to ICLK edge 8 at ff_hot and 6 at tt and ss_cold (scratch copies of the stop bench's first run,
at V(VCTRL) = 0.362, 0.421 and 0.257 V). GATE is now a flop of its own that rises at edge 8, once the counter has
reached 7, so the first CLK pulse comes with edge 9. The counter, FILT and READY still count from the clear flops
(ARM), so the gear shift and READY keep their edges. The stop bench, which now sets 400 MHz on the settled clock,
reads 1.259 and 1.211 ns at tt, 1.279 and 1.185 ns at ss_cold, and 1.145 ns low but 1.101 ns high at ff_hot. At
ff_hot the clock before FILT runs 5.5% faster than after it (2.37 ns periods where the settled clock has 2.50), on
top of the overshoot. Scaled from a scratch run at a lower control, the first pulse with 1.125 ns high would come
with edge 11. Each edge costs about 7 ns at the slow end at ss_cold, where the first whole CLK cycle now comes 90.4
ns after EN (startup bench) against at most 100. A first try with GATE at edge 9 put it at 97.7 ns in a scratch
run, and by that run's edges edge 11 would put it near 104 ns. A delay from an RC was not tried, because R and C
move it 1.6 times over the corners. Long enough at ff_hot (35 ns from EN), it would hold CLK until 56 ns at
ss_cold, past the 51.6 ns that the settle row reads there. The row stays open until the step at FILT is found.

Sequencer
---------

**The first routed sequencer doubled every whole-circuit transient.** The first SystemVerilog sequencer counted
with a four-bit Johnson counter, a thermometer of its carries and a flag flop ahead of each output, so that every
path from flop to flop was one gate deep at ss, -40 C. The routed block held 16 flops, a clock gate and three 8x
clock buffers, 655 transistors against 296 in the kit-cell schematic it replaced. The transistor count, not the
switching, sets the cost of each time step: one 140 ns run of the whole circuit at tt and V(VCTRL) = 0.375 V took
67 s against 35.6 s with the schematic sequencer, with the same 7035 time points (scratch copy of the model bench's
deck). The model bench took about 2 min a control against 1 min. The counter is now a ripple counter preset while
cleared, as the schematic had it, with generated clocks on its stages in the timing constraints and the flow's
clock tree built from 2x buffers. It has 9 flops and 342 transistors, and the same run takes 38.8 s with the first
CLK edge within 10 ps of the schematic's.

**GATE's clear at the slow corner.** With GATE cleared by ARM, as in the schematic, ARM's release reached GATE's
flop 1.29 ns after the ICLK edge against a removal time of 1.37 ns at ss, 1.60 V, -40 C (flow bench, -0.08 ns).
GATE's input is low while ARM is, so GATE is now cleared with the synchroniser.

Phase noise
-----------

**Estimate -84.75 dBc/Hz at 1 MHz against -92 (pn bench at tt; -88.3 at ss_cold and -84.66 at ff_hot).** The
ring's own devices give -98.6 dBc/Hz (white) and -103.6 (flicker), but noise on the bias lines gives -85.0.
VBN carries 15.5 nV/rtHz and VBP 94 nV/rtHz at 1 MHz, against gains of 2.8 and -0.3 GHz/V. A .noise run of the
whole circuit at tt with the frequency gains as output puts 70% of that noise on the replica tails' flicker and
25% on the OTA's NMOS mirror. The tails are 0.5 um long so that VBN, at about 2 pF, slews within the settling
budget. This is the first design run against the phase-noise row, and the row stayed open. With the gear-shift filter of
the second revision the estimate at tt is -93.78 dBc/Hz (pn bench), and the bias lines' white part (-95.2) is now
the largest term.

Benches
-------

**The pn bench stopped at ss_cold and ff_hot.** Its search ran only over the control span, and 400 MHz lies
outside the span at both corners (D = 1.23 V at ss_cold, 0.75 V at ff_hot). The search now runs from D = 0.70 to
1.45 V, and a copy whose ring has not started counts as 0 Hz.

**The pn bench took about 20 minutes a corner.** At tt it made 55 ngspice runs: eight short search decks whose
frequencies came from the start-up transient and missed 400 MHz by about 20%, three rounds of three 160 ns orbit
decks, and 36 injection decks of two copies each. ngspice's subcircuit expansion takes about 45 s for two copies
of the chip and 7 s for one, so most of each injection deck's time went to setting it up. The search now runs
whole single-copy orbits (0.25 and 0.35 V, then secant steps), the test charge runs from the stored orbit's
state, and each injection deck reruns its transient for eight phases with the charge moved. Each shift is read
from 4 to 6.5 periods after its charge, which gave the same ISF as the old window (3 to 7.5 periods) within 0.1%
of its peak on the old runs' own records.

.. list-table:: pn bench at tt on the schematic, two ngspice runs at once beside other jobs
   :header-rows: 1

   * - Run
     - ngspice runs
     - Core time
     - Wall time
     - pn_1mhz_dbc
     - corner_1f3_khz
   * - before
     - 55
     - about 4600 s
     - 2606 s
     - -93.02
     - 14.9
   * - after
     - 14
     - about 2700 s
     - about 1700 s
     - -93.01
     - 14.9

Core times are sums of each run's CPU time, so they move with the load on the machine. Timed back to back, one
old injection deck (one phase) took 83 s and a new deck 42 s plus about 30 s a phase.

**The pn bench stopped at ss_cold and took 1200 s of core time at tt (drawn circuit).** The per-phase reruns
read -94.07 dBc/Hz at tt, as the bench before them, in 593 s and about 1200 s of core time. At ss_cold the search
stopped at once, because the grid orbit at 0.25 V ran at 271 MHz with FILT at 81 ns and made 17 periods after FILT
where the frequency needs 20. Most of the time went to the injections (about 20 s a phase for two copies), and
the sequencer held 269 of each copy's 489 transistors. The test-charge deck, also of two copies, ran in about
5 s in all, so the time lies in the transients and not in the subcircuit expansion.

The bench now leaves the sequencer out of every transient from the stored orbit (FILT and GATE from VDD), runs
those transients with KLU, and puts a reference and four charged copies in one transient, so 32 phases take eight
runs. The bias gains come from one 30-period run of three copies from the stored orbit's state, in place of two
160 ns runs from EN. Three grid orbits run at once, the next control comes from inverse quadratic interpolation
through them, and the search stops within 0.5% of 400 MHz. An orbit that ends too soon after FILT steers the
search but is never stored. On the stored tt orbit of the per-phase reruns, the new injections gave the same
ISF (-0.95340 against -0.95333 at its peak sample) and ring terms within 0.02 dB.

.. list-table:: pn bench on the drawn circuit, one corner at a time, three ngspice runs at once on a machine
   shared with other jobs (load 4 to 8 on eight cores)
   :header-rows: 1

   * - Bench
     - Corner
     - ngspice runs
     - Core time
     - Wall time
     - pn_1mhz_dbc
     - corner_1f3_khz
   * - before RZ, signoff sim
     - tt
     -
     -
     -
     - -94.07
     - 14.3
   * - before, CI run of 9d8d75d
     - ss_cold
     -
     -
     -
     - -95.42
     -
   * - before, CI run of 9d8d75d
     - ff_hot
     -
     -
     -
     - -93.86
     -
   * - per-phase reruns
     - tt
     - 13
     - about 1200 s
     - 593 s
     - -94.07
     - 14.4
   * - per-phase reruns
     - ss_cold
     - 2
     - 117 s
     - 67 s
     - stopped
     -
   * - after
     - tt
     - 18
     - 603 s
     - 277 s
     - -94.07
     - 14.3
   * - after
     - ss_cold
     - 18
     - 483 s
     - 224 s
     - -95.35
     - 11.3
   * - after
     - ff_hot
     - 18
     - 576 s
     - 265 s
     - -93.85
     - 12.0

Wall times are the bench's own, from its first ngspice run to its report, except at ss_cold before, where the run
stopped and signoff's time is given. The per-phase reruns at tt had no timer on each run, so their core time is
signoff's user time less the few seconds signoff itself takes. Under a heavier load (8 on eight cores) the new
bench took 794 s of core time and 430 s at tt and 754 s and 436 s at ff_hot, with the secant search that came
before the interpolation, so the load can move both figures by half. With reltol=1e-3 in the header, which the
bench overrides only in its .noise of the bias lines, it read -94.05 dBc/Hz and 14.3 kHz at tt in 439 s of core
time and 203 s. The bench's `minutes` is now 10, twice the slowest corner's 282 s through signoff.

**Bias-line noise moves with the sequencer (open).** The pn bench's .noise of the bias lines runs at the DC
operating point with FILT held at VDD. Without the sequencer in that run (GATE held high or low) the FM term's
white part at tt read -98.23 dBc/Hz and its flicker part -111.93, against -95.26 and -118.07 with it, which would
move pn_1mhz_dbc from -94.07 to about -96.0 dBc/Hz. The two operating points differ by less than 1 mV on every
node outside the clock path. Without the sequencer the converter's input pair (MA1, MA2) adds noise on VBNR and
VBPR and the filter resistors' share falls 2.6-fold, and with it the input pair adds none. The tolerance moves it
the same way: with reltol=1e-3 in the header the run read -98.40 and -112.41 dBc/Hz, and pn_1mhz_dbc -96.13
instead of -94.07. The bench keeps the sequencer in this run, as it always had, and sets reltol=1e-4 in it
whatever the header says. The cause is not found yet.

**Settling at tt read 10.9 ns in one run and 41.7 ns in another.** The top bench's settling run follows five search
runs. A repeat of the CI run's top bench at tt read 10.9 ns, as the CI run did, and FILT rose there 42 ns after EN,
sixteen periods of 2.5 ns, so the ring ran at speed from EN on. The same deck with the search left out and V(VCTRL)
set to the search's result started from everything off (FILT 58 ns after EN) and read 41.7 ns, with a rail
excursion of 158 mV on the OTA's common source. With the half-size REP replica the full top bench also started from
everything off and read 38.0 ns and 159 mV. Which state the operating point found was not controlled by the bench. Each bench that starts from EN low
now holds ENL low in its operating point (``.ic``), so every run starts cold.

**CI took 79 minutes against 30.** In the CI run of 9d8d75d chrys's spec check alone took 4455 s on eight cores.
Most of it went to 20 tight time steps a period at reltol=1e-4 over windows longer than the figures need, to
searches that ran a fixed number of steps after they had converged, and to the pn bench, which ran last. A span
run at tt took 222 s at reltol=1e-4 and 144 s at 1e-3 with the same figures within 0.01%, while 100 ps steps at
1e-3 moved the fast end 0.8% and were not kept. The options now hold reltol=1e-3 (the pn bench's .noise deck keeps
1e-4), the span bench reads its fast end from 120 to 140 ns, the duty, top and stop searches stop once close to
400 MHz, the start-up bench's span-end runs end at 350 and 200 ns and its ramp run takes steps up to 50 ps, and
the longest benches start first. In the CI run of 6cbc371 the spec check took 1173 s and the whole of `.ci/run`
about 22 minutes, and in the CI run of b42c7d2, with the span's slow end read up to 300 ns again, 1288 s and
1405 s.

**A mismatch sample missed the span bench's slow-end window.** With the slow end read from 200 to 250 ns, sample
13 at tt started late (FILT at 160 ns) and its sixth rise of P3 came after 250 ns, so no figure was printed (CI
run of 6cbc371). A rerun of the same deck up to 300 ns started earlier (FILT at 130 ns) and read 147.6 MHz, so
the slow end's start time moves by tens of ns between numerically different runs. The slow end is read up to
300 ns again.

**CLK swing read 105% of VDD.** The top bench took the swing from the peaks of CLK, which overshoot the rails on
each edge. It now reads the levels at the middle of the high and low phases.

**Stop bench searched on the clock's first cycles.** The bench set 400 MHz from the four CLK periods after 40 ns,
in three 100 ns runs, and each of its eight stop runs went on 10 ns past the fall of EN, about 790 ns of simulation
a corner (5 min 3 s at ff_hot). At ss_cold the ring starts about 30 ns after EN, so that window held the fast first
cycles. Read on ICLK, the same window took the search to V(VCTRL) = 0.29 V, where the settled clock runs near 300
MHz, and the CLK phases read 1.6 to 1.7 ns. The search now counts ICLK from 80 ns, after FILT at every corner,
starts from 0.35 V with a gain of 0.75 GHz/V and stops within 1% or after three runs of 98 ns, and it lands within
1% of the top bench's controls (0.363, 0.417 and 0.284 V against 0.362, 0.421 and 0.282). The stop runs start from
the fourth CLK rise, step by the CLK period just before it, and end 3 ns after EN falls. That is about 640 to 710
ns a corner, and the bench took 4 min 36 s at tt, 3 min 57 s at ss_cold and 4 min 55 s at ff_hot. Starting the stop
runs at the second CLK rise would save another 40 ns, but the last pulse then falls in the overshoot after EN and
read 1.135 ns at ff_hot, so the stop row would measure the wake as well.

**Top bench voided at tt by the later GATE.** The period step across FILT took eight CLK periods before FILT, and
with GATE at ICLK edge 8 and FILT at edge 16 there are only seven, so ngspice stopped on a negative index. The step
now counts the ungated clock ICLK, which has run since the ring started.

**Model bench and its fault in CI.** The model bench first ran its nine transistor runs one after another, about
13 minutes a corner on a loaded machine, and the planted R_C fault reruns it at every corner. In the CI run of
6fd29c6 the fault alone took 21 minutes, and the whole run 51 minutes. The bench now deals its controls to three
decks that run at once, each ngspice on one thread (4 min 7 s at tt on an idle machine, against 8 min 39 s).
That fault drew R_C at half its width, which left the slow end near 80 MHz at ss_cold, where FILT rose at 206.9 ns,
inside the bench's window. The bench then stopped with an error, which is no catch. The planted slip is now R_C
drawn 25% long, which the model bench measures at every corner and which takes the model's fast end to 468.0 MHz
at ss_cold (517.1 at tt, single runs on a patched copy).

**Routed sequencer without a schematic.** With the schematic sequencer gone, every row that signoff also holds on
the schematic stopped with "there is no file build/xschem/chrys_seq.spice". The routed netlist now stands for the
sequencer's schematic too (signoff/chrys.toml).

**CI over its 30-minute aim.** The CI run of de28788 took 2894 s, against 1198 s before the model, the logic and
the flow came in. Its spec check took 1936 s against 1599 s in the run of 6fd29c6, where the model bench still ran
its decks one after another: with three decks at once the spec check's processes outnumber the cores, and every
bench stretches. The faults took 845 s, most of it the R_C fault, which reruns the model bench at each corner, and
the last 14 minutes of the run shared the cores with a release run of the same commit. One model bench at tt took
10 min 55 s of CPU time on an idle machine (signoff sim), so each pass over the three corners costs about half an
hour of CPU. The next step is to cut the model bench's transistor time (its slow end needs 260 ns of the whole
circuit, because the bias settles in up to 158 ns there), which the faster wake of the next design change also
shortens.

**Model bench timed out in CI.** In the CI run of 457ba9e the model bench had not finished at tt and ss_cold
after its 20 minutes, so the model rows gave no value and the R_C fault could catch nothing. At ff_hot it took
19.8 minutes, and the pn bench up to 18 minutes. The same bench alone at tt took 6 min 52 s and 18 min 54 s of CPU
time (signoff sim, idle machine), against 10 min 55 s of CPU for de28788 on the machine of that run, so the
budget had no margin. Both benches now have 40 minutes. Cutting the model bench's transistor time remains the real
fix (above).
