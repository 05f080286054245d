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
  │                             ├─[compensation] Cc+Rz to VOUT, Rp+Cp to VIN
  │                             └─[comparator] against VREF ─[level_down]─► CMP
  └──────────────────────[divider] 31:32 rppd, 100 kOhm ◄───────────────┘

 EN, CLK, CMP ─► kilvane_ctrl (1.2 V logic) ─[level_up]─► switches and trim bits
                             └─► READY, CODE[4:0]
```

At enable the bias starts at once and the logic synchronises EN. Both OTA inputs are tied
to VREF, the pass gate is held at VIN, and a successive-approximation search over the
5-bit trim DAC nulls the OTA's offset, two clock cycles a bit. OUT is then preset high,
the loop is released with a 2 us soft start on INN, and READY rises 12 cycles later.

## Results

Every figure below is from the schematic, as ngspice simulated it at the three corners
(tt at 3.3 V and 27 C, ss_cold at 2.9 V and -40 C, ff_hot at 3.6 V and 105 C) and over
20 mismatch samples where a row asks for them. The table is `spec/table.md` of the
`signoff run signoff/kilvane.toml` inside the `make check` run of commit 4151bfe, made by
`.ci/run` on a clean clone (22.5 minutes on 8 cores, ending SIGNOFF OPEN). The last two rows
are the project's own. Rows marked not measured have no bench yet and are listed in
`signoff/pending` with the rest of the open work.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Output after start-up and calibration, typical | at least 2.475, at most 2.525 | 2.4983 | V | tt | 2.4983 | 2.4983 | met on the schematic |
| Output after start-up and calibration | at least 2.475, at most 2.525 | 2.4958 | V | ss_cold | 2.4958 | 2.4983 | met on the schematic |
| Output error after calibration, 10 uA to 10 mA | at most 10 | 4.1654 | mV | ss_cold | 2.1822 | 4.1654 | met on the schematic |
| Output error after calibration, 20 mismatch samples | at most 10 | 5.1065 | mV | ss_cold sample 17 | 1.0553 | 5.1065 | met on the schematic |
| Phase margin, 10 uA to 10 mA, 10 nF | at least 50 | 58.427 | deg | ff_hot iload=1e-05 | 58.427 | 96.217 | met on the schematic |
| Phase margin, stretch | at least 60 | 58.427 | deg | ff_hot iload=1e-05 | 58.427 | 96.217 | missed on the schematic (stretch) |
| Supply rejection at 100 kHz, 10 mA | at least 30 | 31.945 | dB | ff_hot | 31.945 | 32.617 | met on the schematic |
| Output at 2.9 V supply and 10 mA | at least 2.475 | 2.5008 | V | ss_cold | 2.5008 | 2.5008 | met on the schematic |
| Enable to output settled within 1%, calibration included | at most 40 | 28.665 | us | ff_hot | 25.265 | 28.665 | met on the schematic |
| Peak output during start-up | at most 2.6 | 2.5225 | V | ff_hot | 2.496 | 2.5225 | met on the schematic |
| Input current at no load | at most 100 | 68.549 | uA | tt | 68.549 | 68.549 | met on the schematic |
| Error-amplifier offset before calibration, mean and three sigma | at least -12, at most 12 | 3.6708 | mV | tt, 3sigma of 20 samples | -3.1698 | 3.6708 | met on the schematic |
| Trim reach on each side, input-referred | at least 12 | 16.69 | mV | ss_cold | 16.69 | 23.39 | met on the schematic |
| Model against transistors, supply rejection at 100 kHz | at most 3 |  | dB |  |  |  | not measured |
| Self-checking logic bench failures | at most 0 |  |  |  |  |  | not measured |
| Outputs unknown after reset | at most 0 |  |  |  |  |  | not measured |
| Worst setup and hold slack, slow and fast corners | at least 0 |  | ns |  |  |  | not measured |
| Routing and DRC violations of the logic | at most 0 |  |  |  |  |  | not measured |
| Undershoot, 0.1 to 5 mA step with a 1 us edge | at most 100 | 143 | mV | ff_hot | 43.292 | 143 | missed on the schematic (stretch) |
| Output with EN low and no load | at most 0.1 | 0.014937 | V | ff_hot | 7.5292e-09 | 0.014937 | met on the schematic |
| Output error after EN is dropped and raised with VOUT charged and 1.5 mA load | at most 10 | 3.448 | mV | ss_cold | 1.925 | 3.448 | met on the schematic |

![Start-up at tt: enable at 1 us, search, release, 10 uA and then 10 mA](doc/startup_tt.png)

## Running it

These commands need the tools of this machine: ngspice 45, Icarus Verilog, Tcl with
tcllib, the IHP SG13G2 PDK under `PDK_ROOT`, gnuplot for the plot, and `signoff`, the
project's sign-off command (read `signoff help`). Only a run that ends SIGNOFF PASS is
signed off. A run that ends SIGNOFF OPEN has met every row that is not in
`signoff/pending`.

The main job is the whole-circuit start-up at tt: the logic runs in ngspice through
d_cosim, calibrates, releases the loop at 10 uA and then takes a 10 mA step. It writes
`build/startup_tt.png` with VOUT, GATE, OUT and the trim code.

```
make startup
```

What CI runs: build the logic, run the project's own tests, run `signoff run` on each
configuration in `signoff/`, and print the open items.

```
make check
```

One bench at one corner, while working:

```
make sim BENCH=stability CORNER=ff_hot
```

## Layout of the project

| Folder | Contents |
|---|---|
| `circuits/` | one SPICE subcircuit a block, `regulator_core.sp`, `regulator.sp` and `kilvane.sp` above them |
| `rtl/` | the sequencer and offset search, `kilvane_ctrl.sv` |
| `benches/` | ngspice decks and the Tcl scripts that read their waveforms |
| `lib/` | the Tcl measurements that the benches use |
| `tests/` | tests of the measurements, the sequencer's quick check, and planted faults |
| `signoff/` | the sign-off configuration, the locked limits and the open items |
| `doc/` | the design review, the design notes and the start-up plot |

`doc/startup_tt.png` is generated by `scripts/plot_startup.tcl` from the waveforms of
`signoff sim signoff/kilvane.toml startup --corner tt`, the run that `make startup` makes.
