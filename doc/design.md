# octophase design

octophase makes the eight LO phases of a harmonic-reject mixer from one current-starved ring. The ring has four differential stages, so its eight nodes are 45 degrees apart by construction, and each pulse is cut from two of those nodes by a NAND gate. Spacing therefore comes from the symmetry of the ring and the pulse paths, not from a divider or a loop. This note walks through the blocks in signal order, then the start-up, with one setting worked through at the end. The figures that the benches measure are in the README and the datasheet; this note only explains where they come from.

## Bias

The bias (`ip/bias.spice`) turns VCTRL, the band code and the 20 uA from IBIAS into two gate voltages, VBP and VBN, for the starving headers and footers of the ring. We built the control current from three parts that add at one diode, the sum node, with no amplifier anywhere, so there is no loop to stabilise.

| Part | What sets it | Shape against VCTRL |
|---|---|---|
| floor | IBIAS mirrored 1:1, gate filtered by 52 kohm and 0.2 pF | flat, keeps the ring running at VCTRL = 0.2 V |
| PMOS leg | a replica PMOS leg with its gate at VSS, minus a control leg with its gate at VCTRL, both with 15 kohm of rppd | rises about as VCTRL/15 kohm until the control PMOS turns off, then flat |
| NMOS leg | an NMOS with its gate at VCTRL over 1.3 kohm, clipped at 3 x IBIAS by a cascode on the floor's gate | rises above the NMOS threshold, then stops at 60 uA |
| residual leg | an eighth-size NMOS over 16 kohm, not clipped | keeps every control step raising the frequency above the clip |

The replica cancels the PMOS threshold, so the bottom of the range moves much less over the corners than a fixed reference would make it. The NMOS leg's clip bounds the top of the range, so a loop that parks VCTRL at its rail still gets eight working pulses.

The sum drives a band DAC of unit mirrors. Two units are always on and BAND0, BAND1 and BAND2 add one, two and four, so the gain is (2 + code)/2, from 1 to 4.5. The PMOS units feed the VBN master and, through a copy diode, NMOS units feed the VBP master. The copy mirror's drain sits at VDD less the copy diode's VGS rather than at the sum diode's own voltage, so at one frequency the header side gains about 9 % on the footer side from band 1 to band 7, and the pulses run wider in the high bands (`doc/failures.md`). The chain's flicker noise is common to all eight stages and becomes frequency noise of the whole ring, which sets most of the phase noise estimate. Longer mirrors lowered it, but on the sum node they slowed the bias after a control step and on the NMOS side they moved the duty, so the mirrors stay at 0.2 um. Each ring header and footer is 1.25 times its master. Measured DAC steps depart from their mean by 5 to 8 %, since the units see less drain voltage as the current grows.

While RUN is low, VBP is pulled to VDD and VBN to VSS, so the ring is starved off. For about 3 ns after RUN rises, a timer (37 kohm into 0.1 pF of gate) switches in four more master copies and currents from IBIAS to match. The gate lines of sixteen headers and sixteen footers are heavy, and without this boost window they would slew for tens of nanoseconds at band 0.

## Ring

Each delay cell (`ip/delay_cell.spice`) has two starved main inverters, driving A and B from the previous stage's A and B, and a starved cross-coupled latch at a quarter of their size that holds A and B in antiphase. The latch makes the two outputs cross at one instant, so each stage adds exactly one eighth of a period whatever the mismatch between its two halves. The last link of the ring is crossed, so the loop inverts and the ring runs in the mode where each stage adds 45 degrees.

| Phase | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| Ring node | A1 | B2 | A3 | B4 | B1 | A2 | B3 | A4 |

The main PMOS is twice the NMOS, so the two pulls are about equal at the switching point, and the latch devices are sized at a quarter so that they hold A and B apart without stalling the ring. Headers are 0.2 um long and footers 0.4 um, the footers longer for matching at their low overdrive. Frequency follows roughly 1/f = 1/F + 1/(k I), where F is the ring with its starving devices fully on (about 1.4 GHz at the slow corners) and I the starving current. The extracted ring turns the corner between the two regimes more softly than that, and the real-number model fits 1/f^n = 1/F^n + 1/(k I)^n with n between about 1.6 and 1.75.

While RUN is low, small PMOS pull-ups on A1, A2, B3 and A4 and NMOS pull-downs on the other four nodes hold the ring in one instant of the correct mode, with only stage 2 about to switch. Every node carries one of each, the unused ones as dummies, so all eight nodes see the same load.

## Pulse path

The ring is close to sinusoidal at 930 MHz, so each node goes through two tap inverters before the pulse gate. The first is 0.18 um long, which halves the length draw of a 0.13 um device, and trips near the ring's crossing. The second drives the two NAND inputs that the node feeds.

Pulse Pk is the NAND of phase k and phase k+5, inverted. Phase k+5 leads phase k by 135 degrees, so both are high only for the first 45 degrees after phase k rises, which is one stage delay or 12.5 % of the period. Phase k drives the NAND input next to the output, since its rising edge arrives last and starts the pulse, and phase k+5 ends it through the PMOS. The eight gates sit in one row of the drawn core with matched routes.

Each output buffer (`ip/outbuf.spice`) has three inverting stages into the mixer switch gate (10 um by 0.13 um plus 20 fF of wire). At the slow corners a 12.5 % pulse is only about three stage delays wide, so the first two stages are larger than a fanout rule would make them. A slow stage that leaves its output short of the rail narrows the pulse at every later stage, and the extra size keeps the full swing.

CK and LATE are the complements of phases 0 and 2, taken from two more tap inverters, and every other tap carries the same inverter as a dummy load.

## Enable and start-up

EN reaches the enable block (`ip/enable.spice`) through 7.8 kohm of rppd into a MOS capacitor, then a chain of inverters makes RUN and its complement PRE. A discharged capacitor reads as "not enabled", so from a supply that has just come up every node starts at 0 V and the preset still holds for the whole delay. RUN follows EN by 0.6 to 1.4 ns over the corners. When RUN rises the ring starts from the preset instant, so its first cycle is already in order, and the boost window brings the bias up within a few nanoseconds.

## Order monitor

The order monitor (`rtl/octophase_ctrl.sv`) samples LATE on each rising edge of CK. In the correct mode phase 2 lags phase 0 by 90 degrees, so when CK rises (phase 0 falling) phase 2 is high and LATE is low. In the third-harmonic mode phase 2 lags by 270 degrees and LATE is high there. Eight low samples in a row set READY, one high sample clears it, and EN low resets it. READY changes only on CK edges, so it does not detect a ring that has stopped. The floor current keeps the ring running inside the control range, and the receiver can toggle EN to restart.

## A setting worked through

Take 930 MHz at tt, where the trim of the 930 MHz bench picks band 1 and VCTRL of about 0.9 V. A .dc of the bias alone at tt (schematic) gives these currents into the sum node at VCTRL = 0.9 V:

| Part | Current |
|---|---|
| floor | 20.0 uA |
| PMOS leg | 44.2 uA, close to its flat top |
| NMOS leg | 55.0 uA, close to its 60 uA clip |
| residual leg | 19.3 uA |
| sum | 138.5 uA |

Band 1 has a gain of 1.5, so about 208 uA reaches each master. A ring footer is 1.25 times its master and carries 263 uA in that .dc, a header 228 uA, with their drains at 0.6 V. VBN sits at 0.41 V and VBP at 0.62 V. With F of about 2.2 GHz at tt, the plain series law puts k I at about 1.6 GHz for 930 MHz, so the ring is running at a bit under half its fully-on speed. A stage delay is T/8 = 134 ps, and that is the width the pulse gates cut. Raising VCTRL to its top of 1.0 V adds only about 6 uA to the sum here, because both clipped legs are near their ends. The next band (code 2, gain 2) is the larger step, which is why the tuning curves of neighbouring bands overlap by a wide margin.
