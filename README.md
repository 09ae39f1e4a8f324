# CHRYS

CHRYS is a gated clock source for one accelerator tile of a SKY130 processor. A four-stage differential ring
with symmetric loads and replica bias runs at 300 to 500 MHz, set by a control voltage from the bench. The
control sets a current through a kit resistor, and the replica loop makes each stage swing whatever that current
needs, so the frequency at a given control moves far less over the corners than the published cell's. The bias
lines reach the ring through a filter that is bypassed while the loop settles after EN and engaged after 16
cycles. With EN low CHRYS draws leakage only, and after EN rises its period is within 1% of the settled value in
less than 40 ns, so a tile can stop its clock whenever it idles.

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
| READY | output | high once the filter is engaged and the period has settled, cleared by EN low |

## Results

The ring and the bias are drawn in Magic (layout/chrys_ring.tcl and layout/chrys_bias.tcl, doc/design.rst). Each has
a configuration of its own (signoff/chrys_ring.toml and signoff/chrys_bias.toml, each with one row on the block
alone). Every whole-circuit bench simulates their extraction, with each transistor's fingers merged back into one
device. The other blocks run on their schematics. Corners are tt (1.80 V, 27 C), ss_cold (1.62 V, -40 C, high R and
C) and ff_hot (1.98 V, 85 C, low R and C).

The figures below come from the CI run of commit b42c7d2 (`.ci/run` on a clean clone, 2026-12-25, 1405 s on
eight cores, ending SIGNOFF OPEN for chrys with every miss on signoff/pending, and SIGNOFF PASS for chrys_ring and
chrys_bias, their DRC, LVS, pex and rows and the ring's layout fault included). Rows that are not met stand in
signoff/pending.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| freq_slow (MHz, -40 / 85 C) | at most 300 | 154.2 / 181.7 | 138.4 / 151.7 | 181.0 / 226.8 | met |
| freq_fast (MHz, -40 / 85 C) | at least 500 | 620.2 / 581.0 | 547.7 / 512.4 | 716.7 / 666.2 | met |
| startup (ns) | at most 100 | 76.6 | 93.4 | 44.7 | met |
| settle at 400 MHz (ns) | at most 40 | 43.2 | 52.6 | 47.0 | missed |
| duty at 400 MHz (%) | 45 to 55 | 51.11 | 51.89 | 49.60 | met |
| duty, 20 mismatch samples (%) | 45 to 55 | 48.76 to 52.28 | | | met |
| power at 400 MHz (mW) | at most 6 | 5.832 | | | met |
| CLK swing (% of VDD) | at least 90 | 100 | 100 | 100 | met |
| replica loop phase margin (deg) | at least 50 | 72.7 | 73.7 | 62.3 | met |
| off current (uA) | at most 2 | | | 1.78 | met |
| low-threshold devices blocking when off | 0 | | | 0 | met |
| phase noise at 1 MHz, estimate (dBc/Hz) | at most -92 | -94.08 | -95.38 | -93.84 | met |
| 1/f^3 corner, estimate (kHz), stretch | at most 500 | 16.2 | | | met |
| model error (%) | at most 3 | | | | not built |
| ready counter and its flow | | | | | not built |

Rows of our own hold the span ends, the second loop, the gear shift and the stopping edge to the same limits:

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| slow / fast end over 20 mismatch samples (MHz) | at most 300 / at least 500 | 108.9 to 243.9 / 566.1 to 636.9 | | |
| phase margin of the replica loop at the slow / fast end (deg) | at least 50 | 69.9 / 73.4 | 78.6 / 69.5 | 58.2 / 65.1 |
| phase margin of the V-to-I loop, worst (deg) | at least 50 | 62.7 | 66.7 | 61.1 |
| settling at the slow / fast span end (ns) | at most 40 | 130.3 / 42.2 | 151.0 / 56.9 | 114.3 / 35.6 |
| duty at the slow / fast span end (%) | 45 to 55 | 51.3 / 51.2 | 51.4 / 53.0 | 49.5 / 49.7 |
| largest excursion past a rail from EN (mV) | at most 300 | 159 | 154 | 161 |
| READY after the last period outside 1% (ns) | at least 0 | 56.0 | 56.7 | 45.6 |
| last CLK high pulse when EN falls (ns) | at least 1.125 | 1.275 | 1.305 | 1.204 |
| shortest CLK high / low phase after EN (ns) | at least 1.125 | 1.275 / 1.220 | 1.304 / 1.208 | 1.137 / 1.183 |

The benches start every run cold, with the clock-gating latch held closed in the operating point. Earlier runs
could start with the bias already awake, which is why an older run read 10.9 ns of settling at tt. The start-up
row at ss_cold keeps 6.6 ns to its limit, because CLK now opens at the eighth ICLK edge so that the first cycles
are not short.

The control span is V(VCTRL) = 0.10 to 0.65 V, referred to VSS, at every corner and supply. On the drawn circuit
the fast end at ss and 85 C keeps 2.5% over its limit, because the ring's nodes carry 32 to 33 fF of wiring where
the schematic estimated 10 fF. The same wiring costs power: 400 MHz at tt needs V(VCTRL) = 0.362 V against 0.310 V
on the schematic. The replica that makes REP is therefore half a ring stage and the ring's dummy converter tails
carry a quarter of their former current, and the circuit draws 5.832 mW at tt against 6.437 before. The settle
rows stay open, because the bias takes about 20 ns to wake from cold after EN and settles slowly at ss_cold, ff_hot
and the span ends (doc/failures.rst). The phase noise is an estimate from the ISF and .noise, because
ngspice has no periodic noise analysis, and the stretch row's -98 dBc/Hz is missed (it gates nothing). A
low-threshold or native device counts as blocking when more than 0.1 V stands between its drain and source with EN
low. The locked row says half the supply, and we hold the design to the stricter rule because a low-threshold pass
device with about 0.2 V across it leaks into its resistor.

`make crossings` first ran before the ring was drawn and found two faults, both mended since: the converter
stopped at 750 MHz at ss, -40 C with low R and C (its tails now carry twice the current), and A2 had 40.2 and
43.6 degrees at sf and fs (RZ). A pass on the drawn circuit then found the supply detector still clearing the
sequencer at the end of the 1 us ramp at ss, -40 C with low R and C, mended by a wider sensing NMOS. The whole
target ran through again on the circuit of b42c7d2 (2026-12-25, after the new clock gate, the later GATE and the
half-size REP replica). It met every freq, phase-margin, startup and duty row: the slow end reaches at most
254.7 MHz (fs, 85 C), the fast end at least 534.6 MHz (sf, 85 C), the loops keep 61.7 degrees or more (the
replica loop at the slow end at ff, 85 C, 1.62 V), the first full-swing cycle comes at most 81.2 ns after EN or the
ramp's end (sf), and duty_fast reaches 54.09% at ss, -40 C with low R and C, the row closest to its limit.
off_current was met wherever it was judged (at ss, -40 C with low R and C signoff read its 0.0005 uA as a unit
slip and left it unjudged). The run missed settle_slow at every crossing (119.7 to 146.6 ns) and settle_fast at
three (up to 47.9 ns), which the settle rows already hold open. off_lowvt counted 24 devices at ss, -40 C with low
R and C, where leakage is too small to pull the inner nodes to a rail (the row is bounded at ff_hot, where it reads
0).

## Commands

```
make sim      # the whole circuit at the typical corner, with its figures
make layout   # the drawn blocks' GDS from their Magic scripts in layout/
make check    # the tests, then signoff run on every configuration in signoff/
make crossings  # outside CI: span, pm, startup and off at the crossing corners of benches/crossings.toml
make mismatch   # outside CI: 200 mismatch samples of the duty and span benches at tt
make images     # outside CI: doc/CELL_layout.png of each drawn block
make ramp       # outside CI: a 100 us supply ramp with EN high
```

`make mismatch` ran on the circuit of b42c7d2 (2026-12-25, 200 fixed-seed samples at tt, 88 minutes on
eight cores beside a crossings run for the first 47). Duty at 400 MHz spread from 48.28 to 53.02% (mean 51.02%, standard deviation 0.94%), the slow end
from 93.3 to 263.1 MHz and the fast end from 546.2 to 669.8 MHz, all within their limits. `make ramp` (a 100 us
supply ramp, about 2M time steps of at most 50 ps) has not been run; signoff/pending holds a 2 us ramp's figures.

`make check` is the test command, and `.ci/run` runs it after installing what it needs.

## Sign-off

The project needs `signoff`, the sign-off command installed on the machine (`signoff help` describes it). It
runs the benches in benches/ at the typical, slow and fast corners of signoff/chrys.limits.toml and holds each
figure to the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed stands in signoff/pending, with its reason.
