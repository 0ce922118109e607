# octophase

octophase is an eight-phase LO generator for the harmonic-reject mixer of a low-IF medical telemetry receiver, in IHP SG13G2 at 1.2 V. A latched, current-starved ring of four differential stages gives eight phases 45 degrees apart. Two tap inverters square each ring node, NAND gates cut each phase pair down to a 12.5 % pulse, and three-stage buffers drive the eight mixer switch gates. It tunes from 420 to 960 MHz with three band bits and a control voltage, which covers the 433 MHz and 902 to 928 MHz ISM bands and the 608 to 614 MHz WMTS band.

The whole block is hand-written SPICE on the kit's sg13_lv devices and rppd resistors, one block a file under `ip/`. The core (ring, starving devices, taps and NAND gates) is drawn by `layout/core.tcl` from Magic's own device generators for the kit, and every bench runs with that layout extracted in place of the core's schematic.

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
         | core                                       |
         | 4 latched, starved delay stages (A1..B4)   |--> CK, LATE (order monitor, later)
         | drawn in Magic, extracted in every bench   |
         | 2 tap inverters a node, 8 NAND2 gates      |
         +-----------+--------------------------------+
                     | PB0..PB7 (active low)
        8 x outbuf (3 stages) --> P0..P7 --> mixer switch gates
```

## Results

Every figure below comes from one `signoff run` of commit 52cabbf on the schematic (no layout is drawn yet), each column at its corner. The cells of `monotonic` hold all eight bands and those of `spacing_mismatch` the 20 fixed-seed samples at tt. Rows with no value have no bench yet and stand in `signoff/pending`, as does `spacing_mismatch`, which misses its limit in 14 of the 20 samples. The verdict of that run was SIGNOFF OPEN. The table is printed by `meas/results_table.py` from the run's `values.csv`.

| Row | Limit | tt | slow_hot | slow_cold | fast_cold | Netlist |
|---|---|---|---|---|---|---|
| coverage | ≥ 100 % | 100 | 100 | 100 | 100 | schematic |
| monotonic | ≥ 1 | 1 | 1 | 1 | 1 | schematic |
| function_tt | ≥ 8 | 8 |  |  |  | schematic |
| function | ≥ 8 | 8 | 8 | 8 | 8 | schematic |
| spacing | ≤ 3 deg | 0.028 | 0.0238 | 0.0216 | 0.0145 | schematic |
| spacing_mismatch | ≤ 3 deg | 1.913 to 5.583 |  |  |  | schematic |
| duty | ≤ 1.5 % | 0.3183 | 0.6077 | 0.8253 | 0.32 | schematic |
| high_level | ≥ 90 % |  | 102.7 | 104.4 |  | schematic |
| supply_current | ≤ 4 mA | 2.683 |  |  |  | schematic |
| startup_discharged | ≤ 20 ns | 3.494 | 4.452 | 0.9072 | 2.8 | schematic |
| startup_forced | ≤ 20 ns | 3.946 | 4.922 | 5.491 | 3.237 | schematic |
| model_frequency | ≤ 3 % |  |  |  |  | no value |
| logic_bench | ≤ 0 |  |  |  |  | no value |
| logic_reset | ≤ 0 |  |  |  |  | no value |
| logic_routed | ≤ 0 |  |  |  |  | no value |
| logic_slack_slow | ≥ 0 ns |  |  |  |  | no value |
| logic_slack_fast | ≥ 0 ns |  |  |  |  | no value |
| phase_noise | ≤ -95 dBc/Hz (stretch) | -81.59 |  |  |  | schematic |
| hd3_rejection | ≥ 35 dB (stretch) |  |  |  |  | no value |
| fullon_frequency | ≥ 1300 MHz |  | 1589 | 1632 |  | schematic |

At 930 MHz the trim picked band 1 at 0.731 V (tt), band 5 at 0.562 V (slow_hot), band 7 at 0.551 V (slow_cold) and band 0 at 0.773 V (fast_cold). The tuning range runs from 156 MHz (band 0 at 0.2 V, slow_cold) up, and band 7 at the top of the control range reaches 1213 MHz at slow_cold. Supply current at 930 MHz is 2.68 mA at tt. The bias alone drew about 0.6 mA at a 930 MHz setting in a scratch run of the block at tt. Phase noise is an estimate from `.noise`, explained in `doc/verification.md`.

![The eight loaded pulses at 930 MHz, tt](doc/pulses_tt.png)

## Running it

The project needs these tools on the machine: ngspice 45, Magic 8.3 and KLayout 0.30, the IHP SG13G2 kit under `PDK_ROOT` (`/opt/pdk`), Python 3 with `venv` (the Makefile installs the packages of `requirements.txt` into `build/venv`), and `signoff`, the project's sign-off command. `signoff run` ends with one verdict line, and only `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means every failing item is on the pending list in `signoff/pending`.

The main job, the 930 MHz run at tt with its figures and a plot of the eight pulses in `build/pulses_tt.png`:

    make pulse930

The tests, as CI runs them: `make test` draws the core, runs pytest and our layout-rule check, then `signoff run` on both configurations side by side.

    make test

Records outside CI, each written under `build/` and copied into `doc/verification.md` with its commit: `make mismatch-split` (spacing and duty spread by device group), `make mismatch-record` (200 fixed seeds at tt) and `make crossings` (the shortest benches at the crossings of the specification's ranges). `make picture` redraws `doc/core_layout.png`.

## Pins

| Pin | Range | Function |
|---|---|---|
| VDD, VSS | 1.08 to 1.32 V | supply |
| EN | CMOS | high runs the ring. Low holds it in its preset state and turns the bias off. In the preset state P0 is high and the other outputs are low |
| BAND2..0 | CMOS | coarse band, gain (2 + code)/2 on the control current |
| VCTRL | 0.2 V to VDD - 0.2 V | fine tuning, a gate input. Frequency rises with VCTRL |
| IBIAS | 20 uA into the pin | reference for the floor current and the start-up boost |
| P0..P7 | 0 to VDD | 12.5 % pulses, Pk rises k/8 of a period after P0. Each drives one sg13_lv_nmos gate (W 10 um, L 0.13 um) and 20 fF of wire |

## Layout of the tree

| Path | Content |
|---|---|
| `ip/` | the circuit, one block a file: `octophase` (top-level wiring), `bias`, `enable`, `core`, `delay_cell`, `nand2`, `outbuf` |
| `benches/` | ngspice decks, one a bench, and the mixer loads they share |
| `meas/` | measurement code the decks call (edge timing, band edges and coverage), the pulse plot and the results table |
| `tests/` | pytest tests of the measurement and layout-rule code on the synthetic cases in `tests/cases/`, and the planted faults in `tests/faults/` |
| `layout/` | the Magic script that draws the core, the picture script and our check of the latch-up tie distance and wide-metal spacing |
| `verify/` | records outside CI: the mismatch split by device group, the 200-seed mismatch record and the corner crossings |
| `signoff/` | the two sign-off configurations (`octophase.toml` for every row, `core.toml` for the drawn core), the locked limits and the pending list |
| `doc/` | design review, verification notes, design failures, the layout picture |
