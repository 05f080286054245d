Design notes
============

Each entry is a failure met while the regulator was built, with its cause and the change
that removed it, or the reason it stays open. Figures name the bench and corner of the
``signoff sim`` run that showed them, and are from the schematic unless they say that the
OTA and trim DAC were extracted from their layouts.

Light-load margin at ff_hot
---------------------------

``stability`` at ff_hot and 10 uA gave 48.5 degrees with Rp at 200 kOhm (crossover
38.8 kHz). Below the lag zero the loop has two integrators, and at ff_hot the zero
(20 kHz) sat too close to the crossover. Rp was raised to about 260 kOhm (rhigh, 174 um
long), which moves the zero down to about 15 kHz and raises the mid-band gain. The same run
then gave 58.4 degrees, and every other corner and load stayed above 65 degrees. The lag
tail (Rp Cp of about 10 us) still settles well inside the 50 us that each load is given
before its error is read.

Disabled operating point
------------------------

The first ``startup`` run at tt stopped before time zero: the DC solution failed with a
singular matrix in the divider and every node went to NaN. With EN low the OTA, the buffer
and the bias are off, so many nodes are held only by junction leakage, and the bench's
ideal 10 uA load pulled VOUT below ground through the divider. Two changes fixed it. Every
deck that starts with EN low sets ``rshunt=1e12``, which gives each node a 1 TOhm path to
ground (picoamperes, well below the leakage), and the bench loads fade out below 0.1 V as a
real load does.

Comparator latch at the DC point
--------------------------------

At ss_cold and ff_hot the DC solution put the comparator's NOR latch at its metastable point
(Q and QB both near 1.2 to 1.6 V), drawing 107 uA and 237 uA from VIN with EN low. A real
latch powers up on one side, and the first strobe sets it in any case, so the benches that
start with EN low give Q and QB an initial condition. With it the disabled macro draws
0.2 uA at ff_hot. The latch has no reset of its own; if a later block needs a known
decision before the first strobe, it needs one.

Settling window at the load step
--------------------------------

The first post-processing of ``startup`` ended the start-up settling window at the load
step's 50% point, half-way up its 1 us edge. VOUT had already dipped by more than 1% there,
so the bench reported that the output never settled. The step now starts where the load has
moved 1% of the way to its new value, and the light-load error is read over the 2 us before
that. A test with a ramped load and a deep dip covers it.

Miller capacitor during calibration
-----------------------------------

With Cc tied to VOUT through the search, a falling VOUT on re-enable draws about 130 nA
through Cc out of OUT, which is the 1 pF integrating node, and the search trims in a false
offset. In calibration the VOUT end of Cc is now switched to VREF, and it goes back to VOUT
with the high preset, one cycle before release. ``reenable`` covers it.

Comparator offset
-----------------

The comparator's offset is 3.0 mV sigma (20 samples at tt, block bench). It is divided by
the OTA's one-cycle integration, which moves OUT about 13 mV per trim LSB, so 3 sigma is
about 0.7 LSB, or 1.8 mV at VOUT, against the 0.6 mV that the output error budget gives to
the comparator. Every mismatch sample of ``startup`` draws the comparator's offset with
the rest, and over the 20 samples at ss_cold and at ff_hot the output error was at most
4.80 mV (ss_cold, sample 17) against the specification's 10 mV, in the ``make check`` run
that the README's table names. The budget share is exceeded, but the row holds with
5.2 mV to spare, so the comparator is left as it is.

Operating points reached by the transient fallback
--------------------------------------------------

In the ``make check`` run of commit 4151bfe, ngspice reached the operating point only
through its transient fallback in five ``startup`` runs (ff_hot, mismatch samples 5, 6, 8,
11 and 17) and at 22 points of the ``offset_trim`` DC sweep at ss_cold. ``startup`` and
``iq`` now start the comparator's latch from an initial condition, as ``disabled`` and
``reenable`` already did. In ``offset_trim`` the sweep at code 31 moves OUT by about 1 V
for each 100 uV step, and Newton's method ran out of iterations at 17 points. The deck
sets ``itl2=500`` in the netlist, because ``reset`` drops an option set in the control
section. Every deck still starts its operating point with gmin stepping, and some at
ff_hot with source stepping. The first Newton step of the hv models jumps far from a zero
start, as a single hv NMOS diode fed with 2 uA shows. Both steppings end at the nominal
gmin, so these are true DC solutions.

Loop margin at the buffer input
-------------------------------

The stability bench first opened the loop at the pass gate, with the sense copy on the
injected side. That also opens the buffer's own sense loop, whose flat gain props up the
phase, and it read 80 to 96 degrees at 10 mA. The bench now opens the loop a second time at
the buffer's input, between OUT and the follower's gate, where every path of the
regulation loop is cut and the sense loop stays closed, and ``pm_deg`` is the smaller of
the two margins. On the landed circuit the buffer-input break gave 48.3 degrees at tt,
45.0 at ss_cold, 53.3 at ff_hot and 43.8 at ss, 3.6 V, -40 C, all at 10 mA, with 10 MOhm
already gone from beside the bias source (``stability``, ``signoff sim`` at each corner).

The phase lost at the 10 mA crossover was taken apart at ss_cold (1.94 MHz) by breaking
the voltage ratio at the buffer input into three stages (a probe deck, run with Cc at
2.9 pF). The buffer cost 3.4 degrees and the output capacitor 89.3 degrees. The error
amplifier path cost 33.4 degrees: 9.5 from a pole on FB near 12 MHz, set by the divider
strings' own 0.55 pF to substrate and INP's gate, and 24 from OUT's node, where the Miller
branch forms a lag doublet (a pole at 1/(2 pi (Rp + Rz) Cc), near 450 kHz, and a zero at
1/(2 pi Rz Cc), near 1.25 MHz) across the 1 mA and 10 mA crossovers. OUT's own
capacitance, about 60 fF beside Cc, adds only a few degrees.

Each attempt below was run with ``signoff sim signoff/kilvane.toml stability`` at tt,
ss_cold, ff_hot, ss_cold at 3.6 V (the worst crossing) and ff_hot at 2.9 V, on the
schematic. Figures are the buffer-input margin in degrees.

.. list-table::
   :header-rows: 1

   * - Change
     - 10 mA, tt / ss_cold / ff_hot / ss 3.6 V
     - 10 uA, ff_hot
     - Outcome
   * - Cc from 0.85 to 2.9 pF
     - 61.6 / 52.6 / 65.1 / 51.1
     - 50.7
     - The doublet moves onto the light-load crossover; dropped
   * - Cff of 1 pF across the upper divider string
     - 57.8 / 58.9 / 59.3 / 58.1
     - 54.2
     - Kept, as a lead near the 10 mA crossover
   * - Cff of 2 pF
     - 62.6 / 59.5 / 63.6 / 58.3
     - 54.5
     - Kept
   * - Rp from 246 to 297 kOhm (rhigh 210 um)
     - 60.2 / 56.7 / 59.8 / 55.5
     - 61.2
     - Light load gains, 10 mA loses
   * - Rp of 271 kOhm (rhigh 192 um)
     - 61.3 / 58.0 / 61.6 / 56.8
     - 58.1
     - Kept; supply rejection still 28.4 dB at 2.9 V and 105 C
   * - Cc's whole return moved to VIN (see the next note)
     - 53.3 / 53.7 / 49.2 / no operating point
     - 57.3
     - Dropped
   * - Cc split, half to VOUT and half to VIN, pass device 5 mm
     - 57.6 / 55.8 / 55.6 / 54.8
     - 57.7
     - Kept

With the OTA and trim DAC extracted, the same bench gives 56.2 degrees at tt, 54.2 at
ss_cold, 54.7 at ff_hot and 53.0 at ss, 3.6 V, -40 C, all at 10 mA, and 57.6 at ff_hot and
10 uA. The pass-gate break reads 86 to 112 degrees at 1 and 10 mA. The stretch row of
60 degrees stays missed at 10 mA, because the lead of Cff cannot grow without raising the
10 mA crossover at ss_cold (2.8 MHz with 3 pF, 50.0 degrees), and a larger Cc returned to
VOUT costs the light-load margin and the supply rejection.

Supply rejection at 2.9 V and 105 C
-----------------------------------

``psrr`` gave 28.4 dB at ss, 2.9 V and 105 C (``signoff sim`` at that crossing). At 10 mA
the pass device has 0.40 V across it and its output conductance is 1.55 mS against 0.35 mS
at 3.6 V, with a gm of 66 mS. That was not the main path. At 100 kHz the pass gate must
follow VIN to within about 1% to keep the pass current still, and OUT follows VIN through
Rp while the Miller branch, returned to VOUT, pulls it towards the quiet output. With
Cc's reactance of 1.87 MOhm against Rp of 270 kOhm, the gate followed VIN with an error
near 8%, which the loop gain of about 25 at 100 kHz reduced to the measured ripple.
Widening the pass device from 4 to 6 mm gave only 29.1 dB. Returning Cc wholly to VIN gave
40.3 dB but cost up to 12 degrees at 10 mA, because the direct path from VOUT into OUT
carries phase at the crossover. Half of Cc now returns to VOUT and half to VIN (both halves
to VREF in calibration), and the pass device is 5 mm: 32.4 dB at ss, 2.9 V and 105 C, and
32.3 dB at ff_hot and 2.9 V on the schematic; 32.1 and 32.1 dB with the OTA extracted.

Cold operating point at 10 mA with the OTA extracted
----------------------------------------------------

With the OTA extracted, ``stability`` at ss_cold and 10 mA found no operating point. Gmin
and source stepping failed, the transient fallback stopped with a time step too small,
and every node read nan. The bench's ideal 10 mA load pulled VOUT below ground in Newton's
first steps, where the extracted OTA's mirror node diverged. The load in ``stability``,
``psrr``, ``dropout``, ``loadstep`` and ``release`` now fades out below 0.1 V, as a real
load does, which leaves its small-signal value unchanged. The same run then converged in
17 s. ``stability`` and ``release`` also set VOUT and the wind-up detector's node as
nodesets, which the schematic needed at ss, 3.6 V, -40 C.

Load release
------------

At ff_hot a 10 mA to 10 uA release with a 1 us edge peaked at 2.679 V, OUT and the lag
node wound up to 3.50 and 3.48 V, and VOUT then dipped to 2.427 V and took 79 us to settle
within 1% (``release``, ``signoff sim`` at ff_hot). The buffer's drain return now has a
diode, and a twentieth of the follower's current is compared with a fixed current. When
the follower falls below the threshold, GATE is at VIN and the pass device off, and a
small NMOS clamp, on only while RUN is high, holds OUT there. While regulating the clamp
draws about 10 pA (ff_hot, 10 uA, op of ``stability``).

.. list-table::
   :header-rows: 1

   * - Attempt (ff_hot, 1 us edge)
     - Peak (V)
     - OUT peak (V)
     - Dip (V)
     - Time to 1% (us)
   * - No clamp
     - 2.679
     - 3.500
     - 2.427
     - 79.4
   * - Clamp at 5 uA of follower current
     - 2.680
     - 3.146
     - 2.450
     - 72.2
   * - Clamp at 10 uA
     - 2.680
     - 3.059
     - 2.458
     - 69.5

The peak is set by the 10 mA crossover, 1.1 MHz at ff_hot, since the pass device cannot
sink current. The overshoot is then discharged only by the light load and the divider's
25 uA, 44 us at ff_hot before any dip. Both release rows stay listed with these figures.
The clamp threshold sits where the follower still carries 10 uA. ``offset_trim`` now
loads OUT with the whole buffer, clamp included, and at OUT = VIN - 0.8 V at ff_hot the
gain is 76.6 dB (``gain_db_high``, ``make check`` run). At 2.9 V on slow silicon the
follower is already cut off below VIN - 0.8 V (GATE reaches VIN near OUT = 1.95 V at
ss_cold), so the clamp acts there as intended and the same figure reads 49.7 dB at ss_cold
and 60.1 dB at ss, 2.9 V, 105 C (``doc/crossings.rst``). Regulating at 10 uA, where OUT
is highest, the clamp draws 2.9 fA at ss_cold, 1.9 pA at ss, 2.9 V, 105 C, 0.02 pA at tt
and 11.4 pA at ff_hot (an operating-point probe of the ``stability`` deck), and OUT sits
0.50 to 0.88 V below the clamp's level. The OTA's own gain over the whole range, without
the buffer, is the ``ota_gain`` row of ``signoff/ota.toml``: 76.0 dB or more.

Phase valley at light load
--------------------------

Below the lag zero the loop has two integrators, so its phase dips toward -180 degrees
at a few kilohertz while the loop gain is still 40 to 60 dB. The loop is stable as long
as the phase stays clear of -180 degrees wherever the gain exceeds 1, but a dip that
reached it would make the loop conditionally stable. The stability bench prints
``valley_deg``, the least distance of the unwrapped phase from an odd multiple of 180
degrees over the points where the loop gain is 1 or more, taken at both breaks, and keeps
the smaller one (``valley_buffer_deg`` and ``valley_gate_deg`` are each break's own, and
``valley_hz`` is where the worse one lies). The unity crossings count at their
interpolated phase, so the figure is never larger than the same break's margin, and at
10 mA, where the phase falls steadily to the crossover, it equals ``pm_deg``. On the
circuits before the overshoot sink the lowest reading was 10.91 degrees at ff_hot and
10 uA (-169.1 degrees at 2.5 kHz, with 43 dB of loop gain), and the other corners at
10 uA and 100 uA read 13.0 to 23.4 degrees (``stability`` at tt, ss_cold, ff_hot and at
ss_cold with 3.6 V and -40 C, OTA and trim DAC extracted). The sink's input pair also
loads FB, and with it the same bench reads 10.89 degrees at ff_hot and 10 uA,
and 53.85 degrees of margin at ss_cold and 10 mA against 54.21 before. The row holds
with less than a degree to spare, so the compensation is the first thing to look at if a
later block moves it.

Overshoot sink
--------------

The release rows stayed missed after the three attempts above, because the pass device
cannot sink and the overshoot was discharged by 35 uA alone. ``circuits/overshoot_sink.sp``
now adds an NMOS from VOUT to ground, driven by a detector of FB against VREF that is off
while RUN is low.

The peak is budgeted at ff_hot with the 100 ns edge, where VOUT rises fastest and the
detector's trip, which grows with temperature, is highest:

.. list-table::
   :header-rows: 1

   * - Term
     - mV above 2.5 V
   * - Worst regulated error (``output_error_mismatch``, 4.82 mV)
     - 5
   * - Detector trip at ff_hot, nominal (13.0 mV at FB, over 30 draws of the detector
       alone; ``release`` reads 2.5265 V, 24.1 mV above its regulated level)
     - 25.6
   * - Three sigma of the trip (1.62 mV at FB, the same 30 draws)
     - 9.6
   * - Rise from the trip until the sink stops VOUT (``release``, ff_hot, 100 ns edge:
       64 ns, the peak 47.2 mV above the trip)
     - 47.2
   * - Peak, against the 2.59 V that the budget allows below 2.6 V
     - 87.4

VOUT crosses the trip at about 0.7 V/us, so the 64 ns from the trip to 10 mA costs about
45 mV. Most of that delay is the detector's first stage, whose 2 uA tail must slew
DETECT from ground to the first inverter's threshold while its input ramps through the
trip, so the delay falls only as the square root of the tail current. The output stage
is a pair of CMOS inverters. With DETECT at ground the first inverter's NMOS is off and
the second's PMOS is off, so the stage draws no current at rest and pulls the sink's gate
either way with milliamperes when it switches. The gate of the 30 um sink swings to VIN,
where the hv NMOS is in velocity saturation. That gives 12.6 mA at ss_cold and 18.4 mA at
ff_hot from the supply alone, with no reference to set it. The detector draws 2.0 uA
(``sink_detector_ua``) and the idle sink 1 nA at ff_hot (``sink_idle_na``).

The trip comes from six input units on FB against five on VREF, so it is nearly PTAT:
9.0, 11.0 and 13.0 mV at FB at ss_cold, tt and ff_hot. With a 2 um long NMOS mirror the
trip's sigma was 3.8 to 4.2 mV at FB, and at ss_cold one draw in 30 tripped below VREF,
which would have put the sink on while regulating. The mirror is now 8 um long, which
brought it to 1.5 to 1.6 mV (30 draws of the detector alone at ss_cold and ff_hot, probe
decks of the same form as ``release``).

Two failures were met on the way.

- With the sink alone, the release at ff_hot peaked at 2.568 V but VOUT was still 11 mV
  high 60 us later, at the end of the run. The sink clipped VOUT at its trip, about 25 mV
  above regulation, so the error amplifier saw only that error and charged the 40 pF lag
  capacitor at about 15 mV/us. VOUT chattered around the trip for about 25 us and then
  fell slowly. While the sink conducts, a switch now also steers four bias units (8 uA)
  into the lag node, which turns the pass device down within a few microseconds. The
  same run then settled in 11 us.
- The boost's switch was first placed between its current source and the lag node. At
  ss_cold ngspice stopped with a time step too small as the switch opened, with the
  source's drain sitting at VIN. The switch now sits on the source side, as the
  detector's tail switch does.

While the sink conducts it forms a loop of its own with the output capacitor. It is a
comparator loop, so it has no small-signal margin to show. It is judged on the release
waveforms, at every corner with both edges and over 20 mismatch samples at ff_hot. VOUT
chatters around the trip, between 2.474 and 2.574 V at first at ff_hot, and the swing
shrinks as the boost turns the pass device down. The last switching is 14 us after the
release at ff_hot and 5 to 10 us at the other corners, and VOUT then settles with no
further switching. The chatter's swing is the detector's delay times the slope of VOUT,
in both directions, so it falls only with a faster detector or a weaker sink.
The same run at each corner and 100 ns edge:

.. list-table::
   :header-rows: 1

   * - Corner
     - Trip (V)
     - Delay to 10 mA (ns)
     - Peak (V)
     - Dip (V)
     - Time to 1% (us)
   * - tt
     - 2.5212
     - 61.2
     - 2.5620
     - 2.4771
     - 10.4
   * - ss_cold
     - 2.5179
     - 61.0
     - 2.5523
     - 2.4811
     - 5.8
   * - ff_hot
     - 2.5265
     - 64.2
     - 2.5737
     - 2.4735
     - 14.0

Over 20 mismatch samples at ff_hot the peak was 2.5706 to 2.5778 V and the time to 1%
10.8 to 18.8 us. The release bench keeps the trim at mid code, so each sample regulates
with its amplifier's raw offset (2.500 to 2.506 V), which is worse than a calibrated
macro. With the 1 us edge the delay reads 143 to 195 ns, because VOUT crosses the trip
more slowly, and the peak is lower (2.5703 V at ff_hot). These figures are from
``signoff sim signoff/kilvane.toml release --samples 20`` on the circuits of commit
3920434, OTA and trim DAC extracted. The ``make check`` run of 18403ce gave the same row
figures.

Near the trip the boost's switch conducts in part, so the detector and the boost also
form a continuous loop through the lag node, with more gain than the main loop. In the
release runs it acts only in the chatter's last cycles. When the main loop aims above the
trip, as with the planted crossed comparator, this loop holds VOUT at the trip.

A boost of twelve units (24 uA) was tried to shorten the chatter. At ff_hot it settled in
7.2 us, but at tt the operating point failed and at ss_cold the transient stopped with a
time step too small at 5.5 us after the release, both reported at VREF, which reaches the
lag node through the calibration switches. The boost stays at four units, which converged
in every run here.

The release and stability benches were also run at four crossings with the 100 ns edge
and at 10 uA and 10 mA, and ``make crossings`` now runs the release at every crossing
(``doc/crossings.rst``). The weakest sink is at ss, 2.9 V and 105 C, where it carries
10.4 mA and the release settles in 17.3 us with a peak of 2.5705 V. At ff, 3.6 V and
-40 C it carries 22.1 mA and the dip is deepest, 2.4702 V. The peak was 2.5556 to
2.5708 V and the time to 1% 7.2 to 17.3 us over the four, and the least phase valley
10.99 degrees (ff, 2.9 V, 105 C, 10 uA).

The bench finds the trip in the same instance as the release. It forces VOUT up through
1 mOhm in 1 mV steps and takes the level where the sink passes 1 mA. The sweep starts 2 mV
above the regulated level, because Newton's method failed where the forced output
crossed that level (tt, 2.50225 V, a time step too small in the DC sweep).

Proportional overshoot sink
---------------------------

The comparator sink met the release rows, but after every fast release it chattered. At
ff_hot with the 100 ns edge VOUT swung between 2.474 and 2.574 V for 11 to 14 us. A
60 ns comparator with no hysteresis drove 18 mA into 10 nF, so each cycle overshot the
trip both ways by the delay times VOUT's slope, while the pass device kept sourcing for
up to 14 us. ``circuits/overshoot_sink.sp`` now holds a proportional shunt whose current
follows VOUT above a set point, and a pull on OUT that acts only while the sink conducts.

The sink is a loop of its own on the output capacitor, so its transfer was budgeted before
it was sized:

.. list-table::
   :header-rows: 1

   * - Point
     - Target
     - Drawn (forced current, probe decks of the sink alone)
   * - Idle, VOUT at its highest regulated level (2.505 V)
     - at most 100 nA at ff_hot
     - 14 nA at ff_hot, below 0.1 nA at tt and ss_cold
   * - Onset, 100 nA
     - above the worst regulated level and the soft start's end
     - 2.514 V (ff_hot), 2.525 V (tt), 2.528 V (ss_cold)
   * - 1 mA
     - -
     - 2.560, 2.553 and 2.548 V
   * - 10 mA
     - within the 2.59 V peak budget
     - 2.610, 2.586 and 2.579 V
   * - Gain from VOUT to the sink's gate
     - 8 or more
     - 15 to 30 between 1 and 10 mA
   * - Crossover with 1 and 10 mA forced
     - near 8.5 MHz at 10 mA
     - 1.4 to 4.0 MHz, phase margin 60 to 88 degrees
   * - Detector poles
     - above the crossover at every point
     - node A, the copy's diode and the gate, 6 to 25 MHz at 10 mA

These figures are from probe decks of the sink alone with the bias cell and the divider,
VOUT swept or forced, at tt, ss_cold and ff_hot. The onset at ff_hot lies only 9 to
12 mV above regulation. The soft start used to end at 2.520 to 2.526 V there, at the
onset, and now ends within 6 mV of 2.5 V (next note). At ff_hot the static 10 mA point misses
the 2.59 V budget by 20 mV. On a release the pull cuts the pass device before the sink
needs all of it, so the release peak holds (below).

The detector is a PMOS pair of FB against VREF_SINK on diode loads, each with a
cross-coupled device at 0.7 of its size. The cross pair raises the gain about threefold
and leaves a dead zone below the set point in which node A carries almost no current, so
the second stage, the gate drive and the pull all rest at nanoamperes. Eight input units
on FB against five and a half on VREF_SINK place the dead zone's edge about 20 mV above
regulation at VOUT. The second stage copies 1.4 times node A's current into a PMOS diode,
and forty times that current flows into the sink's gate through 21 kOhm. The resistor
makes the gate voltage follow the copied current linearly, so the sink's own subthreshold
region costs no gain, and it puts the gate's pole near 25 MHz. Both mirrors of the second
stage are cascoded from VREF_SINK, because at rest they would otherwise carry leakage with
up to 3.58 V across them at ff_hot (``stress``). The detector draws its 2 uA tail at rest
and the second stage grows from nanoamperes to about 100 uA with the sink's current.

The sink's transfer is not as steep as the budget asked. At the 2 uA tail the detector's
first node cannot have both the gain and the bandwidth that a 66 mV window and an
8.5 MHz crossover need. Every attempt that steepened it lost the margin at 10 mA (table
below). The margin is held instead, and the pull does the rest of the work on a release:
it lifts OUT, and through the follower the pass gate, while VOUT is above the set point.
The pull is a copy of eight times the second stage's current, fed through an NMOS whose
gate is on VIN. That device stops the pull where OUT reaches VIN less an NMOS threshold
with body effect, which lies near OUT's light-load level at every corner, so that neither
OUT nor the lag node winds up. Without it the same pull lifted OUT to 3.05 V at ff_hot.

.. list-table::
   :header-rows: 1

   * - Attempt (probe decks, forced 1 and 10 mA; ``release`` at ff_hot, 100 ns edge)
     - Outcome
   * - Two stages, a resistor from the mirror output to a replica of the second stage's
       threshold (1.4 MOhm)
     - Phase at the crossover -126 to -175 degrees: the resistor's own capacitance puts
       the first node's pole near 1 MHz. Dropped
   * - Cross-coupled loads at 0.9, second stage ratio 40 to 80
     - 1 to 10 mA within 5 to 15 mV, but crossover 5 to 11 MHz and phase -180 to -240
       degrees. Dropped
   * - Cross-coupled loads at 0.7, tail boosted by a copy of the second stage
       (0.5 and 1 copy)
     - 10 mA at 2.58 to 2.59 V, but the margin at 10 mA fell to -3 to 9 degrees.
       Dropped
   * - Cross-coupled loads at 0.7, copy of 1.4, no boost, pull of one copy into OUT
     - Margin 59 to 87 degrees. Release peak 2.603 V at ff_hot (sink 6.6 mA). Pull made
       stronger
   * - Pull of eight and sixteen copies straight into OUT
     - Peak 2.598 and 2.598 V, but OUT wound up to 3.06 V and VOUT dipped to 2.485 V.
       The stop device was added
   * - Pull of eight copies with the stop, set point lowered from 8:5 to 8:5.5 units
     - Peak 2.578 V, dip 2.496 V, no pulse, within 1% in 11.1 us. But VOUT regulated
       2.6 mV low at tt and 3.8 mV low at ff_hot: near the dead zone's edge the second
       stage carries a few nanoamperes, and eight copies of it flowed into OUT
   * - Pull fed from a replica of the sink at 1/150, half the replica's current
     - Peak 2.582 V, dip 2.498 V, no pulse, within 1% in 17.5 us, and VOUT regulates at
       2.5024 V as before. Kept

The margin is judged by the sink bench in four states. With 1 and 10 mA forced into
VOUT the main loop turns the pass device off, the pull has no gain, and the detector's
break gives 71 and 74 degrees at tt. With the main loop aimed 30 mV above the sink's set
point at 10 uA it gives 52 degrees at tt but only 15.4 at ss_cold. At 10 mA, where the pull reaches the pass device at
its full gm, the sink and the pull cross near 9 MHz with -48.6 degrees at the detector's
break and -52.7 at the pull's (``signoff sim`` of ``sink`` at tt). That state is what an
offset beyond the trim's reach would leave, and it stays listed in ``signoff/pending``.
Three attempts were made on it:

.. list-table::
   :header-rows: 1

   * - Attempt (``sink`` at tt, state 4)
     - Detector break (deg)
     - Pull break (deg)
   * - Pull of eight copies of the second stage's diode
     - -35.7
     - -
   * - Pull from the sink's replica, half the replica's current (kept)
     - -48.6
     - -52.7
   * - Pull from the sink's replica, an eighth of its current
     - -14.7
     - -20.4

The weakest pull tried still has more loop gain through the pass device than the sink itself,
so a pull that keeps its effect on a release cannot hold this state's margin. The next
revision should take the pull's gain down as the pass device's current rises (a pull
on the lag node, whose capacitor slows it, rather than on OUT) and judge both.

The release and the sink were also run at three crossings on commit 19bff3b
(``signoff sim`` with ``--at``, 100 ns edge). At ss, 2.9 V and 105 C the full release
peaked at 2.581 V and settled in 26.8 us, the longest seen, and the sink held 1 and 10 mA
forced at 2.563 and 2.613 V with 77 and 86 degrees. At ff, 2.9 V and 105 C the peak was
2.584 V and the dip 2.498 V. At ff, 3.6 V and -40 C the peak was 2.555 V. No partial
release pulsed or dipped below 2.502 V.

Phase margin lost to the pull's stop device
--------------------------------------------

The ``make check`` run of commit 7227b22 gave 50.39 degrees at 10 mA at ss, 3.6 V and
-40 C, against 52.62 before the proportional sink, and 51.49 at ss_cold against 53.85.
The pull's stop device, drawn at 8 um with its gate on VIN, conducts while the pull is
idle, so its channel, its drain and the pull's drain all hung on OUT, which has no
capacitance to spare at the 10 mA crossover. At the minimum width of 1 um the same bench
reads 52.37 degrees (2 um: 52.05), and the release at ff_hot with the 100 ns edge is
unchanged (peak 2.581 V, dip 2.498 V, ``signoff sim`` of ``stability`` and ``release``).

Soft-start end at ff_hot
------------------------

Over 20 samples at ff_hot the soft start ended 20 to 26 mV above 2.5 V and relaxed over
about 15 us, at the overshoot sink's threshold. At release the lag node is preset to VPH,
the pass-off level. While the ramp charges the output, the error amplifier is saturated
and holds OUT well below the lag node, and the charging current through Rp drags Cp down
by 0.39 to 0.43 V at every corner. The preset lies 0.60 V above the lag node's final
10 uA level at ss_cold and 0.48 V at tt, but only 0.28 V at ff_hot, so there Cp ended about
0.13 V low. With a gain of about 13 from VOUT to OUT, VOUT then sat about 20 mV high
until Cp recovered (Rp Cp about 11 us). The bypass of the soft-start resistor accounts for
0.4 mV of it.

``circuits/cal_switches.sp`` now generates OUT's light-load level from a replica of the
pass device at its 35 uA density stacked with a replica of the follower, and holds the
lag node at it while RUN is high and SS_BYP low. The replica draws 4 uA only during the
soft start. The VPH preset is unchanged. Every attempt was a ``signoff sim`` run of
``startup`` at the corner named, with the comparator sink up to attempt 11:

.. list-table::
   :header-rows: 1

   * - Attempt
     - Peak (V)
     - Outcome
   * - None (ff_hot, tt, ss_cold)
     - 2.5218, 2.4995, 2.4962
     - Start-up 21.7, 25.7 and 27.0 us
   * - Soft-start resistor doubled, or halved (ff_hot)
     - 2.5292, 2.5389
     - The sink fired once (9.2 and 17.4 mA). Dropped
   * - Lag preset 0.15 V higher, or lower (ff_hot)
     - 2.5164, 2.5271
     - Confirms the lag node's level as the cause
   * - 40 pF more on the lag node during the soft start
     - 2.5068 (ff_hot)
     - About 28,000 um2, and the ss_cold error rose from 4.0 to 5.7 mV. Dropped
   * - Lag preset held two cycles into RUN (logic change)
     - 2.5150 (ff_hot)
     - Dropped
   * - Lag node preset to the replica and held there
     - 2.5028, 2.5010, 2.5011
     - Inrush 10.8 to 17.1 mA. Dropped
   * - VPH preset, then held at the replica until the bypass
     - 2.5029, 2.5012, 2.5011
     - Kept. Start-up 23.4, 24.3 and 25.9 us

With the proportional sink the kept change gives a peak of 2.5018 to 2.5057 V and a
start-up time of 23.2 to 23.6 us over 20 samples at ff_hot, and the sink's current
during the start-up stays below 68 nA. At ss_cold the light-load error had carried about
3.8 mV of VOUT still rising when it was read, and over 20 samples it is now 1.56 to
3.83 mV. Two costs remain. The pass current in the 2 us after release rises to 12.0 mA at
tt and up to 15.5 mA over the ss_cold samples, which the current limit's floor must clear.
With 10 mA of load from time zero the hold at the light-load level then missed the
start-up row at tt (Start-up into 10 mA).

``t_step_10mv_us``, from the 10 uA to 10 mA step to VOUT within 10 mV of its heavy-load
level, is 25.2 us at tt, 19.7 at ff_hot and 25.9 at ss_cold. The lag branch's doublet
sets it: after the step OUT falls about 0.45 V while Cp keeps its charge, and the error
that this leaves decays with Rp Cp.

Current limit and retry
-----------------------

The limit compares a mirror of the buffer's sense diode with one 2 uA bias unit. The
mirror is drawn with a 7 um channel against the diode's 1 um, so it carries about a
seventieth of the sense current, and it meets the reference at 17.2 mA of pass current at
tt, 18.1 mA at ss_cold and 16.7 mA at ff_hot (``limit`` bench, commit e097a6c). A cascode
with its gate on VBP keeps both mirror devices near 2 V while the comparison node sits at
VIN below the limit. Above the limit a 160 um PMOS pulls the pass gate up. In a short the
follower sinks about 1.2 mA from the gate at ff_hot, less the sense current fed back, so
the pull must source up to about 0.9 mA. The pull acts on the pass device's side of the
gate, so that a break of the main loop at the gate leaves the limit's loop closed.

The limit's loop was judged where only it opens, at the pull device's gate, which the core
brings out as the port pair LIMIT_DRIVE and LIMIT_PULL. The ``limit`` bench holds the
short for the operating point and injects a voltage and a current there, as the stability
bench does at the main loop's breaks. A 4.5 pF capacitor from the comparison node to VIN
makes the dominant pole. The margin is 86.0 degrees at tt, 87.9 at ss_cold and 84.4 at
ff_hot, and 84.8 to 87.6 at four crossings (slow at 3.6 V and -40 C, fast at 2.9 V, slow
at 2.9 V and 105 C, fast at -40 C), and once the flag has risen the pass current settles
without any rebound at all seven (``limit`` bench, commit e097a6c).

The logic retries as the datasheet describes. At ff_hot the pass current in a retry
reaches the limit only about 3 us after READY has risen, because OUT comes down from its
high preset through the lag branch, so READY is high for about 3 us of each retry period
while the output is still shorted. The datasheet says so, since the logic has no
power-good input that could hold READY. With the limit at 17 mA the input current
averages 6.7 mA at tt, 7.4 mA at ss_cold and 8.6 mA at ff_hot over a 50 us short, and the
output is within 1% 6.8 to 19.0 us after the short is removed at 80.5 us (``short``
bench, commit e097a6c). In each retry OUT falls from its high preset and the pass
current rises past the limit before the 4.5 pF capacitor lets the limit act, to 31 mA
at tt and 39 mA at ss_cold for about 2 us. A limit that acts sooner without undershooting
needs its comparison node held nearer the pull's threshold at rest, which has not been
tried. The soft start's charging peaks at 13.9 mA at ss_cold
(``startup``) and at up to 15.5 mA over the ss_cold samples, against a limit of 18.1 mA
there. The limit's own spread over 20 mismatch samples was about 5% (one sigma) in an
operating-point probe of the first limit, so the two meet only in the far tails. Where
they meet, the limit clips the soft start for less than the four cycles that start a
retry, which only slows the ramp. ``doc/short_sweep.rst`` (``make
short-sweep``) removes the short at eight instants across one retry period at ff_hot, and
at six across the analog restart with CLK stopped after READY. It runs outside CI,
because each run clocks the logic for much of its length and costs 150 to 250
CPU-seconds.

Peak after a short removed within the qualifying cycles
--------------------------------------------------------

With the first limit, near 25 mA, a short removed at ff_hot while LIMIT was high but
before the logic's retry left the pass device at the limit with OUT wound down to 1.37 V,
and VOUT peaked at 2.622 V (removal at 37 us) and 2.624 V (removal during the retry's own
qualifying cycles), with the sink at 11.2 mA. The limit is now near 17 mA, so the pass
device's excess over what the sink carries is about a third of what it was. The same
instants now peak at 2.503 V, because the logic's retry still follows the removal. The
worst case found is an overload that ends before the logic retries: 2.577 V after 1 us,
and 2.592 to 2.598 V after 3 to 5 us, with OUT at 1.6 to 1.8 V and the sink at 7 to
8 mA. That leaves 2 mV below the 2.6 V row with no mismatch sampled, so the row is
met only narrowly. The limit keeps 4.2 mA above the soft start's charging at ss_cold,
which sets how low it can go. A pull that stops OUT winding down while the limit acts
would take more of it.

The lower limit first undershot after the short's first spike, by 3.8% at tt, because the
pass current then falls from 47 mA to a limit that is a smaller part of it, and the
comparison node overshoots. With 2.8 pF it still undershot by 4.5% at the fast, cold
crossing (3.6 V, -40 C, a 59 mA spike), and with 4.5 pF it no longer does. The larger
capacitor delays the flag, to 4.5 us after the short at ff_hot, and in that time at slow,
2.9 V and 105 C the pass current follows OUT and dips 5% before the limit acts. The
ringing figure therefore counts from the flag's rise.

Planted sink fault against the current limit
--------------------------------------------

The first ``make check`` run with the limit in (commit 3d059e2, on a clean clone) failed
its faults check. With the sink's gate on the second stage's diode, the stress bench at
ss_cold and 10 mA found no operating point (gmin stepping, source stepping and the
transient fallback all stopped), so the row gave no value rather than a failing one. The
faulted sink now draws more than the limit lets the pass device deliver, and VOUT sits
near 0.1 V, where the hv devices' first Newton steps diverge. The stress bench gives every
node a 1 TOhm path to ground, as the start-up and disabled benches do, and the faulted
circuit then settles at every corner (VOUT 0.08 to 0.18 V, the sink at 7 to 18 mA, row
``sink_idle`` missed at all six points). The unfaulted figures did not move.

The analog restart took that settling away again. In the ``make check`` run of commit
283ec8c the faulted circuit found no operating point at tt at both loads and at ss_cold
with 10 uA. With LIMIT high the restart's hold and release form a relaxation cycle, so the
faulted regulator has no DC solution at all, and no option of the deck can give it one.
The fault now names ``quiescent_current``: the ``iq`` bench is a transient from enable,
and with the fault it reads 8,928 uA at tt against 100 uA (``signoff sim`` with the patch
applied to a copy of commit 283ec8c). That one run costs about 2 CPU-minutes, against the
10 that the six failing stress runs took. ``iq`` keeps CLK running to the end, because
with CLK stopped after READY the logic no longer retries, the analog restart holds the
pass device off for most of the averaging window, and the faulted input current fell to
17 uA (``.ci/run`` of commit d86a40b), so the fault went uncaught. ``startup`` cannot
take the fault either, because with it READY never rises and the bench gives no figures.

Ringing after a short removed without a retry
---------------------------------------------

Plots of the ``limit`` bench's waveforms from the ``make check`` run of commit d7cfbc0 show
that, when the short is removed with RUN held high, VOUT rings at about 6 MHz for 6 to 8 us
once it has risen past 2.5 V, while OUT swings by up to 0.8 V. The bench now prints
``removal_ring_mv``, the peak-to-peak of VOUT about its 1 us moving average from half a
microsecond after the peak: 12.7 mV at tt, 2.7 at ss_cold and 26.8 at ff_hot, against 0.1
mV or less after a load release. The same burst follows the short with CLK stopped after
READY (``make short-sweep`` on commit 84c5a5f). The pass device still sources the limit
when VOUT arrives, and the sink conducts, which is state 4 of the sink bench, where the
sink and its pull have no margin (``sink_pm_deg``). The burst ends when OUT has come back
up and the pass current has fallen. With the clock running, the logic's retry presets OUT
before the release, and neither the short bench nor the short sweep shows any ringing.
With CLK stopped, the analog restart of the next section now does the same, so the macro
reaches this state only when an overload ends between LIMIT rising and the restart's
hold. The short sweep removes the short there at ff_hot and reads 0.25 mV of ringing at
most. The limit bench holds the restart off (``RESTART_ON`` low), so that it still
measures the state itself. The row ``limit_removal_ringing`` (at most 2 mV) is missed and
stands in ``signoff/pending``. It is mended only with a pull that keeps its margin while
the pass device conducts, the open problem of the sink's states 3 and 4.

Restart without the clock
-------------------------

The retry counts CLK edges, and the datasheet lets CLK stop after READY, as the start-up
bench does to keep its cost down. With CLK stopped, a 50 us short at tt held the pass
device at the limit without a retry (18.9 mA from VIN). OUT and the lag node wound down to
0.04 and 0.08 V, and VOUT peaked at 2.625 V on removal and rang (``short`` bench with
``clock_cycles=32``, commit b8f7e5c). Requiring CLK whenever RUN is high would make every
bench run the clock to its end. A start-up run at tt with the clock running to 115 us took
200 CPU-seconds against 95 with it stopped after 32 cycles, and the start-up bench runs 43
times in CI, which would take CI past its 200 CPU-minute budget. The recovery was
therefore made to work without CLK.

``circuits/restart.sp`` repeats the logic's retry in analog form. A qualifying capacitor
is discharged by a fraction of a bias unit while the limit's flag is high and recharged
when it falls, so a flag held for about 5 us sets the restart. Once set, a second timer
capacitor is pulled to VIN. While it stays above VIN less a PMOS threshold the restart
holds OUT and the lag node at VPH (the pass device off), holds the soft-start node near
ground and opens the soft-start bypass. Once the flag has fallen, a quarter of a bias
unit discharges the timer. The hold ends 8 to 12 us later, and the soft start then ramps
with the lag node at the light-load level, as after calibration, until the timer falls
below an NMOS threshold and closes the bypass 12 to 18 us later. While the short lasts
this repeats.
The logic sees LIMIT through the hold too, so with CLK running it always starts its own
retry, whichever acts first, and READY falls as before. A start-up into a constant 10 mA
load at ss_cold, which no row covers, never raised the flag (the start-up deck run with
ngspice alone, the load at 10 mA from time zero, commit b36e8e0). At rest the qualifying
timer sits at VIN and the wait timer at ground, and the cell draws no current.

.. list-table::
   :header-rows: 1

   * - Attempt (``short`` with CLK stopped, ``signoff sim``)
     - Outcome
   * - Timer charged from a single PMOS of 10 um, then two of 2 um in series, then one
       of 1 by 2 um
     - The regulator's operating point failed (NaN at every node from the first gmin
       step), first with a shorted output and then in the stability bench, in a
       ``.ci/run`` of commit be59704 that was stopped once the failures showed. Each time the weak PMOS source rested at VIN with
       no drain-source voltage. The timer now rests at ground and is discharged by an
       NMOS. Kept
   * - Qualifying timer left floating while the restart is held off
     - The limit bench's operating point with the output shorted failed at ss_cold. A
       PMOS now holds it at VIN while the restart is off. Kept
   * - Both timers at rest as above
     - The ``.ci/run`` of commit 31ad9e8 still lost the operating point in two decks:
       ``sink`` at ss_cold (all four states, so that states 3 and 4 had no set point)
       and ``psrr`` at ff_hot with 2.9 V and 105 C, again NaN at every node. With the
       restart's outputs cut off, removing either its qualifying or its set stage let
       the sink deck converge in 7 s, and so did a smaller gmin. No node of the cell is
       left undefined in that state, so the cause is the enabled macro's nodes held only
       by leakage (between open switches of the calibration path), which leave Newton's
       method on an edge that any added device can tip; a ``release`` run of a trial sink
       (below, Release peak over mismatch) lost one mismatch sample's operating point in
       the same way. Every deck that starts enabled (``sink``, ``psrr``, ``release``,
       ``loadstep``, ``dropout``, ``stability``) now gives each node 1 TOhm to ground
       (``rshunt=1e12``), as the decks that start with EN low do. Kept
   * - Qualified for 4 us, pass device held off by the lag node at VPH
     - At tt an analog retry every 16 us, 10.2 mA averaged, 2.501 V after removal. The
       logic's retry could lose the race while READY stayed high. Qualification made
       longer, then the logic given the hold as LIMIT
   * - Lag node held at the light-load level as soon as the flag rose
     - Clean at tt and ss_cold (2.521 V), but at ff_hot the lag node pulled up to that
       level turned the pass device below the limit. The flag then toggled every 2.6 us
       (18 rises in 50 us) and the restart never set. Dropped
   * - Lag branch opened while the flag is high
     - OUT, unloaded by Rp, fell to ground at once, and the pass current jumped to
       62 mA at ff_hot before the limit caught it. At ss_cold the removal peaked at
       2.604 V. Dropped
   * - Qualified for 5 us, OUT and the lag node at VPH in the hold, LIMIT raised
       through the hold
     - Kept. Figures below

With CLK stopped after READY the input current over a 50 us short is 10.1 mA at tt,
10.3 mA at ss_cold and 10.5 mA at ff_hot, and LIMIT rises three times (twice at ff_hot).
After the removal at 80.5 us VOUT peaks at 2.501, 2.504 and 2.502 V and rings by 0.035 mV
or less. With CLK running the restart never holds (``holds`` = 0), and the short bench's
figures are as before (``make check`` run of commit 283ec8c). ``make short-sweep``
removes the short at six instants across the restart at ff_hot (``doc/short_sweep.rst``).
Each restart starts from the soft start, so the pass current again passes the limit for
about 2 us, 31 mA at tt and 40 mA at ss_cold, as in the logic's retry. The analog restart
costs about 4,100 um2, most of it in the two timer capacitors.

Release peak over mismatch
--------------------------

The ``.ci/run`` of commit 31ad9e8 missed ``release_peak_mismatch``: 2.6061 V in mismatch
sample 3 at ff_hot with the 100 ns edge, against the row's 2.6 V. The restart's and the
limit's devices change the order in which the fixed seed draws each device's mismatch, so
the 20 samples are not those of earlier runs (whose worst was 2.597 V), and the nominal
peak had risen from 2.574 to 2.581 V with the limit's devices on the gate. Over the 20
samples the peak spreads from 2.5665 to 2.6061 V (sigma 12 mV) and follows the sink's
current while regulating: every sample above 2.58 V regulates with the sink at 5 to
16 nA, near its leakage floor, and every sample below 2.575 V with 39 to 275 nA. The sink reaches
10 uA 95 ns after the release in sample 5 (at 2.544 V) and 165 ns after it in sample 3
(at 2.599 V). The detector's offset is only a few millivolts, but it sets how deep node A
sits in the dead zone of the cross-coupled loads, and from deep in it node A has to climb
its whole swing with a current that grows only as VOUT ramps. The peak's spread is that
delay times VOUT's slope, so the architecture's budget (the trip at +3 sigma with the
rise until 10 mA, at most 2.59 V) is not met either: the nominal 2.581 V plus three sigma
is 2.617 V. Attempts, each ``signoff sim signoff/kilvane.toml release --corner ff_hot
--at edge=1e-7 --samples 20`` on a copy of commit 31ad9e8 with the sink changed:

.. list-table::
   :header-rows: 1

   * - Attempt
     - Peak, nominal and over 20 samples (V)
     - Outcome
   * - Loads and copy at four times the area (20/2 um diodes, 14/2 um cross pair)
     - 2.6114; 2.6002 to 2.6313 (sigma 9.8 mV)
     - Offset down, but node A's capacitance slows the detector. Dropped
   * - Loads and copy at twice the area (14/1.4 um)
     - 2.5929; 2.5803 to 2.6160 (sigma 10.8 mV)
     - Dropped, as above
   * - Loads and copy at a quarter of the area (5/0.5 um)
     - 2.5738; 2.5393 to 2.6031 (sigma 18.8 mV)
     - Faster, but the spread grows, and the dip reaches 2.4854 V. Dropped
   * - Loads and copy at half the area (7/0.7 um)
     - 2.5741; one sample's operating point failed (the NaN of the restart's section)
     - Dropped
   * - Tail raised to 3 uA
     - 2.5674; 2.5477 to 2.5930
     - Detector at 3.06 uA at ff_hot, against ``sink_detector``'s 3 uA. Dropped
   * - Tail at 3 uA and the pair at 8 against 6 units
     - 2.5495; 2.5325 to 2.5678
     - The sink conducts 389 nA while regulating at ff_hot, against ``sink_idle``'s
       100 nA. Dropped
   * - Tail raised to 2.5 uA
     - 2.5732; 2.5567 to 2.5986
     - Meets the row by 1.4 mV, but the sink's margin with 10 mA forced (state 2) falls
       to 11.2 degrees at ss_cold, 21.3 at tt and 35.3 at ff_hot, against the row's 45
       (86.4 degrees at ss_cold before). Dropped
   * - A capacitor of 1 pF, then 0.5 pF, from VOUT to node A, to lift it by VOUT's slope
     - 2.6149 and 2.6050; up to 2.6700 and 2.6519
     - The capacitor loads node A more than it lifts it. Dropped

The sink is kept as it was, and ``release_peak_mismatch`` stands in ``signoff/pending``
with its best figure. A detector whose delay does not depend on the depth of its dead
zone (a current, not a voltage, injected by VOUT's slope, or a dead zone made by a
standing offset current in place of the cross-coupled loads) is the next design step.

Stress on the wind-up detector
------------------------------

The first detector's current source had 3.59 V from source to drain at ff_hot while
conducting 0.57 uA, above the 3.3 V that the kit's hv model files allow (``stress`` at
ff_hot). A PMOS cascode with its gate on VBN now takes most of it. The largest steady
drain-source voltage of a conducting device is 3.17 V at 10 uA (the OTA's sink feed) and
2.88 V at 10 mA (the sense copy).

Layout of the OTA and trim DAC
------------------------------

The first layouts failed these rules in the kit's deck, and each was mended in the
layout script:

- M3.d, minimum Metal3 area: a trunk that met only one track was a 0.3 um square. Each
  trunk now runs 0.6 um past its top via, which also leaves room for the label.
- TGO.f, ThickGateOx width: the kit's ring diffusion is 0.3 um wide, and the thick oxide
  grown over it only 0.84 um. The ring diffusion is drawn 0.4 um wide.
- NW.e1, NWell enclosure of the tie: after the previous fix the well grew only 0.77 um
  beyond the ring's centre line. NWell is painted 0.85 um beyond it.
- LU.a in the 60 um tall DAC well: two tie rungs across the well keep every PMOS within
  20 um of a tie.
- Magic reported problems while writing GDS where a ring was narrower than the device
  inside it.
- FOLD_A and FOLD_B coupled by 17.7 fF where their tracks ran side by side. A GND track
  between them brings it to 2.0 fF.

Magic exits 0 after a script error, so the Makefile deletes each GDS before drawing it and
fails when it is missing afterwards.

Wide-line spacing between two wide lines
----------------------------------------

The first wide-line measure took each metal against its own wide part with KLayout's
default shielding, and found no marker for two 0.5 um Metal1 lines 0.20 um apart. The
wide parts' edges lie on the metal's own edges, which shield them from the neighbour.
The measure now runs unshielded, and a test with two wide lines covers it.

Crossing sweep at the passive corners
-------------------------------------

The first ``make crossings`` run stopped ngspice with a fatal error in ``stability`` and
``stress`` at the two passive crossings, because ``sweeps/crossings.toml`` has no row to
give the decks their ``iload``. The sweep now passes the loads for those crossings
itself. The same run also listed every ``sequencer`` row as failed, because the script
took any figure whose name held "error" (``code_error = 0``) for a failed run. It now
looks only for ngspice's and signoff's failure messages. The sweep keeps each run's
result in ``build/crossings``, so a bench can be run again alone, and the table in
``doc/crossings.rst`` was written again from the kept results.

Servos of the model's block benches
-----------------------------------

The first run of ``benches/model_blocks.sp`` found no DC solution at tt: gmin and source
stepping failed and the transient fallback stopped with 'timestep too small'. Each servo
that sets a block's operating point (the pass gate for 10 mA, the follower's input for
zero gate current) integrated its error with a gain of 1e12 V/A, which Newton's method
could not follow from a cold start. The gains are now 1e6 V/A for the 10 mA servo and
1e8 V/A for the light-load ones (at most 1 uA and 10 nA of error), and a ``.nodeset``
starts each servo near the tt point. Every corner then converged in the first gmin
stepping.

Follower current of the buffer
------------------------------

The fit needs the follower's current at each load, and the first deck read it from an
ammeter in the buffer's ground pin, which gave exactly zero. ngspice takes a node named
``GND`` as the global ground inside a subcircuit too, so the cells' ``GND`` ports never
reach the pin they are wired to. The buffer block now has its supply pin apart, and the
follower's current is the supply current less the sense mirror's diode (one sense
current) and the wind-up threshold (0.5 uA).

Model at 2.9 V and 105 C
------------------------

The model bench at ff_hot with ``--at vdd=2.9 --at temp=105``, run to try the model where
the pass device is nearest triode, gave 34.15 dB on the model against 32.05 dB on the
transistors, 2.10 dB apart where the three corners agreed within 0.33 dB. The model took
the sense copy's current as the pass current over the sense ratio, so the copy followed
the pass device's drain-source voltage. Near triode that term is large, and ripple on VIN
reached the pass gate through the sense mirror in the model but not in the circuit, whose
sense device has its own drain. The sense share now follows the channel current alone
(the power law in Vsg), and the same run gave 31.58 dB against 32.05 dB, 0.47 dB apart.

Second pole of the error amplifier
----------------------------------

The amplifier's transconductance with its output held lags more steeply than one pole: the
phase at 1 MHz puts the pole at 43 MHz, and the phase at 10 MHz puts it at 15 MHz (tt,
OTA extracted). The model has one pole, so it is fitted at 1 MHz, where the 10 mA
crossover lies. The model's loop therefore reads optimistic above a few megahertz, and the
rejection records above 4 MHz say so.

Clock-gating check on the strobe
--------------------------------

The flow's timing reports held no clock-gating check for the strobe's AND gate. OpenSTA
infers one only where the gated clock reaches a register's clock pin, and the strobe
drives the output port alone. ``flow/constraint.sdc`` sets the same check as a data check
from the gate's clock pin to its enable, with multicycle settings that put setup on the
next rising edge and hold on the falling edge that launches ``strobe_gate``. Slow corner
setup slack 499.5 ns, fast corner hold slack 0.18 ns (``logic_flow`` run of the logic as
built here).

Unknown outputs in Icarus
-------------------------

In Icarus 13 ``$isunknown`` of a concatenation (``{a, c}``) returns 1 even when every bit
is known, so a reset test built on it would count known outputs as unknown. The benches
test for X with ``^{...} === 1'bx`` instead. A copy of the logic with ``code`` left out of
the reset, run through the bench, gave 75 unknown outputs.

Simulation cost of the start-up bench
-------------------------------------

CI took about 256 CPU-minutes, and about 60% of it went to the 43 runs of ``startup``
(three corners and 20 mismatch samples at each of ss_cold and ff_hot). The bench's clock
ran to the end of the 115 us run, and each of its edges is a breakpoint at which ngspice
cuts the time step. The bench now stops CLK low after 32 cycles, at 32 us, which the
datasheet allows once READY is asserted. READY rises at 27.5 us at every corner and
sample, because the logic counts cycles from the synchronised EN, so the clock still runs
through calibration, release and soft start with four cycles to spare. The start-up
figures fail when READY rises after the clock's last edge, so a longer sequence cannot
pass unnoticed. In ``signoff sim`` runs of ``startup`` on commit 3dda2f0 with and without
the clock stop, a run at tt took 131.5 CPU-seconds in place of 218.0, and every printed
figure at tt, ss_cold and ff_hot agreed to four digits.

ngspice caps the step at TSTEP when no TMAX is given, so ``tran 10n 115u`` never steps
more than 10 ns. With the clock stopped, a TMAX of 500 ns took a run at tt to about
95 CPU-seconds. It moved the output error by at most 16 uV (3.9975 against 3.9812 mV at
ss_cold), inside what reltol allows on a 2.5 V node, and left the start-up time and peak
unchanged to four digits. Figures read on the soft-start ramp itself moved more, because
they sample a fast edge at a fixed time (VOUT 15 us after enable, 38.2 against 43.4 mV at
tt), and no row reads them. ``iq`` takes the same TMAX, which cut its run at tt from 160
to 134 CPU-seconds and moved no figure by more than half a unit in the fourth digit.
``reenable`` keeps its 10 ns cap, because the same TMAX moved its output at release by
about 1%. The release deck steps at most 200 ns and starts its release at 10 us.

The crossed comparator, the first planted fault, was caught by ``regulates_tt`` until
the overshoot sink came in. With every trial decided the wrong way the search ends at
code 31, the loop aims about 37 mV high, and the sink's boost then holds VOUT at its
trip, 2.516 V at tt, inside the row's limits. The fault now names ``output_error``, which
it fails at every corner (18.0 to 20.8 mV, ``startup`` with the patch applied; 33.0 to
36.4 mV in the ``make check`` run of d7cfbc0, with the current limit in).

The ``make check`` run of commit 7227b22 used 234.8 CPU-minutes, over the budget of 200.
The run of d7cfbc0, with the short and limit benches added and nothing else running on the
machine, used 166.5, and that of 902f9b5 157.1. Alone, a start-up run at tt took 95 CPU-seconds, while in the earlier
run, with eight runs at once, one took about 180, so the figure moves with the load on the
host. The offset bench's sweeps now take coarser steps with wider fine windows, which left
every printed figure at tt unchanged and took its run from 57 to 50 CPU-seconds.

With the current limit, the sink's changes and the analog restart, the ``.ci/run`` of
commit e53f538, with nothing else running, used 215.9 CPU-minutes in 33.3 minutes. A
start-up run at tt now took 125 CPU-seconds alone and 149 in CI. Switching off the
restart took it only to 128 seconds, and a two-resistor divider in place of the 63 rppd
units to 116, so no one block carries the rise. ``rusage`` on the first 12 us of the
start-up deck gave 82% of the time to loading the devices' equations, with 3.5 Newton
iterations per time point, and 98% of the time points fall within 25 ns after a clock
edge while the clock runs. Slower edges on CLK (20 ns) and on the logic's outputs (10 ns)
did not change the run's time. These changes followed, and each left every printed figure
within a unit of the fourth digit, except where given:

- ``startup`` and ``reenable`` stop CLK after 29 cycles, one cycle after READY, which the
  datasheet allows. Each idle cycle after READY still cost about 130 time points. Alone
  at tt, a ``reenable`` run fell from 234 to 147 CPU-seconds and a ``startup`` run from
  125 to 102.
- ``loadstep`` takes a TMAX of 50 ns. Its 5 ns TSTEP had capped every step, and a run at
  ff_hot fell from 73 to 13 CPU-seconds, with the undershoot at 142.41 mV against 142.31.
- The overshoot sink's planted fault names ``quiescent_current`` (one ``iq`` run)
  instead of six ``stress`` runs (above, Planted sink fault against the current limit).
- ``signoff run`` takes at most six cores. Eight start-up runs at once took 117
  CPU-seconds each and six took 110, against 102 alone, and in the ``.ci/run`` of commit
  d86a40b a start-up run at tt took 127, so that run used 212.1 CPU-minutes in 32.8
  minutes although each run's own work had fallen.

Joining the extracted cells' parallel fingers into one device each, as the schematic
draws them, was tried and dropped. Magic extracts one device per finger, so the trim DAC
simulates as 78 devices and the OTA as 56, where their schematics have 50 and 26. Joined,
a start-up run at tt took 94 CPU-seconds and an offset run 27 in place of 64, and the
figures at tt agreed to the fourth digit. But with the OTA joined the stability bench
lost its operating point at tt and ss_cold, and with the trim DAC alone joined it lost
it at four of the twelve cold, high-supply crossings (``.ci/run`` of commit 9245b51).
That run also drew new mismatch samples, because the draws follow the device count, and
in them the release's dip at ff_hot fell to 2.4893 V in one sample against the row's
2.49 V, and four samples of the release peak exceeded 2.6 V (2.6082 V at most). The
dip is therefore as close to its limit as the peak is, and a resampling can miss it.

Thinner sweeps on the offset bench (2 mV, 100 uV, then 5 uV in a 1.2 mV window) made a
run slower, 87 against 64 CPU-seconds, because the wider steps cost more Newton
iterations each, and were dropped, as was the code change by ``alter`` in place of
``alterparam`` and ``reset``, which saved nothing.

The ``.ci/run`` of commit fbc865a (four sign-off runs at once, clean clone, empty HOME)
used 287.3 CPU-minutes (user 284.8, sys 2.5) in 77.3 minutes, over the budget of 200, and
failed on ``psrr_hot_low_supply`` at ff_hot (no operating point with the load shares of
Start-up into 10 mA); the run of 6e44487 failed the same row at ff_hot and ss_cold. From
the run folders' times the 46 start-up runs of fbc865a took 170 CPU-seconds each on
average, against 124 to 127 in CI in the session that landed 93cc704. The load shares
are not the cause: with four runs at once, the start-up deck at tt of that run took 157
CPU-seconds, the same deck of commit 93cc704 151, and with the shares' timer or the shares
left out 144 and 151. The same deck took 110 CPU-seconds with six runs at once in the
session that landed 93cc704, so this host ran about 37% slower here. The three start-ups
into 10 mA add about 9 CPU-minutes at that rate. No ``.ci/run`` of the commit that took
the shares out was made in this session.

Drawn power stage
-----------------

The pass device, the buffer, the divider and the compensation are drawn by Magic scripts
in the style of the OTA's (``layout/``), and each passes DRC in the kit's deck, LVS, and
one row of its own (``signoff/pass_device.toml``, ``buffer.toml``, ``divider.toml`` and
``compensation.toml``). The regulator's rows still simulate these four blocks as
schematics with the estimated wire loads, for the reasons at the end of this section.

.. list-table::
   :header-rows: 1

   * - Cell
     - Size
     - Row alone
     - tt
     - ss_cold
     - ff_hot
   * - pass_device
     - 108.7 x 117.7 um
     - pass over sense current, 95 to 105
     - 100
     - 100
     - 100
   * - buffer
     - 33.2 x 70.3 um
     - sense mirror gain, 0.95 to 1.2
     - 1.080
     - 1.054
     - 1.097
   * - divider
     - 372.7 x 43.1 um
     - FB over VOUT, 0.5069 to 0.5089
     - 0.50794
     - 0.50794
     - 0.50794
   * - compensation
     - 185.9 x 297.7 um
     - capacitance at LAG, 35 to 45 pF
     - 40.0
     - 44.0
     - 36.0

The pass array is five rows of 10 um fingers. Each row holds four pass segments of 24 or
25 fingers with three one-finger slots between them, and a one-finger dummy at each end
with all its terminals on VIN. The five sense fingers take the slots at the centre and at
the four corners of a rectangle about it, so they share the array's centroid, and each
has its own diffusion, because a sense finger that shared a contact with a pass finger
would make a device from SENSE to VOUT. Each row's gate track is strapped at every fourth
finger and fed from Metal3 trunks at both ends of the array, and the hold switch sits
beside the left trunk. VIN and VOUT run on Metal2 over each row, then on eleven 8 um
Metal3 stripes to a 24 um Metal3 bar for each net.

The buses are sized for the limit's 40 mA against the maximum current densities of the
SG13G2 process specification (section 2.15, for 105 C): 2 mA per um of width on Metal2 to
Metal5, 1 mA per um on Metal1 above 0.36 um, 0.3 mA a contact and 0.4 mA a via. Each
24 um bar carries 48 mA, a margin of 1.2, each stripe 16 mA against its share of 8 mA
(VOUT) or 6.7 mA (VIN), and each finger's Metal1 column 0.36 mA against 0.16 mA. The
pass current at the start of a short reaches 48 mA at tt for about 0.3 us, which equals
the bars' rating, and no rule for short pulses was checked. The cell has no substrate
ring outside its well, because the subcircuit has no ground port, and the macro's
assembly must give it one.

The buffer's follower has its own well, tied to GATE, 28 um from the VIN well. Each
sense mirror is one six-finger device, a dummy, A B B A and a dummy, with the dummies on
the pair's diode node so that LVS drops them. The mirror gain is above 1 because the
NMOS mirror's drain sits about 1.7 V above its diode. The schematic gives the same
figures.

The divider is one row of 65 rppd units at a 5 um pitch: a dummy, then lower and upper
units alternating, then a dummy, so that both strings are centred on the middle unit and
a gradient along the row moves both alike. The row is long and thin (8.6 to 1); two rows
about one centre would make it squarer. Magic writes rppd and rhigh without the EXTBlock
layer, and rhigh without nSD, so ``layout/mark_resistors.py`` adds them to the GDS after
Magic, from each resistor cell's pSD.

One MIM may cover at most 5625 um2 (SG13G2 layout rules, section 6.11, MIM.g), so the
40 pF lag capacitor, four 81.4 um squares in the schematic, is drawn as nine 54.25 um
units, and LVS joins the parallel units to the same area within 0.1%. The schematic keeps
its four instances, because each MIM instance draws its own mismatch value, and a
different count would redraw every mismatch sample of the regulator's rows. Rp and Rz are
drawn as straight rhigh segments in series (four of 48 um and two of 50.5 um). The
switch and resistor rings leave about 160 x 90 um empty beside them, which a second
column would take back.

A planted fault ties one sense finger's drain to VOUT in the pass device's script, and
LVS finds the sense copy at 40 um in place of 50.

The extracted cells are not yet in the regulator's rows. Magic extracts one device per
finger, so the pass device alone would add 514 devices to the 420 of a start-up run, and
device evaluation is most of each run's time (Simulation cost of the start-up bench).
Joining the fingers, as the schematic draws them, is the way to keep CI within its
budget, but joined fingers of the OTA lost operating points there, and every change of
the device count redraws the mismatch samples, in which ``release_dip_mismatch`` missed
once. Both must be settled before the rows can take the drawn power stage, and the wire
loads in ``circuits/regulator_core.sp`` stay until then.

Start-up into 10 mA
-------------------

The start-up row holds over the load range, but ``startup`` started into 10 uA only. Into
250 Ohm from time zero (``startup_time_10ma``, ``signoff sim`` runs of commit 93cc704 with
the bench's new load) VOUT reached 1% 40.68 us after EN at tt, 38.37 at ss_cold and 39.03
at ff_hot. Through the soft start the lag node was held at OUT's light-load level, which
at tt lies 0.56 V above OUT's 10 mA level, so Rp carried about 2 uA into OUT, which the OTA
sinks only with an input error: VOUT ended the soft start 86 mV low (the stability deck
with SS_BYP held low, ``vout_op_v`` 2.4142 V) and, once the bypass released the lag node,
crept up with Rp Cp (11.4 us). At 1 mA the same tail gave 27.99 us.

The first run of the new case failed in its figures: ``startup`` judged a step by whether
LOAD's largest and least values differed, and ngspice wrote the constant 10 uA load as
0.01 and 0.0099999999999. The figures now take a run whose LOAD moves by no more than
0.1% as a start-up alone, and a test feeds that rounding.

A look at the waveforms of the kept circuit (``signoff sim`` runs of ``startup`` on commit
9e7825d): into 10 mA VOUT rises without a reversal after 30 us at every corner, so the
miss is a slow tail and not ringing.

A block of load shares (``circuits/lag_track.sp``, commits f66e1f8 to 6e44487) added a
1:1 copy of the buffer's sense diode current into the pass replica's node and a 1:5 copy
into the follower replica's, switched on by an analog timer 4.7 to 6.4 us after RUN and
off at the bypass. It met the row, but the ``make check`` run of fbc865a found no
operating point for ``psrr_hot_low_supply`` at ff_hot (2.9 V, 105 C), and with a nodeset
on VOUT and the wind-up node in the supply-rejection deck the run of 6e44487 found none at
ff_hot and ss_cold at that supply and temperature (the first operating point converged,
the one of the AC analyses did not). The block was taken out, and the row stands in
``signoff/pending`` with the figures above. Each attempt below is a run of the start-up
deck of a ``signoff sim`` run folder at the corner named, with the subcircuits swapped, heavy being
250 Ohm from time zero and light the bench's 10 uA; start-up times are from EN.

.. list-table::
   :header-rows: 1
   :widths: 40 40 20

   * - Attempt
     - Result
     - Outcome
   * - Replica fed with 11.2 (8) times the sense current, no timer
     - tt heavy 23.5 (24.0) us, light 23.2 (23.3) us; input current after release 30.2
       (29.7) mA heavy, 25.2 (24.6) light
     - Inrush above the current limit. Dropped
   * - As above (8 times) with the share's gate filtered (1 MOhm and 3 pF or 1.5 pF)
     - tt heavy 24.1 (24.0) us, 14.3 (16.6) mA; light peak 2.5106 (2.5087) V, the lag node
       released about 50 mV below OUT
     - The fixed 4 uA and the share both feed the pass replica at light load. Dropped
   * - Hold ended 2.5 us after RUN (an ideal source in place of a logic signal)
     - heavy 33.9, 37.6 and 29.9 us (tt, ss_cold, ff_hot); light at ff_hot 30.4 us, peak
       2.526 V
     - Light-load overshoot near the sink's threshold. Dropped
   * - Five times the sense current, lag node held through 100 kOhm (50 kOhm), no timer
     - heavy tt 25.3 (24.7) us, 17.3 (21.0) mA; ss_cold 26.6 (26.4) us, 17.8 (19.1) mA;
       light peak at ff_hot 2.5177 (2.5121) V
     - Inrush at the limit. Dropped
   * - Timer, then five times the sense current, eight times less 4 uA, or eight times
       less 40 uA, through 100, 100 or 30 kOhm
     - heavy 22.8 to 26.6 us at every corner, inrush as before; light peak at ff_hot 2.5173,
       2.5158 and 2.5036 V; the soft-start operating point at 10 mA failed with 40 uA off
     - The shares followed the end of the ramp at light load. Dropped
   * - Timer, then eight times the sense current less 5 uA, through 100 kOhm (60 kOhm)
     - heavy tt 26.0 (25.1) us, light peak at ff_hot 2.5048 (2.5039) V; the soft-start
       operating point at 10 mA failed for shares of 2 and more (and of 10 through
       30 kOhm), converged at 1 and 0.1; at 1 (1.5) heavy tt 28.8 (28.0) us
     - Dropped for the operating point
   * - Timer, shares of 1 and 0.2 straight into the replica, lag node held as before
     - heavy 27.77, 26.59 and 32.00 us; light 23.87, 25.69 and 22.16 us, peaks 2.5034,
       2.5034 and 2.5046 V; input current after release unchanged
     - Met the row; taken out for the supply-rejection operating point at 2.9 V and 105 C

The shares close a positive loop through the replica: OUT, the pass current, LIGHT, the
lag node and, through Rp, OUT again. Opened alone at the shares' gates, with the main loop
closed, its gain is at most 0.095 at tt, 0.20 at ff_hot and 0.054 at ss_cold (at 10 mA,
near 1 MHz), so it cannot ring by itself. The main loop in the soft-start state with the
shares on (the stability deck with SS_BYP held low, a parameter that went out with the
block) has 53.3, 53.5 and 49.0 degrees at 10 mA
(tt, ss_cold, ff_hot) and 70.5, 64.6 and 73.3 at 10 uA; at 3.6 V and -40 C, 53.5 and 66.1
at tt, 52.5 and 64.2 at ss_cold, 50.0 and 67.5 at ff_hot. These are ``signoff sim`` runs
of the working tree on commit 93cc704, as are the start-up figures of the last attempt.
With the share at 1:1 the hold level still lay 0.2 V above OUT's 10 mA level at ff_hot.
Release at ff_hot with the 100 ns edge, mismatch samples 1 to 4, gave the same peaks as
before (2.5669 to 2.6061 V), since the block was instanced last and the other blocks kept
their mismatch draws. A next attempt would switch the shares' mirrors off at their gates
rather than at their drains, so that no mirror holds a collapsed drain while regulating,
and run the supply-rejection and stability decks at the 105 C crossings before CI.
