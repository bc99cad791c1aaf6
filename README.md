# secleap

secleap is a fourth-order current-mode leap-frog OTA-C Butterworth lowpass for the I or Q baseband of a multi-standard receiver in IHP SG13G2 at 1.2 V. It takes the differential current of a current-output mixer and delivers the filtered current to the next stage's resistor input. The band pin selects a 10 MHz (wide) or a 2 MHz (narrow) channel, and a 4-bit capacitor trim sets the cutoff against process, supply and temperature. Eight identical fully balanced folded-cascode transconductors with rppd degeneration and resistive-averaging common-mode feedback drive four grounded MIM capacitor banks, and one mirror tree biases them from a 10 uA reference.

```
            ┌─U1d─┐
            ▼     │
 inp/inn ─►[node 1]─U1f─►[node 2]─U2f─►[node 3]─U3f─►[node 4]─U4o─► outp/outn
            ▲              │  ▲           │  ▲           │
            └─────U2b──────┘  └────U3b────┘  └────U4b────┘
```

Each node is a differential capacitor bank with band and trim switches. The units that drive a node form its integrator and share one common-mode loop. U1d damps node 1, the feedback units (U2b, U3b, U4b) read a node and drive the one before it with crossed wires, and U4o is the output stage.

## Results

All figures below come from `signoff run signoff/secleap.toml`, the run that CI makes, over the five corners of the locked limits (tt, ss_cold, ss_hot, ff_cold, ff_hot, at 1.14 to 1.26 V and -40 to 85 C) and ten fixed mismatch seeds at tt. Every figure is from the schematic netlists with estimated wire loads. No figure comes from an extracted layout or from the model, neither of which exists yet.

| row | limit | tt | worst corner | status |
|---|---|---|---|---|
| current gain at 1 MHz (function_tt, function) | -0.5 to 0.5 dB | -0.23 dB | -0.29 dB, ss_hot | met |
| wide cutoff, best code | 9.6 to 10.4 MHz | 9.99 MHz (code 6) | 9.74 MHz, ss_hot (code 0) | met |
| narrow cutoff, best code | 1.92 to 2.08 MHz | 2.02 MHz (code 6) | 2.06 MHz, ff_cold (code 15) | met |
| wide cutoff, code 6 | reported | 9.99 MHz | 8.03 (ss_hot) to 12.79 MHz (ff_cold) | reported |
| narrow cutoff, code 6 | reported | 2.02 MHz | 1.62 (ss_hot) to 2.59 MHz (ff_cold) | reported |
| largest trim step | at most 4 % | 3.42 % | 3.45 %, ff_hot | met |
| passband deviation to 7 MHz | at most 0.5 dB | 0.24 dB | 0.34 dB, ss_cold | met |
| passband deviation, 10 mismatch seeds | at most 0.5 dB | 0.19 to 0.29 dB | 0.29 dB, seed 2 | met |
| attenuation at 20 MHz | at least 21 dB | 25.7 dB | 24.8 dB, ff_cold | met |
| HD3, 1 MHz, 15 uA peak | at most -40 dBc (stretch -46) | -54.9 dBc | -53.0 dBc, ss_hot | met, stretch met |
| dynamic range to 20 MHz | at least 46 dB (stretch 52) | 47.3 dB | 47.0 dB, ff_hot | met, stretch missed |
| headroom at the peak swing | at least 0 mV | 24.7 mV | 16.1 mV, ss_hot | met |
| cmfb phase margin, weakest loop | at least 50 deg | 72.1 deg | 70.7 deg, ff_hot (U4o) | met |
| U4o's cmfb phase margin (own row) | at least 50 deg | 72.1 deg | 70.7 deg, ff_hot | met |
| least output-branch current, 10 mismatch seeds (own row) | at least 3 uA | 11.5 to 13.8 uA | 11.5 uA, seed 1 | met |
| start-up, common modes within 20 mV | at most 20 us | 3.8 us | 4.1 us, ss_hot | met |
| power | at most 7 mW at tt | 2.21 mW | | met |
| model against transistors | at most 3 % | | | open: no model yet |

The verdict of that run is SIGNOFF OPEN. Two rows are the project's own (`signoff/secleap.toml`), added with the parts they guard. The model row and the parts not built yet stand in `signoff/pending`, which is printed at the start of every `make check`. The planted cmfb fault (`tests/faults/cmfb_polarity.patch`) fails `function_tt` as it must. The whole of `.ci/run` took 650 s on eight cores.

## Use

The project needs the `signoff` command, ngspice 45 with OSDI, and the IHP SG13G2 kit under `PDK_ROOT`. Python 3.11 with numpy, scipy, pytest and matplotlib is installed by the Makefile. Two commands do all the set-up and checking on a fresh machine:

```
make          # simulates the whole filter at tt and prints its figures
make check    # runs the tests, then signoff run on every configuration in signoff/
```

`signoff run` ends with one verdict line. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list in `signoff/pending`, which CI prints.

Other targets are `make test` (the Python tests alone) and `make tables` (the device sweeps in `tables/`). While designing, one testbench at one corner runs with `signoff sim signoff/secleap.toml BENCH --corner tt`.

## Layout of the repository

| folder | contents |
|---|---|
| cells | the leaf cells `ota`, `capbank` and `bias`, and the netlists above them (`integrator`, `secleap`) |
| benches | testbenches, plain ngspice decks or Python command benches |
| secleap | synthesis, cutoff finder, harmonic extractor and the ngspice runner used by the command benches |
| tables | gm/ID, fT, gds and saturation-voltage sweeps of sg13_lv_nmos and sg13_lv_pmos, with their generator |
| signoff | the sign-off configuration, the locked limits and the pending list |
| doc | datasheet, design notes and the design review table |
| tests | unit tests, their written inputs in tests/cases, and planted faults in tests/faults |
