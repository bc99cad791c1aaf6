# secleap

secleap is a fourth-order current-mode leap-frog OTA-C Butterworth lowpass for the I or Q baseband of a multi-standard receiver in IHP SG13G2 at 1.2 V. It takes the differential current of a current-output mixer and delivers the filtered current to the next stage's resistor input. The band pin selects a 10 MHz (wide) or a 2 MHz (narrow) channel, and a 4-bit capacitor trim sets the cutoff against process, supply and temperature. Eight identical fully balanced folded-cascode transconductors with rppd degeneration and resistive-averaging common-mode feedback drive four grounded MIM capacitor banks, and one mirror tree biases them from a 10 uA reference. An on-chip master-slave loop sets the trim code from a 40 MHz reference clock, and a pd pin powers the filter down while the loop keeps its code.

```
            ┌─U1d─┐
            ▼     │
 inp/inn ─►[node 1]─U1f─►[node 2]─U2f─►[node 3]─U3f─►[node 4]─U4o─► outp/outn
            ▲              │  ▲           │  ▲           │
            └─────U2b──────┘  └────U3b────┘  └────U4b────┘

 clk, rst_n, tune, auto ─►[tuner]── code ──► banks of nodes 1 to 4
                            │  ▲
              master_code,  │  │ comp
              controls      ▼  │
         [tuner_ladder]─►[tuner_master]─►[tuner_comparator]
```

Each node is a differential capacitor bank with band and trim switches. The units that drive a node form its integrator and share one common-mode loop. U1d damps node 1, the feedback units (U2b, U3b, U4b) read a node and drive the one before it with crossed wires, and U4o is the output stage. The tuner's ninth unit integrates a ladder voltage into a copy of node 2's bank for eight clock periods, the comparator judges the result against a threshold from the same ladder, and the synthesised controller runs a 4-bit successive approximation and hands the code to the four banks when done rises.

## Results

Every figure below comes from `.ci/run` on a clean clone of commit c1ae94b (2026-12-23), which ran `make check` and so plain `signoff run` on every configuration over the five locked corners (tt; ss at 1.14 V, -40 and 85 C; ff at 1.26 V, -40 and 85 C). Integrator 1 and the tuner's analog cells are drawn. In `signoff/secleap.toml` the filter holds the extracted integrator 1 (capacitance only) and the other cells as schematics with estimated wire loads, which the source column calls extracted integrator 1, and the tuner's cells are schematics. The controller runs co-simulated from its gate netlist. Model rows come from the Verilog-A model filter, whose unit takes its parameters from block simulations at the same corner. The worst column names the corner or seed nearest the limit.

| row | limit | tt | worst | source |
|---|---|---|---|---|
| current gain at 1 MHz, 15 uA peak (function_tt, function) | -0.5 to 0.5 dB | -0.159 dB | -0.235 dB, ss_hot | extracted integrator 1 |
| wide cutoff at the best code (cutoff_wide) | 9.6 to 10.4 MHz | 10.06 MHz (code 6) | 10.16 MHz, ff_cold (code 15) | extracted integrator 1 |
| narrow cutoff at the best code (cutoff_narrow) | 1.92 to 2.08 MHz | 2.018 MHz (code 6) | 2.029 MHz, ff_cold (code 15) | extracted integrator 1 |
| wide cutoff at code 6 (cutoff_wide_untrimmed) | reported | 10.06 MHz | 8.09 (ss_hot) to 12.90 MHz (ff_cold) | extracted integrator 1 |
| narrow cutoff at code 6 (cutoff_narrow_untrimmed) | reported | 2.018 MHz | 1.623 (ss_hot) to 2.592 MHz (ff_cold) | extracted integrator 1 |
| largest trim step against the lower cutoff (trim_step) | at most 4 % | 3.78 % | 3.80 %, ss_hot | extracted integrator 1 |
| passband deviation to 7 MHz (passband) | at most 0.5 dB | 0.275 dB | 0.359 dB, ss_cold | extracted integrator 1 |
| passband deviation, 10 seeds at tt (passband_mismatch) | at most 0.5 dB | 0.209 to 0.295 dB | 0.295 dB, seed 7 | extracted integrator 1 |
| attenuation at 20 MHz (attenuation) | at least 21 dB | 25.6 dB | 25.0 dB, ff_cold | extracted integrator 1 |
| HD3 at 1 MHz, 15 uA peak (hd3, hd3_stretch) | at most -40 dBc (stretch -46) | -54.8 dBc | -52.7 dBc, ss_hot | extracted integrator 1 |
| dynamic range to 20 MHz (dynamic_range, dynamic_range_stretch) | at least 46 dB (stretch 52, missed) | 47.4 dB | 47.1 dB, ff_hot | extracted integrator 1 |
| headroom at the peak swing (headroom) | at least 0 mV | 25.6 mV | 18.0 mV, ff_hot | extracted integrator 1 |
| phase margin of the weakest cmfb loop (cmfb_phase_margin, cmfb_output_stage) | at least 50 deg | 71.6 deg | 69.8 deg, ss_hot (U4o) | extracted integrator 1 |
| start-up to 20 mV (startup) | at most 20 us | 4.02 us | 4.27 us, ss_hot | extracted integrator 1 |
| power, tuner's analog cells at rest included (power) | at most 7 mW at tt | 2.47 mW | | extracted integrator 1, schematic tuner cells |
| model against transistors, wide cutoff (model_agreement) | at most 3 % | 0.31 % | 1.02 %, ff_hot | model against extracted integrator 1 |
| controller's testbench, RTL and gate netlist (logic_bench, logic_reset) | 0 failures, 0 unknown outputs | 0 and 0 | | Icarus |
| controller's flow, 40 MHz, 5 % derate (flow_routing, flow_setup_slow, flow_hold_slow, flow_setup_fast, flow_hold_fast) | 0 violations, slack at least 0 | 0 violations | setup 18.92 ns, hold 0.116 ns (fast) | stock OpenROAD flow |
| model cutoff at its own best code (model_cutoff) | 9.6 to 10.4 MHz | 10.09 MHz | 10.22 MHz, ff_cold | model |
| least output-branch current, 10 seeds at tt (branch_mismatch) | at least 3 uA | 11.9 to 13.5 uA | 11.9 uA, seed 8 | extracted integrator 1 |
| headroom, 10 seeds at ss_hot and ss_cold (headroom_mismatch) | at least 0 mV | | 16.2 mV, ss_hot seed 7 | extracted integrator 1 |
| trim end margin, both bands (trim_end_margin) | at least 3 % | 3.09 % | 2.43 %, ff_cold (wide, code 15), out of reach | extracted integrator 1 |
| tuned wide cutoff, one run of the loop (tuned_wide) | 9.6 to 10.4 MHz | 10.06 MHz (code 6) | 10.16 MHz, ff_cold (code 15) | schematic tuner cells, controller co-simulated |
| tuned narrow cutoff (tuned_narrow) | 1.92 to 2.08 MHz | 2.018 MHz | 2.045 MHz, ss_cold (code 3) | schematic tuner cells, controller co-simulated |
| tuned wide cutoff, 10 seeds at tt, ss_cold and ff_hot (tuned_wide_seeds) | 9.6 to 10.4 MHz | | 10.01 to 10.12 MHz, worst ff_hot seed 2 | schematic tuner cells, controller co-simulated |
| tuned narrow cutoff, same seeds (tuned_narrow_seeds) | 1.92 to 2.08 MHz | | 2.001 to 2.055 MHz, worst ss_cold seed 2 | schematic tuner cells, controller co-simulated |
| tuning run against the master's trials (tuning_master_agreement) | equal codes | 0 | 0 at every corner | schematic tuner cells |
| cutoffs at the master's code (master_wide, master_narrow) | as the cutoff rows | 10.06 and 2.018 MHz | 10.16 MHz ff_cold, 2.045 MHz ss_cold | schematic tuner cells |
| code and done across 5 us of pd with clk low (retention_code_moves) | no change | 0 | 0 at every corner | controller co-simulated |
| run with pd released 10 us after rst_n (pd_release_code_difference) | the plain run's code | 0 (code 6) | | controller co-simulated, tt |
| supply current with pd high and clk low (power_down_current, power_down_current_corners) | at most 1 uA at tt | 0.073 uA | 1.42 uA, ff_hot (reported) | analog co-simulated plus Liberty leakage |
| start-up from the fall of pd (startup_power_down) | at most 20 us | 3.58 us | 3.83 us, ss_hot | extracted integrator 1 |
| phase of integrator 1 at 10 MHz (integrator1_phase, drawn cell alone) | -0.75 to 0.75 deg | 2.6 deg | 3.19 deg, ss_cold, out of reach | extracted integrator 1 |
| master's margin at code 6 (master_margin, drawn tuner_analog alone) | 0 to 3.8 % | -2.78 % | | extracted tuner_analog, missed, pending |

The pending list, `signoff/pending`, holds what is not met or not built: the trim end margin and the phase of integrator 1 (out of reach after three recorded attempts each), tuner_analog's own row and its use in `signoff/secleap.toml`, the comparator's rows, and the cells not drawn or built yet (secleap_core, the bias tree as a drawn leaf, the elliptic variant). `signoff/secleap.toml`, `signoff/integrator1.toml` and `signoff/tuner_analog.toml` each ended SIGNOFF OPEN with every open item on that list, and the four planted faults (cmfb polarity, half degeneration, wrong comparator sense in the controller, crossed gates in integrator 1) were caught. The whole of `.ci/run` took 1,622 s.

Outside CI, `make tune-sweep` ran the master testbench over temperature at both processes and supply ends (tuning over temperature record, commit 22a7104, schematic tuner cells). Between the locked corners the tuned cutoff leaves its limit in the narrow band, 2.099 MHz at ss, 1.14 V, 35 C (2.103 MHz on the worst of ten seeds), and keeps 0.36 % in the wide band (10.364 MHz), because the master measures the units' transconductance at DC while the filter's cutoff also carries their excess phase at 10 MHz. `make tune-tone` (tone record, commit c87301b, tt) shows the output tone unchanged within 0.019 % across a requested run, but every node's common mode dips by 16 to 22 mV for a few hundred nanoseconds when the ladder and the comparator wake. The datasheet and the design notes give both.

## Ports

| pin | direction | function |
|---|---|---|
| inp, inn | input | signal current into node 1, common mode set by the filter |
| outp, outn | output | filtered current into a floating resistive load, common mode set by U4o |
| band | input | 0 selects the wide band (10 MHz), 1 the narrow band (2 MHz) |
| trim0 to trim3 | input | manual trim code, trim3 most significant, used with auto low |
| iref | input | 10 uA reference current into the bias tree |
| pd | input | 1 powers the filter and the tuner's analog cells down, and clk must then be held low |
| clk | input | 40 MHz reference clock of the tuning loop |
| rst_n | input | low resets the controller at once and sets code 6, a new run follows its rise after a 6 us wait |
| tune | input | a rising edge with auto high starts a tuning run |
| auto | input | 1 gives the banks the tuned code, 0 gives them trim0 to trim3 |
| done | output | high once a run has finished with pd low throughout, until the next run starts |
| vdd, vss | supply | 1.14 to 1.26 V and ground |

The datasheet gives the levels, the sequences and the characteristics in full. The filter alone, without the tuning loop, is the subcircuit `secleap_filter`.

## Use

The project needs the `signoff` command, ngspice 45 with OSDI and d_cosim, OpenVAF (which compiles the Verilog-A unit), KLayout's Python module (`klayout`, which also draws the kit's PCells), Yosys with its built-in `read_slang`, Icarus Verilog, OpenROAD with the stock OpenROAD flow under `FLOW_HOME`, and the IHP SG13G2 kit under `PDK_ROOT`. The Python packages numpy, scipy, pytest and matplotlib are installed by the Makefile. `signoff run` ends with one verdict line, and only SIGNOFF PASS is signed off. Two commands do all the set-up and checking on a fresh machine:

```
make          # simulates the whole filter at tt and prints its figures
make check    # runs the tests, builds the layout, the model and the controller's netlist, then signoff run on every configuration in signoff/
```

`make check` prints `signoff/pending`, the list of open items, before it runs `signoff run` on every configuration. SIGNOFF OPEN means that everything that failed is on that list. The other targets are listed below. The last eight run outside CI, and their results are recorded in `doc/` with the date and command, failures included.

| target | what it does |
|---|---|
| `make test` | the Python tests alone |
| `make layout` | the GDS of integrator 1 and of tuner_analog in build/gds, which `make check` builds first |
| `make model` | the Verilog-A unit compiled by OpenVAF into build/model (every model testbench also compiles it in its own run folder) |
| `make logic` | the tuning controller synthesised by Yosys onto the kit's standard cells (build/tuner/tuner.v) and compiled with the kit's cell models for d_cosim (build/tuner/tuner_cosim.vvp) |
| `make release` | `signoff run --release` on every configuration, under which only a row out of reach may stay open |
| `make plots` | the datasheet's response curves from a fresh trim run at tt, and the layout pictures |
| `make tables` | the device sweeps in `tables/` |
| `make crossings` | the one-off runs at the crossings of the specification's ranges, recorded in the Crossings document |
| `make trim-sweep` | the model's cutoff at every code of both bands at the five corners, recorded in the trim sweep record |
| `make im3` | the model's two-tone IM3 record in both bands at the five corners |
| `make im3-transistor` | one IM3 point on the transistors (wide band, tt, code 6) for comparison with the model, recorded in the IM3 record |
| `make budget` | the tuning loop's error budget term by term from transistor runs, recorded in the tuning loop error budget record |
| `make tune-sweep` | the master testbench over temperature at the slow and fast processes and both supply ends, with seeds at the worst point, recorded in the tuning over temperature record |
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
| benches | testbenches, plain ngspice decks or Python command benches, and the controller's co-simulation wrapper and subcircuit |
| secleap | synthesis, cutoff finder, harmonic extractor, the model's parameter fits and filter netlist, the Liberty reader, the node-path check and the ngspice runner used by the command benches |
| tables | gm/ID, fT, gds and saturation-voltage sweeps of sg13_lv_nmos and sg13_lv_pmos, with their generator |
| signoff | the sign-off configurations, the locked limits and the pending list |
| doc | datasheet, design notes, the design review table, the crossings, trim sweep, IM3, tuning budget, tuning over temperature and tone records, the attempts on the out-of-reach rows, and the pictures with their generator |
| tests | unit tests, their written inputs in tests/cases, and planted faults in tests/faults |
