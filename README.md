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

The table below is the last `signoff run signoff/channel.toml`, on the extracted gm_driver and tank_core with the schematics of the other cells, from spec/table.md with the netlist of each row added.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Netlist |
|---|---|---|---|---|---|---|---|---|
| 1 when P0, P1, P2, P3 rise in that order in each of 20 output cycles | at least 1 | 1 |  | tt | 1 | 1 | met | extracted core, other cells schematic |
| lowest duty cycle of the four outputs, at half supply, over 20 output cycles | at least 23 | 25.829 | % | tt | 25.829 | 25.829 | met | extracted core, other cells schematic |
| highest duty cycle of the four outputs, at half supply, over 20 output cycles | at most 27 | 25.83 | % | tt | 25.83 | 25.83 | met | extracted core, other cells schematic |
| mean supply power over 20 output cycles, bias reference included | at most 20 | 19.557 | mW | tt | 19.557 | 19.557 | met | extracted core, other cells schematic |
| 1 when every output runs at fin/2, in order, one pulse a cycle, over 20 output cycles after power-up | at least 1 | 1 |  | tt code=0 edge=0 | 1 | 1 | met | extracted core, other cells schematic |
| differential peak-to-peak swing at the divider clock input | at least 0.8 | 0.99888 | V | ss_hot code=3 edge=0 | 0.99888 | 1.9557 | met | extracted core, other cells schematic |
| third harmonic of the differential divider input against its fundamental | at most -35 | -42.93 | dBc | ss_cold code=0 edge=1 | -56.566 | -42.93 | met | extracted core, other cells schematic |
| differential peak-to-peak on the tank from 10 ns to 12 ns after the kick | at most 20 | 8.5932 | mV | ff_cold code=0 | 6.0178 | 8.5932 | met | extracted core, other cells schematic |
| the boosted tank decays at every corner and bank code | at most 20 | 13.48 | mV | ss_cold code=0 | 0.0024262 | 13.48 | met | extracted core, other cells schematic |
| mismatch_division | at least 1 | 0 |  | ss_cold sample 1 | 0 | 1 | missed | extracted core, other cells schematic |
| largest departure of an output's rising edge from its ideal 90-degree place | at most 4 | 180 | deg | ss_cold sample 1 | 6.7321 | 180 | missed | extracted core, other cells schematic |
| model divider-input amplitude against the transistors', 4.8 GHz | at most 10 | 5.636 | % | ff_cold | 0.4866 | 5.636 | met | model against the extracted core |
| additive jitter, 10 kHz to 10 MHz, an estimate from .noise | at most 50 | 17.25 | fs | ss_hot | 8.855 | 17.25 | met (stretch) | model, .noise estimate |
| output edge displacement under 50 mVpp, 50 MHz supply ripple | at most 3 | 10.823 | ps | tt | 10.823 | 10.823 | missed (stretch) | extracted core, other cells schematic |

The table below is the last `signoff run signoff/crossings.toml`, on the extracted gm_driver and tank_core with the schematics of the other cells, from spec/crossings_table.md with the netlist of each row added.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Netlist |
|---|---|---|---|---|---|---|---|---|
| 1 when every output and the gate behind each serializer NAND run at fin/2, in order, one pulse a cycle, over 20 output cycles after power-up | at least 1 | 0 |  | ss_hot_bcs code=0 edge=0 | 0 | 1 | missed | extracted core, other cells schematic |

The table below is the last `signoff run signoff/core.toml`, on the extracted gm_driver and tank_core, from spec/core_table.md with the netlist of each row added.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Netlist |
|---|---|---|---|---|---|---|---|---|
| differential peak-to-peak at the divider clock input, fin = 5.2 - 0.15*(code+edge) GHz, drawn gm driver and tank core | at least 0.8 | 0.99646 | V | ss_hot code=3 edge=0 | 0.99646 | 1.9532 | met | extracted core, divider schematic |
| differential peak-to-peak on the tank 10 ns to 12 ns after a 100 mV differential kick, no input, drawn tank core | at most 20 | 12.003 | mV | ss_cold code=0 | 1.5139 | 12.003 | met | extracted core, divider schematic |

<!-- end of results -->

The tables come from `signoff run` of the three configurations on the final cells, copied by make table, and a clean-clone run of .ci/run on the same cells gave the same figures in 25 min 39 s on 8 cores. The drawn core passes DRC, LVS and extraction, both of its rows are met at every corner and its three planted faults are caught. On the channel, the typical rows (phase order, duty cycle, power), division, the divider input, the third harmonic, ringing, stability and the model's agreement are met at every corner on the extracted core, every run of the four corners settles within 0.42% and every device stays below 1.5 V (make runs, 1.495 V worst). The quadrature error under mismatch at ss_cold is missed (6.7 to 43.6 degrees over the 29 of 40 seeds that divide), and 11 of the 40 seeds leave one output a runt. A redesign of the slices on railed stages of three separate instances at a fanout of 1.2 or less was tried in four forms and not kept. At ss_cold the first stage of that chain rails only from 0.3 V either side of its trip point at 4 V/ns, while a converter within the latch load that keeps the divider's free-running frequency out of the band delivers 0.20 to 0.28 V, and the converter that rails it would take the channel to about 23.5 mW. Both rows are therefore held as out of reach, with the record of each attempt in doc/attempts/ and the bound in doc/failures.rst 8.16. The built slices are those of the fourth attempt with equal phase nets, which removed 3.4 degrees of systematic error (8.17), and the divider's pairs are split into separate instances, which brings its latch crossings inside their 0.7 degree share (4.18).

signoff/crossings.toml, which shares its cells with signoff/channel.toml through signoff/channel.cells.toml, runs the band bench at ss, 1.08 V with bcs passives, at -20 C and 105 C, and holds that the gate behind each serializer NAND switches on every pulse. The channel does not divide there at 105 C at any band edge, because bcs rppd cut the latch swing, and at -20 C the outputs divide but the serializer gates miss pulses at codes 0 and 1 and code 2 edge 0. At the four corners those gates miss pulses at ss_cold code 0 edge 0 and code 1 edge 0 and at ss_hot code 0 edge 0. Four attempts at a mend were not kept (doc/failures.rst 4.19). signoff/pending lists every open row with its figure and reason.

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
