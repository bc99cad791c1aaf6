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

The DC current gain is set by the ratio of unit transconductances, G(U2f) G(U4o) / (G(U2b) G(U4b)), so it depends on matching and not on the corner. The cutoff follows G/C and moves with process, supply and temperature. At a given corner the trim code is chosen once, by measuring the cutoff and taking the code nearest the target. Each code step changes the cutoff by at most 3.5 %. The nominal code is 6. In the testbench runs below, the best code in the wide band was 0 at ss_hot, 3 at ss_cold, 6 at tt, 10 at ff_hot and 15 at ff_cold, and the narrow band needed the same code to within one step. The trim range is thus used nearly to both ends by the corners alone.

The test environment is the one every testbench uses. The source is a differential sine current with 200 kOhm and 0.2 pF from each input to ground. The load is two 2.5 kOhm rppd resistors in series between outp and outn with 0.2 pF per side, and the output current is read in series with each half.

## Characteristics

Figures from `signoff run signoff/secleap.toml` on this revision, from the schematic netlists with estimated wire loads, wide band unless stated. The cutoffs are at the best code of each corner, and the untrimmed ones at code 6.

| figure | unit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| current gain at 1 MHz | dB | -0.226 | -0.223 | -0.292 | -0.172 | -0.236 |
| cutoff, wide | MHz | 9.99 | 9.89 | 9.74 | 10.2 | 10.1 |
| cutoff, narrow | MHz | 2.02 | 2.03 | 1.96 | 2.06 | 1.98 |
| cutoff at code 6, wide | MHz | 9.99 | 9.05 | 8.03 | 12.8 | 11.2 |
| cutoff at code 6, narrow | MHz | 2.02 | 1.85 | 1.62 | 2.59 | 2.26 |
| largest trim step | % | 3.42 | 3.38 | 3.45 | 3.44 | 3.45 |
| passband deviation to 7 MHz | dB | 0.244 | 0.337 | 0.256 | 0.223 | 0.217 |
| attenuation at 20 MHz | dB | 25.7 | 25.5 | 26.9 | 24.8 | 25.7 |
| HD3, 1 MHz, 15 uA peak | dBc | -54.9 | -55.8 | -53.0 | -57.5 | -54.8 |
| dynamic range to 20 MHz | dB | 47.3 | 47.7 | 47.2 | 47.5 | 47.0 |
| least headroom at the peak swing | mV | 24.7 | 33.9 | 16.1 | 27.7 | 16.4 |
| cmfb phase margin, weakest loop | deg | 72.1 | 72.9 | 70.8 | 72.2 | 70.7 |
| start-up to 20 mV | us | 3.85 | 3.87 | 4.10 | 3.56 | 3.64 |
| supply power | mW | 2.21 | | | | |

With ten fixed mismatch seeds at tt the passband deviation lies between 0.19 and 0.29 dB, and every unit keeps at least 11.5 uA in its output branch at the 15 uA peak. The noise testbench puts 18 % of the output noise in U4o, whose noise reaches the load unfiltered, and 3 % in the load.

The unit alone was run with `signoff sim` on the same revision. The `ota` testbench gives a port transconductance of 200.5 uS at tt (177.7 uS at ss_hot, 231.4 uS at ff_cold), an excess phase at 10 MHz into a floating short between -0.56 and +0.75 degrees over the five corners, and an output common mode 7 to 14 mV above `vcm`. The `unit_noise` testbench gives 4.5 pA/rtHz of output noise at 1 MHz at tt (sinks 2.8, output-branch sources 2.2, pair and degeneration 2.0, tails 1.8) with a flicker corner of 190 kHz.

![responses at tt](response.png)

The curves are the trim testbench's sweeps at tt, every code in both bands, and the passband of the best code against an ideal Butterworth at the same cutoff. `make plots` regenerates them with `doc/plots.py`.

## Circuit

| block | what it is | main sizes |
|---|---|---|
| ota | PMOS input pair (120/0.5 um) with split tails of 60 uA and a 3.1 kOhm rppd between the sources, bypassed by 0.26 pF for phase lead; NMOS fold with 70 uA sinks at 2 um; 30 uA output branch with NMOS and PMOS cascodes; 2 MOhm rhigh averaging resistors with 0.35 pF bypass; diode-loaded error amplifier driving 20 uA of each sink through cmc | G = 200 uS, 0.26 mW per unit |
| capbank | c0 less the node's parasitics as two fixed plates, four binary trim bits of 3.9 % of c0 in unit plates, a band section of 4.5 c0 with its own trim bits, NMOS bottom-plate switches with inverter and NAND drivers | c0 = 1.76, 4.99, 7.27 and 7.06 pF for nodes 1 to 4 |
| bias | low-voltage cascode reference from iref, cascoded PMOS reference, RC-filtered gate lines, vcm as 0.65 of the supply less an input-pair replica's source-gate voltage | 10 uA in, about 50 uA in all |
| integrator | one bank and the units that drive its node, cmc ports joined | |

## Changes from the original design

| item | original | secleap | reason |
|---|---|---|---|
| supply and process | 2.5 V, 0.18 um bulk CMOS | 1.2 V, SG13G2 sg13_lv | target kit |
| transconductor | degenerated pair with active biasing | folded cascode with rppd degeneration and resistive-averaging cmfb | headroom and gain at 1.2 V |
| G | 50 uS | 200 uS | the swing at 15 uA stays inside the 1.14 V window |
| bands | switched C' for 0.5 to 12 MHz | band section of 4.5 c0 and a 4-bit trim | fixed 10 and 2 MHz channels, trimmed over corners |
| common mode | one cmfb per unit | one loop per integrator, joined cmc ports | two amplifiers on one node fight over it |
| excess phase | not compensated | MIM across the degeneration resistor | fold-node lag of 2 degrees at 10 MHz |

## What has not been run

The model, the drawn and extracted integrator 1 and their faults do not exist yet, so no figure here comes from the model or from an extracted layout. The one-off runs at the crossings of the specification's ranges have not been made. These stand in `signoff/pending`. There is no logic in the filter, so the check's logic items have nothing to judge.
