# Prediction check of median3

Written by `nevsize check` from 17 case files on commit a1e5c599f355. Each predicted quantity passes when at least 80 % of its cases agree with ngspice within 25 %, and the check passes when every quantity passes and every row could be checked.

## Shares

The share of each quantity is counted over its own cases.

| quantity | within | cases | share | result |
|---|---|---|---|---|
| gm_in | 17 | 17 | 100.0 % | pass |
| gm_steer | 17 | 17 | 100.0 % | pass |
| settle_us | 17 | 17 | 100.0 % | pass |
| startup_us | 17 | 17 | 100.0 % | pass |
| sigma_mv | 15 | 17 | 88.2 % | pass |

## Comparison

Predicted and simulated values are given in the unit of each quantity, and the ratio is predicted over simulated.

| case | quantity | predicted | simulated | unit | ratio | within |
|---|---|---|---|---|---|---|
| ff_hot_10na_300ff | gm_in | 57.7 | 57.95 | nS | 0.996 | yes |
| ff_hot_10na_300ff | gm_steer | 43.47 | 43.67 | nS | 0.996 | yes |
| ff_hot_10na_300ff | settle_us | 40.16 | 39.03 | us | 1.029 | yes |
| ff_hot_10na_300ff | startup_us | 467.4 | 469.9 | us | 0.995 | yes |
| ff_hot_10na_300ff | sigma_mv | 5.96 | 4.133 | mV | 1.442 | no |
| ff_hot_15na_500ff | gm_in | 87.2 | 87.69 | nS | 0.994 | yes |
| ff_hot_15na_500ff | gm_steer | 64.97 | 65.23 | nS | 0.996 | yes |
| ff_hot_15na_500ff | settle_us | 23.1 | 25.36 | us | 0.911 | yes |
| ff_hot_15na_500ff | startup_us | 426.9 | 426.6 | us | 1.001 | yes |
| ff_hot_15na_500ff | sigma_mv | 5.462 | 6.75 | mV | 0.809 | yes |
| ff_hot_20na_200ff | gm_in | 136.7 | 137.5 | nS | 0.994 | yes |
| ff_hot_20na_200ff | gm_steer | 69.07 | 69.29 | nS | 0.997 | yes |
| ff_hot_20na_200ff | settle_us | 30.28 | 32.16 | us | 0.942 | yes |
| ff_hot_20na_200ff | startup_us | 415.4 | 410 | us | 1.013 | yes |
| ff_hot_20na_200ff | sigma_mv | 5.515 | 5.246 | mV | 1.051 | yes |
| ff_hot_40na_100ff | gm_in | 202.8 | 204.1 | nS | 0.994 | yes |
| ff_hot_40na_100ff | gm_steer | 102.2 | 102.5 | nS | 0.998 | yes |
| ff_hot_40na_100ff | settle_us | 27.04 | 27 | us | 1.001 | yes |
| ff_hot_40na_100ff | startup_us | 285.9 | 277.9 | us | 1.029 | yes |
| ff_hot_40na_100ff | sigma_mv | 6.066 | 7.244 | mV | 0.837 | yes |
| ff_hot_40na_200ff | gm_in | 202.8 | 204.2 | nS | 0.993 | yes |
| ff_hot_40na_200ff | gm_steer | 102.2 | 102.4 | nS | 0.998 | yes |
| ff_hot_40na_200ff | settle_us | 26.17 | 25.64 | us | 1.020 | yes |
| ff_hot_40na_200ff | startup_us | 298.2 | 290.8 | us | 1.025 | yes |
| ff_hot_40na_200ff | sigma_mv | 5.818 | 4.467 | mV | 1.302 | no |
| fs_30na_300ff | gm_in | 235.2 | 236.1 | nS | 0.996 | yes |
| fs_30na_300ff | gm_steer | 112.1 | 111.5 | nS | 1.006 | yes |
| fs_30na_300ff | settle_us | 27.79 | 27.34 | us | 1.016 | yes |
| fs_30na_300ff | startup_us | 331.7 | 319.2 | us | 1.039 | yes |
| fs_30na_300ff | sigma_mv | 6.002 | 6.318 | mV | 0.950 | yes |
| sf_20na_200ff | gm_in | 162 | 162.6 | nS | 0.997 | yes |
| sf_20na_200ff | gm_steer | 81.41 | 81.03 | nS | 1.005 | yes |
| sf_20na_200ff | settle_us | 32.71 | 34.13 | us | 0.958 | yes |
| sf_20na_200ff | startup_us | 424.6 | 422.4 | us | 1.005 | yes |
| sf_20na_200ff | sigma_mv | 5.532 | 6.312 | mV | 0.876 | yes |
| ss_3v0_m40_15na_300ff | gm_in | 154.4 | 158.2 | nS | 0.976 | yes |
| ss_3v0_m40_15na_300ff | gm_steer | 110.1 | 103.4 | nS | 1.065 | yes |
| ss_3v0_m40_15na_300ff | settle_us | 30.93 | 30.22 | us | 1.023 | yes |
| ss_3v0_m40_15na_300ff | startup_us | 403.9 | 410.4 | us | 0.984 | yes |
| ss_3v0_m40_15na_300ff | sigma_mv | 6.156 | 5.68 | mV | 1.084 | yes |
| ss_cold_10na_1000ff | gm_in | 82.81 | 84.85 | nS | 0.976 | yes |
| ss_cold_10na_1000ff | gm_steer | 58.77 | 55.32 | nS | 1.062 | yes |
| ss_cold_10na_1000ff | settle_us | 72.83 | 72.77 | us | 1.001 | yes |
| ss_cold_10na_1000ff | startup_us | 869.9 | 903 | us | 0.963 | yes |
| ss_cold_10na_1000ff | sigma_mv | 6.681 | 5.741 | mV | 1.164 | yes |
| ss_cold_10na_500ff | gm_in | 82.81 | 85.16 | nS | 0.972 | yes |
| ss_cold_10na_500ff | gm_steer | 58.75 | 55.12 | nS | 1.066 | yes |
| ss_cold_10na_500ff | settle_us | 59.4 | 58.2 | us | 1.020 | yes |
| ss_cold_10na_500ff | startup_us | 699.3 | 724.8 | us | 0.965 | yes |
| ss_cold_10na_500ff | sigma_mv | 6.832 | 8.12 | mV | 0.841 | yes |
| ss_cold_20na_200ff | gm_in | 199.1 | 204.1 | nS | 0.975 | yes |
| ss_cold_20na_200ff | gm_steer | 92.05 | 86.77 | nS | 1.061 | yes |
| ss_cold_20na_200ff | settle_us | 37.21 | 36.28 | us | 1.025 | yes |
| ss_cold_20na_200ff | startup_us | 466.8 | 469.5 | us | 0.994 | yes |
| ss_cold_20na_200ff | sigma_mv | 6.234 | 5.746 | mV | 1.085 | yes |
| ss_cold_30na_300ff | gm_in | 298.7 | 306.1 | nS | 0.976 | yes |
| ss_cold_30na_300ff | gm_steer | 138.1 | 129.7 | nS | 1.065 | yes |
| ss_cold_30na_300ff | settle_us | 26.18 | 24.89 | us | 1.052 | yes |
| ss_cold_30na_300ff | startup_us | 344.3 | 339.4 | us | 1.014 | yes |
| ss_cold_30na_300ff | sigma_mv | 5.875 | 5.278 | mV | 1.113 | yes |
| ss_cold_40na_100ff | gm_in | 286.5 | 295.2 | nS | 0.970 | yes |
| ss_cold_40na_100ff | gm_steer | 133.5 | 125.4 | nS | 1.064 | yes |
| ss_cold_40na_100ff | settle_us | 31.21 | 29.42 | us | 1.061 | yes |
| ss_cold_40na_100ff | startup_us | 331 | 327.1 | us | 1.012 | yes |
| ss_cold_40na_100ff | sigma_mv | 7.057 | 6.085 | mV | 1.160 | yes |
| tt_10na_100ff | gm_in | 66.82 | 67.03 | nS | 0.997 | yes |
| tt_10na_100ff | gm_steer | 49.41 | 49.28 | nS | 1.002 | yes |
| tt_10na_100ff | settle_us | 34.99 | 36.59 | us | 0.956 | yes |
| tt_10na_100ff | startup_us | 522.7 | 528.2 | us | 0.990 | yes |
| tt_10na_100ff | sigma_mv | 6.314 | 5.626 | mV | 1.122 | yes |
| tt_20na_200ff | gm_in | 159.5 | 160 | nS | 0.997 | yes |
| tt_20na_200ff | gm_steer | 77.98 | 77.77 | nS | 1.003 | yes |
| tt_20na_200ff | settle_us | 33.97 | 34.45 | us | 0.986 | yes |
| tt_20na_200ff | startup_us | 434.5 | 428.2 | us | 1.015 | yes |
| tt_20na_200ff | sigma_mv | 5.777 | 5.333 | mV | 1.083 | yes |
| tt_30na_300ff | gm_in | 239.2 | 239.9 | nS | 0.997 | yes |
| tt_30na_300ff | gm_steer | 116.8 | 116.1 | nS | 1.006 | yes |
| tt_30na_300ff | settle_us | 23.85 | 23.67 | us | 1.008 | yes |
| tt_30na_300ff | startup_us | 320.1 | 310.1 | us | 1.032 | yes |
| tt_30na_300ff | sigma_mv | 5.547 | 6.477 | mV | 0.856 | yes |
| tt_40na_500ff | gm_in | 233.9 | 234.8 | nS | 0.996 | yes |
| tt_40na_500ff | gm_steer | 114.3 | 113.7 | nS | 1.005 | yes |
| tt_40na_500ff | settle_us | 34.57 | 34.14 | us | 1.012 | yes |
| tt_40na_500ff | startup_us | 357.5 | 348.3 | us | 1.026 | yes |
| tt_40na_500ff | sigma_mv | 6.219 | 6.671 | mV | 0.932 | yes |

## Misses

- `miss:cases:ff_hot_10na_300ff:sigma_mv  predicted 5.96 mV, simulated 4.133 mV, ratio 1.442`
- `miss:cases:ff_hot_40na_200ff:sigma_mv  predicted 5.818 mV, simulated 4.467 mV, ratio 1.302`

## Verdict

PASS
