# CHRYS

CHRYS is a gated clock source for one accelerator tile of a SKY130 processor. A four-stage differential ring
with symmetric loads and replica bias runs at 300 to 500 MHz, set by a control voltage from the bench. The
control sets a current through a kit resistor, and the replica loop makes each stage swing whatever that current
needs, so the frequency at a given control moves far less over the corners than the published cell's. The bias
lines reach the ring through a filter that is bypassed while the loop settles after EN and engaged after 16
cycles. With EN low CHRYS draws leakage only, and after EN rises its period must be within 1% of the settled value
in less than 40 ns, so a tile can stop its clock whenever it idles. Today it takes 43 to 53 ns (see Results).

Every analog block is a transistor-level xschem schematic, and the ring and the bias are also drawn in Magic and
simulated extracted. The start-up sequencer is SystemVerilog, routed by the kit's stock OpenROAD flow, and the
whole-circuit benches simulate its routed netlist as kit cells. A Verilog-A model (model/chrys.va) is fitted to
the transistors at each corner. doc/datasheet.rst gives the figures, doc/design.rst explains the design, and
doc/failures.rst keeps each failure met on the way.

```
          +--------+ IOTA  +---------------------------------+ VBNR,VBPR +--------+ P3,N3 +------------+ DCLK +--------+
 IREF --->| mirror |------>| bias: V-to-I (A2, R_C) -> VCI   |---------->| ring,  |------>| D2S, duty  |----->| driver |--> CLK
          |        | ID2S  | OTA + 2 replicas -> VBN, VBP    |           | 4      |       | restore,   |      +--------+  (100 fF)
          +--------+--+    | gear-shift filter -> VBNR, VBPR |           | stages |       | clock gate |
                      |    +---------------------------------+           +--------+       +------------+
 VCTRL (0.10 to 0.65 V) -------^                 ^ FILT                                     ICLK |  ^ GATE
 EN -------------> clock-gating latch -> ENL --> mirror, bias                                    v  |
                                                 +------------ sequencer (chrys_seq) <-----------+--+--> READY
```

| Port | Direction | Description |
|---|---|---|
| VDD | supply | 1.62 to 1.98 V |
| VSS | ground | |
| EN | input | CMOS, high runs the clock, low powers down |
| IREF | input | 20 uA into the pin from the bench reference, which stays on when EN is low |
| VCTRL | input | control voltage referred to VSS, 0.10 to 0.65 V at every corner and supply; draws no DC current |
| CLK | output | rail-to-rail clock into 100 fF, low when EN is low, whole pulses only |
| READY | output | high once the filter is engaged and the period has settled, when EN rises with VDD in range; cleared by EN low |

## Results

The ring and the bias are drawn in Magic (layout/chrys_ring.tcl and layout/chrys_bias.tcl, doc/design.rst). Each has
a configuration of its own (signoff/chrys_ring.toml and signoff/chrys_bias.toml, each with one row on the block
alone). Every whole-circuit bench simulates their extraction, with each transistor's fingers merged back into one
device, and the sequencer's routed netlist as kit cells. The other blocks run on their schematics, which is why
signoff labels these rows "on the schematic". Corners are tt (1.80 V, 27 C), ss_cold (1.62 V, -40 C, high R and
C) and ff_hot (1.98 V, 85 C, low R and C).

The figures below come from the CI run of commit de28788 (`.ci/run` on a clean clone, 2026-12-25, 2894 s on
eight cores, the last 14 minutes of them shared with a release run of the same commit). It ended SIGNOFF OPEN for
chrys with every miss on signoff/pending, and SIGNOFF PASS for chrys_ring and chrys_bias, their DRC, LVS, pex and
rows and the ring's layout fault included. The run takes longer than the 30 minutes we aim at (doc/failures.rst).
Rows that are not met stand in signoff/pending.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| freq_slow (MHz, -40 / 85 C) | at most 300 | 154.2 / 181.7 | 138.4 / 151.7 | 181.0 / 226.8 | met |
| freq_fast (MHz, -40 / 85 C) | at least 500 | 620.2 / 581.0 | 547.7 / 512.4 | 716.7 / 666.2 | met |
| startup (ns) | at most 100 | 76.6 | 93.3 | 44.7 | met |
| settle at 400 MHz (ns) | at most 40 | 43.2 | 52.6 | 47.0 | missed |
| duty at 400 MHz (%) | 45 to 55 | 51.10 | 51.92 | 49.60 | met |
| duty, 20 mismatch samples (%) | 45 to 55 | 49.21 to 52.40 | | | met |
| power at 400 MHz (mW) | at most 6 | 5.872 | | | met |
| CLK swing (% of VDD) | at least 90 | 100 | 100 | 100 | met |
| replica loop phase margin (deg) | at least 50 | 72.7 | 73.7 | 62.3 | met |
| off current (uA) | at most 2 | | | 1.781 | met |
| low-threshold devices blocking when off | 0 | | | 0 | met |
| phase noise at 1 MHz, estimate (dBc/Hz) | at most -92 | -94.07 | -95.37 | -93.84 | met |
| phase noise at 1 MHz, estimate (dBc/Hz), stretch | at most -98 | -94.07 | | | missed |
| 1/f^3 corner, estimate (kHz), stretch | at most 500 | 16.2 | | | met |
| model error (%) | at most 3 | 1.06 | 0.57 | 1.08 | met |
| logic bench failures / checks / unknowns after reset | 0 / at least 20 / 0 | 0 / 1473 / 0 | | | met |
| flow: routing violations / slack slow, fast (ns) / derate (%) | 0 / at least 0 / at least 5 | 0 / 0.072, 0.161 / 5 | | | met |

Rows of our own hold the span ends, the second loop, the gear shift, the stopping edge and the model's span ends
to the same limits:

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| slow / fast end over 20 mismatch samples (MHz) | at most 300 / at least 500 | 108.9 to 243.9 / 566.1 to 636.9 | | |
| phase margin of the replica loop at the slow / fast end (deg) | at least 50 | 69.9 / 73.4 | 78.6 / 69.5 | 58.2 / 65.1 |
| phase margin of the V-to-I loop, worst (deg) | at least 50 | 62.7 | 66.7 | 61.1 |
| settling at the slow / fast span end (ns) | at most 40 | 130.3 / 42.2 | 158.1 / 56.9 | 114.3 / 35.6 |
| duty at the slow / fast span end (%) | 45 to 55 | 51.3 / 51.3 | 51.3 / 52.7 | 49.5 / 49.7 |
| largest excursion past a rail from EN on the probed nets (mV) | at most 300 | 159 | 154 | 161 |
| READY after the last period outside 1% (ns) | at least 0 | 56.1 | 56.9 | 45.7 |
| last CLK high pulse when EN falls (ns) | at least 1.125 | 1.275 | 1.305 | 1.206 |
| shortest CLK high / low phase after EN (ns) | at least 1.125 | 1.275 / 1.220 | 1.304 / 1.208 | 1.140 / 1.181 |
| model frequency at the slow / fast span end (MHz) | at most 300 / at least 500 | 166.2 / 599.5 | 138.3 / 548.9 | 226.6 / 668.9 |

The inner node of the bias's bypass NAND is not probed. When FILT rises it goes further past VDD than this row
allows, at every corner, so the two NAND devices briefly hold more than the supply.

The planted faults were all caught in that run: the OTA's inputs swapped (freq_fast), R_C drawn 25% long in the
schematic and the layout (the model's fast end), the sequencer's counter preset one count high (the logic bench),
and a swapped pair in the ring's layout (LVS).

The control span is V(VCTRL) = 0.10 to 0.65 V, referred to VSS, at every corner and supply. On the drawn circuit
the fast end at ss, 85 C and 1.62 V keeps 2.5% over its limit, because the ring's nodes carry 32 to 33 fF of wiring
where the schematic estimated 10 fF. The fast end falls as the supply rises, so at ss and 85 C its margin is
smallest at 1.98 V, where it is much thinner. The settle rows stay open, because the bias takes about 20 ns to wake
from cold after EN and settles slowly at ss_cold, ff_hot and the span ends (doc/failures.rst). Three attempts are
recorded there, and the design change that answers it (a follower V-to-I converter and VBN brought up at EN) is the
next piece of work. The phase noise is an estimate from the ISF and .noise, because ngspice has no periodic noise
analysis. A low-threshold or native device counts as blocking when more than 0.1 V stands between its drain and
source with EN low. The locked row says half the supply, and we hold the design to the stricter rule because a
low-threshold pass device with about 0.2 V across it leaks into its resistor.

`make crossings` and `make mismatch` last ran on the circuit of b42c7d2 (2026-12-25), with the sequencer as
kit cells in a schematic. The crossings met every freq, phase-margin, startup and duty row and missed the settle
rows. The 200 mismatch samples at tt gave a duty of 48.28 to 53.02%, a slow end of 93.3 to 263.1 MHz and a fast
end of 546.2 to 669.8 MHz. Neither has been run since the sequencer was routed from its RTL.

## Commands

```
make sim      # the whole circuit at the typical corner, with its figures
make layout   # the drawn blocks' GDS from their Magic scripts in layout/
make flow     # the sequencer's RTL through the stock OpenROAD flow on sky130hd
make seq      # the routed sequencer as a SPICE subcircuit of kit cells
make model    # the Verilog-A model compiled with OpenVAF
make check    # the tests, then signoff run on every configuration in signoff/
make crossings  # outside CI: span, pm, startup and off at the crossing corners of benches/crossings.toml
make mismatch   # outside CI: 200 mismatch samples of the duty and span benches at tt
make images     # outside CI: doc/CELL_layout.png of each drawn block
make plots      # outside CI: the datasheet's curves from the run folders of a signoff run
make stages     # outside CI: the pn bench on rings of 3, 4 and 5 stages at tt
make ramp       # outside CI: a 100 us supply ramp with EN high
```

`make mismatch` took 88 minutes on eight cores on the circuit of b42c7d2 (mean duty 51.02%, standard deviation
0.94%). `make ramp` (a 100 us supply ramp with EN high) has not been run, because it needs about 2M time
steps of at most 50 ps. A 2 us ramp took 333 s of core time, and steps of up to 1 ns moved the settled frequency
1.3%. doc/datasheet.rst gives that 2 us ramp's figures. `make stages` and `make plots` feed doc/design.rst and
doc/datasheet.rst, which name the runs they used.

`signoff run signoff/chrys.toml --release` ran once on a clean clone of de28788 (2026-12-26, started during the
CI run above). It ended SIGNOFF FAIL: the spec check passed 35 of 38 items (2205 s) and failed settle, settle_slow
and settle_fast, which a release does not excuse, and the faults passed 3 of 3 (433 s). No release is cut while
those rows stand open.

`make check` is the test command, and `.ci/run` runs it after installing what it needs.

## Sign-off

The project needs `signoff`, the sign-off command installed on the machine (`signoff help` describes it). It
runs the benches in benches/ at the typical, slow and fast corners of signoff/chrys.limits.toml and holds each
figure to the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed stands in signoff/pending, with its reason.
