# CHRYS

CHRYS is a gated clock source for one accelerator tile of a SKY130 processor. A four-stage differential ring
with symmetric loads and replica bias runs at 300 to 500 MHz, set by a control voltage from the bench. With EN
low it draws leakage only, and after EN rises its period is within 1% of the settled value in less than 40 ns,
so a tile can stop its clock whenever it idles.

```
 IREF --> mirror --IOTA--> bias (VCTRL filter, 5T OTA, 2 replicas) --VBN,VBP--> ring (4 stages) --P3,N3--> D2S + restore --DCLK--> driver --> CLK (100 fF)
 EN ----> D2S clock-gating latch --ENL--> mirror, bias                                     ID2S --^
 VCTRL (VDD - D) --> bias
```

| Port | Direction | Description |
|---|---|---|
| VDD | supply | 1.62 to 1.98 V |
| VSS | ground | |
| EN | input | high runs the clock, low powers down; held low while VDD ramps |
| IREF | input | 20 uA into the pin from the bench reference, which stays on when EN is low |
| VCTRL | input | control voltage, given as its drop D = VDD - V(VCTRL) |
| CLK | output | rail-to-rail clock into 100 fF, low when EN is low |

RESULTS_TABLE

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
