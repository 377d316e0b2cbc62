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

Every figure below comes from the schematic, with junction areas and estimated wire loads, at the typical corner (tt, 1.2 V, 27 C, Cd 50 fF). Each was made by one bench run, `signoff sim signoff/pixel.toml BENCH --corner tt`, on the netlists of this revision. Noise figures are estimates from `.noise`, since ngspice devices are silent in transient.

| Row | Limit | Figure | Bench |
|---|---|---|---|
| 1 ke hits in adjacent crossings, empty crossings silent, 600 e threshold | 0 errors | 0 errors | `hits` |
| 1 ke hit in the crossing after a 20 ke hit | 0 errors | 0 errors | `recovery` |
| Krummenacher return ramp, steepest compare phase | 130 e | 81.4 e | `recovery` |
| Rise time, 10 to 90 %, 750 e | 10 ns | 5.24 ns | `rise` |
| ENC, 1 MHz to 1 GHz at the follower output | 120 e rms (stretch 90) | 83.1 e rms | `noise` |
| Phase margin of the amplifier loop, Cd 0 to 100 fF | 55 deg | 64.4 deg | `loop` |
| Phase margin of the compensation loop, Cd 0 to 100 fF | 55 deg | 165.7 deg | `loop` |
| Threshold dispersion, 30 mismatch samples | 90 e rms (stretch 50) | 62.1 e rms | `threshold` |
| Threshold shift with 0.5 nA leakage at 60 C | 100 e | 2.2 e | `leakage` |
| Power at 40 MHz | 25 uW | 24.04 uW | `power` |
| Bias settled after the end of a 1 us supply ramp | 2 us | 1.17 us | `startup` |

At tt the `hits` bench finds the 600 e switching point at a `vth` of 26.0 mV. The block benches give these figures at tt.

| Block | Figure | Value |
|---|---|---|
| comparator | offset at a `vth` of zero | 3.49 mV (259 e) |
| comparator | `vth` for a 600 e switching point | 35.8 mV |
| comparator | decision time, 1 ke at a 600 e threshold | 6.82 ns after the hit starts |
| comparator | margin to the flip-flop edge | 4.27 ns |
| comparator | `az1` and `az2` switch resistance at the zero point | 5.4 kOhm, 19.0 kOhm |
| comparator | stage 2 zero moved by a 1 ke crossing | 0.02 mV |
| bias | Krummenacher tail current | 2.40 nA |
| bias | core current, `vbp` and `vbn` branches | 0.249 uA, 0.309 uA |
| bias | CSA baseline `vbl` | 0.503 V |
| follower | gain, output level, time constant | 0.847, 0.199 V, 2.32 ns |

`make check` runs the rows over the three corners (tt 1.2 V 27 C, ss_cold 1.08 V -30 C, ff_hot 1.32 V 60 C) and leaves each row's worst figure in `build/signoff/pixel/spec/table.md`. The worst figures of its run on this revision, from the schematic, are below. Rows that hold at tt alone are in the table above.

| Row | Limit | Worst figure | Corner |
|---|---|---|---|
| 1 ke hits in adjacent crossings | 0 errors | 0 errors | every corner |
| Krummenacher return ramp | 130 e | 109.1 e | ff_hot |
| Rise time | 10 ns | 6.24 ns | ss_cold |
| ENC | 120 e rms (stretch 90) | 91.1 e rms | ff_hot |
| Phase margin of the amplifier loop | 55 deg | 63.7 deg | ff_hot, Cd 0 |
| Phase margin of the compensation loop | 55 deg | 164.8 deg | ss_cold, Cd 100 fF |
| Threshold shift with 0.5 nA leakage at 60 C | 100 e | 3.5 e | ss_cold |
| Bias settled after the supply ramp | 2 us | 1.59 us | ss_cold |

The layout, the Python model, the logic and its flow are not built yet. Every row that is missed or not built is listed in `signoff/pending`, and `doc/design_notes.rst` keeps the design failures met so far.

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

You need ngspice 45, the IHP SG13G2 kit under `PDK_ROOT`, GNU make, and the sign-off command `signoff`, which the project needs and does not contain. The kit's standard-cell transistor netlists and its ngspice models are used as installed.

Run every bench of the channel once at the typical corner and print its figures:

```
make sim
```

Run the whole sign-off over every corner and mismatch sample, as CI does:

```
make check
```

`make check` prints `signoff/pending`, runs `signoff run signoff/pixel.toml` and fails unless its last line is `SIGNOFF PASS` or `SIGNOFF OPEN`. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands on the pending list.

## Layout of the project

| Folder | Contents |
|---|---|
| `netlist/` | one SPICE subcircuit a file, `pixel_channel.spice` above the leaves |
| `bench/` | ngspice testbenches |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `tests/faults/` | planted faults, each a deliberate test bug applied to a copy |
| `doc/` | design review table and design notes |
