# Verification

Every bench is a plain ngspice deck in `benches/` that includes `ip/octophase.spice` through `benches/drive.spice`, so each one runs the whole circuit as transistors: enable, bias, ring, pulse gates and buffers. In both sign-off configurations the core is the netlist that Magic extracts from the drawn layout (capacitance only), and the other blocks are schematic with estimated wire loads. `signoff` supplies the kit's models for each corner, the temperature and the mismatch seed. The outputs drive the mixer load of `benches/loads.spice` (one sg13_lv_nmos gate of 10 um by 0.13 um plus 20 fF of `cparasitic` each). EN and BAND come through 100 ohm with 50 ps edges, VCTRL through 1 kohm, and IBIAS from a 20 uA source with 1 Mohm across it. CK and LATE each drive one input pin of a kit flip-flop (`sg13g2_dfrbp_1`), the load that the order monitor's first cells give them, except in `ready`, where the monitor itself is in place as kit cells.

Corners are those of the locked limits: tt (1.2 V, 27 C), slow_hot (ss, 1.08 V, 85 C), slow_cold (ss, 1.08 V, -20 C) and fast_cold (ff, 1.32 V, -20 C), each with the resistor and capacitor corners named there. The mismatch run is 20 fixed-seed samples at tt. The extraction gives one device per drawn finger, so every finger draws its own mismatch, where a schematic device with `ng` draws once.

## Benches

| Bench | What it runs | Figures | Max step |
|---|---|---|---|
| tune | all eight bands, each at VCTRL 0.2 V and VDD - 0.2 V, in one transient | `covered_pct`, `f_low_bN_mhz`, `f_high_bN_mhz`, `periods_min` | 3 ps |
| kvco | one band (the row's `band`), VCTRL in five even steps from 0.2 V to VDD - 0.2 V | `monotonic`, `kvco_mhz_per_v`, `f_N_mhz`, `vctrl_N`, `periods_min` | 3 ps |
| pulse930 | picks the band from probes at mid control in bands 3 and 6, trims VCTRL by secant to 930 MHz within 0.5 %, then records the outputs | `outputs_ok`, `spacing_err_deg`, `duty_err_pct`, `high_pct`, `idd_ma`, `hr3_db`, `hr5_db`, `vcross_sN_up`, `vcross_sN_down`, `band_code`, `vctrl_v` | 3 ps probes, 2 ps record |
| start_discharged | every node at 0 V, EN rising at t = 0, band 0 and then band 7, both at VCTRL 0.2 V | `t_order_ns` (the worse of the two) | 3 ps |
| start_forced | ring forced into a third-harmonic snapshot, all nodes high, and the preset reversed in phase order, EN rising at t = 0, band 0 at 0.2 V | `t_order_ns` (the worst of the three) | 3 ps |
| noise | VCTRL trimmed to 600 MHz, slew of a ring node, `.noise` of one stage held at its switching point | `pn_1mhz_dbc`, an estimate | 3 ps |
| ring_fullon | the product's `lo_path` (core, buffers, flip-flop loads) with its headers and footers at the rails | `f_fullon_mhz` | 1 ps |
| pulse_top | band 7 at VCTRL = VDD - 0.2 V, the top of the tuning range, recorded after start-up | `f_top_mhz`, `outputs_ok`, `high_pct`, `spacing_err_deg`, `duty_err_pct` | 2 ps |
| model | a `.dc` of the bias alone at every band code, eleven ring settings in one stepped transient, a recorded start at 930 MHz, then the fitted model in Icarus (see below) | `f_err_pct`, `bias_fit_err_pct`, `ring_fit_err_pct`, `fullon_fit_mhz`, `cpu_s` | 3 ps ring points, 2 ps pulse record |
| ready | the top level with the order monitor (`ip/octophase_ready.spice`, the monitor synthesised to kit cells by `make ctrl-netlist`), every node at 0 V, EN rising at t = 0, band 7 at VDD - 0.2 V, or with `bottom = 1` band 0 at 0.2 V | `t_ready_ns`, `ready_falls`, `t_order_ns` | 3 ps |
| bias | the bias alone, `.op` at every band code at VCTRL 0.2 V and VDD - 0.2 V, one main footer and one main header on VBN and VBP with their drains at half the supply | `dac_step_err_pct`, `gain7_low`, `gain7_top` | |
| ctrl_bench | the order monitor's Icarus testbench around the real-number model and its reset test, on the RTL and on the kit-cell netlist | `failures`, `unknown_outputs` | |
| ctrl_flow | the stock OpenROAD flow on the order monitor, then OpenSTA at the slow and fast Liberty corners | `violations`, `slack_slow_ns`, `slack_fast_ns` | |
| rules (core) | our KLayout script on the drawn GDS, for the cell that the extracted netlist names | `tie_distance_um`, `wide_spacing_violations` | |

A frequency is read from the last three whole periods of CK in each setting, all of them at least 2 ns after the setting began, and a setting that holds fewer than three such periods is an error. `tune` and `kvco` step their settings in one transient that pauses at each CK edge (`benches/steps.spice`): a setting is held until three periods that begin 2.5 ns after it differ by at most 0.2 % from first to last, or until 16 edges have come, and the next setting is applied where the run stands. The bias does not settle to 1 % in the 2 ns of the plan: in a `kvco` run at tt (band 5, extracted core) a period read 3 ns after a VCTRL step of 0.2 V was still 3.5 % slow, one read 5 ns after it 0.2 %. The trim of `pulse930` and `noise` reads its probes the same way in one transient, each probe's setting applied where the last one ended, and then starts the recorded run afresh at the setting found. Frequency is read at CK, a tap of ring node A1, because the pulse outputs are not meant to work far above 960 MHz and the upper bands reach 2 GHz at tt.

Spacing, duty and order come from the 50 % crossings of the loaded outputs, computed by `meas/edges.py`. The high level is the median of each pulse over the middle half of its width, as a share of the supply, and the lowest over the outputs. A maximum would read the kick that the last stage couples through its gate-drain capacitance when the pulse ends, so a pulse with an 80 % plateau and a 10 % kick reads 80 and fails. `spacing_sigma_deg` is the standard deviation of the eight spacings about 45 degrees. Band edges, coverage and monotonicity come from `meas/tuning.py`. Both have pytest tests on synthetic cases in `tests/cases/` (a known skew on one pair, unequal skews in both orders, a factor of 2, a swapped edge, and missing, truncated or non-numeric input).

## Harmonic rejection

`meas/budget.py` carries the timing of the eight pulses through to the third- and fifth-harmonic rejection of the eight-path mixer. Each pulse is taken as a rectangle of unit height between its 50 % crossings. The in-phase output adds the paths (path k switched by Pk) with the weights 1, √2, 1, 0, -1, -√2, -1, 0, and the quadrature output uses the same set rotated by two phases. A rectangle from r to r + w has the nth Fourier coefficient sin(nπw/T)/(nπ) exp(-j2πn(r + w/2)/T), each output's coefficient a_n is the weighted sum of these, and the rejection is 20 log10(|a_1|/|a_n|). Ideal pulses cancel the third and fifth harmonics exactly. The figure is the worst of all eight rotations of the weights, which cover both outputs, their inverses and every choice of phase 0. Pulses whose edges have the same shape on every output cancel just as the rectangles do, because the cancellation comes from the weights and the spacing. Edges that differ from output to output are not counted.

For one pulse late by θ (radians of the fundamental), all else ideal, the worst output is one that weights that pulse by √2, and

    HRn = 20 log10( n sin(π/8) sqrt(10 + 6 cos θ) / (2 sin(nπ/8) |sin(nθ/2)|) )

One degree late gives 39.55 dB for both harmonics. For small errors both are close to 20 log10(4 tan(π/8)/θ), so the 35 dB of the stretch row `hd3_rejection` allows about 1.7 degrees on one phase, or one pulse wider by about 0.87 % of the period.

`meas/edges.py pulse` prints `hr3_db` and `hr5_db` from the mean rise of each output after P0 and its mean width over the measured periods. It leaves both out, with a note, when fewer than eight outputs are ok. `python3 meas/budget.py TABLE` prints both for every row of a sweep table with the columns `freq_mhz`, `band`, `vctrl_v`, `period_ps`, `rise0_ps` to `rise7_ps` (Pk's rise after P0's) and `width0_ps` to `width7_ps`. The tests check the closed form above and the one for a wide pulse at every output to 1e-6 dB, unequal errors on two phases in both orders, every choice of phase 0, wrong weights and doubled errors, and missing or garbled input.

`signoff sim signoff/octophase.toml pulse930 --corner tt --samples 0` on commit 59f864e (extracted core, the other blocks schematic) gave `hr3_db` = 45.36 dB and `hr5_db` = 46.27 dB at tt, with a spacing error of 0.958 degree and a duty error of 1.249 % (band 1, VCTRL 0.906 V). The run that it makes at tt with 1.08 V and 85 C gave 45.55 and 47.04 dB.

`meas/plot_rejection.py` plots both figures against frequency from the model's sweep table, for the datasheet (`make plots`). `make model-sweep` on commit 1b2aa17 fitted the model at tt (`f_err_pct` 1.773 there) and swept it from 420 to 960 MHz. The third-harmonic rejection falls from 52.4 dB at 420 MHz to 45.4 dB at 960 MHz, and the fifth from 52.7 to 46.2 dB, because the model keeps each output's fitted delay offset in picoseconds, so the same offsets are a larger share of a shorter period. That sweep carries the nominal offsets of one recorded run and no mismatch. Its pulse record lies in the band whose control voltage for 930 MHz is nearest mid-range (band 2), where the pulses run wider than in the band that `pulse930` picks. Run on the transistors with the band held, the duty error at 930 MHz does grow with the band, to 1.79 % in band 7 at tt (`doc/failures.md`), and it stands in `signoff/pending` as `duty_by_band`.

## Start-up order

`meas/edges.py order` merges the rising edges of all eight outputs and walks back from the end of the record. The ring is in order from the earliest edge after which every rising edge belongs to the next output in turn, and no output's period is halved or doubled against its next one. At least 24 ordered edges (three cycles) must follow, or the result is undecided and the bench fails. A ring that is still speeding up while its bias settles therefore counts as in order, and a third-harmonic sequence, a double pulse or a lost pulse does not. The preset holds the ring at the instant just after phase 0 has risen, so P0 goes high during the enable delay. When the ring then runs on in sequence, that P0 edge is where order starts.

## Step size of the frequency-only benches

`tune`, `kvco`, the trim probes of `pulse930` and `noise`, and the start-up benches use a 3 ps maximum step. We checked it on `kvco` in band 3 at tt (schematic), running the deck of a `signoff sim` run again with a 1 ps step. The five frequencies agreed within 0.04 % (largest difference 1559.71 against 1559.08 MHz at VCTRL 1.0 V), inside the 0.2 % to which the benches must read frequency. The recorded part of `pulse930`, which measures spacing and duty, runs at 2 ps. We checked that on the trimmed tt setting (schematic, the deck of a `signoff sim` run with the trim removed) against a 1 ps run: spacing error 0.0354 against 0.0368 degree, duty error 0.1739 against 0.1747 %, period within 0.06 ps.

## The fully-on ring

`ring_fullon` runs the product's `lo_path` (the extracted core, the buffers and the mixer loads) with its headers at VSS and footers at VDD. The row `fullon_frequency` holds it at 1.3 GHz or more at slow_hot and slow_cold, so that band 7 keeps headroom where the ring is slowest; its figures are in the README's results.

## Phase noise estimate

ngspice has no periodic noise analysis, so `noise` makes an estimate from `.noise`, in two parts. It trims VCTRL to 600 MHz and reads the slew of ring node A1 at mid-rail.

The stage's own part holds one copy of the delay cell at its switching point (each main inverter's input tied to its output, starving currents from a second bias copy at the same setting). `.noise` with a current source at the stage output gives the noise current into that node, and `.ac` gives the node capacitance. A stage delay of T/8 integrates that current onto the node, so one transition has a jitter variance of S_i (T/8) / (2 (C slew)^2). Eight transitions make a period, and L(fm) = f^3 sigma_T^2 / fm^2. S_i is taken at 1 MHz, so flicker noise at the offset is counted as if it were white. Header and footer sit in series in this held stage, so noise common to both cancels there.

The bias chain's part is that common noise. One main header and one main footer on the bias copy's lines, their drains held at half the supply, give the fractional current noise S_I/I^2 at 1 MHz on each side. The chain is shared by all eight stages, so it moves the frequency: L(fm) = f^2 S_y / (2 fm^2), with S_y the square of the mean of the two sides' root densities. That takes the two sides as fully correlated and the frequency as moving one for one with the current, where the series law gives 1 - f/F, so this part is an upper bound. It also counts the probe devices' own noise, which the stage part counts too.

`signoff sim signoff/octophase.toml noise --corner tt` on commit c4e36bb's bench with the present bias (extracted core, the other blocks schematic) gave -84.2 dBc/Hz for the stage (S_i 209 pA^2/Hz at 1 MHz, C 27.9 fF, slew 3.57 V/ns, VCTRL 0.434 V in band 1) and -76.7 dBc/Hz for the bias chain (S_I/I^2 of 7.4e-14 on the footer side and 1.7e-13 on the header side), -76.0 dBc/Hz in all. That misses the stretch row of -95 dBc/Hz. Longer mirrors in the bias chain lowered the bias part to between -77.1 and -78.7 dBc/Hz but slowed the bias or moved the duty, and were undone (`doc/failures.md`). The held stage is the schematic delay cell, so C leaves out the 12 fF or so of drawn wiring on a ring node, which makes the stage part about 3 dB pessimistic on that count. The kit's rppd makes thermal noise in `.noise` (a 7.8 kohm rppd gave 11.34 nV/sqrt(Hz) against 11.37 from 4kTR), so the bias copy's resistors are counted.

## Order monitor

`ctrl_bench` runs the testbench `benches/ctrl_bench.sv` and the reset test `benches/ctrl_reset.sv` in Icarus around the real-number model of the ring (`rtl/octophase_model.sv`), once on the RTL and once on the Yosys netlist of kit cells with the kit's Verilog models. Icarus cannot read those models' specify blocks, so the bench simulates a copy without them. The testbench covers a start at the bottom (band 0, VCTRL 0.2 V) and at the top of the range (band 7, VCTRL VDD - 0.2 V), a second model held in the third-harmonic mode that must never set READY, single and double high samples injected on LATE, EN toggled while running and while counting, and a ring frozen by forcing the model's `ring_stalled`, with READY high, with READY low and with EN falling during the stall. It counts failed checks, and the reset test counts every look at READY that finds X or Z once EN has been low. The planted fault `tests/faults/ctrl_seven_samples.patch` takes READY from the seventh stage, and gave 30 failed checks against none on the clean design when run by hand.

`ctrl_flow` runs `flow/ctrl/run.sh`, the stock OpenROAD flow for ihp-sg13g2 on one thread with `CORNERS = slow fast`, then OpenSTA on the routed design with one Liberty corner loaded at a time. The constraints (`flow/ctrl/constraint.sdc`) clock CK at 2397 MHz (417 ps), the top of the range at fast_cold (band 7 at VDD - 0.2 V), which is the highest ring frequency of any corner. LATE arrives between T/4 and 3T/4 after the CK edge, and a 5 % derate applies early and late. EN is a false path, because it only rises while the ring is held in its preset state and CK stays still for the enable delay after it. The slow Liberty corner (1.08 V, 125 C) cannot close at that clock. There the sample flip-flop takes 0.38 ns from CLK to Q into its eight loads, the NOR gate 0.10 ns and the next flip-flop's setup 0.20 ns, and even a toggle flip-flop's own loop takes about 0.48 ns. LATE also misses hold by 0.089 ns at that corner behind the 0.33 ns of the clock tree. The ring itself reaches at most 1076 MHz at the slow corners. The row `logic_slack_slow` stays pending with its figure, and the attempts are in `doc/failures.md`.

`make ctrl-netlist` writes the subcircuit `octophase_ctrl` (ports VDD, VSS, EN, CK, LATE, READY) of kit cells (sg13g2_dfrbpq_1, sg13g2_nor2b_1 and sg13g2_tiehi) from a synthesis with the typical Liberty. `flow/ctrl/spice_netlist.py` takes each cell's pin order from the kit's SPICE and adds the supplies, which Yosys's own SPICE writer leaves out. The `ready` bench runs it inside `ip/octophase_ready.spice`. The routed netlist of the flow puts a buffer on LATE and a clock buffer on CK, so the monitor's inputs there are not the flip-flop pins that `monitor_load` gives the other benches, though the loads are close.

## The real-number model

`rtl/octophase_model.sv` follows the circuit's equations. The starving current is the band gain times the sum of the bias legs,

    I = G(code) S (1 + g G(code) S),    S = floor + PMOS leg + NMOS leg + residual leg,

where each clipped leg is a ramp from its threshold at its own slope, bounded at its own maximum, and the residual leg is an unbounded ramp. The corners of every ramp are rounded over a fitted knee voltage, because the transistors turn on gradually and a sharp corner left errors of several percent near each threshold. The small term g is the output conductance of the band mirrors, which raises the gain of band 7 by about 5 % across the control range at tt. The current is that of one main footer on VBN with its drain held at half the supply, so it follows the master and the band DACs but not the ring's switching.

The ring frequency comes from the series law in a form with one more parameter, 1/f^n = 1/F^n + 1/(k I)^n, where n = 1 is the plain law. On eight ring points of the extracted core at tt the plain law missed one point by 8 %, because the ring slows more sharply near its fully-on frequency F than the plain law allows, and the fitted order (about 1.6 at tt) brought every point within 0.4 %. F here is a fitted figure (2145 MHz at tt), not the `ring_fullon` bench.

The eight ring phases step an eighth of a period at a time, each step at the period that VCTRL and BAND give at that moment. P, CK and LATE are made from the phases exactly as in the circuit: Pk is phase k AND phase k + 5, CK is the complement of phase 0, and LATE is the complement of phase 2. Each pulse gate sees its two phases through delays that carry the fitted rise offset and width of that output, so the widths keep their departure from an eighth of the period in picoseconds as the frequency moves. While EN is low the ring sits in its preset state, with P0 high as in the circuit. When EN rises the first step comes after the fitted start-up delay. With START_MODE = 3 the same rules run in the third-harmonic mode, phase k lagging 135k degrees at three times the fundamental frequency (that ratio is assumed, not fitted), and LATE is then high at every rising edge of CK. Forcing the internal `ring_stalled` to 1 freezes the ring where it stands, and a release lets it go on.

| Port | Type | Function |
|---|---|---|
| EN | logic | high runs the ring, low holds the preset state |
| BAND[2:0] | logic | band code |
| VCTRL | real | control voltage in volts, clamped to the range of the bias sweep |
| P[7:0] | logic | the eight pulses |
| CK, LATE | logic | the taps of phases 0 and 2 that the order monitor samples |

The parameters of one corner are read at time 0 from the file named by `+octophase_params=FILE`, one `name value` pair a line, and a missing, repeated, unknown or malformed entry stops the simulation. Without the plusarg the model uses the tt fit of the bench on commit 94d0201, which is typed into the source.

### The model bench

`meas/model_bench.py` is the command of the `model` bench and runs once a corner on the netlist that signoff gives, with the extracted core. It runs a `.dc` of the bias block alone from 0 V to VDD for every band code, with a copy of one main footer on VBN, and fits the bias parameters to those eight sweeps (at tt the worst error is 1.5 % at VDD and 0.7 % within the control range). It then runs one stepped transient through `benches/steps.spice` over eleven settings. Five of them, from band 0 at 30 % of the control range to band 7 at its top, fit F, k and n. The other six lie between them and are used only for the check. Every band has a setting in one group or the other.

| Band | Share of the control range (0.2 V to VDD - 0.2 V) | Use | tt (MHz) |
|---|---|---|---|
| 4 | 0.05 | check | 681.9 |
| 3 | 0.15 | fit | 692.6 |
| 1 | 0.25 | check | 558.8 |
| 0 | 0.3 | fit | 438.1 |
| 6 | 0.3 | check | 1213.5 |
| 7 | 0.4 | check | 1414.7 |
| 2 | 0.6 | fit | 1013.8 |
| 0 | 0.8 | check | 668.0 |
| 5 | 0.85 | fit | 1482.5 |
| 2 | 0.95 | check | 1133.7 |
| 7 | 1.0 | fit | 1640.7 |

The settings run in the order of the table, that is of VCTRL, so that every control step is small, since the bias drifts for some 20 ns after a large one (see below). The fitted model then picks the band and VCTRL for 930 MHz (the band whose control voltage for 930 MHz lies nearest mid-range), and a fresh transient from EN rising records P0 to P7 and CK at a 2 ps step for four periods after 10 ns. The rise offsets, widths, the delay of P0 behind CK and the start-up delay come from that record. The bench writes `octophase_params.txt` in its run folder, runs the model in Icarus (`benches/model_probe.sv`) at the six check settings, reads each frequency from the last three CK periods as `meas/tuning.py` does for the transistors, and prints the worst relative difference as `f_err_pct`. The run log lists every setting with both frequencies.

At tt on commit b7a8950 the bench read `f_err_pct` 1.773 % against the limit of 3 %, the worst at band 4 near 0.24 V where the model is 1.8 % slow. The ring fit's own points were within 0.7 %, and at the 930 MHz record the model was within 0.71 %. The run took 8.0 CPU-minutes, one ngspice at a time. Before that commit the settings ran in order of their tt frequency. At tt that read 1.805 % in 8.3 CPU-minutes (commit 94d0201, whose fit gives the model's defaults), and at slow_cold 1.781 % (commit 4a1c5ae), the worst at band 2 near the top of its range (model 1.8 % slow), with the fit's own points within 1.2 % and the 930 MHz record within 0.95 %. At slow_cold the ring runs at about 0.55 times its tt frequency, so the same settings need more periods, and that run took 14.0 CPU-minutes, over the 10 that a corner should cost. The order of VCTRL has not been run at slow_cold.

Two things hold the figure above the aim of 1 %. The frequency at equal footer current depends on the band: the header's band gain at band 7 is up to 11 % higher than the footer's (at VCTRL 0 V, 4 % at VDD), so high bands at low VCTRL run faster than the footer alone predicts and band 0 near the top of its range slower. A current made of 0.8 of the footer and 0.2 of the header fitted the tt points better, but on ring points that the check does not use it was no better than the footer alone, so we kept the footer. The second is the bias itself, which drifts for longer than `benches/steps.spice` waits. In a long run at tt with the extracted core, band 0 at 0.68 V read 605.6 MHz 20 ns after EN and 601.7 MHz 44 ns after it, still falling, and band 5 at 0.24 V rose from 756.3 to 762.3 MHz between 9 and 25 ns after its step. The time constant is about 15 ns. We have not traced the node that sets it, and the floor's gate filter (about 10 ns) is one candidate. A setting that the 0.2 % rule takes as settled can therefore still be 1 % off, in the model's probes as in `tune` and `kvco`.

## The drawn core

`layout/core.tcl` places Magic's own generators for every device of `ip/core.spice` and wires them. The four delay cells sit on a 2 by 2 grid, mirrored so that every ring link, the crossed one included, is 37.9 um long, and the eight NAND gates sit in one row between the cell rows, each input fed by a 43.2 um route. `make layout` prints every length. In the extraction of the committed layout the wiring on the ring nodes is 11.9 to 12.4 fF and on the tap nets 12.2 to 14.5 fF (`signoff extract`, wiring capacitance only, coupling included). The TN nets carry about 0.9 fF more than the TP nets, because TN runs in the channel row beside the NMOS devices, and the ON side's second tap inverter is smaller to make up for it (`doc/failures.md`). The ring nodes of the first stage couple less to each other (1.75 fF between A1 and B1 against 2.2 to 2.5 fF in the other stages), and what is left of both shows as about 0.5 degree of systematic spacing error and a duty spread of about 0.3 % between outputs at tt and 0.6 % at slow_hot (scratch reruns at the sign-off run's trimmed control voltage).

DRC (the kit's KLayout deck) and LVS (netgen) run in `signoff/core.toml`. That configuration also runs `pulse930` for `core_spacing` and our `rules` bench, which measures two rules on the GDS that the kit's deck leaves out: every N+ diffusion in the substrate within 20 um of a contacted substrate tie (LU.b), and the wide-metal spacings of Metal1 to Metal5 and TopMetal2. Its tests build small layouts at test time.

## Mismatch

We split the spacing spread by device group with `make mismatch-split`, which runs `pulse930` at tt on four fixed seeds in copies of the project where every device outside one group has `mm_ok=0`. The copies simulate the schematic core, since the switches act on the schematic. The table below is from the first circuit (the five-stage buffer, ring devices at the size of the masters, commit f21bba6), before the changes that followed it. Each figure is the spacing sigma in degrees at 930 MHz.

| Group | Spacing sigma (deg) |
|---|---|
| all devices | 2.041 |
| ring main inverters | 0.354 |
| latch | 0.247 |
| headers | 0.370 |
| footers | 0.518 |
| taps (with the CK, LATE and dummy inverters) | 1.597 |
| preset | 0.033 |
| NAND gates | 0.205 |
| buffers | 1.334 |
| bias and enable | 0.028 |
| outside ip/ (loads, flip-flops) | 0.034 |

The taps and the buffers carried most of it, and the duty sigma (0.826 % with all devices) came mostly from the buffers and the bias. The buffer is now three fast stages with every finger its own instance. On a scratch bench that replays recorded tap waveforms into one NAND and one buffer at tt, the NAND and buffer together went from 1.17 to 0.94 degree of spacing sigma and from 0.43 % to 0.31 % of duty sigma over 16 seeds. The whole split has not been run again on the present design. A rerun on commit 1b2aa17 (schematic core, which has no wire loads since the drawn core carries them) was stopped after three of its eleven rows for lack of time. Over its four seeds all devices together gave 1.59 degrees of spacing sigma and 0.55 % of duty sigma, the ring's main inverters alone 0.34 degree and 0.10 %, and the latch alone 0.26 degree and 0.06 %, so on the present design too most of the spread comes from other groups. The taps, starving devices, NAND gates and buffers were not run. The 20 samples at tt of the sign-off run, with the extracted core, still miss both rows (figures in the README's results), with every output working in every sample. The nominal errors at tt, 0.95 degree and 1.25 %, already take a third of the spacing budget and most of the duty budget. Both rows stay in `signoff/pending`.

`make mismatch-record` ran `pulse930` at tt on 200 fixed seeds on commit 2320092, with the extracted core. The circuit is the one of the final commit, whose transient benches solve with KLU to the same figures. Its table, printed by `verify/mismatch_record.py`:

| Figure | Measured samples | Mean | Sigma | Worst | Limit | Samples over the limit |
|---|---|---|---|---|---|---|
| adjacent spacing error (deg) | 200 | 0.000 | 1.408 | 4.942 | 3 | 45 |
| duty error (%) | 200 | 1.061 | 0.513 | 2.707 | 1.5 | 136 |
| outputs_ok below 8 | 0 | | | | | 0 |

Mean and sigma are over every output of every sample, each error the mean over the measured periods, so they hold the systematic errors between outputs as well as the draws. Worst and the counts are the bench's figures, the worst of any period. Every sample has all eight outputs working. Against the aims of 0.8 degree of spacing sigma and 0.4 % of duty sigma, the design gives 1.408 degrees and 0.513 %, and the duty's mean of 1.06 % is the nominal error that every sample starts from. Seeds 1 to 151 alone give the same table, to the digits printed, as the run of commit 0e9390c that was stopped after 151 samples, whose circuit was the same.

`doc/mismatch_histograms.png` shows the signed spacing error of every adjacent pair and the duty error of every output in the 200 samples, each the mean over the four measured periods (`make plots`, `meas/plot_mismatch.py`). The bench's own post command gives `hr3_db` from 28.3 to 52.6 dB (median 36.3 dB) and `hr5_db` from 28.1 to 46.8 dB over the same samples, and 76 of the 200 fall below the 35 dB of the stretch row `hd3_rejection`.

## Corner crossings

`make crossings` runs `pulse930`, `pulse_top`, `start_discharged` and `tune` once at the crossings of the specification's ranges: ff at 1.08 V and 85 C (ff_hot_low), ss transistors with bcs resistors and capacitors at 1.08 V and 1.32 V and 85 C (ss_bcs_low, ss_bcs_high), ff transistors with wcs ones at both supply ends and -20 C (ff_wcs_low, ff_wcs_high), and sf and fs at 1.2 V and 27 C. The table below is its output for the design of commit 3d3edba (the run was of commit a00ba11, which changed only documents, with uncommitted edits of documents and of the start-up deck; the start-up runs used the committed deck), with the extracted core. A bold figure misses the row's limit; the script applies every row's limit at every crossing.

| Row | Limit | ff_hot_low | ss_bcs_low | ss_bcs_high | ff_wcs_low | ff_wcs_high | sf_typ | fs_typ |
|---|---|---|---|---|---|---|---|---|
| coverage | ≥ 100 % | 100 | 100 | 100 | 100 | 100 | 100 | 100 |
| function_tt | ≥ 8 | 8 | 8 | 8 | 8 | 8 | 8 | 8 |
| function | ≥ 8 | 8 | 8 | 8 | 8 | 8 | 8 | 8 |
| spacing | ≤ 3 deg | 0.8517 | 0.7911 | 0.8775 | 0.908 | 0.9136 | 0.9004 | 0.943 |
| duty | ≤ 1.5 % | 1.325 | 0.8626 | 0.9041 | 1.382 | 1.351 | 1.044 | 1.398 |
| high_level | ≥ 90 % | 99.59 | 102 | 99.58 | 99.65 | 99.93 | 99.66 | 99.55 |
| supply_current | ≤ 4 mA | 3.396 | 3.183 | 3.905 | 3.346 | **4.137** (missed) | 3.624 | 3.646 |
| startup_discharged | ≤ 20 ns | 3.323 | 4.712 | 3.785 | 3.829 | 3.136 | 3.949 | 3.673 |
| top_function | ≥ 8 | 8 | 8 | 8 | 8 | 8 | 8 | 8 |
| top_high_level | ≥ 90 % | 94.14 | **58.47** (missed) | **72.73** (missed) | 99.75 | 98.73 | 97.17 | **89.67** (missed) |
| function_fast_hot_low | ≥ 8 | no value | no value | no value | no value | no value | no value | no value |
| duty_fast_hot_low | ≤ 1.5 % | no value | no value | no value | no value | no value | no value | no value |
| enable_delay | ≤ 1.5 ns | 0.003166 | 0.03969 | 0.01956 | 1.091 | 3.509e-05 | 0.01821 | 1.011 |
| enable_delay_tt | ≤ 1.5 ns | 0.003166 | 0.03969 | 0.01956 | 1.091 | 3.509e-05 | 0.01821 | 1.011 |



What the table shows:

- Duty, spacing, function, high level at 930 MHz, start-up and coverage hold at every crossing. The worst duty error is 1.40 % at fs.
- The top of the range misses `top_high_level` at ss with bcs passives (58.5 % at 1.08 V, 72.7 % at 1.32 V) and at fs (89.7 %), as it does at the locked slow corners. The row stands in `signoff/pending`.
- The supply current at ff with wcs passives and 1.32 V is 4.14 mA; the specification states the supply current at 1.2 V and 27 C only, where it is 3.66 mA.
- `function_fast_hot_low` and `duty_fast_hot_low` have no value here: they are defined on fast_cold alone.
- The `enable_delay` figures of this table are the measure fault of `doc/failures.md` (first rise of RUN, coupled up at t = 0). A rerun of `start_discharged` at the crossings with the last-rise measure is given below.

`start_discharged` run again at the seven crossings with the last-rise measure (`signoff sim` of the same configuration, design of commit 3d3edba) gives an enable delay of 1.00 ns (ff_hot_low), 1.23 ns (ss_bcs_low), 0.96 ns (ss_bcs_high), 1.09 ns (ff_wcs_low), 0.95 ns (ff_wcs_high), 1.03 ns (sf_typ) and 1.01 ns (fs_typ), all within 1.5 ns, and order within 3.1 to 4.7 ns.

## Run time

We measured the whole CI on a clean clone of commit 5c96de2 with an empty HOME, on this machine (8 CPUs), with nothing else running. `signoff/octophase.toml` ran eight runs at a time and `signoff/core.toml` two beside it. It took 63.5 minutes of wall time and 415 CPU-minutes by the count below, against the aim of 30 minutes, so `ci_time` stands in `signoff/pending`. The table gives each bench's time, taken as the sum over its runs of the time from writing the deck (or the command's first log) to its last output file. Up to ten runs shared eight CPUs, so these times include contention. The planted faults and the layout checks are not in the table. The run of commit 61df251, the first with the model, the order monitor and the READY and bias benches, took 80.2 minutes and 542 CPU-minutes by the same count, with a niced `make model-sweep` beside it for part of the time.

| Configuration | Bench | Runs | Sum of run times (min) | Longest run (min) | Commit 61df251 (min) |
|---|---|---|---|---|---|
| octophase | kvco | 32 (8 bands x 4 corners) | 118.8 | 7.4 | 146.3 |
| octophase | pulse930 | 25 (4 corners, 20 mismatch samples, the fast, hot, low-supply point) | 97.1 | 5.8 | 130.6 |
| octophase | tune | 4 | 56.9 | 18.7 | 72.0 |
| octophase | start_forced | 4 | 33.2 | 8.8 | 39.6 |
| octophase | model | 4 | 32.7 | 9.3 | 51.5 |
| octophase | ready | 5 (4 corners at the top, slow_cold at the bottom) | 23.1 | 10.9 | 32.1 |
| octophase | start_discharged | 4 | 23.2 | 6.2 | 25.8 |
| octophase | pulse_top | 4 | 4.4 | 1.2 | 7.7 |
| octophase | noise | 1 | 3.6 | 3.6 | 5.5 |
| octophase | ring_fullon | 2 | 2.9 | 1.4 | 3.9 |
| octophase | ctrl_flow | 1 | 0.9 | 0.9 | 1.3 |
| octophase | bias | 4 | 0.3 | 0.1 | 0.4 |
| octophase | ctrl_bench | 1 | 0.0 | 0.0 | 0.0 |
| core | pulse930 | 4 | 17.4 | 4.8 | 25.2 |
| all | | 95 | 414.6 | | 541.9 |

On another machine of 8 CPUs, again on a clean clone with an empty HOME and with nothing else running, the CI run of commit c792d2b (the circuit and benches of 5c96de2) took 81.9 minutes and 572 minutes by the same count (kvco 179.8, tune 101.1), and failed because `tune` at slow_cold passed the 30 minutes that `signoff` allows a run by default (`doc/failures.md`). With `tune` allowed 60 minutes, the run of commit 8a08f7e on the same machine was green in 65.9 minutes and 437.6 minutes by the count (kvco 124.1, tune 64.3 with 19.3 at slow_cold). The same benches on the same machine thus took about a third longer in one run than in the next.

Three ways of cutting the time have been taken, and each is still in place. The trim searches and the stepped benches run their probes and settings in one paused transient instead of a fresh run each. Each setting is held only until three periods agree within 0.2 %, instead of a fixed schedule sized for the slowest corner, which saved most in `kvco` and the trim at tt and fast_cold and nothing in `tune`, whose slow_cold settings wait for the bias after each band step. And every transient bench now solves with KLU instead of ngspice's default sparse solver. On a 16 ns stretch of the `pulse930` deck at tt KLU took 45.7 s of analysis against 76.8 s, with the same number of iterations and the same pulse width to seven digits, and a whole `pulse930` run held to band 2 printed the same figures with both. `noise` keeps the default solver, since KLU breaks `.noise`. Over the whole CI the saving was 23 % of the CPU time, less than on the single deck. The time a run spends outside the analysis, reading the kit's models and setting up (about 40 s on that deck), does not shrink, and the run of 61df251 shared its CPUs with a niced sweep for part of the time.

Two settings of the solver that did not pay were tried on the same 16 ns deck: a 10 ps step limit instead of 3 ps saved 7 % of the analysis time and a relative tolerance of 1e-3 instead of 1e-4 saved 3 %, because the solver's own step, about 1 ps, is set by the edges that some stage is always making. A run's time therefore follows the nanoseconds it simulates, and the benches already stop each setting once it has settled. Reaching 30 minutes on eight CPUs would need the CPU time cut by about 40 %, that is, about 40 % less simulated time, which the rows, corners and samples do not leave. The earlier runs of commit 0d56472 (52.0 minutes, 374 CPU-minutes, before the model, the monitor and the READY and bias benches) and 52cabbf (36.8 minutes on the schematic) show how the time grew with the benches. The first full run, on commit 04d08a0, failed because the 32 ns record of `start_forced` at slow_cold held 23 ordered edges after order began, one short of the 24 that decide it, and the start-up records are now 40 ns long. The run of commit a1db012 failed in two trim searches (`doc/failures.md`).
