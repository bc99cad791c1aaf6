# Crossings

The locked corners pair slow devices with a low supply and worst-case passives, and fast devices with a high supply and best-case passives. The ranges of the specification allow other combinations, and each block's shortest testbench is run once at every one of them before the corners count as closed. Slow and cold (ss_cold) is already judged in CI and is not repeated here. This page is written by benches/crossings.py from the output of `make crossings`.

## Corners

| crossing | process | passives | vdd (V) | temperature (C) |
|---|---|---|---|---|
| ff_hot_low | ff | bcs | 1.14 | 85 |
| ss_cold_high | ss | wcs | 1.26 | -40 |
| ss_bcs_cold | ss | bcs | 1.14 | -40 |
| ss_bcs_hot | ss | bcs | 1.14 | 85 |
| ff_wcs_cold | ff | wcs | 1.26 | -40 |
| ff_wcs_hot | ff | wcs | 1.26 | 85 |

The passives (res, cap and hbt) take bcs or wcs together. Where the passives are swapped against the devices, the supply stays at the one that the locked corner of the same process has.

## Testbenches

| block | testbench | figures |
|---|---|---|
| ota | ota | port transconductance at 1 MHz, output common mode against vcm, phase at 10 MHz |
| capbank | capbank | bank capacitances, band ratio, trim span, largest step, lead at 2 MHz |
| bias | startup | settling after the supply ramp, end state against vcm and against the supply current of the power testbench |
| filter | function | current gain at 1 MHz, wide band, code 6 |
| filter | trim | cutoffs at the best code, code 6 in the wide band, step, passband and attenuation |

The start-up testbench prints settle_us only when the common mode of every node ends within 60 mV of vcm and the supply current within 20 % of the one that the power testbench's setup draws at the same corner. Otherwise it prints the reason, and settle_us is listed as missing.

Each row of the specification is judged by signoff over all six crossings at once, and its line names the worst crossing. A figure that a run did not print is listed as missing, and a run that failed is listed with the reason that signoff gave.

## Results

Run on 2026-12-22 with `make crossings`, which executes the command below. Netlists used: schematic of bias, ota, capbank, and the extraction of every drawn cell (integrator1).

    signoff sim benches/crossings.toml ota capbank startup function trim --corner ff_hot_low,ss_cold_high,ss_bcs_cold,ss_bcs_hot,ff_wcs_cold,ff_wcs_hot --samples 0 -j 2 --out build/crossings

Every run finished, every figure was printed and signoff found every row met.

### Rows

    row function_tt, met on the schematic: -0.2467 dB (at least -0.5, at most 0.5) at ss_bcs_hot; 6 values from -0.2467 to -0.1127
    row function, met on the schematic: -0.2467 dB (at least -0.5, at most 0.5) at ss_bcs_hot; 6 values from -0.2467 to -0.1127
    row cutoff_wide, met on the schematic: 9.9147 MHz (at least 9.6, at most 10.4) at ss_bcs_hot; 6 values from 9.9147 to 10.059
    row cutoff_narrow, met on the schematic: 1.98061 MHz (at least 1.92, at most 2.08) at ss_cold_high; 6 values from 1.9806 to 2.018
    row cutoff_wide_untrimmed, measured on the schematic: 11.2758 MHz (no limit) at ff_hot_low; 6 values from 8.1591 to 12.785
    row cutoff_narrow_untrimmed, measured on the schematic: 2.2411 MHz (no limit) at ff_hot_low; 6 values from 1.6424 to 2.5688
    row trim_step, met on the schematic: 3.83302 % (at most 4) at ff_hot_low; 6 values from 3.7641 to 3.833
    row passband, met on the schematic: 0.355552 dB (at most 0.5) at ss_cold_high; 6 values from 0.24194 to 0.35555
    row attenuation, met on the schematic: 25.0385 dB (at least 21) at ff_wcs_cold; 6 values from 25.038 to 26.547
    row startup, met on the schematic: 4.3392 us (at most 20) at ff_wcs_hot; 6 values from 3.656 to 4.3392
    row trim_end_margin, met on the schematic: 3.03048 % (at least 3) at ss_cold_high; 6 values from 3.0305 to 3.5872

### Figures

| block | testbench | crossing | figure | value |
|---|---|---|---|---|
| ota | ota | ff_hot_low | g_us | 200.56 |
| ota | ota | ff_hot_low | cm_error_mv | -0.80041 |
| ota | ota | ff_hot_low | phase_10mhz_deg | -0.60197 |
| ota | ota | ss_cold_high | g_us | 203.2 |
| ota | ota | ss_cold_high | cm_error_mv | 16.654 |
| ota | ota | ss_cold_high | phase_10mhz_deg | 0.80118 |
| ota | ota | ss_bcs_cold | g_us | 229.65 |
| ota | ota | ss_bcs_cold | cm_error_mv | 20.476 |
| ota | ota | ss_bcs_cold | phase_10mhz_deg | -0.048078 |
| ota | ota | ss_bcs_hot | g_us | 197.44 |
| ota | ota | ss_bcs_hot | cm_error_mv | 3.9581 |
| ota | ota | ss_bcs_hot | phase_10mhz_deg | -0.59895 |
| ota | ota | ff_wcs_cold | g_us | 203.81 |
| ota | ota | ff_wcs_cold | cm_error_mv | 8.8767 |
| ota | ota | ff_wcs_cold | phase_10mhz_deg | 0.77687 |
| ota | ota | ff_wcs_hot | g_us | 179.68 |
| ota | ota | ff_wcs_hot | cm_error_mv | -3.2548 |
| ota | ota | ff_wcs_hot | phase_10mhz_deg | 0.18672 |
| capbank | capbank | ff_hot_low | c_wide_code0_pf | 7.448 |
| capbank | capbank | ff_hot_low | c_narrow_code0_pf | 40.112 |
| capbank | capbank | ff_hot_low | ratio_narrow_wide | 5.3856 |
| capbank | capbank | ff_hot_low | trim_span | 1.6003 |
| capbank | capbank | ff_hot_low | step_max_pct | 3.8601 |
| capbank | capbank | ff_hot_low | lead_deg_narrow | 0.17116 |
| capbank | capbank | ff_hot_low | c1_wide_code0_pf | 1.3574 |
| capbank | capbank | ss_cold_high | c_wide_code0_pf | 9.0677 |
| capbank | capbank | ss_cold_high | c_narrow_code0_pf | 48.973 |
| capbank | capbank | ss_cold_high | ratio_narrow_wide | 5.4008 |
| capbank | capbank | ss_cold_high | trim_span | 1.6018 |
| capbank | capbank | ss_cold_high | step_max_pct | 3.8649 |
| capbank | capbank | ss_cold_high | lead_deg_narrow | 0.15274 |
| capbank | capbank | ss_cold_high | c1_wide_code0_pf | 1.6496 |
| capbank | capbank | ss_bcs_cold | c_wide_code0_pf | 7.4414 |
| capbank | capbank | ss_bcs_cold | c_narrow_code0_pf | 40.093 |
| capbank | capbank | ss_bcs_cold | ratio_narrow_wide | 5.3878 |
| capbank | capbank | ss_bcs_cold | trim_span | 1.6006 |
| capbank | capbank | ss_bcs_cold | step_max_pct | 3.8603 |
| capbank | capbank | ss_bcs_cold | lead_deg_narrow | 0.14912 |
| capbank | capbank | ss_bcs_cold | c1_wide_code0_pf | 1.3563 |
| capbank | capbank | ss_bcs_hot | c_wide_code0_pf | 7.4463 |
| capbank | capbank | ss_bcs_hot | c_narrow_code0_pf | 40.112 |
| capbank | capbank | ss_bcs_hot | ratio_narrow_wide | 5.3868 |
| capbank | capbank | ss_bcs_hot | trim_span | 1.6004 |
| capbank | capbank | ss_bcs_hot | step_max_pct | 3.8599 |
| capbank | capbank | ss_bcs_hot | lead_deg_narrow | 0.18239 |
| capbank | capbank | ss_bcs_hot | c1_wide_code0_pf | 1.3574 |
| capbank | capbank | ff_wcs_cold | c_wide_code0_pf | 9.0665 |
| capbank | capbank | ff_wcs_cold | c_narrow_code0_pf | 48.972 |
| capbank | capbank | ff_wcs_cold | ratio_narrow_wide | 5.4014 |
| capbank | capbank | ff_wcs_cold | trim_span | 1.6019 |
| capbank | capbank | ff_wcs_cold | step_max_pct | 3.8658 |
| capbank | capbank | ff_wcs_cold | lead_deg_narrow | 0.14914 |
| capbank | capbank | ff_wcs_cold | c1_wide_code0_pf | 1.649 |
| capbank | capbank | ff_wcs_hot | c_wide_code0_pf | 9.0744 |
| capbank | capbank | ff_wcs_hot | c_narrow_code0_pf | 48.995 |
| capbank | capbank | ff_wcs_hot | ratio_narrow_wide | 5.3993 |
| capbank | capbank | ff_wcs_hot | trim_span | 1.6016 |
| capbank | capbank | ff_wcs_hot | step_max_pct | 3.8642 |
| capbank | capbank | ff_wcs_hot | lead_deg_narrow | 0.18854 |
| capbank | capbank | ff_wcs_hot | c1_wide_code0_pf | 1.6507 |
| bias | startup | ff_hot_low | settle_us | 3.696 |
| bias | startup | ff_hot_low | end_cm_offset_mv | 12.144 |
| bias | startup | ff_hot_low | supply_error_pct | 0.003847 |
| bias | startup | ss_cold_high | settle_us | 4.2201 |
| bias | startup | ss_cold_high | end_cm_offset_mv | 15.853 |
| bias | startup | ss_cold_high | supply_error_pct | 0.00081947 |
| bias | startup | ss_bcs_cold | settle_us | 3.656 |
| bias | startup | ss_bcs_cold | end_cm_offset_mv | 19.097 |
| bias | startup | ss_bcs_cold | supply_error_pct | 0.00010966 |
| bias | startup | ss_bcs_hot | settle_us | 3.7538 |
| bias | startup | ss_bcs_hot | end_cm_offset_mv | 6.8073 |
| bias | startup | ss_bcs_hot | supply_error_pct | 0.00038247 |
| bias | startup | ff_wcs_cold | settle_us | 4.2481 |
| bias | startup | ff_wcs_cold | end_cm_offset_mv | 8.4475 |
| bias | startup | ff_wcs_cold | supply_error_pct | 0.0052621 |
| bias | startup | ff_wcs_hot | settle_us | 4.3392 |
| bias | startup | ff_wcs_hot | end_cm_offset_mv | 15.946 |
| bias | startup | ff_wcs_hot | supply_error_pct | 0.01047 |
| filter | function | ff_hot_low | gain_db | -0.1945 |
| filter | function | ss_cold_high | gain_db | -0.1344 |
| filter | function | ss_bcs_cold | gain_db | -0.141 |
| filter | function | ss_bcs_hot | gain_db | -0.2467 |
| filter | function | ff_wcs_cold | gain_db | -0.1127 |
| filter | function | ff_wcs_hot | gain_db | -0.1774 |
| filter | trim | ff_hot_low | fc_wide_mhz | 10.041 |
| filter | trim | ff_hot_low | fc_narrow_mhz | 1.9951 |
| filter | trim | ff_hot_low | best_code_wide | 10 |
| filter | trim | ff_hot_low | best_code_narrow | 10 |
| filter | trim | ff_hot_low | fc_wide_untrimmed_mhz | 11.276 |
| filter | trim | ff_hot_low | step_max_pct | 3.833 |
| filter | trim | ff_hot_low | end_margin_pct | 3.5872 |
| filter | trim | ff_hot_low | passband_dev_db | 0.26928 |
| filter | trim | ff_hot_low | atten_20mhz_db | 26.017 |
| filter | trim | ss_cold_high | fc_wide_mhz | 10.028 |
| filter | trim | ss_cold_high | fc_narrow_mhz | 1.9806 |
| filter | trim | ss_cold_high | best_code_wide | 3 |
| filter | trim | ss_cold_high | best_code_narrow | 4 |
| filter | trim | ss_cold_high | fc_wide_untrimmed_mhz | 9.1377 |
| filter | trim | ss_cold_high | step_max_pct | 3.7711 |
| filter | trim | ss_cold_high | end_margin_pct | 3.0305 |
| filter | trim | ss_cold_high | passband_dev_db | 0.35555 |
| filter | trim | ss_cold_high | atten_20mhz_db | 25.075 |
| filter | trim | ss_bcs_cold | fc_wide_mhz | 10.059 |
| filter | trim | ss_bcs_cold | fc_narrow_mhz | 2.0101 |
| filter | trim | ss_bcs_cold | best_code_wide | 15 |
| filter | trim | ss_bcs_cold | best_code_narrow | 15 |
| filter | trim | ss_bcs_cold | fc_wide_untrimmed_mhz | 12.785 |
| filter | trim | ss_bcs_cold | step_max_pct | 3.7918 |
| filter | trim | ss_bcs_cold | end_margin_pct | 3.4076 |
| filter | trim | ss_bcs_cold | passband_dev_db | 0.28836 |
| filter | trim | ss_bcs_cold | atten_20mhz_db | 25.268 |
| filter | trim | ss_bcs_hot | fc_wide_mhz | 9.9147 |
| filter | trim | ss_bcs_hot | fc_narrow_mhz | 2.018 |
| filter | trim | ss_bcs_hot | best_code_wide | 10 |
| filter | trim | ss_bcs_hot | best_code_narrow | 9 |
| filter | trim | ss_bcs_hot | fc_wide_untrimmed_mhz | 11.136 |
| filter | trim | ss_bcs_hot | step_max_pct | 3.7997 |
| filter | trim | ss_bcs_hot | end_margin_pct | 3.0986 |
| filter | trim | ss_bcs_hot | passband_dev_db | 0.24194 |
| filter | trim | ss_bcs_hot | atten_20mhz_db | 26.547 |
| filter | trim | ff_wcs_cold | fc_wide_mhz | 10.056 |
| filter | trim | ff_wcs_cold | fc_narrow_mhz | 1.9865 |
| filter | trim | ff_wcs_cold | best_code_wide | 3 |
| filter | trim | ff_wcs_cold | best_code_narrow | 4 |
| filter | trim | ff_wcs_cold | fc_wide_untrimmed_mhz | 9.1628 |
| filter | trim | ff_wcs_cold | step_max_pct | 3.7896 |
| filter | trim | ff_wcs_cold | end_margin_pct | 3.3253 |
| filter | trim | ff_wcs_cold | passband_dev_db | 0.34659 |
| filter | trim | ff_wcs_cold | atten_20mhz_db | 25.038 |
| filter | trim | ff_wcs_hot | fc_wide_mhz | 9.9676 |
| filter | trim | ff_wcs_hot | fc_narrow_mhz | 2.0146 |
| filter | trim | ff_wcs_hot | best_code_wide | 0 |
| filter | trim | ff_wcs_hot | best_code_narrow | 0 |
| filter | trim | ff_wcs_hot | fc_wide_untrimmed_mhz | 8.1591 |
| filter | trim | ff_wcs_hot | step_max_pct | 3.7641 |
| filter | trim | ff_wcs_hot | end_margin_pct | 3.2678 |
| filter | trim | ff_wcs_hot | passband_dev_db | 0.30193 |
| filter | trim | ff_wcs_hot | atten_20mhz_db | 26.038 |
