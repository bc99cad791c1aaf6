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

All figures below come from the run that CI makes, `make check`, which runs `signoff run` on `signoff/integrator1.toml` and on `signoff/secleap.toml` over the five corners of the locked limits (tt, ss_cold, ss_hot, ff_cold, ff_hot, at 1.14 to 1.26 V and -40 to 85 C). Integrator 1 (U1d, U2b and bank 1) is drawn, and every filter figure is simulated with its extracted netlist (capacitance only). The other cells are schematic netlists with estimated wire loads. No figure comes from the model, which does not exist yet.

| row | limit | tt | worst corner | status |
|---|---|---|---|---|
| current gain at 1 MHz (function_tt, function) | -0.5 to 0.5 dB | -0.16 dB | -0.24 dB, ss_hot | met |
| wide cutoff, best code | 9.6 to 10.4 MHz | 10.06 MHz (code 6) | 10.16 MHz, ff_cold (code 15) | met |
| narrow cutoff, best code | 1.92 to 2.08 MHz | 2.02 MHz (code 6) | 1.98 MHz, ss_cold (code 4) | met |
| wide cutoff, code 6 | reported | 10.06 MHz | 8.09 (ss_hot) to 12.90 MHz (ff_cold) | reported |
| narrow cutoff, code 6 | reported | 2.02 MHz | 1.62 (ss_hot) to 2.59 MHz (ff_cold) | reported |
| largest trim step, against the lower cutoff | at most 4 % | 3.78 % | 3.80 %, ff_hot | met |
| passband deviation to 7 MHz | at most 0.5 dB | 0.27 dB | 0.36 dB, ss_cold | met |
| passband deviation, 10 mismatch seeds at tt | at most 0.5 dB | 0.23 to 0.35 dB | 0.35 dB, seed 4 | met |
| attenuation at 20 MHz | at least 21 dB | 25.6 dB | 25.0 dB, ff_cold | met |
| HD3, 1 MHz, 15 uA peak | at most -40 dBc (stretch -46) | -54.8 dBc | -52.7 dBc, ss_hot | met, stretch met |
| dynamic range to 20 MHz | at least 46 dB (stretch 52) | 47.3 dB | 47.1 dB, ff_hot | met, stretch missed |
| headroom at the peak swing | at least 0 mV | 25.6 mV | 17.9 mV, ff_hot | met |
| cmfb phase margin, weakest loop | at least 50 deg | 71.6 deg | 69.8 deg, ss_hot (U4o) | met |
| start-up, common modes within 20 mV | at most 20 us | 4.0 us | 4.3 us, ss_hot | met |
| power | at most 7 mW at tt | 2.20 mW | | met |
| model against transistors | at most 3 % | | | open: no model yet |
| U4o's cmfb phase margin (own row) | at least 50 deg | 71.6 deg | 69.8 deg, ss_hot | met |
| least output-branch current, 10 seeds at tt (own row) | at least 3 uA | 11.5 to 13.4 uA | 11.5 uA, seed 8 | met |
| headroom, 10 seeds at ss_hot and at ss_cold (own row) | at least 0 mV | | 13.6 mV, ss_hot seed 5 (sigma 2.1 mV) | met |
| trim end margin, both bands (own row) | at least 3 % | 3.09 % | 2.42 %, ff_cold (wide, code 15) | open |
| phase of integrator 1 at 10 MHz (own row, drawn cell) | -0.75 to 0.75 deg | 2.5 deg | 3.2 deg, ss_cold | open |

Both configurations end SIGNOFF OPEN. `signoff/integrator1.toml` passes its DRC (zero errors in the kit's deck), LVS and capacitance extraction, and its planted layout slip (`tests/faults/quad_gates.patch`, one segment of U1d's input quad on the wrong input) fails LVS. Its one row, the phase of integrator 1 at 10 MHz, is open. `signoff/secleap.toml` meets every locked row except the model's, and its planted cmfb fault (`tests/faults/cmfb_polarity.patch`) fails `function_tt`. The rows marked as the project's own are in the configurations, added with the parts they guard. The open items and the parts not built yet stand in `signoff/pending`, which is printed at the start of every `make check`, with their figures and the attempts made. The drawn integrator 1 covers 216 x 279 um (60,327 um2). The whole of `.ci/run` took 1303 to 1532 s in three runs on a clean clone with eight cores, nearly all of it in the filter's rows.

## Use

The project needs the `signoff` command, ngspice 45 with OSDI, KLayout's Python module (`klayout`, which also draws the kit's PCells) and the IHP SG13G2 kit under `PDK_ROOT`. Python 3.11 with numpy, scipy, pytest and matplotlib is installed by the Makefile. Two commands do all the set-up and checking on a fresh machine:

```
make          # simulates the whole filter at tt and prints its figures
make check    # runs the tests, then signoff run on every configuration in signoff/
```

`signoff run` ends with one verdict line. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list in `signoff/pending`, which CI prints.

Other targets are `make test` (the Python tests alone), `make layout` (integrator 1's GDS in build/gds, which `make check` builds first), `make plots` (the datasheet's curves and the layout picture), `make crossings` (the one-off runs at the crossings of the specification's ranges, recorded in the Crossings document) and `make tables` (the device sweeps in `tables/`). While designing, one testbench at one corner runs with `signoff sim signoff/secleap.toml BENCH --corner tt`.

## Layout of the repository

| folder | contents |
|---|---|
| cells | the leaf cells `ota`, `capbank`, `bias` and the drawn `integrator1`, and the netlists above them (`integrator`, `secleap`) |
| layout | the drawing script of integrator 1 and the script that pictures it |
| benches | testbenches, plain ngspice decks or Python command benches |
| secleap | synthesis, cutoff finder, harmonic extractor and the ngspice runner used by the command benches |
| tables | gm/ID, fT, gds and saturation-voltage sweeps of sg13_lv_nmos and sg13_lv_pmos, with their generator |
| signoff | the sign-off configuration, the locked limits and the pending list |
| doc | datasheet, design notes, the design review table, the crossings record and the pictures with their generator |
| tests | unit tests, their written inputs in tests/cases, and planted faults in tests/faults |
