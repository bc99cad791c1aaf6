# secleap

secleap is a fourth-order current-mode leap-frog OTA-C Butterworth lowpass for the I or Q baseband of a multi-standard receiver in IHP SG13G2 at 1.2 V. It takes the differential current of a current-output mixer and delivers the filtered current to the next stage's resistor input. The band pin selects a 10 MHz (wide) or a 2 MHz (narrow) channel, and a 4-bit capacitor trim sets the cutoff against process, supply and temperature. Eight identical fully balanced folded-cascode transconductors with rppd degeneration and resistive-averaging common-mode feedback drive four grounded MIM capacitor banks, and one mirror tree biases them from a 10 uA reference.

```
 inp/inn ──►[ node 1 ]──U1f──►[ node 2 ]──U2f──►[ node 3 ]──U3f──►[ node 4 ]──U4o──► outp/outn
             ▲   │  U1d            │  ▲             │  ▲             │
             │   └─────┘           │  │             │  │             │
             └─────── U2b ─────────┘  └──── U3b ────┘  └──── U4b ────┘
```

Each node is a differential capacitor bank with band and trim switches. The units that drive a node form its integrator and share one common-mode loop. U1d damps node 1, the feedback units (U2b, U3b, U4b) read a node and drive the one before it with crossed wires, and U4o is the output stage.

## Results

RESULTS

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
