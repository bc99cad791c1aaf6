# Tuning loop error budget

This page is written by benches/budget.py and is committed with its generator. `make budget` makes the runs and writes the page, and the runs behind the figures below are listed under Runs.

The master decides each trial by the bank voltage Vd that its unit integrates in eight clock periods against the ladder's threshold kVr, and the search lands on the code just below the master's decision point in code. k is set so that this point lies half a code above the point where the filter's wide cutoff crosses 10 MHz, which makes the search pick the nearest code. Every term below is given as the error it makes in the tuned wide cutoff, in percent and with its sign, so a positive figure raises the cutoff.

## Terms

| term | measurement |
|---|---|
| quantisation | cutoff of the trim testbench's best code against 10 MHz |
| tracking | the master's decision point in code (vd_mv crossing vth_mv, linear between codes) against the filter's point (wide cutoff crossing 10 MHz), less half a code, times the local step |
| master offset after chopping | offset of the least-squares line of a seed's Vd / kVr against the nominal run's at the same codes |
| comparator residue | decision point less the sampled threshold with the ramp held 20 ns before the strobe, through the slope of Vd at the target |
| ladder ratio | a seed's kVr / Vr against the nominal run's |
| window edges and the chopper's swap | change of Vd / kVr at code 6 when every control edge goes from 200 ps to 1 ns, and when the swap comes 200 ps late |
| one code for both bands | narrow cutoff error less wide cutoff error at the master's code |
| master and filter unit matching | gain of the least-squares line of a seed's Vd / Vr against the nominal run's, on the master's side only |

Vd is proportional to the master's G over C and so to the cutoff that it stands for, so 1 % of cutoff moves Vd / kVr by 0.01 at the target and Vd by vth_mv / 100. Vr scales Vd and kVr together, so a seed is judged by those ratios. The master's offset is read twice. Without the comparator the master_alone testbench gives Vd, kVr and Vr at codes 0, 6, 15. With it, the master testbench's own seeds give Vd and kVr at all 16 codes, and the offset then includes the charge of the comparator's plates on the bank, while the ladder ratio and the master's matching can only be read together. The offset and the gain of one line trade against each other where a seed's bank bits do not match, so the net shift of the master's decision (the line's value at the target) is given as well. A decision point outside codes 0 to 15 is extrapolated from the end pair, where the corner needs an end code.

## Results

Every run that the table needs finished.

| term | budget (%) | tt (%) | ss_cold (%) | ss_hot (%) | ff_cold (%) | ff_hot (%) | worst (%) | run | netlist |
|---|---|---|---|---|---|---|---|---|---|
| quantisation, trim testbench's best code | 1.9 | +0.60 | +0.23 | -1.05 | +1.58 | +0.90 | +1.58 (ff_cold) | corners | extracted integrator 1 |
| master's code against 10 MHz |  | +0.60 | +0.23 | -1.05 | +1.58 | +0.90 | +1.58 (ff_cold) | seeds, ends | extracted integrator 1 |
| master's code against the best code |  | +0.00 | +0.00 | +0.00 | +0.00 | +0.00 | +0.00 (tt) | seeds, ends, corners | extracted integrator 1 |
| tracking | 1.35 | -0.06 | -0.97 | +1.32 | -0.78 | +0.61 | +1.32 (ss_hot) | seeds, ends, corners | schematic master, extracted integrator 1 filter |
| master offset after chopping | 0.2 | -0.15 to +0.17 | -0.46 to +0.26 | not run | not run | -0.22 to +0.31 | -0.46 (ss_cold) | offsets, offsets_corners | schematic |
| master offset with the comparator's plates |  | -0.45 to +0.32 | -0.68 to +0.52 | not run | not run | -0.41 to +0.42 | -0.68 (ss_cold) | seeds | schematic |
| comparator residue | 0.3 | -0.09 to +0.04 | -0.02 to +0.04 | not run | not run | -0.27 to -0.02 | -0.27 (ff_hot) | edges, edges_corners, offsets, offsets_corners | schematic |
| ladder ratio | 0.1 | -0.23 to +0.39 | -0.23 to +0.39 | not run | not run | -0.23 to +0.40 | +0.40 (ff_hot) | offsets, offsets_corners | schematic |
| control edges at 1 ns | 0.3 | -0.05 | -0.05 | -0.05 | -0.05 | -0.05 | -0.05 (tt) | edges, edges_corners | schematic |
| swap 200 ps late |  | +0.00 | +0.00 | +0.00 | +0.00 | +0.00 | +0.00 (ss_cold) | edges, edges_corners | schematic |
| one code for both bands | 0.3 | +0.31 | +2.04 | +0.64 | -0.14 | -0.66 | +2.04 (ss_cold) | seeds, ends | extracted integrator 1 |
| one code for both bands, seeds |  | +0.26 to +0.34 | +1.98 to +2.07 | not run | not run | -0.68 to -0.65 | +2.07 (ss_cold) | seeds | extracted integrator 1 |
| master unit and bank matching, master side | 0.3 | -0.67 to +0.63 | -0.83 to +1.00 | not run | not run | -0.80 to +0.72 | +1.00 (ss_cold) | offsets, offsets_corners | schematic |
| ladder ratio and master matching together |  | -0.59 to +0.97 | -0.67 to +1.15 | not run | not run | -0.60 to +0.96 | +1.15 (ss_cold) | seeds | schematic |
| master's decision point on the seeds, net |  | -0.55 to +0.52 | -0.53 to +0.48 | not run | not run | -0.57 to +0.55 | -0.57 (ff_hot) | seeds | schematic |

Seed rows give the least and greatest figure of the ten seeds at a corner. With each term at its worst, the measured terms add to 7.38 % linearly and to 5.35 % with quantisation and tracking added and the rest as a root sum of squares, against 4.75 % and 3.89 % in the budget and the 4 % of the cutoff limits. The edge term adds the edge and swap figures, and the master offset takes the larger of its two readings. The tuned cutoffs themselves, over 35 master runs at the corners and on the seeds, err by at most +1.58 % in the wide band (ff_cold) and +2.75 % in the narrow band (ss_cold seed 3), because the worst cases of the terms do not meet in one part and one code for both bands moves only the narrow band.

| corner | master's point (code) | filter's point (code) | local step (%) | slope (mV per %) |
|---|---|---|---|---|
| tt | 6.725 | 6.205 | 2.99 | 0.892 |
| ss_cold | 3.870 | 3.074 | 3.28 | 0.910 |
| ss_hot | -0.151 | -0.295 | 3.71 | 0.963 |
| ff_cold | 16.473 | 15.648 | 2.40 | 0.830 |
| ff_hot | 10.614 | 10.338 | 2.70 | 0.857 |

## Mismatch seeds

The master testbench ran 30 of its 30 seeds (run seeds), and its cutoffs come from the extracted integrator 1 netlist. Every seed that ran tuned both bands within the limits (9.6 to 10.4 MHz wide, 1.92 to 2.08 MHz narrow).

| corner | codes picked | wide cutoff (MHz) | narrow cutoff (MHz) | failed seeds |
|---|---|---|---|---|
| tt | 6 | 10.007 to 10.101 | 2.0070 to 2.0271 | none |
| ss_cold | 3 | 9.959 to 10.068 | 2.0323 to 2.0551 | none |
| ff_hot | 10 | 10.038 to 10.131 | 1.9946 to 2.0130 | none |

## Runs

The trials of the master and the comparator run on the schematics of the tuner's cells and the bias tree, and the filter's cutoffs on the netlist that each row gives.

| run | commit | date | command |
|---|---|---|---|
| seeds | 0b9f557 | 2026-12-23 | `signoff sim signoff/secleap.toml master --corner tt,ss_cold,ff_hot --samples 10 -j 2 --out build/budget/seeds` |
| ends | 3ef36f2 | 2026-12-23 | `signoff sim signoff/secleap.toml master --corner ss_hot,ff_cold --samples 0 -j 2 --out build/budget/ends` |
| corners | 3ef36f2 | 2026-12-23 | `signoff sim benches/budget.toml trim_codes --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0 -j 2 --out build/budget/corners` |
| edges | d8cc82c | 2026-12-23 | `signoff sim benches/budget.toml master_alone master_slow_edges master_late_swap --corner tt --samples 0 -j 2 --out build/budget/edges` |
| edges_corners | 7c03c8d | 2026-12-23 | `signoff sim benches/budget.toml master_alone master_slow_edges master_late_swap --corner ss_cold,ss_hot,ff_cold,ff_hot --samples 0 -j 2 --out build/budget/edges_corners` |
| offsets | d8cc82c | 2026-12-23 | `signoff sim benches/budget.toml master_alone comparator --corner tt --samples 10 -j 2 --out build/budget/offsets` |
| offsets_corners | 7c03c8d | 2026-12-23 | `signoff sim benches/budget.toml master_alone comparator --corner ss_cold,ff_hot --samples 10 -j 2 --out build/budget/offsets_corners` |
