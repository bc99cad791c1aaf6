# Trim sweep of the model

This page is written by benches/records.py from the output of `make trim-sweep`.

The model filter is the leap-frog of eight Verilog-A units, each with the transconductance, cubic term, excess phase, output conductance and capacitances that block simulations of the unit give at the corner. Every node takes the capacitance per side that the same block simulations measure on its bank at each code, with the estimated wire load, and node 1 takes the admittance that integrator 1 shows in them. The sweep runs the model filter at all 16 trim codes in both bands at the five locked corners. The cutoff is the -3 dB frequency of the current gain in the test environment of the trim testbench (ac, 10 kHz to 40 MHz, 100 points per decade). The best code of a corner is the one whose cutoff lies nearest the target (10 MHz wide, 2 MHz narrow), the lower code on a tie.

## Results

Run on 2026-12-22 with `make trim-sweep`, which executes the command below. Every figure comes from the model, whose parameters are taken from block simulations of the schematic of ota, capbank, bias, and the extraction of every drawn cell (integrator1).

    signoff sim benches/records.toml trim_sweep --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0 -j 3 --out build/records/trim_sweep

Every corner ran. At every corner that ran, the best code of each band lies within the limits (9.6 to 10.4 MHz wide, 1.92 to 2.08 MHz narrow).

Cutoffs in MHz, best code of each corner in bold.

| band | corner | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 | best code |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| wide | tt | 12.25 | 11.83 | 11.44 | 11.07 | 10.72 | 10.40 | **10.09** | 9.81 | 9.53 | 9.27 | 9.03 | 8.80 | 8.58 | 8.37 | 8.17 | 7.98 | 6 |
| wide | ss_cold | 11.06 | 10.69 | 10.35 | **10.02** | 9.71 | 9.42 | 9.15 | 8.90 | 8.65 | 8.42 | 8.20 | 8.00 | 7.80 | 7.61 | 7.44 | 7.27 | 3 |
| wide | ss_hot | **9.87** | 9.53 | 9.21 | 8.92 | 8.63 | 8.38 | 8.13 | 7.90 | 7.67 | 7.47 | 7.27 | 7.09 | 6.91 | 6.74 | 6.58 | 6.43 | 0 |
| wide | ff_cold | 15.68 | 15.15 | 14.64 | 14.18 | 13.73 | 13.31 | 12.93 | 12.56 | 12.20 | 11.87 | 11.56 | 11.27 | 10.99 | 10.72 | 10.47 | **10.22** | 15 |
| wide | ff_hot | 13.91 | 13.42 | 12.97 | 12.54 | 12.14 | 11.77 | 11.42 | 11.08 | 10.77 | 10.47 | 10.19 | **9.93** | 9.67 | 9.44 | 9.21 | 8.99 | 11 |
| narrow | tt | 2.492 | 2.401 | 2.316 | 2.237 | 2.163 | 2.094 | **2.028** | 1.968 | 1.910 | 1.856 | 1.804 | 1.756 | 1.710 | 1.667 | 1.626 | 1.586 | 6 |
| narrow | ss_cold | 2.289 | 2.205 | 2.127 | 2.055 | **1.987** | 1.924 | 1.864 | 1.808 | 1.755 | 1.706 | 1.659 | 1.615 | 1.572 | 1.532 | 1.494 | 1.458 | 4 |
| narrow | ss_hot | **2.005** | 1.932 | 1.863 | 1.800 | 1.740 | 1.684 | 1.632 | 1.583 | 1.536 | 1.493 | 1.452 | 1.413 | 1.376 | 1.341 | 1.308 | 1.276 | 0 |
| narrow | ff_cold | 3.200 | 3.083 | 2.974 | 2.872 | 2.777 | 2.688 | 2.605 | 2.527 | 2.453 | 2.383 | 2.317 | 2.255 | 2.196 | 2.141 | 2.087 | **2.037** | 15 |
| narrow | ff_hot | 2.787 | 2.685 | 2.589 | 2.501 | 2.418 | 2.340 | 2.267 | 2.199 | 2.134 | 2.073 | **2.016** | 1.962 | 1.911 | 1.862 | 1.815 | 1.771 | 10 |

![Cutoff of the model against trim code at every corner, with the cutoff limits](trim_sweep.png)
