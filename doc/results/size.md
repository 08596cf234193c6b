# median3 sizing report

Written by `nevsize size` from spec/default.toml on commit ef0d24fae46e.

## Binding conditions

These conditions are not met by the best design:

- start-up slew estimate (no boost): 247.6 us against 100 us (148 % over)
- start-up boost supply for a 70 % slew share: 600 nA against 250 nA (140 % over)
- start-up, tt: 217.5 us against 100 us (117 % over)
- tie error (stretch), tt: 19.97 mV against 10 mV (100 % over)
- start-up, ss_cold: 251.4 us against 100 us (151 % over)
- tie error (stretch), ss_cold: 16.79 mV against 10 mV (68 % over)
- start-up, ff_hot: 191.5 us against 100 us (92 % over)
- tie error (stretch), ff_hot: 22.4 mV against 10 mV (124 % over)
- start-up, sf: 214.4 us against 100 us (114 % over)
- tie error (stretch), sf: 18.64 mV against 10 mV (86 % over)
- start-up, fs: 221.8 us against 100 us (122 % over)
- tie error (stretch), fs: 21.58 mV against 10 mV (116 % over)

Start-up will not be met without the start-up boost, which is not built; the slew of Is/CL over the 1.5 V frame change sets it.

The tightest conditions that are met:

- mismatch, 3 sigma at tt: 19.96 mV against 20 mV (0 % margin)
- step overshoot, ff_hot: 18.3 % against 20 % (8 % margin)
- output swing to the high input, ss_cold: 2.75 V against 2.5 V (10 % margin)
- lowest pole over the loop bandwidth at a triple tie: 2.867  against 2.5  (15 % margin)

## Conditions

| condition | value | limit | unit | margin |
|---|---|---|---|---|
| supply (median3 with IBIAS) | 157.5 | 190 | nA | +17 % |
| preamplifier pole, Ipre/Is over 6A²Cpre/CL | 1.416 | 1 |  | +42 % |
| mirror pole, Cm over CL/(3A) | 0.5784 | 1 |  | +42 % |
| lowest pole over the loop bandwidth at a triple tie | 2.867 | 2.5 |  | +15 % |
| mismatch, 3 sigma at tt | 19.96 | 20 | mV | +0 % |
| mirror gain error share of sigma | 0.6166 | 0.75 |  | +18 % |
| tail headroom at the low input, ss_cold | 165.2 | 130.4 | mV | +27 % |
| output swing to the high input, ss_cold | 2.75 | 2.5 | V | +10 % |
| output swing to the low input, ss_cold | 0.2091 | 0.8 | V | +74 % |
| tail and steering column beside the input quad | 15.15 | 21.5 | um | +30 % |
| start-up slew estimate (no boost) | 247.6 | 100 | us | -148 % |
| start-up boost supply for a 70 % slew share | 600 | 250 | nA | -140 % |
| static error, tt | 0.1252 | 10 | mV | +99 % |
| step overshoot, tt | 14.26 | 20 | % | +29 % |
| start-up, tt | 217.5 | 100 | us | -117 % |
| tie error (stretch), tt | 19.97 | 10 | mV | -100 % |
| tracking error at a hand-over, tt | 20.72 | 40 | mV | +48 % |
| static error, ss_cold | 0.1102 | 10 | mV | +99 % |
| step overshoot, ss_cold | 10.37 | 20 | % | +48 % |
| start-up, ss_cold | 251.4 | 100 | us | -151 % |
| tie error (stretch), ss_cold | 16.79 | 10 | mV | -68 % |
| tracking error at a hand-over, ss_cold | 20.24 | 40 | mV | +49 % |
| static error, ff_hot | 0.09752 | 10 | mV | +99 % |
| step overshoot, ff_hot | 18.3 | 20 | % | +8 % |
| start-up, ff_hot | 191.5 | 100 | us | -92 % |
| tie error (stretch), ff_hot | 22.4 | 10 | mV | -124 % |
| tracking error at a hand-over, ff_hot | 21.13 | 40 | mV | +47 % |
| static error, sf | 0.2479 | 10 | mV | +98 % |
| step overshoot, sf | 16.72 | 20 | % | +16 % |
| start-up, sf | 214.4 | 100 | us | -114 % |
| tie error (stretch), sf | 18.64 | 10 | mV | -86 % |
| tracking error at a hand-over, sf | 20.2 | 40 | mV | +50 % |
| static error, fs | 0.0641 | 10 | mV | +99 % |
| step overshoot, fs | 11.34 | 20 | % | +43 % |
| start-up, fs | 221.8 | 100 | us | -122 % |
| tie error (stretch), fs | 21.58 | 10 | mV | -116 % |
| tracking error at a hand-over, fs | 21.97 | 40 | mV | +45 % |

## Sizes

| parameter | value (um) |
|---|---|
| w_in | 30 |
| l_in | 0.5 |
| w_load | 2 |
| l_load | 2 |
| w_bleed | 2 |
| l_bleed | 16 |
| w_clamp | 0.42 |
| l_clamp | 4 |
| w_steer | 4 |
| l_steer | 1 |
| w_ptail | 10.15 |
| w_stail | 5.5 |
| l_tail | 4 |
| w_nbias | 10 |
| w_pbleed | 3.35 |
| w_cstack | 6 |
| l_cstack | 1 |
| w_csink | 1 |
| w_switch | 1 |
| l_switch | 0.5 |
| w_mirror | 1.5 |
| l_mirror | 20 |
| w_mcas | 1 |
| l_mcas | 1 |
| w_comp | 24 |
| l_comp | 24 |

## Predictions

| figure | tt | ss_cold | ff_hot | sf | fs |
|---|---|---|---|---|---|
| gm_in | 2.108e-07 | 2.644e-07 | 1.8e-07 | 2.123e-07 | 2.091e-07 |
| gm_steer | 1.097e-07 | 1.317e-07 | 9.609e-08 | 1.122e-07 | 1.072e-07 |
| gain | 2.479 | 2.364 | 2.581 | 2.633 | 2.307 |
| a_mv | 99.29 | 79.57 | 115.9 | 99.3 | 99.27 |
| n_in | 1.879 | 1.914 | 1.854 | 1.87 | 1.891 |
| n_steer | 1.919 | 1.98 | 1.877 | 1.92 | 1.919 |
| ipre_na | 20.49 | 20.34 | 20.59 | 20.54 | 20.45 |
| is_na | 10.89 | 10.48 | 11.13 | 11.14 | 10.64 |
| ibleed_na | 6.302 | 6.004 | 6.523 | 6.647 | 5.977 |
| supply_na | 155 | 151.4 | 157.3 | 157.5 | 152.7 |
| cl_ff | 1569 | 1734 | 1421 | 1566 | 1571 |
| cpre_ff | 49.13 | 51.83 | 46.47 | 45.86 | 52.12 |
| cm_ff | 105.5 | 104.8 | 106.2 | 105.1 | 105.7 |
| clamp_mv | 263.4 | 200 | 328.5 | 228.9 | 298.2 |
| static_error_mv | 0.1252 | 0.1102 | 0.09752 | 0.2479 | 0.0641 |
| tie_error_mv | 19.97 | 16.79 | 22.4 | 18.64 | 21.58 |
| tie_ideal_mv | 22 | 18.49 | 24.66 | 20.72 | 23.63 |
| slew_v_ms | 6.942 | 6.041 | 7.833 | 7.117 | 6.773 |
| slew_outside_v_ms | 20.82 | 18.12 | 23.5 | 21.35 | 20.32 |
| settle_us | 20.33 | 21.6 | 18.46 | 18.42 | 23 |
| startup_us | 217.5 | 251.4 | 191.5 | 214.4 | 221.8 |
| startup_slew_us | 217.5 | 251.4 | 191.5 | 214.4 | 221.8 |
| bleed_line_us | 8.662 | 7.709 | 9.497 | 8.346 | 8.99 |
| clamp_line_us | 4.052 | 4.071 | 4.122 | 3.438 | 4.767 |
| nbias_line_cold_us | 16.06 | 20.9 | 12.05 | 14.8 | 17.32 |
| sigma_mv | 6.654 | 6.722 | 6.547 | 6.279 | 7.098 |
| mirror_error_pct | 6.83 | 8.095 | 6.065 | 6.764 | 6.894 |
| overshoot_pct | 14.26 | 10.37 | 18.3 | 16.72 | 11.34 |
| unity_mrad_s | 0.52 | 0.5384 | 0.5235 | 0.5661 | 0.4723 |
| pre_pole_mrad_s | 1.73 | 2.158 | 1.501 | 1.758 | 1.738 |
| mirror_pole_mrad_s | 1.729 | 2.056 | 1.54 | 1.762 | 1.693 |
| handover_error_mv | 20.72 | 20.24 | 21.13 | 20.2 | 21.97 |
| tracking_error_mv | 20.51 | 19.9 | 22.05 | 20.04 | 21.61 |
