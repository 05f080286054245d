Design review
=============

The plan was reviewed before any circuit was drawn, by reading and hand calculation
against the specification. Each finding below carries the worst case that showed it, the
change made and the bench that now covers it. A second reading of the plan gave three more
cases (S1 to S3). Figures are from the schematic at the corner named. Unless a row names
the ``make check`` run whose table the README holds, they come from ``signoff sim`` runs of
one bench at one corner on the circuits of commit 4151bfe; the figures that CI judges came
out the same in that ``make check`` run.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, and status
   * - R1
     - ff_hot, 10 uA: with 15 uA in the pass device the crossover falls onto the lag
       zero, where the loop has two integrators, so the margin is near 40 degrees.
     - serious
     - A 100 kOhm divider keeps at least 35 uA in the pass device, and the lag zero sits
       near 15 kHz (Rp raised from 200 to 260 kOhm after the first run, see the design notes).
     - ``stability`` at iload 1e-5: 58.4 degrees at ff_hot, 71.0 at ss_cold, 75.2 at tt
       (``signoff sim``, schematic). Met; the 60 degree stretch row is missed at ff_hot.
   * - R2
     - 10 mA: a follower at 30 uA puts the gate pole at 4 to 6 MHz, beside OUT's and the
       feedback node's poles, for a margin as low as 17 degrees.
     - serious
     - The buffer's load is 20 uA plus a mirror of the 1:100 sense copy, Rz is about
       150 kOhm, the divider is 100 kOhm, and the comparator leaves OUT while regulating.
     - ``stability`` at iload 1e-2: 96.2 degrees at ff_hot, 79.9 at ss_cold, 90.5 at tt.
       Met.
   * - R3
     - ff_hot, 10 uA: the pass device leaks about 100 uA, so GATE must reach VIN - 0.1 V
       and OUT sits 1.5 V above the level at which the OTA was nulled.
     - serious
     - OTA DC gain of at least 72 dB over OUT from 0.7 V to VIN - 0.8 V, and a buffer
       load that lifts GATE to VIN - 0.1 V.
     - ``offset_trim`` prints ``gain_db``: 84.7 dB at tt. ``startup`` at ff_hot:
       light-load error 2.9 mV. Met.
   * - R4
     - ss_cold: gm1 rises when cold while the trim unit does not, so a 20 nA unit falls
       short of the 12 mV reach; a plain search also leaves a full LSB.
     - serious
     - 28 nA unit and a fixed half unit into FOLD_B.
     - ``offset_trim`` prints ``trim_span_mv``: 19.6 mV at tt. Met at tt; the other
       corners are in the README's table.
   * - R5
     - Every bit: the strobe edge also closed the preset and set the next trial, so a
       switch edge landed on the comparator's decision.
     - moderate
     - Strobe on a rising edge, sample and next trial on the falling edge, preset open for
       one full cycle before the next strobe.
     - The sequencer's quick check in ``make test`` measures at least 500 ns between a
       strobe and any control on OUT. The full logic testbench is not built yet and is
       listed in ``signoff/pending``.
   * - R6
     - ff_hot, release: with OUT at VMID the gate drops to about 2.1 V when the hold
       opens, and the pass device conducts tens of mA before the buffer lifts it.
     - moderate
     - OUT and the lag node are preset to VIN less a follower's Vsg before release, and the
       hold, the buffer and the lag branch change on one edge.
     - ``startup`` prints ``pass_peak_ma`` over 2 us after release: 7.4 mA at tt,
       4.9 mA at ff_hot; peak output 2.523 V at ff_hot. Met.
   * - R7
     - tt and ff_hot, 10 uA: the plan's sequence added up to 42.5 to 48.5 us against 40.
     - serious
     - Bias starts with EN, two cycles a bit, a 2 us soft start bypassed after 12 cycles.
     - ``startup`` prints ``t_settle_us``: 25.3 us at tt, 26.9 at ss_cold, 28.7 at
       ff_hot. Met.
   * - R8
     - tt, 10 uA to 10 mA: the lag capacitor's slow tail still holds about 7 mV of error
       15 us after the load step.
     - serious
     - Each load's error is read at least 50 us after it is set.
     - ``startup`` prints VOUT 5, 15, 30 and 50 us after enable and after the step. At tt
       after the step: 2.433, 2.474, 2.493 and 2.498 V. Covered.
   * - R9
     - ff_hot, 3.6 V: full-swing drivers put 3.6 V across hv gates rated for 3.3 V.
     - moderate
     - A gate_rails block from the second milestone.
     - Not built. gate_rails and the stress bench are listed in ``signoff/pending``.
   * - R10
     - Any corner: with the reference on INP and FB on INN the loop is positive feedback,
       and the output stays at 0 V.
     - serious
     - FB on INP, the reference through the soft-start RC on INN.
     - ``stability`` prints ``phase_lf_deg``, between -35 and -76 degrees at 10 Hz (an
       integrator's lag, not 180 degrees); ``startup`` regulates at every corner. Met.
   * - R11
     - ff_hot, 10 mA, 100 kHz: 0.4 pF on OUT makes OUT carry most of the ripple, for
       29.5 dB, and lowers OUT's pole.
     - serious
     - OUT's own capacitance held to 0.15 pF: the comparator is switched off OUT while
       regulating and the follower is 20 um wide.
     - ``psrr``: 32.6 dB at tt, 32.6 at ss_cold, 31.9 at ff_hot. Met.
   * - S1
     - EN low, 3.6 V, ff_hot: if the hold switch's gate rail depends on a bias that EN
       turns off, the hold lets go, GATE sags and VOUT climbs.
     - serious
     - The hold PMOS is driven by a static level shifter that needs no bias, so it
       holds with EN low. The rule that gate_rails must keep its low rail defined with
       EN low is recorded with its pending row.
     - ``disabled``: VOUT 15 mV at ff_hot, 0.1 mV at tt (``make check`` run). Met, as the
       project's own row ``disabled_output``.
   * - S2
     - Re-enable with VOUT charged and 1.5 mA load: VOUT falls at 0.15 V/us through the
       search, and Cc, still tied to VOUT, feeds about 130 nA into OUT, which trims in a
       false offset.
     - serious
     - In calibration the Miller capacitor's VOUT end is switched to VREF, and back to
       VOUT with the preset high, before release.
     - ``reenable``: output error 58 us after release, as the project's own row
       ``reenable_error``: 3.4 mV at ss_cold, 1.9 mV at best (``make check`` run). Met.
   * - S3
     - Stability opened at FB leaves the Miller path closed and reads about 11 degrees
       more margin than the whole loop has.
     - moderate
     - The loop is broken at the pass gate, with the sense copy and the hold switch on the
       pass side, by voltage and current injection, so every feedback path is included.
     - ``stability`` breaks the loop between the buffer's output and the pass gate. Fixed.
