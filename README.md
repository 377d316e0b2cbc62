# pohja-pixel

pohja-pixel is one readout channel of a hybrid pixel detector chip in IHP SG13G2, on 1.2 V sg13_lv devices. A charge-sensitive amplifier with a regulated cascode integrates the electrons of a hit, a Krummenacher network returns its output at a constant current and absorbs the sensor leakage, and a source follower drives an AC-coupled two-stage comparator. The comparator stores a new zero in every 12.5 ns reset phase and compares in the 12.5 ns compare phase after a capacitive threshold step, so the channel has no dead time at the 40 MHz crossing clock. The kit flip-flop latches each crossing's decision. A self-biased reference in weak inversion biases the channel. Each pixel adds a two-bit configuration register in synthesised logic, which masks its hits or connects the chip's calibration line to its injection capacitor through an analog switch.

The datasheet, `doc/datasheet.rst`, gives the ports, the operating conditions, the results and the main curves.

```
 sensor    cal                                              clk   rst_n
   |        |Cinj 11f                                        |      |
   +--------+--> in ->[csa]-- out ->[follower]-> [comparator] ->[dfrbpq]-> hit
   |  Cd, ileak     ^            |                ^   ^  ^        ^
   |               [feedback]<---+              vth  phases       |
   |               Cf, Krummenacher         [phase_gen]<-- clk ---+
   |                                        [bias] -> vbp vbn vkt vbl
```

## Results

Figures for the transistors come from the extracted layout. The whole channel and the injection switch are drawn by the scripts in `layout/`, clean in DRC and LVS, and every channel bench simulates their Magic extraction, with every device, junction and coupling capacitance between blocks. The kit's DRC deck reports nothing for two wide Metal5 plates 0.22 um apart, so `make layout` also checks the wide-metal space rules (M1.e, Mn.e, M1.f and Mn.f) on every drawn block with `layout/wide_space.py`, and fails on any finding; the sign-off's drc check keeps an open `tool:` row for them in `signoff/pending`. The kit cells of the pixel's logic are simulated from the kit's own layouts, extracted. Noise figures are estimates from `.noise`, since ngspice devices are silent in transient.

The worst figures over the three corners (tt 1.2 V 27 C, ss_cold 1.08 V -30 C, ff_hot 1.32 V 60 C) come from one run of `make check` on this revision, which leaves them in `build/signoff/pixel/spec/table.md`.

| Row | Limit | Worst figure | Where | Source |
|---|---|---|---|---|
| 1 ke hits in adjacent crossings, empty crossings silent, 600 e threshold | 0 errors | 0 errors | every corner | extracted |
| 1 ke hit in the crossing after a 20 ke hit | 0 errors | 0 errors | tt | extracted |
| Krummenacher return ramp, steepest compare phase | 130 e | 99.7 e | ff_hot | extracted |
| Rise time, 10 to 90 %, 750 e, Cd 50 fF | 10 ns | 9.25 ns | ss_cold | extracted |
| ENC, 1 MHz to 1 GHz at the follower output, Cd 50 fF | 120 e rms (stretch 90) | 87.9 e rms | ff_hot | extracted |
| Phase margin of the amplifier loop, Cd 0 to 100 fF | 55 deg | 65.1 deg | ff_hot, Cd 0 | extracted |
| Phase margin of the compensation loop, Cd 0 to 100 fF | 55 deg | 163.8 deg | ss_cold, Cd 100 fF | extracted |
| Threshold dispersion, 30 mismatch samples | 90 e rms (stretch 50) | 78.1 e rms | tt | extracted |
| Threshold shift with 0.5 nA leakage at 60 C | 100 e | 6.3 e | ss_cold process and supply at 60 C | extracted |
| Power at 40 MHz, 600 e threshold | 25 uW | 24.35 uW | tt | extracted |
| Bias settled after the end of a 1 us supply ramp | 2 us | 0.84 us | ss_cold | extracted |
| Model S-curve 50 % point against the noiseless switching charge | 40 e | 6.2 e | tt | model and extracted |
| Logic testbench failures and unknown outputs after reset | 0 | 0 | RTL in Icarus | logic |
| Setup slack of the routed logic, slow and fast, 5 % derate | 0 ns | 3.90 ns | slow | routed |
| Hold slack of the routed logic, slow and fast, 5 % derate | 0 ns | 0.137 ns | fast | routed |
| Routing and antenna violations of the routed logic | 0 | 0 | | routed |

The stretch ENC row is met at every corner, and the stretch dispersion row is missed (78.1 e rms against 50 e).

The project adds rows of its own.

| Row | Limit | Worst figure | Source |
|---|---|---|---|
| Return ramp of the amplifier alone, 20 mismatch samples at ff_hot | 130 e | 122.7 e | extracted |
| CSA baseline shift with 0.5 nA at 60 C, 20 samples at ss | 50 mV | 29.4 mV | extracted |
| Bias core current at the end of the start-up run | 0.1 uA or more | met | extracted |
| Bias settled after the end of a 10 ns supply ramp, every corner | 2 us | 1.20 us (ss_cold) | extracted |
| Crossings after a 20 ke hit report nothing, 600 e threshold, Cd 0 and 50 fF, every corner | 0 errors | 0 errors | extracted |
| The same at Cd 100 fF, every corner | 0 errors | 1 error at every corner, missed (pending) | extracted |
| Noise occupancy per crossing at 600 e, every corner | 1e-6 | 7.4e-7 | model |
| Largest threshold dispersion for a matrix-average occupancy of 1e-6 at 600 e, every corner | 70 e rms or more | 19.8 e rms, missed (pending) | model |
| Masked pixel reports none of its 1 ke hits, every corner | 0 errors | 0 errors | extracted |
| Enabled pixel reports a 1 ke step on `cal`, disabled one nothing, every corner | 0 errors | 0 errors | extracted |
| Synthesised logic on the kit's transistor cells, every corner | 0 errors | 0 errors | kit layouts |

At tt the pixel draws 12.83 uW from `vdda` and 11.52 uW from `vddd` (`power`). The earlier split of the logic supply, with the phase generator at 5.50 uW and the comparator's `and2` at 3.82 uW, came from copies of those blocks on supplies of their own, and the bench no longer runs them, because a copy draws its own mismatch sample. The `hits` bench sets the 600 e switching point at a `vth` of 25.2 mV at tt, 14.6 mV at ss_cold and 31.1 mV at ff_hot, for a hit whose charge arrives 1.5 ns after `clk` falls; an earlier hit trips at less charge and needs a higher `vth`.

The model (`model/`) takes its parameters from its own runs of the extracted blocks at each corner and gives these figures, from the `model` bench of that `make check` run.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| ENC at Cd 50 fF, model fit (direct `.noise` integral) | 80.2 e (79.9) | 70.0 e (69.9) | 87.7 e (87.4) |
| ENC terms: white series, 1/f series, parallel | 70.3, 24.5, 29.7 e | 61.8, 21.3, 25.3 e | 74.9, 27.6, 36.2 e |
| amplifier input capacitance from the fit | 78.8 fF | 75.7 fF | 83.0 fF |
| charge gain at the follower output, rise time | 13.00 uV/e, 7.42 ns | 12.23 uV/e, 9.05 ns | 14.14 uV/e, 6.55 ns |
| share of the follower's peak seen at the decision | 0.66 | 0.55 | 0.73 |
| threshold offset of the comparator | 75 e | 114 e | 152 e |
| `vth` for a 600 e threshold, hit 1.5 ns after `clk` falls | 24.7 mV | 14.4 mV | 30.7 mV |
| noise at the decision (amplifier through the comparator, comparator, kT/C) | 114.7 e (98.6, 24.7, 53.1) | 104.4 e (85.0, 20.5, 57.0) | 124.7 e (111.1, 26.5, 49.9) |
| noise occupancy per crossing at 600 e, against 1e-6 | 8.4e-8 | 4.5e-9 | 7.4e-7 |
| largest threshold dispersion for a matrix-average occupancy of 1e-6 at 600 e, against 70 e rms | 52.7 e | 71.0 e | 19.8 e |
| matrix-average occupancy at 600 e with a 78.1 e rms dispersion | 7.6e-6 | 2.1e-6 | 2.3e-5 |
| transistor switching charge at the model's `vth`, agreement | 593.8 e, 6.2 e | not run (tt only) | not run (tt only) |

A matrix with one global threshold averages its noise occupancy over the pixels' threshold dispersion, so the model adds the two in quadrature. The project row `matrix_occupancy` asks for at least 70 e rms of allowed dispersion at every corner and is missed at tt and ff_hot, so it stands in `signoff/pending` until the comparator's noise at the decision comes down. The dispersion that the model takes for the matrix average is `MEASURED_DISPERSION_E` in `model/threshold.py`, which holds 78.1 e rms, the `dispersion` row of the same run.

The block benches give these figures at tt, each from one run of `signoff sim signoff/pixel.toml BENCH --corner tt` on the extracted blocks.

| Block | Figure | Value |
|---|---|---|
| comparator | offset at a `vth` of zero | 1.79 mV (133 e) |
| comparator | `vth` for a 600 e switching point | 47.0 mV |
| comparator | decision time, 1 ke at a 600 e threshold | 7.11 ns after the hit starts |
| comparator | margin to the flip-flop edge | 3.98 ns |
| comparator | flip-flop edge to the `and2` closing | 0.53 ns |
| comparator | `az1` and `az2` switch resistance at the zero point | 5.4 kOhm, 16.9 kOhm |
| bias | Krummenacher tail current | 1.79 nA |
| bias | core current, `vbp` and `vbn` branches | 0.249 uA, 0.309 uA |
| bias | CSA baseline `vbl` | 0.503 V |
| follower | gain, output level, time constant | 0.862, 0.254 V, 2.33 ns |

The comparator bench drives the comparator alone with a bench source that ramps to the follower's full step in 4 ns, so its `vth` for 600 e is higher than that of the whole channel, whose signal at the decision is only part of the follower's peak.

The injection switch (`signoff/injection.toml`) passes 1000 e within 0.02 % and settles in 0.73 ns at worst, and leaks less than 0.02 e when disabled, on its extracted layout. The pixel's logic synthesises to two `sg13g2_dfrbpq_1`, a `nor2b_2`, an `inv_1` and a `buf_1`, and the flow routes it on a block of about 29 x 29 um.

The drawn channel measures 68.0 x 93.3 um (6344 um2), most of it the bias block with its two long poly resistors. `doc/pixel_channel_layout.png` shows it, made by `make plots` from the built GDS.

Each block was also run outside CI at the crossings that the specification's ranges allow (slow devices and cold, fast devices and hot at the low supply, and the passives at the opposite corner from the transistors). `doc/crossings.rst` records the command and the results.

Every row or part that is missed or not built is listed in `signoff/pending`, and `doc/design_notes.rst` keeps the design failures met so far.

## Ports

The product's top is `pixel` (`netlist/pixel.spice`), which holds `pixel_channel`, the `injection` switch and the logic's netlist.

| Port | Direction | Function |
|---|---|---|
| `in` | input | sensor bump, electrons are collected here |
| `cal` | input | global calibration line, passed to the 11 fF injection capacitor when injection is enabled |
| `clk` | input | 40 MHz crossing clock, high for the reset phase |
| `rst_n` | input | reset of the decision flip-flop and the configuration, active low |
| `vth` | input | global threshold voltage for the capacitive step |
| `cfg_clk` | input | configuration shift clock |
| `cfg_in`, `cfg_out` | input, output | configuration chain |
| `hit` | output | decision of the previous crossing, high for a hit, low when masked |
| `vdda`, `vddd` | supply | analog and logic supplies, 1.08 to 1.32 V |
| `vss` | supply | ground |

## Setting up

You need ngspice 45, KLayout with its Python module, Magic and Netgen, Icarus Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts under `FLOW_HOME`, Python 3 with NumPy and pytest (matplotlib for `make plots`), the IHP SG13G2 kit under `PDK_ROOT`, GNU make, and the sign-off command `signoff`, which the project needs and does not contain. The kit's PCells, standard-cell layouts and transistor netlists, its ngspice models and its OpenROAD platform are used as installed.

Build the GDS of every drawn block and of the whole channel into `build/gds/`:

```
make layout
```

Route the pixel's logic with the kit's OpenROAD flow into `build/flow/`, and write its Yosys netlist as SPICE into `build/logic/`, where the transistor benches find it:

```
make flow
```

Run every bench of the channel once at the typical corner and print its figures:

```
make sim
```

Each target builds what it needs first, so `make sim` in a fresh clone draws the layout and runs the flow before its first bench. A GDS or netlist that is newer than its sources is reused. Every target stops and exits non-zero at the first bench that fails.

Run the model at the typical corner, the logic's RTL testbench, and the tests of the S-curve fitter and the model:

```
make model
make logic
make test
```

`make model` exits non-zero while a row of the model misses, which today is the pending `matrix_occupancy` row. `make logic` exits non-zero when the testbench reports any failure. Under sign-off the same testbench prints its failures as the figure `failures = N` and exits 0, so that a failure is judged by its row.

## Fitting a measured S-curve

You can fit an S-curve measured on a chip or a tester from the command line:

```
python3 -m model.scurve tests/cases/scurve_600_110.csv
```

The file is a CSV file with a header row and the columns charge (e), hits and trials, one line a charge step. Lines that begin with `#` are comments. The command prints the 50 % point `q50_e` and the width `width_e`, which is the Gaussian sigma of the threshold noise, both in electrons. A file that cannot be read or fitted gives a message with the file name and the line, and exit status 1.

Run the tests and the whole sign-off over every corner and mismatch sample, as CI does. This is the project's test command:

```
make check
```

`make check` runs the pytest cases, builds the layout and the flow, prints `signoff/pending`, runs `signoff run` on every configuration in `signoff/`, and fails unless the last line of each is `SIGNOFF PASS` or `SIGNOFF OPEN`. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands on the pending list. `signoff/pixel.toml` holds the rows of the specification on the extracted channel with the model, the logic and the flow, `signoff/pixel_channel.toml` checks the whole drawing in DRC and LVS, and each drawn block has a configuration of its own (`signoff/csa.toml` and so on) with DRC, LVS and rows on that block. The run took 17.7 min on 8 cores in a fresh clone. `signoff/pixel.toml` ended in `SIGNOFF OPEN`, with the `matrix_occupancy` and `empty_after_large_hit_100f` rows on the pending list, and every other configuration in `SIGNOFF PASS`.

Run the characterisation sweeps for the datasheet (ENC over Cd 0 to 100 fF, the threshold over Cd, temperature and supply, the threshold at three `vth` values with its slope and offset at every corner, the `hits` pattern at one fixed `vth` from 1.08 to 1.32 V, the model at each corner and a hit's waveform), which record every point in `doc/characterisation.csv`, failures too, and then draw the curves:

```
make characterise
make plots
```

`make characterise` exits non-zero when any point fails. `make plots` runs the sweeps first if they were never run, leaves failed points out of the curves, and fails when a run that a curve needs left no results. To rerun some points alone, give `characterise/run.py` a regular expression on the point's sweep, corner and setting, for example `python3 characterise/run.py --only 'threshold_vth tt'`. The other points of `doc/characterisation.csv` are kept.

The `threshold_vth` points are so far recorded at tt alone (15 and 25 mV, 23.6 e/mV and 97 e at a `vth` of zero), and the `hits_supply` point at 1.08 V alone (no errors at a `vth` of 21.3 mV), on the extracted channel. The other points of these two sweeps are still to be run. Every point in `doc/characterisation.csv`, and the curves drawn from them, were recorded before the follower was resized and the Krummenacher tail lowered, and have not been run again since, so they describe the earlier channel.

Run each block's bench at the crossing corners, outside CI:

```
make crossings
```

## Layout of the project

| Folder | Contents |
|---|---|
| `netlist/` | one SPICE subcircuit a file, `pixel_channel.spice` above the analog leaves and `pixel.spice` at the top |
| `layout/` | klayout.db drawing scripts, one a block and one for the channel, the wide-metal space check and the layout plot |
| `bench/` | ngspice testbenches |
| `model/` | the Python model, its decks and the S-curve fitter |
| `rtl/`, `tb/`, `flow/` | the pixel's logic, its Icarus testbench and its OpenROAD flow |
| `signoff/` | sign-off configurations, the locked limits and the pending list |
| `characterise/` | characterisation sweeps and the datasheet's plots |
| `crossings/` | configuration and script of the crossing runs |
| `tests/` | pytest cases, their inputs in `tests/cases/`, and planted faults in `tests/faults/`, each a deliberate test bug applied to a copy |
| `doc/` | datasheet, design review table, design notes, crossing runs, characterisation results and plots |

## Licence

The project is licensed under the Apache License, Version 2.0, the licence of the IHP SG13G2 kit. `LICENSE` holds its full text.
