Kilvane 2.5 V buffered LDO
==========================

Kilvane is a 2.5 V low-dropout regulator hard macro on IHP SG13G2 for a microcontroller's
flash and analog supply. It runs from 2.9 to 3.6 V, delivers 10 uA to 10 mA into a 10 nF
output capacitor, and trims its own error-amplifier offset at every enable, so that the
output lands within 10 mV of 2.5 V at every corner. A PMOS source follower with a
current-source load from VIN drives the pass gate. It isolates the gate's 9 pF from the
error amplifier, moves the gate pole above the loop's crossover, and still lifts the gate
to within 0.1 V of VIN at light load and high temperature.

Every analog device is an sg13_hv MOS device running from VIN. The calibration logic runs
from a 1.2 V supply and reaches the VIN domain through level shifters.

Block diagram
-------------

::

                                    VIN ─────────────┬────────────────────┐
  VREF ─[cal_switches]─ INN ─┐                        │                    │
         soft start, TGs     ├─[ota]─ OUT ─[buffer]─ GATE ─[pass_device]─┬─ VOUT
  FB ──────────────────INP ──┘   │  ▲                 ▲ SENSE (1:100)    │  (10 nF)
   ▲                             │  └─ FOLD_A/B ─[trim_dac]◄─ T[4:0]     │
   │                             ├─[compensation] Rz+Cc to VOUT and VIN, Rp+Cp to VIN
   │                             └─[comparator] against VREF ─[level_down]─► CMP
   └──────────────────────[divider] 31:32 rppd, 100 kOhm, 2 pF across the upper string ◄┘
         FB, VREF ─[overshoot_sink]─ proportional NMOS from VOUT to GND, and a pull on OUT
         SENSE ─[current_limit]─ pull on GATE above 17 mA ─[level_down]─► LIMIT

  EN, CLK, CMP, LIMIT ─► kilvane_ctrl (1.2 V logic) ─[level_up]─► switches and trim bits
                              └─► READY, CODE[4:0]

The error amplifier is a folded-cascode OTA with a PMOS input pair. Its offset is trimmed
by a 5-bit binary-weighted current DAC (28 nA a unit) in the folding nodes. The loop is
compensated by a lag branch (Rp of 285 kOhm and Cp of 40 pF to VIN), which sets the
light-load margin and ties OUT to VIN above about 14 kHz, and by a Miller branch (Rz of 150 kOhm
and 0.86 pF, half returned to VOUT and half to VIN), which lowers OUT's impedance near the
10 mA crossover. The follower's current is 20 uA plus a 1:100 copy of the pass current, so
the gate pole moves up with the load.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 14 10 12 64

   * - Pin
     - Direction
     - Domain
     - Function
   * - VIN
     - supply
     - 2.9 to 3.6 V
     - Input supply and source of the pass device
   * - VOUT
     - output
     - 2.5 V
     - Regulated output. Connect the 10 nF capacitor here.
   * - GND
     - supply
     - 0 V
     - Ground of the analog and logic parts
   * - VREF
     - input
     - 1.27 V
     - Reference. It is also the mid level (VMID) of the calibration.
   * - IBIAS
     - input
     - current
     - 2 uA bias current into the pin. The pin is sunk to GND while EN is low.
   * - VDDL
     - supply
     - 1.2 V
     - Logic supply
   * - CLK
     - input
     - VDDL
     - 1 MHz calibration clock. It may stop once READY is asserted. A short is then
       ended by an analog restart (see Current limit and short).
   * - EN
     - input
     - VDDL
     - Enable, active high. Every enable runs a calibration. Assert it only once VIN is
       within its operating range.
   * - READY
     - output
     - VDDL
     - Asserted 12 cycles after the loop's release, when the soft start is over. VOUT is
       then within 1% of its final value at 10 uA; into 10 mA it is about 4% low and
       within 1% about 14 us later at tt (``signoff sim`` runs of ``startup`` on commit
       93cc704 with the 250 Ohm load).
   * - CODE[4:0]
     - output
     - VDDL
     - Trim code that the calibration found (16 is the middle of the range)

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Condition
     - Min
     - Typ
     - Max
     - Unit
   * - Input supply VIN
     - 2.9
     - 3.3
     - 3.6
     - V
   * - Junction temperature
     - -40
     - 27
     - 105
     - C
   * - Logic supply VDDL
     - 1.08
     - 1.2
     - 1.32
     - V
   * - Reference VREF
     -
     - 1.27
     -
     - V
   * - Bias current into IBIAS
     -
     - 2
     -
     - uA
   * - Clock CLK
     -
     - 1
     -
     - MHz
   * - Load current
     - 0.01
     -
     - 10
     - mA
   * - Output capacitor, ESR 10 mOhm or less
     -
     - 10
     -
     - nF

Note that the 3.6 V maximum supply is above the 3.3 V that the PDK's model files give as
the largest drain-source voltage of the sg13_hv devices. The supply appears across every
open switch and across the pass device at start-up, so you should confirm the lifetime of
the hv devices at 3.6 V with the foundry. While regulating at ff_hot (3.6 V, 105 C), the
largest steady drain-source voltage across a conducting device is 3.17 V (stress bench,
10 uA load), and the largest gate-source voltage is 3.6 V.

Operation
---------

While EN is low the pass gate is held at VIN, the bias is off, IBIAS is sunk to ground and
VOUT is discharged by the divider. When EN is asserted the bias starts at once and the
logic synchronises EN in two flops. The calibration runs on whatever supply is present.
With EN held high while VIN ramps up, the search can keep a wrong trim code, and the
output error then fails the specification's 10 mV until EN is toggled. After the
synchroniser both OTA inputs are tied to VREF, the pass gate is held at VIN, and a
successive-approximation search sets the trim code, two clock cycles a bit. The
comparator strobes on a rising edge and the logic samples its decision on the next
falling edge. OUT is then preset high, the loop is released with a 2 us soft start on
INN, and READY is asserted 12 cycles later. Through the soft start the lag node is held at
OUT's light-load level, which a replica of the pass device and the follower sets, so that
at 10 uA the ramp ends within a few millivolts of the regulated output at every corner.
At 10 mA that level lies about 0.56 V above OUT's, so VOUT ends the soft start about 4% low
and settles with the lag branch's time constant (Rp Cp, 11.4 us) after the lag node is
released: a start-up into 10 mA fails the specification's 40 us at tt (40.7 us from EN;
38.4 at ss_cold and 39.0 at ff_hot; ``signoff sim`` runs of ``startup`` into 250 Ohm on
commit 93cc704). The pass device carries up to 12 mA at tt, and up to 15.5 mA at ss_cold,
in the 2 us after the release while it charges the output, below the current limit. In
the regulating state the comparator's clock is stopped and no switch toggles, so CLK may
stop, but the logic then cannot retry after a short.

.. list-table:: Start-up sequence, in rising edges of CLK after EN is asserted
   :header-rows: 1
   :widths: 20 20 60

   * - Edge
     - Time at 1 MHz
     - Event
   * - 1 to 2
     - 0 to 2 us
     - EN is synchronised while the bias settles
   * - 3
     - 3 us
     - First preset of OUT to VMID, trial code 16
   * - 5, 7, 9, 11, 13
     - 5 to 13 us
     - Comparator strobes, one for each bit from the MSB
   * - 14
     - 14 us
     - OUT and the lag node preset high, the Miller capacitor back on VOUT
   * - 15
     - 15 us
     - Loop released (RUN), soft start begins, lag node held at OUT's light-load level
   * - 27
     - 27 us
     - Soft-start resistor bypassed, lag node released, READY asserted

If EN falls at any time, every control returns to its off state at once and the next
enable starts a new calibration. A clock that stops during the search holds the sequence
where it is until the clock runs again.

.. figure:: startup_tt.png
   :width: 90%

   Start-up at tt with 10 uA, followed by a 10 mA step (transistors, OTA and trim DAC
   extracted, logic in Icarus through d_cosim). From the start-up waveforms at tt of the
   ``make check`` run of commit 451509d. The bench stops CLK at 29 us, after READY.

Load release
------------

The pass device can only source current, so when the load falls faster than the loop can
turn it down, the excess charges the output capacitor. An overshoot sink discharges it.
A detector compares FB with VREF and drives an NMOS from VOUT to GND whose current grows
with VOUT above a set point: about 100 nA at 2.514 V (ff_hot) to 2.528 V (ss_cold),
1 mA at 2.55 to 2.56 V, and 10 mA at 2.58 to 2.61 V (probe decks of the sink alone). While the sink conducts, a copy of
its current lifts the error amplifier's output, which turns the pass device down. That
pull stops near OUT's light-load level, so the loop takes over again without winding
up. The detector draws 2 uA from VIN, and while the output regulates the sink conducts at
most 9 nA at ff_hot. The sink is off while EN is low and during calibration.

After a 10 mA to 10 uA release with a 100 ns edge at ff_hot, VOUT peaks at 2.581 V and
the sink's current rises once, to 4.9 mA, and falls back without switching. The pull
lifts OUT within half a microsecond. VOUT then sits near 2.55 V while the sink carries a
few hundred microamperes, and falls smoothly as the error amplifier moves OUT the rest of
the way to its light-load level. It is within 1% of its final level 17.6 us after the
release and dips no lower than 2.498 V. The release from 10 mA to 1 mA or 5 mA behaves
the same way, with a lower peak. The README's table gives every corner, both edges and
the 20 mismatch samples at ff_hot.

.. figure:: release_ff_hot.png
   :width: 90%

   Output, OUT and sink current during a 10 mA to 10 uA release with a 100 ns edge at
   ff_hot: peak 2.581 V, within 1% after 17.6 us (transistors, OTA and trim DAC
   extracted, ``make plots`` on the circuits of commit 19bff3b).

If the error amplifier's offset were beyond the trim's reach and the loop aimed above the
sink's set point, the sink would carry the difference. With 10 mA of load in that state
the sink and its pull have no phase margin (the sink bench, state 4), so the output can
ring. The calibration's reach (``trim_range``) keeps the macro out of that state.

Current limit and short
-----------------------

A current limit holds the pass device at about 17 mA when the output is overloaded or
shorted, and the logic then retries. A mirror of the pass device's sense copy is compared
with one 2 uA bias unit. Above the limit a PMOS pulls the pass gate towards VIN, and the
flag LIMIT goes to the logic through a level shifter. Below the limit the circuit draws
only a load-proportional current of nanoamperes at light load, and it is off with RUN
low.

.. list-table:: Current limit, VOUT shorted through 0.1 Ohm while regulating at 10 uA
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - Unit
   * - Pass current at the limit, RUN held high
     - 17.2
     - 18.1
     - 16.7
     - mA
   * - Pass current at the start of a short, for about 0.3 us
     - 48
     - 42
     - 24
     - mA
   * - Pass current in each retry before the limit acts, for about 2 us
     - 31
     - 39
     - 24
     - mA
   * - Input current averaged over a 50 us short, with the retries
     - 6.3
     - 7.1
     - 8.6
     - mA
   * - Output within 1% after the short is removed at 80.5 us
     - 7.9
     - 9.4
     - 19.0
     - us

Once LIMIT has been sampled high at two consecutive rising edges of CLK while READY is
high, or at four during a soft start, the logic retries. RUN, SS_BYP, READY and MIL fall,
the pass gate is held at VIN and the soft start is discharged, while the trim code is kept.
After 16 cycles the release runs exactly as after calibration, and READY follows 12 cycles
after RUN. While the short lasts this repeats every 27 cycles at tt and every 35 at
ff_hot, with RUN high for 10 and 18 of them. At the limit the pass device dissipates
about 60 to 65 mW at 3.6 V, and about 31 mW averaged over a retry period at ff_hot. The macro
has no thermal shutdown. LIMIT is
ignored while RUN is low, and a pulse sampled at only one edge starts no retry.

READY falls three to four cycles after LIMIT rises, which is 1.1 us after a short at tt
and 4.3 us at ff_hot. At ff_hot the pass current in a retry reaches
the limit only after the soft start, because OUT moves down slowly through the lag branch,
so READY can rise for about 3 us in each retry period before LIMIT drops it again. Use
READY with that in mind if your system treats it as a power-good signal.

If CLK has stopped after READY, an analog restart in the regulator ends a short in the
same way. Once the limit has acted for about 5 us, the pass device is held off and the
soft start is discharged. The hold lasts 9 to 12 us, and LIMIT stays high through it.
When the hold ends, LIMIT falls and the soft start runs again with the lag node at its
light-load level. While the short lasts this repeats every 20 us at tt and ss_cold and
every 32 us at ff_hot, where the soft start reaches the limit later. READY stays high
throughout, because the logic is not clocked. If CLK starts again during a short, the
logic sees LIMIT and retries as described above.

.. list-table:: Short with CLK stopped after READY, 50 us through 0.1 Ohm at 10 uA
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - Unit
   * - Input current averaged over the short
     - 10.1
     - 10.3
     - 10.5
     - mA
   * - Rises of LIMIT in the short
     - 3
     - 3
     - 2
     -
   * - Output within 1% after the short is removed at 80.5 us
     - 16.6
     - 17.6
     - 9.2
     - us
   * - Peak output after the removal
     - 2.501
     - 2.504
     - 2.502
     - V

An overload that ends before the restart's hold leaves the pass device at the limit with
OUT wound down, as one that ends within the logic's qualifying cycles does. At ff_hot the
highest peak found is 2.599 V, after an overload of 3 us that ends before LIMIT rises
(``doc/short_sweep.rst``).

The figures are from the ``limit`` and ``short`` benches in the ``make check`` run of
commit 283ec8c (the OTA and trim DAC extracted). The current at the start of a short couples through the
pass device's gate faster than any limit can act. In each retry the limit's capacitor
delays it by 1 to 4 us while OUT falls, so the pass current passes the limit before it is
held. ``doc/short_sweep.rst`` gives the short removed at
instants across one retry period at ff_hot.

Electrical characteristics
--------------------------

The table below is generated from the ``make check`` run of commit 451509d (``.ci/run`` on
a clean clone). It gives the least, typical and greatest value of each figure over the three
corners (tt at 3.3 V and 27 C, ss_cold at 2.9 V and -40 C with worst-case passives,
ff_hot at 3.6 V and 105 C with best-case passives), over the crossings that a row names,
and over 20 mismatch samples where a row has them. The typical value is the one at tt, and
where tt has several (loads or edges) it is the worst of them. Every figure comes from
ngspice on the transistors, with the OTA and the trim DAC extracted from their layouts
(capacitance only) and the other blocks as schematics with estimated wire loads, except
the model row, which compares the model with the transistors.

.. include:: characteristics.rst

Calibration logic
-----------------

The sequencer, offset search and retry (``rtl/kilvane_ctrl.sv``) have 36 flip-flops and
place as 194 cells of sg13g2_stdcell in the stock OpenROAD flow (``flow/run.tcl`` on
commit 1cf45c5). The routed block had no routing, antenna or electrical violation, and its
worst slack at the slow and fast corners with a 5% derate was 0.118 ns (hold at the fast
corner). The worst setup slack was 398.7 ns at the slow corner, against the 1000 ns clock.
The strobe's AND gate is timed as a gating check, so ``strobe_gate`` settles while CLK is
low. LIMIT is synchronised in two flip-flops and has the same port budget as CMP. The
self-checking testbench ran 166 calibrations, with offsets across and beyond the trim
range, EN dropped at every step, the clock stopped high and low, and LIMIT held, pulsed
and released in every phase of the retry, with no failure. The reset test found no
unknown output after reset, with LIMIT unknown or high.

Typical curves
--------------

The curves from the transistors were made by ``make plots`` on the circuits of commit
19bff3b, and those from the model by ``make model-records`` at commit 4eed2ee, before the
overshoot sink was added. The sink is off in the regulating state, and the model does not
hold it.

.. figure:: loopgain_tt.png
   :width: 90%

   Loop gain at tt, opened at the buffer input, at 10 uA (72.8 degrees at 82.8 kHz) and
   10 mA (55.5 degrees at 1.58 MHz) (transistors, OTA and trim DAC extracted).

.. figure:: rejection_tt.png
   :width: 90%

   Supply rejection against frequency at 10 mA at the three corners, 37.2 dB (tt),
   37.1 dB (ss_cold) and 36.2 dB (ff_hot) at 100 kHz (transistors, OTA and trim DAC
   extracted).

.. figure:: model_trim_transfer.png
   :width: 90%

   Output shift against trim code at 10 mA, three corners (Verilog-A model fitted at each
   corner).

.. figure:: model_load_regulation.png
   :width: 90%

   Output against load current, three corners (Verilog-A model fitted at each corner).


Records that are too long for CI are run on the Verilog-A model and kept in
``doc/model_records.rst``: the trim transfer over all 32 codes, the rejection from 10 Hz to
10 MHz, line and load regulation, and the phase margin over the load range.

Verilog-A model
---------------

``model/kilvane.va`` is a model of the regulator for system simulation, compiled by
OpenVAF (``openvaf --target_cpu generic``). Its module ``kilvane`` has the ports VIN,
VOUT, GND, VREF, OUT and FOLLOW. OUT is the error amplifier's output and FOLLOW the
buffer's input. Tie them together in normal use, or open the loop between them to measure
its gain. The instance parameter ``code`` sets the trim code (0 to 31).

The model holds the OTA's transconductance, second pole, output and supply conductances,
offset and the weight of each trim bit, the lag and Miller branches, the follower as a
power law with its load-proportional current, the pass device as a power law in Vsg with
a drain-source slope, its sense copy and capacitances, and the divider with its
feed-forward capacitor. The ``model`` bench fits every parameter at its corner from block
simulations of the transistors, with the OTA and trim DAC extracted, and then runs the same
supply-rejection bench on the model and on the transistors. The model holds the
calibration's result as a fixed code and has no sequencer, start-up or temperature
dependence: fit it at the corner you need. In the model bench at tt its rejection at
10 mA is within 1.9 dB of the transistors' from 250 Hz to 4 MHz, but it reads 5.7 dB high
at 100 Hz and 6.8 dB low at 10 MHz, so do not use it for rejection outside that band.
Its phase margin at 10 mA is 55.2 degrees at tt against the transistors' 56.2 and
50.4 degrees at ss_cold against 54.2 (``make model-records`` at commit 4eed2ee), so use
the transistor figures for the loop's margin.

Area
----

.. list-table::
   :header-rows: 1
   :widths: 40 25 35

   * - Part
     - Area
     - Source
   * - OTA
     - 84.9 x 74.0 um (6,280 um2)
     - drawn, measured
   * - Trim DAC
     - 127 x 67.5 um (8,570 um2)
     - drawn, measured
   * - Calibration logic
     - 118.1 x 118.1 um (13,950 um2), 143 cells
     - placed and routed by the stock OpenROAD flow
   * - Pass device, sense copy and hold switch (5 mm / 0.5 um in 500 fingers)
     - 108.7 x 117.7 um (12,790 um2)
     - drawn, measured
   * - Buffer
     - 32.9 x 70.3 um (2,310 um2)
     - drawn, measured
   * - Divider and Cff (65 rppd units with two dummies)
     - 372.7 x 43.1 um (16,060 um2)
     - drawn, measured
   * - Compensation (Cp as nine MIM units, Cc, Rp, Rz and the switches)
     - 185.9 x 297.7 um (55,340 um2)
     - drawn, measured
   * - Soft start (2 x 40.8 um MIM and its resistor)
     - 4,000 um2
     - estimate
   * - Bias, comparator, calibration switches and 13 level shifters
     - 6,100 um2 at most (the earlier estimate, which held the buffer too)
     - estimate
   * - Overshoot sink, its detector and the pull
     - 900 um2
     - estimate
   * - Current limit, its 4.5 pF pole and the pull on the pass gate
     - 3,400 um2
     - estimate
   * - Analog restart and its two timer capacitors (1.4 and 4.5 pF)
     - 4,200 um2
     - estimate
   * - Total with 20% for wiring
     - about 0.16 mm2
     - estimate

The estimates take each device's drawn dimensions from its schematic with the spacing that
the PDK's rules need around it. The OTA, the trim DAC, the pass device, the buffer, the
divider, the compensation and the logic have been laid out, which is 86% of the total
before wiring. The drawn compensation leaves about 160 x 90 um empty beside its switches
and resistors, and the divider is one long row, so both can still shrink.

.. figure:: ota_layout.png
   :width: 60%

   OTA layout: the common-centroid input pair with dummies, the interdigitated folding
   sinks and the cascode loads (``make layout-plot`` from the GDS that ``make layout``
   draws).

.. figure:: trim_dac_layout.png
   :width: 60%

   Trim DAC layout: the unit sources in one array, the MSB common-centroid
   (``make layout-plot``).

.. figure:: pass_device_layout.png
   :width: 60%

   Pass device layout: five rows of 10 um fingers with the five sense fingers on one
   centroid, the gate fed from both ends, and the VIN (top) and VOUT (bottom) bars
   (``make layout-plot``).

.. figure:: buffer_layout.png
   :width: 30%

   Buffer layout: the follower in its own well (bottom), the NMOS and PMOS sense mirrors
   as interdigitated pairs with dummies, and the wind-up detector and clamp
   (``make layout-plot``).

.. figure:: compensation_layout.png
   :width: 60%

   Compensation layout: Cp as nine MIM units, the two halves of Cc, Rp and Rz in
   segments, and the switches (``make layout-plot``).

.. figure:: divider_layout.png
   :width: 90%

   Divider layout: one row of 65 rppd units with the lower and upper strings alternating
   about the centre, and Cff at the left (``make layout-plot``).
