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

RUN_SPECIFIC
