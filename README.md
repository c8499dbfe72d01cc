# katydid-quad

katydid-quad is the quadrature lane clock of a multi-lane serial-link chip on IHP SG13G2. It receives the PLL's 4.8 GHz differential clock, carries it 3 mm across the chip on a TopMetal2 pair by CML inductive-peaking delivery, and gives a quarter-rate serializer four 2.4 GHz phases of 25% duty cycle. The delivery ports the bypass-mode distribution of Tian et al., "A Low Spur and Low Jitter Quadrature LO-Generator Using CML Inductive Peaking Technique for WLAN Transceiver" (Electronics, 2021, section 3.3), from 55 nm CMOS to sg13_lv MOS at 1.2 V. Every block is a hand-written SPICE subcircuit on the kit's devices, rppd resistors and cap_cmim capacitors. The gm driver and the tank core are drawn in Magic by the scripts in layout/, and every sign-off run simulates their extracted netlists. The inductors are lumped models with a Q of 10 at 4.8 GHz, outside the drawn core.

## Block diagram

```
 near end                                        |  far end
 INP/INN -> receiver -> gm_driver ==== 3 mm TopMetal2 pair ====> tank_core -> divider -> pulse_buffer x4 -> P0..P3
            (CG, LC)    (open drain)     line_tm2                (cascode,     (two CML    (CML to CMOS,
                                                                  bank, -gm)    latches)     next AND NOT after)
                                                                  + inductor_ct (three taps, to VDD)
 IBIAS -> bias (diodes, replicas) ---- 300 uA across the 3 mm ---> bias_far (diode, replicas)
                                                                  B1 B0 -> bank code
```

## Results

<!-- results: written by make table -->

The table below is the last `signoff run signoff/channel.toml`, on the extracted gm_driver and tank_core with the schematics of the other cells, as copied to spec/table.md.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| 1 when P0, P1, P2, P3 rise in that order in each of 20 output cycles | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| lowest duty cycle of the four outputs, at half supply, over 20 output cycles | at least 23 | 25.812 | % | tt | 25.812 | 25.812 | met on the schematic |
| highest duty cycle of the four outputs, at half supply, over 20 output cycles | at most 27 | 26.887 | % | tt | 26.887 | 26.887 | met on the schematic |
| mean supply power over 20 output cycles, bias reference included | at most 20 | 19.361 | mW | tt | 19.361 | 19.361 | met on the schematic |
| 1 when every output runs at fin/2, in order, one pulse a cycle, over 20 output cycles after power-up | at least 1 | 1 |  | tt code=0 edge=0 | 1 | 1 | met on the schematic |
| differential peak-to-peak swing at the divider clock input | at least 0.8 | 1.0038 | V | ss_hot code=3 edge=0 | 1.0038 | 1.9909 | met on the schematic |
| third harmonic of the differential divider input against its fundamental | at most -35 | -41.417 | dBc | ss_cold code=0 edge=1 | -65.998 | -41.417 | met on the schematic |
| differential peak-to-peak on the tank from 10 ns to 12 ns after the kick | at most 20 | 9.3957 | mV | ff_cold code=0 | 6.5625 | 9.3957 | met on the schematic |
| the boosted tank decays at every corner and bank code | at most 20 | 19.142 | mV | ss_cold code=0 | 2.6898 | 19.142 | met on the schematic |
| mismatch_division | at least 1 | 0 |  | ss_cold sample 2 | 0 | 1 | missed on the schematic |
| largest departure of an output's rising edge from its ideal 90-degree place | at most 4 | 180 | deg | ss_cold sample 2 | 5.1448 | 180 | missed on the schematic |
| model divider-input amplitude against the transistors', 4.8 GHz | at most 10 | 6.02 | % | ff_cold | 0.3657 | 6.02 | met on the schematic |
| additive jitter, 10 kHz to 10 MHz, an estimate from .noise | at most 50 | 18.34 | fs | ss_hot | 9.194 | 18.34 | met on the schematic (stretch) |
| output edge displacement under 50 mVpp, 50 MHz supply ripple | at most 3 | 10.749 | ps | tt | 10.749 | 10.749 | missed on the schematic (stretch) |

The table below is the last `signoff run signoff/core.toml`, on the extracted gm_driver and tank_core, as copied to spec/core_table.md.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| differential peak-to-peak at the divider clock input, fin = 5.2 - 0.15*(code+edge) GHz, drawn gm driver and tank core | at least 0.8 | 0.99667 | V | ss_hot code=3 edge=0 | 0.99667 | 1.9857 | met |
| differential peak-to-peak on the tank 10 ns to 12 ns after a 100 mV differential kick, no input, drawn tank core | at most 20 | 14.963 | mV | ss_cold code=0 | 4.1266 | 14.963 | met |

<!-- end of results -->

The tables come from a clean-clone run of .ci/run, which took 23 minutes on 8 cores. Two later clean-clone runs on another host gave the same figures in every row in 31 min 36 s and 29 min 43 s, so the 30 minutes aimed at hold there without margin (signoff/pending). The drawn core passes DRC, LVS and extraction, both of its rows are met at every corner and its three planted faults are caught. On the channel, the typical rows (phase order, duty cycle, power), division, the divider input, the third harmonic, ringing, stability and the model's agreement are met at every corner on the extracted core, every run settles within 0.62% and every device stays below 1.5 V (make runs, 1.497 V worst). The quadrature error under mismatch at ss_cold misses after five attempts at the slice conversion (5.1 to 47.1 degrees over the 33 of 40 seeds that divide), and 7 of the 40 seeds do not divide in the channel. At ss_cold the 2.4 GHz half period is only 1.7 fanout-of-four inverter delays, so the CMOS stages of the slices run near their speed limit and their delays move with every draw, and resizing them cannot meet the error within the power limit. Both rows are held as out of reach, the division misses being runt pulses from the same phase errors (doc/failures.rst 8.5 and 8.7 to 8.9). signoff/pending lists every open row with its figure and reason.

The datasheet is doc/datasheet.rst and the design note, which says what changed from the published 55 nm design and why, is doc/design_note.rst. The design failures are in doc/failures.rst and the review findings, with the runs that cover them, in doc/design_review.rst.

## Use

A fresh machine needs the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45, Magic, KLayout, Netgen and the `signoff` command. The project needs signoff for its sign-off and does not ship it. Python packages (numpy, scipy, pytest, matplotlib) come from requirements.txt, which .ci/run installs.

| Command | What it does |
|---|---|
| `make sim` | runs the channel at typical (tt, 1.2 V, 27 C, 4.8 GHz, code 2), prints its figures and writes doc/typical_outputs.png |
| `make layout` | draws gm_driver and tank_core with Magic into build/layout/ |
| `make extract` | extracts both drawn cells into build/extracted/, for the review runs |
| `make test` | runs pytest, `signoff run` on each configuration in signoff/ and `make runs` |
| `make runs` | holds every sign-off run's device voltage (stress_v) below 1.5 V and its settling (settle_pct) within 1% |
| `make review` | runs the block-level review decks at their corners and writes build/review/summary.txt |
| `make curves` | sweeps the delivery bench over frequency for each bank code at tt, ss_hot and ff_cold into doc/divider_input_curves.png |
| `make bias-plot`, `make pictures` | write doc/bias_settling_ss_cold.png and the layout pictures doc/layout_*.png |
| `make power` | runs the typical bench's conditions with a supply for each block and prints the power of each (build/power) |
| `make model` | runs the model bench (block runs, model and one channel run) at the four corners |
| `make yield` | draws 2000 samples at 1.08 V from the model's mismatch sensitivities at ss_cold and ss_hot into build/yield/result.txt and doc/yield_quadrature.png |
| `make floor` | runs review/divider_floor.sp for the 40 seeds at ss_cold, whole and with the slices or the divider held at nominal, and prints the latch and output quadrature error of each seed |
| `make rising-path` | runs review/rising_path.sp for the 40 seeds at ss_cold and prints the sigma of each slice stage delay and of each output's path against P0's, with the lowest high and highest low of every slice node |
| `make mismatch-plot` | plots the quadrature error of the 40 seeds of the last sign-off run into doc/quadrature_error_seeds.png |
| `make table` | copies the last sign-off runs' tables into spec/, this README and the datasheet and design note |

Only a last line of SIGNOFF PASS from `signoff run` is a sign-off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which CI prints.
