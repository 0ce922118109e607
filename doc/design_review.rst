Design review
=============

The plan was reviewed before design work by reviewers who had no part in it,
working from the requirement and the plan alone. Each finding below is a case
they worked through by hand, with the fix we took and the bench or run that
now covers it. Findings marked "not built" belong to parts that come later.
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
       slow_cold against the plan's 1.3 GHz (sign-off run of 52cabbf).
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
     - Not built. The model will follow the bias equations and be judged at
       points it was not fitted on.
     - row ``model_frequency``, pending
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
     - LATE is taken from phase 2 against CK on phase 0. The order monitor is
       not built yet.
     - ``ctrl_bench``, pending
   * - R9
     - The plan understated CPU, and two-core CI came out over its limit.
     - high
     - Benches are budgeted from their simulated nanoseconds, frequency-only
       benches use a 3 ps step after a check, and the CI time is measured.
     - CPU and wall time recorded in ``doc/verification.md``
   * - R10
     - A layout fault cannot be caught in a configuration of kind models.
     - medium
     - Not built. The drawn core gets its own configuration of kind analog.
     - layout, pending
   * - S1
     - The extracted rows (coverage, spacing, duty, high level, model
       agreement) sit in the kind-models configuration, so they can all pass
       on the schematic core while wiring in the drawn core slows the ring
       below 960 MHz.
     - high
     - Not built. When the core is drawn, its analog configuration gets the
       coverage, spacing, mismatch, duty, high-level and model rows with the
       same limits and benches and the extracted core in place, and they stay
       pending until they run there.
     - layout, pending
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
     - Not built. The order monitor's constraints will clock CK at the highest
       ring frequency with LATE changing at T/4 and 3T/4 after its edge, and a
       transistor row will check that READY rises at the top of band 7.
     - ``ctrl_flow``, READY row, pending
