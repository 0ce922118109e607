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
| EN | input | CMOS | high runs the ring. Low holds it in its preset state (P0 high, the other outputs low), turns the bias off and clears READY. Must be low while VDD comes up, and raised only once VDD is within 1.08 to 1.32 V |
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

The frequency rises with VCTRL in every band, and neighbouring bands overlap, so every frequency from 420 to 960 MHz is reached by some band within the control range at every corner. The pulse duty depends on the band as well as the frequency. At 930 MHz the duty error is 1.25 % at tt in band 1 and 1.19 % at fast_cold in band 0, the lowest bands that reach the frequency there and the ones `pulse930` picks. It grows in higher bands at lower VCTRL, to 1.79 % in band 7 at tt and 1.66 % in band 3 at fast_cold, while at the slow corners the pulses run narrower (0.88 % in band 7 at slow_hot). The first two come from the CI run of 5c96de2 and the others from `signoff sim` of copies of `pulse930` held to one band. The open items give the cause. A receiver's loop should therefore take the lowest band that reaches its channel, with some control range to spare, rather than the band nearest mid-range. The band gain is (2 + code)/2 by design, and the DAC units' drain voltage trims it to a band 7 to band 0 ratio of 3.8 to 4.1 in the footer current (the `bias` bench, `signoff sim` at the four corners on the present bias, schematic).

Each band's span in MHz from VCTRL = 0.2 V to VDD - 0.2 V, from the `tune` bench of the CI run of commit 5c96de2 (extracted core), printed by `meas/band_table.py`:

| Band | tt | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|
| 0 | 257 to 712 | 204 to 508 | 154 to 426 | 308 to 956 |
| 1 | 363 to 957 | 283 to 668 | 214 to 585 | 444 to 1304 |
| 2 | 462 to 1154 | 355 to 790 | 275 to 713 | 578 to 1599 |
| 3 | 551 to 1305 | 421 to 880 | 328 to 818 | 698 to 1831 |
| 4 | 638 to 1426 | 484 to 949 | 384 to 902 | 814 to 2023 |
| 5 | 718 to 1517 | 541 to 1000 | 432 to 964 | 923 to 2172 |
| 6 | 794 to 1590 | 593 to 1042 | 480 to 1013 | 1026 to 2293 |
| 7 | 865 to 1648 | 641 to 1075 | 524 to 1053 | 1124 to 2389 |

![Frequency against VCTRL in every band at the four corners](frequency_vs_vctrl.png)

At the top of the range (band 7, VCTRL = VDD - 0.2 V) the NMOS leg's clip at three times IBIAS bounds the ring. In the CI run of 5c96de2 it ran at 1076 MHz at slow_hot, 1056 MHz at slow_cold, 1654 MHz at tt and 2397 MHz at fast_cold. At tt and fast_cold all eight outputs pulse in order there. At the slow corners the pulses there are runts: they hold 57 % (slow_hot) and 66 % (slow_cold) of the supply with the benches' IBIAS source (20 uA with 1 Mohm to ground) on `octophase`. At slow_hot with the 1 Mohm returned to VDD instead (about 1 uA more) and the order monitor in place (`octophase_ready`), the eight pulses hold 57 to 76 % of the supply once the bias has settled, P1 the lowest (a scratch `signoff sim` run of commit 8a08f7e, extracted core, 100 to 120 ns after EN). The top of band 7 is therefore not usable at the slow corners. It lies above 960 MHz, where no row of the specification binds, and it is an open item below.

## Results

Every row below comes from the CI run of commit 5c96de2, with the drawn core extracted in every bench and the other blocks schematic. Both configurations passed or stood open on their pending rows only. The README says how the rows are read.

| Row | Limit | tt | slow_hot | slow_cold | fast_cold | Netlist |
|---|---|---|---|---|---|---|
| coverage | ≥ 100 % | 100 | 100 | 100 | 100 | schematic |
| monotonic | ≥ 1 | 1 | 1 | 1 | 1 | schematic |
| function_tt | ≥ 8 | 8 |  |  |  | schematic |
| function | ≥ 8 | 8 | 8 | 8 | 8 | schematic |
| spacing | ≤ 3 deg | 0.9579 | 0.9665 | 1.074 | 0.9921 | schematic |
| spacing_mismatch | ≤ 3 deg | 1.613 to 3.8 |  |  |  | schematic |
| duty | ≤ 1.5 % | 1.249 | 0.9638 | 1.142 | 1.191 | schematic |
| high_level | ≥ 90 % |  | 101.4 | 102.5 |  | schematic |
| supply_current | ≤ 4 mA | 3.636 |  |  |  | schematic |
| startup_discharged | ≤ 20 ns | 3.807 | 4.817 | 5.344 | 3.083 | schematic |
| startup_forced | ≤ 20 ns | 4.425 | 5.394 | 6.016 | 3.701 | schematic |
| model_frequency | ≤ 3 % | 1.773 | 1.239 | 1.531 | 2.823 | schematic |
| logic_bench | ≤ 0 | 0 |  |  |  | configured |
| logic_reset | ≤ 0 | 0 |  |  |  | configured |
| logic_routed | ≤ 0 | 0 |  |  |  | configured |
| logic_slack_slow | ≥ 0 ns | -0.2848 |  |  |  | configured |
| logic_slack_fast | ≥ 0 ns | 0.027 |  |  |  | configured |
| phase_noise | ≤ -95 dBc/Hz (stretch) | -75.99 |  |  |  | schematic |
| hd3_rejection | ≥ 35 dB (stretch) | 30.78 to 48.91 |  |  |  | schematic |
| fullon_frequency | ≥ 1300 MHz |  | 1391 | 1434 |  | schematic |
| duty_mismatch | ≤ 1.5 % | 1.002 to 2.229 |  |  |  | schematic |
| function_mismatch | ≥ 8 | 8 |  |  |  | schematic |
| top_function | ≥ 8 | 8 | 8 | 8 | 8 | schematic |
| top_high_level | ≥ 90 % | 95.24 | 57 | 66.38 | 98.91 | schematic |
| function_fast_hot_low | ≥ 8 |  |  |  | 8 | schematic |
| duty_fast_hot_low | ≤ 1.5 % |  |  |  | 1.335 | schematic |
| enable_delay | ≤ 1.5 ns | 1.021 | 1.369 | 1.406 | 0.8327 | schematic |
| enable_delay_tt | ≤ 1.5 ns | 1.021 |  |  |  | schematic |
| band_steps | ≤ 20 % | 6.314 | 7.977 | 5.588 | 6.709 | schematic |
| ready_top | ≤ 20 ns | 11.46 | 15.77 | 17.36 | 8.752 | schematic |
| ready_bottom | ≤ 100 ns |  |  | 72.23 |  | schematic |
| ready_held | ≤ 0 | 0 | 0 | 0 | 0 | schematic |

The drawn core on its own, with DRC and LVS clean in the same run:

| Row | Limit | tt | slow_hot | slow_cold | fast_cold | Netlist |
|---|---|---|---|---|---|---|
| core_spacing | ≤ 3 deg | 0.958 | 0.9652 | 1.072 | 0.9921 | layout |
| latchup_tie | ≤ 20 um | 8.71 | 8.71 | 8.71 | 8.71 | layout |
| wide_spacing | ≤ 0 | 0 | 0 | 0 | 0 | layout |

![The eight loaded pulses at 930 MHz, tt](pulses_tt.png)

## Mismatch

Over the 20 fixed-seed samples at tt in the CI run of commit 5c96de2, every sample has all eight outputs working, the worst spacing error is 1.61 to 3.80 degrees with 4 samples over the 3 degree limit, and the worst duty error 1.00 to 2.23 % with 16 over 1.5 %. Both rows are open. The record of 200 samples at tt (`make mismatch-record` on commit 2320092, whose circuit is the present one) gives a spacing sigma of 1.41 degrees (aim 0.8) with a worst of 4.94 and 45 samples over 3 degrees, and a duty sigma of 0.51 % (aim 0.4) about a mean of 1.06 %, with a worst of 2.71 % and 136 samples over 1.5 %. Every sample has all eight outputs working. Its histograms are below. The first tap inverter and the ring set most of the spacing spread, and the duty starts from a nominal error of about 1.1 to 1.25 % at tt (`doc/verification.md`).

![Spacing and duty error over the mismatch record](mismatch_histograms.png)

## Harmonic rejection

Each pulse's timing turns into harmonic leakage in the mixer. With ideal 1 : sqrt(2) : 1 weights and pulses spaced and sized exactly, the third and fifth harmonics cancel. One pulse late by 1 degree gives 39.6 dB of third-harmonic rejection, so the 35 dB stretch row allows about 1.7 degrees on one phase. The budget takes each pulse as a rectangle between its 50 % crossings.

`pulse930` gives the rejection from its own edges. In the CI run of 5c96de2 the third-harmonic rejection was 45.4, 45.2, 43.2 and 45.9 dB at tt, slow_hot, slow_cold and fast_cold, and the fifth 46.3, 44.3, 42.6 and 45.7 dB. Over the 20 mismatch samples the third-harmonic rejection ran from 30.8 to 48.9 dB, 2 samples under the 35 dB of the stretch row, and over the 200 samples of the mismatch record from 28.3 to 52.6 dB (median 36.3 dB), 76 under 35 dB.

Against frequency the model gives the nominal figure. It keeps each output's delay offset in picoseconds, so the same offsets cost more at the top of the range. The plot comes from `make model-sweep` on commit 1b2aa17 (model fitted at tt, no mismatch), each frequency in the band whose control voltage for it lies nearest mid-range.

![Third- and fifth-harmonic rejection against frequency, model at tt](harmonic_rejection.png)

## Start-up and READY

From EN rising with every node at 0 V, all eight phases run in order within 3.1 to 5.3 ns over the corners, and from the forced wrong states (third-harmonic snapshot, all nodes high, reversed preset) within 3.7 to 6.0 ns, against the 20 ns of the specification (CI run of 5c96de2). RUN follows EN by 0.8 to 1.4 ns.

EN must be low while the supply comes up. With EN high while the supply rises in steps, the ring can settle in a state in which both outputs of every stage are alike, and it does not oscillate. Only EN low clears that state, and READY does not show it.

READY rises within 8.8 ns (fast_cold) to 17.4 ns (slow_cold) of EN at the top of the range, where CK is fastest, and within 72.2 ns at slow_cold at the bottom of the range (band 0, VCTRL 0.2 V, about 155 MHz), where the eight samples take longest. We hold it to 20 ns and 100 ns there. Once high it stayed high at every corner. These figures come from the top level with the order monitor synthesised to kit cells, in the same run.

READY samples order only. It does not see a ring that has stopped, since the monitor changes on CK edges alone, and it holds its last value then. The floor current keeps the ring running across the whole control range, and toggling EN restarts it. The monitor is timed at 2397 MHz, the top of the range at fast_cold, and meets that at the fast Liberty corner (0.027 ns of hold slack). At the slow Liberty corner it misses by 0.28 ns, because no kit flip-flop that changes on every edge fits in 417 ps there. The slow corners themselves run the ring at no more than 1076 MHz.

## Phase noise

ngspice has no periodic noise analysis, so phase noise is an estimate from `.noise`, at 1 MHz offset from 600 MHz at tt. It has two parts: the noise of one stage held at its switching point, turned into jitter by its node capacitance and slew, and the bias chain's current noise, which all eight stages share and which therefore modulates the frequency. The second part assumes the header and footer sides fully correlated and the frequency moving one for one with the current, so it is an upper bound.

| Part | dBc/Hz |
|---|---|
| one stage's own noise | -84.2 |
| bias chain, as frequency modulation | -76.7 |
| total | -76.0 |

These figures come from the `noise` bench at tt in the CI run of 5c96de2. The stretch row of -95 dBc/Hz is not met. Most of the noise comes from the bias chain's flicker, and the injection locking to a reference that later work adds would take over the close-in noise.

## Layout

The core (four delay cells, their starving devices, the taps and the eight pulse gates) is drawn from the kit's own device generators and measures 72.4 by 55.1 um. The four delay cells sit on a 2 by 2 grid with every ring link, the crossed one included, 38.2 um long, and the eight pulse gates sit in one row between the cell rows on matched routes. DRC is clean and LVS matches in the core's own sign-off configuration. Bias, enable, the output buffers and the order monitor are not drawn.

![The drawn core](core_layout.png)

## Open items

These rows of the specification or of our own are not met, and stand in `signoff/pending` with their figures.

| Item | Figure | Status |
|---|---|---|
| spacing_mismatch | 3.80 degrees worst over the 20 samples, 4 over 3 degrees; spacing sigma 1.41 degrees over the 200-sample record | missed after four recorded attempts |
| duty_mismatch | 1.00 to 2.23 %, 16 of 20 samples over 1.5 %; duty sigma 0.51 % about a mean of 1.06 % over the 200-sample record | out of reach after three recorded attempts (`doc/attempts/`) |
| top_high_level | the pulses hold 57 % (slow_hot) and 66 % (slow_cold) of the supply at the top of band 7 | out of reach after three recorded attempts (`doc/attempts/`); the pulse path is too slow for pulses that short at the slow corners |
| logic_slack_slow | -0.28 ns at 417 ps | out of reach with the kit's flip-flops, by analysis and three attempts |
| duty_by_band | 1.79 % in band 7 at tt and 1.66 % in band 3 at fast_cold at 930 MHz, from a bias whose header to footer ratio drifts with the band | missed; three changes to the bias copy chain tried on its operating point (`doc/failures.md`) |
| phase_noise (stretch) | -76.0 dBc/Hz, an estimate | missed by 19 dB |
| hd3_rejection (stretch) | 30.8 dB worst over the 20 samples | missed in 2 of 20 samples |
| crossings | top_high_level also misses at ss with bcs passives and at fs | listed |
| ci_time | 63.5 minutes for the whole CI | over the aim of 30 |
