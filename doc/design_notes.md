# Design notes

Each entry is a failure met while the circuit was built, with its cause and the fix that went in. Figures are from the schematic unless an entry says otherwise.

## Common-mode window from the device tables

The plan's headroom table used assumed saturation voltages. `tables/window.py` replaces them with the swept tables at the unit's own current densities (sink 2 uA/um at L = 2 um, NMOS cascode 0.5 uA/um at L = 0.5 um, tail 0.33 uA/um at L = 2 um, pair 0.5 uA/um at L = 0.5 um). The low bound is the sink's saturation voltage plus the 50 mV that the bias tree leaves above it, the cascode's saturation voltage and the 44 mV node swing. The high bound is the supply less the tail's saturation voltage, the pair's source-gate voltage and the swing.

| corner | sink vdsat (V) | cascode vdsat (V) | tail vdsat (V) | pair vsg (V) | window (V) |
|---|---|---|---|---|---|
| tt | 0.169 | 0.115 | 0.151 | 0.411 | 0.378 to 0.593 |
| ss_cold | 0.137 | 0.090 | 0.126 | 0.489 | 0.321 to 0.481 |
| ff_hot | 0.198 | 0.135 | 0.171 | 0.325 | 0.427 to 0.720 |

The real ss_cold window is 160 mV wide, against the plan's 50 mV. The cold devices run closer to weak inversion at these densities, so their saturation voltages are lower than assumed. The binding corner is ss_hot instead, which the tables do not sweep. There the sinks' saturation voltage rises to about 0.21 V and the tails' to 0.18 V, and the headroom testbench's least margin is 16 mV.

## Bias port left floating

The first filter run gave a current gain of -124 dB. The reference diode's gate was the `iref` net, and the `vbn` port of the bias cell was connected to nothing inside it, so every fold sink was off. `vbn` is now driven from the diode gate through a 15 kOhm rppd with 0.95 pF to ground. No dc current flows in it, and it keeps high-frequency pickup off the gate line of the sinks, which are the largest noise source.

## Zero-current state of the bias tree

After the 1 us supply ramp the filter sat with every node near ground. The NMOS cascode level was made by a branch fed from `vbp`, and `vbp` came through a cascode whose gate was that level, so the tree had a stable state with no current. The reference is now a low-voltage cascode in which the reference current alone sets both gate levels (a resistor between the cascode gate and the diode gate), so no level depends on another branch.

## Common-mode error over corners

The output common mode first sat 40 to 50 mV below `vcm` at ss_cold. The cmfb error amplifier has diode loads, so its static error is the corner-to-corner change in the current that its part of the sink must carry, divided by its transconductance. That current moved by 15 uA because the reference diode (1.3 um wide) and the sinks (5 um fingers) had different narrow-width shifts, and the NMOS mirror feeding the PMOS reference saw a drain voltage that moved by 0.3 V over corners. Every NMOS mirror device now uses the same finger width, both reference mirrors are cascoded, and the output branch was set to 40 uA so that the cmc part carries its nominal 20 uA at tt. After the later changes to the unit the error is 7 to 14 mV at every corner (`cm_error_mv` of the `ota` testbench under `signoff sim`).

## Excess phase of the unit

The first unit had 2 degrees of phase lag at 10 MHz, from the fold node (the 120 um input devices and the sinks on the cascode's source). A MIM capacitor across the degeneration resistor adds a zero that cancels it. It was first tuned with the unit driving 1 kOhm per side, which hides the output pole, and then gave 1.5 degrees of lead into a short. The capacitor is now tuned into a floating short, which is what a capacitor node presents at 10 MHz. It is 0.26 pF, and the `ota` testbench gives between -0.56 and +0.75 degrees over the five corners.

## Common-mode loop margin at the output stage

The cmfb testbench gave 31 degrees at U4o and 50 at node 1. U4o drives only the load, so its loop crosses over near 70 MHz, where the sense network (2 MOhm averaging resistors bypassed by 40 fF against the amplifier's gate capacitance) and the cmc node add their lag. The cmc part of each sink was halved, the error amplifier's current doubled (a lower cmc impedance) and the bypass capacitors raised to 0.35 pF. The weakest loop is still U4o's, at 72 degrees at tt and 70.7 at ff_hot in the final unit.

## Headroom at ss_hot

With the sinks at gm/ID 7 and the tails at 9, the window closed at ss_hot (1.14 V, 85 C), where the sink's saturation voltage reached 0.257 V and the tail's 0.212 V. Both were made twice as wide (gm/ID 11 and 13 at tt).

After the noise changes below, the headroom testbench gave -8.7 mV at ss_hot, at U1d's NMOS cascode. Node 1 sits lowest, because the source's 200 kOhm resistors pull 2 uA per side from it against the cmfb's finite gain, and its swing peaks at 17.6 MHz. `vcm` was raised to 0.65 of the supply less the pair's source-gate voltage, the NMOS cascodes were widened to 60 um and the fold nodes lowered by 20 mV (the level-shift resistor from 32 um to 26 um). The least margin at ss_hot is now 16 mV.

## Dynamic range below 46 dB

The first whole run gave 45.4 to 45.8 dB at every corner, against 46. The unit testbench `unit_noise` read 5.6 pA/rtHz at 1 MHz with a white floor of 4.7 and a flicker corner near 400 kHz, with the sinks, tails and output-branch sources each above their budget. The pair current was cut from 80 to 60 uA (R from 3.4 to 3.1 kOhm for the same G), the output branch from 40 to 30 uA, and every mirror device of the tree was made 2 um long at twice its width, which halves its flicker noise at the same saturation voltage. The unit now reads 4.5 pA/rtHz at 1 MHz with a flicker corner of 190 kHz, and the filter 47.0 to 47.7 dB over the five corners.

Taking the cmc part and its diodes to 2 um as well put four times the gate area on the cmc node and cut U4o's loop margin to 52 degrees, so those stay 1 um long. Their own noise is small, and what reaches them through cmc is common mode.

## Cutoff off centre

The first trim run put the untrimmed wide cutoff at 9.0 MHz at tt, so ss_hot could not reach 9.6 MHz even at code 0 (8.8 MHz). The units' input and output capacitance and the bank's own residue came to more than the estimate that `cpar` takes off the bank. Every c0 was scaled by 0.9, which brought code 6 to 10.04 MHz at tt.

The narrow band then sat at 2.18 MHz at code 6 (best code 9), because the band section was four times c0 while the wide node holds c0 and its parasitics. The band section is now 4.5 c0 (`kband`), and code 6 gives 2.02 MHz.

## Operating point of the cmfb testbench

ngspice's first operating point at ss_cold fails gmin and source stepping and ends in its transient fallback, which signoff notes and which can leave a loop in a false state. Gmin stepping is off in that testbench (source stepping ramps the circuit as at power-up, and every later point converges from the one before), and every operating point is checked for node common modes within 60 mV of `vcm` before the loop gain is read.

## Common-mode reference over corners

The first `vcm` replica was the supply less a resistor drop and the input pair's source-gate voltage. It sat 90 mV below the window's centre at ss_cold and 20 mV from its top at ff_hot, because the rppd drop grows at the slow corner where it should shrink. `vcm` is now 0.63 of the supply less the source-gate voltage of an input-pair replica, from a resistor divider, which follows the window's centre at every corner.

## OSDI models lost in the command testbenches

A `.spiceinit` in a run folder hides the one in `SPICE_USERINIT_DIR`, which loads the kit's OSDI models, so every PSP device failed to load. `secleap.spice.run` now writes the thread setting followed by the user's start-up file into the run folder.

## Trim span short of the corner spread

The first cut's trim stepped by at most 3.45 % of the higher cutoff and spanned 1.54, while the corners spread the untrimmed wide cutoff by 1.59 (8.03 MHz at ss_hot and 12.79 MHz at ff_cold, code 6). ss_hot needed code 0 and ff_cold code 15, with 1.5 % and 2.0 % left to the cutoff limits. A step is now counted against the lower cutoff of its two codes. The unit plate was raised to 0.0412 c0, the band-trim plates to 1.06 times that, and the nodes and the band section were scaled to centre the corners on the span, which gives a largest step of 3.80 % in both bands (trim testbench at the five corners, schematic). A plate of 0.0418 c0 gave 3.87 %, over the project's bound of 3.85 %.

The end margin stays below the 3 % the span was meant to leave. A linear binary trim whose largest step is x spans 1 + 15x, about 1.55 with the off-bit residue, against a spread of 1.59, so both end corners sit about 1 % from the target. A corner that falls between two codes loses up to half a step as well. The figure and the attempts are in `signoff/pending` under `trim_end_margin`. Fifteen thermometer segments of geometric weight would reach about 3.2 %, but their decoder and band gates more than double the transistors of every bank and the run time of every filter testbench.

## Common-mode spread on the mismatch seeds

Ten fixed seeds at ss_hot took U1d's NMOS cascode margin from 16.9 mV to 4.3 mV (sigma 7 mV, against about 1 mV at every other unit). An operating point on the same seeds showed the cause: the common mode of every node moved with the seed by the same amount, sigma 6 to 9 mV. The shared part is the bias tree, whose 5u/2u vbn diode, 10u/2u NMOS mirror and 60u/2u PMOS diode set the current balance of every unit at once, and each common-mode loop holds its node to that balance error over its own transconductance, about 5 mV per uA. U1d shows it first because it reads and drives node 1, so its branch current is lowest when its own output is lowest, and its cascode has the least margin before any mismatch.

The reference devices are now stacks of the same fingers with the same density (three 15u/2u devices for the diode, three 30u/2u for the mirror and two 120u/2u for the PMOS diode), which brought the common-mode sigma to 2 to 5 mV at ss_hot. `vcm` was raised from 0.65 to 0.67 of the supply less the pair's source-gate voltage, about 12 mV, which the tails can spare. The row `headroom_mismatch` holds the seeds at ss_hot and ss_cold.

## Phase lead of integrator 1

The integrator1 testbench reads a lead of 2.4 to 3.2 degrees at 10 MHz on the extracted cell, against the 0.75 degrees budgeted for a unit's excess phase. It is node 1's loss. Each unit's output conducts about 2.7 uS a side at tt, because the sinks sit only 43 mV above saturation, where their output conductance is 35 uS, and the 0.5 um NMOS cascodes have an intrinsic gain near 19. Node 1 carries two units on the least capacitance, so the same loss leads most there.

Four ways of taking this phase back were tried on the schematic, and none is kept. Without the capacitor across the degeneration the unit's own lag leaves 0.5 to 0.9 degrees, but the passband deviation rises to 0.37 dB at ss_hot. NMOS cascodes of 90u/0.75u bring the integrator to -0.2 to 0.3 degrees, but their larger gate-source voltage takes U1d's cascode margin at ss_hot from 17 to -32 mV. Fold-node capacitors of 0.15 pF give -0.3 to 0.3 degrees, with 0.45 dB of passband deviation and -1 mV of headroom at ss_hot. A cross-coupled PMOS pair at node 1 cancels the loss at one corner but spreads by 1.5 to 1.8 degrees over the five, because its conductance follows the pair's current and temperature and the loss does not. The row `integrator1_phase` stays open in `signoff/pending` with these attempts.

## Cascode current of the extracted integrator

The headroom testbench finds U1d's and U2b's NMOS cascodes in the extracted integrator 1 by their nets (gate on vbnc, one end on the output, the other on the labelled fold node) and adds the fingers' currents. The extraction names either end of a finger its drain, and a sum signed by that choice came to zero. The model reports the channel current positive in either orientation, so the fingers are now added as they are.

## Model transconductance at the fast corners

The first model filter read its cutoff 3.17 % above the transistors at ff_cold and 1.55 % above at ff_hot (`model` testbench at the five corners, best transistor code). Its G came from a least-squares cubic over the whole ±150 mV sweep, and at ff_cold the unit compresses faster than a cubic, so the fit tilted G to 237 uS against a slope of 232 uS at zero. G is now the slope at zero, from a cubic through the seven points nearest it, and the cubic term is fitted to the rest of the sweep with G held. The error is now 0.28 to 1.01 %, worst at ff_hot.

## CI time and the operating points of the mismatch seeds

With the model testbenches added, `.ci/run` took 1902 s on a clean clone, over its 30 minutes. Two causes were found in the run folders. The headroom testbench solved the filter's operating point from zero before each of its four transients, at about 30 s each. It now solves it once and starts every transient from it as nodesets. The transients now settle and hold for half a microsecond each, where they had taken a microsecond for each, and the figures at tt, ss_hot and ff_hot are unchanged. Some trim runs on the mismatch seeds took 450 to 700 s, against 130 s at tt. Their narrow-band sweeps started from the wide band's operating point, and at the codes with trim3 set ngspice failed gmin and source stepping and took its transient fallback, which no check saw. Each band now starts from its own operating point, which shortens some seeds and lengthens others, because on a few seeds the narrow band's operating point at codes with trim bits set is hard to reach from either. The wide-band sweeps (trim, noise, model) now fail when an operating point falls back to a transient. The narrow-band sweeps still fall back on a few seeds (seed 9 at most of its codes), so every trim sweep is checked instead by its gain at 10 kHz, which must lie within 1 dB of unity. Every sweep of those runs, the fallen-back ones included, lay within 0.23 dB of it. With both changes `.ci/run` took 1669 s on a clean clone (commit 4ea1a4a, 2026-12-22), and the least headroom on the mismatch seeds moved from 13.6 to 13.5 mV at ss_hot seed 5. A second clean-clone run (commit 521c12d), with the same decks and figures, took 1780 s, so the margin to 30 minutes is small and moves with the machine by about 100 s.

## Comparator deciding on a moving bank

In the first master the unit kept integrating after the window, so the bank's Vd still rose by about 0.45 mV/ns while the latch resolved. At tt the search kept its bit up to code 8 (9.49 MHz), where Vd at the strobe's edge lay 3.3 mV below kVr (`master` testbench at tt). The master's inputs now return to the ladder's centre while strobe is high, as during the bank reset, so the bank holds Vd while the latch decides and the comparator's delay drops out of the threshold. The search then picked code 6 at tt.

## Threshold of the loop

k was set from the master's own decisions at tt (`master` testbench, schematic cells), not from the formula. The trim testbench at tt gives the wide cutoff at every code, and 10 MHz falls at code 6.20 when 1/fc is taken as linear in the code. Half a step below the ratio that hits the target is the master's Vd at code 6.70, from 1/Vd interpolated between codes 6 and 7 (91.1 and 88.4 mV held at the strobe), which is 89.2 mV. The ladder's threshold strips were lengthened from 36 um to 36.47 um to put kVr there, k = 1 + 36.47/31 by strip length (2.18 with the strips' end resistance).

## Code register in the first controller

The logic testbench found two faults in the first controller. The register that selects the tuned code for the banks was cleared by reset and set only when a run began, so with auto high the banks' code moved from the trim pins to 6 one period after a run had started, and when auto fell during a run the banks showed the new tuned code for one period. The selection now changes only between runs, at done and at a reset while idle.

## Operating point of the master testbench

At ss_cold the master testbench's operating point failed gmin and source stepping and then ngspice's transient fallback, with the bias tree's reference node named. Every master run now starts from zero with the supply and the reference ramped in 1 us, and its first trial comes 6 us after the ladder and comparator wake, as in a tuning run.

## Time of the tuning transient

One tuning run holds the controller's 2,204 standard-cell transistors, the tree and the three analog cells for about 350 clock periods. At the project's tolerance (reltol 1e-4) the first 2.5 us, with 1.3 us of clock, took 760 s for 5,938 time points, about 128 ms a point, which puts a whole run over an hour. With reltol 1e-3 the same stretch took 2,423 points and 348 s. KLU brought that to 281 s but stopped the ss_cold run on a time step too small at the bias tree's reference during the supply ramp, so it is not used. The tuning run keeps reltol 1e-3 and is judged by its code, while the master testbench makes the same decisions at reltol 1e-4.

## Pin order of the controller's netlist

A change to the synthesis script made Yosys write the reset port second, and the netlist writer takes the pins in the order of the Verilog header, so the analog cells would have been wired to the wrong controller pins. The Makefile now gives the subcircuit's pins to the writer in a fixed order.

## Bias lines renamed by the top cell

Once secleap_core brought out vbp, vbpc, vbn and vbnc for the tuner, those nets took the name of the level above, so the headroom testbench's check of v(xdut.xcore.vbn) and the cmfb testbench's check of v(xdut.vbn) named vectors that no longer existed, and both testbenches gave no value on a clean clone of fe4b1b6. They now read the lines where the level above names them (v(xdut.vbn) under secleap_filter, v(vbn) in the cmfb testbench, which instantiates the core itself).

## Tuning run without done

On a clean clone of fe4b1b6 the tuning run at tt reached the end of its transient, 8.8 us after rst_n rose, with done low and the banks' code at its reset value 6. A 12 us rerun of the same deck with the controller's state and counter saved (outside CI, tt) showed the cause. After a quiet stretch of 4 to 5 ns steps, the transient crossed some of the clock source's 200 ps rising edges in one step of 0.24 to 0.31 ns (64 of the run's edges, from 0.93 us on). The flip-flops clocked by such an edge kept their state, so the 240-period wait counter lost or gained counts 21 times (from 223 to 72 at 7.02 us, for one), the wait ended at 11.3 us instead of 7.1 us and done could not rise before the transient ended. The controller alone at reltol 1e-4 had not shown it. The clock now reaches the controller through a kit clock buffer (sg13g2_buf_4) behind the source's 50 Ohm, whose own edges the transient resolves: a 3.2 us run at tt counted all 80 periods with no clock edge taken in one step, at about 51 time points a period instead of 38.

## Time steps at the clock's edges

With the buffer alone, the tuning run at tt stopped at 7.275 us on a time step too small at the buffer's input, on a rising clock edge, where the 50 Ohm source drove only the buffer's few femtofarads. Five clock drives were then run once each at tt, outside CI, over the whole transient. Four stopped on a time step too small at a clock edge: the buffer with trapezoidal integration (5.85 us), a source with 1 ns edges straight into clk (1.84 us), a smooth tanh clock with no breakpoints (1.99 us), and the straight 200 ps source at the project's reltol 1e-4 (6.55 us, after 3,549 s). The buffer with 0.2 pF on its input, the reference line's wiring, ran to the end, and done rose 8.5506 us after rst_n, as the controller alone had done at reltol 1e-4. That is the tuning testbench's clock now. The run took 3,763 s with five other transients sharing the machine. Its code and done are read from the last point of a written table, because a measure at the stop time itself missed the last point and failed.

## Tuning run's supply ramp at the cold corners

With the buffered clock, the tuning runs at ss_cold and ff_cold (outside CI, gear integration as the other testbenches) stopped on a time step too small during the supply ramp, at 0.51 us and 0.35 us, with the tree's reference node named. At ff_cold the stop is repeatable at 0.3464 us (vdd 0.416 V) and stays with reltol 1e-4, gmin 1e-10, a looser vntol and abstol, a 1 pF capacitor on iref, a higher iteration limit (itl4 100) or a 1e12 Ohm shunt on every node (which moves it to 0.3664 us). Without the controller the same deck passes the ramp, and with the analog tuner cells left out it still stops, so the failing solution involves the standard cells below half the supply. With trapezoidal integration the ff_cold ramp passes, but the ss_cold run still stops at 0.5114 us, where the gear run stopped.

The controller alone with a source on comp reproduces the stop at 0.3464 us at ff_cold in about a minute, and it was used to sort the causes (outside CI, ngspice on the deck of commit 2b864b9). Neither half of the controller's 189 cells stops on its own, and neither a clock buffer driving the 41 flip-flops nor any single cell does, so no one cell is at fault. A 2 fF wire load on every net of the gate netlist let the ramp pass, and so did a ramp written with a corner every nanosecond or a 1 ns step limit, while chgtol, trtol, gmin, abstol, vntol, a looser reltol and gear of order one did not.

The wire loads did not carry the whole run. With them the ff_cold run stopped at 1.225 us, on the rising clock edge after rst_n, with iref named. With 1 fF on every node as well (cshunt), the ff_cold stop went away in a 1.4 us run, but the whole runs stopped at ss_cold during the ramp (0.669 us), at ss_hot 0.5 ns after a falling clock edge (1.388 us, with clk_ref named) and at tt on a rising clock edge (3.9 us). At ss_hot the controller alone stops at the same instant, so the analog cells take no part in it, vntol 1e-4 stops there too and with abstol 1e-10 one period earlier, while trapezoidal integration, 0.05 pF instead of 0.2 pF on the clock line, or 10 fF on every node ran the controller alone to 2.5 us. Each change moves the stop to another corner or another edge, and one tuning run takes about an hour, so none of them is taken. The tuning testbench keeps the deck that ran to the end at tt in CI, the tuning rows stay at tt, and the other corners are left to the master testbench, which makes the same trials. Once the power-down switches joined the bias tree, that deck also stopped at tt, at 6.725 us on a rising clock edge with clk_ref named, before done rose (commit 1e60c32, outside CI), so the tuning rows at tt have no figure either. The controller alone reproduces such a stop at ss_hot at the same instant, so a faster way to find a deck that carries every corner is to run the controller alone with the comparator's decisions from a source. The record of the filter's tone across a requested run (`make tune-tone`, commit 588428c, with the wire loads and 1 fF on every node) stopped the same way at 2.4 us, on a rising clock edge with the filter's input node named, and its testbench now takes the tuning run's options again.

## First checks of the drawn tuner cells

The first LVS run of tuner_analog found six ports without a label. The drawing script took each block's port list from the last subcircuit of the schematic file, so the master's and the comparator's control pins were given prefixed names and no pin. It now keeps the port list of the subcircuit that it reads.

The next run found mp and mn split from the master bank. The via stack at the top of each bank riser sat 0.6 um below the start of the metal4 line that takes the node to the channel, which left a 0.15 um gap, so the bank's top plates formed nets of their own and DRC flagged the gap as a Metal4 notch (M4.b). The TopMetal1 tabs of the comparator's and the ladder's capacitors had the same gap to their lines. Each line now starts at the centre of its stack.

The same run flagged M2.b twice inside the master bank. At node 2's values the band_trim3 switch has four fingers, so its metal2 drain bar runs on past the metal2 to metal4 stack on its first drain and leaves a 0.1 um notch between the two. The bank now fills that notch with metal2 for every switch of more than two fingers. Node 1's switches have at most two, so integrator 1's GDS is unchanged. The 0.3 um metal3 pads of the vias from the bank's pins to metal4 were under the minimum Metal3 area (M3.d) and are now 0.4 um.

## Master margin on the drawn tuner cells

The row of tuner_analog holds one trial of the master at code 6 at tt (`benches/tuner_analog.sp`), where Vd must lie above kVr by less than one step. On the schematic Vd is 2.89 % above kVr (`signoff sim signoff/tuner_analog.toml tuner_analog --corner tt --schematic`, commit a638338). On the first extraction it was 5.88 % below (`signoff run signoff/tuner_analog.toml`, tt, commit a638338), so the search would not keep code 6.

A copy of the testbench that reads Vd at more points (`signoff sim` at tt on the schematic and on the extraction of a638338, outside CI) placed the loss. The window's first 20 ns gave 1.6 mV less, the chopper's swap took 2.1 mV against 0.45 mV on the schematic, and the steady slope in each half was 2 to 3 % lower. The extraction adds about 0.4 pF to each bank node and raises the residue of the off bits. It also loaded the unit's inputs and outputs with 108 to 146 fF and the reset, chopper and input-state lines, which minimum inverters drive, with 52 to 83 fF, because every track crossed one channel that held a track for every net, and the switches sat far from the unit.

Three changes were made, each checked by `signoff run signoff/tuner_analog.toml` at tt:

| commit | change | margin at code 6 |
|---|---|---|
| a638338 | first drawing | -5.88 % |
| 4c9b2a0 | the master's switches under the unit's pins, the unit above the pmos row | -3.84 % |
| 248e9d8 | each block reuses the channel's local tracks | -3.03 % |
| 22e377a | the pmos row steps with each block's channel depth | -2.76 % |

The unit's inputs and outputs now carry 53 to 69 fF and the control lines 25 to 73 fF, and the row is still missed by 2.8 %. A vss track beside each of the six switch gates gave -2.84 % and was not kept. Capacitors added to a temporary copy of the schematic (tt, outside CI) split the loss roughly. 373 fF on each of mp and mn moved the margin from 2.89 % to 1.78 %. In a separate run, 25 to 65 fF to vss on the unit's inputs and outputs and on the reset, chopper and input-state lines moved it from 2.89 % to 0.52 %. The rest, about 2.2 %, comes from the extracted unit and bank themselves and from coupling, and was not broken down further. The threshold ratio k was set from a schematic run of the master, so the row can be met only once k is set again from a run of the drawn master, or the rest of the loss is found in the layout and removed.

## Reference switch of the power-down at ss_cold

The first power-down switch in the reference input was an nmos in series between the iref pin and the tree's reference node, with its gate on pd_n. At ss_cold its source sits near 0.57 V with 1.14 V on its gate and its body on vss, so it passed the 10 uA only with the pin at 1.49 V, above the supply (the bias cell alone, operating point with pd low, outside signoff). The switch is now a pmos with its gate on pd and its body on the pin. It passes 10 uA with the pin 27 mV above the reference node at ss_cold, 19 mV at tt and 14 mV at ff_hot. The tree itself does not see the pin, so its levels did not move.

## Controller latches in the power-down operating point

The first power_down testbench took the supply current from an operating point with the clock held low and read 48.5 uA at tt. Two of the controller's 41 flip-flops (tuned1 and tuned2) had their holding latch solved halfway between the rails, with both of its nodes near 0.58 V. The testbench now gives the clock one period after the operating point, which writes every latch, and then holds it low. The powered-down filter's floating nodes take microseconds to settle after that period (the supply current was -0.41 uA at 0.3 us, 0.16 uA at 1 us and 0.08 uA at 5 us, at tt), so the current is averaged from 9 to 10 us. The transient's print step is 200 ns, because ngspice takes no step longer than the print step, and a run with a 1 ns print step had reached only 3.7 us after 25 minutes. At ss_cold the operating point with DC supplies and pd high was still in gmin stepping after 30 minutes, so the testbench now ramps the supply and the pins from zero, as the filter's testbenches do, and the clock period comes after the ramp. At tt that gives 0.084 uA. At ss_cold the ramped run stops on a time step too small at 0.62 us with the filter's input node named, so ss_cold still has no figure.

## One code for both bands over the corners

The budget gave the narrow band 0.3 % against the wide one, the movement of the bank's narrow-to-wide ratio over the corners. At the master's code the narrow cutoff lies 2.0 % higher than the wide one, relative to their targets, at ss_cold (code 3, 10.02 and 2.046 MHz) and 0.7 % lower at ff_hot (code 10, 10.09 and 2.005 MHz), against +0.3 % at tt (master testbench at 0b9f557, schematic tuner cells, filter AC with the extracted integrator 1). The cause is the unit's excess phase, which moves the wide cutoff by about 2 % per degree at 10 MHz and the narrow one by a fifth of that at 2 MHz, so the ratio of the two cutoffs follows the phase (+0.76 degrees at ss_cold, -0.57 at ff_hot) and not the bank. The master measures at DC and follows the narrow band, so this term mirrors the wide band's tracking error. Both bands stay within the cutoff limits on all 30 seeds (narrow at most 2.055 MHz, ss_cold seed 3). No change was made. The fix is the one that the tracking term already calls for, a unit whose phase at 10 MHz stays within 0.4 degrees at every corner.

## Unknown outputs after reset on the gate netlist

The first controller took rst_n as a synchronous reset whose branch read the state register, so that a reset during a run could keep the last code. Nothing initialised that register, so on the gate netlist the branch's test was X and the X spread into code, master_code, the analog controls and done. An RTL if-statement reads X as false and takes the idle branch, so the RTL showed nothing. The logic testbench of commit 4e4db2c, run on the gate netlist that its own synthesis script writes and compiled with the kit's cell models (Icarus, outside CI), reported all 14 outputs unknown after reset and 1,880 failures, against none on the RTL. rst_n now clears every register at once through a reset synchroniser and is released on clk. The tuned code and the banks' code reset to 6, and the state that kept a code through reset is gone, because the register that would tell power-up from a later reset is itself uninitialised at power-up. The logic testbench and its reset test run on the gate netlist as well as on the RTL, and the bench reports the sum of the two.

## Bank code at auto's rise after reset

In the controller of commit e38a2ac the register that selects the tuned code for the banks took auto in every idle period, including the one that starts a run. After rst_n with auto low, the rise of auto started the wait and moved the banks from the trim pins to 6 one period later, during the run (logic testbench on the RTL, "code moved from 3 to 6 during a run"). The selection again follows auto only in idle periods that start no run, so the banks keep the trim pins until done.

## Decision taken as pd rose

In the controller of commit e38a2ac the branch that abandons a run on pd came after the trial's decision in the same clock, and it overrode the state and done but not the tuned code. pd rising in the strobe period of the last trial therefore wrote the latch's answer into the banks' code after the bias had gone. With the comparator model answering the opposite of the true decision while unbiased, the logic testbench on that RTL ended at code 15 where 14 was nearest with the clock running, and at 14 where 15 was nearest with the clock stopped. No decision is taken now while the synchronised pd is high.

## Tune edge as pd falls

In the same controller a tune edge seen after the synchroniser had released pd started the trials at once, because only a run already pending went through the wait. A tune request made during pd with the clock stopped began its first trial 0.54 us after pd fell, and a tune edge 1 us after pd fell began it after 1.47 us, both inside the bias's wake, and both runs ended at code 15 (logic testbench on the RTL of e38a2ac). Between runs the wait counter now counts periods since pd fell. A tune edge starts the trials at once only when that count has reached 240, and otherwise the run waits for the rest of it.

## Nodes tied in power-down

With pd high every mirror of the units and of the tuner's cells is off, so the node pairs and the banks on them were held by nothing but the junctions and the off channels that touch them. Each node could drift for microseconds after pd rose, and a bank of tens of picofarads on a femtoampere path is close to singular in an operating point. The check of the powered-down top cell (`benches/floating.py`, run as `signoff sim benches/records.toml floating --corner ss_cold --samples 0 -j 1`, extracted integrator 1) solves an operating point with pd high and the controller's outputs held at the levels it keeps then, and lists every node that no resistor and no conducting channel (gate at least 0.3 V beyond the nearer terminal) joins to a rail. On the cells of commit d2bcf05 it listed 242 nodes, among them both sides of nodes 1 to 4, the outputs and the master bank (mp, mn), each unit's common-mode sense node behind its averaging resistors, the master unit's outputs behind the closed chopper switches, and the tree's mirror stacks. The vcm line was held only through the replica diode of the open divider, whose source-gate voltage had fallen to 0.31 V.

Small switches, off in operation, now tie these nets while pd is high:

| switch | cell | tied to | nets it holds |
|---|---|---|---|
| xtie1p, xtie1n | secleap_core | vss, gate pd | inp, inn (node 1 and bank 1), through the averaging resistors the sense nodes of U1d and U2b |
| xtie2p, xtie2n | secleap_core | vss, gate pd | n2p, n2n and bank 2, the sense nodes of U1f and U3b |
| xtie3p, xtie3n | secleap_core | vss, gate pd | n3p, n3n and bank 3, the sense nodes of U2f and U4b |
| xtie4p, xtie4n | secleap_core | vss, gate pd | n4p, n4n and bank 4, the sense node of U3f |
| xtieop, xtieon | secleap_core | vss, gate pd | outp, outn, the sense node of U4o |
| xtiemp, xtiemn | secleap | vss, gate pd | mp, mn and the master bank, through the chopper's straight switches (chop low) the master unit's outputs and its sense node |
| xmtv | bias | vdd, gate pd_n | vcm with every unit's vcm pin, the replica node u and vcm_s, the ladder's string (vr_p, vr_c, vr_n, th_p, th_n), the master's inputs through the hold switches and the comparator's bottom plates through the sample switches |
| xmtr1, xmtr2 | bias | vss, gate pd | r1 and r2, the drain ends of the two nmos mirror stacks |
| xmtq1 | bias | vdd, gate pd_n | q1, the drain end of the pmos mirror stack |

vcm goes to vdd and not to vss, because a tie to vss would draw a steady current from vdd through the replica diode and the upper divider resistor. At vdd the diode carries nothing, and every junction on the line (ladder switches, vcm_s, the master's input switches) stays at zero or reverse bias. Every nmos tie is 0.5/0.13 um and the vcm tie 0.5/0.5 um. Off, as in operation, the nmos tie leaks 0.40 nA at ff_hot with 0.55 nS and 0.47 fF seen from a 0.37 V node, against a unit's 2.7 uS a side and node 1's smallest bank of 2.4 pF a side, so it adds about 0.02 % of the conductance and 0.02 % of the capacitance (`signoff sim benches/records.toml tie_switch` at tt and ff_hot, which gives 0.007 nS and 0.48 fF at tt). The vcm tie leaks 0.20 nA into the divider's 17 kOhm at ff_hot, a few microvolts. The master bank's leakage over the 200 ns window moves Vd by a few microvolts.

After the ties the check lists 188 nodes (commit 62f4bd1, same command) and none of the tied nets. Every node left is held by the leakage of the devices around it, as the inner nodes of a stack are in operation, and none of them can take a tie without a change to a drawn cell or to the schematic that it matches:

| nodes left to leakage | where | held by |
|---|---|---|
| fold nodes fn, fp, pair sources sp, sn, output-branch sources tn, tp, the error amplifier's tail et and its diode node ed | every unit (inside integrator1 as xua_*, xub_* and unlabelled nets), the master unit | the off sinks and cascodes towards the tied outputs, the off tails and sources towards vdd |
| cmc of each integrator, cmco, the master's cmc | integrator, integrator1, secleap_core, tuner_master | the error amplifier's diode-connected nmos, below its threshold |
| bottom plates of the bank bits that are off, the band section's plates, the nand stacks of the band and trim gates | every capbank, the master bank | the off switch junctions to the tied top plates and to vss |
| r1b, r1c, r2b, r2c, q1b | bias | the channels of their own stacks, whose ends are tied |
| top_s, bot_s | tuner_ladder | the off source and the off rest switch |
| stage sources and tails, level_s, latch_tail, latch_source, stack_b, stack_c, and latch_p, latch_n (through the zero switches near the top of their range) | tuner_comparator | the off tails and rest switches |
| px1, pix1 | tuner_master | the series pmos of its control gates, as in operation |

The filter kept every row that was rerun at tt after the ties (schematic cells, extracted integrator 1, `signoff sim signoff/secleap.toml BENCH --corner tt --samples 0 -j 1`, before at d2bcf05 and after with the ties of 3c8042d): function -0.159 dB before and after, wide cutoff 10.0597 and 10.0592 MHz at code 6, narrow 2.0182 MHz both, passband deviation 0.2748 and 0.2749 dB, attenuation 25.641 and 25.643 dB, largest step 3.777 % both, cmfb phase margin 71.62 and 71.64 degrees, start-up 4.016 us both, start-up from pd 3.582 and 3.578 us, and headroom at ss_hot 18.6 mV both.

## Power-down transient at the slow corners

The power_down testbench with the controller as 2,204 standard-cell transistors stopped on a time step too small at ss_cold (0.62 us, the filter's input node named) and at ss_hot (1.20 us, iref named). With the controller co-simulated in Icarus, the same ramp runs to its end at every corner, and it also did so on the cells of d2bcf05 without the ties (ss_cold, 0.0052 uA, `signoff sim` outside CI on that commit with the new testbench copied in). The stops came from the controller's transistors and not from the floating nodes. The ties stay, because they remove the drift and the near-singular operating point.

## Power-down current read while still settling

The supply current with pd high still fell by about 3 % a microsecond at 10 us after the ramp (0.0489 uA at 9 us and 0.0473 uA at 10 us at tt), because the nodes that only leakage holds settle with a time constant near 10 us. A 60 us run of the same deck at tt gave 0.0411 uA at 20 us, 0.0389 uA at 40 us and 0.0384 uA at 60 us, so the testbench now averages the current from 38 to 40 us, which costs about 20 s a corner.

## Common modes moved by the tuner's rest switches

The tone record at tt (`make tune-tone`, controller co-simulated) shows the output tone unchanged to within 0.02 % across the power-up run and the requested run, but every node's common mode moves by up to about 25 mV around the end of each run and around the tune request. A copy of the record's deck with the bias lines saved (tt, to 11 us, outside CI, cells of commit 62f4bd1) placed the cause. The banks' code stays 6 throughout, so no bank switches. When done and rest rise at 9.676 us, vbpc steps up by 6.6 mV, vbn falls by 2.2 mV, vcm moves by 2 to 4 mV and node 1's common mode rises by 9 mV. When rest falls at the tune request (10.25 us), vbpc falls by about 6 mV and vcm by 10 mV, node 1's common mode falls by 18 mV (501.5 mV at 10.4 us against 519.5 mV before), and it is back by 10.9 us. The ladder's centre is tied to vcm through a short rppd, its taps carry 0.95 pF each, and its mirrors and the comparator's tails sit on vbp and vbn, so opening and closing their branches at rest moves the filter's common-mode reference and its cascode line. The differential signal does not move.

No fix was made, because the ladder and the comparator are drawn in tuner_analog. Keeping the ladder's string current flowing while it rests (steered into a dummy branch instead of opened), or giving the ladder a vcm of its own, would remove the largest part. At ss_hot the least headroom is 18.6 mV, about the size of this dip, so a cascode may come close to triode for a few hundred nanoseconds at each tune request there. No run has checked that corner.

## Tuning run with the controller co-simulated

The time steps that stopped the tuning run at the clock's edges and in the supply ramp came from the controller's 2,204 standard-cell transistors, not from the analog cells, as the runs of the controller alone had shown. The controller's gate netlist now runs in Icarus inside ngspice through d_cosim, and the tree and the tuner's three analog cells stay transistors. The clock and the comparator enter through bridges with one threshold at half the supply. The controller's outputs drive the corner's supply through the output resistance of sg13g2_dfrbpq_1 with its liberty edge times and clock-to-output delay, taken from the typical, slow or fast library by the corner's process. With this deck the run reached its end at all five corners, with the master testbench's codes (6, 3, 0, 15 and 10 at tt, ss_cold, ss_hot, ff_cold and ff_hot). The co-simulated transient took 73 to 76 s of CPU at reltol 1e-3 and 117 s at the project's 1e-4, which gave the same code and done within 0.1 ns at tt (`signoff sim signoff/secleap.toml tuning`, one corner at a time, testbench of commit 4c5257c, schematic tuner cells, extracted integrator 1).

## Reset released on a clock edge

In the first co-simulated runs rst_n rose at 1.1 us, on a rising clock edge, and tune_us read 8.5504 us at tt and 8.5754 us at ss_cold, one clock period apart. The bridges' and the controller's delays differ by corner, so they decided whether that edge already saw rst_n high. rst_n now rises 10 ns after a rising edge, and tune_us is 8.565 us at every corner (same runs as above).

## Filter's operating point at the tuned code on a seed

In the first clean-clone CI with the co-simulated tuning testbench (commit c87301b), the tuning run on seed 2 at tt ended with code 6 and done high, but the filter's cutoff at that code gave no figure. Its operating-point deck, solved in both bands at code 6, diverged in the narrow band after three minutes of gmin stepping, with every node at nan. The trim testbench solves the same filter at code 0 and runs each code's ac from those nodes, and it passed on every seed. The tuning testbench draws other mismatch values for the filter on the same seed, because its netlist holds the tuner's cells too. The cutoff at a given code now starts from the operating points at code 0, as the trim sweep does, and each ac's gain at its lowest frequency is still checked. The same seed's deck then gave 10.09 MHz wide and 2.027 MHz narrow in 42 s (run by hand on that run folder, outside CI).
