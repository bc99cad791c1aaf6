# Two-tone intermodulation

This page is written by benches/records.py from the output of `make im3` and `make im3-transistor`.

The input current source of the filter carries two tones of 7.5 uA peak each, in the test environment of the trim testbench (the mixer source of 200 kOhm and 0.2 pF a side, and the next-stage load at the output). Each band has its own pair of tones on a common base frequency, so that one base cycle holds whole cycles of both tones and of the third-order products 2f1-f2 and 2f2-f1.

| band | f1 (MHz) | f2 (MHz) | 2f1-f2 (MHz) | 2f2-f1 (MHz) | base (kHz) | settling (us) | window (us) |
|---|---|---|---|---|---|---|---|
| wide | 2 | 2.2 | 1.8 | 2.4 | 200 | 5 | 5 |
| narrow | 0.4 | 0.44 | 0.36 | 0.48 | 40 | 25 | 25 |

The window is the last base cycle of the transient, after the settling time. IM3 is the larger of the two products relative to the smaller of the two output tones, extracted by secleap/intermod.py. The model runs at its own best code in each band at each corner.

## Model at the locked corners

Run on 2026-12-22 with `make im3`, which executes the command below. Every figure comes from the model, whose parameters are taken from block simulations of the schematic of ota, capbank, bias, and the extraction of every drawn cell (integrator1).

    signoff sim benches/records.toml im3 --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0 -j 3 --out build/records/im3

Every corner ran. The worst IM3 in the wide band is -56.0 dBc, at ff_cold. The worst IM3 in the narrow band is -56.3 dBc, at ff_cold.

| corner | band | code | cutoff (MHz) | tone 1 (uA) | tone 2 (uA) | 2f1-f2 (dBc) | 2f2-f1 (dBc) | IM3 (dBc) |
|---|---|---|---|---|---|---|---|---|
| tt | wide | 6 | 10.092 | 7.303 | 7.301 | -61.0 | -58.5 | -58.5 |
| tt | narrow | 6 | 2.028 | 7.271 | 7.265 | -61.3 | -58.9 | -58.9 |
| ss_cold | wide | 3 | 10.022 | 7.294 | 7.290 | -62.2 | -59.7 | -59.7 |
| ss_cold | narrow | 4 | 1.987 | 7.274 | 7.267 | -62.2 | -59.8 | -59.8 |
| ss_hot | wide | 0 | 9.868 | 7.247 | 7.243 | -61.4 | -59.0 | -59.0 |
| ss_hot | narrow | 0 | 2.005 | 7.218 | 7.210 | -61.8 | -59.4 | -59.4 |
| ff_cold | wide | 15 | 10.223 | 7.348 | 7.347 | -58.4 | -56.0 | -56.0 |
| ff_cold | narrow | 15 | 2.037 | 7.315 | 7.309 | -58.7 | -56.3 | -56.3 |
| ff_hot | wide | 11 | 9.929 | 7.308 | 7.308 | -60.1 | -57.6 | -57.6 |
| ff_hot | narrow | 10 | 2.016 | 7.268 | 7.261 | -60.6 | -58.2 | -58.2 |

![IM3 of the model at every corner, and the output spectrum at tt in the wide band](im3.png)

## Transistor point

Run on 2026-12-22 with `make im3-transistor`, which executes the command below. The point is taken in the wide band at tt only, and the narrow band and the other corners are not run on the transistors. The transistor filter is ramped up from a zero supply over 1 us, and the tones start at 5 us, after start-up. Its code is the transistor filter's best wide-band code, which the same run finds from the ac response at every code. The model runs at the same code in the same run, from block simulations of the same netlists. Netlists used: schematic of ota, capbank, bias, and the extraction of every drawn cell (integrator1).

    signoff sim benches/records.toml im3_transistor --corner tt --samples 0 -j 1 --out build/records/im3_transistor

| filter | code | tone 1 (uA) | tone 2 (uA) | 2f1-f2 (dBc) | 2f2-f1 (dBc) | IM3 (dBc) |
|---|---|---|---|---|---|---|
| transistors | 6 | 7.363 | 7.361 | -62.7 | -60.2 | -60.2 |
| model | 6 | 7.303 | 7.301 | -61.0 | -58.5 | -58.5 |

The transistor filter's cutoff at code 6 is 10.061 MHz. Its IM3 lies 1.6 dB below the model's at the same corner and code.
