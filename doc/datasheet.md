# secleap datasheet

secleap is a fourth-order Butterworth lowpass for the I or Q baseband of a receiver in IHP SG13G2 at 1.2 V. It filters the differential current of a current-output mixer and delivers the filtered current to the resistor input of the next stage. The band pin selects a 10 MHz (wide) or a 2 MHz (narrow) channel, and a 4-bit capacitor trim sets the cutoff at each process, supply and temperature. The filter is a current-mode leap-frog of four OTA-C integrators with damping on the first, built from eight identical folded-cascode transconductors and four switched MIM capacitor banks. It follows the multiple-loop-feedback filter with switched capacitor arrays in the MLF OTA-C filter thesis (section 6.5), moved from 2.5 V bulk CMOS to 1.2 V sg13_lv devices.

## Pins

| pin | direction | level | function |
|---|---|---|---|
| inp, inn | input | common mode set by the filter, 0.51 V at tt | signal current into node 1 |
| outp, outn | output | common mode set by U4o, 0.52 V at tt | filtered current into a floating resistive load |
| band | input | static CMOS | 0 selects the wide band (10 MHz), 1 the narrow band (2 MHz) |
| trim0 to trim3 | input | static CMOS | binary trim code, trim3 most significant, a larger code lowers the cutoff |
| iref | input | 10 uA into the pin | reference current of the bias tree |
| pd | input | static CMOS | 1 powers the filter and the tuner's analog cells down, 0 for operation, and clk must be held low while pd is high |
| clk | input | CMOS, 40 MHz | reference clock of the tuning loop |
| rst_n | input | CMOS, asynchronous | low resets the tuning controller at once, its rise is taken on clk |
| tune | input | CMOS | a rising edge with auto high starts a tuning run |
| auto | input | CMOS | 1 gives the banks the tuned code, 0 gives them trim0 to trim3 |
| done | output | CMOS | high once a run has finished, until the next run starts |
| vdd | supply | 1.14 to 1.26 V | supply of every block |
| vss | supply | 0 V | ground |

Band and trim are buffered inside every bank, so they can come straight from a register. The top cell `secleap` holds the filter and its tuning loop. The filter alone, without the loop and with trim0 to trim3 on the banks and pd tied low, is the subcircuit `secleap_filter`, which every filter testbench runs. The common-mode levels are from the operating point of the transistor filter in `signoff sim signoff/secleap.toml model --corner tt` on 2026-12-22, with the extracted integrator 1.

## Operation

### Supply and reference

The filter runs from one supply of 1.14 to 1.26 V. A 10 uA reference current flows into iref, which the testbenches drive from a current source with 10 MOhm in parallel. One mirror tree biases every unit from that current and makes vcm, the reference of every common-mode loop, at 0.67 of the level one input-pair source-gate voltage below vdd.

### Input

The mixer's differential current drives node 1 directly. The testbenches model the mixer output as 200 kOhm and 0.2 pF from each input to ground, and every figure in this datasheet holds with that source. Its conductance, 2.5 uS differential, is 1.25 % of G and is included in the measured gain. The filter sets the input common mode, so the mixer must not force one. The source resistors draw about 2.5 uA a side at that level, which node 1's common-mode loop absorbs. The gain, HD3, headroom and dynamic-range figures are taken at 15 uA peak differential input, the largest signal that the rows cover.

### Output

U4o delivers the filtered current to the next stage. The testbenches load it with two rppd resistors (w = 2 um, l = 17.5 um, about 2.5 kOhm each) in series between outp and outn with their midpoint floating, and with 0.2 pF from each output to ground. U4o's own loop sets the output common mode, and the load must not set it. The DC current gain is G(U2f) G(U4o) / (G(U2b) G(U4b)), which depends on matching and not on the corner. At 15 uA peak the load swings about 37 mV a side. The testbenches read the output current with a 0 V source in series with each half of the load, because the rppd value moves by about 10 % with the corner.

### Band selection

With band at 0 the wide band is selected, and with band at 1 the narrow band. In the narrow band every node adds a band section of 4.51 c0 with trim plates of its own, 1.06 times the wide unit plate, so a code step moves the cutoff by nearly the same fraction in both bands. Band and trim are static pins.

### Trim

Each band is trimmed on its own. The code is chosen by stepping trim0 to trim3, measuring the -3 dB cutoff at each code, and keeping the code whose cutoff lies nearest 10 MHz in the wide band or 2 MHz in the narrow band (the lower code on a tie). A step changes the cutoff by at most 4 % of the lower of its two cutoffs, so the chosen code lies within about 2 % of the target. Code 6 is the nominal code and the best code at tt in both bands. The IP holds no cutoff detector, and the measurement belongs to the system.

The system stores two 4-bit codes, one for each band, and applies the code of the selected band together with the band pin. The codes must be found at the operating temperature after start-up. At a fixed code the cutoff falls by about 12 % from -40 to 85 C (the code-6 cutoffs of ss_cold against ss_hot and of ff_cold against ff_hot in the table below), so a stored code keeps the cutoff within the limits only over about 20 C either side of the temperature at which it was found. The trim is repeated when the die temperature has moved further. The best codes of every corner are in the characteristics table.

### Start-up

No pin needs a sequence at power-up. In the start-up testbench the supply and the reference ramp together in 1 us, with the narrow band and code 15 set because those nodes settle last. Every node's common mode settles within 20 mV of its final value well inside the 20 us that the startup row allows, and a cutoff measurement should wait that long. The reference of the bias tree sets both of its gate levels from iref alone, so the tree has no zero-current state. The testbench accepts a run only when every node ends within 60 mV of vcm and the supply current within 20 % of the power testbench's.

### Common-mode loops

Each integrator holds one common-mode loop. The cmc ports of its units are joined, so their two error amplifiers act as one loop with an averaged offset and do not fight over the node. U4o has a loop of its own on the outputs. Every loop senses its outputs through 2 MOhm rhigh resistors bypassed by 0.35 pF, compares the average with vcm, and drives 20 uA of each fold sink through cmc. U4o drives only the load, so its loop crosses over highest and keeps the least phase margin of the five loops, which the row cmfb_output_stage holds on its own.

### Tuning loop

A master-slave loop sets the trim code without a code for each part. A ninth unit, biased from the filter's own lines, integrates a ladder voltage Vr into a copy of node 2's bank in the narrow band for eight clock periods, and a comparator compares the bank's voltage Vd = Vr T / tau_m with a threshold kVr from the same rppd string. The absolute Vr cancels, so only the strip ratio k and the clock period set the result. A trial keeps its bit when Vd exceeds kVr, because the master's capacitance is then too small. Four trials from the most significant bit give the code, and the banks of all four nodes take it when done rises. k is set half a step below the ratio that hits 10 MHz at tt, so the search lands on the nearest code. One code serves both bands, because the trim scales with the band.

| cell | contents |
|---|---|
| tuner_master | the ninth unit, node 2's bank with its band pin tied high, input switches (Vr straight, Vr crossed, both inputs on the ladder's centre), output chopper switches with break-before-make phases and the bank reset switch |
| tuner_ladder | one rppd string of one strip width carrying 2.5 uA from each of vbp and vbn, centred on vcm, giving Vr (about 41 mV), its centre and kVr (about 89 mV at tt), with series rest switches in its own branches |
| tuner_comparator | input capacitors that sample kVr while zero is high and move to the bank when zero falls, four auto-zeroed gain stages and a strobed latch, with series rest switches in its own branches |
| tuner | synchronous successive-approximation controller with synchronisers for rst_n, pd, tune and auto, synthesised to the kit's standard cells (206 cells with 43 flip-flops in the synthesis of `make logic` at commit c040f0f) |

During the bank reset both master inputs sit on the ladder's centre, so the reset switch carries only the unit's offset current and the window starts from zero. The chopper swaps the unit's inputs and outputs together halfway through the window, so its offset current integrates to zero. The inputs return to the centre while the strobe is high, so the bank holds Vd while the latch decides. The master unit stays biased between runs, because its gates sit on the filter's bias lines. The ladder and the comparator rest with rest high.

| step | periods of clk | reset, zero | chop | strobe |
|---|---|---|---|---|
| wait after rst_n rises (auto high) or pd falls | 240 | high | low | low |
| bank reset and comparator zeroing, each trial | 16 | high | low | low |
| integration, first half | 4 | low | low | low |
| integration, second half | 4 | low | high | low |
| decision | 1 | low | high | high |

A run after rst_n takes about 8.6 us, of which 2.5 us is the four trials. A rising edge of tune while idle with auto high starts the trials at once. tune and auto are ignored during a run. With auto low the trim pins reach the banks through one register and the loop rests. A rise of auto before any run has finished since reset starts a run, and the banks keep the trim pins until it ends. After a finished run a rise of auto gives the banks the last tuned code within a few clock periods and starts no run, so a tune edge is needed for a new code.

rst_n low clears every register of the controller at once, and the controller leaves reset on the second rising edge of clk after rst_n rises. The tuned code and the banks' code go to 6, the middle of the trim range, and done falls, whether a run was in progress or not. With auto high a new run then starts after the 240-period wait. With auto low the banks show 6 for four periods after rst_n rises and then take the trim pins.

pd high stops any run. The controller takes pd through a synchroniser that pd sets without a clock edge, so it sees pd even while clk is stopped, and no trial runs while pd is high. A run that pd interrupts starts over once pd has been low for the 240-period wait (6 us), which exceeds the bias's start-up time under Power-down. A run asked for while pd is high, by the rise of rst_n or by a tune edge, waits the same way, and so does a tune edge within 6 us of the fall of pd. Meanwhile the banks keep the last finished code, and done stays low until a run has finished with pd low throughout. pd raised and lowered between runs moves neither the code nor done and starts no run. clk must be held low while pd is high, because the controller's flip-flops draw current at every clock edge. tune is sampled on clk, so a tune request made while clk is stopped must stay high until clk runs again.

The logic testbench runs these sequences on the RTL and on the gate netlist, with clk running and with clk held low while pd is high, and found no failure and no unknown output on either (`signoff sim signoff/secleap.toml logic`, commit c040f0f, Icarus with the kit's cell models). The stock flow routed the same RTL with no violation and a worst slack of 18.92 ns setup and 0.274 ns hold at the slow corner and 19.55 ns and 0.116 ns at the fast corner (`signoff sim signoff/secleap.toml flow`, commit c040f0f, Liberty timing after routing).

The tuning testbench runs the tree and the tuner's analog cells as transistors and the controller's gate netlist in Icarus through ngspice's d_cosim. clk comes from a source with 200 ps edges through 50 Ohm with 0.2 pF of line, and enters the controller through a bridge with one threshold at half the supply, as the comparator's output does. Each controller output drives the corner's supply through the output resistance of sg13g2_dfrbpq_1, with its liberty transition and delay at a light load from the typical, slow or fast library. Code and done are read at the transient's end, and the filter's AC runs at that code in a deck of its own. In `.ci/run` on a clean clone of c1ae94b (2026-12-23; schematic tuner cells, the filter's AC with the extracted integrator 1) every run ended with done high 8.565 us after rst_n rose, on codes 6, 3, 0, 15 and 10 at tt, ss_cold, ss_hot, ff_cold and ff_hot, the codes of the master's trials at the same corners. The wide cutoff lay between 9.895 and 10.158 MHz and the narrow one between 1.992 and 2.045 MHz. Each co-simulated transient took 72 to 77 s of CPU.

On ten fixed mismatch seeds at each of tt, ss_cold and ff_hot the tuning loop itself gave 10.009 to 10.123 MHz wide and 2.001 to 2.055 MHz narrow in the same CI run (rows tuned_wide_seeds and tuned_narrow_seeds). The master testbench's seeds run in `make budget` and `make tune-sweep`. The loop's error budget, measured term by term at the corners and on the seeds, is kept in the tuning loop error budget record, which `make budget` writes. Its largest term is one code for both bands. At the master's code the narrow cutoff lies 2.0 % above the wide one, relative to their targets, at ss_cold and 0.7 % below it at ff_hot, against 0.3 % in the budget, because the wide band carries the unit's excess phase at 10 MHz and the narrow band little of it. Both bands stay within the cutoff limits on every seed.

### Power-down

With pd high the filter and the tuner's analog cells are turned off, and the supply current falls to leakage. The bias tree opens its reference input with a series PMOS and returns iref to vdd through a PMOS clamp, so the reference current flows back into vdd and the pin stays within a few millivolts of it. The reference node, the diode gate and the NMOS lines vbn and vbnc go to vss, the PMOS lines vbp and vbpc go to vdd, and the common-mode divider is opened at its foot. Every unit, the master unit, the ladder and the comparator then carry no current. Minimum NMOS switches tie both sides of nodes 1 to 4, the outputs and the master bank to vss, and a PMOS ties vcm to vdd, so no bank is left to drift. They are off in operation, where each adds about 0.5 fF and under 1 nS to its node (design notes, "Nodes tied in power-down"). pd is a static pin.

The controller is neither reset nor unpowered, so it keeps its registers and the tuned code. clk must be held low while pd is high. Each of the controller's 43 flip-flops takes about 32 fJ of internal energy at every clock period (typical library), so a clock left running at 40 MHz draws about 45 uA, far above the power-down current. In a tuning run followed by 5 us of pd high with clk held low, neither a code pin nor done changed at any of the five corners, and with pd high from power-up until 10 us after rst_n the run reached code 6 at tt, as a plain run does, 8.540 us after pd fell (rows retention_code_moves and pd_release_code_difference, retention and pd_release testbenches in `.ci/run` on a clean clone of c1ae94b, schematic tuner cells, controller co-simulated).

When pd falls the tree restarts from iref alone, as at power-up, and no other pin needs a sequence. The clock may start again shortly before pd falls, as in the power_down testbench. A cutoff measurement or a tuning run should wait for the start-up time below.

| figure | tt | ss_cold | ss_hot | ff_cold | ff_hot | source |
|---|---|---|---|---|---|---|
| analog supply current with pd high and clk low, uA | 0.039 | 0.003 | 0.098 | 0.054 | 1.35 | extracted integrator 1, schematic tuner cells, controller co-simulated |
| controller leakage, uA | 0.034 | 0.168 | 0.168 | 0.069 | 0.069 | the kit's Liberty files |
| supply current with pd high, uA (power_down_current at tt, power_down_current_corners) | 0.073 | 0.171 | 0.266 | 0.123 | 1.42 | sum of the two above |
| supply current with pd high and clk running at 40 MHz, uA (no row) | 45.5 | 41.0 | 41.1 | 50.2 | 51.5 | the sum above and the clock energy of the 43 flip-flops from the Liberty files |
| start-up from the fall of pd to 20 mV, us (startup_power_down) | 3.58 | 3.57 | 3.83 | 3.29 | 3.42 | extracted integrator 1 |

The power_down_current row allows at most 1 uA at tt and startup_power_down at most 20 us at every corner. Every figure of the table comes from `.ci/run` on a clean clone of c1ae94b (2026-12-23), where the power_down and startup_pd testbenches ran at the five corners.

The power_down testbench runs the top cell in the wide band with auto high and the trim pins low. Its supply, reference and pd ramp from zero in 1 us, rst_n rises at 1.1 us, the clock gives eight periods from 1.2 us and is then held low, and the analog supply current, the reference source included, is averaged from 38 to 40 us, once the nodes that only leakage holds have settled. The banks must then hold the controller's default code 6, which the trim pins cannot give. The controller's gate netlist runs in Icarus inside the transient, so its own current is not in the supply. Its leakage is the sum of cell_leakage_power over the 206 cells of the gate netlist, divided by the library's supply: the typical library (1.20 V, 25 C) at tt, the slow one (1.08 V, 125 C) at the ss corners and the fast one (1.32 V, -40 C) at the ff corners. The slow library therefore overstates the leakage at ss_cold, and the fast one understates it at ff_hot. The clocked figure adds, for every clocked cell, the rise and fall internal energy of its clock pin at the shortest transition and the lightest load of the table, times 40 MHz and divided by the supply. The charge of the clock pins themselves comes from the clock's driver and is not counted.

The startup_pd testbench runs secleap_core with DC supplies in the narrow band at code 15, as the start-up testbench does, holds pd high until 2 us and measures from the fall of pd. With pd high the filter alone draws 0.052 uA at tt, 0.004 uA at ss_cold and 1.30 uA at ff_hot in that testbench. At tt the current with pd low is 1.83 mA there, with the tuner's master unit absent.

## Characteristics

The figures of the tables below come from `.ci/run` on a clean clone of c1ae94b on 2026-12-23, which ran `make check` and so plain `signoff run` on every configuration in `signoff/`. The filter is simulated with the extracted netlist of integrator 1 (capacitance only) and the other cells as schematic netlists with estimated wire loads, which the source column calls extracted integrator 1. Figures are in the wide band unless a row says otherwise. The passives take their worst case at the slow corners and their best case at the fast ones.

| corner | process | vdd (V) | temperature (C) |
|---|---|---|---|
| tt | tt | 1.20 | 27 |
| ss_cold | ss | 1.14 | -40 |
| ss_hot | ss | 1.14 | 85 |
| ff_cold | ff | 1.26 | -40 |
| ff_hot | ff | 1.26 | 85 |

### Locked rows

| row | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | worst | source |
|---|---|---|---|---|---|---|---|---|
| current gain at 1 MHz, 15 uA peak, dB (function_tt at tt, function) | -0.5 to 0.5 | -0.159 | -0.155 | -0.235 | -0.091 | -0.170 | ss_hot | extracted integrator 1 |
| cutoff at the best code, MHz (cutoff_wide) | 9.6 to 10.4 | 10.06 (6) | 10.02 (3) | 9.90 (0) | 10.16 (15) | 10.09 (10) | ff_cold | extracted integrator 1 |
| cutoff at the best code, narrow, MHz (cutoff_narrow) | 1.92 to 2.08 | 2.018 (6) | 1.978 (4) | 1.992 (0) | 2.029 (15) | 2.005 (10) | ff_cold | extracted integrator 1 |
| cutoff at code 6, MHz (cutoff_wide_untrimmed) | reported | 10.06 | 9.13 | 8.09 | 12.90 | 11.33 | | extracted integrator 1 |
| cutoff at code 6, narrow, MHz (cutoff_narrow_untrimmed) | reported | 2.018 | 1.856 | 1.623 | 2.592 | 2.252 | | extracted integrator 1 |
| largest trim step against the lower cutoff, both bands, % (trim_step) | at most 4 | 3.78 | 3.76 | 3.80 | 3.79 | 3.80 | ss_hot and ff_hot | extracted integrator 1 |
| passband deviation to 7 MHz, dB (passband) | at most 0.5 | 0.275 | 0.358 | 0.267 | 0.266 | 0.262 | ss_cold | extracted integrator 1 |
| passband deviation on 10 mismatch seeds at tt, dB (passband_mismatch) | at most 0.5 | 0.21 to 0.30 | | | | | tt, seed 7 | extracted integrator 1 |
| attenuation at 20 MHz, dB (attenuation) | at least 21 | 25.6 | 25.1 | 26.4 | 25.0 | 25.8 | ff_cold | extracted integrator 1 |
| HD3 at 1 MHz, 15 uA peak, dBc (hd3, hd3_stretch) | at most -40 (stretch -46) | -54.8 | -55.8 | -52.7 | -57.5 | -54.6 | ss_hot | extracted integrator 1 |
| dynamic range to 20 MHz, dB (dynamic_range, dynamic_range_stretch) | at least 46 (stretch 52) | 47.3 | 47.7 | 47.3 | 47.6 | 47.1 | ff_hot | extracted integrator 1 |
| least headroom at the peak swing, mV (headroom) | at least 0 | 25.6 | 33.7 | 18.6 | 27.8 | 18.0 | ff_hot | extracted integrator 1 |
| phase margin of the weakest common-mode loop, deg (cmfb_phase_margin) | at least 50 | 71.6 | 72.6 | 69.8 | 72.2 | 70.0 | ss_hot | extracted integrator 1 |
| start-up to 20 mV, us (startup) | at most 20 | 4.01 | 4.06 | 4.27 | 3.71 | 3.85 | ss_hot | extracted integrator 1 |
| supply power, mW (power) | at most 7 at tt | 2.47 | | | | | tt | extracted integrator 1, schematic tuner cells at rest |
| model against transistors, wide cutoff, % (model_agreement) | at most 3 | 0.31 | 0.28 | 0.49 | 0.65 | 1.01 | ff_hot | model against extracted integrator 1 |

The best code of each corner is given in parentheses. Every locked row of the transistor filter was met in that run, and the stretch dynamic range of 52 dB was missed. The model figures come from the same run.

### Rows of the project

| row | limit | tt | worst | source | status |
|---|---|---|---|---|---|
| phase margin of U4o's common-mode loop (cmfb_output_stage) | at least 50 deg | 71.6 deg | 69.8 deg, ss_hot | extracted integrator 1 | met |
| least output-branch current at the 15 uA peak, 10 seeds at tt (branch_mismatch) | at least 3 uA | 11.9 to 13.5 uA | 11.9 uA, seed 8 | extracted integrator 1 | met |
| least headroom, 10 seeds at ss_hot and ss_cold (headroom_mismatch) | at least 0 mV | not run | 16.2 mV, ss_hot seed 7 | extracted integrator 1 | met |
| tuned cutoffs, one run of the loop at every corner (tuned_wide, tuned_narrow) | 9.6 to 10.4 MHz, 1.92 to 2.08 MHz | 10.06 and 2.018 MHz (code 6) | 10.16 MHz ff_cold, 2.045 MHz ss_cold | schematic tuner cells, controller co-simulated, extracted integrator 1 | met |
| tuned cutoffs, 10 seeds at tt, ss_cold and ff_hot (tuned_wide_seeds, tuned_narrow_seeds) | as above | | 10.12 MHz ff_hot seed 2, 2.055 MHz ss_cold seed 2 | as above | met |
| tuning run's code against the master's trials (tuning_master_agreement), cutoffs at the master's code (master_wide, master_narrow) | equal codes, cutoff limits | 0, 10.06 and 2.018 MHz | 0 at every corner, 10.16 MHz ff_cold, 2.045 MHz ss_cold | schematic tuner cells | met |
| code and done across 5 us of pd (retention_code_moves), run with pd released 10 us after rst_n (pd_release_code_difference) | no change, the plain run's code | 0 and 0 | 0 at every corner | controller co-simulated | met |
| supply current with pd high (power_down_current at tt, power_down_current_corners), start-up from pd (startup_power_down) | at most 1 uA at tt, at most 20 us | 0.073 uA, 3.58 us | 1.42 uA ff_hot (reported), 3.83 us ss_hot | controller co-simulated, Liberty leakage | met |
| distance of a best-code cutoff to the cutoff limits, both bands (trim_end_margin) | at least 3 % | 3.09 % | 2.42 %, ff_cold (wide, code 15) | extracted integrator 1 | out of reach |
| phase of integrator 1 at 10 MHz against -90 deg (integrator1_phase) | -0.75 to 0.75 deg | 2.6 deg | 3.19 deg, ss_cold | extracted integrator 1 alone | out of reach |
| model cutoff at its own best code (model_cutoff) | 9.6 to 10.4 MHz | 10.09 MHz (code 6) | 10.22 MHz, ff_cold (code 15) | model | met |

The tuning rows run the loop itself, logic included, at every corner and on the seeds. The power-down section gives the power-down rows at each corner.

The two unmet rows are out of reach after three recorded attempts each. They stand in `signoff/pending`, and `signoff run` prints them as unmet with their best figures. The end margin is short because the corners spread the untrimmed cutoff by 1.59 while a linear binary trim whose largest step is near 3.8 % spans about 1.55. The phase lead of integrator 1 comes from node 1's loss, each unit's output conducting about 2.7 uS a side at tt, and adds about 1.4 % to U1d's damping in the filter. The passband figures above include it.

On ten seeds at ss_hot and ss_cold the least headroom lies between 16.2 and 35.3 mV, the least at ss_hot. The noise testbench puts 18 % of the output noise in U4o, whose noise reaches the load unfiltered, 19 % in integrator 1 (U1d and U2b) and 4 % in the load.

The unit alone was run on the schematic with `signoff sim signoff/secleap.toml ota unit_noise` at the five corners on 2026-12-22. The `ota` testbench gives a port transconductance of 200.5 uS at tt (177.6 uS at ss_hot, 231.6 uS at ff_cold), an excess phase at 10 MHz into a floating short between -0.56 and +0.76 degrees, and an output common mode 0.2 to 15.6 mV above vcm. The `unit_noise` testbench gives 4.5 pA/rtHz of output noise at 1 MHz at tt with a flicker corner of 186 kHz.

### Model

The Verilog-A unit is a differential transconductor with a cubic term, a first-order excess phase, output conductance and input and output capacitance per side, compiled by OpenVAF. The model testbench takes its parameters at each corner from block simulations of the schematic unit, the banks of nodes 2 to 4 and the extracted integrator 1. G and the cubic term come from a DC sweep of the differential input over 150 mV either way into a floating short, the excess phase from the transadmittance at 10 MHz, and the conductance and capacitances from admittances at 1 MHz. The model filter has the wiring, wire loads and test environment of the transistor filter. Both filters are compared at the transistors' best wide code and at code 6, and fc_error_pct is the larger error. The model's own best-code cutoff is held by model_cutoff, and the planted fault with the degeneration resistor at half its length must fail that row.

The unit parameters that the model testbench extracted in the same run are below. G is the slope at zero of the DC sweep, and the cubic term takes the rest of its curvature. The phase is the unit's transadmittance at 10 MHz into a floating short, positive for a lead.

| corner | G (uS) | cubic term (uA/V^3) | phase at 10 MHz (deg) | output conductance (uS a side) | input capacitance (fF a side) | output capacitance (fF a side) |
|---|---|---|---|---|---|---|
| tt | 200.5 | -401 | 0.03 | 2.66 | 204 | 445 |
| ss_cold | 203.1 | -372 | 0.76 | 2.56 | 183 | 481 |
| ss_hot | 177.6 | -265 | 0.16 | 2.93 | 200 | 484 |
| ff_cold | 231.6 | -823 | -0.03 | 2.41 | 207 | 407 |
| ff_hot | 201.3 | -435 | -0.57 | 2.79 | 223 | 409 |

The planted fault `tests/faults/degeneration_half.patch` draws every schematic unit's degeneration resistor at half its length. The model follows it through its block simulations, and its best-code cutoff reaches only 15.39 MHz at ff_cold (code 15), so `model_cutoff` fails at four of the five corners.

| record | conditions | tt | worst | source |
|---|---|---|---|---|
| trim sweep | cutoff at all 16 codes in both bands at the five corners | code 6, 10.09 MHz wide and 2.028 MHz narrow | 10.22 MHz, ff_cold, wide (code 15) | model |
| two-tone IM3, wide | two tones of 7.5 uA peak near 2 and 2.2 MHz, the model's own best code | -58.5 dBc (code 6) | -56.0 dBc, ff_cold (code 15) | model |
| two-tone IM3, narrow | two tones of 7.5 uA peak near 0.4 and 0.44 MHz, the model's own best code | -58.9 dBc (code 6) | -56.3 dBc, ff_cold (code 15) | model |
| two-tone IM3 on the transistors | wide band, tt, code 6, the same tones | -60.2 dBc, 1.6 dB below the model's -58.5 dBc | not run at other corners | extracted integrator 1 |

The trim sweep and the IM3 figures are recorded with their commands and dates in the trim sweep record and the IM3 record.

## Curves

![responses at tt](response.png)

The responses in both bands at every code, and the passband at the best code against an ideal Butterworth at the same cutoff, come from the trim testbench at tt with the extracted integrator 1, run by `make plots` on 2026-12-22.

![trim sweep of the model](trim_sweep.png)

The model's cutoff against code at the five corners in both bands, with the cutoff limits drawn, comes from `make trim-sweep` on 2026-12-22.

![two-tone IM3 of the model](im3.png)

The model's two-tone IM3 at the five corners in both bands comes from `make im3` on 2026-12-22.

![layout of integrator 1](integrator1.png)

The layout of integrator 1 is pictured from the GDS that `layout/integrator1.py` writes, by `layout/plot.py` in `make plots` on 2026-12-22. The two units sit above the bank, whose unit plates fill the centre and whose band and fixed plates fill the sides.

![layout of the tuner's analog cells](tuner_analog.png)

The tuner's analog cells are pictured from the GDS that `layout/tuner_analog.py` writes (commit 22e377a), by `layout/plot.py build/gds/tuner_analog.gds doc/tuner_analog.png`. The master bank fills the bottom. Above it, one channel of metal3 tracks runs between a row of nmos devices and rppd strips below and a row of pmos devices above, which steps down where a block needs fewer tracks. The master unit sits above the left end, over the master's switches, and the capacitors of the comparator and the ladder sit above the comparator's devices.

## Area and power

Integrator 1 is drawn and covers 216 x 279 um (60,327 um2). The tuner's analog cells are drawn as tuner_analog and cover 641 x 419 um (268,613 um2, `signoff run signoff/tuner_analog.toml` on commit 22e377a). The other integrators, U4o and the bias tree exist only as schematics, so no total area is given.

The power testbench gives 2.47 mW at tt in `.ci/run` on a clean clone of 9f32173 (2026-12-23), the average supply power from 10 to 12 us with the reference included, no input signal, wide band and code 6, and the tuner's analog cells between runs: the master unit biased, the ladder and the comparator resting (schematic tuner cells and extracted integrator 1). Without the tuner the same testbench gave 2.20 mW (`make check`, 2026-12-22), so the master adds 0.27 mW. Each unit is biased at 220 uA, about 0.26 mW at 1.2 V. The controller's clocked power is not in the testbench: the stock flow's power report, with its default switching activity at 40 MHz, gives 0.100 mW at the slow corner and 0.152 mW at the fast corner (the `flow` testbench's run, 2026-12-22, Liberty estimate).

## Circuit

| block | contents | main sizes |
|---|---|---|
| ota | PMOS input pair (120/0.5 um) with split tails of 60 uA and a 3.1 kOhm rppd between the sources, bypassed by 0.26 pF for phase lead. NMOS fold with 70 uA sinks at 2 um, 30 uA output branch with NMOS and PMOS cascodes, 2 MOhm rhigh averaging resistors with 0.35 pF bypass, and a diode-loaded error amplifier driving 20 uA of each sink through cmc | G = 200 uS |
| capbank | c0 less the node's parasitics as two fixed plates, four binary trim bits of 4.12 % of c0 in unit plates, a band section of 4.51 c0 with its own trim bits in plates 1.06 times the unit, NMOS bottom-plate switches with inverter and NAND drivers | c0 = 1.729, 4.893, 7.130 and 6.924 pF for nodes 1 to 4 |
| bias | low-voltage cascode reference from iref, cascoded PMOS reference, RC-filtered gate lines and the vcm divider with an input-pair replica. The reference devices are stacks of the mirrors' own fingers, so their mismatch moves every unit's current balance by little. Small switches open the reference input and the divider on pd and hold the gate lines at their off rails | 10 uA in, about 50 uA in all |
| integrator | one bank and the units that drive its node, cmc ports joined | |
| integrator1 | the drawn integrator of node 1: U1d and U2b side by side above bank 1, input pairs as cross-coupled quads in common centroid with each segment in its own source's n-well and dummies at the row ends, resistors as straight segments, trim and band plates about the bank's centre | |

## Changes from the original design

The original design is the filter in section 6.5 of the MLF OTA-C filter thesis, and the table cites that thesis by section.

| item | original | secleap | reason |
|---|---|---|---|
| supply and process | 2.5 V, 0.18 um bulk CMOS | 1.2 V, SG13G2 sg13_lv devices | the target kit |
| transconductor | input pair with active biasing and a differential active load (section 5.2) | folded cascode with rppd degeneration and resistive-averaging CMFB | headroom and gain at 1.2 V |
| G | 50 uS | 200 uS | the node swing at 15 uA peak (87 mV at node 3) stays inside the common-mode window at 1.14 V |
| bands | C_j alone for WLAN, C_j plus a switched C'_j of five times C_j for Bluetooth and WCDMA, tuned from 0.51 to 11.2 MHz | band section of 4.51 c0 with its own trim plates, and a 4-bit binary trim | fixed 10 and 2 MHz channels, trimmed at every corner. The band section is more than four times c0 because the narrow node must be five times the whole wide node, parasitics and off-bit residue included |
| excess phase | the unit has no internal node (section 5.2.2) | 0.26 pF MIM across the degeneration resistor | the fold node lags by 2 degrees at 10 MHz, and a degree of phase in every unit moves the cutoff by about 3.2 % |
| common mode | not given in section 6.5 | one loop per integrator with the units' cmc ports joined, and one for U4o | two error amplifiers on one node fight over it |

## Sign-off

`make check`, which `.ci/run` calls, runs plain `signoff run` on `signoff/integrator1.toml`, `signoff/secleap.toml` and `signoff/tuner_analog.toml`, and `make release` runs `signoff run --release`, under which only a row out of reach may stay open. Only SIGNOFF PASS is signed off. In `.ci/run` on a clean clone of c1ae94b (2026-12-23, 295 tests passed, 1,622 s in all, 1,514 s of them in the rows of `signoff/secleap.toml`) each configuration ended SIGNOFF OPEN with every open item in `signoff/pending`. `signoff/secleap.toml` met 37 of its 38 items, every locked row among them, and missed only the trim end margin, which is out of reach. `signoff/integrator1.toml` passed DRC, LVS and its extraction and missed only the phase of integrator 1, out of reach. `signoff/tuner_analog.toml` passed DRC, LVS and its extraction and missed the master's margin on the drawn cell, which stays pending. The four planted faults were caught: the cmfb polarity slip fails function_tt, the half-length degeneration resistor moves the model's own cutoff out of model_cutoff, the wrong comparator sense in the controller fails logic_bench on the RTL and on the rebuilt gate netlist, and one input-quad segment with its gates crossed fails integrator 1's LVS.

The secleap rows took about 180 core-minutes in that run: the tuning testbench 71 (35 runs of about two minutes), headroom 40, trim 26, master 8, retention 7, and under 5 each for the others. `make release` was last run on 2b864b9, before the power-down and the co-simulated loop, and has not been run on this design.

## What has not been run

Integrator 1 and the tuner's analog cells (tuner_analog) are drawn. The other integrators, U4o and the bias tree are simulated from their schematics with estimated wire loads, and no layout of the whole filter exists. The tuning and master rows run on the schematic tuner cells, and tuner_analog's own row, the master's margin in one trial at code 6, is missed on its extraction. A tuning run at tt with the drawn tuner_analog (extracted, capacitance only) in place of the schematic tuner cells fails the tuned-cutoff limits in both bands. That run was made outside CI, and the project holds no testbench for it yet. Setting k again from the one-trial margin testbench alone may therefore not bring the loop back, and the drawn cell's use in the loop stays pending.

The tuning loop meets its rows at the five locked corners and on ten seeds at tt, ss_cold and ff_hot, but not between the corners. The tuning over temperature record (`make tune-sweep`, commit 22a7104, master testbench, schematic tuner cells) puts the narrow band's tuned cutoff at 2.099 MHz at ss, 1.14 V and 35 C, 0.95 % of the target beyond its limit, and 2.103 MHz on the worst of ten seeds there, while the wide band keeps 0.36 % (10.364 MHz). The master measures G over C at DC, and the filter's cutoff also carries the units' excess phase at 10 MHz, so one code for both bands and the tracking add up at such points. The levers of the tuning budget, a unit phase within 0.4 degrees over the corners or a master at 10 MHz, are not built.

The tone record (`make tune-tone`, commit c87301b) ran once, at tt. The output tone moved by at most 0.019 % across the requested run, but every node's common mode fell by 16 to 22 mV against its level between the runs, about 0.1 us after the tune request woke the ladder and the comparator (design notes, "Common modes moved by the tuner's rest switches"). At ss_hot the least headroom is 18.6 mV, and no run has checked that corner across a tune request.

The controller is judged by its logic testbench on the RTL and the gate netlist and by the stock flow. In the circuit testbenches it runs in Icarus through d_cosim, so its own supply current is taken from the Liberty files and not simulated, and pd rising while clk runs, which the datasheet forbids, was not simulated at the gate level. The power row counts the tuner's analog cells at rest but not the controller's clocked power. The master, the comparator and the tuning run have not been run at the crossings, and the comparator's own testbench (`benches/comparator.py`) runs outside CI. The model's trim sweep and two-tone IM3 record run outside CI as make targets, and IM3 on the transistors is a single point. ngspice's devices are silent in transient, so the dynamic range comes from `.noise`. Switching band or trim while a signal runs was not simulated. Two project rows are unmet and out of reach (the trim end margin and the phase of integrator 1).
