# katydid-quad

katydid-quad is the quadrature lane clock of a multi-lane serial-link chip on IHP SG13G2. It receives the PLL's 4.8 GHz differential clock, carries it 3 mm across the chip on a TopMetal2 pair by CML inductive-peaking delivery, and gives a quarter-rate serializer four 2.4 GHz phases of 25% duty cycle. The delivery ports the bypass-mode distribution of Tian et al., "A Low Spur and Low Jitter Quadrature LO-Generator Using CML Inductive Peaking Technique for WLAN Transceiver" (Electronics, 2021, section 3.3), from 55 nm CMOS to sg13_lv MOS at 1.2 V. Every block is a hand-written SPICE subcircuit on the kit's devices, rppd resistors and cap_cmim capacitors. The inductors are lumped models with a Q of 10 at 4.8 GHz.

## Block diagram

```
 near end                                        |  far end
 INP/INN -> receiver -> gm_driver ==== 3 mm TopMetal2 pair ====> tank_core -> divider -> pulse_buffer x4 -> P0..P3
            (CG, LC)    (open drain)     line_tm2                (cascode,     (two CML    (CML to CMOS,
                                                                  bank, -gm)    latches)     AND of phases)
                                                                  + inductor_ct (three taps, to VDD)
 IBIAS -> bias (mirror and replicas), feeds every block            B1 B0 -> bank code
```

## Results

<!-- results: written by make table -->
<!-- end of results -->

The rows at typical (phase order, duty cycle and power) are met. The division rows fail at the slow corners, where the pulse slices do not switch, so the mismatch rows fail too. signoff/pending lists every open row with its figure and reason, and every part of the specification not yet built (the model, the drawn core, the planted faults and the datasheet). The design failures met so far are in doc/failures.rst and the review findings in doc/design_review.rst.

## Use

A fresh machine needs the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45 and the `signoff` command. The project needs signoff for its sign-off and does not ship it. Python packages (numpy, scipy, pytest, matplotlib) come from requirements.txt, which .ci/run installs.

| Command | What it does |
|---|---|
| `make sim` | runs the channel at typical (tt, 1.2 V, 27 C, 4.8 GHz, code 2), prints its figures and writes build/plots/typical_outputs.png |
| `make test` | runs pytest and `signoff run` on each configuration in signoff/ |
| `make review` | runs the block-level review decks at their corners and writes build/review/summary.txt |
| `make table` | copies the last sign-off run's table into spec/ and this README |

Only a last line of SIGNOFF PASS from `signoff run` is a sign-off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which CI prints.
