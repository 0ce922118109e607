# octophase

octophase is an eight-phase LO generator for the harmonic-reject mixer of a low-IF medical telemetry receiver, in IHP SG13G2 at 1.2 V. A latched, current-starved ring of four differential stages gives eight phases 45 degrees apart. Two tap inverters square each ring node, NAND gates cut each phase pair down to a 12.5 % pulse, and three-stage buffers drive the eight mixer switch gates. It tunes from 420 to 960 MHz with three band bits and a control voltage, which covers the 433 MHz and 902 to 928 MHz ISM bands and the 608 to 614 MHz WMTS band. A small order monitor in SystemVerilog (`rtl/octophase_ctrl.sv`) raises READY once the phases run in order, and a real-number model (`rtl/octophase_model.sv`) stands in for the circuit in logic simulation and in records too long for CI.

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
         | 4 latched, starved delay stages (A1..B4)   |--> CK, LATE --> ctrl --> READY
         | drawn in Magic, extracted in every bench   |
         | 2 tap inverters a node, 8 NAND2 gates      |
         +-----------+--------------------------------+
                     | PB0..PB7 (active low)
        8 x outbuf (3 stages) --> P0..P7 --> mixer switch gates
```

## Results

The last whole CI run was of commit 61df251, on a clean clone with an empty HOME: one `signoff run` of each configuration, each column at its corner. In both configurations the core (ring, starving devices, taps and pulse gates) is the netlist that Magic extracts from `layout/core.tcl`'s layout, capacitance only, and bias, enable, buffers, the flip-flop loads and the order monitor's kit cells are schematic. signoff calls such a row "schematic" because not every block is extracted, "layout" in the core configuration, where every block is, and "configured" for the logic's own commands. The cells of `monotonic` hold all eight bands, and those of `spacing_mismatch`, `duty_mismatch`, `function_mismatch` and `hd3_rejection` the 20 fixed-seed samples at tt. `function_fast_hot_low` and `duty_fast_hot_low` run on fast_cold at 1.08 V and 85 C, and `ready_bottom` at band 0 and 0.2 V. The tables are printed by `meas/results_table.py` from each run's `values.csv`.

That run ended SIGNOFF PASS for `core.toml` and SIGNOFF FAIL for `octophase.toml`. Beyond the rows in `signoff/pending`, `duty` missed at tt (1.67 %) and fast_cold (1.55 %), and `duty_fast_hot_low` read 1.74 %. In that commit the bias ran its NMOS copy chain at 0.4 um to lower its flicker noise, which gave the VBP side about 7 % more current and moved the balance of the ring (`doc/failures.md`). This commit returns the bias to its sizes of commit 0d56472, whose CI run met those rows, so the circuit is again the one of that run. `signoff sim` of `pulse930` on this commit reads a duty error of 1.249 % at tt, 1.191 % at fast_cold and 1.335 % at fast_cold with 1.08 V and 85 C, as the run of 0d56472 did, and `pulse_top` at fast_cold runs at 2397 MHz. The model bench at fast_cold, the corner where it came closest to its 3 % limit, reads 2.82 % on this commit (2.92 % in the run of 61df251), and READY at the top of the range at slow_hot rises 15.8 ns after EN. The whole CI has not been run on this commit, and the figures below are those of 61df251.

`signoff/octophase.toml`, every row (CI run of 61df251):

| Row | Limit | tt | slow_hot | slow_cold | fast_cold | Netlist |
|---|---|---|---|---|---|---|
| coverage | ≥ 100 % | 100 | 100 | 100 | 100 | schematic |
| monotonic | ≥ 1 | 1 | 1 | 1 | 1 | schematic |
| function_tt | ≥ 8 | 8 |  |  |  | schematic |
| function | ≥ 8 | 8 | 8 | 8 | 8 | schematic |
| spacing | ≤ 3 deg | 0.9107 | 0.9546 | 0.9946 | 1.013 | schematic |
| spacing_mismatch | ≤ 3 deg | 1.52 to 3.763 |  |  |  | schematic |
| duty | ≤ 1.5 % | 1.669 | 0.4179 | 0.5021 | 1.548 | schematic |
| high_level | ≥ 90 % |  | 101.9 | 102.9 |  | schematic |
| supply_current | ≤ 4 mA | 3.624 |  |  |  | schematic |
| startup_discharged | ≤ 20 ns | 3.888 | 4.918 | 5.476 | 3.151 | schematic |
| startup_forced | ≤ 20 ns | 4.451 | 5.43 | 6.067 | 3.719 | schematic |
| model_frequency | ≤ 3 % | 1.842 | 1.16 | 1.429 | 2.917 | schematic |
| logic_bench | ≤ 0 | 0 |  |  |  | configured |
| logic_reset | ≤ 0 | 0 |  |  |  | configured |
| logic_routed | ≤ 0 | 0 |  |  |  | configured |
| logic_slack_slow | ≥ 0 ns | -0.2734 |  |  |  | configured |
| logic_slack_fast | ≥ 0 ns | 0.0272 |  |  |  | configured |
| phase_noise | ≤ -95 dBc/Hz (stretch) | -76.34 |  |  |  | schematic |
| hd3_rejection | ≥ 35 dB (stretch) | 31.38 to 47.9 |  |  |  | schematic |
| fullon_frequency | ≥ 1300 MHz |  | 1391 | 1434 |  | schematic |
| duty_mismatch | ≤ 1.5 % | 1.652 to 2.551 |  |  |  | schematic |
| function_mismatch | ≥ 8 | 8 |  |  |  | schematic |
| top_function | ≥ 8 | 8 | 8 | 8 | 8 | schematic |
| top_high_level | ≥ 90 % | 95.16 | 56.56 | 65.94 | 98.85 | schematic |
| function_fast_hot_low | ≥ 8 |  |  |  | 8 | schematic |
| duty_fast_hot_low | ≤ 1.5 % |  |  |  | 1.739 | schematic |
| enable_delay | ≤ 1.5 ns | 1.021 | 1.369 | 1.406 | 0.8328 | schematic |
| enable_delay_tt | ≤ 1.5 ns | 1.021 |  |  |  | schematic |
| band_steps | ≤ 20 % | 6.314 | 7.718 | 5.067 | 6.709 | schematic |
| ready_top | ≤ 20 ns | 11.42 | 15.67 | 17.17 | 8.741 | schematic |
| ready_bottom | ≤ 100 ns |  |  | 69.61 |  | schematic |
| ready_held | ≤ 0 | 0 | 0 | 0 | 0 | schematic |

`signoff/core.toml`, the drawn core (DRC clean, LVS matched, CI run of 61df251):

| Row | Limit | tt | slow_hot | slow_cold | fast_cold | Netlist |
|---|---|---|---|---|---|---|
| core_spacing | ≤ 3 deg | 0.9108 | 0.9534 | 0.9931 | 1.013 | layout |
| latchup_tie | ≤ 20 um | 8.71 | 8.71 | 8.71 | 8.71 | layout |
| wide_spacing | ≤ 0 | 0 | 0 | 0 | 0 | layout |

On this commit's bias the 930 MHz trim picks band 1 at 0.906 V at tt and band 0 at 1.073 V at fast_cold, and the supply current at 930 MHz is 3.64 mA at tt (`signoff sim`). The tuning range runs from about 160 MHz (band 0 at 0.2 V, slow_cold) up. The top of the range, band 7 at VCTRL = VDD - 0.2 V, ran at 1091 MHz at slow_hot, 1075 MHz at slow_cold, 1675 MHz at tt and 2425 MHz at fast_cold in the run of 61df251, all eight outputs pulsing in order, and at the slow corners the pulses there hold only 57 to 66 % of the supply. The order monitor is timed at 2397 MHz, the top at fast_cold with this commit's bias. Phase noise is an estimate from `.noise`, explained in `doc/verification.md`. The datasheet (`doc/datasheet.md`) gives the band table, the plots and the open items.

![The eight loaded pulses at 930 MHz, tt, extracted core (signoff sim of pulse930 on the bias of this commit)](doc/pulses_tt.png)

![Frequency against VCTRL in every band at the four corners, extracted core (kvco runs of the CI run of 61df251), dashed lines at 420 and 960 MHz](doc/frequency_vs_vctrl.png)

## Running it

The project needs these tools on the machine: ngspice 45, Magic 8.3 and KLayout 0.30, Yosys 0.69 with its built-in `read_slang`, Icarus Verilog 13, OpenROAD with the stock OpenROAD flow scripts under `FLOW_HOME`, the IHP SG13G2 kit under `PDK_ROOT` (`/opt/pdk`), Python 3 with `venv` (the Makefile installs the packages of `requirements.txt` into `build/venv`), and `signoff`, the project's sign-off command. `signoff run` ends with one verdict line, and only `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means every failing item is on the pending list in `signoff/pending`.

The main job, the 930 MHz run at tt with its figures and a plot of the eight pulses in `build/pulses_tt.png`:

    make pulse930

The tests, as CI runs them: `make test` draws the core, runs pytest and our layout-rule check, then `signoff run` on both configurations side by side.

    make test

`make ctrl-netlist` maps the order monitor to the kit's cells with the typical Liberty and writes `build/ctrl/octophase_ctrl.spice` for the transistor benches. `make signoff` builds it first.

Records outside CI, each written under `build/` and copied into `doc/verification.md` with its commit: `make mismatch-split` (spacing and duty spread by device group), `make mismatch-record` (200 fixed seeds at tt) and `make crossings` (the shortest benches at the crossings of the specification's ranges). `make picture` redraws `doc/core_layout.png`.

`make model-sweep` runs the `model` bench at tt and then that run's fitted real-number model in Icarus at 28 frequencies from 420 to 960 MHz, each in the band whose control voltage for it lies nearest mid-range. It writes the pulse timing to `build/model_sweep.csv` and the worst spacing and duty errors against frequency to `build/model_sweep.md`.

`make plots` draws the datasheet plots into `doc/`: frequency against VCTRL in every band at the four corners from the kvco runs of a whole `signoff run` (`KVCO_RUNS`), histograms of spacing and duty error over the mismatch record (`MISMATCH_RUNS`), and third- and fifth-harmonic rejection against frequency from the model's sweep table (`MODEL_SWEEP`). Each defaults to where its own run leaves it under `build/`, and a missing one stops the target.

## Pins

| Pin | Range | Function |
|---|---|---|
| VDD, VSS | 1.08 to 1.32 V | supply |
| EN | CMOS | high runs the ring. Low holds it in its preset state and turns the bias off. In the preset state P0 is high and the other outputs are low |
| BAND2..0 | CMOS | coarse band, gain (2 + code)/2 on the control current |
| VCTRL | 0.2 V to VDD - 0.2 V | fine tuning, a gate input. Frequency rises with VCTRL. Band 7 at VDD - 0.2 V, the top of the range, runs at 1056 to 1076 MHz at the slow corners and up to 2397 MHz at fast_cold, where a clip of three times IBIAS bounds the control current |
| IBIAS | 20 uA into the pin | reference for the floor current and the start-up boost |
| P0..P7 | 0 to VDD | 12.5 % pulses, Pk rises k/8 of a period after P0. Each drives one sg13_lv_nmos gate (W 10 um, L 0.13 um) and 20 fF of wire |
| READY | CMOS | on the top level with the order monitor (`ip/octophase_ready.spice`): high after eight low samples of LATE in a row at the rising edges of CK, low after a high one, low while EN is low. It does not detect a stopped ring |

## Layout of the tree

| Path | Content |
|---|---|
| `ip/` | the circuit, one block a file: `octophase` (top-level wiring), `bias`, `enable`, `core`, `delay_cell`, `nand2`, `outbuf` |
| `benches/` | ngspice decks, one a bench, and the mixer loads they share. The Icarus testbenches of the order monitor and of the model, with the script that runs the monitor's |
| `rtl/` | the order monitor `octophase_ctrl` and the real-number model `octophase_model`, whose parameters the `model` bench fits at each corner |
| `flow/ctrl/` | the order monitor's stock-flow configuration, constraints and timing script, and the synthesis script and SPICE writer of its kit-cell netlist |
| `meas/` | measurement code the decks call (edge timing, band edges and coverage), the model fit and its bench, the harmonic-rejection budget, the figures of the order monitor's bench and flow, the pulse plot, the datasheet plots and tables, and the results table |
| `tests/` | pytest tests of the measurement and layout-rule code on the synthetic cases in `tests/cases/`, and the planted faults in `tests/faults/` |
| `layout/` | the Magic script that draws the core, the picture script and our check of the latch-up tie distance and wide-metal spacing |
| `verify/` | records outside CI: the mismatch split by device group, the 200-seed mismatch record and the corner crossings |
| `signoff/` | the two sign-off configurations (`octophase.toml` for every row, `core.toml` for the drawn core), the locked limits and the pending list |
| `doc/` | design review, verification notes, design failures, the layout picture |
