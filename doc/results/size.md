# median3 sizing report

Written by `nevsize size` from spec/default.toml on commit 24663e55abd1.

## Binding conditions

These conditions are not met by the best design:

- tail headroom at the low input, ss_cold: 174.3 mV against 180.4 mV (3 % over)
- start-up slew estimate (no boost): 456.3 us against 100 us (356 % over)
- start-up, tt: 434.5 us against 100 us (334 % over)
- tie error (stretch), tt: 16.32 mV against 10 mV (63 % over)
- start-up, ss_cold: 466.8 us against 100 us (367 % over)
- tie error (stretch), ss_cold: 14.93 mV against 10 mV (49 % over)
- tracking error, ss_cold: 52.67 mV against 50 mV (5 % over)
- start-up, ff_hot: 415.4 us against 100 us (315 % over)
- tie error (stretch), ff_hot: 17.57 mV against 10 mV (76 % over)
- start-up, sf: 424.6 us against 100 us (325 % over)
- tie error (stretch), sf: 15.55 mV against 10 mV (55 % over)
- start-up, fs: 449.5 us against 100 us (349 % over)
- tie error (stretch), fs: 17.97 mV against 10 mV (80 % over)

Start-up will not be met without the start-up boost, which is not built; the slew of Is/CL over the 1.5 V frame change sets it.

The tightest conditions that are met:

- mismatch, 3 sigma at tt: 17.33 mV against 17.5 mV (1 % margin)
- step overshoot, ff_hot: 19.8 % against 20 % (1 % margin)
- output swing to the high input, ss_cold: 2.755 V against 2.5 V (10 % margin)
- step overshoot, sf: 17.77 % against 20 % (11 % margin)

## Conditions

| condition | value | limit | unit | margin |
|---|---|---|---|---|
| supply (median3 with IBIAS) | 123.6 | 210 | nA | +41 % |
| preamplifier pole, Ipre/Is over 6A²Cpre/CL | 1.468 | 1 |  | +47 % |
| mirror pole, Cm over CL/(3A) | 0.6891 | 1 |  | +31 % |
| mismatch, 3 sigma at tt | 17.33 | 17.5 | mV | +1 % |
| mirror gain error share of sigma | 0.5766 | 0.75 |  | +23 % |
| tail headroom at the low input, ss_cold | 174.3 | 180.4 | mV | -3 % |
| output swing to the high input, ss_cold | 2.755 | 2.5 | V | +10 % |
| output swing to the low input, ss_cold | 0.216 | 0.8 | V | +73 % |
| tail and steering column beside the input quad | 12.65 | 21.5 | um | +41 % |
| start-up slew estimate (no boost) | 456.3 | 100 | us | -356 % |
| static error, tt | 0.1647 | 10 | mV | +98 % |
| step overshoot, tt | 16.34 | 20 | % | +18 % |
| start-up, tt | 434.5 | 100 | us | -334 % |
| tie error (stretch), tt | 16.32 | 10 | mV | -63 % |
| tracking error, tt | 38.68 | 50 | mV | +23 % |
| static error, ss_cold | 0.1541 | 10 | mV | +98 % |
| step overshoot, ss_cold | 10.87 | 20 | % | +46 % |
| start-up, ss_cold | 466.8 | 100 | us | -367 % |
| tie error (stretch), ss_cold | 14.93 | 10 | mV | -49 % |
| tracking error, ss_cold | 52.67 | 50 | mV | -5 % |
| static error, ff_hot | 0.1277 | 10 | mV | +99 % |
| step overshoot, ff_hot | 19.8 | 20 | % | +1 % |
| start-up, ff_hot | 415.4 | 100 | us | -315 % |
| tie error (stretch), ff_hot | 17.57 | 10 | mV | -76 % |
| static error, sf | 0.3379 | 10 | mV | +97 % |
| step overshoot, sf | 17.77 | 20 | % | +11 % |
| start-up, sf | 424.6 | 100 | us | -325 % |
| tie error (stretch), sf | 15.55 | 10 | mV | -55 % |
| tracking error, sf | 41.16 | 50 | mV | +18 % |
| static error, fs | 0.0859 | 10 | mV | +99 % |
| step overshoot, fs | 12.42 | 20 | % | +38 % |
| start-up, fs | 449.5 | 100 | us | -349 % |
| tie error (stretch), fs | 17.97 | 10 | mV | -80 % |
| tracking error, fs | 41.55 | 50 | mV | +17 % |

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
| w_ptail | 7.65 |
| w_stail | 4 |
| l_tail | 4 |
| w_nbias | 10 |
| w_pbleed | 2.9 |
| w_cstack | 6 |
| l_cstack | 1 |
| w_csink | 1 |
| w_switch | 1 |
| l_switch | 0.5 |
| w_mirror | 2 |
| l_mirror | 20 |
| w_mcas | 4 |
| l_mcas | 2 |
| w_comp | 30 |
| l_comp | 30 |

## Predictions

| figure | tt | ss_cold |
|---|---|---|
| gm_in | 1.595e-07 | 1.991e-07 |
| gm_steer | 7.798e-08 | 9.205e-08 |
| gain | 3 | 2.601 |
| a_mv | 99.47 | 79.86 |
| n_in | 1.878 | 1.913 |
| n_steer | 1.923 | 1.987 |
| ipre_na | 15.5 | 15.31 |
| is_na | 7.756 | 7.351 |
| ibleed_na | 5.399 | 5.11 |
| supply_na | 120.3 | 116.7 |
| cl_ff | 2220 | 2242 |
| cpre_ff | 48.88 | 51.63 |
| cm_ff | 154.2 | 151.7 |
| clamp_mv | 232 | 173.7 |
| static_error_mv | 0.1647 | 0.1541 |
| tie_error_mv | 16.32 | 14.93 |
| tie_ideal_mv | 18.21 | 16.87 |
| slew_v_ms | 3.493 | 3.279 |
| slew_outside_v_ms | 10.48 | 9.836 |
| settle_us | 33.97 | 37.21 |
| startup_us | 434.5 | 466.8 |
| startup_slew_us | 434.5 | 466.8 |
| bleed_line_us | 9.467 | 8.417 |
| clamp_line_us | 4.01 | 4.007 |
| nbias_line_cold_us | 12.81 | 16.67 |
| sigma_mv | 5.777 | 6.234 |
| mirror_error_pct | 6.697 | 8.046 |
| overshoot_pct | 16.34 | 10.87 |
| unity_mrad_s | 0.3161 | 0.3203 |
| pre_pole_mrad_s | 1.088 | 1.483 |
| mirror_pole_mrad_s | 0.8709 | 1.025 |
| tracking_error_mv | 38.68 | 52.67 |
