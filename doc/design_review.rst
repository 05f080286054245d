Design review
=============

The plan was reviewed before any circuit was drawn, by reading and hand calculation
against the specification. Each finding below carries the worst case that showed it, the
change made and the bench that now covers it. A second reading of the plan gave three more
cases (S1 to S3). Rows R1, R2, R9, R11 and S3 give the figures of the circuits as they
now stand, from the runs described under the review of the first landing below. The
other rows' figures are from the schematic at the corner named, from ``signoff sim`` runs
of one bench at one corner on the circuits of commit 4151bfe, unless a row names the
``make check`` run.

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
       near 15 kHz (Rp of 271 kOhm, see the design notes).
     - ``stability`` at iload 1e-5, both breaks: 57.6 degrees at ff_hot, 68.1 at
       ss_cold, 72.8 at tt. Met; the 60 degree stretch row is missed at 10 mA (C1).
   * - R2
     - 10 mA: a follower at 30 uA puts the gate pole at 4 to 6 MHz, beside OUT's and the
       feedback node's poles, for a margin as low as 17 degrees.
     - serious
     - The buffer's load is 20 uA plus a mirror of the 1:100 sense copy, Rz is about
       150 kOhm, the divider is 100 kOhm, and the comparator leaves OUT while regulating.
     - ``stability`` at iload 1e-2: 86 to 112 degrees at the pass gate, but 54.2 to
       56.2 at the buffer input, which C1 found. Met.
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
     - Revised by C8: no gate_rails block, since the 3.6 V supply also appears across the
       pass device and every open switch however the gates are driven.
     - ``stress`` prints the largest gate-source voltage (3.6 V at ff_hot); see C8.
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
     - ``psrr``: 37.2 dB at tt, 37.1 at ss_cold, 36.3 at ff_hot, and 32.1 dB at 2.9 V and
       105 C (C2). Met.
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
     - The loop is broken at the pass gate and at the buffer's input (C1), by voltage and
       current injection, so every feedback path is included.
     - ``stability`` prints both margins; see C1.

Review of the first landing
---------------------------

The first landing was read as netlists and benches and simulated at seven corner
crossings, with a second loop break, the closed-loop output impedance, a load release and
EN and clock faults. Its findings are C1 to C12. Unless a row says otherwise, its figures
are from ``signoff sim`` runs of one bench at one corner with the OTA and trim DAC
extracted from their layouts, from the ``make check`` run of commit b3b7a6f that the
README's table names, or from ``doc/crossings.rst``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, and status
   * - C1
     - 10 mA: opened at the pass gate, the bench also opened the buffer's sense loop and
       read 80 to 96 degrees where the regulation loop had 44 to 52.
     - serious
     - ``stability`` also opens the loop at the buffer's input and judges the smaller
       margin; it prints both, each crossover and the output impedance's peak over the
       capacitor's own. A 2 pF feed-forward capacitor across the upper divider string,
       Rp of 271 kOhm and the split Miller return of C2 (see the design notes).
     - ``stability`` at 10 uA to 10 mA: least 54.2 degrees at ss_cold and 54.7 at ff_hot
       (10 mA), 56.2 at tt; 53.0 to 59.5 at 10 mA over every crossing in
       ``doc/crossings.rst``. Output impedance peak at most 1.49 times the capacitor's.
       Met; the 60 degree stretch row is missed.
   * - C2
     - 2.9 V, 105 C, 10 mA: 28.3 to 28.8 dB at 100 kHz.
     - serious
     - Half of Cc returns to VIN, so OUT and the pass gate follow supply ripple; the pass
       device is 5 mm.
     - ``psrr`` at 2.9 V and 105 C, the project's row ``psrr_hot_low_supply``: 32.1 dB at
       ss and ff, 32.3 at tt; at least 32.05 dB over every crossing. Met.
   * - C3
     - Every corner: the fixed half unit was nulled with the offset and every corner
       regulated low.
     - moderate
     - The half unit is steered by RUN, into FOLD_B in calibration and FOLD_A while
       regulating; the sequencer bench's model uses two units a code and targets 3.3, 15.5
       and 27.8.
     - ``startup``: 2.4995 V at tt, 2.4960 at ss_cold, 2.4984 at ff_hot. ``sequencer``:
       codes 3, 15 and 28 as expected, residuals within 0.45 of a code. Met.
   * - C4
     - EN low: the IBIAS pin rose to 13.4 V.
     - moderate
     - An hv NMOS driven by ENB_H sinks IBIAS while EN is low.
     - ``disabled`` prints ``ibias_pin_v``: 6.7 mV at tt, 7.9 mV at ff_hot. Met.
   * - C5
     - offset_trim, psrr and reenable picked worsts or computed figures in the deck, with
       no tests.
     - moderate
     - The decks write raw values and Tcl post scripts compute the figures.
     - ``make test``: offset, rejection and reenable tests with known answers, both
       orders and garbled input. Fixed.
   * - C6
     - The Tcl test judges the Icarus bench's failure count, which is the locked logic row.
     - moderate
     - The Icarus testbench and the reset test run as the ``logic_bench`` command bench
       (no corners), which prints ``failures`` and ``unknown_outputs``; the Tcl judge is
       deleted.
     - ``logic_bench``, rows ``logic_failures`` and ``logic_unknown_outputs``. Fixed.
   * - C7
     - ff_hot, 10 mA to 10 uA: 2.669 V peak, OUT wound up near VIN, a dip to 2.424 V, 77 us
       to 1%.
     - serious
     - A wind-up clamp on OUT, driven by a twentieth of the follower's current and on only
       while RUN is high; the ``release`` bench with 1 us and 100 ns edges and two own rows.
     - ``release`` at ff_hot: OUT's peak 3.06 V, dip 2.458 V, but the peak of 2.68 to
       2.70 V and 70 to 72 us to 1% stay missed and are listed. ``offset_trim`` with the
       clamp attached: 76.6 dB at OUT = VIN - 0.8 V at ff_hot. The clamp draws 11.4 pA
       at most while regulating.
   * - C8
     - The 3.6 V supply stands across the pass device and every open switch, and the
       conducting follower had 3.5 V.
     - moderate
     - gate_rails dropped. A diode in the follower's drain return; a cascode on the wind-up
       detector's current source. The ``stress`` bench.
     - ``stress`` at ff_hot, the project's row ``stress``: 3.17 V at 10 uA, 2.88 V at 10 mA,
       largest gate-source voltage 3.6 V. Met.
   * - C9
     - Comments gave Rp as 200 kOhm and the NMOS cascode bias as 1.2 uA.
     - minor
     - Comments corrected (Rp of 271 kOhm, 1.0 uA).
     - Reading. Fixed.
   * - C10
     - A 16 um hv NMOS, beyond the models' 10 um.
     - minor
     - Two 8 um devices in series.
     - Reading; ``offset_trim`` ``gain_db``. Fixed.
   * - C11
     - 10 MOhm beside every bench's 2 uA source added 0.19 to 0.30 uA.
     - moderate
     - Resistors deleted; the source loses its current within 0.2 V of its supply.
     - Every bench that a row judges prints ``ibias_ua`` (2.0). Fixed.
   * - C12
     - 42.5 degrees at ss, 3.6 V, -40 C and 10 mA, outside the three corners.
     - serious
     - The project's row ``phase_margin_cold_high_supply`` at 3.6 V and -40 C at every corner.
     - ``stability`` at that crossing: 53.0 degrees at ss_cold and 10 mA. Met.

Review of the second and third landings
---------------------------------------

The landed design, with the OTA and trim DAC drawn and extracted, the model, the logic
flow and the datasheet, was read as netlists, benches and plots and simulated with
``signoff sim``. Its findings are E1 to E6. A reading of the plan for the protection, the
sleep state and the drawn power stage gave D1 to D5. Rows marked open belong to work that
has not been built yet and stand in ``signoff/pending``. Figures are from
``signoff sim`` runs on the circuits of commit 3920434, OTA and trim DAC extracted, unless
a row names the ``make check`` run.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, and status
   * - E1
     - 10 uA, ff_hot: below the crossover the phase falls to -169 degrees near 2.5 kHz
       with 43 dB of loop gain. It does not cross -180 degrees, but nothing printed it.
     - moderate
     - ``stability`` prints ``valley_deg`` at both breaks. The project's rows
       ``phase_valley`` and ``phase_valley_cold_high_supply`` hold it to 10 degrees, and
       ``make crossings`` records it.
     - ``stability``: 10.89 degrees at ff_hot and 10 uA with the sink in, 13.3 at the
       cold high-supply crossing. Met, with less than a degree to spare.
   * - E2
     - VOUT shorted through 0.1 Ohm draws 113 mA at ff_hot, bounded only by the sense
       current fed into GATE.
     - serious
     - A designed current limit near 17 mA, with a retry in the logic (D1).
     - ``limit`` and ``short`` at every corner: 16.7 to 18.1 mA, 6.3 to 8.6 mA averaged
       over a 50 us short (``make check`` run of commit 283ec8c). Met.
   * - E3
     - ff_hot, 10 mA to 10 uA with a 100 ns edge: 2.695 V peak and 72.5 us to 1%,
       because the pass device cannot sink.
     - serious
     - ``overshoot_sink``: a comparator on FB against VREF drives a 30 um NMOS from VOUT
       to ground and, while it conducts, steers 8 uA into the lag node. Off while RUN is
       low.
     - ``release`` at every corner and both edges: peak 2.5737 V at most, 15.5 us to 1%
       at most; over 20 samples at ff_hot 2.5778 V and 18.8 us. Met.
   * - E4
     - Every row: the pass gate, OUT, FB and VOUT carry estimated wire loads, and 85% of
       the area is an estimate.
     - moderate
     - Draw the pass device, buffer, divider and compensation and extract them.
     - Open. The four cells are drawn, pass DRC and LVS, and meet a row each alone
       (``signoff/pass_device.toml`` and the others), and the datasheet's area is 86%
       measured. The regulator's rows still simulate them as schematics with the wire
       loads (design notes, Drawn power stage).
   * - E5
     - A fresh clone: ``make startup`` stops for want of the layouts, then for want of
       gnuplot; ``make sim`` has the same gap.
     - moderate
     - Every target builds what it uses. ``make packages`` installs the apt packages,
       and ``make startup``, ``make check`` and ``.ci/run`` call it. ``make check`` draws
       the start-up plot from its own run.
     - Both commands from a fresh clone with an empty HOME. Fixed.
   * - E6
     - ``.ci/run`` installed tcl but not tcllib, which the flow and datasheet scripts
       require.
     - moderate
     - tcllib is in ``make packages``.
     - ``.ci/run``. Fixed.
   * - D1
     - ff_hot, 10 uA, VOUT shorted for 50 us and released: OUT and the lag node wind down,
       the pass device still carries the limit, and VOUT would rise to about 3.5 V.
     - serious
     - The limit's flag reaches the logic, which drops RUN, waits and reruns the release.
     - ``short`` at every corner: peak 2.503 V at most after the removal, within 1%
       after 19.0 us at most, with CLK running, and 2.504 V and 17.6 us with
       CLK stopped (``make check`` run of commit 283ec8c). Met.
   * - D2
     - ff_hot, 100 ns edge: a trip 30 to 60 mV above 2.5 V plus 100 ns at 1 V/us gives
       2.63 to 2.66 V before the regulated error is added.
     - serious
     - A worked peak budget (design notes): 5 mV error, 25.6 mV trip, 9.6 mV three
       sigma, 47.2 mV rise, 2.587 V against 2.59 V. The detector's output stage is a pair
       of inverters with no current at rest.
     - ``release`` prints ``sink_delay_ns``: 61 to 64 ns with the 100 ns edge. Met.
   * - D3
     - SLEEP falls with VOUT at 0 V or 2.0 V: the bias, the preset and the soft start
       add up to 13 to 26 us.
     - serious
     - A line-by-line wake budget, the preset overlapping the synchroniser, and the
       soft-start node following FB while asleep.
     - Open: sleep is not built.
   * - D4
     - SLEEP rises and CLK stops a cycle later: the synchroniser never passes SLEEP.
     - serious
     - An ASLEEP output; CLK may stop only after it rises.
     - Open: sleep is not built.
   * - D5
     - ff_hot, 3.6 V: a plain limit comparator puts 3.6 V across its conducting mirror.
     - serious
     - Cascode the limit's mirror; check the sink's detector the same way.
     - The sink's detector: ``stress`` at ff_hot covers it, and its conducting devices
       have at most 1.79 V from drain to source (the tail source) at 10 uA, since DETECT
       rests near ground. The limit's mirror and cascode sit near 2 V each at ff_hot,
       and ``stress`` stays at 3.17 V at 10 uA with the limit in. Met.

Review of the sink's landing and of the proportional sink
---------------------------------------------------------

The comparator sink's landing was reviewed with its release plot and a whole-macro run
after calibration (G1 to G4), and the plan for a proportional sink was reviewed by hand
(H1 to H3). The figures below are from ``signoff sim`` runs of one bench at one corner on
the circuits of this revision, OTA and trim DAC extracted, unless a row names another run.

.. list-table::
   :header-rows: 1

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - G1
     - ff_hot, 10 mA to 10 uA in 100 ns: the comparator sink chatters between 2.474 and
       2.574 V for 11 to 14 us.
     - serious
     - A proportional sink with its own loop on 10 nF and a pull on OUT that acts only
       while the sink conducts.
     - ``release`` at every corner, both edges and the partial releases; ``sink_pulses``
       0 or 1 and ``vout_dip_v`` 2.496 V or more at ff_hot with 100 ns (design notes,
       Proportional overshoot sink). Met where the pending list does not say otherwise.
   * - G2
     - An offset beyond the trim's reach holds VOUT at the trip while the sink switches,
       at a supply current that no bench prints.
     - moderate
     - The sink bench aims the main loop 30 mV above the sink's set point and prints
       ``sink_vin_ma`` and the margins.
     - ``sink`` states 3 and 4 in the ``make check`` run of commit 283ec8c. State 3
       holds at tt (52.6 degrees) but not at ss_cold (17.1), and state 4 misses (-50.4 at
       tt, -100.4 at ss_cold, 4.9 at ff_hot). Both are listed in ``signoff/pending``.
   * - G3
     - Every corner: VOUT stays outside 10 mV for 25 to 35 us after the 10 mA step.
     - moderate
     - Printed as ``t_step_10mv_us``. The lag branch's doublet sets it.
     - ``startup`` prints it at every corner; no row.
   * - G4
     - ff_hot, 20 samples: the soft start ends 20 to 26 mV above 2.5 V, at the sink's trip.
     - minor
     - The lag node is held at OUT's light-load level, from a replica of the pass
       device and the follower, until the bypass (design notes, Soft-start end at
       ff_hot).
     - ``startup`` with 20 samples at ff_hot: peak 2.5018 to 2.5057 V, sink at most
       68 nA; ``sink_pulses`` and ``sink_peak_ma`` printed.
   * - H1
     - A proportional sink needs a gain of 8 and an 8.5 MHz crossover at 10 mA, which a
       3 uA detector with constant bias cannot give.
     - serious
     - A transfer budget in the design notes. The detector rests at its 2 uA tail, and
       its second stage, gate drive and pull grow from nanoamperes with the sink's
       current. The crossover lies at 1.4 to 4 MHz, and at ff_hot the static 10 mA
       point is 2.61 V, above the 2.59 V budget.
     - ``sink`` states 1 and 2 (71 and 74 degrees at tt); ``sink_detector``;
       ``release_peak``.
   * - H2
     - The pull closes a second loop through OUT and the pass device that forced current
       alone never tests.
     - serious
     - ``sink_pm_deg`` is the worse of breaks at the detector's input and the pull's
       output, in four states. The sink's reference is the port VREF_SINK.
     - ``sink``; state 4 misses and is listed.
   * - H3
     - A pull that lasts a fixed time cannot hand the loop back; one that starves the
       follower winds OUT up.
     - serious
     - The pull flows only while the sink conducts and is stopped by an NMOS with its
       gate on VIN where OUT reaches its light-load level. OUT peaks at 2.77 V at ff_hot
       (3.05 V without the stop).
     - ``release`` prints ``out_peak_v`` and ``lag_peak_v``.
   * - H4
     - CLK stopped after READY, then a short: the retry counts clock edges, so the pass
       device stays at the limit for as long as the short lasts.
     - serious
     - An analog restart (``circuits/restart.sp``): LIMIT held for about 5 us holds the
       pass device off and the soft start discharged, and a timer runs the soft start
       again 8 to 12 us after LIMIT falls. LIMIT stays high through the hold, so a
       clocked logic still retries. CLK may still stop after READY (design notes,
       Restart without the clock).
     - ``short`` with CLK stopped after READY, rows ``short_stopped_*`` at every corner:
       10.5 mA averaged over the short at most, peak 2.504 V, ringing
       0.035 mV (``make check`` run of commit 283ec8c). ``make short-sweep``: six removal
       instants across the restart at ff_hot, highest peak 2.5985 V. Met.
   * - H5
     - ff_hot: a short removed within the qualifying cycles or the soft start, or an
       overload shorter than the qualification, leaves the pass device at the limit with
       OUT wound down.
     - serious
     - The limit lowered to about 17 mA, so the sink and its pull hold the excess; LIMIT
       counts whenever RUN is high, over four cycles in the soft start.
     - ``make short-sweep`` at ff_hot (commit b36e8e0): highest peak 2.5985 V, for a
       3 us overload that ends before LIMIT rises, with CLK running or stopped. Met by
       1.5 mV, without mismatch. Outside CI for its cost; listed in ``signoff/pending``.
   * - H6
     - Start-up into 10 mA: lag node held at the light-load level, 40.7 us at tt.
     - minor
     - Load shares met it but broke an operating point; taken out.
     - ``startup_time_10ma``: missed at tt, pending.
   * - H7
     - EN high while VIN ramps from 0 V: the search keeps code 0, VOUT 37 mV low (as
       reported, not rerun).
     - minor
     - Datasheet and README: assert EN once VIN is in range.
     - Documents only.
