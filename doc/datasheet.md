# secleap datasheet

secleap is a fourth-order Butterworth lowpass for the I or Q baseband of a receiver in IHP SG13G2. It filters the differential current of a current-output mixer and drives the next stage's resistor input with a current. It is a current-mode leap-frog of four OTA-C integrators with damping on the first, built from eight identical transconductors, after the multiple-loop-feedback filter with switched capacitor arrays in the MLF OTA-C filter thesis (section 6.5), moved from 2.5 V bulk CMOS to 1.2 V sg13_lv devices.

## Pins

| pin | direction | function |
|---|---|---|
| inp, inn | current input | node 1 of the filter, common mode set by the filter near 0.45 V at tt |
| outp, outn | current output | drives a floating resistive load, common mode set by the output stage |
| band | static digital | 0 selects the 10 MHz band, 1 the 2 MHz band |
| trim0 to trim3 | static digital | binary trim code, trim3 most significant; a larger code lowers the cutoff |
| iref | current input | 10 uA into an NMOS diode |
| vdd, vss | supply | 1.14 to 1.26 V |

Band and trim are buffered inside every bank, so they can come straight from a register. No pin needs a sequence at power-up.

## Operation

The DC current gain is set by the ratio of unit transconductances, G(U2f) G(U4o) / (G(U2b) G(U4b)), so it depends on matching and not on the corner. The cutoff follows G/C and moves with process, supply and temperature. At a given corner the trim code is chosen once, by measuring the cutoff and taking the code nearest the target. Each code step changes the cutoff by at most 3.8 % of the lower of its two cutoffs. The nominal code is 6. In the testbench runs below, the best code in the wide band was 0 at ss_hot, 3 at ss_cold, 6 at tt, 10 at ff_hot and 15 at ff_cold, and the narrow band needed the same code to within one step. The corners use the trim range from end to end, and the end corners keep 2.4 to 3.0 % to the cutoff limits.

The test environment is the one every testbench uses. The source is a differential sine current with 200 kOhm and 0.2 pF from each input to ground. The load is two 2.5 kOhm rppd resistors in series between outp and outn with 0.2 pF per side, and the output current is read in series with each half.

## Characteristics

Figures from `make check` (`signoff run signoff/secleap.toml`) on this revision, wide band unless stated. Integrator 1 is its extracted layout, and the other cells are schematic netlists with estimated wire loads. The cutoffs are at the best code of each corner, and the untrimmed ones at code 6.

| figure | unit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| current gain at 1 MHz | dB | -0.159 | -0.155 | -0.235 | -0.091 | -0.170 |
| cutoff, wide | MHz | 10.06 | 10.02 | 9.90 | 10.16 | 10.09 |
| cutoff, narrow | MHz | 2.018 | 1.978 | 1.992 | 2.029 | 2.005 |
| best code, wide and narrow | | 6, 6 | 3, 4 | 0, 0 | 15, 15 | 10, 10 |
| distance to the cutoff limits, wide and narrow | % | 3.40, 3.09 | 3.77, 2.90 | 2.95, 3.59 | 2.42, 2.56 | 3.10, 3.76 |
| cutoff at code 6, wide | MHz | 10.06 | 9.13 | 8.09 | 12.90 | 11.33 |
| cutoff at code 6, narrow | MHz | 2.018 | 1.856 | 1.623 | 2.592 | 2.252 |
| largest trim step | % | 3.78 | 3.76 | 3.80 | 3.79 | 3.80 |
| passband deviation to 7 MHz | dB | 0.275 | 0.358 | 0.267 | 0.266 | 0.262 |
| attenuation at 20 MHz | dB | 25.6 | 25.1 | 26.4 | 25.0 | 25.8 |
| HD3, 1 MHz, 15 uA peak | dBc | -54.8 | -55.8 | -52.7 | -57.5 | -54.6 |
| dynamic range to 20 MHz | dB | 47.3 | 47.7 | 47.3 | 47.6 | 47.1 |
| least headroom at the peak swing | mV | 25.6 | 33.7 | 18.6 | 27.8 | 17.9 |
| cmfb phase margin, weakest loop | deg | 71.6 | 72.6 | 69.8 | 72.2 | 70.0 |
| start-up to 20 mV | us | 4.01 | 4.06 | 4.27 | 3.71 | 3.85 |
| supply power | mW | 2.20 | | | | |

With ten fixed mismatch seeds at tt the passband deviation lies between 0.23 and 0.35 dB, and every unit keeps at least 11.5 uA in its output branch at the 15 uA peak. On ten seeds at ss_hot the least headroom lies between 13.6 and 19.3 mV (sigma 2.1 mV, nominal 18.6 mV), and at ss_cold between 30.8 and 34.9 mV (sigma 1.3 mV). The noise testbench puts 18 % of the output noise in U4o, whose noise reaches the load unfiltered, 19 % in integrator 1 (U1d and U2b, extracted) and 4 % in the load.

The unit alone was run with `signoff sim signoff/secleap.toml ota unit_noise` at the five corners on the same revision, schematic. The `ota` testbench gives a port transconductance of 200.5 uS at tt (177.6 uS at ss_hot, 231.6 uS at ff_cold), an excess phase at 10 MHz into a floating short between -0.56 and +0.76 degrees, and an output common mode 0.2 to 15.6 mV above `vcm`. The `unit_noise` testbench gives 4.5 pA/rtHz of output noise at 1 MHz at tt (sinks 2.8, output-branch sources 2.2, pair and degeneration 2.0, tails 1.8) with a flicker corner of 186 kHz.

Integrator 1 alone, in `signoff run signoff/integrator1.toml` on its extraction, leads by 2.4 to 3.2 degrees at 10 MHz against an ideal integrator (wide band, code 6, U1d holding the node at DC only). This phase lead comes from the node's loss, each unit's output conducting about 2.7 uS a side at tt, and stands above the 0.75 degrees budgeted for a unit's excess phase. In the filter this loss adds about 1.4 % to U1d's damping, and the passband figures above include it.

![responses at tt](response.png)

The curves are the trim testbench's sweeps at tt with the extracted integrator 1, every code in both bands, and the passband of the best code against an ideal Butterworth at the same cutoff. `make plots` regenerates them with `doc/plots.py`.

## Circuit

| block | what it is | main sizes |
|---|---|---|
| ota | PMOS input pair (120/0.5 um) with split tails of 60 uA and a 3.1 kOhm rppd between the sources, bypassed by 0.26 pF for phase lead; NMOS fold with 70 uA sinks at 2 um; 30 uA output branch with NMOS and PMOS cascodes; 2 MOhm rhigh averaging resistors with 0.35 pF bypass; diode-loaded error amplifier driving 20 uA of each sink through cmc | G = 200 uS, 0.26 mW per unit |
| capbank | c0 less the node's parasitics as two fixed plates, four binary trim bits of 4.12 % of c0 in unit plates, a band section of 4.51 c0 with its own trim bits in plates 1.06 times the unit, NMOS bottom-plate switches with inverter and NAND drivers | c0 = 1.729, 4.893, 7.130 and 6.924 pF for nodes 1 to 4 |
| bias | low-voltage cascode reference from iref, cascoded PMOS reference, RC-filtered gate lines, vcm as 0.67 of the supply less an input-pair replica's source-gate voltage; the reference devices are stacks of the mirrors' own fingers, so their mismatch moves every unit's current balance by little | 10 uA in, about 50 uA in all |
| integrator | one bank and the units that drive its node, cmc ports joined | |
| integrator1 | the drawn integrator of node 1: U1d and U2b side by side and mirrored above bank 1, input pairs as cross-coupled quads in common centroid with each segment in its own source's n-well and dummies at the row ends, resistors as straight segments, trim and band plates about the bank's centre | 216 x 279 um, 60,327 um2 |

![layout of integrator 1](integrator1.png)

The picture is drawn from the GDS that `layout/integrator1.py` writes, by `layout/plot.py` (`make plots`). The two units sit above the bank, whose unit plates fill the centre and whose band and fixed plates fill the sides.

## Changes from the original design

| item | original | secleap | reason |
|---|---|---|---|
| supply and process | 2.5 V, 0.18 um bulk CMOS | 1.2 V, SG13G2 sg13_lv | target kit |
| transconductor | degenerated pair with active biasing | folded cascode with rppd degeneration and resistive-averaging cmfb | headroom and gain at 1.2 V |
| G | 50 uS | 200 uS | the swing at 15 uA stays inside the 1.14 V window |
| bands | switched C' for 0.5 to 12 MHz | band section of 4.51 c0 and a 4-bit trim | fixed 10 and 2 MHz channels, trimmed over corners |
| common mode | one cmfb per unit | one loop per integrator, joined cmc ports | two amplifiers on one node fight over it |
| excess phase | not compensated | MIM across the degeneration resistor | fold-node lag of 2 degrees at 10 MHz |

## What has not been run

The model does not exist yet, so no figure here comes from the model, and its rows and fault stand in `signoff/pending`. Only integrator 1 is drawn. The other integrators, U4o and the bias tree are simulated from their schematics with estimated wire loads. Two project rows are open with their figures and attempts: the trim end margin (2.4 % against 3 %) and integrator 1's phase at 10 MHz (3.2 degrees against 0.75). The one-off runs at the crossings of the specification's ranges were made outside CI, and their results are recorded in the Crossings document with their date and command. Every row was met there. There is no logic in the filter, so the check's logic items have nothing to judge.
