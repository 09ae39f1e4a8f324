CHRYS design
============

CHRYS is a four-stage differential ring whose stages use the symmetric-load delay cell with replica bias
(Maneatis, Low-jitter process-independent DLL and PLL based on self-biased techniques, section III). We keep the
cell and its replica loop, but the control no longer sets the load's gate drive. V(VCTRL), referred to VSS, sets
a current I_C = V(VCTRL)/R_C through a kit resistor, a low-threshold pass device drawn like one finger of the load
devices copies that current into the loads, and the replica loop makes each switched stage swing whatever the
current needs. This page explains the blocks as they are built and simulated today: the ring and the bias drawn
and extracted, the sequencer routed from its RTL, and the other blocks as schematics.

Blocks
------

.. list-table::
   :header-rows: 1

   * - Block
     - Cell
     - Contents
   * - Power-down mirror
     - chrys_mirror
     - NMOS diode on IREF that stays biased with EN low; IOTA (80 uA, sunk) and ID2S (40 uA, sourced) through
       series switches on ENL
   * - Replica bias
     - chrys_bias
     - A2 (V-to-I) with the pass device, its series switch and R_C; the current-mirror OTA of the replica loop;
       two replica stages, the one on REP half a ring stage; the gear-shift filter on VBN and VBP with its bypass
   * - Ring
     - chrys_ring
     - four chrys_delay stages with the crossover at stage 0, dummy converter pairs on P0 to P2 and N0 to N2,
       no capacitor on the nodes
   * - D2S and restore
     - chrys_d2s
     - two NMOS-input converters with swapped inputs, a weak cross-coupled pair, and the clock-gating latch that
       makes ENL and passes GATE
   * - Sequencer
     - chrys_seq
     - SystemVerilog through the stock flow: a clear synchroniser and a counter on the internal clock that
       raises GATE at edge 8, FILT at 16 and READY at 32
   * - Supply detector
     - chrys_supply
     - a supply-level detector of standard-threshold devices that holds the sequencer's clear while VDD is
       low with EN high
   * - Driver
     - chrys_driver
     - tapered inverters into 100 fF

The delay cell (chrys_delay) has an NMOS input pair (W = 36 um, L = 0.5 um), a tail of W = 96 um and
L = 0.5 um, and four low-threshold PMOS loads (W = 40 um in ten fingers, L = 0.5 um), two as diodes and two on
VBP. The replica that makes VBP is a chrys_delay like the ring's stages. The one that makes REP (chrys_replica)
is half a stage, device for device: loads of 20 um in five fingers, a pair of 18 um and a tail of 48 um, all at
L = 0.5 um. Its loads and tail keep the ring's current density and finger width, so it sits at the ring's levels
on half a stage's current. Every analog leaf cell is an xschem schematic, the sequencer is SystemVerilog, and the
top level (spice/chrys.spice) is hand-written SPICE.

Control law
-----------

A2 is a current-mirror OTA with a low-threshold PMOS pair, so its input can sit at 0.10 V. It drives the gate of
the pass device (VCI) until the top of R_C equals V(VCTRL). A standard-threshold PMOS switch sits between the pass
device and R_C, inside A2's loop, so when EN is low it holds off the supply while a weak pull-up leaves the pass
device with nothing across it. The OTA of the replica loop then makes the switched replica's low level equal VCI,
so each load device of a switched ring stage carries ten times I_C (the pass device is drawn like one of the
load's ten fingers) and each load of the REP replica five times I_C.
R_C is 18.5 kOhm, which gives 540 uA a load device for each volt of control at tt and 27 C.
CC (about 1.2 pF from VCI to VDD) sets A2's dominant pole, and RZ (1 kOhm of res_high_po) in series with it
adds a zero near 130 MHz. Without RZ the drawn bias left A2 40.8 degrees at ss_cold, because the layout's
wiring moved the loop's second pole down. With it the worst margin is 61 to 67 degrees at the three corners (pm
bench).

With the current set, the frequency at a fixed control depends on R_C (about 14% at its corners), the node
capacitance and the load devices through the swing D_int = VDD - VCI, instead of on the load's threshold. The
span V(VCTRL) = 0.10 to 0.65 V is 6.5 times in current and about 3 times in frequency, enough to hold the slow end
under 300 MHz at ff and 85 C while the fast end stays above 500 MHz at ss and -40 C. Above the span the pass
device leaves saturation, and below it the ring slows. A sweep at tt found neither a fold-back up to 1.2 V nor a
stop down to 0 V (61.5 MHz there), and a jump to about 1.3 GHz at 1.4 V that was not investigated (datasheet,
"Beyond the span and without IREF").

The loads are low-threshold PMOS at L = 0.5 um. At L = 0.35 um the ring's frequency against load current spread
so far over the corners that no single gain covered both span ends. The input pair carries most of the node
capacitance, since gate oxide does not follow the MIM corners, so the ring has no MIM loads.

What changed from the published cell
------------------------------------

The published cell sets the stage delay from the load's gate drive, and its frequency at a fixed drop follows the
load's (D - Vt)^2 and mobility. On SKY130 that law spread 3.6 times over the corners at a fixed drop (first cut,
doc/failures.rst), so CHRYS sets a current instead, as above.

The published bias generator uses one replica. A replica with both inputs switched gives each half only half the
tail current, so we use two replicas, each wired like a switched ring stage. The first makes REP, which the OTA
holds at VCI. The second has its active output on its own load gates and makes VBP, so the ring's load gates never
load the OTA's input.

The published loop drives the ring's bias lines directly. On SKY130 the replica tails' flicker on VBN and VBP set
the first cut's phase noise (about -85 dBc/Hz at 1 MHz), so the lines reach the ring through a gear-shift filter.
VBN and VBP pass six 1000 um res_high_po segments each (about 6 MOhm) to become VBNR and VBPR. On VBNR the ring's
own tail gates are the capacitance, and on VBPR a 0.5 pF MIM capacitor to VDD. While EN is low and until FILT
rises, a low-threshold transmission gate shorts each line, so the loop sets the ring within the settling window.
Tap switches also tie the inner nodes of each chain to the driven end while bypassed. Without them the chain's own
capacitance, still charging when FILT rises, pulled VBNR down 23 mV and moved the period 12% over 300 ns.
The bypass gates fall slowly (long-channel NAND), so the channel charge leaves through the driven side.

The replica-loop OTA is a current-mirror OTA with a low-threshold NMOS pair. VCI sits between about 0.65 V
(ss, -40 C, fast end) and 1.7 V (ff, 85 C, slow end), so the pair must be NMOS, and its output must reach down
to about 0.5 V for VBN at the slow end, which a five-transistor OTA with this pair could not. The pair is
degenerated (split tails and a 2.6 kOhm resistor) and VBN carries a 1 pF MIM capacitor, which puts the loop's
crossover near 100 MHz with 70 degrees or more while the output still slews with twice the side current.

Supply current
--------------

At 400 MHz and tt the drawn circuit draws 3.23 mA (5.807 mW, top bench). The table splits it by block, from a
copy of the top bench with a zero-volt source in each block's supply and the device currents saved, at
V(VCTRL) = 0.362 V.

.. list-table::
   :header-rows: 1

   * - Part
     - Current (uA)
   * - ring stage tails, four
     - 1476
   * - dummy converter tails in the ring, six
     - 51
   * - VBP replica (whole stage) and REP replica (half stage)
     - 375 and 188
   * - OTA, its header and both input branches
     - 437
   * - A2, MPD and MPO, the pass device, IOTA's diode and MFEED
     - 252
   * - converter and clock gate (chrys_d2s)
     - 217
   * - driver
     - 128
   * - power-down mirror, ID2S included
     - 74
   * - sequencer
     - 35

The ring's share follows its node capacitance, most of which is the pair's gates and the 32 to 33 fF of wiring a
node. The dummy converter pairs only have to present the converter's gate load, so their tails are 0.5/0.5 um and
carry 8.5 uA each. The REP replica is half a stage, while the VBP replica stays whole, because it pulls VBP down
from VDD after EN and at half size the start took 13 ns longer (doc/failures.rst).

Power-down and the clock gate
-----------------------------

When EN is low the mirror's series switches open, VBN and VBNR are clamped to VSS and VBP and VBPR to VDD, VCI and
IOTA sit at VDD, A2's common sources go to VSS, the OTA's common sources go to VDD and its output mirrors lose their
supply through a header whose far side is grounded, and DCLK is held low. No low-threshold device then holds more
than 0.1 V between drain and source (off bench). The OTA's diode loads stay on VDD, so at EN nothing inside the OTA
jumps from one rail to the other; the first arrangement, with a header over the whole OTA, kicked REP to 2.28 V and
VCI to 2.21 V on a 1.80 V supply through the pair's gate capacitance. EN reaches the mirror and the bias only
through the converter's clock-gating latch, which is transparent while the internal clock CKA and its delayed copy
CKB are both low. GATE passes a second latch on the same enable. DCLK is CKB AND GATEL, and GATEL is high only while
both latches hold a high input, so the gate's enable changes only while CKB is low. CKB follows CKA through eight
inverters (180 ps at ff_hot), which leaves time for a latch output that changes just as the latches close. The
enable latch also pulls CKA low as soon as EN passes, and that can shorten CKA, but then GATEL is already low and
the short pulse never reaches DCLK. For example, with EN falling 7 ps after CKA rises at ff_hot, GATEL falls 60 ps
before CKB rises and no pulse leaves, and with EN 17 ps after CKA the pulse leaves whole. The sequencer opens the
gate at edge 8 of the internal clock, so the first CLK pulse is a whole one and comes after the clock's fast first
cycles.

Start-up sequencer
------------------

The sequencer counts rising edges of the internal clock ICLK and raises its outputs in turn. All three are cleared
while ENL is low or the supply detector (chrys_supply) holds SUPOK low. For the first 15 to 20 ns after the ring
starts, VBP is still falling from VDD and the clock runs up to 20% fast, so at 400 MHz the first cycles have phases
of 0.9 to 1.1 ns. GATE waits for edge 8, and from edge 9 on every phase is at least 1.137 ns, the high phase at
ff_hot, where the clock also runs about 5% fast until FILT rises (stop bench, CI run of b42c7d2).

.. list-table::
   :header-rows: 1

   * - Output
     - Rises at ICLK edge
     - Purpose
   * - GATE
     - 8
     - opens the clock gate, so CLK starts with a whole pulse at edge 9
   * - FILT
     - 16
     - engages the gear-shift filter once the replica loop has settled
   * - READY
     - 32
     - tells the tile that the clock has settled

The logic is written in SystemVerilog (rtl/chrys_seq.sv) and taken through the kit's stock OpenROAD flow on
sky130hd by flow/run.tcl. The edge counts are parameters (GATE_EDGE, FILT_EDGE and READY_EDGE). The routed
netlist is turned into a subcircuit of kit cells by pex/routed.tcl, with each net's wire capacitance from the flow's
SPEF as one capacitor to VSS, and every whole-circuit bench simulates that netlist (``make seq``).

The clear is released through two flops on ICLK, because the first ICLK edge can fall inside a flop's recovery
time (0.68 ns at ss, -40 C), and a late release then costs one cycle rather than a wrong count. The released clear
(ARM) rises on edge 2. The count is a four-bit ripple counter that is preset to 2 while cleared: its first bit
toggles on ICLK, and each bit above toggles on the fall of the one below. The top bit falls on each wrap, at
edges 16 and 32, and clocks FILT and then READY. GATE is a flop on ICLK that sets once the count reads 7, so it
rises at edge 8. It is cleared with the synchroniser rather than by ARM, because a clear released by ARM falls
inside the flop's removal time at the slow corner. Once READY is high the first bit is held cleared, and only the
synchroniser and GATE still see ICLK. The preset follows from FILT_EDGE, so READY always comes 16 edges after
FILT, and the RTL refuses counts that the timing constraints below do not cover.

A kit flop's clock-to-output delay and setup time take 1.2 ns at ss, -40 C against a fastest ICLK of 1.83 ns
there, so a synchronous binary counter does not fit. A first version counted with a Johnson counter and a
thermometer of its carries, every flop on ICLK. It met timing but carried 655 transistors, and the whole-circuit
transients ran twice as long (doc/failures.rst). The ripple counter keeps four flops on ICLK and 342 transistors.

.. list-table:: Sequencer figures (logic and flow benches, routed netlist)
   :header-rows: 1

   * - Figure
     - Value
   * - Icarus checks, RTL and routed netlist
     - 1473 and 1474, no failure, no unknown output after reset
   * - routing DRC violations
     - 0
   * - worst slack at the slow corner (ss, 1.60 V, -40 C, 1.80 ns, 5% derate)
     - 0.072 ns
   * - worst slack at the fast corner (ff, 1.95 V, 100 C, 1.35 ns, 5% derate)
     - 0.161 ns
   * - cells, flops, transistors
     - 23, 9, 342

Each corner is timed at a period just under its own fastest ICLK, one corner loaded at a time. Every ripple stage
has a generated clock, so its toggle and FILT and READY are timed. The timing exceptions follow from the order in
which things move:

- ENL and SUPOK reach only the synchroniser and GATE, whose inputs are low when the clear is released, so they
  are not timed.
- ARM releases the ripple stages while their clocks stand still (the first bit toggles one ICLK period after ARM
  rises), and READY only ever asserts the first bit's clear, so neither is timed against the ripple clocks.
- GATE rises on a change of the first bit alone. The second and third bits have two ICLK periods to reach it and
  the top bit is false-pathed, since it first moves after GATE is high.
- FILT and READY drive the filter switches and the READY pin, where no ICLK flop samples them, so their ports are
  not timed. GATE must settle within one period, because it feeds the clock-gating latch.

The Icarus testbench (benches/chrys_seq_tb.sv) wraps the logic with a behavioural ring that starts a few
nanoseconds after ENL, runs its first periods off the settled one and stops only while ICLK is low, as the
clock-gating latch does. It toggles EN at random (fixed seed), drops EN in every phase of the count, clears
through SUPOK in the middle of a count, and starts from unknown flops as a supply ramp leaves them.

The supply detector clears the sequencer during a supply ramp with EN high, where ENL alone would let it count
at a supply too low for the loops. It is a leaf schematic of its own (chrys_supply). A standard-threshold NMOS
(W = 1.2 um, L = 4 um) looks at a poly divider at 0.66 of VDD and pulls its drain resistor down once VDD is high
enough. A PMOS across part of the divider adds about 45 mV of hysteresis after release. MIM capacitors divide like
the resistors, so the divider is right as soon as EN rises and on a fast ramp. The detector's own supply switch
opens while EN is low, so it draws nothing then.

The release point follows the NMOS threshold and the poly resistors, so it spreads 0.3 V over the corners and the
crossings. The NMOS is sized so that the worst of them, ss at -40 C with low R and C, still releases 0.12 V
below 1.62 V.

.. list-table:: Release of the detector, sequencer alone, VDD swept slowly with EN high
   :header-rows: 1

   * - Corner
     - Release (V)
   * - tt
     - 1.38
   * - ss_cold
     - 1.43
   * - ff_hot
     - 1.30
   * - ss, -40 C, low R and C
     - 1.50
   * - ff, 85 C, high R and C
     - 1.20

These are DC sweeps of a scratch deck holding only the detector and the schematic sequencer of the first cut. On
the whole circuit with a 1 us ramp at ss, -40 C with low R and C, GATE rose at 0.98 us (VDD at 1.59 V), a scratch
copy of the start-up bench's ramp run. With the first NMOS (W = 1 um) the release there sat at 1.61 V, and GATE
never rose (see doc/failures.rst).

Verilog-A model
---------------

model/chrys.va describes CHRYS from its pins, for runs too long for the transistors. It is compiled with
OpenVAF, and OpenVAF's simulator interface is continuous in time, so the model uses no events. Its state lives
on three internal nodes: a timer that counts nanoseconds from EN, the frequency, and the phase in cycles, each
held by ddt. The equations are:

- I_C = V(VCTRL)/R_C, and the settled frequency f = f_ref (I_C/I_ref)^a exp(b ln^2(I_C/I_ref)) with
  I_ref = 20 uA.
- After EN the ring starts after a delay, a fraction above f, and relaxes toward f with the loop's time
  constant. FILT adds a small step at edge 16.
- The phase integrates the frequency. ICLK edge k comes at phase k, so GATE, FILT and READY rise at phases 8,
  16 and 32 through smooth steps.
- CLK is high for the duty fraction of each cycle (a smooth step of cos(2 pi phase) against cos(pi duty)), and
  low until GATE and while EN is low.
- The supply current is a straight line in frequency while EN is high and a constant when it is low.

The model bench (benches/model.tcl) fits these parameters at each corner from the transistors and then checks
the model. It runs the whole circuit, with the drawn ring and bias extracted and the routed sequencer, at nine
controls spread evenly over the span, and reads each run's settled frequency, duty cycle and supply current in a
window after FILT. R_C comes from a copy of the kit's resistor chain between VR and VSS, found in the netlist and
held at V(VR) in the same run, so the fit follows the resistor corners. The law's three parameters (f_ref, a and
b) are a least-squares fit of ln f against ln(V(VCTRL)/R_C) at the two span ends and three controls between them.
The delay, the time constant and the start error come from the run nearest the middle of the span. The model then
runs in ngspice at the other four controls, and its own CLK waveform is measured in the same window as the
transistors'. model_error is the largest difference of the four. The bench writes the nine controls with both
frequencies into model.csv in its run folder.

The law's exponent a is 0.60 at ff_hot, 0.69 at tt and 0.74 at ss_cold (model bench, CI run of de28788; the
datasheet lists every parameter). A single exponential is a rough picture of the wake: the fit starts the ring 66
to 69% fast and relaxes it in 2.9 to 6.6 ns, and at ss_cold about 1% of overshoot follows on the transistors. The
frequency is what the model is held to, and its first CLK edge at 0.375 V came within 0.3 ns of the transistors'
at tt (a single run).

Ring layout
-----------

The ring is drawn by layout/chrys_ring.tcl, a Magic script that places the kit's device generators and paints
the wires (``make layout`` writes build/layout/chrys_ring.gds). One stage is drawn as a subcell and placed four
times in a 2 x 2 grid, stages 0 and 1 above stages 3 and 2, all in the same orientation. A second copy of the
subcell without the converter dummies serves stage 3, whose outputs feed the real converter at the top level,
and it keeps every wire of the others, so all eight nodes see the same wiring.

.. image:: chrys_ring_layout.png

A stage is built up in rows, from the bottom:

.. list-table::
   :header-rows: 1

   * - Row
     - Contents
   * - converter dummies
     - two 4/0.15 pairs with their 0.5/0.5 tails on VBD, gates on the stage's own outputs
   * - tail
     - 96/0.5 in 12 fingers on VBN, a dummy finger at each end, substrate taps above and below
   * - input pair
     - six 12/0.5 units interdigitated A B A B A B (A on INP, B on INN), a dummy at each end
   * - bias loads
     - MBIASN and MBIASP on VBP, mirrored about the stage's centre, dummies at the ends
   * - diode loads
     - MDIODEN and MDIODEP, mirrored, dummies at the ends, n-well tap above

Dummies have gate, source and drain on their row's supply, so LVS drops them. Devices at L = 0.5 um have gate
contacts on one side only, the side their gate strip runs on. Each output leaves on a metal3 column, OUTN 3 um
left of the stage's centre and OUTP 3 um right of it, which ties the pair's drain strap, both load drains, the
diode's gate and the converter dummies' gates. Stages 0 to 1 and 2 to 3 connect in metal4 along the rows, and
1 to 2 and 3 to 0 drop or rise in metal3 through the neighbouring stage. The crossover from stage 3 to stage 0 is
two mirror-image jogs in metal4, N3 from the left column to the INP strip and P3 from the right column to the
INN strip. Bias and supply rails run along the rows in metal1 and join metal3 spines at the left edge, where the
ports are labelled.

We keep metal1 on the source and drain stripes only where a strap lands (40% of the finger). With full stripes a
load device had 4.5 fF between drain and source in extraction, and 2.0 fF with the shortened ones, which took
the wiring capacitance of each ring node from about 44 to 35 fF. Dropping the unused gate contacts and spacing
the P and N wires between stages 3 um apart in metal4 took it to 33 fF.

Extracted wiring capacitance (``signoff extract``, Magic, capacitance only), summed over every neighbour of the
node:

.. list-table::
   :header-rows: 1

   * - Node
     - P0
     - N0
     - P1
     - N1
     - P2
     - N2
     - P3
     - N3
   * - wiring (fF)
     - 32.5
     - 32.9
     - 32.4
     - 33.2
     - 32.8
     - 33.2
     - 32.6
     - 32.1

The largest parts on N0 are 10.7 fF to VDD (mostly inside the load devices), 5.1 fF to VSS, 3.6 fF to stage 0's
tail, 2.5 fF to VBP and 2.4 fF to P0. The whole cell has 489 fF of wiring capacitance (signoff's
chrys_ring.wiring_fF). The schematic had carried 10 fF a node as an estimate, now removed.

The ring's own configuration (signoff/chrys_ring.toml) runs the ring alone in benches/ring.sp, with 300 uA a
stage set by diodes matched to the tail (VBN) and, at half that current, to a load device (VBP), which puts a
switched stage's low level where the replica loop would. Its row holds the frequency between 250 and 450 MHz.

.. list-table::
   :header-rows: 1

   * - Ring alone at 300 uA a stage (MHz)
     - tt
     - ss_cold
     - ff_hot
   * - schematic, no wire estimate
     - 403.2
     - 335.3
     - 475.3
   * - extracted
     - 345.3
     - 277.2
     - 417.0

The impulse sensitivity function
--------------------------------

The phase-noise estimate comes from the ISF of P0 and N0, injected at 32 phases from a stored orbit (isf/).

The pn bench records its orbit with the bias filter engaged. It finds the rise of FILT in the run, fails when FILT
never rises, and takes the orbit's frequency from periods that start four periods after it. Runs that start from
an operating point or from the stored orbit hold FILT at VDD from a bench source, because an operating point can
leave the sequencer's counter in any state. The transients from the stored orbit (the test charge, the bias gains
and the injections) also leave the sequencer out and hold GATE at VDD. The sequencer holds about half of the chip's
transistors and plays no part in the ring once FILT is high, and without it a copy runs more than twice as fast.
The .noise run keeps it, because leaving it out moves the bias-line noise (see below).

The control for 400 MHz is found on whole orbits, each a 160 ns run of one copy from EN. The first three run at
once at V(VCTRL) = 0.25, 0.35 and 0.45 V, because on the drawn circuit 400 MHz lies at 0.28 V at ff_hot, 0.36 V at
tt and 0.42 V at ss_cold. Further orbits follow until one lies within 0.5% of 400 MHz, and that orbit is the
stored one. Each takes its control from inverse quadratic interpolation through the three orbits closest to 400
MHz when they bracket it, and from a secant through the two closest otherwise. At ff_hot the grid's three orbits
point to 0.2839 V and the orbit there runs at 399.90 MHz, where a secant step had given 400.98 MHz. An orbit 0.5%
off 400 MHz moves the estimate by 0.04 dB through the carrier alone. A slow orbit can end before it has made 20
periods after FILT (0.25 V at ss_cold runs at 271 MHz with FILT at 81 ns), so its mean period after FILT steers
the search, but it is never stored. Every later transient starts from the stored orbit's state.

.. list-table:: Runs of the pn bench after the search
   :header-rows: 1

   * - Run
     - Copies
     - Length
     - Result
   * - test charge
     - 2
     - 0.375 periods
     - node capacitance from 1 fC
   * - bias gains
     - 3
     - 30 periods
     - df/dVBNR and df/dVBPR from 10 mV offsets at the ring
   * - injections, eight runs
     - 5
     - 6.7 periods
     - shift after a charge of 1% of q_max at four phases each
   * - linearity, two runs
     - 3
     - 6.6 to 7.6 periods
     - shift after half the charge at the four largest samples
   * - device noise
     - 7 devices alone
     - 32 phases
     - drain-current noise and conductances
   * - bias-line noise
     - 1
     - .noise
     - frequency noise from VBNR and VBPR

An injection run holds a reference copy and one copy for each of its phases, all started from the orbit's state an
eighth of a period before the first phase, so every copy takes its charge at its own time and shares the
reference's time steps. The shared steps matter, because a reference from a separate run of the same copy differs
from it by up to 0.011 (1.2% of the ISF's peak at tt), which is half of the ISF's mean. The cost of a run grows
faster than its number of copies (a step takes about 3.0 ms a copy with two copies and 4.6 ms with five, with KLU),
so we stop at four phases a run. The phase shift still drifts a little for several periods after the charge (by
0.8% of the peak between the third and the fifth period after it), so each shift is read from 4 to 6.5 periods
after its charge.

The offset sources sit between the filter and the ring, and the gate charge of the ring's tails disturbs the end of
the filter chain when an offset steps in. The gain then settles over about 18 periods (2.04 GHz/V in the first
period after the step and 2.48 GHz/V from the 18th on, at tt), so the bench compares each offset copy's last ten
periods of a 30-period run with the reference's.

The bias-line noise comes from .noise at the DC operating point, where the ring rests at its balance point. Its
result depends on more than the bias. Without the sequencer the FM term's white part at tt read -98.23 dBc/Hz
against -95.26 with it, and its flicker part -111.93 against -118.07, although the two operating points differ by
less than 1 mV on every node outside the clock path. Without the sequencer the converter's input pair adds noise
on VBNR and VBPR, and with it that pair adds none. A header with reltol=1e-3 moves the result the same way
(-98.40 and -112.41 dBc/Hz). The bench keeps the sequencer in this run, as before, and sets reltol=1e-4 in it,
and the cause stays open (doc/failures.rst). The transients need no such setting: with reltol=1e-3 the ring terms
at tt moved by 0.13 dB at most.

Stage count
-----------

The rms ISF of a ring falls about as N^-3/2, while at fixed power and frequency each node's charge swing falls
as N^-2 and its noise current as N^-1, so over 2N nodes a differential ring's phase noise rises about as N (Hajimiri,
Limotyrakis and Lee, Jitter and phase noise in ring oscillators). A stage must give a gain of 1/cos(pi/N), 2.0 at
three stages and 1.41 at four. We chose four stages: about 1.2 dB of phase noise against three, a robust
oscillation at the slow end at ss_cold where the gain is least, and quadrature phases for a later trim loop.

``make stages`` runs the pn bench on rings of three, four and five chrys_delay stages, typed from the ring's
schematic by isf/stages.tcl with the same crossover and the same dummy loads on every node, with the bias extracted
and the rest of the circuit as in the CI runs. All three rings run on their schematics, so they share one footing,
and each finds its own control for 400 MHz.

.. list-table:: ISF of P0 against the stage count, tt, rings on their schematics
   :header-rows: 1

   * - Stages N
     - 3
     - 4
     - 5
   * - V(VCTRL) for 400 MHz (V)
     - 0.1759
     - 0.2896
     - 0.4050
   * - frequency found (MHz)
     - 399.95
     - 399.89
     - 400.06
   * - c0
     - 0.041
     - 0.044
     - 0.033
   * - gamma_rms
     - 0.561
     - 0.310
     - 0.245
   * - gamma_rms against N = 4
     - 1.81
     - 1
     - 0.79
   * - (4/N)^1.5
     - 1.54
     - 1
     - 0.72
   * - gamma_rms N^1.5
     - 2.91
     - 2.48
     - 2.73
   * - ring white, ring flicker at 1 MHz (dBc/Hz)
     - -97.67, -100.65
     - -101.36, -104.02
     - -103.84, -106.56
   * - supply current (mA)
     - 2.00
     - 2.82
     - 3.99

These runs were made before the sequencer took its present form, with the first routed sequencer and with a copy
of the extractor that took its node order from the ring's ports, which the extractor itself now does. The ISF and
the ring terms do not depend on the sequencer (a repeat with the schematic sequencer gave the same figures), but
the bias-line terms do (see the .noise caveat below), so the table leaves them and the totals out. With 32 samples
a period, the shifted ISFs of the other nodes are off by up to a sample at N = 3 and 5, where 32 does not divide
into 2N, and the estimate uses P0 and N0 only, whose half-period shift is exact.

The rms ISF falls with N, a little more slowly than N^-3/2 in both directions (gamma_rms N^1.5 is 2.48 at N = 4 and
2.7 to 2.9 at the others). The three rings are not at equal power, since each stage's current is a fixed multiple
of I_C and each needs its own control for 400 MHz, so these runs do not test the rise of phase noise with N at fixed
power directly. The ring's own terms improve by 2.5 dB from four stages to five for 41% more current.

Phase-noise budget
------------------

The pn bench prints the estimate at 1 MHz by source at each corner. The ring terms come from the ISF of P0 and N0
and the stage devices' noise, and the bias-line terms are the FM term from VBNR and VBPR.

.. list-table:: Phase noise at 1 MHz offset from 400 MHz by source, dBc/Hz (pn bench, CI run of de28788)
   :header-rows: 1

   * - Source
     - tt
     - ss_cold
     - ff_hot
   * - ring, white
     - -102.38
     - -104.42
     - -99.84
   * - ring, flicker through c0
     - -104.55
     - -106.13
     - -104.61
   * - bias lines, white
     - -95.27
     - -96.40
     - -95.64
   * - bias lines, flicker
     - -117.71
     - -121.01
     - -116.94
   * - converter and driver (bound, tt only)
     - -124.7
     -
     -
   * - total estimate
     - -94.07
     - -95.37
     - -93.84
   * - c0 and gamma_rms of P0
     - 0.034, 0.362
     - 0.089, 0.398
     - -0.023, 0.334
   * - 1/f^3 corner (kHz)
     - 16.2
     - 14.0
     - 13.5

The bias lines' white noise is the largest term at every corner, 4 to 8 dB above the ring's own white noise. The
FM gain is 2.3 to 2.5 GHz/V on VBNR and -0.5 to -1.0 GHz/V on VBPR, and the term's split between the filter
resistors and the amplifiers behind them was not run (see the .noise caveat above). The total keeps 1.8 to 3.4 dB
to the specification's -92 dBc/Hz and misses the -98 dBc/Hz stretch row.

Delay noise of the converter and driver
---------------------------------------

The ISF covers the ring alone, so the converter and the driver add their own delay noise after it. We bound it at
400 MHz and tt with .noise of each stage alone at its switching point (scratch decks of chrys_mirror, chrys_d2s and
chrys_driver into 100 fF, not kept). The converter's cross-coupled pair gives it hysteresis, so it never rests at
mid-rail: its noise was taken at the crossing (inputs equal) and referred to its differential input, and its input
slope (1.62 V/ns) and common mode (1.393 V) come from the schematic ring's orbit, which is slower than the extracted
ring's (1.76 V/ns), so the bound errs high. Each of the 15 inverting stages after it was held with its output at
VDD/2 by its input, found by bisection. Each stage's output noise density over its output slew gives a timing
jitter density, and the stages add in power.

.. list-table:: Delay noise at 1 MHz offset from 400 MHz, tt
   :header-rows: 1

   * - Part
     - L(1 MHz) (dBc/Hz)
   * - every stage, output noise over output slew, flicker included
     - -125.3
   * - white noise folded by sampling at 400 MHz (1 MHz to 10 GHz)
     - -133.9
   * - bound, both added
     - -124.7
   * - converter alone (largest single part)
     - -126.4

The bound lies about 28 dB below the ring's estimate, so it moves the total by less than 0.01 dB. At 1 MHz the
converter's input noise is 48 nV/rtHz, mostly flicker, against 11 nV/rtHz at 100 MHz.

Bias layout
-----------

The bias block is drawn by layout/chrys_bias.tcl, a Magic script that places the kit's device generators and
draws every wire with paint commands. ``make layout`` writes build/layout/chrys_bias.gds, and ``make images``
redraws the picture below. The block measures 189 by 269 um (50,900 um2).

.. image:: chrys_bias_layout.png

Each device sits in its own guard ring. NMOS rows stand on a VSS rail in metal1 and PMOS rows hang upside down
from a VDD rail, so every PMOS row faces the NMOS row below it across a channel of metal2 tracks, one track a net.
A gate, a drain, or a source that is not on the rail leaves the device on a metal3 stub in the gap beside it and
lands on its track. Nets that reach more than one channel run on metal3 spines along the left edge, beside the
wide VDD and VSS spines. The script checks that no two metal3 stubs of different nets come within the metal3
rules of each other, because a stub from the row above and one from the row below can meet in the channel.

.. list-table::
   :header-rows: 1

   * - Row, from the top
     - Contents
   * - P1
     - enable and bypass logic (PMOS), the IOTA mirror (MDIODE beside MTAILA, MTAILB and MFEED), MPD, MPO, the
       pass device, its pull-up and the switch, dummies at both ends
   * - PA
     - A2's input pair as A B B A, each half in a well of its own source, dummies at both ends
   * - N1
     - logic NMOS, the OTA's tail diode, RDA, the switches, A2's low-threshold mirrors between dummies
   * - P2
     - the OTA's header and loads, with MOMA and MOMB outside MOPA and MOPB
   * - N2
     - the OTA's pair as A B B A between dummies, its tails, RDEG and the output devices
   * - P3, N3
     - the replicas XREP and XVBP side by side, N3 mirrored about its middle, dummies at both ends
   * - P4
     - the PMOS taps and bypass devices, each over the middle of one filter resistor
   * - N4
     - the two filter chains, the NMOS taps hung from the channel side, and R_C

Multi-finger devices that are split in two (the pair halves, MTGN's two fingers, whose short gates the kit
generator would contact at alternate ends) are parallel devices that LVS merges back.

Each filter line is one serpentine of 60 straight 100 um res_high_po segments (W = 0.35 um) joined in metal1,
because the kit's 0.35 um generator draws no bends. The taps leave at every tenth joint, and LVS merges the ten
segments between taps into the schematic's 1000 um resistor. The MIM capacitors lie over the chains: CC and CVBN
over the VBN line, CVBPR, CBYP and CBYPB over the VBP line. Every bottom plate is VDD or VSS, so it also shields
the chain from the top plates. In the filter's channel BYPB is the top track, where the PMOS taps' gates land, and
BYP the bottom one, where the NMOS taps' gates land, so no bypass gate stub crosses VBNR or VBPR. The NMOS taps
hang from the channel side of their tall row, which keeps their stubs a few um long; hung from the rail, their
BYP and VBPR stubs ran side by side for 100 um and coupled 11 fF.

The whole-circuit benches simulate Magic's extraction of the ring and the bias with each transistor's fingers
merged back into one device (pex/fingers.tcl, set as each cell's ``extracted`` netlist). Magic writes every
finger as a device of its own, 342 in the ring against 46 in its schematic, and the benches then ran three times
slower. The merge sums each net's junction areas, writes the device as the schematic does (total width and nf),
and leaves out the shorted dummies, whose terminals all sit on one rail. On the span bench at tt the merged and
Magic's own netlists agree within 0.04% (doc/failures.rst).

``signoff run signoff/chrys_bias.toml`` passes DRC (KLayout and Magic) and LVS, and its one row, V(VR) against
V(VCTRL) at 0.375 V with the bias block alone, reads 8.2 to 10.8 mV against at most 15. The extracted netlist
adds 1.75 pF of wiring in all. The largest couplings of the filter outputs to switching nets are 0.69 fF (VBPR to
BYP) and 0.37 fF (VBNR to BYP).

.. list-table::
   :header-rows: 1

   * - span at tt (MHz)
     - slow end, -40 / 85 C
     - fast end, -40 / 85 C
   * - schematic bias
     - 173.51 / 201.80
     - 698.36 / 646.29
   * - extracted bias
     - 173.54 / 202.01
     - 697.84 / 644.76
