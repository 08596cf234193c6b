# median3 sizing report

Written by `nevsize size` from spec/default.toml on commit 351c5e2349c6.

## Binding conditions

These conditions are not met by the best design:

- tie error (stretch), tt: 16.49 mV against 10 mV (65 % over)
- tie error (stretch), ss_cold: 14.54 mV against 10 mV (45 % over)
- tie error (stretch), ff_hot: 18.06 mV against 10 mV (81 % over)
- tie error (stretch), sf: 15.49 mV against 10 mV (55 % over)
- tie error (stretch), fs: 18.01 mV against 10 mV (80 % over)

The tightest conditions that are met:

- start-up boost supply, largest 1 us average, worst corner: 249.5 nA against 250 nA (0 % margin)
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
| start-up boost supply, largest 1 us average, worst corner | 249.5 | 250 | nA | +0 % |
| static error, tt | 0.1209 | 10 | mV | +99 % |
| step overshoot, tt | 14.34 | 20 | % | +28 % |
| start-up, tt | 62.16 | 100 | us | +38 % |
| tie error (stretch), tt | 16.49 | 10 | mV | -65 % |
| tracking error at a hand-over, tt | 20.5 | 40 | mV | +49 % |
| static error, ss_cold | 0.1079 | 10 | mV | +99 % |
| step overshoot, ss_cold | 8.449 | 20 | % | +58 % |
| start-up, ss_cold | 76.64 | 100 | us | +23 % |
| tie error (stretch), ss_cold | 14.54 | 10 | mV | -45 % |
| tracking error at a hand-over, ss_cold | 21.59 | 40 | mV | +46 % |
| static error, ff_hot | 0.09333 | 10 | mV | +99 % |
| step overshoot, ff_hot | 19.65 | 20 | % | +2 % |
| start-up, ff_hot | 54.24 | 100 | us | +46 % |
| tie error (stretch), ff_hot | 18.06 | 10 | mV | -81 % |
| tracking error at a hand-over, ff_hot | 19.48 | 40 | mV | +51 % |
| static error, sf | 0.2443 | 10 | mV | +98 % |
| step overshoot, sf | 16.92 | 20 | % | +15 % |
| start-up, sf | 66.11 | 100 | us | +34 % |
| tie error (stretch), sf | 15.49 | 10 | mV | -55 % |
| tracking error at a hand-over, sf | 19.82 | 40 | mV | +50 % |
| static error, fs | 0.06185 | 10 | mV | +99 % |
| step overshoot, fs | 10.55 | 20 | % | +47 % |
| start-up, fs | 61.01 | 100 | us | +39 % |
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
| l_copy | 0.5 |
| l_leak | 20 |
| l_out | 0.5 |
| w_ngo | 8 |
| l_lim | 1 |
| w_feed | 4.75 |
| w_nlim | 20 |
| l_nlim | 1 |
| w_timer | 5 |
| w_tsink | 0.8 |
| w_kick_n | 8.5 |
| w_kick_p | 5 |
| l_vlim | 2 |
| l_mlim | 4 |
| w_idle | 2 |
| w_dump | 8 |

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
| startup_us | 62.16 | 76.64 | 54.24 | 66.11 | 61.01 |
| boost_supply_na | 246.6 | 237.7 | 249 | 249.5 | 242.9 |
| boost_us | 108 | 121.8 | 95.51 | 82.9 | 140.4 |
| nbias_wake_us | 1.3 | 7.327 | 0 | 0 | 3.085 |
| pb_wake_us | 22.8 | 38.08 | 15.69 | 24.85 | 21.09 |
| clamp_wake_us | 16.79 | 31.43 | 10.12 | 14.32 | 19.55 |
| assist_up_na | 64.93 | 62.38 | 66.67 | 66.96 | 62.94 |
| assist_down_na | 147.5 | 122.7 | 169.3 | 233.3 | 93.52 |
| startup_c2_us | 28.39 | 0 | 41.95 | 53.31 | 32.39 |
| startup_c3_us | 58.44 | 72.66 | 50.6 | 62.47 | 57.26 |
| startup_c4u_us | 47 | 59.75 | 40.77 | 52.03 | 44.86 |
| startup_c4d_us | 31.17 | 39.68 | 32.47 | 27.77 | 45.09 |
| startup_c5u_us | 40.19 | 46.67 | 38.41 | 38.64 | 42.95 |
| startup_c5d_us | 32.64 | 36.43 | 35.84 | 41.4 | 39.55 |
| startup_c9_us | 29.67 | 41.28 | 35.21 | 31.92 | 48.78 |
| startup_c10_us | 31.1 | 41.92 | 27.78 | 29.73 | 24.49 |
| startup_c11_us | 40.96 | 49.38 | 35.02 | 36.97 | 45.05 |
| startup_c12_us | 35.84 | 45.69 | 31.08 | 32.14 | 40.4 |
| startup_c13_us | 30.39 | 39.2 | 32.7 | 20.32 | 45.07 |
| startup_c15_us | 58.44 | 72.66 | 50.6 | 62.47 | 57.26 |
| startup_c16_us | 62.16 | 76.64 | 54.24 | 66.11 | 61.01 |

## defect_cmp

The comparator is biased from the NBIAS diode of median3 and sized for a supply of 60 nA at every corner, a blanking timer that outlasts the first stage and the input headroom at the top of the input range, then for the stretch targets. 36 candidates were screened at tt.

| condition | value | limit | unit | margin |
|---|---|---|---|---|
| comparator supply, worst corner | 59.71 | 60 | nA | +0 % |
| comparator blanking over first-stage settling, least corner | 2.33 | 2.2 |  | +6 % |
| comparator input headroom at the top of the input range, least corner | 161.9 | 150 | mV | +8 % |
| comparator delay at the overdrive (stretch), worst corner | 36.06 | 20 | us | -80 % |
| comparator offset, 3 sigma at tt (stretch) | 25.44 | 15 | mV | -70 % |
| comparator trip error at the largest threshold (stretch), worst corner | 154 | 30 | mV | -413 % |

| parameter | value (um) |
|---|---|
| w_cin | 20 |
| l_cin | 1 |
| l_cres | 800 |
| w_ctail | 5.65 |
| l_ctail | 2 |
| w_cgload | 1.5 |
| w_ctimer | 1 |
| l_ctimer | 3 |
| w_cload | 40 |
| l_cload | 4 |
| w_cgain | 2 |
| l_cgain | 1 |
| w_cswitch | 1 |
| l_cswitch | 0.5 |
| w_cpull | 0.42 |
| l_cpull | 0.5 |
| w_cen | 0.42 |
| l_cen | 20 |
| w_cinv | 0.42 |
| l_cinv | 2 |
| w_cdrive_p | 1 |
| w_cdrive_n | 0.42 |
| l_cdrive | 0.5 |

| figure | tt | ss_cold | ff_hot | sf | fs |
|---|---|---|---|---|---|
| supply_na | 48.88 | 47.65 | 50.61 | 59.71 | 40.12 |
| tail_na | 21.04 | 20.76 | 21.57 | 25.23 | 17.55 |
| gain_load_na | 5.948 | 5.185 | 6.654 | 8.215 | 4.315 |
| resistor_mohm | 5.901 | 6.786 | 5.015 | 5.901 | 5.901 |
| nbias_v | 0.628 | 0.7792 | 0.4934 | 0.5791 | 0.677 |
| trip_b_v | 2.463 | 1.97 | 2.935 | 2.355 | 2.57 |
| gm_ns | 73.44 | 74.01 | 74.73 | 78.58 | 68.11 |
| cb_ff | 49.49 | 51.02 | 47.78 | 48.24 | 50.31 |
| cx_ff | 6.687 | 6.435 | 6.812 | 6.621 | 6.735 |
| trip_offset_mv | -0.3737 | -0.3074 | -0.4155 | -0.02258 | -0.6366 |
| rise_us | 32.41 | 36.06 | 26.86 | 30.47 | 33.76 |
| fall_us | 5.591 | 5.216 | 5.925 | 4.486 | 7.043 |
| delay_us | 32.41 | 36.06 | 26.86 | 30.47 | 33.76 |
| delay_edge | rising | rising | rising | rising | rising |
| threshold_error_mv | 9.989 | 154 | 7.607 | 4.817 | 16.73 |
| top_headroom_mv | 452.7 | 161.9 | 746.2 | 303.3 | 603.4 |
| threshold_case | INN 2.4 V, REFN 0.8 V | INN 2.4 V, REFN 2.2 V | INN 2.4 V, REFN 0.8 V | INN 0.9 V, REFN 2.2 V | INN 2.4 V, REFN 0.8 V |
| nbias_area_um2 | 31.6 | 31.6 | 31.6 | 31.6 | 31.6 |
| nbias_cap_ff | 70.34 | 73.41 | 67.59 | 70.66 | 70.01 |
| settle_a_us | 20.58 | 24.2 | 17.73 | 19.03 | 22.15 |
| blank_us | 60.96 | 96.07 | 41.31 | 51.52 | 71.19 |
| blank_ratio | 2.962 | 3.97 | 2.33 | 2.708 | 3.215 |
| offset_sigma_mv | 8.481 | 10.05 | 7.509 | 9.267 | 7.834 |
| sigma_input_devices_mv | 3.855 | 3.855 | 3.855 | 3.855 | 3.855 |
| sigma_load_mirror_mv | 7.545 | 9.273 | 6.436 | 8.416 | 6.813 |
| sigma_resistors_mv | 0.3653 | 0.4119 | 0.3194 | 0.4388 | 0.3042 |
| sigma_tails_mv | 0 | 0 | 0 | 0 | 0 |
| threshold_sigma_mv | 16.45 | 20.3 | 14.24 | 14.49 | 18.92 |
