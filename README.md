# Kilvane

Kilvane is a 2.5 V low-dropout regulator hard macro on IHP SG13G2 for a microcontroller's
flash and analog supply. It runs from 2.9 to 3.6 V, drives 10 uA to 10 mA into a 10 nF
capacitor, and trims its own error-amplifier offset at every enable. A PMOS source
follower with a current-source load from VIN drives the pass gate. It isolates the gate's
10 pF from the error amplifier and can still lift the gate to within 0.1 V of VIN at light
load and high temperature.

## Block diagram

```
                                   VIN ──────────────┬────────────────────┐
 VREF ─[cal_switches]─ INN ─┐                         │                    │
        soft start, TGs     ├─[ota]─ OUT ─[buffer]─ GATE ─[pass_device]─┬─ VOUT
 FB ──────────────────INP ──┘   │  ▲                  ▲ SENSE (1:100)    │  (10 nF)
  ▲                             │  └─ FOLD_A/B ─[trim_dac]◄─ T[4:0]      │
  │                             ├─[compensation] Rz+Cc, half to VOUT, half to VIN; Rp+Cp to VIN
  │                             └─[comparator] against VREF ─[level_down]─► CMP
  └──────────────────────[divider] 31:32 rppd, 100 kOhm, 2 pF across the upper string ◄┘
        FB, VREF ─[overshoot_sink]─ proportional NMOS from VOUT to GND, and a pull on OUT
        SENSE ─[current_limit]─ pull on GATE above 17 mA ─[level_down]─► LIMIT

 EN, CLK, CMP, LIMIT ─► kilvane_ctrl (1.2 V logic) ─[level_up]─► switches and trim bits
                             └─► READY, CODE[4:0]
```

Assert EN only once VIN is within its operating range: the calibration runs on whatever
supply is present, and a search made while VIN ramps up can keep a wrong trim code. At
enable the bias starts at once and the logic synchronises EN. Both OTA inputs are tied
to VREF, the pass gate is held at VIN, and a successive-approximation search over the
5-bit trim DAC nulls the OTA's offset, two clock cycles a bit. OUT is then preset high,
the loop is released with a 2 us soft start on INN, and READY rises 12 cycles later.
Through the soft start the lag node is held at OUT's light-load level, so a start-up into
10 mA settles within 1% only 40.7 us after EN at tt, against the specification's 40 us
(`signoff sim` run of `startup` into 250 Ohm on commit 9e7825d; listed in `signoff/pending`).

While regulating, the lag branch (Rp and Cp to VIN) gives the loop its light-load margin,
and the Miller branch (Rz and Cc) lowers OUT's impedance near the 10 mA crossover. Half of
Cc returns to VOUT, whose direct path into OUT carries phase at that crossover, and half
to VIN, so that the pass gate follows supply ripple. A 2 pF capacitor across the upper
divider string cancels the string's own pole on FB. The loop is judged where it is opened
at the buffer's input and at the pass gate, whichever margin is smaller. A clamp on OUT,
driven by a copy of the follower's current and on only while RUN is high, stops OUT
winding up towards VIN when a load release turns the pass device off.

The pass device cannot sink current, so an overshoot sink discharges VOUT after a fast
load release. A detector of FB against VREF, with cross-coupled loads that leave it idle
below its set point, drives an NMOS from VOUT to ground whose current grows with VOUT
from about 2.52 V (1 mA near 2.55 V, 10 mA near 2.59 V). While the sink conducts, a copy
of its current lifts OUT, which turns the pass device down, and a stop device ends that
pull near OUT's light-load level so that the loop takes over without winding up. The
detector draws 2 uA at rest, and the sink, its drive and the pull draw nanoamperes until
VOUT rises. It is off while RUN is low.

A current limit holds the pass device near 17 mA in an overload or a short. A mirror of
the sense copy is compared with one bias unit, and above it a PMOS pulls the pass gate up
and the flag LIMIT goes to the logic. Once LIMIT has held for two clock cycles (four in
the soft start), the logic drops RUN, waits 16 cycles with the trim code kept, and runs
the release again, repeating while the short lasts. With CLK stopped after READY, an
analog restart does the same from its own timers: a flag held for about 5 us holds the
pass device off and the soft start discharged until 8 to 12 us after the flag falls, and
then runs the soft start again.

The OTA and the trim DAC are drawn by a Magic script from the kit's device generators
(`layout/`), and every row simulates them as extracted from their layouts. The
calibration logic (`rtl/kilvane_ctrl.sv`) is checked by a self-checking Icarus testbench
and a reset test, and goes through the stock OpenROAD flow on sg13g2_stdcell
(`flow/`). A Verilog-A model (`model/kilvane.va`) is fitted from block simulations at
each corner and compared with the transistors on supply rejection. The user guide and
electrical characteristics are in `doc/datasheet.rst`.

![OTA layout](doc/ota_layout.png) ![Trim DAC layout](doc/trim_dac_layout.png)

## Results

The figures below are from ngspice at the three corners (tt at 3.3 V and 27 C, ss_cold at
2.9 V and -40 C, ff_hot at 3.6 V and 105 C), over 20 mismatch samples where a row asks for
them, and at the crossings that a row names with its own supply and temperature. Every
analog row simulates the OTA and the trim DAC as extracted from their layouts
(capacitance only) and every other block as its schematic; signoff's status column calls
such a mix "on the schematic". The model row compares the Verilog-A model, fitted at each
corner, with the transistors. The logic rows come from Icarus and from the stock OpenROAD
flow, which times its own slow and fast corners. The table is `spec/table.md` of the
`signoff run signoff/kilvane.toml` inside the `make check` run of commit 451509d, made by
`.ci/run` on a clean clone with an empty HOME. Its spec check ended open, because three
rows are missed and stand in `signoff/pending`: the overshoot sink's margin with the main
loop aimed above it (`sink_pm_deg`), the output's ringing after a short removed without
the logic's retry or the analog restart (`limit_removal_ringing`), and the peak after a
release in one of the 20 mismatch samples at ff_hot (`release_peak_mismatch`, 2.6061 V).
That run failed on one planted fault, the lag capacitor returned to ground, whose patch
no longer applied after a comment was added beside the capacitors; the comment went again
in the next commit. The run took 38.6 minutes on 8 cores and used 199.1 CPU-minutes (user
197.8, sys 1.3), without that fault's three model runs and the configurations after
`kilvane.toml` (about 4 more). It ended SIGNOFF PASS for the buffer, the compensation and
the divider. The other planted faults were caught: the crossed comparator inputs by
`output_error`, the strobe gate registered on the rising edge by `logic_failures`, the
overshoot sink's gate wired to its second stage's diode by `quiescent_current`, and the
current limit's mirror drawn at the sense diode's channel length by `limit_current_cold`.
The run of commit d86a40b, with eight sign-off runs at once, used 212.1 CPU-minutes in 32.8
minutes, and CPU time on this host moves by 15 to 25% with the load (design notes,
Simulation cost of the start-up bench). The rows from
"Output with EN low" down are the project's own. The two stretch rows are missed and gate
nothing, and `signoff/pending` lists them with the parts that are not built yet.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Output after start-up and calibration, typical | at least 2.475, at most 2.525 | 2.4998 | V | tt | 2.4998 | 2.4998 | met on the schematic |
| Output after start-up and calibration | at least 2.475, at most 2.525 | 2.4992 | V | ff_hot | 2.4992 | 2.4998 | met on the schematic |
| Output error after calibration, 10 uA to 10 mA | at most 10 | 2.9464 | mV | ss_cold | 0.7516 | 2.9464 | met on the schematic |
| Output error after calibration, 20 mismatch samples | at most 10 | 3.9265 | mV | ss_cold sample 10 | 0.17581 | 3.9265 | met on the schematic |
| Phase margin, 10 uA to 10 mA, 10 nF | at least 50 | 53.344 | deg | ss_cold iload=0.01 | 53.344 | 72.743 | met on the schematic |
| Phase margin, stretch | at least 60 | 53.344 | deg | ss_cold iload=0.01 | 53.344 | 72.743 | missed on the schematic (stretch) |
| Supply rejection at 100 kHz, 10 mA | at least 30 | 36.212 | dB | ff_hot | 36.212 | 37.153 | met on the schematic |
| Output at 2.9 V supply and 10 mA | at least 2.475 | 2.5019 | V | ss_cold | 2.5019 | 2.5019 | met on the schematic |
| Enable to output settled within 1%, calibration included | at most 40 | 25.935 | us | ss_cold | 23.435 | 25.935 | met on the schematic |
| Peak output during start-up | at most 2.6 | 2.5029 | V | ff_hot | 2.5013 | 2.5029 | met on the schematic |
| Input current at no load | at most 100 | 66.87 | uA | tt | 66.87 | 66.87 | met on the schematic |
| Error-amplifier offset before calibration, mean and three sigma | at least -12, at most 12 | 3.9027 | mV | tt, 3sigma of 20 samples | -3.1337 | 3.9027 | met on the schematic |
| Trim reach on each side, input-referred | at least 12 | 16.09 | mV | ss_cold | 16.09 | 22.4 | met on the schematic |
| Model against transistors, supply rejection at 100 kHz | at most 3 | 0.4467 | dB | ff_hot | 0.3499 | 0.4467 | met on the schematic |
| Self-checking logic bench failures | at most 0 | 0 |  | tt | 0 | 0 | met |
| Outputs unknown after reset | at most 0 | 0 |  | tt | 0 | 0 | met |
| Worst setup and hold slack, slow and fast corners | at least 0 | 0.1179 | ns | tt | 0.1179 | 0.1179 | met |
| Routing and DRC violations of the logic | at most 0 | 0 |  | tt | 0 | 0 | met |
| Undershoot, 0.1 to 5 mA step with a 1 us edge | at most 100 | 142.41 | mV | ff_hot | 40.563 | 142.41 | missed on the schematic (stretch) |
| Output with EN low and no load | at most 0.1 | 0.018557 | V | ff_hot | 9.2245e-09 | 0.018557 | met on the schematic |
| Output error after EN is dropped and raised with VOUT charged and 1.5 mA load | at most 10 | 1.6708 | mV | ss_cold | 0.53419 | 1.6708 | met on the schematic |
| Phase margin at 3.6 V and -40 C, the worst crossing, 10 uA to 10 mA | at least 50 | 52.23 | deg | ss_cold iload=0.01 temp=-40 vdd=3.6 | 52.23 | 72.441 | met on the schematic |
| Supply rejection at 100 kHz and 10 mA, 2.9 V and 105 C | at least 30 | 31.991 | dB | ff_hot temp=105 vdd=2.9 | 31.991 | 32.29 | met on the schematic |
| Peak output after a 10 mA to 10 uA release, 1 us and 100 ns edges | at most 2.6 | 2.5811 | V | ff_hot edge=1e-07 | 2.5406 | 2.5811 | met on the schematic |
| Release to output within 1%, 10 mA to 10 uA | at most 40 | 18.36 | us | tt edge=1e-06 | 12.519 | 18.36 | met on the schematic |
| Peak output after a 10 mA to 10 uA release, 100 ns edge, 20 mismatch samples | at most 2.6 | 2.6061 | V | ff_hot edge=1e-07 sample 3 | 2.5665 | 2.6061 | missed on the schematic |
| Release to output within 1%, 100 ns edge, 20 mismatch samples | at most 40 | 19.494 | us | ff_hot edge=1e-07 sample 3 | 9.834 | 19.494 | met on the schematic |
| Lowest output after the peak of a 10 mA to 10 uA release, 1 us and 100 ns edges | at least 2.49 | 2.4983 | V | ff_hot edge=1e-06 | 2.4983 | 2.5048 | met on the schematic |
| Rises of the sink's current through 5 mA after a 10 mA to 10 uA release | at most 1 | 1 |  | tt edge=1e-07 | 0 | 1 | met on the schematic |
| Lowest output after a 10 mA to 10 uA release, 100 ns edge, 20 mismatch samples | at least 2.49 | 2.491 | V | ff_hot edge=1e-07 sample 11 | 2.491 | 2.5025 | met on the schematic |
| Rises of the sink's current through 5 mA after a release, 100 ns edge, 20 mismatch samples | at most 1 | 1 |  | ff_hot edge=1e-07 sample 1 | 0 | 1 | met on the schematic |
| Peak output after a 10 mA to 1 mA or 5 mA release, 100 ns edge | at most 2.6 | 2.5762 | V | ff_hot edge=1e-07 light=1 | 2.5345 | 2.5762 | met on the schematic |
| Release to output within 1%, 10 mA to 1 mA or 5 mA | at most 40 | 10.919 | us | ff_hot edge=1e-07 light=1 | 0.219 | 10.919 | met on the schematic |
| Lowest output after a 10 mA to 1 mA or 5 mA release, 100 ns edge | at least 2.49 | 2.5024 | V | tt edge=1e-07 light=5 | 2.5024 | 2.5039 | met on the schematic |
| Rises of the sink's current through 5 mA after a 10 mA to 1 mA or 5 mA release | at most 1 | 0 |  | tt edge=1e-07 light=1 | 0 | 0 | met on the schematic |
| Overshoot sink's phase margin, the worse of the breaks at its input and its pull, 1 and 10 mA forced and the main loop aimed above it at 10 uA and 10 mA | at least 45 | -100.36 | deg | ss_cold state=4 | -100.36 | 86.429 | missed on the schematic |
| Overshoot sink's current with 10.05 mA forced into VOUT, 10 uA of load and the pass device off | at least 10 | 10.006 | mA | ff_hot state=2 | 10.006 | 10.009 | met on the schematic |
| Overshoot sink current while regulating, 10 uA to 10 mA | at most 100 | 8.9683 | nA | ff_hot iload=1e-05 | 3.5351e-06 | 8.9683 | met on the schematic |
| Overshoot detector's supply current while regulating | at most 3 | 2.0892 | uA | ff_hot iload=1e-05 | 1.9656 | 2.0892 | met on the schematic |
| Least distance of the loop's phase from -180 degrees where the loop gain exceeds 1, 10 uA to 10 mA | at least 10 | 11.432 | deg | ff_hot iload=1e-05 | 11.432 | 55.334 | met on the schematic |
| Phase valley above unity loop gain at 3.6 V and -40 C, 10 uA to 10 mA | at least 10 | 13.382 | deg | ff_hot iload=1e-05 temp=-40 vdd=3.6 | 13.382 | 54.206 | met on the schematic |
| Largest steady drain-source voltage of a conducting MOS device, regulating | at most 3.3 | 3.1662 | V | ff_hot iload=1e-05 | 2.8778 | 3.1662 | met on the schematic |
| N+ areas outside an N-well beyond 20 um of a substrate tie (LU.b), ota and trim_dac | at most 0 | 0 |  | tt | 0 | 0 | met |
| Spaces beside wide lines below the kit's wide-line rules, ota and trim_dac | at most 0 | 0 |  | tt | 0 | 0 | met |
| Pass current at the current limit, VOUT shorted through 0.1 Ohm while regulating | at most 40 | 18.198 | mA | ff_hot | 17.99 | 18.198 | met on the schematic |
| Pass current at the current limit at 2.9 V and -40 C, above 10 mA and the soft start | at least 15 | 18.137 | mA | ss_cold | 18.137 | 18.137 | met on the schematic |
| Input current averaged over a 50 us short, with the logic's retries | at most 20 | 8.5604 | mA | ff_hot | 6.2698 | 8.5604 | met on the schematic |
| Removal of the short to output within 1% | at most 40 | 19.025 | us | ff_hot | 7.895 | 19.025 | met on the schematic |
| Peak output after the short is removed | at most 2.6 | 2.5029 | V | ff_hot | 2.5013 | 2.5029 | met on the schematic |
| Output ringing after the short is removed, peak-to-peak about a 1 us average | at most 2 | 0.014435 | mV | ss_cold | 0.0023065 | 0.014435 | met on the schematic |
| Input current averaged over a 50 us short with CLK stopped after READY, the analog restart alone | at most 20 | 10.519 | mA | ff_hot clock_cycles=32 | 10.116 | 10.519 | met on the schematic |
| Removal of the short to output within 1%, CLK stopped after READY | at most 40 | 17.625 | us | ss_cold clock_cycles=32 | 9.185 | 17.625 | met on the schematic |
| Peak output after the short is removed, CLK stopped after READY | at most 2.6 | 2.5041 | V | ss_cold clock_cycles=32 | 2.5013 | 2.5041 | met on the schematic |
| Output ringing after the short is removed, CLK stopped after READY | at most 2 | 0.034506 | mV | ss_cold clock_cycles=32 | 0.0023698 | 0.034506 | met on the schematic |
| Rises of LIMIT in a 50 us short with CLK stopped, one for each restart of about 14 us, so none chatters | at most 6 | 3 |  | tt clock_cycles=32 | 2 | 3 | met on the schematic |
| Pass current at the current limit with RUN held high, VOUT shorted through 0.1 Ohm | at most 40 | 18.127 | mA | ss_cold | 16.67 | 18.127 | met on the schematic |
| Pass current at the current limit with RUN held high, 2.9 V and -40 C | at least 15 | 18.127 | mA | ss_cold | 18.127 | 18.127 | met on the schematic |
| Phase margin of the current limit's loop, opened at the pull device's gate, VOUT shorted | at least 45 | 84.398 | deg | ff_hot | 84.398 | 87.918 | met on the schematic |
| Output ringing after a 50 us short is removed with RUN held high, peak-to-peak about a 1 us average | at most 2 | 27.175 | mV | ff_hot | 2.7428 | 27.175 | missed on the schematic |
| Largest rebound of the pass current once limited, in percent of the limit | at most 1 | 0 | % | tt | 0 | 0 | met on the schematic |

Each block's shortest bench was also run once at seven corner crossings (slow and cold
at 2.9 and 3.6 V, fast and hot at 2.9 V, slow and hot at 2.9 V, fast and cold at 3.6 V,
and slow and fast transistors with the other extreme of passives), outside CI, by
`make crossings` on commit 7094416. `doc/crossings.rst` holds every figure. That sweep
predates the proportional overshoot sink and has not been run since, so its sink and
release figures describe the earlier comparator sink. No block stopped working there; the
least phase margin is 52.6 degrees (fast, cold, 3.6 V, 10 mA), the least phase valley
11.0 degrees (fast, hot, 2.9 V, 10 uA), the least supply rejection 32.05 dB (fast, hot,
2.9 V), and the largest drain-source voltage of a conducting device 3.17 V (fast MOS with
wcs passives, 10 uA). The proportional sink's release was run at three of the crossings
on commit 19bff3b, with a highest peak of 2.584 V and a longest settling of 26.8 us
(design notes, section Proportional overshoot sink).

The drawn cells, from `signoff run` on their own configurations in the same run:

| Cell | Size | DRC | LVS | Row | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|---|---|
| ota | 84.9 x 74.0 um | clean | match | DC gain, least from OUT = 0.7 V to VIN - 0.8 V (at least 72 dB) | 82.4 dB | 85.8 dB | 76.0 dB |
| trim_dac | 127 x 67.5 um | clean | match | bit 0 current into a folding node at 0.4 V (20 to 40 nA) | 28.1 nA | 27.8 nA | 28.5 nA |
| pass_device | 108.7 x 117.7 um | clean | match | pass over sense current, drains at VIN - 0.3 V, gate at VIN - 1 V (95 to 105) | 100 | 100 | 100 |
| buffer | 32.9 x 70.3 um | clean | match | SENSE current mirrored into GATE, GATE at VIN - 1.5 V (0.95 to 1.2) | 1.080 | 1.054 | 1.097 |
| divider | 372.7 x 43.1 um | clean | match | FB over VOUT at 2.5 V (0.5069 to 0.5089) | 0.50794 | 0.50794 | 0.50794 |
| compensation | 185.9 x 297.7 um | clean | match | capacitance at LAG against VIN at 1 MHz (35 to 45 pF) | 40.0 pF | 44.0 pF | 36.0 pF |

The pass device, the buffer, the divider and the compensation are drawn and checked alone,
but every row of `signoff/kilvane.toml` still simulates them as schematics with estimated
wire loads (design notes, section Drawn power stage).

![Start-up at tt: enable at 1 us, search, release, 10 uA and then 10 mA](doc/startup_tt.png)

## Running it

These commands need the tools of this machine: ngspice 45, Icarus Verilog, Magic,
Netgen, KLayout with its Python module (`PYTHON_EXE`), OpenVAF, the OpenROAD flow scripts
under `FLOW_HOME` with OpenROAD and Yosys, the IHP SG13G2 PDK under `PDK_ROOT`, and
`signoff`, the project's sign-off command (read `signoff help`). Only a run that ends
SIGNOFF PASS is signed off. A run that ends SIGNOFF OPEN has met every row that is not in
`signoff/pending`.

The Debian packages that the scripts use (tcl, tcllib, gnuplot-nox, patch and rsync) are
installed by the `packages` target, which every target that needs them calls first. It
returns at once when dpkg lists every package as installed, and otherwise runs apt-get,
which needs root. On a fresh machine without root, run it once with sudo:

```
sudo make packages
```

The main job is the whole-circuit start-up at tt: the logic runs in ngspice through
d_cosim, calibrates, releases the loop at 10 uA and then takes a 10 mA step. It builds
the logic and the layouts if they are missing, and writes `build/startup_tt.png` with
VOUT, GATE, OUT and the trim code.

```
make startup
```

What CI runs: install the packages, build the logic and the layouts, run the project's
own tests, run `signoff run` on each configuration in `signoff/` (`kilvane.toml` for the
whole regulator, and one configuration for each drawn cell with DRC, LVS and one row), draw `build/startup_tt.png` from the start-up waveforms at tt of that run, and
print the open items. The plot fails if the run left no such waveforms.

```
make check
```

One bench at one corner, while working:

```
make sim BENCH=stability CORNER=ff_hot
```

The layouts, their plots, and the sweep of each block's shortest bench at the corner
crossings, which took 39 minutes here and writes `doc/crossings.rst`:

```
make layout
make layout-plot
make crossings
```

The short bench with the short removed at eight instants across one retry period at
ff_hot, and at six across the analog restart with CLK stopped after READY, which writes
`doc/short_sweep.rst`. It runs outside CI for its cost, and took 10 minutes on 8 cores here
(commit b36e8e0):

```
make short-sweep
```

The datasheet's curves from the transistor benches, and the long records on the fitted
model (trim transfer, rejection spectrum, line and load regulation, phase margin over the
load range), which `doc/model_records.rst` keeps:

```
make plots
make model-records
```

## Layout of the project

| Folder | Contents |
|---|---|
| `circuits/` | one SPICE subcircuit a block, `regulator_core.sp`, `regulator.sp` and `kilvane.sp` above them |
| `layout/` | the Magic scripts that draw the OTA, the trim DAC, the pass device, the buffer, the divider and the compensation, and the KLayout step that marks the poly resistors |
| `rtl/` | the sequencer and offset search, `kilvane_ctrl.sv` |
| `flow/` | the configuration, constraints and script that take the logic through the stock OpenROAD flow |
| `model/` | the Verilog-A model of the regulator |
| `benches/` | ngspice decks and the Tcl scripts that read their waveforms, the model's fitting bench, and the logic's testbench (`benches/logic/`) |
| `lib/` | the Tcl measurements that the benches use |
| `scripts/` | the kit-rule measure (LU.b and wide-line spacing), the crossing sweep, the model records, the datasheet table and the plots |
| `tests/` | tests of the measurements and the fitting, their test inputs (`tests/cases/`), and planted faults |
| `signoff/` | the sign-off configurations, the locked limits and the open items |
| `sweeps/` | the configuration that the crossing sweep uses for passives against transistors |
| `doc/` | the datasheet, the design review, the design notes, the crossings, the model records and the plots |

`doc/startup_tt.png` is generated by `scripts/plot_startup.tcl` from the start-up
waveforms at tt of the `make check` run of commit 451509d; `make startup` draws the same
plot into `build/startup_tt.png` from its own run. The six layout plots in `doc/` (`*_layout.png`) are generated by
`scripts/plot_layout.py` (`make layout-plot`) from the GDS that `make layout` draws.
