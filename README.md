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

## Tuning loop

A master-slave loop sets the trim code on the chip. A ninth unit on the filter's bias lines integrates a ladder voltage into a copy of node 2's bank for eight periods of the 40 MHz reference clock, a comparator compares the result with a threshold from the same rppd string, and a synchronous controller runs four successive-approximation trials over the master's code and hands the result to the four filter banks when done rises. The filter is never touched during a search.

| port | direction | function |
|---|---|---|
| clk | input | 40 MHz reference clock |
| rst_n | input | low resets the controller, sampled by clk |
| tune | input | a rising edge with auto high starts a run at once |
| auto | input | 1 gives the banks the tuned code, 0 gives them trim0 to trim3 |
| done | output | high once a run has finished |
| trim0 to trim3 | input | the manual code, used with auto low |
| pd | input | 1 powers the filter and the tuner's analog cells down, the controller keeps its code |

After rst_n rises with auto high, the controller waits 240 periods (6 us) for the bias and the common-mode loops, then runs the four trials, 25 periods each (16 of bank reset and comparator zeroing, 8 of integration with the chopper swapped after 4, and one strobe). A run after reset takes about 8.6 us. The datasheet gives the cells, the sequence and the rules for tune, auto and rst_n during a run.

The master testbench runs the master, ladder and comparator alone, one trial at each of the 16 codes with bench sources for the controls, takes the code that the four trials reach, and runs the filter's AC at that code in both bands. In `.ci/run` on a clean clone of commit fe4b1b6 (2026-12-22; schematic tuner cells, filter AC with the extracted integrator 1) it picked the trim testbench's best code at every corner, and master_wide and master_narrow were met at all five.

| corner | code | wide cutoff | narrow cutoff |
|---|---|---|---|
| tt | 6 | 10.06 MHz | 2.018 MHz |
| ss_cold | 3 | 10.02 MHz | 2.046 MHz |
| ss_hot | 0 | 9.90 MHz | 1.992 MHz |
| ff_cold | 15 | 10.16 MHz | 2.029 MHz |
| ff_hot | 10 | 10.09 MHz | 2.005 MHz |

The tuning testbench runs the tree and the three analog cells as transistors and the controller's gate netlist in Icarus through ngspice's d_cosim, through a supply ramp, rst_n and one run, with the clock from a source with 200 ps edges through 50 Ohm. Code and done are read at the transient's end, and the filter's AC runs at that code in a deck of its own. The testbench then makes the master's 16 trials at the same corner, and the row tuning_master_agreement holds the two codes equal. Run one corner at a time with `signoff sim signoff/secleap.toml tuning` (testbench of commit 4c5257c, 2026-12-23; schematic tuner cells, filter AC with the extracted integrator 1), every corner reached the master's code, and tuned_wide, tuned_narrow and tuning_master_agreement were met at all five.

| corner | code | master's code | wide cutoff | narrow cutoff | done after rst_n | co-simulated transient (CPU) |
|---|---|---|---|---|---|---|
| tt | 6 | 6 | 10.06 MHz | 2.018 MHz | 8.565 us | 75 s |
| ss_cold | 3 | 3 | 10.02 MHz | 2.046 MHz | 8.565 us | 75 s |
| ss_hot | 0 | 0 | 9.90 MHz | 1.992 MHz | 8.565 us | 76 s |
| ff_cold | 15 | 15 | 10.16 MHz | 2.029 MHz | 8.565 us | 74 s |
| ff_hot | 10 | 10 | 10.09 MHz | 2.005 MHz | 8.565 us | 73 s |

The tuning testbench also runs on ten fixed mismatch seeds at tt, ss_cold and ff_hot, where the tracking error has its extremes, under the rows tuned_wide_seeds and tuned_narrow_seeds, so the seeds run the loop itself. A seed skips the master's trials. In `signoff sim signoff/secleap.toml tuning --corner ss_cold --samples 10 -j 2` (same testbench, 11 minutes 40 s) every seed tuned to code 3, with 9.988 to 10.040 MHz wide and 2.037 to 2.050 MHz narrow. The master testbench's own seeds run in `make budget`. In `signoff sim signoff/secleap.toml master --corner tt,ss_cold,ff_hot --samples 10 -j 2` at commit 0b9f557 (schematic tuner cells, filter AC with the extracted integrator 1) every seed picked the nominal code of its corner, with 9.959 to 10.131 MHz wide and 1.995 to 2.055 MHz narrow. The controller's logic testbench in Icarus passed every check (failures = 0, unknown_outputs = 0), and the stock flow routed it with no violation and a worst slack of 18.96 ns (setup) and 0.118 ns (hold) at 40 MHz with a 5 % derate.

The measured terms in the tuning loop error budget record sum to 5.35 % against the 3.89 % planned, mostly because one code serves both bands (2.0 % at ss_cold against 0.3 %), while the tuned cutoffs stay within 1.6 % wide and 2.8 % narrow.

## Power-down

With pd high the bias tree's reference input is opened and clamped to vdd, every mirror gate goes to its off rail and the common-mode divider is opened, so the filter, the master unit, the ladder and the comparator carry no current. Small switches tie every node pair and the master bank to vss and vcm to vdd, so no bank drifts. The controller keeps its registers, and clk must be held low while pd is high. The power_down testbench runs the top cell with the controller co-simulated, pd high and the clock held low after a supply ramp, and adds the controller's leakage from the kit's Liberty files: 0.071 uA at tt against the 1 uA of the row power_down_current, and 0.162, 0.256, 0.118 and 1.42 uA at ss_cold, ss_hot, ff_cold and ff_hot. With the clock running at 40 MHz the figure would be 45.5 uA at tt. The same testbench shows the controller keeping a finished run's code across pd (row power_down_code). After pd falls, every node's common mode settles within 20 mV in 3.29 to 3.83 us over the corners, against the row startup_power_down's 20 us (`signoff sim signoff/secleap.toml power_down` and `startup_pd`, each corner in turn, commit e48d0c6, extracted integrator 1). The retention testbench tunes, holds clk low, raises pd for 5 us, lowers it and restarts the clock, and counts every change of a code pin or done from the end of the run. It counted none at any of the five corners (row retention_code_moves), and the pd_release testbench, with pd high from power-up until 10 us after rst_n, reached code 6 at tt as the plain run did, 8.540 us after pd fell (row pd_release_code_difference). Both ran with `signoff sim signoff/secleap.toml BENCH`, one corner at a time, on the testbenches of commit 4c5257c (schematic tuner cells, controller co-simulated).

In `.ci/run` on a clean clone of 6a80ffc (2026-12-23, 3,801 s, 255 tests passed; schematic tuner cells, the filter's AC with the extracted integrator 1) the master testbench again picked codes 6, 3, 0, 15 and 10 at tt, ss_cold, ss_hot, ff_cold and ff_hot, and its 30 seeds gave 9.988 to 10.107 MHz wide and 1.997 to 2.050 MHz narrow, so master_wide_seeds and master_narrow_seeds were met. power_down_current gave 0.084 uA at tt and startup_power_down 3.29 to 3.84 us. The tuning transient at tt stopped at 6.725 us as it had outside CI, so the three tuning rows gave no figure. `signoff/secleap.toml`, `signoff/integrator1.toml` and `signoff/tuner_analog.toml` each ended SIGNOFF OPEN, every open item on the pending list, and the four planted faults were caught.

## Drawn tuner cells

The master, the ladder and the comparator are drawn together as one cell, tuner_analog (641 x 419 um, 268,613 um2), by `layout/tuner_analog.py`, which shares the unit and bank drawing of integrator 1 (`layout/draw.py`, integrator 1's GDS compared shape by shape and label by label before and after the move, zero differences). `signoff/tuner_analog.toml` passes DRC, LVS and the capacitance extraction, and its one row, the master's margin at code 6 at tt, is missed on the extraction: Vd lies 2.76 % below kVr against 0 to 3.8 %, where the schematic gives 2.89 % above (`signoff run signoff/tuner_analog.toml`, commit 22e377a). The extracted bank and control-line loads take about 5.6 % of Vd, and k was set from a schematic run, so the row stands in `signoff/pending` until k is set from the drawn master. The tuning and master rows of `signoff/secleap.toml` still run on the schematic tuner cells.

## Results

Every figure below comes from `.ci/run` on a clean clone on 2026-12-22 (commit 521c12d), the run that CI made before the tuning loop was added. The filter's netlists did not change with the loop, which the filter testbenches now instantiate as `secleap_filter`. It ran `make check`, which then ran `signoff run --release` on `signoff/integrator1.toml` and on `signoff/secleap.toml` (now `make release`) over the five corners of the locked limits (tt, ss_cold, ss_hot, ff_cold, ff_hot, at 1.14 to 1.26 V and -40 to 85 C). Integrator 1 (U1d, U2b and bank 1) is drawn, and every filter figure is simulated with its extracted netlist (capacitance only) and the other cells as schematic netlists with estimated wire loads, which the source column calls extracted integrator 1. The model rows come from the Verilog-A model filter in the same run, whose unit takes its parameters from block simulations at the same corner.

| row | limit | tt | worst corner | source | status |
|---|---|---|---|---|---|
| current gain at 1 MHz (function_tt, function) | -0.5 to 0.5 dB | -0.16 dB | -0.24 dB, ss_hot | extracted integrator 1 | met |
| wide cutoff, best code | 9.6 to 10.4 MHz | 10.06 MHz (code 6) | 10.16 MHz, ff_cold (code 15) | extracted integrator 1 | met |
| narrow cutoff, best code | 1.92 to 2.08 MHz | 2.02 MHz (code 6) | 2.03 MHz, ff_cold (code 15) | extracted integrator 1 | met |
| wide cutoff, code 6 | reported | 10.06 MHz | 8.09 (ss_hot) to 12.90 MHz (ff_cold) | extracted integrator 1 | reported |
| narrow cutoff, code 6 | reported | 2.02 MHz | 1.62 (ss_hot) to 2.59 MHz (ff_cold) | extracted integrator 1 | reported |
| largest trim step, against the lower cutoff | at most 4 % | 3.78 % | 3.80 %, ff_hot | extracted integrator 1 | met |
| passband deviation to 7 MHz | at most 0.5 dB | 0.27 dB | 0.36 dB, ss_cold | extracted integrator 1 | met |
| passband deviation, 10 mismatch seeds at tt | at most 0.5 dB | 0.23 to 0.35 dB | 0.35 dB, seed 4 | extracted integrator 1 | met |
| attenuation at 20 MHz | at least 21 dB | 25.6 dB | 25.0 dB, ff_cold | extracted integrator 1 | met |
| HD3, 1 MHz, 15 uA peak | at most -40 dBc (stretch -46) | -54.8 dBc | -52.7 dBc, ss_hot | extracted integrator 1 | met, stretch met |
| dynamic range to 20 MHz | at least 46 dB (stretch 52) | 47.3 dB | 47.1 dB, ff_hot | extracted integrator 1 | met, stretch missed |
| headroom at the peak swing | at least 0 mV | 25.6 mV | 17.9 mV, ff_hot | extracted integrator 1 | met |
| cmfb phase margin, weakest loop | at least 50 deg | 71.6 deg | 69.8 deg, ss_hot (U4o) | extracted integrator 1 | met |
| start-up, common modes within 20 mV | at most 20 us | 4.0 us | 4.3 us, ss_hot | extracted integrator 1 | met |
| power, tuner's analog cells at rest included | at most 7 mW at tt | 2.47 mW (`.ci/run`, 9f32173) | | extracted integrator 1, schematic tuner cells | met |
| model against transistors, wide cutoff (model_agreement) | at most 3 % | 0.31 % | 1.01 %, ff_hot | model against extracted integrator 1 | met |
| model cutoff at its own best code (own row, model_cutoff) | 9.6 to 10.4 MHz | 10.09 MHz (code 6) | 10.22 MHz, ff_cold (code 15) | model | met |
| U4o's cmfb phase margin (own row) | at least 50 deg | 71.6 deg | 69.8 deg, ss_hot | extracted integrator 1 | met |
| least output-branch current, 10 seeds at tt (own row) | at least 3 uA | 11.5 to 13.4 uA | 11.5 uA, seed 8 | extracted integrator 1 | met |
| headroom, 10 seeds at ss_hot and at ss_cold (own row) | at least 0 mV | | 13.5 mV, ss_hot seed 5 (sigma 2.1 mV) | extracted integrator 1 | met |
| trim end margin, both bands (own row) | at least 3 % | 3.09 % | 2.42 %, ff_cold (wide, code 15) | extracted integrator 1 | out of reach |
| phase of integrator 1 at 10 MHz (own row, drawn cell) | -0.75 to 0.75 deg | 2.6 deg | 3.2 deg, ss_cold | extracted integrator 1 alone | out of reach |

`signoff run` ends with one verdict line, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list in `signoff/pending`, which CI prints at the start of every `make check`. `make check` runs plain `signoff run` on every configuration. `make release` runs `signoff run --release`, under which a pending item fails unless its row is out of reach.

Both configurations end SIGNOFF OPEN under `--release`, and every item left open is a row out of reach. `make release` on a clean clone of 2b864b9 (2026-12-23, before the power-down and the drawn tuner cells) gave the same verdicts, with 30 of 31 rows of `signoff/secleap.toml` met and only the trim end margin and the phase of integrator 1 open. `signoff/integrator1.toml` passes its DRC (zero errors in the kit's deck), LVS and capacitance extraction, and its planted layout slip (`tests/faults/quad_gates.patch`, one segment of U1d's input quad on the wrong input) fails LVS. Its one row, the phase of integrator 1 at 10 MHz, is out of reach. `signoff/secleap.toml` meets every locked row, the model's agreement included, at every corner. Its planted cmfb fault (`tests/faults/cmfb_polarity.patch`) fails `function_tt`, and the planted model-moving fault (`tests/faults/degeneration_half.patch`, the degeneration resistor of every schematic unit at half its length) raises the model's best-code cutoff to 15.39 MHz at ff_cold (code 15) and fails `model_cutoff` at four of the five corners. All three planted faults are caught. The rows marked as the project's own are in the configurations, added with the parts they guard. The two unmet project rows, the trim end margin and the phase of integrator 1, are out of reach after three recorded attempts each. They stand in `signoff/pending` and are printed as unmet with their best figures. The drawn integrator 1 covers 216 x 279 um (60,327 um2). The whole of `.ci/run` took 1780 s on a clean clone with eight cores (commit 521c12d, 2026-12-22), 1647 s of it in the filter's rows and 89 s in its two planted faults, 20 s inside its 30 minutes. The run before it (commit 4ea1a4a), whose testbenches produced the same decks and the same figures, took 1669 s.

The model's records run outside CI as make targets and are kept in the trim sweep and IM3 records. On 2026-12-22 (`make trim-sweep`, `make im3`), the model had a code inside the cutoff limits in both bands at every corner, the nearest to a limit being 10.22 MHz at ff_cold (wide, code 15), and its two-tone IM3 was -58.5 dBc at tt and -56.0 dBc at worst (ff_cold, wide band). One IM3 point on the transistors (`make im3-transistor`, wide band, tt, code 6, extracted integrator 1) gave -60.2 dBc, 1.6 dB below the model's figure at the same corner and code.

## Use

The project needs the `signoff` command, ngspice 45 with OSDI, OpenVAF (which compiles the Verilog-A unit), KLayout's Python module (`klayout`, which also draws the kit's PCells), Yosys with its built-in `read_slang`, Icarus Verilog, OpenROAD with the stock OpenROAD flow under `FLOW_HOME`, and the IHP SG13G2 kit under `PDK_ROOT`. The Python packages numpy, scipy, pytest and matplotlib are installed by the Makefile. `signoff run` ends with one verdict line, and only SIGNOFF PASS is signed off. Two commands do all the set-up and checking on a fresh machine:

```
make          # simulates the whole filter at tt and prints its figures
make check    # runs the tests, builds the layout, the model and the controller's netlist, then signoff run on every configuration in signoff/
```

The other targets are listed below. The last seven run outside CI, and their results are recorded in `doc/` with the date and command, failures included.

| target | what it does |
|---|---|
| `make test` | the Python tests alone |
| `make layout` | the GDS of integrator 1 and of tuner_analog in build/gds, which `make check` builds first |
| `make model` | the Verilog-A unit compiled by OpenVAF into build/model (every model testbench also compiles it in its own run folder) |
| `make logic` | the tuning controller synthesised by Yosys onto the kit's standard cells and written as a SPICE netlist of their subcircuits in build/tuner |
| `make release` | `signoff run --release` on every configuration, under which only a row out of reach may stay open |
| `make plots` | the datasheet's response curves from a fresh trim run at tt, and the layout pictures |
| `make tables` | the device sweeps in `tables/` |
| `make crossings` | the one-off runs at the crossings of the specification's ranges, recorded in the Crossings document |
| `make trim-sweep` | the model's cutoff at every code of both bands at the five corners, recorded in the trim sweep record |
| `make im3` | the model's two-tone IM3 record in both bands at the five corners |
| `make im3-transistor` | one IM3 point on the transistors (wide band, tt, code 6) for comparison with the model, recorded in the IM3 record |
| `make budget` | the tuning loop's error budget term by term from transistor runs, recorded in the tuning loop error budget record |
| `make tune-tone` | the filter's 1 MHz tone and node common modes across the power-up run and one requested tuning run at tt, analog cells as transistors and the controller co-simulated, recorded in the tone record |

While designing, one testbench at one corner runs with `signoff sim signoff/secleap.toml BENCH --corner tt`.

## Layout of the repository

| folder | contents |
|---|---|
| cells | the leaf cells `ota`, `capbank`, `bias`, the drawn `integrator1` and `tuner_analog`, the tuner's `tuner_master`, `tuner_ladder` and `tuner_comparator`, and the netlists above them (`integrator`, `secleap`) |
| rtl | the tuning controller in SystemVerilog and its Yosys script |
| flow | the stock OpenROAD flow's configuration, constraints and run script for the controller |
| layout | the drawing code that the cells share (`draw.py`), the scripts of integrator 1 and tuner_analog, and the script that pictures them |
| model | the Verilog-A unit of the model filter |
| benches | testbenches, plain ngspice decks or Python command benches |
| secleap | synthesis, cutoff finder, harmonic extractor, the model's parameter fits and filter netlist, and the ngspice runner used by the command benches |
| tables | gm/ID, fT, gds and saturation-voltage sweeps of sg13_lv_nmos and sg13_lv_pmos, with their generator |
| signoff | the sign-off configurations, the locked limits and the pending list |
| doc | datasheet, design notes, the design review table, the crossings, trim sweep and IM3 records, the attempts on the out-of-reach rows, and the pictures with their generator |
| tests | unit tests, their written inputs in tests/cases, and planted faults in tests/faults |
