Design review
=============

The plan was reviewed before design work by reviewers who had no part in it,
working from the requirement and the plan alone. The first circuit was then
reviewed the same way (rows C1 to C9), and so was the change to the pulse
path that followed (rows V1 to V9). Each of those findings is a case
they worked through by hand, with the fix we took and the bench or run that
now covers it. Row D1 came later from scratch power-up transients (see the
design failures, Enable). Findings marked "not built" belong to parts that
come later.
Figures quoted here are schematic figures from ``signoff sim`` runs at the
corner named.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - R1
     - With a fixed reference in the PMOS leg, the bottom of the tuning range
       sits 1.45 to 2 times higher at the slow corners than at fast_cold, and
       420 to 500 MHz goes uncovered at slow_cold.
     - high
     - The PMOS leg is referenced to a replica with its gate at VSS, the floor
       is a multiple of IBIAS, the band gain is (2 + code)/2, and the fully-on
       ring runs above 1.3 GHz at the slow corners.
     - ``tune`` at every corner, with the band edges printed
   * - R2
     - A 45 fF ring node gives about 0.93 GHz fully on at slow_hot, short of
       960 MHz.
     - medium
     - The stage was sized from fully-on ring runs at slow_cold. The NAND gates
       now hang behind two tap inverters, so the ring node carries one small
       inverter instead of two gate inputs. ``ring_fullon`` gives 1632 MHz at
       slow_cold against the 1.3 GHz that leaves band 7 headroom (sign-off run of 52cabbf).
     - ``ring_fullon``, row ``fullon_frequency`` at slow_hot and slow_cold
   * - R3
     - A 4 ns step with 2 ns of settling holds less than one period at
       395 MHz, so band edges would be read from partial periods.
     - high
     - Every setting lasts 2 ns plus three periods of the slowest frequency
       expected there, and the measurement refuses a setting with fewer than
       three settled periods.
     - ``tune`` and ``kvco`` print ``periods_min``
   * - R4
     - A three-point model fit misses the kinks of the two V-to-I legs and errs
       by +9 % and -5 % at the quarter points.
     - high
     - The real-number model follows the bias equations (floor, two clipped
       legs with their own thresholds and slopes, band gain) and the series
       law, is fitted per corner from a .dc of the bias and a few ring
       points, and is judged at six or more settings per corner that the fit
       did not use.
     - row ``model_frequency``
   * - R5
     - The latch crossing follows the pull-up to pull-down ratio, which moves
       every pulse width by 5.5 to 8 ps between corners.
     - medium
     - The duty budget carries its own crossing line, and ``pulse930`` prints
       the A/B crossing voltage of each stage (0.624 V at tt, 0.547 V at
       slow_cold, sign-off run of 52cabbf).
     - ``pulse930`` duty at every corner
   * - R6
     - An inverter-chain enable starts from all nodes equal, so from a
       discharged start neither preset nor RUN acts at slow_cold.
     - high
     - EN charges a MOS capacitor through rppd ahead of the inverters, so a
       discharged capacitor reads as not enabled.
     - ``start_discharged`` at every corner
   * - R7
     - NMOS pull-ups reach only about 0.43 V at slow_cold, below the trip
       point, so the preset leaves every node low.
     - medium
     - RUN and PRE both reach the core. PMOS pull-ups are gated by RUN and
       NMOS pull-downs by PRE, with a dummy of each on the opposite node.
     - ``start_forced`` at every corner
   * - R8
     - In the third-harmonic mode a LATE tap one or three phases after CK
       samples low, so READY would be set in the wrong mode.
     - medium
     - LATE is taken from phase 2 against CK on phase 0. The order monitor's
       testbench runs the model held in the third-harmonic mode, which must
       never set READY.
     - row ``logic_bench``
   * - R9
     - The plan understated CPU, and two-core CI came out over its limit.
     - high
     - Benches are budgeted from their simulated nanoseconds, frequency-only
       benches use a 3 ps step after a check, and the CI time is measured.
     - CPU and wall time recorded in ``doc/verification.md``
   * - R10
     - A layout fault cannot be caught in a configuration of kind models.
     - medium
     - The drawn core has its own configuration of kind analog, and the
       planted swap of two NAND inputs in ``layout/core.tcl`` is caught by its
       LVS.
     - ``signoff/core.toml``, fault ``layout_swapped_nand``
   * - S1
     - The extracted rows (coverage, spacing, duty, high level, model
       agreement) sit in the kind-models configuration, so they can all pass
       on the schematic core while wiring in the drawn core slows the ring
       below 960 MHz.
     - high
     - The core has a layout key with ``parasitics = "c"`` in
       ``signoff/octophase.toml``, so every row there simulates the extracted
       core in place of the schematic one. No row is repeated in the core's
       own configuration, which holds DRC, LVS, ``core_spacing`` and our two
       layout rules.
     - every row of ``signoff/octophase.toml``; ``signoff/core.toml``
   * - S2
     - The start-up benches named no band or VCTRL, so the slowest bias
       settling (band 0, VCTRL 0.2 V) could go untested.
     - high
     - ``start_discharged`` runs band 0 and band 7, both at VCTRL 0.2 V, and
       ``start_forced`` runs band 0 at 0.2 V. The bias runs its masters at six
       times their size for about 3 ns after RUN rises, so the gate lines slew
       at the floor current too. Band 7 at the top of the control range runs
       the ring near 2 GHz at tt, where the pulse outputs are not meant to
       work, so the fast start is taken at 0.2 V.
     - ``start_discharged``, ``start_forced``
   * - S3
     - LATE is low only from T/4 before the CK edge to T/4 after it, 260 ps
       at 960 MHz, and no slack or READY row checks that window.
     - medium
     - The order monitor's constraints clock CK at the highest ring frequency
       of any corner (2397 MHz at fast_cold) with LATE changing at T/4 and
       3T/4 after its edge, and the ``ready`` bench runs the top level with
       the monitor as kit cells at the top of band 7 at every corner. The
       slow Liberty corner misses by 0.29 ns at that clock, since no
       flip-flop that changes on every edge fits in 417 ps there.
     - rows ``logic_slack_slow`` (pending), ``logic_slack_fast``,
       ``ready_top``, ``ready_bottom``, ``ready_held``
   * - C1
     - At tt and 930 MHz a 10 mV offset on the first tap NMOS (0.6 by
       0.13 um) moves its edge by 2.5 ps, so that device alone gives about
       1.7 degrees of spacing sigma. The total was about 2.4 degrees per
       spacing, and 14 of 20 samples missed 3 degrees.
     - high
     - The spread was split by device group (table in
       ``doc/verification.md``). The first tap is now 3.0 by 1.2 um at
       L 0.18, the output buffer has three fast stages instead of five slow
       ones, and the ring devices are 1.25 times wider. The row is still
       missed. Its best figure and the three attempts are in
       ``signoff/pending`` and ``doc/failures.md``.
     - row ``spacing_mismatch``, 20 samples at tt; ``make mismatch-split``
   * - C2
     - Over the same samples duty error reached 3.35 %, because every slow
       buffer edge turned a threshold draw into width.
     - high
     - The three-stage buffer has fast edges, and each finger is its own
       instance so its length draws average out. The row is still missed,
       because the nominal error at tt already takes most of the 1.5 %. The
       attempts are listed in the row itself in ``signoff/octophase.toml``.
     - row ``duty_mismatch`` (at most 1.5 %, 20 samples)
   * - C3
     - ``high_pct`` took the maximum of the pulse, which is the gate-drain
       kick of the last stage, so a pulse reaching 77 % read 90 %.
     - high
     - The level is the median over the middle half of each pulse. A case
       with an 80 % plateau and a 10 % kick must read 80 and fail.
     - ``tests/test_edges.py`` on ``tests/cases/wave_high_*.txt``
   * - C4
     - The NMOS leg had no bound, so band 7 at the top of VCTRL ran the ring
       at 2.9 GHz at fast_cold (7.1 % duty, 74 % swing).
     - medium
     - A mirror of three times the filtered IBIAS under the leg clips it, and a
       small unclipped leg keeps the tuning monotonic. The top of the range is
       printed at every corner.
     - ``pulse_top``, rows ``top_function`` and ``top_high_level``
   * - C5
     - The noise bench holds one stage at its trip point, so the bias chain's
       flicker noise, common to all stages, cancels out of the estimate,
       which is about 3 dB optimistic.
     - medium
     - The estimate adds the bias chain's common current noise, read on a
       header and a footer on the bias lines, as frequency modulation and
       prints it apart from the stage's part (-76.7 of -76.0 dBc/Hz at tt).
       Longer copy-chain mirrors lowered that part to -77.1 to -78.7 dBc/Hz
       but slowed the bias after a control step or moved the duty past
       1.5 %, so the bias keeps its sizes.
     - row ``phase_noise`` (stretch)
   * - C6
     - Over the mismatch samples only spacing was judged, and the spacing
       measure passes over a pair with a dead output.
     - low
     - A row counts the working outputs over the samples.
     - row ``function_mismatch``
   * - C7
     - The drive network was pasted into six decks and the trim loop into two,
       which had drifted apart. ``ring_fullon`` rewired the top level by hand
       without its wire loads.
     - low
     - ``benches/drive.spice`` and ``benches/trim.spice`` are included by
       every deck that needs them, and ``ring_fullon`` instantiates the
       product's own ``lo_path`` subcircuit.
     - every bench
   * - C8
     - CI took 36.8 to 44.5 minutes on eight cores, against an aim of 30.
     - medium
     - The two configurations run side by side, the short core configuration
       on two workers and the full one on every core. ``tune``, ``kvco`` and
       the trim probes run their settings in one paused transient, each held
       until its bias has settled and three periods agree, instead of a
       fixed schedule sized for the slowest corner. Every transient bench
       solves with KLU, which gives the same figures as the default solver
       in about 60 % of the analysis time. The time with the extracted core
       is in ``doc/verification.md`` and, while over 30 minutes, in
       ``signoff/pending``.
     - ``.ci/run``
   * - C9
     - On a fresh machine ``make pulse930`` failed at its plot, since
       matplotlib lived only in CI's venv, and the plot overwrote a committed
       file.
     - medium
     - The Makefile builds its own venv under ``build/`` for every target that
       needs Python packages, and the plot goes to ``build/pulses_tt.png``.
     - ``make pulse930`` with an empty HOME
   * - V1
     - The wider first tap moves its trip by only 10 to 17 mV, worth 4 to 8 ps
       of width, while the second tap NMOS and the NAND inputs grew, so the
       pulse could stay about 1 % wide at slow_hot.
     - high
     - Measured rather than estimated. The first sign-off run with the
       extracted core missed at the slow corners (1.68 % at slow_cold),
       because the buffer's first stage did not reach the rail there and
       every later stage cut the pulse shorter. The buffer's first two
       stages are now larger, and the duty error of the sign-off run is in
       the README for every corner.
     - row ``duty`` at every corner
   * - V2
     - The tap trip and the ring's A/B crossing move apart at the skewed
       process corners, so the duty error can take opposite signs at sf and
       fs.
     - medium
     - A crossing-referenced tap would remove it and is the next step if the
       skewed corners miss. ``make crossings`` runs sf and fs at 1.2 V.
     - ``make crossings``
   * - V3
     - At 1.08 V with VCTRL at VDD the clip mirror can leave saturation, so
       the top of band 7 follows the supply at ss.
     - medium
     - The top is measured at every corner with VCTRL at VDD - 0.2 V, and
       coverage holds at slow_hot.
     - ``pulse_top``, row ``coverage``
   * - V4
     - Above the clip the tuning gain drops about tenfold, and near the rail
       at 1.08 V to a few uA/V, so a stepped check might read a reversal.
     - low
     - The residual leg keeps the gain positive.
     - row ``monotonic``, all eight bands at every corner
   * - V5
     - The clip mirror's gate sat on raw IBIAS, which the boost switching
       kicks.
     - low
     - The clip mirror now takes the filtered floor gate.
     - ``start_discharged``, ``start_forced``
   * - V6
     - The bias lines are 25 % heavier while the boost and its 3 ns window are
       unchanged, so start-up could slow.
     - low
     - Start-up from a discharged state and from forced wrong states is
       measured at every corner.
     - rows ``startup_discharged`` and ``startup_forced``
   * - V7
     - The preset holds P0 high while disabled, so mixer switch 0 stays on.
     - low
     - Accepted and stated in the pin table. The mixer is idle while EN is
       low.
     - README pin table
   * - V8
     - The larger ring, taps and gates raise the supply current.
     - low
     - Measured at 930 MHz at tt.
     - row ``supply_current``
   * - V9
     - Each buffer finger carries the diffusion of a whole device, several fF
       more than a drawn multi-finger device with shared diffusion.
     - low
     - Kept, since it errs towards slower edges. The buffers stay schematic.
     - rows ``duty`` and ``high_level``
   * - D1
     - From 0 V, EN tied high, the supply resting 200 ns at 0.3 V: once the
       supply is full the ring stays stopped.
     - high
     - EN low until VDD is in range, in both pin tables.
     - no bench
