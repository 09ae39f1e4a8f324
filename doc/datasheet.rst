CHRYS datasheet
===============

CHRYS is a gated clock source for one accelerator tile of a SKY130 processor, built on the kit's 1.8 V devices. A
four-stage differential ring with symmetric loads and replica bias runs at 300 to 500 MHz, set by a control
voltage over a span that is the same at every corner and supply. With EN low it draws leakage only. After EN rises
it opens its output with a whole pulse, engages a noise filter on its bias lines and raises READY once the period
has settled.

Every figure on this page comes from the run named beside it. Unless a line says otherwise, that is the CI run
of commit de28788 (``.ci/run`` on a clean clone, 2026-12-25), in which the ring and the bias are simulated from
their extracted layout, the sequencer from its routed netlist, and the other blocks from their schematics. The
curves are drawn by ``make plots`` from that run's folders.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - VDD
     - supply
     - 1.62 to 1.98 V
   * - VSS
     - ground
     -
   * - EN
     - input
     - CMOS, high runs the clock, low powers down
   * - IREF
     - input
     - 20 uA into the pin from a reference that stays on while EN is low
   * - VCTRL
     - input
     - control voltage referred to VSS, 0.10 to 0.65 V, through at most 10 kOhm; draws no DC current
   * - CLK
     - output
     - rail-to-rail clock into 100 fF, low while EN is low, whole pulses only
   * - READY
     - output
     - high once the filter is engaged and the period has settled, when EN rises with VDD in range; cleared at once
       by EN low

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - supply VDD
     - 1.62 to 1.98 V
   * - temperature
     - -40 to 85 C
   * - reference IREF
     - 20 uA
   * - control V(VCTRL)
     - 0.10 to 0.65 V
   * - load on CLK
     - 100 fF

The corners of the runs are tt (1.80 V, 27 C), ss_cold (ss, 1.62 V, -40 C, high R and C) and ff_hot (ff, 1.98 V,
85 C, low R and C), so they pair ss with 1.62 V and ff with 1.98 V. The frequency rows hold at both temperature ends
of each corner. The fast end falls as the supply rises, so at ss and 85 C it is lower at 1.98 V than the table's
minimum.

Operation
---------

The control sets a current I_C = V(VCTRL)/R_C, and the ring's frequency rises with it as about I_C^0.7. When EN
rises the bias and the ring wake from cold. The internal clock ICLK then clocks the start-up sequencer, which opens
the clock gate at ICLK edge 8, so the first CLK pulse comes with edge 9, engages the bias filter (FILT) at edge 16
and raises READY at edge 32. When EN falls, CLK finishes the pulse it is in and stays low, and READY falls at once.

.. figure:: chrys_settling.png

   CLK period against its settled value from EN at 400 MHz, tt, with the rise of FILT and READY (top bench).

.. figure:: chrys_tuning.png

   Frequency against V(VCTRL) at the three corners: transistors (points) and the Verilog-A model fitted at the same
   corner (lines), model bench.

Hold EN low while VDD ramps. A supply detector also holds the sequencer cleared while VDD is low with EN high, and
releases it between 1.20 and 1.50 V over the corners and crossings (DC sweeps, doc/design.rst).

Characteristics
---------------

.. list-table:: Characteristics (min and max over tt, ss_cold and ff_hot, typical at tt)
   :header-rows: 1

   * - Row
     - Limit
     - Min
     - Typ
     - Max
     - Source
   * - Frequency at the slow span end, -40 / 85 C (MHz)
     - at most 300
     - 138.4
     - 154.2 / 181.7
     - 226.8 (ff_hot, 85 C)
     - extracted
   * - Frequency at the fast span end, -40 / 85 C (MHz)
     - at least 500
     - 512.4 (ss_cold, 85 C)
     - 620.2 / 581.0
     - 716.7
     - extracted
   * - Start-up to the first full-swing cycle (ns)
     - at most 100
     - 44.7
     - 76.6
     - 93.3 (ss_cold)
     - extracted
   * - Settling to 1% of the period at 400 MHz (ns)
     - at most 40
     - 43.2
     - 43.2
     - 52.6 (ss_cold), missed
     - extracted
   * - Duty cycle at 400 MHz (%)
     - 45 to 55
     - 49.60
     - 51.10
     - 51.92
     - extracted
   * - Duty cycle, 20 mismatch samples at tt (%)
     - 45 to 55
     - 49.21
     -
     - 52.40
     - extracted
   * - Supply power at 400 MHz, tt (mW)
     - at most 6
     -
     - 5.872
     -
     - extracted
   * - CLK swing settled at 400 MHz (% of VDD)
     - at least 90
     - 100
     - 100
     - 100
     - extracted
   * - Replica-loop phase margin at 400 MHz (deg)
     - at least 50
     - 62.3 (ff_hot)
     - 72.7
     - 73.7
     - extracted
   * - Supply current with EN low, ff_hot (uA)
     - at most 2
     -
     -
     - 1.781
     - extracted
   * - Low-threshold devices blocking with EN low, ff_hot
     - 0
     -
     -
     - 0
     - extracted
   * - Phase noise at 1 MHz from 400 MHz, estimate (dBc/Hz)
     - at most -92
     - -95.37
     - -94.07
     - -93.84 (ff_hot)
     - extracted
   * - Phase noise at 1 MHz, stretch, tt (dBc/Hz)
     - at most -98
     -
     - -94.07, missed
     -
     - extracted
   * - 1/f^3 corner, stretch, tt (kHz)
     - at most 500
     -
     - 16.2
     -
     - extracted
   * - Model frequency error at the four compare controls (%)
     - at most 3
     - 0.57
     - 1.06
     - 1.08 (ff_hot)
     - model against extracted
   * - Sequencer testbench failures / checks / unknowns after reset
     - 0 / at least 20 / 0
     -
     - 0 / 1473 / 0
     -
     - RTL and routed netlist
   * - Sequencer routing violations
     - 0
     -
     - 0
     -
     - routed layout
   * - Sequencer worst slack, slow / fast corner, 5% derate (ns)
     - at least 0
     -
     - 0.072 / 0.161
     -
     - routed layout

Source "extracted" means the whole circuit with the ring and the bias from their extracted layout. The phase noise
is an estimate from the impulse sensitivity function and .noise spectra, because ngspice has no periodic noise
analysis. Settling misses its limit at every corner and stands open (doc/failures.rst). A low-threshold device
counts as blocking when more than 0.1 V stands between its drain and source with EN low.

.. figure:: chrys_phase_noise.png

   Phase-noise estimate by source at 400 MHz, tt (pn bench).

.. figure:: chrys_duty.png

   CLK duty cycle against V(VCTRL) at the three corners (model bench's transistor runs).

Beyond the span and without IREF
--------------------------------

These were single runs at tt (scratch copies of the span and top benches, not kept), before the sequencer was
routed from its RTL, which does not take part in the frequency.

.. list-table:: Frequency and supply current beyond the span, tt
   :header-rows: 1

   * - V(VCTRL) (V)
     - 0
     - 0.05
     - 0.08
     - 0.10
     - 0.65
     - 0.70
     - 0.80
     - 0.90
     - 1.0
     - 1.2
   * - frequency (MHz)
     - 61.5
     - 114.6
     - 145.9
     - 166.3
     - 597.3
     - 627.3
     - 684.6
     - 739.4
     - 793.9
     - 918.2
   * - supply current (mA)
     - 1.22
     - 1.46
     - 1.61
     - 1.72
     - 5.02
     - 5.34
     - 5.97
     - 6.63
     - 7.33
     - 9.08

Below the span the ring keeps running at tt, down to 61.5 MHz at 0 V. Above it the frequency keeps rising up to
1.2 V, so at tt the tuning curve does not fold back in that range. Only tt was run beyond the span. At 1.4 V and
above the circuit jumped to about 1.3 GHz at 17 to 19 mA, a state that was not investigated. A trim loop that
drives VCTRL must clamp it to the span.

With IREF absent (the 20 uA source removed, the bench's 10 MOhm and 0.2 pF kept, V(VCTRL) = 0.362 V, 400 ns from
EN), the ring never starts, CLK, GATE, FILT and READY stay low, and the supply draws 44.4 uA.

A slow supply ramp with EN high has been run only as a 2 us ramp at tt: GATE, FILT and READY rose at 1.415, 1.436
and 1.473 V, and at READY the period was 1.67% off its settled value while VDD was still rising. A 100 us ramp
(``make ramp``) has not been run. With EN high while VDD ramps, READY can rise before the period has settled, on
ramps faster than 2 us too, so READY holds only when EN rises after VDD is within its range.

Model
-----

model/chrys.va is a Verilog-A model for OpenVAF with the same pins. It holds its phase on an internal node and
uses no event functions. Its parameters come from the model bench at each corner, and its frequency agrees with
the transistors within model_error at controls not used for the fit.

.. list-table:: Model parameters fitted by the model bench
   :header-rows: 1

   * - Parameter
     - tt
     - ss_cold
     - ff_hot
   * - R_C (kOhm)
     - 18.73
     - 20.56
     - 16.54
   * - f_ref, settled frequency at I_C = 20 uA (MHz)
     - 407.8
     - 391.2
     - 439.3
   * - exponent a
     - 0.694
     - 0.739
     - 0.598
   * - log-quadratic term b
     - 0.0106
     - 0.0021
     - 0.0367
   * - duty cycle (%)
     - 51.16
     - 51.88
     - 49.54
   * - ring start after EN (ns)
     - 24.8
     - 34.1
     - 16.1
   * - time constant of the approach (ns)
     - 3.7
     - 2.9
     - 6.6
   * - supply current, fixed part (mA)
     - 0.317
     - 0.330
     - 0.026
   * - supply current per GHz (mA)
     - 7.70
     - 8.03
     - 7.78
   * - supply current with EN low (uA)
     - 0.008
     - 0.0005
     - 1.78
   * - largest frequency error at the compare controls (%)
     - 1.06
     - 0.57
     - 1.08

The model's settled frequency is f_ref (I_C/20 uA)^a exp(b ln^2(I_C/20 uA)) with I_C = V(VCTRL)/R_C. The wake is a
single exponential from a start that is 66 to 69% fast, which is a rough picture of the first cycles (CLK only
opens at edge 9), and the gear shift at FILT is under 0.3%.

Layout
------

.. figure:: chrys_ring_layout.png

   Ring, layout/chrys_ring.tcl.

.. figure:: chrys_bias_layout.png

   Replica bias, layout/chrys_bias.tcl.
