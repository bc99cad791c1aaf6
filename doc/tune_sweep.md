# Tuning over temperature

The master testbench was run at every temperature from -40 to 85 C in 15 C steps and at 85 C, at the slow and the fast process with their worst-case and best-case passives, and at both ends of the supply range, so that the quantisation phase of the tuned code walks over more than one trim step. Each run picks the code that the search reaches from the master's 16 trials and runs the filter's AC at that code in both bands. Ten fixed mismatch seeds then run at the worst point of each band. The tuner cells are schematics and the filter holds the extracted integrator 1.

Written by benches/tune_sweep.py from `make tune-sweep` at commit 22a7104 on 2026-12-23.

## Worst points

| band | worst point | tuned cutoff | margin to the limit | seeds at that point, worst | margin with the seeds |
|---|---|---|---|---|---|
| wide | ss, 1.14 V, 35 C | 10.364 MHz | 0.36 % | 10.379 MHz (10 of 10 seeds) | 0.21 % |
| narrow | ss, 1.14 V, 35 C | 2.0991 MHz | -0.95 % | 2.1028 MHz (10 of 10 seeds) | -1.14 % |

The margin is the distance to the nearer of the specification's cutoff limits (4 % of the target), in % of the target.

## Sweep

| point | code | wide (MHz) | narrow (MHz) |
|---|---|---|---|
| ff, 1.14 V, -40 C | 15 | 10.12 | 2.022 |
| ff, 1.14 V, -25 C | 15 | 9.963 | 1.987 |
| ff, 1.14 V, -10 C | 14 | 10.04 | 2.001 |
| ff, 1.14 V, 5 C | 13 | 10.13 | 2.016 |
| ff, 1.14 V, 20 C | 12 | 10.23 | 2.034 |
| ff, 1.14 V, 35 C | 12 | 10.06 | 2 |
| ff, 1.14 V, 50 C | 11 | 10.17 | 2.019 |
| ff, 1.14 V, 65 C | 10 | 10.28 | 2.04 |
| ff, 1.14 V, 80 C | 10 | 10.1 | 2.006 |
| ff, 1.14 V, 85 C | 9 | 10.32 | 2.052 |
| ff, 1.26 V, -40 C | 15 | 10.16 | 2.029 |
| ff, 1.26 V, -25 C | 15 | 10 | 1.994 |
| ff, 1.26 V, -10 C | 15 | 9.84 | 1.959 |
| ff, 1.26 V, 5 C | 14 | 9.92 | 1.974 |
| ff, 1.26 V, 20 C | 13 | 10.01 | 1.99 |
| ff, 1.26 V, 35 C | 12 | 10.11 | 2.008 |
| ff, 1.26 V, 50 C | 11 | 10.21 | 2.028 |
| ff, 1.26 V, 65 C | 11 | 10.05 | 1.995 |
| ff, 1.26 V, 80 C | 10 | 10.15 | 2.016 |
| ff, 1.26 V, 85 C | 10 | 10.09 | 2.005 |
| ss, 1.14 V, -40 C | 3 | 10.02 | 2.046 |
| ss, 1.14 V, -25 C | 2 | 10.22 | 2.082 |
| ss, 1.14 V, -10 C | 2 | 10.07 | 2.048 |
| ss, 1.14 V, 5 C | 1 | 10.28 | 2.089 |
| ss, 1.14 V, 20 C | 1 | 10.13 | 2.055 |
| ss, 1.14 V, 35 C | 0 | 10.36 | 2.099 |
| ss, 1.14 V, 50 C | 0 | 10.22 | 2.066 |
| ss, 1.14 V, 65 C | 0 | 10.08 | 2.034 |
| ss, 1.14 V, 80 C | 0 | 9.942 | 2.002 |
| ss, 1.14 V, 85 C | 0 | 9.896 | 1.992 |
| ss, 1.26 V, -40 C | 4 | 9.711 | 1.981 |
| ss, 1.26 V, -25 C | 3 | 9.884 | 2.014 |
| ss, 1.26 V, -10 C | 3 | 9.747 | 1.982 |
| ss, 1.26 V, 5 C | 2 | 9.936 | 2.019 |
| ss, 1.26 V, 20 C | 1 | 10.15 | 2.059 |
| ss, 1.26 V, 35 C | 1 | 10.01 | 2.027 |
| ss, 1.26 V, 50 C | 0 | 10.24 | 2.071 |
| ss, 1.26 V, 65 C | 0 | 10.1 | 2.04 |
| ss, 1.26 V, 80 C | 0 | 9.962 | 2.008 |
| ss, 1.26 V, 85 C | 0 | 9.916 | 1.998 |

## Runs

- `signoff sim benches/tune_sweep.toml master --corner ss_cold,ff_hot --at temp=-40,-25,-10,5,20,35,50,65,80,85 --at vdd=1.14,1.26 --samples 0 -j 2 --out build/records/tune_sweep/sweep`
- `signoff sim benches/tune_sweep.toml master --corner ss_cold --at temp=35 --at vdd=1.14 --samples 10 -j 2 --out build/records/tune_sweep/seeds_wide`
- `signoff sim benches/tune_sweep.toml master --corner ss_cold --at temp=35 --at vdd=1.14 --samples 10 -j 2 --out build/records/tune_sweep/seeds_narrow`
