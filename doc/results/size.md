# median3 sizing report

Written by `nevsize size` from spec/default.toml on commit 65e21d274028.

## Binding conditions

These conditions are not met by the best design:

- tie error (stretch), tt: 16.49 mV against 10 mV (65 % over)
- tie error (stretch), ss_cold: 14.54 mV against 10 mV (45 % over)
- tie error (stretch), ff_hot: 18.06 mV against 10 mV (81 % over)
- tie error (stretch), sf: 15.49 mV against 10 mV (55 % over)
- tie error (stretch), fs: 18.01 mV against 10 mV (80 % over)

The tightest conditions that are met:

- start-up boost supply, largest 1 us average, worst corner: 249.4 nA against 250 nA (0 % margin)
- step overshoot, ff_hot: 19.65 % against 20 % (2 % margin)
- mismatch, 3 sigma at tt: 19.33 mV against 20 mV (3 % margin)
- lowest pole over the loop bandwidth at a triple tie: 2.685  against 2.5  (7 % margin)

## Conditions

| condition | value | limit | unit | margin |
|---|---|---|---|---|
| supply (median3 with IBIAS) | 133.7 | 190 | nA | +30 % |
| preamplifier pole, Ipre/Is over 6A²Cpre/CL | 1.327 | 1 |  | +33 % |
| mirror pole, Cm over CL/(3A) | 0.5652 | 1 |  | +43 % |
| lowest pole over the loop bandwidth at a triple tie | 2.685 | 2.5 |  | +7 % |
| mismatch, 3 sigma at tt | 19.33 | 20 | mV | +3 % |
| mirror gain error share of sigma | 0.6315 | 0.75 |  | +16 % |
| tail headroom at the low input, ss_cold | 155.3 | 130.4 | mV | +19 % |
| output swing to the high input, ss_cold | 2.719 | 2.5 | V | +9 % |
| output swing to the low input, ss_cold | 0.2326 | 0.8 | V | +71 % |
| tail and steering column beside the input quad | 14.2 | 16.5 | um | +14 % |
| start-up boost supply, largest 1 us average, worst corner | 249.4 | 250 | nA | +0 % |
| static error, tt | 0.1209 | 10 | mV | +99 % |
| step overshoot, tt | 14.34 | 20 | % | +28 % |
| start-up, tt | 51.56 | 100 | us | +48 % |
| tie error (stretch), tt | 16.49 | 10 | mV | -65 % |
| tracking error at a hand-over, tt | 20.5 | 40 | mV | +49 % |
| static error, ss_cold | 0.1079 | 10 | mV | +99 % |
| step overshoot, ss_cold | 8.449 | 20 | % | +58 % |
| start-up, ss_cold | 65.49 | 100 | us | +35 % |
| tie error (stretch), ss_cold | 14.54 | 10 | mV | -45 % |
| tracking error at a hand-over, ss_cold | 21.59 | 40 | mV | +46 % |
| static error, ff_hot | 0.09333 | 10 | mV | +99 % |
| step overshoot, ff_hot | 19.65 | 20 | % | +2 % |
| start-up, ff_hot | 44.91 | 100 | us | +55 % |
| tie error (stretch), ff_hot | 18.06 | 10 | mV | -81 % |
| tracking error at a hand-over, ff_hot | 19.48 | 40 | mV | +51 % |
| static error, sf | 0.2443 | 10 | mV | +98 % |
| step overshoot, sf | 16.92 | 20 | % | +15 % |
| start-up, sf | 57.31 | 100 | us | +43 % |
| tie error (stretch), sf | 15.49 | 10 | mV | -55 % |
| tracking error at a hand-over, sf | 19.82 | 40 | mV | +50 % |
| static error, fs | 0.06185 | 10 | mV | +99 % |
| step overshoot, fs | 10.55 | 20 | % | +47 % |
| start-up, fs | 49.44 | 100 | us | +51 % |
| tie error (stretch), fs | 18.01 | 10 | mV | -80 % |
| tracking error at a hand-over, fs | 22.51 | 40 | mV | +44 % |

## Sizes

| parameter | value (um) |
|---|---|
| w_in | 20 |
| l_in | 0.5 |
| w_load | 2 |
| l_load | 2 |
| w_bleed | 2 |
| l_bleed | 16 |
| w_clamp | 0.42 |
| l_clamp | 4 |
| w_steer | 4 |
| l_steer | 1 |
| w_ptail | 9.2 |
| w_stail | 4 |
| l_tail | 4 |
| w_nbias | 10 |
| w_pbleed | 3.4 |
| w_cstack | 6 |
| l_cstack | 1 |
| w_csink | 1 |
| w_switch | 1 |
| l_switch | 0.5 |
| w_mirror | 1 |
| l_mirror | 20 |
| w_mcas | 1 |
| l_mcas | 1 |
| w_comp | 22 |
| l_comp | 22 |
| w_sense | 4 |
| l_sense | 2 |
| w_acas | 4 |
| l_acas | 1 |
| w_atail | 4 |
| l_atail | 8 |
| w_unit | 1 |
| l_unit | 4 |
| w_nu | 2 |
| w_nug | 3 |
| l_pe | 1 |
| l_ng | 4 |
| l_copy | 1 |
| l_leak | 20 |
| l_out | 0.5 |
| w_ngo | 8 |
| l_lim | 1 |
| w_feed | 5.15 |
| w_nlim | 20 |
| l_nlim | 1 |
| w_timer | 5 |
| w_tsink | 0.8 |
| w_kick_n | 8.5 |
| w_kick_p | 5 |

## Predictions

| figure | tt | ss_cold | ff_hot | sf | fs |
|---|---|---|---|---|---|
| gm_in | 1.911e-07 | 2.393e-07 | 1.633e-07 | 1.93e-07 | 1.889e-07 |
| gm_steer | 7.794e-08 | 9.198e-08 | 6.907e-08 | 8.136e-08 | 7.482e-08 |
| gain | 2.983 | 2.702 | 3.179 | 3.136 | 2.747 |
| a_mv | 99.5 | 79.9 | 115.9 | 99.31 | 99.49 |
| n_in | 1.881 | 1.916 | 1.855 | 1.872 | 1.893 |
| n_steer | 1.923 | 1.988 | 1.877 | 1.92 | 1.923 |
| ipre_na | 18.59 | 18.42 | 18.7 | 18.68 | 18.5 |
| is_na | 7.755 | 7.35 | 8.004 | 8.08 | 7.443 |
| ibleed_na | 6.396 | 6.098 | 6.617 | 6.74 | 6.073 |
| supply_na | 130.6 | 127 | 133 | 133.7 | 127.8 |
| cl_ff | 1374 | 1515 | 1247 | 1372 | 1376 |
| cpre_ff | 38.2 | 40.2 | 36.22 | 36.07 | 40.14 |
| cm_ff | 73.5 | 73.18 | 73.91 | 73.23 | 73.77 |
| clamp_mv | 249.5 | 188.9 | 311.7 | 213.9 | 285.1 |
| static_error_mv | 0.1209 | 0.1079 | 0.09333 | 0.2443 | 0.06185 |
| tie_error_mv | 16.49 | 14.54 | 18.06 | 15.49 | 18.01 |
| tie_ideal_mv | 18.32 | 16.24 | 20.02 | 17.39 | 19.89 |
| slew_v_ms | 5.644 | 4.853 | 6.419 | 5.89 | 5.411 |
| slew_outside_v_ms | 16.93 | 14.56 | 19.26 | 17.67 | 16.23 |
| settle_us | 21.47 | 24.84 | 16.64 | 19.86 | 24.38 |
| sigma_mv | 6.444 | 6.707 | 6.277 | 6.123 | 6.91 |
| mirror_error_pct | 8.132 | 9.6 | 7.264 | 8.021 | 8.248 |
| overshoot_pct | 14.34 | 8.449 | 19.65 | 16.92 | 10.55 |
| unity_mrad_s | 0.5076 | 0.4923 | 0.5283 | 0.5581 | 0.4482 |
| pre_pole_mrad_s | 1.677 | 2.202 | 1.419 | 1.705 | 1.713 |
| mirror_pole_mrad_s | 1.755 | 2.049 | 1.585 | 1.817 | 1.699 |
| handover_error_mv | 20.5 | 21.59 | 19.48 | 19.82 | 22.51 |
| tracking_error_mv | 20.15 | 21.2 | 19.15 | 19.46 | 22.07 |
| startup_us | 51.56 | 65.49 | 44.91 | 57.31 | 49.44 |
| boost_supply_na | 245.2 | 234.4 | 249.4 | 242.1 | 244.6 |
| boost_us | 105 | 118.6 | 92.64 | 80.82 | 136 |
| nbias_wake_us | 0 | 5.306 | 0 | 0 | 1.337 |
| pb_wake_us | 21.5 | 36.06 | 15.69 | 24.85 | 19.34 |
| clamp_wake_us | 15.49 | 29.41 | 10.12 | 14.32 | 17.8 |
| assist_up_na | 70.81 | 68.3 | 72.53 | 72.72 | 68.94 |
| assist_down_na | 147.5 | 122.7 | 169.3 | 233.3 | 93.52 |
| startup_c2_us | 23.46 | 0 | 20.24 | 26.81 | 0 |
| startup_c3_us | 51.56 | 65.49 | 44.91 | 57.31 | 49.44 |
| startup_c4u_us | 39.9 | 53.18 | 34.47 | 46.6 | 37.11 |
| startup_c4d_us | 31.33 | 38.8 | 31.94 | 20.76 | 47.43 |
| startup_c5u_us | 33.61 | 40.21 | 32.58 | 38.19 | 36.02 |
| startup_c5d_us | 37.06 | 39.81 | 41.23 | 42.75 | 38.55 |
