CHRYS design
============

CHRYS is a four-stage differential ring whose stages use the symmetric-load delay cell with replica bias
(Maneatis, Low-jitter process-independent DLL and PLL based on self-biased techniques, section III). The control
voltage is given as its drop D below VDD. A replica loop sets the stage tail current so that a switched stage
swings exactly from VDD down to the control, and the stage delay then follows D alone. This page explains the
blocks as they are built and simulated today, on the schematic netlists.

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
     - VCTRL filter (100 kOhm res_high_po, 20 pF MIM to VDD) with a bypass while off and a power-up timer,
       five-transistor OTA with a low-threshold PMOS pair (tail three times IOTA), two replica stages
   * - Ring
     - chrys_ring
     - four chrys_delay stages with the crossover at stage 0, a 7.5 x 7.5 um MIM capacitor on every node,
       dummy converter pairs on P0 to P2 and N0 to N2
   * - D2S and restore
     - chrys_d2s
     - two NMOS-input converters with swapped inputs, a weak cross-coupled pair, and the clock-gating latch that
       makes ENL
   * - Driver
     - chrys_driver
     - tapered inverters into 100 fF

The delay cell (chrys_delay) has an NMOS input pair (W = 10 um, L = 0.15 um), a tail of W = 96 um and
L = 0.5 um, and four low-threshold PMOS loads (W = 4 um, L = 0.35 um), two as diodes and two on VBP. Ring and
replicas instantiate the same cell, so they match by construction.

Schematics of the five analog cells and the delay cell are written by scripts/schematics.tcl from its device
tables, and the top level (spice/chrys.spice) is hand-written.

What changed from the published cell
------------------------------------

The published cell runs near threshold, where its loads give a wide tuning range. On SKY130's 1.8 V devices a
standard-threshold load sits so near threshold at D = 1.0 V that its current at a fixed D spreads 13 times from
ss at -40 C to ff at 85 C. We use low-threshold loads at L = 0.35 um instead, which spread about 2.1 times, and
set 400 MHz with a MIM capacitor on each node rather than with load size.

The published bias generator uses one replica. A replica with both inputs switched gives each half only half the
tail current, so we use two replicas, each wired like a switched ring stage. The first makes REP, which the OTA
holds at the filtered control. The second has its active output on its own load gates and makes VBP, so the
ring's load gates never load the OTA's input.

The control passes a 100 kOhm and 20 pF filter before the OTA, which takes the bench source's noise out at
1 MHz. A filter this slow would hold the control away from its value after a power-up, so a low-threshold switch
shorts the resistor while EN is low, and a power-up timer shorts it for about 1 us after a fast supply ramp.

Power-down and the clock gate
-----------------------------

When EN is low the mirror's series switches open, VBN is clamped to VSS and VBP to VDD, the OTA's tail gate goes to
VDD and its common source to VSS, and DCLK is held low. No low-threshold device then holds more than half the
supply between drain and source (off bench). EN reaches the mirror and the bias only through the converter's
clock-gating latch, which is transparent while the internal clock and its delayed copy are both low, so a falling
EN never cuts a CLK pulse short. At wake-up the restore pair starts in a random state, so two kit flops count two
cycles of the internal clock before the gate opens, and CLK's first pulse is a whole one.

The impulse sensitivity function
--------------------------------

The phase-noise estimate comes from the ISF of P0 and N0, injected at 32 phases from a stored orbit (isf/). At
400 MHz at tt the ISF has c0 = -0.07 and an rms of 0.57, so the flicker of the ring's own devices barely reaches
the phase noise. The estimate is set instead by noise on VBN and VBP, which moves every stage at once. At 1 MHz the
flicker of the replica tails gives about 70% of that noise and the OTA's NMOS mirror about 25% (.noise of the whole
circuit at tt). Halving it needs about four times the replica tail area, which puts more capacitance on VBN than the
OTA can slew within the settling budget, so it needs a VBN precharge at EN first.
