# Design failures

Each entry is a failure met while designing, with its cause and the fix. Figures are schematic, from scratch decks or `signoff sim` at the corner named.

## Ring

**Fully-on ring at 0.70 GHz at slow_cold.** The first stage (1 um NMOS, latch at half the main inverter, starving devices 0.3 um long) ran at 0.70 GHz fully on, against the 1.3 GHz that leaves band 7 headroom where the ring is slowest. The latch fought every transition and the headers dropped too much voltage. We doubled the main inverter, cut the latch to a quarter, shortened the starving devices to 0.2 um and made them six times the main width. With the taps below, `ring_fullon` gives 1632 MHz at slow_cold in the sign-off run of commit 52cabbf.

**Bias lines too slow to slew at the floor current.** VBP and VBN carry 0.5 pF and 0.25 pF of starving gates. A master at a fraction of one starving device would take over 20 ns to slew 0.55 V from the rail at band 0. The masters are now the size of one main header and footer (1:1), and for about 3 ns after RUN rises they run at six times their size from IBIAS-fed currents. Band 0 at 0.2 V settles to 5 % within 7.8 ns at slow_cold.

## Bias

**VBP copied from a VBN footer.** Chaining the PMOS master from a copy of the NMOS master gave 40 % unequal currents and went into triode at slow, high current. Two DACs now run side by side from the summed control current.

**Leg switches at mid-rail.** NMOS switches in the control legs sat at mid-rail and limited current at slow_cold. They moved to the supply side (PMOS) and the ground side (NMOS).

**NMOS leg headroom.** The degenerated NMOS leg ran out of headroom under the sum diode at 1.08 V. A narrower leg device and a wider sum diode fixed it.

**Boost mirrors over their ratio.** Boost mirrors drawn as one wide finger ran 1.7 times over ratio (narrow-width effect against the unit device). They are now made of IBIAS-width fingers.

**Boost kick on the floor.** Switching the boost disturbed IBIAS and with it the floor current. The floor gate now has an rppd and MOS-capacitor filter, and the copies turn off one gate delay before the boost sources.

**Bias chain flicker left out of the noise estimate.** The noise bench held one stage at its trip point with header and footer in series, so noise common to both cancelled and the bias chain's flicker never reached the estimate. A header and a footer on the bias copy's lines read 7.4e-14 and 1.7e-13 per Hz of fractional current noise at 1 MHz, worth -76.7 dBc/Hz as frequency modulation, against -84.2 dBc/Hz from the stage. The bench now prints both parts. Two ways of lowering it were tried and undone. With every mirror of the copy chain (sum diodes, copies and DAC units) at 0.4 um and twice the width, the two probes read 5.0e-14 and 1.0e-13 and the bias part -78.7 dBc/Hz, but a bias-alone transient at tt (band 5, the ring's gate loads as real devices) then took 6.5 ns to settle to 1 % after a VCTRL step of 0.2 V, against 4.4 ns before, because the sum node carried four times the gate area. With only the NMOS side of the chain (the copy diode and the NMOS DAC units, which feed VBP) at 0.4 um, the footer side still settled in 4.4 ns and the header side in 4.4 ns instead of 3.95 ns, and the bias part read -77.1 dBc/Hz. But the longer NMOS units gave the VBP side about 7 % more current, which moved the balance of pull-up and pull-down in the ring, and in the CI run of commit 61df251 the duty error at 930 MHz read 1.67 % at tt and 1.55 % at fast_cold, over the 1.5 % of the row `duty`. The bias is back to its earlier sizes. Most of the header side's noise comes through the PMOS sum mirrors, and lowering it needs more gate area there and a faster way to settle it, or a ring that balances its duty by itself.

**Duty that moves with the band.** At 930 MHz the pulses come out wider the higher the band and the lower VCTRL. In scratch copies of `pulse930` held to one band (`signoff sim`, extracted core, circuit of commit 2320092) the duty error at tt read 1.249 % in band 1 at 0.906 V (the band the bench's trim picks), 1.358 % in band 2 at 0.573 V, 1.585 % in band 4 at 0.393 V and 1.792 % in band 7 at 0.250 V. At fast_cold band 3 at 0.330 V read 1.660 % (band 0 at 1.073 V, the trim's pick, 1.191 %), and at slow_hot band 7 at 0.474 V read 0.878 %. Every output runs wide, so the miss is the ring's balance and not a single path. An operating point of the bias alone, with one main header and one main footer on its lines and their drains at half the supply, shows the cause. At those four tt settings the header current runs at 0.867, 0.885, 0.917 and 0.947 of the footer's. At 930 MHz the masters carry the same current in every band, so each DAC unit carries 1/(2 + code) of it, and the sum and copy diodes sit at a gate voltage that falls with the band while the DAC units' drains stay where the masters hold them. Most of the drift is in the copy mirror (XCP), whose drain sits at VDD less the copy diode's VGS against the sum diode's own VSG: with an ideal copy of half the sum current in its place the ratio runs from 0.888 to 0.913. Three changes were tried on that operating point and none held the ratio: the NMOS copy chain at 0.4 um and twice the width (0.929 to 1.018), the PMOS sum, copy and DAC units likewise (0.848 to 0.927), both (0.901 to 0.985), and DAC switches three times wider (the spread unchanged). A cascode on the copy mirror would have to hold XCP's drain at the sum node's voltage, 0.51 V in band 1 at tt, which lies below the copy diode's own VGS there (0.63 V), so it does not fit this chain. A copy made another way (for example a level-shifted copy diode) has not been tried. The circuit is unchanged, and the row `duty_by_band` in `signoff/pending` carries these figures. At 930 MHz the duty holds in the lowest band that reaches the frequency, which is what `pulse930` runs.

**Band gain short of (2 + code)/2.** A .dc of the bias alone reads a band 7 to band 0 ratio of 3.8 to 4.1 in the footer current over the corners, not 4.5, because each DAC unit sees less drain voltage as the master's gate rises. Coverage holds with it, and the real-number model carries each band's gain as fitted.

## Enable

**RUN bump from a discharged start.** With every node at 0 V, each inverter output pulls up at once and RUN rose to 0.2 to 0.3 V. Strong pull-ups in the first, third and last inverters and a weak RUN driver let the right nodes win.

**PRE slow to reach 90 %.** PRE took 113 to 198 ps and in one topology fell before RUN rose. PRE is now driven from RUN with a 3.6 um pull-up.

**EN high while the supply comes up.** The documents gave no rule for EN at power-up, and an LO that always runs invites EN tied to VDD. The four delay stages form a non-inverting loop for the common mode, so besides oscillating the ring can rest with both outputs of each stage alike and the stages alternating (A1 = B1 high, A2 = B2 low, A3 = B3 high, A4 = B4 low, or the inverse). With RUN high such a state holds, only EN low clears it through the preset, and READY, which changes on CK edges alone, does not show it. Scratch `signoff sim` runs of commit 8a08f7e with the extracted core started from every node at 0 V with the drive of the benches (IBIAS 20 uA with 1 Mohm to ground, 100 ohm on EN, the mixer loads) at the 930 MHz setting that the trim picks, and a supply that rises in 1 ns to 0.3 V, rests there 200 ns and rises in 1 ns to its full value. With EN tied to VDD all eight outputs stayed below 1 uV from 250 to 275 ns, at tt (band 1, 0.906 V) and at fast_cold (band 0, 1.073 V): the ring never started. At tt with EN held low until 215 ns the ring was in order 3.95 ns after EN rose. Other supply shapes, and EN held low at the other corners, were not run. No bench of the project has EN high while the supply comes up, since every start steps EN up from low with the supply at its value. The circuit is unchanged; the datasheet and the README ask for EN low while VDD comes up.

## Pulse path

**Pulses lost behind NANDs on the ring nodes.** At 930 MHz the ring runs close to its top speed, so its nodes are nearly sinusoidal, and a NAND on two of them never sees both inputs well past its threshold. PB dipped only to 0.43 V at tt and P0 stayed low. Two inverters between each ring node and the NAND inputs now square the edges, and the ring node carries one small inverter instead of two gate inputs.

**NAND pull-down too slow.** With 1.2 um in the stack, PB fell 100 ps after its input and the pulse collapsed at slow_hot. The stack is now 2.4 um a device, with 2.4 um PMOS to match.

**Pulse width drifts with the PMOS to NMOS ratio.** Leading and trailing edges pass through opposite device types in every stage. With a three-stage buffer the width was 12.44 % of the period at tt, but at slow_hot and slow_cold the PMOS is relatively weaker, every stage narrowed the pulse, and the output collapsed (P0 peaked at 0.40 to 0.47 V). Making the taps non-inverting evened out the PMOS-driven transitions on the two edges but was not enough. The buffer now has five stages. The NAND and the first two stages favour the leading edge, so the pulse runs wide through the small stages, and the last three take the same time back. Both halves scale alike with corner speed. The sizes came from a least-squares fit of duty and peak over five corners on a bench that replays recorded ring waveforms into one pulse path, checked in full ring runs: duty 12.0 to 13.0 % and peak at least 102 % of VDD at tt, slow_hot, slow_cold, fast_cold and fast-hot-low-supply (scratch decks, ideal master currents). The spread between tt and the slow corners is still about 1 %, because the ring's A/B crossing moves from 50.6 % to 52.8 % of VDD while the first tap's threshold does not follow it.

## Benches

**Frequency read at P0 fails above about 1.3 GHz.** The pulse path cannot pass pulses at the top of the upper bands, so the trim probes and the band-edge runs found no edges. Frequency is now read at CK, a tap of ring node A1.

**Band 7 at the top of the control range in the start-up bench.** The ring runs near 2 GHz there at tt, far above 960 MHz, and the outputs stop pulsing, so order could not be judged. The second start of `start_discharged` runs band 7 at 0.2 V.

**Initial conditions of nodes without a capacitor.** With `uic`, ngspice does not hold a node that sees only the PSP devices' charge at its initial value (an inverter output started at 0.84 V). Every net of the schematic carries an estimated wire capacitance, so `uic` starts all of them at 0 V or at their `.ic` value.

**Order judged against the final period.** The first order measure held each output's period within 25 % of the period at the end of the record, so a ring still speeding up while its bias settled was counted as out of order (11.0 ns instead of 3.9 ns at tt). Each period is now held against the next one.

**Control level read mid-ramp.** The tuning measure took each setting's control voltage at its last sample, which can lie 20 mV into the next step. It now takes the median over the settled part.

**Bias slower than its 2 ns settling budget.** The plan gives the bias 2 ns to settle to 1 % after a band or VCTRL step, and the stepped benches read frequency from 2 ns after each step. In a scratch `kvco` run at tt (band 5, extracted core) that held each setting for four edges from 2.5 ns after its step, a period ending 3 ns after the VCTRL step from 0.2 V to 0.4 V was 3.5 % slow against the settled 1050 MHz, one ending 4 ns after it 0.8 % slow, and the setting read 1038 MHz, 1.1 % low. The fixed schedule before it averaged six periods there and read 1047.5 MHz, but at the slow corners it held only about four periods. The benches now hold each setting until three periods agree within 0.2 % and read those (`benches/settle.spice`). The bias itself is unchanged; its settling is what the order monitor and a loop will see after a band step. The model bench later found a slower tail as well. In a long hold at tt with the extracted core, band 0 at 0.68 V read 605.6 MHz 20 ns after EN and 601.7 MHz 44 ns after it, and band 5 at 0.24 V rose from 756.3 to 762.3 MHz between 9 and 25 ns after its step, a time constant of about 15 ns. Its node has not been traced (the floor's gate filter, about 10 ns, is one candidate), so a setting that the 0.2 % rule takes as settled can still be about 1 % off.

**Trim stuck at the clip once its probes shared a run.** In the CI run of commit a1db012, the first with the probes in one transient, the trim gave up after 12 probes in tt sample 9 and on fast_cold at 1.08 V and 85 C. The band it picked could not reach 930 MHz, and the probes sat at the top of the control range reading 912 to 917 MHz (792 to 796 MHz at the fast, hot, low-supply point). The trim stepped the band only when two probes read exactly the same frequency, as fresh runs from t = 0 always had; probes in one run differ by a few tenths of a percent with their history, and on the flat top of a clipped band that noise sent the secant back and forth. It now steps the band as soon as a probe at an end of the control range falls short of the target on that side, or when two probes in a row have the same setting.

**Bias bench figures lost between analyses.** The first `bias` deck made its loop vectors after an `op`, so each belonged to that analysis's plot and was gone after the next one, and the deck stopped with "no such variable". Every vector of its loops is now made before the first analysis.

**READY voided by its own check.** The `ready` deck looks for a fall of READY after its rise, which must find nothing, and signoff voids a run whose failed measure other lines use. `t_fall` is now in the bench's `may_fail`.

**Settings too short at the slow corners.** The first `tune` and `kvco` schedules assumed band 0 at 0.2 V runs near 280 MHz, but the bias floor gives 156 MHz at slow_cold, so a setting would hold fewer than three settled periods. The schedules now assume a floor of 130 MHz scaled by the band gain to the power 0.85, less 15 %, which left exactly three periods at slow_cold in band 0.

**Start-up record too short at slow_cold.** With 32 ns, `start_forced` at slow_cold held 23 ordered edges after order began, one short of the 24 that decide it, so the first full sign-off run failed there. The start-up records are now 40 ns long.

**Noise trim probe below the knee.** In the sign-off run of commit 0efeff6 the `noise` bench printed no figure. Its trim starts at mid control in band 1 (768 MHz at tt), and the first secant step, on a guessed slope, went down to 0.27 V, where the NMOS leg is off and the ring ran near 410 MHz, so the probe record held fewer than three periods. The first secant step of the shared trim now goes at most 0.15 V down, and the bench reads -84.3 dBc/Hz at tt in a `signoff sim` run.

**Enable delay read at t = 0.** In the sign-off run of commit 3d3edba `start_discharged` read an enable delay of 0.002 ns at fast_cold. The supply step at t = 0 couples RUN up to 0.69 V, half the supply is 0.66 V, and RUN wavered across it at 2 ps before falling to 0 V by 200 ps and rising for real near 0.8 ns. The bench now takes RUN's last rise through half the supply.

**Phase noise read from an amplitude density.** The first `noise` estimate read +27 dBc/Hz, because ngspice gives `inoise_spectrum` in A/sqrt(Hz) and the deck used it as a power density. The deck now squares it.

**Attempts written as text in `out_of_reach`.** The first `out_of_reach` entries of `duty_mismatch` and `top_high_level` were sentences describing each attempt. signoff takes each entry as a file, so the CI run of commit 5c96de2 reported "there is no file" for both rows, inside their pending rows. Each attempt is now a short record in `doc/attempts/` that the row names, and the CI run of 62f8022 recorded both rows as out of reach.

**Top of band 7 judged with one IBIAS source.** The README and the datasheet said that at the top of the range (band 7, VCTRL = VDD - 0.2 V) all eight outputs pulse in order at every corner. That came from `pulse_top` on `octophase`, whose IBIAS source returns its 1 Mohm to ground, and at the slow corners those pulses are runts of 57 and 66 % of the supply. A scratch `signoff sim` run of commit 8a08f7e at slow_hot returned the 1 Mohm to VDD instead (about 1 uA more, still the pin's 1 Mohm) and put the order monitor in place (`octophase_ready`). With the extracted core the ring ran at 1077 MHz and from 100 to 120 ns after EN the eight pulses held 57 to 76 % of the supply, P1 the lowest, each still crossing half the supply every period. With the schematic core, which has no wiring and runs faster there, no output crossed half the supply after 40 ns. The point lies above 960 MHz, so no row of the specification binds there, and `top_high_level` already stands out of reach. The circuit and the benches are unchanged; the documents now say that the top of band 7 is not usable at the slow corners.

**`tune` at slow_cold past the run limit.** In the CI run of commit c792d2b, whose circuit and benches are those of 5c96de2, `tune` at slow_cold had not finished after the 30 minutes that `signoff` allows a run by default, and `coverage` had no value there. The runs of that CI took 572 minutes by the count of `doc/verification.md`, against 415 in the run of 5c96de2 and 438 in the next run on the same machine, which thus ran about a third slower in that run. The deck of that run took 20.1 minutes alone and ended at 264 ns of its 500 ns bound; among nine other runs it had reached 251 ns at 30 minutes. The bench's settings and figures are unchanged, and `signoff/octophase.toml` now allows it 60 minutes. In the CI run of commit 8a08f7e it took 19.3 minutes.

**Post commands with parentheses.** `signoff` runs a bench's post command through the shell, so `--signal v(xdut.ck)` was a syntax error and the post failed. The column name is now quoted in `signoff/octophase.toml`.


## Mismatch and the top of the range

The figures in this section come from scratch copies of the schematic with estimated core wiring (8 fF on each ring node, 14 fF on each tap net), run at tt unless a corner is named. "Replay" is a scratch bench that drives one NAND and one buffer from tap waveforms recorded in a full ring run.

**Latched tap pair.** A cross-coupled pair between the two tap outputs of a stage squared the tap edges but added hysteresis, and the spacing spread grew. The single-stage tap straight into the NAND matched best (0.45 degree of spacing sigma from the taps) but was too slow to drive the NAND and its route at the top of the range at the slow corners. The taps stayed two inverters.

**Five-stage buffer.** The buffer's deliberately slow edges turned every threshold draw into time. On replay at tt over 16 seeds, the NAND and buffer alone gave 1.17 degree of spacing sigma and 0.43 % of duty sigma, and at band 7 near the top of the control range the pulse held only 88 % of the supply at slow_hot. A three-stage buffer of fast stages gave 0.94 degree and 0.31 %, with the level near 100 %. Each of its fingers is now its own instance, so that the length draws of the fingers average out as they do in a drawn device.

**Tap high time longer than half the period.** Each tap output stayed high 18 ps longer than half the period at 930 MHz, because the first tap inverter (2:1) tripped below the ring's A/B crossing. Every pulse gate takes the rising edge of one tap and the falling edge of the next, so every pulse came out 18 ps wide. The first tap inverter is now 3.0 to 1.2 um. A 3.6 um PMOS overshot and collapsed the pulses at slow_hot (duty 7.6 % short).

**Duty trimmed by stage ratios.** Narrowing the pulse with a stronger NAND pull-up or a weaker buffer stage moved slow_hot about twice as far as tt, because such a skew scales with gate delay while the excess width from the taps does not. A 6 um pull-up read -0.1 % at tt and -4.2 % at slow_hot on replay. With estimated wiring a 4.5 um pull-up gave +1.0 % at tt and -0.4 % at slow_hot in full runs.

**Top of band 7 under 1 GHz at slow_hot.** With the wiring estimates the top of band 7 (VCTRL at VDD - 0.2 V) was 972 MHz at slow_hot. The ring devices are now 1.25 times the bias masters, which raised it to about 1.05 GHz with the larger taps and gates.

**VCTRL at its rail.** The NMOS leg had no bound, and band 7 with VCTRL at VDD ran the ring at 2.9 GHz at fast_cold. A mirror of four times IBIAS under the leg clipped it, and the top at fast_cold read 2424 MHz at VDD - 0.2 V and 2443 MHz at VDD. With the drawn core the top at slow_hot rose to 1099 MHz, where only five outputs still pulsed, so the clip is now three times IBIAS (1076 MHz at slow_hot, eight outputs).

**Trim stuck at the clip.** With the clip, two trim probes in a row could land on the same end of the control range and read one frequency, and the trim gave up at fast_cold. The trim now steps the band when that happens and starts its secant again.

**Spacing mismatch still too wide.** With the three-stage buffer, the tap ratio and the ring at 1.25 times the masters, and every finger of the core as its own instance as the extraction gives it, four seeds at tt gave 1.2 to 2.0 degrees of spacing sigma and a worst spacing of 1.5 to 3.7 degrees. The split by device group of this design was started on commit 1b2aa17 and stopped after three of its eleven rows (`doc/verification.md`).

**Duty with the drawn core.** The extracted core narrowed the pulses at slow_hot further than the wiring estimates did, and its tap nets were not equal (12.0 to 15.2 fF in one cut), which spread the duty of the eight outputs by up to 2 %. With a 4.5 um NAND pull-up slow_hot read down to -2.46 %. Tighter tap routes brought the spread to about 0.4 % at tt and 0.9 % at slow_hot, and the pull-up went to 4.35 um, between 4.1 um (tt +1.58 %, slow_hot -0.82 %) and the larger sizes that fail at the slow corners. A first tap of 3.2 um instead of 3.0 um moved slow_cold to -2.42 %, so the tap stayed at 3.0 um. These are `signoff sim` runs of pulse930 with the extracted core.

**Duty missed at the slow corners with the drawn core.** In the sign-off run of commit 0efeff6 the duty error read 1.37 % at tt, 1.50 % at slow_hot, 1.68 % at slow_cold and 1.59 % on fast_cold at 1.08 V and 85 C. Two causes. At the slow corners the buffer's first stage left N1 at 0.98 to 1.00 V of 1.08 V, and each later stage cut the unfinished pulse shorter, so any narrowing of the pulse at the NAND came out about twice as large at the output. And the ON-side taps lagged the OP-side ones by about 0.9 degree because the TN net carries about 0.9 fF more in the drawn cell, which spread the duty of the eight outputs. The buffer's first two stages are now larger (stage 1 at 5 um and 3.4 um, stage 2 pull-down at 4.6 um, stage 3 pull-down at 9.6 um), which gives full swing at the slow corners, narrows the gap between the mean duty at tt and at slow_hot from 2.1 % to 1.8 % and the spread of the eight outputs at slow_hot from 1.0 % to 0.6 %, and the ON side's second tap inverter is 0.87 of the OP side's. Scratch reruns of the recorded part of `pulse930` at the control voltage that the sign-off run had trimmed (the ring is unchanged) read 1.24 % at tt, 1.06 % at slow_hot, 1.14 % at slow_cold, 1.20 % at fast_cold and 1.33 % at the fast, hot, low-supply point. Tried and dropped, with buffers of this kind: a 3.6 um first tap PMOS (it loads the ring, which then trims into another band, and slow_hot read 2.16 % after the trim), headers at 0.9 of the footers (spacing 0.6 degree worse) and at 0.96 (slow_hot 2.86 % after the trim) and a 6 um NAND pull-up (pulses collapsed to 80 % of the supply at the slow corners).

## Order monitor

**Slow-corner slack at the top of the range.** The monitor is timed with CK at the highest ring frequency of any corner, 2397 MHz (417 ps) at fast_cold, and at the kit's slow Liberty corner (1.08 V, 125 C) no flip-flop that changes on every CK edge fits in that period. A sample flip-flop followed by a saturating thermometer, one gate between stages and READY straight from a flip-flop, left -0.285 ns at 417 ps: the sample flip-flop takes 0.38 ns from CLK to Q into its eight loads, the NOR gate 0.10 ns and the next flip-flop's setup 0.20 ns. The kit's other flip-flops (sg13g2_dfrbpq_2, sg13g2_sdfrbpq) were slower than sg13g2_dfrbpq_1, and a second sample flip-flop to halve its load gained 12 ps. Even a toggle flip-flop's own loop, CLK to Q and setup with no gate, is about 0.48 ns at that corner. LATE also misses hold there by 0.089 ns behind the 0.33 ns of the clock tree, and the flow's hold repair added no buffer at either margin tried. The ring reaches at most 1076 MHz at the slow corners, so the row stays pending with its figure (-0.29 ns at 417 ps).

## Layout

**Long links in the first cut.** The first drawn core put 16 to 18 fF of wiring on each ring node and 23 to 26 fF on each tap net, and the ring no longer reached 930 MHz at slow_hot. The delay cell now runs from its outer edge to the middle as header, tap inverters, preset, main inverter and latch, so OP and ON cross only in the middle and the channel between the device rows is two shared tracks. The links dropped to about 12 fF and the tap nets to 12 to 15 fF.

**Ring nodes still near 12 fF.** Inside one cell OP alone carries about 7.5 fF, 2.6 fF of it in the metal that the kit's generators draw themselves, and the link adds about 3 fF. Reaching 8 fF needs a cell with no routing channel between its rows.

**Unequal tap nets.** Two of the tap routes cross in the middle of the lower half, and the inner taps couple to the ring links, so the tap nets differ by about 2 fF although all sixteen routes have one length. That spread shows as duty differences between outputs.

**Overlapping vias passed silently.** Magic wrote a GDS with overlapping vias once and ended with status 0. The script now fails when `gds write` reports a problem.
