# pohja-pixel

pohja-pixel is one readout channel of a hybrid pixel detector chip in IHP SG13G2, on 1.2 V sg13_lv devices. A charge-sensitive amplifier with a regulated cascode integrates the electrons of a hit, a Krummenacher network returns its output at a constant current and absorbs the sensor leakage, and a source follower drives an AC-coupled two-stage comparator. The comparator stores a new zero in every 12.5 ns reset phase and compares in the 12.5 ns compare phase after a capacitive threshold step, so the channel has no dead time at the 40 MHz crossing clock. The kit flip-flop latches each crossing's decision. A self-biased reference in weak inversion biases the channel.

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

Every figure below comes from the extracted layout. The whole channel is drawn by the scripts in `layout/`, clean in DRC and LVS, and every channel bench simulates the Magic extraction of `pixel_channel`, with every device, junction and coupling capacitance between blocks. Block benches simulate the extraction of the blocks that they hold. Noise figures are estimates from `.noise`, since ngspice devices are silent in transient.

The worst figures over the three corners (tt 1.2 V 27 C, ss_cold 1.08 V -30 C, ff_hot 1.32 V 60 C) come from one run of `make check` on this revision, which leaves them in `build/signoff/pixel/spec/table.md`.

| Row | Limit | Worst figure | Where |
|---|---|---|---|
| 1 ke hits in adjacent crossings, empty crossings silent, 600 e threshold | 0 errors | 0 errors | every corner |
| 1 ke hit in the crossing after a 20 ke hit | 0 errors | 0 errors | tt |
| Krummenacher return ramp, steepest compare phase | 130 e | 89.5 e | ff_hot |
| Rise time, 10 to 90 %, 750 e, Cd 50 fF | 10 ns | 8.83 ns | ss_cold |
| ENC, 1 MHz to 1 GHz at the follower output, Cd 50 fF | 120 e rms (stretch 90) | 85.5 e rms | ff_hot |
| Phase margin of the amplifier loop, Cd 0 to 100 fF | 55 deg | 63.2 deg | ff_hot, Cd 0 |
| Phase margin of the compensation loop, Cd 0 to 100 fF | 55 deg | 164.2 deg | ss_cold, Cd 100 fF |
| Threshold dispersion, 30 mismatch samples | 90 e rms (stretch 50) | 63.2 e rms | tt |
| Threshold shift with 0.5 nA leakage at 60 C | 100 e | 7.3 e | ss_cold process and supply at 60 C |
| Power at 40 MHz, 600 e threshold | 25 uW | 24.54 uW | tt |
| Bias settled after the end of a 1 us supply ramp | 2 us | 1.71 us | ss_cold |

The stretch ENC row is met at every corner, and the stretch dispersion row is missed (63.2 e against 50 e). The project adds rows of its own that hold the return ramp and the leakage absorption over 20 mismatch samples on a short bench of the amplifier alone (`ramp`), where the ramp reaches 119.7 e at ff_hot and the CSA baseline moves by 29.2 mV at most with 0.5 nA of leakage at 60 C.

At tt the channel draws 12.66 uW from `vdda` and 11.88 uW from `vddd`. Of the logic supply, the phase generator takes 5.50 uW and the comparator's `and2` 4.03 uW, and the flip-flop with the top-level phase wiring takes the other 2.35 uW (`power`). The `hits` bench sets the 600 e switching point at a `vth` of 21.3 mV at tt, 12.7 mV at ss_cold and 27.5 mV at ff_hot.

The block benches give these figures at tt, each from one run of `signoff sim signoff/pixel.toml BENCH --corner tt` on the extracted blocks.

| Block | Figure | Value |
|---|---|---|
| comparator | offset at a `vth` of zero | 1.79 mV (133 e) |
| comparator | `vth` for a 600 e switching point | 47.0 mV |
| comparator | decision time, 1 ke at a 600 e threshold | 7.12 ns after the hit starts |
| comparator | margin to the flip-flop edge | 3.97 ns |
| comparator | flip-flop edge to the `and2` closing | 0.53 ns |
| comparator | `az1` and `az2` switch resistance at the zero point | 5.4 kOhm, 16.9 kOhm |
| bias | Krummenacher tail current | 1.91 nA |
| bias | core current, `vbp` and `vbn` branches | 0.249 uA, 0.309 uA |
| bias | CSA baseline `vbl` | 0.503 V |
| follower | gain, output level, time constant | 0.852, 0.217 V, 3.25 ns |

The drawn channel measures 68.0 x 93.3 um (6344 um2), most of it the bias block with its two long poly resistors. `doc/pixel_channel_layout.png` shows it, made by `make plots` from the built GDS.

Each block was also run outside CI at the crossings that the specification's ranges allow (slow devices and cold, fast devices and hot at the low supply, and the passives at the opposite corner from the transistors). `doc/crossings.rst` records the command and the results.

The Python model, the pixel's logic and its flow, and the datasheet are not built yet. Every row or part that is missed or not built is listed in `signoff/pending`, and `doc/design_notes.rst` keeps the design failures met so far.

## Ports

| Port | Direction | Function |
|---|---|---|
| `in` | input | sensor bump, electrons are collected here |
| `cal` | input | test pulse, through the 11 fF injection capacitor |
| `clk` | input | 40 MHz crossing clock, high for the reset phase |
| `rst_n` | input | decision flip-flop reset, active low |
| `vth` | input | global threshold voltage for the capacitive step |
| `hit` | output | decision of the previous crossing, high for a hit |
| `vdda`, `vddd` | supply | analog and logic supplies, 1.08 to 1.32 V |
| `vss` | supply | ground |

## Setting up

You need ngspice 45, KLayout with its Python module, Magic and Netgen, the IHP SG13G2 kit under `PDK_ROOT`, GNU make, and the sign-off command `signoff`, which the project needs and does not contain. The kit's PCells, standard-cell layouts and transistor netlists and its ngspice models are used as installed.

Build the GDS of every drawn block and of the whole channel into `build/gds/`:

```
make layout
```

Run every bench of the channel once at the typical corner and print its figures:

```
make sim
```

Run the whole sign-off over every corner and mismatch sample, as CI does:

```
make check
```

`make check` builds the layout, prints `signoff/pending`, runs `signoff run` on every configuration in `signoff/`, and fails unless the last line of each is `SIGNOFF PASS` or `SIGNOFF OPEN`. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands on the pending list. `signoff/pixel.toml` holds the rows of the specification on the extracted channel, `signoff/pixel_channel.toml` checks the whole drawing in DRC and LVS, and each block has a configuration of its own (`signoff/csa.toml` and so on) with DRC, LVS and one row on that block. The run took 8.2 min on 8 cores in a fresh clone.

Run each block's bench at the crossing corners, outside CI:

```
make crossings
```

## Layout of the project

| Folder | Contents |
|---|---|
| `netlist/` | one SPICE subcircuit a file, `pixel_channel.spice` above the leaves |
| `layout/` | klayout.db drawing scripts, one a block and one for the channel |
| `bench/` | ngspice testbenches |
| `signoff/` | sign-off configurations, the locked limits and the pending list |
| `crossings/` | configuration and script of the crossing runs |
| `tests/faults/` | planted faults, each a deliberate test bug applied to a copy |
| `doc/` | design review table, design notes, crossing runs and the layout picture |
