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

Figures from `signoff sim signoff/chrys.toml BENCH` for every bench on 2026-12-24, on the schematic netlists of
commit 46d1e9d (the ring and bias are not drawn yet). Corners are tt (1.80 V, 27 C), ss_cold (1.62 V, -40 C) and
ff_hot (1.98 V, 85 C). The worst value of each row is given, and rows that are not met stand in signoff/pending.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| freq_slow (MHz, -40 / 85 C) | at most 300 | 262.6 / 369.0 | 146.3 / 245.1 | 428.2 / 526.9 | missed |
| freq_fast (MHz, -40 / 85 C) | at least 500 | 589.0 / 616.8 | 391.9 / 442.1 | 841.2 / 830.3 | missed |
| startup (ns) | at most 100 | 19.3 | 33.8 | 13.4 | met |
| settle at 400 MHz (ns) | at most 40 | 16.3 | 16.2 | 16.7 | met |
| duty at 400 MHz (%) | 45 to 55 | 49.5 | 52.1 | 47.5 | met |
| duty, 20 mismatch samples (%) | 45 to 55 | 46.6 to 53.9 | | | met |
| power at 400 MHz (mW) | at most 6 | 4.61 | | | met |
| CLK swing (% of VDD) | at least 90 | 100 | 100 | 100 | met |
| replica loop phase margin (deg) | at least 50 | 82.1 | 79.5 | 83.8 | met |
| off current (uA) | at most 2 | | | 1.36 | met |
| low-threshold devices blocking when off | 0 | | | 0 | met |
| phase noise at 1 MHz, estimate (dBc/Hz) | at most -92 | -84.76 | -88.3 | -84.66 | missed |
| 1/f^3 corner, estimate (kHz), stretch | at most 500 | 261.7 | | | met |
| model error (%) | at most 3 | | | | not built |
| ready counter and its flow | | | | | not built |

Rows of our own hold the span ends and the stopping edge to the same limits:

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| phase margin at the slow / fast span end (deg) | at least 50 | 82.6 / 82.8 | 84.2 / 79.5 | 83.3 / 84.2 |
| settling at the slow / fast span end (ns) | at most 40 | 19.3 / 12.2 | 33.6 / 16.3 | 13.4 / 10.0 |
| duty at the slow / fast span end (%) | 45 to 55 | 49.6 / 50.3 | 50.6 / 51.9 | 47.3 / 50.9 |
| last CLK high pulse when EN falls (ns) | at least 1.125 | 1.24 | 1.30 | 1.19 |
| shortest CLK high / low phase after EN (ns) | at least 1.125 | 1.24 / 1.26 | 1.30 / 1.20 | 1.19 / 1.31 |

The control span is D = 0.90 to 1.22 V at every corner and supply (D = VDD - V(VCTRL)). The frequency at a fixed D
spreads too far over the corners for one span to cover 300 to 500 MHz everywhere, so the two frequency rows are
open, and doc/failures.rst gives the runs. The phase noise is an estimate from the ISF and .noise, because ngspice
has no periodic noise analysis. A low-threshold or native device counts as blocking when more than 0.1 V stands
between its drain and source with EN low. The locked row says half the supply, and we hold the design to the
stricter rule because a low-threshold pass device with about 0.2 V across it leaks into its resistor.

## Commands

```
make sim      # the whole circuit at the typical corner, with its figures
make check    # the tests, then signoff run on every configuration in signoff/
```

`make check` is the test command, and `.ci/run` runs it after installing what it needs.

## Sign-off

The project needs `signoff`, the sign-off command installed on the machine (`signoff help` describes it). It
runs the benches in benches/ at the typical, slow and fast corners of signoff/chrys.limits.toml and holds each
figure to the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed stands in signoff/pending, with its reason.
