Design notes
============

Each entry is a failure met while the regulator was built, with its cause and the change
that removed it, or the reason it stays open. Figures are from the schematic and name the
bench and corner of the ``signoff sim`` run that showed them.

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
the comparator. It stays open. It shows in the output error over the mismatch samples,
which the specification's mismatch row judges.

Operating points reached by the transient fallback
--------------------------------------------------

In the ``make check`` run of commit 4151bfe, ngspice reached the operating point only
through its transient fallback in five ``startup`` runs (ff_hot, mismatch samples 5, 6, 8,
11 and 17) and at 22 points of the ``offset_trim`` DC sweep at ss_cold. Every run went on
to meet its rows, but a latch left metastable by such a start is not exercised the way a
real one is. ``disabled`` and ``reenable`` already start the comparator's latch from an
initial condition; ``startup`` and ``iq`` do not yet, and this stays open.
