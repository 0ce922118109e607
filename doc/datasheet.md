# octophase datasheet

octophase is an eight-phase LO generator for the passive harmonic-reject mixer of a low-IF medical telemetry receiver, in IHP SG13G2 at 1.2 V. It tunes from 420 to 960 MHz, which covers the 433 MHz and 902 to 928 MHz ISM bands and the 608 to 614 MHz WMTS band, and drives eight mixer switch gates with 12.5 % pulses spaced 45 degrees apart. An order monitor raises READY once the eight phases run in the right order.

```
          BAND[2:0]  VCTRL  IBIAS              EN
              |        |      |                 |
         +----v--------v------v----+      +-----v-----+
         | bias                    |<-----| enable    |
         | floor + two V-to-I legs | RUN  | RC, then  |
         | band DAC (2 + code)/2   |      | inverters |
         +-----------+-------------+      +-----+-----+
                 VBP, VBN                  RUN, PRE
         +-----------v--------------------------v-----+
         | core (drawn)                               |
         | 4 latched, starved delay stages            |--> CK, LATE --> ctrl --> READY
         | 2 tap inverters a node, 8 NAND2 gates      |
         +-----------+--------------------------------+
                     | PB0..PB7 (active low)
        8 x outbuf (3 stages) --> P0..P7 --> mixer switch gates
```

The design is explained in `doc/design.md` and its verification in `doc/verification.md`.

## Pins

| Pin | Direction | Range | Function |
|---|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V | single supply |
| EN | input | CMOS | high runs the ring. Low holds it in its preset state (P0 high, the other outputs low), turns the bias off and clears READY |
| BAND2..0 | input | CMOS | coarse band, gain (2 + code)/2 on the control current. May change while running |
| VCTRL | input | 0.2 V to VDD - 0.2 V | fine tuning, a gate input. Frequency rises with VCTRL |
| IBIAS | input | 20 uA into the pin | reference for the floor current, the clip of the top of the range and the start-up boost |
| P0..P7 | output | 0 to VDD | 12.5 % pulses, Pk rises k/8 of a period after P0. Each drives one sg13_lv_nmos gate (W 10 um, L 0.13 um) and 20 fF of wire |
| READY | output | CMOS | high after eight rising edges of the ring's phase 0 in a row with phase 2 high (correct order), low after one with phase 2 low, low while EN is low |

READY changes only on the ring's own edges, so it does not detect a ring that has stopped: it holds the value it had. The floor current keeps the ring running across the whole control range, and the receiver can toggle EN to restart.

## Operating conditions

| Condition | Range |
|---|---|
| supply | 1.08 to 1.32 V |
| temperature | -20 to 85 C |
| bias current | 20 uA, from a source with at least 1 Mohm of output resistance |
| EN, BAND source | CMOS levels, 100 ohm source, 50 ps edges in the benches |
| VCTRL source | 1 kohm in the benches |
| load on each P output | one sg13_lv_nmos gate of 10 um by 0.13 um and 20 fF |

The corners of every row are tt (1.2 V, 27 C), slow_hot (ss, 1.08 V, 85 C), slow_cold (ss, 1.08 V, -20 C) and fast_cold (ff, 1.32 V, -20 C), with the kit's resistor and capacitor corners named in the locked limits.

## Tuning

The frequency rises with VCTRL in every band, and neighbouring bands overlap, so every frequency from 420 to 960 MHz is reached by some band within the control range at every corner. A receiver's loop would pick the band whose control voltage for its channel lies nearest mid-range. The band gain is (2 + code)/2 by design, and the DAC units' drain voltage trims it to a measured band 7 to band 0 ratio of 3.8 to 4.1.

BAND_TABLE

![Frequency against VCTRL in every band at the four corners](frequency_vs_vctrl.png)

At the top of the range (band 7, VCTRL = VDD - 0.2 V) the NMOS leg's clip at three times IBIAS bounds the ring. TOP_SENTENCE

## Results

RESULTS_TEXT

![The eight loaded pulses at 930 MHz, tt](pulses_tt.png)

## Mismatch

MISMATCH_TEXT

![Spacing and duty error over the mismatch record](mismatch_histograms.png)

## Harmonic rejection

Each pulse's timing turns into harmonic leakage in the mixer. With ideal 1 : sqrt(2) : 1 weights and pulses spaced and sized exactly, the third and fifth harmonics cancel. One pulse late by 1 degree gives 39.6 dB of third-harmonic rejection, so the 35 dB stretch row allows about 1.7 degrees on one phase. The budget takes each pulse as a rectangle between its 50 % crossings.

REJECTION_CORNERS

Against frequency the model gives the nominal figure. It keeps each output's delay offset in picoseconds, so the same offsets cost more at the top of the range. The plot comes from `make model-sweep` on commit 61df251 (model fitted at tt, no mismatch).

![Third- and fifth-harmonic rejection against frequency, model at tt](harmonic_rejection.png)

## Start-up and READY

STARTUP_TEXT

## Phase noise

ngspice has no periodic noise analysis, so phase noise is an estimate from `.noise`, at 1 MHz offset from 600 MHz at tt. It has two parts: the noise of one stage held at its switching point, turned into jitter by its node capacitance and slew, and the bias chain's current noise, which all eight stages share and which therefore modulates the frequency. The second part assumes the header and footer sides fully correlated and the frequency moving one for one with the current, so it is an upper bound.

| Part | dBc/Hz |
|---|---|
| one stage's own noise | NOISE_STAGE |
| bias chain, as frequency modulation | NOISE_BIAS |
| total | NOISE_TOTAL |

The stretch row of -95 dBc/Hz is not met. Most of the noise comes from the bias chain's flicker, and the injection locking to a reference that later work adds would take over the close-in noise.

## Layout

The core (four delay cells, their starving devices, the taps and the eight pulse gates) is drawn from the kit's own device generators and measures 72.4 by 55.1 um. The four delay cells sit on a 2 by 2 grid with every ring link, the crossed one included, 38.2 um long, and the eight pulse gates sit in one row between the cell rows on matched routes. DRC is clean and LVS matches in the core's own sign-off configuration. Bias, enable, the output buffers and the order monitor are not drawn.

![The drawn core](core_layout.png)

## Open items

These rows of the specification or of our own are not met, and stand in `signoff/pending` with their figures.

OPEN_TABLE
