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

The last whole CI run was of commit 5c96de2, on a clean clone with an empty HOME: one `signoff run` of each configuration, each column at its corner. In both configurations the core (ring, starving devices, taps and pulse gates) is the netlist that Magic extracts from `layout/core.tcl`'s layout, capacitance only, and bias, enable, buffers, the flip-flop loads and the order monitor's kit cells are schematic. signoff calls such a row "schematic" because not every block is extracted, "layout" in the core configuration, where every block is, and "configured" for the logic's own commands. The cells of `monotonic` hold all eight bands, and those of `spacing_mismatch`, `duty_mismatch`, `function_mismatch` and `hd3_rejection` the 20 fixed-seed samples at tt. `function_fast_hot_low` and `duty_fast_hot_low` run on fast_cold at 1.08 V and 85 C, and `ready_bottom` at band 0 and 0.2 V. The tables are printed by `meas/results_table.py` from each run's `values.csv`.

That run ended SIGNOFF PASS for `core.toml` and SIGNOFF OPEN for `octophase.toml`: every item that failed is in `signoff/pending`, and the three planted faults of `octophase.toml` and the one of `core.toml` were all caught. The rows still missed are `spacing_mismatch`, `duty_mismatch`, `top_high_level` and `logic_slack_slow`, and the stretch rows `phase_noise` and `hd3_rejection`. The next commit, 62f8022, turned the attempts listed in `duty_mismatch` and `top_high_level` into record files, which that run had read as missing files, and changed documents and one comment. A second whole CI run, of 62f8022 on a clean clone with an empty HOME, was green as well (58.7 minutes), printed both tables below digit for digit, and recorded both rows as out of reach. Later commits change documents only.

`signoff/octophase.toml`, every row (CI run of 5c96de2):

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

`signoff/core.toml`, the drawn core (DRC clean, LVS matched, CI run of 5c96de2):

| Row | Limit | tt | slow_hot | slow_cold | fast_cold | Netlist |
|---|---|---|---|---|---|---|
| core_spacing | ≤ 3 deg | 0.958 | 0.9652 | 1.072 | 0.9921 | layout |
| latchup_tie | ≤ 20 um | 8.71 | 8.71 | 8.71 | 8.71 | layout |
| wide_spacing | ≤ 0 | 0 | 0 | 0 | 0 | layout |

The 930 MHz trim picks band 1 at 0.906 V at tt, band 6 at 0.532 V at slow_hot, band 7 at 0.573 V at slow_cold and band 0 at 1.073 V at fast_cold, and the supply current at 930 MHz is 3.64 mA at tt. The tuning range runs from 154 MHz (band 0 at 0.2 V, slow_cold) up. The top of the range, band 7 at VCTRL = VDD - 0.2 V, runs at 1076 MHz at slow_hot, 1056 MHz at slow_cold, 1654 MHz at tt and 2397 MHz at fast_cold. At tt and fast_cold all eight outputs pulse in order there. At the slow corners the pulses there are runts that hold 57 % (slow_hot) and 66 % (slow_cold) of the supply, and no more at slow_hot with a bias source about 1 uA stronger and the order monitor in place (a scratch run of 8a08f7e, extracted core), so the top of band 7 is not usable at the slow corners. The order monitor is timed at 2397 MHz. At 930 MHz the duty also depends on the band, and it holds within 1.5 % in the band the trim picks but not in the highest bands at tt and fast_cold (the datasheet's tuning section). Phase noise is an estimate from `.noise`, explained in `doc/verification.md`. The datasheet (`doc/datasheet.md`) gives the band table, the plots and the open items.

![The eight loaded pulses at 930 MHz, tt, extracted core (CI run of 5c96de2)](doc/pulses_tt.png)

![Frequency against VCTRL in every band at the four corners, extracted core (kvco runs of the CI run of 5c96de2), dashed lines at 420 and 960 MHz](doc/frequency_vs_vctrl.png)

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
| EN | CMOS | high runs the ring. Low holds it in its preset state and turns the bias off. In the preset state P0 is high and the other outputs are low. Must be low while VDD comes up, and raised only once VDD is within 1.08 to 1.32 V |
| BAND2..0 | CMOS | coarse band, gain (2 + code)/2 on the control current |
| VCTRL | 0.2 V to VDD - 0.2 V | fine tuning, a gate input. Frequency rises with VCTRL. Band 7 at VDD - 0.2 V, the top of the range, runs at 1056 to 1076 MHz at the slow corners and up to 2397 MHz at fast_cold, where a clip of three times IBIAS bounds the control current |
| IBIAS | 20 uA into the pin | reference for the floor current and the start-up boost |
| P0..P7 | 0 to VDD | 12.5 % pulses, Pk rises k/8 of a period after P0. Each drives one sg13_lv_nmos gate (W 10 um, L 0.13 um) and 20 fF of wire |
| READY | CMOS | on the top level with the order monitor (`ip/octophase_ready.spice`): high after eight low samples of LATE in a row at the rising edges of CK, low after a high one, low while EN is low. It does not detect a stopped ring |

## Layout of the tree

| Path | Content |
|---|---|
| `ip/` | the circuit, one block a file: `octophase` (top-level wiring), `bias`, `enable`, `core`, `delay_cell`, `nand2`, `outbuf` |
| `benches/` | ngspice decks, one a bench, and the mixer loads they share. The Icarus testbenches of the order monitor and of the model, with the script that runs the monitor's bench |
| `rtl/` | the order monitor `octophase_ctrl` and the real-number model `octophase_model`, whose parameters the `model` bench fits at each corner |
| `flow/ctrl/` | the order monitor's stock-flow configuration, constraints and timing script, and the synthesis script and SPICE writer of its kit-cell netlist |
| `meas/` | measurement code the decks call (edge timing, band edges and coverage), the model fit and its bench, the harmonic-rejection budget, the figures of the order monitor's bench and flow, the pulse plot, the datasheet plots and tables, and the results table |
| `tests/` | pytest tests of the measurement and layout-rule code on the synthetic cases in `tests/cases/`, and the planted faults in `tests/faults/` |
| `layout/` | the Magic script that draws the core, the picture script and our check of the latch-up tie distance and wide-metal spacing |
| `verify/` | records outside CI: the mismatch split by device group, the 200-seed mismatch record, the corner crossings and the model's sweep |
| `signoff/` | the two sign-off configurations (`octophase.toml` for every row, `core.toml` for the drawn core), the locked limits and the pending list |
| `doc/` | datasheet, design notes, design review, verification notes, design failures, the attempt records of the rows that stay out of reach (`doc/attempts/`), and the plots |
